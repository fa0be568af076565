LO buffer
=========

The LO buffer takes the external differential LO, limits it and drives the four quad bases. The LO is AC-coupled on the board and enters at LOP and LON, where RTP and RTN (50 ohm each) terminate it to VLB, so the schematic presents 100 ohm differential. In the layout each LO strap reaches its termination through one Via2 and one Via3 cut, which adds series resistance, so the laid-out input presents more than 100 ohm. The rc extraction puts 18.7 ohm (LOP) and 18.8 ohm (LON) between the pin and the node that feeds both halves of RTP or RTN (``signoff extract signoff/micromixer.toml lo_buffer`` at commit c89e3f7). VLB comes from the bias DAC, a fixed drop below VCC, so the buffer's collector-emitter voltage does not follow the supply. QL1 and QL2 form an npn13G2 pair on the DAC's switched tail, with the rppd loads RLN and RLP to VCC. The outputs BP and BN drive the quad bases (QBP and QBN) through a matched pair of cmim coupling capacitors, and the mixer core biases those bases from VBQ through its 2 kohm resistors.

At the bench level of -5 dBm available from 100 ohm, the input swing is 0.25 V differential peak, about ten thermal voltages, so the pair switches fully in every mode. The output swing is then set by the tail current times the load and follows the mode, 0.55 mA, 0.70 mA and 0.85 mA at the typical targets.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VCC
     - supply
     - 3.3 V analog supply
   * - VSS
     - supply
     - ground and substrate
   * - LOP, LON
     - input
     - differential LO, terminated to VLB by RTP and RTN (100 ohm differential on the schematic, more in the layout)
   * - QBP, QBN
     - output
     - quad bases, through the coupling capacitors
   * - TAIL
     - input
     - tail current from the bias DAC
   * - VLB
     - input
     - base bias from the bias DAC

Devices
-------

The values come from the sizing record and the schematic is rendered by placemix/netlist/templates/lo_buffer.spice.j2. The load is the swing target of 0.42 V differential peak over the demanding tail, and the VLB drop (0.371 V) is chosen for a collector-emitter voltage of 1.0 V at tt in the demanding mode.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - typical value
   * - QL1, QL2
     - npn13G2
     - Nx = 1
     -
   * - RLN, RLP
     - rppd
     - w = 2 um, l = 3.55 um
     - 494 ohm
   * - RTP, RTN
     - rppd
     - w = 4 um, l = 0.5 um
     - 49.9 ohm
   * - CP, CN
     - cap_cmim
     - 4 units of 5 um each side
     - 153 fF each side

Results
-------

``signoff sim signoff/micromixer.toml lo_drive --schematic --at mode=1,2,3`` at commit 269a5ea drives the whole block with a 2.1 GHz LO at -5 dBm available from 100 ohm differential, through 10 pF board capacitors, and prints the differential peak amplitude at the pins, at the buffer output and at the quad bases over the last 5 ns of a 12 ns run.

.. list-table::
   :header-rows: 1

   * - corner, mode
     - input (lo_input_vpk)
     - buffer output (lo_buffer_vpk)
     - quad bases (lo_quad_vpk)
   * - tt, relaxed
     - 0.250 V
     - 0.254 V
     - 0.251 V
   * - tt, moderate
     - 0.250 V
     - 0.320 V
     - 0.314 V
   * - tt, demanding
     - 0.250 V
     - 0.386 V
     - 0.377 V
   * - slow_cold, relaxed
     - 0.260 V
     - 0.254 V
     - 0.248 V
   * - slow_cold, demanding
     - 0.260 V
     - 0.386 V
     - 0.372 V
   * - fast_hot, relaxed
     - 0.240 V
     - 0.253 V
     - 0.252 V
   * - fast_hot, demanding
     - 0.240 V
     - 0.386 V
     - 0.378 V

By hand, a matched 100 ohm input at -5 dBm available carries sqrt(2 x 100 ohm x 0.316 mW) = 0.251 V differential peak, against 0.250 V at tt. A fully switched pair swings its tail current times the load, 0.277 V, 0.353 V and 0.428 V with the tail currents that .op gives at tt (0.562, 0.715 and 0.868 mA). The buffer output reaches 90 % to 92 % of that, and the coupling capacitors pass 97 % to 99 % of it to the quad bases. The swing at the quad bases is the same within 2 % at the three corners, because it follows the tail current, and the tail current is a ratio of the reference.

