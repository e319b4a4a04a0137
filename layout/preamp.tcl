# Preamplifier and trim DAC layout

# Sizes: finger width, length and finger count of every transistor piece, width, length
# and unit count of the MIM capacitor, and width, segment length, segment count and kit generator
# of every resistor
# For the interdigitated mirrors (Mf, Mg, Mh, Mbt, Mbb, Mb) the count is the units of each side.
# A snake's extracted length is not the sum of its segments, so the segments of Rr were set from extraction.
array set size {
    dac.Min  {0.42 0.15 1}   dac.Mip  {0.84 0.15 1}
    dac.Mb1  {2 2 1}         dac.Mb2  {1 8 1}
    dac.Mu   {4 4 1}         dac.Mc   {4 0.5 1}
    dac.Ms   {1 0.15 1}

    Mi1n     {0.42 0.15 1}   Mi1p     {0.84 0.15 1}
    Mi2n     {2 0.15 1}      Mi2p     {4 0.15 1}
    Mtsgn    {10 0.15 20}    Mtsgp    {10 0.15 40}
    Mtcgn    {10 0.15 1}     Mtcgp    {10 0.15 2}
    Mn       {9.375 1 4}     Mp       {10 0.5 10}
    Mtn      {5 0.5 10}      Mrn      {7.5 1 2}     Mrtn     {5 0.5 1}
    Mln      {10 0.5 10}     Mlr      {10 0.5 1}    Mld      {10 0.5 1}
    Mlc      {4 2 5}         Mlp      {4 2 1}       Mkc      {1 2 2}
    Mrp      {10 0.25 2}     Mtp      {10 4 10}     Mrtp     {10 4 1}
    Ms1      {4 2 4}         Ms2      {4 2 1}
    Mk1      {20 1 4}        Mk2      {1 2 2}       Mk3      {1.29 2 2}
    Mtd      {10 4 2}        Mte      {1.29 2 2}    Mta      {1 0.5 1}
    Mtb      {1 0.5 1}       Mtc      {2 0.5 1}     Mtl      {2 2 32}
    Mtf      {0.42 8 1}
    Mud      {8 4 1}         Mue      {1.29 2 2}    Muf      {1 1 1}
    Mug      {1 1 2}         Muh      {2 1 1}       Mui      {2 1 4}
    Mbt      {1 2 10}        Mbb      {1.29 2 10}
    Mf       {4 2 12}        Mg       {4 2 20}      Mh       {4 2 5}
    Mcf      {2 0.5 1}       Mcp      {10 0.5 6}    Mcn      {10 0.5 1}
    Mb       {2 2 28}
    Mvpb     {2 2 1}         Mvp      {0.42 4 1}
    Mvnb     {4 2 1}         Mvn      {0.42 10 1}
    Mc12     {4 0.5 4}       Mct      {2 2 20}      Mc3      {2 0.5 1}

    Ctp      {30 30 2}

    Rd       {1 14.66 2 0p69}
    Rb       {2 1 1 1p41}
    R1       {2 22.16 2 1p41}
    Rr       {0.5 15.434 10 0p35}
}

# Wiring: channel track pitch, spine pitch, and the differential pairs whose halves
# each run between two shields, so that both see the same neighbours
set track_pitch 1.2
set spine_pitch 1.4
set pairs {{up un} {fp fn} {O1P O1N} {gp gn} {INP INN}}
set shield VSS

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
    global drops fingers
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

    # record each finger's device and centre for the centroid check
    for {set i 0} {$i < $nf} {incr i} {
        set device [concat $gate [lsort [lrange $nets $i [expr {$i + 1}]]]]
        lappend fingers [list $device [expr {$x0 + ($i + 0.5) * $p}] $y]
    }
    return [list [expr {$x0 + $nf * $p}] [expr {$yt + 0.115}] [expr {$yb - 0.16}]]
}

