Design notes
============

Each note records a design failure met while building OSTRA, its cause and
its fix. Figures name the run that showed them.

Converter level and benches
---------------------------

**One conversion cost 200 s of CPU.** A full-circuit transient of 30 ns took
202 s on this machine, with 1,561 time points for 6,626 Newton iterations over
9,526 circuit equations. The bench asked for a 20 ps print step, and ngspice
caps its largest internal step at the print step, so quiet tracking phases
were crossed in 20 ps steps. A 200 ps print step gave 462 time points and 83 s
for the same run. The benches then used a 50 ps largest step, and the note on
the truncation error below gives the step control used now. The remaining cost
comes from the kit's transistor model, whose body resistance network (rbodymod
= 1) and source and drain resistances give each device about five internal
nodes.

**CI outgrew its time.** With every bench at three corners, two temperatures
for the conversion row and five mismatch samples, the clean-clone CI run of
commit 88f5286 was heading for about 110 minutes on 8 cores, close to the
120-minute cap, against the 30 minutes the specification aims at. The
conversion, code error and wake-up benches were shortened, but the CI run of
commit 1b1aeb9 still did not finish within 120 minutes. The benches now run
fewer conversions. Each bisection trial stops about 0.6 ns after DONE instead of
running to 28 ns. The offset search took four halvings instead of five, which
left the offset within 0.125 LSB. The function staircase holds 8 conversions
instead of 12. The repeated mid-scale input, the input at -0.5 LSB and the
steps from +28.5 and -28.5 LSB were dropped, and the inputs beside the end
transitions now step to the exact codes near mid-scale instead. The wake-up
bench runs one conversion before power-down and three after each release
instead of two and five, the conversion bench four instead of six and the
power bench five instead of 17.
In code_error the sign of comparison 5 starts from a bracket of 0.25 LSB
around the sign of comparison 1 moved by 2 LSB, and the window edges of
comparisons 1 and 2 are no longer bisected. The replica's window search ran
its two comparisons in 3.5 ns instead of 4.3 ns, and every operating point starts
with gmin stepping, which needs a quarter of the Newton iterations of the
plain attempt that failed first. The SAR logic, which holds 1,260 of the deck's
1,800 transistors, is the first place to save simulation time.

**Results of the control block vanished.** A vector that ngspice's control
language creates after an analysis belongs to that analysis and is out of
scope after the next one, so the bisections lost their brackets. Every vector
that must outlive an analysis is now declared in a control block above the
first analysis.

**A right decision read as wrong at ss.** The first ``comparator_decision``
check took a low output below 0 V as a missing value, and at ss a low output
sits 2 uV below ground. The bench now sets its outputs to -9 V before they
are measured and rejects only values below -1 V.

**A comparison in the control language wrote a file.** ``let code = (a > b)``
redirects output to a file named ``b)`` in ngspice. The benches use ``gt``,
``lt``, ``ge`` and ``eq`` in expressions.

**The delay code search depended on the time step.** With a 100 ps largest
step the replica was flagged at -1 LSB and resolved at +1 LSB for every code,
and with 10 ps the other way round at code 32. The race between RDY and the
delayed clock is decided within a few picoseconds, so the search first ran
with a 20 ps largest step. The next note gives the cause and the fix that
replaced it.

**The truncation error moved the race.** ngspice's default trtol of 7 let
the time step near the race between RDY and CLKD grow until the outcome
depended on the largest step. On the replica at code 49 with +1 LSB, RDY led
CLKD by 16.7 ps with a 50 ps largest step, by -14.0 ps with 60 ps, by 8.6 ps
with 100 ps or more, and by 7.0 ps with any largest step of 10 ps or less. In a
one-conversion run at tt the race of comparison 1 moved by 34 ps between a
20 ps and a 50 ps largest step, and the search had run with the one and the
converter with the other. A smaller largest step costs as much as a tighter
truncation error for the same accuracy. With trtol = 2 the lead stays within
2.5 ps of the fixed-step result for any largest step from 50 to 200 ps, and
with trtol = 1 within 0.3 ps. Every run now uses trtol = 2 and a 200 ps
largest step. One 29 ns conversion at tt then takes 4,176 Newton iterations,
where trtol = 1 takes 5,709 and the default with a 50 ps step took 3,064.
With three other runs sharing the machine, the 4,176 iterations took 113 s.

**The converter's window was wider than the replica's.** In the first
integrated run the replica search chose code 39, and the converter then flagged
residues of 1.8 LSB, so that every comparison raced its delayed clock. The
comparator's decision time changes by only tau_reg ln 2, about 17 ps at tt,
between residues of 1 and 2 LSB, so a few picoseconds of difference between
the converter and the replica move the window by a large factor. The replica
drove its comparator from a bench buffer and left OUTP, OUTN, READY and LATE
almost unloaded, while in the core the clock comes from an and2_4 and the SAR
logic loads those nets with 9 to 15 fF. The replica now copies the clock
driver, the wire loads and the logic's pin capacitances, and the search then
chose code 49.

**OUTP carried four times the load of OUTN.** The SAR logic reads OUTP at six
gate inputs (9.3 fF) and OUTN at one (2.3 fF), which slows one output of the
comparator and widens the window on one side only. The core adds 7.4 fF of
gate load on OUTN from two and2_1 cells and one and3_1.

**Mismatch samples missed the offset search.** The function bench first
found the offset on the last-comparison threshold within 0.5 LSB. In mismatch
samples at tt the offset exceeded that, so the search failed before any
staircase ran. The search then bisected the sign of comparison 1 from -2 to +2
LSB in four halvings, which the next mismatch run also outgrew (see below).

**Power-down current was 4.0 uA at ff and 85 C.** The clock toggled the pin
buffer, a 15 fF route and the input of the SAR logic's own clock gate at 40
MHz, about 2.5 uA of switching current, and the logic leaked the rest. An
and2b gate at the CLK pin now stops the clock half a nanosecond after PD, once
the latch-based gate in the SAR logic has seen PD, and the current at tt fell
to 0.011 uA (``powerdown`` bench at tt, schematic).

**The sign of a small residue depended on the time step.** At a residue of
-0.22 LSB on the last comparison, a 200 ps largest step gave the wrong sign
and a 50 ps step the right one. The full-circuit runs then used a 50 ps
largest step, until the truncation error was tightened as described above.

**The window of comparison 1 looked wider in the converter than in the
replica.** In the CI run of commit 88f5286 the ``function`` bench at tt gave
code 32 with FLAG low for an input of +1.5 LSB after offset removal, where 33
with FLAG high is right. Comparison 1 was flagged at a residue of 1.5 LSB,
while the replica search had set the window to 1 LSB. A single conversion of
the same input straight after reset resolved it, so memory in the comparator
or the delay line was suspected. The cause was the truncation error described
above: the converter ran with a 50 ps largest step and the search with 20 ps,
and the race moved by tens of picoseconds with the step. With trtol = 2 in
every run the same input gives code 33 with FLAG high at tt (``function`` in
the CI run of commit d0dde54, schematic).

