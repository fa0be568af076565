Receiver cascade
================

The micromixer is the downconverter of a multimode receiver in which an LNA drives the mixer and the mixer drives the baseband circuits. The receiver must meet a noise figure and an IIP3 at the LNA input in each of its three modes. With the LNA and the baseband fixed, the cascade turns those requirements into the largest noise figure and the smallest IIP3 that the downconverter may have at 0 dB of conversion gain. These two figures per mode are the budget that the mixer sizing starts from.

The downconverter figures follow from the textbook cascade formulas, with noise factors F and gains G as power ratios and IIP3 in mW, for the LNA (1), the downconverter (2) and the baseband (3).

.. math::

   F = F_1 + \frac{F_2 - 1}{G_1} + \frac{F_3 - 1}{G_1 G_2}

   \frac{1}{IIP3} = \frac{1}{IIP3_1} + \frac{G_1}{IIP3_2} + \frac{G_1 G_2}{IIP3_3}

Both are solved for the downconverter. A requirement that leaves no room for it, because the LNA and the baseband alone already use up the receiver figure, is refused as an input error.

Inputs
------

The inputs are kept with their sources in placemix/sizing/cascade.toml.

.. list-table::
   :header-rows: 1

   * - input
     - demanding
     - moderate
     - relaxed
     - source
   * - receiver NF (dB)
     - 6
     - 10
     - 18
     - Adaptive Multi-Standard Circuits and Systems for Wireless Communications, Section IV-B.1, Table 2
   * - receiver IIP3 (dBm)
     - -9
     - -12
     - -16
     - same, Table 2
   * - LNA NF, IIP3 and gain
     - 2 dB, 1 dBm, 13 dB
     - same
     - same
     - same paper, Section IV-B.2
   * - baseband NF and IIP3
     - 14 dB, 9 dBm
     - same
     - same
     - same paper, Section IV-B.2
   * - downconverter gain
     - 0 dB
     - same
     - same
     - same paper, Section IV-B.2, and the adaptive multimode image-reject downconverter paper, Section IV-B
   * - Table 4 NF (dB)
     - 12.7
     - 19.75
     - 28.8
     - Adaptive Multi-Standard Circuits and Systems for Wireless Communications, Section IV-B.2, Table 4
   * - Table 4 IIP3 (dBm)
     - 6.74
     - 3.35
     - -0.87
     - same, Table 4
   * - comparison tolerance
     - 0.1 dB
     - 0.1 dB
     - 0.1 dB
     - chosen for this study, as Table 4 is given to 0.01 dB or 0.1 dB

The image-reject downconverter paper quotes the same downconverter figures, states that they were found with the cascaded NF and IIP3 formulas, and states that the demanding mode is met with 0 dB of downconverter gain. A result that differs from Table 4 by more than the tolerance is a miss.

Results
-------

.. list-table::
   :header-rows: 1

   * - mode
     - NF (dB)
     - Table 4
     - difference
     - miss
     - IIP3 (dBm)
     - Table 4
     - difference
     - miss
   * - demanding
     - 13.93
     - 12.70
     - +1.23
     - yes
     - 6.34
     - 6.74
     - -0.40
     - yes
   * - moderate
     - 21.61
     - 19.75
     - +1.86
     - yes
     - 2.02
     - 3.35
     - -1.33
     - yes
   * - relaxed
     - 30.81
     - 28.80
     - +2.01
     - yes
     - -2.62
     - -0.87
     - -1.75
     - yes

All six figures miss Table 4, by 0.40 dB to 2.01 dB, and the largest difference is the relaxed-mode NF. The misses all lie on the same side. Table 4 asks for a lower NF and a higher IIP3 than the cascade needs, and the gap grows as the mode relaxes. Over the three modes the cascade asks the mixer to adapt its NF by 16.88 dB and its IIP3 by 8.96 dB, where Table 4 spans 16.10 dB and 7.61 dB.

