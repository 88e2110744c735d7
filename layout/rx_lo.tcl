set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set scratch [file join $out devices]
file delete -force $scratch
file mkdir $out $scratch
units internal
snap internal
drc off

# device sizes from the schematic
proc read_sizes {file} {
    global size
    set cell ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} continue
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s(.*)$} $line -> name model params]} {
            set nf 1
            regexp -nocase {\mw=([0-9.]+)} $params -> w
            regexp -nocase {\mnf=([0-9]+)} $params -> nf
            set size($cell/$name) [list $model $w $nf]
        }
    }
    close $handle
}
read_sizes [file join $root spice rx_lo.spice]
set made 0

# drawing in um
proc u {value} { expr {int(round($value * 200.0))} }
proc um {value} { expr {$value / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc vbar {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# pads cover the directional surrounds on every side
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.185}] [expr {$x + 0.2}] [expr {$y + 0.185}]
    square via2 $x $y 0.28
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.2}] [expr {$x + 0.19}] [expr {$y + 0.2}]
    square via3 $x $y 0.32
}

proc pin {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

# substrate and well taps, a strip centred on y
proc ptap {x1 x2 y} {
    set x1 [expr {$x1 + 0.2}]
    set x2 [expr {$x2 - 0.2}]
    rect psubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.24}] [expr {$x2 + 0.2}] [expr {$y + 0.24}]
}

proc ntap {x1 x2 y} {
    set x1 [expr {$x1 + 0.2}]
    set x2 [expr {$x2 - 0.2}]
    rect nsubdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.24}] [expr {$x2 + 0.2}] [expr {$y + 0.24}]
}

# kit transistors
# each generated cell is read back from its .mag file, so that stripes and gate
# contacts come from the drawing and not from a copy of the generator's rules
proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

proc device {name cell element} {
    global size
    lassign $size($cell/$element) model w nf
    # in floating point, since tcl makes 8 / 3 into 2, and onto the 5 nm grid
    generate $name $model [expr {round(double($w) / $nf * 200.0) / 200.0}] $nf
}

proc generate {name model finger nf} {
    global dev scratch made
    # gencell names its cells by a short hash of the parameters, and two sizes can
    # share a name (pfets of w 3 nf 2 and w 4 nf 6 do), the second then drawn over
    # the first. each size gets a name of its own here, filled by the kit's draw
    # procedure as gencell would fill it.
    set def [string map {. p} [regsub {sky130_fd_pr__(\w)fet_01v8} $model {lo_\1fet}]_w${finger}_nf$nf]
    if {[cellname list exists $def] eq 0} {
        set params [magic::gencell_defaults $model sky130 [dict create w $finger l 0.15 nf $nf guard 0]]
        set params [sky130::${model}_check $params]
        cellname create $def
        magic::pushstack $def
        sky130::${model}_draw $params
        property library sky130
        property gencell $model
        property parameters $params
        magic::popstack
    }
    # a new instance may not land on an equal one, so each starts apart
    incr made
    box values [u [expr {-200.0 - 30.0 * $made}]] 0 [u [expr {-200.0 - 30.0 * $made}]] 0
    getcell $def
    identify $name
    select clear
    if {![file exists [file join $scratch $def.mag]]} {
        set here [pwd]
        cd $scratch
        writeall force $def
        cd $here
    }
    set rects [mag_rects [file join $scratch $def.mag]]
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            set x1 [expr {min($x1, [lindex $r 0])}]; set y1 [expr {min($y1, [lindex $r 1])}]
            set x2 [expr {max($x2, [lindex $r 2])}]; set y2 [expr {max($y2, [lindex $r 3])}]
        }
    }
    set stripes {}
    foreach r [dict get $rects ${kind}diffc] {
        lappend stripes [um [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]]
    }
    set contacts {}
    foreach r [dict get $rects polycont] {
        lappend contacts [list [um [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]] [um [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]]
    }
    set half 0
    foreach r [dict get $rects ${kind}diff] {
        set half [expr {max($half, abs([lindex $r 0]), abs([lindex $r 2]))}]
    }
    set fingers {}
    # lvt devices draw their channel on a layer of its own
    set mos [expr {[dict exists $rects ${kind}moslvt] ? "${kind}moslvt" : "${kind}mos"}]
    foreach r [dict get $rects $mos] {
        lappend fingers [um [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]]
    }
    set dev($name) [dict create w $finger stripes [lsort -real $stripes] fingers [lsort -real $fingers] \
        contacts $contacts ll [list [um $x1] [um $y1]] half [um $half] x 0 y 0]
}

# move a device so that its origin lies at x y, and tie its gates on one side
proc place {name x y side} {
    global dev
    set d $dev($name)
    lassign [dict get $d ll] lx ly
    select cell $name
    move to [u [expr {$x + $lx}]] [u [expr {$y + $ly}]]
    select clear
    dict set d x $x
    dict set d y $y
    set w [dict get $d w]
    set fingers [dict get $d fingers]
    set first [expr {$x + [lindex $fingers 0]}]
    set last [expr {$x + [lindex $fingers end]}]
    set gy ""
    set far ""
    foreach c [dict get $d contacts] {
        lassign $c cx cy
        if {($side eq "n") == ($cy > 0)} { set gy [expr {$y + $cy}] } else { set far [expr {$y + $cy}] }
    }
    # the bar reaches the finger ends that carry no contact on this side
    set edge [expr {$side eq "n" ? $y + $w / 2.0 + 0.1 : $y - $w / 2.0 - 0.1}]
    set outer [expr {$side eq "n" ? $gy + 0.165 : $gy - 0.165}]
    rect poly [expr {$first - 0.165}] $edge [expr {$last + 0.165}] $outer
    rect metal1 [expr {$first - 0.145}] [expr {$gy - 0.115}] [expr {$last + 0.145}] [expr {$gy + 0.115}]
    # the unused contacts on the far side get a bar too, for metal1 area
    if {$far ne ""} {
        set stripes [dict get $d stripes]
        rect metal1 [expr {$x + [lindex $stripes 0]}] [expr {$far - 0.115}] [expr {$x + [lindex $stripes end]}] [expr {$far + 0.115}]
    }
    dict set d gate $gy
    set dev($name) $d
}

