Design review
=============

The plan of OSTRA was reviewed before any design work by reviewers who had
only the specification and the plan. They worked concrete cases through it by
reading and hand arithmetic, and nothing was simulated. A second reading of the
plan added the cases R1 to R6. Each finding below keeps its failing case, its
severity, the fix, and the test or run that covers it. Where the covering run
belongs to a later release, the table says so, and the item stands in
``signoff/pending`` until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A higher code gave more current and a shorter delay, so the loop stepped
       up on a wide window and ran to code 63 at ff, -20 C, from W = 1.2 LSB.
     - Blocks flag rate and SNDR
     - A higher code gives less current and a longer delay.
     - ``delay_step`` at ff, -20 and 85 C prints the count of falling steps.
       The ``model`` bench converges from codes 0 and 63 at every corner at
       -20 and 85 C, and the ``logic`` bench checks the sign of the step.
   * - DR2
     - A 1/I delay over 63 current steps had a largest step of 44 ps at code 0
       against 8 to 14 ps allowed at ff.
     - Blocks delay step and flag rate
     - The fixed inverter chain tracks the comparator and carries the corner
       spread. The code trims about 0.8 to 1.2 tau, with end currents within a
       factor of 1.5.
     - ``delay_step`` over all 64 codes at ff, -20 and 85 C. The delay code
       search of every full-circuit bench fails when it ends at code 0 or 63.
   * - DR3
     - Capturing the comparator at the flag put a synchronizer in the DAC loop.
       A late capture at comparison 1 gave code 48 for 32.
     - Blocks code error and function
     - A flag on comparisons 1 to 4 drives the default into the DAC at once.
       The comparator's sign goes to a late-sign register that only the output
       register reads, and s is registered once.
     - ``code_error`` bisects to within 100 uV of the transitions of
       comparisons 1, 2 and 5. ``function`` counts bits whose two DAC controls
       are equal after their cycle.
   * - DR4
     - PD turned off only the bias, so about 150 uA kept flowing with CLK
       running.
     - Blocks power-down current
     - A latch-based clock gate stops conversions. A conversion under way
       finishes and the DAC drivers rest at defined levels.
     - ``powerdown`` with CLK at 40 MHz at ff and 85 C. ``wakeup`` asserts PD
       in the middle of a conversion and releases it at three CLK phases.
   * - DR5
     - Tracking while CLK was high left the conversion only the low phase,
       12.5 ns against 12.8 ns at ss.
     - Blocks conversion time at ss
     - Tracking runs from DONE to the falling edge of CLK, and the measured
       tracking is added to the conversion time.
     - ``conversion`` and ``function`` at ss, -20 and 85 C, with a 50% CLK.
   * - DR6
     - Bit 0 is s XOR f, so a swapped or stuck flag moves a code by 1 LSB,
       which every transistor row accepts.
     - Blocks the fault check
     - The planted function fault crosses the controls of two DAC bits. The
       swapped flag latch is planted against the model's flag rate.
     - The fault entries of ``signoff/ostra.toml``: crossed DAC controls must
       fail ``function_typical``, and the flag latch's inputs swapped in its
       symbol must fail ``flag_rate`` through the ``model`` bench's block
       simulation.
   * - DR7
     - Standard-threshold gates need 0.97 and 1.14 V of drive at ss and -20 C
       against 0.8 and 0.9 V available at mid-scale.
     - Blocks conversion time and function
     - The sampling switch uses low-threshold devices, sized by resistance at
       that point.
     - ``function`` steps from +30.1 and -30.9 LSB to +1.5 and +2.5 LSB at ss
       and -20 C.
   * - DR8
     - A 2 Cs termination of 21 fF could absorb only about 16 fF of top-plate
       parasitic, against 14 to 20 fF expected.
     - Costs margin, blocks function at ff
     - A 3 um unit of about 19.8 fF and a dither capacitor of about Cs/4.
     - ``function`` prints the first and last transitions at every corner
       where its inputs an eighth of an LSB either side bracket them. In the CI
       run the gain error of the sampling switch moved them outside at tt and
       ss, and the bench printed a note instead.
   * - DR9
     - A whole-circuit search in every deck and the fault reruns needed about
       245 CPU minutes.
     - Blocks the CI time cap on 2 cores
     - The delay code search runs on a second instance of the small blocks,
       mismatch samples run on the short function bench, and the CPU time of one
       conversion is measured.
     - The CPU seconds of a conversion and the CI wall time in the README.
   * - DR10
     - The dither moves the residue by 0.5 LSB while the flag band repeats every
       4 LSB, so a DC input sets the flag rate by its position.
     - Blocks SNDR after an idle input
     - A window steps only if bits 5 to 2 took at least eight values, and the
       code saturates at 0 and 63.
     - The ``model`` bench holds a DC input at 16 levels over one 4 LSB
       period with dither on and off, then applies the -1 dBFS tone, and the
       row ``idle_code_steps`` bounds the code's move at 1. The ``logic`` bench
       holds DC at 20 levels, with dither off and on, and checks that the
       code holds.
   * - DR11
     - Code 32 after reset gives W above 6 LSB at ss and codes off by 2 LSB.
     - Blocks code error after reset
     - RST_N sets a long delay. Code 63 was too long (RC1), and the reset
       code is 46 (RC4).
     - The ``logic`` bench converges from RST_N on the model with the ss and
       ff parameters and counts every code off by more than 1 LSB. The wake-up
       case with RST_N pulsed during power-down was not run, because every
       transistor bench holds LOAD high.
   * - DR12
     - A -1 dBFS tone fills the outer cells unevenly, and the flag's timing
       noise blurs the odd thresholds, costing about 1.2 dB.
     - Costs SNDR margin
     - Conversions whose bits 5 to 2 are all 0 or all 1 are left out of the
       count, and the model carries a window noise estimated from ``.noise``.
     - The ``model`` bench prints the converged window and the SNDR with the
       window noise and the excluded outer codes, at every corner at -20 and
       85 C and in five mismatch samples.

