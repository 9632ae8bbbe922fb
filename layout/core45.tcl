# 4/5 core layout

# Device sizes by schematic instance, whole width in um
# Each half of a pair is drawn as two devices of w/2, the OR reference as four of w/4, and a
# tail as one device of nf fingers. The mode switches are drawn whole, one device each. Keep
# tail fingers 8 um or wider, because the models give a 4 um finger 9% less current than a
# whole 16 um device. The load width must be one that the kit's res_high_po generators draw
# (0.35, 0.69, 1.41, 2.85 or 5.73 um).
set size {
    cml_latch.XMT     {w 51 l 1    nf 6}
    cml_latch.XMCT    {w 14 l 0.15}
    cml_latch.XMDP    {w 6  l 0.15}
    cml_latch.XMHP    {w 8  l 0.15}
    cml_latch_or.XMT  {w 51 l 1    nf 6}
    cml_latch_or.XMCT {w 14 l 0.15}
    cml_latch_or.XMA  {w 14 l 0.15}
    cml_latch_or.XMR  {w 28 l 0.15}
    cml_latch_or.XMHP {w 8  l 0.15}
    mode_buf.XMT      {w 17 l 0.5  nf 2}
    mode_buf.XMM      {w 2  l 0.15}
    cml_load.XR1      {w 2.85 l 3.17}
}

set out build/layout
file mkdir $out
cd $out

# Start from no cells, since load would read a stale .mag back in
foreach stale [glob -nocomplain *.mag core45.gds] { file delete $stale }
drc off
units internal

# Pitches in um: transistor elements, gate bus levels, gaps between rows, cell margin
set element 1.2
set level_pitch 0.64
set row_gap 0.6
set margin 0.5

# Load segment heads, as the res_high_po generators draw them, and the gap between segments
set head 2.16
set load_gap 1.2

