* Made-up core for the loop opening tests, flat as an extraction writes it
* The follower (M4, M5) and M3 (M9, M17) in two fingers each, as an extraction gives them
.subckt kimro_core IN OUT IREF RST_N NBIAS VDD VSS
M0 xamp_in_n xamp_in_n vdd vdd sg13_lv_pmos w=1u l=1u
M1 xamp_in_n in vss vss sg13_lv_nmos w=1u l=1u
X2 xamp_in_n vss cap_cmim w=10u l=10u
M3 vdd xamp_in_n s2 vss sg13_lv_nmos w=1u l=1u
M4 vdd xamp_in_n g vss sg13_lv_nmos w=1u l=1u
M5 g xamp_in_n vdd vss sg13_lv_nmos w=1u l=1u
M6 g iref vss vss sg13_lv_nmos w=6u l=2u
X7 k y2 vss vss sg13_lv_nmos w=1u l=1u
X8 k iref vdd vdd sg13_lv_pmos w=1u l=1u
M9 out k y2 vss sg13_lv_nmos w=10u l=2u
M17 y2 k out vss sg13_lv_nmos w=10u l=2u
X10 k vss cap_cmim w=45u l=45u
X11 in g vss vss sg13_lv_nmos w=2u l=10u
X12 y2 g vss vss sg13_lv_nmos w=2u l=10u
X13 nbias nbias vss vss sg13_lv_nmos w=2u l=2u
C14 xamp_in_n vss 5.2f
C15 g vss 31f
C16 k vss 12f
.ends kimro_core
