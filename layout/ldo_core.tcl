# ----------------------------------------------------------------------------
# ldo_core.tcl          Magic layout of the LDO150 core
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "ldo_core.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Resistor and capacitor sizes are read from the schematic, because LVS does
# not compare a resistor's length and the two copies could drift apart unseen.

set schematic_file [open circuit/ldo_core.spice]
set schematic [read $schematic_file]
close $schematic_file

proc schematic_size {device key} {
    global schematic
    if {![regexp -line "^$device\\s.*\\s$key=(\[0-9.\]+)" $schematic -> value]} {
        fail "no $key for $device in circuit/ldo_core.spice"
    }
    return $value
}

foreach device {XRF XRSH XRD XRRB XRDB XRSU XRSD XCF XCRB XCDB} {
    set size($device) [list [schematic_size $device w] [schematic_size $device l]]
}

set mf1_units        9
set mf1_cascodes     6
set mf2_units        7
set replica_units    2
set feed_units       2
set load_units       3

set out_dir          build/layout
set letters          {a b c d e f g h i j k l m n o p}

# Unit orders. Mf1 (A) and Mf2 (B) sit either side of a centre unit (D) so
# that both centroids fall on it, and this order also keeps their second
# moments within 1% of each other. Each path's loads (L) and replica feeds
# (F) share one centroid in the same way.
set amplifier_order  {A B A B A B A B D A A B A A B B A}
set path_order       {L F L F L}

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------
# Coordinates are in um and snapped to Magic's internal 5 nm grid.

proc u {value} {expr {int(round($value * 200.0))}}

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
               [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The metal3 pad is grown to meet metal3 minimum area where via3 sits on a
# stack with nothing else on metal3.
proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Arrays of cuts: Magic fills a large via box with as many cuts as fit.
proc via_area {layer x0 y0 x1 y1} {rect $layer $x0 $y0 $x1 $y1}

proc place {cell x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Every MOS unit is one finger, contacted at both gate ends, with a metal1
# strip on the top of its guard ring for the body. The top gate pad is left
# unwired and grown to meet metal1 minimum area.

array set cell_cache {}

proc mos_cell {model w l} {
    global cell_cache
    set key "$model/$w/$l"
    if {![info exists cell_cache($key)]} {
        set cell_cache($key) [magic::gencell_makecell sky130::$model \
            w $w l $l nf 1 viagt 100]
    }
    return $cell_cache($key)
}

# A resistor is drawn as equal bars side by side in one guard ring, which
# the script joins in series; netgen adds the lengths of series pieces.
proc res_cell {width length pieces} {
    global cell_cache
    set key "res/$width/$length/$pieces"
    if {![info exists cell_cache($key)]} {
        set cell_cache($key) [magic::gencell_makecell \
            sky130::sky130_fd_pr__res_high_po_0p35 w $width wmax $width \
            l $length nx $pieces]
    }
    return $cell_cache($key)
}

# Geometry of a one-finger unit, read once from the generated cells:
# source and drain stripes at +-sd, ring outside at +-ring_x and +-ring_y,
# gate pads centred at +-gate_y.
proc mos_geometry {model w l} {
    set pmos [string match *pfet* $model]
    set sd   [expr {$l / 2.0 + 0.145}]
    dict create sd $sd ring_x [expr {$sd + 0.655}] \
        ring_y [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}] \
        gate_y [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}] \
        gate_x [expr {max(0.145, $l / 2.0 - 0.02)}] pmos $pmos
}

# The generator snaps a bar's length to 0.01 um, so a resistor whose length
# does not split evenly into its bars stops the build.
proc res_piece {name length pieces} {
    set piece [expr {$length / double($pieces)}]
    if {abs($piece * 100.0 - round($piece * 100.0)) > 1e-6} {
        fail "$name: $length um does not split into $pieces bars on a 0.01 um grid"
    }
    return $piece
}

# ----------------------------------------------------------------------------
# Rows of units and their channels
# ----------------------------------------------------------------------------
# Each row has a channel above it for sources, drains and bodies (metal2
# stubs, metal3 tracks) and a channel below it for gates (metal1 stubs,
# metal2 tracks). Every track runs right to its net's metal4 trunk.

set trunk_points {}

proc trunk_point {net x y kind} {
    global trunk_points
    lappend trunk_points [list $net $x $y $kind]
}

# The current amplifier's own nodes and those of the release and dip paths
# never reach the trunk band: their tracks span only their terminals and
# meet on a short metal4 spine.
set local_nets {n1 ca_in d1 d2 shunt
                rel_out rel_ref rel_in rel_src dip_out dip_ref dip_in dip_src}
