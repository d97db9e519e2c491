# desgap

desgap sizes and lays out low-noise bandgap references on IHP SG13G2. The first block is a Brokaw-style reference with an error amplifier and a start-up circuit, built from sg13_hv MOS devices at 3.3 V, diode-connected npn13G2 units and rppd resistors. The plan is in the project's architecture document, and the specification is the locked table in signoff/bandgap.limits.toml.

## Set-up

The tools come from the machine: Python 3.11 with the klayout and numpy packages, ngspice, Magic, Netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The project also needs `signoff`, the sign-off command, which runs the kit's DRC and LVS, extracts parasitics and holds every testbench figure against the table. Every make target installs the package and its test tools with pip first, and again whenever pyproject.toml changes. desgap loads the kit's PCell library with a temporary folder of its own, because the library writes and deletes files of fixed names in the temporary folder, and two loads at once, such as signoff's two fault builds of the layout, then fail.

    make          # the main job: relations, gm/ID tables, sizing, then every netlist and layout
    make test     # unit tests, the own rule checks, then `signoff run signoff/bandgap.toml`, then signoff/pending

Only a last signoff line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row of the specification that is not met and every part that is not built yet. CI runs `make build`, which draws the netlists and layouts from the committed design and prepares the extracted netlist that signoff simulates, and then `make test`. The tables and the sizing search stay out of CI.

## Steps

| Command | Reads | Writes |
|---|---|---|
| `desgap relations` | kit models | build/relations.json, doc/relations.rst |
| `desgap tables` | kit models | build/gmid/, gm/ID tables of sg13_hv_nmos and sg13_hv_pmos |
| `desgap size` | signoff/bandgap.limits.toml, build/gmid/, build/relations.json | designs/bandgap.json, build/bandgap/sizing.json |
| `desgap size --loop` | designs/bandgap.json, build/bandgap/sizing.json | designs/bandgap.json and the committed candidate in build/bandgap/sizing.json, with a new start-up and compensation |
| `desgap stb` | $SIGNOFF_NETLIST, $SIGNOFF_HEADER | pm_deg, gm_db and ugf_hz on standard output, and bode.txt in $SIGNOFF_DIR |
| `desgap netlist --out DIR` | designs/bandgap.json | DIR/bandgap.spice, one schematic a drawn cell (DIR/bg_npn.spice and the others), and DIR/bandgap.nodeset, the block's operating point at tt and 27 C |
| `desgap noise` | the block netlist | build/bandgap/noise.json, the contributor ranking at 10 kHz and 125 C |
| `desgap layout --out DIR` | designs/bandgap.json | DIR/CELL.gds for every drawn cell and for the top cell bandgap, DIR/CELL.rings.json, the rings that the guard ring check expects, and DIR/bandgap.routes.json, each route's length and the npn array's VSS return resistance |
| `make schematic-values` | the schematics, signoff's benches | doc/bandgap.schematic.csv, every row at every corner on the schematic, for the datasheet |
| `make extracted` | build/gds/bandgap.gds | build/extracted/bandgap.simulated.spice, signoff's extraction of the top cell without its shorted dummies |
| `desgap rules` | build/gds | build/rules, the own guard ring check of every cell and every MOS group, in each cell's file and again in bandgap.gds, then LU.b and the wide-line spacing rules on the top cell of every GDS file there, with a table of the results |
| `desgap datasheet` | designs/bandgap.json and the reports above, signoff's spec values | doc/bandgap.rst |

`make` writes the netlists to build/netlist and copies them to netlist/, the schematics that signoff checks. signoff fails when the committed copies differ from a fresh build, so commit netlist/ and designs/bandgap.json together. The benches include netlist/bandgap.nodeset, so that each operating point starts near the block's own at 27 C. `desgap size` solves the operating point of each candidate netlist and gives the benches that nodeset in place of the committed one.

