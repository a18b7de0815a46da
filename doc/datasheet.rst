Snorel datasheet
================

Snorel generates the 2.4 GHz transmit clock of a 4.8 Gb/s half-rate serial link from a 100 MHz reference. The loop is a type-II charge-pump PLL around a Class-C LC oscillator, with a fractional divider driven by a MASH 1-1-1 modulator and a triangle generator for downspread. This edition describes the first cut on transistors. Its figures are schematic figures at the typical corner (tt, 27 C, 1.8 V) with estimated wire loads, from the benches named in each table.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Divide ratio
     - Output
     - State in this cut
   * - Integer
     - 24 (P = 8)
     - 2.400 GHz
     - Locked on transistors (bench ``lock``)
   * - Fractional, spread off
     - 23 + 0.999 (P = 7 + y)
     - 2.3999 GHz
     - Divider counts correct on transistors (bench ``divider``); loop in this mode not run yet
   * - Fractional, spread on
     - 23.892 to 23.999, triangle at 31.5 kHz
     - 2.3892 to 2.3999 GHz
     - Modulator in RTL; loop in this mode not run yet

The register map and the start-up timing belong to the logic, which is not built yet. The area waits for the drawn bank.

Analog top pins
---------------

The analog top is the subcircuit ``snorel`` in ``spice/snorel.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - REFCLK
     - in
     - 100 MHz reference. The phase detector acts on its falling edge, and the amplitude comparator is clocked on its rising edge.
   * - CLKDIV
     - out
     - Divided clock, asserted low. Its falling edge is the timing edge of the divider and of the phase detector.
   * - AMP_HI
     - out
     - High while the tank swing is above the detector's trip. Valid 0.4 ns after the rising edge of REFCLK.
   * - CKOUT, CKOUTB
     - out
     - Complementary CMOS clock outputs, each for 100 fF.
   * - VTUNE
     - analog
     - Oscillator control voltage, brought out for observation.
   * - B0 to B3
     - in
     - Band code. A higher code adds capacitance and lowers the frequency.
   * - D0 to D7
     - in
     - Tail current code, 25 uA a step from 0 to 6.39 mA.
   * - ICP0, ICP1
     - in
     - Pump current code: 100, 141, 200 or 283 uA (measured 100.0, 144.8, 197.1, 278.7 uA).
   * - OFS
     - in
     - Offset current for fractional mode, about Icp/7.6, sinking from the pump output so that UP leads.
   * - FORCE
     - in
     - Ties VTUNE to VMID (VDD/2) during calibration, through 1.9 kOhm.
   * - P0 to P3
     - in
     - Modulus P of the divider (modulus 16 + P, so 16 to 31).
   * - VDD, VSS
     - supply
     - 1.8 V ±5 %.

Modulus timing
--------------

Every divider cell reads its bit of P between 8 and 15 oscillator cycles after the falling edge of CLKDIV, so the logic must launch all four bits of P together from a register on the falling edge of CLKDIV, and the bits must reach the divider's pins 0.2 to 2.0 ns after that edge. CLKDIV is low for 8 + (P mod 8) oscillator cycles and high for 8 + 8 P3 cycles. The modulator holds P at 0 while reset is asserted, and in fractional mode it gives P = 7 for five cycles after reset is released.

Oscillator
----------

The oscillator covers 2.166 to 2.675 GHz at tt over VTUNE from 0.4 V to 1.4 V, in 16 bands 21.5 to 35 MHz apart (bench ``vco``). The gain at VMID is 124 MHz/V in band 15 and 164 MHz/V in band 0. The 0.5 V single-ended swing takes a tail code of 98 in band 0, 114 in band 7 and 131 in band 15. At the 0.5 V code the pair's largest gate-to-drain voltage is 0.26 V and its largest drain-to-source voltage 1.69 V.

Note that the frequency in band 7 moves by 18.6 MHz between -40 and 125 C at a fixed tail code (bench ``vco_temp``), and the swing at a fixed code falls from 0.65 V to 0.35 V over the same range (bench ``vco_swing_temp``).

Loop
----

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Run
   * - C1, R1
     - 165.3 pF, 6.57 kOhm
     - bench ``filter``
   * - C2
     - 11.0 pF
     - bench ``filter``
   * - R3, C3
     - 13.5 kOhm, 2.01 pF
     - bench ``filter``
   * - Phase detector shortest pulse
     - 224 and 229 ps (UP and DN at zero offset)
     - bench ``pfd``
   * - Pump mismatch over 0.4 V to VDD - 0.4 V
     - 0.37 % worst over the four codes
     - bench ``charge_pump``

The filter is sized for a closed-loop -3 dB bandwidth of 1.0 MHz and 53 degrees of phase margin (half a reference period of sampling delay included) at the measured gain of 144 MHz/V at 2.4 GHz with the 100 uA pump code (``make filter-sizing``, model). The whole loop on transistors locks in integer mode to -0.12 ppm with a largest phase error of 17.2 ps over the last 20 reference cycles, from a start 193 ps off (bench ``lock``). The varactor's gate bias settles over the first microsecond after start, which the loop follows with a constant phase error of about 134 ps before it settles.

.. image:: lock_transient.png

Power
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
     - Run
   * - Whole analog top in lock
     - 19.1 mW
     - bench ``lock``
   * - Divider chain with its input buffer
     - 8.2 mW
     - bench ``divider_count``
   * - Output buffer into 100 fF
     - 3.88 mW
     - bench ``outbuf``
   * - Bias
     - 0.84 mW
     - bench ``bias``

Output
------

At 2.4 GHz into 100 fF plus an estimated 10 fF of wire, each output swings from -0.03 to 1.86 V with a duty cycle of 49.9 % and edges of 51 and 42 ps (bench ``outbuf``). The duty cycle moves between 47.2 % and 53.6 % over the slow-cold and fast-hot crossings, which were run outside CI.

.. image:: tuning_curves.png

Rules for the parts still to be built
-------------------------------------

The sequencer, the loop model and the flow are not built yet. They must keep these rules, which come from the design review.

- While locked, the sequencer must step the tail code slowly, with hysteresis, to follow the detector, because a code frozen at one temperature end gives 0.26 to 0.88 V of swing at the other (bench ``vco_swing_temp``).
- Band search must count against the centre of the programmed spread, count both bracketing bands over 1024 reference cycles and keep the nearer one, and report a band fail when the end bands cannot hold the target.
- The reach each band needs on each side of VMID must include the measured drift between temperature ends (18.6 MHz in band 7 at tt, bench ``vco_temp``), and a run must select the band at one end and check VTUNE at the other.
- The model must give bandwidth and phase margin at the VTUNE extremes that calibration and spread allow in each band, besides VMID, and hold the worst to the same limits.
- The flow must launch P[3:0] from one register on the falling edge of CLKDIV and constrain its arrival at the divider to 0.2 to 2.0 ns after that edge.
