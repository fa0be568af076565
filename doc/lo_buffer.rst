LO buffer
=========

The LO buffer takes the external differential LO, limits it and drives the four quad bases. The LO is AC-coupled on the board and enters at LOP and LON, where RTP and RTN (50 ohm each) terminate it to VLB, so the input presents 100 ohm differential. VLB comes from the bias DAC, a fixed drop below VCC, so the buffer's collector-emitter voltage does not follow the supply. QL1 and QL2 form an npn13G2 pair on the DAC's switched tail, with the rppd loads RLN and RLP to VCC. The outputs BP and BN drive the quad bases (QBP and QBN) through a matched pair of cmim coupling capacitors, and the mixer core biases those bases from VBQ through its 2 kohm resistors.

At the bench level of -5 dBm available from 100 ohm, the input swing is 0.25 V differential peak, about ten thermal voltages, so the pair switches fully in every mode. The output swing is then set by the tail current times the load and follows the mode, 0.55 mA, 0.70 mA and 0.85 mA at the typical targets.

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
   * - LOP, LON
     - input
     - differential LO, 100 ohm differential termination
   * - QBP, QBN
     - output
     - quad bases, through the coupling capacitors
   * - TAIL
     - input
     - tail current from the bias DAC
   * - VLB
     - input
     - base bias from the bias DAC

Devices
-------

The values come from the sizing record and the schematic is rendered by placemix/netlist/templates/lo_buffer.spice.j2. The load is the swing target of 0.42 V differential peak over the demanding tail, and the VLB drop (0.371 V) is chosen for a collector-emitter voltage of 1.0 V at tt in the demanding mode.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - size
     - typical value
   * - QL1, QL2
     - npn13G2
     - Nx = 1
     -
   * - RLN, RLP
     - rppd
     - w = 2 um, l = 3.55 um
     - 494 ohm
   * - RTP, RTN
     - rppd
     - w = 4 um, l = 0.5 um
     - 49.9 ohm
   * - CP, CN
     - cap_cmim
     - 4 units of 5 um each side
     - 153 fF each side

Results
-------

``signoff sim signoff/micromixer.toml lo_drive --schematic --at mode=1,2,3`` at commit 269a5ea drives the whole block with a 2.1 GHz LO at -5 dBm available from 100 ohm differential, through 10 pF board capacitors, and prints the differential peak amplitude at the pins, at the buffer output and at the quad bases over the last 5 ns of a 12 ns run.

.. list-table::
   :header-rows: 1

   * - corner, mode
     - input (lo_input_vpk)
     - buffer output (lo_buffer_vpk)
     - quad bases (lo_quad_vpk)
   * - tt, relaxed
     - 0.250 V
     - 0.254 V
     - 0.251 V
   * - tt, moderate
     - 0.250 V
     - 0.320 V
     - 0.314 V
   * - tt, demanding
     - 0.250 V
     - 0.386 V
     - 0.377 V
   * - slow_cold, relaxed
     - 0.260 V
     - 0.254 V
     - 0.248 V
   * - slow_cold, demanding
     - 0.260 V
     - 0.386 V
     - 0.372 V
   * - fast_hot, relaxed
     - 0.240 V
     - 0.253 V
     - 0.252 V
   * - fast_hot, demanding
     - 0.240 V
     - 0.386 V
     - 0.378 V

By hand, a matched 100 ohm input at -5 dBm available carries sqrt(2 x 100 ohm x 0.316 mW) = 0.251 V differential peak, against 0.250 V at tt. A fully switched pair swings its tail current times the load, 0.277 V, 0.353 V and 0.428 V with the tail currents that .op gives at tt (0.562, 0.715 and 0.868 mA). The buffer output reaches 90 % to 92 % of that, and the coupling capacitors pass 97 % to 99 % of it to the quad bases. The swing at the quad bases is the same within 2 % at the three corners, because it follows the tail current, and the tail current is a ratio of the reference.

The op bench puts the buffer's collector-emitter voltage at 0.97 V to 1.13 V over the three corners and modes (bias DAC manual). Each lo_drive run takes 12.3 s to 14.4 s with ngspice alone, one thread (the decks of commit 6c90f95, equal to those of 269a5ea). No row of the specification reads this bench, so CI does not run it.