proc um {value} { return [expr {round($value*200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2contact [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3contact [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.2}] [expr {$y-0.22}] [expr {$x+0.2}] [expr {$y+0.22}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc hbus {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect metal2 [expr {$x1-0.16}] [expr {$y-0.16}] [expr {$x2+0.16}] [expr {$y+0.16}]
}

proc vbus {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect metal2 [expr {$x-0.16}] [expr {$y1-0.16}] [expr {$x+0.16}] [expr {$y2+0.16}]
}

proc column {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect metal3 [expr {$x-0.2}] [expr {$y1-0.2}] [expr {$x+0.2}] [expr {$y2+0.2}]
}

proc track {x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect metal4 [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
}

# Find an instance's outline in um
proc outline {name} {
    select cell $name
    set corners {}
    foreach value [box values] { lappend corners [expr {$value/200.0}] }
    select clear
    return $corners
}

# Move an instance so that the centre of its outline is at x y
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x*200 - ($x1+$x2)/2.0)}]
    set dy [expr {round($y*200 - ($y1+$y2)/2.0)}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
}

# Place a generated transistor with its origin at x y
# With contacts on both ends of the gate, the generator centres the device on its origin.
proc device {name type x y params} {
    box values 0 0 0 0
    set p [sky130::${type}_defaults]
    dict set p guard 0
    foreach {key value} $params { dict set p $key $value }
    magic::gencell sky130::$type $name {*}$p
    centre $name $x $y
}

# Record a piece of a net's horizontal m2 bus, joined later to the net's columns
# The kind names the bus's place (row and stripe or gate), so that a pair's two buses can be matched.
proc tap {net x y kind} {
    global taps
    lappend taps($net) [list $x $y $kind]
}

# Frame: rows stacked from the VSS rail up, each as tall as its tallest device in any cell
proc finger {key} {
    global size
    return [expr {double([dict get $size $key w])/[dict get $size $key nf]}]
}
proc half {key} {
    global size
    return [expr {[dict get $size $key w]/2.0}]
}

set heights [dict create \
    clock [tcl::mathfunc::max [half cml_latch.XMCT] [half cml_latch_or.XMCT] [dict get $size mode_buf.XMM w]] \
    tail [tcl::mathfunc::max [finger cml_latch.XMT] [finger cml_latch_or.XMT] [finger mode_buf.XMT]] \
    hold [tcl::mathfunc::max [half cml_latch.XMHP] [half cml_latch_or.XMHP]] \
    data [tcl::mathfunc::max [half cml_latch.XMDP] [half cml_latch_or.XMA] [expr {[half cml_latch_or.XMR]/2.0}]]]

# Gate bus levels above and below each row: the clock gates drop straight to the core's tracks,
# and only the mode switches use buses there; VBN runs under the tail from cell to cell; QP over
# the hold pair and QN under it; DP (A, VMID) over the data pair and DN (B) under it
set levels {clock {1 1} tail {0 1} hold {1 1} data {2 1}}

proc reach {height count} {
    global level_pitch
    return [expr {$height/2.0 + 0.32 + $level_pitch*max($count-1, 0) + 0.2}]
}

set vss_rail {0.3 1.3}
set rows {}
set y [expr {[lindex $vss_rail 1]+$row_gap}]
foreach name {clock tail hold data} {
    lassign [dict get $levels $name] above below
    set h [dict get $heights $name]
    set yc [expr {$y+[reach $h $below]}]
    dict set rows $name [list $yc $h]
    set y [expr {$yc+[reach $h $above]+$row_gap}]
    if {$name eq "hold"} {
        set tap_row [list $y [expr {$y+0.6}]]
        set y [expr {$y+0.6+$row_gap}]
    }
}

# The core's data tracks run in a band over the data row, and the loads stand over the band,
# so that the columns from the transistor rows to the tracks and loads stay short. The band's
# height is known once the tracks are packed, and the load block is placed then.
set band_bottom $y
set top $band_bottom
set load [dict get $size cml_load.XR1]
set load_pitch [expr {[dict get $load w]+$load_gap}]
set head_x [expr {([dict get $load l]-0.16)/2.0+$head/2.0}]
puts [format "layout: rows clock %.2f tail %.2f hold %.2f data %.2f, track band from %.2f um" \
    [lindex [dict get $rows clock] 0] [lindex [dict get $rows tail] 0] [lindex [dict get $rows hold] 0] \
    [lindex [dict get $rows data] 0] $band_bottom]

# Place the load block's six slots and the VDD rail over a band of the given number of tracks
proc frame_loads {slots} {
    global band_bottom band_top load_y load_pitch vdd_rail top size
    set w [dict get $size cml_load.XR1 w]
    set band_top [expr {$band_bottom+0.6+1.2*$slots}]
    set load_y {}
    for {set k 0} {$k < 6} {incr k} {
        lappend load_y [expr {$band_top+0.6+$w/2.0+$k*$load_pitch}]
    }
    set rail_y [lindex $load_y 5]
    set vdd_rail [list [expr {$rail_y-0.5}] [expr {$rail_y+0.5}]]
    set top [expr {$rail_y+$w/2.0+0.6}]
}

# Find a gate bus level, k = 0 next to the row's tallest device
proc level {row side k} {
    global rows level_pitch
    lassign [dict get $rows $row] yc h
    set d [expr {$h/2.0 + 0.32 + $level_pitch*$k}]
    return [expr {$side eq "top" ? $yc+$d : $yc-$d}]
}

# Spread a row's stripe nets over its shortest device, top to bottom
proc stripes {height nets} {
    set reach [expr {$height/2.0-0.2}]
    set step [expr {2*$reach/([llength $nets]-1)}]
    if {$step < 0.46} { error "layout: a $height um row has no room for stripe buses $nets" }
    set offsets {}
    set index 0
    foreach net $nets {
        dict lappend offsets $net [expr {$reach-$index*$step}]
        incr index
    }
    return $offsets
}

# Draw a row of single-finger devices centred on x = 0, every second element turned round
# Turning alternate elements keeps the row a mirror image about x = 0 and gives each drain stripe
# of a pair one source stripe and one drain of the other side as neighbours, the same on both sides.
# An element is a list of kind, gate, left and right nets and width. A dummy has every terminal
# on VSS. Each gate net has a side and a level in gates, and a pad away from its level is strapped
# to it in m1. A gate on side drop gets a column of its own from its lower pad, and the gates on
# side join share one column from the middle of an m2 bus between their lower pads; both are
# recorded in drops. Returns the half width of the row's outline.
proc row {name l type elements offsets gates} {
    global rows element drops
    set yc [lindex [dict get $rows $name] 0]
    set count [llength $elements]
    set x [expr {-($count-1)*$element/2.0}]
    set stripe [expr {($l+0.29)/2}]
    set index 0
    foreach item $elements {
        lassign $item kind gate left right w
        if {$index % 2 == 0} { lassign [list $right $left] left right }
        set device ${name}_${kind}_$index
        device $device $type $x $yc [list w $w l $l nf 1 topc 1 botc 1]
        set top [expr {$yc+$w/2.0+0.32}]
        set bottom [expr {$yc-$w/2.0-0.32}]

        if {$kind eq "dummy"} {
            # Short the dummy's gate to both stripes in m1, and tap its outer stripe
            rect metal1 [expr {$x-$stripe-0.115}] [expr {$top-0.42}] [expr {$x+$stripe+0.115}] [expr {$top+0.07}]
            set sx [expr {$index >= $count/2 ? $x+$stripe : $x-$stripe}]
            foreach dy [dict get $offsets VSS] {
                via1 $sx [expr {$yc+$dy}]
                tap VSS $sx [expr {$yc+$dy}] $name.s
            }
            set unused $bottom
        } else {
            foreach {net sx} [list $left [expr {$x-$stripe}] $right [expr {$x+$stripe}]] {
                foreach dy [dict get $offsets $net] {
                    via1 $sx [expr {$yc+$dy}]
                    tap $net $sx [expr {$yc+$dy}] $name.s
                }
            }
            lassign [dict get $gates $gate] side k
            if {$side eq "drop"} {
                via1 $x $bottom
                via2 $x $bottom
                lappend drops($gate) [list $x $bottom]
                set unused $top
            } elseif {$side eq "join"} {
                via1 $x $bottom
                lappend joins($gate) $x
                set bottom_pad $bottom
                set unused $top
            } else {
                set pad [expr {$side eq "top" ? $top : $bottom}]
                set gy [level $name $side $k]
                rect metal1 [expr {$x-0.16}] [expr {min($pad,$gy)-0.16}] [expr {$x+0.16}] [expr {max($pad,$gy)+0.16}]
                via1 $x $gy
                tap $gate $x $gy $name.g
                set unused [expr {$side eq "top" ? $bottom : $top}]
            }
        }

        # Widen the unused gate pad to the m1 area rule
        rect metal1 [expr {$x-0.16}] [expr {$unused-0.16}] [expr {$x+0.16}] [expr {$unused+0.16}]
        set x [expr {$x+$element}]
        incr index
    }

    # Join a net's gates on side join in m2 and drop one column from their middle
    foreach gate [array names joins] {
        set xs $joins($gate)
        set mid [expr {([tcl::mathfunc::min {*}$xs]+[tcl::mathfunc::max {*}$xs])/2.0}]
        hbus [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $bottom_pad
        via2 $mid $bottom_pad
        lappend drops($gate) [list $mid $bottom_pad]
    }
    return [lindex [outline ${name}_[lindex $elements end 0]_[expr {$count-1}]] 2]
}

# Draw a tail of nf fingers centred in the tail row, its outer stripes on VSS
# The fingers' gates are strapped from their lower pads to the VBN bus under the row.
# Returns the half width of its outline.
proc tail {params offsets} {
    global rows
    lassign [dict get $rows tail] yc
    set l [dict get $params l]
    set nf [dict get $params nf]
    set w [expr {[dict get $params w]/double($nf)}]
    device tail sky130_fd_pr__nfet_01v8 0 $yc [list w $w l $l nf $nf topc 1 botc 1]
    set step [expr {$l+0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {($k-$nf/2.0)*$step}]
        set net [expr {$k % 2 ? "TAIL" : "VSS"}]
        foreach dy [dict get $offsets $net] {
            via1 $sx [expr {$yc+$dy}]
            tap $net $sx [expr {$yc+$dy}] tail.s
        }
    }
    set pad [expr {$yc-$w/2.0-0.32}]
    set gy [level tail bot 0]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {($k+0.5-$nf/2.0)*$step}]
        rect metal1 [expr {$gx-0.16}] [expr {$gy-0.16}] [expr {$gx+0.16}] [expr {$pad+0.16}]
        via1 $gx $gy
        tap VBN $gx $gy tail.g
    }
    return [lindex [outline tail] 2]
}

# Draw a stack of load segments, each from the generator and turned on its side
# The segments sit on the load block's slots from first, one a slot, with heads at x = -head_x
# (left) and head_x (right).
proc load_stack {count first} {
    global size load_y
    set r [dict get $size cml_load.XR1]
    set w [dict get $r w]
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    if {[info commands sky130::${generator}_defaults] eq ""} {
        error "layout: no res_high_po generator draws w = $w"
    }
    set p [sky130::${generator}_defaults]
    dict set p w $w
    dict set p l [dict get $r l]
    dict set p guard 0
    for {set k $first} {$k < $first+$count} {incr k} {
        box values 0 0 0 0
        magic::gencell sky130::$generator load_$k {*}$p
        select cell load_$k
        clockwise 90
        select clear
        centre load_$k 0 [lindex $load_y $k]
    }
}

# Find the x of the VDD runs beside the load heads
proc load_reach {} {
    global head_x head
    return [expr {$head_x+$head/2.0+0.45}]
}

# Join a head to a VDD run beside it in m1
proc vdd_head {edge run y} {
    rect metal1 [expr {min($edge,$run)}] [expr {$y-0.3}] [expr {max($edge,$run)}] [expr {$y+0.3}]
    via1 $run $y
}

# Carry an output column up from the track band to its segment's head, or on to reach
proc load_tap {x y {reach {}}} {
    global band_bottom
    via1 $x $y
    via2 $x $y
    if {$reach eq ""} { set reach $y }
    column $x $band_bottom $reach
}

# Draw a latch's loads D A B B A D from the bottom, with A as QP's unit and B as QN's
# The middle joints run up the inner side of the heads, MIDP on the right and MIDN on the left,
# both from the second segment to the fifth. QP leaves from the second segment's left head and QN
# from the third segment's right head, on their columns. VDD runs down both sides beyond the heads,
# from the rail to the bottom dummy.
# B's two segments lie side by side, so MIDN faces itself where MIDP faces VDD heads. An li and m1
# strip on VDD in every gap between segments gives the heads more nearly the same neighbours.
proc latch_loads {} {
    global load_y head_x head load_pitch size
    set w [dict get $size cml_load.XR1 w]
    load_stack 6 0
    set inner [expr {$head_x-0.6}]
    set outer [load_reach]
    set edge [expr {$head_x+$head/2.0-0.15}]
    lassign $load_y y1 y2 y3 y4 y5 y6

    # Run VDD down both sides and tie the dummies and the units' upper ends to it
    foreach side {-1 1} {
        vbus [expr {$side*$outer}] $y1 $y6
        foreach y [list $y1 $y6] { vdd_head [expr {$side*$edge}] [expr {$side*$outer}] $y }
    }
    vdd_head -$edge -$outer $y5
    vdd_head $edge $outer $y4

    # Shield each gap between segments in li and m1
    for {set k 0} {$k < 5} {incr k} {
        set y [expr {[lindex $load_y $k]+$load_pitch/2.0}]
        rect metal1 -$outer [expr {$y-0.3}] $outer [expr {$y+0.3}]
        rect locali -$edge [expr {$y-0.3}] $edge [expr {$y+0.3}]
        rect viali [expr {0.3-$edge}] [expr {$y-0.085}] [expr {$edge-0.3}] [expr {$y+0.085}]
        foreach side {-1 1} { via1 [expr {$side*$outer}] $y }
    }

    # Join each unit's segments
    vbus $inner $y2 $y5
    via1 $inner $y2
    via1 $inner $y5
    vbus -$inner $y2 $y5
    via1 -$inner $y3
    via1 -$inner $y4

    # Tap the outputs
    # QP's column runs on over the whole third segment, so that it passes a head of MIDN as QN's
    # passes one of MIDP.
    load_tap -$head_x $y2 [expr {$y3+$w/2.0-0.2}]
    load_tap $head_x $y3
}

# Join every recorded bus to its net's columns in m3
# The two nets of a pair get buses that are mirror images about the cell's centre line, and the
# columns of a column pair cover the same heights, so that neither net carries more wire.
# A port column runs on to the track band or the cell's bottom edge for the core's tracks, and a
# dropped gate's own column runs to the bottom edge. A column is carried on to a height in extend.
proc columns {cell places ports pairs column_pairs {extend {}}} {
    global taps drops top portcol

    # Gather each net's buses, one for each kind and height
    set spans {}
    foreach net [array names taps] {
        set xs {}
        foreach piece $taps($net) {
            lassign $piece x y kind
            dict lappend xs [list $kind $y] $x
        }
        set cols {}
        if {[dict exists $places $net]} { set cols [dict get $places $net] }
        dict for {key pieces} $xs {
            set all [concat $pieces $cols]
            dict set spans $net $key [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        }
    }

    # Widen each pair's buses to mirror images, kind by kind
    foreach {plus minus} $pairs {
        foreach key [dict keys [dict get $spans $plus]] {
            lassign $key kind
            set match {}
            foreach other [dict keys [dict get $spans $minus]] {
                if {[lindex $other 0] eq $kind} { lappend match $other }
            }
            if {[llength $match] != 1} continue
            set other [lindex $match 0]
            lassign [dict get $spans $plus $key] p1 p2
            lassign [dict get $spans $minus $other] m1 m2
            set lo [expr {min($p1, -$m2)}]
            set hi [expr {max($p2, -$m1)}]
            dict set spans $plus $key [list $lo $hi]
            dict set spans $minus $other [list [expr {-$hi}] [expr {-$lo}]]
        }
    }

    # Draw the buses and find each column's heights
    set heights {}
    dict for {net buses} $spans {
        dict for {key span} $buses {
            set y [lindex $key 1]
            hbus {*}$span $y
            if {[dict exists $places $net]} {
                foreach cx [dict get $places $net] { via2 $cx $y }
                dict lappend heights $net $y
            }
        }
    }
    foreach net [dict keys $heights] {
        if {[dict exists $ports $net]} {
            dict lappend heights $net [expr {[dict get $ports $net] eq "top" ? $top : 0}]
        }
    }
    dict for {net y} $extend { dict lappend heights $net $y }
    foreach {plus minus} $column_pairs {
        set both [concat [dict get $heights $plus] [dict get $heights $minus]]
        dict set heights $plus $both
        dict set heights $minus $both
    }

    # Draw the columns
    dict for {net ys} $heights {
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach cx [dict get $places $net] { column $cx $y1 $y2 }
        if {[dict exists $ports $net]} { set portcol($cell,$net) [dict get $places $net] }
    }
    foreach net [array names drops] {
        set portcol($cell,$net) {}
        foreach drop $drops($net) {
            lassign $drop cx y
            column $cx $y 0
            lappend portcol($cell,$net) $cx
        }
    }
}

# Draw a cell's VSS rail in m2, which abuts in the row, and tap VSS on its edge columns
proc vss_rail {half_width vss_columns} {
    global vss_rail
    set vss_y [expr {([lindex $vss_rail 0]+[lindex $vss_rail 1])/2}]
    rect metal2 -$half_width [lindex $vss_rail 0] $half_width [lindex $vss_rail 1]
    foreach cx $vss_columns { tap VSS $cx $vss_y rail }
}

# Run the VBN bus under the tail to both edges, where it abuts the next cell's
# The bus feeds every tail from the mode buffer's one column, so that no VBN column runs
# beside the clock columns.
proc bias_bus {half_width} {
    set y [level tail bot 0]
    foreach side {-1 1} { tap VBN [expr {$side*($half_width-0.16)}] $y tail.g }
}

# Draw a cell's VDD rail in m2, which abuts in the row
proc vdd_rail {half_width} {
    global vdd_rail
    rect metal2 -$half_width [lindex $vdd_rail 0] $half_width [lindex $vdd_rail 1]
}

# Draw the transistors of a D latch or an OR latch, which share the clock, tail and hold rows
# The loads follow once the track band is known. Returns the cell's width.
proc draw_latch {cell} {
    global size taps drops margin head_x rows element top portcol
    array unset taps
    array unset drops
    load $cell

    puts "layout: drawing $cell"

    # Draw the clock pair between dummies
    # The outer CKP gates drop on a column each and the inner CKN gates on one, which keeps the
    # two phases' columns 1.8 um apart. The masters take CKN on their CKP pin, so each clock net
    # reaches three latches on outer columns and three on inner ones.
    set clock [dict get $size $cell.XMCT]
    set w [expr {[dict get $clock w]/2.0}]
    set plus  [list pair CKP TAIL TRACK $w]
    set minus [list pair CKN TAIL HOLD  $w]
    set dummy [list dummy VSS VSS VSS $w]
    set widths [list [row clock [dict get $clock l] sky130_fd_pr__nfet_01v8_lvt \
        [list $dummy $plus $minus $minus $plus $dummy] [stripes $w {VSS TRACK TAIL HOLD VSS}] \
        {CKP {drop 0} CKN {join 0}}]]

    # Draw the tail
    set tail [dict get $size $cell.XMT]
    lappend widths [tail $tail [stripes [expr {[dict get $tail w]/double([dict get $tail nf])}] {VSS TAIL VSS}]]

    # Draw the hold pair
    set hold_size [dict get $size $cell.XMHP]
    set w [expr {[dict get $hold_size w]/2.0}]
    set plus  [list keep QP HOLD QN $w]
    set minus [list keep QN HOLD QP $w]
    set dummy [list dummy VSS VSS VSS $w]
    lappend widths [row hold [dict get $hold_size l] sky130_fd_pr__nfet_01v8 \
        [list $dummy $plus $minus $minus $plus $dummy] [stripes $w {VSS QN HOLD QP VSS}] \
        {QP {top 0} QN {bot 0}}]

    # Draw the data pair, or the OR inputs round their VMID reference
    if {$cell eq "cml_latch"} {
        set data [dict get $size cml_latch.XMDP]
        set w [expr {[dict get $data w]/2.0}]
        set plus  [list data DP TRACK QN $w]
        set minus [list data DN TRACK QP $w]
        set dummy [list dummy VSS VSS VSS $w]
        lappend widths [row data [dict get $data l] sky130_fd_pr__nfet_01v8 \
            [list $dummy $plus $minus $minus $plus $dummy] [stripes $w {VSS QN TRACK QP VSS}] \
            {DP {top 0} DN {bot 0}}]
        set inputs {DP -0.8 DN 0.8 TRACK -3.4 HOLD 3.4}
        set ports {DP top DN top}
        set pairs {DP DN}
    } else {
        set input [dict get $size cml_latch_or.XMA]
        set wi [expr {[dict get $input w]/2.0}]
        set wr [expr {[dict get $size cml_latch_or.XMR w]/4.0}]
        set a [list input A TRACK QN $wi]
        set b [list input B TRACK QN $wi]
        set r [list reference VMID TRACK QP $wr]
        set dummy [list dummy VSS VSS VSS $wi]
        lappend widths [row data [dict get $input l] sky130_fd_pr__nfet_01v8 \
            [list $dummy $a $r $r $b $b $r $r $a $dummy] [stripes [expr {min($wi, $wr)}] {VSS QN TRACK QP VSS}] \
            {A {top 0} VMID {top 1} B {bot 0}}]
        set inputs {A -0.8 B 0.8 VMID 0 TRACK -4.8 HOLD 4.8}
        set ports {A top B top VMID top}
        set pairs {A B}
    }

    # Size the cell to its widest row
    lappend widths [expr {[load_reach]+0.16}]
    set half_width [expr {[tcl::mathfunc::max {*}$widths]+$margin}]
    set edge [expr {$half_width-0.5}]
    vss_rail $half_width [list -$edge $edge]
    bias_bus $half_width

    # Join each net to its columns
    # TRACK and HOLD run on over the data row, so QP and QN cross the same wires. The output
    # columns stand over the outer stripes of the second elements, TRACK or HOLD in every row,
    # since over a drain stripe of either output they would load one side.
    set output_x [expr {1.5*$element+([dict get $hold_size l]+0.29)/2}]
    columns $cell [concat [list VSS [list -$edge $edge] TAIL 0 QP -$output_x QN $output_x] $inputs] \
        [concat $ports {QP top QN top}] \
        [concat {QP QN TRACK HOLD} $pairs] \
        [concat {QP QN TRACK HOLD} $pairs] \
        [list TRACK [level data top 0]]

    # Step the output columns out to the load heads at the band's lower edge
    foreach {net side} {QP -1 QN 1} {
        rect metal3 [expr {$side*$output_x-0.2}] [expr {$top-0.2}] [expr {$side*$head_x+0.2}] [expr {$top+0.2}]
        set portcol($cell,$net) [expr {$side*$head_x}]
    }
    return [expr {2*$half_width}]
}

# Draw a latch's loads and VDD rail over the track band
proc finish_latch {cell half_width} {
    load $cell
    latch_loads
    vdd_rail $half_width
    save $cell
}

# Draw the mode buffer's switch pair and tail; the loads follow with the latches'
proc draw_mode {} {
    global size taps drops margin head_x
    array unset taps
    array unset drops
    load mode_buf

    puts "layout: drawing mode_buf"

    # Draw the switch pair between dummies, and the tail
    set switch [dict get $size mode_buf.XMM]
    set w [dict get $switch w]
    set dummy [list dummy VSS VSS VSS $w]
    set widths [list [row clock [dict get $switch l] sky130_fd_pr__nfet_01v8 \
        [list $dummy [list switch M TAIL MB $w] [list switch MN TAIL VDD $w] $dummy] \
        [stripes $w {MB VDD TAIL VSS}] {M {top 0} MN {bot 0}}]]
    set tail [dict get $size mode_buf.XMT]
    lappend widths [tail $tail [stripes [expr {[dict get $tail w]/double([dict get $tail nf])}] {VSS TAIL VSS}]]

    lappend widths [expr {$head_x+$::head/2.0+0.5}]
    set half_width [expr {[tcl::mathfunc::max {*}$widths]+$margin}]
    set edge [expr {$half_width-0.5}]
    vss_rail $half_width [list -$edge $edge]
    bias_bus $half_width

    # VDD leaves on a column like a port, and reaches the rail with the loads
    columns mode_buf [list VSS [list -$edge $edge] VDD 1.6 M -0.8 MN 0.8 TAIL 0 VBN 2.6 MB -$head_x] \
        {M top MN top MB top VDD top VBN bottom} {M MN} {M MN}
    return [expr {2*$half_width}]
}

# Draw the mode buffer's two load units as one serpentine down from the rail:
# VDD, MIDA, MBTOP, MIDB, MB
proc finish_mode {half_width} {
    global head_x load_y vdd_rail band_bottom
    load mode_buf
    load_stack 4 2
    lassign $load_y y1 y2 y3 y4 y5 y6
    via1 -$head_x $y6
    foreach {side upper lower} [list 1 $y6 $y5 -1 $y5 $y4 1 $y4 $y3] {
        set x [expr {$side*$head_x}]
        rect metal1 [expr {$x-0.5}] $lower [expr {$x+0.5}] $upper
    }
    load_tap -$head_x $y3
    set rail_y [expr {([lindex $vdd_rail 0]+[lindex $vdd_rail 1])/2}]
    via2 1.6 $rail_y
    column 1.6 $band_bottom $rail_y
    vdd_rail $half_width
    save mode_buf
}

set cellwidth(cml_latch) [draw_latch cml_latch]
set cellwidth(cml_latch_or) [draw_latch cml_latch_or]
set cellwidth(mode_buf) [draw_mode]

# Place the six latches and the mode buffer in a row
# The order keeps every latch within three places of the latches it drives.
set instances {
    F2M cml_latch    {DP Q1P DN Q1N CKP CKN CKN CKP QP M2P QN M2N}
    F1S cml_latch    {DP M1P DN M1N CKP CKP CKN CKN QP Q1P QN Q1N}
    F1M cml_latch_or {A Q2P B Q3P VMID VMID CKP CKN CKN CKP QP M1N QN M1P}
    F2S cml_latch    {DP M2P DN M2N CKP CKP CKN CKN QP Q2P QN Q2N}
    F3M cml_latch_or {A Q2N B MB VMID VMID CKP CKN CKN CKP QP M3N QN M3P}
    F3S cml_latch    {DP M3P DN M3N CKP CKP CKN CKN QP Q3P QN Q3N}
    MODE mode_buf    {M M MN MN MB MB VBN VBN}
}
set ports {CKP CKN M MN Q2P Q2N VMID VBN}
set pairs {Q1P Q1N M1P M1N M2P M2N Q2P Q2N M3P M3N Q3P Q3N M MN}
set x 0
set places {}
foreach {inst cell pins} $instances {
    set xc [expr {$x+$cellwidth($cell)/2.0}]
    lappend places $inst $cell $xc
    foreach {pin net} $pins {
        foreach cx $portcol($cell,$pin) { lappend ends($net) [expr {$xc+$cx}] }
    }
    set x [expr {$x+$cellwidth($cell)}]
}
set width $x

# Note every column that crosses the band, so that the tracks' swaps keep clear of them
set crossing {}
foreach {inst cell xc} $places {
    foreach offset [list -$head_x $head_x] { lappend crossing [expr {$xc+$offset}] }
    if {$cell eq "mode_buf"} { lappend crossing [expr {$xc+1.6}] }
}
foreach net [array names ends] { lappend crossing {*}$ends($net) }

# Find each track's span, a port's label end included; a pair's two tracks share one span
proc span {net} {
    global ends ports
    set x1 [tcl::mathfunc::min {*}$ends($net)]
    set x2 [tcl::mathfunc::max {*}$ends($net)]
    if {$net in $ports} { set x2 [expr {max($x2, $x1+1.0)}] }
    return [list $x1 $x2]
}
proc pair_span {plus minus} {
    lassign [span $plus] p1 p2
    lassign [span $minus] m1 m2
    return [list [expr {min($p1, $m1)}] [expr {max($p2, $m2)}]]
}

# Pack the data tracks into the band, a pair in two neighbouring slots over one span
set groups {}
set paired {}
foreach {plus minus} $pairs {
    lappend groups [concat [list [list $plus $minus]] [pair_span $plus $minus]]
    lappend paired $plus $minus
}
foreach net [array names ends] {
    if {$net in {CKP CKN VBN} || $net in $paired} continue
    if {[llength $ends($net)] < 2 && $net ni $ports} continue
    lappend groups [concat [list [list $net]] [span $net]]
}
set groups [lsort -real -index 1 $groups]
set slot_end {}
set packed {}
foreach group $groups {
    lassign $group nets x1 x2
    set need [llength $nets]
    set slot -1
    for {set k 0} {$k+$need <= [llength $slot_end]} {incr k} {
        set free 1
        for {set j $k} {$j < $k+$need} {incr j} {
            if {[lindex $slot_end $j] + 1.0 >= $x1} { set free 0 }
        }
        if {$free} { set slot $k; break }
    }
    if {$slot < 0} {
        set slot [llength $slot_end]
        for {set j 0} {$j < $need} {incr j} { lappend slot_end $x2 }
    } else {
        for {set j $slot} {$j < $slot+$need} {incr j} { lset slot_end $j $x2 }
    }
    lappend packed [list $nets $x1 $x2 $slot]
}

# Draw the loads over the band
frame_loads [llength $slot_end]
finish_latch cml_latch [expr {$cellwidth(cml_latch)/2.0}]
finish_latch cml_latch_or [expr {$cellwidth(cml_latch_or)/2.0}]
finish_mode [expr {$cellwidth(mode_buf)/2.0}]
puts [format "layout: %d track slots, loads %.2f to %.2f, cell height %.2f um" \
    [llength $slot_end] [lindex $load_y 0] [lindex $load_y 5] $top]

load core45
puts "layout: drawing core45"
foreach {inst cell xc} $places {
    box values [um $xc] 0 [um $xc] 0
    getcell $cell child 0 0
    identify $inst
    select clear
}

# Run the rails across the row
rect metal2 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect metal2 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

# Drop each of a net's columns to the deepest track of its group, with a via on the net's own track
proc drop_columns {net deepest y_at} {
    global ends band_bottom
    set edge [expr {$deepest > 0 ? $band_bottom : 0}]
    foreach cx $ends($net) {
        column $cx $edge $deepest
        via3 $cx [{*}$y_at $cx]
    }
}

# Run the clock pair along the bottom, its two tracks swapped halfway
# Each phase reaches half its gates from the upper track and half from the lower, so both cross
# the other's track as often, and every column stops on its own track. The ring's bottom strip
# mirrors the VSS rail about the pair. VBN leaves from the mode buffer, beyond the clock tracks'
# ends, so no VBN wire runs beside them.
set track_y {}
set clock_upper -1.0
set clock_low -3.0
lassign [pair_span CKP CKN] x1 x2

# Swap at the edge between the third and fourth latches, where no clock column stands
lassign [lrange $places 6 8] inst cell xc
set swap [expr {$xc+$cellwidth($cell)/2.0}]
set clock_mid [expr {($clock_upper+$clock_low)/2.0}]
set step_in [expr {$swap-0.8}]
set step_out [expr {$swap+0.8}]

# Step CKP down in m4
track $x1 $swap $clock_upper
rect metal4 [expr {$swap-0.2}] [expr {$clock_low-0.2}] [expr {$swap+0.2}] [expr {$clock_upper+0.2}]
track $swap $x2 $clock_low

# Step CKN up under it in m3
track $x1 $step_in $clock_low
via3 $step_in $clock_low
column $step_in $clock_low $clock_mid
rect metal3 [expr {$step_in-0.2}] [expr {$clock_mid-0.2}] [expr {$step_out+0.2}] [expr {$clock_mid+0.2}]
column $step_out $clock_mid $clock_upper
via3 $step_out $clock_upper
track $step_out $x2 $clock_upper

# Drop each clock column to its own track
set ckp_at [list apply {{swap upper low x} { expr {$x < $swap ? $upper : $low} }} $swap $clock_upper $clock_low]
set ckn_at [list apply {{swap upper low x} { expr {$x < $swap ? $low : $upper} }} $swap $clock_upper $clock_low]
foreach {net at} [list CKP $ckp_at CKN $ckn_at] {
    foreach cx $ends($net) {
        column $cx 0 [{*}$at $cx]
        via3 $cx [{*}$at $cx]
    }
}
dict set track_y CKP [list $clock_low $x2]
dict set track_y CKN [list $clock_upper $x2]

# Run VBN's port track from the mode buffer's column
lassign [span VBN] x1 x2
drop_columns VBN $clock_low [list apply {{y x} { return $y }} $clock_low]
track $x1 $x2 $clock_low
dict set track_y VBN [list $clock_low $x2]

# Find where a pair's tracks can swap slots: near the middle of the span, clear of every column
proc twist_place {x1 x2} {
    global crossing
    set middle [expr {round(($x1+$x2)*10)/20.0}]
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$middle+0.05*$step}] [expr {$middle-0.05*$step}]] {
            if {$x < $x1+1.5 || $x > $x2-1.5} continue
            set clear 1
            foreach cx $crossing { if {abs($cx-$x) < 1.5} { set clear 0; break } }
            if {$clear} { return $x }
        }
    }
    return {}
}

