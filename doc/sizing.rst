Sizing
======

The mixer core is sized by ``make sizing``, which runs ``sizing/sizing.tcl``. It writes ngspice decks of the core, its bias and the tank spiral with the kit's models, one run folder per deck under ``build/sizing/`` and one ngspice thread per run, at most eight runs at a time (``SIZING_JOBS``), and reads back operating points, means over the LO cycle and small-signal admittances. From these it chooses the transconductor and switch finger counts and the pMOS injection pair, then the split device of the reference, checks that the bias has one state and starts from a cold supply, finds the tank inductance, picks the spiral geometry from the project's spiral model, sizes C_AB and bounds the pMOS width against latching. It prints every figure as ``corner.figure = value``, writes the sizes and the DC currents of the core's terminals to ``sizing/mixer.param`` for the schematics and the layout cases, and ``sizing/table.tcl`` turns the figures into the table at the end of this page. Both files are generated and are committed beside their generators. ``make sizing-check``, part of ``make test``, runs the sizing again and fails if the parameter file differs.

Every figure on this page is from ``make sizing`` at commit d96b77d, on the kit's models with ngspice 45, unless it names another run.

The sizing stops with a message when a run fails, prints no figure that it reads or prints one that is no number (nan included), when a cycle run ends before its last time point, when a supply ramp's record ends early or the bias does not reach its point by the deadline, when the operating points found from different starts differ, when a DC current of a terminal is not positive, when the kit is not installed, and when a design limit below is missed at any corner.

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
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

The gain is held at ss_bcs, where RL is lowest, and the headroom at ss_wcs. The ss_wcs corner equals the specification's ss corner and is printed under both names. ss_cold, ff_hot and ff_wcs are the other crossings that the specification's ranges allow (design review findings 41 to 44): the bias of commit 2e8a060 put the IBIAS pin above the supply at ss_cold, and the latch conductance is least at ff_wcs. Every limit of the sizing is held at all eight.

Core and pins
-------------

Each transconductor (M1, M2) is 112 fingers of 2.4 um at 0.13 um. The switches M3 to M6 are 56 fingers of 2 um each, and the cross-coupled pMOS pair MP1, MP2 28 fingers of 0.95 um at 0.2 um. The loads are four rppd units (2 by 12.1 um) in parallel with four cap_cmim units of 25.8 um on each side, about 400 ohm and 4 pF.

Every deck terminates the pins as the cell will. Each gate line takes its DC through an rppd of 1 by 30 um (about 8 kohm), the LO gates from the LO common level L and the RF gates from the mirror gate n. The signal reaches each LO gate through two cap_cmim units of 25.8 um (about 2 pF) and each RF gate through three, from a 50 ohm source. L is decoupled to VSS by two units and the IBIAS pin by one. The coupling divides the LO, so the switch gates swing about 0.35 V for the bench's 0.4 V peak per side.

Bias and replica
----------------

