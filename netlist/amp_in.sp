* Kimro input amplifier A1
.subckt kimro_amp_in IN VREF VC G RST_N VNA NB VDD VSS

* input pair, cascodes and mirror load
XA1 E IN S VSS sg13_lv_nmos w=4u l=4u $ weak inversion at 37 nA, gm near 1.1 uS
XA2 M VREF S VSS sg13_lv_nmos w=4u l=4u $ equal to XA1
XA6 P VC E VSS sg13_lv_nmos w=1u l=2u $ cascode, keeps both drains of the pair equal
XA7 N VC M VSS sg13_lv_nmos w=1u l=2u $ cascode, NMOS output resistance is low in weak inversion here
XA3 P P VDD VDD sg13_lv_pmos w=2u l=4u $ diode
XA4 N P VDD VDD sg13_lv_pmos w=2u l=4u $ equal to XA3

* adaptive tail
* The battery lifts T while S is pulled up, so the tail current grows during a
* large step. XRL stays in place in operation and holds T at VNA at DC. The
* fixed half keeps the amplifier alive when T is left low after a large step.
XA8 S VNA VSS VSS sg13_lv_nmos w=0.5u l=2u $ fixed half of the tail, 37 nA
XA5 S T VSS VSS sg13_lv_nmos w=0.5u l=2u $ adaptive half, 37 nA at rest, small gate for little leakage on T
XCB S T cap_cmim w=40u l=40u $ battery, 2.4 pF, 70 us with XRL at fast_hot
XRL T VNA VNA VSS sg13_lv_nmos w=0.15u l=4u $ large resistor, cut off, 30 MOhm at fast_hot to 180 GOhm at slow_cold
XSW T RST VNA VSS sg13_lv_nmos w=0.15u l=0.13u $ start-up switch, closed while RST_N is low
XIP RST RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset inverter
XIN RST RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ reset inverter

* lag network on N
* XRZ saturates once X rises above about 0.1 V, and without XCL the input loop
* then settles into a limit cycle after power-up. XCL takes over near 0.2 V.
XCC1 N X cap_cmim w=60u l=60u $ C_c of 10.8 pF in two units puts the zero near 9 kHz, three times below the lowest crossover
XCC2 N X cap_cmim w=60u l=60u
XRZ X VNA VSS VSS sg13_lv_nmos w=0.4u l=4u $ R_z, 1.6 MOhm in triode at the tail bias, so gm R_z stays near 1.7
XCL X X VSS VSS sg13_lv_nmos w=1u l=1u $ clamp, off at rest

* follower to the mirror gates
XF VDD N G VSS sg13_lv_nmos w=1u l=1u $ narrow, N sits 0.42 V above G for headroom of XA7
XK G NB VSS VSS sg13_lv_nmos w=6u l=2u $ 4 uA from the reference diode
.ends kimro_amp_in