# Check that the devices of each matched group share one centroid, and print it
# A device is named by its gate and its two diffusion nets in sorted order.
proc centroids {groups} {
    global fingers
    foreach group $groups {
        set found {}
        foreach device $group {
            set xs 0.0
            set ys 0.0
            set n 0
            foreach f $fingers {
                lassign $f name x y
                if {$name ne $device} continue
                set xs [expr {$xs + $x}]
                set ys [expr {$ys + $y}]
                incr n
            }
            if {$n == 0} { error "centroid: no fingers of device {$device}" }
            lappend found [list $device $n [expr {$xs / $n}] [expr {$ys / $n}]]
        }
        lassign [lindex $found 0] first n0 x0 y0
        foreach c $found {
            lassign $c device n x y
            puts [format "layout: centroid of {%s} (%d units) at %.3f, %.3f um" $device $n $x $y]
            if {abs($x - $x0) > 0.01 || abs($y - $y0) > 0.01} {
                error "centroid of {$device} is [format %.3f [expr {$x - $x0}]], [format %.3f [expr {$y - $y0}]] um from that of {$first}"
            }
        }
    }
}

# Draw one poly resistor in a cell of its own, and find its two contact heads
# The kit's generator draws at the origin, so the heads are read back from the saved cell.
proc rescell {w l nx gen} {
    set cell [string map {. p} res_w${w}_l${l}_x$nx]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set top [cellname list self]
        cellname create $cell
        load $cell
        box 0 0 0 0
        sky130::sky130_fd_pr__res_high_po_${gen}_draw [dict merge [sky130::sky130_fd_pr__res_high_po_${gen}_defaults] \
            [list w $w l $l nx $nx snake [expr {$nx > 1}] guard 0]]
        save $cell
        load $top
    }
    set f [open $cell.mag]
    set unit 0.01
    set layer ""
    set heads {}
    set metal 0
    set bb {1e9 1e9 -1e9 -1e9}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lassign [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]] x1 y1 x2 y2
            if {$layer eq "metal1"} { set metal 1 }
            if {$layer eq "xpolycontact"} { lappend heads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] }
            if {$layer ne "checkpaint"} {
                set bb [list [expr {min([lindex $bb 0], $x1)}] [expr {min([lindex $bb 1], $y1)}] \
                    [expr {max([lindex $bb 2], $x2)}] [expr {max([lindex $bb 3], $y2)}]]
            }
        }
    }
    close $f
    if {[llength $heads] != 2} { error "$cell: found [llength $heads] resistor heads" }
    return [list $cell $bb $heads $metal]
}

# Place one resistor with its left edge at x, centred on y, and drop both heads to metal2
proc respiece {w l nx gen nets x y} {
    global drops
    lassign [rescell $w $l $nx $gen] cell bb heads metal
    lassign $bb x1 y1 x2 y2
    set ox [q [expr {$x - $x1}]]
    set oy [q [expr {$y - ($y1 + $y2) / 2.0}]]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0

    # heads one above the other are taken off at opposite sides
    lassign [lindex $heads 0] hx0 hy0
    lassign [lindex $heads 1] hx1 hy1
    set shift [expr {abs($hx0 - $hx1) < 0.5 ? $w / 4.0 : 0}]
    set i 0
    foreach h $heads {
        lassign $h hx hy
        set dx [expr {$ox + $hx + ($hy > max($hy0, $hy1) - 0.01 && $shift > 0 ? -$shift : $shift)}]
        set dy [expr {$oy + $hy}]
        if {!$metal} {
            rect locali [expr {$dx - 0.2}] [expr {$dy - 0.2}] [expr {$dx + 0.2}] [expr {$dy + 0.2}]
            rect mcon [expr {$dx - 0.085}] [expr {$dy - 0.085}] [expr {$dx + 0.085}] [expr {$dy + 0.085}]
        }
        via1 $dx $dy
        lappend drops [list [lindex $nets $i] $dx [expr {$dy + 0.16}]]
        incr i
    }
    return [list [expr {$ox + $x2}] [expr {($y2 - $y1) / 2.0}]]
}

