Design review
=============

The plan was reviewed before design work started, by reviewers who had no part in it and had only the requirements and the plan. They worked concrete cases through it by arithmetic and reported the faults that they could show. A second review of the same kind added cases R1 to R4. The table keeps each finding, its severity, the fix taken into the plan, and the test or run that covers it. "Not built yet" means that the covering test belongs to a part that does not exist yet, and the finding stands in ``signoff/pending`` until it does. Every measured figure in the table is a schematic figure at tt unless it names another temperature, from the bench named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loop was sized for a 1 MHz open-loop crossover, but the row judges the closed-loop -3 dB point, which came out at 1.75 to 1.8 MHz with 2.3 to 2.8 dB of peaking. Phase margin was 43.5 deg.
     - serious
     - Filter sized for a closed-loop -3 dB bandwidth of 1 MHz (crossover near 0.6 MHz, C1/C2 about 15, R3-C3 at ten times the crossover). Phase margin counts half a reference period of sampling delay. Pump current steps by 1.41 and is chosen per band.
     - Filter sizing known-answer test (``tests/test_filter.py``). Rows ``bandwidth`` and ``phase_margin`` not built yet (loop model).
   * - 2
     - With band centres moving 7 % over corners, the bank missed 2.34 GHz at ff and 2.46 GHz at ss, and a 45 MHz/V band at ss overlapped by 0.25 step.
     - serious
     - Band centres at VMID span 2.21 to 2.62 GHz at tt. Each band reaches 25 MHz each side of VMID inside the window at 1.71 V.
     - Band table of bench ``vco`` at tt. Rows ``range_low``, ``range_high`` and ``band_overlap`` not built yet (bench ``blocks``).
   * - 3
     - Four successive-approximation counts can end a full step plus one count from the target, where a band at ss rails VTUNE and never locks.
     - serious
     - Search against the centre of the programmed spread, count both bracketing bands over 1024 cycles and keep the nearer, test the end bands, VMID at VDD/2, and the reach of finding 2.
     - Not built yet (sequencer and its cocotb cases, row ``lock_time``).
   * - 4
     - A 4 mA tail DAC is too short in the lowest band at ss, and a 55.6 uA step is 5.2 % of the trip current in the top band at ff.
     - serious
     - 8-bit monotonic segmented DAC, 25 uA a step, 0 to 6.4 mA. Detector threshold half a step below 0.5 V.
     - Swing against DAC code in bench ``vco`` at tt. Rows ``swing`` and ``swing_matching`` not built yet.
   * - 5
     - The detector's DC replica misses the rectifier's crest deficit of 66 to 100 mV, so the detector trips at 0.568 to 0.604 V.
     - serious
     - The reference carries the deficit with its temperature slope.
     - Bench ``detector`` (trip amplitude for a sine stepped 0.40 to 0.60 V at 2.2, 2.4 and 2.6 GHz) at tt. Other corners and both temperature ends not run in CI yet.
   * - 6
     - The 2/3 cells read P 0 to 3 ns after the divided-clock edge that also moves P, so a split read gives modulus 20 or 27 in most cycles at fraction 0.999.
     - serious
     - Every cell reads P 8 to 15 oscillator cycles after the falling edge of CLKDIV, so the logic launches all four bits on that edge and they must arrive 0.2 to 2.0 ns after it. No latch is needed in the cells.
     - Bench ``divider`` with P arriving at 0.2 and at 2.0 ns (row ``divider_errors``). The planted fault that launches P on the other edge, and the flow constraint, are not built yet.
   * - 7
     - Replaying calibration in 16 bands takes hours a corner, and ``swing_matching`` had no bench.
     - serious
     - Predict the trip code from two codes and confirm it, short runs, bench ``ampcal``, part timings printed.
     - Part timings printed by benches ``divider`` (about 2 CPU minutes a corner) and ``lock`` (14.6 CPU minutes at tt). Bench ``ampcal`` not built yet.
   * - 8
     - Ten cycles started in lock move VTUNE only by pump mismatch, so the sign of the correction is 0/0 and a swapped pump passes.
     - moderate
     - Two runs from +200 ps and -200 ps, counting cycles between divided-clock edges.
     - Not built yet (rows ``lock_sign`` and ``lock_count``, and the planted swapped pump).
   * - 9
     - LOCK stays high when REFCLK stops, and a stopped CLKDIV hangs the count handshake.
     - moderate
     - Reference monitor on CLKDIV, count time-out, asynchronous reset of the CLKDIV domain.
     - Not built yet (cocotb cases and the Icarus reset test).
   * - 10
     - A first CML cell sized for 2.46 GHz drops pulses at the 2.81 GHz bands that band search visits.
     - moderate
     - Chain sized for 2.9 GHz at ss, 125 C, 1.71 V.
     - Bench ``divider`` in integer mode at 2.9 GHz (row ``divider_errors``).
   * - 11
     - The jitter budget left out pump mismatch folding of MASH noise.
     - moderate
     - Offset current in fractional mode, and the model runs the MASH sequence through the measured pump currents.
     - Offset current in bench ``charge_pump``. Row ``jitter`` not built yet.
   * - R1
     - Amplitude is calibrated once, at start-up. Calibrated at 125 C and cooled to -40 C, the frozen tail code gives 0.883 V of swing in band 7, and calibrated at -40 C and heated to 125 C it gives 0.258 V. No row sees it, because each calibrates and measures at one temperature.
     - serious
     - While locked, the sequencer is to step the tail code slowly, with hysteresis, to follow the detector. Not built yet.
     - Bench ``vco_swing_temp`` at both temperature ends shows the case. The tracking and its run (calibrate at one end, measure at the other) are not built yet.
   * - R2
     - With P toggling 0111/1000, a divider cell that reads a new bit while another reads an old one gives modulus 31 or 20, and the last cell's MI is tied active, so a rule that admits P only while MI is inactive never admits P3.
     - serious
     - As finding 6: P is launched on the falling edge of CLKDIV, after the last read of the previous word, and must arrive before the first read of the next.
     - Bench ``divider`` at the earliest and latest arrival (row ``divider_errors``).
   * - R3
     - The coil's Q change alone moves the resonance by about 13 MHz between temperature ends, against 2 MHz in the tuning budget, so a band chosen cold can leave the window hot.
     - serious
     - The oscillator was given 37 to 63 MHz of reach each side of VMID at tt (gain 124 to 164 MHz/V) and the loop filter was sized from that gain. The measured drift is 18.6 MHz in band 7 (10.1 MHz of it from the coil), and at ss the 2.4 GHz band reaches 37.4 MHz below VMID against about 41 MHz needed, so the case is still open.
     - Bench ``vco_temp`` at both temperature ends. The row that selects the band at one end and checks VTUNE at the other is not built yet.
   * - R4
     - Bandwidth is judged at VMID, but the loop can lock where the varactor's slope is about half, which would put the bandwidth near 0.55 MHz.
     - serious
     - The model is to evaluate bandwidth and phase margin at the VTUNE extremes that calibration and spread allow in each band, and hold the worst to the same limits. Not built yet.
     - Not built yet (loop model). Bench ``vco`` prints the gain at VMID only.
