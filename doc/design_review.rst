Design review
=============

The plan was reviewed before design began by reviewers who had only the
requirements and the plan. They worked concrete cases through it by hand and
with the kit's model cards, and simulated nothing. A second review of the plan
added three cases (R1 to R3). The table keeps each case that held, its
severity, the fix, and the run or test that covers it now or will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A VBE/R gm current leaves gm R near 11 dB at fast_hot and 15 to 16 dB
       at slow_cold, because the rppd corner is only half cancelled and the
       sg13_lv mobility falls with temperature.
     - high
     - The gm current gets a PTAT share, the VBE difference of two npn13G2
       over rppd, sized from gm_pair sweeps at -20, 27 and 85 C. Gain target
       13 dB at tt.
     - conversion bench at every corner (rows gain_max, function)
   * - 2
     - At slow_cold the -25 dBm two-tone peak at maximum gain exceeds the
       output window, so IIP3 fails there.
     - high
     - Lowest output at VE + 0.4 V, VCMREF centred per corner at
       (VDD + 0.45 V)/2, gain flattened by fix 1. A capacitive divider in
       lo_input stays in reserve.
     - not built yet: the extracted two-tone run at slow_cold, logging the
       lowest load voltage and the highest quad VBC, and the iip3 row on the
       model
   * - 3
     - The RF current cuts off the quad at the two-tone peak when the boost
       takes 50% of the gm current, and a DC-fitted model cannot see it.
     - high
     - Boost at 30% of the gm current, 0.9 mA left in the quad. The model is
       fitted from a stacked sweep of gm_pair, boost_sources and switch_quad.
     - not built yet: the two-tone run at tt and slow_cold logs the smallest
       quad emitter current (at least 0.3 mA)
   * - 4
     - With the LO AC-coupled there is no frozen state, and a .noise at 1 MHz
       reads the RF side through the input high-pass, where the gate bias
       resistor dominates.
     - high
     - Each LO state is forced by DC at the bases. RF-side sources are read
       at 2.141 GHz and referred to the source, baseband sources at 1 MHz at
       the outputs, and the two states are averaged.
     - noise bench at every corner; known-answer test of the method with the
       gm pair alone (test_noise.py)
   * - 5
     - Loads sized for 0.2 V across them put about 9 pF on VCMFB, which
       leaves about 11 degrees of CMFB phase margin.
     - high
     - Each load split into a fixed part from VBL and a quarter under CMFB,
       a diode-loaded amplifier output, output capacitors to VSS.
     - cmfb bench at every corner and gain code, with a common-mode step
   * - 6
     - With IBIAS late or absent at fast_hot, the loads pull the outputs to
       VDD while the emitters sit near VSS, so the quad VCE reaches about
       1.57 V.
     - medium
     - A weak always-on pull-up holds VCMFB and VBL at VDD, VBP is switched
       to VDD until the bias current flows, and about 0.4 uA pulls each
       output low without bias. Without IBIAS, VBN is held one VGS below VDD so
       that the gm pair keeps its drains low.
     - powerup bench, second run with IBIAS 5 us late and no LO (row
       quad_vce)
   * - 7
     - The pseudo-differential pair sends a 5 MHz common-mode IM2 current to
       the outputs, which adds to the swing.
     - medium
     - Output capacitors to VSS, 0.05 V of common mode budgeted, a common-mode
       output term in the model. A VCMREF buffer is the fallback.
     - not built yet: the two-tone run reports the 5 MHz common mode
   * - 8
     - A model gain built from DC sweeps misses about 1.2 dB of coupling and
       emitter-node loss at 2.14 GHz.
     - high
     - AC block runs at each corner for the input and emitter losses and the
       loaded output network of each setting.
     - not built yet: row model_gain at every corner
   * - 9
     - With the gain-switch n-well at VDD, body effect leaves about 0.1 V of
       overdrive at slow_cold and step_1 falls to 3.3 dB.
     - medium
     - Switch n-wells on VWELL, each switch sized for an on-resistance under
       5% of its branch at slow_cold.
     - steps bench at every corner; the bench prints each switch's
       on-resistance and its share of the branch
   * - R1
     - The IIP2 model takes load leakage from the DC offset of the whole load,
       but only the CMFB-controlled quarter turns the common-mode IM2 current
       into a differential one, so load-limited IIP2 reads about 6 dB high.
     - high
     - The model's load leakage comes from a DC run of active_load per seed
       that steps VCMFB and takes the difference of the two sides' current
       changes over their mean.
     - not built yet: the model_mismatch bench; kept on the pending list
   * - R2
     - The gain pins read as independent 4 dB steps, but parallel pairs only
       give 4 dB steps in one cumulative order.
     - medium
     - The legal codes are listed in the port table and the datasheet
       (ATT1_N ATT2_N ATT3_N = 111, 011, 001, 000 for 0, 4, 8, 12 dB), and
       the network and the steps bench use exactly those.
     - steps bench (rows step_1 to step_3)
   * - R3
     - The noise bench took the source noise at the corner temperature, so the
       noise figure read about 0.8 dB low at 85 C.
     - medium
     - The source resistors are noiseless in the deck and the source noise is
       added at 290 K at every corner.
     - test_noise.py, a case at 85 C against the same case at 27 C
