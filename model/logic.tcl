# logic.tcl: the logic bench and the reset test of cf_cal, from the project root
# (rtl/ as found here, so that a patched copy of the tree is what is compiled)

set run_dir [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : "build/model"}]
set params tests/cases/model/params_logic.txt
set seed 7

proc die {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

# a command's whole output; a non-zero exit or a failure to start stops the script
proc run {label log args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            set output "$output\n[dict get $options -errorinfo]"
        }
        write_log $log $output
        puts $output
        die "$label failed (log $log)"
    }
    write_log $log $output
    return $output
}

proc write_log {log text} {
    set f [open $log w]
    puts $f $text
    close $f
}

# exactly one `name = integer` line
proc figure {output name log} {
    set values [regexp -all -inline -line "^$name = (\\d+)\\s*\$" $output]
    if {[llength $values] != 2} {
        die "no single '$name = N' line (log $log)"
    }
    return [lindex $values 1]
}

foreach source {rtl/cf_cal.sv rtl/cf_cal_cosim.sv model/cf_model.sv model/tb_logic.sv model/tb_reset.sv} {
    if {![file exists $source]} { die "missing $source (run from the project root)" }
}
if {![file exists $params]} { die "missing $params" }
file mkdir $run_dir

set logic_vvp [file join $run_dir tb_logic.vvp]
set reset_vvp [file join $run_dir tb_reset.vvp]
run "compile tb_logic" [file join $run_dir tb_logic_compile.log] \
    iverilog -g2012 -Wall -s tb_logic -o $logic_vvp rtl/cf_cal.sv model/cf_model.sv model/tb_logic.sv
run "compile tb_reset" [file join $run_dir tb_reset_compile.log] \
    iverilog -g2012 -Wall -s tb_reset -o $reset_vvp rtl/cf_cal.sv rtl/cf_cal_cosim.sv model/tb_reset.sv

set logic_log [file join $run_dir tb_logic.log]
set logic_out [run "tb_logic" $logic_log vvp -n $logic_vvp +params=$params +seed=$seed]
set reset_log [file join $run_dir tb_reset.log]
set reset_out [run "tb_reset" $reset_log vvp -n $reset_vvp]

foreach {out log} [list $logic_out $logic_log $reset_out $reset_log] {
    if {[regexp -line {^(FATAL|ERROR|VVP error).*$} $out line]} {
        die "$line (log $log)"
    }
}

foreach line [split $logic_out \n] {
    if {[regexp {^(case|FAIL) } $line]} { puts $line }
}
foreach line [split $reset_out \n] {
    if {[regexp {^(unknown output|tb_reset:) } $line]} { puts $line }
}
set errors [figure $logic_out errors $logic_log]
set x_outputs [figure $reset_out x_outputs $reset_log]
puts "errors = $errors"
puts "x_outputs = $x_outputs"
