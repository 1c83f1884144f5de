# ============================================================================
# kudam_draw.tcl  Placement and channel routing procs for Magic
# ============================================================================

namespace eval kd {
    variable devices  {}
    variable nets     {}
    variable items    {}
    variable channels {}
    variable rows     {}
    variable stubs    {}
    variable usage    {}
    variable cells    {}
    variable gap      2.5
    variable pitch    1.2
    variable lines    {}
    variable narrow   {}
    variable spines   {}
    variable inner    {}
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
proc kd::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc kd::rect {layer x1 y1 x2 y2} {
    set xa [kd::grid [expr {min($x1, $x2)}]]
    set xb [kd::grid [expr {max($x1, $x2)}]]
    set ya [kd::grid [expr {min($y1, $y2)}]]
    set yb [kd::grid [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# via1 on a vertical strip ("v") or a horizontal pad ("h")
proc kd::via1 {x y {direction v}} {
    set x [kd::grid $x]
    set y [kd::grid $y]
    kd::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$direction eq "v"} {
        kd::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        kd::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    kd::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc kd::via2 {x y} {
    set x [kd::grid $x]
    set y [kd::grid $y]
    kd::rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    kd::rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.16}] [expr {$x + 0.2}]  [expr {$y + 0.16}]
    kd::rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc kd::via3 {x y} {
    set x [kd::grid $x]
    set y [kd::grid $y]
    kd::rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    kd::rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    kd::rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ----------------------------------------------------------------------------
# Schematic nets
# ----------------------------------------------------------------------------
# Reads the instances of one subcircuit: name -> terminal nets, in SPICE order.
proc kd::read_schematic {path cell} {
    variable nets
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line {$}] 0]]
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set nets [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} { set ::kd::ports [lrange $words 2 end] }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match x* $first]} continue
        set terminals {}
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word]} break
            lappend terminals $word
        }
        dict set nets $first $terminals
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# stack: top to bottom, {row NAME up|down} or {channel NAME LANES}, where a
# row sends its stubs into the channel above (up) or below (down) it. Each
# lane is {WIDTH NET ...}: nets that share a lane must not overlap in x.
proc kd::floorplan {stack} {
    variable channels
    variable rows
    set ::kd::stack $stack
    foreach entry $stack {
        lassign $entry kind name detail
        if {$kind eq "row"} {
            dict set rows $name [dict create side $detail height 0.0 left 1e9 right -1e9]
        } else {
            dict set channels $name [dict create lanes $detail]
        }
    }
}

proc kd::generator_name {short} {
    return "sky130_fd_pr__$short"
}

# Outline (width, height) of a generated device from its parameters
proc kd::outline {short parameters} {
    set w [expr {[dict exists $parameters w] ? [dict get $parameters w] : 0}]
    switch -glob $short {
        nfet_* - pfet_* {
            set l  [dict get $parameters l]
            set nf [dict get $parameters nf]
            set pitch [expr {$l <= 0.18 ? 0.48 : $l + 0.29}]
            if {[string match nfet* $short]} {
                return [list [expr {$nf * $pitch + 1.56}] [expr {$w + 1.99}] $pitch]
            }
            return [list [expr {$nf * $pitch + 1.67}] [expr {$w + 2.19}] $pitch]
        }
        res_high_po* {
            set segments [expr {[dict exists $parameters segments] ? [dict get $parameters segments] : 1}]
            set l [expr {double([dict get $parameters l]) / $segments}]
            return [list [expr {1.9 + 1.48 * ($segments - 1)}] [expr {$l + 5.71}] 0]
        }
        cap_mim* {
            set l [dict get $parameters l]
            return [list [expr {$w + 1.86}] [expr {$l + 0.4}] 0]
        }
    }
    error "no outline for $short"
}

# A position ">G" ("<G") places a device G um right (left) of the row so far.
proc kd::row_x {row x width} {
    variable rows
    set row_left  [dict get $rows $row left]
    set row_right [dict get $rows $row right]
    if {[string index $x 0] eq ">"} {
        set x [expr {$row_right + [string range $x 1 end] + $width / 2.0}]
    } elseif {[string index $x 0] eq "<"} {
        set x [expr {$row_left - [string range $x 1 end] - $width / 2.0}]
    }
    if {$row_left > $row_right} {
        set row_left  [expr {$x - $width / 2.0}]
        set row_right [expr {$x + $width / 2.0}]
    }
    dict set rows $row left  [expr {min($row_left,  $x - $width / 2.0)}]
    dict set rows $row right [expr {max($row_right, $x + $width / 2.0)}]
    return [kd::grid $x]
}

