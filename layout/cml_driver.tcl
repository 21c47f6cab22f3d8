load cml_driver -silent
drc off
box 0 0 0 0

# FLOORPLAN
# The predriver stands on the left (x_pre) and the output stage on the right
# (x_out), each as tail array, pair and resistor row from bottom to top.
# Rails on metal3 run along the bottom (vss) and the top (vdd).
set x_pre 22.6
set x_out 110.5
set right 172.5
set array_y 7.585
set collector_y 21.2
set pre_y 26.1
set out_y 28.15
set ring_top 50.66
set vdd_y 48.0

# HELPERS
source layout/lib/draw.tcl

# The driver's own via and stack replace the shared ones: a via of level 1 to
# 3 centred at x y, at least the kit's contact size, with both metals 0.05 um
# past the cut on every side.
proc via {level x y {wide 0} {high 0}} {
    lassign [dict get {1 {0.26 m1 m2 via1} 2 {0.28 m2 m3 via2} 3 {0.32 m3 m4 via3}} $level] least lower upper cut
    set dx [expr {max($wide, $least) / 2.0}]
    set dy [expr {max($high, $least) / 2.0}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $dx - 0.05}] [expr {$y - $dy - 0.05}] [expr {$x + $dx + 0.05}] [expr {$y + $dy + 0.05}]
    }
    rect $cut [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# A stack that passes through metal3 gets a pad there for the minimum area.
proc stack {x y from to {wide 0} {high 0}} {
    for {set level $from} {$level <= $to} {incr level} { via $level $x $y $wide $high }
    if {$from <= 2 && $to >= 3} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

# TAIL ARRAY
# Rows of unit devices (W 2 um, L 0.5 um) between two dummies whose gate,
# source and drain are all on vss. Odd strips are vss and even strips the
# tail, each on a metal2 bar along its row. Metal3 lines cross the rows every
# 1.9 um in the order tail, vss, vbn, vss. The tail lines rise to a collector
# above the array, the vss lines drop to the rail and the vbn lines to the
# bias bus. The ring has metal1 on its top and bottom sides alone, because
# metal1 on two sides that meet breaks the contact spacing at the corner.
# Returns the height of the ring's top side.
proc tails {name units rows x tail} {
    global array_y
    set nf [expr {$units + 2}]
    set first [expr {$array_y + 1.0}]
    set last [expr {$first + ($rows - 1) * 3.09}]
    place sky130_fd_pr__nfet_01v8 $name $x [expr {($first + $last) / 2.0}] w 2 l 0.5 nf $nf m $rows guard 1 viagt 100 viagb 100
    set edge [expr {$nf * 0.395}]
    for {set strip 0} {$strip <= $nf} {incr strip} { set at($strip) [expr {$x + ($strip - $nf / 2.0) * 0.79}] }
    set pad_left [expr {$at(1) + 0.395 - 0.23}]
    set pad_right [expr {$at([expr {$nf - 1}]) - 0.395 + 0.23}]

    for {set row 0} {$row < $rows} {incr row} {
        set centre [expr {$first + $row * 3.09}]
        for {set strip 1} {$strip < $nf} {incr strip} {
            via 1 $at($strip) [expr {$centre + ($strip % 2 ? -0.45 : 0.45)}] 0 0.58
        }
        rect m2 [expr {$at(1) - 0.2}] [expr {$centre - 0.67}] [expr {$at([expr {$nf - 1}]) + 0.2}] [expr {$centre - 0.23}]
        rect m2 [expr {$at(2) - 0.2}] [expr {$centre + 0.23}] [expr {$at([expr {$nf - 2}]) + 0.2}] [expr {$centre + 0.67}]
        if {$row == $rows - 1} { break }

        # shared gate bar, and the dummies tied to their vss strips
        set gap [expr {$centre + 1.545}]
        rect m1 $pad_left [expr {$gap - 0.385}] $pad_right [expr {$gap + 0.385}]
        rect m1 [expr {$at(0) - 0.115}] [expr {$centre + 0.9}] $at(1) [expr {$centre + 2.4}]
        rect m1 $at([expr {$nf - 1}]) [expr {$centre + 0.9}] [expr {$at($nf) + 0.115}] [expr {$centre + 2.4}]
    }

    set ring [expr {$array_y - 0.785}]
    set lines {}
    set reach [expr {int(floor(($edge - 1.0) / 1.9))}]
    for {set slot [expr {-$reach}]} {$slot <= $reach} {incr slot} {
        set line [expr {$x + $slot * 1.9}]
        lappend lines $line
        switch [expr {(($slot % 4) + 4) % 4}] {
            0 {
                for {set row 0} {$row < $rows} {incr row} { via 2 $line [expr {$first + $row * 3.09 + 0.45}] 0.4 }
                rect m3 [expr {$line - 0.2}] [expr {$first + 0.2}] [expr {$line + 0.2}] [expr {$tail + 0.6}]
            }
            2 {
                for {set row 0} {$row < $rows - 1} {incr row} { stack $line [expr {$first + $row * 3.09 + 1.545}] 1 2 }
                rect m3 [expr {$line - 0.2}] 4.7 [expr {$line + 0.2}] [expr {$last - 1.245}]
                via 2 $line 5.0
            }
            default {
                for {set row 0} {$row < $rows} {incr row} { via 2 $line [expr {$first + $row * 3.09 - 0.45}] 0.4 }
                rect m3 [expr {$line - 0.2}] 3.0 [expr {$line + 0.2}] [expr {$last - 0.2}]
                stack $line $ring 1 2
            }
        }
    }

    # collector of the tail lines
    set ends [lsort -real $lines]
    rect m3 [expr {[lindex $ends 0] - 0.2}] [expr {$tail - 0.6}] [expr {[lindex $ends end] + 0.2}] [expr {$tail + 0.6}]
    return [expr {$last + 1.0 + 0.785}]
}

# DIFFERENTIAL PAIR
# One row of fingers: a dummy, twelve two-finger units in the order
# A B B A A B B A A B B A, each sharing its drain strip, and a dummy. The
# dummies sit on the tail with their gates. Metal2 bars across the strips
# carry drain A (top), the tail (middle) and drain B (bottom). Gate pads of
# short fingers alternate between top and bottom, so on each side one gate
# takes a metal1 strap just past the pads and the other a metal2 strap beyond
# it. The two sides meet on metal3 lines left of the row, A 2 um and B 1 um
# from the first strip, and gates(A) and gates(B) give their x. Fingers of
# 0.35 um have pads at both ends, so A is strapped at the top and B at the
# bottom on metal1 alone, each strap leaves on a stack up to metal4, and
# gates(A) and gates(B) give that stack's x and y. The ring has metal1 on its
# right side alone, where it meets the rings above and below.
# Returns the heights of the three bars and the x of the ring's right side.
proc pair {name l w x y bar} {
    global gates
    set pitch [dict get {0.15 0.48 0.35 0.64} $l]
    set half [dict get {0.15 0.145 0.35 0.155} $l]
    place sky130_fd_pr__nfet_01v8 $name $x $y w $w l $l nf 26 guard 1 viagr 100
    set top [expr {$y + $w / 2.0}]
    set bot [expr {$y - $w / 2.0}]
    for {set strip 0} {$strip <= 26} {incr strip} { set at($strip) [expr {$x + ($strip - 13) * $pitch}] }
    for {set finger 0} {$finger < 26} {incr finger} { set pad($finger) [expr {$x + ($finger - 12.5) * $pitch}] }
    set order {A B B A A B B A A B B A}

    # dummies
    rect m1 [expr {$at(0) - 0.115}] $bot [expr {$at(1) + 0.115}] $top
    rect m1 [expr {$at(25) - 0.115}] $bot [expr {$at(26) + 0.115}] $top
    set sides [expr {$l < 0.3 ? {bottom top} : {both both}}]
    foreach finger {0 25} side $sides strip {0 26} {
        foreach end {bottom top} sign {-1 1} {
            if {$side ne "both" && $side ne $end} { continue }
            set edge [expr {$y + $sign * $w / 2.0}]
            set inner [expr {$pad($finger) + ($finger == 0 ? $half : -$half)}]
            rect m1 [expr {$at($strip) + ($finger == 0 ? -0.115 : 0.115)}] $edge $inner [expr {$edge + $sign * 0.39}]
        }
    }

    # drain and tail bars
    set lift [expr {$bar + 0.5}]
    foreach net {A tail B} centre [list [expr {$y + $lift}] $y [expr {$y - $lift}]] {
        rect m2 [expr {$at(1) - 0.2}] [expr {$centre - $bar / 2.0}] [expr {$at(25) + 0.2}] [expr {$centre + $bar / 2.0}]
        set centres($net) $centre
    }
    for {set strip 1} {$strip < 26} {incr strip 2} { via 1 $at($strip) $y 0 [expr {$bar - 0.2}] }
    for {set unit 0} {$unit < 12} {incr unit} {
        set net [lindex $order $unit]
        set strip [expr {2 * $unit + 2}]
        via 1 $at($strip) $centres($net) 0 [expr {$bar - 0.2}]

        # A drain strip of the output pair carries up to 1 mA, most of it
        # along the strip to its bar, so its metal1 is widened to 0.31 um.
        if {$l < 0.3} { rect m1 [expr {$at($strip) - 0.155}] $bot [expr {$at($strip) + 0.155}] $top }
    }

    # gate straps
    set left [expr {$at(0) - 0.57}]
    if {$l < 0.3} {
        # top pads are the odd fingers, bottom pads the even ones
        foreach end {top bottom} sign {1 -1} near {A B} far {B A} {
            set edge [expr {$y + $sign * $w / 2.0}]
            set near_y [expr {$edge + $sign * 0.85}]
            set far_y [expr {$edge + $sign * 1.5}]
            set last_near $left
            set last_far $left
            for {set unit 0} {$unit < 12} {incr unit} {
                set finger [expr {$end eq "top" ? 2 * $unit + 1 : 2 * $unit + 2}]
                set net [lindex $order $unit]
                set px $pad($finger)
                if {$net eq $near} {
                    rect m1 [expr {$px - $half}] [expr {$edge + $sign * 0.16}] [expr {$px + $half}] [expr {$near_y + $sign * 0.15}]
                    set last_near [expr {$px + $half}]
                } else {
                    via 1 $px [expr {$edge + $sign * 0.33}]
                    rect m2 [expr {$px - 0.15}] [expr {$edge + $sign * 0.33}] [expr {$px + 0.15}] [expr {$far_y + $sign * 0.2}]
                    set last_far [expr {$px + 0.15}]
                }
            }
            set stop($near) [expr {$at(0) - ($near eq "A" ? 2.0 : 1.0)}]
            set stop($far) [expr {$at(0) - ($far eq "A" ? 2.0 : 1.0)}]
            rect m1 [expr {$stop($near) - 0.25}] [expr {$near_y - 0.15}] $last_near [expr {$near_y + 0.15}]
            rect m2 [expr {$stop($far) - 0.25}] [expr {$far_y - 0.2}] $last_far [expr {$far_y + 0.2}]
            stack $stop($near) $near_y 1 2
            via 2 $stop($far) $far_y
            set ends($near,$end) $near_y
            set ends($far,$end) $far_y
        }
        foreach net {A B} {
            rect m3 [expr {$stop($net) - 0.2}] [expr {$ends($net,bottom) - 0.25}] [expr {$stop($net) + 0.2}] [expr {$ends($net,top) + 0.25}]
        }
        set gates(A) $stop(A)
        set gates(B) $stop(B)
    } else {
        foreach end {top bottom} sign {1 -1} net {A B} {
            set edge [expr {$y + $sign * $w / 2.0}]
            set near_y [expr {$edge + $sign * 0.85}]
            set last $left
            for {set unit 0} {$unit < 12} {incr unit} {
                if {[lindex $order $unit] ne $net} { continue }
                foreach finger [list [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]] {
                    set px $pad($finger)
                    rect m1 [expr {$px - $half}] [expr {$edge + $sign * 0.16}] [expr {$px + $half}] [expr {$near_y + $sign * 0.15}]
                    set last [expr {$px + $half}]
                }
            }
            for {set finger 1} {$finger < 25} {incr finger} {
                if {[lindex $order [expr {($finger - 1) / 2}]] eq $net} { continue }
                rect m1 [expr {$pad($finger) - $half}] [expr {$edge + $sign * 0.16}] [expr {$pad($finger) + $half}] [expr {$edge + $sign * 0.51}]
            }
            set stop [expr {$at(0) - 1.6}]
            rect m1 [expr {$stop - 0.25}] [expr {$near_y - 0.15}] $last [expr {$near_y + 0.15}]
            stack $stop $near_y 1 3
            set gates($net) [list $stop $near_y]
        }
    }
    return [list $centres(A) $centres(tail) $centres(B) [expr {$at(26) + 0.57}]]
}

# RESISTOR ROW
# Segments of 5.73 um side by side in one guard ring, with a dummy at each
# end that a metal1 plate shorts down to the ring's bottom side (vss), the
# only side with metal1. Every active segment has its top on the vdd bar and
# its bottom on a metal2 stub down to its net's bus, A to the upper bus and
# B, passing under it, to the lower one. Returns the x of the ring's sides
# and the height of its bottom side.
proc resistors {name l x order upper lower} {
    global ring_top
    set count [expr {[llength $order] + 2}]
    set y [expr {$ring_top - $l / 2.0 - 2.645}]
    place sky130_fd_pr__res_high_po_5p73 $name $x $y w 5.73 l $l nx $count guard 1 viagb 100
    set ring [expr {($count * 6.21 - 0.48) / 2.0 + 0.565}]
    set bottom [expr {$y - $l / 2.0 - 0.9975}]
    set top [expr {$y + $l / 2.0 + 0.9975}]
    for {set index 0} {$index < $count} {incr index} {
        set centre [expr {$x + ($index - ($count - 1) / 2.0) * 6.21}]
        if {$index == 0 || $index == $count - 1} {
            rect m1 [expr {$centre - 2.0}] [expr {$y - $l / 2.0 - 2.745}] [expr {$centre + 2.0}] [expr {$top + 0.5}]
            continue
        }
        set net [lindex $order [expr {$index - 1}]]
        set bus [expr {$net eq "A" ? $upper : $lower}]
        via 1 $centre $bottom 1.0 1.0
        rect m2 [expr {$centre - 0.55}] [lindex $bus 0] [expr {$centre + 0.55}] $bottom
        via 2 $centre [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}] 1.0 [expr {[lindex $bus 1] - [lindex $bus 0] - 0.2}]
        via 1 $centre $top 5.0 1.6
        via 2 $centre $top 5.0 1.6
    }
    set span [expr {($count - 2) * 6.21 / 2.0 - 0.48}]
    rect m2 [expr {$x - $span}] [expr {$top - 0.9}] [expr {$x + $span}] [expr {$top + 0.9}]
    return [list [expr {$x - $ring}] [expr {$x + $ring}] [expr {$y - $l / 2.0 - 2.645}]]
}

# Drain A or B of a pair up to its bus on metal4, 2 um wide for the output
# stage's 6 mA
proc riser {x from bar bus} {
    via 2 $x $from 2.0 [expr {$bar - 0.2}]
    via 3 $x $from 2.0 [expr {$bar - 0.2}]
    set centre [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    set high [expr {[lindex $bus 1] - [lindex $bus 0] - 0.2}]
    rect m4 [expr {$x - 1.0}] [expr {$from - $bar / 2.0}] [expr {$x + 1.0}] [expr {[lindex $bus 1] - 0.05}]
    via 3 $x $centre 2.0 $high
}

# TAILS
# 150 units (1.5 mA) for the predriver and 600 (6 mA) for the output stage
set pre_array_top [tails mt1 50 3 $x_pre $collector_y]
set out_array_top [tails mt2 150 4 $x_out $collector_y]

# PREDRIVER
# M1 (inp, drain pn) is A and M2 (inn, drain pp) is B. pn and pp run on
# metal3 buses under the load resistors.
set pn_bus {35.6 36.6}
set pp_bus {34.0 35.0}
lassign [pair m12 0.35 5 $x_pre $pre_y 1.0] pre_a pre_tail pre_b pre_ring
riser [expr {$x_pre - 3.0}] $pre_a 1.0 $pn_bus
riser [expr {$x_pre + 3.0}] $pre_b 1.0 $pp_bus
via 2 $x_pre $pre_tail 2.0 0.8
rect m3 [expr {$x_pre - 1.0}] [expr {$collector_y - 0.6}] [expr {$x_pre + 1.0}] $pre_tail
lassign $gates(A) inp_x inp_y
lassign $gates(B) inn_x inn_y
lassign [resistors r12 7.88 $x_pre {A B B A} $pn_bus $pp_bus] pre_left pre_right pre_res
rect m3 [expr {$pre_left + 0.6}] [lindex $pn_bus 0] 47.9 [lindex $pn_bus 1]
rect m3 [expr {$pre_left + 0.6}] [lindex $pp_bus 0] 46.3 [lindex $pp_bus 1]

# OUTPUT STAGE
# M4 (gate pn, drain outp) is A and M3 (gate pp, drain outn) is B. The
# outputs run on metal3 buses under the terminations to the right edge, both
# the same length.
set outp_bus {36.9 38.7}
set outn_bus {34.6 36.4}
lassign [pair m34 0.15 7.5 $x_out $out_y 2.0] out_a out_tail out_b out_ring
riser [expr {$x_out - 3.0}] $out_a 2.0 $outp_bus
riser [expr {$x_out + 3.0}] $out_b 2.0 $outn_bus
via 2 $x_out $out_tail 2.0 1.8
rect m3 [expr {$x_out - 1.0}] [expr {$collector_y - 0.6}] [expr {$x_out + 1.0}] $out_tail
lassign [resistors r34 5.77 $x_out {A B B A A B B A A B B A A B B A} $outp_bus $outn_bus] out_left out_right out_res
foreach bus [list $outp_bus $outn_bus] {
    rect m3 [expr {$out_left + 0.6}] [lindex $bus 0] $right [lindex $bus 1]
}

# pn and pp over to the output pair's gates on metal4, 1.6 um apart
set pn_y [expr {$out_y + 0.8}]
set pp_y [expr {$out_y - 0.8}]
rect m4 47.4 $pn_y 47.8 [expr {[lindex $pn_bus 1] - 0.1}]
via 3 47.6 [expr {([lindex $pn_bus 0] + [lindex $pn_bus 1]) / 2.0}] 0.32 0.6
rect m4 45.8 $pp_y 46.2 [expr {[lindex $pp_bus 1] - 0.1}]
via 3 46.0 [expr {([lindex $pp_bus 0] + [lindex $pp_bus 1]) / 2.0}] 0.32 0.6
rect m4 47.4 [expr {$pn_y - 0.2}] [expr {$gates(A) + 0.2}] [expr {$pn_y + 0.2}]
rect m4 45.8 [expr {$pp_y - 0.2}] [expr {$gates(B) + 0.2}] [expr {$pp_y + 0.2}]
via 3 $gates(A) $pn_y
via 3 $gates(B) $pp_y

# GUARD RINGS
# Each pair's ring meets the tail array's ring below and the resistors' ring
# above on metal1, beside the pair's last fingers.
foreach ring [list $pre_ring $out_ring] array_top [list $pre_array_top $out_array_top] res [list $pre_res $out_res] {
    rect m1 [expr {$ring - 0.15}] [expr {$array_top - 0.1}] [expr {$ring + 0.15}] [expr {$res + 0.1}]
}

# SUPPLIES AND BIAS
rect m3 0 0 $right 4.0
rect m3 0 $vdd_y $right [expr {$vdd_y + 4.0}]
rect m2 0 4.7 [expr {$x_out + 58.0}] 5.3

# INPUTS
rect m4 0 [expr {$inp_y - 0.2}] $inp_x [expr {$inp_y + 0.2}]
rect m4 0 [expr {$inn_y - 0.2}] $inn_x [expr {$inn_y + 0.2}]

# PINS
pin inp metal4 0.4 $inp_y
pin inn metal4 0.4 $inn_y
pin outp metal3 [expr {$right - 0.4}] [expr {([lindex $outp_bus 0] + [lindex $outp_bus 1]) / 2.0}]
pin outn metal3 [expr {$right - 0.4}] [expr {([lindex $outn_bus 0] + [lindex $outn_bus 1]) / 2.0}]
pin vbn metal2 0.4 5.0
pin vdd metal3 0.4 [expr {$vdd_y + 2.0}]
pin vss metal3 0.4 2.0

gds write build/gds/cml_driver.gds
quit -noprompt
