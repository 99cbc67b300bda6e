# osc_core layout: comparator pair, timing capacitor array, reset switches, VREF decoupling

# Comparator sizes. They must agree with xschem/comparator.sch, which the check
# below reads from its netlist. A row is one generator instance with its
# fingers listed left to right (w and l per finger). The dummy column names
# the devices at the left and right end: "-" is a dummy shorted to the row's
# end net, which LVS drops, and a name is a device of the comparator netlist
# whose gate and outer stripe go to the ring. "strap" rows join their gate
# contacts on metal 2; "out" rows are small, and each gate is brought out on
# its own. A single is a device of its own, with w per finger and ng fingers.
set rows {
    tail     pmos 8    1    {MDT2 MDT1} strap {MT1 MT2 MT3 MT4 MT5 MT6 MT7}
    quad1    pmos 6    0.39 {MDQ MDQ}   strap {M1A M1A M1A M1A M2A M2A M2A M2A}
    quad2    pmos 6    0.39 {MDQ MDQ}   strap {M2B M2B M2B M2B M1B M1B M1B M1B}
    ref      nmos 1.25 2.25 {- -}       strap {M3 M3 M4 M4}
    out_ef   nmos 0.7  2.25 {- -}       strap {M6A M6A M5B M5B}
    out_ab   nmos 0.7  2.25 {- -}       strap {M5A M5A M6B M6B}
    load     pmos 0.5  0.75 {MDL MDL}   strap {M7 M7 M8 M8 M10 M10 M9 M9}
    regen_n  nmos 0.3  0.35 {}          out   {M11 M12}
    regen_p  pmos 0.15 0.13 {}          out   {M13 M22 M23 M14}
    buffer_p pmos 0.8  0.13 {}          out   {M16 M15}
    buffer_n nmos 0.3  0.26 {}          out   {M17 M18}
    output_n nmos 0.3  0.13 {}          out   {M25 M24}
}
set singles {
    MTS pmos 5   0.13 4
    M20 nmos 0.5 2.25 1
    M21 nmos 0.5 2.25 1
    M19 pmos 0.6 0.13 1
}

# Distance from the devices to their own ring, where it differs from 0.32 um
# (strap rows) or 0.8 um (out rows). regen_p and output_n take their gates
# at two heights. The wide gate contacts of the quad and the mirrors sit
# further from the ring, which takes about 1 fF off each of D1 and D2 and
# 0.3 fF off INP.
array set ring_gap {
    regen_p 1.35  output_n 1.35
    quad1 0.7  quad2 0.7  ref 0.7  out_ef 0.7  out_ab 0.7
}

# Source and drain vias of the tall devices cover only the middle of each
# stripe (percent), where the straps cross. Metal 2 over the full stripes
# added about 6 fF to TAIL and 5 fF to TAILS.
array set via_cover {tail 30 quad1 60 quad2 60 MTS 30}

# Core devices outside the comparator
set switch_size {1 0.13}
set timing_unit 16
set decap_unit 29

set netlist build/netlist/comparator.spice
set gds_out build/layout/osc_core.gds

# Device nets and sizes from the comparator netlist
proc read_netlist {path} {
    global device
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\s+(.*)$} \
                $line -> name drain gate source body type params]} continue
        foreach key {w l ng} {
            regexp "(?:^|\\s)$key=(\[0-9.e+-\]+)(u?)" $params -> value unit
            set $key [expr {$unit eq "u" ? $value : $value * 1e6}]
        }
        set device($name) [list $drain $gate $source ${type}mos $w $l $ng]
    }
    close $file
}

proc check_sizes {} {
    global device rows singles
    foreach {row type w l dummies gates fingers} $rows {
        foreach name [concat $fingers [lsearch -all -inline -not $dummies -]] {
            dict incr count $name
            dict set drawn $name [list $type $w $l]
        }
    }
    foreach {name type w l ng} $singles {
        dict set count $name $ng
        dict set drawn $name [list $type $w $l]
    }
    foreach name [lsort [array names device]] {
        lassign $device($name) drain gate source ntype nw nl nng
        if {![dict exists $drawn $name]} {
            error "layout: $name of the comparator netlist is not drawn"
        }
        lassign [dict get $drawn $name] type w l
        set total [expr {$w * [dict get $count $name]}]
        if {$type ne $ntype || abs($total - $nw) > 1e-3 || abs($l - $nl) > 1e-3} {
            error "layout: $name is $ntype w=${nw}u l=${nl}u in the netlist, drawn $type w=${total}u l=${l}u"
        }
        dict unset drawn $name
    }
    if {[dict size $drawn] > 0} {
        error "layout: [dict keys $drawn] drawn but not in the comparator netlist"
    }
}

# Painting, in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# One via of the kit's own drawing procedures, centred at x y. They work in
# internal units, so the units are switched around the call.
proc via {level x y {width 0.2} {height 0.2}} {
    units internal
    box values [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um \
        [expr {$x + $width / 2.0}]um [expr {$y + $height / 2.0}]um
    sg13g2::via${level}_draw
    units microns
}

# Vias from metal "from" up to metal "to", with landing pads large enough for
# the minimum metal area in between
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $level $x $y
    }
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Device names for the layout picture, in the coordinates of the cell being
# drawn
proc note {text x y} {
    lappend ::notes($::current_cell) [list $text $x $y]
}

proc edit {cell} {
    set ::current_cell $cell
    load $cell
}

# Generated cells, one per parameter set, with their label positions
proc generate {gen args} {
    global generated labels
    set key [list $gen {*}$args]
    if {[info exists generated($key)]} {return $generated($key)}
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    set generated($key) $cell
    load $cell
    for {set port [port first]} {$port != -1} {set port [port $port next]} {
        set name [port $port name]
        findlabel $name
        set labels($cell,$name) [lrange [box values] 0 1]
    }
    select top cell
    set labels($cell,bbox) [box values]
    load $::current_cell
    return $cell
}

# Place a cell centred at x y; flip mirrors it about the x axis
proc place {name cell x y {flip 0}} {
    global instance
    getcell $cell [expr {$flip ? "v" : "0"}] child 0 0 parent ${x}um ${y}um
    identify $name
    set instance($name) [list $cell $x $y $flip]
}

proc pin {name label} {
    global instance labels
    lassign $instance($name) cell x y flip
    lassign $labels($cell,$label) lx ly
    return [list [expr {$x + $lx}] [expr {$flip ? $y - $ly : $y + $ly}]]
}

proc px {name label} {lindex [pin $name $label] 0}
proc py {name label} {lindex [pin $name $label] 1}

# Edges of a placed cell, and the side of its gate contacts (+1 up, -1 down)
proc extent {name} {
    global instance labels
    lassign $instance($name) cell x y flip
    lassign $labels($cell,bbox) x1 y1 x2 y2
    if {$flip} {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc pad_side {name} {
    global instance
    expr {[lindex $instance($name) 3] ? -1 : 1}
}

# Ring line on the side away from the gate contacts
proc far_ring {name} {py $name B}

proc row_spec {name} {
    foreach {row type w l dummies gates fingers} $::rows {
        if {$row eq $name} {return [list $type $w $l $dummies $gates $fingers]}
    }
    error "layout: no row $name"
}

proc gate_length {name} {
    foreach {dev type w l ng} $::singles {
        if {$dev eq $name} {return $l}
    }
    return [lindex [row_spec $name] 2]
}

# Stripe nets of a row of fingers: each finger is turned so that it shares
# its stripes with its neighbours
proc stripe_nets {name fingers} {
    global device
    foreach start {0 1} {
        set nets {}
        foreach dev $fingers {
            lassign $device($dev) drain gate source
            if {$nets eq ""} {
                set nets [expr {$start ? [list $drain $source] : [list $source $drain]}]
            } elseif {[lindex $nets end] eq $source} {
                lappend nets $drain
            } elseif {[lindex $nets end] eq $drain} {
                lappend nets $source
            } else {
                set nets {}
                break
            }
        }
        if {$nets ne ""} {return $nets}
    }
    error "layout: the fingers of row $name share no diffusion"
}

# Outer stripe net of a row's end dummy. A named dummy must share its drain
# with the end stripe of the row, and its gate with its source, which the
# gate contact reaches on metal 2.
proc dummy_net {row dummy end_net} {
    global device
    if {$dummy eq "-"} {return $end_net}
    lassign $device($dummy) drain gate source
    if {$drain ne $end_net || $gate ne $source} {
        error "layout: dummy $dummy of row $row is $drain $gate $source, the row ends on $end_net"
    }
    return $source
}

# Rows: one generator instance with its own guard ring, placed with its top
# edge at y. Stripe k lies between fingers k-1 and k.
proc make_row {name x top flip} {
    global device row_nets row_gates ring_gap
    lassign [row_spec $name] type w l dummies style fingers
    set nets [stripe_nets $name $fingers]
    set gates {}
    foreach dev $fingers {lappend gates [lindex $device($dev) 1]}
    if {$dummies ne ""} {
        set fingers [list [lindex $dummies 0] {*}$fingers [lindex $dummies 1]]
        set nets [list [dummy_net $name [lindex $dummies 0] [lindex $nets 0]] {*}$nets \
            [dummy_net $name [lindex $dummies 1] [lindex $nets end]]]
        set gates [list {} {*}$gates {}]
    }
    set nf [llength $fingers]
    if {$style eq "strap"} {
        set gap [expr {[info exists ring_gap($name)] ? $ring_gap($name) : 0.32}]
        set cell [generate sg13_lv_$type w $w l $l nf $nf guard 1 botc 0 set_y_to_guard $gap \
            {*}[cover $name]]
    } else {
        set gap [expr {[info exists ring_gap($name)] ? $ring_gap($name) : 0.8}]
        set cell [generate sg13_lv_$type w $w l $l nf $nf guard 1 botc 0 \
            set_y_to_guard $gap viagate 0]
    }
    lassign $::labels($cell,bbox) x1 y1 x2 y2
    place $name $cell $x [expr {$top - ($y2 - $y1) / 2.0}] $flip

    # names for the picture: a run of single devices as first-last, close
    # ones as one label in their order, the others each at its centroid
    set devices {}
    foreach dev $fingers {if {$dev ni $dummies} {lappend devices $dev}}
    set devices [lsort -dictionary -unique $devices]
    if {[llength $devices] > 4 && [llength $devices] == $nf - [llength $dummies]} {
        note "[lindex $devices 0]-[lindex $devices end]" $x [centre_y $name]
    } else {
        set placed {}
        foreach dev $devices {
            set xs {}
            foreach i [lsearch -all $fingers $dev] {lappend xs [px $name G$i]}
            lappend placed [list $dev [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
        }
        set placed [lsort -real -index 1 $placed]
        set gap [expr {[lindex $placed 1 1] - [lindex $placed 0 1]}]
        if {$gap < 2.0} {
            note [join [lsearch -all -inline -index 0 -subindices $placed *]] $x [centre_y $name]
        } else {
            foreach item $placed {note {*}$item [centre_y $name]}
        }
    }
    set row_nets($name) $nets
    set row_gates($name) $gates

    # outer stripes of named dummies down to the ring
    foreach k [list 0 $nf] dummy $dummies {
        if {$dummy ni {"" -}} {stripe_tie $name $k}
    }

    # Narrow stripes get metal 1 and metal 2 up to the minimum areas, on the
    # side away from the gate contacts
    if {$w < 1} {
        set side [pad_side $name]
        for {set k 0} {$k <= $nf} {incr k} {
            lassign [stripe $name $k] xs ys
            stripe_pads $xs $ys $side [expr {$style eq "out"}]
        }
    }
}

proc stripe_pads {x y side metal1} {
    rect m2 [expr {$x - 0.1}] [expr {$y + $side * 0.25}] [expr {$x + 0.1}] [expr {$y - $side * 0.55}]
    if {$metal1} {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y - $side * 0.45}]
    }
}

# The generator labels every stripe but the last, which lies one pitch on
proc stripe {name k} {
    global instance labels
    set cell [lindex $instance($name) 0]
    set label [expr {$k % 2 ? "S$k" : "D$k"}]
    if {[info exists labels($cell,$label)]} {return [pin $name $label]}
    lassign [stripe $name [expr {$k - 1}]] x1 y
    set x0 [lindex [stripe $name [expr {$k - 2}]] 0]
    return [list [expr {2 * $x1 - $x0}] $y]
}

proc stripes_of {name net} {
    global row_nets
    set found {}
    for {set k 0} {$k < [llength $row_nets($name)]} {incr k} {
        if {[lindex $row_nets($name) $k] eq $net} {lappend found $k}
    }
    return $found
}

proc sx {name net} {lindex [stripe $name [lindex [stripes_of $name $net] 0]] 0}

# Gate contacts of each run of fingers on one net are joined on metal 2, on
# their outer half, because the stripe ends lie close to their inner edge. A
# dummy's contact goes to its outer stripe. Returns {net x1 x2 y} per run,
# y being the middle of the strap.
proc gate_straps {name} {
    global row_gates
    set gates $row_gates($name)
    set nf [llength $gates]
    set runs {}
    set start -1
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i < $nf ? [lindex $gates $i] : ""}]
        if {$start >= 0 && $net ne [lindex $gates $start]} {
            lassign [pin $name G$start] x1 y
            set x2 [px $name G[expr {$i - 1}]]
            set side [pad_side $name]
            rect m2 [expr {$x1 - 0.125}] [expr {$y + $side * 0.095}] \
                [expr {$x2 + 0.125}] [expr {$y + $side * 0.345}]
            lappend runs [list [lindex $gates $start] $x1 $x2 [expr {$y + $side * 0.22}]]
            set start -1
        }
        if {$start < 0 && $net ne ""} {set start $i}
    }
    if {[lindex $gates 0] eq ""} {
        dummy_tie $name 0 0
        dummy_tie $name [expr {$nf - 1}] $nf
    }
    return $runs
}

proc dummy_tie {name finger k} {
    lassign [pin $name G$finger] xg yg
    lassign [stripe $name $k] xs ys
    rect m2 [expr {min($xs - 0.1, $xg - 0.125)}] [expr {$yg - 0.145}] \
        [expr {max($xs + 0.1, $xg + 0.125)}] [expr {$yg + 0.145}]
    vwire m2 $xs $ys $yg 0.2
}

proc run_of {runs net} {
    lsearch -inline -index 0 $runs $net
}

# Metal 3 track across a row at y, with a via on every stripe of the net
proc strap {name net y {reach {}}} {
    set xs $reach
    foreach k [stripes_of $name $net] {
        set x [lindex [stripe $name $k] 0]
        via 2 $x $y
        lappend xs $x
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.2
}

# Stripes of the net carried out past the ring on metal 2, to a track at y
proc extend {name net y {reach {}}} {
    set xs $reach
    foreach k [stripes_of $name $net] {
        lassign [stripe $name $k] x ys
        vwire m2 $x $ys $y 0.2
        via 2 $x $y
        lappend xs $x
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.2
}

# Stripes of a supply net tied to the row's own ring on metal 1
proc tie {name net} {
    set yr [py $name B]
    foreach k [stripes_of $name $net] {
        lassign [stripe $name $k] x ys
        vwire m1 $x $ys $yr 0.26
    }
}

# Singles: generator devices with their own ring, placed so that the ring
# line away from the gate contact lies at y_ring. A small device has no room
# for a via on its gate contact, so the ring is drawn 0.8 um out and the gate
# takes its via between contact and ring.
proc single_cell {name} {
    global singles
    foreach {dev type w l ng} $singles {
        if {$dev eq $name} break
    }
    if {$dev ne $name} {error "layout: no single $name"}
    generate sg13_lv_$type w $w l $l nf $ng guard 1 botc 0 set_y_to_guard 0.8 viagate 0 \
        {*}[cover $name]
}

proc cover {name} {
    if {![info exists ::via_cover($name)]} {return {}}
    list viasrc $::via_cover($name) viadrn $::via_cover($name)
}

# anchor left or right puts that edge of the cell at x
proc make_single {name x y_ring flip {anchor centre}} {
    set cell [single_cell $name]
    set ring [lindex $::labels($cell,B) 1]
    lassign $::labels($cell,bbox) x1 y1 x2 y2
    if {$anchor eq "left"} {set x [expr {$x - $x1}]}
    if {$anchor eq "right"} {set x [expr {$x - $x2}]}
    place $name $cell $x [expr {$flip ? $y_ring + $ring : $y_ring - $ring}] $flip
    note $name $x [centre_y $name]
    foreach {dev type w l ng} $::singles {
        if {$dev eq $name} break
    }
    if {$w < 1} {
        foreach label {D S} {
            lassign [pin $name $label] xs ys
            stripe_pads $xs $ys [pad_side $name] 1
        }
    }
}

# Gate contact carried out on metal 1, at least as wide as the contact, to
# a via "reach" beyond it. Returns the via.
proc gate_out {name {label G} {reach 0.45}} {
    lassign [pin $name $label] x yg
    set half [expr {max(0.15, ([gate_length $name] - 0.04) / 2.0)}]
    set side [pad_side $name]
    set y [expr {$yg + $side * $reach}]
    rect m1 [expr {$x - $half}] $yg [expr {$x + $half}] [expr {$y + $side * 0.155}]
    via 1 $x $y
    return [list $x $y]
}

# Gate brought out and stacked up to metal "to", with a metal 2 landing
# pad that grows away from the device
proc gate_up {name label reach to} {
    lassign [gate_out $name $label $reach] x y
    set side [pad_side $name]
    rect m2 [expr {$x - 0.1}] [expr {$y - $side * 0.1}] [expr {$x + 0.1}] [expr {$y + $side * 0.66}]
    if {$to > 2} {stack $x $y 2 $to}
    return [list $x $y]
}

# Source tied to the ring. Its unused metal 2 is lengthened to the minimum
# area.
proc pin_tie {name label} {
    lassign [pin $name $label] x ys
    set yr [py $name B]
    rect m1 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] $yr
    vwire m2 $x $ys [expr {$ys + ($yr > $ys ? 0.5 : -0.5)}] 0.2
}

# The same for a stripe of a row
proc stripe_tie {name k} {
    lassign [stripe $name $k] x ys
    set yr [py $name B]
    rect m1 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] $yr
}

