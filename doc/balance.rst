Balance check
=============

The balance check compares the two nets of each differential pair in a flat extracted netlist, the one that ``signoff extract CONFIG CELL`` writes to build/extracted/CELL.spice. For each pair it sums the capacitance of both members and, where the netlist holds wire resistance, finds the wire resistance of both, and it fails a pair whose members differ by more than 5 %. It reads the netlist alone and needs neither the layout nor a simulator.

Usage::

    python -m placemix.checks.balance build/extracted/CELL.spice --pair IFP IFN --pair RFP RFN ...

Nets are named as in the netlist, which keeps the schematic's port names and writes an internal net x1/n as x1_n. Names are compared without regard to case. The check prints one row per pair and then a verdict line.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - pair
     - the two nets, in the order given
   * - C first, C second (fF)
     - capacitance of each member
   * - C diff (%)
     - difference of the capacitances
   * - R first, R second (ohm)
     - wire resistance of each member, or ``-`` where neither has any
   * - R diff (%)
     - difference of the resistances, or ``-``
   * - verdict
     - ``pass`` or ``FAIL``

The exit code is 0 when every pair passes and 1 when any pair is past the limit. It is 2, with a line that starts ``balance ERROR``, when the check cannot judge:

* the file is missing, or a named net appears nowhere in it;
* a line is not one the check reads, that is an element other than R, C, X, M, Q or D, or a dot card other than .subckt, .ends, .global and .end;
* an R or C line does not hold exactly a name, two nodes and a value, a value is no SPICE number, or a resistance is not above zero;
* the file holds a second .subckt, or no .ends;
* the netlist holds no capacitor, or neither member of a pair has any capacitance;
* a net's own resistors do not join all of its nodes.

What is summed
--------------

The capacitance of a net is the sum of every capacitor element with one end on a node of the net and the other end on a node of any other net. This is what a measurement from the net to ground sees with every other net at AC ground. Coupling to the partner of the pair and to other signal nets is therefore counted in full, and on both nets. Device capacitances (junctions, gates, MIM plates) belong to the kit's models on the X lines and are not counted.

With ``parasitics = "c"`` each net is one node that carries the net's name. With ``parasitics = "rc"``, signoff splits a net that has wire resistance into pieces named NET__PIECE, for example IN__label0xt1, where Magic's t pieces are device terminals and its n pieces lie along the wires. The port keeps the plain name NET, as does one piece of an internal net, and the net's capacitors are spread over up to four pieces. A node belongs to the net named by the part of its name before the first double underscore.

The wire resistance of a net is the largest effective resistance from the node named NET to any other node of the net, through those resistors whose two ends are both on the net. The sum of the resistors is not used, because the network that signoff writes after reducing Magic's holds meshes with parallel branches, and resistors of 1e11 to 1e14 ohm that carry no current would dominate a sum. A pair in which neither member has wire resistors is judged by its capacitance alone. A member without resistors whose partner has them counts as 0 ohm, so that pair fails. Note that signoff extracts no resistance in the wires to an npn13G2, so hbt_quad has none even with ``parasitics = "rc"``.

Limit
-----

.. list-table::
   :header-rows: 1

   * - quantity
     - difference
     - limit
   * - capacitance
     - \|a - b\| / min(a, b)
     - 5 %
   * - wire resistance
     - \|a - b\| / min(a, b)
     - 5 %

A pair passes at exactly 5 %. The smaller member is the reference because it is the strictest of the usual forms. For example, 10.51 fF against 10.00 fF is 5.1 % and fails, although it is only 4.9 % of the larger value.

Hand estimate
-------------

The capacitance that the check sums for IFP of hbt_quad was compared with a hand estimate from the GDS. The metal of IFP was traced from its label with the Nets class of placemix/checks/connectivity.py, and its area and perimeter on each layer were multiplied by the kit's area and fringe capacitances to substrate. Because the check also counts coupling, the estimate adds the sidewall coupling of every IFP edge to the facing edge of any other metal on the same layer within the side halo (8 um). Each facing pair contributes the kit's sidewall coefficient times the facing length, divided by the spacing plus the coefficient's offset.

The coefficients are the nominal ones of the kit's Magic extraction style, in $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech (``variants ()``, lines 212 to 271, and ``sidehalo 8`` at line 29). The kit's Magic tech file includes this section, so the extraction uses the same values.

.. list-table::
   :header-rows: 1

   * - layer
     - area cap (aF/um²)
     - fringe cap (aF/um)
     - sidewall (aF/um), offset (um)
     - IFP area (um²)
     - IFP perimeter (um)
     - to substrate (fF)
   * - Metal1
     - 35.015
     - 39.585
     - 28.735, -0.057
     - 1.776
     - 16.72
     - 0.724
   * - Metal2
     - 18.180
     - 34.798
     - 40.981, -0.033
     - 7.616
     - 27.36
     - 1.091
   * - Metal3
     - 11.994
     - 31.352
     - 37.679, -0.045
     - 26.960
     - 69.00
     - 2.487

.. list-table::
   :header-rows: 1

   * - IFP
     - hand estimate (fF)
     - extracted (fF)
   * - to substrate (area and fringe)
     - 4.301
     - not separated
   * - lateral, to IFN / RFP / RFN / VSS / LOP / LON
     - 3.061 / 1.377 / 0.527 / 0.153 / 0.054 / 0.054
     - 3.525 / 1.746 / 0.820 / 2.341 / 0.255 / 0.256
   * - total
     - 9.527
     - 8.943

