# Kimro photocurrent input channel

Kimro turns the photocurrent of a pulse oximeter's photodiode into a count. It holds the photodiode node still, copies 10 nA to 2 uA of photocurrent into a 20 pF MIM integrator within 0.5 % without trimming, and resets the integrator each time it ramps from the reset level VRST down to the threshold VTH. A gated counter counts the resets in a window timed by a 2 MHz clock, so the count is proportional to the charge that the photodiode delivered in the window. The channel is built in IHP SG13G2 on sg13_lv devices for a supply of 1.08 to 1.32 V and 0 to 70 C.

The copy is made by an amplified low-voltage cascode mirror after "An Accurate, Wide Dynamic Range Current Mirror Structure" (Section II, Fig. 2 to 4). Amplifier A1 drives the mirror gates from the photodiode node through a follower, so the node moves only a few millivolts over the whole current range. Amplifier A2 drives the output device M3 so that both cascode drains sit at the same voltage, which makes the copy independent of the integrator's voltage. Both amplifiers are adaptively biased folded-cascode stages with a cut-off MOS as their large resistor and a MIM battery capacitor (Fig. 3 of the same paper). Two edge detectors wake only when the photodiode node leaves its reference by about 20 mV upwards or 15 mV downwards, and they carry the mirror through the edges of an LED pulse.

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
| IN | input | 0.48 to 0.62 V | photodiode anode, the photocurrent flows into the pin |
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

## Operation

You feed IREF with 1 uA, VTH with 0.65 V from a source that needs to deliver no DC current, and VRST with 0.95 V from a low-impedance source. Each reset draws about 6 pC from VRST within 15 to 30 ns, so VRST must be decoupled at the pin (the benches use 100 nF behind 1 Ohm and 1 nH). The photodiode connects between VDD and IN.

After the supply and IREF have settled, hold RST_N low for at least 50 us. RST_N low closes the reset switch, so INT starts at VRST, and it closes the start-up switches of both amplifiers. When RST_N rises the channel ramps, and the counter leaves reset on the second CLK edge. The first window after RST_N rises is not used, because the amplifiers' quasi-floating nodes are still settling and the first periods after a supply ramp can be several percent fast.

The copy discharges INT from VRST down to the falling trip level of the comparator, which is VTH within a few millivolts. The comparator sets a latch that closes the reset switch and raises PULSE, and the latch clears itself after its one-shot delay. The reset frequency is

    f = I / (C_int (VRST - V_trip) + I t_dead)

where t_dead is the time from the trip to the opening of the switch. With the nominal 20 pF and 0.3 V this is 166.7 kHz per microampere less the dead time's share, about 0.6 % at 1 uA. The counter counts PULSE over a window of 2^(8+4 WIN) CLK cycles, raises VALID at the end of the first window, and holds COUNT until the next window ends. A window holds 21 resets at 1 uA with WIN = 0 and about 87 000 with WIN = 3.

You select WIN before a window starts. A change in the middle of a window takes effect at the start of the next one.

## Characteristics

Every figure below was printed by the sign-off's benches on the sources of this revision, in a whole `signoff run signoff/kimro.toml` or with `signoff sim signoff/kimro.toml BENCH --corner CORNER`, which runs one bench the same way. The source column says what was simulated: the extraction of the drawn core (extracted), the extracted core with the integrator, comparator and one-shot as schematics (extracted core), the schematic, or the model. Where a row is taken with INT at 0.65 and at 0.95 V, the worse figure is given.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | 0 C | wcs |
| fast_hot | ff | 1.32 V | 70 C | bcs |

### Mirror core

| Parameter | Limit | typ | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Copy error at 10 nA | within 0.5 % | 0.017 % | -0.017 % | 0.217 % | copy | extracted |
| Copy error at 1 uA | within 0.5 % | -0.0020 % | -0.0029 % | -0.0032 % | copy | extracted |
| Copy error at 2 uA | within 0.5 % | -0.0021 % | -0.0029 % | -0.0034 % | copy | extracted |
| Copy error at 1 nA (stretch) | within 2 % | 0.188 % | -0.084 % | 1.90 % | copy | extracted |
| Copy-ratio sigma at 1 uA, 40 samples | 0.5 % or less | 0.277 % | 0.297 % | 0.247 % | copy | extracted |
| 1 uA to 100 nA copy ratio, 3 sigma about the mean, 40 samples | within 1.8 % | 1.55 % | 1.68 % | 1.37 % | copy | extracted |
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 2.46 mV | 2.25 mV | 3.57 mV | copy | extracted |
| Phase margin, input loop, 10 nA | 45 deg or more | 54.7 deg | 52.6 deg | 54.3 deg | loop | extracted |
| Phase margin, input loop, 2 uA | 45 deg or more | 56.5 deg | 62.2 deg | 51.9 deg | loop | extracted |
| Phase margin, output loop, 10 nA | 45 deg or more | 72.0 deg | 80.8 deg | 63.8 deg | loop | extracted |
| Phase margin, output loop, 2 uA | 45 deg or more | 89.4 deg | 90.3 deg | 88.5 deg | loop | extracted |
| Start-up, copy within 1 % after release from a supply ramp | 200 us or less | 106.9 us | 176.1 us | 109.2 us | startup | extracted |

