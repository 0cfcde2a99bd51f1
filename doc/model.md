# Real-number model

`rtl/ocarina_model.sv` is the macro as SystemVerilog. It uses the logic's own RTL
(`rtl/ocarina_ctrl.sv`) and a timed model of the periphery, so a testbench sees the same ports and
the same sequencing as on the transistors. The periphery takes every delay from a table of one
corner. A read's access time is

    access = clk_to_wl_en + wl_en_to_rwl + t_rep + t_det + sae_to_q

and its split at SAE is

    split = dV_det m sag / k + S (t_det - t_lead),    k = 8 - TRIM

where t_rep, t_det, t_lead and sag are taken at the read's own code. The plan's equation has no
sag: it assumes that the replica cells draw the read current all the way down to the detector's
trip. They draw much less (see below), so the model measures by how much. Nothing in the table is typed in.
The model bench measures every entry at each corner from block runs of the transistors, writes the
table into its run folder, runs the model from that table, and holds the model against a
transistor read of the whole macro.

## Table

Every delay is taken from 50% to 50%, except that RBL is taken where it crosses the detector's trip
point.

| Key | Measured as | Block run |
|---|---|---|
| `clk_to_wl_en_ns` | CLK rising to `wl_en` rising, averaged over the two reads (in a write `wl_en` waits for `wr_en`) | logic |
| `clk_to_pre_off_ns` | CLK rising to `pre_n` rising | logic |
| `clk_to_pre_on_ns` | CLK falling to `pre_n` falling, through the delay chain | logic |
| `wl_en_to_rwl_ns` | `wl_en` to the always-on replica wordline, default code | replica |
| `rep_ns_C` | RWL to RBL at the trip point, code C | replica |
| `det_ns_C` | RBL at the trip point to SAE, code C | replica |
| `lead_ns_C` | RWL to the selected wordline, code C | replica |
| `sae_to_q_ns` | SAE to Q, the slower of Q rising and Q falling, default code | replica |
| `pre_on_to_sae_low_ns` | `pre_n` falling to SAE falling, default code | replica |
| `write_ns` | `wl_en` rising to the written cell's two nodes crossing | replica |
| `dv_det_v` | supply less the detector's trip point | replica |
| `load_ratio` | m = C_RBL / C_BL, both by a 5 uA, 1 ns charge step into the floating line | replica |
| `slew_v_per_ns` | S = I_read / C_BL, with I_read drawn by a cell whose wordline and bitlines are held at the supply | replica |
| `sag_C` | I_read over the replica cells' mean current while RBL falls to the trip, C_RBL dV_det / (k t_rep), at code C; that is S k t_rep / (m dV_det) | replica |

The replica run holds the replica, the row decoder and one extracted column, with the other 15
columns' gates and wiring lumped on SAE, `iso`, the two wordlines read, `pre_n` and `wr_en`, and Q
loaded by a flip-flop and 10 fF as in the macro bench. `wl_en` comes from a kit and3 stopped by a
done flop, `pre_n` from a buf_8 and `wr_en` from an and3 gated by `pre_n` and a buf_4, kit cells
that stand in for the logic's. After the supply ramp it writes word 5 twice (the second write flips a known cell
and gives `write_ns`) and word 6 once. At each code it then reads words 5, 6 and 5. The second and
third reads, which move Q both ways, are measured, because the first read after a change of code
can carry history. A charge step on the floating bitline and RBL ends the run. The logic run
holds the logic as the stock flow routed it, `build/flow/ocarina_ctrl.spice` (the netlist that
the macro bench simulates), driving the row decoder, with the 16
columns' and the replica's gates and wiring lumped on the outputs that load a measured path
(`pre_n`, `wr_en` and `rd_en`), and the replica's group gates on the replica select line.
Its data inputs and SAE are held low, so `wl_en` falls with the clock there, which leaves its
rising edge as it is in the macro.

## The bench