IBIAS (50 uA) enters the pin m. A replica switch (c, 4 switch fingers, gate at L) passes part of it to the reference (3 fingers of the transconductor's finger), and its source holds the reference's drain one switch gate-source voltage under L, at the level of node A at the LO crossing. The rest of IBIAS leaves the pin through a pMOS (the split, 4 fingers of 2 um at 1 um, gate at the reference's drain, in its own n-well with its source at m) into the mirror gate n, which is the top of a diode of one mirror finger. A switch of 2 fingers (cd, gate at the pin) between n and the diode's drain holds that drain at about node A's level where n lies above it, and passes the current in triode at ff, where n lies below node A. Reference and diode share the gate n and about the same drain level, so IBIAS divides between them as 3 to 1, and each transconductor is 112 / 4 = 28 times IBIAS at the crossing. The pin sits one pMOS source-gate voltage over node A's level, so it follows the supply as node A does, and no gate-source voltage is stacked on the mirror gate's: it sits 0.220 to 0.230 V under VDD at every corner and crossing, with 0.2 V held. The pin is decoupled to VSS by one cap_cmim unit of 25.8 um (about 1 pF). Without it the split and the diode ring against each other with an ideal source on the pin (0.80 V peak to peak on the pin at ss with the LO running and M1's mean at 1.678 mA, in the sizing's cycle deck of the sizes of commit eeffcdb with the unit left out, run outside the committed flow, against 0.5 mV and 1.597 mA with a unit of 12 um, a fifth of the area). The supply ramp with the ideal source finds that ring (test sizing-ring-without-pin-decoupling, commit 0ad0233: L moves 17 mV peak to peak after the deadline at ss without the unit).

The ratio of 28 sets the mean, not the crossing, current. The reference copies M1 at the LO crossing, but with the LO running node A sits about 0.1 V higher on average, and M1 draws about 12 percent more than at the crossing (1.427 mA at the crossing, 1.608 mA on the mean at tt).

The LO common level comes from a replica of node A at the crossing. A sink of 8 mirror fingers (100 uA) draws from node Q. A replica of the pMOS device (2 of its 28 fingers, gate and drain at Q, as the pair is at DC with A equal to B) and a replica switch of 6 switch fingers (gate at L, source at Q) feed Q. A pMOS mirror of 128 fingers of 4 um at 1 um sources 50 uA into L from a feed of 4 mirror fingers. The pMOS mirror runs in weak inversion, because it has only 0.18 V (ff_wcs) to 0.27 V (ss_bcs) between VDD and L. An rppd of 1 by 15 um (about 4 kohm) between L and the replica switch's drain puts that drain at the Vds of the core's switches, and a replica switch (4 fingers, gate at L) cascodes the feed to node A's level. The pair bleeds about 14 x 50 uA of M1's current at the crossing. The replica switches keep the current per finger of the first sizing's replicas as the switch count changes (c and the feed's cascode 2, the L replica 3 and cd 1 at 28 switch fingers).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - fingers
     - finger w (um)
     - l (um)
   * - M1, M2
     - sg13_lv_nmos
     - 112
     - 2.4
     - 0.13
   * - mirror reference
     - sg13_lv_nmos
     - 3
     - 2.4
     - 0.13
   * - diode, sink at Q, feed
     - sg13_lv_nmos
     - 1, 8, 4
     - 2.4
     - 0.13
   * - M3 to M6
     - sg13_lv_nmos
     - 56
     - 2.0
     - 0.13
   * - replica switches (reference drain, diode drain, feed cascode, L)
     - sg13_lv_nmos
     - 4, 2, 4, 6
     - 2.0
     - 0.13
   * - split
     - sg13_lv_pmos, own n-well at its source
     - 4
     - 2.0
     - 1.0
   * - start-up sense
     - sg13_lv_pmos
     - 8
     - 4.0
     - 1.0
   * - start-up hold
     - sg13_lv_nmos
     - 1
     - 0.15
     - 60
   * - start devices (L, n)
     - sg13_lv_pmos
     - 1, 1
     - 0.5, 0.15
     - 1.0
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

The transconductor finger count (84 or 112, the reference, diode, sink and feed scaled with it so that the ratio stays 28 and each bias branch keeps its current), the switch finger count (28, 42 or 56, the replica switches scaled with it) and the pMOS finger width and length (0.9 to 1.2 um and 0.2 or 0.3 um) are chosen together, the set that gives the largest worst-corner margin over all eight corners against six bounds, each scaled to its own limit: the bleed inside 40 to 50 percent, the gm of one pMOS device under 0.7 of the gm of the two switches on its node, every bias device 50 mV into saturation, the IBIAS pin 0.2 V under VDD, the differential conductance of node A at 1 kHz above 1 mS with the LO at the crossing and 0.4 V above and below it, and M1 at the crossing 0.135 V into saturation at the ss corners. That is the limit of 0.1 V with an allowance of 35 mV for the dip that two RF tones add over the cycle, taken from the first design sized with this bias (0.030 V at ss and 0.032 V at ss_cold, in a run of the sizing without the allowance, outside the committed flow); the cycle run with the tones then holds the limit itself. The split's finger count (4 to 12) and length (0.5 or 1 um) are chosen next on the same margin, where they set the pin's headroom against the split's own saturation. The pair's finger count is a multiple of 4, which its common-centroid layout needs.

Start-up
--------

From a cold supply both loops of the bias can stall. With L near 0 V the feed's cascode is off and no current feeds L; with n near 0 V the reference is off, its drain floats up and the split turns off. A copy of 8 of the 128 fingers of the pMOS mirror that feeds L (sense, gate at that mirror's gate) pulls the node s up against a long nMOS (hold, 0.15 by 60 um, gate at VDD) once that mirror carries a sixth or so of its current. Until then s sits near VSS, and two pMOS start devices feed L (0.5 by 1 um) and the mirror gate n (0.15 by 1 um). Biased, s sits at VDD, the start devices are off, and the start-up draws the hold device's current, 0.14 uA (ss) to 0.65 uA (ff), with 1 uA held. The test sizing-startup-hand holds that current at tt to the hold device's square law from its own operating point, gm (Vgs - Vth) / 2, within 25 percent (0.325 uA against 0.346 uA in ``make unit`` at commit eeffcdb).

