Design review
=============

Before circuit work the plan of the channel was checked against the specification alone by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the counter's sequences, the CPU time of the longest run). Only faults shown with a failing case were kept. The table gives each finding with the fix taken and the bench or run that covers it. The status column gives the result of the covering run on the present revision, printed by `signoff sim signoff/kimro.toml BENCH` at the three corners, with the source of each figure (extracted core, schematic or model).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A lag network on G needs C_c of 11 to 23 times the gate load of M1 and M2, and with rhigh moving R_z by 25 % over corners the input loop falls to 31 to 43 degrees at fast_hot 10 nA and slow_cold 2 uA.
     - blocks the input phase-margin rows
     - The lag network sits on A1's gain node N, an NMOS follower drives G, and R_z is a MOS biased from A1's current so that it tracks gm of A1.
     - loop bench (pm_in_10n, pm_in_2u with crossovers) at every corner
     - built; 51.9 deg worst at the three corners (fast_hot, 2 uA, extracted) and 49.5 deg with fast transistors at 1.08 V (rows pm_input_2u_supply and pm_input_2u_temperature), with the pull-up detector's mirror at 1.75 times
   * - R2
     - M1 and M2 at 100 um2 and gm/Id of 17 /V give about 1.4 % ratio sigma, and with their drains at 0.15 V they sit in triode, where the cascode threshold mismatch passes into the ratio.
     - blocks copy_sigma_1u
     - M1 and M2 at gm/Id of about 10 /V and about 450 um2 each, Ib1 cut to 0.25 uA, VB from a replica of M1C on M1, IN and Y2 raised to 0.40 to 0.50 V.
     - copy bench saturation margins at every corner, 40-sample sigma
     - met; copy sigma 0.277, 0.297 and 0.247 % at typ, slow_cold and fast_hot (40 samples, extracted)
   * - R3
     - A large resistor that RST_N cuts off leaves each quasi-floating node to gate leakage, drifting 10 mV/s to 1 V/s, and an operating point with RST_N high finds the end of that drift.
     - circuit stops working
     - The cut-off MOS stays in place permanently and a separate start-up switch in parallel closes while RST_N is low. R_large C_bat is at least 50 us at fast_hot.
     - copy and loop benches, which solve the operating point with RST_N high, and the startup bench
     - met; start-up 106.9, 176.1 and 109.2 us (extracted)
   * - R4
     - A NAND edge one-shot ends when the comparator recovers, so a 5 ns reset leaves INT 41 mV short and f(1 uA) reads 193 kHz. An integrator that starts below VTH never gives an edge and the channel locks up.
     - blocks freq_1u and the model, and locks up
     - The comparator sets a latch at its level, the latch drives the switch and PULSE and is cleared by its own delayed output. RST_N low closes the switch so INT starts at VRST.
     - channel bench restart level and pulse width, and its run from INT at 0.3 V
     - met; pulse 18.1 to 21.5 ns and one finished reset from INT at 0.3 V at the three corners (channel, extracted core)
   * - R5
     - The reset settling rule counted R_on only. A 520 Ohm VRST path gives 29 mV of residual in a 30 ns pulse.
     - blocks freq_1u and the model
     - (R_on + R_VRST) C_int stays below one eighth of the shortest pulse. The bench feeds VRST through 1 Ohm and 1 nH with 100 nF at the pin.
     - channel bench restart level
     - met for the drop; the restart level is set by the kick, see R21
   * - R6
     - cap_cmim moves by 10 % with the capacitor corner, so a model with a fixed 20 pF is 10 % off at slow_cold and fast_hot.
     - blocks model_agreement
     - The model takes C_int and the restart level from block runs at its corner.
     - model bench agree_pct at every corner
     - met; the model is 0.19, 0.18 and 0.16 % below the transistor channel at typ, slow_cold and fast_hot (model bench)
   * - R7
     - A short M3 at slow_cold, 2 uA and INT at 0.65 V needs its gate at 1.03 V, above what A2 can reach at 1.08 V.
     - blocks copy_error_2u and pm_output_2u at slow_cold
     - M3 is long (L of 2 um or more) in weak inversion, with its gate at most VDD - 0.2 V at slow_cold.
     - copy bench vg_m3 and m3_headroom_mv
     - met; 360.6 mV of headroom for M3's gate at slow_cold (copy bench, extracted)
   * - R8
     - A 40 ns pulse alone fills a 40 ns dead-time budget, and the 1 GOhm shunt costs up to 0.91 %, so the ratio error reached -2.5 %.
     - margin
     - Dead time at most 80 ns at slow_cold. The copy gain error cancels in the ratio, which leaves -2.4 % at worst. The model carries the dead time of its corner.
     - channel bench ratio at every corner
     - met; ratio 9.900, 9.905 and 9.893 (channel, extracted core)
   * - R9
     - At ff, 70 C and 1.08 V the reset switch gate is only 0.13 V above VRST and a 20 um PMOS leaks about 1 nA into INT, 1 % of 100 nA.
     - margin at a required crossing
     - Leakage budget of 0.5 nA at fast_hot and at that crossing, carried by the model, with stacked or longer switch devices as needed.
     - crossing run of the channel at 10 nA and 0 nA at ff, 70 C, 1.08 V
     - met; at most 0.463 nA into INT at ff, 70 C and 1.08 V (make leak, extracted core with the integrator schematic), recorded among the runs outside CI
   * - R10
     - A counter bench that compares against pulse times misses the synchroniser's two to three cycles of delay, so a correct counter differs by one count in up to half the windows while a short window shows in only 8 to 19 %.
     - counter bench cannot judge
     - The bench predicts counts cycle by cycle with the synchroniser's latency, checks the window length for each WIN, and sends pulses in a window's first and last cycle. WIN is taken at a window's start.
     - counter bench and its planted short-window patch
     - met; 0 failures over 18 windows (counter bench), 43 under the planted short-window patch
   * - R11
     - A window of 2^(8+3 WIN) cycles gives 65.5 ms at WIN = 3, not the 1.05 s the port table promised.
     - counter bench can fail
     - The window is 2^(8+4 WIN) cycles (128 us, 2.05 ms, 32.8 ms, 524 ms at 2 MHz).
     - counter bench at every WIN
     - met; windows measured at 256, 4096, 65536 and 1048576 cycles (counter bench)
   * - R12
     - A fault planted in the mirror netlist is not seen once the rows simulate the extracted core.
     - fault not caught
     - Circuit faults are planted in blocks that stay schematic, the integrator capacitor and the one-shot delay.
     - each fault in a whole sign-off run
     - built; half_c_int caught by reset_freq_1u on the reset bench, long_oneshot_delay by dead_time and, through the model, by linearity
   * - R13
     - A dropped dummy with every terminal on VSS is removed by LVS and passes.
     - fault not caught
     - The layout fault wires one unit of M2 to the drain of M1, which LVS refuses.
     - lvs under the planted layout patch
     - built; LVS refuses the planted layout patch (signoff/core.toml)
   * - R14
     - The output loop had no compensation listed, and it needs a capacitor on the gate of M3.
     - margin
     - C_c3 of 2 to 5 pF with A2 at about 30 nA keeps the crossover below 80 kHz.
     - loop bench pm_out_10n and pm_out_2u
     - met; 63.8 deg worst (fast_hot, 10 nA, extracted)
   * - R15
     - Twelve long channel runs, not six, once the faults rerun their rows.
     - margin
     - Each channel run stays under 5 minutes on one core, and each fault aims at the shortest row that catches it.
     - one whole timed sign-off run, recorded per bench
     - the channel run misses its 5 minutes, 870 to 942 s a corner under load in the last whole CI run, which took 22 minutes before the model, counter and flow benches joined it; the closing CI run of this revision is timed in its log