# stripe positions and edges of a placed device
proc sx {name index} {
    global dev
    expr {[dict get $dev($name) x] + [lindex [dict get $dev($name) stripes] $index]}
}
proc top {name} { global dev; expr {[dict get $dev($name) y] + [dict get $dev($name) w] / 2.0} }
proc bottom {name} { global dev; expr {[dict get $dev($name) y] - [dict get $dev($name) w] / 2.0} }
proc gatey {name} { global dev; dict get $dev($name) gate }
proc stripes {name parity} {
    global dev
    set list {}
    set count [llength [dict get $dev($name) stripes]]
    for {set i [expr {$parity eq "odd" ? 1 : 0}]} {$i < $count} {incr i 2} { lappend list $i }
    return $list
}
proc extent {name} { global dev; dict get $dev($name) half }

# a metal2 strap at y over stripes {name index ...}, with an m3 via at each riser x
proc strap {y pairs args} {
    set all $args
    foreach {name index} $pairs {
        set x [sx $name $index]
        via1 $x $y
        lappend all $x
    }
    set all [lsort -real $all]
    rect metal2 [expr {[lindex $all 0] - 0.13}] [expr {$y - 0.16}] [expr {[lindex $all end] + 0.13}] [expr {$y + 0.16}]
    foreach x $args { via2 $x $y }
}

# a strap at y2 off the device, reached on metal2 from vias at y1 on its stripes
proc lift {name indices y1 y2 risers} {
    set all $risers
    foreach index $indices {
        set x [sx $name $index]
        via1 $x $y1
        vwire metal2 $x $y1 $y2 0.26
        lappend all $x
    }
    set all [lsort -real $all]
    hwire metal2 $y2 [lindex $all 0] [lindex $all end] 0.32
    foreach x $risers { via2 $x $y2 }
}

# stripes down or up to a rail on metal2
proc to_rail {name indices y rail} {
    global landings current
    foreach index $indices {
        set x [sx $name $index]
        via1 $x $y
        vwire metal2 $x $y $rail 0.26
        via1 $x $rail
        lappend landings($current) $x $rail
    }
}

# a via height kept on a device's stripes
proc within {name y} {
    expr {min(max($y, [bottom $name] + 0.16), [top $name] - 0.16)}
}

proc odd {name} { pairs $name [stripes $name odd] }
proc even {name} { pairs $name [stripes $name even] }

proc pairs {name indices} {
    set list {}
    foreach index $indices { lappend list $name $index }
    return $list
}

# gate bar to a channel track on metal1, then up to metal2
proc gstub {name x y} {
    vbar metal1 $x [gatey $name] $y 0.26
    via1 $x $y
}

proc tie {north south x} {
    vbar metal1 $x [gatey $north] [gatey $south] 0.26
}

proc riser {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.185}] [expr {$x + 0.2}] [expr {$y2 + 0.185}]
}

# row template shared by every cell, so that cells abut on their rails
set nwidest 0
set pwidest 0
foreach key [array names size] {
    lassign $size($key) model w nf
    if {[string match *nfet* $model]} { set nwidest [expr {max($nwidest, $w / $nf)}] } else { set pwidest [expr {max($pwidest, $w / $nf)}] }
}
set EDGE -0.25
set NTOP [expr {0.9 + $nwidest}]
set TRACK {}
foreach i {0 1 2 3} { lappend TRACK [expr {$NTOP + 0.8 + 0.6 * $i}] }
set PBOTTOM [expr {$NTOP + 3.4}]
set YVDD [expr {$PBOTTOM + $pwidest + 0.9}]
set TOP [expr {$YVDD + 0.45}]
proc track {i} { global TRACK; lindex $TRACK $i }

proc north {name x} {
    global dev NTOP
    place $name $x [expr {$NTOP - [dict get $dev($name) w] / 2.0}] n
}
proc south {name x} {
    global dev PBOTTOM
    place $name $x [expr {$PBOTTOM + [dict get $dev($name) w] / 2.0}] s
}

proc begin {name} {
    global pins landings crossers current
    load $name
    set current $name
    set pins($name) {}
    set landings($name) {}
    set crossers($name) {}
}

# an input or output reaching the channel edge of the row on metal3
proc pinstub {cell port x y} {
    global pins EDGE
    vbar metal3 $x $EDGE [expr {$y + 0.185}] 0.4
    lappend pins($cell) $port $x
}

# gate input: from the tie column over track 0 to a pin riser beside it
proc gate_pin {cell port column offset} {
    set x [expr {$column + $offset}]
    via1 $column [track 0]
    hwire metal2 [track 0] $column $x 0.32
    via2 $x [track 0]
    pinstub $cell $port $x [track 0]
}

proc finish {cell width} {
    global pins widths landings crossers EDGE PBOTTOM YVDD TOP
    ptap 0 $width 0
    ntap 0 $width $YVDD
    rect nwell 0 [expr {$PBOTTOM - 0.7}] $width $TOP

    # supply bands on metal4, fed by stacks on rail landings that no riser passes
    rect metal4 0 -0.24 $width 2.0
    rect metal4 0 [expr {$YVDD - 2.0}] $width [expr {$YVDD + 0.24}]
    set busy(0) {}
    foreach {port x} $pins($cell) { lappend busy(0) $x }
    set busy($YVDD) $crossers($cell)
    set stacked(0) {}
    set stacked($YVDD) {}
    foreach {x rail} [lsort -real -stride 2 -index 0 $landings($cell)] {
        if {$x < 0.6 || $x > $width - 0.6} continue
        set free 1
        foreach other [concat $busy($rail) $stacked($rail)] {
            if {abs($other - $x) < 0.8} { set free 0 }
        }
        if {!$free} continue
        via2 $x $rail
        rect metal3 [expr {$x - 0.25}] [expr {$rail - 0.25}] [expr {$x + 0.25}] [expr {$rail + 0.25}]
        via3 $x $rail
        lappend stacked($rail) $x
    }

    foreach {port x} $pins($cell) { pin $port metal3 $x [expr {$EDGE + 0.2}] }
    pin VSS metal1 0.3 0
    pin VDD metal1 0.3 $YVDD
    set widths($cell) $width
}

