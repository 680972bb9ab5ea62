OTA and bias cell
=================

The ``ota`` cell is a fully differential folded-cascode OTA on the SG13G2
1.2 V devices, with the rail-to-rail continuous-time CMFB of the rail-to-rail
CMFB paper (Section IV) and a dedicated bias cell. It must wake from
power-down with both outputs at either rail and bring the output common mode
within 1 mV of vref in 20 ns, with 0.5 pF on each output. This note describes
the design as the architecture plan sets it, and its last sections record the
sizings of ``ota_core`` so far and the benches. The third sizing replaces the
n-network's replica load with a high-gain output (section Third sizing of
ota_core), so the replica scheme below now holds for the p-network only. The
bias cell is described in doc/bias.rst, and ``ota_core`` has no layout yet.

Amplifier
---------

An NMOS input pair folds into PMOS current sources. Above each output sits a
PMOS cascode, and below it an NMOS cascode on an NMOS current sink. Because
the pair folds, the input common mode can stay at 0.6 V while the outputs
swing around vref. All devices are ``sg13_lv_nmos`` and ``sg13_lv_pmos``.

A plain folded cascode does not reach 60 dB at ss_hot_low (1.08 V, 85 C).
``sg13_lv_nmos`` only gets to a gm/gds of 14 to 28 at any length, and just
0.48 V is left there for the PMOS source and cascode, which gives 48 to 56 dB.
We therefore gain-boost the PMOS cascodes from the start, with one small
single-ended boost amplifier per side referenced to a bias from the bias cell.
That gives 63 to 67 dB in the plan's study, whereas boosting only the NMOS
side stays under 60 dB. The NMOS cascodes get boosted too if the sizing shows
less than 3 dB of margin at ss_hot_low.

The boost amplifier's unity-gain frequency is placed above the main
amplifier's and below the folding-node pole, to keep its pole-zero doublet out
of the settling. Note that the PMOS-side boost amplifier senses a node near
vdd - 0.2 V but must drive the cascode gate down to about 0.4 V at
ss_cold_low. A five-transistor amplifier with an NMOS input cannot do that,
because its output stops about 0.1 V above its tail node (near 0.5 V). The
sizing picks a stage that can, such as a folded or level-shifted input, and
proves it at ss_cold_low and ff_hot_high.

Common-mode feedback
--------------------

Two complementary networks compare each output with vref, as in the paper's
circuit. Each network has one sensing pair per output (gate on the output)
and one reference pair per output (gate on vref), and drives a separate
actuator through a separate rppd load resistor.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 22 20 20

   * - Network
     - Devices and tail
     - Load node
     - Actuator
     - Sensing drains
     - Takes over when
   * - n
     - NMOS
     - ``cmc_n``
     - gates of the NMOS sinks
     - vdd
     - output common mode is high
   * - p
     - PMOS
     - ``cmc_p``
     - gates of a CM-controlled section of the PMOS folding sources
     - vss
     - output common mode is low

The reference drains feed the load, and the sensing drains go to the opposite
rail. As an example, take the n-network with the output common mode rising.
The sensing devices take more of their tails, the reference current falls,
``cmc_n`` rises and the sinks pull the outputs back down. In the p-network a
falling common mode lowers the reference current, ``cmc_p`` falls and the CM
section of the PMOS sources pushes more current into the outputs. Because that
section is driven directly, the pull-up current with both outputs at 0 V is
set by the section and not by the branch current.

No diode-connected device sits between a sensing drain and the gates it
drives. This is the point of the paper's circuit, since the diode and its pole
leave the CM loop. The paper's stabilising devices (M9 and M10) become our
compensation of the CM loop, sized in the sizing code.

Replica loads
~~~~~~~~~~~~~

The static error of this loop is the actuator's gate voltage minus the load
voltage at zero error, divided by the network gain. A resistive load that
keeps the loop stable gives a gain of only 2 to 7, and the actuator's gate
voltage moves by about 115 mV between ff_hot_high and ss_cold_low. A load
returned to a rail would leave tens of mV against the 1 mV band.

We return each load to a replica node instead. The replica is a
diode-connected copy of the actuator, fed from the branch mirror, and the
network's balance current is cancelled at the load. At zero error no current
flows in the load, so ``cmc_n`` or ``cmc_p`` sits at the replica's voltage,
which follows the actuator over the corners. The replica and the cancelling
source are bias devices outside the correction path.

Sharing the vref range
~~~~~~~~~~~~~~~~~~~~~~

Each network only works while its tail has headroom. At ss_cold_low (1.08 V,
-40 C) the p-network has none at vref 0.6 V, because vref plus VSG plus the
tail's saturation voltage comes to about 1.19 V. The n-network alone holds the
balance there. At the ends of the vref range only one network runs (the
p-network at 0.35 V and the n-network at 0.85 V). Each network must hold the
common mode within budget alone over its range, and where both run, their
balance points must agree within the same budget.

Enable
------

One enable, ``en``, gates the OTA, the boost amplifiers and the CMFB. It cuts
their current with series switches in the source legs of the tail, the
folding sources, the sinks and the CMFB tails, and parks only high-impedance
internal nodes. The gate lines of the current sources stay tied to the running
bias cell while ``en`` is low. A gate line parked at its rail would take 10 to
40 ns to recharge from a 5 to 8 uA diode, which uses up the whole settling
window.

The inverse of ``en`` is made inside the block from transistors we draw. Each
path from vdd to vss holds an off transistor when its enable is low, and a
PMOS where the path is long, because an off NMOS leaks 0.3 to 0.5 nA/um at tt.

Bias cell
---------

The bias cell sits beside the OTA inside the ``ota`` cell, in separate guard
rings. It is a self-biased reference with an rppd resistor, built from the
same cascode mirror primitive, and it delivers the tail, source, sink, cascode
and boost biases, the CMFB tail biases and the replica feeds. A start-up
branch lifts the core out of its zero-current state at every corner and is
off once the core runs.

``en_bias`` powers the bias cell down independently of ``en``, so a readout
can wake the bias cell first and the OTA after it. The wake bench follows
that sequence. Waking both from one edge within 20 ns is a harder goal of
ours, which is measured and printed but not signed off.

A plain constant-gm reference moves its current to 1.52 to 1.55 times tt at
ff_hot_high (bcs resistor, 85 C, 1.32 V) and to 0.61 times at ss_cold_low.
Supply current is budgeted at the high end and slewing at the low end. The
sizing code computes the ratio of every bias current over the seven corners,
and the bias cell may give up constant gm for a flatter current where that
closes the budgets.

Cells and ports
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Cell
     - Contents
     - Ports
   * - ``ota``
     - OTA, CMFB and one instance of ``bias``, laid out whole
     - vdd vss inp inn outp outn vref en en_bias
   * - ``bias``
     - bias cell
     - vdd vss en_bias, and one port per bias line
   * - primitive test cells
     - one instance of each primitive, at two sizes
     - the devices' terminals

Each cell has an xschem schematic, a generator and a GDS, all built by make.

.. list-table:: Ports of ``ota``
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V across the corners
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - differential input, common mode 0.6 V in the benches
   * - outp, outn
     - output
     - differential output, common mode held at vref
   * - vref
     - input
     - output common-mode reference, 0.35 to 0.85 V. The loop rows are met
       at 0.6 V. Towards both ends of the range the differential gain
       misses 60 dB, and at ff_cold_high below 0.42 V the differential
       margin misses 60 deg. The CM loop misses 45 deg at ff_hot_high
       below 0.57 V, at ff_cold_high below 0.44 V and at sf_cold_low near
       0.4 V, and at ff_cold_high between 0.37 and 0.43 V it is unstable
       (section Loop rows over the vref range).
   * - en
     - input
     - OTA, boost amplifiers and CMFB run when high
   * - en_bias
     - input
     - bias cell runs when high

Design rules
------------

The rules below are requirements on a design that is not built yet. The
sizing, the schematics and the benches must meet them before any layout of
the OTA, and each one names the review case it comes from (see the design
review, sections First review and Second review).

Budgets
~~~~~~~

The sizing code recomputes these budgets and must show margin at the worst
corner. Each output carries 0.5 pF, about 0.14 pF of junctions and wiring,
and the gates of the CMFB sensing devices, and the budgets count that total
(R3, R6).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Budget
   * - DC gain, hand analysis
     - at least 63 dB at ss_hot_low (R7)
   * - input pair gm
     - at least 1.0 mS per side at ss_hot_low
   * - static CM error
     - at most 0.5 mV at every corner, without mismatch (R1)
   * - CM slewing
     - at least 45 uA per output in each direction at ss_cold_low (R3)
   * - CM loop
     - unity-gain frequency at least 120 MHz, phase margin at least 60 deg
       (R3)
   * - supply current
     - at most 260 uA at tt and 380 uA at ff_hot_high (R5)
   * - power-down current
     - at most 30 nA at tt
   * - CMFB offset
     - sigma at most 0.35 mV (R6)
   * - DC offset
     - sigma at most 1.5 mV, which sets the input pair's area (R13)

Devices
~~~~~~~

- Every finger is at most 10 um wide, in the gm/ID sweeps and in the
  generators. The kit's model mis-predicts wider single fingers (a 43 um PMOS
  with ng=1 gave 2.4 uA where ng=5 gave 83 uA at the same bias). The
  generators already refuse a wider finger (R11).
- The PMOS cascodes are boosted, and the NMOS cascodes too when the gain
  margin at ss_hot_low is under 3 dB (R7).

CMFB
~~~~

- The reference drains feed the loads and the sensing drains go to the
  opposite rail. The other reading, with the sensing drains on the correction
  net, is positive feedback and latches (R9).
- The sizing code writes one headroom inequality per branch and corner for
  both networks, and the operating point shows each active CMFB tail in
  saturation (R2).
- At each corner, the highest vref at which the p-network works must exceed
  the lowest vref at which the n-network works, written as one more sizing
  inequality. The five sweep points can miss a gap between the two ranges. At
  ss_cold_low, for example, the p-network works up to about 0.49 V, and an
  n-network sized only for 0.6 V needs 0.56 V, so a vref near 0.52 V is held
  by neither (S4).
- The CM error is checked in 25 mV steps of vref from 0.35 to 0.85 V at
  all seven corners, against the 3 mV of the specification's ``cm_error`` row
  (S4).
- Each cancelling current is taken from a scaled replica of its own network,
  tail and switch included, with its gates at vref. It then collapses together
  with the real reference current when the network runs out of headroom. A
  fixed source keeps drawing the full balance current through the load, which
  at ss_cold_low and vref 0.6 V drives the PMOS CM section fully on and leaves
  6 to 20 mV of CM error. The replicas' supply current counts in the supply
  budget (S3).