# Width of a row of pieces, as row places them
proc rowwidth {entries} {
    global size
    set x 0.9
    foreach e $entries {
        set sz $size([lindex $e 0])
        if {[llength $sz] == 4} {
            lassign [rescell {*}$sz] cell bb
            set x [expr {$x + 0.3 + [lindex $bb 2] - [lindex $bb 0] + 1.2}]
            continue
        }
        lassign $e name gate stripes nf
        if {$nf eq ""} { set nf [lindex $sz 2] }
        set x [expr {$x + 0.5 + $nf * [pitch [lindex $sz 1] $nf] + 1.2}]
    }
    return [expr {$x - 0.3}]
}

# Draw one row of pieces in its guard ring, with its channel of metal3 tracks below
# A row entry is {size gate stripes nf}, or {size nets} for a resistor, and each row
# returns the y where the next one may start and its right end.
proc row {kind body entries ytop} {
    global size drops align
    set drops {}

    # right-align the row on the spines, so that its tracks are short
    set width [rowwidth $entries]
    if {$align eq "measure"} { return [list $ytop $width] }
    set shift [expr {round(($align - $width) / 0.01) * 0.01}]

    # find the row's height
    set half 0
    foreach e $entries {
        set sz $size([lindex $e 0])
        if {[llength $sz] == 4} {
            lassign [rescell {*}$sz] cell bb
            set half [expr {max($half, ([lindex $bb 3] - [lindex $bb 1]) / 2.0 + 0.2)}]
        } else {
            set off [expr {$kind eq "n" ? 0.275 : 0.32}]
            set half [expr {max($half, [lindex $sz 0] / 2.0 + $off + 0.16)}]
        }
    }
    set ring [expr {$half + 0.6}]
    set y [expr {$ytop - $ring - 0.5}]

    # place the pieces from left to right
    set x [expr {0.9 + $shift}]
    foreach e $entries {
        set sz $size([lindex $e 0])
        if {[llength $sz] == 4} {
            set x [expr {[lindex [respiece {*}$sz [lindex $e 1] [expr {$x + 0.3}] $y] 0] + 1.2}]
            continue
        }
        lassign $e name gate stripes nf
        lassign $sz w l
        if {$nf eq ""} { set nf [lindex $sz 2] }
        set x [expr {[lindex [piece $kind $w $l $nf $gate $stripes $x $y] 0] + 1.2}]
    }
    set xr [expr {$x - 0.3}]

    # guard ring and well
    set xl $shift
    set gw [expr {$xr - $xl}]
    set gh [expr {2 * $ring}]
    box [q [expr {($xl + $xr) / 2.0}]]um [q $y]um [q [expr {($xl + $xr) / 2.0}]]um [q $y]um
    if {$kind eq "p"} {
        sky130::guard_ring $gw $gh [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell full_metal 1}]
        rect nwell [expr {$xl - 0.5}] [expr {$y - $ring - 0.5}] [expr {$xr + 0.5}] [expr {$y + $ring + 0.5}]
    } else {
        sky130::guard_ring $gw $gh [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}]
    }
    set yr [expr {$y - $ring}]

    # strap the ring's local interconnect with metal1 all round, so the tie is not one contact
    foreach side [list [list $xl $yr $xr $yr] [list $xl [expr {$y + $ring}] $xr [expr {$y + $ring}]] \
                       [list $xl $yr $xl [expr {$y + $ring}]] [list $xr $yr $xr [expr {$y + $ring}]]] {
        lassign $side x1 y1 x2 y2
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
        if {$y1 == $y2} {
            rect mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        } else {
            rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        }
    }
    via1 $xl $yr
    lappend drops [list $body $xl [expr {$yr + 0.16}]]

    return [list [channel $body $yr] $xr]
}