# Draw a pair's two tracks, swapped between their slots halfway so that each net spends half
# its length beside either neighbour. The plus net crosses under the minus net in m3.
proc pair_tracks {plus minus x1 x2 lower upper} {
    global track_y
    set middle [twist_place $x1 $x2]
    if {$middle eq ""} {
        track $x1 $x2 $lower
        track $x1 $x2 $upper
        set plus_at [list apply {{y x} { return $y }} $lower]
        set minus_at [list apply {{y x} { return $y }} $upper]
        dict set track_y $plus [list $lower $x2]
        dict set track_y $minus [list $upper $x2]
    } else {
        set left [expr {$middle-0.8}]
        set right [expr {$middle+0.8}]
        track $x1 $left $lower
        via3 $left $lower
        column $left $lower $upper
        rect metal3 [expr {$left-0.2}] [expr {$upper-0.2}] [expr {$right+0.2}] [expr {$upper+0.2}]
        track $right $x2 $upper
        via3 $right $upper
        track $x1 $middle $upper
        rect metal4 [expr {$middle-0.2}] [expr {$lower-0.2}] [expr {$middle+0.2}] [expr {$upper+0.2}]
        track $middle $x2 $lower
        set plus_at [list apply {{middle lower upper x} { expr {$x < $middle ? $lower : $upper} }} $middle $lower $upper]
        set minus_at [list apply {{middle lower upper x} { expr {$x < $middle ? $upper : $lower} }} $middle $lower $upper]
        dict set track_y $plus [list $upper $x2]
        dict set track_y $minus [list $lower $x2]
    }
    drop_columns $plus $upper $plus_at
    drop_columns $minus $upper $minus_at
}

