# Viomix datasheet

Viomix converts a 2.14 GHz RF signal directly to baseband for a direct-conversion cellular receiver. It sits between an AC-coupled LNA and an unbuffered baseband filter, on IHP SG13G2, from 1.43 to 1.57 V and -20 to 85 C. All figures below come from the schematic with estimated wire loads on the core's nodes. The core is not drawn yet, so no figure here comes from an extracted layout, and the baseband model that carries IIP3 and IIP2 is not built yet.

## Operation

The RF input is coupled by about 2 pF per side to the gates of an sg13_lv pseudo-differential pair (w=40u, l=0.13u) at about 1.3 mA each. Long-channel sg13_hv PMOS boost sources add about 0.4 mA into each drain, so the npn13G2 quad carries about 0.9 mA per side. The quad is driven by the LO through about 0.6 pF per side, with its bases biased at VBQ, a quad VBE above the planned 0.25 V at the gm drains. Each output is loaded by a fixed sg13_hv PMOS source from VBL (0.675 mA) and a quarter source under common-mode feedback (0.225 mA). A fixed rppd pair across the outputs sets the maximum gain, and about 3.75 pF of cap_cmim from each output to VSS sets the first pole near 40 MHz.

The CMFB amplifier senses the output common mode through two 39 kOhm rppd bypassed by small cap_cmim, compares it with VCMREF in an sg13_hv NMOS pair and drives the controlled quarter of the loads from a diode-connected PMOS. VCMREF is (VDD + 0.45 V)/2, the middle of the usable output range at each corner.

bias_gen takes the 50 uA reference current into a VBE-referenced loop (VBE over rppd) and adds a PTAT share from the VBE difference of two npn13G2 densities across rppd. The gm current is mostly PTAT, which holds gm R within about +0.2 and -0.5 dB over the corners in a block sweep (gm of one device at VDS = 0.25 V times a load rppd). VBN comes from a scaled replica of the gm device with its drain held at the gm drain voltage.

Without IBIAS, weak always-on pull-ups hold VBL, VBP and VCMFB at VDD, so the loads and boost sources are off, and about 1 uA pulls each output low.

## Attenuation codes

The three switched rppd pairs (rppd w=2u, l=8.5u, 5.4u and 3.3u per half) each have an sg13_hv PMOS switch at their midpoint, the differential virtual ground. The switch gates are driven between VSS and VDD, and their n-wells sit at VWELL, a copy of VCMREF, to avoid body effect. Each switch is sized for an on-resistance under 5% of its branch at slow_cold. The steps are cumulative, so only the codes 111, 011, 001 and 000 on ATT1_N ATT2_N ATT3_N are legal, for 0, 4, 8 and 12 dB of attenuation.

## Results

RESULTS_TABLE

## Noise figure estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise. The quad is frozen in each LO state by DC at its bases. The RF-side sources (rf_input, gm pair, boost sources) are read at 2.141 GHz and referred to the source EMF, and counted as fully folded by the switching quad. The baseband sources (quad, loads, gain network, output capacitors, CMFB, bias) are read at the outputs at 1 MHz and referred to the source through the conversion gain (2/pi per sideband). The source noise is taken at 290 K in both sidebands at every corner, and the filter input resistor is noiseless. The two states are averaged. Transconductor flicker noise is excluded, since the running quad moves it to the LO.

## Changes from the original design

CHANGES

## Area

The core is not drawn yet, so there is no area figure.
