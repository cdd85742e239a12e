# Two-tone on the extracted core

The two-tone bench was run on transistors without mismatch at tt (1.5 V, 27 C) and fast_hot (ff, 1.57 V, 85 C). The mixer core is the drawn core from our merged extraction, and rf_input, lo_input, cmfb_amp and bias_gen are schematics. Each tone is -25 dBm of available power from the 100 Ohm differential source, at LO + 15 MHz and LO + 20 MHz with the LO at 2.14 GHz, and the attenuation pins are at maximum gain (111). Every figure is taken from 50 to 250 ns of the transient. slow_cold was run once afterwards with `make twotone-extracted-slow_cold` (127 s), and no mismatch seed was run here ("Two-tone over the 20 seeds" holds the seed run).

The command was `make -j2 twotone-extracted`, which runs `signoff sim benches/records.toml twotone --corner CORNER --out build/records/twotone-extracted-CORNER` for both corners side by side and logs each corner's figures and wall time in build/records/twotone-extracted-CORNER.log. Each run used one ngspice thread.

## Results

| Corner | IIP3 | Model IIP3 | IIP2 | Gain | 5 MHz common mode | Lowest output | Highest quad VBC | Smallest quad emitter current | Source |
|---|---|---|---|---|---|---|---|---|---|
| tt | -2.71 dBm | -3.28 dBm | +44.70 dBm | 13.36 dB | 8.37 mV | 0.730 V | 0.495 V | 129 uA (en side, ep 143 uA) | extracted core, `make twotone-extracted` |
| fast_hot | -3.67 dBm | -3.97 dBm | +41.97 dBm | 13.09 dB | 7.23 mV | 0.779 V | 0.381 V | 237 uA (en side, ep 266 uA) | extracted core, `make twotone-extracted` |
| slow_cold | -1.23 dBm | -0.81 dBm | +45.59 dBm | 13.35 dB | 10.46 mV | 0.673 V | 0.601 V | 78 uA (en side, ep 88 uA) | extracted core, `make twotone-extracted-slow_cold` |

| Corner | Wall time |
|---|---|
| tt | 118 s |
| fast_hot | 122 s |

Both runs together took 123 s. The model's IIP3 comes from `signoff sim signoff/viomix.toml model --corner CORNER` on the same extracted core (model, fitted at that corner), run once at each corner.

The figures are those that the bench prints:

- IIP3 takes the larger of the two IM3 products, and IIP2 the 5 MHz differential product, both against the geometric mean of the two output tones (iip3_dbm, iip2_dbm).
- Gain is the output tones over the tones at the chip input (gain_db). It lies 0.68 dB below the 14.04 dB of the conversion bench at tt, mostly because the tones sit at 15 and 20 MHz instead of 10 MHz. A single pole at 37.5 MHz would take about 0.6 dB more there (an estimate, not a run).
- The 5 MHz common mode is the product in (ifp + ifn) / 2 (im2_cm_uv). It is 110 times the differential product at tt (76 uV) and 72 times at fast_hot (101 uV).
- The lowest output is the lower of ifp and ifn at any sample (output_min_v).
- The highest quad VBC is the largest base-collector voltage of Q1 to Q4 at any sample (quad_vbc_max_v). It is positive at both corners, so the collector junction of the conducting device is forward-biased. At both corners it is highest for Q4 (lobn over ifp), at an LO peak and within 6 mV of the lowest output.
- The smallest quad emitter current is the lowest total that the quad devices of one side (on xcore.ep or on xcore.en) carry at any sample (quad_ie_ep_min_ua, quad_ie_en_min_ua and the lower of the two, quad_ie_min_ua).

## Quad emitter current

Each side carries a mean of 1.06 mA at tt and 1.30 mA at fast_hot. Its lowest sample falls where the LO crosses zero, within 55 mV of zero differential LO in all four cases. At fast_hot the lowest current is almost twice that at tt.

The plan keeps at least 0.3 mA in each side of the quad at the two-tone peak. That floor is missed: the lowest samples are 129 uA at tt and 78 uA at slow_cold. They fall at the LO crossings, where the emitter nodes dip and their capacitance takes part of the gm current, and not at the RF envelope peak that the floor was set for. The miss is listed in signoff/pending.

The quad devices are npn13g2 instances of our merged extraction (x406 to x421), each holding the kit's VBIC device qnpn13g2. The bench saves the emitter current of each through its internal name, for example `@q.xdut.xcore.x418.qnpn13g2[ie]`. ngspice counts it into the emitter and builds it from the intrinsic base-emitter currents and the transport current, with their charge currents. It leaves out only the charge of the outer base-emitter overlap, about 0.2 fF a device.

| Position | Base | Collector | Emitter | Devices |
|---|---|---|---|---|
| Q1 | lobp | ifp | ep | x418 to x421 |
| Q2 | lobn | ifn | ep | x406 to x409 |
| Q3 | lobp | ifn | en | x410 to x413 |
| Q4 | lobn | ifp | en | x414 to x417 |

viomix.twotone reads the quad from the run's own netlist (run.sp), as the npn13g2 devices whose emitter is on xdut.xcore.ep or xdut.xcore.en, and it fails when a quad device has no current column or a current column belongs to no quad device. Each side is summed by the emitter nets of the netlist, not by name, so a redrawn core that renumbers the quad devices fails the bench instead of mixing up the sides, until the names in benches/twotone.sp are updated.

We tested the reading on a 4 ns run at tt against 0 V sources in series with the emitters of each side, in a scratch copy of the extracted netlist that was run with ngspice directly, because signoff does not accept a netlist that is not an extraction of the cell. The two readings had the same mean (1113.9 uA on ep), differed by at most 11 uA and by 3 uA rms, and gave lowest values of 194.5 and 200.4 uA on ep.

## Run notes

The logs hold two kinds of simulator message from the first operating-point iterations, before gmin stepping starts. Every tt run, the 20 seeds included, prints the VBIC notice that its temperature limiting function received NaN, once. The fast_hot run and 8 of the 20 seeds warn that the voltage across rppd resistors throughout the circuit exceeds the model's vmax. The operating point then converges and the transient runs to 250 ns. Neither message has been looked into further.
