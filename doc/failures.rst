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
The replica now sets most of the timing, but t_rep is still short of t_det. The note "Replica did
not set the split" below closes the case.

Precharge n-well left floating
------------------------------

The first LVS of the drawn column found one net more in the layout than in the schematic, a well
holding the bodies of four PMOS and the sources of three. The n-tap under the precharge devices
had its vdd vias on both met2 supply tracks, but only the left track was drawn down from there,
and it ended short of every other vdd piece, so the precharge well and the data inverter were
tied to nothing. Both tracks now run from that n-tap down to the write driver, and the right one
goes on through the sense latch to the output latch.

Sense-node capacitance out of balance
-------------------------------------

The first extraction gave C(sa) = 7.02 fF against C(sab) = 6.77 fF, 3.6% apart, although the
column is drawn as a mirror image about its axis. In a cross-quad pair two connections of each
node must cross the axis, and the crossings of sa and sab can't share a track. Both latch pairs
had sa on the track next to row 1 and sab on the one below it, so the difference added up. The
n pair is now drawn as the mirror image of the p pair, which hands the upper track to sab there,
and the extraction gives 6.97 fF against 6.95 fF (0.30%).

Data pad under one bitline
--------------------------

The same extraction had C(blb) 0.56% above C(bl). Most of the difference was the met1 pad that
carries the d port, which lies under the blb track (62 aF to blb against 11 aF from d_n to bl).
The d_n contact now has an equal li and met1 pad under bl, and the bitlines are 0.22% apart.

Butted li with a 5 nm gap
-------------------------

Straps drawn to the edge of the li that the contact helper had placed over a licon column left
gaps of 5 nm wherever the helper had rounded its start down to the grid, and both Magic (li.3)
and KLayout flagged them as spacing errors. Every strap now overlaps the li it joins instead of
ending on its computed edge.

Poly contact too near a p-tap
-----------------------------

Magic's full rules flagged the wr_en poly contacts 0.20 um from the p-tap below the write driver
(licon.9 with psdm.5a asks 0.235 um from a poly contact to any p+ diffusion, taps included),
which KLayout's deck did not flag. The tap was moved down by 95 nm.

Cells resolving on the precharge edge
-------------------------------------

The first offset run on the extracted column gave -12.9 mV at tt with no mismatch, and
``bl`` stood 11 mV above ``blb`` straight after precharge was released. The bench left the
sixteen cells at their metastable operating point. In the extraction each storage node couples
to its bitline (about 35 aF), so the ``pre_n`` edge tipped every cell the same way and their
swing kicked the two bitlines apart. The bench now starts the cells from a checkerboard with
``.ic``, as a written column would be, and the figure fell to 0.46 mV.

Slow resolution counted as offset
---------------------------------

At ss_cold the extracted column then gave 3.7 mV of nominal offset, against 0.5 mV on the
schematic. Edits to a copy of the extraction showed that balancing every coupling of ``sa`` and
``sab`` removed only 0.6 mV of it. Near its balance point the latch holds ``sa`` and ``sab``
together at 0.6 to 0.8 V for more than a nanosecond at the cold corners, and the bench judged
each step from Q, which starts cleared low, at a fixed time. Every late resolution counted as a
low and moved the boundary. The bisection now judges which latch node is higher at the end of
the run, which leans the right way however late it resolves, and the five corners give 0.26 to
0.55 mV.

Fingered latch pair with no margin on offset
--------------------------------------------

