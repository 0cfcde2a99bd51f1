# Macro bench cost and energy

The macro bench (`benches/macro.sp`) simulates the whole macro with its synthesised logic over the
fixed 3.47 us pattern at 20 MHz. Two things set its cost. Every kit MOS is a subcircuit that carries
its own model copies, so the run holds about 2.6 GiB from its first step whatever it simulates.
The time goes almost all into device evaluation: a 1.2 us piece of the deck spent 77 % of its CPU
time loading the matrix, at about five Newton iterations a time point, and 40 % of its time points
fell in the quiet part of each cycle, where the old 1 ns step limit held the step.

## What the deck does now

| Setting | Where | What it bought at tt |
|---|---|---|
| KLU solver | `[spice] options` | half the time of the default solver (first cut) |
| HSPICE compatibility, `set ngbehavior=hsa` | `[spice] init`, also signoff's default | 3.35 to 2.58 GiB, 896 to 634 s, figures unchanged |
| Step limit 10 ns instead of 1 ns | `.tran 1n {t_stop} 0 10n` | about 15 % of the time |
| Device bypass, `.options bypass=1` | macro deck | about 20 % of the time |
| Blocks at the top level with a probe on each supply terminal | `build/bench/macro_top.inc` | costs 2 to 5 % |

The bench saves only the vectors that the measurement reads (`.save`), and the probes add 36
branch currents to them. Saving is not where the time goes.

Each setting was measured on the deck that `signoff sim` writes (`spec/macro/CORNER/run.sp` in its
run folder), run again directly with ngspice under the same start-up file, with the one option
changed and `rusage all` after the run, on a 1.2 or 1.3 us piece or on the whole pattern. These
were tried and not kept, because each moved figures by more than 1 % or cost time:

| Setting | CPU time | Effect on the figures |
|---|---|---|
| `reltol=2e-3` | 20 % less | read access -1.2 %, precharge margins -6 to -11 %, supply current +3 % (tt) |
| `trtol=10` | 13 % less | read access +2.2 %, supply current +3.9 %, array energy +43 % (tt) |
| Gear integration | 45 % more (921 s at tt) | not compared |
| `vntol=1e-5`, `abstol=1e-10`, `itl4=30` | iterations within 3 % | not compared |

HSPICE compatibility was compared on the full run at tt. On the old deck every figure agrees to
four digits. On the new deck every figure agrees to 0.11 % except the largest split (0.36 %), and
the branch energies agree to 0.06 %. A mismatch run still draws each device apart under it: the
`mismatch_draw` bench holds two identical nfet_01v8 (W = 1 um, L = 0.15 um) at the same bias, and
in ten samples with
`signoff sim signoff/ocarina.toml mismatch_draw --corner tt --samples 10` their drain currents
differ by 3.6 % to 103 % (8.6 % to 101 % with `unset ngbehavior`), and by exactly 0 with
`--samples 0`. The project row `mismatch_draw` keeps that check in CI.

## Before and after

Before is the first cut's deck (commit b22e28f) and after the present one, each run on this
machine as `/usr/bin/time -v signoff sim signoff/ocarina.toml macro --corner C --out DIR` with up to
two more runs beside it. CPU time is the user time of that command and peak memory its maximum
resident size, which covers the ngspice child. Repeated runs of one deck differ by about 5 % in
CPU time. The first cut's own records gave 946 to 1148 s.

| Corner | CPU before (s) | CPU after (s) | Peak before (GiB) | Peak after (GiB) |
|---|---|---|---|---|
| tt | 634 | 421 | 2.58 | 2.58 |
| ss_cold | 649 | 429 | 2.58 | 2.58 |
| ff_hot | 614 | 413 | 2.58 | 2.58 |
| sf_cold | 729 | 451 | 2.58 | 2.58 |
| fs_hot | 603 | 355 | 2.58 | 2.58 |

The figures are those that the bench prints (`ocarina.measure.macro` and the supply-current
`.meas`), from the same runs.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after | sf_cold before | sf_cold after | fs_hot before | fs_hot after |
|---|---|---|---|---|---|---|---|---|---|---|
| bits_correct | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 |
| read_access_ns | 1.5211 | 1.5209 | 2.3205 | 2.3212 | 1.1144 | 1.1145 | 1.9817 | 1.9839 | 1.9014 | 1.9006 |
| bitline_split_mv | 1773.1 | 1773.0 | 1622.6 | 1623.4 | 1904.3 | 1906.0 | 1628.9 | 1628.9 | 1588.7 | 1588.7 |
| bitline_split_max_mv | 1780.6 | 1787.2 | 1625.1 | 1625.3 | 1912.2 | 1912.3 | 1631.4 | 1631.7 | 1592.1 | 1592.2 |
| supply_current_ua | 68.53 | 68.40 | 50.02 | 50.02 | 83.56 | 83.62 | 48.46 | 48.50 | 56.52 | 56.51 |
| precharge_lead_margin_ps | 272.3 | 272.3 | 387.8 | 386.9 | 200.9 | 200.0 | 325.3 | 325.3 | 353.7 | 353.8 |
| precharge_trail_margin_ps | 1065.5 | 1065.4 | 1084.4 | 1083.6 | 825.6 | 825.6 | 1673.8 | 1673.8 | 1243.2 | 1242.7 |
| read_access_cycle | 16 | 16 | 55 | 46 | 54 | 54 | 16 | 63 | 16 | 16 |
| t_clk_wlen_ns | 0.2308 | 0.2308 | 0.3725 | 0.3728 | 0.1823 | 0.1823 | 0.3032 | 0.3035 | 0.2848 | 0.2848 |
| t_wlen_wl_ns | 0.2982 | 0.2982 | 0.4394 | 0.4359 | 0.2438 | 0.2438 | 0.3847 | 0.3809 | 0.3783 | 0.3783 |
| t_rwl_lead_ns | 0.0453 | 0.0453 | 0.0710 | 0.0669 | 0.0548 | 0.0548 | 0.0533 | 0.0492 | 0.0505 | 0.0505 |
| t_rwl_rbl_ns | 0.3764 | 0.3764 | 0.4918 | 0.4918 | 0.3033 | 0.3035 | 0.3384 | 0.3259 | 0.6443 | 0.6431 |
| t_rbl_sae_ns | 0.3939 | 0.3933 | 0.6733 | 0.6555 | 0.2843 | 0.2842 | 0.5463 | 0.5471 | 0.3972 | 0.3980 |
| t_sae_q_ns | 0.2671 | 0.2675 | 0.4145 | 0.4321 | 0.1555 | 0.1555 | 0.4625 | 0.4758 | 0.2473 | 0.2469 |

Every figure moved by less than 0.5 % except the stage delays at ss_cold and sf_cold. Those belong
to the slowest read, and there the slowest read is another cycle after the change (55 to 46 at
ss_cold, 16 to 63 at sf_cold), because several reads lie within a few picoseconds of each other.
Bypass moves single reads by up to 25 ps at ss_cold and 70 ps at sf_cold (cycle 63), which is
within the solver's own error described below.

## On the extracted column

The figures above were taken with the column as a schematic. With the column simulated from its
C-only extraction (about 630 capacitors a column), the isolation held off through writes, every
wordline ended at SAE and the lead stages unloaded, the same command at each corner gave:

| Corner | CPU (s) | Peak (GiB) | bits_correct | read_access_ns | bitline_split_mv | supply_current_ua | precharge lead / trail (ps) |
|---|---|---|---|---|---|---|---|
| tt | 499 | 2.82 | 512 | 1.293 | 564.5 | 68.10 | 321 / 966 |
| ss_cold | 524 | 2.82 | 512 | 1.990 | 581.3 | 58.85 | 514 / 831 |
| ff_hot | 459 | 2.82 | 512 | 0.992 | 701.1 | 110.73 | 260 / 693 |
| sf_cold | 548 | 2.82 | 512 | 1.695 | 777.3 | 58.28 | 482 / 1600 |
| fs_hot | 446 | 2.82 | 512 | 1.663 | 378.1 | 74.92 | 398 / 1132 |

Every corner stays under 10 CPU-minutes. The energy a cycle at tt is 6.13 pJ in all: 0.13 pJ in
the array, 2.90 pJ in the column periphery, 1.01 pJ in the replica, 0.62 pJ in the row decoder
and 1.47 pJ in the logic. At ff_hot it is 10.96 pJ (5.73 pJ in the columns). The supply-current
row holds at tt alone, and ff_hot is printed only.

The macro's split reads high against the replica bench at the default code (564 against 535 mV
at tt, 378 against 369 mV at fs_hot) for the reason given below.

## Numerical accuracy

Both runs use ngspice's default truncation tolerance (`trtol=7`), and that, rather than anything
changed here, limits the figures. The reference below is the same bench run with `reltol=1e-4`
and no bypass (the old deck at ss_cold and sf_cold, the present one at tt). On a 1.3 us piece at
ss_cold it agrees with a `trtol=1` run to 2 ps in every read, so it has converged.

| Figure | Corner | Before | After | Reference |
|---|---|---|---|---|
| read_access_ns | tt | 1.5211 | 1.5209 | 1.5059 |
| supply_current_ua | tt | 68.53 | 68.40 | 66.83 |
| energy_array_pj | tt | | 0.164 | 0.131 |
| energy_replica_pj | tt | | 0.796 | 0.745 |
| energy_logic_pj | tt | | 1.400 | 1.345 |
| energy_total_pj | tt | | 6.156 | 6.015 |
| read_access_ns | ss_cold | 2.3205 | 2.3212 | 2.3605 |
| precharge_trail_margin_ps | ss_cold | 1084.4 | 1083.6 | 866.4 |
| supply_current_ua | ss_cold | 50.02 | 50.02 | 48.01 |
| read_access_ns | sf_cold | 1.9817 | 1.9839 | 1.9124 |
| supply_current_ua | sf_cold | 48.46 | 48.50 | 46.65 |

So the default tolerance leaves the read access up to 3.5 % off in either direction, single reads
up to 95 ps off, the supply current 2 to 4 % high and the small array branch 25 % high, before and
after alike. A tighter truncation tolerance fixes it but does not fit the budget. With bypass and
the 10 ns limit, `trtol=3` holds the read access within 0.4 % of the reference at sf_cold and takes
655 s there, and `trtol=2` takes 748 s. Every row passes by far more than this error, so the
default stays until the budget is restated.

## Runs at once

The standby bench first held a second array beside the whole macro (4.02 GiB at tt, and 17.5
minutes at ff_hot in a CI run); it now feeds the macro's own columns and replica from supply
sources of their own and holds 2.55 GiB (2 CPU-minutes at ff_hot, `/usr/bin/time -v signoff sim signoff/ocarina.toml
standby --corner ff_hot`). A macro-sized run on the extracted column holds up to 2.82 GiB, and so
will the model bench's transistor read, while the replica bench holds about 0.5 GiB. The
Makefile's signoff call therefore uses `signoff run -j 6`: six runs at once take at most 6 x 2.82
= 16.9 GiB of the machine's 23.5 GiB, whatever mix of benches is running. Seven would take 19.5 GiB and leave too little for
the rest of the machine, and eight macro-sized runs is what exhausted it in the first cut.

## Energy per supply branch

The macro bench prints the energy a cycle of each supply branch over the supply-current window
(cycles 16 to 47, back-to-back reads and writes). Each block's supply terminal is probed with
`.probe`, and `ocarina.measure.macro` integrates supply voltage times branch current over the
window and divides by the 32 cycles. It fails unless the branches add up to what the two supply
sources deliver within 0.1 %, so a block left unprobed can't go unnoticed.

| Branch | Supply terminals | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| energy_array_pj | VDDA of the 16 columns (the cells) | 0.164 | 0.242 | 0.298 | 0.384 | 0.221 |
| energy_columns_pj | VDD of the 16 columns (precharge, write drivers, sense and output latches, Q) | 3.390 | 1.828 | 3.987 | 1.581 | 2.135 |
| energy_replica_pj | VDD and VDDA of the replica (RBL, detector, SAE line) | 0.796 | 0.600 | 1.202 | 0.585 | 0.687 |
| energy_rowdec_pj | VDD of the row decoder (wordlines, RWL) | 0.405 | 0.316 | 0.891 | 0.312 | 0.393 |
| energy_logic_pj | VDD of the logic (pre_n, wr_en and the enables) | 1.400 | 1.065 | 1.901 | 1.067 | 1.141 |
| energy_total_pj | both supplies | 6.156 | 4.051 | 8.279 | 3.929 | 4.577 |

At tt the total agrees with the supply-current row: 68.40 uA x 1.8 V x 50 ns = 6.156 pJ. With the
old solver settings on the same bench the branches came out within 0.31 % of these (3.401, 0.164,
0.798, 0.405 and 1.399 pJ). The column periphery and the logic take three quarters of the energy,
and the replica's share is larger than the plan's 0.3 pJ for RBL and the SAE line, because the
replica's driver charges SAE across all 16 columns.

## With the read's early end and the longer idle pull-ups

In the CI run of 7724f88 the macro bench took 788 s at tt, 847 s at ss_cold, 748 s at ff_hot,
983 s at sf_cold and 740 s at fs_hot, each on one thread with six macro-sized runs beside each
other, against 446 to 548 s before (the times are from the run folders' files, start of the deck
to the end of its log). The deck now holds the kill nfets on every wordline and replica group
line, the stop path with its copies in the decoder, a six-finger isolation driver and the write
hold in every column, and its time points were not counted or compared, so which of these costs
the most was not found. The CI run of 7724f88 on a clean clone took 45.8 minutes of wall time on
8 cores (the simulation rows 1816 s, the planted faults 772 s), past the 30-minute aim, against
about 25 minutes before. The crossings were run on the same machine during its last 11 minutes,
which slowed the faults: an earlier full run of the same design took 1506 s and 480 s for them.
The macro bench is the critical path, with the planted faults after it.

## With the logic's kit cells extracted

Every bench that holds the logic now simulates its kit cells from C-only extractions of the kit's
layouts. In the CI run of 0850117 the macro bench took 837 s at tt, 962 s at ss_cold, 825 s at
ff_hot, 933 s at sf_cold and 781 s at fs_hot (start of the deck to the end of its log, six
macro-sized runs at once), and the whole check on a clean clone took 44.4 minutes of wall time on
8 cores (`make test` 2658 s: the simulation rows 1766 s and the planted faults 657 s), still past
the 30-minute aim.

