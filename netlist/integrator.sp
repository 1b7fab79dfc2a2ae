* Kimro integrator
.subckt kimro_integrator INT VRST RESET_N VDD VSS

* integration capacitor
XCINT1 INT VSS cap_cmim w=57.68u l=57.68u $ 5 pF, one quarter of C_int
XCINT2 INT VSS cap_cmim w=57.68u l=57.68u $ 5 pF, one quarter of C_int
XCINT3 INT VSS cap_cmim w=57.68u l=57.68u $ 5 pF, one quarter of C_int
XCINT4 INT VSS cap_cmim w=57.68u l=57.68u $ 5 pF, one quarter of C_int

* reset switch
XRESET INT RESET_N VRST VDD sg13_lv_pmos w=86u l=0.25u ng=6 $ about 70 ohm, settles a 0.3 V reset within the pulse at ss, 0 C, 1.32 V; wider leaks over 0.5 nA at ff, 70 C, 1.08 V

* Cancel the opening kick of XRESET with a PMOS dummy of the same length,
* which turns on as the switch turns off and takes up half its channel charge
* at every corner and supply. The dummy sits on its own node and is joined to
* INT only around the release, so its gate tunnelling (about 1.5 nA at
* ff, 70 C) drains DUMMY and not INT while INT ramps.
XDUMINVP RESET RESET_N VDD VDD sg13_lv_pmos w=4u l=0.13u $ drives the dummy gate within 0.2 ns of the switch gate
XDUMINVN RESET RESET_N VSS VSS sg13_lv_nmos w=2u l=0.13u $ drives the dummy gate within 0.2 ns of the switch gate
XDUMMY DUMMY RESET DUMMY VDD sg13_lv_pmos w=42.4u l=0.25u ng=4 $ about half the switch, trimmed on the channel bench restart level over corners and crossings
XJOIN INT JOIN_N DUMMY VDD sg13_lv_pmos w=4u l=0.13u $ fills DUMMY from INT in well under a nanosecond; its own kick is part of the trim

* Open XJOIN 1.4 to 3 ns after the release with a sharp edge. A slow edge
* made the restart level depend on the delay, and an opening after the
* 5 ns sample of the restart measurement would spoil its ramp fit.
XLATEP LATE RESET VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ weak, sets the delay with XCLATE
XLATEN LATE RESET VSS VSS sg13_lv_nmos w=1u l=0.13u $ joins DUMMY early in the reset
XCLATE LATE VSS cap_cmim w=5u l=5u $ 37 fF
XSHARPP LATE_N LATE VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XSHARPN LATE_N LATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic size
XJOINP JOIN_N LATE_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ logic size
XJOINN JOIN_N LATE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ logic size

* wire loads
CWINT INT VSS 20f $ wire load to the core and the comparator
CWRESET RESET VSS 5f $ dummy gate line
CWDUMMY DUMMY VSS 5f $ dummy to XJOIN
CWLATE LATE_N VSS 5f $ short wire and two gates
CWJOIN JOIN_N VSS 5f $ short wire to XJOIN

.ends kimro_integrator
