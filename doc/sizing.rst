Sizing study
============

The OTA is sized by code on gm/ID tables of the kit's own devices. Before we
trust that code with the block, we check its hand analysis against ngspice on
the circuits of the rail-to-rail CMFB paper: the gains of its simple
amplifier (Section II) and the output swing of the conventional and the
proposed CMFB (Sections III and IV). Every figure here comes from our sizes
and our supply, never from the paper's 0.18 um numbers.

gm/ID tables
------------

``make gmid`` sweeps one 5 um finger of ``sg13_lv_nmos`` and of
``sg13_lv_pmos`` in ngspice at each of the seven corners of the
specification (the process section of cornerMOSlv and the temperature).

============  ==========================================================
axis          points
============  ==========================================================
L             0.13, 0.18, 0.25, 0.35, 0.5, 0.75 and 1.0 um
VGS, VDS      0 to 1.32 V in 20 mV steps
VSB           0, 0.2 and 0.4 V
============  ==========================================================

Each point stores ID, GM, GDS, GMB, CGG, CGS, CGD and CDD per um of width,
and VT and VDSAT as they are. The PMOS table holds magnitudes, so a PMOS is
read with VSG, VSD and VBS as positive numbers. The tables go to
build/gmid/CORNER/{nmos,pmos}.pkl in the format of pygmid's ``Lookup``, which
does the interpolation. pygmid's own sweep drives Spectre only, so the sweep
itself is ours (bostart/sizing/gmid.py).

A device is read at its bias and scaled to its width::

    from bostart.sizing import tables
    nmos = tables.load("tt", "nmos")
    m1 = tables.Device(nmos, 10, 0.35, vgs=0.6, vds=0.6, vsb=0.0)
    m1.gm, m1.gds, m1.id, m1.vdsat

The sizing code finds an operating point by solving for the gate voltage
that gives a current (``scipy.optimize.brentq`` on ``Device.id``). A bias
outside the table (VSB above 0.4 V, say) gives NaN, which ``Device`` refuses
with an error. Where a source sits higher than that, we clamp VSB at 0.4 V
and say so next to the figure.

``make gmid`` ends by comparing one table point with a direct ngspice
operating point of the same device (tt, L = 0.35 um, VGS = VDS = 0.6 V). ID,
gm, gds and cgg must agree within 2 %. They agree within 0.05 % for both
devices (``make gmid`` at commit 52c62b0). The fourteen tables took 172 s on
eight cores there. Each ngspice run now holds to one thread (ngspice starts
two by default), and CI built them in 27 s on two cores at commit e7deaa5.

Simple amplifier, expressions (5) and (8)
-----------------------------------------

The amplifier of Section II (Fig. 3) is bostart/sizing/circuits/simple_fd.spice.

=========  ======================  ============================
device     role                    W/L (um), fingers
=========  ======================  ============================
M0         tail, 40 uA mirrored    4/1, 1
M1, M2     NMOS input pair         10/0.35, 2
M3, M4     PMOS loads on ``vg``    8/0.5, 2
=========  ======================  ============================

The inputs sit at 0.75 V and an ideal CM loop holds the outputs at 0.7 V. The
loop sets ``vg`` at DC through a large inductor and holds it at AC ground
with a large capacitor, so the AC gains are those of the bare amplifier. The
hand operating point comes from the tables alone. We solve the tail diode's
VGS, then the tail node at which the pair takes the tail's current, then the
loads' VSG at the branch current.

With M0 the tail, M1 a half-circuit input device and M3 its load, the
paper's expressions become

* (5), common-mode gain: -rds3 / (1/gm1 + 2 rds0)
* (8), differential gain: gm1 (rds1 || rds3)

(5) leaves out M1's body effect and its own rds. The same half circuit with
both kept is

* common-mode gain, full: -gm1 rds3 / (1 + 2 rds0 (gm1 + gmb1 + gds1) + rds3 gds1)

which we check too, so that a miss of (5) can be told apart from a wrong
operating point.

Output swing, expressions (9) and (10)
--------------------------------------

Both CMFBs close the CM loop of one folded-cascode amplifier (Fig. 10,
bostart/sizing/circuits/folded_cascode.spice). An NMOS input pair (40 uA)
folds into PMOS sources, each a fixed 30 uA section plus a CM-controlled
20 uA section, above PMOS and NMOS cascodes and 30 uA NMOS sinks. The inputs
sit at 0.75 V. The cascode gates come from the tables, so that each source
and sink sits 50 mV above its saturation voltage. Bias lines are ideal
current sources into diodes that copy the devices they bias, which is fine in
a study and never in a cell.

