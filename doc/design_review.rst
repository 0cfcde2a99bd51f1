Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the plan and the
locked limits and working failing cases through them by hand. A second reading of the plan added
cases S1 to S4. After the first cut was built and measured, a second round started from its
measured faults (R9 to R12) and a fresh reading of the revised plan with the first cut's netlists
and results (R13 to R17). A third round read the built design at 41d419a and its CI run's
waveforms, for power in a read, a held write and at rest (R20 to R26, R35 and R37 to R39), and R40
after the logic's kit cells were simulated with their layout parasitics. R9
replaces the fix first given for R3. Each finding below was fixed in
the plan or the design, and the last column names the project's own test or run that now covers
it. Where nothing covers it yet, the column says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``pre_n`` written with the wrong polarity keeps precharge and equalize on against the cells
       and the write drivers in every access (about 270 uA average), and lets the bitlines and RBL
       float in idle cycles and in reset.
     - high
     - ``pre_n = act | act_dly`` with ``act = CLK & sel``, 1 turning precharge off. Reset clears
       ``sel``, so precharge is on in reset and idle cycles.
     - macro bench at every corner: ``bits_correct`` and ``supply_current_ua`` (tt). Logic bench
       (row ``logic_bench``): ``pre_n`` checked at every change of ``wl_en``, ``wr_en``, CLK and
       RST_N, high with either enable and low in idle cycles and reset, with reset asserted in
       idle, before and after SAE, in a write and in the delay chain's tail. Reset test (row
       ``logic_reset``): no unknown output after reset with the other inputs unknown.
   * - R2
     - Replica cells that store data power up holding anything, and on the first read the late
       RWL writes every inactive replica cell, so k becomes 16 at every code and trim does nothing.
     - high
     - Replica cells store nothing. The RBL-side node is held low and the pull-up held off. See R10
       for the disabled cells.
     - replica bench at every corner: after a supply ramp, ten reads at each of the eight codes,
       and a read after each code change (``drift_worst_ps``).
   * - R3
     - A 0.9 ns replica budget against a cell current of 50 to 80 uA on a 17 to 25 fF bitline.
       The replica stage is then 35 to 80 ps, the detector chain sets the timing, and trim moves
       SAE by only 60 to 120 ps.
     - medium
     - Budgets restated from I_read and C_BL. RBL carries m bitlines of its own kind of load, and
       m and the default code make t_rep at least t_det at ss_cold with 0.3 ns of trim range at tt.
       Built with m = 16, which swung the bitlines fully at every code. Replaced by R9.
     - ``ocarina.tables`` (I_read and C_BL at every corner) and ``ocarina.sizing``; replica bench
       (t_rep, t_det and split per code); macro bench ``bitline_split_mv`` at every corner.
   * - R4
     - CLK through a clock tree to ``wl_en`` and an inverter-chain detector put read access at 3.3
       to 4.0 ns at ss_cold.
     - medium
     - The CLK pin drives the ``wl_en`` gate (``wordline_gate``, an and3 kept by name) outside
       any clock tree. Budget restated at 2.4 ns.
     - macro bench prints each stage of the worst read beside ``read_access_ns``.
   * - R5
     - "CLK or delayed CLK" reduces to CLK in synthesis, so precharge came back about 0.15 ns
       before the wordline and write drivers were off, and a deselect after a write raced through
       the input latches.
     - medium
     - ``act_dly`` from three named ``clkdlybuf4s50_1`` cells kept through synthesis. Input latches
       open only while CLK and ``act_dly`` are both low.
     - macro bench: ``precharge_lead_margin_ps`` and ``precharge_trail_margin_ps``, project rows
       ``precharge_lead`` and ``precharge_trail`` (at least 50 ps at every corner). The pattern
       holds a write, a deselected cycle and a read. Logic bench: a deselect after a write, the
       same with CEN raised at the write's falling edge, and a deselected cycle whose inputs move
       while CLK is high, each checked for no enable, precharge on and Q held. The kit cells carry
       no delay in Icarus, so the 50 ps ordering itself is the macro bench's.
   * - R6
     - Planted faults rerun their row at every corner. A fault on a macro row would add an hour of
       CPU time.
     - medium
     - Circuit faults aim at DC rows (the bitcell fault at ``read_snm``).
     - CPU time of each macro run and wall time of the CI run, recorded with each change.
   * - R7
     - With CLK held high after a read, leakage lifts RBL over the detector threshold within
       microseconds at ff_hot. SAE falls and ``wl_en`` would start a second read on bitlines that
       were never precharged.
     - low
     - A done flop, clocked by SAE and cleared while CLK is low, holds ``wl_en`` low.
     - Logic bench, case "clock held high after a read": CLK high for 10 us, the model's SAE
       forced low at 5 us in place of the leakage, and exactly one ``wl_en`` pulse required. The
       planted fault ``logic_wordline_stopped_by_sae.patch`` is caught by this case.
   * - R8
     - Array standby leakage with minimum-length cell devices is over the 400 nA stretch row, and
       the bench measured the whole macro rather than the array.
     - low
     - The standby bench reports the array (the 16 columns and the replica) inside the whole
       macro, from sources that feed their supplies apart, after a reset that clears every output
       latch. The cell NMOS use L = 0.18 um.
     - standby bench at ff_hot: ``standby_leakage_na`` and ``macro_standby_na``.
   * - S1
     - A write with CLK held high leaves RBL floating. Leakage through the enabled replica access
       devices pulls it down within about 10 us at fs_hot, SAE fires, and Q takes the written data.
     - medium
     - The RBL precharge is gated by ``pre_n`` and ``rd_en`` together, so RBL is held high in every
       write and idle cycle.
     - hold bench: a write held for 100 us after a read, at every corner.
   * - S2
     - A decoder that ignores an address bit passes a pattern that writes all words and then reads
       each one straight after writing its inverse, because words of equal parity hold equal data.
     - medium
     - The pattern writes the checkerboard to every word, then reads each word and writes its
       inverse, then reads every inverse. A shared row is overwritten before its partner is read.
     - macro bench pattern (``ocarina.pattern``).
   * - S3
     - A deselected cycle inside the window of the supply-current average lowers the figure, so a
       macro over the limit in back-to-back accesses passes.
     - medium
     - The average runs over cycles 16 to 47 only, which alternate a read and a write with no
       deselected cycle. The deselected cycle comes after the window.
     - macro bench ``supply_current_ua``.
   * - S4
     - The precharge ordering was printed but bound by no row, and is simulated on the synthesised
       logic rather than the routed netlist, whose buffers move ``pre_n`` against ``wr_en``.
     - medium
     - Project rows ``precharge_lead`` and ``precharge_trail`` at every corner. The macro bench
       simulates the flow's final netlist with its extracted wire loads.
     - macro bench at every corner on the routed logic (``build/flow/ocarina_ctrl.spice``).
   * - R9
     - With m = 16 and t_rep at least t_det, the split at SAE was 1589 to 1935 mV at codes 0, 4
       and 7 at every corner, so the code moved only the access time.
     - high
     - Sized by split = dV_det m / k + S (t_det - t_lead): RBL carries 0.37 to 0.38 of the
       extracted bitline, and a wordline's rising edge waits for a copy of the SAE driver stages,
       so that RWL leads it by 0.74 to 0.78 of t_det at code 0.
     - replica bench at every corner: split per code; project rows ``replica_split_step``,
       ``replica_lead_margin``, ``replica_split_code0``, ``latch_split_default`` and
       ``replica_split_default`` (247 to 424 mV at the default code since the isolation devices
       were doubled); macro bench ``bitline_split_mv``.
   * - R10
     - Disabled and load replica cells floated, so the first read after power-up or a code change
       moved SAE (69 ps in the first cut).
     - high
     - Every replica cell holds its node low. Each group's wordline is gated by its enable through
       a row gate and wordline driver, and the load cells' access gates are tied to VSS.
     - replica bench ``drift_worst_ps``, read 1 against read 10 after the ramp and after each code
       change, at every corner.
   * - R11
     - The macro run held 2.7 GB from its first step and took 16 to 19 CPU-minutes a corner, and
       eight such runs at once exhausted the machine.
     - medium
     - At most 10 CPU-minutes a corner through what the deck saves and how it is solved, never by
       shortening the pattern; ``signoff run -j`` bounds the runs at once.
     - ``doc/macro_cost.md``: CPU time, peak memory and every figure per corner, before and after;
       the CI log.
   * - R12
     - The offset bench measured the latch alone on ideal capacitors driven through resistors, and
       nothing held the nominal offset, so unequal routes would pass.
     - medium
     - The offset bench instantiates the column (extracted where it is drawn), releases the
       precharged bitlines and pulls them apart by charge. SAE and ``iso`` come through the
       replica's own driver stages, so that their edges are the macro's.
     - offset bench in both configurations, with and without mismatch; project row
       ``sa_offset_nominal`` at every corner.
   * - R13
     - A lead that cancels t_det leaves the split to a difference that the corners and codes move
       by more than it is worth.
     - high
     - t_lead is 0.90 to 0.95 of t_det at code 0, built from one finger of each SAE driver stage,
       and only the wordline's rising edge waits for it.
     - project row ``replica_lead_margin`` (t_det - t_lead at codes 0 and 7) at every corner.
   * - R14
     - m counted only cell drains and route, not the periphery and the sense node behind the
       isolation devices.
     - high
     - m is the ratio of whole capacitances, both measured by charge in the read state.
     - replica bench ``c_bl_ff``, ``c_rbl_ff`` and ``m`` at every corner.
   * - R15
     - The energy estimate was about 1 pJ a cycle low, and a slowed wordline fall would keep the
       bitlines swinging after SAE.
     - medium
     - Only the wordline's rising edge is slowed; the estimate is restated from the measured
       6.2 pJ.
     - macro ``supply_current_ua`` and the energy a cycle of each supply branch.
   * - R16
     - The CPU budget left out the replica, standby and hold benches and assumed eight
       macro-sized runs fit in memory.
     - medium
     - Budget restated; at most six macro-sized runs at once.
     - CI wall time and peak memory, recorded with each change.
   * - R17
     - bl, blb, sa and sab were not ports, so after extraction neither a bench nor a layout fault
       could reach them, and a resistor-driven bench hides a capacitance imbalance.
     - medium
     - The four nets are labelled on metal in the column's top cell; the offset bench pulls
       floating bitlines apart by charge.
     - project rows ``bitline_balance`` and ``latch_balance`` (within 1%) and
       ``sa_offset_nominal``; the planted layout fault ``layout_long_sa_route``.
   * - R18
     - Found in the replica bench on the extracted column, after the replica was re-ratioed: the
       latch's own nodes lag the bitlines by about 60 ps through the isolation devices, so at a
       lead of 0.9 t_det the latch saw 20 to 26 mV at the default code while the bitlines were
       230 to 330 mV apart.
     - high
     - Each isolation device is two fingers, which halves the lag, and the lead copy carries 0.75
       of its stage's share of the SAE load (t_lead 0.74 to 0.78 of t_det at code 0). Isolation is
       driven apart from SAE, rising with it from the driver's middle stage.
     - replica bench ``latch_split_code{c}_mv`` at every code and corner; project row
       ``latch_split_default``.
   * - R19
     - Found in the macro bench on the extracted column: 84.4 uA at tt against 80 uA. In a write
       the sense node swung with the written bitline and the latch's nfets pulled the other
       bitline down through their common source.
     - high
     - Isolation is held off through every write (iso high with SAE or wr_en); every wordline
       and replica group line also ends at SAE.
     - macro ``supply_current_ua`` and its energy per supply branch.
   * - R20
     - Every read swung a bitline to the rail. The wordline fell 284 to 530 ps after SAE and RWL
       257 to 527 ps, so the low bitline reached 0.02 to 0.20 V and precharge restored a full
       swing in every read.
     - high
     - The detector drives ``stop_n`` through an inverter of its own, a stage ahead of SAE. It
       ends every wordline and replica group line through the row gates' third input and,
       through a kill line, an nfet on each line that pulls it down at once. The wordline now
       falls 97 to 248 ps before SAE (CI run of 7724f88).
     - macro bench ``read_swing_mv`` (project row ``read_swing``, at most 900 mV at every corner)
       and ``wl_fall_after_sae_ps``; replica bench ``swing_code{c}_mv``.
   * - R21
     - ``iso`` reached 90% 161 ps after SAE, so the latch fired with the bitlines on it, and in a
       write ``iso`` rose after ``wr_en``.
     - high
     - ``iso`` is six nand fingers on an input inverter of its own, ``iso = det or (pre_n and not
       rd_en)``, so it closes ahead of SAE in a read and with ``pre_n``, ahead of ``wr_en``, in a
       write. Two inverters (the sense wait) hold SAE and ``iso`` back until the bitlines have
       stopped and the latch nodes have caught up. The undriven bitline still droops in a write,
       because the cell being written pulls it down through its access device until it flips;
       that is not the isolation's doing and stands in ``signoff/pending``.
     - replica bench ``iso_lead_ps`` (project row ``iso_lead``, at least 0 ps); macro bench
       ``write_droop_mv`` (project row ``write_droop``, at most 100 mV, pending).
   * - R22
     - A write held with CLK high drew 6.8 to 11.6 uA a column at ff_hot. The latch node on the
       driven side floated at 1.11 V and the output latch's buffer on it conducted.
     - high
     - ``ocarina_sense_hold`` holds sa and sab at vdd while ``wr_en`` is high; the isolation,
       precharge and equalize pfets, off across the supply beside a written 0, have L = 0.18.
     - hold bench ``hold_write_excess_na`` (project row ``write_hold_excess``, at most 100 nA at
       every corner).
   * - R23
     - The trim table and procedure were stated on the bitline split, while the latch resolves a
       quarter to a third of it.
     - medium
     - The datasheet's trim table gives the latch split beside the bitline split, and the
       procedure bars any code whose latch split is under 72 mV at some corner.
     - replica bench ``latch_split_code{c}_mv`` at every code and corner; ``scripts/datasheet.py``
       (its barred codes are tested in ``tests/test_datasheet.py``).
   * - R24
     - The array leaked 5376 nA and the macro 10.1 uA at ff_hot, from the cell's 0.42/0.15
       pull-up and the minimum-length pfets that sit off while idle.
     - high
     - The cell's pull-ups are 0.42/0.25 (the replica cell's too). Idle-off pfets in the column,
       replica and row decoder have L = 0.18 to 0.3, widened where they are on a timed path.
     - standby bench at every corner; project rows ``array_standby`` (400 nA) and
       ``macro_standby`` (2000 nA) at ff_hot; snm and write benches rerun at both temperatures.
   * - R25
     - sae coupled 82 aF to sa and 103 aF to sab, and the supplies ran on opposite sides.
     - medium
     - sae and ``iso`` trims at the latch balance the coupling.
     - column configuration: project rows ``sae_coupling_balance`` and ``iso_coupling_balance``
       (within 5%); ``sa_offset_nominal``.
   * - R26
     - An ideal 7.59 fF capacitor set the wordline lead delay.
     - medium
     - The lead copy's load is the gates of kit devices.
     - netlist read; ``tests/test_generated.py`` holds the netlists to their generator.
   * - R35
     - A 600 mV swing target contradicted the split window.
     - medium
     - Swing budgeted as split plus slope times the wordline's turn-off; row at 900 mV at the
       default code, design target 700 mV.
     - macro bench ``read_swing_mv``.
   * - R37
     - The held-write row compared two benches' figures.
     - medium
     - One hold deck measures its own deselected current and then the held write's.
     - hold bench ``hold_deselected_na``, ``hold_write_na``, ``hold_write_excess_na``.
   * - R38
     - The least CLK phases came from the model's table and were never run on the macro;
       precharge was sized on a 16 fF bitline against 42 fF extracted.
     - high
     - The datasheet states one least CLK high (3 ns) and low (5 ns) for the whole range, and
       the precharge pair and equalize are 0.84/0.18.
     - phases bench at every corner: ``phases_bits_correct`` (project row ``phases_function``)
       and the lowest bitline at each rising edge.
   * - R39
     - Deselected at ss_cold the macro drew 117 nA against 3.3 nA for its array.
     - medium
     - A static path, not settling: each ``dlygate4sd3_1`` holds an off 0.42/0.5 hvt pfet whose
       ss model bin has a negative Dsub and leaked 37.8 nA when cold. The chain is now of
       ``clkdlybuf4s50_1``. The standby bench takes its figures from 500 to 600 ns and prints the
       change from 300 to 400 ns.
     - standby bench at every corner (``macro_standby_na``, ``macro_standby_change_na``).
   * - R40
     - With the logic's kit cells extracted, the supply current at tt was 87 uA and least-phase
       reads failed at ss_cold.
     - high
     - Every bench takes the extracted cells; the write wordline waits for ``wr_en``; smaller
       drivers; two delay cells.
     - macro bench ``supply_current_ua``; phases bench at every corner.
