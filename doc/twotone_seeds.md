# Two-tone over the 20 seeds

These are transistor two-tone runs at tt (1.5 V, 27 C), -25 dBm per tone at LO + 15 and LO + 20 MHz, maximum gain, seeds 1 to 20 of the iip2 row. IIP2 takes the 5 MHz differential output against the geometric mean of the two tones, and IIP3 takes the larger IM3 product. Input power is the available power from the 100 Ohm differential source. The 5 MHz bin also holds the circuit's own fifth-order product 3f1 - 2f2 (about 70 to 90 uV at tt, see the design notes), which adds to the mismatch terms as a fixed vector.

## Every leaf drawn, every gain code

This is the latest record, made before bias_gen gained its IBIAS loss devices (ff6d42e), which changed every seed's mismatch draws; it was not rerun. Every leaf is drawn and simulated from its merged extraction (the mirrored core, rf_input, lo_input, cmfb_amp and bias_gen), without the wiring between the leaves, which only signoff/viomix_top.toml simulates. `make twotone-seeds JOBS=6` ran the 20 seeds of the iip2 row at tt, as specified and with both RF tones inverted, one ngspice thread a run, and took 2,005 s. At the lower codes `make twotone-seeds-CODE-minus JOBS=8` ran the tones inverted only, the polarity that gave the worse nominal IIP2 at each lower code on the core drawn alone (below); the nominal runs at both polarities were not repeated with every leaf drawn. They took 1,010, 1,001 and 870 s at 011, 001 and 000. With one polarity a code, the 5 MHz bin at the lower codes is not split into its even and odd parts; the 5 MHz rms below is the whole bin. The even and odd parts at each code without mismatch stand in "IIP2 paths" in the design notes (`make iip2-paths`, mirrored core drawn alone, before the window change), and were not rerun with every leaf drawn.

| Code | Worst IIP2 | 5 MHz rms | Worst IIP3 | Lowest output | Smallest quad emitter current | Highest quad VBC |
|---|---|---|---|---|---|---|
| 111, worse polarity | +37.66 dBm (seed 11) | 88.6 uV | +0.26 dBm | 0.635 V | | |
| 111, as specified | +38.95 dBm (seed 11) | 79.7 uV | +0.26 dBm | 0.635 V | 99.5 uA | 0.572 V |
| 111, inverted | +37.66 dBm (seed 11) | 81.7 uV | +0.26 dBm | 0.639 V | 98.7 uA | 0.568 V |
| 011, inverted | +38.24 dBm (seed 11) | 53.1 uV | +5.11 dBm | 0.715 V | 98.5 uA | 0.493 V |
| 001, inverted | +38.34 dBm (seed 11) | 34.7 uV | +7.34 dBm | 0.767 V | 98.4 uA | 0.441 V |
| 000, inverted | +38.31 dBm (seed 11) | 22.3 uV | +7.35 dBm | 0.801 V | 98.3 uA | 0.408 V |

The +35 dBm floor holds at maximum gain with 2.66 dB of margin, and the +45 dBm goal is missed by 7.3 dB, so it stays listed in signoff/pending. The worst seeds carry an even part of 98 to 143 uV, and the odd part is 23 to 45 uV at every seed. Against the core drawn alone (below) the worst seed moves from +37.46 to +37.66 dBm, and the seeds keep their order. The +35 dBm floor holds at every code, with 3.2 to 3.3 dB of margin below maximum gain, where seed 11 is the worst at every code; against the core drawn alone each lower code moved up by 0.10 to 0.12 dB.