The op bench puts the buffer's collector-emitter voltage at 0.97 V to 1.13 V over the three corners and modes (bias DAC manual). Each lo_drive run takes 12.3 s to 14.4 s with ngspice alone, one thread (the decks of commit 6c90f95, equal to those of 269a5ea). No row of the specification reads this bench, so CI does not run it.

Layout
------

The layout is drawn by ``build(layout, record)`` in placemix/blocks/lo_buffer.py. It places four matched groups and one shielded route along a horizontal axis and wires them in the top cell. The signal runs from left to right, and every group is centred on the axis, so the P and N halves of the wiring lie on either side of it. From the left edge the groups are the termination pair, the limiting pair, the load pair and the coupling array, and the route for the quad bases ends on the right edge, where the mixer core is placed. Each group brings its own p+ guard ring. A Metal1 frame on VSS surrounds the cell, and each ring is tied to the frame by a Metal1 strap from its VSS pin, so VSS is one piece in metal.

.. figure:: pictures/lo_buffer.png

   The LO buffer, 73.58 um by 34.08 um, rendered with the kit's layer properties by ``make pictures`` (placemix/picture.py) from build/gds/lo_buffer.gds.

The cell is 73.58 um wide and 34.08 um tall (2507.6 um²). The coupling array takes about half of that area.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - generator
     - size
     - placement
   * - rppd_pair_lo_term
     - RTP (A), RTN (B)
     - rppd_pair, parallel
     - two segments of w = 2 um, l = 0.5 um in parallel per resistor, order D A B A B D, 49.6 ohm by the rppd_pair formula
     - turned by 90 degrees, LOP and LON buses facing the pair
   * - npn_pair_lo
     - QL1 (A), QL2 (B)
     - npn_pair
     - Nx = 1, order D A B D
     - turned by 270 degrees, base tracks to the left, collector tracks to the right
   * - rppd_pair_lo_load
     - RLP (A), RLN (B)
     - rppd_pair, series
     - two segments of w = 2 um, l = 1.65 um in series per resistor, 494.05 ohm by the rppd_pair formula
     - turned by 270 degrees, RLP ends to the left, RLN ends to the right
   * - cmim_array_lo_coupling
     - CP (A), CN (B)
     - cmim_array
     - 4 + 4 units of 5 um, ABBA / BAAB, ringed by dummies
     - as drawn, ports on the left
   * - diff_route_lo
     - QBP and QBN
     - diff_route
     - Metal2 over a Metal1 plane, 0.5 um conductors 1.0 um apart, 45.68 um long
     - through the array's channel to the right edge

The termination is 4 um wide and only 0.5 um long, too short to split in series, so each side is drawn as two halves of 2 um in parallel. The sizes of all groups come from ``lo_buffer_cells`` in placemix/cells.py, which sizes the resistors from the [lo_buffer] table of the record.

Wiring
~~~~~~

LOP and LON enter on Metal4 straps 1 um below and above the axis. Each strap drops through Via2 and Via3 onto its termination bus and ends through Via3 on the base track of its device. VLB leaves the two centre buses of the termination on a Metal3 riser to the top edge, and TAIL runs on Metal3 from the emitter track of the pair to the bottom edge.

BP and BN run on Metal4 at the height of the array's PLUSA and PLUSB ports, from the collector tracks of the pair to the ports, where one Via3 lands on each track end. Both lines start at the inner collector track, so they have the same length. On the way they cross the load pair, and a stack of Via2 and Via3 picks up the output end of RLP and of RLN. The upper end of RLP rises on Metal3 to a rail above the loads, and the lower end of RLN leaves to the right, where a Metal3 riser joins the rail and carries VCC to the top edge. The riser is kept to the right of the loads because, beside the BP collector track, it coupled 1.3 fF more to BP than to BN and left the pair 2.5 % apart.

Output route
~~~~~~~~~~~~

