Bias DAC
========

The bias DAC holds the block's current reference and turns it into the three currents and one voltage that set each mode: the loop current of the mixer core (IBIAS), the tail of the LO buffer (TAIL), the quad base bias (VBQ) and the LO buffer's base bias (VLB). Two enables at 3.3 V CMOS levels select the mode in thermometer code.

The reference is a self-biased current-mode bandgap. Two branches carry the same current from matched PMOS sources (PA and PB, PB diode-connected on the gate line PG). Branch A holds a diode-connected npn13G2 (QA) with a resistor R2A across it, and branch B holds eight such devices in parallel (QB1 to QB8) behind R1, with R2B across the pair. The long NMOS pair NA and NB forces the two branch tops to one voltage, so each branch carries VT ln 8 / R1 through its diode and VBE / R2 through its R2. The first term rises with temperature and the second falls, and their ratio is set so that the branch current stays flat. The current therefore follows rppd's process spread and little else. Every HBT of the DAC is diode-connected, so none of them comes near the specification's 1.5 V collector-emitter limit at any supply.

Every current in the block is a whole number of PMOS units on PG, each a copy of one third of a reference branch (3.125 uA at tt). A cmim filter from PG to VCC keeps the gate-source voltage of every unit steady against supply ripple.

The self-biased loop also has a state with no current at all. The start-up circuit senses the reference through one PMOS unit into an NMOS diode (node S). While S is low, the inverter NI and its long pull-up PK hold node K high, and NK pulls PG down until the loop runs. Once the reference is up, NI holds K near ground and NK is off. NK lets go when the unit current exceeds PK's current, 2.10 uA, 2.30 uA and 2.53 uA at slow_cold, tt and fast_hot. In normal operation .op puts K at 83 mV to 96 mV and NK's drain current below 13 pA at the three corners. The release point is set well above the reference's low state, which is described under Start-up under mismatch.

Mode currents
-------------

The loop current of the core enters IBIAS from VCC. A base group of PMOS units is always on, and two more groups join through PMOS switches driven by EN1B and EN2B, the outputs of two inverters on EN1 and EN2. The LO buffer tail is sunk by NMOS units that mirror the feed diode NG, which is fed by eight PMOS units. Its two step groups join through NMOS switches driven by EN1 and EN2.

VBQ is the top of an rppd string fed by 32 PMOS units. The string is RQ0, RQ1 and RQ2 to ground, and the NMOS switches SQ1 and SQ2 short RQ1 and RQ2 in the moderate and demanding modes. Its current and resistors are ratios of the reference, so VBQ is referenced to ground and holds within a mode over process and supply. The string's resistors are sized less the quad's base current in each mode (1.51 uA, 2.69 uA and 4.11 uA at tt). A second cmim array decouples VBQ.

VLB sits a fixed drop below VCC, one NMOS unit's current across an rppd resistor, so the LO buffer's collector-emitter voltage does not follow the supply.

.. list-table::
   :header-rows: 1

   * - mode
     - EN2 EN1
     - IBIAS units (3.125 uA)
     - tail units (25 uA)
     - VBQ, sizing target
     - bias and DAC current
     - block total, typical
   * - relaxed (1)
     - 00
     - 12
     - 22
     - 2.80 V
     - 0.209 mA
     - 1.959 mA
   * - moderate (2)
     - 01
     - 21
     - 28
     - 2.61 V
     - 0.238 mA
     - 3.038 mA
   * - demanding (3)
     - 11
     - 31
     - 34
     - 2.46 V
     - 0.269 mA
     - 4.219 mA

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
     - output
     - loop current of the mixer core, sourced from VCC
   * - VBQ
     - output
     - quad base bias, referenced to ground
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
   * - PMOS units (PA, PB, PS, PC, PD, PE, PQ, PN)
     - sg13_hv_pmos
     - w = 4 um, l = 2 um
     - 3.125 uA each
   * - NMOS units (NS, NI, NG, NT, NU, NV, NL)
     - sg13_hv_nmos
     - w = 4 um, l = 2 um
     - 25 uA each in the tail and VLB mirrors
   * - NA, NB
     - sg13_hv_nmos
     - w = 12 um, l = 6 um
     -
   * - QA, QB1 to QB8
     - npn13G2
     - Nx = 1
     -
   * - R1
     - rppd
     - w = 0.5 um, l = 30.81 um
     - 15.8 kohm
   * - R2A, R2B
     - rppd
     - w = 0.5 um, l = 238.59 um
     - 121 kohm
   * - RQ0, RQ1, RQ2
     - rppd
     - w = 1 um, l = 98.71, 6.87 and 5.0 um
     - 25.4, 1.84 and 1.35 kohm
   * - RL
     - rppd
     - w = 1 um, l = 57.55 um
     - 14.9 kohm
   * - PK
     - sg13_hv_pmos
     - w = 0.5 um, l = 20 um
     - 2.30 uA
   * - NK
     - sg13_hv_nmos
     - w = 1 um, l = 2 um
     -
   * - SW1, SW2 and SW3, SW4, SQ1, SQ2
     - sg13_hv_pmos and sg13_hv_nmos
     - w = 4 um and 10 um, l = 0.5 um
     -
   * - CF, CQ
     - cap_cmim
     - 16 units of 5 um each
     - 0.61 pF each

