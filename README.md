# Viomix

Viomix is a current-boosted, double-balanced active downconversion mixer for a direct-conversion cellular receiver, on IHP SG13G2. It takes a 2.14 GHz RF signal from an AC-coupled LNA straight to baseband and drives an unbuffered baseband filter, with at least 11 dB of voltage conversion gain on 1.43 to 1.57 V from -20 to 85 C.

An sg13_lv NMOS pseudo-differential pair turns the RF voltage into current, and an npn13G2 quad commutates it at the LO. Long-channel sg13_hv PMOS boost sources feed 30% of the transconductor current, so the quad and the loads carry less DC current and the load can be a high impedance within the supply. Long-channel sg13_hv PMOS loads, about a third of each under common-mode feedback, turn the current back into a voltage across rppd pairs. Three switched rppd pairs give 4 dB steps, and cap_cmim capacitors from each output to VSS place the first baseband pole near 41 MHz at tt. Every bias comes from one reference current through a VBE-referenced generator with a PTAT share that holds the gain over corners. The design follows the current-boosted mixer of "Design of low-voltage active mixer for direct conversion receivers" (Kivekas et al., section 3.2).

```
          VDD --+---------------+--------------------------+
                | boost_sources | active_load <-- VCMFB -+ |
RFP/RFN -> rf_input -> gm_pair -> switch_quad -> OUTP/OUTN -+-> IFP/IFN
                   (GP/GN)  (EP/EN)     ^           | gain_network (ATT1_N..ATT3_N)
LOP/LON -> lo_input --------------------+           | output_caps
                                                    +-> cmfb_amp -> VCMFB
IBIAS -> bias_gen -> VBN VBP VBL VBQ VCMREF VWELL VBCM
```

mixer_core holds gm_pair, boost_sources, switch_quad, active_load, gain_network and output_caps. Every leaf is drawn by one Magic script in layout/ (mixer_core, rf_input, lo_input, cmfb_amp and bias_gen), and layout/viomix_top.tcl assembles them into a hard macro of 178.0 by 476.2 um, 84,765 um2, with its pins at the edges and a LEF abstract (`make layout`). Every bench of signoff/viomix.toml simulates every leaf extracted, and signoff/viomix_top.toml judges the whole extracted macro, the wiring between the leaves included.

## Results

Figures from the `signoff run signoff/viomix.toml` of a clean `make test` (CI on a clean clone of 89c6e19, 4,362 s on 8 cores; viomix: 14 of 15 spec items and both planted faults caught, and SIGNOFF PASS for the other eight configurations in signoff/), corners tt (1.5 V, 27 C), slow_cold (ss, 1.43 V, -20 C) and fast_hot (ff, 1.57 V, 85 C). Each output is loaded by a filter input of 1 pF to VSS and 40 kOhm across the outputs. Every transistor figure comes from the extracted layout: each of the five leaves (mixer_core, rf_input, lo_input, cmfb_amp and bias_gen) simulates from our merged extraction of its drawing, without the wiring between the leaves, which only signoff/viomix_top.toml adds (below). The model rows come from the baseband model, fitted at the same corner from block runs of the same extracted leaves. In that run the bias bench found no operating point at fast_hot, so the bias margin at fast_hot comes from `signoff sim signoff/viomix.toml bias --corner fast_hot` on the present bench, which adds a 1 TOhm shunt from every node to ground ("CMFB margin at ff, 1.57 V, -20 C" in the design notes).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain at maximum gain, -40 dBm at LO + 10 MHz | at least 11 dB | 13.08 dB | 13.06 dB | 12.87 dB | conversion |
| Conversion gain after power-up | at least 11 dB | 13.04 dB | 12.62 dB | 12.90 dB | powerup |
| Step 1, 0 to 4 dB attenuation | 4 dB within 0.6 dB | 3.90 dB | 3.80 dB | 3.94 dB | steps |
| Step 2, 4 to 8 dB | 4 dB within 0.6 dB | 3.88 dB | 3.84 dB | 3.90 dB | steps |
| Step 3, 8 to 12 dB | 4 dB within 0.6 dB | 3.87 dB | 3.85 dB | 3.87 dB | steps |
| DSB noise figure at 1 MHz, .noise estimate | at most 10 dB (stretch 8 dB) | 7.63 dB | 7.32 dB | 8.08 dB | noise |
| Output pole at maximum gain | at least 30 MHz | 41.1 MHz | 35.5 MHz | 48.1 MHz | pole |
| CMFB phase margin, worst gain code and quad state | at least 55 deg | 66.4 deg | 69.4 deg | 65.7 deg | cmfb |
| Least bias_gen loop phase margin | at least 55 deg | 73.8 deg | 75.7 deg | 71.8 deg | bias |
| Largest quad VCE, power-up and late IBIAS from an ideal source | at most 1.5 V | 0.85 V | 0.91 V | 0.87 V | powerup |
| Supply current, LO running | at most 4.0 mA at tt | 3.63 mA | | | conversion |
| IIP3 at maximum gain, model | at least -6 dBm | +2.25 dBm | +4.96 dBm | +2.72 dBm | model |
| IIP2, worst of 20 seeds at tt, worse RF polarity, model | at least +35 dBm (stretch +50 dBm) | +41.93 dBm (seed 13), see below | | | model_mismatch |
| Model gain less transistor gain | within 0.5 dB | -0.06 dB | -0.05 dB | -0.08 dB | model |