proc half {args} {
    set h 0
    foreach name $args { set h [expr {max($h, [extent $name])}] }
    return $h
}

# pulse tile: one lo_window and one lo_gate
proc lo_tile {} {
    global dev NTOP PBOTTOM YVDD TOP EDGE
    begin lo_tile
    foreach element {Xn1 Xn2 Xn3 Xn4 Xp1 Xp2 Xp3 Xp4} { device w$element lo_window $element }
    foreach element {Xn Xp Xh} { device g$element lo_gate $element }

    set c1 [expr {0.4 + [half wXn1 wXp1]}]
    set c2 [expr {$c1 + [half wXn1 wXp1] + 0.7 + [half wXn2 wXp2]}]
    set c3 [expr {$c2 + [half wXn2 wXp2] + 0.7 + [half wXn3 wXp3]}]
    set c4 [expr {$c3 + [half wXn3 wXp3] + 0.7 + [half wXn4 wXp4]}]
    set c5 [expr {$c4 + [half wXn4 wXp4] + 0.7 + [half gXn gXp]}]
    set c6 [expr {$c5 + [half gXn gXp] + 0.7 + [half gXh]}]
    set width [expr {$c6 + [half gXh] + 0.4}]
    foreach name {wXn1 wXn2 wXn3 wXn4 gXn gXh} x [list $c1 $c2 $c3 $c4 $c5 $c6] { north $name $x }
    foreach name {wXp1 wXp2 wXp3 wXp4 gXp} x [list $c1 $c2 $c3 $c4 $c5] { south $name $x }
    set up [expr {$NTOP - 0.25}]
    set low [expr {$PBOTTOM + 0.3}]

    # supplies
    to_rail wXn3 [stripes wXn3 even] [expr {[bottom wXn3] + 0.25}] 0
    to_rail wXn4 [stripes wXn4 even] [expr {[bottom wXn4] + 0.25}] 0
    to_rail gXh {1} [expr {[bottom gXh] + 0.25}] 0
    foreach name {wXp1 wXp2 wXp3 wXp4} {
        to_rail $name [stripes $name even] [expr {[top $name] - 0.25}] $YVDD
    }

    # window stack
    strap [expr {$NTOP - 1.3}] [concat [even wXn1] [even wXn2]]
    strap [expr {$NTOP - 0.75}] [concat [odd wXn2] [odd wXn3]]

    # winb to the inverter, the pass gate and the hold device
    set x [expr {$c1 + 0.4}]
    strap $up [odd wXn1] $x
    strap $low [concat [odd wXp1] [odd wXp2] [odd wXp3]] $x
    riser $x $up $low
    via2 $x [track 1]
    hwire metal2 [track 1] $x $c6 0.32
    tie wXn4 wXp4 $c4
    via1 $c4 [track 1]
    gstub gXp [expr {$c5 + [lindex [dict get $dev(gXp) fingers] 0]}] [track 1]
    gstub gXh $c6 [track 1]

    # win to the pass gate
    set x [expr {$c4 + 0.4}]
    strap $up [odd wXn4] $x
    strap $low [odd wXp4] $x
    riser $x $up $low
    via2 $x [track 0]
    set gx [expr {$c5 + [lindex [dict get $dev(gXn) fingers] end]}]
    hwire metal2 [track 0] $x $gx 0.32
    gstub gXn $gx [track 0]

    # inputs on the gate ties
    foreach column [list $c1 $c2 $c3] n {wXn1 wXn2 wXn3} p {wXp1 wXp2 wXp3} port {A B RSTB} {
        tie $n $p $column
        gate_pin lo_tile $port $column -0.4
    }

    # clock and output through the pass gate, two straps each side
    set ck [expr {$c5 - 0.5}]
    set lo [expr {$c5 + 0.3}]
    set lower [expr {[bottom gXn] + 0.4}]
    set middle [expr {$NTOP - 1.2}]
    strap $lower [even gXn] $ck
    strap $middle [even gXn] $ck
    strap $low [even gXp] $ck
    strap [expr {$low + 1.2}] [even gXp] $ck
    pinstub lo_tile CK $ck [expr {$low + 1.2}]
    strap $up [concat [odd gXn] {gXh 0}] $lo
    strap [expr {($lower + $middle) / 2.0}] [odd gXn] $lo
    strap [expr {$low + 2.4}] [odd gXp] $lo
    strap [expr {[top gXp] - 0.3}] [odd gXp] $lo
    vbar metal3 $lo [expr {($lower + $middle) / 2.0 - 0.185}] $TOP 0.4
    global crossers
    lappend crossers(lo_tile) $lo
    finish lo_tile $width
    pin LO metal3 $lo [expr {$TOP - 0.2}]
}

