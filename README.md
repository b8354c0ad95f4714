# ermine-cells

ermine-cells is a library of Magic Tcl layout generators for the IHP SG13G2 process. The generators draw the matched pairs, switching quads, guard rings, passive arrays and spirals of a receiver block, and each one writes the SPICE netlist of what it draws, so every instance can be held to its netlist in LVS. The first product built from them is a 2.4 GHz double-balanced Gilbert down-converter (cell `mixer_tuned`), which is not laid out yet.

## Building

Two commands are used on a fresh machine:

```
make          # builds every layout and netlist from source, runs the own checks and the sizing, then the sign-off
make test     # runs the unit tests and the own checks, then the same sign-off run
```

`.ci/run` installs what these need (Debian packages and PyPI packages), calls `make test`, prints the open rows of `signoff/pending`, and ends with the totals of the tcltest and pytest tests. It passes with an empty `HOME`.

Every rule of the Makefile sets `PDK=ihp-sg13g2`, because the machines set it to another kit. Each layout is built by its own Magic run in `build/run/CELL/`, so `make -j` is safe.

| output | made by |
|---|---|
| build/gds/CELL.gds | `scripts/build_case.tcl` in Magic, from `tests/cases/CELL.tcl` |
| build/spice/CELL.spice | the netlist proc of the same generator, in the same run |
| build/cases/CELL.dict | the dict that the generator returned (bounding box and terminals), read by the unit tests |
| build/cases/CELL.currents | the DC current of every port, from the case, read by the current-density check |
| build/cases/CELL.segments | the centreline pieces and TopVia2 groups of a spiral case, read by the spiral model's checks |
| build/extracted/CELL.spice | `scripts/extract_spiral.tcl` in Magic (`make extracted`), the own extracted netlist of a cell that holds spirals |
| build/signoff/mixer/ | `signoff run signoff/mixer.toml`: report.json and every tool's log |

## Tools

| tool | version on the build machine | used for |
|---|---|---|
| Magic | 8.3.629 | layout generators, read-back in the unit tests |
| KLayout | 0.30.8 | the kit's DRC and LVS decks, through signoff |
| ngspice | 45 | value checks of the arrays in the unit tests, and simulation through signoff (no bench yet) |
| xschem | 3.4.7 | schematics and testbenches (none yet) |
| signoff | 1.6c | the project's sign-off |
| Tcl and tcltest | 8.6.16 | unit tests, run inside Magic, and the sizing (tclsh) |
| Python with klayout, numpy, scipy, pytest | 3.11 | the ring and symmetry check, the current-density check and their tests (`$PYTHON_EXE`, or python3 when it is unset); pytest, numpy and scipy installed by `.ci/run` |

Magic, KLayout, ngspice and xschem are all served on the build machine, so none is replaced by another package. The process kit is read from `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` by default).

## Sign-off

`signoff` is a tool that the project needs, installed on the machine, and `signoff run signoff/mixer.toml` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is covered by a row of `signoff/pending`, and those rows are still open. `make` and `make test` fail on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

`signoff/mixer.limits.toml` and `signoff/ifbuf.limits.toml` are exact copies of the locked specification. After the lock changes, refresh them from the project's root with

```
rsync -rl --exclude pending ../shared/lock/ .
signoff lock
```

and commit the result. `signoff/pending` starts from the locked pending list. Rows are dropped once their part is built and met, and rows under which nothing fails are dropped as well, because signoff refuses them.

## Generators

Every generator is one proc in its own file under `lib/`, loaded into the namespace `ermine` by `lib/ermine.tcl`. The parameters, ports and drawing of each one are in [doc/generators.rst](doc/generators.rst). The pair, the mirror, the quad and the resistor array size every bus and via stack from the DC currents that the case states, by the kit's current-density limits in `lib/current_limits.txt`, and bring each bus that carries current out at both ends.

