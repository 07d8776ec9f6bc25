# ccii_core layout: follower, output stage and Z mirrors

# Device sizes as in the schematics: type, total W, L, fingers (a resistor: type, W, total L, segments)
array set size {
    Mb1a  {pfet_01v8     800  2    80}
    Mb1b  {pfet_01v8     800  2    80}
    Mb7a  {pfet_01v8     600  2    60}
    Mb7b  {pfet_01v8     600  2    60}
    Mb1c  {pfet_01v8_lvt 1200 0.5  120}
    Mb7c  {pfet_01v8_lvt 900  0.5  90}
    Mbc   {pfet_01v8     20   2    2}
    Mpd   {pfet_01v8     20   2    2}
    Mrail {nfet_01v8_lvt 10   2    1}
    Mbr   {pfet_01v8     240  2    24}
    Mbrc  {pfet_01v8_lvt 180  0.5  18}
    Mi    {nfet_01v8_lvt 320  0.35 32}
    Mf    {nfet_01v8_lvt 320  0.35 32}
    Mic   {nfet_01v8_lvt 160  0.5  16}
    Mfc   {nfet_01v8_lvt 160  0.5  16}
    Mcr   {nfet_01v8_lvt 2.5  0.5  1}
    Mir   {nfet_01v8_lvt 60   0.35 8}
    Mb2a  {nfet_01v8     330  1    66}
    Mb2b  {nfet_01v8     325  1    65}
    Mb3   {nfet_01v8     75   1    15}
    Mb2r  {nfet_01v8     60   1    12}
    Mb3c  {nfet_01v8_lvt 75   0.5  10}
    Rq    {res_high_po_0p35 0.35 12}
    Msense {pfet_01v8    10   2    1}
    Msink {nfet_01v8_lvt 2.5  2    1}
    Mkp   {pfet_01v8_lvt 1    0.5  1}
    Mkn   {nfet_01v8_lvt 1    4    1}
    Mkick {nfet_01v8     2    0.5  1}
    Mre   {pfet_01v8     1    0.15 1}
    Mse   {pfet_01v8     1    0.15 1}
    Mke   {nfet_01v8     1    0.15 1}
    Rd    {res_high_po_2p85 2 1}
    Cd    {cap_mim_m3_1 22 22}
    Ryg   {res_high_po_5p73 5.73 2.4}
    Cyg   {nfet_01v8_lvt 264  4    12}
    Msa   {nfet_01v8     20   4    2}
    Msb   {nfet_01v8     20   4    2}
    Mst   {nfet_01v8_lvt 4    2    1}
    Msla  {pfet_01v8_lvt 10   2    1}
    Mslb  {pfet_01v8_lvt 10   2    1}
    Mservo     {pfet_01v8_lvt 40   2    4}
    Rsa   {res_high_po_0p35 0.35 50 2}
    Rsb   {res_high_po_0p35 0.35 50 2}
    Mservo_off {pfet_01v8     1    0.15 1}
    Cs    {cap_mim_m3_1 20 20}
    Rsf   {res_high_po_0p35 0.35 400 8}
    Csf   {cap_mim_m3_1 22 22}
    Mo1   {pfet_01v8_lvt 288  1    16}
    Mm1   {pfet_01v8_lvt 288  1    16}
    Ro1   {res_high_po_5p73 5.73 1}
    Mo2   {nfet_01v8_lvt 108  0.8  8}
    Mm4   {nfet_01v8_lvt 108  0.8  8}
    Mn    {nfet_01v8_lvt 40   0.5  4}
    Mp    {pfet_01v8_lvt 44   0.5  4}
    Mo1r  {pfet_01v8_lvt 7.2  1    1}
    Mpr   {pfet_01v8_lvt 16   0.5  1}
    Mdp   {nfet_01v8_lvt 32   2    2}
    Mxp   {nfet_01v8_lvt 32   2    2}
    Mrp   {pfet_01v8_lvt 22   2    2}
    Mlp   {pfet_01v8_lvt 2    1    1}
    Mvp   {pfet_01v8_lvt 4    1    1}
    Rp    {res_high_po_0p35 0.35 220 5}
    Msrp  {nfet_01v8     1    0.15 1}
    Mup   {pfet_01v8     1    0.15 1}
    Mcp   {pfet_01v8_lvt 15   15   1}
    Mo2r  {nfet_01v8_lvt 10.8 0.8  2}
    Mnr   {nfet_01v8_lvt 16   0.5  2}
    Mdn   {pfet_01v8_lvt 128  2    8}
    Mxn   {pfet_01v8_lvt 128  2    8}
    Mrn   {nfet_01v8_lvt 38   2    4}
    Mln   {nfet_01v8_lvt 4    2    1}
    Mvn   {nfet_01v8_lvt 2    2    1}
    Rn    {res_high_po_0p35 0.35 220 5}
    Msrn  {pfet_01v8     2    0.15 1}
    Mun   {nfet_01v8     1    0.15 1}
    Mcn   {nfet_01v8_lvt 15   15   1}
    Mca   {pfet_01v8_lvt 2    0.35 1}
    Mcb   {nfet_01v8_lvt 2    0.15 1}
    Rz1   {res_high_po_1p41 1.41 4}
    Rz2   {res_high_po_1p41 1.41 3}
    Cc1   {cap_mim_m3_1 24 24}
    Cc2a  {cap_mim_m3_1 24 24}
    Cc2b  {cap_mim_m3_1 24 24}
    Mc5   {nfet_01v8_lvt 600  0.5  30}
    Mc6   {nfet_01v8_lvt 600  0.5  30}
    Mm5   {nfet_01v8     240  1    12}
    Mm6   {nfet_01v8     240  1    12}
    Mc2   {pfet_01v8_lvt 1000 0.5  50}
    Mc3   {pfet_01v8_lvt 1000 0.5  50}
    Mm2   {pfet_01v8     720  0.7  40}
    Mm3   {pfet_01v8     720  0.7  40}
    Cn    {cap_mim_m3_1 44 44}
    Cpa   {cap_mim_m3_1 29.7 29.7}
    Cpb   {cap_mim_m3_1 29.7 29.7}
    Cxn1  {cap_mim_m3_1 18 18}
    Cxn2  {cap_mim_m3_1 18 18}
    Cxp1  {cap_mim_m3_1 18 18}
    Cxp2  {cap_mim_m3_1 18 18}
    Mxb   {nfet_01v8_lvt 10   0.5  2}
    Mxs   {nfet_01v8_lvt 30   2    3}
    MRN1  {nfet_01v8_lvt 40   2    4}
    MRN2  {nfet_01v8_lvt 40   0.5  4}
    MRN3  {nfet_01v8_lvt 40   0.5  4}
    MRN4  {pfet_01v8_lvt 20   0.5  2}
    MRN5  {pfet_01v8_lvt 20   0.5  2}
    MRN6  {pfet_01v8_lvt 20   0.5  2}
    MRN7  {nfet_01v8_lvt 10   0.5  2}
    MRN8  {pfet_01v8_lvt 20   0.5  2}
    MRN9  {nfet_01v8_lvt 10   0.5  2}
    MRP1  {nfet_01v8_lvt 40   2    4}
    MRP2  {nfet_01v8_lvt 40   0.5  4}
    MRP3  {nfet_01v8_lvt 40   0.5  4}
    MRP4  {pfet_01v8_lvt 20   0.5  2}
    MRP5  {pfet_01v8_lvt 20   0.5  2}
    MRP6  {pfet_01v8_lvt 20   0.5  2}
    MRP7  {nfet_01v8_lvt 10   0.5  2}
    MRP8  {pfet_01v8_lvt 20   0.5  2}
    MRP9  {nfet_01v8_lvt 10   0.5  2}
    MB1   {pfet_01v8_lvt 7.5  2    1}
    MB2   {pfet_01v8_lvt 10   0.5  1}
    MB3   {nfet_01v8_lvt 10   2    1}
    Mzp   {pfet_01v8_lvt 2    0.35 1}
    Mzn   {nfet_01v8_lvt 2    0.15 1}
}

