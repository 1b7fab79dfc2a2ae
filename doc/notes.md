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

## Core revision for pulsed light, mismatch and headroom

Figures in this section come from `signoff sim signoff/kimro.toml BENCH --corner CORNER` on the schematic, or from hand runs of the same decks where it says so.

**Copy-ratio spread near its budget.** The row ratio_spread asks for the 1 uA to 100 nA copy ratio within 1.8 % at 3 sigma over 40 seeds. Three attempts were recorded, each with `signoff sim signoff/kimro.toml copy --corner typ --schematic --samples 120` so that the estimate is steadier than 40 seeds give:

| Attempt | Change | 3 sigma over 120 seeds | Outcome |
|---|---|---|---|
| 1 | Ib1 and Ib2 cut from 250 to 91 nA, M1 and M2 at 1.5 times their first area | 1.81 % | missed, and 1.84 % over the 40 seeds on the extraction |
| 2 | as 1, with M1 and M2 at 2.2 times their first area | 1.63 % | taken back: the input loop fell to 44 degrees at fast_hot and 2 uA, and A1 lost its margin at fast_hot and 10 nA |
| 3 | as 1, with the Ib sources at four times their area (8/110 um) | 1.70 % | kept |

Larger input pairs and folding sources in A1 and A2 left the spread unchanged, so the spread comes from M1 and M2 and from Ib1 and Ib2.

**Input loop at 54 degrees after the bias cut.** I + Ib1 now spans 23 times, and the crossover at 10 nA fell towards the lag zero. C_c was doubled to 10.8 pF in two units.

**Limit cycle at 2 uA after a rising LED edge.** A1's adaptive burst pushed X to 0.2 V, and while X decayed through 0.1 V the lag resistor, a weakly inverted MOS on VNA, was saturated. Its incremental resistance rose, the loop's proportional gain with it, and the input loop oscillated near 600 kHz (pulse bench, typ). R_z is now a strongly inverted stack on VC, linear over +/-0.3 V.

**Copy 6.3 % high over a falling LED edge.** A1 slewed N with its 74 nA tail into C_c while M1 kept sinking 2 uA from the photodiode, so IN fell 0.39 V. The loop then wound up, M1 sank less than Ib1 while IN recovered, and the copy clipped at zero against a negative pin current. Two dead-zone detectors now compare IN with VREF and act beyond about 15 mV: they pull G, move N and the charge of C_c, and move K with the edge.

**Slow tail after a rising edge.** The copy was 2.2 % of the step off 30 us after a 100 nA to 1 uA edge, because X carried A1's burst and returned through R_z with the 20 us lag time constant. The pull-up detector now also moves charge straight across C_c, so N gains what X loses.

**Y2 near VDD for 100 us after a falling edge.** M3 kept its current while M2 dropped, Y2 rose, A2 wound up and cut M3 off, and only the 10 nA signal pulled Y2 back. The slew detectors now drive K through small feed-forward devices.

**Amplifier outputs in triode at fast_hot and 10 nA.** G spans 0.14 V (fast_hot, 10 nA) to 0.47 V (slow_cold, 2.5 uA), and N sat one strongly inverted follower VGS above it. The telescopic A1 could not take N below about 0.55 V at fast_hot, its output cascode sat 170 mV into triode, and the photodiode node moved 12.3 mV (copy bench, fast_hot). Both amplifiers are now folded cascodes, whose outputs reach from about 0.2 V to VDD less 0.2 V, the follower is wide and weakly inverted, and the VP1 sources run at a quarter of their former density, so that the Ib stacks need about 0.2 V.

**Systematic offset of the folded amplifiers.** With long weakly inverted NMOS mirrors, IN sat 8 mV above VREF and Y2 20 mV below it at typ, the pull-up detector was partly on at rest and the input loop fell to 42 degrees at 2 uA. The mirrors are now strongly inverted 0.5/24 um stacks, so that P sits near the middle of the range of N.

**G pull-down lost with the wide follower.** A weakly inverted follower changes its VGS by only about 40 mV for a 10 uA boost, so the pull-down at G no longer moved G, and the falling edge left 2.8 % of charge error at slow_cold. The pull-down detector now pulls N with a proportional part (more from N than it returns to X) and has a 1 uA tail.

**Bias currents 15 % high.** 0.5 um wide PMOS sources on VP1 carried 0.29 uA for 0.25 uA, because of the narrow-width effect, and moved VREF and VB. Every VP1 source is now at least 2 um wide.

**A false operating point under mismatch at fast_hot, mended in the bench.** The copy bench's 40 mismatch samples at fast_hot on the extracted core gave one sample (seed 7) with a copy error of -168 % at 2 uA and 54 mV of photodiode node movement, while its 1 uA figures were normal. A wider pull-up mirror (XUM at 1.75 times XUD) moved the fault to seed 16 at 100 nA and was taken back. The cause was the bench, not the circuit. Its chain of `op` runs started each current from the last solution and gave a state that no transient of that draw reaches. A transient start-up of seed 7 from a supply ramp copies 2 uA within +0.22 %, and a start near the false point returns to the normal one within 50 us. The copy bench now takes every figure from the operating point that opens a 200 us transient, and only when IN stays within 0.1 mV and the copy within 0.05 % (or 5 pA) of it from 100 us on. A point that does not hold is replaced by a start-up at the same current (supply ramped from zero, RST_N released at 60 us, 500 us), and a point that still does not hold gives no figure, which fails its rows. In the fast_hot run every point of every sample held at the first try. Seed 7 reads 0.318 % at 1 uA, 0.219 % at 2 uA and 3.40 mV of node movement, and the start-up path, forced on it by hand at 10 nA and 2 uA, ended within 0.4 uV of the held point and copied 2 uA within 0.219 % (`signoff sim signoff/kimro.toml copy --corner fast_hot`, extracted).

**Copy bench's start-up fallback, two faults before it worked.** The fallback was first written as a second check of the same operating point after the start-up, so it could never replace a point that its transient left. It showed once the pull-up mirror was widened: at slow_cold, sample 33, 10 nA, the DC iteration failed (gmin and source stepping), the transient from that point moved IN by 289 mV, and the row had no value. The fallback now takes its figures from the end of the start-up. Its first version then read the copy as 158 pA unsettled while IN held within 0.02 uV, because the trapezoidal rule alternated the photodiode's current from one step to the next at the start-up's 2 us steps. The start-up now runs with gear. It holds within 0.08 pA and copies 10 nA with -7.760 %, against -7.759 % for the point that the narrower mirror's operating point gave for that sample (`signoff sim signoff/kimro.toml copy --corner slow_cold`, extracted).

**Input loop at 38.7 degrees at fast_hot, 1.08 V and 2 uA, mended at the fourth look.** The pull-up slew detector is partly on at rest there. XUM, at 1.5 times XUD, works at its saturation knee at the point where XUZ turns on, and the pair's drains sit about 0.17 V apart, so DIBL moves its threshold towards IN. IN sits 4.6 mV above VREF at 2 uA, XUZ carries 6.5 nA (3.8 nA at 1.32 V), and ZU swings 12 times IN at 100 kHz. Through XUNS and XUG the detector then adds about 1.7 uS to A1's 1.6 uS into N (short-circuit transconductance 3.18 uS at 1.08 V against 2.52 uS at 1.32 V, hand AC runs of the loop deck on the schematic). The crossover moves from about 250 to 290 kHz, into the poles above it. The extraction adds about 10 degrees more at 282 kHz in the A1 stage, a pole near 1.4 MHz from R_z with the 98 fF that the drawing puts on N and X. The figures below come from `signoff sim signoff/kimro.toml BENCH --corner CORNER` on the extracted core.

| Attempt | Change | pm_input_2u at fast_hot, 1.08 V | Outcome |
|---|---|---|---|
| 1 | XUM at 2 times XUD (dead zone about 25 mV) | 49.9 deg | missed: pulse_settle_1u 1.338 % at slow_cold (rising edge), pulse_charge_2u 0.508 % at fast_hot and 1.08 V, pulse_settle_1u 0.971 % at typ |
| 2 | XUM at 1.75 times XUD | 48.4 deg | taken back: every locked row met at the three corners except ratio_spread, 45.8 % at fast_hot (seed 16 at -47.8 % at 100 nA) |
| 3 | lag resistor 25 % lower, hand runs only | 48.9 deg | missed: pm_input_10n 44.9 deg at typ and 42.4 deg at slow_cold |

Attempt 1 met every loop row at the three corners (input loop 54.9 and 55.6 deg at typ, 53.2 and 61.3 at slow_cold, 54.0 and 51.6 at fast_hot, for 10 nA and 2 uA), but the wider dead zone leaves more of a rising edge to the lag network. Attempt 2 gave pulse_settle_1u 0.775 % at slow_cold and 0.880 % at typ, and at fast_hot with 1.08 V pulse_charge_2u 0.494 %, pulse_settle_2u 0.517 % and pulse_settle_1u 0.474 %, with pm_input_10n 56.4 deg there. Its copy, margins, startup and iq runs, its loop runs at the three corners, its pulse run at fast_hot with 1.32 V and its runs at slow_cold with 1.32 V were not made, so it is not taken. With 0.494 % against 0.5 % it has no margin on the charge row at the crossing.

A lag resistor 25 % lower (0.2 um wide segments) was tried in hand runs of the extracted loop deck only. It gave 48.9 deg at the crossing, but the 10 nA margin fell to 44.9 deg at typ and 42.4 deg at slow_cold, because the lag zero moves up towards the 10 nA crossover. Attempt 2 was finished with `signoff sim` at the three corners on the extraction: loop 51.2 deg worst at 2 uA (fast_hot), pulse charge 0.439 % at fast_hot, settle 0.880 % at typ, start-up 155.8 us at slow_cold, all met, and at the crossing the loop read 48.4 deg and the pulse charge 0.494 %. Its 40-sample copy run at fast_hot then lost seed 16 at 100 nA, so the pull-up mirror was kept at 1.5 times and the crossing was listed. That figure came from the copy bench's chain of operating points (see the false-point entry above). Once the bench took its figures from held states, attempt 2 was run again on this revision. Seed 16 copies 100 nA within -0.012 % at fast_hot, every copy, loop and pulse row is met at the three corners and both supply ends, and the input loop at fast_hot and 1.08 V reads 48.4 deg (`signoff sim signoff/kimro.toml BENCH --corner typ,slow_cold,fast_hot`, extracted). The pull-up mirror is now at 1.75 times, and the case is the row pm_input_2u_supply.

**Ratio spread not measured at slow_cold.** With the pull-up mirror at 1.75 times, sample 37 at slow_cold had V(IN) at 0.284 V at 1 nA, below the copy bench's 0.3 V validity range, and the bench then printed none of its range figures, so ratio_spread had no value. A point off its range now voids only the figures taken from it (1 nA voids nothing but err_1n), and that sample's ratio then read within the row. The bench keeps the narrower rule, and the change that exposed it is now in (see the input-loop entry).

## Edge detectors over mismatch

