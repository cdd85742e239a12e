# Viomix

Viomix is a current-boosted, double-balanced active downconversion mixer for a direct-conversion cellular receiver, on IHP SG13G2. It takes a 2.14 GHz RF signal from an AC-coupled LNA straight to baseband and drives an unbuffered baseband filter, with at least 11 dB of voltage conversion gain on 1.43 to 1.57 V from -20 to 85 C.

An sg13_lv NMOS pseudo-differential pair turns the RF voltage into current, and an npn13G2 quad commutates it at the LO. Long-channel sg13_hv PMOS boost sources feed 30% of the transconductor current, so the quad and the loads carry less DC current and the load can be a high impedance within the supply. Long-channel sg13_hv PMOS loads, about a third of each under common-mode feedback, turn the current back into a voltage across rppd pairs. Three switched rppd pairs give 4 dB steps, and cap_cmim capacitors from each output to VSS place the first baseband pole near 40 MHz. Every bias comes from one reference current through a VBE-referenced generator with a PTAT share that holds the gain over corners. The design follows the current-boosted mixer of "Design of low-voltage active mixer for direct conversion receivers" (Kivekas et al., section 3.2).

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

Figures from the `signoff run signoff/viomix.toml` of a clean `make test` (CI, at the merge of the bias, pole and two-tone work) on the schematic with estimated wire loads, corners tt (1.5 V, 27 C), slow_cold (ss, 1.43 V, -20 C) and fast_hot (ff, 1.57 V, 85 C). Nothing here is from an extracted layout yet.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain at maximum gain, -40 dBm at LO + 10 MHz | at least 11 dB | 14.11 dB | 14.22 dB | 13.74 dB | conversion |
| Conversion gain after power-up | at least 11 dB | 14.11 dB | 14.15 dB | 13.76 dB | powerup |
| Step 1, 0 to 4 dB attenuation | 4 dB within 0.6 dB | 4.10 dB | 4.02 dB | 4.12 dB | steps |
| Step 2, 4 to 8 dB | 4 dB within 0.6 dB | 4.02 dB | 3.99 dB | 4.02 dB | steps |
| Step 3, 8 to 12 dB | 4 dB within 0.6 dB | 4.04 dB | 4.03 dB | 4.03 dB | steps |
| DSB noise figure at 1 MHz, .noise estimate | at most 10 dB (stretch 8 dB) | 7.66 dB | 7.31 dB | 8.15 dB | noise |
| Output pole at maximum gain | at least 30 MHz | 40.1 MHz | 34.5 MHz | 47.3 MHz | pole |
| CMFB phase margin, worst gain code | at least 55 deg | 64.4 deg | 64.7 deg | 71.6 deg | cmfb |
| Least bias_gen loop phase margin | at least 55 deg | 69.4 deg | 71.8 deg | 66.9 deg | bias |
| Largest quad VCE, power-up and late IBIAS | at most 1.5 V | 0.77 V | 0.75 V | 0.79 V | powerup |
| Supply current, LO running | at most 4.0 mA at tt | 3.66 mA | | | conversion |
| IIP3 at maximum gain, model | at least -6 dBm | not built | | | model |
| IIP2, worst of 20 seeds, model | at least +35 dBm (stretch +50 dBm) | not built | | | model_mismatch |
| Model gain less transistor gain | within 0.5 dB | not built | | | model |

The noise figure misses the 8 dB stretch row at fast_hot. The rows on the model wait for the baseband model, and the drawn core is not merged yet. signoff/pending lists them.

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

The project needs ngspice, xschem, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the design machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

Two commands do all the set-up on a fresh machine:

```
make conversion   # the conversion bench at tt on the schematic; prints gain_db, idd_ma and the row verdicts
make test         # netlists, layout and extraction, pytest, signoff run on every configuration, then the pending list
```

`make layout` draws the core with Magic into build/layout/mixer_core.gds, `make extracted` writes the merged extracted netlist that the benches simulate, and `make layout-png` redraws doc/layout.png. Only sources are committed: GDS and netlists are built.

`make bench-NAME CORNER=slow_cold` runs one bench at one corner, and `make conversion-seeds` runs the conversion bench over the 20 fixed seeds at slow_cold and fast_hot (recorded in "Conversion gain over fixed seeds"). `make crossings` runs signoff/crossings.toml, our own rows for the conversion, pole, cmfb and bias benches at four corners where supply, temperature and process do not follow the locked pairing (recorded in "Crossing corners"). CI runs it too. The netlists are built from the xschem sources into build/xschem by `make netlists`. CI runs .ci/run, which installs what it uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | mixer_core and viomix_top, hand-written SPICE above the leaves |
| benches/ | ngspice decks, one a bench |
| python/viomix/ | measurement code: tones and gain, steps, loop gain, noise estimate, finger merge of the extracted core |
| layout/ | Magic script of the core, the kit npn copy, the EXTBlock step and the layout plot |
| tests/ | pytest tests, tests/cases/ for inputs that we write, tests/faults/ for the planted faults |
| signoff/ | sign-off configurations (viomix, mixer_core, crossings), the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes |
