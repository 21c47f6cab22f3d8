drc off
load dcloop

# HELPERS
# Coordinates are in um and reach Magic with the um suffix, because the kit's
# generators misdraw under "units microns".
proc um {v} {return "[expr {round($v * 200) / 200.0}]um"}

# Nothing is drawn while dry is set.
set dry 0
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 w} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}

# Via n (1 to 3) centred at x y, h long along dir (v or h). Both metals run
# 0.05 past the cuts along dir, and the upper one also encloses them across
# (0.025 on m3, 0.005 on m4).
proc via {n x y {h 0} {dir v}} {
    lassign [dict get {1 {m1 m2 via1 0.26 0} 2 {m2 m3 via2 0.28 0.025} 3 {m3 m4 via3 0.32 0.005}} $n] \
        lower upper cut width side
    set h [expr {max($h, $width)}]
    lassign [expr {$dir eq "v" ? [list $width $h] : [list $h $width]}] dx dy
    set dx [expr {$dx / 2.0}]
    set dy [expr {$dy / 2.0}]
    set ex [expr {$dir eq "v" ? 0 : 0.05}]
    set ey [expr {$dir eq "v" ? 0.05 : 0}]
    rect $lower [expr {$x - $dx - $ex}] [expr {$y - $dy - $ey}] [expr {$x + $dx + $ex}] [expr {$y + $dy + $ey}]
    set ex [expr {$ex + ($dir eq "v" ? $side : 0)}]
    set ey [expr {$ey + ($dir eq "v" ? 0 : $side)}]
    rect $upper [expr {$x - $dx - $ex}] [expr {$y - $dy - $ey}] [expr {$x + $dx + $ex}] [expr {$y + $dy + $ey}]
    rect $cut [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# A kit device with its cell origin at x y
proc place {name device x y args} {
    if {$::dry} return
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# MOS DEVICES
# Every MOS has gate contacts at both ends, so its origin is its centre.
# Strip j (0 to nf) is a source or drain; the m1 gate pads lie 0.16 (nfet)
# or 0.205 (pfet) past the diffusion and may be joined over the strips.
proc mos {name type x y w l nf} {
    place $name sky130_fd_pr__$type $x $y w $w l $l nf $nf guard 0 full_metal 1
    set pad [expr {[string match p* $type] ? 0.205 : 0.16}]
    set ::dev($name) [list $x $y $w $l $nf $pad]
    # A short gate's pads are under m1's minimum area, so they grow outwards.
    if {$l < 0.3} {
        foreach s {1 -1} {
            set y0 [expr {$y + $s * ($w / 2.0 + $pad)}]
            rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] [expr {$y0 + $s * 0.33}]
        }
    }
}

# Next MOS of a row, its diffusion gap past the row's right edge ::x
proc next {name type y w l nf {gap 0.6}} {
    set half [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
    mos $name $type [expr {$::x + $gap + $half}] $y $w $l $nf
    set ::x [expr {$::x + $gap + 2 * $half}]
}

proc strip {name j} {
    lassign $::dev($name) x y w l nf
    expr {$x + ($j - $nf / 2.0) * ($l + 0.29)}
}

# m1 bar over the gate pads facing y_to, or run on 0.78 to the right to take
# a via beside the device. Returns the bar's centre line.
proc gatebar {name y_to {beside 0}} {
    lassign $::dev($name) x y w l nf pad
    set s [expr {$y_to > $y ? 1 : -1}]
    set y0 [expr {$y + $s * ($w / 2.0 + $pad)}]
    set right [expr {[strip $name $nf] + ($beside ? 0.78 : 0.115)}]
    rect m1 [expr {[strip $name 0] - 0.115}] $y0 $right [expr {$y0 + $s * 0.23}]
    return [expr {$y0 + $s * 0.115}]
}

# m1 from strip j to the gate bar facing y_to
proc bridge {name j y_to} {
    lassign $::dev($name) x y w l nf pad
    set s [expr {$y_to > $y ? 1 : -1}]
    vwire m1 [strip $name $j] [expr {$y + $s * ($w / 2.0 - 0.1)}] [expr {$y + $s * ($w / 2.0 + $pad + 0.1)}] 0.23
}

# m1 along the row's centre line from strip ja of a to strip jb of b
proc link {a ja b jb} {
    hwire m1 [lindex $::dev($a) 1] [strip $a $ja] [strip $b $jb] 0.23
}

# One gate bar over neighbours of equal width, taken to its track at x
proc gates {names track x} {
    set first [lindex $names 0]
    set last [lindex $names end]
    lassign $::dev($first) x0 y w l nf pad
    set s [expr {$::ty($track) > $y ? 1 : -1}]
    set y0 [expr {$y + $s * ($w / 2.0 + $pad)}]
    rect m1 [expr {[strip $first 0] - 0.115}] $y0 [expr {[strip $last [lindex $::dev($last) 4]] + 0.115}] [expr {$y0 + $s * 0.23}]
    set yb [expr {$y0 + $s * 0.115}]
    via 1 $x $yb 0 h
    vwire m2 $x $yb [drop $x $track] 0.26
}

# Strip j down to a ring's m1 at y_ring, by m2 over the gate pads
proc down {name j y_ring} {
    lassign $::dev($name) x y w
    set xs [strip $name $j]
    via 1 $xs $y [expr {max(0.26, $w - 0.2)}]
    vwire m2 $xs $y $y_ring 0.26
    via 1 $xs $y_ring 0 h
}

# TRACKS
# A channel is a stack of horizontal m3 tracks, one for each net. Fingers and
# risers log their x, and each track is drawn over its span at the end. Nets
# listed together share a lane, over spans that must not meet.
proc channel {name y0 nets} {
    set y $y0
    foreach {group w} $nets {
        foreach net $group {
            set ::ty($net@$name) [expr {$y + $w / 2.0}]
            set ::tw($net@$name) $w
            set ::span($net@$name) {}
        }
        set y [expr {$y + $w + 0.4}]
    }
    return [expr {$y - 0.4}]
}

proc drop {x track} {
    via 2 $x $::ty($track) [expr {$::tw($track) - 0.1}]
    lappend ::span($track) $x
    return $::ty($track)
}

# m2 finger from strip j to its track
proc finger {name j track {fw 0.26}} {
    lassign $::dev($name) x y w
    set xs [strip $name $j]
    via 1 $xs $y [expr {max(0.26, $w - 0.2)}]
    vwire m2 $xs $y [drop $xs $track] $fw
}

# Gate to its track, by a via on the bar between strips f and f + 1, or
# beside the device where the strips stand too close
proc gate {name track {f 0}} {
    lassign $::dev($name) x y w l nf
    if {$f eq "beside"} {
        set yb [gatebar $name $::ty($track) 1]
        set xv [expr {[strip $name $nf] + 0.6}]
    } else {
        set yb [gatebar $name $::ty($track)]
        set xv [expr {([strip $name $f] + [strip $name [expr {$f + 1}]]) / 2.0}]
    }
    via 1 $xv $yb 0 h
    vwire m2 $xv $yb [drop $xv $track] 0.26
}

# Dummy: one m1 plate over strips and gate pads, taken to its track
proc dummy {name track} {
    lassign $::dev($name) x y w l nf pad
    set e [expr {$w / 2.0 + $pad + 0.23}]
    rect m1 [expr {[strip $name 0] - 0.115}] [expr {$y - $e}] [expr {[strip $name $nf] + 0.115}] [expr {$y + $e}]
    finger $name 0 $track
}

# m4 riser joining the tracks it crosses, run on to y_end if given
proc riser {x tracks {w 0.4} {y_end ""}} {
    set ys $y_end
    foreach track $tracks {
        via 3 $x $::ty($track) [expr {$::tw($track) - 0.1}]
        lappend ::span($track) $x
        lappend ys $::ty($track)
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    vwire m4 $x $low $high $w
    lappend ::risers [list $x $low $high]
}

# Riser at the free x nearest x0, by default midway between the last start
# and the first end of the tracks' spans, which keeps every track's run-on
# short. It stands at least 0.8 from every other riser.
proc rise {tracks {x0 ""} {y_end ""}} {
    set starts {}
    set ends {}
    foreach track $tracks {
        if {$::span($track) ne ""} {
            lappend starts [tcl::mathfunc::min {*}$::span($track)]
            lappend ends [tcl::mathfunc::max {*}$::span($track)]
        }
    }
    if {$x0 eq ""} {
        set x0 [expr {round(([tcl::mathfunc::max {*}$starts] + [tcl::mathfunc::min {*}$ends]) * 10) / 20.0}]
    }
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$x0 + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.05}]
        set free 1
        foreach r $::risers {
            if {abs($x - [lindex $r 0]) < 0.8} {set free 0; break}
        }
        if {$free} break
    }
    riser $x $tracks 0.4 $y_end
    return $x
}

# Track to a ring's m1 at x y_ring
proc tie {track x y_ring} {
    set y [drop $x $track]
    vwire m2 $x $y $y_ring 0.28
    via 1 $x $y_ring 0 [expr {$y == $y_ring ? "v" : "h"}]
}

# Guard ring on the centre line x1 y1 x2 y2, with m1 over its contacts
proc ring {x1 y1 x2 y2 kind} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach {xa ya xb yb} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$xa == $xb} {
            rect mcon [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xa + 0.085}] [expr {$yb - 0.3}]
        } else {
            rect mcon [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$ya + 0.085}]
        }
        rect m1 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xb + 0.15}] [expr {$yb + 0.15}]
    }
}

