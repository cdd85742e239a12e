# Design notes

Short notes on what failed on the way, with cause and fix. Runs named "scratch" used the core schematics with ideal bias voltages in place of bias_gen and cmfb_amp, at tt unless stated.

## Power-up transient stopped in the quad

The powerup bench stopped with "timestep too small" in an npn13G2 of the quad as the quad began to conduct during the VDD ramp, between 0.73 and 0.86 us. With ideal bias voltages (scratch) a lower abstol of 1e-13 let the run pass, and it is set for every bench in the sign-off configuration. With the real bias generator the run still stopped. The trapezoidal method, a gmin of 1e-10 and turning off the self-heating of every npn13G2 did not help. The ngspice default reltol of 1e-3 did, so the powerup deck sets it for itself. Its gain at tt, 13.50 dB, agrees with the conversion bench (13.49 dB at reltol 1e-4) within 0.01 dB.

## Bias with a second operating point

In the noise bench the quad bases are held at VBQ and 0.15 V above and below it, so one pair takes the whole side current. At tt the operating point landed in a latched state, with VBN near VDD, the gm pair in triode, the quad saturated and drawing 30 uA of base current, and VBQ pulled down by 0.28 V. The noise bench then read 43 dB. The first power-up run, with the same bias, also ended with the outputs near 0.23 V and a gain of -8.7 dB. VBQ came from a VBE over 9 kOhm, and the gm replica's drain was held from VBQ, so a sagging VBQ railed the VBN loop, which drew more base current. We gave the gm replica its own unloaded copy of the VBQ stack and made VBQ a regulated, low-impedance output that can source about 45 uA. With up to 40 uA drawn from VBQ it now moves by about 1 mV and VBN does not move. The noise bench reads 7.5 to 8.4 dB over the corners, and the power-up gain is 13.1 to 13.6 dB.

## gm drains floating up without IBIAS

With IBIAS absent the gm drains floated to about 1.1 V at tt and slow_cold (scratch transient, IBIAS 5 us late), toward VDD on sg13_lv devices. The boost sources sat 16 to 58 mV below full turn-off, and the VDD ramp also charged the drains through the boost capacitance, which the gm pair at a VBN of 20 mV could not discharge. VBP is now switched to VDD until the bias current flows, and VBN is held one VGS below VDD without IBIAS, so the gm pair drains the node while the quad, boost sources and loads are off. The drains now stay near 0 V before IBIAS, but still peak at 0.56 to 0.80 V for about 100 ns during the VDD ramp, before any bias device can act.

## gm pair in triode at 0.25 V

The first gm device (w=24u, l=0.13u) needed 0.74 V of gate voltage for 1.3 mA, an overdrive larger than the 0.25 V on its drain, and gave 8.5 mS. At w=40u it needs 0.67 V and gives 10.9 mS at VDS = 0.25 V, close to the planned 11 mS.

## Boost sources too weak

A boost source of w=40u, l=2u carried 27 uA instead of 0.4 mA at VBP = 0.55 V, because the sg13_hv_pmos threshold is near 0.8 V. Even w=160u needed 1.25 V of VSG. At w=320u the source needs about 1.1 V, which leaves VBP high enough for the bias mirror at slow_cold.

## Gain steps short of 4 dB

The first switched pairs were sized against a nominal 1.5 kOhm load and gave steps of 3.66, 3.80 and 3.87 dB (scratch, tt). The effective load also holds the load output resistance, the CMFB sense and the filter input, and each branch holds its switch. We refitted the pair conductances from the measured ratios. The pairs now have rppd of 8.5, 5.4 and 3.3 um length (w=2u).

## Output common mode low with the LO running

With the LO running the on device of each quad side follows the higher base, so the gm drains sit near 0.37 V instead of the 0.25 V of the operating point without LO. The short gm devices then carry more current, and the controlled quarter of the loads ran out of range. The output common mode sat 123 mV below VCMREF at slow_cold, 58 mV at tt and 47 mV at fast_hot (conversion bench, transient average), with the quad near saturation at slow_cold. We widened the fixed loads from w=300u to 340u, so the fixed part carries about 0.76 mA and the controlled part supplies the rest in both cases. The bias generator's replica still sets the gm current for 0.25 V on the drain, which a later change could match to the LO-running level.

## CMFB tail at a low drain voltage

The CMFB pair is sg13_hv NMOS with its inputs near 0.94 V, so its tail sits at only 0.14 to 0.36 V, while VBCM comes from a diode at full drain voltage. The ten tail devices therefore carry 0.13 to 0.18 mA instead of 0.2 mA, and the output common mode settles 12 mV below VCMREF at slow_cold and up to 26 mV above it at fast_hot (scratch runs). The phase margin still exceeds 78 degrees. This is left for the corner work.

## Gain switches at the edge of their budget

At slow_cold the first switches (w=360u, 560u and 880u, l=0.45u) had 116, 75 and 48 Ohm, between 4.8% and 4.9% of their branches, just under the 5% of the plan. They were widened by about 22% to 440u, 680u and 1080u.

## VBE loop read as positive feedback

The first bias bench at tt read a DC loop gain of -17,400 for the VBE loop, with the phase rising from -180 to -90 degrees by 1 kHz, so the loop opened at the gate of M1 held an unstable pole. With M1's gate fixed, a current pushed into the IBIAS node lowered its voltage, about -73 MOhm in all. The single Q1 carried all 50 uA at 11 kK/W of thermal resistance, and its self-heating gave it a negative output conductance of about 0.4 uS against the ideal IBIAS source, more than the pull-down chain adds. The closed loop was stable only by the Nyquist encirclement, and the margin could not be read. Q1 is now four unit instances at 12.5 uA each, which cuts the heating term by four, and the loop reads 116 dB of DC gain and a normal single-pole roll-off (bias bench, tt, schematic). The same split serves the matching of the PTAT core below.

## Output common mode railed by the gm replica

`signoff sim signoff/viomix.toml cmfb --corner tt --samples 2` put the output common mode at 0.93 and 1.14 V over two seeds, with the CMFB DC loop gain down to 3.7 dB in one. The gm replica was one 2u/0.13u sg13_lv device, with about 7.6 mV of VT sigma and its own 2 nm L draw, and it sets the gm current against fixed load and boost currents that do not follow it. Any gm current error must be taken up by the controlled quarter of the loads. A scratch copy of the cmfb deck at tt with a DC offset in series with the replica gate (mismatch off) gave:

| Replica gate offset | Output common mode | CMFB loop gain at 1 kHz |
|---|---|---|
| -15.2 mV | 0.889 V | 29.5 dB |
| -7.6 mV | 0.955 V | 31.9 dB |
| 0 | 1.009 V | 30.2 dB |
| +7.6 mV | 1.076 V | 20.6 dB |
| +15.2 mV | 1.248 V | -20.7 dB |

A replica about 1.5 sigma low in current therefore reproduces the seed that was seen, with the controlled loads cut off. The replica is now four unit instances of the gm finger (M7A to M7D) with four quad replicas (Q20A to Q20D), R3 at a quarter and the VBN sources at four times their fingers, so the operating point is unchanged and the replica's VT and L spread halve. This costs about 0.2 mA (conversion bench idd_ma at tt 3.45 to 3.65 mA). Two seeds of the cmfb bench at tt now give 0.965 to 1.037 V and 27.3 to 32.1 dB. Note that the range is still lopsided: the nominal common mode with the LO stopped sits 34 mV above VCMREF, and a low gm current runs the controlled loads out first.

## PTAT core matching

The PTAT core was one npn13G2 for Q1 against eight PTAT units. The kit draws each instance's area with a 10% sigma whatever its Nx, so the delta VBE of 106 mV had about 2.8 mV of sigma, or 2.6% of the PTAT current, which is 90% of the gm current. With Q1 in four units and 32 PTAT units the density ratio stays at 60, R2 barely moves (63.6u to 63.1u, since the delta VBE came out 0.9 mV lower with Q1 at a quarter of the current density), and the sigma falls to about 1.3%. R1 went from 114.1u to 108.5u, because the four Q1 units sit 38 mV lower in VBE, which keeps the CTAT unit at 6.7 uA.

