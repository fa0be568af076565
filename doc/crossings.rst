Crossing runs
=============

The specification's corners pair fast devices with heat and high supply, and slow devices with cold and low supply. The crossings below take the ranges apart, and each block's shortest bench is run at each of them once, outside CI. For the micromixer that bench is the operating point, which holds the largest collector-emitter voltage of every HBT against the specification's 1.5 V.

The crossings are listed in benches/crossings.toml. ``python -m placemix.measure.crossings`` (``make crossings``) writes each run from the bench deck and the block schematic with the models of the crossing, one ngspice run and one folder for each crossing and mode, and holds every figure that a binding row reads from that bench against the row's limit. It prints the worst value of each row and every miss, and exits 1 on a miss and 2 when a run cannot be read.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS, HBT
     - rppd, cmim
     - temperature
     - VCC
   * - fast_hot_low_supply
     - ff, bcs
     - bcs, bcs
     - 85 C
     - 3.0 V
   * - slow_cold_high_supply
     - ss, wcs
     - wcs, wcs
     - -40 C
     - 3.6 V
   * - slow_hot
     - ss, wcs
     - wcs, wcs
     - 85 C
     - 3.0 V
   * - fast_cold
     - ff, bcs
     - bcs, bcs
     - -40 C
     - 3.6 V
   * - passives_fast
     - ss, wcs
     - bcs, bcs
     - 27 C
     - 3.3 V
   * - passives_slow
     - ff, bcs
     - wcs, wcs
     - 27 C
     - 3.3 V

Results
-------

``make crossings`` at commit 269a5ea, on the whole block schematic:

.. list-table::
   :header-rows: 1

   * - crossing
     - vce_max_v, relaxed
     - moderate
     - demanding
     - supply current, demanding
   * - fast_hot_low_supply
     - 1.253 V
     - 1.063 V
     - 0.965 V
     - 4.592 mA
   * - slow_cold_high_supply
     - 1.433 V
     - 1.446 V
     - 1.398 V
     - 3.741 mA
   * - slow_hot
     - 1.222 V
     - 1.034 V
     - 1.014 V
     - 3.603 mA
   * - fast_cold
     - 1.392 V
     - 1.382 V
     - 1.307 V
     - 4.624 mA
   * - passives_fast
     - 1.148 V
     - 1.112 V
     - 1.092 V
     - 4.474 mA
   * - passives_slow
     - 1.207 V
     - 1.036 V
     - 1.007 V
     - 3.795 mA

No run misses. The largest value, 1.446 V, is on the quad (Q6B) in the moderate mode at 3.6 V and -40 C, where VBQ is held to ground while the loads follow the supply. The relaxed supply current is at most 2.167 mA (fast_cold). The other benches have not been run at the crossings.
