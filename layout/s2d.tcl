load s2d -silent
drc off
box 0 0 0 0

# FLOORPLAN
# The pair sits under the middle of the load row. The inputs come in on
# metal4 from the left, and the outputs leave on metal4 to the right at the
# heights of the limiter's inputs (outp 0.8 um above outn). vss is the bottom
# rail and a spine on the left, vdd the top rail.
set centre 12.5
set width 25.0
set pair_y 6.0
set out_y 11.0
set res_y 17.8
set vdd_y 23.6
set spine 1.0

# HELPERS
source layout/lib/draw.tcl

# PAIR
# Eighteen fingers of 3.75 um: a dummy, MB and MA in drain-sharing pairs in
# the order B A A B B A A B, and a dummy. Odd fingers have their gate pads on
# top and even fingers at the bottom. On each side the B pads rise to a
# metal2 line 0.75 um out and the A pads to one 1.35 um out, and the lines
# meet on two metal2 verticals at the left. Drains B and A and the sources
# cross the strips on metal2 at +0.8, -0.8 and 0, the source bar between the
# drains.
set fingers 18
set finger_w 3.75
place sky130_fd_pr__nfet_01v8 m_pair $centre $pair_y w $finger_w l 0.15 nf $fingers guard 1 viagl 100
set top [expr {$pair_y + $finger_w / 2.0}]
set bot [expr {$pair_y - $finger_w / 2.0}]
proc finger {index} { return [expr {$::centre + ($index - ($::fingers - 1) / 2.0) * 0.48}] }
proc strip {index} { return [expr {$::centre + ($index - $::fingers / 2.0) * 0.48}] }

set gate_b [expr {$centre - 5.6}]
set gate_a [expr {$centre - 6.2}]
foreach side [list [list 1 $top {1 7 9 15} {3 5 11 13}] [list -1 $bot {2 8 10 16} {4 6 12 14}]] {
    lassign $side sign edge fingers_b fingers_a
    set level_b [expr {$edge + $sign * 0.75}]
    set level_a [expr {$edge + $sign * 1.35}]
    foreach group [list [list $fingers_b $level_b $gate_b] [list $fingers_a $level_a $gate_a]] {
        lassign $group indices level vertical
        foreach index $indices {
            set x [finger $index]
            rect metal1 [expr {$x - 0.145}] [expr {$edge + $sign * 0.16}] [expr {$x + 0.145}] [expr {$level + $sign * 0.15}]
            via 1 $x $level 0.29 0.3
        }
        rect metal2 [expr {$vertical - 0.15}] [expr {$level - 0.15}] [expr {[finger [lindex $indices end]] + 0.145}] [expr {$level + 0.15}]
    }
}
rect metal2 [expr {$gate_b - 0.15}] [expr {$bot - 0.9}] [expr {$gate_b + 0.15}] [expr {$top + 0.9}]
rect metal2 [expr {$gate_a - 0.15}] [expr {$bot - 1.5}] [expr {$gate_a + 0.15}] [expr {$top + 1.5}]

# The dummies' gates and outer strips join the first source strip on each
# side.
rect metal1 [expr {[strip 0] - 0.115}] [expr {$bot - 0.39}] [expr {[strip 1] + 0.115}] [expr {$bot + 0.1}]
rect metal1 [expr {[strip 17] - 0.115}] [expr {$top - 0.1}] [expr {[strip 18] + 0.115}] [expr {$top + 0.39}]

# drains and sources
foreach index {2 8 10 16} { via 1 [strip $index] [expr {$pair_y + 0.8}] 0 0.58 }
foreach index {4 6 12 14} { via 1 [strip $index] [expr {$pair_y - 0.8}] 0 0.58 }
foreach index {1 3 5 7 9 11 13 15 17} { via 1 [strip $index] $pair_y 0 0.58 }
rect metal2 [expr {[strip 2] - 0.13}] [expr {$pair_y + 0.58}] [expr {[strip 16] + 0.13}] [expr {$pair_y + 1.02}]
rect metal2 [expr {[strip 1] - 0.13}] [expr {$pair_y - 0.22}] [expr {[strip 17] + 0.13}] [expr {$pair_y + 0.22}]
rect metal2 [expr {[strip 4] - 0.13}] [expr {$pair_y - 1.02}] [expr {[strip 14] + 0.13}] [expr {$pair_y - 0.58}]

