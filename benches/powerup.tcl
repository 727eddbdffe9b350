#!/usr/bin/env tclsh
# powerup: run an AC deck from the operating point of a power-up transient of the same circuit
#
# Usage, as a signoff command bench: tclsh benches/powerup.tcl DECK [-search] [NAME=VALUE ...]
# At ss_cold, gmin and source stepping find no operating point for the whole
# front end. We simulate the deck's circuit for 1 ms from power-up (its supply
# carries a dc value for the AC and a pwl ramp for this transient), give the
# last node voltages to ngspice as .nodeset, and then run the deck as written.
# NAME=VALUE replaces the deck's ".param NAME=..." in the power-up run only:
# a hold capacitor of a loop-gain bench would keep its node at zero there.
# With -search the deck's tuning code (its ".param b0=... b5=..." line) is
# first found by the calibration's criterion (search_code in decks.tcl).

set root [pwd]
source [file join $root benches decks.tcl]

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

# tuning code
proc with_code {circuit code} {
    set bits ".param"
    for {set k 0} {$k < 6} {incr k} {
        append bits " b$k=[expr {($code >> $k) & 1}]"
    }
    if {[regsub -line -all {^\.param b0=.*$} $circuit $bits circuit] != 1} {
        error "the deck has no single .param b0=... b5=... line"
    }
    return $circuit
}
if {$search} {
    set circuit "$head[with_code $circuit 0]"
    set code [search_code $dir [list apply {{text code} {with_code $text $code}} $circuit]]
    set circuit [with_code $circuit $code]
    set circuit [string range $circuit [string length $head] end]
}

# power-up transient
set start $circuit
foreach pair $overrides {
    lassign [split $pair =] name value
    set count [regsub -line -all "^\\.param\\s+$name\\s*=.*\$" $start ".param $name=$value" start]
    if {$count != 1} {
        puts stderr "powerup.tcl: $deck has no single .param $name"
        exit 2
    }
}
run_deck $dir powerup "$head$start\n.control\ntran 1u 1m 0.98m\nset filetype=ascii\nwrite powerup.raw\n.endc\n.end\n" {}
if {[catch {raw_last_voltages [file join $dir powerup.raw]} state]} {
    puts stderr "powerup.tcl: $state"
    exit 1
}
set nodesets ""
dict for {node value} $state {
    append nodesets ".nodeset $node=$value\n"
}

# the deck itself; every figure it echoes is passed on
set names [regexp -all -inline {echo "(\w+) = } $control]
set names [lmap {match name} $names {set name}]
set figures [run_deck $dir deck "$head$circuit$nodesets$control\n.end\n" $names]
set f [open [file join $dir deck.log]]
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