**A replica could not set the converter's window.** The delay code was
searched on a second instance of the comparator, flag latch, delay line and
bias DAC, and set the window on comparison 1. In the mismatch samples of the
CI run of commit d0dde54 the replica carried its own mismatch, and its search
ended at code 63 in sample 5. The calibration loop counts the flag of the
last comparison, and the delay line's kicks raise VBN by about one code over
the five comparisons, so even a matched replica sets another window. The
benches now search the code on the converter itself, on FLAG at residues of
+1 and -1 LSB about a last-comparison threshold, and the replica is gone.

**The offset bracket was too narrow for mismatch.** In sample 2 of the same
run the sign of comparison 1 lay beyond +2 LSB, the end of the offset
bracket. The offset is now bisected from -8 to +8 LSB in seven conversions.
It is read from DOUT at DONE, at delay code 63, because a flagged comparison
1 drives its bit to the default and only the late sign, applied at DONE,
gives its true sign.

**A low output read as a missing value.** The searches set each vector that
they read to -1 before the measure and took any negative value as missing.
In the first run of the new searches at tt a low DOUT1 read -12 nV, and the
first trial failed. A level is now missing only below -0.5 V.

**Mismatch sample 3 has an asymmetric window.** In the run of ``function``
with the 16-input staircase, before the SAR logic's PMOS became
high-threshold, sample 3 gave code 35 with FLAG low for +2.5 LSB after offset
removal, where 34 with FLAG high is exact. Its code search kept delay code
33. There, comparison 3 at a residue of -1 LSB was still flagged, while
comparison 5 at +1 LSB had not been flagged at any code from 32 on, so the
window reaches further below the threshold than above it, and at code 33 the
window above is narrower than 0.5 LSB. The offset search centres the sign,
not the window, and a mismatch in the paths that raise RDY for the two signs
moves one edge of the window. Each code step scales the window by about 1.3,
so the exact codes hold only at the code where both edges lie between 0.5
and 1.5 LSB. With the high-threshold PMOS the search kept code 32 in that
sample, and every conversion was right (clean-clone CI run of commit
aacf7aa, schematic), so the row is met with one code of margin there.

**The full-scale codes at ff were 2 LSB high.** At ff the gain error of the
sampling switch (3.65%, see below) turned an input of +29.875 LSB into code 63
for 61 (``function`` at ff, first release). The gain trim in the CDAC moved
the full-scale code error at ff to -0.35 LSB (``cdac_steps``), and
``function`` at ff now converts both full-scale ends right.

**The replica's window search stopped at ss.** At ss and -20 C the
``window_search`` bench tried code 25, where RDY led CLKD by 3.5 ps on the
comparison at +1 LSB. The flag latch raised LATE 0.66 ns after RDY, 0.17 ns
after CLK had fallen, and the bench, which reads the first comparison from 1
to 2 ns, saw neither READY nor LATE and stopped with an error. With the
previous bias DAC the bench also stopped at ss with the same error. A tie is
what the search is meant to reach, so the bench has to read each comparison
until the next clock edge, and the flag latch's time to resolve a tie at ss
bounds the slowest comparison cycle. The replica and its bench were removed
with the searches on the converter, whose trials read at DONE and so wait
for any tie to resolve.

**An early flag hid the residue of the code search.** The first code search
converted at +1 and -1 LSB about the threshold between codes 33 and 34. Its
input at -1 LSB puts comparison 1 at +1 LSB, where a flag drives bit 16
below and moves the last residue to +3 LSB, so FLAG stays low whatever the
window. In the ``function`` run at tt the trial at delay code 32 gave code 32
with FLAG low, which a flagged and a resolved comparison 1 both give. Each
input about a last-comparison threshold puts one earlier comparison at a
residue of 1 LSB, so the search now counts FLAG_EARLY as a flag too, and it
uses the threshold between codes 37 and 38, where those comparisons are the
third and the fourth.

**RST_N swallowed three clock edges.** The first cut of the custom SAR logic
cleared its count of swallowed CLK edges with RST_N as well as with PD. Every
search trial starts from reset, so its first conversion came three periods
later, and the first offset trial of ``function`` at tt saw no DONE within its
28 ns. Only PD clears the count now, and RST_N presets it while PD is low, so
the converter samples on the first CLK falling edge after reset and swallows
three edges only after power-down.

**The drawn cells moved the calibrated delay code.** With the first
drawings of the comparator, flag latch and delay line in the converter's
configuration, the code search of ``conversion`` ended at code 5 at ss and
-20 C and 20 at ss and 85 C, against 19 and 20 on the schematic, because the
drawn delay line was 1.5 times slower than its schematic and the drawn
comparator 1.4 times. The redrawn delay line, 1.2 to 1.3 times its
schematic, then overtook the comparator: ``function`` found codes 45 at tt,
32 at ss and 51 at ff, above the 48 that the bias DAC is designed for. The
comparator was redrawn in the delay line's style of shared diffusion, so that
both carry about the same share of wiring, and ``delay_step`` then predicts
codes between 27 and 36 at every corner and temperature (runs by hand with
the three drawn cells). The replica tracks the comparator only as far as
their layouts match, so the two are drawn alike.

**The delay_step bench ended before the slowest decision at ss.** With the
drawn comparator at ss and -20 C, a few microvolts took more than 1.5 ns to
decide and the delay at codes 58 to 63 ran past the 1.2 ns transient, so the
bench stopped with a missing measure. Its clock now stays high for 2.6 ns,
and its transients run 3 ns for decisions and 2 ns for delays. The bench
then predicts code 27.4 at ss and -20 C (run by hand with the three cells
drawn), and takes about 60% longer at ff in CI.

**A deck run by hand read a different delay.** Run with ``ngspice -b`` from
another folder, the deck that ``signoff`` wrote for ``delay_line_delay`` at
ss gave 562 ps where ``signoff`` gave 570 ps from the same netlists, because
ngspice then missed the ``.spiceinit`` that ``signoff`` gives it in
``build/signoff/NAME/spice/``, which sets ``ngbehavior=hsa`` among other
options. Copy that file beside any deck that you run by hand before you
compare its figures with those of ``signoff``.

**Icarus could not run a second transient through d_cosim.** With the
controller compiled by Icarus (``simulation="ivlng"``), the second ``tran``
of a deck stopped with "This VVP simulation has already run and can not be
reused", and every search runs one transient a trial. The macro now loads the
controller compiled by Verilator, which starts again at each analysis.

**A code search on the converter stopped in its sixteenth trial.** The
first agreement runs at tt, with the controller built by ngspice's
``vlnggen``, spent over ten minutes of device evaluation in the sixteenth
trial of the delay code search, while the same trial alone took 22 s. Two
faults were found, and both were fixed before the next run, so which of them
stopped the search is not known. With both fixed, the search of the next
agreement run at tt ran through its 18 trials at about 30 s each.

