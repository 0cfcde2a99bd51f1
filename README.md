# ocarina-latch

ocarina-latch is a 256-bit synchronous SRAM macro, 16 words of 16 bits in 6T cells, for SKY130
(nfet_01v8 and pfet_01v8 at 1.62 to 1.98 V, -20 to 85 C). It buffers sensor samples in the
always-on hub of a wearable patch. A rising clock edge starts one read or one write. The sense
amplifiers are clocked latches behind PMOS isolation devices, and they are fired by a replica
bitline rather than an inverter chain, so the sense timing follows the cell read current over
corners. A 3-bit trim code on pins sets how many replica cells discharge the replica bitline
(k = 8 - TRIM), so the timing can be moved after silicon.

This is a first cut. Every block is a schematic with estimated wire loads, and the logic is the
synthesised kit netlist. One column is drawn (see `doc/column_layout.rst`) and is signed off alone
in `signoff/ocarina_column.toml`; the macro benches do not use its extraction yet.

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
the detector threshold, SAE rises. SAE isolates the bitlines from the sense latches and fires them, opens the output
latches, and sets a done flop in the logic that drops `wl_en`. When CLK falls, the done flop
clears, precharge comes back after a chain of three kit delay cells, and SAE falls.

In a write, the write drivers pull one bitline of each column low while the wordline is high.
The write drivers are gated by the buffered `pre_n`, so they never start while precharge is on.
The replica bitline stays precharged in writes and idle cycles, because its precharge is released
only in a read, so SAE can't fire however long CLK stays high.

## Results

All figures are from the schematic (transistors, estimated wire loads, synthesised logic as kit
cells) in `signoff sim signoff/ocarina.toml BENCH --corner CORNER` runs at the default code.
The macro's tt column, the held write, standby and replica figures are from the re-ratioed
replica. The macro's other corners and the offset, SNM and write-trip rows are from the first
cut (m = 16) and have yet to be rerun. Nothing is from an extracted layout or a model yet.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Function (bits correct of 512) | 512 | 512 | 512 at every corner |
| Read access, CLK to Q | at most 4.0 ns (stretch 3.0) | 1.17 ns | 2.32 ns (ss_cold, first cut) |
| Bitline split at SAE | at least 100 mV | 517 mV | 1589 mV (fs_hot, first cut) |
| Sense offset sigma, 30 seeds | at most 12 mV | 8.6 mV | 8.8 mV (ff_hot) |
| Read SNM, -20 and 85 C | at least 140 mV | 409 mV | 326 mV (sf_cold, 85 C) |
| Write trip, -20 and 85 C | at least 300 mV | 579 mV | 357 mV (fs_hot, 85 C) |
| Supply current, 20 MHz alternating | at most 80 uA at tt | 63.9 uA | 83.6 uA at ff_hot (first cut, not held to the row) |
| Precharge off before WL or write driver (project row) | at least 50 ps | 300 ps | 201 ps (ff_hot, first cut) |
| Precharge on after WL and write driver (project row) | at least 50 ps | 1003 ps | 826 ps (ff_hot, first cut) |
| Held write, SAE peak and Q change over 100 us (project rows) | at most 180 mV | 0.19 mV, 0.10 mV | 0.40 mV, 0.11 mV (ff_hot) |
| Array standby leakage at ff_hot (stretch) | at most 400 nA | | 3464 nA, missed (cells 1003 nA, column periphery the rest; whole macro 8.9 uA) |
| Model against transistors | within 15% | not built | |
| Replica split step, lead margin, code-0 split (project rows) | at least 1 mV, 1 ps, 92 mV | 14.2 mV, 15.7 ps, 218 mV | 11.7 mV (sf_cold), 13.0 ps (ff_hot), 141 mV (fs_hot) |

The worst read at tt breaks down into CLK to `wl_en` 0.23 ns, `wl_en` to the wordline 0.48 ns,
RWL to RBL at 50% 0.06 ns, RBL to SAE 0.23 ns and SAE to Q 0.35 ns, with RWL 0.18 ns ahead of the
wordline. The macro bench took 10.7 minutes of CPU time at tt on one thread.

The macro's 517 mV split at tt is partly its integrator's. Run with gear and trtol=1, as the
replica bench is, the same deck gives 383 mV (the replica bench gives 381 mV at the default code),
t_lead 0.19 ns, RBL to SAE 0.21 ns and a read access of 1.10 ns, but takes 29 minutes of CPU time.
The default trapezoidal steps put RWL 9 ps closer to the wordline and SAE 13 ps later.