# CHANNELS AND ROWS
# Bottom to top: channel B, NMOS row N1, channels L1 and L2, NMOS row N2,
# channel U, the PMOS well with channel D and row P, channels T and F, then
# the capacitors and filter resistors. A channel serves the row below or the
# row above, never both, so fingers from two rows never meet.
set left 3.0
set c_b [channel B 1.0 {limit 1.5 sink_dummy 0.5 sink 2.0}]
set ring_bottom [expr {$c_b + 0.8}]
set y_n1 [expr {$ring_bottom + 6.5}]
set c_l1 [channel L1 [expr {$y_n1 + 6.1}] {degen 1.0 vbn_quiet 0.5 ctl 0.5 vss 1.5}]
set tap_l [expr {$c_l1 + 0.6}]
set c_l2 [channel L2 [expr {$c_l1 + 1.2}] {vss 1.0 tail 0.5}]
set y_n2 [expr {$c_l2 + 6.1}]
# vbn runs at the far side of channel U from fp and fn.
set c_u [channel U [expr {$y_n2 + 6.1}] {fp 0.5 fn 0.5 nod 0.5 da 0.5 db 0.5 nd 0.5 out 0.5 ctl 0.5 hold 0.5 holdb 0.5 vbn 0.5}]
set ring_top [expr {$c_u + 0.8}]
set nring_bottom [expr {$ring_top + 2.0}]
set c_d [channel D [expr {$nring_bottom + 0.8}] {da 0.5 db 0.5 nd 0.5 out 0.5 ctl 0.5 hold 0.5 holdb 0.5 sink 0.5 sink_dummy 0.5}]
set y_p [expr {$c_d + 5.2}]
set nring_top [expr {$y_p + 5.5}]
set c_t [channel T [expr {$nring_top + 0.8}] {vdd 1.5 vbp_quiet 0.5 pa 0.5 pb 0.5}]
# The filter's outputs fp and fn carry the limiter's signal, so a vdd shield
# keeps them off the bias tracks in channel F.
set c_f [channel F [expr {$c_t + 0.8}] {fp 0.5 fn 0.5 vdd 0.5 vbn 0.5 vbn_quiet 0.5 vbp_quiet 0.5 vbp 0.5}]
set y_caps [expr {$c_f + 2.0}]

# ROW N1: CURRENT LIMIT, DEGENERATION, SINK
# The sink path carries up to 0.8 mA. Its metal is sized for at most
# 0.65 mA/um on m1 and m2 and 1.5 mA/um on m3, so each drain finger of the
# sink has m3 over m2 down to a 2 um track.
set x $left
next mlim nfet_01v8 $y_n1 2 0.5 80 0
for {set j 0} {$j <= 80} {incr j} {
    finger mlim $j [expr {$j % 2 ? "limit@B" : "vss@L1"}] 0.45
}
gate mlim vbn_quiet@L1 beside

set x_rd [expr {$x + 1.8 + 2.9}]
place rd sky130_fd_pr__res_high_po_5p73 $x_rd $y_n1 l 3 guard 0
foreach {s track} {-1 limit@B 1 degen@L1} {
    set yp [expr {$y_n1 + $s * 2.5}]
    via 1 $x_rd $yp 4.8 h
    vwire m2 $x_rd $yp [drop $x_rd $track] 4.8
}
set x [expr {$x_rd + 2.9}]

next ms nfet_01v8 $y_n1 10 0.5 4 1.0
foreach j {0 2 4} {finger ms $j degen@L1 0.45}
foreach j {1 3} {
    finger ms $j sink@B 0.6
    via 2 [strip ms $j] $y_n1 9.6
    vwire m3 [strip ms $j] $::ty(sink@B) [expr {$y_n1 + 4.85}] 0.6
}
gate ms ctl@L1 beside

next msr nfet_01v8 $y_n1 10 0.5 4 1.8
foreach j {0 2 4} {finger msr $j vss@L1; bridge msr $j $c_l1}
gatebar msr $c_l1
foreach j {1 3} {finger msr $j sink_dummy@B}