# inverter from two devices of one subcircuit: line drivers, aligner halves, static lines
proc inverter {cell subckt nel pel} {
    global NTOP PBOTTOM YVDD dev
    begin $cell
    device n $subckt $nel
    device p $subckt $pel
    set h [expr {max([half n p], 0.6)}]
    set c [expr {0.4 + $h}]
    north n $c
    south p $c
    set width [expr {$c + $h + 0.4}]

    set nrail [within n [expr {[bottom n] + 0.25}]]
    set prail [within p [expr {[top p] - 0.25}]]
    to_rail n [stripes n even] $nrail 0
    to_rail p [stripes p even] $prail $YVDD

    # risers alternate between output and input across the n device
    set reach [expr {max([extent n] - 0.2, 0.4)}]
    set outs {}
    set ins {}
    for {set x [expr {$c + 0.4}]} {$x <= $c + $reach + 1e-6} {set x [expr {$x + 1.6}]} { lappend outs $x }
    for {set x [expr {$c - 1.2}]} {$x >= $c - $reach - 1e-6} {set x [expr {$x - 1.6}]} { lappend outs $x }
    for {set x [expr {$c - 0.4}]} {$x >= $c - $reach - 1e-6} {set x [expr {$x - 1.6}]} { lappend ins $x }
    for {set x [expr {$c + 1.2}]} {$x <= $c + $reach + 1e-6} {set x [expr {$x + 1.6}]} { lappend ins $x }

    set nys [list [within n [expr {$NTOP - 0.25}]]]
    if {[dict get $dev(n) w] >= 2} { lappend nys [expr {$NTOP - [dict get $dev(n) w] / 2.0}] }
    set pys [list [within p [expr {$PBOTTOM + 0.3}]]]
    if {[dict get $dev(p) w] >= 2} { lappend pys [expr {$PBOTTOM + [dict get $dev(p) w] / 2.0}] }
    # a finger too short to keep the output strap clear of the rail vias has the
    # strap beyond its channel end
    if {abs([lindex $nys 0] - $nrail) < 0.46} {
        lift n [stripes n odd] [lindex $nys 0] [expr {$NTOP + 0.3}] $outs
    } else {
        foreach y $nys { strap $y [odd n] {*}$outs }
    }
    set yout [lindex $pys end]
    if {abs([lindex $pys 0] - $prail) < 0.46} {
        set yout [expr {$PBOTTOM - 0.3}]
        lift p [stripes p odd] [lindex $pys 0] $yout $outs
    } else {
        foreach y $pys { strap $y [odd p] {*}$outs }
    }
    foreach x $outs { pinstub $cell Y $x $yout }

    set fingers [dict get $dev(n) fingers]
    set ties [list $c]
    for {set k 1} {1} {incr k} {
        set d [expr {1.2 * $k}]
        if {$d > [lindex $fingers end] + 0.01} break
        lappend ties [expr {$c + $d}] [expr {$c - $d}]
    }
    foreach x $ties {
        tie n p $x
        via1 $x [track 0]
    }
    set all [lsort -real [concat $ties $ins]]
    hwire metal2 [track 0] [lindex $all 0] [lindex $all end] 0.32
    foreach x $ins {
        via2 $x [track 0]
        pinstub $cell A $x [track 0]
    }
    finish $cell $width
}

# w = a.b: a nand stack and an inverter
proc lo_and {} {
    global NTOP PBOTTOM YVDD
    begin lo_and
    foreach element {Xn1 Xn2 Xn3 Xp1 Xp2 Xp3} { device $element lo_and $element }
    set c1 [expr {0.4 + max([half Xn1 Xp1], 0.6)}]
    set c2 [expr {$c1 + 1.6}]
    set c3 [expr {$c2 + 1.6}]
    foreach n {Xn1 Xn2 Xn3} p {Xp1 Xp2 Xp3} x [list $c1 $c2 $c3] {
        north $n $x
        south $p $x
        tie $n $p $x
    }
    set ny [within Xn1 [expr {$NTOP - 0.21}]]
    set plow [within Xp1 [expr {$PBOTTOM + 0.2}]]
    set phigh [within Xp1 [expr {[top Xp1] - 0.16}]]

    strap $ny {Xn1 1 Xn2 0}
    to_rail Xn2 {1} $ny 0
    to_rail Xn3 {0} $ny 0
    foreach name {Xp1 Xp3} { to_rail $name {0} $phigh $YVDD }
    to_rail Xp2 {1} $phigh $YVDD

    set x [expr {$c1 - 0.4}]
    strap $ny {Xn1 0} $x
    strap $plow {Xp1 1 Xp2 0} $x
    riser $x $ny $plow
    via2 $x [track 1]
    hwire metal2 [track 1] $x $c3 0.32
    via1 $c3 [track 1]

    foreach column [list $c1 $c2] port {A B} {
        gate_pin lo_and $port $column 0.4
    }
    set x [expr {$c3 + 0.4}]
    strap $ny {Xn3 1} $x
    strap $plow {Xp3 1} $x
    pinstub lo_and W $x $plow
    finish lo_and [expr {$c3 + 0.8}]
}

# y = not(ck.run + tck.tm)
proc lo_receiver {} {
    global NTOP PBOTTOM YVDD
    begin lo_receiver
    foreach element {Xnc Xnr Xnt Xnm Xpc Xpr Xpt Xpm} { device $element lo_receiver $element }
    set c1 [expr {0.4 + max([half Xnm Xpm], 0.6)}]
    set c2 [expr {$c1 + [half Xnm Xpm] + 0.7 + max([half Xnt Xpt], 0.4)}]
    set c3 [expr {$c2 + max([half Xnt Xpt], 0.4) + 0.7 + [half Xnc Xpc]}]
    set c4 [expr {$c3 + [half Xnc Xpc] + 0.7 + [half Xnr Xpr]}]
    set width [expr {$c4 + max([half Xnr Xpr], 0.6) + 0.4}]
    foreach n {Xnm Xnt Xnc Xnr} p {Xpm Xpt Xpc Xpr} x [list $c1 $c2 $c3 $c4] {
        north $n $x
        south $p $x
    }
    set ny [within Xnt [expr {$NTOP - 0.21}]]
    set plow [within Xpt [expr {$PBOTTOM + 0.2}]]
    set phigh [within Xpt [expr {[top Xpt] - 0.16}]]
    set xy [expr {$c3 + 0.4}]

    # clock and run stack, test stack
    strap $ny {Xnm 1 Xnt 0}
    strap [expr {$NTOP - 2.0}] [concat [odd Xnc] [even Xnr]]
    to_rail Xnm {0} $ny 0
    to_rail Xnr [stripes Xnr odd] [expr {[bottom Xnr] + 0.25}] 0
    strap $plow [concat [odd Xpm] {Xpt 0} [even Xpc] {Xpr 0}]
    to_rail Xpm [stripes Xpm even] [expr {[top Xpm] - 0.25}] $YVDD
    to_rail Xpt {1} $phigh $YVDD

    # output
    strap $ny [concat {Xnt 1} [even Xnc]] $xy
    strap $phigh [concat [odd Xpc] {Xpr 1}] $xy
    pinstub lo_receiver Y $xy $phigh

    foreach n {Xnm Xnt Xnc Xnr} p {Xpm Xpt Xpc Xpr} column [list $c1 $c2 $c3 $c4] port {TM TCK CK RUN} side {-1 -1 -1 1} {
        tie $n $p $column
        gate_pin lo_receiver $port $column [expr {0.4 * $side}]
    }
    finish lo_receiver $width
}

