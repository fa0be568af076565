VCE floors
==========

The quad base bias VBQ sets how the headroom below the loads is split between the input devices Q1 and Q4 and the switching quad Q5 to Q8. Q1 and Q4 are common-base HBTs whose collectors are the quad's emitters (RFP and RFN), and the quad's emitters sit one VBE below VBQ. A higher VBQ therefore gives Q1 and Q4 more VCE and takes the same amount from the quad. The floor study forces VBQ on the block schematic, runs the two-tone bench at each value and finds, on each side, the VCE at which gain or IIP3 starts to fall.

Study
-----

In the micromixer subcircuit the VBQ output of the bias DAC is moved to a node of its own (VBQ_DAC), and a bench source ``VFORCE VBQ VSS {vbq_set}`` holds VBQ at the value of the parameter vbq_set. The DAC stays in place and still supplies IBIAS, TAIL and VLB. A schematic without exactly one line ``XDAC VCC VSS EN1 EN2 IBIAS VBQ TAIL VLB bias_dac`` in the micromixer subcircuit is refused.

The deck is benches/twotone.sp (doc/benches.rst), extended in memory. An .op runs ahead of the transient and writes VBQ and the six VCEs of the table below into floors_op.dat. The RF and LO sources have no DC part, so these are the VCEs with the LO off. The transient writes the four quad VCEs into twotone.dat beside the bench's own columns. A run whose .op VBQ differs from vbq_set by more than 1 mV is refused.

.. list-table::
   :header-rows: 1

   * - device
     - VCE
   * - Q1
     - v(xdut.xcore.rfp) - v(xdut.xcore.e1)
   * - Q4
     - v(xdut.xcore.rfn) - v(xdut.xcore.c3)
   * - Q5
     - v(ifp) - v(xdut.xcore.rfp)
   * - Q6
     - v(ifn) - v(xdut.xcore.rfp)
   * - Q7
     - v(ifp) - v(xdut.xcore.rfn)
   * - Q8
     - v(ifn) - v(xdut.xcore.rfn)

Each point records the figures of ``python -m placemix.measure.twotone`` against these VCEs:

.. list-table::
   :header-rows: 1

   * - column
     - definition
   * - Q1/Q4 .op VCE
     - the lesser of Q1 and Q4 at the .op (input_min), and the greater (input_max)
   * - quad .op VCE
     - the least of the four quad devices at the .op (quad_min), and the greatest (quad_max)
   * - quad VCE at the LO peak
     - the least of the four quad VCEs over the FFT window of the figures, 200 ns from 40 ns (quad_peak)
   * - LO lift
     - quad_min less quad_peak
   * - gain_db, iip3_dbm, s11_db, idd_ma
     - the two-tone figures of the same window

Floor rule
----------

The reference of gain_db and of iip3_dbm is its largest value over the points at which every .op VCE of Q1, Q4 and the quad is at most 1.5 V. From the reference point the sweep is followed toward low VBQ for the input floor and toward high VBQ for the quad floor. A figure has fallen at the first point where it is 0.5 dB or more below its reference. The crossing is interpolated linearly in the figure between that point and the one before it, and the same fraction gives the VBQ and the VCE of the crossing. The input floor is the Q1/Q4 .op VCE at the crossing, and the quad floor is the quad VCE at the LO peak. Of gain and IIP3, the figure that falls first along the walk sets the floor. Points past the 1.5 V bound take part in the walk but not in the reference.

A side on which neither figure falls inside the sweep is undecided, and no floor is given for it. A point whose run or FFT fails has no figures. It is left out of the reference, and a walk that reaches it before a crossing leaves that side undecided.

Command
-------

``python -m placemix.measure.floors --corner CORNER --mode MODE --vbq-range START STOP STEP --jobs 6`` runs one two-tone deck per VBQ and prints one row per point, then each floor with the figure that set it and, for both figures, the reference and the crossing.

.. list-table::
   :header-rows: 1

   * - option
     - use
   * - ``--corner``, ``--mode``
     - a corner of the specification or a crossing of benches/crossings.toml, and the mode (1 relaxed, 3 demanding)
   * - ``--vbq``, ``--vbq-range START STOP STEP``
     - the VBQ points in V; both may be given, and the points are joined
   * - ``--schematic``
     - the block schematic, build/netlist/micromixer.spice by default
   * - ``--work``
     - the folder of the runs, one folder per VBQ, build/floors by default
   * - ``--jobs``
     - ngspice runs at once, each on one thread
   * - ``--retries``
     - new starts of a run that ngspice fails, 2 by default
   * - ``--timeout``
     - limit of one run, 900 s by default

