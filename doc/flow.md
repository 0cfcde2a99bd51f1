# The logic through the stock flow

`ocarina_ctrl` goes from `rtl/ocarina_ctrl.sv` to a routed layout in the OpenROAD flow scripts as
installed for sky130hd (`FLOW_HOME`, default `/opt/orfs/flow`). `scripts/flow_ctrl.sh FOLDER` runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/ocarina_ctrl/config.mk WORK_HOME=FOLDER finish` on
two threads, from synthesis every time, and then prints the figures below as `name = number` lines
(`python3 -m ocarina.measure.flow`). It exits non-zero when a step of the flow fails or when a
figure is missing from the reports. The `flow` command bench in `signoff/ocarina.toml` runs it in
its run folder, and `make flow` runs it into `build/flow`. The flow's own `make lvs` is never
called, and the flow's GDS is not checked by KLayout or Magic DRC here. Only the detailed router's
own rule check and its antenna check are counted.

The design configuration, its SDC and the hooks that it sources are all in `flow/ocarina_ctrl/`.
Synthesis in the flow is the flow's own Yosys script, so its netlist is not the one that
`scripts/synth_ctrl.tcl` writes for the macro bench. The flow's netlist has 40 cells against 39,
because the done flop's constant D comes from a `conb_1` tie cell.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | `slow fast` | the flow repairs and times both corners, not one |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | the kit's slow corner nearest to 1.62 V |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | the kit's fast corner nearest to 1.98 V |
| derate | 0.95 early, 1.05 late, cells and nets | set in the SDC, so every step and the final timing use it |
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog, read as `synth_ctrl.tcl` reads it |
| `SYNTH_CANONICALIZE_TCL` | `canonicalize.tcl` | OpenROAD reads a `dont_touch` attribute as an integer, see below |
| `PRE_FLOORPLAN_TCL` | `dont_touch.tcl` | stops the flow unless `delay_0` to `delay_2` arrive dont_touch |
| `DONT_BUFFER_PORTS` | 1 | the RTL's sized output drivers stay at the ports |
| `CTS_ARGS` | `-clk_nets SAE` | no clock tree, see below |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repaired past zero |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | repair after CTS with the SDC read again and the clocks propagated |
| padding | one site each side of `conb_1`, before every legalisation | a tie cell beside some cells breaks npc.2 |
| `POST_FINAL_REPORT_TCL` | `final_checks.tcl` | timing against the committed SDC on the extracted SPEF |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 %, 0.6 | |

Neither Liberty corner is exactly one of the macro's. The slow one is at 1.60 V and 100 C, lower and
hotter than the macro's 1.62 V and 85 C, and the fast one at 1.95 V and -40 C, 30 mV under its
highest supply.

## Constraints

The SDC states what the macro asks of its logic at 20 MHz, with CLK as a 50 ns clock of 50 % duty.

| Constraint | Value | Meaning |
|---|---|---|
| `sae` clock on SAE | rising edge 0.6 ns after CLK, plus 0 to 1.2 ns of latency | SAE returns from the replica 0.6 ns (ff_hot, code 0) to about 1.8 ns (ss_cold, code 7) after CLK in a read |
| input delay of A, D, CEN, WEN, RST_N | 10 ns max, 1 ns min | the host drives them from the CLK edge and holds them for 1 ns after it |
| driving cell | `buf_2` on every input | as in the macro bench |
| output delay | 0.5 ns, `pre_n` 2 ns | every line settles before the next access, and precharge is back 2 ns before it |
| loads | 10 fF (`d_q`) to 130 fF (`wr_en`) | the gate capacitance of the macro's blocks on each line, with some route |
| disabled arc | `latch_gate` B to X | see below |

SAE is a clock because its rising edge clocks the done flop, whose reset CLK releases just before.
Placing the clock's edge at the earliest return pairs that release with the same read's SAE. The
recovery check then asks that the flop is out of reset before SAE arrives, which is the real
hazard. With SAE given as latency alone, the timer paired the release with the SAE edge of the
cycle before and reported a removal miss of 2.2 ns that no read can have.

The input latches close when CLK rises through `latch_gate` (`or2_2`, CLK OR act_dly). act_dly only
holds them shut until precharge is back, so it moves their opening edge and never the closing one.
Left as a clock path, it made the timer take the closing edge through the delay cells (three at the
time), about 3.6 ns late at the slow corner, and report every input latch 3.7 ns short of hold. The arc is
disabled, so the timer takes the latch enable from CLK alone. The timer also cuts the loop that act_dly
closes through `sel` (`sel_latch`, act's AND gate, the delay chain, `latch_gate`). It cuts it at
`sel`'s input to act's gate, which never sets an edge of act, because `sel` moves only while CLK
is low. `final_checks.tcl` stops the flow if the cut falls anywhere else, and if `check_setup`
finds an unconstrained endpoint, an unclocked register or a port without a delay.

The latches are dont_touch, so the flow cannot put a hold buffer in front of them. Their hold time
at the pins is therefore the host's, and it is 1 ns after CLK rises. The macro bench changes its
inputs 5 ns after CLK falls, 30 ns after it rises. With 0.5 ns the flow stopped in the repair after global routing
(RSZ-3009), because one latch had 0.05 ns of slack, under the 0.1 ns margin, and no buffer could be
placed.

What the SDC does not state is the self-timed order that the macro relies on: precharge off before
any wordline rises, wordline and write drivers off at least 50 ps before precharge comes back, and
the input latches reopening only after that. Static timing cannot see these, because they pass
through the row decoder, the replica and the array. The macro bench measures them in the rows
`precharge_lead` and `precharge_trail`.

## No clock tree

The flow builds no clock tree. CLK must reach the wordline gate with no buffer in the read path,
and every clock sink (the 22 latches on `gate_n` and the done flop) is a dont_touch cell of the RTL,
where the tree builder stops with ODB-0370 as it reconnects the pin. `CTS_ARGS` points the tree
builder at SAE alone, which it skips because SAE has one sink. `gate_n` is driven by the `or2_2`
that the RTL names for those 22 latches, and the timing above is taken with that net as routed.

## Kept cells

The RTL marks its kit cells `(* keep, dont_touch = "true" *)`. OpenROAD takes a `dont_touch`
attribute from the netlist but reads its value as an integer, and stops at `link_design` with
"stoi" on the string. `canonicalize.tcl` gives the attribute the value 1 in the flow's own Yosys
run, and the flow then holds all 33 named cells dont_touch from floorplan to the end. The figure
`delay_cells` walks back from `latch_gate`'s B pin through cells named `delay_N` of
`sky130_fd_sc_hd__clkdlybuf4s50_1` in the final netlist, so a chain cell removed, resized, renamed or
bypassed shortens it. The project row `flow_delay_cells` holds it at exactly 2, the RTL's count.

## Results

From `signoff sim signoff/ocarina.toml flow --corner tt` at commit 040bb22, 51 s of wall time on
two threads (the flow's steps 26 s, the rest is make and the GDS merge). `make flow` at the same
commit gave the same figures, netlist and SPEF.

| Corner | Setup slack (ns) | Hold slack (ns) | Worst setup check | Worst hold check |
|---|---|---|---|---|
| slow | 0.944 | 0.653 | done flop reset recovery against SAE | an input latch's D against CLK |
| fast | 0.698 | 0.760 | done flop reset recovery against SAE | `wl_en` output |

| Figure | Value |
|---|---|
| `setup_slack_ns`, worst of both corners | 0.698 |
| `hold_slack_ns`, worst of both corners | 0.653 |
| `route_violations` after the last detailed routing iteration | 0 (2 after the first) |
| antenna violations | 0 nets, 0 pins |
| `delay_cells` | 3 |
| `cells`, without taps and fillers | 40 |
| `cell_area_um2`, with 24 tap cells | 566.8 |
| `core_area_um2` (die 44.3 um by 44.3 um) | 1594.0 |

Every other setup check has more than 15 ns of slack, because the paths that the macro's timing
rests on are short against the 50 ns cycle.

The table above is from the logic with three `dlygate4sd3_1` in the guard chain and a `buf_4` on
`wr_en`. The logic now has two `clkdlybuf4s50_1` in the chain, an `or2_2` latch gate, `buf_4`
drivers on `pre_n` and `wr_en` and an `and4_2` wordline gate. Its flow, run by `make build` in
the clean clone of the CI check of 0850117, gave 0.703 ns of setup slack (0.956 ns slow) and
0.523 ns of hold slack (0.784 ns fast), 0 routing violations after the last detailed routing
iteration (6 after the first), 0 antenna violations, 2 delay cells, 40 cells, 545.5 um2 of cell
area and 1576.5 um2 of core on a 43.9 by 43.9 um die.

## The routed netlist in the macro bench

The macro and standby benches simulate the logic as the flow routed it. `make build` runs the flow
into `build/flow` (`make routed`), and `scripts/verilog_to_spice.py` writes `6_final.v` as the
subcircuit `build/flow/ocarina_ctrl.spice`, with the synthesised netlist's port order. It adds each
net's total extracted capacitance from `6_final.spef` (to ground and coupled, all taken to VSS) as
one capacitor, and leaves the tie cell's unused LO on a node of its own. The tap and filler cells
are not in `6_final.v`, and they hold no devices in the kit's SPICE. The synthesised netlist in
`build/ctrl` is still built, and its tests still run, but no bench includes it.

The routed netlist's largest wire loads are 21 fF on `gate_n` and 19 fF on RST_N. Every other net is
under 5 fF.

Before the switch, the macro bench ran on the routed netlist at tt, ss_cold and ff_hot through a
copy of the deck (the flow of 040bb22, `signoff sim` at each corner). Against the synthesised
netlist (the CI run of e914df0 for bits, access and current, the run of 91871a5 for the rest at
tt):

| Figure | tt, synthesised | tt, routed | ss_cold, routed | ff_hot, routed |
|---|---|---|---|---|
| `bits_correct` | 512 | 512 | 512 | 512 |
| `read_access_ns` | 1.29 | 1.30 | 2.05 | 1.00 |
| `t_clk_wlen_ns` | 0.23 | 0.24 | 0.40 | 0.19 |
| `bitline_split_mv` | 565 | 543 | 540 | 553 |
| `precharge_lead_margin_ps` | 321 | 318 | 529 | 263 |
| `precharge_trail_margin_ps` | 966 | 1053 | 890 | 749 |
| `supply_current_ua` | 68.1 | 68.7 | 59.6 | 112.3 |
| `energy_logic_pj` | 1.47 | 1.55 | 1.19 | 2.16 |

The CI run's figures at every corner are in
`README.md` and `doc/datasheet.md`.
