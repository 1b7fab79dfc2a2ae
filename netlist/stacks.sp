* Kimro series stacks
* The kit's MOS cell draws L of 10 um at most, so every longer device is a
* series stack of segments, drawn the same way.

* mirror unit, 3.3/51 um as six segments
.subckt kimro_mirror_unit D G VSS
XS1 D G S1 VSS sg13_lv_nmos w=3.3u l=8.5u
XS2 S1 G S2 VSS sg13_lv_nmos w=3.3u l=8.5u
XS3 S2 G S3 VSS sg13_lv_nmos w=3.3u l=8.5u
XS4 S3 G S4 VSS sg13_lv_nmos w=3.3u l=8.5u
XS5 S4 G S5 VSS sg13_lv_nmos w=3.3u l=8.5u
XS6 S5 G VSS VSS sg13_lv_nmos w=3.3u l=8.5u
.ends kimro_mirror_unit

* Ib source, 8/110 um as twelve segments
* 880 um2 keeps the Ib1 to Ib2 mismatch near 0.1 nA at the low density
* that leaves the source 0.2 V of headroom.
.subckt kimro_ib_source D G VDD
XS1 D G S1 VDD sg13_lv_pmos w=8u l=9.17u
XS2 S1 G S2 VDD sg13_lv_pmos w=8u l=9.17u
XS3 S2 G S3 VDD sg13_lv_pmos w=8u l=9.17u
XS4 S3 G S4 VDD sg13_lv_pmos w=8u l=9.17u
XS5 S4 G S5 VDD sg13_lv_pmos w=8u l=9.17u
XS6 S5 G S6 VDD sg13_lv_pmos w=8u l=9.17u
XS7 S6 G S7 VDD sg13_lv_pmos w=8u l=9.17u
XS8 S7 G S8 VDD sg13_lv_pmos w=8u l=9.17u
XS9 S8 G S9 VDD sg13_lv_pmos w=8u l=9.17u
XS10 S9 G S10 VDD sg13_lv_pmos w=8u l=9.17u
XS11 S10 G S11 VDD sg13_lv_pmos w=8u l=9.17u
XS12 S11 G VDD VDD sg13_lv_pmos w=8u l=9.17u
.ends kimro_ib_source

* replica of an M1 unit, 0.6/51 um as six segments
.subckt kimro_replica_unit D G VSS
XS1 D G S1 VSS sg13_lv_nmos w=0.6u l=8.5u
XS2 S1 G S2 VSS sg13_lv_nmos w=0.6u l=8.5u
XS3 S2 G S3 VSS sg13_lv_nmos w=0.6u l=8.5u
XS4 S3 G S4 VSS sg13_lv_nmos w=0.6u l=8.5u
XS5 S4 G S5 VSS sg13_lv_nmos w=0.6u l=8.5u
XS6 S5 G VSS VSS sg13_lv_nmos w=0.6u l=8.5u
.ends kimro_replica_unit

* cascode gate load, 3/30 um as three segments
.subckt kimro_cascode_load D VDD
XS1 D D S1 VDD sg13_lv_pmos w=3u l=10u
XS2 S1 D S2 VDD sg13_lv_pmos w=3u l=10u
XS3 S2 D VDD VDD sg13_lv_pmos w=3u l=10u
.ends kimro_cascode_load

* lag resistor, 0.15/40 um as four segments
.subckt kimro_lag_resistor D G VSS
XS1 D G S1 VSS sg13_lv_nmos w=0.15u l=10u
XS2 S1 G S2 VSS sg13_lv_nmos w=0.15u l=10u
XS3 S2 G S3 VSS sg13_lv_nmos w=0.15u l=10u
XS4 S3 G VSS VSS sg13_lv_nmos w=0.15u l=10u
.ends kimro_lag_resistor
