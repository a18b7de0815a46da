Snorel datasheet
================

.. include:: values.rst

Snorel generates the 2.4 GHz transmit clock of a 4.8 Gb/s half-rate serial link from a 100 MHz reference. The loop is a type-II charge-pump PLL around a Class-C LC oscillator, with a fractional divider driven by a MASH 1-1-1 modulator and a triangle generator for downspread. Start-up logic calibrates the oscillator's amplitude and band before it closes the loop, and follows the swing while locked.

This edition describes the fourth cut: every analog block on transistors with the switched bank drawn and simulated from its extraction, the start-up and register logic in SystemVerilog routed through the kit's stock OpenROAD flow, and the z-domain loop model with its noise estimates. Its figures come from the benches named in each table. Transistor figures are schematic figures of every block but the switched bank, which every bench simulates from the netlist that Magic extracts from its layout (capacitance only). Phase noise, the figure of merit and jitter are estimates from the impulse sensitivity function and ``.noise``, because ngspice has no periodic noise analysis. Loop figures (bandwidth, phase margin, spread, lock time) come from the model, fed by the measurements of bench ``blocks`` at the same corner in the same run. The results table, the start-up table and the figures of the sections Reference spur and Power are generated from the clean-clone sign-off run that the results table names (``make results``). The sections on the repairs of this edition (lock detection, phase monitor, swing tracking, the oscillator, loop, phase noise and tail reference) name their own development runs of 2026-12-23. Unless a table says otherwise, the other figures come from the clean-clone sign-off run of the third cut on 2026-12-22 (``.ci/run`` on commit 3738b6b: ``signoff run`` on ``signoff/cap_bank.toml``, ``signoff/outbuf_crossing.toml`` and ``signoff/snorel.toml``), and those of benches ``bias``, ``force`` and ``charge_pump`` from single runs of those benches (``signoff sim``) on the same day.

Corners
-------

Every row of the specification is judged at the three corners below, on every bench that bears on it, unless the row names fewer corners with its reason. The corners are locked with the specification's limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Why it is there
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
     - Nominal operation, and the only corner of the rows for power and the whole transistor loop
   * - ss
     - slow
     - 1.71 V
     - 125 C
     - high
     - Least oscillator gain, swing headroom and pump headroom, largest filter time constants; jitter and the reference spur are specified here
   * - ff
     - fast
     - 1.89 V
     - -40 C
     - low
     - Highest frequencies and oscillator gain, largest device stress, shortest divider delay

The crossings below are run once outside CI by ``make crossings``, with each block's shortest bench, and the crossings note beside this datasheet gives the settings and results of each run. One case found there, the output buffer at 2.9 GHz with slow transistors and fast passives, is kept as rows of a configuration of its own (``signoff/outbuf_crossing.toml``), which every sign-off run judges.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Why it is there
   * - Slow and cold
     - slow
     - 1.71 V
     - -40 C
     - as the process corner
     - Highest thresholds with the least supply, the worst case for headroom and divider speed
   * - Fast and hot at low supply
     - fast
     - 1.71 V
     - 125 C
     - as the process corner
     - Most leakage and least switch drive, and the widest output duty-cycle error
   * - Slow transistors, fast passives
     - slow
     - 1.71 V
     - -40 C
     - low
     - Slow transistors against filter and bias resistors and MIM capacitors that move the other way, with the highest thresholds
   * - Fast transistors, slow passives
     - fast
     - 1.71 V
     - 125 C
     - high
     - As above, in the opposite direction, with the most leakage

Performance
-----------

.. include:: results.rst

Modes
-----

You choose the mode with the CONTROL register. The reset value selects fractional mode with spread off, so the IP starts, calibrates and locks at 2.3999 GHz without any register write. Spread needs fractional mode, because the triangle generator sweeps the fraction, and in integer mode the SPREAD and OFFSET bits have no effect. FRACTIONAL is taken when the sequencer closes the loop, so a change of it takes effect at the next start (clear ENABLE and set it again). Changes of SPREAD, FRACTION, DEPTH and STEP take effect while locked, because the logic passes each changed set of them to the CLKDIV clock domain through a handshake.

.. list-table::
   :header-rows: 1

   * - Mode
     - CONTROL
     - Divide ratio
     - Output
     - State in this cut
   * - Integer
     - 0x19 (FRACTIONAL clear)
     - 24 (P = 8)
     - 2.400 GHz
     - Locked on transistors at tt (bench ``lock``); cycle counts of the ten-cycle runs at every corner (bench ``loop``)
   * - Fractional, spread off (reset default)
     - 0x1b
     - 23 + fraction, 0.892 to 0.999 (P = 7 + y, y from -3 to +4)
     - 2.3892 to 2.3999 GHz, 2.3999 GHz at reset
     - Divider counts correct on transistors (bench ``divider``); start-up and lock in the model at every corner (bench ``blocks``); reference spur on transistors at ss (bench ``pump``); jitter estimate in the model
   * - Fractional, spread on
     - 0x1f (SPREAD set)
     - Swept down from the fraction by DEPTH, a triangle at the rate that STEP sets (reset: 23.892 to 23.999 at 31.5 kHz)
     - 2.3892 to 2.3999 GHz
     - Depth 4,510 to 4,525 ppm and rate 31.52 kHz in the model at every corner (bench ``blocks``)

Power-down
----------

The logic drives the analog top's PD pin from CONTROL bit POWER_DOWN. The bit is set at reset, so the analog top starts powered down, and the logic clears it on the first REFCLK cycle after reset when ENABLE is set, which it is at reset. The sequence therefore starts on its own, and the bias wait of 10 us that opens it covers the time that the bias block and the oscillator take to come up after PD falls (about 10 us in the plan; the analog top's own release run gives the figure for the transistors).

To power the IP down, write CONTROL with POWER_DOWN set. On the next REFCLK cycle the sequencer stops wherever it is, LOCK falls, and the analog controls go to the values below, which they hold until you clear the bit. The handshake that passes the settings to the CLKDIV clock domain waits while CLKDIV is stopped, so P keeps its last value. To leave power-down, write CONTROL with POWER_DOWN clear. The sequence then starts again from the bias wait, with amplitude calibration, band search, the final calibration and lock, as after reset, and the filter hold of 16 us before band search counts from the release. The registers keep their settings through power-down.

.. list-table::
   :header-rows: 1

   * - Output
     - While powered down
   * - PD
     - 1
   * - B
     - 8 (the calibration band)
   * - D
     - 0
   * - ICP
     - 0
   * - OFS
     - 0
   * - FORCE
     - 1
   * - LOCK
     - 0
   * - P
     - last value

Bench ``logic`` case ``power_down`` locks, enters power-down for 20 us, leaves it and locks again, and checks every output at every falling edge of REFCLK for unknown bits. Its loop model gives no oscillator while PD is high and for 10 us after PD falls (CLKDIV held low, AMP_HI and PHS low), and holds VTUNE where FORCE holds it, because the model's tuning curves do not reach VSS. In the development run of 2026-12-23 with ``signoff sim`` (model, RTL in Icarus) amplitude calibration started 10.03 us after the write that left power-down, and LOCK asserted again 90.99 us after it, as from reset. The case took 22.7 CPU-s.

Register map
------------