The first full run of ``signoff/ocarina_column.toml`` met the offset sigma row with 11.7 to
11.9 mV against 12 mV, where the schematic column gave 8.4 mV at tt. Widening each device in
turn in a copy of the extraction showed that the nfet pair sets nearly all of it (twice its width
cut the RMS of eight samples from 15.8 to 9.5 mV, twice the pfet pair's width changed nothing).
The layout draws each 2.0 um pull-down as two 1.0 um fingers, and the kit's mismatch term grows
for narrow devices, so two 1.0 um fingers match worse than one 2.0 um device (7.5 against
6.2 mV). ``ocarina.sizing`` now sizes the pull-downs for fingers by counting the nfet pair alone,
which asks 2.83 um. They are 2.84 um, two 1.42 um fingers, and the extracted column gives 9.0 mV
at tt and 8.8 mV at ss_cold. The column is 0.83 um taller.

Replica did not set the split
-----------------------------

With m = 16 bitlines on RBL and t_rep at least t_det, the replica bench measured a split of 1589
to 1935 mV at codes 0, 4 and 7 at every corner, so every read swung the bitlines fully and the code
moved only the access time. A bitline falls at 4 to 8 V/ns here (73 to 168 uA on 21 to 23 fF), so
the 0.3 to 0.7 ns from the wordline to SAE is worth more than the supply on its own. We now size
by split = dV_det m / k + S (t_det - t_lead). RBL carries about two thirds of a bitline (m = 0.65
to 0.68, both measured by charge), the detector trips 650 to 930 mV below the supply, and a
wordline's rising edge waits for a copy of the two SAE driver stages, so RWL leads it by 0.90 to
0.95 of t_det. The split at the default code is now 269 to 451 mV and rises at every code step.

m ends below the plan's one bitline for two reasons. The table's C_BL (16.7 fF at tt) counts only
6 fF of periphery, against 21.8 fF measured with the sense node behind the open isolation devices.
And RBL falls about 0.9 V, where its cell current sags, while the bitline falls only a few hundred
mV, so the replica's share is larger than dV_det m / k. With m = 1 the default code reached 580 mV
at sf_cold.

Floating replica nodes
----------------------

The first cut's disabled replica cells had their pull-down gated by the enable, so the node of a
disabled cell, and of each load cell with its enable tied low, floated at whatever RBL left it.
The first read after power-up was up to 69 ps slower than the tenth (code 7, ss_cold). Every
replica cell now holds its node low, like a cell storing 0, and each group's wordline is gated by
its enable through a row gate and wordline driver, the always-on cell's with its enable tied high.
The load cells have their access gates tied to VSS. Read 1 against read 10, after the supply ramp
and after a code change, now differs by at most 1.4 ps.

Lead stages that did not track the SAE drivers
----------------------------------------------

The first lead stages were inverters at a quarter of the drivers' widths (0.52 um nfet against
2.08 um). Narrow devices sit in other model bins, and at fs_hot the copy of the first driver stage
slowed by 53% against tt while the driver itself slowed by 35%, so t_lead / t_det ran from 1.03
(ff_hot) to 1.10 (fs_hot). The drivers are now four equal fingers and the lead copies one finger
of each. Two more mismatches came from the decoder. The replica group gates were half the row
gates and drove a quarter of a wordline, which left 2 to 19 ps between the two paths. Each group
now has a row gate, a wordline driver and a wordline's load, and the pb predecoder inverter carries
the same load as the replica select line. The detector's own stage is the part of t_det that
nothing copies, so its first driver stage uses minimum fingers, which took its share of t_det from
35% to about 20%. t_lead / t_det at code 0 now runs from 0.90 (sf_cold) to 0.95 (fs_hot).

Replica bench drift from the step pattern
-----------------------------------------

At gear with trtol=2, read 1 came about 7 ps before read 10 at every code at ss_cold, in the
NAND3 of the replica select path. A run with steps of at most 20 ps put the two reads within
0.8 ps, so the shift was the step pattern, not the circuit. The bench now uses trtol=1, which
keeps them within 0.2 ps at no more CPU time.

Detector trip point by DC sweep
-------------------------------

The replica bench first took the detector's trip point from a DC sweep of a copy of the detector.
The sweep solves the whole deck at every point, with the blocks' supplies at their start value,
and took 214 s of the run at tt. The copy now sits on its own supply and is swept by a slow ramp
while the blocks power up, inside the transient.

Replica loads from the schematic's estimates
--------------------------------------------

With the column simulated from its extraction, the bitline measured 39.5 fF by charge at tt
against 21.8 fF on the schematic, and each drawn column carries 5.06 fF of sae wiring and
1.21 fF on each wordline, against 0.6 fF for either in the estimate. The benches' lumped loads for
the other 15 columns, the replica's group lines and the wordline lead stages still held the
estimates, so they saw about 80 fF less on sae and 10 fF less on a wordline than the macro does.
Once those loads were set from the extraction and the last driver stage was resized for 250 fF
(``ocarina.sizing``), t_lead came to 0.96 to 0.98 of t_det at code 0 and the code-0 split fell to
88 mV at fs_hot. The copy's fanout went from 1.3 to 1.0, which puts t_lead at 0.87 to 0.92 of
t_det and the code-0 split at 134 mV or more.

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

