# Kimro

Kimro is the photocurrent input channel of a wrist-worn pulse oximeter, built in IHP SG13G2 on sg13_lv devices for a 1.08 to 1.32 V supply and 0 to 70 C. An amplified low-voltage cascode mirror holds the photodiode node still and copies 10 nA to 2 uA of photocurrent, untrimmed, into a MIM integrator. A comparator and a latched one-shot reset the integrator each time it ramps from the reset level (0.95 V) down to the threshold (0.65 V), and a gated counter counts the resets in a window timed by a 2 MHz clock. The reset rate is 166.7 kHz per microampere with a 20 pF integrator.

## Block diagram

```
                     VDD
                      |
                 photodiode
                      |
          IN o--------+
                      |
   +------------------v------------------ core -----+
   |  IN --> A1 --> follower --> G                  |
   |  G --> mirror M1, M2 with cascodes M1C, M2C    |
   |  Y2 --> A2 --> K --> M3 -----------------------+------+ INT
   |  edge detectors --> G, C_c, K                  |      |
   |  bias Ib1, Ib2, VB, VREF                       |      |
   +---------^------------------^-------------------+      |
             |                  |                          |
          IREF o             RST_N o                       |
                                               +-----------v-----------+
                                    VRST o---->|      integrator       |<------+
                                               +-----------+-----------+       |
                                                           | INT               | RESET_N
                                                           v                   |
                                     VTH o------------> comparator             |
                                                           | TRIP              |
                                                           v                   |
                                  RST_N o-------------> one-shot --------------+
                                                           | PULSE
                                                           v
                            CLK, WIN, RST_N o-------> counter ----> COUNT, VALID
```

The photodiode hangs from VDD, so the photocurrent flows into IN, and M3 draws the copy from INT.

## Results

The table holds each binding row of the specification with its worst figure over the three corners (typ, slow_cold, fast_hot). Every figure is taken from the datasheet's tables, and the run column names the command that printed it, as the datasheet records. The extracted source is the drawn core's extraction, and the extracted core is that extraction with the integrator, comparator and one-shot as schematics.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| Copy error at 10 nA | within 0.5 % | 0.217 % | fast_hot | extracted | `signoff sim signoff/kimro.toml copy --corner fast_hot` |
| Copy error at 1 uA | within 0.5 % | -0.0032 % | fast_hot | extracted | `signoff sim signoff/kimro.toml copy --corner fast_hot` |
| Copy error at 2 uA | within 0.5 % | -0.0034 % | fast_hot | extracted | `signoff sim signoff/kimro.toml copy --corner fast_hot` |
| Copy-ratio sigma at 1 uA, 40 samples | 0.5 % or less at typ | 0.297 % | slow_cold | extracted | `signoff sim signoff/kimro.toml copy --corner slow_cold` |
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 3.57 mV | fast_hot | extracted | `signoff sim signoff/kimro.toml copy --corner fast_hot` |
| Phase margin, input loop, 10 nA | 45 deg or more | 52.6 deg | slow_cold | extracted | `signoff sim signoff/kimro.toml loop --corner slow_cold` |
| Phase margin, input loop, 2 uA | 45 deg or more | 51.9 deg | fast_hot | extracted | `signoff sim signoff/kimro.toml loop --corner fast_hot` |
| Phase margin, output loop, 10 nA | 45 deg or more | 63.8 deg | fast_hot | extracted | `signoff sim signoff/kimro.toml loop --corner fast_hot` |
| Phase margin, output loop, 2 uA | 45 deg or more | 88.5 deg | fast_hot | extracted | `signoff sim signoff/kimro.toml loop --corner fast_hot` |
| Frequency ratio f(1 uA)/f(100 nA) | 9.7 to 10.3 | 9.893 | fast_hot | extracted core | `signoff sim signoff/kimro.toml channel --corner fast_hot` |
| Deviation from a best straight line, 10 nA to 2 uA | 1 % FS or less | 0.180 % FS | fast_hot | model | `signoff sim signoff/kimro.toml model --corner fast_hot` |
| Quiescent supply current, less the signal | 60 uA or less at typ | 42.6 uA | typ | extracted core | `signoff sim signoff/kimro.toml iq --corner typ` |
| Model against transistors at 1 uA | within 3 % | -0.19 % | typ | model and extracted core | `signoff sim signoff/kimro.toml model --corner typ` |