| Seed | iip2_plus_dbm | iip2_minus_dbm | iip2_dbm | even_uv | odd_uv | iip3_dbm | output_min_v |
|---|---|---|---|---|---|---|---|
| 1 | 50.55 | 48.70 | 48.70 | 14.31 | 36.43 | 1.01 | 0.724 |
| 2 | 43.40 | 45.55 | 43.40 | 66.41 | 31.61 | 0.79 | 0.692 |
| 3 | 39.79 | 39.45 | 39.45 | 127.76 | 23.06 | 1.88 | 0.635 |
| 4 | 50.65 | 49.23 | 49.23 | 3.19 | 37.76 | 0.84 | 0.724 |
| 5 | 48.13 | 47.15 | 47.15 | 34.14 | 36.62 | 0.94 | 0.700 |
| 6 | 44.60 | 48.15 | 44.60 | 50.92 | 31.78 | 1.20 | 0.695 |
| 7 | 40.14 | 42.28 | 40.14 | 98.21 | 36.45 | 0.90 | 0.714 |
| 8 | 53.98 | 49.34 | 49.34 | 15.35 | 30.31 | 1.14 | 0.681 |
| 9 | 42.77 | 44.72 | 42.77 | 75.16 | 27.54 | 1.38 | 0.674 |
| 10 | 48.93 | 45.21 | 45.21 | 39.69 | 38.18 | 0.87 | 0.713 |
| 11 | 38.95 | 37.66 | 37.66 | 142.73 | 35.56 | 1.04 | 0.705 |
| 12 | 50.73 | 48.72 | 48.72 | 12.25 | 36.90 | 0.91 | 0.729 |
| 13 | 40.35 | 38.80 | 38.80 | 125.34 | 34.45 | 0.88 | 0.687 |
| 14 | 40.39 | 42.76 | 40.39 | 93.85 | 36.09 | 1.03 | 0.715 |
| 15 | 48.42 | 45.94 | 45.94 | 47.24 | 27.89 | 1.35 | 0.667 |
| 16 | 45.14 | 42.43 | 42.43 | 66.74 | 41.71 | 0.62 | 0.726 |
| 17 | 44.44 | 49.24 | 44.44 | 43.07 | 37.34 | 0.76 | 0.726 |
| 18 | 48.68 | 52.17 | 48.68 | 10.87 | 36.07 | 0.91 | 0.703 |
| 19 | 47.87 | 48.60 | 47.87 | 4.18 | 44.72 | 0.26 | 0.758 |
| 20 | 42.01 | 40.09 | 40.09 | 98.80 | 38.30 | 0.64 | 0.726 |

### Lower codes at the inverted polarity, every leaf drawn, IIP2 per seed (dBm)

| Seed | 011 | 001 | 000 |
|---|---|---|---|
| 1 | 52.34 | 51.35 | 51.57 |
| 2 | 43.09 | 43.25 | 43.44 |
| 3 | 39.61 | 39.53 | 39.50 |
| 4 | 53.39 | 55.39 | 56.82 |
| 5 | 52.37 | 49.95 | 49.76 |
| 6 | 44.15 | 43.98 | 43.60 |
| 7 | 39.68 | 39.46 | 39.49 |
| 8 | 45.70 | 45.23 | 45.02 |
| 9 | 43.72 | 43.36 | 43.27 |
| 10 | 47.46 | 48.55 | 48.94 |
| 11 | 38.24 | 38.34 | 38.31 |
| 12 | 53.28 | 54.59 | 55.58 |
| 13 | 41.77 | 41.79 | 41.98 |
| 14 | 40.54 | 40.21 | 40.25 |
| 15 | 50.50 | 51.89 | 52.03 |
| 16 | 47.27 | 49.41 | 49.56 |
| 17 | 41.53 | 40.72 | 40.53 |
| 18 | 52.35 | 52.37 | 52.73 |
| 19 | 54.00 | 57.26 | 59.03 |
| 20 | 41.52 | 41.92 | 42.21 |

## Mirrored core drawn alone, both RF polarities and every gain code

The mixer core is the mirrored core from our merged extraction with the window sizes of "Output window" in the design notes, and rf_input, lo_input, cmfb_amp and bias_gen are schematics. Every run holds the 20 seeds of the iip2 row at tt, one ngspice thread a run, three runs at a time.

At maximum gain `make twotone-seeds JOBS=3` runs the seeds as specified and with both RF tones inverted (`make twotone-seeds-111-plus` and `-111-minus`), and viomix.twotone_seeds takes each seed's even and odd parts and its IIP2 at the worse polarity. At the lower codes the nominal runs at both polarities gave the worse IIP2 with the tones inverted (+53.69, +55.65 and +58.30 dBm at 011, 001 and 000, against +54.39, +57.13 and +61.16 dBm), so `make twotone-seeds-CODE-minus JOBS=3` ran that polarity only.

