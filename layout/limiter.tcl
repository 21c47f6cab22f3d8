load limiter -silent
drc off
box 0 0 0 0

# FLOORPLAN
# Each cell is 39.2 um wide, with the input pair, its tail, RF and RE on the
# left and the second pair, its tail and RL on the right.
set pitch 39.2
set cells 4
set width [expr {$cells * $pitch}]
set pair_y 27.0
set res_y 32.0
set tail_top 21.9
set bus_y 4.9
set vdd_y 51.2

# HELPERS
source layout/lib/draw.tcl

# DIFFERENTIAL PAIR
# Fingers in the order dummy A A B B B B A A dummy, each half sharing its
# drain strip. The end dummies sit between two tail strips with the gate on
# the tail too, so they are shorted devices that LVS drops. The kit alternates
# the gate contacts of short fingers between top and bottom, so every gate is
# strapped on both sides and the straps meet at the left. Gates A and B come
# in on metal4 at (x-3.5, y+0.8) and (x-4.2, y-0.8), drains A and B leave on
# metal4 at (x-1.2, y+0.8) and (x+1.2, y-0.8), and the tail drops on metal3
# from (x, y).
proc pair {name w x y} {
    place sky130_fd_pr__nfet_01v8_lvt $name $x $y w $w l 0.15 nf 10 guard 1 viagr 100
    set top [expr {$y + $w / 2.0}]
    set bot [expr {$y - $w / 2.0}]
    for {set finger 0} {$finger < 10} {incr finger} { set pad($finger) [expr {$x + ($finger - 4.5) * 0.48}] }

    # gate straps, B at pad level and A one level out
    rect metal1 [expr {$pad(3) - 0.145}] [expr {$top + 0.16}] [expr {$pad(5) + 0.145}] [expr {$top + 0.39}]
    rect metal1 [expr {$pad(4) - 0.145}] [expr {$bot - 0.39}] [expr {$pad(6) + 0.145}] [expr {$bot - 0.16}]
    rect metal1 [expr {$x - 3.65}] [expr {$top + 0.56}] [expr {$pad(7) + 0.145}] [expr {$top + 0.86}]
    rect metal1 [expr {$x - 3.65}] [expr {$bot - 0.86}] [expr {$pad(8) + 0.145}] [expr {$bot - 0.56}]
    foreach finger {1 7} { rect metal1 [expr {$pad($finger) - 0.145}] [expr {$top + 0.16}] [expr {$pad($finger) + 0.145}] [expr {$top + 0.86}] }
    foreach finger {2 8} { rect metal1 [expr {$pad($finger) - 0.145}] [expr {$bot - 0.86}] [expr {$pad($finger) + 0.145}] [expr {$bot - 0.16}] }
    rect metal1 [expr {$x - 3.65}] [expr {$bot - 0.86}] [expr {$x - 3.35}] [expr {$top + 0.86}]

    # B leaves both straps on metal2 and meets at the left
    via 1 [expr {$x - 0.24}] [expr {$top + 0.275}]
    via 1 [expr {$x + 0.24}] [expr {$bot - 0.275}]
    rect metal2 [expr {$x - 0.37}] [expr {$top + 0.1}] [expr {$x - 0.11}] [expr {$top + 1.48}]
    rect metal2 [expr {$x + 0.11}] [expr {$bot - 1.48}] [expr {$x + 0.37}] [expr {$bot - 0.1}]
    rect metal2 [expr {$x - 4.35}] [expr {$top + 1.12}] [expr {$x - 0.11}] [expr {$top + 1.48}]
    rect metal2 [expr {$x - 4.35}] [expr {$bot - 1.48}] [expr {$x + 0.37}] [expr {$bot - 1.12}]
    rect metal2 [expr {$x - 4.35}] [expr {$bot - 1.48}] [expr {$x - 4.05}] [expr {$top + 1.48}]

    # dummy gates onto their outer tail strips
    rect metal1 [expr {$x - 2.515}] [expr {$bot - 0.39}] [expr {$x - 1.805}] [expr {$bot + 0.1}]
    rect metal1 [expr {$x + 1.805}] [expr {$top - 0.1}] [expr {$x + 2.515}] [expr {$top + 0.39}]

    # drains and tail on metal2 bars across the strips, the tail bar between
    # the drains to shield them from each other
    foreach strip {-3 3} { via 1 [expr {$x + $strip * 0.48}] [expr {$y + 0.8}] 0 0.58 }
    foreach strip {-4 -2 0 2 4} { via 1 [expr {$x + $strip * 0.48}] $y 0 0.58 }
    foreach strip {-1 1} { via 1 [expr {$x + $strip * 0.48}] [expr {$y - 0.8}] 0 0.58 }
    rect metal2 [expr {$x - 1.62}] [expr {$y + 0.58}] [expr {$x + 1.62}] [expr {$y + 1.02}]
    rect metal2 [expr {$x - 2.05}] [expr {$y - 0.22}] [expr {$x + 2.05}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 1.62}] [expr {$y - 1.02}] [expr {$x + 1.62}] [expr {$y - 0.58}]

    # pins
    stack [expr {$x - 3.5}] [expr {$y + 0.8}] 1 3
    stack [expr {$x - 4.2}] [expr {$y - 0.8}] 2 3
    foreach side {-1 1} {
        via 2 [expr {$x - 1.2 * $side}] [expr {$y + 0.8 * $side}] 0.68 0.28
        via 3 [expr {$x - 1.2 * $side}] [expr {$y + 0.8 * $side}]
    }
    via 2 $x $y 1.1 0.28
}

