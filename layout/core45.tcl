# 4/5 core layout

# Device sizes by schematic instance, whole width in um
# Each half of a pair is drawn as two devices of w/2, and a tail as nf fingers.
# The mode switches are drawn whole, one device each. Keep tail fingers 8 um or wider,
# because the models give a 4 um finger 9% less current than a whole 16 um device.
set size {
    cml_latch.XMT     {w 34 l 0.5  nf 4}
    cml_latch.XMCT    {w 14 l 0.15}
    cml_latch.XMDP    {w 6  l 0.15}
    cml_latch.XMHP    {w 8  l 0.15}
    cml_latch_or.XMT  {w 34 l 0.5  nf 4}
    cml_latch_or.XMCT {w 14 l 0.15}
    cml_latch_or.XMA  {w 12 l 0.15}
    cml_latch_or.XMR  {w 20 l 0.15}
    cml_latch_or.XMHP {w 8  l 0.15}
    mode_buf.XMT      {w 17 l 0.5  nf 2}
    mode_buf.XMM      {w 2  l 0.15}
    cml_load.XR1      {w 2  l 1.87}
}

set out build/layout
file mkdir $out
cd $out

# Start from no cells, since load would read a stale .mag back in
foreach stale [glob -nocomplain *.mag core45.gds] { file delete $stale }
drc off
units internal

# Cell frame in um: rails, row centres, load and cell pitches
set frame {
    vss_rail   {0.3 1.3}
    clock_row  6.4
    hold_row   14.0
    tap_row    {17.0 17.6}
    data_row   24.1
    load_row   33.3
    vdd_rail   {36.9 37.9}
    top        38.2
    pitch      12.5
    load_x     1.5
    load_pitch 3.0
    element    1.2
}
foreach {key value} $frame { set $key $value }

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

# Record a net's horizontal m2 piece, joined later to the net's column
proc tap {net x1 x2 y} {
    global taps
    lappend taps($net) [list $x1 $x2 $y]
}

# Draw one transistor row of single-finger devices
# An element is a list of kind, gate, left and right nets, gate side and width.
# A dummy has every terminal on VSS. Each source and drain net gets an m2 bus at its offset
# from the row centre, and each gate a bus above the row (top), below it (bottom) or
# a second bus further below (low), reached by an m1 strap from the lower pad.
proc row {yc l type elements offsets {x0 0.9}} {
    global element
    set x $x0
    set index 0
    foreach item $elements {
        lassign $item kind gate left right side w
        set name [format "%s_%d" $kind [incr index]]
        device $name $type $x $yc [list w $w l $l nf 1 topc 1 botc 1]

        # Find the source and drain stripes, which the generator puts (l + 0.29)/2 off the gate
        set stripe [expr {($l+0.29)/2}]
        set top [expr {$yc+$w/2.0}]
        if {$kind eq "dummy"} {
            # Short the dummy's gate to both stripes in m1
            rect metal1 [expr {$x-$stripe-0.115}] [expr {$top-0.1}] [expr {$x+$stripe+0.115}] [expr {$top+0.39}]
            set y [expr {$yc+[dict get $offsets VSS]}]
            via1 [expr {$x-$stripe}] $y
            tap VSS [expr {$x-$stripe}] [expr {$x-$stripe}] $y
        } else {
            foreach {net sx} [list $left [expr {$x-$stripe}] $right [expr {$x+$stripe}]] {
                set y [expr {$yc+[dict get $offsets $net]}]
                via1 $sx $y
                tap $net $sx $sx $y
            }
            set gy [expr {$side eq "top" ? $yc+$w/2.0+0.32 : $yc-$w/2.0-0.32}]
            if {$side eq "low"} {
                set pad $gy
                set gy [expr {$gy-0.64}]
                rect metal1 [expr {$x-0.16}] [expr {$gy-0.16}] [expr {$x+0.16}] [expr {$pad+0.16}]
            }
            via1 $x $gy
            tap $gate $x $x $gy
        }

        # Widen the unused gate pad to the m1 area rule
        set uy [expr {$side eq "top" || $kind eq "dummy" ? $yc-$w/2.0-0.32 : $yc+$w/2.0+0.32}]
        rect metal1 [expr {$x-0.16}] [expr {$uy-0.16}] [expr {$x+0.16}] [expr {$uy+0.16}]
        set x [expr {$x+$element}]
    }
    return [expr {$x-$element}]
}

