npn_array
=========

The npn array is a two-dimensional common-centroid array of diode-connected npn13G2 devices (Nx = 1, le = 0.9 um, we = 0.07 um). Each device belongs to a group named by a letter, and every device of a group has its collector and base on the group's net. Every emitter is on VSS. The bias DAC's bandgap core uses it for the 1:8 pair, QA in the centre of a 3 by 3 array and QB1 to QB8 around it. Arrays of up to 12 rows of 12 devices can be drawn, enough for a core of 8 QA, 64 QB and 8 replica diodes of the start-up (npn_array_core under Results).

The letters are given row by row, first row on top, and a ring of dummy devices surrounds them. Each dummy has its collector, base and emitter tied to the substrate ties on Metal1, as in the npn rows of the mirror and the npn pair. The kit's PCell draws a p+ substrate tie around every device. Neighbouring devices share one tie band, 5.8 um apart in x and 6.21 um in y, and the outer band of the whole array is the guard ring on VSS. The array is built from one row cell of ties and devices (draw.npn_row), stacked once for every row of the array with the rows' tie bands on one another.

Arrangement
-----------

``arrangement(counts, rows, columns)`` returns a ``rows`` tuple for ``build`` in which the centroid of every group lies exactly on the array centre. ``counts`` maps each group letter to its number of devices, and the counts must fill the grid of rows by columns exactly. Every group is placed in pairs of places mirrored through the centre, so the arrangement is point-symmetric. A group of odd count takes the centre place. That place exists only when both rows and columns are odd, so at most one group may have an odd count, and only on such a grid.

The pairs are first handed out in raster order, each to the group that is furthest behind its share. The groups of two pairs are then swapped as long as that lowers a cost, which adds up three terms for every group:

- the squared difference between its count in each row and column and its share of that row or column,
- a weight for each device of the same group next to one of its devices, 1 in the same row or column and 0.5 on a diagonal,
- 4 times its count times the squared relative difference between its mean x², y² and xy and those of the whole grid.

The first term spreads a small group over the rows and columns, and the second keeps its devices apart. The third makes a quadratic gradient act on every group alike. The search is deterministic, so the same counts always give the same rows.

``offsets(rows)`` gives each letter's centroid from the array centre in device pitches, x to the right and y up. It is (0, 0) for every group of an arrangement.

For A 8, B 64 and R 8 on 8 rows of 10, the arrangement is as follows (top row first, dummy ring left out):

::

    B B R A B B B B B B
    B B B B B A B B R B
    B B B B R B B B B A
    B A B B B B R B B B
    B B B R B B B B A B
    A B B B B R B B B B
    B R B B A B B B B B
    B B B B B B A R B B

Every A and every R device has a row and a column of its own, and no two devices of A or of R are neighbours. The mean x² of A, B and R is 8.75, 8.56 and 5.25 square pitches against 8.25 for the grid, and the mean y² of every group equals the grid's 5.25. R keeps to the inner eight columns, so its mean x² is the largest departure left. The search stops when no swap of two pairs lowers the cost, which need not be the lowest cost that the grid allows.

Wiring
------

The collector strip of each device is joined to its base strip by a Metal1 link beside the emitter, on the device's right. One Metal2 stub rises from the collector strip to the Metal3 tracks above it. Every row of devices has one track for every net, and each stub has Via2 only on its own net's track. Every stub runs up to the highest track, whichever track it joins, so every device carries the same metal. The tracks of a net are joined across the rows by Metal4 straps over the left and the right dummy column, with a Via3 array of 4 cuts at every crossing with the net's tracks.

The emitters of each row are joined by a Metal2 line over the emitter plates, with a pair of Via1 on every vertical tie band of the row. The npn pair joins the emitter fingers of a device on Metal1 because Magic ties every npn of a net to one finger. An Nx = 1 device has a single finger, so that join is not needed here.

Every row carries the same tracks, stubs and emitter line whatever its length and the number of rows, so the spacings hold for any array within the limits. The tracks and straps are 0.7 um wide at every size. In the 8 by 10 array a track is 70.1 um long, 8.8 ohm end to end at the kit's typical 0.088 ohm per square, and a strap is 44.2 um long (5.5 ohm). A resistor model of the tracks, the straps and the Via3 arrays (9 ohm a cut) was solved with the pin at the left end of the lowest track and 3.49 uA, the PTAT current of a core branch, drawn evenly by the devices of one group. The mean drop to a group's devices is 11.2 uV for A, 10.6 uV for B and 11.4 uV for R. The 0.6 uV between A and B is small against the 0.97 mV sigma of ΔVBE that the area spread of the devices leaves (10 % per device, 8 against 64), so the tracks were not widened and no straps were added.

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

``build(layout, name, rows, nets)`` draws the cell and ``schematic(name, rows, nets)`` renders it.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - allowed values
   * - rows
     - letters of the devices, one string for each row, first row on top
     - 1 to 12 strings of one length from 1 to 12, of capital letters other than D
   * - nets
     - net of each letter
     - a dict holding every letter of ``rows`` and no other, with at most 3 distinct nets, none named VSS

``arrangement(counts, rows, columns)`` takes the following.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - allowed values
   * - counts
     - number of devices of each group
     - a dict of single capital letters other than D to whole numbers of at least 1, adding up to rows times columns, with at most one odd number, and none unless rows and columns are both odd
   * - rows, columns
     - size of the grid inside the dummy ring
     - whole numbers from 1 to 12

Other values raise ValueError. D is the dummy in every arrangement of the project, so it is not a group letter. With three nets the highest stub still ends 1.4 um below the next row's emitter line. The limits of 12 rows and 12 columns are those of the largest array checked with signoff (npn_array_max). The wiring does not change with the size, so a larger limit needs only a signoff run of a larger array.

Common-centroid check
---------------------

``build`` draws any arrangement that it is given. ``python -m placemix.checks.centroid GDS`` checks a built array and refuses one whose groups are not centred. It treats the layout as an npn array when every HBT in it is diode-connected with its emitter on VSS, and as the HBT quad otherwise. The devices and their nets are traced as for the quad. A device with every terminal on VSS is a dummy, and every other device belongs to the group of its collector net, whose name the report uses. The array centre is the centroid of the dummies, so moving a device of a group never moves the reference. Each group's centroid is the area-weighted mean of its emitter windows.

Every group must lie within 5 nm (one drawing grid step) of the centre in x and in y. ``--allow NET=DX,DY`` (in um) and ``--cell NAME`` work as for the unit arrays (doc/unit_array.rst). The bias DAC's array is checked with ``--cell npn_array_dac build/gds/bias_dac.gds``, and every group lies at 0.0 nm.

tests/test_centroid.py builds the 3 by 3 array ``BAB RBR BAB`` and moves the lowest-left device of A or of R by 10 nm and by 11 nm. This gives 5 nm (pass) and 5.5 nm (fail) in x and in y. Both groups are also moved by unequal amounts in both orders, and the larger offset is reported as the worst. The rows ``ABB RBR BAB`` put A 2900 nm left of the centre and fail.

Schematic
---------

The template npn_array.spice.j2 writes one npn13G2 instance per device (X element, collector, base, emitter, substrate). The devices of a letter are named by the letter and a count (XA1, XB1 to XB8), and the dummies XD1 onwards have all four terminals on VSS. Signoff drops the shorted dummies and merges the parallel devices of a group before it compares sizes.

Results
-------

The cells below were built with ``npn_array.build`` and ``npn_array.schematic`` and checked by ``signoff run`` with a configuration that lists them, with parasitics rc. npn_array_dac and npn_array_row were run with ``--only drc,lvs,pex``. npn_array_core and npn_array_max were added to a scratch copy of signoff/micromixer.toml and run with ``--only drc,lvs`` and then ``--only pex``, and lvs matches their 120 and 196 devices and 4 ports. Every cell passes drc, lvs and pex, and ``python -m placemix.checks.layout`` reports 0 findings on each. Signoff gives an npn13G2's wiring no resistance, so the extracted netlist holds capacitance only.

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
   * - npn_array_core
     - as under Arrangement
     - A to A, B to D, R to Y
     - 8 + 64 + 8, 40 dummies
     - 70.5 x 63.0
     - 4441.5
     - 339.71
   * - npn_array_max
     - ``arrangement`` of A 16, B 112, R 16 on 12 by 12
     - A to A, B to D, R to Y
     - 16 + 112 + 16, 52 dummies
     - 82.1 x 87.84
     - 7211.7
     - 593.29

The centroid check puts every group of both larger cells at 0.0 nm. Antenna and density rules are not run.