- The output swing is stated as a number with the sizing. The sensing pairs
  are sized or linearised so that both networks keep their CM gain over that
  swing. Note that with 0.1 V of overdrive a pair steers fully at about 0.14 V
  of difference, so with each output 0.3 V from vref the reference currents
  stop responding to the common mode. A low overdrive, which the CMFB offset
  budget favours, makes this worse. The output swing in the paper's Section
  IV, expression (10), is the range the outputs may cover, not the
  difference over which the CMFB keeps its gain (S1).

Enable and start-up
~~~~~~~~~~~~~~~~~~~

- The gate lines of the current sources stay biased from the running bias cell
  while ``en`` is low, and ``en`` only switches the source legs (R4).
- The start-up branch is proven by a transient from power-down. A DC operating
  point finds the running state even with no start-up branch, so it proves
  nothing (R8).
- ``en_bias`` low resets the start-up nodes actively. Leakage alone is far too
  slow (a 50 fF node at 0.5 V with 0.3 nA takes about 80 us), and a start-up
  that is still held off after a short off time leaves the core at zero
  current on the next wake. The shortest off time is stated with the design
  (S2).

Benches
~~~~~~~

- ``wake`` starts from full power-down and raises ``en_bias`` 200 ns before
  ``en``. Bench switches hold the outputs at the preset rail, and the runner
  fails the run unless both outputs are within 10 mV of the preset at the
  ``en`` edge (R8).
- ``wake`` goes on to run, lowers ``en_bias`` for the stated shortest off
  time, raises it again and wakes a second time. It reports the worse of the
  two settling times (S2).
- A differential-swing bench sweeps outp - outn over the stated swing at every
  corner and checks the CM error and the CM-loop phase margin against the
  same bounds as at zero difference (S1).
- ``cm_loop`` checks the sign of the CM loop (negative feedback at DC), and
  ``wake`` runs from both rails (R9).

First sizing of ota_core
------------------------

``make sizes`` runs bostart/sizing/ota.py, which builds ``ota_core`` as a
list of devices and writes it to design/sizes.json. ``make schematic`` types
the same list out as xschem/ota_core.sch (generated, never edited), and
tests/test_schematic.py checks its netlist against the file device by device.
The sizing runs at the operating point at every corner, but it still misses
several budgets, listed below and in signoff/pending. The layout waits until
it meets them.

Every mirrored current source is built from unit fingers of its line's diode
(3 uA each: NMOS 1.2/1 on ``nbias``, PMOS 4/0.5 on ``pbias``), because the
model's narrow-width effect moves the current density of a finger with its
width. With 10 um fingers against a 4 um diode, the fixed PMOS sources gave
38 instead of 48 uA.

.. list-table:: Devices of ota_core (design/sizes.json holds every one)
   :header-rows: 1
   :widths: 30 22 48

   * - Devices
     - W/L (um), fingers
     - Role
   * - MIN1, MIN2
     - 80/0.35, 8
     - input pair, 48 uA each
   * - MTAIL
     - 38.4/1, 32
     - tail, 96 uA on ``nbias``
   * - MFIXA, MFIXB
     - 64/0.5, 16
     - fixed folding sources, 48 uA on ``pbias``
   * - MSECA, MSECB
     - 32/0.5, 8
     - CM-controlled section, 24 uA on ``cmc_p``
   * - MPCA, MPCB
     - 40/0.35, 4
     - PMOS cascodes, gates from the boost amplifiers
   * - MNCA, MNCB
     - 8/0.5, 1
     - NMOS cascodes on ``ncas``
   * - MSINKA, MSINKB
     - 9.6/1, 8
     - sinks, 24 uA on ``cmc_n``
   * - MB*A, MB*B
     - 1 to 4 um
     - boost amplifiers: an NMOS pair (fold node against ``pref``) folded
       into an NMOS mirror, so the output reaches 0.33 V at ss_cold_low
   * - MNS*, MNR*, MNT*, RND*
     - 4/0.5 pairs, 60 kOhm
     - n-network: one pair per output, degenerated between split 3 uA tails
   * - MPS*, MPR*, MPT*, RPD*
     - 16/0.5 pairs, 60 kOhm
     - p-network, the mirror image
   * - MFN, MFNT
     - 8/0.5 and one unit
     - follower from the n-network's load (``cmc_nh``) down to the sinks'
       gates (``cmc_n``)
   * - RLN, RLP
     - 100 kOhm
     - loads, returned to the replica nodes ``repnh`` and ``repp``
   * - MRN*, MRP*
     - one unit finger
     - cascoded replicas of a sink and of a section finger, diode from the
       top of the cascode, with a follower copy (MRNL) on the n side
   * - MCN*, MCP*
     - as the networks
     - cancelling replicas: one pair of each network with both gates on
       vref, its reference current mirrored 1 to 2 into the load
   * - MSW*, MINV*
     - L = 0.13 um, sized for about 2 mV
     - enable switches in the source legs, and the inverse of ``en``

The n-network's load sits one follower VGS above the sinks' gates. Its
reference devices then keep their drains 0.3 to 0.5 V above their sources,
where the first try, with the load on the sinks' gates, left them in triode
at five corners. That is the limit the sizing study found.

Bias lines
~~~~~~~~~~

The bias cell must deliver these lines. Until it exists, the harness feeds
``nbias`` and ``pbias`` with ideal 3 uA currents into a unit finger held at
the drain voltage of the devices it feeds (0.3 V and 0.25 V), and sets the
three voltage lines from the tables.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Line
     - Feeds
     - Current or voltage
   * - ``nbias``
     - input tail, CMFB n tails, boost tails, follower, replica feeds
     - 3 uA per unit finger at tt; the ratio over the corners is still open
   * - ``pbias``
     - fixed folding sources, CMFB p tails, boost sources, replica feeds
     - 3 uA per unit finger at tt
   * - ``ncas``
     - NMOS cascodes, the sink replica's cascode, the p replica's feed
       cascode
     - sink VDSsat plus 100 mV plus the cascode's VGS, per corner
   * - ``pcas``
     - boost-amplifier cascodes and the section replica's cascode
     - per corner, from the tables
   * - ``pref``
     - boost amplifiers' reference: the fold nodes' voltage
     - vdd minus the fixed source's VDSsat minus 80 mV

The harness keeps the line currents the same at every corner, so every
figure below is at tt's line currents. The bias cell will not hold them so
flat. The supply at ff_hot_high is 270 uA at these currents, against 380 uA
for the whole block, so the lines may rise there by at most (380 uA minus
the bias cell's own current) over 270 uA, which is 1.3 times tt for a bias
cell of 30 uA. The pull-up from 0 V at DC puts no limit on the low end (see
below), but the transient case is still open.

Headroom
~~~~~~~~

The sizing code writes one headroom inequality per branch and per output
voltage (vref and vref plus and minus 0.2 V) at every corner, from the
tables, with 50 mV above VDSsat for every device (``python3 -m
bostart.sizing.ota --headroom``, and ``make study``). A sensing device
"conducts" when its split tail stays saturated with its gate at the output.
These fail, each at the corners named in signoff/pending:

- The n sensing devices cut off with their gate at 0.4 V at every corner
  (0.44 to 0.56 V needed), and the p sensing devices with theirs at 0.8 V.
  Degeneration between split tails linearises the pair only in the
  direction in which its sensing gate moves away from its own tail, as the
  plan notes, so each output low is detected by the p-network alone and each
  output high by the n-network alone.
- At the 1.08 V corners the p-network does not work at vref 0.6 V, and the
  network ranges do not meet: the p-network stops at 0.44 to 0.51 V while the
  n-network starts at 0.49 to 0.56 V. A vref in between finds both tails
  starved.
- At 1.08 V the PMOS source and cascode need 0.32 to 0.41 V with the output
  at 0.8 V, where 0.28 V is left (review case T3).
- At ss_hot_low and ff_hot_high the NMOS cascode and sink need 0.45 V with
  the output at 0.4 V.

Operating point
~~~~~~~~~~~~~~~

The harness holds vref and the input common mode at 0.6 V, feeds the output
difference back through an ideal balun and loads each output with 0.5 pF.
Saturation margin is VDS minus VDSsat minus 50 mV, taken over every device
but the switches and the inverter, and shown per part of the cell.

==============  ========  ======  =====  =======  =============  ==============  ==============
corner          CM error  supply  gm in  gain     amplifier      n-network       p-network
==============  ========  ======  =====  =======  =============  ==============  ==============
tt              +0.31 mV  216 uA  1.24   64.7 dB  25 MSECA       -46 MRNC        9 MPTRP
ss_cold_low     +15.6 mV  175 uA  1.46   69.6 dB  29 MFIXA       23 MRNS         -132 MPTSP
ss_hot_low      +4.11 mV  194 uA  1.05   64.9 dB  30 MFIXA       -75 MRNC        -113 MPTSP
ff_cold_high    +0.32 mV  245 uA  1.54   64.1 dB  2 MSINKA       -11 MRNC        8 MPRP
ff_hot_high     -1.47 mV  270 uA  1.12   57.0 dB  -47 MSINKA     -144 MRNC       -129 MPRP
sf_cold_low     +8.05 mV  187 uA  1.46   68.8 dB  31 MFIXA       22 MRNS         -82 MPTSP
fs_cold_low     +6.14 mV  192 uA  1.48   68.2 dB  29 MSECA       1 MRNC          -114 MPTSP
==============  ========  ======  =====  =======  =============  ==============  ==============

gm is in mS and the margins in mV, each with the device that sets it. The
figures come from ``python3 -m bostart.sizing.ota --op all`` on the commit
that adds this table. The supply counts the cell alone, not the bias cell.

The gain is the differential gain at 10 Hz with the balun's feedback cut at
AC by a large inductor. The supply fits its budget at tt (216 against 260 uA,
before the bias cell) and at ff_hot_high (270 against 380 uA), and the input
pair's gm is at least 1.05 mS at every corner. It agrees with the tables
within 8 % (the ``ota_gm_in`` rows of ``make study``). The hand gain (the
``ota_dm_gain`` rows) takes the NMOS cascode over its sink in parallel with
the boosted PMOS cascode over the fold node. It agrees within 25 % at five
corners and misses at ff, where the sinks sit at or past the edge of
saturation. The gain meets the 63 dB budget at ss_hot_low (64.9 dB) and
misses the 60 dB row at ff_hot_high (57.0 dB). The rest misses:

- The static CM error meets 0.5 mV at tt and ff_cold_high only. It is worst
  where the p-network is starved (15.6 mV at ss_cold_low), because the
  n-network's gain alone is too low for the currents it must correct.
- The sink replica's cascode works between the sink's gate voltage and its
  drain voltage, which leaves it short where the sink's VGS minus VDSsat is
  small (tt, ss_hot_low and ff).
- The p-network is starved at every 1.08 V corner, as the plan expects. At
  ff_hot_high its reference drains on ``cmc_p`` (0.89 V) sit too close to
  their sources.
- The sinks leave saturation at ff_hot_high, where ``ncas`` leaves them too
  little drain voltage.

Attempts on the static CM error, each at tt, ss_cold_low and ff_hot_high:

===================================================================  =======  ===========  ===========
attempt                                                              tt       ss_cold_low  ff_hot_high
===================================================================  =======  ===========  ===========
6 uA unit-finger current sources                                     -10 mV   not run      not run
cancelling replica with a sensing device, mirrored 1 to 2            +6.3 mV  +3.5 mV      +3.0 mV
replica mirror sized to put its drain near the load                  -4.0 mV  +3.3 mV      -20.3 mV
3 uA units, 60 kOhm degeneration, 100 kOhm loads, n follower         +5.1 mV  +22.5 mV     +3.7 mV
the same with cascoded replica feeds                                 +3.2 mV  +19.5 mV     +2.7 mV
the same with the n feed plain again and a wider follower            +0.3 mV  +15.6 mV     -1.5 mV
===================================================================  =======  ===========  ===========

The error comes from the networks' balance points, which differ by the
residues of the replicas. At ss_cold_low the output sits 15.6 mV above vref
and the n-network still lowers the sinks' gates (``cmc_nh`` 24 mV below
``repnh``), so its own balance lies higher still. Its cancelling replica's
reference drain sits on the mirror diode (0.45 V) while the real reference
drains sit on ``cmc_nh`` (0.80 V). Holding that drain at the load's voltage, as the review
asks (T1), is the next step.

