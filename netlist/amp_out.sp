* Kimro output amplifier A2
.subckt kimro_amp_out Y2 VREF VC K RST_N VNA ZU ZN VDD VSS

* input pair, cascodes and mirror load
XB1 M Y2 S VSS sg13_lv_nmos w=2u l=4u $ weak inversion at 23 nA
XB2 E VREF S VSS sg13_lv_nmos w=2u l=4u $ equal to XB1
XB6 K VC M VSS sg13_lv_nmos w=0.5u l=2u $ cascode, NMOS output resistance is low in weak inversion here
XB7 P VC E VSS sg13_lv_nmos w=0.5u l=2u $ cascode, keeps both drains of the pair equal
XB3 P P VDD VDD sg13_lv_pmos w=1u l=4u $ diode
XB4 K P VDD VDD sg13_lv_pmos w=1u l=4u $ equal to XB3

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
.ends kimro_amp_out
