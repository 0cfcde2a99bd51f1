Design failures
===============

Each failure met while building the macro, with its cause and the fix. Runs are ``signoff sim``
runs of the named bench on the schematic.

Standby current of milliamperes
-------------------------------

The first standby run at ff_hot gave 14.5 mA for the array. Every 6T cell is symmetric, so the
operating point put both storage nodes at about 0.85 V, where each cell draws about 57 uA of
crowbar current, and nothing in a standby transient ever pushes a cell off that point. The bench
now starts every cell from a checkerboard with ``.ic``, as a written array would be. The replica
bench met the same thing after its supply ramp (the word it reads sat at 0.79 V) and seeds its
cells the same way. The macro bench needs no such start because it writes every word before it
reads one.

Macro bench timed out at 40 minutes
-----------------------------------

The first macro run at tt had not finished after 40 minutes of CPU time. Two causes were found on
short pieces of the same deck. The deck limited the step to 50 ps, so the 3.47 us pattern took
about 70 000 time points at about 20 ms of device evaluation each. And a ``run`` inside the
``.control`` block is followed, in batch mode, by a second run of the same ``.tran``, so the whole
transient was simulated twice. The step limit is now 1 ns (every PWL corner is a breakpoint, so
the 100 ps edges are still resolved), the control block ends with ``quit``, and the KLU solver is
selected, which halved the time of a 400 ns piece (70 s against 140 s).

Supply current measure failed with saved vectors
------------------------------------------------

``.meas ... avg par('-(i(vvdd)+i(vvdda))*1e6')`` fails once the deck restricts what is kept with
``.save``, because ngspice evaluates ``par()`` through an internal source whose vector is not
saved. The two supply currents are now averaged separately and summed in a ``param`` measure.

Write drivers on before precharge was off
-----------------------------------------

In the first full macro run at tt, ``wr_en`` rose 80 ps after ``pre_n``, both decoded from CLK
through two gates, while the wordline followed 280 ps later. The precharge PMOS were still partly
on when the write drivers began to pull, and the margin would shrink with any skew the flow adds.
``wr_en`` is now gated by the buffered ``pre_n`` itself (``write_gate`` in ``ocarina_ctrl``), which
raised the lead margin at tt from 80 ps to 272 ps.

Detector chain slower than the replica
--------------------------------------

The replica was first built with m = 6 bitlines on RBL, the least that ``ocarina.sizing`` found for
t_rep to be at least t_det at ss_cold. Its t_det came from the inverter delay tables (209 ps at
ss_cold). The replica and macro benches measured 492 ps from RBL at 50% to SAE at 50% with t_rep at
201 ps, because the detector input is the slow RBL ramp rather than a table edge. The inverter chain
set the sense timing, which is what the replica is there to avoid. RBL now carries m = 16
bitlines. The replica bench at ss_cold then gave t_rep = 496 ps and t_det = 676 ps at the default
code (against 198 ps and 497 ps with m = 6), because the slower RBL ramp also slows the detector.
The replica now sets most of the timing, but t_rep is still short of t_det. A detector with its
trip point nearer the supply, so that it answers early on the RBL ramp, is the next step, and the
case stays open.

Macro bench over its CPU budget
-------------------------------

Measured again with ``/usr/bin/time -v`` around ``signoff sim``, the macro bench took 603 to
730 s of CPU time a corner (sf_cold the slowest) against the budget of 600 s, and 2.58 GiB. The
rusage of a 1.2 us piece showed where the time goes: 77 % in device evaluation, about five
Newton iterations a time point, and 40 % of the time points in the quiet part of each cycle,
where the 1 ns step limit held the step. The deck now limits the step to 10 ns and turns on
device bypass, which skips re-evaluating a device whose terminals have not moved beyond the
Newton tolerances. That brought tt from 634 s to 421 s with every figure within 0.4 %. A looser
``reltol`` (2e-3) or ``trtol`` (10) would have saved another 20 % and 11 %, but each moved the
read access, the precharge margins and the supply current by 1 to 4 %, so neither was kept, and
Gear integration was slower (921 s).

Block supply currents out of reach inside the macro
---------------------------------------------------

``.probe i(xm.xcol0,23)`` on an instance inside the macro is dropped with only a warning, because
ngspice places probes on top-level instances alone. The macro bench now places the macro's
blocks at its own top level from ``build/bench/macro_top.inc``, which ``scripts/macro_top.py``
types out from the macro netlist with ``vss`` on node 0, so the wiring stays the macro's own. The
opened bench gave the same figures as the closed one to four digits.

Mismatch check measured nothing
-------------------------------

The first ``mismatch_draw`` deck swept its gate over a single point, and ``.meas dc ... find at=``
fails on a one-point sweep ("out of interval"), so no sample gave a value. The sweep now has
three points around the bias.

Offset bench refused at the crossings
-------------------------------------

The first ``make crossings`` gave no offset figures at any crossing: ``signoff sim`` stops with
"the deck of bench offset never uses {vdda}" when ``--at vdda=`` is given to a deck without an
array supply. ``scripts/crossings.py`` now sets ``vdda`` only for decks that use it.
