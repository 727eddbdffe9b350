#!/usr/bin/env tclsh
# gen_selamp_op: type out benches/selamp_op.sp from the device list of cells/cf_selamp.spice

# devices: name, model, drain, gate, source
set devices {}
set f [open cells/cf_selamp.spice r]
fconfigure $f -encoding utf-8
foreach line [split [read $f] \n] {
    if {[regexp {^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\y} $line -> name drain gate source model]} {
        lappend devices [list [string tolower $name] $model $drain $gate $source]
    }
}
close $f

# Stacked devices (one gate, each source on the next one's drain) act as one
# long device: the lower ones sit in triode by design. A stack is judged by
# its whole VDS against the VDSsat of its bottom device, the one with the
# full VGS, and is diode-connected when its top is.
proc below {devices device} {
    lassign $device - model - gate source
    foreach other $devices {
        lassign $other - omodel odrain ogate
        if {$omodel eq $model && $ogate eq $gate && $odrain eq $source} {
            return $other
        }
    }
    return {}
}
set stacks {}
set lower {}
foreach device $devices {
    set members [list $device]
    while {[set next [below $devices [lindex $members end]]] ne ""} {
        lappend members $next
        lappend lower [lindex $next 0]
    }
    lappend stacks $members
}
set stacks [lmap members $stacks {
    if {[lindex $members 0 0] in $lower} continue
    set members
}]

# The reference's start-up devices are switches: XMSD sits in triode and
# XMS1, XMS2 are off once the reference runs, so they have no margin to keep.
set switches {xmsd xms1 xms2}
set stacks [lmap members $stacks {
    if {[lindex $members 0 0] in $switches} continue
    set members
}]

proc instance {name model} {
    set kind [expr {[string match *nmos* $model] ? "nsg13_lv_nmos" : "nsg13_lv_pmos"}]
    return "@n.xdut.$name.$kind"
}

set out {* selamp_op: cf_selamp's smallest vds - vdsat at full scale, at the code where f0 is nearest 20 kHz (typed out by tools/gen_selamp_op.tcl)
.param code=32
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Bib vdd ibias I=1u*(temper+273.15)/300.15
Xbias vdd 0 ibias ibsel ibopa iref cf_bias
Vopa vdd ibopa_t 0.45
Ropa ibopa_t ibopa 1
Vref vr 0 {vref}
Rref vr vrefp 1k
Vcal cali 0 0
Xbcal cal cali vdd 0 sg13g2_buf_1
Xref 0 vrefp cal tp tn vcmi vcm1 vcm2 voref cf_refdiv
Vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0 0 {vdd*(code-2*floor(code/2))}
Xbf5 d5 b5 vdd 0 sg13g2_buf_1
Xbf4 d4 b4 vdd 0 sg13g2_buf_1
Xbf3 d3 b3 vdd 0 sg13g2_buf_1
Xbf2 d2 b2 vdd 0 sg13g2_buf_1
Xbf1 d1 b1 vdd 0 sg13g2_buf_1
Xbf0 d0 b0 vdd 0 sg13g2_buf_1
Xdac vdd 0 iref d5 d4 d3 d2 d1 d0 itune cf_idac
* chopped full-scale input: +-5 mV square, 20 kHz, 100 ns edges
Vtc tcp vcmi dc 0 ac 1 pulse(-5m 5m 0 100n 100n 24.9u 50u)
Rtp tcp inp 700
Rtn vcmi inn 300
Xdut vdds 0 inp inn outp outn vocm vcm1 vcm2 ibsel itune cf_selamp
Cop outp 0 50f
Con outn 0 50f
}

# saves, four a line
set saves {v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(outp)
    v(outn) v(vocm) v(vcmi) v(vcm1) v(vcm2) i(vdds) v(inp) v(inn)}
foreach device $devices {
    lassign $device name model
    set p [instance $name $model]
    lappend saves "$p\[vds\]" "$p\[vdss\]"
}
for {set i 0} {$i < [llength $saves]} {incr i 4} {
    append out ".save [join [lrange $saves $i [expr {$i + 3}]] { }]\n"
}