# Metal 3 track through the given xs
proc track {y args} {
    hwire m3 $y [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.2
}

# Vertical metal 4 line with a via to each track it crosses at the given ys
proc riser {x y1 y2 args} {
    vwire m4 $x $y1 $y2 0.2
    foreach y $args {via 3 $x $y}
}

proc top_of {name} {lindex [extent $name] 3}
proc bottom_of {name} {lindex [extent $name] 1}
proc left_of {name} {lindex [extent $name] 0}
proc right_of {name} {lindex [extent $name] 2}
proc centre_y {name} {lindex $::instance($name) 2}

# Comparator: tail row, input quad, NMOS mirrors and PMOS loads on the axis,
# with the regenerative stage and output buffer below them. Nets change rows
# on metal 4 risers, whose columns are fixed here. INP comes in from the top
# on the axis. The supplies and TAILS rise on the right, the bias lines and
# INN on the left.
array set column {
    INP 0.0  TAIL -3.0  F -4.5  E 4.5  D1 -7.2  D2 7.2
    TAILS 9.8  VDD 11.3  VSS 12.5
    PD -9.8  INN -11.0  VBP -12.2
}

# Supply bar from a ring line out to its riser on the right
proc supply_bar {net y {x1 0}} {
    global column
    set x $column($net)
    hwire m1 $y $x1 $x 0.16
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $x $y 1 4
}

# Diode stripe up to its own gate strap on metal 3, and on to the riser.
# The via sits a little outwards on the strap, whose metal 2 is narrower
# than the via's between two gate contacts. Returns the track's y.
proc diode {name runs net x_riser} {
    lassign [run_of $runs $net] net x1 x2 ys
    lassign [stripe $name [lindex [stripes_of $name $net] 0]] xs yc
    set y [expr {$ys + [pad_side $name] * 0.025}]
    via 2 $xs $yc
    vwire m3 $xs $yc $y 0.2
    via 2 $xs $y
    track $y $xs $x_riser
    return $y
}

# Row placed with its top edge a gap below the last one drawn
proc next_row {name gap flip} {
    global cursor
    make_row $name 0 [expr {$cursor - $gap}] $flip
    set cursor [bottom_of $name]
}

proc draw_comparator {} {
    global column cmp_pin cursor
    edit comparator

    # tail row and PD switch, gate contacts facing down, one ring line on top
    set cursor 0
    next_row tail 0 1
    set yt [centre_y tail]
    set tail_runs [gate_straps tail]
    make_single MTS [left_of tail] [far_ring tail] 1 right
    hwire m1 [py MTS G0] [px MTS G0] [px MTS G3] 0.16
    lassign [gate_out MTS G1] x_pdvia y_pdvia
    foreach label {S1 S3} {pin_tie MTS $label}
    set y_tails [expr {$yt + 0.8}]
    set y_tail [expr {$yt - 0.8}]
    set x_d4 [expr {2 * [px MTS S3] - [px MTS D2]}]
    foreach x [list [px MTS D0] [px MTS D2] $x_d4] {via 2 $x $y_tails}
    strap tail TAILS $y_tails [list [px MTS D0] $column(TAILS)]
    strap tail TAIL $y_tail [list $column(TAIL)]
    supply_bar VDD [far_ring tail] [px MTS D0]

    # VBP and PD tracks under the tail row
    set y_vbp [expr {$cursor - 0.5}]
    set y_pd [expr {$y_vbp - 0.5}]
    lassign [run_of $tail_runs VBP] net x1 x2 yv
    vwire m2 $x1 $yv $y_vbp 0.2
    via 2 $x1 $y_vbp
    track $y_vbp $column(VBP) $x1
    vwire m2 $x_pdvia $y_pdvia $y_pd 0.2
    via 2 $x_pdvia $y_pd
    track $y_pd [expr {$x_pdvia + 0.2}] $column(PD)
    set cursor $y_pd

    # input quad: M1A and M1B on one diagonal, M2A and M2B on the other
    next_row quad1 0.6 1
    set y_b [expr {$cursor - 0.5}]
    next_row quad2 1.0 0
    set yq1 [centre_y quad1]
    set yq2 [centre_y quad2]
    strap quad1 TAIL $yq1 [list $column(TAIL)]
    strap quad1 D1 [expr {$yq1 + 1.3}] [list $column(D1)]
    strap quad1 D2 [expr {$yq1 - 1.3}] [list $column(D2)]
    strap quad2 TAIL $yq2 [list $column(TAIL)]
    strap quad2 D2 [expr {$yq2 - 1.3}] [list $column(D2)]
    strap quad2 D1 [expr {$yq2 + 1.3}] [list $column(D1)]
    supply_bar VDD [far_ring quad1]
    supply_bar VDD [far_ring quad2]

    # INP and INN: each diagonal pair meets its track in the middle channel,
    # one unit by a short and one by a long stub. The tracks mirror each other
    # about the channel, and the two long stubs lie one finger apart.
    set y_inp [expr {$y_b + 0.35}]
    set y_inn [expr {$y_b - 0.35}]
    set y_strap1 [lindex [gate_straps quad1] 0 3]
    set y_strap2 [lindex [gate_straps quad2] 0 3]
    set stubs [list \
        INP [px quad1 G3] $y_strap1 $y_inp \
        INN [px quad2 G3] $y_strap2 $y_inn \
        INN [px quad1 G6] $y_strap1 $y_inn \
        INP [px quad2 G7] $y_strap2 $y_inp]
    set reach(INP) [list $column(INP)]
    set reach(INN) [list $column(INN)]
    foreach {net x y1 y2} $stubs {
        vwire m2 $x $y1 $y2 0.2
        via 2 $x $y2
        lappend reach($net) $x
    }
    track $y_inp {*}$reach(INP)
    track $y_inn {*}$reach(INN)

    # NMOS mirrors: the diodes, then the E and F outputs with their gates
    # down, then the A and B outputs with their gates up, so that both output
    # rows share one channel for their gates
    next_row ref 1.5 0
    tie ref VSS
    set runs [gate_straps ref]
    foreach net {D1 D2} {
        set hook($net) [list [diode ref $runs $net $column($net)]]
    }
    supply_bar VSS [far_ring ref]

    next_row out_ef 0 1
    tie out_ef VSS
    set ef_runs [gate_straps out_ef]
    supply_bar VSS [far_ring out_ef]
    next_row out_ab 0.4 0
    tie out_ab VSS
    set ab_runs [gate_straps out_ab]
    supply_bar VSS [far_ring out_ab]

    # D2 reaches the left strap of out_ef over the right one, D1 the right
    # strap on a track below it, and each reaches its own out_ab strap
    lassign [run_of $ef_runs D2] net x1 x2 y_ef
    via 2 $x2 $y_ef
    track $y_ef $x2 $column(D2)
    lappend hook(D2) $y_ef
    lassign [run_of $ef_runs D1] net x1 x2 y_ef
    set y_cross [expr {$y_ef - 0.5}]
    vwire m2 $x1 $y_ef $y_cross 0.2
    via 2 $x1 $y_cross
    track $y_cross $x1 $column(D1)
    lappend hook(D1) $y_cross
    foreach net {D1 D2} {
        lassign [run_of $ab_runs $net] net x1 x2 y_ab
        set x [expr {$net eq "D1" ? $x2 : $x1}]
        via 2 $x $y_ab
        track $y_ab $x $column($net)
        lappend hook($net) $y_ab
    }

    # E and F out to their risers
    foreach net {E F} {
        set x [sx out_ef $net]
        set y [centre_y out_ef]
        via 2 $x $y
        track $y $x $column($net)
        set hook($net) [list $y]
    }

    # PMOS loads, gates up, with TAILS carried out below the row
    next_row load 0.8 0
    set load_runs [gate_straps load]
    foreach net {F E} {
        lappend hook($net) [diode load $load_runs $net $column($net)]
    }
    set y_ts1 [expr {$cursor - 0.45}]
    extend load TAILS $y_ts1 [list $column(TAILS)]
    supply_bar VDD [far_ring load]

    # A and B, out_ab to the load stripes on metal 3. They leave from the
    # low end of their stripes and jog just under out_ab.
    set y_jog [expr {[bottom_of out_ab] - 0.3}]
    foreach net {A B} {
        set x_top [sx out_ab $net]
        set x_low [sx load $net]
        set y_top [expr {[centre_y out_ab] - 0.4}]
        via 2 $x_top $y_top
        vwire m3 $x_top $y_top $y_jog 0.2
        hwire m3 $y_jog $x_top $x_low 0.2
        vwire m3 $x_low $y_jog [centre_y load] 0.2
        via 2 $x_low [centre_y load]
    }

    # regenerative pair between M20 and M21, gates up. A and B come straight
    # down from the load on metal 2 and step in just above their gates.
    set y_top [expr {$y_ts1 - 1.0}]
    make_row regen_n 0 $y_top 0
    set y_ring [far_ring regen_n]
    make_single M20 [left_of regen_n] $y_ring 0 right
    make_single M21 [right_of regen_n] $y_ring 0 left
    set cursor [tcl::mathfunc::min [bottom_of regen_n] [bottom_of M20]]
    foreach net {A B} label {G0 G1} {
        lassign [gate_out regen_n $label] x y
        set y_step [expr {$y + 0.4}]
        vwire m2 $x $y $y_step 0.2
        hwire m2 $y_step $x [sx load $net] 0.2
        vwire m2 [sx load $net] $y_step [centre_y load] 0.2
    }
    foreach name {M20 M21} net {D1 D2} {
        lassign [gate_up $name G 0.45 3] x y
        track $y $x $column($net)
        lappend hook($net) $y
    }

    # S joins the inner stripes of M20 and M21 to the pair on metal 3
    set y_s [centre_y regen_n]
    set xs_left [px M20 S]
    set xs_right [px M21 D]
    foreach x [list $xs_left [sx regen_n S] $xs_right] {via 2 $x $y_s}
    track $y_s $xs_left $xs_right
    pin_tie M20 D
    pin_tie M21 S
    supply_bar VSS $y_ring [left_of M20]

    # cross-coupled loads, gates up. R2's gates take their vias low and R1's
    # high, so that each pair gets its own metal 2 strap. R1 and R2 leave
    # the pair on metal 2 under S, and come down over the loads on metal 3.
    next_row regen_p 1.1 0
    foreach k {0 1 2 3} {
        set net [lindex $::row_gates(regen_p) $k]
        lassign [gate_out regen_p G$k [expr {$net eq "R2" ? 0.45 : 1.0}]] x y
        lappend gx($net) $x
        set gy($net) $y
    }
    set y_leave [expr {[bottom_of regen_n] - 0.3}]
    foreach net {R1 R2} side {-1 1} {
        set x_riser [expr {$side * 0.68}]
        set x_n [sx regen_n $net]
        set x_p [sx regen_p $net]
        hwire m2 $gy($net) [tcl::mathfunc::min $x_riser {*}$gx($net)] \
            [tcl::mathfunc::max $x_riser {*}$gx($net)] 0.3
        vwire m2 $x_n $y_s $y_leave 0.2
        via 2 $x_n $y_leave
        hwire m3 $y_leave $x_n $x_riser 0.2
        vwire m3 $x_riser $y_leave [centre_y regen_p] 0.2
        via 2 $x_riser $gy($net)
        hwire m3 [centre_y regen_p] $x_riser $x_p 0.2
        via 2 $x_p [centre_y regen_p]
    }

    # TAILS strapped on metal 3 low on the stripes, so that no TAILS metal 2
    # runs beside R1 and R2 on their way down
    set y_ts2 [expr {[lindex [stripe regen_p 0] 1] - 0.35}]
    strap regen_p TAILS $y_ts2 [list $column(TAILS)]
    supply_bar VDD [far_ring regen_p]

    # output buffer: M16 and M15 with M19 beside them, then M17 and M18,
    # then M25 and M24, all gates up
    next_row buffer_p 1.1 0
    make_single M19 [right_of buffer_p] [far_ring buffer_p] 0 left
    foreach net {R1 R2} label {G0 G1} {
        lassign [gate_out buffer_p $label] x y
        set y_step [expr {$y + 0.4}]
        set x_p [sx regen_p $net]
        vwire m2 $x_p [centre_y regen_p] $y_step 0.2
        hwire m2 $y_step $x_p $x 0.2
        vwire m2 $x $y_step $y 0.2
    }

    # TAILS rises from its stripe straight to metal 4, between Y and X
    lassign [stripe buffer_p [lindex [stripes_of buffer_p TAILS] 0]] x_t y_t
    set y_ts3 [expr {$y_t - 0.3}]
    via 2 $x_t $y_ts3
    rect m3 [expr {$x_t - 0.1}] [expr {$y_ts3 - 0.66}] [expr {$x_t + 0.1}] [expr {$y_ts3 + 0.1}]
    via 3 $x_t $y_ts3
    hwire m4 $y_ts3 $x_t $column(TAILS) 0.2
    pin_tie M19 S
    supply_bar VDD [far_ring buffer_p]

    next_row buffer_n 1.1 0
    lassign [gate_out buffer_n G0] x0 y_g
    lassign [gate_out buffer_n G1] x1 y_g
    set x_y [sx buffer_p Y]
    hwire m2 $y_g [sx buffer_n Y] $x1 0.3
    vwire m2 $x_y [centre_y buffer_p] $y_g 0.2
    vwire m2 [sx buffer_n Y] [centre_y buffer_n] $y_g 0.2
    stripe_tie buffer_n [lindex [stripes_of buffer_n VSS] 0]
    supply_bar VSS [far_ring buffer_n]

    # X: buffer_p to buffer_n on metal 3, and up to M19's gate
    set x_xp [sx buffer_p X]
    set x_xn [sx buffer_n X]
    via 2 $x_xp [centre_y buffer_p]
    via 2 $x_xn [centre_y buffer_n]
    set y_xj [expr {[bottom_of buffer_p] - 0.9}]
    vwire m3 $x_xp [centre_y buffer_p] $y_xj 0.2
    hwire m3 $y_xj $x_xp $x_xn 0.2
    vwire m3 $x_xn $y_xj [centre_y buffer_n] 0.2
    lassign [gate_up M19 G 0.45 3] x_g19 y_g19
    hwire m3 $y_g19 $x_xp $x_g19 0.2
    vwire m3 $x_xp $y_g19 [centre_y buffer_p] 0.2

    # M25 and M24: X to M24's gate and to M25's drain; PD comes to M25's
    # gate on metal 4 over the X track
    next_row output_n 1.2 0
    lassign [gate_up output_n G1 0.45 3] x_g24 y_g24
    lassign [gate_up output_n G0 1.0 4] x_g25 y_g25
    via 2 [sx output_n X] [centre_y output_n]
    vwire m3 $x_xn [centre_y buffer_n] $y_g24 0.2
    hwire m3 $y_g24 [sx output_n X] $x_xn 0.2
    vwire m3 [sx output_n X] $y_g24 [centre_y output_n] 0.2
    hwire m4 $y_g25 $column(PD) $x_g25 0.2
    stripe_tie output_n [lindex [stripes_of output_n VSS] 0]
    supply_bar VSS [far_ring output_n]

    # OUT: M24 and M19 to the pin below
    set y_bot [expr {[bottom_of output_n] - 0.6}]
    set column(OUT) [sx output_n OUT]
    via 2 $column(OUT) [centre_y output_n]
    vwire m3 $column(OUT) [centre_y output_n] $y_bot 0.2
    lassign [pin M19 D] x y
    via 2 $x $y
    vwire m3 $x $y $y_bot 0.2
    hwire m3 $y_bot $x $column(OUT) 0.2
    via 3 $column(OUT) $y_bot

    # risers
    riser $column(INP) 0 $y_inp $y_inp
    riser $column(TAIL) $y_tail $yq2 $y_tail $yq1 $yq2
    riser $column(INN) $y_inn $y_bot $y_inn
    foreach net {D1 D2} sign {1 -1} {
        set ys [list [expr {$yq1 + $sign * 1.3}] [expr {$yq2 + $sign * 1.3}] {*}$hook($net)]
        riser $column($net) [tcl::mathfunc::max {*}$ys] [tcl::mathfunc::min {*}$ys] {*}$ys
    }
    foreach net {E F} {
        riser $column($net) [lindex $hook($net) 0] [lindex $hook($net) 1] {*}$hook($net)
    }
    riser $column(TAILS) $y_tails $y_ts3 $y_tails $y_ts1 $y_ts2
    riser $column(VBP) $y_vbp $y_bot $y_vbp
    riser $column(PD) $y_pd $y_bot $y_pd
    foreach net {VDD VSS} {
        vwire m4 $column($net) 0 $y_bot 0.2
    }

    set cmp_pin [dict create INP [list $column(INP) 0] INN [list $column(INN) $y_bot] \
        OUT [list $column(OUT) $y_bot] VBP [list $column(VBP) $y_bot] \
        PD [list $column(PD) $y_bot] VDD [list $column(VDD) $y_bot] \
        VSS [list $column(VSS) $y_bot] bottom $y_bot]
}

# Core: timing capacitor array on top, the comparators side by side under
# it, the VREF decoupling at both sides and the supplies and ports along the
# bottom. Each comparator takes its ramp on its own axis, straight down from
# the array, so the two ramp routes mirror each other about the core's axis.
array set core {
    cmp_x 13.5
    pitch 20.0
    array_y 10.6
    exit_y 8.4
    switch_x 15.6
    switch_y 4.0
    rst_x 29.0
    decap_x 46.8
    decap_pitch 31.0
    vref_stack_x 30.5
}

# Array of 4 x 6 units: the dummy ring around B B A A over A A B B, so that
# the centroids of C1 (A) and C2 (B) coincide and each net's units mirror the
# other's. Every dummy ties its top plate to the bottom plates through its
# neighbours and the side margins.
set array_plan {
    - - - - - -
    - B B A A -
    - A A B B -
    - - - - - -
}

proc unit_xy {row col} {
    global core
    list [expr {($col - 2.5) * $core(pitch)}] \
        [expr {$core(array_y) + 8.6 + (3 - $row) * $core(pitch)}]
}

# Top metal 2 line with its ends on centres of top vias
proc top_wire {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        vwire m7 $x1 $y1 $y2 2.0
    } else {
        hwire m7 $y1 $x1 $x2 2.0
    }
}

