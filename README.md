# Viomix

Viomix is a current-boosted, double-balanced active downconversion mixer for a direct-conversion cellular receiver, on IHP SG13G2. It takes a 2.14 GHz RF signal from an AC-coupled LNA straight to baseband and drives an unbuffered baseband filter, with at least 11 dB of voltage conversion gain on 1.43 to 1.57 V from -20 to 85 C.

An sg13_lv NMOS pseudo-differential pair turns the RF voltage into current, and an npn13G2 quad commutates it at the LO. Long-channel sg13_hv PMOS boost sources feed 30% of the transconductor current, so the quad and the loads carry less DC current and the load can be a high impedance within the supply. Long-channel sg13_hv PMOS loads, about a third of each under common-mode feedback, turn the current back into a voltage across rppd pairs. Three switched rppd pairs give 4 dB steps, and cap_cmim capacitors from each output to VSS place the first baseband pole near 38 MHz at tt. Every bias comes from one reference current through a VBE-referenced generator with a PTAT share that holds the gain over corners. The design follows the current-boosted mixer of "Design of low-voltage active mixer for direct conversion receivers" (Kivekas et al., section 3.2).

```
          VDD --+---------------+--------------------------+
                | boost_sources | active_load <-- VCMFB -+ |
RFP/RFN -> rf_input -> gm_pair -> switch_quad -> OUTP/OUTN -+-> IFP/IFN
                   (GP/GN)  (EP/EN)     ^           | gain_network (ATT1_N..ATT3_N)
LOP/LON -> lo_input --------------------+           | output_caps
                                                    +-> cmfb_amp -> VCMFB
IBIAS -> bias_gen -> VBN VBP VBL VBQ VCMREF VWELL VBCM
```

mixer_core holds gm_pair, boost_sources, switch_quad, active_load, gain_network and output_caps. It is drawn by layout/mixer_core.tcl in 140.4 by 144.5 um (`make layout`), and every bench simulates it extracted. The rest of the IP is simulated from its schematics.

## Results

Figures from the `signoff run signoff/viomix.toml` of a clean `make test` (CI on a clean clone at the merge of the baseband model and its plots, 1,240 s, with SIGNOFF PASS for signoff/viomix.toml, signoff/mixer_core.toml and signoff/crossings.toml), corners tt (1.5 V, 27 C), slow_cold (ss, 1.43 V, -20 C) and fast_hot (ff, 1.57 V, 85 C). Every figure comes from the extracted core (our merged extraction of the drawn mixer_core) with rf_input, lo_input, cmfb_amp and bias_gen as schematics. signoff's own table labels these rows "on the schematic", because the blocks outside the core are not drawn. The model rows come from the baseband model, fitted at the same corner from block runs of the same circuit.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain at maximum gain, -40 dBm at LO + 10 MHz | at least 11 dB | 14.04 dB | 14.15 dB | 13.66 dB | conversion |
| Conversion gain after power-up | at least 11 dB | 14.05 dB | 14.09 dB | 13.69 dB | powerup |
| Step 1, 0 to 4 dB attenuation | 4 dB within 0.6 dB | 4.08 dB | 3.99 dB | 4.10 dB | steps |
| Step 2, 4 to 8 dB | 4 dB within 0.6 dB | 4.01 dB | 3.98 dB | 4.01 dB | steps |
| Step 3, 8 to 12 dB | 4 dB within 0.6 dB | 4.03 dB | 4.02 dB | 4.03 dB | steps |
| DSB noise figure at 1 MHz, .noise estimate | at most 10 dB (stretch 8 dB) | 7.62 dB | 7.26 dB | 8.11 dB | noise |
| Output pole at maximum gain | at least 30 MHz | 37.5 MHz | 32.4 MHz | 44.1 MHz | pole |
| CMFB phase margin, worst gain code | at least 55 deg | 62.4 deg | 62.8 deg | 69.1 deg | cmfb |
| Least bias_gen loop phase margin | at least 55 deg | 69.4 deg | 71.7 deg | 67.0 deg | bias |
| Largest quad VCE, power-up and late IBIAS | at most 1.5 V | 0.78 V | 0.75 V | 0.80 V | powerup |
| Supply current, LO running | at most 4.0 mA at tt | 3.65 mA | | | conversion |
| IIP3 at maximum gain, model | at least -6 dBm | -3.28 dBm | -0.81 dBm | -3.97 dBm | model |
| IIP2, worst of 20 seeds at tt, model | at least +35 dBm (stretch +50 dBm) | +42.85 dBm, see below | | | model_mismatch |
| Model gain less transistor gain | within 0.5 dB | -0.03 dB | -0.02 dB | -0.04 dB | model |

signoff/mixer_core.toml (kind analog) judges gain_max on the drawn core with its layout checks, and signs off: 14.04, 14.15 and 13.66 dB, zero DRC errors, an LVS match, and the planted crossed_quad fault caught by lvs. signoff/crossings.toml holds our own rows at four crossing corners and signs off too. Its worst figures are 13.46 dB of gain (fast_hot_low), a 32.2 MHz pole and 59.0 deg of CMFB margin (slow_cold_high), and 67.0 deg of bias margin (fast_hot_low), recorded in "Crossing corners".

