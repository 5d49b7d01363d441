load dialtune_switch -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# DEVICE
# 40 fingers of 25 um at a pitch of 0.83 um, guard ring centred on x = 0, 35.5 and
# y = 0, 31.74. The ring is pushed 3 um from the gate rows to leave room for wide gate straps.
box values 0 0 0 0
magic::gencell sg13g2::sg13_hv_nmos m1 w 25 l 0.45 nf 40 guard 1 conn_gates 1 viagate 0 \
    set_x_to_guard 1 set_y_to_guard 3
select clear

# Magic leaves the thick oxide open over the gate straps, which leaves an oxide ring
# narrower than TGO.f around the guard ring. The hint closes it.
units microns
property MASKHINTS_THKOX "-0.43 -0.43 35.93 32.16"

set pitch 0.83
set strip_left 1.05
set strip_bottom 3.40

# GATE STRAPS
# Both poly rows get M1 and M2 straps 2.6 um wide, joined by M2 runners over the ring sides.
# The gate is reached on M2 at the lower left, below the drain frame.
foreach {m1_bottom m1_top m2_bottom m2_top} {0.60 3.23 0.60 3.19  28.51 31.14 28.55 31.14} {
    rect m1 0.50 $m1_bottom 35.00 $m1_top
    rect m2 -1.20 $m2_bottom 36.70 $m2_top
    rect via1 0.60 [expr {$m2_bottom + 0.10}] 34.90 [expr {$m2_top - 0.10}]
}
rect m2 -1.20 0.60 0.80 31.14
rect m2 34.70 0.60 36.70 31.14
rect m2 -14.30 0.60 -1.20 3.19

# DRAIN AND SOURCE BANDS ON M3
# Five source bars with three via2 rows each and four drain bands cross the strips. Even
# strips are the source, so the drain has the 20 inner strips and the smaller junction.
set bar 1.12
set band 4.355
set space 0.24
set row_pitch [expr {$bar + 2 * $space + $band}]
set band_bottom [expr {$strip_bottom + $bar + $space}]
for {set row 0} {$row < 5} {incr row} {
    set y [expr {$strip_bottom + $row * $row_pitch}]
    rect m3 0.95 $y 34.55 [expr {$y + $bar}]
    for {set k 0} {$k <= 40} {incr k 2} {
        set x [expr {$strip_left + $k * $pitch}]
        rect via2 $x [expr {$y + 0.05}] [expr {$x + 0.20}] [expr {$y + $bar - 0.05}]
    }
    if {$row == 4} break
    set y [expr {$y + $bar + $space}]
    rect m3 -14.30 $y 49.80 [expr {$y + $band}]
    for {set k 1} {$k < 40} {incr k 2} {
        set x [expr {$strip_left + $k * $pitch}]
        rect via2 $x [expr {$y + 0.05}] [expr {$x + 0.20}] [expr {$y + $band - 0.05}]
    }
}

# DRAIN FRAME
# Every band is fed from both ends, so each side bus and each half of the top bar carries
# half of the 60 mA peak. M3, M4 and M5 are stacked 15 um wide to keep the frame near
# 0.05 ohm. M4 and M5 keep the 0.6 um wide-metal space from the source stripes.
foreach {layer inner_left inner_right} {m3 0.70 34.80  m4 0.35 35.15  m5 0.35 35.15} {
    rect $layer -14.30 $band_bottom $inner_left 46.50
    rect $layer $inner_right $band_bottom 49.80 46.50
    rect $layer -14.30 31.50 49.80 46.50
}
foreach via {via3 via4} {
    rect $via -14.25 [expr {$band_bottom + 0.05}] 0.30 46.45
    rect $via 35.20 [expr {$band_bottom + 0.05}] 49.75 46.45
    rect $via 0.30 31.55 35.20 46.45
}

# SOURCE STRIPES ON M4 AND M5
# Four stripes of 7.95 um carry a quarter of the current each down to the vss bar below
# the ring. Stripes keep every plate under the 30 um width that would need slits.
set stripes {0.95 8.90  9.50 17.45  18.05 26.00  26.60 34.55}
foreach {x1 x2} $stripes {
    rect m4 $x1 0.30 $x2 28.40
    rect m5 $x1 0.30 $x2 28.40
}
rect m4 0.95 -15.00 34.55 0.30
rect m5 0.95 -15.00 34.55 0.30
foreach {x1 x2} $stripes {
    for {set row 0} {$row < 5} {incr row} {
        set y [expr {$strip_bottom + $row * $row_pitch}]
        rect via3 [expr {$x1 + 0.05}] [expr {$y + 0.05}] [expr {$x2 - 0.05}] [expr {$y + $bar - 0.05}]
    }
    rect via4 [expr {$x1 + 0.05}] 0.40 [expr {$x2 - 0.05}] 28.35
}
rect via4 1.00 -14.95 34.50 -0.35

# SUBSTRATE TIE
# The bottom side of the guard ring is stacked up to the vss bar.
rect m1 1.05 -0.30 34.45 0.30
rect m2 1.05 -0.30 34.45 0.30
rect m3 1.05 -0.30 34.45 0.30
rect via1 1.10 -0.25 34.40 0.25
rect via2 1.10 -0.25 34.40 0.25
rect via3 1.10 -0.25 34.40 0.25

# PORTS
foreach {port layer x y} {drain m5 17.75 39.00  gate m2 -7.00 1.90  vss m5 17.75 -7.50} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    select area label
    port make
}
select clear

save dialtune_switch
gds write dialtune_switch.gds
quit -noprompt
