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
of the two SAE driver stages, its falling edge does not. When the replica bitline falls through
the detector threshold, SAE rises, and with it `iso`, which closes the isolation devices between
the bitlines and the sense latches. SAE fires the latches, opens the output latches, ends the
wordline and the replica wordlines through a third input of their row gates, and sets a done flop
in the logic that drops `wl_en`. When CLK falls, the done flop clears, precharge comes back after
a chain of three kit delay cells, and SAE falls.

In a write, the write drivers pull one bitline of each column low while the wordline is high.
The write drivers are gated by the buffered `pre_n`, so they never start while precharge is on.
`iso` is high through every write, so the sense latches stay off the bitlines. The replica
bitline stays precharged in writes and idle cycles, because its precharge is released only in a
read, so SAE can't fire however long CLK stays high.

## Results

The figures below come from the `signoff run` that `make test` starts in `.ci/run`, on a clean
clone of commit 13c00f8 (`signoff run -j 6 signoff/ocarina.toml` beside `signoff run -j 2
signoff/ocarina_column.toml`, 26.4 minutes of wall time on 8 cores), at the default code. Both
configurations ended SIGNOFF PASS. In every bench that holds a column the column is its C-only
extraction from the drawn layout (**extracted**). The row decoder, replica and other periphery
are schematics, and the logic is the stock flow's routed netlist with its extracted wire loads.
signoff's own status says "on the schematic" for these rows because not every block is drawn. The
cell-only benches (SNM, write trip) are on the bit cell's **schematic**, and the model's rows
compare the **model** with a transistor read. `doc/datasheet.md` has every corner's figures.

| Row | Limit | tt | Worst corner | Netlist |
|---|---|---|---|---|
| Function (bits correct of 512) | 512 | 512 | 512 at every corner | extracted column |
| Read access, CLK to Q | at most 4.0 ns (stretch 3.0) | 1.30 ns | 2.05 ns (ss_cold) | extracted column |
| Bitline split at SAE, macro | at least 100 mV | 379 mV | 251 mV (fs_hot) | extracted column |
| Sense offset sigma, 30 seeds | at most 12 mV | 8.97 mV | 9.05 mV (ff_hot); 9.11 mV in the column's own configuration | extracted column |
| Sense offset without mismatch (project row) | within 2 mV | 0.23 mV | 0.23 mV (sf_cold) | extracted column |
| C(bl) against C(blb), C(sa) against C(sab) (project rows) | at most 1% | 0.22%, 0.35% | the same at every corner | extraction |
| Read SNM, -20 and 85 C | at least 140 mV | 409 mV (85 C) | 326 mV (sf_cold, 85 C) | schematic cell |
| Write trip, -20 and 85 C | at least 300 mV | 579 mV (85 C) | 357 mV (fs_hot, 85 C) | schematic cell |
| Supply current, 20 MHz alternating | at most 80 uA at tt | 75.6 uA | 139.3 uA at ff_hot (not held to the row) | extracted column |
| Precharge off before WL or write driver (project row) | at least 50 ps | 318 ps | 265 ps (ff_hot) | extracted column |
| Precharge on after WL and write driver (project row) | at least 50 ps | 1077 ps | 840 ps (ff_hot) | extracted column |
| Held write, SAE peak and Q change over 100 us (project rows) | at most 180 mV | 0.31 mV, 0.01 mV | 0.50 mV, 0.06 mV (ff_hot) | extracted column |
| Replica split step, lead margin, code-0 split (project rows) | at least 1 mV, 1 ps, 92 mV | 8.6 mV, 55 ps, 257 mV | 6.9 mV (sf_cold), 45 ps (ff_hot), 179 mV (fs_hot) | extracted column |
| Latch split at the default code (project row) | at least 60 mV | 112 mV | 93 mV (fs_hot) | extracted column |
| Bitline split at the default code (project row) | 150 to 500 mV | 346 mV | 247 and 424 mV (fs_hot, sf_cold) | extracted column |
| Model against transistors, access at the default code | within 15% | 0.03% | 0.09% (fs_hot) | model against extracted column |
| Model split step (project row) | at least 1 mV | 7.2 mV | 5.2 mV (sf_cold) | model |
| Logic bench, reset test (Icarus) | 0 failures, 0 unknown outputs | 0, 0 (1397 checks in 13 cases, 41 outputs) | | RTL in the model |
| Stock flow: setup and hold slack, violations, delay cells | at least 0 ns, 0 ns; 0; 3 | 0.698 ns, 0.653 ns; 0; 3 | slow and fast Liberty with 5% derate | routed logic |
| Array standby leakage at ff_hot, after reset (stretch) | at most 400 nA | | 5376 nA, **missed** (the cells 1003 nA; whole macro 10.1 uA) | extracted column |

