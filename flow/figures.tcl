# figures: slacks and routing violations from the flow's logs and reports
namespace eval figures {}

proc figures::read_text {path} {
    if {![file isfile $path]} {
        error "missing file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# setup and hold slack (ns) from one corner's log of flow/sta.tcl
proc figures::slacks {text corner} {
    set corners {}
    set found(max) {}
    set found(min) {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^corner (\S+)$} $line -> name]} {
            lappend corners $name
        } elseif {[string match "Warning: There *" $line]} {
            # check_setup: an unconstrained path would have no slack
            error "constraints incomplete: $line"
        } elseif {[string match "worst slack*" $line]} {
            if {![regexp {^worst slack (max|min) (-?[0-9]+(?:\.[0-9]+)?)$} $line -> kind value]} {
                error "unparsed line: $line"
            }
            lappend found($kind) $value
        }
    }
    if {$corners ne [list $corner]} {
        error "log of corner {$corners}, expected $corner"
    }
    foreach kind {max min} {
        if {[llength $found($kind)] != 1} {
            error "[llength $found($kind)] lines 'worst slack $kind' at corner $corner, expected 1"
        }
    }
    return [dict create setup $found(max) hold $found(min)]
}

# least value of one figure over the corners: {corner {figure value ...} ...}
proc figures::worst {by_corner figure} {
    if {[dict size $by_corner] == 0} {
        error "no corners"
    }
    set worst {}
    dict for {corner values} $by_corner {
        set value [dict get $values $figure]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# violations left by the last detailed routing, from its log; the DRC report
# it writes must list as many
proc figures::route_violations {log report} {
    set count {}
    set complete 0
    foreach line [split $log \n] {
        set line [string trimright $line]
        if {[string match "*DRT-0199*" $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> count]} {
                error "unparsed line: $line"
            }
            set complete 0
        } elseif {[string match "*DRT-0198*" $line] && $count ne {}} {
            set complete 1
        }
    }
    if {$count eq {}} {
        error "no violation count in the routing log"
    }
    if {!$complete} {
        error "detailed routing did not complete after its last count"
    }
    set listed [regexp -all -line {^violation type:} $report]
    if {$listed != $count} {
        error "routing log counts $count violations, its report lists $listed"
    }
    return $count
}

# the bench's lines: each corner, then the worst of both and the violations
proc figures::lines {by_corner violations} {
    set lines {}
    dict for {corner values} $by_corner {
        lappend lines "setup_slack_${corner}_ns = [dict get $values setup]"
        lappend lines "hold_slack_${corner}_ns = [dict get $values hold]"
    }
    lappend lines "setup_slack_ns = [figures::worst $by_corner setup]"
    lappend lines "hold_slack_ns = [figures::worst $by_corner hold]"
    lappend lines "route_violations = $violations"
    return [join $lines \n]
}
