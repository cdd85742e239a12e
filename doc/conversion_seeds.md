# Conversion gain over fixed seeds

## Every leaf drawn

Before bias_gen gained its IBIAS loss devices (ff6d42e), which changed every seed's mismatch draws, `make conversion-seeds JOBS=6` ran the conversion bench over the 20 fixed mismatch seeds at slow_cold, fast_hot and fast_hot_low with every leaf drawn and simulated from its merged extraction (the mirrored core, rf_input, lo_input, cmfb_amp and bias_gen), without the wiring between the leaves. It took 2,286 s.

| Corner | Mean gain | Sigma | Lowest seed |
|---|---|---|---|
| slow_cold | 13.06 dB | 0.182 dB | 12.76 dB |
| fast_hot | 12.88 dB | 0.120 dB | 12.65 dB |
| fast_hot_low | 12.80 dB | 0.131 dB | 12.55 dB |

Every seed keeps at least 12 dB at every corner run. The sigma still misses its 0.15 dB budget at slow_cold (0.182 dB), and the miss stays in signoff/pending. Each drawn Nx=2 unit of bias_gen is two kit cells with a draw each, which the schematic does not have ("Drawing the leaves" in the design notes).

## Core drawn alone

The conversion bench was run over the 20 fixed mismatch seeds at slow_cold, fast_hot and fast_hot_low on the present circuit: the mirrored core from our merged extraction with the window sizes of "Output window" in the design notes, and rf_input, lo_input, cmfb_amp and bias_gen as schematics. The command was `make conversion-seeds JOBS=3`, which takes fast_hot_low from signoff/crossings.toml. Each table gives the gain in dB, the supply current in mA and the output common mode less VCMREF in mV, per seed, with the mean, sigma and worst.

| Corner | Mean gain | Sigma | Lowest seed |
|---|---|---|---|
| slow_cold | 13.10 dB | 0.178 dB | 12.65 dB |
| fast_hot | 12.92 dB | 0.126 dB | 12.62 dB |
| fast_hot_low | 12.84 dB | 0.136 dB | 12.52 dB |

Every seed keeps at least 12 dB at every corner run, the budget for the 11 dB row. The sigma misses its 0.15 dB budget at slow_cold, where bias_gen's gm replica sets it, and the miss stays in signoff/pending.

### slow_cold (ss, 1.43 V, -20 C)

```
seed   gain_db   idd_ma  cm_offset_mv
     1    13.348    3.011         -35.6
     2    13.225    2.971         -14.9
     3    13.318    3.027         -12.0
     4    12.999    2.849          10.9
     5    12.868    2.803          34.6
     6    13.153    2.942          -4.9
     7    13.174    2.946         -12.3
     8    13.023    2.890          13.4
     9    13.022    2.884           7.8
    10    13.020    2.869           9.8
    11    13.030    2.861          10.3
    12    12.652    2.710          43.5
    13    13.272    2.958         -23.8
    14    12.923    2.826          25.1
    15    13.076    2.899          14.1
    16    13.128    2.900          -0.9
    17    13.210    2.974         -25.7
    18    13.380    3.022         -46.8
    19    13.143    2.897          -0.6
    20    12.944    2.851           8.6
  mean    13.095    2.904           0.0
 sigma     0.178    0.079          22.7
 worst    12.652    3.027         -46.8
```

### fast_hot (ff, 1.57 V, 85 C)

```
seed   gain_db   idd_ma  cm_offset_mv
     1    13.114    4.639         -19.1
     2    12.975    4.577          -3.0
     3    13.043    4.657           5.7
     4    12.901    4.438          19.0
     5    12.770    4.384          47.9
     6    13.005    4.586           4.5
     7    12.957    4.555           2.8
     8    12.819    4.481          29.9
     9    12.824    4.476          18.4
    10    12.881    4.473          18.9
    11    12.966    4.494          17.3
    12    12.617    4.254          50.1
    13    13.041    4.566          -7.0
    14    12.784    4.398          31.7
    15    12.861    4.475          27.9
    16    12.953    4.490           6.7
    17    12.925    4.576          -2.7
    18    13.101    4.622         -26.7
    19    13.037    4.516           7.9
    20    12.804    4.441          17.9
  mean    12.919    4.505          12.4
 sigma     0.126    0.097          19.7
 worst    12.617    4.657          50.1
```