One state
---------

At every corner the operating point is found three ways, with the sizing's .nodeset, with none and with every node of the netlist set to 0 V, once with the ideal IBIAS source and once with a bench pMOS mirror as the source (1 to 1, 128 fingers of 4 um at 1 um as the device that feeds L, on its own copy of the supply, its reference an ideal 50 uA sink). The three of each source must agree: L and node A within 1 mV and the core current within 1 percent. The supply is then ramped from 0 V in 1 us and in 100 ns with the bench mirror (its reference ramped with the supply) and in 1 us with the ideal source, which rises with the supply. Each ramp's L, node A and core current must be within those tolerances of the operating point of its own source by 2 us after the ramp's end and stay there to the record's end 1 us later; a record that ends early, a response that ends outside the band and one that enters it after the deadline each stop the sizing. The settle measure is tested on an RC step of 100 ns (691 ns to 1 mV), on a response that keeps ringing and on a record that ends early.

The operating points agree within 0.29 mV of L (ss_bcs) and the ramps settle 0.19 to 0.98 us after their end (the 100 ns ramp at ss is the slowest). The same bias without its start devices stalls after the 1 us ramp at tt, with L at 0.08 V 3 us after the ramp against 0.98 V (test sizing-stall-without-startup in ``make unit`` at commit eeffcdb, a test of the measure, not a fault of the product).

The LO cycle
------------

The LO moves every DC figure of the core, so the sizing runs a transient of the core with its bias and no tank at every corner. The LO runs from its 50 ohm sources through the coupling caps as in the benches, with no RF. The run settles for 60 ns, the time the gate feeds need, and is then averaged over 24 whole LO periods (10 ns) at 2 ps steps. It gives the means of M1's current, the pair's current, the switches' current into node A, the IF load current and the supply current, the mean IF common level, the mean and least voltage of node A, the least Vds of the on switch (the one whose gate is higher) and the least Vds - Vdsat of M1. Each run must reach its last time point and print every figure.

The limits on DC currents are held on these means. The bleed and the gm ratio stay at the crossing, because they describe the injection during commutation, which is what the pair is for. The mean bleed is printed beside them and is about half the crossing figure. The on switch is in triode near the LO peak, where its Vds falls to about 0.1 V. It is printed and not held, because a switch in triode at the peak still commutates.

M1 must stay 0.1 V into saturation over the whole cycle at the ss MOS corners. M1 sits lowest at the crossing, and its Vdsat is highest at ss, where VDD is 1.08 V.

At every corner the cycle run is repeated twice. Once with IBIAS from the bench pMOS mirror of the one-state runs, where M1's mean must still be 1.6 mA within 5 percent and M1 0.1 V into saturation at the ss corners. Once with two RF tones of -20 dBm each at 2.400 and 2.401 GHz, from 50 ohm per side with RFN in antiphase, the power referred to 50 ohm at the pins, P = V^2 / (2 x 50 ohm) for the differential peak V (31.6 mV differential peak per tone; each source is raised by the pin's share of its voltage at 2.395 GHz, read from an AC run, 0.907 at ff_wcs to 0.924 at ss_bcs). The tones are set in phase at the middle of a record of 479 LO periods (200 ns, one period of the 5 MHz beat between RF and LO), so the record holds the crest of the envelope (within 5 percent of it at both ends) with the RF at every phase of the LO. M1's least Vds - Vdsat over that record must be 0.1 V at the ss corners; elsewhere it is printed. The tones raise M1's mean by 1 to 2 percent, which is printed and not held.

Saturation column
-----------------

Vds and Vdsat of every bias device (the mirror reference and its diode, the replica switch at the reference, the split, the sink, the feed and its cascode, the pMOS mirror, the pMOS replica and the L replica switch) and of M1, M3 and MP1 are printed from the operating point at the crossing at every corner. Each bias device must be at least 50 mV into saturation. The least margin is 69 mV, the L replica switch at ff_hot. The diode's drain switch cd is left out, because it runs in triode where the mirror gate lies under node A (ff), and the start-up devices are left out, because biased they are off or in triode by design.

