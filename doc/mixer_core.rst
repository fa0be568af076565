Mixer core
==========

The mixer core is a micromixer in the form of the adaptive multimode image-reject downconverter paper, Section IV-B. The RF input current meets the emitter of the common-base device Q1 and the diode-connected Q2 at RFIN. Q3 mirrors Q2, and Q4 cascodes Q3 with its base on Q1's base, so the collectors of Q1 and Q4 carry two currents whose difference is the RF input current. A translinear loop of two diodes (QB1 and QB2) sets the base voltage of Q1 and Q4, so that the product of the two branch currents stays constant and the stage works in class AB. Emitter resistors of equal value in the Q1, Q2 and Q3 branches set the input resistance and linearise the stage. The cross-coupled quad (the hbt_quad cell) switches the two currents into the load pair RC1 and RC2, and IFP and IFN are its collectors.

The input devices are 16 emitters each and the bias diodes one emitter each, so the loop runs at 1/16 of the branch current. The bias resistors RB1 and RB2 are 16 times the emitter resistor, which keeps the loop balanced at equal current density. In the block, the bias DAC drives the loop current into IBIAS and the quad base bias onto VBQ (bias DAC manual). VBQ reaches the quad bases through RBQ1 and RBQ2, and the LO buffer drives the bases through coupling capacitors.

Every value below comes from the sizing record, design/micromixer.toml, which ``python -m placemix.sizing.mixer`` writes from the design targets in placemix/sizing/targets.toml. The schematic is rendered from the same record by placemix/netlist/templates/mixer_core.spice.j2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VCC
     - supply
     - 3.3 V analog supply, top of the load pair
   * - VSS
     - supply
     - ground and substrate
   * - RFIN
     - input
     - single-ended RF input at the emitter of Q1's branch and the collector of Q2
   * - LOP, LON
     - input
     - quad bases
   * - IFP, IFN
     - output
     - quad collectors and load resistors
   * - IBIAS
     - input
     - bias current into the translinear loop, 1/16 of the branch current
   * - VBQ
     - input
     - quad base bias, fed to LOP and LON through RBQ1 and RBQ2

Devices
-------

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - typical value
   * - Q1, Q2, Q3, Q4
     - npn13G2, two instances each
     - Nx = 8, le = 0.9 um, we = 0.07 um
     -
   * - QB1, QB2
     - npn13G2
     - Nx = 1
     -
   * - quad
     - hbt_quad
     - Nx = 2 for each device, in two halves
     -
   * - RE1, RE2, RE3
     - rppd
     - w = 6.0 um, l = 0.82 um
     - 47.1 ohm
   * - RB1, RB2
     - rppd
     - w = 0.5 um, l = 1.21 um
     - 754 ohm
   * - RC1, RC2
     - rppd
     - w = 2.0 um, l = 3.21 um
     - 450 ohm
   * - RBQ1, RBQ2
     - rppd
     - w = 1.0 um, l = 7.51 um
     - 2.0 kohm

The emitter resistor is chosen for an input resistance of 32 ohm in the demanding mode at the typical corner. The bias resistor has the length that gives exactly 16 times the emitter resistor at 0.5 um width. A small ngspice sweep of the kit's npn13G2 (one emitter, VCE = 0.75 V, tt, 27 C) puts the peak transit frequency at 333 GHz and 2.21 mA, or 35.1 mA/um² of emitter. The input devices therefore run at 0.10 mA per emitter in the demanding mode, where the transit frequency is still about 95 GHz. The quad devices carry 0.78 mA per emitter when fully switched.

Modes
-----

The mode sets the branch current, the loop current and the quad base bias. The hand figures are at the typical corner. The gain is G = (2/π) η (R_C || R_L/2) / R_in with η = 0.85 and R_L = 200 ohm. The input stage IIP3 is the quasi-static intercept of the class-AB loop driven from 50 ohm, and excludes the quad.