# Each drain rises on metal3 to its output line, and the sources drop on
# metal3 to the vss rail.
set line_b [expr {$out_y + 0.8}]
set line_a [expr {$out_y - 0.8}]
foreach x [list [expr {$centre - 2.88}] [expr {$centre + 2.88}]] {
    via 2 $x $pair_y 0.68 0.28
    rect metal3 [expr {$x - 0.34}] 0 [expr {$x + 0.34}] [expr {$pair_y + 0.2}]
}
foreach x [list [expr {$centre - 1.44}] [expr {$centre + 1.44}]] from [list [expr {$pair_y + 0.8}] [expr {$pair_y - 0.8}]] to [list $line_b $line_a] {
    via 2 $x $from 0 0.28
    via 2 $x $to 0 0.28
    rect metal3 [expr {$x - 0.2}] [expr {$from - 0.2}] [expr {$x + 0.2}] [expr {$to + 0.2}]
}

# LOADS
# Six segments in one guard ring: dummy, B, A, A, B, dummy. The dummies have
# both ends on the ring, which is vss. The supply ends of A and B rise to the
# vdd rail, and the other ends drop on metal1 to their output lines.
set step 3.33
place sky130_fd_pr__res_high_po_2p85 r_load $centre $res_y w 2.85 l 5.12 nx 6 guard 1 viagl 100 viagr 100
set low [expr {$res_y - 3.56}]
set high [expr {$res_y + 3.56}]
set ring [expr {$centre + 10.325}]
foreach end [list $low $high] {
    rect metal1 [expr {2 * $centre - $ring - 0.115}] [expr {$end - 0.3}] [expr {$centre - 2.5 * $step}] [expr {$end + 0.3}]
    rect metal1 [expr {$centre + 2.5 * $step}] [expr {$end - 0.3}] [expr {$ring + 0.115}] [expr {$end + 0.3}]
}
foreach segment {-1.5 -0.5 0.5 1.5} line [list $line_b $line_a $line_a $line_b] {
    set x [expr {$centre + $segment * $step}]
    stack $x $high 1 2 0.8
    rect metal3 [expr {$x - 0.4}] [expr {$high - 0.4}] [expr {$x + 0.4}] [expr {$vdd_y + 1.0}]
    rect metal1 [expr {$x - 0.3}] [expr {$line - 0.2}] [expr {$x + 0.3}] [expr {$low - 0.8}]
    via 1 $x $line 0.6 0.28
}

# OUTPUTS
# Both lines run from the outer segments to the right edge, with a vss shield
# between them. The A line reaches past its own drops to the left, so the
# two outputs carry nearly the same wiring capacitance.
foreach line [list $line_b $line_a] {
    rect metal2 [expr {$centre - 1.5 * $step - 0.3}] [expr {$line - 0.22}] [expr {$width - 0.8}] [expr {$line + 0.22}]
    stack [expr {$width - 1.0}] $line 2 3
    rect metal4 [expr {$width - 1.2}] [expr {$line - 0.2}] $width [expr {$line + 0.2}]
}

# INPUTS
set input_b [expr {$pair_y + 0.8}]
set input_a [expr {$pair_y - 0.8}]
stack $gate_b $input_b 2 3
stack $gate_a $input_a 2 3
rect metal4 0 [expr {$input_b - 0.2}] [expr {$gate_b + 0.16}] [expr {$input_b + 0.2}]
rect metal4 0 [expr {$input_a - 0.2}] [expr {$gate_a + 0.16}] [expr {$input_a + 0.2}]

# SUPPLIES
# The guard rings and the output shield reach the vss spine.
rect metal3 0 0 $width 2.0
rect metal3 0 $vdd_y $width [expr {$vdd_y + 2.0}]
rect metal3 [expr {$spine - 0.3}] 0 [expr {$spine + 0.3}] [expr {$res_y + 0.3}]
rect metal1 [expr {$spine - 0.3}] [expr {$pair_y - 0.25}] [expr {$centre - 4.775}] [expr {$pair_y + 0.25}]
rect metal1 [expr {$spine - 0.3}] [expr {$res_y - 0.25}] [expr {2 * $centre - $ring + 0.115}] [expr {$res_y + 0.25}]
stack $spine $pair_y 1 2
stack $spine $res_y 1 2
rect metal2 [expr {$spine - 0.3}] [expr {$out_y - 0.2}] [expr {$width - 0.8}] [expr {$out_y + 0.2}]
via 2 $spine $out_y

# PINS
pin inn metal4 0.4 $input_b
pin inp metal4 0.4 $input_a
pin outp metal4 [expr {$width - 0.4}] $line_b
pin outn metal4 [expr {$width - 0.4}] $line_a
pin vdd metal3 0.4 [expr {$vdd_y + 1.0}]
pin vss metal3 0.4 1.0

gds write build/gds/s2d.gds
quit -noprompt
