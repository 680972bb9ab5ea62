Bias cell
=========

The ``bias`` cell feeds every bias line of ``ota_core``. It is a self-biased
reference whose current is the gate-source voltage of one NMOS over an rppd
resistor, so it moves far less over the corners than a constant-gm reference.
Two cascoded line diodes turn that current into ``nbias`` and ``pbias``, and
two small stacks make the voltage lines ``ncas``, ``pcas`` and ``pref``. A
start-up branch lifts the cell out of its zero-current state, and ``en_bias``
powers it down with every line held at its off rail. The cell draws 64 uA at
tt, most of it in the branches that keep each line's source resistance under
11 kOhm.

bostart/sizing/bias.py holds the devices as code. ``make sizes`` writes them
into design/sizes.json beside ``ota_core``, and ``make schematic`` types
xschem/bias.sch out of that file (generated, never edited).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V across the corners
   * - en_bias
     - input
     - the cell runs when high
   * - nbias
     - output
     - gate line of the NMOS unit sources (1.2/1 um fingers), 3 uA per
       finger at tt with the drain at 0.3 V
   * - pbias
     - output
     - gate line of the PMOS unit sources (4/0.5 um fingers), 3 uA per
       finger at tt with the drain at vdd - 0.25 V
   * - ncas, pcas, pref
     - output
     - cascode and boost reference voltages, as ``ota.line_voltages`` sets
       them for the harness

Reference
---------

``MREF`` (1.2/2 um) is fed by one ``pbias`` finger (``MREFF``). The follower
``MFOL`` takes the drain of ``MREF`` on its gate and drives ``RREF`` (33 kOhm)
from its source, so the loop settles where ``MREF`` carries exactly its feed
current. Its drain is the ``pbias`` diode (``MPD``, two unit fingers under the
cascode ``MPDC``), so the current it carries is the line current. One more
``pbias`` finger (``MSHIFT``) pushes its current through ``RSHIFT`` (31 kOhm)
between the gate of ``MREF`` and the top of ``RREF``. With u the current of
one finger:

.. math::

   u = \frac{V_{GS,MREF}}{3\,R_{REF} + R_{SHIFT}}

The shift current lowers the follower's source by about 0.1 V below the gate
of ``MREF``. Without it the follower would have to fit between one NMOS VGS
and one PMOS VSG below 1.08 V, and at ss_cold_low its VDS came out 12 mV below
its VDSsat with ``MREF`` at this density.

Why not constant gm
~~~~~~~~~~~~~~~~~~~

A constant-gm reference sets its current by the resistor squared and the
mobility, and both push it down at ss_cold_low (wcs resistor, cold) and up at
ff_hot_high. The architecture plan gives 0.61 and 1.52 to 1.55 times tt for
it, which leaves no supply or slewing budget at the two ends. A VGS over R
current behaves better. The slow corners raise both the threshold and the
resistor (wcs), the fast corners lower both, so process cancels to first
order. What is left is the temperature coefficient of VGS, which depends on
the density of ``MREF``. We swept it: at 1.5 uA in a 10/1 um device the
current ran from 0.44 to 1.41 times tt, while at 3 uA in 1.2/2 um, nearer the
zero-temperature-coefficient point, it stays between 0.92 and 1.13 times the
design value. A denser ``MREF`` is flatter still, but its VGS then leaves the
follower no headroom at 1.08 V, and the shift current is what buys that
headroom back.

Lines
-----

.. list-table::
   :header-rows: 1
   :widths: 12 46 42

   * - Line
     - Made by
     - Why
   * - ``pbias``
     - ``MPD``, two unit fingers with their drain held at ``pref``'s level
       by ``MPDC`` on ``pcas``
     - the diode's fingers sit at the users' density and drain voltage
   * - ``nbias``
     - ``MND``, four unit fingers under ``MNDC`` on ``ncas``, fed by four
       ``pbias`` fingers (``MNF``) under ``MNFC``
     - ``MNDC`` is 1.2/0.5 um per finger, trimmed so that ``ota_core``
       balances at tt as it does in the harness (see below)
   * - ``ncas``
     - a diode at the cascodes' density (``MCD``, six 1/0.5 um fingers)
       over ten series stages of the same six fingers (``MCT1`` to
       ``MCT10``) on the same gate, fed by six ``pbias`` fingers
     - the triode stack's drop follows the sink's VDSsat plus 0.1 V
   * - ``pcas``, ``pref``
     - six series stages of six 2.2/0.5 um fingers (``MPT1`` to ``MPT6``)
       from vdd on ``pcas``, then a diode at the boost cascodes' density
       (``MPB``, twelve fingers), pulled by a copy of ``MREF`` (``MPG``)
       and five ``nbias`` fingers (``MPGN``)
     - ``pref`` sits one boost-cascode VSG above ``pcas``, as ``ota_core``'s
       branch replica needs

The triode stacks are drawn as series fingers of the diode's own size, so that
their threshold moves with the diode's over the corners. In our sweep a single
1/5 um device kept ``ncas`` within 16 mV over the corners but about 85 mV low,
and every longer single device that closed the offset came close to
saturation, where the spread grew past 40 mV. ``pcas`` is pulled by a copy of
``MREF`` and not only by ``nbias`` fingers, because ``MPDC`` and ``MNFC`` need
``pcas`` before either line can run. The rest of its branch's current comes
from ``nbias`` fingers, because six copies of ``MREF`` loaded the reference's
gate so much that the cell oscillated after start-up, its line currents
swinging between 1.7 and 4.8 uA with a period of about 250 ns (``bias_start``
at tt on the schematic).

The cell delivers, from ``python3 -m bostart.sizing.bias``:

==============  ==================  ==================  ==============  ============  ============  ============  =======  ============
corner          nbias               pbias               allowed         ncas          pcas          pref          supply   least margin
                (uA, x tt, x 3 uA)  (uA, x tt, x 3 uA)  (x 3 uA)        (V, off by)   (V, off by)   (V, off by)
==============  ==================  ==================  ==============  ============  ============  ============  =======  ============
tt              3.05 1.000 1.015    2.97 1.000 0.988    at most 1.13    0.631 -2 mV   0.488 -16 mV  0.967 -13 mV  63.5 uA  26 mV MND
ss_cold_low     3.23 1.061 1.077    3.16 1.065 1.053    at least 0.93   0.688 +5 mV   0.327 -13 mV  0.873 -12 mV  64.9 uA  27 mV MND
ss_hot_low      2.90 0.952 0.966    2.88 0.970 0.959    at least 0.92   0.688 +4 mV   0.344 +0 mV   0.835 -5 mV   59.0 uA  29 mV MND
ff_cold_high    3.22 1.057 1.073    3.07 1.037 1.025                    0.580 -5 mV   0.643 -31 mV  1.103 -21 mV  69.1 uA  24 mV MND
ff_hot_high     2.84 0.931 0.945    2.74 0.923 0.912    at most 1.27    0.571 -12 mV  0.672 -10 mV  1.073 -8 mV   60.4 uA  1 mV MND
sf_cold_low     3.42 1.123 1.140    3.33 1.124 1.111                    0.668 +10 mV  0.386 -24 mV  0.867 -17 mV  69.6 uA  28 mV MND
fs_cold_low     3.03 0.995 1.010    2.93 0.988 0.976    at least 0.78   0.596 -14 mV  0.357 -6 mV   0.877 -8 mV   61.4 uA  20 mV MND
==============  ==================  ==================  ==============  ============  ============  ============  =======  ============

A line's current is what one unit finger of ``ota_core`` carries on it, behind
a copy of its switch, with its drain held at 0.3 V (``nbias``) or vdd - 0.25 V
(``pbias``). The allowed range is the one of the second sizing of ``ota_core``
(OTA and bias cell, section Bias lines), with the upper bound at ff_hot_high
lowered by the cell's own current over 251 uA. Both lines stay inside it at
every corner, and their ratio between ff_hot_high and ss_cold_low is 0.87 to
0.88, well inside the 1.5 that the budgets leave. The voltage lines land
within 31 mV of ``ota.line_voltages``, the most at ff_cold_high, where the
``nbias`` fingers pull ``pcas`` harder than a copy of ``MREF`` would. The margin is VDS minus VDSsat minus
50 mV over every device but the switches, the resets, the inverter, the start-up
branch, the triode stacks and the two line cascodes. ``MNDC`` and ``MPDC`` run
at the diode's VGS less its finger's drain voltage, which is under 0.2 V, so
they are in triode at some corners, as the harness's diodes were. That moves
the finger's drain by a few tens of mV and no more.

ota_core on the lines
---------------------

