# ----------------------------------------------------------------------------
# lapzrect_core.tcl  Layout of the rectifier core
# ----------------------------------------------------------------------------
# Run by "make layout", which writes build/layout/lapzrect_core.gds.
#
# Coordinates are in um. The P half is the mirror image of the N half about
# the centre line x = 43, so each half is drawn in d, the distance outward
# from that line. Every device is a cell of the PDK's Magic generators,
# placed by the centre of its fingers.

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

set centre 43.0
set side   1

proc um {value} {
    return [format %.3fum $value]
}

proc X {d} {
    return [expr {$::centre + $::side * $d}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a box in the half's own frame, d1 and d2 outward from the centre line
proc drect {layer d1 y1 d2 y2} {
    rect $layer [X $d1] $y1 [X $d2] $y2
}

# a box of width by height centred on (d, y)
proc dvia {layer d y {width 0.32} {height 0.32}} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    drect $layer [expr {$d - $hw}] [expr {$y - $hh}] [expr {$d + $hw}] [expr {$y + $hh}]
}

proc dlabel {name layer d y} {
    box values [um [X $d]] [um $y] [um [X $d]] [um $y]
    label $name c $layer
}

# met3 and met4 lines get square ends, so that they meet at corners
proc hline {layer y d1 d2 {width 0.4}} {
    set hw [expr {$width / 2.0}]
    set end [expr {$layer in {metal3 metal4} ? $hw : 0}]
    drect $layer [expr {min($d1, $d2) - $end}] [expr {$y - $hw}] \
                 [expr {max($d1, $d2) + $end}] [expr {$y + $hw}]
}

proc vline {layer d y1 y2 {width 0.26}} {
    set hw [expr {$width / 2.0}]
    set end [expr {$layer in {metal3 metal4} ? $hw : 0}]
    drect $layer [expr {$d - $hw}] [expr {min($y1, $y2) - $end}] \
                 [expr {$d + $hw}] [expr {max($y1, $y2) + $end}]
}

# via1 on a tap ring's met1 side, with both metals stretched along the side
proc ring_via {d y width {along x}} {
    if {$along eq "x"} {
        dvia metal1 $d $y [expr {$width + 0.06}] 0.26
        dvia metal2 $d $y [expr {$width + 0.06}] 0.26
        dvia via1 $d $y $width 0.26
    } else {
        dvia metal1 $d $y 0.26 [expr {$width + 0.06}]
        dvia metal2 $d $y 0.26 [expr {$width + 0.06}]
        dvia via1 $d $y 0.26 $width
    }
}

# single-finger gate pads grown away from the channel to the minimum area
proc pads {type d y w} {
    set reach [expr {[pad_offset $type] + $w / 2.0}]
    foreach sign {1 -1} {
        set inner [expr {$y + $sign * ($reach - 0.115)}]
        set outer [expr {$y + $sign * ($reach + 0.185)}]
        drect metal1 [expr {$d - 0.145}] $inner [expr {$d + 0.145}] $outer
    }
}

# via stack from metal lo to metal hi on (d, y), with pads that meet each
# cut's enclosure, the via1 pads stretched along x or y to fit a gate pad row
# or a strip
proc stack {d y lo hi {along x}} {
    if {$along eq "x"} {set sx 0.32; set sy 0.26} else {set sx 0.26; set sy 0.32}
    for {set level $lo} {$level < $hi} {incr level} {
        switch $level {
            1 {dvia metal1 $d $y $sx $sy
               dvia metal2 $d $y $sx $sy
               dvia via1 $d $y 0.26 0.26}
            2 {dvia metal2 $d $y 0.28 0.38
               dvia metal3 $d $y 0.4 0.4
               dvia via2 $d $y 0.28 0.28}
            3 {dvia metal3 $d $y 0.5 0.5
               dvia metal4 $d $y 0.4 0.4
               dvia via3 $d $y 0.32 0.32}
        }
    }
}

# via1 on a single source or drain strip at d, m1 widened to hold it
proc strip_via {d y1 y2} {
    drect metal1 [expr {$d - 0.13}] [expr {$y1 - 0.05}] [expr {$d + 0.13}] [expr {$y2 + 0.05}]
    drect metal2 [expr {$d - 0.13}] [expr {$y1 - 0.05}] [expr {$d + 0.13}] [expr {$y2 + 0.05}]
    drect via1 [expr {$d - 0.13}] $y1 [expr {$d + 0.13}] $y2
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc fet {type w l nf args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
                w $w l $l nf $nf guard 1 {*}$args]
}

# places a device with its origin at (d, y), facing outward in either half
proc put {cell d y} {
    box values 0 0 0 0
    if {$::side < 0} {
        getcell $cell h child 0 0 parent [um [X $d]] [um $y]
    } else {
        getcell $cell child 0 0 parent [um [X $d]] [um $y]
    }
}

# finger pitch and the centre of strip i and finger k, in the cell's x
proc pitch {l nf} {
    if {$nf == 1} {return [expr {$l + 0.29}]}
    return [expr {max($l, 0.19) + 0.29}]
}

proc strip {l nf i} {
    return [expr {($i - $nf / 2.0) * [pitch $l $nf]}]
}

proc finger {l nf k} {
    return [expr {($k - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

# gate pad half width
proc pad_half {l} {
    return [expr {max(0.145, $l / 2.0 - 0.02)}]
}

# gate pad rows beyond the fingers, centred on w/2 plus this offset
proc pad_offset {type} {
    if {$type eq "pfet"} {return 0.32}
    return 0.275
}

# gate straps over both pad rows, joined by a bar at d = join
proc gate_straps {type d y w l nf join} {
    set reach [expr {[pad_offset $type] + $w / 2.0}]
    set first [expr {$d + [finger $l $nf 0] - [pad_half $l]}]
    set last  [expr {$d + [finger $l $nf [expr {$nf - 1}]] + [pad_half $l]}]
    set lo [expr {min($first, $join - 0.15)}]
    set hi [expr {max($last, $join + 0.15)}]
    foreach sign {1 -1} {
        set yc [expr {$y + $sign * $reach}]
        drect metal1 $lo [expr {$yc - 0.115}] $hi [expr {$yc + 0.115}]
    }
    drect metal1 [expr {$join - 0.15}] [expr {$y - $reach - 0.115}] \
                 [expr {$join + 0.15}] [expr {$y + $reach + 0.115}]
}

# via1 columns on strips i = first, first + 2, ... between y1 and y2
proc strip_vias {d l nf first y1 y2} {
    for {set i $first} {$i <= $nf} {incr i 2} {
        strip_via [expr {$d + [strip $l $nf $i]}] $y1 $y2
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# power stage rows, y_mid where each driver stage output turns inward
set y_vss      {0.5 3.0}
set y_ls       7.0
set y_n        8.5
set y_mid      13.5
set y_hs       18.1
set y_p        19.0
set y_vddc     25.8

# distance of the switches and the driver stages from the centre line
set d_sw       6.0
set d_stage    {14.0 18.0 21.0}

# ----------------------------------------------------------------------------
# Power half: switch, low-side device, driver
# ----------------------------------------------------------------------------
# The switch has 16 fingers of 10 um, with its drain strips (AC) tied in the
# lower half and its source strips (VH) in the upper half, each half under
# its own met2 bus. Its n-tap ring is the VB well tie. The low-side device
# has 12 fingers of 5 um, drains up to AC and sources down to VSS. In every
# multi-finger device the drains are the inner strips and the sources take
# both ends, which keeps the AC and gate nodes' junctions small.

proc power_half {ac vh gate} {
    global y_ls y_hs y_n y_p y_vss y_vddc y_mid d_sw d_stage

    # high-side switch
    set hs [fet pfet 10 0.18 16 viagt 100]
    put $hs $d_sw $y_hs
    set hs_join [expr {$d_sw + 4.65}]
    gate_straps pfet $d_sw $y_hs 10 0.18 16 $hs_join
    strip_vias $d_sw 0.18 16 1 [expr {$y_hs - 4.8}] [expr {$y_hs - 0.3}]
    strip_vias $d_sw 0.18 16 0 [expr {$y_hs + 0.3}] [expr {$y_hs + 4.8}]

    # low-side device, gate from the other half's AC node
    set ls [fet nfet 5 0.15 12 viagb 100]
    put $ls $d_sw $y_ls
    gate_straps nfet $d_sw $y_ls 5 0.15 12 [expr {$d_sw - 3.75}]
    strip_vias $d_sw 0.15 12 1 [expr {$y_ls + 0.3}] [expr {$y_ls + 2.3}]
    strip_vias $d_sw 0.15 12 0 [expr {$y_ls - 2.3}] [expr {$y_ls - 0.3}]

    # AC bus, switch drains down to the low-side drains
    set left  [expr {$d_sw - 4.0}]
    set right [expr {$d_sw + 4.0}]
    drect metal2 $left [expr {$y_hs - 4.9}] $right [expr {$y_hs - 0.2}]
    drect metal2 [expr {$d_sw - 3.05}] [expr {$y_ls + 0.2}] [expr {$d_sw + 3.05}] [expr {$y_hs - 4.9}]
    dlabel $ac metal2 [expr {$d_sw + 0.24}] [expr {$y_hs - 2.5}]

    # AC to the far low-side gate, the mirror image of this half's join
    set far [expr {3.75 - $d_sw}]
    if {$::side < 0} {set y_cross 8.0} else {set y_cross 9.0}
    drect metal2 [expr {$far - 0.13}] [expr {$y_cross - 0.2}] [expr {$d_sw - 3.05}] [expr {$y_cross + 0.2}]
    dvia via1 $far $y_cross 0.26 0.4

    # VH bus over the source strips, brought up beside the VB tie
    drect metal2 $left [expr {$y_hs + 0.2}] $right [expr {$y_hs + 4.9}]
    drect metal2 [expr {$d_sw - 3.0}] [expr {$y_hs + 4.9}] $right 27.0
    dlabel $vh metal2 $d_sw 26.0

    # VB tie from the ring's top side to the centre line
    set y_ring [expr {$y_hs + 5.83}]
    ring_via [expr {$d_sw - 3.9}] $y_ring 0.8
    drect metal2 0 [expr {$y_ring - 0.18}] [expr {$d_sw - 3.5}] [expr {$y_ring + 0.18}]

    # low-side sources and tap ring to the VSS rail
    drect metal2 [expr {$d_sw - 3.05}] [lindex $y_vss 0] [expr {$d_sw + 3.05}] [expr {$y_ls - 0.2}]
    ring_via $d_sw [expr {$y_ls - 3.285}] 6.0
    drect metal2 0 [lindex $y_vss 0] 22.2 [lindex $y_vss 1]

    # driver, three inverters from the comparator side inward to the switch
    set stages {
        {6 0.15 4 4 0.15 2}
        {6 0.18 2 6 0.15 1}
        {4 0.15 1 2 0.15 1}
    }
    set inner_join $hs_join
    foreach d $d_stage stage $stages {
        lassign $stage wp lp nfp wn ln nfn
        set ring [expr {max([strip $lp $nfp $nfp], [strip $ln $nfn $nfn]) + 0.57}]
        set join [expr {$d + $ring}]

        set p [fet pfet $wp $lp $nfp viagt 100]
        put $p $d $y_p
        gate_straps pfet $d $y_p $wp $lp $nfp $join
        set drain [expr {$nfp > 1}]
        strip_vias $d $lp $nfp $drain [expr {$y_p - $wp / 2.0 + 0.2}] [expr {$y_p - 0.3}]
        strip_vias $d $lp $nfp [expr {1 - $drain}] [expr {$y_p + 0.3}] [expr {$y_p + $wp / 2.0 - 0.2}]
        ring_via $d [expr {$y_p + $wp / 2.0 + 0.83}] [expr {2 * $ring - 0.6}]

        set n [fet nfet $wn $ln $nfn viagb 100]
        put $n $d $y_n
        gate_straps nfet $d $y_n $wn $ln $nfn $join
        set drain [expr {$nfn > 1}]
        strip_vias $d $ln $nfn $drain [expr {$y_n + 0.3}] [expr {$y_n + $wn / 2.0 - 0.2}]
        strip_vias $d $ln $nfn [expr {1 - $drain}] [expr {$y_n - $wn / 2.0 + 0.2}] [expr {$y_n - 0.3}]
        ring_via $d [expr {$y_n - $wn / 2.0 - 0.785}] [expr {2 * $ring - 0.6}]
        vline metal1 $join $y_n $y_p 0.3

        # stage output, drains of both devices, on to the next gate inward
        set reach [expr {max([strip $lp $nfp $nfp], [strip $ln $nfn $nfn]) + 0.2}]
        drect metal2 [expr {$d - $reach}] [expr {$y_n + 0.2}] [expr {$d + $reach}] [expr {$y_p - 0.2}]
        drect metal2 [expr {$inner_join - 0.13}] [expr {$y_mid - 0.2}] [expr {$d - $reach}] [expr {$y_mid + 0.2}]
        dvia via1 $inner_join $y_mid 0.26 0.4
        if {$inner_join == $hs_join} {dlabel $gate metal2 $d $y_mid}
        set inner_join $join
    }

    # one well for the driver pfets, supply and ground over the sources
    set first [lindex $d_stage 0]
    drect nwell [expr {$first - 1.795}] [expr {$y_p - 4.095}] 22.1 [expr {$y_p + 4.095}]
    drect metal2 [expr {$first - 1.6}] [expr {$y_p + 0.2}] 22.2 $y_vddc
    drect metal2 [expr {$first - 1.4}] [lindex $y_vss 0] 22.2 [expr {$y_n - 0.2}]

    return $inner_join
}

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# Drawn in its own region, d from 0 to 38 and y from y0 to y0 + 69. The rows
# from the bottom are the EN logic beside the hold latch, the l = 2 um sinks,
# the input pair beside the output gate, the hold devices, and the bias
# resistor under the hold MIM. B, the first stage output, is driven by about
# 1 uA, so its wire is kept short and clear of other metal. XM2 stands over
# the left XM4 drain and the gate of XMNB1 over the right one, joined by one
# met2 line over the sinks. HX runs on met3 above that line and BL on met3
# below it, A joins the pair along its bottom gate pads, and BN stays inside
# the output gate. The static EN signals rise in a spine at d = 34 to 35.

# bias resistor, a meander of equal segments. Magic extracts each bend as
# 0.25 um shorter than drawn, so the segments are drawn that much longer.
set bias_length   300
set bias_segments 12
set bias_bend     0.25

# an nfet under a pfet at d, the nfet's top gate pad at y_n and the pfet's
# bottom gate pad at y_p, with one met1 gate join; returns both centres
proc column {d wn ln wp lp y_n y_p} {
    set centre_n [expr {$y_n - $wn / 2.0 - [pad_offset nfet]}]
    set centre_p [expr {$y_p + $wp / 2.0 + [pad_offset pfet]}]
    put [fet nfet $wn $ln 1 viagb 100] $d $centre_n
    put [fet pfet $wp $lp 1 viagt 100] $d $centre_p
    pads nfet $d $centre_n $wn
    pads pfet $d $centre_p $wp
    vline metal1 $d $y_n $y_p 0.29
    return [list $centre_n $centre_p]
}

proc comparator {sense in_join y0} {
    set y1    [expr {$y0 + 4.5}]
    set y3    [expr {$y0 + 20.6}]
    set y4    [expr {$y0 + 28.3}]
    set y5    [expr {$y0 + 35.5}]
    set y_res [expr {$y0 + 53.5}]

    # EN track on met3, feet of the ENH and ENB spines
    set t_en  [expr {$y0 + 11.05}]
    set t_enh [expr {$y0 + 14.2}]
    set t_enb [expr {$y0 + 14.6}]

    # lines over the sinks, B on met2, BL and HX on met3
    set u_bl  [expr {$y0 + 21.2}]
    set u_b   [expr {$y0 + 23.2}]
    set u_hx  [expr {$y0 + 24.6}]

    # output gate pad rows, VCC and ENH lines, spine columns
    set gate_n [expr {$y0 + 27.3}]
    set gate_p [expr {$y0 + 29.21}]
    set y_vcc  [expr {$y4 + 3.3}]
    set y_enh  [expr {$y0 + 34.2}]
    set c_enh  34.0
    set c_enb  35.0

    # rails
    set vss_a  [expr {$y0 + 1.9}]
    set vddc_b [expr {$y0 + 17.0}]
    set vss_c  [expr {$y0 + 19.0}]
    drect metal2 0   [expr {$y0 + 0.2}]  37.9 $vss_a
    drect metal2 0   $vddc_b             36.6 [expr {$y0 + 17.8}]
    drect metal2 2.5 [expr {$y0 + 18.2}] 37.9 $vss_c

    # ------------------------------------------------------------------
    # EN in the VDDC domain
    # ------------------------------------------------------------------
    # Rows from the bottom: XMEJ3 under XMVF in one VDDC well, the 1:10
    # mirror, and the VM well with XMER2, XMER1 and XMVC. The ENH and ENB
    # inverters stand as two columns at the foot of the spines, in a VDDC
    # well of their own. VCC comes down the centre line on met3 and runs
    # along the top of the VM well, and EN runs on its track below it.

    # XMEJ3 under XMVF, sources on their rings
    set d_up   31.5
    set outer  [expr {$d_up + [strip 8 1 1]}]
    set inner  [expr {$d_up - [strip 8 1 1]}]
    set ring_r [expr {$outer + 0.57}]
    set ring_l [expr {$inner - 0.57}]
    set y_ej3  $y1
    set y_vf   [expr {$y1 + 2.61}]
    put [fet pfet 0.42 8 1 viagl 100 viagr 100] $d_up $y_ej3
    put [fet pfet 0.42 8 1 viagr 100] $d_up $y_vf
    drect nwell [expr {$d_up - 4.98}] [expr {$y_ej3 - 1.305}] [expr {$d_up + 4.98}] [expr {$y_vf + 1.305}]
    hline metal1 $y_ej3 $ring_l $inner 0.23
    hline metal1 $y_vf  $outer $ring_r 0.23
    foreach y [list $y_ej3 $y_vf] {
        ring_via $ring_r $y 0.8 y
        stack $ring_r $y 2 3
    }

    # XMEJ3 gate on VSS
    set y_vss_gate [expr {$y_ej3 - 0.53}]
    stack 34.0 $y_vss_gate 1 2
    vline metal2 34.0 $vss_a $y_vss_gate

    # EN onto XMVF
    set en_drop [expr {$d_up - 3.0}]
    stack $en_drop [expr {$y_vf + 0.53}] 1 3
    vline metal3 $en_drop [expr {$y_vf + 0.53}] $t_en 0.4

    # mirror, XMER3 between the halves of XMEI2, their rings shared
    set y_mirror [expr {$y0 + 10.6}]
    set d_mirror 19.52
    set d_half   [expr {[strip 0.3 5 5] + [strip 0.3 1 1] + 2 * 0.57}]
    set halves   [list [expr {$d_mirror - $d_half}] [expr {$d_mirror + $d_half}]]
    set half     [fet nfet 1 0.3 5 viagb 100]
    foreach d $halves {put $half $d $y_mirror}
    put [fet nfet 1 0.3 1 viagb 100] $d_mirror $y_mirror

    set vss_strips [list [expr {$d_mirror + [strip 0.3 1 0]}]]
    set enr_strips {}
    foreach d $halves first {0 1} {
        for {set i 0} {$i <= 5} {incr i} {
            set strip [expr {$d + [strip 0.3 5 $i]}]
            if {($i + $first) % 2 == 0} {lappend vss_strips $strip} else {lappend enr_strips $strip}
        }
    }
    set vss_strips [lsort -real $vss_strips]
    set enr_strips [lsort -real $enr_strips]

    # VSS down, ENR up
    set y_vss_mirror [expr {$y_mirror - 1.285}]
    set y_enr        [expr {$y_mirror + 1.3}]
    foreach d $vss_strips {
        strip_via $d [expr {$y_mirror - 0.4}] [expr {$y_mirror - 0.14}]
        vline metal2 $d $y_vss_mirror $y_mirror
    }
    foreach d $enr_strips {
        strip_via $d [expr {$y_mirror + 0.14}] [expr {$y_mirror + 0.4}]
        vline metal2 $d $y_mirror $y_enr
    }
    # One via row spans all three rings, because each cell's ring metal
    # stops 0.025 um short of a shared side and leaves a notch.
    ring_via $d_mirror $y_vss_mirror 9.0
    hline metal2 $y_vss_mirror [lindex $vss_strips 0] [lindex $vss_strips end] 0.3
    vline metal2 17.0 $vss_a $y_vss_mirror 1.0

    # ER gate straps
    set first_pad [expr {[lindex $halves 0] + [finger 0.3 5 0] - [pad_half 0.3]}]
    set last_pad  [expr {[lindex $halves 1] + [finger 0.3 5 4] + [pad_half 0.3]}]
    set y_strap   [expr {$y_mirror + 0.775}]
    foreach y [list $y_strap [expr {$y_mirror - 0.775}]] {hline metal1 $y $first_pad $last_pad 0.23}

    # XMEL below the mirror, ENR up on met4 over the EN track
    set d_leak  15.1
    set y_leak  [expr {$y0 + 6.8}]
    set leak_s  [expr {$d_leak + [strip 0.5 1 0]}]
    set leak_d  [expr {$d_leak + [strip 0.5 1 1]}]
    put [fet nfet 1 0.5 1 viagt 100] $d_leak $y_leak
    pads nfet $d_leak $y_leak 1
    stack $d_leak [expr {$y_leak + 0.81}] 1 3
    vline metal3 $d_leak [expr {$y_leak + 0.81}] $t_en 0.4
    ring_via $d_leak [expr {$y_leak - 1.285}] 0.6
    strip_via $leak_s [expr {$y_leak - 0.3}] [expr {$y_leak + 0.3}]
    vline metal2 $leak_s $vss_a $y_leak
    strip_via $leak_d [expr {$y_leak - 0.13}] [expr {$y_leak + 0.3}]
    stack $leak_d [expr {$y_leak - 0.3}] 2 4 y
    vline metal4 $leak_d [expr {$y_leak - 0.3}] $y_enr 0.4
    hline metal4 $y_enr $leak_d 15.75
    stack 15.75 $y_enr 2 4 y

    # VM well, the rings of XMER2 and XMER1 shared
    set y_vm      [expr {$y0 + 14.8}]
    set d_er2     17.98
    set d_er1     [expr {$d_er2 + 2 * ([strip 4 1 1] + 0.57)}]
    set d_vc      28.815
    set reference [fet pfet 1 4 1 viagt 100]
    put $reference $d_er2 $y_vm
    put $reference $d_er1 $y_vm
    put [fet pfet 2 1 2 viagt 100] $d_vc $y_vm
    gate_straps pfet $d_vc $y_vm 2 1 2 [expr {$d_vc + [strip 1 2 2] + 0.57}]
    drect nwell 15.0 [expr {$y_vm - 2.095}] 30.94 [expr {$y_vm + 2.095}]

    # VM from the XMVF drain
    set y_vm_line  [expr {$y0 + 16.55}]
    set vm_sources [list [expr {$d_er2 - 2.145}] [expr {$d_er1 - 2.145}] \
                         [expr {$d_vc - 1.29}] [expr {$d_vc + 1.29}]]
    foreach d $vm_sources top {0.36 0.36 0.8 0.8} {
        strip_via $d [expr {$y_vm + 0.1}] [expr {$y_vm + $top}]
        vline metal2 $d $y_vm $y_vm_line
    }
    ring_via [expr {($d_er2 + $d_er1) / 2.0}] [expr {$y_vm + 1.33}] 10.0
    ring_via $d_vc [expr {$y_vm + 1.83}] 1.0
    hline metal2 $y_vm_line [lindex $vm_sources 0] [lindex $vm_sources end] 0.3
    strip_via $inner [expr {$y_vf - 0.13}] [expr {$y_vf + 0.13}]
    drect metal2 [expr {$inner - 0.13}] [expr {$y_vf - 0.18}] \
                 [expr {[lindex $vm_sources 2] + 0.13}] [expr {$y_vm + 0.8}]

    # VCC onto XMER2 and XMVC
    set y_vcc_top [expr {$y0 + 16.45}]
    set y_vc_gate [expr {$y_vm - 1.32}]
    vline metal3 0.6 $y_vcc_top $y_vcc 0.4
    hline metal3 $y_vcc_top 0.6 $d_vc
    stack $d_er2 [expr {$y_vm + 0.82}] 1 3
    vline metal3 $d_er2 [expr {$y_vm + 0.82}] $y_vcc_top 0.4
    strip_via $d_vc [expr {$y_vm - 0.8}] [expr {$y_vm - 0.2}]
    vline metal2 $d_vc $y_vc_gate $y_vm
    stack $d_vc $y_vc_gate 1 3
    vline metal3 $d_vc $y_vc_gate $y_vcc_top 0.4

    # EN onto XMER1
    hline metal3 $t_en 0 $en_drop
    stack $d_er1 [expr {$y_vm - 0.82}] 1 3
    vline metal3 $d_er1 $t_en [expr {$y_vm - 0.82}] 0.4

    # ER onto the top strap, crossing ENR on met1
    set er_drain [expr {$d_er2 + 2.145}]
    set er       [expr {$d_mirror + [strip 0.3 1 1]}]
    set y_er     [expr {$y0 + 12.4}]
    strip_via $er_drain [expr {$y_vm - 0.36}] [expr {$y_vm - 0.1}]
    vline metal2 $er_drain $y_er $y_vm
    hline metal2 $y_er $er $er_drain 0.26
    stack $er $y_er 1 2
    vline metal1 $er $y_strap $y_er 0.26
    stack $er $y_strap 1 2
    strip_via $er [expr {$y_mirror + 0.14}] [expr {$y_mirror + 0.4}]
    vline metal2 $er $y_mirror $y_strap

    # ENR out to the XMEJ gates
    set enr_drain [expr {$d_er1 + 2.145}]
    set enr_rise  31.9
    strip_via $enr_drain [expr {$y_vm - 0.36}] [expr {$y_vm - 0.1}]
    vline metal2 $enr_drain $y_enr $y_vm
    hline metal2 $y_enr [lindex $enr_strips 0] $enr_drain 0.3
    stack $enr_drain $y_enr 2 3 y
    hline metal3 $y_enr $enr_drain $enr_rise
    vline metal3 $enr_rise $y_enr $t_enh 0.4
    stack $enr_rise $t_enh 1 3

    # ENH and ENB inverters
    set d_enh   33.3
    set d_enb   35.73
    set gate_lo [expr {$y0 + 13.19}]
    set gate_hi [expr {$y0 + 15.1}]
    lassign [column $d_enh 2    0.15 0.42 0.18 $gate_lo $gate_hi] y_ej2 y_ej1
    lassign [column $d_enb 0.42 0.15 0.42 0.15 $gate_lo $gate_hi] y_ek2 y_ek1
    drect nwell [expr {$d_enh - 1.07}] [expr {$gate_hi - 0.775}] \
                [expr {$d_enb + 1.055}] [expr {$gate_hi + 1.835}]
    hline metal1 $t_enh $enr_rise $d_enh 0.23

    # EJ round the XMEJ2 ring
    set ej        32.4
    set y_ej      [expr {$y0 + 8.9}]
    set ej_source [expr {$d_enh + [strip 0.18 1 0]}]
    strip_via $outer [expr {$y_ej3 - 0.13}] [expr {$y_ej3 + 0.13}]
    vline metal2 $outer $y_ej3 $y_ej
    hline metal2 $y_ej $ej $outer 0.26
    vline metal2 $ej $y_ej $y_ej1
    hline metal2 $y_ej1 $ej $ej_source 0.26
    strip_via $ej_source [expr {$y_ej1 - 0.13}] [expr {$y_ej1 + 0.13}]

    # ENH to XMEK and its spine
    set enh_n [expr {$d_enh + [strip 0.15 1 1]}]
    set enh_p [expr {$d_enh + [strip 0.18 1 1]}]
    strip_via $enh_n [expr {$y_ej2 - 0.3}] [expr {$y_ej2 + 0.3}]
    strip_via $enh_p [expr {$y_ej1 - 0.13}] [expr {$y_ej1 + 0.13}]
    vline metal2 [expr {$d_enh + 0.23}] $y_ej2 $y_ej1 0.3
    hline metal2 $t_enh [expr {$d_enh + 0.23}] $c_enh 0.26
    stack $c_enh $t_enh 1 3
    hline metal1 $t_enh $c_enh $d_enb 0.23
    vline metal3 $c_enh $t_enh $y_enh 0.4

    # ENB to its spine
    set enb [expr {$d_enb + [strip 0.15 1 0]}]
    foreach y [list $y_ek2 $y_ek1] {strip_via $enb [expr {$y - 0.13}] [expr {$y + 0.13}]}
    vline metal2 $enb $y_ek2 $y_ek1 0.3
    hline metal2 $t_enb $c_enb $enb 0.26
    stack $c_enb $t_enb 2 3 y
    vline metal3 $c_enb $t_enb [expr {$y5 + 0.82}] 0.4

    # VSS to the trunk
    set y_vss_inverters [expr {$y_ej2 - 1.785}]
    set vss_enh         [expr {$d_enh + [strip 0.15 1 0]}]
    set vss_enb         [expr {$d_enb + [strip 0.15 1 1]}]
    strip_via $vss_enh [expr {$y_ej2 - 0.3}] [expr {$y_ej2 + 0.3}]
    strip_via $vss_enb [expr {$y_ek2 - 0.13}] [expr {$y_ek2 + 0.13}]
    foreach d [list $vss_enh $vss_enb] y [list $y_ej2 $y_ek2] {vline metal2 $d $y_vss_inverters $y}
    ring_via $d_enh $y_vss_inverters 0.3
    ring_via $d_enb [expr {$y_ek2 - 0.995}] 0.3
    hline metal2 $y_vss_inverters $vss_enh 37.5 0.3
    stack 37.5 $y_vss_inverters 2 3

    # VDDC up to the rail
    foreach d [list $d_enh $d_enb] {
        ring_via $d [expr {$y_ek1 + 1.04}] 0.3
        vline metal2 $d [expr {$y_ek1 + 1.04}] $vddc_b 0.3
    }
    strip_via $vss_enb [expr {$y_ek1 - 0.13}] [expr {$y_ek1 + 0.13}]
    vline metal2 $vss_enb $y_ek1 $vddc_b

    # ------------------------------------------------------------------
    # Sinks, common centroid with a dummy at each end
    # ------------------------------------------------------------------
    # One l = 2 um device a cell, bottoms aligned so that one strap joins
    # the gate pads. The drain net by cell is HX for X, B for 4, A for 3,
    # NB for B and BL for L, and D is a dummy. The extra lead sink XMLS (L) is one
    # cell inside the right dummy, because a pair about the centre would
    # widen the row by two cells and move the output gate. Its centroid
    # lies 13 um from that of XM3 and XM4.

    set roles  {D X 4 3 B B 3 4 X L D}
    set widths {1.0 4.0 1.4 1.0 1.0 1.0 1.0 1.4 4.0 1.2 1.0}
    set cells  [llength $roles]
    for {set i 0} {$i < $cells} {incr i} {
        set d [expr {4.0 + 2.9 * $i}]
        set w [lindex $widths $i]
        set role [lindex $roles $i]
        set sink [fet nfet $w 2 1 guard 0]
        put $sink $d [expr {$y3 + $w / 2.0}]
        set drain  [expr {$d - 1.145}]
        set source [expr {$d + 1.145}]
        dict lappend sink_drains $role $drain
        set top [expr {$y3 + $w - 0.08}]
        dict set rise $role [expr {$top - 0.3}]
        strip_via $source [expr {$y3 + 0.08}] $top
        vline metal2 $source $vss_c $top
        switch $role {
            D {strip_via $drain [expr {$y3 + 0.08}] $top
               vline metal2 $drain $vss_c $top
               drect metal1 [expr {$d + 0.9}] [expr {$y3 + $w - 0.1}] [expr {$d + 1.26}] [expr {$y3 + $w + 0.39}]}
            B {drect metal1 [expr {$drain - 0.115}] [expr {$y3 - 0.3}] [expr {$drain + 0.115}] [expr {$y3 + 0.1}]}
            default {strip_via $drain [dict get $rise $role] $top}
        }
        if {$role eq "X"} {stack $drain [expr {$u_hx - 0.2}] 2 3 y}
    }
    set strap [expr {$y3 - 0.275}]
    hline metal1 $strap [expr {4.0 + 2.9 - 0.98}] [expr {4.0 + 2.9 * ($cells - 2) + 0.98}] 0.23
    lassign [dict get $sink_drains 4] b_left b_right
    lassign [dict get $sink_drains 3] a_left a_right
    lassign [dict get $sink_drains X] hx_left hx_right
    set bl_sink [dict get $sink_drains L]

    # BL up from XMLS to its met3 line
    vline metal2 $bl_sink [dict get $rise L] $u_bl
    stack $bl_sink $u_bl 2 3 y

    # substrate tap under the VSS rail
    set tap [expr {$y0 + 18.6}]
    box values [um [X 3.0]] [um [expr {$tap - 0.085}]] [um [X 34.4]] [um [expr {$tap + 0.085}]]
    sky130::subconn_draw
    drect viali 3.2 [expr {$tap - 0.085}] 34.2 [expr {$tap + 0.085}]
    drect metal1 3.0 [expr {$tap - 0.13}] 34.4 [expr {$tap + 0.13}]
    drect via1 3.2 [expr {$tap - 0.13}] 34.2 [expr {$tap + 0.13}]

    # ------------------------------------------------------------------
    # Input pair, each in its own well with a dummy finger at either end
    # ------------------------------------------------------------------
    # Four fingers of 4 um each. Fingers 1 and 2, on either side of the drain
    # strip 2, are the device, and fingers 0 and 3 are tied to the source.
    # The gate pads alternate top and bottom. XM1 and XM2 have different
    # wells (VCC and S), so they stand side by side in the same orientation
    # instead of being interleaved. In XM2 the even strips carry met1 only
    # on their bottom quarter and the odd ones only above it, which keeps
    # B's drain strip clear of the S strips beside it. Strips 0 and 4 reach
    # S from their bottom ends, and dummy finger 0 ties to strip 0.

    set d_m2 $b_left
    set d_m1 [expr {$b_left + 5.0}]
    set half 2.0
    put [fet pfet [expr {2 * $half}] 0.15 4 viagt 100 viadrn +25 viasrc -70] $d_m2 $y4
    put [fet pfet [expr {2 * $half}] 0.15 4 viagl 100] $d_m1 $y4
    set top [expr {$y4 + $half}]
    set bottom [expr {$y4 - $half}]

    # dummy fingers' gates to their sources
    foreach d [list $d_m2 $d_m1] {
        drect metal1 [expr {$d + 0.365}] [expr {$top - 0.15}] [expr {$d + 0.595}] [expr {$top + 0.35}]
    }
    drect metal1 [expr {$d_m1 - 0.595}] [expr {$bottom - 0.35}] [expr {$d_m1 - 0.365}] [expr {$bottom + 0.05}]
    drect metal1 [expr {$d_m2 - 1.075}] [expr {$bottom - 0.435}] [expr {$d_m2 - 0.575}] [expr {$bottom - 0.205}]
    drect metal1 [expr {$d_m2 - 1.075}] [expr {$bottom - 0.435}] [expr {$d_m2 - 0.845}] [expr {$bottom + 0.15}]

    # XM1 is diode connected, so both of its gate pads meet strip 2
    drect metal1 [expr {$d_m1 - 0.115}] [expr {$top - 0.05}] [expr {$d_m1 + 0.115}] [expr {$top + 0.35}]
    drect metal1 [expr {$d_m1 - 0.115}] [expr {$bottom - 0.35}] [expr {$d_m1 + 0.115}] [expr {$bottom + 0.05}]
    foreach i {0 1 3 4} {
        strip_via [expr {$d_m1 + [strip 0.15 4 $i]}] [expr {$bottom + 0.2}] [expr {$top - 0.2}]
    }
    drect metal2 [expr {$d_m1 - 1.1}] [expr {$bottom + 0.1}] [expr {$d_m1 + 1.1}] [expr {$top - 0.1}]
    ring_via [expr {$d_m1 - 1.53}] $y4 1.0 y
    drect metal2 [expr {$d_m1 - 1.66}] [expr {$y4 - 0.5}] [expr {$d_m1 - 1.1}] [expr {$y4 + 0.5}]
    set vcc [expr {$d_m1 - 0.5}]
    stack $vcc $y4 2 3

    # XM2 sources up to S, drain down to B
    foreach i {1 3} {
        strip_via [expr {$d_m2 + [strip 0.15 4 $i]}] [expr {$y4 + 0.25}] [expr {$top - 0.2}]
    }
    foreach i {0 4} {
        set d [expr {$d_m2 + [strip 0.15 4 $i]}]
        strip_via $d [expr {$bottom + 0.15}] [expr {$y4 - 0.95}]
        vline metal2 $d [expr {$bottom + 0.1}] [expr {$y4 + 0.2}]
    }
    drect metal2 [expr {$d_m2 - 1.1}] [expr {$y4 + 0.15}] [expr {$d_m2 + 1.1}] [expr {$top - 0.1}]
    strip_via $d_m2 [expr {$bottom + 0.15}] [expr {$bottom + 0.45}]
    set s_rise [expr {$d_m2 - 1.2}]
    ring_via $s_rise [expr {$top + 0.83}] 0.4
    vline metal2 $s_rise [expr {$y4 + 0.15}] [expr {$y5 - 0.08}] 0.4

    # gates joined over the pad rows, A down to the XM3 drains
    set pad_top [expr {$top + 0.32}]
    set pad_bottom [expr {$bottom - 0.32}]
    foreach d [list $d_m2 $d_m1] {
        stack [expr {$d - 0.24}] $pad_top 1 2
    }
    stack [expr {$d_m1 + 0.24}] $pad_bottom 1 2
    drect metal1 [expr {$d_m2 + 0.095}] [expr {$pad_bottom - 0.115}] [expr {$d_m2 + 0.66}] [expr {$pad_bottom + 0.115}]
    stack [expr {$d_m2 + 0.5}] $pad_bottom 1 2
    hline metal2 $pad_top [expr {$d_m2 - 0.24}] [expr {$d_m1 - 0.24}] 0.28
    hline metal2 $pad_bottom [expr {$d_m2 + 0.5}] $a_right 0.28
    foreach d [list $a_left $a_right] {
        vline metal2 $d [dict get $rise 3] [expr {$u_b - 0.9}]
        stack $d [expr {$u_b - 0.9}] 1 2 y
        vline metal1 $d [expr {$u_b - 0.9}] [expr {$u_b + 0.9}] 0.17
        stack $d [expr {$u_b + 0.9}] 1 2 y
        vline metal2 $d [expr {$u_b + 0.9}] $pad_bottom
    }

    # ------------------------------------------------------------------
    # Output gate, over the right half of the sinks
    # ------------------------------------------------------------------
    # Columns of an nfet under a pfet, each with one gate:
    #   A  XMNB1 / XMNA1   gate B, over the right XM4 drain
    #   B  XMNB2 / XMNA2   gate ENH
    #   E  XMO2  / XMO1    gate BN, over XMLS
    # XMXS and XMXL are the two fingers of one cell just under XMNB1, with
    # HY their shared strip and the drain strip of XMXS on the line of the
    # right XM4 drain, so that one met2 riser joins the sink, XMXS and the
    # top gate pad of XMNB1. The generator contacts XMXS's gate at the top
    # and XMXL's at the bottom. XMNB1 and XMNA1 have one gate contact each,
    # because every contact head adds poly and metal to B. XMHS stands beside
    # XMNA1, and all the pfets share one VDDC well.

    set d_hs [expr {$b_right - 2.11}]
    set d_a $b_right
    set d_b [expr {$b_right + 3.035}]
    set d_e 30.0
    set y_nx [expr {$gate_n - 0.485}]
    set y_p [expr {$gate_p + 0.82}]

    # a cell with one gate contact has its origin off the finger centre
    put [fet nfet 0.42 2 1 viagb 100 botc 0] $d_a [expr {$y_nx + 0.155}]
    put [fet pfet 1 0.15 1 viagt 100 topc 0] $d_a [expr {$y_p - 0.18}]
    vline metal1 $d_a $gate_n $gate_p 0.29
    set d_pair [expr {$d_a - 0.48}]
    set d_xs [expr {$d_pair + 0.24}]
    set d_xl [expr {$d_pair - 0.24}]
    set y_xs [expr {$y_nx - 2.19}]
    put [fet nfet 0.5 0.15 2 viagb 100] $d_pair $y_xs
    put [fet pfet 1 0.15 1 viagt 100] $d_hs $y_p
    pads pfet $d_hs $y_p 1
    lassign [column $d_b 0.84 0.15 1 0.15 $gate_n $gate_p] y_nb2 y_na2
    lassign [column $d_e 3    0.15 3 0.18 $gate_n $gate_p] y_o2 y_o1
    drect nwell [expr {$d_hs - 1.055}] [expr {$gate_p - 0.775}] [expr {$d_e + 1.07}] [expr {$y_p + 1.595}]

    # B up to the XM2 drain
    vline metal2 $b_left [dict get $rise 4] [expr {$bottom + 0.15}]

    # B across the sinks and up to XMNB1
    hline metal2 $u_b $b_left $b_right 0.14
    vline metal2 $b_right [dict get $rise 4] $gate_n
    strip_via $b_right [expr {$y_xs - 0.17}] [expr {$y_xs + 0.17}]
    stack $b_right $gate_n 1 2

    # HX across the sinks to XMXL
    set hx [expr {$d_pair - 0.48}]
    hline metal3 $u_hx $hx_left $hx_right
    stack $hx $u_hx 2 3 y
    vline metal2 $hx $u_hx $y_xs
    strip_via $hx [expr {$y_xs - 0.17}] [expr {$y_xs + 0.17}]

    # HL up on met4 from the latch, onto the bottom gate pad of XMXL
    set hl_rise [expr {$d_xl - 1.435}]
    set y_hl_pad [expr {$y_xs - 0.525}]
    set y_hl_top [expr {$y_xs - 0.875}]
    stack $hl_rise $y_hl_top 1 4
    vline metal1 $hl_rise $y_hl_top $y_hl_pad 0.32
    hline metal1 $y_hl_pad $hl_rise $d_xl 0.23

    # NX
    hline metal1 $y_nx [expr {$d_a + 1.145}] [expr {$d_b - 0.22}] 0.2

    # BN to the gates of XMXS, XMHS and column E
    set y_bn [expr {$y_p - 0.3}]
    set bn_rise [expr {$d_a - 1.145}]
    set y_xs_pad [expr {$y_xs + 0.525}]
    strip_via $bn_rise [expr {$y_nx - 0.13}] [expr {$y_nx + 0.13}]
    vline metal2 $bn_rise $y_xs_pad $y_bn
    stack $bn_rise $y_xs_pad 1 2
    hline metal1 $y_xs_pad $bn_rise $d_xs 0.23
    hline metal2 [expr {$gate_p - 0.4}] $d_hs $bn_rise 0.26
    stack $d_hs [expr {$gate_p - 0.4}] 1 2
    vline metal1 $d_hs [expr {$gate_p - 0.4}] $gate_p 0.29
    foreach d [list [expr {$d_a - 0.22}] [expr {$d_b - 0.22}]] {
        strip_via $d [expr {$y_p - 0.42}] [expr {$y_p - 0.1}]
    }
    set bn_drop [expr {$d_e - 0.8}]
    hline metal2 $y_bn $bn_rise $bn_drop 0.26
    vline metal2 $bn_drop $gate_p $y_bn
    stack $bn_drop $gate_p 1 2
    hline metal1 $gate_p $bn_drop $d_e 0.23

    # ENH onto the top pad of XMNA2
    set enh [expr {$d_b + 1.5}]
    set y_pad [expr {$y_na2 + 0.82}]
    hline metal1 $y_pad $d_b [expr {$enh + 0.16}] 0.23
    stack $enh $y_pad 1 3
    vline metal3 $enh $y_pad $y_enh 0.4
    hline metal3 $y_enh $enh $c_enh

    # OUT down on met4 to the driver
    set out [expr {$d_e + 0.23}]
    strip_via [expr {$d_e + 0.22}] [expr {$y_o2 - 1.42}] [expr {$y_o2 + 1.42}]
    strip_via [expr {$d_e + 0.235}] [expr {$y_o1 - 1.42}] [expr {$y_o1 + 1.42}]
    vline metal2 $out [expr {$y_o2 - 1.1}] $y_o1 0.3
    stack $out [expr {$y_o2 - 0.9}] 2 4 y
    vline metal4 $out 17.3 [expr {$y_o2 - 0.9}] 0.4
    hline metal4 17.3 $in_join $out 0.4
    stack $in_join 17.3 1 4 y

    # VSS from the nfet rings to the source of XMLS
    drect metal1 [expr {$d_a + 1.55}] [expr {$y_nb2 - 1.3}] [expr {$d_b - 0.59}] [expr {$y_nx - 0.685}]
    drect metal1 [expr {$d_b + 0.61}] [expr {$y_nb2 - 1.315}] [expr {$d_e - 0.1}] [expr {$y_nb2 - 1.085}]
    drect metal1 [expr {$d_e - 0.73}] [expr {$y_o2 - 2.35}] [expr {$d_e - 0.53}] [expr {$y_nb2 - 1.085}]
    strip_via [expr {$d_b + 0.22}] [expr {$y_nb2 - 0.34}] [expr {$y_nb2 + 0.34}]
    vline metal2 [expr {$d_b + 0.22}] [expr {$y_nb2 - 1.2}] $y_nb2
    stack [expr {$d_b + 0.22}] [expr {$y_nb2 - 1.2}] 1 2
    set sink_source [expr {$bl_sink + 2.29}]
    ring_via [expr {$d_e + 0.5}] [expr {$y_o2 - 2.285}] 0.4
    drect metal2 [expr {$d_e + 0.3}] [expr {$y3 + 0.9}] [expr {$sink_source + 0.13}] [expr {$y_o2 - 2.155}]

    # VDDC up to the hold row's line
    set y_ring [expr {$y_p + 1.33}]
    hline metal1 $y_ring [expr {$d_hs - 0.765}] [expr {$d_e - 0.235}] 0.23
    drect metal1 [expr {$d_a - 0.765}] [expr {$y_p + 0.86}] [expr {$d_a + 0.765}] $y_ring
    foreach d [list [expr {$d_a + 0.22}] [expr {$d_b + 0.22}]] {
        strip_via $d [expr {$y_p + 0.1}] [expr {$y_p + 0.42}]
        vline metal2 $d $y_p $y_ring
        stack $d $y_ring 1 2
    }
    set vddc_rise 28.5
    stack $vddc_rise $y_ring 1 2
    vline metal2 $vddc_rise $y_ring [expr {$y5 + 1.6}]
    stack $vddc_rise [expr {$y5 + 1.6}] 2 3 y

    # S and H up to the hold row
    set s_hold [expr {$d_hs - 0.22}]
    set h_hold [expr {$d_hs + 0.22}]
    foreach d [list $s_hold $h_hold] {
        strip_via $d [expr {$y_p - 0.42}] [expr {$y_p + 0.42}]
    }
    vline metal2 $s_hold $y_p [expr {$y5 - 0.25}]
    vline metal2 $h_hold $y_p [expr {$y5 + 0.25}]

    # ------------------------------------------------------------------
    # Lead switch on the left B riser
    # ------------------------------------------------------------------
    # XMLD stands over the left XM4 sink with its drain strip on the B riser,
    # so that B gains one strip and one via. It has no ring of its own and is
    # tapped by the sink row's tap, as the sinks are. BL runs on met3 to
    # XMLS, and LO and A run on met4 between here and the LO inverter.

    set d_ld [expr {$b_left + 0.22}]
    set y_ld [expr {$y0 + 23.55}]
    put [fet nfet 0.42 0.15 1 guard 0 botc 0] $d_ld [expr {$y_ld + 0.155}]
    strip_via $b_left [expr {$y_ld - 0.13}] [expr {$y_ld + 0.13}]

    # BL out and down to its line, which keeps 2 um from the B line
    set bl [expr {$d_ld + 1.025}]
    set y_bl [expr {$y_ld - 0.8}]
    hline metal1 $y_ld [expr {$d_ld + 0.22}] $bl 0.23
    vline metal1 $bl $y_bl $y_ld 0.23
    stack $bl $y_bl 1 3 y
    vline metal3 $bl $u_bl $y_bl 0.4
    hline metal3 $u_bl $bl $bl_sink

    # LO onto the gate pad
    set d_lo $a_left
    set lo [expr {$d_lo + [strip 2 1 0]}]
    set y_lo_top [expr {$y_ld + 0.25}]
    set y_ld_pad [expr {$y_ld + 0.485}]
    hline metal1 $y_ld_pad $d_ld $lo 0.23
    vline metal1 $lo $y_lo_top $y_ld_pad 0.23
    stack $lo $y_lo_top 1 4

    # A down from its left riser
    set y_a_top [expr {$y3 + 1.45}]
    stack $d_lo $y_a_top 2 4 y

    # ------------------------------------------------------------------
    # Hold latch and LO inverter, beside the EN logic
    # ------------------------------------------------------------------
    # Rows from the bottom: the keeper XMKN, the nfets, the pfets, and the
    # keeper XMKP in the pfets' VDDC well. Columns outward: XMRH, XMSET
    # under XMRST, the HL inverter, and the LO inverter under the A riser.
    # HLB runs up the keepers' inner strips and HL up a met1 line beside the
    # HL inverter. XMKB stands under the EN mirror, where NB comes straight
    # down from the strap, and KN runs to it on met4. OUT is tapped on met3
    # below XMEJ3, S and H on met4.

    set d_k  8.715
    set d_rh 4.35
    set d_sr 6.4
    set d_hl 8.5
    set d_kb 24.35
    set y_kn   [expr {$y0 + 3.35}]
    set y_ln   [expr {$y0 + 5.85}]
    set pad_ln [expr {$y_ln + 0.485}]
    set pad_lp [expr {$y0 + 8.25}]
    set y_rst  [expr {$pad_lp + 0.82}]
    set y_kp   [expr {$y0 + 11.95}]
    set y_kb   $y1

    # a cell with one gate contact has its origin off the finger centre
    put [fet nfet 0.42 8 1 viagb 100 botc 0] $d_k [expr {$y_kn + 0.155}]
    put [fet pfet 0.42 8 1 viagt 100 topc 0] $d_k [expr {$y_kp - 0.18}]
    put [fet nfet 0.42 0.15 1 viagb 100] $d_sr $y_ln
    put [fet pfet 1 0.15 1 viagt 100] $d_sr $y_rst
    pads nfet $d_sr $y_ln 0.42
    pads pfet $d_sr $y_rst 1
    set y_hl1 [lindex [column $d_hl 0.42 0.15 0.42 0.15 $pad_ln $pad_lp] 1]
    set y_lp  [lindex [column $d_lo 0.42 0.5  0.42 2    $pad_ln $pad_lp] 1]
    put [fet pfet 0.42 0.15 1 viagt 100] $d_rh $y_hl1
    pads pfet $d_rh $y_hl1 0.42
    put [fet nfet 0.42 2 1 viagb 100] $d_kb $y_kb
    drect nwell [expr {$d_rh - 1.055}] [expr {$pad_lp - 0.775}] [expr {$d_k + 4.98}] [expr {$y_kp + 1.305}]

    # VSS down from the nfet sources, tying each ring on the way
    set vss_n [list [expr {$d_sr + 0.22}] [expr {$d_hl - 0.22}] [expr {$d_lo + [strip 0.5 1 1]}]]
    foreach d $vss_n {
        strip_via $d [expr {$y_ln - 0.13}] [expr {$y_ln + 0.13}]
        vline metal2 $d $vss_a $y_ln
        ring_via $d [expr {$y_ln - 0.995}] 0.3
        ring_via $d [expr {$y_kn - 0.685}] 0.3
    }
    set vss_kb [expr {$d_kb + [strip 2 1 1]}]
    strip_via $vss_kb [expr {$y_kb - 0.13}] [expr {$y_kb + 0.13}]
    vline metal2 $vss_kb $vss_a $y_kb
    ring_via $vss_kb [expr {$y_kb - 0.995}] 0.3

    # VDDC up from the pfet sources, XMLP's joined to XMKP's
    set vddc_rh [expr {$d_rh - 0.22}]
    foreach d [list $vddc_rh [expr {$d_sr + 0.22}] [expr {$d_hl - 0.22}]] \
            y [list $y_hl1 $y_rst $y_hl1] reach {0.13 0.35 0.13} tie {1.04 1.33 1.04} {
        strip_via $d [expr {$y - $reach}] [expr {$y + $reach}]
        vline metal2 $d $y $vddc_b
        ring_via $d [expr {$y + $tie}] 0.26
        ring_via $d [expr {$y_kp + 0.685}] 0.26
    }
    set vddc_lp [expr {$d_lo + [strip 2 1 1]}]
    set vddc_kp [expr {$d_k + [strip 8 1 1]}]
    strip_via $vddc_lp [expr {$y_lp - 0.13}] [expr {$y_lp + 0.13}]
    strip_via $vddc_kp [expr {$y_kp - 0.13}] [expr {$y_kp + 0.13}]
    drect metal2 [expr {$vddc_lp - 0.13}] [expr {$y_lp - 0.18}] [expr {$vddc_kp + 0.13}] $vddc_b
    ring_via $vddc_lp [expr {$y_lp + 1.04}] 0.3
    ring_via $vddc_kp [expr {$y_kp + 0.685}] 0.3

    # HLB from the keeper drains to XMRH, XMSET, XMRST and the HL inverter
    set hlb [expr {$d_k + [strip 8 1 0]}]
    set hlb_sr [expr {$d_sr - 0.22}]
    set y_hlb [expr {$pad_ln + 0.935}]
    foreach y [list $y_kn $y_hl1 $y_kp] {strip_via $hlb [expr {$y - 0.13}] [expr {$y + 0.13}]}
    vline metal2 $hlb $y_kn $y_kp
    strip_via $hlb_sr [expr {$y_ln - 0.13}] [expr {$y_ln + 0.13}]
    strip_via $hlb_sr [expr {$y_rst - 0.35}] [expr {$y_rst + 0.35}]
    foreach y [list $y_ln $y_rst] {hline metal2 $y $hlb $hlb_sr 0.26}
    hline metal2 $y_hlb $hlb $d_hl 0.26
    stack $d_hl $y_hlb 1 2

    # HL from the inverter's drains to the keeper gates, then out on met4
    set hl [expr {$d_hl + 1.065}]
    set y_hl [expr {$y0 + 5.3}]
    vline metal1 $hl [expr {$y_kn + 0.485}] [expr {$y_kp - 0.53}] 0.2
    foreach y [list $y_ln $y_hl1] {hline metal1 $y [expr {$d_hl + 0.22}] $hl 0.2}
    stack $hl $y_hl 1 4
    hline metal4 $y_hl $hl $hl_rise
    vline metal4 $hl_rise $y_hl $y_hl_top 0.4

    # KN from XMKN's outer strip to XMKB below the HL line
    set kn [expr {$d_k + [strip 8 1 1]}]
    set kn_b [expr {$d_kb + [strip 2 1 0]}]
    set y_kn_line [expr {$y0 + 4.5}]
    strip_via $kn [expr {$y_kn - 0.13}] [expr {$y_kn + 0.13}]
    strip_via $kn_b [expr {$y_kb - 0.13}] [expr {$y_kb + 0.13}]
    vline metal2 $kn $y_kn $y_kn_line
    stack $kn $y_kn_line 2 4
    stack $kn_b $y_kb 2 4
    hline metal4 $y_kn_line $kn $kn_b

    # NB down on met4 from the strap onto XMKB's top gate pad
    set nb_down [expr {$d_kb + 0.25}]
    stack $nb_down $strap 1 4
    vline metal4 $nb_down [expr {$y_kb + 0.485}] $strap 0.4
    stack $nb_down [expr {$y_kb + 0.485}] 1 4

    # LO from the inverter's inner strips up to XMLD
    set lo_n [expr {$d_lo + [strip 0.5 1 0]}]
    set y_jog [expr {$pad_ln + 0.065}]
    strip_via $lo_n [expr {$y_ln - 0.13}] [expr {$y_ln + 0.13}]
    strip_via $lo [expr {$y_lp - 0.13}] [expr {$y_lp + 0.13}]
    vline metal2 $lo_n $y_ln $y_jog
    hline metal2 $y_jog $lo $lo_n 0.26
    vline metal2 $lo $y_jog $y_lp
    stack $lo $y_lp 2 4
    vline metal4 $lo $y_lp $y_lo_top 0.4

    # A down onto the inverter's gate
    set y_a [expr {$pad_ln + 0.965}]
    stack $d_lo $y_a 1 4
    vline metal4 $d_lo $y_a $y_a_top 0.4

    # OUT under XMEJ3 to the gate of XMSET
    set tap_sr [expr {$d_sr + 0.4}]
    set y_out [expr {$y0 + 3.5}]
    set y_set [expr {$pad_ln + 0.265}]
    stack $out $y_out 3 4
    hline metal3 $y_out $tap_sr $out
    vline metal3 $tap_sr $y_out $y_set 0.4
    stack $tap_sr $y_set 1 3
    hline metal1 [expr {$pad_ln + 0.16}] $d_sr $tap_sr 0.23

    # S from its met4 line to the gate of XMRST
    set y_rst_pad [expr {$pad_lp - 0.3}]
    stack $tap_sr $y_rst_pad 1 4
    hline metal4 $y_rst_pad 3.5 $tap_sr
    hline metal1 [expr {$pad_lp - 0.18}] $d_sr $tap_sr 0.23

    # H from the hold MIM's met4 line, down the centre side onto XMRH
    set h_down 2.0
    set y_rh_pad [expr {$pad_lp - 0.035}]
    stack $h_down $y_rh_pad 1 4
    vline metal4 $h_down $y_rh_pad [expr {$y5 + 1.7}] 0.4
    hline metal4 [expr {$y5 + 1.7}] $h_down 7.0
    hline metal1 $y_rh_pad $h_down $d_rh 0.23

    # ------------------------------------------------------------------
    # Hold devices: XMEN in the H well, XMHG in a VDDC well
    # ------------------------------------------------------------------

    set hold [fet pfet 1 0.15 1 viagt 100]
    foreach d {4.0 8.0} {
        put $hold $d $y5
        pads pfet $d $y5 1
    }
    drect nwell 6.9 [expr {$y5 - 1.6}] 9.1 [expr {$y5 + 1.6}]

    # S below, H above the centre line of the row
    set s_line [expr {$y5 - 0.25}]
    set h_line [expr {$y5 + 0.25}]
    hline metal2 $s_line [expr {$s_rise - 0.13}] [expr {$s_hold + 0.13}] 0.34
    hline metal2 $h_line 4.09 [expr {$h_hold + 0.13}] 0.34
    strip_via 8.22 [expr {$y5 - 0.42}] [expr {$y5 - 0.14}]
    foreach d {4.22 7.78} {strip_via $d [expr {$y5 + 0.14}] [expr {$y5 + 0.42}]}

    # S down on met4 to its pin over the switch's AC bus, where the level
    # above joins it to AC, so that the comparator senses the switch itself
    stack $s_rise [expr {$y4 + 2.5}] 2 4 y
    hline metal4 [expr {$y4 + 2.5}] 3.5 $s_rise 0.4
    vline metal4 3.5 15.5 [expr {$y4 + 2.5}] 0.4
    hline metal4 15.5 3.5 9.0 0.4
    dlabel $sense metal4 9.0 15.5

    # well ties, H down to its line and VDDC out along the row on met3
    set ring [expr {$y5 + 1.33}]
    ring_via 4.65 $ring 0.3
    vline metal2 4.65 $h_line [expr {$ring + 0.13}] 0.3
    set vddc_r [expr {$y5 + 1.6}]
    ring_via 8.5 $ring 0.44
    stack 8.5 $vddc_r 2 3 y
    hline metal3 $vddc_r 8.5 36.2

    # VCC to XM1 and the gate of XMHG, ENB to the gate of XMEN
    set below [expr {$y5 - 0.82}]
    vline metal3 $vcc $y4 $y_vcc 0.4
    hline metal3 $y_vcc 0 $vcc
    vline metal3 8.0 $y_vcc $below 0.4
    stack 8.0 $below 1 3
    stack 4.0 [expr {$y5 + 0.82}] 1 3
    hline metal3 [expr {$y5 + 0.82}] 4.0 $c_enb

    # ------------------------------------------------------------------
    # Bias resistor and hold MIM
    # ------------------------------------------------------------------
    # One meander under the MIM with a dummy segment at each side whose ends
    # are on VSS. Each dummy spans exactly the meander's height, because a
    # longer one leaves a notch in the resistor implant beside the meander's
    # end contacts (rpm.2). The MIM's bottom plate is VSS and its top plate H.

    set count $::bias_segments
    set segment [expr {($::bias_length + $::bias_bend * ($count - 1)) / double($count)}]
    set meander [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                     w 0.35 l $segment nx $count snake 1 guard 0]
    put $meander 16.0 $y_res
    set outer [expr {($count - 1) / 2.0 * 0.83}]
    set rt [expr {16.0 - $outer}]
    set nb [expr {16.0 + $outer}]
    set y_end [expr {$y_res - $segment / 2.0 + 1.08}]
    foreach d [list $rt $nb] {
        dvia viali $d $y_end 0.17 1.6
        dvia metal1 $d $y_end 0.29 1.8
    }

    set length [expr {$segment - 4.16}]
    set dummy [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                   w 0.35 l $length nx 1 guard 0]
    set reach [expr {$length / 2.0 + 1.98}]
    set y_top [expr {$y_res + $length / 2.0 + 1.0}]
    foreach d [list [expr {$rt - 0.83}] [expr {$nb + 0.83}]] {
        put $dummy $d $y_res
        vline metal1 $d [expr {$y_res - $reach}] [expr {$y_res + $reach}] 0.25
        stack $d $y_top 1 2 y
    }
    hline metal2 $y_top [expr {$rt - 0.83}] 30.3 0.3
    stack 30.3 $y_top 2 3 y

    # RT from the XMEN drain, round the row to the meander's inner end
    strip_via 3.78 [expr {$y5 - 0.42}] [expr {$y5 - 0.14}]
    vline metal2 3.78 [expr {$y5 - 1.9}] [expr {$y5 - 0.09}] 0.3
    hline metal2 [expr {$y5 - 1.9}] 2.75 3.93 0.3
    vline metal2 2.9 [expr {$y5 - 2.05}] $y_end 0.3
    hline metal2 $y_end 2.75 $rt 0.3

    # NB round the right dummy sink to the outer end
    set nb_turn [expr {$y5 + 2.8}]
    set nb_rise 32.3
    stack 27.2 $strap 1 3
    hline metal3 $strap 27.2 $nb_rise
    stack $nb_rise $strap 2 3 y
    vline metal2 $nb_rise $strap $nb_turn 0.3
    hline metal2 $nb_turn $nb [expr {$nb_rise + 0.15}] 0.3
    vline metal2 $nb $nb_turn $y_end 0.3
    foreach d [list $rt $nb] {stack $d $y_end 1 2 y}

    # H up to the MIM top plate
    vline metal2 7.0 $h_line [expr {$y5 + 1.7}] 0.28
    stack 7.0 [expr {$y5 + 1.7}] 2 4 y
    vline metal4 7.0 [expr {$y5 + 1.7}] [expr {$y_res - 14.0}] 0.4

    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 29 l 29]
    put $cap 16.0 $y_res
    drect metal3 31.0 [expr {$y_res - 12.5}] 37.9 [expr {$y_res - 10.5}]
}

# ----------------------------------------------------------------------------
# Supply trunks
# ----------------------------------------------------------------------------
# VSS and VDDC run up the outer edge of each half on met3, from the power
# stage rails to the comparator rails and the MIM bottom plate.

proc supply_trunks {y0} {
    drect metal2 22.0 0.5 37.9 3.0
    drect metal3 37.1 0.5 37.9 [expr {$y0 + 43.0}]
    foreach y [list 1.75 [expr {$y0 + 1.05}] [expr {$y0 + 18.6}]] {dvia via2 37.5 $y 0.5 0.5}

    drect metal2 22.0 24.5 36.6 25.5
    drect metal3 35.8 24.5 36.6 [expr {$y0 + 37.3}]
    foreach y [list 25.0 [expr {$y0 + 17.4}]] {dvia via2 36.2 $y 0.5 0.5}
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

set y_comparator 29.0

load lapzrect_core
box values 0 0 0 0

set side -1
set in_p [power_half ACP VHP GP]
comparator SP $in_p $y_comparator
supply_trunks $y_comparator
dlabel VB   metal2 0    23.93
dlabel VSS  metal2 0    1.75
dlabel VDDC metal2 30.0 25.0
dlabel EN   metal3 0.3  [expr {$y_comparator + 11.05}]
dlabel VCC  metal3 0.3  [expr {$y_comparator + 31.6}]

set side 1
set in_n [power_half ACN VHN GN]
comparator SN $in_n $y_comparator
supply_trunks $y_comparator

# wells of the two switches joined, both are VB
drect nwell [expr {-$d_sw + 4.675}] [expr {$y_hs - 6.095}] [expr {$d_sw - 4.675}] [expr {$y_hs + 6.095}]

gds write lapzrect_core.gds
quit -noprompt
