# Before detailed routing (flow/config.mk: PRE_DETAIL_ROUTE_TCL): fill cells go in while the router can still see
# them, so the routed layout is checked with them in place; the flow's own fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
