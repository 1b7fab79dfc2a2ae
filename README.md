# Kimro

Kimro is the photocurrent input channel of a wrist-worn pulse oximeter, built in IHP SG13G2 on sg13_lv devices for a 1.08 to 1.32 V supply and 0 to 70 C. An amplified low-voltage cascode mirror holds the photodiode node still and copies 10 nA to 2 uA of photocurrent, untrimmed, into a MIM integrator. A comparator and a latched one-shot reset the integrator each time it ramps from the reset level (0.95 V) down to the threshold (0.65 V), and a gated counter counts the resets in a window timed by a 2 MHz clock. The reset rate is 166.7 kHz per microampere with a 20 pF integrator.

The mirror follows "An Accurate, Wide Dynamic Range Current Mirror Structure" (Section II, Fig. 2 to 4). Amplifier A1 drives the mirror gates from the photodiode node through a follower, and amplifier A2 drives the output device M3 so that both cascode drains sit at the same voltage. Both amplifiers are folded-cascode stages with an adaptively biased tail, a cut-off MOS large resistor and a MIM battery capacitor, as in the paper's Fig. 3. The bias sources Ib1 and Ib2 carry 91 nA, so that a mismatch of M1 and M2 reaches a small copy little.

An LED pulse moves the photodiode node faster than the small-signal loop can follow. Two detectors compare IN with the amplifier reference and wake only when IN is more than about 15 mV off it. They pull the mirror gates G directly, move the charge of A1's lag capacitor C_c across it, and move the gate of M3 with the edge, so that M1, M2 and M3 stay in saturation and the copied charge of a 60 us pulse matches the charge into the pin. At rest they draw only their 1.5 uA of tail current.

## Block diagram