.. list-table::
   :header-rows: 1

   * - mode
     - branch current
     - IBIAS
     - VBQ
     - R_in
     - gain
     - S11
     - input stage IIP3
     - block total, typical
   * - relaxed (1)
     - 0.60 mA
     - 37.5 uA
     - 2.80 V
     - 45.1 ohm
     - -0.16 dB
     - -25.8 dB
     - +3.1 dBm
     - 1.959 mA
   * - moderate (2)
     - 1.05 mA
     - 65.6 uA
     - 2.61 V
     - 35.9 ohm
     - +1.82 dB
     - -15.7 dB
     - +6.7 dBm
     - 3.038 mA
   * - demanding (3)
     - 1.55 mA
     - 96.9 uA
     - 2.46 V
     - 31.9 ohm
     - +2.84 dB
     - -13.1 dB
     - +10.2 dBm
     - 4.219 mA

VBQ is referenced to ground and holds one value in each mode. It is chosen per mode to give the largest common margin against three bounds over the three corners and the six crossings: 1.5 V on any HBT, 0.45 V on a quad device at the LO peak, and 0.5 V on Q1 and Q4. The LO peak at each quad base is taken as 0.15 V, a design target for the LO buffer. The margins are 0.096 V, 0.097 V and 0.050 V in the relaxed, moderate and demanding modes. The demanding margin is set by the quad at the LO peak at 3.0 V and 85 C (0.50 V) and by Q1 at slow_cold (0.56 V).

Current budget
--------------

The block total adds the two branches, the LO buffer tail and the bias DAC's own current, each a whole number of reference units (0.85 mA and 0.269 mA in the demanding mode, bias DAC manual). Every current follows rppd's spread through the reference. Ngspice runs of R1 at its hand value, before the trim, over the corners and crossings give a current factor of at most 1.120, where rppd's own temperature coefficient is included. With 2.5 % left for drift, base currents and the class-AB rise, the typical demanding total must stay below 5.0 / (1.120 x 1.025) = 4.36 mA. The typical total of 4.22 mA holds it. The highest totals over the corners and crossings are 4.84 mA (demanding, fast and cold) and 2.25 mA (relaxed), against the specification's 5.0 mA and 2.5 mA.

Headroom by hand
----------------

The sizing record holds every node voltage and every collector-emitter voltage of the core, in each mode at each corner and crossing, from VBE curves of the kit's model at each process corner and temperature and rppd values from ngspice. The largest and smallest are below.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - where
   * - largest VCE, any HBT
     - 1.403 V
     - quad, moderate, slow and cold at 3.6 V
   * - largest VCE at the three corners
     - 1.308 V
     - Q1 and Q4, relaxed, fast_hot
   * - largest Q3 VCE
     - 0.930 V
     - demanding, slow_cold
   * - smallest quad VCE at the LO peak
     - 0.500 V
     - demanding, fast and hot at 3.0 V
   * - smallest Q1 and Q4 VCE
     - 0.560 V
     - demanding, slow_cold
   * - lowest hand gain
     - -1.55 dB
     - relaxed, slow and hot
   * - highest hand S11
     - -10.9 dB
     - demanding, fast and cold

The S11 figure at the fast and cold crossing leaves 0.9 dB to the specification's -10 dB before any parasitic capacitance at RFIN. The twotone bench gives -11.5 dB there on the whole block schematic (crossing manual).

Operating point
---------------

The runs in this section were made on the core alone, before the bias DAC existed. Since commit 6fefa02 benches/op.sp holds the whole block, and its figures are in the bias DAC manual and the crossing manual. At commit e03505f, benches/op.sp ran .op on the core in the mode given by ``mode``. It was generated from the core's schematic netlist by ``python -m placemix.netlist.benches op``, which lists every npn13G2 in the hierarchy and probes its collector and emitter nets. The bench printed vce_max_v, the largest VCE of the 22 HBTs, and also the supply current, the mean load drop and two node voltages. It fed IBIAS from a current-controlled source that mirrors the current in an rppd reference resistor, so the bias followed rppd's spread, and fed VBQ from a voltage source. Probes on inner nets name the schematic's nets, so an extracted netlist must keep those net names.

