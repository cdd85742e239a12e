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
     - ``make twotone-extracted`` at five corners logs the lowest output
       (0.671 V at slow_cold, 0.625 V at fast_hot_low) and the highest quad
       VBC (0.574 V at slow_cold) on the mirrored core; the iip3 row on the
       model at every corner (+1.51 dBm at tt, its lowest, CI)
   * - 3
     - The RF current cuts off the quad at the two-tone peak when the boost
       takes 50% of the gm current, and a DC-fitted model cannot see it.
     - high
     - Boost at 30% of the gm current, 0.9 mA left in the quad. The model is
       fitted from a stacked sweep of gm_pair, boost_sources and switch_quad.
     - ``make twotone-extracted`` logs the smallest quad emitter current:
       126 uA at tt and 67 uA at slow_cold on the mirrored core, at the LO
       crossings, so the 0.3 mA floor is missed and stays in
       signoff/pending; the stacked sweep
       of the model bench (model_stack.sp)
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
     - ``make twotone-extracted`` reports the 5 MHz common mode (7.94 mV at
       tt and at most 10.66 mV, at slow_cold, over five corners on the
       mirrored core, within the 0.05 V budget); the model's common-mode
       term gave 8.0 mV at tt on the first drawn core
   * - 8
     - A model gain built from DC sweeps misses about 1.2 dB of coupling and
       emitter-node loss at 2.14 GHz.
     - high
     - AC block runs at each corner for the input and emitter losses and the
       loaded output network of each setting.
     - row model_gain at every corner (the model bench, -0.05 dB at tt and
       -0.08 dB at fast_hot in CI);
       the planted fault narrow_boost_replica fails that row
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
     - the model_mismatch bench takes the load term from a common-mode test
       current at the outputs with the CMFB loop closed (model_output.sp),
       which steps VCMFB as the loop does. ``make model-seeds`` shows that
       the model still misses the transistors seed by seed, which is kept
       on the pending list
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

Review of the first circuit
---------------------------