# rows of the big arrays
set rows(PA) 5
set rows(TAIL) 4

# Floorplan: bands of devices (bottom, height) and routing channels between them
set y 1
foreach {kind name height} {chan C0 10 band B1 50 chan CA 37 band B2 32 chan CB 42 band B3 36 chan CC 29.5 band B4 58 chan CD 10} {
    set ${kind}($name) [list $y $height]
    set y [expr {$y + $height + ($name in {C0 B4} ? 1 : 0)}]
}
set gap 3.8

proc finger_w {name} { global size; lassign $size($name) type w l nf; expr {double($w) / $nf} }
proc gate_l {name} { global size; lindex $size($name) 2 }
proc fingers {name} { global size; lindex $size($name) 3 }
proc model {name} { global size; lindex $size($name) 0 }
# fingers of the devices listed, those not in the table counting none
proc pairs {args} {
    set n 0
    foreach d $args { if {[info exists ::size($d)]} { incr n [fingers $d] } }
    return $n
}

# Geometry helpers
proc r5 {v} { expr {round($v * 200.0) / 200.0} }

set wires {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
    global wires
    set xa [r5 [expr {min($x1, $x2)}]]
    set xb [r5 [expr {max($x1, $x2)}]]
    set ya [r5 [expr {min($y1, $y2)}]]
    set yb [r5 [expr {max($y1, $y2)}]]
    box values [expr {round($xa * 200)}] [expr {round($ya * 200)}] [expr {round($xb * 200)}] [expr {round($yb * 200)}]
    paint $layer
    if {$net ne ""} { lappend wires [list $layer $xa $ya $xb $yb $net] }
}
proc hbar {layer y x1 x2 h {net ""}} { rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}] $net }
proc vbar {layer x y1 y2 w {net ""}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 $net }
proc cbox {layer x y w h {net ""}} { rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] $net }

# via1 on a vertical stripe (h tall), on a horizontal gate pad
proc via1v {x y h net} {
    cbox via1 $x $y 0.26 $h
    cbox metal1 $x $y 0.26 [expr {$h + 0.12}]
}
proc via1h {x y net} {
    cbox via1 $x $y 0.26 0.26
    cbox metal1 $x $y 0.38 0.26
}
# stack from metal2 up to metal3 or metal4
proc via2at {x y net} {
    cbox metal2 $x $y 0.52 0.52 $net
    cbox via2 $x $y 0.4 0.4
    cbox metal3 $x $y 0.52 0.52 $net
}
proc via3at {x y net} {
    cbox metal3 $x $y 0.52 0.52 $net
    cbox via3 $x $y 0.4 0.4
    cbox metal4 $x $y 0.52 0.52 $net
}

# Devices from the kit's generators, placed by lower-left corner
array set dev {}
array set cellcache {}
# The generators name a cell by a short hash of its parameters, and a second device
# whose hash collides gets the first one's cell. Each new cell is renamed at once.
proc gen {key args} {
    global cellcache
    if {![info exists cellcache($key)]} {
        set made [magic::gencell_makecell {*}$args]
        set name ccii_dev_[array size cellcache]
        cellname rename $made $name
        set cellcache($key) $name
    }
    return $cellcache($key)
}

# nfets stand on the bottom of their band, pfets hang from its top
proc mos {name type fw l nf m xl band {dry 0}} {
    global dev
    set p [expr {$l + 0.29}]
    if {[string match nfet* $type]} {
        set go 0.275; set gy 1.09; set ro 0.67
    } else {
        set go 0.32; set gy 1.18; set ro 0.715
    }
    set hx [expr {$nf * $p / 2.0 + 0.835}]
    set hy [expr {($m - 1) * ($fw + $gy) / 2.0 + $fw / 2.0 + $ro + 0.38}]
    lassign $band b0 bh
    if {[string match nfet* $type]} {
        set yb $b0
    } else {
        set yb [expr {$b0 + $bh - 2 * $hy}]
    }
    set cx [expr {round(($xl + $hx) * 100) / 100.0}]
    set cy [expr {round(($yb + $hy) * 100) / 100.0}]
    if {!$dry} {
        set cell [gen "$type $fw $l $nf $m" sky130::sky130_fd_pr__$type w $fw l $l nf $nf m $m \
            guard 1 topc 1 botc 1 full_metal 1 viagr 100 viagl 100 viagt 60 viagb 60]
        getcell $cell child 0 0 parent ${cx}um ${cy}um
    }
    array set dev [list $name,type $type $name,fw $fw $name,l $l $name,nf $nf $name,m $m \
        $name,p $p $name,go $go $name,dy [expr {$fw + $gy}] $name,ro $ro $name,cx $cx $name,cy $cy \
        $name,xl [expr {$cx - $hx}] $name,xr [expr {$cx + $hx}] \
        $name,yb [expr {$cy - $hy}] $name,yt [expr {$cy + $hy}]]
    return [expr {$cx + $hx}]
}
proc D {name key} { global dev; return $dev($name,$key) }
# stripe nearest to a fraction of the row
proc at {name f} { sx $name [expr {int(round($f * [D $name nf]))}] }
proc sx {name k} { expr {[D $name cx] + ($k - [D $name nf] / 2.0) * [D $name p]} }
proc fx {name i} { expr {[D $name cx] + ($i + 0.5 - [D $name nf] / 2.0) * [D $name p]} }
proc ry {name j} { expr {[D $name cy] + ($j - ([D $name m] - 1) / 2.0) * [D $name dy]} }
proc pady {name j side} {
    set off [expr {[D $name fw] / 2.0 + [D $name go]}]
    if {$side eq "top"} { expr {[ry $name $j] + $off} } else { expr {[ry $name $j] - $off} }
}
# inner edge of the guard ring's metal
proc ringx {name side} {
    set off [expr {[D $name nf] * [D $name p] / 2.0 + 0.455}]
    if {$side eq "left"} { expr {[D $name cx] - $off} } else { expr {[D $name cx] + $off} }
}

# Source and drain bars: one metal2 bar a net in each row, via1 on each of its stripes.
# slots lists the nets bottom to top; stripes gives the net of every stripe.
proc slot_y {name j net} {
    global dev
    set slots $dev($name,slots)
    set n [llength $slots]
    set pitch [expr {[D $name fw] / $n}]
    set i [lsearch $slots $net]
    # a 1 um finger packs its two bars at minimum spacing to clear the gate wire
    if {$pitch < 0.66} { return [expr {[ry $name $j] + ($i - ($n - 1) / 2.0) * 0.4}] }
    expr {[ry $name $j] - [D $name fw] / 2.0 + $pitch * ($i + 0.5)}
}
# Signal bars stay narrow: a bar crosses every stripe of its row, and on A and B that
# overlap is part of the capacitance that sets Z_X.
proc bar_h {name net} {
    global dev
    set pitch [expr {[D $name fw] / [llength $dev($name,slots)]}]
    expr {max(min($pitch - 0.3, [wide $net] > 0.6 ? 2.5 : 1.0), 0.26)}
}
proc sdrow {name j stripes} {
    global dev
    foreach net $dev($name,slots) {
        set h [bar_h $name $net]
        set xs {}
        set k 0
        foreach s $stripes {
            if {$s eq $net} { lappend xs [sx $name $k] }
            incr k
        }
        if {$xs eq ""} continue
        set y [slot_y $name $j $net]
        foreach x $xs { via1v $x $y [expr {max($h - 0.12, 0.26)}] $net }
        set x1 [expr {[sx $name 0] - 0.19}]
        set x2 [expr {[sx $name [D $name nf]] + 0.19}]
        hbar metal2 $y $x1 $x2 $h $net
        set dev($name,bar,$j,$net) [list $y $x1 $x2]
    }
}
# extend a bar sideways to x
proc barto {name j net x} {
    global dev
    lassign $dev($name,bar,$j,$net) y x1 x2
    hbar metal2 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] [bar_h $name $net] $net
}