The detector bench (benches/detector.py) judges the detectors on the extraction. It brings the pull devices' drains on G out through ammeters, takes the rest current of each pull device and the rest offset of IN against VREF with the loops closed, then holds IN, G and N at rest through 1 kOhm and sweeps the detectors' own reference gates by 100 mV each way. The onset of a pull is the input at which it carries 1 % of its current at the end of its sweep (its full excess), and the margin is the distance from the rest offset to the onset. With the pull-up mirror at 1.5 times, the detectors read at typ without mismatch a rest offset of +0.88 mV at 10 nA and +3.15 mV at 2 uA, margins of 3.78 mV up and 6.66 mV down and a rest share of 0.066 %. With the mirror at 1.75 times (attempt 8 below) they read +0.91 and +3.26 mV, 8.36 mV up and 6.69 mV down and 0.030 % at typ, 7.18 and 7.31 mV at slow_cold and 5.27 and 6.11 mV with 0.50 % at fast_hot (`signoff sim signoff/kimro.toml detector --corner typ,slow_cold,fast_hot --samples 0`, extracted). The 15 mV of the old description is the point where the mirror ratio balances, but the pull devices reach 1 % of full well before it, because the weakly inverted 1 by 1 um mirror leaves ZU about 0.1 V below VDD at rest.

Over the 40 fixed samples at the three corners and both supply ends the detectors miss all three detector rows, with the pull-up mirror at 1.5 times (first figure) and at 1.75 times (second figure). Both come from `signoff sim signoff/kimro.toml detector --corner typ,slow_cold,fast_hot` on the extraction, 240 runs each, and the first took 466 s on five cores.

| Corner and supply | Rest offset sigma, 2 uA | Up-margin mean / sigma | Down-margin mean / sigma | Worst rest share |
|---|---|---|---|---|
| typ, 1.08 V | 2.55, 2.98 mV | 4.61 / 4.11, 8.85 / 4.69 mV | 6.05 / 3.51, 6.30 / 3.63 mV | 2.48, 0.90 % |
| typ, 1.32 V | 2.96, 3.30 mV | 6.00 / 4.54, 10.31 / 4.99 mV | 7.50 / 3.87, 7.64 / 3.96 mV | 1.97, 0.54 % |
| slow_cold, 1.08 V | 2.97, 3.47 mV | 4.72 / 4.47, 8.62 / 5.10 mV | 7.25 / 3.94, 7.54 / 4.12 mV | 2.98, 1.18 % |
| slow_cold, 1.32 V | 3.35, 3.79 mV | 5.72 / 4.84, 9.65 / 5.39 mV | 8.65 / 4.27, 8.87 / 4.41 mV | 2.60, 0.83 % |
| fast_hot, 1.08 V | 2.00, 2.40 mV | 0.36 / 3.13, 4.34 / 3.87 mV | 3.97 / 2.89, 4.62 / 3.01 mV | 4.03, 2.22 % |
| fast_hot, 1.32 V | 2.23, 2.68 mV | 2.31 / 3.51, 6.51 / 4.22 mV | 5.96 / 3.17, 6.39 / 3.29 mV | 3.13, 1.58 % |

The means are each row's sigma divided by its printed sigma over mean. 47 of the 240 samples carry more than 1 % of the full excess at rest with the mirror at 1.5 times, and 11 with it at 1.75 times. The margin's sigma (3 to 5.4 mV) is larger than A1's offset alone, because the detector pair and its weakly inverted mirror add their own.

**Dead zone against the pulse rows, not mended after four attempts.** The design review asks for a mean margin of at least six sigma on each side. A1's offset between IN and VREF has a sigma of 1.5 mV at typ and 1.9 to 2.5 mV at fast_hot with 1.08 V and at slow_cold, and IN rests 1 to 5 mV above VREF without mismatch, more at 2 uA, because A1's gain is finite. A sharp onset at 15 to 20 mV is therefore needed, while the pulse rows were met only with the soft onset near 7 mV of the present detectors. The attempts were measured with a held-loop probe deck on the schematic that takes the same onsets as the detector bench, and with `signoff sim signoff/kimro.toml pulse --corner CORNER --schematic`.

| Attempt | Change | Margins, 40 samples | Pulse rows (typ / slow_cold / fast_hot) | Outcome |
|---|---|---|---|---|
| 1 | Detector pairs 8/4 um, mirrors 8/2 and 12/2 um in weak inversion, ratio 1.5 | onsets +11 to +13.5 and -11 to -13.3 mV without mismatch; at fast_hot and 1.08 V the margin has a sigma of 2.6 mV (onset 1.2 mV, rest offset 1.9 mV) and the worst up-margin is 2.1 mV | not run | missed: about three sigma |
| 2 | As 1 with pull-up ratio 2 and pull-down ratio 1.6, detector pairs 8/8 um, A1's pair 8/8 um and folding sources 12/8 um | margin sigma 2.0 to 2.4 mV, A1's offset sigma 1.4 to 2.0 mV; worst margins 11.1 mV up and 14.0 mV down at slow_cold | settle_1u 1.73 / 1.66 / 1.08 %, charge_2u 0.69 % at fast_hot | missed the pulse rows |
| 3 | As 2 with both ratios at 1.5 | not run | settle_1u 1.73 / 1.66 / 1.07 %, charge_2u 0.67 % at fast_hot | missed the pulse rows |
| 4 | Detectors referred to the rest level of IN, held on 2.4 pF by a cut-off MOS from IN and set while RST_N is low, ratio 1.25 | not run | one MOS: settle_1u 0.44 / 1.61 / 0.87 %, charge_2u 0.49 / 0.80 / 0.52 %; two MOS back to back: settle_1u 0.28 / 29.3 / 0.17 % | missed the pulse rows |
| 5 | Both detectors watch A1's output current on X (the lag resistor's node, 0.6 mV above VSS at rest at typ) instead of IN against VREF: PMOS pairs 4/1 um with gates on X and VSS, 0.5 uA tails from VPF, NMOS loads 2/2 and 3/2 um (ratio 1.5), pulls 20/0.5 um on G, no movers on N or X | not run | ringing between the two pulls with a period of about 3.4 us after each rising edge; typ: settle_2u 72.3 %, settle_1u 1.38 %, charge_2u 1.32 %. Pulls of 4 and 8 um, pairs of 1/4 um and an NMOS from N to X on the pull-down (hand runs, typ): charge_2u 1.96 to 2.32 %, settle_1u up to 7.1 % | missed the pulse rows |
| 6 | The IN detectors of today with pairs of 8/2 um and mirrors of 2/2 and 4/2 um (ratio 2), plus a pull-up and a pull-down of 8/0.5 um on G driven from X as in 5, with 0.25 uA tails | not run | typ: settle_1u 1.91 %, settle_2u 0.76 %, charge_2u 0.23 % (1.86 and 1.93 % settle_1u at 1.08 and 1.32 V) | missed the pulse rows |
| 7 | The IN detectors of today, enabled from X: a 4/1 um PMOS pair on X and VSS with a 0.25 uA tail and a 1.5 ratio for each direction, and a clamp (0.5/0.13 um PMOS) that holds ZU, or ZD, at VDD until A1's output current passes its threshold | not measured, see below | charge_2u 0.83 / not run / 0.58 %, settle_2u 0.53 / - / 1.34 %, settle_1u 0.69 / - / 0.67 %; charge_2u 0.87 % at typ 1.08 V, 0.89 % and settle_1u 1.15 % at slow_cold 1.32 V, 0.67 % at fast_hot 1.08 V; slow_cold and its 1.08 V case stopped with 'timestep too small' at 80.7 us; pm_in_2u 58.6 deg at fast_hot 1.08 V (schematic) | missed the pulse rows |
| 8 | Pull-up mirror XUM at 1.75 times XUD, pull-down unchanged (the input loop's attempt 2, taken up again once the copy bench took its figures from held states) | sigma over mean 0.48 to 0.89 up and 0.50 to 0.65 down, 11 of 240 samples over 1 % at rest (table above) | met at the three corners and both supply ends: charge_2u 0.494 % at fast_hot and 1.08 V, settle_1u 0.917 % at slow_cold and 1.32 V at worst | kept for the input loop (48.4 deg at fast_hot and 1.08 V); the detector rows stay open |

With the sharp onset of attempts 2 and 3, IN is left 20 to 26 mV above its rest after a 100 nA to 1 uA edge and returns only with the lag network, so the photodiode's 20 pF keeps the copy about 3 % high at 30 us (slow_cold). In attempt 4 a single cut-off MOS conducts once IN rises above the held level, so the reference followed IN up through the rising edge and the pull-up never woke, and with two devices back to back the detector pairs' gate capacitance kicked the held level at each edge and at slow_cold it did not recover. The detectors stay as they were, and the detector rows stay open. A1's offset is the larger part of the spread, so the next attempt should lower it (A1's NMOS mirror and folding sources) before the onset is moved.

**A detector on A1's own output current, not mended after three more attempts.** The current that A1 puts into N flows through C_c into R_z, so at rest X carries no current from A1 and sits 0.6 mV above VSS at typ, set by leakage and not by A1's offset or its finite gain, and in the tail of an edge at typ X moves about 2.3 mV for each mV of IN beyond its rest. Attempts 5 to 7 used X, and the pulse and loop benches were run as `signoff sim signoff/kimro.toml pulse --corner CORNER --schematic` (with `loop`, and `--corner typ,slow_cold,fast_hot -j 3` for attempt 7), the sub-variants of attempt 5 as hand runs of a copy of the pulse deck. Three things were learned.

X follows IN with a lag of R_z times the capacitance on N and X, about 0.3 to 0.4 us on the schematic. A pull that is keyed on X alone still runs for that time after IN has returned, so it overshoots G after a rising edge and rings against the other pull, and after a falling edge it leaves G at 0 V, from where 10 nA recharges the photodiode only at 0.5 mV/us. A current into N also reaches X through C_c, so every mover on N turns its own detector further on. Only a device from N to X moves the charge of C_c without moving X, and it can lower N only.

Gating the pulls from X removes them from the input loop at rest. Attempt 7 gives 58.6 deg for pm_in_2u at fast_hot and 1.08 V on the schematic, against 46.5 deg with today's detectors, and 60.3 deg with every pull and mover tied off. A load on X costs phase there too, because at the crossover C_c is a short and N and X carry one pole with R_z. A 30 fF capacitor on X took pm_in_2u at fast_hot from 52.4 to 50.2 deg.

With a gate, the onset of each pull is the later one of the enable and of the IN detector, so the IN detector's offsets still reach the margin unless its own dead zone shrinks to near zero. Attempt 7 also lost the wide pulse at every corner. Its pull-down starts only once X has crossed the enable's threshold, the dip at typ grows from 35.4 to 56.6 mV, and G then falls to 0 V for a few microseconds. Its detector rows were not measured. The bench holds N, so X receives no current and the enable never opens, and a copy of the bench that feeds the held current of N into X did not converge, because the movers on N and X then feed the enable back. The detectors therefore stay as they were, and R33 stays open. An enable from X with IN detectors of no dead zone of their own, and a pull-down that starts from IN, is the variant left untried.

Attempt 8 takes up the wider pull-up mirror of the input-loop entry below. It widens the pull-up's dead zone by about 4.5 mV at typ, which lifts the up-margins' means more than their sigma and cuts the samples that pull at rest from 47 to 11, but it leaves the six-sigma rows far off. It stays because it mends the input loop at fast_hot and 1.08 V, while the pulse rows keep less margin (0.494 % against 0.5 % for the charge of the wide pulse at fast_hot and 1.08 V).

