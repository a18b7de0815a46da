# Demo

Text before.

<!-- results: begin -->
old table
<!-- results: end -->

Text after.
