OSTRA datasheet
===============

Design
------

OSTRA is a 6-bit asynchronous successive-approximation ADC, built as a hard
macro on SKY130 for the I and Q baseband of a low-IF receiver at 40 MS/s. It
runs from a supply of 1.7 to 1.9 V over -20 to 85 C, takes a 1.0 V
reference, and converts a differential input of 2 Vpp around a common mode
of 0.9 V.

The input is sampled on the top plates of a capacitor DAC, and five
comparisons give the five upper bits. Each comparison starts when the one
before it has ended, so the conversion runs at the comparator's own pace and
not on a fast clock. The sixth bit comes from the comparator's decision
time. A delay line, a half-width replica of the comparator's first stage and
latch, starts with each comparison and races the comparator's ready signal
in a flag latch. When the delayed clock wins, the comparison is flagged,
which marks a residue within about 1 LSB of its threshold. On the last
comparison the flag and the sign together split the residue into four codes.
A flag on an earlier comparison ends that comparison with a defined
decision, so a slow comparator can neither stall the conversion nor leave a
sparkle code.

The delay sets the width of the window in which a comparison is flagged. It
comes from a 6-bit delay code through a bias DAC, and a higher code gives a
longer delay and a narrower window. A calibration controller inside the
macro counts the flags of the last comparison and steps the code until about
half of the last decisions are flagged, which holds the window near 1 LSB
over process, supply and temperature. A dither of half an LSB from the
controller keeps a slowly moving input from biasing that count.

The comparator, flag latch and delay line are drawn in Magic, and every
whole-circuit bench simulates them from their extracted layouts. The
calibration controller is synthesised and routed with the OpenROAD flow. The
other analog blocks and the SAR logic are simulated from their schematics.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V, ground
   * - VREF
     - analog in
     - 1.0 V reference, decoupled inside the macro
   * - INP, INN
     - analog in
     - Input, 0.9 V common mode, 2 Vpp differential. See Conversion for
       the source impedance.
   * - CLK
     - in
     - Sampling clock, 40 MHz. The converter samples on the falling edge.
   * - PD
     - in
     - Power-down, active high. Gates CLK inside the macro. The first three
       CLK falling edges after PD falls start no conversion.
   * - RST_N
     - in
     - Reset, active low. Resets the SAR logic into tracking, sets the delay
       code to 46, returns the dither LFSR to its seed and clears the
       calibration window.
   * - CAL_EN
     - in
     - Calibration enable. Low holds the delay code.
   * - DITHER_EN
     - in
     - Dither enable
   * - LOAD
     - in
     - Code load. While high, the delay code follows LOAD_CODE.
   * - LOAD_CODE[5:0]
     - in
     - Delay code to load
   * - DOUT[5:0]
     - out
     - Code, offset binary, valid at DONE rising
   * - DONE
     - out
     - End of conversion. High while the converter tracks.
   * - FLAG
     - out
     - Flag of the last comparison
   * - FLAG_EARLY
     - out
     - High when any of comparisons 1 to 4 was flagged
   * - CODE[5:0]
     - out
     - Delay code read back

The delay code and the dither bit are not ports. The controller drives them
inside the macro.

Operation
---------

Conversion
~~~~~~~~~~

Drive CLK at 40 MHz. The benches use a duty cycle of 50%. The converter
tracks the input while DONE is high and samples it on the falling edge of
CLK. DONE then falls, the five comparisons run, and DONE rises once the code
stands in the output register. The time from the sampling edge to DONE
varies with the corner, and it grows a little when a comparison is flagged,
because a flagged comparison holds the comparator for a short time before
its sign is stored. The next sample needs a short tracking time after DONE
rises. The conversion and this tracking must fit in one CLK period, and the
``conversion_time`` row bounds their sum at 25 ns. The high phase of CLK does
not shorten the conversion, because tracking lasts from DONE rising to the
next falling edge of CLK.

The tracking time depends on the source that drives INP and INN. Every bench
drives each input through 50 ohm, and the ``conversion_time`` figures hold for
that source. A higher source impedance slows the settling of the top plates,
so it lengthens the tracking time and with it the conversion time. In the
CI run of commit 80ac066 the conversion at ss and -20 C left 0.51 ns of
margin with 50 ohm, so drive each input from 50 ohm or less.

