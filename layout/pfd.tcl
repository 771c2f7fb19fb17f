# DEVICES (name type W L drain gate source body); MB0 is drawn as two halves, one each side of the
# axis, and MRn as two halves to keep the N row low
set devices {
    MB0a    n  1 1 ib ib VSS VSS
    MB0b    n  1 1 ib ib VSS VSS
    MIrp    p  2 0.15 refb ref VDD VDD
    MIrn    n  1 0.15 refb ref VSS VSS
    MIdp    p  2 0.15 divb div VDD VDD
    MIdn    n  1 0.15 divb div VSS VSS
    Mumc    n  2 0.15 qumb refb um_t VSS
    Mumk    n  2 0.15 um_h ref um_t VSS
    Mumh1   n  2 0.15 qumb qum um_h VSS
    Mumh2   n  2 0.15 qum qumb um_h VSS
    Mumr    n  3 0.15 qum rst um_h VSS
    Mumt    n  4 1 um_t ib VSS VSS
    Musc    n  2 0.15 us_d ref us_t VSS
    Musk    n  2 0.15 us_h refb us_t VSS
    Musd1   n  2 0.15 qub qum us_d VSS
    Musd2   n  2 0.15 qu qumb us_d VSS
    Mush1   n  2 0.15 qub qu us_h VSS
    Mush2   n  2 0.15 qu qub us_h VSS
    Musr    n  3 0.15 qu rst us_h VSS
    Musx    n  3 0.15 qu rst us_d VSS
    Must    n  4 1 us_t ib VSS VSS
    Mdmc    n  2 0.15 qdmb divb dm_t VSS
    Mdmk    n  2 0.15 dm_h div dm_t VSS
    Mdmh1   n  2 0.15 qdmb qdm dm_h VSS
    Mdmh2   n  2 0.15 qdm qdmb dm_h VSS
    Mdmr    n  3 0.15 qdm rst dm_h VSS
    Mdmt    n  4 1 dm_t ib VSS VSS
    Mdsc    n  2 0.15 ds_d div ds_t VSS
    Mdsk    n  2 0.15 ds_h divb ds_t VSS
    Mdsd1   n  2 0.15 qdb qdm ds_d VSS
    Mdsd2   n  2 0.15 qd qdmb ds_d VSS
    Mdsh1   n  2 0.15 qdb qd ds_h VSS
    Mdsh2   n  2 0.15 qd qdb ds_h VSS
    Mdsr    n  3 0.15 qd rst ds_h VSS
    Mdsx    n  3 0.15 qd rst ds_d VSS
    Mdst    n  4 1 ds_t ib VSS VSS
    MA1     n  2 0.15 and_x qub and_t VSS
    MA2     n  2 0.15 and_x qdb and_t VSS
    MA3     n  2 0.15 and_y vcm and_t VSS
    MAt     n  4 1 and_t ib VSS VSS
    MAr     n  2 1 vcm ib VSS VSS
    MCa1    pl 3 0.35 ca_n and_y VDD VDD
    MCa2    pl 3 0.35 ca_o and_x VDD VDD
    MCa3    n  1 0.15 ca_n ca_n VSS VSS
    MCa4    n  3 0.15 ca_o ca_n VSS VSS
    MCu1    pl 3 0.35 cu_n qub VDD VDD
    MCu2    pl 3 0.35 cu_o qu VDD VDD
    MCu3    n  1 0.15 cu_n cu_n VSS VSS
    MCu4    n  2 0.15 cu_o cu_n VSS VSS
    MCu5    n  1 0.15 cu_n rst VSS VSS
    MCd1    pl 3 0.35 cd_n qdb VDD VDD
    MCd2    pl 3 0.35 cd_o qd VDD VDD
    MCd3    n  1 0.15 cd_n cd_n VSS VSS
    MCd4    n  2 0.15 cd_o cd_n VSS VSS
    MCd5    n  1 0.15 cd_n rst VSS VSS
    MHp     p  1 0.15 holdb hold VDD VDD
    MHn     n  0.5 0.15 holdb hold VSS VSS
    MNa     p  3 0.15 rst ca_o VDD VDD
    MNb     p  3 0.15 rst holdb VDD VDD
    MNc     n  4 0.15 rst ca_o rst_m VSS
    MNd     n  4 0.15 rst_m holdb VSS VSS
    MIu1p   p  4 0.15 upc cu_o VDD VDD
    MIu1n   n  2 0.15 upc cu_o VSS VSS
    MIu2p   p  3 0.15 u_b upc VDD VDD
    MIu2n   n  1.5 0.15 u_b upc VSS VSS
    MOupp   p  3 0.15 up u_b VDD VDD
    MOupn   n  2 0.15 up u_b vlp VSS
    MOupbp  p  3 0.15 upb upc VDD VDD
    MOupbn  n  2 0.15 upb upc vlp VSS
    MId1p   p  4 0.15 dnc cd_o VDD VDD
    MId1n   n  2 0.15 dnc cd_o VSS VSS
    MId2p   p  3 0.15 d_b dnc VDD VDD
    MId2n   n  1.5 0.15 d_b dnc VSS VSS
    MOdnp   p  10 0.15 dn d_b vhn vhn
    MOdnn   n  2 0.15 dn d_b VSS VSS
    MOdnbp  p  10 0.15 dnb dnc vhn vhn
    MOdnbn  n  2 0.15 dnb dnc VSS VSS
    MRna    n  2.8 0.25 vhn vhn vhn_s VSS
    MRnb    n  2.8 0.25 vhn vhn vhn_s VSS
    MRp     p  7 0.2 vlp vlp vlp_s VDD
}