**Detector tails woken by the edge, not taken after five attempts.** The plan's third way keeps both detectors and lets their tails reach the pairs only for a window after an edge of IN, so that no pull is on at rest and the operating point and the loop see none. Every attempt couples IN through a MIM capacitor into a diode-biased node, which follows IN's edges and rests at its diode voltage whatever A1's offset. A current comparator on that node (a mirror of the diode against a load of a fixed ratio) swings fully once the node has moved by about 10 mV, and its output charges the node WAKE. A small sink then discharges WAKE, and the tails stay on while WAKE is high. Attempts 9 to 12 come from hand runs of a copy of benches/pulse.sp that also writes WAKE and the comparator outputs, on the schematic, at typ, at fast_hot with 1.08 V and at slow_cold with 1.32 V. Attempt 13 comes from `signoff sim signoff/kimro.toml BENCH --corner typ,slow_cold,fast_hot --schematic -j 3`, with `--samples 40` for the loop and `--samples 0` for the others.

| Attempt | Change | Pulse rows | Outcome |
|---|---|---|---|
| 9 | Rising comparator on an NMOS diode and falling comparator on a PMOS diode, each through its own 1 pF, and one NMOS switch (XTW) on WAKE in the sources of both tails. A 54 fF WAKE and a 4/0.13 um switch cut the tails about 10 us after the last edge, a 96 fF WAKE and a 0.5/10 um switch faded them over the last 0.45 V of WAKE | typ: charge_2u 0.086 %, settle_1u 11.2 % with the short switch, settle_1u 3.3 % and ring_2u 0.31 % with the long one | missed |
| 10 | As 9 with load ratios of 1.3 and 1.25 (thresholds near 5 and 11 mV at typ) and a 216 fF WAKE | typ: charge_2u 0.134 %, settle_1u 0.946 %, ring_2u 0.286 %. fast_hot, 1.08 V: charge_2u 0.677 % with WAKE high at rest. slow_cold, 1.32 V: settle_1u 1.28 %, ring_2u 1.6 % | missed |
| 11 | A 4/0.13 um switch, a 0.49 pF WAKE with a clamp (XWP), load ratios of 1.7 and 1.3 | typ: charge_2u 0.16 to 0.20 %, settle_1u 0.79 to 0.84 %, ring_2u 0.07 to 0.08 %. slow_cold, 1.32 V: settle_1u 1.12 %, ring_2u 0.47 to 1.13 %. fast_hot, 1.08 V: WAKE high at rest with a 1 um long XWO | missed |
| 12 | One 2.7 pF coupling node for both directions, the falling comparator a second mirror of the same diode against 0.8 times its current, and the tails steered into VDD by XUB and XDB instead of switched | typ: charge_2u 0.36 to 1.1 %, settle_1u 0.82 to 2.7 %. fast_hot, 1.08 V: charge_2u 0.60 to 1.15 % | missed |
| 13 | As 9 with the tails steered as in 12, the falling comparator on a 4/8 um PMOS diode in weak inversion, XWO a stack of two short devices, a 1.2 pF WAKE | see the tables below | missed the pulse and margin rows, met the loop rows |

In attempt 9 the narrow falling edge left the pull-down at a few microamperes while IN sat 9 mV below VREF, and cutting it then lifted G by 19 mV. The old detectors release only as IN returns, so a pull must not be cut while it still carries current. The tails must not be switched in their sources either. The 0.5/10 um switch degenerated them by about 50 mV, and with the tails held on through it the wide pulse read 0.137 % at typ and 0.677 % at fast_hot with 1.08 V, against 0.090 and 0.392 % through the 4/0.13 um switch. That switch in turn kicked NB at every edge, and the hand deck at slow_cold with 1.32 V stopped with 'timestep too small' at node iref. Steering each tail between its pair and VDD, with VREF on the second gate, keeps NB still. Pulls on G driven straight from the comparators, tried as a variant of attempt 11, gave a limit cycle at 2 uA (settle_2u 87 %).

The wake is 0.2 to 0.3 us slower than the present detectors, and the pulse rows have no margin for that. A threshold near 10 mV is needed for two reasons. The comparators' own mismatch (1/8 um NMOS and 4/10 um PMOS pairs) is about 1.8 mV at one sigma, and in the mismatch corner the pull-down's limit cycle swings IN by 14.8 mV peak to peak, which a threshold under about 8 mV would let hold WAKE high. Past its threshold the comparator's current grows by e only every 0.35 us of a 100 mV/us edge, so its output takes another 0.15 to 0.25 us. A hand deck of the wake devices of attempt 13 alone, with a 100 mV/us ramp on IN and the bias voltages of typ, puts WAKE at 0.5 V 0.50 us after a rising and 0.40 us after a falling ramp starts. In attempt 13 the dip of the wide pulse grows from 34 to 42 mV to 44 to 51 mV, and its copied charge at fast_hot with 1.08 V from 0.42 to 0.67 %.

Thresholds and window of attempt 13, from the hand deck of the comparators (nominal devices) and from the hand pulse runs:

| Corner and supply | Rising threshold | Falling threshold | Comparator bias | WAKE above VREF after the last edge |
|---|---|---|---|---|
| typ | 9.5 mV | 12.5 mV | 52 and 41 nA | 19 us |
| slow_cold, 1.08 V | 10.7 mV | 16.4 mV | 39 and 51 nA | not measured |
| slow_cold, 1.32 V | 10.7 mV | 15.5 mV | 42 and 54 nA | 31 us |
| fast_hot, 1.08 V | 8.1 mV | 10.3 mV | 63 and 33 nA | 11 us |
| fast_hot, 1.32 V | 8.1 mV | 10.0 mV | 67 and 35 nA | not measured |

Loop rows of attempt 13, worst of the 40 samples at 1.08 V with its number. All are met. The loop bench takes them from its chain of operating points without a transient, and an operating-point run of the same 120 samples with WAKE printed found it high at rest in one of them (fast_hot, sample 10, 1.0 V, which still reads 50.1 deg).

| Row | typ | slow_cold | fast_hot |
|---|---|---|---|
| mismatch_pm_input_10n | 52.3 deg (2) | 49.4 deg (15) | 47.3 deg (2) |
| mismatch_pm_input_2u | 61.7 deg (12) | 67.4 deg (32) | 50.1 deg (10) |
| mismatch_pm_output_10n | 74.8 deg (30) | 80.4 deg (23) | 74.6 deg (25) |
| mismatch_pm_output_2u | 89.3 deg (23) | 89.9 deg (23) | 89.1 deg (15) |

Pulse rows of attempt 13, with the same bench on fe979f6 in parentheses. charge_1u and settle_2u stay under 0.01 and 0.54 % everywhere.

| Corner and supply | charge_2u | settle_1u | ring_2u | ring_1u | IN dip |
|---|---|---|---|---|---|
| typ | 0.375 (0.109) % | 0.875 (0.703) % | 0.052 (0.018) % | 0.008 % | 45.8 (35.3) mV |
| typ, 1.08 V | 0.480 (0.162) % | 0.857 (0.681) % | 0.014 (0.027) % | 0.007 % | 47.9 (35.0) mV |
| typ, 1.32 V | 0.278 (0.058) % | 0.944 (0.710) % | 0.103 (0.097) % | 0.009 % | 44.1 (35.5) mV |
| slow_cold, 1.08 V | 0.454 (0.025) % | 0.965 (0.843) % | 0.082 (0.042) % | 0.015 % | 50.9 (34.1) mV |
| slow_cold, 1.32 V | 0.202 (-0.104) % | 1.136 (0.998) % | 0.188 (0.756) % | 0.014 % | 46.5 (34.6) mV |
| fast_hot, 1.08 V | 0.674 (0.421) % | 1.247 (0.522) % | 0.087 (0.002) % | 0.015 % | 48.4 (41.6) mV |
| fast_hot, 1.32 V | 0.519 (0.384) % | 1.257 (0.636) % | 0.056 (0.008) % | 0.017 % | 45.4 (41.6) mV |

Note that fe979f6 itself misses pulse_ring_2u_supply at slow_cold with 1.32 V. There the copy at 10 nA is still returning 130 us after the wide falling edge, while A2 recovers the gate of M3, and settle_1u reads 0.998 % at the same corner.

The mismatch corner of attempt 13 was run on scratch copies of the clone with XU1 at w=7u or XD2 at w=5.8u, with the loop and pulse commands at fast_hot. The input loop at fast_hot, 1.08 V and 2 uA reads 63.0 deg in both (4.0 and -25.4 deg before). With XU1 widened the ring rows read 0.090 and 0.018 % at 1.08 V. With XD2 widened they read 0.065 and 0.014 % at 1.08 V, and ring_2u reads 1.07 % at 1.32 V, a slow return at 10 nA with four crossings in 70 us rather than a limit cycle. The same copies over the 40 samples give 18.9 and -16.0 deg at 2 uA in sample 10 at fast_hot, the sample whose WAKE is high at rest.

The other benches of attempt 13 (`--samples 0`) against fe979f6 are as follows. The copy rows are met except copy_error_1n (2.59 against 2.29 %) and copy_tight_10n (0.300 against 0.251 %) at fast_hot with vout at 0.95 V, which fe979f6 misses as well. All five margin rows miss at slow_cold (-41 to -195 mV at 1.08 V), because the margins deck's operating point no longer converges there. Gmin and source stepping fail, and ngspice goes on from a transient point in which IN sits at 0.83 V at 2.5 uA and both comparators have tripped. The start-up row is met at 56 to 96 us (60 to 63 us before). The quiescent current rises by 0.13 uA (41.68 uA at typ), and the iq bench gives no figure at fast_hot in both, because it refuses its own operating point with V(IN) at 0.643 V, above its 0.6 V bound.

Not run on attempt 13 are the extraction (layout/core.py does not draw the new devices), the detector bench (it holds IN, G and N and would need WAKE forced high to see the pairs at all), the 40-sample copy bench, the channel and model benches, and the transient through a full swap pair that R51 asks of any detector state with a history, which WAKE is. The netlist is back at the standing tails, and R33 and R43 stay open. A wake that senses dIN/dt into a node held low by a flipped voltage follower would not need the 10 mV move, but with VREF on the follower's gate its drain sat in triode in a hand deck, so it is untried.
**Detectors clamped between edges, attempts B1 and B2, taken back.** These attempts keep the input loop over mismatch by a wake instead of by the dead zone. kimro_wake (in netlist/amp_in.sp, later netlist/wake.sp) holds ZU and ZD at VDD through two long PMOS clamps (XUC, XDC) while its hold node H is low, so a detector that a draw leaves partly on drives no pull device, no mover and no feed-forward on K at rest. The loop then sees the core as it does with the pulls tied off. IN drives a 4 pF MIM capacitor (XCW) into a diode node W that carries 110 nA of bias (XWB into XWD). At rest the capacitor carries no current, so W sits at its bias whatever the offsets of A1 and of the detectors. Two ratio comparators on W charge H through weak switches, R when XWD carries 1.3 to 1.6 times its bias (IN rising by about 15 to 20 mV within a microsecond) and F when it carries 0.6 to 0.8 times. An 18 nA sink (XHS) runs H down, and the clamps close gradually 40 to 65 us after the edge, later where the PMOS threshold is higher. Each trip sits at least 20 % from the bias at every corner (hand runs of the sensor alone), against a ratio sigma of about 4 % estimated from the kit's mismatch figures. The core instances kimro_wake after A2, so that the sign-off's fixed draws of the older devices stay as they were. The wake adds 16 devices and raises the channel's quiescent current by 0.9 uA at typ and 0.6 uA at slow_cold (iq bench).