``ota_core`` is very sensitive to the ratio of its two current lines. In the
harness at tt, 2 % more on ``nbias`` alone moves the static CM error by
+12.7 mV and 2 % more on both by +0.7 mV. 20 mV on ``pcas`` moves it by
-8.4 mV, on ``ncas`` by +5.9 mV and on ``pref`` by +5.1 mV. We therefore
trimmed the width of ``MNDC`` so that ``ota_core`` balances at tt as it does
in the harness, and then checked it at every corner. The supply is
``ota_core``'s own, and the block adds the bias cell to it.

==============  ==================  ===================  =======  =================  =================  =================
corner          CM error            ota_core supply      block    least margin,      least margin,      least margin,
                (harness, bias)     (harness, bias)               amplifier          n-network          p-network
==============  ==================  ===================  =======  =================  =================  =================
tt              +0.00, -0.08 mV     224.3, 222.5 uA      248 uA   -46, -40 mV        -74, -74 mV        -55, -52 mV
ss_cold_low     +27.10, +32.24 mV   195.7, 205.9 uA      232 uA   -31, -33 mV        -113, -112 mV      -148, -152 mV
ss_hot_low      +16.66, +8.22 mV    210.5, 202.6 uA      226 uA   -39, -40 mV        -111, -116 mV      -146, -139 mV
ff_cold_high    -12.64, -8.41 mV    237.9, 244.2 uA      271 uA   -55, -42 mV        -64, -49 mV        -70, -57 mV
ff_hot_high     -18.48, -26.64 mV   245.4, 225.9 uA      250 uA   -61, -53 mV        -164, -162 mV      -132, -139 mV
sf_cold_low     +14.05, +20.87 mV   206.6, 228.6 uA      256 uA   -33, -32 mV        -69, -80 mV        -105, -115 mV
fs_cold_low     +1.36, +5.06 mV     205.5, 201.3 uA      226 uA   -35, -34 mV        -31, -35 mV        -128, -128 mV
==============  ==================  ===================  =======  =================  =================  =================

The block stays within 260 uA at tt (248 uA) and 380 uA at ff_hot_high
(250 uA). The static CM error and the margins are ``ota_core``'s own misses,
and the bias cell moves them mostly through the ratio of its two current
lines. That ratio is 1.018 at tt and moves from 0.999 at ss_hot_low to 1.037
at ff_cold_high, which at about 6 mV per percent is worth several mV of CM
error at each corner.
The CM error gets better at three corners and worse at four.
tests/test_bias.py holds tt to the harness within 0.5 mV of CM error, 2 % of
supply and 10 mV of each part's least margin.

Start-up
--------

``en_bias`` low holds the node ``startup`` at vdd, so the inverter ``MKICKP``
and ``MKICKN`` holds ``kick`` low, and the start-up device ``MSTART`` (a 0.5/2 um
PMOS) conducts from the moment ``en_bias`` rises. It lifts ``refgate``, the
gate of the follower. The follower then drives ``RREF`` until ``reference``
reaches the VGS of ``MREF``, and from there ``MREF`` takes the start-up
current. The follower therefore pulls ``pbias`` down at about twice its final
current and no harder. ``MPG`` brings ``pcas`` down so that the two PMOS
cascodes open, and ``nbias`` rises. The sensor ``MSUS``, one ``nbias``
finger, then takes far more than the current of the weak pull-up ``MSUP``
(0.3/16 um) and holds ``startup`` at 30 mV or less at every corner, so
``kick`` returns to vdd and ``MSTART`` is off once the cell runs. It then
leaks at most 60 pA into ``refgate`` (ff_hot_high).

The first version pulled ``pbias`` down directly, with ``startup`` starting
from vss. On the extracted layout that kick only came once ``MSUP`` had
charged the 26 fF of wiring on ``startup`` (60 ns at ss_cold_low). It then
drove the line currents to twice their final value and threw ``refgate`` to
vss, and the loop starved for another 60 ns before a second kick. Kicking
``refgate`` from a precharged node avoids both. The bias_start bench (every
line within 1 % of its final value, the later of two wakes) gives:

==============  ==========  ==========
corner          extracted   schematic
==============  ==========  ==========
tt              79 ns       72 ns
ss_cold_low     95 ns       73 ns
ss_hot_low      99 ns       96 ns
ff_cold_high    77 ns       59 ns
ff_hot_high     73 ns       71 ns
sf_cold_low     81 ns       70 ns
fs_cold_low     90 ns       71 ns
==============  ==========  ==========