Output timing and code format
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read DOUT[5:0], FLAG and FLAG_EARLY on the rising edge of DONE. They settle
before DONE rises and hold until the output register loads the next code,
just before the next rising edge of DONE. They lead DONE only by a few
hundred picoseconds. In the CI run of commit 80ac066, with the comparator,
flag latch and delay line extracted, DOUT and FLAG settled at least 0.26 ns
before DONE rose at the three corners. If you clock a register with DONE, keep its setup time and
the skew between the DOUT and DONE routes within that lead, or delay DONE.
DONE is not synchronous with CLK, so if your logic runs on CLK, take the
outputs on the next falling edge of CLK instead. The code then arrives one
CLK period after its sample.

The code is offset binary. With x = V(INP) - V(INN) and an LSB of 2 VREF/64,
which is 31.25 mV at VREF = 1.0 V, the code is floor(x / LSB) + 32, held
within 0 and 63.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Differential input x
     - Code
     - DOUT[5:0]
   * - Below -0.96875 V
     - 0
     - 000000
   * - -31.25 mV up to 0 V
     - 31
     - 011111
   * - 0 V up to 31.25 mV
     - 32
     - 100000
   * - 0.96875 V or more
     - 63
     - 111111

The converter has no offset trim. The benches find the offset of each run
and remove it from their inputs before they judge a code. In the five
mismatch samples of the CI run of commit 80ac066 the offset lay between
-0.81 and +1.81 LSB, while at the three corners it was within 0.0625 LSB.

FLAG is high when the last comparison was flagged, that is when its residue
lay within the window of its threshold. FLAG_EARLY is high when any of the
first four comparisons was flagged. The controller counts both, and you need
them only to watch the calibration.

Calibration with dither
~~~~~~~~~~~~~~~~~~~~~~~

Hold CAL_EN and DITHER_EN high in normal use. The controller is clocked by
DONE, delayed past the output register, so it changes the delay code and the
dither bit only while the converter tracks.

The controller counts the conversions of a window. A conversion with FLAG
high counts as one flag, and as two when FLAG_EARLY is also high, because an
early flag moves the last residue and hides a wide window. Conversions whose
DOUT[5:2] are all zeros or all ones are not counted, because a large tone
fills the outer codes unevenly. At the end of a window the code steps up by
one when more than half of the counted conversions were flagged, and down by
one when fewer were. It stops at 0 and at 63. A window in which DOUT[5:2]
took fewer than eight distinct values does not step, so a DC or idle input
leaves the code where it is. CODE[5:0] reads the code back at any time.

The dither bit comes from an LFSR in the controller, which advances on every
controller clock while PD is low. With DITHER_EN high, the SAR logic applies
the bit at the next sampling edge, and a set bit shifts that conversion's
residue by half an LSB. The shift spreads the residues over the flag band, so
that the flag rate does not depend on where a slowly moving input sits. The
shift stays in the code, and the SNDR rows are given with the dither on.

With CAL_EN low the code holds, and LOAD still works.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

Raise PD to stop converting. A conversion under way finishes and DONE rises,
the bias then turns off, the clock stops at the pin, and the DAC drivers
rest at defined levels. While PD is high, DONE stays high and DOUT keeps the
last code. You may leave CLK running, as the ``powerdown_current`` row
does. The controller neither counts, steps nor shifts
in power-down, so the delay code survives it.

Lower PD to wake the converter. The first three falling edges of CLK after PD
falls start no conversion, so that the delay bias settles, and the fourth
samples. The ``wakeup`` row bounds the time from PD falling to the first
valid code, and ``wakeup_code_error`` checks every code after the release.
You need no reset and no code load after a power-down.

Code load after a supply cycle and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay code lives in registers, so a supply cycle loses it. Hold RST_N
low while the supply comes up, then release it. The converter samples on the
first falling edge of CLK after RST_N rises. Reset sets the delay code to
46, and the controller then steps it by one code a window of 64 counted
conversions toward the calibrated code until the flag count balances.

While the loop walks, codes near the full-scale ends stay within 1 LSB only
if the window at the reset code is wider than the sampling gain error there
and narrower than 2 LSB less that error. A narrower window leaves the last
bit to the sign alone, and a wider one moves the last residue, so that the
gain error can carry a code across one more threshold. The bias DAC makes
VBN follow the supply and the process, so that code 46 meets those bounds
at every crossing that was run on transistors.
The table gives the runs behind this. Each run of the ``reset_code`` bench
converts eight inputs near both full-scale ends at code 46 on transistors,
with the comparator, flag latch and delay line extracted. The model columns
come from the model bench's block simulations at the same crossing. All
were run with ``signoff sim`` on the circuit of commit 834d77a, outside CI,
and CI runs the two named rows again.

