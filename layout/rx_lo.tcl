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
    global size
    lassign $size($cell/$element) model w nf
    generate $name $model [expr {$w / $nf}] $nf
}

proc generate {name model finger nf} {
    global dev scratch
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
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.16}]
}

# stripes down or up to a rail on metal2
proc to_rail {name indices y rail} {
    foreach index $indices {
        set x [sx $name $index]
        via1 $x $y
        vwire metal2 $x $y $rail 0.26
        via1 $x $rail
    }
}

# a via height kept on a device's stripes
proc within {name y} {
    expr {min(max($y, [bottom $name] + 0.16), [top $name] - 0.16)}
}

# stripes joined on metal2 at y and carried to an m3 riser at x
proc drop {y pairs x} {
    set xs [list $x]
    foreach {name index} $pairs {
        set sxi [sx $name $index]
        via1 $sxi $y
        lappend xs $sxi
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.16}]
    via2 $x $y
}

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
    global pins
    load $name
    set pins($name) {}
}

# an input or output reaching the channel edge of the row on metal3
proc pinstub {cell port x y} {
    global pins EDGE
    riser $x $EDGE $y
    rect metal3 [expr {$x - 0.2}] $EDGE [expr {$x + 0.2}] $y
    lappend pins($cell) $port $x
}

proc finish {cell width} {
    global pins widths EDGE PBOTTOM YVDD TOP
    ptap 0 $width 0
    ntap 0 $width $YVDD
    rect nwell 0 [expr {$PBOTTOM - 0.7}] $width $TOP
    foreach {port x} $pins($cell) { pin $port metal3 $x [expr {$EDGE + 0.2}] }
    pin VSS metal1 [expr {$width / 2.0}] 0
    pin VDD metal1 [expr {$width / 2.0}] $YVDD
    set widths($cell) $width
}

proc widest {names} {
    global dev
    set w 0
    foreach name $names { set w [expr {max($w, [dict get $dev($name) w])}] }
    return $w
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
    strap [expr {$NTOP - 1.3}] [concat [pairs wXn1 [stripes wXn1 even]] [pairs wXn2 [stripes wXn2 even]]]
    strap [expr {$NTOP - 0.75}] [concat [pairs wXn2 [stripes wXn2 odd]] [pairs wXn3 [stripes wXn3 odd]]]

    # winb to the inverter, the pass gate and the hold device
    set x [expr {$c1 + 0.4}]
    drop $up [pairs wXn1 [stripes wXn1 odd]] $x
    drop $low [concat [pairs wXp1 [stripes wXp1 odd]] [pairs wXp2 [stripes wXp2 odd]] [pairs wXp3 [stripes wXp3 odd]]] $x
    riser $x $up $low
    via2 $x [track 1]
    hwire metal2 [track 1] $x $c6 0.32
    tie wXn4 wXp4 $c4
    via1 $c4 [track 1]
    gstub gXp [expr {$c5 + [lindex [dict get $dev(gXp) fingers] 0]}] [track 1]
    gstub gXh $c6 [track 1]

    # win to the pass gate
    set x [expr {$c4 + 0.4}]
    drop $up [pairs wXn4 [stripes wXn4 odd]] $x
    drop $low [pairs wXp4 [stripes wXp4 odd]] $x
    riser $x $up $low
    via2 $x [track 0]
    set gx [expr {$c5 + [lindex [dict get $dev(gXn) fingers] end]}]
    hwire metal2 [track 0] $x $gx 0.32
    gstub gXn $gx [track 0]

    # inputs on the gate ties
    foreach column [list $c1 $c2 $c3] n {wXn1 wXn2 wXn3} p {wXp1 wXp2 wXp3} port {A B RSTB} {
        tie $n $p $column
        set x [expr {$column - 0.4}]
        via1 $column [track 0]
        hwire metal2 [track 0] $column $x 0.32
        via2 $x [track 0]
        pinstub lo_tile $port $x [track 0]
    }

    # clock and output through the pass gate, two straps each side
    set ck [expr {$c5 - 0.5}]
    set lo [expr {$c5 + 0.3}]
    set lower [expr {[bottom gXn] + 0.4}]
    set middle [expr {$NTOP - 1.2}]
    drop $lower [pairs gXn [stripes gXn even]] $ck
    drop $middle [pairs gXn [stripes gXn even]] $ck
    drop $low [pairs gXp [stripes gXp even]] $ck
    drop [expr {$low + 1.2}] [pairs gXp [stripes gXp even]] $ck
    pinstub lo_tile CK $ck [expr {$low + 1.2}]
    drop $up [concat [pairs gXn [stripes gXn odd]] {gXh 0}] $lo
    drop [expr {($lower + $middle) / 2.0}] [pairs gXn [stripes gXn odd]] $lo
    drop [expr {$low + 2.4}] [pairs gXp [stripes gXp odd]] $lo
    drop [expr {[top gXp] - 0.3}] [pairs gXp [stripes gXp odd]] $lo
    riser $lo [expr {($lower + $middle) / 2.0}] $TOP
    rect metal3 [expr {$lo - 0.2}] [expr {$TOP - 0.4}] [expr {$lo + 0.2}] $TOP
    finish lo_tile $width
    pin LO metal3 $lo [expr {$TOP - 0.2}]
    global tile_lo
    set tile_lo $lo
}

lo_tile
gds write [file join $out lo_tile.gds]
puts "layout written"
quit -noprompt
