Crossings
=========

The sign-off corners pair each process with the temperature, supply and passives that usually go with it: ss with 125 C, 1.71 V and high resistors and capacitors, ff with -40 C, 1.89 V and low ones. The specification's ranges also allow the other pairings, and before the corners count as closed each block's shortest bench is run once at four of them. These runs are kept out of CI, because a corner added to the sign-off configuration would run every locked row there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
     - Why this temperature and supply
   * - ``ss_cold``
     - ss
     - -40 C
     - 1.71 V
     - high
     - Slow and cold at the low supply.
   * - ``ff_hot``
     - ff
     - 125 C
     - 1.71 V
     - low
     - Fast and hot at the low supply.
   * - ``ss_passives_low``
     - ss
     - -40 C
     - 1.71 V
     - low
     - Low capacitors lift every band, and cold lifts them further (bands move -2.0 to -3.6 MHz from -40 to 125 C at fixed VTUNE), so the lowest band's lowest frequency (row ``range_low``) is highest here. 1.71 V gives the narrowest control window.
   * - ``ff_passives_high``
     - ff
     - 125 C
     - 1.71 V
     - high
     - High capacitors lower every band, and hot lowers them further (+4.1 MHz from 125 to -40 C at fixed VTUNE), so the top band's highest frequency (row ``range_high``) is lowest here. 1.71 V gives the narrowest control window.

Running the crossings
---------------------

Run every bench at every crossing with three jobs, then the summary::

    make -j3 crossings

Each run writes its folder ``build/crossings/BENCH.CROSSING``, the output of ``signoff sim`` in ``BENCH.CROSSING.log``, and its CPU time (``signoff sim`` and every ngspice and Python run under it) and exit status in ``BENCH.CROSSING.time``. A run that fails is recorded and the others go on. ``make crossings-summary`` then runs ``bench/crossings/summary.py``, which writes ``build/crossings/summary.rst`` and exits non-zero when any run fails. The summary takes the verdict of ``signoff sim`` on each row for the benches that have rows, and holds the other benches to their own expectations (below). A missing or unreadable run, figure or status fails.

The crossings are the corners of two configurations outside ``signoff/``: ``bench/crossings/snorel.toml`` and ``bench/crossings/cap_bank.toml``. Each includes its sign-off configuration and adds the four corners, so the benches, cells and rows are the ones CI runs. The first includes ``patience = 2``, because bench ``blocks`` at ``ff_hot`` needs more than its 20 minutes on a shared host.

Benches
-------

Every block is in the bench below that takes least CPU time and still shows whether it works. The switched bank is simulated from its extraction and every other block from its schematic, as in sign-off.

.. list-table::
   :header-rows: 1

   * - Blocks
     - Bench
     - Judged by
   * - Oscillator core, varactor, switched bank, tail DAC, detector and comparator in circuit, with the model's loop figures
     - ``blocks``
     - Its rows, among them ``range_low``, ``range_high`` and ``band_overlap`` (the design review, finding 2), ``swing``, ``bandwidth``, ``phase_margin``, ``jitter``, ``lock_time``, ``drift_reach`` and ``tank_stress``.
   * - Tail DAC alone
     - ``vco_dac``
     - Monotonic (smallest DNL above -1 LSB), and a full scale of at least 4.6 mA, the trip current of the lowest band at ss in the design review, finding 4.
   * - Peak detector and comparator on a sine
     - ``detector``
     - A trip inside the search range at 2.2, 2.4 and 2.6 GHz. The reference is fitted on the tank, so the trip amplitude is judged by row ``swing`` in bench ``blocks``.
   * - Bias
     - ``bias``
     - Started (DAC and pump references above 1 uA), and the calibration voltage within 0.4 to 0.6 of the supply.
   * - Divider chain
     - ``divider``
     - Row ``divider_errors``, with P stepped through the MASH sequence at both arrival ends and integer mode at 2.9 GHz. Bench ``divider_count`` runs one modulus at 2.4 GHz and would not show the 2.9 GHz that band search visits.
   * - Phase detector
     - ``pfd``
     - Reset pulse of 150 to 300 ps, UP at least 500 ps wider than DN with the reference 1 ns ahead, and the reverse 1 ns behind.
   * - Charge pump
     - ``charge_pump``
     - Up and down currents within 2 % of each other over the window at every code.
   * - Loop filter
     - ``filter``
     - The filter reaches the calibration voltage within 1 mV in 18 us from 0 V, before band search's first count (2 us of bias start and 16 us of amplitude calibration).
   * - Output buffer
     - ``outbuf``
     - At 2.4 GHz, both outputs within 10 % of each rail and a duty cycle of 45 to 55 %. The bench also runs 2.9 GHz, and a measure that fails there fails the run.
   * - FORCE with both clocks running
     - ``force``
     - VTUNE within 16 mV of its clocks-stopped level (one count, 2.3 MHz, at 140 MHz/V).
   * - Phase detector, pump and filter around a behavioural oscillator and divider
     - ``settle``
     - Frequency error within 100 ppm at the end.
   * - Switched bank, extracted
     - ``bank``
     - Its row ``bank_step``.