## VBE loop margin at fast_hot

With the units in place the VBE loop had 55.7 degrees at fast_hot and 58.6 degrees at tt, crossing at 2.6 MHz, against a budget of 65 degrees. The Miller capacitor C1 went from 3.2 pF (46u) to 5.8 pF (62u), which moves the crossing to 1.6 MHz and gives 66.9 degrees at fast_hot (bias bench, schematic).

## Output common mode at slow_cold over the seeds

With the replica in four units, the conversion bench over 20 seeds at slow_cold put one seed at 0.56 V on the outputs, with a gain sigma of 0.216 dB, and five seeds more than 150 mV low (figures in the conversion seeds record). The replica drain is held near 0.25 V while the gm drains sit near 0.40 V with the LO running, so the controlled loads start near the top of their range, and the CMFB tail at 0.13 V leaves little output current. Shorting R3 moves the replica drain to 0.31 V and the tt offset from -37 to +11 mV (scratch run). This fix is open, because it moves the LO-stopped benches toward the bottom of the range, and the remaining gm spread needs more replica area than the supply budget allows.
After the active load was resized (fixed part 320u, controlled part 150u), the same run keeps every seed within -50 and +21 mV of VCMREF at slow_cold, so the common mode holds. The gain sigma stays at 0.211 dB, and without bias_gen's mismatch it falls to 0.060 dB (conversion seeds record, schematic).

## Longer gm replica

