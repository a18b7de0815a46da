.. Typed in from the clean-clone CI run of 2026-12-22 until make results writes this file from the final sign-off run.

This table gives the figures of the clean-clone CI run of 2026-12-22 (``signoff run`` on ``signoff/cap_bank.toml`` and ``signoff/snorel.toml``), with the least and greatest value over tt, ss and ff. ``make results`` replaces it with the table that ``doc/results.py`` writes from the final sign-off run, with the least, typical and greatest value, the margin and the status of every row.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - Value
     - Run
     - Source
   * - Lowest frequency of the lowest band (range_low)
     - at most 2.34 GHz
     - 2.062 to 2.305 GHz
     - bench ``blocks``, tt, ss, ff
     - schematic, extracted bank
   * - Highest frequency of the highest band (range_high)
     - at least 2.46 GHz
     - 2.541 to 2.822 GHz
     - bench ``blocks``, tt, ss, ff
     - schematic, extracted bank
   * - Overlap of neighbouring bands (band_overlap)
     - at least 0.333 step
     - 1.63 steps least
     - bench ``blocks``, tt, ss, ff
     - schematic, extracted bank
   * - Largest step error of the drawn bank (bank_step)
     - at most 0.5 LSB
     - 0.009 to 0.012 LSB
     - bench ``bank`` of ``signoff/cap_bank.toml``, tt, ss, ff
     - extracted
   * - Swing after calibration, every band (swing)
     - 0.45 to 0.55 V
     - 0.481 to 0.501 V
     - bench ``blocks``, tt, ss, ff
     - schematic, extracted bank
   * - Closed-loop bandwidth at VCAL, every band (bandwidth)
     - 0.7 to 1.4 MHz
     - 0.80 to 1.18 MHz
     - bench ``blocks``, tt, ss, ff
     - model
   * - Phase margin at VCAL, every band (phase_margin)
     - at least 45 deg
     - 48.2 deg least
     - bench ``blocks``, tt, ss, ff
     - model
   * - Bandwidth and phase margin at the VTUNE extremes (own rows)
     - 0.7 to 1.4 MHz, 45 deg
     - 0.75 to 1.27 MHz, 48.6 deg least
     - bench ``blocks``, tt, ss, ff
     - model
   * - Integrated jitter, 10 kHz to 100 MHz, MASH on, spread off (jitter)
     - at most 2.5 ps at ss
     - 1.44 ps at ss (1.40 at tt and ff)
     - bench ``blocks``, ss
     - model estimate
   * - Oscillator figure of merit at 1 MHz (fom_stretch)
     - at most -176 dBc/Hz, stretch
     - -179.1 to -185.2 dBc/Hz
     - bench ``blocks``, tt, ss, ff
     - estimate, schematic with extracted bank
   * - Reference spur, pump mismatch, no trim (ref_spur, ref_spur_stretch)
     - at most -40 dBc at ss (-45 stretch)
     - -83.1 dBc worst of 9 runs
     - bench ``pump``, ss, nominal and 8 samples
     - schematic with extracted bank
   * - Dummy node against the pump output while UP or DN is on (own row dummy_tracking)
     - at most 100 mV
     - 64.2 mV worst of 9 runs
     - bench ``pump``, ss, nominal and 8 samples
     - schematic
   * - Spread depth and rate (spread_depth, spread_rate)
     - 4,000 to 5,000 ppm, 30 to 33 kHz
     - 4,510 to 4,525 ppm, 31.52 kHz
     - bench ``blocks``, tt, ss, ff
     - model
   * - Reset to 100 ppm, spread off (lock_time)
     - at most 100 us
     - 65.5 to 67.1 us
     - bench ``blocks``, tt, ss, ff
     - model around the RTL (cocotb, Icarus)
   * - Band chosen at one temperature end, VTUNE at the other (own row drift_reach)
     - inside the window
     - 359 mV to spare, least
     - bench ``blocks``, tt, ss, ff
     - schematic, extracted bank
   * - Worst tank device voltage over search, calibration and lock (own row tank_stress)
     - at most 1.95 V
     - 1.709 to 1.787 V
     - bench ``blocks``, tt, ss, ff
     - schematic, extracted bank
   * - Settling frequency error (lock_corners)
     - at most 100 ppm
     - -21.4 to -12.3 ppm
     - bench ``loop``, tt, ss, ff
     - behavioural oscillator and divider, transistor PFD, pump and filter
   * - Cycles between CLKDIV edges, ten cycles from ±200 ps (lock_count)
     - 24
     - 24 in all 60
     - bench ``loop``, tt, ss, ff
     - schematic, extracted bank
   * - VTUNE move against the model's (lock_sign)
     - 0.5 to 2
     - 0.93 to 1.14
     - bench ``loop``, tt, ss, ff
     - schematic and model
   * - Model against the settling run (agree)
     - at most 20 %
     - 10.3 to 13.7 %
     - bench ``loop``, tt, ss, ff
     - model and behavioural loop
   * - Whole-loop frequency error, last 20 of 160 cycles (lock_typical)
     - at most 100 ppm
     - -37.7 ppm
     - bench ``lock``, tt
     - schematic, extracted bank
   * - Whole-loop largest phase error, last 20 cycles (lock_typical_phase)
     - at most 50 ps
     - 26.4 ps
     - bench ``lock``, tt
     - schematic, extracted bank
   * - Model against the transistor loop's step (agree_typical)
     - at most 20 %
     - 13.3 %
     - bench ``lock``, tt
     - model and schematic
   * - Supply power of the whole loop in lock (power)
     - at most 50 mW
     - 20.2 mW
     - bench ``lock``, tt
     - schematic, extracted bank
   * - Divider cycles with a count other than 16 + P (divider_errors)
     - 0
     - 0
     - bench ``divider``, tt, ss, ff
     - schematic
   * - Logic bench failures, cases, unknown outputs after reset (logic_bench, logic_cases, logic_reset)
     - 0, at least 6, 0
     - 0, 20, 0
     - bench ``logic``
     - RTL (Icarus) around the model
   * - Drawn bank: DRC errors (KLayout deck, Magic), LVS, area
     - 0, match
     - 0 and 0, match, 6,459 um2
     - ``signoff run signoff/cap_bank.toml``
     - layout
   * - CPU on one core: ``blocks`` without and with its noise part, ``loop`` a corner; ``pump`` a sample; ``lock``; ``logic``
     - 10 and 10 more, 6, 3, 20, 5 min
     - 7.8 to 9.4 and 3.4 to 3.5 more, 5.8 to 6.9, 1.8 to 2.2, 14.9, 3.6 min
     - the benches above
     -
   * - MASH RTL against its Python reference
     - no difference
     - none in 100,000 cycles
     - ``tests/test_mash.py``
     - RTL (Icarus)