The runs below are ``signoff sim signoff/micromixer.toml op --schematic --corner CORNER``, with ``--at vdd=V`` or ``--at temp=T`` for the crossings, at commit e03505f, one thread each.

.. list-table::
   :header-rows: 1

   * - run
     - vce_max_v, relaxed
     - moderate
     - demanding
     - supply current, demanding
   * - tt
     - 1.182 V
     - 1.057 V
     - 1.007 V
     - 3.074 mA
   * - slow_cold
     - 1.041 V
     - 0.895 V
     - 0.927 V
     - 2.829 mA
   * - fast_hot
     - 1.310 V
     - 1.291 V
     - 1.239 V
     - 3.409 mA
   * - fast_hot, vdd=3.0 (fast and hot at low supply)
     - 1.309 V
     - 1.038 V
     - 0.812 V
     - 3.409 mA
   * - slow_cold, vdd=3.6 (slow and cold at high supply)
     - 1.408 V
     - 1.420 V
     - 1.367 V
     - 2.829 mA
   * - slow_cold, temp=85 (slow and hot)
     - 1.294 V
     - 1.025 V
     - 0.800 V
     - 2.626 mA
   * - fast_hot, temp=-40 (fast and cold)
     - 1.390 V
     - 1.393 V
     - 1.332 V
     - 3.509 mA

Every HBT stays below the specification's 1.5 V in every mode at the three corners and at the four crossings that ``signoff sim`` can reach. The two crossings that set passives apart from transistors need a resistor corner unlike the HBT corner and were not run. The supply current here is the core and its loop only.

At tt in the demanding mode the hand equations give 3.197 mA of core supply, 0.697 V of load drop, 0.862 V at RFIN, 1.725 V at the bases of Q1 and Q4 and 0.978 V of largest VCE. The op bench gave 3.074 mA, 0.670 V, 0.858 V, 1.717 V and 1.007 V. On the whole block, tests/test_op_bench.py now holds the supply current within 5 % of the record's typical total, the load drop within 8 % and RFIN within 30 mV of the hand figures, and tests/test_bias_dac.py holds the DAC's currents (bias DAC manual).

Layout
------

The layout is drawn by placemix/blocks/mixer_core.py from the sizing record, and the sizes of its sub-cells are listed by ``mixer_core_cells`` in placemix/cells.py. Every device group is a sub-cell with its own guard ring. The core joins the sub-cells through their named pins, and where a branch current needs more vias than a pin offers, it also draws over the plates and resistor pads that the pin serves.

Floorplan
~~~~~~~~~

The input stage is a column on a vertical axis through the centre of the two input rows. From the bottom it holds the VSS rail, RE2 and RE3, the row of Q2 and Q3, RE1 and the row of Q1 and Q4. RE1 and the RE2 and RE3 pair stand 2 um clear of the rows beside them, which leaves room for the via arrays of the emitter landings. The quad stands over the input rows with the group of its RF and LO pins on the same axis, and RC1 and RC2 lie to its right on the IF lines. RBQ1 and RBQ2 lie under the quad, left of the RF lines and centred between the two LO lines. The translinear stack is placed right of the Q1 and Q4 row, with RB1 and RB2 over QB1 and QB2. The VCC rail runs along the top. The cell is 144.25 um wide and 73.22 um high.