The first circuit was read as netlists and run outside the project's own
benches: an operating-point transient with the LO running, the two-tone on
transistors at -25 and -31 dBm per tone, small-signal gains at LO + 5 and
LO + 40 MHz, the three corners and four crossings, and six fixed seeds at tt
with one group's mismatch removed at a time. A later reading of the revised
plan added cases 17 to 21.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - IIP2 on transistors misses with mismatch: +31.3 dBm at the worst of
       six seeds at tt, a true second-order product. The kit draws each
       npn13G2 instance's area on its own, whatever its Nx.
     - high
     - Each quad position is four unit npn13G2 instances in parallel, drawn
       as a common-centroid array. The model's IM2 leakage carries a quad
       term checked seed by seed.
     - ``make twotone-seeds`` (tt, the iip2 row's 20 seeds, mirrored core,
       worst +37.46 dBm at the worse RF polarity); ``make model-seeds`` sets the model beside it seed
       by seed and misses: the model's quad term does not follow the
       transistors (recorded in "Baseband model", kept on the pending
       list)
   * - 11
     - The output pole is 29.9 MHz at slow_cold, where rppd and cap_cmim are
       both high, against 30 MHz.
     - high
     - Output capacitors cut from 50 to 44 um on a side, for 40 MHz at tt.
     - pole bench at every corner (row output_pole); the planted fault
       large_sense_capacitors fails that row
   * - 12
     - Bias mismatch moves gain, supply current and output common mode
       (gain sigma 0.43 dB over six seeds), since the gm replica is one
       2u/0.13u device and the PTAT core uses single npn13G2.
     - medium
     - Replica and PTAT core split into unit instances and sized for the
       matching of the devices they bias.
     - ``make conversion-seeds`` (slow_cold and fast_hot, 20 seeds, recorded
       in doc/conversion_seeds.md) and ``make conversion-seeds-no-GROUP``.
       The sigma still misses 0.15 dB, set by the replica, and stays in
       signoff/pending
   * - 13
     - No bench gives the margins of bias_gen's three feedback loops.
     - medium
     - The bias bench breaks each loop with double injection and prints the
       least margin.
     - bias bench at every corner (row bias_phase_margin)
   * - 14
     - The nominal circuit shows a 5 MHz output of 57 uV at tt without
       mismatch, which limits what a transistor run can show against the
       stretch row.
     - medium
     - Its cause is found by runs that separate the orders of the products
       and is written down.
     - a note in doc/design_notes.md with the runs. On the mirrored core
       the model's 5 MHz bin at tt holds an odd part of 34.8 uV and an even
       part of 11.9 uV (model bench, CI) against 34.8 and 3.4 uV on the
       transistors (``make twotone-extracted``)
   * - 15
     - IIP3 is lowest at the fast and hot corners, where the gm drains dip
       to 0.23 V at each LO crossing.
     - medium
     - The model's transconductor sweep covers the drain range of the running
       LO.
     - ``make twotone-extracted`` at tt and fast_hot beside the model's
       IIP3 (+0.98 and +0.18 dBm on transistors, +1.51 and +1.86 dBm on the
       model in CI, mirrored core; the model's optimism is listed in
       signoff/pending); the model bench weights each transconductor term over the
       drains' range with the LO running; the crossings run
       (``make crossings``)
   * - 16
     - bias_gen was written by a Python schematic writer from a list of
       sizes, so it could not be edited in xschem.
     - low
     - bias_gen is a maintained xschem schematic with the reason for each
       size beside the device, and the writer is gone.
     - read in review
   * - 17
     - Mending the quad alone cannot reach the +45 dBm goal, since the worst
       seed without quad mismatch is +38.1 dBm, 57 uV of it the nominal
       product.
     - high
     - IIP2 is budgeted term by term from split runs over the 20 seeds
       before the quad array is sized.
     - ``make twotone-seeds``, once whole and once without the quad's
       mismatch, with the split runs, recorded in doc/twotone_seeds.md
   * - 18
     - signoff's extraction is flat, renumbered and one device per finger, so
       benches that probe device names break, and the core's fingers
       simulate about six times slower (conversion at tt, 268 s against
       47 s with every finger an instance).
     - high
     - Benches probe nets only: the steps bench measures each switch's
       share of its branch from the step nets, and the noise bench finds its
       RF-side devices from the nets of its own netlist. The project signs
       off on its own extraction, signoff's flat netlist with parallel
       fingers merged into the schematic's devices (viomix.fingers).
     - test_noise.py and test_noise_bench.py (net split against the named
       split), test_fingers.py; ``make extracted``, whose merged netlist
       every bench of signoff/viomix.toml and signoff/mixer_core.toml now
       simulates. At tt on it, one bench at a time: conversion 64 s, steps
       242 s, powerup 671 s, noise 8 s, cmfb 11 s, pole 3 s, bias 5 s
   * - 19
     - Seed k is not the same circuit in a block deck and in the top-level
       two-tone, because mismatch draws follow netlist order.
     - high
     - Every fixed-seed offset of the model comes from the viomix_top
       netlist, with the LO forced by DC and the blocks probed in place.
     - every model block deck instantiates viomix_top's blocks in its
       order; ``make model-seeds`` compares the areas of every quad device
       at seed 5 between the two-tone run and the model's block run
       (viomix.identity, test_identity.py): equal, 0.000 uV of VBE
   * - 20
     - A switching-pair offset explains about 33 uV of IM2 where the
       transistors give about 200 uV.
     - medium
     - The quad path is found by split runs, and the nominal product gets
       its own model term.
     - ``make model-seeds``, model_mismatch against twotone-seeds seed by
       seed. The quad term from the switching sweep and a running-LO
       leakage run both miss the transistors, so the path is still not
       found, and the miss is on the pending list
   * - 21
     - The bias loops close inside bias_gen and cannot be broken from a deck.
     - medium
     - Each loop passes through a pair of ports that viomix_top joins.
     - bias bench at every corner

Review of the drawn core and the model
--------------------------------------

