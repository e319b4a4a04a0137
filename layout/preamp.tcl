# Preamplifier and trim DAC layout

# Sizes: finger width, length and finger count of every transistor
array set size {
    dac.Min    {0.42 0.15 1}   dac.Mip    {0.84 0.15 1}
    dac.Mb1    {2 2 1}         dac.Mb2    {1 8 1}
    dac.Mu     {4 4 1}         dac.Mc     {4 0.5 1}
    dac.Ms     {1 0.15 1}
    Mn         {9.375 1 16}    Mp         {10 0.5 80}
    Mrn        {7.5 1 2}       Mrp        {10 0.5 8}
}

set grid 0.005
proc q {v} { global grid; return [expr {round($v / $grid) * $grid}] }
proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Draw one via stack cut, sized for the metal around it
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Finger pitch of the kit's generator
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} { return 0.48 }
    return [expr {$l + 0.29}]
}

# Place one transistor piece with its gate bar at x, and record its terminals
# Every stripe and the gate bar get a metal2 drop to the channel below the row.
proc piece {kind w l nf gate stripes x y} {
    global drops
    set p [pitch $l $nf]
    set x0 [expr {$x + 0.5}]
    set cell [string map {. p} ${kind}fet_w${w}_l${l}_f$nf]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set top [cellname list self]
        cellname create $cell
        load $cell
        box 0 0 0 0
        sky130::sky130_fd_pr__${kind}fet_01v8_draw [list w $w l $l nf $nf m 1 guard 0 \
            full_metal 1 topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 \
            diffcov 100 polycov 100 doverlap 1 poverlap 0]
        load $top
    }
    set xc [q [expr {$x0 + $nf * $p / 2.0}]]
    box ${xc}um [q $y]um ${xc}um [q $y]um
    getcell $cell child 0 0

    # strap the gate contacts above and below and join them at the bar
    set off [expr {$kind eq "n" ? 0.275 : 0.32}]
    set yt [expr {$y + $w / 2.0 + $off}]
    set yb [expr {$y - $w / 2.0 - $off}]
    set pad [expr {$l >= 0.26 ? $l / 2.0 - 0.02 : 0.145}]
    set xe [expr {$x0 + ($nf - 0.5) * $p + $pad}]
    rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.115}] $xe [expr {$yt + 0.115}]
    rect metal1 [expr {$x - 0.13}] [expr {$yb - 0.115}] $xe [expr {$yb + 0.115}]
    rect metal1 [expr {$x - 0.13}] [expr {$yb - 0.16}] [expr {$x + 0.13}] [expr {$yt + 0.115}]
    via1 $x $yb
    lappend drops [list $gate $x [expr {$yb + 0.16}]]

    # connect every source and drain stripe up to metal2
    if {[llength $stripes] == 2} {
        set nets {}
        for {set i 0} {$i <= $nf} {incr i} { lappend nets [lindex $stripes [expr {$i % 2}]] }
    } else {
        set nets $stripes
    }
    if {[llength $nets] != $nf + 1} { error "piece with $nf fingers needs [expr {$nf + 1}] stripe nets" }
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $p}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y - $w / 2.0}] [expr {$xs + 0.13}] [expr {$y + $w / 2.0}]
        rect via1 [expr {$xs - 0.13}] [expr {$y - $w / 2.0 + 0.03}] [expr {$xs + 0.13}] [expr {$y + $w / 2.0 - 0.03}]
        lappend drops [list [lindex $nets $i] $xs [expr {$y + $w / 2.0}]]
    }
    return [list [expr {$x0 + $nf * $p}] [expr {$yt + 0.115}] [expr {$yb - 0.16}]]
}

# Draw one row of pieces in its guard ring, with its channel of metal3 tracks below
# A row entry is {size kind gate stripes nf} and each row returns the y where the next one may start.
proc row {kind body entries ytop} {
    global size drops tracks
    set drops {}

    # find the row's height
    set half 0
    foreach e $entries {
        lassign $size([lindex $e 0]) w l
        set off [expr {$kind eq "n" ? 0.275 : 0.32}]
        set half [expr {max($half, $w / 2.0 + $off + 0.16)}]
    }
    set ring [expr {$half + 0.6}]
    set y [expr {$ytop - $ring - 0.5}]

    # place the pieces from left to right
    set x 0.9
    foreach e $entries {
        lassign $e name gate stripes nf
        lassign $size($name) w l
        if {$nf eq ""} { set nf [lindex $size($name) 2] }
        set x [expr {[lindex [piece $kind $w $l $nf $gate $stripes $x $y] 0] + 1.2}]
    }
    set xr [expr {$x - 0.3}]

    # guard ring and well
    set xl 0.0
    set gw [expr {$xr - $xl}]
    set gh [expr {2 * $ring}]
    box [q [expr {($xl + $xr) / 2.0}]]um [q $y]um [q [expr {($xl + $xr) / 2.0}]]um [q $y]um
    if {$kind eq "n"} {
        sky130::guard_ring $gw $gh [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
    } else {
        sky130::guard_ring $gw $gh [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]
        rect nwell [expr {$xl - 0.5}] [expr {$y - $ring - 0.5}] [expr {$xr + 0.5}] [expr {$y + $ring + 0.5}]
    }
    set yr [expr {$y - $ring}]
    rect mcon [expr {$xl - 0.085}] [expr {$yr - 0.085}] [expr {$xl + 0.085}] [expr {$yr + 0.085}]
    via1 $xl $yr
    lappend drops [list $body $xl [expr {$yr + 0.16}]]

    # one metal3 track per net, in order of first use
    set nets {}
    foreach d $drops {
        if {[lsearch -exact $nets [lindex $d 0]] < 0} { lappend nets [lindex $d 0] }
    }
    set yt [expr {$yr - 1.0}]
    foreach net $nets {
        set xs {}
        foreach d $drops {
            lassign $d dnet dx dy
            if {$dnet ne $net} continue
            rect metal2 [expr {$dx - 0.15}] [expr {$yt - 0.185}] [expr {$dx + 0.15}] $dy
            via2 $dx $yt
            lappend xs $dx
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$yt - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$yt + 0.2}]
        lappend tracks [list $net [lindex $xs 0] [lindex $xs end] $yt]
        set yt [expr {$yt - 0.8}]
    }
    return [list [expr {$yt - 0.2}] $xr]
}

