* Kimro bias
.subckt kimro_bias IREF NBIAS NR VB VREF VC VNA VPF VPC VP1 IB1 IB2 VDD VSS

* reference diodes and PMOS reference
XRC IREF IREF NR VSS sg13_lv_nmos w=2u l=2u $ cascode diode, sets the drain of XRP equal to NR
XR NR NR VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA, same size as the comparator tail unit
XRP Q1 NR VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA into the PMOS diode
XRPC VP1 IREF Q1 VSS sg13_lv_nmos w=2u l=2u $ equal to XRC, so NBIAS gets 1 uA at every corner
XP1 VP1 VP1 VDD VDD sg13_lv_pmos w=8u l=10u $ 1 uA, moderate density, so every PMOS source needs only about 0.2 V

* cascoded sources Ib1 and Ib2
XS1 A1 VP1 VDD kimro_ib_source $ 91 nA, so a mirror mismatch reaches a 10 nA copy less
XC1 IB1 VP2 A1 VDD sg13_lv_pmos w=2u l=1u $ cascode
XS2 A2 VP1 VDD kimro_ib_source $ equal to XS1
XC2 IB2 VP2 A2 VDD sg13_lv_pmos w=2u l=1u $ equal to XC1

* gate of the Ib cascodes
XP2 VP2 VDD kimro_cascode_load $ leaves about 0.3 V across XS1 and XS2
XN2 VP2 NR VSS VSS sg13_lv_nmos w=2u l=8u $ 0.42 uA

* comparator bias
XPN NBIAS VP1 VDD VDD sg13_lv_pmos w=8u l=10u $ 1 uA
XNN NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA diode, the comparator mirrors it

* amplifier tail bias
XPA VNA VP1 VDD VDD sg13_lv_pmos w=2u l=10u $ 0.25 uA
XNA VNA VNA VSS VSS sg13_lv_nmos w=1u l=2u m=4 $ four A1 tail units, weak inversion

* cascode gate from a replica of M1C on a replica of M1
* XBM is in triode with its gate on VB, so the M1 drains follow the overdrive
* of M1 rather than its threshold and M1 stays saturated at every corner.
XPB VB VP1 VDD VDD sg13_lv_pmos w=2u l=10u $ 0.25 uA
XBC VB VB DR VSS sg13_lv_nmos w=2u l=2u $ unit of M1C at the density of 2 uA
XBM DR VB VSS kimro_replica_unit $ narrow M1 unit, its width sets the M1 margin

* gate of the lag resistor
* VC sits one diode above VQ, a copy of the M1C source at low current plus
* a strong-inversion margin. Its spread over corners and temperature sets
* R_z, and the input loop's compensation was sized with it.
XFC VDD VB F VSS sg13_lv_nmos w=2u l=2u m=8 $ copy of M1C, follower at 0.5 uA
XNF F NR VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA sink, half of it from XX
XPX H VP1 VDD VDD sg13_lv_pmos w=4u l=10u $ 0.5 uA
XX H H F VSS sg13_lv_nmos w=0.3u l=2u $ high density diode
XZ VDD H VQ VSS sg13_lv_nmos w=40u l=2u ng=5 $ low density follower, its width sets VC
XNZ VQ NR VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA sink, a quarter of it from XRY
XPR VC VP1 VDD VDD sg13_lv_pmos w=2u l=10u $ 0.25 uA
XRY VC VC VQ VSS sg13_lv_nmos w=2u l=1u $ diode to the lag resistor's gate

* folded cascode biases for both amplifiers
XPFD VPF VPF VDD VDD sg13_lv_pmos w=10u l=4u $ folding source diode, 0.25 uA
XNPF VPF NR VSS VSS sg13_lv_nmos w=0.5u l=2u $ 0.25 uA from the reference diode
XPCD VPC VPC VDD VDD sg13_lv_pmos w=1.6u l=8u $ high-density diode, leaves the folding sources about 0.2 V
XNPC VPC NR VSS VSS sg13_lv_nmos w=0.5u l=2u $ 0.25 uA

* decoupling
XCVB VB VSS cap_cmim w=20u l=20u $ 0.6 pF against kicks from IN and Y2
XCVR VREF VSS cap_cmim w=20u l=20u $ 0.6 pF on the amplifier reference
.ends kimro_bias