The command exits with 0 when both floors are decided, 1 when a floor is undecided and 2 when its input is refused. While this study ran, ngspice runs were ended from outside by other work on the machine, so a run that ngspice fails is started again. A failure of the deck itself, such as a timestep too small, fails again on every start, and an FFT refusal is not retried. The reason of a failure is kept in floors_error.txt in the run's folder.

Results
-------

The runs below are on the block schematic at commit e380afd, at the 20 ps step and window of the two-tone bench. The .op VCEs of Q1 and Q4 agree within 1 mV, and so do those of the four quad devices, so each table gives the least value only. Each command ran six runs at once, with other simulations on the machine.

slow_cold, demanding mode
~~~~~~~~~~~~~~~~~~~~~~~~~

``PDK=ihp-sg13g2 .venv/bin/python -m placemix.measure.floors --corner slow_cold --mode 3 --vbq-range 1.70 3.00 0.05 --vbq 2.075 2.125 2.175 2.775 2.825 2.875 --schematic build/floors/floors_schematic_e380afd.spice --work build/floors --jobs 6`` took 824 s for 33 runs, 102 s to 171 s each. The points at 25 mV steps were added around both crossings of the same command without ``--vbq``, whose points gave the same figures.

.. list-table::
   :header-rows: 1

   * - VBQ, V
     - Q1/Q4 .op VCE, V
     - quad .op VCE, V
     - quad VCE at the LO peak, V
     - LO lift, V
     - gain_db
     - iip3_dbm
     - s11_db
     - idd_ma
   * - 1.700
     - 0.010
     - 2.032
     - 1.536
     - 0.496
     - 0.910
     - 3.483
     - -22.95
     - 2.470
   * - 1.750
     - 0.012
     - 1.896
     - 1.384
     - 0.512
     - 1.965
     - 7.912
     - -19.74
     - 2.951
   * - 1.800
     - 0.015
     - 1.738
     - 1.244
     - 0.495
     - 2.839
     - 6.584
     - -17.05
     - 3.384
   * - 1.850
     - 0.021
     - 1.569
     - 1.135
     - 0.434
     - 3.481
     - 6.246
     - -15.30
     - 3.621
   * - 1.900
     - 0.034
     - 1.410
     - 1.069
     - 0.341
     - 3.655
     - 7.477
     - -14.84
     - 3.676
   * - 1.950
     - 0.065
     - 1.305
     - 1.017
     - 0.287
     - 3.676
     - 7.933
     - -14.79
     - 3.684
   * - 2.000
     - 0.112
     - 1.244
     - 0.967
     - 0.277
     - 3.679
     - 7.952
     - -14.78
     - 3.686
   * - 2.050
     - 0.161
     - 1.193
     - 0.918
     - 0.275
     - 3.680
     - 7.997
     - -14.78
     - 3.687
   * - 2.075
     - 0.186
     - 1.168
     - 0.893
     - 0.275
     - 3.681
     - 8.027
     - -14.77
     - 3.687
   * - 2.100
     - 0.211
     - 1.143
     - 0.868
     - 0.275
     - 3.681
     - 8.029
     - -14.77
     - 3.687
   * - 2.125
     - 0.236
     - 1.118
     - 0.843
     - 0.275
     - 3.682
     - 8.047
     - -14.77
     - 3.688
   * - 2.150
     - 0.261
     - 1.093
     - 0.818
     - 0.275
     - 3.682
     - 8.054
     - -14.77
     - 3.688
   * - 2.175
     - 0.286
     - 1.068
     - 0.793
     - 0.274
     - 3.682
     - 8.066
     - -14.77
     - 3.689
   * - 2.200
     - 0.310
     - 1.043
     - 0.769
     - 0.274
     - 3.683
     - 8.090
     - -14.77
     - 3.689
   * - 2.250
     - 0.360
     - 0.993
     - 0.719
     - 0.274
     - 3.683
     - 8.087
     - -14.77
     - 3.690
   * - 2.300
     - 0.410
     - 0.943
     - 0.669
     - 0.273
     - 3.684
     - 8.105
     - -14.76
     - 3.691
   * - 2.350
     - 0.460
     - 0.893
     - 0.620
     - 0.273
     - 3.685
     - 8.110
     - -14.76
     - 3.691
   * - 2.400
     - 0.510
     - 0.843
     - 0.570
     - 0.273
     - 3.685
     - 8.137
     - -14.76
     - 3.692
   * - 2.450
     - 0.559
     - 0.793
     - 0.521
     - 0.272
     - 3.686
     - 8.148
     - -14.76
     - 3.693
   * - 2.500
     - 0.609
     - 0.743
     - 0.471
     - 0.271
     - 3.687
     - 8.150
     - -14.76
     - 3.694
   * - 2.550
     - 0.659
     - 0.693
     - 0.422
     - 0.271
     - 3.687
     - 8.173
     - -14.75
     - 3.695
   * - 2.600
     - 0.709
     - 0.643
     - 0.373
     - 0.270
     - 3.688
     - 8.208
     - -14.75
     - 3.695
   * - 2.650
     - 0.759
     - 0.593
     - 0.324
     - 0.269
     - 3.689
     - 8.271
     - -14.75
     - 3.696
   * - 2.700
     - 0.808
     - 0.543
     - 0.275
     - 0.268
     - 3.689
     - 8.297
     - -14.75
     - 3.697
   * - 2.750
     - 0.858
     - 0.493
     - 0.226
     - 0.266
     - 3.690
     - 8.530
     - -14.74
     - 3.698
   * - 2.775
     - 0.883
     - 0.467
     - 0.203
     - 0.264
     - 3.690
     - 8.445
     - -14.74
     - 3.698
   * - 2.800
     - 0.908
     - 0.442
     - 0.181
     - 0.261
     - 3.689
     - 8.335
     - -14.75
     - 3.699
   * - 2.825
     - 0.933
     - 0.417
     - 0.162
     - 0.256
     - 3.686
     - 8.104
     - -14.75
     - 3.699
   * - 2.850
     - 0.958
     - 0.392
     - 0.145
     - 0.247
     - 3.679
     - 7.847
     - -14.77
     - 3.700
   * - 2.875
     - 0.983
     - 0.367
     - 0.131
     - 0.237
     - 3.669
     - 7.660
     - -14.78
     - 3.700
   * - 2.900
     - 1.007
     - 0.342
     - 0.118
     - 0.224
     - 3.655
     - 7.478
     - -14.80
     - 3.700
   * - 2.950
     - 1.057
     - 0.292
     - 0.095
     - 0.198
     - refused
     - refused
     - refused
     - refused
   * - 3.000
     - 1.107
     - 0.242
     - 0.075
     - 0.167
     - 3.590
     - 3.130
     - -14.79
     - 3.698