The drawn core and the first model were reviewed against their recorded
runs (findings 22 to 27), and a fresh reviewer then recomputed the revised
plan's budgets (28 to 32). Every figure below is from transistors on the
extracted core unless it names the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The drawn core makes its own IM2: 91 uV of even 5 MHz output at tt
       without mismatch, against at most 3 uV on the schematic. LOBP and LOBN
       differed by 36%, EP and EN by 12%, and LOBP to OUTN (11.2 fF) and EN to
       OUTP (15.8 fF) had no mirror.
     - high
     - mixer_core is drawn as mirrored halves, crossings included, with the
       emitter bus between the two LO buses. A symmetry bench holds every
       pair within 1%, every full-exchange mirror within 0.2 fF and each
       input net's coupling to LOBP against LOBN within 0.25 fF, as rows of
       our own in signoff/mixer_core.toml, with the planted fault
       unmirrored_wire.
     - rows symmetry_pairs, symmetry_couplings and symmetry_input_lo with the
       fault unmirrored_wire (CI); test_symmetry.py; even part 3.4 uV at tt
       (1.7 uV before the window change, ``make twotone-extracted``)
   * - 23
     - IIP3 is set by the output window: -2.6, -1.1, -3.6 and -5.0 dBm at
       tt, slow_cold, fast_hot and fast_hot_low.
     - medium
     - The window is written per corner and crossing (design notes, "Output
       window"). VCMREF and VWELL take a CTAT-only offset that centres them,
       VBQ is lower at cold, and the centre pair falls from 6 to 5.2 um for
       about 13 dB at tt. The capacitive LO divider was tried and removed,
       because the emitters follow the base peak down.
     - ``make twotone-extracted`` at five corners: +0.98, +1.38, +0.18 and -1.18 dBm at tt, slow_cold, fast_hot and fast_hot_low. The 0 dBm
       goal is missed at fast_hot_low, listed in signoff/pending
   * - 24
     - The 5 MHz bin holds an even part, an odd 3f1 - 2f2 product that flips
       with the RF polarity, and the mismatch part. At the inverted polarity
       the worst of 20 seeds falls to +32.4 dBm.
     - medium
     - Every two-tone record is taken at both polarities and split into its
       even and odd parts (viomix.polarity), and every IIP2 figure,
       model_mismatch's included, is the worse polarity's.
     - test_polarity.py; ``make twotone-extracted``, ``make twotone-seeds``
       and model_mismatch at the worse polarity. Odd part at tt 34.8 uV (88 uV before the window change),
       against the 10 uV aim
   * - 25
     - IIP2 fails at the 4 dB code (+33.1 dBm at seed 13), and the mismatch
       part changes with the code.
     - high
     - ``make iip2-paths`` separates the paths with a size step on one device
       of each group at the top codes. The fixed loads' mismatch acts through
       the window and falls by 19 dB from 111 to 011. The CMFB-controlled
       loads' mismatch gives about 66 uV/% at both codes and still 27.5 uV/%
       at 000 in size-step runs before the window change. Larger controlled
       loads cost 14 to 23 degrees of CMFB margin and were not taken. After
       the window change the seed runs scale with the transimpedance below
       maximum gain.
     - ``make iip2-paths`` (design notes, "IIP2 paths"); ``make
       twotone-seeds`` and ``make twotone-seeds-CODE-minus``: +37.46, +38.14, +38.23 and +38.19 dBm at the worse polarity at codes 111, 011, 001 and 000, so +35 dBm holds at every code and the +45 dBm goal is missed
   * - 26
     - The iip2 row passes on a model without the main path: its worst seed
       read +42.8 dBm against the transistors' +36.0 dBm.
     - high
     - The model's IM2 bin carries the even part, the odd window product and
       the mismatch leakage, from an input-side deck with the LO running and
       an output-side deck at each code, both fitted at the run's seed.
       Nothing is calibrated, so seeds 1 to 10 are fit seeds in name only and
       11 to 20 are checked.
     - ``make model-seeds``: 3 of the 10 check seeds within 1 dB and the model's worst +42.28 dBm against the transistors' +37.46 dBm, both listed in signoff/pending
   * - 27
     - The quad nearly cuts off at the LO crossings, 129 uA at tt and 78 uA
       at slow_cold against the planned 0.3 mA.
     - medium
     - The boost share was kept at 30%: 13% less raised the noise figure and
       13% more lowered the current further.
     - ``make twotone-extracted`` logs it at every corner: 126 uA at tt, 67 uA at slow_cold, 256 uA at fast_hot and 259 uA at fast_hot_low, listed
       in signoff/pending
   * - 28
     - 12.5 dB at tt leaves about 11.5 dB at the worst seed at fast_hot_low.
     - medium
     - About 13 dB at tt, at least 12 dB at every corner, crossing and seed.
     - ``make conversion-seeds`` at slow_cold, fast_hot and fast_hot_low:
       lowest seed 12.65, 12.62 and 12.52 dB, sigma 0.178, 0.126 and 0.136 dB
   * - 29
     - The window does not fit at 1.43 V with today's loads, and widening the
       loads costs noise, CMFB margin and area.
     - high
     - The window table came first. The loads were left as they were, and
       the room came from centring VCMREF, a lower VBQ at cold and 1 dB less
       gain. The 8 dB noise figure came before IIP3.
     - design notes, "Output window"; noise bench at every corner (8.05 dB
       at fast_hot in CI on the mirrored core, the stretch row still missed
       by 0.05 dB)
   * - 30
     - The IIP2 allowance does not add up as a linear sum at the worse
       polarity and the lower codes.
     - medium
     - 5, 10 and 40 uV at maximum gain and 45 uV at 000 for the parts that
       do not scale, judged at the worse polarity.
     - ``make twotone-seeds`` at both polarities and every code (doc
       "Two-tone over the 20 seeds")
   * - 31
     - A 2% symmetry limit is not shown to reach the even-part budget.
     - medium
     - ``make symmetry-sensitivity`` adds 1 fF to each side and coupling in a
       copy of the extraction. The limits are set from it for a sum below
       5 uV, with the input nets' LO couplings added after the mirrored core
       showed 24.9 uV from an emitter bus beside one LO bus.
     - design notes, "Symmetry sensitivity of the even part"; the symmetry
       rows of signoff/mixer_core.toml and, on the whole extracted macro, of
       signoff/viomix_top.toml
   * - 32
     - The whole IP extracted by signoff's flat netlist would take about 13
       minutes of CI for one gain row at three corners.
     - medium
     - Every drawn leaf and viomix_top simulate from a merged netlist
       (viomix.fingers), each new configuration timed at one corner before
       it landed: the conversion bench at tt on the merged macro ran in
       127 s, the leaves' benches in 5 to 68 s.
     - ``signoff sim signoff/viomix_top.toml conversion --corner tt``; the
       bench times in the closing note of the whole IP; the whole CI run
       (3,396 s on ff6d42e with every configuration signed off, listed in
       signoff/pending while over the 30-minute aim)
   * - F1
     - IBIAS stopped with VDD up put 1.57 V on the quad and the sg13_lv
       devices.
     - high
     - bias_gen turns its mirrors, loads and VBQ loop off once IBIAS/8 falls
       below about 1 uA.
     - signoff/ibias_stop.toml, two rows and two planted faults
   * - F2
     - CMFB margin 54.4 deg at ff, 1.57 V, -20 C, quad frozen.
     - low
     - 0.25 pF from VCMFB to each output splits the VCMFB pole from the
       output pole.
     - crossing_cmfb at fast_cold_high, quad frozen in the cmfb bench
   * - F3
     - Quad VCE figures named no IBIAS source; in the review's runs a
       reference leaking while off peaked up to 0.33 V higher.
     - low
     - The documents name the ideal 50 uA source.
     - none; powerup and ibias_stop run the ideal source only

The reviewer's estimate that the whole IP closes at about 40,000 to 45,000
um2 did not hold once it was drawn: the leaves alone take 57,394 um2
(bias_gen 29,229 um2, most of it its nine capacitors), and the macro with
its corridors 84,765 um2 (lvs figures of the configurations in signoff/),
inside the 0.1 mm2 budget and over the 0.07 mm2 goal.
