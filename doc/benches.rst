Benches
=======

The two-tone and ripple benches measure the binding rows of the micromixer on the whole block, with the LO buffer and the bias DAC in place, so no ideal bias or ideal LO enters a figure. Each is a plain ngspice deck in benches/ that instantiates the cell micromixer by name. ``signoff`` supplies the models, temperature, supply and cells at each corner, runs the deck and then its post-processing script, and holds the printed figures against the specification's rows. The linear_ac bench is a second, linear model of the same block, and a test holds its gain against the two-tone gain.

Every bench drives the block as the board does. The RF source is 50 ohm and reaches RFIN through a 10 pF coupling capacitor, the LO source is 100 ohm differential and reaches LOP and LON through two 10 pF capacitors, and a 200 ohm resistor loads IFP to IFN. The mode is set by the parameter ``mode`` through EN1 and EN2 at 0 V or VCC.

Two-tone bench
--------------

benches/twotone.sp applies two RF tones at 2165 MHz and 2175 MHz, each -25 dBm available from 50 ohm, and the LO at 2100 MHz, -5 dBm available from 100 ohm differential. The IF tones fall at 65 MHz and 75 MHz and the third-order products at 55 MHz and 85 MHz, all on a 5 MHz grid. The transient runs at a 20 ps step to 240 ns and writes the 200 ns window after 40 ns, linearised to the 20 ps grid, into twotone.dat. ``python -m placemix.measure.twotone`` reads it and prints four figures.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - gain_db
     - 20 log10 of the differential IF amplitude over the RF amplitude at the RFIN pin, the lower of the two tones
   * - iip3_dbm
     - P_in + (P_fund - P_IM3)/2, with P_in the available power of the tone read from the source EMF, the lower of the lower and upper products
   * - idd_ma
     - mean current into VCC over the window
   * - s11_db
     - reflection against 50 ohm of the impedance at RFIN (RFIN voltage over the current through a 0 V source in series with the pin), the larger of the two tones

The FFT (placemix/measure/fft.py) is coherent. The window must hold a whole number of evenly spaced samples, and a file one sample short of it is refused. Every tone is read from its own bin, with the bin's complex amplitude as the tone's peak amplitude and phase, and a frequency off the grid is refused. A tone must also stand 20 dB above both neighbouring bins, or the figure is refused. A tone that is off its bin leaks into its neighbours, so this bound also limits the scalloping error of a tone off the grid to 0.12 dB. It refuses a third-order product that is lost in the settling floor as well.

Ripple bench
------------

benches/ripple.sp puts 10 mV peak at 20 MHz on VCC, with the LO applied and the RF source terminated. The transient runs at a 25 ps step to 125 ns and writes one period of 20 MHz after 75 ns into ripple.dat. ``python -m placemix.measure.ripple`` reads the 20 MHz bin of the supply and of the differential IF and prints psrr_db, the supply ripple over the IF ripple. The LO is an exact multiple of 20 MHz (105 periods in the window), so it is coherent too.

The LO reaches the differential IF at a few millivolts, and linear interpolation of those samples spreads a floor over every bin that is as large as the ripple that mismatch leaves. Both the IF and the supply are therefore sampled through the same probe, two buffered RC sections at 200 MHz built from bench elements. The probe attenuates the LO by about 41 dB and changes the ratio at 20 MHz by nothing, because both signals pass through equal sections. Where the IF bin does not stand 20 dB above the 40 MHz bin, the larger of the two is taken, so the figure is then a lower bound on the rejection. This happens only where the rejection is above 100 dB.

linear_ac bench
---------------

benches/linear_ac.sp is an .ac run at 2165 MHz of the whole block with the quad replaced by its linearised switching gain (placemix/netlist/templates/hbt_quad_linear.spice.j2). The quad emitters are held at their measured DC level, and current-controlled sources put a·i_p + b·i_n into IFP and b·i_p + a·i_n into IFN, with a = (1 + g)/2 and b = (1 - g)/2. The DC currents are then the real ones, and the differential output current is g (i_p - i_n). The switching gain g is half the fundamental Fourier coefficient of tanh(v_LO/2V_T), taken at the differential LO amplitude that an LO-only run of the real block (benches/lo_drive.sp) measures at the quad bases. ``python -m placemix.measure.linear_ac --mode 3`` runs both and prints the gain.