The worst read at tt breaks down into CLK to `wl_en` 0.24 ns, `wl_en` to the wordline 0.49 ns,
RWL to RBL at the detector's trip 0.06 ns, RBL to SAE 0.25 ns and SAE to Q 0.43 ns. A cycle at tt
takes 6.80 pJ: array 0.11, column periphery 3.33, replica 1.14, row decoder 0.67 and logic
1.55 pJ. Doubling the isolation devices raised the supply current at tt from 68.1 to 75.6 uA,
mostly in the columns and in the replica's isolation driver. The macro bench's CPU time and memory
are in `doc/macro_cost.md`, the crossings in `doc/crossings.md`, the model in `doc/model.md` and
the flow in `doc/flow.md`.

The offset sigma is an estimate from 30 samples, so it carries about 13% of its own value as a
standard error. At 9.11 mV the one-sided 95% bound on the sigma is about 11.7 mV, under the 12 mV
limit. `iso` rises after SAE in the macro, and more slowly since the isolation devices were
doubled, so the isolation devices still conduct as the tail turns on (see "Isolation closing after
the tail turns on" and "Isolation edge slower with the wider isolation" in `doc/failures.rst`).

## Replica timing

The split at SAE is split = dV_det m / k + S (t_det - t_lead), with k = 8 - TRIM enabled replica
cells, m the replica bitline's whole capacitance against a read bitline's, dV_det how far RBL
falls before the detector trips, S the bitline's slope and t_lead how far RWL leads the
wordline. The replica cells draw less than the read current while RBL falls, so the first term
is low by a factor that the model bench measures as sag (`doc/model.md`). Both capacitances are
measured by charge in the replica bench. On the extracted column
a read bitline is 40 to 44 fF and RBL 14 to 16 fF, so m = 0.35 to 0.36, and the detector trips
650 to 930 mV below the supply.

The latch's own nodes lag the bitlines through the isolation devices, two 0.84/0.15 um fingers a
side, so t_lead is held to about 0.76 of t_det, and the replica bench also reports the split
between the latch nodes where SAE reaches 30% of the supply and the tail begins to conduct. For
read 10 after a supply ramp (t_lead from RWL to the wordline, t_rep from RWL to RBL at the trip
point, t_det from there to SAE, all at 50%):

| Corner | Code | t_lead (ps) | t_rep (ps) | t_det (ps) | Bitline split (mV) | Latch split (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 176 | 41 | 230 | 257 | 60 |
| tt | 4 | 178 | 62 | 239 | 346 | 112 |
| tt | 7 | 182 | 154 | 280 | 783 | 401 |
| ss_cold | 0 | 263 | 69 | 340 | 251 | 57 |
| ss_cold | 4 | 266 | 96 | 355 | 347 | 108 |
| ss_cold | 7 | 273 | 224 | 433 | 861 | 367 |
| ff_hot | 0 | 135 | 27 | 181 | 273 | 66 |
| ff_hot | 4 | 137 | 44 | 186 | 361 | 117 |
| ff_hot | 7 | 141 | 118 | 209 | 756 | 412 |
| sf_cold | 0 | 193 | 48 | 260 | 315 | 61 |
| sf_cold | 4 | 197 | 71 | 268 | 424 | 104 |
| sf_cold | 7 | 204 | 169 | 313 | 1004 | 329 |
| fs_hot | 0 | 236 | 59 | 303 | 179 | 47 |
| fs_hot | 4 | 238 | 85 | 319 | 247 | 93 |
| fs_hot | 7 | 243 | 206 | 389 | 560 | 347 |

| Corner | C_BL (fF) | C_RBL (fF) | m | Smallest split step (mV) | t_det - t_lead, codes 0 and 7 (ps) | Drift (ps) |
|---|---|---|---|---|---|---|
| tt | 41.8 | 14.7 | 0.35 | 8.6 | 54.7 | 3.3 |
| ss_cold | 43.1 | 15.1 | 0.35 | 8.0 | 76.9 | 4.8 |
| ff_hot | 40.5 | 14.5 | 0.36 | 8.2 | 45.1 | 1.5 |
| sf_cold | 40.7 | 14.0 | 0.35 | 6.9 | 66.5 | 3.4 |
| fs_hot | 43.5 | 15.7 | 0.36 | 7.8 | 67.3 | 2.4 |

Drift is the largest shift of SAE between read 1 and read 10 after the supply ramp, and between
the read after a code change and the settled read at that code. These figures come from
`signoff sim signoff/ocarina.toml replica --corner CORNER` at commit 161f696.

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
| `benches/` | ngspice testbenches; `macro_stimulus.inc` is written by `scripts/make_stimulus.py` |
| `ocarina/` | tables, first-cut sizing, stimulus pattern and the Python measurements |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the datasheet with its plots (`scripts/datasheet.py`), the model, the flow, design review, design failures, the drawn column with its picture (`make layout-picture`), the macro bench's cost and the crossings |
| `scripts/draw_column.py` | the column's layout, drawn rectangle by rectangle on the kit's layers |
| `scripts/crossings.py` | runs the crossings and writes `doc/crossings.md` |
| `tests/` | pytest tests, their cases and the planted faults |
