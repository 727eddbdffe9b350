#!/usr/bin/env tclsh
# powerup: run an AC deck from the operating point of a power-up transient of the same circuit

set root [pwd]
source [file join $root benches decks.tcl]
set powerup_first 1

if {[llength $argv] < 1} {
    puts stderr "usage: powerup.tcl DECK \[-search\] \[NAME=VALUE ...\]"
    exit 2
}
set search [expr {[lindex $argv 1] eq "-search"}]
set overrides [lrange $argv [expr {1 + $search}] end]
foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($var)]} {
        puts stderr "powerup.tcl: $var is not set (run it as a signoff command bench)"
        exit 2
    }
}
set deck [lindex $argv 0]
set dir $env(SIGNOFF_DIR)
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# circuit and control of the deck
set text [expand [file join $root $deck] $root]
set at [string first "\n.control" $text]
set end [string first "\n.endc" $text]
if {$at < 0 || $end < $at} {
    puts stderr "powerup.tcl: $deck has no .control ... .endc section"
    exit 2
}
set title [lindex [split $text \n] 0]
set circuit [string range $text [string length $title] $at]
set control [string range $text [expr {$at + 1}] [expr {$end + 5}]]
set head "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $stdcells\n"

# tuning code and CAL; the search runs on the test path with CAL high
proc with_code {circuit code cal} {
    set bits ".param"
    for {set k 0} {$k < 6} {incr k} {
        append bits " b$k=[expr {($code >> $k) & 1}]"
    }
    append bits " cal=$cal"
    if {[regsub -line -all {^\.param b0=.*$} $circuit $bits circuit] != 1} {
        error "the deck has no single .param b0=... b5=... line"
    }
    return $circuit
}
if {$search} {
    set circuit "$head[with_code $circuit 0 1]"
    set code [search_code $dir [list apply {{text code} {with_code $text $code 1}} $circuit]]
    set circuit [with_code $circuit $code 0]
    set circuit [string range $circuit [string length $head] end]
}

# circuit of the power-up run
set start $circuit
foreach pair $overrides {
    lassign [split $pair =] name value
    set count [regsub -line -all "^\\.param\\s+$name\\s*=.*\$" $start ".param $name=$value" start]
    if {$count != 1} {
        puts stderr "powerup.tcl: $deck has no single .param $name"
        exit 2
    }
}

# the deck itself, from the power-up's operating point; every figure it
# echoes is passed on
set names [regexp -all -inline {echo "(\w+) = } $control]
set names [lmap {match name} $names {set name}]
set control [string trimright $control]
set figures [ac_run $dir deck "$head$circuit" $control $names "$head$start"]
set log [file join $dir deck_p.log]
if {![file exists $log]} { set log [file join $dir deck.log] }
set f [open $log]
foreach line [split [read $f] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && ![dict exists $figures $name]} {
        dict set figures {*}[read_figures $line [list $name]]
    }
}
close $f
dict for {name value} $figures {
    puts "$name = $value"
}
if {$search} {
    puts "code = $code"
}