| Code | Worst IIP2 | 5 MHz rms | Worst IIP3 | Lowest output | Smallest quad emitter current | Highest quad VBC |
|---|---|---|---|---|---|---|
| 111, worse polarity | +37.46 dBm (seed 11) | 89.9 uV (plus) | +0.50 dBm | 0.661 V | 88.5 uA | 0.546 V |
| 111, as specified | +38.90 dBm (seed 11) | 89.9 uV | +0.58 dBm | 0.663 V | 88.5 uA | 0.544 V |
| 011, inverted | +38.14 dBm (seed 11) | 53.3 uV | +5.13 dBm | 0.738 V | 89.4 uA | 0.469 V |
| 001, inverted | +38.23 dBm (seed 11) | 34.7 uV | +7.47 dBm | 0.790 V | 89.3 uA | 0.417 V |
| 000, inverted | +38.19 dBm (seed 11) | 22.2 uV | +8.08 dBm | 0.824 V | 89.2 uA | 0.383 V |

The +35 dBm floor now holds at every code, and the +45 dBm goal at maximum gain is missed by 7.5 dB, so it stays listed in signoff/pending. At maximum gain the worst seeds carry an even part of 100 to 144 uV against 3.4 uV without mismatch, and the odd part is 25 to 41 uV at every seed, so mismatch sets the figure. Below maximum gain the 5 MHz rms falls in step with the output tone (about 385 uV per volt of tone at 011, 001 and 000, and 418 at 111), and the same seeds are worst at every code (11, 7, 3 and 13), so the mismatch part scales with the transimpedance there.

### Maximum gain, per seed

| Seed | iip2_plus_dbm | iip2_minus_dbm | iip2_dbm | even_uv | odd_uv | iip3_dbm | output_min_v |
|---|---|---|---|---|---|---|---|
| 1 | 53.41 | 50.73 | 50.73 | 17.02 | 26.48 | 1.32 | 0.665 |
| 2 | 42.79 | 44.75 | 42.79 | 73.64 | 31.02 | 1.05 | 0.689 |
| 3 | 41.20 | 39.02 | 39.02 | 118.99 | 32.60 | 0.61 | 0.688 |
| 4 | 50.92 | 49.52 | 49.52 | 3.38 | 36.82 | 1.09 | 0.713 |
| 5 | 46.66 | 44.43 | 44.43 | 47.56 | 41.39 | 0.50 | 0.737 |
| 6 | 44.92 | 49.46 | 44.92 | 46.10 | 32.78 | 0.96 | 0.695 |
| 7 | 39.88 | 41.64 | 39.88 | 107.23 | 32.88 | 1.01 | 0.692 |
| 8 | 51.03 | 47.69 | 47.69 | 8.07 | 41.29 | 0.59 | 0.717 |
| 9 | 42.73 | 46.15 | 42.73 | 64.99 | 35.97 | 0.90 | 0.712 |
| 10 | 49.07 | 45.24 | 45.24 | 39.65 | 38.00 | 0.89 | 0.713 |
| 11 | 38.90 | 37.46 | 37.46 | 144.02 | 37.02 | 0.95 | 0.711 |
| 12 | 50.39 | 48.94 | 48.94 | 7.55 | 37.19 | 0.75 | 0.752 |
| 13 | 40.50 | 39.03 | 39.03 | 122.52 | 32.23 | 0.97 | 0.685 |
| 14 | 40.54 | 42.95 | 40.54 | 91.51 | 36.28 | 1.00 | 0.721 |
| 15 | 47.22 | 43.91 | 43.91 | 52.16 | 39.37 | 0.57 | 0.720 |
| 16 | 45.03 | 43.44 | 43.44 | 66.20 | 34.68 | 1.11 | 0.701 |
| 17 | 44.55 | 47.69 | 44.55 | 55.39 | 27.84 | 1.25 | 0.676 |
| 18 | 50.51 | 55.33 | 50.51 | 16.09 | 25.39 | 1.38 | 0.661 |
| 19 | 49.22 | 51.49 | 49.22 | 6.13 | 36.89 | 1.06 | 0.700 |
| 20 | 41.90 | 40.11 | 40.11 | 100.37 | 35.80 | 0.96 | 0.716 |

### Lower codes at the inverted polarity, IIP2 per seed (dBm)