Layout
------

placemix/blocks/bias_dac.py draws the DAC from the cells of the table bias_dac_cells in placemix/cells.py, in three rows with a routing channel between each pair of rows. Every sub-cell sits in its own guard ring, and its pins face a channel. The lower row holds the two unit arrays and the npn array, the middle row the three MOS rows and the R2 pair, and the upper row the other resistors and the two filter arrays.

.. image:: pictures/bias_dac.png

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - devices
     - drawn as
   * - unit_array_dac_pmos
     - unit_array (doc/unit_array.rst)
     - PA, PB, PS, PC, PD, PE, PQ, PN on PG
     - 78 units of 4 um by 2 um in 7 rows of 13, 13 fillers, a dummy ring
   * - unit_array_dac_nmos
     - unit_array
     - NG, NT, NU, NV, NL on NG
     - 36 units in 5 rows of 9, 9 fillers, a dummy ring
   * - npn_array_dac
     - npn_array (doc/npn_array.rst)
     - QA, QB1 to QB8
     - QA in the centre of a 3 by 3, a dummy ring
   * - mos_row_dac_cascode
     - mos_row (doc/mos_row.rst)
     - NA, NB
     - two units of 6 um by 6 um each, NA NB NB NA, end dummies
   * - mos_row_dac_pmos
     - mos_row
     - PI1, PK, SW1, SW2, PI2
     - one device each
   * - mos_row_dac_nmos
     - mos_row
     - NS, NI, NK, NI1, SQ1, SW3, SW4, SQ2, NI2
     - one device each
   * - rppd_pair_dac_ctat
     - rppd_pair (doc/rppd_pair.rst)
     - R2A, R2B
     - interdigitated, 6 segments of 1 bend each, l = 19.405 um
   * - rppd_single_dac_ptat
     - rppd_single
     - R1
     - 3 bends, l = 7.155 um
   * - rppd_single_dac_quad_top, _quad_step1, _quad_step2
     - rppd_single
     - RQ0, RQ1, RQ2
     - 5, 1 and 1 bends, l = 15.395, 2.8 and 1.865 um
   * - rppd_single_dac_lo_base
     - rppd_single
     - RL
     - 3 bends, l = 13.435 um
   * - cmim_array_dac_pg, cmim_array_dac_vbq
     - cmim_array (doc/cmim_array.rst)
     - CF, CQ
     - 16 units of 5 um in 4 by 4, a dummy ring, bottom plates on VCC and VSS

A bent resistor is drawn with its PCell's l, which rppd_pair.bent_length sets so that the kit's model gives the resistance of the record's straight length. It counts each bend and, for a chain of segments, the heads of the extra segments. An ngspice .op of each straight record resistor against its drawn form at tt gives 15.786 and 15.781 kohm for R1, 121.29 and 121.31 kohm for R2 (6 segments), 25.428 and 25.430 kohm for RQ0 and 14.856 and 14.854 kohm for RL. The schematic is rendered with the same resistor and filter cells as subcircuits, so lvs compares the drawn structure, and the trims of the sizing record are made on it.

Each pin is led on its own metal to a landing beyond its cell's edge and stacked to Metal3. In the channel every net has one Metal4 track, and each landing reaches its track on a Metal3 branch with a Via3 array. Tracks are packed by the left-edge rule, and where a branch from above and a branch from below come closer than the Metal3 space, the upper net's track is placed higher (placemix/blocks/channel.py). A net that has pins on both channels is joined by a Metal5 jumper over the middle row, which holds no Metal5. Every guard ring is tapped to the VSS track of each channel it faces, at both ends of its side. VCC and VSS run on 1.5 um tracks and 1 um branches. The ports leave on Metal4 at the left edge.

Both unit arrays pass the common-centroid check of doc/unit_array.rst inside the block (``make build``). Every group of the PMOS array is centred. In the NMOS array the feed diode NG and the VLB unit are single units, so NG takes the centre and VLB lies one column (2.98 um) to its right. ``make build`` holds VLB to that offset with ``--allow VLB=2.98,0``.

Sizing
------

The hand equations set R1 for a branch current of three units and the ratio R1/R2 for a zero temperature coefficient of the current. They use the slope of VBE at the PTAT current from the kit's model (-1.20 mV/K between -40 C and 85 C) and rppd's own coefficient (+160 ppm/K). The string resistors are VBQ over the string current less the quad's base current. Both are then trimmed in three rounds of ngspice .op on the whole block at tt, each round scaling R1 and R2 by the measured unit current and the string by the measured VBQ. The record keeps each round. The hand values gave 3.198 uA and VBQ 44 mV to 77 mV high, and the third round gives 3.125 uA and 2.801 V, 2.611 V and 2.461 V.

