# top

A small front end for the tests of tools/results.tcl.

## Results

<!-- results: begin -->
Written by `make results` from the reports of these runs (signoff 1.6c):

- `signoff run signoff/top.toml`, OPEN
- `signoff run signoff/blk.toml`, FAIL

| row | about | limit | unit | tt | ss_cold | ff_hot | status | netlist |
|---|---|---|---|---|---|---|---|---|
| gain | Chopped gain | at least 35.5, at most 40.5 | dB | 38.49 | 37.51 | 39.35 | met | extracted blk, rest schematic |
| noise | Input noise at 10 Hz | at most 60 | nV/rtHz | 231.3 | 248.5 | 236.8 | missed | extracted blk, rest schematic |
| offset | Input offset, mismatch | at most 25 | uV | 9.34 (worst of 4, sample 4) | - | - | met | extracted blk, rest schematic |
| shift | Offset shift, mismatch | at most 30 | uV | 0.68 (worst of 4, sample 1) | - | - | met | extracted blk, rest schematic |
| spread | Input offset, mean and 3 sigma | at least -25, at most 25 | uV | -3.1 to 12.5 (3sigma of 4 samples) | - | - | met | extracted blk, rest schematic |
| drift | Lock error at 0 and 50 C | at most 2 | % | 0.1 to 0.3 (2 values) | 0.2 to 0.5 (2 values) | 0.25 to 0.6 (2 values) | met | extracted blk, rest schematic |
| logic | Logic bench errors | at most 0 | - | 0 | - | - | met | command, no corner |
| lost | A figure the bench never printed | at most 1 | - | none | none | none | not measured | - |
| typ | Input offset, no mismatch (stretch) | at most 5 | uV | 3.27 | - | - | stretch met | extracted blk, rest schematic |
| ripple | Shift with ripple on VDD (stretch) | at most 5 | uV | 7.2 | - | - | stretch missed | extracted blk, rest schematic |
| power (own) | Supply power | at most 40 | uW | 36.44 | - | - | met | extracted blk, rest schematic |
| ron (blk, own) | On-resistance of one path | at most 2 | kOhm | 1.2933 | 1.9582 | 0.96356 | met | extracted |

Rows marked own are the project's own, and the others are the locked
specification's. A dash marks a corner at which the row does not run, and
none a row that the run did not measure. The netlist is signoff's word for
the row's runs. Extracted is the layout's extraction, and schematic means
that some cell of the bench has no layout; where the bench also simulates
drawn cells from their extraction, they are named. Configured means that
every cell came from its configured netlist.
<!-- results: end -->

The views of each block:

<!-- views: begin -->
Written by `make results` from the same reports as the results table.

| cell | schematic | drawn | DRC | LVS | extracted | simulated as extracted | area (um^2) |
|---|---|---|---|---|---|---|---|
| blk | yes | yes | pass | pass | fail | top, blk | 165.2 |
| pad | yes | yes | not run | not run | not run | top | 10.0 * |
| ctl | no | no | - | - | - | - | - |

No report gives the areas marked with an asterisk. They are the bounding
box of the GDS, read with KLayout.
<!-- views: end -->

Text after the tables stays.