`desgap size` takes the first unit count whose candidate meets every budget, and writes it to designs/bandgap.json. For each candidate it sizes the compensation capacitor from the loop probe, measures the start-up's release against I0 at every corner and temperature, and then measures the settling, noise, supply current and supply rejection again. When none does, it names each candidate's missed budgets, writes build/bandgap/sizing.json with no choice, leaves designs/bandgap.json as it was and exits non-zero, so `make` stops there. `desgap datasheet` then reports the committed design from the candidate of the same netlist. `desgap size --loop` runs the start-up and compensation stage alone on the committed design and renews that candidate in the report, which keeps the core and the amplifier of the last full run.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| dc | deck, benches/dc.sp | tc_ppm, idd_ua, vref at -40 C, 27 C and 125 C, vref_nom |
| ac | command, `python3 -m desgap.cli bench ac` with benches/ac.sp | psrr_db at 1 kHz |
| noise | command, `python3 -m desgap.cli bench noise` with benches/noise.sp | vn_nv at 10 kHz |
| stb | command, `python3 -m desgap.cli stb` | pm_deg, gm_db, ugf_hz |
| startup | deck, benches/startup.sp | settle_us, vref_end |

The ac and noise benches are decks that `desgap bench` runs for signoff as commands, with signoff's header and cells. Away from 27 C, `desgap bench`, the stb command and the sizing's own runs first sweep the block in temperature from the 27 C nodeset to the run's temperature, and start the run from every node of the last point of that sweep. From the 27 C nodeset alone, gmin stepping failed at -40 C at five of the eight corners once the cells were drawn, while a sweep follows the point and the first Newton iteration from its end converges. In two runs of `signoff sim signoff/bandgap.toml ac --schematic`, one from the 27 C nodeset and one carried, the cases that converged both ways gave the same psrr_db to 0.001 dB (tslow_pfast and sf at -40 C, tt at 125 C). On the flat extracted netlist the commands respell the nodeset's nets as the extraction names them (xamp.o1 becomes xamp_o1), as signoff does for the deck benches. With the schematic's spelling every net started at zero, and the noise deck at tt took 27 s in gmin stepping, against 2.1 s respelled, with the same vn_nv of 217.242 nV/rtHz (the deck of one run of signoff's noise bench on the first routed layout, run again alone in its folder with ngspice).

The stb command reads the netlist that signoff gives it, flattens the project's subcircuits, moves the gate of every PMOS on pg to a node of its own (except a device with either diffusion on pg, or on a piece pg__N of an extracted net) and runs Tian's two injections between the two nodes. It names the loop's sign at DC and fails when the loop is positive there, when pg or the gates are missing, or when a run fails. The startup bench ramps VDD from 0 V with every node at 0 V and prints 80 when vref has not settled within 1 % by the end of its 80 us run or ends outside 0.9 V to 1.4 V.

## Simulation

Every ngspice run of the project, its own and signoff's benches alike, takes its options from [spice] in signoff/bandgap.toml. They bound each solve by iteration counts (itl1, itl2, itl4, gminsteps and srcsteps), so that a solve that does not converge ends as a failed run, and they switch off ngspice's transient operating point, which otherwise returns a wrong point without an error when gmin stepping fails. Gmin stepping stays dynamic, and the number of its steps has no bound, because the fixed ladder misses the block's operating point at -40 C. desgap writes these settings into a start-up file of its own in each run root and never reads one from HOME.

A run fails, naming its run folder and the first bad line of its log, when ngspice reports an error, a singular matrix that gmin stepping does not clear, failed gmin or source stepping, a transient operating point, a failed measurement or a value that is not a finite number. Dynamic gmin stepping that completes is a normal part of a solve, and it clears the singular first iteration that some points of the resistor strings show. The thermal limiter's NaN note is not an error, because ngspice prints it once a process and then converges to the same figures.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| bg_npn | npn13G2 units of Q1 (n), Q2 (8n) and Q3 (n) on one point-symmetric grid, with the second moments of Q1 and Q3 matched to Q2's, a ring of dummy units and a ptap guard ring | Q1, Q2, Q3 (collector and base of each device), VSS |
| bg_res | identical straight rppd units for R1 and R2 in series and parallel strings on one centroid, the ratio drawn within 0.02, dummy units at the row ends and a ptap guard ring | r1a, r1b, r2a, r2b, VSS |
| bg_mirror | MA, MB, MC, MR and the tail units MT in two fingers each, interleaved over two rows about one centroid, dummies at the row ends, one NWell with an ntap ring on VDD | VDD, pg, x, y, vref, tail |
| bg_amp | the input pair as a quad over two rows (MP1 MP2 MP2 MP1 above MP2 MP1 MP1 MP2) in an NWell with an ntap ring on VDD, the loads and the second stage interleaved about one centroid with the compensation capacitor inside a ptap ring on VSS | VDD, VSS, tail, x, y, pg |
| bg_startup | the copies MK and MM interleaved with MS3 and MSB in an NWell with an ntap ring on VDD, each pull-up device MKP in a well of its own whose ring is tied to its source, and the sense devices, RS and CS inside a ptap ring on VSS | VDD, VSS, pg, VREF, tail |
| bandgap | the five cells above, placed by the floorplan and wired by the block's own router, with VSS straps over the array rings and a pad for each port | VDD, VSS, VREF |

