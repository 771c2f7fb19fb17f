drc off
snap internal

# a new cell in memory, so that a cp.mag left in the folder is never read
cellname create cp
load cp -quiet

# PAINT

proc um {v} { return [format %.3fum $v] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# tap bar with its contacts up to metal1
proc tapbar {tap x0 y0 x1 y1} {
    if {$tap eq "psc"} { set diff psd } else { set diff nsd }
    rect $diff $x0 $y0 $x1 $y1
    rect $tap [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.13}] [expr {$y0 + 0.13}] [expr {$x1 - 0.13}] [expr {$y1 - 0.13}]
    rect m1 $x0 $y0 $x1 $y1
}

proc ring {tap x0 y0 x1 y1 width} {
    tapbar $tap $x0 $y0 $x1 [expr {$y0 + $width}]
    tapbar $tap $x0 [expr {$y1 - $width}] $x1 $y1
    tapbar $tap $x0 $y0 [expr {$x0 + $width}] $y1
    tapbar $tap [expr {$x1 - $width}] $y0 $x1 $y1
}

# DEVICES

# One generated cell for each size. It is placed with getcell at its origin, so the strip and
# gate positions below follow from the generator's own rules (strip pitch L + 0.29 um, top gate
# contact only).
array set cellof {}

proc devcell {type w l nf} {
    global cellof
    set key "$type $w $l $nf"
    if {![info exists cellof($key)]} {
        set p [sky130::sky130_fd_pr__${type}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p guard 0
        dict set p topc 1
        dict set p botc 0
        box -200um -200um -200um -200um
        magic::gencell sky130::sky130_fd_pr__$type gen_tmp {*}$p
        set cellof($key) [instance list celldef gen_tmp]
        select cell gen_tmp
        delete
        select clear
    }
    return $cellof($key)
}

# pins(row,net,sd) holds {x y0 y1} of each source or drain strip, pins(row,net,g) of each gate bar
array set pins {}

# A device is placed by the lower left corner of its diffusion. nets lists the strips from left
# to right and then the gate.
proc device {row type w l nf x y nets} {
    global pins
    set pitch [expr {$l + 0.29}]
    set half [expr {($nf * $pitch + 0.29) / 2.0}]
    if {[string match pfet* $type]} { set shift 0.18; set bar 0.205 } else { set shift 0.155; set bar 0.16 }
    set ox [expr {$x + $half}]
    set oy [expr {$y + $w / 2.0 + $shift}]
    set name [devcell $type $w $l $nf]
    box [um $ox] [um $oy] [um $ox] [um $oy]
    getcell $name child 0 0
    select clear

    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$ox + ($i - $nf / 2.0) * $pitch}]
        lappend pins($row,[lindex $nets $i],sd) [list $xs $y [expr {$y + $w}]]
    }

    set yb0 [expr {$y + $w + $bar}]
    set yb1 [expr {$yb0 + 0.23}]
    set hw [expr {max($l, 0.33) / 2.0 - 0.02}]
    set xg [expr {$ox + (0.5 - $nf / 2.0) * $pitch}]
    if {$nf > 1} {
        set xl [expr {$ox + $nf / 2.0 * $pitch - 0.5 * $pitch}]
        rect m1 [expr {$xg - $hw}] $yb0 [expr {$xl + $hw}] $yb1
    }
    lappend pins($row,[lindex $nets end],g) [list $xg $yb0 $yb1]
    return [expr {$x + 2 * $half}]
}

# ROUTING

# Device strips and gate bars are on metal1, the tracks of a row on metal2 and the columns that
# join rows on metal3.
# track(row,net,kind) is the y of a net's metal2 track in a row, column(net) the x of its metal3
# column
array set track {}
array set column {}
array set reach {}
array set used {}