The detectors now wake about 15 to 20 mV into an edge and start from a clamped state. XDG is doubled to 20u so that the wide pulse's charge at fast_hot stays near 0.4 %, and attempt B2 lowers the pull-up mirror to 1.4 times, which the clamps allow, to win back the finish of a rising edge at slow_cold. The figures come from `signoff sim signoff/kimro.toml pulse --corner typ,slow_cold,fast_hot --schematic -j 3` and `signoff sim signoff/kimro.toml loop --corner typ,slow_cold,fast_hot --samples 40 --schematic -j 3` (B1 with -j 2), on the schematic.

| Attempt | Change | Least input loop over 40 samples at 1.08 V, 10 nA / 2 uA | Pulse rows | Outcome |
|---|---|---|---|---|
| B1 | kimro_wake clamps ZU and ZD between edges, XDG at 20u | 51.3 / 64.8 deg typ, 48.5 / 70.2 slow_cold, 46.5 / 63.2 fast_hot | settle_1u 1.045 % slow_cold and 1.229 % slow_cold 1.32 V, ring_2u 0.134 % typ, 0.297 % slow_cold, 0.218 % typ 1.32 V and 1.283 % slow_cold 1.32 V, charge_2u 0.408 % fast_hot 1.08 V | missed settle_1u and ring_2u |
| B2 | as B1, XUM at 1.4 times XUD | as B1, to the digit | every row met but ring_2u, 0.134 % typ, 0.298 % slow_cold, 0.218 % typ 1.32 V and 1.266 % slow_cold 1.32 V; charge_2u 0.401 % fast_hot 1.08 V, settle_1u 0.655 % at worst | best on the schematic, ring_2u open; taken back after its extraction (below) |

At 2 uA the least sample at fast_hot reads 63.2 deg against 26.7 deg before B1 (the same command at fast_hot on the earlier netlist), and no sample depends on a detector's rest share any more. At 10 nA the loop loses 5 to 7 deg at fast_hot (nominal 57.0 to 50.1 deg at 1.08 V), because the partly-on detectors of the earlier core added gain at 10 nA as well, and the margin is now that of the core with the pulls tied off. The output loop keeps 75.1 deg or more at 10 nA and 89.1 deg at 2 uA. Samples 6 and 34 at fast_hot give no value. IN sits at 0.651 to 0.659 V there, Y2 is held at OUT (0.65 V), M3 has no drain voltage and the output loop has -25 to -38 dB at DC, while the input loop reads 51.9 and 64.3 deg (sample 6) and 50.4 and 65.8 deg (sample 34) in a hand run of benches/loop.py that goes on past that error. The core before B1 loses sample 34 the same way in the same command at fast_hot, with seven samples under 45 deg at 2 uA (least 26.7 deg, sample 37), so this is M3's headroom at INT = 0.65 V and not the boost.

