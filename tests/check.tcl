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

# a bench deck with known waveforms in place of its harness: DECK's text
# HARNESS is replaced by PARAMS and the text of IDEAL (with the string map
# RENAME), then MORE maps the rest; written to SP, whose path is returned
proc ideal_deck {deck ideal harness params rename sp {more {}}} {
    set f [open $deck]
    set text [read $f]
    close $f
    set f [open $ideal]
    set waves [string map $rename [read $f]]
    close $f
    if {[string first $harness $text] < 0} { error "[file tail $deck]: harness includes not found" }
    set text [string map [list $harness $params$waves {*}$more] $text]
    set f [open $sp w]
    puts -nonewline $f $text
    close $f
    return $sp
}
