# Kimro

Kimro is the photocurrent input channel of a wrist-worn pulse oximeter, built in IHP SG13G2 on sg13_lv devices for a 1.08 to 1.32 V supply and 0 to 70 C. An amplified low-voltage cascode mirror holds the photodiode node still and copies 10 nA to 2 uA of photocurrent, untrimmed, into a MIM integrator. A comparator and a latched one-shot reset the integrator each time it ramps from the reset level (0.95 V) down to the threshold (0.65 V), and a gated counter counts the resets in a window timed by a 2 MHz clock. The reset rate is 166.7 kHz per microampere with a 20 pF integrator.

The mirror follows "An Accurate, Wide Dynamic Range Current Mirror Structure" (Section II, Fig. 2 to 4). Amplifier A1 drives the mirror gates from the photodiode node, and amplifier A2 drives the output device M3 so that both cascode drains sit at the same voltage. Both amplifiers are adaptively biased, with a cut-off MOS large resistor and a MIM battery capacitor, as in the paper's Fig. 3.

## Block diagram

```
                 VDD                                        VRST   VTH
                  |                                          |      |
   photodiode   +-+----------------------- core -----+   integrator  comparator
   20 pF, 1 GOhm|  Ib1, Ib2, VB, VREF (bias)          |      |      |
        IN o----+--> A1 --> follower --> G (M1, M2)   |      |      |
                |   M1C/M1 input branch               |      |      |
                |   M2/M2C --> Y2 --> A2 --> M3 ------+--> INT ----+--> TRIP
                +-------------------------------------+      ^             |
                                                             |             v
                                                          RESET_N <-- one-shot --> PULSE --> counter --> COUNT, VALID
                                                                                               ^
                                                                                              CLK, WIN
```

## Results

Every figure below comes from the schematic, in runs made before the core was drawn. The typical figures were printed by `signoff sim signoff/kimro.toml BENCH --corner typ`, and the worst case over typ, slow_cold and fast_hot comes from one whole `signoff run signoff/kimro.toml` on the same sources, which ended SIGNOFF OPEN. The model, counter-bench and flow rows have no bench yet and are listed in signoff/pending.

| Row | Limit | typ | Worst over corners | Run | Source |
|---|---|---|---|---|---|
| Copy error at 10 nA, INT at 0.65 and 0.95 V | within 0.5 % | 0.019 % | 0.136 % (fast_hot) | copy | schematic |
| Copy error at 1 uA | within 0.5 % | 0.0001 % | 0.0007 % (fast_hot) | copy | schematic |
| Copy error at 2 uA | within 0.5 % | -0.0001 % | -0.0014 % (slow_cold) | copy | schematic |
| Copy-ratio sigma at 1 uA, 40 samples | 0.5 % or less | 0.42 % | typ only | copy | schematic |
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 0.51 mV | 3.41 mV (fast_hot) | copy | schematic |
| Phase margin, input loop, 10 nA | 45 deg or more | 63.2 deg | 58.5 deg (fast_hot) | loop | schematic |
| Phase margin, input loop, 2 uA | 45 deg or more | 62.1 deg | 60.3 deg (fast_hot) | loop | schematic |
| Phase margin, output loop, 10 nA | 45 deg or more | 76.2 deg | 71.4 deg (fast_hot) | loop | schematic |
| Phase margin, output loop, 2 uA | 45 deg or more | 89.6 deg | 89.3 deg (fast_hot) | loop | schematic |
| Frequency ratio f(1 uA)/f(100 nA) | 9.7 to 10.3 | 9.89 | 9.86 (fast_hot) | channel | schematic |
| Reset frequency at 1 uA | 150 to 183 kHz | 164.2 kHz | typ only | channel | schematic |
| Count error in one window at 1 uA | within 1 | 0 | 0 | channel | schematic and RTL |
| Quiescent supply current | 60 uA or less | 20.0 uA | typ only | iq | schematic |
| Start-up, copy within 1 % after release | 200 us or less | 75.9 us | 107.8 us (slow_cold) | startup | schematic |
| Reset pulse width | 15 to 30 ns | 21.9 ns | 19.9 to 27.8 ns | channel | schematic |
| Restart level, VRST minus INT | within 0.1 mV | 0.111 mV | 0.150 mV (fast_hot), open | channel | schematic |
| Resets after a start from INT at 0.3 V | 1 or more | 1 | 1 | channel | schematic |
| Copy error at 1 nA (stretch) | within 2 % | 0.17 % | 1.30 % (fast_hot) | copy | schematic |
| Copy error at 10 nA within 0.1 % (stretch) | within 0.1 % | 0.019 % | 0.136 % (fast_hot), missed | copy | schematic |

