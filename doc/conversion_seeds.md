# Conversion gain over fixed seeds

The conversion bench was run on the schematic over the 20 fixed mismatch seeds at slow_cold and fast_hot, with the bias generator's replica in four unit instances and its PTAT core in 4 + 32 units. These runs came before the active load was resized (fixed part 340u to 320u, controlled part 100u to 150u) for CMFB range, so they do not show the present circuit and must be repeated. The commands were `make conversion-seeds`, that is `signoff sim signoff/viomix.toml conversion --corner CORNER --samples 20 -j 2 --out build/records/conversion_CORNER` and `python3 -m viomix.seeds build/records/conversion_CORNER/spec/conversion`. Gain is in dB, supply current in mA and the common-mode offset is the output common mode less VCMREF in mV, each a transient average from 50 to 150 ns. The budget is a gain sigma below 0.15 dB with at least 11 dB at every seed.

## slow_cold

Without mismatch the run gives 14.14 dB, 3.00 mA and -68 mV.

```
  seed   gain_db   idd_ma  cm_offset_mv
     1    14.050    2.945         -46.7
     2    14.143    2.961         -83.3
     3    14.033    2.935         -48.4
     4    14.456    3.062        -321.0
     5    14.138    2.973         -59.0
     6    14.477    3.132        -107.7
     7    13.787    2.844          -9.4
     8    13.886    2.860         -32.5
     9    14.340    3.062        -140.2
    10    14.540    3.143        -204.0
    11    14.089    2.945         -73.2
    12    13.803    2.834         -16.5
    13    14.251    3.046         -99.5
    14    14.165    3.018         -60.3
    15    14.174    3.001        -109.0
    16    14.198    2.981         -78.1
    17    14.336    3.003        -247.3
    18    14.359    3.101        -104.4
    19    14.388    3.057        -240.7
    20    14.365    3.099        -380.5
  mean    14.199    3.000        -123.1
 sigma     0.216    0.091         102.8
 worst    13.787    3.143        -380.5
```

Every seed keeps more than 13.7 dB, but the gain sigma of 0.216 dB misses the 0.15 dB budget, and the common mode fails. Five seeds sit more than 150 mV below VCMREF, and seed 20 puts the outputs at 0.56 V, where the quad saturates. The gain follows the supply current at about 2.4 dB/mA, so both come from the spread of the gm current, which the replica still dominates (3.8 mV of VT sigma over four units against 1.7 mV for one gm device). A rerun of seed 20 with the inner nodes saved showed the CMFB amplifier at the end of its range, with VCMFB at 0.27 V against 0.30 V without mismatch and its tail at 0.13 V.

## fast_hot

Without mismatch the run gives 13.76 dB, 4.50 mA and -29 mV.

```
  seed   gain_db   idd_ma  cm_offset_mv
     1    13.668    4.427         -13.0
     2    13.814    4.457         -39.2
     3    13.702    4.408         -18.4
     4    14.052    4.616         -85.1
     5    13.780    4.480         -26.4
     6    14.059    4.684         -54.0
     7    13.528    4.330           7.0
     8    13.665    4.351         -12.9
     9    13.909    4.580         -63.8
    10    14.058    4.692         -60.3
    11    13.690    4.401         -28.2
    12    13.538    4.306           6.0
    13    13.820    4.564         -40.5
    14    13.750    4.516         -28.0
    15    13.766    4.494         -51.0
    16    13.857    4.483         -32.8
    17    13.965    4.532         -78.8
    18    13.925    4.637         -44.7
    19    13.941    4.584         -69.7
    20    14.149    4.658         -90.5
  mean    13.832    4.510         -41.2
 sigma     0.175    0.117          28.1
 worst    13.528    4.692         -90.5
```

Every seed keeps more than 13.5 dB and the common mode stays within about 90 mV of VCMREF, but the gain sigma of 0.175 dB also misses the budget.

## What limits the spread

- The replica matches the gm devices only as well as its area allows. Four units cost 0.2 mA at tt, and reaching the 1.7 mV of one gm device would take 20 units, about 1.3 mA.
- With the LO running the gm drains sit near 0.40 V, while the replica drain is held near 0.25 V, so the gm pair carries more than 20 times the replica current and the controlled quarter of the loads starts near the top of its range (common mode 68 mV low at slow_cold without mismatch). A scratch run at tt with R3 shorted raised the replica drain to 0.31 V and moved the offset from -37 to +11 mV and the supply current from 3.65 to 3.51 mA. It was not adopted, because the benches that stop or freeze the LO would then start near the bottom of the range, and its gain and corners were not run.
- At slow_cold the CMFB tail sits at 0.13 V, so the amplifier's largest output current is small.