# ROW N2: NMOS MIRROR, OUTPUT CASCODE, TAIL, INPUT PAIR, HOLD SWITCH
# Mirror and pair are common-centroid rows D A B B A D, a dummy at each end.
set x $left
foreach {name drain} {mnd0 - mnd1 nd mno1 nod mno2 nod mnd2 nd mnd3 -} {
    next $name nfet_01v8 $y_n2 4 16 1
    if {$drain eq "-"} {
        dummy $name vss@L2
    } else {
        finger $name 0 vss@L2
        finger $name 1 $drain@U
        gate $name nd@U
    }
}

next mnoc nfet_01v8 $y_n2 4 1 1
finger mnoc 0 nod@U
finger mnoc 1 out@U
gate mnoc vbn@U

next mt nfet_01v8 $y_n2 0.5 0.9 1
finger mt 0 vss@L2
finger mt 1 tail@L2
gate mt vbn@U

foreach {name drain input} {ma0 - - ma1 da fp mb1 db fn mb2 db fn ma2 da fp ma3 - -} {
    next $name nfet_01v8 $y_n2 10 2 2
    if {$drain eq "-"} {
        dummy $name vss@L2
    } else {
        finger $name 0 tail@L2
        finger $name 2 tail@L2
        finger $name 1 $drain@U
        gate $name $input@U
    }
}

next mhn nfet_01v8 $y_n2 0.42 0.15 1
finger mhn 0 vss@L2
finger mhn 1 holdb@U
gate mhn hold@U beside

next msn nfet_01v8 $y_n2 0.42 0.15 1 1.2
finger msn 0 out@U
finger msn 1 ctl@U
gate msn holdb@U beside
set right [expr {$x + 2.0}]

# ROW P: PMOS LOADS, THEIR COPIES, HOLD SWITCH, PEDESTAL
set x $left
foreach {name drain} {mpa0 - mpa1 da mpb1 db mpb2 db mpa2 da mpa3 -} {
    next $name pfet_01v8_lvt $y_p 8 2 4
    if {$drain eq "-"} {
        dummy $name vdd@T
    } else {
        foreach j {0 2 4} {finger $name $j vdd@T}
        foreach j {1 3} {finger $name $j $drain@D}
        gate $name $drain@D 1
    }
}

# The series copies stand A2 B2 B1 A1, so each stack is centred on the row.
foreach {name gate source drain} {moa0 - - - moa2 da vdd pa mob2 db vdd pb mob1 db pb nd moa1 da pa out moa3 - - -} {
    next $name pfet_01v8_lvt $y_p 1.19 11.3 1
    if {$gate eq "-"} {
        dummy $name vdd@T
    } else {
        foreach j {0 1} net [list $source $drain] {
            finger $name $j [expr {$net in {nd out} ? "$net@D" : "$net@T"}]
        }
        gate $name $gate@D
    }
}

next mhp pfet_01v8 $y_p 0.84 0.15 1
finger mhp 0 vdd@T
finger mhp 1 holdb@D
gate mhp hold@D beside

next msp pfet_01v8 $y_p 0.42 0.15 1 1.2
finger msp 0 out@D
finger msp 1 ctl@D
gate msp hold@D beside

next mped pfet_01v8 $y_p 8 0.5 4 1.2
foreach j {0 2 4} {finger mped $j vdd@T}
foreach j {1 3} {finger mped $j sink@D}
gate mped vbp_quiet@T beside

next mpedr pfet_01v8 $y_p 8 0.5 4 1.8
foreach j {0 2 4} {finger mpedr $j vdd@T; bridge mpedr $j $c_t}
gatebar mpedr $c_t
foreach j {1 3} {finger mpedr $j sink_dummy@D}
set right [expr {max($right, $x + 2.0)}]

# INTEGRATING CAPACITOR C_I
# 16 units of 28 x 28 um, 123.04 x 118.4 um about the array's origin. One m3
# plane joins the bottom plates (vss). The generator's columns of top plates
# end flush with the array's bottom edge, where an m4 bar joins them (ctl).
set x_ci [expr {$left + 61.52}]
set y_ci [expr {$y_caps + 59.2}]
place ci sky130_fd_pr__cap_mim_m3_1 $x_ci $y_ci w 28 l 28 nx 4 ny 4 bconnect 0 tconnect 1
rect m3 [expr {$left - 1.4}] [expr {$y_ci - 58.6}] [expr {$x_ci + 61.52}] [expr {$y_ci + 58.6}]
rect m4 [expr {$x_ci - 61.125}] [expr {$y_caps - 1.2}] [expr {$x_ci + 59.665}] $y_caps
via 3 [expr {$left - 0.8}] [expr {$y_ci - 50}] 4

# FILTER CAPACITORS
# CF, CLF and CPF stand in a column right of C_I, bottom to top. Each top
# plate leaves on the left and each bottom plate on the right, by m4 stubs to
# channel F that nest, the lowest capacitor's nearest. CF stands lowest, so
# the bias risers pass its short stubs only: fp and fn coupling onto the
# pedestal's filtered gate drove the sink past the integrator. About a unit's origin
# its m3 spans half its size plus 0.93 each way, and its bottom-plate m4
# strip starts half its size plus 0.43 to the right.
set x_col [expr {$x_ci + 61.52 + 6.5}]
set y $y_caps
set k 1
foreach {name size top bottom} {cf 10 fp@F fn@F clf 22.4 vbn_quiet@F - cpf 22.4 vdd@T vbp_quiet@F} {
    set half [expr {$size / 2.0}]
    set xc [expr {$x_col + $half + 0.93}]
    set yc [expr {$y + $half + 0.2}]
    place $name sky130_fd_pr__cap_mim_m3_1 $xc $yc w $size l $size bconnect 0
    set step [expr {$k == 1 ? 0.8 : 0.8 * $k + 2.0}]   ;# CF's stubs stand 2 um clear of the others
    set xs [expr {$x_col - $step}]
    rect m4 $xs [expr {$yc - 1.0}] [expr {$xc - $half}] [expr {$yc + 1.0}]
    riser $xs [list $top] 0.4 [expr {$yc + 1.0}]
    if {$bottom ne "-"} {
        set xs [expr {$x_col + 24.26 + $step}]
        rect m4 [expr {$xc + $half + 0.43}] [expr {$yc - 1.0}] $xs [expr {$yc + 1.0}]
        riser $xs [list $bottom] 0.4 [expr {$yc + 1.0}]
    }
    if {$name eq "clf"} {
        # CLF's bottom plate joins the vss plane.
        rect m3 [expr {$x_ci + 61.52}] [expr {$yc - $half + 0.3}] [expr {$x_col + 0.5}] [expr {$yc + $half - 0.1}]
    }
    set y [expr {$yc + $half + 1.7}]
    incr k
}