The copy error within 0.1 % (a stretch goal) is met everywhere except at 10 nA at fast_hot with INT at 0.95 V (0.217 %), and the copy error at 1 nA (the other stretch goal) stays within 2 % at every corner, at most 1.90 % there.

### Both supply ends

The core's rows are also taken at both ends of the supply range at every corner, which moves each corner's supply and keeps its process and temperature, so that fast_hot at 1.08 V and slow_cold at 1.32 V are covered. The copy and loop figures are the worse of INT at 0.65 and 0.95 V. Every figure comes from `signoff sim signoff/kimro.toml BENCH --corner typ,slow_cold,fast_hot` on the extracted core.

| Parameter | Limit | typ 1.08 V | typ 1.32 V | slow_cold 1.08 V | slow_cold 1.32 V | fast_hot 1.08 V | fast_hot 1.32 V | Bench |
|---|---|---|---|---|---|---|---|---|
| Copy error at 10 nA | within 0.5 % | 0.015 % | 0.019 % | -0.017 % | -0.016 % | 0.209 % | 0.217 % | copy |
| Copy error at 1 uA | within 0.5 % | -0.0020 % | -0.0020 % | -0.0029 % | -0.0029 % | -0.0035 % | -0.0032 % | copy |
| Copy error at 2 uA | within 0.5 % | -0.0021 % | -0.0020 % | -0.0029 % | -0.0061 % | -0.0035 % | -0.0034 % | copy |
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 2.38 mV | 2.53 mV | 2.25 mV | 2.36 mV | 3.19 mV | 3.57 mV | copy |
| Phase margin, input loop, 10 nA | 45 deg or more | 54.5 deg | 54.8 deg | 52.6 deg | 52.6 deg | 56.1 deg | 54.3 deg | loop |
| Phase margin, input loop, 2 uA | 45 deg or more | 56.2 deg | 56.7 deg | 62.2 deg | 62.7 deg | 49.5 deg | 51.9 deg | loop |
| Phase margin, output loop, 10 nA | 45 deg or more | 71.9 deg | 72.0 deg | 80.8 deg | 81.0 deg | 63.9 deg | 63.8 deg | loop |
| Phase margin, output loop, 2 uA | 45 deg or more | 89.3 deg | 89.4 deg | 90.3 deg | 90.4 deg | 88.4 deg | 88.5 deg | loop |
| Copied charge of a 60 us pulse, 10 nA to 2 uA | within 0.5 % | 0.196 % | 0.114 % | 0.091 % | 0.002 % | 0.484 % | 0.395 % | pulse |
| Copied charge of a 60 us pulse, 100 nA to 1 uA | within 0.5 % | -0.0035 % | -0.0035 % | -0.0033 % | -0.0032 % | -0.0039 % | -0.0032 % | pulse |
| Copy 30 us after each edge, 10 nA to 2 uA | 1 % or less | 0.526 % | 0.538 % | 0.529 % | 0.541 % | 0.521 % | 0.531 % | pulse |
| Copy 30 us after each edge, 100 nA to 1 uA | 1 % or less | 0.871 % | 0.940 % | 0.757 % | 0.875 % | 0.501 % | 0.600 % | pulse |
| Copy about its chord at the end of each level, 10 nA to 2 uA | 0.1 % or less | 0.007 % | 0.009 % | 0.050 % | 0.048 % | 0.007 % | 0.014 % | pulse |

Every row holds. The tightest are the copied charge of the wide pulse at fast_hot with 1.08 V (0.484 % against 0.5 %) and the copy 30 us after a 100 nA to 1 uA edge at typ with 1.32 V (0.940 % against 1 %). Both come from the dead zone of the pull-up detector, which was widened to keep the input loop at fast_hot and 1.08 V above 45 deg (see Open items).

### Both temperature ends

The sign-off's corners pair fast transistors with 70 C and slow ones with 0 C, while the amplifier reference, which sets the resting level of IN, rises with temperature at every process and leaves the least room for M3 at 70 C. The copy and loop rows are therefore also taken at 0 and 70 C at both supply ends of every corner, each corner keeping its process and its resistor and capacitor corner. Each figure is the worst of the two supply ends and of INT at 0.65 and 0.95 V (`signoff sim signoff/kimro.toml copy loop --corner typ,slow_cold,fast_hot --at temp=0,70 --at vdd=1.08,1.32 --at vout=0.65,0.95`, extracted).

