Generators
==========

Every generator is one Tcl proc in its own file under ``lib/``, loaded into the namespace ``ermine`` by ``lib/ermine.tcl``. A generator draws into Magic's edit cell on the 5 nm grid with the lower left corner of its bounding box at the origin, and returns a dict with the bounding box (``bbox``, in um), the mirror axis where the cell has one (``axis``), the port order of its netlist (``ports``), the name of its bulk port (``bulk``) and each terminal as ``layer x0 y0 x1 y1`` in um. Port labels are placed on metal drawn in the cell itself. A second proc of the same file, ``ermine::NAME_netlist CELL PARAMS``, writes the matching ``.subckt`` with one kit device per finger. Dummies are left out of the netlist, because LVS drops shorted devices.

Transistors come from the kit's Magic generator (``magic::gencell_makecell sg13g2::TYPE``) as one row of fingers with poly contacts on one side. ``lib/row.tcl`` places such a row, drops a Metal1 stub with its Via1 cuts from every diffusion column and every gate to its Metal2 row, and straps dummy gates to the column at their end of the row. The pair, the mirror and the quad are drawn with it, and the pair and the mirror share its cell of one or more rows, each over its own bulk tap row.

Current density
---------------

Each case states the DC current of every port that carries one (``currents`` in its case file, net and amperes), and the pair, the mirror, the quad and the resistor array size their wiring from it by the kit's limits in ``lib/current_limits.txt``. The limits are those of the SG13G2 Process Specification, section 2.15 (Maximum Current Densities), which states them for a lifetime of 11 years at 105 C and gives no figure or derating for 125 C.

.. list-table::
   :header-rows: 1

   * - layer
     - limit
   * - Metal1
     - 0.36 mA at 0.16 to 0.36 um, 1 mA/um above
   * - Metal2 to Metal5
     - 0.6 mA at 0.2 to 0.3 um, 2 mA/um above
   * - TopMetal1, TopMetal2
     - 15 and 16 mA/um
   * - Cont
     - 0.3 mA per cut
   * - Via1 to Via4
     - 0.4 mA per cut
   * - TopVia1, TopVia2
     - 1.4 and 10 mA per cut

A bus is sized for the whole current of its net leaving at either end, since the cell does not know which end the block's wiring takes, and a bus that carries current has a pin at both ends. Every stub of a carrying net lands on its bus with two Via1 cuts stacked across it, so its bus is at least 0.61 um wide, and every via stack of a carrying branch has at least two cuts. Nets that carry no DC current (gates, LO lines) keep single cuts and the width of ``bus``. The cut arrays fill whole columns, so a stack stays its own mirror image. ``make check`` holds every built case to the same limits (README, own checks).

Cut counts are rounded up from the current, and widths are rounded up to the 10 nm grid. For example, the quad_mixer source bus carries the sizing's node current of 1.303 mA (``make sizing`` at commit d96b77d), which needs 0.652 um of Metal2 and is drawn 0.66 um wide (test quad-sized-mixer).

ermine::pair
------------

Two matched devices in common-centroid order. Two-finger units (source, drain, source) are placed A B B A along the row, so both centroids lie on the vertical axis and both row ends are source. Dummy fingers at both ends of every row have gate, source and drain on S. A bulk tap row under the buses ties the substrate (nMOS) or the n-well (pMOS), so the cell meets LU.b and LU.a on its own. Drains and the source run on Metal2 rows below the devices and the gates on Metal2 rows above them.

With ``rows`` above 1 the fingers are folded into rows of equal length stacked upwards, A B B A in the first row, B A A B in the second and so on, so A and B also alternate across the rows. Each row keeps its own dummies and its own tap row, and the tap rows are joined by Metal1 at both ends of the cell. The rows above the middle of the cell are mirror images in y of those below it, so every other row is drawn upside down with its tap row on top, and the middle row of an odd count gets an empty strip over its gate buses as tall as the difference between its two sides. Every row holds as many fingers of A as of B, so both centroids lie on the centre of the cell's bounding box in both axes. Every net then runs on a Metal3 strap at each end of the cell, which joins its buses in all rows through Via2 stacks sized from each row's share of the current, and each strap carries a pin at its top end. The design-size transconductor cases are folded (pair_n77_l013 and pair_mixer in 4 rows), so that the cell's sides stay within 4 to 1.