# Gate straps on metal1 over the pads of fingers first..last
proc gstrap {name j side first last} {
    set hl [expr {max(([D $name l] - 0.04) / 2.0, 0.2)}]
    set y [pady $name $j $side]
    hbar metal1 $y [expr {[fx $name $first] - $hl}] [expr {[fx $name $last] + $hl}] 0.23
}
# gate pad of finger i up to a metal2 pad
proc gtap {name j side i net} {
    set x [fx $name $i]
    set y [pady $name $j $side]
    via1h $x $y $net
    cbox metal2 $x $y 0.52 0.52 $net
    return [list $x $y]
}
# dummy fingers a..b at a row end: gate pads strapped to the guard ring on that side
proc dummy {name j a b} {
    set hl [expr {([D $name l] - 0.04) / 2.0}]
    foreach side {top bottom} {
        set y [pady $name $j $side]
        if {$a == 0} {
            hbar metal1 $y [ringx $name left] [expr {[fx $name $b] + $hl}] 0.23
        } else {
            hbar metal1 $y [expr {[fx $name $a] - $hl}] [ringx $name right] 0.23
        }
    }
}
# Dummy finger at a row end with its gate on its outer stripe. It shares the source
# diffusion, and only a dummy with gate, source and drain on one net is dropped by LVS.
proc dummy_to_stripe {name j i} {
    set k [expr {$i == 0 ? 0 : $i + 1}]
    set x [sx $name $k]
    set hl [expr {([D $name l] - 0.04) / 2.0}]
    set top [expr {[ry $name $j] + [D $name fw] / 2.0}]
    foreach side {top bottom} {
        set y [pady $name $j $side]
        set edge [expr {$side eq "top" ? $top - 0.3 : $top - [D $name fw] + 0.3}]
        vbar metal1 $x $edge [expr {$y + ($side eq "top" ? 0.115 : -0.115)}] 0.23
        if {$i == 0} {
            hbar metal1 $y [expr {$x - 0.115}] [expr {[fx $name $i] + $hl}] 0.23
        } else {
            hbar metal1 $y [expr {[fx $name $i] - $hl}] [expr {$x + 0.115}] 0.23
        }
    }
}

# Gates of an interdigitated pair on two nets. Each run of fingers of one device gets its
# own straps, and the runs of a net are joined by a metal2 bar on that net's side of the row.
# nets maps each drain net to its gate net and side.
proc split_gates {name j stripes source nets} {
    global dev
    lassign [used $stripes] first last
    set runs {}
    for {set i $first} {$i <= $last} {incr i} {
        set pair [lrange $stripes $i [expr {$i + 1}]]
        set drain [lindex [lsearch -all -inline -not -exact $pair $source] 0]
        set gate [dict get $nets $drain]
        if {[llength $runs] && [lindex $runs end 0] eq $gate} {
            lset runs end 2 $i
        } else {
            lappend runs [list $gate $i $i]
        }
    }
    foreach run $runs {
        lassign $run gate a b
        lassign $gate net side
        gstrap $name $j top $a $b
        gstrap $name $j bottom $a $b
        for {set i $a} {$i <= $b} {incr i} { via1h [fx $name $i] [pady $name $j $side] $net }
        if {![info exists span($net)]} { set span($net) [list $side $a $b] }
        lset span($net) 2 $b
    }
    foreach net [array names span] {
        lassign $span($net) side a b
        set y [pady $name $j $side]
        set x1 [expr {[fx $name $a] - 0.25}]
        set x2 [expr {[fx $name $b] + 0.25}]
        hbar metal2 $y $x1 $x2 0.4 $net
        set dev($name,gbar,$net) [list $y $x1 $x2]
    }
}