| Parameter | Limit | tt, 0 C | tt, 70 C | ss, 0 C | ss, 70 C | ff, 0 C | ff, 70 C |
|---|---|---|---|---|---|---|---|
| Copy error at 10 nA | within 0.5 % | 0.013 % | 0.057 % | -0.017 % | 0.023 % | 0.115 % | 0.217 % |
| Copy error at 1 uA | within 0.5 % | -0.0019 % | -0.0025 % | -0.0029 % | -0.0029 % | -0.0015 % | -0.0035 % |
| Copy error at 2 uA | within 0.5 % | -0.0019 % | -0.0026 % | -0.0061 % | -0.0029 % | -0.0016 % | -0.0035 % |
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 2.22 mV | 3.17 mV | 2.36 mV | 3.07 mV | 2.20 mV | 3.57 mV |
| Phase margin, input loop, 10 nA | 45 deg or more | 53.9 deg | 57.0 deg | 52.6 deg | 56.5 deg | 53.7 deg | 54.3 deg |
| Phase margin, input loop, 2 uA | 45 deg or more | 57.3 deg | 51.4 deg | 62.2 deg | 57.0 deg | 51.9 deg | 49.5 deg |
| Phase margin, output loop, 10 nA | 45 deg or more | 72.5 deg | 71.2 deg | 80.8 deg | 77.9 deg | 63.0 deg | 63.8 deg |
| Phase margin, output loop, 2 uA | 45 deg or more | 89.4 deg | 89.3 deg | 90.3 deg | 90.1 deg | 88.2 deg | 88.4 deg |

IN rests between 0.48 V (slow transistors, 1.08 V, 0 C, 10 nA) and 0.62 V (fast transistors, 1.32 V, 70 C, 2 uA) over the 27 crossings of supply (1.08, 1.2 and 1.32 V), temperature (0, 27 and 70 C) and process, and Y2 stays at least 44 mV below INT at 0.65 V (operating points of the extracted core at 10 nA and 2 uA, a hand run outside the sign-off). With INT at 0.65 V, M3 therefore always has drain-source voltage left, and A2 regulates.

### Conversion

| Parameter | Limit | typ | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Frequency ratio f(1 uA)/f(100 nA) | 9.7 to 10.3 | 9.900 | 9.905 | 9.893 | channel | extracted core |
| Reset frequency at 1 uA | 150 to 183 kHz at typ | 164.2 kHz | 149.3 kHz | 182.0 kHz | channel | extracted core |
| Count error in one window at 1 uA, against the resets seen on INT | within 1 | 0 | 0 | 0 | channel | extracted core and RTL |
| Reset pulse width | 15 to 30 ns | 18.1 ns | 21.5 ns | 18.1 ns | channel | extracted core |
| Restart level, 0.95 V minus INT after each reset | within 0.1 mV | -0.063 mV | 0.065 mV | -0.109 mV, missed | channel | extracted core |
| Resets after a start from INT at 0.3 V | 1 or more | 1 | 1 | 1 | channel | extracted core |
| Dead time at the 1 uA ramp | 40 ns or less | 30.9 ns | 38.4 ns | 27.6 ns | reset | schematic |
| Reset frequency at 1 uA, conversion blocks fed by a bench current sink | 150 to 183 kHz at typ | 165.1 kHz | 150.0 kHz | 183.3 kHz | reset | schematic |
| Quiescent supply current, less the signal | 60 uA or less at typ | 42.6 uA | | | iq | extracted core |

The conversion gain is held at typ only, because C_int follows the capacitor corner by about 10 %. The frequency ratio, which is what a pulse oximeter uses, holds at every corner.

![Channel at the typical corner](plots/channel_typ.png)

The plot shows INT and PULSE over the channel bench at typ: a start from INT at 0.3 V, 100 nA, and a step to 1 uA at 220 us (`signoff sim signoff/kimro.toml channel --corner typ`, extracted core, drawn by doc/plots/plot_channel.py with `make plots`).

### Headroom

Every device of both amplifiers, the mirror, its cascodes and the bias sources must stay saturated at 10 nA and at 2.5 uA. The margins bench probes each device's drain-source voltage against its saturation voltage on the schematic, because device probes are not available on the extraction.

| Smallest saturation margin | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| A1 and its follower | 0 mV or more | 69.6 mV | 13.4 mV | 12.8 mV | schematic |
| A2 | 0 mV or more | 42.1 mV | 28.9 mV | 55.7 mV | schematic |
| M1 and M2 | 0 mV or more | 25.2 mV | 20.0 mV | 32.6 mV | schematic |
| M1C and M2C | 0 mV or more | 18.4 mV | 9.6 mV | 23.1 mV | schematic |
| Ib sources and their cascodes | 0 mV or more | 43.0 mV | 56.1 mV | 28.5 mV | schematic |

