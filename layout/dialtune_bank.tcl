drc off
snap internal

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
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

proc ptap {x0 y0 x1 y1} {
    rect psd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect psc $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.1}] [expr {$y0 - 0.22}] [expr {$x1 + 0.1}] [expr {$y1 + 0.22}]
}

proc ntap {x0 y0 x1 y1} {
    rect nsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect nsc $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.1}] [expr {$y0 - 0.22}] [expr {$x1 + 0.1}] [expr {$y1 + 0.22}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICES
# Kit cells are made with gencell_makecell and placed with getcell, because gencell itself
# needs the box tool, which a batch run lacks. The generator's w is per finger.
proc mos {type w l args} {
    magic::gencell_makecell sg13g2::$type w $w l $l {*}$args viasrc 0 viadrn 0 viagate 0
}
set lvn [mos sg13_lv_nmos 0.5 0.13 topc 1 botc 0]
set lvp [mos sg13_lv_pmos 1 0.13 topc 0 botc 1]
set lsp [mos sg13_hv_pmos 1 1 topc 0 botc 1]
set hvn [mos sg13_hv_nmos 4 0.45 topc 1 botc 0]
set gtp [mos sg13_hv_pmos 8 0.45 topc 0 botc 1]
foreach bit {0 1 2 3 4} {
    set fingers [expr {2 << $bit}]
    set switch($bit) [mos sg13_hv_nmos 22 0.45 nf $fingers topc 0 botc 1 conn_gates 1]
}
set unit [magic::gencell_makecell sg13g2::cap_cmim w 6.3 l 6.3]
set fixed [magic::gencell_makecell sg13g2::cap_cmim w 9 l 9]

# CODE SLICE
# One bit: two vlog inverters, the cross-coupled level shifter and the gate inverter on vdrv.
# NMOS gate pads sit at y 5.5 and PMOS pads at y 10.6, so the nets run on metal3 tracks between them.
load dialtune_bank_slice

set padn 5.5
set padp 10.6
set jog 10.3
set track(off) 6.7
set track(on) 7.6
set track(shift) 8.5
set track(shift_n) 9.4

# column: x, nmos cell, nmos w, nmos contact offset, pmos cell, pmos w, pmos contact offset
set columns {
    A 1.0  lvn 0.5 0.255 lvp 1 0.255
    B 2.8  lvn 0.5 0.255 lvp 1 0.255
    L 7.4  hvn 4   0.415 lsp 1 0.69
    M 10.2 hvn 4   0.415 lsp 1 0.69
    G 12.8 hvn 4   0.415 gtp 8 0.415
}
# With one gate contact the generator shifts the diffusion 0.095 um away from it.
foreach {column x ncell nw noff pcell pw poff} $columns {
    set ny [expr {$padn - $nw / 2.0 - 0.125}]
    set py [expr {$padp + $pw / 2.0 + 0.125}]
    place [set $ncell] MN$column $x $ny
    place [set $pcell] MP$column $x $py
    set nlow [expr {$ny - 0.095 - $nw / 2.0 + 0.07}]
    set nhigh [expr {$ny - 0.095 + $nw / 2.0 - 0.07}]
    set plow [expr {$py + 0.095 - $pw / 2.0 + 0.07}]
    set phigh [expr {$py + 0.095 + $pw / 2.0 - 0.07}]

    # sources to the rails
    set ns [expr {$x + $noff}]
    set ps [expr {$x + $poff}]
    rect m1 [expr {$ns - 0.13}] 0.3 [expr {$ns + 0.13}] $nlow
    rect m1 [expr {$ps - 0.13}] $phigh [expr {$ps + 0.13}] 19.9

    # drains joined on metal2, with a jog where the contact offsets differ
    set nd [expr {$x - $noff}]
    set pd [expr {$x - $poff}]
    set drain($column) $nd
    cut via1 $nd [expr {($nlow + $nhigh) / 2.0}] 0.2 [expr {$nhigh - $nlow - 0.1}]
    cut via1 $pd [expr {($plow + $phigh) / 2.0}] 0.2 [expr {$phigh - $plow - 0.1}]
    rect m2 [expr {$nd - 0.1}] $nlow [expr {$nd + 0.1}] [expr {$jog + 0.1}]
    rect m2 [expr {$pd - 0.1}] [expr {$jog - 0.1}] [expr {$pd + 0.1}] $phigh
    rect m2 [expr {min($nd, $pd) - 0.1}] [expr {$jog - 0.1}] [expr {max($nd, $pd) + 0.1}] [expr {$jog + 0.1}]

    # gate pads out to the metal1 gate lines, clear of the drain lines
    set ngate($column) [expr {$ns + ($noff < 0.4 ? 0.06 : 0.0)}]
    set pgate($column) [expr {$ps + ($poff < 0.4 ? 0.06 : 0.0)}]
    rect m1 [expr {$x - 0.13}] [expr {$padn - 0.08}] [expr {$ngate($column) + 0.13}] [expr {$padn + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$padp - 0.08}] [expr {$pgate($column) + 0.13}] [expr {$padp + 0.08}]
}

# inverter gates run from pad to pad, level shifter gates stop at their tracks
proc gateline {x low high} {
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}
foreach column {A B G} {
    set gate($column) $ngate($column)
    gateline $gate($column) [expr {$padn - 0.08}] [expr {$padp + 0.08}]
}
gateline $ngate(L) [expr {$padn - 0.08}] [expr {$track(on) + 0.2}]
gateline $pgate(L) [expr {$track(shift) - 0.2}] [expr {$padp + 0.08}]
gateline $ngate(M) [expr {$padn - 0.08}] [expr {$track(off) + 0.2}]
gateline $pgate(M) [expr {$track(shift_n) - 0.2}] [expr {$padp + 0.08}]

# tracks: net, then the drain lines and gate lines on it
set nets [list \
    off     [list $drain(A)] [list $gate(B) $ngate(M)] \
    on      [list $drain(B)] [list $ngate(L)] \
    shift   [list $drain(M)] [list $pgate(L)] \
    shift_n [list $drain(L)] [list $pgate(M) $gate(G)]]
foreach {net drains gates} $nets {
    set y $track($net)
    set xs [concat $drains $gates]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    foreach d $drains { stack $d $y 2 3 }
    foreach g $gates { stack $g $y 1 3 }
}

# code input down and switch gate up on metal4
stack $gate(A) 6.0 1 4
rect m4 [expr {$gate(A) - 0.2}] -1.5 [expr {$gate(A) + 0.2}] 6.0
stack $drain(G) 10.0 2 4
rect m4 [expr {$drain(G) - 0.2}] 10.0 [expr {$drain(G) + 0.2}] 24.0

# rails, taps and wells
set width 16.2
rect m1 0 0 $width 0.6
ptap 0.3 0.22 [expr {$width - 0.3}] 0.38
rect nwell 0.0 9.9 3.8 20.6
rect nwell 5.7 9.9 14.2 20.6
rect m1 0.2 19.6 3.6 20.2
ntap 0.4 19.82 3.4 19.98
rect m1 5.9 19.6 14.0 20.2
ntap 6.1 19.82 13.8 19.98

# rails up to the supply buses
stack 1.9 19.9 1 2
rect m2 1.8 19.7 2.0 21.4
stack 1.9 21.4 2 3
stack 9.0 19.9 1 2
rect m2 8.9 19.7 9.1 22.8
stack 9.0 22.8 2 3

# TOP CELL
load dialtune_bank

# LOGIC ROW
# Slices run in the order of the switches above them.
set slicex 8.0
set order {4 1 0 2 3}
foreach bit $order {
    set left($bit) $slicex
    place dialtune_bank_slice slice$bit $slicex 0
    set slicex [expr {$slicex + $width}]
}
set logicright $slicex
rect m3 1.0 21.0 $logicright 21.8
rect m3 1.0 22.4 $logicright 23.2

# SWITCH ROW
# Sources (even strips) go down to the tap strip on a metal2 plate, drains (odd strips) up on a metal2 bar.
set swy 41.625
set padsw [expr {$swy - 11.125}]
set stripbottom [expr {$swy + 0.095 - 10.93}]
set striptop [expr {$swy + 0.095 + 10.93}]
array set swx {4 22.0 0 41.0 1 47.0 2 62.0 3 82.0}
array set dropx {4 23.0 0 41.0 1 47.0 2 62.0 3 82.0}
foreach bit {0 1 2 3 4} {
    set fingers [expr {2 << $bit}]
    set x0 $swx($bit)
    place $switch($bit) MS$bit $x0 $swy
    set first [expr {$x0 - $fingers * 0.415}]
    set last [expr {$x0 + $fingers * 0.415}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$first + $k * 0.83}]
        if {$k % 2 == 0} {
            cut via1 $xs [expr {$stripbottom + 1.1}] 0.2 1.8
        } else {
            cut via1 $xs [expr {$striptop - 1.1}] 0.2 1.8
        }
    }
    rect m2 [expr {$first - 0.15}] 29.1 [expr {$last + 0.15}] [expr {$stripbottom + 2.1}]
    rect m2 [expr {$first - 0.15}] [expr {$striptop - 2.1}] [expr {$last + 0.15}] $striptop
    cut via1 $x0 29.3 [expr {$last - $first}] 0.2

    # gate bar out to the left
    set gx [expr {$first - 1.05}]
    rect m1 $gx [expr {$padsw - 0.08}] [expr {$first + 0.415}] [expr {$padsw + 0.08}]
    rect m1 [expr {$gx - 0.2}] [expr {$padsw - 0.32}] [expr {$gx + 0.2}] [expr {$padsw + 0.08}]
    stack $gx [expr {$padsw - 0.12}] 1 4
    set gatestack($bit) $gx

    # drain up to metal4
    stack $dropx($bit) [expr {$striptop - 1.0}] 2 4
}
ptap 1.0 29.22 [expr {$logicright + 8.0}] 29.38
ptap 1.0 53.62 [expr {$logicright + 8.0}] 53.78

