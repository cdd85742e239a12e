# Baseband model

The baseband model (model/viomix_model.sv) takes the complex envelope of the source EMF, relative to the LO, to the two IF outputs. It runs in Icarus Verilog and in Verilator, and the two agree to the last printed digit on a -25 dBm two-tone (test_model.py). Every parameter is fitted at the corner and seed of the run from block runs of the circuit that the transistor benches simulate, with the drawn core extracted. The model bench (`model`) and the mismatch bench (`model_mismatch`) are signoff commands that run the block decks, fit, run the model in Icarus and print the figures. No coefficient is calibrated against transistor runs.

## Equations

Per time step of 0.1 ns, with x the gate envelope and p its squared magnitude:

| Stage | Equation | Parameters from |
|---|---|---|
| Input coupling | x = source_to_gate (emf + noise) | model_rf, AC at 2.15 GHz |
| Transconductor, boost and quad | i_rf = emitter_loss (gm1 + 3/4 gm3 p + 5/8 gm5 p^2) x | model_stack, DC, six quad base levels |
| Downconversion | i_if = conversion Re(exp(-j conversion_phase) i_rf), and i_if_q the imaginary part | model_switch (DC over the LO voltage) and model_lo (AC at the LO and its odd harmonics) |
| Pair IM2 | i_cm = im2_cm p / 2 | model_stack |
| IM2 leakage | i_out = i_if + (leakage_input + leakage_output_k) i_cm + (delay_input + delay_output_k) di_cm/dt | model_quad (input side) and model_window (output side of code k) |
| Output network | one pole, resistance_k and pole_k of each code, on i_out and on i_if_q | model_output, AC at 10 MHz |
| Output limit | v + limit3 v^3 + limit5 v^5 + Re(window_k z abs(z)^4), z = v + j v_q, held beyond limit_max | model_limit (DC of the quad with its loads), model_window and model_quad |
| Common mode | cm_output + cm_transimpedance i_cm, each output held above cm_low, the lowest output that the loaded sweep reaches | model_output and model_limit |
| Input noise | a seeded Gaussian of noise_density in each quadrature | noise bench, DSB noise figure |

Each block deck instantiates rf_input, lo_input, mixer_core, cmfb_amp and bias_gen in viomix_top's order and forces the nets it needs (the bases, the gates, the outputs held at a copy of VCMREF). A seed therefore draws the same mismatch as in the two-tone bench. `make model-seeds` checks this at seed 5, where the areas of the 16 quad devices and the 43 bias_gen bipolars agree exactly between the two-tone run and the model's block run (VBE at a fixed current differs by 0.000 uV).

The drain range of the running LO enters through the weights. The LO at the bases is built from the source's trapezoid and the AC transfer of lo_input at its odd harmonics, the quad's switching function and drain voltage are read along it from the DC sweep over the LO voltage, and each transconductor term is averaged over one LO period with the weight of the switching function's fundamental. At tt the drains move from 0.30 V at the crossing to 0.41 V at the LO peak.

## The IM2 bin

The 5 MHz bin of the two-tone holds three parts (architecture, "Second-order distortion"): the even part of the drawn core, the odd 3f1 - 2f2 product of the output window, and the mismatch leakage. The model carries them in two block runs, one for each side of the quad, and each run is made at the corner and seed of the model run, so the mismatch leakage comes out of the same runs as the drawn core's own part.