The cmim array labels all of its ports at the left end of its channel tracks. QBP and QBN therefore leave the array on the left, continue on Metal3 over the guard ring and step through Via2 onto the two conductors of diff_route_lo. The route starts left of the array and runs to the right edge through the array's channel, directly under the Metal3 tracks. QBP lies under PLUSA (BP) and QBN under PLUSB (BN), so each output couples to the input of its own capacitor only. The conductors are 1.0 um apart because the array's VSS track drops to the ring through a Metal2 pad on the axis at both ends, and that pad must sit between the conductors with Metal2 space on both sides.

The route is drawn on Metal2 over a Metal1 plane, through the layer and plane arguments of diff_route. The layout check judges every shape of QBP and QBN on the declared layer in the whole cell. The array carries the same nets on its MINUSA and MINUSB tracks in Metal3, and these tracks have no shield on their outer side. A route declared on Metal3 over Metal2 therefore fails on the array and not on the route, with 40.00 um of QBP and 40.20 um of QBN without a shield and 21.45 um² without a Metal2 plane. On Metal2 the route's conductors are the only shapes of QBP and QBN, so the check judges the route itself. The route is declared in design/routes.toml for cell lo_buffer with the nets QBP and QBN, layer Metal2 and plane Metal1.

Pins
~~~~

Every port is labelled in the top cell. The axis lies 17.04 um above the bottom edge.

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - side
     - position
   * - LOP
     - Metal4
     - left
     - 1.0 um below the axis
   * - LON
     - Metal4
     - left
     - 1.0 um above the axis
   * - QBP
     - Metal2
     - right
     - 0.75 um below the axis
   * - QBN
     - Metal2
     - right
     - 0.75 um above the axis
   * - VCC
     - Metal3
     - top
     - right of the load pair
   * - VLB
     - Metal3
     - top
     - over the termination
   * - TAIL
     - Metal3
     - bottom
     - under the limiting pair
   * - VSS
     - Metal1
     - frame
     - labelled at the lower left corner

Schematic
~~~~~~~~~

The template writes each resistor and capacitor group as the subcircuit of its drawn cell, so LVS compares like with like after merging. The subcircuits rppd_pair_lo_term, rppd_pair_lo_load and cmim_array_lo_coupling are rendered by the primitives' own schematic functions from the same sizes as the layout, dummies included, and are defined once in the buffer's text. QL1 and QL2 stay single npn13G2 instances, so the paths that the benches probe do not change, and LVS drops the two shorted dummies of npn_pair_lo.

Against the previous schematic, with one rppd of l = 3.55 um per load and one of w = 4 um per termination, the block moves little. The figures below are from the operating point of tests/test_op_bench.py and from the lo_drive and linear_ac runs of placemix.measure.linear_ac, at tt in the demanding mode, with the previous and the new buffer text in the same block netlist. tests/test_op_bench.py and tests/test_linear_ac.py pass with the new text.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - buffer output (lo_buffer_vpk)
     - 0.3862 V
     - 0.3878 V
   * - quad bases (lo_quad_vpk)
     - 0.3770 V
     - 0.3786 V
   * - linear conversion gain
     - 3.7279 dB
     - 3.7285 dB
   * - vce_max at the operating point
     - 1.0270 V
     - 1.0259 V

The supply current and the other operating-point figures do not change.

Sign-off
~~~~~~~~

The lo_buffer entry of signoff/micromixer.toml takes build/gds/lo_buffer.gds with ``parasitics = "rc"``. The figures below come from ``signoff run CONFIG --only drc,lvs,pex`` at commit a4c54d2, with a configuration that holds the two block entries alone, then ``signoff extract CONFIG lo_buffer``, which writes build/extracted/lo_buffer.spice. Magic's rc extraction runs on this cell.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation
   * - lvs
     - 38 devices and 8 ports match, port order as configured
   * - pex
     - 138.1 fF and 240 resistors of wiring
   * - area
     - 2507.6 um²
   * - layout check
     - ``layout check PASS: 1 layouts, 40 devices, 1 routes, 0 findings``

The layout check was run as ``python -m placemix.checks.layout --routes ROUTES build/gds/lo_buffer.gds`` with the lo_buffer route alone, because the check stops when a declared route's cell is not among the files given. With design/routes.toml and the two route cells added it passes as well.