proc kd::grow {row height} {
    variable rows
    dict set rows $row height [expr {max([dict get $rows $row height], $height)}]
}

proc kd::makecell {short parameters} {
    variable cells
    set device [kd::generator_name $short]
    set full [sky130::${device}_check [dict merge [sky130::${device}_defaults] $parameters]]
    set key "$device [magic::get_gencell_hash $full]"
    if {[dict exists $cells $key]} { return [dict get $cells $key] }
    units internal
    set cell [magic::gencell_makecell sky130::$device {*}$full]
    units microns
    dict set cells $key $cell
    return $cell
}

proc kd::instance {name cell x y} {
    box values [kd::grid $x] [kd::grid $y] [kd::grid $x] [kd::grid $y]
    getcell $cell child 0 0
    identify $name
}

# devices: {NAME GENERATOR PARAMETERS ROW X}, X the centre
proc kd::add_devices {table} {
    variable devices
    variable rows
    foreach line $table {
        lassign $line name short parameters row x
        lassign [kd::outline $short $parameters] width height pitch
        if {![dict exists $rows $row]} { error "$name: no row $row" }
        set x [kd::row_x $row $x $width]
        dict set devices $name [dict create short $short parameters $parameters \
            row $row x $x width $width height $height pitch $pitch kind device]
        kd::grow $row $height
    }
}

# ----------------------------------------------------------------------------
# Common-centroid arrays
# ----------------------------------------------------------------------------
# pattern: instance names (or "dummy") of equal units in a row. body: nets of
# the source and drain lines top to bottom. top, bottom: gate nets, innermost
# first. bulk: net of the dummies and the shared guard ring.
proc kd::add_array {name short parameters row x pattern body top bottom bulk} {
    variable devices
    variable rows
    lassign [kd::outline $short $parameters] width height pitch
    set overlap [expr {[string match nfet* $short] ? 0.42 : 0.53}]

    # units: "name" takes the array's nf, "name/N" N fingers
    set units {}
    set total 0.0
    foreach entry $pattern {
        lassign [split $entry /] member fingers
        if {$fingers eq ""} { set fingers [dict get $parameters nf] }
        set unit [lindex [kd::outline $short [dict replace $parameters nf $fingers]] 0]
        set center [expr {[llength $units] ? $total - $overlap + $unit / 2.0 : $unit / 2.0}]
        lappend units [list $member $fingers $unit $center]
        set total [expr {$center + $unit / 2.0}]
    }

    set gates [expr {max([llength $top], [llength $bottom])}]
    set extra [expr {0.65 * max($gates - 1, 0)}]
    set x [kd::row_x $row $x [expr {$total + 2 * (0.8 * $gates + 1.0)}]]
    set height [expr {$height + 2 * $extra}]
    dict set devices $name [dict create short $short parameters $parameters \
        row $row x $x width $total height $height pitch $pitch kind array \
        layout $units body $body top $top bottom $bottom bulk $bulk extra $extra]
    kd::grow $row $height
}

# ----------------------------------------------------------------------------
# Row and channel positions
# ----------------------------------------------------------------------------
proc kd::lane_pitch {width} {
    return [expr {$width + 0.4}]
}

proc kd::stack_up {} {
    variable channels
    variable rows
    variable gap
    set y 0.0
    foreach entry $::kd::stack {
        lassign $entry kind name
        if {$kind eq "row"} {
            set height [dict get $rows $name height]
            dict set rows $name top $y
            dict set rows $name bottom [expr {$y - $height}]
            set y [expr {$y - $height - $gap}]
        } else {
            set top $y
            set tracks {}
            set y [expr {$y - 0.6}]
            foreach lane [dict get $channels $name lanes] {
                set width [lindex $lane 0]
                if {[llength $lane] == 1} {
                    set y [expr {$y - $width}]
                    continue
                }
                set center [expr {$y - $width / 2.0}]
                foreach net [lrange $lane 1 end] {
                    dict set tracks $net [list [kd::grid $center] $width]
                }
                set y [expr {$y - [kd::lane_pitch $width]}]
            }
            set y [expr {$y - 0.2}]
            dict set channels $name top $top
            dict set channels $name bottom $y
            dict set channels $name tracks $tracks
            dict set channels $name span {}
            set y [expr {$y - $gap}]
        }
    }
}

