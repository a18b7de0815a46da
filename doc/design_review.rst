Design review
=============

The plan was reviewed before design work started, by reviewers who had no part in it and had only the requirements and the plan. They worked concrete cases through it by arithmetic and reported the faults that they could show. A second review of the same kind added cases R1 to R4, and a review of the first loop on transistors at tt added R5 to R11. The table keeps each finding, its severity, the fix taken into the design, and the test or run that covers it. "Not built yet" means that the covering test belongs to a part that does not exist yet, and the finding stands in ``signoff/pending`` until it does.

Every measured figure in the table is a transistor figure from the bench named beside it, with every block from its schematic except the switched bank, which is simulated from the extraction of its drawn layout. Unless a row names another run, figures of benches ``blocks`` and ``loop`` at tt, ss and ff come from the clean-clone CI run of the third cut on 2026-12-22; loop figures such as bandwidth and phase margin come from the z-domain model fed by the same run's measurements.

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
     - Filter sizing known-answer test (``tests/test_filter.py``). Rows ``bandwidth`` and ``phase_margin`` in every band at tt, ss and ff (bench ``blocks``, model): 0.80 to 1.18 MHz and 48.2 to 54.9 deg at VMID. Own rows ``bandwidth_pump`` and ``phase_margin_pump`` take the pump's currents and the filter from bench ``pump_gain`` and the rest from the corner record of bench ``blocks``: 0.813 to 1.201 MHz and 49.36 to 55.26 deg at tt, ss and ff, and 0.457 to 0.613 MHz at tt with the planted fault that halves every pump current (model, development runs of 2026-12-23 with ``signoff sim``).
   * - 2
     - With band centres moving 7 % over corners, the bank missed 2.34 GHz at ff and 2.46 GHz at ss, and a 45 MHz/V band at ss overlapped by 0.25 step.
     - serious
     - Band centres at VMID span 2.19 to 2.60 GHz at tt. Each band reaches half a step, a count, half the spread and its drift each side of VMID inside the window at 1.71 V.
     - Rows ``range_low`` (2.062 to 2.305 GHz), ``range_high`` (2.541 to 2.822 GHz) and ``band_overlap`` (at least 1.63 steps, at ss) at tt, ss and ff (bench ``blocks``, extracted bank). At the crossings with passives against transistors (``make crossings``, 2026-12-22, extracted bank), ``range_low`` is 2.307 GHz at ss, -40 C, 1.71 V with low resistors and capacitors, and ``range_high`` 2.548 GHz at ff, 125 C, 1.71 V with high ones, with overlaps of at least 2.31 and 1.61 steps (Crossings, section Results).
   * - 3
     - Four successive-approximation counts can end a full step plus one count from the target, where a band at ss rails VTUNE and never locks.
     - serious
     - Search against the centre of the programmed spread, count both bracketing bands over 1024 cycles and keep the nearer, test the end bands, VMID at VDD/2, and the reach of finding 2.
     - Bench ``logic`` (cocotb around the model): the target 0.85 step above and below band 8, spread on and off, keeps the nearer band and VTUNE in the window over a whole triangle; both end bands 0.4 step beyond; no band found above and below. Row ``lock_time`` at tt, ss and ff (bench ``blocks``).
   * - 4
     - A 4 mA tail DAC is too short in the lowest band at ss, and a 55.6 uA step is 5.2 % of the trip current in the top band at ff.
     - serious
     - 8-bit monotonic segmented DAC, 25 uA a step, 0 to 6.4 mA. Detector threshold half a step below 0.5 V.
     - Row ``swing`` in every band at tt, ss and ff (bench ``blocks``): 0.488 to 0.519 V, trip codes 80 (ff, band 0) to 205 (ss, band 15). Row ``swing_matching`` at tt with 8 mismatch samples (bench ``ampcal``, bands 0, 8 and 15 with the detector and comparator in circuit, development run of 2026-12-22 with ``signoff sim``): 0.464 to 0.513 V, trip codes 100 to 153. Band 8 spans 0.480 to 0.513 V over the samples; band 0 sits 3.1 to 4.6 % below band 8 in every sample, a term outside the swing budget of finding 5, and it does so without mismatch too: the nominal run of the same bench gives 0.480, 0.499 and 0.500 V at codes 103, 127 and 143 in bands 0, 8 and 15.
   * - 5
     - The detector's DC replica misses the rectifier's crest deficit of 66 to 100 mV, so the detector trips at 0.568 to 0.604 V.
     - serious
     - The reference carries the deficit with its temperature slope.
     - Bench ``detector`` (trip amplitude for a sine) at tt, and the trip on the tank itself in bench ``blocks``: 0.498, 0.494 and 0.503 V at tt, ss and ff (each corner at its own temperature). Both temperature ends at each corner not run in CI.
   * - 6
     - The 2/3 cells read P 0 to 3 ns after the divided-clock edge that also moves P, so a split read gives modulus 20 or 27 in most cycles at fraction 0.999.
     - serious
     - Every cell reads P 8 to 15 oscillator cycles after the falling edge of CLKDIV, so the logic launches all four bits on that edge and they must arrive 0.2 to 2.0 ns after it. No latch is needed in the cells.
     - Bench ``divider`` with P arriving at 0.2 and at 2.0 ns (row ``divider_errors``). A planted fault wires the converter ahead of the TSPC cells without its inversion, so the cells step on the other edge of the second CML cell: bench ``divider`` counted 6 wrong cycles of 84 at tt and 8 at ss, all with P arriving at 2.0 ns (``signoff sim`` on the patched copy, 2026-12-22). The flow constrains P to launch on the falling edge of CLKDIV and arrive 0.2 to 2.0 ns after it, and the routed logic meets it: 1.27 to 1.54 ns at the slow view and 0.43 to 0.54 ns at the fast view (bench ``flow``, routed layout with extracted parasitics, clean-clone sign-off run on commit 3738b6b).
   * - 7
     - Replaying calibration in 16 bands takes hours a corner, and ``swing_matching`` had no bench.
     - serious
     - Predict the trip code from two codes and confirm it, short runs, bench ``ampcal``, part timings printed.
     - Part timings printed by every bench: ``blocks`` 5.6 to 6.7 CPU minutes a corner, ``loop`` 4.3 to 5.0, ``divider`` about 2.5, ``logic`` 3.5, and ``lock`` 11.1 at tt. Bench ``ampcal`` 1.6 to 2.8 CPU-minutes a sample and bench ``tracking`` 7.8 at tt (development runs of 2026-12-22).
   * - 8
     - Ten cycles started in lock move VTUNE only by pump mismatch, so the sign of the correction is 0/0 and a swapped pump passes.
     - moderate
     - Two runs from +200 ps and -200 ps, counting cycles between divided-clock edges.
     - Rows ``lock_count`` (24 in each of 20 cycles a corner) and ``lock_sign`` (0.93 to 1.14 of the model's move) at tt, ss and ff (bench ``loop``). A planted fault swaps UP and DN at the pump's instance (``tests/faults/pump_up_down_swapped.patch``): bench ``loop`` at tt on the patched copy gave ``lock_sign`` -0.978 and -0.892, so the row fails, while the loop's other rows were met (``signoff sim``, 2026-12-22). The fault is now aimed at own row ``loop_polarity`` (bench ``polarity``, three reference cycles of the whole top from each side, preset from the corner record): sign +1 at tt, ss and ff on the design and -1 at tt on the patched copy, in 96 to 124 CPU-s a corner against 546 to 596 for bench ``loop`` (development runs of 2026-12-23 with ``signoff sim``, schematic with the extracted bank).
   * - 9
     - LOCK stays high when REFCLK stops, and a stopped CLKDIV hangs the count handshake.
     - moderate
     - Reference monitor on CLKDIV, count time-out, asynchronous reset of the CLKDIV domain.
     - Bench ``logic``: REFCLK stopped, CLKDIV stopped with reset asserted while it is stopped, loss of lock on a frequency jump; the Icarus reset test (``logic.unknown_outputs``, 0).
   * - 10
     - A first CML cell sized for 2.46 GHz drops pulses at the 2.81 GHz bands that band search visits.
     - moderate
     - Chain sized for 2.9 GHz at ss, 125 C, 1.71 V.
     - Bench ``divider`` in integer mode at 2.9 GHz (row ``divider_errors``).
   * - 11
     - The jitter budget left out pump mismatch folding of MASH noise.
     - moderate
     - Offset current in fractional mode, and the model runs the MASH sequence through the measured pump currents.
     - Offset current in bench ``charge_pump``, and its measured up, down and offset currents in the corner record of bench ``blocks``. Row ``jitter`` at ss (bench ``blocks``, model estimate): 1.44 ps, with the MASH through the measured currents 0.15 ps and the folding part under 0.001 ps with the offset current on; the pump's own noise, 1.38 ps, is the largest part, most of it from the offset current.
   * - R1
     - Amplitude is calibrated once, at start-up. Calibrated at 125 C and cooled to -40 C, the frozen tail code gives 0.883 V of swing in band 7, and calibrated at -40 C and heated to 125 C it gives 0.258 V. No row sees it, because each calibrates and measures at one temperature.
     - serious
     - While locked, the sequencer steps the tail code every 320 ns, up after three low samples and down by a trial step that is kept only if the detector stays high. The tail reference is PTAT, which halves the swing change at a frozen code.
     - Bench ``logic``: swing tracking over a temperature ramp on the model, cooling and heating. Own row ``swing_tracking`` at tt (bench ``tracking``, transistors, development run of 2026-12-22 with ``signoff sim``): band 7 is calibrated at one temperature end with the detector and comparator in circuit and locked at the other, and the rule, applied run by run to the comparator's decisions in one transistor run for each code it sets, settles there. Calibrated at 125 C (code 136, 0.496 V), the frozen code gives 0.589 V at -40 C and tracking settles on code 114 at 0.496 V after 14.9 us locked; calibrated at -40 C (code 115, 0.499 V), the frozen code gives 0.415 V at 125 C and tracking settles on code 136 at 0.497 V after 25.4 us. The bench costs 7.8 CPU-minutes at tt, so the row runs at tt only. Development runs of the same bench at ss and ff (2026-12-22, not part of the sign-off): cooling 0.591 V frozen and 0.497 V tracked at ss, 0.589 and 0.490 V at ff; heating 0.403 and 0.482 V at ss, 0.410 and 0.498 V at ff; 9.4 and 8.7 CPU-minutes.
   * - R2
     - With P toggling 0111/1000, a divider cell that reads a new bit while another reads an old one gives modulus 31 or 20, and the last cell's MI is tied active, so a rule that admits P only while MI is inactive never admits P3.
     - serious
     - As finding 6: P is launched on the falling edge of CLKDIV, after the last read of the previous word, and must arrive before the first read of the next.
     - Bench ``divider`` at the earliest and latest arrival (row ``divider_errors``).
   * - R3
     - The coil's Q change alone moves the resonance by about 13 MHz between temperature ends, against 2 MHz in the tuning budget, so a band chosen cold can leave the window hot.
     - serious
     - Fixed at the cause: VVB comes from a Vgs multiplier that falls with the varactor thresholds, and the varactor has three sections with staggered curves, so a band holds its frequency at fixed VTUNE over temperature; the calibration voltage sits at the middle of the curve and does not move with temperature.
     - Own row ``drift_reach`` at tt, ss and ff (bench ``blocks``): a band chosen at one temperature end keeps VTUNE inside the window at the other with 387, 380 and 359 mV to spare; the drift at fixed VTUNE is +1.5 to +3.3 MHz at tt, +7.5 MHz at ss and +0.1 MHz at ff.
   * - R4
     - Bandwidth is judged at VMID, but the loop can lock where the varactor's slope is about half, which would put the bandwidth near 0.55 MHz.
     - serious
     - The model evaluates bandwidth and phase margin at the VTUNE extremes that calibration, spread and drift allow in each band, and the ICP table is sized on them (``make icp-limits``). The varactor's gain now changes by at most 1.41 times within a band over VCAL +/- 0.3 V.
     - Own rows ``bandwidth_extremes`` (0.76 to 1.28 MHz) and ``phase_margin_extremes`` (at least 48.3 deg) at tt, ss and ff (bench ``blocks``, model).
   * - R5
     - The lock transient held 134 ps of phase error for 0.85 us while the oscillator's own frequency fell, so the step response was not the loop's.
     - serious
     - The slow node was the varactor's gate bias (VVB tap and gate, about 100 and 45 ns). Each whole-top run now holds the pump node and C1 in a pre-run with REFCLK in step until the oscillator has settled, sets VTUNE from the settled frequency, and places REFCLK 200 ps ahead. The run now ends 160 reference cycles after the step.
     - Bench ``lock`` at tt: row ``agree_typical`` (model against the transistor step) and the lock plot in the datasheet; frequency error -37.7 ppm and largest phase error 26.4 ps over the last 20 cycles, the model's step 13.3 % from the transistor step, and 896 CPU-s with the extracted bank against the first cut's 1,685 CPU-s on one host.
   * - R6
     - Oscillator and divider benches fed their blocks from fixed VB, VVB and IREF and loaded the tank with stand-ins.
     - serious
     - Every oscillator and divider bench takes its bias from the bias block and loads the tank with two ``cml_buf`` and the detector.
     - The band tables of bench ``blocks`` at tt, ss and ff, and benches ``vco``, ``divider_count`` and ``divider``.
   * - R7
     - Bench lock's decks did not set one thread.
     - minor
     - Every deck that a bench writes sets ``num_threads=1``.
     - Every bench deck and every deck that benches ``lock``, ``blocks``, ``loop`` and ``divider`` write.
   * - R8
     - With FORCE on the pump still ran, VTUNE reached about 1.15 V, and the current into the shared string lifted VB and VVB by about one band step.
     - serious
     - FORCE cuts the pump's sources and switches the pump node, C1 and VTUNE to the calibration voltage, which has a resistor of its own; VVB now comes from its own low-impedance source.
     - Bench ``force`` with both clocks running one band from the target: with both clocks running, the largest deviation of 10 ns averages from the clocks-stopped levels is 0.28 mV on VTUNE, 0.10 mV on C1, 0.11 mV on the pump node, 0.08 mV on VB and 0.28 mV on VVB, against 268, 169 and 83 mV on VTUNE, VB and VVB in the first cut. The logic bench's sequence holds FORCE until the filter has had 16 us.
   * - R9
     - Icp x R1 followed absolute temperature, 0.78 to 1.33 of nominal.
     - serious
     - The pump reference adds the Vgs of an NMOS over a resistor of R1's type to three PTAT units, and the ICP table is sized from the measured gains at tt, ss and ff.
     - Bench ``bias`` at -40, 27 and 125 C at tt, ss and ff: Icp x R1 within 1.1 % of its 27 C value (0.3280 to 0.3320 V). Rows ``bandwidth`` and ``phase_margin`` at every corner (bench ``blocks``).
   * - R10
     - Band search kept band 8's tail code while it visited band 0, which put the off bank switches at 1.87 to 1.97 V.
     - moderate
     - The sequencer scales band 8's code by the square of the count ratio before it visits a faster band.
     - Own row ``tank_stress`` at tt, ss and ff (bench ``blocks``, over band search, calibration and lock): worst 1.753, 1.787 and 1.709 V against the kit's 1.95 V.
   * - R11
     - With the offset current on, the pump's dummy-node follower cannot follow the down sink, so the dummy node droops and shares a charge that depends on the MASH word.
     - moderate
     - The follower now has two complementary input pairs whose currents are summed into diodes and mirrored six times onto the dummy node, with 4 kOhm tails and a 2 pF dummy capacitor. Forced 0.3 V either side of the output with both switch pairs on (a development deck run outside the benches and not kept in the project), it sources 623 to 783 uA and sinks 606 to 824 uA at ss over an output of 0.4 to 1.31 V, against 34 to 57 uA before and 283 uA needed. The cost is 0.57 mW more idle power at ss.
     - Bench ``pump`` at ss, nominal and 8 mismatch samples, integer and fractional mode in lock with the offset current on and the MASH's edge moves: own row ``dummy_tracking`` (largest dummy-to-output distance while UP or DN is asserted, at the code the calibration chooses) 58.6 to 64.2 mV against 100 mV, and row ``ref_spur`` (-83.1 dBc worst, with the offset current's sawtooth as its source). Development runs of the same bench with the follower swapped back (``signoff sim``, 2026-12-22), at code 1, gave 214 mV and 0.80 fC rms of word-dependent charge (61 mV and 0.33 fC now). At the top code, which ss never chooses, the new follower leaves 117 mV.
   * - R12
     - The lock window was 3 counts of 512 reference cycles (±5,860 ppm), wider than the whole spread. With spread on and the oscillator frozen at 2.400 GHz the counts ran 512.0 to 514.3, so LOCK stayed high and LOSS never set, and in integer mode any error up to 5,800 ppm passed.
     - serious
     - Each 512-cycle window is judged on the frequency count within one count (WINDOW, reset 1), on the phase monitor's ones within 32 of the offset current's prediction (LEVEL), and on their change from the previous window within 16 (CHANGE). A steady error moves the count of ones by 26 a window for each 100 ppm, so a loop more than about 75 ppm off fails every window. The datasheet, "Lock detection", gives the criterion and the reaction times.
     - Bench ``logic`` with the phase monitor emulated at gain 0.95 and offset -100 ps (development run of 2026-12-23 with ``make logic``, model): with the oscillator frozen at 2.400 GHz while the spread runs, LOCK clears after 3.26 us and stays low (``frozen_spread``), and in integer mode with the frozen oscillator swept by the spread's triangle after 5.25 us (``frozen_sweep_integer``). A steady 200 ppm error clears LOCK and sets LOSS after 3.25 us in fractional and 8.50 us in integer mode, and a 1,000 ppm error after 3.25 us in both, within the 10.7 us that the datasheet states (``loss_200ppm``, ``loss_1000ppm`` and their integer cases).
   * - R13
     - Bench ``lock`` judged the last 20 of 160 cycles after the 200 ps step, where the phase error was still -21 ps and decaying with about 59 cycles, so rows ``lock_typical`` (-37.6 ppm) and ``lock_typical_phase`` (25.9 ps) read a tail, and the 200-cycle settling run of bench ``loop`` (-14.2 ppm at tt) did the same.
     - serious
     - Every run is judged on its last 20 cycles against a stated criterion (every error within 2 % of the step from the window's mean, and a fitted drift below 2 ppm), and takes the count at which the model meets that criterion with half of each limit, computed before the run. A run that has not settled by then fails its bench. The settling run's truncation error is held at ``trtol=1``.
     - Development runs of 2026-12-23 with ``signoff sim`` (schematic, bank extracted), each bench's corner record with the loads it measures itself. Bench ``lock`` at tt takes 405 cycles (the model alone settles in 354) and settles to 20 ps after 1.08 us and to 2 % after 1.52 us, with a drift of +0.03 ppm: rows ``lock_typical`` -0.09 ppm, ``lock_typical_phase`` 6.64 ps and ``agree_typical`` 8.63 %, in 2,031 CPU-s. Bench ``loop`` takes 402, 468 and 315 cycles at tt, ss and ff and settles to -0.94, -0.23 and -1.34 ppm (row ``lock_corners``), with the model 4.45, 7.84 and 2.69 % from the run (row ``agree``). Its ten-cycle runs count 24 oscillator cycles every time (row ``lock_count``) and move VTUNE by 0.987 to 1.035 times the model's move (row ``lock_sign``). The lock plot in the datasheet marks the judged window.
   * - R14
     - The phase-noise estimate counted only noise that enters the tank as a current. VVB, from a Vgs multiplier of about 10 kOhm that carries 95 to 109 nV/rtHz at 1 MHz, moves the gates of the middle and high varactor sections together, and TAP, the gate resistors, VB and the tail reference move the frequency in the same way. Counted, they put L(1 MHz) at -105.4, -103.5 and -108.2 dBc/Hz at tt, ss and ff, against the -122.2, -120.0 and -124.2 dBc/Hz given before, and the jitter at ss at 2.09 ps.
     - serious for the noise figures
     - Each bias node is a source of its own: its frequency sensitivity is measured at the locked point by a run with the node moved 5 mV, and the low-frequency noise of the bias devices from ``.noise`` at the cycle's states is summed through those sensitivities. The middle and high sections take VVB through 125 kOhm and 8 pF. The tail DAC's reference diode runs at 400 uA instead of 50 uA, and its bias output and VVB's feed take the PTAT core's gate line through 25 kOhm and a 4 pF PMOS capacitor. The bias wait before the first calibration is 10 us instead of 2 us, which the tail current needs to settle from a supply step, and VF is within 0.53 mV of its level by the first band count at ss.
     - Noise part of bench ``blocks`` (figures ``pn_<source>_1mhz_dbc`` and ``k_<node>_mhz_v``), development runs of 2026-12-23 with ``signoff sim`` on the design with the tail reference change, schematic with the extracted bank: L(1 MHz) -117.5, -115.3 and -118.9 dBc/Hz at tt, ss and ff, with the tail reference at -128.3, -123.5 and -139.2 dBc/Hz and the PTAT reference at -128.2, -123.2 and -133.8 dBc/Hz, below the cycle's devices (-122.1, -120.0 and -124.2 dBc/Hz). Before the tail reference change the same bench gave -111.1 dBc/Hz at ss, led by the tail reference (-115.1) and the PTAT reference (-115.7). Row ``jitter`` 1.50 ps at ss (at most 2.5 ps, 1.61 ps before). Row ``fom_stretch`` -177.6, -174.5 and -180.0 dBc/Hz, missed at ss by 1.5 dB (stretch). Every other row of bench ``blocks`` is met at each corner, with the fit of the load on VTUNE held to the bench's 1 % bound. Bench ``vco_dac``: the tail current settles within 0.1 % 5.6 to 7.0 us after a supply step at tt, ss, ff and the four crossings, and within 0.001 of a step at the end of every calibration and tracking code step. Row ``swing_matching`` 0.475 to 0.512 V (bench ``ampcal`` at tt), and row ``swing_tracking`` 0.4964 and 0.4968 V on codes 114 and 136 (bench ``tracking`` at tt). Bench ``logic``: 28 cases and the reset test pass with the 10 us bias wait.
   * - R15
     - Bench ``blocks`` fitted R1, C1, C2, R3 and C3 from the filter alone, so the model left out about 0.7 pF on VTUNE (varactor, coil and wire, 31 to 43 % of C3) and about 0.2 pF on the pump node. With them the least phase margin at ss fell from 48.15 to 45.09 degrees, at tt from 53.05 to 50.18 and at ff from 54.21 to 51.91 (model, with the loads that bench ``blocks`` now measures, development runs of 2026-12-23 with ``signoff sim``).
     - serious
     - Bench ``blocks`` measures the load on the pump node (idle pump and wire, by AC at every ICP code with OFS off and on) and on VTUNE (two runs of the oscillator with its tank running in the band that holds 2.4 GHz, one with a 40 mV step of VTUNE), prints them as ``pump_load_pf`` and ``vtune_load_pf``, and puts them in the corner record, and the model and the plant add them beside C2 and C3. R3 was halved to 6.8 kOhm with C3 kept at 2 pF, which moves the output pole at ss from 3.3 to 6.6 MHz.
     - Rows ``phase_margin`` and ``phase_margin_extremes`` with the loads in the record (bench ``blocks``, model, development runs of 2026-12-23 with ``signoff sim`` on the design with the tail reference change): loads of 0.693, 0.677 and 0.723 pF on VTUNE and 0.223, 0.202 and 0.236 pF on the pump node at tt, ss and ff; least phase margin 53.23, 49.36 and 54.64 degrees at VCAL and 53.55, 51.16 and 54.16 at the extremes; rows ``bandwidth`` 0.81 to 1.20 MHz and ``bandwidth_extremes`` 0.75 to 1.21 MHz. Bench ``pump`` at ss without mismatch samples: reference spur -77.2 dBc (-83.2 before). Filter known answers with loads in ``tests/test_filter.py``, ``tests/test_loop.py`` and ``tests/test_plant.py``, and the load fit's in ``tests/test_measure_blocks.py``. Benches ``lock`` and ``loop`` measure the same loads in their own runs and put them in their own records, so the model that sets their cycle counts and is compared with their runs carries them too: 0.223 and 0.202 pF on the pump node at tt and ss and 0.236 pF at ff, and 0.697 pF on VTUNE in bench ``lock`` at tt, 0.695, 0.678 and 0.723 pF in bench ``loop`` at tt, ss and ff (development runs of 2026-12-23 with ``signoff sim``). The model of the settling run of bench ``loop`` is then 4.45, 7.84 and 2.69 % from the run at tt, ss and ff (5.48, 7.99 and 4.51 % in the earlier runs without the loads, on the design before the tail reference change), and that of the whole loop at tt 8.63 %. Known answers of the load runs' wiring in ``tests/test_lock_bench.py`` and ``tests/test_corner_bench.py``.
   * - R16
     - The REFCLK registers took the reset directly and the constraints dropped its removal check, while the reset value enables the sequencer on the first edge after release. The LOCK status bit came from a CLKDIV register into REFCLK read data with no synchroniser.
     - moderate
     - REFCLK gets a reset synchroniser like CLKDIV's (asserted at once, released on the second clock edge). AMP_HI, PHS, the reference monitor's flag, the load acknowledge and the count's done flag each pass two flip-flops, and STATUS bit LOCK takes the reference monitor's flag through its synchroniser. ``rst_n`` reaches only the synchronisers and is taken off the timing, and the synchronised resets' recovery and removal are timed like any other path.
     - The Icarus reset test releases reset at eight REFCLK phases 1.25 ns apart with CLKDIV running and with it held, 23 checks with no unknown output (bench ``logic``, row ``logic_reset``). The routed logic times every synchronised reset: worst recovery slack +0.750 ns at the slow view (the CLKDIV reset into a bit of P, against the falling edge) and worst removal slack +0.112 ns at the fast view, read from the routed layout with its extracted parasitics in an OpenROAD session. Setup slack is +0.287 and +1.351 ns and hold slack +0.311 and +0.100 ns at the slow and fast views, with no routing or antenna violation (bench ``flow``, development run of 2026-12-23 with ``make flow``).
   * - R17
     - In steady state the tracker dropped the tail code one step for 120 ns every 5.12 us, a periodic frequency hit at 195 kHz inside the loop band, while the oscillator's pushing is about 0.1 MHz a code.
     - moderate
     - Each refused trial doubles the wait before the next, from 16 samples of 320 ns up to 512 (164 us), where a pseudo-random count of 1 to 127 samples from a 7-bit LFSR is added, so a steady loop steps the code for 120 ns at intervals of 164 to 205 us at no fixed rate. A kept trial brings the short wait back. ``model/snorel/track.py`` mirrors the rule, and its sideband bounds the trials as periodic at the shortest interval.
     - Own row ``tracking_spur`` at tt (bench ``blocks``, development run of 2026-12-23 with ``signoff sim``, pushing from transistor runs with the extracted bank, sideband from the model): -69.2 dBc at 342 kHz in band 12, whose code moves the oscillator by -202.6 kHz, where a trial every 5.12 us gives -39.3 dBc. The same bench gives -67.8 dBc at 415 kHz at ss (band 8) and -70.5 dBc at 403 kHz at ff (band 7), where the old rule gives -40.6 dBc at ff. Bench ``tracking`` at tt still settles on codes 114 and 136 at 0.4960 and 0.4969 V (row ``swing_tracking``, transistors, development run of 2026-12-23, 410 CPU-s), and cases ``tracking_cool`` and ``tracking_heat`` of bench ``logic`` keep the swing at 0.4876 to 0.5213 V and 0.4828 to 0.4979 V over their ramps (model).
   * - R18
     - The logic holds 11,049 cells on 181,134 um2 of core, against about 0.19 mm2 for the analog part, with three copies of the 64-bit settings and a six-stage count pipeline, and its power of 13.2 to 19.2 mW was a vectorless estimate left out of the power row.
     - moderate
     - Repaired in part. The CLKDIV side's copy of the settings is gone: the triangle generator takes the words from the REFCLK side's transfer copy on the cycle that acknowledges a load, while that copy is held, and a change flag replaces the 66-bit comparison. The count pipeline keeps one delay line for finished and timed-out counts. Four of the kit's clock gates (``sky130_fd_sc_hd__dlclkp_1``) stop 508 of the 1,045 flip-flops in lock. Bench ``flow`` now simulates the routed netlist in the lock case with spread on and reads the record into OpenSTA, and prints ``power_mw``. The register block and its transfer copy remain two sets, because the host port has no wait state to hold a write while a load crosses, so the logic shrank by 64 flip-flops (6 %) and 4 % of its area rather than by a third.
     - Bench ``flow`` (development run of 2026-12-23 with ``signoff sim``, routed layout): 1,045 flip-flops (1,109 before, both after synthesis), 11,531 cells (11,805 in the CI run of 2026-12-23) and 183,470 um2 of core (192,580 before); activity power 6.17 and 8.94 mW at the slow and fast views with 87.5 % of the pins annotated, against 10.2 and 14.8 mW vectorless on the same layout (15.0 and 21.8 mW vectorless before). Bench ``logic`` passes its 29 cases and the reset test.
   * - R19
     - A corner record with a band missing, a corner renamed, a supply of 18 V or a different reference frequency in one corner was read without a word, and the pump table was sized from it.
     - moderate
     - A record file is read only if it holds every band once, the corner asked for (or, when none is asked for, a corner of ``signoff/snorel.limits.toml`` or of the crossings' configuration), that corner's supply and temperature from the same configuration, the 100 MHz reference and both loads. The error names the file and the field. The pump table sizing takes each record's corner from ``make icp-limits`` and refuses a corner given twice. Bench ``blocks`` checks its own record the same way before it writes it.
     - ``tests/test_corner.py`` (a band missing, a band doubled, an unknown name, another corner than asked, a renamed corner, 18 V, another temperature, 50 MHz, no loads, good tt and crossing records) and ``tests/test_icp.py`` (each refusal in a set of three records, a corner twice, good records).
   * - R20
     - The loop section gave -37.7 ppm, 26.4 ps and 13.3 % where the generated table of the same run gave -37.6, 25.94 and 13.04, the settling figures differed likewise, and the opening gave a spread of 4,460 ppm where row ``spread_depth`` gave 4,510 to 4,525.
     - minor
     - ``doc/results.py`` (``make results``) now also writes the prose figures that name the sign-off run: the README's between value markers, the datasheet's as substitutions in the generated ``doc/values.rst``, each from a row's least, greatest or typical value or from a figure that a bench printed in that run. A reference that the run does not hold stops the generation. Figures from other runs name their own run.
     - ``tests/test_results.py`` (row values and printed figures into both documents, a figure printed with several values, a missing figure, run log, row or datasheet, an unknown row field, a bad format and a garbled figure line, each of which must fail).
   * - R23
     - With the bias block's mirror gates forced off, the bias block still drew 205 uA at tt through its CTAT loop and voltage string, the converter's resistor tail 112 uA and the two CML buffers' gate dividers 60 uA, and VCAL fell to about 0.575 V, so VTUNE held at VCAL sat at a level no band was calibrated at.
     - serious
     - Open in part. A PD input on the analog top (after P3) stops the PTAT core and every mirror, holds the start-up kick off, lifts the CTAT loop's diode and grounds its follower gate, cuts the voltage string, the CML gate dividers, the converter's tail and the pump follower's tails, lifts the output paths' first gates, grounds the phase detector's and TSPC cells' dynamic nodes and holds VTUNE at VSS. The logic holds B at 0 from reset and while PD is asserted, since the bank's pull-up at band 8 took 13.65 uA at tt. The output paths' feedback resistors still carry about 29 uA each, because a switch in series with them stopped the buffer at ss, -40 C with low passives.
     - Rows ``powerdown_current`` (tt) and ``powerdown_corners`` (every corner, printed). Bench ``powerdown`` (development runs of 2026-12-23 with ``signoff sim``, schematic, extracted bank, REFCLK stopped low): 59.2 uA at tt in this edition; 0.23, 1.13 and 0.15 uA at tt, ss and ff with B at 0 and the feedback switched, against 13.9, 8.9 and 23.4 uA with B at 8; 80.4, 58.4 and 99.6 uA with REFCLK running. Bench ``logic`` case ``power_down``. Release run at tt (``make powerdown-release``, same day): swing at 90 % 3.1 us and VCAL within 1 % of 0.818 V 9.4 us after PD falls. Benches ``bias`` and ``vco`` at tt before and after: VB 1.2000 to 1.1992 V, swings within 0.22 mV, frequencies within 0.02 MHz.
   * - R24
     - With the offset current on, UP leads by about 1.32 ns in every cycle and the MASH moves it over about 0.9 to 2.2 ns, so a per-cycle limit on the pulse widths either never passes or is about 150 times coarser than 100 ppm.
     - serious
     - The criterion of R12 takes the mean of UP less DN over the whole window from the phase monitor's count of ones, against T x Iofs / Icp (320 ones) with OFS on and zero (256 ones) with it off, and its change from one window to the next.
     - Bench ``logic`` (development run of 2026-12-23, model, monitor emulated at gain 0.95 and offset -100 ps): with spread on LOCK holds for two triangle periods with 292 to 299 ones against 320 and changes of at most 5 (``hold_spread``), in integer mode with the oscillator swept by the spread's triangle with 247 to 254 against 256 (``hold_sweep_integer``), and from reset LOCK asserts 26.3 us after the loop closes (``normal_lock``). In the start-up case of bench ``blocks`` at tt (record of the same day) LOCK asserts at 91.2 us, and the frequency is within 100 ppm at 67.8 us (row ``lock_time``).
