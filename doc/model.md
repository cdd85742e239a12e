# Baseband model

The baseband model (model/viomix_model.sv) takes the complex envelope of the source EMF, relative to the LO, to the two IF outputs. It runs in Icarus Verilog and in Verilator, and the two agree to the last printed digit on a -25 dBm two-tone (test_model.py). Every parameter is fitted at the corner and seed of the run from block runs of the circuit that the transistor benches simulate, with the drawn core extracted. The model bench (`model`) and the mismatch bench (`model_mismatch`) are signoff commands that run the block decks, fit, run the model in Icarus and print the figures.

## Equations

Per time step of 0.1 ns, with x the gate envelope and p its squared magnitude:

| Stage | Equation | Parameters from |
|---|---|---|
| Input coupling | x = source_to_gate (emf + noise) | model_rf, AC at 2.15 GHz |
| Transconductor, boost and quad | i_rf = emitter_loss (gm1 + 3/4 gm3 p + 5/8 gm5 p^2) x | model_stack, DC, six quad base levels |
| Downconversion | i_if = conversion Re(exp(-j conversion_phase) i_rf) | model_switch (DC over the LO voltage) and model_lo (AC at the LO and its odd harmonics) |
| Pair IM2 | i_cm = im2_cm p / 2 | model_stack |
| IM2 leakage | i_out = i_if + (leakage_switch + leakage_load) i_cm | model_switch (common-mode gate step) and model_output (common-mode test current at 5 MHz) |
| Output network | one pole, resistance_k and pole_k of each code | model_output, AC at 10 MHz |
| Output limit | v + limit3 v^3 + limit5 v^5, held beyond limit_max | model_limit, DC of the quad with its loads |
| Common mode | cm_output + cm_transimpedance i_cm, each output held above cm_low, the lowest output that the loaded sweep reaches | model_output and model_limit |
| Input noise | a seeded Gaussian of noise_density in each quadrature | noise bench, DSB noise figure |

Each block deck instantiates rf_input, lo_input, mixer_core, cmfb_amp and bias_gen in viomix_top's order and forces the nets it needs (the bases, the gates, the outputs held at a copy of VCMREF). A seed therefore draws the same mismatch as in the two-tone bench. `make model-seeds` checks this at seed 5, where the areas of the 16 quad devices and the 43 bias_gen bipolars agree exactly between the two-tone run and the model's block run (VBE at a fixed current differs by 0.000 uV).

The load term keeps only the part of the 5 MHz response in phase with the output network. The quadrature part, about 0.3 Ohm per ampere of common-mode current without mismatch at tt (from the imbalance of the extracted capacitance), is dropped.

The drain range of the running LO enters through the weights. The LO at the bases is built from the source's trapezoid and the AC transfer of lo_input at its odd harmonics, the quad's switching function and drain voltage are read along it from the DC sweep over the LO voltage, and each transconductor term is averaged over one LO period with the weight of the switching function's fundamental. At tt the drains move from 0.30 V at the crossing to 0.41 V at the LO peak.

## Figures at the corners

From `signoff sim signoff/viomix.toml model --corner CORNER`, extracted core, before the CI run that the datasheet quotes.

| Corner | Model IIP3 | Transistor IIP3 (`make twotone-extracted`) | Model gain | Transistor gain (conversion transient) | Gain error |
|---|---|---|---|---|---|
| tt | -3.28 dBm | -2.71 dBm | 14.01 dB | 14.04 dB | -0.03 dB |
| slow_cold | -0.81 dBm | -1.23 dBm | 14.12 dB | 14.15 dB | -0.02 dB |
| fast_hot | -3.97 dBm | -3.67 dBm | 13.61 dB | 13.66 dB | -0.04 dB |

The model's IIP3 lies within 0.6 dB of the transistors at each corner. Both are set by the output limit, where the loads near triode at the top of the swing and the quad's base-collector junction is forward biased at the bottom. The fitted transconductor terms alone would put IM3 about 30 dB lower (hand estimate from the tt fit). One model run takes about 110 s at tt, most of it the conversion transient that the gain error needs.