Pull-up from 0 V and the first wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both outputs held at 0 V, the p-network's sensing devices take all of
their tails, the cancelling current pulls ``cmc_p`` down, and the CM section
pushes its current through the PMOS cascodes (review case T2). Even at
ss_cold_low, where the p-network is starved at balance, the cancelling
replica keeps enough current to pull ``cmc_p`` down.

==============  =======================  ====================
corner          pull-up per output       through MSECA
==============  =======================  ====================
tt              544 uA                   557 uA
ss_cold_low     389 uA                   401 uA
ss_hot_low      382 uA                   393 uA
ff_cold_high    667 uA                   680 uA
ff_hot_high     594 uA                   606 uA
sf_cold_low     520 uA                   532 uA
fs_cold_low     440 uA                   453 uA
==============  =======================  ====================

Every corner clears the 45 uA budget many times over at DC. Note that this
current flows only while an output is far below vref, and that in the wake
the section turns on only slowly, because the cancelling current alone pulls
``cmc_p`` down (review case U2). Whether the pull-up relies on the branch
current in the transient is therefore still open.

The first wake transient holds both outputs at 0 V (then at vdd) with bench
switches, raises ``en`` at 20 ns with the bias lines already running, and
watches the output common mode for 180 ns. At tt and ss_cold_low it never
settles: the CM loop oscillates with 0.3 to 0.4 V of ripple at about
40 MHz. The loop has no compensation yet (the paper's M9 and M10 are not
built).

``make study`` also opens the CM loop at the sensing gates (large inductors
keep the DC operating point, large capacitors drive the gates in common
mode) and reads its gain at 1 kHz, its unity-gain frequency and its phase
margin with 0.5 pF per output:

==============  ==========  =========  ============
corner          DC gain     UGF        phase margin
==============  ==========  =========  ============
tt              67.3 dB     79.0 MHz   -23 deg
ss_cold_low     65.6 dB     73.3 MHz   -7 deg
ss_hot_low      64.4 dB     59.8 MHz   -13 deg
ff_cold_high    68.6 dB     103.7 MHz  -31 deg
ff_hot_high     59.8 dB     79.5 MHz   -28 deg
sf_cold_low     68.4 dB     80.3 MHz   -15 deg
fs_cold_low     67.3 dB     82.0 MHz   -17 deg
==============  ==========  =========  ============

The loop is negative feedback at DC at every corner, but it has no phase
margin. The figures in this section come from ``make study`` on the commit
that adds the table.

``python3 -m bostart.sizing.ota --cm-nodes tt`` shows where the slow poles
sit. Each node's response to the common-mode drive falls 3 dB at:

========  ==========
node      -3 dB
========  ==========
cmc_p     5.0 MHz
repp      5.1 MHz
cmc_nh    44.6 MHz
repnh     49.7 MHz
cmc_n     38.9 MHz
========  ==========

``cmc_p`` carries the gates of both CM sections (2 x 32/0.5 um) through
100 kOhm, and ``repp`` moves with it, so the replica node is no AC ground.
That pole sits an order of magnitude below the unity-gain frequency, and the
n side's follower nodes sit at half of it. The loop needs its load nodes
well above 120 MHz, so the next sizing must drive the sections through a
buffer or from a much smaller load, and give the replica nodes a low
impedance.

Second sizing of ota_core
-------------------------

The first sizing had no phase margin in its CM loop, and its wake rang for
ever. The second sizing makes the CM nodes fast enough for a stable loop, and
it replaces the sink replica with a scaled copy of a whole output branch. The
loop is now stable at every corner, but the static CM error got worse, and
the study below explains why. The first sizing's section above stays as the
record of the attempt.

What changed
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Devices
     - W/L (um), fingers
     - Change and reason
   * - MSINKA, MSINKB
     - 9.6/1, 8
     - whole sinks on ``cmc_n`` as before, each finger matched by the one
       finger of the sink copy
   * - MSECA, MSECB
     - 4/0.25, 8
     - the section in 0.5/0.25 fingers, a sixteenth of the first sizing's
       gate area, so that ``cmc_p`` is no longer a 5 MHz node
   * - MNS*, MNR*, MPS*, MPR*
     - 2/0.5 (n), 8/0.5 (p)
     - smaller drains on the load nodes, 120 kOhm between the split tails
   * - MFN, MFNC, MFNT
     - 12/0.5 at 6 uA
     - the follower's drain sits on ``repnh`` and its tail is cascoded, so
       that it runs at the same VDS and current density as its replica
   * - RLN, RLP
     - 0.5 and 5 kOhm
     - the replica nodes' own diode impedance now forms most of each load
   * - MRB*, MRNC, MRNS, MSWRB, MSWRBT, MSWRN
     - an eighth of one branch
     - the branch replica: fold source and section copies, the input device
       copy split over ``inp`` and ``inn`` (MRBIP, MRBIN) so that it follows
       the input common mode as the pair does, the tail copy, a PMOS cascode
       copy on ``pcas`` and the sink with its diode from the top of its
       cascode, each under its own switch at the cell's switch current
       density
   * - MRL, MRLF, MRLFC, MRLT, MRLTC
     - one unit
     - the follower's replica: ``repnh`` sits one follower VGS above
       ``repn``
   * - MRPS, MRPC, MRPF, MRPFC, MSWRP
     - one section finger
     - the section replica, diode from the top of a cascode at the boost
       cascodes' density
   * - MCPY, MCPYT, MCPH
     - 2/0.5, 4/0.5
     - the p cancelling pair's reference drain is held near ``cmc_p`` (review
       case T1), so that it runs out of headroom with the real pairs

The branch replica carries the fold sources' copy minus the tail's copy into
the sink copy. ``repn`` is therefore the gate voltage at which the sinks take
exactly what the fold sources leave over, whatever the two bias lines do. The
fold copy is held at the fold voltage because ``pref`` and ``pcas`` come from
the same source density (``pref`` equals ``pcas`` plus one boost-cascode VSG),
which the bias cell must keep.

The CM loop
~~~~~~~~~~~

``make study`` opens the loop at the sensing gates as before. With 0.5 pF per
output the phase margin is 48 to 57 deg at every corner, so the
specification's ``cm_pm`` row (45 deg) holds on the schematic. With the
budget's 0.64 pF it is 52 to 61 deg, and five corners miss the budget's
60 deg. The unity-gain frequency is only 23 to 48 MHz with 0.5 pF (19 to
39 MHz with 0.64 pF), against 120 MHz. The opened harness starts its
operating-point search from the balance, because a plain search ended on a
second DC solution at ff_cold_high, with the outputs near a rail and no loop
gain.

==============  ==========  =========  ============
corner          DC gain     UGF        phase margin
==============  ==========  =========  ============
tt              47.3 dB     37.7 MHz   54 deg
ss_cold_low     46.8 dB     22.7 MHz   48 deg
ss_hot_low      45.8 dB     23.5 MHz   55 deg
ff_cold_high    48.2 dB     47.6 MHz   51 deg
ff_hot_high     46.9 dB     47.8 MHz   49 deg
sf_cold_low     48.2 dB     31.7 MHz   57 deg
fs_cold_low     48.2 dB     28.0 MHz   53 deg
==============  ==========  =========  ============

The limit is each network's transconductance per unit of bias current. A
network's load node (about 20 fF) must sit at three times the loop's
unity-gain frequency, and the network gain is its transconductance times the
node's resistance. So the gain times the node's bandwidth is the network's
transconductance over 2 pi times the node capacitance. With 3 uA split tails
and 120 kOhm of degeneration the transconductance is about 14 uS, which
gives about 110 MHz. The degeneration keeps each pair linear over vref plus
and minus 0.2 V, and it costs a factor of five in transconductance.

The differential loop, with the balun's feedback cut at AC, has 63.2 to
68.3 dB of gain and 170 to 255 MHz of unity-gain frequency, which meets the
``dm_gain`` and ``dm_ugf`` rows on the schematic. Its phase margin is 47 to
57 deg, against 60 deg (review case U3).

Static CM error
~~~~~~~~~~~~~~~

==============  ========  ======  =====  =======  ==============  ==============  ==============
corner          CM error  supply  gm in  gain     amplifier       n-network       p-network
==============  ========  ======  =====  =======  ==============  ==============  ==============
tt              +0.00 mV  230 uA  1.27   65.4 dB  -46 MSECA       -74 MFNC        -55 MRPS
ss_cold_low     +27.1 mV  202 uA  1.52   68.3 dB  -31 MSECA       -113 MRLFC      -148 MPTSP
ss_hot_low      +16.7 mV  216 uA  1.08   64.5 dB  -39 MSECA       -111 MFNC       -146 MPTSP
ff_cold_high    -12.6 mV  244 uA  1.58   66.3 dB  -55 MSECA       -64 MRBS        -70 MRPS
ff_hot_high     -18.5 mV  251 uA  1.14   63.2 dB  -61 MSECA       -164 MFNC       -132 MCPR
sf_cold_low     +14.1 mV  213 uA  1.52   68.0 dB  -33 MSECA       -69 MRLFC       -105 MPTSP
fs_cold_low     +1.36 mV  212 uA  1.53   68.1 dB  -35 MSECA       -31 MRBS        -128 MCPTR
==============  ========  ======  =====  =======  ==============  ==============  ==============

The gain now meets 60 dB at every corner (63.2 dB at ff_hot_high) and the
hand gain meets the 63 dB budget at ss_hot_low (63.5 dB). The hand supply,
the design current of every branch that draws from vdd plus the harness's
two line diodes (222 uA), agrees with the operating point within 10 % at
five corners (the ``ota_supply`` rows). At ss_cold_low the starved p-network
and its cancelling pair draw 18 uA less, and at ff_hot_high the unit sources
carry more at their higher VDS. The section runs
at 12 uA/um, and its VDSsat nearly fills the 0.22 V of the fold node, so it
misses the saturation margin at every corner. The static error meets
0.5 mV at tt only (0.004 mV) and misses at the other six corners, and two
quantities set it:

