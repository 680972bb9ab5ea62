# bostart

bostart draws SG13G2 1.2 V analog layout as code. It is a Python library that places the IHP kit's SG13_dev PCells with KLayout and straps them with its own wires, vias and guard rings. On it we are building a fully differential folded-cascode OTA with a rail-to-rail CMFB, and the bias cell that feeds it, for duty-cycled switched-capacitor readouts (doc/ota.rst).

Today the library core and its layout primitives are in place, each proven through DRC, LVS and RC extraction on its own test cells. The sizing layer is in place too: gm/ID tables of both devices at every corner, and a study that checks the rail-to-rail CMFB paper's gain and swing expressions against ngspice (doc/sizing.rst). The OTA core has a third sizing by code (design/sizes.json) and a schematic generated from it. It meets the static common-mode error budget and the three differential rows at every corner with vref at 0.6 V, since its PMOS cascodes shrank and its boost nodes got 250 fF each, and still misses several other budgets, the wake among them (doc/ota.rst). The bias cell that feeds it is sized by code too (doc/bias.rst) and drawn from its devices, and it passes DRC, LVS and RC extraction. The cell `ota` joins the two in the schematic. Four loop benches (dm_loop, cm_loop, swing, vref_sweep), the wake bench and the supply bench run on it at every corner, and bias_start starts the bias cell's layout twice from power-down, under signoff and on their own. The wake bench shows that the third sizing does not yet settle in 20 ns (doc/ota.rst, Wake bench). `ota_core` and the whole block are not drawn yet.

## Running it

On a fresh machine of the project's kind, from the repository root:

```sh
make            # builds every layout and netlist from source and prints the datasheet at tt
make test       # runs the tests
```

Both install the Python packages they need first (requirements.txt) and build the gm/ID tables first if they are missing. `make signoff` builds the same views and runs the sign-off, which also runs every bench at the seven corners. `make gds` and `make netlists` build the views alone, into build/gds and build/netlist. `make gmid` rebuilds the gm/ID tables of every corner into build/gmid and prints its time, and `make study` runs the paper study at every corner and prints its comparison table and the OTA core's operating points. `make sizes` rewrites design/sizes.json from bostart/sizing/ota.py, and `make schematic` types xschem/ota_core.sch out of it; both files are generated and committed.

## Benches and datasheet

The datasheet is cace/ota.yaml, in CACE's format. It names every bench with its figures and the specification's limits. The benches are xschem testbenches in xschem/tb around one harness (xschem/tb/harness.sch), which holds the supply, both enables, vref, the balun with vicm at 0.6 V and a feedback factor of 1, and 0.5 pF on each output. The ideal elements live in the benches only.

| bench | what it does | figures |
|---|---|---|
| dm_loop | the differential loop, broken by a Tian probe in the balun's feedback path | dc_gain_db, ugf_mhz, pm_deg |
| cm_loop | the CM loop, broken at the CMFB sensing gates inside the block, one Tian probe per output in common mode | gain_db, ugf_mhz, pm_deg |
| swing | the outputs driven to vref plus and minus 0.2 V, CM error over the sweep, CM loop at both ends | cm_error_mv, cm_pm_deg, cm_ugf_mhz |
| wake | from full power-down, en_bias rises at 0 and en at 200 ns with the outputs held at 0 V; both fall at 320 ns and the outputs are held at vdd; en_bias rises at 420 ns and en at 620 ns | settle_low_ns, settle_high_ns, the CM error 20 ns after each edge and at the end of its window, and the designers' figures (doc/ota.rst, Wake bench) |
| wake_reversed | the wake bench with vdd as the first preset and 0 V as the second, at tt | as wake |
| vref_sweep | the operating point at the vref of the run (signoff steps it from 0.35 to 0.85 V) | cm_error_mv |
| supply | the current from vdd with both enables high, then with both low | idd_on_ua, idd_off_na |
| bias_start | the bias cell alone (cace/bias.yaml), its lines loaded by ota_core: en_bias rises, falls for 100 ns and rises again | startup_ns, off_na |
| lines | the bias cell alone (cace/bias.yaml), loaded by ota_core's gates: each line's DC source resistance, the change of its voltage for 1 uA drawn from it | r_nbias_kohm to r_pref_kohm, line_kohm |