# CML loads (name, net at the top end, net at the bottom end), all W 0.35 L 14.5
set loads {
    Rump qum vsh   Rumn qumb vsh   Rusp qu vsh    Rusn qub vsh
    Rdmp qdm vsh   Rdmn qdmb vsh   Rdsp qd vsh    Rdsn qdb vsh
    RAx and_x vsh  RAr vcm vsh     RAy and_y vsh
}

# rail resistors (name, W, L, net at the top end, net at the bottom end); RSh feeds vsh from the
# load row, the others stand in columns beside their capacitors
set rails {RSh 2.85 10.49 VDD vsh}
set columns {
    RRp1 1.41 27.25 vlp_s VDD -42.0
    RRp2 1.41 55.46 VSS vlp -45.4
    RRn1 1.41 78.02 vhn VDD 42.0
    RRn2 1.41 38.53 VSS vhn_s 45.4
}

# rail capacitors (name, net of the top plate, size); the bottom plates are VSS
set caps {CRp1 vlp 30 CRp2 vlp 30 CSh vsh 10 CRn1 vhn 30 CRn2 vhn 30}

# PLACEMENT (centre groups left to right about x = 0, then devices off the mirror beside them,
# then the left half from the outside in, mirrored for the dn path)
# The PMOS of the converters, of the first inverter after each and of the reset gate sit in n-wells
# of their own in the N row, so the slow current-mode nodes never climb to the P row.
set prow_left   {MIrp gap MIu2p gap MOupp MOupbp gap}
set prow_centre {MRp MHp}
set prow_inner  {{} {}}
set nrow_left   {MIrn Mumk Mumc Mumh1 Mumh2 Mumr Musc Musk Musd1 Musd2 Musx Mush1 Mush2 Musr
                 MCu1 MCu2 MCu3 MCu5 MCu4 MIu1p MIu1n MIu2n MOupn MOupbn}
set nrow_centre {MB0a Mumt Must MAt MA1 MA2 MAr Mdst Mdmt MB0b}
set nrow_inner  {{MRna MRnb MHn MNb MNd} {MA3 MCa1 MCa2 MCa3 MCa4 MNc MNa}}
set rrow_left   {Rump Rumn Rusp Rusn}
set rrow_centre {RAx RAr RAy}
set rrow_inner  {{} {RSh}}