At 2.95 V the FFT refused the upper third-order product, which stood less than 20 dB above its neighbours, so the point has no figures. The quad's .op VCE is above 1.5 V below VBQ 1.90 V (1.569 V at 1.85 V, 2.032 V at 1.70 V), so those points are left out of the reference. Q1 and Q4 reach at most 1.107 V.

Gain stays within 0.02 dB of 3.68 dB from 1.95 V to 2.85 V. IIP3 rises slowly with VBQ from 7.93 dBm at 1.95 V to 8.30 dBm at 2.70 V, peaks at 8.530 dBm at 2.75 V and falls quickly above it. Both references lie at 2.75 V (gain 3.690 dB, IIP3 8.530 dBm). Toward low VBQ, IIP3 reaches its threshold of 8.030 dBm between 2.125 V and 2.100 V, and gain falls only between 1.85 V and 1.80 V (VBQ 1.827 V, Q1/Q4 at 0.018 V). Toward high VBQ, IIP3 falls between 2.80 V and 2.85 V, while gain stays within 0.1 dB of its reference up to the failed point.

Note that the input floor is poorly conditioned. Near its crossing IIP3 rises by only 0.06 dB over 0.1 V of VBQ, and the 2.100 V point is 1 mdB below the threshold. The threshold follows from the single IIP3 peak at 2.75 V, which stands 0.23 dB above the 2.70 V point. The bench repeats IIP3 to about 0.1 dB when the solver takes other steps (doc/benches.rst), and a threshold 0.1 dB lower would move the crossing to VBQ 1.950 V, with Q1 and Q4 at 0.065 V.

fast_hot, relaxed mode
~~~~~~~~~~~~~~~~~~~~~~

``PDK=ihp-sg13g2 .venv/bin/python -m placemix.measure.floors --corner fast_hot --mode 1 --vbq-range 1.90 3.20 0.05 --schematic build/floors/floors_schematic_e380afd.spice --work build/floors --jobs 6`` took 605 s for 27 runs, 88 s to 149 s each.