Changes since the review
------------------------

The delay line of the plan, an inverter chain with a current-starved first
stage, did not follow the comparator over temperature, so it was replaced by a
half-width replica of the comparator's first stage and latch, biased at its
input gates from the bias DAC (see the design notes). This changes the
architecture of the delay and the meaning of the bias DAC's end-current rule.
The replica's netlist was read beside the comparator's, and the cases below
were worked from it and from the runs they name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP1
     - The replica's input pair sits on VBN, 0.76 to 0.91 V, while the
       comparator's sits at the 0.9 V input common mode. At high codes the
       replica runs at less overdrive, so its delay grows faster than the
       decision time where the threshold voltage is high, and the calibrated
       code moves with temperature. With the three cells drawn the predicted
       code goes from 27.4 at -20 C to 36.0 at 85 C at ss, and from 29.5 to
       34.9 at tt (``delay_step``, runs by hand).
     - Costs code range
     - The bias DAC spans about 1.6 times, so that the code keeps room at
       both ends, and both drawn cells carry about the same share of wiring.
     - ``delay_step`` prints the predicted code at every temperature it
       runs, and every whole-circuit search fails at code 0 or 63.
   * - RP2
     - VBN comes from a divider on VREF, so the delay does not follow VDD
       while the comparator does.
     - Blocks the loop at crossed supply corners
     - Open.
     - ``signoff/pending`` (crossed_corner_delay_code).
   * - RP3
     - The replica kicks VBN on every clock edge, so the window of the last
       comparison is not the window of the first.
     - Costs window accuracy
     - The code is searched on the converter, on the last comparison's flag.
     - RV6.
   * - RP4
     - Side A wins by a width ratio of 2.4 to 1. If mismatch let side B win,
       LA would stay low, CLKD would never rise, and no comparison would be
       flagged.
     - Blocks the flag
     - None needed while every mismatch sample keeps side A the winner.
     - ``function_mismatch``, whose code searches fail at code 0 or 63 in
       each of its five samples.
   * - RP5
     - The end-current rule of DR2 no longer bounds the delay, because the
       code changes the replica's current 3.6 to 5 times while the delay
       changes 1.25 to 1.34 times.
     - None
     - The delay step is judged directly.
     - ``delay_step`` at ff, -20 and 85 C, row ``delay_step``.
   * - RP6
     - The replica shares CLKC with the comparator and adds its clock
       inverter and tail to that net's load.
     - Costs conversion time
     - None needed.
     - ``conversion`` at every corner, with the three cells drawn.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A flag on comparisons 1 to 4 always gives "below", so every coarse
       threshold sits at +W and the last residue spans W - 2 to W + 2 LSB.
       For any W of 1 LSB or more the flag rate reads 50%, and the loop has no
       restoring force above 1 LSB.
     - Blocks flag rate and code error
     - The SAR logic registers FLAG_EARLY, set by a flag on comparisons 1 to
       4, beside FLAG. The controller counts a flagged last decision twice
       when FLAG_EARLY is set.
     - The ``logic`` bench checks the double count, and the ``model`` bench
       prints the converged window.
   * - R2
     - At comparison 5 the flag fires while neither output inverter has
       switched, so a sign registered at the flag reads the idle outputs.
     - Costs about 5 dB of SNDR
     - After a flag the comparator keeps evaluating for a hold time before its
       sign is stored and it resets.
     - ``function`` checks the four codes around a last-comparison threshold
       exactly, and ``code_error`` bisects the sign of comparison 5.
   * - R3
     - A stuck bit 0 moves no code by more than 1 LSB and passes every row.
     - Blocks the sixth bit
     - ``function`` and ``wakeup`` hold inputs at residues of -1.5, -0.5, +0.5
       and +1.5 LSB after offset removal and count a conversion as bad unless
       code and FLAG are both exact.
     - ``function`` and ``wakeup``.
   * - R4
     - When RDY and the delayed clock tie, one DAC bit could receive both
       decisions and move the residue by up to 32 LSB.
     - Blocks code error
     - The flag latch is a mutual exclusion element with a metastability
       filter, and the cycle ends only on one of its two exclusive outputs. The
       DAC controls and code bits come from these alone.
     - ``function`` counts bits whose two DAC controls are equal after their
       cycle, with inputs 0.5 LSB either side of the window edge of
       comparison 1. ``code_error`` bisects the upper window edges of
       comparisons 1 and 2 to 61 uV in trials that end after comparison 2,
       counts the trials whose bit did not get exactly one decision (row
       ``window_edge_decisions``), and converts whole at both ends of each
       last bracket.
   * - R5
     - Clocked on the rising edge of CLK, the controller would change the dither
       and the code during comparison 4 or 5 at ss.
     - Blocks SNDR at ss
     - The controller is clocked from a delayed DONE, so it changes the code
       and the dither bit only during tracking.
     - The ``logic`` bench counts every change of the code or the dither bit
       while DONE is low during convergence, and the flow times the outputs
       against 3 ns after the clock.
   * - R6
     - RST_N reset only the controller, so an illegal sequencer state at
       power-up could lock the converter.
     - Blocks start-up
     - RST_N also resets the conversion register, through which every
       sequencer register, DAC control and flag capture is reset, so a low
       RST_N forces the tracking state.
     - The block bench ``sar_sequence`` sets the conversion latch and the
       second token latch high with ``.ic`` under a low RST_N and checks the
       conversions that follow. It runs in CI at tt (row
       ``sar_logic_reset``), and it does not let the illegal state run before
       the reset.

