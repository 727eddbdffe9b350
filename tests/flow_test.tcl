# flow_test: flow/figures.tcl on report snippets in tests/cases/flow
set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join $here .. flow figures.tcl]
set cases [file join $here cases flow]

proc slacks {name corner} {
    global cases
    figures::slacks [figures::read_text [file join $cases $name]] $corner
}

proc route {log report} {
    global cases
    figures::route_violations [figures::read_text [file join $cases $log]] \
        [figures::read_text [file join $cases $report]]
}

# known answers
check "slow slacks" {slacks sta_slow_a.log slow} {setup 7498.7852 hold 0.3604}
check "fast slacks" {slacks sta_fast_a.log fast} {setup 7499.4961 hold 0.1499}
check "negative hold kept" {slacks sta_negative.log fast} {setup 7499.4961 hold -0.0213}

# worst of two corners, each corner the worse in turn, in both orders
set a [dict create slow [slacks sta_slow_a.log slow] fast [slacks sta_fast_a.log fast]]
set b [dict create slow [slacks sta_slow_b.log slow] fast [slacks sta_fast_b.log fast]]
set b_reversed [dict create fast [dict get $b fast] slow [dict get $b slow]]
check "setup worse at slow" {figures::worst $a setup} 7498.7852
check "hold worse at fast" {figures::worst $a hold} 0.1499
check "setup worse at fast" {figures::worst $b setup} 6.2500
check "hold worse at slow" {figures::worst $b hold} 0.0420
check "setup, fast listed first" {figures::worst $b_reversed setup} 6.2500
check "hold, fast listed first" {figures::worst $b_reversed hold} 0.0420
check "negative beats positive" {
    figures::worst [dict create slow [slacks sta_slow_a.log slow] \
        fast [slacks sta_negative.log fast]] hold
} -0.0213
check "no corners" {figures::worst {} setup} "error: no corners"

# the bench's lines
check "printed figures" {figures::lines $b 0} [join {
    "setup_slack_slow_ns = 12.5000" "hold_slack_slow_ns = 0.0420"
    "setup_slack_fast_ns = 6.2500" "hold_slack_fast_ns = 0.0840"
    "setup_slack_ns = 6.2500" "hold_slack_ns = 0.0420" "route_violations = 0"
} \n]

# slack logs that must fail
check "missing min" {slacks sta_missing_min.log slow} "error: 0 lines 'worst slack min'*"
check "garbled number" {slacks sta_garbled.log slow} "error: unparsed line: worst slack max 7498.78x2"
check "no path" {slacks sta_inf.log slow} "error: unparsed line: worst slack max INF"
check "unconstrained" {slacks sta_unconstrained.log slow} "error: constraints incomplete:*"
check "other corner's log" {slacks sta_fast_a.log slow} "error: log of corner {fast}, expected slow"
check "two logs in one" {slacks sta_twice.log slow} "error: log of corner {slow slow}*"
check "missing log" {slacks sta_absent.log slow} "error: missing file:*sta_absent.log"

# routing violations
check "clean route" {route route_clean.log drc_clean.rpt} 0
check "last count" {route route_three.log drc_three.rpt} 3
check "last routing run" {route route_rerun.log drc_three.rpt} 3
check "report disagrees" {route route_three.log drc_clean.rpt} \
    "error: routing log counts 3 violations, its report lists 0"
check "routing unfinished" {route route_unfinished.log drc_clean.rpt} \
    "error: detailed routing did not complete*"
check "garbled count" {route route_garbled.log drc_clean.rpt} "error: unparsed line:*3x.*"
check "no count" {route sta_slow_a.log drc_clean.rpt} "error: no violation count*"
check "missing report" {route route_clean.log drc_absent.rpt} "error: missing file:*"

if {$failures} {
    puts "$failures failed"
    exit 1
}
