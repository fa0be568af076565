Design review
=============

The plan of the micromixer was reviewed before design work began, by reviewers who had only the requirements and the plan, and the plan was corrected. The bias that holds under mismatch (DR11 to DR14) changed the architecture, so its circuit was written as the note in Bias under mismatch and reviewed once more by a reviewer who had only the specification and that note; its findings are R1 to R7. Each finding is kept here with its failing case, its severity, the fix and the test or run that covers it. A finding that nothing covers yet has an ``unbuilt:review`` row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With the whole differential load in the gain equation, the demanding mode was put at +0.9 dB of transducer gain, where the load seen by each side (R_C in parallel with R_L/2) gives -5.1 dB.
     - blocks gain rows
     - G = (2/π) η (R_C || R_L/2) / R_in; the gain rows are voltage conversion gain from the RFIN pin, with an S11 row so that a low input resistance cannot buy gain.
     - The sizing record computes the gain with the corrected equation (+2.84 dB demanding, -0.16 dB relaxed at tt), and tests/test_mixer.py checks it against a hand case. The twotone bench on the whole block schematic (``signoff sim signoff/micromixer.toml twotone --schematic`` at commit 3a27f3d) measures at least +3.67 dB demanding and +0.66 dB relaxed at the three corners, with S11 at most -13.2 dB. tests/test_linear_ac.py holds the FFT gain against the linear_ac gain (3.773 dB and 3.712 dB at tt, demanding), and the FFT's S11 against an .ac run, each within 1 dB (bench manual).
   * - DR2
     - Without a cascode, Q3 carries 1.60 V to 1.93 V at every corner and mode, above the 1.5 V row.
     - blocks vce_max
     - Q4 cascodes Q3 with its base on Q1's base.
     - The op bench on the whole block schematic, with the LO buffer and the bias DAC, at tt, slow_cold and fast_hot in modes 1 to 3 (``signoff sim signoff/micromixer.toml op --schematic`` at commit 269a5ea, bias DAC manual). Q3 is at most 0.924 V and no HBT exceeds 1.381 V. The same bench at the six crossings (``make crossings``, crossing manual) gives at most 1.446 V. The earlier runs on the core with bench-fed bias, at commit e03505f, gave Q3 at most 0.927 V.
   * - DR3
     - A fixed quad base bias gives the quad 1.59 V at the fast and cold crossing in the relaxed mode, and 0.52 V at the slow and hot crossing.
     - blocks vce_max at a crossing
     - V_Bq rises in the moderate and relaxed modes by about half of the load drop that each saves.
     - The sizing record picks VBQ per mode (2.80 V, 2.61 V, 2.46 V) over the corners and six crossings by hand, and the bias DAC generates it from a ground-referenced rppd string. The op bench on the whole block ran at the three corners and at all six crossings at commit 269a5ea, with at most 1.446 V (quad, moderate, 3.6 V and -40 C) and no miss (crossing manual).
   * - DR4
     - rppd at bcs runs the reference current 11.1 % high, so the old 4.3 mA target exceeds 5.0 mA at fast_hot.
     - blocks idd_demanding at fast_hot
     - A near-zero temperature coefficient reference across rppd, a 4.39 mA ceiling and a 4.2 mA typical target.
     - The reference is a current-mode bandgap whose current follows rppd alone (bias DAC manual). The sizing budget puts the ceiling at 4.36 mA with rppd's temperature coefficient included and the typical demanding total at 4.22 mA, and tests/test_mixer.py keeps it so. The op bench on the whole block at fast_hot gives 4.66 mA in the demanding mode with LO off (commit 269a5ea), and the twotone bench gives 4.669 mA with LO and RF applied (commit 3a27f3d, bench manual). The idd_demanding row runs in ``signoff run`` at the three corners.
   * - DR5
     - A reference without working start-up stays at 0.09 nA after a ramp from 0 V, while every bench that starts from .op passes.
     - a dead reference would pass
     - A startup bench ramps VCC from 0 V with uic, with a settling row and a fault that disconnects the start-up device.
     - The startup bench (``signoff sim signoff/micromixer.toml startup --schematic`` at commit 269a5ea) settles within 179.3 ns in every mode at the three corners, against the specification's 5000 ns, and the start-up row runs in ``signoff run``. With the start-up pull-down cut from PG in a scratch copy, all nine runs stay unstarted (bias DAC manual). The [[fault]] entry comes with the DAC layout, and signoff/pending lists it.
   * - DR6
     - One load resistor at up to twice its value still gives 77 dB to 97 dB of ripple rejection with ideal bias.
     - fault may be uncatchable
     - The fault aims at psrr_corners with a mis-size chosen from the measured ripple current; if none fails the row, it is a listed miss with its figure.
     - The ripple bench runs the psrr and psrr_corners rows in ``signoff run``. ``python -m placemix.measure.sensitivity load --values 1.1 1.3 2.0`` at commit 868e0ae mis-sizes RC1 alone and gives at worst 54.2 dB, 45.4 dB and 36.9 dB against 35 dB (bench manual). With the final bias, four times the value fails the row on the block schematic (29.2 dB to 30.0 dB, commit f06deed) and on the extracted top cell (22.6 dB to 29.8 dB), and the fault load_missized draws RC1 so (DR14).
   * - DR7
     - An ideal 2/π switching gain differs from the transistor quad by 0.6 dB to 5.7 dB, beyond the 1 dB tolerance.
     - CI would fail a good design
     - The linear model uses the fundamental of tanh(v_LO/2V_T) at the LO amplitude measured at the quad bases.
     - The linear_ac bench takes g from the LO amplitude of an LO-only run of the block (0.377 V at the quad bases at tt, demanding, so g = 0.6316), and tests/test_linear_ac.py holds its gain within 1 dB of the FFT gain (0.06 dB apart at commit 3a27f3d). At this amplitude the quad switches hard and g is 0.07 dB below 2/π, so the weak-LO case of the finding does not arise in this block.
   * - DR8
     - 90 ripple runs on one core take 137 minutes, and the plan came to at least 142 minutes on 2 cores.
     - breaks the CI limit
     - Run counts times a budget for each run on 2 cores, a coarser ripple step, and faults aimed at rows with few runs.
     - The ripple bench reads one 20 MHz period at a 25 ps step, and the twotone bench a 200 ns window at 20 ps (window and step studies in the bench manual). On the schematic at commit bf152dc one run takes 32.1 s to 41.9 s (twotone) and 14.3 s to 18.1 s (ripple), about 33 minutes serial for every run of ``signoff run`` (bench manual). The ripple run is already at the plan's 15 s budget on the schematic. On a clean clone at commit 4f6e2d4, ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` took 1046 s on 2 cores, of which the spec check of ``signoff run`` took 921 s. At commit 11a51e7 the same command took 1053 s, of which the spec check took 931 s, and at commit 6c84886, with the bias DAC and its start-up fault added, 1410 s, of which the spec check took 1169 s and the fault runs 96 s. At commit b8fd520, with the guard rows, 1497 s, of which the spec check took 1240 s (and 717 s on 8 cores). At commit f06deed, with every row on the extracted top cell, 5156 s, of which the spec check took 4472 s and the faults 464 s (1722 s on 8 cores at commit 814a4c8). With the mixer core and the LO buffer extracted in the block schematic (commit a4c54d2, ``python -m placemix.measure.extracted``, one run alone), a ripple run takes 24 s against its 15 s budget and a twotone run 56 s at tt and 78 s at slow_cold against 60 s. The extracted top cell's figures are in DR11.
   * - DR9
     - The quad's own IIP3 falls only from 17.6 dBm to 14.4 dBm when Nx goes from 4 to 1.
     - fault may be uncatchable
     - The IIP3 sensitivity to the quad's Nx is run before the fault is written; the quad generator takes Nx as a parameter.
     - ``python -m placemix.measure.sensitivity quad_nx --values 8 6 4 2`` at commit 3a27f3d and ``quad_halves`` at commit 4ad9f13 (bench manual). IIP3 rises as Nx falls to the design's 2, and a quad of single-emitter devices still gives +6.88 dBm at slow_cold. No shrink fails the +2 dBm row, so the fault stays on the pending list as unbuilt with these figures.
   * - DR10
     - Over 30 fixed-seed mismatch samples at slow_cold in the relaxed mode, the reference of the bias DAC rests at 1.06 uA per unit and the block at 0.265 mA (sample 17 at commit 6425c2e), because the start-up lets PG go at PK's current, about 1.05 uA, inside the band in which the loop drifts down (top at 1.60 uA to 1.81 uA at slow_cold).
     - blocks the block from starting
     - The start-up lets go at twice the current: PK at w = 0.5 um and l = 20 um, and NK at w = 1 um and l = 2 um so that the later kick stays gentle. The release point depends on the supply, so slow_cold at 3.6 V is left open (unbuilt:startup:supply).
     - 30-sample op and startup runs at slow_cold relaxed and at tt and fast_hot in the relaxed and demanding modes, ``signoff sim signoff/micromixer.toml op`` and ``startup --schematic --samples 30``, and forced-VSG sweeps of 30 samples at each corner, in a scratch copy whose bias DAC schematic is that of commit 6cb74da but for the name of one instance (XNS1 for XNS): every sample starts and settles (bias DAC manual, Start-up under mismatch). ``make mismatch`` at commit 6cb74da finds every sample of the three corners and modes at the intended operating point, and the startup row of ``signoff run`` holds the nominal corners (563.1 ns at most on the schematic).
   * - DR11
     - At the measured times with KLU (55 s a ripple run and 126 s a two-tone run on the block with its three extracted sub-cells), the benches alone take 127 core-minutes, 64 minutes on 2 cores.
     - breaks the CI limit
     - The run budget is measured on the extracted top cell, and a ripple run must come to about 20 s.
     - KLU runs in every simulation (bench manual, Solver). On the extracted top cell at commit 2add5fc a ripple run takes 56 s to 58 s and a two-tone run 162 s, one thread each, and the benches take 128 core-minutes, 64 minutes on 2 cores (bench manual, On the extracted top cell). The ripple run was not cut to 20 s, so the 2-core limit is not met: ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone at commit f06deed took 5156 s, 86 minutes against the 50 of the budget (unbuilt:review:DR11, unbuilt:budget:run_time).
   * - DR12
     - Sampled guard rows at tt pass the bias of e380afd, which fails 14 of 30 samples at slow_cold and 3 of 30 at fast_hot.
     - the mismatch fix would go unguarded
     - The guard rows run 30 samples at slow_cold and fast_hot on the .op bench, the quad's VCE at the LO peak taken as its .op VCE less the measured LO lift.
     - vce_max_mismatch, vce_input_floor, vce_quad_floor, idd_demanding_mismatch and idd_relaxed_mismatch in ``signoff run``. ``signoff sim signoff/micromixer.toml op --schematic`` at commits d912217 and c48c8f6: at most 1.349 V, at least 0.571 V and 0.498 V, and 4.852 mA and 2.411 mA (bench manual). The start-up over samples and crossings ran outside CI (bias DAC manual, Start-up).
   * - DR13
     - Averaging the reference cannot reach the headroom bound, and the current bound needs its own remedy.
     - a chosen remedy may not close both
     - VBQ follows the input stage through a follower and a divider, for the headroom; QA of 8 and QB of 64 HBTs, NA and NB of 24 um by 12 um and a demanding core current of 1.45 mA per side, set from the measured sigma, for the current. The floors were measured by a sweep (floor manual).
     - ``make mismatch`` at commit c48c8f6 (bias DAC manual, Mismatch): Q1 and Q4 from 0.571 V to 1.268 V with a sigma of 4.6 mV to 8.1 mV, the demanding supply current's mean + 3 sigma at most 4.852 mA and the relaxed one's 2.411 mA; and the guard rows.
   * - DR14
     - The bias step rewrites the cells that the top cell freezes, and sets the load fault's margin.
     - rework, and a fault that may turn into a miss
     - The bias step comes first, and the top cell is drawn once on the final bias; the load fault's mis-size is chosen last, on the extracted top cell.
     - The bias was finished at commit d912217 and the top cell drawn on it at commit 2add5fc, without a change to the sub-cells. The fault load_missized was chosen last, on the extracted top cell: RC1 at about four times its value fails psrr_corners in all nine runs (22.6 dB to 29.8 dB, bench manual, Sensitivity runs), and ``signoff run`` runs it.
   * - R1
     - The note holds Q1 and Q4 to 1.5 V only at the .op (1.376 V at fast_hot, relaxed). The LO also lifts their collectors, the quad's emitters, at its peak, which the note leaves out.
     - may break vce_max at the LO peak
     - The sizing bounds Q1's VCE plus its LO lift by 1.5 V (q1_lo_max in the margin of the divider share), with the lift measured by ``python -m placemix.measure.floors --lift``. The share fell from 0.62 to 0.575.
     - ``python -m placemix.measure.floors --lift`` on the schematic of commit d912217: Q1 and Q4 reach at most 1.339 V over the two-tone window (fast_hot, relaxed), and 1.254 V at the .op (floor manual, LO lift).
   * - R2
     - VBQ = H + s (VCC - H) holds only while H stays at V(IBIAS), which needs the follower NF to carry current; with an 11 kohm sink and a 20 um by 2 um follower, NF's current and H's offset follow the corner.
     - may move VBQ off its design
     - The sink is 9.1 kohm and NF and ND 40 um by 2 um, so that NF carries at least about 20 uA at every corner and mode; the follower's offset enters the hand sigma of Q1's VCE.
     - ``make mismatch`` at commit c48c8f6: NF carries at least 20.4 uA (fast_hot, relaxed), and VBQ - V(IBIAS) has a sigma of 3.6 mV to 6.4 mV (bias DAC manual, Results). tests/test_spread.py holds the hand sigma of Q1's VCE, follower term included, against the samples.
   * - R3
     - The quad's base current flows in the divider's lower resistor and lowers VBQ, most where beta is low (wcs HBTs, hot).
     - may take Q1 toward the input floor
     - The sizing and the hand VBQ of tests/test_bias_dac.py take the quad's base current in the divider (quad_base_current_ua of the record).
     - ``make crossings`` at commit d912217: the least Q1 and Q4 VCE over the crossings is 0.673 V at slow_hot in the demanding mode, 0.45 V above the input floor (crossing manual).
   * - R4
     - The start-up lets go when twice the replica current exceeds one unit plus the series PMOS current, and the series PMOS current follows the supply (about 30 % to 57 % of a unit over the supply range).
     - a release point that follows the supply, as in DR10
     - The replica's current, 4.4 uA at tt against a unit of 3.1 uA, gives two NMOS units of pull-down (8.8 uA) 1.8 to 2.2 times what PS and the series PMOS supply, so the supply-dependent part moves the release point but does not decide it.
     - Startup runs at 30 samples and three corners, and at the six crossings, at commit d912217: all settle, 444.9 ns to 494.9 ns at slow_cold and 3.6 V. At that crossing .op puts K at 59 mV and NK at 1 aA (bias DAC manual, Start-up and Results).
   * - R5
     - A mean + 3 sigma from 30 samples is a point estimate; the note's 4.946 mA leaves almost nothing for the uncertainty of the sigma.
     - the current bound may hold by chance
     - The demanding core current fell from 1.5 mA to 1.45 mA per side, and the bound is also read with the one-sided tolerance factor for 99.87 % coverage at 95 % confidence from 30 samples, 3.91.
     - ``make mismatch`` at commit c48c8f6: mean + 3 sigma 4.852 mA, and mean + 3.91 sigma 4.988 mA, at fast_hot in the demanding mode (bias DAC manual, Mismatch).
   * - R6
     - The note's 1 Tohm from every node to ground would make an open gate look driven, and could hide a wiring fault that the .op should show.
     - a fault could pass
     - The shunt was removed. The .op finds hard points by a transient .op from a ramped supply (optran) in the op, dac_op and startup benches. An open gate is not caught by .op with or without the transient .op, so it is lvs's to catch.
     - signoff/micromixer.toml holds no [spice] options; lvs of bias_dac passes in ``signoff run``. No op run of 270 at commit d912217 failed to converge; one of them, at fast_hot, took the transient .op, which at commit c48c8f6 runs with the gear rule and equals the end state of that sample's start-up transient (bench manual).
   * - R7
     - The note gives schematic figures only, and the extracted runs should cover every row in every mode.
     - a row may fail after extraction unseen
     - The three extracted sub-cells are run in the block against the schematic.
     - ``signoff run signoff/micromixer.toml`` at commit 2add5fc judges every row in every mode at the three corners, and the sampled rows over 30 samples, on the extracted top cell, and every binding row holds (micromixer manual, Results).

