#!/usr/bin/env tclsh
# junctions: fill in as/ad/ps/pd on every sg13_lv_nmos/pmos line of the files named (in place)

# Diffusion widths of the kit's drawn device (sg13g2_moslv_mod.lib): outer
# z1 and shared inner z2, in um. Fingers are w/ng wide.
set z1 0.34
set z2 0.38

# A width in um ("2u", "500n")
proc micrometres {text} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $text -> value unit]} {
        error "junctions: width not understood: $text"
    }
    set scale [dict create "" 1 u 1 n 1e-3 m 1e3]
    set unit [string tolower $unit]
    if {![dict exists $scale $unit]} {
        error "junctions: unit not understood: $text"
    }
    # scan, not expr: expr would read a leading zero as octal
    if {[scan $value %g%n number used] != 2 || $used != [string length $value]} {
        error "junctions: width not understood: $text"
    }
    return [expr {$number * [dict get $scale $unit]}]
}

# as ad ps pd of a device of width w (um) and ng fingers
proc junctions {w ng} {
    global z1 z2
    set wf [expr {$w / $ng}]
    if {$ng % 2 == 1} {
        set a [expr {$wf * ($z1 + ($ng - 1) / 2.0 * $z2)}]
        set p [expr {2 * ($wf * (($ng - 1) / 2.0 + 1) + $z1 + ($ng - 1) / 2.0 * $z2)}]
        return [list $a $a $p $p]
    }
    set inner [expr {max(0, ($ng - 2) / 2.0)}]
    set as [expr {$wf * (2 * $z1 + $inner * $z2)}]
    set ad [expr {$wf * $z2 / 2 * $ng}]
    set ps [expr {2 * ($wf * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1 + max($ng - 2, 0) / 2.0 * $z2)}]
    set pd [expr {($wf + $z2) * $ng}]
    return [list $as $ad $ps $pd]
}

proc fill {line} {
    set at [string first ";" $line]
    if {$at < 0} {
        set code $line
    } else {
        set code [string range $line 0 [expr {$at - 1}]]
        set comment [string range $line [expr {$at + 1}] end]
    }
    if {![regexp {\ysg13_lv_[np]mos\y} $code]} {
        return $line
    }
    regsub -all {\s+(as|ad|ps|pd)=\S+} $code "" code
    set code [string trimright $code]
    if {![regexp {\yw=(\S+)} $code -> width]} {
        error "junctions: no width on: $line"
    }
    set ng 1
    regexp {\yng=(\d+)} $code -> ng
    lassign [junctions [micrometres $width] [scan $ng %d]] as ad ps pd
    # areas in um^2 (p = 1e-12 m^2), perimeters in um
    append code [format " as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" $as $ad $ps $pd]
    if {$at < 0} {
        return "$code\n"
    }
    return "$code ;$comment"
}

foreach path $argv {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f

    set out ""
    foreach line [regexp -all -inline {[^\n]*\n|[^\n]+$} $text] {
        append out [fill $line]
    }

    set f [open $path w]
    fconfigure $f -encoding utf-8 -translation lf
    puts -nonewline $f $out
    close $f
}