The margins are also rows at both supply ends of every corner. The smallest there are 12.5 mV for A1 (fast_hot with 1.08 V), 28.9 mV for A2, 20.0 mV for M1 and M2 and 9.6 mV for M1C and M2C (slow_cold with 1.08 V) and 20.3 mV for the Ib sources (fast_hot with 1.08 V) (`signoff sim signoff/kimro.toml margins --corner typ,slow_cold,fast_hot`, schematic). The margins of M1 and M2, M1C and M2C and the Ib sources are rows at 0 and 70 C at both supply ends of every corner as well, and stay at 20.0, 9.6 and 20.3 mV or more. A1 and A2 have no rows there. With slow transistors at 70 C and 1.08 V, at 2.5 uA, A1's PMOS cascode sits 0.8 mV into triode and A2's output cascode 1.0 mV with INT at 0.65 V (margins bench with `--at temp=70 --at vdd=1.08 --at vout=0.65`, schematic), while the copy and both loops hold there. The dead time at both supply ends stays within 38.4 ns, its figure at slow_cold (reset bench, schematic). Runs at the crossings of transistors against passives are recorded in doc/crossings.md.

## Copy error

The copy error is (I_INT - I_IN) / I_IN, with I_IN the current into the pin and INT held at 0.65 or 0.95 V. Without mismatch it stays within 0.02 % from 10 nA to 2 uA at typ and slow_cold. At fast_hot with INT at 0.95 V the leakage of the core's junctions adds about 22 pA, 0.22 % at 10 nA and 1.9 % at 1 nA.

![Copy error against current](plots/copy_error.png)

The plot shows the copy bench's six currents at the three corners on the extracted core, without mismatch (`signoff sim signoff/kimro.toml copy --corner typ,slow_cold,fast_hot`, drawn by doc/plots/plot_datasheet.py with `make plots`).

Every mismatch figure of the copy bench comes from an operating point that a 200 us transient holds, with IN within 0.1 mV and the copy within 0.05 % (or 5 pA) of it from 100 us on. A point that the transient leaves is replaced by a start-up from a supply ramp at the same current, and a point that neither holds gives no figure and fails its rows. In the runs below every point held at the first try but two, the 1 nA point of sample 37 at slow_cold and the 2 uA point of sample 34 at fast_hot, whose figures come from the start-up. The worst of the 40 fixed samples at each corner, at INT 0.8 V on the extracted core (`signoff sim signoff/kimro.toml copy --corner typ,slow_cold,fast_hot`):

| Parameter | Limit, every sample | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Photodiode node movement, 10 nA to 2 uA | 10 mV or less | 3.46 mV (sample 38) | 3.29 mV (sample 38) | 4.63 mV (sample 38) |
| Copy error at 1 uA | within 1.5 % | -0.836 % (sample 12) | -0.897 % (sample 12) | -0.745 % (sample 12) |
| Copy error at 2 uA | within 1.5 % | -0.624 % (sample 12) | -0.669 % (sample 12) | -0.557 % (sample 12) |

The same runs split the copy error into an offset and a gain error. At typ:

| Figure | Mean | Sigma |
|---|---|---|
| Offset | -0.10 nA | 0.54 nA |
| Gain error | -0.043 % | 0.227 % |
| Copy ratio at 1 uA | 99.95 % | 0.277 % |

An offset sigma of 0.54 nA is 5.4 % of a 10 nA copy, so the copy at the lowest currents is only as good as the offset that your system calibrates out, for example with the LEDs off. The ratio of two copies (1 uA against 100 nA), which sets the ratio of two light levels, stays within 1.55 % at 3 sigma about its mean at typ, 1.68 % at slow_cold and 1.37 % at fast_hot, against the budget of 1.8 %.

The copy error splits among four sources:

| Source | Found from | Effect |
|---|---|---|
| Cascode drain mismatch | copy bench at typ without mismatch, with V(IN) - V(Y2) of 6.4 mV from A2's systematic offset | at most -0.0020 % at 1 uA and 0.017 % at 10 nA (the whole error without mismatch) |
| Amplifier offset | spread of V(IN) - V(Y2) over the 40 samples (5.7 mV sigma) times the slope of the copy ratio against it | 0.057 % sigma at 1 uA |
| Device mismatch | the rest of the copy ratio's spread (M1 and M2, Ib1 and Ib2, M3) | 0.271 % sigma at 1 uA |
| Hot leakage | the 10 nA copy error at fast_hot less that at typ, and the current of the integrator and comparator at INT at 0.8 V at fast_hot (model bench) | 20 pA from the core, 165 pA into INT from the integrator |

