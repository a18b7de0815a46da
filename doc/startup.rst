.. Typed in from the clean-clone CI run of 2026-12-22 until make results writes this file from the final sign-off run.

From the start-up case of bench ``blocks`` at each corner in the clean-clone CI run of 2026-12-22. Times are from reset release, in us.

.. list-table::
   :header-rows: 1

   * - Phase (entered at)
     - tt
     - ss
     - ff
   * - Bias wait
     - 0.00
     - 0.00
     - 0.00
   * - Amplitude calibration at band 8, FORCE on
     - 2.00
     - 2.00
     - 2.00
   * - Band search (waits until FORCE has been on 16 us, then four counts of 512 cycles)
     - 4.41
     - 5.00
     - 4.04
   * - Bracketing bands, 1024 cycles each
     - 40.76
     - 40.74
     - 40.76
   * - Amplitude calibration in the chosen band
     - 63.38
     - 63.37
     - 63.38
   * - FORCE off, MASH on, settle
     - 64.58
     - 64.08
     - 63.86
   * - Frequency within 100 ppm (row ``lock_time``, at most 100 us)
     - 67.13
     - 65.54
     - 66.44
   * - LOCK asserted (four windows of 512 cycles in the lock window)
     - 85.35
     - 84.86
     - 84.64
   * - Band, tail code and pump code chosen
     - 7, 123, 1
     - 3, 151, 1
     - 12, 94, 1