set mirror {
    MIrp MIdp MIu1p MId1p MIu2p MId2p MOupp MOdnp MOupbp MOdnbp
    MCu1 MCd1 MCu2 MCd2
    MIrn MIdn Mumk Mdmk Mumc Mdmc Mumh1 Mdmh1 Mumh2 Mdmh2 Mumr Mdmr Musc Mdsc Musk Mdsk
    Musd1 Mdsd1 Musd2 Mdsd2 Musx Mdsx Mush1 Mdsh1 Mush2 Mdsh2 Musr Mdsr MCu3 MCd3 MCu5 MCd5
    MCu4 MCd4 MIu1n MId1n MIu2n MId2n MOupn MOdnn MOupbn MOdnbn
    Rump Rdmp Rumn Rdmn Rusp Rdsp Rusn Rdsn
}

# nets of the up and dn paths that share one track, each on its own side of the axis
set pairs {
    ref div refb divb qum qdm qumb qdmb um_t dm_t um_h dm_h us_d ds_d us_h ds_h us_t ds_t
    qu qd qub qdb cu_n cd_n cu_o cd_o upc dnc u_b d_b up dn upb dnb vlp vhn
}

set ports {VDD VSS ref div hold ib up upb dn dnb upc dnc}

# RULES OF THE WIRING (um)
set pitch 0.6         ;# track pitch in a channel
set trunk 0.3         ;# met2 track width, holds a via2 with its enclosure
set drop 0.26         ;# met1 drop width, one via1
set link 0.4          ;# met3 link width
set slot 0.8          ;# least distance between met3 links