- The ``vlnggen`` interface frees the Verilator context as soon as it has
  built the model and keeps one record of the outputs for all the analyses of
  a run, while ngspice builds the model again at each analysis.
  ``rtl/ostra_cal_cosim.cpp`` is now the project's own interface, which keeps
  one context and one output record for each model, and ``make cosim`` links
  it with the Verilator model.
- The controller netlist named its digital nets after the analog ones in
  lower case (``cal_clock`` beside ``CAL_CLOCK``). ngspice ignores case, so
  each pair was one net, and the controller's outputs read 0.9 V, half the
  supply. The digital nets are now named ``event_``. The same runs had taken
  18% more Newton iterations for a conversion at tt than without the
  controller, and now take about 3% more (the ``cost`` deck run by hand).

**One search trial ran for up to half an hour.** In every agreement run at
tt started by ``signoff`` after both fixes above, by hand and in the
clean-clone CI runs of commits 9af428c and 072dad9, the nineteenth trial of
the code search (code 33 at a residue of -1 LSB) took 10 to 30 minutes of CPU
time, and it ended with the same code as four runs of the same deck from the
shell, which took about 40 s for it, with and without ``signoff``'s
environment variables. Every trial before it gave the same times and codes
in all these runs. The cause was not found. A run that meets such a trial
takes longer but still ends, and each bench's ``minutes`` bounds it.

**The loaded code came too late for the first sampling edge.** d_cosim sets
its outputs to 0 and does not evaluate at the operating point, so a run that
started with LOAD high began at code 0 and switched to the loaded code a few
picoseconds later. VBN moves about 2.7 mV a code and needs about 40 ns to
settle to a tenth of a code, while the first sampling edge comes at 4 ns.
The macro repeats the controller's load multiplexer in kit cells at the
controller's outputs, so the operating point already holds the loaded code.

**ngspice lowered the truncation error tolerance.** With any XSPICE device
in the circuit, ngspice sets trtol to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), which costs about 37% more Newton iterations than the trtol of 2
that the benches are set for. ``signoff/ostra.toml`` sets ``xtrtol`` to 2 in
the simulator's start-up lines, and ``scripts/agreement.py`` sets it in its own
deck.

Comparator, flag latch, delay line and bias DAC
-----------------------------------------------

**The drawn comparator's offset hid its regeneration.** With the first
drawings of the three cells in the converter's configuration, ``delay_step``
at tt (run by hand) gave a
regeneration time constant of 11.4 ps at 85 C against 22.9 ps on the
schematic, and a delay step of 0.56 of it. The decision time of the extracted
comparator stayed near 0.75 ns from 1 uV to 100 uV, because its wiring gives
it an offset of about 0.8 mV (the clock couples 0.30 fF into FP and 0.18 fF
into FN), so the fit over 1 uV to 1 mV read a flat line. The bench now
bisects the comparator's threshold to 1 uV first and sweeps the input above
it. At ff that first drawing then gave 28.6 ps at -20 C and 29.6 ps at 85 C,
and a delay step of 0.250 of it at most (run by hand). The redrawn comparator
gives 22.7 ps and 21.0 ps, a delay step of 0.241 at most, and a threshold of
-40 and -257 uV (CI run of commit e9662da, extracted). An offset of this size
is under 0.03 LSB and is removed with the rest of the converter's offset.

**The bias enable switch starved the delay at ss.** A minimum NMOS with its
source near 0.7 V dropped 0.2 V at ss and -20 C and tripled the starved delay.
It was replaced by a 1 um low-threshold switch.

**The binary current sinks did not track the output diode.** Their own
resistor and diode, at another channel length, gave a share that varied from 2
to 4.5 times across corners. An array of equal units removed the spread.

**A plain Seitz mutex handed the grant over at reset.** When the winner's input
fell first, the other input won the latch and LATE glitched high. A hold term
keeps the winner until both inputs have fallen.

**The flag latch's filter drove the logic directly.** The losing node sagged
under 15 fF and READY came 300 ps late. A small filter with a two-inverter
buffer fixed it.

**RDY was slow to reset.** The precharge of the dynamic NOR fought the
pull-downs until the outputs had reset, taking 350 ps. A foot device on the
clock brought it to about 0.2 ns.

**The delay ran the wrong way with temperature.** The first delay line was an
inverter chain with a current-starved stage fed from VREF through a poly
resistor. From -20 to 85 C the base current rose, the delay fell by about 15%
while the comparator slowed by 2 to 3%, and the resistor moved the delay by
about 17% between corners. The window search ended at code 0 at ss and at
code 63 at ff and at tt, 85 C. The delay line is now a half-width replica of
the comparator's first stage, latch and clock inverter, forced by a fixed
width imbalance of its input pair, whose input gates sit on VBN. The bias
DAC sets VBN from a res_high_po divider on VREF, and binary sinks pull it
down by about 2.3 mV a code, so that a higher code gives a longer delay. The
search then ended between codes 32 and 48 at every corner and at both ends of
the temperature range (replica bench, see the review table). This departs
from the plan's inverter chain, and it changes the meaning of the end-current
rule. The current into the replica's input pair changes 3.6 to 5 times over
the code, while the delay, which the rule was meant to bound, changes 1.25 to
1.34 times.

**The delay code spanned only 1.25 to 1.34 times.** VBN ran from 0.933 V at
code 0 to 0.788 V at code 63, where the delay still rises slowly with VBN, so
the converter's search found codes 47, 40 and 48 at tt, ss and ff, and the
codes above 48 added only 5 to 7% of delay. A mismatch sample ended its search
at code 63. RBOTTOM is now 215 um long instead of 277 um, which puts code 0 at
0.912 V, and RBASE 270 um instead of 300 um, which gives a step of 2.30 mV at
-20 C and 2.62 mV at 85 C at tt. The delay now spans 1.40 to 1.77 times, the
calibrated code predicted from the delay and the decision time at 1 LSB lies
between 22 and 37 at every corner at -20 and 85 C, and the largest step is
0.26 of the regeneration time constant at ff and -20 C (``delay_step``,
schematic). With the old divider the same prediction gave 38.9 at -20 C and
47.3 at 85 C at tt, where the converter's search found 47 at 27 C, so the
converter may settle a few codes above the prediction.

**The extra-high poly resistor found a false operating point.** With
res_xhigh_po, VBN settled at -23.8 V with 0.28 A from VREF at tt and -20 C for
some codes, and CLKD never rose. The divider uses res_high_po.

**VBN rippled with each comparison.** A 7 um MIM on VBN let the replica's
kick move VBN by 8 mV, about three codes. A 14 um MIM keeps it to 2 to 3 mV
with settling still under 100 ns.