proc kd::row_channel {row} {
    set side [dict get $::kd::rows $row side]
    set index [lsearch -index 1 $::kd::stack $row]
    set step [expr {$side eq "up" ? -1 : 1}]
    for {set i [expr {$index + $step}]} {$i >= 0 && $i < [llength $::kd::stack]} {incr i $step} {
        set entry [lindex $::kd::stack $i]
        if {[lindex $entry 0] eq "channel"} { return [lindex $entry 1] }
    }
    error "row $row has no channel on its $side side"
}

# centre y of a device: its edge that faces the channel lies on the row edge
proc kd::device_y {name} {
    set device [dict get $::kd::devices $name]
    set row [dict get $::kd::rows [dict get $device row]]
    set half [expr {[dict get $device height] / 2.0}]
    if {[dict get $row side] eq "up"} {
        return [expr {[dict get $row top] - $half}]
    }
    return [expr {[dict get $row bottom] + $half}]
}

# ----------------------------------------------------------------------------
# Stub allocation
# ----------------------------------------------------------------------------
proc kd::free {x y1 y2 {width 0.4} {net ""}} {
    foreach used $::kd::usage {
        lassign $used ux uy1 uy2 uwidth unet
        if {$net ne "" && $net eq $unet && abs($ux - $x) < 0.001} continue
        if {abs($ux - $x) < ($width + $uwidth) / 2.0 + 0.3 \
                && min($y2, $uy2) > max($y1, $uy1) - 0.3} {
            return 0
        }
    }
    return 1
}

proc kd::claim {x y1 y2 {width 0.4} {net ""}} {
    lappend ::kd::usage [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $width $net]
}

# first free x in [low, high], nearest to the preferred x
proc kd::pick_x {low high preferred y1 y2 {width 0.4} {net ""}} {
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    set candidates {}
    for {set x [kd::grid $low]} {$x <= $high + 1e-6} {set x [kd::grid [expr {$x + 0.05}]]} {
        lappend candidates [list [expr {abs($x - $preferred)}] $x]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        if {[kd::free $x $ya $yb $width $net]} { return $x }
    }
    foreach used $::kd::usage { if {abs([lindex $used 0] - $preferred) < 3} { puts "USED $used" } }
    error "no free stub position in $low .. $high for $y1 .. $y2"
}

# A net reaches a channel track at x; the track is widened to cover it later.
proc kd::land {channel net x} {
    variable channels
    set tracks [dict get $channels $channel tracks]
    if {![dict exists $tracks $net]} { error "net $net has no track in channel $channel" }
    set span [dict get $channels $channel span]
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
    dict set channels $channel span $span
    return [lindex [dict get $tracks $net] 0]
}

# metal3 stub from the bars at ys to the net's track
proc kd::stub {channel net x ys} {
    set track [kd::land $channel $net $x]
    set ys [concat $ys $track]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    kd::rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys { kd::via2 $x $y }
}

# ----------------------------------------------------------------------------
# Access points of one device
# ----------------------------------------------------------------------------
# Each access is {NET Y XS STYLE}: via1 at every x of XS onto an m2 bar at y.
# STYLE v is a vertical metal1 strip, h a horizontal pad, ring a ring side
# whose via goes under the stub.
proc kd::mos_access {name xc yc terminals facing} {
    set device [dict get $::kd::devices $name]
    set parameters [dict get $device parameters]
    set w  [expr {double([dict get $parameters w])}]
    set l  [dict get $parameters l]
    set nf [dict get $parameters nf]
    set pitch [dict get $device pitch]
    lassign $terminals drain gate source bulk
    set pad [expr {[string match nfet* [dict get $device short]] ? 0.275 : 0.32}]
    set ring [expr {[dict get $device height] / 2.0 - ([string match nfet* [dict get $device short]] ? 0.21 : 0.265)}]

    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} { lappend drains $x } else { lappend sources $x }
    }
    set lower {}
    set upper {}
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}]
        if {$l >= 0.26 || $nf == 1} {
            lappend lower $x
            lappend upper $x
        } elseif {$j % 2 == 0} {
            lappend lower $x
        } else {
            lappend upper $x
        }
    }

    set access {}
    if {$w >= 1.0} {
        lappend access [list $drain  [expr {$yc + $w / 4.0}] $drains v]
        lappend access [list $source [expr {$yc - $w / 4.0}] $sources v]
    } else {
        lappend access [list $drain  $yc $drains v left]
        lappend access [list $source $yc $sources v right]
    }
    lappend access [list $gate [expr {$yc - $w / 2.0 - $pad}] $lower h]
    if {[llength $upper]} {
        lappend access [list $gate [expr {$yc + $w / 2.0 + $pad}] $upper h]
    }
    set side [expr {$facing eq "up" ? 1 : -1}]
    lappend access [list $bulk [expr {$yc + $side * $ring}] {} ring]
    return $access
}

