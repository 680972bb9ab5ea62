Layout library
==============

Every device comes from the kit's SG13_dev PCells (``nmos``, ``pmos``), placed
by ``bostart.kit.pcell`` with string parameters such as ``'2u'``. Everything
around the devices is drawn by us with ``klayout.db``: gate straps, Metal1
stubs, Metal2 tracks, Metal3 risers, guard rings and port labels. The
generators run only inside ``klayout -zz -r`` with ``KLAYOUT_PATH`` pointing at
the kit's klayout folder, because the PCells load nowhere else.

Kit module
----------

``bostart/kit.py`` holds the layer numbers, the rule values the generators
use (each keyed by its rule name in the SG13G2 layout rules) and the PCell
call. It refuses a length off the 5 nm grid or under the kit's minimum, a
number given instead of a string, a finger wider than 10 um, and any call made
while SG13_dev is not loaded. The finger limit comes from the kit's model,
which mis-predicts wide single fingers (design review R11). A refused call
raises ``KitError`` and ``bostart/build.py`` then exits non-zero without
writing a GDS.

Rows and tracks
---------------

A row is a line of unit transistors, each its own Activ island with its
fingers' sources on the outside (S D S for two fingers). Units sit at a fixed
pitch (unit width plus 0.4 um), so every unit, dummies included, sees the same
neighbours. A row has two sides:

* the channel side, where each source and drain column runs down (or up) in
  Metal1 to its Metal2 track, and
* the gate side, where a poly strap joins the unit's fingers and one Metal1
  stub takes the gate to its track.

Tracks are 0.2 um Metal2 at a 0.54 um pitch, so that via pads on neighbouring
tracks keep rule M2.b and Metal1 stubs ending on neighbouring tracks keep
M1.b. A net that has tracks in more than one row is joined by a Metal3 riser
beside the rows. A track of the ring's net drops onto the ring with a Via1 at
each end. Ports are labelled on Metal2 tracks, and the rail on the ring's
Metal1.

For PMOS rows one pSD rectangle covers the whole row. The PCells' own pSD
stops 0.18 um past each unit, which would leave slivers between units that
break rule pSD.b.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Arrangement
     - Refused
   * - ``diffpair``
     - ABBA in one row, or a checkerboard over two rows (AB over BA), with a
       dummy at each end of every row one pitch away. Dummy terminals all go
       to the bulk net.
     - an odd unit count per device, which has no common centroid, and more
       than two rows
   * - ``mirror``
     - a bottom row and a cascode row with the same unit order, symmetric
       about the centre, so both branches share one centroid. Reference
       branch A feeds ``in``, which also drives the bottom gates. Ratios with
       two odd counts are doubled (1:1 becomes ABBA).
     - a branch of zero units
   * - ``guardring``
     - a closed 0.3 um ring of tap around a given box, with contacts all
       round and Metal1 over the whole band. A ptap ring carries pSD; an ntap
       ring sits in an NWell that also covers the inside.
     - a box smaller than the band

Test cells
----------

Each primitive has two test cells in ``bostart/cells``, each with an xschem
schematic of the same devices and sizes. Dummies are real instances in the
schematic too, with every terminal on the rail, but LVS does not check them
(see Checks below).

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
   * - ``pair_abba``
     - NMOS, 2 units per device, W 2 um in two fingers, L 0.5 um
   * - ``pair_cross``
     - PMOS, 2 units per device over two rows, W 3 um in two fingers, L 0.3 um
   * - ``mirror_1to2``
     - NMOS, bottom W/L 2/1, cascode W/L 2/0.5, order D B A B D
   * - ``mirror_2to3``
     - PMOS, bottom W/L 2/1, cascode W/L 2/0.5, order D B A B A B D
   * - ``ring_nmos``
     - one NMOS, W 1 um, L 0.13 um, one finger
   * - ``ring_pmos``
     - one PMOS, W 4 um in two fingers, L 0.2 um

Checks
------

Signoff runs the kit's KLayout DRC, Magic and netgen LVS and RC extraction on
every test cell. Our own ``ring`` check (``make ring``) reads the built GDS and
requires every NMOS gate to sit inside a closed ptap ring and every PMOS gate
inside a closed ntap ring, closed on Activ and on Metal1 with contacts all
round. Extraction cannot see a gap in a ring, because the bulk is still tied
through the rest of it.