Comparisons
-----------

Each figure that the posts compute is held against a hand calculation or a second simulation. The figures of the two .ac comparisons are printed by ``.venv/bin/python -m pytest tests/test_linear_ac.py -k agrees -s`` at commit 0eb6e39.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - result
     - test
   * - gain_db, iip3_dbm, idd_ma, s11_db
     - hand figures of a synthetic waveform of known tones, IM3 products, a DC offset and LO feedthrough
     - equal within 1e-6 dB
     - tests/test_fft.py
   * - psrr_db
     - hand figure of a synthetic waveform, and a bound where the IF bin is in the floor
     - equal within 1e-6 dB
     - tests/test_fft.py
   * - s11_db, tt, demanding, 2165 MHz
     - .ac input impedance of the real block, LO off (tests/cases/input_match.sp)
     - -14.147 dB (33.62 - j0.89 ohm) against -14.058 dB (33.48 - j0.90 ohm), within the test's 1 dB
     - tests/test_linear_ac.py
   * - gain_db, tt, demanding
     - linear_ac, with A = 0.377 V and g = 0.6316
     - 3.773 dB against 3.712 dB, within the test's 1 dB
     - tests/test_linear_ac.py
   * - idd_ma, tt, demanding
     - .op of the block with the LO off (op bench)
     - 4.127 mA against 4.116 mA
     - none, read from the two runs

At the measured LO amplitude the quad switches hard (A/2V_T = 7.3), so g is only 0.07 dB below the ideal 2/π. The tanh model therefore separates the FFT from the LO swing only where the LO is weaker than it is here.

Window and time step
--------------------

``python -m placemix.measure.windows BENCH`` reruns a bench with another time step and a longer run, and reads the figures from windows that start at several times. The runs below are at tt, on the whole block schematic.

``python -m placemix.measure.windows twotone --corner tt --mode 3 --steps 5p 10p 20p 40p --stop 300n --starts 20n 30n 40n 60n 100n --jobs 4`` at commit 6b4dc08:

.. list-table::
   :header-rows: 1

   * - step
     - gain_db, from 40 ns
     - iip3_dbm, from 30, 40, 60, 100 ns
     - s11_db
     - run time to 300 ns
   * - 5 ps
     - 3.720
     - 8.869, 8.892, 8.899, 8.919
     - -14.154
     - 142 s
   * - 10 ps
     - 3.731
     - 8.844, 8.869, 8.876, 8.898
     - -14.152
     - 81 s
   * - 20 ps
     - 3.773
     - 8.832, 8.857, 8.865, 8.887
     - -14.145
     - 43 s
   * - 40 ps
     - 3.805
     - 8.859, 8.889, 8.895, 8.926
     - -14.112
     - 26 s

From 20 ns the lower product does not stand 20 dB above its neighbours at 20 ps and 40 ps, and the FFT refuses it. At 20 ps the gain reads 0.05 dB above the 5 ps run and IIP3 within 0.04 dB, and moving the window from 40 ns to 100 ns raises IIP3 by 0.03 dB. The bench's own run (to 240 ns, written from 40 ns) reads IIP3 0.10 dB higher than the same window of the 300 ns study run, because the solver takes other steps, so the IIP3 figure is repeatable to about 0.1 dB. The gain agrees within 0.001 dB.

``python -m placemix.measure.windows ripple --corner tt --mode 3 --seed 13 --steps 10p 20p 25p 40p --stop 300n --starts 50n 75n 100n 150n 250n --jobs 4`` at commit 868e0ae, the mismatch sample with the lowest rejection:

.. list-table::
   :header-rows: 1

   * - step
     - psrr_db from 50, 75, 100, 150, 250 ns
     - run time to 300 ns
   * - 10 ps
     - 66.73, 67.23, 67.12, 67.14, 67.14
     - 147 s
   * - 20 ps
     - 66.55, 67.08, 66.97, 66.98, 66.99
     - 89 s
   * - 25 ps
     - 66.40, 66.92, 66.81, 66.82, 66.83
     - 78 s
   * - 40 ps
     - 66.21, 66.80, 66.67, 66.69, 66.70
     - 55 s

At 25 ps the rejection reads 0.31 dB below the 10 ps run, and the window after 75 ns is within 0.1 dB of the window after 250 ns. The bench's own run gives 66.92 dB for this sample, equal to the study. The run times of both studies were taken with other runs on the machine, and the run time section gives the bench's own.

