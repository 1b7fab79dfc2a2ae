# Runs outside CI

The runs recorded here are too long for CI or need corners and seeds that the sign-off does not hold. Each is started by a make target, and each figure names its run and whether it comes from the schematic or the extracted layout. A run that fails is recorded as a failure.

## Channel at the worst mismatch seeds

The frequency-ratio row (f(1 uA)/f(100 nA), 9.7 to 10.3) is judged without mismatch. Its mismatch budget is carried by the copy bench's ratio_dev, the 1 uA to 100 nA copy ratio against the input ratio, over the 40 fixed seeds at typ. `make worst-seeds` checks that budget on the whole channel. It runs the copy bench's 40 samples at typ and the nominal channel bench at typ and slow_cold, and then benches/worst_seeds.py picks the two seeds with the largest |ratio_dev|. The script reruns the channel deck of each corner with the kit's mismatch sections and that seed, measures it with the channel bench's own measurement script, and prints one line for each seed and corner. It fails when a sample, a run or a figure is missing. The runs are kept in build/worst_seeds.

Every figure below comes from one `make worst-seeds` on the schematic core (`--schematic`). The deviation is taken from the nominal channel ratio of the same corner, 9.9014 at typ.

| Seed | ratio_dev, copy bench at typ | Channel ratio at typ | Deviation at typ | Channel ratio at slow_cold |
|---|---|---|---|---|
| 32 | -1.064 % | 9.803, within 9.7 to 10.3 | -0.99 % | failed, no figure |
| 38 | +0.937 % | 9.991, within 9.7 to 10.3 | +0.90 % | failed, no figure |

The deviation of the channel ratio at typ agrees with the copy bench's ratio_dev in sign and to within 0.08 % in size at both seeds. A seed therefore draws the core's devices alike in both decks, which place the core ahead of every other device.

Every slow_cold channel transient of the run stopped with 'timestep too small' at a comparator trip (INT at 0.65 V) in the 1 uA part of the run. The nominal run stopped at 339.7 us on the bias node xdut.xcore.xbias.q1, and the runs at seeds 32 and 38 stopped at 298.4 us and 292.8 us on IREF. The frequency ratio at slow_cold is therefore not known, with or without mismatch, until the channel bench runs through at that corner.
