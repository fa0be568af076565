mos_row
=======

The MOS row places HV MOS devices of assorted sizes side by side in one row and wires every net on a track of its own. It is drawn for the bias DAC, whose start-up circuit, mode inverters, switches and matched NMOS pair sit in three such rows. The generator is placemix/primitives/mos_row.py and the schematic template is placemix/netlist/templates/mos_row.spice.j2.

Every device is one instance of the kit's nmosHV or pmosHV PCell with ng = 1, in the order given, with its own Activ 0.3 um from the next. The source strip is on the left and the drain strip on the right. Devices of different w are centred on a common horizontal axis, so the channels above and below the row clear the widest device equally. With dummies, a device of the same w and l as its neighbour stands at each row end with gate, source and drain on the rail (VSS for nmos, VCC for pmos). Its gate pad lies below the Activ, and one Metal1 block joins the pad and both strips to the rail at the side of the row. One ThickGateOx box covers the whole row and the gate pads.

A p+ guard ring drawn by guard_ring.draw encloses the row on VSS, 0.45 um outside the ThickGateOx (nmos) or the NWell (pmos), as in the mirror. In a pmos row one NWell covers the row and both channels, and an n+ tie ring 0.4 um wide runs inside it at VCC. The tie ring keeps 0.27 um from the ThickGateOx (TGO.b), and the NWell encloses it by 0.24 um (NW.e). The pSD is extended over every gate pad so that no pad is partly n+.

Wiring
------

Every net that is not a rail has one Metal3 track, 0.4 um wide, in the channel above or below the row. Each terminal leaves its device on a vertical Metal2 riser, 0.2 um wide, and drops a Via2 on its own net's track only. A source or drain strip carries a Metal2 strip over a column of Via1 along its length, and the riser continues from the end of the strip that faces the channel. A gate is extended to a contacted GatPoly pad 0.22 um to 0.52 um beyond the Activ on the side of its net, and its riser starts from a Via1 at the centre of the gate. The risers cross the other tracks of their channel below them on Metal2. A track runs 0.2 um past the outermost riser of its net, so a net with a single terminal has a track 0.4 um long.

Rail terminals take no track. Their risers cross the channel with fewer track levels (the channel below when both have as many) and end on a Via1 on the guard ring (VSS) or on the n+ tie ring (VCC of a pmos row). In a pmos row a VSS riser passes over the tie ring on Metal2.

The generator splits the nets between the two channels. It tries every split and keeps the one with the fewest track levels in all, and then the fewest levels in the fuller channel. Within a channel the tracks are packed by the left-edge method, so nets whose tracks do not overlap share a level 0.3 um apart. The first level lies 0.3 um beyond the gate pads of the widest device, and the rings stand 0.3 um beyond the last level or at their spacing from the ThickGateOx, whichever is farther. The order of the devices is not changed, so short tracks come from the order that the caller gives.

The leftmost riser of each net runs on past its track and the rings to the cell edge of its channel, and its last 0.4 um carries the net's Metal2 pin. A block reads the pins with draw.pins or draw.place. VSS has its Metal1 pin on the left side of the guard ring. VCC of a pmos row has a Metal2 riser from the top left corner of the tie ring to the top edge.

The gate riser lies between the two strip risers, so l must be at least 0.45 um for both kinds. At that length the gap between the risers is 0.215 um, just above Mn.b (0.21 um). The generator raises RuntimeError if a PCell variant leaves less.

Parameters
----------

``build(layout, name, device, devices, dummies=True)`` returns the cell. ``schematic(name, device, devices, dummies=True)`` returns its subcircuit, and ``ports(device, devices)`` returns its port list.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - device
     - ``"nmos"`` (nmosHV, sg13_hv_nmos, bulk VSS) or ``"pmos"`` (pmosHV, sg13_hv_pmos, bulk VCC)
   * - devices
     - list of dicts with exactly the keys name, w, l, drain, gate and source, in row order, w and l in um
   * - dummies
     - True puts a tied dummy of its neighbour's size at each row end

A ValueError is raised for an unknown device, an empty list or more than 24 devices, a missing or unknown key, a name or net that is not an identifier (a letter, then letters, digits or underscores), two devices of the same name or a device named DUMMY1 or DUMMY2, w below 0.3 um, l below 0.45 um, w or l off the 5 nm grid or not a number, two nets whose names differ only in case (this includes vss for VSS), and more than 14 nets other than the rails. w and l have no upper limit in the generator.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - every net of a device terminal other than the rails, in the order of first use (devices in row order, each as drain, gate, source)
     - Metal2, at the top or bottom edge
     - the terminals of that net
   * - VCC (pmos only)
     - Metal2, at the top edge
     - n+ tie ring and NWell, the rail of the dummies, every VCC terminal
   * - VSS
     - Metal1, on the left side of the guard ring
     - guard ring and substrate, every VSS terminal, and in an nmos row the dummies

In an nmos row VCC is an ordinary net and gets a track if a terminal uses it.

Schematic
---------