| generator | file | draws |
|---|---|---|
| ermine::pair | lib/pair.tcl | two matched nMOS or pMOS devices, A B B A with dummies, wired straight or cross-coupled, in one row or folded into rows |
| ermine::mirror | lib/mirror.tcl | interdigitated 1:N current mirror with dummies, common-centroid, in one row or folded into rows |
| ermine::quad | lib/quad.tcl | cross-coupled switching quad, LO nets mirror images of each other |
| ermine::ring_sub | lib/ring_sub.tcl | closed p+ substrate ring around a box |
| ermine::ring_nwell | lib/ring_nwell.tcl | closed n+ ring in an n-well that covers the ring and its hole |
| ermine::res_array | lib/res_array.tcl | rppd units in series or in parallel with dummies at both ends, a tap on request |
| ermine::cap_array | lib/cap_array.tcl | cap_cmim units in parallel in one row |
| ermine::spiral | lib/spiral.tcl | symmetric square spiral on TopMetal2 with TopMetal1 crossunders, read by the kit's deck as inductor2 |
| ermine::tank | lib/tank.tcl | two mirrored spirals from A and B to X, the DC block from X to VSS and C_AB between A and B |

## Test cases

Each file in `tests/cases/` sets `cell`, `generator`, `params`, for a ring `inner` (the case it surrounds), and `currents`, the DC current of each port that carries one, in amperes. A ring states no currents, since it takes those of its inner case. It is read in a safe interpreter, and a missing file, a file that does not parse or one that sets anything else stops the build. The interpreter holds the values of `sizing/mixer.param` in the dict `sized`, so a case can take its sizes from the sizing. A missing parameter file, or a line in it that is neither a comment, a blank line nor `.param name=number`, stops the build as well. Files under `tests/cases/bad/` are the refused cases of the unit tests and are not built.