The hand calculation of tests/test_bias_dac.py repeats the reference from the record's resistors and VBE, and the mode currents from the unit counts, and holds them against .op of the block at tt. The table gives the figures of that comparison.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - hand
     - .op
     - tolerance of the test
   * - unit current
     - 3.055 uA
     - 3.125 uA
     - 5 %
   * - LO buffer tail, relaxed, moderate, demanding
     - 0.538, 0.684, 0.831 mA
     - 0.562, 0.715, 0.868 mA
     - 8 %
   * - supply current, relaxed, moderate, demanding
     - 1.916, 2.970, 4.124 mA
     - 1.930, 2.974, 4.116 mA
     - 6 %
   * - VBQ, relaxed, moderate, demanding
     - 2.755, 2.546, 2.382 V
     - 2.801, 2.611, 2.461 V
     - 5 %

The tail runs 4.5 % above the hand figure because the tail units work at about 2 V of drain voltage against 1.1 V on the feed diode. The test also requires the hand supply currents of adjacent modes to differ by more than 12 %, so a swapped mode cannot pass.

Results
-------

The runs below are at commit 269a5ea on the whole block schematic (signoff help spec: --schematic), with the models of each corner.

``signoff sim signoff/micromixer.toml op --schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - supply current, relaxed
     - moderate
     - demanding
     - largest VCE, any HBT
   * - tt
     - 1.930 mA
     - 2.974 mA
     - 4.116 mA
     - 1.183 V (Q1 and Q4, relaxed)
   * - slow_cold
     - 1.722 mA
     - 2.658 mA
     - 3.680 mA
     - 1.134 V (LO buffer, relaxed)
   * - fast_hot
     - 2.200 mA
     - 3.366 mA
     - 4.657 mA
     - 1.381 V (Q1 and Q4, relaxed)

The DAC's own HBTs are diodes at 0.63 V to 0.78 V. The supply current is the operating point with LO off, and the twotone bench measures it with LO applied. The smallest Q1 and Q4 VCE is 0.508 V, in the demanding mode at slow_cold.

The same op decks at commit dab1496, with VBQ and one PMOS unit printed, give VBQ of 2.398 V, 2.461 V and 2.541 V in the demanding mode at slow_cold, tt and fast_hot, and unit currents of 2.79 uA, 3.13 uA and 3.51 uA. The unit current follows rppd's spread as intended. VBQ moves by -2.6 % and +3.3 %, because the reference is set for a flat current rather than a flat voltage and the quad's base current varies with the corner. The sizing record took VBQ as fixed within a mode, so this spread comes out of its margins. In the relaxed mode VBQ is 2.875 V at fast_hot against 2.801 V at tt, which puts Q1 and Q4 at 1.381 V against 1.308 V in the record's hand headroom.

``signoff sim signoff/micromixer.toml startup --schematic`` ramps VCC from 0 V to its full value in 1 us with uic and LO off, and ``python -m placemix.measure.startup`` turns the supply current into settle_ns, the time from the end of the ramp until the current stays within 2 % of its .op value. A run that has not settled by the end of its 6 us window after the ramp reports the window, 6000 ns, as a lower bound.

The table gives the start-up after the start-up mend (commit 6cb74da), next to the first design (commit 269a5ea).

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns, relaxed
     - moderate
     - demanding
     - first design, relaxed, moderate, demanding
   * - tt
     - 490.8
     - 492.2
     - 491.3
     - 159.9, 126.0, 137.9
   * - slow_cold
     - 467.7
     - 468.1
     - 460.1
     - 179.3, 138.4, 143.8
   * - fast_hot
     - 563.1
     - 529.4
     - 522.0
     - 0, 0, 0

The mended start-up holds PG down until the unit current is twice as high as before, through a gentler NK, so the reference comes up in about 0.5 us instead of at most 0.18 us, well inside the 5000 ns of the startup row. The bench steps at most 2 ns. A copy of the first design's slow_cold relaxed run at 1 ns gave 179.2 ns. The op decks at commit 6cb74da give the supply currents of the first table within 1.3 uA, the extra current of PK.

Extracted in the block
----------------------

The DAC was extracted with ``signoff extract signoff/micromixer.toml bias_dac`` (rc) and put in place of its schematic in the block schematic, with the mixer core and the LO buffer left as schematics. ``python -m placemix.measure.extracted --cells bias_dac --runs RUNS --schematic --jobs 3 --work build/extracted_dac`` ran both views at commit 6cb74da, with RUNS holding dac_unit, startup and ripple at tt in each mode and dac_unit at slow_cold and fast_hot in each mode. benches/dac_unit.sp runs .op and prints the current of PA1, VBQ, VLB and the supply current. For the extracted view the runner finds a PMOS of the extracted DAC from VCC to GN on PG and probes it in place of PA1. Each run took one core, with three running at once.

