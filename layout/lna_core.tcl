# lna_core drawn from the PDK device generators, run by magic in batch mode

# Device sizes
set m4 {w 5 l 0.15 nf 44 sections 4}
set m1 {w 5 l 0.25 nf 40}
set m3 {w 4 l 0.15 nf 8}
set cascode {w 5 l 0.15 nf 188 rfout 20}
set switch {w 5 l 0.15 nf 48}
set decap {w 27 l 10 nf 24 count 6}
set rdamp {w 80 l 1.65}
set rb {l 21.2 stripes 3}
set r1 {l 26.8 stripes 3}
set rl {l 28.6 stripes 16}
set rg4 {l 1.0}
set rg3 {l 20.5}
set rf5 {l 9.8}
set cc4 {w 30 l 30 columns 3 rows 2}
set cc3 {w 22 l 22}
set cvcg {w 30 l 30}
set cvcasc {w 22 l 22}
set cf5 {w 10 l 2 nf 24}

source [file join [file dirname [info script]] draw.tcl]

# Routing channel: one metal2 track a net, metal3 drops from the devices above.
# g3, n1, rfin and g4 sit at the top, so their drops cross no other track.
set tracks {
    g3 0.6 n1 0.6 rfin 0.8 g4 0.6 nc 0.8 rfout 0.8 gate5 0.6 vcasc 0.6 vdd 2.0
    vbn4 0.6 vcg 0.6 vbn3 0.6 en 0.6 low_gain 0.6 low_gain_b 0.6 enb 0.6 enable 0.6
    latch_n 0.6 latch_p 0.6 ready 0.6 timer 0.6
    delay 0.6 delay_b 0.6 pc_b 0.6 nand 0.6 pc 0.6 top3 0.6 foot3 0.6 top4 0.6 foot4 0.6
    top 1.0 vss 3.0
}

box values 0 0 0 0
load lna_core
box values 0 0 0 0

# Supply decap bank, two mirrored columns
# Gates ("top") leave on metal3 towards the spine between the columns, and
# drains, sources and rings join a metal2 vss bus at the outer side.
set decapX 8.0
set decapY 4.0
set decapPitch [expr {[dict get $decap w] + 4.0}]
dict with decap {
    set perColumn [expr {($count + 1) / 2}]
    for {set k 0} {$k < $count} {incr k} {
        set name decap[expr {$k + 1}]
        set column [expr {$k / $perColumn}]
        set y [expr {$decapY + ($k % $perColumn) * $decapPitch}]
        if {$column == 0} {
            fet $name sky130_fd_pr__nfet_01v8 $decapX $y $w $l $nf
            set topX [expr {[fet_get $name cx] + [fet_get $name ringx] + 1.5}]
        } else {
            fet $name sky130_fd_pr__nfet_01v8 [expr {$topX + 1.2}] $y $w $l $nf
        }
        set side [expr {$column == 0 ? 1 : -1}]
        gate_straps $name 0
        gate_exit $name $side 3
        sd_bar $name 2 [expr {-$w / 2.0 + 0.6}] [expr {$w / 2.0 - 0.6}]
        bar_to_ring $name [expr {-$side}] [expr {-$w / 2.0 + 0.6}] [expr {$w / 2.0 - 0.6}] 3.0
        lassign $::centre($name) cx cy
        set hs [fet_get $name hs]
        foreach end {1 -1} {
            set gy [expr {$cy + $end * ($w / 2.0 + 0.585)}]
            rect metal3 [expr {$cx + $side * ($hs + 0.3)}] [expr {$gy - 0.3}] [expr {$topX - $side * 0.5}] [expr {$gy + 0.3}]
        }
    }
    set decapTop [expr {[fet_get decap$perColumn cy] + [fet_get decap$perColumn ringy] + 0.3}]
    set vssBusX [expr {[fet_get decap1 cx] - [fet_get decap1 ringx] - 3.0}]
    set vssBusRight [expr {[fet_get decap$count cx] + [fet_get decap$count ringx] + 3.5}]
}
rect metal2 [expr {$vssBusX - 1.5}] 1.0 [expr {$vssBusX + 0.5}] $decapTop
rect metal2 [expr {$vssBusRight - 0.5}] 1.0 [expr {$vssBusRight + 1.5}] $decapTop
rect metal3 [expr {$topX - 0.5}] [expr {$decapY}] [expr {$topX + 0.5}] $decapTop

