set root [pwd]
set out [file join $root build mag]
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag *.gds] { file delete $old }
cd $out

# NETLISTS AND LAYOUT CONSTANTS
set netlist(ccii) [file join $root build xschem ccii.spice]
set netlist(capbank) [file join $root build xschem capbank.spice]
set netlist(biquad) [file join $root spice biquad.spice]

set pitch 0.8        ;# track pitch, met3
set track_w 0.4
set stub_w 0.26      ;# met2 stubs from device terminals
set trunk_w 0.4
set supply_w 2.0     ;# VDD and VSS trunks, a few mV from end to end
set slot 0.9         ;# trunk pitch in the channel
set band_gap 0.6     ;# tracks to a device ring
set mim_gap 1.7      ;# tracks to a MIM bottom plate, above the 1.34 um rule
set side_gap 1.5     ;# rows to the channel
set ring_gap 0.3     ;# tap rings side by side; n-wells still merge

set geom [dict create]
set cells [dict create]

# NETLIST LOOKUP
proc netlist_lines {cell} {
    set fh [open $::netlist($cell)]
    set text [regsub -all {\n\+} [read $fh] " "]
    close $fh
    return [split $text \n]
}

proc device {cell inst} {
    foreach line [netlist_lines $cell] {
        if {![regexp {^(\S+)\s+(.*)$} $line -> name rest]} continue
        if {![string equal -nocase $name $inst]} continue
        if {![regexp {sky130_fd_pr__[a-z0-9_]+} $rest model]} { error "$inst is no kit device" }
        set nodes [string range $rest 0 [expr {[string first $model $rest] - 1}]]
        set d [dict create model $model nodes [regexp -inline -all {\S+} $nodes] nf 1]
        foreach key {w l nf} {
            if {[regexp -nocase "\\s${key}=(\[0-9.\]+)" " $rest" -> value]} { dict set d $key $value }
        }
        return $d
    }
    error "no device $inst in $::netlist($cell)"
}

proc units {cell prefix} {
    set count 0
    foreach line [netlist_lines $cell] {
        if {[regexp -nocase "^x${prefix}\[0-9\]+\\s" $line]} { incr count }
    }
    if {$count == 0} { error "no units $prefix in $::netlist($cell)" }
    return $count
}

proc same_size {cell a b} {
    set da [device $cell $a]
    set db [device $cell $b]
    foreach key {model w l nf} {
        if {[dict get $da $key] ne [dict get $db $key]} { error "$a and $b differ in $key, but share one row" }
    }
}

# PAINT HELPERS, all in um
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$::pass == 1} return
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via1 wants 0.085 um of both metals on two opposite sides: met1 grows sideways, met2 along the stub.
proc via1_at {x y {met1 x}} {
    if {$met1 eq "x"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.23}] [expr {$x + 0.14}] [expr {$y + 0.23}]
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square metal3 $x $y 0.44
    square metal4 $x $y 0.44
    square via3 $x $y 0.32
}

# li to met1 on a tap ring
proc mcon_at {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    square mcon $x $y 0.17
}

