# Crossing corners

The locked corners pair slow MOS devices with the low supply and the cold end, and fast devices with the high supply and the hot end. The specification allows 1.43 to 1.57 V and -20 to 85 C at any process corner, so we also run five corners that cross them:

| Corner | MOS | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| fast_hot_low | ff | 1.43 V | 85 C | bcs |
| slow_cold_high | ss | 1.57 V | -20 C | wcs |
| fast_cold_high | ff | 1.57 V | -20 C | bcs |
| slow_cold_fast_passives | ss | 1.43 V | -20 C | bcs |
| fast_hot_slow_passives | ff | 1.57 V | 85 C | wcs |

These corners are rows of our own in signoff/crossings.toml, which CI runs with the locked configurations (`make crossings` runs it alone). Each row holds the locked limit of its figure at the five crossing corners. The first run, on the schematic before the core was drawn, found one failure, which is mended below. fast_cold_high came later and found another, the CMFB margin with the quad frozen, which cmfb_amp's C3 and C4 mend ("CMFB margin at ff, 1.57 V, -20 C" in the design notes).

| Figure | Limit | fast_hot_low | slow_cold_high | fast_cold_high | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|---|---|
| conversion.gain_db | at least 11 dB | 12.80 | 13.09 | 12.58 | 12.43 | 13.50 |
| pole.pole_mhz | at least 30 MHz | 48.51 | 35.42 | 48.57 | 48.10 | 35.50 |
| cmfb.phase_margin_deg | at least 55 deg | 71.17 | 65.10 | 60.13 | 68.67 | 66.43 |
| bias.phase_margin_deg | at least 55 deg | 71.82 | 75.65 | 71.81 | 72.86 | 73.95 |

These come from signoff/crossings.toml in CI on a clean clone of 89c6e19, every leaf extracted, without mismatch. The CMFB margin is the least over the four gain codes with the LO at rest and with the quad frozen in either state.

## First run

The first run was on the schematic with the core's wire-load estimates, without mismatch (seed 1), through `signoff sim` on the four corners added to the locked configuration, two ngspice jobs, 2 min 35 s of wall time.

### Benches run

Only the shortest bench of each block was run, once at each crossing corner: conversion (a 150 ns transient), pole, cmfb and bias (AC decks, cmfb with a short common-mode step). The powerup, steps and noise benches were not run at any crossing corner, and neither was any mismatch sample, so the rows function, function_tt, quad_vce, step_1 to step_3 and noise_figure have no figures here.

### Results

| Figure | Limit | fast_hot_low | slow_cold_high | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|---|
| conversion.gain_db | at least 11 dB | 13.55 | 14.26 | 13.61 | 14.36 |
| conversion.idd_ma | at most 4.0 mA, tt only | 4.48 | 3.02 | 3.51 | 3.84 |
| pole.pole_mhz | at least 30 MHz | 48.19 | 34.34 | 46.92 | 34.69 |
| cmfb.phase_margin_deg | at least 55 deg | 91.38 | 60.83 | 64.29 | 70.02 |
| bias.phase_margin_deg | at least 55 deg | 67.00 | 71.67 | no figure | 70.55 |

The bias bench gives no figure at slow_cold_fast_passives, because the VBE loop of bias_gen reads as positive feedback there (see below). This is a failure, and the only one of the run. Every other figure meets its limit. The supply current exceeds 4.0 mA at fast_hot_low, as it does at the locked fast_hot corner (4.50 mA), and the row holds it at tt only.

For comparison, the same benches at the locked corners (schematic, `signoff sim signoff/viomix.toml BENCH --corner tt,slow_cold,fast_hot -j 2`) give:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| conversion.gain_db | 14.11 | 14.22 | 13.74 |
| conversion.idd_ma | 3.66 | 3.00 | 4.50 |
| pole.pole_mhz | 40.11 | 34.51 | 47.27 |
| cmfb.phase_margin_deg | 64.40 | 64.68 | 71.57 |
| bias.phase_margin_deg | 69.39 | 71.75 | 66.94 |

Three figures reach a new worst case at a crossing corner, although each by a small step. The lowest gain is at fast_hot_low (13.55 dB against 13.74 dB), the lowest pole at slow_cold_high (34.34 MHz against 34.51 MHz) and the least CMFB margin at slow_cold_high (60.83 deg against 64.40 deg), so the locked corners do not bound these figures.

### Common mode

The benches also print the output common mode. With the LO running (conversion bench, average from 50 to 150 ns) it sits close to VCMREF at every crossing corner:

| | fast_hot_low | slow_cold_high | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| Output common mode less VCMREF, LO running | +0.4 mV | +11.3 mV | -24.7 mV | +29.9 mV |
| Output common mode, LO stopped (cmfb bench) | 1.004 V | 1.057 V | 0.955 V | 1.098 V |
| CMFB DC loop gain, code 111 | 17.5 dB | 38.8 dB | 34.3 dB | 27.4 dB |

The CMFB loop gain at fast_hot_low is the lowest of all seven corners (25.6 dB at fast_hot, 31.9 dB at tt). With the LO stopped, the output common mode sits 67 mV above VCMREF, and the fixed loads have 0.99 V of VSG but only 0.43 V of VSD (0.49 V at fast_hot), which points at a low output resistance of the loads (op runs of the bias deck, LO stopped). The margin is 91 deg and no row is missed, so we left this as an observation. It adds to the lopsided CMFB range recorded in "Design notes", and the LO-stopped benches at 1.43 V with ff devices are where it shows first.

## VBE loop at slow_cold_fast_passives