# Cascode gate capacitor beside the decap, its drains and sources on the vss bus
dict with cf5 {
    fet cf5 sky130_fd_pr__nfet_01v8 [expr {$vssBusRight + 3.0}] $decapY $w $l $nf
    gate_straps cf5 0
    gate_exit cf5 1 3
    sd_bar cf5 2 [expr {-$w / 2.0 + 0.6}] [expr {$w / 2.0 - 0.6}]
    bar_to_ring cf5 -1 [expr {-$w / 2.0 + 0.6}] [expr {$w / 2.0 - 0.6}] 3.0
}

# Channel tracks above the decap bank, listed top down
set trackY {}
set trackWidth {}
set y [expr {$decapTop + 2.0}]
for {set k [expr {[llength $tracks] - 2}]} {$k >= 0} {incr k -2} {
    set net [lindex $tracks $k]
    set width [lindex $tracks [expr {$k + 1}]]
    set y [expr {$y + $width / 2.0 + 0.35}]
    dict set trackY $net $y
    dict set trackWidth $net $width
    set y [expr {$y + $width / 2.0 + 0.35}]
}
set rowY [expr {$y + 2.0}]
set x 8.0

# Enable block, one line a device: name, type, total W, fingers, drain, gate, source
proc enable_fets {list} {
    foreach {name type w nf drain gate source} $list {
        set body [expr {$type eq "p" ? "vdd" : "vss"}]
        transistor x$name sky130_fd_pr__${type}fet_01v8 [expr {$w / double($nf)}] 0.15 $nf $drain $gate $source $body 0
    }
}

# g4 copy and pull-down, beside M4 so that g4 stays short
enable_fets {
    ps4 p 4 1 top4 pc_b vdd
    ns4 n 4 1 foot4 pc vss
    nf4 n 0.42 1 foot4 enb vss
    md4 n 9.5 2 g4 g4 foot4
}
resistor xrc4 69.17 top4 g4 1p41
enable_fets {
    no4 n 1 1 g4 enb vss
}
dict with rg4 { resistor rg4 $l vbn4 g4 }

# Cancelling device, in sections side by side
dict with m4 {
    for {set k 1} {$k <= $sections} {incr k} {
        transistor m4_$k sky130_fd_pr__nfet_01v8 $w $l $nf nc g4 vss vss
    }
}