Node admittance and tank
------------------------

With the LO held at its common level (the crossing), the admittance of node A is read, from the kit's devices without layout parasitics, in an AC run at 4.79 GHz with a common-mode current into A and B, and at 2.395 GHz with a differential current, as a conductance G and a capacitance C. The node is read with the pins terminated, and once more with the gates tied to their DC level through 0 V sources, as the first sizing had them. Tied, the LO gates reach AC ground only through the replica, so they follow node A and most of the switches' Cgs drops out. The terminated node holds about 70 fF more.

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
   * - current of each transconductor, IBIAS from the bench pMOS mirror
     - 1.6 mA within 5 percent
     - every corner, mean over the LO cycle
   * - core current, bias included
     - at most 3.8 mA
     - ff, ff_hot and ff_wcs, mean over the LO cycle
   * - Vds - Vdsat of M1
     - at least 0.1 V
     - ss, ss_bcs, ss_wcs and ss_cold, least over the LO cycle, also with the bench mirror and with two RF tones of -20 dBm each
   * - Vds - Vdsat of every bias device
     - at least 50 mV
     - every corner, LO at the crossing
   * - IBIAS pin under VDD
     - at least 0.2 V
     - every corner, LO at the crossing
   * - start-up current at the biased point
     - at most 1 uA
     - every corner, LO at the crossing
   * - one state: L, node A, core current from three starts with each source, and after supply ramps of 1 us and 100 ns (mirror) and 1 us (ideal)
     - within 1 mV, 1 mV and 1 percent, by 2 us after the ramp's end
     - every corner
   * - differential conductance of node A at 1 kHz without the tank
     - at least 1 mS
     - every corner, LO at the crossing and 0.4 V above and below
   * - phase zero of the common-mode impedance
     - 4.311 to 5.269 GHz
     - every corner, and at tt with 2.5 times the spiral's loss

The gain estimate is printed at every corner and aims at 9 dB or more at ss_bcs. It is not a limit of the sizing, because the gain bench measures the gain itself.

Chosen design
-------------

The figures below are from ``make sizing`` at commit d96b77d, on the kit's models with ngspice 45, unless a line names another run.

With the pins terminated and the LO running, the first sizing (64 transconductor fingers of 1.2 um, ratio 32, switches of 36 um, the pMOS pair 28 x 0.8 um) missed five limits: M1 carried 1.725 mA on the mean, M1 came within 0.04 V of Vdsat at ss, the pMOS mirror that feeds L was in triode at every corner, the replica switch at the reference was in triode at ff (0.07 V against a Vdsat of 0.19 V), and the reference and sink had 0.04 V at ss (design review findings 21 to 25). The sizing of commit 2e8a060 moved these knobs.

- The LO common level could not rise to give M1 headroom, because the pMOS mirror that feeds L has only VDD - L between its drain and source, and L rises with node A one for one. M1's Vdsat came down instead. The transconductor finger went from 1.2 to 2.4 um with 84 fingers (201.6 um), which lowers the current density from 21 to 7.9 uA/um and M1's Vdsat at ss from 0.22 to 0.18 V.
- The switches went from 36 to 56 um. L - A at the crossing fell from 0.61 V (``make sizing`` at 372fb19) to 0.56 V at tt, and the pMOS mirror needs that headroom.
- The pMOS mirror went to 128 fingers of 4 um at 1 um, in weak inversion, which brings its Vdsat to 0.09 V at ff and 0.15 V at ss.
- A follower at the reference, the feed cascode and the drop resistor were added, for the saturation of the reference's replica switch at ff and the tracking of the bleed over the corners.
- The mirror ratio went from 32 to 28, so that M1's mean current is 1.6 mA.