.. figure:: pictures/mixer_core.png

   The mixer core at commit a4c54d2, rendered with the kit's layer properties by ``make pictures`` (placemix/picture.py) from build/gds/mixer_core.gds.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - sub-cell (primitive)
     - arrangement
   * - input pair
     - Q1, Q4 (two halves of Nx = 8 each)
     - npn_pair_input (npn_pair)
     - D Q1 Q4 Q4 Q1 D
   * - mirror pair
     - Q2, Q3 (two halves of Nx = 8 each)
     - npn_pair_mirror (npn_pair)
     - D Q2 Q3 Q3 Q2 D
   * - bias diodes
     - QB1, QB2 (Nx = 1)
     - npn_pair_bias (npn_pair)
     - D QB1 QB2 D
   * - quad
     - Q5 to Q8
     - hbt_quad
     - two turned rows (hbt_quad manual)
   * - Q1 emitter resistor
     - RE1 (w = 6 um, l = 0.82 um)
     - rppd_single_emitter (rppd_single)
     - D RE1 D
   * - mirror emitter resistors
     - RE2, RE3, each two parallel halves of w = 3 um, l = 0.82 um
     - rppd_pair_emitter (rppd_pair, parallel)
     - D A B A B D
   * - bias resistors
     - RB1, RB2 (w = 0.5 um, l = 1.21 um)
     - rppd_pair_bias_emitter (rppd_pair, parallel)
     - D RB1 RB2 D
   * - loads
     - RC1, RC2, each two series segments
     - rppd_pair_load (rppd_pair)
     - D A B A B D
   * - quad base feed
     - RBQ1, RBQ2, each two series segments
     - rppd_pair_bias (rppd_pair)
     - D A B A B D

In the npn rows every dummy has its collector, base and emitter tied to the guard ring. Each collector and base net has its own Metal3 track, collectors above the row and bases below it. The tracks run the length of the guard ring, except in the Q1 and Q4 row (below). A net that is both a collector and a base, such as RFIN, is strapped on Metal4 over an end dummy. Every collector and base stub runs out to the farthest track of its side, whichever track it joins, so the two devices of a pair carry the same metal.

Each emitter net covers the whole Metal2 plate of its own devices with Metal3, joined by four rows of Via2, and passes the other net's plates beside them in a track that reaches the outer edge of the ring. A shared emitter, such as the LO buffer's tail, covers the whole row. The emitter fingers of every device are also joined on Metal1, with two columns of Via1 in each gap. The extraction ties every npn of a net to a single emitter finger, and without the join that finger's own eight Via1 carried the whole branch current, about 1.1 ohm.

The collectors of Q1 and Q4 carry RFP and RFN, where capacitance costs linearity, so that row is drawn with less metal on them. Metal2 covers each collector strip for its Via1 row, and one narrow riser leaves the middle of the strip for the farther track. The tracks end at the outer risers instead of running over the dummies. Every riser still crosses the E1 track, because the collector strip lies under it. A riser carries at most 0.9 mA and a track 1.8 mA.

.. list-table::
   :header-rows: 1

   * - collector wiring of Q1 and Q4
     - commit 11a51e7
     - commit a4c54d2
   * - stub or riser on Metal2
     - 14.8 um, the strip's width
     - 1 um
   * - track width
     - 1 um
     - 0.8 um
   * - space between the tracks
     - 0.5 um
     - 2 um
   * - space to the guard ring
     - 0.5 um
     - 2 um
   * - track length
     - 112 um
     - 57.25 um

RE1 is the single-resistor primitive placemix/primitives/rppd_single.py, whose pads reach 2 um outward on Metal1 and Metal2, so that five rows of Via1 meet each one.

Wiring
~~~~~~

RFP and RFN run on Metal4 from the quad's pins down to the collector tracks of Q1 and Q4. The RFN line continues past its own track to the end of the RFP line, so the two lines are mirror images about the axis. LOP and LON leave the quad's pins on Metal4, turn west on Metal3 under the RF lines and branch to RBQ1 and RBQ2. LOP turns 1.3 um lower than LON, which makes up for the extra 1.3 um that LON runs west, so both lines have the same length from pin to port. IFP and IFN leave the right end of the quad on Metal3 and run east on Metal4 to the right edge. Each has a branch to its load resistor, and the two branches are equal. VBQ joins both feed resistors round the left of their pair.

The branch currents of the input stage and of the translinear loop leave each row at its middle and run on wide metal, and every level change on their way is an array of vias. The columns of these arrays are 0.29 um apart. That spacing is needed in arrays of more than three rows (Vn.b1), and it also keeps every column a contact of its own in Magic, which joins a cluster of cuts at minimum space at the cluster's centre only.

