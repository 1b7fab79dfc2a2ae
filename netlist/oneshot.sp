* Kimro one-shot
.subckt kimro_oneshot TRIP RST_N RESET_N PULSE VDD VSS

* set gate
XSETP1 SET_N TRIP VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XSETP2 SET_N RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XSETN1 SET_N TRIP SETMID VSS sg13_lv_nmos w=1u l=0.13u $ stacked, twice the single width
XSETN2 SETMID RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked, twice the single width

* latch
XQP1 Q SET_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XQP2 Q QN VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XQN1 Q SET_N QMID VSS sg13_lv_nmos w=1u l=0.13u $ stacked, twice the single width
XQN2 QMID QN VSS VSS sg13_lv_nmos w=1u l=0.13u $ stacked, twice the single width

* The clear side is a three-input NAND. RST_N low or the delayed Q forces QN
* high, and Q then follows SET_N, so a TRIP that is still high holds the reset.
XCLRP1 QN Q VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XCLRP2 QN DELAY_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XCLRP3 QN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XCLRN1 QN Q CLRMID1 VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three
XCLRN2 CLRMID1 DELAY_N CLRMID2 VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three
XCLRN3 CLRMID2 RST_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three

* Load the delay stage with a MIM capacitor, which holds its value over bias,
* unlike a MOS gate load.
XSLOWP SLOW Q VDD VDD sg13_lv_pmos w=1u l=0.13u $ restores SLOW within a nanosecond after the pulse
XSLOWN SLOW Q VSS VSS sg13_lv_nmos w=0.3u l=9.5u $ about 5 uA at typ, sets the pulse width with XCDELAY
XCDELAY SLOW VSS cap_cmim w=7.3u l=7.3u $ 80 fF, 17 to 21.5 ns over the corners so the reset settles at ss, 0 C, 1.32 V

* Skew the first delay inverter low, near the NMOS threshold. SLOW then swings
* less where XSLOWN is weak (ss, 1.08 V), and the pulse spreads 1.2 to 1 over
* the corners instead of 1.4 to 1.
XDLY1P DLY1 SLOW VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ weak
XDLY1N DLY1 SLOW VSS VSS sg13_lv_nmos w=4u l=0.13u $ strong
XDLY2P DELAY_N DLY1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XDLY2N DELAY_N DLY1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic size

* pulse output
XQBP QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XQBN QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic size
XPULSEP PULSE QB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives 20 fF and the counter input
XPULSEN PULSE QB VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives 20 fF and the counter input

* Buffer RST_N for the switch drive, so a slow RST_N edge opens the switch
* as sharply as the latch does. The integrator's kick cancellation holds for
* that edge only.
XRSTBUFP1 RST_SLOW_N RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ logic size
XRSTBUFN1 RST_SLOW_N RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic size
XRSTBUFP2 RST_SHARP RST_SLOW_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XRSTBUFN2 RST_SHARP RST_SLOW_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic size

* reset switch drive
XHOLDP1 HOLD QB VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the large final inverter
XHOLDP2 HOLD RST_SHARP VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the large final inverter
XHOLDN1 HOLD QB HOLDMID VSS sg13_lv_nmos w=2u l=0.13u $ stacked, twice the single width
XHOLDN2 HOLDMID RST_SHARP VSS VSS sg13_lv_nmos w=2u l=0.13u $ stacked, twice the single width
XDRVP RESET_N HOLD VDD VDD sg13_lv_pmos w=8u l=0.13u $ switch gate of about 100 fF in well under 1 ns
XDRVN RESET_N HOLD VSS VSS sg13_lv_nmos w=4u l=0.13u $ switch gate of about 100 fF in well under 1 ns

* wire loads
CWRESET RESET_N VSS 20f $ wire load to the reset switch
CWPULSE PULSE VSS 10f $ wire load to the counter
CWRSTSLOW RST_SLOW_N VSS 3f
CWRSTSHARP RST_SHARP VSS 3f

.ends kimro_oneshot
