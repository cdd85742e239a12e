# Viomix datasheet

Viomix converts a 2.14 GHz RF signal directly to baseband for a direct-conversion cellular receiver. It sits between an AC-coupled LNA and an unbuffered baseband filter, on IHP SG13G2, from 1.43 to 1.57 V and -20 to 85 C. The figures below come from the extracted layout of every leaf, without the wiring between the leaves, unless a figure says otherwise; the whole macro's extraction, wiring included, is judged by signoff/viomix_top.toml. IIP3 and IIP2 are judged on a real-number baseband model in SystemVerilog, fitted at each corner from block runs of that same circuit.

## Operation

The RF input is coupled by about 2 pF per side to the gates of an sg13_lv pseudo-differential pair (w=40u, l=0.13u) at about 1.3 mA each. Long-channel sg13_hv PMOS boost sources add about 0.4 mA into each drain, so the npn13G2 quad carries about 0.9 mA per side. The quad is driven by the LO through about 0.6 pF per side, with its bases biased at VBQ, a quad VBE above the planned 0.25 V at the gm drains. Each output is loaded by a fixed sg13_hv PMOS source from VBL (about 0.72 mA) and a smaller source under common-mode feedback that supplies the rest of the quad current. The fixed part is sized for the quad current with the LO running, which lifts the gm drains to about 0.37 V. A fixed rppd pair across the outputs sets the maximum gain, and about 2.9 pF of cap_cmim (44 um on a side) from each output to VSS sets the first pole near 41 MHz at tt.

The CMFB amplifier senses the output common mode through two 39 kOhm rppd bypassed by small cap_cmim, compares it with VCMREF in an sg13_hv NMOS pair and drives the controlled third of the loads from a diode-connected PMOS. Two 0.25 pF cap_cmim from VCMFB to the outputs split the pole at VCMFB from the output pole. VCMREF sits above VDD/2 by an offset that falls with temperature, 0.20 V at -20 C and 0.16 V at 85 C, which centres the outputs in the window that the quad's base-collector junction and the loads' saturation leave at each corner.

bias_gen takes the 50 uA reference current into a VBE-referenced loop (VBE over rppd) and adds a PTAT share from the VBE difference of two npn13G2 densities across rppd. The gm current is mostly PTAT, which held gm R within about +0.2 and -0.5 dB of tt at the other two corners with the first replica mix (bias_gen block sweep outside CI, gm of one device at VDS = 0.25 V times a load rppd, schematic). The present mix of 2 CTAT and 153 PTAT fingers was not swept that way; its conversion gain is 13.06, 13.08 and 12.87 dB at slow_cold, tt and fast_hot (CI on 89c6e19, every leaf extracted). VBN comes from a scaled replica of the gm device with its drain held at the gm drain voltage.

Without IBIAS, weak always-on pull-ups hold VBL, VBP and VCMFB at VDD, so the loads and boost sources are off, and a long sg13_hv NMOS with its gate at VDD pulls each output low with 0.36 to 0.50 uA (operating point of one device at 1 V on its drain and 27 C, ss to ff process, outside CI). VBN sits one VGS below VDD, so the gm pair holds its drains low, and VBQ is held at VSS.

The state may be entered and left with VDD up. bias_gen compares IBIAS/8, from a copy of its reference transistor, with a pull-down of 0.85 to 1.7 uA (one device at half VDD on its drain, over the five corners of signoff/ibias_stop.toml, outside CI). When IBIAS/8 falls below it, bias_gen pulls the PTAT mirrors' gates to VDD, turns the fixed loads, the boost sources and the CMFB tail off and holds the VBQ loop at its shunt, and the quad is cut about 1 us later. signoff/ibias_stop.toml stops IBIAS, an ideal 50 uA source, with VDD held on the whole extracted macro, for good, for 2 us and then restored, and over a 30 us ramp, at tt, slow_cold, fast_hot and at ss and ff at 1.57 V and -20 C (CI on 89c6e19). On the ramp bias_gen turns off at 13 to 27% of the 50 uA. The largest quad VCE is 1.20 V (the 2 us dropout at slow_cold) against the 1.5 V of the quad_vce row, and the largest voltage across two terminals of an sg13_lv device is 0.97 V (fast_hot) against its 1.2 V rating. A reference that passes a small current while it is off gives a higher quad VCE when IBIAS returns.

## Attenuation codes

