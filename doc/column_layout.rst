The drawn column
================

``ocarina_column`` is drawn under SKY130 logic rules by ``scripts/draw_column.py``, which places
every device as rectangles on the kit's GDS layers and writes ``build/layout/ocarina_column.gds``
(``make layout``). Nothing drawn or extracted is committed. The column is 3.8 um wide and
87.6 um tall (333 um2). From the top it holds the sixteen cells, precharge and equalize, the data
inverter and write driver, the isolation pair, the sense latch's p pair, the write hold, the n
pair and tail, and the output latch.

.. image:: ocarina_column_layout.png

The picture (``make layout-picture``) shows the bottom 43.2 um in three slices, left to right:
the output latch; the sense latch, isolation devices and write driver; and the data inverter,
precharge and first cells.

Floor plan
----------

The column is drawn as a mirror image about its vertical axis, wherever the circuit allows it.
Bitlines run on met2 at x = -1.11 um (bl) and +1.11 um (blb) from the top cell down to the
isolation devices, and the same tracks carry sa and sab from there down to the output latch's
buffers. Down to the write driver vss runs on met2 along the axis, with vdda (over the array) or
vdd (over the precharge and write driver) on both sides at 0.55 um. Below that vss runs on the
left and vdd on the right, and the axis carries sae from the tail down to the output latch only,
so that no switching line runs over the latch's crossings.
Wordlines and the control lines run across the column on met1 and reach both edges, and iso runs
across on met3 over the isolation gates. ``wr_en`` also comes down from its line below the write
driver to the write hold on a met4 pair at x = -1.565 and +1.565 um, one a side.

Every cell row is bounded by a p-tap on one side and an n-tap on the other, shared with its
mirrored neighbour, so wells and substrate are tied within 3.1 um everywhere in the array. Each
periphery block has its own taps. Every p-tap strip stops 0.135 um inside the column's edges while
its psdm runs to the edges, so psdm encloses the tap by more than the 0.125 um of psd.5a, and the
p-taps of two columns side by side are 0.27 um apart, the least diff and tap spacing (difftap.3).

Cell
----

The cell pitch is 3.8 um across by 3.095 um along the bitlines. Odd rows are flipped, so that
neighbours share their tap strips and the vss and vdda vias on them. The n-diffusion runs across
the cell as bl | access | q | pull-down | vss | pull-down | qb | access | blb, with the access
devices 0.42/0.18 um and the pull-downs 0.84/0.18 um. The pull-ups (0.42/0.25 um, long because
an off pull-up at 0.15 um is nearly all of a cell's leakage) sit on one p-diffusion beside it,
toward the n-tap, sharing the vdda contact. Each inverter gate runs straight from its pull-down to
its pull-up and widens from 0.18 to 0.25 um between them, starting at the top of the
cross-coupling pad so that no notch is left beside it. The two cross-coupling
straps are li at two heights in the gap. Only they break the mirror symmetry, and they stay
within 0.74 um of the axis, while the bitline contacts sit at 1.11 um.

Isolation
---------

The isolation devices sit under the bitline tracks, two 1.01/0.18 um fingers a side on one
p-diffusion each. From the top the left diffusion reads bl, gate, sa, gate, bl (the right one
blb and sab), so the two fingers share their drain on the sense node and each has its own
bitline source. The upper bitline row is where the met2 bitline ends. The lower one is joined to
it in li beside the diffusion, because the sa and sab buses leave the shared drain on the same
met2 tracks. Both iso gates run across the column and are joined on the axis under the poly
contact, where iso comes down from met3. The second finger and the longer gates make the column
0.49 um taller than a single 0.15 um finger, and everything from the latch down sits that much
lower. The rest of the drawing couples iso about 9 aF more to sa than to sab, so a met3 tab of iso
over the sab contact evens it out.

Sense latch
-----------

Each cross-coupled pair is a cross-quad in two rows. With A the device whose drain is sa and gate
sab, and B the reverse, the rows read

=====  =======  ======  ======  ======  =======
row    dummy    left    centre  right   dummy
=====  =======  ======  ======  ======  =======
1      on sa    A       source  B       on sab
2      on sab   B       source  A       on sa
=====  =======  ======  ======  ======  =======

Each finger is half the schematic's width (0.5/0.3 um in the p pair, 1.42/0.3 um in the n pair),
and LVS merges the two fingers back into one device. A dummy shares the diffusion at each row
end, with its gate and both terminals on the drain beside it, so it is off and LVS drops it. Each
node reaches across the axis once by a gate and once by a drain, on met1, and the n pair is the
mirror image of the p pair so that sa and sab each take the crossing track next to row 1 once.
The tail is two 1.0/0.15 um fingers on sae below the n pair. The rest of the drawing couples sae
about 20 aF more to sab than to sa, so a 0.3 um stub on the tail's sae bar toward the sa bus
evens it out.

Write hold
----------

Below the p pair's n-tap a block of its own holds sa and sab at vdd while ``wr_en`` is high. It is
a mirror image: from the axis out each p-diffusion reads sa (or sab), hold gate, vdd, inverter
gate, inverter output, with the 0.42/0.25 um hold pull-up and the pull-up of that side's own
0.42/0.15 um inverter of ``wr_en``. The inverter's nfet sits below, and its output reaches the hold
gate in li. Each side has its own inverter so that the drawing stays a mirror image.

Ports
-----

Every port is labelled in the top cell on metal, and so are the internal nets bl, blb, sa and
sab. signoff's LVS keeps the schematic's 25 ports and matches the internal labels as plain nets,
and the extraction keeps all four names, so benches probe ``v(xcol.bl)`` and the like.

============  =====  ==========================================
Port          Layer  Where
============  =====  ==========================================
wl0 to wl15   met1   one line across each cell
pre_n         met1   line across the precharge devices
wr_en         met1   line below the write driver
d             met1   pad on the data inverter's gate
iso           met3   line across the isolation gates
sae           met2   axis, from the tail down to the output latch
q_clr_n       met1   pad on the output nand's third gate
q             met1   pad on the Q driver's drain
vdd           met2   right supply track of the periphery
vdda          met2   supply tracks over the array
vss           met2   axis over the array, left track below
============  =====  ==========================================

Checks
------

``signoff run signoff/ocarina_column.toml --only drc,lvs,pex`` finds no violation in Magic's full
rules or KLayout's deck, LVS matches, and the extraction is C only. The kit's KLayout deck has no
rule for psdm's enclosure of a tap (psd.5a); the drawing keeps it as described under Floor plan.
The balance bench (``ocarina.measure.balance``) adds up every extracted capacitor on each net, and
the coupling of sa and of sab to sae and to iso:

=============  ========
Net            C
=============  ========
bl             11.41 fF
blb            11.44 fF
sa             8.07 fF
sab            8.05 fF
sa to sae      103.6 aF
sab to sae     103.5 aF
sa to iso      95.7 aF
sab to iso     94.4 aF
=============  ========

The bitlines are 0.20% apart and the sense nodes 0.20%, against the project's limit of 1% on each
pair, and the couplings to sae and to iso 0.04% and 1.3%, against 5% (balance bench in the CI run
of 7724f88).
