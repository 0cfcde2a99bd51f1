# ocarina-latch datasheet

ocarina-latch is a 256-bit synchronous SRAM macro for SKY130, organised as 16 words of 16 bits in
6T cells, for supplies of 1.62 to 1.98 V and junction temperatures of -20 to 85 C. A rising clock
edge starts one read or one write. The sense amplifiers are clocked latches behind PMOS isolation
devices, and their enable (SAE) comes from a replica bitline, so the sense timing follows the
cell read current. A 3-bit trim code on the TRIM pins sets how many replica cells discharge the
replica bitline, and with it how late SAE fires and how much bitline split the latches get.

Every figure below names the run that made it. "Extracted" means the column was simulated from
the C-only extraction of its drawn layout inside an otherwise schematic macro (row decoder and
replica), with the logic as its routed netlist, its wire loads from the route and its kit cells
C-only extractions of the kit's own cell layouts, with their junction areas and in-cell wiring. "Schematic" means the bit cell alone on its
schematic. "Model" means the real-number SystemVerilog model (`rtl/ocarina_model.sv`) with the
stage delays of block runs at the same corner. The corners are:

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 25 |
| ss_cold | ss | 1.62 | -20 |
| ff_hot | ff | 1.98 | 85 |
| sf_cold | sf | 1.62 | -20 |
| fs_hot | fs | 1.62 | 85 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | Periphery and logic supply, 1.62 to 1.98 V |
| VDDA | supply | Array supply (cell pull-ups and their n-well). Tie it to VDD |
| CLK | input | A rising edge starts an access when CEN is low |
| RST_N | input | Asynchronous reset, active low. No access starts, precharge is on and Q clears to 0 |
| CEN | input | Chip enable, active low |
| WEN | input | 0 writes D into the word at A, 1 reads it onto Q |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data, bit c to column c |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Replica code, static. The default is 3'b100 |

Q is specified with a load of a kit flip-flop's D pin and 10 fF of wire. TRIM must not change
while an access is in progress, and is meant to be set once from the code found at wafer sort.

## Operation

A, D, CEN and WEN are captured by latches that are open while CLK is low and the macro is idle,
and close on the rising edge of CLK. The latches reopen only once precharge is back on after the
falling edge, so the inputs may change from 1 ns after the rising edge (their hold time) until
shortly before the next one.

In a read (CEN low, WEN high) the rising edge turns precharge off and raises one wordline. The
replica bitline falls with the cell current, and when it reaches the detector threshold the
wordline is ended at once, so the bitlines stop a little way below the supply. Shortly after, the
isolation devices close and SAE rises, which fires the sense latches and opens the output latches,
so Q changes once the latches have resolved. SAE stays high until CLK falls and precharge has
restored the replica bitline. Holding CLK high after a read is allowed: the wordline fires once
per rising edge.

In a write (CEN low, WEN low) the write drivers pull one bitline of every column low while the
wordline is high, from the rising edge until CLK falls. The sense latches are isolated from the
bitlines and held at the supply for the whole write, so a write held with CLK high draws no
static current. Q holds its last read value. With CEN high
the cycle is a deselect: no wordline rises, precharge stays on and Q holds.

```
             read word 5         write word 6        deselect
              ______              ______              ______
CLK    ______|      |____________|      |____________|      |______
       _____ ___________________ ___________________ _____________
CEN    _____X_______low_________X_______low_________X_____high____
       _____ ___________________ ___________________ _____________
WEN    _____X_______high________X_______low_________X__don't care_
       _____ ___________________ ___________________ _____________
A      _____X________5__________X________6__________X__don't care_
       _____ ___________________ ___________________ _____________
D      _____X___don't care______X_______data________X__don't care_
       _______________ ___________________________________________
Q      ___old_________X___word 5, held through the write and deselect
             |<------>|
            access time
```

Q changes only in a read, after the access time. It is not affected by a write, a deselect or an
idle clock. Reset clears Q to 0 and stops any access in progress.

## Timing

<!-- begin generated timing: scripts/datasheet.py, do not edit by hand -->
CLK must stay high for at least 3.0 ns and low for at least 5.0 ns, over the whole supply, temperature and process range. The phases bench runs the whole macro with the extracted column and the logic's extracted kit cells at exactly those times at each corner: an idle cycle, writes of both data into two words, a read after a write, and reads after reads of opposite data in the same columns. The lowest bitline is the lower of bl and blb over the 16 columns at each rising edge of CLK, the restore runs from precharge turning on to the lowest bitline coming within 50 mV of the supply (signoff run of e590e77):

