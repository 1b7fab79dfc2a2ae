# Runs outside CI

The runs recorded here are too long for CI or need corners and seeds that the sign-off does not hold. Each is started by a make target, and each figure names its run and whether it comes from the schematic or the extracted layout. A run that fails is recorded as a failure.

## Crossings of the ranges

The supply crossings, fast_hot (ff, 70 C) at 1.08 V and slow_cold (ss, 0 C) at 1.32 V, are rows of the sign-off: the copy, loop and pulse benches run at both supply ends of every corner in CI, and their figures are in the datasheet (Both supply ends). `make crossings` runs the crossings of transistors against passives, which come from crossings/passives.toml and stay out of signoff/: ss transistors at 1.08 V and 0 C with bcs resistors and capacitors (ss_passives_fast), ff at 1.32 V and 70 C with wcs passives (ff_passives_slow), and tt at 1.2 V and 27 C with wcs and with bcs passives. It runs the shortest bench of each block and the whole channel. The core is the extraction of the drawn core, except in the margins and reset benches, which simulate the schematic. The integrator, comparator and one-shot are schematics. Every figure below comes from one `make crossings` on this revision, which took 8 min 13 s. The limits are those of the rows in signoff/kimro.toml.

| Figure | Limit | ss_passives_fast | ff_passives_slow | tt_passives_slow | tt_passives_fast |
|---|---|---|---|---|---|
| Copy error at 10 nA (copy) | within 0.5 % | -0.016 % | 0.101 % | 0.0005 % | 0.0005 % |
| Copy error at 2 uA (copy) | within 0.5 % | -0.0028 % | -0.0030 % | -0.0020 % | -0.0020 % |
| Photodiode node movement (copy) | 10 mV or less | 2.25 mV | 3.57 mV | 2.46 mV | 2.46 mV |
| Phase margin, input loop, 10 nA (loop) | 45 deg or more | 48.4 deg | 58.5 deg | 56.6 deg | 52.5 deg |
| Phase margin, input loop, 2 uA (loop) | 45 deg or more | 60.9 deg | 53.0 deg | 57.0 deg | 55.9 deg |
| Phase margin, output loop, 10 nA (loop) | 45 deg or more | 80.8 deg | 64.2 deg | 72.2 deg | 72.1 deg |
| Phase margin, output loop, 2 uA (loop) | 45 deg or more | 90.2 deg | 88.8 deg | 89.5 deg | 89.3 deg |
| Copied charge, 10 nA to 2 uA (pulse) | within 0.5 % | 0.221 % | 0.284 % | 0.080 % | 0.253 % |
| Copy 30 us after each edge, 100 nA to 1 uA (pulse) | 1 % or less | 0.994 % | 0.721 % | 0.965 % | 0.782 % |
| Copy about its chord at the end of each level, 10 nA to 2 uA (pulse) | 0.1 % or less | 0.086 % | 0.007 % | 0.008 % | 0.006 % |
| Smallest margin, A1 (margins) | 0 or more | 13.4 mV | 12.8 mV | 69.6 mV | 69.6 mV |
| Smallest margin, A2 (margins) | 0 or more | 28.9 mV | 55.7 mV | 42.1 mV | 42.1 mV |
| Margin of M1C and M2C (margins) | 0 or more | 9.6 mV | 23.1 mV | 18.4 mV | 18.4 mV |
| Margin of the Ib sources (margins) | 0 or more | 56.1 mV | 28.5 mV | 43.0 mV | 43.0 mV |
| Dead time at 1 uA (reset) | 40 ns or less | 35.8 ns | 29.3 ns | 31.9 ns | 29.8 ns |
| Frequency ratio f(1 uA)/f(100 nA) (channel) | 9.7 to 10.3 | 9.898 | 9.901 | 9.903 | 9.896 |
| Reset frequency at 1 uA (channel) | typ only | 181.9 kHz | 149.4 kHz | 149.5 kHz | 182.2 kHz |
| Count error (channel) | within 1 | 0 | 0 | 0 | 0 |
| Reset pulse (channel) | 15 to 30 ns | 18.7 ns | 21.0 ns | 19.4 ns | 16.8 ns |
| Restart level (channel) | within 0.1 mV | 0.054 mV | -0.077 mV | -0.051 mV | -0.076 mV |
| Resets after a start from INT at 0.3 V (channel) | 1 or more | 1 | 1 | 1 | 1 |

Every case holds. The tightest are the copy 30 us after a 100 nA to 1 uA edge at ss_passives_fast, 0.994 % against 1 %, and the copy about its chord at the end of the 10 nA level there, 0.086 % against 0.1 %. The copy and margins benches are DC runs, so the passives corners at tt repeat the typical figures: the core has no resistor, and capacitors play no part at DC. The reset frequency follows C_int, which the capacitor corner moves by about 10 %, and the sign-off holds it at typ only.

The reset bench also prints a restart level, -0.094 to -0.143 mV at these crossings, but it subtracts INT from the VRST pin, which still droops by about 0.06 mV after each reset. The restart row is judged on the channel bench against 0.95 V, and there it holds at all four crossings.

## Channel at the supply crossings