The CMFB margin is the least over the four gain codes, with the LO at rest and with the quad frozen in either LO state by DC at its bases. At the five crossing corners of signoff/crossings.toml it is 71.2, 65.1, 60.1, 68.7 and 66.4 deg (fast_hot_low, slow_cold_high, ff at 1.57 V and -20 C, slow_cold_fast_passives, fast_hot_slow_passives), the least 60.1 deg with fast devices at 1.57 V and -20 C (same CI run).

signoff/viomix_top.toml (kind analog) judges the whole macro, extracted with the wiring between the leaves: 13.05, 13.03 and 12.84 dB of gain at maximum gain at tt, slow_cold and fast_hot, every pair within 0.34% (limit 1%), every mirrored coupling within 0.153 fF (limit 0.2 fF) and every input net's LO couplings within 0.222 fF (limit 0.25 fF), with zero DRC errors, an LVS match and a LEF abstract that passes signoff's lef check. signoff/mixer_core.toml judges the drawn core with the other blocks as schematics (13.11, 13.09 and 12.90 dB; 0.37%, 0.153 fF and 0.221 fF) and catches its planted crossed_quad fault by lvs and its unmirrored_wire fault by the coupling row. Each other leaf signs off alone on one row with the rest of the IP as schematics: bias_gen's loop margin 71.8 deg at worst (its planted ptat_unit_open fault caught by lvs), cmfb_amp's CMFB margin 67.9 deg, rf_input's noise figure 8.12 dB and lo_input's gain 12.98 dB, all at fast_hot. signoff/crossings.toml holds our own rows at five crossing corners with every leaf extracted; its worst figures are 12.43 dB of gain (slow_cold_fast_passives), a 35.4 MHz pole (slow_cold_high), and 60.1 deg of CMFB margin and 71.8 deg of bias margin (ff at 1.57 V and -20 C). signoff/ibias_stop.toml stops IBIAS, an ideal 50 uA source, with VDD held on the whole extracted macro, for good, for 2 us and over a 30 us ramp, at those three corners and at ss and ff at 1.57 V and -20 C: the largest quad VCE is 1.20 V (limit 1.5 V) and the largest voltage across an sg13_lv device 0.97 V (rating 1.2 V), and both its planted faults are caught. All of these come from the same CI run.