# GATE JOGS
set jog 24.0
foreach bit $order {
    set from [expr {$left($bit) + 12.385}]
    set to $gatestack($bit)
    rect m4 [expr {$from - 0.2}] 23.5 [expr {$from + 0.2}] [expr {$jog + 0.2}]
    rect m3 [expr {min($from, $to) - 0.2}] [expr {$jog - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$jog + 0.2}]
    stack $from $jog 3 4
    stack $to $jog 3 4
    rect m4 [expr {$to - 0.2}] $jog [expr {$to + 0.2}] [expr {$padsw - 0.12}]
    set jog [expr {$jog + 0.8}]
}

# CAPACITOR ARRAY
# 8 by 4 units in the core with a ring of dummies. The binary groups are symmetric about
# the array centre: MSB in columns 0 2 5 7, bit 3 in columns 1 6, bits 2 1 0 in columns 3 4.
# Columns 3 and 4 sit apart, so that their units reach tracks in the channel between them.
proc colx {c} { expr {11.75 + ($c + 1) * 9.0 + ($c >= 4 ? 4.6 : 0.0)} }
proc rowy {r} { expr {77.25 + ($r + 1) * 9.0} }
set channel [expr {([colx 3] + [colx 4]) / 2.0}]
array set trackx [list 0 [expr {$channel - 1.65}] 1 [expr {$channel - 0.55}] 2 [expr {$channel + 0.55}] vss [expr {$channel + 1.65}]]
array set colbit {0 4 1 3 2 4 5 4 6 3 7 4}
array set mixed {3,0 2 3,1 1 3,2 0 3,3 2 4,0 2 4,1 vss 4,2 1 4,3 2}

