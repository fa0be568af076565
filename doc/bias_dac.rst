Bias DAC
========

The bias DAC holds the block's current reference and turns it into the three currents and two voltages that set each mode: the loop current of the mixer core (IBIAS), the tail of the LO buffer (TAIL), the quad base bias (VBQ) and the LO buffer's base bias (VLB). Two enables at 3.3 V CMOS levels select the mode in thermometer code.

The reference is a self-biased current-mode bandgap. Two branches carry the same current from matched PMOS sources (PA and PB, three units each, PB diode-connected on the gate line PG). Branch A holds QA, 8 diode-connected npn13G2 in parallel, with R2A across it. Branch B holds QB, 64 such devices, behind R1, with R2B across the pair. The NMOS pair NA and NB forces the two branch tops to one voltage, so each branch carries VT ln 8 / R1 through its diodes and VBE / R2 through its R2. The first term rises with temperature and the second falls, and their ratio is set so that the branch current stays flat. The kit draws every npn13G2 instance's area with a sigma of 10 %, so the ratio of 8 to 64 devices holds the ΔVBE to a third of the spread that single devices give. Every HBT of the DAC is diode-connected.

Every current in the block is a whole number of PMOS units on PG, each a copy of one third of a reference branch (3.125 uA at tt). A cmim filter from PG to VCC keeps the gate-source voltage of every unit steady against supply ripple.

VBQ follows the input stage. The NMOS follower NF has its gate on IBIAS, the base line of Q1 and Q4 in the core, and the diode-connected NMOS ND, drawn as NF's match, lifts its source F back to a node H at about V(IBIAS). A resistor from F to ground sinks the follower current. A divider of two rppd resistors, from VCC to VBQ and from VBQ to H, sets