Results
-------

The two-tone runs below are at commit 3a27f3d on the whole block schematic (signoff help spec: --schematic). The bench has not changed since.

``signoff sim signoff/micromixer.toml twotone --schematic``:

.. list-table::
   :header-rows: 1

   * - corner, mode
     - gain_db
     - iip3_dbm
     - idd_ma
     - s11_db
   * - tt, relaxed
     - 0.660
     - 1.760
     - 1.959
     - -29.72
   * - tt, moderate
     - 2.724
     - 5.558
     - 2.990
     - -17.17
   * - tt, demanding
     - 3.773
     - 8.958
     - 4.127
     - -14.15
   * - slow_cold, relaxed
     - 0.976
     - 0.077
     - 1.751
     - -28.44
   * - slow_cold, moderate
     - 2.785
     - 4.476
     - 2.673
     - -17.52
   * - slow_cold, demanding
     - 3.671
     - 8.171
     - 3.690
     - -14.78
   * - fast_hot, relaxed
     - 0.675
     - 3.531
     - 2.237
     - -27.43
   * - fast_hot, moderate
     - 2.849
     - 6.829
     - 3.385
     - -16.14
   * - fast_hot, demanding
     - 4.014
     - 9.974
     - 4.669
     - -13.20

``signoff sim signoff/micromixer.toml ripple --schematic`` at commit 868e0ae:

.. list-table::
   :header-rows: 1

   * - corner, mode
     - psrr_db
   * - tt, 30 mismatch samples each, relaxed, moderate, demanding
     - 72.6 to 110.7, 69.9 to 101.4, 66.9 to 98.7
   * - tt, slow_cold, fast_hot, relaxed
     - 141.3, 126.1, 147.0
   * - tt, slow_cold, fast_hot, moderate
     - 136.2, 128.7, 140.4
   * - tt, slow_cold, fast_hot, demanding
     - 119.9, 117.6, 138.8

Without mismatch the two halves of the block are alike, so the differential IF carries almost no ripple and the figures at the corners are at or near the floor bound. The samples show what mismatch leaves, and the lowest is 31.9 dB above the specification's 35 dB. The specification draws its samples at tt only. The same 30 samples at fast_hot (``--corner fast_hot``) give at least 71.5 dB, 69.7 dB and 67.0 dB in the three modes, and at slow_cold (``--corner slow_cold``) at least 73.1 dB, 69.8 dB and 66.5 dB.

The bench first ran at a 40 ps step. There, 17 of the 30 samples at fast_hot in the demanding mode stopped at 1.6 ns to 7.1 ns with a timestep too small in Q5A, while every run at tt and every run without mismatch completed. At 20 ps and 25 ps the failing samples run. The bench therefore steps at 25 ps.

Every binding row holds at the three corners in every mode with margin, so no sizing round was needed at this stage. The demanding mode also reaches the cascade's stretch target at every corner: at least +3.67 dB of gain and +8.17 dBm of IIP3 (against +6.74 dBm), in 4.13 mA at tt (against the 4.39 mA ceiling of the current budget). The smallest margins are the demanding supply current at fast_hot (4.669 mA, 0.33 mA below the 5.0 mA row) and the relaxed IIP3 at slow_cold (+0.08 dBm, 0.95 dB above the -0.87 dBm stretch row). These figures are on the schematic. Extraction and DAC mismatch have not been run against them yet.

Sensitivity runs
----------------

The faults of a shrunk quad emitter and a mis-sized load resistor are written only where a realistic form fails its row. ``python -m placemix.measure.sensitivity`` reruns the row's bench on the block with one sizing change, at the three corners.

At commit 3a27f3d, ``python -m placemix.measure.sensitivity quad_nx --values 8 6 4 2 --jobs 4`` gives IIP3 in the demanding mode against the quad's Nx (two halves of Nx/2 each):

.. list-table::
   :header-rows: 1

   * - quad Nx
     - tt
     - slow_cold
     - fast_hot
   * - 8
     - 8.845
     - 7.672
     - 10.099
   * - 6
     - 8.978
     - 7.928
     - 10.185
   * - 4
     - 9.101
     - 8.127
     - 10.252
   * - 2, the design
     - 8.958
     - 8.171
     - 9.974