proc draw_array {} {
    global array_plan core timing_unit
    set cell [generate cap_cmim w $timing_unit l $timing_unit]
    set plan [string map {"\n" " "} $array_plan]
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            lassign [unit_xy $row $col] x y
            place unit_${row}_$col $cell $x $y
            set kind($row,$col) [lindex $plan [expr {$row * 6 + $col}]]
            note [string map {A C1 B C2 - dummy} $kind($row,$col)] $x $y
        }
    }

    # bottom plates joined by narrow straps, with margins at both sides. No
    # metal 5 lies in the gaps between two active units: a full sheet there
    # would sit under the top plates' edges, and the fringe to it adds fF to
    # each ramp. Each active unit reaches a dummy neighbour instead.
    lassign [unit_xy 3 0] x0 y0
    lassign [unit_xy 0 5] x1 y1
    set half [expr {$timing_unit / 2.0 + 0.6}]
    rect m5 [expr {$x0 - $half - 3.0}] [expr {$y0 - $half}] [expr {$x0 - $half}] [expr {$y1 + $half}]
    rect m5 [expr {$x1 + $half}] [expr {$y0 - $half}] [expr {$x1 + $half + 3.0}] [expr {$y1 + $half}]
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            lassign [unit_xy $row $col] x y
            if {$col < 5 && ($kind($row,$col) eq "-" || $kind($row,[expr {$col + 1}]) eq "-")} {
                rect m5 [expr {$x + $half - 0.1}] [expr {$y - 0.5}] \
                    [expr {$x + $core(pitch) - $half + 0.1}] [expr {$y + 0.5}]
            }
            if {$row < 3 && ($kind($row,$col) eq "-" || $kind([expr {$row + 1}],$col) eq "-")} {
                rect m5 [expr {$x - 0.5}] [expr {$y - $core(pitch) + $half - 0.1}] \
                    [expr {$x + 0.5}] [expr {$y - $half + 0.1}]
            }
        }
    }

    # dummy top plates joined to their dummy neighbours, and to the margins
    set top [expr {$timing_unit / 2.0 - 0.2}]
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            if {$kind($row,$col) ne "-"} continue
            lassign [unit_xy $row $col] x y
            if {$col < 5 && $kind($row,[expr {$col + 1}]) eq "-"} {
                rect m6 [expr {$x + $top - 0.5}] [expr {$y - 1.0}] \
                    [expr {$x + $core(pitch) - $top + 0.5}] [expr {$y + 1.0}]
            }
            if {$row < 3 && $kind([expr {$row + 1}],$col) eq "-"} {
                rect m6 [expr {$x - 1.0}] [expr {$y - $core(pitch) + $top - 0.5}] \
                    [expr {$x + 1.0}] [expr {$y - $top + 0.5}]
            }
            if {$col == 0 || $col == 5} {
                set side [expr {$col == 0 ? -1 : 1}]
                set xv [expr {$x + $side * ($half + 1.5)}]
                rect m6 [expr {$x + $side * ($top - 0.5)}] [expr {$y - 1.0}] \
                    [expr {$xv + $side * 0.8}] [expr {$y + 1.0}]
                via 5 $xv $y 0.62 0.62
            }
        }
    }

    # top plates of side-by-side units of one net merged on top metal 1
    for {set row 1} {$row <= 2} {incr row} {
        for {set col 1} {$col < 4} {incr col} {
            if {$kind($row,$col) ne $kind($row,[expr {$col + 1}])} continue
            lassign [unit_xy $row $col] x y
            rect m6 [expr {$x + $top - 0.5}] [expr {$y - 1.0}] \
                [expr {$x + $core(pitch) - $top + 0.5}] [expr {$y + 1.0}]
        }
    }

    # The lower pair of each net is joined to its upper pair by a link on
    # top metal 2 from the inner top corner of its lower unit to the inner
    # bottom corner of its upper unit, over the gap between the rows. The two
    # links are mirror images but for their turns, which lie 4 um apart so
    # that the links pass each other.
    set y_low [lindex [unit_xy 2 1] 1]
    set y_high [lindex [unit_xy 1 1] 1]
    set plate [expr {$timing_unit / 2.0 - 0.2}]
    set gap [expr {$core(pitch) - 2 * $plate}]
    set x_land [expr {$gap / 2.0 + 1.0}]
    set x_rise [expr {$x_land + 4.0}]
    set y_start [expr {$y_low + $plate - 1.0}]
    set y_turn [expr {$y_high - $plate + 1.0}]
    foreach side {-1 1} turn [list $y_turn [expr {$y_turn + 4.0}]] {
        set x1 [expr {$side * $x_rise}]
        set x2 [expr {-$side * $x_land}]
        via 6 $x1 $y_start 1.9 1.9
        top_wire $x1 $y_start $x1 $turn
        top_wire $x1 $turn $x2 $turn
        via 6 $x2 $turn 1.9 1.9
    }

    # each net leaves down its comparator's axis over a bottom dummy
    foreach side {-1 1} {
        set x [expr {$side * $core(cmp_x)}]
        via 6 $x $y_low 1.9 1.9
        top_wire $x $y_low $x $core(exit_y)
    }
}

