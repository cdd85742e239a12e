# Two-tone on the extracted core

The two-tone bench was run on transistors without mismatch at tt (1.5 V, 27 C), slow_cold (ss, 1.43 V, -20 C), fast_hot (ff, 1.57 V, 85 C) and the crossings fast_hot_low (ff, 1.43 V, 85 C) and slow_cold_high (ss, 1.57 V, -20 C). Every leaf is drawn and simulated from its merged extraction: the mirrored core, rf_input, lo_input, cmfb_amp and bias_gen, the latter as it was before its IBIAS loss devices (ff6d42e); these runs were not repeated since. The wiring between the leaves is in none of these runs, because the records configuration lists the leaves (a listed parent would hide its children's layout), so the macro's wiring enters only the rows of signoff/viomix_top.toml. Each tone is -25 dBm of available power from the 100 Ohm differential source, at LO + 15 MHz and LO + 20 MHz with the LO at 2.14 GHz, and the attenuation pins are at maximum gain (111). Every figure is taken from 50 to 250 ns of the transient, and no mismatch seed was run here ("Two-tone over the 20 seeds" holds the seed runs).

The command was `make -j5 twotone-extracted`. At each corner it runs `signoff sim benches/records.toml twotone --corner CORNER` (benches/crossing_records.toml at the crossings) once as specified and once with both RF tones inverted (`--at rfsign=-1`), then viomix.polarity splits the two 5 MHz phasors into their even part (the mean) and odd part (half the difference). Each run used one ngspice thread and took 246 to 414 s of wall time, with the five corners side by side and a signoff run beside them. The whole target took 745 s.

## Results

| Corner | IIP3 | IIP2, worse polarity | Even part | Odd part | Gain | 5 MHz common mode | Lowest output | Highest quad VBC | Smallest quad emitter current |
|---|---|---|---|---|---|---|---|---|---|
| tt | +1.15 dBm | +50.75 dBm | 3.4 uV | 33.5 uV | 12.62 dB | 7.99 mV | 0.698 V | 0.508 V | 129 uA |
| slow_cold | +1.64 dBm | +48.33 dBm | 0.9 uV | 45.0 uV | 12.48 dB | 10.95 mV | 0.666 V | 0.579 V | 69 uA |
| fast_hot | +0.34 dBm | +52.51 dBm | 3.5 uV | 26.1 uV | 12.50 dB | 6.11 mV | 0.718 V | 0.438 V | 261 uA |
| fast_hot_low | -0.95 dBm | +48.83 dBm | 3.1 uV | 41.2 uV | 12.40 dB | 7.86 mV | 0.619 V | 0.536 V | 263 uA |
| slow_cold_high | +2.46 dBm | +49.80 dBm | 1.2 uV | 38.1 uV | 12.51 dB | 8.31 mV | 0.767 V | 0.478 V | 68 uA |

With the other leaves drawn, IIP3 rises by 0.16 to 0.26 dB against the core drawn alone (table below). IIP2 moves by -0.65 to +0.33 dB, the odd part by -1.3 to +2.6 uV, the lowest output falls by 3 to 6 mV and gain by at most 0.03 dB.

The same bench with only the core drawn and rf_input, lo_input, cmfb_amp and bias_gen as schematics gave:

| Corner | IIP3 | IIP2, worse polarity | Even part | Odd part | Gain | 5 MHz common mode | Lowest output | Highest quad VBC | Smallest quad emitter current |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.98 dBm | +50.42 dBm | 3.4 uV | 34.8 uV | 12.64 dB | 7.94 mV | 0.703 V | 0.504 V | 126 uA |
| slow_cold | +1.38 dBm | +48.85 dBm | 0.5 uV | 42.5 uV | 12.50 dB | 10.66 mV | 0.671 V | 0.574 V | 67 uA |
| fast_hot | +0.18 dBm | +52.28 dBm | 3.5 uV | 26.8 uV | 12.52 dB | 6.13 mV | 0.723 V | 0.434 V | 256 uA |
| fast_hot_low | -1.18 dBm | +48.65 dBm | 3.0 uV | 42.1 uV | 12.42 dB | 7.80 mV | 0.625 V | 0.531 V | 259 uA |
| slow_cold_high | +2.26 dBm | +50.45 dBm | 0.9 uV | 35.5 uV | 12.54 dB | 8.29 mV | 0.770 V | 0.475 V | 66 uA |

IIP3 meets the 0 dBm goal at every corner but fast_hot_low (-0.95 dBm with every leaf drawn), where the window keeps 68 mV of margin in all ("Output window"), so the miss is listed in signoff/pending. The even part, 91 uV on the first drawn core, stays below the 5 uV aim at every corner. The odd part, 85 uV on the first core, is halved by the wider window but stays above the 10 uV aim, and it is listed too. Both polarities give the same IIP3 within 0.01 dB, the same lowest output within 0.3 mV and the same quad figures within 1%, so the table gives the bench polarity's.

The figures are those that the bench prints:

- IIP3 takes the larger of the two IM3 products, and IIP2 the 5 MHz differential product, both against the geometric mean of the two output tones (iip3_dbm, iip2_dbm).
- Gain is the output tones over the tones at the chip input (gain_db). It lies about 0.5 dB below the conversion bench, mostly because the tones sit at 15 and 20 MHz instead of 10 MHz.
- The 5 MHz common mode is the product in (ifp + ifn) / 2 (im2_cm_uv).
- The lowest output is the lower of ifp and ifn at any sample (output_min_v).
- The highest quad VBC is the largest base-collector voltage of Q1 to Q4 at any sample (quad_vbc_max_v).
- The smallest quad emitter current is the lowest total that the quad devices of one side (on xcore.ep or on xcore.en) carry at any sample (quad_ie_min_ua).

The first drawn core gave IIP3 of -2.71, -1.23 and -3.67 dBm at tt, slow_cold and fast_hot, an even part of 91 uV and an odd part of 85 uV at tt (same bench, at both polarities).

## Quad emitter current

On the first drawn core each side carried a mean of 1.06 mA at tt and 1.30 mA at fast_hot. Its lowest sample falls where the LO crosses zero, within 55 mV of zero differential LO in all four cases. At fast_hot the lowest current is almost twice that at tt.

The plan keeps at least 0.3 mA in each side of the quad at the two-tone peak. That floor is missed: with every leaf drawn the lowest samples are 129 uA at tt, 69 uA at slow_cold and 68 uA at slow_cold_high (126, 67 and 66 uA with the core drawn alone, 129 and 78 uA on the first core). They fall at the LO crossings, where the emitter nodes dip and their capacitance takes part of the gm current, and not at the RF envelope peak that the floor was set for. The miss is listed in signoff/pending.

The quad devices are npn13g2 instances of our merged extraction (x406 to x421), each holding the kit's VBIC device qnpn13g2. The bench saves the emitter current of each through its internal name, for example `@q.xdut.xcore.x418.qnpn13g2[ie]`. ngspice counts it into the emitter and builds it from the intrinsic base-emitter currents and the transport current, with their charge currents. It leaves out only the charge of the outer base-emitter overlap, about 0.2 fF a device.

| Position | Base | Collector | Emitter | Devices |
|---|---|---|---|---|
| Q1 | lobp | ifp | ep | x414 to x417 |
| Q2 | lobn | ifn | ep | x418 to x421 |
| Q3 | lobp | ifn | en | x406 to x409 |
| Q4 | lobn | ifp | en | x410 to x413 |

viomix.twotone reads the quad from the run's own netlist (run.sp), as the npn13g2 devices whose emitter is on xdut.xcore.ep or xdut.xcore.en, and it fails when a quad device has no current column or a current column belongs to no quad device. Each side is summed by the emitter nets of the netlist, not by name, so a redrawn core that renumbers the quad devices fails the bench instead of mixing up the sides, until the names in benches/twotone.sp are updated.

We tested the reading on a 4 ns run at tt against 0 V sources in series with the emitters of each side, in a scratch copy of the extracted netlist that was run with ngspice directly, because signoff does not accept a netlist that is not an extraction of the cell. The two readings had the same mean (1113.9 uA on ep), differed by at most 11 uA and by 3 uA rms, and gave lowest values of 194.5 and 200.4 uA on ep.

## Run notes

The logs hold two kinds of simulator message from the first operating-point iterations, before gmin stepping starts. Every tt run, the 20 seeds included, prints the VBIC notice that its temperature limiting function received NaN, once. The fast_hot run and 8 of the 20 seeds warn that the voltage across rppd resistors throughout the circuit exceeds the model's vmax. The operating point then converges and the transient runs to 250 ns. Neither message has been looked into further.