The fixed pair (rppd w=2u, l=5.2u per half) sets the maximum gain, and the three switched rppd pairs (w=2u, l=8.0u, 5.1u and 3.2u per half) each have an sg13_hv PMOS switch at their midpoint, the differential virtual ground. The switch gates are driven between VSS and VDD, and their n-wells sit at VWELL, a copy of VCMREF, to avoid body effect. Each switch is sized for an on-resistance under 5% of its branch at slow_cold. The steps are cumulative, so only the codes 111, 011, 001 and 000 on ATT1_N ATT2_N ATT3_N are legal, for 0, 4, 8 and 12 dB of attenuation.

## Results

Figures from the `signoff run signoff/viomix.toml` of a clean `make test` (CI on a clean clone of 89c6e19, 4,362 s on 8 cores; viomix: 14 of 15 spec items and both planted faults caught, and SIGNOFF PASS for the other eight configurations in signoff/), corners tt (1.5 V, 27 C), slow_cold (ss, 1.43 V, -20 C) and fast_hot (ff, 1.57 V, 85 C). Each output is loaded by a filter input of 1 pF to VSS and 40 kOhm across the outputs. Every transistor figure comes from the extracted layout of each of the five leaves (our merged extraction of the mirrored core, rf_input, lo_input, cmfb_amp and bias_gen), without the wiring between the leaves, which signoff/viomix_top.toml adds. The model rows come from the baseband model, fitted at the same corner from block runs of the same extracted leaves. In that run the bias bench found no operating point at fast_hot, so the bias margin at fast_hot comes from `signoff sim signoff/viomix.toml bias --corner fast_hot` on the present bench, which adds a 1 TOhm shunt from every node to ground ("CMFB margin at ff, 1.57 V, -20 C" in the design notes).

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

The same CI run signs off the other configurations. signoff/viomix_top.toml judges the whole macro, extracted with the wiring between the leaves (Layout and area, below). signoff/mixer_core.toml judges the drawn core with the other blocks as schematics: 13.11, 13.09 and 12.90 dB at maximum gain, every pair within 0.37% (limit 1%), every mirrored coupling within 0.153 fF (limit 0.2 fF) and every input net's LO couplings within 0.221 fF (limit 0.25 fF), zero DRC errors, an LVS match, the planted crossed_quad fault caught by lvs and the planted unmirrored_wire fault caught by the coupling row. Each other leaf signs off alone on one row, with the rest of the IP as schematics: bias_gen's loop margin 73.8, 75.7 and 71.8 deg (its planted ptat_unit_open fault caught by lvs), cmfb_amp's CMFB margin 69.1, 72.0 and 67.9 deg, rf_input's noise figure 7.68, 7.37 and 8.12 dB, and lo_input's gain 13.17, 13.15 and 12.98 dB, at tt, slow_cold and fast_hot. signoff/crossings.toml holds our own rows at five crossing corners with every leaf extracted; its worst figures are 12.43 dB of gain (slow_cold_fast_passives), a 35.4 MHz pole (slow_cold_high), and 60.1 deg of CMFB margin and 71.8 deg of bias margin (ff at 1.57 V and -20 C), each corner's figures in "Crossing corners". signoff/ibias_stop.toml (Operation, above) catches both its planted faults: ptat_pullup_missing fails the sg13_lv row and loads_left_on the quad VCE row.

The noise figure misses the 8 dB stretch row at fast_hot (8.08 dB). The planted fault narrow_boost_replica (the VBP replica in bias_gen drawn at half its width, in the schematic and the drawing alike) starves the quad and moves the model's gain away from the transistors': model_gain reads 1.12 to 1.19 dB over the three corners in the same CI run, so the row catches it.

The model's IIP2 must be read with care. Every IIP2 figure is taken at the worse RF polarity. There the model's worst seed reads +41.93 dBm (seed 13). The seed records ran with every leaf extracted but before bias_gen gained its IBIAS loss devices (ff6d42e) and cmfb_amp gained C3 and C4 (89c6e19), both of which shifted every seed's mismatch draws, and they were not rerun. On those draws the transistors' worst seed read +37.66 dBm (seed 11), so both met +35 dBm, and the model's worst read +42.59 dBm, 4.93 dB above the transistors' worst, and within 1 dB of them at only 3 of the 10 check seeds (`make model-seeds`, recorded in "Baseband model"). The transistors met +35 dBm at every gain code: +38.24, +38.34 and +38.31 dBm at the 4, 8 and 12 dB codes (`make twotone-seeds-CODE-minus`, "Two-tone over the 20 seeds"). Without mismatch they give +50.75 dBm at tt at the worse polarity, with an even part of 3.4 uV and an odd part of 33.5 uV (`make twotone-extracted`, every leaf extracted). signoff/pending lists the misses.