.. list-table::
   :header-rows: 1

   * - net
     - route
   * - E1
     - Metal4 over the Q1 track and plates, Metal5 over both emitter tracks of the row, and one drop on the axis as wide as RE1 (5.96 um) on Metal4 and Metal5 across the C3 and IBIAS tracks, onto a landing of Metal2 to Metal5 over RE1's upper pad
   * - RFIN
     - RE1's lower pad straight down on Metal4 and Metal5 to the Q2 collector track, with Via3 over the track where they meet
   * - E2
     - Metal4 over the Q2 track and plates, Metal5 over both emitter tracks of the row, and a 9.8 um drop on Metal5 over E3 onto the half of the space above the RE2 and RE3 buses that lies over E2's outer end
   * - E3
     - Metal4 over the Q3 track and plates, and a drop on Metal4 onto the other half of that space and the end of E3's bus that runs beyond E2's
   * - EB1, EB2
     - Metal4 (EB1) and Metal4 and Metal5 (EB2) over the emitter tracks, and straight up onto landings beside RB1's and RB2's pads, EB2 on Metal5 over EB1
   * - C3
     - two Metal4 lines, 14 um either side of the axis, 1.5 um each
   * - RFP, RFN, IFP, IFN
     - the quad's own straps and tracks, 0.8 um

The buses of RE2 and RE3 lie 0.21 um apart, under the 0.24 um that wide metal needs (Mn.e), so the wide Metal2 and Metal3 of either net keeps off the stretch where the other bus runs beside its own. A pad of RE2, RE3, RB1 or RB2 that has room beside its bus gets one more row of Via1 over its column, and every pad of RE2 and RE3 on VSS has three rows.

The VCC and VSS rails are 4 um of Metal5. VCC reaches RC1 and RC2 through two 1.96 um Metal5 drops. The VSS rail lies directly over the VSS buses of RE2 and RE3, which carry the whole branch current, and a Metal2 to Metal5 stack joins them. Beside the E2 drop the VSS Metal5 widens up to the Q2 and Q3 row. RB2's VSS end goes up to Metal5 and down a 3 um Metal5 spine on the right edge to the rail. A 0.6 um Metal1 frame joins every guard ring. It runs down both sides of the Q1 and Q4 row and over the quad, and it is stacked into the VSS rail at both feet.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - side
   * - VCC
     - Metal5
     - top rail
   * - VSS
     - Metal5
     - bottom rail
   * - RFIN
     - Metal5
     - inside, on the axis between RE1 and the Q2 and Q3 row, reached from above
   * - LOP, LON
     - Metal3
     - left, under the quad
   * - VBQ
     - Metal4
     - left, under the quad
   * - IFP, IFN
     - Metal4
     - right, at the quad
   * - IBIAS
     - Metal4
     - right, under the bias stack

RFIN is placed where the Q2 collectors meet RE1, so that the input route from the block reaches the input junction directly. The extraction takes a port's label as the point where the npn terminals of its net meet. With the port at the right edge, as before, the 85 um from the edge to the junction was counted in series with RE1 alone.

Schematic
~~~~~~~~~

The schematic has the structure of the layout. RC1 and RC2, RBQ1 and RBQ2, RE2 and RE3, and RB1 and RB2 are instances of the same pair subcircuits that the pair cells have, and ``core_netlist`` writes each subcircuit once after the quad's. RE1 and its two dummies are single rppd devices. The npn dummies are left out of the schematic, because LVS drops shorted devices and the op bench lists every HBT of the block. With the loads drawn as two series segments, the op bench at tt gives a load drop 0.65 % higher in the demanding mode (0.6740 V against 0.6697 V), and the twotone gain at the 2.165 GHz tone, typical and demanding, rises from 3.774 dB to 3.791 dB.

Results
~~~~~~~

The results below were taken at commit a4c54d2, using ``python -m placemix.build --out build mixer_core lo_buffer micromixer`` and ``signoff run CONFIG --only drc,lvs,pex``, where CONFIG holds the mixer_core and lo_buffer entries of signoff/micromixer.toml. ``signoff extract CONFIG mixer_core lo_buffer`` wrote build/extracted/mixer_core.spice.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - no violation of the kit's deck (antenna and density rules are not run)
   * - lvs
     - 47 devices and 9 ports match
   * - pex
     - 469 fF and 522 resistors of wiring (parasitics "rc")
   * - area
     - 10562.0 um²
   * - layout check (``python -m placemix.checks.layout build/gds/mixer_core.gds``)
     - PASS, 137 devices, 0 findings