| cell | generator | parameters | DC currents | area (um2) |
|---|---|---|---|---|
| pair_min | pair | w 0.3, l 0.13, 4 fingers per device, 1 dummy per end | D1, D2 25 uA, S 50 uA | 28.064 |
| pair_n77_l013 | pair | w 1.2, l 0.13, 64 fingers per device (76.8 um), 2 dummies, 4 rows | D1, D2 1.6 mA, S 3.2 mA | 733 |
| pair_n8_l050 | pair | w 1.0, l 0.5, 8 fingers per device, 2 dummies | D1, D2 0.1 mA, S 0.2 mA | 104.89 |
| ring_pair_min | ring_sub | pair_min inside, gap 0.5, width 0.5, 1 row | as pair_min | 53.488 |
| ring_pair_n77_l013 | ring_sub | pair_n77_l013 inside, gap 0.6, width 0.84, 2 rows | as pair_n77_l013 | 897.74 |
| quad_min | quad | w 0.3, l 0.13, 2 fingers per switch, 1 dummy per end | A, B, IFP, IFN 50 uA | 37.368 |
| quad_n20_l013 | quad | w 2.0, l 0.13, 10 fingers per switch (20 um), 2 dummies | A, B, IFP, IFN 0.5 mA | 162.68 |
| ring_quad_n20_l013 | ring_sub | quad_n20_l013 inside, gap 0.6, width 0.84, 2 rows | as quad_n20_l013 | 245.04 |
| pmos_pair_n8 | pair | sg13_lv_pmos, cross, w 2.0, l 0.13, 4 fingers per device (8 um), 2 dummies | D1, D2 0.2 mA, S 0.4 mA | 68.629 |
| pmos_pair_n20 | pair | sg13_lv_pmos, cross, w 2.5, l 0.13, 8 fingers per device (20 um), 2 dummies | D1, D2 0.5 mA, S 1 mA | 105.05 |
| ring_pmos_pair_n8 | ring_nwell | pmos_pair_n8 inside, gap 0.5, width 0.5, 1 row | as pmos_pair_n8 | 117.46 |
| ring_pmos_pair_n20 | ring_nwell | pmos_pair_n20 inside, gap 0.6, width 0.84, 2 rows | as pmos_pair_n20 | 189.26 |
| quad_n36_l013 | quad | w 2.0, l 0.13, 18 fingers per switch (36 um, the first sizing's switch), 2 dummies | A, B, IFP, IFN 0.9 mA | 261 |
| pmos_pair_n22_l020 | pair | sg13_lv_pmos, cross, w 0.8, l 0.2, 28 fingers per device (22.4 um, the first sizing's pair), 2 dummies | D1, D2 0.72 mA, S 1.44 mA | 235.58 |
| ring_pmos_pair_n22_l020 | ring_nwell | pmos_pair_n22_l020 inside, gap 0.6, width 0.84, 2 rows | as pmos_pair_n22_l020 | 396.64 |
| quad_mixer | quad | from sizing/mixer.param, w 2.0, l 0.13, 56 fingers per switch (112 um), 2 dummies | A, B node_current, IFP, IFN if_current (1.303 mA) | 734.1 |
| ring_quad_mixer | ring_sub | quad_mixer inside, gap 0.6, width 0.84, 2 rows | as quad_mixer | 953.3 |
| pmos_pair_mixer | pair | from sizing/mixer.param, sg13_lv_pmos, cross, w 0.95, l 0.2, 28 fingers per device (26.6 um), 2 dummies | D1, D2 p_current (0.7012 mA), S twice that | 240.92 |
| ring_pmos_pair_mixer | ring_nwell | pmos_pair_mixer inside, gap 0.6, width 0.84, 2 rows | as pmos_pair_mixer | 402.47 |
| pair_mixer | pair | from sizing/mixer.param, w 2.4, l 0.13, 112 fingers per device (268.8 um), 2 dummies, 4 rows | D1, D2 tc_current (1.629 mA), S twice that | 1242.7 |
| ring_pair_mixer | ring_sub | pair_mixer inside, gap 0.6, width 0.84, 2 rows | as pair_mixer | 1456.9 |
| mirror_1to1 | mirror | w 1.2, l 0.13, ratio 1, 2 reference units, 2 dummies | REF, OUT 50 uA, S 100 uA | 43.315 |
| mirror_1to8 | mirror | w 1.2, l 0.13, ratio 8, 1 reference unit, 2 dummies | REF 50 uA, OUT 400 uA, S 450 uA | 72.079 |
| mirror_1to32 | mirror | w 1.2, l 0.13, ratio 32, 1 reference unit (64 output fingers, 76.8 um), 2 dummies, 3 rows | REF 50 uA, OUT 1.6 mA, S 1.65 mA | 379.62 |
| mirror_1to8_gate | mirror | as mirror_1to8 with 2 reference units and the gate as a port | as mirror_1to8 | 113.97 |
| res_if_load | res_array | rppd w 2.0, l 12.1, 4 units in parallel (399.65 ohm), 1 dummy per end | A, B if_current (1.303 mA) | 219.95 |
| res_lo_bias | res_array | rppd w 1.0, l 5.0, 12 units in series (16.255 kohm), tap after 4 units from A, 1 dummy per end | A, B 73.8 uA | 151.53 |
| res_min | res_array | rppd w 0.5, l 0.5, 2 units in series (787.81 ohm), 1 dummy per end | A, B 0.1 mA | 12.075 |
| cap_dc_block | cap_array | cap_cmim 25.8 by 25.8 um, 5 units (5.013 pF) | none | 4108.3 |
| cap_if_load | cap_array | cap_cmim 25.8 by 25.8 um, 4 units (4.010 pF) | none | 3283 |
| cap_unit | cap_array | cap_cmim 12 by 8 um, 1 unit (145.6 fF) | none | 159.72 |
| cap_min | cap_array | cap_cmim 2 by 2 um, 2 units (12.64 fF) | none | 42.7 |
| spiral_tank | spiral | w 8, s 2.1, d 123, 6 turns, 240 um across (10.19 nH) | none | 92859 |
| spiral_half | spiral | as spiral_tank with 3 turns, 179.4 um across (2.65 nH) | none | 59594 |
| spiral_small | spiral | w 6, s 2.1, d 94, 3 turns, 138.4 um across (2.02 nH) | none | 40857 |
| tank | tank | two spiral_tank spirals 70 um apart, DC block as cap_dc_block (5.013 pF), C_AB of one 10.6 by 10.6 um unit (170.2 fF) | none | 237660 |
| spiral_mixer | spiral | from sizing/mixer.param, w 8, s 2.1, d 84.7, 4 turns, 161.3 um across (3.12 nH) | none | 51083 |
| tank_mixer | tank | from sizing/mixer.param, two spiral_mixer spirals, DC block 5 units of 25.8 um, C_AB one unit of 16.86 um, gap 70, clearance 30 | none | 143550 |

The transconductor case and the mirrors share one 1.2 um finger, so that 50 uA into one reference unit of two fingers sets 1.6 mA in 64 transconductor fingers. The areas are signoff's `CELL.area_um2` figures from `bash .ci/run` with an empty `HOME` on a clean clone at commit 302e2d6, and those of the nine cases that read `sizing/mixer.param` from the same run at commit eeffcdb, after the bias repair resized them; in both runs all 38 cells passed drc, lvs and pex and the run ended `SIGNOFF OPEN` on the spec rows of `signoff/pending`. The currents are those that each case states, and a ring takes those of its inner case.

quad_mixer, ring_quad_mixer, pmos_pair_mixer, ring_pmos_pair_mixer, pair_mixer, ring_pair_mixer, spiral_mixer, tank_mixer and res_if_load read their sizes or currents from `sizing/mixer.param`, so they follow the sizing, and the table gives the values of the committed file. The pair generator takes a multiple of 4 fingers per row (A B B A units of two fingers), so the sizing keeps the pair's finger count to one. The transconductor case pair_n77_l013 and the mirrors draw the first sizing's 1.2 um finger, and pair_mixer draws the current sizing's transconductors (112 fingers of 2.4 um, in 4 rows). The design-size transconductor cases and mirror_1to32 are folded into rows, so that no side of the cell is more than 4 times the other (doc/generators.rst).

The inductances in parentheses are the modified-Wheeler values of the drawn squares, which pick the geometry. The tank spiral is the first sizing of the mixer's tank, and spiral_half is the geometry of the half_spiral fault. signoff holds every spiral cell and the tank to the kit's KLayout deck in LVS and to the own extracted netlist in pex (doc/generators.rst). The spiral's model is the project's analytical subcircuit in `models/inductor2.spice` ([doc/inductor_model.rst](doc/inductor_model.rst)), which signoff reads through `[spice] include`.

The IF load of each side is res_if_load with cap_if_load across it, which puts the IF pole at 99 MHz. The LO bias divider res_lo_bias runs from VDD at A to VSS at B, so its tap sits at two thirds of VDD, 0.8 V from 1.2 V, and it draws 74 uA. The values in parentheses are the nominal values at the typical corner (doc/generators.rst).

## Sizing

`make sizing` sizes the mixer core from the kit's operating points, from transients of the core with the LO running and from small-signal runs, at tt, ss, ff and the crossings ss_bcs, ss_wcs, ss_cold, ff_hot and ff_wcs, with the pins terminated as in the cell. It writes `sizing/mixer.param` for the schematics and the layout cases and the figure table of [doc/sizing.rst](doc/sizing.rst), and stops when a design limit is missed: the bleed and the pMOS to quad gm at the LO crossing, the transconductor current and the core current at the ff corners on the mean over the LO cycle, M1's least Vds - Vdsat over the cycle at the ss corners, also with IBIAS from a pMOS mirror and with two RF tones of -20 dBm each, the transconductor current with that mirror, the saturation of every bias device, the IBIAS pin 0.2 V under VDD, the start-up's current at the biased point, one operating point from three starts and from supply ramps of 1 us and 100 ns, the differential conductance that bounds the pMOS pair against latching, and the tank's phase zero. Both outputs are generated and committed. `make sizing-check`, part of `make test`, runs it again into `build/` and fails if the parameter file differs. `make sizing` at commit d96b77d took 168 s on 8 cores.

## Own checks

`checks/layout_check.py` (KLayout Python, `make check`) reads the built GDS of every cell in `checks/layout.toml` and checks what R-C extraction can't see.

| check | passes when |
|---|---|
| ring closure | each p+ tie ring (substrate) and n+ tie ring (n-well) expected in the cell, eroded by half the minimum width of its layer, is one diffusion polygon with one hole, its Metal1 eroded the same way is one loop with one hole, every contact row along its own centre line, corners included, has no stretch without a cut longer than 0.36 um, every gate of the cell lies inside a ring, and no ring is empty |
| symmetry | every drawn layer from Activ to Metal5, mirrored about the vertical centre line of the drawn layers, equals itself to the database unit, after the shapes that the cell's entry lists by their exact boxes with a reason are left out |
| nets | each pair of nets that the cell's entry names, traced from their labels through Metal1 to Metal5 and their vias, holds the same area on every metal and the same number of cuts on every via layer |

It prints what it read and the worst mismatch of each cell with its place, from the layers that fail, and every layer whose worst mismatch has the same area. It exits 1 on a finding and 2 when a check can't run (a missing or unreadable GDS, a missing cell, layer or net label, a configuration that is not UTF-8 or not valid, a listed box that is not finite or off the database grid). A 5 nm slot across a ring's diffusion or Metal1, a ring cut open at a corner, one missing contact, a missing contact row on one side, a finger moved by 5 nm and a mismatch of one database unit squared are found. The quads list the four Via2 stacks of their IF crossover, which land the straps on the drain buses and have no mirror image (doc/generators.rst), and hold IFP and IFN to each other. The fault `ring_gap` in `signoff/mixer.toml` removes one side of every ring from the ring generator, and `signoff run` shows the check finding it. The tests also modify copies of the built GDS files: rings cut at one or both lower corners, a whole outer contact row or the corner cuts removed, an LO Via2, an LO Via1 or a gate of a quad moved by 5 nm, and the Via3 stack of one joint of the IF crossover removed. One case is a listed miss (`miss:layout_check:ring_row_count` in `signoff/pending`), kept as a strict expected failure: a two-row ring stripped of its outer row on all four sides passes as a closed one-row ring.

`checks/current_density.py` (KLayout Python, `make check`) holds every built case to the kit's current-density limits, given once in `lib/current_limits.txt` with their source (doc/generators.rst). It reads the cell's GDS and `build/cases/CELL.currents`, which the build writes from the case's stated currents with every other port at 0 A. For each net that carries current it builds a resistor grid of the net's metals and cuts, traced from its labels (sheet and cut resistances from the kit's technology LEF, which only divide the current between parallel paths), feeds the net's current into Metal1 under its source and drain contacts, in equal parts per contact column (under its contacts on poly for a resistor head), holds every label of the net at 0 V and solves. Every cross-section of every line is then held to the limit for its width, every via stack (the cuts that join one overlap of two metals) to the limit per cut times its cuts, and every contact column to 0.3 mA per cut. A branch that carries current on a single cut fails at any current. Findings are printed worst first over the whole cell, with the place, the current and the limit.

| exit | when |
|---|---|
| 0 | every cell passes |
| 1 | a line, stack or column is over its limit, or a branch hangs on one cut |
| 2 | a check can't run: a missing or garbled GDS, currents file or limit table, a labelled port without a stated current, a current that does not parse, a net with current and no contact, a contact not under Metal1, metal joined to no label, or a current that does not leave at the labels |

The labels are the exits of the current. A case thus holds the wiring of the cell up to its pins, and the block's own wiring is held when the block is assembled. The tests draw small fixtures: a bus one database unit under its width limit fails and one at it passes, a Via2 stack one cut short fails, two buses over their limits by unequal amounts are reported worse first in both drawing orders, and the current of two parallel strips of 1 and 2 um splits within 1 percent of the hand values of 1 and 2 mA.

## Unit tests

`make unit` runs `tests/tcl/*.test` with tcltest inside Magic, and `make pytest` runs `tests/python` on the own checks, drawing its own small GDS fixtures. The tests read the built GDS back: the finger order and the dummies of every row and the bulk from a flat extraction of each pair, mirror and quad, the centroid of each device of a folded cell within one finger pitch of the centre of its bounding box in both axes and its sides within 4 to 1, the unit order, dummies, sizes and string of each resistor array and the units of each MIM array from the same extraction, the centroids of both pair devices, the cross-coupled gates, the mirror image of every quad finger on the other LO net, every port label on metal drawn in the top cell, and the coverage of each side of each ring by diffusion, contacts and Metal1 (and of a well ring by n-well) from the flattened tiles. The ratio of mirror_1to8 and mirror_1to32 is simulated in ngspice at tt from their netlists, 50 uA into REF with OUT held at the voltage of REF, and must lie within 2 percent of 8 and 32. The sizing's expressions are held to hand values and its phase zero to an ngspice AC run of the same network, and every design limit is tried just past its bound. Its settle measure is held to an RC step of 100 ns, a ringing response and a record that ends early, its one-state check to two operating points 1.1 mV apart in both orders, the bias without its start devices must stall after a supply ramp and the bias without its pin decoupling must ring after one, and the start-up's current at tt lies within 25 percent of the square law of its hold device. Its cycle means at tt are held within 2 percent to a hand-written deck of the same core (`tests/cases/core_cycle.spice`) that ngspice runs directly, its terminated node capacitance within 10 percent to a hand estimate from the devices' capacitances, and its latch bound to a forced A - B DC sweep at ff (one solution at the bound, three where the conductance turns negative). They also check the generators' refusal of every bad parameter and the build's refusal of bad case files, a ring case that states currents among them. The width and cut count rules of `lib/current.tcl` are tried at and just past each limit, the quad_mixer source bus and IF stacks and the res_if_load bands are read back at their sized width and cut count, and the current-density check is run on a built cell whose currents file lacks a port (exit 2). Each array case's netlist is run in ngspice at the typical corner, one thread, in its own folder under `build/run/ngspice/`, and its resistance (operating point) or capacitance (AC at 1 MHz) must lie within 2 percent of the nominal value. A missing model, an ngspice error or a figure that the run does not print fails such a test, and four tests hold the check to that. The bounding box and terminal grid test reads the dict that the generator returned, not the layout.

Each spiral is measured in its built GDS as the kit's LVS deck measures an inductor2, by `checks/spiral_measure.py` in KLayout Python. The TopMetal2 pieces inside the IND marker must number nr_r, the minimum TopMetal2 width and space must equal w and s, and d derived from the outer extent must lie within 5 percent. The segments file must parse, run end to end from LA to LB, hold as many TopVia2 cuts as the GDS, and have a total length within 2 percent of the centreline length that the test works out from the parameters. The own extracted netlist must hold the device line with `cplate=0` and the plate capacitance on both terminals. `tests/python/test_extracted_plate.py` holds that capacitance on each side to the model's within 10 percent, the model's area part to Magic's figure on the netlist's comment line within 10 percent, and the figure of spiral_tank to a hand calculation within 2 percent. `tests/python/test_mixer_sizes.py` holds tank_mixer and spiral_mixer to `sizing/mixer.param`, in both netlists and as drawn, and a changed or garbled parameter file must fail it. For the tank the tests also read both spirals, their distance apart, the distance from either spiral to the nearest MIM plate and the nets of every device in the own extraction. `tests/python/test_spiral_measure.py` holds the measuring script to small drawn fixtures.

## Known limits

- The kit's current-density limits are stated for 11 years at 105 C (SG13G2 Process Specification, section 2.15), and the specification gives no figure for 125 C. The generators and the check use the 105 C figures.
- The current-density check takes the labels of a net as its exits, so a case holds its own wiring up to its pins. How a block's wiring draws the current from the pins is checked when the block is assembled.
- pmos_pair_mixer stays one row, 6.2 times as long as it is high. Its 28 fingers per device make 7 groups of A B B A, which fold evenly only into 7 rows.
- A rppd head narrower than 0.64 um holds a single contact (Rppd.c), so res_min lands each head on one contact at 0.1 mA, under its limit of 0.3 mA. Its Via1 stacks get a second cut of the array's own.
- The generators cover the pair, the mirror, the quad, the two rings, the two passive arrays, the spiral and the tank. Every other block, bench, check and view stands as a row in `signoff/pending`.
- `ermine::pair` and `ermine::quad` refuse fingers under 0.3 um, where the kit's generator draws a dogbone diffusion that a shared row cannot use.
- A contact row whose length leaves room for fewer than two cuts is refused by the ring generators.
- Magic's `port` command fails without a message when it is called from inside a namespace, so `ermine::pin` runs it at the global level.
- Magic writes rppd without EXTBlock (111/0). `ermine::res_array` asks for it through the cell property `MASKHINTS_EXTBLOCK`, and the unit tests read the kit's resistor cells flat, because Magic's GDS reader finds an rppd only under EXTBlock, which the array draws in its own top cell.
- The resistor array draws straight rppd units only, and the MIM array one row of units.
- Magic writes no layer for the IND pins (27/2), their names (27/25) or the device text (63/0) that the kit's deck needs. `ermine::spiral` writes them into a GDS cell of its own and reads it back with `gds readonly true`, so Magic copies it unchanged.
- The spiral's crossings are Manhattan, with a jog of one pitch on the axis. Its leads both leave the bottom of the outer turn, s apart.
- The own extraction of a spiral cell leaves the capacitance between turns out of the wiring, and the spirals' wires get no resistance.
- Density rules run only on cells with `density = true`, which no spiral case sets. An inductor's TopMetal1 and TopMetal2 density is left to the mixer tile.
