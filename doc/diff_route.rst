diff_route
==========

The differential route carries a signal pair (P and N) on Metal3 between two blocks, for example the LO from the buffer to the quad. The two conductors run side by side along a Manhattan centre line, P on the left of the direction of travel and N on the right. A VSS shield line runs beside the outer edge of each conductor on Metal3, and a VSS plane on Metal2 covers the whole footprint of the conductors and the shields. A row of Via2 along the centre of each shield joins it to the plane. The plane is left whole under the conductors, and the ports are taken on Metal3 at the conductor ends.

The layer and the plane are arguments of the generator, Metal3 over Metal2 by default. The LO buffer carries QBP and QBN on Metal2 over a Metal1 plane (cell diff_route_lo, LO buffer manual), because its coupling array already holds those nets on Metal3 tracks without shields. The vias between the shields and the plane are then Via1.

The route holds no devices, so it has no guard ring. Its schematic is an empty subcircuit with the ports P, N and VSS.

Equal length
------------

At a 90-degree bend the conductor on the inside of the turn loses twice its offset from the centre line, and the outer one gains the same. With 0.5 um conductors at 0.5 um spacing each conductor is offset by 0.5 um, so a single bend would make P and N differ by 2 um. Every left turn must therefore be balanced by a right turn, as in a Z path. The generator computes the centre-line length of both conductors from the drawn edges and refuses a path on which they differ.

Ports
-----

Each port is labelled at both ends of the route, and the two labels of a port name one net.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - P
     - Metal3
     - left conductor, labelled on the last 0.5 um at each end
   * - N
     - Metal3
     - right conductor, labelled on the last 0.5 um at each end
   * - VSS
     - Metal3
     - both shield lines and, through Via2, the Metal2 plane

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - centre line (um)
     - layer
     - width (um)
     - spacing (um)
     - shield gap (um)
     - shield width (um)
     - length of P and N (um)
   * - diff_route_straight
     - (0, 0) to (40, 0)
     - Metal3
     - 0.5
     - 0.5
     - 0.5
     - 0.4
     - 40
   * - diff_route_bent
     - (0, 0), (20, 0), (20, 20), (40, 20)
     - Metal3
     - 0.5
     - 0.5
     - 0.5
     - 0.4
     - 60

The spacing and the shield gap are edges apart. With these values the route and its plane are 3.3 um wide.

Shield and plane
----------------

Each shield line is 0.4 um wide, which holds a Via2 with the 0.05 um endcap enclosure on every side. The vias sit at the Via2 pitch of 0.41 um and stop at least 0.42 um short of each end and each corner of the shield's centre line, so the rows of two legs keep the Via2 space across a corner. The plane has the outline of the whole route, including the shields.

Parameters
----------

``build(layout, name, path, width, spacing, shield_gap, shield_width)`` takes the centre line as a list of points in um. A parameter outside these limits raises ValueError.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
   * - path
     - at least two points on the 5 nm grid, every leg horizontal or vertical and at least the route width long, no two legs in a row in the same direction, no turn back, no part within 0.21 um of another, and equal P and N lengths
   * - width
     - 0.2 to 10 um
   * - spacing
     - at least 0.21 um, or 0.24 um when a conductor is wider than 0.39 um, and a multiple of 10 nm so that both conductors stay on the grid
   * - shield_gap
     - at least 0.21 um, or 0.24 um when the conductor or the shield is wider than 0.39 um, and at most 0.6 um
   * - shield_width
     - at least 0.29 um
   * - route width
     - at most 30 um, the widest plane that needs no slits

Results
-------

The figures come from ``signoff run signoff/micromixer.toml`` at commit 4d6b2f1, where drc and pex pass for both cells. The lvs item stops with "the schematic holds no device", because the route holds wires only, so it stands in signoff/pending as a tool row. In its place the layout check (``make check``) traces P, N and VSS on the GDS and fails on a conductor or ground split into pieces and on two nets joined, which loses a net's own name.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
   * - diff_route_straight
     - 132.0
     - 23.54
   * - diff_route_bent
     - 932.0
     - 35.06