Latch saw a tenth of the bitline split
--------------------------------------

With the replica re-ratioed, the replica bench gave a bitline split of 300 to 330 mV at the
default code, but the latch's own nodes were only 20 to 26 mV apart where SAE reached 30% of the
supply and the tail began to conduct (3 to 7 mV at code 0). The bitline develops its split in
about 100 ps, and the sense node behind the isolation devices (about 21 fF through 2.3 kOhm)
lags it by about 60 ps, which is 200 mV of bitline at 3 V/ns. The lead stages now carry no extra
load, so that the wordline rises earlier against SAE (t_lead 0.67 to 0.69 of t_det instead of 0.9),
and the bench prints the latch split per code, held by the project row ``latch_split_default``.
The default code now gives 101 to 129 mV at the latch, with the bitlines 369 to 671 mV apart.

Supply current over its row on the extracted column
---------------------------------------------------

Simulated on the extracted column, the macro drew 84.4 uA at tt against the specification's
80 uA. The bitline is 39.5 fF rather than the schematic's 21.8 fF, and half of it is the sense
node behind the open isolation devices. In a write the sense node swung with the written bitline,
and the latch's nfets, with the tail off, pulled the other bitline 0.35 to 0.46 V down through
their common source. Ending the wordline at SAE through a third input on every row gate (83.7 uA)
did not help, because a bitline falls at about 3 V/ns and is at 0 V before the wordline is down
whatever gates it. A column probe with the isolation devices held off through a write halved the
column's write energy (0.225 to 0.111 pJ), so isolation now has its own line, iso, driven high
with SAE and through every write by a nand on the SAE driver's middle stage. The macro draws
68.1 uA at tt. The wordline end at SAE is kept, because it also ends the cell's read disturb and
the replica's discharge at SAE rather than after the logic's done path.

Standby bench's initial conditions lost on the extraction
---------------------------------------------------------

With the column taken from its layout, the standby bench stopped with an ``.ic`` syntax error.
signoff maps a probe or initial condition onto the extracted netlist only one instance deep
(``xcol0.xcell0.q`` becomes ``xcol0.xcell0_q``), and the whole macro's cells were two deep, inside
``xm``. The bench now places the macro's blocks at its own top level from the macro bench's
include, and names its own array columns ``xarr0`` to ``xarr15``.

Default-code split over the plan's 500 mV
-----------------------------------------

With the wordline rising earlier against SAE so that the latch resolves at least 60 mV, the
replica bench on the extracted column gave a bitline split at the default code of 534 to 671 mV
at tt, ss_cold, ff_hot and sf_cold (369 mV at fs_hot), over the plan's design target of 500 mV,
which the project row ``replica_split_default`` holds. The cause was the isolation devices'
resistance: at 0.84 um each they left the latch nodes about 60 ps behind the bitlines, so the
split that the latch resolved was a sixth of the bitline's at sf_cold (109 of 671 mV). A
schematic probe with the isolation devices doubled to 1.68 um (``signoff sim
signoff/ocarina.toml replica --corner sf_cold --schematic``, 0.84 um against 1.68 um) raised the
latch split at code 0 from 0.185 to 0.247 of the bitline's (239 of 1290 mV against 280 of
1134 mV; the schematic's bitline is lighter than the extraction's, so only the ratio carries
over).

Each isolation device is now two 0.84 um fingers sharing the sa or sab drain, with the bitline on
both outer sources, which makes the column 0.43 um taller. With only that change the extracted
column gave 541 mV on the bitlines and 155 mV at the latch at the default code at sf_cold, a
share of 0.29 against 0.16 before. The wordline's copy of the second SAE driver stage then got a
load again (``COPY_FANOUT`` 0.75 in ``scripts/gen_netlists.py``), so that the wordline rises
later against SAE. t_lead is now 0.74 to 0.78 of t_det at code 0, and the default code gives
247 to 424 mV on the bitlines and 93 to 117 mV at the latch at the five corners (the README's
Replica timing has every figure). A load of 0.5 left sf_cold at 476 mV (fs_hot 267 mV), too near
the limit. The bitline grew by about 2 fF (40.5 to 43.5 fF by charge at the five corners,
against 38.2 to 41.5 fF), and each column's iso wiring from 1.06 to 1.26 fF, so the lumped iso loads of the other 15 columns in the benches were
set again from the new extraction. Every figure here is from ``signoff sim signoff/ocarina.toml
replica --corner CORNER`` on the extracted column, the last set at commit 161f696.