# Draw the band's tracks
foreach item $packed {
    lassign $item nets x1 x2 slot
    set lower [expr {$band_bottom+0.6+1.2*$slot}]
    if {[llength $nets] == 2} {
        pair_tracks {*}$nets $x1 $x2 $lower [expr {$lower+1.2}]
    } else {
        set net [lindex $nets 0]
        track $x1 $x2 $lower
        drop_columns $net $lower [list apply {{y x} { return $y }} $lower]
        dict set track_y $net [list $lower $x2]
    }
}

# Draw tap strips across the row and a guard ring round the core
proc tap_strip {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2-$x1 > $y2-$y1} {
        rect psubstratepcontact [expr {$x1+0.2}] [expr {$y1+0.15}] [expr {$x2-0.2}] [expr {$y2-0.15}]
        rect viali [expr {$x1+0.2}] [expr {$y1+0.15}] [expr {$x2-0.2}] [expr {$y2-0.15}]
    } else {
        rect psubstratepcontact [expr {$x1+0.15}] [expr {$y1+0.2}] [expr {$x2-0.15}] [expr {$y2-0.2}]
        rect viali [expr {$x1+0.15}] [expr {$y1+0.2}] [expr {$x2-0.15}] [expr {$y2-0.2}]
    }
}

# Join an m2 strip to the tap strip beneath it
proc strap_strip {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    set y [expr {($y1+$y2)/2.0}]
    for {set vx [expr {$x1+0.4}]} {$vx < $x2-0.3} {set vx [expr {$vx+2.5}]} {
        via1 $vx $y
    }
}