Results
-------

The figures below come from the runs of ``make crossings`` on 2026-12-22, after the two repairs of the next section, with the switched bank simulated from its extraction and every other block from its schematic. Loop figures (bandwidth, phase margin, jitter, lock time, spread) come from the model, fed by the same run's block measurements. ``build/crossings/summary.rst``, written by ``bench/crossings/summary.py``, holds every run's verdict and figures. CPU time is that of each run on one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_passives_low``
     - ``ff_passives_high``
   * - ``blocks``: range (rows ``range_low``, ``range_high``)
     - 2.068 to 2.555 GHz
     - 2.301 to 2.797 GHz
     - 2.307 to 2.805 GHz
     - 2.063 to 2.548 GHz
   * - ``blocks``: smallest overlap (row ``band_overlap``)
     - 1.83 steps
     - 2.20 steps
     - 2.31 steps
     - 1.61 steps
   * - ``blocks``: swing after calibration (row ``swing``), tank trip
     - 0.482 to 0.514 V, 0.495 V
     - 0.490 to 0.505 V, 0.496 V
     - 0.498 to 0.517 V, 0.502 V
     - 0.466 to 0.482 V, 0.473 V
   * - ``blocks``: bandwidth and phase margin at VCAL (rows ``bandwidth``, ``phase_margin``)
     - 0.90 to 1.17 MHz, 49.9 deg
     - 0.84 to 1.17 MHz, 54.3 deg
     - 0.83 to 1.14 MHz, 54.3 deg
     - 0.89 to 1.16 MHz, 48.4 deg
   * - ``blocks``: the same at the VTUNE extremes (own rows)
     - 0.84 to 1.16 MHz, 50.1 deg
     - 0.80 to 1.16 MHz, 54.4 deg
     - 0.78 to 1.23 MHz, 53.9 deg
     - 0.75 to 1.16 MHz, 48.3 deg
   * - ``blocks``: jitter estimate, lock time, drift reach, tank stress
     - 1.55 ps, 67.8 us, 422 mV, 1.762 V
     - 1.28 ps, 66.7 us, 333 mV, 1.675 V
     - 1.36 ps, 66.6 us, 319 mV, 1.746 V
     - 1.45 ps, 66.2 us, 353 mV, 1.683 V
   * - ``blocks``: every row met, CPU time
     - yes, 1012 s
     - yes, 999 s
     - yes, 1012 s
     - yes, 933 s
   * - ``vco_dac``: smallest DNL, full scale
     - -0.05 LSB, 4.77 mA
     - -0.37 LSB, 9.07 mA
     - -0.10 LSB, 6.42 mA
     - -0.28 LSB, 6.81 mA
   * - ``detector``: sine trip at 2.2 to 2.6 GHz
     - fails, see below
     - 0.582 V
     - 0.615 V
     - 0.558 V
   * - ``bias``: DAC and pump references, Icp x R1, VCAL
     - 36.6, 45.5 uA, 0.328 V, 0.822 V
     - 71.0, 54.7 uA, 0.327 V, 0.813 V
     - 49.4, 61.7 uA, 0.334 V, 0.835 V
     - 53.0, 40.2 uA, 0.320 V, 0.796 V
   * - ``divider``: count errors in 84 cycles (row ``divider_errors``)
     - 0
     - 0
     - 0
     - 0
   * - ``pfd``: reset pulse
     - 217 ps
     - 178 ps
     - 217 ps
     - 179 ps
   * - ``charge_pump``: up/down mismatch over the window, all codes
     - -0.39 to -0.13 %
     - -0.86 to +0.50 %
     - -0.58 to -0.10 %
     - -0.37 to +0.34 %
   * - ``filter``: settling to VCAL within 1 mV from 0 V
     - 14.3 us
     - 8.2 us
     - 9.7 us
     - 13.4 us
   * - ``outbuf``: duty cycle at 2.4 GHz
     - 46.4 %
     - 53.1 %
     - 48.6 %
     - 53.0 %
   * - ``force``: VTUNE deviation with both clocks running, CPU time
     - 0.27 mV, 815 s
     - 0.53 mV, 788 s
     - 0.70 mV, 705 s
     - 0.32 mV, 677 s
   * - ``settle``: frequency error, largest phase error at the end
     - -15.6 ppm, 19.8 ps
     - -0.4 ppm, 1.5 ps
     - 5.6 ppm, 16.5 ps
     - -1.9 ppm, 2.2 ps
   * - ``bank`` (extracted): step, largest step error (row ``bank_step``)
     - 35.9 fF, 0.009 LSB
     - 26.4 fF, 0.011 LSB
     - 26.1 fF, 0.012 LSB
     - 36.2 fF, 0.009 LSB

