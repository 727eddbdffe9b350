# Flow: cf_cal on ihp-sg13g2

`tclsh flow/run.tcl [folder]` (or `make flow`) takes the calibration logic
`rtl/cf_cal.sv` through the stock OpenROAD flow (ORFS, `$FLOW_HOME`) with
sg13g2_stdcell, from synthesis to the routed and filled layout and its GDS. It
then times the final database at the slow and at the fast Liberty corner, one
OpenROAD session each, with the flow's own extracted parasitics and a 5%
derate (early 0.95, late 1.05), and reads the count of detailed-routing
violations from the router's log and its DRC report. The folder defaults to
`build/flow`; ORFS writes under its `orfs/`, which every run empties first.

It prints `setup_slack_ns`, `hold_slack_ns` (the worst of both corners),
`route_violations`, and each corner's slacks. A missing log or report, a line
it can't read, an unconstrained path, a tool failure or a time-out (15 minutes
for the flow, 3 for each timing session) ends it with exit status 1 and no
figures. `make flow-test` runs the tests of the parsing (`flow/figures.tcl`)
on the snippets in `tests/cases/flow/`.

## Files

| file | role |
|---|---|
| config.mk | ORFS design configuration |
| cf_cal.sdc | clock and port constraints |
| make_tracks.tcl, fastroute.tcl, fill.tcl | hooks named in config.mk |
| sta.tcl | timing of one corner, run by the flow's `make run` |
| figures.tcl | parsing of the timing logs and the routing log and report |
| run.tcl | the whole run and its figures |

## Settings

| setting | value | why |
|---|---|---|
| clock | 12.5 us (80 kHz) on clk | the chopping clock |
| input and output delays | 20% of the period | budget for the analog neighbours; inputs driven by sg13g2_buf_4, outputs loaded with 10 fF |
| rst_n | timed as an input | asynchronous; its input delay bounds the release, so recovery and removal are checked |
| CORNERS | slow fast | the flow repairs both Liberty corners, not the typical one alone |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with some margin over the flow's estimate |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.6 | a small die: core 5,309 um², die 110 x 110 um with the platform's power ring |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| layer adjustment (FASTROUTE_TCL) | 0.3 | global routing leaves 30% of each layer to the detailed router, as `signoff help closing` advises for this kit |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decaps; placed before detailed routing (fill.tcl) so the router sees them |
| NUM_CORES | 1 | one thread, so that the CPU time is that of one core |

SKIP_CTS_REPAIR_TIMING stays 0: the constraints do not depend on the clock
tree, so the flow's own repair after clock tree synthesis serves. The slow and
the fast corner use the same parasitics (the flow's OpenRCX extraction of
`6_final.odb` at nominal RC).

## Figures

Run: `/usr/bin/time tclsh flow/run.tcl` into `build/flow`, on this machine
with one thread; `signoff sim` of the bench below gave the same figures.

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 7498.7852 | 7499.4961 | 7498.7852 |
| hold slack (ns) | 0.3604 | 0.1499 | 0.1499 |
| routing violations | | | 0 |

The worst setup path is the combinational one from code_load to code, which
the input and output delays leave 7.5 us. The worst hold path is the Johnson
counter's johnson[0] to johnson[1] at the fast corner.

The run took 71.4 s user and 16.8 s system CPU time (84 s wall clock);
detailed routing is 24 s of it, global routing 11 s.

## Sign-off bench

```toml
[[bench]]
name = "flow"
command = "tclsh flow/run.tcl build/flow"
no_corners = "the flow script times the slow and fast Liberty corners itself; no SPICE corner bears on the layout"
minutes = 20
```