.. list-table::
   :header-rows: 1

   * - corner, mode
     - unit current, uA
     - supply current, mA
     - VBQ, V
     - VLB, V
     - settle_ns
     - psrr_db
   * - tt, relaxed
     - 3.1255 / 3.1346
     - 1.9318 / 1.9377
     - 2.8012 / 2.8235
     - 2.9039 / 2.9002
     - 490.8 / 519.9
     - 147.0 / 130.0
   * - tt, moderate
     - 3.1255 / 3.1335
     - 2.9764 / 2.9839
     - 2.6112 / 2.6350
     - 2.9006 / 2.8971
     - 492.2 / 506.9
     - 135.2 / 137.9
   * - tt, demanding
     - 3.1255 / 3.1325
     - 4.1188 / 4.1279
     - 2.4611 / 2.4827
     - 2.8973 / 2.8939
     - 491.3 / 497.8
     - 122.1 / 116.1
   * - slow_cold, relaxed
     - 2.7927 / 2.7993
     - 1.7239 / 1.7277
     - 2.7181 / 2.7331
     - 2.6158 / 2.6127
     -
     -
   * - slow_cold, moderate
     - 2.7927 / 2.7984
     - 2.6600 / 2.6653
     - 2.5423 / 2.5624
     - 2.6129 / 2.6099
     -
     -
   * - slow_cold, demanding
     - 2.7927 / 2.7976
     - 3.6827 / 3.6890
     - 2.3984 / 2.4171
     - 2.6099 / 2.6070
     -
     -
   * - fast_hot, relaxed
     - 3.5075 / 3.5195
     - 2.2015 / 2.2129
     - 2.8749 / 2.9010
     - 3.1967 / 3.1925
     -
     -
   * - fast_hot, moderate
     - 3.5075 / 3.5180
     - 3.3685 / 3.3793
     - 2.6874 / 2.7145
     - 3.1941 / 3.1901
     -
     -
   * - fast_hot, demanding
     - 3.5075 / 3.5168
     - 4.6595 / 4.6719
     - 2.5407 / 2.5654
     - 3.1914 / 3.1875
     -
     -

Each cell gives schematic / extracted. The extracted DAC runs its unit current 0.2 % to 0.3 % high and the block's supply current by at most 12 uA (fast_hot, relaxed). VBQ rises by 15 mV to 26 mV, 0.6 % to 0.9 %. Of that, the unit current gives 0.3 %, and the rest follows from the string's extracted resistance, about 0.5 % above the schematic's at tt (VBQ over the string current less the quad's base current). The highest VBQ, 2.901 V at fast_hot in the relaxed mode, puts Q1 and Q4 about 26 mV above the 1.381 V of the schematic. VLB falls by 3 mV to 4 mV. The supply rejection stays above 116 dB against the specification's 35 dB. The start-up is 7 ns to 29 ns slower.

The first extracted run, at commit 55b7830 before the start-up mend, took 1046.5 ns to settle in the relaxed mode at tt against 159.8 ns on the schematic: the supply current stayed near 1.05 mA for about 0.15 us after the ramp and reached 1.89 mA only at 2 us, a slow climb from near the low state that the mend moved the release point above. With the mend, the extracted start-up settles within 520 ns.

The extracted runs took 60 s to 70 s each for startup and 120 s to 143 s for ripple, against 7 s to 10 s and 14 s to 16 s on the schematic. The rc netlist holds about 5,400 wire resistors. Extracted with capacitance only (parasitics "c", from a scratch configuration at commit ae94258), the DAC gave 126.5 dB and 514.2 ns at tt in the relaxed mode, in 24 s and 11 s.

Start-up fault
--------------

The fault startup_disconnected of signoff/micromixer.toml plants tests/faults/startup_disconnected.patch in a copy of the project. The patch moves the drain of NK from PG to an open net KICK, in the DAC's cell table (so the MOS row and the layout draw it there) and in the schematic template, and the copy is rebuilt with ``make build``. signoff then runs the startup row alone on the copy and must see it fail. A run of the fault alone from a scratch configuration (``signoff run CONFIG --only faults``), on the working tree just before commit 55b7830 and with the template part of the patch only, caught it in 375 s: every one of the nine runs of the startup row reported 6000 ns, against the row's 5000 ns.

An earlier run at commit 269a5ea, with the drain moved in the template only, showed the same: every run reported 6000 ns, not settled, with the supply current at 0.42 nA to 0.16 uA at the end of the window, while .op of the same deck still found the running state (1.72 mA to 4.66 mA).

Run time
--------

Each deck that signoff wrote was repeated with ngspice alone, one thread, on one core: the op decks of commit 6c90f95, whose block and bench equal those of 269a5ea, and the startup decks of 269a5ea.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - time for each run
   * - op
     - 9
     - 0.6 s to 1.3 s
   * - startup
     - 9
     - 7.1 s to 8.0 s

With the mended start-up, the startup runs of the extracted-block table took 7 s to 10 s on the schematic (commit 6cb74da). In ``signoff run`` on a clean clone at commit ae94258 on 8 cores, drc, lvs and pex of all 18 laid-out cells took 12.1 s, 2.4 s and 30.0 s, and the five faults 66.3 s side by side, of which startup_disconnected runs the nine startup decks of the copy. Under ``taskset -c 0,1`` at commit 6c84886 (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, 1410 s in all), they took 33 s, 25 s and 31 s, the spec check 1169 s and the faults 96 s.