The register port is synchronous to REFCLK: ``reg_address`` [7:0], ``reg_write``, ``reg_write_data`` [7:0], and ``reg_read_data`` [7:0], which gives the addressed register one REFCLK cycle after the address. A write is sampled on a rising edge of REFCLK and takes effect on the second rising edge after it, so a register reads back its new value from the cycle after that. Write a multi-byte word low byte first. The lower bytes wait in one staging register, shared by every word, until the top byte commits the whole word, so write the bytes of one word with no other write between them. A staged byte reads back as the byte of the word in use, not the staged value. A refused write keeps the previous setting and sets REFUSED. The reset values of LIMIT_1 to LIMIT_3 come from ``make icp-limits`` on the records of bench ``blocks`` at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 10 12 7 8 63

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x00
     - CONTROL
     - R/W
     - 0x3b
     - Bit 0 ENABLE (run the sequencer; clear holds the sequencer idle with FORCE on), bit 1 FRACTIONAL (MASH on; clear gives N = 24), bit 2 SPREAD (triangle on, fractional mode only), bit 3 OFFSET (pump offset current while the MASH runs), bit 4 RECALIBRATE (start again after a loss of lock), bit 5 POWER_DOWN (drives the PD output). Bits 7:6 read 0. A write that sets SPREAD is refused when FRACTION less DEPTH would fall below 0.892. See Power-down for bit 5: it is set at reset and cleared by the logic on the first REFCLK cycle after reset when ENABLE is set, so CONTROL reads 0x1b from then on.
   * - 0x01
     - INTEGER
     - R/W
     - 23
     - Integer part of N. Reads 23. A write of any other value is refused.
   * - 0x02
     - FRACTION_0
     - R/W
     - 0x77
     - Bits 7:0 of the 24-bit fraction, staged until FRACTION_2 is written. Reads bits 7:0 of the fraction in use.
   * - 0x03
     - FRACTION_1
     - R/W
     - 0xbe
     - Bits 15:8 of the fraction, staged. Reads bits 15:8 in use.
   * - 0x04
     - FRACTION_2
     - R/W
     - 0xff
     - Bits 23:16 of the fraction. The write commits the whole word when it lies in 14965277 (0.892) to 16760439 (0.999) and, with SPREAD set, when the word less DEPTH does too. Otherwise it is refused. Reset word 16760439 (0.999).
   * - 0x05
     - DEPTH_0
     - R/W
     - 0x51
     - Bits 7:0 of the 24-bit spread depth in fraction units, staged.
   * - 0x06
     - DEPTH_1
     - R/W
     - 0x63
     - Bits 15:8 of the depth, staged.
   * - 0x07
     - DEPTH_2
     - R/W
     - 0x1b
     - Bits 23:16 of the depth. The write commits the word, and is refused when SPREAD is set and the bottom of the sweep would leave the fraction range. Reset word 1794897 (4,460 ppm of N).
   * - 0x08
     - STEP_0
     - R/W
     - 0x6b
     - Bits 7:0 of the 16-bit triangle step a CLKDIV cycle, staged.
   * - 0x09
     - STEP_1
     - R/W
     - 0x04
     - Bits 15:8 of the step. The write commits the word. Reset word 1131 (31.5 kHz).
   * - 0x0a, 0x0b
     - LIMIT_1
     - R/W
     - 1161
     - Pump table limit L1, low byte then high byte. A band count at or above L1 takes pump code 0 (100 uA).
   * - 0x0c, 0x0d
     - LIMIT_2
     - R/W
     - 956
     - Limit L2. A count below L1 and at or above L2 takes code 1 (141 uA).
   * - 0x0e, 0x0f
     - LIMIT_3
     - R/W
     - 759
     - Limit L3. A count below L2 and at or above L3 takes code 2 (200 uA), and a count below L3 code 3 (283 uA).
   * - 0x10
     - BAND
     - R/W
     - 8
     - Read: bits 3:0 the band in use. Write: bits 3:0 the band forced while band override is set (the written value resets to 8).
   * - 0x11
     - CODE
     - R/W
     - 0
     - Read: the tail code in use. Write: the code forced while code override is set. The amplitude calibrations then take this code instead of searching.
   * - 0x12
     - OVERRIDE
     - R/W
     - 0
     - Bit 0 band override, bit 1 code override. Bits 7:2 read 0.
   * - 0x13
     - WINDOW
     - R/W
     - 1
     - Frequency tolerance of the lock test: the largest difference between a window's CLKDIV count over 512 reference cycles and 512 (see Lock detection).
   * - 0x14
     - STATE
     - R
     - 0
     - Bits 3:0 sequencer state (0 idle, 1 bias, 2 first amplitude calibration, 3 band search, 4 bracketing counts, 5 final amplitude calibration, 6 settle, 7 locked, 8 band fail, 9 amplitude fail), bits 5:4 the pump code in use. Writes are ignored.
   * - 0x15
     - STATUS
     - R/W1C
     - 0
     - Bit 0 LOCK, bit 1 LOSS (sticky, lock was lost), bit 2 REF_LOST (sticky, REFCLK stopped), bit 3 BAND_FAIL, bit 4 AMP_FAIL, bit 5 REFUSED (sticky, a write was refused). Writing 1 to a sticky bit clears it. LOCK, BAND_FAIL and AMP_FAIL follow the sequencer.
   * - 0x16
     - LEVEL
     - R/W
     - 32
     - Level tolerance of the lock test: the largest difference between the number of ones that PHS gives in a window and the number that the offset current predicts (320 with OFS on, 256 with it off).
   * - 0x17
     - CHANGE
     - R/W
     - 16
     - Change tolerance of the lock test: the largest difference between the numbers of ones of two windows in a row.
   * - 0x18 to 0xff
     - (reserved)
     -
     -
     - Reads 0, and writes are ignored.

Start-up timing
---------------

The start-up sequence runs from the release of reset with spread off. Its timing comes from the model's cold start at each corner: the RTL in Icarus, closed by cocotb around the loop model fed with that corner's record of bench ``blocks`` (``bench/ctrl``). "Frequency within 100 ppm" is the time after which the mean frequency of every reference cycle stays within 100 ppm of 2.3999 GHz.

.. include:: startup.rst

.. list-table:: Release from power-down (bench ``powerdown_release``, ``make powerdown-release``, development run of 2026-12-23 at tt, schematic, extracted bank)
   :header-rows: 1

   * - Event, from the fall of PD
     - Time
   * - Tank swing at 90 % of its final value (0.609 V, band 7, tail code 123)
     - 3.1 us
   * - Tail DAC reference within 1 % of its operating point (402.3 uA)
     - 5.0 us
   * - VCAL within 1 % of its operating point (0.818 V), C1 charged through FORCE
     - 9.4 us

The release run holds the oscillator with its bias, detector, CML buffers and the loop filter with FORCE on, at the band and tail code that calibration chose at tt in the start-up case above. The swing is the trough of TP below VDD, read over 20 ns windows, and the run puts 20 uA for 100 ps into TP as start-up noise. VCAL is slowest, because it charges C1 (165 pF) through its own 7.9 kOhm once the bias is up, and it is within 1 % of its final value before the bias wait of 10 us ends. The run took 1,333 CPU-s.

.. image:: powerdown_release.png

The bias wait of 10 us lets the tail current settle from a supply step before amplitude calibration starts at band 8 (Tail reference). Band search still waits for FORCE to have been on for 16 us, so the wait does not move the later phases.

LOCK asserts after four windows in a row pass the lock test of the next section. The first window after the loop closes holds the loop's own settling and does not pass, so LOCK comes five windows after FORCE falls.

Failure states never assert LOCK: no band holds the target (BAND_FAIL), and amplitude calibration reaching the top code without a trip (AMP_FAIL). While locked, a window that fails the lock test, a count that does not arrive, or a stopped REFCLK (seen by a monitor clocked by CLKDIV) clears LOCK and sets LOSS or REF_LOST. With RECALIBRATE set the sequence then starts again. Each of these is a case of bench ``logic`` (28 cases, 0 failures in its development run of 2026-12-23 with ``make logic``, model).

Lock detection
--------------

The lock detector judges each count window of 512 REFCLK cycles. A window passes when all three of these hold:

- its CLKDIV count lies within WINDOW of 512,
- the number of ones that PHS gave over it lies within LEVEL of the number that the offset current predicts,
- that number differs from the previous window's by at most CHANGE.

LOCK asserts after four passing windows in a row. A single failing window clears LOCK and sets LOSS. The windows follow each other every 5.25 us, because the count's handshake and judgement take 0.13 us between them.

PHS comes from the phase monitor in the analog top, a first-order delta-sigma converter of the phase detector's pulses. PHS is its clocked comparator's decision at each rising edge of REFCLK. Over W decisions the number of ones is W (1/2 + m/T) within one, where m is the mean over those cycles of the UP pulse width less the DN pulse width and T is the reference period. The number saturates at 0 or W once m reaches T/2 either way. The logic takes PHS through two synchronising flip-flops and counts its ones while the window's gate is open. The offset current is an eighth of the pump current at every ICP code and holds UP ahead by about T/8 in lock, so the prediction is 320 ones with OFS on and 256 with it off.

.. list-table::
   :header-rows: 1

   * - Test
     - Register
     - Reset
     - At reset
   * - Frequency
     - WINDOW
     - 1
     - one count in 512, 1,950 ppm
   * - Level
     - LEVEL
     - 32
     - 0.625 ns of mean lead either side of the prediction
   * - Change
     - CHANGE
     - 16
     - 0.31 ns of mean lead from one window to the next, which a steady error of 61 ppm gives

A steady frequency error moves the mean lead by the error times 5.12 us each window, 0.512 ns (26 ones) for 100 ppm. With the monitor's gain 5 % low and one count of quantisation in each window, every window of a loop more than about 75 ppm off fails, the change test while the count follows the lead and the level test once it saturates. A loop whose lead sits away from the offset current's, with that current missing for example, fails the level test. The level tolerance covers the monitor's gain (±5 %) and offset (±100 ps, five ones), the pump's offset ratio, the quantisation and the lead that the loop holds while it follows the spread. If your phase monitor's bench gives a larger error, widen LEVEL. Keep CHANGE at 21 or below, so that a 100 ppm error still fails every window.

The LOCK port also falls at once when the reference monitor on CLKDIV sees REFCLK stop, because nothing on REFCLK can clear it then. STATUS bit LOCK takes that monitor's flag through its synchroniser on REFCLK.

The reaction times below come from bench ``logic`` (development run of 2026-12-23 with ``make logic``, model). Its cases emulate the phase monitor (``model/snorel/phase_monitor.py``) on the plant's own UP and DN widths with a gain of 0.95 and an offset of -100 ps. These ends of the monitor's budget put the locked count furthest below 320 and shrink the change that a frequency error makes. A steady error freezes the oscillator at that offset from the locked frequency, as an oscillator with VTUNE on a rail.

.. list-table::
   :header-rows: 1

   * - Event
     - Time or figure
     - Case
   * - LOCK asserts after the loop closes
     - 26.3 us (start from reset), 26.2 us (band and code forced)
     - ``normal_lock``, and every case below
   * - LOCK clears and LOSS sets after a steady error of 200 ppm or more begins
     - at most 10.7 us, two window periods and the judgement
     - stated bound
   * - Steady error of 200 ppm
     - 3.25 us fractional, 8.50 us integer
     - ``loss_200ppm``, ``loss_200ppm_integer``
   * - Steady error of 1,000 ppm
     - 3.25 us fractional, 3.25 us integer
     - ``loss_1000ppm``, ``loss_1000ppm_integer``
   * - Oscillator frozen at 2.400 GHz while the spread runs
     - LOCK clears after 3.26 us and stays low for the next 35 us, longer than a new lock needs
     - ``frozen_spread``
   * - Integer mode, oscillator frozen and swept down 4,460 ppm and back at 31.5 kHz
     - LOCK clears after 5.25 us and stays low for 35 us
     - ``frozen_sweep_integer``
   * - Spread on for two triangle periods
     - LOCK held, 292 to 299 ones against 320, changes of at most 5
     - ``hold_spread``
   * - Integer mode, the oscillator's curve swept by the same triangle, centred, for two periods
     - LOCK held, 247 to 254 ones against 256, changes of at most 5
     - ``hold_sweep_integer``

Integer mode has no spread, and there an oscillator frozen at 2.400 GHz is in lock, so the integer cases sweep the oscillator instead. The test record of bench ``logic`` gives an offset current of 0.091 of the pump current at its locked code, where the pump gives about 0.13, so its locked counts sit about 16 ones lower than a record of bench ``blocks`` would put them.