proc on_grid {v} { expr {round($v / 0.005) * 0.005} }
proc um {v} { format %.3fum [on_grid $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generator footprints, measured on the kit's cells with guard 0 and the gate contact on top
proc halfwidth {type l} {
    if {$type eq "n"} { return [expr {$l / 2.0 + 0.415}] }
    return [expr {$l / 2.0 + 0.47}]
}

# an nfet beside a pfet in one row leaves room for the n-well edge and the taps
proc separation {first second} {
    global dev
    set a [lindex $dev($first) 0]
    set b [lindex $dev($second) 0]
    if {$a eq "r"} { return 0.95 }
    if {($a eq "n") != ($b eq "n")} { return 1.0 }
    return [tcl::mathfunc::max [dict get {n 0.3 p 0.4 pl 0.5} $a] [dict get {n 0.3 p 0.4 pl 0.5} $b]]
}

foreach {name type w l d g s b} $devices {
    set dev($name) [list $type $w $l $d $g $s $b]
}
foreach {name top bottom} $loads {
    set dev($name) [list r 0.35 14.5 $top $bottom]
}
foreach {name w l top bottom} $rails {
    set dev($name) [list r $w $l $top $bottom]
}
foreach {name w l top bottom x} $columns {
    set dev($name) [list r $w $l $top $bottom]
    set xpos($name) $x
}
set mirrored [dict create]
foreach {a b} $mirror { dict set mirrored $a $b }
set partner [dict create]
foreach {a b} $pairs { dict set partner $a $b; dict set partner $b $a }

# an up net and its dn net form one group, named by the up net
proc group_of {net} {
    global partner pairs
    if {[dict exists $partner $net] && [lsearch $pairs $net] % 2 == 1} { return [dict get $partner $net] }
    return $net
}
proc partner_of {net} {
    global partner
    if {[dict exists $partner $net]} { return [dict get $partner $net] }
    return ""
}

proc width_of {name} {
    global dev
    lassign $dev($name) type w l
    if {$type eq "r"} { return [expr {max($w + 0.4, 1.27)}] }
    return [expr {2 * [halfwidth $type $l]}]
}

proc pack {names x direction} {
    global dev xpos
    set previous ""
    foreach name $names {
        if {$previous ne ""} { set x [expr {$x + $direction * [separation $previous $name]}] }
        set xpos($name) [expr {$x + $direction * [width_of $name] / 2.0}]
        set x [expr {$x + $direction * [width_of $name]}]
        set previous $name
    }
    return $x
}

# x of every device in a row; the halves start past the wider of the two inner groups
proc place_row {centre inner left} {
    global dev xpos mirrored
    set total [pack $centre 0.0 1]
    pack $centre [expr {-$total / 2.0}] 1
    set edge [expr {-$total / 2.0}]
    lassign $inner before after
    if {$before ne ""} {
        set edge [expr {min($edge, [pack [lreverse $before] [expr {-$total / 2.0 - 1.0}] -1])}]
    }
    if {$after ne ""} {
        set edge [expr {min($edge, -[pack $after [expr {$total / 2.0 + 1.0}] 1])}]
    }
    set previous [expr {$before ne "" || $after ne "" ? "" : [lindex $centre 0]}]
    if {$previous eq ""} { set edge [expr {$edge - 1.0}] }
    foreach name [lreverse $left] {
        if {$name eq "gap"} {
            set edge [expr {$edge - 1.6}]
            set previous ""
            continue
        }
        if {$previous ne ""} {
            set edge [expr {$edge - [separation $previous $name]}]
        }
        set xpos($name) [expr {$edge - [width_of $name] / 2.0}]
        set xpos([dict get $mirrored $name]) [expr {-$xpos($name)}]
        set edge [expr {$edge - [width_of $name]}]
        set previous $name
    }
}

place_row $prow_centre $prow_inner $prow_left
place_row $nrow_centre $nrow_inner $nrow_left
place_row $rrow_centre $rrow_inner $rrow_left

# each pair of loads sits under the devices of its own gate, the AND's loads on the axis
foreach {first second} {Rump Rumn Rusp Rusn} {
    set nets [list [lindex $dev($first) 3] [lindex $dev($second) 3]]
    set xs {}
    foreach name $nrow_left {
        lassign $dev($name) type w l d g s
        if {$d in $nets || $g in $nets || $s in $nets} { lappend xs $xpos($name) }
    }
    set centre [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set xpos($first) [expr {$centre - 1.1}]
    set xpos($second) [expr {$centre + 1.1}]
    set xpos([dict get $mirrored $first]) [expr {-$xpos($first)}]
    set xpos([dict get $mirrored $second]) [expr {-$xpos($second)}]
}

proc row_members {centre inner left} {
    global mirrored
    set members [concat $centre {*}$inner]
    foreach name $left {
        if {$name ne "gap"} { lappend members $name [dict get $mirrored $name] }
    }
    return $members
}
set prow [row_members $prow_centre $prow_inner $prow_left]
set nrow [row_members $nrow_centre $nrow_inner $nrow_left]
set rrow [row_members $rrow_centre $rrow_inner $rrow_left]

# TERMINALS (net, x, channel); right-half devices have drain and source swapped to keep the mirror
# channels: c0 P gates, c1 P drains and sources, c2 N gates, c3 N drains and sources,
# c4 top ends of the loads, c5 bottom ends of the loads
set terminals {}
foreach name [concat $prow $nrow] {
    lassign $dev($name) type w l d g s b
    set x $xpos($name)
    set sd [expr {$l / 2.0 + 0.145}]
    if {$x > 0 && [lsearch [dict values $mirrored] $name] >= 0} { lassign [list $s $d] d s }
    if {$name in $nrow} { set gate c2; set diff c3 } else { set gate c0; set diff c1 }
    lappend terminals [list $name g $g $x $gate]
    lappend terminals [list $name d $d [expr {$x - $sd}] $diff]
    lappend terminals [list $name s $s [expr {$x + $sd}] $diff]
}
foreach name $rrow {
    lassign $dev($name) type w l top bottom
    lappend terminals [list $name t $top $xpos($name) c4]
    lappend terminals [list $name b $bottom $xpos($name) c5]
}

# both ends of a column resistor drop to c1, the top end beside the body on the outer side
foreach {name w l top bottom x} $columns {
    set side [expr {$x < 0 ? -1 : 1}]
    lappend terminals [list $name t $top [expr {$x + $side * 1.2}] c1]
    lappend terminals [list $name b $bottom $x c1]
}

# nets of each channel; a net with a single terminal that is no port is left on its device
set netchannels [dict create]
foreach term $terminals {
    lassign $term name pin net x channel
    lappend members($channel,$net) $x
    dict lappend netchannels $net $channel
}
set lonely {}
dict for {net chans} $netchannels {
    if {[llength $chans] == 1 && $net ni $ports && $net ni {vlp vsh vhn VSS}} {
        lappend lonely "[lindex $chans 0],$net"
        unset members([lindex $chans 0],$net)
        dict unset netchannels $net
    }
}

# LINKS: a met3 riser for every net in more than one channel, every port and every capacitor net.
# Risers are kept apart by the bands they cross (bottom edge 0 to the capacitors 10).
set capnets {vlp vsh vhn VSS}
set cwide 30
set cgap 1.2
set xcap(vlp) [expr {-(10 / 2.0 + 0.93) - $cgap - ($cwide / 2.0 + 0.93)}]
set xcap(vsh) 0.0
set xcap(vhn) [expr {-$xcap(vlp)}]
set band {c5 1 c4 3 c3 4 c2 6 c1 7 c0 9}
set risers {}
proc free {x low high} {
    global risers slot
    foreach riser $risers {
        lassign $riser net other rlow rhigh
        if {abs($x - $other) < $slot && $low <= $rhigh && $high >= $rlow} { return 0 }
    }
    return 1
}

set linked {}
dict for {net chans} $netchannels {
    set chans [lsort -unique $chans]
    if {[llength $chans] > 1 || ($net in $ports && $net ni {VDD VSS}) || $net in $capnets} {
        lappend linked $net
        set span($net) $chans
    }
}

# the capacitor nets rise at their plates, the rest near their own terminals, dn after up
set rising {}
foreach net $capnets { if {$net in $linked} { lappend rising $net } }
foreach net $linked {
    if {$net in $rising || [group_of $net] ne $net} { continue }
    lappend rising $net
    if {[partner_of $net] in $linked} { lappend rising [partner_of $net] }
}
foreach net $rising {
    set bands [lmap channel $span($net) {dict get $band $channel}]
    set low [expr {$net in $ports ? 0 : [tcl::mathfunc::min {*}$bands]}]
    set high [expr {$net in $capnets ? 10 : [tcl::mathfunc::max {*}$bands]}]
    set xs {}
    foreach term $terminals { if {[lindex $term 2] eq $net} { lappend xs [lindex $term 3] } }
    if {$net eq "VSS"} {
        set x [expr {$xcap(vlp) - 12.0}]
    } elseif {$net in $capnets} {
        set x [expr {$xcap($net) - 0.73}]
    } else {
        set want [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        if {[info exists riserx([partner_of $net])]} { set want [expr {-$riserx([partner_of $net])}] }
        set x $want
        for {set k 1} {![free $x $low $high]} {incr k} {
            set x [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $slot}]
            if {$k > 400} { error "no room for the riser of $net" }
        }
    }
    if {![free $x $low $high]} { error "riser of $net at $x collides" }
    set riserx($net) $x
    lappend risers [list $net $x $low $high]
}

# TRACKS: nets whose spans are apart share a track; the up and dn nets of a pair always do.
# The CML nets, then the supplies, are packed first and sit nearest the row, so their drops are short.
set channels {c0 c1 c2 c3 c4 c5}
set first {qu qub and_x and_y qum qumb vcm VDD VSS vsh um_t um_h us_d us_h us_t and_t}
set fed_from_below {c0 c2 c4}
# reach of each net on its track, from its terminals and its riser
foreach key [array names members] {
    set xs $members($key)
    set net [lindex [split $key ,] 1]
    if {[info exists riserx($net)]} { lappend xs $riserx($net) }
    set reach($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# first fit: a group takes the first track whose spans stay 3 um clear of its own
foreach channel $channels {
    set groups {}
    foreach key [array names members $channel,*] {
        set group [group_of [lindex [split $key ,] 1]]
        if {$group ni $groups} { lappend groups $group }
    }
    set order {}
    foreach group $first { if {$group in $groups} { lappend order $group } }
    foreach group [lsort $groups] { if {$group ni $order} { lappend order $group } }
    set taken {}
    foreach group $order {
        set spans {}
        foreach net [list $group [partner_of $group]] {
            if {[info exists reach($channel,$net)]} { lappend spans $reach($channel,$net) }
        }
        set k 0
        foreach used $taken {
            set clear 1
            foreach a $spans {
                foreach b $used {
                    if {[lindex $a 0] < [lindex $b 1] + 3.0 && [lindex $b 0] < [lindex $a 1] + 3.0} { set clear 0 }
                }
            }
            if {$clear} { break }
            incr k
        }
        if {$k == [llength $taken]} { lappend taken {} }
        lset taken $k [concat [lindex $taken $k] $spans]
        set track($channel,$group) $k
    }
    set count($channel) [llength $taken]
    if {$channel in $fed_from_below} {
        foreach key [array names track $channel,*] { set track($key) [expr {$count($channel) - 1 - $track($key)}] }
    }
}

# FLOORPLAN (y, from the bottom edge up)
proc channel_height {channel} {
    global count pitch
    expr {$count($channel) * $pitch + 0.6}
}
set height_n 0.0
foreach name $nrow {
    set height_n [expr {max($height_n, [lindex $dev($name) 1] + ([lindex $dev($name) 0] eq "n" ? 0.59 : 0.815))}]
}
set height_p 0.0
foreach name $prow { set height_p [expr {max($height_p, [lindex $dev($name) 1] + 0.815)}] }
set height_r [expr {14.5 + 4.56}]

set y 1.0
foreach {item size} [list c5 [channel_height c5] rrow $height_r gap 0.6 c4 [channel_height c4] \
        c3 [channel_height c3] ptap 1.2 nrow $height_n gap 0.6 c2 [channel_height c2] \
        c1 [channel_height c1] ntap 1.0 prow $height_p gap 0.6 c0 [channel_height c0] gap 1.2] {
    set floor($item) $y
    set y [expr {$y + $size}]
    set ceiling($item) $y
}
set capbase $y

proc track_y {channel net} {
    global ceiling pitch track
    if {![info exists track($channel,[group_of $net])]} { error "net $net has no track in $channel" }
    set k $track($channel,[group_of $net])
    expr {$ceiling($channel) - 0.6 - $k * $pitch}
}

# CELL
load pfd
box 0 0 0 0

set generator {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

# transistors: bounding boxes sit on the row's bottom edge
foreach name [concat $prow $nrow] {
    lassign $dev($name) type w l
    set gen [dict get $generator $type]
    set row [expr {$name in $nrow ? "nrow" : "prow"}]
    # the generator puts the corner of the cell's drawn layers at the box; an nfet's implant is not one
    set x [expr {$xpos($name) - ($type eq "n" ? $l / 2.0 + 0.29 : [halfwidth $type $l])}]
    box [um $x] [um $floor($row)] [um $x] [um $floor($row)]
    set params [dict merge [sky130::${gen}_defaults] [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    magic::gencell sky130::$gen $name {*}$params
    if {$type eq "n"} {
        set centre [expr {$floor($row) + $w / 2.0 + 0.285}]
        set ydiff($name) [expr {$centre - 0.155}]
        set ygate($name) [expr {$centre + $w / 2.0 + 0.12}]
    } else {
        set centre [expr {$floor($row) + $w / 2.0 + 0.49}]
        set ydiff($name) [expr {$centre - 0.18}]
        set ygate($name) [expr {$centre + $w / 2.0 + 0.14}]
    }
}

# resistors: one generator a kit width, the contact pads' centres 0.9975 past the body
proc resistor {name ycentre} {
    global dev xpos ygate ydiff
    lassign $dev($name) type w l
    set gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    # the generator puts the corner of the resistor's poly, not of its implants, at the box
    set x [expr {$xpos($name) - $w / 2.0}]
    set y [expr {$ycentre - $l / 2.0 - 2.08}]
    box [um $x] [um $y] [um $x] [um $y]
    set params [dict merge [sky130::${gen}_defaults] [list w $w l $l m 1 nx 1 guard 0]]
    magic::gencell sky130::$gen $name {*}$params
    set ygate($name) [expr {$ycentre + $l / 2.0 + 0.9975}]
    set ydiff($name) [expr {$ycentre - $l / 2.0 - 0.9975}]
}

set rcentre [expr {$floor(rrow) + $height_r / 2.0}]
foreach name $rrow { resistor $name $rcentre }

# the columns start just above the N row's gate channel
foreach {name w l top bottom x} $columns {
    resistor $name [expr {$ceiling(c2) + 0.5 + $l / 2.0 + 2.08}]
    set side [expr {$x < 0 ? -1 : 1}]
    rect m1 $x [expr {$ygate($name) - 0.13}] [expr {$x + $side * 1.2}] [expr {$ygate($name) + 0.13}]
}

# SUBSTRATE AND WELL TAPS
proc row_extent {names} {
    global xpos
    set left [tcl::mathfunc::min {*}[lmap name $names {expr {$xpos($name) - [width_of $name] / 2.0}}]]
    set right [tcl::mathfunc::max {*}[lmap name $names {expr {$xpos($name) + [width_of $name] / 2.0}}]]
    list $left $right
}

proc ntap {group ybottom ytop ytap channel} {
    global dev taps
    set well [lindex $dev([lindex $group 0]) 6]
    foreach name $group {
        if {[lindex $dev($name) 6] ne $well} { error "$name is not on the well $well of its group" }
    }
    lassign [row_extent $group] left right
    rect nwell $left $ybottom $right $ytop
    rect nsd [expr {$left + 0.2}] [expr {$ytap - 0.205}] [expr {$right - 0.2}] [expr {$ytap + 0.205}]
    rect nsc [expr {$left + 0.3}] [expr {$ytap - 0.085}] [expr {$right - 0.3}] [expr {$ytap + 0.085}]
    rect li [expr {$left + 0.22}] [expr {$ytap - 0.085}] [expr {$right - 0.22}] [expr {$ytap + 0.085}]
    lappend taps [list $well [expr {$left + 0.3}] [expr {$right - 0.3}] $ytap $channel]
}

# the N row's substrate strip, broken where the converters' n-wells sit
set taps {}
set yptap [expr {$floor(nrow) - 0.45}]
set runs {}
set run {}
set kind ""
foreach name [lsort -command {apply {{a b} {global xpos; expr {$xpos($a) < $xpos($b) ? -1 : 1}}}} $nrow] {
    set this [expr {[lindex $dev($name) 0] eq "n" ? "n" : "p"}]
    if {$this ne $kind && $run ne ""} { lappend runs $kind $run; set run {} }
    set kind $this
    lappend run $name
}
lappend runs $kind $run
foreach {kind run} $runs {
    if {$kind eq "p"} {
        ntap $run [expr {$yptap - 0.4}] [expr {$floor(nrow) + $height_n}] $yptap c3
        continue
    }
    lassign [row_extent $run] left right
    rect psd $left [expr {$yptap - 0.205}] $right [expr {$yptap + 0.205}]
    rect psc [expr {$left + 0.1}] [expr {$yptap - 0.085}] [expr {$right - 0.1}] [expr {$yptap + 0.085}]
    rect li [expr {$left + 0.02}] [expr {$yptap - 0.085}] [expr {$right - 0.02}] [expr {$yptap + 0.085}]
    lappend taps [list VSS $left $right $yptap c3]
}

# one n-well a group of the P row, split at the gaps; the dn drivers' well is their source, vhn
set yntap [expr {$floor(prow) - 0.35}]
set groups {}
set group {}
foreach name [concat $prow_left [list gap] $prow_centre [list gap] [lreverse [lmap n $prow_left {expr {$n eq "gap" ? "gap" : [dict get $mirrored $n]}}]]] {
    if {$name eq "gap"} {
        if {$group ne ""} { lappend groups $group }
        set group {}
    } else {
        lappend group $name
    }
}
if {$group ne ""} { lappend groups $group }
foreach group $groups {
    ntap $group [expr {$yntap - 0.4}] [expr {$floor(prow) + $height_p}] $yntap c1
}

# TRUNKS AND DROPS
foreach key [array names reach] {
    lassign [split $key ,] channel net
    lassign $reach($key) left right
    set yt [track_y $channel $net]
    rect m2 [expr {$left - 0.2}] [expr {$yt - $trunk / 2.0}] [expr {$right + 0.2}] [expr {$yt + $trunk / 2.0}]
    if {[info exists riserx($net)]} { square v2 $riserx($net) $yt 0.28 }
}

foreach term $terminals {
    lassign $term name pin net x channel
    if {"$channel,$net" in $lonely} { continue }
    set yt [track_y $channel $net]
    set yterm [expr {$pin eq "g" || $pin eq "t" ? $ygate($name) : $ydiff($name)}]
    if {$yt > $yterm} { set yend [expr {$yt + 0.16}] } else { set yend [expr {$yt - 0.16}] }
    rect m1 [expr {$x - $drop / 2.0}] $yterm [expr {$x + $drop / 2.0}] $yend
    square v1 $x $yt 0.26
    foreach tap $taps {
        lassign $tap tapnet left right ytap tapchannel
        if {$tapnet eq $net && $tapchannel eq $channel && $x > $left && $x < $right} {
            square mcon $x $ytap 0.17
        }
    }
}

set ycapvia [expr {$capbase - 1.75}]
foreach net $rising {
    set ys [lmap channel $span($net) {track_y $channel $net}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    if {$net in $ports} { set low 0.0 }
    if {$net in $capnets} { set high [expr {$net eq "VSS" ? $capbase + 0.6 : $ycapvia + 0.2}] }
    set x $riserx($net)
    rect m3 [expr {$x - $link / 2.0}] $low [expr {$x + $link / 2.0}] $high
}

# CAPACITORS: vlp on the left, vsh on the axis, vhn on the right; bottom plates joined on met3
foreach {name net size} $caps {
    set column [expr {$net eq "vsh" ? 0 : ([string index $name end] - 1)}]
    set ycentre [expr {$capbase + ($size / 2.0 + 0.2) + $column * ($cwide + 0.4 + $cgap)}]
    set x0 [expr {$xcap($net) - ($size / 2.0 + 0.93)}]
    box [um $x0] [um [expr {$ycentre - $size / 2.0 - 0.2}]] [um $x0] [um [expr {$ycentre - $size / 2.0 - 0.2}]]
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size nx 1 ny 1]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    set plate($name) [list [expr {$ycentre - $size / 2.0 + 0.195}] [expr {$ycentre + $size / 2.0 - 0.195}]]
    set metal3($name) [list $x0 [expr {$ycentre - $size / 2.0 - 0.2}] [expr {$x0 + $size + 1.86}] [expr {$ycentre + $size / 2.0 + 0.2}]]
}
foreach net {vlp vsh vhn} {
    set x [expr {$xcap($net) - 0.73}]
    square v3 $x $ycapvia 0.32
    set first [expr {$net eq "vlp" ? "CRp1" : ($net eq "vsh" ? "CSh" : "CRn1")}]
    rect m4 [expr {$x - 0.3}] [expr {$ycapvia - 0.2}] [expr {$x + 0.3}] [expr {[lindex $plate($first) 0] + 0.5}]
}
foreach {lower upper} {CRp1 CRp2 CRn1 CRn2} {
    set x [expr {[lindex $metal3($lower) 0] + $cwide / 2.0 + 0.2}]
    rect m4 [expr {$x - 0.3}] [expr {[lindex $plate($lower) 1] - 0.5}] [expr {$x + 0.3}] [expr {[lindex $plate($upper) 0] + 0.5}]
    lassign $metal3($lower) x1 y1 x2 y2
    rect m3 $x1 $y2 $x2 [lindex $metal3($upper) 1]
}
lassign $metal3(CSh) x1 y1 x2 y2
rect m3 [lindex $metal3(CRp1) 2] $y1 [lindex $metal3(CRn1) 0] [expr {$y1 + 2.0}]

# PORTS, in the order of the schematic's subcircuit
set index 1
foreach net $ports {
    if {$net eq "VDD" || $net eq "VSS"} {
        set channel [expr {$net eq "VDD" ? "c1" : "c3"}]
        set yt [track_y $channel $net]
        set left [expr {[lindex $reach($channel,$net) 0] - 0.2}]
        box [um $left] [um [expr {$yt - 0.15}]] [um [expr {$left + 1.0}]] [um [expr {$yt + 0.15}]]
        label $net c m2
    } else {
        set x $riserx($net)
        box [um [expr {$x - 0.2}]] [um 0] [um [expr {$x + 0.2}]] [um 0.4]
        label $net c m3
    }
    port make $index
    incr index
}

select top cell
gds write pfd.gds
quit -noprompt
