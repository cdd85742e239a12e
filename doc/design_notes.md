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

## VBE loop heating at slow MOS with fast passives

At slow_cold_fast_passives (ss, 1.43 V, -20 C, bcs passives) the bias bench gave no margin, because the VBE loop read -180 deg at DC with 117 dB of gain, rising to -90 deg by 100 Hz (bias bench, schematic, `make crossings`). The four Q1 units still heat enough to give the IBIAS node a negative conductance, and there it outweighs the Early conductance of Q1, the only positive term of any size. With self-heating turned off in Q1A to Q1D alone the loop reads a normal 93 dB. At tt the heating already cancels 94% of that conductance, which is why the VBE loop has 116 dB of DC gain. Nx=2 on Q1A to Q1D and on the 32 PTAT units halves the heating term, keeps the density ratio at 60 and gives 68.3 deg at slow_cold_fast_passives, with R1 shortened from 108.5u to 104.8u for the lower VBE. It moves the locked-corner figures by at most 0.005 dB of gain and 0.06 deg of CMFB margin, and bias_gen now carries it. The figures are in "Crossing corners", and signoff/crossings.toml keeps this corner as a row of our own.

## Block decks that held the outputs at VCMREF

The model's first stacked sweep held the outputs with a 0 V source to VCMREF. The quad and load currents then flowed into bias_gen's VCMREF node and pulled it to 0.22 V, so the gm drains sat at 0.197 V whatever the base level and the fitted gm1 was 9.5 mS instead of 11.7 mS (model_stack.sp, tt, extracted core, scratch run). The outputs are now held by a buffer that copies VCMREF, and the drains follow the bases from 0.19 to 0.43 V.

## The model's IIP2 misses the transistors' path

The model's IM2 leakage, built from the quad's switching sweep and a common-mode test current at the outputs, reads each seed 1.4 to 21 dB away from the transistors, and its worst seed 6.9 dB above theirs (`make model-seeds` beside `make twotone-seeds`, tt, extracted core). The transistors' mismatch part lies on the same phase as the model's leakage, so it acts as a low-frequency current proportional to the pair's common-mode IM2 current, but it is about twice as large and does not follow the fitted terms. A transient with the LO running and a common-mode step at the gates gave the same leakage as the DC sweep at four seeds. The cause is not found, so the model's iip2 row stays flagged in signoff/pending ("Baseband model" holds the runs).