The column's own configuration (``signoff run -j 2 signoff/ocarina_column.toml``) passes with
the wider isolation: offset sigma 8.9 to 9.1 mV, nominal offset 0.13 to 0.22 mV, C(bl) against
C(blb) 0.22% and C(sa) against C(sab) 0.35%. The macro bench at tt (``signoff sim
signoff/ocarina.toml macro --corner tt``) reads 512 bits with 1.30 ns of access and a 379 mV
split, but its supply current rose from 68.1 to 75.6 uA, mostly in the columns (2.90 to
3.33 pJ a cycle) and the replica (1.01 to 1.14 pJ), whose iso nand now drives twice the gate
width. How the columns' share divides between the iso gates and the sense nodes was not probed.

Isolation closing after the tail turns on
-----------------------------------------

``iso`` is meant to rise with SAE, but its nand in the replica has one 7.62 um pfet against the
SAE driver's four, for about a third of SAE's load. Probes on copies of the CI run's decks at tt
(default code, read 10 of the replica bench; the offset bench without mismatch, with equal pulls)
measured where ``iso`` stands as SAE reaches 30% of the supply and the tail begins to conduct:

- replica bench, the macro's drivers: ``iso`` at 0.30 V; it reaches 50% 26 ps after SAE does,
  and 90% 108 ps after SAE's 30%;
- offset bench, ``iso`` from a kit buf_8 beside SAE's buf_16: ``iso`` at 0.56 V; 50% 7 ps before
  SAE, 90% 74 ps after SAE's 30%.

So in both the latch starts with the bitlines still on its nodes through the isolation devices,
and the offset bench's edge was earlier than the macro's. The offset bench now drives SAE and
``iso`` through the replica's own two driver stages and nand, written out finger by finger, and
there ``iso`` stands at 0.29 V at SAE's 30% and reaches 50% 24 ps after SAE, the replica bench's
edge. Its offset sigma on the extraction is 9.3 to 9.7 mV at the five corners
(``signoff sim signoff/ocarina_column.toml offset --corner CORNER``), against 10.5 to 10.9 mV
with the kit buffers. The same drivers with ``m=4`` in place of four fingers gave 10.4 mV at tt,
so most of that difference is which mismatch draws reach the latch, not the edge: a sigma from
30 samples has a standard error of about 13%. The fix in the circuit is an ``iso`` driver as
strong against its load as SAE's, or ``iso`` taken a stage ahead of SAE; either moves t_det and
the lead, and neither is built yet.

Standby figure from latches in whatever state the operating point found
-----------------------------------------------------------------------

The standby bench simulated a second array of 16 columns and a replica on their own supplies
beside the whole macro, and its operating point needed gmin stepping: 17.5 CPU-minutes and 4.6 GB
at ff_hot in a CI run, which made it the last run of CI and took CI to 34 minutes. With the array's
share taken instead from the macro's own columns and replica (first by probes on their supply
terminals, now by sources that feed their supplies apart), the run takes 2 CPU-minutes and
2.55 GiB, but the array figure moved from 4128 to 5377 nA while the
cells (1003 nA) and the whole macro (10.11 uA) stayed the same. Nothing in the bench set the output
latches: reset was released from the start, so each column's latch sat in whichever state the
operating point found, and a column leaks 97 nA from its periphery with Q = 0 against 19 nA with
Q = 1. A probe run with one more replica on the deck left alternate columns in the other state
and gave 4622 nA. The bench now holds RST_N low for its first 50 ns, which clears every output
latch to Q = 0 as reset does in the macro; the array gives 5376 nA at ff_hot, of which the replica
is 2883 nA (mostly its wide SAE and isolation drivers, off), the 16 columns' periphery 1549 nA
and the cells 1003 nA (the split from the probe run, ``signoff sim signoff/ocarina.toml standby
--corner ff_hot``).