Mismatch
--------

The bench benches/dac_op.sp runs .op on the whole block with LO off and prints the figures below. It reads device currents, so it needs --schematic. Its IBIAS and TAIL sums name the units of [dac.counts] one by one, and tests/test_mismatch.py holds them to the rendered schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - quantity
   * - unit_ua
     - uA
     - drain current of PA1, one unit of reference branch A
   * - unit_gmid
     - 1/V
     - gm over drain current of PA1
   * - ibias_ua
     - uA
     - current from the DAC into IBIAS (PC units, SW1, SW2)
   * - ibias_units
     - 1
     - ibias_ua over unit_ua
   * - tail_ma
     - mA
     - current from TAIL into the DAC (NT units, SW3, SW4)
   * - vbq_v, vlb_v
     - V
     - VBQ and VLB
   * - vce_q1_v, vce_q4_v
     - V
     - collector-emitter voltage of Q1 and Q4
   * - idd_ma
     - mA
     - current into the block supply pin

signoff/micromixer.toml holds dac_op as a bench that no row reads, so ``signoff run`` judges none of its figures. Because ``signoff sim`` writes spec/values.csv only for rows, the study is run through signoff/dac_mismatch.toml, which includes signoff/micromixer.toml and adds one stretch row without a limit for every figure. ``make mismatch`` rebuilds the bias_dac and micromixer schematics, runs

``signoff sim signoff/dac_mismatch.toml dac_op --schematic --samples 30 --corner CORNER --at mode=1,2,3``

at tt, slow_cold and fast_hot, keeps each values.csv as build/mismatch/values_CORNER.csv, records the commit and the sha1 of the bias_dac netlist in build/mismatch/commit, and ends with

``python -m placemix.measure.mismatch build/mismatch/values_tt.csv build/mismatch/values_slow_cold.csv build/mismatch/values_fast_hot.csv``

which prints the mean, sigma, minimum and maximum of every figure in each corner and mode, and holds idd_ma in the demanding mode to the 5.0 mA of the idd_demanding row, both as mean + 3 sigma and as the worst sample. It exits with 1 when either misses and with 2 on a missing file, a garbled line or a sample that lacks a figure. At commit 6425c2e the target ends with exit status 1, because the check misses at fast_hot. Sigma is the sample standard deviation (n - 1), and a sigma from 30 samples is itself uncertain by about 13 %. Sample N runs with seed N in every mode and corner, so the three modes of a sample share their mismatch.

The figures of this section were made by ``make mismatch`` at commit 6cb74da, after the start-up mend and with the resistor and filter cells of the layout in the schematic. build/netlist/bias_dac.spice had sha1 d20aa1444fff16fa3a7ffdcbff325c08ad11e2d3, and the bias_dac subcircuit in the runs' cells.spice has sha1 6cb179c47461869ba903909d4d7be6d2a56baa33 at all three corners. The whole study took 47 s on 8 cores.

Results at tt
~~~~~~~~~~~~~

Q4's figures equal Q1's within 3 mV in every mode and are left out.

Relaxed (1):

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - min
     - max
   * - unit current, uA
     - 3.116
     - 0.1314
     - 2.864
     - 3.445
   * - IBIAS, uA
     - 37.59
     - 1.321
     - 34.66
     - 40.69
   * - IBIAS over unit
     - 12.06
     - 0.1311
     - 11.81
     - 12.41
   * - TAIL, mA
     - 0.5631
     - 0.02078
     - 0.5192
     - 0.6161
   * - VBQ, V
     - 2.803
     - 0.0933
     - 2.565
     - 3.007
   * - VLB, V
     - 2.904
     - 0.01442
     - 2.872
     - 2.94
   * - Q1 VCE, V
     - 1.183
     - 0.08969
     - 0.9538
     - 1.372
   * - supply current, mA
     - 1.938
     - 0.08374
     - 1.784
     - 2.111

Moderate (2):

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - min
     - max
   * - unit current, uA
     - 3.116
     - 0.1314
     - 2.864
     - 3.445
   * - IBIAS, uA
     - 65.69
     - 2.301
     - 60.36
     - 71.22
   * - IBIAS over unit
     - 21.09
     - 0.2279
     - 20.68
     - 21.62
   * - TAIL, mA
     - 0.7159
     - 0.02629
     - 0.6603
     - 0.7829
   * - VBQ, V
     - 2.614
     - 0.0916
     - 2.389
     - 2.826
   * - VLB, V
     - 2.901
     - 0.01455
     - 2.869
     - 2.937
   * - Q1 VCE, V
     - 0.9187
     - 0.08651
     - 0.7051
     - 1.111
   * - supply current, mA
     - 2.984
     - 0.1217
     - 2.749
     - 3.24