# Routing channels: metal4 tracks, one a net, allocated bottom up
array set track {}
array set tnext {}
array set tspan {}
# Supply and X, Z currents get wide tracks, trunks and links
proc wide {net} { expr {$net in {VDD VSS X Z} ? 1.0 : 0.52} }
proc track_w {ch net} {
    if {$ch in {C0 CD}} { return 6.0 }
    if {$net in {VDD VSS}} { return 2.0 }
    if {$net in {X Z}} { return 1.5 }
    return 0.52
}
proc tracky {ch net} {
    global track tnext chan
    if {![info exists track($ch,$net)]} {
        set w [track_w $ch $net]
        lassign $chan($ch) y0 h
        if {![info exists tnext($ch)]} { set tnext($ch) [expr {$y0 + 0.5}] }
        set y [expr {$tnext($ch) + $w / 2.0}]
        set tnext($ch) [expr {$tnext($ch) + $w + 0.48}]
        if {$tnext($ch) > $y0 + $h} { error "channel $ch is full at net $net" }
        set track($ch,$net) [list $y $w]
    }
    lindex $track($ch,$net) 0
}
proc tspan {ch net x} {
    global tspan
    if {[info exists tspan($ch,$net)]} {
        lassign $tspan($ch,$net) a b
        set tspan($ch,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set tspan($ch,$net) [list $x $x]
    }
}
# metal3 riser from a metal2 point up or down to the net's track in a channel
proc riser {net x y ch} {
    set ty [tracky $ch $net]
    via2at $x $y $net
    vbar metal3 $x $y $ty 0.52 $net
    via3at $x $ty $net
    tspan $ch $net $x
}
# metal3 link between the net's tracks in two channels
proc link {net x ch1 ch2} {
    set y1 [tracky $ch1 $net]
    set y2 [tracky $ch2 $net]
    via3at $x $y1 $net
    vbar metal3 $x $y1 $y2 [wide $net] $net
    via3at $x $y2 $net
    tspan $ch1 $net $x
    tspan $ch2 $net $x
}
# Links wait until every trunk is drawn, then take the first free lane in their gap
set pending_links {}
proc link_later {net x1 x2 ch1 ch2} {
    global pending_links
    lappend pending_links [list $net $x1 $x2 $ch1 $ch2]
}
proc lane_free {x y1 y2 {hw 0.26}} {
    global wires
    foreach w $wires {
        lassign $w layer ax1 ay1 ax2 ay2 net
        if {$layer ne "metal3"} continue
        if {$ax1 >= $x + $hw + 0.3 || $ax2 <= $x - $hw - 0.3} continue
        if {$ay1 >= $y2 + 0.6 || $ay2 <= $y1 - 0.6} continue
        return 0
    }
    return 1
}
proc draw_links {} {
    global pending_links wires
    set right 0
    foreach w $wires { set right [expr {max($right, [lindex $w 3])}] }
    foreach l $pending_links {
        lassign $l net x1 x2 ch1 ch2
        set y1 [tracky $ch1 $net]
        set y2 [tracky $ch2 $net]
        set hw [expr {[wide $net] / 2.0}]
        # the gap first, then past the right end of everything drawn
        set x ""
        foreach {a b} [list $x1 $x2 [expr {$right + 1.0}] [expr {$right + 30.0}]] {
            for {set t $a} {$t <= $b} {set t [expr {$t + 0.1}]} {
                if {[lane_free $t [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $hw]} { set x $t; break }
            }
            if {$x ne ""} break
        }
        link $net $x $ch1 $ch2
    }
}
proc draw_tracks {} {
    global track tspan
    foreach key [array names tspan] {
        lassign $tspan($key) a b
        lassign $track($key) y w
        hbar metal4 $y [expr {$a - 0.26}] [expr {$b + 0.26}] $w [lindex [split $key ,] 1]
    }
}

# Small device: source and drain out to risers beside it, the gate strapped on the side
# of its channel. dirs names the channel of every net.
proc small {name xl band source drain gate dirs} {
    global dev size
    set yb [lindex $band 0]
    set type [model $name]
    set nf [fingers $name]
    set fw [finger_w $name]
    set stripes [alternate $nf $source $drain]
    set nets [expr {$source eq $drain ? [list $source] : [list $source $drain]}]
    array set dir $dirs
    set gch $dir($gate)
    set side [expr {[chan_above $gch $yb] ? "top" : "bottom"}]
    # the gate wire passes the first net's riser, so that net's bar keeps away from the gate side
    set dev($name,slots) [expr {$side eq "top" ? $nets : [lreverse $nets]}]
    # slide right until the risers find free lanes
    while 1 {
        mos $name $type $fw [gate_l $name] $nf 1 $xl $band 1
        set xa [expr {[D $name xl] - 0.9}]
        set xb [expr {[D $name xr] + 0.9}]
        set xg [expr {[D $name xl] - 1.9}]
        set lanes [list $xa [slot_y $name 0 [lindex $nets 0]] $dir([lindex $nets 0]) \
                       $xg [pady $name 0 $side] $gch]
        if {[llength $nets] > 1} {
            lappend lanes $xb [slot_y $name 0 [lindex $nets 1]] $dir([lindex $nets 1])
        }
        if {[lanes_free $lanes]} break
        set xl [expr {$xl + 0.5}]
    }
    mos $name $type $fw [gate_l $name] $nf 1 $xl $band
    sdrow $name 0 $stripes
    gstrap $name 0 top 0 [expr {$nf - 1}]
    gstrap $name 0 bottom 0 [expr {$nf - 1}]
    set n0 [lindex $nets 0]
    barto $name 0 $n0 $xa
    riser $n0 $xa [lindex $dev($name,bar,0,$n0) 0] $dir($n0)
    if {[llength $nets] > 1} {
        set n1 [lindex $nets 1]
        barto $name 0 $n1 $xb
        riser $n1 $xb [lindex $dev($name,bar,0,$n1) 0] $dir($n1)
    }
    set y [pady $name 0 $side]
    lassign [gtap $name 0 $side 0 $gate] x
    hbar metal2 $y $xg $x 0.52 $gate
    riser $gate $xg $y $gch
    return [expr {[D $name xr] + $::gap}]
}
# x y channel triples: is metal3 free from y to the channel's track?
proc lanes_free {lanes} {
    global chan
    foreach {x y ch} $lanes {
        lassign $chan($ch) c0 ch_h
        set ty [expr {$c0 > $y ? $c0 + $ch_h : $c0}]
        if {![lane_free $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]} { return 0 }
    }
    return 1
}
proc chan_above {ch y} {
    global chan
    expr {[lindex $chan($ch) 0] > $y}
}

# Interleave unit counts over n places: the largest net fills, the others are spread evenly
proc spread {counts} {
    set total 0
    set major ""
    set most 0
    foreach {net n} $counts {
        incr total $n
        if {$n > $most} { set most $n; set major $net }
    }
    set out [lrepeat $total $major]
    foreach {net n} $counts {
        if {$net eq $major} continue
        for {set i 0} {$i < $n} {incr i} {
            set k [expr {int(($i + 0.5) * $total / $n)}]
            while {[lindex $out $k] ne $major} { set k [expr {($k + 1) % $total}] }
            lset out $k $net
        }
    }
    return $out
}

# Rows of a common array: source stripes between drain stripes, a dummy finger at each end.
# units holds one drain net a stripe (two fingers); halves lists the nets with one more finger,
# each taking the place of the left dummy of one row.
proc array_rows {m units source {halves {}}} {
    set n [llength $units]
    set q [expr {int(ceil(($n + [llength $halves] / 2.0) / double($m)))}]
    set rows {}
    set u 0
    for {set j 0} {$j < $m} {incr j} {
        set stripes [list [expr {$j < [llength $halves] ? [lindex $halves $j] : $source}] $source]
        for {set i 0} {$i < $q} {incr i} {
            if {$u < $n} {
                lappend stripes [lindex $units $u] $source
                incr u
            } else {
                lappend stripes $source $source
            }
        }
        lappend stripes $source
        lappend rows $stripes
    }
    return [list [expr {2 * $q + 2}] $rows]
}
# first and last finger whose stripes differ
proc used {stripes} {
    set first -1
    set last -1
    for {set i 0} {$i < [llength $stripes] - 1} {incr i} {
        if {[lindex $stripes $i] ne [lindex $stripes [expr {$i + 1}]]} {
            if {$first < 0} { set first $i }
            set last $i
        }
    }
    list $first $last
}

# Place and wire every row of an array, gate strapped on both sides of each row
proc array_dev {name type fw l nf m xl band slots rows gate} {
    global dev
    mos $name $type $fw $l $nf $m $xl $band
    set dev($name,slots) $slots
    for {set j 0} {$j < $m} {incr j} {
        set stripes [lindex $rows $j]
        sdrow $name $j $stripes
        lassign [used $stripes] first last
        gstrap $name $j top $first $last
        gstrap $name $j bottom $first $last
        if {$first > 0} { dummy $name $j 0 [expr {$first - 1}] }
        if {$last < $nf - 1} { dummy $name $j [expr {$last + 1}] [expr {$nf - 1}] }
    }
}
# Plain multi-finger device, all fingers used
proc plain_dev {name type fw l nf m xl band slots rows gate} {
    global dev
    mos $name $type $fw $l $nf $m $xl $band
    set dev($name,slots) $slots
    for {set j 0} {$j < $m} {incr j} {
        sdrow $name $j [lindex $rows $j]
        gstrap $name $j top 0 [expr {$nf - 1}]
        gstrap $name $j bottom 0 [expr {$nf - 1}]
    }
}

# Trunk over an array's blocks: metal3 at x through every row's bar of the net, on to a channel
proc trunk {names net x ch} {
    global dev
    set ys {}
    foreach name $names {
        for {set j 0} {$j < [D $name m]} {incr j} {
            if {![info exists dev($name,bar,$j,$net)]} continue
            set y [lindex $dev($name,bar,$j,$net) 0]
            via2at $x $y $net
            lappend ys $y
        }
    }
    if {$ys eq ""} return
    set ty [tracky $ch $net]
    lappend ys $ty
    vbar metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [wide $net] $net
    via3at $x $ty $net
    tspan $ch $net $x
}
# Gate trunk: taps finger i on one side of every row
proc gtrunk {names net i side ch} {
    set ys {}
    foreach name $names {
        for {set j 0} {$j < [D $name m]} {incr j} {
            lassign [gtap $name $j $side $i $net] x y
            via2at $x $y $net
            lappend ys $y
        }
    }
    set ty [tracky $ch $net]
    lappend ys $ty
    vbar metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.52 $net
    via3at $x $ty $net
    tspan $ch $net $x
}

# Rows split into blocks of at most per rows, each block a cell of its own. Latch-up rules
# want every diffusion within 15 um of a tap. Neighbouring guard rings stay 0.27 um apart
# (shared ring segments put their contacts too close) and are joined by a metal1 bridge.
proc blocks {base kind type fw l nf per xl band slots rows gate} {
    set names {}
    set n [llength $rows]
    set b $band
    set i 0
    for {set j 0} {$j < $n} {incr j $per} {
        set part [lrange $rows $j [expr {min($j + $per, $n) - 1}]]
        set name $base$i
        ${kind}_dev $name $type $fw $l $nf [llength $part] $xl $b $slots $part $gate
        if {$i > 0} {
            set prev [lindex $names end]
            set cx [D $name cx]
            if {[string match nfet* $type]} {
                rect metal1 [expr {$cx - 0.5}] [expr {[D $prev yt] - 0.3}] [expr {$cx + 0.5}] [expr {[D $name yb] + 0.3}]
            } else {
                rect metal1 [expr {$cx - 0.5}] [expr {[D $name yt] - 0.3}] [expr {$cx + 0.5}] [expr {[D $prev yb] + 0.3}]
            }
        }
        lappend names $name
        lassign $band b0 bh
        if {[string match nfet* $type]} {
            set b [list [expr {[D $name yt] - 0.08}] $bh]
        } else {
            set b [list $b0 [expr {[D $name yb] + 0.08 - $b0}]]
        }
        incr i
    }
    return $names
}

# n drain stripes each for a and b, in ABBA order
proc abba {n a b} {
    set out {}
    for {set i 0} {$i < 2 * $n} {incr i} { lappend out [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}] }
    return $out
}
proc alternate {nf even odd} {
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$k % 2 ? $odd : $even}] }
    return $stripes
}