set local_tracks {}

# Track order in every channel. The gate and the amplifier's input are kept
# off n1 and d2 by supply tracks, because coupling between them measurably
# cut the Cf loop's phase margin at 10 mA.
set track_order {ca_in d2 rel_out dip_out vin vss gate pc1 pc2 d1 pdiode pcc
                 vcas shift sched_g sched_d replica dref shunt rel_in dip_in
                 rel_ref dip_ref rel_src dip_src ib_core vout load_sense n1}

proc order_tracks {nets} {
    global track_order
    lsort -command {apply {{a b} {
        global track_order
        expr {[lsearch $track_order $a] - [lsearch $track_order $b]}}}} \
        [lsort -unique $nets]
}

# unit: {name model w l drain gate source}
#    or {name res w length pieces end1 end2 side}, ends on the left or right
proc draw_row {units x0 ytop gap} {
    global row_right

    # row height and unit positions
    set ring_top 0.0
    set positions {}
    set x $x0
    set previous ""
    foreach unit $units {
        if {[lindex $unit 1] eq "res"} {
            lassign $unit name kind width length pieces
            set piece [res_piece $name $length $pieces]
            set half_x [expr {$piece / 2.0 + 2.73}]
            set half_y [expr {($pieces - 1) * ($width + 0.48) / 2.0 + $width / 2.0 + 0.65}]
            set key res/$width/$piece/$pieces
        } else {
            lassign $unit name model w l
            set geometry [mos_geometry $model $w $l]
            set half_x [dict get $geometry ring_x]
            set half_y [dict get $geometry ring_y]
            set key $model/$w/$l
        }
        if {$previous eq ""} {
            set x [expr {$x + $half_x}]
            set group_start 1
        } elseif {$previous eq $key && $gap == 0} {
            set x [expr {$x + 2 * $half_x - 0.17}]
            set group_start 0
        } else {
            set x [expr {$x + $previous_half + $half_x + 1.2}]
            set group_start 1
        }
        lappend positions [list $x $group_start]
        set ring_top [expr {max($ring_top, $half_y)}]
        set previous $key
        set previous_half $half_x
    }
    set row_end [expr {$x + $previous_half}]
    set row_right [expr {max($row_right, $row_end)}]
    set all_pmos 1
    foreach unit $units {
        if {![string match *pfet* [lindex $unit 1]]} {set all_pmos 0}
    }
    # leave room for the source and drain channel above
    set channel_nets {}
    foreach unit $units {
        if {[lindex $unit 1] eq "res"} {
            lappend channel_nets [lindex $unit 5] [lindex $unit 6]
        } else {
            lassign $unit name model w l drain gate source
            lappend channel_nets $drain $source \
                [expr {[string match *pfet* $model] ? "vin" : "vss"}]
        }
    }
    set channel_count [llength [lsort -unique $channel_nets]]
    set yc [expr {$ytop - 1.4 - $channel_count * 0.8 - $ring_top}]

    # terminals: {net x y side} with side sd or gate
    set terminals {}
    set strip_spans {}
    foreach unit $units position $positions {
        lassign $position x group_start
        if {[lindex $unit 1] eq "res"} {
            lassign $unit name kind width length pieces end1 end2 side
            set piece [res_piece $name $length $pieces]
            place [res_cell $width $piece $pieces] $x $yc 90
            set pitch [expr {$width + 0.48}]
            set pad_x [expr {$piece / 2.0 + 0.9975}]
            set pad_half [expr {($width - 0.1) / 2.0}]
            set near [expr {$side eq "left" ? -1 : 1}]

            # series joins, alternately at the far and near ends
            for {set k 0} {$k < $pieces - 1} {incr k} {
                set join [expr {$k % 2 == 0 ? -$near : $near}]
                set ya [expr {$yc + ($k - ($pieces - 1) / 2.0) * $pitch}]
                rect metal1 [expr {$x + $join * ($piece / 2.0 - 0.055)}] [expr {$ya - $pad_half}] \
                            [expr {$x + $join * ($piece / 2.0 + 2.05)}] [expr {$ya + $pitch + $pad_half}]
            }

            # With an even count both ends are on the near side, and their
            # vias sit 1 um apart along the pads so that the lower end's stub
            # clears the upper via.
            set y_first [expr {$yc - ($pieces - 1) / 2.0 * $pitch}]
            set y_last  [expr {$yc + ($pieces - 1) / 2.0 * $pitch}]
            if {$pieces % 2 == 0} {
                set x_first [expr {$x + $near * $pad_x + 0.5}]
                set x_last  [expr {$x + $near * $pad_x - 0.5}]
            } else {
                set x_first [expr {$x + $near * $pad_x}]
                set x_last  [expr {$x - $near * $pad_x}]
            }
            via1 $x_first $y_first
            via1 $x_last $y_last
            lappend terminals [list $end1 $x_first $y_first sd]
            lappend terminals [list $end2 $x_last $y_last sd]
            continue
        }
        lassign $unit name model w l drain gate source
        set geometry [mos_geometry $model $w $l]
        dict with geometry {}
        place [mos_cell $model $w $l] $x $yc
        set body [expr {$pmos ? "vin" : "vss"}]

        # top gate pad grown for area
        rect metal1 [expr {$x - $gate_x}] [expr {$yc + $gate_y - 0.115}] \
                    [expr {$x + $gate_x}] [expr {$yc + $gate_y + 0.225}]

        # source at the top of its stripe, drain at the bottom
        set xs [expr {$x - $sd}]
        set xd [expr {$x + $sd}]
        via1 $xs [expr {$yc + $w / 2.0 - 0.13}]
        via1 $xd [expr {$yc - $w / 2.0 + 0.13}]
        lappend terminals [list $source $xs [expr {$yc + $w / 2.0 - 0.13}] sd]
        lappend terminals [list $drain  $xd [expr {$yc - $w / 2.0 + 0.13}] sd]
        lappend terminals [list $gate $x [expr {$yc - $gate_y}] gate]

        # body from the ring strip, once for each abutted group
        set strip_y [expr {$yc + $ring_y - 0.085}]
        if {$group_start} {
            set xb [expr {$xs - 0.42}]
            via1 $xb $strip_y
            lappend terminals [list $body $xb $strip_y sd]
            lappend strip_spans [list [expr {$x - $ring_x + 0.11}] $strip_y]
        }
        lset strip_spans end 2 [expr {$x + $ring_x - 0.11}]
    }

    # ring strips joined along each abutted group
    foreach span $strip_spans {
        lassign $span xa ya xb
        rect metal1 $xa [expr {$ya - 0.115}] $xb [expr {$ya + 0.115}]
    }

    # source and drain channel above the row
    set sd_nets [order_tracks [lmap t $terminals {
        if {[lindex $t 3] ne "sd"} continue; lindex $t 0}]]
    set channel_bottom [expr {$yc + $ring_top + 0.6}]
    set index 0
    foreach net $sd_nets {
        set track_y($net) [expr {$channel_bottom + 0.4 + $index * 0.8}]
        incr index
    }

    # gate channel below the row
    set gate_nets [order_tracks [lmap t $terminals {
        if {[lindex $t 3] ne "gate"} continue; lindex $t 0}]]
    set channel_top [expr {$yc - $ring_top - 0.6}]
    set index 0
    foreach net $gate_nets {
        set gate_track_y($net) [expr {$channel_top - 0.4 - $index * 0.72}]
        incr index
    }
    set row_bottom [expr {$channel_top - 0.4 - $index * 0.72}]

    # stubs
    foreach terminal $terminals {
        lassign $terminal net x y side
        if {$side eq "sd"} {
            set ty $track_y($net)
            rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $ty
            via2 $x $ty
        } else {
            set ty $gate_track_y($net)
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
            via1 $x $ty
        }
    }

    # pads closer than metal2 spacing joined along their track
    foreach net $sd_nets {
        set xs [lsort -real [lmap t $terminals {
            if {[lindex $t 3] ne "sd" || [lindex $t 0] ne $net} continue; lindex $t 1}]]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.6} {
                rect metal2 [expr {$xa - 0.19}] [expr {$track_y($net) - 0.19}] \
                            [expr {$xb + 0.19}] [expr {$track_y($net) + 0.19}]
            }
        }
    }

    # one well for every PMOS row, bridged at the height of the lower unit
    if {$all_pmos} {
        foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] \
                ua [lrange $units 0 end-1] ub [lrange $units 1 end] {
            set half [expr {min([dict get [mos_geometry {*}[lrange $ua 1 3]] ring_y], \
                                [dict get [mos_geometry {*}[lrange $ub 1 3]] ring_y]) + 0.18}]
            rect nwell [lindex $a 0] [expr {$yc - $half}] [lindex $b 0] [expr {$yc + $half}]
        }
    }

    # tracks, ended at the trunks or spines later
    global local_nets local_tracks
    foreach {nets side ys} [list $sd_nets sd track_y $gate_nets gate gate_track_y] {
        foreach net $nets {
            set xs [lmap t $terminals {
                if {[lindex $t 3] ne $side || [lindex $t 0] ne $net} continue; lindex $t 1}]
            set ty [set ${ys}($net)]
            if {$net in $local_nets} {
                lappend local_tracks [list $net [tcl::mathfunc::min {*}$xs] \
                    [tcl::mathfunc::max {*}$xs] $ty $side]
            } else {
                trunk_point $net [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $ty $side
            }
        }
    }
    return [expr {$row_bottom - 0.8}]
}