The bias post script stops on the VBE loop, whose loop gain has a phase of -180 deg at 1 mHz with 117 dB of magnitude, and rises to -90 deg by 100 Hz. Above 100 Hz the loop gain matches the one at slow_cold within 3 dB. The loop therefore holds a right-half-plane pole near 1 Hz. The closed loop can then be stable only by a Nyquist encirclement, which the bias bench cannot judge, and its margin cannot be read. No transient long enough to show whether it holds was run (the pole is near 1 Hz, and the conversion bench lasts 150 ns).

The cause is the self-heating of Q1A to Q1D, the failure that "Design notes" records for a single Q1. Their heating gives the IBIAS node a negative conductance that cancels most of its positive conductance (mostly the Early conductance of Q1). The loop gain scales with the inverse of the net conductance at IBIAS, so we compared the VBE loop gain at 1 mHz with and without self-heating in Q1A to Q1D alone (scratch copies of the bias deck, `selft=0` on those four devices only):

| Corner | With heating | Without heating | Heating term as a share of the other conductance |
|---|---|---|---|
| tt | 116.4 dB | 91.9 dB | -94% |
| slow_cold | 110.1 dB | 92.9 dB | -86% |
| fast_hot | 93.9 dB | 85.9 dB | -60% |
| fast_hot_low | 102.5 dB | 88.3 dB | -80% |
| slow_cold_high | 109.8 dB | 92.9 dB | -86% |
| slow_cold_fast_passives | 117.0 dB at -180 deg | 93.1 dB | -106% |
| fast_hot_slow_passives | 87.5 dB | 83.5 dB | -37% |

The net conductance is only 6% of its heat-free value at tt, and it changes sign at ss with bcs passives, which gives the positive-feedback reading. The very high DC loop gain at tt (116 dB) is the same effect. The pulldown chain M5A to M5D carries 0.22 uA but adds only about 1% of the conductance, because it acts as a current source.

### Fix

Setting Nx=2 on Q1A to Q1D halves the thermal resistance of each unit (the kit scales it as (4/Nx)^0.9) at the same current, so the heating term falls to about half. The 32 PTAT units go to Nx=2 as well, which keeps the density ratio of 60 and leaves R2 unchanged. Q1 then sits 16 to 22 mV lower in VBE, so R1 must be shortened to keep the CTAT unit near 6.7 uA. With this change the heating term is -52% of the other conductance at tt and -56% at slow_cold_fast_passives, and `make crossings` gives a bias margin at every crossing corner (R1 at 104.8u):

| Figure | fast_hot_low | slow_cold_high | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|
| bias.phase_margin_deg | 67.01 | 71.66 | 68.26 | 70.55 |
| VBE loop DC gain | 93.2 dB | 97.6 dB | 99.3 dB | 85.3 dB |

The other crossing figures moved by less than 0.01 dB, 0.02 MHz and 0.2 deg. At the locked corners the change moves every figure by a small amount, and some of them down (schematic, `signoff sim signoff/viomix.toml BENCH --corner tt,slow_cold,fast_hot -j 2`):

| Figure | Corner | Before | R1 105.8u | R1 104.8u |
|---|---|---|---|---|
| conversion.gain_db | tt | 14.109 | 14.103 | 14.104 |
| | slow_cold | 14.221 | 14.214 | 14.217 |
| | fast_hot | 13.741 | 13.738 | 13.737 |
| conversion.idd_ma | tt | 3.659 | 3.655 | 3.658 |
| pole.pole_mhz | tt | 40.108 | 40.104 | 40.115 |
| | slow_cold | 34.509 | 34.511 | 34.519 |
| | fast_hot | 47.266 | 47.241 | 47.262 |
| cmfb.phase_margin_deg | tt | 64.40 | 64.37 | 64.50 |
| | slow_cold | 64.68 | 64.65 | 64.65 |
| | fast_hot | 71.57 | 71.10 | 71.51 |
| bias.phase_margin_deg | tt | 69.39 | 69.40 | 69.38 |
| | slow_cold | 71.75 | 71.76 | 71.73 |
| | fast_hot | 66.94 | 66.97 | 66.95 |

R1 at 105.8u restores the CTAT unit at tt within 0.1%. Because the lower current density also steepens the VBE temperature slope, the CTAT unit still moves by -0.9% at fast_hot and +0.6% at slow_cold, and the bias outputs move by up to 1.7 mV (VBQ at fast_hot). R1 at 104.8u (about +1% of CTAT current) brings the figures closer, but gain, pole and both margins still fall by up to 0.005 dB, 0.004 MHz and 0.06 deg at one locked corner or another. These steps are far inside every limit, so we took the fix with R1 at 104.8u. The bias row at slow_cold_fast_passives now reads 68.26 deg.

The powerup bench with the fix (R1 at 104.8u, `signoff sim signoff/viomix.toml powerup --corner tt,slow_cold,fast_hot -j 2`, 22 min) gives 14.12, 14.16 and 13.77 dB and a largest quad VCE of 0.77, 0.75 and 0.79 V at tt, slow_cold and fast_hot. The powerup bench was not rerun without the fix. "Viomix", section Results, gives 14.11, 14.15 and 13.76 dB and 0.77, 0.75 and 0.79 V from the last CI run, whose conversion figures match the ones above. The steps and noise benches were not run with the fix.

## Not run

- The powerup, steps and noise benches were not run at the crossing corners.
- No mismatch samples were run at the crossing corners.
- The bias_gen fix was run through the conversion, pole, cmfb, bias and powerup benches here, and through every bench at the locked corners by CI, without mismatch at the crossing corners.
- The low CMFB loop gain at fast_hot_low was not traced further than the operating point of the loads.