Findings of the review of the changed plan
------------------------------------------

The first release's netlists, waveforms and CI run were read, and the plan
was changed for the second release: a custom SAR logic, searches on the
converter itself, a new wake-up rule, gain compensation in the CDAC and a
simulation budget. A reviewer who had only the specification and the
changed plan worked concrete cases through it by reading and hand
arithmetic. RV6 and RV7 come from the first release's own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Dummies that absorb the switch's channel charge shrink every DAC step
       by as much as they correct, and a narrower switch reaches a 2% gain
       error at ff only with tracking at ss near 9 ns. Even 2% puts +29.9
       LSB at code 63 for 61 at ff.
     - Blocks code error and function at ff
     - The bit capacitors are larger than their units by the typical gain,
       taken from the termination, and the switch PMOS is narrowed from 12
       to 10 um.
     - ``cdac_steps`` prints the full-scale code error from gain. It has no
       row and was run by hand at tt, ss and ff, and ``function`` converts
       both full-scale ends at every corner in CI. The spread left between corners, 0.70 LSB against the plan's
       0.44 LSB, stands in ``signoff/pending``.
   * - RV2
     - A flagged comparison 1 drives its bit to the default before the
       comparator decides, so an offset read from that bit comes out about
       +W, and the code search then runs to a bracket end.
     - Blocks every bench that uses the calibrated window
     - The offset is bisected on DOUT read at DONE, after the late sign, over
       plus and minus 8 LSB.
     - Every search prints ``offset_lsb`` and fails on a bracket that never
       saw both sides. ``function_mismatch`` runs five samples with their
       own searches.
   * - RV3
     - After power-down VBN starts far from its operating point, and at ff
       the first codes after release were up to 29 LSB off.
     - Blocks wake-up codes within 1 LSB
     - The clock gate swallows the first three CLK falling edges after PD
       falls, so that VBN settles before the first sample.
     - ``sar_sequence`` counts conversions started on the swallowed edges
       (row ``sar_logic_wake_up``). ``wakeup`` holds PD for 150 to 180 ns,
       releases it at three CLK phases and prints ``wakeup_ns`` and the
       largest code error after a release (row ``wakeup_code_error``).
   * - RV4
     - The delay spanned only 1.25 to 1.34 times over the code, the searches
       found codes 40 to 48, and a mismatch sample ran to code 63.
     - Blocks function_mismatch and the loop at mismatch
     - The bias DAC's divider and unit current were changed so that the
       delay spans about 1.6 times, with tt near code 32.
     - ``delay_step`` prints the span and the predicted calibrated code. CI
       runs it at ff, -20 and 85 C, and it was run by hand at tt and ss.
       Every search prints its code. With the three cells drawn, the
       searches of the CI run of commit e9662da chose codes 26 to 35 at the
       corners and 30 to 41 in the mismatch samples.
   * - RV5
     - The simulation targets did not follow from a count of runs and
       conversions.
     - Blocks the CI time aim
     - CI is counted from its runs, the conversions of each run, searches
       included, and the seconds of one conversion.
     - The count and the measured CI time in the README.
   * - RV6
     - The delay line's kicks raise VBN by about one code over a
       conversion, so a window set on comparison 1 is not the window of the
       last comparison, which the calibration loop counts.
     - Costs window accuracy in every bench
     - The delay code is searched on the converter itself, on the flag of
       the last comparison at residues of plus and minus 1 LSB about one of
       its thresholds. The replica is gone.
     - The exact codes and FLAG of ``function`` at every corner and in the
       mismatch samples.
   * - RV7
     - The SAR logic of kit cells held 79% of the transistors and most of
       each comparison cycle, so one conversion cost 72 to 113 s of analysis
       and conversion_time at ss kept only 0.9 ns.
     - Blocks CI time, costs conversion_time margin
     - The SAR logic is redrawn in custom transistor gates.
     - ``sar_sequence`` rows on its codes, controls, reset, power-down,
       transistor count and logic time, and ``conversion`` at every corner
       with a tie of RDY and the delayed clock on comparison 5. The logic
       time of 1.10 ns against 0.7 ns stands in ``signoff/pending``.

