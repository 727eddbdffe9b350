# spectrum.tcl: averaged one-sided noise density of sampled records (Hann window, direct DFT)

# samples of one record: a number a line; anything else is an error
proc read_record {file} {
    if {![file readable $file]} { error "no record $file" }
    set f [open $file]
    set lines [split [string trim [read $f]] \n]
    close $f
    set x {}
    foreach line $lines {
        set v [string trim $line]
        if {![string is double -strict $v]} { error "$file: not a number: $line" }
        lappend x $v
    }
    if {[llength $x] < 16} { error "$file: only [llength $x] samples" }
    return $x
}

# density (units/rtHz) at k/T for k = kmin..kmax, averaged in power over the
# records, which must have the same length; mean removed from each
proc density {records dt kmin kmax} {
    set n [llength [lindex $records 0]]
    if {$kmax >= $n / 2} { error "bin $kmax is above the Nyquist frequency" }
    set pi [expr {acos(-1)}]
    set w {}
    set w2 0.0
    for {set i 0} {$i < $n} {incr i} {
        set h [expr {0.5 - 0.5 * cos(2 * $pi * $i / $n)}]
        lappend w $h
        set w2 [expr {$w2 + $h * $h}]
    }
    set sum [lrepeat [expr {$kmax - $kmin + 1}] 0.0]
    foreach x $records {
        if {[llength $x] != $n} { error "records of unequal length" }
        set mean [expr {[tcl::mathop::+ {*}$x] / $n}]
        set y [lmap v $x h $w {expr {($v - $mean) * $h}}]
        for {set k $kmin} {$k <= $kmax} {incr k} {
            set re 0.0
            set im 0.0
            set step [expr {2 * $pi * $k / $n}]
            set i 0
            foreach v $y {
                set a [expr {$step * $i}]
                set re [expr {$re + $v * cos($a)}]
                set im [expr {$im - $v * sin($a)}]
                incr i
            }
            set j [expr {$k - $kmin}]
            lset sum $j [expr {[lindex $sum $j] + 2 * $dt * ($re * $re + $im * $im) / $w2}]
        }
    }
    set count [llength $records]
    set result {}
    for {set k $kmin} {$k <= $kmax} {incr k} {
        lappend result [list [expr {$k / ($n * $dt)}] [expr {sqrt([lindex $sum [expr {$k - $kmin}]] / $count)}]]
    }
    return $result
}

# density in bands: for each pair {lo hi} of edges, the power mean of the
# bins with lo <= f < hi, as {lo hi density bins}; a band with no bin is an error
proc bands {rows edges} {
    set result {}
    foreach {lo hi} $edges {
        set power 0.0
        set count 0
        foreach row $rows {
            lassign $row fr d
            if {$fr >= $lo * (1 - 1e-9) && $fr < $hi * (1 - 1e-9)} {
                set power [expr {$power + $d * $d}]
                incr count
            }
        }
        if {$count == 0} { error "no bin in $lo to $hi Hz" }
        lappend result [list $lo $hi [expr {sqrt($power / $count)}] $count]
    }
    return $result
}
