# -----------------------------------------------------------------------------
# ptat_core.tcl    PTAT core drawn from the kit's device generators
# -----------------------------------------------------------------------------

# Run from the project's root. Everything written goes to build/layout.
set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir

drc off
snap internal
load ptat_core -silent
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Drawing rules of the wiring
# -----------------------------------------------------------------------------

set track_pitch   0.8     ;# met3 channel tracks
set track_width   0.4
set stub_width    0.26    ;# met2 stubs, the width of a via1 pad
set spine_pitch   1.0     ;# met4 spines
set spine_width   0.5
set channel_gap   0.8     ;# device edge to the first track
set device_gap    1.8     ;# between device outlines in a row

set ports {vdd vss en cal cc_en trim5 trim4 trim3 trim2 trim1 trim0
           ota_out pg vptat ichain_p ichain_n ready}

# -----------------------------------------------------------------------------
# Geometry helpers, all in um
# -----------------------------------------------------------------------------

proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {value} {
    return [expr {$value / 200.0}]
}

proc set_box {x1 y1 x2 y2} {
    box values [iu $x1]i [iu $y1]i [iu $x2]i [iu $y2]i
}

proc rect {layer x1 y1 x2 y2} {
    if {$::counting} return
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc centred_box {x y width height} {
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc mcon_at {x y} {
    if {$::counting} return
    centred_box $x $y 0.17 0.17
    sky130::mcon_draw
}

# met1 is extended along the terminal it sits on, met2 along the stub
proc via1_at {x y {orientation vertical}} {
    if {$::counting} return
    centred_box $x $y 0.26 0.26
    paint via1
    centred_box $x $y 0.26 0.36
    paint m2
    if {$orientation eq "vertical"} {
        paint m1
    } else {
        centred_box $x $y 0.36 0.26
        paint m1
    }
}

proc via2_at {x y} {
    if {$::counting} return
    centred_box $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3_at {x y} {
    if {$::counting} return
    centred_box $x $y 0.32 0.32
    sky130::via3_draw
}

proc instance_bbox {instance} {
    select clear
    select cell $instance
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {um $value}]
}

# Bounding box of one layer inside a cell, in the cell's own coordinates.
# Generated cells are drawn about their origin.
proc layer_bbox {instance layer} {
    global layer_cache
    if {$::counting} {
        return {0 0 0 0}
    }
    set cell [instance list celldef $instance]
    if {[info exists layer_cache($cell,$layer)]} {
        return $layer_cache($cell,$layer)
    }
    load $cell
    box values -1000000i -1000000i 1000000i 1000000i
    select clear
    if {$layer eq "all"} {
        select area
    } else {
        select area $layer
    }
    set bbox [lmap value [select bbox] {um $value}]
    select clear
    load ptat_core
    set layer_cache($cell,$layer) $bbox
    return $bbox
}

# Where an instance puts its cell's origin
proc origin_of {instance bbox} {
    lassign $bbox x1 y1 x2 y2
    lassign [layer_bbox $instance all] c1 d1 c2 d2
    return [list [expr {$x1 - $c1}] [expr {$y1 - $d1}]]
}

# -----------------------------------------------------------------------------
# Rows and channels
# -----------------------------------------------------------------------------

# Rows of devices alternate with channels of horizontal met3 tracks, channel
# k lying below row k. Every device terminal gets a via1 and a met2 stub, up
# into the channel above its row or down into the one below, so no two
# terminals of a row going the same way may share an x.

set row_index 0
set counting 0
set pins {}
set extent_right 0.0
set nets_up {}
set keep_out {}

proc unique_nets {entries direction} {
    set nets {}
    foreach entry $entries {
        lassign $entry net x y index pin_direction
        if {$pin_direction eq $direction && $net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Draw a row from the script body above the channel that starts at y, once
# to count the nets coming down into that channel and once for real.
# Returns the y of the next channel.
proc row {name y body} {
    global counting pins row_index row_base row_top row_left nets_up
    global channel_y channel_top track_pitch channel_gap
    set saved $pins
    set pins {}
    set counting 1
    set row_base $y
    uplevel #0 $body
    set nets $nets_up
    foreach net [unique_nets $pins down] {
        if {$net ni $nets} {lappend nets $net}
    }
    set pins $saved
    set counting 0

    set channel_y($row_index) $y
    set row_base [expr {$y + [channel_tracks $nets] * $track_pitch + $channel_gap + 0.4}]
    set channel_top($row_index) [expr {$row_base - 0.4}]
    set row_top  $row_base
    set row_left 0.0
    set first [llength $pins]
    uplevel #0 $body
    set nets_up [unique_nets [lrange $pins $first end] up]
    puts [format "row %-8s channel %3d nets  base %7.1f  top %7.1f  right %7.1f" $name [llength $nets] $row_base $row_top $row_left]
    incr row_index
    return [expr {$row_top + $channel_gap - 0.4}]
}

# Channel above the last row
proc last_channel {y} {
    global channel_y channel_top row_index nets_up track_pitch channel_gap
    set channel_y($row_index) $y
    set channel_top($row_index) [expr {$y + [channel_tracks $nets_up] * $track_pitch + $channel_gap}]
}

proc grow_row {bbox} {
    global row_top row_left extent_right
    lassign $bbox x1 y1 x2 y2
    if {$y2 > $row_top} {set row_top $y2}
    if {$x2 > $row_left} {set row_left $x2}
    if {$x2 > $extent_right} {set extent_right $x2}
}

# Terminal on met1: via1 here, stub later
proc pin {net x y direction {orientation vertical}} {
    global pins
    via1_at $x $y $orientation
    lappend pins [list $net $x $y $::row_index $direction]
}

# Terminal on local interconnect
proc pin_li {net x y direction} {
    mcon_at $x $y
    pin $net $x $y $direction
}

# Terminal on met3: the stub starts at a via2
proc pin_m3 {net x y direction} {
    global pins
    via2_at $x $y
    lappend pins [list $net $x $y $::row_index $direction]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

proc generate {instance device parameters x y} {
    if {$::counting} {
        return [list $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]]
    }
    set_box $x $y $x $y
    magic::gencell sky130::$device $instance {*}$parameters
    set bbox [instance_bbox $instance]
    grow_row $bbox
    return $bbox
}

# One-finger MOS with its own guard ring, bottom on the row's base. Drain
# goes up, source, gate and body go down. A short gate takes its bottom
# contact over to the drain's x, clear of the source stub.
proc mos {instance type w l x drain gate source} {
    global row_base device_gap
    # The generator centres the device, so an odd number of grid steps
    # across leaves its terminals half a step off the pins drawn here.
    if {abs($w * 100 - round($w * 100)) > 1e-6 || abs($l * 100 - round($l * 100)) > 1e-6} {
        error "$instance: W and L must be multiples of 0.01 um"
    }
    set parameters [list w $w l $l nf 1 m 1 viagr 100]
    set bbox [generate $instance sky130_fd_pr__$type $parameters $x $row_base]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set ring_x [expr {$cx + [lindex [layer_bbox $instance li] 2] - 0.085}]

    set offset [expr {$l / 2.0 + 0.145}]
    set x_drain  [expr {$cx - $offset}]
    set x_source [expr {$cx + $offset}]
    set lift [expr {max(0.03, $w / 2.0 - 0.2)}]
    set y_gate [expr {$cy - $w / 2.0 - 0.275}]

    pin $drain  $x_drain  [expr {$cy + $lift}] up
    pin $source $x_source [expr {$cy - $lift}] down
    if {$l < 0.6} {
        rect m1 [expr {$x_drain - 0.18}] [expr {$y_gate - 0.13}] \
                [expr {$cx + 0.1}] [expr {$y_gate + 0.13}]
        pin $gate $x_drain $y_gate down horizontal
        # the unused top contact of a short gate is below met1's minimum area
        centred_box $cx [expr {$cy + $w / 2.0 + 0.275}] 0.36 0.26
        paint m1
    } else {
        pin $gate $cx $y_gate down horizontal
    }
    if {[string match p* $type]} {
        pin vdd $ring_x $cy down
    } else {
        pin vss $ring_x $cy down
    }
    return [expr {$x2 + $device_gap}]
}

# A row of MOS from a list of {instance type w l drain gate source}
proc mos_list {x devices} {
    foreach device $devices {
        lassign $device instance type w l drain gate source
        set x [mos $instance $type $w $l $x $drain $gate $source]
    }
    return $x
}

# Array of nx straight res_high_po segments of one length. Segment i is
# counted from the left.
proc res_array {instance length count x} {
    global row_base resistor
    set parameters [list l $length nx $count viagr 100]
    set bbox [generate $instance sky130_fd_pr__res_high_po_0p35 $parameters \
                  $x $row_base]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set resistor($instance,x0)   [expr {$cx - ($count - 1) * 0.83 / 2.0}]
    set resistor($instance,top)  [expr {$cy + $length / 2.0 + 1.905}]
    set resistor($instance,bottom) [expr {$cy - $length / 2.0 - 1.905}]
    set ring_x [expr {$cx + [lindex [layer_bbox $instance li] 2] - 0.085}]
    pin vss $ring_x $cy down
    return $bbox
}

proc segment_x {instance index} {
    global resistor
    return [expr {$resistor($instance,x0) + $index * 0.83}]
}

proc segment_pin {instance index end net} {
    global resistor
    set direction [expr {$end eq "top" ? "up" : "down"}]
    pin $net [segment_x $instance $index] $resistor($instance,$end) $direction
}

# Join the heads of two neighbouring segments on met1
proc segment_join {instance index end} {
    global resistor
    set y $resistor($instance,$end)
    rect m1 [expr {[segment_x $instance $index] - 0.125}] [expr {$y - 0.145}] \
            [expr {[segment_x $instance [expr {$index + 1}]] + 0.125}] \
            [expr {$y + 0.145}]
}

proc segment_dummy {instance index} {
    segment_pin $instance $index top vss
    segment_pin $instance $index bottom vss
}

# One resistor as a snake of an even number of fingers, so both heads sit at
# the bottom. The kit's snake comes out about 3 um short of its fingers'
# sum, which the finger length makes up.
proc snake {instance length fingers x from to} {
    global row_base device_gap
    set finger [format %.2f [expr {($length + 3.0) / $fingers}]]
    set parameters [list l $finger nx $fingers snake 1 viagr 100]
    set bbox [generate $instance sky130_fd_pr__res_high_po_0p35 $parameters \
                  $x $row_base]
    lassign [origin_of $instance $bbox] ox oy
    lassign [layer_bbox $instance xpc] h1 v1 h2 v2
    set y_head [expr {$oy + ($v1 + $v2) / 2.0}]
    pin_li $from [expr {$ox + $h1 + 0.175}] $y_head down
    pin_li $to   [expr {$ox + $h2 - 0.175}] $y_head down
    set ring_x [expr {$ox + [lindex [layer_bbox $instance li] 2] - 0.085}]
    pin vss $ring_x [expr {$oy}] down
    return [expr {[lindex $bbox 2] + $device_gap}]
}

# A row of snakes from a list of {instance from to length}, a dummy at each
# end
proc draw_snakes {x fingers resistors} {
    set first [lindex $resistors 0]
    set length [lindex $first 3]
    set x [snake [lindex $first 0]_d0 $length $fingers $x vss vss]
    foreach resistor $resistors {
        lassign $resistor instance from to length
        set x [snake $instance $length $fingers $x $from $to]
    }
    return [snake [lindex $first 0]_d1 $length $fingers $x vss vss]
}

# pnp unit, fixed cell of the kit. Offsets are in the cell's own frame, whose
# origin is its lower left corner.
proc pnp {instance x y emitter base emitter_x base_x} {
    if {$::counting} {
        set bbox [list $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]]
    } else {
        set_box $x $y $x $y
        getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
        identify $instance
        set bbox [instance_bbox $instance]
        grow_row $bbox
    }
    lassign $bbox x1 y1
    pin $emitter [expr {$x1 + $emitter_x}] [expr {$y1 + 3.35}] up
    pin_li $base [expr {$x1 + $base_x}] [expr {$y1 + 1.125}] down
    return $bbox
}

# Dummy pnp unit. A met1 strap from the emitter ties it to the base and
# collector rings at the top of the cell.
proc pnp_dummy {instance x y} {
    if {$::counting} {
        return [list $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]]
    }
    set_box $x $y $x $y
    getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
    identify $instance
    set bbox [instance_bbox $instance]
    grow_row $bbox
    lassign $bbox x1 y1
    set strap_x [expr {$x1 + 3.35}]
    rect m1 [expr {$strap_x - 0.2}] [expr {$y1 + 4.6}] \
            [expr {$strap_x + 0.2}] [expr {$y1 + 6.45}]
    mcon_at $strap_x [expr {$y1 + 5.575}]
    mcon_at $strap_x [expr {$y1 + 6.3}]
    return $bbox
}

# MIM capacitor. The bottom plate leaves on a met3 tab and the top plate on
# a met4 tab down to a met3 island, both below the capacitor.
proc mim {instance w l x top bottom} {
    global row_base device_gap
    set parameters [list w $w l $l wmax 100 lmax 100]
    set bbox [generate $instance sky130_fd_pr__cap_mim_m3_1 $parameters \
                  $x [expr {$row_base + 3.0}]]
    lassign $bbox x1 y1 x2 y2
    lappend ::keep_out $bbox
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    lassign [layer_bbox $instance m3]     m3_x1 m3_y1 m3_x2 m3_y2
    lassign [layer_bbox $instance mimcap] cap_x1 cap_y1 cap_x2 cap_y2
    set y_low [expr {$cy + $m3_y1}]

    set x_tab [expr {$cx + $m3_x2 - 0.3}]
    rect m3 [expr {$x_tab - 0.3}] [expr {$y_low - 1.2}] \
            [expr {$x_tab + 0.3}] [expr {$y_low + 0.2}]
    pin_m3 $bottom $x_tab [expr {$y_low - 0.9}] down

    set x_tab [expr {$cx + $cap_x1 + 1.0}]
    rect m4 [expr {$x_tab - 0.3}] [expr {$y_low - 2.4}] \
            [expr {$x_tab + 0.3}] [expr {$cy + $cap_y1 + 1.0}]
    rect m3 [expr {$x_tab - 0.3}] [expr {$y_low - 2.9}] \
            [expr {$x_tab + 0.3}] [expr {$y_low - 1.9}]
    via3_at $x_tab [expr {$y_low - 2.15}]
    pin_m3 $top $x_tab [expr {$y_low - 2.65}] down
    return [expr {$x2 + $device_gap + 1.0}]
}

# -----------------------------------------------------------------------------
# Regions
# -----------------------------------------------------------------------------

# Control inverters, one per digital input
proc draw_control {x} {
    set devices {}
    foreach signal {en cal cc_en trim5 trim4 trim3 trim2 trim1 trim0} {
        lappend devices [list xi${signal}_n nfet_01v8 0.42 0.15 ${signal}_b $signal vss]
        lappend devices [list xi${signal}_p pfet_01v8 0.84 0.15 ${signal}_b $signal vdd]
    }
    return [mos_list $x $devices]
}

# Start-up kick, vbase charge and power-down pull-ups
proc draw_startup {x} {
    return [mos_list $x {
        {xm_sen  pfet_01v8 0.42 1    su    en_b  vdd}
        {xm_sup1 pfet_01v8 0.42 20   su2   vstr  su}
        {xm_sup2 pfet_01v8 0.42 20   det   vstr  su2}
        {xm_sdn  nfet_01v8 2    1    det   vstr  vss}
        {xm_soff nfet_01v8 0.42 1    det   en_b  vss}
        {xm_sk1  nfet_01v8 0.5  20   vdd   det   nsk}
        {xm_sk2  nfet_01v8 0.5  20   nsk   det   nse}
        {xm_se   nfet_01v8 0.42 1    nse   en    nbias}
        {xm_kp1  nfet_01v8 0.5  4    pg    det   kp1}
        {xm_kp2  nfet_01v8 0.5  4    kp1   det   kp2}
        {xm_kp3  nfet_01v8 0.5  4    kp2   det   vss}
        {xm_kon  nfet_01v8 0.42 1    o1    det   d1}
        {xm_kop  pfet_01v8 0.42 1    o1    ok1   d1}
        {xm_pcn  nfet_01v8 0.42 1    pcg   det   vss}
        {xm_pcp  pfet_01v8 0.42 20   pcg   vss   vdd}
        {xm_vbc1 pfet_01v8 0.42 1    vbc1  pcg   vdd}
        {xm_vbc2 pfet_01v8 0.42 20   vbase vss   vbc1}
        {xm_pg   pfet_01v8 0.42 2    pg    en    vdd}
        {xm_po1  pfet_01v8 0.42 2    o1    en    vdd}
        {xm_pnb  nfet_01v8 1    0.15 nbias en_b  vss}
    }]
}

# Ready detector, pg against vptat and the first stage's headroom
proc draw_ready_comparator {x} {
    return [mos_list $x {
        {xm_cr   nfet_01v8 2    20   cref       nbias vss}
        {xm_cm   pfet_01v8 1    20   cref       cref  vdd}
        {xm_ct   pfet_01v8 2    20   ctail      cref  vdd}
        {xm_cg   pfet_01v8 2    4    cout       pg    ctail}
        {xm_cb   pfet_01v8 2    4    cdio       vptat ctail}
        {xm_cd   nfet_01v8 1    10   cdio       cdio  vss}
        {xm_co   nfet_01v8 1    10   cout       cdio  vss}
        {xm_pco  pfet_01v8 0.42 2    cout       en    vdd}
        {xm_ht   pfet_01v8 2    20   htail      cref  vdd}
        {xm_hd1  pfet_01v8 2    4    hdio       d1    htail}
        {xm_htl  pfet_01v8 2    4    hout       tail  htail}
        {xm_hm   nfet_01v8 0.5  20   hdio       hdio  vss}
        {xm_ho   nfet_01v8 1    1    hout       hdio  vss}
        {xm_pho  nfet_01v8 0.42 2    hout       en_b  vss}
        {xm_hgn  nfet_01v8 1    1    starved    hout  vss}
        {xm_hgp  pfet_01v8 1    20   starved    cref  vdd}
        {xm_rgn  nfet_01v8 1    1    regulating cout    vss}
        {xm_rgh  nfet_01v8 1    1    regulating starved vss}
        {xm_rgp  pfet_01v8 1    20   regulating cref    vdd}
    }]
}

# Ready latch
proc draw_ready_latch {x} {
    return [mos_list $x {
        {xiq1_n  nfet_01v8 0.42 0.15 ok1     det        vss}
        {xiq1_p  pfet_01v8 0.84 0.15 ok1     det        vdd}
        {xns_n1  nfet_01v8 0.84 0.15 set_b   ok1        ns1}
        {xns_n2  nfet_01v8 0.84 0.15 ns1     regulating ns2}
        {xns_n3  nfet_01v8 0.84 0.15 ns2     en         vss}
        {xns_p1  pfet_01v8 0.84 0.15 set_b   ok1        vdd}
        {xns_p2  pfet_01v8 0.84 0.15 set_b   regulating vdd}
        {xns_p3  pfet_01v8 0.84 0.15 set_b   en         vdd}
        {xnc_n1  nfet_01v8 0.84 0.15 clear   ok1        nc1}
        {xnc_n2  nfet_01v8 0.84 0.15 nc1     en         vss}
        {xnc_p1  pfet_01v8 0.84 0.15 clear   ok1        vdd}
        {xnc_p2  pfet_01v8 0.84 0.15 clear   en         vdd}
        {xic_n   nfet_01v8 0.42 0.15 clear_b clear      vss}
        {xic_p   pfet_01v8 0.84 0.15 clear_b clear      vdd}
        {xlq_n1  nfet_01v8 0.84 0.15 held    set_b      nq1}
        {xlq_n2  nfet_01v8 0.84 0.15 nq1     held_b     vss}
        {xlq_p1  pfet_01v8 0.84 0.15 held    set_b      vdd}
        {xlq_p2  pfet_01v8 0.84 0.15 held    held_b     vdd}
        {xlb_n1  nfet_01v8 0.84 0.15 held_b  clear_b    nb1}
        {xlb_n2  nfet_01v8 0.84 0.15 nb1     held       vss}
        {xlb_p1  pfet_01v8 0.84 0.15 held_b  clear_b    vdd}
        {xlb_p2  pfet_01v8 0.84 0.15 held_b  held       vdd}
        {xc_hq   nfet_01v8 2    2    vss     held       vss}
        {xc_hb   pfet_01v8 2    2    vdd     held_b     vdd}
        {xird_n  nfet_01v8 0.42 0.15 ready   held_b     vss}
        {xird_p  pfet_01v8 0.84 0.15 ready   held_b     vdd}
    }]
}

# Trim DAC switches, each bit's units to o1 or d1, and the half-step unit to
# d1 in TEST and to o1 otherwise
proc draw_dac_switches {x} {
    set devices {}
    foreach bit {5 4 3 2 1 0} {
        lappend devices [list xm_o$bit nfet_01v8 0.42 0.15 o1 trim$bit b$bit]
        lappend devices [list xm_d$bit nfet_01v8 0.42 0.15 d1 trim${bit}_b b$bit]
    }
    lappend devices {xm_hd nfet_01v8 0.42 0.15 d1  cal   bh}
    lappend devices {xm_hv nfet_01v8 0.42 0.15 o1  cal_b bh}
    return [mos_list $x $devices]
}

# One row of the trim DAC's unit array, then a share of the root diode. Each
# entry of the map is a unit of W/L unit_w/unit_l: a bit number, h and g for
# the upper and lower device of the half-step unit, or d for a dummy.
proc draw_unit_row {x unit_w unit_l units root_units root_w} {
    global row_index
    set column 0
    foreach unit $units {
        set source vss
        switch -- $unit {
            d       {set drain vss; set gate vss}
            h       {set drain bh;  set gate vbase; set source hs}
            g       {set drain hs;  set gate vbase}
            default {set drain b$unit; set gate vbase}
        }
        set x [mos xm_unit_${row_index}_$column nfet_01v8 $unit_w $unit_l $x \
                   $drain $gate $source]
        incr column
    }
    for {set k 0} {$k < $root_units} {incr k} {
        set x [mos xm_root_${row_index}_$k nfet_01v8 $root_w $unit_l $x \
                   vbase vbase vss]
    }
    return $x
}

# Every bit is point-symmetric about the centre of the 8 x 8 core, bit 5 on
# a checkerboard, so bits 5 to 1 share one centroid. Bit 0 and the
# half-step unit are a symmetric pair. A ring of dummies surrounds the core;
# one place of the ring holds the half-step unit's lower device.
set dac_map {
    {d d d d g d d d d d}
    {d 5 4 5 4 5 4 5 4 d}
    {d 4 5 4 5 4 5 4 5 d}
    {d 5 3 5 3 5 3 5 3 d}
    {d 2 5 1 5 0 5 2 5 d}
    {d 5 2 5 h 5 1 5 2 d}
    {d 3 5 3 5 3 5 3 5 d}
    {d 5 4 5 4 5 4 5 4 d}
    {d 4 5 4 5 4 5 4 5 d}
    {d d d d d d d d d d}
}

# One row of matched devices drawn in units. Each entry of the pattern is a
# key of the nets dictionary, whose value is {drain gate source}, or d for a
# dummy tied to the body.
proc draw_matched {x prefix type w l pattern nets} {
    global row_index
    set rail [expr {[string match p* $type] ? "vdd" : "vss"}]
    dict set nets d [list $rail $rail $rail]
    set k 0
    foreach unit $pattern {
        lassign [dict get $nets $unit] drain gate source
        set x [mos ${prefix}_${row_index}_$k $type $w $l $x $drain $gate $source]
        incr k
    }
    return $x
}

# Half of the OTA's input pair in common centroid, then other devices. The
# pair is two devices in series on each side, W/L pair_w/pair_l a unit.
proc draw_pair {x pattern pair_w pair_l nets devices} {
    set x [draw_matched $x xm_i nfet_01v8 $pair_w $pair_l $pattern $nets]
    return [mos_list [expr {$x + 2.0}] $devices]
}

# Half of the OTA's loads in common centroid, then other devices
proc draw_loads {x pattern load_w load_l devices} {
    set x [draw_matched $x xm_l pfet_01v8 $load_w $load_l $pattern \
               {a {d1 d1 vdd} b {o1 d1 vdd}}]
    return [mos_list [expr {$x + 2.0}] $devices]
}

# R2 and R1 interdigitated as R2 R1 R2, repeated once per R1 unit, a dummy
# at each end. R1 has r1_units segments and R2 twice as many.
proc draw_delta_resistors {x length r1_units} {
    set count [expr {3 * $r1_units + 2}]
    res_array xr_delta $length $count $x
    segment_dummy xr_delta 0
    segment_dummy xr_delta [expr {$count - 1}]
    set r1 [list nb]
    for {set k 1} {$k < $r1_units} {incr k} {lappend r1 r1_$k}
    lappend r1 ne8
    set r2 [list vptat]
    for {set k 1} {$k < 2 * $r1_units} {incr k} {lappend r2 r2_$k}
    lappend r2 vss
    set k1 0
    set k2 0
    for {set group 0} {$group < $r1_units} {incr group} {
        set first [expr {1 + 3 * $group}]
        foreach {index chain counter} [list $first r2 k2  [expr {$first + 1}] r1 k1 \
                                             [expr {$first + 2}] r2 k2] {
            set nodes [set $chain]
            set k [set $counter]
            # alternate the ends so that both stubs of a chain node go one way
            set ends [expr {$k % 2 == 0 ? {bottom top} : {top bottom}}]
            segment_pin xr_delta $index [lindex $ends 0] [lindex $nodes $k]
            segment_pin xr_delta $index [lindex $ends 1] [lindex $nodes [expr {$k + 1}]]
            set $counter [expr {$k + 1}]
        }
    }
    global row_left device_gap
    return [expr {$row_left + $device_gap}]
}

# Base resistors as two segments each, A B B A, a dummy at each end
proc draw_base_resistors {x length} {
    res_array xr_base $length 6 $x
    segment_dummy xr_base 0
    segment_dummy xr_base 5
    segment_pin xr_base 1 bottom bu
    segment_pin xr_base 1 top    rbu_m
    segment_pin xr_base 4 top    rbu_m
    segment_pin xr_base 4 bottom vbase
    segment_pin xr_base 2 bottom b8
    segment_join xr_base 2 top
    segment_pin xr_base 3 bottom vbase
    global row_left device_gap
    return [expr {$row_left + $device_gap}]
}

# pnp array of four 3x3 blocks in a row, a unit of A at each block's centre,
# inside a ring of dummies. Rows 1 to 3 hold the pair; each takes its own x
# for the emitter and base stubs, which pass over the rows beside it on met2.
proc draw_pnp {x} {
    global row_base
    set pitch 7.7
    set emitter_x {- 2.2 3.35 4.5 -}
    set base_x    {- 1.2 2.725 3.975 -}
    set dummy 0
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 14} {incr column} {
            set x_unit [expr {$x + $column * $pitch}]
            set y_unit [expr {$row_base + $row * $pitch}]
            if {$row == 0 || $row == 4 || $column == 0 || $column == 13} {
                pnp_dummy xq_d$dummy $x_unit $y_unit
                incr dummy
                continue
            }
            set centre [expr {$row == 2 && $column % 3 == 2}]
            set emitter [expr {$centre ? "na" : "ne8"}]
            set base    [expr {$centre ? "bu" : "b8"}]
            pnp xq_${row}_$column $x_unit $y_unit $emitter $base \
                [lindex $emitter_x $row] [lindex $base_x $row]
        }
    }
    global row_left device_gap
    return [expr {$row_left + $device_gap}]
}

# MIM capacitors from a list of {instance w l top bottom}
proc draw_capacitors {x capacitors} {
    foreach capacitor $capacitors {
        lassign $capacitor instance w l top bottom
        set x [mim $instance $w $l $x $top $bottom]
    }
    return $x
}

# -----------------------------------------------------------------------------
# Channel routing
# -----------------------------------------------------------------------------

# The amplifier's high-impedance nodes and the control lines that switch
# while it integrates are kept apart. A cc_en_b spine 4 um from d1 coupled
# 8.6 fF into it, which on entering TEST put a step of several millivolts on
# the load's gate and moved the search by seven codes. cc_en beside vstr
# (12.3 fF) pulled vstr down 81 mV on entering TEST, and vstr took vptat
# 5 % down through 13.4 fF, so both are quiet nets too.
set quiet_nets     {d1 o1 inp inn na nb nc nz tail bh ota_out pg vstr vptat}
set switching_nets {cal cal_b cc_en cc_en_b det ok1 en en_b
                    trim5 trim4 trim3 trim2 trim1 trim0
                    trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b}
set quiet_gap      10.0

proc spine_gap {net other} {
    global quiet_gap spine_pitch
    return [expr {[separated $net $other] ? $quiet_gap : $spine_pitch}]
}

proc separated {net other} {
    global quiet_nets switching_nets
    return [expr {($net in $quiet_nets && $other in $switching_nets) ||
                  ($net in $switching_nets && $other in $quiet_nets)}]
}

# Tracks a channel needs, with room for an empty track between every quiet
# net and a switching one that the track order puts beside it
proc channel_tracks {nets} {
    global quiet_nets switching_nets
    set quiet 0
    set switching 0
    foreach net $nets {
        if {$net in $quiet_nets} {incr quiet}
        if {$net in $switching_nets} {incr switching}
    }
    if {$quiet == 0 || $switching == 0} {
        return [llength $nets]
    }
    return [expr {[llength $nets] + 2 * min($quiet, $switching)}]
}

# Spines run over the rows, each near the middle of its own pins, clear of
# every other spine it would run beside and of the capacitors' top plates.
proc place_spines {spines channels_of} {
    global pins spine_x channel_y channel_top spine_pitch keep_out extent_right
    foreach entry $pins {
        dict lappend pin_x [lindex $entry 0] [lindex $entry 1]
    }
    set placed {}
    foreach net $spines {
        set indices [lsort -integer [dict keys [dict get $channels_of $net]]]
        set y_low  $channel_y([lindex $indices 0])
        set y_high $channel_top([lindex $indices end])
        set xs [dict get $pin_x $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set centre [expr {round($centre / $spine_pitch) * $spine_pitch}]
        for {set step 0} {$step < 2000} {incr step} {
            set offset [expr {($step + 1) / 2 * $spine_pitch}]
            set x [expr {$step % 2 ? $centre + $offset : $centre - $offset}]
            if {$x < 1.0 || $x > $extent_right} continue
            set free 1
            foreach other $placed {
                lassign $other x_other low_other high_other net_other
                set gap [spine_gap $net $net_other]
                if {abs($x - $x_other) < $gap - 0.001 &&
                    $y_low < $high_other && $low_other < $y_high} {
                    set free 0
                    break
                }
            }
            foreach region $keep_out {
                lassign $region x1 y1 x2 y2
                if {$x > $x1 - 1.0 && $x < $x2 + 1.0 && $y_low < $y2 && $y1 < $y_high} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        if {!$free} {
            error "no room for the spine of $net"
        }
        set spine_x($net) $x
        lappend placed [list $x $y_low $y_high $net]
    }
}

# Each net of a channel gets a track of its own. Nets reached only from below
# take the lowest tracks and those reached only from above the highest, so
# that an up stub and a down stub side by side never overlap. A net seen in
# more than one channel, and every port, runs on to a met4 spine.
proc channel_of {entry} {
    lassign $entry net x y index direction
    return [expr {$direction eq "up" ? $index + 1 : $index}]
}

# Order the nets reached from both sides so that where an up stub of one
# passes a down stub of another, the first one's track is the lower.
proc order_both {nets entries} {
    set below {}
    foreach up $entries {
        lassign $up net_up x_up y_up index_up direction_up
        if {$direction_up ne "up" || $net_up ni $nets} continue
        foreach down $entries {
            lassign $down net_down x_down y_down index_down direction_down
            if {$direction_down ne "down" || $net_down ni $nets} continue
            if {$net_up eq $net_down || abs($x_up - $x_down) >= 0.6} continue
            dict lappend below $net_down $net_up
        }
    }
    set ordered {}
    while {[llength $ordered] < [llength $nets]} {
        set placed 0
        foreach net $nets {
            if {$net in $ordered} continue
            set ready 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {$other ni $ordered} {set ready 0}
                }
            }
            if {$ready} {
                lappend ordered $net
                set placed 1
            }
        }
        if {!$placed} {
            error "crossing stubs that no track order can separate: $nets"
        }
    }
    return $ordered
}

proc route {} {
    global pins channel_y ports extent_right track_pitch track_width stub_width
    global spine_pitch spine_width channel_gap spine_x

    foreach entry $pins {
        set index [channel_of $entry]
        dict lappend by_channel $index $entry
        dict set channels_of [lindex $entry 0] $index 1
    }

    set spines {}
    dict for {net seen} $channels_of {
        if {[dict size $seen] > 1 || $net in $ports} {
            lappend spines $net
        }
    }
    place_spines $spines $channels_of

    dict for {index entries} $by_channel {
        set y0 $channel_y($index)
        set from_below [unique_nets $entries up]
        set from_above [unique_nets $entries down]
        set low {}
        set both {}
        set high {}
        foreach net $from_below {
            if {$net in $from_above} {lappend both $net} else {lappend low $net}
        }
        foreach net $from_above {
            if {$net ni $from_below} {lappend high $net}
        }
        set nets [concat $low [order_both $both $entries] $high]

        set track 0
        set previous ""
        foreach net $nets {
            if {$previous ne "" && [separated $net $previous]} {
                incr track
            }
            set previous $net
            set y_track [expr {$y0 + $channel_gap / 2.0 + $track * $track_pitch}]
            set x_low  1e9
            set x_high -1e9
            set x_via  -1e9
            foreach entry [lsort -real -index 1 $entries] {
                lassign $entry pin_net x y
                if {$pin_net ne $net} continue
                if {$x < $x_low} {set x_low $x}
                if {$x > $x_high} {set x_high $x}
                rect m2 [expr {$x - $stub_width / 2.0}] [expr {min($y, $y_track)}] \
                        [expr {$x + $stub_width / 2.0}] [expr {max($y, $y_track)}]
                # stubs of one net closer than a via pitch share one via2
                if {$x - $x_via < 0.8} {
                    rect m2 $x_via [expr {$y_track - 0.19}] $x [expr {$y_track + 0.19}]
                } else {
                    via2_at $x $y_track
                    set x_via $x
                }
            }
            if {[info exists spine_x($net)]} {
                set x_low  [expr {min($x_low, $spine_x($net))}]
                set x_high [expr {max($x_high, $spine_x($net))}]
                via3_at $spine_x($net) $y_track
                dict lappend spine_rows $net $y_track
            }
            rect m3 [expr {$x_low - 0.35}] [expr {$y_track - $track_width / 2.0}] \
                    [expr {$x_high + 0.35}] [expr {$y_track + $track_width / 2.0}]
            incr track
        }
    }

    foreach net $spines {
        set rows [lsort -real [dict get $spine_rows $net]]
        set x $spine_x($net)
        set y_top [expr {[lindex $rows end] + 0.3}]
        rect m4 [expr {$x - $spine_width / 2.0}] [expr {[lindex $rows 0] - 0.3}] \
                [expr {$x + $spine_width / 2.0}] $y_top
        if {$net in $ports} {
            set_box [expr {$x - $spine_width / 2.0}] [expr {$y_top - 0.5}] \
                    [expr {$x + $spine_width / 2.0}] $y_top
            label $net c metal4
            select area labels
            port make
            select clear
        }
    }
    puts "spines: [llength $spines]"
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

set y 0.0
set y [row control  $y {draw_control 0.0}]
set y [row startup  $y {draw_startup 0.0}]
set y [row ready_0  $y {draw_ready_comparator 0.0}]
set y [row ready_1  $y {draw_ready_latch 0.0}]
set y [row switches $y {draw_dac_switches 0.0}]
set k 0
foreach units $dac_map {
    set y [row dac_$k $y [list draw_unit_row 0.0 2.5 8 $units 5 10]]
    incr k
}

set y [row pair_0   $y {
    draw_pair 0.0 {d a b b a d} 10 20 {a {d1 inn sa_i} b {o1 inp sb_i}} {
        {xm_tail_0 nfet_01v8 24 10   tail    nbias vss}
        {xsb_n     nfet_01v8 1  0.15 inp     cal_b nb}
        {xsa_n     nfet_01v8 1  0.15 inp     cal   na}
        {xsn_n     nfet_01v8 1  0.15 inn     vdd   na}
        {xcc_n     nfet_01v8 0.42 0.15 nz      cc_en nc}
    }
}]
set y [row pair_1   $y {
    draw_pair 0.0 {d b a a b d} 10 20 {a {sa_i inn tail} b {sb_i inp tail}} {
        {xm_tail_1 nfet_01v8 24 10   tail    nbias vss}
        {xm_nb     nfet_01v8 3  10   nbias   nbias vss}
        {xm_2n     nfet_01v8 16 10   ota_out nsink vss}
    }
}]
set y [row loads_0  $y {
    draw_loads 0.0 {d a b b a b a a b d} 20 10 {
        {xm_2p_0   pfet_01v8 18 10   ota_out o1      vdd}
        {xm_2p_1   pfet_01v8 18 10   ota_out o1      vdd}
        {xm_2p_2   pfet_01v8 18 10   ota_out o1      vdd}
        {xsb_p     pfet_01v8 1  0.15 inp     cal     nb}
        {xsa_p     pfet_01v8 1  0.15 inp     cal_b   na}
        {xsn_p     pfet_01v8 1  0.15 inn     vss     na}
        {xcc_p     pfet_01v8 0.42 0.15 nz      cc_en_b nc}
    }
}]
set y [row loads_1  $y {
    draw_loads 0.0 {d b a a b a b b a d} 20 10 {
        {xm_2p_3   pfet_01v8 18 10   ota_out o1      vdd}
        {xm_2p_4   pfet_01v8 18 10   ota_out o1      vdd}
        {xm_2p_5   pfet_01v8 18 10   ota_out o1      vdd}
        {xm_feed   pfet_01v8 2.4 10  vbase   d1      vdd}
    }
}]
set copy_nets {
    a {na pg sa}  b {nb pg sb}  v {dv pg sv}  p {dp pg sp}  n {dn pg sn}
}
set y [row copies_0 $y {
    set x [draw_matched 0.0 xm_cp pfet_01v8 20 10 {d a b v p n n p v b a d} $copy_nets]
    mos_list [expr {$x + 2.0}] {
        {xm_r  pfet_01v8     16 2 nbias    pg    sr}
        {xmc_v pfet_01v8_lvt 5  2 vptat    vbase dv}
        {xmc_p pfet_01v8_lvt 5  2 ichain_p vbase dp}
    }
}]
set y [row copies_1 $y {
    set x [draw_matched 0.0 xm_cp pfet_01v8 20 10 {d n p v b a a b v p n d} $copy_nets]
    mos_list [expr {$x + 2.0}] {
        {xm_l  pfet_01v8     16 2 vstr     pg    sl}
        {xmc_n pfet_01v8_lvt 5  2 ichain_n vbase dn}
    }
}]
set y [row snakes_0 $y {
    draw_snakes 0.0 10 {
        {xrs_a1 vdd   sa_m  1507}  {xrs_a2 sa_m  sa    1507}
        {xrs_b1 vdd   sb_m  1507}  {xrs_b2 sb_m  sb    1507}
        {xrs_v1 vdd   sv_m  1507}  {xrs_v2 sv_m  sv    1507}
        {xrs_p1 vdd   sp_m  1507}  {xrs_p2 sp_m  sp    1507}
        {xrs_n1 vdd   sn_m  1507}  {xrs_n2 sn_m  sn    1507}
        {xrs_r1 vdd   sr_1  1507}  {xrs_r2 sr_1  sr_2  1507}
        {xrs_r3 sr_2  sr_3  1507}  {xrs_r4 sr_3  sr_4  1507}
        {xrs_r5 sr_4  sr_5  1507}  {xrs_r6 sr_5  sr_6  1507}
        {xrs_r7 sr_6  sr_7  1507}  {xrs_r8 sr_7  sr    1507}
        {xrsk_1 nbias nsk_m 1507}  {xrsk_2 nsk_m nsink 1507}
    }
}]
set y [row snakes_1 $y {
    draw_snakes 0.0 10 {
        {xrs_l1 vdd   sl_1  1507}  {xrs_l2 sl_1  sl_2  1507}
        {xrs_l3 sl_2  sl_3  1507}  {xrs_l4 sl_3  sl_4  1507}
        {xrs_l5 sl_4  sl    1507}
        {xrdt1  vstr  rdt1  1507}  {xrdt2  rdt1  rdt2  1507}
        {xrdt3  rdt2  rdt3  1507}  {xrdt4  rdt3  rdt4  1507}
        {xrdt5  rdt4  rdt5  1507}  {xrdt6  rdt5  rdt6  1507}
        {xrdt7  rdt6  rdt7  1507}  {xrdt8  rdt7  rdt8  1507}
        {xrdt9  rdt8  rdt9  1507}  {xrdt10 rdt9  rdt10 1507}
        {xrdt11 rdt10 rdt11 1507}  {xrdt12 rdt11 rdt12 1507}
        {xrdt13 rdt12 rdt13 1507}  {xrdt14 rdt13 vss   1507}
        {xrz    o1    nz    1004}
    }
}]
set y [row core     $y {
    set x [draw_delta_resistors 0.0 134.2 4]
    set x [draw_base_resistors $x 137.5]
    set x [draw_pnp $x]
    draw_capacitors [expr {$x + 4.0}] {
        {xcc      59 59 nc  ota_out}
        {xc_boost 22 22 o1  nsink}
        {xc_su    10 10 det vdd}
        {xc_pc    14 14 pcg vss}
    }
}]
last_channel $y

route

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "ptat_core bbox (um): [lmap value [select bbox] {um $value}]"
select clear
gds write ptat_core.gds
quit -noprompt