The noise figure misses the 8 dB stretch row at fast_hot (8.08 dB). Every IIP2 figure is taken at the worse RF polarity. The iip2 row is met: the model's worst seed reads +41.93 dBm (seed 13). The records below ran before bias_gen gained its IBIAS loss devices (ff6d42e) and cmfb_amp gained C3 and C4 (89c6e19), both of which shifted every seed's mismatch draws, and they were not rerun. On the earlier draws the transistors' worst seed read +37.66 dBm (seed 11, `make twotone-seeds`, every leaf extracted), so +35 dBm held on transistors too, and at every gain code as well: +38.24, +38.34 and +38.31 dBm at the 4, 8 and 12 dB codes (`make twotone-seeds-CODE-minus`, seed 11 at each). On those draws the model's worst seed read +42.59 dBm, 4.93 dB above the transistors' worst, and within 1 dB of them at only 3 of the 10 check seeds (`make model-seeds`, recorded in "Baseband model"). The +45 dBm goal on transistors is missed. signoff/pending lists these with the other misses.

Viomix has no logic: its gain pins are static and drive the switches directly. It therefore has no self-checking logic bench, no reset test and no OpenROAD flow.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.43 to 1.57 V |
| RFP, RFN | input | RF from the AC-coupled LNA, coupled on chip by cap_cmim |
| LOP, LON | input | LO, 0.3 V peak differential with 40 ps edges, coupled on chip by cap_cmim |
| IFP, IFN | output | Unbuffered baseband outputs, DC-coupled to the filter input (1 pF to VSS on each side and 40 kOhm across, as in every figure) |
| IBIAS | input | Reference current sunk into the IP, 50 uA |
| ATT1_N, ATT2_N, ATT3_N | input | Static attenuation pins, active low, in the legal codes below |

The attenuation pins switch parallel pairs, so the steps are cumulative and only four codes are legal. Other codes give other, unspecified gains.

| ATT1_N ATT2_N ATT3_N | Attenuation |
|---|---|
| 111 | 0 dB (maximum gain) |
| 011 | 4 dB |
| 001 | 8 dB |
| 000 | 12 dB |

## Running it

