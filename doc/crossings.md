# Runs outside CI

The runs recorded here are too long for CI or need corners and seeds that the sign-off does not hold. Each is started by a make target, and each figure names its run and whether it comes from the schematic or the extracted layout. A run that fails is recorded as a failure.

## Crossings of the ranges

`make crossings` runs the shortest bench of each block at the crossings that the specification's ranges allow and the locked corners do not hold. The supply crossings move the locked corners with `--at vdd=`: fast_hot (ff, 70 C) at 1.08 V, and slow_cold (ss, 0 C) at 1.32 V. The crossings of transistors against passives come from crossings/passives.toml, which keeps its own corners out of signoff/: ss transistors at 1.08 V and 0 C with bcs resistors and capacitors (ss_passives_fast), ff at 1.32 V and 70 C with wcs passives (ff_passives_slow), and tt at 1.2 V and 27 C with wcs and with bcs passives. The core is the extraction of the drawn core, except in the margins and reset benches, which simulate the schematic. Every figure below comes from one `make crossings` on this revision, and the limits are those of the rows in signoff/kimro.toml.

| Figure | Limit | fast_hot at 1.08 V | slow_cold at 1.32 V | ss_passives_fast | ff_passives_slow | tt_passives_slow | tt_passives_fast |
|---|---|---|---|---|---|---|---|
| Copy error at 10 nA (copy) | within 0.5 % | 0.178 % | -0.019 % | -0.019 % | 0.080 % | -0.006 % | -0.006 % |
| Copy error at 2 uA (copy) | within 0.5 % | -0.0033 % | -0.0028 % | -0.0027 % | -0.0026 % | -0.0019 % | -0.0019 % |
| Photodiode node movement (copy) | 10 mV or less | 2.29 mV | 2.17 mV | 1.95 mV | 2.94 mV | 2.26 mV | 2.26 mV |
| Phase margin, input loop, 10 nA (loop) | 45 deg or more | 60.2 deg | 53.3 deg | 49.7 deg | 60.5 deg | 57.1 deg | 53.0 deg |
| Phase margin, input loop, 2 uA (loop) | 45 deg or more | 38.7 deg, missed | 61.2 deg | 58.3 deg | 46.7 deg | 54.5 deg | 53.5 deg |
| Phase margin, output loop, 10 nA (loop) | 45 deg or more | 67.1 deg | 81.9 deg | 81.7 deg | 67.3 deg | 74.3 deg | 74.2 deg |
| Phase margin, output loop, 2 uA (loop) | 45 deg or more | 88.3 deg | 90.2 deg | 90.0 deg | 88.7 deg | 89.3 deg | 89.1 deg |
| Copied charge, 10 nA to 2 uA (pulse) | within 0.5 % | 0.465 % | -0.059 % | 0.231 % | 0.310 % | 0.149 % | 0.275 % |
| Copy 30 us after each edge, 100 nA to 1 uA (pulse) | 1 % or less | 0.385 % | 0.588 % | 0.697 % | 0.669 % | 0.499 % | 0.607 % |
| Smallest margin, A1 (margins) | 0 or more | 12.4 mV | 59.5 mV | 13.4 mV | 12.7 mV | 69.9 mV | 69.9 mV |
| Smallest margin, A2 (margins) | 0 or more | 26.5 mV | 32.5 mV | 28.4 mV | 55.9 mV | 42.1 mV | 42.1 mV |
| Margin of M1C and M2C (margins) | 0 or more | 11.6 mV | 72.7 mV | 63.1 mV | 23.0 mV | 46.0 mV | 46.0 mV |
| Margin of the Ib sources (margins) | 0 or more | 20.1 mV | 65.7 mV | 55.8 mV | 28.4 mV | 42.9 mV | 42.9 mV |
| Dead time at 1 uA (reset) | 40 ns or less | 36.1 ns | 16.2 ns | 34.8 ns | 24.8 ns | 28.7 ns | failed |
| Restart level (reset) | within 0.1 mV | -0.717 mV, missed | 0.735 mV, missed | -0.109 mV, missed | 0.132 mV, missed | 0.076 mV | failed |

The copy and margins benches are DC runs, so the passives corners at tt repeat the typical figures: the core has no resistor, and capacitors play no part at DC.

Three cases miss or fail:

- The input loop at fast_hot, 1.08 V and 2 uA has 38.7 degrees, against 45.6 degrees at fast_hot and 1.32 V. This case is listed in signoff/pending under crossings and is not mended yet.
- The restart level misses at both supply crossings and at the ff and ss passives crossings. The reset switch's kick sets it and changes sign with the supply, as the design review found (R21). It is open with the restart row.
- The reset bench at tt with bcs passives stopped with 'timestep too small' at 165 us, at the trip on the 100 nA ramp, on node VTH. No figure comes from that run. It is listed in signoff/pending under crossings.

## Channel at the worst mismatch seeds

The frequency-ratio row (f(1 uA)/f(100 nA), 9.7 to 10.3) is judged without mismatch. Its mismatch budget is carried by the copy bench's ratio_dev, the 1 uA to 100 nA copy ratio against the input ratio, over the 40 fixed seeds at typ. `make worst-seeds` checks that budget on the whole channel. It runs the copy bench's 40 samples at typ and the nominal channel bench at typ and slow_cold, and then benches/worst_seeds.py picks the two seeds with the largest |ratio_dev|. The script reruns the channel deck of each corner with the kit's mismatch sections and that seed, measures it with the channel bench's own measurement script, and prints one line for each seed and corner. It fails when a sample, a run or a figure is missing. The runs are kept in build/worst_seeds.

Every figure below comes from one `make worst-seeds` on this revision, with the schematic core (`--schematic`). The deviation is taken from the nominal channel ratio of the same corner, 9.898 at typ and 9.907 at slow_cold.

| Seed | ratio_dev, copy bench at typ | Channel ratio at typ | Deviation at typ | Channel ratio at slow_cold | Deviation at slow_cold |
|---|---|---|---|---|---|
| 35 | -1.371 % | 9.760, within 9.7 to 10.3 | -1.39 % | 9.759, within 9.7 to 10.3 | -1.49 % |
| 25 | -1.247 % | 9.778, within 9.7 to 10.3 | -1.21 % | 9.782, within 9.7 to 10.3 | -1.27 % |

The deviation of the channel ratio at typ agrees with the copy bench's ratio_dev in sign and to within 0.04 % in size at both seeds, so a seed draws the core's devices alike in both decks, which place the core ahead of every other device. At slow_cold the deviation is 0.02 to 0.12 % larger.

The target exited non-zero. Its copy run printed the row ratio_spread as missed on the schematic, at 1.89 % over the 40 seeds against 1.8 %, while the same row on the extracted core reads 1.67 % at typ in the sign-off. The seeds draw the schematic and the extraction differently because the extraction lists the devices in another order. Over 120 seeds the schematic reads 1.70 % (doc/notes.md), so the spread sits close to its budget either way.