# Draw the channel of metal3 tracks below yr for the drops of one row, and return where the next row may start
proc channel {body yr} {
    global drops tracks pairs track_pitch

    # one metal3 track per net, in order of first use, with each half of a pair between body tracks
    set nets {}
    foreach d $drops {
        if {[lsearch -exact $nets [lindex $d 0]] < 0} { lappend nets [lindex $d 0] }
    }
    set order {}
    set shielded {}
    foreach pair $pairs {
        if {[lsearch -exact $nets [lindex $pair 0]] >= 0 && [lsearch -exact $nets [lindex $pair 1]] >= 0} {
            lappend shielded {*}$pair
        }
    }
    foreach net $nets {
        if {[lsearch -exact $shielded $net] < 0 && ($net ne $body || $shielded eq "")} { lappend order $net }
    }
    foreach {a b} $shielded { lappend order $body $a $body $b }
    if {$shielded ne ""} { lappend order $body }

    # span of every net's drops, and of the pair each shield guards
    foreach net $nets {
        set xs {}
        foreach d $drops {
            if {[lindex $d 0] eq $net} { lappend xs [lindex $d 1] }
        }
        set xs [lsort -real $xs]
        set span($net) [list [lindex $xs 0] [lindex $xs end]]
    }

    set yt [expr {$yr - 1.0}]
    set joined 0
    set i 0
    foreach net $order {
        if {$net eq $body && $i > 0 && $joined} {
            # shield: spans its neighbouring pair, joined at the spine only
            set next [lindex $order [expr {$i + 1}]]
            set prev [lindex $order [expr {$i - 1}]]
            set guard [expr {$next ne "" && $next ne $body ? $next : $prev}]
            foreach pair $pairs {
                if {[lsearch -exact $pair $guard] >= 0} break
            }
            set x1 [expr {min([lindex $span([lindex $pair 0]) 0], [lindex $span([lindex $pair 1]) 0])}]
            set x2 [expr {max([lindex $span([lindex $pair 0]) 1], [lindex $span([lindex $pair 1]) 1])}]
        } else {
            foreach d $drops {
                lassign $d dnet dx dy
                if {$dnet ne $net} continue
                rect metal2 [expr {$dx - 0.15}] [expr {$yt - 0.185}] [expr {$dx + 0.15}] $dy
                via2 $dx $yt
            }
            lassign $span($net) x1 x2
            if {$net eq $body} { set joined 1 }
        }
        rect metal3 [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x2 + 0.2}] [expr {$yt + 0.2}]
        lappend tracks [list $net $x1 $x2 $yt]
        set yt [expr {$yt - $track_pitch}]
        incr i
    }
    return [expr {$yt + $track_pitch - 1.0}]
}

# Draw a row of MIM capacitors from the kit's generator, from the right end leftwards, with their channel below
# Each caps entry is {w l top bottom}. The capacitors' bottom edges line up, and each top plate is taken out on a
# metal4 tab, so that its via3 lands 1.75 um clear of the bottom plate (capm.11).
proc mimrow {caps ytop} {
    global align drops

    # bottom plate extents about each cell's origin, and the row's width and height
    set gap 2.0
    set width 0.9
    set height 0
    foreach c $caps {
        lassign $c w l
        set width [expr {$width + $w + 1.88 + $gap}]
        set height [expr {max($height, $l + 0.4)}]
    }
    set width [expr {$width - $gap}]
    if {$align eq "measure"} { return [list $ytop $width] }
    set drops {}
    set ybottom [expr {$ytop - 1.0 - $height}]

    set xright [expr {$align - 0.3}]
    foreach c $caps {
        lassign $c w l top bot
        set cell [string map {. p} mim_w${w}_l$l]
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            set here [cellname list self]
            cellname create $cell
            load $cell
            box 0 0 0 0
            sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l nx 1 ny 1]]
            save $cell
            load $here
        }
        set bx [expr {$w / 2.0 + 0.94}]
        set by [expr {$l / 2.0 + 0.2}]
        set tx1 [expr {-$w / 2.0 - 0.53}]
        set ty [expr {$l / 2.0 - 0.2}]

        # place it left of the one before, under the row above
        set xc [q [expr {$xright - $bx}]]
        set yc [q [expr {$ybottom + $by}]]
        box ${xc}um ${yc}um ${xc}um ${yc}um
        getcell $cell child 0 0
        set xright [expr {$xc - $bx - $gap}]

        # bottom plate: a metal3 tab below it, down to metal2
        set x [expr {$xc + $bx - 2.0}]
        set y [expr {$yc - $by - 0.6}]
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yc - $by + 0.1}]
        via2 $x $y
        lappend drops [list $bot $x [expr {$y - 0.185}]]

        # top plate: a metal4 tab past the bottom plate, then via3 and via2
        set x [expr {$xc + $tx1 + 2.0}]
        set y [expr {$yc - $by - 2.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$yc - $ty + 0.1}]
        rect metal3 [expr {$x - 0.25}] [expr {$y - 1.1}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        via2 $x [expr {$y - 0.8}]
        lappend drops [list $top $x [expr {$y - 0.985}]]
    }
    return [list [channel [lindex $caps 0 3] [expr {$ybottom - 2.0 - 1.2}]] $align]
}

