Sizing
======

The mixer core is sized by ``make sizing``, which runs ``sizing/sizing.tcl``. It writes ngspice decks of the core, its bias and the tank spiral with the kit's models, one run folder per corner under ``build/sizing/`` and one ngspice thread per run, runs them side by side and reads back the operating points and small-signal admittances. From these it chooses the pMOS injection pair, finds the tank inductance, picks the spiral geometry from the project's spiral model and sizes C_AB. It prints every figure as ``corner.figure = value``, writes the sizes to ``sizing/mixer.param`` for the schematics, and ``sizing/table.tcl`` turns the figures into the table at the end of this page. Both files are generated and are committed beside their generators. ``make sizing-check``, part of ``make test``, runs the sizing again and fails if the parameter file differs.

The sizing stops with a message when a run fails, prints no figure that it reads or prints one that is no number, when the kit is not installed, and when a design limit below is missed at any corner.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - VDD
     - temperature
     - rppd and cap_cmim
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typ
   * - ss
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - ss_wcs
     - ss
     - 1.08 V
     - 125 C
     - wcs

The gain is held at ss_bcs, where RL is lowest, and the headroom at ss_wcs. The ss_wcs corner equals the specification's ss corner and is printed under both names.

Bias and replica
----------------

Each transconductor (M1, M2) is 64 fingers of 1.2 um at 0.13 um, the finger of the interdigitated mirror, whose reference of 2 fingers takes the 50 uA of IBIAS. The mirror's ratio is therefore 32, and the transconductors run at the reference's current density.

The reference's drain is not tied to its gate. A replica switch of 2 switch fingers, its gate at the LO common level, sits between the reference's drain and the IBIAS node, and the gate of the reference and of the transconductors is taken from the IBIAS node. The reference's drain then sits one switch gate-source voltage under the LO common level, as node A does, so the mirror ratio holds although the transconductors see a drain voltage well under their gate voltage.

The LO common level (node L) comes from a replica of node A at a thirty-second of its current. A sink of 4 mirror fingers (100 uA) draws from node Q. A replica of the pMOS device (2 of its 28 fingers, gate and drain at Q, as the pMOS pair is at DC with A equal to B) and a replica of the two switches on one node (2 of their 36 fingers, gate and drain at L, source at Q) feed Q. A pMOS mirror sources 50 uA into L, fed from 2 mirror fingers. The switch replica therefore carries 50 uA, the pMOS replica the other 50 uA, and the pMOS pair bleeds 28/2 x 50 uA of the transconductor's 1.6 mA, about 44 percent, wherever the corner puts the devices. L is decoupled by cap_cmim and reaches LOP and LON through rppd.

The bias branches draw 200 uA: IBIAS, the feed of the pMOS mirror and the sink at Q.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - fingers
     - finger w (um)
     - l (um)
   * - M1, M2
     - sg13_lv_nmos
     - 64
     - 1.2
     - 0.13
   * - mirror reference
     - sg13_lv_nmos
     - 2
     - 1.2
     - 0.13
   * - sink at Q
     - sg13_lv_nmos
     - 4
     - 1.2
     - 0.13
   * - feed of the pMOS mirror
     - sg13_lv_nmos
     - 2
     - 1.2
     - 0.13
   * - M3 to M6
     - sg13_lv_nmos
     - 18
     - 2.0
     - 0.13
   * - replica switches (reference drain, L)
     - sg13_lv_nmos
     - 2 each
     - 2.0
     - 0.13
   * - MP1, MP2
     - sg13_lv_pmos
     - 28
     - chosen
     - chosen
   * - pMOS replica
     - sg13_lv_pmos
     - 2
     - as MP1
     - as MP1
   * - pMOS mirror (reference and source)
     - sg13_lv_pmos
     - 4 each
     - 4.0
     - 0.5
   * - RL, each side
     - rppd
     - 4 units in parallel
     - 2.0
     - 12.1
   * - CL, each side
     - cap_cmim
     - 4 units
     - 25.8
     - 25.8

The pMOS finger width and length are chosen from 0.6 to 1.5 um and 0.2 to 0.4 um, the pair that gives the largest worst-corner margin at tt, ss and ff against four bounds, each scaled to its own limit: the bleed inside 40 to 50 percent, the gm of one pMOS device under 0.7 of the gm of the two switches on its node at the LO crossing (past it the pair latches), node A at least 0.15 V for the transconductor, and at least 0.12 V across the pMOS source that feeds L.

Design limits
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - at
   * - bleed, pMOS current over transconductor current
     - 40 to 50 percent
     - every corner
   * - gm of one pMOS device over the gm of M3 and M4
     - under 0.7
     - every corner, LO at the crossing
   * - current of each transconductor
     - 1.6 mA within 5 percent
     - every corner
   * - core current, bias included
     - at most 3.8 mA
     - ff
   * - phase zero of the common-mode impedance
     - 4.311 to 5.269 GHz
     - every corner, and at tt with 2.5 times the spiral's loss