Without IBIAS until 5 us after VDD from an ideal 50 uA source, the largest quad VCE is 0.85, 0.91 and 0.87 V at tt, slow_cold and fast_hot (powerup bench, the same CI run, every leaf extracted), within the 1.5 V row and the 1.3 V budget ("Output window" in the design notes). A reference that passes a small current while it is off gives a higher peak when it comes on.

## Baseband model

The model (model/viomix_model.sv) carries the three parts of the 5 MHz output (the drawn core's even part, the window's odd product and the mismatch leakage, fitted from an input-side deck with the LO running and an output-side deck at each code) and runs the complex envelope of the source EMF through the input coupling, an odd polynomial of the stacked transconductor, boost and quad, the quad's conversion and LO phase, one output pole a gain code, and an output limit. The pair's common-mode IM2 current is added through two leakage terms, one for pair and quad offsets and one for the loads, and drives a common-mode output. A seeded Gaussian source of the DSB noise figure's density can be added at the input. The same Python code (viomix.twotone, viomix.gain) reads the model's output and the transistor transients.

Each model run fits every parameter at the corner and seed of the run from DC and AC block decks of the whole circuit with the core extracted, with the LO forced at the quad bases where a DC answer is needed. The model bench also runs the conversion transient on transistors and prints the model's gain less the transistors'. Transient block runs with the LO running (input side) and with IF test currents at the outputs (output window) carry the 5 MHz bin. At tt one run took about 270 s on the first drawn core ("Baseband model"). "Baseband model" gives the equations, the fit and the comparison with the transistors.

![Conversion gain against IF, model at tt](gain_vs_if.png)

![Two-tone output spectrum, model and extracted transistors at tt](twotone_spectrum.png)

## Noise figure estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise. The quad is frozen in each LO state by DC at its bases. The RF-side sources (rf_input, gm pair, boost sources) are read at 2.141 GHz and referred to the source EMF, and counted as fully folded by the switching quad. The baseband sources (quad, loads, gain network, output capacitors, CMFB, bias) are read at the outputs at 1 MHz and referred to the source through the conversion gain (2/pi per sideband). The source noise is taken at 290 K in both sidebands at every corner, and the filter input resistor (40 kOhm across the outputs) is noiseless. The two states are averaged. Transconductor flicker noise is excluded, since the running quad moves it to the LO.

![Noise figure contributions at tt](noise_contributions.png)

## Changes from the original design

The design ports the current-boosted mixer of "Design of low-voltage active mixer for direct conversion receivers" (sections 3.2 and 3.3) from 0.35 um BiCMOS to IHP SG13G2. We changed the following.