- A current at the outputs, with every actuator at its replica's voltage,
  is corrected by the whole loop's transconductance, which is 2 pi times the
  unity-gain frequency times the load (about 0.13 mS at tt). 0.5 mV then
  allows about 65 nA, 0.1 % of the 72 uA branch.
- A mismatch between a network's cancelling current and its real reference
  current is corrected by that network's own transconductance (about
  14 uS). 0.5 mV then allows about 7 nA, 0.12 % of the 6 uA balance
  current.

``make study`` separates the two. It holds both outputs at vref and reads
the current the cell drives into each, once as built and once with ideal
cancelling sources (each cancelling pair's reference drain held at its
load's voltage by an ideal source, and its current copied twice into the
load). The ideal sources are part of that study deck only.

==============  ============  =================  ==============  ===========
corner          cell          ideal cancelling   n mirror ratio  VSD in, out
==============  ============  =================  ==============  ===========
tt              +0.00 uA      -0.16 uA           2.010           0.47, 0.52 V
ss_cold_low     +3.30 uA      -0.72 uA           1.913           0.53, 0.25 V
ss_hot_low      +1.94 uA      +0.48 uA           1.981           0.49, 0.39 V
ff_cold_high    -2.39 uA      -1.23 uA           2.043           0.44, 0.65 V
ff_hot_high     -3.08 uA      -0.48 uA           2.055           0.39, 0.78 V
sf_cold_low     +2.07 uA      -0.87 uA           1.947           0.46, 0.29 V
fs_cold_low     +0.20 uA      -1.86 uA           1.970           0.51, 0.39 V
==============  ============  =================  ==============  ===========

With ideal cancelling, 0.2 to 1.9 uA is left, which is the replicas' own
residue, and at tt the two residues happen to cancel. The rest comes from the cancelling paths, and the n-network's 1:2
mirror shows why. Its diode runs at its VSG while its output runs at vdd
minus ``cmc_nh``, so its ratio moves from 1.914 at ss_cold_low (0.25 V
left for the output) to 2.056 at ff_hot_high (0.78 V), a 4 % and a 3 %
error on a 6 uA current that the network corrects with 14 uS. A cascoded
mirror does not fit at ss_cold_low, where ``cmc_nh`` sits 0.2 V below vdd.

The first sizing reached 0.31 mV at tt for the same reason, residues of
opposite sign. Its loop had no phase margin.

Pull-up, pull-down and the wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both outputs held at 0 V the cell pushes 48 uA into each at ss_cold_low
and 57 uA at fs_cold_low, through the CM section. Held at vdd, it pulls 111
and 127 uA through the sinks. Both meet 45 uA, but the pull-up now rests on
the section's balance current, because the small p load moves ``cmc_p`` only
a little, so the lines must not fall below 0.93 times tt at ss_cold_low.

The wake no longer rings. It enters the band around vref only at tt from
vdd, after 108 ns against the 20 ns of the settle rows. Elsewhere the final
value is the static error:

==============  ======  ===========  ============  =========  ============
corner          preset  final error  to its final  dead time  cmc_n at edge
==============  ======  ===========  ============  =========  ============
tt              low     0.1 mV       never         27.9 ns    0.493 V
tt              high    0.0 mV       108.2 ns      1.2 ns     0.870 V
ss_cold_low     low     27.8 mV      never         44.1 ns    0.351 V
ss_cold_low     high    27.1 mV      78.1 ns       9.0 ns     0.490 V
==============  ======  ===========  ============  =========  ============

"To its final" is the time to stay within 1 mV of the run's own final
error, and "never" there means the error still moved by more than 1 mV over
the last 50 ns. The dead time runs from the edge until the error has fallen
by a tenth. ``cmc_n`` floats while ``en`` is low, and where it sits at the
edge decides the first tens of ns: from 0 V the sinks still hold the outputs
down. Its value there is the power-down operating point's, which rests on
leakage, and the wake deck adds 1 TOhm from every node to ground because
that operating point did not converge at ss_cold_low without it.

Bias lines
~~~~~~~~~~

The bias cell must deliver the lines of the table in the first sizing, with
these users in the second sizing (``ota.line_users``): ``nbias`` feeds 14
devices (the tail, the network and cancelling tails, the boost tails, the
follower tail and the replica feeds), ``pbias`` 14, ``ncas`` 6, ``pcas`` 7
and ``pref`` 2. ``make study`` prints each line per corner as the harness
feeds it, with the range of line current, as a multiple of tt's, that the
budgets allow at that corner:

==============  =======  =======  =======  =======  =======  ====================
corner          nbias    pbias    ncas     pcas     pref     line current allowed
==============  =======  =======  =======  =======  =======  ====================
tt              3.00 uA  3.00 uA  0.633 V  0.504 V  0.980 V  at most 1.13
ss_cold_low     3.00 uA  3.00 uA  0.682 V  0.340 V  0.885 V  at least 0.93
ss_hot_low      3.00 uA  3.00 uA  0.684 V  0.344 V  0.840 V  at least 0.92
ff_cold_high    3.00 uA  3.00 uA  0.585 V  0.673 V  1.124 V
ff_hot_high     3.00 uA  3.00 uA  0.583 V  0.682 V  1.080 V  at most 1.51
sf_cold_low     3.00 uA  3.00 uA  0.658 V  0.409 V  0.884 V
fs_cold_low     3.00 uA  3.00 uA  0.609 V  0.363 V  0.885 V  at least 0.78
==============  =======  =======  =======  =======  =======  ====================

The lower bounds come from the pull-up at the two cold corners and from the
input pair's gm at ss_hot_low, the upper bounds from the supply budgets.
Neither counts the bias cell's own current yet. With a bias cell of 30 uA the
upper bound at ff_hot_high falls to 1.39, so the ratio between ff_hot_high
and ss_cold_low must stay within 1.39 / 0.93 = 1.5, tighter than the plan's
1.9.

What it would take
~~~~~~~~~~~~~~~~~~

The figures in this section come from ``make study`` on commit 28a98dd. The next sizing has to raise the networks' transconductance
per current or hold 0.1 % matching where the headroom is 0.2 V. At
ss_cold_low ``cmc_nh`` sits 0.22 V below vdd, because it carries the sinks'
VGS plus the follower's, and a cascoded cancelling mirror needs about
0.25 V there. At ff_hot_high the same node falls to 0.49 V, just above what
the reference devices need. Two NMOS VGS between the network and the sinks
make that window too narrow.

The candidate we would try first folds the n-network's output instead. The
reference drains would meet a PMOS common-gate device at a fixed node, held
well inside both limits, and the common-gate device would drive the sinks'
gates directly, so that the follower, its replica and its VGS leave the
path. The cancelling current would then come from a PMOS source at that
fixed node, whose drain voltage a copy on the cancelling pair's side can
match. The other candidates are a narrower linear range for the sensing
pairs (the swing budget is the plan's, not the specification's) and a CM
loop with a high-gain node and Miller compensation. Each changes the plan
and needs a review of its own.

Third sizing of ota_core
------------------------

The second sizing left 12 to 27 mV of static CM error, because each network
drove its actuator through a resistive load of gain 2 to 7 and the loop's DC
transconductance was only 0.1 to 0.2 mS. The third sizing gives the
n-network a high-gain output instead, so that its own offset and not the
matching of replicas sets the final value. It is the third recorded attempt
at the static error.

The n-network's pairs (2/0.5 um, split 3 uA tails, 120 kOhm of
degeneration) are unchanged. Both of their drains now fold into PMOS
sources (``MNFS``, ``MNFR``, 16/0.5 um at 12 uA on ``pbias``) and PMOS
common-gate devices (``MNGS``, ``MNGR``, 8/0.5 um on ``pcas``), and from
there into a cascoded NMOS mirror (``MNMS``, ``MNMR`` 2/1 um under
``MNMCS``, ``MNMCR`` 8/0.5 um) whose diode is taken from the top of its
cascode. The mirror cascodes sit on a local line ``nmcas`` (``MNBF``,
``MNBD``), because on ``ncas`` the diode's cascode went into triode at
ff_hot_high and left 1.54 mV of error there. The mirror's output is
``cmcn``, which now drives the sinks' gates directly, and two MIM
capacitors (``CMP``, ``CMN``, cap_cmim 6 x 6 um, about 55 fF) from the
outputs to ``cmcn`` split the poles of the two high-impedance nodes.

The follower and its replica, the branch replica, the load ``RLN`` and the
n cancelling pair are gone. The p-network stays proportional, with its load
on the section replica and its cancelling pair, and it carries the pull-up
from 0 V and part of the fast response. At DC the n-loop absorbs whatever
current the p-network leaves, so the two networks no longer need to agree.
The CM loop is still broken at the four sensing gates. The Miller
capacitors close a local loop through the sinks that contains no network,
so it belongs to the forward path of the CM loop, as in any Miller-compensated
two-stage amplifier.

From ``make study`` on the commit that adds this section (harness lines,
0.5 pF per output, vref 0.6 V):

==============  ========  ======  =========  =========  ======  ========  =========  ======
corner          CM error  supply  CM gain    CM UGF     CM PM   DM gain   DM UGF     DM PM
==============  ========  ======  =========  =========  ======  ========  =========  ======
tt              +0.00 mV  221 uA  93.9 dB    36.9 MHz   64 deg  65.4 dB   191.5 MHz  52 deg
ss_cold_low     -0.10 mV  196 uA  95.0 dB    27.9 MHz   62 deg  67.8 dB   219.1 MHz  47 deg
ss_hot_low      -0.14 mV  210 uA  90.2 dB    25.7 MHz   63 deg  64.1 dB   158.6 MHz  53 deg
ff_cold_high    +0.08 mV  230 uA  97.5 dB    47.6 MHz   61 deg  66.7 dB   236.6 MHz  52 deg
ff_hot_high     +0.21 mV  235 uA  88.3 dB    45.8 MHz   59 deg  63.8 dB   176.7 MHz  56 deg
sf_cold_low     -0.06 mV  207 uA  95.8 dB    35.5 MHz   64 deg  67.6 dB   221.1 MHz  49 deg
fs_cold_low     -0.11 mV  203 uA  95.9 dB    32.3 MHz   60 deg  68.0 dB   216.3 MHz  47 deg
==============  ========  ======  =========  =========  ======  ========  =========  ======

The static error now meets the 0.5 mV budget at every corner, and it no
longer follows the line currents: 2 % more on ``nbias`` or ``pbias`` moves
it by at most 0.02 mV, against 12.7 mV in the second sizing. What is left is
the gap between the mirror's diode and ``cmcn`` through the mirror's output
conductance, divided by the network's transconductance (about 25 uS).