Demanding (3):

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - min
     - max
   * - unit current, uA
     - 3.116
     - 0.1314
     - 2.864
     - 3.445
   * - IBIAS, uA
     - 96.96
     - 3.417
     - 89.06
     - 105.2
   * - IBIAS over unit
     - 31.12
     - 0.3271
     - 30.54
     - 31.94
   * - TAIL, mA
     - 0.8689
     - 0.03191
     - 0.8018
     - 0.9504
   * - VBQ, V
     - 2.463
     - 0.08758
     - 2.248
     - 2.667
   * - VLB, V
     - 2.897
     - 0.0147
     - 2.865
     - 2.934
   * - Q1 VCE, V
     - 0.6956
     - 0.08071
     - 0.4957
     - 0.8755
   * - supply current, mA
     - 4.131
     - 0.1638
     - 3.81
     - 4.481

The unit current, and with it every current and VBQ, spreads by 3.3 % to 4.2 % (one sigma). VLB spreads by 0.5 % only, because it is one unit's current across RL below VCC, a drop of about 0.4 V.

Results at the extremes
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - unit mean, uA
     - unit sigma, uA
     - VBQ mean, V
     - VBQ sigma, V
     - Q1 VCE min, V
     - Q1 VCE max, V
     - supply mean, mA
     - supply sigma, mA
     - supply max, mA
   * - slow_cold
     - 1
     - 2.78
     - 0.1135
     - 2.709
     - 0.06689
     - 0.7366
     - 1.052
     - 1.727
     - 0.06971
     - 1.851
   * - slow_cold
     - 2
     - 2.78
     - 0.1135
     - 2.542
     - 0.08098
     - 0.5008
     - 0.878
     - 2.665
     - 0.1038
     - 2.855
   * - slow_cold
     - 3
     - 2.78
     - 0.1135
     - 2.398
     - 0.07882
     - 0.303
     - 0.6645
     - 3.691
     - 0.14
     - 3.953
   * - fast_hot
     - 1
     - 3.501
     - 0.1558
     - 2.881
     - 0.1067
     - 1.16
     - 1.619
     - 2.215
     - 0.1164
     - 2.506
   * - fast_hot
     - 2
     - 3.501
     - 0.1558
     - 2.693
     - 0.1011
     - 0.9112
     - 1.341
     - 3.381
     - 0.1497
     - 3.728
   * - fast_hot
     - 3
     - 3.501
     - 0.1558
     - 2.545
     - 0.09739
     - 0.6967
     - 1.103
     - 4.677
     - 0.1977
     - 5.131

Every sample of every corner and mode sits at the intended operating point. Before the start-up mend, two samples at slow_cold in the relaxed mode rested on the reference's low state (Start-up under mismatch).

Supply current
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - demanding mode
     - mean, mA
     - mean + 3 sigma, mA
     - worst sample, mA
     - against 5.0 mA
   * - tt
     - 4.131
     - 4.623
     - 4.481 (sample 23)
     - holds
   * - slow_cold
     - 3.691
     - 4.111
     - 3.953 (sample 23)
     - holds
   * - fast_hot
     - 4.677
     - 5.270
     - 5.131 (sample 23)
     - missed

At fast_hot, samples 13, 23 and 25 draw 5.016 mA, 5.131 mA and 5.028 mA. The idd_demanding row reads the supply current of the twotone bench with LO applied, which at fast_hot was 4.670 mA against 4.657 mA of .op without mismatch (commit 269a5ea), so the .op figures stand for that row within 0.3 %. The row has no samples and does not judge mismatch, but with mismatch the block does not hold 5.0 mA at fast_hot.

Quad headroom
~~~~~~~~~~~~~

Q1 and Q4 sit between the quad's emitters, one VBE below VBQ, and the input emitter node, whose voltage the core current sets (stage in placemix/sizing/mixer.py). With the core current held, their VCE follows VBQ one for one. Two rows of the sizing bound it:

- In the relaxed mode at fast_hot, VCE must stay below the 1.5 V of the vce_max row. The sizing's hand figure is 1.308 V (0.192 V of room), and the block's .op gives 1.381 V (Results), which leaves 0.119 V.
- In the demanding mode at slow_cold, VCE must stay above the sizing's input floor of 0.5 V (input_floor_v). The hand figure is 0.560 V (0.060 V of room), and .op gives 0.508 V, which leaves 8 mV.

VBQ may therefore rise by 0.119 V in the relaxed mode at fast_hot and fall by 8 mV in the demanding mode at slow_cold before a margin is used up. Mismatch moves VBQ by 0.107 V and 0.079 V (one sigma) there. Q1's VCE moves by 0.101 V and 0.073 V, slightly less than VBQ, because the core current follows the same reference and lowers the input emitter node with VBQ. The room is 1.1 sigma and 0.1 sigma. In the runs, 3 of 30 samples put Q1 and Q4 above 1.5 V at fast_hot relaxed (at most 1.620 V), and 14 of 30 put them below 0.5 V at slow_cold demanding (at least 0.300 V). Three sigma of VCE would need 0.30 V of room above and 0.21 V below. The demanding VBQ cannot be moved up to make room, because the sizing placed it with 0.05 V of margin between this input floor and the quad's 0.45 V floor at fast_hot_low_supply (quad_base_margin_v of the record).