# Join the rows' tracks of each net on a metal2 spine to the right, and label the ports
# Each spine of a pair sits between two shield spines, tied to the shield's tracks in their span.
proc spines {ports xright} {
    global tracks pairs shield spine_pitch

    # nets that need a spine, in order of first use
    set nets {}
    foreach t $tracks {
        set net [lindex $t 0]
        if {[lsearch -exact $nets $net] >= 0} continue
        set n 0
        foreach u $tracks { if {[lindex $u 0] eq $net} { incr n } }
        if {$n > 1 || [lsearch -exact $ports $net] >= 0} { lappend nets $net }
    }

    # columns: {net ylow yhigh}, the pairs nearest the rows to keep their tracks short
    foreach net $nets {
        set ys {}
        foreach t $tracks { if {[lindex $t 0] eq $net} { lappend ys [lindex $t 3] } }
        set ys [lsort -real $ys]
        set range($net) [list [lindex $ys 0] [lindex $ys end]]
    }
    set paired {}
    foreach pair $pairs {
        if {[lsearch -exact $nets [lindex $pair 0]] >= 0 && [lsearch -exact $nets [lindex $pair 1]] >= 0} {
            lappend paired {*}$pair
        }
    }
    set columns {}
    foreach {a b} $paired {
        lappend columns [list $shield] [concat $a $range($a)] [list $shield] [concat $b $range($b)]
    }
    if {$paired ne ""} { lappend columns [list $shield] }
    foreach net $nets {
        if {[lsearch -exact $paired $net] < 0} { lappend columns [concat $net $range($net)] }
    }

    # a shield spans the spines on both sides of it
    for {set i 0} {$i < [llength $columns]} {incr i} {
        if {[llength [lindex $columns $i]] > 1} continue
        set low 1e9
        set high -1e9
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set c [lindex $columns $j]
            if {[llength $c] < 3 || [lindex $c 0] eq $shield} continue
            set low [expr {min($low, [lindex $c 1])}]
            set high [expr {max($high, [lindex $c 2])}]
        }
        lset columns $i [list $shield $low $high]
    }

    # place the columns and find how far right each net's tracks reach
    set xs [expr {$xright + 2.0}]
    set placed {}
    foreach c $columns {
        lappend placed [concat $c $xs]
        set reach([lindex $c 0]) $xs
        set xs [expr {$xs + $spine_pitch}]
    }

    # extend the tracks, then draw each column with a via at every track of its net in its span
    foreach t $tracks {
        lassign $t net x1 x2 yt
        if {![info exists reach($net)]} continue
        rect metal3 [expr {$x2 - 0.2}] [expr {$yt - 0.2}] [expr {$reach($net) + 0.2}] [expr {$yt + 0.2}]
    }
    set labelled {}
    foreach c $placed {
        lassign $c net low high x
        set n 0
        foreach t $tracks {
            lassign $t tnet x1 x2 yt
            if {$tnet ne $net || $yt < $low - 0.01 || $yt > $high + 0.01} continue
            via2 $x $yt
            set low [expr {min($low, $yt)}]
            set high [expr {max($high, $yt)}]
            incr n
        }
        if {$n == 0} { error "no $net track to tie the shield spine at x $x" }
        rect metal2 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        if {[lsearch -exact $ports $net] >= 0 && [lsearch -exact $labelled $net] < 0} {
            box [q [expr {$x - 0.2}]]um [q [expr {$low - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$low + 0.2}]]um
            label $net c metal2
            port make
            lappend labelled $net
        } elseif {$net ne $shield && [lsearch -exact $ports $net] < 0 && [lsearch -exact $labelled $net] < 0} {
            # name inner nets too, so the extracted netlist keeps the names that benches probe
            box [q [expr {$x - 0.2}]]um [q [expr {$low - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$low + 0.2}]]um
            label $net c metal2
            lappend labelled $net
        }
    }

    # give ports that nothing inside uses a pad of their own
    foreach net $ports {
        if {[lsearch -exact $nets $net] >= 0} continue
        rect metal2 [expr {$xs - 0.2}] -1.0 [expr {$xs + 0.2}] 0
        box [q [expr {$xs - 0.2}]]um -1.0um [q [expr {$xs + 0.2}]]um 0um
        label $net c metal2
        port make
        set xs [expr {$xs + $spine_pitch}]
    }
}