Review of the first cut
-----------------------

The first cut was then checked by simulations that its own benches did not make: LED pulses, photocurrent steps, mismatch at low current, the crossings of the supply and temperature ranges, and the parasitics that a drawing adds. The findings below changed the core, and the revised plan was checked once more (R29 to R32) before the work. The status column names the rows that now cover each finding. Their figures are in the results table of the README, with the run that made each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R16
     - A 60 us LED pulse from 10 nA to 2 uA and back. On the falling edge A1 slews N with its 74 nA tail while M1 sinks 2 uA from the photodiode, IN collapses by 0.46 V, M3 cuts off during the recovery and the copied charge is 9.6 % high.
     - breaks pulsed light
     - Two dead-zone detectors compare IN with VREF and act beyond about 15 mV in either direction. They pull G, move N and the charge of C_c, and move the gate of M3 with the edge. Quiescent current and small-signal compensation are unchanged.
     - pulse bench (pulse_charge_2u, pulse_charge_1u) at every corner
     - met at the three corners; charge within 0.395 % (fast_hot, extracted)
   * - R17
     - After a step the copy takes 100 to 500 us to go from 1 % to 0.1 %, because A1's tail node is displaced and returns through the large resistor.
     - breaks pulsed light
     - The detectors carry the edge, so the tail is displaced little, and they draw nothing once IN is back within the dead zone. Nothing is stored on a battery.
     - pulse bench (pulse_settle_2u, pulse_settle_1u)
     - met at the three corners; within 0.532 % of the step 30 us after each edge of the wide pulse and 0.921 % of the narrow one (extracted)
   * - R18
     - M1 and M2 carry I + Ib1, so their mismatch is an offset of about 1.8 nA sigma, and the 1 uA to 100 nA copy ratio has 1.38 % sigma over the 40 seeds.
     - breaks the frequency ratio under mismatch
     - Ib1 and Ib2 cut to 91 nA from 220 um2 PMOS stacks, M1 and M2 at 1.5 times their area. The copy bench prints the offset and the gain error apart.
     - copy bench ratio_spread over 40 seeds at typ; channel at the two worst seeds (make worst-seeds, outside CI)
     - met; offset sigma 0.540 nA at typ, ratio_spread within 1.68 % at the three corners (extracted); worst seeds recorded among the runs outside CI
   * - R19
     - The copy bench refused a point with an error above 20 %, so mismatch samples silently lost their 10 nA figure and the margins skipped them.
     - bench honesty
     - The copy bench judges a point by V(IN) alone and prints every sample. The margins moved to their own bench.
     - copy bench under 40 samples
     - built; every sample prints its figures
   * - R20
     - At slow_cold, 1.08 V and 2 uA N sits at VDD less 77 mV, and at fast_hot, 1.08 V and 10 nA the output cascodes of A1 and A2 sit 110 to 120 mV into triode.
     - margin at required crossings
     - Folded-cascode A1 and A2 whose outputs reach from about 0.2 V to VDD less 0.2 V, a weakly inverted follower, VP1 sources at a quarter of their former density, a wider M3.
     - margins bench (margin_a1, margin_a2, margin_mirror, margin_cascodes, margin_sources and their rows at both supply ends) at every corner; make crossings
     - met at the three corners, at both supply ends of each and at the passives crossings (margins bench, schematic)
   * - R21
     - The restart error is the reset switch's kick, which changes sign with the supply, not the 85 Ohm drop.
     - a project row cannot close
     - Charge-balanced switch or two-step release, and the model carries the restart level.
     - channel bench restart_level at every corner and crossing
     - open after three recorded attempts; a PMOS dummy on its own node tracks the kick, -0.109 mV at fast_hot and within 0.1 mV at typ, slow_cold, both supply crossings and the four passives crossings (channel, extracted core); the model carries the restart level
   * - R22
     - The channel transient stops with 'timestep too small' at ff, 70 C and 1.08 V, so the leakage crossing cannot run.
     - a check that cannot run
     - Realistic loads on the stiff nodes at a trip and deck options that pass everywhere.
     - channel bench at every corner and crossing
     - met; the channel runs at the three corners, at both supply crossings, at the four passives crossings and at ff, 70 C and 1.08 V
   * - R23
     - count_error compares COUNT with PULSE, which also clocks the counter.
     - bench honesty
     - Count the resets that INT shows.
     - channel bench
     - built; count_error counts the resets that INT shows, 0 at the three corners
   * - R24
     - The loop bench wires the four blocks itself, so once the core is drawn its margins still come from the schematic.
     - rows not judged as specified
     - A command bench on kimro_core opens both loops in the netlist that the sign-off gives, found by net name, and checks the operating point against the closed circuit.
     - loop bench and its tests
     - built; runs on the extraction and checks the operating point
   * - R25
     - M1 and M2 written as one instance with m=4 give 0.52 % copy sigma against 0.42 % as separate units.
     - risk to a binding row
     - Each unit and segment stays its own device in the extraction, and the device count is checked.
     - copy_sigma_1u on the extraction
     - met; every segment extracted as its own device
   * - R26
     - 100 fF more on X takes the input loop at fast_hot and 2 uA from 61 to 53 degrees.
     - risk to pm_input_2u
     - Nothing under C_c, N and X together under 100 fF from the drawing, the follower beside A1.
     - loop bench on the extraction
     - met; N and X together under the budget in the extraction; their pole still costs about 10 deg at fast_hot and 1.08 V (design notes)
   * - R27
     - The kit's MOS cells draw L of at most 10 um, and M1, M2, the replica and the bias PMOS are longer.
     - layout cannot be drawn as netlisted
     - Every longer device is a series stack, in the schematic as in the layout.
     - lvs of the drawn core
     - built
   * - R28
     - A supply ramp lifts IN through the photodiode, and RST_N released 20 us after the ramp leaves the first period 12.8 % fast.
     - margin
     - RST_N low for at least 50 us after the supply and IREF settle, and the first window after release is not used.
     - startup bench
     - built; the datasheet gives the 50 us reset and the unused first window; start-up 106.9, 176.1 and 109.2 us (extracted)
   * - R29
     - 1 % of the final copy 20 us after a falling edge to 10 nA cannot be met with a 8.6 us lag zero and a 60 kHz crossover.
     - a row that cannot be met
     - The settle row asks for 1 % of the step 30 us after each edge, and the charge row carries the final accuracy.
     - pulse bench settle rows
     - met at the three corners
   * - R30
     - A slew current pushed into N saturates the MOS lag resistor, N moves while C_c holds, and the copy is off for 40 to 50 us.
     - breaks the fix of R16
     - The lag resistor is a strongly inverted stack on VC, linear over +/-0.3 V, and the detectors move charge across C_c. The pulse bench prints the largest change across C_c (nx_max_mv).
     - pulse bench
     - met at the three corners; the largest change across C_c is printed
   * - R31
     - Each offset lever alone breaks the loops or the headroom.
     - the fix of R18 breaks the loops
     - The bias current is the main lever, with C_c doubled to 10.8 pF for the wider loop-gain range and M1 and M2 at 1.5 times their area.
     - loop bench at every corner; copy bench offset
     - met at the three corners and at both supply ends of each (loop bench, extracted)
   * - R32
     - An offset sigma of 0.7 nA and -2.4 % of systematic error put the ratio at 9.57.
     - breaks the frequency ratio under mismatch
     - Dead time at most 40 ns at slow_cold and a written mismatch budget of 1.8 % at 3 sigma.
     - reset bench (dead_time); copy bench ratio_spread
     - met at the three corners; dead time and ratio_spread rows