Balance
~~~~~~~

``python -m placemix.checks.balance build/extracted/lo_buffer.spice --pair BP BN --pair QBP QBN`` (``make balance``) gives at commit a4c54d2:

.. list-table::
   :header-rows: 1

   * - pair
     - C first (fF)
     - C second (fF)
     - C diff (%)
     - R first (ohm)
     - R second (ohm)
     - R diff (%)
   * - BP BN
     - 36.111
     - 36.511
     - 1.11
     - \-
     - \-
     - \-
   * - QBP QBN
     - 37.413
     - 37.412
     - 0.00
     - 26.43
     - 26.61
     - 0.67

Both pairs are within the 5 % limit. BP and BN were 0.40 % apart before the emitters of the npn pair were made to cover their plates (commit 11a51e7), which added metal beside the collector tracks. BP and BN carry no wire resistance, because Magic extracts none in the wires to an npn13G2.

Extracted in the block
----------------------

Both laid-out cells were extracted with ``signoff extract signoff/micromixer.toml mixer_core lo_buffer`` (rc) and put in place of their schematics in the block netlist, with the bias DAC still a schematic. At commit a4c54d2, ``python -m placemix.measure.extracted --cells mixer_core lo_buffer --schematic --jobs 6`` ran each bench on both netlists with the bench's own step and window. The run times are those of six runs side by side on six cores, one thread each.

.. list-table::
   :header-rows: 1

   * - run
     - gain (dB)
     - IIP3 (dBm)
     - S11 (dB)
     - supply (mA)
     - run time (s)
   * - twotone tt, relaxed
     - 0.678 / 0.141
     - 1.770 / -0.431
     - -29.66 / -25.79
     - 1.960 / 1.952
     - 30 / 47
   * - twotone tt, moderate
     - 2.741 / 2.346
     - 5.567 / 3.865
     - -17.15 / -17.51
     - 2.991 / 2.977
     - 30 / 49
   * - twotone tt, demanding
     - 3.791 / 3.434
     - 8.971 / 7.349
     - -14.13 / -14.58
     - 4.128 / 4.106
     - 30 / 51
   * - twotone slow_cold, demanding
     - 3.685 / 3.369
     - 8.117 / 6.561
     - -14.76 / -15.21
     - 3.691 / 3.674
     - 40 / 70
   * - twotone fast_hot, demanding
     - 4.039 / 3.637
     - 9.990 / 8.474
     - -13.18 / -13.64
     - 4.670 / 4.640
     - 30 / 52

Each cell gives the schematic first and the extracted cells second.

.. list-table::
   :header-rows: 1

   * - run at tt
     - ripple rejection (dB)
     - LO at the quad bases (V peak)
     - LO at the buffer output (V peak)
     - run time (s)
   * - relaxed
     - 146.6 / 101.3
     - 0.252 / 0.155
     - 0.255 / 0.250
     - 13 and 11 / 21 and 18
   * - moderate
     - 135.8 / 97.7
     - 0.316 / 0.194
     - 0.321 / 0.317
     - 13 and 15 / 23 and 20
   * - demanding
     - 124.2 / 94.8
     - 0.379 / 0.234
     - 0.388 / 0.384
     - 14 and 11 / 24 and 19

The run times are of the ripple run and the lo_drive run.

The LO buffer's own share is small. With the buffer alone extracted and the core a schematic, at commit a4c54d2 (``--cells lo_buffer``), the demanding twotone run at tt gave 3.743 dB and 8.930 dBm, and lo_drive 0.302 V at the quad bases against 0.379 V on the schematic. In build/extracted/lo_buffer.spice QBP carries 17.3 fF to VSS, 12.3 fF to BP and 6.8 fF to QBN, mostly on the output route, whose conductors run under the array's BP and BN tracks over a Metal1 plane. With both cells extracted, leaving out the capacitors of QBP and QBN raised the LO at the quad bases (tt, demanding) from 0.234 V to 0.271 V, and leaving out those of the core's LOP and LON raised it to 0.303 V. The margins of the rows are given in the mixer core manual.