### fast_hot_low (ff, 1.43 V, 85 C)

```
seed   gain_db   idd_ma  cm_offset_mv
     1    13.054    4.611         -51.1
     2    12.902    4.551         -29.4
     3    12.965    4.628         -22.6
     4    12.820    4.414          -4.5
     5    12.666    4.360          27.2
     6    12.928    4.559         -21.7
     7    12.882    4.528         -23.6
     8    12.727    4.455           7.1
     9    12.740    4.451          -5.0
    10    12.796    4.449          -4.5
    11    12.884    4.468          -7.0
    12    12.515    4.232          30.7
    13    12.969    4.539         -35.3
    14    12.695    4.374          10.9
    15    12.770    4.450           4.8
    16    12.878    4.466         -18.1
    17    12.856    4.549         -31.2
    18    13.042    4.594         -59.4
    19    12.961    4.490         -17.8
    20    12.721    4.416          -5.6
  mean    12.839    4.479         -12.8
 sigma     0.136    0.095          23.1
 worst    12.515    4.628         -59.4
```

## First drawn core

These runs are of the first drawn core, before the mirrored drawing and the window change.

The conversion bench was run over the 20 fixed mismatch seeds at slow_cold and fast_hot on the circuit of that time: the drawn core from our merged extraction, the resized active load (fixed part 320u, controlled part 150u) and bias_gen with Q1 and its PTAT units at Nx=2. The command was `make conversion-seeds`, that is `signoff sim signoff/viomix.toml conversion --corner CORNER --samples 20 --out build/records/conversion_CORNER` and `python3 -m viomix.seeds build/records/conversion_CORNER/spec/conversion`, here with four runs at a time for each corner (about 8 minutes a corner). Gain is in dB, supply current in mA and the common-mode offset is the output common mode less VCMREF in mV, each a transient average from 50 to 150 ns. The budget is a gain sigma below 0.15 dB with at least 11 dB at every seed.

The seeds draw in netlist order, so seed N of this run is not seed N of the schematic runs below.

## slow_cold, extracted core

Without mismatch the run gives 14.15 dB, 3.00 mA and -8 mV.

```
  seed   gain_db   idd_ma  cm_offset_mv
     1    14.423    3.081         -37.1
     2    14.226    3.037         -18.9
     3    14.367    3.110         -17.3
     4    14.042    2.920           4.8
     5    13.861    2.872          25.8
     6    14.205    3.016          -9.9
     7    14.215    3.025         -18.6
     8    14.040    2.969           5.7
     9    14.069    2.969          -1.1
    10    14.037    2.944           1.8
    11    14.053    2.925           6.4
    12    13.667    2.775          34.7
    13    14.254    3.029         -28.1
    14    13.984    2.906          15.4
    15    14.158    2.981           5.6
    16    14.174    2.973          -7.3
    17    14.290    3.053         -30.0
    18    14.475    3.101         -54.2
    19    14.188    2.972          -7.0
    20    14.030    2.935          -0.5
  mean    14.138    2.980          -6.5
 sigma     0.189    0.081          21.3
 worst    13.667    3.110         -54.2
```

## fast_hot, extracted core

Without mismatch the run gives 13.66 dB, 4.48 mA and +25 mV.

```
  seed   gain_db   idd_ma  cm_offset_mv
     1    13.927    4.597          -2.6
     2    13.698    4.526          13.5
     3    13.795    4.631          18.9
     4    13.652    4.398          33.4
     5    13.432    4.348          62.1
     6    13.767    4.550          18.8
     7    13.710    4.524          16.2
     8    13.521    4.451          43.1
     9    13.567    4.451          30.3
    10    13.595    4.437          32.1
    11    13.685    4.441          34.9
    12    13.292    4.207          67.0
    13    13.736    4.519           9.2
    14    13.538    4.371          43.4
    15    13.636    4.454          39.3
    16    13.717    4.451          20.9
    17    13.725    4.545          10.9
    18    13.937    4.588         -12.4
    19    13.796    4.480          21.9
    20    13.589    4.417          29.3
  mean    13.666    4.469          26.5
 sigma     0.154    0.098          19.4
 worst    13.292    4.631          67.0
```