The conventional CMFB (Fig. 8, cmfb_conventional.spice) has two NMOS pairs,
each comparing one output with vref on its own 10 uA tail, and PMOS diode
loads. The reference-side diode sets the CM-controlled PMOS section, with a
ratio of 1 to 2 per side. The proposed CMFB (Fig. 9, cmfb_proposed.spice) is
the architecture's: an NMOS network whose reference drains feed ``cmc_n``,
the sinks' gate line, and a PMOS network whose reference drains feed
``cmc_p``, the CM section's gate line. R1 and R2 (20 kOhm) return each load to
a replica diode of its actuator, and a replica of each network (tail and a
pair with both gates at vref) cancels the balance current at the load. The
stabilising devices M9 and M10 are left out, because the study runs at DC
and 1 kHz.

=====================  =========================  ==================
device                 both CMFBs                 W/L (um), fingers
=====================  =========================  ==================
NMOS pairs             10 uA tail, 5 uA each      8/0.5, 1
NMOS tails                                        8/1, 1
PMOS pairs             proposed only              16/0.5, 2
PMOS tails             proposed only              16/1, 2
PMOS diodes            conventional only          3/0.5, 1
NMOS sinks             30 uA                      2/1, 1
PMOS CM sections       20 uA                      6/0.5, 1
=====================  =========================  ==================

The sinks and sections are narrow so that their gate lines sit high
(``cmc_n``) and low (``cmc_p``). The proposed networks need that, because
their reference drains sit on those lines.

The swing definition
~~~~~~~~~~~~~~~~~~~~

The definition was fixed before any comparison and is the same at every
corner.

1. vref is swept from 0 to VDD in 10 mV steps with the CM loop closed. At
   each step an operating point gives the output common mode and every
   detector device's VDS and saturation voltage (PSP's ``vdss``).
2. A step is inside when every device of at least one complete detector
   network has VDS of at least its saturation voltage plus 50 mV. The
   conventional CMFB has one network (both pairs, both tails, both diodes),
   the proposed has two (pairs and tails of each polarity).
3. At the same step an AC run at 1 kHz drives both sensing gates, which large
   inductors cut from the outputs at AC only, while large capacitors hold
   the outputs at AC ground. The CMFB's transconductance is the CM current
   that the actuators (sinks and sections) take from the outputs per volt at
   the sensing gates. A step is inside only when that transconductance has
   the negative-feedback sign and is at least a quarter of its largest value
   over the sweep.
4. The swing is the width, in measured output common mode, of the longest
   run of steps that are inside.

The gain threshold is a quarter and not a half because the proposed CMFB
halves its gain by design where one network carries alone. A half would cut
the range at the hand-over between networks, not where the detector fails.
bostart/sizing/swing.py holds the definition (``extract``) and
tests/test_swing.py tries it on made-up sweeps.