set left -1.0
set right [expr {$width+1.0}]
set rail_gap [expr {[lindex $vss_rail 0]-$clock_upper}]
set rail_height [expr {[lindex $vss_rail 1]-[lindex $vss_rail 0]}]
set bottom [expr {$clock_low-$rail_gap-$rail_height}]
set ring_top [expr {$top+0.6}]

# The ring's bottom strip is as wide as the VSS rail and as far from CKN as the rail is from CKP
tap_strip $left $bottom $right [expr {$bottom+$rail_height}]
strap_strip $left $bottom $right [expr {$bottom+$rail_height}]
tap_strip $left [expr {$ring_top-0.6}] $right $ring_top
tap_strip $left $bottom [expr {$left+0.6}] $ring_top
tap_strip [expr {$right-0.6}] $bottom $right $ring_top
tap_strip $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
strap_strip $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]

# Keep every n-diffusion within 15 um of a tap (LU.2) with a strip between hold and data rows
tap_strip $left [lindex $tap_row 0] $right [lindex $tap_row 1]

# Label the ports on metal
proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
foreach net $ports {
    lassign [dict get $track_y $net] y x2
    port_label $net metal4 [expr {$x2-0.6}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
}
port_label VDD metal2 0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1]
port_label VSS metal2 0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1]

# Write the cells and the GDS
select top cell
puts [format "layout: core45 outline %.1f x %.1f um" [expr {$right-$left}] [expr {$ring_top-$bottom}]]
writeall force
gds write core45.gds
quit -noprompt