That bias worked only from its .nodeset and with an ideal IBIAS source (design review findings 41 to 44). From a supply ramp L stayed near 0.1 V; at ss_cold the IBIAS pin sat at 1.236 V, above the 1.08 V supply, because the follower's gate-source voltage was stacked on the mirror gate's, and its operating point at ss_cold collapsed, .nodeset and all (node A at 10 mV, the pin at 3.85 V and 5.67 mA of core current, in the sizing's operating-point deck of commit 823257a run at ss_cold outside the committed flow); a real pMOS source on the pin was 66 mV into triode at ss; and with two RF tones of -20 dBm each M1 came within 0.087 V of Vdsat at ss (finding 44). The repair moved these knobs.

- The follower is gone. The pin takes IBIAS into the reference through its replica switch and into the diode through the split, a pMOS whose gate sits at the reference's drain, so the pin rides one pMOS source-gate voltage over node A's level and 0.220 to 0.230 V under VDD at every corner and crossing (it sat at 1.001 V at tt and 1.026 V at ss, 0.054 V under VDD, at commit 2e8a060). The diode's drain is held at node A's level by a switch finger, so the 3 to 1 division of IBIAS holds over the corners: M1 carries 1.405 to 1.466 mA at the crossing.
- A start-up circuit senses the current of the pMOS mirror that feeds L and feeds L and the mirror gate until it flows. Every corner reaches its point 0.19 to 0.98 us after a supply ramp, and the three operating points of each source agree within 0.29 mV.
- One cap_cmim unit decouples the pin, which damps the ring of the split and the diode with an ideal source on the pin.
- M1's margin under the two RF tones needed about 40 mV more at ss than the design of commit 2e8a060 gave (0.073 V with the new bias on that design's core, in a run with the tones outside the committed flow). Node A could rise only with a wider pMOS pair, and a higher node A raises L, which the pMOS mirror that feeds L cannot follow at ff. The switches doubled to 112 um (56 fingers), with the replica switches scaled with them, which lowers L - A at the crossing from 0.55 to 0.50 V at ss and gives the mirror back its headroom; the pMOS finger widened from 0.9 to 0.95 um; and the transconductors went from 84 to 112 fingers, with the reference, diode, sink and feed scaled so that the ratio stays 28, which lowers M1's Vdsat. The latch conductance at ff_wcs, 1.09 mS against the 1 mS limit, keeps the pMOS finger from widening further.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - M1, M2
     - 112 fingers of 2.4 um, l 0.13 um (268.8 um)
     - largest worst-corner margin, 0.053, with the switches and the pair
   * - M3 to M6
     - 56 fingers of 2 um, l 0.13 um (112 um)
     - as M1
   * - MP1, MP2
     - 28 fingers of 0.95 um, l 0.2 um (26.6 um)
     - as M1
   * - split
     - 4 fingers of 2 um, l 1 um
     - largest worst-corner margin, 0.091, set by the latch conductance at ff_wcs
   * - tank spirals
     - w 8, s 2.1, d 84.7, 4 turns, 161.3 um across, 3.12 nH
     - lossy inductance at tt on the terminated node of the sizing's kit devices, without layout capacitance, highest Q at 4.79 GHz of the even turn counts within 250 um
   * - C_AB
     - one cap_cmim of 16.86 um, 426 fF
     - differential resonance at 2.395 GHz with the node at tt
   * - DC block
     - five cap_cmim of 25.8 um, 5.01 pF
     - series resonance with the spirals in common mode, far under 4.79 GHz

.. list-table:: The bias at every corner: the IBIAS pin from the operating point with the ideal source, M1's mean over the cycle with the ideal source and with the bench mirror, M1's least margin over the cycle without and with the two RF tones, and the start-up's current
   :header-rows: 1

   * - corner
     - IBIAS pin (V)
     - under VDD (V)
     - M1 mean (mA)
     - M1 mean, mirror (mA)
     - M1 margin (V)
     - M1 margin, RF (V)
     - start-up (uA)
   * - tt
     - 0.978
     - 0.222
     - 1.608
     - 1.584
     - 0.338
     - 0.284
     - 0.33
   * - ss
     - 0.856
     - 0.224
     - 1.597
     - 1.582
     - 0.166
     - 0.115
     - 0.14
   * - ff
     - 1.090
     - 0.230
     - 1.618
     - 1.591
     - 0.520
     - 0.465
     - 0.65
   * - ss_bcs
     - 0.851
     - 0.229
     - 1.629
     - 1.613
     - 0.173
     - 0.121
     - 0.14
   * - ss_wcs
     - 0.856
     - 0.224
     - 1.597
     - 1.582
     - 0.166
     - 0.115
     - 0.14
   * - ss_cold
     - 0.860
     - 0.220
     - 1.628
     - 1.581
     - 0.183
     - 0.121
     - 0.34
   * - ff_hot
     - 0.858
     - 0.223
     - 1.600
     - 1.599
     - 0.275
     - 0.230
     - 0.21
   * - ff_wcs
     - 1.093
     - 0.227
     - 1.592
     - 1.565
     - 0.514
     - 0.459
     - 0.65