Q unknown through the power-up reset in the model
-------------------------------------------------

The first run of the reset test found all 16 bits of Q unknown while RST_N was held low from
time 0, and the logic bench found Q still unknown when the power-up reset was released. The model
cleared Q only on a change of ``q_clr_n``, and its ``initial q = 'x`` ran after that change at
time 0, so the clear was lost. The clear is now taken as a level: a loop starts Q unknown,
clears it whenever ``q_clr_n`` is low, and then waits for ``q_clr_n`` to change. Both tests give
0 unknown outputs and 0 failures since (``signoff sim signoff/ocarina.toml logic``).

The stock flow and the logic's named cells
------------------------------------------

The first runs of the stock flow on ``ocarina_ctrl`` stopped four times (``doc/flow.md`` has the
settings that came out of them):

- OpenROAD stopped at ``link_design`` with "stoi". It reads a ``dont_touch`` attribute as an
  integer, and the RTL gives ``"true"``. The flow's own Yosys run now sets it to 1.
- The clock tree builder stopped with ODB-0370 on ``wordline_gate``, trying to buffer CLK in front
  of dont_touch sinks. The logic gets no clock tree: CLK must reach the wordline gate unbuffered
  anyway.
- Every input latch showed 3.7 ns short of hold. The timer took the latches' closing edge through
  ``act_dly``, the delay chain and ``latch_gate``'s B pin, which only ever moves their opening
  edge. That arc is disabled in the SDC, and a check stops the flow if the timer cuts the act
  loop anywhere other than at ``sel``.
- Hold repair stopped with RSZ-3009, because it cannot buffer in front of dont_touch latches: the
  slack was -0.22 ns with no input hold and 0.05 ns with 0.5 ns. The pins' hold is now stated as
  1 ns after CLK rises, which the datasheet gives.
- The done flop showed a removal miss of 2.2 ns, because SAE was given as latency alone and the
  timer paired CLK's release of the reset with the previous cycle's SAE. SAE's edge is now placed
  at its earliest return, 0.6 ns after CLK.

Under ``make -j3`` the flow lost a floorplan rule ("No rule to make target 2_1_floorplan.sdc"),
because the flow's make joined the parent make's job server. ``scripts/flow_ctrl.sh`` now clears
the parent's make variables before it starts the flow.

Model read every word as unknown
--------------------------------

The model's first run in Icarus, from a table of measured delays, read an unknown Q at every
code. Its precharge check counted a contention whenever ``wl_en`` or ``wr_en`` rose while
``pre_n`` was still low, and cleared the word. But ``pre_n`` rises after ``wl_en`` at each corner
run (0.240 ns against 0.222 ns after CLK at tt), because precharge only has to be off before the
wordline, which follows ``wl_en`` by about 0.44 ns. The check now uses the wordline, which the
model raises ``wl_en_to_rwl_ns + lead_ns`` after ``wl_en`` and lowers ``wl_en_to_rwl_ns`` after
it, and leaves out ``wr_en``, which the logic gates with ``pre_n``. The model bench's testbench
now reads every word right at every code (``signoff sim signoff/ocarina.toml model --corner tt``,
``read_errors`` 0).

Isolation edge slower with the wider isolation
----------------------------------------------

Doubling the isolation gates doubled ``iso``'s load on the replica's isolation nand, which was not
resized. A probe on a copy of the tt replica deck (default code, read 10) measured ``iso`` at
0.19 V when SAE reaches 30% of the supply (0.30 V before), 50% 59 ps after SAE (26 ps before)
and 90% 161 ps after SAE's 30% (108 ps before). The isolation devices therefore conduct harder as
the tail turns on. The latch split at the default code (93 mV or more) and the offset sigma (9.1 mV
or less) still meet their rows. The fix is the one named under "Isolation closing after the tail
turns on", a nand sized against its doubled load or ``iso`` taken a stage ahead of SAE, with the
lead retuned and every replica corner run again; it is not built.

CI over its 30 minutes with the model bench
-------------------------------------------