The Miller capacitors cost the differential loop about 7 % of its
unity-gain frequency (159 MHz at ss_hot_low against the 150 MHz row), and
its phase margin is unchanged and still misses 60 deg. The CM loop keeps
59 to 64 deg with 0.5 pF and 56 to 61 deg with the budget's 0.64 pF, at
24 to 42 MHz against the budget's 120 MHz. Smaller capacitors leave too
little margin (34 to 37 deg at 4 x 4 um) and larger ones slow both loops
(16 to 32 MHz and 151 MHz of differential unity-gain frequency at 8 x 8 um).

Still open after this sizing:

- The wake. From vdd the output common mode enters the 1 mV band after
  82.5 ns at tt and 65.5 ns at ss_cold_low. From 0 V the bias lines are
  kicked at the ``en`` edge and the sinks hold the outputs down for 25 and
  46 ns, and then a tail of about 20 ns follows while ``cmcn`` takes over
  from the p-network.
- Saturation. The n-network's mirror misses VDSsat plus 50 mV by 20 to
  33 mV, and its sensing cascode by 97 mV at ff_hot_high. The section and
  the p side miss as before.
- Mismatch. The CM offset is now the n-network's own (pairs, 12 uA fold
  sources, mirror) over about 25 uS. The review of this sizing found a
  sigma of 15.6 mV over 40 seeds at tt against the 0.35 mV of the stretch
  rows (review case W1), so the network needs far more transconductance and
  larger devices before the settle rows under mismatch can hold.
- The vref sweep and the swing, whose figures come from the benches below.

Loop benches
------------

The datasheet, cace/ota.yaml, names four loop benches and the supply bench
with their figures and the specification's limits. Each bench is an xschem
testbench in xschem/tb around one harness (xschem/tb/harness.sch). The
harness holds the supply, both enables, vref, the balun and 0.5 pF on each
output. The balun sets the input common mode to 0.6 V and feeds the output
difference back with a factor of 1, through the nodes ``fb`` (the difference)
and ``fbx`` (what reaches the inputs). A ``drive`` input adds a differential
input on top.

The cell ``ota`` (xschem/ota.sch) is ``ota_core`` and the bias cell (see
doc/bias.rst), joined on the five bias lines, so no ideal source feeds the
lines any more. Until the bias cell existed, ``ota`` was ``ota_core`` alone
with its lines as ports and the harness fed them with ideal sources, and the
first corner table below comes from that version.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - What it does
     - Figures
   * - ``dm_loop``
     - breaks the differential loop between ``fb`` and ``fbx`` with a Tian
       probe
     - dc_gain_db, ugf_mhz, pm_deg
   * - ``cm_loop``
     - breaks the CM loop at the CMFB sensing gates inside the block, one
       Tian probe per output, both driven in common mode
     - gain_db, ugf_mhz, pm_deg
   * - ``swing``
     - sweeps ``drive`` from -0.2 to 0.2 V, so that each output reaches vref
       plus and minus 0.2 V, and opens the CM loop at both ends
     - cm_error_mv, cm_pm_deg, cm_ugf_mhz
   * - ``vref_sweep``
     - the operating point at the vref of the run, which signoff steps from
       0.35 to 0.85 V in 25 mV steps
     - cm_error_mv
   * - ``supply``
     - the current from vdd with both enables high, then with both low
     - idd_on_ua, idd_off_na

A Tian probe is a zero-volt source in series with the loop and a current
source into its driving side. The bench runs two AC analyses, one with each
source excited, and combines the voltage-injection ratio and the current
split into the loop gain, so the loading on both sides of the break is taken
into account. The CM probes sit between each output and a new node that
carries the sensing gates. ``swing`` reports the larger CM error over the
sweep and the lower phase margin and unity-gain frequency of its two ends.

The plain runner (bostart/sim/runner.py) reads the datasheet, netlists the
bench with xschem, writes the deck into its own run folder beside the kit's
.spiceinit and runs ngspice on one thread. Under signoff it takes the header
and the cell netlist that signoff gives it, and on its own it writes the
same header for a named corner. For ``cm_loop`` and ``swing`` it moves every
MOS gate on ``outp`` and ``outn`` inside ``ota`` onto two new ports
(bostart/sim/probe.py), following the hierarchy down to the four sensing
devices. In an extracted netlist the same rule takes the net's pieces
(``outp__*``) too. The runner fails a run when xschem or ngspice fails, when
a figure is missing or unreadable, when ``swing`` did not reach 0.195 V per
output, and when a loop's phase at 1 Hz is more than 45 deg away from 0, so
that a loop with positive feedback at DC never reports a margin.

Checks of the probe figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The probe's arithmetic is checked on a one-pole loop with a closed form
(tests/cases/bench/tian_gm_loop.sp: 1 mS into 100 kOhm and 1.1 pF), where it
gives 40 dB, 144.7 MHz and 90.6 deg. The same loop with the transconductor
reversed is refused. The benches use the same lines of arithmetic, which a
test compares.

Two runs check the figures of the real cell at tt (tests/test_runner.py),
here with the third sizing:

- The differential loop gain of the probe, closed as T/(1+T) in the test,
  predicts the -3 dB frequency of the loop run closed from the balun's drive
  input with the probe at rest. Both give 316.0 MHz. A loop gain off by a
  factor of two would move the corner by about 1.7 times.
- The CM loop gain of the probe gives the closed loop's error 1/(1+T), and
  the loop run closed from vref on the plain cell, without the gate
  transform, shows it as 1 - vocm/vref: 0.0291 against 0.0286 at 1 MHz and
  0.285 against 0.282 at 10 MHz. Near the unity-gain frequency vref also
  reaches the networks' outputs through the reference devices' gate-drain
  capacitance, which the sensing devices do not have, so the comparison
  stays below it. With the second sizing we compared the closed-loop corner
  instead (73.2 against 66.7 MHz), which the third sizing's reference path
  moves by 21 %.
- The CM loop through the transform and the probe agrees with the study's
  own break, an inductor and a capacitor at each sensing gate in a netlist
  typed from the device list: 93.9 dB, 36.9 MHz and 63.0 deg against
  93.9 dB, 36.9 MHz and 64 deg.

Corner tables
~~~~~~~~~~~~~

These figures come from the clean-clone CI run of commit a2047c6 (``signoff
run`` on the schematic, 0.5 pF per output, vicm and vref at 0.6 V), with the
harness's ideal sources on the bias lines. The benches took 184 s of
signoff's spec check there, on two cores.

==============  ========  =======  ======  ========  =======  ======  ========  ======  =======  ==========
corner          DM gain   DM UGF   DM PM   CM gain   CM UGF   CM PM   swing     swing   swing    vref 0.6 V
                (dB)      (MHz)    (deg)   (dB)      (MHz)    (deg)   error     PM      UGF      error (mV)
                                                                      (mV)      (deg)   (MHz)
==============  ========  =======  ======  ========  =======  ======  ========  ======  =======  ==========
tt              65.4      206      52.1    47.3      36.8     54.3    0.64      56.7    30.6     0.003
ss_cold_low     68.3      234      46.7    46.8      22.1     48.9    34.09     49.3    19.2     27.10
ss_hot_low      64.5      170      52.7    45.8      22.9     55.9    22.04     62.7    15.5     16.66
ff_cold_high    66.3      255      53.2    48.2      46.5     52.2    13.52     53.7    44.1     12.67
ff_hot_high     63.2      191      57.1    46.9      46.4     50.1    18.61     52.4    43.9     18.48
sf_cold_low     68.0      235      48.6    48.2      30.9     57.7    20.40     51.2    24.2     14.05
fs_cold_low     68.1      231      47.7    48.2      27.3     53.7    8.50      46.6    25.6     1.36
==============  ========  =======  ======  ========  =======  ======  ========  ======  =======  ==========

The rows ``dm_gain``, ``dm_ugf``, ``cm_pm`` and our own ``swing_cm_pm`` are
met on the schematic at every corner, and ``cm_pm_mc`` over 40 mismatch
samples at tt (49.5 deg least). ``dm_pm`` misses at every corner (review
cases U3 and V1). The CM error under swing is the static error at balance
plus up to 7 mV, and the CM loop is slower there than at balance, so
``swing_cm_error`` and ``swing_cm_ugf`` miss where the second sizing did
(review case V7).

Over the vref sweep the CM error is 0.003 mV at tt and vref 0.6 V and
grows towards both ends, to 1.8 mV at 0.35 V and 15.1 mV at 0.85 V at tt.
At the other corners it is 17.8 to 73.8 mV at 0.35 V, the worst at
ss_cold_low, where the p-network is starved and the n-network alone holds
the balance. The stretch row ``cm_error`` (3 mV) misses at 128 of the 147
points.

With the bias cell on the lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same benches on ``ota`` with the bias cell give the figures below, from
``signoff run`` on the schematic under the same conditions, in the working
tree of the commit that adds this table, repeated by its clean-clone CI run.
The
differential loop and the CM loop's phase margin hardly move. The static CM
error moves with the ratio of the cell's two current lines (doc/bias.rst,
section ota_core on the lines), so every row that reads it moves by several
mV, better at three corners and worse at four.

==============  ===============  ===============  ===============  ================  ================  ===============
corner          DM PM (deg)      CM PM (deg)      CM UGF (MHz)     swing error (mV)  swing UGF (MHz)   error at 0.6 V
                harness, bias    harness, bias    harness, bias    harness, bias     harness, bias     (mV)
==============  ===============  ===============  ===============  ================  ================  ===============
tt              52.1, 52.1       54.3, 54.0       36.8, 37.2       0.64, 0.58        30.6, 31.1        0.003, 0.08
ss_cold_low     46.7, 47.0       48.9, 46.2       22.1, 23.8       34.09, 40.05      19.2, 19.2        27.10, 32.24
ss_hot_low      52.7, 53.3       55.9, 53.0       22.9, 24.0       22.04, 13.55      15.5, 18.8        16.66, 8.22
ff_cold_high    53.2, 52.3       52.2, 52.9       46.5, 46.7       13.52, 9.06       44.1, 44.5        12.67, 8.41
ff_hot_high     57.1, 57.4       50.1, 48.8       46.4, 47.0       18.61, 27.09      43.9, 43.7        18.48, 26.62
sf_cold_low     48.6, 48.4       57.7, 54.2       30.9, 31.2       20.40, 28.52      24.2, 23.7        14.05, 20.87
fs_cold_low     47.7, 47.6       53.7, 48.8       27.3, 28.6       8.50, 12.97       25.6, 26.4        1.36, 5.06
==============  ===============  ===============  ===============  ================  ================  ===============

The differential gain stays between 62.7 and 68.3 dB and the unity-gain
frequency between 166 and 263 MHz. The supply bench gives 247.6 uA at tt
and 225.6 to 271.2 uA over the corners with both enables high, against the
400 uA row, and 3.9 nA at tt with both low, against the 50 nA stretch row.
Over the vref sweep the CM error now reaches 85.2 mV at ss_cold_low and
vref 0.35 V, and 140 of the 147 points miss 3 mV.