With ``wiring cross`` each gate row is joined to the other device's drain row by Metal3 straps at both ends of the row (G1 to D2 on the outer strap, G2 to D1 on the inner one). The straps are repeated at both ends, so the cell stays a mirror image of itself. This is the cross-coupled pMOS injection pair MP1, MP2 of the mixer, with S and B both on VDD in use.

A pMOS pair sits in one n-well rectangle that covers the row and the tap row, 0.31 um beyond the diffusion.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - type
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos
   * - w
     - none
     - finger width in um, at least 0.3 and on the 10 nm grid
   * - l
     - 0.13
     - gate length in um, at least 0.13 and on the 10 nm grid
   * - fingers
     - none
     - fingers per device, a multiple of 4
   * - dummies
     - 2
     - dummy fingers at each end
   * - wiring
     - straight
     - ``straight``, or ``cross`` for gate of A on D2 and gate of B on D1
   * - bus
     - 0.3
     - width of the Metal2 rows in um, at least 0.3, for nets that carry no current
   * - rows
     - 1
     - rows of fingers; fingers must be a multiple of 4 times rows
   * - currents
     - none
     - DC current of each port in A, which sizes the buses, straps and stacks

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - D1, D2
     - drains of devices A and B
   * - G1, G2
     - gates of devices A and B (straight wiring only)
   * - S
     - common source, also the dummies
   * - B
     - bulk, the tap row on Metal1

ermine::quad
------------

The cross-coupled switching quad of a Gilbert cell, four sg13_lv_nmos switches of equal size.

.. list-table::
   :header-rows: 1

   * - switch
     - drain
     - gate
     - source
   * - M3
     - IFP
     - LOP
     - A
   * - M4
     - IFN
     - LON
     - A
   * - M5
     - IFP
     - LON
     - B
   * - M6
     - IFN
     - LOP
     - B

The quad is two rows of fingers mirrored in y about a routing channel. The upper row holds M3 on the left and M4 on the right, both on source A. The lower row holds M6 on the left and M5 on the right, both on source B, with its poly contacts at the bottom. Each row has its dummies at both ends, strapped to its own source. The Metal2 source buses (A, B) and the drain buses run in the channel, and the LO buses run along the top and bottom edges.

Mirrored about the vertical axis, the layout maps M3 onto M4 and M6 onto M5. LOP then lies wholly on the left and LON wholly on the right, joined top to bottom by a Metal3 strap each, so the two LO nets are mirror images with the same length, layers, vias and coupling to A, B and their own IF side. A net that crosses the axis is mapped onto itself, so a layout in which the mirror exchanges two nets can't have either of them cross the axis. In a Gilbert quad one pair of exchanged nets must cross, and this generator lets IFP and IFN do so because they carry only the IF. They cross in the channel, each on a Metal4 bar of its own that two Via3 stacks join to its two Metal3 straps, IFP to the inner pair and IFN to the outer. Both bars span the outer straps, and the IFP bar passes over the IFN straps without a cut, so each net has two Via2 stacks, two Via3 stacks, two straps of the same length and one bar of the same length, with every metal shape mirrored. Only the four Via2 stacks that land the straps on the drain buses have no mirror image. The symmetry check leaves out exactly those, listed by their boxes in ``checks/layout.toml``, and holds IFP and IFN to the same metal area on every layer and the same cuts. The two bars sit at different heights in the channel, so their coupling is not the same: in signoff's pex netlist of quad_mixer (clean-clone ``bash .ci/run`` at commit 302e2d6) IFN has 2.685 fF to VSS and IFP 2.549 fF, while their coupling to A and B agrees within 0.2 percent.

Each source bus carries its whole node current and is pinned at both ends. Each drain bus, strap, stack and bar carries half of its IF current, the share of one row. With the sizing's currents of commit 302e2d6 (quad_mixer: 1.238 mA per source node and per IF output, as built in the clean-clone ``bash .ci/run`` at that commit) the source buses were 0.62 um wide, the drain buses 0.61 um (two stacked Via1 cuts), the straps and bars 0.31 um, and each Via2 and Via3 stack had two cuts. The bias repair raised both currents to 1.303 mA, and the source buses to 0.66 um; each Via2 and Via3 stack of the crossover still has two cuts (test quad-sized-mixer).