Balance is judged on the extracted netlist with ``python -m placemix.checks.balance build/extracted/mixer_core.spice --pair IFP IFN --pair RFP RFN --pair LOP LON``. Each pair must match within 5 % in capacitance to ground and in wire resistance where it is extracted. Magic extracts no resistance in the wires to an npn13G2, so RFP and RFN have none.

.. list-table::
   :header-rows: 1

   * - pair
     - capacitance (fF)
     - difference
     - wire resistance (ohm)
     - difference
   * - IFP / IFN
     - 17.760 / 17.899
     - 0.78 %
     - 12.34 / 12.65
     - 2.51 %
   * - RFP / RFN
     - 44.183 / 43.719
     - 1.06 %
     - not extracted
     -
   * - LOP / LON
     - 34.546 / 33.428
     - 3.35 %
     - 19.19 / 18.73
     - 2.45 %

RFP ends 0.46 fF above RFN, all of it in the coupling to E1 and C3 at the devices.

RF capacitance
~~~~~~~~~~~~~~

The capacitance at the quad's emitters adds to the switching pair's common emitter and costs IIP3 during the LO transitions. The table sums the capacitors of build/extracted/mixer_core.spice between each pair of nets, with the pieces of a net merged, and the earlier layout is that of commit 11a51e7. The quad alone (build/extracted/hbt_quad.spice) holds 21.2 fF of each, 8.8 fF of it between RFP and RFN.

.. list-table::
   :header-rows: 1

   * - coupled to
     - RFP, earlier layout (fF)
     - RFP, commit a4c54d2 (fF)
     - RFN, earlier layout (fF)
     - RFN, commit a4c54d2 (fF)
   * - RFN or RFP
     - 24.77
     - 10.98
     - 24.77
     - 10.98
   * - E1
     - 19.96
     - 13.50
     - 6.46
     - 2.67
   * - C3
     - 0
     - 0
     - 9.53
     - 9.53
   * - VSS
     - 14.13
     - 9.77
     - 15.31
     - 10.41
   * - LOP and LON
     - 7.26
     - 7.24
     - 7.61
     - 7.25
   * - IFP and IFN
     - 2.57
     - 2.57
     - 2.68
     - 2.68
   * - IBIAS, VBQ, VCC and others
     - 0.44
     - 0.12
     - 0.46
     - 0.20
   * - total
     - 69.13
     - 44.18
     - 66.82
     - 43.72

Most of what the core adds lies in the devices. Each collector strip of Q1 and Q4 runs 0.25 um from its own emitter plate and the joined emitter fingers, which gives about 9.5 fF to E1 (Q1) or C3 (Q4), and it lies under the E1 track, which gives about 2.7 fF to E1. Neither can be moved without the emitter metal that holds E1's wire resistance down. Taking the Metal2 off the strips saves only 1.5 fF, and the strip's Metal1 would then carry the collector current, so it is kept. Spaces larger than 2 um add more riser length than they remove coupling. With 4 um between the tracks and 4 um to the ring, RFP and RFN had 44.45 fF and 44.24 fF.

Branch resistance
~~~~~~~~~~~~~~~~~

The wire resistance of a branch net is taken from build/extracted/mixer_core.spice as the resistance between the node that holds the net's npn terminals and the resistor terminals of the net, with the halves of a parallel pair together. The figures were measured again with the RF collector change and are the same to 0.01 ohm. It includes the resistor's own contact row, which the kit's Magic rules charge at 15 ohm per cut, and the model leaves out 4.5 ohm um / w at each end of an extracted rppd. The earlier layout is that of commit e6c0e81.

