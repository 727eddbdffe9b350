# plots.tcl: the datasheet's curves from a signoff run and the records (gnuplot)
#   tclsh tools/plots.tcl RUN DRIFT NOISE TRANSFER OUTDIR
# RUN is a signoff run folder (build/signoff/chopfront), DRIFT the drift
# record's folder (build/drift), NOISE the noise record's (build/records/noise),
# TRANSFER the transfer record's (build/transfer); the model is
# build/model/cf_system.vvp.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools drift.tcl]

proc die {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

if {$argc != 5} {
    puts stderr "usage: tclsh tools/plots.tcl RUN DRIFT NOISE TRANSFER OUTDIR"
    exit 2
}
lassign $argv run drift noise transfer out
set vvp [file join $root build model cf_system.vvp]
foreach path [list $run/spec/values.csv $vvp $noise/spectrum.txt] {
    if {![file readable $path]} { die "no $path" }
}
if {[auto_execok gnuplot] eq ""} { die "gnuplot is not installed" }
file mkdir $out
set corners {tt ss_cold ff_hot}

# values.csv: row,where,value,unit,netlist
set f [open $run/spec/values.csv]
set header [gets $f]
if {$header ne "row,where,value,unit,netlist"} { die "values.csv: unexpected header $header" }
set values {}
while {[gets $f line] >= 0} {
    set fields [split $line ,]
    if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
        die "values.csv: unreadable line $line"
    }
    lappend values $fields
}
close $f
proc rows_of {name} {
    set result {}
    foreach v $::values {
        if {[lindex $v 0] eq $name} { lappend result [list [lindex $v 1] [lindex $v 2]] }
    }
    if {$result eq ""} { die "values.csv has no row $name" }
    return $result
}

proc gnuplot {name script} {
    set path [file join $::out $name.png]
    set text "set terminal pngcairo size 640,400 font ',10' noenhanced\nset output '$path'\nset grid\n$script\n"
    if {[catch {exec gnuplot << $text} message]} { die "gnuplot ($name): $message" }
}

proc write_data {name rows} {
    set path [file join $::out $name.dat]
    set f [open $path w]
    foreach row $rows { puts $f [join $row " "] }
    close $f
    return $path
}

# f0 against code: the model's law at each corner, the AC points on it
set lines {}
set index 0
foreach corner $corners {
    set params [file join $run spec model $corner params.txt]
    if {![file readable $params]} { die "no $params" }
    set curve {}
    for {set code 0} {$code < 64} {incr code} {
        set r [model_run $vvp +params=$params +code=$code +stop_ms=0.1]
        lappend curve [list $code [expr {[dict get $r f0_err_pct] / 100.0 * 20 + 20}]]
    }
    set points {}
    set f [open $params]
    foreach line [split [read $f] \n] {
        if {[regexp {^f0_c(\d+)_hz\s+(\S+)} $line -> code hz]} { lappend points [list $code [expr {$hz / 1e3}]] }
    }
    close $f
    set dc [write_data f0_$corner $curve]
    set dp [write_data f0_points_$corner $points]
    incr index
    lappend lines "'$dc' with lines lw 2 lc $index title '$corner, model law'" "'$dp' with points pt 7 lc $index title '$corner, AC'"
}
gnuplot f0_code "set xlabel 'code'\nset ylabel 'f0 (kHz)'\nset key outside right\nset xrange \[0:63\]\nplot 20 with lines dt 2 lc 0 title '20 kHz', [join $lines {, }]"

# offset samples at tt
set bars {}
foreach item [rows_of offset] {
    lassign $item where value
    if {[regexp {sample (\d+)} $where -> n]} { lappend bars [list $n $value] }
}
set shifts {}
foreach item [rows_of supply_shift] {
    lassign $item where value
    if {[regexp {sample (\d+)} $where -> n]} { lappend shifts [list $n $value] }
}
set db [write_data offset [lsort -integer -index 0 $bars]]
set ds [write_data shift [lsort -integer -index 0 $shifts]]
gnuplot offset_samples "set xlabel 'mismatch sample (tt)'\nset ylabel '|offset| (uV)'\nset yrange \[0:30\]\nset xrange \[0.5:8.5\]\nset style fill solid 0.5\nset boxwidth 0.35\nplot 25 with lines dt 2 lc 0 title 'limit 25 uV', '$db' using (\$1-0.2):2 with boxes title 'offset', '$ds' using (\$1+0.2):2 with boxes title 'shift 1.14 to 1.32 V'"