.. list-table::
   :header-rows: 1

   * - VBQ, V
     - Q1/Q4 .op VCE, V
     - quad .op VCE, V
     - quad VCE at the LO peak, V
     - LO lift, V
     - gain_db
     - iip3_dbm
     - s11_db
     - idd_ma
   * - 1.900
     - 0.429
     - 2.146
     - 1.953
     - 0.194
     - 0.655
     - 2.555
     - -28.62
     - 2.216
   * - 1.950
     - 0.477
     - 2.100
     - 1.905
     - 0.194
     - 0.643
     - 2.632
     - -28.60
     - 2.215
   * - 2.000
     - 0.524
     - 2.053
     - 1.857
     - 0.195
     - 0.632
     - 2.714
     - -28.59
     - 2.213
   * - 2.050
     - 0.572
     - 2.005
     - 1.809
     - 0.196
     - 0.623
     - 2.790
     - -28.57
     - 2.212
   * - 2.100
     - 0.620
     - 1.958
     - 1.761
     - 0.196
     - 0.616
     - 2.869
     - -28.55
     - 2.210
   * - 2.150
     - 0.668
     - 1.910
     - 1.713
     - 0.197
     - 0.610
     - 2.949
     - -28.53
     - 2.210
   * - 2.200
     - 0.716
     - 1.861
     - 1.664
     - 0.198
     - 0.605
     - 3.021
     - -28.52
     - 2.209
   * - 2.250
     - 0.765
     - 1.813
     - 1.615
     - 0.198
     - 0.602
     - 3.090
     - -28.50
     - 2.208
   * - 2.300
     - 0.814
     - 1.764
     - 1.566
     - 0.199
     - 0.600
     - 3.156
     - -28.48
     - 2.208
   * - 2.350
     - 0.863
     - 1.715
     - 1.516
     - 0.199
     - 0.598
     - 3.217
     - -28.46
     - 2.208
   * - 2.400
     - 0.912
     - 1.666
     - 1.467
     - 0.199
     - 0.598
     - 3.270
     - -28.44
     - 2.208
   * - 2.450
     - 0.961
     - 1.617
     - 1.417
     - 0.200
     - 0.598
     - 3.320
     - -28.42
     - 2.208
   * - 2.500
     - 1.010
     - 1.568
     - 1.368
     - 0.200
     - 0.600
     - 3.360
     - -28.39
     - 2.208
   * - 2.550
     - 1.060
     - 1.518
     - 1.318
     - 0.200
     - 0.603
     - 3.396
     - -28.35
     - 2.209
   * - 2.600
     - 1.109
     - 1.468
     - 1.268
     - 0.200
     - 0.608
     - 3.426
     - -28.30
     - 2.211
   * - 2.650
     - 1.159
     - 1.418
     - 1.218
     - 0.201
     - 0.615
     - 3.453
     - -28.22
     - 2.213
   * - 2.700
     - 1.209
     - 1.368
     - 1.168
     - 0.201
     - 0.626
     - 3.478
     - -28.11
     - 2.216
   * - 2.750
     - 1.258
     - 1.318
     - 1.117
     - 0.201
     - 0.641
     - 3.502
     - -27.97
     - 2.220
   * - 2.800
     - 1.308
     - 1.267
     - 1.066
     - 0.201
     - 0.661
     - 3.527
     - -27.77
     - 2.226
   * - 2.850
     - 1.357
     - 1.217
     - 1.015
     - 0.201
     - 0.689
     - 3.562
     - -27.51
     - 2.234
   * - 2.900
     - 1.406
     - 1.165
     - 0.964
     - 0.202
     - 0.725
     - 3.603
     - -27.17
     - 2.244
   * - 2.950
     - 1.455
     - 1.114
     - 0.911
     - 0.202
     - 0.771
     - 3.658
     - -26.75
     - 2.258
   * - 3.000
     - 1.504
     - 1.061
     - 0.859
     - 0.203
     - 0.828
     - 3.728
     - -26.24
     - 2.276
   * - 3.050
     - 1.552
     - 1.008
     - 0.805
     - 0.203
     - 0.899
     - 3.818
     - -25.63
     - 2.298
   * - 3.100
     - 1.600
     - 0.955
     - 0.751
     - 0.204
     - 0.986
     - 3.926
     - -24.94
     - 2.325
   * - 3.150
     - 1.647
     - 0.900
     - 0.695
     - 0.205
     - 1.089
     - 4.055
     - -24.16
     - 2.359
   * - 3.200
     - 1.694
     - 0.844
     - 0.638
     - 0.206
     - 1.209
     - 4.210
     - -23.32
     - 2.401