The replica sets the split as split = dV_det m / k + S (t_det - t_lead), with k = 8 - TRIM
enabled replica cells. RBL carries m = 0.67 to 0.69 of a bitline's whole capacitance, the detector
trips dV_det = 650 to 930 mV below the supply, and RWL leads the wordline by 0.90 to 0.95 of t_det
at code 0. A bitline falls at S = 4 to 8 V/ns here, so a lead of 0.8 t_det would put the default
code over 500 mV at sf_cold. The replica bench gives, for read 10 after a supply ramp (t_lead from
RWL to the wordline, t_rep from RWL to RBL at the trip point, t_det from there to SAE, all at 50%):

| Corner | Code | t_lead (ps) | t_rep (ps) | t_det (ps) | Split (mV) |
|---|---|---|---|---|---|
| tt | 0 | 192 | 38 | 208 | 218 |
| tt | 4 | 194 | 57 | 216 | 381 |
| tt | 7 | 197 | 147 | 257 | 1167 |
| ss_cold | 0 | 283 | 61 | 305 | 214 |
| ss_cold | 4 | 286 | 87 | 320 | 379 |
| ss_cold | 7 | 292 | 211 | 397 | 1191 |
| ff_hot | 0 | 150 | 26 | 163 | 228 |
| ff_hot | 4 | 151 | 41 | 168 | 388 |
| ff_hot | 7 | 154 | 113 | 191 | 1147 |
| sf_cold | 0 | 213 | 43 | 235 | 277 |
| sf_cold | 4 | 215 | 64 | 243 | 451 |
| sf_cold | 7 | 221 | 158 | 288 | 1297 |
| fs_hot | 0 | 257 | 54 | 272 | 141 |
| fs_hot | 4 | 259 | 78 | 288 | 270 |
| fs_hot | 7 | 262 | 197 | 358 | 878 |

| Corner | C_BL (fF) | C_RBL (fF) | m | Smallest split step (mV) | t_det - t_lead, codes 0 and 7 (ps) | Drift (ps) |
|---|---|---|---|---|---|---|
| tt | 21.8 | 14.7 | 0.67 | 14.2 | 15.7 | 2.8 |
| ss_cold | 22.6 | 15.1 | 0.67 | 15.7 | 21.9 | 4.6 |
| ff_hot | 21.1 | 14.5 | 0.69 | 14.9 | 13.0 | 1.3 |
| sf_cold | 21.1 | 14.0 | 0.67 | 11.7 | 22.8 | 2.6 |
| fs_hot | 23.0 | 15.7 | 0.68 | 14.9 | 15.3 | 2.4 |

Drift is the largest shift of SAE between read 1 and read 10 after the supply ramp, and between
the read after a code change and the settled read at that code. A code change moves nothing by
more than 0.5 ps. The first read after power-up is 3 to 5 ps slower than the tenth at every code,
the same at every code, so it comes from the column's first read rather than the replica.

## Building and signing off

The project needs ngspice, Yosys (with read_slang), the SKY130 PDK under `PDK_ROOT` (default
`/opt/pdk`), Python 3 with NumPy, pytest and the klayout module, and `signoff`, the project's sign-off tool.

    make          # synthesise the logic, make the tables and first-cut sizes, draw the column, run the macro bench at tt
    make layout   # draw the column into build/layout/ocarina_column.gds (needs a Python with klayout in PYTHON_EXE)
    make test     # pytest, then signoff run signoff/ocarina.toml, whole

`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While parts are
missing it ends SIGNOFF OPEN, with every failing item listed in `signoff/pending` together with
its reason. `.ci/run` installs what the build uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file; the column, replica, row decoder and top are typed out by `scripts/gen_netlists.py` |
| `rtl/ocarina_ctrl.sv` | sequencing logic, synthesised by `scripts/synth_ctrl.tcl` into `build/ctrl` |
| `benches/` | ngspice testbenches; `macro_stimulus.inc` is written by `scripts/make_stimulus.py` |
| `ocarina/` | tables, first-cut sizing, stimulus pattern and the Python measurements |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design failures and the drawn column with its picture (`make layout-picture`) |
| `scripts/draw_column.py` | the column's layout, drawn rectangle by rectangle on the kit's layers |
| `tests/` | pytest tests, their cases and the planted faults |
