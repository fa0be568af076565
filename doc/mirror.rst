mirror
======

The mirror is a current mirror built from matched unit devices in one row. Device A is the diode-connected input and device B is the output, and every unit of a device is joined to the others of that device in parallel by metal. The units are interleaved by the ratio so that the row reads the same from both ends, which places the centroid of A and the centroid of B at the middle of the row. A dummy unit stands at each row end with all of its terminals on the rail that turns it off. A p+ guard ring on VSS encloses the row.

Three device kinds are available. The npn13G2 unit is an Nx = 1 device (le = 0.9 um, we = 0.07 um) with its emitter on VSS. The MOS units are nmosHV (sg13_hv_nmos) with their sources on VSS and pmosHV (sg13_hv_pmos) with their sources on VCC. A MOS unit is w = 2 um, l = 1 um and one gate by default, a long channel chosen for matching.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - IN
     - Metal3 (npn), Metal2 (MOS)
     - collector and base of every A unit and base of every B unit, or drain and gate of A and gate of B
   * - OUT
     - Metal3 (npn), Metal2 (MOS)
     - collector or drain of every B unit
   * - VCC
     - Metal1
     - sources, NWell tie and dummies (pmos only)
   * - VSS
     - Metal1
     - guard ring and substrate ties, and for npn and nmos the emitters or sources and the dummies

Cells
-----

In the order column, D is a dummy.

.. list-table::
   :header-rows: 1

   * - cell
     - unit
     - A units
     - B units
     - order
   * - mirror_npn_1to1
     - npn13G2 Nx=1
     - 2
     - 2
     - D A B B A D
   * - mirror_npn_1to4
     - npn13G2 Nx=1
     - 1
     - 4
     - D B B A B B D
   * - mirror_nmos_1to1
     - nmosHV w=2u l=1u ng=1
     - 2
     - 2
     - D A B B A D
   * - mirror_nmos_1to4
     - nmosHV w=2u l=1u ng=1
     - 1
     - 4
     - D B B A B B D
   * - mirror_pmos_1to1
     - pmosHV w=2u l=1u ng=1
     - 2
     - 2
     - D A B B A D
   * - mirror_pmos_1to4
     - pmosHV w=2u l=1u ng=1
     - 1
     - 4
     - D B B A B B D

npn layout
----------

The npn13G2 units are placed as in the HBT quad, with the substrate ties of neighbouring units overlapping (npnG2.f). The outer band of the ties is the guard ring, and every tie band between units carries contacts and Metal1. A Metal2 line through the emitter plates of all units drops to every tie band with a pair of Via1, so the emitters reach VSS at each unit. Metal2 stubs take the collectors up to two Metal3 tracks above the row, IN nearer the row and OUT beyond it, and take the bases down to an IN track below the row. Metal3 bars over the dummies join the two IN tracks. The dummies are tied to the guard ring on Metal1 as in the quad.

MOS layout
----------

The units are placed side by side with their own diffusion, 0.3 um apart, all in the same orientation. Each active gate is extended to a contacted GatPoly pad above the Activ, and a Metal1 bus joins the pads to IN. Every drain carries one Via1. The drains of A reach an IN plate on Metal2 that also drops to the gate bus, so A is diode-connected, and the drains of B reach an OUT track on Metal2 below it. The sources run down on Metal1 to a rail. Each dummy has its gate pad below the Activ, and its gate, source and drain are joined to the rail by one Metal1 block.

In the nmos cells the rail runs into the guard ring, so it is VSS. In the pmos cells the units share one NWell, and the rail lies on an n+ NWell tie (Activ without pSD, contacted along its length) below the thick oxide, so it is VCC. The pSD of the units is extended over the gate pads so that no pad is partly n+. The guard ring lies 0.45 um outside the ThickGateOx and NWell edges. This clears TGO.b and NW.f and keeps the ring's pSD 0.31 um (pSD.b) from the pSD over the pmos gate pads.

Schematic
---------

The schematic comes from placemix/netlist/templates/mirror.spice.j2. The npn units are written as ``XA1 IN IN VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u`` (pins c b e bn). The MOS units are subcircuit instances of the kit's ngspice models with pins d g s b, for example ``XMA1 IN IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1``. Both dummies are in the schematic with every pin on the rail. They are shorted, so the LVS match drops them.

Parameters
----------

The generator takes the device kind, the number of input and output units, and for MOS the unit's w and l in um. The row must read the same from both ends, so at most one of the two unit counts may be odd. A ValueError is raised for an unknown kind, a count below 1, two odd counts, more than 16 units in all, a w or l given for npn, w outside 1.5 to 20 um, l below 0.45 um (nmos) or 0.4 um (pmos) or above 10 um, and a w or l off the 5 nm grid.

Results
-------

Area and wiring capacitance come from ``signoff run signoff/micromixer.toml`` at commit 4d6b2f1, where drc, lvs and pex pass for all six cells. The current ratio is simulated on the schematic by ``python -m placemix.sizing.primitives`` at commit 33acd59 (tt, 27 C, OUT held at the voltage of IN, 100 uA into an npn input and 20 uA into a MOS input). tests/test_primitive_values.py holds the MOS ratios within 1 % of the unit ratio and the npn ratios between N / (1 + (N + 1) / 100) and N.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - current ratio
   * - mirror_npn_1to1
     - 382.35
     - 13.37
     - 0.9975
   * - mirror_npn_1to4
     - 444.47
     - 16.50
     - 3.9752
   * - mirror_nmos_1to1
     - 73.87
     - 5.98
     - 1.0000
   * - mirror_nmos_1to4
     - 84.12
     - 7.64
     - 4.0000
   * - mirror_pmos_1to1
     - 94.10
     - 6.34
     - 1.0000
   * - mirror_pmos_1to4
     - 106.55
     - 7.95
     - 4.0000

Mismatch and the extracted netlist were not simulated.