A downconverter that meets Table 4 therefore meets the receiver requirement with margin, while one that meets the cascade result meets it with none. The specification's stretch IIP3 rows hold the mixer to the Table 4 figures, and its stretch noise row to the demanding-mode 12.7 dB.

Other readings
--------------

Several other readings of the papers' assumptions were computed, each alone and with every other input kept. None of them is used for the result above.

.. list-table::
   :header-rows: 1

   * - reading
     - NF (dB), demanding, moderate, relaxed
     - IIP3 (dBm), demanding, moderate, relaxed
     - misses
   * - textbook cascade, as above
     - 13.93, 21.61, 30.81
     - 6.34, 2.02, -2.62
     - 6 of 6
   * - IM3 of the stages added in power, so 1/IIP3 squared is summed
     - 13.93, 21.61, 30.81
     - 4.25, 1.06, -2.99
     - 6 of 6
   * - baseband left out of both sums
     - 16.89, 22.28, 30.89
     - 4.46, 1.22, -2.91
     - 6 of 6
   * - 0 dB taken per mixer of the image-reject pair, whose outputs sum in phase to 3.01 dB of downconverter gain
     - 15.65, 21.95, 30.85
     - 9.73, 2.99, -2.31
     - 6 of 6

The textbook IIP3 sum already adds the IM3 products of the stages in phase, which is the worst case. Adding them in power asks less of the downconverter and moves the IIP3 further from Table 4. Leaving out the baseband does the same for both figures. The mixer pair brings the moderate IIP3 within 0.36 dB of Table 4 but overshoots the demanding IIP3 by 2.99 dB and moves every NF further away.

The gains below reproduce each Table 4 figure on their own, with every other input kept.

.. list-table::
   :header-rows: 1

   * - gain (dB)
     - fitted to
     - demanding
     - moderate
     - relaxed
   * - LNA
     - NF
     - 12.41
     - 11.45
     - 11.04
   * - LNA
     - IIP3
     - 13.26
     - 14.08
     - 14.62
   * - downconverter
     - NF
     - -0.97
     - -4.90
     - -12.89
   * - downconverter
     - IIP3
     - 0.66
     - 3.66
     - 7.65

No single LNA gain explains Table 4. The NF figures call for less gain than 13 dB and the IIP3 figures for more, and the six fitted values spread over 3.58 dB. The downconverter gain would have to change by 11.92 dB between the modes to fit the NF figures and by 7.00 dB to fit the IIP3 figures, in opposite directions.

With the Table 4 downconverter placed in the forward cascade, the receiver has the margins below against its requirement.

.. list-table::
   :header-rows: 1

   * - mode
     - receiver NF (dB)
     - requirement
     - margin
     - receiver IIP3 (dBm)
     - requirement
     - margin
   * - demanding
     - 5.65
     - 6.00
     - 0.35
     - -8.77
     - -9.00
     - 0.23
   * - moderate
     - 8.74
     - 10.00
     - 1.26
     - -10.98
     - -12.00
     - 1.02
   * - relaxed
     - 16.10
     - 18.00
     - 1.90
     - -14.42
     - -16.00
     - 1.58

No reading tried reproduces Table 4. Table 4 is stricter than the cascade in every mode and neither paper gives the reason, so the study keeps the textbook result and reports the misses.

Running the study
-----------------

The figures in this manual come from ``python -m placemix.sizing.cascade`` and ``python -m placemix.sizing.cascade --readings`` on the working tree at commit e03505f. The first prints the comparison with Table 4 and a line for each miss. The second adds the other readings. Both exit with 0 when they ran, misses included, and with 2 and a message on a missing, unparsable or incomplete input, a value that is not a finite number, or a requirement that leaves the downconverter no budget. ``--input FILE`` takes another input file. The tests in tests/test_cascade.py work the demanding mode by hand, run each solved downconverter back through the forward cascade, and try each tolerance 0.001 dB inside and outside.

The mixer core that the cascade feeds is sized in the mixer core manual.