| Corner | Bits correct | Lowest bitline at an edge, below the supply (mV) | Longest restore (ns) | Accesses not restored by the next edge |
|---|---|---|---|---|
| tt | 96 of 96 | 0 | 0.64 | 0 |
| ss_cold | 96 of 96 | 115 | 0.83 | 0 |
| ff_hot | 96 of 96 | 0 | 0.55 | 0 |
| sf_cold | 96 of 96 | 16 | 0.79 | 0 |
| fs_hot | 96 of 96 | 1 | 0.62 | 0 |

A read needs CLK high until SAE has risen, and a write until the cell has flipped; in a write the wordline waits for wr_en, which the model's sums below leave out. CLK low must bring precharge back through the logic's delay chain, restore the bitlines and the replica bitline, and let SAE fall before the next rising edge. The sums of the model's table below, from the model bench's block runs (signoff run of e590e77), show how much of each phase those paths use, with no margin:

| Corner | CLK high, read, code 4 (ns) | CLK high, read, code 7 (ns) | CLK high, write (ns) | CLK low (ns) |
|---|---|---|---|---|
| tt | 1.19 | 1.35 | 0.94 | 2.14 |
| ss_cold | 1.87 | 2.12 | 1.46 | 3.50 |
| ff_hot | 0.89 | 1.01 | 0.71 | 1.60 |
| sf_cold | 1.52 | 1.70 | 1.21 | 3.12 |
| fs_hot | 1.55 | 1.79 | 1.22 | 2.57 |

The inputs A, D, CEN and WEN must be held for 1 ns after CLK rises. The input latches close on that edge, and the stock flow's static timing of the logic (`doc/flow.md`) assumes that hold at the pins.
<!-- end generated timing -->

## Read path and energy

<!-- begin generated transistors: scripts/datasheet.py, do not edit by hand -->
The whole macro on transistors with the extracted column and the logic's kit cells extracted from the kit's layouts (macro bench, signoff run of e590e77), at the default code and 20 MHz. The read access is the worst of the 32 reads of the pattern, from CLK to Q at half the supply, and the split is the worst column's bitline split at SAE. The stage delays are those of that read. The read swing is the low bitline's lowest point below the supply in any read, the wordline's fall is taken after SAE in the worst read, and the write droop is the undriven bitline's lowest point below the supply in any write. The supply current is the average over 32 alternating reads and writes of the checkerboard, and the specification holds it at tt only.

| Corner | Read access (ns) | CLK to wl_en | wl_en to WL | RWL to RBL trip | RBL trip to SAE | SAE to Q | Split (mV) | Read swing (mV) | WL fall after SAE (ps) | Write droop (mV) | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.76 | 0.36 | 0.52 | 0.07 | 0.42 | 0.53 | 317 | 353 | -181 | 435 | 78.2 |
| ss_cold | 2.76 | 0.60 | 0.76 | 0.11 | 0.64 | 0.81 | 386 | 395 | -287 | 382 | 68.6 |
| ff_hot | 1.30 | 0.27 | 0.38 | 0.05 | 0.31 | 0.37 | 448 | 439 | -124 | 430 | 92.8 |
| sf_cold | 2.35 | 0.47 | 0.69 | 0.07 | 0.54 | 0.74 | 303 | 412 | -223 | 306 | 66.4 |
| fs_hot | 2.27 | 0.47 | 0.64 | 0.11 | 0.54 | 0.65 | 255 | 334 | -237 | 333 | 72.6 |

Energy a cycle by supply branch, averaged over the same alternating reads and writes (pJ). The columns' branch holds the precharge, write drivers, sense and output latches, and the array's the cells. The logic's branch includes its kit cells' own junctions and wiring.

| Corner | Array | Columns | Replica | Row decoder | Logic | Total |
|---|---|---|---|---|---|---|
| tt | 0.10 | 2.43 | 1.38 | 0.73 | 2.39 | 7.04 |
| ss_cold | 0.10 | 1.96 | 1.06 | 0.57 | 1.87 | 5.56 |
| ff_hot | 0.14 | 3.16 | 1.81 | 0.95 | 3.14 | 9.19 |
| sf_cold | 0.05 | 1.84 | 1.06 | 0.57 | 1.85 | 5.38 |
| fs_hot | 0.10 | 2.05 | 1.14 | 0.60 | 1.98 | 5.88 |