# g = not(a + rst), h = not g
proc lo_latchclk {} {
    global NTOP PBOTTOM YVDD
    begin lo_latchclk
    foreach element {Xn1 Xn2 Xn3 Xp1 Xp2 Xp3} { device $element lo_latchclk $element }
    set c1 [expr {0.4 + max([half Xn2 Xp1], 0.6)}]
    set c2 [expr {$c1 + [half Xn2 Xp1] + 0.7 + [half Xn1 Xp2]}]
    set c3 [expr {$c2 + [half Xn1 Xp2] + 0.7 + [half Xn3 Xp3]}]
    set width [expr {$c3 + max([half Xn3 Xp3], 0.6) + 0.4}]
    foreach n {Xn2 Xn1 Xn3} p {Xp1 Xp2 Xp3} x [list $c1 $c2 $c3] {
        north $n $x
        south $p $x
        tie $n $p $x
    }
    set up [within Xn1 [expr {$NTOP - 0.25}]]
    set low [expr {$PBOTTOM + 0.3}]

    to_rail Xn2 {0} [expr {[bottom Xn2] + 0.25}] 0
    to_rail Xn1 {1} [expr {[bottom Xn1] + 0.25}] 0
    to_rail Xn3 [stripes Xn3 even] [expr {[bottom Xn3] + 0.25}] 0
    foreach name {Xp1 Xp3} { to_rail $name [stripes $name even] [expr {[top $name] - 0.25}] $YVDD }
    strap [expr {$PBOTTOM + 1.2}] [concat [odd Xp1] [odd Xp2]]

    # g, also the gate of the inverter
    set xg [expr {$c2 - 0.35}]
    strap $up {Xn2 1 Xn1 0} $xg
    strap $low [even Xp2] $xg
    pinstub lo_latchclk G $xg $low
    via2 $xg [track 1]
    hwire metal2 [track 1] $xg $c3 0.32
    via1 $c3 [track 1]

    set xh [expr {$c3 + 0.4}]
    strap [within Xn3 [expr {$NTOP - 0.25}]] [odd Xn3] $xh
    strap $low [odd Xp3] $xh
    pinstub lo_latchclk H $xh $low

    foreach column [list $c1 $c2] port {RST A} side {-1 1} {
        gate_pin lo_latchclk $port $column [expr {0.4 * $side}]
    }
    finish lo_latchclk $width
}

# transparent latch with clocked keepers and reset
# the p devices of the two keeper stacks sit 0.5 um off their n devices, so that
# the en and enb stubs of one column do not meet
proc lo_latch {} {
    global NTOP PBOTTOM YVDD
    begin lo_latch
    foreach element {Xnt1 Xpt1 Xnt2 Xpt2 Xnk1 Xnk2 Xpk1 Xpk2 Xnk3 Xnk4 Xpk3 Xpk4 Xnr Xns Xps Xnsb Xpsb} {
        device $element lo_latch $element
    }
    set cd 0.8
    set cc [expr {$cd + 1.6}]
    set cb [expr {$cd + 3.2}]
    set ca [expr {$cd + 4.8}]
    set cg [expr {$cd + 6.4}]
    set cf [expr {$cd + 8.0}]
    set ce [expr {$cd + 9.6}]
    set ch [expr {$ce + 1.0 + [half Xnk4 Xpk4] + [half Xns Xps]}]
    set ci [expr {$ch + 0.7 + [half Xns Xps] + [half Xnsb Xpsb]}]
    set width [expr {$ci + max(0.8, [half Xnsb Xpsb] + 0.4)}]
    foreach name {Xnr Xnk2 Xnk1 Xnt1 Xnt2 Xnk3 Xnk4 Xns Xnsb} x [list $cd $cc $cb $ca $cg $cf $ce $ch $ci] {
        north $name $x
    }
    foreach name {Xpk2 Xpk1 Xpt1 Xpt2 Xpk3 Xpk4 Xps Xpsb} x [list [expr {$cc + 0.5}] $cb $ca $cg $cf [expr {$ce - 0.5}] $ch $ci] {
        south $name $x
    }
    set ny [within Xnk1 [expr {$NTOP - 0.21}]]
    set py [within Xpk1 [expr {$PBOTTOM + 0.21}]]
    set phigh [within Xpk1 [expr {[top Xpk1] - 0.16}]]

    # keeper stacks and the m, mb nodes
    strap $ny {Xnk2 1 Xnk1 0}
    strap $ny {Xnk3 1 Xnk4 0}
    strap $py {Xpk2 1 Xpk1 0}
    strap $py {Xpk3 1 Xpk4 0}
    set xm [expr {$cb + 0.8}]
    set xmb [expr {$cg + 0.8}]
    strap $ny {Xnk1 1 Xnt1 0} $xm
    strap $py {Xpk1 1 Xpt1 0} $xm
    riser $xm $ny $py
    strap $ny {Xnt2 1 Xnk3 0} $xmb
    strap $py {Xpt2 1 Xpk3 0} $xmb
    riser $xmb $ny $py
    set xr [expr {$cd + 0.4}]
    strap $ny {Xnr 1} $xr
    riser $xr $ny [track 2]
    foreach x [list $xm $xr] { via2 $x [track 2] }
    via2 $xmb [track 3]
    hwire metal2 [track 2] $xr $ci 0.32
    hwire metal2 [track 3] $cb $ch 0.32
    foreach n {Xnk1 Xnk3 Xns Xnsb} p {Xpk1 Xpk3 Xps Xpsb} x [list $cb $cf $ch $ci] level {3 2 3 2} {
        tie $n $p $x
        via1 $x [track $level]
    }

    # supplies
    to_rail Xnr {0} $ny 0
    to_rail Xnk2 {0} $ny 0
    to_rail Xnk4 {1} $ny 0
    foreach name {Xns Xnsb} { to_rail $name [stripes $name even] [expr {[bottom $name] + 0.25}] 0 }
    to_rail Xpk2 {0} $phigh $YVDD
    to_rail Xpk4 {1} $phigh $YVDD
    foreach name {Xps Xpsb} { to_rail $name [stripes $name even] [expr {[top $name] - 0.25}] $YVDD }

    # data in, outputs
    set up [within Xnt1 [expr {$NTOP - 0.25}]]
    set low [expr {$PBOTTOM + 0.3}]
    foreach n {Xnt1 Xnt2 Xns Xnsb} p {Xpt1 Xpt2 Xps Xpsb} nidx {{1} {0} odd odd} x [list [expr {$ca + 0.4}] [expr {$cg - 0.4}] [expr {$ch + 0.4}] [expr {$ci + 0.4}]] port {D DB S SB} {
        if {$nidx eq "odd"} { set ni [stripes $n odd]; set pi [stripes $p odd] } else { set ni $nidx; set pi $nidx }
        strap [within $n $up] [pairs $n $ni] $x
        strap [within $p $low] [pairs $p $pi] $x
        pinstub lo_latch $port $x [within $p $low]
    }

    # en, enb and reset
    foreach name {Xnt1 Xnt2} x [list $ca $cg] { gstub $name $x [track 0] }
    gstub Xpk2 [expr {$cc + 0.5}] [track 0]
    gstub Xpk4 [expr {$ce - 0.5}] [track 0]
    hwire metal2 [track 0] [expr {$cc + 0.5}] [expr {$ce - 0.5}] 0.32
    via2 $cb [track 0]
    pinstub lo_latch EN $cb [track 0]
    foreach name {Xpt1 Xpt2 Xnk2 Xnk4} x [list $ca $cg $cc $ce] { gstub $name $x [track 1] }
    hwire metal2 [track 1] $cc $ce 0.32
    via2 $cf [track 1]
    pinstub lo_latch ENB $cf [track 1]
    gstub Xnr $cd [track 0]
    hwire metal2 [track 0] $cd [expr {$cd - 0.4}] 0.32
    via2 [expr {$cd - 0.4}] [track 0]
    pinstub lo_latch RST [expr {$cd - 0.4}] [track 0]
    finish lo_latch $width
}