Every seed keeps more than 13.2 dB, and the common mode stays within -54 and +67 mV of VCMREF. The gain sigma is 0.189 dB at slow_cold and 0.154 dB at fast_hot, so it still misses the 0.15 dB budget at both corners, and signoff/pending lists it. The split runs below show that bias_gen sets it, and "Design notes" records the attempt to give the gm replica more area at the same current.

## Earlier runs on the schematic

The runs below came before the core was drawn and before the bias_gen heating fix, on the schematic with the wire-load estimates, and are kept for the split by mismatch group.

The conversion bench was run on the schematic over the 20 fixed mismatch seeds at slow_cold and fast_hot, with the bias generator's replica in four unit instances, its PTAT core in 4 + 32 units and the resized active load (fixed part 320u, controlled part 150u). The commands were `make conversion-seeds`, that is `signoff sim signoff/viomix.toml conversion --corner CORNER --samples 20 -j 2 --out build/records/conversion_CORNER` and `python3 -m viomix.seeds build/records/conversion_CORNER/spec/conversion`. Gain is in dB, supply current in mA and the common-mode offset is the output common mode less VCMREF in mV, each a transient average from 50 to 150 ns. The budget is a gain sigma below 0.15 dB with at least 11 dB at every seed.

Both corners took 24.7 minutes of wall time with two runs at a time. At that time `make conversion-seeds` stopped with an error after the fast_hot simulation, because `signoff sim` judges the supply current row (at most 4 mA, stated at tt only) at fast_hot as well and exits with status 1 at 4.50 mA, so the two tables below were printed with the `python3 -m viomix.seeds` command above. The target now lets status 1 pass and leaves it to viomix.seeds to fail on any sample without a figure.

### slow_cold

Without mismatch the run gives 14.22 dB, 3.00 mA and -12 mV.

```
  seed   gain_db   idd_ma  cm_offset_mv
     1    14.135    2.951          -1.6
     2    14.222    2.967         -20.8
     3    14.116    2.941          -2.1
     4    14.496    3.089         -46.2
     5    14.222    2.979          -9.9
     6    14.538    3.140         -24.0
     7    13.878    2.848          21.3
     8    13.976    2.865           6.1
     9    14.396    3.071         -31.0
    10    14.572    3.157         -35.7
    11    14.170    2.951         -14.1
    12    13.894    2.839          17.8
    13    14.321    3.053         -20.2
    14    14.243    3.025          -6.9
    15    14.245    3.008         -25.9
    16    14.279    2.987         -16.3
    17    14.377    3.021         -41.7
    18    14.424    3.109         -22.8
    19    14.420    3.075         -40.0
    20    14.617    3.134         -49.9
  mean    14.277    3.010         -18.2
 sigma     0.211    0.095          20.0
 worst    13.878    3.157         -49.9
```

Every seed keeps more than 13.8 dB, but the gain sigma of 0.211 dB misses the 0.15 dB budget. The common mode now holds. Every seed stays between -50 and +21 mV of VCMREF with a sigma of 20 mV, where the run before the resize had five seeds more than 150 mV low and one at 0.56 V on the outputs. The gain follows the supply current at about 2.2 dB/mA (correlation 0.98), and the gain left over after that fit has a sigma of only 0.04 dB. Both still come from the spread of the gm current.

### fast_hot

Without mismatch the run gives 13.74 dB, 4.50 mA and +21 mV.