The project needs ngspice, xschem, the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog and Verilator for the baseband model, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make conversion   # the conversion bench at tt, core extracted; prints gain_db, idd_ma and the row verdicts
make test         # netlists, layout and extraction, pytest, signoff run on every configuration, then the pending list
```

`make layout` draws each leaf with Magic into build/layout/NAME.gds and assembles build/layout/viomix_top.gds with its LEF abstract build/layout/viomix_top.lef, `make extracted` writes the merged extracted netlists that the benches simulate (build/layout/NAME_extracted.spice), and `make layout-png` redraws doc/layout.png (the core) and doc/layout_top.png (the macro). Only sources are committed: GDS, LEF and netlists are built.

`make bench-NAME CORNER=slow_cold` runs one bench at one corner, and `make conversion-seeds` runs the conversion bench over the 20 fixed seeds at slow_cold, fast_hot and fast_hot_low (recorded in "Conversion gain over fixed seeds"). `make crossings` runs signoff/crossings.toml, our own rows for the conversion, pole, cmfb and bias benches at five corners where supply, temperature and process do not follow the locked pairing (recorded in "Crossing corners"). CI runs it too. The netlists are built from the xschem sources into build/xschem by `make netlists`. CI runs .ci/run, which installs what it uses and calls `make test`.

## Records

These make targets are run by hand, outside CI, and their results are kept in doc/. Each line gives what the target last gave. All of them but `make layout` and `make extracted` ran before bias_gen gained its IBIAS loss devices (ff6d42e) and before cmfb_amp gained C3 and C4 (89c6e19), and none was rerun. Since those records, the IBIAS loss devices lowered the power-up VCE by 0.27 to 0.46 V, and C3 and C4 lowered the gain by about 0.03 dB and the output pole by about 2 MHz, raised the CMFB margin by 6.4 to 6.8 deg and moved the model's IIP3 by -0.56 to +0.24 dB. Both changes shifted every seed's mismatch draws, so the seed records and the CI's model seeds no longer share their draws.

| Target | Last result | Netlist | Record |
|---|---|---|---|
| `make conversion-seeds` | lowest seed 12.76, 12.65 and 12.55 dB at slow_cold, fast_hot and fast_hot_low, so at least 12 dB at every seed; gain sigma 0.182, 0.120 and 0.131 dB, missing the 0.15 dB budget at slow_cold | every leaf extracted, without the wiring between them | "Conversion gain over fixed seeds" |
| `make conversion-seeds-no-GROUP` | at slow_cold, sigma 0.060 dB without bias_gen mismatch, 0.18 to 0.23 dB without the quad, pair or loads | schematic, before the core was drawn | "Conversion gain over fixed seeds" |
| `make twotone-extracted` | without mismatch at five corners and both RF polarities, with the even and odd 5 MHz parts; at tt IIP3 +1.15 dBm, even part 3.4 uV and odd part 33.5 uV; IIP3 +1.64, +0.34 and -0.95 dBm at slow_cold, fast_hot and fast_hot_low, odd part up to 45.0 uV; smallest quad emitter current 69 uA at slow_cold and 68 uA at slow_cold_high | every leaf extracted, without the wiring between them | "Two-tone on the extracted core" |
| `make twotone-seeds` | worst IIP2 over the 20 seeds at tt at the worse RF polarity: +37.66 dBm at maximum gain (seed 11), and +38.24, +38.34 and +38.31 dBm at the 4, 8 and 12 dB codes with the tones inverted (`make twotone-seeds-CODE-minus`); +35 dBm holds, the +45 dBm goal is missed | every leaf extracted, without the wiring between them | "Two-tone over the 20 seeds" |
| `make twotone-seeds-no-GROUP` | worst IIP2 +32.8 dBm without quad mismatch, +35.0 without pair, +41.6 without loads, +36.3 without caps, at the bench polarity | schematic, before the core was drawn | "Two-tone over the 20 seeds" |
| `make model-seeds` | the model's IIP2 over the same seeds at the worse RF polarity: 3 of 10 check seeds within 1 dB, model worst +42.59 dBm, 4.93 dB above the transistors' worst; the seed-5 draws agree (0.000 uV) | every leaf extracted, model | "Baseband model" |
| `make symmetry-sensitivity` | the change of the even 5 MHz part per fF added to one side of each pair or coupling, 0.2 to 4.7 uV/fF | first drawn core | "Symmetry sensitivity of the even part" |
| `make iip2-paths` | the 5 MHz parts at each code and LO drive, and the change per percent of one device of each group: fixed loads 129 uV/% at 111 and 14 uV/% at 011, CMFB-controlled loads 66 uV/% at both, quad and gm pair under 8 uV rms | mirrored core, before the window change | "IIP2 paths" |
| `make plots` | gain against IF at the four codes (model), the two-tone spectrum of the model beside the transistors, the noise contributions and the layouts of the core and the macro, all at tt; python3-matplotlib is installed from the system's packages when missing | extracted core, model | "Viomix datasheet" |
| `make crossings` | every crossing row met at five corners, worst 12.43 dB, 35.4 MHz, 60.1 deg and 71.8 deg (CI on 89c6e19, which runs the same configuration) | every leaf extracted | "Crossing corners" |
| `make layout` and `make extracted` | the five leaves and the macro, 178.0 by 476.2 um, 84,765 um2, no DRC error, LVS match on every leaf and the macro, 5,292 fF of wiring in the macro; 881 fingers merged into 78 devices | every leaf and the macro | "Viomix datasheet", Layout and area |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | mixer_core and viomix_top, hand-written SPICE above the leaves |
| benches/ | ngspice decks, one a bench |
| model/ | SystemVerilog baseband model (viomix_model) and its two-tone testbench, for Icarus Verilog and Verilator |
| python/viomix/ | measurement code: tones and gain, steps, loop gain, noise estimate, finger merge of the extracted core, the model's block runs and fit, and the model runner |
| layout/ | Magic scripts of the five leaves and of the macro, the kit npn copy, the EXTBlock step and the layout plot |
| tests/ | pytest tests, tests/cases/ for inputs that we write, tests/faults/ for the planted faults |
| signoff/ | sign-off configurations (viomix, crossings, each drawn leaf, viomix_top and ibias_stop), the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes |
