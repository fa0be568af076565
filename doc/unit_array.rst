unit_array
==========

The unit array is a grid of identical high-voltage MOS units that share one gate net and one source rail. Each unit's drain belongs to a named group, and the units of a group are joined in parallel, so every group is one device whose size is a whole number of units. The groups are interleaved in a common-centroid arrangement, and the grid is surrounded by a ring of dummy units and a p+ guard ring on VSS. The bias DAC draws its PMOS current sources and its NMOS tail mirror as two such arrays.

The unit is the kit's pmosHV or nmosHV PCell with one gate (schematic models sg13_hv_pmos and sg13_hv_nmos). A pmos array has its sources and its n-well on VCC, and an nmos array has its sources on VSS. A group whose net is the gate net is diode-connected, and its drains are joined to the gate in the layout.

Arrangement
-----------

The grid places are counted from the array centre. A group with an even number of units takes pairs of places mirrored through the centre, so its centroid lies on the centre. A group with an odd number of units needs an odd core whose places sum to the centre. With an odd number of rows and of columns the centre is a place of its own, and it takes one odd group. Two further odd groups share a triple of places that sums to the centre, one group taking the triple and the other its mirror image. A single remaining odd group takes a triple alone, and its mirror triple becomes filler dummies. A group of one unit can only be centred on the centre place itself. Any further group of one unit is placed next to the centre and keeps an offset, which ``offsets()`` returns in unit pitches. Two such groups take mirrored places, and a lone one has a filler at its mirror place. Groups with odd counts therefore need an odd number of rows and of columns, and the generator chooses such a grid whenever one group is odd.

The remaining pairs go to the groups in raster order, each pair to the group that is furthest behind its share. Pairs of two groups are then exchanged as long as that leaves fewer units beside a unit of their own group, with neighbours in a row weighing twice as much as neighbours in a column. Spare places become filler dummies on the mirrored pairs farthest from the centre, so the fillers sit in the corners next to the dummy ring.

Without ``columns`` the grid is the one with the smallest area, weighted by its departure from a square. It assumes a row twice as tall as a column is wide, which holds for the units in use (5.72 um by 2.98 um at w = 4 um, l = 2 um). With ``columns`` given, the fewest rows that hold the groups are used.

Layout
------

The units stand in rows, all in the same orientation, with their diffusions 0.3 um apart. Each row lies between a tie strip 0.6 um below its Activ and a Metal1 gate bus 0.18 um to 0.48 um above it. Every active unit has its gate extended to a contacted GatPoly pad under the bus, and its source strip runs down on Metal1 to the tie strip. Every dummy has its gate pad below the Activ, and one Metal1 block joins its gate, source and drain to the tie strip. The pads and source stubs overlap the PCell's gate and strip by 0.1 um instead of abutting them.

The tie strips of all rows and two vertical strips at the array ends form one contacted Activ ladder under one Metal1 ladder. In a pmos array the ladder is an n+ well tie on VCC, and one NWell encloses it by 0.62 um (NW.e1). In an nmos array the ladder is p+ on VSS and joins the guard ring on Metal1 at every strip. Every device then lies within one row pitch of a tie (LU.a and LU.b). One ThickGateOx rectangle covers the ladder with 0.3 um to spare, because the oxide of neighbouring rows would otherwise lie closer than TGO.e. The guard ring lies 0.45 um outside the NWell and the oxide. The pSD of a pmos array is extended over the gate pads of every row, so that no pad is partly n+.

Each drain carries a Via1 up to a Metal2 track of its group. Every group has its own track height, the same in every row, at a pitch of 0.46 um with 0.24 um wide tracks. A unit of width w holds (w − 0.44 um) / 0.46 um + 1 tracks, rounded down, which gives 8 groups at w = 4 um. Each net has one Metal3 riser, 0.3 um wide, and the risers are spread over the active columns. A group's track in a row reaches from its drains to its riser and drops to it through one Via2. The gate riser reaches every gate bus through a Via1 and Via2 stack. The risers run over the dummy ring and the guard ring to the top edge of the cell, where every net has its pin. In a pmos array a 1 um wide Metal3 strap takes VCC from the top strip of the ladder to the top edge over the left dummy column.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - gate net (G by default)
     - Metal3, top edge
     - gates of every active unit, and the drains of a group of the same name
   * - each group net
     - Metal3, top edge
     - drains of the group's units
   * - VCC (pmos)
     - Metal3, top edge
     - sources, n+ well tie ladder and every dummy
   * - VSS
     - Metal1, guard ring
     - guard ring, and in an nmos array the sources, the p+ tie ladder and every dummy

``ports(device, groups, gate)`` gives the order used in the schematic: the gate net, the other group nets in the order of ``groups``, then VCC (pmos only) and VSS.

Parameters
----------

``build(layout, name, device, groups, w, l, gate="G", columns=None)`` draws the cell and ``schematic(name, device, groups, w, l, gate="G", columns=None)`` renders it from placemix/netlist/templates/unit_array.spice.j2. ``groups`` is an ordered mapping of net name to unit count. ``arrangement(groups, columns)`` returns the grid without the dummy ring, bottom row first, with None for a filler dummy.

A ValueError is raised for a device other than pmos or nmos, an empty group mapping, a count that is not a whole number of at least 1, a net name that is not a plain identifier or that names a rail, more than 400 units, an even number of columns with an odd group, more groups than drain tracks fit across w, more nets than risers fit over the active columns, w outside 1.5 um to 20 um, l below 0.45 um (nmos) or 0.4 um (pmos) or above 10 um, and a w or l off the 5 nm grid.

Schematic
---------

Each active unit is written as ``XMA_1 A G VCC VCC sg13_hv_pmos w=4u l=2u ng=1`` (pins d g s b), numbered within its group. The dummies of the ring and the fillers follow as ``XD1`` onwards with every pin on the rail. They are shorted, so the LVS match drops them.

Cells
-----

In the arrangements below the top row comes first, a dot is a filler dummy, and the dummy ring is left out.

.. list-table::
   :header-rows: 1

   * - cell
     - unit
     - groups
     - arrangement
     - grid with dummies
     - size (um)
   * - unit_array_pmos_3x4
     - pmosHV w=4u l=2u
     - A 4, B 4, C 4 (columns 4)
     - C A C B / A B B A / B C A C
     - 5 x 6
     - 22.36 x 32.38
   * - unit_array_nmos_odd
     - nmosHV w=4u l=2u
     - A 5, B 10
     - B A B A B / B B A B B / B A B A B
     - 5 x 7
     - 24.70 x 31.74

Every group of both cells lies on the array centre.

Bias DAC arrays
---------------

The bias DAC uses w = 4 um and l = 2 um for both arrays. Its PMOS array on gate PG holds GN 3, PG 3, S 1, IBIAS 12, IB1 9, IB2 10, VBQ 32 and NG 8 units (78 in all). S takes the centre, GN and PG share a triple and its mirror, and IB1 takes a triple whose mirror is three fillers. The grid is 7 rows by 13 columns with 13 fillers, 9 by 15 with the dummy ring. In the rows below N is GN, P is PG, I is IBIAS, 1 is IB1, 2 is IB2, Q is VBQ and G is NG.

::

    . . . 1 Q 2 Q 2 Q I Q . .
    Q I Q I G I Q I G 1 Q 2 Q
    G 1 Q 1 Q . P N Q 2 Q G Q
    Q 2 I Q . N S P 1 Q I 2 Q
    Q G Q 2 Q P N 1 Q . Q 1 G
    Q 2 Q 1 G I Q I G I Q I Q
    . . Q I Q 2 Q 2 Q 1 . . .

Its NMOS array on gate NG holds NG 1, TAIL 22, T1 6, T2 6 and VLB 1 units (36 in all). NG is diode-connected and takes the centre. VLB cannot be centred and sits one column to the right of NG, with a filler to the left. The grid is 5 rows by 9 columns with 9 fillers, 7 by 11 with the dummy ring. Below, G is NG, T is TAIL, 1 is T1, 2 is T2 and V is VLB.

::

    . . T T 2 T T . .
    T 2 T 1 T 1 T 2 T
    T 1 T . G V T 1 T
    T 2 T 1 T 1 T 2 T
    . . T T 2 T T . .

.. list-table::
   :header-rows: 1

   * - array
     - offset from the centre (pitches)
     - offset (um)
     - size (um)
   * - PMOS on PG
     - every group 0, 0
     - 0, 0
     - 49.18 x 55.26
   * - NMOS on NG
     - VLB 1, 0, every other group 0, 0
     - VLB 2.98, 0
     - 36.62 x 43.18

The centroid check of the NMOS array therefore needs ``--allow VLB=2.98,0``.

Common-centroid check
---------------------

``python -m placemix.checks.centroid GDS`` checks a unit array when the layout holds no HBT (no TRANS). It takes every GatPoly over Activ region as one unit, finds the gate net from the contacts on the unit's GatPoly and the two diffusion nets from the contacts beside the gate, with the nets traced from the metal labels as for the quad. The rail is the one net beside the gate of every unit. A unit with all three terminals on the rail is a dummy, and every other unit belongs to the group named by its drain net. The array centre is the centroid of all units, dummies included, and each group's centroid is the mean of its gate centres.

Every group must lie within 5 nm (one drawing grid step) of the centre in x and in y. ``--allow NAME=DX,DY`` holds one group to an offset given in um instead, with the same 5 nm limit, and can be repeated. ``--cell NAME`` checks that cell of the GDS instead of its top cell, which is needed where a block holds two arrays. The check ends with an error on a missing or unreadable file, a missing cell, a terminal on an unlabelled net, units that do not share exactly one rail, a unit whose drain is on the rail while its gate is not, or an allowed offset for a group that the layout does not have.

tests/cases/unit_array_centroid.toml moves the lowest unit of one group of unit_array_pmos_3x4 by 23 nm and 24 nm, which gives offsets of 4.98 nm (pass) and 5.2 nm (fail) in each direction, moves two groups by unequal amounts in both orders, and moves VLB of the NMOS DAC array by 5 nm and 6 nm against its allowed offset. ``make build`` runs the check on both library cells.

Results
-------

The four arrays were checked with ``signoff run CONFIG --only drc,lvs,pex -v`` on a configuration that lists them with the ports above and parasitics "rc". For the two library cells these are their entries in signoff/micromixer.toml. The layout check is ``python -m placemix.checks.layout`` and the centroid check is ``python -m placemix.checks.centroid``.

.. list-table::
   :header-rows: 1

   * - array
     - drc
     - lvs
     - pex wiring (fF)
     - area (um²)
     - layout check
     - centroid check
   * - unit_array_pmos_3x4
     - no violation
     - 30 devices and 6 ports match
     - 38.64
     - 724.02
     - 0 findings
     - every group at 0.0 nm
   * - unit_array_nmos_odd
     - no violation
     - 35 devices and 4 ports match
     - 45.39
     - 783.98
     - 0 findings
     - every group at 0.0 nm
   * - DAC PMOS on PG
     - no violation
     - 135 devices and 10 ports match
     - 315.28
     - 2717.7
     - 0 findings
     - every group at 0.0 nm
   * - DAC NMOS on NG
     - no violation
     - 77 devices and 6 ports match
     - 124.81
     - 1581.3
     - 0 findings
     - VLB at 2980.0 nm in x, as allowed, the rest at 0.0 nm

The drc run includes the kit's extra deck with the latch-up rules. Antenna and density rules are not run. Mismatch and the extracted netlists were not simulated.
