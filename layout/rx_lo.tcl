set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set scratch [file join $out devices]
file delete -force $scratch
file mkdir $out $scratch
snap internal
drc off

# device sizes from the schematic
proc read_sizes {file} {
    global size
    set cell ""
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} continue
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__[np]fet_01v8)\s(.*)$} $line -> name model params]} {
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
proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.37; square metal3 $x $y 0.37; square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.38; square metal4 $x $y 0.38; square via3 $x $y 0.32 }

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
# The generated cell is read back from its .mag file, so that the stripes and
# gate contacts are taken from the drawing and not from the generator's rules.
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
    global size dev scratch
    lassign $size($cell/$element) model w nf
    set finger [expr {$w / $nf}]
    # a new instance may not land on an equal one, so each starts apart
    global made
    incr made
    box values [u [expr {-200.0 - 30.0 * $made}]] 0 [u [expr {-200.0 - 30.0 * $made}]] 0
    magic::gencell sky130::$model $name w $finger l 0.15 nf $nf guard 0
    set def [instance list celldef $name]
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
    foreach r [dict get $rects ${kind}mos] {
        lappend fingers [um [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]]
    }
    set dev($name) [dict create kind $kind w $finger nf $nf \
        stripes [lsort -real $stripes] fingers [lsort -real $fingers] contacts $contacts \
        ll [list [um $x1] [um $y1]] ur [list [um $x2] [um $y2]] half [um $half] x 0 y 0]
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
    dict set d side $side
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