To give the gm replica more area without more current, we drew its four units at twice the length, first 4u/0.26u (the gm devices' W/L) and then 2u/0.26u (conversion bench, tt, slow_cold and fast_hot, extracted core, scratch copy). Both lost the operating point. With 4u/0.26u the supply current fell to 1.2 to 1.9 mA and the outputs railed at VDD (gain -35 to -144 dB), and with 2u/0.26u it was 2.4 mA at tt with the outputs at 1.43 V. The VBN loop copies the replica current to the gm pair through equal VGS, and at these lengths the longer replica carries more current per square than the 0.13 um gm devices at the same VGS, so VBN fell and the gm pair starved. The replica holds VBN only while it has the gm devices' length. We went back to 2u/0.13u, and the gain sigma stays open in signoff/pending.

## A fifth-order product in the IM2 bin

The nominal circuit without mismatch gives 70 uV at 5 MHz beside tones of 0.23 V, an apparent IIP2 of +45.4 dBm (twotone bench, tt, schematic, quad of four units a position, fixed loads at 340u). Four scratch runs of the same deck separate it:

| Run | 5 MHz | 10 MHz (IM3) | 30 MHz (3f2 - 2f1) |
|---|---|---|---|
| Tones at LO + 15 and LO + 20 MHz, -25 dBm | 69.8 uV at 69 deg | 823 uV | 48.2 uV |
| Both RF tones inverted | 64.8 uV at -111 deg | 822 uV | 48.1 uV |
| 6 dB less drive | 26.1 uV | 115 uV | 17.4 uV |
| ATT1_N low (4 dB less gain, same drive) | 32.9 uV | 134 uV | 21.4 uV |
| Tones at LO + 20 and LO + 25 MHz | 9.6 uV | 25.4 uV (now 3f1 - 2f2) | |

Inverting the RF turns the 5 MHz output by 180 degrees and keeps its size, so at most 3 uV of it is even in the drive, which fits a double-balanced circuit without mismatch. The rest is odd. With the tones moved, the 5 MHz output falls to 10 uV and the lower fifth-order product appears at 10 MHz. The nominal 5 MHz output is therefore 3f1 - 2f2, and not IM2.

It does not follow a fifth-order law. Both fifth-order products fall by 8.5 to 9 dB for 6 dB less drive. With 4 dB less gain at the same drive, the tones fall 3.8 dB, IM3 15.8 dB and the fifth-order products 6.5 to 7 dB, so they come mostly from the output swing and not from the transconductor. At tt the outputs reach 0.68 and 1.15 V at the envelope peaks, where the quad's base-collector junction is forward biased by about 0.55 V and the loads, at about 0.39 V of overdrive, are close to triode. The product grows when the output common mode is raised toward VCMREF (88 uV with the load resized below), which points at the top of the window.

This product sits in every seed of the 20-seed runs as a fixed vector that adds to the mismatch terms or cancels part of them. The baseband model must say whether its IM2 bin carries it, and it limits a transistor run to about +45 dBm against the stretch row. A smaller load overdrive or a lower VCMREF at tt would widen the window, and both are set in bias_gen.

## CMFB out of range at mismatch seeds

The first 20-seed two-tone (tt, schematic) had two seeds at +24 dBm, with the output common mode at 0.65 and 0.75 V and the lowest output at 0.40 V. At seed 7 VCMFB sat at 0.33 V, the bottom of the CMFB amplifier's range, against 0.41 V in the nominal circuit, which already left the output common mode 41 mV below VCMREF under the two-tone. The gm current, raised by bias_gen mismatch, then exceeded what the fixed load and the controlled quarter could supply, and the quad saturated. Without bias_gen's mismatch no seed fell below +37.7 dBm. The diode-loaded CMFB amplifier has a gain of only about 1.3 from output common mode to VCMFB, so the split between fixed and controlled load sets both the common-mode error and the range.

With the controlled part at 200u (fixed 340u), seed 7 rose to +43.2 dBm and its lowest output to 0.73 V. We then narrowed the fixed part to 260u so that VCMFB sat at the amplifier's balance (0.46 V, common mode 8 mV above VCMREF), but the CMFB phase margin fell to 52.5 degrees at tt (cmfb bench). The load is now 320u fixed and 150u controlled, with 66.9, 66.9 and 75.5 degrees at tt, slow_cold and fast_hot.

## Drawing the core

The core is drawn by layout/mixer_core.tcl, each block a Magic cell of its own, and checked block by block with signoff's drc and lvs before the blocks were placed. These failures came up on the way.

- **Gate bars against the source vias.** With the generator's M2 gate bars (viagate) on the sg13_hv PMOS units, the top source vias end 0.205 um below the bar, and the kit's M2.b spacing of 0.21 um fails at every even strip once a strap or gate line joins the units. The hv units now take the gate through one via1 of 0.29 by 0.21 um on the generator's M1 bar and an M2 gate line 0.115 um above it, 0.245 um clear of the vias. The lv gm pair keeps the generator's bars, since its 2 um fingers leave 0.31 um.
- **rppd lost in the core.** The gain network passed lvs as a block, but in the whole core Magic wrote the pSD over each resistor body into the parent cell, leaving the rppd cell with a pSD ring only, and lvs found none of the eight resistors. layout/extblock.py now fills each rppd cell's pSD to its outline, as Magic writes it for the block alone, before it adds EXTBlock.
- **EXTBlock over the guard ring.** The first EXTBlock covered the rppd's whole pSD area, so the contacts of its guard ring counted as resistor contacts (Rppd.c, 452 errors). EXTBlock now covers the salicide block stretched 0.61 um over the heads, as in the kit's own rppd cell.
- **Units on top of each other.** A second unit with the same sizes, generated at the spot where the first unit had been moved to, was refused as an exact copy, and the active load lost one unit a row. New devices are now generated far from the drawing before they are moved.
- **Ring edges counted twice.** The ring edges of a row were sorted as floating-point sums, so equal edges did not merge and the split between the fixed and the CMFB gate lines fell one unit early (one 40u unit on VCMFB in each row). The edges are now rounded to 0.1 nm before they are merged.

## Mirrored core

The first drawn core made its own IM2, because its wiring was not symmetric. The core is now drawn as mirror images about its vertical axis. Each block is drawn as its left half, a cell placed once as drawn and once flipped, so every P net on the left has its N net as an exact image on the right, and self-mirrored nets (VDD, VSS, VBP, VBL, VCMFB, VWELL, the ATT gates) run across the axis. Where a pair must change sides, the two nets cross at the axis in a Z and its image, one on M3 and one on M4, with the layers alternating from one crossing to the next. The outputs cross once in each quad channel, and each gain step's STEPkP and STEPkN straps cross between the two halves of its switch.

- The quad half holds Q1 and Q2 in a 2 x 4 checkerboard on EP, mirrored into Q3 and Q4 on EN, so the mirror exchanges the emitters and the outputs and leaves each LO net on both sides. LOBP and LOBN run full width in every channel, in an order that alternates from row to row. A fifth LO channel above the top row carries no bases, so that each LO net has output tracks below it in two channels. The emitter bus runs between the two LO buses.
- The gm pair, boost sources and loads keep one device of each pair on each side. Interleaving them across the axis would need a crossing in every block.
- The load's two rows and the gain steps have rings of their own, because rings shared between rows of different unit widths would put their contacts out of line.

The symmetry bench (python/viomix/symmetry.py) reads the capacitors of the extracted core. It gives each pair's difference in total capacitance in percent of the pair's mean, and each coupling that touches a paired net against its mirror, with P and N exchanged on every paired net. Floating pieces, such as the rppd heads, are first eliminated into the nets around them, which leaves the capacitance between the other nets exact. Its rows in signoff/mixer_core.toml first held every pair within 2% and every coupling within 0.5 fF, the plan's provisional limits. The sensitivity runs then set 1%, 0.2 fF and a third row for the input nets' LO couplings ("Symmetry sensitivity of the even part").

| Merged extraction, `signoff sim signoff/mixer_core.toml symmetry --corner tt` | First drawn core | Mirrored core |
|---|---|---|
| GP/GN | 0.80% | 0.003% |
| EP/EN | 12.25% | 0.005% |
| LOBP/LOBN | 30.75% | 0.22% |
| OUTP/OUTN | 6.43% | 0.009% |
| STEP1P/STEP1N | 19.08% | 0.094% |
| STEP2P/STEP2N | 14.48% | 0.065% |
| STEP3P/STEP3N | 11.38% | 0.056% |
| Worst coupling against its mirror | 13.99 fF (EN-OUTP against EP-OUTN) | 0.153 fF (GP-LOBN against GN-LOBP) |

Both columns come from the same bench, the first core rebuilt from its own script. The mirrored core is 138.8 by 140.7 um.

The two-tone without mismatch at tt on the extracted core (`signoff sim benches/records.toml twotone --corner tt`, and again with `--at rfsign=-1`) now gives 89.6 uV at 5 MHz at the specified RF polarity and 86.7 uV with both tones inverted (IIP2 +43.4 and +43.7 dBm). Half the sum and half the difference of the two 5 MHz phasors give an even part of 1.7 uV and an odd part of 88.2 uV, against about 91 uV and 84 uV on the first core. The even part is within its 5 uV budget. The odd part is the output window's, and the layout does not change it.

These failures came up on the way.

- **The bottom LO channel.** With four LO channels, LOBP and LOBN were 1.1% apart and LOBP-VSS differed from LOBN-VSS by 0.8 fF. Only three channels have output tracks below them, so the alternating order gave one LO net an extra neighbour. The fifth channel above the top row evens the count.
- **LO tracks under the gm gates.** The fifth channel put the upper LO track 1.4 um below the gm pair's gate bars, and GP-LOBN read 0.34 fF against 0.002 fF for GN-LOBP. The gm pair now sits 1.5 um higher. The remaining 0.153 fF is the worst coupling.
- **Floating rppd pieces.** Each rppd leaves a floating head piece whose mirror has a name of its own, so the bench first read 0.21 fF between a piece's coupling to OUTP and its coupling to OUTN. The bench now eliminates each floating piece into its neighbours.
- **RF on the LO buses.** With every pair within 0.21% and every coupling within 0.21 fF, the even part was still 24.9 uV (104.5 and 56.0 uV at the two polarities). The emitter bus ran 0.8 um from the inner LOBP bus, so EP had 3.94 fF to LOBP and 1.37 fF to LOBN, and EN the opposite. The RF on the emitters then reached the LO bases differentially, and the quad mixed it with itself. The mirror makes EP-LOBP equal to EN-LOBN, which is what the bench compares, so the bench cannot see this imbalance. With the emitter bus between the two LO buses, EP has 4.15 fF to LOBP and 4.04 fF to LOBN, and the even part fell to 1.7 uV. The sensitivity runs that set the final limits should therefore also compare each emitter's coupling to LOBP with its coupling to LOBN.
- **Well against the centre pair's ring.** The top gain step's well came within 0.24 um of R1 and R2's substrate ring (NW.f). The gain network now sits 0.8 um lower.
- **Output line against the plate vias.** The capacitor output line on M4 lay 0.1 um from the top plates' via stacks (M4.b). It now sits 0.6 um higher.
- **Bleeder source.** A via1 added on the bleeder's source, where the generator already has one, left a notch in M1 (M1.b). It was removed.
- **Bleeder drain far from a tap.** Each bleeder's N+ active is 25.7 um long, and a tap at its source end alone left the drain end 24 um away, where LU.b asks every part of it within 20 um of a substrate tap. The kit's deck flags only an active region that no tap's 20 um reaches at all, so signoff's drc passed it. A second tap at the drain end, on the VSS line above the bleeder, now keeps every part within 20 um.
- **The crossed quad fault.** The planted crossed_quad patch no longer applied to the new script. It now drops every quad base to the LOBP track in the quad half, which lvs still refuses.

## VBE loop heating at slow MOS with fast passives

At slow_cold_fast_passives (ss, 1.43 V, -20 C, bcs passives) the bias bench gave no margin, because the VBE loop read -180 deg at DC with 117 dB of gain, rising to -90 deg by 100 Hz (bias bench, schematic, `make crossings`). The four Q1 units still heat enough to give the IBIAS node a negative conductance, and there it outweighs the Early conductance of Q1, the only positive term of any size. With self-heating turned off in Q1A to Q1D alone the loop reads a normal 93 dB. At tt the heating already cancels 94% of that conductance, which is why the VBE loop has 116 dB of DC gain. Nx=2 on Q1A to Q1D and on the 32 PTAT units halves the heating term, keeps the density ratio at 60 and gives 68.3 deg at slow_cold_fast_passives, with R1 shortened from 108.5u to 104.8u for the lower VBE. It moves the locked-corner figures by at most 0.005 dB of gain and 0.06 deg of CMFB margin, and bias_gen now carries it. The figures are in "Crossing corners", and signoff/crossings.toml keeps this corner as a row of our own.

## Block decks that held the outputs at VCMREF

The model's first stacked sweep held the outputs with a 0 V source to VCMREF. The quad and load currents then flowed into bias_gen's VCMREF node and pulled it to 0.22 V, so the gm drains sat at 0.197 V whatever the base level and the fitted gm1 was 9.5 mS instead of 11.7 mS (model_stack.sp, tt, extracted core, scratch run). The outputs are now held by a buffer that copies VCMREF, and the drains follow the bases from 0.19 to 0.43 V.

## The model's IIP2 misses the transistors' path

The model's IM2 leakage, built from the quad's switching sweep and a common-mode test current at the outputs, reads each seed 1.4 to 21 dB away from the transistors, and its worst seed 6.9 dB above theirs (`make model-seeds` beside `make twotone-seeds`, tt, extracted core). The transistors' mismatch part lies on the same phase as the model's leakage, so it acts as a low-frequency current proportional to the pair's common-mode IM2 current, but it is about twice as large and does not follow the fitted terms. A transient with the LO running and a common-mode step at the gates gave the same leakage as the DC sweep at four seeds. The cause is not found, so the model's iip2 row stays flagged in signoff/pending ("Baseband model" holds the runs).

## Symmetry sensitivity of the even part

The first drawn core made about 91 uV of even 5 MHz output at tt without mismatch, against at most 3 uV on the schematic, and 85 uV of odd output that flips with the RF polarity (`make twotone-extracted-tt`, both polarities, viomix.polarity). To see which asymmetry makes the even part, `make symmetry-sensitivity` adds 1 fF to one side of a pair, or to one coupling, in a copy of that merged extraction and runs the two-tone at tt at both RF polarities. The change of the even part per fF is:

| Added 1 fF | Even change (uV/fF) | Odd change (uV/fF) |
|---|---|---|
| LOBP to VSS | 1.55 | 1.38 |
| EP to VSS | 0.79 | 1.30 |
| GP to VSS | 0.66 | 0.50 |
| OUTP to VSS | 0.24 | 0.03 |
| STEP1P to VSS | 0.19 | 0.10 |
| STEP3P to VSS | 0.19 | 0.10 |
| LOBP to OUTN | 4.65 | 1.24 |
| LOBP to EP | 2.99 | 2.15 |
| EN to OUTP | 1.17 | 0.31 |
| OUTP to VCMFB | 0.14 | 0.26 |

The two step nodes give the same 0.19 uV/fF, and a step switch that is off should leave no trace at the 5 MHz output, so we take about 0.2 uV/fF as the floor of the method (reltol 1e-4, one run against another). The figures add up to the measured even part: the LO bases differ by 10.6 fF (16 uV), the emitters by 13 fF (10 uV), LOBP to OUTN has 10.8 fF more than its mirror (50 uV) and EN to OUTP 13.9 fF more (16 uV).

The couplings between the LO bases and the outputs or emitters matter most, and the output pair least. These sensitivities come from the first core, where no exchange of the mixer held. The mixer is symmetric under two exchanges that each invert the output, the input and output pairs together, or the LO and output pairs together, and either one alone cancels the even part. The even part of a nearly mirrored core therefore grows as the product of two asymmetries, and the first core's figures overstate the sensitivity of the mirrored one. The mirrored core showed one case that they understate: with every pair and every full-exchange mirror balanced, an emitter bus beside one LO bus alone (EP 3.94 fF to LOBP against 1.37 fF to LOBN) still gave 24.9 uV, about 9.7 uV/fF ("Mirrored core"). The symmetry bench therefore also holds each input net's coupling to LOBP against its coupling to LOBN.

With each quantity at its limit the parts may add, so the limits of signoff/mixer_core.toml are set for a sum below 5 uV:

| Quantity | Limit | Even part at the limit |
|---|---|---|
| Any pair's total capacitance (LOBP/LOBN about 44 fF, EP/EN about 67 fF) | 1% | 0.7 uV at the LO bases, 0.5 uV at the emitters, the rest at the floor of the method |
| A coupling against its full-exchange mirror (LOBP to OUTN against LOBN to OUTP) | 0.2 fF | 0.9 uV |
| An input net's coupling to LOBP against its coupling to LOBN | 0.25 fF | 2.4 uV |

## IIP2 paths

`make iip2-paths` separates the paths of the 5 MHz output on the mirrored core at tt without mismatch (transistors, extracted core, -25 dBm per tone). It runs the two-tone at both RF polarities at each gain code and with the LO drive 3 dB up and down, and then a 0.5% size step on one device of each group at the top codes, in a copy of the merged extraction. signoff refuses an extraction that holds a source, so a size step stands in for a mismatch (w of one MOS of each pair, dtemp of one quad group, since a le step does not reach the kit's VBIC card). A step run is taken at one polarity.

| Run | Output tone | Even part | Odd part | IIP2, worse polarity | IIP3 |
|---|---|---|---|---|---|
| 111, LO as specified | 236 mV | 1.7 uV | 88.2 uV | +43.4 dBm | -2.8 dBm |
| 011 | 154 mV | 2.7 uV | 21.8 uV | +51.9 dBm | +3.2 dBm |
| 001 | 99 mV | 1.8 uV | 9.5 uV | +54.7 dBm | +7.1 dBm |
| 000 | 63 mV | 1.1 uV | 4.2 uV | +57.3 dBm | +8.7 dBm |
| 111, LO 3 dB up | | 5.8 uV | 108.1 uV | +41.7 dBm | -2.8 dBm |
| 111, LO 3 dB down | | 3.8 uV | 76.1 uV | +44.2 dBm | -2.8 dBm |

The odd part falls by about 12 dB a code step and with the LO drive, so it belongs to the output window and the quad's base peak. On the first drawn core the even part fell from 91 to 60, 33 and 19 uV over the codes, in step with the transimpedance, and from 128 to 14 uV as the LO drive rose from 3 dB down to 3 dB up, so the layout's asymmetry acted at the quad's switching.

The step runs give the 5 MHz change per percent of one device's w (uV/%), or per kelvin of one quad group from a 0.5 K step (uV/K). The 001 and 000 entries were run by hand with the same commands before the target held them:

| Step | 111 | 011 | 001 | 000 |
|---|---|---|---|---|
| Fixed load XM1, w | 129 uV/% | 14.1 uV/% | | 1.4 uV/% |
| CMFB load XM3, w | 66.1 uV/% | 65.5 uV/% | 43.5 uV/% | 27.5 uV/% |
| gm pair XM1, w | 3.7 uV/% | 2.0 uV/% | | |
| Boost XM1, w | 0.7 uV/% | 0.2 uV/% | | |
| Quad group Q1, dtemp | 5.1 uV/K | 7.9 uV/K | | |

Two paths stand out, and they explain the seed runs of the first core:

- **Fixed load.** A current difference between the fixed loads puts a DC offset across the outputs, and the window's cubic term turns the offset and the envelope's square into a 5 MHz output. It falls by 19 dB from 111 to 011, because the offset, the swing and the cubic term all fall with the load resistance. A wider output window is its mend.
- **CMFB load.** A difference between the controlled loads gives about the same output at 111 and 011 and still 27.5 uV/% at 000, where the tone is 11.7 dB smaller. This is the path that depends on the output network's state, and it sets IIP2 at the lower codes.

With the kit's Pelgrom terms (4.5 mV um for sg13_hv_pmos) and the loads near weak inversion, the current of two loads differs by about 0.45% (fixed) and 0.7% (controlled) at one sigma, which gives about 58 and 46 uV rms at 111 and 6 and 46 uV rms at 011. This matches the 82 and 51 uV rms of the first core's seeds, and a correlation near 0.5 between the codes. The quad (about 2 mV of VBE a kelvin, 1.8 mV between groups at one sigma) adds about 5 uV rms at 111 and 8 uV rms at 011, and the gm pair about 7 and 4 uV rms.

Mending the CMFB path by matching area failed on the CMFB loop. The controlled loads' gate capacitance sits on VCMFB, whose pole the loop margin depends on (cmfb bench, schematic of cmfb_amp, extracted core with the two devices resized in a copy):

| Controlled loads | Area against today | CMFB margin at tt | At slow_cold_high |
|---|---|---|---|
| 150u/1u (today) | 1 | 62.4 deg | 59.0 deg |
| 225u/1.5u | 2.25 | 48.5 deg | 45.7 deg |
| 300u/2u | 4 | 39.5 deg | 36.8 deg |

Halving the controlled loads' mismatch by area would cost about 20 degrees of CMFB margin against the 55 degree limit. It would need a CMFB amplifier that drives VCMFB harder, which is left for later work.

These step runs were made on the mirrored core before the window change. The seed runs after it (`make twotone-seeds` and `make twotone-seeds-CODE-minus`, "Two-tone over the 20 seeds") do not show a code-independent part: below maximum gain their 5 MHz rms falls in step with the output tone, about 385 uV per volt of tone at 011, 001 and 000, and the worst IIP2 is +38.1 to +38.2 dBm at every lower code, with the same worst seeds. A size step changes a device's w, which moves its current and its gate capacitance together, and it is not the same draw as the kit's VT and mobility mismatch, so the seed runs are the record for IIP2 at each code. They meet +35 dBm at every code.

## Output window

Under the -25 dBm two-tone at maximum gain the outputs must stay inside a window at every corner. At the bottom, the quad's base-collector junction must stay at least 0.25 V below that corner's VBE, so the lowest output is the base peak less VBE plus 0.25 V. At the top, the fixed loads must keep their saturation voltage across them. The window bench (`signoff sim benches/records.toml window --corner CORNER`) gives VBQ, the LO peak and the base peak at the bases and the VBE of the conducting quad device at the base peak with the LO running and no RF, and the saturation voltage of a fixed load at the operating point. The two-tone bench gives the tones and the lowest and highest output. For the crossings both benches ran from a configuration in build/ that includes signoff/crossings.toml and adds the two benches. Every run is on the extracted core, without mismatch, at rfsign=1.

The tone is the differential amplitude of the lower output tone (tone1_v). Each output carries half of each tone, so the envelope moves each output by about one tone amplitude either way, plus the 5 MHz common mode and the LO ripple. The bottom margin is the lowest output reached less the lowest output allowed, and the top margin is VDD less the highest output, less the load saturation voltage.

### Before resizing

Every run of this section used the first drawn core, before the mirrored drawing, whose layout changes the even part but not the window. The mirrored core's figures with these sizes are in "Two-tone on the extracted core". These runs are of the circuit as it stood before the changes below.

| Corner | VBQ | Base peak | VBE | Lowest output allowed | Tone | Lowest output | Highest output | VDD less highest | Load saturation | Bottom margin | Top margin | IIP3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.098 V | 1.226 V | 0.849 V | 0.628 V | 0.239 V | 0.730 V | 1.198 V | 0.302 V | 0.273 V | +102 mV | +29 mV | -2.71 dBm |
| slow_cold | 1.146 V | 1.276 V | 0.894 V | 0.631 V | 0.240 V | 0.673 V | 1.143 V | 0.287 V | 0.231 V | +42 mV | +56 mV | -1.23 dBm |
| fast_hot | 1.034 V | 1.163 V | 0.792 V | 0.621 V | 0.230 V | 0.779 V | 1.232 V | 0.338 V | 0.327 V | +158 mV | +11 mV | -3.67 dBm |
| fast_hot_low | 1.033 V | 1.162 V | 0.792 V | 0.620 V | 0.223 V | 0.687 V | 1.125 V | 0.305 V | 0.326 V | +67 mV | -21 mV | -5.07 dBm |
| slow_cold_high | 1.147 V | 1.276 V | 0.894 V | 0.632 V | 0.242 V | 0.770 V | 1.244 V | 0.326 V | 0.233 V | +138 mV | +93 mV | +0.46 dBm |

The LO peak at the bases was 0.132 to 0.133 V at every corner. The bottom limit held everywhere. The top was short at fast_hot_low and nearly so at fast_hot and tt, because VCMREF held a flat 0.225 V above VDD/2 while the loads need 0.33 V at 85 C against 0.23 V at -20 C. Only slow_cold_high, with room on both sides, reached 0 dBm. An LO drive cut to 0.7 at tt (`--at lo_scale=0.7`, base peak 40 mV lower) left IIP3 at -2.78 dBm, which confirmed that the bottom did not set IIP3 there.

### After resizing

VCMREF now takes one CTAT finger alone, so its offset falls from 0.20 V at -20 C to 0.16 V at 85 C across the rppd divider, and the outputs sit near the middle of the window. VBQ comes 26 mV lower at -20 C and 14 mV lower at tt, and is unchanged at 85 C. The fixed pair of the gain network is 5.2 um long (1.31 kOhm of differential load at tt against 1.49 kOhm, pole bench), which takes about 1 dB off the gain, and the switched pairs were refitted to it. The gm replica carries 2 CTAT and 153 PTAT fingers instead of 16 and 140, for the noise figure at 85 C (see below).

| Corner | VBQ | Base peak | VBE | Lowest output allowed | Tone | Lowest output | Highest output | VDD less highest | Load saturation | Bottom margin | Top margin | IIP3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.084 V | 1.213 V | 0.849 V | 0.614 V | 0.216 V | 0.704 V | 1.132 V | 0.368 V | 0.273 V | +90 mV | +95 mV | +0.89 dBm |
| slow_cold | 1.121 V | 1.250 V | 0.894 V | 0.607 V | 0.214 V | 0.671 V | 1.094 V | 0.336 V | 0.231 V | +65 mV | +105 mV | +1.40 dBm |
| fast_hot | 1.035 V | 1.163 V | 0.792 V | 0.621 V | 0.212 V | 0.724 V | 1.146 V | 0.424 V | 0.327 V | +103 mV | +97 mV | +0.21 dBm |
| fast_hot_low | 1.034 V | 1.163 V | 0.793 V | 0.620 V | 0.210 V | 0.626 V | 1.043 V | 0.387 V | 0.326 V | +6 mV | +62 mV | -1.13 dBm |
| slow_cold_high | 1.121 V | 1.251 V | 0.893 V | 0.608 V | 0.214 V | 0.771 V | 1.196 V | 0.374 V | 0.233 V | +164 mV | +142 mV | +2.28 dBm |

IIP3 now reaches 0 dBm at tt, slow_cold, fast_hot and slow_cold_high, and misses it at fast_hot_low (-1.13 dBm against -5.07 dBm before). At 1.43 V and 85 C the window holds only 68 mV of margin in all, because the loads need 0.33 V there, and the output common mode sits 16 mV below VCMREF (conversion bench), where the controlled loads run short of range. Raising the outputs there lost IIP3 (see "CMFB range at 1.43 V with a PTAT-heavier gm current"), so the rest would have to come from the loads in the core.

The odd 3f1 - 2f2 part of the 5 MHz bin at tt fell from 84 to 35 uV (twotone at rfsign=1 and -1, taken as the half difference of the two phasors), still above the 10 uV aim. The even part went from 91 to 101 uV. The smallest quad emitter current is 127 uA at tt (129 uA before) and 74 uA at slow_cold (78 uA before). The fall at cold follows the gm replica's smaller CTAT share, which takes about 2.7% off the gm current at -20 C by the finger currents there.

The noise figure of the stretch row came first. At fast_hot it reads 8.11 dB, as before the change, so the row stays missed by 0.11 dB: the gain cut adds about 0.02 dB (gain network noise), and the larger PTAT share of the gm replica wins back what the supply current at tt allows. A larger share (2 CTAT and 156 PTAT fingers) gave 8.06 dB with the LO divider in place but 3.69 mA at tt once the divider was gone. Every other noise knob outside the core that we tried gave less than 0.03 dB (next sections), so the choice between noise and IIP3 did not arise outside the core.

| Figure | Limit or goal | tt | slow_cold | fast_hot | fast_hot_low | slow_cold_high | slow_cold_fast_passives | fast_hot_slow_passives |
|---|---|---|---|---|---|---|---|---|
| Conversion gain | at least 12 dB (budget) | 13.04 dB | 13.02 dB | 12.83 dB | 12.75 dB | 13.05 dB | 12.39 dB | 13.46 dB |
| DSB noise figure | at most 8 dB (stretch) | 7.66 dB | 7.35 dB | 8.11 dB | 8.11 dB | 7.35 dB | 7.06 dB | 8.40 dB |
| Output pole | at least 30 MHz | 42.2 MHz | 36.6 MHz | 49.3 MHz | 49.7 MHz | 36.4 MHz | 49.2 MHz | 36.5 MHz |
| CMFB phase margin | at least 55 deg | 60.7 deg | 63.3 deg | 60.2 deg | 65.4 deg | 59.9 deg | 62.4 deg | 61.2 deg |
| Bias phase margin | at least 55 deg | 74.6 deg | 75.9 deg | 72.9 deg | 73.0 deg | 75.7 deg | 74.0 deg | 73.9 deg |

These come from `signoff sim signoff/viomix.toml BENCH --corner CORNER` at the locked corners and `signoff sim signoff/crossings.toml BENCH --corner CORNER` at the crossings, each with its own `--out` folder, extracted core, no mismatch. The supply current at tt is 3.62 mA (conversion bench). The steps are 3.91, 3.89 and 3.87 dB at tt and 3.81, 3.84 and 3.85 dB at slow_cold (steps bench), within the 0.6 dB of the row but 0.19 dB short of 4 dB at slow_cold, for the reason given in "Step-3 pair held at 3.2 um". The switches take 2.5% of their branches at tt and at most 3.5% at slow_cold. No mismatch seed was run, so the 12 dB floor at the worst seed is not shown (slow_cold_fast_passives leaves 0.39 dB for the seed spread).

The powerup bench, run once at tt at the end, gives 13.03 dB after the ramp and a largest quad VCE of 1.30 V, against 0.78 V in the last CI run. The ramp run reads 0.70 V, so the rise comes from the run with IBIAS 5 us late and no LO. It meets the 1.5 V row and sits at the 1.3 V budget. The late run alone (a scratch copy of the deck without the ramp, tt) gives 0.78 V on the circuit before the changes, 0.97 V on the final circuit with the gm replica back at 16 CTAT and 140 PTAT fingers, and 1.30 V on the final circuit, so the replica's PTAT share takes about 0.33 V of the rise and the other changes 0.19 V. How the start-up order moves it has not been traced.

## LO divider in lo_input

A capacitive divider in lo_input (a 0.22 pF cap_cmim from each base to VSS under the 0.6 pF coupling) brought the LO at the bases from 0.133 to 0.099 V peak. It lowered the lowest output allowed by only 21 mV at tt, because the emitters follow the base peak down, and it took the gm drains down with them (0.389 to 0.360 V average). A two-tone at tt with the LO drive at 0.7 (`--at lo_scale=0.7`, a similar base swing) lost 0.24 dB of gain and no IIP3. The noise bench holds the bases at 0.15 V from VBQ and cannot see the smaller swing, so we ran a copy of it with the bases held at 0.1 V: the noise figure rose from 8.06 to 8.27 dB at fast_hot. With VCMREF lowered and the gain cut, the circuit without the divider gave more IIP3 at tt (+1.02 against +0.45 dBm, at equal gain within 0.05 dB). The divider was removed. It had raised the smallest quad emitter current at tt from 135 to 207 uA, since the emitters swing less at the LO crossings.

## Boost share against the noise figure

At fast_hot the noise factor of 6.39 held 2.21 from the gm pair, 1.20 from the boost sources and 1.64 from the loads (noise bench, with the divider and the fixed pair at 5.4 um). With the boost replica at 13 fingers (boost 13% lower) and the VBL replica at 29 fingers, the noise figure rose from 8.06 to 8.08 dB: the boost's share fell by 0.03, but the loads, now carrying more current, rose by 0.06. The other way (17 and 25 fingers, with one CTAT finger less in the gm replica) gave 8.05 dB, 0.01 dB for a lower quad emitter current, so neither was taken. A PTAT-heavier VBQ stack that raised VBQ by 29 mV at 85 C gained 0.03 dB (the copy with the bases at 0.1 V) and would have taken the same 29 mV from the bottom of the window at fast_hot_low, so VBQ stays unchanged at 85 C.

## CMFB range at 1.43 V with a PTAT-heavier gm current

With the gm replica at 156 PTAT fingers the output common mode sat 37 mV below VCMREF at fast_hot_low (window bench, LO running), against 6 mV with the old mix, because the controlled loads must supply the extra gm current and run out of range at 1.43 V. Taking the sink mirror to 20 PTAT fingers, so that the boost and fixed loads follow, and widening the CMFB pair from 120u to 200u with its cancelling capacitors scaled, brought the error to -17 mV at fast_hot_low and -23 mV at slow_cold. The two-tone then gave -0.16 dBm at fast_hot and -1.74 dBm at fast_hot_low, against +0.32 and -0.86 dBm without them, because the outputs moved up toward the loads, which limit IIP3 harder than the quad's base-collector junction does. Both were returned to their old sizes.

## Supply current over 3.65 mA without the divider

With the divider gone the gm drains sit about 15 mV higher, and the 0.13 um gm devices carry more current there. With 156 PTAT fingers in the gm replica the supply current at tt came to 3.69 mA (conversion bench). The replica now has 153 PTAT fingers, 3.62 mA.

## Step-3 pair held at 3.2 um

The first refit put the 8 to 12 dB pair at 3.0 um. The kit's deck then reports an M3 notch of 0.075 um (M3.b) on the STEP3P strap, where it ends short of the via2 pad of the lower switch half (`signoff run signoff/mixer_core.toml --only drc,lvs`). The strap's end moves down by half the length change, and at 3.2 um the core passes drc and lvs. A pair that long cannot give a 4 dB third step beside a 5.2 um fixed pair, so the three pairs were refitted to equal steps near 3.9 dB (8.0, 5.1 and 3.2 um).

## Drawing the leaves

rf_input, lo_input, cmfb_amp and bias_gen are each drawn by one Magic script in layout/, built in a folder of their own (`make layout`) and signed off alone by signoff/NAME.toml with one row each. These failures came up on the way.

- **MIM clamped to 30 um.** Magic's cap_cmim generator holds w and l to 30 um unless its wmax and lmax are raised, and it says so only on a log line ("must be <= 30"). A 36 um capacitor would have been drawn at 30 um and failed lvs on size. rf_input and cmfb_amp now pass wmax and lmax, bias_gen splits its large capacitors into equal units (lvs compares the total area), and the Makefile's log check now fails on that message.
- **TopMetal1 round the via5 cuts.** Magic's 2 um via5 leaves 0.37 um of TopMetal1 round its cuts where TV1.d asks 0.42 um (12 errors in rf_input, the same in cmfb_amp and in the macro). Each top-plate tab and each TopMetal1 pad now reaches 0.2 um or more past the via.
- **Bent resistors.** Magic's rppd snake with an even stripe count leaves a 0.13 um gap between a terminal head and the body (Rppd.a, Rppd.c, Rppd.e, Sal.e). The bent resistors of bias_gen (R1 with one bend, R5 to R8 with three) are drawn as straight stripes side by side in one guard ring, joined on Metal1 at alternate ends, and lvs merges them in series. They simulate 0.21% and 0.32% below the schematic's bent resistors at tt. cmfb_amp draws each 76 um sense resistor as four 19 um pieces, which add about 1% through their heads.
- **Metal area of the thin devices.** The 0.3 um fingers of bias_gen's long pull chains, the lower gate bar of the one-finger M7 units and the drain strip of cmfb_amp's M16 are below the M1 area rule (M1.d). Their M1 is grown inwards over the gate, and the ring-tied strips get an M2 pad.
- **Spacing slips in bias_gen.** R3 overlapped M7D's ring (Cnt.b), a leftover y value drew a Metal3 line across the block and put R4's and R9's taps on one spot (M3.b), and a copied ring tie shorted R3's terminal to VSS (lvs). Each was mended in the script.
- **bias_gen's Nx=2 units.** The kit has only the Nx=1 npn13G2 cell, so each Nx=2 unit of Q1 and the PTAT array is drawn as two cells, 72 in all. The extracted netlist then has one instance a cell, each with its own area draw in the mismatch runs, so the drawn PTAT core matches better than its schematic in those runs.
- **Benches that include no blocks.** benches/bias.sp and benches/cmfb.sp instantiate every block but include none, so a configuration that lists only its own leaf stopped at "unknown subckt". bias.sp now includes the other blocks itself (a configuration that lists them replaces the copies), and signoff/cmfb_amp.toml includes them through its [spice] section.

## Assembling the macro

layout/viomix_top.tcl reads the five leaves' GDS, stacks them on the core's axis (lo_input, the core, rf_input, cmfb_amp, bias_gen from the bottom) and wires them. Supplies and the outputs rise in a corridor on each side, with the VSS rail between the outputs and the bias lines, and the bias lines run in the outer part of the left corridor. Vertical runs are Metal5, horizontal ones Metal4, and RF enters on TopMetal1. These failures came up on the way, each found by `signoff extract signoff/viomix_top.toml`, the kit's deck or the symmetry bench on the merged macro.

- **VBL and VBP shorted.** The first corridor gave the inner track to the net that turned in lowest, so VBL's vertical ran through VBP's horizontal line, and lvs saw M11 and M12 of bias_gen as one device. The tracks are now ordered so that the outermost track turns in highest at the top and lowest at the bottom, and no two bias lines cross.
- **Gain taps on the axis.** The first macro tapped each ATT gate line on the axis, where its Metal5 riser passes over the step straps' crossings, which are drawn on Metal3 for one net and Metal4 for the other. ATT1_N then coupled 0.23 fF more to one side of steps 2 and 3 than to the other. Each gate line is now tapped at a mirrored pair of points off the axis.
- **Lines that one side crosses alone.** The gain lines ran over lo_input's LON plate but only partly over LOP's (0.36 fF of difference), IFP left the macro across the bias lines that IFN never met (0.15 fF each to VWELL and VBQ), and RFP crossed four bias lines that RFN did not (up to 0.13 fF each). IFP and IFN now leave at the bottom edge, every horizontal bias and gain line runs on past both outputs, and a Metal5 plate from the VSS rail to the edge shields RFP from the bias lines, with its mirror image under RFN.
- **LO landing beside the emitter tracks.** The LO risers first landed on the quad's LO buses beside the bottom row's emitter track, and EP and EN each took 0.085 fF more from their own side's LO net, which put the input-to-LO coupling at 0.307 fF against 0.25 fF. The risers now land at the buses' lower ends, 0.222 fF.
- **Spacing at the new vias.** The output stubs ended 0.2 um short of their corridor via (M4.b), the LOP drop ran 0.35 um from lo_input's own plate (M5.f), and the gain taps' 0.6 um via2 pads crowded the step straps (M2.b). The stubs reach past the via, the drop overlaps the plate, which is the same net, and the taps use 0.4 um via2.

## Circuit faults in drawn leaves

Both circuit faults of signoff/viomix.toml patched a leaf's schematic alone (the CMFB sense capacitors in cmfb_amp and the VBP replica M13 in bias_gen). Once those leaves are drawn, every bench simulates their extraction, and signoff refuses an extraction that does not match the patched schematic ("XC1 is cap_cmim area=2500 in the schematic and area=225 in the layout"), so no row could fail and the faults would no longer be caught. Each slip is now made in the schematic and the drawing alike, and the fault's build redraws and merges that leaf. On the patched copies the output pole falls to 26.8 MHz at tt (31.8 MHz at fast_hot) with 50 um sense capacitors, and the model gain error reaches 1.15 dB at tt with a one-finger M13 (`signoff sim` of the pole and model benches on patched copies). In CI on 7268eb7 large_sense_capacitors was caught, but narrow_boost_replica was not: the model bench of its copy stopped at fast_hot with "timestep too small" in the output-window transient (model_window.sp), and signoff takes a crash for no catch.

The crash is the operating point of one output window (gain code 011, the quad frozen at -0.15 V): gmin and source stepping both fail in the patched copy, with a singular matrix at an inner bias_gen node, and the transient's own start then stops at a quad transistor. More Newton iterations and more gmin or source steps did not help; a 1 TOhm shunt from every node to ground (`.option rshunt=1e12` in model_window.sp) did. On the drawn design at fast_hot the shunt moves that window's differential output by 0.23 uV at most, of a 530 mV swing (the same window deck with and without it; the other windows were not compared). With the shunt, `signoff sim signoff/viomix.toml model --corner fast_hot` on the patched copy ran to the end in 9 minutes and missed model_gain by 1.19 dB (and iip3, -7.48 dBm), so the fault is caught at fast_hot as well as at tt. In CI on 4b772d5 it was caught at every corner (model_gain 1.11 to 1.19 dB), and the drawn design's model figures did not move from the run before the shunt (IIP2 +42.59 dBm, IIP3 +2.04 dBm at tt). The records made before the shunt (make model-seeds) were not rerun.

## Power-up bench past its time-out

In CI on 7268eb7, with every leaf extracted, the powerup bench at tt had not finished after 30 minutes (with signoff's patience of 3), so function_tt, function and quad_vce gave no value. With the core drawn alone it finished in about 820 s. That CI run also ran the other configurations beside signoff/viomix.toml, which loaded the machine with about twice as many ngspice runs as cores. The Makefile now runs the configurations one after the other again, and in the next CI run (1fa2184) tt finished but slow_cold did not.

The cause was the bench, not the circuit. Its second run, the late IBIAS start, turns the LO off by setting the pulse amplitude to zero, but a pulse source still breaks the run at each of its four corners a period, so ngspice stepped at about 13 ps (median) through all 7 us: 300 thousand points and 15 minutes alone at tt. The late run's first 1.3 us took 180 s with every leaf extracted and 111 s with bias_gen as its schematic, so the larger extracted netlist slowed each step, but neither the trapezoidal method, nor vntol = 10 uV, nor the default abstol changed that run's time by more than 6% (the step counts of those runs were not taken). With the LO's period stretched to 10 us in that run, the same 1.3 us took 1.5 s in 154 points. The whole bench at tt now takes 14.4 minutes on one thread, nearly all of it the first run with the LO running (`signoff sim signoff/viomix.toml powerup --corner tt`: gain 13.06 dB, largest VCE 1.3044 V, against 1.3038 V from the 7 us run before the change). In CI on 4b772d5, beside the other benches of signoff/viomix.toml, it took 843 to 938 s a corner, and function_tt, function and quad_vce are met again.


## IBIAS stopped with VDD up

The datasheet gives the state without IBIAS as safe, so a user may stop IBIAS with VDD up. Entering that state from operation was not safe. With IBIAS falling to zero in 100 ns at fast_hot, VBN rose to 1.566 V, which put 1.55 V on the sg13_lv gm gates, and the largest quad VCE reached 1.568 V (`signoff sim signoff/ibias_stop.toml ibias_stop --corner fast_hot` on the drawn macro before the change). The powerup bench never showed it, because it ramps VDD with IBIAS absent, and vbn_lift then rises with the supply.

There were three causes. The VBN replica's sink stopped within 0.3 us, but the source mirror M6P kept conducting, because ptat_gate could rise only as fast as its own diode let it, over tens of microseconds. When bias_on fell about 1 us later, vbn_lift rose and kicked VBN up through C9, then held it there through M32. vbn_lift also turned M26 on, which cut the quad off while VBL still held the fixed loads on, so the loads pulled the outputs to the rail over emitters that the gm pair held at 0 V.

bias_gen now detects the loss itself. Q24, half a Q1 unit, copies IBIAS/8 into the diode M33, and its mirror M34 holds bias_ok high against M35, a pull-down of 0.85 to 1.7 uA over the five corners. When bias_ok falls, M38 pulls ptat_gate to VDD, M39 pulls VBL to VDD, M40 and M41 pull sink_gate and VBCM to VSS, and M42 and M43 hold the VBQ loop with its shunt on. C9 now lifts VBN from VDD instead of vbn_lift, so it can no longer kick VBN past its off level. The quad is still cut by vbn_lift about 1 us later, once the loads are off. These attempts came first, each run with the ngspice decks of the new bench on the schematic netlists, outside CI, unless a figure says otherwise.

- **Pull-ups without the VBQ loop held.** The restart after a 2 us dropout then read 1.53 V at fast_hot, and a restart from the settled state without IBIAS 1.50 V. While IBIAS was gone the VBQ loop had railed with its shunt off, so on the restart VBQ rose to 0.97 V after the dropout and to 1.25 V from the settled state, the loop overshot, and VBQ fell to 0.66 and 0.84 V just as the loads came on. Holding stack_collector and shunt_gate low while IBIAS is lost makes the loop restart from its shunt on, and the two restarts then read 0.87 and 0.83 V.
- **A detector on the CTAT master.** The first detector was a copy of M1 against a fixed pull-up. M1 carries VBE/R1, which hardly moves with IBIAS, so it tripped only when the VBE loop gave out, near 2% of IBIAS. On the 30 us ramp the outputs had climbed by then, and the largest quad VCE was 1.41 V on the schematic and 1.51 V on the extracted macro at fast_hot. The IBIAS copy trips at a fixed share of IBIAS instead.
- **A pull-up on ctat_gate.** It sits on the node that the VBE loop drives, and it moved no figure of the bench by more than 0.02 V, so it was left out.

In CI on ff6d42e every configuration signs off. Against the run before the change (ac82364), the power-up bench's largest quad VCE fell from 1.30, 1.24 and 1.16 V to 0.84, 0.91 and 0.89 V at tt, slow_cold and fast_hot (set now by its late-IBIAS start; that bench's waveforms were not examined), and the other rounded figures of signoff/viomix.toml moved by at most 0.01 dB of gain, 0.1 deg of margin and 0.10 dB of model IIP3 (the supply current from 3.62 to 3.63 mA at tt). The new devices changed every seed's mismatch draws, so the model's worst IIP2 seed now reads +41.66 dBm instead of +42.59 dBm (seed 13 both times), and the seed records, made on the earlier draws, were not rerun. Two planted faults guard the change: ptat_pullup_missing (no M38) fails the sg13_lv row at every corner, at 1.31 to 1.54 V, and loads_left_on (no M39 and M40) fails the quad VCE row at three of the five corners, at up to 1.56 V (`signoff run signoff/ibias_stop.toml --only faults`, and caught again in CI on ff6d42e).

## CMFB margin at ff, 1.57 V, -20 C

Fast devices at 1.57 V and -20 C lie inside the specification's ranges, but no configuration ran them, and the cmfb bench ran with the LO at rest only. On the whole extracted macro, with the loop broken at VCMFB by double injection, the margin there was 54.44 deg with the quad frozen in one LO state and 55.69 deg with the LO at rest (scratch deck on the macro's merged netlist with the load gates split off VCMFB, code 111, outside CI). The cmfb bench now also freezes the quad in each state, with 24 uA through each base feed (about 0.09 V either side of VBQ at this corner), and signoff/crossings.toml runs the corner as fast_cold_high. Before the change that bench read 53.92 deg there (frozen, code 111) and 55.11 deg with the LO at rest (`signoff sim signoff/crossings.toml cmfb --corner fast_cold_high`).

Cold fast devices at the high supply raise the loop gain at low frequency, 40.8 dB with the quad frozen against 34.6 dB at fast_hot (cmfb bench), while above 1 MHz the loop gain keeps its shape. The crossover therefore moves from 43.7 to 48.5 MHz, toward the pole at VCMFB, where M14's 0.44 mS drives about 1 pF of load gates (operating point at this corner), and the loop phase at crossover is -126 deg. With the quad frozen the controlled loads carry 266 uA each instead of 199 uA, and the loop gain is 2.2 dB higher than with the LO at rest.

cmfb_amp now has C3 and C4, 0.25 pF of cap_cmim (13 um a side) from VCMFB to each output. Above the output pole the loads see their own drains through them, so the VCMFB pole moves out while the operating point and the loop gain up to 10 MHz stay as they were (within 0.1 dB at 5 and 10 MHz at this corner). The two currents cancel at VCMFB for a differential signal, so each output sees them as 0.25 pF to ground. They are drawn outside the sense capacitors in the mirrored half cell, and their top plates meet on a TopMetal1 line over the cell that drops to VCMFB on the axis.

These came first, each a scratch edit of the extracted leaves' netlist run through the cmfb deck at code 111 at two to eight corners, outside CI:

- **M13 twice as wide.** M13 then gave 40 uA of M14's current, and 56.6 deg at fast_cold_high, but M2's share fell by as much, and the output common mode rose by 20 to 40 mV at every corner.
- **M14 and M15 at 60 um.** A 1:2.5 mirror to the controlled loads gave 66.4 deg, but the pair's balance moved, and with the quad frozen the output common mode fell by 45 to 111 mV, out of the window.
- **Controlled loads, M14 and M15 at half width.** The controlled loads left saturation at the fast corners with the LO at rest, and the loop gain fell to 5 dB at fast_hot_low.
- **A capacitor from VCMFB to the sense node.** The path from the sense node to VCMFB does not invert, so 100 fF lowered the margin to 50.0 deg.
- **C3 and C4 from 30 to 500 fF.** 54.8, 55.7, 57.4, 59.5, 60.8 and 66.6 deg at fast_cold_high for 30, 60, 120, 200, 250 and 500 fF. 0.25 pF was taken.

Drawn and extracted, the change gives 60.13 deg at fast_cold_high on the cmfb bench, and 60.60 deg frozen and 61.83 deg at rest on the macro deck above. Before the CI run we checked the listed misses that it could move (`signoff sim` before and after the change): the noise figure at fast_hot reads 8.08 dB both times, the transistor IIP3 at fast_hot_low -0.96 dBm before and -0.92 dBm after (twotone of benches/crossing_records.toml at the bench's RF polarity), and the conversion gain sigma over the 20 seeds at slow_cold 0.181 dB before and 0.272 dB after (`signoff sim signoff/viomix.toml conversion --corner slow_cold --samples 20`). The output pole at slow_cold falls from 37.2 to 35.5 MHz.

The sigma moved with the draws, not with the capacitors. C3 and C4 take mismatch draws of their own, which shift the draws of every device after them, bias_gen's gm replica among them. The 20 seeds run once more with C3 and C4 in place but both plates on VCMFB (the same draws, no coupling) gave 0.272 dB as well, and each seed's gain 0.026 to 0.028 dB above the run with them connected. So the capacitors lower the gain at 10 MHz by about 0.03 dB at every seed and leave the spread as it was, and the present draws give 0.272 dB at slow_cold where the draws before gave 0.181 dB.

In CI on 89c6e19 every configuration but signoff/viomix.toml signed off, and that one met 14 of its 15 rows: its bias bench found no operating point at fast_hot. Gmin and source stepping stopped on a NaN in the npn13G2 self-heating ("The temperature limiting function received NaN"), although C3 and C4 change nothing at DC, and the same bench passed in signoff/bias_gen.toml and at every crossing corner. benches/bias.sp now adds a 1 TOhm shunt from every node to ground, as model_window.sp does. With it the fast_hot run converges in 13 s and gives 71.76 deg, the figure of signoff/bias_gen.toml there, and at tt it gives the same margins, unity-gain frequencies and loop gains as the run without it, to the printed digits (the run decks of that CI, outside CI). The same CI gives a CMFB margin of 66.4, 69.4 and 65.7 deg at tt, slow_cold and fast_hot (59.9, 62.6 and 59.3 deg before) and 60.1 deg at fast_cold_high, and an output pole of 41.1, 35.5 and 48.1 MHz (43.1, 37.2 and 50.3 MHz before).
