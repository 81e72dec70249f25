# Demo

Text before the results.

<!-- results:begin -->
an old table
<!-- results:end -->

Text after the results.