VBQ = H + s (VCC - H), with s = 0.584 (the record's quad_share of 0.575, trimmed),

in every mode and without switches. Q1's VCE is then s (VCC - V(IBIAS)) less a few tens of mV, so the reference's spread reaches it only through V(IBIAS), and the divider shares the supply between Q1 and Q4 and the quad. A cmim array decouples VBQ.

The self-biased loop also has a state with no current at all. The start-up holds node K high through one PMOS unit on PG (PS) and four long PMOS in series with their gates on VSS (PK1 to PK4). While K is high, NK pulls PG down. A replica of branch A, NMOS NC with its gate on the cascode gate GN and 8 diode-connected npn13G2 (QR) below it, carries current only when the bandgap's diodes conduct. Its current is mirrored by PRD and PR, then by NSD into two NMOS units NR1 and NR2 that pull K down. The start-up lets go when twice the replica current exceeds PS's unit current and the series PMOS current, a ratio of currents of the reference itself rather than a current that follows the supply. In normal operation .op puts K at 51 mV to 62 mV and NK's drain current below 1 pA over 30 mismatch samples at the three corners.

VLB sits a fixed drop below VCC, one NMOS unit's current across an rppd resistor, so the LO buffer's collector-emitter voltage does not follow the supply.

Mode currents
-------------

The loop current of the core enters IBIAS from VCC. A base group of PMOS units is always on, and two more groups join through PMOS switches driven by EN1B and EN2B, the outputs of two inverters on EN1 and EN2. The LO buffer tail is sunk by NMOS units that mirror the feed diode NG, which is fed by eight PMOS units. Its two step groups join through NMOS switches driven by EN1 and EN2.

.. list-table::
   :header-rows: 1

   * - mode
     - EN2 EN1
     - IBIAS units (3.125 uA)
     - tail units (25 uA)
     - VBQ at tt
     - block total at tt
   * - relaxed (1)
     - 00
     - 12
     - 22
     - 2.588 V
     - 1.909 mA
   * - moderate (2)
     - 01
     - 21
     - 28
     - 2.596 V
     - 2.962 mA
   * - demanding (3)
     - 11
     - 29
     - 34
     - 2.600 V
     - 3.913 mA

VBQ is the mean of ``make mismatch`` at commit c48c8f6, and the totals are from ``signoff sim signoff/micromixer.toml op --schematic`` at commit d912217 (Results).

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
   * - EN1, EN2
     - input
     - mode enables, 3.3 V CMOS, thermometer code
   * - IBIAS
     - output, and the input of the follower NF
     - loop current of the mixer core, sourced from VCC; its voltage is the base line of Q1 and Q4
   * - VBQ
     - output
     - quad base bias, a share of the supply above the input stage's base line
   * - TAIL
     - output
     - LO buffer tail, sunk to VSS
   * - VLB
     - output
     - LO buffer base bias, a fixed drop below VCC

Devices
-------

Every value comes from the sizing record, which ``python -m placemix.sizing.mixer`` writes, and the schematic is rendered from it by placemix/netlist/templates/bias_dac.spice.j2.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - typical value
   * - PMOS units (PA, PB, PS, PC, PD, PE, PN, PRD, PR)
     - sg13_hv_pmos
     - w = 4 um, l = 2 um
     - 3.125 uA each on PG
   * - NMOS units (NG, NT, NU, NV, NL, NSD, NR1, NR2)
     - sg13_hv_nmos
     - w = 4 um, l = 2 um
     - 25 uA each in the tail and VLB mirrors
   * - NA, NB
     - sg13_hv_nmos
     - w = 24 um, l = 12 um
     -
   * - QA1 to QA8, QB1 to QB64, QR1 to QR8
     - npn13G2
     - Nx = 1
     -
   * - R1
     - rppd
     - w = 0.5 um, l = 27.23 um
     - 13.97 kohm
   * - R2A, R2B
     - rppd
     - w = 0.5 um, l = 238.97 um
     - 121.5 kohm
   * - NF, ND
     - sg13_hv_nmos
     - w = 40 um, l = 2 um, each as two halves
     - 29.6 uA at tt, relaxed
   * - RF (F to ground), RT (VCC to VBQ), RS (VBQ to H)
     - rppd
     - w = 1 um, l = 35.15, 64.45 and 90.69 um
     - 9.10, 16.63 and 23.37 kohm
   * - RL
     - rppd
     - w = 1 um, l = 57.55 um
     - 14.86 kohm
   * - NC
     - sg13_hv_nmos
     - w = 4 um, l = 4 um
     - 4.41 uA at tt
   * - PK1 to PK4
     - sg13_hv_pmos
     - w = 0.5 um, l = 10 um, in series
     -
   * - NK
     - sg13_hv_nmos
     - w = 0.5 um, l = 10 um
     -
   * - SW1, SW2 and SW3, SW4
     - sg13_hv_pmos and sg13_hv_nmos
     - w = 4 um and 10 um, l = 0.5 um
     -
   * - CF, CQ
     - cap_cmim
     - 16 units of 5 um each
     - 0.61 pF each

Layout
------

placemix/blocks/bias_dac.py draws the DAC from the cells of the table bias_dac_cells in placemix/cells.py, in three rows with a routing channel between each pair of rows. Every sub-cell sits in its own guard ring, and its pins face a channel. The lower row holds the two unit arrays and the npn array, the middle row the four MOS rows and the R2 pair, and the upper row the other resistors and the two filter arrays. The block is 244.76 um by 162.56 um.

.. image:: pictures/bias_dac.png

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - devices
     - drawn as
   * - unit_array_dac_pmos
     - unit_array (doc/unit_array.rst)
     - PA, PB, PS, PC, PD, PE, PN on PG
     - 44 units of 4 um by 2 um, fillers and a dummy ring
   * - unit_array_dac_nmos
     - unit_array
     - NG, NT, NU, NV, NL on NG
     - 36 units in 5 rows of 9, 9 fillers, a dummy ring
   * - npn_array_dac
     - npn_array (doc/npn_array.rst)
     - QA (net A), QB (net D), QR (net Y)
     - 80 devices in 8 rows of 10, common centroid by group, a dummy ring
   * - mos_row_dac_cascode
     - mos_row (doc/mos_row.rst)
     - NA, NB
     - two halves of 12 um by 12 um each, NA NB NB NA, end dummies
   * - mos_row_dac_follower
     - mos_row
     - NF, ND
     - two halves of 20 um by 2 um each, NF ND ND NF, end dummies
   * - mos_row_dac_pmos
     - mos_row
     - PI1, PK1 to PK4, SW1, PRD, PR, SW2, PI2
     - one device each
   * - mos_row_dac_nmos
     - mos_row
     - NC, NSD, NR1, NR2, NK, NI1, SW3, SW4, NI2
     - one device each
   * - rppd_pair_dac_ctat
     - rppd_pair (doc/rppd_pair.rst)
     - R2A, R2B
     - interdigitated, 6 segments of 1 bend each
   * - rppd_single_dac_ptat, _divider_top, _divider_bottom, _sink, _lo_base
     - rppd_single
     - R1, RT, RS, RF, RL
     - 3, 5, 5, 1 and 3 bends
   * - cmim_array_dac_pg, cmim_array_dac_vbq
     - cmim_array (doc/cmim_array.rst)
     - CF, CQ
     - 16 units of 5 um in 4 by 4, a dummy ring, bottom plates on VCC and VSS

A bent resistor is drawn with its PCell's l, which rppd_pair.bent_length sets so that the kit's model gives the resistance of the record's straight length. The schematic is rendered with the same resistor and filter cells as subcircuits, so lvs compares the drawn structure, and the trims of the sizing record are made on it.

Each pin is led on its own metal to a landing beyond its cell's edge and stacked to Metal3. In the channel every net has one Metal4 track, and each landing reaches its track on a Metal3 branch with a Via3 array (placemix/blocks/channel.py). A net that has pins on both channels is joined by a Metal5 jumper over the middle row. Every guard ring is tapped to the VSS track of each channel it faces. The ports leave on Metal4 at the left edge. The DAC has no port that the earlier design lacked: the follower reads IBIAS, which was already a port.

``make build`` runs the common-centroid check on both unit arrays and on the npn array inside the block. In the NMOS array the feed diode NG and the VLB unit are single units, so NG takes the centre and VLB lies one column (2.98 um) to its right, which ``--allow VLB=2.98,0`` holds. The npn array's three groups are centred to 0 nm. drc, lvs and pex (rc) pass in ``signoff run``, and the layout check (doc/layout_check.rst) passes.

Sizing
------

The hand equations set R1 for a branch current of three units and the ratio R1/R2 for a zero temperature coefficient of the current, with the slope of VBE at the PTAT current from the kit's model (-1.38 mV/K) and rppd's own coefficient (+160 ppm/K). The divider's share is chosen by the sizing study (quad_share of placemix.sizing.mixer): one share for all modes that keeps Q1 and Q4 above the input floor, the quad above the quad floor at the LO peak, and Q1 and Q4 below 1.5 V at the LO peak, over the three corners and the six crossings, with the record's quad_share_margin_v left on the tightest side. The floors come from the floor study (doc/floors.rst) and the LO lift from its --lift runs. R1 and R2 are then trimmed by ngspice .op of the whole block at tt, scaling them by the measured unit current, and the divider split is trimmed so that the simulated Q1 VCE at tt equals the hand figure. The record keeps each round.

The current budget holds the demanding supply current's mean plus three sigma below 5.0 mA: the typical current times the largest corner factor (rppd at bcs), the reference drift over temperature and 1 + 3 sigma, with the sigma over mean of the mismatch study (3.5 % demanding, 4.1 % relaxed, from ``make mismatch`` at commits d912217 and c48c8f6). The demanding core current is 1.45 mA per side, and the record puts the demanding ceiling at 3.993 mA against a typical 3.913 mA, and the worst demanding and relaxed figures at 4.900 mA and 2.430 mA.

The hand calculation of tests/test_bias_dac.py repeats the reference from the record's resistors and VBE, the mode currents from the unit counts and VBQ from the divider, and holds them against .op of the block at tt (commit d912217).

.. list-table::
   :header-rows: 1

   * - figure at tt
     - hand
     - .op
     - tolerance of the test
   * - unit current
     - 3.057 uA
     - 3.125 uA
     - 5 %
   * - LO buffer tail, relaxed, moderate, demanding
     - 0.538, 0.685, 0.832 mA
     - 0.562, 0.715, 0.868 mA
     - 8 %
   * - supply current, relaxed, moderate, demanding
     - 1.906, 2.968, 3.928 mA
     - 1.909, 2.962, 3.913 mA
     - 6 %
   * - VBQ, relaxed, moderate, demanding
     - 2.570, 2.589, 2.602 V
     - 2.588, 2.596, 2.600 V
     - 5 %

The tail runs 4.5 % above the hand figure because the tail units work at about 2 V of drain voltage against 1.1 V on the feed diode. The test also requires the hand supply currents of adjacent modes to differ by more than 12 %, so a swapped mode cannot pass.

Results
-------

``signoff sim signoff/micromixer.toml op --schematic`` at commit d912217, on the whole block schematic with LO off:

.. list-table::
   :header-rows: 1

   * - corner
     - supply current, relaxed, moderate, demanding
     - largest VCE, any HBT
     - least Q1 and Q4 VCE
     - least quad VCE at the LO peak
   * - tt
     - 1.909, 2.962, 3.913 mA
     - 1.253 V (relaxed)
     - 0.850 V (demanding)
     - 0.631 V (demanding)
   * - slow_cold
     - 1.714, 2.659, 3.513 mA
     - 1.167 V (relaxed)
     - 0.584 V (demanding)
     - 0.548 V (demanding)
   * - fast_hot
     - 2.157, 3.341, 4.410 mA
     - 1.325 V (relaxed)
     - 1.125 V (demanding)
     - 0.697 V (demanding)

The quad VCE at the LO peak is the .op VCE less the LO lift of the record (python -m placemix.measure.quad_peak, doc/benches.rst). At fast_hot in the demanding mode the .op current, 4.410 mA, is 0.4 % below the two-tone bench's 4.427 mA with LO and RF applied (``python -m placemix.measure.floors --lift`` on the schematic of commit d912217, doc/floors.rst).

VBQ above V(IBIAS) and the follower's current, from ``make mismatch`` at commit c48c8f6 (30 samples, mean and least):

.. list-table::
   :header-rows: 1

   * - corner
     - VBQ - V(IBIAS), relaxed, moderate, demanding
     - NF current, least
   * - tt
     - 1.011, 0.948, 0.898 V
     - 28.7 uA
   * - slow_cold
     - 0.725, 0.669, 0.625 V
     - 37.9 uA
   * - fast_hot
     - 1.300, 1.231, 1.179 V
     - 20.4 uA

At slow_cold and 3.6 V (a crossing, ``benches/dac_op.sp`` written by placemix.measure.crossings.deck and run once with ngspice), the unit current is 2.83 uA, K is at 59 mV and NK carries 1 aA: the start-up lets go, where the earlier start-up held PG down and ran the reference 12 % high.

Start-up
--------

``signoff sim signoff/micromixer.toml startup --schematic`` ramps VCC from 0 V to its full value in 1 us with uic and LO off, and ``python -m placemix.measure.startup`` turns the supply current into settle_ns, the time from the end of the ramp until the current stays within 2 % of its .op value. A run that has not settled by the end of its 6 us window after the ramp reports 6000 ns.

The .op of the bench runs with its sources at their DC values, and the ramp is put on them by alter before the transient. Where Newton, gmin and source stepping all fail, ngspice then finds the .op by a transient from a ramped supply (optran), which reaches the supply's full value. Before this change, sample 18 at fast_hot in the moderate mode failed its .op: gmin stepping failed after the HBTs' self-heating model met a NaN, and so did source stepping and ngspice's own transient .op. A transient .op with the ramp still on the sources solves the block at 0 V, hence the alter. With DC sources the .op of that sample gives 3.4560 mA, equal to the transient's end current, and every node voltage agrees within 1 mV.

At commit d912217, ``signoff sim signoff/micromixer.toml startup --schematic --samples 30 --corner CORNER --at mode=1,2,3``, each corner in about 2 minutes on 8 cores:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns without mismatch, relaxed, moderate, demanding
     - 30 samples in each mode
   * - tt
     - 561.9, 537.9, 522.8
     - 484.5 to 618.8, all 90 settle
   * - slow_cold
     - 579.0, 556.3, 542.5
     - 502.3 to 648.6, all 90 settle
   * - fast_hot
     - 523.1, 499.5, 484.1
     - 444.1 to 575.9, all 90 settle

At the six crossings, ``python -m placemix.measure.crossings --bench benches/startup.sp --post placemix.measure.startup --jobs 3`` (70 s) settles every run, 306.1 ns (fast_cold, demanding) to 740.3 ns (slow_hot, relaxed), and 444.9 ns to 494.9 ns at slow_cold and 3.6 V.

Start-up fault
--------------

The fault startup_disconnected of signoff/micromixer.toml plants tests/faults/startup_disconnected.patch in a copy of the project. The patch moves the drain of NK from PG to an open net KICK, in the DAC's cell table and in the schematic template, and the copy is rebuilt with ``make build``. signoff then runs the startup row alone on the copy and must see it fail. At commit d912217, in a worktree with the patch applied, ``signoff sim signoff/micromixer.toml startup --schematic`` gave 6000 ns in all nine runs.

Mismatch
--------

The bench benches/dac_op.sp runs .op on the whole block with LO off and prints the figures below. It reads device currents, so it needs --schematic. Its IBIAS and TAIL sums name the units of [dac.counts] one by one, and tests/test_mismatch.py holds them to the rendered schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - quantity
   * - unit_ua, unit_gmid
     - uA, 1/V
     - drain current of PA1, one unit of reference branch A, and its gm over current
   * - ibias_ua, ibias_units
     - uA, 1
     - current into IBIAS (PC units, SW1, SW2), and over unit_ua
   * - tail_ma
     - mA
     - current from TAIL into the DAC (NT units, SW3, SW4)
   * - vbq_v, vbq_shift_v, vlb_v
     - V
     - VBQ, VBQ - V(IBIAS), VLB
   * - vce_q1_v, vce_q4_v, vce_quad_v
     - V
     - VCE of Q1 and Q4, and the least VCE of the quad, LO off
   * - idd_ma
     - mA
     - current into the block supply pin
   * - follower_ua, replica_ua, k_v, kick_pa
     - uA, uA, V, pA
     - NF and NC drain currents, node K, NK drain current

signoff/dac_mismatch.toml includes signoff/micromixer.toml and adds one stretch row without a limit for every figure, so that ``signoff sim`` writes each sample to spec/values.csv. ``make mismatch`` rebuilds the bias_dac and micromixer schematics, runs ``signoff sim signoff/dac_mismatch.toml dac_op --schematic --samples 30 --corner CORNER --at mode=1,2,3`` at tt, slow_cold and fast_hot, keeps each values.csv as build/mismatch/values_CORNER.csv, records the commit and the sha1 of the bias_dac netlist in build/mismatch/commit, and ends with ``python -m placemix.measure.mismatch`` on the three files. That prints the mean, sigma, minimum and maximum of every figure in each corner and mode, and holds idd_ma in the demanding mode to 5.0 mA as mean + 3 sigma and as the worst sample. Sigma is the sample standard deviation (n - 1). Sample N runs with seed N in every mode and corner.

The figures below are from ``make mismatch`` at commit c48c8f6 (47 s on 8 cores). build/netlist/bias_dac.spice had sha1 9417c6a8448d3daa40d0e5178e5372a9e5deeb51, and the bias_dac subcircuit of the runs sha1 7ce5a94e9dad242c10ac1cd4ad3bb38186d1b074 at all three corners. Q1 and Q4 are taken together.

.. list-table::
   :header-rows: 1

   * - corner, mode
     - unit current, mean and sigma
     - VBQ sigma
     - Q1 and Q4 VCE, least to greatest, sigma
     - quad VCE, least
     - supply current, mean, sigma, mean + 3 sigma, greatest
   * - tt, relaxed
     - 3.110 uA, 2.95 %
     - 1.2 mV
     - 0.958 to 0.983 V, 5.6 mV
     - 1.222 V
     - 1.905, 0.075, 2.131, 2.063 mA
   * - tt, moderate
     - 3.110 uA, 2.95 %
     - 1.2 mV
     - 0.889 to 0.918 V, 6.6 mV
     - 1.026 V
     - 2.953, 0.108, 3.277, 3.170 mA
   * - tt, demanding
     - 3.110 uA, 2.95 %
     - 1.2 mV
     - 0.834 to 0.866 V, 7.5 mV
     - 0.851 V
     - 3.901, 0.134, 4.302, 4.167 mA
   * - slow_cold, relaxed
     - 2.782 uA, 3.24 %
     - 1.0 mV
     - 0.682 to 0.702 V, 4.6 mV
     - 1.138 V
     - 1.709, 0.067, 1.912, 1.849 mA
   * - slow_cold, moderate
     - 2.782 uA, 3.24 %
     - 1.0 mV
     - 0.621 to 0.644 V, 5.6 mV
     - 0.943 V
     - 2.650, 0.097, 2.942, 2.842 mA
   * - slow_cold, demanding
     - 2.782 uA, 3.24 %
     - 1.0 mV
     - 0.571 to 0.598 V, 6.7 mV
     - 0.770 V
     - 3.500, 0.122, 3.866, 3.739 mA
   * - fast_hot, relaxed
     - 3.488 uA, 2.78 %
     - 1.4 mV
     - 1.239 to 1.268 V, 6.5 mV
     - 1.292 V
     - 2.153, 0.086, 2.411, 2.333 mA
   * - fast_hot, moderate
     - 3.488 uA, 2.78 %
     - 1.4 mV
     - 1.164 to 1.196 V, 7.3 mV
     - 1.090 V
     - 3.332, 0.123, 3.701, 3.579 mA
   * - fast_hot, demanding
     - 3.488 uA, 2.78 %
     - 1.4 mV
     - 1.108 to 1.142 V, 8.1 mV
     - 0.908 V
     - 4.398, 0.151, 4.852, 4.700 mA

Every sample of every corner and mode sits at the intended operating point: K is at most 62 mV and NK carries at most 0.83 pA. The demanding supply current's mean + 3 sigma is at most 4.852 mA (fast_hot) against 5.0 mA, and the relaxed one's 2.411 mA against 2.5 mA. A mean + 3 sigma from 30 samples is a point estimate. A one-sided tolerance bound that covers 99.87 % of the population with 95 % confidence from 30 samples takes the mean plus 3.91 sigma, 4.988 mA at fast_hot in the demanding mode, still below 5.0 mA.

The guard rows of signoff/micromixer.toml (vce_max_mismatch, vce_input_floor, vce_quad_floor, idd_demanding_mismatch, idd_relaxed_mismatch) run the op bench over the same seeds at slow_cold and fast_hot in ``signoff run``. ``signoff sim signoff/micromixer.toml op --schematic --samples 30 --corner tt --at mode=1,2,3`` at commit d912217 adds tt: the largest VCE of any HBT is 1.275 V, Q1 and Q4 at least 0.834 V and the quad at the LO peak at least 0.579 V.

Hand calculation
~~~~~~~~~~~~~~~~

Every PMOS unit on PG carries the gate line's current times its own mismatch, so the ratio of IBIAS to PA1 holds the mismatch of the units alone. The kit's hv PMOS mismatch is a threshold sigma of 4.5 mV, a mobility sigma of 0.4 %, both over the square root of W L in um², and 3 nm on W and on L. For a unit of 4 um by 2 um these are 1.59 mV, 0.14 %, 0.075 % and 0.15 %. With gm/Id of 5.79 /V (unit_gmid at tt), the threshold term is 0.92 % of the current and the unit's current sigma is 0.95 %. The ratio of n units to one other unit has a sigma of 0.95 % times sqrt(1 + 1/n): 0.98 % for the relaxed 12 units and 0.96 % for the demanding 29, against 1.08 % and 1.02 % in the runs at tt.

The VCE sigma of Q1 and Q4 is computed by ``python -m placemix.sizing.spread build/mismatch/values_tt.csv`` from the record and the kit's mismatch sections: the base line's current (IBIAS's sigma through the two diodes and their emitter resistors), the HBT area of the base line's two diodes, Q1 against the quad devices on its collector, the divider's resistor mismatch and the follower pair's offset, added in quadrature. VBQ is taken as held: the follower lifts it by 1 - s of a move of V(IBIAS), and the quad's base current in the divider lowers it by about as much, so the VCE follows V(IBIAS) one for one. tests/test_spread.py holds the hand sigma against the 30 samples of tests/cases/spread_tt.toml (generated by the same command with --case from make mismatch at commit d912217) within a factor of 1.6, and fails a doubled spread.

.. list-table::
   :header-rows: 1

   * - mode at tt
     - hand sigma
     - Q1 samples
     - Q4 samples
   * - relaxed
     - 5.18 mV
     - 5.56 mV
     - 5.00 mV
   * - moderate
     - 5.73 mV
     - 6.57 mV
     - 6.03 mV
   * - demanding
     - 6.31 mV
     - 7.53 mV
     - 6.96 mV

Extracted in the block
----------------------

The three sub-cells were extracted with ``signoff extract signoff/micromixer.toml mixer_core lo_buffer bias_dac`` (rc) at commit d912217 and put in place of their schematics in the block schematic by ``python -m placemix.measure.extracted --cells mixer_core lo_buffer bias_dac --runs twotone:tt:3 twotone:slow_cold:3 twotone:fast_hot:3 ripple:tt:1 ripple:tt:2 ripple:tt:3 --schematic --jobs 6``. The table is in the mixer core manual (Extracted in the block). Every binding row holds: at slow_cold in the demanding mode the gain is 3.301 dB and the IIP3 5.489 dBm, and the ripple rejection at tt is at least 86.7 dB.

Run time
--------

At commit d912217 on 8 cores, ``signoff sim signoff/micromixer.toml op --schematic`` (the nine corner runs and the 30 samples of the guard rows at slow_cold and fast_hot, 189 runs) took 26 s, and a 30-sample startup study of one corner in three modes 103 s to 192 s, with other runs on the machine. One startup run on the schematic takes about 15 s on one core. The earlier design's run times, at commit 6c84886, are in the design review table (DR8).

Earlier designs
---------------

The first design (commit 269a5ea) had QA as one device and QB as eight, a ground-referenced VBQ from an rppd string fed by 32 PMOS units with switches per mode, and a start-up that let PG go at PK's current, which follows the supply. Over 30 samples its start-up rested two samples at slow_cold on a low state of the reference (commit 6425c2e, sample 17: 1.06 uA per unit, 0.265 mA in all). The mend of commit 6cb74da raised the release point to twice the current (PK 0.5 um by 20 um, NK 1 um by 2 um), which held every sample at the three corners but never let go at slow_cold and 3.6 V, where it ran the reference 12 % high (unbuilt:startup:supply).

At commit 6cb74da the unit current spread by 4.2 % (one sigma) at tt and VBQ by 80 mV to 107 mV. 3 of 30 samples put Q1 and Q4 above 1.5 V at fast_hot in the relaxed mode (at most 1.620 V), 14 of 30 put them below the sizing's 0.5 V input floor at slow_cold in the demanding mode (at least 0.300 V), and the demanding supply current at fast_hot reached 5.131 mA (mean + 3 sigma 5.270 mA). Larger PMOS units (8 um by 4 um) with QA of 4 devices and QB of 32, tried in a scratch copy of commit 6425c2e, narrowed VBQ by 42 % but left 6 of 30 samples below the floor and a mean + 3 sigma of 5.064 mA. VBQ therefore had to follow the input stage, and the present design does so.
