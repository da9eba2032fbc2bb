set build $env(LAYOUT_DIR)
source $build/plan.tcl
source $build/kit_pins.tcl

# GEOMETRY (um)
set track_pitch 0.8
set track_width 0.4
set stub_width 0.3
set pad 0.4
set spine_pitch 1.0
set channel_margin 0.6
set tab_width 2.0
array set device_gap {npn 0.0 rhigh 1.2 mos 3.0 cap 3.0}
array set up_terminals {npn {c e} rhigh {p} mos {g b} cap {p}}
array set down_terminals {npn {b} rhigh {m} mos {d s} cap {m}}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layer x y} {
    global pad
    set half [expr {$pad / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cell_bbox {cell} {
    load $cell
    select top cell
    set values [box values]
    load scratch
    return $values
}

# DEVICE CELLS
# Every distinct device is made once in a scratch cell, so that its size and terminals are known
# before placement. Magic's own generators draw the resistors and MOS devices. The npn cells come
# from the kit's PCells, because Magic's npn generator gives GDS that the kit's DRC deck refuses.
# The MIM plates come from the kit's PCell too, because Magic's generator stops at 30 um a side.
gds readonly true
gds read $build/kit_cells.gds
load scratch

proc mag_labels {cell} {
    global build
    set here [pwd]
    cd $build
    load $cell
    save
    load scratch
    cd $here
    # A .mag file with magscale 1 2 counts in 5 nm steps.
    set labels {}
    set file [open $build/$cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            dict set labels [lindex $line 7] [list [expr {[lindex $line 2] * 0.005}] [expr {[lindex $line 3] * 0.005}]]
        }
    }
    close $file
    return $labels
}

# The kit's plate has no terminals. TopMetal1 leaves its top edge and drops through TopVia1 onto a
# Metal5 pad, and the Metal5 plate leaves its bottom edge. Both end on Metal5, where Via4 takes the
# stubs. The pad stays 1.4 um clear of the plate, above the 0.6 um that wide Metal5 needs.
proc plate_cell {plate} {
    global cap_plate tab_width
    lassign $cap_plate($plate) left bottom right top
    set x [expr {($left + $right) / 2.0}]
    set half [expr {$tab_width / 2.0}]
    load ${plate}_tabs
    getcell $plate child 0 0 parent 0um 0um
    rect metal6 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] [expr {$top + 4.4}]
    rect via5 [expr {$x - 0.6}] [expr {$top + 2.4}] [expr {$x + 0.6}] [expr {$top + 3.6}]
    rect metal5 [expr {$x - $half}] [expr {$top + 2.0}] [expr {$x + $half}] [expr {$top + 6.0}]
    rect metal5 [expr {$x - $half}] [expr {$bottom - 4.0}] [expr {$x + $half}] [expr {$bottom - 0.3}]
    load scratch
    return [list ${plate}_tabs [dict create p [list $x [expr {$top + 5.0}] m5] \
                                            m [list $x [expr {$bottom - 3.0}] m5]]]
}

proc device_cell {kind cell params} {
    global cells npn_pins
    set key "$cell $params"
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    if {$kind eq "npn"} {
        set child $cell
        set pins $npn_pins([string range $cell 10 end])
    } elseif {$kind eq "cap"} {
        lassign [plate_cell $cell] child pins
    } else {
        box 0 0 0 0
        if {$kind eq "rhigh"} {
            magic::gencell sg13g2::rhigh proto_[array size cells] {*}$params m 1 nx 1 bar 0 guard 0
        } else {
            magic::gencell sg13g2::$cell proto_[array size cells] {*}$params m 1 guard 1
        }
        set child [lindex [lindex [lindex [what -list] 2] 0] 1]
        set labels [mag_labels $child]
        set bbox [cell_bbox $child]
        if {$kind eq "rhigh"} {
            # The heads carry Metal2, and the upper one is R1. Stubs leave them off centre, so that the
            # stubs of two resistor rows of equal pitch never meet in the channel between them.
            set pins [dict create p [list 1.0 [expr {[lindex $bbox 3] - 0.19}] m2] \
                                  m [list -1.0 [expr {[lindex $bbox 1] + 0.19}] m2]]
        } else {
            # B is taken from the top of the guard ring, clear of the gate's Metal2. Gate contacts
            # at both ends keep pSD clear of the gate (pSD.i, pSD.j), so D and S leave on Metal4.
            # Their vias sit 0.15 um outward of the contact, because on a narrow long device the
            # gate's Metal2 runs 0.1 um above and below it (M2.b).
            set top [lindex [dict get $labels B] 1]
            set middle [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
            foreach terminal {D S} {
                lassign [dict get $labels $terminal] px py
                set outward($terminal) [list [expr {$px < $middle ? $px - 0.15 : $px + 0.15}] $py m4]
            }
            set pins [dict create d $outward(D) s $outward(S) \
                g [list {*}[dict get $labels G] m2] \
                b [list [expr {[lindex $bbox 0] + 0.55}] [expr {-$top}] m1]]
        }
    }
    set cells($key) [list $child [cell_bbox $child] $pins]
    return $cells($key)
}

# ROWS
# Each row holds one kind of device, bounding boxes side by side. The rows stack upwards with a
# routing channel below, between and above them. MOS devices wrap onto further rows at the width
# of the widest other row, because the 100 um timer devices would otherwise set the core's width.
set widest 0.0
foreach row $rows {
    set kind [lindex $row 0]
    if {$kind eq "mos"} continue
    set x 0.0
    foreach unit [lindex $row 1] {
        lassign $unit name cell params
        set bbox [lindex [device_cell $kind $cell $params] 1]
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $device_gap($kind)}]
    }
    set widest [expr {max($widest, $x)}]
}

