# ocarina-latch datasheet

ocarina-latch is a 256-bit synchronous SRAM macro for SKY130, organised as 16 words of 16 bits in
6T cells, for supplies of 1.62 to 1.98 V and junction temperatures of -20 to 85 C. A rising clock
edge starts one read or one write. The sense amplifiers are clocked latches behind PMOS isolation
devices, and their enable (SAE) comes from a replica bitline, so the sense timing follows the
cell read current. A 3-bit trim code on the TRIM pins sets how many replica cells discharge the
replica bitline, and with it how late SAE fires and how much bitline split the latches get.

Every figure below names the run that made it. "Extracted" means the column was simulated from
the C-only extraction of its drawn layout inside an otherwise schematic macro (row decoder,
replica and the logic as its synthesised kit netlist). "Schematic" means the bit cell alone on its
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
replica bitline falls with the cell current, and when it reaches the detector threshold SAE
rises. SAE closes the isolation devices, fires the sense latches, opens the output latches and
ends the wordline, so Q changes once the latches have resolved. SAE stays high until CLK falls and
precharge has restored the replica bitline. Holding CLK high after a read is allowed: the
wordline fires once per rising edge.

In a write (CEN low, WEN low) the write drivers pull one bitline of every column low while the
wordline is high, from the rising edge until CLK falls. Q holds its last read value. With CEN high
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
<!-- end generated timing -->

## Read path and energy

<!-- begin generated transistors: scripts/datasheet.py, do not edit by hand -->
<!-- end generated transistors -->

## Bit cell and sense amplifier

<!-- begin generated cell: scripts/datasheet.py, do not edit by hand -->
<!-- end generated cell -->

## The model against the transistors

The model adds the stage delays of its table: CLK to `wl_en` in the synthesised logic, `wl_en` to
the replica wordline, the replica's discharge to the detector threshold with k = 8 - TRIM cells,
the detector and SAE driver, and SAE to Q. Its split at SAE is dV_det m / k + S (t_det - t_lead),
with dV_det the replica bitline's fall to the detector threshold, m the replica bitline's
capacitance over a read bitline's, S the bitline's slope with one cell reading, t_det the
detector and driver delay and t_lead the replica wordline's lead over the wordline. Every term is
measured afresh at each corner by the model bench, whose block runs are the replica path with one
column at all eight codes and the logic's CLK to `wl_en` path. The same bench reads one word of
the whole macro on transistors at the default code and compares the access times.

<!-- begin generated model: scripts/datasheet.py, do not edit by hand -->
<!-- end generated model -->

## Trim code

The code moves SAE, not the offset. A higher code enables fewer replica cells, so the replica
bitline falls more slowly, SAE fires later, the bitlines split further, and the read takes longer
and swings the bitlines further. The table below is the one the production procedure uses. It
gives the bitline split at SAE for every code at each corner, from the replica bench on
transistors.

<!-- begin generated trim: scripts/datasheet.py, do not edit by hand -->
<!-- end generated trim -->

## Production trim procedure

The trim is set once per die at wafer sort. The aim is the lowest code whose split still clears
the worst sense latch on that die by a guard band against the offset sigma, because a lower code
reads faster and swings the bitlines less.

1. Power the die at the lowest supply, 1.62 V, where the split at a given code is smallest (the
   ss_cold, sf_cold and fs_hot rows of the table above). Use the table's row whose process and
   temperature are nearest the sort conditions, or fs_hot, the smallest, when they are unknown.
2. Set TRIM to the default, 3'b100, and run a march test (March C-, with the checkerboard and its
   inverse as backgrounds) with a CLK high time of 10 ns, well above the longest access. A die that
   fails here is rejected.
3. Step the code down, 3, 2, 1, 0, running the same march at each, and stop at the first code that
   fails. A die fails at a code when its split at SAE falls below the offset of its worst latch,
   so the lowest passing code (the one above the first failure, or 0 if none fails) bounds that
   offset on this die.
4. From the table, take the split at the lowest passing code, add the guard band, and program the
   lowest code whose split is at least that sum. The guard band is 3 offset sigmas at the 12 mV
   limit, 36 mV. It covers a latch whose offset sits just under the passing code's split, the
   offset's drift between sort and use, and the noise of one read.
5. At the chosen code and 1.62 V, run the march again at shrinking CLK high time, from 10 ns down
   in 0.1 ns steps. The last passing CLK high time is the die's time from CLK to SAE, which the
   least CLK high time for a read in the Timing section bounds. A die whose last passing time is
   longer than that figure at ss_cold plus 20% is rejected, because its replica or cells are out
   of the corners.
6. Store the code in the system's non-volatile configuration and drive TRIM from it. TRIM is
   static and must not change while CLK is high.

In simulation, the split at code 0 is at least 24 offset sigmas at every corner, so a die that
matches the models fails at no code, its lowest passing code is 0, and step 4 programs the lowest
code whose split is 36 mV above code 0's. The downward search matters for a die whose replica
tracks its cells worse than the models do. For example, a die that first fails at code 1 passes
at code 2, and is programmed with the lowest code whose split is at least code 2's plus 36 mV.

## Limits of this datasheet

Input setup and hold times are not characterised. The transistor benches change A, D, CEN and WEN
5 ns after the falling edge of CLK, 20 ns before the next rising edge, at 20 MHz with 25 ns high
and low times. Standby current and the crossings of the supply and temperature ranges are in
`README.md` and `doc/crossings.md`.
