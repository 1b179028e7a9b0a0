# netgen: extracted layout against the kit CDL subcircuit

lvs [list $env(NUDGE_LAYOUT) $env(NUDGE_LAYOUT_CELL)] \
    [list $env(NUDGE_REFERENCE) $env(NUDGE_CELL)] \
    $env(NUDGE_NETGEN_SETUP) comp.out
quit
