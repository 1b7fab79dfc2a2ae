# Kimro photocurrent input channel

Kimro turns the photocurrent of a pulse oximeter's photodiode into a count. It holds the photodiode node still, copies 10 nA to 2 uA of photocurrent into a 20 pF MIM integrator within 0.5 % without trimming, and resets the integrator each time it ramps from the reset level VRST down to the threshold VTH. A gated counter counts the resets in a window timed by a 2 MHz clock, so the count is proportional to the charge that the photodiode delivered in the window. The channel is built in IHP SG13G2 on sg13_lv devices for a supply of 1.08 to 1.32 V and 0 to 70 C.

The copy is made by an amplified low-voltage cascode mirror after "An Accurate, Wide Dynamic Range Current Mirror Structure" (Section II, Fig. 2 to 4). Amplifier A1 drives the mirror gates from the photodiode node through a follower, so the node moves only a few millivolts over the whole current range. Amplifier A2 drives the output device M3 so that both cascode drains sit at the same voltage, which makes the copy independent of the integrator's voltage. Both amplifiers are adaptively biased folded-cascode stages with a cut-off MOS as their large resistor and a MIM battery capacitor (Fig. 3 of the same paper). Two edge detectors wake only when the photodiode node leaves its reference by about 15 mV, and they carry the mirror through the edges of an LED pulse.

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

## Operation

You feed IREF with 1 uA, VTH with 0.65 V from a source that needs to deliver no DC current, and VRST with 0.95 V from a low-impedance source. Each reset draws about 6 pC from VRST within 15 to 30 ns, so VRST must be decoupled at the pin (the benches use 100 nF behind 1 Ohm and 1 nH). The photodiode connects between VDD and IN.

After the supply and IREF have settled, hold RST_N low for at least 50 us. RST_N low closes the reset switch, so INT starts at VRST, and it closes the start-up switches of both amplifiers. When RST_N rises the channel ramps, and the counter leaves reset on the second CLK edge. The first window after RST_N rises is not used, because the amplifiers' quasi-floating nodes are still settling and the first periods after a supply ramp can be several percent fast.

The copy discharges INT from VRST down to the falling trip level of the comparator, which is VTH within a few millivolts. The comparator sets a latch that closes the reset switch and raises PULSE, and the latch clears itself after its one-shot delay. The reset frequency is

    f = I / (C_int (VRST - V_trip) + I t_dead)

where t_dead is the time from the trip to the opening of the switch. With the nominal 20 pF and 0.3 V this is 166.7 kHz per microampere less the dead time's share, 0.5 % at 1 uA. The counter counts PULSE over a window of 2^(8+4 WIN) CLK cycles, raises VALID at the end of the first window, and holds COUNT until the next window ends. A window holds 21 resets at 1 uA with WIN = 0 and about 87 000 with WIN = 3.

You select WIN before a window starts. A change in the middle of a window takes effect at the start of the next one.

## Characteristics

RESULTS_TABLE

## Copy error

COPY_SECTION

## Pulsed light

PULSE_SECTION

## Transfer and linearity

TRANSFER_SECTION

## Counter

COUNTER_SECTION

## Layout

LAYOUT_SECTION

## Open items

OPEN_SECTION
