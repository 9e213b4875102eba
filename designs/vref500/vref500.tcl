# vref500.tcl: written by bortune emit from designs/vref500/sizing.json; do not edit
drc off
snap internal
suspendall
cellname rename (UNNAMED) vref500
load vref500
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

# devices
fet sky130_fd_pr__pfet_01v8 DM4L 1602 -4291 {1602 -4291 2190 -129} {w 20 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__pfet_01v8 M5 2250 -4291 {2250 -4291 11540 -129} {w 20 l 2 nf 20 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__pfet_01v8 M4 11600 -4291 {11600 -4291 16310 -129} {w 20 l 2 nf 10 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__pfet_01v8 M6 16370 -4291 {16370 -4291 21080 -129} {w 20 l 2 nf 10 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__pfet_01v8 DM4R 21140 -4291 {21140 -4291 21728 -129} {w 20 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__pfet_01v8 M6C 21990 -4291 {21990 -4291 23410 -129} {w 20 l 1 nf 5 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__pfet_01v8 M8 23672 -375 {23672 -375 27460 -129} {w 0.42 l 18 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DM3L 1602 -8119 {1602 -8119 1918 -6005} {w 10 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 M3 1978 -8119 {1978 -8119 2294 -6005} {w 10 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 M2 2354 -8119 {2354 -8119 10668 -6005} {w 10 l 1 nf 32 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DM3R 10728 -8119 {10728 -8119 11044 -6005} {w 10 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 M1 11306 -6519 {11306 -6519 12222 -6005} {w 2 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 M2C 12484 -6919 {12484 -6919 12800 -6005} {w 4 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 M7 13062 -6619 {13062 -6619 13378 -6005} {w 2.5 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR4L 1602 -9409 {1602 -9409 5718 -9195} {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 R1_1_6 5778 -9409 {5778 -9409 30184 -9195} {w 0.5 l 20 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR4R 30244 -9409 {30244 -9409 34360 -9195} {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR5L 1602 -10299 {1602 -10299 5718 -10085} {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 R1_7_12 5778 -10299 {5778 -10299 30184 -10085} {w 0.5 l 20 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR5R 30244 -10299 {30244 -10299 34360 -10085} {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR6L 1602 -11189 {1602 -11189 5718 -10975} {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 R1_13_18 5778 -11189 {5778 -11189 30184 -10975} {w 0.5 l 20 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR6R 30244 -11189 {30244 -11189 34360 -10975} {w 0.5 l 20 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR7L 1602 -11979 {1602 -11979 5548 -11765} {w 0.5 l 19.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 R2_1_6 5608 -11979 {5608 -11979 28994 -11765} {w 0.5 l 19.15 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR7R 29054 -11979 {29054 -11979 33000 -11765} {w 0.5 l 19.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR8L 1602 -12869 {1602 -12869 5548 -12655} {w 0.5 l 19.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 R2_7_12 5608 -12869 {5608 -12869 28994 -12655} {w 0.5 l 19.15 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR8R 29054 -12869 {29054 -12869 33000 -12655} {w 0.5 l 19.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR9L 1602 -13659 {1602 -13659 5538 -13445} {w 0.5 l 19.1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 RREF_1_6 5598 -13659 {5598 -13659 28924 -13445} {w 0.5 l 19.1 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR9R 28984 -13659 {28984 -13659 32920 -13445} {w 0.5 l 19.1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR10L 1602 -14549 {1602 -14549 5538 -14335} {w 0.5 l 19.1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 RREF_7_12 5598 -14549 {5598 -14549 28924 -14335} {w 0.5 l 19.1 nf 6 guard 0 topc 1 botc 0 full_metal 1}
fet sky130_fd_pr__nfet_01v8 DR10R 28984 -14549 {28984 -14549 32920 -14335} {w 0.5 l 19.1 nf 1 guard 0 topc 1 botc 0 full_metal 1}

# gate bars and leads, stripe drops, side-channel verticals
rect m1 1635 -188 2092 -142
tie_gate 1667 -133 -4289
rect m1 1644 -4443 1690 -4229
via12 1667 -4443
rect m1 2102 -4443 2148 -4229
via12 2125 -4443
rect m1 2348 -188 11442 -142
rect m1 2360 -188 2400 -32
via12 2380 -32
rect m2 1490 -52 2380 -12
via12 1490 -32
rect m1 2292 -4443 2338 -4229
via12 2315 -4443
rect m1 3208 -4443 3254 -4229
via12 3231 -4443
rect m1 4124 -4443 4170 -4229
via12 4147 -4443
rect m1 5040 -4443 5086 -4229
via12 5063 -4443
rect m1 5956 -4443 6002 -4229
via12 5979 -4443
rect m1 6872 -4443 6918 -4229
via12 6895 -4443
rect m1 7788 -4443 7834 -4229
via12 7811 -4443
rect m1 8704 -4443 8750 -4229
via12 8727 -4443
rect m1 9620 -4443 9666 -4229
via12 9643 -4443
rect m1 10536 -4443 10582 -4229
via12 10559 -4443
rect m1 11452 -4443 11498 -4229
via12 11475 -4443
rect m1 2750 -4543 2796 -4229
via12 2773 -4543
rect m1 3666 -4543 3712 -4229
via12 3689 -4543
rect m1 4582 -4543 4628 -4229
via12 4605 -4543
rect m1 5498 -4543 5544 -4229
via12 5521 -4543
rect m1 6414 -4543 6460 -4229
via12 6437 -4543
rect m1 7330 -4543 7376 -4229
via12 7353 -4543
rect m1 8246 -4543 8292 -4229
via12 8269 -4543
rect m1 9162 -4543 9208 -4229
via12 9185 -4543
rect m1 10078 -4543 10124 -4229
via12 10101 -4543
rect m1 10994 -4543 11040 -4229
via12 11017 -4543
rect m1 11698 -188 16212 -142
diode_strap 12123 -133 -4289
rect m1 11642 -4443 11688 -4229
via12 11665 -4443
rect m1 12558 -4443 12604 -4229
via12 12581 -4443
rect m1 13474 -4443 13520 -4229
via12 13497 -4443
rect m1 14390 -4443 14436 -4229
via12 14413 -4443
rect m1 15306 -4443 15352 -4229
via12 15329 -4443
rect m1 16222 -4443 16268 -4229
via12 16245 -4443
rect m1 12100 -4643 12146 -4229
via12 12123 -4643
rect m1 13016 -4643 13062 -4229
via12 13039 -4643
rect m1 13932 -4643 13978 -4229
via12 13955 -4643
rect m1 14848 -4643 14894 -4229
via12 14871 -4643
rect m1 15764 -4643 15810 -4229
via12 15787 -4643
rect m1 16468 -188 20982 -142
rect m1 16480 -188 16520 -32
via12 16500 -32
rect m2 1490 -52 16500 -12
via12 1490 -32
rect m1 16412 -4443 16458 -4229
via12 16435 -4443
rect m1 17328 -4443 17374 -4229
via12 17351 -4443
rect m1 18244 -4443 18290 -4229
via12 18267 -4443
rect m1 19160 -4443 19206 -4229
via12 19183 -4443
rect m1 20076 -4443 20122 -4229
via12 20099 -4443
rect m1 20992 -4443 21038 -4229
via12 21015 -4443
rect m1 16870 -4543 16916 -4229
via12 16893 -4543
rect m1 17786 -4543 17832 -4229
via12 17809 -4543
rect m1 18702 -4543 18748 -4229
via12 18725 -4543
rect m1 19618 -4543 19664 -4229
via12 19641 -4543
rect m1 20534 -4543 20580 -4229
via12 20557 -4543
rect m1 21173 -188 21630 -142
tie_gate 21205 -133 -4289
rect m1 21182 -4443 21228 -4229
via12 21205 -4443
rect m1 21640 -4443 21686 -4229
via12 21663 -4443
rect m1 22088 -188 23312 -142
rect m1 22100 -188 22140 -32
via12 22120 -32
rect m2 21878 -52 22120 -12
via12 21878 -32
rect m1 22032 -4543 22078 -4229
via12 22055 -4543
rect m1 22548 -4543 22594 -4229
via12 22571 -4543
rect m1 23064 -4543 23110 -4229
via12 23087 -4543
rect m1 22290 -4843 22336 -4229
via12 22313 -4843
rect m1 22806 -4843 22852 -4229
via12 22829 -4843
rect m1 23322 -4843 23368 -4229
via12 23345 -4843
rect m1 23770 -188 27362 -142
rect m1 23782 -188 23822 -32
via12 23802 -32
rect m2 23560 -52 23802 -12
via12 23560 -32
rect m1 23714 -4443 23760 -313
via12 23737 -4443
rect m1 27372 -4743 27418 -313
via12 27395 -4743
rect m1 1470 -4643 1510 -32
via12 1490 -4643
rect m1 21858 -4743 21898 -32
via12 21878 -4743
rect m1 23540 -4743 23580 -32
via12 23560 -4743
rect m1 1599 -6061 1856 -6015
tie_gate 1631 -6006 -8153
rect m1 1608 -8271 1654 -8093
via12 1631 -8271
rect m1 1866 -8271 1912 -8093
via12 1889 -8271
rect m1 2040 -6061 2232 -6015
rect m1 2052 -6061 2092 -5905
via12 2072 -5905
rect m2 1490 -5925 2072 -5885
via12 1490 -5905
rect m1 1984 -8271 2030 -8093
via12 2007 -8271
rect m1 2242 -8671 2288 -8093
via12 2265 -8671
rect m1 2416 -6061 10606 -6015
rect m1 2428 -6061 2468 -5905
via12 2448 -5905
rect m2 1490 -5925 2448 -5885
via12 1490 -5905
rect m1 2360 -8571 2406 -8093
via12 2383 -8571
rect m1 2876 -8571 2922 -8093
via12 2899 -8571
rect m1 3392 -8571 3438 -8093
via12 3415 -8571
rect m1 3908 -8571 3954 -8093
via12 3931 -8571
rect m1 4424 -8571 4470 -8093
via12 4447 -8571
rect m1 4940 -8571 4986 -8093
via12 4963 -8571
rect m1 5456 -8571 5502 -8093
via12 5479 -8571
rect m1 5972 -8571 6018 -8093
via12 5995 -8571
rect m1 6488 -8571 6534 -8093
via12 6511 -8571
rect m1 7004 -8571 7050 -8093
via12 7027 -8571
rect m1 7520 -8571 7566 -8093
via12 7543 -8571
rect m1 8036 -8571 8082 -8093
via12 8059 -8571
rect m1 8552 -8571 8598 -8093
via12 8575 -8571
rect m1 9068 -8571 9114 -8093
via12 9091 -8571
rect m1 9584 -8571 9630 -8093
via12 9607 -8571
rect m1 10100 -8571 10146 -8093
via12 10123 -8571
rect m1 10616 -8571 10662 -8093
via12 10639 -8571
rect m1 2618 -8971 2664 -8093
via12 2641 -8971
rect m1 3134 -8971 3180 -8093
via12 3157 -8971
rect m1 3650 -8971 3696 -8093
via12 3673 -8971
rect m1 4166 -8971 4212 -8093
via12 4189 -8971
rect m1 4682 -8971 4728 -8093
via12 4705 -8971
rect m1 5198 -8971 5244 -8093
via12 5221 -8971
rect m1 5714 -8971 5760 -8093
via12 5737 -8971
rect m1 6230 -8971 6276 -8093
via12 6253 -8971
rect m1 6746 -8971 6792 -8093
via12 6769 -8971
rect m1 7262 -8971 7308 -8093
via12 7285 -8971
rect m1 7778 -8971 7824 -8093
via12 7801 -8971
rect m1 8294 -8971 8340 -8093
via12 8317 -8971
rect m1 8810 -8971 8856 -8093
via12 8833 -8971
rect m1 9326 -8971 9372 -8093
via12 9349 -8971
rect m1 9842 -8971 9888 -8093
via12 9865 -8971
rect m1 10358 -8971 10404 -8093
via12 10381 -8971
rect m1 10725 -6061 10982 -6015
tie_gate 10757 -6006 -8153
rect m1 10734 -8271 10780 -8093
via12 10757 -8271
rect m1 10992 -8271 11038 -8093
via12 11015 -8271
rect m1 11368 -6061 12160 -6015
rect m1 11380 -6061 11420 -5905
via12 11400 -5905
rect m2 11194 -5925 11400 -5885
via12 11194 -5905
rect m1 11312 -8471 11358 -6493
via12 11335 -8471
rect m1 12170 -8771 12216 -6493
via12 12193 -8771
rect m1 12546 -6061 12738 -6015
rect m1 12558 -6061 12598 -5905
via12 12578 -5905
rect m2 12372 -5925 12578 -5885
via12 12372 -5905
rect m1 12490 -8971 12536 -6893
via12 12513 -8971
rect m1 12748 -8771 12794 -6893
via12 12771 -8771
rect m1 13124 -6061 13316 -6015
rect m1 13136 -6061 13176 -5905
via12 13156 -5905
rect m2 12950 -5925 13156 -5885
via12 12950 -5905
rect m1 13068 -8271 13114 -6593
via12 13091 -8271
rect m1 13326 -8871 13372 -6593
via12 13349 -8871
rect m1 1470 -8471 1510 -5905
via12 1490 -8471
rect m1 11174 -8671 11214 -5905
via12 11194 -8671
rect m1 12352 -8371 12392 -5905
via12 12372 -8371
rect m1 12930 -8471 12970 -5905
via12 12950 -8471
rect m1 1599 -9251 5656 -9205
tie_gate 1631 -9196 -9443
rect m1 1608 -9561 1654 -9383
via12 1631 -9561
rect m1 5666 -9561 5712 -9383
via12 5689 -9561
rect m1 5840 -9251 30122 -9205
rect m1 5852 -9251 5892 -9095
via12 5872 -9095
rect m2 1490 -9115 5872 -9075
via12 1490 -9095
rect m1 5784 -9761 5830 -9383
via12 5807 -9761
rect m1 30132 -9861 30178 -9383
via12 30155 -9861
rect m1 30241 -9251 34298 -9205
tie_gate 30273 -9196 -9443
rect m1 30250 -9561 30296 -9383
via12 30273 -9561
rect m1 34308 -9561 34354 -9383
via12 34331 -9561
rect m1 1470 -9661 1510 -9095
via12 1490 -9661
rect m1 1599 -10141 5656 -10095
tie_gate 1631 -10086 -10333
rect m1 1608 -10451 1654 -10273
via12 1631 -10451
rect m1 5666 -10451 5712 -10273
via12 5689 -10451
rect m1 5840 -10141 30122 -10095
rect m1 5852 -10141 5892 -9985
via12 5872 -9985
rect m2 1490 -10005 5872 -9965
via12 1490 -9985
rect m1 5784 -10751 5830 -10273
via12 5807 -10751
rect m1 30132 -10651 30178 -10273
via12 30155 -10651
rect m1 30241 -10141 34298 -10095
tie_gate 30273 -10086 -10333
rect m1 30250 -10451 30296 -10273
via12 30273 -10451
rect m1 34308 -10451 34354 -10273
via12 34331 -10451
rect m1 1470 -10551 1510 -9985
via12 1490 -10551
rect m1 1599 -11031 5656 -10985
tie_gate 1631 -10976 -11223
rect m1 1608 -11341 1654 -11163
via12 1631 -11341
rect m1 5666 -11341 5712 -11163
via12 5689 -11341
rect m1 5840 -11031 30122 -10985
rect m1 5852 -11031 5892 -10875
via12 5872 -10875
rect m2 1490 -10895 5872 -10855
via12 1490 -10875
rect m1 5784 -11541 5830 -11163
via12 5807 -11541
rect m1 30132 -11341 30178 -11163
via12 30155 -11341
rect m1 30241 -11031 34298 -10985
tie_gate 30273 -10976 -11223
rect m1 30250 -11341 30296 -11163
via12 30273 -11341
rect m1 34308 -11341 34354 -11163
via12 34331 -11341
rect m1 1470 -11441 1510 -10875
via12 1490 -11441
rect m1 1599 -11821 5486 -11775
tie_gate 1631 -11766 -12013
rect m1 1608 -12131 1654 -11953
via12 1631 -12131
rect m1 5496 -12131 5542 -11953
via12 5519 -12131
rect m1 5670 -11821 28932 -11775
rect m1 5682 -11821 5722 -11665
via12 5702 -11665
rect m2 1490 -11685 5702 -11645
via12 1490 -11665
rect m1 5614 -12331 5660 -11953
via12 5637 -12331
rect m1 28942 -12431 28988 -11953
via12 28965 -12431
rect m1 29051 -11821 32938 -11775
tie_gate 29083 -11766 -12013
rect m1 29060 -12131 29106 -11953
via12 29083 -12131
rect m1 32948 -12131 32994 -11953
via12 32971 -12131
rect m1 1470 -12231 1510 -11665
via12 1490 -12231
rect m1 1599 -12711 5486 -12665
tie_gate 1631 -12656 -12903
rect m1 1608 -13021 1654 -12843
via12 1631 -13021
rect m1 5496 -13021 5542 -12843
via12 5519 -13021
rect m1 5670 -12711 28932 -12665
rect m1 5682 -12711 5722 -12555
via12 5702 -12555
rect m2 1490 -12575 5702 -12535
via12 1490 -12555
rect m1 5614 -13221 5660 -12843
via12 5637 -13221
rect m1 28942 -13021 28988 -12843
via12 28965 -13021
rect m1 29051 -12711 32938 -12665
tie_gate 29083 -12656 -12903
rect m1 29060 -13021 29106 -12843
via12 29083 -13021
rect m1 32948 -13021 32994 -12843
via12 32971 -13021
rect m1 1470 -13121 1510 -12555
via12 1490 -13121
rect m1 1599 -13501 5476 -13455
tie_gate 1631 -13446 -13693
rect m1 1608 -13811 1654 -13633
via12 1631 -13811
rect m1 5486 -13811 5532 -13633
via12 5509 -13811
rect m1 5660 -13501 28862 -13455
rect m1 5672 -13501 5712 -13345
via12 5692 -13345
rect m2 1490 -13365 5692 -13325
via12 1490 -13345
rect m1 5604 -14111 5650 -13633
via12 5627 -14111
rect m1 28872 -14011 28918 -13633
via12 28895 -14011
rect m1 28981 -13501 32858 -13455
tie_gate 29013 -13446 -13693
rect m1 28990 -13811 29036 -13633
via12 29013 -13811
rect m1 32868 -13811 32914 -13633
via12 32891 -13811
rect m1 1470 -13911 1510 -13345
via12 1490 -13911
rect m1 1599 -14391 5476 -14345
tie_gate 1631 -14336 -14583
rect m1 1608 -14701 1654 -14523
via12 1631 -14701
rect m1 5486 -14701 5532 -14523
via12 5509 -14701
rect m1 5660 -14391 28862 -14345
rect m1 5672 -14391 5712 -14235
via12 5692 -14235
rect m2 1490 -14255 5692 -14215
via12 1490 -14235
rect m1 5604 -14901 5650 -14523
via12 5627 -14901
rect m1 28872 -14701 28918 -14523
via12 28895 -14701
rect m1 28981 -14391 32858 -14345
tie_gate 29013 -14336 -14583
rect m1 28990 -14701 29036 -14523
via12 29013 -14701
rect m1 32868 -14701 32914 -14523
via12 32891 -14701
rect m1 1470 -14801 1510 -14235
via12 1490 -14801

# channel tracks
rect m2 368 -4563 11049 -4523
via12 400 -4543
rect m2 16861 -4563 23119 -4523
rect m2 468 -4663 15819 -4623
via12 500 -4643
rect m2 568 -4763 27427 -4723
via12 600 -4743
rect m2 68 -4463 23769 -4423
via12 100 -4443
rect m2 1068 -4863 23377 -4823
via12 1100 -4843
rect m2 168 -8491 12982 -8451
via12 200 -8471
rect m2 268 -8591 10671 -8551
via12 300 -8571
rect m2 2609 -8991 12545 -8951
rect m2 368 -8691 11226 -8651
via12 400 -8671
rect m2 468 -8791 12803 -8751
via12 500 -8771
rect m2 568 -8891 13381 -8851
via12 600 -8871
rect m2 68 -8391 12404 -8351
via12 100 -8371
rect m2 -32 -8291 13123 -8251
via12 0 -8271
rect m2 168 -9781 5839 -9741
via12 200 -9761
rect m2 768 -9881 30187 -9841
via12 800 -9861
rect m2 68 -9681 1522 -9641
via12 100 -9661
rect m2 -32 -9581 34363 -9541
via12 0 -9561
rect m2 668 -10671 30187 -10631
via12 700 -10651
rect m2 768 -10771 5839 -10731
via12 800 -10751
rect m2 68 -10571 1522 -10531
via12 100 -10551
rect m2 -32 -10471 34363 -10431
via12 0 -10451
rect m2 668 -11561 5839 -11521
via12 700 -11541
rect m2 68 -11461 1522 -11421
via12 100 -11441
rect m2 -32 -11361 34363 -11321
via12 0 -11341
rect m2 268 -12351 5669 -12311
via12 300 -12331
rect m2 868 -12451 28997 -12411
via12 900 -12431
rect m2 68 -12251 1522 -12211
via12 100 -12231
rect m2 -32 -12151 33003 -12111
via12 0 -12131
rect m2 868 -13241 5669 -13201
via12 900 -13221
rect m2 68 -13141 1522 -13101
via12 100 -13121
rect m2 -32 -13041 33003 -13001
via12 0 -13021
rect m2 968 -14031 28927 -13991
via12 1000 -14011
rect m2 68 -13931 1522 -13891
via12 100 -13911
rect m2 1068 -14131 5659 -14091
via12 1100 -14111
rect m2 -32 -13831 32923 -13791
via12 0 -13811
rect m2 968 -14921 5659 -14881
via12 1000 -14901
rect m2 68 -14821 1522 -14781
via12 100 -14801
rect m2 -32 -14721 32923 -14681
via12 0 -14701

# trunks
rect m1 168 -9793 232 -8439
rect m1 268 -12363 332 -8539
rect m1 368 -8703 432 -4511
rect m1 468 -8803 532 -4611
rect m1 568 -8903 632 -4711
rect m1 668 -11573 732 -10619
rect m1 768 -10783 832 -9829
rect m1 868 -13253 932 -12399
rect m1 968 -14933 1032 -13979
rect m1 68 -14833 132 172
rect m1 1068 -14143 1132 -4811
rect m1 -32 -15073 32 -5701

# guard rings and well
rect nwell 35 -5148 34765 305
guard_ring_p 0 -15141 34700 -5633 {-9033 -9923 -10813 -11603 -12493 -13283 -14173}
guard_ring_n 100 -5083 34700 240 {}
ring_tie 0 -15041 -5733
ring_tie 100 -4983 140

# ports
port_label VDD 1 100 140 m1
port_label VSS 2 0 -5733 m1
port_label VREF 3 1100 -4843 m1

resumeall
select top cell
puts "BORTUNE-BBOX [box values] planned -32 -15170 34765 305"
drc on
cd build/mag
writeall force
gds write ../gds/vref500.gds
quit -noprompt