Mapping (9) and (10) onto our devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each overdrive (the paper's delta V) that ends the range through a saturation
edge is taken as the device's VDSAT from the tables plus the 50 mV of the
definition, at its balance current and VDS = VDD/2.

* (9), conventional: VDD - dV(tail) - dV(sensing device) - VSG(diode). The
  diode's VSG, at its balance current of 10 uA, holds the paper's threshold
  and its third overdrive. At the bottom the tail leaves saturation, and at
  the top the sensing device, whose drain hangs one VSG below vdd.
* (10), proposed: VDD - dV(n tail) - dV(p tail). Only the two tails are
  counted, as in the paper.

(10) assumes that nothing but the tails ends the networks' ranges. In our
circuit the reference drains sit on ``cmc_n`` and ``cmc_p``, so the NMOS
network also stops when its reference devices leave saturation against
``cmc_n`` (at about ``cmc_n`` plus VT), and the PMOS network mirrors that
against ``cmc_p``. The full hand figure (``swing_proposed_full``) takes
``cmc_n`` and ``cmc_p`` as the replica diodes' voltages and finds the four
edges from the tables, with the body effect of each pair's source:

* n-network from VGS(pair) above a saturated tail, up to where the
  reference device's VDS against ``cmc_n`` falls to VDSAT plus 50 mV
* p-network the same way from vdd, against ``cmc_p``
* the swing is the union when the two ranges overlap, and the wider range
  alone when they do not

Results
-------

From ``make study`` at commit 36ed895 (147 s on eight cores). Tolerance 25 %
on every row. Gains are in V/V, swings in volts.

===================  ============  ========  ========  =====  ======
expression           corner        hand      ngspice   ratio  result
===================  ============  ========  ========  =====  ======
(5) CM gain          tt            -2.206    -1.689    1.306  missed
(5) CM gain          ss_cold_low   -1.729    -1.406    1.229  agreed
(5) CM gain          ss_hot_low    -1.687    -1.305    1.293  missed
(5) CM gain          ff_cold_high  -2.640    -2.035    1.297  missed
(5) CM gain          ff_hot_high   -2.577    -1.860    1.386  missed
CM gain, full        tt            -1.682    -1.689    0.996  agreed
CM gain, full        ss_cold_low   -1.398    -1.406    0.994  agreed
CM gain, full        ss_hot_low    -1.297    -1.305    0.994  agreed
CM gain, full        ff_cold_high  -2.033    -2.035    0.999  agreed
CM gain, full        ff_hot_high   -1.858    -1.860    0.999  agreed
(8) DM gain          tt            13.82     13.82     1.001  agreed
(8) DM gain          ss_cold_low   16.76     16.75     1.001  agreed
(8) DM gain          ss_hot_low    11.97     11.96     1.001  agreed
(8) DM gain          ff_cold_high  16.48     16.48     1.000  agreed
(8) DM gain          ff_hot_high   11.73     11.76     0.998  agreed
(9) conventional     tt            0.293     0.325     0.902  agreed
(9) conventional     ss_cold_low   0.166     0.179     0.929  agreed
(9) conventional     ss_hot_low    0.101     0.105     0.962  agreed
(9) conventional     ff_cold_high  0.499     0.542     0.922  agreed
(9) conventional     ff_hot_high   0.441     0.479     0.921  agreed
(9) conventional     sf_cold_low   0.235     0.261     0.900  agreed
(9) conventional     fs_cold_low   0.186     0.200     0.932  agreed
(10) proposed        tt            0.819     0.414     1.978  missed
(10) proposed        ss_cold_low   0.749     0.314     2.387  missed
(10) proposed        ss_hot_low    0.653     0.253     2.580  missed
(10) proposed        ff_cold_high  0.991     0.310     3.194  missed
(10) proposed        ff_hot_high   0.897     0.354     2.533  missed
(10) proposed        sf_cold_low   0.750     0.282     2.657  missed
(10) proposed        fs_cold_low   0.749     0.267     2.801  missed
proposed, full       tt            0.328     0.414     0.793  agreed
proposed, full       ss_cold_low   0.336     0.314     1.071  agreed
proposed, full       ss_hot_low    0.258     0.253     1.019  agreed
proposed, full       ff_cold_high  0.139     0.310     0.447  missed
proposed, full       ff_hot_high   -0.139    0.354     -0.39  missed
proposed, full       sf_cold_low   0.303     0.282     1.073  agreed
proposed, full       fs_cold_low   0.313     0.267     1.169  agreed
===================  ============  ========  ========  =====  ======

Every miss is listed in signoff/pending as ``bostart:hand:EXPRESSION:CORNER``
with its numbers, and the hand check fails when a listed row agrees again.

What the study tells us
~~~~~~~~~~~~~~~~~~~~~~~

(8) and the full CM half circuit agree within 1 %, so the tables and the
operating-point solver can be trusted for gains. (5) overestimates the CM
gain by 23 to 39 %, because it leaves out M1's body effect and rds.

(9) predicts the conventional CMFB's swing within 10 % at every corner. (10)
does not hold for the proposed CMFB at 1.2 V. It measures 0.25 to 0.41 V,
not the 0.65 to 0.99 V of (10), because the reference drains on ``cmc_n``
and ``cmc_p`` end each network's range well inside the rails. At tt, for
example, the n-network stops near vref = 0.73 V, where its reference devices
leave saturation against ``cmc_n`` at about 0.6 V. The proposed CMFB is
still the wider one at tt and at every low-supply corner (0.25 V against
0.11 V at ss_hot_low), but not at ff, where the conventional diode's VSG
drops to about 0.5 V (0.31 V against 0.54 V at ff_cold_high).

At ff the full hand figure misses too. There the two networks' balance
points differ and each pushes its actuator past balance against the other.
At vref = 0.6 V and ff_hot_high the loop holds ``cmc_n`` 64 mV above its
replica node and ``cmc_p`` 66 mV below (sinks at 42 uA, sections at 34 uA,
against 30 and 20 uA by design). The hand takes the replica voltages, so its
n-network stops too low and its p-network starts too high. This is the
balance-point agreement that the architecture asks of the OTA's two networks,
and the OTA sizing must close it, with cascoded replicas, before the swing
and the static CM error can be budgeted.

Two consequences for the OTA follow. The n-network's reference devices need
their drains about one saturation voltage above their sources, so with
``cmc_n`` at the sinks' VGS (0.5 to 0.6 V here) the n-network stops near
vref = 0.73 V at tt, short of the 0.85 V at which the plan has it working
alone. The OTA's sinks must either run at a higher VGS (long, narrow
devices) or take ``cmc_n`` through a level shift, and the p-network the same
against ``cmc_p``. The second is the balance-point disagreement above, which
the static CM error budget of 0.5 mV must absorb at every corner.