The first clean-clone CI run with the model, logic and flow benches took 43 minutes (CI run of
5f5e5ef: 1536 s of simulation rows, then 894 s of planted faults). The model bench took about
6.4 minutes a corner under CI's load, two thirds of it in the transistor read of the whole
macro, and the planted replica fault reruns it at every corner two at a time. The transistor
read now reads two words that the cell seeds set rather than writing two first, with device
bypass on (the read moved by under 1 ps), and it runs beside the block runs rather than after
them, so the bench takes 110 s of wall time at tt instead of 300 s. The offset bench's transients
now step at up to 40 ps rather than 10 ps, which moved each sample's offset by about 1% (0.1 mV;
three samples of the same run compared) and takes 45% off the 300 offset runs of a CI run.

Model's split step negative at sf_cold
--------------------------------------

In the CI run of 5f5e5ef the project row ``model_split_step`` failed at sf_cold: the model's split
fell by 0.24 mV from code 0 to code 1, while the transistors' rose by 8.7 mV. The model's replica
term dV_det m / k assumed that the replica cells discharge RBL at the read current, which gave
about a third of the time that RBL takes to reach the trip, so the term's step between codes was
smaller than the few picoseconds by which t_lead moves between codes. The model bench now
measures that shortfall as sag, the read current over the replica cells' mean current during the
fall (1.5 to 4), and the model multiplies the replica term by it. The split step is 5.2 to
8.3 mV at the five corners (CI run of 13c00f8), and the planted replica fault still fails the row.

Held write drawing microamperes
-------------------------------

With CLK held high in a write, the hold deck (one column, the replica and the row decoder) drew
19.3 uA at ff_hot, 11.4 uA over its own deselected current, and 3.1 uA over it at fs_hot
(``signoff sim signoff/ocarina.toml hold --corner ff_hot`` at 5fa4c97). In a write ``iso`` is
high and SAE low, so the latch node on the driven bitline's side is tied to nothing. It settled
at 1.11 V with the tail node, where the leakage of the isolation and latch pfets met the tail's,
while the other node stayed at 1.98 V. The output latch's 0.42/0.15 buffer on that node then
conducted through both devices for as long as the write was held. The same node sat near 1.15 V
in an ordinary write at sf_cold. The column now holds sa and sab at vdd through a write with two
pull-ups driven by a local inverter of ``wr_en`` (``ocarina_sense_hold``), and the isolation,
precharge and equalize pfets, which sit off across the whole supply beside a written 0, have
L = 0.18.

Macro standby at ss_cold from the delay chain
---------------------------------------------

Deselected at ss_cold, the macro drew 117 nA while its array drew 3.3 nA, against 32 nA at tt
(standby bench at 5fa4c97). A 3 us run showed a current that did not move, so nothing was
settling. It came from the logic's three ``dlygate4sd3_1`` cells, 37.7 nA each. Each holds an off
0.42/0.5 ``pfet_01v8_hvt`` whose model bin has a negative Dsub and Nfactor at ss (plain ngspice
stops on it as a fatal parameter error). That bin leaked 37.8 nA at ss -20 C against a few pA at
every other corner. The chain is now three ``clkdlybuf4s50_1``, whose long devices are 0.82/0.5
and model cleanly at ss. They give the same rising delay (1.14 ns at tt for three) and a falling
delay 0.2 ns shorter, which brings precharge back sooner. The macro then drew 4.7 nA at ss_cold,
and the precharge trail margin at ff_hot went from 840 to 706 ps.

Read bitline short of the supply at the next edge
-------------------------------------------------

In the least-phase bench with 5 ns of CLK low, at sf_cold on the extracted column, a read's low
bitline was still 100 mV below the supply at the next rising edge, while a write's had recovered.
Precharge starts 2.35 to 2.58 ns after CLK falls there, and the 0.42 um precharge pair was sized
on a 16 fF bitline estimate against 42 fF extracted. After a read the latch node on the low side
sits at 0 V, so when SAE falls and isolation reopens it shares its charge with the bitline, which
dropped back from 1.44 to 1.26 V and took 2 ns more to recover. The schematic's estimated
bitlines restored in under 0.9 ns and hid it. Precharge and equalize are now 0.84/0.18, and the
guard chain's falling delay is 0.2 ns shorter ("Macro standby at ss_cold from the delay chain").
The phases bench then reads all 96 bits at every corner and restores every access within 0.73 ns
of precharge turning on. The latch node's charge still reaches the bitline when ``iso`` reopens,
which at ss_cold happens late in CLK low, so a bitline there is still 169 mV below the supply at
the next rising edge. Restoring the latch nodes before ``iso`` reopens would remove that dip; it
is not built.