# vss ring on metal5, joined to the spine at the lower left
rect m5 4.0 69.5 105.1 71.5
rect m5 4.0 128.0 105.1 130.0
rect m5 4.0 69.5 6.0 130.0
rect m5 103.1 69.5 105.1 130.0
rect m5 1.0 69.5 6.0 71.5

# Dummies short their plates on a TopVia1 in a tab and join the ring or the vss track.
proc tie {x y dir} {
    switch $dir {
        down  { rect m5 [expr {$x - 0.5}] [expr {$y - 5.75}] [expr {$x + 0.5}] [expr {$y - 3.75}]
                cut via5 $x [expr {$y - 4.75}] 0.62 0.62
                rect m6 [expr {$x - 0.82}] [expr {$y - 5.45}] [expr {$x + 0.82}] [expr {$y - 2.95}] }
        up    { rect m5 [expr {$x - 0.5}] [expr {$y + 3.75}] [expr {$x + 0.5}] [expr {$y + 5.75}]
                cut via5 $x [expr {$y + 4.75}] 0.62 0.62
                rect m6 [expr {$x - 0.82}] [expr {$y + 2.95}] [expr {$x + 0.82}] [expr {$y + 5.45}] }
        left  { rect m5 [expr {$x - 5.75}] [expr {$y - 0.5}] [expr {$x - 3.75}] [expr {$y + 0.5}]
                cut via5 [expr {$x - 4.75}] $y 0.62 0.62
                rect m6 [expr {$x - 5.45}] [expr {$y - 0.82}] [expr {$x - 2.95}] [expr {$y + 0.82}] }
        right { rect m5 [expr {$x + 3.75}] [expr {$y - 0.5}] [expr {$x + 5.75}] [expr {$y + 0.5}]
                cut via5 [expr {$x + 4.75}] $y 0.62 0.62
                rect m6 [expr {$x + 2.95}] [expr {$y - 0.82}] [expr {$x + 5.45}] [expr {$y + 0.82}] }
    }
}