| Seed | 011 | 001 | 000 |
|---|---|---|---|
| 1 | 54.68 | 52.76 | 53.30 |
| 2 | 42.92 | 43.25 | 43.61 |
| 3 | 39.62 | 39.58 | 39.55 |
| 4 | 53.23 | 55.38 | 57.71 |
| 5 | 54.12 | 51.74 | 51.66 |
| 6 | 44.51 | 44.23 | 43.88 |
| 7 | 39.33 | 39.19 | 39.31 |
| 8 | 45.36 | 44.79 | 44.58 |
| 9 | 44.68 | 44.44 | 44.43 |
| 10 | 47.63 | 48.77 | 49.18 |
| 11 | 38.14 | 38.23 | 38.19 |
| 12 | 53.73 | 56.07 | 58.24 |
| 13 | 41.86 | 41.75 | 41.83 |
| 14 | 40.75 | 40.47 | 40.55 |
| 15 | 49.46 | 51.30 | 51.93 |
| 16 | 48.04 | 50.47 | 50.34 |
| 17 | 41.16 | 40.45 | 40.32 |
| 18 | 52.82 | 52.33 | 52.40 |
| 19 | 53.99 | 56.01 | 57.65 |
| 20 | 41.38 | 41.77 | 42.00 |

## Extracted core, first drawing, after the bias_gen heating fix

This record is of the first drawn core, before the mirrored drawing. The mixer core is the drawn core from our merged extraction, and rf_input, lo_input, cmfb_amp and bias_gen (Q1 and the PTAT units at Nx=2) are schematics. The command was `make twotone-seeds JOBS=3`, that is `signoff sim benches/records.toml twotone --corner tt --samples 20 -j 3 --out build/records/twotone`, then `python3 -m viomix.twotone_seeds build/records/twotone/spec/twotone --samples 20 --start 50n --stop 250n --deck run.sp`. The 20 runs took 951 s of wall time, three at a time with one ngspice thread each. The seeds draw in netlist order, so seed N of this run is not seed N of the schematic runs below.

| Run | Worst IIP2 | Worst IM2 | IM2 rms | Worst IIP3 | Lowest output | Smallest quad emitter current | Highest quad VBC |
|---|---|---|---|---|---|---|---|
| whole, extracted core | +35.97 dBm (seed 5) | 208 uV (seed 13) | 121 uV | -3.22 dBm (seed 15) | 0.681 V (seed 18) | 91.6 uA (seed 12) | 0.544 V (seed 18) |
| nominal, extracted core (`make twotone-extracted`) | +44.70 dBm | 76 uV | | -2.71 dBm | 0.730 V | 128.6 uA | 0.495 V |

Every seed meets +35 dBm, and 3 of the 20 reach the +45 dBm goal. Taking the 76 uV nominal product out of the IM2 rms leaves about 94 uV rms of mismatch, against 84 uV in the schematic run below. The split runs by mismatch group have not been repeated on the extracted core.

The quad figures are defined as in "Two-tone on the extracted core". The smallest emitter current is the lowest total that the quad devices on one side (xcore.ep or xcore.en) carry at any sample from 50 to 250 ns, and the highest VBC is the largest base-collector voltage of Q1 to Q4 over the same window. The seed with the lowest output (18) also has the highest VBC, and the seed with the highest lowest output (12) has the smallest emitter current and the lowest VBC.

| Seed | IIP2 (dBm) | IIP3 (dBm) | IM2 (uV) | Lowest output (V) | Smallest quad emitter current (uA) | Highest quad VBC (V) |
|---|---|---|---|---|---|---|
| 1 | 39.77 | -2.24 | 138.53 | 0.699 | 138.0 | 0.520 |
| 2 | 48.89 | -2.53 | 47.40 | 0.715 | 122.9 | 0.514 |
| 3 | 41.53 | -3.18 | 112.07 | 0.715 | 142.5 | 0.517 |
| 4 | 44.79 | -2.58 | 74.58 | 0.740 | 124.1 | 0.487 |
| 5 | 35.97 | -3.02 | 201.83 | 0.766 | 106.9 | 0.461 |
| 6 | 43.03 | -2.79 | 93.11 | 0.726 | 135.4 | 0.500 |
| 7 | 48.32 | -2.60 | 50.57 | 0.718 | 128.2 | 0.508 |
| 8 | 40.88 | -3.03 | 116.66 | 0.742 | 125.0 | 0.482 |
| 9 | 44.58 | -2.74 | 76.52 | 0.738 | 121.9 | 0.487 |
| 10 | 43.12 | -2.69 | 90.32 | 0.739 | 124.1 | 0.482 |
| 11 | 38.82 | -2.87 | 148.73 | 0.740 | 113.8 | 0.483 |
| 12 | 43.18 | -2.85 | 86.00 | 0.776 | 91.6 | 0.441 |
| 13 | 36.07 | -2.57 | 208.11 | 0.712 | 134.1 | 0.513 |
| 14 | 45.59 | -2.72 | 67.52 | 0.747 | 114.5 | 0.476 |
| 15 | 40.06 | -3.22 | 129.51 | 0.744 | 127.1 | 0.481 |
| 16 | 38.73 | -2.48 | 151.95 | 0.730 | 132.4 | 0.494 |
| 17 | 39.40 | -2.32 | 142.25 | 0.709 | 126.2 | 0.511 |
| 18 | 41.78 | -1.88 | 110.49 | 0.681 | 138.2 | 0.544 |
| 19 | 44.86 | -2.60 | 75.33 | 0.725 | 116.7 | 0.497 |
| 20 | 39.43 | -2.70 | 138.08 | 0.743 | 122.3 | 0.478 |

