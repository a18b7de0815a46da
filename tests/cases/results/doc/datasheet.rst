Demo datasheet
==============

.. include:: values.rst

The swing is |row/swing/least| to |row/swing/greatest| V, and the bandwidth at tt reaches
|row/bandwidth/typical_high| MHz. The loop settles in |lock/tt/settle_2pct_us:.2f| us to a phase error of
|lock/tt/phase_error_ps| ps, and the least band gain is |blocks/ss/kvco_mhz_v[min]| MHz/V.