The quad's .op VCE is above 1.5 V up to VBQ 2.55 V (1.518 V there), and that of Q1 and Q4 from 3.00 V (1.504 V), so the reference is taken from 2.60 V to 2.95 V. IIP3 rises with VBQ over the whole sweep. Gain falls by 0.06 dB to 0.598 dB near 2.40 V and rises above it. Both references lie at 2.95 V, the highest point within the bound (gain 0.771 dB, IIP3 3.658 dBm). Toward low VBQ, IIP3 reaches its threshold of 3.158 dBm between 2.35 V and 2.30 V, and gain never falls 0.5 dB. Because the reference sits at the edge of the bound, the input floor here follows from where the 1.5 V bound cuts the sweep rather than from a peak of the figures. Toward high VBQ neither figure falls, so the quad floor is undecided in this sweep.

The sweep was therefore continued to VBQ 3.60 V, the supply at fast_hot, with ``PDK=ihp-sg13g2 .venv/bin/python -m placemix.measure.floors --corner fast_hot --mode 1 --vbq-range 2.55 3.60 0.05 --schematic build/floors/floors_schematic_e380afd.spice --work build/floors/extension --jobs 6``, which took 484 s for 22 runs, 87 s to 147 s each. It holds every point of the reference, so the references are the same. Its 14 points from 2.55 V to 3.20 V repeat the first sweep in every printed digit. The points above 3.20 V are:

.. list-table::
   :header-rows: 1

   * - VBQ, V
     - Q1/Q4 .op VCE, V
     - quad .op VCE, V
     - quad VCE at the LO peak, V
     - LO lift, V
     - gain_db
     - iip3_dbm
     - s11_db
     - idd_ma
   * - 3.250
     - 1.740
     - 0.787
     - 0.580
     - 0.207
     - 1.349
     - 4.395
     - -22.42
     - 2.451
   * - 3.300
     - 1.786
     - 0.728
     - 0.520
     - 0.208
     - 1.508
     - 4.612
     - -21.48
     - 2.512
   * - 3.350
     - 1.831
     - 0.667
     - 0.458
     - 0.209
     - 1.688
     - 4.858
     - -20.52
     - 2.585
   * - 3.400
     - 1.874
     - 0.604
     - 0.394
     - 0.211
     - 1.887
     - 5.145
     - -19.56
     - 2.673
   * - 3.450
     - 1.917
     - 0.538
     - 0.326
     - 0.212
     - 2.104
     - 5.491
     - -18.61
     - 2.778
   * - 3.500
     - 1.958
     - 0.469
     - 0.255
     - 0.214
     - 2.336
     - 5.849
     - -17.69
     - 2.903
   * - 3.550
     - 1.998
     - 0.396
     - 0.181
     - 0.215
     - 2.577
     - 5.970
     - -16.81
     - 3.051
   * - 3.600
     - 2.036
     - 0.318
     - 0.113
     - 0.205
     - 2.788
     - 4.466
     - -16.02
     - 3.221

Above the bound both figures keep rising, to 2.788 dB of gain at 3.60 V and 5.970 dBm of IIP3 at 3.55 V. At 3.60 V IIP3 falls to 4.466 dBm, with the quad at 0.113 V at the LO peak, but it is still 0.81 dB above the reference. The quad floor at fast_hot in the relaxed mode is therefore undecided for every VBQ up to the supply, and the study exits with 1 for this condition.

Floors
~~~~~~

.. list-table::
   :header-rows: 1

   * - corner, mode
     - input floor, Q1/Q4 .op VCE
     - set by
     - quad floor, quad VCE at the LO peak
     - set by
   * - slow_cold, demanding
     - 0.212 V at VBQ 2.101 V
     - iip3_dbm
     - 0.157 V at VBQ 2.832 V
     - iip3_dbm
   * - fast_hot, relaxed
     - 0.815 V at VBQ 2.302 V
     - iip3_dbm
     - undecided up to VBQ 3.60 V
     - neither figure falls