# FILTER RESISTORS
# Two banks of four 0.35 um strips, D RFA RFB D and D RLF RPF D, with the
# dummies' ends on their guard ring. Each strip's contact pad is centred
# about 1.0 um past its body.
set x_bank [expr {$x_col + 24.26 + 8.5}]
foreach {bank l nets} {rf 100 {fp@F lp fn@F ln} rl 109 {vbn@F vbn_quiet@F vbp@F vbp_quiet@F}} {
    set xb [expr {$x_bank + 2.25}]
    set yb [expr {$y_caps + $l / 2.0 + 2.73}]
    place $bank sky130_fd_pr__res_high_po_0p35 $xb $yb l $l nx 4 guard 1
    set e [expr {$l / 2.0 + 1.0}]
    foreach s {-1 1} {
        rect li [expr {$xb - 2.0}] [expr {$yb + $s * $e - 0.5}] [expr {$xb - 1.2}] [expr {$yb + $s * $e + 0.5}]
        rect li [expr {$xb + 1.2}] [expr {$yb + $s * $e - 0.5}] [expr {$xb + 2.0}] [expr {$yb + $s * $e + 0.5}]
    }
    foreach xp [list [expr {$xb - 0.415}] [expr {$xb + 0.415}]] {low high} $nets {
        via 1 $xp [expr {$yb - $e}] 1.0
        vwire m2 $xp [expr {$yb - $e}] [drop $xp $low] 0.26
        set yp [expr {$yb + $e}]
        via 1 $xp $yp 1.0
        if {[string match *@* $high]} {
            via 2 $xp $yp 1.0
            via 3 $xp $yp 1.0
            riser $xp [list $high] 0.3 $yp
        } else {
            set ::port($high) [list m2 $xp $yp]
        }
    }
    set x_bank [expr {$x_bank + 12.0}]   ;# keeps the filter's fp and fn risers off the bias risers
}

# RISERS
# m4 joins a net's tracks in different channels, each riser at its own x.
foreach {net x} {da 40 db 41 nd 42 out 43 hold 44 holdb 45} {riser $x [list $net@U $net@D]}
# fp and fn stand 3 um clear of the bias risers.
foreach {net x lower} {fp 110 U fn 111 U vbn 114 U vbn_quiet 115 L1 vbp_quiet 116 T} {
    riser $x [list $net@F $net@$lower]
}
riser 120 {ctl@L1 ctl@U ctl@D} 0.4 $y_caps
riser [expr {$left - 0.8}] {vss@L1} 0.4 [expr {$y_ci - 48}]
riser [expr {[strip ms 4] + 2.0}] {sink@B sink@D} 1.0
riser [expr {[strip msr 4] + 1.0}] {sink_dummy@B sink_dummy@D}

# BOOSTER
# The acquisition booster stands right of the DC loop. Its lower band holds
# row BN1 (down output stack, enable, quiet), rows BN2 and BN3 (comparator
# inverters, timer clears, the two lock stacks) and, in the n well, rows BP1
# (switches across fp and fn, up output, precharge, enable, lock pull-ups)
# and BP2 (timers, quiet, comparator loads). Row BN4 with the comparators
# stands above the band's right part, clear of channel F and under the sense
# filters. The booster is drawn twice: a first pass logs where each net meets
# each channel and draws nothing, its channels' lanes are then packed from
# those spans, and the second pass draws.
set x_clear [expr {[tcl::mathfunc::max {*}[lmap r $::risers {lindex $r 0}]] + 3.0}]
set booster {BA BB BC BD0 BD1 BE0 BE1 BF BS}
set booster_nets {
    BA {ctl end vbn enub enu aub hold endb adb qt du dd}
    BB {vss lock qt vbn lkb lk dub du ddb dd}
    BC {vss lockd qt vbn lkdb lkd au dub lk enub aub ad ddb endb adb}
    BD0 {hold vbp nd vdd ctl}
    BD1 {fp fn enub endb enu aub end adb lock lkb lk lockd lkdb lkd}
    BE0 {vbp vdd}
    BE1 {dub du au aub ddb dd ad adb qt qu cu qd cd}
    BF {vss vbn tu cu qu du td cd qd dd}
    BS {bpu bnu bnd bpd}
}
set booster_fixed {BB {vss} BC {vss} BD0 {hold vbp ctl vdd nd} BE0 {vbp vdd} BF {vss vbn} BS {bpu bnu bnd bpd}}

# Lanes of a channel: its fixed nets first, then the rest packed by span
proc pack {channel fixed} {
    set lanes {}
    foreach net $fixed {lappend lanes $net [expr {$net in {vss vdd} ? 1.0 : 0.5}]}
    set runs {}
    foreach net [dict get $::booster_nets $channel] {
        if {$net in $fixed || $::span($net@$channel) eq ""} continue
        lappend runs [list $net [tcl::mathfunc::min {*}$::span($net@$channel)] [tcl::mathfunc::max {*}$::span($net@$channel)]]
    }
    set packed {}
    foreach run [lsort -real -index 1 $runs] {
        lassign $run net start end
        set i 0
        while {$i < [llength $packed] && $start < [lindex $packed $i 1] + 1.5} {incr i}
        if {$i < [llength $packed]} {
            lset packed $i [list [concat [lindex $packed $i 0] $net] $end]
        } else {
            lappend packed [list $net $end]
        }
    }
    foreach lane $packed {lappend lanes [lindex $lane 0] 0.5}
    return $lanes
}

# Channels and rows, bottom to top, from each channel's lanes
proc booster_channels {lanes} {
    global b_bottom y_bn1 c_ba y_bn2 c_bb y_bn3 c_bc nb_bottom c_bd0 y_bp1 c_bd1 c_be0 y_bp2 c_be1 nb_top b_top
    global c_bf y_bn4 c_bs bs_top y_bcaps
    set b_bottom 1.5
    set y_bn1 [expr {$b_bottom + 2.1}]
    set c_ba [channel BA [expr {$y_bn1 + 1.5}] [dict get $lanes BA]]
    set y_bn2 [expr {$c_ba + 1.5}]
    set c_bb [channel BB [expr {$y_bn2 + 1.5}] [dict get $lanes BB]]
    set y_bn3 [expr {$c_bb + 1.5}]
    set c_bc [channel BC [expr {$y_bn3 + 1.5}] [dict get $lanes BC]]
    set nb_bottom [expr {$c_bc + 0.8}]
    set c_bd0 [channel BD0 [expr {$nb_bottom + 0.8}] [dict get $lanes BD0]]
    set y_bp1 [expr {$c_bd0 + 1.9}]
    set c_bd1 [channel BD1 [expr {$y_bp1 + 1.9}] [dict get $lanes BD1]]
    set c_be0 [channel BE0 [expr {$c_bd1 + 0.4}] [dict get $lanes BE0]]
    set y_bp2 [expr {$c_be0 + 1.9}]
    set c_be1 [channel BE1 [expr {$y_bp2 + 1.9}] [dict get $lanes BE1]]
    set nb_top [expr {$c_be1 + 0.8}]
    set b_top [expr {$nb_top + 2.0}]
    set c_bf [channel BF [expr {$b_top + 0.8}] [dict get $lanes BF]]
    set y_bn4 [expr {$c_bf + 2.1}]
    set c_bs [channel BS [expr {$y_bn4 + 2.1}] [dict get $lanes BS]]
    set bs_top [expr {$c_bs + 0.8}]
    set y_bcaps [expr {$bs_top + 2.0}]
}

