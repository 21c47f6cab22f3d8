# Drawing helpers shared by the layout scripts. Coordinates are in um and are
# rounded to the 5 nm grid.
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's via of level 1 to 3 centred at x y, at least its contact size
proc via {level x y {wide 0} {high 0}} {
    set least [dict get {1 0.26 2 0.28 3 0.32} $level]
    set dx [expr {max($wide, $least) / 2.0}]
    set dy [expr {max($high > 0 ? $high : $wide, $least) / 2.0}]
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
    sky130::via${level}_draw
}

# A stack that passes through metal3 gets a pad there for the minimum area.
proc stack {x y from to {size 0}} {
    for {set level $from} {$level <= $to} {incr level} { via $level $x $y $size }
    if {$from <= 2 && $to >= 3} { rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# The generators draw about the device centre, so each instance is moved
# until its centre is at (x, y).
proc place {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 400.0}]] [um [expr {$y - ($y2 - $y1) / 400.0}]]
    select clear
}