set row_data {}
foreach row $rows {
    set kind [lindex $row 0]
    set placed {}
    set x 0.0
    set height 0.0
    foreach unit [lindex $row 1] {
        lassign $unit name cell params nets
        lassign [device_cell $kind $cell $params] child bbox pins
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        if {$kind eq "mos" && $placed ne {} && $x + $width > $widest} {
            lappend row_data [list $kind $placed $height]
            set placed {}
            set x 0.0
            set height 0.0
        }
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        lappend placed [list $name $child $bbox $pins $nets $x]
        set x [expr {$x + $width + $device_gap($kind)}]
    }
    lappend row_data [list $kind $placed $height]
}

# TERMINALS TO CHANNELS
# Channel k lies below row k. Upward terminals of row k go to channel k+1, downward ones to k.
set terminals {}
for {set k 0} {$k < [llength $row_data]} {incr k} {
    lassign [lindex $row_data $k] kind placed height
    foreach unit $placed {
        lassign $unit name child bbox pins nets x
        foreach {direction channel} [list up [expr {$k + 1}] down $k] {
            set names [expr {$direction eq "up" ? $up_terminals($kind) : $down_terminals($kind)}]
            foreach terminal $names {
                lassign [dict get $pins $terminal] px py layer
                set net [dict get $nets $terminal]
                lappend terminals [list $k $channel $direction $net \
                    [expr {$x - [lindex $bbox 0] + $px}] [expr {$py - [lindex $bbox 1]}] $layer]
            }
        }
    }
}

# Nets seen only from below a channel take its lower tracks, nets seen only from above its upper
# tracks. Shared nets sit between them, where stubs from the two sides are checked for overlap.
set channels [expr {[llength $row_data] + 1}]
for {set c 0} {$c < $channels} {incr c} {
    set from_below {}
    set from_above {}
    foreach terminal $terminals {
        lassign $terminal row channel direction net
        if {$channel != $c} continue
        if {$direction eq "up"} {lappend from_below $net} else {lappend from_above $net}
    }
    set from_below [lsort -unique $from_below]
    set from_above [lsort -unique $from_above]
    set shared {}
    set lower {}
    set upper {}
    foreach net $from_below {
        if {$net in $from_above} {lappend shared $net} else {lappend lower $net}
    }
    foreach net $from_above {
        if {$net ni $shared} {lappend upper $net}
    }
    # Both collectors of the pair run side by side at the foot of every channel that holds one of
    # them, Q2's outermost, with an empty track (-) beside each. Each then has the same neighbours,
    # so supply ripple on the two does not turn into a difference through unequal wiring
    # capacitance (psrr at ss_cold), and the gaps keep their coupling low (pm_core).
    set rest {}
    foreach net $lower {
        if {$net ni $collector_pair} {lappend rest $net}
    }
    if {[llength $rest] < [llength $lower]} {
        lassign $collector_pair outer inner
        set lower [concat $outer - $inner - $rest]
        set paired($c) 1
    }
    set tracks($c) [concat $lower $shared $upper]
}