proc draw_booster {} {
    uplevel #0 {
        # Nets from the DC loop join in a column between the two blocks. Each
        # DC-loop track runs on to its net's m2 riser, and the booster's tracks
        # reach the riser on m1 under the booster's ring, so neither side's m3
        # enters the other's. ctl stands between the supplies, away from hold
        # and the biases.
        set joins {hold {hold@U hold@BA hold@BD0} vbn {vbn@U vbn@BA} vbp {vbp@F vbp@BD0} vss {vss@L1 vss@BB}
                   ctl {ctl@U ctl@BA ctl@BD0} vdd {vdd@T vdd@BD0} nd {nd@D nd@BD0} fp {fp@U fp@BD1} fn {fn@U fn@BD1}}
        set bx [expr {$right + 1.0 + 0.8 * [dict size $joins] + 1.0}]
        set k 0
        dict for {net tracks} $joins {
            set xr [expr {$right + 1.0 + 0.8 * $k}]
            set track [lindex $tracks 0]
            set ys [list $::ty($track)]
            via 2 $xr $::ty($track) [expr {$::tw($track) - 0.1}]
            lappend ::span($track) $xr
            foreach track [lrange $tracks 1 end] {
                set y $::ty($track)
                set x_lane [expr {$bx + 0.8}]
                via 2 $x_lane $y
                lappend ::span($track) $x_lane
                hwire m2 $y [expr {$bx - 0.6}] $x_lane 0.26
                via 1 [expr {$bx - 0.6}] $y 0 h
                hwire m1 $y $xr [expr {$bx - 0.6}] 0.23
                via 1 $xr $y 0 h
                lappend ys $y
            }
            vwire m2 $xr [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.26
            incr k
        }

        set b_left [expr {$bx + 2.7}]

        # ROW BN1: DOWN OUTPUT STACK, ENABLE, QUIET
        # The stack is a chain of neighbours joined on m1, its switches at the
        # left end nearest ctl. Sources on vss drop to the ring below the row.
        set x $b_left
        next mds2 nfet_01v8 $y_bn1 0.42 0.5 1
        next mds1 nfet_01v8 $y_bn1 0.42 0.5 1
        foreach name {mdi3 mdi2 mdi1} {next $name nfet_01v8 $y_bn1 0.42 15 1}
        finger mds2 0 ctl@BA
        foreach {a b} {mds2 mds1 mds1 mdi3 mdi3 mdi2 mdi2 mdi1} {link $a 1 $b 0}
        gates {mds2 mds1} end@BA [lindex $::dev(mds1) 0]
        gates {mdi3 mdi2 mdi1} vbn@BA [lindex $::dev(mdi2) 0]
        down mdi1 1 $b_bottom

        foreach {inv na nb out in nr} {muen muna munb enub enu aub mden mdna mdnb endb end adb} {
            next $inv nfet_01v8 $y_bn1 0.42 0.15 1 1.2
            down $inv 0 $b_bottom
            finger $inv 1 $out@BA
            gate $inv $in@BA beside
            next $na nfet_01v8 $y_bn1 0.42 0.15 1 1.2
            next $nb nfet_01v8 $y_bn1 0.42 0.15 1 1.2
            finger $na 0 $in@BA
            link $na 1 $nb 0
            gate $na $nr@BA beside
            down $nb 0 $b_bottom
            finger $nb 1 $in@BA
            gate $nb hold@BA beside
        }
        next mqna nfet_01v8 $y_bn1 0.42 0.15 1 1.2
        next mqnb nfet_01v8 $y_bn1 0.42 0.15 1 1.2
        down mqna 0 $b_bottom
        finger mqna 1 qt@BA
        link mqna 1 mqnb 0
        gate mqna du@BA beside
        down mqnb 1 $b_bottom
        gate mqnb dd@BA beside
        set b_right $x

        # ROWS BN2 AND BN3: COMPARATOR INVERTERS, TIMER CLEARS, LOCK STACKS
        # The comparator inverters and the timer clears stand at the left,
        # under the timers' sources and near the timer capacitors' risers.
        set x $b_left
        foreach {name out in} {muin dub du mdin ddb dd} {
            next $name nfet_01v8 $y_bn2 0.42 0.15 1 1.2
            finger $name 0 vss@BB
            finger $name 1 $out@BB
            gate $name $in@BB beside
        }
        set x_bn2 $x

        # Timer clears: the comparator's inverse discharges the timer, and so
        # does the series pair of the lock and the enable. Then the timer's
        # inverter.
        set x $b_left
        foreach {zero y1 y2 thr timer level in lock en} {muz muy1 muy2 muan au aub dub lk enub mdz mdy1 mdy2 mdan ad adb ddb lkd endb} {
            next $zero nfet_01v8 $y_bn3 0.42 0.15 1 1.2
            next $y1 nfet_01v8 $y_bn3 0.42 0.15 1 1.2
            next $y2 nfet_01v8 $y_bn3 0.42 0.15 1 1.2
            finger $zero 0 vss@BC
            finger $zero 1 $timer@BC
            link $zero 1 $y1 0
            gate $zero $in@BC beside
            link $y1 1 $y2 0
            gate $y1 $lock@BC beside
            finger $y2 1 vss@BC
            gate $y2 $en@BC beside
            next $thr nfet_01v8 $y_bn3 0.42 1 1 1.2
            finger $thr 0 vss@BC
            finger $thr 1 $level@BC
            gate $thr $timer@BC
        }
        set x_bn3 $x

        # Lock stacks: the pull-down switch, three long devices in series, then
        # the lock's two inverters
        foreach {row y x pull stack lock inv1 inv2 mid out} [list BB $y_bn2 $x_bn2 mls {mlq1 mlq2 mlq3} lock mlan mlbn lkb lk \
                                                              BC $y_bn3 $x_bn3 mlt {mlr1 mlr2 mlr3} lockd mlcn mldn lkdb lkd] {
            next $pull nfet_01v8 $y 0.42 0.15 1 1.2
            foreach name $stack gap {1.2 0.6 0.6} {next $name nfet_01v8 $y 0.42 15 1 $gap}
            finger $pull 0 $lock@$row
            gate $pull qt@$row beside
            foreach a [concat $pull [lrange $stack 0 1]] b $stack {link $a 1 $b 0}
            gates $stack vbn@$row [lindex $::dev([lindex $stack 1]) 0]
            finger [lindex $stack 2] 1 vss@$row
            next $inv1 nfet_01v8 $y 0.42 1 1
            finger $inv1 0 vss@$row
            finger $inv1 1 $mid@$row
            gate $inv1 $lock@$row
            next $inv2 nfet_01v8 $y 0.42 0.15 1
            finger $inv2 0 vss@$row
            finger $inv2 1 $out@$row
            gate $inv2 $mid@$row beside
            set b_right [expr {max($b_right, $x)}]
        }

        # ROW BP1: SWITCHES, UP OUTPUT, PRECHARGE, ENABLE, LOCK PULL-UPS
        # Gates of short devices whose strips reach the same channel take a via
        # beside the device, and the next device stands 1.2 um off.
        set x $b_left
        foreach {name en gap} {mdx endb 0.6 mux enub 1.2} {
            next $name pfet_01v8 $y_bp1 1 0.15 1 $gap
            finger $name 0 fp@BD1
            finger $name 1 fn@BD1
            gate $name $en@BD1 beside
        }

        # The up output and the precharge into nd each end on two switches in
        # series, the switch on the sensitive node first.
        next mus2 pfet_01v8 $y_bp1 0.42 0.5 1 1.2
        next mus1 pfet_01v8 $y_bp1 0.42 0.5 1
        next mui pfet_01v8 $y_bp1 1.6 1 1
        finger mus2 0 ctl@BD0
        link mus2 1 mus1 0
        link mus1 1 mui 0
        gates {mus2 mus1} enub@BD1 [lindex $::dev(mus1) 0]
        finger mui 1 vdd@BD0
        gate mui vbp@BD0
        next mups2 pfet_01v8 $y_bp1 0.42 0.5 1
        next mups1 pfet_01v8 $y_bp1 0.42 0.5 1
        next mup2 pfet_01v8 $y_bp1 0.42 15 1
        next mup1 pfet_01v8 $y_bp1 0.42 15 1
        finger mups2 0 nd@BD0
        foreach {a b} {mups2 mups1 mups1 mup2 mup2 mup1} {link $a 1 $b 0}
        gates {mups2 mups1} enub@BD1 [lindex $::dev(mups1) 0]
        gates {mup2 mup1} vbp@BD0 [lindex $::dev(mup2) 0]
        finger mup1 1 vdd@BD0

        # Enable: the inverter, then the NOR's series pair
        foreach {inv nb na out in nr} {muep mupb mupa enub enu aub mdep mdpb mdpa endb end adb} {
            next $inv pfet_01v8 $y_bp1 0.42 0.15 1 1.2
            finger $inv 0 vdd@BD0
            finger $inv 1 $out@BD1
            gate $inv $in@BD1 beside
            next $nb pfet_01v8 $y_bp1 0.84 0.15 1 1.2
            next $na pfet_01v8 $y_bp1 0.84 0.15 1
            finger $nb 0 $in@BD1
            link $nb 1 $na 0
            gate $nb hold@BD0
            finger $na 1 vdd@BD0
            gate $na $nr@BD1
        }

        # Lock pull-ups: two on lock sharing their drain, one on lockd, each
        # fed from vdd through its side's timer switch. Every stack is a chain
        # of neighbours joined on m1.
        next mlua pfet_01v8 $y_bp1 0.42 0.15 1
        foreach name {mlu mld mlda} {next $name pfet_01v8 $y_bp1 0.42 0.15 1 1.2}
        finger mlua 0 vdd@BD0
        foreach {a b} {mlua mlu mlu mld mld mlda} {link $a 1 $b 0}
        finger mld 0 lock@BD1
        finger mlda 1 vdd@BD0
        foreach {name net} {mlua aub mlu enub mld endb mlda adb} {gate $name $net@BD1 beside}
        foreach name {mlea mle} {next $name pfet_01v8 $y_bp1 0.42 0.15 1 1.2}
        finger mlea 0 vdd@BD0
        link mlea 1 mle 0
        finger mle 1 lockd@BD1
        foreach {name net} {mlea adb mle endb} {gate $name $net@BD1 beside}
        foreach {inv1 inv2 lock mid out} {mlap mlbp lock lkb lk mlcp mldp lockd lkdb lkd} {
            next $inv1 pfet_01v8 $y_bp1 0.42 1 1 1.2
            finger $inv1 0 vdd@BD0
            finger $inv1 1 $mid@BD1
            gate $inv1 $lock@BD1
            next $inv2 pfet_01v8 $y_bp1 0.42 0.15 1
            finger $inv2 0 vdd@BD0
            finger $inv2 1 $out@BD1
            gate $inv2 $mid@BD1 beside
        }
        set bp_right $x

        # ROW BP2: TIMERS, QUIET, COMPARATOR LOADS
        set x $b_left
        foreach {inv src thr in out timer level} {muip mur muap du dub au aub mdip mdr mdap dd ddb ad adb} {
            next $inv pfet_01v8 $y_bp2 0.42 0.15 1 1.2
            finger $inv 0 vdd@BE0
            finger $inv 1 $out@BE1
            gate $inv $in@BE1 beside
            next $src pfet_01v8 $y_bp2 0.42 4 1 1.2
            finger $src 0 vdd@BE0
            finger $src 1 $timer@BE1
            gate $src vbp@BE0
            next $thr pfet_01v8 $y_bp2 0.42 1 1
            finger $thr 0 vdd@BE0
            finger $thr 1 $level@BE1
            gate $thr $timer@BE1
        }
        next mqpa pfet_01v8 $y_bp2 0.84 0.15 1
        next mqpb pfet_01v8 $y_bp2 0.84 0.15 1
        finger mqpa 0 vdd@BE0
        link mqpa 1 mqpb 0
        gate mqpa du@BE1
        finger mqpb 1 qt@BE1
        gate mqpb dd@BE1 beside

        # Comparator loads: D Q C C Q D in units of half a device, one gate bar
        # over the four, then the second stage
        foreach {side q c out first} {u qu cu du 1.2 d qd cd dd 0.6} {
            set units [list mp${side}q1 mp${side}c1 mp${side}c2 mp${side}q2]
            if {$side eq "d"} {
                next mpds pfet_01v8_lvt $y_bp2 2 2 1
                finger mpds 0 $out@BE1
                finger mpds 1 vdd@BE0
                gate mpds $c@BE1
            }
            foreach name [concat mp${side}d0 $units mp${side}d5] {
                next $name pfet_01v8_lvt $y_bp2 1 2 1 $first
                set first 0.6
            }
            dummy mp${side}d0 vdd@BE0
            dummy mp${side}d5 vdd@BE0
            foreach name $units strips [list "vdd $q" "$c vdd" "vdd $c" "$q vdd"] {
                foreach j {0 1} net $strips {
                    finger $name $j [expr {$net eq "vdd" ? "vdd@BE0" : "$net@BE1"}]
                }
            }
            gates $units $q@BE1 [expr {([strip mp${side}c1 1] + [strip mp${side}c2 0]) / 2.0}]
            if {$side eq "u"} {
                next mpus pfet_01v8_lvt $y_bp2 2 2 1
                finger mpus 0 vdd@BE0
                finger mpus 1 $out@BE1
                gate mpus $c@BE1
            }
        }
        set bp_right [expr {max($bp_right, $x)}]
        set b_right [expr {max($b_right, $bp_right + 1.5)}]

        # ROW BN4: THE UP AND DOWN COMPARATORS
        # The offset source, the pair as D A B B A D in half-width units with
        # its gates on the sense channel, the tail and the load. The timer
        # risers pass the row's left end.
        set nbx [expr {$x_clear + 2.6}]
        set x [expr {$nbx + 1.2}]
        foreach side {u d} {
            if {$side eq "u"} {
                set order {offset pair tail load}
                lassign {bpu bnu tu cu qu du} a_in b_in tail c q out
            } else {
                set order {load tail pair offset}
                lassign {bnd bpd td cd qd dd} a_in b_in tail c q out
            }
            foreach part $order {
                switch $part {
                    offset {
                        next m${side}o nfet_01v8 $y_bn4 0.42 10 1
                        set sense [expr {$side eq "u" ? 1 : 0}]
                        finger m${side}o $sense $a_in@BS
                        finger m${side}o [expr {1 - $sense}] vss@BF
                        gate m${side}o vbn@BF
                    }
                    pair {
                        foreach name [list m${side}d0 m${side}a1 m${side}b1 m${side}b2 m${side}a2 m${side}d5] \
                                strips [list - "$tail $c" "$q $tail" "$tail $q" "$c $tail" -] \
                                input [list - $a_in $b_in $b_in $a_in -] {
                            next $name nfet_01v8 $y_bn4 2 2 1
                            if {$input eq "-"} {
                                dummy $name vss@BF
                            } else {
                                foreach j {0 1} net $strips {finger $name $j $net@BF}
                                gate $name $input@BS
                            }
                        }
                    }
                    tail - load {
                        set name m${side}[string index $part 0]
                        next $name nfet_01v8 $y_bn4 0.5 0.9 1
                        finger $name 0 vss@BF
                        finger $name 1 [expr {$part eq "tail" ? $tail : $out}]@BF
                        gate $name vbn@BF
                    }
                }
            }
        }
        set b_right [expr {max($b_right, $x + 2.0)}]

        # BOOSTER TIMER AND LOCK CAPACITORS
        # CTU, CTD, CL and CLD stand in a column left of the sense filter,
        # bottom to top. Each top plate leaves on the left by an m4 stub to its
        # riser, the lowest capacitor's nearest, and those risers stand 3 um
        # clear of the DC loop's bias risers. The bottom plates' strips stand in
        # line on one m4 bar down to the comparators' ring.
        set x_ct [expr {$x_clear + 3.2 + 8.93}]
        set x_strip [expr {$x_ct + 8.67}]
        set y $y_bcaps
        set k 3
        foreach {name size net} {ctu 16 au ctd 16 ad cl 11 lock cld 11 lockd} {
            set half [expr {$size / 2.0}]
            set yc [expr {$y + $half + 0.2}]
            set xc [expr {$x_strip - $half - 0.67}]
            place $name sky130_fd_pr__cap_mim_m3_1 $xc $yc w $size l $size bconnect 0
            set xr [expr {$x_clear + 0.8 * $k}]
            rect m4 [expr {$xr - 0.2}] [expr {$yc - 1.0}] [expr {$xc - $half - 0.4}] [expr {$yc + 1.0}]
            set tracks {}
            foreach channel $booster {
                if {[info exists ::span($net@$channel)] && $::span($net@$channel) ne ""} {lappend tracks $net@$channel}
            }
            riser $xr $tracks 0.4 [expr {$yc + 1.0}]
            set y [expr {$yc + $half + 1.7}]
            incr k -1
        }
        vwire m4 $x_strip $bs_top [expr {$y - 1.9}] 0.4
        via 3 $x_strip $bs_top
        via 2 $x_strip $bs_top
        via 1 $x_strip $bs_top 0 h
        rect m3 [expr {$x_strip - 0.3}] [expr {$bs_top - 0.3}] [expr {$x_strip + 0.3}] [expr {$bs_top + 0.3}]

        # BOOSTER SENSE FILTERS
        # The resistors are one bank of six strips, D RUP RUN RDN RDP D, each
        # filter's two strips side by side, with lp and ln brought over the top
        # from the DC loop's own filter. CU stands over the pairs and CD above
        # it, offset so that its risers pass CU on the right. Top plates are on
        # bpu and bpd.
        set x_bk [expr {$x_strip + 0.24 + 2.0 + 3.025}]
        set y_bk [expr {$y_bcaps + 57.4}]
        place rb sky130_fd_pr__res_high_po_0p35 $x_bk $y_bk l 109 nx 6 guard 1
        foreach s {-1 1} {
            rect li [expr {$x_bk - 2.85}] [expr {$y_bk + $s * 55.5 - 0.5}] [expr {$x_bk - 2.0}] [expr {$y_bk + $s * 55.5 + 0.5}]
            rect li [expr {$x_bk + 2.0}] [expr {$y_bk + $s * 55.5 - 0.5}] [expr {$x_bk + 2.85}] [expr {$y_bk + $s * 55.5 + 0.5}]
        }
        set y_lp 199.6
        set y_ln 201.6
        foreach j {1 2 3 4} low {bpu bnu bnd bpd} high {lp ln ln lp} {
            set xp [expr {$x_bk + ($j - 2.5) * 0.83}]
            via 1 $xp [expr {$y_bk - 55.5}] 1.0
            vwire m2 $xp [expr {$y_bk - 55.5}] [drop $xp $low@BS] 0.26
            via 1 $xp [expr {$y_bk + 55.5}] 1.0
            vwire m2 $xp [expr {$y_bk + 55.5}] [set y_$high] 0.26
            via 2 $xp [set y_$high]
        }
        foreach net {lp ln} {
            lassign $::port($net) layer xp yp
            vwire m2 $xp $yp [set y_$net] 0.26
            via 2 $xp [set y_$net]
            hwire m3 [set y_$net] [expr {$xp - 0.2}] [expr {$x_bk + ($net eq "lp" ? 1.245 : 0.415) + 0.2}] 0.4
        }

        set x_cu [expr {$x_bk + 3.025 + 1.6 + 12.13}]
        set y_cu [expr {$y_bcaps + 11.4}]
        place cu sky130_fd_pr__cap_mim_m3_1 $x_cu $y_cu w 22.4 l 22.4 bconnect 0
        place cd sky130_fd_pr__cap_mim_m3_1 [expr {$x_cu + 14.0}] [expr {$y_cu + 24.4}] w 22.4 l 22.4 bconnect 0
        riser [expr {$x_cu - 6.0}] {bpu@BS} 0.4 [expr {$y_cu - 10.8}]
        riser [expr {$x_cu + 11.87}] {bnu@BS} 0.4 [expr {$y_cu - 11.2}]
        riser [expr {$x_cu + 13.2}] {bpd@BS} 0.4 [expr {$y_cu + 24.4 - 10.8}]
        riser [expr {$x_cu + 25.87}] {bnd@BS} 0.4 [expr {$y_cu + 24.4 - 11.2}]

        # BOOSTER RISERS
        # Every other net that reaches more than one channel joins them by one
        # riser between its fingers.
        foreach net {vss vbn vdd vbp enub endb enu aub end adb lkb lk lkdb lkd dub du ddb dd qt qu cu qd cd} {
            set tracks {}
            foreach channel $booster {
                if {[info exists ::span($net@$channel)] && $::span($net@$channel) ne ""} {lappend tracks $net@$channel}
            }
            if {[llength $tracks] > 1} {rise $tracks}
        }

    }
}

