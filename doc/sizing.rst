Sizing
======

The mixer core is sized by ``make sizing``, which runs ``sizing/sizing.tcl``. It writes ngspice decks of the core, its bias and the tank spiral with the kit's models, one run folder per deck under ``build/sizing/`` and one ngspice thread per run, at most eight runs at a time (``SIZING_JOBS``), and reads back operating points, means over the LO cycle and small-signal admittances. From these it chooses the pMOS injection pair, finds the tank inductance, picks the spiral geometry from the project's spiral model, sizes C_AB and bounds the pMOS width against latching. It prints every figure as ``corner.figure = value``, writes the sizes and the DC currents of the core's terminals to ``sizing/mixer.param`` for the schematics and the layout cases, and ``sizing/table.tcl`` turns the figures into the table at the end of this page. Both files are generated and are committed beside their generators. ``make sizing-check``, part of ``make test``, runs the sizing again and fails if the parameter file differs.

Every figure on this page is from ``make sizing`` at commit 2e8a060, on the kit's models with ngspice 45, unless it names another run.

The sizing stops with a message when a run fails, prints no figure that it reads or prints one that is no number (nan included), when a cycle run ends before its last time point, when a DC current of a terminal is not positive, when the kit is not installed, and when a design limit below is missed at any corner.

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

Core and pins
-------------

Each transconductor (M1, M2) is 84 fingers of 2.4 um at 0.13 um. The switches M3 to M6 are 28 fingers of 2 um each, and the cross-coupled pMOS pair MP1, MP2 28 fingers of 0.9 um at 0.2 um. The loads are four rppd units (2 by 12.1 um) in parallel with four cap_cmim units of 25.8 um on each side, about 400 ohm and 4 pF.

Every deck terminates the pins as the cell will. Each gate line takes its DC through an rppd of 1 by 30 um (about 8 kohm), the LO gates from the LO common level L and the RF gates from the mirror gate n. The signal reaches each LO gate through two cap_cmim units of 25.8 um (about 2 pF) and each RF gate through three, from a 50 ohm source. L is decoupled to VSS by two units. The coupling divides the LO, so the switch gates swing about 0.375 V for the bench's 0.4 V peak per side.

Bias and replica
----------------

The mirror's reference is 3 fingers of the transconductor's finger, so the ratio is 28. IBIAS (50 uA) enters the drain of a replica switch (2 switch fingers, gate at L), whose source holds the reference's drain one switch gate-source voltage under L, at the level of node A at the LO crossing. The mirror gate n is taken from that drain by an nMOS follower (4 switch fingers, drain at VDD) loaded by one mirror finger, so the whole of IBIAS reaches the reference and the follower's 17 uA comes from VDD. The follower lets the replica switch stay in saturation at ff, where node A sits above the mirror's gate voltage. IBIAS sits near 1.0 V (1.03 V at ss), so the source that drives the pin needs about 50 mV of compliance at ss.

The ratio of 28 rather than 32 sets the mean, not the crossing, current. The reference copies M1 at the LO crossing, but with the LO running node A sits about 0.1 V higher on average, and M1 draws about 11 percent more than at the crossing (1.45 mA at the crossing, 1.60 mA on the mean at tt).

The LO common level comes from a replica of node A at the crossing. A sink of 6 mirror fingers (100 uA) draws from node Q. A replica of the pMOS device (2 of its 28 fingers, gate and drain at Q, as the pair is at DC with A equal to B) and a replica switch of 3 switch fingers (gate at L, source at Q) feed Q. A pMOS mirror of 128 fingers of 4 um at 1 um sources 50 uA into L from a feed of 3 mirror fingers. The pMOS mirror runs in weak inversion, because it has only 0.15 V (ff) to 0.24 V (ss) between VDD and L. An rppd of 1 by 15 um (about 4 kohm) between L and the replica switch's drain puts that drain at the Vds of the core's switches, and a replica switch (2 fingers, gate at L) cascodes the feed to node A's level. Without these two the replica's switch and feed ran at other drain voltages than the core's devices, and the short-channel devices then gave a bleed that did not hold its window over the corners. The pair bleeds about 14 x 50 uA of M1's current at the crossing.