Hand calculation
~~~~~~~~~~~~~~~~

Every PMOS unit on PG carries the gate line's current times its own mismatch, so the ratio of IBIAS to PA1 holds the mismatch of the units alone. The kit's hv PMOS mismatch is a threshold sigma of 4.5 mV, a mobility sigma of 0.4 %, both over the square root of W L in um², and 3 nm on W and on L. For a unit of 4 um by 2 um, these are 1.59 mV, 0.14 %, 0.075 % and 0.15 %. With gm/Id of 5.78 /V (unit_gmid at tt), the threshold term is 0.92 % of the current and the unit's current sigma is 0.95 %. The ratio of n units to one other unit has a sigma of 0.95 % times sqrt(1 + 1/n).

.. list-table::
   :header-rows: 1

   * - IBIAS over unit at tt
     - hand sigma
     - sigma of the runs
   * - relaxed, 12 units
     - 0.98 %
     - 1.09 %
   * - demanding, 31 units
     - 0.96 %
     - 1.05 %
   * - relaxed, units of 8 um by 4 um (mend below, commit 6425c2e)
     - 0.48 %
     - 0.54 %

The runs lie 9 % to 11 % above the hand figure, within the uncertainty of a sigma from 30 samples, and a factor of 2 either way would show.

The unit current itself spreads by 4.2 %, which the unit mismatch does not explain. The kit draws the area of every npn13G2 with a sigma of 10 % whatever its Nx. QA against the mean of the eight QB devices then has an area sigma of 10.6 %, which shifts the PTAT voltage by VT times 0.106, 2.7 mV against VT ln 8 = 53.8 mV. That is 5.1 % of the PTAT current, which is 0.37 of the branch (3.485 uA of 9.375 uA), or 1.9 % of the branch. QA's own VBE shift through R2A adds 0.2 % in the same direction, for about 2.1 % in all. At commit 6425c2e, the decks of the tt relaxed runs, rerun with ngspice with only one family's mismatch section left in place and the others set to their typical sections, give a unit current sigma of 2.5 % with the HBT section alone, 1.9 % with the MOS section alone (the NA and NB offset and the PA and PB units) and 0.27 % with the resistor section alone. These do not add up to 4.2 % in quadrature (3.2 %), partly because removing a section changes the random draws of the others.

Start-up under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The first design's start-up let PG go once the unit current passed PK's current, about 1.05 uA at slow_cold. With mismatch, the reference loop has a gain close to 1 at low current, so the current can drift down in a band below its normal point and come to rest where NK lets go. At commit 6425c2e, sample 17 at slow_cold in the relaxed mode sat there in .op: 1.06 uA per unit, A, B and D at 0.425 V, the QB devices nearly off, K at 0.62 V, NK at 34 nA and the block at 0.265 mA. The startup bench brought the same sample from the supply ramp to 1.702 mA, but settles against its own .op and so reported 6000 ns. A 20 us transient started from the low state, with a 50 mV supply pulse for 1 us, stayed there. On the schematic with the resistor cells, samples 6 and 12 took the low state (0.993 uA and 1.036 uA per unit) in both benches.

The loop was then broken by forcing VSG on PG with a source and sweeping it, in scratch decks of each sample. The net current into PG, I(PB) - I(NB) - I(NK), crosses zero with a rising slope at every stable point. The top of the downward band is an unstable point at 1.60 uA to 1.81 uA at slow_cold (13 of 30 samples), 1.39 uA to 1.59 uA at tt (9 of 30) and 0.96 uA to 1.23 uA at fast_hot (5 of 30). Without mismatch the low state does not exist at any corner, but at slow_cold the net current below the normal point stays within -1.4 nA of zero, against -16 nA at tt and -40 nA at fast_hot.

The release point must therefore lie above 1.81 uA and below the lowest normal unit current less three sigma, 2.79 uA times (1 - 3 x 4.2 %) = 2.44 uA. Its geometric mean, 2.10 uA, is twice PK's old current, so PK's length was halved to 20 um, which doubles its saturated current. The earlier release made the 2 um by 0.5 um NK kick the loop hard enough that ngspice stopped on a too small time step in 4 of 30 fast_hot relaxed startup runs. NK is therefore 1 um by 2 um, one eighth of the W/L. The attempts, in scratch copies of the project with ``signoff sim`` and the forced-VSG sweep of 30 samples in the relaxed mode at each corner:

