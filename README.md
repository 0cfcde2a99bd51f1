# ocarina-latch

ocarina-latch is a 256-bit synchronous SRAM macro, 16 words of 16 bits in 6T cells, for SKY130
(nfet_01v8 and pfet_01v8 at 1.62 to 1.98 V, -20 to 85 C). It buffers sensor samples in the
always-on hub of a wearable patch. A rising clock edge starts one read or one write. The sense
amplifiers are clocked latches behind PMOS isolation devices, and they are fired by a replica
bitline rather than an inverter chain, so the sense timing follows the cell read current over
corners. A 3-bit trim code on pins sets how many replica cells discharge the replica bitline
(k = 8 - TRIM), so the timing can be moved after silicon.

One column is drawn under logic rules (`doc/column_layout.rst`) and every bench that holds a
column simulates its C-only extraction. The row decoder, replica, the other periphery and the
logic stay schematics, the logic as the kit netlist that the stock OpenROAD flow routed, with its
extracted wire loads. A real-number SystemVerilog model of the macro takes its timing from block
runs at each corner (`doc/model.md`), and `doc/datasheet.md` is the user's datasheet, with the
production trim procedure.

## Block diagram

```
            A[3:0] CEN WEN D[15:0] CLK RST_N                      TRIM[2:0]
                  |                                                  |
           +------v--------------+  wl_en, rd_en                     |
           | ocarina_ctrl        |-----------+                       |
           | (kit std cells)     |           |                       |
           +--+-------+------+---+           |                       |
         a_q[3:0]  pre_n, wr_en, q_clr_n  d_q[15:0]                   |
              |       |                      |                       |
       +------v----+  |  +-------------------v-------+  +------------v-----+
       | ocarina_  |WL[15:0]  ocarina_column x16     |  | ocarina_replica  |
       | rowdec    |--->| 16 cells, precharge and    |  | 16 replica cells,|
       | predecode,|    | equalize, write driver,    |  | RBL load, SAE    |
       | NAND, WL  |    | isolation, latch SA,       |<-| detector, driver |
       | drivers   |rsel| output latch               |SAE+-----^---------+
       +-----------+----+------------+--------------+        |
                                     v Q[15:0]         SAE also to ctrl
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Periphery and logic supply, 1.62 to 1.98 V |
| VDDA | supply | Array supply (cell pull-ups and their n-well), equal to VDD in normal operation |
| CLK | input | A rising edge starts an access when CEN is low |
| RST_N | input | Asynchronous active-low reset: no access starts, precharge is on, Q clears to 0 |
| CEN | input | Chip enable, active low |
| WEN | input | 0 writes D, 1 reads into Q |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Replica code, static, default 3'b100 |

A, D, CEN and WEN pass through latches that are open only while CLK and the delayed access signal
are both low. Bit c of a word is stored in column c.

## Operation

In a read, CLK rising with CEN low turns precharge off (`pre_n` high) and raises `wl_en`, which
the CLK pin drives through its own gate. The row decoder raises the replica wordline of every
enabled replica group, and one wordline a little later: a wordline's rising edge waits for a copy
of the stop path described next, its falling edge does not. When the replica bitline falls
through the detector threshold, the detector output does three things in turn. Through one
inverter it takes `stop_n` low, which ends every wordline and replica group line, both through
the row gates' third input and through a kill line that turns on an nfet on each line, so the
bitlines stop a stage ahead of SAE. Two inverters later (the sense wait, which lets the latch
nodes catch up with the stopped bitlines through the isolation devices) `iso` rises and closes
the isolation devices, and SAE follows. SAE fires the latches, opens the output latches and sets
a done flop in the logic that drops `wl_en`. When CLK falls, the done flop clears, precharge
comes back after a chain of two kit delay cells, and SAE and `iso` fall once the replica
bitline is restored.

In a write, the write drivers pull one bitline of each column low while the wordline is high.
The write drivers are gated by the buffered `pre_n`, so they never start while precharge is on,
and `wl_en` waits for `wr_en`, so the driven bitline is already falling when the cell opens and
the cell pulls the undriven bitline down for less time before it flips.
`iso` rises with `pre_n` in a write (`iso = det or (pre_n and not rd_en)`), ahead of `wr_en`, so
the sense latches are off the bitlines before the write drivers turn on, and two small pull-ups
hold both latch nodes at vdd while `wr_en` is high, so that no latch node floats however long
the write is held. The replica bitline stays precharged in writes and idle cycles, because its
precharge is released only in a read, so SAE can't fire however long CLK stays high.

Every pfet that sits off while the macro is idle has a channel longer than the minimum (the
cell's pull-ups 0.25 um, the periphery's 0.18 to 0.3 um), because at 0.15 um a pfet leaks tens of
nA per um at ff 85 C.

## Results

The figures below come from the `signoff run` that `make test` starts in `.ci/run` on a clean
clone, at the default code. In every bench that holds a column the column is its C-only
extraction from the drawn layout. The row decoder, replica and other periphery are schematics,
and the logic is the stock flow's routed netlist with its extracted wire loads, its kit cells
simulated from C-only extractions of the kit's own layouts (junction areas and in-cell wiring
included). signoff's own status says "on the schematic" for these rows because not every block
is drawn. The cell-only
benches (SNM, write trip) are on the bit cell's schematic, and the model's rows compare the model
with a transistor read. `doc/datasheet.md` has every corner's figures, and `signoff/pending`
lists what is not met.

<!-- begin generated results: scripts/datasheet.py, do not edit by hand -->
signoff's own tables of the run of e590e77, `signoff/ocarina.toml` first and then `signoff/ocarina_column.toml`. The worst value is over every corner that a row holds:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse written and read back, bits correct, typical corner | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Checkerboard and inverse written and read back, bits correct | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| Read access, clock to data out, default trim code | at most 4 | 2.7634 | ns | ss_cold | 1.3048 | 2.7634 | met on the schematic |
| Bitline split at sense enable, default trim code | at least 100 | 254.95 | mV | fs_hot | 254.95 | 448.45 | met on the schematic |
| Sense-amplifier offset sigma, untrimmed, fixed-seed mismatch | at most 12 | 10.105 | mV | ff_hot, sigma of 30 samples | 9.5082 | 10.105 | met on the schematic |
| Read static noise margin, global corners without local mismatch | at least 140 | 305.28 | mV | sf_cold temp=85 | 305.28 | 432.23 | met on the schematic |
| Write trip, highest low-bitline level at which the cell flips | at least 300 | 463.63 | mV | fs_hot temp=85 | 463.63 | 869.62 | met on the schematic |
| Average supply current of macro and logic, 20 MHz, alternating checkerboard reads and writes | at most 80 | 78.193 | uA | tt | 78.193 | 78.193 | met on the schematic |
| Model against transistors, access time at the default trim code | at most 15 | 0.5181 | % | fs_hot | 0.0104 | 0.5181 | met on the schematic |
| Self-checking bench of the logic around the model, failures | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Stock flow, worst setup slack at the slow and fast corners with 5% derate | at least 0 | 0.703 | ns | tt | 0.703 | 0.703 | met |
| Stock flow, worst hold slack at the slow and fast corners with 5% derate | at least 0 | 0.5232 | ns | tt | 0.5232 | 0.5232 | met |
| Stock flow, routing and DRC violations after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Array standby leakage, fast corner, 85 C, 1.98 V | at most 400 | 101.39 | nA | ff_hot | 101.39 | 101.39 | met on the schematic (stretch) |
| Read access, clock to data out, default trim code, stretch | at most 3 | 2.7634 | ns | ss_cold | 1.3048 | 2.7634 | met on the schematic (stretch) |
| Sense-amplifier offset without mismatch, column with its bitlines pulled apart by charge | at least -2, at most 2 | -0.72696 | mV | ff_hot | -0.72696 | -0.44258 | met on the schematic |
| Array standby leakage, the 16 columns and the replica, deselected, fast corner, 85 C, 1.98 V | at most 400 | 101.39 | nA | ff_hot | 101.39 | 101.39 | met on the schematic |
| Macro standby current, deselected with the periphery powered, fast corner, 85 C, 1.98 V | at most 2000 | 118.69 | nA | ff_hot | 118.69 | 118.69 | met on the schematic |
| Change of the deselected macro's current from 300-400 ns to 500-600 ns, the figures' window | at least -2, at most 2 | -0.75121 | nA | sf_cold | -0.75121 | 0.043736 | met on the schematic |
| Precharge off ahead of the first wordline or write-driver rise, least over all accesses | at least 50 | 296.04 | ps | ff_hot | 296.04 | 657.59 | met on the schematic |
| Precharge on after the last wordline or write-driver fall, least over all accesses | at least 50 | 591.03 | ps | ff_hot | 591.03 | 1341.8 | met on the schematic |
| Low bitline's lowest point below the supply within its read, worst read and column | at most 900 | 439.31 | mV | ff_hot | 334.13 | 439.31 | met on the schematic |
| Undriven bitline's lowest point below the supply while wr_en is high, worst write and column | at most 100 | 435.34 | mV | tt | 305.95 | 435.34 | missed on the schematic |
| Bits read correctly with CLK at its least high and low times, reads after writes and after opposite reads | at least 96, at most 96 | 96 | bits | tt | 96 | 96 | met on the schematic |
| Smallest rise of the bitline split at SAE from one trim code to the next | at least 1 | 11.017 | mV | fs_hot | 11.017 | 15.278 | met on the schematic |
| Detector trip to SAE less the replica wordline's lead, the smaller of codes 0 and 7 | at least 1 | 202.57 | ps | ff_hot | 202.57 | 436.6 | met on the schematic |
| Bitline split at SAE at the default trim code | at least 150, at most 500 | 398.74 | mV | ff_hot | 266.9 | 398.74 | met on the schematic |
| Bitline split at SAE at trim code 0, the earliest sense | at least 92 | 183.41 | mV | fs_hot | 183.41 | 271.29 | met on the schematic |
| Split between the latch nodes as the tail starts to conduct, default trim code | at least 60 | 238.26 | mV | fs_hot | 238.26 | 285.88 | met on the schematic |
| SAE at 50% less iso at 90% in read 10, least over the eight trim codes | at least 0 | 75.5 | ps | ff_hot | 75.5 | 168.9 | met on the schematic |
| Peak of SAE while a write is held for 100 us | at most 180 | 0.12837 | mV | ff_hot | 0.051093 | 0.12837 | met on the schematic |
| Change of Q from its last read while a write is held for 100 us | at most 180 | 0.0010658 | mV | ff_hot | 0.00038184 | 0.0010658 | met on the schematic |
| Block supply current of a write held for 100 us, less the same blocks deselected | at most 100 | 33.959 | nA | ff_hot | -0.011883 | 33.959 | met on the schematic |
| Drain currents of two identical nfet_01v8 at the same bias, difference in a mismatch sample | at least 0.1 | 3.6054 | % | tt sample 10 | 3.6054 | 102.91 | met |
| Named clkdlybuf4s50_1 cells between act and the latch gate in the routed netlist | at least 2, at most 2 | 2 | cells | tt | 2 | 2 | met |
| Smallest rise of the model's split at SAE from one trim code to the next | at least 1 | 10.286 | mV | fs_hot | 10.286 | 13.125 | met on the schematic |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense-amplifier offset sigma, untrimmed, fixed-seed mismatch, extracted column | at most 12 | 10.105 | mV | ff_hot, sigma of 30 samples | 9.5082 | 10.105 | met |
| Sense-amplifier offset without mismatch, extracted column with its bitlines pulled apart by charge | at least -2, at most 2 | -0.72696 | mV | ff_hot | -0.72696 | -0.44258 | met |
| C(bl) against C(blb), extracted column | at most 1 | 0.2018 | % | tt | 0.2018 | 0.2018 | met |
| C(sa) against C(sab), extracted column | at most 1 | 0.1962 | % | tt | 0.1962 | 0.1962 | met |
| Coupling of sa against that of sab to sae, extracted column | at most 5 | 0.0386 | % | tt | 0.0386 | 0.0386 | met |
| Coupling of sa against that of sab to iso, extracted column | at most 5 | 1.3152 | % | tt | 1.3152 | 1.3152 | met |
<!-- end generated results -->

The macro bench's CPU time and memory are in `doc/macro_cost.md`, the crossings in
`doc/crossings.md`, the model in `doc/model.md` and the flow in `doc/flow.md`.

## Replica timing

The split at SAE is split = dV_det m / k + S (t_det - t_lead), with k = 8 - TRIM enabled replica
cells, m the replica bitline's whole capacitance against a read bitline's, dV_det how far RBL
falls before the detector trips, S the bitline's slope and t_lead how far RWL leads the
wordline. The replica cells draw less than the read current while RBL falls, so the first term
is low by a factor that the model bench measures as sag (`doc/model.md`). Both capacitances are
measured by charge in the replica bench, on the extracted column.

The wordline ends a stage ahead of SAE, and the wordline's rising edge waits for a copy of that
stop path (an inverter loaded as `stop_n` is and one finger of the kill-line driver), so t_lead
tracks the stop across corners and the chain term stays small. `iso` closes only after the
bitlines have stopped, so the latch sees most of the bitline split. The replica bench reports
the split between the latch nodes where SAE reaches 30% of the supply and the tail begins to
conduct, and the read swing, the low bitline's lowest point below the supply in that read. At
the low codes the swing is set by the latch node at 0 V sharing its charge with the bitline once
`iso` reopens in precharge, not by the read itself. Delays run from 50% to 50%: t_lead from RWL
to the wordline, t_rep from RWL to RBL at the trip point, t_det from there to SAE. The iso lead
is SAE at 50% less `iso` at 90%, the least over the eight codes. Drift is the largest shift of
SAE between read 1 and read 10 after the supply ramp, and between the read after a code change
and the settled read at that code.

<!-- begin generated replica timing: scripts/datasheet.py, do not edit by hand -->
Read 10 after the supply ramp, replica bench on the extracted column (signoff run of e590e77):

| Corner | Code | t_lead (ps) | t_rep (ps) | t_det (ps) | Bitline split (mV) | Latch split (mV) | Read swing (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 117 | 52 | 397 | 241 | 195 | 355 |
| tt | 4 | 119 | 79 | 407 | 356 | 283 | 355 |
| tt | 7 | 121 | 195 | 453 | 909 | 611 | 860 |
| ss_cold | 0 | 160 | 93 | 596 | 226 | 196 | 258 |
| ss_cold | 4 | 162 | 129 | 613 | 334 | 277 | 337 |
| ss_cold | 7 | 167 | 291 | 697 | 1016 | 498 | 1000 |
| ff_hot | 0 | 96 | 34 | 298 | 271 | 197 | 448 |
| ff_hot | 4 | 97 | 55 | 305 | 399 | 286 | 448 |
| ff_hot | 7 | 99 | 149 | 330 | 920 | 640 | 839 |
| sf_cold | 0 | 156 | 62 | 487 | 243 | 186 | 250 |
| sf_cold | 4 | 159 | 93 | 498 | 385 | 266 | 376 |
| sf_cold | 7 | 164 | 216 | 552 | 1203 | 451 | 1181 |
| fs_hot | 0 | 135 | 79 | 513 | 183 | 164 | 334 |
| fs_hot | 4 | 136 | 113 | 530 | 267 | 238 | 334 |
| fs_hot | 7 | 139 | 273 | 607 | 652 | 546 | 633 |

| Corner | C_BL (fF) | C_RBL (fF) | m | Smallest split step (mV) | t_det - t_lead, codes 0 and 7 (ps) | iso lead (ps) | Drift (ps) |
|---|---|---|---|---|---|---|---|
| tt | 45.4 | 16.5 | 0.36 | 14.7 | 279.9 | 108.2 | 3.0 |
| ss_cold | 46.9 | 15.4 | 0.33 | 12.2 | 436.6 | 168.9 | 4.9 |
| ff_hot | 44.1 | 16.2 | 0.37 | 15.3 | 202.6 | 75.5 | 2.1 |
| sf_cold | 44.2 | 14.5 | 0.33 | 14.1 | 331.4 | 107.6 | 2.9 |
| fs_hot | 47.5 | 15.6 | 0.33 | 11.0 | 377.8 | 157.9 | 1.9 |
<!-- end generated replica timing -->

## Building and signing off

The project needs ngspice, Yosys (with read_slang), Icarus Verilog 13 (`iverilog` and `vvp`),
OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), Magic,
netgen and KLayout, the SKY130 PDK under `PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy,
pytest, matplotlib (for `make datasheet` only) and the klayout module, and `signoff`, the
project's sign-off tool.

    make          # synthesise and route the logic, make the tables and first-cut sizes, draw the column, run the macro bench at tt
    make layout   # draw the column into build/layout/ocarina_column.gds (needs a Python with klayout in PYTHON_EXE)
    make test     # pytest, then signoff run on signoff/ocarina.toml and signoff/ocarina_column.toml, whole
    make crossings   # outside CI: shortest benches and the macro at the crossings, into doc/crossings.md
    make flow     # the stock flow on the logic into build/flow, and its figures
    make datasheet RUN_COMMIT=abc1234   # outside CI: the datasheet's tables and plots from the signoff run in build/signoff