Third sizing on the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the third sizing of ``ota_core`` and the bias cell, ``signoff run`` on
the schematic, in the working tree of the commit that brings the third
sizing, gives:

==============  ========  =======  ======  ========  =======  ======  ========  ======  =======  ==========  ========
corner          DM gain   DM UGF   DM PM   CM gain   CM UGF   CM PM   swing     swing   swing    vref 0.6 V  supply
                (dB)      (MHz)    (deg)   (dB)      (MHz)    (deg)   error     PM      UGF      error (mV)  (uA)
                                                                      (mV)      (deg)   (MHz)
==============  ========  =======  ======  ========  =======  ======  ========  ======  =======  ==========  ========
tt              65.3      191      52.0    93.9      36.9     63.0    2.63      59.3    34.0     0.008       238.2
ss_cold_low     67.6      226      47.1    94.6      27.9     60.7    20.45     50.1    31.7     0.091       226.4
ss_hot_low      63.8      155      53.6    90.2      25.4     61.9    6.72      58.4    21.5     0.121       219.0
ff_cold_high    66.9      245      51.5    97.5      47.8     60.5    0.45      59.9    46.7     0.074       258.5
ff_hot_high     63.8      167      56.0    88.6      46.1     57.1    0.25      58.7    43.2     0.171       232.5
sf_cold_low     67.5      237      49.0    95.0      35.6     63.2    14.13     50.2    35.8     0.068       250.7
fs_cold_low     68.1      213      47.5    96.1      31.8     58.0    2.32      52.4    32.4     0.095       217.7
==============  ========  =======  ======  ========  =======  ======  ========  ======  =======  ==========  ========

The vref sweep now stays within 1.35 mV at all 147 points (the worst at
ff_hot_high and vref 0.35 V), so the stretch row ``cm_error`` is met on the
schematic. Under swing the error is still 20.45 mV at ss_cold_low, 14.13 mV
at sf_cold_low and 6.72 mV at ss_hot_low, where the n sensing device at the
low output runs out of gate voltage (review case T3). The bias cell starts
in 73.4 to 94.2 ns at the seven corners with the third sizing's gates on
its lines.

Wake bench
----------

The wake bench (xschem/tb/wake.sch) runs the readout's duty cycle on ``ota``
in the harness of the loop benches. It drives both enables and the output
presets from its own sources, and the harness's own enables sit on idle
nets. One 681 ns transient holds both wakes:

==========  ===========  ==========  ================================
time (ns)   ``en_bias``  ``en``      outputs
==========  ===========  ==========  ================================
0           rises        low         held at 0 V
200         high         rises       released at the edge
320         falls        falls       held at vdd
420         rises        low         held at vdd
620         high         rises       released at the edge
681         high         high        end of the run
==========  ===========  ==========  ================================

The presets are two ideal switches from each output to a preset source,
closed while ``en`` is low. Their control is vdd minus ``en``, so they open
at the ``en`` edge itself (10 Ohm on, 0.5 V threshold). The first wake
therefore starts from full power-down with the bias cell woken 200 ns
before, and the second follows the shortest power-down of 100 ns, as the
two settle rows ask. ``wake_reversed`` is the same schematic with the
condition ``first_preset`` at 1, so that vdd is the first preset and 0 V the
second. It runs at tt as two rows of our own, so that each preset is also
seen after a long power-down.

Reading the waveform
~~~~~~~~~~~~~~~~~~~~

The runner (bostart/sim/wake.py) first reads the stimulus back from the
data file. Every 50 % crossing of ``en`` and ``en_bias`` (against vdd/2)
must be one of the datasheet's edges, in the same order and direction and
within 0.5 ns of its time. Both outputs must be within 10 mV of their preset
at each ``en`` edge, and the run must reach 60 ns past the second edge as
measured. A run that misses any of these gives no figure at all. Under
signoff it exits 0, so that signoff sees its rows fail rather than a crashed
command, and on its own it exits 1. ``bias_start`` reads its ``en_bias``
edges back the same way, and ``swing`` prints its drive and the output swing
of each end before its AC runs, which must be the datasheet's 0.2 V and at
least 195 mV per output. The planted faults ``bias_start_edge`` (the second
``en_bias`` edge at 550 ns) and ``swing_drive`` (the high end driven with
0.02 V) are caught this way.

The settle time is counted from the measured ``en`` edge to the last instant
at which the output common mode is more than 1 mV from vref, within a
window of 60 ns. The band is around vref, not around the waveform's final
value, so a static error of 1.5 mV never settles. A waveform still outside
the band at the end of its window gives no settle figure, so the row fails,
and the runner says so on its error output. Every run prints the figures
below, named by the preset of each wake.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``settle_low_ns``, ``settle_high_ns``
     - settle time of the wake from 0 V and from vdd (the two binding rows)
   * - ``error_20ns_*_mv``, ``error_end_*_mv``
     - signed CM error 20 ns after the edge and at the end of the window
   * - ``dead_*_ns``
     - time until the CM error first falls below 90 % of its value at the
       edge
   * - ``slew_up_ua``, ``slew_down_ua``
     - current into cload per output over 20 to 80 % of its travel from the
       rail to vref, the lesser output (the cell's own output capacitance is
       left out)
   * - ``tau_*_ns``
     - linear-phase time constant: the time from the last instant outside
       100 mV to the last instant outside 10 mV, over ln 10
   * - ``move_LINE_pct``, ``line_move_*_pct``, ``line_move_pct``
     - largest move of nbias, pbias, ncas, pcas and pref in the 5 ns after
       an ``en`` edge, against the line 1 ns before the edge, in percent of
       its gate drive (to vss for an NMOS line, from vdd for a PMOS line);
       per line, per wake and overall (our row ``wake_line_move``, 1 %)
   * - ``line_restore_pct``
     - largest difference of a line 1 ns before the second edge from its
       value before the first, in percent of its drive
   * - ``boost_recovery_*_ns``, ``boost_recovery_ns``
     - from the instant the output CM has moved 50 mV from its preset until
       both boost nodes stay within 10 mV of their values 1 ns before the
       edge (our row ``wake_boost_recovery``, 5 ns); no figure where a node
       is still outside at the end of the window
   * - ``boost_end_*_mv``
     - the boost node furthest from its value before the edge at the end of
       the window, so that a node that never recovers still leaves a number

Checks of the measurement
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench itself is checked on a one-pole stand-in of ``ota``
(tests/cases/bench/standin_onepole.spice). Each output has a
transconductor from the CM error into the bench's 0.5 pF, 0.25 mS rising and
1/6 mS falling, so the error decays with tau of 2 and 3 ns. From either rail
at tt the error starts at 600 mV, and tau ln(600 mV / 1 mV) gives 12.79 and
19.19 ns. The bench gives 12.79 and 19.19 ns, the time constants 2.00 and
3.00 ns, and a falling slewing current of 43.30 uA against 0.5 pF x 0.36 V /
(3 ns x ln 4) = 43.28 uA (tests/test_wake.py). Because the two directions
have different time constants, a swapped edge misses by 50 %, and a factor
of two in tau misses as well. The same stand-in settling to 1.5 mV off vref
gives no settle figure. The readings themselves are tested on waveforms
written in the test, with edges 0.4 and 0.6 ns off, presets 9 and 11 mV off,
line moves of 0.99 and 1.01 %, and the worse line, wake and boost node
picked in both orders.

The study's own wake (``make study``) runs ``ota_core`` alone and
differs from the bench in three ways: its lines come from diodes fed by
ideal 3 uA sources instead of the bias cell, its differential feedback is
broken at transient time scales by 1 TH inductors, and each of its wakes
starts from an operating point with ``en`` low instead of following the
earlier wake and 100 ns of power-down. 20 ns after the edge at tt it gives
-31.4 mV from vdd and -545.6 mV from 0 V. The bench gives -10.4 mV and
-374.4 mV, so the two are 21 mV apart from vdd and 171 mV apart from 0 V.
A scratch copy of the bench's tt deck with ideal sources forced onto the
five lines, at their running values, gave -3.5 mV from vdd and +214.6 mV
(an overshoot) from 0 V. The kick of the real lines at the edge therefore
accounts for about 7 mV from vdd, and the three differences of the study's
deck for the rest, which we have not separated. From 0 V the study's sinks hold the outputs
down for 25.2 ns, against a dead time of 3.4 ns on the bench.

The third sizing on the wake bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make signoff`` on the schematic in the working tree of the commit that
brings the bench gives the figures below (0.5 pF per output, vicm and vref
at 0.6 V). A dash is a figure that the run withholds, because the error is
still outside the band at the end of its window.

==============  ========  ========  =========  =========  ========  =======  =======  ========  ========
corner          settle    settle    error at   error at   dead      slew     slew     line      boost at
                from 0 V  from vdd  20 ns      20 ns      time      up       down     move      end,
                (ns)      (ns)      from 0 V   from vdd   from 0 V  (uA)     (uA)     (%)       from 0 V
                                    (mV)       (mV)       (ns)                                  (mV)
==============  ========  ========  =========  =========  ========  =======  =======  ========  ========
tt              -         40.2      -374.4     -10.4      3.4       10.5     39.1     37.3      529
ss_cold_low     -         31.2      -490.9     -1.7       17.3      17.2     40.6     20.1      271
ss_hot_low      -         41.9      -503.4     -50.7      17.3      14.5     26.5     30.4      369
ff_cold_high    50.5      33.8      -186.4     +54.3      1.7       9.4      53.1     42.7      645
ff_hot_high     -         -         -181.3     -129.7     1.4       8.1      38.5     46.4      712
sf_cold_low     55.8      32.3      -436.5     -4.7       15.0      20.1     40.0     22.6      264
fs_cold_low     -         23.5      -469.0     -8.5       15.8      15.6     36.7     31.7      389
==============  ========  ========  =========  =========  ========  =======  =======  ========  ========

At the end of the window from 0 V the error is -8.3 mV at tt, -8.4 at
ss_cold_low, -32.5 at ss_hot_low, -19.8 at ff_hot_high and -17.6 at
fs_cold_low, and from vdd -3.09 mV at ff_hot_high. No row of the wake is
met. The line moves of 20 to 46 % of the gate drive are the kick of the
source-leg switches (review cases U1 and X3), pbias the most at six corners.
The outputs rise from 0 V on only 8 to 20 uA, and the boost nodes end the
window 264 to 712 mV from their values before the edge, because they are not
parked while ``en`` is low. The lines before the second edge lie within
0.072 % of their values before the first at every corner, so the bias cell
restarts fully after 100 ns of power-down.