Smaller quad devices are more linear down to the design's Nx = 2, the smallest that splits into two halves. The literal form of the fault, a quad device that loses one of its emitters, was run by dropping the second half of one, two or all four quad devices from the schematic. Such a quad is unbalanced, and the LO that it leaves at the differential IF raises the FFT floor at the bench's 20 ps step until the third-order products no longer stand 20 dB clear. These runs therefore take a 5 ps step. At commit 4ad9f13, ``python -m placemix.measure.sensitivity quad_halves --values 1 2 4 --tran 5p 240n 40n --jobs 5`` gives IIP3 in the demanding mode:

.. list-table::
   :header-rows: 1

   * - quad devices one half short
     - tt
     - slow_cold
     - fast_hot
   * - none, the design at 5 ps (window study)
     - 8.892
     -
     -
   * - Q5
     - 8.422
     - 7.621
     - 9.383
   * - Q5, Q6
     - 8.402
     - 7.606
     - 9.483
   * - Q5 to Q8 (Nx = 1 each)
     - 7.794
     - 6.883
     - 8.972

No shrink of the quad takes IIP3 below the specification's +2 dBm. The worst, a quad of single-emitter devices at slow_cold, still reads +6.88 dBm, because the input stage and not the quad sets the block's IIP3. The fault quad_emitter_shrunk is therefore not written, and it stays on the pending list with these figures.

At commit 868e0ae, ``python -m placemix.measure.sensitivity load --values 1.1 1.3 2.0 --jobs 4`` mis-sizes RC1 alone, with its length refitted for 1.1, 1.3 and 2.0 times the resistance, and gives psrr_db without mismatch:

.. list-table::
   :header-rows: 1

   * - RC1
     - relaxed, tt, slow_cold, fast_hot
     - moderate
     - demanding
   * - 1.1 times (l = 3.56 um)
     - 62.0, 60.9, 60.9
     - 58.6, 57.6, 59.0
     - 55.2, 54.2, 55.8
   * - 1.3 times (l = 4.25 um)
     - 53.2, 52.1, 52.1
     - 49.8, 48.8, 50.2
     - 46.4, 45.4, 47.0
   * - 2.0 times (l = 6.69 um)
     - 44.7, 43.6, 43.5
     - 41.2, 40.3, 41.6
     - 37.8, 36.9, 38.5

The rejection falls by about 20 dB for each tenfold of the mis-size, as the common-mode ripple current of the quad times the load difference predicts, and it stays above 35 dB up to twice the value. The fault load_missized is therefore not written, and it stays on the pending list with these figures. At the bench's earlier 40 ps step, the run at twice the value at fast_hot in the demanding mode stopped with a timestep too small in Q5A (commit 4ad9f13), and the other figures were within 0.02 dB of these.

Run time
--------

Each run below is one ``signoff sim signoff/micromixer.toml BENCH --schematic --corner CORNER --at mode=MODE --samples 0`` alone on the machine, one ngspice thread, timed from the command's start to its end. The runs are at commit bf152dc, on the whole block schematic. The budget is the plan's, for one run on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in ``signoff run``
     - time of one run, schematic
     - budget of one run, extracted
     - serial total, schematic
   * - op
     - 9
     - 1.0 s to 1.1 s
     - 2 s
     - 0.2 min
   * - startup
     - 9
     - 7.0 s to 9.0 s
     - 10 s
     - 1.2 min
   * - twotone
     - 9
     - 32.1 s to 41.9 s
     - 60 s
     - 5.4 min
   * - ripple
     - 99 (90 samples at tt, 9 at the corners)
     - 14.3 s to 18.1 s (slow_cold slowest), 16.1 s for the nominal run and two samples at once
     - 15 s
     - 26 min
   * - lo_drive
     - none, no row reads it
     - 13.1 s
     -
     -

The schematic runs come to about 33 minutes serial, 16 minutes on 2 cores. On a clean clone at commit 4f6e2d4, ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` took 1046 s in all, and the spec check of ``signoff run`` 921 s of it. The ripple bench is already at or above its budget on the schematic, so it will exceed it on the extracted netlist. Either each ripple run or the number of runs must be cut before the extracted block enters CI, and the budget stays on the pending list until it is measured there. In pytest, tests/test_linear_ac.py runs one twotone run, one lo_drive run and two .ac runs of 0.4 s and 0.6 s in 42 s.