# A resistor of N segments is a row of N bodies in series, sharing ring
# sides. Its ends are the first body's top and the last body's free end.
proc kd::res_access {name xc yc terminals facing} {
    set device [dict get $::kd::devices $name]
    set parameters [dict get $device parameters]
    set segments [expr {[dict exists $parameters segments] ? [dict get $parameters segments] : 1}]
    set l [expr {double([dict get $parameters l]) / $segments}]
    lassign $terminals first second body
    set side [expr {$facing eq "up" ? 1 : -1}]
    set top    [expr {$yc + $l / 2.0 + 1.0}]
    set bottom [expr {$yc - $l / 2.0 - 1.0}]
    set x0 [expr {$xc - 0.74 * ($segments - 1)}]
    set last [expr {$x0 + 1.48 * ($segments - 1)}]
    set end [expr {$segments % 2 ? $bottom : $top}]
    set left  [expr {$segments > 1 ? "left" : ""}]
    set right [expr {$segments > 1 ? "right" : ""}]
    return [list \
        [list $first  $top [list $x0] v $left] \
        [list $second $end [list $last] v $right] \
        [list $body   [expr {$yc + $side * ($l / 2.0 + 2.645)}] {} ring]]
}

# metal1 links between the bodies of a segmented resistor
proc kd::res_links {name} {
    set device [dict get $::kd::devices $name]
    set parameters [dict get $device parameters]
    set segments [dict get $parameters segments]
    set l [expr {double([dict get $parameters l]) / $segments}]
    set xc [dict get $device x]
    set yc [dict get $device y]
    set x0 [expr {$xc - 0.74 * ($segments - 1)}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set y [expr {$i % 2 ? $yc + $l / 2.0 + 1.0 : $yc - $l / 2.0 - 1.0}]
        set xa [expr {$x0 + 1.48 * $i}]
        kd::rect metal1 [expr {$xa - 0.125}] [expr {$y - 0.5}] [expr {$xa + 1.48 + 0.125}] [expr {$y + 0.5}]
    }

    # the ring sides facing the channel carry metal1 in pieces; join them
    set side [expr {[dict get $device facing] eq "up" ? 1 : -1}]
    set ring [expr {$yc + $side * ($l / 2.0 + 2.645)}]
    kd::rect metal1 [expr {$x0 - 0.715}] [expr {$ring - 0.115}] [expr {$x0 + 1.48 * ($segments - 1) + 0.715}] [expr {$ring + 0.115}]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
proc kd::draw_devices {} {
    variable devices
    kd::stack_up
    foreach name [dict keys $devices] {
        set device [dict get $devices $name]
        set row [dict get $device row]
        set facing [dict get $::kd::rows $row side]
        set xc [dict get $device x]
        set yc [kd::device_y $name]
        dict set devices $name y $yc
        dict set devices $name facing $facing
        dict set devices $name channel [kd::row_channel $row]
        set parameters [dict get $device parameters]
        if {[dict get $device kind] eq "array"} {
            kd::draw_array $name
            continue
        }
        set short [dict get $device short]
        if {[string match nfet* $short] || [string match pfet* $short] || [string match res* $short]} {
            set key [expr {$facing eq "up" ? "viagt" : "viagb"}]
            dict set parameters $key 100
        }
        if {[string match cap_mim* $short]} {
            dict set parameters wmax 100
            dict set parameters lmax 100
        }
        if {[dict exists $parameters segments]} {
            set segments [dict get $parameters segments]
            set parameters [dict remove $parameters segments]
            dict set parameters l [expr {double([dict get $parameters l]) / $segments}]
            set x0 [expr {$xc - 0.74 * ($segments - 1)}]
            for {set i 0} {$i < $segments} {incr i} {
                kd::instance "${name}_$i" [kd::makecell $short $parameters] [expr {$x0 + 1.48 * $i}] $yc
            }
            kd::res_links $name
            continue
        }
        kd::instance $name [kd::makecell $short $parameters] $xc $yc
    }
}

# Routes every device terminal to its channel track.
proc kd::route_devices {} {
    variable devices
    set names {}
    foreach name [dict keys $devices] {
        set first [string match cap_mim* [dict get $devices $name short]]
        lappend names [list [expr {!$first}] $name]
    }
    foreach entry [lsort -integer -index 0 $names] {
        set name [lindex $entry 1]
        set device [dict get $devices $name]
        if {[dict get $device kind] eq "array"} continue
        if {![dict exists $::kd::nets $name]} { error "$name is not in the schematic" }
        set terminals [dict get $::kd::nets $name]
        set short [dict get $device short]
        set xc [dict get $device x]
        set yc [dict get $device y]
        set facing [dict get $device facing]
        set channel [dict get $device channel]
        if {[string match cap_mim* $short]} {
            kd::route_cap $name $terminals
            continue
        }
        if {[string match res* $short]} {
            set access [kd::res_access $name $xc $yc $terminals $facing]
        } else {
            set access [kd::mos_access $name $xc $yc $terminals $facing]
        }
        kd::route_access $name $access $channel $facing
    }
}

proc kd::route_access {name access channel facing} {
    set device [dict get $::kd::devices $name]
    set xc [dict get $device x]
    set half [expr {[dict get $device width] / 2.0}]

    # the most constrained nets pick their stub first
    set order {}
    foreach item $access {
        lassign $item net y xs style limit
        set rank [expr {$style eq "ring" ? 0 : ($limit ne "" ? 1 : 2)}]
        lappend order [list $rank $net]
    }
    set nets {}
    foreach entry [lsort -integer -index 0 $order] {
        set net [lindex $entry 1]
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }

    foreach net $nets {
        set ys {}
        set low  [expr {$xc - $half - 0.6}]
        set high [expr {$xc + $half + 0.6}]
        set preferred $xc
        foreach item $access {
            lassign $item inet y xs style limit
            if {$inet ne $net} continue
            lappend ys $y
            if {$limit eq "left"}  { set high [expr {min($high, [lindex $xs 0])}]; set preferred $low }
            if {$limit eq "right"} { set low  [expr {max($low,  [lindex $xs 0])}]; set preferred $high }
            if {$style eq "ring"} {
                set low  [expr {max($low,  $xc - $half + 0.5)}]
                set high [expr {min($high, $xc + $half - 0.5)}]
            }
        }
        set channel_y [lindex [dict get [dict get $::kd::channels $channel tracks] $net] 0]
        set span [concat $ys $channel_y]
        set ya [tcl::mathfunc::min {*}$span]
        set yb [tcl::mathfunc::max {*}$span]
        set x [kd::pick_x $low $high $preferred $ya $yb 0.4 $net]
        kd::claim $x $ya $yb 0.4 $net
        foreach item $access {
            lassign $item inet y xs style
            if {$inet ne $net} continue
            if {$style eq "ring"} { set xs [list $x] }
            foreach via $xs { kd::via1 $via $y [expr {$style eq "v" ? "v" : "h"}] }
            set left  [tcl::mathfunc::min $x {*}$xs]
            set right [tcl::mathfunc::max $x {*}$xs]
            kd::rect metal2 [expr {$left - 0.16}] [expr {$y - 0.16}] [expr {$right + 0.16}] [expr {$y + 0.16}]
        }
        kd::stub $channel $net $x $ys
    }
}

# A MIM capacitor reaches its track on metal4: top plate from its middle,
# bottom plate from the strip on its right.
proc kd::route_cap {name terminals} {
    set device [dict get $::kd::devices $name]
    set parameters [dict get $device parameters]
    set w [expr {double([dict get $parameters w])}]
    set l [dict get $parameters l]
    set xc [dict get $device x]
    set yc [dict get $device y]
    set channel [dict get $device channel]
    lassign $terminals top bottom
    set edge [expr {[dict get $device facing] eq "up" ? $yc + $l / 2.0 - 0.5 : $yc - $l / 2.0 + 0.5}]
    set plate_x [expr {$xc - 0.93}]
    set strip_x [expr {$xc + $w / 2.0 + 0.67}]
    foreach {net x width} [list $top $plate_x 1.0 $bottom $strip_x 0.48] {
        set y [kd::land $channel $net $x]
        if {![kd::free $x $y $y 0.5 $net]} { error "$name: landing of $net at $x is taken" }
        kd::claim $x $y $y 0.5 $net
        kd::rect metal4 [expr {$x - $width / 2.0}] $edge [expr {$x + $width / 2.0}] $y
        kd::via3 $x $y
        kd::via2 $x $y
    }
}

# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------
proc kd::draw_array {name} {
    set device [dict get $::kd::devices $name]
    dict with device {}
    set yc [kd::device_y $name]
    set w  [expr {double([dict get $parameters w])}]
    set nmos [string match nfet* $short]
    set pad [expr {$nmos ? 0.275 : 0.32}]

    # units
    set start [expr {$x - $width / 2.0}]
    set units {}
    set count [llength $layout]
    set i 0
    foreach unit $layout {
        lassign $unit member fingers size offset
        set ux [expr {$start + $offset}]
        set unit_parameters [dict replace $parameters nf $fingers]
        if {$member eq "dummy"} {
            set side [expr {$i < $count / 2 ? "viagl" : "viagr"}]
            dict set unit_parameters $side 100
        }
        lappend units [list $member $ux $fingers $size]
        kd::instance "${name}_$i" [kd::makecell $short $unit_parameters] $ux $yc
        incr i
    }
    dict set ::kd::devices $name y $yc
    dict set ::kd::devices $name units $units

    # line positions
    set lines [llength $body]
    set spacing [expr {double($w) / $lines}]
    set height [expr {min($spacing - 0.2, 0.9)}]
    set heights {}
    foreach net $body {
        dict set heights $net [expr {[lsearch $::kd::narrow $net] >= 0 ? 0.32 : $height}]
    }
    set body_y {}
    for {set k 0} {$k < $lines} {incr k} {
        dict set body_y [lindex $body $k] [expr {$yc + $w / 2.0 - $spacing * ($k + 0.5)}]
    }
    set top_y {}
    set k 0
    foreach net $top { dict set top_y $net [expr {$yc + $w / 2.0 + $pad + 0.65 * $k}]; incr k }
    set bottom_y {}
    set k 0
    foreach net $bottom { dict set bottom_y $net [expr {$yc - $w / 2.0 - $pad - 0.65 * $k}]; incr k }
    dict set ::kd::devices $name body_y $body_y
    dict set ::kd::devices $name top_y $top_y
    dict set ::kd::devices $name bottom_y $bottom_y

    # unit connections
    set first ""
    set last ""
    foreach unit $units {
        lassign $unit member ux nf size
        if {$member eq "dummy"} {
            kd::dummy_fill $ux $yc $w $nf $pitch $pad $size $nmos
            continue
        }
        if {$first eq ""} { set first [expr {$ux - $size / 2.0}] }
        set last [expr {$ux + $size / 2.0}]
        lassign [dict get $::kd::nets $member] drain gate source
        # the channel is symmetric, so a net listed as inner takes the odd strips
        if {[lsearch $::kd::inner $drain] >= 0} {
            lassign [list $drain $source] source drain
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$ux + ($i - $nf / 2.0) * $pitch}]
            set net [expr {$i % 2 == 0 ? $drain : $source}]
            set ly [dict get $body_y $net]
            set lh [dict get $heights $net]
            kd::rect via1   [expr {$sx - 0.13}] [expr {$ly - $lh / 2.0 + 0.03}] [expr {$sx + 0.13}] [expr {$ly + $lh / 2.0 - 0.03}]
            kd::rect metal1 [expr {$sx - 0.13}] [expr {$ly - $lh / 2.0}] [expr {$sx + 0.13}] [expr {$ly + $lh / 2.0}]
        }
        for {set j 0} {$j < $nf} {incr j} {
            set gx [expr {$ux + ($j + 0.5 - $nf / 2.0) * $pitch}]
            if {[dict get $parameters l] >= 0.26} {
                set sides [expr {[lsearch $top $gate] >= 0 ? "top" : "bottom"}]
            } else {
                set sides [expr {$j % 2 == 0 ? "bottom" : "top"}]
            }
            foreach side $sides {
                set sign [expr {$side eq "top" ? 1 : -1}]
                set pad_y [expr {$yc + $sign * ($w / 2.0 + $pad)}]
                set line_y [dict get [set ${side}_y] $gate]
                if {abs($line_y - $pad_y) > 0.01} {
                    kd::rect metal1 [expr {$gx - 0.13}] $pad_y [expr {$gx + 0.13}] [expr {$line_y + $sign * 0.16}]
                    kd::via1 $gx $line_y v
                } else {
                    kd::via1 $gx $pad_y h
                }
            }
        }
    }

    # lines over the real units
    set x1 [expr {$first + 0.3}]
    set x2 [expr {$last - 0.3}]
    foreach net $body {
        set ly [dict get $body_y $net]
        set lh [dict get $heights $net]
        kd::rect metal2 $x1 [expr {$ly - $lh / 2.0}] $x2 [expr {$ly + $lh / 2.0}]
    }
    dict set ::kd::devices $name line_x [list $x1 $x2]
    dict set ::kd::devices $name line_height $height
    set ends [list $start [expr {$start + $width}]]
    dict set ::kd::devices $name ends $ends
    set gates {}
    foreach net [concat $top $bottom] {
        if {[lsearch $gates $net] < 0} { lappend gates $net }
    }
    foreach side {top bottom} {
        foreach net [set $side] {
            set ly [dict get [set ${side}_y] $net]
            set reach [expr {1.0 + 0.8 * [lsearch $gates $net] + 0.2}]
            kd::rect metal2 [expr {[lindex $ends 0] - $reach}] [expr {$ly - 0.16}] [expr {[lindex $ends 1] + $reach}] [expr {$ly + 0.16}]
        }
    }
}

