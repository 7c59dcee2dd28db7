# DurableThermVFC drawn core

# C1 unit counts, the base may move by a unit or two when the trim is re-centred
set base_units 44
set trim_units {1 2 4 8 16}
set unit_size 11.55
set unit_pitch 14.0

# Rz1 (ramp to the trim plates) and Rz2 (to the base), 2 um wide; copy the lengths from the
# trim capacitor's schematic whenever Rz is retuned
set rz1_length 3.64
set rz2_length 6.14

# routing grid in um
set track_pitch 0.9
set track_width 0.4
set stub_width 0.2
set device_gap 1.0
set margin 0.6

# Keep guard rings 1 um from the device core. The generator's own distance leaves pSD 0.3 um from a
# gate end without a contact, where thick-oxide devices need 0.4 um.
set guard_distance 1.0

# the GDS to write is the last argument
set out_gds [lindex $argv end]
drc off
snap internal
cellname create tvfc_core

proc fmt {value} { return [format %.3fum [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# draw a via with 0.05 um of metal all round
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {kind x y} {
    foreach layer $::via_metals($kind) { rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    rect $kind [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc stack {x y from to} {
    foreach kind {via1 via2 via3 via4} level {1 2 3 4} {
        if {$level >= $from && $level < $to} { via $kind $x $y }
    }
}

# make a kit device once and read its outline and terminals
proc device_cell {model params} {
    set key [list $model {*}$params]
    if {[info exists ::cell_of($key)]} { return $::cell_of($key) }
    set name [magic::gencell_makecell sg13g2::$model {*}$params]
    load $name
    select top cell
    set ::outline($name) [box values]
    set index 1
    while {[set label [port $index name]] != ""} {
        findlabel $label
        lassign [box values] x y
        set ::terminal($name,$label) [list $x $y]
        incr index
    }
    load tvfc_core
    set ::cell_of($key) $name
    return $name
}

# Leave the fingers' gates apart: joined, their Metal2 bar sits 0.15 um from the diffusion strips.
proc mos_params {w l nf} {
    return [list w $w l $l nf $nf guard 1 topc 1 botc 0 conn_gates 0 full_metal 1 set_y_to_guard $::guard_distance]
}

proc wire_stub {channel x y net} { lappend ::stubs($channel) [list $x $y $net] }

# place a row of devices on one body rail, gates and top heads wired up, diffusions and bottom heads down;
# each device is {model w l fingers {gate drain source}}, {rppd w l 1 {top bottom}} or {cap_cmim w l 1 {top bottom}};
# the tracks above go in the order of first use, after those named in above_first
proc row {name x0 y0 body devices {above_first {}}} {
    set above {}
    set below {}
    foreach device $devices {
        lassign $device model w l nf nets
        if {$model eq "rppd"} {
            lappend above [lindex $nets 0]
            lappend below [lindex $nets 1]
        } elseif {$model eq "cap_cmim"} {
            lappend below {*}$nets
        } else {
            lassign $nets gate drain source
            lappend above $gate
            for {set strip 0} {$strip <= $nf} {incr strip} { lappend below [expr {$strip % 2 ? $source : $drain}] }
        }
    }
    set above_nets [lmap net $above_first { expr {$net in $above ? $net : [continue]} }]
    foreach net $above { if {$net ni $above_nets} { lappend above_nets $net } }
    set below_nets {}
    foreach net $below { if {$net ni $below_nets} { lappend below_nets $net } }

    # assign tracks below, nearest first
    set height [expr {[llength $below_nets] * $::track_pitch + 2 * $::margin}]
    set index 0
    foreach net $below_nets {
        set ::track_y($name.below,$net) [expr {$y0 + $height - $::margin - ($index + 0.5) * $::track_pitch}]
        incr index
    }
    set body_y [expr {$y0 + $height + 1.2}]

    # place left to right
    set x $x0
    set top $body_y
    set ::row_top($name) $body_y
    foreach device $devices {
        lassign $device model w l nf nets
        if {$model eq "cap_cmim"} {
            set x [expr {$x + [capacitor $name $x $body_y $w $l $nets] + $::device_gap}]
            continue
        } elseif {$model eq "rppd"} {
            set cell [device_cell rppd [list w $w l $l bar 0 guard 1]]
        } else {
            set cell [device_cell $model [mos_params $w $l $nf]]
        }
        lassign $::outline($cell) left bottom right upper
        lassign $::terminal($cell,B) bx by
        set cx [expr {$x - $left}]
        set cy [expr {$body_y - $by}]
        box 0 0 0 0
        getcell $cell child 0 0 parent [fmt $cx] [fmt $cy]
        set top [expr {max($top, $cy + $upper)}]
        if {$model eq "rppd"} {
            lassign $nets first second
            lassign $::terminal($cell,R1) tx ty
            wire_stub $name.above [expr {$cx + $tx}] [expr {$cy + $ty}] $first
            lassign $::terminal($cell,R2) tx ty
            wire_stub $name.below [expr {$cx + $tx}] [expr {$cy + $ty}] $second
        } else {
            # the generator names single-finger terminals G D S, and fingers G0 D0 S1 G1 ...
            lassign $nets gate drain source
            set names [expr {$nf == 1 ? {G D S} : {G0 D0 S1}}]
            for {set finger 0} {$finger < $nf} {incr finger} {
                lassign $::terminal($cell,[expr {$nf == 1 ? "G" : "G$finger"}]) tx ty
                wire_stub $name.above [expr {$cx + $tx}] [expr {$cy + $ty}] $gate
            }
            lassign $::terminal($cell,[lindex $names 1]) dx dy
            lassign $::terminal($cell,[lindex $names 2]) sx sy
            set step [expr {$sx - $dx}]
            for {set strip 0} {$strip <= $nf} {incr strip} {
                wire_stub $name.below [expr {$cx + $dx + $strip * $step}] [expr {$cy + $dy}] [expr {$strip % 2 ? $source : $drain}]
            }
        }
        set x [expr {$x + $right - $left + $::device_gap}]
    }
    set ::row_span($name) [list $x0 [expr {$x - $::device_gap}]]

    # run the body rail under the guard rings
    if {$body ne ""} {
        set ::rails($name) [list $body $x0 [expr {$x - $::device_gap}] [expr {$body_y - 0.9}] [expr {$body_y + 0.08}]]
    }

    # assign tracks above, nearest first
    set top [expr {max($top, $::row_top($name))}]
    set base [expr {$top + $::margin}]
    set index 0
    foreach net $above_nets {
        set ::track_y($name.above,$net) [expr {$base + ($index + 0.5) * $::track_pitch}]
        incr index
    }
    return [expr {$base + [llength $above_nets] * $::track_pitch + $::margin}]
}

# place a MIM capacitor above the rail and bring both plates down to the channel below
proc capacitor {row x body_y w l nets} {
    lassign $nets top_net bottom_net
    set cell [device_cell cap_cmim [list w $w l $l]]
    lassign $::outline($cell) left bottom right upper
    set cx [expr {$x - $left}]
    set cy [expr {$body_y + 3.0 - $bottom}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [fmt $cx] [fmt $cy]
    set ::row_top($row) [expr {max($::row_top($row), $cy + $upper)}]
    set plate [expr {$cy + $bottom}]

    # drop the bottom plate from a tab
    set xb [expr {$cx - $w / 4}]
    rect metal5 [expr {$xb - 0.5}] [expr {$body_y + 1.6}] [expr {$xb + 0.5}] $plate
    stack $xb [expr {$body_y + 1.8}] 2 5
    lappend ::reserved $xb
    wire_stub $row.below $xb [expr {$body_y + 1.8}] $bottom_net

    # drop the top plate to a landing pad beside the plate
    set xt [expr {$cx + $w / 4}]
    rect metal6 [expr {$xt - 1.0}] [expr {$body_y + 0.2}] [expr {$xt + 1.0}] [expr {$cy}]
    rect metal5 [expr {$xt - 0.82}] [expr {$body_y + 0.38}] [expr {$xt + 0.82}] [expr {$body_y + 2.02}]
    rect via5 [expr {$xt - 0.31}] [expr {$body_y + 0.89}] [expr {$xt + 0.31}] [expr {$body_y + 1.51}]
    stack $xt [expr {$body_y + 1.2}] 2 5
    lappend ::reserved $xt
    wire_stub $row.below $xt [expr {$body_y + 1.2}] $top_net
    return [expr {$right - $left}]
}

# plan C1 in point-symmetric pairs; each trim bit takes pairs spread evenly over the
# distance from the centre, the base takes the nearest pairs left, spares go to the edge
proc c1_plan {} {
    set groups [list b0 [lindex $::trim_units 0] b1 [lindex $::trim_units 1] b2 [lindex $::trim_units 2] \
        b3 [lindex $::trim_units 3] b4 [lindex $::trim_units 4] base $::base_units]
    set total 0
    foreach {net units} $groups {
        incr total $units
        set left($net) $units
    }
    set side [expr {int(ceil(sqrt($total)))}]
    set middle [expr {($side - 1) / 2.0}]

    # put the lone unit at the centre
    if {$side % 2} {
        set centre [expr {int($middle)}]
        set ::slot($centre,$centre) dummy
        foreach {net units} $groups {
            if {$units % 2} {
                set ::slot($centre,$centre) $net
                incr left($net) -1
                break
            }
        }
    }

    # sort pairs by distance from the centre
    set pairs {}
    for {set r 0} {$r < $side} {incr r} {
        for {set c 0} {$c < $side} {incr c} {
            set mr [expr {$side - 1 - $r}]
            set mc [expr {$side - 1 - $c}]
            if {$r * $side + $c >= $mr * $side + $mc} continue
            set radius [format %08.3f [expr {hypot($r - $middle, $c - $middle)}]]
            set angle [format %08.4f [expr {atan2($r - $middle, $c - $middle) + 4}]]
            lappend pairs [list $radius $angle $r $c $mr $mc]
        }
    }
    set pairs [lsort -index 0 [lsort -index 1 $pairs]]
    set count [llength $pairs]
    for {set k 0} {$k < $count} {incr k} { set owner($k) "" }

    # give each trim bit evenly spaced pairs, the nearest free one
    foreach {net units} [lrange $groups 0 end-2] {
        set wanted [expr {$left($net) / 2}]
        for {set k 0} {$k < $wanted} {incr k} {
            set aim [expr {int(($k + 0.5) * $count / $wanted)}]
            for {set step 0} {$step < $count} {incr step} {
                if {$aim + $step < $count && $owner([expr {$aim + $step}]) eq ""} { set aim [expr {$aim + $step}]; break }
                if {$aim - $step >= 0 && $owner([expr {$aim - $step}]) eq ""} { set aim [expr {$aim - $step}]; break }
            }
            set owner($aim) $net
            incr left($net) -2
        }
    }

    # fill the base from the centre out, then single units and spares
    for {set k 0} {$k < $count} {incr k} {
        if {$owner($k) eq "" && $left(base) >= 2} {
            set owner($k) base
            incr left(base) -2
        }
    }
    foreach pair $pairs index [lsearch -all $pairs *] {
        lassign $pair radius angle r c mr mc
        set first $owner($index)
        set second $owner($index)
        if {$first eq ""} {
            set first dummy
            set second dummy
            foreach {net units} $groups {
                if {$left($net) == 1} {
                    if {$first eq "dummy"} { set first $net } else { set second $net }
                    incr left($net) -1
                }
            }
        }
        set ::slot($r,$c) $first
        set ::slot($mr,$mc) $second
    }
    foreach {net units} $groups {
        if {$left($net) != 0} { error "C1 plan left $left($net) units of $net unplaced" }
    }
    return $side
}

# net of a unit's top plate, empty for a dummy or a place outside the array
proc plate_net {r c} {
    if {![info exists ::slot($r,$c)] || $::slot($r,$c) eq "dummy"} { return "" }
    return [expr {$::slot($r,$c) eq "base" ? "base" : "top"}]
}

proc plate_root {key} {
    while {$::plate_parent($key) ne $key} { set key $::plate_parent($key) }
    return $key
}

# group the units whose top plates join on TopMetal1, and pick the lowest, rightmost unit of
# each group to take its plate down to the tracks
proc plate_drops {side} {
    array unset ::plate_parent
    for {set r 0} {$r < $side} {incr r} {
        for {set c 0} {$c < $side} {incr c} {
            if {[plate_net $r $c] ne ""} { set ::plate_parent($r,$c) $r,$c }
        }
    }
    for {set r 0} {$r < $side} {incr r} {
        for {set c 0} {$c < $side} {incr c} {
            set net [plate_net $r $c]
            if {$net eq ""} continue
            foreach {nr nc} [list $r [expr {$c + 1}] [expr {$r + 1}] $c] {
                if {[plate_net $nr $nc] eq $net} { set ::plate_parent([plate_root $nr,$nc]) [plate_root $r,$c] }
            }
        }
    }
    array unset best
    foreach key [lsort -dictionary [array names ::plate_parent]] {
        lassign [split $key ,] r c
        set root [plate_root $key]
        if {![info exists best($root)]} { set best($root) $key; continue }
        lassign [split $best($root) ,] br bc
        if {$r < $br || ($r == $br && $c > $bc)} { set best($root) $key }
    }
    array unset ::drop
    foreach root [array names best] { set ::drop($best($root)) 1 }
    return [array size best]
}

# draw the C1 array in a ring of dummies, with one channel of tracks under each row of units
proc c1_array {x0 y0} {
    set side [c1_plan]
    set groups [plate_drops $side]
    set cell [device_cell cap_cmim [list w $::unit_size l $::unit_size]]
    lassign $::outline($cell) left bottom right upper

    # keep vss between the two plate tracks, so that little wiring capacitance bridges Rz2
    set tracks [list top vss base b0 b1 b2 b3 b4]
    set channel [expr {[llength $tracks] * $::track_pitch + 2.1}]
    set pitch_x $::unit_pitch
    set pitch_y [expr {$upper - $bottom + $channel}]

    for {set r -1} {$r <= $side} {incr r} {
        set cy [expr {$y0 + ($r + 1) * $pitch_y + $channel - $bottom}]
        set plate [expr {$cy + $bottom}]
        set stub_end [expr {$plate - 1.5 - [llength $tracks] * $::track_pitch}]
        set index 0
        foreach net $tracks {
            set track($net) [expr {$plate - 1.5 - ($index + 0.5) * $::track_pitch}]
            incr index
        }
        array unset reach
        for {set c -1} {$c <= $side} {incr c} {
            set cx [expr {$x0 + ($c + 1) * $pitch_x + $pitch_x / 2}]
            set net [expr {[info exists ::slot($r,$c)] ? $::slot($r,$c) : "dummy"}]
            box 0 0 0 0
            getcell $cell child 0 0 parent [fmt $cx] [fmt $cy]

            # take the bottom plate to its track
            set bottom_net [expr {$net in {dummy base} ? "vss" : $net}]
            set xb [expr {$cx - 4.0}]
            rect metal5 [expr {$xb - 0.5}] [expr {$plate - 1.2}] [expr {$xb + 0.5}] $plate
            via via4 $xb [expr {$plate - 0.8}]
            rect metal4 [expr {$xb - 0.2}] $stub_end [expr {$xb + 0.2}] [expr {$plate - 0.8}]
            via via3 $xb $track($bottom_net)
            if {![info exists reach($bottom_net)]} { set reach($bottom_net) $xb }

            # short a dummy's top plate to its own bottom plate
            set xt [expr {$cx + 3.0}]
            if {$net eq "dummy"} {
                rect metal5 [expr {$xt - 1.5}] [expr {$plate - 3.0}] [expr {$xt + 1.5}] $plate
                rect metal6 [expr {$xt - 1.0}] [expr {$plate - 2.8}] [expr {$xt + 1.0}] $cy
                rect via5 [expr {$xt - 0.31}] [expr {$plate - 2.11}] [expr {$xt + 0.31}] [expr {$plate - 1.49}]
                continue
            }

            # join the top plate to its neighbours on the same plate net
            set top_net [plate_net $r $c]
            if {[plate_net $r [expr {$c + 1}]] eq $top_net} {
                rect metal6 [expr {$cx + 5.0}] [expr {$cy - 1.0}] [expr {$cx + $pitch_x - 5.0}] [expr {$cy + 1.0}]
            }
            if {[plate_net [expr {$r + 1}] $c] eq $top_net} {
                rect metal6 [expr {$xt - 1.0}] [expr {$cy + 5.0}] [expr {$xt + 1.0}] [expr {$cy + $pitch_y - 5.0}]
            }

            # take the group's top plate down to its track
            if {[info exists ::drop($r,$c)]} {
                rect metal6 [expr {$xt - 1.0}] [expr {$plate - 2.8}] [expr {$xt + 1.0}] $cy
                rect metal5 [expr {$xt - 0.82}] [expr {$plate - 2.62}] [expr {$xt + 0.82}] [expr {$plate - 0.98}]
                rect via5 [expr {$xt - 0.31}] [expr {$plate - 2.11}] [expr {$xt + 0.31}] [expr {$plate - 1.49}]
                via via4 $xt [expr {$plate - 1.8}]
                rect metal4 [expr {$xt - 0.2}] $track($top_net) [expr {$xt + 0.2}] [expr {$plate - 1.8}]
                via via3 $xt $track($top_net)
                if {![info exists reach($top_net)]} { set reach($top_net) $xt }
            }
        }

        # run the tracks from their first stub out to the trunks on the right
        foreach net [array names reach] {
            set x $::trunk($net)
            rect metal3 [expr {$reach($net) - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] [expr {$track($net) + 0.2}]
            via via3 $x $track($net)
            lappend ::trunk_points($net) $track($net)
        }
    }
    puts "C1 top plates in $groups groups"
    return [expr {$y0 + ($side + 2) * $pitch_y}]
}

# draw stubs, tracks and trunks
proc route {} {
    foreach name [array names ::rails] {
        lassign $::rails($name) net x1 x2 y1 y2
        set x $::trunk($net)
        rect metal1 [expr {min($x1, $x - 0.3)}] $y1 [expr {max($x2, $x + 0.3)}] $y2
        set y [expr {($y1 + $y2) / 2}]
        stack $x $y 1 4
        lappend ::trunk_points($net) $y
    }
    foreach channel [array names ::stubs] {
        foreach stub $::stubs($channel) {
            lassign $stub x y net
            set ty $::track_y($channel,$net)
            rect metal2 [expr {$x - $::stub_width / 2}] $y [expr {$x + $::stub_width / 2}] $ty
            via via2 $x $ty
            lappend xs($channel,$net) $x
        }
    }
    foreach key [array names xs] {
        lassign [split $key ,] channel net
        lappend channels($net) $channel
    }
    foreach net [array names channels] {
        if {([llength $channels($net)] > 1 || [info exists ::trunk_points($net)]) && ![info exists ::trunk($net)]} {
            error "net $net spans [join $channels($net) {, }] but has no trunk"
        }
    }
    foreach key [array names xs] {
        lassign [split $key ,] channel net
        set ty $::track_y($channel,$net)
        set span $xs($key)
        if {[info exists ::trunk($net)]} {
            lappend span $::trunk($net)
            lappend ::trunk_points($net) $ty
            via via3 $::trunk($net) $ty
        }
        set half [expr {$::track_width / 2}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$span] - $half}] [expr {$ty - $half}] [expr {[tcl::mathfunc::max {*}$span] + $half}] [expr {$ty + $half}]
    }
    foreach net [array names ::trunk_points] {
        set x $::trunk($net)
        set width [expr {[info exists ::trunk_width($net)] ? $::trunk_width($net) : $::track_width}]
        set ys $::trunk_points($net)
        rect metal4 [expr {$x - $width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + $width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

load tvfc_core
set reserved {}
set n sg13_hv_nmos
set p sg13_hv_pmos

# lay trunks beside the array for the C1 plates, then the supplies
set side [c1_plan]
set array_width [expr {($side + 2) * $unit_pitch}]
set x [expr {$array_width + 2.0}]
foreach net {top base b0 b1 b2 b3 b4} {
    set trunk($net) $x
    set x [expr {$x + 1.0}]
}
set trunk(vss) [expr {$x + 2.0}]
set trunk(vdd) [expr {$x + 5.0}]
set trunk_width(vss) 2.0
set trunk_width(vdd) 2.0
set column [expr {$x + 8.0}]

# lay the trim gate trunks over the switches
foreach net {trim0_h trim1_h trim2_h trim3_h trim4_h} x {1.5 4.5 7.5 10.5 13.5} { set trunk($net) $x }

# place switches, Rz, Rs and the compensation resistors on one base row
set base {}
lappend base [list $n 1 0.45 1 {trim0_h b0 vss}] [list $n 2 0.45 1 {trim1_h b1 vss}] [list $n 4 0.45 1 {trim2_h b2 vss}]
lappend base [list $n 4 0.45 2 {trim3_h b3 vss}] [list $n 4 0.45 4 {trim4_h b4 vss}]
lappend base [list $n 0.5 0.45 1 {en_h trim_en_b vss}] [list $n 2 0.45 1 {trim_en_b ramp vss}]
lappend base [list rppd 2 $rz1_length 1 {ramp top}] [list rppd 2 $rz2_length 1 {base top}]
lappend base {rppd 2 38.42 1 {vss vss}}
set nodes {vs rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 vss}
for {set k 1} {$k <= 10} {incr k} {
    set a [lindex $nodes [expr {$k - 1}]]
    set b [lindex $nodes $k]
    lappend base [list rppd 2 38.42 1 [expr {$k % 2 ? [list $a $b] : [list $b $a]}]]
}
lappend base {rppd 2 38.42 1 {vss vss}}
lappend base {rppd 1 20 1 {conv_cz vs}}
lappend base {rppd 1 36 1 {mir_cz mir_dummy}}
set y [row base 0 0 vss $base]

# place the C1 array
set array_top [c1_array 0 $y]

# place the compensation capacitors
set y [row caps $column $y "" [list {cap_cmim 30 30 1 {gate_p conv_cz}} {cap_cmim 12 12 1 {bx mir_cz}}]]

# place the converter bias and input pair
set y [row cbias $column $y vss [list [list $n 10 2 1 {vss vss vss}] [list $n 10 2 1 {ib_conv ib_conv vss}] [list $n 10 2 1 {ib_conv tail vss}] \
    [list $n 10 2 1 {ib_conv gate_pc vss}] [list $n 10 2 1 {vss vss vss}] [list $n 1 0.45 1 {en_h conv_en_b vss}] [list $n 1 0.45 1 {conv_en_b ib_conv vss}]]]
set a [list $n 10 1 1 {inn d1 tail}]
set b [list $n 10 1 1 {vout gate_p tail}]
set d [list $n 10 1 1 {vss vss vss}]
set y [row pair $column $y vss [list $d $a $b $b $a $a $b $b $a $d]]

# place the mirror's NMOS cascode, steering and bias; its PMOS copies stand in the reference and
# cascode rows, its Miller capacitor in the capacitor row and its R1 on the base row
set a [list $n 15 2 1 {ndiode dio_mid vss}]
set b [list $n 15 2 1 {ndiode dis_mid vss}]
set d [list $n 15 2 1 {vss vss vss}]
set y [row mirror_low $column $y vss [list $d $a $b $b $a $d]]
set a [list $n 7.5 1 1 {ib_mir ndiode dio_mid}]
set b [list $n 7.5 1 1 {ib_mir dis dis_mid}]
set d [list $n 7.5 1 1 {vss vss vss}]
set y [row mirror_cascode $column $y vss [list $d $a $b $b $a $d]]
set d [list $n 2 0.45 1 {vss vss vss}]
set y [row steering $column $y vss [list $d [list $n 2 0.45 1 {g_dis chg mir_dummy}] [list $n 2 0.45 1 {g_chg chg ramp}] \
    [list $n 2 0.45 1 {g_dis ramp dis}] [list $n 2 0.45 1 {g_chg mir_dummy dis}] $d \
    [list $n 10 1 1 {ib_mir ib_mir bias_mid}] [list $n 10 1 1 {ib_mir vbp copy_mid}] [list $n 4 4 1 {ib_mir bias_mid vss}] [list $n 4 4 1 {ib_mir copy_mid vss}]]]

# Place the mirror's NMOS drivers, power-down clamps, buffer loads and sink. Both drivers are drawn
# alike, and the end dummies give each device the same neighbours in both, so that the gates slew alike.
set logic [list [list $n 1 0.45 1 {en_h mir_en_b vss}] [list $n 4 0.5 1 {vss vss vss}]]
lappend logic [list $n 2 0.45 1 {s2 nc_mid vss}] [list $n 4 0.5 1 {ib_mir g_chg nc_mid}]
lappend logic [list $n 2 0.45 1 {s1 nd_mid vss}] [list $n 4 0.5 1 {ib_mir g_dis nd_mid}] [list $n 2 0.45 1 {vss vss vss}]
foreach net {g_chg g_dis ib_mir ndiode mir_dummy chg dis bx} {
    lappend logic [list $n 1 0.45 1 [list mir_en_b $net vss]]
}
set d [list $n 2 2 1 {vss vss vss}]
lappend logic $d [list $n 2 2 1 {bdio bdio vss}] [list $n 2 2 1 {bdio bx vss}] $d [list $n 2 0.5 8 {bx mir_dummy vss}]
set y [row mirror_logic $column $y vss $logic]

# Place the mirror's PMOS drivers, bias and dummy buffer, its input pair between dummies. The vdd
# track of the dummies' gates runs between the s1 track and the ramp's, since 1.4 fF from s1 to the
# ramp moved the upper turn by about 0.4 ns.
set a [list $p 10 0.5 1 {ramp bx btail}]
set b [list $p 10 0.5 1 {mir_dummy bdio btail}]
set d [list $p 10 0.5 1 {vdd vdd vdd}]
set y [row mirror_buffer $column $y vdd [list [list $p 2 0.45 1 {en_h mir_en_b vdd}] [list $p 20 0.5 2 {vdd vdd vdd}] \
    [list $p 4 0.45 1 {s2 gc_mid vdd}] [list $p 20 0.5 2 {vbp g_chg gc_mid}] \
    [list $p 4 0.45 1 {s1 gd_mid vdd}] [list $p 20 0.5 2 {vbp g_dis gd_mid}] [list $p 4 0.45 1 {vdd vdd vdd}] \
    [list $p 2 0.45 1 {en_h vbp vdd}] [list $p 1 0.45 1 {en_h trim_en_b vdd}] \
    [list $p 2 2 5 {vbp vbp vdd}] [list $p 2 2 6 {vbp btail vdd}] [list $p 2 2 12 {vbp mir_dummy vdd}] $d $a $b $b $a $d] \
    {en_h vbp s2 s1 vdd ramp mir_dummy}]

# place the converter's PMOS load, bias and pull-ups
set a [list $p 8 2 1 {d1 d1 vdd}]
set b [list $p 8 2 1 {d1 gate_p vdd}]
set d [list $p 8 2 1 {vdd vdd vdd}]
set y [row load $column $y vdd [list $d $a $b $b $a $d [list $p 4 2 1 {gate_pc pc_mid vdd}] [list $p 12 1 1 {gate_pc gate_pc pc_mid}] \
    [list $p 2 0.45 1 {en_h gate_p vdd}] [list $p 2 0.45 1 {en_h gate_pc vdd}] [list $p 2 0.45 1 {en_h d1 vdd}] [list $p 2 0.45 1 {en_h conv_en_b vdd}]]]

# place the output stage with the mirror's copies between the reference units
set r [list $p 32 2 1 {gate_p ref vdd}]
set d [list $p 32 2 1 {vdd vdd vdd}]
set y [row reference $column $y vdd [list $d $r $r $r $r [list $p 32 2 1 {gate_p chg_mid vdd}] [list $p 32 2 1 {gate_p feed_mid vdd}] $r $r $r $r $d]]
set r [list $p 16 1 1 {gate_pc vs ref}]
set d [list $p 16 1 1 {vdd vdd vdd}]
set y [row cascode $column $y vdd [list $d $r $r $r $r [list $p 16 1 1 {gate_pc chg chg_mid}] [list $p 16 1 1 {gate_pc ndiode feed_mid}] $r $r $r $r $d]]

# Lay trunks over the device column, clear of the capacitor terminals. s1 and s2 swing rail to rail
# at every turn, so they run first, beside the vdd trunk and en_h, far from the ramp's trunk and from
# the enable inverters' outputs. The steering gates run between static nets, clear of the dummy node.
set x [expr {$column + 1.0}]
foreach net {s1 s2 en_h vout inn vs ramp ib_conv vm ib_mir conv_en_b mir_en_b g_chg g_dis trim_en_b gate_p gate_pc ref
             tail d1 chg_mid feed_mid chg ndiode dio_mid dis_mid dis mir_dummy vbp btail bx bdio conv_cz mir_cz} {
    while {[lsearch -exact [lmap taken $reserved {expr {abs($taken - $x) < 0.8}}] 1] >= 0} { set x [expr {$x + 1.0}] }
    set trunk($net) $x
    set x [expr {$x + 1.0}]
}

# bring the ports to the bottom edge and label them
set ports {vout inn vs ramp s1 s2 vm trim0_h trim1_h trim2_h trim3_h trim4_h ib_conv ib_mir en_h vdd vss}
foreach net $ports { lappend trunk_points($net) 0.2 }
route
foreach net $ports {
    box [fmt $trunk($net)] 0.2um [fmt $trunk($net)] 0.2um
    label $net c metal4
}

# Label C1's two inner nodes with their names in the extracted core. Benches probe them there, and
# under a layout fault that LVS refuses only labelled nets keep their names.
foreach {net name} {top xtrim_top base xtrim_base} {
    set y [tcl::mathfunc::min {*}$trunk_points($net)]
    box [fmt $trunk($net)] [fmt $y] [fmt $trunk($net)] [fmt $y]
    label $name c metal4
}
select top cell
lassign [box values] left bottom right upper
puts "core size [format %.1f [expr {$right - $left}]] x [format %.1f [expr {$upper - $bottom}]] um"
for {set r [expr {$side - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $side} {incr c} { lappend line [format %-5s $slot($r,$c)] }
    puts "C1 row $r: [join $line]"
}
gds write $out_gds
quit -noprompt
