# PRE_DETAIL_ROUTE_TCL: fill cells go in before detailed routing, which then
# routes around them; the flow's own fill step after it finds the rows full.
filler_placement $::env(FILL_CELLS)
check_placement
