Design review
=============

Each row gives a failing case found before design work, its severity, the fix, and the test or run that covers it. Findings 14 and 15 came from a second reading of the design, findings 16 to 20 from the review of the changed tank, findings 21 to 25 from the review of the built sizing with transients of the core, finding 36 from the review of the bench plan, and findings 41 to 44 from the review of the sizing over the LO cycle at the corners and crossings, with a real source on the IBIAS pin, supply ramps and two RF tones. Findings 26, 27, 29 to 32 and 35 came from the review of the built layouts and the spiral extraction, which probed the own checks with modified copies of the built GDS files. Finding 28 came from the same review, and findings 33 and 34 from it are not in this table yet. No finding is covered in full yet, because most tests named below belong to a block or bench that is not built. Findings 2 and 3 set the width and finger of the design-size pair case (pair_n77_l013), and the mirror cases share its finger. The tests of finding 2 come with the sizing code, and finding 3 is covered so far only at tt and only for the mirror's ratio. Findings 5 and 6 concern the cross-coupled pMOS pair and the quad, which are now drawn, but not yet the benches that cover them. The sizing code (``make sizing``, doc/sizing.rst) covers the parts of findings 2 to 6, 12 and 16 to 20 that an operating point and a small-signal run can show. The pair, mirror, quad and ring cells are held to DRC, LVS and extraction by ``signoff run signoff/mixer.toml``, to their read-back tests by ``make unit`` and to ring closure and symmetry by ``make check``. The spiral cases and the tank are held to the same run and to the deck's own measures of each spiral in ``make unit``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A spiral from each of A and B to VSS tuned to 2fo shunts the differential RF at 2.4 GHz, and the tuned variant reads 4.0 to 6.5 dB against 9.7 to 10.0 dB without the spiral.
     - blocking
     - Two equal two-terminal spirals, one from A and one from B to a node X, a cap_cmim DC block from X to VSS, and a cap_cmim C_AB between A and B (finding 17, which replaced the centre-tapped spiral first chosen here). In differential mode X is a virtual ground and C_AB resonates the spirals at the LO frequency, so the RF sees only the spirals' loss. The node divider is part of the sizing code.
     - The cell tank draws this tank, and ``tests/python/test_tank_ac.py`` holds its differential resonance (2.43 GHz without the node's devices, ``make pytest`` at 66eb30a) and its common-mode phase zero to hand values of the same elements within 2 percent. The gain itself is covered when the gain bench runs on mixer_inject and mixer_tuned at tt, ss and ss with bcs passives.
   * - 2
     - W 40 um at 1.6 mA gives gm/Id of 8.1, 11.0 mS at ss and 125 C, and about 10 dB before losses.
     - serious
     - Transconductors sized from kit operating points at ss MOS with bcs passives. The first sizing took 76.8 um per device (case pair_n77_l013, 64 fingers of 1.2 um), and the sizing over the LO cycle (findings 21 to 25) took 201.6 um, 84 fingers of 2.4 um.
     - ``make sizing`` (doc/sizing.rst, commit 2e8a060) reads gm of the 201.6 um transconductor from the operating point at every corner: 18.4 mS at ss, 20.5 mS at tt, and a gain estimate of 10.87 dB at ss_bcs with the share of RF current averaged over the LO cycle. The test sizing-interpolation holds an interpolated gm to a direct operating point within 5 percent. The gain on the schematic is covered when the gain bench is built.
   * - 3
     - Mirror fingers of 1.25 um against transconductor fingers of 5 um and a different Vds give 1.28 to 1.91 mA for a 1.6 mA target, and 4.05 mA of core current at ff.
     - serious
     - Transconductors drawn from the mirror's unit finger (1.2 um in pair_n77_l013 and the mirror cases), and the reference drain held near node A by a replica.
     - The mirror is drawn by ``ermine::mirror`` in the same 1.2 um fingers as the design-size transconductor case pair_n77_l013 (64 fingers, 76.8 um). In mirror_1to32, 50 uA into the reference unit gives 1.600 mA out of 64 fingers in ngspice at tt with the output held at the reference's voltage (``make unit`` at 603955a, test mirror-ngspice-mirror_1to32). The sizing code draws the replica switch that holds the reference drain near node A at the crossing (0.41 V against 0.44 V at tt). With the LO running it reads 1.580 to 1.635 mA per transconductor on the mean and at most 3.49 mA of core current (``make sizing``, commit 2e8a060), with the mirror ratio set to 28 for the mean (finding 21). The transconductor and mirror cases still draw the first sizing's 1.2 um finger. The current in the gain bench is covered when that bench is built.
   * - 4
     - No bias sets the pMOS bleed, which spans 13 to 87 percent over the width and LO common level at ss.
     - serious
     - Bleed designed to 40 to 50 percent at every corner, with the LO common level from a replica branch.
     - The LO common level comes from a replica of node A, which forces the share of the pMOS replica (doc/sizing.rst). ``make sizing`` (commit 2e8a060) reads a bleed of 46.14 to 48.41 percent at the crossing over tt, ss, ff, ss_bcs and ss_wcs and refuses a design outside 40 to 50 percent (tests sizing-refuse-bleed-low and -high). Averaged over the LO cycle the bleed is 22.0 to 26.1 percent, printed beside it. The bleed in the gain bench is covered when that bench prints it and the pMOS width sweep is run.
   * - 5
     - The cross-coupled pMOS pair latches once its gm passes the quad's, from 16 um at 0.8 V common level, and the tank bench would linearise a latched point.
     - serious
     - The sizing code holds gm of the pair under 0.7 of the quad's and clips the sweep there, the spiral shorts A to B at DC, and a kick bench runs with the LO off.
     - The cross-coupled pair is drawn by ``ermine::pair`` with ``wiring cross`` (cases pmos_pair_n8 and pmos_pair_n20, 8 and 20 um per device, each also in an n-well ring), and its read-back test finds each device's gate on the other's drain. The sizing code holds gm of one pMOS device under 0.7 of the two switches on its node at the LO crossing at every corner (at most 0.37 for the chosen 25.2 um, refused at 0.71 by test sizing-refuse-ratio). The later sweep is bounded by the differential conductance with the LO held at its extremes (finding 22), at a finger of 1.857 um (52 um). The spirals join A and B at DC in the tank cell. The latch in time is covered when the kick bench and the tank bench's node offset are built.
   * - 6
     - With a loaded Q near 0.3 the impedance magnitude is flat, its maximum sits at the bottom of the sweep, and a maximum search neither finds the tank nor catches the half-turn spiral.
     - serious
     - The peak is the last inductive-to-capacitive phase zero of the common-mode impedance between 2 and 12 GHz, and the sizing code uses the full lossy node admittance.
     - The quad that loads the node is drawn by ``ermine::quad`` at the design size (quad_n20_l013, 20 um per switch), so its extracted netlist can give the node capacitance and conductance. The sizing code uses the full lossy node admittance (test sizing-zero-ngspice holds its phase zero to ngspice within 1 percent) and reads a loaded node of 18.8 mS and 271 fF at tt with the pins terminated (finding 36). The finding itself is covered when the tank bench and the half_spiral fault are built.
   * - 7
     - ngspice's default FFT pads the record and applies a Hanning window, so IIP3 reads about -23 dBm whatever the design.
     - serious
     - No window, whole periods and bins taken by index on the 1 MHz grid, read again by numpy.
     - Covered when the unit deck of ideal tones and the FFT cross-check are built.
   * - 8
     - One 1 us noise record gives one bin with a spread of -12.9 to +4.8 dB.
     - serious
     - 20 us records averaged over 0.5 to 1.5 MHz at tt, the record length a deck parameter.
     - Covered when the noise bench is built.
   * - 9
     - One PSP instance per finger makes an extracted transient 7.9 times slower, and ngspice runs two threads by default.
     - serious
     - Merged fingers in the own extraction, and ``set num_threads=1`` in every run (already in ``signoff/mixer.toml``).
     - Covered when a two-tone run on the extracted netlist is timed on two cores.
   * - 10
     - The CI runs first counted for the benches take 71 minutes or more on two cores, past the 60-minute limit.
     - blocking
     - Findings 8 and 9, and the CI time measured on two cores before the benches join CI.
     - Covered when a whole ``.ci/run`` with the benches is timed under ``taskset -c 0,1``.
   * - 11
     - Magic does not extract inductors, so every cell that holds a spiral fails signoff's parasitic step.
     - blocking
     - Each such cell names the project's own extraction as its ``extracted`` netlist, and its LVS runs on the kit's KLayout deck.
     - The spiral cases spiral_tank, spiral_half and spiral_small and the cell tank pass lvs on the kit's deck and pex on the own extraction (``scripts/extract_spiral.tcl``) in ``signoff run signoff/mixer.toml``. mixer_tuned is covered when it is laid out.
   * - 12
     - The worst gain corner is ss MOS with bcs passives, which ``signoff sim --at`` can't set.
     - serious
     - A crossings configuration of its own, and gain sized at ss with bcs passives.
     - The sizing code runs ss MOS with bcs passives as its own corner (ss_bcs) and sizes the gain there, 10.87 dB estimated (``make sizing``, commit 2e8a060). The crossing configuration for the benches is covered when the crossing runs are recorded.
   * - 13
     - The node holds 78 to 86 fF, not 150 to 250 fF, and two single-ended spirals would take 0.205 mm2.
     - minor
     - Two spirals of the size that the node needs (finding 17), whose plate capacitance, rims included, is part of the node capacitance in the sizing code. The cell tank takes 0.238 mm2 with two spirals of 240 um and 30 um keep-out, which leaves little of the 0.3 mm2 tile for the core.
     - The model's inductance is held to a hand modified-Wheeler value within 1 percent (test_inductance_against_hand_wheeler) and to the Greenhouse sum of each built spiral within 10 percent. The area is covered when the tile_area row is measured on mixer_tuned.
   * - 14
     - In common mode neighbouring turns of the centre-tapped spiral carry opposite currents. A 300 um spiral of 10 turns at 2 um width and space has k near 0.93 and only about 1 nH per node against the 6 to 11 nH needed, so the node resonates near 13 GHz. Fewer and wider turns give under 1.5 nH, and 6 nH per node would take about the whole tile. These figures come from a Greenhouse sum of straight filaments over a square spiral, run once with numpy in a scratch folder and not committed (k 0.926, 1.03 nH per node, 12.8 GHz at 150 fF). The spiral model's own Greenhouse sum will replace them.
     - blocking
     - First a second spiral of about 3 to 5 nH between the centre tap and the DC block. Finding 17 showed that tank's common-mode Q near 2, and the two two-terminal spirals of finding 1 replaced it. The centre-tapped spiral is not built.
     - The spirals now built have no coupled halves. The tank bench is to read the peak within 10 percent of 4.79 GHz on mixer_tuned.
   * - 15
     - An own extraction of mixer_tuned with ``extract`` and ``ext2spice`` alone keeps no wiring resistance and merges fingers onto ideal nodes. A source resistance of 4 ohm with gm near 20 mS lowers gm by 8 percent (0.7 dB, from the expression gm / (1 + gm Rs)), so a layout read at 8.4 dB can be 7.7 dB in silicon.
     - serious
     - The own extraction keeps Magic's ``extresist`` resistors, and each merged terminal keeps an equivalent series resistance. A deliberately narrowed source wire must lower the simulated gain.
     - Covered when the own extraction and its narrowed-wire case are built.
   * - 16
     - At the first sizing the node is set by its conductance: at the LO crossing G is about 15 mS against about 3 mS of capacitive admittance at 4.79 GHz, so no tank raises the common-mode impedance at 2fo by more than a few percent, and the variant table would show no effect of the tank.
     - serious
     - The sizing code prints omega C / G over the pMOS and switch widths, and the pMOS sweep runs to where the tank matters, inside the latch limit of finding 5.
     - ``make sizing`` (commit 2e8a060) prints omega C / G of 0.44 at the chosen widths and 0.42 to 0.54 over pMOS devices of 14 to 84 um and switches of 36 to 72 um at tt, on the node with its pins terminated. The finding stands in part: the node is still set by its conductance, though the terminated pins and the wider transconductors have raised its capacitance to 271 fF. The tank's effect is to be shown by the pMOS width sweep and the variant table.
   * - 17
     - The centre-tapped tank has a common-mode Q near 2: the halves' inductance cancels to 1.03 nH but their resistance does not. Each node reads 54.9 ohm against 65.1 ohm untuned, and past about 190 fF at the node there is no phase zero at 4.79 GHz.
     - blocking
     - Two two-terminal spirals, one from A and one from B to X, the DC block from X, and C_AB between A and B, which resonates the spirals at 2.395 GHz in differential mode. The common-mode branch then has the spiral's own Q.
     - ``ermine::spiral``, ``ermine::tank`` and the cell tank, on the kit's LVS deck and the own extraction in ``signoff run``, and the tank's common-mode and differential resonances in ``tests/python/test_tank_ac.py``. The node with its devices is covered by the sizing code and the tank bench.
   * - 18
     - The phase zero follows the spiral's loss. In the centre-tapped tank it moves -0.23 percent for each percent of resistance, and aluminium's +35 percent at 125 C puts it at 4.25 GHz, below the 4.311 GHz limit.
     - serious
     - Finding 17's tank. The model carries the metal's temperature coefficient, and the sizing code prints the zero at the resistance of every corner and centres the tuning between them.
     - The model's resistance at 125 C and at -40 C against the temperature coefficient (test_resistance_follows_temperature). ``make sizing`` (commit 2e8a060) puts the zero between 4.778 GHz (ss) and 4.807 GHz (ff). The extracted netlist is covered by the tank bench at ss and ff.
   * - 19
     - A model whose resistance comes only from sheet resistance has a Q near 19, while skin effect, proximity and substrate loss put silicon nearer 8.
     - serious
     - The model includes the skin effect and states what it leaves out, the sizing code places the zero at the model's loss and at 2.5 times that loss, and the datasheet says that the row rests on an analytical loss.
     - The model's rise at 4.79 GHz against a hand skin-effect value (test_skin_effect_at_4g79) and its Q against omega L / R (test_q_at_4g79). The model's own notes (doc/inductor_model.rst) put crowding at 1.34 times the TopMetal2 resistance and substrate loss at a Q of 7.9, a Q near 6 together against the model's 30, so 2.5 times the loss still leaves it optimistic. ``make sizing`` (commit 2e8a060) puts the zero at 4.774 GHz with 2.5 times the model's loss and at 4.707 GHz with five times, inside the row, because the node's conductance dominates.
   * - 20
     - Finding 17's differential tank at 2.395 GHz beside the cross-coupled pMOS pair is the core of an LC oscillator. If the pair's negative conductance passes the loss of the differential node at any LO phase, the mixer oscillates near the LO frequency.
     - serious
     - The sizing code prints the margin at the LO crossing and at both extremes at every corner, and the kick bench holds the LO static at the crossing and at each extreme.
     - ``make sizing`` (commit 2e8a060) reads the real part of the differential admittance of node A, the pair's negative conductance included, at 11.9 to 12.7 mS at the LO crossing and 20.8 to 25.7 mS with the LO held 0.4 V above or below its common level, beside a pair gm of 3.1 to 4.1 mS at the crossing. The time response is covered when the kick bench is built.
   * - 21
     - The sizing judged bleed, currents and headroom at one DC point with the LO at its crossing. With the LO running (0.4 V peak per side) the bleed averages 25 against 45 percent, M1 carries 1.725 mA on the mean (7.7 percent over 1.6 mA), the IF sits 0.16 V lower, the core draws 3.65 mA at tt, and the on switch has 0.10 V from drain to source at the LO peak, not the 0.41 V printed.
     - serious
     - A transient of the core with its bias at every corner, the LO driven from 50 ohm through the coupling caps, averaged over 24 whole LO periods after 60 ns of settling. The limits on DC currents are held on its means, and the mirror ratio went from 32 to 28 so that M1's mean is 1.6 mA. The bleed and gm ratio stay at the crossing, with the mean bleed printed beside them, and the on switch's least Vds is printed.
     - ``make sizing`` (commit 2e8a060) reads 1.580 to 1.635 mA per transconductor and 3.38 to 3.49 mA of core current on the mean, a mean bleed of 22.0 to 26.1 percent, and an on switch of 0.10 V at least at tt. The test sizing-cycle-second-deck holds the cycle means at tt to the hand-written deck tests/cases/core_cycle.spice run straight by ngspice within 2 percent, and ``make unit`` prints both (1.603 against 1.601 mA and 3.426 against 3.421 mA at commit a7384c0). A run that stops early or prints no figure stops the sizing (tests sizing-cycle-check-short, -missing, -empty, -garbled). The gain bench's mean bleed and core current are covered when that bench is built.
   * - 22
     - The latch bound came from the gm ratio at the crossing. With the LO held 0.4 V above its common level the net differential conductance of a node at 1 kHz is 0.31 mS at ff at the sweep's 1.62 um bound and negative at 2.0 um, where a DC sweep finds two extra solutions.
     - serious
     - The pMOS width bounded by the differential conductance at 1 kHz without the tank, with the LO held at the crossing and 0.4 V above and below it, at every corner, keeping 1 mS. A forced A - B sweep must find one DC solution at the bound and three where the conductance turns negative.
     - ``make sizing`` (commit 2e8a060) bounds the finger at 1.857 um, where the sweep finds one solution (at ss), and finds three at 3.2 um (at ff), the first width with a negative conductance. The chosen 0.9 um keeps at least 2.35 mS. The test sizing-latch-sweep-ff finds one and three solutions at ff, and sizing-cycle-limit-latch-low refuses 0.99 mS. The kick bench at the widest width of the sweep is covered when that bench is built.
   * - 23
     - Node A's 0.15 V floor does not check M1's saturation. At ss M1's Vdsat is 0.222 V and node A sits at 0.262 V, its minimum over the LO cycle 0.255 V, and at -20 dBm per tone it falls to 0.218 V, so M1 enters triode.
     - serious
     - M1's Vds - Vdsat held at 0.1 V or more at its least over the LO cycle at the ss MOS corners. The LO common level could not rise, because the pMOS mirror that feeds it has too little headroom, so M1 went to 84 fingers of 2.4 um (Vdsat 0.18 V at ss) and the switches to 56 um.
     - ``make sizing`` (commit 2e8a060) reads a least margin of 0.130 V at ss over the cycle, and the test sizing-cycle-limit-m1-margin-ss refuses 0.099 V. The cycle run has no RF, so the case at -20 dBm per tone is covered when the two-tone bench prints M1's least margin.
   * - 24
     - The gain estimate is 0.5 to 1.1 dB above the transient, because the share of RF current that reaches the quad is read at the crossing (1.175 at tt) and averages about 1.08 over the cycle.
     - minor
     - The share averaged over a quarter LO period from five static LO phases, scaled by the gate amplitude of the cycle run, and the crossing figure printed beside it as gain_crossing_db. The divider of the RF coupling caps is part of the estimate.
     - ``make sizing`` (commit 2e8a060) reads a share of 0.97 over the cycle against 1.02 at the crossing at tt, and a gain estimate of 13.20 dB against 13.60 dB. The estimate against the gain bench is covered when that bench is built.
   * - 25
     - Two bias devices are in triode: the pMOS mirror that feeds the LO common level (Vds 0.185 V against Vdsat 0.206 V at tt), and the replica switch at the reference at ff (0.071 V against 0.187 V), which leaves the reference drain 55 mV under node A.
     - minor
     - Vds and Vdsat of every bias device printed at every corner and each held 50 mV into saturation. The pMOS mirror runs in weak inversion (128 fingers of 4 um at 1 um), and a follower drives the mirror gate, so the replica switch's drain can sit above the gate at ff.
     - ``make sizing`` (commit 2e8a060) reads a least margin of 60 mV (the pMOS mirror at ff) and 221 mV for the replica switch at ff. The test sizing-cycle-limit-bias-low refuses 49 mV and names the device.
   * - 26
     - The ring check passed a ring cut open at its corners. With both lower corner squares removed on every ring layer, the remaining sides still touched at one inner corner point, the merge made one polygon with one hole, and ring_pair_n77_l013 and ring_pmos_pair_n22_l020 passed.
     - blocking
     - The tie diffusion of each ring is eroded by half the minimum active width (0.075 um) and its Metal1 by half the minimum Metal1 width (0.08 um) before the holes are counted, so sides that meet at a point or through a neck at or under the minimum width leave the ring open.
     - ``make pytest`` (commit fe8acf2): test_built_ring_cut_at_corners removes one and both lower corners of every ring layer of both cells, and each copy fails with no ring found. The drawn fixtures drop_corner, drop_two_corners and neck_activ fail in the same way, and drop_metal1_corner with its Metal1 open.
   * - 27
     - The ring check missed missing contacts on two-row rings and at corners. Each cut grew by 0.18 um and the rows are 0.18 um apart, so either row alone closed the loop. The 206 cuts of the outer bottom row of ring_pair_n77_l013, the 119 of the n-well ring of ring_pmos_pair_n22_l020, and both corner cuts of a one-row ring could be removed.
     - serious
     - Each contact row is followed on its own centre line, corners included, and no stretch of it without a cut may be longer than 0.36 um. The rows are found from the cuts on the middle of each side, so a row missing on one side opens its whole loop.
     - ``make pytest`` (commit fe8acf2): test_built_ring_outer_row_removed removes the 206 and 119 cuts and test_built_ring_corner_cuts_removed one or both corner cuts of ring_pair_min, and every copy fails at the row 0.25 um in from the outer edge. test_contact_gap_at_the_limit passes two cuts 0.360 um apart and fails them 0.361 um apart.
   * - 28
     - Buses carried more DC current than the kit's limits allow (SG13G2 Process Specification, section 2.15: Metal2 0.6 mA up to 0.3 um wide, 0.4 mA per Via2 or Via3 cut). The source bus of pair_n77_l013 carried 3.2 mA on 0.3 um, its drain buses and the output of mirror_1to32 1.6 mA, the quad's source buses 0.9 mA, and single Via2 and Via3 cuts carried a whole switch. The pair was one row 67.6 um long, with about 20 ohm along its source bus.
     - blocking
     - Each case states the DC current of its ports, and the mixer's cases read them from sizing/mixer.param (doc/sizing.rst). The pair, mirror, quad and resistor array size every bus width and via stack from that current by the limits of section 2.15, land every stub of a carrying net on two Via1 cuts, give every carrying branch at least two cuts per via layer and pin each carrying bus at both ends. The pair and the mirror fold into rows with Metal3 straps at both ends (pair_n77_l013 in 4 rows, mirror_1to32 in 3, and the sized transconductors as pair_mixer in 3). The limits are stated for 105 C, and the specification gives no figure for 125 C.
     - ``make check`` (commit 302e2d6): checks/current_density.py passes on all 38 built cases. Its highest figures on the design cases are 99.8 percent on the IF straps of quad_mixer (0.619 mA on 0.31 um of Metal3), 50 percent on the source stacks of pair_n77_l013 and 41 to 47 percent elsewhere. Its tests fail a bus one database unit under its width and a stack one cut short, order two findings by how far they pass in both drawing orders, and stop with exit 2 on a port without a stated current. ``make unit`` holds each folded cell's device centroids within one finger pitch of its centre, its rows and dummies, and its sides within 4 to 1 (bounding boxes of 29.26 by 24.94 um for pair_n77_l013 and 19.22 by 19.63 um for mirror_1to32), and signoff passes drc, lvs and pex on every case.
   * - 29
     - The symmetry check named the wrong place when the quad failed, because its worst mismatch was taken over every layer, the allowed Via2 included, and the Via2 allowance was an area (0.29 um2) that left 0.0012 um2 spare. A 5 nm move of an LO Via2 was reported at the IF crossover cut.
     - serious
     - The four crossover cuts of each quad are listed by their exact boxes and left out of the comparison, each box must be one whole shape of the layer, and no area is allowed. The worst mismatch is taken from the failing layers only, and every layer whose worst mismatch has the same area is named.
     - ``make pytest`` (commit fe8acf2): test_built_quad_moved_shape_is_named moves an LO Via2, an LO Via1 and a gate of quad_min by 5 nm, and each is named within 0.2 um of its own place or its mirror image. A mismatch of one database unit squared fails, equal mismatches on Metal2 and Via2 are both named in either drawing order, and a listed box 1 nm short of its cut fails.
   * - 30
     - A configuration that is not UTF-8 ended in a traceback with exit 1, the code of a layout finding, and an allowance of inf was accepted.
     - minor
     - A file that is not UTF-8 is refused with exit 2 and the offset of the first bad byte. The area allowance is gone, and every coordinate of a listed box must be a finite number on the database grid.
     - ``make pytest`` (commit fe8acf2): test_config_not_utf8 (a Latin-1 byte and a UTF-16 file) and test_bad_config (inf, nan and true in a box, an old allowance) exit with 2.
   * - 31
     - The own extracted netlists of the spiral cells held only the area part of the plate capacitance, because Magic adds no fringe from TopMetal2 to the substrate: 118.6 fF against the model's 163.0 fF for spiral_tank.
     - serious
     - The extraction runs the model in ngspice and puts its plate and rim capacitance (c_half with cplate=1) on the top-level capacitors Cplate of each terminal. Magic's figure inside the IND marker stays as a comment beside the model's area and rim parts.
     - ``make pytest`` (commit fe8acf2): tests/python/test_extracted_plate.py holds every extracted Cplate to the model within 10 percent, the model's area part to Magic's figure within 10 percent (0.6 to 4.4 percent apart over the six cells in the clean-clone ``bash .ci/run`` at commit b5ab716), and spiral_tank to a hand figure of 81.47 fF per side within 2 percent. In that run signoff's pex reads 165.4 fF for spiral_tank, where the own netlist of commit c9c95f7 held 121.1 fF (2 x 59.3 fF of Magic's plate and 2.4 fF of wiring).
   * - 32
     - The tank cell was not the sized tank. It drew spirals of d 123 um (10.19 nH) and a C_AB of 10.6 um, where the sizing asked for d 86.36 um and 10.79 um, and its common-mode zero with the node at tt fell under the limit.
     - serious
     - The cases tank_mixer and spiral_mixer take the spiral, C_AB and the DC block from sizing/mixer.param, so they follow the sizing. The tank and spiral_tank cases stay as the first sizing's cells.
     - ``make pytest`` (commit fe8acf2): tests/python/test_mixer_sizes.py holds both cells to the parameter file, the spiral sizes on their netlist lines and as measured in the GDS within 5 nm, and C_AB and the DC block in both netlists and as MIM boxes. A copy of the file with d moved by 1 um, w by 10 nm, one turn more, another ab_w or one more DC block unit fails.
   * - 35
     - The quad's IF nets were not mirror images: IFN had two Via3 cuts and a 2.1 um Metal4 bar that IFP did not, and the sized quad had no ring case.
     - minor
     - IFP and IFN each cross on a Metal4 bar of 2.1 um joined to their straps by two Via3 cuts, at two heights in the channel. The symmetry check traces both nets from their labels and holds them to the same metal area on every layer and the same cuts. ring_quad_mixer puts a substrate ring around quad_mixer.
     - ``make check`` (commit fe8acf2) finds IFP and IFN equal on all six quad cells (2 Via2 and 2 Via3 cuts each), while the same check on the quads built at commit c9c95f7 found them differing by 2 Via3 cuts, 0.63 um2 of Metal4 and 0.09 um2 of Metal3. test_built_quad_if_nets_differ removes one Via3 cut and fails, and since the stacks of finding 28 it removes the two-cut Via3 stack of one joint. signoff holds ring_quad_mixer to drc, lvs and pex.
   * - 36
     - The sizing tuned the tank on a node whose switch gates float: LOP and LON were tied to L through 0 V sources, and L reached AC ground only through the replica, so most of the switches' Cgs dropped out of the 96.2 fF at tt.
     - blocking
     - Every node and tank deck of the sizing terminates the pins as the cell will: rppd feeds from L and from the mirror gate, two cap_cmim units of 25.8 um on each LO gate and three on each RF gate from 50 ohm, and L decoupled by two units. The spirals and C_AB are sized on that node, and the node with tied gates is printed beside it.
     - ``make sizing`` (commit 2e8a060) reads 271 fF and 18.8 mS in common mode at tt with the pins terminated, against 200 fF and 21.8 mS with the gates tied, and retunes the spirals from 7.26 to 3.88 nH. The test sizing-node-c-hand holds the terminated capacitance at tt to a hand estimate from the operating point's device capacitances, with the gate lines' motion through their terminations, within 10 percent, and ``make unit`` prints both (271.4 against 267.9 fF at commit a7384c0). The tank bench on mixer_inject against the sizing within 2 percent is covered when that bench is built.
   * - 41
     - The L loop had no start-up device. With the supply ramped from 0 V in 1 us or 100 ns, L stayed at 0.05 to 0.10 V and node A near 10 mV 1 us after the ramp at tt, ss, ff, ss_cold, ss_bcs and ff_wcs, and an operating point without .nodeset hid the stall.
     - blocking
     - A start-up circuit (doc/sizing.rst, Start-up): a copy of 8 fingers of the pMOS mirror that feeds L senses its current against a long nMOS, and two pMOS start devices feed L and the mirror gate until that mirror carries a sixth or so of its current. Biased it draws the long nMOS's current, 1 uA held.
     - ``make sizing`` (commit d96b77d) ramps the supply in 1 us and 100 ns with a bench pMOS mirror on the pin and in 1 us with the ideal source at all eight corners, and every ramp reaches its operating point (L and node A within 1 mV, the core current within 1 percent) 0.19 to 0.98 us after its end; the start-up draws 0.14 to 0.65 uA biased. The test sizing-stall-without-startup leaves the start devices out and finds L at 0.08 V 3 us after the ramp at tt, which the settle measure fails; sizing-startup-hand holds the start-up's current at tt to the hold device's square law within 25 percent (0.325 against 0.346 uA, ``make unit`` at commit eeffcdb). The settle measure is tested on an RC step, a ringing response and a record that ends early.
   * - 42
     - At ss_cold the IBIAS pin sat at 1.236 V, above the 1.08 V supply, because the follower's gate-source voltage was stacked on the mirror gate's, and the bias was bistable; its operating point at ss_cold put the pin at 3.85 V and node A at 10 mV.
     - blocking
     - The follower is gone. IBIAS divides at the pin between the reference, through its replica switch, and a diode of one mirror finger, through a pMOS whose gate sits at the reference's drain, so the pin rides one pMOS source-gate voltage over node A's level. The diode's drain is held near node A's level by a switch finger. One cap_cmim unit decouples the pin. The crossings ss_cold, ff_hot and ff_wcs are in the sizing's corner list, and the sizing finds the operating point three ways with each source.
     - ``make sizing`` (commit d96b77d) puts the pin 0.220 to 0.230 V under VDD at all eight corners, with 0.2 V held (tests sizing-bias-limit-head-low and -head-held at 0.199 and 0.201 V), and finds the three operating points of each source within 0.29 mV of L (ss_bcs). sizing-one-state-* fail two points 1.1 mV apart in L or node A, or 1.01 percent apart in current, in both orders. sizing-ring-without-pin-decoupling finds the bias without the pin's decoupling ringing after the ideal-source ramp at ss (commit d96b77d).
   * - 43
     - At ss a real pMOS source on the pin was 66 mV into triode and delivered 43.3 uA; M1's cycle mean was 1.408 mA against 1.6 mA within 5 percent.
     - serious
     - The reference of finding 42, which leaves the pin 0.22 V under VDD, and the cycle run repeated at every corner with IBIAS from the bench pMOS mirror.
     - ``make sizing`` (commit d96b77d) reads M1's mean with the bench mirror on the pin at 1.582 mA at ss and 1.581 mA at ss_cold (1.597 and 1.628 mA with the ideal source), 1.565 to 1.613 mA over all eight corners, and holds each to 1.6 mA within 5 percent.
   * - 44
     - With two RF tones of -20 dBm each at ss, M1's least Vds - Vdsat over the cycle was 0.087 V against 0.1 V.
     - serious
     - The cycle run at every corner is repeated with the two tones, in phase at the middle of a record of one IF beat, the power referred to 50 ohm at the pins; M1's least margin is held there. The choice of the core holds M1's crossing margin 35 mV above the limit for the tones' dip. The switches doubled to 56 fingers, the pMOS finger widened to 0.95 um and the transconductors went to 112 fingers, with the bias scaled so that the ratio stays 28.
     - ``make sizing`` (commit d96b77d) reads M1's least margin with the tones at 0.115 V (ss), 0.121 V (ss_bcs and ss_cold) and at least 0.230 V at the other corners, node A falling to 0.288 V at ss and 0.251 V at ss_cold. The two-tone bench's node_a_min_v is covered when that bench is built.
   * - 45
     - The sizing tunes the tank on kit devices without layout capacitance; on the extracted cells, the sized tank's phase zero falls below the window.
     - blocking
     - Not fixed; the documents say so.
     - signoff/pending lists mixer:spec:tank_peak* as failing.
