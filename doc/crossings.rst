Crossing runs
=============

The specification's corners pair fast devices with heat and high supply, and slow devices with cold and low supply. The crossings below take the ranges apart, and each block's shortest bench is run at each of them once, outside CI. For the micromixer that bench is the operating point, which holds the largest collector-emitter voltage of every HBT against the specification's 1.5 V.

The crossings are listed in benches/crossings.toml. ``python -m placemix.measure.crossings`` (``make crossings``) writes each run from the bench deck and the block schematic with the models of the crossing, one ngspice run and one folder for each crossing and mode, and holds every figure that a binding row reads from that bench against the row's limit. ``--bench`` names another deck, and ``--post MODULE`` runs ``python -m MODULE --dir FOLDER`` on each run folder for a bench whose figures come from files; a module that exits non-zero fails the command. It prints the worst value of each row and every miss, and exits 1 on a miss and 2 when a run cannot be read.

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

With the bias that follows the input stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` at commit d912217 (10 s on 2 jobs), on the whole block schematic:

.. list-table::
   :header-rows: 1

   * - crossing
     - vce_max_v, relaxed
     - moderate
     - demanding
     - least Q1 and Q4 VCE, any mode
     - supply current, demanding
   * - fast_hot_low_supply
     - 1.116 V
     - 0.991 V
     - 0.964 V
     - 0.745 V
     - 4.347 mA
   * - slow_cold_high_supply
     - 1.384 V
     - 1.200 V
     - 1.087 V
     - 0.960 V
     - 3.568 mA
   * - slow_hot
     - 1.163 V
     - 1.036 V
     - 1.016 V
     - 0.673 V
     - 3.458 mA
   * - fast_cold
     - 1.366 V
     - 1.167 V
     - 1.057 V
     - 0.991 V
     - 4.339 mA
   * - passives_fast
     - 1.269 V
     - 1.101 V
     - 1.053 V
     - 0.808 V
     - 4.225 mA
   * - passives_slow
     - 1.244 V
     - 1.049 V
     - 1.007 V
     - 0.879 V
     - 3.632 mA

No run misses. The largest value, 1.384 V, is in the relaxed mode at 3.6 V and -40 C, and the relaxed supply current is at most 2.135 mA (fast_cold). VBQ now rises with the supply, so the largest VCE at 3.6 V and -40 C falls from 1.446 V (commit 269a5ea) to 1.384 V. The least Q1 and Q4 VCE, 0.673 V at slow_hot in the demanding mode, is where the quad's base current is largest (wcs HBTs, 85 C), and it stays 0.45 V above the input floor.

``python -m placemix.measure.crossings --bench benches/startup.sp --post placemix.measure.startup --jobs 3`` at commit d912217 (70 s) runs the start-up bench at every crossing through its measure module and holds settle_ns to the startup row. Every run settles, from 306.1 ns (fast_cold, demanding) to 740.3 ns (slow_hot, relaxed), and 444.9 ns to 494.9 ns at slow_cold and 3.6 V.

Two-tone at the crossings
-------------------------

The mixer core manual left S11 at the fast and cold crossing to the twotone bench, so that bench was run at every crossing too, with the bench's own step and window. At commit 4f6e2d4, for each crossing and mode, ``python -m placemix.measure.windows twotone --corner CROSSING --mode MODE --steps 20p --stop 240n --starts 40n``:

.. list-table::
   :header-rows: 1

   * - crossing
     - gain_db, relaxed, moderate, demanding
     - iip3_dbm
     - idd_ma
     - s11_db
   * - fast_hot_low_supply
     - 0.54, 2.80, 3.97
     - 3.42, 6.76, 10.12
     - 2.183, 3.335, 4.604
     - -28.6, -16.3, -13.3
   * - slow_cold_high_supply
     - 1.04, 2.82, 3.70
     - 0.19, 4.53, 8.25
     - 1.782, 2.718, 3.751
     - -28.0, -17.4, -14.7
   * - slow_hot
     - -1.17, 1.26, 2.53
     - 0.53, 4.02, 7.18
     - 1.728, 2.625, 3.614
     - -21.5, -24.5, -18.0
   * - fast_cold
     - 2.41, 4.10, 4.94
     - 2.46, 6.79, 10.63
     - 2.194, 3.356, 4.635
     - -18.0, -13.2, -11.5
   * - passives_fast
     - 1.02, 3.08, 4.12
     - 1.50, 5.42, 8.70
     - 2.136, 3.255, 4.484
     - -24.1, -15.3, -12.8
   * - passives_slow
     - 0.26, 2.33, 3.39
     - 1.85, 5.45, 8.82
     - 1.805, 2.756, 3.807
     - -31.8, -19.5, -15.7

No binding row is missed at a crossing. The closest are S11 at the fast and cold crossing in the demanding mode (-11.5 dB, 1.5 dB inside the specification's -10 dB, against -10.9 dB by hand) and the relaxed gain at the slow and hot crossing (-1.17 dB against -3 dB). The ripple bench has not been run at the crossings.