Current at rest (nA). Deselected with CLK low after a reset, the standby bench takes the whole macro's current and the array's (the 16 columns and the replica) once it has settled. The hold bench holds one column, the replica and the row decoder, and measures their current deselected and then over the last 50 us of a write held for 100 us with CLK high (signoff run of e590e77, extracted column):

| Corner | Cells | Array | Macro | Hold deck, deselected | Hold deck, held write | Held-write excess |
|---|---|---|---|---|---|---|
| tt | 2.3 | 4.6 | 5.3 | 0.7 | 0.8 | 0.0 |
| ss_cold | 1.6 | 3.4 | 4.3 | 0.5 | 0.5 | -0.0 |
| ff_hot | 15.7 | 101.4 | 118.7 | 32.0 | 65.9 | 34.0 |
| sf_cold | 1.6 | 3.5 | 5.2 | 0.5 | 0.5 | -0.0 |
| fs_hot | 30.9 | 114.1 | 122.3 | 18.1 | 44.5 | 26.4 |
<!-- end generated transistors -->

## Bit cell and sense amplifier

<!-- begin generated cell: scripts/datasheet.py, do not edit by hand -->
Read static noise margin and write trip of the bit cell's schematic at -20 and 85 C at each corner, without local mismatch (snm and write benches, signoff run of e590e77). The write trip is the highest level of the low bitline at which the cell flips.

| Corner | Read SNM, -20 C (mV) | Read SNM, 85 C (mV) | Write trip, -20 C (mV) | Write trip, 85 C (mV) |
|---|---|---|---|---|
| tt | 421 | 385 | 706 | 685 |
| ss_cold | 403 | 390 | 550 | 536 |
| ff_hot | 420 | 367 | 870 | 841 |
| sf_cold | 326 | 305 | 721 | 708 |
| fs_hot | 432 | 416 | 480 | 464 |

Sense-amplifier offset of the extracted column, with the bitlines pulled apart by charge and a bisection on that split (offset bench, signoff run of e590e77). Sigma is over the fixed-seed mismatch samples, with n - 1; the nominal offset is the same bench without mismatch. The trim does not act on the offset.

| Corner | Sigma (mV) | Mean (mV) | Samples | Without mismatch (mV) |
|---|---|---|---|---|
| tt | 9.77 | 0.90 | 30 | -0.54 |
| ss_cold | 9.56 | 0.96 | 30 | -0.44 |
| ff_hot | 10.10 | 0.87 | 30 | -0.73 |
| sf_cold | 9.51 | 0.93 | 30 | -0.47 |
| fs_hot | 9.85 | 0.98 | 30 | -0.52 |
<!-- end generated cell -->

![Offset distribution at the corner of the largest sigma](datasheet_offset.png)

![Butterfly curves at the corner and temperature of the least read SNM](datasheet_butterfly.png)

## The model against the transistors

The model (`rtl/ocarina_model.sv`, described in `doc/model.md`) adds the stage delays of its
table: CLK to `wl_en` in the routed logic, `wl_en` to the replica wordline, the replica's
discharge to the detector threshold with k = 8 - TRIM cells, the detector and SAE driver, and SAE
to Q. Its split at SAE is dV_det m sag / k + S (t_det - t_lead), with dV_det the replica
bitline's fall to the detector threshold, m the replica bitline's capacitance over a read
bitline's, sag the read current over the replica cells' mean current during that fall, S the
bitline's slope with one cell reading, t_det the detector and driver delay and t_lead the replica
wordline's lead over the wordline. Every term is measured afresh at each corner by the model
bench, whose block runs are the replica path with one column at all eight codes and the logic's
CLK to `wl_en` path. The same bench reads the whole macro on transistors at the default code and
compares the access times. The model is meant for system simulation: it gives the access time of
every code and corner, returns an unknown Q when a read is cut short or its split is under
72 mV. Its split assumes the bitlines fall until SAE, while the wordline now ends from the
detector's stop path a stage earlier, so the model's split is well above the transistors' at
every code (`doc/model.md`) and is not a prediction of them. The trim procedure below uses the
transistors' latch split.

The transistor read here is 2 to 5% faster than the macro bench's read access in the table above.
The macro bench takes the worst of 32 reads and integrates with looser settings to stay within
its CPU budget, which put the same read 4.4% late at tt (`doc/model.md`), so the macro bench's
figure is the one to design against.