# row-end dummies with gates, sources and drains on the rails
proc dummy {cell nwidth pwidth} {
    global YVDD
    begin $cell
    generate dn sky130_fd_pr__nfet_01v8 $nwidth 2
    generate dp sky130_fd_pr__pfet_01v8 $pwidth 2
    set c [expr {0.4 + [half dn dp]}]
    north dn $c
    south dp $c
    to_rail dn {0 1 2} [within dn [expr {[bottom dn] + 0.25}]] 0
    to_rail dp {0 1 2} [within dp [expr {[top dp] - 0.25}]] $YVDD
    set x [sx dn 0]
    rect metal1 [expr {$x - 0.115}] [expr {[top dn] - 0.3}] [expr {$x + 0.2}] [gatey dn]
    set x [sx dp 0]
    rect metal1 [expr {$x - 0.115}] [gatey dp] [expr {$x + 0.2}] [expr {[bottom dp] + 0.3}]
    finish $cell [expr {$c + [half dn dp] + 0.4}]
}

proc spacer {cell width} {
    begin $cell
    finish $cell $width
}

proc finger {cell element} {
    global size
    lassign $size($cell/$element) model w nf
    expr {round(double($w) / $nf * 200.0) / 200.0}
}

# top cell: two mirrored rows around a routed channel
proc grid {value} { expr {round($value * 200.0) / 200.0} }

proc bbox {cell} {
    global bboxes
    if {![info exists bboxes($cell)]} {
        load $cell
        select top cell
        set bboxes($cell) [lmap v [box values] { um $v }]
        load rx_lo
    }
    return $bboxes($cell)
}

# upper row cells sit on y = base, lower row cells are mirrored about y = 0
proc put {cell inst x half base} {
    global placed
    lassign [bbox $cell] lx ly ux uy
    box values 0 0 0 0
    getcell $cell
    identify $inst
    if {$half eq "lower"} {
        upsidedown
        move to [u [expr {$x + $lx}]] [u [expr {-$base - $uy}]]
    } else {
        move to [u [expr {$x + $lx}]] [u [expr {$base + $ly}]]
    }
    select clear
    set placed($inst) [list $cell $x $half]
}

# x of every riser of one port of a placed instance
proc stubs {inst port} {
    global placed pins
    lassign $placed($inst) cell x
    set list {}
    foreach {name local} $pins($cell) {
        if {$name eq $port} { lappend list [grid [expr {$x + $local}]] }
    }
    return $list
}

# a riser from the row edge to a lane, with its via
proc tap {x y edge half} {
    set e [expr {$half eq "upper" ? $edge : -$edge}]
    vbar metal3 $x $y $e 0.4
    via3 $x $y
}