The bias branches draw about 220 uA: IBIAS, the follower, the feed of the pMOS mirror and the sink at Q.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - fingers
     - finger w (um)
     - l (um)
   * - M1, M2
     - sg13_lv_nmos
     - 84
     - 2.4
     - 0.13
   * - mirror reference
     - sg13_lv_nmos
     - 3
     - 2.4
     - 0.13
   * - follower load, sink at Q, feed
     - sg13_lv_nmos
     - 1, 6, 3
     - 2.4
     - 0.13
   * - M3 to M6
     - sg13_lv_nmos
     - 28
     - 2.0
     - 0.13
   * - replica switches (reference drain, feed cascode, L)
     - sg13_lv_nmos
     - 2, 2, 3
     - 2.0
     - 0.13
   * - follower
     - sg13_lv_nmos
     - 4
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
     - 128 each
     - 4.0
     - 1.0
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

The pMOS finger width and length are chosen from 0.6 to 1.2 um and 0.2 or 0.3 um, the pair that gives the largest worst-corner margin at tt, ss and ff against four bounds at the crossing, each scaled to its own limit: the bleed inside 40 to 50 percent, the gm of one pMOS device under 0.7 of the gm of the two switches on its node, every bias device 50 mV into saturation, and M1 0.1 V into saturation at ss. The pair's finger count is a multiple of 4, which its common-centroid layout needs.

The LO cycle
------------

The LO moves every DC figure of the core, so the sizing runs a transient of the core with its bias and no tank at every corner. The LO runs from its 50 ohm sources through the coupling caps as in the benches, with no RF. The run settles for 60 ns, the time the gate feeds need, and is then averaged over 24 whole LO periods (10 ns) at 2 ps steps. It gives the means of M1's current, the pair's current, the switches' current into node A, the IF load current and the supply current, the mean IF common level, the mean and least voltage of node A, the least Vds of the on switch (the one whose gate is higher) and the least Vds - Vdsat of M1. Each run must reach its last time point and print every figure.

The limits on DC currents are held on these means. The bleed and the gm ratio stay at the crossing, because they describe the injection during commutation, which is what the pair is for. The mean bleed is printed beside them and is about half the crossing figure. The on switch is in triode near the LO peak, where its Vds falls to about 0.1 V. It is printed and not held, because a switch in triode at the peak still commutates.

M1 must stay 0.1 V into saturation over the whole cycle at the ss MOS corners. M1 sits lowest at the crossing, and its Vdsat is highest at ss, where VDD is 1.08 V.

Saturation column
-----------------

Vds and Vdsat of every bias device (the mirror reference, the replica switches, the follower and its load, the sink, the feed, the pMOS mirror and the pMOS replica) and of M1, M3 and MP1 are printed from the operating point at the crossing at every corner. Each bias device must be at least 50 mV into saturation. The pMOS mirror that feeds L has the least margin, 60 mV at ff.

Node admittance and tank
------------------------

With the LO held at its common level (the crossing), the admittance of node A is read from an AC run at 4.79 GHz with a common-mode current into A and B, and at 2.395 GHz with a differential current, as a conductance G and a capacitance C. The node is read with the pins terminated, and once more with the gates tied to their DC level through 0 V sources, as the first sizing had them. Tied, the LO gates reach AC ground only through the replica, so they follow node A and most of the switches' Cgs drops out. The terminated node holds about 70 fF more.

The ratio omega C / G is printed for the chosen widths and as a table over the pMOS and switch widths. Where it is small, the node is set by its conductance and no tank can raise its impedance by much.

The tank inductance comes from the full lossy common-mode admittance of one node: the node's G and C, half the spiral's plate capacitance, and the spiral's series resistance in series with the DC block, of which each node sees half the capacitance because the currents of both nodes flow through it. The inductance that cancels the susceptance at 4.79 GHz is the larger root of B X^2 - X + B R^2 = 0, with B the node's susceptance and X the reactance of the branch. It is printed beside the lossless value 1/(omega^2 C). The spiral's loss and plate capacitance depend on its geometry, so the inductance is found again until it settles. The geometry is chosen from 5, 6 and 8 um widths at 2.1 um space and 2, 4 or 6 turns (an even count, so the half_spiral fault keeps whole turns), the inner diameter set by the secant method on the model's inductance, and the geometry of highest Q at 4.79 GHz within 250 um across is kept.

The phase zero is then found at each corner, with that corner's node admittance and the model's loss at its temperature, and at tt with 2.5 times the model's loss. The common-mode Q of the branch and the residual susceptance of the node at 4.79 GHz are printed beside the susceptance of the untuned node.

C_AB cancels the differential susceptance of each node at 2.395 GHz, where X is a virtual ground and C_AB counts twice per node. It is drawn as one square cap_cmim unit. The DC block is five units of 25.8 um, 5.0 pF.

