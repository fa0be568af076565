Design review
=============

The plan of the micromixer was reviewed before design work began, by reviewers who had only the requirements and the plan, and the plan was corrected. Each finding is kept here with its failing case, its severity, the fix and the test or run that covers it. A finding that nothing covers yet has an ``unbuilt:review`` row in signoff/pending.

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
     - The sizing record computes the gain with the corrected equation (+2.84 dB demanding, -0.16 dB relaxed at tt), and tests/test_mixer.py checks it against a hand case. Not covered yet by a measurement (twotone bench and linear_ac comparison unbuilt).
   * - DR2
     - Without a cascode, Q3 carries 1.60 V to 1.93 V at every corner and mode, above the 1.5 V row.
     - blocks vce_max
     - Q4 cascodes Q3 with its base on Q1's base.
     - The op bench on the mixer core schematic at tt, slow_cold and fast_hot in modes 1 to 3, at commit e03505f (mixer core manual, operating point). Q3 is at most 0.927 V in those runs (its lines in each run.log) and 0.930 V by hand over every corner and crossing, and no HBT exceeds 1.42 V in the runs.
   * - DR3
     - A fixed quad base bias gives the quad 1.59 V at the fast and cold crossing in the relaxed mode, and 0.52 V at the slow and hot crossing.
     - blocks vce_max at a crossing
     - V_Bq rises in the moderate and relaxed modes by about half of the load drop that each saves.
     - The sizing record picks VBQ per mode (2.80 V, 2.61 V, 2.46 V) over the corners and six crossings by hand. The op bench on the core ran at the three corners and at four crossings, at commit e03505f, with at most 1.42 V. The two crossings that set passives apart from transistors were not simulated.
   * - DR4
     - rppd at bcs runs the reference current 11.1 % high, so the old 4.3 mA target exceeds 5.0 mA at fast_hot.
     - blocks idd_demanding at fast_hot
     - A near-zero temperature coefficient reference across rppd, a 4.39 mA ceiling and a 4.2 mA typical target.
     - The sizing budget at commit e03505f puts the ceiling at 4.36 mA with rppd's temperature coefficient included, holds the 4.20 mA target under it, and tests/test_mixer.py keeps it so. Not covered yet by the twotone bench at fast_hot.
   * - DR5
     - A reference without working start-up stays at 0.09 nA after a ramp from 0 V, while every bench that starts from .op passes.
     - a dead reference would pass
     - A startup bench ramps VCC from 0 V with uic, with a settling row and a fault that disconnects the start-up device.
     - not covered yet (startup bench and fault unbuilt)
   * - DR6
     - One load resistor at up to twice its value still gives 77 dB to 97 dB of ripple rejection with ideal bias.
     - fault may be uncatchable
     - The fault aims at psrr_corners with a mis-size chosen from the measured ripple current; if none fails the row, it is a listed miss with its figure.
     - not covered yet (ripple bench and sensitivity run unbuilt)
   * - DR7
     - An ideal 2/π switching gain differs from the transistor quad by 0.6 dB to 5.7 dB, beyond the 1 dB tolerance.
     - CI would fail a good design
     - The linear model uses the fundamental of tanh(v_LO/2V_T) at the LO amplitude measured at the quad bases.
     - not covered yet (linear_ac bench unbuilt)
   * - DR8
     - 90 ripple runs on one core take 137 minutes, and the plan came to at least 142 minutes on 2 cores.
     - breaks the CI limit
     - Run counts times a budget for each run on 2 cores, a coarser ripple step, and faults aimed at rows with few runs.
     - not covered yet (run budget not measured)
   * - DR9
     - The quad's own IIP3 falls only from 17.6 dBm to 14.4 dBm when Nx goes from 4 to 1.
     - fault may be uncatchable
     - The IIP3 sensitivity to the quad's Nx is run before the fault is written; the quad generator takes Nx as a parameter.
     - not covered yet (sensitivity run and fault unbuilt)
