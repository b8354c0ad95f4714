Generators
==========

Every generator is one Tcl proc in its own file under ``lib/``, loaded into the namespace ``ermine`` by ``lib/ermine.tcl``. A generator draws into Magic's edit cell on the 5 nm grid with the lower left corner of its bounding box at the origin, and returns a dict with the bounding box (``bbox``, in um), the mirror axis where the cell has one (``axis``), the port order of its netlist (``ports``), the name of its bulk port (``bulk``) and each terminal as ``layer x0 y0 x1 y1`` in um. Port labels are placed on metal drawn in the cell itself. A second proc of the same file, ``ermine::NAME_netlist CELL PARAMS``, writes the matching ``.subckt`` with one kit device per finger. Dummies are left out of the netlist, because LVS drops shorted devices.

Transistors come from the kit's Magic generator (``magic::gencell_makecell sg13g2::TYPE``) as one row of fingers with poly contacts on one side. ``lib/row.tcl`` places such a row, drops a Metal1 stub and a Via1 cut from every diffusion column and every gate to its Metal2 row, and straps dummy gates to the column at their end of the row. The pair, the mirror and the quad are drawn with it, and the pair and the mirror share its cell of one row over a bulk tap row.

ermine::pair
------------

Two matched devices in common-centroid order. Two-finger units (source, drain, source) are placed A B B A along the row, so both centroids lie on the vertical axis and both row ends are source. Dummy fingers at both ends have gate, source and drain on S. A bulk tap row under the buses ties the substrate (nMOS) or the n-well (pMOS), so the cell meets LU.b and LU.a on its own. Drains and the source run on Metal2 rows below the devices and the gates on Metal2 rows above them.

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
     - width of the Metal2 rows in um, at least 0.3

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

Mirrored about the vertical axis, the layout maps M3 onto M4 and M6 onto M5. LOP then lies wholly on the left and LON wholly on the right, joined top to bottom by a Metal3 strap each, so the two LO nets are mirror images with the same length, layers, vias and coupling to A, B and their own IF side. A net that crosses the axis is mapped onto itself, so a layout in which the mirror exchanges two nets can't have either of them cross the axis. In a Gilbert quad one pair of exchanged nets must cross, and this generator lets IFP and IFN do so because they carry only the IF. They cross in the channel on four Metal3 straps, IFP joined on Metal3 and IFN on Metal4, with every metal shape mirrored. Only the four Via2 cuts that land the straps on the drain buses have no mirror image, and the symmetry check allows exactly those (``checks/layout.toml``).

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
     - width of the Metal2 buses in um, at least 0.3

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - IFP, IFN
     - Metal3, Metal4
     - IF outputs, on the crossover
   * - LOP, LON
     - Metal3
     - LO inputs, on the left and right straps
   * - A, B
     - Metal2
     - source nodes, to the transconductors and the tank
   * - VSS
     - Metal1
     - substrate, the tap row

ermine::mirror
--------------

An interdigitated current mirror of ratio 1:N, drawn in the same two-finger units as the pair (source, drain, source). The order of units along the row is a palindrome, so the centroids of the reference and the output lie on the same vertical axis. A single reference unit sits in the middle of the row, which needs an even ratio. Otherwise the reference units are spread evenly over each half. Dummy fingers at both ends have gate, source and drain on S, and the bulk tap row is drawn as for the pair.

The mirror and the transconductor pair take the same finger width and length, so the transconductors run at the mirror's current density. The design-size cases use 1.2 um fingers. With 50 uA into one reference unit of two fingers, 64 output fingers (76.8 um) carry 1.6 mA, and the pair case pair_n77_l013 draws each transconductor in the same 64 fingers.

With ``wiring diode`` the gate row is strapped to the reference drain row by Metal3 straps at both ends of the row, as in the cross-coupled pair. With ``wiring gate`` the gate is a port of its own, for a reference whose drain is held at the level of the quad's source node by a replica.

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
     - width of the Metal2 rows in um, at least 0.3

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

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - A
     - Metal2
     - first end, the top head of the first unit (series) or the top bus (parallel)
   * - B
     - Metal2
     - second end, the free head of the last unit (series) or the bottom bus (parallel)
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