.. list-table::
   :header-rows: 1
   :widths: 26 22 26 26

   * - Crossing
     - Gain error at 30 LSB (model)
     - Window at code 46 (model)
     - Largest code error (``reset_code``)
   * - ss, 1.7 V, -20 C
     - 0.24 LSB
     - 0.28 LSB
     - 1 LSB
   * - ss, 1.9 V, -20 C
     - 0.26 LSB
     - 0.37 LSB
     - 1 LSB (``reset_code_error_high_supply``)
   * - ss, 1.7 and 1.9 V, 85 C
     - 0.08 and 0.09 LSB
     - 0.38 and 0.45 LSB
     - not run
   * - tt, 1.7 and 1.9 V, -20 C
     - 0.06 and 0.04 LSB
     - 0.93 and 0.63 LSB
     - not run
   * - tt, 1.7 and 1.9 V, 85 C
     - 0.19 and 0.18 LSB
     - 0.74 and 0.47 LSB
     - not run
   * - ff, 1.7 V, -20 C
     - 0.43 LSB
     - 2.46 LSB
     - 1 LSB (``reset_code_error_low_supply``)
   * - ff, 1.9 V, -20 C
     - 0.41 LSB
     - 1.32 LSB
     - 1 LSB
   * - ff, 1.7 V, 85 C
     - 0.49 LSB
     - 1.24 LSB
     - 1 LSB
   * - ff, 1.9 V, 85 C
     - 0.49 LSB
     - 0.50 LSB
     - 1 LSB

Only ff with 1.7 V and -20 C falls outside the bounds on the model, whose
window of 2.46 LSB there would let codes near the full-scale ends read 2 LSB
off until the loop had walked up to its calibrated code. The transistors do
not show it. Besides the bench's eight inputs, a run of the same fixture at
that crossing and code converted residues of 1.25, 1.5, 1.75 and 1.9 LSB
either side of the last comparison's threshold at +6 LSB, and flagged none
of the last comparisons but the one at -1.5 LSB, so the window on
transistors lies below 1.25 LSB there. The model's error at that crossing
is open in ``signoff/pending``. At ff with 1.9 V and 85 C the window at code
46 lies just above the gain error on the model.

To start at the calibrated code instead, read CODE[5:0] before the supply
goes down and keep it outside the macro. After the reset, drive LOAD_CODE
with it and hold LOAD high for at least two conversions. While LOAD is high
the delay code follows LOAD_CODE at once, and the code register takes it on
every controller clock, which follows each rising edge of DONE. The register
keeps the code only if one such clock came before LOAD fell, hence the
second conversion. Lower LOAD, and the controller goes on from the loaded
code. The calibrated code moves with temperature by several codes between
-20 and 85 C, so a stored code is a starting point, and CAL_EN should stay
high.

A low RST_N during operation forces tracking at once, clears the output
register and restarts the calibration from code 46, so use it only to
restart the converter.

Timing
------

The measured relations below come from the clean-clone CI run of commit
80ac066, on transistors with the comparator, flag latch and delay line
extracted. Each names the bench figure or the plot run that gives it, in ns.
The conversion bench runs every corner at -20 and 85 C, and its cells give
the worse of the two.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Relation
     - Limit
     - tt
     - ss
     - ff
     - From
   * - CLK falling to DONE falling
     -
     - 0.72
     - 1.00
     - 0.58
     - ``make datasheet-plots``, from ``code_error``
   * - CLK falling to DONE rising
     -
     - 14.71
     - 20.51
     - 12.35
     - ``conversion.clk_to_done_ns``
   * - Tracking needed after DONE rising
     -
     - 3.92
     - 5.34
     - 2.82
     - ``conversion.tracking_ns``
   * - CLK falling to the end of tracking
     - at most 25 ns
     - 18.02
     - 24.49
     - 14.96
     - ``conversion.conv_time_ns``
   * - DOUT and FLAG settled before DONE rising
     -
     - 0.26
     - 0.31
     - 0.27
     - ``make datasheet-plots``, from ``code_error``
   * - PD falling to the first valid code
     - at most 200 ns
     - 107.5
     - 112.8
     - 105.3
     - ``wakeup.wakeup_ns``