Review after the specification stood
------------------------------------

The built design was checked again by reading its netlists, benches and records, and by runs that its own benches did not make: a transient staircase of 40 mismatch samples at fast_hot on the extracted core, a start-up of the worst copy sample from a supply ramp, and a supply dip.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R33
     - Each edge detector's dead zone is a 1.5 to 1 ratio of two 1 by 1 um PMOS in weak inversion. With A1's own offset it is about three sigma wide, and at fast_hot with 1.08 V the pull-up detector is partly on at rest, which takes the input loop to 38.7 deg at 2 uA.
     - breaks a row at a required crossing, yield
     - The mean margin between the rest point of IN and each pull's onset is at least six sigma at every corner and supply end, and the pull devices carry under 1 % of their full excess at rest in every sample.
     - detector bench (detector_rest_pull, detector_margin_up, detector_margin_down, 40 samples at three corners and both supply ends); copy, loop and pulse rows
     - open after eight attempts recorded in the design notes, three of them on A1's output current at X. The pull-up mirror at 1.75 times mends the input loop at fast_hot and 1.08 V (49.5 deg), but over 40 samples at the three corners and both supply ends the margins' sigma over mean reads 0.43 to 1.06 against 0.1667 and 12 of 240 samples pull more than 1 % at rest, at most 2.35 % (detector bench, extracted), so the three detector rows are listed in signoff/pending
   * - R34
     - The 40-sample rows ran at typ alone in CI, because a row with samples runs at the typical corner unless it names its corners.
     - rows not judged as recorded
     - The project's own mismatch rows name typ, slow_cold and fast_hot.
     - ratio_spread and the copy bench's mismatch rows in the sign-off
     - built; ratio_spread and the mismatch rows run their 40 samples at typ, slow_cold and fast_hot in the sign-off, and ratio_spread reads 1.55, 1.68 and 1.37 % against 1.8 % (copy bench, extracted)
   * - R35
     - At fast_hot, seed 7, the copy bench's chain of operating points landed at 2 uA on a solution with the copy 168 % off, which a transient start-up of the same draw never reaches.
     - a false point read as a circuit fault
     - Every sample's figures come from a state that a transient reaches, and every sample holds the node within 10 mV and copies 1 uA and 2 uA within 1.5 %.
     - copy bench, rows mismatch_pd_movement, mismatch_copy_1u and mismatch_copy_2u at three corners
     - met; every point of the 120 samples held at the first try but two (sample 37 at slow_cold at 1 nA and sample 34 at fast_hot at 2 uA, taken from the start-up), the worst sample moves the node by 4.63 mV and copies 1 uA within 0.897 % and 2 uA within 0.669 %, and seed 7 at fast_hot copies 2 uA within 0.382 % (copy bench, extracted)
   * - R36
     - The supply crossings ran outside CI, and the one that missed was only listed.
     - a mended case must stay a row
     - The copy, loop and pulse benches have rows at both supply ends of every corner.
     - rows ending in _supply in signoff/kimro.toml
     - met; every copy, loop and pulse row holds at both supply ends of the three corners, the input loop at fast_hot, 1.08 V and 2 uA with 49.5 deg (extracted)