# VERTICAL STACK
set y 0.0
for {set c 0} {$c < $channels} {incr c} {
    set channel_bottom($c) $y
    set y [expr {$y + 2 * $channel_margin + max(1, [llength $tracks($c)]) * $track_pitch}]
    if {$c < [llength $row_data]} {
        set row_bottom($c) $y
        set y [expr {$y + [lindex [lindex $row_data $c] 2]}]
    }
}
set top_y $y

proc track_y {channel net} {
    global tracks channel_bottom channel_margin track_pitch
    set index [lsearch -exact $tracks($channel) $net]
    return [expr {$channel_bottom($channel) + $channel_margin + ($index + 0.5) * $track_pitch}]
}

proc stub_range {row channel net y} {
    global row_bottom half_track
    set y [expr {$row_bottom($row) + $y}]
    set target [track_y $channel $net]
    return [list [expr {min($y, $target) - $half_track}] [expr {max($y, $target) + $half_track}]]
}

# ROW SHIFTS
# Rows of unequal pitch can put an upward and a downward stub on one spot of the channel between
# them. Such a row moves right in small steps until the two sides are clear.
set half_track [expr {$track_width / 2.0}]
set shift(0) 0.0
for {set k 1} {$k < [llength $row_data]} {incr k} {
    set below {}
    set above {}
    foreach terminal $terminals {
        lassign $terminal row channel direction net x y
        if {$channel != $k} continue
        set entry [list $net $x {*}[stub_range $row $channel $net $y]]
        if {$row == $k - 1} {lappend below $entry} else {lappend above $entry}
    }
    set found 0
    for {set step 0} {$step < 20 && !$found} {incr step} {
        set offset [expr {0.6 * $step}]
        set found 1
        foreach lower $below {
            lassign $lower net x low high
            set x [expr {$x + $shift([expr {$k - 1}])}]
            foreach upper $above {
                lassign $upper other other_x other_low other_high
                if {$other ne $net && abs($other_x + $offset - $x) < $stub_width + 0.25
                        && $other_low < $high + 0.25 && $low < $other_high + 0.25} {
                    set found 0
                }
            }
        }
    }
    if {!$found} {
        error "row $k finds no place clear of the stubs of row [expr {$k - 1}]"
    }
    set shift($k) $offset
}

# SPINES
# Ports and nets that reach more than one channel run on a Metal4 spine left of the rows.
set spine_nets $ports
foreach terminal $terminals {
    set net [lindex $terminal 3]
    dict lappend net_channels $net [lindex $terminal 1]
}
dict for {net seen} $net_channels {
    if {[llength [lsort -unique $seen]] > 1 && $net ni $spine_nets} {
        lappend spine_nets $net
    }
}
set spine_nets [lsearch -all -inline -not -exact $spine_nets $dummy_net]
lappend spine_nets $dummy_net
set origin_x [expr {([llength $spine_nets] + 1) * $spine_pitch + 2.0}]
foreach net $spine_nets {
    set spine_x($net) [expr {([lsearch -exact $spine_nets $net] + 1) * $spine_pitch}]
}

# PLACEMENT
load viogap_core
for {set k 0} {$k < [llength $row_data]} {incr k} {
    foreach unit [lindex [lindex $row_data $k] 1] {
        lassign $unit name child bbox pins nets x
        # Each cell is placed by its own origin, which getcell keeps exact.
        set x [expr {$origin_x + $shift($k) + $x - [lindex $bbox 0]}]
        set y [expr {$row_bottom($k) - [lindex $bbox 1]}]
        getcell $child child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        if {$name ne "dummy"} {
            identify $name
        }
    }
}

