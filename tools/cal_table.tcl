# cal_table.tcl: markdown table of the calibration runs over corners and samples
#   tclsh tools/cal_table.tcl DIR
# DIR holds a folder CORNER_sample_K with a run.log for each run (make cal_records)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches decks.tcl]

# Rows {corner sample code cal_fail f0_signed_pct q_ring ring_pp_mv}, by
# corner, then sample; a missing log or figure is an error
proc cal_rows {dir} {
    if {![file isdirectory $dir]} { error "no folder $dir" }
    set rows {}
    foreach run [glob -nocomplain -type d -directory $dir *_sample_*] {
        if {![regexp {^(.+)_sample_(\d+)$} [file tail $run] -> corner sample]} continue
        set log [file join $run run.log]
        if {![file readable $log]} { error "no $log" }
        set f [open $log]
        set text [read $f]
        close $f
        if {[catch {read_figures $text {code cal_fail f0_signed_pct q_ring ring_pp_mv}} figures]} {
            error "$log: $figures"
        }
        dict with figures {
            if {![string is integer -strict $code] || $code < 0 || $code > 63} { error "$log: code $code is not 0 to 63" }
            if {$cal_fail ni {0 1}} { error "$log: cal_fail $cal_fail is not 0 or 1" }
            lappend rows [list $corner [scan $sample %d] $code $cal_fail $f0_signed_pct $q_ring $ring_pp_mv]
        }
    }
    if {[llength $rows] == 0} { error "no runs in $dir" }
    return [lsort -index 0 [lsort -integer -index 1 $rows]]
}

# {corner samples worst_f0_signed_pct its_sample cal_fail_count} for each corner
proc corner_summary {rows} {
    set summary {}
    foreach row $rows {
        lassign $row corner sample code fail error
        if {[llength $summary] == 0 || [lindex $summary end 0] ne $corner} {
            lappend summary [list $corner 0 $error $sample 0]
        }
        lassign [lindex $summary end] corner count worst at fails
        incr count
        incr fails $fail
        if {abs($error) > abs($worst)} {
            set worst $error
            set at $sample
        }
        lset summary end [list $corner $count $worst $at $fails]
    }
    return $summary
}

if {[info exists argv0] && [file tail $argv0] eq "cal_table.tcl"} {
    if {$argc != 1} {
        puts stderr "usage: tclsh tools/cal_table.tcl DIR"
        exit 2
    }
    if {[catch {cal_rows [lindex $argv 0]} rows]} {
        puts stderr "cal_table.tcl: $rows"
        exit 1
    }
    puts "| corner | sample | code | cal_fail | f0 error (%) | Q | ring (mV pp) |"
    puts "|---|---|---|---|---|---|---|"
    foreach row $rows {
        puts [format "| %s | %d | %d | %d | %+.2f | %.1f | %.2f |" {*}$row]
    }
    puts ""
    puts "| corner | samples | worst f0 error (%) | cal_fail |"
    puts "|---|---|---|---|"
    foreach item [corner_summary $rows] {
        lassign $item corner count worst at fails
        puts [format "| %s | %d | %+.2f (sample %d) | %d |" $corner $count $worst $at $fails]
    }
}