- Input side (model_quad). The LO runs as in the benches and the two-tone drives the RF pins at LO + 20 and LO + 25 MHz, so that f2 - f1 falls at 5 MHz with no third- or fifth-order product on it. Each output is held at a copy of VCMREF through 100 nH, which holds it at baseband and leaves it free at the RF and the LO. The differential over the common-mode held current at 5 MHz is the input side's leakage of the pair's common-mode IM2 current. Its part in phase with i_cm is leakage_input, and its part in quadrature is held as delay_input on the slope of i_cm. The bin at 3f1 - 2f2 (10 MHz) gives the input side's fifth-order coefficient, which joins the window term through each code's output impedance. The fourth-order 2f2 - 2f1 shares that bin and is taken as small.
- Output side (model_window). The quad is frozen in each of its two states, the pair is at rest, and test currents at the outputs carry the model's own IF tones at 15 and 20 MHz and its common-mode current i_cm (DC and 5 MHz), at one gain code and at both polarities of the tones. The 5 MHz outputs of the two quad states are averaged, as the running LO averages them. The even part (mean of the polarities) over the code's impedance and i_cm gives leakage_output_k and delay_output_k, and the odd part gives window_k, the part of the fifth-order window product that limit5 does not hold.

Two choices in these decks decide the result, and both were tried the other way:

- The outputs must be free at the RF and the LO. Held at every frequency (tones at LO + 40 and LO + 50 MHz, nominal tt, scratch runs not kept), the input side's leakage read 1.1e-3 against 3.2e-3 through the inductors, so most of the drawn core's even part comes from what the outputs carry at the RF and the LO.
- The output side must average both quad states. In one state alone, the pair's DC mismatch reaches the outputs as an offset, which the window turns into an even product of up to 400 uV at seeds 2 and 3 (model_mismatch runs that were stopped). The running LO chops that offset to the LO frequency, so it never meets the window at baseband.

The model runs the two-tone at both RF polarities. `model_mismatch` prints iip2_dbm at the worse polarity with even_uv, odd_uv and their phases, and `model` prints the model's IIP2 at each gain code.

On the mirrored core at tt without mismatch, the model's 5 MHz bin holds an even part of 11.9 uV and an odd part of 34.8 uV, and its IIP2 at maximum gain reads +49.27 dBm at the worse polarity (model bench in the CI run). The transistors give 3.4 and 34.8 uV and +50.42 dBm (`make twotone-extracted`). So the model's nominal figure is now 1.2 dB below the transistors'. The model's nominal IIP2 at the 4, 8 and 12 dB codes reads +50.61, +50.86 and +50.68 dBm in the same run.

On the first drawn core the model's parts lay close to the transistors' (`make twotone-extracted` at both polarities, here the nominal runs of twotone-111-nom-plus and twotone-111-nom-minus), but both were low:

| tt, no mismatch, first drawn core | Even part | Odd part | IIP2, worse polarity |
|---|---|---|---|
| Transistors, 0 dB code | 91.3 uV at 162.7 deg | 84.6 uV at 33.8 deg | +38.32 dBm (inverted tones) |
| Model, 0 dB code | 77.1 uV at 157.1 deg | 71.7 uV at 33.5 deg | +39.90 dBm (inverted tones) |
| Transistors, 4 dB code | 59.6 uV at 169.2 deg | 21.8 uV at 86.0 deg | +42.31 dBm (bench polarity) |
| Model, 4 dB code | | | +44.46 dBm |

On that core the model read its nominal IIP2 1.6 dB above the transistors at maximum gain and 2.2 dB above at the 4 dB code, so its nominal figure was optimistic. The transistors' even part follows the code's resistance (91.3 to 59.6 uV for a resistance ratio of 1.59), so the drawn core's even part is a current leakage, as the model holds it.

## Figures at the corners

Every leaf drawn and extracted, from the model bench of CI on ff6d42e, with the transistor IIP3 of `make twotone-extracted` (every leaf extracted, before ff6d42e):

| Corner | Model IIP3 | Transistor IIP3 | Model gain | Transistor gain (conversion transient) | Gain error | Model IIP2, codes 0, 4, 8, 12 dB |
|---|---|---|---|---|---|---|
| tt | +2.01 dBm | +1.15 dBm | 13.05 dB | 13.11 dB | -0.06 dB | +48.82, +50.12, +50.39, +50.24 dBm |
| slow_cold | +5.52 dBm | +1.64 dBm | 13.04 dB | 13.09 dB | -0.05 dB | +45.92, +46.19, +46.37, +46.55 dBm |
| fast_hot | +2.59 dBm | +0.34 dBm | 12.81 dB | 12.89 dB | -0.08 dB | +56.82, +60.72, +61.07, +60.77 dBm |

