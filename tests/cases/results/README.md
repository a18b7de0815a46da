# Demo

Text before.

<!-- results: begin -->
old table
<!-- results: end -->

Text after, with a swing of <!-- value row/swing/typical_low -->0.4<!-- /value --> V and a lock error of <!-- value lock/tt/lock_error_ppm:+.1f -->+9.9<!-- /value --> ppm.
