# noise_record.tcl: noise records of the model at zero input, against the .noise estimate
#   tclsh tools/noise_record.tcl RUN RECORDS ?SECONDS?
# RUN holds model, noise and lpf_ac runs at tt (spec/model/tt, spec/noise/tt, spec/lpf_ac/tt)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools spectrum.tcl]

proc die {message} {
    puts stderr "noise_record.tcl: $message"
    exit 1
}
proc figure {file name} {
    if {![file readable $file]} { die "no $file" }
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        die "$file: no $name"
    }
    return $value
}

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh tools/noise_record.tcl RUN RECORDS ?SECONDS?"
    exit 2
}
lassign $argv run out seconds
if {$seconds eq ""} { set seconds 1 }
if {![string is integer -strict $seconds] || $seconds < 1} { die "record length $seconds is not a whole number of seconds" }
set vvp [file join $root build model cf_system.vvp]
set params [file join $run spec model tt params.txt]
set noise_log [file join $run spec noise tt command.log]
set seeds {1 2 3 4}
set record_ms [expr {1000 * $seconds}]
set sample_us 1000
foreach path [list $vvp $params] {
    if {![file readable $path]} { die "no $path" }
}
set en_raw [figure $noise_log en_raw_nv]
set en_nv [figure $noise_log en_nv]
set lpf_out_nv [figure [file join $run spec lpf_ac tt run.log] lpf_onoise_nv]
file mkdir $out

# the model's chopped gain at its calibrated code, noise off
if {[catch {exec vvp -n $vvp +params=$params +vin_uv=1000 2>@1} log]} { die "model run failed: $log" }
if {![regexp -line {^gain = (\S+)$} $log -> gain] || !($gain > 0)} { die "no model gain" }

# the same parameters with the amplifier's noise
set f [open $params]
set text [read $f]
close $f
if {[regsub -line {^en_raw_nv\s+\S+$} $text "en_raw_nv $en_raw" text] != 1} { die "$params: no en_raw_nv line" }
set noisy [file join $out params_noise.txt]
set f [open $noisy w]
puts -nonewline $f $text
close $f

# records side by side, one process each
set jobs {}
foreach seed $seeds {
    lappend jobs "vvp -n $vvp +params=$noisy +seed=$seed +record=[file join $out record_$seed.txt] +record_ms=$record_ms +sample_us=$sample_us > [file join $out record_$seed.log] 2>&1"
}
set script ""
foreach job $jobs { append script "$job &\n" }
append script wait
if {[catch {exec sh -c $script} message]} { die "records: $message" }
set records {}
foreach seed $seeds {
    if {[figure [file join $out record_$seed.log] record_samples] != $record_ms * 1000 / $sample_us} {
        die "record $seed is short"
    }
    lappend records [read_record [file join $out record_$seed.txt]]
}

# density at OUT, referred to the input by the model's gain
set dt [expr {$sample_us * 1e-6}]
set rows [density $records $dt 1 [expr {100 * $seconds}]]
set f [open [file join $out spectrum.txt] w]
puts $f "# frequency (Hz), record input-referred (nV/rtHz), estimate (nV/rtHz), LPF input-referred (nV/rtHz)"
foreach row $rows {
    lassign $row fr d
    puts $f [format "%g %.3f %.3f %.3f" $fr [expr {$d / $gain * 1e9}] $en_nv [expr {$lpf_out_nv / $gain}]]
}
close $f
# power means over bands of half a decade, from the lowest bin
set edges {}
foreach {lo hi} {0.1 0.3 0.3 1 1 3 3 10 10 30 30 100.01} {
    if {$lo >= 1.0 / $seconds * (1 - 1e-9)} { lappend edges $lo $hi }
}
puts "| band (Hz) | bins | OUT (uV/rtHz) | input-referred (nV/rtHz) |"
puts "|---|---|---|---|"
foreach b [bands $rows $edges] {
    lassign $b lo hi d count
    puts [format "| %g to %g | %d | %.2f | %.1f |" $lo [expr {$hi > 100 ? 100 : $hi}] $count [expr {$d * 1e6}] [expr {$d / $gain * 1e9}]]
}
# the 5 to 15 Hz band against the estimate at 10 Hz
set band [lindex [bands $rows {5 15.01}] 0 2]
puts ""
puts "records = [llength $seeds] of $record_ms ms, samples of $sample_us us (OUT averaged over each)"
puts "model_gain = $gain"
puts "en_raw_nv = $en_raw"
puts "estimate_en_nv = $en_nv"
puts "lpf_input_nv = [expr {$lpf_out_nv / $gain}]"
puts "record_en_nv = [expr {$band / $gain * 1e9}]"