# TAIL ARRAY
# Rows of 20 unit devices (W 2 um, L 0.5 um) between two dummies whose gate,
# source and drain are all on vss. Odd strips are vss and even strips the
# tail. Metal3 lines cross the rows, vss at +-1.9 and +-7.6 um from the
# centre, vbn at +-3.8 um and the tail at 0 and +-5.7 um.
proc tails {name rows x top tail} {
    global bus_y
    set half [expr {$rows * 1.545 + 0.325}]
    set y [expr {$top - $half}]
    place sky130_fd_pr__nfet_01v8 $name $x $y w 2 l 0.5 nf 22 m $rows guard 1 viagl 100 viagr 100
    set first [expr {$y - ($rows - 1) * 1.545}]
    set last [expr {$y + ($rows - 1) * 1.545}]
    for {set row 0} {$row < $rows} {incr row} {
        set centre [expr {$first + $row * 3.09}]
        for {set strip 1} {$strip < 22} {incr strip} {
            via 1 [expr {$x + ($strip - 11) * 0.79}] [expr {$centre + ($strip % 2 ? -0.45 : 0.45)}]
        }
        rect metal2 [expr {$x - 8.08}] [expr {$centre - 0.67}] [expr {$x + 8.08}] [expr {$centre - 0.23}]
        rect metal2 [expr {$x - 7.29}] [expr {$centre + 0.23}] [expr {$x + 7.29}] [expr {$centre + 0.67}]
        foreach offset {-7.6 -1.9 1.9 7.6} { via 2 [expr {$x + $offset}] [expr {$centre - 0.45}] }
        foreach offset {-5.7 0 5.7} { via 2 [expr {$x + $offset}] [expr {$centre + 0.45}] }
        if {$row == $rows - 1} { break }

        # shared gate bar, and the dummies tied to their strips
        set gap [expr {$centre + 1.545}]
        rect metal1 [expr {$x - 7.735}] [expr {$gap - 0.385}] [expr {$x + 7.735}] [expr {$gap + 0.385}]
        rect metal1 [expr {$x - 8.805}] [expr {$centre + 0.9}] [expr {$x - 7.9}] [expr {$centre + 2.19}]
        rect metal1 [expr {$x + 7.9}] [expr {$centre + 0.9}] [expr {$x + 8.805}] [expr {$centre + 2.19}]
        foreach offset {-3.8 3.8} { stack [expr {$x + $offset}] $gap 1 2 }
    }
    foreach offset {-7.6 -1.9 1.9 7.6} { rect metal3 [expr {$x + $offset - 0.2}] 0 [expr {$x + $offset + 0.2}] [expr {$last - 0.25}] }
    foreach offset {-3.8 3.8} {
        rect metal3 [expr {$x + $offset - 0.2}] [expr {$bus_y - 0.2}] [expr {$x + $offset + 0.2}] [expr {$last - 1.35}]
        via 2 [expr {$x + $offset}] $bus_y
    }
    foreach offset {-5.7 5.7} { rect metal3 [expr {$x + $offset - 0.2}] [expr {$first + 0.25}] [expr {$x + $offset + 0.2}] [expr {$last + 0.65}] }
    rect metal3 [expr {$x - 0.4}] [expr {$first + 0.25}] [expr {$x + 0.4}] [expr {$tail + 0.2}]
}

# RESISTOR ROW
# Four resistors side by side in one guard ring: dummy, A, B, dummy. The
# dummies have both ends on the ring, which is vss. Returns the heights of the
# bottom and top contact centres.
proc resistors {name device w l x bottom} {
    set y [expr {$bottom + $l / 2.0 + 2.73}]
    place $device $name $x $y w $w l $l nx 4 guard 1 viagl 100 viagr 100
    set step [expr {$w + 0.48}]
    set ring [expr {1.5 * $step + $w / 2.0 + 0.565}]
    set ends [list [expr {$y - $l / 2.0 - 1.0}] [expr {$y + $l / 2.0 + 1.0}]]
    foreach end $ends {
        rect metal1 [expr {$x - $ring}] [expr {$end - 0.3}] [expr {$x - 1.5 * $step}] [expr {$end + 0.3}]
        rect metal1 [expr {$x + 1.5 * $step}] [expr {$end - 0.3}] [expr {$x + $ring}] [expr {$end + 0.3}]
    }
    return $ends
}