<!-- begin generated model: scripts/datasheet.py, do not edit by hand -->
Read access at the default code (model bench, signoff run of e590e77). The transistor read is the whole macro with the extracted column, two reads that change every bit of Q, and the access is the slower of them:

| Corner | Model (ns) | Transistors (ns) | Error (%) |
|---|---|---|---|
| tt | 1.691 | 1.695 | 0.2 |
| ss_cold | 2.664 | 2.673 | 0.3 |
| ff_hot | 1.248 | 1.248 | 0.0 |
| sf_cold | 2.257 | 2.266 | 0.4 |
| fs_hot | 2.162 | 2.173 | 0.5 |

Bitline split at SAE for each code, the model's against the replica bench's transistors (mV, model / transistors, the same signoff run of e590e77):

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 930 / 241 | 942 / 255 | 963 / 279 | 985 / 305 | 1028 / 356 | 1084 / 420 | 1192 / 547 | 1473 / 909 |
| ss_cold | 984 / 226 | 995 / 238 | 1015 / 260 | 1037 / 284 | 1079 / 334 | 1133 / 398 | 1240 / 541 | 1529 / 1016 |
| ff_hot | 898 / 271 | 911 / 287 | 933 / 314 | 956 / 344 | 1001 / 399 | 1055 / 466 | 1165 / 595 | 1444 / 920 |
| sf_cold | 1109 / 243 | 1120 / 257 | 1143 / 287 | 1167 / 319 | 1218 / 385 | 1277 / 471 | 1396 / 667 | 1701 / 1203 |
| fs_hot | 714 / 183 | 724 / 194 | 741 / 212 | 760 / 233 | 793 / 267 | 837 / 314 | 924 / 404 | 1156 / 652 |
<!-- end generated model -->

## Trim code

The code moves the end of the read, not the offset. A higher code enables fewer replica cells,
so the replica bitline falls more slowly, the wordline ends and SAE fires later, the bitlines and
the latch nodes split further, and the read takes longer and swings the bitlines further. The
table below is the one the production procedure uses. It gives, for every code at each corner,
the split at the latch nodes, which is what the latch resolves, beside the bitline split at SAE,
from the replica bench on transistors.

<!-- begin generated trim: scripts/datasheet.py, do not edit by hand -->
Split at the latch nodes and on the bitlines (mV, latch / bitline), replica bench on transistors with the extracted column, read 10 after the supply ramp (signoff run of e590e77). The latch split is taken where SAE reaches 30% of the supply and the tail begins to conduct, and it is what the latch resolves:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 195 / 241 | 206 / 255 | 225 / 279 | 245 / 305 | 283 / 356 | 330 / 420 | 419 / 547 | 611 / 909 |
| ss_cold | 196 / 226 | 205 / 238 | 222 / 260 | 241 / 284 | 277 / 334 | 321 / 398 | 396 / 541 | 498 / 1016 |
| ff_hot | 197 / 271 | 207 / 287 | 227 / 314 | 247 / 344 | 286 / 399 | 333 / 466 | 424 / 595 | 640 / 920 |
| sf_cold | 186 / 243 | 195 / 257 | 213 / 287 | 231 / 319 | 266 / 385 | 305 / 471 | 364 / 667 | 451 / 1203 |
| fs_hot | 164 / 183 | 174 / 194 | 190 / 212 | 208 / 233 | 238 / 267 | 279 / 314 | 357 / 404 | 546 / 652 |

No code has a latch split under 72 mV at any corner, so the procedure bars none. The least latch split at code 0 is 164 mV (fs_hot), 13.7 offset sigmas at the 12 mV limit.

Read swing for each code, the low bitline's lowest point below the supply in the same read (mV, replica bench, signoff run of e590e77):

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 355 | 355 | 354 | 355 | 355 | 392 | 513 | 860 |
| ss_cold | 258 | 258 | 261 | 286 | 337 | 401 | 540 | 1000 |
| ff_hot | 448 | 448 | 448 | 448 | 448 | 448 | 500 | 839 |
| sf_cold | 250 | 253 | 283 | 313 | 376 | 457 | 642 | 1181 |
| fs_hot | 334 | 335 | 334 | 334 | 334 | 334 | 387 | 633 |