append out {.control
* trim search, MSB first: a bit is kept while n2 lags the input by more than
* 90 degrees at 20 kHz (f0 low), the phase taken against the DC response.
* optran follows every reset, which clears it: each operating point then
* comes from a 1 ms transient from zero, because at ss_cold gmin and source
* stepping find none at the higher codes.
set code = 0
set bitv = 32
set lagk = 0
set lagr = 0
set sfx = "_deg"
repeat 6
  let trial = $code + $bitv
  set trials = "$&trial"
  alterparam code = $trials
  reset
  optran 0 0 0 1u 1m 0
  ac lin 3 1 20k
  let ph = cph(v(xdut.n2p) - v(xdut.n2n))*180/pi
  let lag = ph[2] - ph[0]
  let lag = lag - 360*(lag gt 0) + 360*(lag le -360)
  echo "lag_c$trials$sfx = $&lag"
  if lag lt -90
    set code = $trials
    set lagk = "$&lag"
  else
    set lagr = "$&lag"
  end
  let half = $bitv/2
  set bitv = "$&half"
end

* the last kept trial is the code and the last rejected one is code + 1:
* take whichever lags nearer 90 degrees
let up = ($code lt 63) * (abs($lagr + 90) lt abs($lagk + 90))
if up
  let next = $code + 1
  set code = "$&next"
end
alterparam code = $code
reset
optran 0 0 0 1u 1m 0
echo "code = $code"

* full scale: 1.2 ms is 7.5 resonator time constants of 159 us
tran 0.2u 1.2m 1.15m 0.2u
}

# each device's margin, the running minimum in a vector
append out "let mmin = 1e9\nlet dmin = 1e9\n"
foreach members $stacks {
    lassign [lindex $members 0] name model drain gate
    set diode [expr {$drain eq $gate}]
    set var [expr {$diode ? "dmin" : "mmin"}]
    set tag [expr {$diode ? "dname" : "mname"}]
    set vds [join [lmap member $members {
        lassign $member mname mmodel
        string cat "[instance $mname $mmodel]\[vds\]"
    }] " + "]
    lassign [lindex $members end] bname bmodel
    append out "let m = vecmin($vds - [instance $bname $bmodel]\[vdss\])\nif m < $var\n  let $var = m\n  set $tag = $name\nend\n"
}

append out {let mmv = 1000*mmin
let dmv = 1000*dmin
echo "vds_margin_min_mv = $&mmv"
echo "worst device: $mname"
echo "vds_margin_diode_min_mv = $&dmv"
echo "worst diode-connected device: $dname"
let v2 = v(xdut.n2p)-v(xdut.n2n)
let v1 = v(xdut.n1p)-v(xdut.n1n)
let vo = v(outp)-v(outn)
let n2pk = vecmax(abs(v2))
let n1pk = vecmax(abs(v1))
let outpk = vecmax(abs(vo))
let n2cm = mean((v(xdut.n2p)+v(xdut.n2n))/2)
let n1cm = mean((v(xdut.n1p)+v(xdut.n1n))/2)
let n2min = vecmin(v(xdut.n2p))
let n2max = vecmax(v(xdut.n2p))
let n1min = vecmin(v(xdut.n1p))
let n1max = vecmax(v(xdut.n1p))
let outcm = mean((v(outp)+v(outn))/2)
let vocm = mean(v(vocm))
let vcmi = mean(v(vcmi))
let vcm1 = mean(v(vcm1))
let vcm2 = mean(v(vcm2))
let idd = -1e6*mean(i(vdds))
let inpcm = mean((v(inp)+v(inn))/2)
echo "n2_pk_diff_v = $&n2pk"
echo "n1_pk_diff_v = $&n1pk"
echo "out_pk_diff_v = $&outpk"
echo "n1_cm_v = $&n1cm"
echo "n2_cm_v = $&n2cm"
echo "n1p_min_v = $&n1min"
echo "n1p_max_v = $&n1max"
echo "n2p_min_v = $&n2min"
echo "n2p_max_v = $&n2max"
echo "out_cm_v = $&outcm"
echo "vocm_v = $&vocm"
echo "vcmi_v = $&vcmi"
echo "vcm1_v = $&vcm1"
echo "vcm2_v = $&vcm2"
echo "in_cm_v = $&inpcm"
echo "idd_selamp_ua = $&idd"
.endc
.end
}

fconfigure stdout -translation lf -encoding utf-8
puts -nonewline $out
