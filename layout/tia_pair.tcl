drc off
load tia_pair -silent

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

# Via n (1 to 3) centred at x y, h long along dir (v or h) and w across. Both
# metals run 0.05 past the cuts along dir, and the upper one also encloses
# them across (0.025 on m3, 0.005 on m4).
proc via {n x y {h 0} {dir v} {w 0}} {
    lassign [dict get {1 {m1 m2 via1 0.26 0} 2 {m2 m3 via2 0.28 0.025} 3 {m3 m4 via3 0.32 0.005}} $n] \
        lower upper cut width side
    set h [expr {max($h, $width)}]
    set w [expr {max($w, $width)}]
    lassign [expr {$dir eq "v" ? [list $w $h] : [list $h $w]}] dx dy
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

# Vias from metal n1 up to metal n2 at one place
proc stack {x y n1 n2 {h 0} {w 0}} {
    for {set n $n1} {$n < $n2} {incr n} {via $n $x $y $h v $w}
}

# A kit device with its centre at x y
proc place {name device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# FLOORPLAN
# Bottom to top: vss rail, M1 pair, RF row, RD row, MP rows, vdd rail. The
# main TIA's nets leave the column to the left and the dummy's to the right,
# where CD stands beside the dummy's input.
set left -8.8
set right 33.6
set y_m1 8.0
set y_rf [expr {$y_m1 + 13.3}]
set y_rd [expr {$y_rf + 10.97}]      ;# RD's guard ring lies on RF's
set x_mp 12.6
set y_mp [expr {$y_rd + 16.93}]
set top [expr {$y_mp + 12.5}]
set x_cd 16.9
set y_cd 9.9

# M1 PAIR
# Sixteen 7.5 um fingers between two dummies, in drain-sharing pairs A B B A
# B A A B, A the main TIA's and B the dummy's. The kit puts the gate contact
# of odd fingers on top and of even ones below, so every gate is strapped on
# both sides. A takes the near strap (m2) on top and the far one (m1) below
# and B the reverse, so the row turned by half a turn swaps A and B, and in
# and dummy_in see the same wiring.
place m1 sky130_fd_pr__nfet_01v8 0 $y_m1 w 7.5 l 0.15 nf 18 guard 1 viagl 100 viagr 100
proc strip {j} {expr {($j - 9) * 0.48}}
proc finger {f} {expr {($f - 8.5) * 0.48}}
set pads [dict create]
set drains [dict create]
foreach side {A B B A B A A B} pair {0 1 2 3 4 5 6 7} {
    dict lappend drains $side [strip [expr {2 * $pair + 2}]]
    dict lappend pads $side,top [finger [expr {2 * $pair + 1}]]
    dict lappend pads $side,bottom [finger [expr {2 * $pair + 2}]]
}
set near [expr {$y_m1 + 4.025}]
set far [expr {$y_m1 + 4.9}]

# near straps on their pads
foreach {side edge y x_link} [list A top $near -5.5 B bottom [expr {2 * $y_m1 - $near}] 5.5] {
    set xs [dict get $pads $side,$edge]
    foreach x $xs {via 1 $x $y 0 h}
    hwire m2 $y [expr {min($x_link, [tcl::mathfunc::min {*}$xs]) - 0.18}] \
        [expr {max($x_link, [tcl::mathfunc::max {*}$xs]) + 0.18}] 0.26
}

# far straps past the guard ring
foreach {side edge y x_link} [list A bottom [expr {2 * $y_m1 - $far}] -5.5 B top $far 5.5] {
    set xs [dict get $pads $side,$edge]
    set pad [expr {$y > $y_m1 ? $y_m1 + 3.91 : $y_m1 - 3.91}]
    foreach x $xs {vwire m1 $x $pad [expr {$y + ($y > $y_m1 ? 0.115 : -0.115)}] 0.23}
    hwire m1 $y [expr {min($x_link, [tcl::mathfunc::min {*}$xs]) - 0.18}] \
        [expr {max($x_link, [tcl::mathfunc::max {*}$xs]) + 0.18}] 0.23
    via 1 $x_link $y 0 h
}

# links round the ends of the row
vwire m2 -5.5 [expr {2 * $y_m1 - $far}] $near 0.26
vwire m2 5.5 [expr {2 * $y_m1 - $near}] $far 0.26

# dummy gates and guard ring onto vss strips
rect m1 -4.435 [expr {$y_m1 - 4.14}] -3.71 [expr {$y_m1 - 3.6}]
rect m1 3.71 [expr {$y_m1 + 3.6}] 4.435 [expr {$y_m1 + 4.14}]
rect m1 -4.975 [expr {$y_m1 - 0.3}] -4.205 [expr {$y_m1 + 0.3}]
rect m1 4.205 [expr {$y_m1 - 0.3}] 4.975 [expr {$y_m1 + 0.3}]

# DRAINS AND SOURCES
# A strip carries up to 0.38 mA. Each has m2 along its length, drains rise
# on m3 from their upper half and sources fall from their lower half, which
# keeps m1 and m2 under 0.65 mA/um.
set out_bar [expr {$y_m1 + 6.0}]
set dout_bar [expr {$y_m1 + 7.3}]
for {set j 1} {$j <= 17} {incr j} {via 1 [strip $j] $y_m1 6.8}
foreach side {A B} bar [list $out_bar $dout_bar] {
    foreach x [dict get $drains $side] {
        via 2 $x [expr {$y_m1 + 2.15}] 2.3
        vwire m3 $x [expr {$y_m1 + 1.0}] [expr {$bar + 0.4}] 0.4
        via 3 $x $bar 0.8
    }
}
for {set j 1} {$j <= 17} {incr j 2} {
    via 2 [strip $j] [expr {$y_m1 - 2.15}] 2.3
    vwire m3 [strip $j] 1.25 [expr {$y_m1 - 1.0}] 0.4
}
hwire m4 $out_bar -5.225 2.7 1.0
hwire m4 $dout_bar -2.7 5.225 1.0

# INPUTS
# dummy_in reaches CD's top plate on m4. Its m3 stays 1.2 um from CD's
# bottom plate and 1.34 um from the MIM, as the kit's rules require.
hwire m2 $y_m1 $left -5.37 0.3
hwire m2 $y_m1 5.37 6.5 0.3
stack 6.5 $y_m1 2 4 0.6 0.6
hwire m4 $y_m1 6.3 8.8 0.6

# RF ROW
# Columns dummy A B B A dummy, two segments a TIA, and the dummies' ends on
# the guard ring.
place rf sky130_fd_pr__res_high_po_1p41 0 $y_rf l 3.78 nx 6 guard 1 viagl 100 viagr 100
proc column {i} {expr {($i - 2.5) * 1.89}}
proc dummies {y l} {
    foreach s {-1 1} {
        foreach x {-1 1} {
            rect m1 [expr {$x * 4.07}] [expr {$y + $s * ($l / 2.0 - 0.055)}] \
                [expr {$x * 6.08}] [expr {$y + $s * ($l / 2.0 + 2.05)}]
        }
    }
}
dummies $y_rf 3.78

# fb below the pads, the dummy's lower ends towards CD
set fb_y [expr {$y_rf - 4.3}]
foreach i {1 4} {
    vwire m1 [column $i] [expr {$y_rf - 3.9}] [expr {$fb_y - 0.13}] 0.23
    via 1 [column $i] $fb_y 0 h
}
hwire m2 $fb_y $left [expr {[column 4] + 0.18}] 0.3
set dummy_rf [expr {$y_rf - 2.9}]
rect m1 -0.29 [expr {$y_rf - 3.94}] 0.29 [expr {$y_rf - 1.835}]
stack 0 $dummy_rf 1 3 0.5
hwire m3 $dummy_rf -0.2 6.2 0.4
via 3 6.0 $dummy_rf
hwire m4 $dummy_rf 5.84 9.8 0.4
vwire m4 9.6 16.8 [expr {$dummy_rf + 0.2}] 0.4

# RD ROW
# Same columns as RF. The lower ends meet RF's upper ends across the shared
# guard ring.
place rd sky130_fd_pr__res_high_po_1p41 0 $y_rd l 7.58 nx 6 guard 1 viagl 100 viagr 100
dummies $y_rd 7.58

# out across the gap to its riser, dummy_out along the lower pads to its own
set gap [expr {$y_rf + 4.535}]
foreach i {1 4} {vwire m1 [column $i] [expr {$y_rf + 3.9}] [expr {$y_rd - 5.8}] 1.0}
foreach i {2 3} {vwire m1 [column $i] [expr {$y_rf + 3.9}] [expr {$y_rd - 5.8}] 0.3}
rect m1 -0.29 [expr {$y_rf + 1.835}] 0.29 [expr {$y_rf + 3.94}]
rect m1 -0.29 [expr {$y_rd - 5.84}] 0.29 [expr {$y_rd - 3.735}]
foreach i {1 4} {stack [column $i] $gap 1 3 0.5 0.5}
hwire m3 $gap -5.225 [expr {[column 4] + 0.3}] 1.0
via 3 -4.725 $gap 0.6 v 0.6
set dout_y [expr {$y_rd - 4.79}]
stack 0 $dout_y 1 3 0.5 0.5
hwire m3 $dout_y -0.4 5.225 0.8
via 3 4.725 $dout_y 0.6 v 0.6

# upper ends on vdd
set vdd_y [expr {$y_rd + 4.79}]
rect m1 -3.49 [expr {$y_rd + 3.735}] 3.49 [expr {$y_rd + 5.84}]
foreach x {-1.89 1.89} {stack $x $vdd_y 1 3 1.6 0.5}

# GUARD RINGS TO VSS
foreach s {-1 1} {
    rect m1 [expr {$s * 4.805}] [expr {$y_m1 + 4.45}] [expr {$s * 6.15}] [expr {$y_m1 + 4.62}]
    vwire m1 [expr {$s * 6.0}] [expr {$y_m1 + 4.45}] [expr {$y_rf - 3.0}] 0.3
    vwire m1 [expr {$s * 5.995}] $y_rf $y_rd 0.23
}

# MP ROWS
# Fifty 8 um units a TIA, the main TIA's row below and the dummy's above.
# Even strips are sources, and the gates meet on one m1 bar between the rows.
place mp sky130_fd_pr__pfet_01v8 $x_mp $y_mp w 8 l 0.5 nf 50 m 2 guard 1 viagl 100 viagr 100
proc mstrip {j} {expr {$::x_mp + ($j - 25) * 0.79}}
foreach row {0 1} drain_y [list [expr {$y_mp - 3.0}] [expr {$y_mp + 3.0}]] \
    source_y [list [expr {$y_mp - 6.2}] [expr {$y_mp + 6.2}]] centre [list [expr {$y_mp - 4.59}] [expr {$y_mp + 4.59}]] {
    for {set j 0} {$j <= 50} {incr j} {
        via 1 [mstrip $j] [expr {$j % 2 ? $drain_y : $source_y}] 0.6
    }
    hwire m2 $drain_y [expr {[mstrip 0] - 0.2}] [expr {[mstrip 50] + 0.2}] 0.8
    hwire m2 $source_y [expr {[mstrip 0] - 0.2}] [expr {[mstrip 50] + 0.2}] 0.8
    rect m1 [expr {$x_mp - 20.405}] [expr {$centre - 0.5}] [expr {[mstrip 0] + 0.115}] [expr {$centre + 0.5}]
    rect m1 [expr {[mstrip 50] - 0.115}] [expr {$centre - 0.5}] [expr {$x_mp + 20.405}] [expr {$centre + 0.5}]
}
hwire m1 $y_mp [expr {$x_mp - 19.6}] [expr {$x_mp + 19.6}] 0.77
via 1 [expr {$x_mp - 19.0}] $y_mp 0 h
hwire m2 $y_mp $left [expr {$x_mp - 19.0}] 0.3

# OUTPUTS
# out and dummy_out rise on m4 over the resistor rows' dummy columns.
vwire m4 -4.725 [expr {$out_bar - 0.5}] [expr {$y_mp - 2.6}] 1.0
vwire m4 4.725 [expr {$dout_bar - 0.5}] [expr {$y_mp + 3.4}] 1.0
stack -4.725 [expr {$y_mp - 3.0}] 2 4 0.6 0.6
stack 4.725 [expr {$y_mp + 3.0}] 2 4 0.6 0.6
hwire m4 $y_rd $left -4.725 0.8
hwire m4 $y_rd 4.725 $right 0.8

# CD
place cd sky130_fd_pr__cap_mim_m3_1 $x_cd $y_cd w 15.8 l 15.8 bconnect 0

# SUPPLIES
# The vdd straps carry RD's 2 mA and MP's 1 mA through the MP rows.
hwire m3 1.25 $left $right 2.5
hwire m3 [expr {$top - 1.25}] $left $right 2.5
foreach x {-1.89 1.89} {
    vwire m3 $x [expr {$vdd_y - 0.8}] $top 1.2
    foreach y [list [expr {$y_mp - 6.2}] [expr {$y_mp + 6.2}]] {via 2 $x $y 0.6 v 1.0}
}

# PINS
pin in m2 [expr {$left + 0.2}] $y_m1
pin fb m2 [expr {$left + 0.2}] $fb_y
pin out m4 [expr {$left + 0.2}] $y_rd
pin dummy_in m4 $x_cd $y_cd
pin dummy_out m4 [expr {$right - 0.2}] $y_rd
pin vbp m2 [expr {$left + 0.2}] $y_mp
pin vdd m3 [expr {$left + 0.2}] [expr {$top - 1.25}]
pin vss m3 [expr {$left + 0.2}] 1.25

select top cell
gds write build/gds/tia_pair.gds
quit -noprompt