**The first comparator layout doubled the decision time.** It routed three
channels, one under each device row and one between them, joined by
feedthrough columns the full height of the cell. CLK to RDY at 1 LSB took
607 ps at tt, 813 ps at ss and 476 ps at ff against 321, 428 and 256 ps from
the schematic (``comparator_decision``, extracted layout). The same extracted
netlist without its wiring capacitors gave 302 ps at tt, so the wiring alone
cost 300 ps. LP and LN carried 14 fF each, 3.7 fF of it between them. The
layout now has one channel, each PMOS sits just above the highest track that
its column needs, gates leave on local interconnect on the supply side of
the device, the latch halves face each other, LP and LN run three tracks
apart, the clock inverter sits beside MTAILB, columns and tracks are drawn
at 0.17 and 0.14 um, and the tracks start 0.3 um from the gate contacts. The
decision then takes 441, 596 and 343 ps (``signoff run
signoff/comparator.toml``, extracted layout), with 5.6 fF on LN and 5.4 fF on
LP. Over five comparisons at ss this takes 840 ps of the 0.9 ns that the
conversion has left, so about 60 ps remain there for the flag latch's
layout.

**The latch nodes coupled through their columns.** With LP and LN three
tracks apart, 2.3 fF still joined them, because the ABBA halves put the drain
column of one node beside the gate strip of the other six times over 3.5 um.
Mirroring the middle halves so that columns of the same node stand together
brought it to 1.6 fF and the decision at ss from 631 to 619 ps.

**A precharge device over a NOR input broke the spacing rules.** MNORPRE was
moved over MNORN to shorten CLK, but MNORN has signals on both sides, so its
gate contact sits in its middle column, and the NOR column coming down from
MNORPRE passed within 0.14 um of it. MNORPRE now stands over MNORFOOT,
mirrored so that its NOR column ends above the FOOT column of MNORFOOT.

**The drawn comparator lagged the delay line that tracks it.** The channel
layout of the notes above took 441, 596 and 343 ps at tt, ss and ff, 1.37 to
1.39 times its schematic, while the redrawn delay line, its replica, took 1.2
to 1.3 times its own, so the converter needed a higher delay code to keep the
window. Each transistor still had a column of its own and every net a metal2
track in the channel, which left 5.4 fF of wiring on LP and 5.6 fF on LN. The
comparator is now drawn like the delay line, as strips of fingers at a
0.48 um pitch that share their diffusion, with the gate contacts in lanes of
local interconnect. The first stage is one strip with the input pair ABBA in
halves of two 0.5 um fingers, so that FN and FP each have two contacts
shared by two fingers, and the precharge devices stand over it with their
drains over the FN and FP columns. The NMOS latch pair stands ABBA with the
reset devices beside it and in its middle, and the PMOS latch pair,
AABBBBAA, shares its TAILB contacts with the tail switch. LN joins its gates
in the upper gap lane, LP in the first lane over the PMOS row, FN and FP run
under the NMOS row, and the keeper shares its drain with the NOR precharge
device and its supply with the RDY inverter. The decision now takes 399, 566
and 307 ps (``signoff run signoff/comparator.toml``, extracted layout), 1.24,
1.32 and 1.20 times the 321, 428 and 256 ps of the schematic, with 3.1 fF of
wiring on LP and on LN, in a cell of 25.5 by 7.5 um. Without its wiring
capacitors, the extracted netlist of the first strip layout took 293 ps at
tt (``comparator_decision`` run by hand).

**The drawn comparator stays 1.32 times slower than its schematic at ss
(open).** With the wiring capacitors of some nets taken out of the extracted
netlist at ss (the deck of ``signoff sim signoff/comparator.toml
comparator_decision --corner ss``, run by hand), the decision fell by 41 ps
without those of LP and LN (6.2 fF), by 32 ps without those of CLK
(6.2 fF), by 17 ps without FN and FP, and by 15 and 17 ps without XP or XN
alone. About 2.3 fF of CLK is the metal2 track that carries CLK across the
cell to the NOR (extraction of a copy without it), and moving it to metal3
saved only 0.2 fF. These nets are the ones to shorten next, for example by
drawing the skew and output inverters in one strip.

**FN and FP side by side in the gap coupled 1 fF.** The first strip layout
ran FN and FP to the reset gates in two adjacent lanes in the gap between the
rows, and LP and LN in two adjacent lanes over the PMOS row. That put
1.04 fF between FN and FP and 1.22 fF between LP and LN, and the decision
took 432 ps at tt and 596 ps at ss, 16 ps longer for one sign than for the
other at tt (``signoff sim signoff/comparator.toml comparator_decision``,
extracted layout). FN and FP now run under the NMOS row with the VSS lane of
the dummies between them, and LN takes the gap, away from LP. The coupling
fell to 0.27 and 0.69 fF and the decision to 409 ps at tt and 578 ps at ss.

**A gate contact beside a taller finger broke the contact spacing.** With the
tail switch as four fingers of 1.25 um, the gate contact of the next latch
finger, 0.5 um tall, came within 0.165 um of the taller diffusion, under the
0.19 um of licon.14 in Magic's full rules. The tail switch is now five
fingers of 1 um. In the same way the contacts of the 1 um dummies of the
first stage came within 0.01 um of the FN lane (li.3). The dummies are now
0.5 um, so that only the tail switch's diffusion, which has no contact
there, reaches over the lane.

**Equal wiring still left a threshold of 2 mV.** With 0.15 fF more wiring on
FN than on FP, the drawn comparator's threshold lay at +1.95 mV at ff, and
0.23 fF added to FP moved it to -2.38 mV (a deck that bisects the input of
``comparator_decision`` to 2 uV with the clock of ``delay_step``, run by
hand on the extracted layout). The threshold thus moves by about 19 mV for
each femtofarad between the two nodes. FP's lane now runs on past its last
gate until the two nodes carry the same capacitance. The threshold is then
-3, +190 and -269 uV at tt, ss and ff in that deck, against -3, -528 and
+860 uV for the channel layout.
``delay_step`` with the three drawn cells at ff puts the threshold at -40 uV
at -20 C and -257 uV at 85 C, with a regeneration time constant of 22.7 and
21.0 ps, a delay step of 0.241 of it at most, and a predicted delay code of
34.4 and 33.6 (``signoff sim signoff/ostra.toml delay_step --corner ff
--samples 0``). The same bench predicts codes 29.5 and 34.9 at tt, and 36.0
at ss and 85 C. At ss and -20 C it measures no delay above code 57, whose
delay runs past the end of its transient, and the delays that it prints
cross the decision time of 536 ps between codes 27 and 28.

**Two fingers of 0.42 um slowed the clock inverter.** With MCLKN split into
two fingers of 0.42 um, the schematic took 4 ps longer at tt
(``comparator_decision`` with the split devices, run by hand), so MCLKN stays
one finger of 0.84 um. Split as drawn, with MCLKN in two fingers, all the
devices together took 10 ps longer on the schematic, where each finger has
contacts of its own, while the drawn strips share them.

**The drawn flag latch resolved a 20 ps lead in twice the time.** In the
first layout every transistor had a column of its own, all tracks ran in a
channel between the PMOS and NMOS rows, and READY_B and LATE_B ran on
adjacent tracks, coupled by 5.9 fF. The grant to READY took 609 ps at tt
against 240 ps on the schematic (``flag_latch_grant``, extracted). Each PMOS
now stands over the NMOS that shares its gate, which halves the width, the
two nodes lie a track apart, and a gate line runs beside a supply strip or a
strip of its own net, because a drain line beside its own gate line doubles
their coupling. The tracks run over the rows as well as between them, so
that the rows stand 0.8 um apart and a PMOS to NMOS line stays short, and
the metal2 tracks are 0.14 um wide away from their vias. The wiring on each
arbiter node fell from 13.9 to 6.5 fF.