- **Supply.** The low-voltage original runs from 1.2 V. Viomix needs 1.43 to 1.57 V, because at slow_cold the quad VBE is 0.89 V (kit model, bias_gen block runs), which with 0.25 V on the gm drains and about 0.3 V across the loads does not fit in 1.2 V.
- **Gain-switch gate drive.** The original paper names the switch gate voltages as the problem of the low-voltage version. An NMOS switch at the 0.95 V output common mode would need a gate above the rail, so we use sg13_hv PMOS switches driven between VSS and VDD, with their n-wells at VWELL to avoid body effect. The steps bench prints each switch's share of its branch, measured from the step nets: at most 3.5% at slow_cold, under 5% (same CI run, extracted core).
- **Boost share.** The boost sources take 30% of the gm current, so the RF current of a -25 dBm two-tone cannot cut the quad off.
- **Bias.** The original references everything to an on-chip VBE and one external current. We keep that and add a PTAT share to the gm current, since a VBE/R current alone would let the gain move by several dB over the corners. The conversion bench gives 13.06 dB at slow_cold, 13.08 dB at tt and 12.87 dB at fast_hot (CI on 89c6e19, every leaf extracted).
- **Output network.** The output capacitors go from each output to VSS instead of across the outputs, to give the common-mode IM2 current a low impedance, and each load is split into a fixed part and about a third under CMFB for the CMFB phase margin.
- **CMFB compensation.** With fast devices at 1.57 V and -20 C the loop's crossover comes closest to the pole at VCMFB. The capacitors from VCMFB to the outputs move that pole out, and the margin there is 60.1 deg at worst (signoff/crossings.toml, CI on 89c6e19).
- **LO bias.** The quad bases are AC-coupled and biased from VBQ through rppd, with no inductors, so that a later on-chip LO divider can drive them.
- **Drawn core and bias heating.** Drawing the core replaced the wire-load estimates by our own extraction. The crossing runs then showed bias_gen's VBE loop turning over at ss with wcs passives, because Q1 heats itself. Q1 and the PTAT units went to Nx=2 and R1 from 108.5 to 104.8 um, and every crossing row holds (`make crossings`, extracted core).
- **Mirrored core.** The first drawn core made 91 uV of even 5 MHz output at tt without mismatch, from wiring that was not symmetric. The core is now drawn as mirror images about its vertical axis, with the emitter bus between the LO buses, and the even part is 3.4 uV at tt (`make twotone-extracted`, both RF polarities). The symmetry rows of signoff/mixer_core.toml hold it.
- **Output window and gain.** IIP3 on transistors was -2.7 dBm at tt and -5.1 dBm at fast_hot_low, set by the output window. VCMREF and VWELL now take an offset that falls with temperature, VBQ sits lower at cold, and the fixed pair is 5.2 um long instead of 6 um, with the switched pairs refitted to 8.0, 5.1 and 3.2 um. This spends about 1 dB of gain (13.1 dB at tt on the conversion bench) for IIP3 of +0.98 dBm at tt and -1.18 dBm at fast_hot_low (`make twotone-extracted`). A capacitive LO divider in lo_input was tried and removed, because it cost gain and noise and bought 21 mV at the bottom of the window ("Output window" in the design notes).
- **Baseband model.** The model added no circuit change. Its block decks hold the outputs at a buffered copy of VCMREF, since holding them at bias_gen's own node pulled that node to 0.22 V (design notes).

## Recorded make targets

These runs are too long for CI. Their results are kept in doc/, failures included. Every one of them but `make crossings`, which CI runs as well, ran before bias_gen gained its IBIAS loss devices (ff6d42e) and cmfb_amp gained C3 and C4 (89c6e19), and was not rerun; both changes shifted every seed's mismatch draws.

| Target | What it gives | Last result |
|---|---|---|
| `make conversion-seeds` | conversion gain over the 20 seeds at slow_cold, fast_hot and fast_hot_low, every leaf extracted | lowest seed 12.55 dB; sigma 0.182, 0.120 and 0.131 dB, misses the 0.15 dB budget at slow_cold |
| `make twotone-extracted` | two-tone on transistors without mismatch at five corners and both RF polarities, with the even and odd 5 MHz parts, every leaf extracted | IIP3 +1.15, +1.64, +0.34, -0.95 and +2.46 dBm; even part at most 3.5 uV, odd part 26 to 45 uV; smallest quad emitter current 68 uA |
| `make twotone-seeds` | two-tone on transistors at the 20 seeds at tt, both RF polarities, every leaf extracted | worst IIP2 +37.66 dBm at maximum gain; +38.24, +38.34 and +38.31 dBm at the 4, 8 and 12 dB codes, tones inverted |
| `make model-seeds` | the model's IIP2 at the same seeds beside the transistors', and the seed identity check | misses: 3 of 10 check seeds within 1 dB, worst 4.93 dB high; identity holds (0.000 uV) |
| `make symmetry-sensitivity` | the even part's change per fF on each pair and coupling | 0.2 to 4.7 uV/fF on the first core |
| `make iip2-paths` | the 5 MHz parts at each code and LO drive, and the change per percent of each group | fixed and CMFB-controlled loads carry the mismatch part |
| `make crossings` | our own rows at five crossing corners (also in CI) | all met |
| `make plots` | the plots of this datasheet, from fresh runs at tt, and the layout plots of the core and the macro; it installs python3-matplotlib from the system's packages when it is missing | |

## Layout and area