proc tracks {row kind y0 step nets} {
    global track
    set y $y0
    foreach slot $nets {
        foreach net $slot { set track($row,$net,$kind) $y }
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    square via1 $x $y 0.26
}
proc via2 {x y} { square via2 $x $y 0.32 }

# Every pin gets a metal1 stub to its track and a via, and the track runs from the leftmost to the
# rightmost pin or column. A net with both strips and gates in a row has two tracks there, joined
# by its column.
proc route {row} {
    global pins track column reach used
    foreach key [array names pins $row,*] {
        lassign [split $key ,] - net kind
        if {![info exists track($row,$net,$kind)]} { error "net $net has no $kind track in row $row" }
        if {[info exists pins($row,$net,sd)] && [info exists pins($row,$net,g)] && ![info exists column($net)]} {
            error "net $net needs a column to join its tracks in row $row"
        }
        set yt $track($row,$net,$kind)
        set xs {}
        foreach pin $pins($key) {
            lassign $pin x y0 y1
            if {$yt < $y0 + 0.13} {
                rect m1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$y0 + 0.1}]
            } elseif {$yt > $y1 - 0.13} {
                rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
            }
            via1 $x $yt
            lappend xs $x
        }
        if {[info exists column($net)]} {
            lappend xs $column($net)
            via2 $column($net) $yt
            lappend reach($net) $yt
        }
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.3}]
        set x1 [expr {[lindex $xs end] + 0.3}]
        foreach segment [array names used $row,$yt,*] {
            lassign $used($segment) u0 u1
            if {$x0 < $u1 + 0.3 && $x1 > $u0 - 0.3} {
                error "tracks of $net and [lindex [split $segment ,] 2] overlap in row $row"
            }
        }
        set used($row,$yt,$net) [list $x0 $x1]
        rect m2 $x0 [expr {$yt - 0.16}] $x1 [expr {$yt + 0.16}]
    }
}

proc columns {} {
    global column reach
    foreach net [array names column] {
        if {![info exists reach($net)]} { error "column $net reaches no track" }
        set ys [lsort -real $reach($net)]
        set x $column($net)
        rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.6}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.6}]
    }
}

# tap bar tied to its rail column through a via stack
proc railtap {tap net x0 y0 x1 y1} {
    global column reach
    tapbar $tap $x0 $y0 $x1 $y1
    set x $column($net)
    set y [expr {($y0 + $y1) / 2.0}]
    rect m1 [expr {$x - 0.3}] [expr {$y0 - 0.05}] [expr {$x + 0.3}] [expr {$y1 + 0.05}]
    via1 $x $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    via2 $x $y
    lappend reach($net) $y
}

# COLUMNS

set left {VSS VDD ib gn0 gn1 fn_s vb_e vb_f gp gp0 gp1 fp_s
    dn dnb up upb preset presetb trim0 trim1 trim0b trim1b fn_d fp_d}
set x 0.5
foreach net $left {
    set column($net) $x
    set x [expr {$x + 0.9}]
}
set core [expr {$x + 2.0}]
set axis [expr {$core + 51.0}]

# tails and mirror drains go straight up the axis from the arrays to the steering rows
foreach {net offset} {tn 0 tn0 -0.9 tn1 0.9 xn -1.8 yn 1.8 tp 0 tp0 -0.9 tp1 0.9 xp -1.8} {
    set column($net) [expr {$axis + $offset}]
}

# NMOS CURRENT SOURCES

# Three rows of eight units of W 20 (two fingers of 10) and L 4 in common centroid, each row
# closed by a dummy at both ends, with a tap bar between rows. Codes: b MNb, s MNs, m MNm,
# f MFn5, e MV6, v MV11, 0 MNs0, 1 MNs1, d dummy.
array set nunit {
    b {xn ib} s {tn ib} m {yn ib} f {fn_s ib} e {vb_e ib} v {vb_f ib}
    0 {tn0 gn0} 1 {tn1 gn1} d {VSS VSS}
}
set nrows {{d m s v b s e s 1 d} {d v m 0 s f d m v d} {d 1 s e s b v s m d}}
set ybase 1.6
set nleft [expr {$core - 0.2}]
set nright [expr {$core + 1.4 + 9 * 10.0 + 8.87 + 1.0}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$ybase + $r * 15.0}]
    set c 0
    foreach code [lindex $nrows $r] {
        lassign $nunit($code) drain gate
        device na$r nfet_01v8 10 4 2 [expr {$core + 1.4 + $c * 10.0}] $y [list VSS $drain VSS $gate]
        incr c
    }
    tracks na$r sd [expr {$y + 0.6}] 0.7 {VSS xn tn yn fn_s vb_e vb_f tn0 tn1}
    tracks na$r g [expr {$y + 11.0}] 0.7 {ib gn0 gn1 VSS}
    via1 [expr {$nleft + 0.3}] [expr {$y + 0.6}]
    if {$r < 2} { tapbar psc $nleft [expr {$y + 13.5}] $nright [expr {$y + 14.1}] }
}
set ntop [expr {$ybase + 2 * 15.0 + 14.1}]
ring psc $nleft 0.0 $nright $ntop 0.6
foreach r {0 1 2} { route na$r }