**The CLKD track slowed the grant to RDY alone.** Beside READY_B, CLKD
coupled 1.4 fF into READY_B and 0.96 fF into LATE_B, while RDY coupled 0.2
and 0.4 fF, so the later input pushed back on the node that was falling. RDY
and CLKD now run low, away from both nodes. The grant takes 378 ps at tt,
498 ps at ss and 309 ps at ff (``flag_latch_grant``, extracted), and 376 ps
at tt with CLKD leading RDY by 20 ps, so the two halves stay within 2 ps of
each other. With a lead of 200 ps the grant takes 321 ps against 218 ps on
the schematic at tt, so every comparison cycle of the converter grows by
about 0.1 ns once the flag latch is put back extracted.

**The drawn delay line was slower than its schematic.** At code 32 the first
drawn delay line took 441 ps at tt, 639 ps at ss and 349 ps at ff, against
304, 427 and 246 ps on the schematic (``delay_line_delay``, extracted
layout), and an earlier version with all tracks in a channel between the
rows had taken 801 ps at tt. Every transistor had a column of its own at a
1.36 um pitch and
every net a metal2 track, which put 1.5 to 4.3 fF of wiring on FA, FB, LA, LB
and the output inverter nodes, about as much as their transistors. The
delay line is now drawn as strips of fingers at a 0.48 um pitch that share
their diffusion, with the gate contacts in lanes of local interconnect on
the rail side of each row or in the gap between the rows. FA and FB lie at
the outer ends of the input pair under their precharge devices and reach the
reset transistors beside them through the gap, so that neither runs beside
the other or beside VBN. The latch pairs stand BAAB between dummies with LA
in the middle, LB reaches the latch gates through the gap, LA comes from
MRESETA on metal2, and each output inverter takes its input on its own side.
The delay at code 32 is now 375 ps at tt, 546 ps at ss and 292 ps at ff
(``signoff run signoff/delay_line.toml``, extracted layout), with 0.79 fF of
wiring on FA, 2.46 fF on LA and 0.45 fF between LA and LB. At ss the same
deck gives 499 ps with the wiring of FA taken out of the extracted netlist,
501 ps without that of LA and 406 ps without any wiring, so FA, at about
60 ps a femtofarad, and LA remain the nodes to watch.

**Parallel gate lanes coupled the delay line's nodes.** The first strip
layout ran every gate connection in rail-side lanes 0.17 um apart. LA ran
beside LB for about 5 um, and FA beside FB and VBN, which put 1.2 fF between
LA and LB and 0.44 fF between FA and FB. Together with the split MINA of the
next note, the extracted delay at ss was 769 ps. FA, FB and LB now use the
gap or a lane of their own, as described above.

**Splitting MINA slowed the delay line.** For a common centroid, MINA was
drawn as two fingers of 0.5 um on either side of MINB. The extracted delay
at ss fell from 769 to 689 ps when the two fingers of the same netlist were
replaced by one device of 1 um, and on the schematic two 0.5 um devices take
475 ps at ss against 427 ps for one of 1 um (``delay_line_delay``). The kit's
model makes the narrow fingers slower near threshold, where the starved
input pair works, so the split changes the circuit. MINA is one finger
beside MINB on a shared TAIL, between dummies. MINB at 0.42 um cannot be
split, so the input pair is not interdigitated. The latch pairs are, and the
NMOS latch devices are 0.84 um as two fingers of 0.42 um instead of 0.75 um,
which cannot be split under the kit's 0.42 um minimum. The schematic then
takes 304, 427 and 247 ps at tt, ss and ff, as before within 1 ps.

Sampling switch, CDAC and reference decoupling
----------------------------------------------

**Tracking was too slow.** A full-scale step took 3.37 ns to settle and the 16
LSB step had not settled within 1 ns, because the VREF-supplied PMOS drivers
had only 1 V of gate drive. Larger drivers fixed both.

**Smaller NMOS drivers made the 16 LSB step worse.** Shrunk to balance the
edges, they turned on late behind the slow rising edge of the logic, and the
step settled in 527 ps with a 114 mV common-mode dip. The NMOS of bit 16 went
back to W = 3.

**Dummy switches on the top plate were removed.** Half-size dummies cut the
held-value error to 0.13%, but they added about 25 fF of voltage-dependent
capacitance after sampling and pulled the 16 LSB step down to 15.34 LSB.

**The reference decoupling was too small.** The first cut gave about 5 pF
because the area was wrong. The MOS part was enlarged to reach 21.8 pF.

**The sampling switch's charge injection gave a gain error.** The
signal-dependent channel charge of the transmission gate made the held value
2.6% larger than the input at tt (1.65% at ss and 3.65% at ff), about 0.8 LSB
at full scale at tt, in the ``cdac_steps`` bench. The channel charge of the
PMOS and the NMOS both raise the gain, and the PMOS, at L = 0.35, has about
four fifths of the gate area. The bit capacitors now carry a gain trim of 2.1%
of their units, taken from the termination, and the PMOS is 10 um wide instead
of 12 um. The last transition then lies 0.02 LSB above its place at tt
(``gain_code_error_lsb`` of ``cdac_steps``, schematic). The bench takes the
gain from samples at plus and minus 30 LSB, because the injection compresses
near full scale, so a line through plus and minus 24 LSB put the last
transition 0.01 to 0.05 LSB too low.

**The smallest bits could not take a trim capacitor of their own.** 2.1% of
one unit is 0.4 fF, and the smallest MIM the kit draws, 1 um square, gives 2.6
fF. Bit 16 carries a 1.145 um MIM on each half, bit 8 one on its high half,
and a 1 um MIM on the high half of bit 4 trims bits 4 and 2 together. Only the
sum of the two halves of a bit sets its step, because the P side switches one
half and the N side the other, so the uneven halves move the common mode by
about 2 mV and leave the steps alone.

**The gain spread between corners stays at 0.70 LSB (open).** After the trim
the last transition lies 0.35 LSB above its place at ss and 0.35 LSB below it
at ff (``cdac_steps``, schematic), against plus and minus 0.22 LSB. Two causes
add. The MIM follows the cap corner while the switch and the comparator load
do not, so at ss the steps are 0.4% larger and the injected charge is spread
over 18% more capacitance. With tt transistors and only the cap corner
changed, the last transition moved by +0.20 LSB at cap high and -0.25 LSB at
cap low. At ss the PMOS is also off over the lower part of the range and the
NMOS over the upper part, so less channel charge follows the input than at ff.
With nominal caps and only the transistor corner, supply and temperature
changed, it moved by +0.13 LSB at ss and -0.10 LSB at ff (``cdac_steps`` with
the cap and transistor corners split, schematic). Narrowing the switch did not
close it. Before the trim the spread was 0.75 LSB with the PMOS at 12 um, 0.68
LSB at 10 um and 0.61 LSB at 8 um, where full-scale tracking at ss grew from
2.7 to 3.7 ns. A standard threshold PMOS at L = 0.15 left 2 to 4 LSB of the
previous sample on the top plates at ss. The cap corner part stays with any
MOS switch, so the limit needs a smaller top-plate parasitic or a switch whose
charge does not follow the input, such as a bootstrapped NMOS.