Swing tracking
--------------

While locked, the sequencer follows the tank's swing over temperature with the tail code. Every 320 ns it samples AMP_HI. After three low samples in a row it steps the code up. After a number of high samples in a row it steps the code down on trial and samples AMP_HI again 120 ns later: high keeps the code and tries the next one a period later, low puts the code back up. That number is 16 (5.12 us) at first and after a kept trial. Each refused trial doubles it, up to 512 (164 us), and from there a pseudo-random count of 1 to 127 from a 7-bit LFSR is added. At a steady temperature the code therefore leaves its trip code for 120 ns once every 164 to 205 us, at no fixed rate. A code override stops the tracking.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - Source (development runs of 2026-12-23)
   * - Swing after tracking, calibrated at 125 C and locked at -40 C
     - 0.4960 V, code 136 to 114 in 14.9 us (frozen code 0.5886 V)
     - bench ``tracking``, transistors, row ``swing_tracking``
   * - Swing after tracking, calibrated at -40 C and locked at 125 C
     - 0.4969 V, code 115 to 136 in 25.4 us (frozen code 0.4154 V)
     - bench ``tracking``, transistors, row ``swing_tracking``
   * - Swing over a ramp from 125 to -40 C, and from -40 to 125 C, in 150 us
     - 0.4876 to 0.5213 V, and 0.4828 to 0.4979 V
     - bench ``logic``, model, cases ``tracking_cool`` and ``tracking_heat``
   * - Frequency step of one tail code at the trip, in each band
     - -202.6 to +85.5 kHz, largest in band 12
     - bench ``blocks``, transistors with the extracted bank, from the calibration's runs at the trip code and the one below
   * - Largest sideband of the trials at a steady temperature
     - -69.2 dBc at 342 kHz, band 12
     - bench ``blocks``, model, row ``tracking_spur`` (at most -40 dBc)

The sideband treats each trial as a frequency step of one code's pushing for 120 ns, bounds the pseudo-random trials as a periodic train at the shortest interval, and takes each line of that train's phase through the loop's gain 1 / (1 + G) from the oscillator's phase to the output, in the band's own loop. The same computation with a trial every 5.12 us, the rule of earlier editions, gives -39.3 dBc at 382 kHz in band 12, which would miss the row. At ss and ff the row gives -67.8 dBc at 415 kHz (band 8, pushing -254.4 to +127.2 kHz a code) and -70.5 dBc at 403 kHz (band 7, -138.4 to +201.3 kHz), in development runs of bench ``blocks`` on the same day.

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
   * - PHS
     - out
     - Decision of the phase monitor, taken at each rising edge of REFCLK and held until the next (see Phase monitor).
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
     - Pump current code: 100, 141, 200 or 283 uA (measured at tt: up 100.9, 146.1, 198.8, 281.0 uA, down 101.0, 146.1, 199.0, 281.2 uA; bench ``blocks``).
   * - OFS
     - in
     - Offset current for fractional mode, about Icp/7.6 (13.2 to 36.7 uA at tt), sinking from the pump output so that UP leads.
   * - FORCE
     - in
     - Stops the pump and ties the pump node, C1 and VTUNE to the calibration voltage VCAL (0.818 V at tt, from a resistor of its own). While FORCE is on with both clocks running, VTUNE stays within 0.28 mV of VCAL (bench ``force``, tt).
   * - P0 to P3
     - in
     - Modulus P of the divider (modulus 16 + P, so 16 to 31).
   * - PD
     - in
     - Power-down, asserted high, from the logic's register bit (see Power-down).
   * - VDD, VSS
     - supply
     - 1.8 V ±5 %.

Logic ports
-----------

The logic is the module ``snorel_ctrl`` (``rtl/``). Its outputs B, D, ICP, OFS, FORCE, PD and P drive the analog top's pins of the same names, and it takes CLKDIV, AMP_HI and PHS from the analog top.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - REFCLK
     - in
     - 1
     - 100 MHz reference, the clock of the registers, sequencer and counters (rising edge).
   * - CLKDIV
     - in
     - 1
     - Divided clock from the analog top. It clocks the MASH, the triangle generator and the reference monitor.
   * - rst_n
     - in
     - 1
     - Reset, asserted low. It takes effect at once, and each clock domain releases it on the second rising edge of its own clock, so you can release it at any time.
   * - AMP_HI
     - in
     - 1
     - Detector comparator output from the analog top, synchronised to REFCLK inside the logic.
   * - PHS
     - in
     - 1
     - Phase monitor's decision from the analog top, taken at each rising edge of REFCLK and held until the next, synchronised to REFCLK inside the logic.
   * - reg_address
     - in
     - 8
     - Register address.
   * - reg_write
     - in
     - 1
     - Write strobe, sampled on the rising edge of REFCLK.
   * - reg_write_data
     - in
     - 8
     - Write data.
   * - reg_read_data
     - out
     - 8
     - Read data, one REFCLK cycle after the address.
   * - B
     - out
     - 4
     - Band code, to B3 to B0 of the analog top.
   * - D
     - out
     - 8
     - Tail current code, to D7 to D0.
   * - ICP
     - out
     - 2
     - Pump current code, to ICP1 and ICP0.
   * - OFS
     - out
     - 1
     - Pump offset current, on while the MASH runs with CONTROL bit OFFSET set and FORCE off.
   * - FORCE
     - out
     - 1
     - Holds the filter at VCAL during calibration.
   * - P
     - out
     - 4
     - Divider modulus word, launched on the falling edge of CLKDIV, to P3 to P0.
   * - LOCK
     - out
     - 1
     - High while locked, as STATUS bit LOCK. It also falls at once when REFCLK stops.
   * - PD
     - out
     - 1
     - Power-down, asserted high, to PD of the analog top. It follows CONTROL bit POWER_DOWN one REFCLK cycle later, is high during reset and falls within four REFCLK cycles after reset is released, as the sequence starts.

Modulus timing
--------------

Every divider cell reads its bit of P between 8 and 15 oscillator cycles after the falling edge of CLKDIV, so the logic must launch all four bits of P together from a register on the falling edge of CLKDIV, and the bits must reach the divider's pins 0.2 to 2.0 ns after that edge. CLKDIV is low for 8 + (P mod 8) oscillator cycles and high for 8 + 8 P3 cycles. The logic launches P from a register on the falling edge of CLKDIV, and the flow constrains the window at its slow and fast views. In the routed logic P arrives 1.29 to 1.56 ns after the edge at the slow view and 0.43 to 0.55 ns at the fast view, with the edge taken at the logic's CLKDIV pin (bench ``flow``, routed layout with extracted parasitics, development run of 2026-12-23 with ``make flow``). The modulator holds P at 0 while reset is asserted, and in fractional mode it gives P = 7 for five cycles after reset is released.

Oscillator
----------