# Down from top metal 2 at x y to metal 4, on islands below the array
proc top_exit {x y} {
    via 6 $x $y 1.9 1.9
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via 5 $x $y 0.62 0.62
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    via 4 $x $y
}

# Reset switch beside its ramp riser, gate up: drain to the riser below the
# switch, source and ring to the bottom plates above, gate out to the RST
# line on the far side. side is -1 left, +1 right.
proc draw_switch {name side x_ramp bottom} {
    global switch_size singles core
    lassign $switch_size w l
    lappend singles $name nmos $w $l 1
    set x [expr {$side * $core(switch_x)}]
    make_single $name $x $core(switch_y) 0
    set inner [expr {$side < 0 ? "S" : "D"}]
    set outer [expr {$side < 0 ? "D" : "S"}]
    set y_ramp [expr {[bottom_of $name] - 0.5}]
    lassign [pin $name $inner] xd yd
    vwire m2 $xd $yd $y_ramp 0.2
    via 2 $xd $y_ramp
    track $y_ramp $xd $x_ramp
    via 3 $x_ramp $y_ramp
    pin_tie $name $outer

    # ring up to the bottom plates on metal 5, over the outer half only
    set yr [py $name B]
    set xs [expr {$x + $side * 0.75}]
    stack $xs $yr 1 5
    rect m5 [expr {$xs - 0.4}] [expr {$yr - 0.4}] [expr {$xs + 0.4}] \
        [expr {$core(array_y) + 0.5}]

    lassign [gate_out $name] xg yg
    set y_rst [expr {[top_of $name] + 0.3}]
    vwire m2 $xg $yg $y_rst 0.2
    via 2 $xg $y_rst
    set x_rst [expr {$side * $core(rst_x)}]
    track $y_rst $xg $x_rst
    via 3 $x_rst $y_rst
    vwire m4 $x_rst $y_rst $bottom 0.2
    return $x_rst
}