The cascodes M1C and M2C isolate the mirror from its drains, so even 6.4 mV between IN and Y2 moves the copy by only a few thousandths of a percent, and the amplifiers' offsets reach it as little. The mirror's own mismatch dominates. At fast_hot the integrator returns about 165 pA to INT, mostly through the reset switch, so a 10 nA photocurrent gives 1.6 % fewer resets than its copy alone would. The model carries that leakage at each corner. The split is computed by benches/copy_split.py from the copy bench's runs and the model bench at fast_hot (`make plots`).

## Supply rejection and noise

Two benches give the copy's response to supply ripple and its noise on the extracted core. Both wire the core as follows: the photodiode as a current source with 20 pF and 1 GOhm from VDD to IN through a 0 V sense source, IREF as an ideal 1 uA source with 1 pF on the pin, RST_N released to VDD through 1 kOhm (so it follows the supply), OUT held at 0.8 V by a voltage source, and the comparator's tail unit on NBIAS. Their figures are for the datasheet only, and no row of the sign-off judges them. You rerun both benches at the three corners and rewrite the tables below with `make supply-noise`, which runs

```
signoff sim signoff/kimro.toml supply --corner typ,slow_cold,fast_hot
signoff sim signoff/kimro.toml noise --corner typ,slow_cold,fast_hot
```

and then benches/supply_noise_tables.py on their logs. Every figure below comes from those two commands on the extracted core at the three corners, without mismatch. The supply bench takes about 12 s a corner and the noise bench about 30 s.

### Supply rejection

The supply bench (benches/supply.sp) puts a 1 V AC source on VDD and reads the current into the OUT source (I_OUT) and into IN (I_IN) at 10 nA and 1 uA. Because the photodiode hangs from VDD, a ripple also drives a current into IN through the photodiode's 20 pF (126 nA/V at 1 kHz), and the core copies that current as it copies light. The core's own rejection is therefore given as the change of the copy error, I_OUT - I_IN, per volt of supply with the photodiode on a quiet supply. A 0 V source between VDD and the photodiode carries the ripple with the opposite sign for that run, so only the core sees it. The same figures with the photodiode on VDD are given for your system's budget, together with the copy and the input current that make them up. At 100 kHz the current through the photodiode's capacitance reaches microamperes per volt, and the copy error with the photodiode on VDD mostly shows the loop's limited bandwidth at that current rather than coupling from the supply.

Magnitudes are given at 1 kHz and 100 kHz, and the signed value at DC. The DC figure is the small-signal sensitivity, taken from the same AC run at 1 uHz, where the response is flat to 0.1 Hz. Operating points at VDD +/- 10 mV were tried first, but their difference lay within the convergence tolerance of the copy (about 1 pA/V). To relate a figure to the copy, divide by the current, so 1 nA/V at 10 nA is 10 % of the copy per volt of supply.

### Noise

The noise bench (benches/noise.sp) runs `.noise` at the DC operating point at 10 nA and 1 uA. The input is the photocurrent source, so the input-referred noise is in A/sqrt(Hz). The output is the copy's current in the OUT source, read through a current-controlled voltage source of 1 Ohm on that source, which carries no current into the circuit, makes no noise and leaves the operating point as it is. The run uses ngspice's Sparse solver, because KLU breaks `.noise`.

The noise holds the thermal and flicker noise of every MOS of the extracted core from the kit's models, the comparator's tail unit on NBIAS, the 1 kOhm on RST_N and the photodiode's 1 GOhm shunt (4.1 fA/sqrt(Hz) at 27 C). The shunt belongs to the photodiode's model, so it is in the main figures, and the figures marked "shunt silent" are the same runs with it made noiseless. Its share is below the tables' three digits. The core holds no kit resistor (its lag resistor R_z is a MOS stack), the extraction adds capacitance only, and the MIM capacitors are noiseless, so no resistor model's noise had to be checked. IREF is an ideal source, so the noise of your reference current is not included. The photocurrent's own shot noise, sqrt(2 q I), is printed beside the core's for comparison, and the band figures integrate from 0.5 to 5 Hz. At both currents the core's noise lies well above the photocurrent's shot noise, and flicker noise sets the band figure.

These are estimates from a small-signal `.noise` run at a DC operating point. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise of the switched integrator, of the resets and of the LED pulses is not covered. The integrator, the comparator and the counter are not in the bench.

<!-- supply and noise tables: make supply-noise -->
Change of the copy error (I_OUT - I_IN) per volt of supply, photodiode on a quiet supply:

| Current | Frequency | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| 10 nA | DC | 0.00201 nA/V | 0.000506 nA/V | 0.0132 nA/V |
| 10 nA | 1 kHz | 0.0551 nA/V | 0.0796 nA/V | 0.0473 nA/V |
| 10 nA | 100 kHz | 60.4 nA/V | 30.3 nA/V | 97.3 nA/V |
| 1 uA | DC | 0.00192 nA/V | -0.00285 nA/V | 0.0183 nA/V |
| 1 uA | 1 kHz | 0.0592 nA/V | 0.0869 nA/V | 0.0512 nA/V |
| 1 uA | 100 kHz | 0.822 nA/V | 0.753 nA/V | 2.62 nA/V |