Under mismatch (40 samples at tt) one sample settles from 0 V (59.2 ns) and
two from vdd (34.4 and 46.3 ns). The CM error at the end of the window has
a sigma of 15.0 mV from 0 V and 14.3 mV from vdd, which is the CMFB offset
of review case W1. With the presets reversed at tt the first wake from vdd
ends at +3.00 mV after a dead time of 8.7 ns, against 0.4 ns on the second
wake from vdd, and the second wake from 0 V ends at -4.84 mV.

The bench adds eight runs at the corners and 40 under mismatch to every
sign-off. A clean-clone ``.ci/run`` of commit c94e1f5 with an empty HOME,
pinned to two cores of this machine, took 849 s in all, of which 487 s were
the benches in signoff's spec check and 118 s the planted faults. A wake run
takes about 11 s on the schematic.


Differential phase margin
-------------------------

The third sizing missed the ``dm_pm`` row at every corner (47.1 to
56.0 deg). Its 40/0.35 um PMOS cascodes put most of the fold node's
capacitance there, and the boost amplifier's own unity-gain frequency sat
below the main loop's, so the boost loop's doublet fell inside the main
loop's bandwidth. We now use the plan's starting point:

- PMOS cascodes ``MPCA`` and ``MPCB`` of 10/0.25 um in one finger, in place
  of 40/0.35 um in four;
- a 12.9 x 12.9 um ``cap_cmim`` (about 250 fF) from each boost node to vss
  (``CBA``, ``CBB``), which puts the boost doublet near 26 MHz and holds the
  cascode gate at AC ground above it;
- the boost amplifiers' NMOS mirror at 1/1.5 um in place of 1/1 um. With the
  first two changes alone the gain at ss_hot_low fell to 62.98 dB on the
  bench and 62.84 dB in hand analysis, just under the plan's 63 dB, and the
  longer mirror raises the boost gain back to 63.28 dB and 63.44 dB with a
  slightly better margin. No current is added.

Phase budget
~~~~~~~~~~~~

``make study`` splits the margin by cause at tt and ss_cold_low. It runs the
differential loop of the study's harness three times: as built, with both
cascode gates held at their operating point through 1 TH and 1 TF (no boost
at AC, so only the fold-node pole is left of the boost path), and with an
ideal amplifier of gain 1000 from each fold node to its cascode gate (no
fold-node pole and no doublet). The fold-node cost is the ideal margin less
the held one, the boost amplifier's cost is the held margin less the built
one, and the ideal margin's distance from 90 deg is what the other
non-dominant poles take. The third sizing's devices were run through the
same study in the working tree of this change, with its cascode and without
the boost capacitors.

==============  =====================  ====================  ====================  ===========  ===========  ===========
corner          sizing                 as built (deg, MHz)   gates held            ideal boost  fold node    boost amp
==============  =====================  ====================  ====================  ===========  ===========  ===========
tt              third                  52.0, 191             60.3, 268             64.3, 331    4.0 deg      8.4 deg
tt              now                    64.2, 254             64.8, 260             77.6, 343    12.7 deg     0.7 deg
ss_cold_low     third                  46.9, 219             57.5, 310             61.6, 388    4.1 deg      10.6 deg
ss_cold_low     now                    61.5, 293             62.2, 299             76.3, 404    14.1 deg     0.7 deg
==============  =====================  ====================  ====================  ===========  ===========  ===========

The boost capacitor removes almost all of the boost amplifier's cost. The
small cascode takes 13 deg from the other poles, most likely its own gate
capacitance on the output and the fold node, and raises the unity-gain
frequency from 191 to 254 MHz at tt, which is why the fold-node pole now
costs more than before. Note that this split is our own. The plan's
feasibility run split the third sizing's 35 deg differently (19 deg fold
node, 16 deg boost amplifier) with a method of its own, so the two splits
cannot be compared term by term.

The differential rows
~~~~~~~~~~~~~~~~~~~~~

``make signoff`` on the schematic in the working tree of this change gives
(0.5 pF per output, vicm and vref at 0.6 V):

==============  ================  ================  ================
corner          DM gain (dB)      DM UGF (MHz)      DM PM (deg)
                third, now        third, now        third, now
==============  ================  ================  ================
tt              65.3, 65.1        191, 253          52.0, 64.1
ss_cold_low     67.6, 67.3        226, 304          47.1, 61.6
ss_hot_low      63.8, 63.3        155, 201          53.6, 65.9
ff_cold_high    66.9, 66.8        245, 335          51.5, 62.3
ff_hot_high     63.8, 63.7        167, 218          56.0, 66.0
sf_cold_low     67.5, 67.2        237, 320          49.0, 61.4
fs_cold_low     68.1, 67.8        213, 289          47.5, 61.4
==============  ================  ================  ================

``dm_gain``, ``dm_ugf`` and ``dm_pm`` are all met on the schematic, the gain
at ss_hot_low with 3.3 dB over the row. With 0.64 pF per output, the plan's
load with junctions and wiring, the study's differential loop gives 172 to
267 MHz and 66 to 70 deg. The CM loop is hardly touched (``cm_pm`` 58.1 to
63.4 deg, 57.1 deg least over 40 mismatch samples).

Headroom of the smaller cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 10/0.25 um cascode at 48 uA needs more VSD than the 40/0.35 um one. ``make
study`` reads VSD minus VDSsat of both cascodes with the outputs driven to
vref plus and minus 0.2 V, in the benches' own harness with the bias cell,
because the study's harness found no operating point at ff_cold_high with
the drive applied.

==============  ===============================  ===============================
corner          high output (0.8 V), third, now  low output (0.4 V), third, now
==============  ===============================  ===============================
tt              +34, -3 mV                       +437, +404 mV
ss_cold_low     -49, -100 mV                     +358, +326 mV
ss_hot_low      -140, -225 mV                    +284, +251 mV
ff_cold_high    +193, +158 mV                    +595, +562 mV
ff_hot_high     +117, +82 mV                     +518, +486 mV
sf_cold_low     -55, -111 mV                     +352, +318 mV
fs_cold_low     -30, -73 mV                      +375, +344 mV
==============  ===============================  ===============================

The cascode at the high output was already in triode at the four 1.08 V
corners, where the plan's inequality (``pmos_source_and_cascode`` at
0.8 V) fails. Every corner has lost 35 to 85 mV there, and the cascode is
now in triode at tt too. The swing bench's rows move little (CM error 0.25
to 20.44 mV, CM phase margin 54.5 to 62.9 deg, CM unity-gain frequency 22.6
to 45.5 MHz). Both the inequality and the swing rows stay open.

The wake with the boost capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan expects the boost capacitors to slow each boost node to about
6 mV/ns, so the wake bench was run with the sizing of commit 7de8fc8 and
after this change, both with ``make signoff`` on the schematic:

==============  =================  =================  ==================  ==================  ==============
corner          settle from 0 V    settle from vdd    error at 20 ns      error at 20 ns      boost node at
                (ns)               (ns)               from 0 V (mV)       from vdd (mV)       end, from vdd
                before, after      before, after      before, after       before, after       (mV)
==============  =================  =================  ==================  ==================  ==============
tt              -, -               40.2, 43.7         -374, -275          -10.4, -15.9        237, 20
ss_cold_low     -, 57.0            31.2, 31.0         -491, -323          -1.7, -5.8          197, 10
ss_hot_low      -, -               41.9, 47.0         -503, -413          -50.7, -45.3        224, 14
ff_cold_high    50.5, -            33.8, 31.6         -186, -20           +54.3, +11.7        239, 31
ff_hot_high     -, -               -, -               -181, -125          -129.7, -15.2       185, 25
sf_cold_low     55.8, 52.3         32.3, 34.4         -437, -146          -4.7, -5.9          207, 14
fs_cold_low     -, -               23.5, 23.2         -469, -391          -8.5, -8.8          204, 15
==============  =================  =================  ==================  ==================  ==============

Neither settle row is met before or after. From 0 V the error 20 ns after
the edge is smaller at every corner, and from vdd the boost nodes now end
the window within 10 to 31 mV of their values before the edge instead of
185 to 239 mV. From 0 V the boost nodes still end 252 to 485 mV away,
because their value before the edge, with the outputs held at 0 V, is far
from their running value. At ff_cold_high
the wake from 0 V now ends at -2.8 mV instead of settling, and the other
corners move by a few ns either way. The reversed deck at tt now settles
its second wake from 0 V in 59.99 ns, and its first wake from vdd ends at
-1.39 mV.

A clean-clone ``.ci/run`` of commit 36dad2d with an empty HOME, pinned to two
cores of this machine, passed in 815 s, of which 592 s were the build and
``make signoff``.

The en edge: first tries
------------------------

The ``en`` edge moves the lines by 20 to 43 % of their gate drive (Wake
bench above), against our row of 1 %. To find where the charge comes from,
a diagnostic copy of the tt deck held the five lines at their running values
with ideal sources and put a 0 V source in series with every gate on them,
so that each gate's charge in the 5 ns after the edge could be read. The
ideal sources were in that diagnostic deck only.

==========  ======================================================  =====================
line        largest contributors (wake from 0 V, from vdd)          total on the line
==========  ======================================================  =====================
nbias       ``MTAIL`` +22 / +28 fC, network tails about +1 fC each  +30 / +37 fC
pbias       ``MFIXA`` and ``MFIXB`` -73 / +34 fC, the ``swcmfbp``   -113 / +7 fC
            legs about -40 / -27 fC
ncas        ``MNCA`` and ``MNCB`` -21 / +14 fC                      -21 / +15 fC
pcas        ``MNGS``, ``MNGR``, ``MRPC``, ``MBCIA``, ``MBCIB``       -12 / -2 fC
pref        ``MBRA``, ``MBRB``                                      -4 / +2 fC
==========  ======================================================  =====================

With the real lines in place the lines give up only 2 to 6 fC in the first
nanosecond, so each line is dragged at almost constant charge through the
gate capacitance of the devices whose sources jump at the edge: ``swtail``
falls by 0.25 to 0.32 V within 0.1 ns, and the sinks' drains move from 0 to
0.15 V after the wake from 0 V and from 0.54 to 0.09 V after the wake from
vdd.

Five variants of ``ota_core`` were then run on the wake bench. Each is a
scratch copy of the schematic netlist of commit 36dad2d with the edits
listed, run with ``python3 -m bostart.sim.runner wake --corner tt --netlist
COPY``; none of them is in the design. The line moves are the largest of
the two wakes, and the standby current is the supply with ``en`` low and
``en_bias`` high.

==================================  ==========  ============================  ============  ===========  ===========  ===========
variant                             line move   nbias, pbias, ncas, pcas,     settle from   error at     standby      DM loop at
                                    (%)         pref (%)                      0 V, vdd      20 ns, 0 V   (uA)         tt
                                                                              (ns)          / vdd (mV)
==================================  ==========  ============================  ============  ===========  ===========  ===========
as built                            38.8        27.5, 38.8, 24.5, 8.0, 3.4    -, 43.7       -275 / -16   25           253 MHz,
                                                                                                                      64.1 deg