# Draw a multi-finger tail with its gate on the top pads
proc tail {name yc xc params offsets gate drain source} {
    set l [dict get $params l]
    set nf [dict get $params nf]
    set w [expr {[dict get $params w]/double($nf)}]
    device $name sky130_fd_pr__nfet_01v8 $xc $yc [list w $w l $l nf $nf topc 1 botc 1]
    set step [expr {$l+0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xc+($k-$nf/2.0)*$step}]
        set net [expr {$k % 2 ? $drain : $source}]
        set y [expr {$yc+[dict get $offsets $net]}]
        via1 $sx $y
        tap $net $sx $sx $y
    }
    set gy [expr {$yc+$w/2.0+0.32}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$xc+($k+0.5-$nf/2.0)*$step}]
        via1 $gx $gy
        tap $gate $gx $gx $gy
    }
}

# Draw the two load units of a cell interleaved
# The second unit is turned upside down, so each unit's middle bus runs past the other's pads.
proc loads {yc top_outer_0 top_outer_2 bottom_outer_1 bottom_outer_3} {
    global load_x load_pitch
    set x $load_x
    set p $load_pitch
    box values [um $x] [um $yc] [um $x] [um $yc]
    getcell cml_load child 0 0
    identify load_a
    box values [um [expr {$x+$p}]] [um $yc] [um [expr {$x+$p}]] [um $yc]
    getcell cml_load child 0 0
    identify load_b
    upsidedown
    select clear
    set yt [expr {$yc+2.7}]
    set yb [expr {$yc-2.7}]
    foreach {net dx y} [list $top_outer_0 0 $yt $top_outer_2 2 $yt $bottom_outer_1 1 $yb $bottom_outer_3 3 $yb] {
        set px [expr {$x+$dx*$p}]
        via1 $px $y
        tap $net $px $px $y
    }
}