Change of the copy error per volt of supply, photodiode on VDD:

| Current | Frequency | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| 10 nA | DC | 0.00196 nA/V | 0.00047 nA/V | 0.0129 nA/V |
| 10 nA | 1 kHz | 0.311 nA/V | 0.333 nA/V | 0.342 nA/V |
| 10 nA | 100 kHz | 2650 nA/V | 1910 nA/V | 3500 nA/V |
| 1 uA | DC | 0.0019 nA/V | -0.00288 nA/V | 0.0182 nA/V |
| 1 uA | 1 kHz | 0.0591 nA/V | 0.0866 nA/V | 0.0503 nA/V |
| 1 uA | 100 kHz | 248 nA/V | 243 nA/V | 250 nA/V |

Change of the copy (I_OUT) per volt of supply, photodiode on VDD:

| Current | Frequency | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| 10 nA | DC | 0.973 nA/V | 0.968 nA/V | 0.986 nA/V |
| 10 nA | 1 kHz | 123 nA/V | 122 nA/V | 123 nA/V |
| 10 nA | 100 kHz | 2060 nA/V | 1480 nA/V | 2740 nA/V |
| 1 uA | DC | 0.973 nA/V | 0.964 nA/V | 0.991 nA/V |
| 1 uA | 1 kHz | 122 nA/V | 122 nA/V | 122 nA/V |
| 1 uA | 100 kHz | 12200 nA/V | 10800 nA/V | 13300 nA/V |

Change of the current into IN per volt of supply, photodiode on VDD:

| Current | Frequency | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| 10 nA | DC | 0.971 nA/V | 0.967 nA/V | 0.973 nA/V |
| 10 nA | 1 kHz | 122 nA/V | 122 nA/V | 123 nA/V |
| 10 nA | 100 kHz | 2870 nA/V | 2210 nA/V | 3480 nA/V |
| 1 uA | DC | 0.971 nA/V | 0.967 nA/V | 0.972 nA/V |
| 1 uA | 1 kHz | 122 nA/V | 122 nA/V | 122 nA/V |
| 1 uA | 100 kHz | 12200 nA/V | 10700 nA/V | 13200 nA/V |

Noise of the copy referred to IN, 10 nA into IN:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Input-referred noise at 1 Hz | 2.34 pA/sqrt(Hz) | 2.46 pA/sqrt(Hz) | 2.19 pA/sqrt(Hz) |
| Input-referred noise at 10 Hz | 0.795 pA/sqrt(Hz) | 0.83 pA/sqrt(Hz) | 0.752 pA/sqrt(Hz) |
| Input-referred noise at 1 kHz | 0.375 pA/sqrt(Hz) | 0.374 pA/sqrt(Hz) | 0.379 pA/sqrt(Hz) |
| Input-referred noise at 1 kHz, shunt silent | 0.375 pA/sqrt(Hz) | 0.374 pA/sqrt(Hz) | 0.379 pA/sqrt(Hz) |
| Input-referred noise, 0.5 to 5 Hz, rms | 3.58 pA | 3.77 pA | 3.35 pA |
| Input-referred noise, 0.5 to 5 Hz, rms, shunt silent | 3.58 pA | 3.77 pA | 3.35 pA |
| Shot noise of the photocurrent | 0.0566 pA/sqrt(Hz) | 0.0566 pA/sqrt(Hz) | 0.0566 pA/sqrt(Hz) |
| Shot noise of the photocurrent, 0.5 to 5 Hz, rms | 0.12 pA | 0.12 pA | 0.12 pA |

Noise of the copy referred to IN, 1 uA into IN:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Input-referred noise at 1 Hz | 11.2 pA/sqrt(Hz) | 11.8 pA/sqrt(Hz) | 10.4 pA/sqrt(Hz) |
| Input-referred noise at 10 Hz | 3.58 pA/sqrt(Hz) | 3.78 pA/sqrt(Hz) | 3.33 pA/sqrt(Hz) |
| Input-referred noise at 1 kHz | 0.709 pA/sqrt(Hz) | 0.713 pA/sqrt(Hz) | 0.703 pA/sqrt(Hz) |
| Input-referred noise at 1 kHz, shunt silent | 0.709 pA/sqrt(Hz) | 0.713 pA/sqrt(Hz) | 0.703 pA/sqrt(Hz) |
| Input-referred noise, 0.5 to 5 Hz, rms | 17 pA | 17.9 pA | 15.8 pA |
| Input-referred noise, 0.5 to 5 Hz, rms, shunt silent | 17 pA | 17.9 pA | 15.8 pA |
| Shot noise of the photocurrent | 0.566 pA/sqrt(Hz) | 0.566 pA/sqrt(Hz) | 0.566 pA/sqrt(Hz) |
| Shot noise of the photocurrent, 0.5 to 5 Hz, rms | 1.2 pA | 1.2 pA | 1.2 pA |
<!-- end of supply and noise tables -->