# SUBSTRATE TIES
# The kit's npn cells leave their substrate ring without contacts. Each npn row gets a contacted
# strip on the lower side of the rings, joined along the row in Metal1, and every dummy ties that
# strip to its own base, which is on vss.
for {set k 0} {$k < [llength $row_data]} {incr k} {
    lassign [lindex $row_data $k] kind placed
    if {$kind ne "npn"} continue
    set rail_left {}
    foreach unit $placed {
        lassign $unit name child bbox pins nets x
        lassign $npn_ring([string range $child 10 end]) left bottom right foot
        set x [expr {$origin_x + $shift($k) + $x - [lindex $bbox 0]}]
        set y [expr {$row_bottom($k) - [lindex $bbox 1]}]
        set low [expr {$y + $bottom + 0.08}]
        set high [expr {$y + $bottom + 0.42}]
        rect psc [expr {$x + $left + 0.1}] $low [expr {$x + $right - 0.1}] $high
        if {$rail_left eq ""} {
            set rail_left [expr {$x + $left + 0.1}]
        }
        set rail_right [expr {$x + $right - 0.1}]
        if {$name eq "dummy"} {
            rect metal1 [expr {$x - 0.8}] $low [expr {$x - 0.5}] [expr {$y + $foot + 0.1}]
        }
    }
    rect metal1 $rail_left $low $rail_right $high
}

# STUBS
set half_stub [expr {$stub_width / 2.0}]
set stubs {}
foreach terminal $terminals {
    lassign $terminal row channel direction net x y layer
    set x [expr {$origin_x + $shift($row) + $x}]
    set y [expr {$row_bottom($row) + $y}]
    set target [track_y $channel $net]
    if {$layer eq "m1"} {
        via via1 $x $y
    }
    set low [expr {min($y, $target) - $half_track}]
    set high [expr {max($y, $target) + $half_track}]
    if {$layer eq "m5"} {
        via via4 $x $y
        rect metal4 [expr {$x - $half_stub}] $low [expr {$x + $half_stub}] $high
        via via3 $x $target
    } elseif {$layer eq "m4"} {
        via via2 $x $y
        via via3 $x $y
        rect metal4 [expr {$x - $half_stub}] $low [expr {$x + $half_stub}] $high
        via via3 $x $target
    } else {
        rect metal2 [expr {$x - $half_stub}] $low [expr {$x + $half_stub}] $high
        via via2 $x $target
    }
    foreach other [expr {[dict exists $stubs $channel] ? [dict get $stubs $channel] : {}}] {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < $stub_width + 0.25
                && $other_low < $high + 0.25 && $low < $other_high + 0.25} {
            error "stubs of $net and $other_net meet in channel $channel at x $x ($low $high) and $other_x ($other_low $other_high)"
        }
    }
    dict lappend stubs $channel [list $net $x $low $high]
    dict lappend track_span "$channel $net" $x
}

# TRACKS
# Paired collector tracks span the whole row, whichever of the two has stubs there.
foreach c [array names paired] {
    set xs {}
    foreach net $collector_pair {
        if {[dict exists $track_span "$c $net"]} {
            lappend xs {*}[dict get $track_span "$c $net"]
        }
    }
    foreach net $collector_pair {
        dict set track_span "$c $net" $xs
    }
}
set spine_span {}
dict for {key xs} $track_span {
    lassign $key channel net
    set y [track_y $channel $net]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    if {[info exists spine_x($net)]} {
        set left $spine_x($net)
        via via3 $spine_x($net) $y
        dict lappend spine_span $net $y
    }
    rect metal3 [expr {$left - $half_track}] [expr {$y - $half_track}] [expr {$right + $half_track}] [expr {$y + $half_track}]
}

# SPINES AND PORTS
foreach net $spine_nets {
    set x $spine_x($net)
    set ys [expr {[dict exists $spine_span $net] ? [dict get $spine_span $net] : {}}]
    lappend ys $top_y
    set low [expr {[tcl::mathfunc::min {*}$ys] - $half_track}]
    rect metal4 [expr {$x - $half_track}] $low [expr {$x + $half_track}] [expr {$top_y + 1.0}]
    if {$net in $ports} {
        box [format %.3fum [expr {$x - $half_track}]] [format %.3fum $top_y] \
            [format %.3fum [expr {$x + $half_track}]] [format %.3fum [expr {$top_y + 1.0}]]
        label $net c metal4
        port make
    }
}


gds write $build/viogap_core_magic.gds
quit -noprompt