LVS is blind to two kinds of error that matter for matching. Netgen drops a
device whose terminals are all tied together, so a dummy can go missing from
the layout or the schematic and LVS still passes. It also merges parallel
devices by adding their widths and ignores ``ng``, so a schematic that draws a
device as one finger of 2 um matches a layout of two 1 um fingers. Such a
schematic models the wrong junction area and perimeter in pre-layout
simulation.

Our ``fingers`` check (``make fingers``) closes both gaps. It reads each
cell's GDS and its netlist from xschem, and counts gate fingers per class of
device type, W per finger and L. In the layout a finger is a rectangle of
GatPoly over Activ with source and drain on two opposite sides, and it is a
PMOS finger where pSD and NWell both cover it (the same rule as the kit's
LVS). In the schematic every ``sg13_lv_nmos`` or ``sg13_lv_pmos`` instance,
dummies included, gives ``ng`` times ``m`` fingers of ``w/ng`` each, because
``w`` is the total width in the kit's models. Widths are compared in whole
nanometres. A class whose counts differ is reported with both counts, for
example::

    fingers: build/gds/mirror_2to3.gds: pmos W 1.00 L 0.50: layout 12 fingers, schematic 14

A gate that is no plain finger (a poly that stops inside the Activ, a gate
under only one of pSD and NWell) is reported on its own. Note that the kit's
PMOS PCell draws each gate poly twice and puts a HeatTrans copy over every
gate, so the check merges GatPoly before counting and reads no other layer.
A netlist line that the check does not understand, such as another model or
a parameter expression, stops it with exit 2 rather than being skipped.

One planted fault is known to pass every check. A single contact cut missing
from a multi-cut source or drain column changes resistance and reliability
but not function, and no check counts cuts. It stands in ``signoff/pending``
as ``bostart:survivor:missing_contact``.

Four faults are planted by signoff's faults check, each a patch under
``tests/faults``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - ``ring_gap``
     - the right side of every guard ring is left out
     - ring check, which reports the gap
   * - ``dummy_spacing``
     - each dummy of a pair moves to 0.1 um from the pair, under rule Act.b
     - the kit's DRC
   * - ``dummy_removed``
     - ``mirror_2to3`` loses the left dummy of its cascode row
     - fingers check, 12 cascode fingers drawn against 14
   * - ``schematic_fingers``
     - device MA1 of ``pair_abba`` goes from ``ng=2`` to ``ng=1`` at the same
       total width
     - fingers check, 12 fingers of W 1 um drawn against 10

Latch-up and wide-line spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two more of our checks read the built GDS the same way as ``ring``. The
``latchup`` check (``make latchup``) measures how far every part of N+ Activ
outside NWell lies from the nearest substrate tie (ptap). This covers NMOS
sources and drains and N+ taps, but not the channel under a gate. It prints the
worst distance in each file and where it is, for example::

    latchup: build/gds/mirror_1to2.gds: worst N+ Activ 3.005 um from a substrate tie at (-1.730, 1.000) um, within LU.b 20.000 um

Note that the kit's deck only flags N+ Activ that does not reach the grown ties
at all, so a long source that starts inside the limit and ends past it passes
there and fails here.

The ``widespace`` check (``make widespace``) takes the parts of each metal line
wider than a rule's width and measures the space from them to any metal of the
same layer, the same line included, where the two run in parallel for longer
than the rule's run. It reports the largest shortfall in each file with its
place and rule. TopMetal2 inside an IND area is left out, as the rule asks.

A value exactly at a limit passes. A file that cannot be read, or that holds no
Activ (``latchup``) or no metal (``widespace``), stops the check with exit 2.

.. list-table::
   :header-rows: 1

   * - Rule
     - Applies to
     - Limit
   * - LU.b
     - N+ Activ outside NWell
     - at most 20 um from a ptap
   * - M1.e
     - Metal1 wider than 0.3 um, parallel run over 1 um
     - space at least 0.22 um
   * - M1.f
     - Metal1 wider than 10 um, parallel run over 10 um
     - space at least 0.6 um
   * - M2.e to M5.e
     - Metal2 to Metal5 wider than 0.39 um, parallel run over 1 um
     - space at least 0.24 um
   * - M2.f to M5.f
     - Metal2 to Metal5 wider than 10 um, parallel run over 10 um
     - space at least 0.6 um
   * - TM2.bR
     - TopMetal2 outside IND wider than 5 um, parallel run over 50 um
     - space at least 5 um