## Pulsed light

The LEDs of a pulse oximeter are pulsed, typically 60 us on at 25 Hz to 1 kHz, and the channel copies the charge of a pulse as faithfully as DC light. When IN leaves its reference by more than about 20 mV upwards or 15 mV downwards at an edge, the edge detectors pull the mirror gates, move the charge of A1's lag capacitor and move the gate of M3 with the edge, so the mirror stays in saturation. At rest they draw only their tail currents. After a falling edge A2 holds the gate of M3 above a floor of about one PMOS threshold, so that M3 takes the copy back soon after Y2 has returned to its rest instead of waiting for A2 to slew the gate up from 0 V.

| Figure, pulse bench on the extracted core | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| Copied charge, 60 us from 10 nA to 2 uA and back, over the pulse and 140 us after it | within 0.5 % | 0.144 % | 0.091 % | 0.395 % |
| Copied charge, 60 us from 100 nA to 1 uA and back | within 0.5 % | -0.003 % | -0.003 % | -0.003 % |
| Copy 30 us after each edge, 10 nA to 2 uA, distance from final in % of the step | 1 % or less | 0.532 % | 0.529 % | 0.531 % |
| Copy 30 us after each edge, 100 nA to 1 uA | 1 % or less | 0.921 % | 0.757 % | 0.600 % |

The photodiode node falls at most 39 mV below its resting level during either pulse at typ. The copy takes longer than 30 us to come within 1 % of a 10 nA final value after the falling edge, because the lag network's zero lies near 8.6 us and the loop crosses over near 60 kHz at 10 nA, but the charge row holds the total. If your system samples the copy within a pulse, allow 30 us after each edge.

![LED pulse at the typical corner](plots/pulse_typ.png)

The plot shows the current into IN, the copy into INT and the photodiode node over a 60 us pulse from 10 nA to 2 uA at typ (pulse bench, `signoff sim signoff/kimro.toml pulse --corner typ`, extracted core, drawn by doc/plots/plot_pulse.py with `make plots`).

## Transfer and linearity

The reset frequency is proportional to the current into IN, less the bend that the dead time gives at high currents. A real-number SystemVerilog model (model/kimro_model.sv) computes it from the equation in Operation, with the copy's gain and offset, the leakage at INT, the comparator's trip level and hysteresis, the dead time and pulse width, C_int and the restart level. The model bench takes every one of these from block runs at its corner (the core extracted, the integrator, comparator and one-shot as schematics) and compares the model with the whole transistor channel at 1 uA.

![Reset frequency against current](plots/frequency.png)

The lines are the model at 200 currents with each corner's parameters, the crosses the transistor channel (the channel bench at 100 nA and 1 uA, and the model bench's channel at 1 uA). The lower panel shows the deviation from the least-squares straight line. The plot is drawn by doc/plots/plot_datasheet.py from the model bench and `make linearity`.

| Figure | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Model against transistors at 1 uA | within 3 % | -0.19 % | -0.18 % | -0.16 % | model bench (model and extracted core) |
| Deviation from a straight line, 10 nA to 2 uA, ten currents | 1 % FS or less | 0.169 % | 0.179 % | 0.180 % | model bench (model) |
| Deviation from a straight line, 200 currents | 1 % FS or less | 0.190 % | 0.200 % | 0.201 % | `make linearity` (model) |
| Reset frequency at 2 uA | | 325.8 kHz | 296.1 kHz | 361.2 kHz | `make linearity` (model) |

The model's parameters at each corner, as the model bench extracted them:

| Parameter | typ | slow_cold | fast_hot |
|---|---|---|---|
| Copy gain error | -0.0021 % | -0.0027 % | -0.0049 % |
| Copy offset | 0.31 pA | -1.41 pA | 11.46 pA |
| Leakage drawn from INT at VRST, and its slope with VRST - INT | -3.1 pA, -51 pA/V | 3.0 pA, -19 pA/V | -104 pA, -406 pA/V |
| Falling trip level | 650.22 mV | 650.04 mV | 650.42 mV |
| Hysteresis | 10.5 mV | 9.2 mV | 12.1 mV |
| Dead time, trip to switch opening | 35.2 ns | 40.8 ns | 33.6 ns |
| PULSE width | 18.1 ns | 21.5 ns | 17.5 ns |
| C_int with the core's output and wire | 20.24 pF | 22.25 pF | 18.25 pF |
| Restart level | -0.057 mV | -0.016 mV | -0.117 mV |