# SMALL DEVICES

# A row of single-finger devices with their diffusions bottom-aligned, source and drain tracks
# below, gate tracks above and a tap bar on top. Each entry is {type w l x drain gate source}, and
# a mirrored device lists its drain strip first.
proc smallrow {row yb sdslots gslots entries tap rail xtap} {
    global pins
    set yd [expr {[tracks $row sd $yb 0.7 $sdslots] + 1.0}]
    set wmax 0
    foreach entry $entries {
        if {[lindex $entry 0] ne "tap"} { set wmax [expr {max($wmax, [lindex $entry 1])}] }
    }
    set xend 0
    foreach entry $entries {
        lassign $entry type w l x drain gate source flip
        if {$type eq "tap"} {
            tapbar $tap $x $yd [expr {$x + 0.6}] [expr {$yd + 1.0}]
            lappend pins($row,$rail,sd) [list [expr {$x + 0.3}] $yd [expr {$yd + 1.0}]]
            continue
        }
        if {$flip eq "flip"} { set strips [list $drain $source] } else { set strips [list $source $drain] }
        set xend [expr {max($xend, [device $row $type $w $l 1 $x $yd [list {*}$strips $gate]])}]
    }
    set yg [expr {$yd + $wmax + 1.05}]
    set ytap [expr {[tracks $row g $yg 0.7 $gslots] + 0.45}]
    route $row
    railtap $tap $rail $xtap $ytap [expr {$xend + 1.0}] [expr {$ytap + 0.6}]
    return [expr {$ytap + 0.6}]
}

# MIM cap position, needed by the right-hand columns
set mimx [expr {$nright + 2.5 + 22.46}]
set mimy 22.9
set column(vb_x) [expr {$mimx - 5.0}]
set column(vb_o) [expr {$mimx + 23.25}]
set column(vb_d) [expr {$mimx - 8.0}]
set column(vmid) [expr {$mimx - 11.0}]
set column(out) [expr {$axis - 25.0}]
set column(dum) [expr {$axis + 25.0}]

# follower, trim switches and vmid buffer (NMOS)
proc seq {x gap entries} {
    set out {}
    foreach entry $entries {
        lassign $entry type w l drain gate source
        if {$type eq "tap"} { set l 0.02 }
        lappend out [list $type $w $l $x $drain $gate $source]
        set x [expr {$x + $l + 0.58 + $gap}]
    }
    return $out
}
set n2 [concat [seq [expr {$core + 22.0}] 1.6 {
    {tap}
    {nfet_01v8_lvt 4 0.5 fn_d out fn_s}
    {nfet_01v8_lvt 4 0.5 dum dum fn_s}
    {nfet_01v8 2 0.5 fp_d fp_d VSS}
    {nfet_01v8 2 0.5 dum fp_d VSS}
    {tap}
    {nfet_01v8 0.5 0.15 presetb preset VSS}
    {nfet_01v8 0.5 0.15 trim0b trim0 VSS}
    {nfet_01v8 0.5 0.15 trim1b trim1 VSS}
    {nfet_01v8 1 0.5 gn0 trim0 ib}
    {nfet_01v8 1 0.5 gn0 trim0b VSS}
    {nfet_01v8 1 0.5 gp0 trim0 gp}
    {tap}
    {nfet_01v8 1 0.5 gn1 trim1 ib}
    {nfet_01v8 1 0.5 gn1 trim1b VSS}
    {nfet_01v8 1 0.5 gp1 trim1 gp}
}] [seq [expr {$nright + 3.0}] 1.6 {
    {tap}
    {nfet_01v8_lvt 8 0.5 vb_d out vb_s}
    {nfet_01v8_lvt 8 0.5 vb_x vmid vb_s}
    {tap}
    {nfet_01v8 2 0.15 vb_s preset vb_e}
    {nfet_01v8 2 0.15 vb_o preset vb_f}
    {nfet_01v8 8 0.15 out preset vb_o}
    {nfet_01v8 1 0.15 vb_o presetb dum}
    {tap}
}]]
set y [smallrow n2 [expr {$ntop + 1.2}] \
    {VSS ib gp fn_d fn_s fp_d dum out presetb trim0b trim1b gn0 gn1 gp0 gp1 vb_d vb_s vb_x vb_e vb_o vb_f} \
    {out dum fp_d preset presetb trim0 trim1 trim0b trim1b vmid} $n2 psc VSS [expr {$column(VSS) - 0.5}]]

# STEERING