A p+ tap row along the bottom edge ties the substrate.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - w
     - none
     - finger width in um, at least 0.3 and on the 10 nm grid
   * - l
     - 0.13
     - gate length in um, at least 0.13 and on the 10 nm grid
   * - fingers
     - none
     - fingers per switch, even and at least 2
   * - dummies
     - 2
     - dummy fingers at each end of each row
   * - bus
     - 0.3
     - width of the Metal2 buses in um, at least 0.3, for nets that carry no current
   * - currents
     - none
     - DC current of each port in A, which sizes the buses, straps, bars and stacks

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - IFP, IFN
     - Metal4
     - IF outputs, on their crossover bars at the axis
   * - LOP, LON
     - Metal3
     - LO inputs, on the left and right straps
   * - A, B
     - Metal2
     - source nodes, to the transconductors and the tank, pinned at both ends
   * - VSS
     - Metal1
     - substrate, the tap row

ermine::mirror
--------------

An interdigitated current mirror of ratio 1:N, drawn in the same two-finger units as the pair (source, drain, source). The order of units along the row is a palindrome, so the centroids of the reference and the output lie on the same vertical axis. A single reference unit sits in the middle of the row, which needs an even ratio. Otherwise the reference units are spread evenly over each half. Dummy fingers at both ends have gate, source and drain on S, and the bulk tap row is drawn as for the pair.

The mirror and the transconductor pair take the same finger width and length, so the transconductors run at the mirror's current density. The design-size cases use 1.2 um fingers. With 50 uA into one reference unit of two fingers, 64 output fingers (76.8 um) carry 1.6 mA, and the pair case pair_n77_l013 draws each transconductor in the same 64 fingers.

With ``wiring diode`` the gate row is strapped to the reference drain row by Metal3 straps at both ends of the row, as in the cross-coupled pair. With ``wiring gate`` the gate is a port of its own, for a reference whose drain is held at the level of the quad's source node by a replica.

With ``rows`` above 1 the units are folded as the pair's fingers are, each row a palindrome with its own dummies and tap row. The reference units sit in the middle row of an odd row count, or shared by the two middle rows of an even one, and the output units are spread over the rest, so both centroids lie on the centre of the cell. The straps, pins and stacks are drawn as for the folded pair. mirror_1to32 is drawn in 3 rows.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - type
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos
   * - w
     - none
     - finger width in um, at least 0.3 and on the 10 nm grid
   * - l
     - 0.13
     - gate length in um, at least 0.13 and on the 10 nm grid
   * - ratio
     - none
     - output units per reference unit
   * - units
     - 1 for an even ratio, else 2
     - reference units of two fingers each; ratio and units may not both be odd
   * - dummies
     - 2
     - dummy fingers at each end
   * - wiring
     - diode
     - ``diode``, or ``gate`` for a separate gate port
   * - bus
     - 0.3
     - width of the Metal2 rows in um, at least 0.3, for nets that carry no current
   * - rows
     - 1
     - rows of units; the units must fill the rows evenly, with the reference units in the middle
   * - currents
     - none
     - DC current of each port in A, which sizes the buses, straps and stacks

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - REF
     - reference drain, also the gate with diode wiring
   * - OUT
     - output drain
   * - G
     - common gate (gate wiring only)
   * - S
     - common source, also the dummies
   * - B
     - bulk, the tap row on Metal1

ermine::ring_sub
----------------

A closed p+ substrate ring (pSD diffusion, contact rows and Metal1 on all four sides) around a box. Rows of contacts on the left and right sides stop a contact space short of the top and bottom rows, so that the cut arrays of two sides never come closer than the contact space.

ermine::ring_nwell
------------------

A closed n+ ring in n-well, drawn as the substrate ring with n+ diffusion. The n-well covers the ring and its whole hole, 0.31 um beyond the diffusion, so the ring is the well tie of the pMOS devices inside and their own wells merge with it.

