Design review
=============

The architecture plan of the OTA and its bias cell went through three
reviews before any sizing, and the first and second sizings of ``ota_core``
through one more each. The first review worked concrete cases in ngspice with the kit's models
on stand-in sizings, because the plan had no sizes yet. Its figures are
therefore estimates of the plan and not of our design. The plan was changed
for each finding of the first three reviews, and no limit of the
specification was eased. The findings on the two sizings are still open.

Each row names the test or run that must cover the case, and marks it not
built yet where that test does not exist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - Static CM accuracy had no budget. With a CMFB load returned to a rail,
       the final CM error is the spread of the actuator's gate voltage divided
       by the network gain. It came to +23 mV at tt and 1.08 V, +56 mV at
       ss_hot_low and -37 mV at ff_hot_high, and regulation was lost at
       ss_cold_low. A settle figure exists only if the error ends inside 1 mV.
     - high
     - Static CM error budget of 0.5 mV at every corner. Each load returns to
       a replica of its actuator, and the network's balance current is
       cancelled at the load. The sizing study proves the scheme per corner.
     - ``vref_sweep`` at vref 0.6 V at all seven corners against 0.5 mV in
       the sizing tests, and ``wake`` at all corners. Not built yet.
   * - R2
     - At 1.08 V and -40 C the p-network is starved at vref 0.6 V. Vref plus
       VSG (0.44 to 0.49 V) plus the tail's saturation voltage (at least
       80 mV) is more than the supply, and the PMOS tail carries only 3.4 of
       its 10 uA at ss_cold_low.
     - high
     - The n-network holds the balance alone where the p-network is starved.
       Each network must hold it alone over its own range, and both must agree
       where they overlap. The sizing code writes one headroom inequality per
       branch and corner.
     - Sizing test of every headroom inequality at the four extreme corners,
       and an operating-point check that each active CMFB tail is saturated.
       Not built yet.
   * - R3
     - Wake from 0 V was slew-limited by the PMOS branch current (about
       30 uA, 18 uA at ss_cold_low) into about 0.64 pF. That gave 13 to 22 ns
       of slewing plus 9 to 13 ns of linear settling, over 20 ns even at tt.
       The budget had assumed 40 uA and left out the output's own capacitance.
     - high
     - The p-network drives a CM-controlled section of the PMOS folding
       sources, so pull-up no longer depends on the branch current. CM
       slewing budget of 45 uA per output each way at ss_cold_low with the
       real load. CM loop of at least 120 MHz at 60 deg.
     - ``wake`` from 0 V and from vdd at ss_cold_low and tt, schematic level
       before layout, and a hand slew check per corner in the sizing tests.
       Not built yet.
   * - R4
     - Bias lines parked at their off rail while ``en`` is low recharge from a
       5 to 8 uA diode and reach 99 % only after 25 to 39 ns. The folding
       sources are not up inside the 20 ns window.
     - high
     - Gate lines stay tied to the running bias cell. ``en`` cuts current with
       series switches in the source legs and parks only high-impedance nodes.
     - ``wake`` from full power-down with the real bias cell, woken 200 ns
       before ``en``. Not built yet.
   * - R5
     - A constant-gm reference moves its current to 1.52 to 1.55 times tt at
       ff_hot_high and 0.61 times at ss_cold_low. The planned 300 uA at tt
       becomes about 460 uA, over the 400 uA row, and slewing at ss_cold_low
       gets slower.
     - high
     - Supply budget of 260 uA at tt and 380 uA at ff_hot_high, with slewing
       budgeted at ss_cold_low. The sizing code computes the ratio of every
       bias current over the corners, and the reference may give up constant
       gm for a flatter current.
     - ``supply`` at ff_hot_high and a bias-current ratio test in the sizing
       tests. Covered: the bias cell gives 0.91 to 0.94 times its tt current
       at ff_hot_high and 1.06 to 1.07 at ss_cold_low
       (tests/test_bias.py, ``test_line_current_in_window``), and the
       ``supply`` bench gives 249.9 uA at ff_hot_high on the schematic
       (``idd_on`` row).
   * - R6
     - Mismatch in the CMFB pairs. Sensing devices of 1 to 2 um\ :sup:`2`
       give a CM error sigma of 1.4 to 2.3 mV, and 23 of 40 seeds end outside
       1 mV. Devices large enough for 0.35 mV add 0.4 to 0.65 pF per output
       and pull the unity-gain frequency down to 100 to 125 MHz.
     - high
     - The 40-seed settle rows stay in the locked limits as stretch rows with
       the absolute band, and the binding ``cm_pm_mc`` row stays. The budgets
       count the sensing devices' gate load, and the input gm budget of
       1.0 mS includes it.
     - ``settle_from_low_mc`` and ``settle_from_high_mc`` printed on every CI
       run, and a 40-seed CMFB offset run in the sizing study. Not built yet.
   * - R7
     - The gain budget was set at ff_hot_high, but ss_hot_low is the worst
       corner. A plain cascode that keeps 150 MHz and 60 deg gives 48 to
       56 dB there. The fallback boosted the NMOS cascodes, which stays under
       60 dB, while boosting the PMOS cascodes gives 63 to 67 dB.
     - high
     - PMOS cascodes are gain-boosted from the start, and the NMOS cascodes
       too if the margin is under 3 dB. Gain budget of 63 dB at ss_hot_low.
     - ``dm_loop`` at all seven corners from the sizing, schematic level
       before layout. Not built yet.
   * - R8
     - A dead start-up passed every binding row. A DC operating point finds
       the running state with no start-up branch at all, while a transient
       from power-down stays at zero current at six of seven corners. Also,
       ngspice only warns when an initial condition names a missing node, so
       a renamed output gives a short and false settle time.
     - high
     - ``wake`` starts from full power-down and wakes the bias cell 200 ns
       before ``en``. Bench switches hold the outputs at the preset, and the
       runner fails the run unless both are within 10 mV of it at the edge. A
       planted patch removes the start-up branch and must fail the settle rows.
     - Fault ``startup_removed``, and a runner test with a renamed output
       node that must fail. Partly covered: the fault is planted against the
       row ``bias_start``, where the bench then gives its whole window and
       signoff's faults check counts the catch, and tests/test_runner.py
       (``test_renamed_output_node_fails``) fails a renamed output. The
       ``wake`` bench and its preset check are not built.
   * - R9
     - The CMFB polarity was not written down. One reading of the plan, with
       the sensing drains on the correction net, latches (the output ran from
       0.601 V to 0.05 V).
     - high
     - Polarity written for both networks. The reference drains feed the
       loads and the sensing drains go to the opposite rail.
     - ``cm_loop`` sign check (negative feedback at DC) in the runner tests,
       and ``wake`` from both rails. Not built yet.
   * - R10
     - CI had no time budget. About 68 wake transients at 20 to 60 s each on
       an RC-extracted netlist, plus DRC, LVS, extraction and the faults, can
       run past 60 minutes on 2 cores.
     - medium
     - Both presets go in one deck per sample, ending 60 ns after the edge.
       The first full signoff run is timed, and CI is held under 30 minutes
       on 8 cores.
     - CI run time recorded in each closing note. Not built yet.
   * - R11
     - A single finger wider than about 12 um is mis-modelled. A 43 um PMOS
       with ng=1 gave 2.4 uA where ng=5 gave 83 uA at the same bias.
     - medium
     - Every finger at most 10 um, in the gm/ID sweeps and in the generators.
     - ``tests/test_kit.py`` refuses a finger over 10 um in the generators.
       ``tests/test_gmid.py`` holds the gm/ID sweep to one finger of at most
       10 um (5 um today).
   * - R12
     - The planted fault with the CMFB tails at a tenth proves nothing while
       the settle rows fail anyway.
     - medium
     - A fault entry is added with the part it tests, once the rows it must
       break pass.
     - Fault ``cmfb_tenth``, added together with the passing wake rows. Not
       built yet.
   * - R13
     - DC offset. With a 20/0.3 input pair, 20 closed-loop seeds gave a sigma
       of 2.65 mV (2.25 mV from the pair alone) against the 2 mV row.
     - medium
     - DC offset budget of 1.5 mV sigma, which sets the input pair's area.
     - ``offset_sigma`` printed on every CI run. Not built yet.