proc vstub {layer x y1 y2} {
    set h [expr {($layer eq "metal4" ? 0.5 : $::stub_w) / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# TRACKS AND TRUNKS
# A track is a horizontal met3 wire of one net in a band. It runs on to the net's trunk, a vertical
# met2 wire in the channel of its side. Each side has its own channel, so tracks of the two sides
# never meet. Nets of both sides are joined by met3 wires above or below all rows.
proc track {side net y xa xb} {
    dict lappend ::tracks($side) $net $y
    if {$::pass == 1} return
    set tx [dict get $::trunk($side) $net]
    set x1 [expr {min($xa, $tx) - 0.3}]
    set x2 [expr {max($xb, $tx) + 0.3}]
    set h [expr {$::track_w / 2.0}]
    rect metal3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    via2_at $tx $y
}

# A join runs above or below all rows, whichever is nearer to the net's tracks.
proc assign_trunks {top} {
    set ::joins [dict create]
    set above [expr {$top + 1.0}]
    set below -1.0
    foreach net [lsort [dict keys $::tracks(L)]] {
        if {![dict exists $::tracks(R) $net]} continue
        set ys [concat [dict get $::tracks(L) $net] [dict get $::tracks(R) $net]]
        if {$top - [tcl::mathfunc::max {*}$ys] < [tcl::mathfunc::min {*}$ys]} {
            set y $above
            set above [expr {$above + $::pitch}]
        } else {
            set y $below
            set below [expr {$below - $::pitch}]
        }
        dict set ::joins $net $y
        dict lappend ::tracks(L) $net $y
        dict lappend ::tracks(R) $net $y
    }
    set x0 0.0
    foreach side {L R} {
        set spans {}
        dict for {net ys} $::tracks($side) {
            lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
        }
        set ends {}
        set widths {}
        set slot_of [dict create]
        set ::span($side) [dict create]
        foreach item [lsort -real -index 1 $spans] {
            lassign $item net lo hi
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $lo - 1.0} { incr k }
            if {$k == [llength $ends]} {
                lappend ends $hi
                lappend widths 0.0
            } else {
                lset ends $k $hi
            }
            lset widths $k [expr {max([lindex $widths $k], [trunk_width $net])}]
            dict set slot_of $net $k
            dict set ::span($side) $net [list $lo $hi]
        }
        set centres {}
        set x [expr {$x0 + 0.4}]
        foreach width $widths {
            lappend centres [expr {$x + $width / 2.0}]
            set x [expr {$x + $width + $::slot - $::trunk_w}]
        }
        set ::trunk($side) [dict create]
        dict for {net k} $slot_of { dict set ::trunk($side) $net [lindex $centres $k] }
        set x0 [expr {$x + 0.4}]
    }
    set ::channel $x0
}

proc trunk_width {net} {
    return [expr {$net in {VDD VSS} ? $::supply_w : $::trunk_w}]
}

proc paint_trunks {} {
    foreach side {L R} {
        dict for {net x} $::trunk($side) {
            set h [expr {[trunk_width $net] / 2.0}]
            lassign [dict get $::span($side) $net] lo hi
            rect metal2 [expr {$x - $h}] [expr {$lo - 0.35}] [expr {$x + $h}] [expr {$hi + 0.35}]
        }
    }
    dict for {net y} $::joins {
        set xl [dict get $::trunk(L) $net]
        set xr [dict get $::trunk(R) $net]
        rect metal3 [expr {$xl - 0.3}] [expr {$y - $::track_w / 2.0}] [expr {$xr + 0.3}] [expr {$y + $::track_w / 2.0}]
        via2_at $xl $y
        via2_at $xr $y
    }
}

# A band of tracks: terms are {x y net layer}, layer metal2 or metal4; dir is up or down.
proc band {side terms dir ystart} {
    set nets {}
    foreach term $terms {
        set net [lindex $term 2]
        if {$net ni $nets} { lappend nets $net }
    }
    set k 0
    foreach net $nets {
        set y [expr {$dir eq "up" ? $ystart + $k * $::pitch : $ystart - $k * $::pitch}]
        set xs {}
        foreach term $terms {
            lassign $term x ty tnet layer
            if {$tnet ne $net} continue
            lappend xs $x
            set end [expr {$dir eq "up" ? $y + 0.2 : $y - 0.2}]
            vstub $layer $x $ty $end
            if {$layer eq "metal4"} { via3_at $x $y } else { via2_at $x $y }
        }
        bridge $xs $y
        track $side $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        incr k
    }
    return [llength $nets]
}

# met2 between close via2 pads of one net, to avoid a notch
proc bridge {xs y} {
    set xs [lsort -real $xs]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {$b - $a < 0.5} { rect metal2 $a [expr {$y - 0.23}] $b [expr {$y + 0.23}] }
    }
}

# DEVICE CELLS AND THEIR GEOMETRY
proc make {model args} {
    set key [list $model {*}$args]
    if {[dict exists $::cells $key]} { return [dict get $::cells $key] }
    set cell [magic::gencell_makecell sky130::$model {*}$args]
    writeall force $cell
    dict set ::cells $key $cell
    dict set ::geom $cell [shapes $cell.mag]
    return $cell
}

# rectangles of a generated cell, by layer, in um
proc shapes {file} {
    set fh [open $file]
    set layer ""
    set g [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend g $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $fh
    return $g
}

proc layer_rects {cell args} {
    set g [dict get $::geom $cell]
    set list {}
    foreach layer $args {
        if {[dict exists $g $layer]} { lappend list {*}[dict get $g $layer] }
    }
    return $list
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centre {r} {
    lassign $r a b c d
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}

proc ring_of {cell} {
    set taps [layer_rects $cell psubdiffcont nsubdiffcont]
    set box [bbox [layer_rects $cell psubdiff nsubdiff psubdiffcont nsubdiffcont]]
    set left [lindex [lsort -real -index 0 $taps] 0]
    set bottom [lindex [lsort -real -index 1 $taps] 0]
    return [list $box [lindex [centre $left] 0] [lindex [centre $bottom] 1] [lindex [centre [lindex [lsort -real -index 2 $taps] end]] 0]]
}

proc place {cell x y} {
    if {$::pass == 1} return
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# MOS ROW
# Each device is {model w l strips gates}, with one net for each source or drain strip and one
# for each finger ("-" ties a dummy gate to the ring). Drains and sources go up on met2 to the band
# above, gates down to the band below. Where the kit puts gate contacts on both sides (short L,
# several fingers), the strips reach met3 buses across the device instead.
proc mosrow {side ybot devices} {
    set placed {}
    set cursor 0.0
    set height 0.0
    foreach d $devices {
        lassign $d model w l strips gates
        set nf [llength $gates]
        if {[llength $strips] != $nf + 1} { error "$model: [llength $strips] strips for $nf fingers" }
        set cell [make $model w $w l $l nf $nf topc 0 botc 1 guard 1]
        lassign [ring_of $cell] rbox
        lassign $rbox rx1 ry1 rx2 ry2
        lappend placed [list $cell [expr {$cursor - $rx1}] [expr {-$ry1}] $strips $gates $model]
        set cursor [expr {$cursor + $rx2 - $rx1 + $::ring_gap}]
        set height [expr {max($height, $ry2 - $ry1)}]
    }
    set width [expr {$cursor - $::ring_gap}]

    # terminals, row frame (ring bottoms at 0)
    set up {}; set down {}; set buses {}; set local {}
    foreach p $placed {
        lassign $p cell ox oy strips gates model
        set body [expr {[string match *pfet* $model] ? "VDD" : "VSS"}]
        set sd [lsort -real -index 0 [layer_rects $cell ndiffc pdiffc]]
        set pads [lsort -real -index 0 [layer_rects $cell polycont]]
        lassign [ring_of $cell] rbox colx rowy colx2
        set diff [bbox $sd]
        set mid [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
        set nf [llength $gates]
        set alternate [expr {$nf > 1 && [lindex $pads 0 1] != [lindex $pads 1 1]}]
        set bus [expr {$alternate && [llength [lsort -unique $strips]] * 0.7 + 0.2 <= [lindex $diff 3] - [lindex $diff 1]}]
        if {$alternate && !$bus} { error "$cell: gate contacts on both sides and no room for buses" }
        if {[llength $pads] != $nf || [llength $sd] != $nf + 1} { error "$cell: unexpected contacts" }
        # source and drain strips
        set netsd [lsort -unique $strips]
        foreach r $sd net $strips {
            lassign $r a b c e
            set x [expr {($a + $c) / 2.0 + $ox}]
            if {$bus} {
                set k [lsearch $netsd $net]
                set y [expr {$b + 0.3 + $k * 0.7 + $oy}]
                lappend buses [list $x $y $net]
            } else {
                set y [expr {($e - $b) < 0.6 ? ($b + $e) / 2.0 : $e - 0.2}]
                lappend up [list $x [expr {$y + $oy}] $net metal2]
                lappend local [list via1 $x [expr {$y + $oy}]]
            }
        }
        # gates, from the pad side
        foreach r $pads net $gates {
            lassign [centre $r] x y
            set x [expr {$x + $ox}]
            set y [expr {$y + $oy}]
            if {$net eq "-"} {
                set cx [expr {$x < $ox ? $colx + $ox : $colx2 + $ox}]
                lappend local [list tie $x $y $cx]
                continue
            }
            lappend local [list pad $x $y]
            if {$y > $mid + $oy} { lappend up [list $x $y $net metal2] } else { lappend down [list $x $y $net metal2] }
        }
        # ring strap at the lower left corner
        lappend local [list strap [expr {$colx + $ox}] [expr {$rowy + $oy}]]
        lappend down [list [expr {$colx + $ox}] [expr {$rowy + $oy}] $body metal2]
    }

    # vertical placement
    set nb [llength [lsort -unique [lmap t $down {lindex $t 2}]]]
    set na [llength [lsort -unique [lmap t $up {lindex $t 2}]]]
    set y0 [expr {$ybot + 0.4 + $nb * $::pitch + $::band_gap}]
    set x0 [expr {$side eq "L" ? -$::side_gap - $width : $::channel + $::side_gap}]
    if {$::pass == 1} { set x0 0.0 }

    foreach p $placed {
        lassign $p cell ox oy
        place $cell [expr {$x0 + $ox}] [expr {$y0 + $oy}]
    }
    foreach item $local {
        lassign $item kind x y cx
        set x [expr {$x + $x0}]
        set y [expr {$y + $y0}]
        switch $kind {
            via1 { via1_at $x $y y }
            pad {
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                via1_at $x $y
            }
            tie {
                set cx [expr {$cx + $x0}]
                rect metal1 $x [expr {$y - 0.115}] $cx [expr {$y + 0.115}]
                mcon_at $cx $y
            }
            strap {
                mcon_at $x $y
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                via1_at $x $y
            }
        }
    }
    set shift {}
    foreach t $up { lassign $t x y n l; lappend shift [list [expr {$x + $x0}] [expr {$y + $y0}] $n $l] }
    set up $shift
    set shift {}
    foreach t $down { lassign $t x y n l; lappend shift [list [expr {$x + $x0}] [expr {$y + $y0}] $n $l] }
    set down $shift

    # in-device buses on met3
    set bus_nets [lsort -unique [lmap t $buses {lindex $t 2}]]
    foreach net $bus_nets {
        set xs {}
        foreach t $buses {
            lassign $t bx by n
            if {$n ne $net} continue
            set x [expr {$bx + $x0}]
            set y [expr {$by + $y0}]
            via1_at $x $y y
            via2_at $x $y
            lappend xs $x
        }
        track $side $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    band $side $down down [expr {$y0 - $::band_gap - 0.2}]
    set top [expr {$y0 + $height + $::band_gap + 0.2}]
    band $side $up up $top
    return [expr {$top + $na * $::pitch + 0.2}]
}

# RESISTOR ROW: each resistor is {model l top bottom}
proc resrow {side ybot resistors} {
    set placed {}
    set cursor 0.0
    set height 0.0
    foreach r $resistors {
        lassign $r model l top bottom
        set cell [make $model l $l]
        lassign [ring_of $cell] rbox
        lassign $rbox rx1 ry1 rx2 ry2
        lappend placed [list $cell [expr {$cursor - $rx1}] [expr {-$ry1}] $top $bottom]
        set cursor [expr {$cursor + $rx2 - $rx1 + $::ring_gap}]
        set height [expr {max($height, $ry2 - $ry1)}]
    }
    set width [expr {$cursor - $::ring_gap}]
    set x0 [expr {$side eq "L" ? -$::side_gap - $width : $::channel + $::side_gap}]
    if {$::pass == 1} { set x0 0.0 }
    set nb [llength [lsort -unique [concat VSS [lmap r $resistors {lindex $r 3}]]]]
    set y0 [expr {$ybot + 0.4 + $nb * $::pitch + $::band_gap}]
    set up {}; set down {}
    foreach p $placed {
        lassign $p cell ox oy top bottom
        set x [expr {$x0 + $ox}]
        set y [expr {$y0 + $oy}]
        place $cell $x $y
        set ends [lsort -real -index 1 [layer_rects $cell xpolycontact]]
        lassign [centre [lindex $ends 0]] ex ey
        via1_at [expr {$x + $ex}] [expr {$y + $ey}]
        lappend down [list [expr {$x + $ex}] [expr {$y + $ey}] $bottom metal2]
        lassign [centre [lindex $ends end]] ex ey
        via1_at [expr {$x + $ex}] [expr {$y + $ey}]
        lappend up [list [expr {$x + $ex}] [expr {$y + $ey}] $top metal2]
        lassign [ring_of $cell] rbox colx rowy
        set sx [expr {$x + $colx}]
        set sy [expr {$y + $rowy}]
        mcon_at $sx $sy
        rect metal1 [expr {$sx - 0.16}] [expr {$sy - 0.13}] [expr {$sx + 0.16}] [expr {$sy + 0.13}]
        via1_at $sx $sy
        lappend down [list $sx $sy VSS metal2]
    }
    band $side $down down [expr {$y0 - $::band_gap - 0.2}]
    set top [expr {$y0 + $height + $::band_gap + 0.2}]
    set na [band $side $up up $top]
    return [expr {$top + $na * $::pitch + 0.2}]
}

# MIM ROW: each capacitor is {w l top bottom}; dir up puts the band above the row
proc mimrow {side ybot dir caps} {
    set placed {}
    set cursor 0.0
    set height 0.0
    foreach c $caps {
        lassign $c w l top bottom
        set cell [make sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        lassign [bbox [layer_rects $cell metal3]] mx1 my1 mx2 my2
        lappend placed [list $cell [expr {$cursor - $mx1}] [expr {-$my1}] $top $bottom]
        set cursor [expr {$cursor + $mx2 - $mx1 + 2.5}]
        set height [expr {max($height, $my2 - $my1)}]
    }
    set width [expr {$cursor - 2.5}]
    set x0 [expr {$side eq "L" ? -$::side_gap - $width : $::channel + $::side_gap}]
    if {$::pass == 1} { set x0 0.0 }
    set n [llength [lsort -unique [concat {*}[lmap c $caps {lrange $c 2 3}]]]]
    set y0 [expr {$dir eq "up" ? $ybot : $ybot + 0.4 + $n * $::pitch + $::mim_gap}]
    set terms {}
    foreach p $placed {
        lassign $p cell ox oy top bottom
        set x [expr {$x0 + $ox}]
        set y [expr {$y0 + $oy}]
        place $cell $x $y
        lassign [centre [bbox [layer_rects $cell mimcapcontact]]] tx ty
        lassign [centre [bbox [layer_rects $cell via3]]] bx by
        lappend terms [list [expr {$x + $tx}] [expr {$y + $ty}] $top metal4]
        lappend terms [list [expr {$x + $bx}] [expr {$y + $by}] $bottom metal4]
    }
    if {$dir eq "up"} {
        set n [band $side $terms up [expr {$y0 + $height + $::mim_gap}]]
        return [expr {$y0 + $height + $::mim_gap + $n * $::pitch + 0.2}]
    }
    band $side $terms down [expr {$y0 - $::mim_gap}]
    return [expr {$y0 + $height + 1.0}]
}

# CONVEYOR
# pins maps the ccii pins (Y X XS Z IBP IBX) to biquad nets; other nets get the prefix.
proc conveyor {side ybot prefix pins {caps {}}} {
    set net [list apply {{prefix pins name} {
        if {[dict exists $pins $name]} { return [dict get $pins $name] }
        if {$name in {VDD VSS}} { return $name }
        return ${prefix}_$name
    }} $prefix $pins]
    set ccii {}
    foreach inst {XM1 XM3 XPX0 XPZ0 XPXC0 XPZC0 XNX0 XNZ0 XNXC0 XNZC0 XMT0 XNT XCN XNB XNC XNP XPC XBX XBN1 XBN2 XBP XBT XCPC XCC} {
        dict set ccii $inst [device ccii $inst]
    }
    same_size ccii XM1 XM2
    same_size ccii XM3 XM4
    same_size ccii XPX0 XPZ0
    same_size ccii XNX0 XNZ0
    same_size ccii XMT0 XNT

    # sinks NX and NZ, 4 against 9, dummy at each end
    set y [mosrow $side $ybot [list \
        [cc_row $ccii XNX0 ZZXZZXZXZZXZZ [{*}$net sx] [{*}$net sz] [{*}$net vn] VSS [units ccii NX] [units ccii NZ]]]]
    # n cascodes
    set y [mosrow $side $y [list \
        [plain $ccii XNXC0 [units ccii NXC] [{*}$net X] [{*}$net sx] [{*}$net vnc]] \
        [plain $ccii XNZC0 [units ccii NZC] [{*}$net Z] [{*}$net sz] [{*}$net vnc]]]]
    # local bias, n side
    set y [mosrow $side $y [list \
        [single $ccii XCN $net] [single $ccii XNB $net] \
        [single $ccii XNC $net] [single $ccii XNP $net]]]
    # tail: ten units with the reference in the middle
    set tail [dict get $ccii XMT0]
    set units [units ccii MT]
    set strips {VSS VSS}
    set gates {-}
    set half [expr {$units / 2}]
    for {set k 0} {$k <= $units} {incr k} {
        set drain [expr {$k == $half ? "vt" : "cs"}]
        lappend strips [{*}$net $drain] VSS
        lappend gates [{*}$net vt] [{*}$net vt]
    }
    lappend strips VSS
    lappend gates -
    set y [mosrow $side $y [list [list [dict get $tail model] [expr {double([dict get $tail w]) / 2.0}] [dict get $tail l] $strips $gates]]]
    # input pair, ABBA with a dummy at each end
    set pair [dict get $ccii XM1]
    set cs [{*}$net cs]
    # dummy gates go to the tail node, so the dummies are shorted and drop out of LVS
    set strips [list $cs $cs]
    set gates [list $cs]
    foreach unit [abba [expr {[dict get $pair nf] / 2}]] {
        set drain [expr {$unit eq "A" ? [{*}$net g] : [{*}$net dl]}]
        set gate [expr {$unit eq "A" ? [{*}$net Y] : [{*}$net XS]}]
        lappend strips $drain $cs
        lappend gates $gate $gate
    }
    lappend strips $cs
    lappend gates $cs
    set y [mosrow $side $y [list [list [dict get $pair model] [expr {double([dict get $pair w]) / [dict get $pair nf]}] [dict get $pair l] $strips $gates]]]
    # load M3 and M4, ABBA of one-finger devices: below L = 0.26 um the kit puts the gate contacts
    # of a multi-finger device on both sides, and these fingers are too narrow for buses across
    set load [dict get $ccii XM3]
    set fingers [dict get $load nf]
    set width [expr {double([dict get $load w]) / $fingers}]
    set devices {}
    foreach unit [abba $fingers] {
        set drain [{*}$net [expr {$unit eq "A" ? "g" : "dl"}]]
        lappend devices [list [dict get $load model] $width [dict get $load l] [list VDD $drain] [list [{*}$net dl]]]
    }
    set y [mosrow $side $y $devices]
    # local bias, p side
    set y [mosrow $side $y [list \
        [single $ccii XBX $net] [single $ccii XBN1 $net] [single $ccii XBN2 $net] \
        [single $ccii XBP $net] [single $ccii XBT $net] [single $ccii XPC $net]]]
    # p cascodes
    set y [mosrow $side $y [list \
        [plain $ccii XPXC0 [units ccii PXC] [{*}$net X] [{*}$net px] [{*}$net vpc]] \
        [plain $ccii XPZC0 [units ccii PZC] [{*}$net Z] [{*}$net pz] [{*}$net vpc]]]]
    # sources PX and PZ, 4 against 9, dummy at each end
    set mirror [cc_row $ccii XPX0 ZZXZZXZXZZXZZ [{*}$net px] [{*}$net pz] [{*}$net g] VDD [units ccii PX] [units ccii PZ]]
    set y [mosrow $side $y [list $mirror]]
    # compensation and cascode bias capacitors
    set cpc [dict get $ccii XCPC]
    set cc [dict get $ccii XCC]
    return [mimrow $side $y down [list \
        [list [dict get $cpc w] [dict get $cpc l] [{*}$net vpc] VDD] \
        [list [dict get $cc w] [dict get $cc l] [{*}$net g] VDD] {*}$caps]]
}

proc abba {n} {
    set units {}
    for {set k 0} {$k < $n} {incr k} { lappend units {*}[expr {$k % 2 ? {B A} : {A B}}] }
    return $units
}

# common-centroid row of two mirror halves; a unit is two fingers around its drain
proc cc_row {ccii inst pattern xnet znet gate source nx nz} {
    if {[regexp -all X $pattern] != $nx || [regexp -all Z $pattern] != $nz} {
        error "$pattern does not hold $nx X and $nz Z units"
    }
    set d [dict get $ccii $inst]
    set strips [list $source $source]
    set gates {-}
    foreach unit [split $pattern ""] {
        lappend strips [expr {$unit eq "X" ? $xnet : $znet}] $source
        lappend gates $gate $gate
    }
    lappend strips $source
    lappend gates -
    return [list [dict get $d model] [expr {double([dict get $d w]) / 2.0}] [dict get $d l] $strips $gates]
}

# units in parallel on one device, two fingers each
proc plain {ccii inst count drain source gate} {
    set d [dict get $ccii $inst]
    set strips [list $source]
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    return [list [dict get $d model] [expr {double([dict get $d w]) / 2.0}] [dict get $d l] $strips $gates]
}

# one device as the netlist gives it: nf fingers, drains on the odd strips
proc single {cells inst net {cell ccii}} {
    if {[dict exists $cells $inst]} { set d [dict get $cells $inst] } else { set d [device $cell $inst] }
    lassign [dict get $d nodes] drain gate source
    set nf [dict get $d nf]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [{*}$net [expr {$k % 2 ? $drain : $source}]]
        if {$k < $nf} { lappend gates [{*}$net $gate] }
    }
    return [list [dict get $d model] [expr {double([dict get $d w]) / $nf}] [dict get $d l] $strips $gates]
}

# CAPACITOR BANK
proc bank_net {name} {
    if {$name in {A B RANGE VDD VSS}} { return $name }
    if {$name eq "IBP"} { return IBP1 }
    return bank_$name
}

# one half of the bank: its switch, then p and n rows
proc bank_rows {side ybot switch prow nrow} {
    set y [mosrow $side $ybot [list [single {} $switch bank_net capbank]]]
    set y [mosrow $side $y [lmap inst $prow {single {} $inst bank_net capbank}]]
    return [mosrow $side $y [lmap inst $nrow {single {} $inst bank_net capbank}]]
}

proc cap {cell inst net} {
    set d [device $cell $inst]
    lassign [dict get $d nodes] top bottom
    return [list [dict get $d w] [dict get $d l] [{*}$net $top] [{*}$net $bottom]]
}

proc res {inst} {
    set d [device biquad $inst]
    lassign [dict get $d nodes] a b
    return [list [dict get $d model] [dict get $d l] $a $b]
}

# FLOORPLAN
proc floorplan {} {
    array unset ::tracks
    set ::tracks(L) [dict create]
    set ::tracks(R) [dict create]
    set net {bank_net}
    set bq {apply {{name} { return $name }}}

    # left: C1 and C1B, their switches, the NOR and the bias sense with its mirror, input conveyor with CD above
    set y [mimrow L 0.0 up [list [cap capbank XC1 $net] [cap capbank XC1B $net] [cap capbank XCR $net]]]
    set y [bank_rows L $y XN1 {XP1 XI1P XI1Q XS1 XS2} {XK1 XI1N XI1M XD1 XD0}]
    set left [conveyor L $y xin {Y VCM X XI XS XSI Z A IBP IBP1 IBX IBX1} [list [cap biquad xcd $bq]]]

    # right: C2 and C2B, resistors, their switches, the gate driver, the wait inverter and the leak, filter conveyor
    set y [mimrow R 0.0 up [list [cap capbank XC2 $net] [cap capbank XC2B $net]]]
    set y [resrow R $y [list [res xr1] [res xr2] [res xrd]]]
    set y [bank_rows R $y XN2 {XP2 XI2P XI0P XLP} {XK2 XI2N XI0N XLD XLN}]
    set right [conveyor R $y xfil {Y A X XF XS XSF Z OUT IBP IBP2 IBX IBX2}]
    return [expr {max($left, $right)}]
}

# BUILD
load biquad
set pass 1
set channel 0.0
assign_trunks [floorplan]
set pass 2
floorplan
paint_trunks

# PORTS, in the order of the biquad's subcircuit
set index 0
foreach name {IN OUT XI XSI XF XSF VCM RANGE IBP1 IBX1 IBP2 IBX2 VDD VSS} {
    set side [expr {[dict exists $trunk(L) $name] ? "L" : "R"}]
    if {![dict exists $trunk($side) $name]} { error "port $name has no wire" }
    set x [dict get $trunk($side) $name]
    lassign [dict get $span($side) $name] lo hi
    set y [expr {($lo + $hi) / 2.0}]
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c metal2
    port make [incr index]
}

select top cell
cellname delete (UNNAMED)
writeall force
puts "biquad: [dict size $joins] nets joined across, channel [format %.1f $channel] um"
quit -noprompt
