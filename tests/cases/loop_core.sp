* Made-up core for the loop opening tests, hierarchical

* gain stage with a follower on G, a slew pull-up and a second follower elsewhere
.subckt toy_amp IN REF G S2 PU VDD VSS
XP1 N N VDD VDD sg13_lv_pmos w=1u l=1u
XN1 N IN VSS VSS sg13_lv_nmos w=1u l=1u
XF VDD N G VSS sg13_lv_nmos w=1u l=1u
XS VDD N S2 VSS sg13_lv_nmos w=1u l=1u
XU VDD PU G VSS sg13_lv_nmos w=1u l=1u
XK G REF VSS VSS sg13_lv_nmos w=6u l=2u
XCN N VSS cap_cmim w=10u l=10u
CN N VSS 5f
.ends toy_amp

* output stage driving K
.subckt toy_out Y2 REF K VDD VSS
XB1 K Y2 VSS VSS sg13_lv_nmos w=1u l=1u
XB4 K REF VDD VDD sg13_lv_pmos w=1u l=1u
XC3 K VSS cap_cmim w=45u l=45u
.ends toy_out

.subckt kimro_core IN OUT IREF RST_N NBIAS VDD VSS
Xamp_in IN IREF G S2 RST_N VDD VSS toy_amp
Xamp_out Y2 IREF K VDD VSS toy_out
XM1 IN G VSS VSS sg13_lv_nmos w=2u l=10u
XM2 Y2 G VSS VSS sg13_lv_nmos w=2u l=10u
XM3 OUT K Y2 VSS sg13_lv_nmos w=10u l=2u
XNB NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u
CG G VSS 20f
.ends kimro_core