# Join the rows' tracks of each net on a metal2 spine to the right, and label the ports
proc spines {ports xright} {
    global tracks
    set nets {}
    foreach t $tracks {
        if {[lsearch -exact $nets [lindex $t 0]] < 0} { lappend nets [lindex $t 0] }
    }
    set xs [expr {$xright + 2.0}]
    foreach net $nets {
        set ys {}
        foreach t $tracks {
            if {[lindex $t 0] eq $net} { lappend ys [lindex $t 3] }
        }
        set isport [expr {[lsearch -exact $ports $net] >= 0}]
        if {[llength $ys] < 2 && !$isport} continue
        set ys [lsort -real $ys]
        foreach t $tracks {
            lassign $t tnet x1 x2 yt
            if {$tnet ne $net} continue
            rect metal3 [expr {$x2 - 0.2}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
            via2 $xs $yt
        }
        rect metal2 [expr {$xs - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xs + 0.2}] [expr {[lindex $ys end] + 0.2}]
        if {$isport} {
            box [q [expr {$xs - 0.2}]]um [q [expr {[lindex $ys 0] - 0.2}]]um [q [expr {$xs + 0.2}]]um [q [expr {[lindex $ys 0] + 0.2}]]um
            label $net c metal2
            port make
        }
        set xs [expr {$xs + 1.0}]
    }

    # give ports that nothing inside uses a pad of their own
    foreach net $ports {
        if {[lsearch -exact $nets $net] >= 0} continue
        rect metal2 [expr {$xs - 0.2}] -1.0 [expr {$xs + 0.2}] 0
        box [q [expr {$xs - 0.2}]]um -1.0um [q [expr {$xs + 0.2}]]um 0um
        label $net c metal2
        port make
        set xs [expr {$xs + 1.0}]
    }
}

# Trim DAC rows, nets named with a prefix so the preamplifier can hold them
proc dacrows {p fp fn vdd vss ytop} {
    set bits {0 1 2 3 4}
    set e {}
    foreach b $bits {
        lappend e [list dac.Min TRIM$b [list ${p}tb$b $vss]]
        lappend e [list dac.Min ${p}tb$b [list ${p}b$b $vss]]
    }
    lappend e [list dac.Min HALF [list ${p}hb $vss]] [list dac.Min ${p}hb [list ${p}hbuf $vss]]
    lappend e [list dac.Mb1 NBC [list ${p}vcas $vss]]
    lassign [row n $vss $e $ytop] ytop xr1

    set e {}
    foreach b $bits {
        lappend e [list dac.Mip TRIM$b [list ${p}tb$b $vdd]]
        lappend e [list dac.Mip ${p}tb$b [list ${p}b$b $vdd]]
    }
    lappend e [list dac.Mip HALF [list ${p}hb $vdd]] [list dac.Mip ${p}hb [list ${p}hbuf $vdd]]
    lappend e [list dac.Mb2 ${p}vcas [list ${p}vcas $vdd]]
    foreach b $bits {
        lappend e [list dac.Ms ${p}tb$b [list $fp ${p}c$b]]
        lappend e [list dac.Ms ${p}b$b [list $fn ${p}c$b]]
    }
    lappend e [list dac.Ms ${p}hb [list $fn ${p}ch]] [list dac.Ms ${p}hbuf [list $vss ${p}ch]]
    lassign [row p $vdd $e $ytop] ytop xr2

    # unit sources in one common-centroid row: single units at the ends, pairs in between
    set order {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
    set s [list ${p}s0]
    foreach b $order { lappend s $vdd ${p}s$b }
    lappend s $vdd ${p}sh
    set e [list [list dac.Mu $vdd [list $vdd $vdd] 2] [list dac.Mu PBC $s 32] [list dac.Mu $vdd [list $vdd $vdd] 2]]
    lassign [row p $vdd $e $ytop] ytop xr3

    # cascodes, one piece per cell
    set e {}
    foreach b $bits {
        lappend e [list dac.Mc ${p}vcas [list ${p}c$b ${p}s$b] [expr {1 << $b}]]
    }
    lappend e [list dac.Mc ${p}vcas [list ${p}ch ${p}sh] 1]
    lassign [row p $vdd $e $ytop] ytop xr4
    return [list $ytop [expr {max($xr1, $xr2, $xr3, $xr4)}]]
}

# Write one top cell
proc finish {cell ports xr} {
    spines $ports $xr
    select top cell
    save $cell
    gds write $cell.gds
    puts "layout: wrote build/layout/$cell.gds"
}

file mkdir build/layout
cd build/layout
drc off
scalegrid 1 2
snap internal

# trim DAC alone
cellname create trimdac
load trimdac
set tracks {}
lassign [dacrows "" FP FN VDD VSS 0] ybottom xr
finish trimdac {VDD VSS FP FN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF NBC NBP PBC PBP} $xr

quit -noprompt