designs/bandgap.json holds n, R1, R2/R1 and every device size, written by `desgap size`.

## MOS cells

desgap/layout/mos.py draws the three MOS cells from the cell's schematic and a placement pattern, so a layout always holds the instances, sizes and nets of its netlist. A pattern lists rows of device or instance names, and each name takes the next piece of that device. A piece is one PCell of the kit's pmosHV or nmosHV, with separate diffusions 1 um apart, so that the PCells' wells and thick oxide merge. A device splits into as many equal pieces as its fingers allow, and LVS merges the parallel pieces again. A dummy (D) copies the finger of its neighbour and has every terminal on one net, VDD in a PMOS well and VSS for NMOS, so LVS drops it.

Each row has its source and drain tracks on Metal2 below it and its gate tracks above it. Metal1 risers join each diffusion and each gate head to its track with Via1. Metal3 spines left of the groups join every net that has tracks in more than one channel, and carry the ports with their labels. Each group of rows gets a ring of its tap type, tied to its net by Via1 where that net's track crosses the ring's left side.

A device fails with its name when a finger is off the 10 nm grid or under 0.3 um, when its length is over the PCell's 10 um, or when its fingers do not split into the pieces asked for. The sizing draws fingers on the grid, the branch sources in two fingers, and the compensation capacitor as equal cap_cmim units of at most 5625 um^2, the kit's largest MIM device.

## Top cell

desgap/layout/top.py places the five cells and wires them with the block's own router. The start-up stands in a column on the left, mirrored so that its spines face a 16 um routing channel, over the resistor array. The npn array, the mirror and the amplifier stack up on the channel's right, so pg, x, y, tail and vref cross only the channel and the mirror sits between the arrays and the amplifier. The npn and resistor arrays are both flipped upside down, with the foot of R1 on the row of Q2's bus and the foot of R2 on Q3's, so e2 and e3 run straight along Metal2 from one array to the other with no via, 24.6 um each. Those wires lie in series with R1 and R2, and Magic gives the wires to an npn13G2 no resistance, so no simulated row would show their drop. Each cell moves by less than 0.6 um from its place in that plan, so that its pins lie on the router's tracks. No via stack of the VSS straps sits on a row of a Metal2 pin.

| Port | Pad |
|---|---|
| VDD | 6 um square on Metal5, top edge over the channel |
| VSS | 6 um square on Metal5, bottom edge under the npn array |
| VREF | 2 um square on Metal3, bottom edge under the channel |

VDD and VSS are 2.4 um lines on Metal4 and Metal5. They reach the Metal3 spines of the MOS cells through a column of Via3 cuts, and the ptap rings of the npn and resistor arrays through Metal4 straps over the ring sides, each tied to the ring's Metal1 by a via stack every 2 um. The npn array's return current thus leaves over 122 stacks, and the supply trees grow from their pads, so the straps nearest the VSS pad join it directly. Magic gives the wires to an npn13G2 no resistance, so no extracted netlist holds that drop. `desgap layout` instead computes the resistance from the VSS pad to both npn straps through the drawn route, its via arrays and the stacks, with the typical sheet and via resistances of the kit's Magic extraction rules (0.088 ohm a square on Metal2 to Metal5, 9 ohm a cut), and writes it to build/gds/bandgap.routes.json.

## Router

desgap/layout/router.py routes a net on a grid of 0.6 um tracks over two layers, the first horizontal and the second vertical, with a via array at every change of layer and onto each pin that lies one layer below. Signals are 0.3 um lines on Metal2 and Metal3, and Metal1 stays inside the cells. The nets go in a fixed order, VDD and VSS, pg, x and y, vref, then the rest by name. A* search joins each pin to the part of its net already routed, around the cells' metal and every earlier route.

A grid node is free for a net when a line of the net's width there keeps the kit's space from every shape of another net, with the wide-line rules of Metal2 to Metal5: 0.24 um beside a line wider than 0.39 um, and 0.6 um beside one wider than 10 um, with every parallel run taken as long enough. A shape at exactly that space is legal. The pitch may not exceed the line width plus twice the least space, so that a shape between two nodes always blocks one of them. A via array of more than three rows and three columns takes the array space of 0.29 um.