set lanes {}
dict for {channel nets} $booster_nets {dict set lanes $channel [concat {*}[lmap net $nets {list $net 0.5}]]}
booster_channels $lanes
set risers_dc $::risers
set dry 1
draw_booster
set lanes {}
foreach channel $booster {
    dict set lanes $channel [pack $channel [expr {[dict exists $booster_fixed $channel] ? [dict get $booster_fixed $channel] : {}}]]
}
set ::risers $risers_dc
set dry 0
booster_channels $lanes
draw_booster

# BOOSTER WELLS AND GUARD RINGS
set nb_right [expr {$bp_right + 1.8}]
ring $bx $b_bottom $b_right $b_top p
ring $nbx $b_top $b_right $bs_top p
ring [expr {$bx + 1.5}] $nb_bottom $nb_right $nb_top n
foreach x [list $bx $b_right] {
    tie vss@BB $x $::ty(vss@BB)
    tie vss@BC $x $::ty(vss@BC)
}
foreach x [list $nbx $b_right] {tie vss@BF $x $::ty(vss@BF)}

foreach x [list [expr {$bx + 1.5}] $nb_right] {
    tie vdd@BD0 $x $::ty(vdd@BD0)
    tie vdd@BE0 $x $::ty(vdd@BE0)
}

# A tap row across the ring between rows BN2 and BN3 keeps every n-diffusion
# of the lower band within 15 um of a tap.
set tap_b [expr {($y_bn2 + $y_bn3) / 2.0}]
box [um $bx] [um [expr {$tap_b - 0.085}]] [um $b_right] [um [expr {$tap_b + 0.085}]]
sky130::subconn_draw
rect mcon [expr {$bx + 0.3}] [expr {$tap_b - 0.085}] [expr {$b_right - 0.3}] [expr {$tap_b + 0.085}]
hwire m1 $tap_b $bx $b_right 0.3