# A dummy is one metal1 sheet over its strips, gates and outer ring side.
proc kd::dummy_fill {ux yc w nf pitch pad unit nmos} {
    set reach [expr {$nf / 2.0 * $pitch + 0.115}]
    set ring [expr {$unit / 2.0 - ($nmos ? 0.21 : 0.265)}]
    kd::rect metal1 [expr {$ux - $ring}] [expr {$yc - $w / 2.0 - $pad - 0.115}] [expr {$ux + $ring}] [expr {$yc + $w / 2.0 + $pad + 0.115}]
}

# Stubs of an array: body lines at the given x, gate nets at the ends and
# the dummies to the bulk net.
proc kd::route_array {name stubs gate_ends} {
    set device [dict get $::kd::devices $name]
    set channel [dict get $device channel]
    set facing [dict get $device facing]
    set yc [dict get $device y]
    set body_y [dict get $device body_y]
    set top_y [dict get $device top_y]
    set bottom_y [dict get $device bottom_y]
    set line_height [dict get $device line_height]
    set track_edge [dict get $::kd::channels $channel [expr {$facing eq "up" ? "top" : "bottom"}]]

    foreach {net x} $stubs {
        set ys {}
        if {[dict exists $body_y $net]} { lappend ys [dict get $body_y $net] }
        if {[dict exists $top_y $net]} { lappend ys [dict get $top_y $net] }
        if {[dict exists $bottom_y $net]} { lappend ys [dict get $bottom_y $net] }
        set track [lindex [dict get [dict get $::kd::channels $channel tracks] $net] 0]
        set ya [tcl::mathfunc::min $track {*}$ys]
        set yb [tcl::mathfunc::max $track {*}$ys]
        set x [kd::pick_x [expr {$x - 3.0}] [expr {$x + 3.0}] $x $ya $yb 0.4 $net]
        kd::claim $x $ya $yb 0.4 $net
        kd::stub $channel $net $x $ys
    }

    # gate connectors beside the array: innermost net closest
    set gates {}
    foreach net [concat [dict get $device top] [dict get $device bottom]] {
        if {[lsearch $gates $net] < 0} { lappend gates $net }
    }
    lassign [dict get $device ends] left right
    foreach side {left right} end [list $left $right] sign {-1 1} {
        set k 0
        foreach net $gates {
            set x [kd::grid [expr {$end + $sign * (1.0 + 0.8 * $k)}]]
            set ys {}
            if {[dict exists $top_y $net]} { lappend ys [dict get $top_y $net] }
            if {[dict exists $bottom_y $net]} { lappend ys [dict get $bottom_y $net] }
            if {[lsearch [dict get $gate_ends $side] $net] >= 0} {
                set track [lindex [dict get [dict get $::kd::channels $channel tracks] $net] 0]
                set ya [tcl::mathfunc::min $track {*}$ys]
                set yb [tcl::mathfunc::max $track {*}$ys]
                if {![kd::free $x $ya $yb 0.4 $net]} { error "$name: the $net connector at $x is taken" }
                kd::claim $x $ya $yb 0.4 $net
                kd::stub $channel $net $x $ys
            } elseif {[llength $ys] > 1} {
                kd::claim $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4 $net
                kd::rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
                foreach y $ys { kd::via2 $x $y }
            }
            incr k
        }
    }

    # dummies to the bulk net
    foreach unit [dict get $device units] {
        lassign $unit member ux
        if {$member ne "dummy"} continue
        set net [dict get $device bulk]
        set track [lindex [dict get [dict get $::kd::channels $channel tracks] $net] 0]
        set ya [expr {min($yc, $track)}]
        set yb [expr {max($yc, $track)}]
        set x [kd::pick_x [expr {$ux - 1.0}] [expr {$ux + 1.0}] $ux $ya $yb 0.4 $net]
        kd::claim $x $ya $yb 0.4 $net
        kd::via1 $x $yc v
        kd::stub $channel $net $x [list $yc]
    }
}