Every row is met at the three corners. The copy-ratio sigma is judged at typ, where it is 0.277 %. The copy and loop rows are also met at both ends of the supply range and, at each supply end, at 0 and 70 C with each corner's process, with INT at 0.65 and 0.95 V. The lowest of them is the input loop's margin at 2 uA, 49.5 deg with fast transistors at 70 C and 1.08 V (loop bench, extracted). The project's own rows that are not met yet are listed with their reasons in signoff/pending. Among them are the input loop at 2 uA over the 40 mismatch samples at 1.08 V, which falls to -19.0 deg in sample 33 at typ (loop bench, extracted), and the edge detectors' mismatch corner, in which the core oscillates.

The datasheet (doc/datasheet.md) gives the pins, how to operate the channel, and the full tables at every corner, at both supply ends and over mismatch. The design review's findings and their status are in doc/design_review.rst, the failures met during the design in doc/notes.md, the runs outside CI in doc/crossings.md, and the model's full linearity sweep in doc/linearity.md.

## Circuit

The mirror follows "An Accurate, Wide Dynamic Range Current Mirror Structure" (Section II, Fig. 2 to 4). Amplifier A1 drives the mirror gates from the photodiode node through a follower, and amplifier A2 drives the output device M3 so that both cascode drains sit at the same voltage. Both amplifiers are folded-cascode stages with an adaptively biased tail, a cut-off MOS large resistor and a MIM battery capacitor, as in the paper's Fig. 3. The bias sources Ib1 and Ib2 carry 91 nA, so that a mismatch of M1 and M2 reaches a small copy little. The amplifier reference VREF, where both amplifiers hold IN and Y2, sits a few thermal voltages above a copy of the M1 drain at 10 nA. M1C then stays saturated at 0 and 70 C at both supply ends of every corner (margins bench, schematic), and M3 keeps at least 44 mV across it with INT at 0.65 V, IN resting between 0.48 and 0.62 V (operating points of the extracted core at 10 nA and 2 uA at the 27 crossings of supply, temperature and process, a hand run).

An LED pulse moves the photodiode node faster than the small-signal loop can follow. Two detectors compare IN with the amplifier reference and wake only when IN is more than about 20 mV above it or 15 mV below it. They pull the mirror gates G directly, move the charge of A1's lag capacitor C_c across it, and move the gate of M3 with the edge, so that M1, M2 and M3 stay in saturation and the copied charge of a 60 us pulse matches the charge into the pin. At rest they draw only their 1.5 uA of tail current.

## Model

model/kimro_model.sv is a real-number SystemVerilog model of the conversion from the current into IN to PULSE. The mirror's copy and the integrator's leakage discharge C_int, so INT follows

    copy = gain * I_IN + offset_a
    leakage(V) = leak_a + leak_a_per_v * (vrst - V)
    C_int dV/dt = -(copy + leakage(V))

from the restart level vrst - restart_v down to the trip level vth - hyst_v/2. With u(V) = copy + leakage(V) and k = leak_a_per_v, the ramp takes

    t_ramp = C_int (V_start - V_trip) / u          for k = 0
    t_ramp = (C_int / k) ln(u(V_trip) / u(V_start))  otherwise

and the period is t_ramp + dead_s. PULSE rises dead_s - pulse_s after the trip and falls when the reset switch opens, dead_s after the trip, and the next ramp starts there. The model computes each trip in closed form and schedules it, so its time resolution is the 1 fs of its timescale. When the photocurrent changes during a ramp, INT is moved to its value at that instant and the trip is rescheduled. Where u is not positive over the whole ramp, INT never reaches the trip level and no pulse follows. While RST_N is low, INT is held at vrst and PULSE is low.

