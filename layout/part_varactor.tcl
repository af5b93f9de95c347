namespace eval varactor {
    variable width 140.0
    variable centre 70.0
    variable metals {m1 m2 m3 m4 m5}
    variable vias {via1 via2 via3 via4}
    variable height 137.6
    variable hints {}
    variable hints_nsd {}
    variable tracks
}

proc varactor::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc varactor::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc varactor::erase_rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    erase $layer
}

# metal from level low to level high over one rectangle, vias inset
proc varactor::stack {x1 y1 x2 y2 low high} {
    variable metals
    variable vias
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] \
            [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# square stack centred on a point
proc varactor::via_at {x y low high {half 0.25}} {
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $low $high
}

proc varactor::hwire {layer y x1 x2 {w 0.3}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc varactor::vwire {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc varactor::device {name type x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$args
    select clear
}

proc varactor::pin {name label} {
    findlabel $name/$label
    lassign [box values] x1 y1 x2 y2
    return [list [snap [expr {($x1 + $x2) / 2}]] [snap [expr {($y1 + $y2) / 2}]]]
}

proc varactor::bounds {name} {
    select cell $name
    set result [select bbox]
    select clear
    return $result
}

# substrate or well tie ring, diffusion 0.6 wide with a contact strip and metal1
proc varactor::tie_ring {x1 y1 x2 y2 {kind p}} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        rect $diffusion {*}$side
    }
    foreach side $sides {
        lassign $side a b c d
        rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

proc varactor::tie_strip {x1 y1 x2 y2 {kind p}} {
    if {$kind eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    } else {
        rect nsd $x1 $y1 $x2 $y2
        rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

proc varactor::mirror {x} {
    variable centre
    return [snap [expr {2 * $centre - $x}]]
}

# coupling capacitors, one 2 x 2 block a side
proc varactor::draw_coupling {} {
    variable centre
    set pitch 25.3
    set y0 1.0
    set xl [expr {$centre - 2.0 - 2 * $pitch + 0.1}]
    set xr [expr {$centre + 2.0}]
    foreach {side x0 first} [list p $xl 1 n $xr 5] {
        set index $first
        foreach row {0 1} {
            foreach column {0 1} {
                device xc$index cap_cmim [expr {$x0 + $column * $pitch}] [expr {$y0 + $row * $pitch}] w 24 l 24
                incr index
            }
        }
        set x1 $x0
        set x2 [expr {$x0 + 2 * $pitch - 0.1}]
        set y2 [expr {$y0 + 2 * $pitch - 0.1}]
        rect m5 $x1 $y0 $x2 $y2
        rect m6 [expr {$x1 + 0.8}] [expr {$y0 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    }
}

proc draw_varactor {} {
    catch {cellname delete core_varactor}
    cellname create core_varactor
    load core_varactor
    select top cell
    edit
    box values 0 0 0 0
    set varactor::hints {}
    set varactor::hints_nsd {}
    varactor::draw_coupling
    varactor::draw_tank_side p
    varactor::draw_tank_side n
    varactor::draw_string_side p
    varactor::draw_string_side n
    varactor::draw_bypass p
    varactor::draw_bypass n
    varactor::rect m3 0 63.5 140 64.1
    varactor::draw_logic
    varactor::draw_tank_ports $varactor::height
    varactor::set_hints
}

# side geometry is written in distance u from the centre line
proc varactor::ux {side u} {
    variable centre
    if {$side eq "p"} {
        return [snap [expr {$centre - $u}]]
    }
    return [snap [expr {$centre + $u}]]
}

proc varactor::urect {side layer u1 y1 u2 y2} {
    set xa [ux $side $u1]
    set xb [ux $side $u2]
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    rect $layer $xa $y1 $xb $y2
}

proc varactor::ustack {side u1 y1 u2 y2 low high} {
    set xa [ux $side $u1]
    set xb [ux $side $u2]
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    stack $xa $y1 $xb $y2 $low $high
}

# the p side is drawn as placed, the n side flipped about the centre line
proc varactor::udevice {side name type u_inner u_outer y args} {
    if {$side eq "p"} {
        device $name $type [ux p $u_outer] $y {*}$args
    } else {
        device $name $type [ux n $u_inner] $y {*}$args
        select cell $name
        sideways
        select clear
    }
}

proc varactor::pin_u {name label} {
    variable centre
    lassign [pin $name $label] x y
    return [list [snap [expr {abs($x - $centre)}]] $y]
}

proc varactor::draw_tank_side {side} {
    if {$side eq "p"} {
        lassign {xm1 xr10 xm3} varactor bypass_resistor switch
    } else {
        lassign {xm2 xr11 xm4} varactor bypass_resistor switch
    }
    set y0 55.5

    # varactor with its ring
    udevice $side $varactor sg13_lv_nmos 3.5 17.6 $y0 \
        w 5 l 1 nf 10 guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0
    urect $side m1 3.3 [expr {$y0 - 1.0}] 17.6 [expr {$y0 - 0.2}]
    for {set k 0} {$k <= 10} {incr k} {
        set u [expr {17.445 - 1.38 * $k}]
        urect $side m1 [expr {$u - 0.13}] [expr {$y0 - 0.3}] [expr {$u + 0.13}] [expr {$y0 + 2.7}]
    }
    urect $side m1 4.3 [expr {$y0 + 5.33}] 16.8 [expr {$y0 + 6.5}]
    ustack $side 3.3 [expr {$y0 - 1.0}] 4.3 [expr {$y0 - 0.2}] 1 3
    ustack $side 4.5 [expr {$y0 + 5.6}] 5.5 [expr {$y0 + 6.5}] 1 4
    urect $side m3 0 [expr {$y0 - 0.95}] 4.3 [expr {$y0 - 0.25}]
    foreach layer {psd m1 psc} inset {0 0.1 0.15} {
        foreach {u1 y1 u2 y2} [list 2.3 53.3 18.8 53.9  2.3 62.6 18.8 63.2  2.3 53.3 2.9 63.2  18.2 53.3 18.8 63.2] {
            urect $side $layer [expr {$u1 + $inset}] [expr {$y1 + $inset}] [expr {$u2 - $inset}] [expr {$y2 - $inset}]
        }
    }

    # gate node down to the coupling block
    urect $side m4 4.5 49.5 5.5 [expr {$y0 + 6.5}]
    ustack $side 4.5 49.5 5.5 50.5 4 5
}

# gate bias string: 50 segments of 29.36 um, VREF at the outer bottom end, the gate at the inner bottom end
proc varactor::draw_string_side {side} {
    set name [expr {$side eq "p" ? "xr1" : "xr5"}]
    set count 50
    set y0 66.5
    udevice $side $name rhigh 2.5 51.02 $y0 w 0.5 l 29.36 nx $count bar 0 guard 0 vias 0
    hint $name 1
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [pin_u $name ${end}_$k] ua y
        lassign [pin_u $name ${end}_[expr {$k + 1}]] ub
        urect $side m1 [expr {$ua + 0.2}] [expr {$y - 0.18}] [expr {$ub - 0.2}] [expr {$y + 0.18}]
    }
    foreach index [list 0 [expr {$count - 1}]] {
        lassign [pin_u $name R2_$index] u y
        urect $side m1 [expr {$u - 0.2}] 64.9 [expr {$u + 0.2}] [expr {$y + 0.15}]
    }

    # gate end
    lassign [pin_u $name R2_[expr {$count - 1}]] u
    ustack $side [expr {$u - 0.4}] 64.9 [expr {$u + 0.4}] 65.7 1 4
    urect $side m4 [expr {$u - 0.4}] 64.9 5.5 65.7
    urect $side m4 4.5 62.0 5.5 65.7

    # VREF end
    lassign [pin_u $name R2_0] u
    ustack $side [expr {$u - 0.4}] 64.9 [expr {$u + 0.4}] 65.7 1 2
    urect $side m2 [expr {$u - 0.4}] 63.5 [expr {$u + 0.4}] 65.7
    ustack $side [expr {$u - 0.4}] 63.5 [expr {$u + 0.4}] 64.1 2 3

    foreach layer {psd m1 psc} inset {0 0.1 0.15} {
        foreach {u1 y1 u2 y2} [list 1.1 64.0 52.6 64.6  1.1 97.6 52.6 98.2  1.1 64.0 1.7 98.2  52.0 64.0 52.6 98.2] {
            urect $side $layer [expr {$u1 + $inset}] [expr {$y1 + $inset}] [expr {$u2 - $inset}] [expr {$y2 - $inset}]
        }
    }
}

proc varactor::port_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0 0 0 0 c $layer
    select area label
    port make
    select clear
}

proc varactor::draw_tank_ports {height} {
    variable centre
    foreach {name u} {OUTP -20 OUTN 20} {
        set x [expr {$centre + $u}]
        port_rect $name m7 [expr {$x - 2}] 0 [expr {$x + 2}] $height
        rect via6 [expr {$x - 2}] 1.8 [expr {$x + 2}] 50.7
    }
    rect m3 [ux p 4.3] 54.55 140 55.25
    port_rect VTUNE m3 138 54.0 140 56.0
    port_rect VREF m3 0 62.8 2 64.8
    rect m3 0 52.1 140 52.9
    foreach side {p n} {
        ustack $side 9.5 53.35 10.5 53.85 1 3
        urect $side m3 9.5 52.1 10.5 53.85
    }
    port_rect VSS m3 0 51.5 2 53.5
}

# extblock (and nsd for rhigh, exactly on its psd) over a resistor, which magic leaves out of the gds
proc varactor::hint {name {nsd 0}} {
    variable hints
    variable hints_nsd
    lassign [bounds $name] x1 y1 x2 y2
    box values [snap [expr {$x1 - 0.2}]]um [snap [expr {$y1 - 0.2}]]um [snap [expr {$x2 + 0.2}]]um [snap [expr {$y2 + 0.2}]]um
    units internal
    lappend hints {*}[box values]
    units microns
    if {$nsd} {
        box values [snap [expr {$x1 - 0.18}]]um [snap [expr {$y1 - 0.18}]]um [snap [expr {$x2 + 0.18}]]um [snap [expr {$y2 + 0.18}]]um
        units internal
        lappend hints_nsd {*}[box values]
        units microns
    }
}

proc varactor::set_hints {} {
    variable hints
    variable hints_nsd
    units internal
    property MASKHINTS_EXTBLOCK $hints
    units microns
    nsd_cell core_varactor_nsd $hints_nsd
}

proc varactor::gds_record {type kind {data ""}} {
    return [binary format SccA* [expr {4 + [string length $data]}] $type $kind $data]
}

# magic has no mask hint for nsd, so the rhigh n implant comes from a small gds cell read
# read-only, which magic copies into its output unchanged
proc varactor::nsd_cell {name rects} {
    set dates [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 $dates]
    append data [gds_record 0x02 0x06 "NSD\0"]
    append data [gds_record 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
    append data [gds_record 0x05 0x02 $dates]
    if {[string length $name] % 2} {
        append data [gds_record 0x06 0x06 "$name\0"]
    } else {
        append data [gds_record 0x06 0x06 $name]
    }
    foreach {x1 y1 x2 y2} $rects {
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {$value * 5}}]
        append data [gds_record 0x08 0x00]
        append data [gds_record 0x0D 0x02 [binary format S 7]]
        append data [gds_record 0x0E 0x02 [binary format S 0]]
        append data [gds_record 0x10 0x03 [binary format I10 $points]]
        append data [gds_record 0x11 0x00]
    }
    append data [gds_record 0x07 0x00]
    append data [gds_record 0x04 0x00]

    set path [file join [pwd] $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel

    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    gds readonly true
    gds read $path
    gds readonly false
    load core_varactor
    select top cell
    edit
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    select clear
}

proc varactor::via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc varactor::via23 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc varactor::via34 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 pin down to its track: via, metal2 riser, via
proc varactor::drop {net x y} {
    variable tracks
    set ty [dict get $tracks $net]
    via12 $x $y
    vwire m2 $x [expr {$y - 0.15}] [expr {$ty + 0.15}] 0.2
    via23 $x $ty
}

proc varactor::track {net x1 x2} {
    variable tracks
    hwire m3 [dict get $tracks $net] $x1 $x2 0.3
}

proc varactor::spine {net x} {
    variable tracks
    via34 $x [dict get $tracks $net]
}

# one row of single-finger logic devices: nmos on a ptap strip, pmos in a well over an ntap strip,
# every other pin rises to a metal3 track above the row
# one single-finger device of a logic row: its rail side strapped down to the row's tie strip,
# its other side and its gate dropped to their tracks
proc varactor::row_device {tag entry model rail x y y0} {
    lassign $entry name w d g s
    device $tag$name $model $x $y w $w l 0.13 nf 1 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0
    foreach label {D S} net [list $d $s] {
        lassign [pin $tag$name $label] px py
        if {$net eq $rail} {
            rect m1 [expr {$px - 0.13}] [expr {$y0 + 0.3}] [expr {$px + 0.13}] $py
        } else {
            drop $net $px $py
        }
    }
    lassign [pin $tag$name G] gx gy
    rect m1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.93}] [expr {$gy + 0.08}]
    drop $g [expr {$gx + 0.8}] $gy
}

proc varactor::row {tag x0 y0 xstart nmos pmos nets} {
    variable tracks
    set k 0
    foreach net $nets {
        dict set tracks $net [snap [expr {$y0 + 3.2 + 0.7 * $k}]]
        incr k
    }

    set x $xstart
    foreach entry $nmos {
        row_device $tag $entry sg13_lv_nmos VSS $x [expr {$y0 + 1.0}] $y0
        set x [expr {$x + 1.8}]
    }
    tie_strip $x0 $y0 [expr {$x - 0.6}] [expr {$y0 + 0.6}] p

    set well [expr {$x + 0.2}]
    set x [expr {$well + 0.3}]
    foreach entry $pmos {
        row_device $tag $entry sg13_lv_pmos VDD $x [expr {$y0 + 0.7}] $y0
        set x [expr {$x + 2.0}]
    }
    set xend [expr {$x + 1.0}]
    rect nwell $well [expr {$y0 - 0.4}] $xend [expr {$y0 + 2.9}]
    tie_strip [expr {$well + 0.4}] $y0 [expr {$xend - 0.4}] [expr {$y0 + 0.6}] n

    # supplies up to their tracks
    set xs [expr {$x0 + 0.35}]
    via12 $xs [expr {$y0 + 0.3}]
    vwire m2 $xs [expr {$y0 + 0.15}] [expr {[dict get $tracks VSS] + 0.15}] 0.2
    via23 $xs [dict get $tracks VSS]
    set xd [expr {$xend - 0.75}]
    via12 $xd [expr {$y0 + 0.3}]
    vwire m2 $xd [expr {$y0 + 0.15}] [expr {[dict get $tracks VDD] + 0.15}] 0.2
    via23 $xd [dict get $tracks VDD]
    return $xend
}

# edge detector on one code bit, with its delay resistor and gate capacitor
proc varactor::draw_edge {index x0 y0} {
    variable tracks
    set tag e$index
    set cap ${tag}m1
    device $cap sg13_lv_nmos [expr {$x0 + 0.6}] [expr {$y0 + 1.0}] w 5 l 4 nf 2 guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0
    lassign [bounds $cap] cx1 cy1 cx2 cy2
    set xend [row $tag $x0 $y0 [expr {$cx2 + 1.2}] \
        {{m2 0.5 BN B VSS} {m4 0.5 DN D VSS} {m6 0.5 DB DN VSS} {m8 0.5 X B DN} {m10 0.5 X BN DB}} \
        {{m3 1 BN B VDD} {m5 1 DN D VDD} {m7 1 DB DN VDD} {m9 1 X BN DN} {m11 1 X B DB}} \
        {VSS VDD B D BN DN DB X}]

    # gate capacitor: every strip to the ptap strip, gate up to D
    foreach u [list 0.155 [expr {($cx2 - $cx1) / 2}] [expr {$cx2 - $cx1 - 0.155}]] {
        set px [expr {$cx1 + $u}]
        rect m1 [expr {$px - 0.13}] [expr {$y0 + 0.3}] [expr {$px + 0.13}] [expr {$cy1 + 1.0}]
    }
    lassign [pin $cap G] gx gy
    rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] [expr {$gy + 0.65}]
    drop D $gx [expr {$gy + 0.5}]

    # delay resistor above the tracks, folded once, free ends on the left
    set resistor ${tag}r1
    set ry [expr {[dict get $tracks X] + 0.8}]
    device $resistor rhigh [expr {$x0 + 1.2}] $ry w 0.5 l 27.5 nx 2 bar 0 guard 0 vias 0
    select cell $resistor
    clockwise 90
    select clear
    hint $resistor 1
    lassign [pin $resistor R1_0] ax ay
    lassign [pin $resistor R1_1] bx by
    rect m1 [expr {$ax - 0.2}] [expr {$by - 0.18}] [expr {$ax + 0.2}] [expr {$ay + 0.18}]
    lassign [pin $resistor R2_0] ax ay
    lassign [pin $resistor R2_1] bx by
    rect m1 [expr {$ax - 0.2}] [expr {$ay - 0.18}] [expr {$ax + 0.2}] [expr {$ay + 0.18}]
    rect m1 [expr {$bx - 0.8}] [expr {$by - 0.18}] [expr {$bx + 0.2}] [expr {$by + 0.18}]
    drop B [expr {$ax + 0.05}] $ay
    drop D [expr {$bx - 0.65}] $by

    # local tracks, code bit up and detector output down on metal4
    foreach net {B D BN DN DB} {
        track $net $x0 $xend
    }
    track X $x0 [expr {$xend + 0.9}]
    track B $x0 [expr {$xend + 2.3}]
    return [list $xend [expr {$xend + 0.75}] [expr {$xend + 2.15}] [dict get $tracks B] [dict get $tracks X]]
}

# bypass switch and its series resistor, both sides mirrored
proc varactor::draw_bypass {side} {
    if {$side eq "p"} {
        lassign {xm3 xr10} switch resistor
    } else {
        lassign {xm4 xr11} switch resistor
    }

    udevice $side $switch sg13_lv_pmos 24.0 25.94 56.2 w 4 l 0.13 nf 2 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    lassign [pin_u $switch D0] d0 y
    lassign [pin_u $switch S1] s1
    set d2 [expr {2 * $s1 - $d0}]
    lassign [pin_u $switch G] g gy
    urect $side nwell 24.0 56.2 27.4 60.88

    # drains to the bar on top, source up to vref
    foreach u [list $d0 $d2] {
        urect $side m1 [expr {$u - 0.13}] $y [expr {$u + 0.13}] 61.35
    }
    urect $side m1 20.7 60.95 [expr {$d0 + 0.13}] 61.35
    via12 [ux $side $s1] 60.0
    vwire m2 [ux $side $s1] 59.85 63.95 0.2
    via23 [ux $side $s1] 63.8

    # gate down to hb
    urect $side m1 [expr {$g - 0.13}] 55.6 [expr {$g + 0.13}] $gy
    via12 [ux $side $g] 55.75
    vwire m2 [ux $side $g] 53.6 55.9 0.2
    via23 [ux $side $g] 53.75
    urect $side m3 [expr {$g - 0.15}] 53.6 64.5 53.9

    # well tie up to vdd
    foreach layer {nsd m1 nsc} inset {0 0.1 0.15} {
        urect $side $layer [expr {26.3 + $inset}] [expr {56.6 + $inset}] [expr {26.9 - $inset}] [expr {60.5 - $inset}]
    }
    urect $side m1 26.4 60.3 26.8 62.2
    ustack $side 26.3 61.6 26.9 62.2 1 3
    urect $side m3 26.3 61.7 69.5 62.1

    # series resistor, gate end up on metal4 to the varactor gate strap
    udevice $side $resistor rhigh 20.5 21.5 58.5 w 1 l 1.84 bar 0 guard 0 vias 0
    hint $resistor 1
    lassign [pin_u $resistor R2] r ry
    ustack $side [expr {$r - 0.35}] [expr {$ry - 0.35}] [expr {$r + 0.35}] [expr {$ry + 0.35}] 1 4
    urect $side m4 4.5 [expr {$ry - 0.35}] [expr {$r + 0.35}] [expr {$ry + 0.35}]
    lassign [pin_u $resistor R1] r ry
    urect $side m1 [expr {$r - 0.2}] [expr {$ry - 0.2}] [expr {$r + 0.2}] 61.35

    # string ring to the vss rail
    via12 [ux $side 52.3] 66.0
    vwire m2 [ux $side 52.3] 52.35 66.15 0.2
    via23 [ux $side 52.3] 52.5
}

proc varactor::draw_logic {} {
    variable tracks
    variable height

    # release delay and nor
    set y0 99.6
    set xend [row x 8.0 $y0 9.0 \
        {{m5 1 HD PD VSS} {m6 0.5 HN HD VSS} {m8 0.5 HB HN VSS} {m10 0.5 HB E0 VSS} {m11 0.5 HB E1 VSS} {m12 0.5 HB E2 VSS}} \
        {{m7 1 HN HD VDD} {m9 1 H1 HN VDD} {m13 1 H2 E0 H1} {m14 1 H3 E1 H2} {m15 1 HB E2 H3}} \
        {VSS VDD PD HD HN HB E0 E1 E2 H1 H2 H3}]
    set release $tracks
    foreach net {HN H1 H2 H3} {
        track $net 8.0 $xend
    }
    foreach net {VSS VDD HB} {
        track $net 0.5 139.5
    }
    track PD 8.0 31.7
    track HD 8.0 47.0

    # delay resistor folded ten times, both ends on the left
    device xr9 rppd 35.0 [expr {$y0 + 0.9}] w 0.5 l 25 nx 10 bar 0 guard 0 vias 0
    select cell xr9
    clockwise 90
    select clear
    hint xr9
    for {set k 0} {$k < 9} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [pin xr9 ${end}_$k] ax ay
        lassign [pin xr9 ${end}_[expr {$k + 1}]] bx by
        rect m1 [expr {$ax - 0.2}] [expr {$by - 0.18}] [expr {$ax + 0.2}] [expr {$ay + 0.18}]
    }
    lassign [pin xr9 R2_0] ax ay
    rect m1 [expr {$ax - 0.2}] [expr {$ay - 0.18}] [expr {$ax + 0.2}] [expr {$ay + 0.18}]
    drop HD $ax $ay
    lassign [pin xr9 R2_9] px py
    stack [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}] 1 4
    vwire m4 $px $py $height 0.6
    port_rect PDB m4 [expr {$px - 1.0}] [expr {$height - 2.0}] [expr {$px + 1.0}] $height

    # edge detectors
    set y1 111.6
    set x0 8.0
    foreach index {0 1 2} {
        lassign [draw_edge $index $x0 $y1] edge_end col_x col_b yb yx
        set ye [dict get $release E$index]
        via34 $col_x $yx
        vwire m4 $col_x $ye $yx 0.6
        via34 $col_x $ye
        dict set tracks E$index $ye
        track E$index 8.0 [expr {$col_x + 0.3}]
        via34 $col_b $yb
        vwire m4 $col_b $yb $height 0.6
        port_rect B$index m4 [expr {$col_b - 1.0}] [expr {$height - 2.0}] [expr {$col_b + 1.0}] $height
        set x0 [expr {$edge_end + 3.1}]
    }
    track VSS 0.5 139.5
    track VDD 0.5 139.5
    set edge $tracks

    # logic ring, its bottom side on the string rings
    tie_ring 7.0 97.6 113.6 123.8 p
    set yss [dict get $release VSS]
    via12 7.3 $yss
    via23 7.3 $yss
    rect m2 7.05 [expr {$yss - 0.3}] 7.55 [expr {$yss + 0.3}]

    # power down input
    set ypd [dict get $release PD]
    via34 31.5 $ypd
    vwire m4 31.5 $ypd $height 0.6
    port_rect PD m4 30.5 [expr {$height - 2.0}] 32.5 $height

    # supply and hb spines in both side channels
    foreach {xvdd xvss xhb} {1.0 3.5 6.0 139.0 136.5 134.0} {
        vwire m4 $xvdd 61.7 [expr {[dict get $edge VDD] + 0.3}] 1.0
        via34 $xvdd 61.9
        via34 $xvdd [dict get $release VDD]
        via34 $xvdd [dict get $edge VDD]
        vwire m4 $xvss 52.1 [expr {[dict get $edge VSS] + 0.3}] 1.0
        via34 $xvss 52.5
        via34 $xvss [dict get $release VSS]
        via34 $xvss [dict get $edge VSS]
        vwire m4 $xhb 53.6 [expr {[dict get $release HB] + 0.3}] 1.0
        via34 $xhb 53.75
        via34 $xhb [dict get $release HB]
    }
    port_rect VDD m4 0 80.0 2.0 82.0

    # release capacitor over the logic, bottom plate out to the vss spine
    set yhd [dict get $release HD]
    device xc9 cap_cmim 7.0 99.4 w 36.5 l 36.5 wmax 40 lmax 40
    lassign [bounds xc9] cx1 cy1 cx2 cy2
    rect m6 [expr {$cx1 + 0.8}] [expr {$cy1 + 0.8}] [expr {$cx2 - 0.8}] [expr {$cy2 - 0.8}]
    rect m5 2.8 112.0 $cx1 114.8
    rect via4 3.1 112.3 3.9 114.5
    rect m6 [expr {$cx2 - 1.0}] [expr {$yhd - 1.2}] 47.7 [expr {$yhd + 1.2}]
    landing 46.6 $yhd
    via34 46.6 $yhd

    # vtune decoupling, top plate down to the vtune rail
    device xc2v cap_cmim 113.5 100.4 w 20 l 20
    lassign [bounds xc2v] cx1 cy1 cx2 cy2
    rect m6 [expr {$cx1 + 0.8}] [expr {$cy1 + 0.8}] [expr {$cx2 - 0.8}] [expr {$cy2 - 0.8}]
    rect m5 $cx2 110.0 137.2 113.0
    rect via4 136.1 110.3 136.9 112.7
    rect m6 129.8 96.8 132.2 [expr {$cy1 + 2.0}]
    landing 131.0 98.2
    vwire m4 131.0 54.5 98.2 1.0
    via34 131.0 54.9
}

# top metal1 down to metal4 beside a capacitor
proc varactor::landing {x y} {
    rect m6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect via4 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    rect m4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}