The hand estimate is 6.5 % above the extracted total, well inside the 30 % that the test allows, which still catches a factor of two. The substrate term alone (4.30 fF) is about half of the total, so a check that summed only the capacitance to ground would be caught. The hand estimate is high because it counts the whole fringe to substrate even along edges that face a neighbour, whereas the extraction gives IFP only 2.34 fF towards VSS, substrate included, and assigns the rest of that fringe to the neighbouring nets. It is low where IFP's Metal3 lies under 5.1 um² of other nets' Metal4 and over 3.1 um² of their Metal1 and Metal2, which the extraction couples with the larger overlap coefficients (67.2 aF/um² for Metal3 over Metal2) and the estimate counts as area to substrate. The collector-substrate junctions of the npn13G2 devices are in the kit's model and in neither figure. The other quad nets show the same pattern, with the hand estimate 6.9 % (IFN), 9.4 % (LOP), 9.8 % (LON), 7.3 % (RFP) and 8.5 % (RFN) above the extraction.

The test test_hand_estimate_of_hbt_quad_ifp in tests/test_balance.py repeats the comparison on every run. It builds hbt_quad into a temporary folder, extracts it there with ``signoff extract`` (about 1 s), reads the coefficients from the kit and fails if signoff, the kit or PDK_ROOT is missing.

Results
-------

hbt_quad was extracted with ``signoff extract signoff/micromixer.toml hbt_quad`` (``parasitics = "c"``), and the check was run as::

    python -m placemix.checks.balance build/extracted/hbt_quad.spice --pair IFP IFN --pair RFP RFN --pair LOP LON

.. list-table::
   :header-rows: 1

   * - pair
     - C first (fF)
     - C second (fF)
     - C diff (%), commit 1d2c523
     - C diff (%), commit 614f7c0
   * - IFP IFN
     - 8.943
     - 8.915
     - 0.32
     - 0.32
   * - RFP RFN
     - 21.190
     - 21.189
     - 6.33 (FAIL)
     - 0.00
   * - LOP LON
     - 23.480
     - 23.404
     - 0.32
     - 0.32

At 1d2c523 the quad failed on RFP and RFN. In both rows the RFN emitter track lay next to the LO base tracks, so RFN coupled 4.07 fF to each LO net against 2.37 fF for RFP. The hand estimate found the same side larger, by 1.67 fF of lateral coupling. From 614f7c0 the second row's emitter tracks are swapped, so RFP and RFN each lie next to the LO tracks in one row, and the pair matches. The capacitances in the table are those of 614f7c0.

The two blocks are checked by ``make balance`` on the netlists that ``signoff extract signoff/micromixer.toml mixer_core lo_buffer`` writes with ``parasitics = "rc"``. At commit a4c54d2:

.. list-table::
   :header-rows: 1

   * - cell
     - pair
     - C first (fF)
     - C second (fF)
     - C diff (%)
     - R first (ohm)
     - R second (ohm)
     - R diff (%)
   * - mixer_core
     - IFP IFN
     - 17.760
     - 17.899
     - 0.78
     - 12.34
     - 12.65
     - 2.51
   * - mixer_core
     - RFP RFN
     - 44.183
     - 43.719
     - 1.06
     - \-
     - \-
     - \-
   * - mixer_core
     - LOP LON
     - 34.546
     - 33.428
     - 3.35
     - 19.19
     - 18.73
     - 2.45
   * - lo_buffer
     - BP BN
     - 36.111
     - 36.511
     - 1.11
     - \-
     - \-
     - \-
   * - lo_buffer
     - QBP QBN
     - 37.413
     - 37.412
     - 0.00
     - 26.43
     - 26.61
     - 0.67

Every pair passes. RFP, RFN, BP and BN reach npn13G2 terminals, and signoff extracts no resistance in such wires, so they are judged by capacitance alone.

tests/test_balance.py holds the limits on hand-written netlists in tests/cases/balance_*.spice. An equal pair passes, 5.1 % fails with the larger value on either member, and 4.9 % passes, both for capacitance and for wire resistance. A missing file, a missing net, a capacitor without a value, an unreadable value, an unknown element, a netlist cut short before .ends and a netlist without capacitors each end with exit 2.

The top cell is extracted with the blocks (``signoff extract signoff/micromixer.toml hbt_quad mixer_core lo_buffer bias_dac micromixer``, rc), and ``make balance`` checks its IF pair, the buffer outputs QBP and QBN, and the core's RFP and RFN under their top-cell names. At commit 2add5fc:

.. list-table::
   :header-rows: 1

   * - pair
     - C first (fF)
     - C second (fF)
     - C diff (%)
     - R first (ohm)
     - R second (ohm)
     - R diff (%)
     - verdict
   * - IFP IFN
     - 26.832
     - 27.024
     - 0.72
     - 15.76
     - 16.07
     - 1.97
     - pass
   * - QBP QBN
     - 72.483
     - 71.288
     - 1.68
     - 50.54
     - 50.26
     - 0.56
     - pass
   * - XCORE_RFP XCORE_RFN
     - 44.295
     - 43.822
     - 1.08
     - \-
     - \-
     - \-
     - pass
   * - LOP LON
     - 13.655
     - 12.784
     - 6.81
     - 26.84
     - 26.96
     - 0.44
     - fail, a listed miss

The LO input pair fails inside the LO buffer, whose own LOP and LON were never checked: the buffer's TAIL line on Metal3 runs beside the base track of QL1 and couples 1.96 fF to LOP against 0.59 fF to LON, and the buffer's netlist alone gives 10.7 %. The top cell's shielded route adds 4.54 fF and 4.55 fF. ``make balance`` runs this pair as its last step and does not stop on it, and signoff/pending lists it as unbuilt:check:balance_lo.
