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
were crossed in 20 ps steps. The benches now use a 200 ps print step, which
gave 462 time points and 83 s for the same run. The remaining cost comes from
the kit's transistor model, whose body resistance network (rbodymod = 1) and
source and drain resistances give each device about five internal nodes.

**Results of the control block vanished.** A vector that ngspice's control
language creates after an analysis belongs to that analysis and is out of
scope after the next one, so the bisections lost their brackets. Every vector
that must outlive an analysis is now declared in a control block above the
first analysis.

**A comparison in the control language wrote a file.** ``let code = (a > b)``
redirects output to a file named ``b)`` in ngspice. The benches use ``gt``,
``lt``, ``ge`` and ``eq`` in expressions.

**The delay code search depended on the time step.** With a 100 ps largest
step the replica was flagged at -1 LSB and resolved at +1 LSB for every code,
and with 10 ps the other way round at code 32. The race between RDY and the
delayed clock is decided within a few picoseconds, so the search runs with a
20 ps largest step.