.. list-table::
   :header-rows: 1

   * - variant
     - release at slow_cold, tt, fast_hot
     - low states in the sweep
     - startup, settle_ns without mismatch
     - outcome
   * - first design (PK 0.5/40, NK 2/0.5)
     - about 1.05, 1.15, 1.26 uA
     - 13 of 30 at slow_cold
     - 126 to 179
     - low states with mismatch
   * - PK 0.5/27
     - about 1.5 times as high
     - slow_cold samples 2 and 12 at 1.56 to 1.65 uA
     - not run
     - rejected
   * - NS of three units
     - above the normal current
     - none
     - not run
     - never lets go, unit pulled to 3.16 uA at slow_cold
   * - NS of two units
     - 1.90 to 2.30, 2.11 to 2.48, 2.37 to 2.76 uA
     - none
     - 186 to 280, a time-step failure at fast_hot relaxed
     - rejected
   * - PK 0.5/20
     - 1.77 to 2.28, 1.99 to 2.51, 2.24 to 2.74 uA
     - none
     - 0 to 209
     - 4 of 30 fast_hot relaxed startup runs fail on the time step
   * - PK 0.5/20, NK 1/2 (the design)
     - 1.73 to 2.28, 1.95 to 2.47, 2.21 to 2.70 uA
     - none
     - 460 to 563
     - every run passes

With the design, 30-sample runs of op and startup at slow_cold in the relaxed mode, and at tt and fast_hot in the relaxed and demanding modes, put every sample at the intended operating point and settle in 283 ns to 1186 ns. The slowest is slow_cold sample 7, whose release point (1.73 uA) lies at the top of its downward band (1.74 uA). K sits at 89 mV, 83 mV and 96 mV at tt, slow_cold and fast_hot, and NK's drain current is 84 fA, below 1 fA and 12.5 pA. The block draws 1.0 uA to 1.3 uA more than before, PK's extra current.

PK's current follows the supply, while the downward band and the normal current do not, and the window from 1.81 uA to 2.44 uA is only 1.35 times wide. At slow_cold and 3.6 V, a crossing of the sizing study but no corner of the specification, NK never lets go: K is at 0.78 V, NK carries 436 nA into PG, and the unit current and the supply current are 12 % high. The first design had low states there (samples 2, 7 and 12). A release point that holds over the whole supply range needs a pull-up current that does not follow the supply, or a start-up that senses the bandgap's diode node. Both change the topology, and this is left open (signoff/pending, unbuilt:startup:supply).

Mend attempt
~~~~~~~~~~~~

The mend was tried in a scratch copy of commit 6425c2e, with the sizing record and the template changed there only, and the same ``signoff sim`` commands. The variants are:

- units: [dac.pmos_unit] and [dac.nmos_unit] at w = 8 um and l = 4 um, four times the area at the same W/L (bias_dac sha1 54766235fbe90fbfbd6859c86266fddb6094532a).
- hbts: QA as four devices and QB as 32, with R2A and R2B shortened from 238.58 um to 226.3 um so that the unit current at tt stays at 3.125 uA (3.1246 uA without mismatch) (sha1 6271d73a990d767abe985708700a46129e33f842).
- both: the two together (sha1 d69341a04ae4f399eb408eb5b2287fadfe4e76db).

.. list-table::
   :header-rows: 1

   * - tt, demanding mode
     - unit current sigma
     - IBIAS over unit sigma
     - VBQ sigma, V
     - Q1 VCE sigma, V
     - supply current sigma
   * - as designed
     - 4.2 %
     - 1.08 %
     - 0.086
     - 0.079
     - 4.0 %
   * - units
     - 3.5 %
     - 0.53 %
     - 0.078
     - 0.072
     - 3.5 %
   * - hbts
     - 3.3 %
     - 1.02 %
     - 0.066
     - 0.060
     - 3.8 %
   * - both
     - 2.3 %
     - 0.50 %
     - 0.050
     - 0.045
     - 3.2 %

With both changes, at the two bounding crossings:

.. list-table::
   :header-rows: 1

   * - crossing
     - Q1 VCE mean, V
     - sigma, V
     - worst, V
     - 3 sigma toward the bound, V
     - samples past the bound
   * - fast_hot relaxed, below 1.5 V
     - 1.351
     - 0.0565
     - 1.476
     - 1.521
     - 0 of 30
   * - slow_cold demanding, above 0.5 V
     - 0.534
     - 0.0423
     - 0.443
     - 0.407
     - 6 of 30

The demanding supply current at fast_hot is 4.589 mA, mean + 3 sigma 5.064 mA and worst 4.907 mA. The mend narrows VBQ by 42 %, but it does not restore either margin, and part of the gain at the two crossings comes from a shift of the mean: the shortened R2 moves the reference's temperature balance, so the unit current is 2.818 uA at slow_cold and 3.452 uA at fast_hot against 2.783 uA and 3.504 uA. The supply current's spread falls by a fifth only, because most of it comes from the area mismatch of the HBTs outside the DAC (the HBT section alone gives a supply current sigma of 4.8 % in the runs above). Larger and more units therefore do not close the study, and the sizing was left as it is. VBQ would have to follow the input stage rather than ground, or the demanding mode would need a wider window in the sizing. The two margins and the supply current at fast_hot stand in signoff/pending (unbuilt:mismatch:vce_q1 and unbuilt:mismatch:idd_demanding).
