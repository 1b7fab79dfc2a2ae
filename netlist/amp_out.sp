* Kimro output amplifier A2
.subckt kimro_amp_out Y2 VREF VPF VPC K RST_N VNA ZU ZN VDD VSS

* input pair
XB1 M Y2 S VSS sg13_lv_nmos w=2u l=4u $ weak inversion at 23 nA
XB2 E VREF S VSS sg13_lv_nmos w=2u l=4u $ equal to XB1

* folded cascode, as in A1
XB3 E VPF VDD VDD sg13_lv_pmos w=4u l=4u $ 100 nA folding source
XB4 M VPF VDD VDD sg13_lv_pmos w=4u l=4u $ equal to XB3
XB6 K VPC M VDD sg13_lv_pmos w=2u l=1u $ cascode
XB7 P VPC E VDD sg13_lv_pmos w=2u l=1u $ equal to XB6
XB9 P P S9 VSS sg13_lv_nmos w=0.5u l=8u $ mirror, 77 nA at rest, strongly inverted as in A1
XB9B S9 P T9 VSS sg13_lv_nmos w=0.5u l=8u
XB9C T9 P VSS VSS sg13_lv_nmos w=0.5u l=8u
XB10 KS P S10 VSS sg13_lv_nmos w=0.5u l=8u $ equal to XB9, sinks K through XKF
XB10B S10 P T10 VSS sg13_lv_nmos w=0.5u l=8u
XB10C T10 P VSS VSS sg13_lv_nmos w=0.5u l=8u

* adaptive tail, as in A1
XB8 S VNA VSS VSS sg13_lv_nmos w=0.25u l=2u $ fixed half of the tail, 23 nA
XB5 S T VSS VSS sg13_lv_nmos w=0.25u l=2u $ adaptive half, small gate for little leakage on T
XCB S T cap_cmim w=40u l=40u $ battery, 2.4 pF
XRL T VNA VNA VSS sg13_lv_nmos w=0.15u l=4u $ large resistor, cut off, stays in place
XSW T RST VNA VSS sg13_lv_nmos w=0.15u l=0.13u $ start-up switch, closed while RST_N is low
XIP RST RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ reset inverter
XIN RST RST_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ reset inverter

* compensation on the gate of M3
XC3 K VSS cap_cmim w=45u l=45u $ C_c3, 3 pF puts the crossover at 15 to 51 kHz

* edge feed-forward on the gate of M3
* Move K with the slew boost of A1, so that M3 follows M2 through an LED
* edge. Without it A2 winds up while Y2 is off VREF, M3 cuts off and the
* copy stops for 50 us after a falling edge.
XKU K ZU VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ 0.15 uA at full excess of the pull-up detector
XKD K ZN VSS VSS sg13_lv_nmos w=0.2u l=0.5u $ 0.2 uA at full excess of the pull-down detector

* floor on the gate of M3
* Take A2's sink through XKF, which stops passing it once K falls to about
* one PMOS threshold. After a falling edge Y2 sits high while the copy repays
* the photodiode's dip, and without the floor A2 winds K to 0 V and then
* needs 40 us or more at its tail current to bring M3 back.
XKF KS VSS K VDD sg13_lv_pmos w=4u l=0.5u $ floor about one PMOS threshold above VSS, passes the whole sink with K at its rest
.ends kimro_amp_out