## Schematic, before the core was drawn

The runs below came before the core was drawn and before the bias_gen heating fix, on the schematic with the wire-load estimates. The first circuit had a load of 340u fixed and 100u controlled, and the second circuit has the load of 320u fixed and 150u controlled that the drawn core keeps. These runs logged neither the quad emitter current nor the VBC.

Command: `make twotone-seeds` (`signoff sim benches/records.toml twotone --corner tt --samples 20 -j 3`, then `python3 -m viomix.twotone_seeds`). Split runs use `make twotone-seeds-no-GROUP`, which removes the mismatch of one group (mm_ok=0) in a netlist copy under build/variants. mm_ok=0 reshuffles the draws of every other device, so split runs compare with the whole run as distributions only. Both targets now simulate the extracted core, with each group's mismatch removed from the extracted netlist as well.

### Summary, schematic

| Circuit | Run | Worst IIP2 | Worst IM2 | IM2 rms | Worst IIP3 | Lowest output |
|---|---|---|---|---|---|---|
| First circuit (load 340u fixed, 100u controlled) | whole | +23.7 dBm (seed 7) | 880 uV | 291 uV | -9.2 dBm | 0.40 V |
| First circuit | without bias_gen mismatch | +37.7 dBm (seed 17) | 167 uV | 96 uV | -1.1 dBm | 0.66 V |
| First circuit | nominal, no mismatch | +45.4 dBm | 70 uV | | -0.5 dBm | 0.68 V |
| Second circuit (load 320u fixed, 150u controlled) | whole | +36.4 dBm (seed 10) | 187 uV | 121 uV | -4.1 dBm | 0.65 V |
| Second circuit | without switch_quad mismatch | +32.8 dBm (seed 17) | 299 uV | 135 uV | -3.3 dBm | 0.63 V |
| Second circuit | without gm_pair mismatch | +35.0 dBm (seed 8) | 237 uV | 105 uV | -3.5 dBm | 0.68 V |
| Second circuit | without active_load mismatch | +41.6 dBm (seed 3) | 107 uV | 89 uV | -3.7 dBm | 0.67 V |
| Second circuit | without output_caps mismatch | +36.3 dBm (seed 7) | 198 uV | 123 uV | -3.9 dBm | 0.68 V |

The whole run of the second circuit meets +35 dBm at every seed and misses the +45 dBm goal. The first circuit's two worst seeds came from bias_gen mismatch, which raised the gm current until the CMFB amplifier ran out of range and the quad saturated (design notes, "CMFB out of range at mismatch seeds"). The split runs were made on the second circuit only.

The split runs point at the active load. Taking the 88 uV nominal product out of the IM2 rms leaves about 84 uV rms of mismatch in the whole run, 15 uV without the load's mismatch, and 57 to 102 uV without that of the gm pair, the quad or the output capacitors. Without the load's mismatch every seed lies between 61 and 107 uV, close to the nominal product, and the worst IIP2 rises from +36.4 to +41.6 dBm. The other three runs keep a worst seed between +32.8 and +36.3 dBm, and their differences from the whole run are within the scatter of 20 seeds. Note that even without the load's mismatch only 4 of 20 seeds reach +45 dBm, because the nominal product alone takes most of the 68 uV allowance. The bias_gen split was not repeated on the second circuit.

### Budget at 5 MHz, schematic

The allowance is 217 uV for +35 dBm and 68 uV for +45 dBm at 0.217 V tones.

