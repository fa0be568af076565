npn_array
=========

The npn array is a two-dimensional common-centroid array of diode-connected npn13G2 devices (Nx = 1, le = 0.9 um, we = 0.07 um). Each device belongs to a group named by a letter, and every device of a group has its collector and base on the group's net. Every emitter is on VSS. The bias DAC's bandgap core uses it for the 1:8 pair, QA in the centre of a 3 by 3 array and QB1 to QB8 around it.

The letters are given row by row, first row on top, and a ring of dummy devices surrounds them. Each dummy has its collector, base and emitter tied to the substrate ties on Metal1, as in the npn rows of the mirror and the npn pair. The kit's PCell draws a p+ substrate tie around every device. Neighbouring devices share one tie band, 5.8 um apart in x and 6.21 um in y, and the outer band of the whole array is the guard ring on VSS. The array is built from one row cell of ties and devices (draw.npn_row), stacked once for every row of the array with the rows' tie bands on one another.

Wiring
------

The collector strip of each device is joined to its base strip by a Metal1 link beside the emitter, on the device's right. One Metal2 stub rises from the collector strip to the Metal3 tracks above it. Every row of devices has one track for every net, and each stub has Via2 only on its own net's track. Every stub runs up to the highest track, whichever track it joins, so every device carries the same metal. The tracks of a net are joined across the rows by Metal4 straps over the left and the right dummy column.

The emitters of each row are joined by a Metal2 line over the emitter plates, with a pair of Via1 on every vertical tie band of the row. The npn pair joins the emitter fingers of a device on Metal1 because Magic ties every npn of a net to one finger. An Nx = 1 device has a single finger, so that join is not needed here.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - one for each net of ``nets``
     - Metal3
     - collector and base of every device of the letters on that net, at the left edge of the lowest row's track
   * - VSS
     - Metal1
     - guard ring, substrate ties, every emitter and every dummy

The ports are ordered by letter, each net once, and VSS comes last.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - allowed values
   * - rows
     - letters of the devices, one string for each row, first row on top
     - 1 to 5 strings of one length from 1 to 5, of capital letters other than D
   * - nets
     - net of each letter
     - a dict holding every letter of ``rows`` and no other, with at most 3 distinct nets, none named VSS

Other values raise ValueError. D is the dummy in every arrangement of the project, so it is not a group letter. With three nets the highest stub still ends 1.4 um below the next row's emitter line.

The array does not test its own arrangement. A group is centred only when its letters are placed symmetrically, as in the bias DAC's rows. tests/test_npn_array.py traces the nets of the built layout and checks that every group's emitter centroid lies on the array centre, and that a lopsided row (``ABB``) moves it.

Schematic
---------

The template npn_array.spice.j2 writes one npn13G2 instance per device (X element, collector, base, emitter, substrate). The devices of a letter are named by the letter and a count (XA1, XB1 to XB8), and the dummies XD1 onwards have all four terminals on VSS. Signoff drops the shorted dummies and merges the parallel devices of a group before it compares sizes.

Results
-------

The cells below were built with ``npn_array.build`` and ``npn_array.schematic`` and checked by ``signoff run`` with a configuration that lists them (``--only drc,lvs,pex``, parasitics rc). Both pass drc, lvs and pex, and ``python -m placemix.checks.layout`` reports 0 findings on each. Signoff gives an npn13G2's wiring no resistance, so the extracted netlist holds capacitance only.

.. list-table::
   :header-rows: 1

   * - cell
     - rows
     - nets
     - devices and dummies
     - size (um)
     - area (um2)
     - wiring (fF)
   * - npn_array_dac
     - BBB BAB BBB
     - A to A, B to D
     - 1 + 8, 16 dummies
     - 29.9 x 31.95
     - 955.3
     - 35.88
   * - npn_array_row
     - BAB
     - A to A, B to D
     - 1 + 2, 12 dummies
     - 29.9 x 19.53
     - 583.95
     - 10.93
