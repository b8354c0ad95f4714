The inductor2 model
===================

The kit has no model for its spirals, so ``models/inductor2.spice`` holds the project's own subcircuit for the two-terminal symmetric spiral that ``ermine::spiral`` draws. It is analytical, because no field solver is installed. A netlist calls it as the kit's symbol does, with the sizes in um::

    X1 A X VSS inductor2 w=6 s=2.1 d=167.4 nr_r=5

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - w
     - 2
     - trace width in um, at least 2
   * - s
     - 2.1
     - space between turns in um, at least 2
   * - d
     - 20
     - inner diameter in um, inner edge to inner edge of the innermost turn
   * - nr_r
     - 1
     - turns, a whole number
   * - cplate
     - 1
     - 1 for the plate capacitance to SUB, 0 where the wiring holds it (the own extracted netlist)
   * - lead
     - 0
     - length of each TopMetal2 lead in um, which the netlist does not carry
   * - fringe
     - 31e-18
     - rim capacitance in F per um of outer and inner rim; 0 leaves the area part alone

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - P, M
     - the two ends of the spiral (LA and LB of the layout)
   * - SUB
     - substrate, the far side of the plate capacitance

A geometry outside these limits makes ngspice stop with an error on the model's resistor.

Expressions
-----------

The outer diameter is d_out = d + 2 nr_r w + 2 (nr_r - 1) s, and turn k (0 outermost) has the centreline side a_k = d_out - w - 2 k (w + s). The inductance is the modified Wheeler expression of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", JSSC 1999) for a square spiral,

    L = 2.34 mu0 nr_r^2 d_avg / (1 + 2.75 rho),   d_avg = (d_out + d) / 2,   rho = (d_out - d) / (d_out + d).

The centreline length is the sum of the turns' sides, less the opening of w + s for the leads, plus the two leads and the crossings, as ``ermine::spiral`` draws them. At each crossing the TopMetal2 branch jogs by w + s along the vertical axis, and the TopMetal1 branch goes in, along and out by w + s each, with a group of TopVia2 at each end. The netlist carries no lead, so the drawn leads (1.5 w plus the 30 um keep-out each) are left out unless ``lead`` is given. A group holds as many 0.9 um cuts as fit in a w by w square at the kit's space and enclosure. The resistance at DC is the sheet resistance of each layer times its length over its printed width (drawn width plus the kit's line width delta), plus 1.1 ohm per cut over the groups.

The skin effect is that of a strip of thickness t fed from both faces, Z = R_dc x coth(x) with x = (1 + j) t / (2 delta). Three parallel R-L sections per layer, in series with R_dc, follow it within 0.01 percent in R up to (t / delta)^2 = 40, which is 37 GHz on TopMetal2. Their values are fixed multiples of R_dc and of the layer's corner rsh / (pi mu0 t), fitted by ``models/skin_ladder.py``. At 4.79 GHz the skin depth is 1.32 um in TopMetal2 and 1.38 um in TopMetal1, and R rises by 13.9 and 2.4 percent. The sections lower L by their internal inductance at high frequency, so the main inductor is the Wheeler value less that of the strips and the model reads the Wheeler value at low frequency. Every resistor carries its layer's temperature coefficient and the section inductors do not, so the skin corners move with the resistivity as the simulator temperature changes. R at DC is 37 percent higher at 125 C and 25 percent lower at -40 C than at 27 C.

The plate capacitance is the drawn metal area over 11.23 um of oxide (relative permittivity 4.1) for TopMetal2 and 6.43 um for TopMetal1, with the fringe of the outer and inner rims at Magic's 31 aF/um of TopMetal2 perimeter, half from P and half from M to SUB. For w 6, s 2.1, d 167.4, nr_r 5 the rims add about 51 fF to 81 fF of area capacitance, so a tank tuned on the area alone would be tuned about 7 percent high. The model has no substrate resistance.

Accuracy and what is left out
-----------------------------

For the geometries below the Wheeler value lies 2 to 10 percent above the Greenhouse sum over the same centreline, the most for the small spiral with the narrow hole, and the tests hold the two within 10 percent. The kit's sheet resistance spans 7.5 to 14.5 mohm on TopMetal2 around its 11 mohm target, so R at DC on silicon can differ from the model by a third.

The model leaves out three effects, which make it optimistic.

.. list-table::
   :header-rows: 1

   * - effect
     - estimate at 4.79 GHz for w 6, s 2.1, d 167.4, nr_r 5
     - source of the estimate
   * - current crowding across the width (proximity of the other turns and the strip's own edges)
     - 1.34 times the modelled TopMetal2 resistance, 1.84 times at w 10, nr_r 7, more on the inner turns
     - ``python3 models/crowding.py``, a 2D filament sum over the winding's cross-section
   * - substrate loss
     - 0.42 mS at the P end, a Q of 7.9 on its own
     - hand estimate, 50 ohm cm under the spiral taken as rho / (2 D), about 1 kohm, in series with the plate capacitance
   * - capacitance between turns and at the crossings, and the fringe of the turns' inner edges
     - not estimated; the neighbouring turns shield the inner edges
     - none

With crowding and substrate loss together the Q of this spiral at 4.79 GHz comes to about 6, against the model's 30. A tank placed at 2.5 times the model's loss therefore still rests on a loss that is optimistic by about a factor of two. The own extracted netlist runs the model with cplate=0 and puts the model's plate and rim capacitance, read from ngspice, on its top-level capacitors Cplate, since Magic gives no fringe from TopMetal2 to the substrate.

Figures
-------

Each spiral was run alone at 27 C with M and SUB grounded. L is read from the impedance at 1 MHz, R and Q at 4.79 GHz without the plate capacitance, and "Q with plate" with it, as one port from P. The plate capacitance is that of both ends, and the self-resonance is the zero of the impedance's phase seen from P. The Greenhouse column is the sum over the centreline that the model assumes (``greenhouse.reference_centreline``, no leads).

.. list-table::
   :header-rows: 1

   * - w, s, d, nr_r (um)
     - across (um)
     - L (nH)
     - Greenhouse (nH)
     - R DC (ohm)
     - R 4.79 GHz (ohm)
     - Q
     - Q with plate
     - plate C (fF)
     - self-resonance (GHz)
   * - 6, 2.1, 167.4, 5
     - 244.2
     - 10.00
     - 9.54
     - 8.92
     - 10.00
     - 30.1
     - 11.9
     - 133.4
     - 6.17
   * - 6, 2.1, 120.4, 6
     - 213.4
     - 10.00
     - 9.42
     - 9.02
     - 10.06
     - 29.9
     - 13.3
     - 122.3
     - 6.44
   * - 7, 2.1, 120.7, 6
     - 225.7
     - 10.00
     - 9.42
     - 8.16
     - 9.08
     - 33.1
     - 11.9
     - 141.2
     - 5.99
   * - 8, 2.1, 120.8, 6
     - 237.8
     - 10.00
     - 9.43
     - 6.97
     - 7.80
     - 38.6
     - 10.4
     - 161.0
     - 5.61
   * - 9, 2.1, 120.5, 6
     - 249.5
     - 10.00
     - 9.43
     - 6.45
     - 7.22
     - 41.7
     - 7.4
     - 181.6
     - 5.28
   * - 10, 2.1, 82.4, 7
     - 247.6
     - 10.00
     - 9.49
     - 5.98
     - 6.70
     - 44.9
     - 4.3
     - 199.8
     - 5.03
   * - 8, 2.1, 100, 3
     - 156.4
     - 2.11
     - 1.95
     - 2.52
     - 2.82
     - 22.5
     - 20.9
     - 73.5
     - 18.13
   * - 10, 2.1, 200, 2
     - 244.2
     - 2.05
     - 2.02
     - 2.11
     - 2.38
     - 25.9
     - 23.1
     - 113.8
     - 14.78
   * - 6, 2.1, 55, 4
     - 115.6
     - 2.03
     - 1.84
     - 3.46
     - 3.81
     - 16.0
     - 15.3
     - 49.5
     - 22.61

The table was made by ``python3 models/inductor_table.py`` at commit 781219c, with PDK=ihp-sg13g2 and ngspice 45.

The tank spiral
---------------

The recommended tank spiral is w 6, s 2.1, d 167.4 and 5 turns, 10.0 nH and 244.2 um across. Wider traces raise the model's series Q (46 at w 10), but their plate capacitance brings the self-resonance towards 4.79 GHz, so the Q seen from P with the plate stays at 19 to 20 from w 6 to w 8 and falls beyond. They also crowd their current more and lose more into the substrate, neither of which the model shows. Of the two 6 um spirals, the five turns over the wider hole keep the inner turns farther from the centre, where crowding is worst. With about 80 fF of devices at the node and 40.5 fF of plate at P, 4.79 GHz needs about 9.5 nH once the DC block is counted, which the sizing code sets through d.

Tests
-----

``tests/python/test_inductor_model.py`` runs the model in ngspice, one thread and one folder per run under ``build/run/ngspice/inductor2/``. It holds L to a hand Wheeler value within 1 percent and to the Greenhouse sum over ``tests/cases/spiral_ref.segments`` within 10 percent, R at DC to a hand sheet-resistance sum within 2 percent, R at 4.79 GHz to the hand skin-effect value within 10 percent, R at 125 C and -40 C to the temperature coefficients within 1 percent, the plate capacitance to the hand area within 10 percent, the resonance with 100 fF to 1/(2 pi sqrt(L C)) within 2 percent, Q at 4.79 GHz to omega L / R within 5 percent, and the loss in a transient run to the AC value within 2 percent. Half the turns of a spiral at the same outer size keep about 0.4 of its inductance, not a quarter, because the turns that stay are the wider ones, and the Greenhouse sum agrees within 10 percent. A missing or garbled parameter, a broken segments file, an ngspice error and a figure that a run does not print all fail the measuring code.

The tests of the built spirals read ``build/spice/CELL.spice`` and ``build/cases/CELL.segments`` of spiral_tank, spiral_half and spiral_small. They hold the model's length to the sum of the drawn pieces within 2 percent, its L to their Greenhouse sum within 10 percent and its TopVia2 resistance to the drawn cuts within 10 percent, and they fail while those files are missing.
