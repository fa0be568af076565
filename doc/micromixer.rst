Micromixer
==========

The micromixer top cell holds the three signed-off sub-cells, the mixer core (doc/mixer_core.rst), the LO buffer (doc/lo_buffer.rst) and the bias DAC (doc/bias_dac.rst), and joins them only through their pins, read by name from each cell's labels. placemix/blocks/micromixer.py draws it from the sizing record, and its schematic is the block netlist that the benches run (doc/benches.rst). The top cell is extracted whole with rc, and every row of the specification is judged on that netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - where
     - description
   * - VCC
     - supply
     - TopMetal1 rail, top edge
     - 3.3 V analog supply
   * - VSS
     - supply
     - TopMetal1 rail over the core's VSS rail
     - ground, substrate and every guard ring
   * - RFIN
     - input
     - TopMetal1 pad over the core's Metal5 RFIN pin, reached from above
     - single-ended RF input, 50 ohm
   * - LOP, LON
     - input
     - Metal5, left edge, shielded
     - differential LO input
   * - IFP, IFN
     - output
     - Metal5, right edge, shielded
     - differential IF output
   * - EN1, EN2
     - input
     - Metal3, left edge
     - mode enables, thermometer code (doc/bias_dac.rst)

Floorplan
---------

The block is 256.16 um by 241.54 um (61,873 um²), and the bias DAC sets its width. Coordinates are in the top cell's frame, in um.

.. list-table::
   :header-rows: 1

   * - cell
     - box
     - placement
   * - bias_dac
     - (11.4, 0) to (256.16, 162.56)
     - at the bottom, its ports facing the left channel
   * - lo_buffer
     - (11.4, 201.58) to (84.98, 235.66)
     - on the left, its axis on the core's LO axis (y = 218.62)
   * - mixer_core
     - (86.98, 168.36) to (231.23, 241.54)
     - in the centre, 2 um right of the buffer, its IF pins on the right

.. image:: pictures/micromixer.png

The DAC's ports leave on Metal4 into a channel of vertical Metal4 columns at the left edge, outermost first VSS, VLB, VCC, TAIL, IBIAS and VBQ, without crossings. VBQ, IBIAS and TAIL turn east on Metal4 tracks over the DAC (y 163.76 to 167.16) and rise on Metal3: VBQ in the gap between buffer and core, IBIAS round the core's right edge, and TAIL into the buffer's bottom edge. VLB runs up the left column, crosses under the LO route on Metal3 and reaches the buffer's pin over its top edge. EN1 and EN2 leave on Metal3 under the columns. The buffer's QBP and QBN cross the 2 um gap straight to the core's LOP and LON, on Metal2 and then Metal3 with a Via2 at the middle of the gap, and the two links are drawn alike.

The LO input pair and the IF output pair run on Metal5 between Metal5 shield lines, with a VSS plane on Metal4 below, left open where the route drops to the pins, and a VSS cover on TopMetal1 above, joined to the shields by Via4 and TopVia1. The LO conductors are 1.0 um wide at 0.5 um spacing, and the IF conductors 0.8 um at 0.6 um, as the core's pins are. design/routes.toml declares both routes with the TopMetal1 cover as their plane, because the layer below is the signal itself where the route drops onto the Metal4 pins.

VCC and VSS run across the whole block on TopMetal1 and TopMetal2: VCC over the core's VCC rail at the top edge and VSS over the core's VSS rail, each joined to the core's Metal5 rail by TopVia1 arrays and to each other layer by TopVia2. The DAC's VSS column stacks up to the VSS rail and also grounds the LO route's planes and the buffer's VSS pin. The DAC's VCC column reaches the VCC rail through a TopMetal2 strap at the left edge, and the buffer's VCC pin rises on Metal3 to a stack under the VCC rail. Every sub-cell's guard ring is tied to VSS through the sub-cell's own VSS pin.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - command
     - result
   * - drc, lvs, pex (rc)
     - ``signoff run signoff/micromixer.toml``
     - no violation; 369 devices and 9 ports match; 2623 fF and 6606 resistors of wiring
   * - layout check
     - ``make check``
     - every device in a ring tied to VSS; the LO and IF routes shielded
   * - balance
     - ``make balance``
     - IFP and IFN 0.72 % (C) and 1.97 % (R), QBP and QBN 1.68 % and 0.56 %, RFP and RFN inside the core 1.08 %; LOP and LON 6.81 % in C, a listed miss
   * - tests
     - tests/test_micromixer_layout.py
     - ports labelled once each at the edge, sub-cells apart, the top cell's wiring joins the pins as the schematic's instances do

The LOP and LON miss lies inside the LO buffer: its TAIL line on Metal3 runs beside the base track of QL1, so LOP couples 1.96 fF to TAIL and LON 0.59 fF. The buffer alone shows it as well (10.7 %), and the top cell's route adds 4.54 fF and 4.55 fF. The balance target runs the pair on every build and does not stop on it, and signoff/pending lists it (unbuilt:check:balance_lo).

The fault if_short (tests/faults/if_short.patch) bridges IFP and IFN on Metal5 at the right edge in a copy of the generator, and lvs reports that the ports IFP and IFN are shorted.