Read access (ns) for each code, from the model (model bench, signoff run of e590e77):

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.65 | 1.66 | 1.67 | 1.68 | 1.69 | 1.71 | 1.75 | 1.85 |
| ss_cold | 2.61 | 2.62 | 2.63 | 2.64 | 2.66 | 2.70 | 2.75 | 2.91 |
| ff_hot | 1.22 | 1.22 | 1.23 | 1.24 | 1.25 | 1.26 | 1.29 | 1.37 |
| sf_cold | 2.22 | 2.22 | 2.23 | 2.24 | 2.26 | 2.28 | 2.32 | 2.43 |
| fs_hot | 2.11 | 2.12 | 2.13 | 2.14 | 2.16 | 2.19 | 2.25 | 2.40 |
<!-- end generated trim -->

![Bitline split at SAE against the trim code](datasheet_split_code.png)

![Read access against the trim code](datasheet_access_code.png)

## Production trim procedure

The trim is set once per die at wafer sort. The aim is the lowest code whose latch split still
clears the worst sense latch on that die by a guard band against the offset sigma, because a lower
code reads faster and swings the bitlines less. Every split below is the latch split, the first
figure of each cell of the table above. A code whose latch split is under 72 mV (six offset sigmas
at the 12 mV limit) at any corner is barred, whatever the die does, and the sentence under the
table names any such code.

1. Power the die at the lowest supply, 1.62 V, where the latch split at a given code is smallest
   (the ss_cold, sf_cold and fs_hot rows of the table above). Use the table's row whose process and
   temperature are nearest the sort conditions, or fs_hot, the smallest, when they are unknown.
2. Set TRIM to the default, 3'b100, and run a march test (March C-, with the checkerboard and its
   inverse as backgrounds) with a CLK high time of 10 ns, well above the longest access. A die that
   fails here is rejected.
3. Step the code down, 3, 2, 1, 0, skipping barred codes, running the same march at each, and
   stop at the first code that fails. A die fails at a code when its latch split falls below the
   offset of its worst latch,
   so the lowest passing code (the one above the first failure, or 0 if none fails) bounds that
   offset on this die.
4. From the table, take the latch split at the lowest passing code, add the guard band, and
   program the lowest code that is not barred and whose latch split is at least that sum. The guard band is 3 offset sigmas at the 12 mV
   limit, 36 mV. It covers a latch whose offset sits just under the passing code's split, the
   offset's drift between sort and use, and the noise of one read.
5. At the chosen code and 1.62 V, run the march again at shrinking CLK high time, from 10 ns down
   in 0.1 ns steps. The last passing CLK high time is the die's time from CLK to SAE, which the
   least CLK high time for a read in the Timing section bounds. A die whose last passing time is
   longer than that figure at ss_cold plus 20% is rejected, because its replica or cells are out
   of the corners.
6. Store the code in the system's non-volatile configuration and drive TRIM from it. TRIM is
   static and must not change while CLK is high.

In simulation, the latch split at code 0 clears the barring level at every corner (the sentence
under the trim table gives its least value), so a die that matches the models fails at no code,
its lowest passing code is 0, and step 4 programs the lowest code whose latch split is 36 mV above
code 0's. The downward search matters for a die whose replica tracks its cells worse than the
models do. For example, a die that first fails at code 1 passes at code 2, and is programmed with
the lowest code whose latch split is at least code 2's plus 36 mV.

## Layout

The column is drawn under the kit's logic rules, 3.8 um wide and 87.6 um tall, and every figure
above that names the extracted column simulated its C-only extraction (`doc/column_layout.rst`).
The logic is placed and routed by the stock flow on its own (44.3 by 44.3 um, `doc/flow.md`).
The row decoder and replica are not drawn, and nothing is assembled into a macro layout yet, so
the macro's area is not given here.

![The drawn column, bottom part](ocarina_column_layout.png)

## Limits of this datasheet

Input setup time is not characterised, and the input hold of 1 ns is the stock flow's assumption
at the logic's pins, not a transistor result. The macro bench changes A, D, CEN and WEN 5 ns after
the falling edge of CLK, at 20 MHz with 25 ns high and low times, and the phases bench 1 ns after
it, at the least CLK high and low. The supply current is held to the specification at tt only,
and the table above gives the other corners' figures. In a write the undriven bitline droops by
several hundred millivolts while the cell being written pulls it down through its access device,
which the project's own row of 100 mV does not meet (`signoff/pending`). The runs at the
crossings of the supply and temperature ranges are in `doc/crossings.md`.