The whole channel (extracted core, conversion blocks as schematics) was run on this revision at both supply crossings with `signoff sim signoff/kimro.toml channel --corner fast_hot --at vdd=1.08` and `--corner slow_cold --at vdd=1.32`, which took under 8 minutes each beside three other channel runs. These runs are outside CI because the channel bench is the longest, and the sign-off runs it at the three corners. Both runs went through every trip, so the transient at ff, 70 C and 1.08 V no longer stops with 'timestep too small' (design review, R22). No deck option was changed for it; the loads on the comparator's inner nodes carry it.

| Figure | Limit | fast_hot at 1.08 V | slow_cold at 1.32 V |
|---|---|---|---|
| Restart level (channel) | within 0.1 mV | -0.054 mV | 0.091 mV |
| Reset pulse, narrowest and widest (channel) | 15 to 30 ns | 20.9 ns | 17.1 ns |
| Frequency ratio (channel) | 9.7 to 10.3 | 9.925 | 9.896 |
| Reset frequency at 1 uA (channel) | typ only | 181.7 kHz | 149.6 kHz |
| Count error (channel) | within 1 | 0 | 0 |
| Resets after a start from INT at 0.3 V (channel) | 1 or more | 1 | 1 |

## Reset switch leakage

`make leak` runs benches/leak.sp from crossings/leak.toml at ff, 70 C and 1.08 V with bcs passives, a corner that the lock does not hold. The whole channel (extracted core, conversion blocks as schematics) runs at 10 nA, which ramps INT from VRST to VTH, and at 0 nA. benches/leak_post.py averages the current of the VRST feed into the integrator once the switch has been open for 2 us, in 50 mV bands of INT. The feed misses the current that the switch's n-well junction and XJOIN put into INT, so the deck also holds a second integrator with its switch open and INT held by the bench, and sweeps INT from 0.65 to 0.95 V. Positive currents flow into INT. The design review's budget (R9) is 0.5 nA.

| Figure | Value |
|---|---|
| VRST feed at 10 nA, INT 0.65 to 0.70 V | 0.286 nA |
| VRST feed at 10 nA, INT 0.75 to 0.80 V | 0.276 nA |
| VRST feed at 10 nA, INT 0.90 to 0.95 V | 0.115 nA |
| VRST feed at 0 nA, INT near 0.944 V | -0.019 nA |
| Held integrator into INT, worst over 0.65 to 0.95 V (at 0.65 V) | 0.463 nA |

The held integrator meets the budget with 0.04 nA to spare, so the switch cannot be made wider. The run took 36 s.

## Channel at the worst mismatch seeds

The frequency-ratio row (f(1 uA)/f(100 nA), 9.7 to 10.3) is judged without mismatch. Its mismatch budget is carried by the copy bench's ratio_dev, the 1 uA to 100 nA copy ratio against the input ratio, over the 40 fixed seeds at typ. `make worst-seeds` checks that budget on the whole channel. It runs the copy bench's 40 samples at typ and the nominal channel bench at typ and slow_cold, and then benches/worst_seeds.py picks the two seeds with the largest |ratio_dev|. The script reruns the channel deck of each corner with the kit's mismatch sections and that seed, measures it with the channel bench's own measurement script, and prints one line for each seed and corner. It fails when a sample, a run or a figure is missing. The runs are kept in build/worst_seeds.

Every figure below comes from one `make worst-seeds` on this revision, with the schematic core (`--schematic`), which took 856 s beside other runs and exited non-zero. The deviation is taken from the nominal channel ratio of the same corner, 9.898 at typ. The nominal run at slow_cold stopped with 'timestep too small' at node xbias.q1 at 205.6 us, and so did the run of seed 25 there.

| Seed | ratio_dev, copy bench at typ | Channel ratio at typ | Deviation at typ | Channel ratio at slow_cold |
|---|---|---|---|---|
| 35 | -1.367 % | 9.760, within 9.7 to 10.3 | -1.39 % | 9.755, within 9.7 to 10.3 |
| 25 | -1.245 % | 9.777, within 9.7 to 10.3 | -1.22 % | run failed |

The deviation of the channel ratio at typ agrees with the copy bench's ratio_dev in sign and to within 0.03 % in size at both seeds, so a seed draws the core's devices alike in both decks, which place the core ahead of every other device.

The stop at slow_cold is numerical. The same deck of the nominal run went through every trip with reltol at 5e-5 instead of 1e-4, and with a largest step of 40 ns instead of 50 ns (hand runs of the run's own deck). Node xbias.q1, between the reference mirror XRP and its cascode XRPC, carries only the junctions of two 2 by 2 um devices on the schematic. The channel bench on the extracted core, which CI runs, went through at slow_cold, at both supply crossings and at the four passives crossings.

The copy run printed the row ratio_spread as missed on the schematic, at 1.88 % over the 40 seeds against 1.8 %, while the same row on the extracted core reads 1.55 % at typ in the sign-off. The seeds draw the schematic and the extraction differently because the extraction lists the devices in another order. Over 120 seeds the schematic read 1.70 % before the reference was rebuilt for 70 C (doc/notes.md), so the spread sits close to its budget either way.
