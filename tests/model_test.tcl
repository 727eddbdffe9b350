# model_test: short tests of the front-end model through cf_system, from the
# project root; argument: the compiled cf_system (default build/model/cf_system.vvp)

source tests/check.tcl

set vvp [expr {$argc > 0 ? [lindex $argv 0] : "build/model/cf_system.vvp"}]
set run_dir [file dirname $vvp]
set example tests/cases/model/params_example.txt
if {![file exists $vvp]} {
    puts "model_test: no $vvp (make model first)"
    exit 1
}

# cf_system's output; a non-zero exit is an error carrying its FATAL line
proc simulate {args} {
    global vvp
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} output options]} {
        set fatal ""
        regexp -line {^FATAL: [^:]*:\d+: (.*)$} $output -> fatal
        error "exit [lindex [dict get $options -errorcode] end]: $fatal"
    }
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} { error $line }
    return $output
}

proc value {output name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> v]} {
        error "no '$name' line"
    }
    return $v
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

proc params {file} {
    set values {}
    set f [open $file]
    foreach line [split [read $f] \n] {
        regsub {#.*} $line {} line
        if {[llength $line] == 2} { dict set values {*}$line }
    }
    close $f
    return $values
}

# the example file with lines changed: pattern, replacement, ...
proc variant {name args} {
    global example run_dir
    set f [open $example]
    set text [read $f]
    close $f
    foreach {pattern replacement} $args {
        if {![regsub -all -line $pattern $text $replacement text]} {
            error "variant $name: no line matches $pattern"
        }
    }
    set file [file join $run_dir params_$name.txt]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

set pi [expr {acos(-1.0)}]
set p [params $example]

# chopped gain at lock, against the paper's (8/pi^2) A_max
set formula [expr {8.0 / ($pi * $pi) * [dict get $p gpk_c32] * [dict get $p fol_gain] * [dict get $p lpf_gain]}]
set locked [simulate +params=$example +code=32]
check "code 32 loaded, f0 at 20 kHz" {list [value $locked code] [value $locked f0_err_pct]} {32 0.0000}
check "gain at lock within 1% of (8/pi^2) gpk fol lpf_gain = [format %.3f $formula]" \
    {within [value $locked gain] $formula 0.01} 1
check "gain_db matches gain" \
    {within [value $locked gain_db] [expr {20.0 * log10([value $locked gain])}] 1e-4} 1

# calibration moves against f0: 20 kHz sits at code (k0 + 32)/s - k0, k0 = 108.35
set nominal [simulate +params=$example +stop_ms=6]
set high [simulate +params=$example +stop_ms=6 +f0_scale=1.05]
set low [simulate +params=$example +stop_ms=6 +f0_scale=0.95]
check "nominal calibration ends within 8 ms, no fail" \
    {list [expr {[value $nominal t_cal_ms] < 8.0}] [value $nominal cal_fail]} {1 0}
check "f0 x1.05 gives a lower code" {expr {[value $high code] < [value $nominal code]}} 1
check "f0 x0.95 gives a higher code" {expr {[value $low code] > [value $nominal code]}} 1
check "f0 x1.05: code 25 or 26 (20 kHz at 25.3)" {expr {[value $high code] in {25 26}}} 1
check "f0 x0.95: code 39 or 40 (20 kHz at 39.4)" {expr {[value $low code] in {39 40}}} 1

# comparator offset sign: cmp = 1 when (outp - outn + offset) > 0, and 1 is "f0 high"
set up [simulate +params=$example +stop_ms=6 +cmp_offset_v=0.5]
set down [simulate +params=$example +stop_ms=6 +cmp_offset_v=-0.5]
check "offset +0.5 V: always f0 high, code 0, cal_fail" {list [value $up code] [value $up cal_fail]} {0 1}
check "offset -0.5 V: always f0 low, code 63, cal_fail" {list [value $down code] [value $down cal_fail]} {63 1}

# noise source: rms of n2 = en gpk sqrt(pi f0/(2 Q)) for the low-pass biquad,
# at Q = 1 so that 9 ms hold many correlation times
set noisy [variant noise {^(q_c\d+)\s.*$} {\1 1} {^(gpk_c\d+)\s.*$} {\1 5} {^en_raw_nv\s.*$} {en_raw_nv 1000}]
set rms_expected [expr {1e-6 * 5 * sqrt($pi * 20000.0 / 2.0)}]
set quiet [simulate +params=$noisy +code=32 +vin_uv=0 +seed=1]
check "n2 rms within 10% of [format %.3g $rms_expected] V" {within [value $quiet n2_rms_v] $rms_expected 0.10} 1

# missing and garbled input stops the run
check "no +params" {simulate} "error: exit 1: cf_model: no parameter file*"
check "missing file" {simulate +params=$run_dir/no_such_file.txt} "error: exit 1: cf_model: cannot open*"
check "not a number" {simulate +params=[variant number {^q_c32\s.*$} {q_c32 1O.0}] +code=32} \
    "error: exit 1:*'1O.0' is not a number*"
check "trailing garbage" {simulate +params=[variant trailing {^fol_gain\s.*$} {fol_gain 0.95x}] +code=32} \
    "error: exit 1:*'0.95x' is not a number*"
check "unknown key" {simulate +params=[variant unknown {^fol_gain\s} {fol_gian }] +code=32} \
    "error: exit 1:*unknown key 'fol_gian'*"
check "missing key" {simulate +params=[variant missing {^lpf_q\s.*$} {}] +code=32} \
    "error: exit 1:*key 'lpf_q' missing*"
check "extra field" {simulate +params=[variant extra {^lpf_gain\s.*$} {lpf_gain 2.1 3}] +code=32} \
    "error: exit 1:*expected 'name value'*"
check "duplicate key" {simulate +params=[variant duplicate {^(lpf_gain\s.*)$} "\\1\nlpf_gain 2.2"] +code=32} \
    "error: exit 1:*given twice*"
check "f0 falling with code" {simulate +params=[variant falling {^f0_c63_hz\s.*$} {f0_c63_hz 15000}] +code=32} \
    "error: exit 1:*f0 must rise with code*"
check "garbled plusarg" {simulate +params=$example +f0_scale=1,05} "error: exit 1:*not a number*"
check "code out of range" {simulate +params=$example +code=64} "error: exit 1:*not a code 0..63*"

if {$failures} {
    puts "model_test: $failures failed"
    exit 1
}
puts "model_test: all passed"