# Well tied to the source: via1 where the source bar crosses the ring's left side
proc welltie {name net} {
    set x [expr {[ringx $name left] - 0.115}]
    set y [slot_y $name 0 $net]
    cbox via1 $x $y 0.26 0.26
    cbox metal1 $x $y 0.26 0.38
}
# Band rail on metal1 along the rings' outer edges, tied to a track at x
proc rail {band side x1 x2} {
    set y [rail_y $band $side]
    hbar metal1 $y $x1 $x2 0.6
    return $y
}
proc rail_y {band side} {
    lassign $band b0 bh
    expr {$side eq "bottom" ? $b0 + 0.15 : $b0 + $bh - 0.15}
}
proc railtie {y x net ch} {
    while {![lanes_free [list $x $y $ch]]} { set x [expr {$x + 0.1}] }
    cbox via1 $x $y 0.26 0.26
    cbox metal1 $x $y 0.38 0.38
    riser $net $x $y $ch
}

# Tap strip across the cell: p+ on the substrate, or n+ in an n-well of its own
proc strip {kind y x1 x2} {
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.5}] [expr {$y - 0.75}] [expr {$x2 + 0.5}] [expr {$y + 0.75}]
    }
    rect ${kind}sd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# High-resistance poly, vertical: first terminal at the bottom out to the left, second one