# Out-side devices left of the axis, their dum-side twins mirrored to the right. The preset
# devices continue the dum side outwards, and shorted dummies of the same widths mirror them.
proc mirrored {type l pitch inner outer} {
    global axis
    set entries {}
    set k 0
    foreach dev $inner {
        lassign $dev w drain gate source
        set x [expr {$axis - ($k + 0.5) * $pitch - ($l + 0.58) / 2.0}]
        lappend entries [list $type $w $l $x $drain $gate $source]
        incr k
    }
    set k 0
    foreach dev $outer {
        lassign $dev w drain gate source
        set x [expr {$axis + ($k + 0.5) * $pitch - ($l + 0.58) / 2.0}]
        lappend entries [list $type $w $l $x $drain $gate $source flip]
        incr k
    }
    return $entries
}
set n1 [mirrored nfet_01v8 0.25 2.0 {
    {5.6 out dn tn} {5.6 out dn tn} {1.6 out dn tn0} {1.6 out dn tn1} {1.6 out dn tn1}
    {6.4 gp dn yn} {3.2 ib dn xn}
    {5.6 VSS VSS VSS} {5.6 VSS VSS VSS} {1.6 VSS VSS VSS} {1.6 VSS VSS VSS} {1.6 VSS VSS VSS}
} {
    {5.6 dum dnb tn} {5.6 dum dnb tn} {1.6 dum dnb tn0} {1.6 dum dnb tn1} {1.6 dum dnb tn1}
    {6.4 gp dnb yn} {3.2 ib dnb xn}
    {5.6 dum preset tn} {5.6 dum preset tn} {1.6 dum preset tn0} {1.6 dum preset tn1} {1.6 dum preset tn1}
}]
set y [smallrow n1 [expr {$y + 1.2}] {VSS ib gp xn yn tn tn0 tn1 {out dum}} {dn dnb preset VSS} \
    $n1 psc VSS [expr {$column(VSS) - 0.5}]]

set pbottom [expr {$y + 1.5}]
set p1 [mirrored pfet_01v8 0.2 2.0 {
    {7 out upb tp} {7 out upb tp} {2 out upb tp0} {2 out upb tp1} {2 out upb tp1}
    {8 gp up xp}
    {7 VDD VDD VDD} {7 VDD VDD VDD} {7 VDD VDD VDD} {3 VDD VDD VDD} {3 VDD VDD VDD} {3 VDD VDD VDD}
} {
    {7 dum up tp} {7 dum up tp} {2 dum up tp0} {2 dum up tp1} {2 dum up tp1}
    {8 gp upb xp}
    {7 dum presetb tp} {7 dum presetb tp} {7 dum presetb tp} {3 dum presetb tp0} {3 dum presetb tp1}
    {3 dum presetb tp1}
}]
set y [smallrow p1 [expr {$pbottom + 1.5}] {VDD gp xp tp tp0 tp1 {out dum}} {up upb presetb VDD} \
    $p1 nsc VDD [expr {$column(VDD) - 0.5}]]

# follower, trim switches and vmid buffer (PMOS)
set p2 [concat [seq [expr {$core + 22.0}] 1.6 {
    {tap}
    {pfet_01v8_lvt 4 0.5 fn_d fn_d VDD}
    {pfet_01v8_lvt 4 0.5 dum fn_d VDD}
    {pfet_01v8_lvt 8 0.5 fp_d out fp_s}
    {pfet_01v8_lvt 8 0.5 dum dum fp_s}
    {tap}
    {pfet_01v8 1 0.15 presetb preset VDD}
    {pfet_01v8 1 0.15 trim0b trim0 VDD}
    {pfet_01v8 1 0.15 trim1b trim1 VDD}
    {pfet_01v8 1 0.5 gp0 trim0 VDD}
    {pfet_01v8 1 0.5 gp1 trim1 VDD}
    {tap}
}] [seq [expr {$nright + 3.0}] 1.6 {
    {tap}
    {pfet_01v8_lvt 4 0.5 vb_d vb_d VDD}
    {pfet_01v8_lvt 4 0.5 vb_x vb_d VDD}
    {pfet_01v8_lvt 10 0.5 vb_o vb_x VDD}
    {pfet_01v8_lvt 10 0.5 vb_o vb_x VDD}
    {tap}
    {pfet_01v8 1 0.15 vb_x preset VDD}
    {pfet_01v8 8 0.15 out presetb vb_o}
    {pfet_01v8 8 0.15 out presetb vb_o}
    {tap}
}]]
set y [smallrow p2 [expr {$y + 1.2}] {VDD fn_d fp_d fp_s dum out presetb trim0b trim1b gp0 gp1 vb_d vb_x vb_o} \
    {out dum fn_d preset presetb trim0 trim1 vb_d vb_x VDD} $p2 nsc VDD [expr {$column(VDD) - 0.5}]]

