* Kimro amplifier reference
.subckt kimro_vref VB NR VP1 VREF VDD VSS

* copy of the M1 drain at 10 nA
* Put the drain of XF on VREF, as M1C's is on IN, so that both see the
* same drain-induced barrier lowering and F does not move with VDD.
XF VREF VB F VSS sg13_lv_nmos w=2u l=2u m=8 $ copy of M1C at five times its density at 10 nA
XNF F NR VSS VSS sg13_lv_nmos w=2u l=2u $ 1 uA sink, half of it from XD

* step of a few thermal voltages above F
* XD and XZ share their gate and both run in weak inversion, so VREF - F is
* UT times the log of their density ratio. It grows with temperature as the
* saturation voltage of M1C does, and holds IN just above it at 10 nA,
* which leaves M3 its headroom at INT = 0.65 V.
XP H VP1 VDD VDD sg13_lv_pmos w=4u l=10u $ 0.5 uA
XD H H F VSS sg13_lv_nmos w=2u l=8u $ long diode, weak inversion at 0.5 uA
XZ VDD H VREF VSS sg13_lv_nmos w=96u l=2u ng=48 $ follower at 0.5 uA, its finger count sets the M1C margin
.ends kimro_vref