Every parameter is read at run time from a plusarg, and a missing or unreadable one stops the simulation with a fatal error that names it. So does a restart level at or below the release level vth + hyst_v/2, where the comparator would never release.

| Plusarg | Unit | Meaning |
|---|---|---|
| gain | | copy gain |
| offset_a | A | copy offset |
| leak_a | A | current drawn from INT besides the copy, with INT at VRST (positive discharges INT) |
| leak_a_per_v | A/V | slope of that leakage with VRST - INT |
| vth | V | comparator threshold, the centre of its hysteresis |
| hyst_v | V | hysteresis, trip at vth - hyst_v/2 falling and release at vth + hyst_v/2 rising |
| dead_s | s | time from the trip to the opening of the reset switch |
| pulse_s | s | PULSE width, at most dead_s |
| cint_f | F | integration capacitance |
| vrst | V | reset level |
| restart_v | V | VRST minus INT just after the switch opens |

The model bench (benches/model.py, a command bench that lists the core, the integrator, the comparator and the one-shot) takes these parameters at each corner from block runs through the netlist that the sign-off gives, the core's extraction and the other blocks' schematics:

| Deck | Blocks | Parameters |
|---|---|---|
| model_copy.sp | core, INT held at 0.8 V, DC at 10 nA, 100 nA, 1 uA and 2 uA into the pin, then AC at 1 uA | gain and offset_a (least squares, each point weighted by its relative error), and the capacitance of the core's output and the 40 fF wire between the blocks |
| model_comparator.sp | comparator loaded by the one-shot held in reset, INT ramped down and up at 1 mV/us | vth and hyst_v from the two trip levels |
| model_conversion.sp | integrator, comparator and one-shot, 1 uA drawn from INT, three cycles | dead_s, pulse_s, restart_v and vrst, and C_int from the ramp's slope |
| model_leak.sp | integrator with the switch open and the comparator input, INT held at 0.65, 0.8 and 0.95 V | leak_a and leak_a_per_v (least squares) |
| model_channel.sp | the whole channel with the counter, 1 uA photocurrent with the bench photodiode | the reset frequency over six periods, and V(IN) for the current into the pin |

cint_f is the conversion run's C_int plus the core's output and wire capacitance. The bench then runs the model at the current that entered the channel's pin and at ten currents in equal steps from 10 nA to 2 uA, and prints agree_pct (the model's frequency against the transistors' at 1 uA) and linearity_pct_fs (the largest deviation from the least-squares line, in % of the frequency at 2 uA), with every parameter. `make linearity` reruns the bench at the three corners and the model at 200 currents with each corner's parameters, and writes doc/linearity.md.

The linearity bench runs the same script with `--blocks`. It simulates the four block decks and runs the model at the ten currents, without model_channel.sp, and prints linearity_pct_fs with the parameters. Its row model_linearity_blocks holds that figure to 1 % FS at every corner, and the planted fault long_oneshot_delay_model is aimed at it, so the fault reruns no whole channel. The rows linearity and model_agreement still read the model bench.

| Run, `signoff sim signoff/kimro.toml linearity --corner typ,slow_cold,fast_hot -j 2` | typ | slow_cold | fast_hot | Time |
|---|---|---|---|---|
| This revision | 0.169 % FS | 0.179 % FS | 0.180 % FS | 60 s |
| A copy with tests/faults/long_oneshot_delay.patch applied | 5.22 % FS | 5.56 % FS | 5.60 % FS | 69 s |

Both runs are on the model, with parameters from the extracted core and the schematics of the other blocks. The nominal figures equal the model bench's, and under the fault the dead time reads 1198, 1413 and 1167 ns, so the row misses at every corner.