Each device is written as a subcircuit instance of the kit's model with pins d g s b, for example ``XSW3 TAIL EN1 T1 VSS sg13_hv_nmos w=10u l=0.5u ng=1``. The dummies are XDUMMY1 and XDUMMY2 with every pin on the rail. They are shorted, so the LVS match drops them.

Bias DAC rows
-------------

The rows are listed in bias_dac_cells of placemix/cells.py, from the sizing record. The block draws them as sub-cells and is signed off whole, so the rows are not library cells of signoff/micromixer.toml. Each row has a dummy at both ends.

.. list-table:: mos_row_dac_pmos, in row order
   :header-rows: 1

   * - device
     - w (um)
     - l (um)
     - drain
     - gate
     - source
   * - PI1
     - 2
     - 0.5
     - EN1B
     - EN1
     - VCC
   * - PK
     - 0.5
     - 40
     - K
     - VSS
     - VCC
   * - SW1
     - 4
     - 0.5
     - IBIAS
     - EN1B
     - IB1
   * - SW2
     - 4
     - 0.5
     - IBIAS
     - EN2B
     - IB2
   * - PI2
     - 2
     - 0.5
     - EN2B
     - EN2
     - VCC

PK stands between PI1 and SW1 and not at an end, because an end dummy takes its neighbour's size and a second 40 um device would nearly double the row. EN1B, a static control net, crosses PK on a track 42.4 um long. The l of PK is above the 10 um that the kit gives as the largest l of pmosHV. The PCell draws it, and drc and lvs pass.

.. list-table:: mos_row_dac_nmos, in row order
   :header-rows: 1

   * - device
     - w (um)
     - l (um)
     - drain
     - gate
     - source
   * - NS
     - 4
     - 2
     - S
     - S
     - VSS
   * - NI
     - 4
     - 2
     - K
     - S
     - VSS
   * - NK
     - 2
     - 0.5
     - PG
     - K
     - VSS
   * - NI1
     - 1
     - 0.5
     - EN1B
     - EN1
     - VSS
   * - SQ1
     - 10
     - 0.5
     - Q1
     - EN1
     - Q2
   * - SW3
     - 10
     - 0.5
     - TAIL
     - EN1
     - T1
   * - SW4
     - 10
     - 0.5
     - TAIL
     - EN2
     - T2
   * - SQ2
     - 10
     - 0.5
     - Q2
     - EN2
     - VSS
   * - NI2
     - 1
     - 0.5
     - EN2B
     - EN2
     - VSS

NS is next to NI. The devices driven by EN1 and those driven by EN2 stand in two groups with their inverters at the outside, so TAIL joins the two middle switches and Q2 spans the four 10 um devices.

The matched pair mos_row_dac_cascode holds NA (drain GN, gate GN, source A) and NB (drain PG, gate GN, source B) of the bias DAC, each w = 12 um and l = 6 um, as two units of w = 6 um in the order NA NB NB NA. The units are NA1, NB1, NB2 and NA2 in the row's own schematic, which lists four devices of w = 6 um. The bias DAC schematic lists NA and NB with w = 12 um, and its LVS merges the two parallel units of each. All gaps in the row are equal, so the centroids of NA and NB both lie on the row centre.

.. list-table:: Channels and pins
   :header-rows: 1

   * - cell
     - tracks above the row (pins on the top edge)
     - tracks below the row (pins on the bottom edge)
     - rail terminals
   * - mos_row_dac_pmos
     - EN1B, EN2B
     - EN1, K, IBIAS, EN2 on the first level, IB1, IB2 on the second
     - above
   * - mos_row_dac_nmos
     - EN1, EN2 on the first level, Q2 on the second
     - S, K, EN1B, Q1, TAIL, EN2B on the first level, PG, T1, T2 on the second
     - below
   * - mos_row_dac_cascode
     - A, then B
     - GN, then PG
     - none (the dummies only)

Results
-------

The rows were built from a scratch script, before they moved into the cell table under the names below, and checked by ``signoff run CONFIG --only drc,lvs,pex``, with a configuration that includes signoff/micromixer.limits.toml and lists the three cells with their ports in the order of ``ports`` and rc parasitics. drc, lvs (with the port order) and pex pass for all three. The layout check (``python -m placemix.checks.layout`` on the three GDS files) reports 24 devices and 0 findings. tests/test_mos_row.py passes 34 of 34 tests. The size is that of the cell, including the guard ring's pSD, and the area and wiring capacitance are the figures of signoff.

.. list-table::
   :header-rows: 1

   * - cell
     - devices with dummies
     - size (um)
     - area (um2)
     - wiring (fF)
   * - mos_row_dac_pmos
     - 7
     - 54.76 by 11.16
     - 611.12
     - 31.03
   * - mos_row_dac_nmos
     - 11
     - 23.16 by 15.68
     - 363.15
     - 36.74
   * - mos_row_dac_cascode
     - 6
     - 44.26 by 11.68
     - 516.96
     - 32.67

Every w and l of the three rows was drawn by the kit's PCell without a DRC violation. The rows were not simulated, and mismatch of the pair was not estimated.