Both rings take the same parameters and have one port, named after the bulk port of the cell inside (B for a pair, VSS for a quad), on Metal1 at the lower left corner. A ring is a wire, so its netlist is a subcircuit that passes the inner cell's ports through.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - around
     - none
     - box to surround, ``x0 y0 x1 y1`` in um (the case builder passes the inner cell's bounding box)
   * - gap
     - 0.5
     - space from the box to the inside of the ring in um, at least 0.3
   * - width
     - 0.5
     - ring width in um, wide enough for the contact rows
   * - rows
     - 1
     - contact rows across the width

ermine::res_array
-----------------

A row of rppd units of one size from the kit's generator (``magic::gencell_makecell sg13g2::rppd`` with ``bar 0`` and no guard ring), joined in series or in parallel, with dummy units at both ends. The units stand side by side at the kit's own spacing of 0.48 um, and each keeps the poly contacts, Via1 cuts and Metal2 pads that the kit draws on its heads. Metal2 straps over these pads join the units. In series the string runs down the first unit and up the second, so each strap joins two neighbouring heads, alternately at the bottom and at the top. In parallel one Metal2 bus joins all top heads (A) and another all bottom heads (B). A tap takes the strap after the given number of units from A as port TAP.

A p+ tap row along the bottom edge is the substrate terminal of every unit. Each dummy is tied to it by a Metal1 strap down its length, and a Metal2 strap joins the dummy's two head pads, because a lone pad of a narrow unit is under the Metal2 area rule. Both ends of a dummy are then on VSS, so LVS drops it, and the netlist leaves it out.

Magic writes rppd without EXTBlock (111/0), and without that layer neither the kit's LVS nor Magic's own GDS reader finds a resistor. The generator therefore sets the cell property ``MASKHINTS_EXTBLOCK``, which Magic's GDS output writes as EXTBlock, to one box that encloses the poly of every unit by 0.18 um. A box per unit would leave gaps of 0.12 um, under the EXTBlock space of 0.31 um.

The stated DC currents (``currents``, net and amperes) size the Metal2 straps by the limits of lib/current_limits.txt: each strap is as tall as ``ermine::line_width Metal2`` makes it for its current, never under 0.3 um. In series the units from A to the tap carry the current of A and the rest that of B, the larger of both without a tap. In parallel each unit carries its share, and each band the whole current of its port, with a pin at each end of a band that carries current. With no current stated the drawing is the one above.

The kit draws one row of Cont and one row of Via1 cuts on each head: floor((w + 0.04) / 0.34) contacts and floor((w + 0.07) / 0.41) vias across a head w um wide. The generator refuses a current that needs more cuts per head than that, at 0.3 mA per contact and 0.4 mA per via, and at least two of each where the head is wide enough for two. Where the kit draws a single Via1 cut (w under 0.75 um) and current flows, a second cut stands 0.41 um further out on Metal1 drawn past the head, on every unit, and the straps over the heads grow to 0.6 um to cover it. No contact can be added: Rppd.c holds every contact of a head at 0.20 um from SalBlock, so a head under 0.64 um wide keeps the kit's single contact and is held to its 0.3 mA.

The nominal value comes from the kit's ngspice models at the typical corner (``res_typ`` in cornerRES.lib, the rppd subcircuit and its r3_cmc model in resistors_mod.lib). A unit of w by l um has

    R = 260 l / (w + 0.012) + 70 / w ohm,

with a sheet resistance of 260 ohm, a width 6 nm wider in the subcircuit and another 6 nm in the model, and an end resistance of 35e-6 ohm m over the drawn width at each end. The array has ``units`` times that in series and one ``units``-th in parallel. The generator returns it as ``value``, and ``ermine::res_array_value PARAMS`` gives it without drawing.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - type
     - rppd
     - rppd, the only resistor of the library
   * - w
     - none
     - unit width in um, at least 0.5 and on the 10 nm grid
   * - l
     - none
     - unit length in um, at least 0.5 and on the 10 nm grid
   * - units
     - none
     - active units, at least 1
   * - wiring
     - series
     - ``series`` or ``parallel``
   * - dummies
     - 1
     - dummy units at each end
   * - tap
     - 0
     - units between A and TAP in series wiring, from 1 to units - 1, or 0 for no tap
   * - currents
     - none stated
     - DC current of each port in amperes, as net and value, from 0 to 1

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - A
     - Metal2
     - first end, the top head of the first unit (series) or the top bus (parallel), pinned at both ends of a bus that carries current
   * - B
     - Metal2
     - second end, the free head of the last unit (series) or the bottom bus (parallel), pinned as A
   * - TAP
     - Metal2
     - the strap after ``tap`` units from A, only with a tap
   * - VSS
     - Metal1
     - substrate, the tap row, also the dummies

ermine::cap_array
-----------------

A row of cap_cmim units of one size from the kit's generator (``magic::gencell_makecell sg13g2::cap_cmim``), all in parallel. The kit's generator is called without a guard ring, since ``guard 1`` would make the unit a cap_rfcmim. The units stand at the kit's own spacing, their Metal5 bottom plates 0.6 um apart, and Metal5 strips fill these gaps, so the bottom plates form one plate (BOT). A TopMetal1 bar takes each top plate up to a TopMetal1 strap above the row, where two TopVia1 cuts land the strap on a Metal5 pad that carries the port TOP. The strap stays 1.7 um from the top plates, clear of the TopMetal1 notch rule.

The nominal value comes from the cmim_core model of capacitors_mod.lib at the typical corner (``cap_typ`` in cornerCAP.lib), 1.5 fF/um2 over the plate and 0.04 fF/um along its edge, so a unit of w by l um has

    C = 1.5 w l + 0.08 (w + l) fF.

The array has ``units`` times that. The 55 mOhm in series with each unit is left out. The generator returns the value in fF as ``value``, and ``ermine::cap_array_value PARAMS`` gives it without drawing. The cell has no substrate port.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - type
     - cap_cmim
     - cap_cmim, the only capacitor of the library
   * - w
     - none
     - plate width along the row in um, from 2 to 30 and on the 10 nm grid
   * - l
     - none
     - plate length across the row in um, from 2 to 30 and on the 10 nm grid
   * - units
     - none
     - units in parallel, at least 1

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - TOP
     - Metal5
     - top plates, on the pad under the TopMetal1 strap; first on each netlist line
   * - BOT
     - Metal5
     - bottom plates, at the lower left corner

ermine::spiral
--------------

A symmetric two-terminal square spiral on TopMetal2 with one TopMetal1 crossunder at each crossing, drawn so that the kit's KLayout LVS deck reads it as its ``inductor2``. Turn 0 is the outermost turn. Each turn is a square ring that the vertical axis splits into a left and a right half. The halves of turn k cross to those of turn k + 1 on the axis, at the top for even k and at the bottom for odd k, so turn 0 crosses to turn 1 at the top. The innermost turn joins its own two halves on the side where it has no crossing.

At a crossing the half that comes from the left side of the outer turn stays on TopMetal2 and jogs inward by one pitch on the axis. The other half ends in a pad of w by w, drops through a group of TopVia2 cuts onto a TopMetal1 crossunder of width w and comes up again through a second group on the far side of the jog. The crossings are drawn without 45-degree edges. The pads stop s short of the jog, so every TopMetal2 space at a crossing is exactly s and no TopMetal2 is narrower than w. The deck then measures w and s as drawn, finds each crossing's jog joining two halves into one TopMetal2 piece, and counts nr_r pieces in all.

Both leads leave the bottom of turn 0 at s apart, LA on the left and LB on the right. They run down through the keep-out and end in a stub of length w below the IND marker, where the port labels sit. A p+ tap under the stubs ties the substrate, so the substrate terminal of the device is the port VSS.

The IND marker (27/0) covers the spiral and its keep-out. The deck also needs an IND pin (27/2) across the marker's edge on each lead, the pin names LA and LB (27/25) on those pins and the device text ``inductor2`` (63/0) inside the marker. Magic has no layer that it writes to any of these, so the generator writes them into a small GDS file of its own, reads that file back after ``gds readonly true`` as the cell CELL_ind and places it in the spiral. Magic copies a read-only cell unchanged into the GDS that it writes.

The deck derives the inner diameter from the outer extent as d_out - 2 (nr_r - 1) s - 2 nr_r w, and the generator draws

    d_out = d + 2 nr_r w + 2 (nr_r - 1) s.

The generator returns the modified-Wheeler inductance of the drawn square in nH as ``value``,

    L = 2.34 mu0 nr_r^2 d_avg / (1 + 2.75 rho),

with d_avg = (d_out + d) / 2 and rho = (d_out - d) / (d_out + d). ``ermine::spiral_value PARAMS`` gives it without drawing.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - type
     - inductor2
     - inductor2, the only inductor of the library
   * - w
     - none
     - trace width in um, from 2.0 (TM2.a) to 30 (Slt.c.TM2) and on the 10 nm grid
   * - s
     - none
     - space between turns in um, at least 2.1 (the kit's inductor minimum) and on the 10 nm grid
   * - d
     - none
     - inner diameter in um, inner edge to inner edge of the innermost turn, at least 3 w + 2 s for two turns or more and w + s for one turn
   * - nr_r
     - none
     - turns, a whole number of at least 1
   * - keepout
     - 30
     - margin of the IND marker around the outer turn in um, at least 5 and on the 10 nm grid

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - LA
     - TopMetal2
     - left lead, the stub below the IND marker; first on the netlist line
   * - LB
     - TopMetal2
     - right lead, the stub below the IND marker
   * - VSS
     - Metal1
     - substrate, the p+ tap under the stubs

The netlist is ``.subckt CELL LA LB VSS`` with the single line ``XL0 LA LB VSS inductor2 w=... s=... d=... nr_r=...``, sizes in um. This is the simulation form of the kit's symbol (``format``) without ``m``, so it calls the project's model subcircuit in ``models/inductor2.spice`` unchanged. signoff's LVS of a cell that holds a spiral runs on the kit's deck, which names the device ``inductor``, and it matches this line as well as the symbol's ``lvs_format`` line (``L...``). Its sizes must agree within 1 percent, tighter than the deck's own 5 percent.

Centreline segments
~~~~~~~~~~~~~~~~~~~

The generator also returns the centreline of the conductor as ``segments``, in path order from the end of LA to the end of LB, and the build writes them to ``build/cases/CELL.segments``, one line each, in um in the cell's coordinates.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``TopMetal2 x0 y0 x1 y1 width``
     - a straight piece of TopMetal2 from (x0, y0) to (x1, y1)
   * - ``TopMetal1 x0 y0 x1 y1 width``
     - a straight piece of a crossunder
   * - ``TopVia2 x y cuts``
     - a group of TopVia2 cuts centred on the path at (x, y)

The cut count is that of the cuts Magic writes for a via6 area of w by w, 0.9 um cuts at 1.06 um space with 0.5 um of metal around them. The path runs to the end of each stub, so its length is

    8 (r_0 + ... + r_(nr_r - 1)) - (s + w) + 2 (nr_r - 1)(w + s) + 2 (keepout + 1.5 w),

where r_k = d / 2 + w / 2 + k (w + s) is the centreline half size of a turn, counted from the innermost.

Plate capacitance and the own extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts no inductor, and a flat extraction joins LA and LB through the spiral's metal. Each cell that holds a spiral therefore names its own extracted netlist, ``build/extracted/CELL.spice``, which ``scripts/extract_spiral.tcl`` writes from the built GDS in Magic (``make extracted``). The script flattens the cell and removes the TopMetal2, TopMetal1 and TopVia2 inside each spiral's IND marker. Magic extracts what remains with its wiring capacitance, and each spiral comes back as its device line with the generator's sizes.

The plate capacitance of the spiral metal to the substrate is counted in the wiring of this netlist, as the capacitors ``Cplate<i>a`` and ``Cplate<i>b`` from the two terminals of spiral i to the substrate at the top level of the netlist, and the device line carries ``cplate=0`` so that the model leaves its own plate capacitance out. Their values are the model's plate and rim capacitance, ``c_half`` of ``models/inductor2.spice`` with ``cplate=1``, which the script reads from ngspice in batch (one thread, the deck and its log in ``build/run/extract/CELL/plate.cir`` and ``plate.log``). The same run gives the area part alone with ``fringe=0``. Magic's capacitance inside the IND marker is not used, because Magic adds no fringe from TopMetal2 to the substrate, and it read 27 to 48 percent under the model over the cases. The script still extracts each spiral's conductor alone and writes that figure, per side, on a comment line beside the model's area and rim parts, as in spiral_tank from the clean-clone ``bash .ci/run`` at commit b5ab716::

    * spiral 0: model plate 81.4674 fF per side (area 58.9614, rim 22.506); Magic inside the IND marker 59.315 fF per side, area only

An ngspice error, or a figure that the run does not print or that is no positive number, stops the extraction with exit 1. ``tests/python/test_extracted_plate.py`` holds each Cplate to the model within 10 percent, the model's area part to Magic's figure within 10 percent, and the figure of spiral_tank to a hand calculation within 2 percent. In the schematic netlist the model counts its plate capacitance itself (``cplate`` is 1 by default). Capacitance between the turns is left out of the wiring, because Magic would give it as one capacitor between the two halves of the spiral. signoff counts only the capacitors at the top level of an own netlist and needs at least half of what its flat Magic extraction finds, which for a spiral cell is the plate capacitance and that of the leads.

Figures of the cases
~~~~~~~~~~~~~~~~~~~~

The spiral cases in the model (``models/inductor2.spice``), each alone at 27 C with M and SUB grounded, as in the model's own table (doc/inductor_model.rst). L is read at 1 MHz, R and Q at 4.79 GHz, "Q with plate" as one port from P with the plate capacitance, the plate capacitance is that of both ends, and the self-resonance is the zero of the impedance's phase seen from P. The Greenhouse column sums over the drawn centreline of ``build/cases/CELL.segments``. The table was made by ``python3 models/inductor_table.py --cases`` at commit 66eb30a. These are analytical figures: the model leaves out current crowding and substrate loss, which its notes put at a Q near 6 for a tank spiral on silicon.

.. list-table::
   :header-rows: 1

   * - cell
     - w, s, d, nr_r (um)
     - across (um)
     - L (nH)
     - Greenhouse (nH)
     - R DC (ohm)
     - R 4.79 GHz (ohm)
     - Q
     - Q with plate
     - plate C (fF)
     - self-resonance (GHz)
   * - spiral_tank
     - 8, 2.1, 123, 6
     - 240.0
     - 10.19
     - 9.63
     - 7.04
     - 7.89
     - 38.8
     - 9.6
     - 162.9
     - 5.53
   * - spiral_half
     - 8, 2.1, 123, 3
     - 179.4
     - 2.64
     - 2.50
     - 2.91
     - 3.26
     - 24.4
     - 21.9
     - 86.4
     - 14.94
   * - spiral_small
     - 6, 2.1, 94, 3
     - 138.4
     - 2.02
     - 1.88
     - 3.21
     - 3.57
     - 17.0
     - 16.1
     - 57.0
     - 21.12

ermine::tank
------------

The tank at the quad's source nodes A and B. Two spirals of the same size run from A and from B to the node X, a cap_cmim DC block runs from X to VSS and C_AB between A and B. The spirals are one cell (CELL_spiral) placed twice, the right one mirrored about the tank's vertical axis, so LA of the left spiral is A, LA of the right one is B and both LB leads are X. The two capacitors are ``ermine::cap_array`` cells (CELL_dc_block and CELL_c_ab).

The inner leads join in a TopMetal2 bus under the spirals, and X drops from it on the axis through TopVia2 onto a TopMetal1 pad on the DC block's top plate strap. The DC block sits on the axis below the spirals, its top at least ``clearance`` below their IND markers. A Metal5 strip along its bottom plate carries VSS, and a p+ tap with a Via1 to Via4 staircase under that strip ties the substrate. A and B run down the outer sides past the DC block to C_AB, which sits on the axis at the bottom. A lands through TopVia2 on its top plate strap. B lands through TopVia2 and TopVia1 on a Metal5 tab of its bottom plate. X carries a label of its own but is no port.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - spiral
     - none
     - the parameters of both spirals, as for ``ermine::spiral``
   * - dc_block
     - none
     - the parameters of the DC block, as for ``ermine::cap_array``
   * - c_ab
     - none
     - the parameters of C_AB, as for ``ermine::cap_array``
   * - gap
     - 70
     - space between the spirals' outer turns in um, at least a quarter of their outer size and more than twice their keep-out
   * - clearance
     - 30
     - space from the spirals' IND markers down to the DC block in um, at least 10

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - A
     - TopMetal2
     - source node A, the left spiral's outer lead, also the top plate of C_AB
   * - B
     - TopMetal2
     - source node B, the right spiral's outer lead, also the bottom plate of C_AB
   * - VSS
     - Metal5
     - the DC block's bottom plate and the substrate

The netlist holds the two spiral lines, ``XL0 A X VSS`` and ``XL1 B X VSS``, and the two arrays as subcircuits. The own extraction gives the same spiral lines with ``cplate=0``, the model's plate capacitance of each spiral on its two nets, and Magic's cap_cmim units and wiring. ``tests/python/test_mixer_sizes.py`` holds tank_mixer and spiral_mixer to ``sizing/mixer.param``: the spiral sizes on the netlist lines of both netlists and as drawn within the 5 nm grid, and the cap_cmim units of C_AB and the DC block in both netlists and as MIM plates in the GDS.