# ----------------------------------------------------------------------------
# Unit lists
# ----------------------------------------------------------------------------

set plvt sky130_fd_pr__pfet_01v8_lvt
set nsvt sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set psvt sky130_fd_pr__pfet_01v8

proc units {prefix count model w l drain gate source} {
    global letters
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [list $prefix[lindex $letters $i] $model $w $l $drain $gate $source]
    }
    return $result
}

proc dummy {model w l net} {list dummy $model $w $l $net $net $net}

proc resistor {name end1 end2 pieces {side left}} {
    global size
    lassign $size($name) width length
    list $name res $width $length $pieces $end1 $end2 $side
}

# Units in the order given, one symbol a unit; every unit must be used.
proc interleave {order groups} {
    set result {}
    foreach symbol $order {
        set group [dict get $groups $symbol]
        if {![llength $group]} {fail "order {$order} has too many $symbol"}
        lappend result [lindex $group 0]
        dict set groups $symbol [lrange $group 1 end]
    }
    dict for {symbol group} $groups {
        if {[llength $group]} {fail "order {$order} has too few $symbol"}
    }
    return $result
}

# PMOS sources: every gate on pdiode, the Mf1 and Mf2 sources about XMB0
set replica_sources [units XMB4 $replica_units $plvt 4 1 replica pdiode vin]
set row_sources [concat \
    [list [dummy $plvt 4 1 vin]] \
    [list [list XMB3 $plvt 4 1 vcas pdiode vin]] \
    [lrange $replica_sources 0 0] \
    [interleave $amplifier_order [dict create \
        A [units XMB1 $mf1_units $plvt 4 1 pc1 pdiode vin] \
        B [units XMB2 $mf2_units $plvt 4 1 pc2 pdiode vin] \
        D [list [list XMB0 $plvt 4 1 pdiode pdiode vin]]]] \
    [lrange $replica_sources 1 end] \
    [list [list XMB5 $plvt 4 1 dref pdiode vin]] \
    [list [dummy $plvt 4 1 vin]]]

