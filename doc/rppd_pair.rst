rppd_pair
=========

The rppd pair holds two matched rppd resistors, A and B. Each resistor is a chain of equal segments in series, drawn with the kit's rppd PCell, or in the parallel mode a set of equal segments side by side. The segments stand side by side in one row at a single pitch in the order A B A B, and a dummy segment at each end of the row has both terminals on VSS. Resistor B is resistor A turned by 180 degrees about the centre of the row, so every series link, contact row and via of A has a twin of the same shape and length in B. A p+ guard ring drawn by guard_ring.draw surrounds the row and carries the VSS label.

A straight segment (b = 0) has a contact head at each end, and the series links of a resistor alternate between the two edges of the row. A bent segment (b = 1) is a U with both heads on one edge. The B segments are turned, so all links of A lie on the bottom edge and all links of B on the top edge. The bodies of neighbouring segments are 0.82 um apart, which keeps their SalBlock 0.42 um apart (Sal.b) and leaves pSD and EXTBlock space between them. The two legs of a bent segment are 0.18 um apart (PCell ps).

Every link is a Metal2 bar on rows of Via1 over the two heads it joins. With straight segments and three or more segments per resistor, a link of A and a link of B can overlap on the same edge. The link of A on the bottom edge then moves to a second Metal2 row 0.21 um further out, reached by Metal1 stubs from the heads, and its twin in B takes the outer row on the top edge. The two ends of each resistor leave their heads on Metal1 stubs to Metal2 pads in the outermost row, and these pads carry the port labels.

Parallel connection
-------------------

With ``connection="parallel"`` the segments of each resistor lie in parallel between its two ports, and one segment per resistor is allowed (row D A B D). The row, the dummies, the half turn and the ports are the same as in series. Every head of A at its first end is joined by one Metal2 bus on the pads, and every head at its second end by a bus one row further out, reached by Metal1 stubs. B is the half turn of A, so on each edge one resistor's bus lies on the pads and the other's one row out, and the two never share a row. The buses carry the port labels. The resistance of each resistor is that of one segment divided by the number of segments.

Six parallel cells built apart from the library (w from 0.5 to 2 um, b = 0 and 1, one to three segments) pass drc and lvs in signoff, and tests/test_rppd_pair.py traces their nets. The termination of the LO buffer (rppd_pair_lo_term) is drawn in this mode.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - A1
     - Metal2
     - first end of resistor A, at the left end of the row
   * - A2
     - Metal2
     - second end of resistor A, at the right end of the row
   * - B1
     - Metal2
     - first end of resistor B, at the left end of the row
   * - B2
     - Metal2
     - second end of resistor B, at the right end of the row
   * - VSS
     - Metal1
     - guard ring, dummy segments and the rppd bulk

Cells
-----

Both cells are sized from the [resistors] table of design/micromixer.toml. The target is the typical resistance of the record (ohm_typ), and the segment length l is chosen so that the total of each resistor stays within 1 % of it by

.. math::

   R = N \frac{257\,L + 70}{w}, \qquad L = (b + 1)\,l + b \left(\frac{2\,(w + 0.006)}{1.85} + ps\right)

with N segments, w, l and ps in um and L the electrical length that the kit's model gives a segment with b bends. In parallel the total is (257 L + 70) / (N w). The length is rounded to 0.01 um.

.. list-table::
   :header-rows: 1

   * - cell
     - resistors
     - w (um)
     - segment l (um)
     - segments per resistor
     - bends per segment
     - target (ohm)
     - formula total (ohm)
   * - rppd_pair_load
     - IF loads RC1 and RC2 (record entry load)
     - 2.0
     - 1.48
     - 2
     - 0
     - 449.81
     - 450.36
   * - rppd_pair_bias
     - quad base feed RBQ1 and RBQ2 (record entry quad_bias)
     - 1.0
     - 1.18
     - 2
     - 1
     - 1999.45
     - 2004.57

Schematic
---------

Every segment is its own instance of the kit's rppd subcircuit (X element, bulk on VSS) with w, l, b and ps, and the inner nodes of the chains are named NA1 and NB1 onwards. In parallel every segment of A lies between A1 and A2, and every segment of B between B1 and B2. The two dummies have all three terminals on VSS. A bent segment is given the PCell's l, which is the length of one leg, because the model and signoff's LVS add the bend themselves. Signoff merges the series or parallel segments of each resistor before it compares sizes.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - allowed values
   * - width
     - segment width w (um)
     - at least 0.5, on the 5 nm grid
   * - length
     - PCell length l of one segment or leg (um)
     - at least 0.5, on the 5 nm grid
   * - bends
     - bends b in each segment
     - 0 or 1
   * - segments
     - segments per resistor
     - an integer of at least 2 in series, at least 1 in parallel
   * - connection
     - how the segments of a resistor are joined
     - ``"series"`` (default) or ``"parallel"``

Other values raise ValueError. More than one bend is refused. With ps under 0.4 um the PCell then moves the contacts out of the resistor, shortens every leg and adds the difference to the last one, and with an even b and ps of 0.4 um or more it draws a broken device.

Results
-------

Area and wiring capacitance come from ``signoff run signoff/micromixer.toml`` at commit 4d6b2f1, where drc, lvs and pex pass for both cells. The resistance of each resistor is simulated on the schematic by ``python -m placemix.sizing.primitives`` at commit 33acd59 (tt, 27 C, 0.1 V across each resistor). tests/test_primitive_values.py holds it within 1 % of the sizing record.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - A and B (ohm)
     - record (ohm)
   * - rppd_pair_load
     - 107.39
     - 8.50
     - 452.51
     - 449.81
   * - rppd_pair_bias
     - 127.49
     - 7.94
     - 2003.97
     - 1999.45

The schematics of A and B are alike, so the two simulated values are equal by construction. Their match in silicon depends on the layout, and mismatch was not simulated.

Single resistor
---------------

placemix/primitives/rppd_single.py draws one rppd between two dummies of the same size, at the pair's 0.82 um gap, inside a guard ring. The pads of the resistor reach 2 um outward on Metal1 and Metal2 with Via1 between them and carry the ports A1 and A2. Where the two pads sit side by side closer than 0.24 um, their Metal2 and Via1 are cut back from the gap until it is 0.24 um (Mn.e: beside a line wider than 0.39 um, over a run of more than 1 um), and Metal1 keeps the pad's full width. At the PCell's ps of 0.18 um a single bend leaves the pads of a 1 um wide resistor 0.22 um apart, so the DAC's sink resistor is cut back by 10 nm on each side. Each pad of a dummy is tied to the nearer side of the ring. The width and length follow the rules of the pair.

A single resistor may have 0, 1, 3 or 5 bends. With an odd b both heads lie below the body and A1 is the left one, otherwise A1 is the lower one. From b = 2 on, the PCell moves the contacts out of the legs at ps = 0.18 um, shortens every leg and lengthens the last one by the difference. The total leg length stays (b + 1) l, so the formula above holds. An even b of 2 or more is refused, because Magic extracts a dummy of that shape, with both heads on VSS, at twice its length and with a wrong width, and lvs and pex then fail. That was seen at b = 2, 4 and 6, while every odd b tried, up to 7, passed.

The bias DAC's bent resistors were built at their target with l from ``segment_length(ohm, w, b, 1, "parallel")`` and checked by ``signoff run`` with a configuration that lists them (``--only drc,lvs,pex``, parasitics rc). All pass drc, lvs and pex, and the layout check reports 0 findings. The squarest cells are R1 and RL at b = 3 and RQ0 at b = 5.

.. list-table::
   :header-rows: 1

   * - resistor
     - w (um)
     - b
     - l (um)
     - target (ohm)
     - size (um)
     - area (um2)
     - wiring (fF)
   * - R1
     - 0.5
     - 1
     - 14.86
     - 15785.69
     - 7.92 x 20.33
     - 161.01
     - 10.85
   * - R1
     - 0.5
     - 3
     - 7.06
     - 15785.69
     - 12.0 x 12.9
     - 154.74
     - 9.24
   * - RQ0
     - 1.0
     - 3
     - 23.72
     - 25427.69
     - 18.0 x 30.31
     - 545.49
     - 40.02
   * - RQ0
     - 1.0
     - 5
     - 15.39
     - 25427.69
     - 25.08 x 22.19
     - 556.40
     - 39.55
   * - RL
     - 1.0
     - 3
     - 13.43
     - 14855.57
     - 18.0 x 20.02
     - 360.27
     - 24.86