The DAC sets VBQ to 2.398 V at slow_cold in the demanding mode and to 2.875 V at fast_hot in the relaxed mode (doc/bias_dac.rst). Around these values the LO lift is 0.273 V (2.35 V and 2.40 V) and 0.272 V (2.45 V) at slow_cold, and 0.201 V (2.85 V) and 0.202 V (2.90 V) at fast_hot. At the DAC's VBQ, Q1 and Q4 are about 0.30 V above the slow_cold input floor and the quad's VCE at the LO peak is about 0.41 V above the slow_cold quad floor. At fast_hot, Q1 and Q4 are about 0.57 V above the input floor.

The sizing record takes the floors of slow_cold in the demanding mode, where the binding gain and IIP3 rows of the specification lie, each rounded up to the next 10 mV: an input floor of 0.22 V and a quad floor of 0.16 V. The input floor rests on one IIP3 peak (8.530 dBm at 2.75 V, 0.23 dB above its neighbour), and a reference 0.1 dB lower would put it at 0.065 V, so the rounded figure is the cautious one. At fast_hot in the relaxed mode the IIP3 reference sits at the top of the window that the 1.5 V bound leaves, and the input floor there (0.815 V) follows that bound rather than a fall of the device. The relaxed mode has no binding IIP3 row. Its input devices stay above 1.15 V at fast_hot over the mismatch samples (bias DAC manual), above this floor too.

LO lift
-------

``python -m placemix.measure.floors --lift`` runs the same extended deck on the block as it is, without forcing VBQ, at the corners of ``--corners`` (tt, slow_cold and fast_hot by default) in the modes of ``--modes``. It prints, for each run, the quad's least .op VCE and least VCE at the LO peak, the LO lift between them, the greatest .op VCE of Q1 and Q4 and their greatest VCE over the window (input_peak, where the LO lifts their collectors), and the two-tone figures. The lift table of the sizing record ([bench.lo_lift_v] of the targets) comes from this command, and the quad floor row of signoff/micromixer.toml subtracts it from each sample's .op VCE (placemix.measure.quad_peak). A run that fails makes the command exit with 1.

The runs below are on the block schematic of commit d912217 (build/netlist/micromixer.spice, sha1 07c8b27dbab7a9a622532d199d665ee178778814), with the bias that follows the input stage: ``PDK=ihp-sg13g2 .venv/bin/python -m placemix.measure.floors --lift --schematic SCHEMATIC --work WORK --jobs 6``, 296 s for the nine runs with other simulations on the machine. The lift table of the targets holds these lifts.

.. list-table::
   :header-rows: 1

   * - corner, mode
     - quad .op VCE, V
     - quad VCE at the LO peak, V
     - LO lift, V
     - Q1/Q4 .op VCE, greatest, V
     - Q1/Q4 VCE over the window, greatest, V
     - gain_db
     - iip3_dbm
     - idd_ma
   * - tt, relaxed
     - 1.253
     - 1.049
     - 0.204
     - 0.971
     - 1.059
     - 0.699
     - 1.708
     - 1.938
   * - tt, moderate
     - 1.069
     - 0.833
     - 0.236
     - 0.904
     - 1.016
     - 2.807
     - 5.432
     - 2.977
   * - tt, demanding
     - 0.903
     - 0.631
     - 0.272
     - 0.850
     - 0.986
     - 3.723
     - 8.321
     - 3.924
   * - slow_cold, relaxed
     - 1.167
     - 0.957
     - 0.210
     - 0.692
     - 0.782
     - 1.048
     - 0.035
     - 1.743
   * - slow_cold, moderate
     - 0.983
     - 0.746
     - 0.237
     - 0.633
     - 0.745
     - 2.886
     - 4.439
     - 2.674
   * - slow_cold, demanding
     - 0.820
     - 0.548
     - 0.272
     - 0.584
     - 0.720
     - 3.658
     - 7.523
     - 3.524
   * - fast_hot, relaxed
     - 1.325
     - 1.128
     - 0.197
     - 1.254
     - 1.339
     - 0.643
     - 3.399
     - 2.188
   * - fast_hot, moderate
     - 1.136
     - 0.906
     - 0.231
     - 1.181
     - 1.292
     - 2.925
     - 6.665
     - 3.361
   * - fast_hot, demanding
     - 0.965
     - 0.697
     - 0.268
     - 1.125
     - 1.261
     - 3.942
     - 9.390
     - 4.427

The LO lifts Q1 and Q4 by 85 mV to 136 mV over the window as well. Their greatest VCE, 1.339 V at fast_hot in the relaxed mode, stays 0.16 V below the 1.5 V of vce_max. The quad's least VCE at the LO peak, 0.548 V at slow_cold in the demanding mode, is 0.39 V above the quad floor.
