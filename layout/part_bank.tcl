proc bank_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# x relative to the centre line, painted on both sides
proc bank_mirror {layer x1 y1 x2 y2} {
    global bank_centre
    bank_paint $layer [expr {$bank_centre + $x1}] $y1 [expr {$bank_centre + $x2}] $y2
    bank_paint $layer [expr {$bank_centre - $x2}] $y1 [expr {$bank_centre - $x1}] $y2
}

proc bank_place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc bank_label {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
}

proc draw_bank {} {
    global bank_centre

    set centre 27.5
    set bank_centre $centre
    set row_base 19.5
    set row_pitch 14.0
    set pmos_y 4.0
    set nmos_y 8.0
    set fixed_y [expr {$row_base + 6 * $row_pitch + 22.0}]
    set height [expr {$fixed_y + 15.5}]
    set width [expr {2 * $centre}]

    # generated devices
    set unit_cap [magic::gencell_makecell sg13g2::cap_cmim w 11.55 l 11.55]
    set fixed_side 26.2
    set fixed_half [expr {$fixed_side / 2}]
    set fixed_cap [magic::gencell_makecell sg13g2::cap_cmim w $fixed_side l $fixed_side]
    set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 6 \
        viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1]
    set pull_down [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 \
        viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1]
    set bias [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 3 nf 1 \
        viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1]
    set inv_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 1 l 0.13 nf 1 \
        viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1]
    set inv_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 1 \
        viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates 1]

    catch {cellname delete core_bank}
    load core_bank
    snap internal
    units microns
    box values 0 0 ${width}um ${height}um
    units internal
    property FIXED_BBOX [box values]
    units microns

    # enable bus offsets from the centre line, feed heights
    set bus(0) {8.6 9.0}
    set bus(1) {9.4 9.8}
    set bus(2) {10.2 10.6}
    set feed(0) {11.6 12.0}
    set feed(1) {10.8 11.2}
    set feed(2) {10.0 10.4}
    set row_bits {0 1 1 2 2 2 2}
    set top_row(0) 0
    set top_row(1) 2
    set top_row(2) 6

    # tank straps
    bank_paint metal7 [expr {$centre - 22}] 0 [expr {$centre - 18}] $height
    bank_paint metal7 [expr {$centre + 18}] 0 [expr {$centre + 22}] $height

    for {set row 0} {$row < 7} {incr row} {
        set y [expr {$row_base + $row * $row_pitch}]
        set bit [lindex $row_bits $row]

        # unit capacitors, top plates under the straps
        bank_place $unit_cap 0 [expr {$centre - 20}] $y
        bank_place $unit_cap 0 [expr {$centre + 20}] $y
        bank_mirror via6 18 [expr {$y - 5.575}] 22 [expr {$y + 5.575}]

        # switch, fingers horizontal
        bank_place $switch 90 $centre $y
        bank_mirror metal1 2.615 [expr {$y - 1.53}] 2.825 [expr {$y + 1.53}]
        bank_mirror via1 2.62 [expr {$y - 1.4}] 2.82 [expr {$y + 1.4}]
        bank_mirror metal2 2.615 [expr {$y - 3.58}] 3.3 [expr {$y + 2.75}]
        bank_paint metal2 [expr {$centre - 3.3}] [expr {$y + 2.45}] \
            [expr {$centre + 3.3}] [expr {$y + 2.75}]

        # bottom plate nets: BP on the drain strips, BN on the source strips
        bank_mirror metal2 0.25 [expr {$y - 1.68}] 2.3 [expr {$y + 1.68}]
        foreach strip {-1.53 -0.51 0.51 1.53} {
            bank_paint via1 [expr {$centre - 2.25}] [expr {$y + $strip - 0.1}] \
                [expr {$centre - 0.35}] [expr {$y + $strip + 0.1}]
        }
        foreach strip {-1.02 0 1.02} {
            bank_paint via1 [expr {$centre + 0.35}] [expr {$y + $strip - 0.1}] \
                [expr {$centre + 2.25}] [expr {$y + $strip + 0.1}]
        }
        bank_mirror metal3 0.45 [expr {$y - 1.68}] 2.3 [expr {$y + 1.68}]
        bank_mirror metal4 0.45 [expr {$y - 1.68}] 2.3 [expr {$y + 1.68}]
        foreach cut {via2 via3 via4} {
            bank_mirror $cut 0.55 [expr {$y - 1.58}] 2.2 [expr {$y + 1.58}]
        }
        bank_mirror metal5 0.3 [expr {$y - 2.0}] 14.0 [expr {$y + 2.0}]

        # pull-downs below the switch
        set pull_y [expr {$y - 3.9}]
        bank_place $pull_down 0 [expr {$centre - 2.0}] $pull_y
        bank_place $pull_down 0 [expr {$centre + 2.0}] $pull_y
        bank_mirror metal1 2.5 [expr {$pull_y + 0.76}] 2.845 [expr {$y - 1.96}]
        bank_mirror metal1 1.745 [expr {$pull_y + 0.365}] 2.255 [expr {$pull_y + 0.575}]
        bank_mirror metal1 1.745 [expr {$pull_y - 0.575}] 2.255 [expr {$pull_y - 0.365}]
        bank_mirror via1 1.9 [expr {$pull_y + 0.37}] 2.1 [expr {$pull_y + 0.57}]
        bank_mirror metal2 1.85 [expr {$pull_y + 0.32}] 3.3 [expr {$pull_y + 0.62}]
        bank_mirror via1 1.645 [expr {$pull_y - 0.1}] 1.845 [expr {$pull_y + 0.1}]
        bank_mirror metal2 1.52 [expr {$pull_y - 0.3}] 1.97 [expr {$pull_y + 0.1}]
        bank_mirror via2 1.645 [expr {$pull_y - 0.25}] 1.845 [expr {$pull_y + 0.0}]
        bank_mirror metal3 1.52 [expr {$pull_y - 0.3}] 1.97 [expr {$y - 1.5}]
        bank_mirror metal1 2.125 [expr {$pull_y - 0.1}] 12.0 [expr {$pull_y + 0.1}]

        # bias devices above the switch, n-well at VREF
        set bias_y [expr {$y + 4.2}]
        bank_place $bias 0 [expr {$centre - 3.0}] $bias_y
        bank_place $bias 0 [expr {$centre + 3.0}] $bias_y
        bank_mirror metal1 4.56 [expr {$bias_y - 0.08}] 13.5 [expr {$bias_y + 0.08}]
        bank_paint metal1 [expr {$centre - 0.8}] [expr {$bias_y - 0.1}] \
            [expr {$centre + 0.8}] [expr {$bias_y + 0.1}]
        bank_paint nwell [expr {$centre - 0.4}] [expr {$bias_y - 1.2}] \
            [expr {$centre + 0.4}] [expr {$bias_y + 1.2}]
        bank_mirror metal1 1.08 [expr {$bias_y - 0.105}] 1.56 [expr {$bias_y + 0.105}]
        bank_mirror via1 1.21 [expr {$bias_y - 0.1}] 1.41 [expr {$bias_y + 0.1}]
        bank_mirror metal2 1.07 [expr {$bias_y - 0.2}] 1.55 [expr {$bias_y + 0.2}]
        bank_mirror via2 1.21 [expr {$bias_y - 0.1}] 1.41 [expr {$bias_y + 0.1}]
        bank_mirror metal3 1.07 [expr {$y + 1.5}] 1.55 [expr {$bias_y + 0.2}]
        bank_mirror metal1 2.75 [expr {$bias_y - 0.475}] 3.25 [expr {$bias_y - 0.265}]
        bank_mirror via1 2.9 [expr {$bias_y - 0.47}] 3.1 [expr {$bias_y - 0.27}]
        bank_mirror metal2 2.85 [expr {$y + 2.45}] 3.15 [expr {$bias_y - 0.22}]

        # supply taps onto the trunks
        bank_mirror metal1 11.0 [expr {$pull_y - 0.2}] 12.0 [expr {$pull_y + 0.2}]
        bank_mirror via1 11.1 [expr {$pull_y - 0.1}] 11.9 [expr {$pull_y + 0.1}]
        bank_mirror metal2 11.0 [expr {$pull_y - 0.2}] 12.0 [expr {$pull_y + 0.2}]
        bank_mirror via2 11.1 [expr {$pull_y - 0.1}] 11.9 [expr {$pull_y + 0.1}]
        bank_mirror metal1 12.5 [expr {$bias_y - 0.2}] 13.5 [expr {$bias_y + 0.2}]
        bank_mirror via1 12.6 [expr {$bias_y - 0.1}] 13.4 [expr {$bias_y + 0.1}]
        bank_mirror metal2 12.5 [expr {$bias_y - 0.2}] 13.5 [expr {$bias_y + 0.2}]
        bank_mirror via2 12.6 [expr {$bias_y - 0.1}] 13.4 [expr {$bias_y + 0.1}]

        # enable onto its bus
        lassign $bus($bit) bus_inner bus_outer
        bank_mirror metal2 2.615 [expr {$y + 2.45}] [expr {$bus_outer + 0.1}] [expr {$y + 2.75}]
        bank_mirror metal3 [expr {$bus_inner - 0.05}] [expr {$y + 2.4}] \
            [expr {$bus_outer + 0.05}] [expr {$y + 2.8}]
        bank_mirror via2 [expr {$bus_inner + 0.1}] [expr {$y + 2.5}] \
            [expr {$bus_outer - 0.1}] [expr {$y + 2.7}]
        bank_mirror via3 [expr {$bus_inner + 0.1}] [expr {$y + 2.5}] \
            [expr {$bus_outer - 0.1}] [expr {$y + 2.7}]
    }

    # trunks and buses
    set last_y [expr {$row_base + 6 * $row_pitch}]
    bank_mirror metal3 11.0 0 12.0 [expr {$last_y - 3.6}]
    bank_mirror metal3 12.5 0 13.5 [expr {$last_y + 4.4}]
    foreach bit {0 1 2} {
        lassign $bus($bit) bus_inner bus_outer
        lassign $feed($bit) feed_low feed_high
        set bus_top [expr {$row_base + $top_row($bit) * $row_pitch + 2.8}]
        bank_mirror metal4 $bus_inner $feed_low $bus_outer $bus_top
        bank_paint metal4 [expr {$centre - $bus_outer}] $feed_low \
            [expr {$centre + $bus_outer}] $feed_high
    }

    # fixed tank capacitor, top plate to OUTP
    bank_place $fixed_cap 0 $centre $fixed_y
    bank_paint metal6 [expr {$centre - 22}] [expr {$fixed_y - 5}] \
        [expr {$centre - $fixed_half + 0.6}] [expr {$fixed_y + 5}]
    bank_paint via6 [expr {$centre - 22}] [expr {$fixed_y - 5}] \
        [expr {$centre - 18}] [expr {$fixed_y + 5}]
    bank_paint metal5 [expr {$centre + $fixed_half - 0.1}] [expr {$fixed_y - 5}] \
        [expr {$centre + 22.5}] [expr {$fixed_y + 5}]
    bank_paint metal6 [expr {$centre + 17.4}] [expr {$fixed_y - 5.2}] \
        [expr {$centre + 22.6}] [expr {$fixed_y + 5.2}]
    bank_paint via5 [expr {$centre + 17.8}] [expr {$fixed_y - 4.6}] \
        [expr {$centre + 22.1}] [expr {$fixed_y + 4.6}]
    bank_paint via6 [expr {$centre + 18}] [expr {$fixed_y - 4.8}] \
        [expr {$centre + 22}] [expr {$fixed_y + 4.8}]

    # code buffers: B0 B0N EN0, B1 B1N EN1, B2 B2N EN2
    set inverter_x {-8.75 -5.25 -1.75 1.75 5.25 8.75}
    foreach offset $inverter_x {
        set x [expr {$centre + $offset}]
        bank_place $inv_p 0 $x $pmos_y
        bank_place $inv_n 0 $x $nmos_y

        bank_paint metal1 [expr {$x - 0.45}] [expr {$nmos_y - 0.825}] \
            [expr {$x + 0.255}] [expr {$nmos_y - 0.615}]
        bank_paint metal1 [expr {$x - 0.255}] [expr {$nmos_y + 0.615}] \
            [expr {$x + 0.255}] [expr {$nmos_y + 0.825}]
        bank_paint via1 [expr {$x - 0.35}] [expr {$nmos_y - 0.82}] \
            [expr {$x - 0.15}] [expr {$nmos_y - 0.62}]
        bank_paint metal1 [expr {$x - 0.45}] [expr {$pmos_y + 1.115}] \
            [expr {$x + 0.255}] [expr {$pmos_y + 1.325}]
        bank_paint metal1 [expr {$x - 0.255}] [expr {$pmos_y - 1.325}] \
            [expr {$x + 0.255}] [expr {$pmos_y - 1.115}]
        bank_paint via1 [expr {$x - 0.35}] [expr {$pmos_y + 1.12}] \
            [expr {$x - 0.15}] [expr {$pmos_y + 1.32}]
        bank_paint metal2 [expr {$x - 0.4}] [expr {$pmos_y + 1.07}] \
            [expr {$x - 0.1}] [expr {$nmos_y - 0.57}]

        bank_paint via1 [expr {$x + 0.155}] [expr {$nmos_y - 0.35}] \
            [expr {$x + 0.355}] [expr {$nmos_y + 0.35}]
        bank_paint via1 [expr {$x + 0.155}] [expr {$pmos_y - 0.8}] \
            [expr {$x + 0.355}] [expr {$pmos_y + 0.8}]
        bank_paint metal2 [expr {$x + 0.15}] [expr {$pmos_y - 0.85}] \
            [expr {$x + 0.4}] [expr {$nmos_y + 0.85}]

        bank_paint metal1 [expr {$x - 0.845}] [expr {$nmos_y - 0.2}] \
            [expr {$x - 0.125}] [expr {$nmos_y + 0.2}]
        bank_paint metal1 [expr {$x - 0.845}] [expr {$pmos_y - 0.2}] \
            [expr {$x - 0.125}] [expr {$pmos_y + 0.2}]
    }
    bank_paint metal1 [expr {$centre - 12.0}] [expr {$nmos_y + 1.01}] \
        [expr {$centre + 12.0}] [expr {$nmos_y + 1.37}]
    bank_mirror via1 11.1 [expr {$nmos_y + 1.09}] 11.9 [expr {$nmos_y + 1.29}]
    bank_mirror metal2 11.0 [expr {$nmos_y + 0.99}] 12.0 [expr {$nmos_y + 1.39}]
    bank_mirror via2 11.1 [expr {$nmos_y + 1.09}] 11.9 [expr {$nmos_y + 1.29}]
    bank_paint metal1 [expr {$centre - 9.6}] [expr {$pmos_y - 1.87}] \
        [expr {$centre + 9.6}] [expr {$pmos_y - 1.51}]

    # inputs from the pads, first stage into second stage
    foreach bit {0 1 2} {
        set first [expr {$centre + [lindex $inverter_x [expr {2 * $bit}]]}]
        set second [expr {$centre + [lindex $inverter_x [expr {2 * $bit + 1}]]}]
        bank_paint metal3 [expr {$first - 1.25}] 0 [expr {$first + 0.75}] 2.0
        bank_paint metal3 [expr {$first - 0.45}] 0 [expr {$first - 0.05}] [expr {$pmos_y + 2.3}]
        bank_paint via2 [expr {$first - 0.35}] [expr {$pmos_y + 2.0}] \
            [expr {$first - 0.15}] [expr {$pmos_y + 2.2}]
        bank_paint metal2 [expr {$first + 0.15}] [expr {$pmos_y + 2.0}] \
            [expr {$second - 0.1}] [expr {$pmos_y + 2.3}]

        lassign $feed($bit) feed_low feed_high
        bank_paint via2 [expr {$second + 0.175}] [expr {$nmos_y + 0.55}] \
            [expr {$second + 0.375}] [expr {$nmos_y + 0.75}]
        bank_paint metal3 [expr {$second + 0.1}] [expr {$nmos_y + 0.5}] \
            [expr {$second + 0.45}] $feed_high
        bank_paint via3 [expr {$second + 0.175}] [expr {$feed_low + 0.1}] \
            [expr {$second + 0.375}] [expr {$feed_high - 0.1}]
    }

    # supply pads
    bank_paint via1 [expr {$centre - 0.3}] [expr {$pmos_y - 1.8}] \
        [expr {$centre + 1.3}] [expr {$pmos_y - 1.58}]
    bank_paint metal2 [expr {$centre - 0.5}] [expr {$pmos_y - 1.9}] \
        [expr {$centre + 1.5}] [expr {$pmos_y - 1.48}]
    bank_paint via2 [expr {$centre - 0.3}] [expr {$pmos_y - 1.8}] \
        [expr {$centre + 1.3}] [expr {$pmos_y - 1.58}]
    bank_paint metal3 [expr {$centre - 0.5}] 0 [expr {$centre + 1.5}] [expr {$pmos_y - 1.4}]
    bank_paint metal3 [expr {$centre - 14.5}] 0 [expr {$centre - 12.5}] 2.0
    bank_paint metal3 [expr {$centre + 10.0}] 0 [expr {$centre + 12.0}] 2.0

    # ports
    bank_label VDD 1 metal3 [expr {$centre - 0.5}] 0 [expr {$centre + 1.5}] 2.0
    bank_label VSS 2 metal3 [expr {$centre + 10.0}] 0 [expr {$centre + 12.0}] 2.0
    bank_label OUTP 3 metal7 [expr {$centre - 22}] 0 [expr {$centre - 18}] $height
    bank_label OUTN 4 metal7 [expr {$centre + 18}] 0 [expr {$centre + 22}] $height
    foreach bit {0 1 2} {
        set first [expr {$centre + [lindex $inverter_x [expr {2 * $bit}]]}]
        bank_label B$bit [expr {5 + $bit}] metal3 [expr {$first - 1.25}] 0 \
            [expr {$first + 0.75}] 2.0
    }
    bank_label VREF 8 metal3 [expr {$centre - 14.5}] 0 [expr {$centre - 12.5}] 2.0
}
