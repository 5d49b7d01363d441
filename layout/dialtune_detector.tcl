drc off
snap internal

# SIZES
set res_w 2.0
set res_l 16.0
set top_leg 8.12

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

# A via is painted as its whole landing area (cut plus border), and Magic writes the cuts.
proc cut {type x y {w 0.2} {h 0.2}} {
    set dx [expr {$w / 2.0}]
    set dy [expr {$h / 2.0}]
    rect $type [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Stack from metal lo to metal hi (1 to 4), with 0.4 um landing pads.
proc stack {x y lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect m$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        cut via$m $x $y
    }
}

proc hwire {layer y x0 x1 {w 0.26}} {
    rect $layer [expr {min($x0, $x1) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x0, $x1) + $w / 2.0}] [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 {w 0.26}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y0, $y1) + $w / 2.0}]
}

proc ptap {x0 x1 y} {
    rect psd [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
    rect psc $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect m1 [expr {$x0 - 0.1}] [expr {$y - 0.3}] [expr {$x1 + 0.1}] [expr {$y + 0.3}]
}

proc ntap {x0 x1 y} {
    rect nsd [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
    rect nsc $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect m1 [expr {$x0 - 0.1}] [expr {$y - 0.3}] [expr {$x1 + 0.1}] [expr {$y + 0.3}]
}

# Top plate of the capacitor at xc out on TopMetal1 to a Metal5 island at x, with the
# TopVia1 at y and a Via4 below it. from is how far the TopMetal1 starts from xc.
proc island {xc x y from} {
    set dir [expr {$x > $xc ? 1 : -1}]
    rect m6 [expr {$xc + $dir * $from}] [expr {$y - 0.82}] [expr {$x + $dir * 0.82}] [expr {$y + 0.82}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 1.3}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    cut via5 $x $y 0.62 0.62
    cut via4 $x [expr {$y - 0.95}] 0.4 0.4
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make
    select clear
}

# TRACKS
# A track is a metal2 line 0.26 um tall. Its length is set once every strip, gate and
# metal3 link on it is known, so it is drawn last.
proc track {key y {sym 0}} {
    set ::track_y($key) $y
    set ::track_x($key) {}
    set ::track_sym($key) $sym
}

# Tracks of one channel, listed from the farthest to the nearest to the devices. They all
# span the same width on both sides, so a metal3 line crosses every one or none.
proc channel {y step keys} {
    foreach key $keys {
        track $key $y $keys
        set y [expr {$y + $step}]
    }
}

# Cross-coupled gate tracks keep their own length. The layout is mirrored about x = 0,
# so each is already the mirror image of its partner.
proc own {args} {
    foreach key $args {
        set ::track_sym($key) 0
    }
}

proc touch {key x} {
    lappend ::track_x($key) $x
}

proc draw_tracks {} {
    foreach key [array names ::track_y] {
        set xs $::track_x($key)
        if {[llength $xs] == 0} continue
        set group $::track_sym($key)
        if {$group ne "0"} {
            if {$group eq "1"} { set group [list $key] }
            set reach 0
            foreach member $group {
                foreach x $::track_x($member) {
                    set reach [expr {max($reach, abs($x))}]
                }
            }
            set xs [list [expr {-$reach}] $reach]
        }
        set y $::track_y($key)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }
}

# metal3 link across tracks at x, with via2 on each
proc link {x keys {ends {}}} {
    set ys $ends
    foreach key $keys {
        set y $::track_y($key)
        lappend ys $y
        cut via2 $x $y
        touch $key $x
    }
    rect m3 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# DEVICES
# Kit cells are made with gencell_makecell and placed with getcell, because gencell itself
# needs the box tool, which a batch run lacks. The generator's w is per finger.
proc fet {type w l nf side} {
    set key "$type $w $l $nf $side"
    if {![info exists ::fets($key)]} {
        set top [expr {$side eq "top"}]
        set ::fets($key) [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf \
            topc $top botc [expr {1 - $top}] conn_gates [expr {$nf > 1}] \
            viasrc 0 viadrn 0 viagate 0]
    }
    return $::fets($key)
}

# One device of a row. The row's gate side faces its gate tracks and the other side its
# source and drain tracks. edge is the diffusion edge on the gate side, shared by the row.
# strips lists the net of each source or drain strip from the left. sd and gates map each net
# to a track key, or to a metal1 rail given as "rail Y".
proc device {type w l nf side x edge strips gate sd gates} {
    set pitch [expr {$l + 0.38}]
    set dir [expr {$side eq "top" ? 1 : -1}]
    place [fet $type $w $l $nf $side] $x [expr {$edge - $dir * ($w / 2.0 - 0.095)}]
    set far [expr {$edge - $dir * ($w - 0.1)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set target [dict get $sd [lindex $strips $k]]
        if {[lindex $target 0] eq "rail"} {
            vwire m1 $xs $far [lindex $target 1]
        } else {
            set y $::track_y($target)
            vwire m1 $xs $far [expr {$y - $dir * 0.1}]
            cut via1 $xs $y
            touch $target $xs
        }
    }
    set target [dict get $gates $gate]
    if {[lindex $target 0] eq "rail"} {
        set y [lindex $target 1]
        rect m1 [expr {$x - 0.13}] [expr {$edge + $dir * 0.14}] [expr {$x + 0.13}] $y
    } else {
        set y $::track_y($target)
        rect m1 [expr {$x - 0.13}] [expr {$edge + $dir * 0.14}] [expr {$x + 0.13}] [expr {$y + $dir * 0.23}]
        cut via1 $x $y
        touch $target $x
    }
}

set rhigh [magic::gencell_makecell sg13g2::rhigh w $res_w l $res_l bar 0 guard 0 vias 0]
set cbig [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8]
set ctop [magic::gencell_makecell sg13g2::cap_cmim w $top_leg l $top_leg]
set chold [magic::gencell_makecell sg13g2::cap_cmim w 5.6 l 5.6]

load dialtune_detector

# DIVIDER RESISTORS
# Ten straight units in a row: dummies at both ends, the drain string (D) and the replica
# string (R) common-centroid as D R R D D R R D. Unit k: top net, bottom net.
set rpitch [expr {$res_w + 1.0}]
set ytop 0.0
set ybot [expr {-($res_l + 0.48)}]
set yres [expr {($ytop + $ybot) / 2.0}]
proc rx {k} { expr {($k - 4.5) * $::rpitch} }
for {set k 0} {$k <= 9} {incr k} {
    place $rhigh [rx $k] $yres
}
set half [expr {$res_w / 2.0 - 0.02}]
proc pad_m1 {k0 k1 y} {
    rect m1 [expr {[rx $k0] - $::half}] [expr {$y - 0.145}] [expr {[rx $k1] + $::half}] [expr {$y + 0.145}]
}
proc pad_m2 {k0 k1 y} {
    rect m2 [expr {[rx $k0] - 0.15}] [expr {$y - 0.15}] [expr {[rx $k1] + 0.15}] [expr {$y + 0.15}]
    foreach k [list $k0 $k1] {
        cut via1 [rx $k] $y
        rect m1 [expr {[rx $k] - 0.13}] [expr {$y - 0.2}] [expr {[rx $k] + 0.13}] [expr {$y + 0.2}]
    }
}

# top ends: drain on unit 1, rtop2 over dtop2, vss on units 0 2 7 8 9
pad_m1 4 5 $ytop
pad_m2 3 6 $ytop
pad_m1 7 8 $ytop
set railtop [expr {$ytop + 1.2}]
set railbot [expr {$ybot - 1.6}]
ptap [expr {[rx 0] - 0.5}] [expr {[rx 9] + 0.5}] $railtop
ptap [expr {[rx 0] - 0.5}] [expr {[rx 9] + 0.5}] $railbot
foreach k {0 2 7 8 9} {
    vwire m1 [rx $k] $ytop $railtop 0.3
}
foreach k {0 9} {
    vwire m1 [rx $k] $ybot $railbot 0.3
}

# bottom ends: dtop1 over rtop1, tapd over tapr
pad_m2 1 4 $ybot
pad_m1 2 3 $ybot
pad_m2 5 8 $ybot
pad_m1 6 7 $ybot

# taps leave downward on metal3
set xtapd [rx 5]
set xtapr [expr {([rx 6] + [rx 7]) / 2.0}]
set ytapout [expr {$ybot - 2.4}]
vwire m1 $xtapr $ybot [expr {$ybot - 0.65}]
stack $xtapr [expr {$ybot - 0.65}] 1 3
vwire m3 $xtapr [expr {$ybot - 0.65}] $ytapout
cut via2 $xtapd $ybot
vwire m3 $xtapd $ybot $ytapout

# DIVIDER CAPACITORS
# Drain side on the left, replica mirrored on the right. Top to bottom: top leg and two bottom
# leg units. The top leg is a little larger than the units because the tap wiring itself
# completes the bottom leg. Bottom plates of the bottom legs go to vss on the outer side, and
# every other plate reaches its tap line on metal4 between the column and the resistors.
set xcap [expr {5.0 * $rpitch + 1.8 + 4.6}]
set ycap1 [expr {$ytop + 2.0}]
set ycap2 [expr {$ycap1 - 11.5}]
set ycap3 [expr {$ycap2 - 11.5}]
set xline [expr {$xcap - 5.5}]
set xouter [expr {$xcap + 5.5}]

foreach side {-1 1} {
    set xc [expr {$side * $xcap}]
    set in [expr {-$side}]
    place $ctop $xc $ycap1
    place $cbig $xc $ycap2
    place $cbig $xc $ycap3

    # top leg: bottom plate to the tap line
    set xl [expr {$side * $xline}]
    rect m5 [expr {$xc + $in * 4.0}] [expr {$ycap1 - 3.0}] [expr {$xl + $in * 0.5}] [expr {$ycap1 - 2.0}]
    cut via4 $xl [expr {$ycap1 - 2.5}] 0.4 0.4

    # top leg: top plate out to the drain (or vss) island
    island $xc $xl [expr {$ycap1 + 2.5}] 3.0
    rect m4 [expr {$xl - 0.3}] [expr {$ycap1 + 1.25}] [expr {$xl + 0.3}] [expr {$ycap1 + 1.85}]

    # bottom legs: top plates to the tap line, bottom plates to vss outside
    foreach {y half_plate} [list $ycap2 4.6 $ycap3 4.6] {
        set edge_top [expr {$half_plate - 0.8}]
        island $xc $xl $y 0.5
        set xo [expr {$side * $xouter}]
        rect m5 [expr {$xc - $in * ($half_plate - 0.1)}] [expr {$y - 0.5}] [expr {$xo - $in * 0.5}] [expr {$y + 0.5}]
        cut via4 $xo $y 0.4 0.4
    }
    vwire m4 $xl [expr {$ycap1 - 2.5}] [expr {$ycap3 - 0.95}] 0.6
    vwire m4 [expr {$side * $xouter}] $ycap2 $ycap3 0.6
}


# drain and replica tops reach units 1 and 8 on metal3
foreach side {-1 1} k {1 8} {
    set xl [expr {$side * $xline}]
    set y [expr {$ycap1 + 1.55}]
    cut via3 $xl $y
    hwire m3 $y [expr {min($xl, [rx $k]) - 0.1}] [expr {max($xl, [rx $k]) + 0.1}]
    stack [rx $k] $y 2 3
    vwire m2 [rx $k] $ytop $y 0.3
    cut via1 [rx $k] $ytop
    rect m1 [expr {[rx $k] - 0.13}] [expr {$ytop - 0.2}] [expr {[rx $k] + 0.13}] [expr {$ytop + 0.2}]
}

# HOLD SWITCHES
# Four 2 x 2 um units, A B B A for held and holdr, with a dummy at each end. The taps come
# down from the divider, the held nodes leave to the hold capacitors and the latch inputs.
# Each signal track lies between two vss tracks, and every track spans the same width on
# both sides, so the held and tap lines see the same neighbours.
channel [expr {$railbot - 0.8}] -0.5 {vss_t tapd vss_h0 tapr}
channel [expr {$railbot - 2.8}] -0.5 {vss_h1 held vss_h2 holdr vss_h3}
set edge [expr {$track_y(vss_h3) - 0.45 - 2.0}]
track strobe_hold [expr {$edge - 0.7}]
set railhold [expr {$edge - 1.5}]
ptap -8.0 8.0 $railhold
set sd [dict create tapd tapd tapr tapr held held holdr holdr vss vss_h3]
set gates [dict create strobe strobe_hold vss [list rail $railhold]]
foreach i {0 1 2 3 4 5} unit {dummy A B B A dummy} {
    set x [expr {($i - 2.5) * 2.6}]
    switch $unit {
        A { set strips {tapd held tapd}; set gate strobe }
        B { set strips {tapr holdr tapr}; set gate strobe }
        dummy { set strips {vss vss vss}; set gate vss }
    }
    device sg13_hv_nmos 2 0.45 2 bottom $x $edge $strips $gate $sd $gates

    # holdr strips run on past their track as far as the held strips reach
    if {$unit eq "B"} {
        vwire m1 $x $track_y(holdr) $track_y(held)
    }
}
link $xtapd {tapd} [list $ybot]
link $xtapr {tapr} [list [expr {$ybot - 0.65}]]
foreach side {-1 1} net {tapd tapr} {
    set xl [expr {$side * $xline}]
    set y $track_y($net)
    cut via2 $xl $y
    rect m3 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
    cut via3 $xl $y
    touch $net $xl
}
foreach x {-7.0 7.0} {
    link $x {vss_t vss_h0 vss_h1 vss_h2 vss_h3} [list $railbot $railhold]
    stack $x $railbot 1 3
    stack $x $railhold 1 3
}

# HOLD CAPACITORS
# Side by side under the switches. Each top plate drops on TopMetal1 to an island below its
# capacitor, and the held line runs on metal3 from the switch track through the island to
# the latch input. The bottom plates meet between the capacitors and go up to the rail.
set yhold [expr {$railhold - 1.0 - 3.4}]
set yisland [expr {$yhold - 4.2}]
set xheld 5.2
foreach side {-1 1} {
    set xc [expr {$side * 4.5}]
    set xi [expr {$side * $xheld}]
    place $chold $xc $yhold
    rect m6 [expr {$xi - 0.82}] [expr {$yisland - 0.82}] [expr {$xi + 0.82}] $yhold
    rect m5 [expr {$xi - 0.5}] [expr {$yisland - 1.3}] [expr {$xi + 0.5}] [expr {$yisland + 0.5}]
    cut via5 $xi $yisland 0.62 0.62
    cut via4 $xi [expr {$yisland - 0.95}] 0.4 0.4
    rect m4 [expr {$xi - 0.3}] [expr {$yisland - 1.25}] [expr {$xi + 0.3}] [expr {$yisland - 0.65}]
    cut via3 $xi [expr {$yisland - 0.95}]
}
rect m5 -1.5 [expr {$yhold - 0.5}] 1.5 [expr {$yhold + 0.5}]
cut via4 0 $yhold 0.4 0.4
vwire m4 0 $yhold $railhold 0.4
stack 0 $railhold 1 4

# STRONGARM
# Rows from the top: tail, input pair, PMOS regeneration, NMOS regeneration, reset, and the
# leg equalizer. The input pair is common-centroid with its strips turned so that a leg only
# faces the other leg or the tail. The cross-coupled pairs and the reset devices are mirror
# images, with the d side (legd, outr) on the left and the r side (legr, outd) on the right,
# so their tracks are split at x = 0. Full-width tracks sit between supply tracks.
set ysa [expr {$yisland - 2.2}]
ntap -9.0 9.0 $ysa
track tail_top [expr {$ysa - 0.8}] 1
set edge7 [expr {$ysa - 5.25}]
track strobe_tail [expr {$edge7 - 0.7}] 1
set strips {}
for {set k 0} {$k <= 12} {incr k} {
    lappend strips [expr {$k % 2 ? "tail" : "vlog"}]
}
device sg13_hv_pmos 4 0.45 12 bottom 0 $edge7 $strips strobe \
    [dict create tail tail_top vlog [list rail $ysa]] [dict create strobe strobe_tail]

# input pair
channel [expr {$edge7 - 1.3}] -0.5 {vlog_g0 held_gate vlog_g1 holdr_gate vlog_g2}
set edgep [expr {$track_y(vlog_g2) - 0.7}]
channel [expr {$edgep - 4.95}] 0.5 {vlog_c legr_pair vlog_b legd_pair vlog_a tail_pair}
set sd [dict create tail tail_pair legd legd_pair legr legr_pair vlog vlog_a]
set gates [dict create held held_gate holdr holdr_gate vlog vlog_g2]
set pattern {dummy A B B A A B B A A B B A dummy}
for {set i 0} {$i < 14} {incr i} {
    set x [expr {($i - 6.5) * 1.2}]
    switch [lindex $pattern $i] {
        A { set leg legd; set gate held }
        B { set leg legr; set gate holdr }
        dummy { set leg vlog; set gate vlog }
    }
    set source [expr {$leg eq "vlog" ? "vlog" : "tail"}]
    set strips [expr {$i % 2 ? [list $source $leg] : [list $leg $source]}]
    device sg13_lv_pmos 2 0.18 1 top $x $edgep $strips $gate $sd $gates

    # legd strips and holdr gates run on past their tracks as far as their partners reach,
    # so both sides of the pair cross the same tracks.
    set xleg [expr {$x + ($i % 2 ? 0.28 : -0.28)}]
    switch $leg {
        legd { vwire m1 $xleg $track_y(legd_pair) $track_y(legr_pair) }
        legr { vwire m1 $x $track_y(holdr_gate) $track_y(held_gate) }
    }
}

# PMOS regeneration
channel [expr {$track_y(vlog_c) - 0.5}] -0.5 {outd_pgate vlog_g3 outr_pgate vlog_g4}
own outd_pgate outr_pgate
set edger [expr {$track_y(vlog_g4) - 0.7}]
track legd_reg [expr {$edger - 2.45}]
track legr_reg [expr {$edger - 2.45}]
track outr_reg [expr {$edger - 2.95}]
track outd_reg [expr {$edger - 2.95}]
set railvlog [expr {$edger - 3.75}]
ntap -9.0 9.0 $railvlog
set sd [dict create legd legd_reg legr legr_reg outr outr_reg outd outd_reg vlog [list rail $railvlog]]
set gates [dict create outd outd_pgate outr outr_pgate vlog vlog_g4]
device sg13_lv_pmos 2 0.13 1 top -2.7 $edger {vlog vlog} vlog $sd $gates
device sg13_lv_pmos 2 0.13 2 top -1.2 $edger {legd outr legd} outd $sd $gates
device sg13_lv_pmos 2 0.13 2 top 1.2 $edger {legr outd legr} outr $sd $gates
device sg13_lv_pmos 2 0.13 1 top 2.7 $edger {vlog vlog} vlog $sd $gates
rect nwell -9.6 [expr {$railvlog - 0.55}] 9.6 [expr {$ysa + 0.55}]

# NMOS regeneration
channel [expr {$railvlog - 0.8}] -0.5 {vss_g0 outd_ngate vss_g1 outr_ngate vss_g2}
own outd_ngate outr_ngate
set edgen [expr {$track_y(vss_g2) - 0.7}]
track outr_nreg [expr {$edgen - 1.95}]
track outd_nreg [expr {$edgen - 1.95}]
set railsa [expr {$edgen - 2.75}]
ptap -9.0 9.0 $railsa
set sd [dict create outr outr_nreg outd outd_nreg vss [list rail $railsa]]
set gates [dict create outd outd_ngate outr outr_ngate vss vss_g2]
device sg13_lv_nmos 1.5 0.13 1 top -2.7 $edgen {vss vss} vss $sd $gates
device sg13_lv_nmos 1.5 0.13 2 top -1.2 $edgen {vss outr vss} outd $sd $gates
device sg13_lv_nmos 1.5 0.13 2 top 1.2 $edgen {vss outd vss} outr $sd $gates
device sg13_lv_nmos 1.5 0.13 1 top 2.7 $edgen {vss vss} vss $sd $gates

# reset
track legd_rst [expr {$railsa - 0.8}]
track legr_rst [expr {$railsa - 0.8}]
track outr_rst [expr {$railsa - 1.3}]
track outd_rst [expr {$railsa - 1.3}]
set edges [expr {$railsa - 3.25}]
track latchclk_rst [expr {$edges - 0.7}] 1
track vss_gr [expr {$edges - 1.2}] 1
set sd [dict create legd legd_rst legr legr_rst outd outd_rst outr outr_rst vss [list rail $railsa]]
set gates [dict create latchclk latchclk_rst vss vss_gr]
foreach x {-4.8 -3.2 -1.6 0 1.6 3.2 4.8} strips {{vss vss} {vss legd} {vss outr} {outr outd} {outd vss} {legr vss} {vss vss}} {
    set gate [expr {$strips eq {vss vss} ? "vss" : "latchclk"}]
    device sg13_hv_nmos 1.5 0.45 1 bottom $x $edges $strips $gate $sd $gates
}

# leg equalizer
set edgeq [expr {$edges - 1.9}]
track legd_eq [expr {$edgeq - 1.95}]
track legr_eq [expr {$edgeq - 1.95}]
set railrst [expr {$edgeq - 2.75}]
ptap -9.0 9.0 $railrst
set sd [dict create legd legd_eq legr legr_eq vss [list rail $railrst]]
foreach x {-2.4 0 2.4} strips {{vss vss} {legd legr} {vss vss}} {
    set gate [expr {$strips eq {vss vss} ? "vss" : "latchclk"}]
    device sg13_hv_nmos 1.5 0.45 1 top $x $edgeq $strips $gate $sd $gates
}

# StrongARM links
# Mirror partners get metal3 lines of the same length, so each crosses the same tracks.
link 0 {tail_top tail_pair}
foreach x {-7.2 7.2} {
    link $x {vlog_g0 vlog_g1 vlog_g2 vlog_a vlog_b vlog_c vlog_g3 vlog_g4} [list $railvlog]
    stack $x $railvlog 1 3
}
foreach x {-3.2 3.2} {
    link $x {vss_g0 vss_g1 vss_g2 vss_gr} [list $railsa]
    stack $x $railsa 1 3
}
set span [list $track_y(legd_pair) $track_y(legr_pair) $track_y(legd_eq)]
link -2.2 {legd_pair legd_reg legd_rst legd_eq} $span
link 2.2 {legr_pair legr_reg legr_rst legr_eq} $span
set span [list $track_y(held) $track_y(holdr) $track_y(held_gate) $track_y(holdr_gate)]
link -$xheld {held held_gate} $span
link $xheld {holdr holdr_gate} $span
# LATCH CLOCK
# Two sg13_hv inverters on vdrv, left of the StrongARM, NMOS on its reset rail.
set x0 -16.5
ptap -20.0 -9.0 $railrst
track latchclk_n [expr {$railrst + 0.8}]
track strobeb_n [expr {$railrst + 1.3}]
set edgeln [expr {$railrst + 4.75}]
track strobeb_g [expr {$edgeln + 0.7}]
track strobe_lc [expr {$edgeln + 1.2}]
set edgelp [expr {$edgeln + 1.9}]
track strobeb_p [expr {$edgelp + 4.45}]
track latchclk_p [expr {$edgelp + 4.95}]
set railvdrv [expr {$edgelp + 5.75}]
ntap -20.0 -13.0 $railvdrv
rect nwell -20.6 [expr {$edgelp - 0.62}] -12.4 [expr {$railvdrv + 0.55}]
set sd [dict create strobeb strobeb_p latchclk latchclk_p vdrv [list rail $railvdrv]]
set gates [dict create strobe strobe_lc strobeb strobeb_g]
device sg13_hv_pmos 3 0.45 2 bottom [expr {$x0 - 1.6}] $edgelp {vdrv strobeb vdrv} strobe $sd $gates
device sg13_hv_pmos 4 0.45 2 bottom [expr {$x0 + 1.6}] $edgelp {vdrv latchclk vdrv} strobeb $sd $gates
set sd [dict create strobeb strobeb_n latchclk latchclk_n vss [list rail $railrst]]
device sg13_hv_nmos 3 0.45 1 top [expr {$x0 - 1.6}] $edgeln {strobeb vss} strobe $sd $gates
device sg13_hv_nmos 2 0.45 2 top [expr {$x0 + 1.6}] $edgeln {vss latchclk vss} strobeb $sd $gates
link $x0 {strobeb_p strobeb_g strobeb_n}
link [expr {$x0 + 3.4}] {latchclk_p latchclk_n latchclk_rst}

# CLK LEVEL AND BUFFERS
# An sg13_hv inverter takes the strobe to vlog, then two lv inverters, right of the StrongARM.
set x0 16.5
ptap 9.0 20.0 $railrst
track clk_n [expr {$railrst + 0.8}]
track clkm_n [expr {$railrst + 1.3}]
track clkb_n [expr {$railrst + 1.8}]
set edgecn [expr {$railrst + 3.25}]
track clkm_g [expr {$edgecn + 0.7}]
track clkb_g [expr {$edgecn + 1.2}]
track strobe_ck [expr {$edgecn + 1.7}]
set edgecp [expr {$edgecn + 2.4}]
track clkb_p [expr {$edgecp + 4.45}]
track clkm_p [expr {$edgecp + 4.95}]
track clk_p [expr {$edgecp + 5.45}]
set railclk [expr {$edgecp + 6.25}]
ntap 13.0 20.0 $railclk
rect nwell 12.4 [expr {$edgecp - 0.62}] 20.6 [expr {$railclk + 0.55}]
set sd [dict create clkb clkb_p clkm clkm_p clk clk_p vlog [list rail $railclk]]
set gates [dict create strobe strobe_ck clkb clkb_g clkm clkm_g]
device sg13_hv_pmos 4 0.45 1 bottom [expr {$x0 - 2.0}] $edgecp {clkb vlog} strobe $sd $gates
device sg13_lv_pmos 1 0.13 1 bottom [expr {$x0 + 0.6}] $edgecp {clkm vlog} clkb $sd $gates
device sg13_lv_pmos 2 0.13 1 bottom [expr {$x0 + 2.2}] $edgecp {vlog clk} clkm $sd $gates
set sd [dict create clkb clkb_n clkm clkm_n clk clk_n vss [list rail $railrst]]
device sg13_hv_nmos 1 0.45 1 top [expr {$x0 - 2.0}] $edgecn {clkb vss} strobe $sd $gates
device sg13_lv_nmos 0.5 0.13 1 top [expr {$x0 + 0.6}] $edgecn {clkm vss} clkb $sd $gates
device sg13_lv_nmos 1 0.13 1 top [expr {$x0 + 2.2}] $edgecn {vss clk} clkm $sd $gates
link [expr {$x0 - 0.6}] {clkb_p clkb_g clkb_n}
link [expr {$x0 + 1.4}] {clkm_p clkm_g clkm_n}
link [expr {$x0 + 3.4}] {clk_p clk_n}

# SR LATCH
# Set and reset inverters, the two NAND gates and the output buffer with its dummy,
# mirror-symmetric about x = 0. Each column shares one gate line between its PMOS and NMOS.
set railsr [expr {$railrst - 1.2}]
ntap -6.0 6.0 $railsr
set ysr [expr {$railsr - 0.8}]
foreach key {decision_p q_p setb_p resetb_p qb_p qdummy_p} {
    track $key $ysr
}
set edgesp [expr {$ysr - 0.45 - 2.0}]
channel [expr {$edgesp - 0.7}] -0.5 {vlog_q0 q_g vlog_q1 qb_g vlog_q2}
track setb_g [expr {$edgesp - 3.2}]
track resetb_g [expr {$edgesp - 3.2}]
track outr_g [expr {$edgesp - 3.7}]
track outd_g [expr {$edgesp - 3.7}]
set edgesn [expr {$edgesp - 4.4}]
foreach key {decision_n nandq setb_n resetb_n nandqb qdummy_n} {
    track $key [expr {$edgesn - 2.45}]
}
track q_n [expr {$edgesn - 2.95}]
track qb_n [expr {$edgesn - 2.95}]
set railsrn [expr {$edgesn - 3.75}]
ptap -6.0 6.0 $railsrn
rect nwell -6.6 [expr {$edgesp - 0.31}] 6.6 [expr {$railsr + 0.55}]
set gates [dict create q q_g qb qb_g setb setb_g resetb resetb_g outr outr_g outd outd_g]
proc srx {c} { expr {$c < 0 ? ($c + 0.5) * 1.5 : ($c - 0.5) * 1.5} }
set sd [dict create decision decision_p q q_p setb setb_p resetb resetb_p qb qb_p qdummy qdummy_p \
    vlog [list rail $railsr]]
foreach c {-4 -3 -2 -1 1 2 3 4} w {2 2 2 0.6 0.6 2 2 2} \
    strips {{decision vlog} {vlog q} {q vlog} {setb vlog} {vlog resetb} {vlog qb} {qb vlog} {vlog qdummy}} \
    gate {q qb setb outr outd resetb q qb} {
    device sg13_lv_pmos $w 0.13 1 bottom [srx $c] $edgesp $strips $gate $sd $gates
}
set sd [dict create decision decision_n nandq nandq q q_n setb setb_n resetb resetb_n qb qb_n \
    nandqb nandqb qdummy qdummy_n vss [list rail $railsrn]]
foreach c {-4 -3 -2 -1 1 2 3 4} w {1 2 2 1 1 2 2 1} \
    strips {{decision vss} {vss nandq} {nandq q} {setb vss} {vss resetb} {qb nandqb} {nandqb vss} {vss qdummy}} \
    gate {q qb setb outr outd resetb q qb} {
    device sg13_lv_nmos $w 0.13 1 top [srx $c] $edgesn $strips $gate $sd $gates
}
link -1.5 {setb_p setb_g setb_n}
link 1.5 {resetb_p resetb_g resetb_n}
link -3.0 {q_p q_g q_n}
link 3.0 {qb_p qb_g qb_n}
link -4.5 {decision_p decision_n} [list [expr {$railsrn - 1.0}]]
link 4.5 {qdummy_p qdummy_n}
foreach x {-5.9 5.9} {
    link $x {vlog_q0 vlog_q1 vlog_q2} [list $railsr]
    stack $x $railsr 1 3
}
set span [list $track_y(outd_pgate) $track_y(outr_pgate) $track_y(outr_g)]
link -0.55 {outr_pgate outr_reg outr_ngate outr_nreg outr_rst outr_g} $span
link 0.55 {outd_pgate outd_reg outd_ngate outd_nreg outd_rst outd_g} $span

# SUPPLIES AND STROBE
# vss runs on metal4 at x = 0 and on the outer capacitor lines, the strobe on metal4 at
# x = -9.2 and 9.2, and vlog on metal4 at x = 8.2.
foreach y [list $railbot $railhold $railsa $railrst $railsrn] {
    stack 0 $y 1 4
}
vwire m4 0 $railbot $railsrn 0.6
foreach side {-1 1} {
    set xo [expr {$side * $xouter}]
    foreach y [list $railtop $railbot] {
        hwire m1 $y 0 $xo 0.6
        stack $xo $y 1 4
    }
    vwire m4 $xo $railtop $railbot 0.6
    vwire m4 $xo $railbot $ycap3 0.6
}
foreach side {-1 1} {
    set xs [expr {$side * 9.2}]
    stack $xs $track_y(strobe_hold) 2 4
    touch strobe_hold $xs
}
vwire m4 -9.2 $track_y(strobe_hold) $track_y(strobe_lc) 0.4
vwire m4 9.2 $track_y(strobe_hold) $track_y(strobe_ck) 0.4
foreach key {strobe_tail strobe_lc} {
    stack -9.2 $track_y($key) 2 4
    touch $key -9.2
}
stack 9.2 $track_y(strobe_tail) 2 4
stack 9.2 $track_y(strobe_ck) 2 4
touch strobe_ck 9.2
foreach y [list $ysa $railvlog $railsr $railclk] {
    stack 8.2 $y 1 4
}
hwire m1 $railsr 6.0 8.2 0.6
hwire m1 $railclk 8.2 13.0 0.6
hwire m1 $railvlog 8.2 9.0 0.6
hwire m1 $ysa 8.2 9.0 0.6
vwire m4 8.2 $ysa $railsr 0.6

# PORTS
pin drain m6 [expr {-$xcap - 1.0}] [expr {$ycap1 - 1.0}] [expr {-$xcap + 1.0}] [expr {$ycap1 + 1.0}]
pin strobe m4 -9.4 [expr {$track_y(strobe_hold) - 0.2}] -9.0 [expr {$track_y(strobe_hold) + 0.2}]
pin clk m3 19.77 [expr {$track_y(clk_n) - 0.2}] 20.03 [expr {$track_y(clk_n) + 0.2}]
pin decision m3 -4.63 [expr {$railsrn - 1.2}] -4.37 [expr {$railsrn - 0.8}]
pin vdrv m1 -20.0 [expr {$railvdrv - 0.3}] -19.0 [expr {$railvdrv + 0.3}]
pin vlog m4 7.9 [expr {$railsr - 0.3}] 8.5 [expr {$railsr + 0.3}]
pin vss m4 -0.3 [expr {$railsrn - 0.3}] 0.3 [expr {$railsrn + 0.3}]

draw_tracks

save dialtune_detector
gds write dialtune_detector.gds

# Magic writes rhigh without nSD and EXTBlock, which the kit's rules want equal to its pSD.
# KLayout copies the pSD of each resistor cell onto both layers.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        for layer, datatype in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(layer, datatype)).insert(cell.shapes(psd))
layout.write(sys.argv[1])
} dialtune_detector.gds
quit -noprompt