keepers on the switched sources     22.4        7.0, 16.6, 22.4, 7.1, 4.5     42.2, 56.9    +67 / -370   67 to 176    not run
steering of the tail and the fold   36.9        5.0, 5.2, 36.9, 10.7, 8.0     -, 43.7       +20 / +5     229 to 351   not run
sources into dummies
steering of every source            17.3        3.4, 5.4, 17.3, 10.2, 8.0     -, -          -472 / -427  573 to 674   not run
core kept running, outputs behind   24.2        0.45, 0.55, 24.2, 1.9, 0.71   44.9, 30.3    +79 / -13    238          192 MHz,
transmission gates                                                                                                    68.7 deg
the same with 250 fF on ncas        6.9         0.33, 0.54, 6.9, 1.9, 0.68    36.4, 29.6    +78 / -13    238          192 MHz,
                                                                                                                      68.7 deg
==================================  ==========  ============================  ============  ===========  ===========  ===========

- The keepers (small switches that hold each switched source node at its
  rail while ``en`` is low) quiet ``nbias`` but not ``ncas``, which rises by
  139 mV as the sinks' drains come up from 0 V, as review case X3 expected.
- Steering the tail and the fold sources into dummies (an NMOS follower on
  vref for the tail, a PMOS on ``pcas`` for the fold sources) cuts the kick
  on ``nbias`` and ``pbias`` to 5 %, but ``ncas`` gets worse, and ``cmcp``
  falls to 0.19 V in standby and turns the CM section hard on. Steering every
  source as well leaves the CM networks winding up against the held outputs.
- Keeping the core running behind transmission gates (NMOS 40/0.13 um and
  PMOS 80/0.13 um per output, the sensing gates and Miller capacitors on the
  inner side) takes every line but ``ncas`` under 2 %, and the boost nodes
  end within 0.2 mV of their values, because the boost amplifiers never
  stop. Closing the gate shares the inner node's charge with the 0.5 pF held
  at the rail, which pulls the cascodes' drains and so ``ncas``. A 250 fF
  capacitor on ``ncas`` brings that to 6.9 % at tt and 4.5 % at ss_cold_low
  (30 and 45 um squares left the bias cell in a wrong state after power-down).
  The cost is 238 uA of standby current, 24 % of the differential unity-gain
  frequency (253 to 192 MHz at tt), and 56.9 deg of differential margin at
  ss_cold_low, below the ``dm_pm`` row. At ff_hot_high the wake bench gave no
  figures, because the closing gate pulled ``outp`` 21.6 mV off its preset
  while the bench's switch was still closed.

None of the variants meets the 1 % row, and the one that comes nearest
breaks ``dm_pm``, so the design keeps its source-leg switches for now. The
runs point to the sinks' drains and the inner output nodes as the part
still to solve, together with a way to keep the running current in standby
that does not cost differential bandwidth. These runs used the bias cell of
commit 36dad2d, before its lines were stiffened (doc/bias.rst).

A second round ran the transmission-gate variant on the stiffer lines of
commit d819601, again as scratch copies of the schematic netlist. The
stiffer cell halves the ``ncas`` kick (11.5 % at tt without a capacitor,
4.7 % with 250 fF). Three further changes brought every line under 2 %:

- The gates close after ``en`` through a short inverter chain (the NMOS
  halves about 0.2 to 0.3 ns and the PMOS halves 0.3 to 0.65 ns late), so
  they no longer pull the held output off its preset at ff_hot_high.
- The NMOS halves close a few ns after the PMOS halves, through a 200 kOhm
  rppd on their gate. This cuts the ``ncas`` kick by about three times,
  because the inner node no longer collapses through both halves at once.
- A 28 um square ``cap_cmim`` on ``ncas``, and an rppd of about 5 kOhm in
  series with each Miller capacitor for 2 deg more differential margin.

Smaller gates gave more bandwidth but less margin, because the NMOS half
barely conducts at 0.6 V at ss_cold_low, and moving the Miller capacitors to
the outer nodes made the CM loop oscillate while ``en`` was low. The best
variant gives, at the seven corners:

==============  ==========  ===========  =========  ===========  ===========
corner          line move   DM UGF       DM PM      settle from  standby
                (%)         (MHz)        (deg)      0 V, vdd     (uA)
                                                    (ns)
==============  ==========  ===========  =========  ===========  ===========
tt              1.14        189.3        69.8       41.1, 25.8   277
ss_cold_low     0.54        235.6        62.1       56.6, 39.3   266
ss_hot_low      0.72        150.9        70.8       -, 45.4      255
ff_cold_high    1.76        248.7        68.5       40.0, 19.2   301
ff_hot_high     1.99        159.5        72.0       54.9, 30.6   269
sf_cold_low     0.71        240.9        67.1       46.7, 30.0   293
fs_cold_low     0.68        220.4        65.3       -, 36.9      255
==============  ==========  ===========  =========  ===========  ===========

It still misses the 1 % row at tt, ff_cold_high and ff_hot_high, and the
5 ns boost row at six corners (17.5 to 41.3 ns). It is not in the design,
for these reasons:

- The source-leg switches move to ``en_bias``, so ``ota_core`` needs an
  ``en_bias`` port, which the plan reserves for the trim cell (review case
  X5).
- The differential unity-gain frequency falls from 255 to 189 MHz at tt,
  with 0.9 MHz to spare at ss_hot_low.
- The 28 um capacitor slows the restore of the lines to 147 ns at
  ff_hot_high (read from the wake data), against the 150 ns of
  ``bias_start``.
- With ``en`` low the CM loop closed on the inner nodes has only 21 deg at
  ff_hot_high.
- The ``cm_loop`` and ``swing`` benches cannot open the loop, because no
  MOS gate sits on the outputs any more.

Stiffer lines
~~~~~~~~~~~~~

The bias cell's lines now hold 11 kOhm of source resistance at every
corner (doc/bias.rst, Source resistance of the lines). ``make signoff`` on
the schematic, with the sizing of commit 36dad2d and then with the stiffer
cell, gives on the wake bench:

==============  ===============  =================  =================  ===================  ===================
corner          line move (%)    settle from 0 V    settle from vdd    error at 20 ns       error at 20 ns
                before, after    (ns)               (ns)               from 0 V (mV)        from vdd (mV)
                                 before, after      before, after      before, after        before, after
==============  ===============  =================  =================  ===================  ===================
tt              38.8, 33.1       -, -               43.7, 36.4         -275, -237           -15.9, -5.0
ss_cold_low     20.1, 16.4       57.0, 58.0         31.0, 33.0         -323, -319           -5.8, +5.5
ss_hot_low      31.3, 27.1       -, -               47.0, 26.9         -413, -385           -45.3, -21.2
ff_cold_high    40.2, 34.0       -, -               31.6, 25.3         -20, -39             +11.7, -0.7
ff_hot_high     42.9, 37.1       -, -               -, 58.3            -125, -91            -15.2, +96.8
sf_cold_low     22.7, 19.0       52.3, 47.1         34.4, 22.0         -146, -49            -5.9, +1.5
fs_cold_low     31.6, 26.4       -, 59.3            23.2, 29.6         -391, -350           -8.8, +3.9
==============  ===============  =================  =================  ===================  ===================

The kick shrinks by 13 to 18 %, and the wake from vdd now settles at every
corner, in 22.0 to 58.3 ns. It is still far from the 1 % and 20 ns rows. The supply
with both enables high rises to 254.5 to 300.7 uA (276.6 uA at tt), and the
differential margin is 60.9 deg at sf_cold_low, the least of the seven
corners.


Loop rows over the vref range
-----------------------------

The specification sets every loop row at vref 0.6 V, and the signoff
benches run there only. To see how far the rows hold across the port's
range, we ran the runner on the schematic of ``ota`` with the bias cell
(``python3 -m bostart.sim.runner dm_loop --corner C --at vref=V``, and
``cm_loop`` the same way) at every corner with vref from 0.35 to 0.85 V in
10 mV steps, 51 points per corner and bench, at commit 6fca70c. The inputs
stay at 0.6 V common mode with 0.5 pF on each output.

==============  =================  ============  =============  ============  ================  ============  ===========
corner          DM gain under      least DM      DM PM under    least DM      CM PM under       least CM      least DM
                60 dB (vref, V)    gain (dB)     60 deg (V)     PM (deg)      45 deg (V)        PM (deg)      UGF (MHz)
==============  =================  ============  =============  ============  ================  ============  ===========
tt              0.35 to 0.38       54.7 (0.35)   none           63.7 (0.35)   none              49.0 (0.85)   249 (0.85)
ss_cold_low     0.80 to 0.85       39.2 (0.85)   none           60.4 (0.47)   none              47.2 (0.42)   306 (0.77)
ss_hot_low      0.35 to 0.45,      22.2 (0.85)   none           65.4 (0.50)   none              50.6 (0.76)   198 (0.35)
                0.71 to 0.85
ff_cold_high    none               66.1 (0.48)   0.35 to 0.41   56.7 (0.35)   0.35 to 0.43      -30.2 (0.40)  313 (0.35)
ff_hot_high     0.35 to 0.41       50.5 (0.35)   none           61.3 (0.41)   0.35 to 0.56      11.1 (0.54)   199 (0.35)
sf_cold_low     0.80 to 0.85       36.1 (0.85)   none           60.8 (0.51)   0.39 to 0.40      44.7 (0.40)   319 (0.75)
fs_cold_low     0.81 to 0.85       45.2 (0.85)   none           60.8 (0.48)   none              45.4 (0.35)   288 (0.77)
==============  =================  ============  =============  ============  ================  ============  ===========

The differential unity-gain frequency holds 150 MHz over the whole range.
The gain misses 60 dB at the high end at the four 1.08 V corners, where the
headroom row ``pmos_source_and_cascode`` at 0.8 V already fails, and at
the low end at ss_hot_low and ff_hot_high, where the
``nmos_cascode_and_sink`` row at 0.4 V fails, and at tt. The
differential margin misses 60 deg only at ff_cold_high with low vref.

The CM loop is the serious case. At ff_cold_high its margin is negative
from 0.37 to 0.43 V, so the loop is unstable there, which is review case V6
again. The wake bench at ff_cold_high with vref 0.40 V (``python3 -m
bostart.sim.runner wake --corner ff_cold_high --at vref=0.4``, same commit)
shows it. We read the output common mode minus vref from the run's
wake.data, its spread and its rising zero crossings. Between 100 and 120 ns
after the first ``en`` edge it still swings 147 mV peak to peak at 86 MHz,
and it does the same 40 to 61 ns after the second edge. With vref 0.6 V the
same run holds it within 0.1 mV over both intervals.

At ff_hot_high the CM margin stays under 45 deg from 0.35 to 0.56 V and
falls to 11.1 deg at 0.54 V, then recovers to 61.4 deg at 0.57 V and
62.5 deg at 0.60 V, so the row's own point sits only 40 mV above a vref at
which the margin misses 45 deg.