# A cap_mim_m3_2 over a cap_mim_m3_1 whose plate is centred at x y. The
# generators put each bottom-plate contact on the right, where the two would
# short, so the upper unit is mirrored and shifted 0.23 um left. That keeps the
# lower contact 1.34 um from capm2 while the lower mimcc stays inside capm2.
proc stack {name x y w l} {
    device $name sky130_fd_pr__cap_mim_m3_2 $x $y w $w l $l
    lassign $::extent($name) x1 y1 x2 y2
    select cell $name
    sideways
    move to [snap5 [expr {$x - 0.23 - ($x2 - $x1 - $w / 2.0 - 0.4)}]]um [snap5 [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
}

# C_c4, a cap_mim_m3_2 stacked on each cap_mim_m3_1. g4 is the shared metal4
# plate and rfin both the metal3 and the metal5 plate, which keeps the
# bottom-plate capacitance to substrate off g4.
dict with cc4 {
    set unitX [expr {$w + 6.0}]
    set unitY [expr {$l + 3.0}]
    set arrayX [expr {$x + 3.0}]
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set name cc4_${c}_$r
            device $name sky130_fd_pr__cap_mim_m3_1 [expr {$arrayX + $c * $unitX}] [expr {$rowY + $r * $unitY}] w $w l $l
            lassign $::centre($name) cx cy
            stack ${name}s [expr {[lindex $::extent($name) 0] + $w / 2.0 + 0.2}] $cy $w $l
            if {$r == 0} {
                plates $name $cx $cy $w $l g4 rfin
                set tx [expr {$cx - $w / 4.0}]
                set ty [expr {$cy - $l / 2.0 - 2.6}]
                rect metal5 [expr {$tx - 0.8}] [expr {$cy - $l / 2.0 + 1.0}] [expr {$tx + 0.8}] [expr {$ty - 0.8}]
                via 3 5 $tx $ty 1.2 1.2
            }
            if {$c > 0} {
                rect metal3 [expr {$cx - $unitX + $w / 2.0}] [expr {$cy - 3.0}] [expr {$cx - $w / 2.0}] [expr {$cy + 3.0}]
            }
            if {$r > 0} {
                rect metal3 [expr {$cx - 3.0}] [expr {$cy - $unitY + $l / 2.0}] [expr {$cx + 3.0}] [expr {$cy - $l / 2.0}]
                rect metal4 [expr {$cx - 3.0}] [expr {$cy - $unitY + $l / 2.0 - 0.5}] [expr {$cx + 3.0}] [expr {$cy - $l / 2.0 + 0.5}]
                rect metal5 [expr {$cx - 3.0}] [expr {$cy - $unitY + $l / 2.0 - 0.5}] [expr {$cx + 3.0}] [expr {$cy - $l / 2.0 + 0.5}]
            }
        }
    }
    set x [expr {$arrayX + $columns * $unitX + 1.0}]
}

# Input stage
dict with rb { stripes rb sky130_fd_pr__res_high_po_5p73 5.73 $l $stripes rfin vss }
dict with m1 { transistor m1 sky130_fd_pr__nfet_01v8 $w $l $nf n1 vcg rfin vss }
dict with r1 { stripes r1 sky130_fd_pr__res_high_po_5p73 5.73 $l $stripes vdd n1 }

# Combiner input, packed beside M1 and R1 to keep n1 and g3 short
dict with cc3 { mim cc3 $w $l g3 n1 }
dict with rg3 { resistor rg3 $l vbn3 g3 }
dict with m3 { transistor m3 sky130_fd_pr__nfet_01v8 $w $l $nf nc g3 vss vss }
enable_fets {
    no3 n 1 1 g3 enb vss
    nc n 0.42 1 nc enb vss
}
dict with cvcg { mim cvcg $w $l vcg vss }

# Drain strips of the cascode row that go to rfout, spread evenly over the
# drains and mirrored about the centre
proc rfout_strips {drains count} {
    set step [expr {double($drains) / $count}]
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        lappend strips [expr {2 * round(($k + 0.5) * $step - 0.5) + 1}]
    }
    return $strips
}

# Move a placed fet sideways so that its centre lands on x
proc centre_fet {name x} {
    lassign $::extent($name) x1
    set shift [expr {$x - [fet_get $name cx]}]
    select cell $name
    move to [snap5 [expr {$x1 + $shift}]]um [snap5 [lindex $::extent($name) 1]]um
    set ::extent($name) [box_um]
    select clear
    lassign $::extent($name) x1 y1 x2 y2
    set ::centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    dict set ::fet($name) cx [lindex $::centre($name) 0]
}

# Via2 and metal3 over a bar of a fet, centred at x, and the height of its centre
proc bar_via {name x y1 y2 width} {
    set y [expr {[fet_get $name cy] + ($y1 + $y2) / 2.0}]
    via 2 3 $x $y $width [expr {$y2 - $y1 - 0.3}]
    return $y
}