```
                 VDD                                        VRST   VTH
                  |                                          |      |
   photodiode   +-+----------------------- core -----+   integrator  comparator
   20 pF, 1 GOhm|  Ib1, Ib2, VB, VREF (bias)          |      |      |
        IN o----+--> A1 --> follower --> G (M1, M2)   |      |      |
                |   edge detectors --> G, C_c, K      |      |      |
                |   M1C/M1 input branch               |      |      |
                |   M2/M2C --> Y2 --> A2 --> K --> M3-+--> INT ----+--> TRIP
                +-------------------------------------+      ^             |
                                                             |             v
                                                          RESET_N <-- one-shot --> PULSE --> counter --> COUNT, VALID
                                                                                               ^
                                                                                              CLK, WIN
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for every block |
| IN | input | 0.55 to 0.65 V | photodiode anode, the photocurrent flows into the pin |
| IREF | input | diode to VSS | 1 uA reference current |
| VTH | input | 0.65 V | comparator threshold, no DC current |
| VRST | input | 0.95 V | reset level, 6 pC each reset |
| RST_N | input | CMOS | low holds INT at VRST and starts the amplifiers |
| INT | output | 0.65 to 0.95 V | integrator node, the copy's output |
| PULSE | output | CMOS | one pulse for each reset |
| CLK | input | CMOS, 2 MHz | counter window clock |
| WIN[1:0] | input | CMOS | window length, taken at the start of each window |
| COUNT[19:0], VALID | output | CMOS | resets in the last window, held until the next |

| WIN | Window in CLK cycles | Window at 2 MHz |
|---|---|---|
| 0 | 2^8 | 128 us |
| 1 | 2^12 | 2.05 ms |
| 2 | 2^16 | 32.8 ms |
| 3 | 2^20 | 524 ms |

RST_N must be held low for at least 50 us after the supply and IREF settle. The first window after RST_N rises is not used.

## Results

Every figure below was printed by `signoff sim signoff/kimro.toml BENCH --corner CORNER`, one bench at one corner, on the sources of this revision. Rows that list the core simulate the extraction of the drawn core (extracted). The margins and reset benches simulate the schematic, and the channel, iq and startup benches simulate the extracted core with the conversion blocks as schematics (extracted core). Where a row is taken at VOUT of 0.65 and 0.95 V, the worse figure is given. The model, counter-bench and flow rows have no bench yet and are listed in signoff/pending.

| Row | Limit | typ | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Copy error at 10 nA | within 0.5 % | -0.010 % | -0.020 % | 0.179 % | copy | extracted |
| Copy error at 1 uA | within 0.5 % | -0.0021 % | -0.0029 % | -0.0042 % | copy | extracted |
| Copy error at 2 uA | within 0.5 % | -0.0020 % | -0.0027 % | -0.0043 % | copy | extracted |
| Copy-ratio sigma at 1 uA, 40 samples | 0.5 % or less | 0.262 % | 0.281 % | 0.235 % | copy | extracted |
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 2.26 mV | 1.95 mV | 2.94 mV | copy | extracted |
| Phase margin, input loop, 10 nA | 45 deg or more | 55.2 deg | 53.8 deg | 56.0 deg | loop | extracted |
| Phase margin, input loop, 2 uA | 45 deg or more | 54.1 deg | 59.4 deg | 45.6 deg | loop | extracted |
| Phase margin, output loop, 10 nA | 45 deg or more | 74.1 deg | 81.8 deg | 66.9 deg | loop | extracted |
| Phase margin, output loop, 2 uA | 45 deg or more | 89.2 deg | 90.1 deg | 88.4 deg | loop | extracted |
| Frequency ratio f(1 uA)/f(100 nA) | 9.7 to 10.3 | 9.90 | 9.91 | 9.89 | channel | extracted core |
| Reset frequency at 1 uA | 150 to 183 kHz | 164.1 kHz | typ only | typ only | channel | extracted core |
| Count error in one window at 1 uA | within 1 | 0 | 0 | 0 | channel | extracted core and RTL |
| Reset pulse width | 15 to 30 ns | 18.1 ns | 21.5 ns | 18.1 ns | channel | extracted core |
| Restart level, VRST minus INT | within 0.1 mV | -0.062 mV | 0.064 mV | -0.102 mV, missed | channel | extracted core |
| Resets after a start from INT at 0.3 V | 1 or more | 1 | 1 | 1 | channel | extracted core |
| Quiescent supply current | 60 uA or less | 41.6 uA | typ only | typ only | iq | extracted core |
| Start-up, copy within 1 % after release | 200 us or less | 126.9 us | 114.9 us | 103.8 us | startup | extracted |
| Copied charge, 60 us pulse, 10 nA to 2 uA | within 0.5 % | 0.203 % | 0.087 % | 0.401 % | pulse | extracted |
| Copied charge, 60 us pulse, 100 nA to 1 uA | within 0.5 % | -0.003 % | -0.002 % | -0.003 % | pulse | extracted |
| Copy 30 us after each edge, 10 nA to 2 uA, of the step | 1 % or less | 0.530 % | 0.502 % | 0.525 % | pulse | extracted |
| Copy 30 us after each edge, 100 nA to 1 uA, of the step | 1 % or less | 0.541 % | 0.485 % | 0.524 % | pulse | extracted |
| 1 uA to 100 nA copy ratio, 3 sigma over 40 samples | within 1.8 % | 1.67 % | 1.80 % | 1.47 % | copy | extracted |
| Smallest saturation margin, A1 and follower | 0 or more | 69.9 mV | 13.4 mV | 12.7 mV | margins | schematic |
| Smallest saturation margin, A2 | 0 or more | 42.1 mV | 28.4 mV | 55.9 mV | margins | schematic |
| Saturation margin, M1 and M2 | 0 or more | 56.3 mV | 51.8 mV | 64.5 mV | margins | schematic |
| Saturation margin, M1C and M2C | 0 or more | 46.0 mV | 63.1 mV | 23.0 mV | margins | schematic |
| Saturation margin, Ib sources and cascodes | 0 or more | 42.9 mV | 55.8 mV | 28.4 mV | margins | schematic |
| Dead time at the 1 uA ramp | 40 ns or less | 30.9 ns | 38.4 ns | 27.6 ns | reset | schematic |
| Copy error at 1 nA (stretch) | within 2 % | 0.106 % | -0.107 % | 1.63 % | copy | extracted |
| Copy error within 0.1 % (stretch) | within 0.1 % | met | met | 0.179 % at 10 nA, missed | copy | extracted |

The drawn core's own configuration, signoff/core.toml, judges the same copy bench at 1 uA on the core alone, with its DRC, LVS and extraction. The own rows below the loops come from the design review's findings (doc/design_review.rst). The pulse rows hold the copy of a 60 us LED pulse, the ratio row holds the mismatch budget of the frequency ratio, the margin rows hold the headroom at 10 nA and 2.5 uA, and the dead-time row holds the frequency ratio's systematic budget. The ratio row is judged at every corner, although its budget is set at typ. Its figure at slow_cold meets the limit by 0.003 %, and over 120 seeds on the schematic at typ it reads 1.70 % (doc/notes.md). The input loop at fast_hot and 2 uA keeps 0.6 degrees over its limit on the extraction, against 52 degrees on the schematic, and the copied charge at fast_hot keeps 0.1 % of its 0.5 %.

The restart level misses its row at fast_hot by 0.002 mV, and the row stays in signoff/pending. A PMOS dummy of half the switch's channel, tied to INT only around the release, cancels the switch's opening kick at every corner and supply, but the 100 nA and 1 uA resets still differ by about 0.1 mV (the drop across the switch and the core's response to each reset). The reset, pulse, restart and frequency rows above come from the revision with that dummy, and the dead time at slow_cold keeps 1.6 ns of its 40 ns.

![LED pulse at the typical corner](doc/plots/pulse_typ.png)

The plot shows the current into IN, the copy into INT and the photodiode node over a 60 us pulse from 10 nA to 2 uA at typ, on the extracted core. It is made by doc/plots/plot_pulse.py from the pulse bench with `make plots`.

![Channel at the typical corner](doc/plots/channel_typ.png)

The plot shows INT and PULSE over the channel bench at typ, on the extracted core. It starts from INT at 0.3 V, runs at 100 nA, and steps to 1 uA at 220 us. It is made by doc/plots/plot_channel.py with `make plots`.

Figures at the crossings of the supply and temperature ranges, and of transistors against passives, are in doc/crossings.md, with the channel at the worst mismatch seeds.

## Layout

The mirror core (kimro_core) is drawn by layout/core.py with klayout.db and the kit's PCells. The script reads the device types and sizes from netlist/core.sp and the files it includes, so a changed size is drawn on the next build. Placement is a table of rows keyed by instance path, and a device that is in the netlist but not in the table stops the build. You build and check the core with:

```
make layout
signoff run signoff/core.toml
```

`make layout` writes build/layout/kimro_core.gds, and the sign-off runs the kit's DRC deck, LVS and extraction with Magic and netgen, the copy bench on the extraction at the three corners, and the planted layout fault. signoff/kimro.toml gives the core its layout key too, so every channel row that lists the core simulates the extraction, and `make layout` must run before either configuration.

The devices sit in rows of strips, one PCell each, with Metal2 tracks in the channels between rows and a substrate or well tie along every channel. A net whose tracks in different channels can meet is joined in place by a Metal3 jumper, capacitor nets included, and the supplies and A1's N and X run on Metal3 trunks on the right. Series stacks (the M1 and M2 units, the replica, the Ib sources, the cascode load, the lag resistor and the NMOS mirrors of A1 and A2) are drawn as one PCell with one gate for each segment and their inner contacts left open, so every segment stays its own device after extraction. A device with ng or wider than 10 um is drawn as equal fingers, which LVS merges back. The capacitors form a row above the transistors with nothing beneath them.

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

Ports and the nets that benches probe or open (G, K, Y2 and A1's N and X) are labelled on metal in the top cell. A1's node N and X get the first trunks, spare tracks beside them and the shortest capacitor feeds, because their added capacitance is budgeted. The specification's own measurement of LU.b and of the wide-line spacing is not written, because the sign-off's DRC runs the kit's deck, which holds both rules.

![Drawn core](doc/plots/core_layout.png)

The picture is generated from build/layout/kimro_core.gds by layout/plot_core.py with `make layout-plot`.

## Tools

You need these on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means every failing item is listed in signoff/pending |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| Icarus Verilog 13 (iverilog, with ngspice's ivlng) | the counter inside the channel bench |
| KLayout with its Python | drawing the core |
| Python 3 with pytest | the loop bench, the channel measurement, the worst-seed runs and their tests |
| matplotlib | the plots (`make plots` installs it when it is missing) |

## Running

Two commands do all the set-up. The first draws the core and runs the main job, the channel at 1 uA and the typical corner, and prints the reset frequency and the count. The second runs the project's tests.

```
make channel
make test
```

`signoff sim signoff/kimro.toml BENCH --corner typ` runs one bench at one corner while you work, on the extracted core. Add `--schematic` to simulate the core's schematic instead. `make signoff` draws the core and runs `signoff run` on every configuration in signoff/, and the CI script .ci/run builds everything, runs `make test` and every sign-off configuration, and prints signoff/pending. Each ngspice run is single-threaded. One whole CI run on eight cores, with two more simulations running beside it, took about 29 minutes: 44 s for the drawn core, and 1611 s for the channel configuration (881 s for the rows, 729 s for the planted faults). The channel bench is the long one, 870 to 942 s a corner on the extracted core in that run, so its time-out is 30 minutes. The other benches took 4 s (margins) to 98 s (pulse) a run.

These make targets run records that CI leaves out. Their figures are in doc/crossings.md.

| Target | Runs |
|---|---|
| `make crossings` | copy, margins, loop, pulse and reset at fast_hot with VDD at 1.08 V, at slow_cold with VDD at 1.32 V, and at four corners of transistors against passives from crossings/passives.toml |
| `make leak` | the channel at 10 nA and 0 nA at ff, 70 C and 1.08 V, with the reset switch's leakage into INT, from crossings/leak.toml |
| `make worst-seeds` | the channel at the two copy-bench mismatch seeds with the largest ratio_dev, at typ and slow_cold |
| `make reset` | the reset bench alone at typ, which prints pulse width, dead time, restart level and the effective C_int |
| `make plots` | the channel and LED pulse plots from fresh runs at typ |

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block: mirror, amp_in, amp_out, bias, core, integrator, comparator, oneshot, channel, and the series stacks of the long devices |
| rtl/kimro_counter.sv | the counter: toggle synchroniser, window timer of 2^(8+4 WIN) clock cycles, count register |
| benches/ | the ngspice decks copy, margins, pulse, channel, iq, startup, reset and leak, the threshold and reset-level feeds, the counter's d_cosim wrapper, the channel measurement script, the leakage deck and its measurement script, the worst-seed runs (worst_seeds.py), and the loop bench (loop.py with loop_netlist.py) |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the copied limits of the specification, and the pending list |
| crossings/ | the configurations of the passives crossings and of the leakage run, kept out of signoff/ because the lock holds no such corners |
| layout/ | the klayout.db script of the drawn core and the script of its picture |
| tests/ | tests of the channel and leakage measurements, the loop bench and the worst-seed runs with their cases, and the planted faults |
| doc/ | the design review, the design notes, the record of runs outside CI, and the plots |

The channel bench runs a single transient because the co-simulated counter can't be restarted within one ngspice session. Its measurement script, benches/channel_post.py, reads that run and prints the figures of the results table.

The loop bench is a command on the cell kimro_core, so it judges the netlist that signoff gives, the extraction of the drawn core. It flattens that netlist, naming inner nets as the extraction does (x1/n becomes x1_n), and writes a copy with both loops opened. The input loop is opened at the source of the follower, the NMOS with its gate on A1's node N (Xamp_in_N) and its channel from VDD to G, and the output loop at the gate of M3 on K. Every finger of either device is opened, because the extraction gives one device for each finger. A double-injection probe (0 V and 0 A at DC) is placed in each opening. The bench checks that V(IN), V(G), V(K) and V(Y2) of the opened circuit are within 0.1 mV of the closed one's at 10 nA and 2 uA, and then prints the phase margins, the crossovers and the loop gain at 0.01 Hz. It stops with an error when one of those nets is missing, when the follower or the gate of M3 can't be found, or when a line of the netlist can't be read.

The margins bench wires the four blocks of the core itself and probes the model's VDS and VDSAT of every amplifier, mirror, cascode and source device, so it judges the schematic whatever the core's view. Its rows say so.