for {set c -1} {$c <= 8} {incr c} {
    for {set r -1} {$r <= 4} {incr r} {
        set x [colx $c]
        set y [rowy $r]
        place $unit CU[expr {$c + 1}]_[expr {$r + 1}] $x $y
        if {$r == -1} { tie $x $y down } elseif {$r == 4} { tie $x $y up } \
        elseif {$c == -1} { tie $x $y left } elseif {$c == 8} { tie $x $y right } \
        elseif {[info exists mixed($c,$r)]} {
            set net $mixed($c,$r)
            set t $trackx($net)
            if {$c == 3} {
                rect m5 [expr {$x + 3.75}] [expr {$y - 0.5}] [expr {$t + 0.4}] [expr {$y + 0.5}]
            } else {
                rect m5 [expr {$t - 0.4}] [expr {$y - 0.5}] [expr {$x - 3.75}] [expr {$y + 0.5}]
            }
            cut via4 $t $y 0.4 0.6
            if {$net eq "vss"} {
                cut via5 [expr {$x - 4.55}] $y 0.62 0.62
                rect m6 [expr {$x - 5.25}] [expr {$y - 0.82}] [expr {$x - 2.95}] [expr {$y + 0.82}]
            } else {
                cut via6 $x $y 4.9 4.9
            }
        } else {
            cut via6 $x $y 4.9 4.9
        }
    }
}

# pure columns: plates bridged on metal5, one metal4 exit under the bottom dummies
foreach c {0 1 2 5 6 7} {
    set x [colx $c]
    for {set r 0} {$r < 3} {incr r} {
        rect m5 [expr {$x - 1.0}] [expr {[rowy $r] + 3.75}] [expr {$x + 1.0}] [expr {[rowy [expr {$r + 1}]] - 3.75}]
    }
    set exit($c) [expr {[rowy 0] - 4.25}]
    rect m5 [expr {$x - 0.6}] [expr {$exit($c) - 0.35}] [expr {$x + 0.6}] [expr {[rowy 0] - 3.75}]
    cut via4 $x $exit($c) 1.0 0.4
}

# channel tracks
set top(0) [rowy 2]
set top(1) [rowy 2]
set top(2) [rowy 3]
rect m4 [expr {$trackx(vss) - 0.3}] 70.0 [expr {$trackx(vss) + 0.3}] [expr {[rowy 1] + 0.3}]
cut via4 $trackx(vss) 70.5 0.4 0.6

# BOTTOM PLATE BUSES
# bit: bus y low, bus y high
array set bus {4 {55.5 59.5} 3 {60.3 63.3} 2 {64.1 65.1} 1 {65.9 66.9} 0 {67.7 68.7}}
foreach bit {0 1 2 3 4} {
    lassign $bus($bit) low high
    set mid [expr {($low + $high) / 2.0}]
    set xs [list $dropx($bit)]
    if {$bit <= 2} {
        set t $trackx($bit)
        rect m4 [expr {$t - 0.3}] $low [expr {$t + 0.3}] [expr {$top($bit) + 0.3}]
        cut via3 $t $mid 0.4 [expr {$high - $low - 0.2}]
        lappend xs $t
    } else {
        foreach c [array names colbit] {
            if {$colbit($c) != $bit} continue
            set x [colx $c]
            rect m4 [expr {$x - 0.6}] $low [expr {$x + 0.6}] [expr {$exit($c) + 0.2}]
            cut via3 $x $mid 1.0 [expr {$high - $low - 0.2}]
            lappend xs $x
        }
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.7}] $low [expr {[tcl::mathfunc::max {*}$xs] + 0.7}] $high
    set d $dropx($bit)
    rect m4 [expr {$d - 0.5}] [expr {$striptop - 1.2}] [expr {$d + 0.5}] $high
    cut via3 $d $mid 0.6 [expr {$high - $low - 0.2}]
}

# FIXED CAPACITOR
place $fixed C0 117.0 113.2
rect m5 103.1 111.2 112.8 115.2
cut via6 117.0 113.2 7.6 7.6
rect m7 105.0 101.2 129.0 141.0

# DRAIN STRAP
# Top plates rise through TopVia2 to one TopMetal2 bar a column and a strap above the array.
for {set c 0} {$c <= 7} {incr c} {
    set x [colx $c]
    rect m7 [expr {$x - 2.95}] [expr {[rowy 0] - 2.95}] [expr {$x + 2.95}] 131.0
}
rect m7 [expr {[colx 0] - 2.95}] 131.0 129.0 141.0

# VSS SPINE
rect m4 1.0 0.0 3.0 71.5
rect m1 1.0 0.0 8.0 0.6
foreach y {0.3 29.3 53.7} {
    stack 2.0 $y 1 4
}
cut via4 2.0 70.5 1.0 1.0

# PORTS
pin drain m7 110.0 134.0 125.0 140.0
foreach bit $order {
    set x [expr {$left($bit) + 1.315}]
    pin code$bit m4 [expr {$x - 0.2}] -1.5 [expr {$x + 0.2}] -1.0
}
pin vlog m3 1.0 21.0 3.0 21.8
pin vdrv m3 1.0 22.4 3.0 23.2
pin vss m1 1.0 0.0 3.0 0.6

select top cell
gds write dialtune_bank
quit -noprompt