.. list-table::
   :header-rows: 1

   * - net
     - earlier layout (ohm)
     - commit a4c54d2 (ohm)
     - of which the contact row
   * - E1 (to RE1)
     - 7.57
     - 1.80
     - 0.9
   * - RFIN (to RE1)
     - 12.74
     - 1.24
     - 0.9
   * - E2 (to RE2)
     - 11.43
     - 2.42
     - 0.9
   * - E3 (to RE3)
     - 10.07
     - 2.29
     - 0.9
   * - VSS (to RE2, RE3)
     - 3.25, 3.24
     - 1.38, 1.38
     - 0.9
   * - EB1 (to RB1)
     - 50.22
     - 21.92
     - 15
   * - EB2 (to RB2)
     - 50.55
     - 22.10
     - 15
   * - VSS (to RB2)
     - 53.57
     - 22.59
     - 15

VCC (10.8 ohm to each load), IFP, IFN, LOP and LON are as before. Net of what the model leaves out, the wire adds 4.1 % to the emitter side of the translinear loop (E1, RFIN, E2 and VSS against RE1 and RE2) and 2.6 % to the bias side (EB1, EB2 and VSS against RB1 and RB2), against 34 % and 8.4 % before. Apart from the contact rows, most of what remains on E1, E2 and E3 lies in the device whose emitter finger the extraction takes for the whole net (about 0.3 ohm) and in the run along the row to the axis (about 0.2 ohm).

``python -m placemix.measure.extracted --cells mixer_core --runs twotone:tt:3 --schematic`` puts the extracted core in the block netlist in place of its schematic.

.. list-table::
   :header-rows: 1

   * - twotone, tt, demanding
     - gain
     - IIP3
     - supply current
     - S11
   * - schematic
     - 3.79 dB
     - 8.97 dBm
     - 4.128 mA
     - -14.13 dB
   * - extracted core, commit e6c0e81
     - 1.79 dB
     - 6.56 dBm
     - 3.736 mA
     - -21.3 dB
   * - extracted core, commit 11a51e7
     - 3.53 dB
     - 7.32 dBm
     - 4.106 mA
     - -14.58 dB
   * - extracted core, commit a4c54d2
     - 3.55 dB
     - 7.65 dBm
     - 4.106 mA
     - -14.58 dB

The last row was run with ``python -m placemix.measure.extracted --cells mixer_core --runs twotone:tt:3`` on build/extracted at commit a4c54d2, which takes 43 s to 50 s. The IIP3 stays 1.3 dB under the schematic's. With the capacitors of RFP and RFN left out of the netlist of commit 11a51e7 (``--without mixer_core RFP RFN``) it was 8.16 dBm, and without those of E1, E2, E3, RFIN and C3 it was 8.05 dBm, so the rest lies mostly in the quad's own 21 fF and at the input stage's emitters.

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

Every row of the specification still holds with the extracted cells. The binding rows lose margin as follows, at their worst corner of the runs above.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic
     - extracted cells
     - margin lost
   * - gain_demanding
     - at least 0 dB
     - 3.685 dB (slow_cold)
     - 3.369 dB
     - 0.32 dB
   * - iip3_demanding
     - at least 2 dBm
     - 8.117 dBm (slow_cold)
     - 6.561 dBm
     - 1.56 dB
   * - idd_demanding
     - at most 5 mA
     - 4.670 mA (fast_hot)
     - 4.640 mA
     - none
   * - s11
     - at most -10 dB
     - -13.18 dB (fast_hot)
     - -13.64 dB
     - none
   * - psrr, psrr_corners (tt runs only)
     - at least 35 dB
     - 124.2 dB (tt, demanding)
     - 94.8 dB
     - 29.4 dB, with 59.8 dB left

The runs with the capacitors of some nets left out show where the IIP3 and the gain go. At slow_cold in the demanding mode, on the netlists of a4c54d2:

.. list-table::
   :header-rows: 1

   * - capacitors left out
     - gain (dB)
     - IIP3 (dBm)
   * - none
     - 3.369
     - 6.561
   * - E1, E2, E3, RFIN and C3 of the core
     - 3.335
     - 7.181
   * - RFP and RFN of the core
     - 3.392
     - 7.070
   * - LOP and LON of the core, QBP and QBN of the buffer
     - 3.506
     - 6.907