# WELLS AND GUARD RINGS
ring [expr {$left - 1.2}] $ring_bottom $right $ring_top p
ring [expr {$left - 1.2}] $nring_bottom $right $nring_top n

# A tap row across the NMOS ring between its rows keeps every n-diffusion
# within 15 um of a tap.
box [um [expr {$left - 1.2}]] [um [expr {$tap_l - 0.085}]] [um $right] [um [expr {$tap_l + 0.085}]]
sky130::subconn_draw
rect mcon [expr {$left - 0.9}] [expr {$tap_l - 0.085}] [expr {$right - 0.3}] [expr {$tap_l + 0.085}]
hwire m1 $tap_l [expr {$left - 1.2}] $right 0.3

# The shield spans fp and fn in channel F and meets the n-well ring.
set shield [concat $::span(fp@F) $::span(fn@F)]
lappend ::span(vdd@F) [tcl::mathfunc::min {*}$shield] [tcl::mathfunc::max {*}$shield]
tie vdd@F 108 $nring_top

foreach x [list [expr {$left - 1.2}] $right] {
    tie vss@L1 $x $::ty(vss@L1)
    tie vss@L2 $x $::ty(vss@L2)
    tie vdd@T $x $nring_top
}

# PORTS
# lp and ln sit on the filter resistors' far ends, the rest on m3 at the
# left edge.
foreach track {sink@B sink_dummy@B vss@L1 hold@U vbn@U vdd@T vbp@F} {
    lappend ::span($track) 0.5
    set ::port([lindex [split $track @] 0]) [list m3 0.8 $::ty($track)]
}

