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

Limits of this view
-------------------

The core has no layout yet, so signoff notes it and checks no drc, lvs or pex on it. The LO is off in the op bench, so the quad's VCE at the LO peak is a hand figure only. Gain, S11 and IIP3 here are hand figures, and the twotone bench measures them on the whole block (bench manual).