# gain segments at each corner: the slope over each input span
set lines {}
set index 0
foreach corner $corners {
    set params [file join $run spec chain $corner command.log]
    set log [file join $run spec chain $corner run.log]
    if {![file readable $log]} { die "no $log" }
    set f [open $log]
    set text [read $f]
    close $f
    set seg {}
    foreach {name lo hi} {fs_bottom_db -5 -4 gain_db -1 1 fs_top_db 4 5} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> db] || ![string is double -strict $db]} {
            die "$log: no $name"
        }
        lappend seg [list $lo $db] [list $hi $db] [list "" ""]
    }
    if {![regexp -line {^fs_full_db = (\S+)\s*$} $text -> full]} { die "$log: no fs_full_db" }
    set dseg [write_data gain_$corner $seg]
    set dfull [write_data gain_full_$corner [list [list -5 $full] [list 5 $full]]]
    set tlog [file join $transfer $corner spec transfer $corner run.log]
    if {![file readable $tlog]} { die "no $tlog" }
    set f [open $tlog]
    set steps {}
    foreach line [split [read $f] \n] {
        if {[regexp {^step_at_mv = (\S+) step_gain_db = (\S+)\s*$} $line -> at db]} {
            if {![string is double -strict $at] || ![string is double -strict $db]} { die "$tlog: unreadable line $line" }
            lappend steps [list $at $db]
        }
    }
    close $f
    if {[llength $steps] != 20} { die "$tlog: [llength $steps] steps, not 20" }
    set dstep [write_data steps_$corner $steps]
    incr index
    lappend lines "'$dseg' with lines lw 3 lc $index title '$corner, chain segments'" "'$dfull' with lines dt 3 lc $index title '$corner, chain -5..+5 mV'" "'$dstep' with points pt 7 lc $index title '$corner, 0.5 mV steps'"
}
gnuplot gain_input "set xlabel 'input (mV)'\nset ylabel 'gain (dB)'\nset yrange \[35:41\]\nset key outside right\nplot 35.5 with lines dt 2 lc 0 title 'limits', 40.5 with lines dt 2 lc 0 notitle, [join $lines {, }]"

# lock drift with the code held
set files [glob -nocomplain [file join $drift spec model * params.txt]]
if {[llength $files] < 2} { die "no drift record under $drift" }
set rows [drift_table $vvp $files]
set lines {}
set index 0
foreach tcal [lsort -unique -real [lmap r $rows {lindex $r 0}]] {
    set curve {}
    foreach r $rows {
        if {[lindex $r 0] == $tcal} { lappend curve [list [lindex $r 3] [lindex $r 4]] }
    }
    set d [write_data drift_$tcal $curve]
    incr index
    lappend lines "'$d' with linespoints lw 2 pt 7 lc $index title 'calibrated at $tcal C'"
}
gnuplot lock_drift "set xlabel 'temperature (C), code held'\nset ylabel 'f0 error (%)'\nset key outside right\nplot 2 with lines dt 2 lc 0 title 'lock limit', -2 with lines dt 2 lc 0 notitle, [join $lines {, }]"

# noise: the model's records against the .noise estimate and the LPF's own
set spectrum [file join $noise spectrum.txt]
set f [open $spectrum]
set fmin ""
foreach line [split [read $f] \n] {
    if {[regexp {^(\S+) } $line -> fr] && [string is double -strict $fr]} { set fmin $fr; break }
}
close $f
if {$fmin eq "" || !($fmin > 0)} { die "$spectrum: no first frequency" }
set seconds [expr {round(1.0 / $fmin)}]
gnuplot noise "set xlabel 'frequency (Hz)'\nset ylabel 'input noise (nV/rtHz)'\nset logscale x\nset yrange \[0:*\]\nset key below\nplot '$spectrum' using 1:2 with lines lw 2 title 'model, 4 records of $seconds s', '' using 1:3 with lines dt 2 lw 2 title 'estimate (.noise x pi/(2 sqrt 2))', '' using 1:4 with lines dt 3 lw 2 title 'LPF alone', 60 with lines dt 1 lc 0 title 'limit 60'"

foreach dat [glob -nocomplain [file join $out *.dat]] { file delete $dat }
puts "plots written to $out"