# TRACKS
# Nets that share a lane must stand 1 um apart along it.
foreach a [array names ::span] {
    foreach b [array names ::span] {
        lassign [split $a @] net_a channel_a
        lassign [split $b @] net_b channel_b
        if {$channel_a ne $channel_b || [string compare $net_a $net_b] >= 0 || $::ty($a) != $::ty($b)} continue
        if {$::span($a) eq "" || $::span($b) eq ""} continue
        set xa [lsort -real $::span($a)]
        set xb [lsort -real $::span($b)]
        if {[lindex $xa 0] < [lindex $xb end] + 1.0 && [lindex $xb 0] < [lindex $xa end] + 1.0} {
            error "$a and $b meet in their lane"
        }
    }
}
foreach track [array names ::span] {
    set xs [lsort -real $::span($track)]
    if {$xs ne ""} {
        hwire m3 $::ty($track) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $::tw($track)
    }
}

# LABELS
# The ports in the schematic's order, then the inner nets that benches probe
proc tag {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
set index 1
foreach name {lp ln sink sink_dummy hold vbn vbp vdd vss} {
    tag $name {*}$::port($name)
    port make $index
    incr index
}
foreach track {ctl@U fp@U fn@U tail@L2 da@U db@U limit@B out@U nd@U pa@T pb@T degen@L1 holdb@U nod@U vbn_quiet@L1 vbp_quiet@T
               enub@BD1 endb@BD1 enu@BD1 end@BD1 aub@BD1 adb@BD1 lock@BD1 lkb@BD1 lk@BD1 lockd@BD1 lkdb@BD1 lkd@BD1
               au@BE1 ad@BE1 du@BE1 dd@BE1 dub@BE1 ddb@BE1 qt@BE1 qu@BE1 cu@BE1 qd@BE1 cd@BE1 tu@BF td@BF
               bpu@BS bnu@BS bnd@BS bpd@BS} {
    tag [lindex [split $track @] 0] m3 [expr {[lindex [lsort -real $::span($track)] 0] - 0.1}] $::ty($track)
}
# The lock pull-ups' feeds are labelled on their m1 links. The booster's da
# is labelled xbst_da, because Magic joins two nets that carry one label and
# the DC loop's da is labelled already.
foreach {name a b} {ua mlua mlu xbst_da mld mlda ea mlea mle} {
    tag $name m1 [expr {([strip $a 1] + [strip $b 0]) / 2.0}] [lindex $::dev($a) 1]
}

select top cell
gds write build/gds/dcloop.gds
quit -noprompt
