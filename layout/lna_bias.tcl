# lna_bias drawn from the PDK device generators, run by magic in batch mode

# Device sizes
set mirror {xpdrv 8 xpcg 22 xpbn3 20 xpbn4 20 xpcasc 20}
set mirrorDrains {xpdrv pbias xpcg vcg xpbn3 vbn3 xpbn4 vbn4 xpcasc vcasc}
set mirrorFinger {w 4 l 1}
set pref {w 2 l 2 nf 8}
set nref {w 2 l 2 unit 2 ratio 16}
set driver {w 2 l 2 nf 8}
set rref {l 55.5 count 4}
set cgReplica {w 5 l 0.25 nf 5}
set rcg {l 18.7 count 3}
set bn3Replica {w 4 l 0.15 nf 1}
set bn4Replica {w 5 l 0.15 nf 4}
set cascReplica {w 5 l 0.15 nf 1}
set cascLow {w 5 l 0.15 nf 4}
set rcs {l 30.7 count 2}

source [file join [file dirname [info script]] draw.tcl]

# Two channels, each with one metal2 track a net, listed top down. Channel 1
# takes the replicas from above and the mirror row from below, channel 2 the
# reference nfets from above and the logic from below. Nets of the upper row
# come first, then nets of both rows, then nets of the lower row only.
set channelTracks(1) {
    nref 0.6 scg 0.6 scasc 0.6 casclow 0.6 low_gain_b 0.6 low_gain 0.6 vdd 1.2
    vcg 0.6 vbn3 0.6 vbn4 0.6 vcasc 0.6 vss 2.0 enb 0.6 enp 0.6 pbias 0.6
}
set channelTracks(2) {
    nref 0.6 nbias 0.6 pref 0.6 pbias 0.6 vss 2.0 vdd 1.2 enb 0.6 enp 0.6
    kickb 0.6 kick 0.6 vcg 0.6 en 0.6 vcglow 0.6 nand 0.6
}

# Tracks of one channel from y upwards, and the height above them
proc tracks {name y} {
    set trackY {}
    set trackWidth {}
    set list $::channelTracks($name)
    for {set k [expr {[llength $list] - 2}]} {$k >= 0} {incr k -2} {
        set net [lindex $list $k]
        set width [lindex $list [expr {$k + 1}]]
        set y [expr {$y + $width / 2.0 + 0.35}]
        dict set trackY $net $y
        dict set trackWidth $net $width
        set y [expr {$y + $width / 2.0 + 0.35}]
    }
    set ::channel($name) [list {} $trackY $trackWidth {}]
    return $y
}

# Drops go to the tracks of the channel in use
proc use_channel {name} {
    global trackX trackY trackWidth nearCount inUse
    if {[info exists inUse]} {
        set ::channel($inUse) [list $trackX $trackY $trackWidth $nearCount]
    }
    lassign $::channel($name) trackX trackY trackWidth nearCount
    set inUse $name
}

# The lower row of a channel starts: the drops so far came from above
proc lower_row {} {
    set ::nearCount {}
    dict for {net xs} $::trackX {
        dict set ::nearCount $net [llength $xs]
    }
}

# Whether drops at x plus each offset, to the net paired with it, keep 1.2 um
# from every drop of another net in the channel that they could meet, and
# 0.9 um from drops of their own net, whose via pads meet on one track. A drop
# from above only meets one from below if its track lies lower than the
# other's.
proc clear {x pairs} {
    foreach {offset net} $pairs {
        set at [expr {$x + $offset}]
        set reach [expr {[track_y $net] + 0.9}]
        dict for {other xs} $::trackX {
            set near 0
            if {[dict exists $::nearCount $other]} {
                set near [dict get $::nearCount $other]
            }
            set k 0
            foreach used $xs {
                set gap [expr {abs($at - $used)}]
                if {$other eq $net} {
                    if {$gap > 0.001 && $gap < 0.9} {
                        return 0
                    }
                } elseif {$gap < 1.2 && ($k >= $near || [track_y $other] < $reach)} {
                    return 0
                }
                incr k
            }
        }
    }
    return 1
}

# The first x from x0 in steps of 0.2 um that is clear
proc free_x {x0 pairs} {
    for {set x $x0} {![clear $x $pairs]} {set x [expr {$x + 0.2}]} {}
    return $x
}