benches/model_sweep_tb.sv runs the model over a list of currents. It takes the eleven plusargs, +currents= with a file of currents in A (one a line, # comments and blank lines ignored), +skip= (pulses skipped after release, 2 by default) and +periods= (periods timed, 10 by default). For each current it holds RST_N low for 1 us, releases it and prints `point current_a=... frequency_hz=...`, and it ends with `points = N`. Each wait for a pulse is bounded at 1000 ideal periods, C_int (vrst - vth) / I, of simulation time. A missed pulse prints `error: no pulse at current ...` and stops the run with $fatal, which makes vvp exit with status 1. You run it with

```
iverilog -g2012 -o sweep.vvp model/kimro_model.sv benches/model_sweep_tb.sv
vvp -n sweep.vvp $(grep -v '^#' tests/cases/model_nominal.args) +currents=currents.txt
```

The nominal plusargs in tests/cases/model_nominal.args are a round set for the logic benches (no leakage, 10 mV of hysteresis, 30 ns of dead time, a 20 ns pulse, 20 pF) and come from no corner.

## Counter bench

`make counter-bench` runs benches/counter.py through `signoff sim`. It compiles rtl/kimro_counter.sv with the model and each testbench from the working tree, runs both in vvp with the nominal plusargs, and prints `failures = N` and `unknown_outputs = N`. A figure is printed only when its run exited with status 0 and its final line was read, and the script exits non-zero otherwise.

benches/counter_tb.sv drives the counter's PULSE with the model's pulses and with directed pulses of its own. It predicts COUNT and VALID cycle by cycle from its own view of the PULSE and CLK edges. That prediction models the toggle flop, the three-flop synchroniser (a toggle sampled on one CLK edge is counted two edges later), the two-edge reset release and the window of 2^(8+4 WIN) cycles with WIN taken on its first edge. Two PULSE edges within one CLK cycle cancel in the toggle, and the prediction does the same. Half a cycle after every CLK edge the bench compares COUNT and VALID with the prediction. It also measures each window's length in CLK cycles between the edges at which the counter's outputs change, wherever both ends of the window change them. Each window gets a directed pulse that is counted in its last cycle and one that is counted in the next window's first cycle, each from 1 fs to 2 ns before or after a CLK edge, and every second window gets two more, so that consecutive counts differ. CLK edges are offset by 123.457 ps from the 10 ns grid on which the model's pulses fall with round parameters, and the bench counts a PULSE edge on a CLK edge as a failure, because the expected count would be undecided.

| Part of the run | WIN | Photocurrent | Windows checked |
|---|---|---|---|
| from reset | 0 | 1 uA | 4 |
| WIN changed to 1 in mid-window, then back to 0 in mid-window | 0, 1, 0 | 2 uA | 5 (one of WIN 1) |
| reset in mid-window | 1 | 100 nA | 3 |
| reset, WIN changed to 3 in the second window and to 0 in the WIN 3 window | 2, 3, 0 | 10 nA, then 1 uA, then 2 uA | 6 (two of WIN 2, one of WIN 3) |

benches/counter_reset_tb.sv asserts RST_N in a procedure at time zero with CLK stopped, checks COUNT and VALID once at 1 us, starts CLK under reset, releases reset, and asserts it again in mid-count for 5 cycles. It counts every X or Z on COUNT or VALID, 10 ns after every CLK edge and just after the mid-count reset.

| Figure | Result |
|---|---|
| failures | 0, over 18 windows (11 of WIN 0, 4 of WIN 1, 2 of WIN 2, 1 of WIN 3), every length measured |
| unknown_outputs | 0, over 1400 checks |
| counter_short_window fault (every window one cycle short) | 43 failures, among them every measured window one cycle short at every WIN (255, 4095, 65535 and 1048575 cycles) |

These figures were printed by `signoff sim signoff/kimro.toml counter --corner typ`, which took 18 s, most of it the WIN 3 window (2^20 cycles, 524 ms of simulated time). The fault figure comes from the same script run by hand on a copy of the project with tests/faults/counter_short_window.patch applied.

## Layout

The mirror core (kimro_core) is drawn by layout/core.py with klayout.db and the kit's PCells. The script reads the device types and sizes from netlist/core.sp and the files it includes, so a changed size is drawn on the next build. Placement is a table of rows keyed by instance path, and a device that is in the netlist but not in the table stops the build. You build and check the core with:

```
make layout
make rules
signoff run signoff/core.toml
```

`make layout` writes build/layout/kimro_core.gds. `make rules` measures two of the kit's rules on it with the specification's own script, layout/rules.py: LU.b, every part of N+ Activ outside NWell within 20 um of a substrate tie (a P+ Activ outside every well with a contact), and the space beside a wide line on Metal1 to Metal5 and TopMetal2. It prints the farthest N+ distance, each rule's count of spaces under it and the place of every miss, and exits non-zero on a miss or when it can't measure. `make test` runs it on a fresh drawing of the core. The sign-off runs the kit's DRC deck, LVS and extraction with Magic and netgen, the copy bench on the extraction at the three corners, and the planted layout fault. signoff/kimro.toml gives the core its layout key too, so every channel row that lists the core simulates the extraction, and `make layout` must run before either configuration.

The devices sit in rows of strips, one PCell each, with Metal2 tracks in the channels between rows and a substrate or well tie along every channel. An NMOS strip that lies farther than 17 um from its VSS bands, as the long strips under the tallest channel do, carries substrate ties on its top, each reaching 17 um along the row and rising in Metal1 to the band above between the strip's risers. A net whose tracks in different channels can meet is joined in place by a Metal3 jumper, capacitor nets included, and the supplies and A1's N and X run on Metal3 trunks on the right. Series stacks (the M1 and M2 units, the replica, the Ib sources, the cascode load, the lag resistor and the NMOS mirrors of A1 and A2) are drawn as one PCell with one gate for each segment and their inner contacts left open, so every segment stays its own device after extraction. A device with ng or wider than 10 um is drawn as equal fingers, which LVS merges back. The capacitors form a row above the transistors with nothing beneath them.

| Group | Arrangement |
|---|---|
| M1 and M2 | eight units in two rows, ABBA over BAAB, with a tied-off dummy unit at each end of each row |
| M1C and M2C | interdigitated in pieces of two fingers, ABBAABBA |
| A1 and A2 input pairs, A1 and A2 folding sources | one diffusion each, two fingers a side, ABBA around the shared node |
| A1 and A2 NMOS mirrors, Ib1 and Ib2 sources | one diffusion each, the two stacks mirrored about their shared VSS or VDD contact |
| Cascode load of the Ib cascodes (XP2) | in the row above the Ib sources, beside XC1 and XC2 |
| Follower XF, XDNS | at the trunk end of A1's row, beside the N end of A1's mirror |
| R_z, XCL, XUXS, A1's cascodes, XUNS, XDXS and the pull-down detector | two short rows of their own at the trunk end, above A1's row |
| Pull-up detector | its NMOS in A1's row, its PMOS lined up above them |
| C_c | both units on one Metal5 plate at the end of the capacitor row nearest the trunks |

Ports and the nets that benches probe or open (G, K, Y2 and A1's N and X) are labelled on metal in the top cell. A1's node N and X get the first trunks, spare tracks beside them and the shortest capacitor feeds, because their added capacitance is budgeted. The kit's deck, which the sign-off runs, passes an N+ area under LU.b as soon as any part of it lies within 20 um of a tie, so the specification's own measurement judges every part.

![Drawn core](doc/plots/core_layout.png)

The picture is generated from build/layout/kimro_core.gds by layout/plot_core.py with `make layout-plot`.

## Counter flow

The counter is placed and routed by the stock OpenROAD flow (ORFS) for ihp-sg13g2 with the sg13g2_stdcell cells. flow/config.mk holds the settings and flow/constraint.sdc the constraints. CLK is a 500 ns clock, and PULSE is a clock of its own, 2000 ns with a 15 ns high phase, asynchronous to CLK because the toggle reaches the CLK domain only through its synchroniser. RST_N, WIN, COUNT and VALID are given 100 ns of the CLK period for the logic outside the block, and every cell and net delay is derated by 5 % early and late. The flow repairs against the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners at once with 0.1 ns of setup and hold margin, and repairs again after the clock tree in flow/post_cts.tcl, which reads the SDC on the built tree. The tree's leaves drive at most 8 flops, because the cells' fanout limit of 8 binds the clock too. The counter's 69 flops sit in a core at 30 % utilisation.

The flow bench, benches/flow.py, runs the flow on two threads into its own run folder under build/. It then times the routed netlist with its extracted parasitics in OpenSTA (benches/flow_sta.tcl), once for each corner with only that corner's Liberty loaded, and reads the final violation count of the detailed router. A failed stage, a missing report, a line it can't read, a driven net without parasitics or a design with no timed path stops it with an error. You run it with:

```
make flow
```

| Row | Limit | Figure |
|---|---|---|
| Setup slack, slow corner, 5 % derate | 0 ns or more | 398.99 ns |
| Setup slack, fast corner, 5 % derate | 0 ns or more | 399.58 ns |
| Hold slack, slow corner, 5 % derate | 0 ns or more | 0.273 ns |
| Hold slack, fast corner, 5 % derate | 0 ns or more | 0.115 ns |
| Violations after detailed routing | 0 | 0 |

The figures were printed by `signoff sim signoff/kimro.toml flow --corner typ` on the sources of this revision. Two such runs gave the same figures and took 2 min 11 s and 2 min 33 s on a shared machine. The setup slack is set by the 100 ns output budget of COUNT, and the hold slack at the fast corner by the shift between synchroniser flops. Setup and hold include the recovery and removal checks of the asynchronous resets. The flow and the bench read the Liberty files that ORFS ships for the platform. The kit's own copies are a later revision with other timing tables and were not used. The flow's `make lvs` fails as installed, so the layout's LVS is not run here.

## Tools

You need these on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| Icarus Verilog 13 (iverilog, with ngspice's ivlng) | the counter inside the channel bench, the model and the counter bench |
| KLayout with its Python | drawing the core and measuring LU.b and the wide-line spacing on it |
| Python's klayout module | drawing the small layouts of the rule measurement's tests |
| Python 3 with pytest | the loop bench, the channel measurement, the worst-seed runs, the flow bench and their tests |
| OpenROAD flow scripts with Yosys, OpenROAD and OpenSTA, under `$FLOW_HOME` | the counter flow |
| matplotlib | the plots (`make plots` installs it when it is missing) |

## Running

Two commands do all the set-up. The first draws the core and runs the main job, the channel at 1 uA and the typical corner, and prints the reset frequency and the count. The second runs the project's tests.

```
make channel
make test
```

`signoff sim signoff/kimro.toml BENCH --corner typ` runs one bench at one corner while you work, on the extracted core. Add `--schematic` to simulate the core's schematic instead. `make signoff` draws the core and runs `signoff run` on every configuration in signoff/, and the CI script .ci/run builds everything, runs `make test` and every sign-off configuration, and prints signoff/pending. Each ngspice run is single-threaded. `make signoff` prints the time that each configuration took. A CI run on a clean clone took 1233 s on eight cores with an empty HOME: 18 s for the drawn core and 1179 s for the channel configuration (1130 s for the rows, 48 s for the four planted faults), with 241 project tests passed. The loop bench takes about 17 s a sample (162 runs, the 40 samples at three corners, the nominal and supply cases and the 24 cases at both temperature ends), the detector bench about 11 s a sample (240 runs) and the corner bench 2 to 4 minutes a corner and supply end (6 runs), each one ngspice run at a time on one core. The channel bench is the long one, 291 to 298 s a run on the extracted core with two runs at a time, and up to 942 s a corner in an earlier CI run beside other simulations, so its time-out is 30 minutes.

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and the run fails unless the named check fails on that copy. Each fault is aimed at a short bench.

| Fault | Slip | Must fail | Bench |
|---|---|---|---|
| half_c_int | integrator capacitor at half its area | row reset_freq_1u | reset |
| long_oneshot_delay | one-shot delay capacitor at 70 by 70 um | row dead_time | reset |
| long_oneshot_delay_model | the same patch, seen by the model | row model_linearity_blocks | linearity |
| counter_short_window | every counter window one cycle short | row counter_bench | counter |
| m2_unit_to_m1 (signoff/core.toml) | one unit of M2 wired to M1's drain | LVS | the core rebuilt by `make layout` |

One more planted patch, tests/faults/no_strip_ties.patch, belongs to the project's tests, because the sign-off's DRC does not judge LU.b part by part: tests/test_rules.py draws a copy of the core with it, which gives the strip ties a reach of 40 um so that no strip gets one, and the measurement must report LU.b missed at three places up to 24.0 um from a tie.

The check of the channel's faults alone (`signoff run signoff/kimro.toml --only faults`) first runs every row on a clean copy, so it takes about as long as the whole configuration. Run on two cores it did not finish within its 60 minutes, and the figures of the linearity bench's fault runs in the Model section come from a scratch copy with the patch applied. In the whole CI run above the four faults took 48 s.

These make targets run records that CI leaves out, or one part of CI alone.

| Target | Runs | Figures in |
|---|---|---|
| `make crossings` | copy, margins, loop, pulse, reset and the whole channel at four corners of transistors against passives from crossings/passives.toml (the supply ends of every corner are rows of the sign-off) | doc/crossings.md |
| `make worst-seeds` | the channel at the two copy-bench mismatch seeds with the largest ratio_dev, at typ and slow_cold | doc/crossings.md |
| `make linearity` | the model bench at the three corners, then the model at 200 currents from 10 nA to 2 uA with each corner's parameters | doc/linearity.md |
| `make plots` | the channel and copy benches at the three corners, the pulse bench at typ and `make linearity`, then every plot of the datasheet and the copy error split | doc/datasheet.md |
| `make leak` | the channel at 10 nA and 0 nA at ff, 70 C and 1.08 V with the reset switch's leakage into INT, from crossings/leak.toml | doc/crossings.md |
| `make supply-noise` | the supply and noise benches at the three corners on the extracted core, then the tables of the datasheet's section on supply rejection and noise | doc/datasheet.md |
| `make reset` | the reset bench alone at typ, which prints pulse width, dead time, restart level and the effective C_int | |
| `make counter-bench` | the counter bench and reset test | |
| `make flow` | the counter through the stock ORFS flow | |

## Known issues

A miss of a kit rule that the sign-off does not show is listed here by the name under which it was reported (core:drc:kimro_core/LU.b, say), with its figure, and not in signoff/pending. None is open: on the drawing of this revision `make rules` gives every part of N+ Activ outside NWell within 16.87 um of a substrate tie (LU.b, at most 20 um) and no space under the wide-line rules on Metal1 to Metal5 (no TopMetal2 is drawn).

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block: mirror, amp_in, amp_out, bias, core, integrator, comparator, oneshot, channel, and the series stacks of the long devices |
| rtl/kimro_counter.sv | the counter: toggle synchroniser, window timer of 2^(8+4 WIN) clock cycles, count register |
| model/kimro_model.sv | the real-number model of the conversion |
| flow/ | the counter's ORFS configuration, its SDC, and the flow's Tcl hooks (post-CTS repair, routing tracks, global routing layers) |
| benches/ | the ngspice decks copy, margins, pulse, channel, iq, startup, reset, supply and noise, the supply and noise tables (supply_noise_tables.py), the threshold and reset-level feeds, the counter's d_cosim wrapper, the channel measurement script, the worst-seed runs (worst_seeds.py), the loop bench (loop.py with loop_netlist.py), the edge detector bench (detector.py), the mismatch corner bench (corner.py), the model bench (model.py with its decks model_*.sp, and linearity.py) and the linearity bench (model.py --blocks), the model's sweep testbench, the counter bench and reset test with their script (counter.py), and the flow bench (flow.py with flow_sta.tcl) |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the copied limits of the specification, and the pending list |
| crossings/ | the configurations of the passives crossings and of the leakage run, kept out of signoff/ because the lock holds no such corners |
| layout/ | the klayout.db script of the drawn core, the script of its picture, and the measurement of LU.b and the wide-line spacing (rules.py) |
| tests/ | tests of the channel measurement, the loop bench, the corner bench, the worst-seed runs, the model bench, the model and the counter script, the copy error split, the supply and noise tables, the leakage measurement, the flow bench's report reading and the measurement of two kit rules, with their cases, and the planted faults |
| doc/ | the datasheet, the design review, the design notes, the record of runs outside CI, the linearity sweep, and the plots with their scripts |

The channel bench runs a single transient because the co-simulated counter can't be restarted within one ngspice session. Its measurement script, benches/channel_post.py, reads that run and prints the figures of the datasheet's conversion table. It counts the resets on INT itself (a fall to within 20 mV of VTH followed by a return to within 20 mV of VRST), so a fault on PULSE, which also clocks the counter, can't reach both sides of count_error.

The loop bench is a command on the cell kimro_core, so it judges the netlist that signoff gives, the extraction of the drawn core. It flattens that netlist, naming inner nets as the extraction does (x1/n becomes x1_n), and writes a copy with both loops opened. The input loop is opened at the source of the follower, the NMOS with its gate on A1's node N (Xamp_in_N) and its channel from VDD to G, and the output loop at the gate of M3 on K. Every finger of either device is opened, because the extraction gives one device for each finger. A double-injection probe (0 V and 0 A at DC) is placed in each opening. One ngspice session runs the netlist as given and then, read with `source`, the opened copy, and the bench checks that V(IN), V(G), V(K) and V(Y2) of the opened circuit are within 0.1 mV of the closed one's at 10 nA and 2 uA. Each operating point must then hold through a 200 us transient that starts from it (IN within 0.1 mV and the copy within 0.05 % or 5 pA from 100 us on), as in the copy bench, because a point that the part never reaches gives the margin of no real state. A point that its transient leaves gives no figure, and the log says so. The bench then prints the phase margins, the crossovers and the loop gain at 0.01 Hz, from sweeps at 20 points a decade. It stops with an error when one of those nets is missing, when the follower or the gate of M3 can't be found, or when a line of the netlist can't be read. Under mismatch it runs once for each of the 40 fixed samples.

The detector bench holds IN, G and N at their rest through 1 kOhm and sweeps the detectors' own reference 100 mV each way. Each pull's onset is the input at which it carries 1 % of its current at the end of its sweep, and its margin is the distance from IN's rest offset to that onset. The rest share is each pull's current at rest as a share of that full current.

The corner bench (benches/corner.py) builds the mismatch corner of the detectors. For each detector, at each corner and supply end, it widens one input device (XU1 for the pull-up, XD2 for the pull-down) in its own run until the detector bench's onset has moved toward IN's rest by six sigma of that detector's margin. The sigmas are typed in the bench with the run that they came from, and the rows detector_sigma_* fail when a later change makes one of them stale. With the widened device it prints the input loop's margins at 10 nA and 2 uA and the peak-to-peak of the copy about its chord at the end of each level of an LED edge from 10 nA to 2 uA and back.

The margins bench wires the four blocks of the core itself and probes the model's VDS and VDSAT of every amplifier, mirror, cascode and source device, so it judges the schematic whatever the core's view. Its rows say so.