Wordline ended through the row gate alone
-----------------------------------------

With ``stop_n`` only on the row gates' third input, the wordline fell about 320 ps after the
detector tripped at tt, 100 ps past SAE, and the bitlines still swung 1.1 V (replica bench at tt).
``stop_n`` is now also inverted onto a kill line beside the drivers, which drives an nfet on every
wordline and replica group line and pulls the line down a stage ahead of SAE. The nfet fights the
driver's pull-up only until the row gate has turned it off.

Isolation closed while the bitlines still moved
-----------------------------------------------

With ``iso`` closing as the wordline fell, the latch nodes, which lag the bitlines through the
isolation devices, held only a fifth (tt) to a seventh (ss_cold) of the bitline split. Two
inverters between the detector and the SAE and ``iso`` drivers (the sense wait) now let the
bitlines stop and the latch nodes catch up first, and the latch sees about 0.9 of the split.

Wordline lead copied from the wrong path
----------------------------------------

Once the wordline ended from the stop path, a lead copied from the SAE stages no longer matched
anything on the read path: the chain term was 149 mV at tt against 97 mV at ss_cold even with no
copy load. The wordline's rising edge now waits for a copy of the stop path, an inverter loaded
as ``stop_n`` is and one kill-driver finger, and tt and ss_cold agree within about 20 mV.

Detector slowed by its longer pull-up
-------------------------------------

With its pfet at L = 0.18 and three stages to drive, the detector tripped lower on RBL (dV_det
from 882 to 941 mV at tt) and rose slowly. Both of its devices were doubled, which restored its
speed at the same skew.

Isolation reopening late after a read
-------------------------------------

An ``iso`` input inverter with a 0.42 um pfet rose slowly after a read, so ``iso`` reopened late in
the replica bench's short precharge, and the latch node at 0 V then dumped its charge onto the
bitline. That left 0.4 V between the bitlines at the start of the next read at ss_cold. The
inverter's pfet was widened. With a 2.52 um nfet the same inverter gave ``iso`` only 7 ps of lead
over SAE at ff_hot, and 5.04 um gives 38 to 53 ps.

Undriven bitline pulled down in a write
---------------------------------------

The macro bench's write droop was 349 to 617 mV at the five corners with ``iso`` closing ahead of
the write drivers, and 386 to 439 mV at tt whether ``iso`` closed early or late. The cell being
written pulls the undriven bitline, which floats with precharge off, down through its access
device until it flips, and it does so even with an ideal 50 ps wordline edge. In the first merged
column the hold devices on ``wr_en`` delayed the write drivers by about 150 ps behind the wordline,
so the cell was read for that long before it was written, the droop reached 1.2 V and the supply
current at tt rose to 80.5 uA against 80. ``wr_en`` was then driven by a ``buf_8``, which
brought the droop to 363 to 654 mV and the supply current at tt to 78.3 uA, both with the
logic's kit cells from their plain netlists. With the kit cells extracted the droop was 670 mV at
tt and about 950 mV at ss_cold and ff_hot. The wordline of a write now waits for ``wr_en``, so the
driven bitline is already falling when the cell opens: 306 to 436 mV in the CI run of 0850117,
306 to 435 mV in that of e590e77. The droop row stands in ``signoff/pending``: holding the
undriven bitline within 100 mV while a cell sinks its read current needs a pull-up of about
1 kOhm on it for the whole write.

Charge sharing after a read
---------------------------

When ``iso`` reopens during precharge, the latch node left at 0 V by the read shares its charge
with the bitline, which dips by 0.36 V at tt and up to 0.6 V at ff_hot. That dip, not the read
itself, is the bitline's lowest point at codes 0 to 5, so ``read_swing_mv`` and
``swing_code{c}_mv`` carry it. The read's own swing, before precharge returns, is 223 to 357 mV at
the default code.