The capacitance at the input stage's emitters and at the quad's emitters costs most of the IIP3, and the LO nets most of the gain. The LO loses 38 % of its amplitude between the buffer and the quad bases, because the coupling capacitors (4 units of 5 um each side) drive the base capacitance of the quad, its LO straps (18.4 fF between LOP and LON inside the core) and the buffer's output route. In the relaxed mode, where the LO is smallest, leaving out the LO capacitance raises the gain at tt from 0.141 dB to 0.488 dB and the IIP3 from -0.431 dBm to 0.139 dBm, and the LO at the quad bases from 0.155 V to 0.247 V. Earlier layouts lost more. At commit e6c0e81 the wire resistance of the input stage's emitter and bias paths took 2.0 dB of gain and 10 % of the supply current, and it was mended by strapping those paths (Branch resistance). At 11a51e7 the capacitance on RFP and RFN was 69 fF and 67 fF, and it was cut to 44 fF (RF capacitance). The rest lies in the devices and in the quad, and no row is at risk from it. The relaxed IIP3 at tt (-0.43 dBm) is close to the stretch row of the relaxed mode (at least -0.87 dBm), which the extracted cells were not run against at slow_cold.

The ripple rejection falls by about 30 to 45 dB with extraction, because the extracted loads and routes are no longer exact copies of each other. It still leaves about 60 dB to the specification's 35 dB. The mismatch samples of the psrr row were not run on the extracted cells.

With the final bias
~~~~~~~~~~~~~~~~~~~

With the bias that holds under mismatch (bias DAC manual), all three sub-cells were extracted with ``signoff extract signoff/micromixer.toml mixer_core lo_buffer bias_dac`` (rc) at commit d912217 and put in the block schematic in place of their schematics by ``python -m placemix.measure.extracted --cells mixer_core lo_buffer bias_dac --runs twotone:tt:3 twotone:slow_cold:3 twotone:fast_hot:3 ripple:tt:1 ripple:tt:2 ripple:tt:3 --schematic --jobs 6`` (532 s in all, six runs side by side, ngspice's default solver). Each cell gives the schematic first and the extracted cells second.

.. list-table::
   :header-rows: 1

   * - run
     - gain (dB)
     - IIP3 (dBm)
     - S11 (dB)
     - supply (mA)
     - run time (s)
   * - twotone tt, demanding
     - 3.723 / 3.308
     - 8.321 / 6.376
     - -14.25 / -14.87
     - 3.924 / 3.834
     - 40 / 391
   * - twotone slow_cold, demanding
     - 3.658 / 3.301
     - 7.523 / 5.489
     - -14.79 / -15.37
     - 3.524 / 3.448
     - 50 / 531
   * - twotone fast_hot, demanding
     - 3.942 / 3.462
     - 9.390 / 7.485
     - -13.35 / -14.01
     - 4.427 / 4.313
     - 41 / 364

.. list-table::
   :header-rows: 1

   * - ripple at tt
     - ripple rejection (dB)
     - run time (s)
   * - relaxed
     - 142.2 / 91.8
     - 18 / 206
   * - moderate
     - 141.4 / 88.7
     - 20 / 213
   * - demanding
     - 140.5 / 86.7
     - 16 / 198

Every binding row still holds. Against the runs of commit a4c54d2 above, the demanding core current is 1.45 mA per side instead of 1.55 mA, and at slow_cold the extracted IIP3 is 5.489 dBm (3.49 dB above the 2 dBm of iip3_demanding) against 6.561 dBm, and the extracted gain 3.301 dB against 3.369 dB. The supply current of the extracted block is 2 % to 3 % below the schematic's, where the earlier runs, with the DAC still a schematic, lost 0.4 % to 0.6 %. That difference was not traced further here. The relaxed and moderate modes were not run on the extracted cells at this commit.

Limits of this view
-------------------

The LO is off in the op bench, so the quad's VCE at the LO peak is a hand figure only. Gain, S11 and IIP3 here are hand figures, and the twotone bench measures them on the whole block (bench manual).