What is left is a small ringing of the reference loop, whose second pole is
``reference`` (``RSHIFT`` into the gates of ``MREF`` and ``MPG`` and 26 fF of
wiring), and at ss_hot_low the slow tail of ``pcas``, whose generator has
little gain at 1.08 V.

A DC operating point finds the running state without ``MSTART`` too, so only a
transient from power-down proves the start-up. Removing ``MSTART`` leaves both
current lines under 0.2 uA, and the start-up row reads the whole 400 ns window.

Power-down
----------

``en_bias`` low turns on its inverse ``sleep``, which opens both source-leg
switches (``MSWP``, ``MSWN``) and pulls every start-up node and line to its
off rail:

==============================  ========
nets                            rail
==============================  ========
``pbias``, ``pcas``             vdd
``startup``                     vdd
``nbias``, ``ncas``, ``pref``   vss
``kick``, ``refgate``           vss
==============================  ========

``startup`` is pulled high, so the next wake kicks at once. ``MSTART`` is then
on, but it draws through a small switch of its own (``MKICKSW``, on ``sleep``).
On the drain of ``MSWP`` it pulled that node low and raised the leakage at
ff_hot_high from 85 to 140 nA. No start-up node or line is left to leakage.
Every path from vdd to vss then holds an off device, and every branch of the
running cell holds an off PMOS (``MSWP``, ``MKICKSW`` or a ``pbias`` finger).
Three short paths hold only an off NMOS: the inverter, and the resets of
``pbias`` and ``pcas`` into ``MFOL`` and ``MPG``. The cell draws 2.6 nA at tt
(1.7 nA of it through ``MFOL``) and 89 nA at ff_hot_high. With ``ota_core`` on
its lines and both enables low, the block draws 4.0 nA at tt against 30 nA.

Layout
------

bostart/cells/bias.py draws the cell from its devices in design/sizes.json,
so the layout follows every change of the sizing. Each transistor is split
into its fingers, and the fingers of equal width and length share a row in
an order that mirrors about the middle of the row, so that every device of
a row has the row's centroid (``MPD`` and ``MNF``, for example, share the
4/0.5 um row with the other ``pbias`` fingers). The mirror primitive draws
two cascoded branches, while the ``pbias`` family here has five branches of
which two are cascoded, so the cell is drawn from these rows instead. Each resistor is drawn as an
even number of straight units of at most 16 um in series, so that both of
its ends land on the bottom tracks, and LVS merges the units back into the
schematic's resistor. The resistors, the NMOS block and the PMOS block each
sit in their own ring, stacked bottom to top, and every net that two blocks
share runs on a Metal3 column on the left (bostart/primitives/stack.py).
The ``ncas`` generator (``MCD``, ``MCT1`` to ``MCT10``) and the ``pref``
generator (``MPT1`` to ``MPT6``, ``MPB``) have blocks of their own, folded
into rows of at most 12 fingers. In one row each, their 66 and 48 fingers
left the middle of the NMOS and PMOS blocks more than 20 um from the rings
(LU.b and LU.a).

The cell is 41 by 193 um (7,910 um2, against 33 by 117 um before the lines
were stiffened). It passes signoff's drc, lvs (with pins and device
sizes) and pex, and our ring, latchup, widespace and fingers checks. No
dummies sit at the row ends yet, because the schematic has none.

The stack is tall, and its columns and tracks put 26 to 44 fF on the slow
nodes of the cell (``pbias`` 44 fF, ``sleep`` 36 fF, ``pcas``, ``nbias`` and
``ncas`` 34 fF each, ``refgate`` 31 fF, ``reference`` 28 fF and ``startup``
26 fF in the RC extraction). The start-up above was designed against that
wiring, and the resistors sit at the bottom of the stack so that the nets
between the NMOS and PMOS blocks stay short.

Start-up bench
--------------

``bias_start`` (xschem/tb/bias_start.sch, datasheet cace/bias.yaml) raises
``en_bias`` at 0, lowers it at 400 ns for 100 ns and raises it again. Every
line carries the gates of an ``ota_core`` with ``en`` low and 30 fF of
wiring. A unit copy on each current line, with its drain held where the
core's unit sources sit, gives the line current, and the voltage lines are
read directly. The start-up time of a wake is the last instant at which any
line is more than 1 % from its value over the last 50 ns of that wake's
window, and the figure is the later of the two wakes. A line that never
reaches a tenth of its current, or is still outside the band at the end of
the window, gives the whole window (400 ns), which fails the row. The bench
runs with Gear integration, because the trapezoidal rule rang by 9 % in the
sense currents through their ideal drain sources.

