* Kimro comparator
.subckt kimro_comparator INT VTH TRIP NBIAS VDD VSS

* input pair
XININT DIODE INT TAIL VSS sg13_lv_nmos w=8u l=0.5u $ moderate inversion at 12 uA, leaves TAIL 0.13 V above saturation at slow_cold
XINVTH FIRST VTH TAIL VSS sg13_lv_nmos w=8u l=0.5u $ matched to XININT

* tail, 24 reference units
XTAIL1 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL2 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL3 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL4 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL5 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL6 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL7 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL8 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL9 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL10 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL11 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL12 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL13 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL14 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL15 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL16 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL17 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL18 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL19 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL20 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL21 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL22 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL23 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XTAIL24 TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA

* mirror load
XLOADD DIODE DIODE VDD VDD sg13_lv_pmos w=4u l=0.25u $ small and short, so FIRST is fast at a gain of about 15
XLOADF FIRST DIODE VDD VDD sg13_lv_pmos w=4u l=0.25u $ matched to XLOADD

* Keep the second stage narrow. Its gate-drain overlap times the stage gain
* loads FIRST. Its width sets where the falling threshold lands against VTH,
* and L=0.5u against the 0.25 um loads keeps that within 0.4 mV of VTH over
* the corners. Equal lengths spread it about twice as wide.
XGAIN SECOND FIRST VDD VDD sg13_lv_pmos w=3.25u l=0.5u $ trimmed for a falling threshold on VTH at slow_cold, 6 uA at balance
XSINK1 SECOND NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XSINK2 SECOND NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XSINK3 SECOND NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XSINK4 SECOND NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XSINK5 SECOND NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA
XSINK6 SECOND NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, 1 uA

* Pull FIRST down only while TRIP is high, so the falling threshold stays at
* VTH and the hysteresis lands on the rising one.
XHYST1 HYST NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit, two give about 10 mV of hysteresis
XHYST2 HYST NBIAS VSS VSS sg13_lv_nmos w=2u l=2u $ NBIAS unit
XHSW FIRST TRIP HYST VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum switch

* output buffer
XBUFP1 TRIP_N SECOND VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ weak, threshold near SECOND at balance
XBUFN1 TRIP_N SECOND VSS VSS sg13_lv_nmos w=1u l=0.13u $ strong, threshold near SECOND at balance
XBUFP2 TRIP TRIP_N VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the set gate and its wire
XBUFN2 TRIP TRIP_N VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the set gate and its wire

* Give every inner node its wire and junction load. With 3 fF on FIRST and
* SECOND alone the channel transient stopped with 'timestep too small' at a
* trip at slow_cold.
CWTAIL TAIL VSS 10f
CWDIODE DIODE VSS 5f
CWFIRST FIRST VSS 10f
CWSECOND SECOND VSS 10f
CWHYST HYST VSS 5f
CWTRIPN TRIP_N VSS 5f
CWTRIP TRIP VSS 10f $ to the one-shot

.ends kimro_comparator