SAR logic
---------

**The end of conversion raced CLKC.** Stopping CLKC with T5 and clocking the
output register 0.5 ns after T5 left a margin of about 0.15 ns against NEXT. A
latch LAST, set by T4, GRANT and the delayed grant, now blocks CLKC and starts
the output clock, and T5 is gone. The GRANT term is needed because the delayed
grant of comparison 4 fell only 32 ps before T4 rose, which could set LAST
early and skip comparison 5.

**The incrementer rippled past the output clock.** With the output clock moved
earlier, the half-adder chain took 0.7 ns after SP and the register captured
16 for 32 at an input of 0.4 LSB. The upper four bits now use a carry select,
and the code settles 0.28 ns after SP.

**The output register missed its setup time at ss.** At ss and -20 C the
sign latch of comparison 5 set 0.75 ns after READY, the carry select settled
0.6 ns later, and the output clock came only 0.4 ns after LAST, so the register
caught a half-switched code (28 for 16, ``code_error`` at ss). The delay cell
that followed the output clock to the end of conversion now sits before it,
which gives the code its setup time without lengthening the conversion. The
register's hold is kept by the path from END through the conversion register
and the latch resets, about 1 ns.

**TRACK and TRACK_B were skewed by 88 ps.** An inv_2 against a buf_2 gave the
skew, and an inv_1 for TRACK brings it to 57 ps.

**The conversion is slower than its budget.** With a stand-in comparator the
SAR logic's own bench gives 11.2 to 11.8 ns from CLK falling to DONE against
the plan's 7.5 ns at tt, and a comparison cycle of 2.0 ns against 1.4 ns. About
1.46 ns of each cycle is logic, the largest part being the path from READY to
the completion signal through the decision latch (0.62 ns). This is still
inside the 25 ns row, and it is left for the next release.

The notes above belong to the first release's SAR logic of kit standard cells.
The notes below belong to the custom transistor logic that replaced it.

**Charge sharing set the decision latch of a later bit.** In the first cut the
select device of each bit sat at the bottom of its above and below stacks,
with READY on top. When READY and OUTN rose in comparison 1, the below latch of
bit 4 shared its charge with the discharged select node of its own stack and
fell below the trip point of its DAC driver, and its keeper, which that driver
gates, let go. Comparisons 3 and 4 were skipped (``sar_sequence`` at tt,
schematic). The select device now sits on top of each stack, next to the
latch node, so that a stack that is not selected never reaches the node.

**A select node held high pulled a set latch back up.** A second cut drove the
bottom of each bit's stacks from a NAND gate, low when selected and high
otherwise. A latch set in an earlier comparison was recharged through its
READY and OUTP devices in the next one and let go (six bits with both
controls equal, ``sar_sequence`` at tt). Putting the select device on top fixed this
too.

**A late OUTP set the above latch through a shared READY foot.** With every
stack on one READY device, OUTP rising during the hold of a flagged comparison
shared the above latch's node with the large, floating foot node and set it
next to the default decision (both controls of bit 8 active at x = 16.3 LSB,
``sar_sequence`` at tt). Each stack now has its own READY device, above its
OUTP or OUTN device, so that an OUTP without READY never reaches the node.

**LAST was set at the end of comparison 4.** LAST was set by token 4 and the
completion signal. After a flagged comparison 4, the token latch set while the
completion node was still low, and comparison 5 was skipped (47 for 35 at
x = 3.6 LSB, ``sar_sequence`` at tt). The stack of LAST now sits on the
completion foot, so that only the grant of comparison 5 sets it.

**The output latches could not load a one.** Each output bit is a latch with a
weak keeper, loaded through the adder's pass gate and its own. The keeper's
NMOS held the node at 1.1 V against the two pass gates, so a bit that fell
from one to zero stayed at one (48 for 16 at x = -15.6 LSB, ``sar_sequence``
at tt). Keepers of 3 and 8 um length did not help, because their gate
capacitance slowed DOUT and coupled into the node. The keepers are now
supplied from the output clock, the NMOS from ORCLK and the PMOS from
ORCLK_B, so that they let go while the latch loads and hold once it closes.

**A held reset drew 63 uA.** An intermediate cut cleared the output latches
by holding the output clock high while RST_N was low, so that they loaded the
cleared code. The keepers, supplied from the output clock, then fought the
pass gates for as long as the reset lasted, and the ``powerdown`` bench, which
holds RST_N low, read 63.45 uA at tt. Each output latch now has its own reset
device, and the bench reads 0.023 uA at tt (schematic).

**PD_BIAS rose before DONE.** A NOR of PD_B and CONV switched as fast as the
DONE inverter and won by a few picoseconds (``pd_bias_early`` = 1). The NOR
now reads ARMED, which follows DONE.

**The completion waited for the DAC controls.** The completion branches read
PH16 and NH16, which carry 40 fF in the bench and about 80 fF in the core, and
READY to CLKC falling took 0.56 ns. Bits 16 and 8 now drive their completion
branch from a NAND of their two latch nodes, and the completion node no longer
drives the CLKC gate. The mean comparison cycle fell from 1.59 to 1.31 ns at tt, of which
0.93 ns is logic against the 0.7 ns aimed for (``sar_sequence`` at tt,
schematic). A clear comparison takes about 1.15 ns, and 17 of the bench's 104
comparisons 1 to 4 are flagged and add the hold. The rest of the logic time is spent in
the precharge of the completion node, which also charges the shared foot
until the token latch sets, and in the slow edge of READY under the eight
READY devices.

**The custom logic leaked 2.5 uA in power-down.** In the first run of the
whole circuit with the custom SAR logic, ``powerdown`` read 3.54 uA at ff and
85 C against 2 uA. A copy of the deck with a 0 V source in each block's
supply gave 2.53 uA in the SAR logic, 0.41 uA in the comparator, 0.36 uA in
the flag latch and 0.22 uA in the delay line, and the same 3.50 uA with RST_N
held low, so the state of the logic did not matter. The logic's
standard-threshold PMOS leaked it, where the kit's cells use high-threshold
PMOS. With every PMOS of the logic high-threshold, the same copy gave
0.011 uA in the logic and 1.02 uA in all. The first release's figure of
1.02 uA came from a fixture that held RST_N low during the whole run. The
slower pull-ups lengthen the logic time in ``sar_sequence`` at tt from 0.93
to 1.10 ns and the conversion from CLK to DONE from 8.1 to 9.2 ns.

Crossed corners
---------------

