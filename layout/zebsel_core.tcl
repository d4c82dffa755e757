# zebsel core layout
#
# Run by make layout in Magic with the kit's rc file. Writes the core's GDS
# into the folder named by ZEBSEL_LAYOUT_OUT (default build/layout).
#
# Every coordinate is in um. A comparator slice holds one preamplifier and its
# StrongARM latch: PMOS devices in a row above a routing channel, NMOS devices
# below it, and the preamplifier's rppd loads under them. Each device terminal
# drops to its net's Metal2 track in the channel on a Metal3 line of its own.

drc off
snap internal
set out_dir [expr {[info exists env(ZEBSEL_LAYOUT_OUT)] ? $env(ZEBSEL_LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

# rules used below
set GAP 0.44      ;# diffusion between gates: contact 0.16 and 0.14 to each gate
set SLOT 0.9      ;# Metal3 line pitch, 0.6 um apart to keep the latch nodes light
set TRACK_SPACE 0.7   ;# between channel tracks, for light latch nodes

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

set DRAW 1
proc rect {layer x0 y0 x1 y1} {
    global DRAW
    if {!$DRAW} return
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc pin {name layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# vias with square landings
proc via1 {x y} {
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    rect m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m4 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}

# Metal1 to Metal3 stack with a Metal2 landing above its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect m2 [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
}

# vertical and horizontal wires
proc vwire {layer x y0 y1 {width 0.3}} {
    rect $layer [expr {$x-$width/2}] [expr {min($y0,$y1)-0.15}] [expr {$x+$width/2}] [expr {max($y0,$y1)+0.15}]
}
proc hwire {layer y x0 x1 {width 0.3}} {
    rect $layer [expr {min($x0,$x1)-0.15}] [expr {$y-$width/2}] [expr {max($x0,$x1)+0.15}] [expr {$y+$width/2}]
}

# ---------------------------------------------------------------------------
# MOSFET
#
# Draws nf fingers of width w and length l at (x0, y0). regions names the net
# of each of the nf+1 source and drain columns, gates the net of each finger,
# or "dummy" for a finger tied off to its outer column. order, if given, lists
# the nets from left to right in the device's slots. The first gate net is
# contacted on the far side and a second one on the near side, which faces the
# channel. With flip 0 the near side is below (PMOS row), with flip 1 above.
# Returns the extent and a list of terminals {net x y}.
proc mos {x0 y0 type nf w l regions gates internal flip {order {}}} {
    global GAP SLOT
    if {[llength $regions] != $nf + 1 || [llength $gates] != $nf} {
        error "mos: $nf fingers need [expr {$nf+1}] regions and $nf gates"
    }
    if {$type eq "p"} { set diff hvpdiff; set cont hvpdc } else { set diff hvndiff; set cont hvndc }
    set sign [expr {$flip ? -1 : 1}]
    set pitch [expr {$l + $GAP}]
    set width [expr {$nf * $pitch + $GAP}]

    # gate nets: far side first, near side second
    set gate_nets {}
    foreach g $gates {
        if {$g ne "dummy" && [lsearch $gate_nets $g] < 0} { lappend gate_nets $g }
    }
    if {[llength $gate_nets] > 2} { error "mos: more than two gate nets" }

    # strap nets
    set strap_nets {}
    foreach n $regions {
        if {[lsearch $internal $n] < 0 && [lsearch $strap_nets $n] < 0} { lappend strap_nets $n }
    }
    set nslots [expr {[llength $strap_nets] + [llength $gate_nets]}]
    set extent [expr {max($width, $nslots * $SLOT)}]
    set slot_pitch [expr {$extent / $nslots}]

    # local (u, v) to layout; v grows towards the far side
    set Y [list apply {{y0 sign v} { expr {$y0 + $sign * $v} }} $y0 $sign]

    rect $diff $x0 [{*}$Y 0] [expr {$x0 + $width}] [{*}$Y $w]

    # source and drain columns
    for {set c 0} {$c <= $nf} {incr c} {
        set u [expr {$x0 + $GAP / 2.0 + $c * $pitch}]
        rect $cont [expr {$u-0.08}] [{*}$Y 0.07] [expr {$u+0.08}] [{*}$Y [expr {$w-0.07}]]
        rect m1 [expr {$u-0.11}] [{*}$Y 0.02] [expr {$u+0.11}] [{*}$Y [expr {$w-0.02}]]
    }

    # gates with a contact on the far or the near side
    set far_span {}; set near_span {}
    for {set i 0} {$i < $nf} {incr i} {
        set g [lindex $gates $i]
        set gx [expr {$x0 + $GAP + $i * $pitch}]
        set gc [expr {$gx + $l / 2.0}]
        if {$g eq [lindex $gate_nets 1]} {
            rect poly $gx [{*}$Y -0.56] [expr {$gx+$l}] [{*}$Y [expr {$w+0.2}]]
            rect pc [expr {$gc-0.08}] [{*}$Y -0.46] [expr {$gc+0.08}] [{*}$Y -0.30]
            rect m1 [expr {$gc-0.13}] [{*}$Y -0.51] [expr {$gc+0.13}] [{*}$Y -0.25]
            lappend near_span $gc
        } else {
            rect poly $gx [{*}$Y -0.2] [expr {$gx+$l}] [{*}$Y [expr {$w+0.56}]]
            rect pc [expr {$gc-0.08}] [{*}$Y [expr {$w+0.30}]] [expr {$gc+0.08}] [{*}$Y [expr {$w+0.46}]]
            rect m1 [expr {$gc-0.13}] [{*}$Y [expr {$w+0.25}]] [expr {$gc+0.13}] [{*}$Y [expr {$w+0.51}]]
            if {$g eq "dummy"} {
                # tie the dummy to its outer column
                set c [expr {$i == 0 ? 0 : $nf}]
                set u [expr {$x0 + $GAP / 2.0 + $c * $pitch}]
                rect m1 [expr {$u-0.11}] [{*}$Y [expr {$w-0.3}]] [expr {$u+0.11}] [{*}$Y [expr {$w+0.51}]]
                rect m1 [expr {min($u,$gc)-0.11}] [{*}$Y [expr {$w+0.25}]] [expr {max($u,$gc)+0.11}] [{*}$Y [expr {$w+0.51}]]
            } else {
                lappend far_span $gc
            }
        }
    }

    # straps over the device and one slot each
    set terminals {}
    set k 0
    set nstraps [llength $strap_nets]
    set slot_index [dict create]
    foreach kind {strap gate} nets [list $strap_nets $gate_nets] {
        foreach n $nets {
            set index [expr {$order eq {} ? [dict size $slot_index] : [lsearch $order $n]}]
            if {$index < 0} { error "mos: net $n is missing from the slot order $order" }
            dict set slot_index $kind:$n $index
        }
    }
    foreach n $strap_nets {
        set slot [expr {$x0 + ([dict get $slot_index strap:$n] + 0.5) * $slot_pitch}]
        set below 0
        if {$nstraps == 1} {
            set v [expr {$w / 2.0}]
        } elseif {$nstraps == 2 && $w < 0.8 && [llength $near_span] == 0} {
            # Two straps do not fit on a narrow device, so the second one lies
            # beyond the diffusion on the near side, which no gate contact uses.
            set v [expr {$k == 0 ? $w / 2.0 : -0.45}]
            set below [expr {$k == 1}]
        } else {
            set v [expr {0.165 + $k * ($w - 0.33) / ($nstraps - 1)}]
            if {($w - 0.33) / ($nstraps - 1) < 0.47} { error "mos: $nstraps straps do not fit in $w um" }
        }
        set xs [list $slot]
        for {set c 0} {$c <= $nf} {incr c} {
            if {[lindex $regions $c] eq $n} {
                set u [expr {$x0 + $GAP / 2.0 + $c * $pitch}]
                lappend xs $u
                if {$below} {
                    rect m1 [expr {$u-0.11}] [{*}$Y -0.6] [expr {$u+0.11}] [{*}$Y 0.1]
                }
                rect via1 [expr {$u-0.1}] [expr {[{*}$Y $v]-0.1}] [expr {$u+0.1}] [expr {[{*}$Y $v]+0.1}]
            }
        }
        set xs [lsort -real $xs]
        # keep the Metal2 minimum area on short straps
        if {[lindex $xs end] - [lindex $xs 0] < 0.3} {
            set xs [list [expr {[lindex $xs 0]-0.15}] [expr {[lindex $xs end]+0.15}]]
        }
        rect m2 [expr {[lindex $xs 0]-0.15}] [expr {[{*}$Y $v]-0.13}] [expr {[lindex $xs end]+0.15}] [expr {[{*}$Y $v]+0.13}]
        rect via2 [expr {$slot-0.1}] [expr {[{*}$Y $v]-0.1}] [expr {$slot+0.1}] [expr {[{*}$Y $v]+0.1}]
        rect m3 [expr {$slot-0.15}] [expr {[{*}$Y $v]-0.15}] [expr {$slot+0.15}] [expr {[{*}$Y $v]+0.15}]
        lappend terminals [list $n $slot [{*}$Y $v]]
        incr k
    }
    foreach n $gate_nets side {far near} {
        if {$n eq ""} continue
        set slot [expr {$x0 + ([dict get $slot_index gate:$n] + 0.5) * $slot_pitch}]
        set span [expr {$side eq "far" ? $far_span : $near_span}]
        lappend span $slot
        set span [lsort -real $span]
        set v [expr {$side eq "far" ? $w + 0.38 : -0.38}]
        rect m1 [expr {[lindex $span 0]-0.2}] [{*}$Y [expr {$v-0.13}]] [expr {[lindex $span end]+0.2}] [{*}$Y [expr {$v+0.13}]]
        rect via1 [expr {$slot-0.1}] [expr {[{*}$Y $v]-0.1}] [expr {$slot+0.1}] [expr {[{*}$Y $v]+0.1}]
        # pad long enough for the Metal2 minimum area
        set vout [expr {$side eq "far" ? $v + 0.35 : $v - 0.35}]
        rect m2 [expr {$slot-0.15}] [{*}$Y [expr {$v-0.15*($side eq "far" ? 1 : -1)}]] [expr {$slot+0.15}] [{*}$Y $vout]
        rect via2 [expr {$slot-0.1}] [expr {[{*}$Y $v]-0.1}] [expr {$slot+0.1}] [expr {[{*}$Y $v]+0.1}]
        rect m3 [expr {$slot-0.15}] [expr {[{*}$Y $v]-0.15}] [expr {$slot+0.15}] [expr {[{*}$Y $v]+0.15}]
        lappend terminals [list $n $slot [{*}$Y $v]]
    }
    return [list $extent $terminals]
}

# ---------------------------------------------------------------------------
# slice routing state
#
# drops holds every Metal3 line as {net x ylow yhigh}; a new line must keep
# one slot pitch from any line of another net that it overlaps in y.
proc clear_of {drops net x y0 y1} {
    global SLOT
    set lo [expr {min($y0,$y1) - 0.5}]
    set hi [expr {max($y0,$y1) + 0.5}]
    foreach d $drops {
        lassign $d dn dx dlo dhi
        if {$dn eq $net && abs($dx - $x) < 0.001} continue
        if {abs($dx - $x) < $SLOT - 0.001 && $dlo < $hi && $dhi > $lo} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------------------
# rppd pair
#
# Two resistors of one rppd strip each, 1 um wide and len long, side by side
# along x, the second 2 um below the first and 1 um to the right so that
# each head keeps its own column. Returns the terminals {net x y}: start of
# A, start of B, end of A, end of B.
proc rppd_pair {x0 ytop len netA netB} {
    set terms {}
    foreach net [list $netA $netB] dx {0.0 1.0} dy {1.0 3.0} {
        set xs [expr {$x0 + 0.43 + $dx}]
        set xe [expr {$xs + $len}]
        set yc [expr {$ytop - $dy}]
        rect pres $xs [expr {$yc-0.5}] $xe [expr {$yc+0.5}]
        rect poly [expr {$xs-0.43}] [expr {$yc-0.5}] $xs [expr {$yc+0.5}]
        rect poly $xe [expr {$yc-0.5}] [expr {$xe+0.43}] [expr {$yc+0.5}]
        rect pc [expr {$xs-0.36}] [expr {$yc-0.43}] [expr {$xs-0.2}] [expr {$yc+0.43}]
        rect pc [expr {$xe+0.2}] [expr {$yc-0.43}] [expr {$xe+0.36}] [expr {$yc+0.43}]
        rect m1 [expr {$xs-0.395}] [expr {$yc-0.48}] [expr {$xs-0.165}] [expr {$yc+0.48}]
        rect m1 [expr {$xe+0.165}] [expr {$yc-0.48}] [expr {$xe+0.395}] [expr {$yc+0.48}]
        lappend terms [list $net [expr {$xs-0.28}] $yc] [list end [expr {$xe+0.28}] $yc]
    }
    lassign $terms startA endA startB endB
    return [list $startA $startB $endA $endB]
}

# ---------------------------------------------------------------------------
# comparator slice: preamplifier and StrongARM latch
#
# Device rows list {name type fingers width length regions gates internal
# order}, each named after its devices in the preamplifier or StrongARM
# schematic. Widths are per finger and the sizes are those of the leaf
# schematics. The equalizers put their gate's slot between the two outputs,
# because with it beside outn alone the connect edge kicked one preamplifier
# output.
set preamp_prow {
    {preamp.MP0     p 4  4  2   {avdd tail avdd tail avdd} {vbp vbp vbp vbp} {}}
    {preamp.MP1/MP2 p 10 12 0.5 {tail tail dn tail dp tail dp tail dn tail tail} {dummy vh vh inn inn inn inn vh vh dummy} {}}
    {preamp.MC1     p 4  12 0.5 {dn outn dn outn dn} {avss avss avss avss} {}}
    {preamp.MC2     p 4  12 0.5 {dp outp dp outp dp} {avss avss avss avss} {}}
    {preamp.MP3     p 1  1  0.5 {outp outn} {eqb} {} {outp eqb outn}}
}
set preamp_nrow {
    {preamp.MN3     n 1 1 0.6 {outp outn} {eq} {} {outp eq outn}}
}

# The StrongARM is one group, its PMOS devices over its NMOS devices, with
# the reset side on the left of the pair and the set side on the right. Each
# latch node then reaches only the pair's far device and its own half.
set arm_prow {
    {strongarm.MP0       p 4  6  0.5 {avdd atail avdd atail avdd} {strobeb strobeb strobeb strobeb} {}}
    {strongarm.MPO2      p 1  3  0.5 {avdd reset} {resetb} {}}
    {strongarm.MPA3/MPA4 p 2  1  0.5 {avdd resetb avdd} {bufp latn} {}}
    {strongarm.MP7       p 1  1  0.5 {avdd bufn} {latn} {}}
    {strongarm.MP3       p 1  8  0.5 {adp latn} {latp} {}}
    {strongarm.MP1/MP2   p 10 4  1   {atail atail adp atail adn atail adn atail adp atail atail} {dummy outp outp outn outn outn outn outp outp dummy} {}}
    {strongarm.MP4       p 1  8  0.5 {adn latp} {latn} {}}
    {strongarm.MP5       p 1  1  0.5 {avdd bufp} {latp} {}}
    {strongarm.MPA1/MPA2 p 2  1  0.5 {avdd setb avdd} {bufn latp} {}}
    {strongarm.MPO1      p 1  3  0.5 {avdd set} {setb} {}}
}
set arm_nrow {
    {strongarm.MNO2      n 1 2 0.6 {avss reset} {resetb} {}}
    {strongarm.MNA3/MNA4 n 2 2 0.6 {resetb nra avss} {latn bufp} {nra}}
    {strongarm.MN9       n 1 0.5 0.6 {avss bufn} {latn} {}}
    {strongarm.MN6       n 1 1 0.6 {latn avss} {strobeb} {}}
    {strongarm.MN3       n 1 1 0.6 {adp avss} {strobeb} {}}
    {strongarm.MN1/MN2   n 2 4 0.6 {latn avss latp} {latp latn} {}}
    {strongarm.MN4       n 1 1 0.6 {adn avss} {strobeb} {}}
    {strongarm.MN5       n 1 1 0.6 {latp avss} {strobeb} {}}
    {strongarm.MN7       n 1 0.5 0.6 {avss bufp} {latp} {}}
    {strongarm.MNA1/MNA2 n 2 2 0.6 {setb nsa avss} {latp bufn} {nsa}}
    {strongarm.MNO1      n 1 2 0.6 {avss set} {setb} {}}
}
# Channel tracks from the top, with their widths. vh sits between quiet
# lines and the pair's tail, which follows it, away from the multiplexed input.
# The latch's nets are in mirror order (setb bufn latn adp, adn latp bufp
# resetb), so that each side couples to its own half alike. With latn beside
# adp alone, the extracted latch leaned towards reset by about 60 mV at the
# input. Gaps keep the preamplifier outputs apart and away from the latch's
# tail, which jumps by the supply at each strobe.
set slice_tracks {
    {vbp 0.3} {vh 0.3} {tail 0.3} {avdd 0.8} {atail 0.3} {eqb 0.3} {dn 0.3} {dp 0.3} {inn 0.3}
    {gap 1.0} {outp 0.3} {gap 1.0} {outn 0.3} {gap 1.0} {set 0.3} {setb 0.3} {bufn 0.3} {latn 0.3} {adp 0.3}
    {adn 0.3} {latp 0.3} {bufp 0.3} {resetb 0.3} {reset 0.3} {strobeb 0.3} {eq 0.3} {avss 0.8}
}
# exits in this order from the left, so that a quiet one follows vh, the
# StrongARM's reset side at its left end and set at its right end
set slice_ports {vh avdd vbp avss inn eq eqb}
set arm_ports {reset resetb strobeb}

proc row_height {row} {
    set h 0
    foreach d $row { set h [expr {max($h, [lindex $d 3])}] }
    return $h
}

# width of a row placed without clearance moves
proc row_width {row} {
    global DRAW
    set x 0.0
    foreach d $row {
        lassign $d name type nf w l regions gates internal order
        set DRAW 0
        set extent [lindex [mos 0 0 $type $nf $w $l $regions $gates $internal 0 $order] 0]
        set DRAW 1
        set x [expr {$x + $extent + 1.0}]
    }
    return [expr {$x - 1.0}]
}

# place a row from the left, moving each device right until its drops clear
proc place_row {row y flip x0 track_y drops_name} {
    global DRAW
    upvar $drops_name drops
    set x $x0
    foreach d $row {
        lassign $d name type nf w l regions gates internal order
        while 1 {
            set DRAW 0
            lassign [mos $x $y $type $nf $w $l $regions $gates $internal $flip $order] extent terms
            set DRAW 1
            set ok 1
            foreach t $terms {
                lassign $t net tx ty
                if {![clear_of $drops $net $tx $ty [dict get $track_y $net]]} { set ok 0; break }
            }
            if {$ok} break
            set x [expr {$x + 0.3}]
        }
        mos $x $y $type $nf $w $l $regions $gates $internal $flip $order
        puts "device: $name [format %.2f $x] [format %.2f $extent]"
        foreach t $terms {
            lassign $t net tx ty
            lappend drops [list $net $tx [expr {min($ty, [dict get $track_y $net])}] [expr {max($ty, [dict get $track_y $net])}]]
        }
        set x [expr {$x + $extent + 1.0}]
    }
    return $x
}

# first free slot of a line from y0 to y1
proc free_slot {drops net x y0 y1} {
    while {![clear_of $drops $net $x $y0 $y1]} { set x [expr {$x + 0.3}] }
    return $x
}

proc draw_slice {} {
    global DRAW TRACK_SPACE preamp_prow preamp_nrow arm_prow arm_nrow slice_tracks slice_ports arm_ports slice_info
    load core_slice
    set drops {}

    # channel tracks below the PMOS row at y = 0
    set yP 0.0
    set y [expr {$yP - 1.05}]
    set track_y [dict create]
    set track_w [dict create]
    foreach t $slice_tracks {
        lassign $t net width
        if {$net eq "gap"} { set y [expr {$y - $width}]; continue }
        set y [expr {$y - $width / 2.0}]
        dict set track_y $net $y
        dict set track_w $net $width
        set y [expr {$y - $width / 2.0 - $TRACK_SPACE}]
    }
    set yN [expr {$y - 0.75}]

    # PMOS row and its well tie, the StrongARM's group right of the preamplifier
    set xArm [place_row $preamp_prow $yP 0 1.0 $track_y drops]
    set xP [place_row $arm_prow $yP 0 $xArm $track_y drops]
    set hP [row_height [concat $preamp_prow $arm_prow]]
    set tap_y [expr {$yP + $hP + 1.3}]
    rect hvnsd 0.5 $tap_y [expr {$xP - 0.5}] [expr {$tap_y + 0.6}]
    rect hvnsc 0.7 [expr {$tap_y + 0.22}] [expr {$xP - 0.7}] [expr {$tap_y + 0.38}]
    rect m1 0.6 [expr {$tap_y + 0.12}] [expr {$xP - 0.6}] [expr {$tap_y + 0.48}]
    rect nwell -0.2 [expr {$yP - 0.9}] [expr {$xP + 0.2}] [expr {$tap_y + 1.3}]
    set top [expr {$tap_y + 1.8}]

    # rppd loads under the NMOS row
    set hN [row_height [concat $preamp_nrow $arm_nrow]]
    set ptap_y [expr {$yN - $hN - 1.9}]
    set res_top [expr {$ptap_y - 1.5}]
    set xr 1.0
    while 1 {
        set DRAW 0
        set terms [rppd_pair $xr $res_top 108.0 outn outp]
        set DRAW 1
        set ok 1
        foreach t [lrange $terms 0 1] {
            lassign $t net tx ty
            if {![clear_of $drops $net $tx $ty [dict get $track_y $net]]} { set ok 0 }
        }
        if {$ok} break
        set xr [expr {$xr + 0.3}]
    }
    set terms [rppd_pair $xr $res_top 108.0 outn outp]
    set load_end [expr {max([lindex $terms 2 1], [lindex $terms 3 1])}]
    foreach t [lrange $terms 0 1] {
        lassign $t net tx ty
        stack $tx $ty
        lappend drops [list $net $tx $ty [dict get $track_y $net]]
    }
    foreach t [lrange $terms 2 3] {
        lassign $t net tx ty
        vwire m1 $tx $ty [expr {$ptap_y + 0.3}]
    }
    set bottom [expr {$res_top - 5.0}]

    # NMOS row and the substrate tie between it and the loads
    # NMOS row, the StrongARM's group centred under its PMOS group
    set xN [place_row $preamp_nrow $yN 1 1.0 $track_y drops]
    set armN [expr {$xP - 1.0 - $xArm - [row_width $arm_nrow]}]
    set xN [place_row $arm_nrow $yN 1 [expr {max($xN, $xArm + $armN / 2.0)}] $track_y drops]
    set width [expr {max($xP, $xN, $load_end + 1.0)}]
    rect hvpsd 0.5 $ptap_y [expr {$width - 0.5}] [expr {$ptap_y + 0.6}]
    rect hvpsc 0.7 [expr {$ptap_y + 0.22}] [expr {$width - 0.7}] [expr {$ptap_y + 0.38}]
    rect m1 0.6 [expr {$ptap_y + 0.12}] [expr {$width - 0.6}] [expr {$ptap_y + 0.48}]

    # tie the substrate to the avss track
    set x [free_slot $drops avss 1.0 [expr {$ptap_y + 0.3}] [dict get $track_y avss]]
    stack $x [expr {$ptap_y + 0.3}]
    lappend drops [list avss $x [expr {$ptap_y + 0.3}] [dict get $track_y avss]]

    # ports leave upwards through the PMOS row
    set exits [dict create]
    set setX [expr {$xP - 1.0 - [lindex [lindex $arm_prow end] 3]}]
    foreach ports [list $slice_ports $arm_ports {set}] x [list 1.0 $xArm $setX] {
        foreach net $ports {
            set x [free_slot $drops $net $x [dict get $track_y $net] $top]
            dict set exits $net $x
            lappend drops [list $net $x [dict get $track_y $net] $top]
            if {$net eq "avdd"} {
                stack $x [expr {$tap_y + 0.3}]
            }
            set x [expr {$x + 0.6}]
        }
    }

    # Metal3 drops and Metal2 tracks
    set spans [dict create]
    foreach d $drops {
        lassign $d net x ylo yhi
        vwire m3 $x $ylo $yhi
        set ty [dict get $track_y $net]
        via2 $x $ty
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        lassign $span lo hi
        hwire m2 [dict get $track_y $net] $lo $hi [dict get $track_w $net]
    }
    if {$width > 200} { error "slice: width $width um" }

    set slice_info [dict create width $width top $top bottom $bottom exits $exits]
    puts "slice: [format %.1f $width] x [format %.1f [expr {$top - $bottom}]] um"
}

# ---------------------------------------------------------------------------
# ladder: sixteen 4 um x 4 um rppd segments in one row, a dummy at each end
#
# Tap k joins segments k and k+1, on the top heads for odd k and on the bottom
# heads for even k, so every gap holds one join and its tap rises in the gap.
proc draw_ladder {} {
    global ladder_info
    load core_ladder
    set pitch 5.0
    set top_pin 9.0
    for {set i 0} {$i < 18} {incr i} {
        set u [expr {2.5 + $i * $pitch}]
        rect pres [expr {$u-2}] 0 [expr {$u+2}] 4
        rect poly [expr {$u-2}] 4 [expr {$u+2}] 4.43
        rect poly [expr {$u-2}] -0.43 [expr {$u+2}] 0
        rect pc [expr {$u-1.93}] 4.2 [expr {$u+1.93}] 4.36
        rect pc [expr {$u-1.93}] -0.36 [expr {$u+1.93}] -0.2
        rect m1 [expr {$u-1.98}] 4.165 [expr {$u+1.98}] 4.395
        rect m1 [expr {$u-1.98}] -0.395 [expr {$u+1.98}] -0.165
    }

    # substrate tie under the row
    set ptap_y -2.4
    rect hvpsd 0.0 $ptap_y 90.0 [expr {$ptap_y + 0.6}]
    rect hvpsc 0.2 [expr {$ptap_y + 0.22}] 89.8 [expr {$ptap_y + 0.38}]
    rect m1 0.1 [expr {$ptap_y + 0.12}] 89.9 [expr {$ptap_y + 0.48}]

    # dummies tied to avss at both heads
    foreach i {0 17} side {-1 1} {
        set u [expr {2.5 + $i * $pitch}]
        set x [expr {$u + $side * 2.4}]
        hwire m1 4.28 $u $x 0.23
        hwire m1 -0.28 $u $x 0.23
        vwire m1 $x [expr {$ptap_y + 0.3}] 4.28
    }

    # taps between segments
    set taps [dict create]
    for {set k 1} {$k <= 15} {incr k} {
        set u0 [expr {2.5 + $k * $pitch}]
        set x [expr {$u0 + $pitch / 2.0}]
        set y [expr {$k % 2 ? 4.28 : -0.28}]
        hwire m1 $y $u0 [expr {$u0 + $pitch}] 0.23
        stack $x $y
        vwire m3 $x $y $top_pin
        dict set taps t$k $x
    }

    # reference ends on the bottom heads of segments 1 and 16
    foreach net {vrefn vrefp} k {1 16} side {-1 1} {
        set u [expr {2.5 + $k * $pitch}]
        set x [expr {$u + $side * $pitch / 2.0}]
        hwire m1 -0.28 $u $x 0.23
        stack $x -0.28
        vwire m3 $x -0.28 $top_pin
        dict set taps $net $x
    }

    # avss from the tie
    set x 0.6
    stack $x [expr {$ptap_y + 0.3}]
    set ladder_info [dict create width 90.0 top $top_pin bottom [expr {$ptap_y - 0.5}] pins $taps avss $x avss_y [expr {$ptap_y + 0.3}]]
}

# ---------------------------------------------------------------------------
# core: ladder, six slices and the bus above them
#
# vh runs on a 1.2 um Metal4 line between two avss lines. The taps, the
# references, the fine inputs and the latch outputs leave on Metal3 at the
# top edge, where the multiplexers and the SR latches sit. The bus lines pass
# over the ladder.
set coarse_map {vh vh eq sample_a eqb sample_ab vbp vbp strobeb cstrobe_ab avdd avdd avss avss}
set fine_map   {vh vh eq connectb eqb connect vbp vbp strobeb fstrobe_ab avdd avdd avss avss}
# Bus lines from the slices upwards, {net width}; a gap entry adds space. A
# line named fine|coarse carries the fine slices' net over the fine slices and
# the coarse slices' net over the coarse ones, so that each phase line is only
# as long as its slices. The phase lines keep 2.8 um from each other, which
# couples less than an avss shield between them would add to each line (0.4 um
# apart they coupled 70 fF into each other). A shield keeps the strobes off vbp.
set bus_lines {
    {avss 2.0} {avdd 2.0} {connectb|sample_a 0.4} {gap 2.0} {connect|sample_ab 0.4} {gap 2.0}
    {fstrobe_ab|cstrobe_ab 0.4} {shield 0.4} {vbp 0.4} {t4 0.4} {t8 0.4} {t12 0.4} {shield 0.4}
    {gap 0.4} {vh 1.2} {gap 0.4} {shield 0.6}
}

proc draw_core {} {
    global slice_info ladder_info coarse_map fine_map bus_lines
    draw_slice
    draw_ladder
    load zebsel_core

    set sw [dict get $slice_info width]
    set stop [dict get $slice_info top]
    set sbottom [dict get $slice_info bottom]

    # bus lines above the slices, whose tops are at y = 0
    set y 1.0
    set lines {}
    set line_y [dict create]
    set shield_n 0
    foreach line $bus_lines {
        lassign $line net width
        if {$net eq "gap"} { set y [expr {$y + $width}]; continue }
        if {$net eq "shield"} { set net shield[incr shield_n] }
        set y [expr {$y + $width / 2.0}]
        foreach part [split $net |] { dict set line_y $part $y }
        lappend lines [list $net $width]
        set y [expr {$y + $width / 2.0 + 0.8}]
    }
    set core_top [expr {$y + 0.5}]

    # The ladder sits at the top between the first two fine slices, with the first
    # slice mirrored, so that the multiplexers above the ladder reach two fine inputs
    # within 50 um and the third within 150 um.
    set names {f1 ladder f2 f3 c0 c1 c2}
    set extent [dict create]
    set x0 1.0
    set sx $x0
    set ends [dict create]
    foreach name $names {
        if {$name eq "ladder"} {
            set lx [expr {$sx - 1.0}]
            set ly [expr {$core_top - [dict get $ladder_info top]}]
            getcell core_ladder child 0 0 parent [q $lx]um [q $ly]um
            identify xladder
            dict for {net x} [dict get $ladder_info pins] {
                vwire m3 [expr {$lx + $x}] [expr {$core_top - 1.0}] [expr {$core_top - 0.15}]
                pin $net m3 [expr {$lx + $x}] [expr {$core_top - 0.2}]
            }
            set sx [expr {$lx + [dict get $ladder_info width] + 2.0}]
            continue
        }
        set sy [expr {-$stop}]
        set mirrored [expr {$name eq "f1"}]
        if {$mirrored} {
            getcell core_slice h child 0 0 parent [q [expr {$sx + $sw}]]um [q $sy]um
        } else {
            getcell core_slice child 0 0 parent [q $sx]um [q $sy]um
        }
        identify xslice_$name
        set k [string index $name 1]
        if {[string index $name 0] eq "c"} {
            set map [concat $coarse_map inn t[expr {4 * ($k + 1)}] set s$k reset r$k resetb rb$k]
            dict set ends t[expr {4 * ($k + 1)}] [expr {$sx + $sw}]
        } else {
            set map [concat $fine_map inn fin$k set fs[expr {$k-1}] reset fr[expr {$k-1}] resetb frb[expr {$k-1}]]
        }
        dict for {port x} [dict get $slice_info exits] {
            set net [dict get $map $port]
            set ex [expr {$mirrored ? $sx + $sw - $x : $sx + $x}]
            if {[dict exists $line_y $net]} {
                vwire m3 $ex 0 [dict get $line_y $net]
                via3 $ex [dict get $line_y $net]
            } else {
                vwire m3 $ex 0 [expr {$core_top - 0.15}]
                pin $net m3 $ex [expr {$core_top - 0.2}]
            }
        }
        set last [expr {$sx + $sw}]
        set group [expr {[string index $name 0] eq "c" ? "coarse" : "fine"}]
        if {![dict exists $extent $group]} { dict set extent $group [list $sx $last] }
        dict set extent $group [list [lindex [dict get $extent $group] 0] $last]
        set sx [expr {$last + 3.0}]
    }
    set right [expr {$last + 3.0}]

    # bus lines: taps from the ladder, phases over their own slices, the rest across
    set top_shield shield$shield_n
    foreach line $lines {
        lassign $line net width
        set y [dict get $line_y [lindex [split $net |] 0]]
        if {[regexp {^t[0-9]+$} $net]} {
            set tx [expr {$lx + [dict get $ladder_info pins $net]}]
            via3 $tx $y
            hwire m4 $y $tx [dict get $ends $net] $width
        } elseif {[string match *|* $net]} {
            lassign [split $net |] fine coarse
            lassign [dict get $extent fine] left right_fine
            hwire m4 $y $left $right_fine $width
            pin $fine m4 [expr {$left + 0.5}] $y
            lassign [dict get $extent coarse] left_coarse right_coarse
            hwire m4 $y $left_coarse $right_coarse $width
            pin $coarse m4 [expr {$right_coarse - 0.5}] $y
        } elseif {[string match shield* $net]} {
            hwire m4 $y $x0 $right $width
        } else {
            hwire m4 $y $x0 $right $width
            pin $net m4 [expr {$right - 0.5}] $y
        }
    }

    # shields tied to avss at the right end
    set sx [expr {$right - 1.5}]
    vwire m3 $sx [dict get $line_y avss] [dict get $line_y $top_shield]
    via3 $sx [dict get $line_y avss]
    dict for {net y} $line_y {
        if {[string match shield* $net]} { via3 $sx $y }
    }

    # ladder tie to the top shield
    set ax [expr {$lx + [dict get $ladder_info avss]}]
    set ay [expr {$ly + [dict get $ladder_info avss_y]}]
    vwire m3 $ax $ay [dict get $line_y $top_shield]
    via3 $ax [dict get $line_y $top_shield]

    set width [expr {$right + 0.5}]
    set height [expr {$core_top - ($sbottom - $stop)}]
    puts "core: [format %.1f $width] x [format %.1f $height] um"
}

# ---------------------------------------------------------------------------
draw_core
load zebsel_core
select top cell
gds write $out_dir/zebsel_core.gds
quit -noprompt
