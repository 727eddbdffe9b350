# top

A small front end for the tests of tools/results.tcl.

## Results

<!-- results: begin -->
| figure | tt |
|---|---|
| gain (dB) | 38.5 |
<!-- results: end -->

The views of each block:

<!-- views: begin -->
<!-- views: end -->

Text after the tables stays.