From ``signoff run`` in the working tree of the commit that adds this
table, on the extracted cell:

==============  ===========  ============
corner          start-up     en_bias low
                (ns)         (nA)
==============  ===========  ============
tt              78.7         2.60
ss_cold_low     95.2         0.04
ss_hot_low      99.2         7.07
ff_cold_high    77.2         1.36
ff_hot_high     72.8         89.27
sf_cold_low     80.7         0.15
fs_cold_low     90.0         0.26
==============  ===========  ============

Both the row of our own configuration (150 ns) and the specification's
stretch row (200 ns) hold at every corner, with 51 ns to spare at
ss_hot_low.

With the stiffer lines (below) the same run gives 78.1 ns at tt, 89.0 at
ss_cold_low, 89.8 at ss_hot_low, 70.3 at ff_cold_high, 71.9 at ff_hot_high,
77.1 at sf_cold_low and 82.4 at fs_cold_low, and 4.3 nA with ``en_bias`` low
at tt.

The bench reads its ``en_bias`` edges back from the waveform: each must lie
within 0.5 ns of the times that the datasheet gives (0, 400 and 500 ns), or
the run gives no figure. The planted fault ``bias_start_edge`` moves the
second edge to 550 ns, where the start-up would still come in under the
row, and the run is refused.

The planted fault ``startup_removed`` (tests/faults/startup_removed.patch)
removes ``MSTART``. The cell then stays off, the bench gives the whole
400 ns window, and signoff's faults check counts the failed ``bias_start``
row as the catch.

Source resistance of the lines
------------------------------

The wake of ``ota`` needs lines that recover from the charge the ``en`` edge
puts on them, and a feasibility run met the wake with the lines behind
11 kOhm and missed it behind 22 kOhm. The ``lines`` bench
(xschem/tb/lines.sch, datasheet cace/bias.yaml) measures each line's source
resistance with the gates of ``ota_core`` on it: 1 uA is drawn from one line
at a time, and the figure is the change of that line's voltage over 1 uA.
The bench wakes the cell with ``en_bias`` and applies the test currents in
slots of 150 ns from 300 ns on, because a DC operating point of the running
cell failed at the cold corners on the extracted netlist. Each change is
read 1 ns before its current ends, and the run gives no figure if more than
2 % of it came in the last 49 ns of the slot. Our row ``line_resistance``
holds the highest of the five lines to 11 kOhm.

The first cell gave 14.2 kOhm on ``nbias``, 56 on ``ncas``, 49 on ``pcas``
and 40 on ``pref`` at tt. The ``nbias`` branch now has four unit fingers,
the ``ncas`` generator six in parallel at each stage, and the ``pcas`` and
``pref`` generator six, five of them pulled by ``nbias`` fingers. The cell
draws 38 uA more for it. ``make signoff`` on the extracted cell, in the
working tree of the commit that brings the bench, gives:

==============  =======  =======  =======  =======  =======
corner          nbias    pbias    ncas     pcas     pref
                (kOhm)   (kOhm)   (kOhm)   (kOhm)   (kOhm)
==============  =======  =======  =======  =======  =======
tt              7.50     7.41     9.07     8.61     6.99
ss_cold_low     6.19     5.86     7.26     7.66     6.29
ss_hot_low      9.01     8.90     10.65    9.95     8.07
ff_cold_high    6.08     5.90     7.14     7.22     5.87
ff_hot_high     8.80     9.55     10.65    9.51     7.59
sf_cold_low     5.95     5.65     7.01     7.33     6.00
fs_cold_low     6.37     6.21     7.49     7.84     6.43
==============  =======  =======  =======  =======  =======

The row holds at every corner, with 0.35 kOhm to spare on ``ncas`` at
ss_hot_low and ff_hot_high. The same bench with the test currents driven at
1 Hz gives the small-signal impedance, which agrees with these figures
within 10 % (tests/test_lines.py).

A clean-clone ``.ci/run`` of commit b8a4716 with an empty HOME, pinned to two
cores of this machine, passed in 899 s with this bench in it, of which 471 s
were the benches in signoff's spec check.

