* Kimro channel top level
.subckt kimro_channel IN IREF VTH VRST RST_N INT PULSE VDD VSS

* mirror core
Xcore IN INT IREF RST_N NBIAS VDD VSS kimro_core

* conversion
Xintegrator INT VRST RESET_N VDD VSS kimro_integrator
Xcomparator INT VTH TRIP NBIAS VDD VSS kimro_comparator
Xoneshot TRIP RST_N RESET_N PULSE VDD VSS kimro_oneshot

* Decouple the comparator bias line. The comparator's tail swings at each
* trip and kicks NBIAS through the gate-drain overlap of its 32 units.
XCNB NBIAS VSS cap_cmim w=20u l=20u $ 0.6 pF

* estimated wire loads between blocks
Cw_int INT VSS 40f          $ core to integrator and comparator, about 200 um
Cw_nbias NBIAS VSS 30f      $ bias line across the core, about 150 um
Cw_trip TRIP VSS 5f         $ comparator to latch, short
Cw_reset RESET_N VSS 15f    $ latch to the reset switch gate, about 80 um
Cw_pulse PULSE VSS 10f      $ to the channel pin
.ends kimro_channel