`signoff/ocarina_column.toml` judges the drawn column alone: Magic and KLayout DRC, netgen LVS,
the extraction, the offset and the capacitance balance. `make test` runs it beside
`signoff/ocarina.toml` and prints its log last. `signoff run` ends with one verdict line, and only
SIGNOFF PASS is signed off. While parts are
missing it ends SIGNOFF OPEN, with every failing item listed in `signoff/pending` together with
its reason. `.ci/run` installs what the build uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file; the column, replica, row decoder and top are typed out by `scripts/gen_netlists.py` |
| `rtl/ocarina_ctrl.sv` | sequencing logic, synthesised by `scripts/synth_ctrl.tcl` into `build/ctrl` and routed by the stock flow into `build/flow` |
| `rtl/ocarina_model.sv` | real-number model of the macro: the logic's RTL and a periphery timed from a table of block runs |
| `flow/ocarina_ctrl/` | the stock flow's configuration, SDC and hooks, run by `scripts/flow_ctrl.sh` (`doc/flow.md`) |
| `benches/model.py` | the model bench: block runs, the model's table, the model in Icarus and one transistor read |
| `benches/logic/` | the logic bench and reset test in Icarus, around the model |
| `benches/` | ngspice testbenches; `macro_stimulus.inc` and `phases_stimulus.inc` are written by `scripts/make_stimulus.py` |
| `ocarina/` | tables, first-cut sizing, stimulus pattern and the Python measurements |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the datasheet with its plots (`scripts/datasheet.py`), the model, the flow, design review, design failures, the drawn column with its picture (`make layout-picture`), the macro bench's cost and the crossings |
| `scripts/draw_column.py` | the column's layout, drawn rectangle by rectangle on the kit's layers |
| `scripts/crossings.py` | runs the crossings and writes `doc/crossings.md` |
| `tests/` | pytest tests, their cases and the planted faults |