x, y and VREF carry branch currents, so each is a star from the pin where its voltage is defined: Q1's bus for x, the top of R1 for y and the top of R2 for VREF. Every other pin gets a branch of its own to that pin, kept at the net's own space from the other branches and pins, so the amplifier senses x and y at the devices and VREF leaves from R2 with no wire drop of the branch current in between. On the first routed layout, where y was a tree joined near the mirror, the extracted block had 17.9 ppm/C at tt and 45.3 ppm/C at tfast_pslow, and with the stars 11.8 ppm/C and 36.2 ppm/C (`signoff sim signoff/bandgap.toml dc`, one corner at a time).

x and y are a matched pair. Once both are routed, the shorter one gets a detour on its other layer, as long as the difference rounded to two tracks, so both run on Metal2 and Metal3 with lengths equal within one pitch. A net that can't be routed fails with the net, the pin and the shape that blocks it nearest the goal, and nothing is drawn.

## Extracted netlist

signoff simulates the netlist that `extracted` names in signoff/bandgap.toml. `make extracted` runs signoff's own Magic extraction of bandgap with "rc" parasitics and drops every subcircuit instance whose terminals all lie on one net, the drawn dummies, which LVS drops as well. Such a device carries no current, but a shorted npn13G2 with the kit's self-heating drives ngspice into gmin stepping. The dc deck at tt took 69 s with the 108 shorted devices and 19 s without them, and gave the same tc_ppm of 17.9455 both ways (the deck of signoff's dc run at tt on the first routed layout, run again alone in its folder with ngspice). signoff still checks that this netlist matches the schematic and holds at least half of its own extraction's capacitance.

## Own rule checks

`desgap rules` measures two of the kit's rules again with the project's own KLayout scripts, desgap/rules/latchup.py and desgap/rules/wide_spacing.py, on every GDS file in build/gds, the block included. Each file is checked on its top cell of the file's name, or on its only top cell. Each writes one report a cell to build/rules (CELL.lu_b.json and CELL.wide_spacing.json), and the command prints one line a rule and cell with the number of shapes checked, the number of violations and the worst figure with its place in the cell's own coordinates, then one line a violation. `make test` runs the command, and it exits 1 on a violation and 2 when a check can't run.

| Rule | Layer | Measured | Limit |
|---|---|---|---|
| LU.b | N+ active outside NWell | distance from every point of each N+ area to the nearest substrate tie | 20 um at most |
| M1.e | Metal1 | space beside a line wider than 0.3 um over a parallel run longer than 1 um | 0.22 um at least |
| M1.f, M2.f to M5.f | Metal1 to Metal5 | space beside a line wider than 10 um over a run longer than 10 um | 0.6 um at least |
| M2.e to M5.e | Metal2 to Metal5 | space beside a line wider than 0.39 um over a run longer than 1 um | 0.24 um at least |
| TM2.bR | TopMetal2 | space beside a line wider than 5 um over a run longer than 50 um | 5 um at least |

The layers come by name from the kit's layer properties file, sg13g2.lyp, and the areas are derived as the kit's deck derives them. N+ active is Activ outside pSD and nSD.block, and a substrate tie is Activ inside pSD. Both exclude NWell and PWell.block. The farthest point of an N+ area from the ties need not be a corner; between two ties it lies half-way along an edge. latchup.py therefore halves each convex piece of the area until the bounds on its farthest point agree within 0.5 nm, with distances in database units, so a corner exactly 20 um from a tie passes and one at 20.01 um fails. The reported place is that farthest point.

A line is wide where the line, shrunk by half the rule's width from each side, keeps any area, so a line of exactly 0.39 um is not wide and one of 0.395 um is. wide_spacing.py measures the Euclidean space from each wide part to all metal of the layer over facing edges whose projections overlap by more than the rule's run, without shielding: two wide lines too close are each the wide line beside the other. A report also gives the closest pair within 1 um past the limit, so a clean cell shows its margin.

A layer missing from the layer map, a file that is not a readable GDS, a file with several top cells and none of its name, an empty cell and a report that can't be written each fail the check. An area whose bounds still lie on both sides of 20 um after 20000 halvings fails as undecided. tests/cases/rules/cases.json holds the test layouts, each at a limit and one 5 nm grid step past it along x and along y, and is written by tests/cases/rules/make_cases.py beside it.