Gain and oscillation margin
---------------------------

With the tank in place, a differential AC run at 2.395 GHz gives the share of the injected RF current that flows into the quad's sources. The cross-coupled pair can push that share above one at the crossing. The share is read with the LO standing at the crossing and at five phases of a quarter LO period, the offset being the gate amplitude of the cycle run times the sine of the phase, and averaged over the quarter by the trapezoid rule. The gain estimate is (2/pi) gm RL times that mean share times the divider of the RF coupling at 2.395 GHz (gate over pin), with gm of M1 at the crossing and RL of the corner. The same expression with the share at the crossing is printed as gain_crossing_db.

The differential tank at the LO frequency beside the cross-coupled pair is an oscillator in waiting. The real part of the differential admittance of node A, the pair's negative conductance included, is printed at the LO crossing and with the LO held 0.4 V above and below its common level, beside the pair's gm. A positive real part means the node is damped.

Latch bound
-----------

Without the tank the cross-coupled pair can latch at DC. The differential conductance of node A is read at 1 kHz, without the tank, with the LO gates held at the crossing and 0.4 V above and below it, at every corner and for pMOS fingers from 0.6 to 4.8 um. The widest finger whose least conductance over corners and LO offsets keeps 1 mS is the bound of the later pMOS width sweep, interpolated between sweep points. The chosen pair must keep 1 mS at every corner and offset.

Two DC sweeps check the bound. A voltage source forces A - B from -0.4 to 0.4 V in 2 mV steps, and the circuit has a DC solution wherever that source carries no current. At the bound, rounded down to 10 nm, the sweep must find one solution, and at the first sweep width whose conductance is negative it must find three, each at the corner and LO offset of the least conductance there.

Design limits
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - at
   * - bleed, pMOS current over transconductor current
     - 40 to 50 percent
     - every corner, LO at the crossing
   * - gm of one pMOS device over the gm of M3 and M4
     - under 0.7
     - every corner, LO at the crossing
   * - current of each transconductor
     - 1.6 mA within 5 percent
     - every corner, mean over the LO cycle
   * - core current, bias included
     - at most 3.8 mA
     - ff, mean over the LO cycle
   * - Vds - Vdsat of M1
     - at least 0.1 V
     - ss, ss_bcs and ss_wcs, least over the LO cycle
   * - Vds - Vdsat of every bias device
     - at least 50 mV
     - every corner, LO at the crossing
   * - differential conductance of node A at 1 kHz without the tank
     - at least 1 mS
     - every corner, LO at the crossing and 0.4 V above and below
   * - phase zero of the common-mode impedance
     - 4.311 to 5.269 GHz
     - every corner, and at tt with 2.5 times the spiral's loss

The gain estimate is printed at every corner and aims at 9 dB or more at ss_bcs. It is not a limit of the sizing, because the gain bench measures the gain itself.

Chosen design
-------------

The figures below are from ``make sizing`` at commit 2e8a060, on the kit's models with ngspice 45.

With the pins terminated and the LO running, the first sizing (64 transconductor fingers of 1.2 um, ratio 32, switches of 36 um, the pMOS pair 28 x 0.8 um) missed five limits: M1 carried 1.725 mA on the mean, M1 came within 0.04 V of Vdsat at ss, the pMOS mirror that feeds L was in triode at every corner, the replica switch at the reference was in triode at ff (0.07 V against a Vdsat of 0.19 V), and the reference and sink had 0.04 V at ss (design review findings 21 to 25). The knobs moved are these.

- The LO common level could not rise to give M1 headroom, because the pMOS mirror that feeds L has only VDD - L between its drain and source, and L rises with node A one for one. M1's Vdsat came down instead. The transconductor finger went from 1.2 to 2.4 um with 84 fingers (201.6 um), which lowers the current density from 21 to 7.9 uA/um and M1's Vdsat at ss from 0.22 to 0.18 V.
- The switches went from 36 to 56 um. L - A at the crossing fell from 0.61 V (``make sizing`` at 372fb19) to 0.56 V at tt, and the pMOS mirror needs that headroom.
- The pMOS mirror went to 128 fingers of 4 um at 1 um, in weak inversion, which brings its Vdsat to 0.09 V at ff and 0.15 V at ss.
- The follower at the reference, the feed cascode and the drop resistor were added, for the saturation of the reference's replica switch at ff and the tracking of the bleed over the corners.
- The mirror ratio went from 32 to 28, so that M1's mean current is 1.6 mA.
- RL and the LO drive are unchanged. The bleed at the crossing moved from 42 to 48 percent to 46 to 48 percent.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - MP1, MP2
     - 28 fingers of 0.9 um, l 0.2 um (25.2 um)
     - largest worst-corner margin, 0.16, set by M1's saturation at ss
   * - tank spirals
     - w 8, s 2.1, d 104.87, 4 turns, 181.5 um across, 3.88 nH
     - lossy inductance at tt on the terminated node, highest Q at 4.79 GHz of the even turn counts within 250 um
   * - C_AB
     - one cap_cmim of 15.41 um, 356 fF
     - differential resonance at 2.395 GHz with the node at tt
   * - DC block
     - five cap_cmim of 25.8 um, 5.01 pF
     - series resonance with the spirals in common mode, far under 4.79 GHz