**Mismatch corner.** The stress cases ran on a scratch copy of the loop bench's netlist at fast_hot, 1.08 V and 2 uA, through benches/loop.py by hand. XU1 at 7u and XD2 at 5.8u both read 66.0 deg, as the unstressed core does, because the clamps hold the stressed detector off at rest. The pulse deck with the same scratch netlists (hand runs at fast_hot, 1.08 V) shows each stressed detector oscillating while the clamps are open, 1.1 uA (XU1) and 1.8 uA (XD2) peak to peak 5 to 10 us after the rising edge, which has decayed to 7 and 16 nA 30 us later and to under 0.2 nA at the end of the low level. No oscillation outlives the hold, but the ring rows read 0.169 and 0.211 % (XU1) and 0.403 and 0.484 % (XD2), and settle_2u reads 23.6 and 37.3 %. The wake's own comparators are the new detectors of this design. With XWRP at 0.75 times (about six sigma of the rise comparator's ratio) at fast_hot and 1.32 V, the clamps open at rest and the input loop reads 59.7 / 53.8 deg at 10 nA / 2 uA, as the unclamped core does. With XWFP at 1.25 times at slow_cold and 1.08 V it reads 55.0 / 67.1 deg against 52.3 / 72.8 deg, so the fall comparator sits near its trip there.

**Tried by hand before B1.** Each of these was run with a copy of the pulse deck and the netlist on the schematic. With the detector tails switched by an ideal 30 us window from each edge, the charge and settle rows matched the always-on detectors within 0.01 % at typ, slow_cold 1.32 V and fast_hot 1.08 V, while 5 and 15 us windows raised settle_1u to 3.6 and 2.1 % at typ, because the detectors' soft onset finishes the narrow edge for about 30 us. Switching the tails with a real wake (a series switch in each tail) stopped the deck with 'timestep too small' on iref or nbias at a falling edge at slow_cold and fast_hot, because every wake stepped the tails under NR, and the detectors woke from cold (charge_2u 0.54 % at fast_hot 1.08 V). Clamping the outputs through two inverters from H, for a sharp release, made the DC operating point fail at slow_cold (gmin and source stepping), and the transient op that followed started with the wake on and read -6.2 % for the wide pulse at slow_cold 1.08 V. A hold of 1.35 pF left settle_1u at 1.40 % at fast_hot 1.08 V. Ideal movers across C_c keyed on X with a 15 mV dead zone, which is offset-free, took settle_1u to 0.065 % at typ but rang between the two movers at 0.5 uA (settle_1u 8.4 % at fast_hot) and went into limit cycles at 2 uA. A 2 pF sensor capacitor with half the bias gave ring_2u 0.070 % typ, 0.132 % typ 1.32 V, 0.199 % slow_cold and 1.281 % slow_cold 1.32 V, with charge_2u 0.463 % at fast_hot 1.08 V, and 1 pF gave 0.011 % at typ but no wake on the falling edge at fast_hot (dip 123 mV, settle_1u 11 %).

**Copy at 10 nA after the wide pulse, open.** The ring_2u rows judge the low level, 130 to 140 us after the falling edge. After that edge M1 is pulled below Ib1 while the photocurrent refills IN, so M2 carries less than Ib2, Y2 rises to about 1 V and A2 turns K to 0 V. The copy returns once the 10 nA copy has discharged Y2 and A2 has slewed K back (up to 46 nA into C_c3), 130 to 150 us after the edge, and the ring window sees the tail of that return. The sensor capacitor adds to the photodiode over the refill, which is why the 2 pF and 1 pF variants read lower. The core before B1 misses the same row at slow_cold 1.32 V (0.756 %) and reads 0.097 % at typ 1.32 V with the same command, so the fix belongs to A2's recovery (a floor on K, or M3 left on while Y2 is above OUT), which was not tried.

**Floor on the gate of M3, attempts C1 to C3.** A2 now sinks K through XKF, a 1 by 1 um PMOS whose gate is on VSS, in series with the XB10 stack (netlist/amp_out.sp). While K sits more than about one PMOS threshold above ground, XKF is a closed switch (its drain about 10 mV under K at rest) and the output loop is unchanged. After the wide falling edge Y2 still rises to about 1 V and A2 still pulls K down, but XKF stops passing the sink once K reaches about 0.15 V at fast_hot, 0.34 V at typ and 0.42 V at slow_cold (the least K after the edge in the pulse deck). K then waits 0.26 to 0.40 V under its 10 nA level instead of at 0 V, M3 picks the copy up about 5 us after Y2 comes back to VREF (about 20 us from 0 V), and Y2 falls 0.10 to 0.14 V under VREF on the way instead of 0.23 to 0.37 V. At 0 nA XKF still passes the whole sink at every corner, so the copy at rest does not move.

Y2 still stores the charge that the copy owes for the photodiode's dip, and the copy stays near zero until the 10 nA copy has discharged it. That wait belongs to the charge row, because a copy that cannot go negative can repay the dip only this way. Attempt C3 took the surplus off Y2 instead, and the wide pulse then counted 0.5 to 0.86 % too much charge.

Attempt C1 is the best of the three. Its pulse figures come from `signoff sim signoff/kimro.toml pulse --corner typ,slow_cold,fast_hot --schematic -j 3` on the schematic, with the same command on 2528c7e (B2) in parentheses.

| Corner and supply | charge_2u | settle_2u | settle_1u | ring_2u | ring_1u |
|---|---|---|---|---|---|
| typ | 0.144 % | 0.531 % | 0.404 % | 0.003 (0.134) % | 0.008 % |
| typ, 1.08 V | 0.197 % | 0.525 % | 0.356 % | 0.023 (0.060) % | 0.007 % |
| typ, 1.32 V | 0.092 % | 0.537 % | 0.481 % | 0.003 (0.218) % | 0.008 % |
| slow_cold, 1.08 V | 0.089 % | 0.525 % | 0.478 % | 0.168 (0.298) % | 0.054 % |
| slow_cold, 1.32 V | 0.010 % | 0.537 % | 0.450 % | 0.238 (1.266) % | 0.007 % |
| fast_hot, 1.08 V | 0.409 % | 0.520 % | 0.433 % | 0.087 (0.052) % | 0.016 % |
| fast_hot, 1.32 V | 0.357 % | 0.532 % | 0.655 % | 0.114 (0.086) % | 0.007 % |

The ring rows still miss at slow_cold at both supply ends and at fast_hot with 1.32 V, and the cause is now the input loop. In hand runs of the pulse deck with Y2 held at its rest voltage by an ideal source, so that A2 and M3 take no part, the current into IN itself (i(vsense)) has a peak-to-peak about the chord of 0.169 % at slow_cold with 1.32 V, 0.190 % at slow_cold with 1.08 V, 0.039 % at fast_hot with 1.32 V and 0.009 % at typ, taken from the written waveform over the same window. At slow_cold IN creeps up from about 9 mV under VREF while the wake holds the pull-down detector open, overshoots by about 1 mV once the clamps close 50 to 65 us after the edge, and the window sees the end of that. At fast_hot the copy's landing kicks IN through the mirror, and i(vsense) reads 0.096 % with C1 against 0.039 % with Y2 held. A hold capacitor of 1.35 pF with C1 (hand run) left ring_2u at 0.179 and 0.170 % at slow_cold and took settle_1u to 1.85 %, so the wake's hold time is not the lever either. The next step is the input loop's finish after the refill, not A2.

| Attempt | Change | ring_2u, worst | Outcome |
|---|---|---|---|
| C1 | XKF 1 by 1 um in A2's sink | 0.238 % slow_cold 1.32 V, 0.168 % slow_cold 1.08 V, 0.114 % fast_hot 1.32 V | best of three, misses the ring rows at those three; taken back with the wake, not run on the extraction |
| C2 | XKF 0.3 by 4 um, a floor about 0.03 to 0.06 V higher | 0.174 % slow_cold 1.32 V, 0.148 % slow_cold 1.08 V, 0.089 % fast_hot 1.08 V | not taken: XKF then limits the sink at rest, Y2 sits 26 mV high at typ and 0 nA, and the copy there moves by about 7 pA |
| C3 | C1 with a reverse path from Y2 into the sink (a starved inverter on the drain of XKF drives an NMOS from Y2 to that drain) | 0.178 % slow_cold 1.32 V, 0.050 % fast_hot 1.32 V | not taken: charge_2u 0.857 % at fast_hot 1.32 V and 0.502 % at typ |

C2 and C3 come from hand runs of the pulse deck that signoff writes (run.sp of each corner) with the changed netlist included ahead of the bench's own, and C2's rest figures from hand operating points of the copy deck's circuit. C2 with A2's fixed tail doubled as well (XB8 at 0.5 um) read 0.164 % at slow_cold with 1.32 V, and 0.116 % at fast_hot with 1.32 V.

The other benches of C1 are met except the two copy rows that B2 also misses. The loop figures come from `signoff sim signoff/kimro.toml loop --corner typ,slow_cold,fast_hot --schematic -j 3`, which also ran the 40 mismatch samples at 1.08 V and INT at 0.65 V. The input loop keeps 50.0 deg or more at 10 nA and 65.9 deg at 2 uA at every corner and supply end, and the output loop 67.3 and 88.8 deg. Over the samples the least margins are these, with the sample in parentheses. The input loop's equal B2's.

| Row | typ | slow_cold | fast_hot |
|---|---|---|---|
| mismatch_pm_input_10n | 51.3 deg (2) | 48.5 deg (2) | 46.5 deg (2) |
| mismatch_pm_input_2u | 64.8 deg (12) | 70.2 deg (32) | 63.2 deg (32) |
| mismatch_pm_output_10n | 75.2 deg (22) | 81.3 deg (22) | 75.7 deg (14) |
| mismatch_pm_output_2u | 89.4 deg (22) | 90.0 deg (27) | 89.2 deg (14) |

Samples 6 and 34 at fast_hot give no value, as with B2 (M3's headroom at INT = 0.65 V), so the four mismatch rows read as not measured. `signoff sim signoff/kimro.toml BENCH --corner typ,slow_cold,fast_hot --schematic -j 3 --samples 0` gives for copy the same figures as B2: every row met but copy_tight_10n (0.265 %) and copy_error_1n (2.37 %) at fast_hot with INT at 0.95 V, with the copy at 10 nA within 0.055 % elsewhere. Margins are met (A1 12.4 mV least, at fast_hot 1.08 V, and A2 27.5 mV), and the start-up takes 63.6 to 87.2 us. The margins deck does not judge XKF, which sits in triode at rest on purpose. The iq bench (same command) reads 42.4 uA at typ and 39.7 uA at slow_cold, as for B2, and again gives no figure at fast_hot. Not run on C1 are the detector, channel and model benches, the 40-sample copy bench and the extraction. layout/core.py places XKF beside XKU and writes the GDS, but DRC, LVS and extraction were not run on it.

**Other benches with B2.** `signoff sim signoff/kimro.toml BENCH --corner typ,slow_cold,fast_hot --schematic -j 3 --samples 0` for copy, margins, startup and iq. Margins and startup are met (A1 margin 12.4 mV least at fast_hot 1.08 V, start-up 63.8 to 87.2 us). The copy bench meets every row but copy_tight_10n (0.265 %) and copy_error_1n (2.37 %) at fast_hot with INT at 0.95 V, which the core before B1 also misses (0.251 and 2.29 %, same command at fast_hot). The iq bench reads 42.4 uA at typ and 39.7 uA at slow_cold (41.5 and 39.1 uA before B1) and gives no figure at fast_hot, because its operating point puts IN at 0.643 V, above the bench's 0.6 V limit, as it does before B1 (0.645 V). The detector bench was not run. It holds the loop and sweeps the detectors' references, so it needs Xwake/H forced to VDD to open the clamps, and its rest share is the clamps' leakage. The extraction was not run, because layout/core.py does not place the wake, and `make layout` now stops with 'Xwake/XWB has 0.000 of its 4.000 um of gate width placed'.
**Edge wake locked out through its window, attempts E1 to E3, taken back with the wake.** In the corner bench's mismatch corner the stressed detector is strongly on whenever the clamps are open, and the core goes into a limit cycle about 12 to 20 us after the LED edge, with IN swinging 19 to 23 mV peak to peak. The cycle trips the wake's comparators as an edge does. At typ and 1.08 V the fall comparator swings fully on every cycle, and at fast_hot and 1.32 V the rise comparator sags far enough for XHR to balance the sink with H near 1.14 V. The clamps then never close. Where the cycle does not retrigger the wake, the hold itself is too long, because the clamps close 40 to 45 us after the edge at fast_hot and about 58 us after it at slow_cold, while the ring window starts 50 us after the edge. The fix therefore needs a window that cannot be retriggered and a shorter, tighter hold.

kimro_wake now locks its charge switches out for the length of the window. XHR and XHF draw from HV, which XLB connects to VDD only while L is low. The inverter XIHP and XIHN watches H, and while H is high XLC charges L through a weak device, so the lock comes about 1 us after the edge and H is full before it. Once H has fallen past the inverter's threshold, which sits near the clamps' own (VDD less 0.41 to 0.54 V), XLS runs L down and the wake is armed again. The hold is 2.6 pF again, with a 0.75 um wide sink and charge switches of 1 um. The 0.75 um sink runs H down 17 % faster at slow_cold than at fast_hot (12.8 against 10.9 mV/us at 1.08 V), where the 0.5 um one ran both at about 8.3 mV/us, and that offsets part of the clamps' later threshold at slow_cold. In hand runs of the mismatch corner the lock engages 0.5 to 1.0 us after the edge with H within 2 mV of VDD, ZU and ZD are back within 20 mV of VDD 44 to 52 us after the edge, and the wake is armed again 42 to 47 us after it. Note that a second LED edge inside the window is served only for what is left of the window, and one that comes during the lock after it is not served by the detectors at all. The falling edge of a 60 us pulse comes after the rearm at every corner.

Figures marked "hand" come from copies of the corner bench's edge decks (edge_up.sp and edge_down.sp, which hold the widened core flat) with kimro_wake replaced, or of the pulse bench's deck, on the schematic at the corners and supply ends shown. The others come from `signoff sim signoff/kimro.toml corner --corner typ,slow_cold,fast_hot --schematic -j 2` and `signoff sim signoff/kimro.toml pulse --corner typ,slow_cold,fast_hot --schematic -j 2`.

| Attempt | Change | Figures | Outcome |
|---|---|---|---|
| E1 | Lock as above, with the clamps driven from H through two inverters for a sharp close and the sink doubled | hand: ring at 2 uA 0.013 % or less in 11 of the 12 edges. At slow_cold and 1.08 V the operating point failed (gmin and source stepping) in the mismatch corner, and the transient op that followed started with the clamps open. Four more sizings of the two inverters, and four variants of a separate timer node that switched the sink of H, moved the failure between the pull-up and the pull-down case but never cleared both. Keeping the old clamps on H beside the sharp ones cleared it, but brings the gradual close back. The separate timer read settle_1u 1.45 % at fast_hot and 2.52 % at slow_cold with 1.32 V (hand), because the lock closed before H was full | missed, not robust at DC |
| E2 | Clamps on H as before, lock through the inverter on H, hold of 1.9 pF | hand: ring at 2 uA 0.042 % at most over the 12 edges. pulse: settle_1u 1.244 % at fast_hot and 1.266 % at slow_cold with 1.32 V, charge_2u 0.468 % at fast_hot and 1.08 V | missed settle_1u |
| E3 | As E2 with a slower lock (XLC 0.15/10 um), hold of 2.6 pF, sink 0.75/10 um, charge switches 1/1 um | see the tables below | best of three on the schematic; taken back with the wake, not drawn |

E2 shows why the close must stay clear of the settle point. The clamps close over 10 to 15 us as H passes the PMOS threshold, and at 100 nA the copy moved from 105.7 to 89.5 nA while they closed (hand, fast_hot), so a close that is under way 30 us after the narrow pulse's falling edge shows in settle_1u. A sharp close would avoid that, but every sharp variant of E1 lost the operating point at slow_cold. The lock of E2 also cut H short at slow_cold, where XHR had filled H only to 0.99 V at 1.08 V before L rose (1.078 V with the slower lock of E3).

Corner bench on E3, schematic. The row takes the larger of the two levels. The 2 uA level is 50 to 60 us after the rising edge, the 10 nA level 130 to 140 us after the falling edge.

| Corner and supply | Widening up / down | Ring at 2 uA, up / down | Ring at 10 nA, up / down | Least input loop |
|---|---|---|---|---|
| typ, 1.08 V | 1.668 / 1.477 | 0.037 / 0.037 % | 0.091 / 0.026 % | 54.8 deg |
| typ, 1.32 V | 1.728 / 1.532 | 0.036 / 0.038 % | 0.579 / 0.040 % | 54.7 deg |
| slow_cold, 1.08 V | 1.771 / 1.575 | 0.038 / 0.038 % | 0.622 / 0.492 % | 52.4 deg |
| slow_cold, 1.32 V | 1.839 / 1.630 | 0.041 / 0.042 % | 1.286 / 0.149 % | 52.2 deg |
| fast_hot, 1.08 V | 1.500 / 1.375 | 0.033 / 0.031 % | 0.026 / 0.131 % | 50.1 deg |
| fast_hot, 1.32 V | 1.556 / 1.413 | 0.032 / 0.033 % | 0.095 / 0.0999 % | 50.0 deg |

At 2 uA no edge leaves a limit cycle, and every value is 0.04 % or less. At 10 nA six values miss 0.1 %. A hand run at slow_cold with 1.32 V (pull-up stressed) shows no oscillation there. The clamps are closed from about 40 us after the falling edge, and the copy stays near 0 for about 100 us and then rises slowly through the window (10.0 to 14.4 nA from 190 to 220 us). That is the slow return through A2 that the pulse bench's ring_2u rows see on the unstressed core (0.31 % at slow_cold and 1.57 % at slow_cold with 1.32 V below), so corner_ring stays open until A2's recovery is mended.

Pulse bench on E3, schematic, against B2 where the notes above give it. charge_1u stays at -0.004 % or less.

| Corner and supply | charge_2u | settle_1u | settle_2u | ring_2u | ring_1u | IN dip |
|---|---|---|---|---|---|---|
| typ, 1.08 V | 0.220 % | 0.494 % | 0.526 % | 0.044 % | 0.053 % | 37.2 mV |
| typ, 1.2 V | 0.158 % | 0.578 % | 0.531 % | 0.129 % | 0.049 % | 37.3 mV |
| typ, 1.32 V | 0.103 % | 0.686 % | 0.537 % | 0.243 % | 0.045 % | 37.5 mV |
| slow_cold, 1.08 V | 0.077 % | 0.670 % | 0.507 % | 0.311 % | 0.062 % | 36.8 mV |
| slow_cold, 1.32 V | -0.105 % | 0.682 % | 0.525 % | 1.570 % | 0.048 % | 37.0 mV |
| fast_hot, 1.08 V | 0.428 % | 0.465 % | 0.517 % | 0.060 % | 0.048 % | 41.1 mV |
| fast_hot, 1.32 V | 0.387 % | 0.854 % | 0.529 % | 0.074 % | 0.045 % | 41.5 mV |

The charge and settle rows are met at every corner, with the wide pulse at 0.428 % at fast_hot and 1.08 V (0.401 % on B2) and settle_1u at 0.854 % at fast_hot (0.655 % at worst on B2). ring_1u rose to 0.045 to 0.062 % and stays met. B2 reads 0.008 % at typ (hand run of the pulse deck), so this rise comes from the wake's earlier close at 1 uA, whose recovery reaches the 50 to 60 us window. ring_2u reads 1.570 % at slow_cold with 1.32 V (1.266 % on B2) and 0.243 % at typ with 1.32 V (0.218 %), and typ and slow_cold at their nominal supply within 0.02 % of B2.

The loop bench over the 40 samples at 1.08 V (`signoff sim signoff/kimro.toml loop --corner typ,slow_cold,fast_hot --samples 40 --schematic -j 2`, schematic) gives the least input loop at 10 nA and 2 uA of 51.3 deg (sample 2) and 64.8 deg (sample 12) at typ, 48.5 deg (2) and 70.1 deg (32) at slow_cold, and 46.5 deg (2) and 63.2 deg (32) at fast_hot, as B2 within 0.1 deg. The output loop keeps 75.1 deg at 10 nA and 89.1 deg at 2 uA. Samples 6 and 34 at fast_hot give no value, as on B2, because of M3's headroom at INT = 0.65 V.

The wake was checked at rest in the same 120 samples with a deck of the loop bench's sources, each sample's header and netlist (scratch script, schematic). The draws agree with the loop bench (IN at 10 nA reads 0.6489 V in sample 1 at fast_hot in both). It takes the operating point at 10 nA and at 2 uA and a 30 us transient from each. H stays at 3.7 mV or less and ZU and ZD within 9.9 mV of VDD in every sample, and no operating point needed a fallback.

Not run on E3 are the extraction (layout/core.py does not place the wake), the detector bench, the copy, margins, startup and iq benches, and the channel and model benches. corner_ring stays open on the 10 nA level.

**Wake taken back after its extraction.** Attempt B2 was drawn (two rows of the wake's devices and its two capacitors, placed by layout/core.py, DRC and LVS clean) and run through the whole channel configuration on its extraction (`signoff run signoff/kimro.toml -j 4`, 46 minutes beside other runs, without C1). It keeps the input loop in the mismatch corner (49.5 deg or more with either detector's onset six sigma toward rest, row corner_pm_input met), but it breaks three rows that the core without the wake meets, so the wake and C1 were taken back and the core is the one before B1:

| Row | With the wake, extracted | Without it, extracted |
|---|---|---|
| startup | 218.8 us at slow_cold (140.7 at fast_hot, 168.6 at typ), against 200 us | 114.9 us at slow_cold |
| pulse_charge_2u_supply | 0.539 % at fast_hot and 1.08 V, against 0.5 % | 0.494 % |
| ratio_spread | 2.41 % at slow_cold, 2.17 % at typ and 1.93 % at fast_hot, against 1.8 % | 1.798 % at slow_cold |

The causes were not traced in the time. The start-up misses at 10 nA, where each edge of the supply ramp can open the clamps. The wide pulse's charge at fast_hot rises by 0.14 % from schematic to extraction, against 0.06 % before, and the clamps sit in the wake's rows with long tracks on ZU and ZD, where 47 fF on ZD alone added 0.08 % in the drawn-core entry below. The ratio spread is likely a new draw rather than a new circuit, because Magic numbers the devices of the drawn core by position, so two more rows can reorder the extraction and give every device a new draw in each fixed sample. The schematic's 40 samples with the wake were not run to settle it. Sample 31 then lies +2.1 to +2.3 % off, and the 40 samples no longer hold 1.8 % at 3 sigma at any corner. The same run also left samples 13 and 24 at fast_hot without a loop figure (the output loop never reaches 0 dB, M3's headroom at INT = 0.65 V, as in samples 6 and 34 of the schematic), the mismatch corner's LED edge at 4.1 to 238.5 % of the level peak to peak about its chord (the limit cycle holds the clamps open), and the ring rows at up to 1.73 % at slow_cold and 1.32 V. A wake that stays with the drawn core must therefore keep the clamps by the detectors, ignore the supply ramp, refuse to be held open by a limit cycle, and keep the extraction's device order, or the ratio spread has to be met with margin for any draw.

## Input loop over mismatch

**The input loop at 2 uA below 45 degrees in 24 of 120 samples.** The loop bench over the 40 fixed samples at 1.08 V with INT at 0.65 V, on the extracted core before the edge boost was redesigned, gives the figures below (`signoff sim signoff/kimro.toml loop --corner typ,slow_cold,fast_hot --samples 40`). The output loop keeps 71.7 degrees or more in every sample, and the input loop at 10 nA 49.0 degrees or more.

| Corner | Input loop at 2 uA: least, mean, sigma | Samples under 45 deg | Under 40 deg |
|---|---|---|---|
| typ | 23.2 (sample 1), 50.7, 8.1 deg | 7 | 5 |
| slow_cold | 34.4 (sample 1), 58.3, 5.8 deg | 2 | 1 |
| fast_hot | 34.3 (sample 18), 46.5, 5.3 deg | 15 | 5 |

A detector that is partly on at rest adds a second path from IN to G around A1's lag network. The corner bench makes the case explicit. With either detector's onset moved six sigma toward IN's rest by a wider input device, the input loop at 2 uA has -42 to -77 degrees at typ and the copy oscillates after an LED edge (`signoff sim signoff/kimro.toml corner --corner typ`, extracted).

**The loop over mismatch with the wake, extracted.** With attempt B2 drawn (two rows of the wake's devices and its two capacitors, placed by layout/core.py), every sample keeps both loops at 1.08 V with INT at 0.65 V (`signoff sim signoff/kimro.toml loop --corner typ,slow_cold,fast_hot --samples 40`, extracted core of attempt B2 as first drawn, with XWD and XWR in the other order). The least figures are 46.6 deg for the input loop at 10 nA (fast_hot, sample 17), 55.1 deg at 2 uA (fast_hot, sample 13), 73.0 deg for the output loop at 10 nA and 88.7 deg at 2 uA. Every point held through its transient, and no sample at fast_hot lost its output loop to M3's headroom, which the schematic run lost in samples 6 and 34.

**The mismatch corner with the wake, a limit cycle that holds the clamps open.** The same extraction through the corner bench keeps the input loop at 51.5 to 67.8 deg with either detector widened until its onset lies 11 to 30 mV past IN's rest, because the clamps hold the widened detector off at rest. The LED edge of that bench then reads 86 to 179 % of the level peak to peak about the chord at the end of a level (`signoff sim signoff/kimro.toml corner --corner typ,slow_cold,fast_hot`, stopped after four of the six cases). Once an edge opens the clamps, the widened detector pulls at rest and the core oscillates, and IN's swing retriggers the wake, so the clamps never close. The sigmas typed in the corner bench then were those of the core before the wake.

**Loop bench cost in one session.** Every ac run repeats the operating point, and on the extracted core that takes about 1200 iterations of gmin stepping, about 1.2 s. A separate run at the low-frequency point therefore cost more than the decades below 1 kHz, so each loop is swept at 20 points a decade from 0.01 Hz. The closed reference, the opened copy, the hold transients and the eight sweeps share one ngspice session (about 17 s a sample on a loaded machine, against about 30 s for the two sessions at 50 points a decade). The opened copy is read with `source` after the closed reference, and both draw the same mismatch, because each parse of the header reseeds the draw and the devices are read in the same order. The closed and opened points of sample 1 at typ agree within the 1 uV that the log prints.

**Peak-to-peak of the copy at the end of a level.** Taken as it stands, the copy at the 10 nA level after the wide pulse still drifts by 0.56 % of the level in the last 10 us at typ, 140 us after the falling edge, while what is left about a straight line through the window is 0.014 %. The ring rows therefore take the peak-to-peak about the chord of the window, which a limit cycle fills and a slow settling does not, and the pulse bench prints the plain peak-to-peak beside it as drift_2u_pct and drift_1u_pct.

**Two rows met by a hair.** Both rows that the review found thin were met by a hair on the core before the wake: ratio_spread read 1.798 % at slow_cold against 1.8 %, and the wide pulse's copied charge at fast_hot with 1.08 V 0.494 % against 0.5 %. The wake's extraction above shows how little it takes: a new draw of the same samples moved the ratio spread to 2.41 %, and 0.14 % more charge came from the drawing alone. After the reference was rebuilt for 70 C (below) the extraction lists its devices in yet another order, and the two rows read 1.68 % and 0.484 % (whole `signoff run signoff/kimro.toml`, extracted).

## Reference at 70 C

**Copy lost at 70 C with typical and slow transistors, INT at 0.65 V.** With the core drawn before this revision, the copy bench read -21.1 % at 10 nA with typical transistors at 1.32 V and 70 C, -7.12 % with slow ones at 1.32 V and 70 C, and the loop bench found no crossing of the output loop at those two crossings and at 70 C with slow transistors at 1.08 V (`signoff sim signoff/kimro.toml copy loop --corner typ,slow_cold,fast_hot --at temp=0,70 --at vdd=1.08,1.32 --at vout=0.65,0.95 --samples 0`, extracted). IN rested at 0.66 to 0.69 V there, above INT, so Y2 was pulled down to INT, M3 had no drain-source voltage and A2 drove K to the rail. The sign-off's corners pair fast transistors with 70 C, where IN stayed below 0.65 V, so no row saw it.

The old reference was F, a copy of the M1C source at 0.5 uA, plus the gate-source drop of a strongly inverted diode less that of a weakly inverted follower. It rose about 1.6 mV/K, moved about 25 mV either way with the process, because the diode's overdrive follows the mobility, and about 15 mV over the supply range, because both followers had their drains on VDD. There is little room at 70 C. M1C needs IN at least about 4 UT (0.12 V) above its source at 10 nA, which lies about 0.11 V above its source at 2.5 uA, and M1 needs that to be its own saturation voltage at 2.5 uA. With no margin at all IN must be about 0.55 V at 70 C, and M3 needs a few UT below INT at 0.65 V.

**Repair.** IN is now held a fixed number of thermal voltages above a copy of the M1 drain at 10 nA, and the M1 drains sit lower:

- kimro_vref (netlist/vref.sp) drives VREF. XF copies M1C at five times its density at 10 nA, with its drain on VREF as M1C's is on IN. XD and XZ share their gate and run in weak inversion with fingers of the same 2 um width, so VREF - F is UT times the log of their density ratio, which follows the saturation voltage of M1C and hardly the process. XZ's finger count sets the margin.
- XBM went from 0.5 to 0.6 um, which lowers the M1 drains by about 30 mV. M1's margin at 2.5 uA is now 20 to 33 mV over the crossings (margins bench, schematic).
- The old chain stays for the gate of the lag resistor only. Its output is now VQ, and XZ there went from 16 to 40 um so that VC stays within 5 mV of its earlier value at the twelve crossings of 0 and 70 C, the corners and both supply ends (hand operating points, schematic), and R_z and the input loop stay as they were.

Scratch operating points of the schematic at the 27 crossings of supply, temperature and process (each process with its own resistor and capacitor corner) steered the sizes. The table gives M1C's margin at 10 nA over the twelve crossings of 0 and 70 C, 1.08 and 1.32 V and the three processes, with the largest difference between processes at one temperature and supply.

| Try | Change | M1C margin at 10 nA | Between processes | Outcome |
|---|---|---|---|---|
| 1 | old reference, XBM 0.7 um, old XZ at 40 um | 49 to 105 mV | 40 mV | the strongly inverted diode keeps the spread; IN 0.67 V with slow transistors at 70 C and 1.32 V |
| 2 | old reference with XX and XZ both 4/2 um | -118 to -89 mV | 2 mV | weak inversion on both removes the spread, but the step is far too small |
| 3 | XBM 0.6 um, F's follower drain on VREF, XX 1/2 um, XZ 40/2 um in 10 um fingers | -35 to 3 mV | 16 mV | XX near moderate inversion, unequal finger widths |
| 4 | as 3 with XX 2/2 um and XZ 80/2 um in 2 um fingers | -45 to -16 mV | 9 mV | step too small |
| 5 | as 4 with F's follower ten times wider | 21 to 48 mV | 14 mV | the narrow-width effect moves F against M1C |
| 6 | kimro_vref with XD 4/16 um and XZ in 4 um fingers | -3 to 18 mV | 16 mV | not taken |
| 7 | kimro_vref with XD 2/8 um and XZ in 48 fingers of 2/2 um | 9 to 25 mV | 10 mV | taken; M3's drain-source voltage with INT at 0.65 V 44 mV or more at the 27 crossings |

**The wide pulse at 0 C with IN lower.** IN now rests 0.48 to 0.62 V over the crossings (0.52 to 0.70 V before), about 85 mV lower at slow_cold. After the wide pulse's falling edge Y2 rises to about 1 V while the copy that M2 owes is repaid, and A2 winds K to 0 V. With IN lower that return took a few microseconds longer, and ring_2u at slow_cold rose from 0.042 to 0.559 % (`signoff sim signoff/kimro.toml pulse --corner typ,slow_cold,fast_hot --schematic`), far over 0.1 %. The floor on K of attempt C1 (Floor on the gate of M3, above) came back as XKF in A2's sink. At 1 by 1 um it held part of the sink at 0 and 1 nA at 0 C with the lower K, up to 0.4 V across it at 0 nA, so it is now 4 by 0.5 um, which drops at most 20 mV there at every crossing. The ring rows then read at most 0.05 % at every corner and supply end, including slow_cold at 1.32 V, which missed before (whole sign-off run, extracted).

**Copied charge at fast_hot with 1.08 V.** With the floor, the wide pulse read 0.501 % against 0.5 % at fast_hot and 1.08 V on the extraction, and 0.493 % with XKF shorted in the same hand run. A larger XCY2 holds more of the owed copy before Y2 clips near VDD, but delays the copy's return at 0 C. Hand runs of the extracted pulse deck, XCY2 in um a side, charge at fast_hot with 1.08 V and ring at slow_cold:

| XCY2 | 18 | 19 | 20 | 21 | 22 | 24 | 30 |
|---|---|---|---|---|---|---|---|
| charge_2u, fast_hot 1.08 V | 0.501 % | 0.493 % | 0.484 % | 0.474 % | 0.463 % | 0.438 % | 0.338 % |
| ring_2u, slow_cold | 0.027 % | 0.037 % | 0.050 % | 0.070 % | 0.097 % | 0.189 % | 0.780 % |

XCY2 is 20 by 20 um. The two rows keep about the margins that they had before this revision.

**The copy 30 us after a 100 nA to 1 uA edge.** The lower IN slows the input loop's finish after the narrow pulse's rising edge by about 0.04 % of the step over every corner (schematic), and a hand run with VREF raised by 34 mV took a third of that back, so the level itself and not the reference's drive sets it. On the extraction the row reads 0.94 % at typ with 1.32 V and 0.88 % at slow_cold with 1.32 V, against 0.90 and 0.92 % before.

**Loop bench at slow_cold, sample 12.** The first whole run gave no loop figures for that sample, because V(K) at 10 nA was 0.118 mV apart opened and closed. The closed reference was solved with ngspice's default reltol of 1e-3, which allows about 0.5 mV on K, and the opened copy with 1e-4. Both now use 1e-4, and the sample's points agree.

**Typed sigmas stale at slow_cold.** The first whole run on the repaired core failed rows detector_sigma_down_slow_cold_108 and _132: the pull-down margin's sigma over the 40 samples read 4.151 and 4.456 mV against the 4.13 and 4.41 mV that the corner bench had typed (detector bench, extracted). Both figures were retyped as 4.16 and 4.46 mV in the corner bench and its rows. The other ten sigmas came out lower than typed and were left as they are, so the mismatch corner moves no onset less far than before.

Not mended here, and no row judges them: A1's PMOS cascode XA7 sits 0.8 mV into triode at 2.5 uA with slow transistors at 70 C and 1.08 V, as it did before this revision, and A2's output cascode XB6 sits 1.0 mV into triode there with INT at 0.65 V (margins bench with `--at temp=0,70 --at vdd=1.08,1.32 --at vout=0.65`, schematic). The copy and both loops hold at that crossing.

## Drawn core

**Metal1 area on the inner contacts of the replica stack.** The 0.5 um wide segments of XBM leave inner contact stripes of 0.08 um2 of Metal1, under the 0.09 um2 minimum (M1.d), where nothing else is connected. layout/core.py pads every short stripe to 0.11 um2.

**N and X carried 146 fF in the first drawing.** Long Metal4 feeds from each C_c unit to the trunks, tracks beside A1's other nets and the 3 um gap to the battery capacitor added about 80 fF to the plate parasitics. Both C_c units now share one Metal5 plate with a TopMetal1 bridge and a single short feed, N and X get the first trunks and spare tracks on each side, and R_z is turned so that its X end faces the trunks.

**N and X at 110 fF after the folded-cascode revision.** A1's mirror, XF and XDNS now sit on N, and A1's PMOS cascode, XUNS and XDXS took both trunks down to the channel below A1's row. The N tracks ran over the 45 um lag resistor, and the extraction gave 34.6 fF from N and 75.2 fF from X to other nets. The devices on X and A1's cascodes with XUNS and XDXS now sit in two short rows of their own above A1's row, at the trunk end. The extraction gives 25.8 fF from N and 72.1 fF from X to other nets (97.9 fF against the 100 fF budget), and 10.1 fF between N and X. Of X's share, 68.9 fF goes to VSS, most of it from the Metal5 plate of C_c facing the substrate.

**Loop bench refused the extraction.** XF (ng=2) and M3 (ng=12) extract as one device for each finger, and the bench expected exactly one follower and one gate on K. It now opens every finger of each, as long as they share model, channel nets and body.

**Copied charge of the 2 uA pulse 0.53 to 0.58 % at fast_hot.** The schematic gives 0.43 %. Every net that reached more than one channel ran to the trunks at the right edge, so the detector nodes of the slew boost carried 85 to 125 fF each, several times their gate load. Hand runs of the extracted pulse deck (wide pulse only, fast_hot) with the wiring capacitors kept on a few nets at a time showed that the pull-down detector decides it: 47 fF on ZD alone added 0.08 % and 21 fF on ZN 0.04 %, while A2's wiring did not raise it. A net whose tracks can meet short of the trunks is now joined in place by a Metal3 jumper, and the pull-down detector sits in the short rows beside XDXS, with XDG, XDN and XKD next to A1's mirror. ZD and ZN now carry 12 and 22 fF, and the pulse bench reads 0.486 % at fast_hot. The margin to 0.5 % is thin, and a longer track on ZD or ZN can use it up. With the Ib sources at four times their area the bench reads 0.40 % on the extraction and 0.36 % on the schematic, with ZD and ZN unchanged.

**Ratio spread over 40 seeds missed on the extraction.** The ratio_spread row read 1.84 to 2.02 % at 3 sigma on the extractions of the drawings tried, against 1.58 % on the schematic. Over 80 seeds the two agree (sigma of ratio_dev 0.605 % extracted, 0.573 % on the schematic, where 3 sigma is 1.79 %), so the drawing adds no mismatch. The extraction lists its devices in another order, and the same seeds then fall on other devices. The row rests on the design's margin against 1.8 %. With the Ib sources at four times their area (twelve 8/9.17 um segments) the row reads 1.67 % on the extraction at typ, and the sigma of ratio_dev is 0.51 %. The longer Ib pair would have widened its row past the capacitor row, so the cascode load was moved to the row above.

**LU.b on the long strips under the tallest channel.** The row of A1 and A2 lies 24 um below its VSS band, because 26 tracks of its channel sit between them, and the row below it is PMOS with a VDD band. The middles of the three longest strips there (the reference follower XZ and the NMOS mirrors of A1 and A2) lay more than 20 um, at most 24.0 um, from any tie. The kit's deck judges an N+ area whole, by whether any part of it lies within reach of a tie, so the sign-off's DRC passed them; layout/rules.py judges every part. layout/core.py puts substrate ties on top of every NMOS strip that lies farther than 17 um from its VSS bands, 0.45 um above the Activ and between the strip's risers, each reaching 17 um along the row: five ties, farthest N+ now 16.87 um. No device moved, so the extraction lists the same devices in the same order, and only wiring capacitance changed, by at most 1.8 fF (VREF to VSS).

## Conversion blocks

**Comparator 48 ns late on the 2 uA ramp.** The wide second stage loaded the first-stage output through its gate-drain overlap, multiplied by the stage gain. The first stage now has wide, short PMOS loads at about 0.4 V of source-gate voltage and an 8 uA tail, and a single narrow PMOS forms the second stage. The comparator alone now trips 18 ns after the crossing on the 2 uA ramp at typ. A symmetric OTA was tried and left out, because the low gm/gds of the lv NMOS (about 30) gave it about 10 mV of systematic offset. Hysteresis taken from the analog output was also tried and left out, because it moved the falling threshold.

**PMOS dummy on the reset switch leaked 1 nA at fast_hot.** Between resets its channel is inverted with the gate at VSS, and gate tunnelling pulled about 1 nA from INT. An NMOS dummy driven in antiphase cancels the opening kick through its overlap charge alone and leaks within the 0.5 nA budget.

**Dummy nulling width depended on the finger count.** Going from one finger to four at the same width moved the kick by 0.8 mV, so the dummy was sized with four fingers.

**Restart 0.2 mV short.** A 100 Ohm switch dropped I R_on at 1 uA and the kick added to it. The switch was widened from 60 to 72 um and the dummy re-nulled. The steady figure at 1 uA is now 0.095 mV in the channel bench at typ, almost all of it the 85 Ohm drop, which is why the restart row is still open.

**Pulse of 17.3 ns at typ.** The delay device was lengthened from 13 to 16 um, which gives 19.9 to 27.8 ns over the three corners.

**Timestep too small at the reset.** The node between the 1 Ohm and 1 nH of the VRST feed had no capacitance, and the models stopped there at each trip. A 1 pF capacitor at that node in every bench cures it.

**Dead time of 57 ns at slow_cold.** The comparator tripped 28 ns after the crossing on the 1 uA ramp, the first stage lagging by about 11 ns and the second by about 20 ns, and the pulse took another 28 ns. The tail now has 24 NBIAS units, the loads are 4/0.25 um, and the second stage is wider with six sink units, which gives 34 ns at slow_cold in the reset bench. Doubling the tail alone moved the falling threshold by 2.1 mV, so the second-stage current was scaled with it. A PMOS cascode on the second stage slowed it to 37 ns and was left out.

**Falling threshold moving 0.9 mV over the corners.** With loads and second stage of equal length the threshold tracked process. A 0.5 um second stage against 0.25 um loads halves that, and its width is trimmed so that slow_cold sits on VTH.

**Pulse width spread of 1.43 to 1.** The delay device is weak at ss and 1.08 V. The first delay inverter is now skewed low, which brings the spread to 1.18 to 1 and lets slow_cold run at about 20 ns. A delay device of L = 11 um (20 ns at typ) stopped the reset bench with 'timestep too small' at fast_hot, so 9.5 um is kept.

**Restart level worse with the shorter pulse.** The channel bench at typ reads 0.134 mV with the 17 ns pulse, against 0.111 mV before, while the reset bench shows no change. The restart row stays open and is taken up with the reset switch's kick.

## Reset switch release

Figures in this section come from `signoff sim signoff/kimro.toml BENCH --corner CORNER`, with `--at vdd=1.08` at fast_hot or `--at vdd=1.32` at slow_cold for the supply crossings. The channel bench simulates the extracted core with the conversion blocks as schematics, and the reset bench the schematics alone. Figures named as hand runs come from a deck of the integrator and one-shot alone on the schematic, with INT released from VRST at 1 uA after one bench trip.

**Kick sign set by the supply.** Hand runs split the old kick into its parts. The 72 um switch alone lifted INT by 2.8 mV (slow_cold) to 4.4 mV (fast_hot), and by nearly the same at either supply, because its channel charge follows VRST less the PMOS threshold. The NMOS dummy took 2.8 to 4.5 mV away in proportion to VDD, because it holds only overlap and weak-inversion charge swung by the full supply. The two agreed within 2 % only at each corner's own supply, so fast_hot at 1.08 V and slow_cold at 1.32 V missed by 0.6 to 0.8 mV. An NMOS dummy driven from VRST lost the process tracking (0.71 to 0.87 of the switch's kick). A 40 ns gate edge on the switch still left 1.5 mV at typ, so steering the channel charge to VRST costs more time than the dead time allows. A PMOS dummy of the switch's length took 0.594 to 0.603 of the switch's kick per 20 um at all five cases, but on INT it leaks 0.35 to 1.5 nA of gate current at ff, 70 C and 1.08 V.

**Isolated PMOS dummy, attempt 1.** The dummy sits on its own node DUMMY, and XJOIN ties DUMMY to INT during the reset and for about 2 ns after it, so the dummy takes its charge from INT and its gate current then drains DUMMY instead. The switch was widened from 72 to 86 um, because at slow_cold and 1.32 V the reset left 0.28 mV unsettled in the 16 ns pulse. XJOIN first opened on a slow RC edge, and the restart level moved by 0.3 mV as that delay went from 1.6 to 5 ns in hand runs; a sharp edge after the RC stage removed the dependence. The reset bench at slow_cold and 1.32 V stopped with 'timestep too small' on VTH at a trip until LATE_N and JOIN_N carried 5 fF each. Restart level (reset bench): -0.072 mV typ, 0.074 mV slow_cold, -0.147 mV fast_hot, 0.150 mV fast_hot at 1.08 V, 0.054 mV slow_cold at 1.32 V, so fast_hot and its crossing missed. Two causes were found. The reset bench releases RST_N with a 10 ns edge, which reached the switch gate through the HOLD gate with a slow foot, and that first opening read 0.14 mV above the others. The openings at 100 nA also scattered by up to 0.1 mV from run to run, because ngspice's default charge tolerance of 10 fC is coarser than the few fC at stake. RST_N now passes two inverters before the HOLD gate, and the reset bench sets chgtol to 0.1 fC.

**Attempt 2.** With both fixes the reset deck read -0.072 mV typ, -0.044 mV slow_cold, -0.102 mV fast_hot, -0.049 mV fast_hot at 1.08 V and -0.075 mV slow_cold at 1.32 V (hand runs of the reset bench deck with the new netlists). The channel bench read 0.095 mV at typ and 0.106 mV at fast_hot, so fast_hot missed. The two benches differ in their reference. The reset bench subtracts INT from the VRST pin, and the channel bench from 0.95 V, so the channel figure carries the 0.06 mV droop of the 100 nF pin after each 6 pC reset. In the channel the 1 uA resets also read 0.095 to 0.115 mV above the 100 nA resets, of which about 0.065 mV is the drop across the switch and the VRST feed and the rest comes from the core's output after each jump of INT.

**Attempt 3.** The dummy was trimmed from 42.9 to 42.4 um to centre the channel figure, and the one-shot delay capacitor grew from 7 to 7.3 um a side (pulse about 1 ns longer) to settle the reset at slow_cold and 1.32 V. The channel bench reads:

| Case | Resets at 100 nA | Resets after the step to 1 uA | restart_mv |
|---|---|---|---|
| typ | -0.062 mV | 0.029 to 0.040 mV | -0.062 mV |
| slow_cold | -0.022 mV | 0.060 to 0.065 mV | 0.064 mV |
| fast_hot | -0.101 mV | -0.026 to 0.035 mV | -0.102 mV, missed |
| fast_hot at 1.08 V | -0.050 mV | 0.012 to 0.052 mV | 0.052 mV |
| slow_cold at 1.32 V | -0.024 mV | 0.080 to 0.089 mV | 0.089 mV |

fast_hot misses by 0.002 mV. The five cases span 0.19 mV against a window of 0.2 mV, of which the 100 nA to 1 uA difference takes half, so no trim of the dummy holds every case with margin. The restart row stays open after three attempts. A lower switch resistance would narrow the spread, but the switch already leaks 0.46 nA into INT at ff, 70 C and 1.08 V against 0.5 nA. The dead time at slow_cold rose from 37.1 to 38.4 ns, because the longer pulse and a restart level about 0.1 mV higher at 1 uA both lengthen the period.

## Channel bench

**Timestep too small at slow_cold.** The channel transient stopped at a comparator trip, at 70 to 340 us, with the blame put on IREF or on the bias node between XRP and XRPC, although those nodes were steady up to the trip. A 0.6 pF capacitor on NBIAS at the channel level, 1 pF on the bench's IREF pin, gear of order 2, a reltol of 1e-3, the default trapezoidal method, itl4 = 100, gmin = 1e-11, a 20 ns maximum step and a 1 TOhm shunt from every node each failed on the schematic. The comparator's inner nodes carried 3 fF on FIRST and SECOND and nothing elsewhere. With 5 to 10 fF of wire and junction load on every inner node the run goes through, and the dead time at slow_cold rises from 34 to 37 ns. The channel and iq benches keep the 1 TOhm shunt, which adds under 1 pA at any node.

**Counter dead after the first analysis.** ngspice cannot restart the Icarus simulation inside d_cosim, so after `reset` or a second `tran` the counter reported mismatched port counts and stayed at zero, and the sign-off voided the run. The channel bench now runs one transient that holds every case: the start from INT at 0.3 V, a reset pulse, a counter window at 1 uA and a step to 100 nA.

**Ratio low while the copy settled after a step.** With 1 uA first and a step down to 100 nA, the copy at 100 nA was still 2 to 3 % high 50 to 100 us after the step, because the quasi-floating tails of the amplifiers recover through their large resistors, and the ratio read 9.65 at typ and 9.73 at slow_cold. The bench now measures 100 nA in steady state before a step up to 1 uA and measures 1 uA from 20 us after the step, which gives 9.89 at typ. The slow recovery after a step remains a property of the core that no row covers yet, and it matters for pulsed LED light.

**Start from INT at 0.3 V counted no reset.** The operating point already holds the latch set at time zero, so the reset had no rising PULSE edge to count. The measurement now counts finished resets (falling PULSE edges), so a PULSE stuck high still counts none.

**Restart level read the ramp as error.** INT was first sampled 2 ns after PULSE fell, and at 1 uA the ramp alone moves INT by 0.1 mV in that time. The ramp is now taken at 5 and 20 ns after the falling edge and extrapolated back to it.

**Reset bench voided under the sign-off.** Its loop over PULSE falling edges ends on a measure that finds nothing, and the sign-off voids a run on a failed measure that other lines use. The bench lists that measure (tfall) as one that may fail, as the startup bench does for settled.

**Schematic channel stops at slow_cold, not mended.** With the reference rebuilt for 70 C, the channel bench on the schematic core (`make worst-seeds`, `--schematic`) stopped with 'timestep too small' at node xbias.q1 at 205.6 us at slow_cold, nominal and at seed 25. The core before the rebuild ran through there (`signoff sim signoff/kimro.toml channel --corner slow_cold --schematic`). The same deck ran through with reltol at 5e-5, or with a largest step of 40 ns, so the stop is numerical. xbias.q1 carries only two small junctions on the schematic. The extracted core, which every row of the channel bench simulates, runs through at the three corners, at both supply crossings and at the four passives crossings, and the bench's options were left as they are, because a tighter tolerance would move the channel figures that CI judges. The record in doc/crossings.md lists the failed runs.

## Model bench

Figures in this section come from `signoff sim signoff/kimro.toml model --corner CORNER`, with the core extracted and the conversion blocks as schematics, unless it says otherwise.

**Model 0.6 % fast at typ.** The first model bench took C_int from the integrator, the comparator input and their wires alone, and the model ran 0.63 % above the transistor channel at 1 uA. INT also carries the output of the core (M3's drain and its wiring) and the 40 fF wire between the blocks, 0.16 pF in all. The copy deck now measures that capacitance with an AC run at 100 kHz with the wire on its output and adds it to C_int. The agreement became -0.15 % at typ and slow_cold and -0.05 % at fast_hot.

**Channel run stopped at the first trip.** The model's transistor channel, written without the counter, stopped with 'timestep too small' on IREF at the first or second trip at slow_cold and fast_hot. A 10 pF capacitor on IREF, a 10 ns maximum step, no shunt and the trapezoidal method each failed at one corner or another in hand runs. With the counter in d_cosim and its clock, as in the channel bench, the run goes through at the three corners. The cause was not found.

**Conversion run stopped with the wire load on INT.** With the 40 fF channel wire added to INT in the conversion deck, the run stopped with 'timestep too small' on VTH at fast_hot, and with gear and a 1 TOhm shunt it still stopped at slow_cold. The wire load moved to the copy deck's AC run, where it is counted the same way, and the conversion deck keeps the reset bench's options.

**One-shot fault not seen by the linearity row.** With the delay capacitor at ten times its area, the fault planted until then, the model bench measured dead times of 141, 166 and 135 ns at typ, slow_cold and fast_hot. By the model's equation those bend the 10 nA to 2 uA line by only about 0.7 % of full scale, because a dead time must pass about 200 ns before the bend reaches 1 %. The planted slip is now the capacitor drawn at 70 by 70 um instead of 7 by 7 um, which gives a pulse of 1.2 to 1.4 us and a linearity figure of 5.2 % at typ and 5.5 % at slow_cold in the model bench on a patched copy. The dead-time row catches both slips.

**Channel run stopped under the one-shot fault after the pull-up mirror was widened.** With XUM at 1.75 times, the first CI run on a clean clone failed the fault long_oneshot_delay_model. The model's transistor channel at slow_cold with the patched one-shot stopped with 'timestep too small' at 8.06 us, where the first reset ends, so the linearity row had no value instead of a missed one. With XUM at 1.5 times, or with abstol at 1e-11 or 1e-13 instead of the default 1e-12, the same run went through, so the stop is numerical. The deck now sets abstol to 1e-13. The nominal model bench gives the same figures to five digits at the three corners, and with the fault applied to a copy of the project the run goes through at every corner and reads 5.2 to 5.6 % FS against 1 % (`signoff sim signoff/kimro.toml model --corner typ,slow_cold,fast_hot`).
