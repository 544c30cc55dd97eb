# cml_div layout

# Work in build/layout, with coordinates in um
file mkdir build/layout
cd build/layout
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a via from metal1 to metal2, with the metal1 overlap vertical
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a via from metal2 to metal3
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Draw a horizontal metal2 bus with a via1 at each point
proc bus {y x1 x2 args} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    foreach x $args { via1 $x $y }
}

# Place a generated device with the centre of its bounding box at (x, y)
# gencell puts the lower left corner of Magic's bounding box at the cursor box, not the implants' corner.
proc device {name cx cy type params} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($cx * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($cy * 200 - ($y1 + $y2) / 2.0)}]
    move to [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    select clear
}

# Draw a substrate tap strip with its metal1 rail, from the axis out to x2
proc tap {y x2} {
    rect psubdiff 0 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali 0 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc 0.1 [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect viali 0.2 [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 0 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Join the top and bottom gate contacts of a device by a metal1 spine beside it
proc spine {x1 x2 ybot ytop top1 top2 bot1 bot2} {
    rect metal1 $x1 $ybot $x2 $ytop
    rect metal1 [expr {min($x1, $top1)}] [expr {$ytop - 0.23}] [expr {max($x2, $top2)}] $ytop
    rect metal1 [expr {min($x1, $bot1)}] $ybot [expr {max($x2, $bot2)}] [expr {$ybot + 0.23}]
}

# --- Latch ---------------------------------------------------------------------------------
# The latch is drawn once with x growing away from the loop's axis, and the divider places it twice.
cellname create cml_latch
load cml_latch

# Tail source M1: 12 fingers of 10/0.5, ib on the gate, sources to vss
set tail {w 10 l 0.5 nf 12 botc 0}
device m1 5.5 7.0 sky130_fd_pr__nfet_01v8 $tail

# Clock pair M2 (ck, st) and M3 (ckb, lt): 4 fingers of 10/0.15
set clock {w 10 l 0.15 nf 4}
device m2 3.0 19.0 sky130_fd_pr__nfet_01v8 $clock
device m3 8.0 19.0 sky130_fd_pr__nfet_01v8 $clock

# Track pair M4 (d), M5 (db) over st and hold pair M6 (q), M7 (qb) over lt: 2 fingers of 4/0.15
set pair {w 4 l 0.15 nf 2}
device m4 2.0 28.5 sky130_fd_pr__nfet_01v8 $pair
device m5 4.0 28.5 sky130_fd_pr__nfet_01v8 $pair
device m6 7.0 28.5 sky130_fd_pr__nfet_01v8 $pair
device m7 9.0 28.5 sky130_fd_pr__nfet_01v8 $pair

# Loads R2 (qb) near the axis and R1 (q) outside, the sizing sweep's 900 ohm point at ss
# Magic draws the body in 10 nm steps, so the sweep's 5.376 um is given as the 5.38 that it draws.
set load {w 2.85 l 5.38}
device r2 3.0 38.03 sky130_fd_pr__res_high_po_2p85 $load
device r1 8.0 38.03 sky130_fd_pr__res_high_po_2p85 $load

# Draw the rails and substrate taps, with vss up the outer edge to the tap between the clock and pair rows
# Both rails are 1.6 um wide because each carries the 2.4 mA of the two tails.
tap 0.4 11.2
tap 25.25 11.2
rect metal1 0 -0.8 11.2 0.8
rect metal1 10.8 0.4 11.2 25.25
rect metal1 0 43.56 10.0 45.16

# Wire the tail sources to vss, its drains to the tail bus and its gates to ib at the axis
foreach x {0.76 2.34 3.92 5.5 7.08 8.66 10.24} { rect metal1 [expr {$x - 0.115}] 0.8 [expr {$x + 0.115}] 1.845 }
bus 7.5 1.42 9.58 1.55 3.13 4.71 6.29 7.87 9.45
rect metal1 0 12.005 10.075 12.235
rect metal2 5.2 7.34 5.8 17.16

# Wire the clock pair's sources to the tail, its drains to st and lt, and its gate spines
bus 17.0 1.91 9.09 2.04 3.0 3.96 7.04 8.0 8.96
bus 21.0 2.39 3.61 2.52 3.48
bus 21.0 7.39 8.61 7.52 8.48
spine 1.42 1.72 13.61 24.39 3.865 3.865 1.42 3.385
spine 9.28 9.58 13.61 24.39 7.615 9.58 7.135 9.58

# Wire the pairs' sources to st and lt and their gate spines
bus 27.5 1.39 4.61 1.52 2.48 3.52 4.48
bus 27.5 6.39 9.61 6.52 7.48 8.52 9.48
rect metal2 2.84 20.84 3.16 27.66
rect metal2 7.84 20.84 8.16 27.66
spine 0.9 1.2 26.11 30.89 0.9 2.385 0.9 1.905
spine 4.8 5.1 26.11 30.89 4.095 5.1 3.615 5.1
spine 5.9 6.2 26.11 30.89 5.9 7.385 5.9 6.905
spine 9.8 10.1 26.11 30.89 9.095 10.1 8.615 10.1

# Join qb (drains of M4 and M6, gate of M7) and q (drains of M5 and M7, gate of M6)
bus 29.0 1.85 10.1 2.0 7.0 9.95
bus 29.5 3.85 9.15 4.0 9.0 6.05

# Tie the loads' lower ends to qb and q and their upper ends to avdd
rect metal2 2.34 29.0 2.66 34.3
via1 2.5 34.3
rect metal2 8.34 29.5 8.66 34.3
via1 8.5 34.3
rect metal1 1.595 42.74 4.405 43.56
rect metal1 6.595 42.74 9.405 43.56

# Bring d, db, qb and q up to metal3 for the loop's cross wires
via1 1.05 27.0
via2 1.05 27.0
via1 4.95 26.5
via2 4.95 26.5
via2 2.5 32.0
via2 8.5 32.0

# Keep the latch's bounding box for placing its copies
select top cell
lassign [box values] latch_x1 latch_y1 latch_x2 latch_y2
select clear
save cml_latch

# --- Divider -------------------------------------------------------------------------------
cellname create cml_div
load cml_div

# Place x1 (ck = ckp, output ip/in) right of the axis and x2 (ck = ckn, output qp/qn) flipped to its left
# Both latches are then mirror images about x = 0. getcell puts a cell's lower left corner at the box, so each
# copy is moved back onto the latch's own origin, and Magic refuses to place a copy on top of another.
box 0 0 0 0
getcell cml_latch
select cell cml_latch_0
move to $latch_x1 $latch_y1
select clear
box -30um 0 -30um 0
getcell cml_latch
select cell cml_latch_1
sideways
move to [expr {-$latch_x2}] $latch_y1
select clear

# Run ckp and ckn across both latches, each to one inner and one outer clock spine, so both see the same wire
bus 18.6 -9.75 9.75 1.57 -9.43
bus 19.4 -9.75 9.75 9.43 -1.57

# Cross the loop by metal3 risers from each output and input up to a metal2 track over the loads
proc cross {y xfrom yfrom xto yto} {
    via2 $xfrom $yfrom
    via2 $xto $yto
    rect metal3 [expr {$xfrom - 0.17}] $yfrom [expr {$xfrom + 0.17}] $y
    rect metal3 [expr {$xto - 0.17}] $yto [expr {$xto + 0.17}] $y
    via2 $xfrom $y
    via2 $xto $y
    rect metal2 [expr {min($xfrom, $xto) - 0.19}] [expr {$y - 0.16}] [expr {max($xfrom, $xto) + 0.19}] [expr {$y + 0.16}]
}
cross 36.0 -2.5 32.0 1.05 27.0
cross 36.8 2.5 32.0 -4.95 26.5
cross 37.6 8.5 32.0 -1.05 27.0
cross 38.4 -8.5 32.0 4.95 26.5

# Label the ports on metal in this cell, in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} {
    ckp metal2 -9.75 18.44 -9.25 18.76
    ckn metal2 9.25 19.24 9.75 19.56
    ip metal2 3.0 37.44 3.5 37.76
    in metal2 -1.0 36.64 -0.5 36.96
    qp metal2 -3.5 38.24 -3.0 38.56
    qn metal2 0.0 35.84 0.5 36.16
    ib metal1 -0.25 12.005 0.25 12.235
    avdd metal1 -0.5 43.56 0.5 44.36
    vss metal1 -0.5 0.0 0.5 0.8
} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr index]
}

# Write every cell and the GDS
writeall force
gds write cml_div.gds
quit -noprompt
