* Kimro input amplifier A1
.subckt kimro_amp_in IN VREF VC VPF VPC G RST_N VNA NB ZU ZN VDD VSS

* input pair
XA1 E IN S VSS sg13_lv_nmos w=4u l=4u $ weak inversion at 37 nA, gm near 1.3 uS
XA2 M VREF S VSS sg13_lv_nmos w=4u l=4u $ equal to XA1

* folded cascode
* Fold the pair into PMOS cascodes over an NMOS mirror, so that N swings
* from about 0.25 V to VDD less 0.2 V. G spans 0.14 to 0.47 V over corners
* and current, and N sits a follower's VGS above it.
XA3 E VPF VDD VDD sg13_lv_pmos w=6u l=4u $ 150 nA folding source, weak inversion for a low VDSAT
XA4 M VPF VDD VDD sg13_lv_pmos w=6u l=4u $ equal to XA3
XA6 P VPC E VDD sg13_lv_pmos w=8u l=1u $ cascode
XA7 N VPC M VDD sg13_lv_pmos w=8u l=1u $ equal to XA6
* Run the mirror in strong inversion, so that P sits near the middle of
* the range of N and the output conductance adds little offset.
XA9 P P S9 VSS sg13_lv_nmos w=0.7u l=8u $ mirror, 113 nA at rest, 0.7/24 um as three segments
XA9B S9 P T9 VSS sg13_lv_nmos w=0.7u l=8u
XA9C T9 P VSS VSS sg13_lv_nmos w=0.7u l=8u
XA10 N P S10 VSS sg13_lv_nmos w=0.7u l=8u $ equal to XA9
XA10B S10 P T10 VSS sg13_lv_nmos w=0.7u l=8u
XA10C T10 P VSS VSS sg13_lv_nmos w=0.7u l=8u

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
* Clamp X near 0.2 V with XCL, which draws nothing at rest. A start-up left
* X high enough for a limit cycle before the clamp was added.
XCC1 N X cap_cmim w=60u l=60u $ C_c of 10.8 pF in two units puts the zero near 9 kHz, three times below the lowest crossover
XCC2 N X cap_cmim w=60u l=60u
XRZ X VC VSS kimro_lag_resistor $ R_z, strong inversion from VC, so it stays linear over +/-0.3 V
XCL X X VSS VSS sg13_lv_nmos w=1u l=1u $ clamp, off at rest

* follower to the mirror gates
XF VDD N G VSS sg13_lv_nmos w=16u l=1u ng=2 $ weak inversion, so N sits only 0.2 to 0.35 V above G
XK G VNA VSS VSS sg13_lv_nmos w=32u l=1u ng=4 $ 4 uA from the tail bias, weak inversion so that G may fall to 0.14 V

* slew boost on G
* Pull G directly while IN is more than about 20 mV above or 15 mV below
* VREF, so that G moves with the photodiode edge. Each detector is a pair
* whose mirror takes 1.75 (pull-up) or 1.5 (pull-down) times the current of
* the other side, so it stays off until one side carries 64 or 60 % of its
* tail. A pull-down at G makes the follower carry more and lowers G below N.
XU1 ZU IN SU VSS sg13_lv_nmos w=4u l=1u $ pull-up detector pair, weak inversion at 0.25 uA
XU2 DU VREF SU VSS sg13_lv_nmos w=4u l=1u $ equal to XU1
XUT SU NB VSS VSS sg13_lv_nmos w=1u l=2u $ 0.5 uA tail
XUD DU DU VDD VDD sg13_lv_pmos w=1u l=1u $ diode
XUM ZU DU VDD VDD sg13_lv_pmos w=1.75u l=1u $ 1.75 times XUD, wide enough to keep the input loop above 45 deg at fast_hot and 1.08 V
XUZ ZU ZU VDD VDD sg13_lv_pmos w=1u l=0.5u $ carries the excess of XU1 only
XUG G ZU VDD VDD sg13_lv_pmos w=20u l=0.5u $ pull-up, 10 uA at full excess
XD1 DD IN SD VSS sg13_lv_nmos w=4u l=1u $ pull-down detector pair, as XU1
XD2 ZD VREF SD VSS sg13_lv_nmos w=4u l=1u $ equal to XD1
XDT SD NB VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA tail, twice the pull-up side for a faster falling edge
XDD DD DD VDD VDD sg13_lv_pmos w=1u l=1u $ diode
XDM ZD DD VDD VDD sg13_lv_pmos w=1.5u l=1u $ 1.5 times XDD, a dead zone of about 15 mV
XDZ ZD ZD VDD VDD sg13_lv_pmos w=1u l=0.5u $ carries the excess of XD2 only
XDO ZN ZD VDD VDD sg13_lv_pmos w=2u l=0.5u $ twice XDZ into the NMOS diode
XDN ZN ZN VSS VSS sg13_lv_nmos w=1u l=0.5u $ diode
XDG G ZN VSS VSS sg13_lv_nmos w=10u l=0.5u $ pull-down, 10 uA at full excess

* Move N and the charge of C_c while IN is off VREF. On a rising edge N
* gains what X loses, so C_c takes its new level without a long tail
* through R_z. On a falling edge N loses more than X gains, and the rest
* through R_z pulls N down at once.
XDNS N ZN VSS VSS sg13_lv_nmos w=0.75u l=0.5u $ three quarters of XDN, 0.75 uA at full excess
XDXS X ZD VDD VDD sg13_lv_pmos w=0.25u l=0.5u $ quarter of XDZ, 0.13 uA at full excess
XUNS N ZU VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ half of XUZ, 0.25 uA at full excess
XUO ZV ZU VDD VDD sg13_lv_pmos w=1u l=0.5u $ equal to XUZ into the NMOS diode
XUV ZV ZV VSS VSS sg13_lv_nmos w=1u l=0.5u $ diode
XUXS X ZV VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ half of XUV, works once X is above about 0.1 V
.ends kimro_amp_in
