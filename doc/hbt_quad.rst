hbt_quad
========

The HBT quad is the switching core of the micromixer (Q5 to Q8). Each device is an npn13G2 from the kit's SG13_dev PCells, split into two halves that are placed in a cross-coupled common-centroid array of two rows. Row 1 is row 0 turned by 180 degrees, so every device has one half in each row and both halves lie at the same distance from the array centre. A dummy device stands at each row end with its collector, base and emitter tied to VSS.

The npn13G2 substrate ties overlap, as the kit's rule npnG2.f allows. The outer band of the ties is the guard ring, and every tie band between devices carries contacts and Metal1, so each device is surrounded by a contacted p+ ring on VSS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - IFP
     - Metal3
     - collectors of Q5 and Q7
   * - IFN
     - Metal3
     - collectors of Q6 and Q8
   * - LOP
     - Metal4
     - bases of Q5 and Q8
   * - LON
     - Metal4
     - bases of Q6 and Q7
   * - RFP
     - Metal4
     - emitters of Q5 and Q6
   * - RFN
     - Metal4
     - emitters of Q7 and Q8
   * - VSS
     - Metal1
     - guard ring, substrate ties and dummies

Arrangement
-----------

.. list-table::
   :header-rows: 1

   * - row
     - column 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - 1 (turned)
     - dummy
     - Q8
     - Q7
     - Q6
     - Q5
     - dummy
   * - 0
     - dummy
     - Q5
     - Q6
     - Q7
     - Q8
     - dummy

Wiring
------

Horizontal tracks run on Metal3 over the devices and Metal2 stubs join them to the device pins. The collectors share the channel between the rows, with IFP on the track nearer row 0 and IFN on the track nearer row 1, so every device reaches a near track with one half and a far track with the other. The bases use a channel outside each row, and the near and far tracks change places between the rows for the same reason. The emitter tracks lie over each device's Metal2 emitter plate. Metal4 straps over the dummies join the tracks of the two rows at both ends. Their order differs between the ends so that each LO strap runs beside each RF strap once.

The generator takes Nx per device (even, from 2 to 20), and each half is an npn13G2 of Nx/2. Until the sizing record exists the cell is built with Nx = 2.

Results
-------

Figures from ``make`` at commit 2bcc2e3, which builds the cell and runs ``signoff run signoff/micromixer.toml``.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - common-centroid check (``python -m placemix.checks.centroid``)
     - every device at 0.0 nm from the centre of the dummies, limit 5 nm
   * - drc
     - no violation of the kit's deck (antenna and density rules are not run)
   * - lvs
     - 12 devices and 7 ports match
   * - pex
     - 62.64 fF of wiring capacitance
   * - area
     - 475.52 um²

Each net's capacitance below is the sum of the coupling capacitors of the extracted netlist that touch it. The seven sums add up to 125.28 fF, twice the 62.64 fF that signoff reports, as every capacitor is counted at both of its nets.

.. list-table::
   :header-rows: 1

   * - net
     - capacitance (fF)
   * - IFP / IFN
     - 8.94 / 8.91
   * - LOP / LON
     - 23.48 / 23.40
   * - RFP / RFN
     - 20.54 / 21.84
   * - VSS
     - 18.17

LOP and LON couple equally to each emitter net (2.37 fF to RFP and 4.07 fF to RFN), and IFP and IFN couple equally to each of the other nets within 0.01 fF. RFP and RFN differ by 1.3 fF, because the RFP track of row 0 faces the collector channel. At 2.17 GHz that difference is about 56 kilohm, against an emitter node impedance of some tens of ohms. Wire resistance is not extracted for this cell (parasitics "c").

Common-centroid check
---------------------

``python -m placemix.checks.centroid GDS`` reads the layout alone. It traces the metal nets from the labels, takes every TRANS region as one HBT, finds its collector from the contacts on Activ, its base from the other contacts and its emitter from the emitter windows, and names each device by its three nets. The array centre is the centroid of the dummies' emitters, and each device's centroid is the area-weighted centre of its emitter windows. The check fails when any device lies more than one drawing grid step (5 nm) from the centre in x or in y, and it ends with an error on a missing, unreadable or truncated file, a layout without HBTs or dummies, a terminal on an unlabelled net, or a device that belongs to no quad position. The cases in tests/cases/centroid.toml move one half by 10 nm and 12 nm, which must give offsets of exactly 5 nm and 6 nm.

The same command checks a MOS unit array when the layout holds no HBT, with ``--cell`` to pick one array of a block and ``--allow`` for a group that cannot be centred (doc/unit_array.rst).
