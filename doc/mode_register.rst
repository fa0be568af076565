Mode register
=============

The mode register holds one of three modes and drives two enables in thermometer code. It is plain synthesizable Verilog-2005 with two clock domains and an asynchronous reset. In the SCLK domain an 8-bit shift register takes SDATA on each rising SCLK, MSB first, and a 4-bit counter counts the SCLK edges of the current frame and holds at 9 once past eight, so a long burst never wraps back to 8. In the SLOAD domain each rising SLOAD loads MODE from the shift register when the frame is valid. A toggle flag in the SLOAD domain marks the start of a new frame. The SCLK domain keeps a copy of the toggle, and when the two differ at a rising SCLK it copies the toggle and restarts the count at 1. While they differ, no SCLK edge has come since the last SLOAD, and the SLOAD domain takes the count as zero. The toggle flips only on a rising SLOAD that comes after at least one SCLK edge. If it flipped again on a second SLOAD with no SCLK between, the two flips would cancel, and the SCLK domain would carry on with its old count instead of starting a new frame. There are no synchronisers between the domains, and the design relies on the host to keep setup time between SCLK and SLOAD edges.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - RESETN
     - input
     - asynchronous reset, active low: MODE relaxed, frame cleared
   * - SCLK
     - input
     - serial clock, SDATA is sampled on its rising edge
   * - SDATA
     - input
     - serial data, MSB first
   * - SLOAD
     - input
     - load strobe, whose rising edge loads MODE from a valid frame and starts a new frame
   * - EN1
     - output
     - high in moderate and demanding
   * - EN2
     - output
     - high in demanding

Frame
-----

.. list-table::
   :header-rows: 1

   * - bits
     - meaning
   * - 7 to 2
     - address, must be 101001
   * - 1 to 0
     - MODE

Modes
-----

.. list-table::
   :header-rows: 1

   * - MODE
     - mode
     - EN2
     - EN1
   * - 00
     - none, the register keeps its mode
     - unchanged
     - unchanged
   * - 01
     - relaxed (after reset)
     - 0
     - 0
   * - 10
     - moderate
     - 0
     - 1
   * - 11
     - demanding
     - 1
     - 1

Invalid frames
--------------

A rising SLOAD leaves the mode unchanged when any of these holds:

* the number of rising SCLK edges since the previous rising SLOAD, or since reset, is not exactly eight;
* no rising SCLK came since the previous rising SLOAD;
* bits 7 to 2 differ from 101001 in any bit;
* MODE is 00.

Every rising SLOAD starts a new frame, whether it loads or not. RESETN low also starts a new frame, so a frame cut by reset is lost.

Verification
------------

``make rtl-test`` compiles the testbench and the register with ``iverilog -g2012`` and runs it with ``vvp``. ``make test`` runs it before pytest. Each check prints ``PASS`` or ``FAIL`` with its name, and a failing check also prints EN2 EN1 and the expected value. The last line is ``mode_register: N checks, M failed``. Any failure ends the run with ``$fatal``, so ``vvp`` and make exit non-zero.

.. list-table::
   :header-rows: 1

   * - check
     - stimulus
     - expected
   * - relaxed after reset
     - RESETN pulse
     - relaxed
   * - SLOAD without a frame after reset
     - rising SLOAD with no SCLK after reset
     - relaxed
   * - moderate loaded from relaxed, demanding loaded from moderate, relaxed loaded from demanding, demanding loaded from relaxed, moderate loaded from demanding, relaxed loaded from moderate
     - a valid frame of each mode from each other mode
     - the new mode
   * - relaxed before reset, moderate before reset, demanding before reset
     - a valid frame of the mode
     - that mode
   * - reset from relaxed, reset from moderate, reset from demanding
     - RESETN pulse in each mode
     - relaxed
   * - frame cleared by reset
     - eight SCLK edges of a valid demanding frame, reset, then SLOAD
     - relaxed
   * - frame of eight clocks after a reset within a frame
     - four SCLK edges, reset, then a valid demanding frame
     - demanding
   * - wrong address bit 7 to wrong address bit 2 (six checks)
     - a demanding frame with one address bit inverted, from moderate
     - moderate
   * - 00 frame
     - a frame with MODE 00, from demanding
     - demanding
   * - frame of seven clocks
     - seven SCLK edges that leave a valid demanding frame in the shift register, from relaxed
     - relaxed
   * - frame of nine clocks
     - nine SCLK edges, the last eight a valid demanding frame, from relaxed
     - relaxed
   * - frame of 24 clocks
     - 24 SCLK edges, the last eight a valid demanding frame, from relaxed
     - relaxed
   * - frame split by SLOAD
     - four SCLK edges, SLOAD, the other four SCLK edges of a demanding frame, SLOAD, from relaxed
     - relaxed
   * - SLOAD without a frame
     - one more rising SLOAD after loading moderate
     - moderate
   * - demanding after one SLOAD without a frame
     - a valid demanding frame after the check above
     - demanding
   * - two SLOADs without a frame
     - two more rising SLOADs after loading demanding
     - demanding
   * - moderate after two SLOADs without a frame
     - a valid moderate frame after the check above
     - moderate

At commit 269a5ea, with Icarus Verilog 13.0, ``make rtl-test`` printed ``PASS`` for every check and ``mode_register: 31 checks, 0 failed``, and exited with 0. On a copy of that commit with tests/faults/mode_bit_inverted.patch applied (EN1 decoded from the inverted MODE bit 1), the same command printed ``FAIL`` for the checks, the first ``FAIL relaxed after reset: EN2 EN1 = 01, expected 00``, and make exited with 2. ``signoff run`` plants the same patch as the fault mode_bit_inverted and requires that line. ``verilator --lint-only -Wall rtl/mode_register.v`` (Verilator 5.046) printed no warning, and ``yosys -p 'read_verilog rtl/mode_register.v; synth -top mode_register; stat'`` mapped the register to 16 flip-flops with asynchronous reset and 28 gates.

Two changes of the register cannot be seen at EN1 and EN2, so no check can catch them: leaving out the no-clock condition of the load, because the frame that it would reload is the one already loaded, and leaving the shift register uncleared by reset, because no frame is valid before eight new bits have replaced it.