# M5 and M5b in one row of fingers sharing nc and gate5, with the dump switch
# centred above. The dump bar and the switch drains meet in one metal3 plate,
# because the dump net carries the whole low-range current.
proc cascodes {w l nf rfout switch} {
    global x rowY
    fet m5 sky130_fd_pr__nfet_01v8 $x $rowY $w $l $nf
    set toRfout [rfout_strips [expr {$nf / 2}] $rfout]
    set sources {}
    set toDump {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {
            lappend sources $i
        } elseif {$i ni $toRfout} {
            lappend toDump $i
        }
    }
    gate_straps m5 1
    gate_exit m5 -1 3
    dict with ::fet(m5) {}
    set gx [expr {$cx - $hs - 0.6}]
    rect metal3 [expr {$gx - 0.2}] [expr {$cy - $w / 2.0 - 0.585}] [expr {$gx + 0.2}] [expr {$cy + $w / 2.0 + 0.585}]
    drop gate5 $gx [expr {$cy - $w / 2.0 - 0.585}]

    # Bars from the bottom: rfout, nc, dump. The rfout bar has one bar
    # beside it instead of two, which keeps a few fF off rfout.
    set edge [expr {$w / 2.0 - 0.25}]
    lassign [list -$edge [expr {0.8 - $edge}]] rfoutLow rfoutHigh
    lassign {-1.1 0.05} ncLow ncHigh
    lassign [list 0.4 $edge] dumpLow dumpHigh
    strip_bar m5 $toRfout $rfoutLow $rfoutHigh
    strip_bar m5 $sources $ncLow $ncHigh
    strip_bar m5 $toDump $dumpLow $dumpHigh
    bar_to_ring m5 -1 $ncLow $ncHigh 1.2 0
    bar_to_ring m5 1 $rfoutLow $rfoutHigh 1.2 0
    set sx [expr {$cx - $ringx - 1.0}]
    set dx [expr {$cx + $ringx + 1.0}]
    drop nc $sx [bar_via m5 $sx $ncLow $ncHigh 0.3] 1.0
    drop rfout $dx [bar_via m5 $dx $rfoutLow $rfoutHigh 0.3] 1.0
    bar_via m5 $cx $dumpLow $dumpHigh [expr {2.0 * $hs - 0.6}]
    lassign $::extent(m5) x1 y1 x2 y2
    rect metal3 [expr {$cx - $hs + 0.2}] [expr {$cy + $dumpLow + 0.05}] [expr {$cx + $hs - 0.2}] $y2

    # Dump switch, drains below and sources above
    dict with switch {
        fet psw sky130_fd_pr__pfet_01v8 $x [expr {$y2 + 1.0}] $w $l $nf
    }
    centre_fet psw $cx
    gate_straps psw 1
    gate_exit psw 1 3
    set switchY [fet_get psw cy]
    set switchHalf [fet_get psw hs]
    set switchW [fet_get psw w]
    set edge [expr {$switchW / 2.0 - 0.25}]
    sd_bar psw 1 -$edge -0.15
    sd_bar psw 0 0.15 $edge
    bar_via psw $cx -$edge -0.15 [expr {2.0 * $switchHalf - 0.6}]
    rect metal3 [expr {$cx - $switchHalf + 0.2}] [expr {$y2 - 1.0}] [expr {$cx + $switchHalf - 0.2}] [expr {$switchY - 0.5}]

    # Supply and gate leave to the right, clear of the rfout drop
    set vddX [expr {$dx + 1.8}]
    set gateX [expr {$dx + 3.2}]
    bar_to_ring psw 1 0.15 $edge [expr {$vddX + 0.3 - $cx - [fet_get psw ringx]}]
    drop vdd $vddX [bar_via psw $vddX 0.15 $edge 0.3] 1.0
    set gx [expr {$cx + $switchHalf + 0.6}]
    set gy [expr {$switchY + $switchW / 2.0 + 0.585}]
    rect metal3 [expr {$gx - 0.2}] [expr {$switchY - $switchW / 2.0 - 0.585}] [expr {$gx + 0.2}] $gy
    rect metal3 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gateX + 0.2}] [expr {$gy + 0.2}]
    drop low_gain_b $gateX $gy

    set x [expr {max($x2, $gateX) + 4.0}]
}