The restart level misses its row because 1 uA through the 85 Ohm reset switch drops 0.085 mV during the reset, and the switch's kick is cancelled only at the typical corner. The row stays in signoff/pending.

![Channel at the typical corner](doc/plots/channel_typ.png)

The plot shows INT and PULSE over the channel bench at typ (schematic). It starts from INT at 0.3 V, runs at 100 nA, and steps to 1 uA at 220 us. It is made by doc/plots/plot_channel.py with `make plots`.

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
| Python 3 with pytest | the loop bench, the channel measurement and their tests |

## Running

Two commands do all the set-up. The first runs the main job, the channel at 1 uA and the typical corner, and prints the reset frequency and the count. The second runs the project's tests.

```
make channel
make test
```

`make signoff` runs `signoff run` on every configuration in signoff/, which took 209 s and 234 s in two whole runs on eight cores (100 and 102 s for the rows, 109 and 132 s for the planted faults). Each ngspice run is single-threaded, and one whole run on this machine took these times for each run of a bench:

| Bench | Runs in a whole sign-off | Time per run |
|---|---|---|
| copy | 6 corner runs and 40 mismatch samples | 1 to 2 s |
| loop | 6 | about 4 s (typ, one run by hand) |
| channel | 3, and 4 more under the planted faults | 114 to 123 s |
| iq | 1 | 1 s |
| startup | 3 | 4 to 7 s |

`signoff sim signoff/kimro.toml BENCH --corner typ` runs one bench at one corner while you work. `make reset` runs the reset bench, which drives the integrator, comparator and one-shot alone from a bench current sink and prints pulse width, dead time, restart level and the effective C_int at typ (20.7 ns, 42.9 ns, 0.082 mV and 20.15 pF on the schematic, `make reset`; the dead time is the small difference of a period and a ramp time and moved from 41.9 to 42.9 ns when only the order of the bench's source elements changed, so it is known to about 1 ns). No row uses it yet, and the whole sign-off leaves it out. `make worst-seeds` runs the channel on the schematic core at the two copy-bench mismatch seeds with the largest ratio_dev, at typ and slow_cold, and prints each channel ratio. It takes about 20 minutes on two cores, CI leaves it out, and doc/crossings.md holds its figures. The CI script .ci/run builds everything, runs `make test` and every sign-off configuration, and prints signoff/pending.

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a block: mirror, amp_in, amp_out, bias, core, integrator, comparator, oneshot, channel |
| rtl/kimro_counter.sv | the counter: toggle synchroniser, window timer of 2^(8+4 WIN) clock cycles, count register |
| benches/ | the ngspice decks copy, channel, iq, startup and reset, the threshold and reset-level feeds that channel, iq and reset share, the counter's d_cosim wrapper, the channel measurement script, the worst-seed runs (worst_seeds.py), and the loop bench (loop.py with loop_netlist.py) |
| signoff/ | the sign-off configuration, the copied limits of the specification, and the pending list |
| tests/ | tests of the channel measurement and the loop bench with their netlist cases, and the planted faults |
| layout/ | the klayout.db script of the drawn core and the script of its picture |
| doc/ | the design review, the design notes and the plots |

The channel bench runs a single transient because the co-simulated counter can't be restarted within one ngspice session. Its measurement script, benches/channel_post.py, reads that run and prints the figures above.

The loop bench is a command on the cell kimro_core, so it judges the netlist that signoff gives: the schematic now, and the extraction once the core has its layout key. It flattens that netlist, naming inner nets as the extraction does (x1/n becomes x1_n), and writes a copy with both loops opened at one terminal each. The input loop is opened at the source of the follower, the one NMOS with its gate on A1's node N (Xamp_in_N) and its channel from VDD to G. The output loop is opened at the one MOS gate on K, the gate of M3. A double-injection probe (0 V and 0 A at DC) is placed in each opening. The bench checks that V(IN), V(G), V(K) and V(Y2) of the opened circuit are within 0.1 mV of the closed one's at 10 nA and 2 uA, and then prints the phase margins, the crossovers and the loop gain at 0.01 Hz. It stops with an error when one of those nets is missing, when it finds other than exactly one follower or exactly one gate on K, or when a line of the netlist can't be read.