The dead time here runs from the moment INT crosses the comparator's static trip level, so it holds the comparator's delay. The restart level is taken against the VRST pin in the block run, while the channel's row takes it against the 0.95 V source. The full sweep is recorded in doc/linearity.md.

## Counter

The counter (rtl/kimro_counter.sv) synchronises PULSE to CLK through a toggle flop and three flops, so a reset is counted two to three CLK cycles after it happens, and two resets within one CLK cycle count as none. Resets come at most every 2.8 us (2 uA at fast_hot), so this never happens in use. RST_N clears every flop at once, and the CLK domain leaves reset on the second CLK edge after RST_N rises.

| Check | Limit | Result | Run |
|---|---|---|---|
| Counter bench failures against the model's pulses, every WIN | 0 | 0 over 18 windows | counter bench, RTL and model in Icarus |
| Unknown outputs after reset, RST_N low at time zero with CLK stopped | 0 | 0 over 1400 checks | counter bench, RTL in Icarus |
| Setup slack, slow Liberty corner, 5 % derate | 0 ns or more | 398.99 ns | flow bench, routed by the stock ORFS flow |
| Setup slack, fast Liberty corner, 5 % derate | 0 ns or more | 399.58 ns | flow bench |
| Hold slack, slow Liberty corner, 5 % derate | 0 ns or more | 0.273 ns | flow bench |
| Hold slack, fast Liberty corner, 5 % derate | 0 ns or more | 0.115 ns | flow bench |
| Violations after detailed routing | 0 | 0 | flow bench |

The counter bench and the flow bench were run with `signoff sim signoff/kimro.toml counter` and `signoff sim signoff/kimro.toml flow`. The counter bench checks the count against a cycle-by-cycle prediction with the synchroniser's latency, measures every window's length in CLK cycles and sends pulses in the first and last cycle of each window. A counter whose windows are one cycle short gives 43 failures in it.

## Layout

The mirror core (both branches, both amplifiers, the edge detectors, the bias block and the amplifier reference) is drawn in 351 by 247 um by a klayout.db script with the kit's PCells. It passes the kit's DRC deck and LVS, and every row that lists the core is simulated on its extraction by Magic. The specification's own measurement of two of the kit's rules (layout/rules.py, `make rules`, on the drawn layout) finds every part of N+ Activ outside NWell within 16.87 um of a substrate tie (LU.b, at most 20 um) and no space under the wide-line rules on Metal1 to Metal5. The long NMOS strips under the tallest channel carry substrate ties on their top for LU.b. The integrator, comparator, one-shot and counter are not drawn, and their rows come from their schematics (the counter's from its routed layout).

![Drawn core](plots/core_layout.png)

M1 and M2 are a common-centroid array of eight units with a dummy at each end of each row, and M1C and M2C, the amplifiers' input pairs and the Ib sources are interdigitated or mirrored pairs. The capacitors sit in a row above the transistors with nothing beneath them. The picture is drawn from the layout by layout/plot_core.py (`make layout-plot`).

## Open items

These figures are not met yet, and each is listed in signoff/pending with its reason. The design notes (doc/notes.md) record the attempts made on each.

- The restart level at fast_hot is -0.109 mV against +/-0.1 mV. The reset switch's kick is cancelled by a PMOS dummy that tracks it over process and supply, but the 100 nA and 1 uA resets differ by about 0.1 mV and the five corners and crossings span 0.20 mV of the 0.2 mV window. Its effect on the rate is 0.03 % of the 0.3 V swing, and it cancels in the ratio of two light levels.
- The edge detectors do not hold a dead zone of six sigma over mismatch. Over the 40 fixed samples at the three corners and both supply ends, the margin between the rest point of IN and the onset of each pull has a sigma of 2.8 to 4.5 mV against a mean of 2.8 to 8.7 mV, and 12 of the 240 samples carry more than 1 % of the full pull current at rest, at most 2.4 % (rows detector_margin_up, detector_margin_down and detector_rest_pull, detector bench, extracted).
- A pull that is partly on at rest adds a second path to the input loop. Over the same 40 samples at 1.08 V with INT at 0.65 V, the input loop at 2 uA keeps 45 deg or more in 94 of 120 samples and falls to -19.0 deg at typ, -6.4 deg at slow_cold and 16.7 deg at fast_hot, each in sample 33 (row mismatch_pm_input_2u, loop bench, extracted). The input loop at 10 nA and the output loop keep 48.2 and 67.1 deg in every sample. With either detector's onset moved six sigma toward IN's rest (corner bench), the core oscillates at 2 uA (rows corner_pm_input and corner_ring).

Runs at the crossings of the ranges are recorded in doc/crossings.md. The reset switch leaks at most 0.463 nA into INT at ff, 70 C and 1.08 V (budget 0.5 nA), and the channel runs there at 10 nA and 0 nA.