```
  seed   gain_db   idd_ma  cm_offset_mv
     1    13.649    4.430          31.4
     2    13.799    4.461          12.1
     3    13.680    4.412          28.3
     4    14.018    4.621         -11.0
     5    13.763    4.484          20.6
     6    14.019    4.689           6.6
     7    13.512    4.333          45.9
     8    13.651    4.354          31.2
     9    13.882    4.585           0.2
    10    14.018    4.698           4.1
    11    13.673    4.405          21.1
    12    13.522    4.309          46.2
    13    13.794    4.569          16.0
    14    13.721    4.521          23.1
    15    13.750    4.499           6.4
    16    13.840    4.487          18.2
    17    13.945    4.537         -10.1
    18    13.892    4.641          12.9
    19    13.913    4.589          -2.9
    20    14.112    4.664         -13.2
  mean    13.808    4.514          14.4
 sigma     0.168    0.118          17.3
 worst    13.512    4.698          46.2
```

Every seed keeps more than 13.5 dB and the common mode stays between -13 and +46 mV of VCMREF, but the gain sigma of 0.168 dB also misses the budget. The gain follows the supply current at about 1.3 dB/mA (correlation 0.93).

### Mismatch groups at slow_cold

To find the group behind the gain sigma, we repeated the slow_cold run with the mismatch of one group removed. `make conversion-seeds-no-GROUP` sets mm_ok=0 on the devices of that group in a netlist copy under build/variants and runs `signoff sim build/variants/no-GROUP/records.toml conversion --corner slow_cold --samples 20 --out build/records/conversion_slow_cold-no-GROUP`, then the same summary (CORNER=fast_hot picks the other corner). The groups are the ones of the two-tone split runs:

| Group | Cell | Devices with mm_ok=0 |
|---|---|---|
| bias | bias_gen | 113 |
| quad | switch_quad | 16 |
| pair | gm_pair | 2 |
| loads | active_load | 4 |

mm_ok=0 reshuffles the draws of every other device, so seed N of a split run is not seed N of the whole run, and the runs compare as distributions only. With 20 seeds a sigma is known to about 0.8 to 1.4 times its value (90% chi-square range), and two sigmas differ clearly only when their ratio is above about 1.5.

| Run | Gain sigma (dB) | Lowest gain (dB) | Mean gain (dB) | Supply sigma (mA) | CM offset sigma (mV) | Largest CM offset (mV) |
|---|---|---|---|---|---|---|
| whole | 0.211 | 13.878 | 14.277 | 0.095 | 20.0 | -49.9 |
| without bias | 0.060 | 14.113 | 14.219 | 0.032 | 8.4 | -24.0 |
| without quad | 0.231 | 13.755 | 14.212 | 0.098 | 32.6 | -121.9 |
| without pair | 0.184 | 13.980 | 14.308 | 0.084 | 22.1 | -54.0 |
| without loads | 0.214 | 13.896 | 14.233 | 0.091 | 25.2 | -65.5 |

The bias generator sets the gain spread. Without its mismatch the sigma falls to 0.060 dB, inside the 0.15 dB budget, and the supply current sigma falls from 0.095 to 0.032 mA, so about 0.20 dB of the 0.211 dB comes from bias_gen. Removing the mismatch of the quad, the gm pair or the loads leaves the sigma between 0.184 and 0.231 dB, within the scatter of 20 seeds. The bias group holds the replica and the PTAT core together, and these runs do not tell the two apart. The fast_hot split was not run.

### What limits the spread

- The replica matches the gm devices only as well as its area allows, and bias_gen is the group that sets the gain sigma. Four units cost 0.2 mA at tt, and reaching the 1.7 mV of one gm device would take 20 units, about 1.3 mA.
- The resize fixed the common mode but not the gain spread. With the LO running the gm drains sit higher than the replica drain, which is held near 0.25 V, so every error of the replica current reaches the gm pair and the gain. Before the resize a scratch run at tt with R3 shorted raised the replica drain to 0.31 V and moved the offset from -37 to +11 mV and the supply current from 3.65 to 3.51 mA. It was not adopted and has not been repeated on the present circuit.
- Before the resize a rerun of the worst slow_cold seed showed the CMFB tail at 0.13 V, which leaves the amplifier little output current. That rerun has not been repeated on the present circuit.