| Term | 5 MHz output | Source |
|---|---|---|
| Nominal product (3f1 - 2f2) | 70 uV first circuit, 88 uV with the CM at VCMREF | nominal runs |
| bias_gen, through the output common mode | up to 880 uV before the load change | whole against without bias_gen, first circuit |
| Everything but bias_gen, first circuit | 167 uV worst, about 66 uV rms beside the nominal product | without bias_gen |
| Quad, four units a position | about 13 uV for 2 mV at one position, so about 17 uV rms and 40 uV at the worst of 20 | deterministic offset, scratch, not a seed run |
| Quad, split run | not resolved: 102 uV rms of mismatch without it against 84 uV whole | without switch_quad, second circuit |
| Output capacitors | below 1 uV estimated: cap_cmim scales its 1% draw by 1/sqrt(area in um2), 0.02% at 50u x 50u | kit model |
| Output capacitors, split run | not resolved: 86 uV rms of mismatch without them against 84 uV whole | without output_caps, second circuit |
| Active load | about 83 uV rms, from 84 uV of mismatch whole against 15 uV without it | without active_load, second circuit |
| gm pair | not resolved: 57 uV rms of mismatch without it against 84 uV whole | without gm_pair, second circuit |

### Per seed, second circuit, whole

| Seed | IIP2 (dBm) | IIP3 (dBm) | IM2 (uV) | Lowest output (V) |
|---|---|---|---|---|
| 1 | 44.18 | -2.20 | 81.87 | 0.706 |
| 2 | 42.53 | -2.97 | 95.17 | 0.759 |
| 3 | 39.03 | -2.85 | 131.23 | 0.827 |
| 4 | 40.93 | -2.32 | 118.96 | 0.709 |
| 5 | 52.15 | -1.54 | 33.79 | 0.662 |
| 6 | 37.83 | -3.03 | 164.11 | 0.753 |
| 7 | 42.18 | -1.48 | 107.28 | 0.655 |
| 8 | 41.04 | -3.30 | 111.37 | 0.778 |
| 9 | 47.61 | -1.70 | 55.09 | 0.692 |
| 10 | 36.39 | -3.35 | 186.88 | 0.790 |
| 11 | 38.59 | -2.72 | 149.23 | 0.756 |
| 12 | 40.57 | -2.86 | 117.63 | 0.769 |
| 13 | 41.41 | -2.71 | 106.38 | 0.770 |
| 14 | 42.35 | -2.31 | 102.83 | 0.691 |
| 15 | 48.74 | -1.27 | 48.30 | 0.680 |
| 16 | 37.60 | -4.11 | 164.42 | 0.800 |
| 17 | 38.44 | -2.52 | 153.64 | 0.742 |
| 18 | 43.95 | -2.62 | 81.32 | 0.744 |
| 19 | 40.40 | -2.81 | 122.99 | 0.739 |
| 20 | 38.48 | -1.82 | 158.67 | 0.702 |

### Per seed, second circuit, without switch_quad mismatch

Command: `make twotone-seeds-no-quad` (mm_ok=0 on the 16 quad transistors, `signoff sim build/variants/no-quad/records.toml twotone --corner tt --samples 20 --out build/records/twotone-no-quad`, then `python3 -m viomix.twotone_seeds`). The worst seed is 17 at +32.8 dBm, below the +35 dBm requirement.

| Seed | IIP2 (dBm) | IIP3 (dBm) | IM2 (uV) | Lowest output (V) |
|---|---|---|---|---|
| 1 | 38.36 | -2.40 | 160.53 | 0.716 |
| 2 | 36.15 | -3.29 | 196.40 | 0.778 |
| 3 | 40.41 | -2.52 | 128.27 | 0.708 |
| 4 | 45.47 | -2.93 | 70.62 | 0.734 |
| 5 | 45.57 | -2.28 | 70.68 | 0.707 |
| 6 | 44.70 | -2.76 | 74.52 | 0.757 |
| 7 | 45.61 | -2.84 | 70.46 | 0.719 |
| 8 | 41.08 | -2.89 | 115.57 | 0.742 |
| 9 | 41.68 | -2.90 | 111.27 | 0.710 |
| 10 | 35.47 | -2.60 | 224.48 | 0.720 |
| 11 | 45.09 | -1.12 | 78.53 | 0.633 |
| 12 | 49.12 | -2.31 | 47.72 | 0.699 |
| 13 | 45.44 | -2.62 | 73.28 | 0.692 |
| 14 | 41.21 | -2.54 | 115.82 | 0.718 |
| 15 | 45.89 | -2.48 | 67.39 | 0.724 |
| 16 | 40.36 | -2.85 | 124.28 | 0.741 |
| 17 | 32.85 | -2.96 | 299.44 | 0.738 |
| 18 | 44.08 | -3.17 | 81.79 | 0.747 |
| 19 | 37.60 | -3.11 | 171.50 | 0.754 |
| 20 | 41.09 | -2.50 | 114.64 | 0.742 |