Over the cycle M1 carries 1.580 to 1.635 mA on the mean at every corner, the core draws 3.38 to 3.49 mA with the bias, the pair bleeds 22 to 26 percent on the mean against 46 to 48 percent at the crossing, and M1 keeps at least 0.130 V above Vdsat (ss). At tt the IF sits at 0.71 V on the mean and node A at 0.54 V, at least 0.46 V. Every bias device is at least 60 mV into saturation (the pMOS mirror at ff). The pMOS pair has at most 0.37 of the quad's gm at the crossing.

The terminated node holds 271 fF and 18.8 mS in common mode at tt, against 200 fF and 21.8 mS with the gates tied, so the tank spirals fell from 7.26 nH to 3.88 nH. The phase zero lies between 4.778 and 4.807 GHz over the corners, at 4.774 GHz with 2.5 times the model's loss and at 4.707 GHz with five times. omega C / G is 0.44 at tt. The gain estimate is 10.87 dB at ss_bcs (11.06 dB at the crossing) and 13.20 dB at tt, with an RF coupling divider of 0.90. The differential node keeps at least 11.9 mS of net loss at the crossing and 20.8 mS with the LO held at either extreme.

The chosen pair keeps at least 2.35 mS of differential conductance at 1 kHz. The bound of the pMOS sweep is 1.857 um, where the forced A - B sweep finds one solution (at ss), and the conductance is negative from 3.2 um, where it finds three (at ff). The crossing gm ratio had put the bound at 1.62 um.

The cases quad_mixer, pmos_pair_mixer, ring_pmos_pair_mixer, spiral_mixer and tank_mixer read their sizes from the parameter file. The tank of the sizing takes 0.166 mm2, against 0.238 mm2 for the first sizing's tank. The cases spiral_tank and tank keep the first sizing.

DC currents
-----------

The layout cases size every bus and via stack from the DC current it carries, and they read these currents from ``sizing/mixer.param``, in amperes to four significant digits. Each current is the largest over the five corners and two states: the LO held at its crossing (the operating point), where a block with its LO off sits, and the mean over the LO cycle (the cycle run), which electromigration follows. The node current is read from the 0 V source between node A and the sources of M3 and M4. The IF current is the drain current of M3 and M5, which equals the current of the IFP load at DC because CL carries none.

.. list-table::
   :header-rows: 1

   * - parameter
     - current
     - value (mA)
     - set at
   * - tc_current
     - one transconductor (M1), drain and source
     - 1.635
     - ss_bcs, mean over the cycle
   * - node_current
     - into node A (B) from the switches, M1's current less the pMOS device's
     - 1.238
     - ss_bcs, mean over the cycle
   * - p_current
     - one pMOS injection device (MP1)
     - 0.7032
     - ff, LO at the crossing
   * - if_current
     - each IF output (IFP), the load current of one side
     - 1.238
     - ss_bcs, mean over the cycle

These values are from ``make sizing`` on the tree committed as 88306a6, on the kit's models with ngspice 45, a run that changed no other line of the parameter file or the figure table. The pMOS device carries most at the crossing, where A equals B, and about half of that on the mean, while M1 carries more on the mean. The node and IF currents therefore peak on the mean. The figure table gives each current per corner in milliamperes, with ``_crossing_ma`` from the operating point and ``_mean_ma`` from the cycle (M1's as ``tc_current_crossing_ma`` and ``tc_current_ma``), and the largest of each in the ``all`` column as ``_max_ma``. The unit tests hold node_current plus p_current to M1's current within 1 percent at tt in both states, and if_current to node_current within 0.1 percent at the crossing and 2 percent on the mean.

Figures
-------

.. include:: sizing_table.rst