# Cascodes and load
dict with cascode { cascodes $w $l $nf $rfout $switch }
dict with rf5 { resistor rf5 $l vcasc gate5 1p41 }
dict with cvcasc { mim cvcasc $w $l vcasc vss }
dict with rl { stripes rl sky130_fd_pr__res_high_po_5p73 5.73 $l $stripes vdd rfout }

# Range input buffer, then the enable latch and timer, the pulse delay and
# the vbn3 copy
set x [expr {$x + 4.0}]
enable_fets {
    nlg n 2 1 low_gain_b low_gain vss
    plg p 4 1 low_gain_b low_gain vdd
}
enable_fets {
    pl1 p 4 1 enb en vdd
    nl1 n 2 1 enb en latch_n
    nl2 n 2 1 latch_n enable vss
    nl3 n 1 1 latch_n ready vss
}
transistor xpl2 sky130_fd_pr__pfet_01v8 1 0.15 1 enb enable latch_p latch_p 0
enable_fets {
    pl3 p 1 1 latch_p ready vdd
    nb2 n 2 1 enable enb vss
    pb2 p 4 1 enable enb vdd
    pt p 1 1 timer enable vdd
    nt n 1 1 ready enable vss
    nr n 8 2 delay enb vss
    nd n 1 1 delay_b delay vss
    pd p 2 1 delay_b delay vdd
    nn1 n 2 1 pc_b enable nand
    nn2 n 2 1 nand delay_b vss
    pn1 p 2 1 pc_b enable vdd
    pn2 p 2 1 pc_b delay_b vdd
    np n 2 1 pc pc_b vss
    pp p 4 1 pc pc_b vdd
    ps3 p 4 1 top3 pc_b vdd
    md3 n 2 1 vbn3 vbn3 foot3
    ns3 n 4 1 foot3 pc vss
    nf3 n 0.42 1 foot3 enb vss
}
resistor xrt 40 timer ready
resistor xrd 155 enable delay
resistor xrc3 127.74 top3 vbn3 2p85
mim xct 10 10 ready vss
mim xcd 22 22 delay vss

# Decap damping resistor
dict with rdamp {
    device rdamp sky130_fd_pr__res_generic_po $x $rowY w $w l $l guard 1
    lassign $::centre(rdamp) cx cy
    pin vdd [expr {$cx - $w / 4.0}] [expr {$cy + $l / 2.0 + 1.08}] 1.0
    pin top [expr {$cx + $w / 4.0}] [expr {$cy - $l / 2.0 - 1.08}] 1.0
    set x [expr {[lindex $::extent(rdamp) 2] + 2.0}]
}

# Decap spine and vss bus into the channel
rect metal3 [expr {$topX - 0.5}] $decapTop [expr {$topX + 0.5}] [track_y top]
via 2 3 $topX [track_y top] 0.6 0.6
dict lappend trackX top $topX
rect metal2 [expr {$vssBusX - 1.5}] $decapTop [expr {$vssBusX + 0.5}] [track_y vss]
rect metal2 [expr {$vssBusRight - 0.5}] $decapTop [expr {$vssBusRight + 1.5}] [track_y vss]
dict lappend trackX vss [expr {$vssBusX - 1.0}] [expr {$vssBusRight + 1.0}]

