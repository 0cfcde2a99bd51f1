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
The replica now sets most of the timing, but t_rep is still short of t_det. The next note closes
the case.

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
