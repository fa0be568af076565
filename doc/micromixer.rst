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

Results
-------

Every binding row of the specification holds on the extracted top cell. ``signoff run signoff/micromixer.toml`` at commit 2add5fc (``make``, 1239 s on 8 cores, the spec check 916 s) ran each row on build/extracted/micromixer.spice with rc, and the schematic column is the whole block schematic, which is the same at commits d912217 and 2add5fc: the psrr rows from ``signoff run`` at commit d912217, the op rows from ``signoff sim signoff/micromixer.toml op --schematic``, the two-tone rows from ``python -m placemix.measure.floors --lift`` (the two-tone bench with VCE probes, doc/floors.rst), the start-up from ``signoff sim signoff/micromixer.toml startup --schematic`` and the ripple at tt from ``python -m placemix.measure.extracted ... --schematic``, all at commit d912217. Each cell gives the schematic first and the extracted top cell second.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - slow_cold
     - fast_hot
   * - vce_max (at most 1.5 V), largest of the three modes
     - 1.253 / 1.242 V
     - 1.167 / 1.158 V
     - 1.325 / 1.313 V
   * - gain_demanding (at least 0 dB)
     - 3.723 / 3.241 dB
     - 3.658 / 3.239 dB
     - 3.942 / 3.390 dB
   * - iip3_demanding (at least 2 dBm)
     - 8.321 / 6.389 dBm
     - 7.523 / 5.532 dBm
     - 9.390 / 7.504 dBm
   * - idd_demanding (at most 5 mA)
     - 3.924 / 3.827 mA
     - 3.524 / 3.442 mA
     - 4.427 / 4.305 mA
   * - gain_relaxed (at least -3 dB)
     - 0.699 / 0.072 dB
     - 1.048 / 0.536 dB
     - 0.643 / -0.108 dB
   * - idd_relaxed (at most 2.5 mA)
     - 1.938 / 1.904 mA
     - 1.743 / 1.714 mA
     - 2.188 / 2.146 mA
   * - s11 (at most -10 dB), largest of the three modes
     - -14.25 / -15.03 dB
     - -14.79 / -15.53 dB
     - -13.35 / -14.17 dB
   * - psrr_corners (at least 35 dB), least of the three modes
     - 140.5 / 86.3 dB
     - 117.3 (d912217) / 85.0 dB
     - not run at this commit / 86.2 dB
   * - startup (at most 5000 ns), largest of the three modes
     - 561.9 / 718.9 ns
     - 579.0 / 739.3 ns
     - 523.1 / 707.6 ns

.. list-table::
   :header-rows: 1

   * - row over 30 mismatch samples (limit)
     - schematic
     - extracted top cell
   * - psrr, tt, three modes (at least 35 dB)
     - 64.5 dB (d912217)
     - 54.65 dB (demanding, sample 6)
   * - vce_max_mismatch, slow_cold and fast_hot (at most 1.5 V)
     - 1.349 V
     - 1.345 V
   * - vce_input_floor (at least 0.22 V)
     - 0.571 V
     - 0.574 V
   * - vce_quad_floor (at least 0.16 V)
     - 0.498 V
     - 0.484 V
   * - idd_demanding_mismatch, mean + 3 sigma (at most 5 mA)
     - 4.852 mA
     - 4.750 mA
   * - idd_relaxed_mismatch, mean + 3 sigma (at most 2.5 mA)
     - 2.411 mA
     - 2.364 mA

The extracted top cell keeps at least 3.2 dB of gain and 3.5 dB of IIP3 margin in the demanding mode at slow_cold, where the limits bind. Against the mixer core's runs with three extracted sub-cells in the block schematic (mixer core manual, With the final bias), the top cell's routes take a further 0.06 dB of gain at slow_cold, and the IIP3 there is 0.04 dB higher. The supply current runs 1.7 % to 2.8 % below the schematic's, as with the extracted sub-cells. The ripple rejection falls by 32 dB (slow_cold) to 54 dB (tt) with extraction, and the worst mismatch sample still keeps 19.6 dB above the 35 dB of psrr. The stretch rows of the reference cascade's IIP3 (6.74 dBm, 3.35 dBm and -0.87 dBm) are missed at slow_cold on the extracted top cell (5.53 dBm, 2.50 dBm and -1.83 dBm), and the demanding one at tt as well (6.389 dBm), where the schematic meets them. They gate nothing.