The sequencing rules hold by design and are checked by the rows named.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Relation
     - Rule
   * - DOUT, FLAG and FLAG_EARLY after DONE rising
     - Held until the next conversion loads the output register, before its
       DONE rises
   * - Delay code, CODE[5:0] and dither bit
     - Change after DONE rises, while the converter tracks
   * - PD falling to the first sample
     - The fourth falling edge of CLK (``sar_logic_wake_up``)
   * - PD rising during a conversion
     - The conversion finishes, and the bias turns off after DONE rises
       (``sar_logic_bias_order``)
   * - RST_N rising to the first sample
     - The first falling edge of CLK
   * - LOAD high
     - Over at least two rising edges of DONE, so that a controller clock
       comes before LOAD falls
   * - PD and CAL_EN
     - The controller's timing assumes that they settle at least 5 ns before
       its clock, which follows DONE rising by about 1 ns. An edge closer to
       that clock is not timed.

Results
-------

Every row of the sign-off configuration is listed with its figure and its
limit, in the limit's unit. The cells come from the clean-clone CI run of
commit 80ac066, and a corner that a row does not run reads "not run". A cell
gives the worst value at that corner, and Margin the distance of the worst
corner from the limit, negative where the row is missed. Only
``sar_logic_cycle`` among the binding rows is missed, and it stands in
``signoff/pending``. The stretch rows gate nothing.

The conversion rows are simulated on transistors, with the drawn cells
extracted. The power rows include the kit cells at the controller's inputs
and outputs but not the controller's own logic, which the transistor benches
run as Verilator code.

.. list-table::
   :header-rows: 1
   :widths: 24 24 14 9 9 9 11

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Margin
   * - conversion_time at -20 C
     - ``conversion.conv_time_ns``
     - at most 25 ns
     - 17.28
     - 24.49
     - 13.94
     - 0.51
   * - conversion_time at 85 C
     - ``conversion.conv_time_ns``
     - at most 25 ns
     - 18.02
     - 23.89
     - 14.96
     - 1.11
   * - conversion_time_50msps at -20 C (stretch)
     - ``conversion.conv_time_ns``
     - at most 20 ns
     - 17.28
     - 24.49
     - 13.94
     - -4.49
   * - conversion_time_50msps at 85 C (stretch)
     - ``conversion.conv_time_ns``
     - at most 20 ns
     - 18.02
     - 23.89
     - 14.96
     - -3.89
   * - code_error
     - ``code_error.max_error_lsb``
     - at most 1 LSB
     - 1
     - 1
     - 1
     - 0
   * - window_edge_decisions
     - ``code_error.edge_decision_errors``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - function_typical
     - ``function.bad_conversions``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - function
     - ``function.bad_conversions``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - function_mismatch, worst of 5 samples
     - ``function.bad_conversions``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - reset_code_error_high_supply at 1.9 V and -20 C (own)
     - ``reset_code.max_error_lsb``
     - at most 1 LSB
     - not run
     - 1
     - not run
     - 0
   * - reset_code_error_low_supply at 1.7 V and -20 C (own)
     - ``reset_code.max_error_lsb``
     - at most 1 LSB
     - not run
     - not run
     - 1
     - 0
   * - delay_step at -20 C
     - ``delay_step.step_per_tau``
     - at most 0.4
     - not run
     - not run
     - 0.272
     - 0.128
   * - delay_step at 85 C
     - ``delay_step.step_per_tau``
     - at most 0.4
     - not run
     - not run
     - 0.285
     - 0.115

The calibration and dynamic performance rows run the real-number model with
each corner's block parameters, and ``model_agreement`` compares the model's
codes with those of the transistors.

.. list-table::
   :header-rows: 1
   :widths: 24 24 14 9 9 9 11

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Margin
   * - flag_rate at -20 C
     - ``model.flag_rate_pct``
     - 40 to 60%
     - 43.76
     - 44.99
     - 46.77
     - 3.76
   * - flag_rate at 85 C
     - ``model.flag_rate_pct``
     - 40 to 60%
     - 42.09
     - 45.1
     - 43.99
     - 2.09
   * - sndr at -20 C
     - ``model.sndr_db``
     - at least 32 dB
     - 34.65
     - 33.96
     - 34.1
     - 1.96
   * - sndr at 85 C
     - ``model.sndr_db``
     - at least 32 dB
     - 34.57
     - 34.5
     - 34.12
     - 2.12
   * - sndr_mismatch, worst of 5 samples
     - ``model.sndr_db``
     - at least 32 dB
     - 33.73
     - not run
     - not run
     - 1.73
   * - sndr_stretch at -20 C (stretch)
     - ``model.sndr_db``
     - at least 34 dB
     - 34.65
     - 33.96
     - 34.1
     - -0.04
   * - sndr_stretch at 85 C (stretch)
     - ``model.sndr_db``
     - at least 34 dB
     - 34.57
     - 34.5
     - 34.12
     - 0.12
   * - idle_code_steps at -20 C (own)
     - ``model.idle_code_steps``
     - at most 1 step
     - 0
     - 0
     - 0
     - 1
   * - idle_code_steps at 85 C (own)
     - ``model.idle_code_steps``
     - at most 1 step
     - 0
     - 0
     - 0
     - 1
   * - model_agreement
     - ``agreement.max_code_difference_lsb``
     - at most 1 LSB
     - 1
     - not run
     - not run
     - 0