Viomix is a hard macro of 178.0 by 476.2 um, 84,765 um2 (signoff's lvs figure viomix_top.area_um2 from `signoff run signoff/viomix_top.toml`). That is inside the 0.1 mm2 budget and over the 0.07 mm2 goal. Every leaf is drawn by one Magic script in layout/ and the macro by layout/viomix_top.tcl, which also writes the LEF abstract (build/layout/viomix_top.lef, from `make layout`). The kit's KLayout deck finds no error in any leaf or in the macro, lvs matches each against its schematic, and signoff's lef check passes on the abstract.

| Cell | Size | Area | Drawn as |
|---|---|---|---|
| mixer_core | 138.8 x 140.7 um | 19,535 um2 | mirrored halves about the core's axis |
| bias_gen | 138.2 x 211.5 um | 29,229 um2 | an 8 x 9 PTAT array with Q1's units at its centre, the gm replica interleaved, the mirrors in matched rows, its capacitors over the MOS rows |
| rf_input | 98.0 x 37.2 um | 3,646 um2 | mirrored halves, each a 36 um MIM and its gate resistor |
| cmfb_amp | 133.8 x 24.6 um | 3,288 um2 | the input pair common-centroid, the sense resistors, the sense capacitors and C3 and C4 mirrored |
| lo_input | 80.0 x 21.2 um | 1,696 um2 | mirrored halves, each a 20 um MIM and its base resistor |
| viomix_top | 178.0 x 476.2 um | 84,765 um2 | the five leaves stacked on one axis, with two wiring corridors |

The areas are signoff's lvs figures (NAME.area_um2) of each configuration. The leaves take 57,394 um2. The rest is the two corridors beside the stack and the channels between the leaves.

![Viomix macro](layout_top.png)

From the bottom up the macro holds lo_input, the core, rf_input, cmfb_amp and bias_gen, all centred on the core's axis. The LO enters at the bottom edge and rises on Metal5 from lo_input onto the quad's LO buses. RF enters at the side edges on TopMetal1 and drops from rf_input onto the gm gate tracks. The outputs leave the core's trunks for a corridor on each side, where they run down to the bottom edge and up to cmfb_amp's sense pads. Each corridor holds the VDD rail beside the core, the output, and the VSS rail. The bias lines run from bias_gen's bottom edge down the outer part of the left corridor, behind the VSS rail, and turn in between the leaves on Metal4. Every line of a differential pair is drawn with its mirror image, and every horizontal line that crosses one output or LO net runs on across the other. A Metal5 plate from the VSS rail shields each RF input where the left one crosses the bias lines.

| Pin | Layer | Edge | Position (um, from the lower left corner) |
|---|---|---|---|
| LOP, LON | Metal5 | bottom | x = 49.55 and 128.45 |
| IFP, IFN | Metal5 | bottom | x = 15.0 and 163.0 |
| ATT3_N, ATT2_N, ATT1_N | Metal4 | right | y = 27.6, 29.4 and 31.2 |
| RFP | TopMetal1 | left | y = 200.54 |
| RFN | TopMetal1 | right | y = 200.54 |
| VSS | Metal5 | top | x = 12.0 |
| IBIAS | Metal3 | top | x = 89.75 |
| VDD | Metal5 | top | x = 160.0 |

Each pin is 1 um wide at the edge (RFP and RFN 2 um), and the LEF gives each pin's whole shape on its layer.

The symmetry bench reads the merged extraction of the whole macro as three rows of signoff/viomix_top.toml (the same CI run): every pair (RF, LO and IF ports, GP/GN, LOBP/LOBN, the emitters and the gain-step nodes) within 0.34%, every mirrored coupling within 0.153 fF (the core's own GP/GN to LOBN coupling, "Mirrored core" in the design notes) and every input net's LO couplings within 0.222 fF. The gain at maximum gain on the whole extracted macro is 13.05, 13.03 and 12.84 dB at tt, slow_cold and fast_hot (gain_max of signoff/viomix_top.toml in CI on 89c6e19), 0.03 dB below the leaves extracted without their wiring.

![Drawn core](layout.png)

The core is drawn as mirror images about its vertical axis: each block is drawn as its left half and placed once as drawn and once flipped, and a pair that must change sides crosses at the axis in a Z and its image. From the bottom up it holds the gain network (each switch as two stacked halves between its resistors, the step straps crossing between the halves), the output capacitors with the bleeders above them, the quad as two mirrored 2 by 4 checkerboards with the LO lines interleaved and the emitter bus between the two LO buses, the gm pair, the boost sources and the active load, each pair with one device on each side.

Every bench simulates each drawn leaf, and viomix_top.toml the whole macro, through our own extraction (`make extracted`). signoff's flat netlist has one device a finger (390 fingers in the core, 881 in the macro). On an earlier drawing of the core such a netlist ran the conversion bench at tt in 268 s against 47 s (design review, finding 18), so viomix.fingers merges parallel fingers back into the schematic's devices, drops shorted dummies and keeps every extracted capacitor. signoff checks that each merged netlist matches its schematic and holds at least half of Magic's capacitance. The plots are made from the built GDS by `make layout-png` (layout/plot_layout.py).