Review of the loop over mismatch
--------------------------------

The core that closed the supply crossings was checked by runs that its own benches did not make: the loop bench over the sign-off's 40 fixed mismatch samples at typ, slow_cold and fast_hot with 1.08 V, on the extraction and on the schematic, the same with the pulls and movers tied off, one detector pushed toward its onset by a wider input device, and a 10 nA step at 2 uA from each sample's operating point. The revised plan was checked once more (R48 to R52) before the work. The findings are those of the section "Review of the loop over mismatch" of "Design review of the Kimro plan", and of its subsection "Review of the loop revision".

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R43
     - Over 40 samples the input loop at 2 uA falls to 31.7 deg at typ (6 samples under 45 deg) and to 34.4 deg at fast_hot with 1.08 V (15 under 45 deg, 5 under 40 deg) on the extraction. On the schematic at typ one sample keeps 7.2 deg and rings after a 10 nA step at 2 uA, with 74 % overshoot and 27 crossings. With the pulls and movers tied off every sample keeps 58.5 deg or more.
     - the specification's margin row fails in part of the population, and a tail oscillates
     - Detectors that can't close a second fast loop at rest in any sample, and both loops at 45 deg or more in every sample at the three corners at 1.08 V. A mismatch corner at six sigma of each detector's margin.
     - rows mismatch_pm_input_10n, mismatch_pm_input_2u, mismatch_pm_output_10n and mismatch_pm_output_2u (loop bench, both loops in each of 40 samples at three corners, 1.08 V, extracted); mismatch corner rows
     - open; mismatch_pm_input_2u is missed on the extraction, -19.0 deg at typ, -6.4 deg at slow_cold and 16.7 deg at fast_hot (all sample 33), 26 of 120 samples under 45 deg (loop bench, 40 samples, 1.08 V, INT at 0.65 V); the other three rows are met. Two redesigns reached the loop rows, detector tails woken by the edge (attempts 9 to 13, schematic) and detector outputs clamped between edges (B1, B2, extracted least 55.1 deg at 2 uA), and both were taken back because they missed pulse, start-up or ratio-spread rows that the core meets (design notes, Edge detectors over mismatch)
   * - R44
     - With XD2 at 1.45 times (pull-down margin -4.9 mV, 5.6 % of full pull at rest) the schematic core at fast_hot and 1.08 V oscillates at 2 uA, the copy swinging 1.38 uA peak to peak near 0.7 MHz, while the copied charge of a 60 us pulse still reads 0.35 %.
     - a failure that no row sees
     - The copy's peak-to-peak about its chord over the last 10 us of each level is held to 0.1 % of the level, on the pulse bench and in the mismatch corner.
     - rows pulse_ring_2u, pulse_ring_1u, pulse_ring_2u_supply and pulse_ring_1u_supply (pulse bench, core); mismatch corner rows
     - open; the pulse ring rows are met at every corner and supply end, at most 0.050 % (slow_cold, extracted), since A2 sinks the gate of M3 through a floor; corner_ring is missed, the widened core oscillating after the edge (corner bench, extracted)
   * - R45
     - The README no longer opened with the block diagram and the results, which had moved to the datasheet, so a reader met the model's equations first.
     - documentation that a user reads first
     - The README opens with what the channel is, its block diagram and its results against the specification (limit, worst figure, corner, source and run), then points to the datasheet.
     - reading the README of a clean clone
     - met; every figure of the README's results table is taken from the datasheet's tables
   * - R46
     - A clean CI run took 17 minutes on one machine and 28 on another. The planted faults took 491 s, most of it the model's fault rerunning the whole channel at three corners, and the 120 loop runs over mismatch cost about 40 s each.
     - breaks the 30-minute CI
     - The model's fault is aimed at a bench without the channel deck, and the loop bench runs one ngspice process a sample (R48).
     - row model_linearity_blocks and its fault long_oneshot_delay_model; timed CI run on a clean clone
     - met; the fault now fails model_linearity_blocks, which the linearity bench judges from the block decks and the model sweep with no channel run (0.169 to 0.180 % FS without the fault, 5.22 to 5.60 % FS with it on a patched copy). A CI run on a clean clone took 1550 s on eight cores with the rows at both temperature ends, the four faults 61 s of it
   * - R47
     - Two rows pass by a hair: ratio_spread with 1.798 % at slow_cold against 1.8 %, and the copied charge of the wide pulse at fast_hot with 1.08 V with 0.494 % against 0.5 %.
     - a small change fails CI
     - Both rows stay met through the redesign, and the design notes state each one's margin.
     - rows ratio_spread and pulse_charge_2u_supply in the sign-off
     - met; ratio_spread reads 1.68 % at slow_cold against 1.8 % and the wide pulse's charge 0.484 % at fast_hot with 1.08 V against 0.5 % on the core rebuilt for 70 C, and the design notes state both margins. The wake of attempt B2 missed both on its extraction
   * - R48
     - The loop runs over mismatch cost 120 runs of about 40 s (eight AC sweeps of 501 points each) on top of a CI run of up to 28 minutes, while elsewhere the faults took only 181 s of a 966 s run, and runs stretch up to three times under full load.
     - breaks the 30-minute CI
     - One command bench gives each sample's loop and detector figures from one ngspice process, with AC at about 20 points a decade from 1 kHz. The whole CI, the second channel included, is budgeted and checked by a timed run under full load.
     - timed CI run on a clean clone
     - open; the loop bench runs one ngspice session a sample (closed reference, opened copy, hold transients, sweeps at 20 points a decade), about 17 s a sample. The detector bench stays a bench of its own, because its rows run at both supply ends and the loop rows at 1.08 V alone, so one bench for both would run the loop at 1.32 V as well and cost more than the separate parse it saves. A CI run on a clean clone took 1550 s on eight cores. The second channel is not built, so its share of the budget is not measured
   * - R49
     - A mismatch corner made by widening one device 1.9 times moves the pull-up onset by about 23 mV at fast_hot, six sigma there, but by about 18 mV at 0 C, only 3.6 sigma of slow_cold's 5.1 mV. The pull-down moves on another slope, and nothing fails when a later change raises the sigma.
     - the decisive case tested short of six sigma
     - The bench searches the widening in its own run until the onset has moved by the typed figure for that corner and supply, and rows on the margins' sigma (at most a sixth of that figure) fail CI when the figure goes stale.
     - mismatch corner bench; margin sigma rows
     - met as a bench; the corner bench searches the widening of XU1 or XD2 in its own run until the onset has moved by six typed sigmas, and rows detector_sigma_* hold each margin's sigma to the typed figure at every corner and supply end. Its rows corner_pm_input and corner_ring are missed on today's core
   * - R50
     - The three ways of the first loop plan fall short. Larger devices alone were detector attempts 1 to 3 (margin sigma 2.0 to 2.4 mV, pulse rows missed). A degenerated or slowed pull needs 30 to 60 times less gain per unit of rest share. Inputs coupled through a cut-off MOS remember the mean of IN for up to a second at slow_cold and leak unevenly across the pair.
     - a way that can't meet its own rows
     - The edge boost becomes a wide release with a fast linear finish, a boost that follows dIN/dt with no dead zone, or detectors that live only through an edge. The three first ways are not acceptable as they stand.
     - loop rows over mismatch, mismatch corner, pulse rows
     - open; the second and third ways were tried (a wake that clamps the detectors' outputs, detector tails woken by the edge) and are recorded with their figures; neither is taken
   * - R51
     - A coupled or averaging detector carries the 2 to 4 mV current-dependent shift of IN as a standing offset through a long window at 2 uA, as in the second channel's MODE 1 with A at 2 uA and B at 10 nA. AC rows about an operating point don't see it.
     - a failure outside the rows
     - Such inputs are not acceptable as they stand (R50), and any detector state that depends on history is judged in the mismatch corner by a transient through a full swap pair.
     - mismatch corner transient
     - open; the present detectors compare IN with VREF directly and hold no history. The wake of attempts 9 to 13 and B1 to B2 did, and it was taken back. The transient through a full swap pair belongs to the second channel, which is not built
   * - R52
     - The loop bench takes its figures from a chain of operating points that no transient confirms, the path that gave seed 7's false point at fast_hot (R35), and a pull that is partly on is where such points are likely.
     - a margin of a state that the part never reaches
     - Each sample's point is confirmed by a short transient from it, or replaced by a start from a supply ramp, and the bench prints which.
     - loop and detector bench logs
     - met; the loop bench confirms each operating point with a 200 us transient from it and gives no figure for a point that its transient leaves, and its log says which points held
   * - R53
     - Typical or slow transistors at 70 C, INT at 0.65 V: IN above INT, copy at 10 nA -21 %, output loop open.
     - binding rows missed
     - VREF a few UT above a copy of the M1 drain
     - rows \*_temperature
     - met
   * - R54
     - Three parts of the long NMOS strips under the tallest channel lie up to 24 um from a substrate tie (LU.b, 20 um). The kit's deck passes an N+ area whole when any part of it lies within reach, so the sign-off's DRC does not show them.
     - a kit rule broken
     - Substrate ties on top of every NMOS strip that lies farther than 17 um from its VSS bands, each reaching 17 um along the row; the specification's own measurement of LU.b and the wide-line spacing judges every part.
     - `make rules` (layout/rules.py); tests/test_rules.py with a planted patch that takes the strip ties away
     - met; farthest N+ Activ 16.87 um from a tie, no space under the wide-line rules (drawn layout, `make rules`)