# PMOS CURRENT SOURCES

# Two rows of eight units of W 70 (four fingers of 17.5) and L 2 in common centroid, closed by
# dummies. Codes: s MPs, b MPb, f MFp5, 0 MPs0, 1 MPs1, d dummy.
array set punit {s {tp gp} b {xp gp} f {fp_s gp} 0 {tp0 gp0} 1 {tp1 gp1} d {VDD VDD}}
set prows {{d d s b s s b s 1 d} {d 1 s b s f b s 0 d}}
set pleft $nleft
set pright [expr {$core + 1.4 + 9 * 10.5 + 9.45 + 1.0}]
set pa0 [expr {$y + 2.0}]
set ybase [expr {$pa0 + 1.6}]
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$ybase + $r * 22.2}]
    set c 0
    foreach code [lindex $prows $r] {
        lassign $punit($code) drain gate
        device pa$r pfet_01v8 17.5 2 4 [expr {$core + 1.4 + $c * 10.5}] $y \
            [list VDD $drain VDD $drain VDD $gate]
        incr c
    }
    tracks pa$r sd [expr {$y + 0.8}] 0.7 {VDD xp tp fp_s tp0 tp1}
    tracks pa$r g [expr {$y + 18.1}] 0.7 {gp gp0 gp1 VDD}
    via1 [expr {$pleft + 0.3}] [expr {$y + 0.8}]
    if {$r < 1} { tapbar nsc $pleft [expr {$y + 20.7}] $pright [expr {$y + 21.3}] }
}
set ptop [expr {$ybase + 22.2 + 21.3}]
ring nsc $pleft $pa0 $pright $ptop 0.6
foreach r {0 1} { route pa$r }
rect nwell -1.0 $pbottom [expr {max($pright, $mimx + 24.5) + 1.0}] [expr {$ptop + 1.0}]

# MIM CAP

# 40 x 40 um as four 20 x 20 units, because the generator stops at 30 um. The generator joins
# each column of units on metal4 (top plate strips at x -12.52 and 10.54 um, bottom plate strips
# at -1.12 and 21.94 um). The top plates (vb_x) are joined by a bar above, the bottom plates
# (vb_o) by a bar below and a riser on the right.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 20
dict set p l 20
dict set p nx 2
dict set p ny 2
box -300um -300um -300um -300um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_tmp {*}$p
set mimcell [instance list celldef mim_tmp]
select cell mim_tmp
delete
box [um $mimx] [um $mimy] [um $mimx] [um $mimy]
getcell $mimcell child 0 0
select clear

proc mimrect {layer x0 y0 x1 y1} {
    global mimx mimy
    rect $layer [expr {$mimx + $x0}] [expr {$mimy + $y0}] [expr {$mimx + $x1}] [expr {$mimy + $y1}]
}
mimrect m4 -12.52 23.0 11.06 23.5
mimrect m4 -12.52 21.6 -12.0 23.5
mimrect m4 10.54 21.6 11.06 23.5
mimrect m4 -1.12 -22.8 23.5 -22.3
mimrect m4 -1.12 -22.3 -0.6 -21.6
mimrect m4 21.94 -22.3 22.46 -21.6
mimrect m4 23.0 -22.8 23.5 24.5
foreach {net y} [list vb_x [expr {$mimy + 23.25}] vb_o [expr {$mimy + 24.25}]] {
    square via3 $column($net) $y 0.4
    square m3 $column($net) $y 0.5
    lappend reach($net) $y
}

# out and dum columns drawn to the same length
set ends [lsort -real [concat $reach(out) $reach(dum)]]
foreach net {out dum} { lappend reach($net) [lindex $ends 0] [lindex $ends end] }

columns

# PORTS

set index 1
foreach net {VDD VSS up upb dn dnb ib preset trim1 trim0 vmid out} {
    set ys [lsort -real $reach($net)]
    set y [lindex $ys 0]
    box [um [expr {$column($net) - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$column($net) + 0.15}]] [um [expr {$y + 0.15}]]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make $index
    incr index
}

select top cell
gds write cp.gds
quit -noprompt