# Join every recorded piece of a net to its m3 column
# A port column runs on to the cell's top or bottom edge for the core's tracks.
proc columns {cell places ports} {
    global taps top portcol

    # Run a bus along the row for a net with no column
    foreach net [array names taps] {
        if {[dict exists $places $net]} continue
        set rows {}
        foreach piece $taps($net) {
            lassign $piece x1 x2 y
            dict lappend rows $y $x1 $x2
        }
        dict for {y xs} $rows {
            hbus [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        }
    }

    foreach {net cx} $places {
        set ys {}
        foreach piece $taps($net) {
            lassign $piece x1 x2 y
            hbus [expr {min($x1,$cx)}] [expr {max($x2,$cx)}] $y
            via2 $cx $y
            lappend ys $y
        }
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        if {[dict exists $ports $net]} {
            set side [dict get $ports $net]
            if {$side eq "top"} { set yhi $top } else { set ylo 0 }
            set portcol($cell,$net) $cx
        }
        rect metal3 [expr {$cx-0.2}] [expr {$ylo-0.2}] [expr {$cx+0.2}] [expr {$yhi+0.2}]
    }
}

# Draw a cell's VSS and VDD rails in m2, which abut in the row
proc rails {} {
    global vss_rail vdd_rail pitch taps
    set vss_y [expr {([lindex $vss_rail 0]+[lindex $vss_rail 1])/2}]
    set vdd_y [expr {([lindex $vdd_rail 0]+[lindex $vdd_rail 1])/2}]
    rect metal2 0 [lindex $vss_rail 0] $pitch [lindex $vss_rail 1]
    rect metal2 0 [lindex $vdd_rail 0] $pitch [lindex $vdd_rail 1]
    tap VSS 0 0 $vss_y
    tap VDD 0 0 $vdd_y
}

# Draw the load unit: two segments two pitches apart, joined at their lower heads
# The kit's generators draw res_high_po only at its fixed widths, and 2 um is none of them,
# so the 2.85 um generator is given the width as its own minimum and maximum. Magic extracts
# the segment as res_high_po w=2 l=1.87, as the schematic has it.
proc draw_load {} {
    global size load_pitch
    load cml_load
    set r [dict get $size cml_load.XR1]
    set p [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
    foreach key {w wmin wmax} { dict set p $key [dict get $r w] }
    dict set p l [dict get $r l]
    dict set p guard 0
    foreach {name x} [list upper 0 lower [expr {2*$load_pitch}]] {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name {*}$p
        centre $name $x 0
        via1 $x -1.1
    }
    hbus 0 [expr {2*$load_pitch}] -1.1
    save cml_load
}

# Draw a D latch or an OR latch, which share the clock, hold and load rows
proc draw_latch {cell} {
    global size taps clock_row hold_row data_row load_row element
    array unset taps
    load $cell

    puts "layout: drawing $cell"

    # Draw the clock pair between dummies, with the tail beside it
    # Both clock gates are taken from below, so their columns to the core's tracks stay short.
    set clock [dict get $size $cell.XMCT]
    set w [expr {[dict get $clock w]/2.0}]
    set track   [list track CKP TAIL TRACK low $w]
    set hold    [list hold  CKN TAIL HOLD  bot $w]
    set dummy   [list dummy VSS VSS VSS top $w]
    set offsets {TRACK 2.1 HOLD 0.7 TAIL -0.7 VSS -2.1}
    set last [row $clock_row [dict get $clock l] sky130_fd_pr__nfet_01v8_lvt \
        [list $dummy $track $hold $hold $track $dummy] $offsets]
    set tail [dict get $size $cell.XMT]
    set tail_x [expr {$last+3.0}]
    tail tail $clock_row $tail_x $tail $offsets VBN TAIL VSS

    # Draw the hold pair
    set hold_size [dict get $size $cell.XMHP]
    set w [expr {[dict get $hold_size w]/2.0}]
    set plus  [list keep QP HOLD QN top $w]
    set minus [list keep QN HOLD QP bot $w]
    set dummy [list dummy VSS VSS VSS top $w]
    row $hold_row [dict get $hold_size l] sky130_fd_pr__nfet_01v8 \
        [list $dummy $plus $minus $minus $plus $dummy] {QP 1.65 HOLD 0.55 QN -0.55 VSS -1.65}

    # Draw the data pair, or the OR inputs round their VMID reference
    if {$cell eq "cml_latch"} {
        set data [dict get $size cml_latch.XMDP]
        set w [expr {[dict get $data w]/2.0}]
        set plus  [list data DP TRACK QN top $w]
        set minus [list data DN TRACK QP bot $w]
        set dummy [list dummy VSS VSS VSS top $w]
        row $data_row [dict get $data l] sky130_fd_pr__nfet_01v8 \
            [list $dummy $plus $minus $minus $plus $dummy] {QN 1.3 TRACK 0.43 QP -0.43 VSS -1.3}
        set inputs {DP 5.3 DN 6.1}
        set ports {DP top DN top}
    } else {
        set input [dict get $size cml_latch_or.XMA]
        set wi [expr {[dict get $input w]/2.0}]
        set wr [expr {[dict get $size cml_latch_or.XMR w]/2.0}]
        set a [list input A TRACK QN top $wi]
        set b [list input B TRACK QN bot $wi]
        set r [list reference VMID TRACK QP top $wr]
        set dummy [list dummy VSS VSS VSS top $wi]
        row $data_row [dict get $input l] sky130_fd_pr__nfet_01v8 \
            [list $dummy $a $r $b $b $r $a $dummy] {QN 2.1 TRACK 0.7 QP -0.7 VSS -2.1}
        set inputs {A 5.3 B 6.1 VMID 9.1}
        set ports {A top B top VMID top}
    }

    # Draw the loads and rails, then join each net to its column
    loads $load_row VDD QP VDD QN
    rails

    columns $cell [concat {VSS 0.6 CKP 1.4 TRACK 2.2 CKN 3.0 HOLD 3.8 VDD 4.5 QP 7.5 VBN 8.3 QN 10.5} $inputs] \
        [concat $ports {QP top QN top CKP bottom CKN bottom VBN bottom}]
    save $cell
}

proc draw_mode {} {
    global size taps clock_row load_row
    array unset taps
    load mode_buf

    puts "layout: drawing mode_buf"

    # Draw the switch pair and its tail
    set switch [dict get $size mode_buf.XMM]
    set w [dict get $switch w]
    set offsets {MB 0.69 VDD 0.23 TAIL -0.23 VSS -0.69}
    set last [row $clock_row [dict get $switch l] sky130_fd_pr__nfet_01v8 \
        [list [list dummy VSS VSS VSS top $w] [list switch M TAIL MB top $w] \
              [list switch MN TAIL VDD bot $w] [list dummy VSS VSS VSS top $w]] $offsets]
    tail tail $clock_row [expr {$last+2.6}] [dict get $size mode_buf.XMT] $offsets VBN TAIL VSS

    # Draw the two loads in series, the rails and the columns
    loads $load_row VDD MBTOP MBTOP MB
    rails

    columns mode_buf {VSS 0.6 VDD 1.5 M 2.4 MN 3.2 MBTOP 4.5 VBN 5.6 MB 10.5} \
        {M top MN top MB top VBN bottom}
    save mode_buf
}

draw_load
draw_latch cml_latch
draw_latch cml_latch_or
draw_mode

# Place the six latches and the mode buffer in a row
# The order keeps every latch within three places of the latches it drives.
load core45
puts "layout: drawing core45"
set instances {
    F2M cml_latch    {DP Q1P DN Q1N CKP CKN CKN CKP QP M2P QN M2N VBN VBN}
    F1S cml_latch    {DP M1P DN M1N CKP CKP CKN CKN QP Q1P QN Q1N VBN VBN}
    F1M cml_latch_or {A Q2P B Q3P VMID VMID CKP CKN CKN CKP QP M1N QN M1P VBN VBN}
    F2S cml_latch    {DP M2P DN M2N CKP CKP CKN CKN QP Q2P QN Q2N VBN VBN}
    F3M cml_latch_or {A Q2N B MB VMID VMID CKP CKN CKN CKP QP M3N QN M3P VBN VBN}
    F3S cml_latch    {DP M3P DN M3N CKP CKP CKN CKN QP Q3P QN Q3N VBN VBN}
    MODE mode_buf    {M M MN MN MB MB VBN VBN}
}
set ports {CKP CKN M MN Q2P Q2N VMID VBN}
set x 0
foreach {inst cell pins} $instances {
    box values [um $x] 0 [um $x] 0
    getcell $cell child 0 0
    identify $inst
    select clear
    foreach {pin net} $pins {
        lappend ends($net) [expr {$x+$portcol($cell,$pin)}]
    }
    set x [expr {$x+$pitch}]
}
set width $x

# Run the rails across the row
rect metal2 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect metal2 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

# Find each track's span, a port's label end included
proc span {net} {
    global ends ports
    set x1 [tcl::mathfunc::min {*}$ends($net)]
    set x2 [tcl::mathfunc::max {*}$ends($net)]
    if {$net in $ports} { set x2 [expr {max($x2, $x1+1.0)}] }
    return [list $x1 $x2]
}

# Run the clock pair and the bias along the bottom, 1.2 um apart
# CKP and CKN run under all six latches, one on each side of VBN, so each latch sees the same
# pair and the two clock phases couple equally into the bias.
set bottom_tracks {CKP -0.8 VBN -2.4 CKN -4.0}
set track_y {}
foreach {net y} $bottom_tracks {
    foreach cx $ends($net) {
        rect metal3 [expr {$cx-0.2}] [expr {$y-0.22}] [expr {$cx+0.2}] 0.2
        via3 $cx $y
    }
    lassign [span $net] x1 x2
    rect metal4 [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
    dict set track_y $net [list $y $x2]
}

# Run the data tracks above the row, packed where their spans allow, 0.8 um apart
set spans {}
foreach net [array names ends] {
    if {$net in {CKP CKN VBN}} continue
    if {[llength $ends($net)] < 2 && $net ni $ports} continue
    lappend spans [concat $net [span $net]]
}
set spans [lsort -real -index 1 $spans]
set track_end {}
foreach item $spans {
    lassign $item net x1 x2
    set slot -1
    for {set k 0} {$k < [llength $track_end]} {incr k} {
        if {[lindex $track_end $k] + 1.0 < $x1} { set slot $k; break }
    }
    if {$slot < 0} {
        set slot [llength $track_end]
        lappend track_end $x2
    } else {
        lset track_end $slot $x2
    }
    set y [expr {$top+0.6+1.2*$slot}]
    foreach cx $ends($net) {
        rect metal3 [expr {$cx-0.2}] [expr {$top-0.2}] [expr {$cx+0.2}] [expr {$y+0.22}]
        via3 $cx $y
    }
    rect metal4 [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
    dict set track_y $net [list $y $x2]
}
set channel_top [expr {$top+0.6+1.2*[llength $track_end]}]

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
set left -1.5
set right [expr {$width+1.0}]
set bottom -5.4
set ring_top [expr {$channel_top+0.6}]
tap_strip $left $bottom $right [expr {$bottom+0.6}]
tap_strip $left [expr {$ring_top-0.6}] $right $ring_top
tap_strip $left $bottom [expr {$left+0.6}] $ring_top
tap_strip [expr {$right-0.6}] $bottom $right $ring_top
tap_strip $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]

# Keep every n-diffusion within 15 um of a tap (LU.2) with a strip between hold and data rows
tap_strip $left [lindex $tap_row 0] $right [lindex $tap_row 1]

# Join the VSS rail to the strip beneath it
rect metal2 $left [lindex $vss_rail 0] $right [lindex $vss_rail 1]
set vss_y [expr {([lindex $vss_rail 0]+[lindex $vss_rail 1])/2}]
for {set vx [expr {$left+0.4}]} {$vx < $right-0.3} {set vx [expr {$vx+2.5}]} {
    via1 $vx $vss_y
}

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