The first review found no fault in three places. The NMOS input pair has
headroom at vicm 0.6 V at ss_cold_low (VGS of 0.38 V at 50 uA for 20/0.5,
which leaves 0.22 V for the tail). The differential Tian probe in the ideal
balun is sound. Power-down current stays under 50 nA when every path from vdd
to vss holds an off device. Two points were left open: how Magic names the
gate sub-nodes of a split net in the RC-extracted netlist, which the CM-loop
break depends on, and the three layout faults.

Second review
-------------

The second review read the plan as fixed after the first one. Each of its four
cases holds for the plan as read, and the figures are hand estimates.
Nothing was simulated for them, because the OTA, the bias cell and their
benches are not built yet. The fixes are written as rules in the OTA design
description, section Design rules.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 24 15 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - No bench applies an output signal, so every figure is taken with
       outp = outn. Take vref 0.6 V with the outputs at 0.9 V and 0.3 V and
       the CMFB pairs at 0.1 V overdrive, which steer fully at about 0.14 V.
       In the n-network one reference device then carries nothing and the
       other carries the whole tail. Their sum stays at the balance value when
       both outputs move by 50 mV, so the CM loop gain is close to zero and
       the common mode can drift by about 160 mV. The p-network saturates in
       the same way, and the low overdrive that the CMFB offset budget favours
       makes it worse.
     - high
     - State the output swing. Size or linearise the sensing pairs so that
       both networks keep their CM gain over that swing.
     - A bench that sweeps outp - outn over the stated swing at every corner
       and checks the CM error and the CM-loop phase margin. Not built yet.
     - Not built yet. The rule is in the OTA design description, and the
       case is on the pending list as ``bostart:review:s1``.
   * - S2
     - Only the first wake from a settled power-down is exercised. The benches
       start from a DC operating point with ``en_bias`` low, which stands for
       an infinitely long off time. Take wake, run, ``en_bias`` low for
       10 us, then ``en_bias`` high. A start-up node that only leakage resets
       (50 fF, 0.5 V and 0.3 nA give about 80 us) can still hold the start-up
       branch off while the core's gate lines have discharged, so the core
       stays near zero current.
     - high
     - ``en_bias`` low resets the start-up nodes actively. The shortest off
       time is stated with the design.
     - ``wake`` extended with a run, an off time at the stated shortest, and
       a second wake, reporting the worse of the two settling times. Not built
       yet.
     - Covered. The bias cell pulls every start-up node and line to its off
       rail while ``en_bias`` is low (tests/test_bias.py,
       ``test_power_down_pulls_to_the_off_rail``), and ``bias_start`` times
       a second wake after 100 ns of power-down, which starts as fast as the
       first. The ``wake`` bench wakes ``ota`` a second time after 100 ns of
       full power-down and prints ``line_restore_pct``, the largest
       difference of a line 1 ns before the second ``en`` edge from its value
       before the first. In the signoff run on the schematic that brought the
       bench it is at most 0.072 % at the seven corners and 0.090 % over 40
       mismatch samples, so the second wake starts from the same bias. Its
       settling is judged by the ``settle_from_high`` row, which still misses
       for the reasons of the CM loop (doc/ota.rst, Wake bench).
   * - S3
     - A fixed cancelling current drives the PMOS CM section fully on when the
       p-network has no headroom (ss_cold_low, vref 0.6 V). The cancelling
       source still draws the whole balance current through the load, so
       ``cmc_p`` sits I times R below the replica, and the n-network must sink
       the excess. At 20 uA and 0.5 mS of sink gm, ``cmc_n`` has to move by
       40 mV, which is a CM error of 6 to 20 mV at a network gain of 2 to 7,
       against the 0.5 mV budget.
     - high
     - Derive each cancelling current from a scaled replica of its own
       network (tail and switch included, gates at vref), so that it falls
       with the real reference current. Count its supply current.
     - ``vref_sweep`` at ss_cold_low with the CM error against 0.5 mV, and
       the sizing test of the cancelling currents. Not built yet.
     - Not built yet. The rule is in the OTA design description, and the
       case is on the pending list as ``bostart:review:s3``.
   * - S4
     - Both networks can be starved at a vref between the sweep points
       (0.35, 0.45, 0.6, 0.75 and 0.85 V). At ss_cold_low the p-network works
       only up to about 0.49 V, while an n-network sized to work at 0.6 V
       needs 0.56 V (VGS plus the tail's saturation voltage). A vref of about
       0.52 V is then held by neither network, and no sweep point sees it.
     - medium
     - A sizing inequality at every corner requires the p-network's highest
       working vref to exceed the n-network's lowest.
     - The sizing inequality, and a CM-error check in 25 mV steps of vref
       from 0.35 to 0.85 V. Not built yet.
     - Not built yet. The rule is in the OTA design description, and the
       case is on the pending list as ``bostart:review:s4``.

Review of the changed plan
--------------------------

One reviewer with no part in the plan read the requirements and the plan as
changed after the second review, worked cases at the worst corners, and ran
single devices in ngspice (W = 10 um, L = 0.5 um, ng = 2 unless noted). The
plan was changed for each case, and no requirement was eased. None of the
covering tests exists yet, because the OTA core, the bias cell and their
benches come in later issues, so each case stays on the pending list as
``bostart:review:t1`` to ``t5``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 24 15 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - T1
     - A diode replica sits at VGS while the real sink's drain sits near
       0.25 V under its cascode. At equal current the sink needs 9.0 mV
       (ss, -40 C, 45 uA), 8.5 mV (tt, 74 uA), 9.2 mV (ff, 85 C, 114 uA) and
       14.5 mV (ff, 85 C, L = 1 um) more gate voltage. A network gain of 2 to
       7 leaves that as 1.2 to 7 mV of CM error against the 0.5 mV budget.
       The cancelling replica is as sensitive: at tt its reference current
       moves from 6.56 to 8.92 uA as its drain goes from 0.45 to 0.9 V.
     - high
     - Replicas are cascoded like their actuators, with the diode taken from
       the top of the cascode. The cancelling replica's reference drains are
       held at the load's voltage. The PMOS section's replica is built the
       same way.
     - Static CM error with every residue at all seven corners in the sizing
       checks, and ``vref_sweep``.
     - Not built yet (the OTA core's sizing).
   * - T2
     - At ss_cold_low and fs_cold_low the p-network and its cancelling
       replica are both starved at balance, so ``cmc_p`` hardly moves and the
       pull-up from 0 V falls back on the branch current. Giving 45 uA per
       output at 0.61 times tt costs 229 uA for both outputs at ff_hot_high.
       With the input tail (at least 80 uA) and the bias cell (about 62 uA)
       that is at least 371 uA against the 380 uA budget.
     - high
     - The sizing names, per corner, the device that carries 45 uA of
       pull-up per output from 0 V, and the supply at ff_hot_high with that
       sizing. Either the pull-up comes from a source that works at
       ss_cold_low, or the bias cell holds its current ratio between
       ff_hot_high and ss_cold_low to 1.9 at most.
     - Slewing-current check per corner and supply at ff_hot_high in the
       sizing checks, and ``wake`` from 0 V at ss_cold_low and fs_cold_low.
     - The ratio is covered: the bias cell holds ff_hot_high over
       ss_cold_low at 0.87 to 0.88 (tests/test_bias.py,
       ``test_line_current_in_window``). The ``wake`` bench is not built.
   * - T3
     - With the outputs at 0.4 and 0.8 V at ss_cold_low, the p-network is
       dead, and the n sensing device at 0.4 V has about 0.3 V of VGS
       (0.067 uA/um). Only one output is detected, so the CM gain is half its
       balanced value with no margin left. The ranges-meet rule of S4 still
       passes.
     - high
     - Headroom inequalities per output voltage (vref and vref plus or minus
       0.2 V) and corner. The n-network works with its gate at 0.4 V at
       ss_cold_low and fs_cold_low, and the PMOS sources and cascodes keep an
       output at 0.8 V with 0.28 V of headroom at 1.08 V.
     - Per-output-voltage inequality tests, and ``swing`` at ss_cold_low and
       fs_cold_low before layout.
     - Not built yet (the OTA core's sizing and the ``swing`` bench).
   * - T4
     - The CI time budget was checked on 8 cores (30 minutes, 240
       core-minutes), while the limit is 60 minutes on 2 cores (120
       core-minutes). The 82 wake runs alone take 14 to 41 minutes on 2 cores,
       before DRC, LVS, extraction, 80 mismatch runs, 147 vref points and four
       fault copies.
     - medium
     - Each bench fault is planted against one settle row. Every CI run
       prints its time, and the first full run with benches is timed pinned
       to 2 cores and must stay under 50 minutes.
     - CI time on 2 cores in the closing note of each bench issue.
     - Not built yet (no bench runs in CI so far).
   * - T5
     - Power-down pulls every bias line to its rail, so both wakes must
       recharge them, which takes 16 to 66 ns at 0.61 times tt current. The
       bias core must then start within about 134 ns at ss_cold_low, but
       ``bias_start`` allowed 200 ns on the bias cell alone.
     - medium
     - Start-up plus the restore of every line, loaded by the OTA's gates and
       wiring, within 150 ns at every corner. ``bias_start`` runs with that
       load.
     - ``bias_start`` with the OTA's gate load at all seven corners.
     - Covered: ``bias_start`` on the extracted bias cell gives 72.8 to
       99.2 ns at the seven corners against 150 ns (the row ``bias_start``,
       doc/bias.rst).

The reviewer did not check the stability of either loop, the boost
amplifiers, the offset from the split tails, the run time of the wake bench
on extracted netlists, or which way the start-up reset pulls each node.

Review of the first sizing
--------------------------

The first sizing of ``ota_core`` changes the plan in two places: the
n-network's load drives the sinks through a source follower, and the
cancelling replica is one pair of its network with a sensing device,
mirrored 1 to 2. One reviewer with no part in the sizing read the
specification, the plan and doc/ota.rst, and worked cases in ngspice on the
schematic netlist of commit f42350b, in the sizing's own harness (ideal line
currents, ideal balun, 0.5 pF per output). The figures below are the
reviewer's. None of the faults is fixed yet, and each stays on the pending
list as ``bostart:review:u1`` to ``u5``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 24 14 15

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Covering test or run
     - Status
   * - U1
     - At the ``en`` edge the source-leg switches move the parked source
       nodes to the rails (``topa`` from 0.83 V, ``swtail`` and the others
       from 0.37 to 0.47 V), and the sources' gate capacitance kicks
       ``nbias`` by about -100 mV and ``pbias`` by +100 to +170 mV. The lines
       recover slowly from their 3 uA diodes. At tt the fixed sources carry
       5 to 14 uA instead of about 46 uA for the first 10 ns, and the output
       CM reaches 0.5 V from 0 V at 50.9 ns, against 20.0 ns with stiff
       lines (73.9 against 23.1 ns at ss_cold_low).
     - high
     - Keep the parked source nodes near their running voltage, or give the
       bias cell low-impedance line buffers, then rerun the wake with the
       real bias cell's line impedance.
     - ``wake`` from power-down with the bias cell, every corner.
     - Open.
   * - U2
     - Even with stiff lines, the wake from 0 V has a dead time of 11 to
       15 ns. In power-down the fold nodes float down to 0.21 to 0.36 V, the
       edge kicks ``cmc_p`` above ``repp``, and only the cancelling current
       (about 6 uA) pulls it back down through the sections' gates. The CM
       section carries 6 to 17 uA 5 ns after the edge, where the DC pull-up
       check shows 389 to 557 uA, and the output CM reaches 0.5 V at 17 to
       23 ns at tt and the 1.08 V corners.
     - high
     - Drive ``cmc_p`` through a buffer with a strong pull-down, park the
       fold nodes near their running voltage, and check the pull-up in a
       transient as well as at DC.
     - ``wake`` from 0 V at every corner.
     - Open.
   * - U3
     - The differential loop has 37 to 58 deg of phase margin against the
       60 deg row (tt 204 MHz and 48.5 deg, ss_cold_low 212 MHz and 37.0
       deg). Holding the boost amplifiers' outputs at AC raises it by 6 to
       14 deg, so the boost loops cost that much, and a pole near 200 to
       300 MHz remains, most likely the fold node. The boost amplifier's own
       gain falls 3 dB by about 100 kHz, far below the main amplifier's
       unity-gain frequency, where the plan wants it above.
     - high
     - Size the boost amplifiers for a unity-gain frequency above the main
       amplifier's, and move the fold-node pole up.
     - ``dm_loop`` at every corner.
     - Closed. The PMOS cascodes are 10/0.25 um with 250 fF on each boost
       node, and ``dm_loop`` gives 61.4 to 66.0 deg at the seven corners on
       the schematic (doc/ota.rst, Differential phase margin).
   * - U4
     - With the outputs at vref plus and minus 0.2 V the output CM moves by
       7 to 74 mV (ss_cold_low +15.6 to +74.1 mV, with the sinks and
       sections going from 16 to about 49 uA each). The p-network, starved
       at balance, wakes on the low output and pulls ``cmc_p`` down while
       the n-network pushes ``cmc_nh`` up. With the p-network's tails cut,
       the n-network alone moves the CM by only 1 to 2.5 mV.
     - high
     - Make each network's detection symmetric about its balance, or keep
       the p-network out where it is starved.
     - ``swing`` at every corner (3 mV row, 2 mV budget).
     - Open.
   * - U5
     - At the ends of the vref sweep (0.35 and 0.85 V) the CM error is 18 to
       82 mV, and at ff_hot_high with vref 0.35 V the CM section carries
       106 uA (24 uA by design) and the cell draws 370 uA. The cancelling
       replicas' reference drains do not follow the real ones, so the
       cancelling current does not collapse together with its network. With
       ideal held drains (the fix of T1) the worst ends fall to 4 to 9 mV.
     - medium
     - Build T1, then find the remaining 4 to 9 mV.
     - ``vref_sweep`` (stretch row cm_error, 3 mV).
     - Open.

The reviewer found no fault in power-down (2.7 nA at tt with the lines
running, every path from vdd to vss ending at an off switch), in the n-side
follower at DC over the whole vref sweep and at the stated swing, or in the
way each network's real and cancelling currents collapse together when the
network is starved at 0.35 and 0.85 V (the p-network at ss_cold_low, the
n-network at ss_cold_low). Not checked: mismatch, noise, PSRR, the real bias
cell, extracted netlists, the second wake and differential slewing.

Review of the second sizing
---------------------------

The second sizing changes the plan's replicas: the n-side replica is a
scaled copy of a whole output branch, the follower's drain sits on its
replica's node, the loads are mostly the replica nodes' own impedance, and
the p cancelling pair's reference drain is held near ``cmc_p`` by a level
shift. A reviewer with no part in the sizing read the specification, the
plan and a summary of the changes, and worked cases in the sizing's own
harness (ideal line currents, ideal balun, 0.5 pF per output). The reviewer
saw the working tree just before commit 8a8a01d, which differed in two
values: sink fingers of 1.0/0.5 um and a 0.5 kOhm p load, where 8a8a01d has
1.2/1 um and 5 kOhm. We reran the reviewer's own scripts on 8a8a01d, and
each fault below holds there too. The figures are from that rerun unless a
row says otherwise. The reviewer's output-current servo agrees with
``make study``'s residue run to the printed digit at every corner (0.32 uA
at tt, 3.65 uA at ss_cold_low, 2.83 uA at ff_hot_high, with opposite sign
conventions). V5 is fixed, the others are open, and each stays on the
pending list as ``bostart:review:v1`` to ``v7``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 24 14 15

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Covering test or run
     - Status
   * - V1
     - The differential loop has 46.7 to 57.2 deg against the 60 deg row
       (ss_cold_low 233 MHz and 46.7 deg, reviewer's figures; ``make
       study`` gives 47 to 57 deg on 8a8a01d). With the boost outputs held
       at AC, ss_cold_low still has only 54 deg, so a second pole near the
       unity-gain frequency, most likely the fold node, costs phase too.
     - high
     - Raise the boost amplifiers' bandwidth above the main amplifier's, as
       the plan asks, and cut the fold node's capacitance.
     - ``dm_loop`` in ``make study`` and ``tests/test_ota.py``
       (``bostart:op:dm_pm`` rows).
     - Closed. The PMOS cascodes are 10/0.25 um with 250 fF on each boost
       node, and ``dm_loop`` gives 61.4 to 66.0 deg at the seven corners on
       the schematic (doc/ota.rst, Differential phase margin).
   * - V2
     - The wake misses 20 ns at every corner. Where the static error is
       small (fs_cold_low, 3.7 mV) it still takes 34 ns of dead time from
       0 V. With the reviewer's stiff lines it took 54 and 46 ns at
       fs_cold_low. The line kick of U1 is still there (``nbias`` -93 to
       -116 mV, ``pbias`` up to +175 mV), the section pushes only 0 to
       35 uA over the first 15 ns at ss_cold_low against the 45 uA budget,
       and the n side winds up: the network's current drags ``repn`` and
       ``cmc_n`` to near 0 V through the small load, so the CM overshoots
       by 175 to 211 mV.
     - high
     - Meet the CM-loop budget, keep the network's current out of the
       replica nodes or clamp how far ``cmc_n`` can fall below ``repn``,
       and close U1.
     - ``wake`` in ``make study`` with the dead time and ``cmc_n`` at the
       edge; a transient pull-up check over the first 10 ns is not built.
     - Open.
   * - V3
     - The static CM error is up to 30 mV, mostly from the cancelling
       pairs. The n pair's reference drain sits 0.30 V below to 0.40 V
       above ``cmc_nh`` (reviewer's figures), and the p pair's held drain
       sits 0.13 to 0.20 V above ``cmc_p``. The 1:2 mirrors are off by up
       to 1 uA against an 8 nA budget. With ideal cancelling, 0.2 to 1.5 uA
       is still left at the outputs.
     - high
     - Hold both cancelling drains at the load with a level shift of two
       devices of the same type, cascode both mirrors, and keep the load
       current out of the follower replica.
     - The residue table of ``make study`` and ``test_residue_at_tt``; the
       ``bostart:op:cm_error`` rows.
     - Open.
   * - V4
     - The branch replica sits inside the correction path. Its section copy
       (MRBS) has its gate on ``repp``, which the p-network's load current
       moves, so the replica undoes most of the p-network's action: with
       the loop split, the p path alone has 31.3 dB of loop gain at DC at
       tt, against 45.9 dB for the n path (39.9 dB with MRBS's gate held,
       reviewer's figure). Holding MRBS's gate also drops the CM loop's
       phase margin to 39 deg at tt (reviewer's figure), so the loop needs
       compensating anew with that fix.
     - high
     - Drive the section copy from a replica that the p-network's current
       does not reach, and compensate the CM loop for the stronger p path.
     - A split CM loop (each network's gates driven alone) is not built.
     - Open.
   * - V5
     - The input copy MRBI has its gate on vref, while the real input
       devices sit at the input common mode. Over vref 0.35 to 0.85 V the
       CM error reaches 77 mV at tt and 225 mV at ss_cold_low, against the
       3 mV ``cm_error`` row. With MRBI's gate on an ideal 0.6 V the worst
       error at tt falls to 21 mV (reviewer's figure).
     - medium
     - Take MRBI's gate from the input common mode.
     - ``vref_sweep`` (stretch row ``cm_error``), not built.
     - Fixed in 28a98dd: the input copy is split over ``inp`` and ``inn``
       (MRBIP, MRBIN), and the CM error at tt and vref 0.6 V fell from
       2.1 mV to 0.004 mV. The sweep that shows the fix over the whole
       vref range is not built.
   * - V6
     - At ff_cold_high with vref 0.35 V the CM loop has -46 deg of phase
       margin and oscillates at 84 MHz with 161 mV peak to peak (reviewer's
       transient). Holding the boost outputs at AC removes it, so the boost
       loops take part. At tt with vref 0.35 V a direct operating point
       finds the outputs at 0 V with no loop gain, while the reviewer's
       sweep and transient settled at 0.25 V.
     - high
     - Compensate the boost loops (as for V1), and give the vref sweep a
       start that finds the running state.
     - ``cm_loop`` at vref 0.35 and 0.85 V at every corner, not built.
     - Open. The third sizing's CM loop still oscillates at ff_cold_high
       with low vref: -30.2 deg at 0.4 V, 147 mV peak to peak at
       86 MHz after a wake (OTA and bias cell, section Loop rows over the
       vref range).
   * - V7
     - With the outputs at vref plus and minus 0.2 V, the CM loop's
       unity-gain frequency is 17 to 45 MHz against the plan's 50 MHz, the
       CM error reaches 37 mV against 2 mV, and at ss_hot_low the loop gain
       at DC falls from 45.8 dB at balance to 35.5 dB, 0.31 times, against
       at least half.
     - medium
     - Follows the static-error and loop-speed fixes.
     - ``swing`` bench, not built.
     - Open.

The reviewer found no fault in power-down (2.8 nA at tt with the lines
running) or in the plan's device rules for the new devices (fingers, m=1,
no ideal element in the cell, current-source gates on the lines). Not run:
the extracted netlist, the real bias cell, mismatch, noise, PSRR, the supply
with the bias cell and differential slewing.

Planted faults that survived
----------------------------

Five faults drawn at random (seed 7919) were planted one at a time in copies
of the primitives' test cells. DRC, LVS, extraction and the ring check caught
three of them: a changed schematic multiplier, a gate wire moved to the other
device, and a 100 nm gap at a ring corner. The two survivors and a third case
found beside the draw are below. Cases L1 and L3 are now planted faults of
signoff and must be reported by the fingers check, while L2 stays a known
survivor.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - L1
     - The left dummy of the cascode row of ``mirror_2to3`` is not drawn.
       LVS drops dummies, whose terminals are all tied together, and the ring
       check printed 26 gates guarded instead of 28 without comparing the
       count. The row's end unit loses its neighbour, which is a matching
       defect.
     - high
     - The fingers check compares gate fingers per type, W and L between the
       GDS and the schematic, dummies included. ``make signoff`` runs it on
       every cell beside the ring check.
     - Fault ``dummy_removed`` (12 cascode fingers drawn against 14), and
       ``tests/test_fingers.py`` with a dummy left out of a synthetic cell.
   * - L2
     - One contact cut of a three-cut source column in the bottom row of
       ``mirror_1to2`` is erased, and every check passes.
     - low
     - None yet. No check judges a single missing cut in a multi-cut strap,
       and the defect costs resistance and reliability, not function. The
       fingers check counts gates only, so it does not find it either.
     - Not built yet. Listed in the pending list as
       ``bostart:survivor:missing_contact``.
   * - L3
     - Device MA1 in the ``pair_abba`` schematic goes from ``ng=2`` to
       ``ng=1`` at the same total width. LVS compares total width and ignores
       ``ng``, so it passes, but pre-layout simulation then uses the junction
       area and perimeter of one 2 um finger instead of two 1 um fingers.
     - medium
     - The fingers check counts ``ng`` fingers of ``w/ng`` for every
       schematic device, so the classes no longer match the layout.
     - Fault ``schematic_fingers`` (12 fingers of W 1 um drawn against 10),
       and ``tests/test_fingers.py`` with ``ng`` changed in a synthetic
       netlist.

Review of the third sizing
--------------------------

The third sizing gives the n-network a high-gain output (its drains folded
into PMOS common-gate devices and a cascoded NMOS mirror onto ``cmcn``,
which drives the sinks directly), compensates it with two 55 fF MIM
capacitors from the outputs to ``cmcn``, and removes the n-side replicas and
the n cancelling pair. The p-network stays proportional. A reviewer with no
part in the sizing read the specification, the plan and a summary of the
change, and worked cases on commit 6a1a725 (the study's device list, typed
out as a netlist, ideal line currents, ideal balun, 0.5 pF per output). The
reviewer's operating points, CM loop and DM loop match ``make study`` there.
Each fault stays on the pending list as ``bostart:review:w1`` to ``w7``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 24 14 15

   * - Id
     - Failing case
     - Severity
     - Suggested fix
     - Covering test or run
     - Status
   * - W1
     - Under mismatch (the kit's ``mos_tt_mismatch``, 40 fixed seeds at tt,
       MOS only) the CM error has a mean of 3.4 mV and a sigma of 15.6 mV,
       and every seed lies outside the 1 mV band. One group at a time: the
       mirror 13.2 mV, the split tails 8.6 mV, the fold sources 6.9 mV, the
       pairs 4.5 mV, everything outside the n-network 0.27 mV. The
       degenerated network has only 13 to 21 uS, and the integrator turns
       its current offset into output CM error one for one.
     - high
     - One tail per pair with the degeneration split on either side of it,
       far more network transconductance (about 0.2 mS), and a long,
       large-area mirror and fold sources at low gm/ID.
     - A 40-seed CM error run at tt and ss_cold_low with one figure per
       device group (not built); the stretch rows ``settle_from_low_mc`` and
       ``settle_from_high_mc`` once the wake bench exists.
     - Open.
   * - W2
     - With the outputs at vref plus and minus 0.2 V the CM error is
       18.4 mV at ss_cold_low, 10.5 mV at sf_cold_low and 8.4 mV at
       ss_hot_low, and the CM loop's unity-gain frequency is 22 to 46 MHz.
       The sensing pair at the low output starves (1.72 uA at a 0.425 V gate
       against 2.87 uA at 0.6 V at ss_cold_low), and the integrator nulls
       the network's current, not the true common mode.
     - high
     - Keep the n pairs' tails saturated down to vref minus 0.2 V at
       ss_cold_low, or sense the common mode through a resistive average.
     - The ``swing`` bench (rows ``swing_cm_error`` and ``swing_cm_ugf``,
       which give 20.45, 14.13 and 6.72 mV and 21.5 to 46.7 MHz).
     - Open.
   * - W3
     - The wake settles from 0 V after 142 ns at tt and 133 ns at
       ss_cold_low, and from vdd after 82 and 66 ns. ``cmcn`` parks at a
       rail while ``en`` is low (0.002 V with the outputs at 0 V, 0.855 V
       with them at vdd, against 0.382 V running). From vdd the sinks start
       at 2.2 times their VGS and the CM undershoots by 53 mV. From 0 V the
       ``en`` edge kicks ``pbias`` from 0.76 to 0.93 V, the fixed sources
       carry 1 to 18 uA instead of 48 uA, and ``cmcn`` then climbs on about
       3 uA and overshoots by 57 mV.
     - high
     - Hold ``cmcn`` at a replica sink-gate voltage while ``en`` is low,
       with the Miller capacitors' ``cmcn`` plates on that node, and restore
       ``pbias`` fast enough at the edge.
     - ``wake`` in ``make study`` (tt and ss_cold_low); the wake bench at
       seven corners with ``cmcn`` at the edge is not built.
     - Open.
   * - W4
     - The break at the sensing gates is sound (the closed loop's CM
       sensitivity peaks at 6.5 dB at 80 MHz at ff_hot_high, the probe's
       loop gain predicts 6.8 dB), but the phase falls from -125 to
       -190 deg between 50 and 100 MHz, so the gain margin is only 5.8 dB at
       ff_hot_high (10 dB at ff_cold_high, 11 dB at tt), and a vref step
       rings at about 80 MHz.
     - medium
     - Move the poles near 100 MHz up or lower the unity-gain frequency,
       and report the gain margin beside the phase margin.
     - A gain margin of at least 10 dB and a CM sensitivity peak of at most
       3 dB in ``cm_loop`` at every corner (not built).
     - Open.
   * - W5
     - At ff_hot_high the mirror's cascodes are in triode (``MNMCS`` VDS
       95 mV against 142 mV of VDSsat, ``MNMCR`` 105 mV), because the diode
       sits at 0.306 V while bottom device and cascode need 0.329 V.
     - low
     - Wider bottom devices (for example 8/1 um), so that their VDSsat is
       about 0.1 V.
     - The saturation check of ``make study`` and ``tests/test_ota.py``
       (``bostart:op:saturation:n-network`` rows).
     - Open. Widening the bottom devices to 8/1 um alone, with ``nmcas``
       as it is, raised the static CM error to 0.95 to 9.62 mV and left
       ``MNMCS`` 185 mV short at ff_hot_high (``python3 -m
       bostart.sizing.ota --op all`` on that change), so the mirror and its
       cascode line must be sized together.
   * - W6
     - The differential phase margin is 47 to 56 deg against the 60 deg row
       at every corner (as before), and the Miller capacitors take 7 % of
       the unity-gain frequency, which leaves 158.6 MHz at ss_hot_low
       against 150 MHz before any layout.
     - medium
     - Compensate the differential path, and budget the 55 fF that each
       output now carries.
     - ``dm_loop`` (rows ``dm_pm`` and ``dm_ugf``), also with 0.64 pF.
     - Closed. ``dm_loop`` gives 61.4 to 66.0 deg and 200 to 335 MHz at the
       seven corners, and the study's differential loop with 0.64 pF per
       output 66 to 70 deg and 172 to 267 MHz (doc/ota.rst, Differential
       phase margin).
   * - W7
     - Five of 147 vref sweep points found no operating point in the
       reviewer's netlist (ff_cold_high at 0.475 and 0.5 V, fs_cold_low at
       0.375 to 0.425 V), and at tt and ff_cold_high the operating point
       found by source stepping is not at rest: with no stimulus the CM
       moves by 11 and -45 mV within 30 ps.
     - low
     - Nodesets for ``cmcn``, ``nmird`` and the outputs in every bench, or a
       weak DC path that sets ``cmcn``.
     - ``vref_sweep`` through signoff, which converged at all 147 points on
       the schematic with the bias cell; a transient with no stimulus is not
       built.
     - Open.

The reviewer did not check extracted netlists, the real bias cell,
mismatch at other corners or of resistors and capacitors, ``cm_pm_mc``,
power-down current, the swing at the other end, the p-network's share of
the CM loop, noise or PSRR.

Review of the fourth plan
-------------------------

After the third sizing landed, its wake, its device list and the phase
budget of its differential loop were studied, and the plan was changed: the
third sizing's CM loop is retired, its successor is chosen between two
candidates on the wake bench, a replica trim sets the static accuracy before
``en``, and the ``en`` edge and the boost nodes get rules of their own. One
reviewer with no part in the plan read the specification and the changed
plan, worked cases at the worst corners and ran small ngspice decks of single
devices with stand-in sizes. The plan was changed for each finding, and no
limit was eased. None of the cases concerns the amplifier as it is now, so
each stays open until the part it names is built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 24 14 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - X1
     - The injected candidate put PMOS common-gate devices between the
       n-network's drains and the fold nodes. With its source on a fold node
       that the boosted cascode holds still, such a device is a current
       source in series and not a common-gate stage. Sized for the steered
       24 uA it runs in triode at balance and loads the fold node with 2.5 to
       5.1 kOhm, and the NMOS counterpart loads the sink node with 4.0 kOhm.
       That half's output resistance falls 9.2 times, and the gain drops from
       63 to 67 dB to about 45 to 49 dB.
     - high
     - The n-network splits into the fold nodes through NMOS common-gate
       devices (sources on the joined drains), the p-network into the sink
       nodes through PMOS ones, and the reference side uses devices of the
       same type and size.
     - ``dm_loop`` gain at seven corners on the injected candidate, and the
       differential margin rerun with their drain capacitance on the fold
       nodes (CM-loop study).
     - Open, the candidate is not built.
   * - X2
     - With class-A tails the injected candidate slews each output only by
       the change from balance, (I_N + I_P)/4. At ss_cold_low, where the
       p-network is starved, 55 uA down needs about 220 uA in the n-network,
       and 120 MHz into 0.8 pF from the n-network alone needs 603 uS per
       output (about 187 uA). With the input tail, branches, bias cell,
       boost amplifiers and replica, the floor is 400 uA before the
       p-network and about 470 uA over the bias spread.
     - high
     - The injected candidate is viable only with class-AB tails. Each
       candidate gets a current tally per corner before sizing, and the hand
       wake time (dead time, slewing, 4.6 loop time constants) must stay
       under 16 ns at every corner.
     - Current tally and wake-time line per corner in the CM-loop study, and
       ``supply`` and ``wake`` at seven corners.
     - Open, the candidates are not built.
   * - X3
     - Keepers on the switched source nodes cannot stop the ``en`` edge
       kick. With the outputs held at 0 V the NMOS cascodes pull the sinks'
       drains to 0 V wherever the switch sits. In the reviewer's deck (two
       10/1 um sinks on a 1:20 line fed by 6 uA, drains ramped from 0 to
       0.25 V in 5 ns at tt) nbias rose by 37 mV (8.4 %), was still 29 mV
       high 5 ns later and took 10 ns to return within 1 %. A trim line moved
       by 1 % on about 100 uS of trim gm would leave about 0.75 mV of CM
       error.
     - medium
     - The plan lists the options that can work (currents steered into
       dummies held at their running drain voltage, with the standby current
       printed; cascodes cut with their sources; charge compensation; stiff
       lines) and limits the trim line's move to 0.1 %.
     - ``wake_line_move`` (1 %) on the wake bench at seven corners, and a
       0.1 % row for the trim line once the trim cell exists.
     - Open. The wake bench measures 16 to 37 % on the lines with the
       stiffer bias cell (``ota:spec:wake_line_move/schematic``), and the
       first tries (keepers, steering, the core running behind output
       transmission gates) are in doc/ota.rst, The en edge: first tries. The
       trim line's 0.1 % row comes with the trim cell.
   * - X4
     - The trim had no time budget. The lines are valid 150 ns after
       ``en_bias``, and a trim line pulled to a rail must then travel about
       0.45 V and settle within 1.5 mV in the 50 ns left before ``en``,
       which needs a loop of at least 13 MHz. ``bias_start`` covers only the
       bias cell.
     - medium
     - The trim settles within those 50 ns from any start, is held on its
       capacitor through power-down instead of being pulled to a rail, and
       the wake bench prints its settling at every corner as a row of our
       own.
     - A trim-settling row of the wake bench at seven corners, both wakes.
     - Open, the trim cell is not built.
   * - X5
     - The replica, its networks and the trim amplifier sat in ``ota_core``
       on ``en_bias``, so with ``en`` low ``ota_core`` still drew about
       18 uA, which breaks the rule of one enable for the whole core.
     - medium
     - The replica and the trim amplifier are a cell of their own
       (``trim``) on ``en_bias``, placed by ``ota`` beside the branches it
       copies, and ``ota_core`` has no ``en_bias`` port.
     - ``supply`` printing the current with ``en`` low and ``en_bias``
       high, and the cell ports in the netlist check.
     - Open, the trim cell is not built.

The reviewer did not check the boost amplifiers' dynamics, either loop's
stability on a real sizing, the trim loop, mismatch, noise, PSRR, the swing
rows, the start-up circuit, the layout faults or the CI time, and reasoned
the fold-source kick from the vdd preset without simulating it.