Over the cycle M1 carries 1.592 to 1.629 mA on the mean at every corner, the core draws 3.39 to 3.46 mA with the bias, the pair bleeds 20 to 25 percent on the mean against 44 to 48 percent at the crossing, and M1 keeps at least 0.166 V above Vdsat (ss). With the bench mirror on the pin M1 carries 1.565 (ff_wcs) to 1.613 mA (ss_bcs), and with the two RF tones it keeps at least 0.115 V at ss and 0.121 V at ss_bcs and ss_cold, node A falling to 0.288 V at ss and 0.251 V at ss_cold. At tt the IF sits at 0.70 V on the mean and node A at 0.56 V, at least 0.48 V. Every bias device is at least 69 mV into saturation (the L replica switch at ff_hot). The pMOS pair has at most 0.30 of the quad's gm at the crossing.

In the sizing's deck, the terminated node holds 369 fF and 22.0 mS in common mode at tt, against 286 fF and 23.6 mS with the gates tied; the wider switches and transconductors raised it from the 271 fF of commit 2e8a060, and the spirals fell from 3.88 to 3.12 nH. In the same deck, the phase zero lies between 4.722 (ss_cold) and 4.822 GHz (ff_hot) over the corners, at 4.771 GHz with 2.5 times the model's loss and at 4.687 GHz with five times. On the extracted cells the node holds more capacitance, and the sized tank's phase zero falls below the specification's window (failing). omega C / G is 0.51 at tt. The gain estimate is 10.95 dB at ss_bcs (10.97 dB at the crossing) and 13.29 dB at tt, with an RF coupling divider of 0.87 at tt. The differential node keeps at least 15.9 mS of net loss at the crossing and 30.2 mS with the LO held at either extreme.

The chosen pair keeps at least 1.09 mS of differential conductance at 1 kHz (ff_wcs). The bound of the pMOS sweep is 1.0 um, where the forced A - B sweep finds one solution (at ff_wcs), and the conductance is negative from 1.8 um, where it finds three (at ff_wcs). With ff_wcs among the corners and the wider switches the bound fell from the 1.857 um of commit 2e8a060, so the pMOS width sweep has little room above the design point.

The cases quad_mixer, ring_quad_mixer, pair_mixer, ring_pair_mixer, pmos_pair_mixer, ring_pmos_pair_mixer, spiral_mixer, tank_mixer and res_if_load read their sizes or currents from the parameter file; pair_mixer folds the 112 fingers into 4 rows. The cases spiral_tank and tank keep the first sizing.

DC currents
-----------

The layout cases size every bus and via stack from the DC current it carries, and they read these currents from ``sizing/mixer.param``, in amperes to four significant digits. Each current is the largest over the eight corners and two states: the LO held at its crossing (the operating point), where a block with its LO off sits, and the mean over the LO cycle (the cycle run), which electromigration follows. The node current is read from the 0 V source between node A and the sources of M3 and M4. The IF current is the drain current of M3 and M5, which equals the current of the IFP load at DC because CL carries none.

.. list-table::
   :header-rows: 1

   * - parameter
     - current
     - value (mA)
     - set at
   * - tc_current
     - one transconductor (M1), drain and source
     - 1.629
     - ss_bcs, mean over the cycle
   * - node_current
     - into node A (B) from the switches, M1's current less the pMOS device's
     - 1.303
     - ss_cold, mean over the cycle
   * - p_current
     - one pMOS injection device (MP1)
     - 0.7012
     - ff_wcs, LO at the crossing
   * - if_current
     - each IF output (IFP), the load current of one side
     - 1.303
     - ss_cold, mean over the cycle

These values are from ``make sizing`` at commit d96b77d. The pMOS device carries most at the crossing, where A equals B, and about half of that on the mean, while M1 carries more on the mean. The node and IF currents therefore peak on the mean. The figure table gives each current per corner in milliamperes, with ``_crossing_ma`` from the operating point and ``_mean_ma`` from the cycle (M1's as ``tc_current_crossing_ma`` and ``tc_current_ma``), and the largest of each in the ``all`` column as ``_max_ma``. The unit tests hold node_current plus p_current to M1's current within 1 percent at tt in both states, and if_current to node_current within 0.1 percent at the crossing and 2 percent on the mean.

Figures
-------

.. include:: sizing_table.rst
