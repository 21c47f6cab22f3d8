drc off
load dcloop

# HELPERS
# Coordinates are in um and reach Magic with the um suffix, because the kit's
# generators misdraw under "units microns".
proc um {v} {return "[expr {round($v * 200) / 200.0}]um"}

proc rect {layer x1 y1 x2 y2} {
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

# TRACKS
# A channel is a stack of horizontal m3 tracks, one for each net. Fingers and
# risers log their x, and each track is drawn over its span at the end.
proc channel {name y0 nets} {
    set y $y0
    foreach {net w} $nets {
        set ::ty($net@$name) [expr {$y + $w / 2.0}]
        set ::tw($net@$name) $w
        set ::span($net@$name) {}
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
    vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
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
foreach track {ctl@U fp@U fn@U tail@L2 da@U db@U limit@B out@U nd@U pa@T pb@T degen@L1 holdb@U nod@U vbn_quiet@L1 vbp_quiet@T} {
    tag [lindex [split $track @] 0] m3 [expr {[lindex [lsort -real $::span($track)] 0] - 0.1}] $::ty($track)
}

select top cell
gds write build/gds/dcloop.gds
quit -noprompt