# Cf5 gate up under the channel and into the gate5 track below rf5
dict with cf5 {
    set gx [expr {[fet_get cf5 cx] + [fet_get cf5 hs] + 0.6}]
    set riseX [lindex $::centre(rf5) 0]
    set jogY [expr {$decapTop + 0.6}]
    rect metal3 [expr {$gx - 0.2}] [expr {[fet_get cf5 cy] - $w / 2.0 - 0.585}] [expr {$gx + 0.2}] [expr {$jogY + 0.2}]
    rect metal3 [expr {min($gx, $riseX) - 0.2}] [expr {$jogY - 0.2}] [expr {max($gx, $riseX) + 0.2}] [expr {$jogY + 0.2}]
    rect metal3 [expr {$riseX - 0.2}] [expr {$jogY - 0.2}] [expr {$riseX + 0.2}] [track_y gate5]
    via 2 3 $riseX [track_y gate5] 0.3 0.3
    dict lappend trackX gate5 $riseX
}

# Tracks
foreach net [dict keys $trackX] {
    set xs [lsort -real [dict get $trackX $net]]
    set half [expr {[dict get $trackWidth $net] / 2.0}]
    set y [track_y $net]
    rect metal2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.6}] [expr {$y + $half}]
}

# Tap ring, tied to the vss track and bus
select top cell
lassign [box_um] left bottom right upper
select clear
set left [expr {$left - 3.0}]
set bottom [expr {$bottom - 3.0}]
set right [expr {$right + 3.0}]
set upper [expr {$upper + 3.0}]
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 1.0}] \
        $left [expr {$upper - 1.0}] $right $upper \
        $left $bottom [expr {$left + 1.0}] $upper \
        [expr {$right - 1.0}] $bottom $right $upper] {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
}
set ringCentre [list [expr {$left + 0.5}] [expr {$bottom + 0.5}] [expr {$right - 0.5}] [expr {$upper - 0.5}]]
lassign $ringCentre rl rb rr ru
foreach {x1 y1 x2 y2} [list $rl $rb $rr $rb  $rl $ru $rr $ru  $rl $rb $rl $ru  $rr $rb $rr $ru] {
    rect psc [expr {$x1 - 0.085 - 0.25}] [expr {$y1 - 0.085 - 0.25}] [expr {$x2 + 0.085 - 0.25}] [expr {$y2 + 0.085 - 0.25}]
    rect mcon [expr {$x1 - 0.085 + 0.25}] [expr {$y1 - 0.085 + 0.25}] [expr {$x2 + 0.085 + 0.25}] [expr {$y2 + 0.085 + 0.25}]
}
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 1.0}] \
        $left [expr {$upper - 1.0}] $right $upper \
        $left $bottom [expr {$left + 1.0}] $upper \
        [expr {$right - 1.0}] $bottom $right $upper] {
    rect metal1 $x1 $y1 $x2 $y2
}
set vssY [track_y vss]
rect metal2 $left [expr {$vssY - 1.5}] [expr {$vssBusX + 0.5}] [expr {$vssY + 1.5}]
rect via1 [expr {$left + 0.3}] [expr {$vssY - 1.2}] [expr {$left + 0.7}] [expr {$vssY + 1.2}]
foreach busX [list [expr {$vssBusX - 0.5}] [expr {$vssBusRight + 0.5}]] {
    rect metal2 [expr {$busX - 1.0}] $bottom [expr {$busX + 1.0}] $decapTop
    rect via1 [expr {$busX - 0.7}] [expr {$bottom + 0.3}] [expr {$busX + 0.7}] [expr {$bottom + 0.7}]
}

# Port labels on the tracks, and vss on the ring
foreach net {vdd en low_gain rfin rfout vbn3 vbn4 vcg vcasc enable} {
    set xs [lsort -real [dict get $trackX $net]]
    set y [track_y $net]
    port_label $net metal2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - 0.3}] [expr {[lindex $xs 0] + 0.2}] [expr {$y + 0.3}]
}
port_label vss metal1 $left $bottom [expr {$left + 1.0}] [expr {$bottom + 1.0}]

select clear
save lna_core

# Magic's own rules, one line a rule, so that make stops before sign-off
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC $why: [llength $boxes]"
}
gds write lna_core.gds
quit -noprompt