# Stripe nets for two devices of n fingers each sharing one source, interdigitated
# An odd n puts one drain stripe of each at the row's ends.
proc inter {a b n src} {
    set s {}
    if {$n % 2} {
        for {set i 0} {$i <= $n} {incr i} {
            if {$i > 0} { lappend s $src }
            lappend s [expr {$i % 2 ? $b : $a}]
        }
    } else {
        for {set i 0} {$i < $n} {incr i} { lappend s $src [expr {$i % 2 ? $b : $a}] }
        lappend s $src
    }
    return $s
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

    # unit sources, common centroid over two rows: the 1 unit splits across the rows' ends
    set order {4 3 4 2 4 3 4}
    set dummy [list dac.Mu $vdd [list $vdd $vdd] 2]
    set xr3 0
    foreach first [list ${p}s0 ${p}s1] last [list ${p}s1 ${p}sh] {
        set s [list $first]
        foreach b $order { lappend s $vdd ${p}s$b }
        lappend s $vdd $last
        lassign [row p $vdd [list $dummy [list dac.Mu PBC $s 16] $dummy] $ytop] ytop x
        set xr3 [expr {max($xr3, $x)}]
    }

    # cascodes, one piece per cell
    set e {}
    foreach b $bits {
        lappend e [list dac.Mc ${p}vcas [list ${p}c$b ${p}s$b] [expr {1 << $b}]]
    }
    lappend e [list dac.Mc ${p}vcas [list ${p}ch ${p}sh] 1]
    lassign [row p $vdd $e $ytop] ytop xr4
    return [list $ytop [expr {max($xr1, $xr2, $xr3, $xr4)}]]
}

