# Drawing procedures of the layout scripts that bortune emit writes; Magic sources this file.

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via12 {x y} {
    rect m1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect m2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc fet {generator name x y bbox params} {
    box values $x $y $x $y
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set placed [box values]
    if {$placed != $bbox} {
        puts "BORTUNE-ERROR: $name placed at $placed, expected $bbox"
    }
    select clear
}

# Ring of tap diffusion, contacts and li on the centre line x0 y0 x1 y1, with a rung across
# each channel so that no diffusion lies more than 15 um from a tap (LU.2, LU.3).
proc ring {tap contact x0 y0 x1 y1 rungs} {
    set sides [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1]
    foreach y $rungs {
        lappend sides $x0 $y $x1 $y
    }
    foreach {a b c d} $sides {
        rect $tap [expr {$a - 29}] [expr {$b - 29}] [expr {$c + 29}] [expr {$d + 29}]
        rect li [expr {$a - 17}] [expr {$b - 17}] [expr {$c + 17}] [expr {$d + 17}]
    }
    foreach y [concat $y0 $y1 $rungs] {
        rect $contact [expr {$x0 + 60}] [expr {$y - 17}] [expr {$x1 - 60}] [expr {$y + 17}]
    }
    set ys [lsort -integer [concat $y0 $y1 $rungs]]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        rect $contact [expr {$x0 - 17}] [expr {$low + 60}] [expr {$x0 + 17}] [expr {$high - 60}]
        rect $contact [expr {$x1 - 17}] [expr {$low + 60}] [expr {$x1 + 17}] [expr {$high - 60}]
    }
}

proc guard_ring_p {x0 y0 x1 y1 rungs} {
    ring psd psc $x0 $y0 $x1 $y1 $rungs
}

proc guard_ring_n {x0 y0 x1 y1 rungs} {
    ring nsd nsc $x0 $y0 $x1 $y1 $rungs
}

# A ring meets its supply trunk through li-to-met1 contacts along the ring's left side.
proc ring_tie {x y0 y1} {
    for {set y $y0} {$y + 17 <= $y1} {incr y 400} {
        rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
}

# Gate bar to a stripe below the fingers, on met2 over that stripe.
proc gate_to_stripe {x y_gate y_stripe} {
    via12 $x $y_gate
    rect m2 [expr {$x - 20}] $y_stripe [expr {$x + 20}] $y_gate
    via12 $x $y_stripe
}

# The drain-to-gate strap of a diode-connected device.
proc diode_strap {x y_gate y_drain} {
    gate_to_stripe $x $y_gate $y_drain
}

# A dummy's gate held on its own rail.
proc tie_gate {x y_gate y_rail} {
    gate_to_stripe $x $y_gate $y_rail
}

proc port_label {name index x y layer} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name FreeSans 0.2 0 0 0 center $layer
    port make $index
    port use [expr {$name == "VREF" ? "signal" : ($name == "VSS" ? "ground" : "power")}]
    port class inout
}