### Per seed, second circuit, without gm_pair mismatch

Command: `make twotone-seeds-no-pair` (mm_ok=0 on the two gm transistors, `signoff sim build/variants/no-pair/records.toml twotone --corner tt --samples 20 --out build/records/twotone-no-pair`, then `python3 -m viomix.twotone_seeds`). The worst seed is 8 at +34.97 dBm, just below the +35 dBm requirement.

| Seed | IIP2 (dBm) | IIP3 (dBm) | IM2 (uV) | Lowest output (V) |
|---|---|---|---|---|
| 1 | 49.17 | -1.83 | 47.33 | 0.685 |
| 2 | 44.46 | -2.69 | 78.15 | 0.742 |
| 3 | 41.42 | -2.50 | 112.51 | 0.731 |
| 4 | 43.96 | -2.99 | 83.72 | 0.737 |
| 5 | 46.41 | -2.59 | 64.30 | 0.708 |
| 6 | 44.95 | -2.85 | 75.78 | 0.716 |
| 7 | 51.93 | -1.96 | 34.52 | 0.681 |
| 8 | 34.97 | -3.00 | 236.98 | 0.728 |
| 9 | 42.63 | -2.20 | 99.63 | 0.707 |
| 10 | 41.07 | -2.27 | 118.25 | 0.711 |
| 11 | 38.37 | -2.80 | 164.74 | 0.697 |
| 12 | 42.83 | -2.35 | 94.73 | 0.736 |
| 13 | 43.35 | -3.47 | 87.66 | 0.766 |
| 14 | 44.00 | -2.38 | 86.49 | 0.685 |
| 15 | 41.63 | -2.52 | 110.75 | 0.719 |
| 16 | 40.60 | -2.98 | 124.26 | 0.730 |
| 17 | 47.63 | -2.91 | 57.71 | 0.690 |
| 18 | 50.32 | -2.50 | 42.42 | 0.684 |
| 19 | 43.89 | -2.18 | 84.39 | 0.722 |
| 20 | 43.30 | -2.56 | 91.79 | 0.718 |

### Per seed, second circuit, without active_load mismatch

Command: `make twotone-seeds-no-loads` (mm_ok=0 on the four load transistors, `signoff sim build/variants/no-loads/records.toml twotone --corner tt --samples 20 --out build/records/twotone-no-loads`, then `python3 -m viomix.twotone_seeds`). The worst seed is 3 at +41.6 dBm, and every seed meets +35 dBm.

| Seed | IIP2 (dBm) | IIP3 (dBm) | IM2 (uV) | Lowest output (V) |
|---|---|---|---|---|
| 1 | 43.16 | -2.69 | 90.75 | 0.741 |
| 2 | 42.62 | -3.43 | 99.31 | 0.729 |
| 3 | 41.61 | -3.66 | 107.19 | 0.770 |
| 4 | 44.67 | -2.36 | 77.63 | 0.719 |
| 5 | 44.15 | -1.74 | 82.71 | 0.703 |
| 6 | 42.16 | -3.13 | 100.45 | 0.758 |
| 7 | 44.13 | -3.01 | 83.24 | 0.720 |
| 8 | 45.14 | -2.29 | 74.12 | 0.710 |
| 9 | 43.19 | -2.90 | 90.47 | 0.744 |
| 10 | 41.97 | -3.30 | 102.16 | 0.769 |
| 11 | 44.10 | -2.44 | 84.08 | 0.709 |
| 12 | 42.30 | -2.39 | 100.66 | 0.731 |
| 13 | 43.21 | -2.74 | 88.87 | 0.751 |
| 14 | 43.66 | -2.26 | 90.94 | 0.676 |
| 15 | 46.95 | -2.40 | 61.42 | 0.687 |
| 16 | 42.81 | -2.88 | 97.66 | 0.718 |
| 17 | 42.00 | -2.54 | 104.65 | 0.730 |
| 18 | 47.07 | -1.91 | 61.30 | 0.672 |
| 19 | 45.06 | -2.61 | 73.83 | 0.727 |
| 20 | 43.22 | -2.75 | 94.09 | 0.708 |

### Per seed, second circuit, without output_caps mismatch