# out to the right. A long one is equal segments side by side in one guard ring, joined on
# metal1 at alternate ends, which LVS merges back into one resistor. The second terminal is
# at the top for an odd count and at the bottom for an even one.
proc resistor {name xl band bot top dirs} {
    global dev size
    array set dir $dirs
    lassign $size($name) type w l n
    if {$n eq ""} { set n 1 }
    set ls [expr {$l / $n}]
    set cell [gen "$type $w $ls $n" sky130::sky130_fd_pr__$type w $w l $ls nx $n guard 1]
    set pitch [expr {$w + 0.48}]
    set hx [expr {(($n - 1) * $pitch + $w) / 2.0 + 0.83}]
    set hy [expr {$ls / 2.0 + 2.91}]
    set t [expr {$ls / 2.0 + 1.0}]
    set t2 [expr {$n % 2 ? $t : -$t}]
    while 1 {
        set cx [expr {round(($xl + $hx) * 100) / 100.0}]
        set cy [expr {round(([lindex $band 0] + $hy) * 100) / 100.0}]
        set xa [expr {$xl - 0.9}]
        set xb [expr {$cx + $hx + 0.9}]
        if {[lanes_free [list $xa [expr {$cy - $t}] $dir($bot) $xb [expr {$cy + $t2}] $dir($top)]]} break
        set xl [expr {$xl + 0.5}]
    }
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    set x0 [expr {$cx - ($n - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set y [expr {$i % 2 ? $cy - $t : $cy + $t}]
        set x [expr {$x0 + $i * $pitch}]
        hbar metal1 $y [expr {$x - 0.125}] [expr {$x + $pitch + 0.125}] 0.4
    }
    set x1 [expr {$x0 + ($n - 1) * $pitch}]
    foreach {net y x xs} [list $bot [expr {$cy - $t}] $xa $x0 $top [expr {$cy + $t2}] $xb $x1] {
        via1v $xs $y 0.3 $net
        hbar metal2 $y [expr {$xs + ($x < $xs ? 0.25 : -0.25)}] $x 0.52 $net
        riser $net $x $y $dir($net)
    }
    return [expr {$cx + $hx + $::gap}]
}

# Single-segment resistor beside an array row, wired to two of its gate bars without a
# channel: the first net's bar runs straight to the lower terminal, the second one's bar
# steps down to the upper terminal.
proc gate_resistor {name xl row low high} {
    global dev size
    lassign $size($name) type w l
    set cell [gen "$type $w $l 1" sky130::sky130_fd_pr__$type w $w l $l nx 1 guard 1]
    set hx [expr {$w / 2.0 + 0.83}]
    set t [expr {$l / 2.0 + 1.0}]
    lassign $dev($row,gbar,$low) ylow
    lassign $dev($row,gbar,$high) yhigh x1 x2
    set cx [expr {round(($xl + $hx) * 100) / 100.0}]
    set cy [expr {$ylow + $t}]
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    foreach net [list $low $high] y [list $ylow [expr {$cy + $t}]] {
        via1v $cx $y 0.3 $net
    }
    hbar metal2 $ylow [lindex $dev($row,gbar,$low) 2] [expr {$cx + 0.3}] 0.4 $low
    hbar metal2 $yhigh $x2 [expr {$cx + 0.2}] 0.4 $high
    vbar metal2 $cx [expr {$cy + $t - 0.3}] $yhigh 0.4 $high
    return [expr {$cx + $hx + $::gap}]
}

# MIM capacitor: both plates rise or fall to one channel.
# The top plate leaves through a metal4 tongue, the bottom one through metal3 on its right margin.
proc mim {name xl band top bot ch} {
    global size
    lassign $size($name) type s
    set cell [gen "$type $s" sky130::sky130_fd_pr__$type w $s l $s]
    set hx [expr {$s / 2.0 + 0.93}]
    set cy [expr {round(([lindex $band 0] + [lindex $band 1] / 2.0) * 100) / 100.0}]
    set up [chan_above $ch $cy]
    set sgn [expr {$up ? 1 : -1}]
    while 1 {
        set cx [expr {round(($xl + $hx) * 100) / 100.0}]
        set lanes [list [expr {$cx - 0.73}] [expr {$cy + $sgn * $s / 2.0}] $ch \
                        [expr {$cx + $s / 2.0 + 0.1}] [expr {$cy + $sgn * $s / 2.0}] $ch]
        if {[lanes_free $lanes]} break
        set xl [expr {$xl + 0.5}]
    }
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    set sgn [expr {$up ? 1 : -1}]
    set xt [expr {$cx - 0.73}]
    set edge [expr {$cy + $sgn * ($s / 2.0 - 0.3)}]
    set yt [expr {$cy + $sgn * ($s / 2.0 + 2.0)}]
    vbar metal4 $xt $edge $yt 1.0 $top
    via3at $xt $yt $top
    set ty [tracky $ch $top]
    vbar metal3 $xt $yt $ty 0.52 $top
    via3at $xt $ty $top
    tspan $ch $top $xt
    set xb [expr {$cx + $s / 2.0 + 0.1}]
    set yb [expr {$cy + $sgn * ($s / 2.0)}]
    set ty [tracky $ch $bot]
    vbar metal3 $xb $yb $ty 0.52 $bot
    via3at $xb $ty $bot
    tspan $ch $bot $xb
    return [expr {$cx + $hx + $::gap}]
}

# Cell

drc off
snap internal
cellname rename (UNNAMED) ccii_core
load ccii_core

# Band 1: tail array, input pair, Mo2/Mm4, the n-side Z mirror and its replica capacitors, replica resistors

# Mb2 with the B sink Mb3 and the replica Mb2r: one drain stripe is two fingers, and the
# odd finger of a net takes the left dummy of a row
set x 6
set counts {}
set halves {}
foreach {net devices} {S {Mb2a Mb2b} Bc Mb3 Sr Mb2r} {
    lappend counts $net [expr {[pairs {*}$devices] / 2}]
    if {[pairs {*}$devices] % 2} { lappend halves $net }
}
set units [spread $counts]
lassign [array_rows $rows(TAIL) $units VSS $halves] nf tailrows
set tail [blocks TAIL array [model Mb2a] [finger_w Mb2a] [gate_l Mb2a] $nf 2 $x $band(B1) {VSS S Bc Sr} $tailrows vbt]
foreach f {0.08 0.28 0.48 0.68 0.88} { trunk $tail VSS [at TAIL0 $f] C0 }
foreach f {0.15 0.75} { trunk $tail S [at TAIL0 $f] CA }
trunk $tail Bc [at TAIL0 0.35] CA
trunk $tail Sr [at TAIL0 0.55] CA
gtrunk $tail vbt [expr {[D TAIL0 nf] * 2 / 5}] top CA
set x [expr {[D TAIL0 xr] + $gap}]
set ties1 [list [expr {$x - $gap + 1.0}]]
link VSS [expr {$x - 1.0}] C0 CA

# Mi and Mf: two rows, ABBA over BAAB, dummies at the ends
set pattern0 [abba [expr {[fingers Mi] / 4}] Di Df]
set pattern1 [abba [expr {[fingers Mi] / 4}] Df Di]
lassign [array_rows 1 $pattern0 S] nf rows0
lassign [array_rows 1 $pattern1 S] nf rows1
set mifrows [concat $rows0 $rows1]
mos MIF [model Mi] [finger_w Mi] [gate_l Mi] $nf 2 $x $band(B1)
set dev(MIF,slots) {S Di Df}
foreach j {0 1} { sdrow MIF $j [lindex $mifrows $j] ; dummy_to_stripe MIF $j 0 ; dummy_to_stripe MIF $j [expr {$nf - 1}] }
# gates: Y on the outer pads, XS on the pads between the rows
foreach j {0 1} outer {bottom top} inner {top bottom} {
    set pattern [expr {$j ? $pattern1 : $pattern0}]
    for {set i 1} {$i < $nf - 1} {incr i} {
        foreach side {top bottom} { cbox metal1 [fx MIF $i] [pady MIF $j $side] 0.38 0.26 }
    }
    for {set i 1} {$i < $nf - 1} {incr i} {
        set net [expr {[lindex $pattern [expr {($i - 1) / 2}]] eq "Di" ? "yg" : "XS"}]
        set side [expr {$net eq "yg" ? $outer : $inner}]
        via1h [fx MIF $i] [pady MIF $j $side] $net
    }
    foreach net {yg XS} side [list $outer $inner] {
        hbar metal2 [pady MIF $j $side] [expr {[fx MIF 1] - 0.25}] [expr {[fx MIF [expr {$nf - 2}]] + 0.25}] 0.52 $net
    }
}
hbar metal2 [expr {([pady MIF 0 top] + [pady MIF 1 bottom]) / 2}] [expr {[fx MIF 1] - 0.25}] [expr {[fx MIF [expr {$nf - 2}]] + 0.25}] 0.6 XS
foreach k {5 29} { trunk MIF S [sx MIF $k] CA }
foreach k {9} { trunk MIF Di [sx MIF $k] CA }
foreach k {25} { trunk MIF Df [sx MIF $k] CA }
set xk [sx MIF 13]
foreach y [list [pady MIF 0 bottom] [pady MIF 1 top]] { via2at $xk $y yg }
vbar metal3 $xk [pady MIF 0 bottom] [tracky CA yg] 0.52 yg
via3at $xk [tracky CA yg] yg
tspan CA yg $xk
set xk [sx MIF 21]
set y [expr {([pady MIF 0 top] + [pady MIF 1 bottom]) / 2}]
via2at $xk $y XS
vbar metal3 $xk $y [tracky CA XS] 0.52 XS
via3at $xk [tracky CA XS] XS
tspan CA XS $xk
set x [expr {[D MIF xr] + $gap}]
lappend ties1 [expr {$x - 1.2}]

# Mo2 and its Z copy Mm4: ABBA, dummies on VSS at the row ends. B rises straight to its
# track in CB through the gap between Mfc2 and Mic2, so it has no track in CA.
set pattern [abba [expr {[fingers Mo2] / 2}] X sense_n]
lassign [array_rows 1 $pattern VSS] nf morows
array_dev MO2 [model Mo2] [finger_w Mo2] [gate_l Mo2] $nf 1 $x $band(B1) {VSS X sense_n} $morows B
foreach k {1 9 17} { trunk MO2 VSS [sx MO2 $k] C0 }
foreach k {8 10} { trunk MO2 X [sx MO2 $k] CA }
foreach k {3 15} { trunk MO2 sense_n [sx MO2 $k] CA }
gtrunk MO2 B 4 top CB
# an empty track in CA between sense_n and the fold tracks
set tnext(CA) [expr {$tnext(CA) + 1.0}]
set x [expr {[D MO2 xr] + $gap}]
lappend ties1 [expr {$x - 1.2}]

plain_dev Mc5 [model Mc5] [finger_w Mc5] [gate_l Mc5] [fingers Mc5] 1 $x $band(B1) {fold_n sense_p} \
    [list [alternate [fingers Mc5] fold_n sense_p]] vbnc
foreach k {4 16 26} { trunk Mc5 fold_n [sx Mc5 $k] CA }
foreach k {7 13 23} { trunk Mc5 sense_p [sx Mc5 $k] CA }
gtrunk Mc5 vbnc 10 top CA
set x [expr {[D Mc5 xr] + $gap}]

set pattern [abba [expr {[fingers Mm5] / 2}] fold_n out_n]
lassign [array_rows 1 $pattern VSS] nf mmrows
array_dev MM56 [model Mm5] [finger_w Mm5] [gate_l Mm5] $nf 1 $x $band(B1) {VSS fold_n out_n} $mmrows rn
foreach k {3 11 19 25} { trunk MM56 VSS [sx MM56 $k] C0 }
foreach k {6} { trunk MM56 fold_n [sx MM56 $k] CA }
foreach k {16} { trunk MM56 out_n [sx MM56 $k] CA }
gtrunk MM56 rn 8 top CA
set x [expr {[D MM56 xr] + $gap}]
lappend ties1 [expr {$x - 1.2}]

plain_dev Mc6 [model Mc6] [finger_w Mc6] [gate_l Mc6] [fingers Mc6] 1 $x $band(B1) {out_n Z} \
    [list [alternate [fingers Mc6] out_n Z]] vbnc
foreach k {4 16 26} { trunk Mc6 out_n [sx Mc6 $k] CA }
foreach k {7 13 23} { trunk Mc6 Z [sx Mc6 $k] CA }
gtrunk Mc6 vbnc 10 top CA
set x [expr {[D Mc6 xr] + $gap}]
lappend ties1 [expr {$x - 1.2}]

# X-charge replica into fold_n. The top plates take fold_n because the bottom plates carry
# the plate-to-substrate capacitance.
set x [mim Cxn1 $x $band(B1) fold_n xbuf CA]
set x [mim Cxn2 $x $band(B1) fold_n xbuf CA]

# class-AB replica resistors, Mun and Mcn, Miller and Z-mirror regulation capacitors
set x [resistor Rp $x $band(B1) rp_res abp {rp_res CA abp CA}]
set x [resistor Rn $x $band(B1) abn rn_res {abn CA rn_res CA}]
set x [small Mun $x $band(B1) VSS abn enb {VSS C0 abn CA enb CA}]
set x [small Mcn $x $band(B1) VSS VSS abn {VSS C0 abn CA}]
lappend ties1 [expr {$x - 1.2}]
set x [mim Cc1 $x $band(B1) A1 X CA]
set x [mim Cc2a $x $band(B1) B1 X CA]
set x [mim Cc2b $x $band(B1) B1 X CA]
set x [mim Cpa $x $band(B1) rp sense_n CA]
set x [mim Cpb $x $band(B1) rp sense_n CA]
set xend1 [expr {$x - $gap + 2}]
set y [rail $band(B1) bottom 4 $xend1]
foreach xt $ties1 { railtie $y $xt VSS C0 }

# Band 4: Mb1/Mb7 array, Mo1/Mm1, the p-side Z mirror and its replica capacitors, loop capacitors Mcp, Cn and Cs

set current $band(B4)
set x 6
set units [spread [list P1 [expr {[pairs Mb1a Mb1b] / 2}] P7 [expr {[pairs Mb7a Mb7b] / 2}]]]
lassign [array_rows $rows(PA) $units VDD] nf parows
set pa [blocks PA array [model Mb1a] [finger_w Mb1a] [gate_l Mb1a] $nf 2 $x $current {VDD P1 P7} $parows vbpr]
foreach f {0.05 0.25 0.45 0.65 0.85} { trunk $pa VDD [at PA0 $f] CD }
foreach f {0.13 0.53 0.9} { trunk $pa P1 [at PA0 $f] CC }
foreach f {0.33 0.73} { trunk $pa P7 [at PA0 $f] CC }
gtrunk $pa vbpr [expr {[D PA0 nf] / 5}] bottom CC
gtrunk $pa vbpr [expr {[D PA0 nf] * 4 / 5 - 1}] bottom CC
set x [expr {[D PA0 xr] + $gap}]
set ties4 [list [expr {$x - $gap + 1.0}]]
link VDD [expr {$x - 1.0}] CC CD

set pattern [abba [expr {[fingers Mo1] / 2}] X sense_p]
lassign [array_rows 1 $pattern VDD] nf morows
mos MO1 [model Mo1] [finger_w Mo1] [gate_l Mo1] $nf 1 $x $current
set dev(MO1,slots) {VDD X sense_p}
set stripes [lindex $morows 0]
sdrow MO1 0 $stripes
split_gates MO1 0 $stripes VDD {X {ag top} sense_p {A bottom}}
dummy MO1 0 0 0
dummy MO1 0 [expr {$nf - 1}] [expr {$nf - 1}]
foreach k {3 15 31} { trunk MO1 VDD [sx MO1 $k] CD }
foreach k {6 22} { trunk MO1 X [sx MO1 $k] CC }
foreach k {10 26} { trunk MO1 sense_p [sx MO1 $k] CC }
gtrunk MO1 A 13 bottom CC
set x [expr {[D MO1 xr] + $gap}]
lappend ties4 [expr {$x - 1.0}]

# Ro1 beside the row: its A end on the level of the A bar, its ag end up to the ag bar
set x [gate_resistor Ro1 $x MO1 A ag]

set nf [expr {[fingers Mc2] / 2}]
set stripes [alternate $nf fold_p sense_n]
set mc2 [blocks MC2_ plain [model Mc2] [finger_w Mc2] [gate_l Mc2] $nf 1 $x $current {fold_p sense_n} [list $stripes $stripes] pc_bias]
foreach k {4 16} { trunk $mc2 fold_p [sx MC2_0 $k] CC }
foreach k {7 21} { trunk $mc2 sense_n [sx MC2_0 $k] CC }
gtrunk $mc2 pc_bias 11 bottom CC
set x [expr {[D MC2_0 xr] + $gap}]

# Mm2/Mm3: ABBA over twenty stripes a row, the second row the first with the devices swapped, so the
# pfet fold pair is common-centroid (an odd stripe count a row would leave it off centre)
set pattern [abba [expr {[fingers Mm2] / 2}] fold_p out_p]
lassign [array_rows 2 $pattern VDD] nf mmrows
set mm23 [blocks MM23_ array [model Mm2] [finger_w Mm2] [gate_l Mm2] $nf 1 $x $current {VDD fold_p out_p} $mmrows rp]
foreach k {1 9 21 29 41} { trunk $mm23 VDD [sx MM23_0 $k] CD }
foreach k {5 25 37} { trunk $mm23 fold_p [sx MM23_0 $k] CC }
foreach k {7 17 35} { trunk $mm23 out_p [sx MM23_0 $k] CC }
gtrunk $mm23 rp 3 bottom CC
gtrunk $mm23 rp 39 bottom CC
set x [expr {[D MM23_0 xr] + $gap}]
lappend ties4 [expr {$x - 1.0}]

set nf [expr {[fingers Mc3] / 2}]
set stripes [alternate $nf out_p Z]
set mc3 [blocks MC3_ plain [model Mc3] [finger_w Mc3] [gate_l Mc3] $nf 1 $x $current {out_p Z} [list $stripes $stripes] pc_bias]
foreach k {4 16} { trunk $mc3 out_p [sx MC3_0 $k] CC }
foreach k {7 21} { trunk $mc3 Z [sx MC3_0 $k] CC }
gtrunk $mc3 pc_bias 11 bottom CC
set x [expr {[D MC3_0 xr] + $gap}]
lappend ties4 [expr {$x - 1.0}]
set x [mim Cxp1 $x $current fold_p xbuf CC]
set x [mim Cxp2 $x $current fold_p xbuf CC]
set x [small Mcp $x $current VDD VDD abp {VDD CD abp CC}]
set x [mim Cn $x $current rn sense_p CC]
set x [mim Cs $x $current servo VDD CC]
set x [resistor Rsf $x $current servo servo_filt {servo CC servo_filt CC}]
set x [mim Csf $x $current servo_filt VDD CC]
set xend4 [expr {$x - $gap + 2}]
set y [rail $band(B4) top 4 $xend4]
foreach xt $ties4 { railtie $y $xt VDD CD }

# Band 2: small nfets, Mic/Mfc, resistors, Cd

proc split_cascode {name} {
    global size
    lassign $size($name) type w l nf
    set size(${name}1) [list $type [expr {$w / 2.0}] $l [expr {$nf / 2}]]
    set size(${name}2) $size(${name}1)
}
split_cascode Mic
split_cascode Mfc

set current $band(B2)
set x 6
set x [small Mb3c $x $current Bc B vbnc {Bc CA B CB vbnc CA}]
set x [small Mir $x $current Sr vbt Y {Sr CA vbt CA Y CA}]
# Y-side pole: Ryg from the pin to the Mi gates, Cyg a MOS capacitor under them
set x [resistor Ryg $x $current Y yg {Y CA yg CA}]
set x [small Cyg $x $current VSS VSS yg {VSS CA yg CA}]
set x [small Mcr $x $current Q vcg vcg {Q CB vcg CB}]
set x [resistor Rq $x $current S Q {S CA Q CB}]
set x [expr {max($x, [D MIF xl] - 2)}]
foreach name {Mic1 Mfc1 Mfc2 Mic2} {
    set input [string match Mic* $name]
    set source [expr {$input ? "Di" : "Df"}]
    set drain [expr {$input ? "A" : "D"}]
    set x [small $name $x $current $source $drain vcg [list $source CA $drain CB vcg CB]]
}
set x [small Mn $x $current B A abn {B CB A CB abn CA}]
set x [small Mcb $x $current VSS B enb {VSS CA B CB enb CA}]
set x [resistor Rz2 $x $current B B1 {B CB B1 CA}]
set x [resistor Rz1 $x $current A A1 {A CB A1 CA}]
set x [small Msrp $x $current VSS rp_res en {VSS CA rp_res CA en CB}]
set x [small Mo2r $x $current VSS br br {VSS CA br CA}]
set x [small Mnr $x $current br dn abn {br CA dn CB abn CA}]
set x [small Mrn $x $current VSS gn vbn {VSS CA gn CB vbn CA}]
set x [small Mdp $x $current VSS dp dp {VSS CA dp CB}]
set x [small Mxp $x $current VSS gp dp {VSS CA gp CB dp CB}]
set x [small Mln $x $current VSS gn gn {VSS CA gn CB}]
set x [small Mvn $x $current VSS abn gn {VSS CA abn CA gn CB}]
set x [small MB3 $x $current VSS pc_bias vbn {VSS CA pc_bias CB vbn CA}]
set x [small Mzn $x $current VSS rn enb {VSS CA rn CB enb CA}]

# bias rail start-up and the balance servo
set x [small Mrail $x $current VSS vbpr vbn {VSS CA vbpr CB vbn CA}]
set x [small Mkick $x $current VSS vbpr vkick {VSS CA vbpr CB vkick CB}]
set x [small Mkn $x $current VSS vkick vbn {VSS CA vkick CB vbn CA}]
set x [small Mke $x $current VSS vkick enb {VSS CA vkick CB enb CA}]
set x [small Msink $x $current VSS vsense vbn {VSS CA vsense CB vbn CA}]
set x [small Mst $x $current VSS nt vbn {VSS CA nt CA vbn CA}]
set x [small Msa $x $current nt ns D {nt CA ns CB D CB}]
set x [small Msb $x $current nt servo XS {nt CA servo CB XS CB}]
set x [resistor Rd $x $current XS D {XS CB D CB}]
set x [resistor Rsa $x $current VDD sa {VDD CB sa CB}]
set x [resistor Rsb $x $current VDD sb {VDD CB sb CB}]

set y2 [rail_y $band(B2) bottom]
railtie $y2 [expr {$x - 1.0}] VSS CA
# Z takes the last lane, so its link has one neighbour
foreach net {X sense_p sense_n vbt XS rn rp abp rn_res enb Z} {
    link_later $net $x [expr {$x + 18}] CA CB
}
set x [expr {$x + 20}]

foreach side {N P} {
    set loop r[string tolower $side]
    set sense [expr {$side eq "N" ? "sense_p" : "sense_n"}]
    set x [small MR${side}1 $x $current VSS ${loop}_tail vbn [list VSS CA ${loop}_tail CA vbn CA]]
    set x [small MR${side}2 $x $current ${loop}_tail ${loop}_ref X [list ${loop}_tail CA ${loop}_ref CB X CB]]
    # the X follower beside the last gate on X, so its gate adds no X track
    if {$side eq "P"} {
        set x [small Mxb $x $current xbuf VDD X {xbuf CA VDD CB X CB}]
        set x [small Mxs $x $current VSS xbuf vbn {VSS CA xbuf CA vbn CA}]
    }
    set x [small MR${side}3 $x $current ${loop}_tail ${loop}_sense $sense [list ${loop}_tail CA ${loop}_sense CB $sense CB]]
    set x [small MR${side}7 $x $current VSS ${loop}_fold ${loop}_fold [list VSS CA ${loop}_fold CB]]
    set x [small MR${side}9 $x $current VSS $loop ${loop}_fold [list VSS CA $loop CB ${loop}_fold CB]]
}
set x [mim Cd $x $current D XS CB]
set xend2 [expr {$x - $gap + 2}]
rail $band(B2) bottom 2 $xend2

# Band 3: cascodes of Mb1 and Mb7, small pfets

set current $band(B3)
set x 6
set nf [expr {[fingers Mb1c] / 2}]
set stripes [alternate $nf P1 A]
plain_dev PC1 [model Mb1c] [finger_w Mb1c] [gate_l Mb1c] $nf 2 $x $current {P1 A} [list $stripes $stripes] vbpc
foreach k {4 28 56} { trunk PC1 P1 [sx PC1 $k] CC }
foreach k {13 47} { trunk PC1 A [sx PC1 $k] CC }
gtrunk PC1 vbpc 36 top CC
set x [expr {[D PC1 xr] + $gap}]
railtie [rail_y $band(B3) top] [expr {$x - 1.9}] VDD CC

set nf [fingers Mb7c]
plain_dev PC7 [model Mb7c] [finger_w Mb7c] [gate_l Mb7c] $nf 1 $x $current {P7 D} [list [alternate $nf P7 D]] vbpc
foreach k {4 46 86} { trunk PC7 P7 [sx PC7 $k] CC }
foreach k {13 61 81} { trunk PC7 D [sx PC7 $k] CB }
gtrunk PC7 vbpc 30 top CC
set x [expr {[D PC7 xr] + $gap}]

set x [small Mpd $x $current VDD vbpr vbpr {VDD CC vbpr CC}]
# A from CB up to CC beside PC7
link_later A [D PC7 xr] [D Mpd xl] CB CC
set x [small Mre $x $current VDD vbpr en {VDD CC vbpr CC en CC}]
set x [small Mbc $x $current VDD vcg vbpr {VDD CC vcg CB vbpr CC}]
set x [small Mbr $x $current VDD Pr vbpr {VDD CC Pr CC vbpr CC}]
set x [small Mbrc $x $current Pr vbt vbpc {Pr CC vbt CB vbpc CC}]
set x [small Mca $x $current VDD A en {VDD CC A CC en CC}]
set low [list [lindex $current 0] [expr {[lindex $current 1] - 1.5}]]
set x [small Mp $x $low A B abp {A CC B CB abp CB}]
welltie Mp A
set x [small Mpr $x $low ar dp abp {ar CC dp CB abp CB}]
welltie Mpr ar
set x [small Mo1r $x $current VDD ar ar {VDD CC ar CC}]
set x [small Mup $x $current VDD abp en {VDD CC abp CB en CC}]
set x [small Mrp $x $current VDD gp vbp {VDD CC gp CB vbp CC}]
set x [small Mlp $x $current VDD gp gp {VDD CC gp CB}]
set x [small Mvp $x $current VDD abp gp {VDD CC abp CB gp CB}]
set x [small Mdn $x $current VDD dn dn {VDD CC dn CB}]
set x [small Mxn $x $current VDD gn dn {VDD CC gn CB dn CB}]
set x [small Msrn $x $current VDD rn_res enb {VDD CC rn_res CB enb CB}]
set x [small Mzp $x $current VDD rp en {VDD CC rp CB en CC}]
set x [small MB1 $x $current VDD pc_source pc_bias {VDD CC pc_source CC pc_bias CC}]
set x [small MB2 $x $current pc_source pc_bias pc_bias {pc_source CC pc_bias CC}]

set x [small Msense $x $current VDD vsense vbpr {VDD CC vsense CB vbpr CC}]
set x [small Mse $x $current VDD vsense en {VDD CC vsense CB en CC}]
set x [small Mkp $x $current VDD vkick vsense {VDD CC vkick CB vsense CB}]
set x [small Msla $x $current sa ns ns {sa CB ns CB}]
set x [small Mslb $x $current sb servo ns {sb CB servo CB ns CB}]
set x [small Mservo $x $current VDD D servo_filt {VDD CC D CB servo_filt CC}]
set x [small Mservo_off $x $current VDD servo en {VDD CC servo CB en CC}]

set y3 [rail_y $band(B3) top]
railtie $y3 [expr {$x - 1.0}] VDD CC
# VDD keeps Z's link off rp
foreach net {X sense_p sense_n Z VDD rp rn pc_bias en abp vbpr servo} {
    link_later $net $x [expr {$x + 18}] CB CC
}
set x [expr {$x + 20}]

foreach side {N P} {
    set loop r[string tolower $side]
    set x [small MR${side}4 $x $current VDD ${loop}_ref ${loop}_ref [list VDD CC ${loop}_ref CB]]
    set x [small MR${side}5 $x $current VDD ${loop}_sense ${loop}_sense [list VDD CC ${loop}_sense CB]]
    set x [small MR${side}6 $x $current VDD ${loop}_fold ${loop}_ref [list VDD CC ${loop}_fold CB ${loop}_ref CB]]
    set x [small MR${side}8 $x $current VDD $loop ${loop}_sense [list VDD CC $loop CB ${loop}_sense CB]]
}
set x [expr {$x + 2}]
set xr3 $x
# xbuf from CA up to CC below the Cxp units
link_later xbuf [D MC3_0 xr] [D Mcp xl] CA CC
rail $band(B3) top 2 [expr {[D Mca xr] + 1.5}]
rail $band(B3) top [expr {[D Mpr xr] + 1.5}] $xr3

# Guard strips between the nfet and pfet halves, tied down the left edge to the band rails

set xend [expr {max($xend1, $xend2, $xend4, $x) - 2}]
set yp [expr {[lindex $chan(CB) 0] + 0.5}]
set yn [expr {[lindex $chan(CB) 0] + [lindex $chan(CB) 1] - 0.8}]
strip p $yp 2 $xend
strip n $yn 2 $xend
rect metal1 2 [rail_y $band(B2) bottom] 2.6 $yp
rect metal1 2 $yn 2.6 [rail_y $band(B3) top]

# Tracks, ports

draw_links
draw_tracks

set ports {VDD CD VSS C0 Y CA X CB XS CB Z CA vbn CA vbp CC vbpc CC vbnc CA en CC enb CA}
set i 0
foreach {net ch} $ports {
    lassign $track($ch,$net) y w
    lassign $tspan($ch,$net) a b
    hbar metal4 $y 1 $a $w $net
    box values 200 [expr {round(($y - $w / 2.0) * 200)}] 400 [expr {round(($y + $w / 2.0) * 200)}]
    label $net c metal4
    port make [incr i]
}

select top cell
puts "CELL bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
file mkdir build/gds
gds write build/gds/ccii_core.gds
if {[info exists env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC count: [drc listall count total]"
}
quit -noprompt
