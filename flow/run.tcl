# cf_cal through the stock ORFS flow on ihp-sg13g2: tclsh flow/run.tcl [work folder]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

set corners {slow fast}
set flow_timeout_s 900
set sta_timeout_s 180

proc run {timeout_s log args} {
    # timeout signals its whole process group: make and the tools under it
    if {[catch {exec timeout -k 30 $timeout_s {*}$args >& $log} message]} {
        set status [lindex $::errorCode 2]
        if {$status eq "124"} {
            error "timed out after $timeout_s s: [lindex $args 0] (log $log)"
        }
        error "failed: [lindex $args 0] (log $log): $message"
    }
}

proc main {root work} {
    global corners flow_timeout_s sta_timeout_s
    if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the ORFS flow"
    }
    # a fresh run: nothing of an earlier one may count
    set orfs [file join $work orfs]
    file delete -force $orfs
    file mkdir $orfs
    set make [list make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs]
    set logs [file join $orfs logs ihp-sg13g2 cf_cal base]
    set reports [file join $orfs reports ihp-sg13g2 cf_cal base]

    run $flow_timeout_s [file join $work make.log] {*}$make finish

    set by_corner {}
    foreach corner $corners {
        set ::env(STA_CORNER) $corner
        run $sta_timeout_s [file join $work sta_$corner.out] {*}$make \
            RUN_SCRIPT=[file join $root flow sta.tcl] RUN_LOG_NAME_STEM=sta_$corner run
        set text [figures::read_text [file join $logs sta_$corner.log]]
        dict set by_corner $corner [figures::slacks $text $corner]
    }
    set violations [figures::route_violations \
        [figures::read_text [file join $logs 5_2_route.log]] \
        [figures::read_text [file join $reports 5_route_drc.rpt]]]

    puts [figures::lines $by_corner $violations]
}

set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
file mkdir $work
if {[catch {main $root $work} message]} {
    puts stderr "flow: $message"
    exit 1
}