The power-down and power rows are simulated on transistors, with the drawn
cells extracted.

.. list-table::
   :header-rows: 1
   :widths: 24 24 14 9 9 9 11

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Margin
   * - wakeup
     - ``wakeup.wakeup_ns``
     - at most 200 ns
     - 107.5
     - 112.8
     - 105.3
     - 87.2
   * - wakeup_code_error
     - ``wakeup.error_after_release_lsb``
     - at most 1 LSB
     - 0
     - 0
     - 0
     - 1
   * - powerdown_current
     - ``powerdown.pd_current_ua``
     - at most 2 uA
     - not run
     - not run
     - 1.09
     - 0.906
   * - active_power
     - ``power.active_power_mw``
     - at most 0.8 mW
     - 0.402
     - not run
     - not run
     - 0.398

The calibration controller's rows come from logic simulation and from the
OpenROAD flow. They have no analog corner, and the flow reports its own slow
and fast corners, so their figures stand under tt.

.. list-table::
   :header-rows: 1
   :widths: 24 24 14 9 9 9 11

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Margin
   * - logic_bench
     - ``logic.failures``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - logic_reset
     - ``logic.unknown_outputs_after_reset``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - flow_violations
     - ``flow.route_violations``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - flow_setup_slow
     - ``flow.setup_slack_slow_ns``
     - at least 0 ns
     - 0.183
     - not run
     - not run
     - 0.183
   * - flow_hold_slow
     - ``flow.hold_slack_slow_ns``
     - at least 0 ns
     - 0.688
     - not run
     - not run
     - 0.688
   * - flow_setup_fast
     - ``flow.setup_slack_fast_ns``
     - at least 0 ns
     - 0.941
     - not run
     - not run
     - 0.941
   * - flow_hold_fast
     - ``flow.hold_slack_fast_ns``
     - at least 0 ns
     - 0.234
     - not run
     - not run
     - 0.234

The SAR logic's own rows simulate its schematic alone, driven by a stand-in
comparator timed for the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 24 24 14 9 9 9 11

   * - Row
     - Figure
     - Limit
     - tt
     - ss
     - ff
     - Margin
   * - sar_logic_codes
     - ``sar_sequence.wrong_codes``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_equal_controls
     - ``sar_sequence.equal_controls``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_complements
     - ``sar_sequence.complement_errors``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_reset
     - ``sar_sequence.reset_errors``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_power_down
     - ``sar_sequence.powerdown_conversions``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_bias_order
     - ``sar_sequence.pd_bias_early``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_wake_up
     - ``sar_sequence.swallowed_conversions``
     - 0
     - 0
     - not run
     - not run
     - 0
   * - sar_logic_cycle
     - ``sar_sequence.logic_ns``
     - at most 0.7 ns
     - 1.1
     - not run
     - not run
     - -0.396
   * - sar_logic_transistors
     - ``sar_sequence.sar_logic_transistors``
     - at most 400
     - 398
     - not run
     - not run
     - 2

Longer sweeps on the model
--------------------------