The gain estimate is printed at every corner and aims at 9 dB or more at ss_bcs. It is not a limit of the sizing, because the gain bench measures the gain itself.

Node admittance and tank
------------------------

With the LO held at its common level (the crossing), the admittance of node A is read from an AC run at 4.79 GHz with a common-mode current into A and B, and at 2.395 GHz with a differential current, as a conductance G and a capacitance C. The ratio omega C / G is printed for the chosen widths and as a table over the pMOS and switch widths. Where it is small, the node is set by its conductance and no tank can raise its impedance by much.

The tank inductance comes from the full lossy common-mode admittance of one node: the node's G and C, half the spiral's plate capacitance, and the spiral's series resistance in series with the DC block, of which each node sees half the capacitance because the currents of both nodes flow through it. The inductance that cancels the susceptance at 4.79 GHz is the larger root of B X^2 - X + B R^2 = 0, with B the node's susceptance and X the reactance of the branch. It is printed beside the lossless value 1/(omega^2 C). The spiral's loss and plate capacitance depend on its geometry, so the inductance is found again until it settles. The geometry is chosen from 5, 6 and 8 um widths at 2.1 um space and 2, 4 or 6 turns (an even count, so the half_spiral fault keeps whole turns), the inner diameter set by the secant method on the model's inductance, and the geometry of highest Q at 4.79 GHz within 250 um across is kept.

The phase zero is then found at each corner, with that corner's node admittance and the model's loss at its temperature, and at tt with 2.5 times the model's loss. The common-mode Q of the branch and the residual susceptance of the node at 4.79 GHz are printed beside the susceptance of the untuned node.

C_AB cancels the differential susceptance of each node at 2.395 GHz, where X is a virtual ground and C_AB counts twice per node. It is drawn as one square cap_cmim unit. The DC block is five units of 25.8 um, 5.0 pF.

Gain and oscillation margin
---------------------------

With the tank in place, the differential AC run at 2.395 GHz gives the share of the injected RF current that flows into the quad's sources. The cross-coupled pair can push that share above one. The gain estimate is (2/pi) gm RL times that share, with gm of M1 and RL of the corner.

The differential tank at the LO frequency beside the cross-coupled pair is an oscillator in waiting. The real part of the differential admittance of node A, the pair's negative conductance included, is printed at the LO crossing and with the LO held 0.4 V above and below its common level, beside the pair's gm. A positive real part means the node is damped.

The widest pMOS finger that keeps the gm ratio under 0.7 at every corner bounds the later pMOS width sweep. It is found from a sweep of the finger width at every corner, interpolated between sweep points.

Chosen design
-------------

The figures below are from ``make sizing`` at commit 372fb19, on the kit's models with ngspice 45.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - MP1, MP2
     - 28 fingers of 0.8 um, l 0.2 um (22.4 um)
     - largest worst-corner margin, 0.26, set by the 0.15 V across the pMOS source at ff
   * - tank spirals
     - w 8, s 2.1, d 86.36, 6 turns, 203.4 um across, 7.26 nH
     - lossy inductance at tt, highest Q at 4.79 GHz of the even turn counts within 250 um
   * - C_AB
     - one cap_cmim of 10.79 um, 174.8 fF
     - differential resonance at 2.395 GHz with the node at tt
   * - DC block
     - five cap_cmim of 25.8 um, 5.01 pF
     - series resonance with the spirals in common mode near 1.2 GHz, far under 4.79 GHz

At every corner the bleed lies between 41.97 and 47.69 percent, the pMOS pair has at most 0.38 of the quad's gm at the LO crossing, each transconductor carries 1.60 to 1.65 mA, and the core draws at most 3.51 mA (ff). Node A sits at 0.26 V at ss and 0.57 V at ff, the IF at 0.67 V at ss, and the quad keeps at least 0.41 V from drain to source. The gain estimate is 10.65 dB at ss_bcs and 13.66 dB at tt. The phase zero lies between 4.742 and 4.804 GHz over the corners, at 4.777 GHz with 2.5 times the model's loss and at 4.735 GHz with five times, so the zero hardly follows the loss. The node conductance of 16.7 mS against 2.9 mS of capacitive admittance at 4.79 GHz (omega C / G of 0.17 at tt) is why. The differential node keeps at least 9.8 mS of net loss at the LO crossing, beside 2.9 to 4.2 mS of pair gm, so the pair does not oscillate at any corner or LO phase that the sizing holds. The widest pMOS finger that keeps the gm ratio under 0.7 at every corner is 1.62 um, twice the chosen one.

The tank spirals of the sizing (7.26 nH, 6 turns) are smaller than the first-sizing case spiral_tank (10.19 nH), because the node's own capacitance, 96 fF at tt, and the spirals' plate and rim capacitance fill the tank. The cases quad_n36_l013 and pmos_pair_n22_l020, the latter also in an n-well ring, draw the sized switches and pMOS pair. The cases quad_n20_l013, pmos_pair_n8 and pmos_pair_n20 predate the sizing.

Figures
-------

.. include:: sizing_table.rst
