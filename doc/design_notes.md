# Design notes

Short notes on what failed on the way, with cause and fix. Runs named "scratch" used the core schematics with ideal bias voltages in place of bias_gen and cmfb_amp, at tt unless stated.

## Power-up transient stopped in the quad

The powerup bench stopped at 0.86 us with "timestep too small" in npn13G2 (xq1) as the quad began to conduct during the VDD ramp. The kit's HBT model with self-heating is known to stall near zero current. Lowering abstol to 1e-13 let the run pass, while gmin and maxord changes did not. The option is set once in the sign-off configuration, so every bench runs with it.

## gm pair in triode at 0.25 V

The first gm device (w=24u, l=0.13u) needed 0.74 V of gate voltage for 1.3 mA, an overdrive larger than the 0.25 V on its drain, and gave 8.5 mS. At w=40u it needs 0.67 V and gives 10.9 mS at VDS = 0.25 V, close to the planned 11 mS.

## Boost sources too weak

A boost source of w=40u, l=2u carried 27 uA instead of 0.4 mA at VBP = 0.55 V, because the sg13_hv_pmos threshold is near 0.8 V. Even w=160u needed 1.25 V of VSG. At w=320u the source needs about 1.1 V, which leaves VBP high enough for the bias mirror at slow_cold.

## Gain steps short of 4 dB

The first switched pairs were sized against a nominal 1.5 kOhm load and gave steps of 3.66, 3.80 and 3.87 dB (scratch, tt). The effective load also holds the load output resistance, the CMFB sense and the filter input, and each branch holds its switch. We refitted the pair conductances from the measured ratios. The pairs now have rppd of 8.5, 5.4 and 3.3 um length (w=2u).

## Gain switches at the edge of their budget

At slow_cold the first switches (w=360u, 560u and 880u, l=0.45u) had 116, 75 and 48 Ohm, between 4.8% and 4.9% of their branches, just under the 5% of the plan. They were widened by about 22% to 440u, 680u and 1080u.
