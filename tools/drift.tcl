# drift.tcl: lock drift over temperature with the code held, from model parameter files

# the model's printed "name = value" lines; a failed run or a missing line is an error
proc model_run {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} out]} {
        error "model run failed ($args): [lindex [split $out \n] end]"
    }
    set values [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {code cal_fail f0_err_pct} {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "model run ($args): no number for $name"
        }
    }
    return $values
}

proc temp_of {file} {
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp -line {^\s*temp_c\s+(\S+)\s*$} $text -> t] || ![string is double -strict $t]} {
        error "$file: no temp_c"
    }
    return $t
}

# Rows {cal_temp code cal_fail temp f0_err_pct drift_pct}: each file in turn
# gives the calibration; its code is then held at every file's temperature.
# drift_pct is f0's move from its value at the calibration.
proc drift_table {vvp files} {
    if {[llength $files] < 2} { error "need parameter files at two temperatures at least" }
    set sorted {}
    foreach file $files {
        if {![file readable $file]} { error "no file $file" }
        lappend sorted [list [temp_of $file] $file]
    }
    set sorted [lsort -real -index 0 $sorted]
    set rows {}
    foreach cal $sorted {
        lassign $cal tcal pcal
        set calibrated [model_run $vvp +params=$pcal +stop_ms=7]
        set code [dict get $calibrated code]
        set base [dict get [model_run $vvp +params=$pcal +code=$code +stop_ms=0.1] f0_err_pct]
        foreach item $sorted {
            lassign $item t p
            set err [dict get [model_run $vvp +params=$p +code=$code +stop_ms=0.1] f0_err_pct]
            set drift [expr {(1 + $err / 100.0) / (1 + $base / 100.0) * 100.0 - 100.0}]
            lappend rows [list $tcal $code [dict get $calibrated cal_fail] $t $err $drift]
        }
    }
    return $rows
}

# worst |f0 error| over the rows
proc worst_error {rows} {
    set worst 0
    foreach row $rows {
        set e [lindex $row 4]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq "drift.tcl"} {
    if {$argc < 3} {
        puts stderr "usage: tclsh tools/drift.tcl MODEL.vvp PARAMS PARAMS ..."
        exit 2
    }
    if {[catch {drift_table [lindex $argv 0] [lrange $argv 1 end]} rows]} {
        puts stderr "drift.tcl: $rows"
        exit 1
    }
    puts "| calibrated at (C) | code | cal_fail | held at (C) | f0 error (%) | drift from calibration (%) |"
    puts "|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row tcal code fail t err drift
        puts [format "| %g | %d | %d | %g | %+.2f | %+.2f |" $tcal $code $fail $t $err $drift]
    }
    puts ""
    puts "worst_f0_err_pct = [worst_error $rows]"
}