# PMOS cascodes: every gate on pcc
set row_cascodes [concat \
    [list [dummy $plvt 4 1 vin]] \
    [units XMBC1 $mf1_cascodes $plvt 4 1 n1   pcc pc1] \
    [units XMBC2 $mf2_units    $plvt 4 1 gate pcc pc2] \
    [list [dummy $plvt 4 1 vin]]]

set row_pmos_bias [list \
    [list XMPC $plvt 1 1.5 pcc pcc vin] \
    [list XMLS $plvt 1 0.5 shift shift vout] \
    [list XMCG $plvt 4 0.5 sched_g shift sched_d]]

set row_nmos_bias [list \
    [dummy $nsvt 2 2 vss] \
    [list XMN1 $nsvt 2 2 ib_core ib_core vss] \
    [list XMN2 $nsvt 2 2 pdiode  ib_core vss] \
    [list XMN5 $nsvt 2 2 pcc     ib_core vss] \
    [list XNLS $nsvt 1 2 shift   ib_core vss] \
    [dummy $nsvt 2 2 vss] \
    [list XMCB $nsvt 1 1 vcas vcas vss]]

# NMOS cascodes: every gate on vcas
set row_nmos_cascodes [concat \
    [list [dummy $nlvt 4 0.5 vss]] \
    [units XMC1 $mf1_cascodes $nlvt 4 0.5 n1   vcas d1] \
    [units XMC2 $mf2_units    $nlvt 4 0.5 gate vcas d2] \
    [list [dummy $nlvt 4 0.5 vss]]]

# Mf1 and Mf2 about Rd's diode, which runs at their current density
set row_inputs [concat \
    [list [dummy $nsvt 2 0.15 vss]] \
    [interleave $amplifier_order [dict create \
        A [units XMF1 $mf1_units $nsvt 2 0.15 d1 ca_in vss] \
        B [units XMF2 $mf2_units $nsvt 2 0.15 d2 n1    vss] \
        D [list [list XMDR $nsvt 2 0.15 dref dref vss]]]] \
    [list [dummy $nsvt 2 0.15 vss]]]

