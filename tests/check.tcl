# check: the short tests' one assertion, a script's result against a glob pattern
set failures 0

proc check {label script expected} {
    global failures
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {![string match $expected $result]} {
        puts "FAIL $label: got {$result}, expected {$expected}"
        incr failures
    } else {
        puts "ok   $label"
    }
}