# CHERRY-HOOPER CELL
# The outputs run on metal4 to the next cell's input pair, or past the right
# edge after the last cell.
proc cherry {index x0} {
    global pair_y res_y tail_top vdd_y pitch cells
    set left [expr {$x0 + 9.8}]
    set right [expr {$x0 + 29.4}]
    set tail $pair_y

    pair m1_$index 3 $left $pair_y       ;# input pair, W 12 um a side
    pair m2_$index 5 $right $pair_y      ;# second pair, W 20 um a side
    tails mt1_$index 3 $left $tail_top $tail    ;# 60 units, 0.6 mA
    tails mt2_$index 5 $right $tail_top $tail   ;# 100 units, 1.0 mA

    set rf [resistors rf_$index sky130_fd_pr__res_high_po_1p41 1.41 13.14 [expr {$x0 + 5.2}] $res_y]   ;# X node below, feedback pin above
    set re [resistors re_$index sky130_fd_pr__res_high_po_1p41 1.41 10.33 [expr {$x0 + 14.4}] $res_y]  ;# X node below, vdd above
    set rl [resistors rl_$index sky130_fd_pr__res_high_po_2p85 2.85 2.65 $right $res_y]                ;# output below, vdd above
    lassign $rf low fb
    set supply [lindex $re 1]
    set load [lindex $rl 1]

    # X nodes to the second pair, RE and RF
    # The two sides run 1.6 um apart, since coupling between them counts twice
    # for a differential signal.
    set xa [expr {$pair_y + 0.8}]
    set xb [expr {$pair_y - 0.8}]
    rect metal4 [expr {$left - 1.4}] [expr {$xa - 0.2}] [expr {$right - 3.3}] [expr {$xa + 0.2}]
    rect metal4 [expr {$left + 1.0}] [expr {$xb - 0.2}] [expr {$right - 4.0}] [expr {$xb + 0.2}]
    set lower [expr {$low - 1.6}]
    rect metal3 [expr {$left - 1.4}] [expr {$xa - 0.2}] [expr {$left - 1.0}] [expr {$lower + 0.2}]
    rect metal3 [expr {$left + 1.0}] [expr {$xb - 0.2}] [expr {$left + 1.4}] [expr {$low + 0.2}]
    rect metal4 [expr {$x0 + 4.055}] [expr {$lower - 0.2}] [expr {$x0 + 13.655}] [expr {$lower + 0.2}]
    rect metal4 [expr {$x0 + 5.945}] [expr {$low - 0.2}] [expr {$x0 + 15.545}] [expr {$low + 0.2}]
    via 3 [expr {$left - 1.2}] $lower
    via 3 [expr {$left + 1.2}] $low
    foreach column {4.255 13.455} {
        stack [expr {$x0 + $column}] $low 1 2
        rect metal3 [expr {$x0 + $column - 0.2}] [expr {$lower - 0.2}] [expr {$x0 + $column + 0.2}] [expr {$low + 0.2}]
        via 3 [expr {$x0 + $column}] $lower
    }
    foreach column {6.145 15.345} { stack [expr {$x0 + $column}] $low 1 3 }

    # outputs into RL, and on to the next cell
    set next [expr {$index < $cells ? $x0 + $pitch + 6.5 : $cells * $pitch + 0.8}]
    rect metal4 [expr {$right - 1.4}] [expr {$xa - 0.2}] $next [expr {$xa + 0.2}]
    set next [expr {$index < $cells ? $x0 + $pitch + 5.8 : $cells * $pitch + 0.8}]
    rect metal4 [expr {$right + 1.0}] [expr {$xb - 0.2}] $next [expr {$xb + 0.2}]
    foreach column {-1.2 1.2} start [list $xa $xb] {
        rect metal3 [expr {$right + $column - 0.3}] [expr {$start - 0.2}] [expr {$right + $column + 0.3}] [expr {$low + 0.4}]
        stack [expr {$right + $column}] $low 1 2 0.8
    }

    # supply ends of RE and RL
    foreach column {13.455 15.345} {
        stack [expr {$x0 + $column}] $supply 1 2 0.8
        rect metal3 [expr {$x0 + $column - 0.3}] [expr {$supply - 0.3}] [expr {$x0 + $column + 0.3}] [expr {$vdd_y + 1.0}]
    }
    foreach column {-1.665 1.665} {
        stack [expr {$right + $column}] $load 1 2 0.8
        rect metal3 [expr {$right + $column - 0.4}] [expr {$load - 0.3}] [expr {$right + $column + 0.4}] [expr {$vdd_y + 1.0}]
    }

    # guard rings to the vss spines at x0 and x0 + 19.6
    set ring_y [expr {$res_y + 4.0}]
    rect metal1 [expr {$x0 - 0.3}] [expr {$ring_y - 0.25}] [expr {$x0 + 1.21}] [expr {$ring_y + 0.25}]
    rect metal1 [expr {$x0 + 9.19}] [expr {$ring_y - 0.25}] [expr {$x0 + 10.41}] [expr {$ring_y + 0.25}]
    rect metal1 [expr {$x0 + 18.39}] [expr {$ring_y - 0.25}] [expr {$x0 + 22.53}] [expr {$ring_y + 0.25}]
    rect metal1 [expr {$x0 + 36.27}] [expr {$ring_y - 0.25}] [expr {$x0 + $pitch + 0.3}] [expr {$ring_y + 0.25}]
    set ring_y [expr {$pair_y - 1.5}]
    rect metal1 [expr {$left + 2.855}] [expr {$ring_y - 0.25}] [expr {$x0 + 19.9}] [expr {$ring_y + 0.25}]
    rect metal1 [expr {$right + 2.855}] [expr {$ring_y - 0.25}] [expr {$x0 + $pitch + 0.3}] [expr {$ring_y + 0.25}]
    set ring_y [expr {$tail_top - 5.0}]
    rect metal1 [expr {$x0 - 0.3}] [expr {$ring_y - 0.25}] [expr {$x0 + 0.655}] [expr {$ring_y + 0.25}]
    rect metal1 [expr {$x0 + 18.945}] [expr {$ring_y - 0.25}] [expr {$x0 + 20.255}] [expr {$ring_y + 0.25}]
    rect metal1 [expr {$x0 + 38.545}] [expr {$ring_y - 0.25}] [expr {$x0 + $pitch + 0.3}] [expr {$ring_y + 0.25}]
    foreach spine [list $x0 [expr {$x0 + 19.6}]] {
        rect metal3 [expr {$spine - 0.3}] 0 [expr {$spine + 0.3}] [expr {$res_y + 4.3}]
        foreach height [list [expr {$res_y + 4.0}] [expr {$pair_y - 1.5}] [expr {$tail_top - 5.0}]] { stack $spine $height 1 2 }
    }

    # feedback pins, tied to the outputs one level up
    foreach column {4.255 6.145} side {p n} {
        rect metal1 [expr {$x0 + $column - 0.3}] [expr {$fb - 0.3}] [expr {$x0 + $column + 0.3}] [expr {$fb + 0.3}]
        pin fb$index$side metal1 [expr {$x0 + $column}] $fb
    }
}