Every run passed but bench ``detector`` at ``ss_cold``. The 48 runs took 147 CPU minutes, of which ``blocks`` took 66 and ``force`` 50. The other benches took 1 to 4 CPU minutes a run (``divider`` 3.2 to 3.7, ``detector`` 2.5 to 2.7, ``settle`` 1.0, ``pfd`` 0.5) or a few seconds.

The swing's margin is least at ``ff_passives_high``, where the tank trip falls to 0.473 V and the lowest swing after calibration is 0.466 V against the row's 0.45 V. Range and overlap keep a wide margin at both crossings of passives against transistors: the lowest band reaches 2.307 GHz against 2.34 GHz, and the top band 2.548 GHz against 2.46 GHz.

Failures and what is left
-------------------------

The first runs found two failures, both kept with their cause and fix in the design failures document (section Crossings).

.. list-table::
   :header-rows: 1

   * - Run
     - First result
     - Repair
     - After it
   * - ``outbuf`` at ``ss_passives_low``
     - At 2.9 GHz the outputs fell only to 0.79 V with a duty cycle of 81 %, and the edge measures found nothing. 2.4 GHz passed.
     - First inverter of each output path 1.5 times wider (``spice/outbuf.spice``).
     - 0.11 to 1.64 V and 52.3 % at 2.9 GHz. At 2.4 GHz, 46.4 to 53.1 % over the crossings and 48.7 to 51.6 % at tt, ss and ff.
   * - ``detector`` at ``ss_cold`` and ``ss_passives_low``
     - No trip up to 0.60 V, the top of the search. At ``ff_hot`` and ``ff_passives_high`` the sine tripped at 0.583 and 0.558 V.
     - The search reaches 0.80 V (``bench/detector.spice``), because the reference is fitted on the tank and a sine trips 0.589 V at tt.
     - 0.615 V at ``ss_passives_low``. ``ss_cold`` still stops, see below.

The first run of ``blocks`` at ``ff_hot`` reached the bench's limit of 20 minutes by the clock in its noise part, with 1,097 CPU seconds used, while three runs shared the host. That is no design failure, and ``patience = 2`` in the crossings configuration lets the rerun above finish (999 CPU seconds).

The repair of the output buffer changes a block that the whole-top benches ``lock``, ``loop`` and ``force`` simulate. Bench ``blocks`` does not simulate the output buffer. After the repair, bench ``outbuf`` passed at tt, ss and ff (4.00 mW at tt against 3.88 mW before), and benches ``blocks`` and ``lock`` were run again at tt: bench ``blocks`` met every row (range 2.180 to 2.677 GHz, swing 0.481 to 0.501 V, 1,055 CPU seconds), and bench ``lock`` locked to -37.6 ppm with 25.9 ps of largest phase error, 20.25 mW and 13.0 % from the model's step (rows ``power``, ``lock_typical``, ``lock_typical_phase`` and ``agree_typical`` met, 1,312 CPU seconds), against -37.7 ppm, 26.4 ps, 20.2 mW and 13.3 % before. Benches ``loop`` and ``force`` were not run again at tt, ss and ff, and the four ``force`` runs of the table above were made before the repair, with the output buffer's first inverter at its old width behind the CML buffer.

What is left:

* Bench ``detector`` at ``ss_cold`` stops, because its last run, 0.4 mV from the sine trip, changed its decision between the last two clock edges; its runs put the trip between 0.6004 and 0.6008 V. The detector works on the tank there (row ``swing`` met, 0.482 to 0.514 V). This case is listed in ``signoff/pending`` as ``crossing_detector_settle``.
* The output buffer's failing case needs ss transistors with low resistors and capacitors. Sign-off sets resistors and capacitors only through a corner, and a corner in the sign-off configuration would run every locked row, so the case is not a CI row. It is listed in ``signoff/pending`` as ``crossing_outbuf_2g9`` and runs in ``make crossings``.
* No crossing was run with mismatch samples, and benches ``loop``, ``lock``, ``pump``, ``vco``, ``vco_temp``, ``vco_swing_temp`` and ``divider_count`` were not run at the crossings, since the benches above cover their blocks.
