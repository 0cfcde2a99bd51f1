# ocarina-latch

ocarina-latch is a 256-bit synchronous SRAM macro, 16 words of 16 bits in 6T cells, for SKY130
(nfet_01v8 and pfet_01v8 at 1.62 to 1.98 V, -20 to 85 C). It buffers sensor samples in the
always-on hub of a wearable patch. A rising clock edge starts one read or one write. The sense
amplifiers are clocked latches behind PMOS isolation devices, and they are fired by a replica
bitline rather than an inverter chain, so the sense timing follows the cell read current over
corners. A 3-bit trim code on pins sets how many replica cells discharge the replica bitline
(k = 8 - TRIM), so the timing can be moved after silicon.

This is a first cut. Every block is a schematic with estimated wire loads, and the logic is the
synthesised kit netlist. Nothing is drawn yet.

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
       | drivers   |RWL | output latch               |SAE+-----^---------+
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
the CLK pin drives through its own gate. The row decoder raises one wordline and the replica
wordline through identical gates. When the replica bitline falls through the detector threshold,
SAE rises. SAE isolates the bitlines from the sense latches and fires them, opens the output
latches, and sets a done flop in the logic that drops `wl_en`. When CLK falls, the done flop
clears, precharge comes back after a chain of three kit delay cells, and SAE falls.

In a write, the write drivers pull one bitline of each column low while the wordline is high.
The write drivers are gated by the buffered `pre_n`, so they never start while precharge is on.
The replica bitline stays precharged in writes and idle cycles, because its precharge is released
only in a read, so SAE can't fire however long CLK stays high.

## Results

All figures are from the schematic (transistors, estimated wire loads, synthesised logic as kit
cells) in `signoff sim signoff/ocarina.toml BENCH --corner CORNER` runs of this revision, with the
replica at m = 16 and the default code. Nothing is from an extracted layout or a model yet.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Function (bits correct of 512) | 512 | 512 | 512 at every corner |
| Read access, CLK to Q | at most 4.0 ns (stretch 3.0) | 1.52 ns | 2.32 ns (ss_cold) |
| Bitline split at SAE | at least 100 mV | 1773 mV | 1589 mV (fs_hot) |
| Sense offset sigma, 30 seeds | at most 12 mV | 8.6 mV | 8.8 mV (ff_hot) |
| Read SNM, -20 and 85 C | at least 140 mV | 409 mV | 326 mV (sf_cold, 85 C) |
| Write trip, -20 and 85 C | at least 300 mV | 579 mV | 357 mV (fs_hot, 85 C) |
| Supply current, 20 MHz alternating | at most 80 uA at tt | 68.5 uA | 83.6 uA at ff_hot (not held to the row) |
| Precharge off before WL or write driver (project row) | at least 50 ps | 272 ps | 201 ps (ff_hot) |
| Precharge on after WL and write driver (project row) | at least 50 ps | 1066 ps | 826 ps (ff_hot) |
| Held write, SAE peak and Q change over 100 us (project rows) | at most 180 mV | 0.17 mV, 0.10 mV | 0.39 mV, 0.12 mV (ff_hot) |
| Array standby leakage at ff_hot (stretch) | at most 400 nA | | 4038 nA, missed (cells 973 nA, column periphery the rest; whole macro 7.6 uA) |
| Model against transistors | within 15% | not built | |

The worst read at ss_cold breaks down into CLK to `wl_en` 0.37 ns, `wl_en` to the wordline
0.44 ns, RWL to RBL at 50% 0.49 ns, RBL to SAE 0.67 ns and SAE to Q 0.41 ns, with RWL 0.07 ns
ahead of the wordline. The macro bench takes 6 to 7.5 minutes of CPU time a corner on one thread
and 2.6 GiB, and prints the energy a cycle of each supply branch, 6.16 pJ in all at tt. The
measurements, and the solver's own error in them, are in `doc/macro_cost.md`.

The split is close to the full supply at every corner. At the default code the detector and SAE
driver (t_det) are still slower than the replica bitline itself (t_rep) at tt, ss_cold and
sf_cold, so the inverter chain sets part of the sense timing there. A detector that trips nearer
the supply is the next step. The replica bench gives these figures for each code (t_rep from RWL at 50% to RBL at 50%,
t_det from RBL at 50% to SAE at 50%, drift as read 1 less read 10 after a supply ramp):

| Corner | Code | t_rep (ps) | t_det (ps) | Split (mV) | Drift (ps) |
|---|---|---|---|---|---|
| tt | 0 | 199 | 331 | 1780 | 6 |
| tt | 4 | 361 | 400 | 1791 | 18 |
| tt | 7 | 1400 | 616 | 1806 | 29 |
| ss_cold | 0 | 276 | 516 | 1632 | 8 |
| ss_cold | 4 | 496 | 676 | 1635 | 24 |
| ss_cold | 7 | 1865 | 1314 | 1631 | 69 |
| ff_hot | 0 | 159 | 244 | 1884 | 6 |
| ff_hot | 4 | 294 | 279 | 1935 | 15 |
| ff_hot | 7 | 1157 | 400 | 2009 | 35 |
| sf_cold | 0 | 184 | 430 | 1635 | 6 |
| sf_cold | 4 | 325 | 554 | 1635 | 18 |
| sf_cold | 7 | 1212 | 1053 | 1631 | 58 |
| fs_hot | 0 | 323 | 378 | 1542 | 13 |
| fs_hot | 4 | 596 | 420 | 1602 | 36 |
| fs_hot | 7 | 2360 | 365 | 1642 | 37 |

At tt, SAE moves by 1.49 ns from code 0 to code 7, steadily with the code. The first read after
power-up is slower than the tenth by up to 69 ps (code 7 at ss_cold), because the floating nodes
of the disabled replica cells start from their power-up level rather than from the last read.

## Building and signing off

The project needs ngspice, Yosys (with read_slang), the SKY130 PDK under `PDK_ROOT` (default
`/opt/pdk`), Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool.

    make            # synthesise the logic, make the tables and first-cut sizes, run the macro bench at tt
    make test       # pytest, then signoff run -j 6 signoff/ocarina.toml, whole
    make crossings  # shortest benches and the macro bench at the range crossings, into doc/crossings.md

`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While parts are
missing it ends SIGNOFF OPEN, with every failing item listed in `signoff/pending` together with
its reason. `.ci/run` installs what the build uses and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file; the column, replica, row decoder and top are typed out by `scripts/gen_netlists.py` |
| `rtl/ocarina_ctrl.sv` | sequencing logic, synthesised by `scripts/synth_ctrl.tcl` into `build/ctrl` |
| `benches/` | ngspice testbenches; `macro_stimulus.inc` is written by `scripts/make_stimulus.py`, the macro bench's top level (`build/bench/macro_top.inc`) by `scripts/macro_top.py` |
| `ocarina/` | tables, first-cut sizing, stimulus pattern and the Python measurements |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design failures, macro bench cost and energy, crossings |
| `tests/` | pytest tests, their cases and the planted fault |