Bench ``blocks`` takes the tuning curve of each of the 16 bands over the control window, calibrates the amplitude in every band with the transistor detector and comparator, and records the worst device voltage over band search, calibration and lock. The figures below come from bench ``blocks`` at tt, ss and ff on the design with the tail reference change, in development runs of 2026-12-23 with ``signoff sim`` (schematic with the extracted bank).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Range over the window (rows ``range_low``, ``range_high``)
     - 2.175 to 2.677 GHz
     - 2.060 to 2.541 GHz
     - 2.301 to 2.822 GHz
     - at most 2.34, at least 2.46 GHz
   * - Control window
     - 0.40 to 1.40 V
     - 0.40 to 1.31 V
     - 0.40 to 1.49 V
     -
   * - Calibration voltage VCAL
     - 0.818 V
     - 0.826 V
     - 0.818 V
     -
   * - Smallest band overlap (row ``band_overlap``)
     - 2.29 steps
     - 1.68 steps
     - 2.91 steps
     - at least 0.333
   * - Gain at VCAL, over the bands (slope of the model's curve)
     - 83 to 126 MHz/V
     - 73 to 115 MHz/V
     - 92 to 135 MHz/V
     -
   * - Swing after calibration, every band (row ``swing``)
     - 0.485 to 0.500 V
     - 0.484 to 0.493 V
     - 0.485 to 0.503 V
     - 0.45 to 0.55 V
   * - Trip codes, band 0 to band 15
     - 104 to 143
     - 137 to 206
     - 79 to 98
     -
   * - Band drift at fixed VTUNE between temperature ends
     - +1.5 MHz at -40 C, -1.0 MHz at 125 C
     - +6.1 MHz at -40 C
     - -0.3 MHz at 125 C
     -
   * - Drift reach margin (own row ``drift_reach``)
     - 405 mV
     - 399 mV
     - 372 mV
     - at least 0
   * - Worst tank device voltage (own row ``tank_stress``)
     - 1.742 V
     - 1.778 V
     - 1.702 V
     - at most 1.95 V
   * - Worst varactor device voltage (nfet_01v8_lvt, gate to drain)
     - 1.435 V
     - 1.338 V
     - 1.499 V
     - at most 1.95 V

The worst tank device is the pair's NMOS, drain to source, in band 15 at the top of the window, and the worst varactor device is a device of the high section, in band 15 at the bottom of the window. The varactor has three sections with staggered C-V curves, and its gate bias VVB comes from a Vgs multiplier that falls with the varactor thresholds (1.528 V at tt, 27 C, bench ``bias``), so a band holds its frequency at fixed VTUNE over temperature and a band chosen at one temperature end still locks at the other. Within a band the gain changes by at most 1.29, 1.32 and 1.38 times over VCAL ± 0.3 V at tt, ss and ff, on the model's curve through the five measured points.

.. image:: tuning_curves.png

Tuning measurement
~~~~~~~~~~~~~~~~~~

Each point of a tuning curve is a run of its own at the band's trip code, and the point at VCAL is the calibration's own run with VTUNE held by FORCE. A point off VCAL settles for 4 ns and reads the frequency over the next 8 ns from the zero crossings of TP - TN. The time step gives 50 steps a cycle at the expected frequency with 3 to 8 % to spare. From the operating point the tail, the detector and the varactor gates would take 30 ns or more to settle, so each run starts its slow nodes by .ic, as follows.

- The tail, the calibration voltage and the detector's nodes start where the nearest earlier run left them, averaged over whole carrier cycles.
- VB, VVB, TAP, VF and the pair's gates start at the operating point of the run's temperature, which is where they settle whatever the tank does.
- Each varactor gate, and VTUNE where FORCE does not hold it, starts at its level less the start-up shift that the nearest run showed. The swing that builds up from rest moves their mean through the varactor's nonlinear capacitance (about -8 mV on the middle gates and -13 mV on the high ones at tt), and their resistors take 18 to 60 ns to remove it.

Against runs of 300 ns from the operating point at the same band, code, VTUNE and time step, read over their last 12 ns, the bench reads band 0 at tt (code 104), band 15 at tt (code 143) and band 15 at ss (code 206) within 0.05 MHz at VCAL (a development script around the bench's own functions, not kept in the project). With presets carried along the chain of runs instead, band 0 read 7.5 MHz high at tt and band 15 3.4 MHz high at ss (Design failures, "Start-up shift carried along the chain").

Switched bank
-------------

The bank is the one drawn block. Its 15 units are repeated cells of one drawing, each mirrored about its switch so that TP and TN see the same wiring, and placed in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 (the bit that each unit serves), which centres every bit on the middle unit. The fixed capacitor sits at one end and the bias pull-ups at the other. The layout is drawn by ``layout/cap_bank.py`` (``make layout``) and passes the kit's KLayout DRC deck and Magic's full rules with no error, and LVS against ``spice/cap_bank.spice`` (``signoff run signoff/cap_bank.toml``). Bench ``bank`` measures the differential capacitance at 2.4 GHz of every code on the extraction, with TP and TN at VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Capacitance, code 0 to code 15
     - 936.9 to 1401.1 fF
     - 1042.9 to 1579.5 fF
     - 836.9 to 1233.5 fF
     -
   * - Mean step
     - 30.94 fF
     - 35.77 fF
     - 26.44 fF
     -
   * - Largest step error (row ``bank_step``)
     - 0.010 LSB
     - 0.009 LSB
     - 0.012 LSB
     - at most 0.5 LSB
   * - Least Q over the codes
     - 70.1
     - 39.7
     - 92.3
     -

The drawn bank is 174.0 by 37.1 um (6,459 um2, ``cap_bank.area_um2``), with 556 fF of extracted wiring capacitance (``cap_bank.wiring_fF``). The extraction first measured 92 fF more than the schematic at code 0, so the fixed capacitor was cut from 20.9 to 19.85 um a side. The band centres at VCAL before and after the bank was put back into the loop are given below (bench ``blocks``; before, the schematic bank with 15 fF of estimated tank wiring a side, from single runs of the design of the second cut on 2026-12-22; after, the clean-clone CI run of the third cut on 2026-12-22). The gain is taken from the tuning-curve points on either side of VCAL.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 to band 15 at VCAL, before
     - After
     - Mean step, before and after
     - Gain at VCAL, before and after
   * - tt
     - 2.602 to 2.195 GHz
     - 2.612 to 2.208 GHz
     - 27.2, 26.9 MHz
     - 77 to 128, 76 to 125 MHz/V
   * - ss
     - 2.476 to 2.073 GHz
     - 2.493 to 2.091 GHz
     - 26.9, 26.8 MHz
     - 69 to 115, 70 to 114 MHz/V
   * - ff
     - 2.738 to 2.327 GHz
     - 2.740 to 2.337 GHz
     - 27.4, 26.8 MHz
     - 91 to 140, 87 to 134 MHz/V

The pump table was sized again from the new records (``make icp-limits``: 1161, 956 and 759 in place of 1146, 959 and 752), and the drift reach of own row ``drift_reach`` was measured again: 387, 380 and 359 mV to spare at tt, ss and ff, against 298, 251 and 442 mV before.

.. image:: cap_bank_layout.png

Loop
----

.. list-table::
   :header-rows: 1

   * - Element
     - tt
     - ss
     - ff
     - Run
   * - R1, C1
     - 6.565 kOhm, 165.3 pF
     - 7.854 kOhm, 184.6 pF
     - 5.489 kOhm, 146.9 pF
     - netlist values read by bench ``blocks``
   * - C2
     - 11.04 pF
     - 12.34 pF
     - 9.80 pF
     - bench ``blocks``
   * - R3, C3
     - 6.796 kOhm, 2.011 pF
     - 8.130 kOhm, 2.256 pF
     - 5.681 kOhm, 1.779 pF
     - bench ``blocks``, development runs of 2026-12-23
   * - Load on the pump node (idle pump and wire)
     - 0.223 pF
     - 0.202 pF
     - 0.236 pF
     - bench ``blocks``, development runs of 2026-12-23
   * - Load on VTUNE (varactor with the tank running, coil and wire)
     - 0.693 pF
     - 0.677 pF
     - 0.723 pF
     - bench ``blocks``, development runs of 2026-12-23
   * - Phase detector reset pulse
     - 217 ps
     - 273 ps
     - 162 ps
     - bench ``blocks``
   * - Divider delay, oscillator to CLKDIV
     - 767 ps
     - 967 ps
     - 623 ps
     - bench ``blocks``

The pump reference is a temperature-independent voltage over a resistor of R1's type, so Icp x R1 stays within 1.1 % of its 27 C value from -40 to 125 C at tt, ss and ff (bench ``bias`` at each corner and temperature).

The model's filter carries both loads of the table, which sit beside C2 and C3. The load on the pump node is taken with the pump idle at every ICP code, with OFS off and on, and the largest is kept. The load on VTUNE is taken in the band that holds 2.4 GHz, at the VTUNE that gives 2.4 GHz, with the tank running at its calibrated code: VTUNE is stepped by 40 mV, and the charge that follows is fitted with a part that follows at once and a tail of 14 to 59 ns from the varactor gates' bias network. The runs end 150 ns after the step, and at most 0.5 % of the load (at ss) lies beyond them. The settled value is used, which is the load up to the loop's crossover and slightly more than it is near the output pole. The load was not measured at other VTUNE points or in other bands. R3 is sized against C3 and the load on VTUNE together, which puts the output pole at 8.7 MHz at tt and 6.6 MHz at ss.

With the ICP table above, the model gives a closed-loop -3 dB bandwidth of 0.81 to 1.20 MHz and a phase margin of 49.4 to 55.3 degrees at VCAL in every band at every corner (rows ``bandwidth``, 0.7 to 1.4 MHz, and ``phase_margin``, at least 45 degrees), and 0.75 to 1.21 MHz with at least 51.2 degrees at the VTUNE extremes that band choice, spread and drift allow (own rows ``bandwidth_extremes`` and ``phase_margin_extremes``). Phase margin counts half a reference period of sampling delay. These figures come from the model fed by bench ``blocks`` at tt, ss and ff on the design with the tail reference change, in development runs of 2026-12-23 with ``signoff sim`` (schematic, extracted bank). The least phase margin is at ss in band 9 at VCAL.

The loop's response to a phase step of about 200 ps is run on transistors at tt (bench ``lock``) and with a behavioural oscillator and divider fitted at each corner around the transistor phase detector, pump and filter (bench ``loop``). Each run is judged on its last 20 reference cycles, the judged window. The settled level is the mean phase error over the window, and the step is the first error less that level. A run has settled when every error in the window lies within 2 % of the step from the level and a straight line fitted to the window drifts by less than 2 ppm. Each run takes the number of cycles at which the model's response to the same step meets this criterion with half of each limit, computed from the run's own corner record before the run starts, and a bench whose run has not settled by then fails. The settling times run from the step to the first reference edge after which every error stays within 20 ps, or within 2 % of the step, of the level.

In bench ``lock`` the whole top runs in integer mode in band 7, with the extracted bank, from a step placed after a pre-run of 0.36 us with the filter held. Its frequency error is taken from the tank's zero crossings over the window (row ``lock_typical``, at most 100 ppm), its phase error is the largest in the window (row ``lock_typical_phase``, at most 50 ps), and the model's response is compared with the whole run (row ``agree_typical``, at most 20 %). In bench ``loop`` the frequency error is the window's drift (row ``lock_corners``), and the model is compared with the whole settling run (row ``agree``). The figures below come from development runs of 2026-12-23 with ``signoff sim``, the transistor runs from the schematic with the bank extracted.

Each of the two benches takes the band, tail code and tuning curve from its own run of the calibration, and measures the loads of the filter in its own runs, the load on the pump node from its AC runs of the idle pump and the load on VTUNE from two runs of the oscillator in the chosen band at the VTUNE of 2.4 GHz, one with a 40 mV step. Its corner record carries both, so the model that sets its cycle count and that it is compared with has them beside C2 and C3. Bench ``lock`` holds its two load runs 100 ns after the step instead of 150 ns, because the load's tail is 26 to 30 ns at tt.

.. list-table:: Loads measured by benches ``lock`` and ``loop``
   :header-rows: 1

   * - Bench, corner
     - Pump node
     - VTUNE
   * - ``lock``, tt
     - 0.223 pF
     - 0.697 pF
   * - ``loop``, tt
     - 0.223 pF
     - 0.695 pF
   * - ``loop``, ss
     - 0.202 pF
     - 0.678 pF
   * - ``loop``, ff
     - 0.236 pF
     - 0.723 pF

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles (model, run)
     - To 20 ps
     - To 2 %
     - Level
     - Frequency error
     - Phase error
     - Model against run
     - CPU time
   * - Whole loop, tt
     - 354, 405
     - 1.08 us
     - 1.52 us
     - +6.63 ps
     - -0.09 ppm
     - 6.64 ps
     - 8.63 %
     - 2,031 s
   * - Behavioural, tt
     - 348, 402
     - 1.27 us
     - 2.41 us
     - +7.83 ps
     - -0.94 ppm
     - 7.92 ps
     - 4.45 %
     - 95 s
   * - Behavioural, ss
     - 386, 468
     - 1.14 us
     - 2.78 us
     - +14.01 ps
     - -0.23 ppm
     - 14.11 ps
     - 7.84 %
     - 101 s
   * - Behavioural, ff
     - 292, 315
     - 1.42 us
     - 2.18 us
     - +4.29 ps
     - -1.34 ppm
     - 4.47 ps
     - 2.69 %
     - 71 s

The CPU time of the whole loop is that of the whole bench, and that of a behavioural run is its settling run's. Bench ``lock`` at tt took 2,031 CPU-s: presets 56, parts 13, loads 52, pre-run 174 and the 405 cycles after the step 1,736, against 2,050 before the loads were measured (presets 159, parts 13, pre-run 180 and 407 cycles 1,699). Its budget is 30 CPU-minutes on one core, which it misses, because the 405 cycles after the step take about 4.2 to 4.4 CPU-s each (Design failures, "Bench lock over its CPU time"). Bench ``loop`` took 562, 563 and 557 CPU-s at tt, ss and ff.

The whole loop's phase error lies above the model's from the first cycles on, by up to 24 ps at 1.35 us, and the difference then falls to 7 ps by the end. That is the oscillator following VF, the gate bias of the middle and high varactor sections behind its 125 kOhm and 8 pF filter. The operating point puts VF at VVB, but with the tank running VF rises by 7.0 mV over the 4 us after the step, against 0.44 mV on VVB, and is still rising by about 0.7 mV a microsecond at the end. At a fixed VTUNE that moves the oscillator by -216 ppm (-72 MHz/V from the sensitivities below). Fed through the model's response, the move gives +14.8, +20.2, +21.5, +19.7 and +15.1 ps at 0.5, 1, 1.5, 2 and 2.5 us, against +14.2, +22.4, +23.1, +17.7 and +12.3 ps between the whole loop and the model (VF, VVB, TAP and VB saved in the run of the table). In a locked IP the tank has run through calibration for tens of microseconds before the loop closes, so VF has settled, and the bench's pre-run of 0.36 us is too short for that (Design failures, "Gate bias filter settling in the lock run"). The whole loop at tt ends at a phase offset of +6.63 ps, part of which holds C1's ramp while VF still rises, and the behavioural runs settle to +4.3 to +14.0 ps, while the model's own offset is +0.1 ps. Ten transistor reference cycles from +200 and -200 ps count 24 oscillator cycles between every pair of CLKDIV edges at tt, ss and ff, and move VTUNE by 0.987 to 1.035 times the model's move, with the sign of the phase error (rows ``lock_count`` and ``lock_sign``, bench ``loop``).

.. image:: lock_transient.png

Phase noise and jitter
----------------------

These figures are estimates, because ngspice has no periodic noise analysis. They come from bench ``blocks`` at tt, ss and ff on the design with the tail reference change, in development runs of 2026-12-23 with ``signoff sim`` (schematic with the extracted bank), and the clean-clone sign-off run of the results table gives the same free-running phase noise at 1 MHz, figure of merit and jitter at every corner to the digits shown (rows ``jitter`` and ``fom_stretch``). Figures in parentheses come from the runs before the tail reference change.

The oscillator's noise has two parts. Noise that enters the tank as a current is converted by the impulse sensitivity function (ISF) of the calibrated oscillator, in the band that the calibration picks for 2.4 GHz. The ISF comes from 24 charge kicks of 0.2 % of the tank's charge swing, ten cycles apart, against an unkicked twin run at 200 steps a cycle, and the device noise from ``.noise`` at 16 frozen states of the cycle. Flicker noise is converted through the ISF's mean. Noise that moves the frequency through a bias is counted at the nodes where it does so: the gates of each varactor section, the pair's gates (moved through VB) and the tail DAC's reference (IDAC). Each node's sensitivity is measured at the locked point by two transient runs, one with the node moved by 5 mV, with REFCLK held low and the frequency read from the same zero crossings as the tuning curves. The pair and the tail act through the swing and are read after 40 cycles, and a varactor gate acts at once and is read after 10. The low-frequency noise of every bias device (VVB's Vgs multiplier, the TAP ladder, each section's gate resistors, the VB string, the PTAT reference and the tail reference) is then taken from ``.noise`` at four of the frozen states, summed through the sensitivities so that noise shared by several nodes adds in amplitude, and turned into phase noise as K^2 Sv / f^2. Its share near DC is left out of the device groups so that it is counted once.

.. list-table:: Sensitivities at the locked point (MHz/V)
   :header-rows: 1

   * - Node
     - tt (band 7)
     - ss (band 3)
     - ff (band 12)
   * - Low varactor section's gates, on TAP
     - -13.8
     - -11.8
     - -22.1
   * - Middle section's gates, on VF
     - -21.2
     - -20.1
     - -19.1
   * - High section's gates, on VF
     - -51.7
     - -55.5
     - -41.6
   * - Pair's gates, moved through VB
     - +1.1
     - -0.5
     - +3.2
   * - Tail reference (IDAC)
     - -59.6
     - -98.6
     - -18.2

The three sections add to 86.7, 87.4 and 82.8 MHz/V, against a tuning-curve slope of 105.7, 107.1 and 99.0 MHz/V at the same VTUNE in the same runs. Noise on VTUNE itself is counted by the loop model with the whole slope.

Gate bias filter
~~~~~~~~~~~~~~~~

VVB comes from a Vgs multiplier with about 10 kOhm of output resistance, and at 1 MHz it carries 89, 106 and 75 nV/rtHz at tt, ss and ff (95, 109 and 85 nV/rtHz in the earlier runs of this section). It used to reach the middle and high sections' gates directly, and from there it dominated the phase noise. Those sections now take their bias from VF, which follows VVB through 125 kOhm and 8 pF inside the varactor. The gate resistors draw no DC current, so VF sits at VVB and a settled oscillator keeps its frequency: in band 7 at VTUNE 1.0 V at tt, after 300 ns from the operating point, the two varactors run 0.2 MHz apart (a development script around the bench's own functions, not kept in the project). Every loop row of bench ``blocks`` stays met at tt, ss and ff with the filter. At 1 MHz the middle gates now carry 44, 53 and 37 nV/rtHz (their own 112 kOhm resistors), against 101, 115 and 90 nV/rtHz without the filter.

The filter costs 3,994 um2 of MIM plate and a 138 um strip of res_high_po, which puts the oscillator core, varactor and tail DAC at about 25,400 um2 in the area estimate (``make area``). It settles with a time constant of 1.6 us at tt and 2.1 us at ss. VVB's feed now shares the tail reference's filter (next section), so VVB and VF settle later than before. From a supply step, VF is 0.06 mV (tt) and 0.53 mV (ss) below its final level at 18 us, when band search counts its first band, which moves the frequency by about 40 kHz at ss, against 0.03 and 0.26 mV before (a development deck of the bias block, varactor and tail DAC, not kept in the project). During the calibration of band 8, 10 to 13 us after the bias starts, VF is 24 to 6 mV low at ss. By the swing's change in the sensitivity runs, where 0.56 V on VF moved the swing by about 1 %, that leaves the swing within 0.05 % at a given code.

Tail reference
~~~~~~~~~~~~~~

The swing, and with it the frequency, follows the tail current, so the noise of the tail DAC's reference and of the PTAT reference that feeds it reaches the phase noise through IDAC (table above). Most of the reference's noise at 1 MHz is the flicker noise of the DAC's reference diode, which therefore runs at 400 uA on sixteen source fingers (less 4 %), from an output of the bias block eighty units wide. The PTAT core's noise reaches that output through its gate line, so the output and VVB's feed take the gate line through 25 kOhm and a 4 pF PMOS capacitor to VDD, a first-order low-pass at 710 kHz at tt (630 kHz at ss, 790 kHz at ff). The DAC's own gate line stays on its diode. Its sources give up or take back gate charge at every code step, and a filtered gate line would hold that charge through the next steps of calibration (Design failures, "Tail reference filtered on the DAC's gate line").

The filter's charge is drawn through the PTAT core's gate line, so every output of the bias block takes about 5 us to settle from a supply step and the tail current up to 7 us. The sequencer waits 10 us after the bias starts before it calibrates band 8, which still ends before the 16 us that band search waits for the loop filter, so band search and the loop's closure keep their times. Bench ``vco_dac`` times the tail current from a supply step with the real bias block and its code held at 128, and then over the code steps of a calibration and of tracking: up by 16 every 120 ns from 0 to 144, back to 129, up by one to 132, a trial step down and back, and steps 320 ns apart.

.. list-table:: Tail reference (bench ``vco_dac``, and bench ``bias`` for the power, development runs of 2026-12-23 with ``signoff sim``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reference current into the DAC's diode
     - 402 uA
     - 437 uA
     - 395 uA
   * - DAC step
     - 25.45 uA
     - 27.49 uA
     - 25.00 uA
   * - Tail current within 0.1 % of its level after a supply step
     - 6.25 us
     - 6.96 us
     - 5.55 us
   * - Largest error at the end of a code step
     - 0.0006 steps
     - 0.0005 steps
     - 0.0009 steps
   * - Bias block power
     - 1.75 mW
     - 1.70 mW
     - 1.92 mW

At the four crossings of the Crossings document it settles in 5.86 to 7.03 us, the longest at ss, -40 C, 1.71 V with high passives (bench ``vco_dac``). On the design before the change the same bench gives 2.04 us at tt, against the 2 us wait of that design, and the bias block took 1.12 mW at tt. The larger reference and the filter add about 1,300 um2 of gate area (the PMOS capacitor 600 um2, the bias output 640 um2), which the area estimate, built from MIM plates, does not show.

Results
~~~~~~~

.. list-table:: Phase noise (dBc/Hz at 1 MHz) and jitter with the tail reference change, and before it in parentheses where it moved
   :header-rows: 1

   * - Figure (estimate)
     - tt
     - ss
     - ff
     - Limit
   * - Band and tail code of the run
     - 7, 123
     - 3, 152
     - 12, 94
     -
   * - Free-running phase noise at 1 MHz
     - -117.5 (-115.5)
     - -115.3 (-111.3)
     - -118.9 (-117.5)
     -
   * - All devices of the cycle
     - -122.1
     - -120.0
     - -124.2
     -
   * - Devices: pair, coil loss, tail DAC, bank
     - -123.5, -129.2, -135.9, -139.4
     - -121.3, -126.7, -135.8, -137.7
     - -125.5, -131.5, -136.4, -142.5
     -
   * - Devices: loads (buffers, detector), varactor, bias
     - -144.5, -148.3, -152.4
     - -144.0, -147.4, -152.4
     - -145.1, -149.2, -153.0
     -
   * - PTAT reference, through IDAC and VVB
     - -128.2 (-122.1)
     - -123.2 (-116.0)
     - -133.8 (-125.0)
     -
   * - Tail reference (IDAC diode and its mirror)
     - -128.3 (-121.4)
     - -123.5 (-115.3)
     - -139.2 (-129.7)
     -
   * - VVB's Vgs multiplier and the filter resistor
     - -123.2
     - -123.9
     - -122.3
     -
   * - Gate resistors: high, middle, low section
     - -126.8, -128.8, -138.5
     - -124.2, -127.7, -138.3
     - -130.6, -131.2, -135.6
     -
   * - TAP ladder; VB string with the pair's gate resistors
     - -137.1, -156.6
     - -138.7, -162.8
     - -132.6, -149.2
     -
   * - Core and tail power
     - 5.61 mW
     - 7.01 mW
     - 4.51 mW
     -
   * - Figure of merit at 1 MHz (row ``fom_stretch``)
     - -177.6 (-175.6)
     - -174.5 (-170.4)
     - -180.0 (-178.5)
     - at most -176 (stretch)
   * - Jitter, 10 kHz to 100 MHz (row ``jitter`` at ss)
     - 1.46 ps (1.49 ps)
     - 1.50 ps (1.62 ps)
     - 1.47 ps (1.48 ps)
     - at most 2.5 ps at ss

The figure of merit meets its stretch row at tt and ff and misses it at ss by 1.5 dB. Row ``fom_stretch`` is a stretch row: the bench prints the miss, and it gates nothing. The core and tail power leaves out the bias block, and counted with the DAC's reference current (0.44 mA at ss) the figure of merit at ss would be about 0.4 dB higher. At ss the tail reference and the PTAT reference now sit about 3 dB below the cycle's devices, where before the change they led at -115.3 and -116.0 dBc/Hz. The largest single sources at ss are now the pair (-121.3 dBc/Hz), the PTAT reference (-123.2), the tail reference (-123.5), VVB's Vgs multiplier (-123.9) and the high section's gate resistors (-124.2). The estimate that left the bias nodes out gave -179.1 dBc/Hz at ss (clean-clone sign-off run of 2026-12-22).

At ss the jitter estimate is made of the pump's noise 1.35 ps, the oscillator 0.55 ps, R3 0.27 ps, the MASH 0.18 ps, R1 0.15 ps and the reference 0.08 ps, and the folding of the MASH's noise by the pump mismatch adds less than 0.001 ps with the offset current on. Of the oscillator's 0.55 ps the PTAT reference gives 0.34 ps, VVB 0.30 ps, the pair 0.17 ps and the tail reference 0.16 ps. The PTAT reference keeps more of the jitter than its level at 1 MHz suggests, because below the filter's corner its noise is what it was (-102.2 dBc/Hz at 300 kHz, against -109.0 for the tail reference), and the loop passes part of the oscillator's noise there. The pump term is mostly the offset current, which conducts in every cycle, and the longer UP pulse that it causes (1.33 ns a cycle). The reference is taken as a -150 dBc/Hz white floor, an assumption of this datasheet and not a measurement. Jitter is integrated from 10 kHz to 100 MHz with the MASH at fraction 0.999 run through the measured up and down currents, and spread off. The estimate takes the noise above three times the carrier at the density found there, and it counts the low-frequency noise of the tail DAC's output sources only through the ISF. Their pull on the frequency through the swing is left out. By the DAC's mirror ratio (about 9 at ss) it should be about a ninth of the reference diode's share in power, some 10 dB below the tail reference.

The plot below gives the free-running oscillator's phase noise by source at ss, bias nodes dashed, and the locked loop's jitter by source at each corner, with the bias nodes' share of the oscillator's jitter as a bar of its own.

.. image:: phase_noise.png

Reference spur
--------------

Bench ``pump`` locks the phase detector, pump and filter at ss with the sample's mismatch and no trim, at the pump code that the calibration picks for the locked band, in integer mode and in fractional mode with the offset current on and the divided edge moved by the MASH sequence. The spur comes from the ripple of VTUNE at 100 MHz and its harmonics through the oscillator gain measured in the same bench. Over the nominal run and 8 mismatch samples the worse of the two modes gives |row/ref_spur/least:.1f| to |row/ref_spur/greatest:.1f| dBc (row ``ref_spur``, at most -40 dBc, and ``ref_spur_stretch``, -45 dBc). In the nominal run the fractional mode gives |pump/ss/spur_fractional_dbc:.1f| dBc and the integer mode |pump/ss/spur_integer_dbc:.1f| dBc, with |pump/ss/kvco_mhz_per_v:.1f| MHz/V of gain in band |pump/ss/band:.0f|, and the pump's up and down currents differ by |pump/ss/icp_mismatch_pct:+.2f| %. The fractional spur is the offset current's sawtooth (|pump/ss/ripple_fractional_uv:.0f| uV at 100 MHz in the nominal run). The pump's dummy node stays within |row/dummy_tracking/least:.1f| to |row/dummy_tracking/greatest:.1f| mV of the output while UP or DN is asserted (own row ``dummy_tracking``, at most 100 mV). Halving R3 for the loads on the filter (section Loop) raised the nominal spur at ss by about 6 dB, from -83.2 dBc in the run of 2026-12-22 to -77.2 dBc in a development run of bench ``pump`` without mismatch samples on 2026-12-23.

Supply pushing
--------------

The oscillator's frequency moves with VDD at a fixed VTUNE, because VDD feeds the bias block, the tail DAC, the varactor's gate bias and the coil's centre tap. Bench ``pushing`` (``make pushing``, outside CI) runs the oscillator with its real bias, loads, detector and comparator as bench ``blocks`` does, with the logic's levels moving with VDD too. It calibrates every band at the corner and holds each at its trip code, at the VTUNE that gives 2.4 GHz where the band reaches it inside the window and at mid window otherwise. The frequency is read at VDD and at VDD +/- 50 mV, each point run again from where its last run left off until two runs agree within 10 kHz or four runs are made, and the pushing is the change between the two moved supplies over 100 mV.

.. list-table:: Supply pushing in MHz/V (``make pushing``, development run of 2026-12-23, schematic with the extracted bank); bold where the band is held at the VTUNE of 2.4 GHz, the others at mid window
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - -1.96
     - -5.86
     - +0.85
   * - 1
     - -2.33
     - -6.45
     - +0.43
   * - 2
     - -2.68
     - **-4.60**
     - +0.05
   * - 3
     - -3.01
     - **-7.92**
     - -0.32
   * - 4
     - -3.36
     - **-6.42**
     - -0.75
   * - 5
     - -3.61
     - -8.33
     - -1.05
   * - 6
     - **-2.45**
     - -8.77
     - -1.40
   * - 7
     - **-3.79**
     - -9.07
     - -1.71
   * - 8
     - **-7.49**
     - -9.60
     - -2.22
   * - 9
     - -4.76
     - -9.87
     - -2.43
   * - 10
     - -4.95
     - -10.11
     - -2.66
   * - 11
     - -5.14
     - -10.36
     - **-2.14**
   * - 12
     - -5.36
     - -10.56
     - **-2.33**
   * - 13
     - -5.53
     - -10.72
     - **-5.38**
   * - 14
     - -5.68
     - -10.93
     - **-7.57**
   * - 15
     - -5.78
     - -11.06
     - -3.71
Note that the bench reports a failure at every corner, because 8, 6 and 14 of the 48 points at tt, ss and ff still moved by more than 10 kHz in their fourth run, most of them in the bands held at 2.4 GHz (up to 80 kHz a run in band 14 at ff). The drift is alike at both moved supplies within a few kHz in most of them, so it largely cancels in the pushing, but you should read each figure as good to a few tenths of a MHz/V, and the figures at ff in bands 0, 13 and 14 as less certain (Design failures, "Moved-supply runs started from another band"). The sweep took 1,289, 941 and 1,155 CPU-s at tt, ss and ff.

Supply ripple
~~~~~~~~~~~~~

Ripple of peak amplitude V at frequency f modulates the oscillator by Kpush V, an index of Kpush V / f. The loop passes the oscillator's own phase to the output through the error transfer 1 / (1 + G) of the sampled loop model, at the band's gain, pump code and VTUNE with the measured loads, and each sideband lies at 20 log10(Kpush V |1 / (1 + G)| / 2f) dBc. The table gives 10 mV at 1 and 10 MHz for the band that band search picks for 2.4 GHz, with the pump, filter, divider delay and loads measured by bench ``pushing`` in the same run. The figure counts the oscillator's pushing alone. Ripple that reaches the output through the divider's delay, the phase detector or the pump was not simulated.

.. list-table:: Sidebands of 10 mV of supply ripple (model, from bench ``pushing``'s measurements in the same run)
   :header-rows: 1

   * - Corner
     - Band for 2.4 GHz
     - Pushing (MHz/V)
     - Error gain at 1 MHz
     - Sideband at 1 MHz (dBc)
     - Error gain at 10 MHz
     - Sideband at 10 MHz (dBc)
   * - tt
     - 7
     - -3.79
     - 1.340
     - -31.9
     - 1.007
     - -54.4
   * - ss
     - 3
     - -7.92
     - 1.439
     - -24.9
     - 1.004
     - -48.0
   * - ff
     - 12
     - -2.33
     - 1.264
     - -36.6
     - 1.010
     - -58.6


Reference input
---------------

REFCLK is a CMOS clock at the supply's levels, and the phase detector compares its falling edges with those of CLKDIV. The benches drove it as in the table below, and you should give it the same or better.

.. list-table:: Reference input conditions of the benches
   :header-rows: 1

   * - Condition
     - As run
     - Where
   * - Frequency
     - 100 MHz
     - every bench, and the model refuses a corner record with another (R19)
   * - Levels
     - 0 V to the corner's VDD (1.71, 1.8 and 1.89 V)
     - benches ``blocks``, ``lock``, ``loop`` and ``pump``
   * - Edge
     - 50 ps ramp (0 to 100 %) at the source
     - the same benches; benches ``pfd``, ``phase_monitor`` and the settling run of bench ``loop`` buffer a 50 ps ramp through two kit inverters
   * - Source resistance
     - 200 Ohm
     - benches ``blocks``, ``lock``, ``loop`` and ``pump``; the inverter-driven decks above use the inverter's output
   * - Duty cycle
     - 50 %
     - every bench
   * - Edge compared
     - falling
     - the phase detector
   * - Phase noise
     - white floor of -150 dBc/Hz, no close-in part
     - an assumption of the jitter estimate (bench ``blocks``), 0.08 ps of the jitter at each corner in the sign-off run of the results table

Every bench above ran one duty cycle and one edge. Bench ``reference`` (``signoff sim bench/pushing.toml reference --corner tt``, development run of 2026-12-23, schematic, 35 CPU-s) runs the phase detector with the pump, filter and bias, CLKDIV from the last divider cell's output stage, and REFCLK through 200 Ohm at 40, 50 and 60 % duty with 50 ps edges and at 50 % with 1 ns edges. It reads the reset pulse and UP less DN with both falling edges together at their sources, and the detector's gain from CLKDIV moved by +/- 100 ps.

.. list-table:: Phase detector against the reference input (bench ``reference`` at tt)
   :header-rows: 1

   * - REFCLK
     - Reset pulse (ps)
     - UP less DN (ps)
     - Gain
   * - 50 %, 50 ps
     - 216.8
     - +43.2
     - 1.020
   * - 40 %, 50 ps
     - 216.8
     - +43.2
     - 1.020
   * - 60 %, 50 ps
     - 216.8
     - +43.2
     - 1.020
   * - 50 %, 1 ns
     - 235.7
     - -65.7
     - 1.013

The duty cycle moves nothing. A 1 ns edge delays REFCLK's fall at the detector by about 109 ps, which the loop takes up as a static phase offset of CKOUT against REFCLK, and leaves the gain within 0.7 %. The jitter that a slow edge adds through the input's own noise was not estimated. Inside the loop bandwidth the reference's phase noise reaches the output 27.6 dB up (N = 24), so the assumed floor gives -122.4 dBc/Hz there.

Phase monitor
-------------

The lock detector in the logic needs the mean width of UP less DN over each count window, and pulses of 1 to 2 ns are too short for it to time, so the analog top measures them. The phase monitor (``spice/phase_monitor.spice``, instance ``XMON``) is a first-order delta-sigma converter of the phase detector's pulses. UP and DN each steer a 5 uA unit current between two 0.5 pF integrators, A and B: UP's unit goes into A while UP is asserted and into B otherwise, and DN's unit the other way round, so the idle currents cancel and A - B moves by 10 uA times (UP width - DN width) in every reference cycle. While REFCLK is low, two more units feed A after a 0 and B after a 1. The project's clocked comparator compares A with B at each rising edge of REFCLK, and PHS is its decision, buffered and held until the next rising edge.

Over W consecutive decisions the number of ones is

    n = W (1/2 + m/T)

within one count of quantisation and the offset and gain errors below, where m is the mean of UP width - DN width over those cycles at half VDD and T is the REFCLK period. n saturates at 0 and W once m reaches T/2 in either direction. In fractional mode with the offset current on, m is about T x Iofs / Icp (1.32 ns), so a 512-cycle window holds about 324 ones, and in integer mode about 256.

Every current is steered through PMOS switches rather than switched on and off, so no source leaves saturation and the switching charge of the two mirror-image halves cancels. The converter compares its two integrators with each other and needs no reference voltage. Four cross-connected sinks hold the common mode of A and B near 0.8 V without adding loss to A - B. The block has 44 transistors, 17 of them in the comparator, and two MIM capacitors of 250 um2 each.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - UP, DN
     - in
     - The phase detector's outputs. Each drives the gates of one minimum NMOS and one minimum PMOS, the load of a minimum inverter.
   * - CLK
     - in
     - REFCLK.
   * - IREF
     - in
     - 5 uA from the bias block's output IMON, into an NMOS diode.
   * - PHS
     - out
     - The decision: high when A was above B at the last rising edge of REFCLK, so the ones density rises with m.
   * - VDD, VSS
     - supply
     -

Read PHS with a flip-flop on the falling edge of REFCLK, or on the next rising edge, where it still holds the previous decision. PHS changes 0.48 to 1.79 ns after the rising edge of REFCLK over the runs below. The feedback runs while REFCLK is low, so the gain is T / (2 Tlow): keep the duty cycle of REFCLK within 50 +/- 2.5 % to hold the gain within 5 %. The benches drive REFCLK at 50 %.

Discard PHS for the first 16 cycles after the bias block has settled, as the bench does. From power-up the integrators start from wherever the feedback leaves them with no clock, and the comparator's output latch can come up between the rails until the first rising edge of REFCLK. At the operating point of the bench the latch sat between the rails and PHS read 1.66 to 1.85 V, a logic high.

Bench ``phase_monitor`` drives the real phase detector, with the real pump's switches as its load, from REF and DIV clocks through two inverters, and holds the pump's output at mid-rail. It runs 64 counted cycles at each of five DIV shifts after 16 settling cycles, and one 512-cycle window at 1.25 ns. The count alone resolves only T/W, 156 ps at W = 64, so the bench adds the change of A - B over the window, in steps of the feedback, to the count, which removes the quantisation and leaves the converter's own error. The offset and gain come from a straight line through the five points. For the load, one short run at 1.25 ns is repeated with the monitor's inputs disconnected: the monitor hangs on 1 Ohm links, which that run opens.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, -40 C
     - tt, 125 C
   * - Largest error of m at -3, -1, 0, 1.25 and 3 ns (row ``monitor_error``, at most 100 ps)
     - 42.3 ps
     - 36.7 ps
     - 68.5 ps
     - 75.7 ps
     - 29.2 ps
   * - Gain error
     - +0.84 %
     - -0.33 %
     - +1.95 %
     - +1.67 %
     - -0.57 %
   * - Offset
     - +18.8 ps
     - +23.3 ps
     - +11.4 ps
     - +22.0 ps
     - +16.7 ps
   * - Ones in one 512-cycle window at 1.25 ns, against the ideal for the measured m
     - 321 (319.1)
     - 319 (318.7)
     - 321 (319.2)
     - 322 (319.2)
     - 318 (318.8)
   * - PHS change after the rising edge of REFCLK
     - 0.56 to 1.79 ns
     - 0.61 to 1.01 ns
     - 0.56 to 1.65 ns
     - 0.72 to 1.07 ns
     - 0.48 to 0.80 ns
   * - Common mode of A and B
     - 0.78 to 0.84 V
     - 0.80 to 0.85 V
     - 0.78 to 0.83 V
     - 0.74 to 0.83 V
     - 0.80 to 0.85 V
   * - A - B
     - -199 to 141 mV
     - -200 to 115 mV
     - -206 to 154 mV
     - -298 to 111 mV
     - -212 to 168 mV
   * - VDD less the highest drain of a source
     - 0.45 V
     - 0.37 V
     - 0.53 V
     - 0.42 V
     - 0.45 V
   * - Current into the monitor's VDD, besides 5 uA from the bias block
     - 58.7 uA
     - 52.8 uA
     - 63.0 uA
     - 53.3 uA
     - 64.5 uA
   * - Charge into UP and into DN while each rises from 10 to 90 %, over that swing
     - 0.81, 0.83 fF
     - 0.80, 0.79 fF
     - 0.88, 0.87 fF
     - 0.82, 0.82 fF
     - 0.87, 0.85 fF
   * - Largest move of an UP or DN edge with the monitor
     - 4.0 ps
     - 3.3 ps
     - 2.4 ps
     - 3.7 ps
     - 2.8 ps
   * - Change of the pump's charge per cycle with the monitor
     - +0.67 of 121.1 fC
     - -0.19 of 100.7 fC
     - +0.30 of 145.8 fC
     - +0.09 of 125.1 fC
     - +0.04 of 115.1 fC

Figures are schematic figures from development runs of bench ``phase_monitor`` with ``signoff sim`` on 2026-12-23, each corner at its own supply and temperature, and the temperature ends with ``--at temp``. Each run takes 2.9 to 3.3 CPU-minutes. At tt the monitor takes 0.11 mW from VDD with its 5 uA from the bias block. The window counts are 1 to 3 above the ideal because of the offset and gain above, which the logic's tolerance of 100 ps of offset and 5 % of gain covers. Besides the monitor's own gates, UP and DN each carry an estimated 2 fF of wire to it (``CWUPM`` and ``CWDNM`` in the top). Runs with a REFCLK duty other than 50 %, with mismatch and with pulses wider than T/2 were not made.

Power
-----

The whole analog top is measured in lock. The blocks below it come from their own benches, some of them from the first cut, so they do not add up exactly to the whole. The logic is not part of the analog top and is given apart. A block that no bench measures alone is estimated and labelled so.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
     - Source
     - Run
   * - Whole analog top in lock, integer mode
     - |lock/tt/power_mw:.2f| mW
     - schematic, extracted bank
     - bench ``lock``, the sign-off run of the results table
   * - Oscillator core and tail DAC in the locked band
     - 5.61 mW
     - schematic, extracted bank
     - bench ``blocks`` (noise part), same run
   * - Divider chain with its input buffer
     - 8.2 mW
     - schematic, ideal bias
     - bench ``divider_count``, single run of the first cut
   * - Output buffer into 100 fF
     - 4.00 mW
     - schematic
     - bench ``outbuf``, single run of 2026-12-22
   * - Bias
     - 1.75 mW
     - schematic
     - bench ``bias``, development run of 2026-12-23 with ``signoff sim``
   * - Phase detector, charge pump, amplitude detector and comparator
     - about 1.3 mW
     - estimate: the whole analog top less the four rows above, with the bias block at the 1.12 mW that it took in the same run
     -
   * - Logic in lock with spread on, 100 MHz REFCLK
     - 6.17 mW at the slow view (ss, 1.60 V, 100 C), 8.94 mW at the fast view (ff, 1.95 V, -40 C); no typical view is timed. The flow's vectorless estimate of the same layout gives 10.2 and 14.8 mW.
     - estimate: the gate-level activity of the routed netlist in the lock case, around the loop model, read into OpenSTA on the routed layout with extracted parasitics (87.5 % of the pins annotated, the rest propagated)
     - bench ``flow``, development run of 2026-12-23 with ``signoff sim``

The whole analog top took 20.25 mW in the run of 2026-12-22, before the tail DAC's reference was raised to 400 uA, which adds 0.63 mW at tt (bench ``bias``). The pump's follower takes 1.18 mW at idle at ss at the top pump code (0.61 mW before the repair of its slew; bench ``charge_pump``, single run).

Power-down
----------

PD high stops the whole analog top. The logic asserts it at reset and releases it when its sequence starts, ahead of the bias wait. Stopping the bias mirrors alone would leave the bias block's own loops, the resistor dividers and tails, and the dynamic nodes of the clocked cells drawing current, so each of these has its own switch.

.. list-table::
   :header-rows: 1

   * - Block
     - In power-down
   * - Bias
     - The PTAT core's gates are forced off (NG to VSS, PG to VDD), which stops every mirror output. The start-up kick is held off, the CTAT loop's diode is lifted to VDD and its follower's gate grounded, and the voltage string is cut at VDD. VB, VVB, VCAL and REF fall to VSS.
   * - Oscillator
     - No tail current, and the pair's gates sit at VB, so the tank rests at VDD.
   * - Divider
     - The input buffer's gate divider and the converter's tail are cut. The converter holds its output high, and the TSPC cells' dynamic nodes are grounded.
   * - Phase detector and pump
     - The detector's precharged nodes are grounded, so UP and DN stay low. The pump's follower tails are cut and its dummy node grounded.
   * - Loop filter
     - A switch in the top holds VTUNE at VSS, and with FORCE on (its reset value) C1 and the pump node follow VCAL to VSS. VTUNE is not held at VCAL, because VCAL has no bias in power-down.
   * - Output path
     - The buffer's gate divider is cut, and each output path's first gate is lifted, so that no inverter rests at its threshold. Its feedback resistor then carries about 29 uA (below).

Every switch that sits in series with a running path is sized against the path it cuts. At tt the switches move VB by 0.8 mV (1.2000 to 1.1992 V), the tail DAC's reference by 0.01 uA and the bias block's supply current by 0.05 uA (bench ``bias``), and the oscillator's swings by at most 0.22 mV and its band frequencies by at most 0.02 MHz (bench ``vco``). Both are development runs of 2026-12-23 with ``signoff sim``, schematic, against runs of the same benches before the change.

.. list-table:: Outputs in power-down (bench ``powerdown``)
   :header-rows: 1

   * - Output
     - Level
   * - CLKDIV
     - low
   * - AMP_HI
     - low
   * - PHS
     - high
   * - CKOUT, CKOUTB
     - low
   * - VTUNE
     - VSS

Bench ``powerdown`` ramps the supply over 1 us with PD high and the logic's outputs at their reset values (band 0, tail code 0, pump code 0, FORCE on, P 0), each through 1 kOhm, and reads the VDD current 4 us later with REFCLK stopped low (``powerdown_current_ua``). It then runs REFCLK at 100 MHz and prints the mean current over 20 cycles beside it (``powerdown_refclk_ua``). Row ``powerdown_current`` holds the first figure to 10 uA at tt, and row ``powerdown_corners`` prints it at every corner without gating.

.. list-table:: Power-down current (bench ``powerdown``, development runs of 2026-12-23 with ``signoff sim``, schematic, extracted bank)
   :header-rows: 1

   * - Corner
     - REFCLK stopped low, this edition
     - with a switch in the output path's feedback
     - REFCLK running, with that switch
   * - tt (1.8 V, 27 C)
     - 59.2 uA
     - 0.23 uA
     - 80.4 uA
   * - ss (1.71 V, 125 C)
     - not run
     - 1.13 uA
     - 58.4 uA
   * - ff (1.89 V, -40 C)
     - not run
     - 0.15 uA
     - 99.6 uA

This edition misses the budget of 10 uA at tt. In power-down each output path's first gate is lifted to VDD, and its 50 kOhm feedback resistor then carries about 29 uA into the inverter's output, which sits low. A switch in series with the resistor removed that current, but it stopped the buffer at 2.4 and 2.9 GHz with slow transistors and low passives at -40 C and 1.71 V (``signoff/outbuf_crossing.toml``), so it was taken out (the design failures note "Feedback switch in the output path"). The band code is held at 0 in power-down and from reset until the sequence starts, since bit 3 of band 8 pulled the bank's bias node down against its weak pull-up and drew 13.65 uA at tt. With REFCLK running, the phase detector's grounded precharge nodes fight their precharge devices while REFCLK is high, and the input stages of the detector, comparator and phase monitor switch, so stop REFCLK low for the figure of the first column.

Area
----

Only the switched bank is drawn. The other analog blocks are estimated from the plate area of the MIM capacitors in their netlists, which is most of their area, and the coil from an assumed footprint. ``make area`` (``doc/area.py``) sums the plates of every placement of each block under the analog top and prints the estimates below. They are meant for floor planning and are not layout figures.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - Switched bank
     - 6,459 um2 (174.0 by 37.1 um)
     - drawn layout, sign-off of the bank's own configuration (``cap_bank.area_um2``)
   * - Logic (``snorel_ctrl``)
     - 183,470 um2 of core, holding 85,404 um2 of standard cells in 11,531 cells with 1,045 flip-flops
     - routed layout of the stock OpenROAD flow on sky130hd, bench ``flow``, development run of 2026-12-23 with ``signoff sim``
   * - Loop filter
     - about 97,900 um2
     - estimate: 88,967 um2 of MIM plates (C1 as four 143.6 um squares, C2, C3), 78 um2 of res_high_po bodies (R1 1.41 by 27.3 um, R3 1.41 by 28.3 um), and 10 % for spacing, resistor heads and the switches
   * - Coil
     - about 62,500 um2
     - assumption: a 250 um square for a 3 nH differential spiral in the top metal with its guard ring. The coil stays a pi model and is not drawn.
   * - Oscillator core, varactor and tail DAC
     - about 25,400 um2
     - estimate: 12,695 um2 of MIM plates (coupling, tail, bias and gate bias filter capacitors), doubled for the devices and wiring
   * - Bias, detector, comparator, divider, phase detector, phase monitor, pump and output path
     - about 8,100 um2
     - estimate: 4,034 um2 of MIM plates, doubled for the devices and wiring
   * - Analog part in all
     - about 0.20 mm2
     - sum of the rows above without the logic, before floor-plan spacing and pads

Output
------

At 2.4 GHz into 100 fF plus an estimated 10 fF of wire, each output swings from -0.03 to 1.86 V with a duty cycle of 49.6 %, edges of 51 and 42 ps and a skew of 1.8 ps between CKOUT and CKOUTB, and the buffer takes 4.00 mW (bench ``outbuf`` at tt, schematic, single run of 2026-12-22). Over the four crossings the duty cycle stays within 46.4 to 53.1 % (``make crossings``). At 2.9 GHz, the highest band that band search visits, with slow transistors and low passives at -40 C and 1.71 V, both outputs swing from 0.11 to 1.64 V (``signoff/outbuf_crossing.toml``).

Limits of this edition
----------------------

The rows of the push-pull variant stand in ``signoff/pending`` until that variant is built. The following were not done, and you should weigh them before you take the IP into a chip:

- Only the switched bank is drawn. Every other analog block is simulated from its schematic, and its area is an estimate. The coil is a pi model.
- Phase noise, the figure of merit and jitter are estimates from the impulse sensitivity function and ``.noise``, because ngspice has no periodic noise analysis. The figure of merit misses its stretch row at ss (Phase noise and jitter).
- The logic is timed by the stock flow at its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) views, the nearest that the kit gives to the specified ends. The sign-off tool's own timing check of a block was not run on it, and neither was an LVS of the routed logic, because the flow's ``make lvs`` fails as installed. Its power is an estimate from the gate-level activity of one lock case with spread on, around the loop model rather than the analog top's transistors, and 12.5 % of its pins take a propagated activity.
- The crossings run outside CI by ``make crossings``, once, without mismatch samples.
- The lock detector is verified in bench ``logic`` against an emulation of the phase monitor on the model's pulse widths, not against the monitor's transistors.