Each block's shortest bench was run once outside CI, from the schematic, at
crossings of the specification's ranges that the three locked corners leave
out: ss at 85 C, ff at -20 C, ff at 1.7 V, ss at 1.9 V, resistors and
capacitors at their high corner against ff transistors, and at their low
corner against ss transistors. The runs used a scratch configuration with
these six corners and ``signoff sim``. The ``delay_step`` bench carries its
row's two temperatures, so it ran at -20 and 85 C at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Bench
     - Blocks
     - Result at the crossings
   * - ``cdac_steps``
     - Sampling switch, CDAC, reference decoupling
     - Every figure measured. The full-scale code error from gain stays
       within -0.36 and +0.35 LSB, the spread of the locked corners, and
       full-scale tracking takes at most 3.51 ns (ss at 85 C).
   * - ``delay_step``
     - Comparator, delay line, bias DAC, flag latch
     - The row holds, with 0.388 at most (ss at 1.9 V and -20 C). The
       predicted calibrated code leaves the planned codes 16 to 48: 52.4 and
       48.7 at ff with 1.7 V (-20 and 85 C), and 7.1 at ss with 1.9 V and
       -20 C. At ff with 1.7 V and -20 C the delay falls at 6 code steps.
   * - ``sar_sequence``
     - SAR logic, with high-threshold PMOS
     - Every code exact and every check clean at all six crossings. The
       logic time runs from 1.04 to 1.48 ns and the conversion from 8.6 to
       11.9 ns.

**The delay code leaves its range when the supply crosses the process.**
The delay line's bias comes from VREF through a poly divider, while the
comparator's decision time follows VDD. At ff with 1.7 V the comparator is
slower than the delay line expects and the calibrated code rises to 52, and
at ss with 1.9 V it falls to 7. Mismatch can then drive a search or the
calibration loop to an end of the code. A bias that follows VDD, or a wider
code span, is needed, and the case stands in ``signoff/pending``.

**Codes were 2 LSB off after reset at ss with 1.9 V.** With the delay bias
from VREF alone and the reset code at 44, the ``reset_code`` bench (whole
macro on transistors, LOAD and CAL_EN low, so that the controller holds the
code that RST_N sets) read +26.25 LSB as 56 and -30.125 and -26.125 LSB as 3
and 7 at ss with 1.9 V and -20 C, 2 LSB off, while ff with 1.7 V and -20 C
stayed within 1 LSB. The comparator speeds up with VDD faster than the
delay line, so the calibrated code at ss with 1.9 V lies near 25 on the
model and the window at code 44 was about 0.04 LSB. A narrow window puts
the last bit on s alone, and the sampling gain error near full scale (-0.8%
at ss, +1.6% at ff on the model, 0.24 and 0.49 LSB at 30 LSB) then moves a
residue across a threshold of comparison 5. Codes stay within 1 LSB only
while the window at the reset code lies between that error and 2 LSB less
it, at every crossing of process, supply and temperature. The model bench's
parameters at the twelve crossings of tt, ss and ff with 1.7 and 1.9 V and
-20 and 85 C showed that the old divider missed at four of the eleven whose
race could be extracted, among them ss at 1.7 V and -20 C (0.12 LSB) and ff
at 1.9 V and 85 C (0.30 LSB).

The first repair added a leg from VDD to VBN (RSUPPLY, 250 um, switched off
in power-down by MSUPPLY), lengthened RTOP to 36 um and RBASE to 340 um,
shortened RBOTTOM to 180 um and moved the reset code to 42. ``reset_code``
then gave 1 LSB at ss with 1.9 V but 2 LSB at ss with 1.7 V and -20 C
(-30.125 LSB read 3) and at ff with 1.7 V and -20 C (-27.875 LSB read 2), so
the supply leg alone moved the failure. The spread between ss and ff at 1.7
V was the larger part. The second repair, which is the circuit now, takes the sink mirror (MDIODE and
MSINK0 to MSINK5) from standard-threshold devices, whose current falls at ss
and rises at ff and so lifts VBN at ss and lowers it at ff, with RTOP at 28
um, RBOTTOM at 250 um, RBASE at 170 um and the reset code at 46. In
``reset_code`` every input came within 1 LSB at ss with 1.7 and 1.9 V at -20
C, and at ff with 1.7 and 1.9 V at -20 and 85 C. A search over about 150
variants of the divider, the supply leg and the mirror, scored by the
model's windows, found none that keeps the window within those bounds at all
twelve crossings. The model still predicts a window of 2.5 LSB at code 46 at
ff with 1.7 V and -20 C, where the model's loop settles at code 55 and
``delay_step`` predicts code 52. On transistors the ``reset_code`` fixture
at that crossing and code flagged no last comparison at residues of 1.25 to
1.9 LSB about the threshold at +6 LSB but one at -1.5 LSB, so the
converter's window there lies below 1.25 LSB. The model's error stands in
``signoff/pending``. The calibrated codes moved
up, to about 35 to 40 at ss, 40 to 45 at tt and 41 to 48 at ff with 1.9 V on
the model, and the code step grew by about 40%. The model's race, which
finds the flag latch's offset at one code, moved from code 32 to code 44,
because at ff with 1.7 V the window at code 32 exceeded the race's 3 LSB.
With VBN at 0.99 V at code 0, close to VREF, the delay at ff and -20 C falls
by 0.8 ps from code 0 to code 8 before it rises (8 falling steps in
``delay_step`` in the CI run of commit 80ac066). The loop passes through
those codes only from code 0, where the window is several LSB wide, and the
model sweeps from code 0 at that corner settled.

Datasheet
---------

**Older code error records lack the window edges.** The ``code_error``
bench of the CI run of commit aacf7aa wrote no window-edge trials, which
``scripts/code_error_report.py`` requires, so the plot script would have
refused that run. The record parser is now split from the report's
completeness checks, and the plots require only the conversion records and
the transition to code 32, which gives the offset.

Calibration controller
----------------------

**Windows of one length could not both settle fast and hold the code.**
With windows of 64 conversions the code settled within about 2,400
conversions from reset, but then wandered over five to eight codes and stayed
within one code of its median for only 77 to 93% of conversions, in model
bench runs of 16,000 conversions of a sine on the model with its generated
parameters. At ss one code step near the settled code moves a window's
balance (twice the weighted flags less the counted conversions) by about 3,
against a spread of about 7 from window to window, because the race's timing
noise is a quarter of the regeneration time constant. Windows of 512 would
take about 24,000 conversions to walk from code 63 to 16. The controller now
counts windows of 64 until the step has turned three times and windows of
512 after that, which held the code to three to five codes and 96 to 100% in
the same runs. A single turn was not enough. At ss the window stays between
1.2 and 1.4 LSB from code 0 up to about 20, where the balance is only +12 to
+22 with a spread of 8 to 12, so a window that steps down comes early. From
code 0 such a turn, followed by windows of 256, delayed convergence to 4,200
conversions.

