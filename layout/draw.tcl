# Drawing procedures shared by the layout scripts, coordinates in um

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Magic rescales its internal grid when a generator needs it, so boxes are
# always given and read in um
proc area {x1 y1 x2 y2} {
    box [snap5 [expr {min($x1, $x2)}]]um [snap5 [expr {min($y1, $y2)}]]um \
        [snap5 [expr {max($x1, $x2)}]]um [snap5 [expr {max($y1, $y2)}]]um
}

proc box_um {} {
    set scale [cif scale out]
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * $scale}]
    }
    return $result
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Stacked vias from metal level "from" to "to" (0 is li), a w by h cut area at x y
proc via {from to x y {w 0.4} {h 0.4}} {
    set cuts {mcon via1 via2 via3 via4}
    set metals {locali metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level == 0 ? 0.08 : 0.12}]
        rect [lindex $metals $level] [expr {$x - $w/2 - $grow}] [expr {$y - $h/2 - $grow}] \
            [expr {$x + $w/2 + $grow}] [expr {$y + $h/2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts $level] [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a generated device with the lower left of its bounding box at x y.
# The centre is kept in ::centre(NAME), because every terminal is drawn from it.
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select clear
    select cell $name
    move to [snap5 $x]um [snap5 $y]um
    set bbox [box_um]
    select clear
    lassign $bbox x1 y1 x2 y2
    set ::centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set ::extent($name) $bbox
    return $::centre($name)
}

# MOSFET with its own guard ring, pulled out by 1.2 um at the sides and 1 um
# at the ends to leave room for gate straps and via stacks inside the ring
proc fet {name generator x y w l nf args} {
    device $name $generator $x $y w $w l $l nf $nf guard 1 set_x_to_guard 1.2 set_y_to_guard 1.0 \
        viagl 100 viagr 100 {*}$args
    lassign $::centre($name) cx cy
    set p [expr {max($l + 0.29, 0.48)}]
    set hs [expr {$nf * $p / 2.0}]
    set ::fet($name) [dict create cx $cx cy $cy p $p hs $hs w $w l $l nf $nf \
        ringx [expr {$hs + 1.345}] ringy [expr {$w / 2.0 + 1.44}]]
}

proc fet_get {name key} {
    return [dict get $::fet($name) $key]
}

proc strip_x {name i} {
    dict with ::fet($name) {
        return [expr {$cx - $hs + $i * $p}]
    }
}

proc finger_x {name j} {
    dict with ::fet($name) {
        return [expr {$cx - $hs + ($j + 0.5) * $p}]
    }
}

# Gate straps along both ends of the fingers. Below 0.26 um the generator
# contacts each finger at one end only, alternating, so "both" adds a second
# staggered row of poly contacts to give every finger a contact at each end.
proc gate_straps {name both} {
    dict with ::fet($name) {
        set first [expr {[finger_x $name 0] - 0.165}]
        set last [expr {[finger_x $name [expr {$nf - 1}]] + 0.165}]
        set outer [expr {$both ? 1.01 : 0.39}]
        foreach side {1 -1} {
            set edge [expr {$cy + $side * $w / 2.0}]
            rect metal1 [expr {$cx - $hs - 0.85}] [expr {$edge + $side * 0.16}] \
                [expr {$cx + $hs + 0.85}] [expr {$edge + $side * $outer}]
            if {!$both} continue
            rect locali $first [expr {$edge + $side * 0.19}] $last [expr {$edge + $side * 0.98}]
            for {set j [expr {$side > 0 ? 0 : 1}]} {$j < $nf} {incr j 2} {
                set fx [finger_x $name $j]
                rect poly [expr {$fx - $l / 2.0}] [expr {$edge + $side * 0.11}] \
                    [expr {$fx + $l / 2.0}] [expr {$edge + $side * 0.66}]
                rect poly [expr {$fx - 0.165}] [expr {$edge + $side * 0.65}] \
                    [expr {$fx + 0.165}] [expr {$edge + $side * 0.98}]
                rect pc [expr {$fx - 0.085}] [expr {$edge + $side * 0.73}] \
                    [expr {$fx + 0.085}] [expr {$edge + $side * 0.90}]
            }
        }
    }
}

# Gate strap ends taken up to metal "level" inside the ring, on side -1 (left) or 1
proc gate_exit {name side level} {
    dict with ::fet($name) {
        set x [expr {$cx + $side * ($hs + 0.6)}]
        foreach end {1 -1} {
            via 1 $level $x [expr {$cy + $end * ($w / 2.0 + 0.585)}] 0.3 0.45
        }
    }
}

# Via1 on every strip of one parity (0 even, 1 odd, 2 all) under a metal2 bar
proc sd_bar {name parity y1 y2} {
    set strips {}
    for {set i 0} {$i <= [fet_get $name nf]} {incr i} {
        if {$parity == 2 || $i % 2 == $parity} {
            lappend strips $i
        }
    }
    strip_bar $name $strips $y1 $y2 [narrow $name]
}

# Via1 on the strips listed under a metal2 bar along the device. A narrow
# single finger has no room for two bars one above the other, so there
# ("local") each bar covers its own strip only.
proc strip_bar {name strips y1 y2 {local 0}} {
    dict with ::fet($name) {
        set ya [expr {$cy + $y1}]
        set yb [expr {$cy + $y2}]
        foreach i $strips {
            set sx [strip_x $name $i]
            rect metal1 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
            rect via1 [expr {$sx - 0.13}] [expr {$ya + 0.06}] [expr {$sx + 0.13}] [expr {$yb - 0.06}]
        }
        if {$local} {
            set sx [strip_x $name [lindex $strips 0]]
            rect metal2 [expr {$sx - 0.13}] $ya [expr {$sx + 0.13}] $yb
        } else {
            rect metal2 [expr {[strip_x $name 0] - 0.2}] $ya [expr {[strip_x $name $nf] + 0.2}] $yb
        }
    }
}

proc narrow {name} {
    return [expr {[fet_get $name nf] == 1 && [fet_get $name w] < 1.0}]
}

# Metal2 from a bar out over the ring on one side, with via1 onto the ring
proc bar_to_ring {name side y1 y2 reach {tie 1}} {
    dict with ::fet($name) {
        set ya [expr {$cy + $y1}]
        set yb [expr {$cy + $y2}]
        set rx [expr {$cx + $side * $ringx}]
        set vx [expr {$rx + $side * 0.6}]
        rect metal2 [expr {$cx + $side * $hs}] $ya [expr {$rx + $side * $reach}] $yb
        if {!$tie} return
        rect metal1 $rx $ya [expr {$vx + $side * 0.13}] $yb
        rect via1 [expr {$vx - 0.13}] [expr {$ya + 0.06}] [expr {$vx + 0.13}] [expr {$yb - 0.06}]
    }
}

proc track_y {net} {
    return [dict get $::trackY $net]
}

# Metal3 drop from (x, y) to the track of net, with via2 onto the track
proc drop {net x y {width 0.4}} {
    set ty [track_y $net]
    rect metal3 [expr {$x - $width / 2.0}] [expr {$y > $ty ? $ty - 0.3 : $ty + 0.3}] [expr {$x + $width / 2.0}] $y
    via 2 3 $x $ty [expr {max($width - 0.1, 0.3)}] 0.3
    dict lappend ::trackX $net $x
}

# Via stack from metal1 at (x, y) to metal3, then a drop
proc pin {net x y {width 0.4}} {
    via 1 3 $x $y 0.3 0.3
    drop $net $x $y $width
}

# Resistor stripes, one generated device a group with a dummy stripe at
# each end. Each drop list gives stripe index and net, top and bottom.
proc stripes {name generator w l count top bottom} {
    global x rowY
    device $name $generator $x $rowY w $w l $l nx [expr {$count + 2}] guard 1
    lassign $::centre($name) cx cy
    set pitch [expr {$w + 0.48}]
    set padTop [expr {$cy + $l / 2.0 + 1.0}]
    set padBottom [expr {$cy - $l / 2.0 - 1.0}]
    set half [expr {min($w / 2.0 - 0.02, 2.8)}]
    set inner [expr {$w > 1.0 ? $w / 2.0 - 0.6 : 0.0}]
    set firstX [expr {$cx - ($count - 1) / 2.0 * $pitch}]
    set lastX [expr {$cx + ($count - 1) / 2.0 * $pitch}]
    if {$count > 1} {
        foreach padY [list $padTop $padBottom] {
            rect metal1 [expr {$firstX - $half}] [expr {$padY - 0.5}] [expr {$lastX + $half}] [expr {$padY + 0.5}]
        }
    }
    pin $top [expr {$firstX - $inner}] $padTop
    pin $bottom [expr {$lastX + $inner}] $padBottom
    foreach dummy [list [expr {$firstX - $pitch}] [expr {$lastX + $pitch}]] {
        pin vss [expr {$dummy - $inner}] $padTop
        pin vss [expr {$dummy + $inner}] $padBottom
    }
    set x [expr {[lindex $::extent($name) 2] + 2.0}]
}

# One poly resistor stripe of the fixed width given, top terminal then bottom
# terminal. The top terminal drops beside the device.
proc resistor {name l top bottom {width 0p35}} {
    global x rowY
    device $name sky130_fd_pr__res_high_po_$width $x $rowY l $l guard 1
    lassign $::centre($name) cx cy
    lassign $::extent($name) x1 y1 x2 y2
    set side [expr {($x2 - $x1) / 2.0 + 0.6}]
    set padTop [expr {$cy + $l / 2.0 + 1.05}]
    via 1 3 $cx $padTop 0.3 0.3
    rect metal3 [expr {$cx - 0.2}] [expr {$padTop - 0.2}] [expr {$cx - $side - 0.2}] [expr {$padTop + 0.2}]
    drop $top [expr {$cx - $side}] $padTop
    pin $bottom $cx [expr {$cy - $l / 2.0 - 1.05}]
    set x [expr {$x2 + 2.0}]
}

# One MIM unit, top plate then bottom plate
proc mim {name w l top bottom} {
    global x rowY
    device $name sky130_fd_pr__cap_mim_m3_1 $x $rowY w $w l $l
    lassign $::centre($name) cx cy
    plates $name $cx $cy $w $l $top $bottom
    set x [expr {[lindex $::extent($name) 2] + 2.0}]
}

# Plate drops of a MIM unit centred at cx cy: the bottom plate (metal3) goes
# straight down, the top plate (metal4) leaves over the plate edge first
proc plates {name cx cy w l top bottom} {
    set edge [expr {$cy - $l / 2.0 - 0.2}]
    rect metal3 [expr {$cx - $w / 4.0 - 0.5}] [expr {$edge + 0.5}] [expr {$cx - $w / 4.0 + 0.5}] $edge
    drop $bottom [expr {$cx - $w / 4.0}] [expr {$edge + 0.1}] 1.0
    set tx [expr {$cx + $w / 4.0 - 0.73}]
    rect metal4 [expr {$tx - 0.5}] [expr {$edge + 0.6}] [expr {$tx + 0.5}] [expr {$edge - 2.0}]
    via 3 4 $tx [expr {$edge - 1.8}] 0.4 0.4
    drop $top $tx [expr {$edge - 1.8}] 1.0
}

# One MOSFET in the row, nets by terminal, with both-end gate contacts
proc transistor {name generator w l nf drain gate source body {both 1}} {
    global x rowY
    fet $name $generator $x $rowY $w $l $nf
    dict with ::fet($name) {}
    gate_straps $name $both
    gate_exit $name -1 3
    set gx [expr {$cx - $hs - 0.6}]
    rect metal3 [expr {$gx - 0.2}] [expr {$cy - $w / 2.0 - 0.585}] [expr {$gx + 0.2}] [expr {$cy + $w / 2.0 + 0.585}]
    drop $gate $gx [expr {$cy - $w / 2.0 - 0.585}]
    set lower [expr {-$w / 2.0 + min(0.3, $w / 20.0)}]
    set upper [expr {$w / 2.0 - min(0.3, $w / 20.0)}]
    set gap [expr {$w > 6.0 ? 0.15 : 0.07}]
    if {[narrow $name]} {
        set lower [expr {-$w / 2.0}]
        set upper [expr {$w / 2.0}]
        set gap [expr {$lower}]
    }
    sd_bar $name 0 $lower [expr {-$gap}]
    sd_bar $name 1 $gap $upper
    bar_to_ring $name -1 $lower [expr {-$gap}] 1.2 [expr {$source eq $body}]
    bar_to_ring $name 1 $gap $upper 1.2 0
    set sx [expr {$cx - $ringx - 1.0}]
    set dx [expr {$cx + $ringx + 1.0}]
    set sy [expr {$cy + ($lower - $gap) / 2.0}]
    set dy [expr {$cy + ($upper + $gap) / 2.0}]
    via 2 3 $sx $sy 0.3 [expr {max(-$gap - $lower - 0.3, 0.3)}]
    via 2 3 $dx $dy 0.3 [expr {max($upper - $gap - 0.3, 0.3)}]
    drop $source $sx $sy [expr {$nf > 8 ? 1.0 : 0.4}]
    drop $drain $dx $dy [expr {$nf > 8 ? 1.0 : 0.4}]
    set x [expr {[lindex $::extent($name) 2] + 4.0}]
}

# Via2 onto a metal2 bar of a fet at x, the bar given by its span from the
# centre, then a drop to the track of net
proc bar_drop {name net x y1 y2} {
    set y [expr {[fet_get $name cy] + ($y1 + $y2) / 2.0}]
    via 2 3 $x $y 0.3 [expr {max($y2 - $y1 - 0.3, 0.3)}]
    drop $net $x $y
}

# Matched fingers in one generated device, in units of two fingers around a
# shared drain strip, one drain net a unit. An end flagged in ends (left,
# right) gets a dummy finger whose gate is tied to its outer strip, and the
# source bar takes that strip, so LVS drops the dummy as shorted. The other
# gates are strapped at both ends, wide enough for a via. Metal2 bars run the
# length of the device, the source bar lowest and one bar a drain net above it,
# and ::bars(NAME,NET) keeps each span from the centre (source as NET).
proc matched {name generator x y w l drains {ends {1 1}} args} {
    lassign $ends left right
    set nf [expr {2 * [llength $drains] + $left + $right}]
    fet $name $generator $x $y $w $l $nf {*}$args
    set guard 1.2
    if {[dict exists $args set_x_to_guard]} {
        set guard [dict get $args set_x_to_guard]
    }
    dict set ::fet($name) ringx [expr {[fet_get $name hs] + $guard + 0.145}]
    dict with ::fet($name) {}

    # Straps, and the dummy gates onto their outer strips
    set first [expr {[finger_x $name $left] - $l / 2.0 + 0.02}]
    set last [expr {[finger_x $name [expr {$nf - 1 - $right}]] + $l / 2.0 - 0.02}]
    foreach side {1 -1} {
        set edge [expr {$cy + $side * $w / 2.0}]
        rect metal1 $first [expr {$edge + $side * 0.16}] $last [expr {$edge + $side * 0.72}]
        foreach used [list $left $right] finger [list 0 [expr {$nf - 1}]] strip [list 0 $nf] {
            if {!$used} continue
            set sx [strip_x $name $strip]
            rect metal1 [expr {$sx - 0.115}] $cy [expr {$sx + 0.115}] [expr {$edge + $side * 0.39}]
            rect metal1 $sx [expr {$edge + $side * 0.16}] [finger_x $name $finger] [expr {$edge + $side * 0.39}]
        }
    }

    # Strips by net
    set strips [dict create source {}]
    if {$left} {
        dict lappend strips source 0
    }
    for {set k 0} {$k <= [llength $drains]} {incr k} {
        dict lappend strips source [expr {$left + 2 * $k}]
    }
    if {$right} {
        dict lappend strips source $nf
    }
    set k 0
    foreach net $drains {
        dict lappend strips $net [expr {$left + 2 * $k + 1}]
        incr k
    }

    # Bars
    set count [dict size $strips]
    set height [expr {($w - 0.2 * ($count - 1)) / $count}]
    set y1 [expr {-$w / 2.0}]
    dict for {net list} $strips {
        set y2 [expr {$y1 + $height}]
        strip_bar $name $list $y1 $y2
        set ::bars($name,$net) [list $y1 $y2]
        set y1 [expr {$y2 + 0.2}]
    }
}

# Via stack on a strap of a matched device at x (side 1 top, -1 bottom), then
# a drop to the track of net
proc strap_drop {name net side x} {
    set y [expr {[fet_get $name cy] + $side * ([fet_get $name w] / 2.0 + 0.44)}]
    via 1 3 $x $y 0.3 0.3
    drop $net $x $y
}

# Resistor stripes in series from net top to net bottom, one generated device
# with a dummy stripe at each end. Neighbours are joined alternately at the
# bottom and the top of the stripes. The dummies are tied to the guard ring,
# and the two end nets get pins on their stripes. With turn set the device
# is turned a quarter clockwise, so the stripes lie along x. The two pins sit
# 1 um apart across the pads, because a turned chain has both ends in one
# column of pads.
proc chain {name w l count top bottom {turn 0}} {
    global x rowY
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    device $name $generator $x $rowY w $w l $l nx [expr {$count + 2}] guard 1 viagl 100 viagr 100
    if {$turn} {
        select cell $name
        clockwise 90
        move to [snap5 $x]um [snap5 $rowY]um
        set ::extent($name) [box_um]
        select clear
    }
    lassign $::extent($name) x1 y1 x2 y2
    set ::centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set ::turn [list {*}$::centre($name) $turn]
    set edge [expr {($turn ? $y2 - $y1 : $x2 - $x1) / 2.0 - 0.15}]
    set pitch [expr {$w + 0.48}]
    set lower [expr {-$l / 2.0 - 1.0}]
    set upper [expr {$l / 2.0 + 1.0}]
    for {set s 0} {$s <= $count + 1} {incr s} {
        set sx($s) [expr {($s - ($count + 1) / 2.0) * $pitch}]
    }
    for {set k 1} {$k < $count} {incr k} {
        set pad [expr {$k % 2 ? $lower : $upper}]
        turned_rect metal1 $sx($k) [expr {$pad - 0.5}] $sx([expr {$k + 1}]) [expr {$pad + 0.5}]
    }
    foreach pad [list $lower $upper] {
        turned_rect metal1 -$edge [expr {$pad - 0.5}] $sx(0) [expr {$pad + 0.5}]
        turned_rect metal1 $sx([expr {$count + 1}]) [expr {$pad - 0.5}] $edge [expr {$pad + 0.5}]
    }
    set end [expr {$count % 2 ? $lower : $upper}]
    pin $top {*}[turned $sx(1) [expr {$upper + 0.5}]]
    pin $bottom {*}[turned $sx($count) [expr {$end - 0.5}]]
    set x [expr {$x2 + 2.0}]
}

# A point given across (u) and along (v) the stripes of the last chain,
# from its centre, in layout coordinates
proc turned {u v} {
    lassign $::turn cx cy turn
    if {$turn} {
        return [list [expr {$cx + $v}] [expr {$cy - $u}]]
    }
    return [list [expr {$cx + $u}] [expr {$cy + $v}]]
}

proc turned_rect {layer u1 v1 u2 v2} {
    rect $layer {*}[turned $u1 $v1] {*}[turned $u2 $v2]
}