Crossed corners
---------------

The locked corners pair slow devices with low supply and cold, and fast
devices with high supply and hot. Each block's shortest bench was run once
outside CI at the crossings that the specification's ranges also allow. The
runs and their figures are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 18 18

   * - Crossing
     - Case
     - Severity
     - Fix
     - Covered by
   * - ss, 85 C
     - Full-scale tracking takes 3.51 ns, the longest of all corners.
     - Costs conversion time margin
     - None needed; the conversion at ss and -20 C sets the row.
     - ``cdac_steps`` run by hand.
   * - ff, -20 C
     - The delay step is 0.261 of the regeneration time constant, as at the
       locked ff corner.
     - None
     - None needed.
     - ``delay_step`` at ff and -20 C in CI.
   * - ff, 1.7 V
     - The calibrated code is predicted at 52 (-20 C) and 49 (85 C), and the
       delay falls at 6 code steps at -20 C.
     - Blocks the loop at mismatch
     - Open: the delay line's bias follows VREF, not VDD.
     - ``signoff/pending`` (crossed_corner_delay_code).
   * - ss, 1.9 V
     - The calibrated code is predicted at 7 at -20 C, and the delay step
       reaches 0.388 of the regeneration time constant.
     - Blocks the loop at mismatch
     - Open, as above.
     - ``signoff/pending`` (crossed_corner_delay_code).
   * - ff devices, high R and C
     - Every figure lies inside the locked corners' spread.
     - None
     - None needed.
     - Runs by hand.
   * - ss devices, low R and C
     - Every figure lies inside the locked corners' spread.
     - None
     - None needed.
     - Runs by hand.

Changes of the third release
----------------------------

The controller and the model brought the cases below. Each was found in a
run of the logic bench or of the model bench, and the plan was changed where
the table says so. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - From the reset code of 63 the window is about 0.03 LSB at every corner
       of the model, so the last bit jumps by three codes at each threshold of
       comparison 5, and gain error or noise there gives codes 2 LSB off while
       the loop walks down. The ``logic`` bench (``make logic`` at commit
       ab5ce20, on the model) counted 7 such codes in 6,000 at ss and 35 at
       ff, all at codes of 49 and above.
     - Blocks the logic bench, code error after reset
     - The reset code is 46, with the bias DAC of RC4.
     - ``logic`` (row ``logic_bench``), which converges from RST_N with the
       ss and ff parameters, and the two ``reset_code`` rows.
   * - RC2
     - PD and CAL_EN are asynchronous to the controller's clock, which
       follows DONE by about 1 ns. A PD edge at that clock can leave part of
       a step in the code register.
     - Costs a corrupted code, rare
     - None yet. The flow times PD and CAL_EN as arriving 5 ns before the
       clock, and the datasheet states it.
     - Not covered by a run.
   * - RC3
     - d_cosim starts its outputs at 0 and does not evaluate at the operating
       point, so a transistor run that starts with LOAD high began at code 0
       and needed about 40 ns for VBN to settle to the loaded code.
     - Blocks every search on transistors
     - The macro repeats the controller's load multiplexer in kit cells at
       the controller's outputs.
     - Every transistor bench, whose searches load their codes through LOAD.
   * - RC4
     - Reset code 44 gave a 0.04 LSB window at ss, 1.9 V, -20 C, and
       full-scale codes 2 LSB off.
     - Blocks code error after reset
     - Bias DAC supply leg and standard-threshold mirror, reset code 46.
     - Both ``reset_code`` rows.