# Logic and switches in the row, one line a device: name, type, W, L, drain,
# gate, source. Each device moves right until its drops are clear. A pfet
# whose source is not vdd gets its own well tie.
proc logic {list} {
    global x
    foreach {name type w l drain gate source} $list {
        set body [expr {$type eq "p" ? "vdd" : "vss"}]
        set ringx [expr {max($l + 0.29, 0.48) / 2.0 + 1.345}]
        set pairs [fet_drops $l 1 $source $gate $drain]
        set tie [expr {$type eq "p" && $source ne "vdd"}]
        if {$tie} {
            lappend pairs [expr {2 * $ringx + 0.265}] vdd
        }
        set x [free_x $x $pairs]
        transistor x$name sky130_fd_pr__${type}fet_01v8 $w $l 1 $drain $gate $source $body 0
        if {$tie} {
            pin vdd [expr {[fet_get x$name cx] + $ringx}] [expr {[fet_get x$name cy] - $w / 2.0 - 0.6}]
        }
        set x [expr {$x - 1.3}]
    }
}

# Output mirror fingers in units of two, each device's units spread evenly
# along the row, with its drain net for each unit in order. Units that want
# the same place go in list order in the left half of the row and in reverse
# order in the right half, so the row is mirrored about its centre and every
# device has its centroid there.
proc spread {list drains} {
    set slots {}
    set index 0
    foreach {name fingers} $list {
        set units [expr {$fingers / 2}]
        for {set k 0} {$k < $units} {incr k} {
            set place [expr {($k + 0.5) / $units}]
            lappend slots [list $place [expr {$place < 0.5 ? $index : -$index}] [dict get $drains $name]]
        }
        incr index
    }
    set order {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {
        lappend order [lindex $slot 2]
    }
    return $order
}

# Drop offsets from the left edge of a fet placed by transistor, each with
# its net: source, gate, drain
proc fet_drops {l nf source gate drain} {
    set hs [expr {$nf * max($l + 0.29, 0.48) / 2.0}]
    set ringx [expr {$hs + 1.345}]
    return [list -0.735 $source [expr {$ringx - $hs - 0.335}] $gate [expr {2 * $ringx + 1.265}] $drain]
}

# A replica hanging from the top of row A, where it faces the core, at the
# first x where its drops are clear. Its drain runs up to the output port.
proc replica {name w l nf drain gate source {port ""}} {
    global x rowY rowTop
    set x [free_x $x [fet_drops $l $nf $source $gate $drain]]
    set rowY [expr {$rowTop - $w - 3.41}]
    transistor $name sky130_fd_pr__nfet_01v8 $w $l $nf $drain $gate $source vss
    if {$port ne ""} {
        lassign $::centre($name) cx cy
        lappend ::outputs $port [expr {$cx + [fet_get $name ringx] + 1.0}] $cy
    }
}

box values 0 0 0 0
load lna_bias
box values 0 0 0 0

# Rows and channels from the bottom up, each row on its rowY
set rowD 4.0
set channel2 [expr {$rowD + 7.5}]
set rowC [expr {[tracks 2 $channel2] + 2.0}]
set busLow [expr {$rowC + 6.5}]
set busHigh [expr {$busLow + 3.0}]
set rowB [expr {$busHigh + 0.5}]
set channel1 [expr {$rowB + 9.5}]
set rowA [expr {[tracks 1 $channel1] + 2.0}]

# Row A: the replica resistors and the reference resistor, turned, with the
# replicas just above the replica resistors (a 5 um replica is 8.41 um high)
use_channel 1
set x 6.0
set rowY $rowA
dict with rcg { chain xrcg 5.73 $l $count scg vss }
dict with rcs { chain xrcs 5.73 $l $count scasc vss }
set replicaEnd $x
set rowTop [expr {max([lindex $::extent(xrcg) 3], [lindex $::extent(xrcs) 3]) + 8.89}]
dict with rref { chain xrref 5.73 $l $count nref vss 1 }
logic {
    pcascl p 4 0.15 casclow low_gain_b vcasc
    invp3 p 0.84 0.15 low_gain_b low_gain vdd
    invn3 n 0.42 0.15 low_gain_b low_gain vss
}
set x 7.0
set outputs {}
dict with cgReplica { replica xncg $w $l $nf vcg vcg scg vcg }
dict with bn3Replica { replica xnbn3 $w $l $nf vbn3 vbn3 vss vbn3 }
dict with bn4Replica { replica xnbn4 $w $l $nf vbn4 vbn4 vss vbn4 }
dict with cascReplica { replica xncasc $w $l $nf vcasc vcasc scasc vcasc }
dict with cascLow { replica xncascl $w $l $nf casclow vcasc scasc }
if {$x > $replicaEnd + 4.0} {
    error "replicas overrun their resistors: $x"
}

# Row B: the output mirror row over the vdd bus, then the output pull-downs.
# Each source strip has its own metal2 down to the bus.
lower_row
set x 6.0
set rowY $rowB
dict with mirrorFinger {
    matched xpmirror sky130_fd_pr__pfet_01v8 $x $rowY $w $l [spread $mirror $mirrorDrains]
}
dict with ::fet(xpmirror) {
    bar_to_ring xpmirror -1 {*}$::bars(xpmirror,source) 1.2 1
    for {set strip 1} {$strip < $nf} {incr strip 2} {
        set sx [strip_x xpmirror $strip]
        rect metal2 [expr {$sx - 0.13}] [expr {$busHigh - 0.5}] [expr {$sx + 0.13}] \
            [expr {$cy + [lindex $::bars(xpmirror,source) 1]}]
    }
    strap_drop xpmirror pbias 1 [free_x [finger_x xpmirror 2] {0 pbias}]
    set step [expr {2.0 * $hs / 5.0}]
    set k 0
    foreach net {pbias vcg vbn3 vbn4 vcasc} {
        set at [free_x [expr {$cx - $hs + ($k + 0.3) * $step}] [list 0 $net]]
        bar_drop xpmirror $net $at {*}$::bars(xpmirror,$net)
        incr k
    }
    set busLeft [expr {$cx - $ringx}]
    set x [expr {$cx + $ringx + 3.0}]
}
logic {
    offcg n 4 0.15 vcg enb vss
    offb3 n 0.42 0.15 vbn3 enb vss
    offb4 n 0.42 0.15 vbn4 enb vss
    offcs n 0.42 0.15 vcasc enb vss
}
set rightB $x

# Row C: the reference nfets in one row, xnref2's halves either side of
# xnref1, each in its own generated device. They share the guard ring sides
# between them, and the strip pitch runs on across each shared side, so the
# fingers stay on one grid. Then the mirror gate driver and switches.
use_channel 2
set x 6.0
set rowY $rowC
dict with nref {
    set half [lrepeat [expr {$ratio * $unit / 4}] pref]
    set units [lrepeat [expr {$unit / 2}] nbias]
    set shared {set_x_to_guard 2.145}
    matched xnref2a sky130_fd_pr__nfet_01v8 $x $rowY $w $l $half {1 0} {*}$shared viagr 0
    set x [expr {[fet_get xnref2a cx] + [fet_get xnref2a ringx] - 0.265}]
    matched xnref1 sky130_fd_pr__nfet_01v8 $x $rowY $w $l $units {0 0} {*}$shared viagl 0 viagr 0
    set x [expr {[fet_get xnref1 cx] + [fet_get xnref1 ringx] - 0.265}]
    matched xnref2b sky130_fd_pr__nfet_01v8 $x $rowY $w $l $half {0 1} {*}$shared viagl 0
    set first [expr {[finger_x xnref2a 1] - $l / 2.0 + 0.02}]
    set last [expr {[finger_x xnref2b [expr {[fet_get xnref2b nf] - 2}]] + $l / 2.0 - 0.02}]
    set cy [fet_get xnref1 cy]
    foreach side {1 -1} {
        set edge [expr {$cy + $side * $w / 2.0}]
        rect metal1 $first [expr {$edge + $side * 0.16}] $last [expr {$edge + $side * 0.72}]
    }
    strap_drop xnref2a nbias -1 [finger_x xnref2a 1]
    bar_drop xnref2a nref [strip_x xnref2a 3] {*}$::bars(xnref2a,source)
    bar_drop xnref2a pref [strip_x xnref2a 5] {*}$::bars(xnref2a,pref)
    bar_drop xnref1 vss [strip_x xnref1 0] {*}$::bars(xnref1,source)
    bar_drop xnref1 nbias [strip_x xnref1 2] {*}$::bars(xnref1,nbias)
    set nf [fet_get xnref2b nf]
    bar_drop xnref2b pref [strip_x xnref2b [expr {$nf - 5}]] {*}$::bars(xnref2b,pref)
    bar_drop xnref2b nref [strip_x xnref2b [expr {$nf - 3}]] {*}$::bars(xnref2b,source)
    set x [expr {[lindex $::extent(xnref2b) 2] + 2.0}]
}
dict with driver {
    matched xndrv sky130_fd_pr__nfet_01v8 $x $rowY $w $l [lrepeat [expr {$nf / 2}] pbias]
    strap_drop xndrv nbias -1 [finger_x xndrv 1]
    bar_drop xndrv vss [strip_x xndrv 3] {*}$::bars(xndrv,source)
    bar_drop xndrv pbias [strip_x xndrv 5] {*}$::bars(xndrv,pbias)
    set x [expr {[lindex $::extent(xndrv) 2] + 4.0}]
}
logic {
    offnb n 0.42 0.15 nbias enb vss
    startn p 1 0.15 nbias kickb vdd
    offpr p 0.42 0.15 pref enp vdd
}
set rightC $x

# Row D: the reference pfets, interdigitated, then the enable buffer and the
# start-up logic
lower_row
set x 6.0
set rowY $rowD
dict with pref {
    set units {}
    for {set k 0} {$k < $nf / 2} {incr k} {
        lappend units pref nbias
    }
    matched xpref sky130_fd_pr__pfet_01v8 $x $rowY $w $l $units
    bar_to_ring xpref -1 {*}$::bars(xpref,source) 1.2 1
    strap_drop xpref pref 1 [free_x [finger_x xpref 2] {0 pref}]
    foreach net {source pref nbias} strip {3 7 11} {
        set at [free_x [strip_x xpref $strip] [list 0 [string map {source vdd} $net]]]
        bar_drop xpref [string map {source vdd} $net] $at {*}$::bars(xpref,$net)
    }
    set x [expr {[lindex $::extent(xpref) 2] + 4.0}]
}
logic {
    startr n 0.42 1 pref kick vss
    offpb p 1 0.15 pbias enp vdd
    startm n 2 0.15 pbias kick vss
    invp1 p 0.84 0.15 enb en vdd
    invn1 n 0.42 0.15 enb en vss
    invp2 p 0.84 0.15 enp enb vdd
    invn2 n 0.42 0.15 enp enb vss
    sensep p 0.42 0.5 vcglow vcg vdd
    sensen n 1 0.15 vcglow vcg vss
    senser p 0.42 0.15 vcglow enp vdd
    nandp1 p 0.84 0.15 kickb vcglow vdd
    nandp2 p 0.84 0.15 kickb enp vdd
    nandn1 n 0.84 0.15 kickb vcglow nand
    nandn2 n 0.84 0.15 nand enp vss
    kickp p 0.84 0.15 kick kickb vdd
    kickn n 0.42 0.15 kick kickb vss
}
set rightD $x

# Links between the channels, right of rows B and C, clear of every drop
# in both, and the vdd bus under the mirror row out to its link. enp has no
# user in channel 1 but gets its track and link all the same, so that a
# switch of row B moved to the other phase is still drawn as its schematic.
proc open_x {x} {
    while 1 {
        use_channel 1
        set x [free_x $x {}]
        set moved 0
        foreach name {1 2} {
            use_channel $name
            foreach used [used_x] {
                if {abs($x - $used) < 1.2} {
                    set moved 1
                }
            }
        }
        if {!$moved} {
            return $x
        }
        set x [expr {$x + 0.2}]
    }
}
proc used_x {} {
    set xs {}
    foreach list [dict values $::trackX] {
        lappend xs {*}$list
    }
    return $xs
}
set x [expr {max($rightB, $rightC) + 1.0}]
foreach net {vdd vss pbias enb enp nref vcg} {
    set linkX [open_x $x]
    use_channel 2
    set low [track_y $net]
    dict lappend trackX $net $linkX
    use_channel 1
    set high [track_y $net]
    dict lappend trackX $net $linkX
    rect metal3 [expr {$linkX - 0.3}] $low [expr {$linkX + 0.3}] $high
    via 2 3 $linkX $low 0.3 0.3
    via 2 3 $linkX $high 0.3 0.3
    if {$net eq "vdd"} {
        via 2 3 $linkX [expr {($busLow + $busHigh) / 2.0}] 0.3 2.0
        rect metal2 $busLeft $busLow [expr {$linkX + 0.6}] $busHigh
    }
    set x [expr {$linkX + 1.2}]
}

# Tracks
foreach name {1 2} {
    use_channel $name
    foreach net [dict keys $trackX] {
        set xs [lsort -real [dict get $trackX $net]]
        set half [expr {[dict get $trackWidth $net] / 2.0}]
        set y [dict get $trackY $net]
        rect metal2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.6}] [expr {$y + $half}]
    }
    set channelX($name) $trackX
    set channelY($name) $trackY
}

