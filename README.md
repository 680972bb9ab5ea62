# bostart

bostart draws SG13G2 1.2 V analog layout as code. It is a Python library that places the IHP kit's SG13_dev PCells with KLayout and straps them with its own wires, vias and guard rings. On it we are building a fully differential folded-cascode OTA with a rail-to-rail CMFB, and the bias cell that feeds it, for duty-cycled switched-capacitor readouts (doc/ota.rst).

Today the library core and its three layout primitives are in place, each proven through DRC, LVS and RC extraction on its own test cells. The sizing layer is in place too: gm/ID tables of both devices at every corner, and a study that checks the rail-to-rail CMFB paper's gain and swing expressions against ngspice (doc/sizing.rst). The OTA core has a first sizing by code (design/sizes.json) and a schematic generated from it, which still misses several of its operating-point budgets (doc/ota.rst). The bias cell is not sized yet, and neither is drawn.

## Running it

On a fresh machine of the project's kind, from the repository root:

```sh
make signoff    # builds every layout and netlist from source, then runs the sign-off
make test       # runs the tests
```

Both install the Python packages they need first (requirements.txt), and `make test` builds the gm/ID tables first if they are missing. `make gds` and `make netlists` build the views alone, into build/gds and build/netlist. `make gmid` rebuilds the gm/ID tables of every corner into build/gmid and prints its time, and `make study` runs the paper study at every corner and prints its comparison table and the OTA core's operating points. `make sizes` rewrites design/sizes.json from bostart/sizing/ota.py, and `make schematic` types xschem/ota_core.sch out of it; both files are generated and committed. The datasheet will come with the OTA's benches; no bench exists yet.

Only a run whose last line is `SIGNOFF PASS` is signed off. While parts are missing the last line is `SIGNOFF OPEN`, and every open item stands in signoff/pending, which CI prints.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's KLayout DRC, Magic and netgen LVS, RC extraction, specification rows, planted faults |
| KLayout 0.30 with the SG13_dev PCells | layout generation (`klayout -zz -r`, KLAYOUT_PATH set to the kit's klayout folder) |
| xschem | schematics, netlisted for LVS |
| Magic, netgen, ngspice | run by signoff |
| IHP SG13G2 kit in $PDK_ROOT | devices, rules and models |
| GNU make, patch, Python 3 with pip | the build, the planted faults and the tests (pytest, klayout) |
| pygmid 1.2.12, numpy, scipy | gm/ID table lookup and the hand analysis |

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

Each has a generator in bostart/cells and a schematic in xschem. The design notes are in doc/, starting with doc/primitives.rst.

## Own checks

`make ring` checks that every guard ring is one closed loop of tap, contacts and Metal1 around the devices it guards, which extraction cannot see.

`make fingers` counts the gate fingers of every cell in its GDS and in its schematic netlist, per device type, W per finger and L, dummies included. LVS cannot see a missing dummy or a changed finger count, because it drops devices with all terminals tied and compares only total width. Each class that differs is printed with both counts.

`python3 -m bostart.checks.hand TABLE.csv --pending signoff/pending` judges hand figures against ngspice, row by row, within each row's tolerance. A comparison that is known to miss is listed in signoff/pending as `bostart:hand:EXPRESSION:CORNER` with its numbers, and the check fails when such a row agrees again, so that the list stays true.