The model's IIP3 reads 0.9 to 3.9 dB above the transistors', more than on the core drawn alone, and this stands in signoff/pending. The three corners ran side by side with the other benches in 489 to 555 s each.

Mirrored core drawn alone, from the model bench of the CI run before the other leaves were drawn, with the transistor IIP3 of `make twotone-extracted`:

| Corner | Model IIP3 | Transistor IIP3 | Model gain | Transistor gain (conversion transient) | Gain error | Model IIP2, codes 0, 4, 8, 12 dB |
|---|---|---|---|---|---|---|
| tt | +1.51 dBm | +0.98 dBm | 13.08 dB | 13.13 dB | -0.05 dB | +49.27, +50.61, +50.86, +50.68 dBm |
| slow_cold | +3.92 dBm | +1.38 dBm | 13.07 dB | 13.11 dB | -0.04 dB | +45.50, +46.06, +46.36, +46.53 dBm |
| fast_hot | +1.86 dBm | +0.18 dBm | 12.84 dB | 12.92 dB | -0.08 dB | +55.70, +59.15, +59.46, +59.29 dBm |

The model's IIP3 reads 0.5 to 2.5 dB above the transistors' after the window change, so it is optimistic, and this stands in signoff/pending. The run times of these runs were not taken apart, since CI ran the three corners side by side.

First drawn core, from `signoff sim signoff/viomix.toml model --corner CORNER --out build/model-CORNER`:

| Corner | Model IIP3 | Transistor IIP3 (`make twotone-extracted`) | Model gain | Transistor gain (conversion transient) | Gain error | Model IIP2, codes 0, 4, 8, 12 dB | Run time |
|---|---|---|---|---|---|---|---|
| tt | -3.68 dBm | -2.71 dBm | 14.01 dB | 14.04 dB | -0.03 dB | +39.90, +44.46, +44.57, +44.70 dBm | 266 s |
| slow_cold | -1.01 dBm | -1.23 dBm | 14.12 dB | 14.15 dB | -0.02 dB | +42.84, +44.29, +44.63, +44.82 dBm | 276 s |
| fast_hot | -4.18 dBm | -3.67 dBm | 13.61 dB | 13.66 dB | -0.04 dB | +41.29, +44.62, +44.74, +44.83 dBm | 286 s |

IIP3 is taken at the worse RF polarity as well. On the first drawn core the model's IIP3 lay within 1 dB of the transistors at each corner. Both are set by the output limit, where the loads near triode at the top of the swing and the quad's base-collector junction is forward biased at the bottom. A model run takes about 270 s at tt: 27 s of DC and AC block runs, 111 s for the input-side transient, 48 s for the 16 output-window transients and 71 s for the Icarus runs with the conversion transient.

## IIP2 over the 20 seeds, every leaf drawn

This is the latest record, made before bias_gen gained its IBIAS loss devices (ff6d42e), which changed every seed's mismatch draws; it was not rerun, and in CI on ff6d42e the model's worst seed reads +41.66 dBm (seed 13). The record is `make model-seeds JOBS=6` with every leaf drawn and simulated from its merged extraction, beside `make twotone-seeds` on the same netlists, both at the worse RF polarity (the wiring between the leaves is in neither). It took 1,994 s. No coefficient is calibrated, so the fit seeds are held to nothing.

Fit seeds:

| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) | odd (uV) | Model less transistors (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 48.70 | 14.3 | 36.4 | 47.69 | 17.1 | 31.0 | -1.01 |
| 2 | 43.40 | 66.4 | 31.6 | 44.98 | 43.9 | 34.2 | +1.58 |
| 3 | 39.45 | 127.8 | 23.1 | 47.55 | 32.0 | 30.8 | +8.11 |
| 4 | 49.23 | 3.2 | 37.8 | 48.17 | 13.1 | 33.0 | -1.06 |
| 5 | 47.15 | 34.1 | 36.6 | 46.23 | 47.6 | 32.9 | -0.91 |
| 6 | 44.60 | 50.9 | 31.8 | 48.80 | 25.6 | 33.0 | +4.20 |
| 7 | 40.14 | 98.2 | 36.5 | 46.79 | 26.5 | 32.5 | +6.65 |
| 8 | 49.34 | 15.3 | 30.3 | 49.21 | 10.3 | 33.1 | -0.12 |
| 9 | 42.77 | 75.2 | 27.5 | 48.66 | 28.6 | 31.9 | +5.89 |
| 10 | 45.21 | 39.7 | 38.2 | 48.77 | 13.0 | 32.7 | +3.55 |

Check seeds:

| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) | odd (uV) | Model less transistors (dB) |
|---|---|---|---|---|---|---|---|
| 11 | 37.66 | 142.7 | 35.6 | 42.63 | 76.4 | 33.7 | +4.97 |
| 12 | 48.72 | 12.2 | 36.9 | 47.84 | 15.7 | 31.8 | -0.89 |
| 13 | 38.80 | 125.3 | 34.4 | 42.59 | 79.2 | 36.0 | +3.78 |
| 14 | 40.39 | 93.8 | 36.1 | 49.32 | 10.6 | 31.9 | +8.93 |
| 15 | 45.94 | 47.2 | 27.9 | 48.50 | 17.7 | 33.7 | +2.56 |
| 16 | 42.43 | 66.7 | 41.7 | 43.16 | 66.6 | 34.7 | +0.73 |
| 17 | 44.44 | 43.1 | 37.3 | 48.26 | 29.0 | 31.1 | +3.82 |
| 18 | 48.68 | 10.9 | 36.1 | 47.18 | 37.2 | 34.0 | -1.50 |
| 19 | 47.87 | 4.2 | 44.7 | 48.48 | 27.7 | 32.4 | +0.61 |
| 20 | 40.09 | 98.8 | 38.3 | 43.37 | 65.1 | 33.3 | +3.29 |

The model's worst seed reads +42.59 dBm (seed 13) against the transistors' +37.66 dBm (seed 11), 4.93 dB above, and 3 of the 10 check seeds lie within 1 dB, so both checks are missed and listed in signoff/pending. The seed-5 identity check holds: the 16 quad devices give the same VBE at a fixed current in both runs (0.000 uV).

## IIP2 over the 20 seeds, mirrored core drawn alone

These runs are `make model-seeds` on the mirrored core with the window sizes of "Output window" in the design notes, beside `make twotone-seeds` on the same netlist, both at the worse RF polarity. No coefficient is calibrated, so the fit seeds are held to nothing.

Fit seeds:

| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) | odd (uV) | Model less transistors (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 50.73 | 17.0 | 26.5 | 48.14 | 14.3 | 35.2 | -2.59 |
| 2 | 42.79 | 73.6 | 31.0 | 44.76 | 48.6 | 35.3 | +1.97 |
| 3 | 39.02 | 119.0 | 32.6 | 47.40 | 33.7 | 39.1 | +8.38 |
| 4 | 49.52 | 3.4 | 36.8 | 48.57 | 11.0 | 34.0 | -0.95 |
| 5 | 44.43 | 47.6 | 41.4 | 44.12 | 58.9 | 33.4 | -0.31 |
| 6 | 44.92 | 46.1 | 32.8 | 47.67 | 31.2 | 36.6 | +2.75 |
| 7 | 39.88 | 107.2 | 32.9 | 46.71 | 29.0 | 35.4 | +6.83 |
| 8 | 47.69 | 8.1 | 41.3 | 48.51 | 12.9 | 35.2 | +0.82 |
| 9 | 42.73 | 65.0 | 36.0 | 47.62 | 31.1 | 33.9 | +4.89 |
| 10 | 45.24 | 39.7 | 38.0 | 49.25 | 11.4 | 33.9 | +4.01 |

Check seeds:

| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) | odd (uV) | Model less transistors (dB) |
|---|---|---|---|---|---|---|---|
| 11 | 37.46 | 144.0 | 37.0 | 42.28 | 78.4 | 34.5 | +4.82 |
| 12 | 48.94 | 7.6 | 37.2 | 48.15 | 15.6 | 29.8 | -0.79 |
| 13 | 39.03 | 122.5 | 32.2 | 42.86 | 77.0 | 36.0 | +3.83 |
| 14 | 40.54 | 91.5 | 36.3 | 49.96 | 10.4 | 32.1 | +9.42 |
| 15 | 43.91 | 52.2 | 39.4 | 48.41 | 25.6 | 36.1 | +4.50 |
| 16 | 43.44 | 66.2 | 34.7 | 43.61 | 67.2 | 34.2 | +0.17 |
| 17 | 44.55 | 55.4 | 27.8 | 48.36 | 24.7 | 34.2 | +3.81 |
| 18 | 50.51 | 16.1 | 25.4 | 47.45 | 36.7 | 35.0 | -3.06 |
| 19 | 49.22 | 6.1 | 36.9 | 48.73 | 24.5 | 35.0 | -0.49 |
| 20 | 40.11 | 100.4 | 35.8 | 43.21 | 68.2 | 32.8 | +3.09 |

The model's worst seed reads +42.28 dBm against the transistors' +37.46 dBm (seed 11 in both), 4.82 dB above, and 3 of the 10 check seeds lie within 1 dB. Both aims are missed, and iip2_model_seeds stays in signoff/pending. On the mirrored core the drawn core's own even part is gone, so mismatch carries the bin, and at the seeds with the largest even part (3, 7, 11, 13, 14) the model's even part is a tenth to two thirds of the transistors'. The model's odd part, 30 to 39 uV, matches the transistors' 25 to 41 uV. The iip2 row is met by the model, and the transistors' worst seed at the worse polarity meets +35 dBm as well. The seed-5 identity check of the two netlists gives 0.000 uV on all 16 quad devices. The model_mismatch run took about 35 minutes for the 20 seeds at -j 2 with the machine shared.

The section below is the same comparison on the first drawn core.

## IIP2 over the 20 seeds, first drawn core

`make model-seeds` runs model_mismatch at the 20 seeds of the iip2 row (tt) and sets each seed beside `make twotone-seeds` on the same extracted core, both at the worse RF polarity. The transistor runs are build/records/twotone-111-plus and build/records/twotone-111-minus (`signoff sim benches/records.toml twotone --corner tt --samples 20`, the second with `--at rfsign=-1`). Seeds 1 to 10 are kept apart as the fit seeds of any calibrated coefficient and seeds 11 to 20 are held to 1 dB. The present model calibrates nothing, so both halves are checks in fact.

Fit seeds (held to nothing, since nothing is calibrated):

| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) | odd (uV) | Model less transistors (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 35.20 | 177.0 | 75.7 | 37.14 | 143.2 | 67.5 | +1.94 |
| 2 | 41.25 | 41.3 | 77.1 | 43.23 | 21.9 | 68.7 | +1.97 |
| 3 | 35.06 | 161.6 | 89.4 | 38.45 | 99.8 | 78.2 | +3.39 |
| 4 | 39.75 | 67.7 | 84.1 | 40.28 | 71.7 | 69.6 | +0.52 |
| 5 | 32.44 | 241.6 | 88.4 | 33.97 | 203.3 | 68.3 | +1.53 |
| 6 | 37.11 | 117.0 | 87.1 | 37.76 | 117.5 | 71.1 | +0.65 |
| 7 | 40.35 | 51.9 | 81.2 | 44.64 | 13.5 | 70.5 | +4.29 |
| 8 | 40.88 | 35.1 | 88.9 | 42.56 | 23.2 | 74.3 | +1.68 |
| 9 | 42.08 | 41.6 | 80.1 | 39.72 | 78.1 | 70.0 | -2.36 |
| 10 | 37.65 | 107.6 | 82.9 | 39.20 | 90.0 | 68.7 | +1.54 |

Check seeds:

| Seed | Transistors IIP2 (dBm) | even (uV) | odd (uV) | Model IIP2 (dBm) | even (uV) | odd (uV) | Model less transistors (dB) |
|---|---|---|---|---|---|---|---|
| 11 | 33.91 | 194.5 | 86.4 | 36.27 | 143.1 | 72.9 | +2.36 |
| 12 | 37.85 | 99.6 | 80.0 | 41.07 | 69.0 | 58.5 | +3.22 |
| 13 | 32.49 | 254.4 | 79.4 | 36.39 | 154.0 | 66.3 | +3.90 |
| 14 | 40.34 | 56.8 | 81.8 | 41.66 | 53.5 | 67.1 | +1.32 |
| 15 | 34.70 | 168.5 | 93.9 | 36.65 | 132.6 | 76.7 | +1.95 |
| 16 | 34.66 | 185.9 | 80.5 | 34.48 | 197.0 | 69.3 | -0.18 |
| 18 | 36.85 | 142.6 | 69.0 | 40.17 | 95.8 | 60.2 | +3.31 |
| 19 | 37.80 | 101.5 | 83.3 | 40.45 | 69.7 | 72.0 | +2.66 |
| 20 | 35.03 | 169.1 | 84.7 | 34.61 | 187.2 | 70.0 | -0.42 |

Seed 17 has no figure at the worse polarity (see Runs) and counts as a check miss.

| Figure | Value |
|---|---|
| Check seeds within 1 dB | 2 of 10 (seeds 16 and 20), aim at least 8 |
| Fit seeds within 1 dB | 2 of 10 (seeds 4 and 6) |
| Largest check difference | 3.90 dB (seed 13) |
| Model's worst seed | +33.97 dBm (seed 5) |
| Transistors' worst seed | +32.44 dBm (seed 5) |
| Model's worst less the transistors' worst | +1.53 dB, aim at most +1 dB |

The model misses both aims, but it now finds the transistors' worst seed, and both the model and the transistors miss the iip2 row's +35 dBm at the worse polarity (the model at seeds 5, 16 and 20). The model reads its IIP2 above the transistors at 16 of the 19 seeds, by up to 4.3 dB, so its figures are optimistic. Before this model, every seed lay more than 1 dB off at the bench polarity and the worst seed read 6.9 dB above the transistors' worst.

## Which path carries the mismatch leakage

Less the nominal run, the transistors' mismatch part lies along the phase of the nominal even part (within 20 degrees at all but two seeds), and its projection on that phase can be set beside the change of each side's leakage from its nominal value, taken to the output through the code's resistance and the model's i_cm.

| Seed | Transistors, mismatch part along the even phase (uV) | Model output side (uV) | Input side with mismatch (uV) |
|---|---|---|---|
| 1 | +85.7 | +67.7 | -26.3 |
| 2 | -51.6 | -99.0 | +134.3 |
| 3 | +69.3 | +26.0 | +129.8 |
| 4 | -24.0 | -8.0 | -65.6 |
| 5 | +150.1 | +134.9 | +55.9 |
| 6 | +25.7 | +43.4 | -61.8 |
| 7 | -40.4 | -74.3 | +99.5 |
| 8 | -126.0 | -103.3 | -8.7 |
| 9 | -52.6 | +3.3 |  |
| 10 | +16.3 | +13.5 |  |
| 11 | +102.3 | +69.2 |  |
| 12 | +8.0 | -11.9 |  |
| 13 | +161.8 | +80.9 |  |
| 14 | -34.6 | -25.9 |  |
| 15 | +76.9 | +59.3 |  |
| 16 | +94.5 | +126.2 |  |
| 18 | +50.9 | +17.4 |  |
| 19 | +10.1 | -10.2 |  |
| 20 | +77.5 | +118.7 |  |

Over the 19 seeds the output side's change correlates 0.89 with the transistors' mismatch part, with a slope of 0.96 and a residual of 35 uV rms against 80 uV rms of the transistors' part. The input side run with mismatch (seeds 1 to 8, from a model_mismatch run stopped when this was seen) correlates 0.05, with a spread of its own as large as the transistors' part.

The output side of the model follows the transistors seed by seed, and the input side's own mismatch part does not. So the leakage that mismatch adds is the loads' and CMFB's conversion of the common-mode current under the two-tone's swing, with the quad frozen in both states, which also agrees with the schematic split runs that put the active load first. The quasi-static quad term (leakage_switch) and the small-signal load term (leakage_load) of the first model are still printed by model_mismatch for comparison. Why the input-side run shows a mismatch part of its own that the transistors lack is not found. The model therefore takes the input side from the drawn core without mismatch (the run's libraries without their _mismatch sections), which is the even part of the drawn core, and takes all the mismatch from the output side.

What the model still misses:

- The nominal even part reads 15% low and the odd part 15% low at tt, so the model reads its IIP2 above the transistors' at most seeds. The output-window run gives most of the model's odd part (58 uV in one quad state at tt) and the input side's fifth order brings it to 72 uV, against 85 uV on transistors. The rest of the gap is not found.
- The output side's mismatch part follows the transistors with a slope near 1, but its residual of 35 uV rms is about 1 dB at a typical seed (seed 9 reads 2.4 dB low, seed 13 3.9 dB high).
- One common scale on the model's whole 5 MHz bin, fitted on seeds 1 to 10 as an estimate outside the model, came out at 1.21 and brought only 3 of the 9 check seeds within 1 dB, so a calibration of that kind was not put in the model.

## Runs

| Command | Runs | Wall time |
|---|---|---|
| `signoff sim benches/records.toml twotone --corner tt --samples 20 -j 2 --out build/records/twotone-111-plus` | transistors, bench polarity | 1,511 s |
| `signoff sim benches/records.toml twotone --corner tt --samples 20 -j 1 --at rfsign=-1 --out build/records/twotone-111-minus` | transistors, inverted tones; seed 17 failed | 2,584 s |
| `signoff sim benches/records.toml twotone --corner tt --out build/records/twotone-111-nom-plus`, and with `--at rfsign=-1` | transistors, no mismatch, 0 dB code | 154 s each, side by side |
| the same with `--at att1=0` | transistors, no mismatch, 4 dB code | about 150 s each |
| `signoff sim signoff/viomix.toml model --corner CORNER --out build/model-CORNER` | model, tt, slow_cold and fast_hot | 266, 276 and 286 s |
| `signoff sim signoff/viomix.toml model_mismatch --corner tt --samples 20 -j 2 --out build/records/model_mismatch` | model, 20 seeds | 2,067 s |
| `signoff sim signoff/viomix.toml model --corner tt` on a copy with tests/faults/narrow_boost_replica.patch applied | planted fault: gain error +0.90 dB, so model_gain fails as it must (IIP3 -10.55 dBm) | 324 s |
| `PYTHONPATH=python python3 -m viomix.model_seeds build/records/model_mismatch/spec/model_mismatch build/records/twotone-111-plus/spec/twotone build/records/twotone-111-minus/spec/twotone --minus-label tt_rfsign_-1.0 --fit 1-10 --check 11-20 --start 50n --stop 250n` | the comparison, as `make model-seeds` runs it | |

The inverted run of seed 17 stopped at 49.8 ns with "Timestep too small" in bias_gen's xq20a, so seed 17 has no figure at the worse polarity and counts as a miss. At the bench polarity it reads +39.40 dBm.