**The controller's inputs had about 1 ns.** The controller is clocked by
DONE delayed past the SAR logic's output register, 1 ns in the model bench,
and DOUT and FLAG change at DONE. The first controller fed them straight
into the window's adder, its count of coarse values and the step decision,
which the constraints left about 1 ns at the slow corner. The inputs now go
straight into registers, with CAL_EN and LOAD beside them, and are counted
on the next clock. In the flow run of commit 4ab75a1 the worst input path
has 0.44 ns of slack at the slow corner.

**The delay code missed its output budget at the slow corner.** The first
flow run gave -0.093 ns of setup slack at the slow corner on DELAY_CODE[4].
The 3 ns allowed from the clock to the next sampling edge held 0.94 ns of
clock tree and 1.36 ns from clock to output of the set flip-flops that give
the code its reset value of 63. The code is now kept inverted in reset
flip-flops, which take about 0.86 ns. The dither leaves a reset flip-flop
too. In the flow run of commit 4ab75a1 the worst output path, DELAY_CODE[5],
has 0.257 ns of slack at the slow corner.

**Dither moved codes by 2 LSB while the loop converged.** In the first
convergence runs of the logic bench, with dither on, 10 to 16 of 6,000
codes on the model with its first hand-written parameters were 2 LSB from
the ideal code of their input. At code 63 the window is far below 1 LSB, so
the flag never fires and the last bit is up to 1 LSB off, and the dither's
quarter LSB moves a code across one more threshold. The code error check now runs with dither off, as the transistor
code error benches do.

**Codes are 2 LSB off after reset on the generated parameters.** With
dither off, 5 of 6,000 codes at ss and 31 at ff are still 2 LSB from the
ideal code of their input. At ff all 31 come while the code walks from 63
to 51 in the first 820 conversions, and at ss four come at codes 63 to 61
and one at the settled code 25. From code 63 to 51 the window is below 0.2
LSB, so the flag seldom fires and the last bit is up to 1 LSB off, and the
sampling gain of the generated parameters (0.995 at ss, 1.015 at ff) moves
inputs near full scale by a further 0.1 to 0.35 LSB across a threshold. The
longest delay at reset keeps the window below 1 LSB, as intended, but leaves
no room for gain error. In the same bench with the reset code changed to 44,
no code at ff and one at ss was 2 LSB off, the one at ss at the settled code,
where the race's timing noise widens the window. The reset code was then set
to 44, and later to 46 with the bias DAC's supply leg (see Crossed corners),
and the logic bench counts no code 2 LSB off with the parameters of commit
834d77a.

Real-number model
-----------------

The ``model`` bench simulates the comparator, delay line, bias DAC and flag
latch in one deck wired as in the core, and the sampling switch, the CDAC and
the comparator's noise in two more, then runs ``ostra_adc_model`` with the
controller. Its figures below come from ``signoff sim signoff/ostra.toml
model`` at the corner and temperature named, with the comparator, flag latch
and delay line extracted from their layouts.

**The window at code 32 came out above 3 LSB.** The first race deck clocked
the comparator and the delay line through two kit buffers, and the
comparator's larger clock load delayed its own edge against the delay line's.
RDY then came after CLKD even at a residue of 3 LSB. The deck now drives one
CLKC net with the core's wire loads, as the core does, and the window at code
32 is 1.13 LSB at tt and 27 C.

**The delay depended on the race.** Delays timed in the same transients as
the decisions, at residues of 0.25 to 2 LSB, saw the flag latch flip either
way as CLKD rose, and the latch's load moved CLKD by a few picoseconds. The
decisions are now timed at code 63, where RDY always comes first, and the
delays at a residue of 4 LSB, where RDY also comes first at every code.

**The noise estimate grew fivefold at ss and -20 C.** The first estimate took
the comparator's input-referred density with the clock held at half the
supply. At ss and -20 C the tail device barely conducts there, the precharge
devices' noise dominates a small gain, and the estimate gave 10.1 mV at the
input against 1.9 mV at tt, a window noise of 0.63 tau_reg and an SNDR of
29.3 dB. The clock is now stepped from 0.6 to 1.1 V, the input is trimmed to
balance the first stage at each level, and the lowest density is kept, where
the input pair dominates. That gives 2.3 mV at ss and -20 C and a window noise
of 7.6 ps (0.15 tau_reg). The delay line has no balanced operating point,
because its input pair is unequal by design and mismatch sets its DC outputs,
so its part is scaled from the comparator's by the square root of their pair
widths.

**Each step of a block deck reparsed the kit.** ``alterparam`` and ``reset``
parse the whole netlist with the kit's models again, and 165 operating points
of the comparator alone took 54 s. The decks now change their sources with
``alter``, which keeps the parsed circuit, and a loop of 231 points takes 4 s.

**A list of signed residues came out as zeros.** ``compose v values 0.25
-0.25`` reads the minus as a subtraction, so the negative residues vanished
and every decision was timed at the threshold. The decks give the signs as a
list of their own.

**A deck gave another delay outside signoff.** The same race deck gave 845 ps
at code 63 at ss and -20 C when run by plain ``ngspice -b`` and 868 ps under
``signoff sim``, whose ``.spiceinit`` sets ``ngbehavior=hsa``. Runs of the
decks by hand use signoff's ``.spiceinit`` through ``SPICE_USERINIT_DIR``.

**Seven runs started at once.** ``signoff sim ... model --corner tt`` starts
both temperatures and all five mismatch samples together, 14 ngspice
processes. Run one temperature at a time with ``--samples 0 --at temp=-20``.

**The flag rate over all conversions fell below its lower limit.** The
model bench first took the rate of flagged last decisions over every
conversion of the -1 dBFS tone. With the controller's final windows it read
38.7% at tt and -20 C (``signoff sim`` of ``model`` at that corner). The
tone's peaks of 28.5 LSB sit on the 28 LSB threshold of comparison 4, so the
conversions of the outer codes nearly always carry an early flag, whose
default "below" moves the last residue beyond 2 LSB, and almost never flag
their last decision. The controller leaves those conversions out of its count
by design. The bench then took the rate over the conversions whose output
code the controller counts, 44.4% in the same run. In the clean-clone CI run
of commit 9af428c the planted swapped flag latch then gave no such
conversion at all, so the bench stopped with an error instead of a rate, and
an error is not a catch. The bench now selects the conversions by their
input, those whose ideal code lies in codes 4 to 59, which the controller
counts, and prints the rate over all conversions as ``flag_rate_all_pct``,
which no row judges. The rate stays below 50% because a conversion flagged on
comparisons 1 to 4 rarely flags its last decision, while the controller
counts a flagged last decision twice when FLAG_EARLY is set.

**A mismatch sample rests at code 0 when started there.** In mismatch sample
5 at tt the delay falls from 416 ps at code 0 to 412 ps at code 18 and only
then rises, so the lowest codes give a narrower window than code 18. From code
0 the window is 0.97 LSB, fewer than half of the last decisions are flagged,
and the loop steps down and stays at codes 0 to 6, while from code 63 it
settles at codes 22 to 30. The rows still hold there (40.1% and 34.2 dB). The
delay line's range needs a monotonic low end under mismatch, or the loop a
start from code 63 only, which RST_N gives.