Bias under mismatch
-------------------

This is the note that the second review received, with the specification and nothing else.

The first bias DAC holds every row at tt, slow_cold and fast_hot without mismatch, but over 30 mismatch samples its reference current spreads by 4.2 % (one sigma) and its ground-referenced quad base bias VBQ by 80 mV to 107 mV. At fast_hot, 3 of 30 samples put Q1 and Q4 of the input stage above 1.5 V in the relaxed mode and 3 of 30 draw more than 5.0 mA in the demanding mode. The changed bias is as follows.

* Reference. A self-biased current-mode bandgap: three PMOS units (4 um by 2 um) in each branch, NMOS cascodes NA and NB of 24 um by 12 um, QA as 8 npn13G2 devices and QB as 64, R1 across the ΔVBE and R2A and R2B across the VBE (rppd). The unit current is 3.125 uA at tt. The kit draws every npn13G2 instance's area with a sigma of 10 %, so the 1:8 ratio of 8 and 64 devices shifts the ΔVBE by a third of the spread of single devices. The QA, QB and start-up replica devices form one 8 by 10 common-centroid array.
* Quad base bias. An NMOS source follower NF (20 um by 2 um) has its gate on IBIAS, the base line of Q1 and Q4 (two diodes and two emitter resistors above ground, fed by the DAC's switched current). A matched diode-connected NMOS ND lifts its source F back to a node H at about IBIAS. An rppd of 11 kohm sinks the follower's current from F. Two rppd in series, 15.2 kohm from VCC to VBQ and 24.8 kohm from VBQ to H, set VBQ = H + 0.62 (VCC - H) in every mode, without switches. Q1's VCE is then 0.62 (VCC - V(IBIAS)) less a few tens of mV, so the reference's spread reaches it only through V(IBIAS), a few mV, and the divider shares the supply between Q1 and the quad. A current-defined level shift above IBIAS was not chosen, because in the relaxed mode at 3.0 V and -40 C it would put VBQ within 0.1 V of VCC, where no current source from VCC can hold it.
* Current. The demanding core current falls from 1.55 mA to 1.5 mA per side, and R_B, the two resistors of the base line, are widened from 0.5 um to 2 um. On the block schematic, 30 samples give a demanding supply current at fast_hot of 4.498 mA mean and 0.149 mA sigma (mean + 3 sigma 4.946 mA), and a relaxed one of 2.149 mA and 0.084 mA (2.399 mA).
* Start-up. K is pulled up by one PMOS unit on the gate line PG and by four 0.5 um by 10 um PMOS in series with their gates on VSS. While K is high, NK (0.5 um by 10 um) pulls PG down. A replica of branch A, an NMOS NC (4 um by 4 um) with its gate on the cascode gate GN and 8 diode-connected npn13G2 below it, carries current only when the bandgap's diodes conduct. Its current is mirrored twice, by a PMOS pair and then an NMOS pair into two NMOS units, and pulls K down. The start-up therefore lets go when twice the replica current exceeds one unit current plus the small current of the series PMOS, a ratio of currents of the reference itself rather than a current that follows the supply.
* Floors. Sweeps of a forced VBQ on the block schematic put the input floor (VCE of Q1 and Q4) at 0.21 V and the quad floor (VCE at the LO peak) at 0.16 V at slow_cold in the demanding mode, where gain or IIP3 falls 0.5 dB below its best. The LO lifts the quad's emitters by 0.20 V to 0.27 V at its peak.
* Results on the block schematic, 30 samples in each mode. Q1 and Q4 lie between 0.620 V (slow_cold, demanding) and 1.376 V (fast_hot, relaxed), with a sigma of 4 mV to 8 mV. The quad lies between 0.692 V and 1.238 V at the operating point. An ngspice option puts 1 Tohm from every node to ground, because without it the operating point of 2 of 60 samples at fast_hot did not converge.

After the review
~~~~~~~~~~~~~~~~

The findings R1 to R7 are in the table above. The design of commit d912217 differs from the note as follows: the divider share is 0.575 (0.584 after the trim) instead of 0.62 (R1); the sink from F is 9.1 kohm and NF and ND are 40 um by 2 um (R2); the demanding core current is 1.45 mA per side (R5); and the 1 Tohm shunt is gone, with a transient .op in the op, dac_op and startup benches in its place (R6). The floors of the note are those of the sizing, 0.22 V and 0.16 V. The layout of the DAC was first drawn while the note was written, before the review, and was redrawn by its generator after these changes. The figures of the final design are in the bias DAC manual.