# ----------------------------------------------------------------------------
# Tracks, spines and ports
# ----------------------------------------------------------------------------
proc kd::draw_tracks {} {
    variable channels
    set spread {}
    dict for {name channel} $channels {
        dict for {net span} [dict get $channel span] {
            dict lappend spread $net $name
        }
    }

    # spines left of every row
    set left 1e9
    dict for {name device} $::kd::devices {
        set left [expr {min($left, [dict get $device x] - [dict get $device width] / 2.0)}]
    }
    set order $::kd::spines
    foreach net [dict keys $spread] {
        if {[lsearch $order $net] < 0} { lappend order $net }
    }
    set x [kd::grid [expr {$left - 4.0}]]
    foreach net $order {
        if {![dict exists $spread $net]} continue
        set names [dict get $spread $net]
        if {[llength $names] < 2} continue
        set ys {}
        foreach name $names {
            set y [kd::land $name $net $x]
            lappend ys $y
        }
        kd::rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach y $ys { kd::via2 $x $y }
        set x [kd::grid [expr {$x - $::kd::pitch}]]
    }

    dict for {name channel} $channels {
        set tracks [dict get $channel tracks]
        dict for {net span} [dict get $channel span] {
            lassign [dict get $tracks $net] y width
            lassign $span low high
            kd::rect metal2 [expr {$low - 0.3}] [expr {$y - $width / 2.0}] [expr {$high + 0.3}] [expr {$y + $width / 2.0}]
        }
    }
}