set row_schedule [list \
    [list XMSH $nlvt 4 0.15 shunt sched_g ca_in] \
    [resistor XRSH shunt n1 1] \
    [resistor XRD n1 dref 1] \
    [list XMRR $nsvt 4 0.15 replica replica vss] \
    [list XMDG $nlvt 1 0.15 sched_g sched_g replica]]

# Release path on the left, dip path on the right. Each replica diode sits
# beside its stage device.
set row_path_pmos [concat \
    [list [list XRPU $plvt 2 0.5 gate rel_out rel_src]] \
    [list [dummy $plvt 1 4 vin]] \
    [interleave $path_order [dict create \
        L [units XRL  $load_units $plvt 1 4 rel_out pdiode vin] \
        F [units XRB1 $feed_units $plvt 1 4 rel_ref pdiode vin]]] \
    [list [dummy $plvt 1 4 vin]] \
    [list [list XDRP $psvt 4 0.5 dip_ref dip_ref vin]] \
    [list [list XDA  $psvt 4 0.5 dip_out dip_in  vin]]]

set row_path_nmos [concat \
    [list [list XRRP $nsvt 4 0.5 rel_ref rel_ref vss]] \
    [list [list XRA  $nsvt 4 0.5 rel_out rel_in  vss]] \
    [list [dummy $nsvt 1 4 vss]] \
    [interleave $path_order [dict create \
        L [units XDL  $load_units $nsvt 1 4 dip_out ib_core vss] \
        F [units XDB1 $feed_units $nsvt 1 4 dip_ref ib_core vss]]] \
    [list [dummy $nsvt 1 4 vss]] \
    [list [list XDPD $nlvt 1 0.5 gate dip_out dip_src]]]

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------

load ldo_core
snap internal

# ----------------------------------------------------------------------------
# Pass array with its sense devices
# ----------------------------------------------------------------------------
# 80 fingers of 10 um in two generated halves of 40, with the three sense
# devices in a column between them at the same length and orientation.
# Sources and drains take three metal2 straps each, gathered by six 2 um
# metal3 straps a half into 10 um buses above (vin) and below (vout), which
# sizes every path for 10 mA at 1 mA/um.

set pass_fingers   80
set half_fingers   [expr {$pass_fingers / 2}]
set half_width     [expr {$half_fingers * 0.24}]
set half_ring      [expr {$half_width + 0.655}]
set straps_a_half  6

set sense_geometry [mos_geometry $psvt 0.8 0.18]
set sense_cell     [mos_cell $psvt 0.8 0.18]
set sense_ring     [dict get $sense_geometry ring_x]
set sense_pitch    [expr {2 * $sense_ring - 0.17}]
set sense_half     [expr {$sense_pitch + $sense_ring}]

# The rings stay 0.4 um apart, because the two cells' ring contacts do not
# line up and would overlap.
set half_x         [expr {$sense_half + 0.4 + $half_ring}]
set array_half     [expr {$half_x + $half_width + 0.2}]
set gate_edge      [expr {$half_x + $half_ring + 0.6}]

set pass_cell [magic::gencell_makecell sky130::$psvt w 10 l 0.18 nf $half_fingers viagt 100]
foreach side {-1 1} {
    place $pass_cell [expr {$side * $half_x}] 0.0
}
rect nwell [expr {-$half_x}] -6.095 $half_x 6.095

# gate pads joined by bars round both halves
foreach side {-1 1} {
    set y [expr {$side * 5.32}]
    rect metal1 [expr {-$gate_edge - 0.4}] [expr {$y - 0.115}] [expr {$gate_edge + 0.4}] [expr {$y + 0.115}]
}
foreach side {-1 1} {
    set x [expr {$side * ($gate_edge + 0.2)}]
    rect metal1 [expr {$x - 0.2}] -5.435 [expr {$x + 0.2}] 5.435
}

