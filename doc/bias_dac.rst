Bias DAC
========

The bias DAC holds the block's current reference and turns it into the three currents and one voltage that set each mode: the loop current of the mixer core (IBIAS), the tail of the LO buffer (TAIL), the quad base bias (VBQ) and the LO buffer's base bias (VLB). Two enables at 3.3 V CMOS levels select the mode in thermometer code.

The reference is a self-biased current-mode bandgap. Two branches carry the same current from matched PMOS sources (PA and PB, PB diode-connected on the gate line PG). Branch A holds a diode-connected npn13G2 (QA) with a resistor R2A across it, and branch B holds eight such devices in parallel (QB1 to QB8) behind R1, with R2B across the pair. The long NMOS pair NA and NB forces the two branch tops to one voltage, so each branch carries VT ln 8 / R1 through its diode and VBE / R2 through its R2. The first term rises with temperature and the second falls, and their ratio is set so that the branch current stays flat. The current therefore follows rppd's process spread and little else. Every HBT of the DAC is diode-connected, so none of them comes near the specification's 1.5 V collector-emitter limit at any supply.

Every current in the block is a whole number of PMOS units on PG, each a copy of one third of a reference branch (3.125 uA at tt). A cmim filter from PG to VCC keeps the gate-source voltage of every unit steady against supply ripple.

The self-biased loop also has a state with no current at all. The start-up circuit senses the reference through one PMOS unit into an NMOS diode (node S). While S is low, the inverter NI and its long pull-up PK hold node K high, and NK pulls PG down until the loop runs. Once the reference is up, NI holds K near ground and NK is off. In the demanding mode at the three corners, .op puts K at 31 mV to 37 mV and the pull-up current at 1.05 uA to 1.26 uA (the op decks of the runs below, with those three quantities printed).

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
     - w = 0.5 um, l = 238.58 um
     - 121 kohm
   * - RQ0, RQ1, RQ2
     - rppd
     - w = 1 um, l = 98.7, 6.87 and 5.0 um
     - 25.4, 1.84 and 1.35 kohm
   * - RL
     - rppd
     - w = 1 um, l = 57.55 um
     - 14.9 kohm
   * - PK
     - sg13_hv_pmos
     - w = 0.5 um, l = 40 um
     -
   * - NK
     - sg13_hv_nmos
     - w = 2 um, l = 0.5 um
     -
   * - SW1, SW2 and SW3, SW4, SQ1, SQ2
     - sg13_hv_pmos and sg13_hv_nmos
     - w = 4 um and 10 um, l = 0.5 um
     -
   * - CF, CQ
     - cap_cmim
     - 16 units of 5 um each
     - 0.61 pF each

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

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns, relaxed
     - moderate
     - demanding
   * - tt
     - 159.9
     - 126.0
     - 137.9
   * - slow_cold
     - 179.3
     - 138.4
     - 143.8
   * - fast_hot
     - 0
     - 0
     - 0

At fast_hot the current is within 2 % of its final value when the ramp ends. The bench steps at most 2 ns. A copy of the slow_cold relaxed run at 1 ns gave 179.2 ns.

Start-up fault
--------------

In a scratch copy of the project, the drain of NK was moved from PG to an open net in the template, and ``signoff sim signoff/micromixer.toml startup --schematic`` was run on it. This was run at commit 269a5ea. Every one of the nine runs reported 6000 ns, not settled, with the supply current at 0.42 nA to 0.16 uA at the end of the window, while .op of the same deck still found the running state (1.72 mA to 4.66 mA). The fault therefore has the form of the start-up pull-down cut from PG, in the generator and the template, and it fails the start-up row. Its [[fault]] entry comes with the DAC's layout.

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