# a metal2 strap at y over the given stripes of one or more devices: {name index ...}
proc strap {y pairs} {
    set xs {}
    foreach {name index} $pairs {
        set x [sx $name $index]
        via1 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hwire metal2 $y [lindex $xs 0] [lindex $xs end] 0.32
}

# stripes down or up to a rail on metal2
proc to_rail {name indices y rail} {
    foreach index $indices {
        set x [sx $name $index]
        via1 $x $y
        vwire metal2 $x $y $rail 0.32
        via1 $x $rail
    }
}

# columns placed left to right: each entry is {north-side device, south-side device}
proc columns {start gap list} {
    set x $start
    set centres {}
    foreach pair $list {
        set half 0
        foreach name $pair { if {$name ne ""} { set half [expr {max($half, [extent $name])}] } }
        set x [expr {$x + $half}]
        lappend centres $x
        set x [expr {$x + $half + $gap}]
    }
    return [list $centres [expr {$x - $gap}]]
}

proc widest {names} {
    global dev
    set w 0
    foreach name $names { set w [expr {max($w, [dict get $dev($name) w])}] }
    return $w
}

# pulse tile: one lo_window and one lo_gate
proc lo_tile {} {
    global tile
    load lo_tile
    foreach element {Xn1 Xn2 Xn3 Xn4 Xp1 Xp2 Xp3 Xp4} { device w$element lo_window $element }
    foreach element {Xn Xp Xh} { device g$element lo_gate $element }
    set north {wXn1 wXn2 wXn3 wXn4 gXn gXh}
    set south {wXp1 wXp2 wXp3 wXp4 gXp}

    # rows
    set ntop [expr {0.9 + [widest $north]}]
    set yg [expr {$ntop + 0.9}]
    set yw [expr {$yg + 0.6}]
    set pbottom [expr {$yw + 0.9}]
    set yvdd [expr {$pbottom + [widest $south] + 0.9}]
    lassign [columns 0.4 0.7 {{wXn1 wXp1} {wXn2 wXp2} {wXn3 wXp3} {wXn4 wXp4} {gXn gXp} {gXh}}] centres right
    lassign $centres c1 c2 c3 c4 c5 c6
    set width [expr {$right + 0.4}]
    foreach name $north column [list $c1 $c2 $c3 $c4 $c5 $c6] {
        global dev
        place $name $column [expr {$ntop - [dict get $dev($name) w] / 2.0}] n
    }
    foreach name $south column [list $c1 $c2 $c3 $c4 $c5] {
        place $name $column [expr {$pbottom + [dict get $dev($name) w] / 2.0}] s
    }

    # supplies
    ptap 0 $width 0
    ntap 0 $width $yvdd
    rect nwell 0 [expr {$pbottom - 0.7}] $width [expr {$yvdd + 0.45}]
    to_rail wXn3 [stripes wXn3 even] [expr {[bottom wXn3] + 0.25}] 0
    to_rail wXn4 [stripes wXn4 even] [expr {[bottom wXn4] + 0.25}] 0
    to_rail gXh {1} [expr {[bottom gXh] + 0.25}] 0
    foreach name {wXp1 wXp2 wXp3 wXp4} {
        to_rail $name [stripes $name even] [expr {[top $name] - 0.25}] $yvdd
    }

    # window stack
    set pairs {}
    foreach name {wXn1 wXn2} { foreach index [stripes $name even] { lappend pairs $name $index } }
    strap [expr {$ntop - 1.3}] $pairs
    strap [expr {$ntop - 0.75}] {wXn2 1 wXn3 1}
    set up [expr {$ntop - 0.25}]
    set strapped [expr {$pbottom + 0.3}]
    strap $strapped {wXp1 1 wXp2 1 wXp3 1}

    # winb from the stack to the inverter, the pass gate and the hold device
    set x [expr {$c1 + 0.4}]
    via1 [sx wXn1 1] $up
    hwire metal2 $up [sx wXn1 1] $x 0.32
    via2 $x $up
    via2 $x $yw
    via2 $x $strapped
    vwire metal3 $x $up $strapped 0.4
    hwire metal2 $yw $x $c6 0.32
    via1 $c4 $yw
    vbar metal1 $c4 [gatey wXn4] [gatey wXp4] 0.3
    via1 [expr {$c5 - 1.2}] $yw
    vbar metal1 [expr {$c5 - 1.2}] $yw [gatey gXp] 0.3
    via1 $c6 $yw
    vbar metal1 $c6 [gatey gXh] $yw 0.3

    # win from the inverter to the pass gate
    set x [expr {$c4 + 0.4}]
    via1 [sx wXn4 1] $up
    hwire metal2 $up [sx wXn4 1] $x 0.32
    via2 $x $up
    set pairs {}
    foreach index [stripes wXp4 odd] { lappend pairs wXp4 $index }
    strap $strapped $pairs
    via2 $x $strapped
    via2 $x $yg
    vwire metal3 $x $up $strapped 0.4
    set gx [expr {$c5 + [lindex [dict get $dev(gXn) fingers] end]}]
    hwire metal2 $yg $x $gx 0.32
    via1 $gx $yg
    vbar metal1 $gx [gatey gXn] $yg 0.3

    # inputs a, b and rstb on the gate ties
    set pins {}
    foreach column [list $c1 $c2 $c3] north {wXn1 wXn2 wXn3} south {wXp1 wXp2 wXp3} port {A B RSTB} {
        vbar metal1 $column [gatey $north] [gatey $south] 0.3
        set x [expr {$column - 0.4}]
        via1 $column $yg
        hwire metal2 $yg $column $x 0.32
        via2 $x $yg
        vwire metal3 $x -0.25 $yg 0.4
        dict set pins $port [list $x -0.25]
    }

    # clock and output through the pass gate
    set ck [expr {$c5 - 0.5}]
    set lo [expr {$c5 + 0.3}]
    set even {}; set odd {}
    foreach index [stripes gXn even] { lappend even gXn $index }
    foreach index [stripes gXn odd] { lappend odd gXn $index }
    set lower [expr {[bottom gXn] + 0.4}]
    strap $lower $even
    strap [expr {$ntop - 1.2}] $even
    strap $up [concat $odd {gXh 0}]
    strap [expr {($lower + $ntop - 1.2) / 2.0}] $odd
    set even {}; set odd {}
    foreach index [stripes gXp even] { lappend even gXp $index }
    foreach index [stripes gXp odd] { lappend odd gXp $index }
    set upper [expr {[top gXp] - 0.3}]
    strap $strapped $even
    strap [expr {$strapped + 1.2}] $even
    strap $upper $odd
    strap [expr {$strapped + 2.4}] $odd
    foreach y [list $lower [expr {$ntop - 1.2}] $strapped [expr {$strapped + 1.2}]] { via2 $ck $y }
    vwire metal3 $ck -0.25 [expr {$strapped + 1.2}] 0.5
    foreach y [list $up [expr {($lower + $ntop - 1.2) / 2.0}] $upper [expr {$strapped + 2.4}]] { via2 $lo $y }
    set ytop [expr {$yvdd + 0.45}]
    vwire metal3 $lo [expr {($lower + $ntop - 1.2) / 2.0}] $ytop 0.5
    dict set pins CK [list $ck -0.25]
    dict set pins LO [list $lo $ytop]

    set tile [dict create width $width height $ytop vdd $yvdd pins $pins]
}

proc tile_labels {} {
    global tile
    dict for {port place} [dict get $tile pins] { pin $port metal3 {*}$place }
    pin VSS metal1 0.2 0
    pin VDD metal1 0.2 [dict get $tile vdd]
}

lo_tile
tile_labels
gds write [file join $out lo_tile.gds]
puts "layout written"
quit -noprompt