# Tap ring, tied to the vss track of each channel
select top cell
lassign [box_um] left bottom right upper
select clear
set left [expr {$left - 3.0}]
set bottom [expr {$bottom - 3.0}]
set right [expr {$right + 3.0}]
set upper [expr {$upper + 3.0}]
set sides [list $left $bottom $right [expr {$bottom + 1.0}] \
    $left [expr {$upper - 1.0}] $right $upper \
    $left $bottom [expr {$left + 1.0}] $upper \
    [expr {$right - 1.0}] $bottom $right $upper]
foreach {x1 y1 x2 y2} $sides {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
lassign [list [expr {$left + 0.5}] [expr {$bottom + 0.5}] [expr {$right - 0.5}] [expr {$upper - 0.5}]] rl rb rr ru
foreach {x1 y1 x2 y2} [list $rl $rb $rr $rb  $rl $ru $rr $ru  $rl $rb $rl $ru  $rr $rb $rr $ru] {
    rect psc [expr {$x1 - 0.085 - 0.25}] [expr {$y1 - 0.085 - 0.25}] [expr {$x2 + 0.085 - 0.25}] [expr {$y2 + 0.085 - 0.25}]
    rect mcon [expr {$x1 - 0.085 + 0.25}] [expr {$y1 - 0.085 + 0.25}] [expr {$x2 + 0.085 + 0.25}] [expr {$y2 + 0.085 + 0.25}]
}
foreach name {1 2} {
    set y [dict get $channelY($name) vss]
    set xs [lsort -real [dict get $channelX($name) vss]]
    rect metal2 $left [expr {$y - 1.0}] [expr {[lindex $xs 0] - 0.6}] [expr {$y + 1.0}]
    rect via1 [expr {$left + 0.3}] [expr {$y - 0.7}] [expr {$left + 0.7}] [expr {$y + 0.7}]
}

# Ports: outputs up to the top edge over the replicas, the inputs on their
# tracks, vdd on its bus and vss on the ring
foreach {net x y} $outputs {
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $upper
    port_label $net metal3 [expr {$x - 0.2}] [expr {$upper - 0.8}] [expr {$x + 0.2}] $upper
}
foreach {net name} {low_gain 1 en 2} {
    set xs [lsort -real [dict get $channelX($name) $net]]
    set y [dict get $channelY($name) $net]
    port_label $net metal2 [expr {[lindex $xs 0] - 0.6}] [expr {$y - 0.3}] [expr {[lindex $xs 0] + 0.2}] [expr {$y + 0.3}]
}
port_label vdd metal2 $busLeft $busLow [expr {$busLeft + 2.0}] $busHigh
port_label vss metal1 $left $bottom [expr {$left + 1.0}] [expr {$bottom + 1.0}]

select clear
save lna_bias

# Magic's own rules, one line a rule, so that make stops before sign-off
select top cell
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC $why: [llength $boxes]"
}
puts "Area [expr {($right - $left) * ($upper - $bottom)}] um2, [expr {$right - $left}] by [expr {$upper - $bottom}] um"
gds write lna_bias.gds
quit -noprompt