Command: `make twotone-seeds-no-caps` (mm_ok=0 on the two output capacitors, `signoff sim build/variants/no-caps/records.toml twotone --corner tt --samples 20 --out build/records/twotone-no-caps`, then `python3 -m viomix.twotone_seeds`). The worst seed is 7 at +36.3 dBm.

| Seed | IIP2 (dBm) | IIP3 (dBm) | IM2 (uV) | Lowest output (V) |
|---|---|---|---|---|
| 1 | 42.50 | -3.28 | 99.45 | 0.740 |
| 2 | 45.79 | -2.82 | 67.37 | 0.737 |
| 3 | 45.13 | -2.56 | 73.07 | 0.733 |
| 4 | 38.24 | -3.93 | 156.33 | 0.782 |
| 5 | 42.69 | -3.29 | 93.75 | 0.768 |
| 6 | 40.65 | -2.04 | 127.09 | 0.684 |
| 7 | 36.27 | -3.68 | 197.79 | 0.771 |
| 8 | 44.87 | -2.56 | 73.70 | 0.749 |
| 9 | 46.90 | -2.61 | 60.63 | 0.710 |
| 10 | 37.50 | -2.64 | 179.02 | 0.713 |
| 11 | 41.17 | -2.64 | 119.87 | 0.694 |
| 12 | 41.40 | -2.25 | 115.23 | 0.705 |
| 13 | 42.40 | -2.83 | 98.24 | 0.752 |
| 14 | 41.25 | -3.21 | 115.27 | 0.728 |
| 15 | 44.44 | -2.03 | 81.90 | 0.676 |
| 16 | 42.01 | -3.05 | 105.15 | 0.742 |
| 17 | 37.81 | -3.01 | 168.42 | 0.744 |
| 18 | 44.88 | -2.75 | 74.58 | 0.739 |
| 19 | 39.22 | -3.12 | 140.98 | 0.754 |
| 20 | 37.13 | -3.19 | 175.79 | 0.780 |

### Per seed, first circuit

| Seed | Whole IIP2 (dBm) | Whole IIP3 (dBm) | Whole lowest (V) | No bias_gen IIP2 (dBm) | No bias_gen IIP3 (dBm) | No bias_gen lowest (V) |
|---|---|---|---|---|---|---|
| 1 | 48.67 | 1.10 | 0.620 | 45.42 | -0.11 | 0.669 |
| 2 | 41.80 | -1.50 | 0.725 | 43.07 | -0.69 | 0.694 |
| 3 | 39.62 | -1.76 | 0.806 | 43.08 | -0.93 | 0.704 |
| 4 | 47.66 | 0.75 | 0.630 | 45.55 | -0.40 | 0.673 |
| 5 | 24.25 | -4.02 | 0.465 | 44.90 | -0.40 | 0.682 |
| 6 | 41.64 | -1.29 | 0.708 | 42.33 | -0.93 | 0.700 |
| 7 | 23.71 | -9.23 | 0.403 | 41.49 | -0.39 | 0.686 |
| 8 | 38.05 | -1.92 | 0.745 | 39.35 | -0.96 | 0.708 |
| 9 | 44.24 | 1.52 | 0.607 | 44.33 | -0.57 | 0.680 |
| 10 | 39.39 | -2.13 | 0.761 | 41.59 | -1.11 | 0.701 |
| 11 | 43.57 | -1.00 | 0.709 | 44.79 | -0.36 | 0.671 |
| 12 | 41.50 | -1.39 | 0.732 | 42.70 | -0.72 | 0.692 |
| 13 | 42.85 | -1.19 | 0.731 | 44.13 | -0.56 | 0.686 |
| 14 | 47.33 | 1.64 | 0.589 | 43.74 | -0.25 | 0.671 |
| 15 | 52.13 | 3.13 | 0.558 | 46.59 | -0.02 | 0.658 |
| 16 | 36.61 | -2.97 | 0.775 | 41.88 | -0.83 | 0.702 |
| 17 | 38.08 | -0.62 | 0.696 | 37.73 | -0.89 | 0.706 |
| 18 | 43.77 | -0.71 | 0.699 | 44.56 | -0.52 | 0.687 |
| 19 | 45.31 | -0.88 | 0.689 | 47.18 | -0.34 | 0.668 |
| 20 | 43.43 | 1.04 | 0.627 | 40.67 | -0.79 | 0.694 |

IIP3 on the second circuit is about 2 dB lower than on the first, because the output common mode now sits at VCMREF instead of 40 mV below it, closer to the top of the output window at tt.