The noise figure misses the 8 dB stretch row at fast_hot. The model's IIP2 meets +35 dBm but does not follow the transistors seed by seed, and its worst seed reads 6.9 dB above the transistors' worst of +35.97 dBm (`make model-seeds`). signoff/pending lists both, with the other misses.

Viomix has no logic: its gain pins are static and drive the switches directly. It therefore has no self-checking logic bench, no reset test and no OpenROAD flow.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.43 to 1.57 V |
| RFP, RFN | input | RF from the AC-coupled LNA, coupled on chip by cap_cmim |
| LOP, LON | input | LO, 0.3 V peak differential with 40 ps edges, coupled on chip by cap_cmim |
| IFP, IFN | output | Unbuffered baseband outputs, DC-coupled to the filter input |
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

`make layout` draws the core with Magic into build/layout/mixer_core.gds, `make extracted` writes the merged extracted netlist that the benches simulate, and `make layout-png` redraws doc/layout.png. Only sources are committed: GDS and netlists are built.

`make bench-NAME CORNER=slow_cold` runs one bench at one corner, and `make conversion-seeds` runs the conversion bench over the 20 fixed seeds at slow_cold and fast_hot (recorded in "Conversion gain over fixed seeds"). `make crossings` runs signoff/crossings.toml, our own rows for the conversion, pole, cmfb and bias benches at four corners where supply, temperature and process do not follow the locked pairing (recorded in "Crossing corners"). CI runs it too. The netlists are built from the xschem sources into build/xschem by `make netlists`. CI runs .ci/run, which installs what it uses and calls `make test`.

## Records

These make targets are run by hand, outside CI, and their results are kept in doc/. Each line gives what the target last gave.

| Target | Last result | Netlist | Record |
|---|---|---|---|
| `make conversion-seeds` | gain sigma 0.189 dB at slow_cold and 0.154 dB at fast_hot over 20 seeds, lowest seed 13.29 dB; misses the 0.15 dB budget | extracted core | "Conversion gain over fixed seeds" |
| `make conversion-seeds-no-GROUP` | at slow_cold, sigma 0.060 dB without bias_gen mismatch, 0.18 to 0.23 dB without the quad, pair or loads | schematic, before the core was drawn | "Conversion gain over fixed seeds" |
| `make twotone-extracted` | without mismatch at tt and fast_hot (slow_cold by `make twotone-extracted-slow_cold`), IIP3 -2.71, -3.67 and -1.23 dBm, beside the model's -3.28, -3.97 and -0.81 dBm; quad VBC up to 0.60 V, quad emitter current down to 78 uA, below the planned 0.3 mA | extracted core | "Two-tone on the extracted core" |
| `make twotone-seeds` | worst IIP2 +35.97 dBm over 20 seeds at tt (seed 5), worst IIP3 -3.22 dBm; misses the +45 dBm goal, holds +35 dBm | extracted core | "Two-tone over the 20 seeds" |
| `make twotone-seeds-no-GROUP` | worst IIP2 +32.8 dBm without quad mismatch, +35.0 without pair, +41.6 without loads, +36.3 without caps | schematic, before the core was drawn | "Two-tone over the 20 seeds" |
| `make model-seeds` | the model's IIP2 over the same 20 seeds beside `make twotone-seeds`: every seed more than 1 dB off, model worst +42.85 dBm, 6.9 dB above the transistors' worst; the quad's mismatch draws agree at seed 5 | extracted core, model | "Baseband model" |
| `make plots` | gain against IF at the four codes (model), the two-tone spectrum of the model beside the transistors, the noise contributions and the layout, all at tt | extracted core, model | "Viomix datasheet" |
| `make crossings` | every crossing row met, worst 13.46 dB, 32.2 MHz, 59.0 deg and 67.0 deg (also run by CI) | extracted core | "Crossing corners" |
| `make layout` and `make extracted` | 140.4 by 144.5 um, no DRC error, LVS match, 1,577 fF of wiring; 390 fingers merged into 13 devices | drawn core | "Viomix datasheet", Layout and area |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | mixer_core and viomix_top, hand-written SPICE above the leaves |
| benches/ | ngspice decks, one a bench |
| model/ | SystemVerilog baseband model (viomix_model) and its two-tone testbench, for Icarus Verilog and Verilator |
| python/viomix/ | measurement code: tones and gain, steps, loop gain, noise estimate, finger merge of the extracted core, the model's block runs and fit, and the model runner |
| layout/ | Magic script of the core, the kit npn copy, the EXTBlock step and the layout plot |
| tests/ | pytest tests, tests/cases/ for inputs that we write, tests/faults/ for the planted faults |
| signoff/ | sign-off configurations (viomix, mixer_core, crossings), the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes |
