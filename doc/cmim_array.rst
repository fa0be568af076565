cmim_array
==========

The cmim array is a grid of equal square MIM units drawn with the kit's cmim PCell (model cap_cmim). The bottom plate is Metal5 and the top plate is TopMetal1, reached through Vmim. The active units hold one capacitor, or two matched capacitors A and B interleaved so that the centroid of each lies at the centre of the array. A complete ring of dummy units surrounds the active units, and a p+ guard ring drawn by guard_ring.draw surrounds the dummies and carries the VSS label.

The active rows are taken in pairs, and a wiring channel runs between the two rows of each pair. The lower row of a pair is placed as drawn and the upper row is turned by 180 degrees, so every active unit faces the channel with one side and a plain gap with the other. Each unit has a TopMetal1 tab at one end of its channel side. The tab crosses the Metal5 margin of the plate and lands through TopVia1 on a Metal5 island of its own, and a Metal4 stub carries the island down to a Metal3 track in the channel. A second Metal4 stub takes the bottom plate from Via4 in the plate margin to its own track. The turned row has its tabs at the opposite end, so the tabs of the two rows pass each other with TopMetal1 space.

The channel of the coupling cell holds the tracks MINUSA, PLUSA, VSS, PLUSB and MINUSB from bottom to top. The VSS track keeps the two top plate tracks apart and drops to the guard ring through Via2 and Via1 at both ends. Apart from the labels, the layout maps onto itself when it is turned by 180 degrees about the array centre with A and B exchanged, so both capacitors see the same wiring. The filter cell has two channels with the tracks MINUS and PLUS. They are joined by Metal4 spines under the left and right dummy columns.

Every dummy has its tab pointed away from the array. The tab lands through TopVia1 on the dummy's own Metal5 plate, which is extended over the guard ring, and a stack of Via4 to Via1 joins the plate to the ring's Metal1. Both plates of every dummy are therefore on VSS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - PLUS (PLUSA, PLUSB)
     - Metal3
     - top plates of the capacitor, on the channel track
   * - MINUS (MINUSA, MINUSB)
     - Metal3
     - bottom plates of the capacitor, on the channel track
   * - VSS
     - Metal1
     - guard ring, both plates of every dummy, and the shield track between A and B

Each Metal3 port is labelled at the left end of its track in the lowest channel.

Cells
-----

The capacitance is that of the kit's cap_cmim model at the typical corner, with 1.5 fF/um² over the MIM area and 0.04 fF/um along its perimeter. A 5 um unit then holds 38.3 fF. Wiring capacitance is not included.

.. list-table::
   :header-rows: 1

   * - cell
     - unit (um)
     - active units
     - arrangement (top row first)
     - grid with dummies
     - capacitance
   * - cmim_array_filter
     - 5 x 5
     - 16
     - AAAA / AAAA / AAAA / AAAA
     - 6 x 6
     - 612.8 fF
   * - cmim_array_coupling
     - 5 x 5
     - 4 + 4
     - BAAB / ABBA
     - 6 x 4
     - 153.2 fF each

Dimensions
----------

.. list-table::
   :header-rows: 1

   * - dimension
     - value (um)
   * - MIM to MIM across a plain gap
     - 1.8
   * - MIM to MIM across a channel
     - 3.6
   * - Metal3 track width and space
     - 0.5 and 0.25
   * - MIM to the inner edge of the guard ring
     - 1.0
   * - guard ring width
     - 0.5

The plain gap leaves 0.6 um between Metal5 plates, which also meets Mn.f for units above 10 um.

Parameters
----------

The generator takes the arrangement as a list of row strings, bottom row first, and the unit side in um. It refuses an arrangement with an odd number of rows or rows of unequal length, letters other than A or A and B, unequal unit counts of A and B, or a capacitor whose centroid is off the array centre. The unit side must lie from 5 to 30 um on the 5 nm grid. Below 5 um the tabs of two facing units no longer clear TopMetal1 space.

Schematic
---------

The template lists every unit as its own cap_cmim instance with w and l equal to the unit side, top plate first. The dummies are listed too, with both plates on VSS, and the match drops them as shorted devices.

Results
-------

Area and wiring capacitance come from ``signoff run signoff/micromixer.toml`` at commit 4d6b2f1, where drc, lvs and pex pass for both cells. The capacitance of one capacitor is simulated on the schematic by ``python -m placemix.sizing.primitives`` at commit 33acd59 (tt, an .ac run at 1 MHz). tests/test_primitive_values.py holds it within 2 % of the plate area and edge figures.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - capacitance (fF)
   * - cmim_array_filter
     - 1975.23
     - 76.35
     - 612.80
   * - cmim_array_coupling
     - 1317.96
     - 67.72
     - 153.20 each