# A comparator pin in core coordinates
proc at {name net} {
    global cmp_pin instance
    lassign [dict get $cmp_pin $net] x y
    list [expr {[lindex $instance($name) 1] + $x}] $y
}

proc draw_core {} {
    global core cmp_pin decap_unit
    edit osc_core

    place cmp1 comparator -$core(cmp_x) 0
    place cmp2 comparator $core(cmp_x) 0
    set y_bot [dict get $cmp_pin bottom]
    set edge_y [expr {$y_bot - 10.0}]

    # capacitor array, ramp risers and reset switches
    draw_array
    foreach name {cmp1 cmp2} side {-1 1} ramp {RAMP1 RAMP2} rst {RST1 RST2} {
        set x [lindex [at $name INP] 0]
        top_exit $x $core(exit_y)
        vwire m4 $x $core(exit_y) 0 0.2
        set x_rst [draw_switch MSW[string index $name end] $side $x $edge_y]
        port_label $ramp m4 $x [expr {$core(switch_y) + 1.0}]
        port_label $rst m4 $x_rst [expr {$edge_y + 0.3}]
    }
    set edge_x [expr {$core(decap_x) + $decap_unit / 2.0 + 3.0}]

    # VREF decoupling in two columns beside the comparators, top plates
    # joined on top metal 1 and taken down in the corridor to the VREF line,
    # which runs between the two INN inputs with the port in its middle
    set cell [generate cap_cmim w $decap_unit l $decap_unit]
    set half [expr {$decap_unit / 2.0 + 0.6}]
    set plate [expr {$decap_unit / 2.0 - 0.2}]
    set y_v [expr {$y_bot - 1.0}]
    set y_upper [expr {-$half}]
    set y_lower [expr {$y_upper - $core(decap_pitch)}]
    set y_tab [expr {$y_lower - $plate + 1.5}]
    foreach side {-1 1} {
        set x [expr {$side * $core(decap_x)}]
        place decap_${side}_0 $cell $x $y_upper
        place decap_${side}_1 $cell $x $y_lower
        note "VREF decap" $x $y_upper
        note "VREF decap" $x $y_lower
        rect m5 [expr {$x - $half}] [expr {$y_lower - $half}] [expr {$x + $half}] [expr {$y_upper + $half}]
        rect m6 [expr {$x - 1.0}] [expr {$y_lower + $plate - 0.5}] [expr {$x + 1.0}] [expr {$y_upper - $plate + 0.5}]
        set xs [expr {$side * $core(vref_stack_x)}]
        rect m6 [expr {$x - $side * ($plate - 0.5)}] [expr {$y_tab - 1.0}] [expr {$xs - $side * 1.0}] [expr {$y_tab + 1.0}]
        rect m5 [expr {$xs - 0.6}] [expr {$y_tab - 0.6}] [expr {$xs + 0.6}] [expr {$y_tab + 0.6}]
        via 5 $xs $y_tab 0.62 0.62
        via 4 $xs $y_tab
        riser $xs $y_tab $y_v $y_v
    }
    hwire m3 $y_v -$core(vref_stack_x) $core(vref_stack_x) 0.2
    set x_vref [expr {([lindex [at cmp1 INN] 0] + [lindex [at cmp2 INN] 0]) / 2.0}]
    foreach name {cmp1 cmp2} {
        riser [lindex [at $name INN] 0] $y_bot $y_v $y_v
    }
    riser $x_vref $y_v $edge_y $y_v
    port_label VREF m4 $x_vref [expr {$edge_y + 0.3}]

    # supplies and bias lines under the comparators; the array's bottom
    # plates reach the VSS line through the decoupling columns
    set y_vss [expr {$y_bot - 2.5}]
    set y_vdd [expr {$y_bot - 5.0}]
    set y_vbp [expr {$y_bot - 7.0}]
    set y_pd [expr {$y_bot - 8.5}]
    hwire m5 $y_vss [expr {-$edge_x + 1.0}] [expr {$edge_x - 1.0}] 2.0
    foreach side {-1 1} {
        set x [expr {$side * $core(decap_x)}]
        rect m5 [expr {$x - 4.0}] [expr {$y_upper + $half}] [expr {$x + 4.0}] [expr {$core(array_y) + 0.5}]
        rect m5 [expr {$x - 4.0}] [expr {$y_vss}] [expr {$x + 4.0}] [expr {$y_lower - $half}]
    }
    set reach(VDD) {}
    set reach(VBP) {}
    set reach(PD) {}
    foreach name {cmp1 cmp2} {
        foreach net {VSS VDD} y [list $y_vss $y_vdd] {
            set x [lindex [at $name $net] 0]
            vwire m4 $x $y_bot $y 0.2
            via 4 $x $y
            lappend reach($net) $x
        }
        foreach net {VBP PD} y [list $y_vbp $y_pd] {
            set x [lindex [at $name $net] 0]
            vwire m4 $x $y_bot $y 0.2
            via 4 $x $y
            lappend reach($net) $x
        }
        set x [lindex [at $name OUT] 0]
        vwire m4 $x $y_bot $edge_y 0.2
        port_label [expr {$name eq "cmp1" ? "CMP1" : "CMP2"}] m4 $x [expr {$edge_y + 0.3}]
    }
    foreach net {VDD VBP PD} y [list $y_vdd $y_vbp $y_pd] width {2.0 1.0 1.0} {
        hwire m5 $y [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $width
        port_label $net m5 [tcl::mathfunc::min {*}$reach($net)] $y
    }
    port_label VSS m5 [expr {-$edge_x + 1.5}] $y_vss
}

# Build. Any error ends Magic with a failure, so make stops.
if {[catch {
    read_netlist $netlist
    check_sizes
    draw_comparator
    draw_core
    file mkdir [file dirname $gds_out]
    gds write $gds_out

    # names for scripts/layout_png.py, one "x y text" line each
    set legend [open [file rootname $gds_out]_legend.txt w]
    foreach item $notes(osc_core) {
        lassign $item text x y
        puts $legend [format "%.3f %.3f %s" $x $y $text]
    }
    foreach name {cmp1 cmp2} {
        set dx [lindex $instance($name) 1]
        foreach item $notes(comparator) {
            lassign $item text x y
            puts $legend [format "%.3f %.3f %s" [expr {$x + $dx}] $y $text]
        }
    }
    close $legend
} message]} {
    puts stderr $message
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