Replica and decoder energy up with the stop path
------------------------------------------------

The kill lines, the nfet's short fight with each wordline driver, the larger ``stop_n`` and the
``iso`` input raised the replica's energy to 1.76 pJ and the row decoder's to 0.75 pJ a cycle at
tt (1.14 and 0.67 pJ before), which cancelled what the smaller read swing saved on the bitlines.

Column redrawn for longer gates
-------------------------------

Lengthening gates on a drawn column met several rule faults, each found by DRC or LVS and mended
in ``scripts/draw_column.py``. The cell's 0.25 um pull-up gate left a 35 nm notch beside the
cross-couple pad and 120 nm of overhang (poly.2, poly.8). The Q driver shares a poly strip between
its pfet and nfet, so the longer pfet gate made the nfet 0.18 um long in the layout until the poly
was narrowed over the nfet. Widening only the pfet part of the output nands' gates left 90 to 120
nm necks (poly.1a). The wider isolation fingers took a third licon in the sa row, whose li came
within 90 nm of the outer bitline join (li.3). The hold devices' gate contacts sat 205 nm from the
p-diffusion (licon.9, psdm.5a).

Precharge first sized too wide
------------------------------

The precharge pair and equalize were first widened to 1.26 um, which restored a written 42 fF
bitline in 0.59 ns but loaded ``pre_n`` and, through a later write start, cost array energy. They
are 0.84/0.18, which restores it to within 50 mV of the supply in 0.85 ns at ss_cold and 0.81 ns at
sf_cold with ``iso`` open.

Logic energy with the kit cells' own parasitics
-----------------------------------------------

The benches took the routed logic's kit cells from the kit's plain netlists, which carry only
widths and lengths. With C-only extractions of the cells' layouts the supply current at tt was
86.97 uA against 80 (logic 2.61 pJ a cycle, 1.88 pJ before), and at ss_cold the three delay
cells brought precharge back so late that ``iso`` reopened just ahead of the next edge: a read
after a read of opposite data returned the old data (phases bench, 64 of 96 bits). Per-node
supply meters on a scratch copy of the macro deck at tt then showed where the energy went:
``iso`` 0.57 pJ a cycle, the ``pre_n`` and ``wr_en`` buffers 0.39 and 0.34, the input latches'
gate 0.27, SAE 0.29, the three replica group lines 0.25, the undriven bitlines' droop in every
write about 0.4. Attempts, each on that scratch deck at tt:

- two delay cells, the latch gate an ``or2_2`` and the 16 data latches on a gate of their own
  held shut by WEN: 86.4 uA. The data latches' energy follows D and Q, not their clock, and the
  new gate cost what it saved, so that gate was left out.
- the ``iso`` driver cut to four fingers with stronger input pull-ups: 85.3 uA.
- the wordline of a write waiting for ``wr_en``: 84.1 uA, with the droop at tt down from 670 to
  about 390 mV. Then two SAE fingers and a ``buf_4`` on ``pre_n``: 82.4 uA; a ``buf_4`` on
  ``wr_en``, three ``iso`` fingers: 80.9 uA. One delay cell gave 80.3 uA but raised the worst
  droop from 310 to 429 mV and cut the precharge trail margin to 376 ps, so the chain stays at
  two.
- the replica group lines at half a wordline's scale, driver, kill device, load and route
  together, so that their edges keep a wordline's: 78.19 uA in the CI run of 0850117.

An ``or2_1`` for the latch gate closed the input latches too late for the flow's hold repair
(RSZ-3009 on A[0]); the latch gate is an ``or2_2``.

P-taps not enclosed by psdm at the column's edges
-------------------------------------------------

The p-tap strips across the array and the periphery ran to the column's edges with their psdm,
so psdm enclosed each tap by 0 at both ends, against the 0.125 um of psd.5a: 26 misses in a
KLayout check of that rule, none of them reported by signoff's DRC (Magic's full rules and the
kit's KLayout deck). Every p-tap now stops 0.135 um inside the edges with its psdm still drawn
to them. Only the tap layer changed: the extracted devices are the same and no extracted
capacitor changed by more than 0.2 aF.