# LIMITER
for {set index 1} {$index <= $cells} {incr index} {
    cherry $index [expr {($index - 1) * $pitch}]
}
rect metal3 [expr {$width - 0.3}] 0 [expr {$width + 0.3}] [expr {$res_y + 4.3}]
foreach height [list [expr {$res_y + 4.0}] [expr {$pair_y - 1.5}] [expr {$tail_top - 5.0}]] { stack $width $height 1 2 }

# SUPPLIES AND BIAS
# Each rail carries the limiter's 6.4 mA.
rect metal3 -0.8 0 [expr {$width + 0.8}] 4.0
rect metal3 -0.8 $vdd_y [expr {$width + 0.8}] [expr {$vdd_y + 4.0}]
rect metal2 -0.8 [expr {$bus_y - 0.3}] [expr {$width + 0.8}] [expr {$bus_y + 0.3}]

# INPUTS
rect metal4 -0.8 [expr {$pair_y + 0.6}] 6.5 [expr {$pair_y + 1.0}]
rect metal4 -0.8 [expr {$pair_y - 1.0}] 5.8 [expr {$pair_y - 0.6}]

# PINS
pin inp metal4 -0.4 [expr {$pair_y + 0.8}]
pin inn metal4 -0.4 [expr {$pair_y - 0.8}]
for {set index 1} {$index < $cells} {incr index} {
    pin o${index}p metal4 [expr {$index * $pitch}] [expr {$pair_y + 0.8}]
    pin o${index}n metal4 [expr {$index * $pitch}] [expr {$pair_y - 0.8}]
}
pin outp metal4 [expr {$width + 0.4}] [expr {$pair_y + 0.8}]
pin outn metal4 [expr {$width + 0.4}] [expr {$pair_y - 0.8}]
pin vbn metal2 -0.4 $bus_y
pin vdd metal3 -0.4 [expr {$vdd_y + 2.0}]
pin vss metal3 -0.4 2.0

gds write build/gds/limiter.gds
quit -noprompt