Records too long for transistor runs are made on the real-number model with
``make model-sweeps``, which first runs the ``model`` bench's block
simulations at every corner at -20 and 85 C and then, with each parameter
set, converts a -1 dBFS tone over 1,024 conversions with the dither on, a
ramp over the whole range with the dither off, and the calibration from
codes 0 and 63 over 4,096 conversions. The table gives the run at commit
71200ab, outside CI. Every figure is from the model.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 10 10 10 10

   * - Corner
     - Code
     - Window (LSB)
     - Flag rate (%)
     - SNDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - From 0
     - From 63

   * - tt at -20 C
     - 44
     - 0.938
     - 43.8
     - 34.65
     - 0.22
     - 0.23
     - 2,880
     - 1,216
   * - tt at 85 C
     - 42
     - 1.021
     - 44.9
     - 34.68
     - 0.25
     - 0.24
     - 2,688
     - 1,344
   * - ss at -20 C
     - 37
     - 0.983
     - 45.0
     - 33.96
     - 0.16
     - 0.35
     - 2,432
     - 1,664
   * - ss at 85 C
     - 36
     - 1.051
     - 46.9
     - 34.52
     - 0.22
     - 0.19
     - 2,432
     - 2,880
   * - ff at -20 C
     - 48
     - 1.083
     - 47.3
     - 34.10
     - 0.12
     - 0.46
     - 3,072
     - 960
   * - ff at 85 C
     - 43
     - 0.985
     - 44.0
     - 34.22
     - 0.16
     - 0.54
     - 2,752
     - 1,280

Code is the median delay code of the last 1,024 conversions of the tone from
code 63, and Window and Flag rate belong to those conversions, the rate being
taken over the conversions that the controller counts. DNL and INL
are the largest over codes 1 to 62 of the ramp. From 0 and From 63 give the
conversion after which the code first came within one step of that settled
code.

Every calibration settled within 4,096 conversions from both ends. The
spectra's SNDR of 33.96 to 34.68 dB misses the stretch of 34 dB at ss and
-20 C only.

Plots
-----

``make datasheet-plots RUN=build/signoff/ostra LABEL=commit`` draws the
transistor plots into ``doc/`` from the run folder that ``signoff run``
leaves. Each plot's title names its bench, its corners, the run and the
drawn cells that the run simulated extracted. The same command prints the
DONE and DOUT times of the timing table.

.. figure:: delay_step.png

   Delay of the delay line against the delay code at ff, -20 and 85 C, with
   the comparator's decision time at a residue of 1 LSB dashed. The code
   where a curve crosses its dashed line is the code that sets a window of
   1 LSB. From the ``delay_step`` bench in the CI run of commit 80ac066, on
   transistors, with the comparator, flag latch and delay line from their
   extracted layouts (capacitance only) and the bias DAC from its schematic.

.. figure:: code_error.png

   Code error after offset removal against the input, near the transitions
   to codes 32, 16 and 34, at tt, ss and ff. The grey band is the
   ``code_error`` row's limit of 1 LSB. The points are the conversions of
   the bisections and the fine ramps of the ``code_error`` bench in the CI
   run of commit 80ac066, on transistors, with the comparator, flag latch
   and delay line from their extracted layouts (capacitance only) and the
   other blocks from their schematics.

.. figure:: wakeup.png

   PD, CLK and DONE at the pins around the release from power-down that
   took longest at tt, with the code of each conversion at its DONE. From
   the ``wakeup`` bench in the CI run of commit 80ac066, on transistors,
   with the comparator, flag latch and delay line from their extracted
   layouts (capacitance only) and the other blocks from their schematics.

.. figure:: model_spectrum.png

   Spectrum of a -1 dBFS tone over 1,024 conversions with the dither on and
   the calibration running, at tt and -20 C, from ``make model-sweeps`` at
   commit 71200ab. Model, with the block parameters of that corner and
   temperature, not transistors.

.. figure:: model_calibration.png

   Flag rate over each 64 conversions and window against conversions as the
   controller converges from code 0 and from code 63, at every corner at -20
   and 85 C, from ``make model-sweeps`` at commit 71200ab. Model, with the
   block parameters of each corner and temperature, not transistors.

.. figure:: ostra_cal_layout.png

   The calibration controller as routed by the stock OpenROAD flow on
   sky130hd (``make flow``, then ``make cal-layout-image``), from the
   controller of commit d6f6688. Routed layout.

.. figure:: comparator.png

   The comparator, drawn by ``layout/comparator.tcl`` and rendered by
   ``make layout-images`` in commit c3ab4c6. Drawn layout. The benches
   simulate its extracted netlist (capacitance only).

.. figure:: flag_latch.png

   The flag latch, drawn by ``layout/flag_latch.tcl`` and rendered by
   ``make layout-images`` in commit 774656e. Drawn layout. The benches
   simulate its extracted netlist (capacitance only).

.. figure:: delay_line.png

   The delay line, drawn by ``layout/delay_line.tcl`` and rendered by
   ``make layout-images`` in commit abeee11. Drawn layout. The benches
   simulate its extracted netlist (capacitance only).