# Preamplifier rows
proc preamprows {ytop} {
    global size
    set xr 0

    # SHORT logic and input switches
    set e {
        {Mi1n SHORT {shb VSS}} {Mi2n shb {shi VSS}}
        {Mtcgn shi {gp mid}} {Mtcgn shi {gn mid}}
        {Mtsgn shb {gp INP}} {Mtsgn shb {gn INN}}
    }
    lassign [row n VSS $e $ytop] ytop x; set xr [expr {max($xr, $x)}]
    set e {
        {Mi1p SHORT {shb VDD}} {Mi2p shb {shi VDD}}
        {Mtcgp shb {gp mid}} {Mtcgp shb {gn mid}}
        {Mtsgp shi {gp INP}} {Mtsgp shi {gn INN}}
    }
    lassign [row p VDD $e $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # NMOS input pair, common centroid over two rows with dummies at the ends
    set a {Mn gp {un sn}}
    set b {Mn gn {up sn}}
    set d {Mn sn {sn sn} 2}
    lassign [row n VSS [list $d $a $b $b $a $d] $ytop] ytop x; set xr [expr {max($xr, $x)}]
    lassign [row n VSS [list $d $b $a $a $b $d] $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # PMOS input pair in its own well, the same way
    set a {Mp gp {fn sp}}
    set b {Mp gn {fp sp}}
    set d {Mp sp {sp sp} 2}
    lassign [row p sp [list $d $a $b $b $a $a $b $b $a $d] $ytop] ytop x; set xr [expr {max($xr, $x)}]
    lassign [row p sp [list $d $b $a $a $b $b $a $a $b $d] $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # PMOS replica pair in its own well
    set a {Mrp gp {tpd srp}}
    set b {Mrp gn {tpd srp}}
    set d {Mrp srp {srp srp} 2}
    lassign [row p srp [list $d $a $b $b $a $d] $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # NMOS tails and their current limit, each ratio pair common centroid (A A B A A, the replica between the
    # main device's halves), then the limit diode, upper hand-over diode, cascode bias and CMFB pair
    set half [expr {[lindex $size(Mtn) 2] / 2}]
    set e [list [list Mtn tn {sn ln} $half] {Mrtn tn {srn lr}} [list Mtn tn {ln sn} $half]]
    set half [expr {[lindex $size(Mln) 2] / 2}]
    lappend e [list Mln vl {ln VSS} $half] {Mlr vl {lr VSS}} [list Mln vl {VSS ln} $half]
    lappend e {*}{
        {Mld vl {vl VSS}}
        {Mrn gp {tnd srn}} {Mrn gn {tnd srn}}
        {Mk1 tnd {tnd kk}}
        {Mvpb NBC {vcp VSS}} {Mvn vcn {vcn VSS}}
        {Mc12 cmt {VDD ct}} {Mc12 vref {cmg ct}} {Mct NBC {ct VSS}}
    }
    lassign [row n VSS $e $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # current limit sources, next to the kk sinks
    set e {
        {Mlc PBC {vl VDD}} {Mlp PBP {vl VDD}}
    }
    lassign [row p VDD $e $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # hand-over balance sinks common centroid: two mirrored pieces a row, A BB AA BB AA B | B AA BB AA BB A
    # by finger, each row with the kk mirror devices
    set n [expr {[lindex $size(Mbt) 2] / 2}]
    set s [inter up un $n VSS]
    set e [list [list Mbt kk $s [expr {2 * $n}]] [list Mbt kk [lreverse $s] [expr {2 * $n}]]]
    lappend e {Mk2 kk {VSS kk}} {Mkc kk {VSS vl}}
    lassign [row n VSS $e $ytop] ytop x; set xr [expr {max($xr, $x)}]
    set n [expr {[lindex $size(Mbb) 2] / 2}]
    set s [inter fp fn $n VSS]
    set e [list [list Mbb kk $s [expr {2 * $n}]] [list Mbb kk [lreverse $s] [expr {2 * $n}]] {Mk3 kk {VSS tpd}}]
    # P tail start-up aid: its demand copy on kk, its current source, inverter sink and switch
    lappend e {Mte kk {VSS td}} {Mtl NBC {VSS tz}} {Mtb td {VSS tx}} {Mtc tx {tz tp}}
    # P tail release aid: its demand copy on kk, excess diode and mirror
    lappend e {Mue kk {VSS tu}} {Muf tu {VSS tu}} {Mug tu {VSS uh}}
    lassign [row n VSS $e $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # bottom folding sources, interdigitated over two rows
    set n [lindex $size(Mb) 2]
    if {$n % 2} { error "Mb needs an even unit count for its two rows" }
    set n [expr {$n / 2}]
    lassign [row n VSS [list [list Mb NBC [inter fp fn $n VSS] [expr {2 * $n}]]] $ytop] ytop x; set xr [expr {max($xr, $x)}]
    lassign [row n VSS [list [list Mb NBC [inter fn fp $n VSS] [expr {2 * $n}]]] $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # top folding sources, interdigitated, with the fixed and flat shares in one row
    if {[lrange $size(Mf) 0 1] ne [lrange $size(Mg) 0 1]} { error "Mf and Mg share a row and need one size" }
    set n [expr {[lindex $size(Mf) 2] + [lindex $size(Mg) 2]}]
    lassign [row p VDD [list [list Mf PBC [inter up un $n VDD] [expr {2 * $n}]]] $ytop] ytop x; set xr [expr {max($xr, $x)}]
    set n [lindex $size(Mh) 2]
    lassign [row p VDD [list [list Mh PBP [inter up un $n VDD] [expr {2 * $n}]]] $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # NMOS cascodes next to the PMOS ones and the load resistors, to keep O1 short
    lassign [row n VSS {{Mcn vcn {O1P fp}} {Mcn vcn {O1N fn}}} $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # PMOS tails common centroid (A A B A A), shared-current sources, cascodes and bias diodes
    set half [expr {[lindex $size(Mtp) 2] / 2}]
    set e [list [list Mtp tp {sp VDD} $half] {Mrtp tp {srp VDD}} [list Mtp tp {VDD sp} $half]]
    lappend e {*}{
        {Ms1 PBC {tnd VDD}} {Ms2 PBP {tnd VDD}}
        {Mtd tp {VDD td}} {Mtf PBC {VDD td}} {Mta td {VDD tx}}
        {Mud tp {VDD tu}} {Muh uh {VDD uh}} {Mui uh {VDD tp}}
        {Mvp vcp {vcp VDD}} {Mvnb PBC {vcn VDD}} {Mc3 cmg {cmg VDD}}
        {Mcf cmg {up VDD}} {Mcf cmg {un VDD}} {Mcp vcp {O1P up}} {Mcp vcp {O1N un}}
    }
    lassign [row p VDD $e $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # resistors
    set e {
        {Rb {tnd tn}} {Rb {tpd tp}} {Rr {VDD vref}} {Rr {vref VSS}}
        {Rd {INP mid}} {Rd {mid INN}} {R1 {O1P cmt}} {R1 {O1N cmt}}
    }
    lassign [row r VSS $e $ytop] ytop x; set xr [expr {max($xr, $x)}]

    # P tail gate capacitor, one row per unit
    lassign $size(Ctp) w l n
    for {set i 0} {$i < $n} {incr i} {
        lassign [mimrow [list [list $w $l tp VDD]] $ytop] ytop x; set xr [expr {max($xr, $x)}]
    }
    return [list $ytop $xr]
}

# Write one top cell
proc finish {cell ports xr} {
    spines $ports $xr

    # write the cell flat
    # Magic's hierarchical extraction counted one piece's diffusion twice on some nets (fn, up),
    # which left the halves of a pair unequal in the extracted netlist.
    cellname rename $cell ${cell}_pieces
    flatten $cell
    load $cell
    select top cell
    save $cell
    gds write $cell.gds
    puts "layout: wrote build/layout/$cell.gds"
}

if {[catch {
    file mkdir build/layout
    cd build/layout
    drc off
    scalegrid 1 2
    snap internal
    set ports {VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HALF NBC NBP PBC PBP}

    # trim DAC alone, measured first so that its rows end together
    set align measure
    lassign [dacrows "" FP FN VDD VSS 0] ybottom align
    cellname create trimdac
    load trimdac
    set tracks {}
    lassign [dacrows "" FP FN VDD VSS 0] ybottom xr
    finish trimdac [concat $ports FP FN] $xr

    # preamplifier with its trim DAC, the same way
    set align measure
    lassign [preamprows 0] ybottom xr1
    lassign [dacrows dac_ fp fn VDD VSS 0] ybottom xr2
    set align [expr {max($xr1, $xr2)}]
    cellname create preamp
    load preamp
    set tracks {}
    set fingers {}
    lassign [preamprows 0] ybottom xr1
    centroids {
        {{tn ln sn} {tn lr srn}}
        {{vl VSS ln} {vl VSS lr}}
        {{tp VDD sp} {tp VDD srp}}
        {{kk VSS up} {kk VSS un}}
        {{kk VSS fp} {kk VSS fn}}
    }
    lassign [dacrows dac_ fp fn VDD VSS $ybottom] ybottom xr2
    finish preamp [concat $ports INP INN SHORT O1P O1N] [expr {max($xr1, $xr2)}]
} msg]} {
    puts "layout: error: $msg"
    puts $::errorInfo
    exit 1
}
quit -noprompt