# A port is labelled on its track, or on a named line of an array.
proc kd::label_ports {{lines {}}} {
    foreach port $::kd::ports {
        set done 0
        if {[dict exists $lines $port]} {
            lassign [dict get $lines $port] x y
            set done 1
        } else {
            dict for {name channel} $::kd::channels {
                set span [dict get $channel span]
                if {[dict exists $span $port]} {
                    set x [expr {[lindex [dict get $span $port] 0] - 0.1}]
                    set y [lindex [dict get [dict get $channel tracks] $port] 0]
                    set done 1
                    break
                }
            }
        }
        if {!$done} { error "port $port has no metal" }
        box values [kd::grid $x] [kd::grid $y] [kd::grid $x] [kd::grid $y]
        label $port c metal2
        port make
    }
}

# Every instance of the schematic must have a table line or an array unit.
proc kd::check_drawn {} {
    set drawn {}
    dict for {name device} $::kd::devices {
        if {[dict get $device kind] eq "array"} {
            foreach unit [dict get $device units] { lappend drawn [lindex $unit 0] }
        } else {
            lappend drawn $name
        }
    }
    set missing {}
    foreach name [dict keys $::kd::nets] {
        if {[lsearch $drawn $name] < 0} { lappend missing $name }
    }
    if {[llength $missing]} { error "not drawn: [join $missing {, }]" }
}

# Draws the cell, runs the cell's own routing steps, writes its .mag and GDS
# under build/ and leaves Magic. Any error ends Magic with status 1.
proc kd::build {cell {steps {}}} {
    if {[catch {
        load $cell
        box values 0 0 0 0
        units microns
        kd::draw_devices
        kd::route_devices
        uplevel #0 $steps
        kd::check_drawn
        kd::draw_tracks
        kd::label_ports $::kd::lines
        set here [pwd]
        file mkdir build/mag build/gds
        cd build/mag
        select top cell
        writeall force
        cd $here
        gds write build/gds/$cell.gds
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
