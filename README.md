# ermine-cells

ermine-cells is a library of Magic Tcl layout generators for the IHP SG13G2 process. The generators draw the matched pairs, switching quads, guard rings and passive arrays of a receiver block, and each one writes the SPICE netlist of what it draws, so every instance can be held to its netlist in LVS. The first product built from them is a 2.4 GHz double-balanced Gilbert down-converter (cell `mixer_tuned`), which is not laid out yet.

## Building

Two commands are used on a fresh machine:

```
make          # builds every layout and netlist from source, then runs the sign-off
make test     # runs the unit tests, then the same sign-off run
```

`.ci/run` installs what these need (Debian packages and PyPI packages), calls `make test`, prints the open rows of `signoff/pending`, and ends with the unit test totals. It passes with an empty `HOME`.

Every rule of the Makefile sets `PDK=ihp-sg13g2`, because the machines set it to another kit. Each layout is built by its own Magic run in `build/run/CELL/`, so `make -j` is safe.

| output | made by |
|---|---|
| build/gds/CELL.gds | `scripts/build_case.tcl` in Magic, from `tests/cases/CELL.tcl` |
| build/spice/CELL.spice | the netlist proc of the same generator, in the same run |
| build/cases/CELL.dict | the dict that the generator returned (bounding box and terminals), read by the unit tests |
| build/signoff/mixer/ | `signoff run signoff/mixer.toml`: report.json and every tool's log |

## Tools

| tool | version on the build machine | used for |
|---|---|---|
| Magic | 8.3.629 | layout generators, read-back in the unit tests |
| KLayout | 0.30.8 | the kit's DRC and LVS decks, through signoff |
| ngspice | 45 | simulation, through signoff (no bench yet) |
| xschem | 3.4.7 | schematics and testbenches (none yet) |
| signoff | 1.6c | the project's sign-off |
| Tcl and tcltest | 8.6.16 | unit tests, run inside Magic |
| Python with numpy, scipy, pytest | 3.11 | measurement code to come; installed by `.ci/run` |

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

Every generator is one proc in its own file under `lib/`, loaded into the namespace `ermine` by `lib/ermine.tcl`. A generator draws into Magic's edit cell on the 5 nm grid and returns a dict with the bounding box (`bbox`, in um) and each terminal as `layer x0 y0 x1 y1` in um. Port labels are placed on metal drawn in the cell itself.

### ermine::pair

Two matched devices in common-centroid order. Two-finger units (source, drain, source) are placed A B B A along the row, dummy fingers at both ends have gate, source and drain on S, and a row of substrate contacts under the buses ties the bulk, so the cell meets LU.b on its own. Drains and the source run on Metal2 buses below the row and the gates on Metal2 buses above it.

| parameter | default | meaning |
|---|---|---|
| type | sg13_lv_nmos | kit device; sg13_lv_pmos is refused until the pair gets an n-well tie |
| w | none | finger width in um, at least 0.3 and on the 10 nm grid |
| l | 0.13 | gate length in um, at least 0.13 and on the 10 nm grid |
| fingers | none | fingers per device, a multiple of 4 |
| dummies | 2 | dummy fingers at each end |
| wiring | straight | `straight`; `cross` is refused until it is drawn |
| bus | 0.3 | width of the Metal2 buses in um |

| port | description |
|---|---|
| D1, D2 | drains of devices A and B |
| G1, G2 | gates of devices A and B |
| S | common source, also the dummies |
| B | bulk, the substrate contact row (Metal1) |

`ermine::pair_netlist NAME PARAMS` writes `.subckt NAME D1 D2 G1 G2 S B` with one kit device per finger. The dummies are left out, since LVS drops shorted dummies.

### ermine::ring_sub

A closed p+ substrate ring (pSD diffusion, contact rows and Metal1 on all four sides) around a box.

| parameter | default | meaning |
|---|---|---|
| around | none | box to surround, `x0 y0 x1 y1` in um |
| gap | 0.5 | space from the box to the inside of the ring in um, at least 0.3 |
| width | 0.5 | ring width in um, wide enough for the contact rows |
| rows | 1 | contact rows across the width |

The ring has one port, B, on Metal1 at its lower left corner. A ring is a wire, so `ermine::ring_sub_netlist` writes a subcircuit that only passes the inner cell's ports through, with the ring on the inner cell's B.

## Test cases

Each file in `tests/cases/` sets `cell`, `generator`, `params` and, for a ring, `inner` (the case it surrounds). It is read in a safe interpreter, and a missing file, a file that does not parse or one that sets anything else stops the build. Files under `tests/cases/bad/` are the refused cases of the unit tests and are not built.

| cell | generator | parameters | area (um2) |
|---|---|---|---|
| pair_min | pair | w 0.3, l 0.13, 4 fingers per device, 1 dummy per end | 22.987 |
| pair_n77_l013 | pair | w 2.4, l 0.13, 32 fingers per device (76.8 um), 2 dummies | 221.1 |
| pair_n8_l050 | pair | w 1.0, l 0.5, 8 fingers per device, 2 dummies | 88.184 |
| ring_pair_min | ring_sub | pair_min inside, gap 0.5, width 0.5, 1 row | 46.55 |
| ring_pair_n77_l013 | ring_sub | pair_n77_l013 inside, gap 0.6, width 0.84, 2 rows | 349.62 |

The transconductor case uses 2.4 um fingers, the unit finger that the mirror will share. The areas are signoff's `CELL.area_um2` figures from `bash .ci/run` on a clean clone at commit 61e7dbd, where every cell passed drc, lvs and pex.

## Unit tests

`make unit` runs `tests/tcl/*.test` with tcltest inside Magic. The tests read the built GDS back: the finger order and the dummies from a flat extraction of each pair, the centroids of both devices, every port label on metal drawn in the top cell, and the coverage of each side of each ring by diffusion, contacts and Metal1 from the flattened tiles. They also check the generators' refusal of every bad parameter and the build's refusal of bad case files. The bounding box and terminal grid test reads the dict that the generator returned, not the layout.

## Known limits

- The generators cover the pair and the substrate ring only. Every other block, bench, check and view stands as a row in `signoff/pending`.
- `ermine::pair` refuses fingers under 0.3 um, where the kit's generator draws a dogbone diffusion that a shared row cannot use.
- Magic's `port` command fails without a message when it is called from inside a namespace, so `ermine::pin` runs it at the global level.
