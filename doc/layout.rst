Drawn core
==========

The input pair, the SRE pair with its tail and enable, and the trim DAC with
its steering switches are drawn as one cell, tarcab_core, which matches
spice/tarcab_core.spice device for device. Every transistor is a pmosHV or
nmosHV PCell of the kit's SG13_dev library, made one at a time by KLayout
(layout/pcells.py) with all fingers of a row on one diffusion. The gdstk script
layout/tarcab_core.py places these cells and draws the ties, wells, contacts
and wiring. ``make layout`` writes build/gds/tarcab_core.gds, and
``make layout-png`` renders the picture below from it.

.. image:: layout_core.png

Floorplan
---------

The DAC array fills the lower part of the cell, with its steering switches
just above it. The top row holds, from left to right, XMtail, the input pair,
the SRE pair, XMstail, the SRE switch with the enable inverter, and the
inverter's substrate tie. Each pair sits in its own n-well tied to its source,
as do XMtail and XMstail, and wells on different nets are 2 um apart.

Interdigitation
---------------

Fingers that share a drain column must belong to one device, so each device
takes its fingers in twos around a drain, and a device with an odd number of
pairs puts its single fingers at the two ends of the row.

- Input pair, left to right: dummy, A, BB, AA, BB, A, dummy, with 1 um
  gates, where A is XM1l (vinn, fold_l) and B is XM1r (vin, fold_r). Both
  centroids fall on the middle of the row.
- SRE pair: dummy, A, BB, A, dummy, with A on vinn and sre_l.
- The end dummies have gate, drain and source on the A drain, so LVS drops
  them. They load fold_l and sre_l only, which shows in the wiring table below.
- The tails and the SRE switch are plain multi-finger devices beside the pairs.

The DAC has ten rows of ten 0.5/8 um fingers. The bottom and top rows are
dummies, and each active row has a dummy at each end. The eight active rows
hold four two-finger slots each, and slot (row, slot) carries the same bit as
its mirror (7 - row, 3 - slot), so bits 2 to 5 have their centroid at the
centre of the array.

=====  ======  ======  ======  ======
Row    Slot 0  Slot 1  Slot 2  Slot 3
=====  ======  ======  ======  ======
0      5       4       5       3
1      4       5       2       5
2      5       3       5       4
3      1       5       4       5
4      5       4       5       0
5      4       5       3       5
6      5       2       5       4
7      3       5       4       5
=====  ======  ======  ======  ======

Bit 0 has a single finger, which shares its drain with a dummy. That slot is
placed at the end of row 4, where its partner and the row's end dummy are
shorted to dac0, and bit 1 takes the mirrored slot.

The twelve switches share one diffusion, with fold_l and fold_r columns taken
in turn by neighbouring switches. The two-finger switches of bits 4 and 5 keep
their fingers side by side, so that one gate pad serves both.

Ties and wiring
---------------

- An n+ tie runs along each side of the input pair, which is 14.1 um wide, and
  along one side of every other device of the top row.
- A tie strip runs under every DAC row, beneath its vdda strap.
- A p+ tie beside XMsen covers the only n+ diffusion outside a well (LU.b).
- Gates are strapped on Metal1 above or below the fingers. The 10 um fingers
  carry their source and drain straps on Metal2 across the row, and the fold
  nodes, the DAC bit buses and the vdda rail use Metal3.

Every port is labelled on metal in the top cell (Metal1 or Metal2 with
datatype 25).

Results
-------

From ``signoff run signoff/tarcab_core.toml`` on this machine with the
40/1 um input pair (the core as committed in baada5f), which ended in SIGNOFF PASS.

==========================  ==================================  ==========
Check                       Result                              Time
==========================  ==================================  ==========
DRC (kit deck and maximal)  no violation                        7 s
LVS                         27 devices and 23 ports match       1 s
Extraction                  369.4 fF of wiring capacitance      1 s
tarcab_core.area_um2        5430.7 um2
Whole run                   with the DAC bench and the fault    21 s
==========================  ==================================  ==========

The DAC bench (benches/core_dac.sp) simulates the extracted netlist. It biases
vbp and vdac through diodes sized as in tarcab_bias, fed with 10 uA and 1.6 uA
from the testbench, and holds the fold nodes at 0.3 V and the SRE drains at
0.1 V, their operating points in the buffer at tt. The step is the change of
the differential fold current from code 000000 to 000001, the carry figure is
the step from 011111 to 100000 against the mean step, and gm is that of the
input pair at code 000000. Mismatch was not simulated.

=======  =========  ===============  ===============  =======
Corner   Step (nA)  Full scale (nA)  Carry (LSB)      gm (uS)
=======  =========  ===============  ===============  =======
tt       50.10      3156.1           -0.0019          159.6
ss_hot   50.10      3155.4           -0.0027          132.5
ff_cold  50.12      3157.4           -0.0016          173.2
=======  =========  ===============  ===============  =======

Wiring capacitance of the nets that leave the core, from the same run's
extracted netlist (total to all other nets, largest part in parentheses):

======  =========  ==================
Net     Total      Largest part
======  =========  ==================
fold_l  13.1 fF    5.8 fF to tail
fold_r  9.1 fF     2.4 fF to tail
sre_l   5.8 fF     4.1 fF to sre_tail
sre_r   3.7 fF     2.5 fF to sre_tail
vinn    15.2 fF    5.8 fF to tail
vin     13.2 fF    5.7 fF to tail
======  =========  ==================

Planted fault
-------------

tests/faults/layout_untied_substrate.patch draws the tie beside XMsen without
its pSD, so it becomes n+ in the substrate. The run above reports it caught by
the kit's LU.b rule.

Wire loads in the buffer
------------------------

signoff/tarcab.toml gives tarcab_core its layout, so every bench of the buffer
simulates the extracted core. No net with an estimated wire load in
spice/tarcab_analog.spice lies wholly inside the core. fold_l, fold_r, sre_l,
sre_r and vinn are ports, and their wiring to tarcab_fold, tarcab_sre and
tarcab_switch is still undrawn. We keep their estimates (15 fF on each fold
node, 10 fF on each SRE node and 20 fF on vinn) for that top-level wiring,
next to the extracted parts above. The
two are counted together, which overstates these nets by the table above.