`benches/model.py` is a command bench. At each corner it writes three decks into `$SIGNOFF_DIR`
around `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the kit's standard cells, and runs them one at a
time on one ngspice thread. The replica run (`benches/model_replica.inc`) covers 350 ns and the
logic run (`benches/model_logic.inc`) 160 ns. The transistor read (`benches/model_read.inc`) is the
whole macro with its logic, placed as in the macro bench from `build/bench/macro_top.inc`, with the
macro bench's input buffers, trim sources and Q loads. After power-up and reset it reads word 10,
which the cell seeds leave at all ones, and then word 5, at all zeros, at the macro bench's 20 MHz
timing, so Q rises from its cleared state and then every bit falls. The transistor access is the
slowest CLK to Q of the bits that change. The transistor read needs nothing from the block runs,
so it runs beside them, each on one ngspice thread, and the bench takes about two minutes of wall
time a corner (110 s at tt, 215 s of CPU, 2.8 GiB).

Once the block runs are done the model is compiled in Icarus with the kit's functional cells
and run by `benches/model_tb.sv`, which writes a pattern and its inverse into two words at each code
and reads them back, so that the second read changes every bit of Q. CLK to Q is taken from the
model's Q and checked against its `access_ns` output.

The cells of every deck start from a checkerboard with `.ic`, because a symmetric cell would
otherwise ramp up at its metastable point. The decks use Gear integration with `trtol=1`, as the
replica bench does. The transistor read's deck from the tt run was run again with ngspice under
signoff's start-up file, with the solver settings changed:

| Settings | Analysis time (s) | Read access (ns) |
|---|---|---|
| Gear, `trtol=1` (kept) | 167 | 1.2370 |
| Gear, `trtol=1`, bypass | 148 | 1.2362 |
| the macro bench's: trapezoidal, default `trtol`, bypass, 10 ns step limit | 80 | 1.2917 |

The macro bench's settings put this read 4.4% late, which agrees with the macro bench's own
1.293 ns at tt, so the comparison uses the tighter settings.

The bench prints, under `model.`:

| Figure | Meaning |
|---|---|
| `access_error_pct` | model against transistors at the default code, held by the row `model_access` |
| `access_codeC_ns`, `split_codeC_mv` | the model's CLK to Q and split at code C |
| `split_step_min_mv` | smallest rise of the model's split from one code to the next, held by the project row `model_split_step` |
| `transistor_access_ns` | the transistor read's slowest CLK to Q |
| `transistor_*_ns`, `table_*_ns` | the stages of the slowest transistor read beside the table's, for finding a stage that the model misses |
| `block_split_codeC_mv` | the replica run's own bitline split at SAE |
| `read_errors`, `transistor_bits_correct` | words read wrong by the model, and bits read right in the transistor read |

It fails if any simulation fails, a measurement is missing, the model's testbench does not finish,
or the model's Q disagrees with its own `access_ns`.

## Results

The model's access time and split at every code and corner, beside the transistors', are in
`doc/datasheet.md`, from the signoff run that it names.

## The replica cells' sag

With the plan's equation (sag = 1) the model's split was 0.62 to 0.75 of the transistors' at every
code and corner, and at sf_cold it fell by 0.2 mV from code 0 to code 1, so the project row
`model_split_step` failed there (CI run of 5f5e5ef). The replica term dV_det m / k assumed that the
replica cells discharge RBL at the read current. At tt and code 4 that gives 82 mV, but RBL takes
62 ps to reach the trip, while one cell at the read current would take it there in 26 ps, and
the bitline meanwhile falls S t_rep = 198 mV. The cells turn on with the replica wordline's edge,
and their current sags as RBL falls 0.88 V. The bench now measures that as sag, 1.5 to 4 over the
codes and corners, and the model multiplies the replica term by it. The split step at sf_cold
became 5.5 mV (`signoff sim signoff/ocarina.toml model --corner sf_cold`).

With the sag term the model's split follows the transistors' at every code within about 20%.
In the CI run of 13c00f8, after the isolation devices were doubled and the wordline's lead was
set again, it was above the transistors' at the low codes (by up to 19% at fs_hot, code 0) and at
the default code (3 to 13%), and below them at code 7 at the cold corners (by up to 15% at
sf_cold). Two approximations remain. S = I_read / C_BL takes the cell's current with its bitline
at the supply and the whole bitline capacitance, while in a read the current falls with the
bitline and the sense node behind the isolation devices joins the bitline's load with a lag. And
t_det - t_lead counts the bitline as falling at S from the wordline's 50% point. The model uses
the split only to call a read unknown below 72 mV, and the split of every code at every corner is
above 170 mV on the transistors, so neither changes a read's outcome.

Since the wordline ends from the detector's stop path, a stage ahead of SAE, the term
S (t_det - t_lead) counts the bitline as falling until SAE while it stops 100 to 270 ps earlier.
The model's split is therefore well above the transistors' at every code (at tt in the model
bench, 800 mV against 168 mV at code 0). The model still uses its split only to call a read
unknown below 72 mV, which no code reaches, so its reads and access times are unchanged, and the
row `model_split_step` still holds it to rise at every code step. Its split figures are not a
prediction of the transistors' until the model takes the wordline's end into its equation.

## Changes to the model

Two things in `rtl/ocarina_model.sv` were changed once the model met its benches:

- The precharge check compared `pre_n` with `wl_en` and `wr_en`, but `pre_n` rises after `wl_en`
  at each corner run (0.240 against 0.222 ns at tt), because precharge only has to be off before
  the wordline. Every access counted as a contention and cleared the word, so every read gave an
  unknown Q. The check now uses a wordline that rises `wl_en_to_rwl_ns + lead_ns` after `wl_en`
  and falls `wl_en_to_rwl_ns` after it (the wordline's falling edge has no lead stages). The
  write drivers are left out of it, because the logic gates `wr_en` with `pre_n`, and the model's
  `wr_en` led `pre_n` only because each takes its own delay from CLK.
- Q was cleared only on a change of `q_clr_n`, and its `initial q = 'x` could run after the reset
  had cleared it at time zero. The clear is now taken as a level, in a loop that starts Q unknown
  and then follows `q_clr_n` (the reset test found this; see the design failures).

The ports, table keys and both equations are unchanged.

## Planted fault

`tests/faults/replica_enable_wrong_bit.patch` decodes the replica's four-cell group from TRIM[0]
instead of TRIM[2], so codes 0 to 7 enable 8, 3, 6, 1, 8, 3, 6 and 1 cells. The model's k still
follows the code, so the fault reaches the model through t_rep and t_det, which shorten as more
cells pull RBL. Applied to a copy of the project (`patch -p1`, `make build`, which does not remake
the patched netlist, then `signoff sim signoff/ocarina.toml model --corner tt`) at 3964bbf, before
the model had its sag term, it gave:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| model split (mV) | 286 | 326 | 304 | 451 | 327 | 388 | 413 | 714 |
| transistor split (mV) | 421 | 596 | 457 | 1046 | 421 | 596 | 457 | 1046 |

`split_step_min_mv` was -123.5 mV at the step from code 3 to code 4, and the row `model_split_step`
failed. The access error stayed at 0.32%, because the transistor read sees the same k as the block
runs. With the sag term the model's split follows the transistors' more closely, so the same
fault drops it further at that step. signoff plants the fault at every corner in CI.
