# Design notes

Each entry is a failure met while the first cut was designed at the typical corner, with its cause and the fix that was taken. Figures come from hand runs of the schematic unless a sign-off run is named.

## Mirror core

**A1 gain of 13 with the quasi-floating gate on the PMOS load.** About 0.1 pA of gate leakage at that node, partly dependent on N, flowed through the cut-off MOS resistor and made the node follow N. IN moved 17.5 mV over the current range. The quasi-floating gate was moved to the tail device, whose gate sits near 0.2 V and leaks only femtoamperes.

**Low NMOS output resistance in weak inversion.** With an Early voltage of 1 to 1.5 V at L = 4 um, A1 reached a gain of only 28 to 45, the photodiode node moved 6 to 8 mV, IN and Y2 differed by 19 mV and the copy error at 10 nA was 0.25 to 0.42 %. NMOS cascodes were added on both sides of both amplifier pairs. The node movement fell to 0.5 mV and the 10 nA error to 0.02 %.

**VB and VREF from gate-source drops.** The saturation margin of M1 spread from -74 to +47 mV over corners and that of M1C by 170 mV, and the copy error at 10 nA reached 0.61 to 0.72 % at fast_hot. VB now comes from a replica of M1C on a narrow replica of M1 in triode, so the M1 drains follow the overdrive of M1 rather than its threshold. VREF is set by a margin that does not depend on the threshold. A first trim put IN at 0.65 V at fast_hot and left M3 no drain-source voltage, which two width changes corrected.

**NBIAS 13 to 23 % high.** The drain-voltage sensitivity of the NMOS mirror chain raised the comparator reference to 1.13 to 1.23 uA. A cascode diode on IREF and a matching cascode bring it to 0.98 to 1.005 uA over corners.

**Quasi-floating tail limits missed.** The tail gate sat 7 mV below VNA at slow_cold, and R_large C_bat was 41 us at fast_hot. Smaller tail gates, an L of 4 um for the cut-off device and a 2.4 pF battery give 3 mV and 71 us.

**Input-loop margin of 46 degrees.** Shrinking the tails halved R_z. R_z was restored to about 1.6 MOhm, which gives 62 degrees at typ.

**Start-up limit cycle with a 16.5 us period.** The R_z transistor saturates once the node between R_z and C_c rises above about 0.1 V. A small diode clamp on that node (XCL), which draws nothing at rest, stops it.

**Slow output loop after release.** The adaptive tail froze at an offset while the loop was still settling, which starved A2. Each tail is now split into a fixed half on VNA and an adaptive half.

**Copy-ratio sigma of 0.51 %.** The kit draws one width error for each instance whatever its m, so M1 and M2 as single instances with m=4, and the 1 um wide Ib sources, carried too much mismatch. The units are now separate instances and the PMOS sources are 2/40 um units. A hand run over 80 fixed seeds gives 0.37 %.

**Start-up limit cycle at 10 nA.** Y2 swung far enough to take M2C out of saturation, and the gate-drain capacitance of M2 kicked G. A 0.49 pF capacitor on Y2 (XCY2) stops it and leaves 71 to 83 degrees on the output loop at 10 nA.

## Drawn core

**Metal1 area on the inner contacts of the replica stack.** The 0.5 um wide segments of XBM leave inner contact stripes of 0.08 um2 of Metal1, under the 0.09 um2 minimum (M1.d), where nothing else is connected. layout/core.py pads every short stripe to 0.11 um2.

**N and X carried 146 fF in the first drawing.** Long Metal4 feeds from each C_c unit to the trunks, tracks beside A1's other nets and the 3 um gap to the battery capacitor added about 80 fF to the plate parasitics. Both C_c units now share one Metal5 plate with a TopMetal1 bridge and a single short feed, N and X get the first trunks and spare tracks on each side, and R_z is turned so that its X end faces the trunks. With the slew-boost devices, the extraction gives 25.2 fF from N and 75.9 fF from X to other nets (about 64 fF of it the Metal5 plate facing the substrate), and 11.7 fF between N and X across C_c. The 101 fF is just over the 100 fF budget and is still open.

## Conversion blocks

**Comparator 48 ns late on the 2 uA ramp.** The wide second stage loaded the first-stage output through its gate-drain overlap, multiplied by the stage gain. The first stage now has wide, short PMOS loads at about 0.4 V of source-gate voltage and an 8 uA tail, and a single narrow PMOS forms the second stage. The comparator alone now trips 18 ns after the crossing on the 2 uA ramp at typ. A symmetric OTA was tried and left out, because the low gm/gds of the lv NMOS (about 30) gave it about 10 mV of systematic offset. Hysteresis taken from the analog output was also tried and left out, because it moved the falling threshold.

**PMOS dummy on the reset switch leaked 1 nA at fast_hot.** Between resets its channel is inverted with the gate at VSS, and gate tunnelling pulled about 1 nA from INT. An NMOS dummy driven in antiphase cancels the opening kick through its overlap charge alone and leaks within the 0.5 nA budget.

**Dummy nulling width depended on the finger count.** Going from one finger to four at the same width moved the kick by 0.8 mV, so the dummy was sized with four fingers.

**Restart 0.2 mV short.** A 100 Ohm switch dropped I R_on at 1 uA and the kick added to it. The switch was widened from 60 to 72 um and the dummy re-nulled. The steady figure at 1 uA is now 0.095 mV in the channel bench at typ, almost all of it the 85 Ohm drop, which is why the restart row is still open.

**Pulse of 17.3 ns at typ.** The delay device was lengthened from 13 to 16 um, which gives 19.9 to 27.8 ns over the three corners.

**Timestep too small at the reset.** The node between the 1 Ohm and 1 nH of the VRST feed had no capacitance, and the models stopped there at each trip. A 1 pF capacitor at that node in every bench cures it.

## Channel bench

**Counter dead after the first analysis.** ngspice cannot restart the Icarus simulation inside d_cosim, so after `reset` or a second `tran` the counter reported mismatched port counts and stayed at zero, and the sign-off voided the run. The channel bench now runs one transient that holds every case: the start from INT at 0.3 V, a reset pulse, a counter window at 1 uA and a step to 100 nA.

**Ratio low while the copy settled after a step.** With 1 uA first and a step down to 100 nA, the copy at 100 nA was still 2 to 3 % high 50 to 100 us after the step, because the quasi-floating tails of the amplifiers recover through their large resistors, and the ratio read 9.65 at typ and 9.73 at slow_cold. The bench now measures 100 nA in steady state before a step up to 1 uA and measures 1 uA from 20 us after the step, which gives 9.89 at typ. The slow recovery after a step remains a property of the core that no row covers yet, and it matters for pulsed LED light.

**Start from INT at 0.3 V counted no reset.** The operating point already holds the latch set at time zero, so the reset had no rising PULSE edge to count. The measurement now counts finished resets (falling PULSE edges), so a PULSE stuck high still counts none.

**Restart level read the ramp as error.** INT was first sampled 2 ns after PULSE fell, and at 1 uA the ramp alone moves INT by 0.1 mV in that time. The ramp is now taken at 5 and 20 ns after the falling edge and extrapolated back to it.

**Reset bench voided under the sign-off.** Its loop over PULSE falling edges ends on a measure that finds nothing, and the sign-off voids a run on a failed measure that other lines use. The bench lists that measure (tfall) as one that may fail, as the startup bench does for settled.