proc rx_lo {} {
    global widths placed crossers EDGE YVDD TOP
    load rx_lo

    # twins side by side, upper then lower, with the nets of their ports
    set sequence {
        lo_dummy_right dul {} lo_dummy_right dll {}
        lo_and xtckp {A TCLK B tm W tck_p} lo_and xtckn {A tclkb B tm W tck_n}
        lo_inv xrun {A TMODE Y run} lo_inv xtclkb {A TCLK Y tclkb}
        lo_inv xtm {A run Y tm} lo_inv xrstb {A LORST Y rstb}
        lo_spacer_inv su1 {} lo_inv xrst {A rstb Y rst}
        lo_inv xrd1 {A rst Y rstdb} lo_inv xrd2 {A rstdb Y rstd}
        lo_cross8 cross1u {} lo_cross8 cross1l {}
        lo_receiver xrxp {CK CLKP RUN run TCK tck_p TM tm Y p1} lo_receiver xrxn {CK CLKN RUN run TCK tck_n TM tm Y n1}
        lo_cross2 cross3u {} lo_cross2 cross3l {}
        lo_align1_half xal1b {A n1 Y p1} lo_align1_half xal1a {A p1 Y n1}
        lo_stage2 xs2p {A p1 Y p2} lo_stage2 xs2n {A n1 Y n2}
        lo_cross2 cross4u {} lo_cross2 cross4l {}
        lo_align2_half xal2b {A n2 Y p2} lo_align2_half xal2a {A p2 Y n2}
        lo_stage3 xs3p {A p2 Y clkb} lo_stage3 xs3n {A n2 Y clk}
        lo_align3_half xal3a {A clk Y clkb} lo_align3_half xal3b {A clkb Y clk}
        lo_dummy_left dur {} lo_dummy_left dlr {}
        lo_latchclk xgp {A p1 RST rstd G g_p H h_p} lo_latchclk xgn {A n1 RST rstd G g_n H h_n}
        lo_cross8 cross2u {} lo_cross8 cross2l {}
        lo_latch xl0 {D s7 DB s3 EN g_p ENB h_p RST rst S s0 SB s4} lo_latch xl1 {D s0 DB s4 EN g_n ENB h_n RST rst S s1 SB s5}
        lo_latch xl2 {D s1 DB s5 EN g_p ENB h_p RST rst S s2 SB s6} lo_latch xl3 {D s2 DB s6 EN g_n ENB h_n RST rst S s3 SB s7}
        lo_clockcross cross5u {} lo_clockcross cross5l {}
        lo_dummy_left dut {} lo_dummy_left dlt {}
        lo_tile xt0 {A s7 B s5 RSTB rstb CK clk} lo_tile xt7 {A s6 B s4 RSTB rstb CK clkb}
        lo_tile xt1 {A s0 B s6 RSTB rstb CK clkb} lo_tile xt6 {A s5 B s3 RSTB rstb CK clk}
        lo_tile xt2 {A s1 B s7 RSTB rstb CK clk} lo_tile xt5 {A s4 B s2 RSTB rstb CK clkb}
        lo_tile xt3 {A s2 B s0 RSTB rstb CK clkb} lo_tile xt4 {A s3 B s1 RSTB rstb CK clk}
        lo_dummy_right duu {} lo_dummy_right dlu {}
    }

    # channel: port lanes counted from each row, then the four clock lines
    set lanes {
        upper {TMODE p1} upper {TCLK p2} upper {tm n1} upper {run n2} upper {tck_p} upper {CLKP}
        upper {rst} upper {rstdb} upper {rstd} upper {g_p} upper {h_p} upper {s3} upper {s4} upper {s0} upper {s1} upper {s2}
        upper {s5} upper {s6} upper {s7} upper {rstb}
        lower {LORST n1} lower {tclkb n2} lower {tm p1} lower {run p2} lower {tck_n} lower {CLKN}
        lower {rst} lower {rstdb} lower {rstd} lower {g_n} lower {h_n} lower {TCLK} lower {s0} lower {s7} lower {s1} lower {s2}
        lower {s3} lower {s4} lower {s5} lower {s6} lower {rstb}
    }
    set count 0
    foreach half {upper lower} {
        set count [expr {max($count, [llength [lsearch -all -exact $lanes $half]])}]
    }
    set line 1.2
    set inner [expr {0.3 + $line / 2.0}]
    set outer [expr {$inner + $line + 0.6}]
    set last [expr {$outer + $line / 2.0 + 0.6 + 0.2}]
    set edge [expr {$last + 0.8 * ($count - 1) + 0.7}]
    set base [expr {$edge - $EDGE}]
    set lane_y {}
    foreach half {upper lower} {
        for {set k 0} {$k < $count} {incr k} {
            set y [expr {$edge - 0.7 - 0.8 * $k}]
            dict set lane_y $half $k [expr {$half eq "upper" ? $y : -$y}]
        }
    }
    set clock [dict create clk [list $outer [expr {-$inner}]] clkb [list $inner [expr {-$outer}]]]

    # placement
    set x 0.0
    set nets [dict create]
    foreach {ucell uinst uports lcell linst lports} $sequence {
        foreach cell [list $ucell $lcell] inst [list $uinst $linst] ports [list $uports $lports] half {upper lower} {
            put $cell $inst $x $half $base
            foreach {port net} $ports {
                foreach sx [stubs $inst $port] { dict lappend nets $half/$net $sx }
            }
        }
        set x [grid [expr {$x + $widths($ucell)}]]
    }
    set right $x

    # crossings between the two halves, in the spacer columns
    set crossings {
        cross1u {TCLK tm run rst rstb rstdb rstd} cross2u {s0 s1 s2 s3 s4 s5 s6 s7}
        cross3u {p1 n1} cross4u {p2 n2}
    }
    set crossing [dict create]
    foreach {inst list} $crossings {
        set x0 [lindex $placed($inst) 1]
        set slot 0
        foreach net $list {
            dict set crossing $net [grid [expr {$x0 + 0.8 + 0.8 * $slot}]]
            incr slot
        }
    }

    # ports enter at the left edge
    set left -5.0
    set ports {TMODE upper TCLK upper CLKP upper LORST lower CLKN lower}

    # lanes
    set spans {}
    set laneof {}
    set k 0
    set previous ""
    foreach {half list} $lanes {
        if {$half ne $previous} { set k 0; set previous $half }
        set y [dict get $lane_y $half $k]
        foreach net $list {
            set xs {}
            if {[dict exists $nets $half/$net]} { set xs [dict get $nets $half/$net] }
            set ends $xs
            if {[dict exists $crossing $net]} { lappend ends [dict get $crossing $net] }
            if {[dict exists $ports $net] && [dict get $ports $net] eq $half} { lappend ends $left }
            if {[llength $ends] < 2} { error "lane $half $net has [llength $ends] ends" }
            set ends [lsort -real $ends]
            set x1 [lindex $ends 0]
            set x2 [lindex $ends end]
            if {[dict exists $spans $half/$k]} {
                foreach {other o1 o2} [dict get $spans $half/$k] {
                    if {$x1 < $o2 + 0.8 && $o1 < $x2 + 0.8} { error "lanes $net and $other meet on $half $k" }
                }
            }
            dict lappend spans $half/$k $net $x1 $x2
            dict set laneof $half/$net $k
            hwire metal4 $y $x1 $x2 0.4
            foreach sx $xs { tap $sx $y $edge $half }
        }
        incr k
    }
    foreach {net sx} $crossing {
        set ys {}
        foreach half {upper lower} {
            lappend ys [dict get $lane_y $half [dict get $laneof $half/$net]]
        }
        vwire metal3 $sx {*}$ys 0.4
        foreach y $ys { via3 $sx $y }
    }

    # clock lines, every tap crossing both lines of its half
    set x0 [lindex $placed(cross5u) 1]
    set bridge [dict create clk [grid [expr {$x0 + 1.0}]] clkb [grid [expr {$x0 + 2.8}]]]
    foreach net {clk clkb} {
        foreach half {upper lower} y [dict get $clock $net] {
            set xs [lsort -real [concat [dict get $nets $half/$net] [dict get $bridge $net]]]
            hwire metal4 $y [lindex $xs 0] [lindex $xs end] $line
            set end [expr {$half eq "upper" ? $edge : -$edge}]
            set far [expr {$half eq "upper" ? $inner - 0.3 : 0.3 - $inner}]
            foreach sx [dict get $nets $half/$net] {
                vbar metal3 $sx $end $far 0.4
                via3 $sx $y
            }
        }
        lassign [dict get $clock $net] yup ylow
        set sx [dict get $bridge $net]
        vwire metal3 $sx $yup $ylow 1.0
        foreach y [list $yup $ylow] {
            foreach dx {-0.25 0.25} { via3 [expr {$sx + $dx}] $y }
        }
    }

    # outputs at the outer edges of the tile rows
    foreach inst {xt0 xt1 xt2 xt3 xt4 xt5 xt6 xt7} port {LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7} {
        lassign $placed($inst) cell x half
        set sx [grid [expr {$x + [lindex $crossers(lo_tile) 0]}]]
        set y [expr {$base + $TOP}]
        if {$half eq "lower"} { set y [expr {-$y}] }
        set inward [expr {$half eq "upper" ? $y - 1.0 : $y + 1.0}]
        rect metal3 [expr {$sx - 0.2}] $inward [expr {$sx + 0.2}] $y
        pin $port metal3 $sx [expr {($y + $inward) / 2.0}]
    }
    foreach {port half} $ports {
        set k [dict get $laneof $half/$port]
        pin $port metal4 [expr {$left + 0.3}] [dict get $lane_y $half $k]
    }

    # supply straps at both ends, joined to the rails of both rows
    foreach end {left right} {
        set xss [expr {$end eq "left" ? -2.0 : $right + 2.0}]
        set xdd [expr {$end eq "left" ? -3.6 : $right + 3.6}]
        set xr [expr {$end eq "left" ? 0.0 : $right}]
        foreach sign {1 -1} {
            set yss [expr {$sign * $base}]
            set ydd [expr {$sign * ($base + $YVDD)}]
            hwire metal1 $yss $xss $xr 0.48
            hwire metal1 $ydd $xdd $xr 0.48
            foreach xv [list $xss $xdd] yv [list $yss $ydd] {
                foreach dx {-0.25 0.25} {
                    via1 [expr {$xv + $dx}] $yv
                    via2 [expr {$xv + $dx}] $yv
                }
                rect metal2 [expr {$xv - 0.45}] [expr {$yv - 0.2}] [expr {$xv + 0.45}] [expr {$yv + 0.2}]
            }
        }
        foreach sign {1 -1} {
            set band [expr {$sign * ($base + 0.88)}]
            hwire metal4 $band $xss $xr 2.24
            foreach dx {-0.25 0.25} { via3 [expr {$xss + $dx}] [expr {$sign * ($base + 0.2)}] }
            set band [expr {$sign * ($base + $YVDD - 0.88)}]
            hwire metal4 $band $xdd $xr 2.24
            foreach dx {-0.25 0.25} { via3 [expr {$xdd + $dx}] $band }
        }
        vwire metal3 $xss [expr {-$base}] $base 1.0
        vwire metal3 $xdd [expr {-$base - $YVDD}] [expr {$base + $YVDD}] 1.0
        if {$end eq "left"} {
            pin VSS metal3 $xss 0
            pin VDD metal3 $xdd 0
        }
    }
}

if {[catch {
    lo_tile
    inverter lo_inv lo_inv Xn Xp
    inverter lo_stage2 lo_stage2 Xn Xp
    inverter lo_stage3 lo_stage3 Xn Xp
    foreach stage {1 2 3} { inverter lo_align${stage}_half lo_align$stage Xna Xpa }
    lo_and
    lo_receiver
    lo_latchclk
    lo_latch
    spacer lo_spacer_inv $widths(lo_inv)
    spacer lo_cross5 4.8
    spacer lo_cross8 7.2
    spacer lo_cross2 2.4
    spacer lo_clockcross 4.0
    dummy lo_dummy_left [finger lo_gate Xh] [finger lo_gate Xp]
    dummy lo_dummy_right [finger lo_window Xn1] [finger lo_window Xp1]

    foreach cell [lsort [array names widths]] {
        load $cell
        gds write [file join $out $cell.gds]
    }
    rx_lo
    gds write [file join $out rx_lo.gds]
} problem]} {
    puts "layout failed: $problem"
} else {
    puts "layout written"
}
quit -noprompt