# metal2 straps, vin on even ones
set strap_nets {vin vout vin vout vin vout}
foreach side {-1 1} {
    set xc [expr {$side * $half_x}]
    for {set k 0} {$k < 6} {incr k} {
        set y0 [expr {-4.95 + $k * 1.7}]
        set y1 [expr {$y0 + 1.4}]
        set strap_y0($k) $y0
        set strap_y1($k) $y1
        rect metal2 [expr {$xc - $half_width - 0.2}] $y0 [expr {$xc + $half_width + 0.2}] $y1
        for {set i 0} {$i <= $half_fingers} {incr i} {
            set net [expr {$i % 2 == 0 ? "vin" : "vout"}]
            if {$net ne [lindex $strap_nets $k]} continue
            set x [expr {$xc + ($i - $half_fingers / 2) * 0.48}]
            rect metal1 [expr {$x - 0.18}] [expr {$y0 + 0.05}] [expr {$x + 0.18}] [expr {$y1 - 0.05}]
            via_area via1 [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
        }
    }
}

# metal3 straps and buses
set bus_width   10.0
set vin_bus_y0  7.0
set vout_bus_y1 -7.0
set strap_pitch [expr {2 * ($half_width + 0.2) / $straps_a_half}]
set ring_strip_y [expr {5.0 + 0.915 - 0.085}]
foreach side {-1 1} {
    set left [expr {$side * $half_x - $half_width - 0.2}]
    rect metal2 $left [expr {$ring_strip_y - 0.18}] \
                [expr {$left + 2 * $half_width + 0.4}] [expr {$ring_strip_y + 0.18}]
    for {set k 0} {$k < $straps_a_half} {incr k} {
        set x0 [expr {$left + $k * $strap_pitch + ($strap_pitch - 2.0) / 2.0}]
        set x1 [expr {$x0 + 2.0}]
        set net [expr {$k % 2 == 0 ? "vin" : "vout"}]
        if {$net eq "vin"} {
            rect metal3 $x0 -4.95 $x1 [expr {$vin_bus_y0 + 0.5}]
            # nwell tie from the ring strip
            for {set x [expr {$x0 + 0.4}]} {$x < $x1 - 0.3} {set x [expr {$x + 0.6}]} {
                via1 $x $ring_strip_y
            }
            via_area via2 [expr {$x0 + 0.1}] [expr {$ring_strip_y - 0.14}] [expr {$x1 - 0.1}] [expr {$ring_strip_y + 0.14}]
        } else {
            rect metal3 $x0 [expr {$vout_bus_y1 - 0.5}] $x1 5.0
        }
        for {set s 0} {$s < 6} {incr s} {
            if {[lindex $strap_nets $s] ne $net} continue
            via_area via2 [expr {$x0 + 0.1}] [expr {$strap_y0($s) + 0.1}] [expr {$x1 - 0.1}] [expr {$strap_y1($s) - 0.1}]
        }
    }
}

# sense devices, schedule replicas either side of the load_hi replica
set bus_bottom [expr {$vout_bus_y1 - $bus_width}]
array set sense_wire_y [list load_sense [expr {$bus_bottom - 0.6}] sched_d [expr {$bus_bottom - 1.4}]]
set x [expr {-$sense_pitch}]
foreach {name drain} {XMG1 sched_d XMS load_sense XMG2 sched_d} {
    place $sense_cell $x 0.0
    rect metal1 [expr {$x - 0.145}] [expr {0.72 - 0.115}] [expr {$x + 0.145}] [expr {0.72 + 0.225}]
    set xs [expr {$x - 0.235}]
    set xd [expr {$x + 0.235}]
    via1 $xs 0.27
    rect metal2 [expr {$xs - 0.07}] 0.27 [expr {$xs + 0.07}] [expr {$vin_bus_y0 + 0.3}]
    via2 $xs [expr {$vin_bus_y0 + 0.3}]
    via1 $xd -0.27
    rect metal2 [expr {$xd - 0.07}] $sense_wire_y($drain) [expr {$xd + 0.07}] -0.27
    via2 $xd $sense_wire_y($drain)
    trunk_point $drain [expr {$xd - 0.2}] $sense_wire_y($drain) sd
    set x [expr {$x + $sense_pitch}]
}
set sense_strip_y [expr {0.4 + 0.915 - 0.085}]
rect metal1 [expr {-$sense_half + 0.11}] [expr {$sense_strip_y - 0.115}] \
            [expr {$sense_half - 0.11}] [expr {$sense_strip_y + 0.115}]

# sense gates on one bar, dropped to the lower gate bar
rect metal1 [expr {-$sense_pitch - 0.145}] [expr {-0.72 - 0.115}] [expr {$sense_pitch + 0.145}] [expr {-0.72 + 0.115}]
rect metal1 -0.115 -5.32 0.115 -0.72
trunk_point gate [expr {$gate_edge + 0.2}] 0.0 metal1

# buses reach their trunks later
trunk_point vin  [expr {-$array_half}] [expr {$vin_bus_y0 + $bus_width / 2.0}] bus
trunk_point vout [expr {-$array_half}] [expr {$vout_bus_y1 - $bus_width / 2.0}] bus

# ----------------------------------------------------------------------------
# Current amplifier rows
# ----------------------------------------------------------------------------

set row_x0 [expr {-$array_half}]
set row_right [expr {$gate_edge + 0.4}]
set y [expr {$bus_bottom - 2.5}]
foreach {units gap} [list \
        $row_pmos_bias 1 $row_nmos_bias 0 $row_sources 0 $row_cascodes 0 \
        $row_nmos_cascodes 0 $row_inputs 0 $row_schedule 1] {
    set y [draw_row $units $row_x0 $y $gap]
}

# spines of the local nets
array set spine_x [list \
    ca_in [expr {$row_x0 + 4.0}] d1 [expr {$row_x0 + 8.0}] \
    n1 [expr {$row_x0 + 11.5}] d2 [expr {$row_x0 + 18.0}]]

set y [draw_row [list [resistor XRF n1 ca_in 4]] $row_x0 $y 1]

# ----------------------------------------------------------------------------
# Sensing and coupling capacitors
# ----------------------------------------------------------------------------
# Each bottom plate is reached through the metal4 strip that the generator
# draws along its right edge, where the plate's spine lands. The top plates
# (cf_top) are joined on metal5 above the capacitors. Their via4 sits off the
# plates, because Magic reads via4 over the plate's own via3 as a broken MIM
# contact.

set cap_top [expr {$y - 2.0}]
set cap_bottom $cap_top
set bar_y [expr {$cap_top + 1.0}]
set plate_x {}
set x_left ""
foreach {name plate} {XCF ca_in XCRB rel_in XCDB dip_in} {
    lassign $size($name) width length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    if {$x_left eq ""} {
        set x [expr {$spine_x(ca_in) - $width / 2.0 - 0.67}]
    } else {
        set x [expr {$x_left + 1.5 + $width / 2.0 + 0.93}]
        set spine_x($plate) [expr {$x + $width / 2.0 + 0.67}]
    }
    set y [expr {$cap_top - $length / 2.0 - 0.2}]
    place $cell $x $y
    set cap_x($name) $x
    set cap_y($name) $y
    set spine_ys($plate) [list $y]
    set x_left [expr {$x + $width / 2.0 + 0.93}]
    set cap_bottom [expr {min($cap_bottom, $y - $length / 2.0 - 0.2)}]

    set top_x [expr {$x - 0.73}]
    lappend plate_x $top_x
    rect metal4 [expr {$top_x - 0.8}] [expr {$y + $length / 2.0 - 1.2}] [expr {$top_x + 0.8}] [expr {$bar_y + 0.8}]
    via_area via4 [expr {$top_x - 0.6}] [expr {$bar_y - 0.6}] [expr {$top_x + 0.6}] [expr {$bar_y + 0.6}]
}
rect metal5 [expr {[lindex $plate_x 0] - 0.8}] [expr {$bar_y - 0.8}] \
            [expr {[lindex $plate_x end] + 0.8}] [expr {$bar_y + 0.8}]

# ----------------------------------------------------------------------------
# Release and dip paths
# ----------------------------------------------------------------------------

array set spine_x [list \
    rel_src [expr {$row_x0 + 3.0}] rel_out [expr {$row_x0 + 5.0}] \
    rel_ref [expr {$row_x0 + 7.0}] \
    dip_src [expr {$spine_x(dip_in) - 5.7}] dip_ref [expr {$spine_x(dip_in) - 2.7}] \
    dip_out [expr {$spine_x(dip_in) + 1.8}]]

set y [expr {$cap_bottom - 2.0}]
foreach {units gap} [list \
        $row_path_pmos 0 $row_path_nmos 0 \
        [list [resistor XRRB rel_ref rel_in 10]] 1 \
        [list [resistor XRDB dip_ref dip_in 10 right]] 1 \
        [list [resistor XRSU rel_src vin 4] [resistor XRSD dip_src vss 4 right]] 1] {
    set y [draw_row $units $row_x0 $y $gap]
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# Each local track runs from its terminals to its net's spine; the ca_in,
# rel_in and dip_in spines end on their capacitors' lower plates. Shunt lies
# in one row and has none.

foreach track $local_tracks {
    lassign $track net xa xb y side
    if {![info exists spine_x($net)]} {
        if {$side ne "sd"} {fail "$net has gate tracks but no spine"}
        rect metal3 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        continue
    }
    set sx $spine_x($net)
    set xa [expr {min($xa, $sx) - 0.2}]
    set xb [expr {max($xb, $sx) + 0.2}]
    if {$side eq "sd"} {
        rect metal3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    } else {
        rect metal2 $xa [expr {$y - 0.18}] $xb [expr {$y + 0.18}]
        via2 $sx $y
    }
    via3 $sx $y
    lappend spine_ys($net) $y
}
foreach net [array names spine_ys] {
    set ys $spine_ys($net)
    rect metal4 [expr {$spine_x($net) - 0.22}] [expr {[tcl::mathfunc::min {*}$ys] - 0.22}] \
                [expr {$spine_x($net) + 0.22}] [expr {[tcl::mathfunc::max {*}$ys] + 0.22}]
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# One metal4 trunk a net, right of everything, each track ended on it. The
# gate trunk runs the full height between the supply trunks and is spaced
# off them, because its coupling to them loads the fast loop.

set right_edge $row_right
foreach point $trunk_points {
    set right_edge [expr {max($right_edge, [lindex $point 1])}]
}
set trunk_nets {vin gate vss vout ib_core load_sense sched_d pdiode pcc
                vcas pc1 pc2 shift sched_g replica dref}
array set trunk_width {vin 2.0 vss 2.0}
array set trunk_space {gate 2.0}
set x [expr {$right_edge + 3.0}]
foreach net $trunk_nets {
    set width [expr {[info exists trunk_width($net)] ? $trunk_width($net) : 0.6}]
    set space [expr {[info exists trunk_space($net)] ? $trunk_space($net) : 0.5}]
    set x [expr {$x + $space - 0.5}]
    set trunk_x($net) [expr {$x + $width / 2.0}]
    set trunk_half($net) [expr {$width / 2.0}]
    set x [expr {$x + $width + $space}]
}
set band_right $x

foreach point $trunk_points {
    lassign $point net x y kind
    set tx $trunk_x($net)
    lappend trunk_ys($net) $y
    switch $kind {
        sd {
            rect metal3 $x [expr {$y - 0.2}] $tx [expr {$y + 0.2}]
            via3 $tx $y
        }
        gate {
            rect metal2 $x [expr {$y - 0.18}] $tx [expr {$y + 0.18}]
            via2 $tx $y
            via3 $tx $y
        }
        metal1 {
            rect metal1 $x [expr {$y - 0.115}] $tx [expr {$y + 0.115}]
            via1 $tx $y
            via2 $tx $y
            via3 $tx $y
        }
        bus {
            rect metal3 $x [expr {$y - $bus_width / 2.0}] [expr {$tx + $trunk_half($net)}] [expr {$y + $bus_width / 2.0}]
            via_area via3 [expr {$tx - $trunk_half($net) + 0.1}] [expr {$y - $bus_width / 2.0 + 0.1}] \
                          [expr {$tx + $trunk_half($net) - 0.1}] [expr {$y + $bus_width / 2.0 - 0.1}]
        }
    }
}
foreach net $trunk_nets {
    if {![info exists trunk_ys($net)]} continue
    set ys $trunk_ys($net)
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    if {$net in {vin vout}} {
        set y0 [expr {min($y0, [tcl::mathfunc::min {*}$ys] - $bus_width / 2.0)}]
        set y1 [expr {max($y1, [tcl::mathfunc::max {*}$ys] + $bus_width / 2.0)}]
    }
    rect metal4 [expr {$trunk_x($net) - $trunk_half($net)}] $y0 \
                [expr {$trunk_x($net) + $trunk_half($net)}] $y1
    set trunk_y0($net) $y0
    set trunk_y1($net) $y1
}

# ----------------------------------------------------------------------------
# Ports, in the schematic's order
# ----------------------------------------------------------------------------

proc port_label {name layer x y number} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $number
}

port_label vin        metal3 0.0 [expr {$vin_bus_y0 + $bus_width / 2.0}] 1
port_label vss        metal4 $trunk_x(vss) [expr {$trunk_y0(vss) + 0.3}] 2
port_label gate       metal4 $trunk_x(gate) [expr {$trunk_y1(gate) - 0.3}] 3
port_label vout       metal3 0.0 [expr {$vout_bus_y1 - $bus_width / 2.0}] 4
port_label cf_top     metal4 $cap_x(XCF) $cap_y(XCF) 5
port_label ib_core    metal4 $trunk_x(ib_core) [expr {$trunk_y0(ib_core) + 0.3}] 6
port_label load_sense metal4 $trunk_x(load_sense) [expr {$trunk_y1(load_sense) - 0.3}] 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir $out_dir
cd $out_dir
writeall force
gds write ldo_core.gds
quit -noprompt