Our plain runner reads the datasheet, netlists a bench with xschem, writes the deck into its own run folder beside the kit's .spiceinit, runs ngspice on one thread and prints `name = number` lines. It is the command of each [[bench]] in signoff/ota.toml, and it runs on its own too:

```sh
python3 -m bostart.sim.runner cm_loop --corner ss_cold_low   # one bench, into build/bench/cm_loop/ss_cold_low
python3 -m bostart.sim.runner all --corner tt                # the datasheet table (make datasheet)
```

For cm_loop and swing the runner moves the sensing gates of `ota` onto two new ports (bostart/sim/probe.py), on the schematic netlist and on an extracted one alike, where a gate net may be split into pieces. It fails a run whose output it cannot read, whose figure is missing, or whose loop is not negative feedback at DC. It also reads each bench's stimulus back from its own data: the enable edges of wake and bias_start must lie within 0.5 ns of the datasheet's times and the wake's presets within 10 mV of their rails, and swing must show its drive and output swing at both ends. A wake that is still outside the 1 mV band at the end of its window prints no settle figure, so its row fails, and the runner says why on its error output. The cell `ota` (xschem/ota.sch) is `ota_core` with the bias cell on its lines.

Only a run whose last line is `SIGNOFF PASS` is signed off. While parts are missing the last line is `SIGNOFF OPEN`, and every open item stands in signoff/pending, which CI prints.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's KLayout DRC, Magic and netgen LVS, RC extraction, specification rows, planted faults |
| KLayout 0.30 with the SG13_dev PCells | layout generation (`klayout -zz -r`, KLAYOUT_PATH set to the kit's klayout folder) |
| xschem | schematics and testbenches, netlisted for LVS and the benches |
| Magic, netgen, ngspice | run by signoff |
| IHP SG13G2 kit in $PDK_ROOT | devices, rules and models |
| GNU make, patch, Python 3 with pip | the build, the planted faults and the tests (pytest, klayout) |
| pygmid 1.2.12, numpy, scipy | gm/ID table lookup and the hand analysis |
| PyYAML, CACE 2.13.0 | reading the datasheet; CACE reads it in a test, but has not run the benches yet |

ngspice and xschem need PDK=ihp-sg13g2, which the Makefile sets.

We use pygmid's `Lookup` to read the gm/ID tables. Its own characterisation sweep drives Spectre only and cannot run with the kit's ngspice setup, so `make gmid` runs the sweep in ngspice itself (bostart/sizing/gmid.py) and writes each table in the pickle format that `Lookup` reads.

## Test cells

| cell | contents | ports |
|---|---|---|
| pair_abba | NMOS pair, ABBA in one row, W/L 2/0.5 per unit | da db ga gb s vss |
| pair_cross | PMOS pair, crossed over two rows, W/L 3/0.3 per unit | da db ga gb s vdd |
| mirror_1to2 | NMOS cascode mirror 1:2 | in out cas vss |
| mirror_2to3 | PMOS cascode mirror 2:3 | in out cas vdd |
| ring_nmos | one NMOS in a p-substrate ring | d g s vss |
| ring_pmos | one PMOS in an n-well ring | d g s vdd |
| chain | the PMOS 2:3 mirror over the NMOS 1:2 mirror, stacked and joined on mid by a Metal3 column | in out pcas ncas vdd vss |
| rchain | three rppd units of 0.5 x 10 um in series in a substrate ring, one 30 um resistor in the schematic | a b vss |

Each has a generator in bostart/cells and a schematic in xschem. The design notes are in doc/, starting with doc/primitives.rst.

## Own checks

`make ring` checks that every guard ring is one closed loop of tap, contacts and Metal1 around the devices it guards, which extraction cannot see.

`make fingers` counts the gate fingers of every cell in its GDS and in its schematic netlist, per device type, W per finger and L, dummies included. LVS cannot see a missing dummy or a changed finger count, because it drops devices with all terminals tied and compares only total width. Each class that differs is printed with both counts. Resistor lines are left to LVS, which compares their merged length, so rchain, which has no transistor, is not counted.

`python3 -m bostart.checks.hand TABLE.csv --pending signoff/pending` judges hand figures against ngspice, row by row, within each row's tolerance. A comparison that is known to miss is listed in signoff/pending as `bostart:hand:EXPRESSION:CORNER` with its numbers, and the check fails when such a row agrees again, so that the list stays true.