The model's 5 MHz common mode is 8.0 mV at tt against 8.4 mV on transistors. The model's nominal 5 MHz differential product is 36 uV at 9 degrees against 76 uV at 103 degrees on transistors, so the model's output limit carries only about half of the fifth-order product (3f1 - 2f2) that falls into the IM2 bin, and at another phase.

## IIP2 over the 20 seeds

`make model-seeds` runs model_mismatch at the 20 seeds of the iip2 row (tt) and sets each seed beside `make twotone-seeds` on the same extracted core. Nothing is calibrated, so every seed is a check seed.

| Seed | Transistors IIP2 (dBm) | Model IIP2 (dBm) | Model less transistors (dB) |
|---|---|---|---|
| 1 | 39.77 | 42.85 | +3.08 |
| 2 | 48.89 | 53.44 | +4.55 |
| 3 | 41.53 | 46.81 | +5.28 |
| 4 | 44.79 | 43.39 | -1.40 |
| 5 | 35.97 | 56.98 | +21.01 |
| 6 | 43.03 | 48.18 | +5.16 |
| 7 | 48.32 | 52.35 | +4.03 |
| 8 | 40.88 | 57.18 | +16.29 |
| 9 | 44.58 | 49.94 | +5.35 |
| 10 | 43.12 | 49.69 | +6.57 |
| 11 | 38.82 | 43.09 | +4.27 |
| 12 | 43.18 | 58.14 | +14.96 |
| 13 | 36.07 | 43.55 | +7.48 |
| 14 | 45.59 | 47.97 | +2.37 |
| 15 | 40.06 | 55.58 | +15.52 |
| 16 | 38.73 | 48.81 | +10.08 |
| 17 | 39.40 | 47.93 | +8.53 |
| 18 | 41.78 | 59.95 | +18.17 |
| 19 | 44.86 | 58.03 | +13.18 |
| 20 | 39.43 | 55.71 | +16.28 |

The model misses both checks. Every seed lies more than 1 dB from the transistors, and the model's worst seed (+42.8 dBm, seed 1) reads 6.9 dB above the transistors' worst (+36.0 dBm, seed 5). The model's iip2 row therefore passes on a model that lacks the main IM2 path, and the miss is listed in signoff/pending. The transistors' own worst seed meets +35 dBm.

What the runs show:

- Less the nominal product, the transistors' 5 MHz outputs lie within 10 degrees of the phase of the model's leakage path (a current proportional to i_cm, injected at the outputs). Their spread is equal to a leakage of 3.6e-3 rms, against 1.8e-3 rms for the model's quad term and 1.7e-3 rms for its load term.
- Seed by seed the transistors' leakage does not follow the model's terms. Its correlation with leakage_switch + leakage_load over the 20 seeds is 0.30, and no other fitted quantity (pair or quad current offset, output offset, the even term of the loaded sweep, gm, output common mode) reaches 0.4.
- We tried three ways to find the path, each on the seeds above. First, the quasi-static quad term from the DC sweep over the LO voltage and the load term from a common-mode test current at 5 MHz with the quad frozen, which is the model as built. Second, a transient with the LO running and a common-mode step at the gates (a scratch deck, not kept: the conversion bench's LO source, gates held at VBN and stepped 2.5 mV in common mode, outputs held at a copy of VCMREF, differential and sum output currents averaged over 20 LO periods after 2.8 ns, at seeds 2, 5, 8 and 13), which gave 2.1e-3, 0.2e-3, -0.7e-3 and 2.2e-3 against 2.6e-3, 1.2e-3, -0.2e-3 and 3.1e-3 quasi-static, and -2.0e-3, 6.7e-3, -5.6e-3 and 7.4e-3 on the transistors. Third, the even term of the loaded DC sweep, an output offset acting on the output limit, which predicts 4 to 140 uV with no relation to the transistors.

The path that sets the transistors' IM2 is thus neither the quasi-static nor the running-LO switching offset, nor the frozen loads. Mending the model needs that path first.
