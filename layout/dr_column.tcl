# dr_column layout

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
drc off

# output, from the project's root
set out build/layout/dr_column.gds
if {[info exists env(COLUMN_GDS)]} {set out $env(COLUMN_GDS)}
file mkdir [file dirname $out]

# twelve Metal2 columns on a 0.42 um pitch
set width 5.04

# ------------------------------------------------------------------
# drawing helpers (um)

proc snap {v} {return [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal2 to Metal4 shapes carry their net, so that a line grown for its
# area takes a free end; two nets drawn closer than 0.21 um stop the script
# with their names.
set shapes {}
proc gap {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    set dx [expr {max(0.0, max($x1, $u1) - min($x2, $u2))}]
    set dy [expr {max(0.0, max($y1, $v1) - min($y2, $v2))}]
    return [expr {hypot($dx, $dy)}]
}
proc clash {layer net box} {
    foreach s $::shapes {
        lassign $s l n b
        if {$l eq $layer && $n ne $net && [gap $box $b] < 0.2095} {return "$n [list $b]"}
    }
    return ""
}
proc wire {layer net x1 y1 x2 y2} {
    set b [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    set c [clash $layer $net $b]
    if {$c ne ""} {error "$layer: $net at $b is too near $c"}
    lappend ::shapes [list $layer $net $b]
    rect $layer {*}$b
}

# Metal1 to Metal2 cut; the Metal1 pad's long side is vertical (v) or
# horizontal (h)
proc via1 {net x y {long v}} {
    lassign {0.105 0.145} a b
    if {$long eq "h"} {lassign {0.145 0.105} a b}
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    wire m2 $net [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}
# Metal2 to Metal3 cut: Metal2 runs vertical, Metal3 horizontal
proc via2 {net x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wire m2 $net [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    wire m3 $net [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}
# Metal3 to Metal4 cut: Metal4 runs vertical
proc via3 {net x y} {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wire m3 $net [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    wire m4 $net [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}
# a rail up to Metal4; the pads are sized for the minimum areas, the
# Metal2 one square or, between column lines, tall
proc stack {net x y {pad square}} {
    via1 $net $x $y
    lassign {0.19 0.19} a b
    if {$pad eq "tall"} {lassign {0.1 0.375} a b}
    wire m2 $net [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    via2 $net $x $y
    wire m3 $net [expr {$x - 0.375}] [expr {$y - 0.1}] [expr {$x + 0.375}] [expr {$y + 0.1}]
    via3 $net $x $y
}

# Metal4 to Metal5 cut
proc via4 {net x y} {
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wire m4 $net [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    wire m5 $net [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}
# Metal3 track up to a Metal5 line, through a Metal4 pad of the minimum area
proc via34 {net x y} {
    via3 $net $x $y
    wire m4 $net [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    via4 $net $x $y
}

# the same, with the lower cuts one column aside, joined on Metal3
proc jogstack {net xcut xline y} {
    via1 $net $xcut $y
    wire m2 $net [expr {$xcut - 0.1}] [expr {$y - 0.375}] [expr {$xcut + 0.1}] [expr {$y + 0.375}]
    via2 $net $xcut $y
    hline $net $y [list $xcut $xline]
    via3 $net $xline $y
}

# Metal2 or Metal4 line through the cut centres ys. Below 0.75 um it would
# miss the minimum area, so it grows at its far end (the last of ys) or,
# where that end is taken, at the other; a row pair grows its lines once
# all of them are down.
proc vline {layer net x ys {grow 1}} {
    set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    wire $layer $net [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
    set line [list $layer $net $x $ya $yb [expr {[lindex $ys end] >= [lindex $ys 0]}]]
    if {$grow} {lengthen $line}
    return $line
}
proc lengthen {line} {
    lassign $line layer net x ya yb up
    set short [expr {0.75 - ($yb - $ya)}]
    if {$short <= 0} return
    set ways [expr {$up ? {up down} : {down up}}]
    foreach way $ways {
        if {$way eq "up"} {set b [list [expr {$x - 0.1}] $yb [expr {$x + 0.1}] [expr {$yb + $short}]]} \
        else {set b [list [expr {$x - 0.1}] [expr {$ya - $short}] [expr {$x + 0.1}] $ya]}
        if {[clash $layer $net $b] eq ""} break
    }
    wire $layer $net {*}$b
}
# Metal3 track through the cut centres xs, or across the whole width
proc hline {net y xs} {
    if {$xs eq "all"} {
        wire m3 $net 0 [expr {$y - 0.1}] $::width [expr {$y + 0.1}]
        return
    }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$xb - $xa < 0.75} {
        if {$xa + 0.75 <= $::width} {set xb [expr {$xa + 0.75}]} else {set xa [expr {$xb - 0.75}]}
    }
    wire m3 $net $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
}

# rails: Metal1 across the width over a tie strip; a well rail sits in
# its n-well
proc rail {net y {wellbelow 0} {wellabove 0}} {
    rect m1 0 [expr {$y - 0.15}] $::width [expr {$y + 0.15}]
    if {$net eq "VSS"} {
        rect psd 0.14 [expr {$y - 0.15}] 4.9 [expr {$y + 0.15}]
        rect psc 0.21 [expr {$y - 0.08}] 4.83 [expr {$y + 0.08}]
    } else {
        # n-well enclosure of the tie: 0.24 um
        rect nsd 0.3 [expr {$y - 0.15}] 4.74 [expr {$y + 0.15}]
        rect nsc 0.37 [expr {$y - 0.08}] 4.67 [expr {$y + 0.08}]
        # as wide as the generator's wells round the outer devices
        rect nwell -0.085 [expr {$y - $wellbelow}] [expr {$::width + 0.085}] [expr {$y + $wellabove}]
    }
}

# port label, numbered in the schematic's port order
set ports {WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
    D Q GCLK PCH_B WEN SAE RET VMAX VDD VRET VNW SMAX_B SVDD_B SRET_B VSS}
proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make [expr {[lsearch -exact $::ports $name] + 1}]
}

# ------------------------------------------------------------------
# devices from the kit's generator (sg13g2::sg13_lv_nmos, sg13_lv_pmos)
# A device is placed by its gate centre x and diffusion centre y; its pins
# L (the generator's D), G and R (S) are kept in pins(NAME,PIN).

proc edit {name} {
    set ::editcell $name
    set ::shapes {}
    load $name
}

proc devcell {type w l gate} {
    global devinfo
    set key "$type $w $l $gate"
    if {![info exists devinfo($key)]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 \
            topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}] \
            viasrc 0 viadrn 0 viagate 0]
        # pin offsets from the generator's own port labels
        load $cell
        foreach p {D S G} {
            set at($p) {}
            if {$p ne "G" || $gate ne "none"} {
                findlabel $p
                set at($p) [lrange [box values] 0 1]
            }
        }
        load $::editcell
        set devinfo($key) [list $cell $at(D) $at(S) $at(G)]
    }
    return $devinfo($key)
}

proc device {name type w l gate x y} {
    global pins
    lassign [devcell $type $w $l $gate] cell d s g
    set gx [expr {([lindex $d 0] + [lindex $s 0]) / 2.0}]
    set gy [lindex $d 1]
    getcell $cell child $gx $gy parent $x $y
    identify $name
    set pins($name,L) [list [snap [expr {$x + [lindex $d 0] - $gx}]] $y]
    set pins($name,R) [list [snap [expr {$x + [lindex $s 0] - $gx}]] $y]
    if {$g ne {}} {
        set pins($name,G) [list [snap [expr {$x + [lindex $g 0] - $gx}]] \
            [snap [expr {$y + [lindex $g 1] - $gy}]]]
    }
}

# Metal1 from a source or drain pad to a cut at column x; the cut's pad
# grows by ext (signed, away from the gate) for its area
proc sdcut {net name pin x {ext 0}} {
    lassign $::pins($name,$pin) px py
    rect m1 $px [expr {$py - 0.08}] $x [expr {$py + 0.08}]
    via1 $net $x $py
    if {$ext != 0} {
        set far [expr {$py + $ext + ($ext > 0 ? 0.145 : -0.145)}]
        rect m1 [expr {$x - 0.105}] $py [expr {$x + 0.105}] $far
    }
}
# cut on a gate pad; the pad grows away from the device (dir 1 up, -1 down)
proc gatecut {net name dir} {
    lassign $::pins($name,G) gx gy
    via1 $net $gx $gy h
    rect m1 [expr {$gx - 0.145}] $gy [expr {$gx + 0.145}] [expr {$gy + 0.21 * $dir}]
}

# ------------------------------------------------------------------
# half-cell: one inverter and its access device, VSS rail at y 0, VCS rail
# at 2.6, well tie rail at 3.2; drawn once, placed plain and mirrored

set cellh 3.2
edit dr_halfcell
# access and pull-down in one row, the load above the pull-down
device XMPASS nmos 0.3 0.13 top 0.63 0.9
device XMDOWN nmos 0.6 0.13 top 1.89 0.9
device XMLOAD pmos 0.15 0.13 none 1.89 2.05
# bit: to the bitline on column 0.21
sdcut BIT XMPASS L 0.21 -0.055
# out: access, pull-down and load drains, on column 1.47
rect m1 [lindex $pins(XMPASS,R) 0] 0.82 [lindex $pins(XMDOWN,L) 0] 0.98
via1 OUT 1.47 0.9
sdcut OUT XMLOAD L 1.47 0.105
vline m2 OUT 1.47 {0.9 2.05}
# sources to the VSS and VCS rails
rect m1 2.045 0.0 2.245 0.9
rect m1 2.075 2.05 2.275 2.6
# in: pull-down gate pad, joined to the load gate in poly
gatecut IN XMDOWN 1
rect poly 1.825 1.5 1.955 1.9
vline m2 IN 1.89 {1.2 1.62}
# wordline stub from the access gate up to the track at 2.04
gatecut WL XMPASS 1
vline m2 WL 0.63 [list [lindex $pins(XMPASS,G) 1] 2.04]

# ------------------------------------------------------------------
# bitcell: two mirrored half-cells, cross-coupled on Metal3
# Q (left out, right in) on y 1.2; QB (left in, right out) on y 1.62

edit dr_bitcell
getcell dr_halfcell child 0 0 parent 0 0
identify XLEFT
getcell dr_halfcell h child 0 0 parent $width 0
identify XRIGHT
via2 Q 1.47 1.2
via2 Q 3.15 1.2
hline Q 1.2 {1.47 3.15}
via2 QB 1.89 1.62
via2 QB 3.57 1.62
hline QB 1.62 {1.89 3.57}

# ------------------------------------------------------------------
# the array: odd rows flipped, so that pairs share a well and a VSS rail

edit dr_column
set ncells 16
set top [expr {$ncells * $cellh}]
for {set k 0} {$k < $ncells} {incr k} {
    set y0 [expr {$k * $cellh}]
    if {$k % 2 == 0} {
        getcell dr_bitcell child 0 0 parent 0 $y0
        set ywl [expr {$y0 + 2.04}]
        set yvcs [expr {$y0 + 2.6}]
    } else {
        getcell dr_bitcell v child 0 0 parent 0 [expr {$y0 + $cellh}]
        set ywl [expr {$y0 + $cellh - 2.04}]
        set yvcs [expr {$y0 + $cellh - 2.6}]
    }
    identify XCELL$k
    # wordline across the cell
    wire m3 WL$k 0 [expr {$ywl - 0.1}] $width [expr {$ywl + 0.1}]
    via2 WL$k 0.63 $ywl
    via2 WL$k 4.41 $ywl
    pin WL$k m3 0.1 $ywl
    # cell supply rail between the two load sources only
    rect m1 2.0 [expr {$yvcs - 0.1}] 3.04 [expr {$yvcs + 0.1}]
    via1 VCS 2.31 $yvcs
}
for {set y 0} {$y <= $top} {set y [expr {$y + 2 * $cellh}]} {
    rail VSS $y
    via1 VSS 2.73 $y
}
# well rails up to the Metal4 line at 2.31: the lower cuts in the free
# Metal2 column at 1.89, joined on Metal3
for {set y $cellh} {$y < $top} {set y [expr {$y + 2 * $cellh}]} {
    rail VNW $y 1.67 1.67
    via1 VNW 1.89 $y
    wire m2 VNW 1.79 [expr {$y - 0.375}] 1.99 [expr {$y + 0.375}]
    via2 VNW 1.89 $y
    hline VNW $y {1.89 2.31}
    via3 VNW 2.31 $y
}
# column lines on Metal2, in the middle: VCS, VSS (one each is enough
# for the cell currents; the edges stay free for the bitline cuts)
foreach {net x} {VCS 2.31 VSS 2.73} {
    wire m2 $net [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] [expr {$top + 0.15}]
}
# VCS over to the supply slice's drops at 1.05 and 3.99
set y [expr {$top - 0.2}]
foreach x {1.05 2.31 3.99} {via2 VCS $x $y}
hline VCS $y {1.05 3.99}
foreach x {1.05 3.99} {wire m2 VCS [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]}
# bitlines on Metal4, one pitch in from the edges; each access drain
# reaches its line through a short Metal2 piece in the edge column, one
# piece for the two cells on a VSS rail. A full-height Metal2 bitline ran
# 0.22 um from every wordline stub and carried twice the capacitance.
# The VNW and VDD lines between the bitlines shield one from the other:
# a falling BLB pulls the high BL down through their coupling, and the
# sense latch at ss_cold needs that level.
proc bitstack {net xcut xline y} {
    via2 $net $xcut $y
    hline $net $y [list $xcut $xline]
    via3 $net $xline $y
}
foreach {net xcut xline} {BL 0.21 0.63 BLB 4.83 4.41} {
    # first cell, joined below to the periphery
    wire m2 $net [expr {$xcut - 0.1}] -0.15 [expr {$xcut + 0.1}] 1.05
    bitstack $net $xcut $xline 0.9
    for {set k 2} {$k < $ncells} {incr k 2} {
        set y [expr {$k * $cellh}]
        wire m2 $net [expr {$xcut - 0.1}] [expr {$y - 1.05}] [expr {$xcut + 0.1}] [expr {$y + 1.05}]
        bitstack $net $xcut $xline $y
    }
    # last cell, grown upward for the Metal2 area
    set ylast [expr {$top - 0.9}]
    wire m2 $net [expr {$xcut - 0.1}] [expr {$ylast - 0.15}] [expr {$xcut + 0.1}] [expr {$ylast + 0.57}]
    bitstack $net $xcut $xline $ylast
    vline m4 $net $xline [list 0.9 $ylast]
}

# ------------------------------------------------------------------
# row pairs
# The periphery is eight row pairs below the array, the supply slice one
# above it. Each pin drops on Metal2 to a Metal3 track of its net beside
# its row pair, and Metal4 lines carry the nets that pass between pairs.
# A row pair holds a bottom row (b) and a top row (t) of up to four devices
# at slots 0 to 3 (gate columns 0.63, 1.89, 3.15, 4.41), between rails at
# ybot and ytop. Its kind names each row's type, gate side and rail net,
# and the diffusion's distance from the rail:
set NP {n top VSS p bottom VDD 0.6}
set PN {p top VDD n bottom VSS 0.6}
# input pair: both rows n, gates toward the rails, far from them
set NN {n bottom VSS n top VSS 1.22}
# slice: a p row under the well tie rail
set SL {n top VSS p bottom VNW 0.6}
#
# A device is {row slot name w l left gate right}, the three nets in the
# generator's D G S order. {pin NET x y} is a fixed point that a column must
# reach. A track is {NET y ?all? ?rows?}: all for a track across the width,
# rows (b, t) for one that serves only those rows' pins.
# A source or drain on its row's rail net is strapped to the rail; two
# neighbours' pins on one net are joined on Metal1 and drop once. A gate
# net ending in ~ is joined in poly to the gate of the other row's device
# in its slot, and takes no cut of its own.

set m4lines {}
proc rowpair {kind ybot ytop devs tracks} {
    global pins
    lassign $kind btype bgate brail ttype tgate trail edge
    array unset net
    set cols {}
    set lines {}
    # place
    foreach d $devs {
        if {[lindex $d 0] eq "pin"} {
            lassign $d - n x y
            lappend cols [list $x $n $y fixed - - 0 -]
            continue
        }
        lassign $d row slot name w l left gate right
        set x [expr {0.63 + 1.26 * $slot}]
        if {$row eq "b"} {
            set y [expr {$ybot + $edge + $w / 2.0}]
            set type $btype; set side $bgate; set rail $ybot; set railnet $brail
            set dir [expr {$bgate eq "top" ? 1 : -1}]
        } else {
            set y [expr {$ytop - $edge - $w / 2.0}]
            set type $ttype; set side $tgate; set rail $ytop; set railnet $trail
            set dir [expr {$tgate eq "top" ? 1 : -1}]
        }
        device $name ${type}mos $w $l $side $x $y
        set net($name,L) $left
        set net($name,G) $gate
        set net($name,R) $right
        set info($name) [list $row $slot $x $w $rail $railnet $dir]
        set at($row,$slot) $name
    }
    # rails, shared pads, columns
    foreach name [array names info] {
        lassign $info($name) row slot x w rail railnet dir
        # a dummy: Metal1 over the whole device to its rail
        if {"$net($name,L) $net($name,G) $net($name,R)" eq "$railnet $railnet $railnet"} {
            rect m1 [expr {[lindex $pins($name,L) 0] - 0.13}] [lindex $pins($name,L) 1] \
                [expr {[lindex $pins($name,R) 0] + 0.13}] $rail
            continue
        }
        foreach p {L R} {
            lassign $pins($name,$p) px py
            set n $net($name,$p)
            set col [snap [expr {$p eq "L" ? $x - 0.42 : $x + 0.42}]]
            if {$n eq $railnet} {
                rect m1 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $rail
                continue
            }
            # two neighbours' pins on one net: the left device's column drops
            set other [expr {$p eq "L" ? $slot - 1 : $slot + 1}]
            if {[info exists at($row,$other)]} {
                set o $at($row,$other)
                set op [expr {$p eq "L" ? "R" : "L"}]
                if {$net($o,$op) eq $n} {
                    lassign $pins($o,$op) ox oy
                    set bary [expr {[lindex $info($o) 3] < $w ? $oy : $py}]
                    rect m1 $px [expr {$bary - 0.08}] $ox [expr {$bary + 0.08}]
                    if {$p eq "L"} continue
                    set shared($col,$n) 1
                }
            }
            lappend cols [list $col $n $py sd $name $p $dir $row]
        }
        set n $net($name,G)
        lassign $pins($name,G) gx gy
        if {[string index $n end] eq "~"} {
            # gate strapped in poly to the other row's gate in this slot
            set o $at([expr {$row eq "b" ? "t" : "b"}],$slot)
            rect poly [expr {$gx - 0.065}] $gy [expr {$gx + 0.065}] [lindex $pins($o,G) 1]
            # the contact's Metal1, grown to its minimum area
            rect m1 [expr {$gx - 0.145}] [expr {$gy - 0.105 * $dir}] [expr {$gx + 0.145}] [expr {$gy + 0.21 * $dir}]
        } elseif {$n eq $railnet} {
            if {($rail - $gy) * $dir < 0} {error "$name: gate on $n faces away from its rail"}
            rect m1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $rail
        } else {
            lappend cols [list $gx $n $gy gate $name G $dir $row]
        }
    }
    # one Metal2 line for each net in each column, through its pins and the
    # net's track
    foreach c $cols {
        lassign $c col n y
        lappend group([list $col $n]) $c
    }
    foreach key [lsort [array names group]] {
        lassign $key col n
        set ys {}
        set rows {}
        foreach c $group($key) {
            lassign $c - - y kind name p dir row
            lappend ys $y
            if {$row ne "-"} {lappend rows $row}
        }
        # the net's track for these rows
        set found -1
        foreach i [lsearch -all -index 0 $tracks $n] {
            set serves [lindex [lindex $tracks $i] 3]
            if {$serves eq ""} {set serves {b t}}
            set ok 1
            foreach r $rows {if {$r ni $serves} {set ok 0}}
            if {$ok} {set found $i; break}
        }
        if {$found >= 0} {
            set ty [lindex [lindex $tracks $found] 1]
            lappend ys $ty
            lappend drops($found) $col
        } elseif {[llength $ys] < 2} {
            # a shared pad with nothing else on its net needs no drop
            if {[info exists shared($col,$n)]} continue
            error "$n at column $col has no track"
        }
        foreach c $group($key) {
            lassign $c - - y kind name p dir row
            if {$kind eq "sd"} {sdcut $n $name $p $col [expr {-0.1 * $dir}]}
            if {$kind eq "gate"} {gatecut $n $name $dir}
        }
        lappend lines [vline m2 $n $col $ys 0]
        if {$found >= 0} {via2 $n $col $ty}
    }
    foreach line $lines {lengthen $line}
    # tracks, joined to the Metal4 lines of their nets
    set i 0
    foreach t $tracks {
        lassign $t n y span
        set xs {}
        if {[info exists drops($i)]} {set xs $drops($i)}
        incr i
        foreach m $::m4lines {
            lassign $m mn mx y1 y2 layer
            if {$mn eq $n && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
                lappend xs $mx
                if {$layer eq "m5"} {via34 $n $mx $y} else {via3 $n $mx $y}
            }
        }
        if {$span eq "all"} {set xs all}
        if {$xs eq ""} {error "track $n at $y joins nothing"}
        hline $n $y $xs
    }
}

# Metal4 lines {net x y1 y2 ?m5?}, between the tracks that they join; m5
# puts a line on Metal5. The bitlines of the periphery are Metal2 in the
# edge columns, so that no Metal4 line runs beside them. Through the sense
# amplifier no latch node has a neighbour of the other side: OUTL and OUTR
# are Metal5 lines at the two edges, each over its own bitline, XL and XR
# have free Metal4 columns beside them, and DQ and DQB, which move at a
# read's clock edge, pass on Metal5 two columns from the latch outputs.
# With OUTL beside OUTR and DQ and DQB beside XR and XL the drawn latch
# stalled for 4 ns at ss_cold.
set m4lines {
    {VSS  4.41 -30.8 0}
    {VDD  2.73 -35.1 51.75}
    {VNW  2.31 3.2 54.4}
    {DQB  1.89 -23.86 -2.0 m5}
    {DQ   3.15 -24.7 -2.0 m5}
    {OUTL 0.21 -19.76 -5.72 m5}
    {XL   1.05 -12.63 -6.14}
    {OUTR 4.83 -20.18 -6.98 m5}
    {XR   3.99 -12.63 -6.56}
    {SAE  3.15 -18.92 -5.3}
    {VSS  0.63 -19.76 -5.72}
    {VSS  1.47 -12.63 -6.14}
    {VSS  3.57 -12.63 -6.14}
    {TAIL 2.31 -20.6 -11.1}
    {QI   1.05 -19.34 -16.2}
    {S    0.21 -32.22 -24.28}
    {SF   4.83 -28.88 -24.28}
    {M    0.63 -33.06 -28.88}
    {CKB  1.89 -33.9 -29.3}
    {CKI  2.31 -31.8 -28.04}
}

# periphery rails, ties and wells; VSS on Metal4 at 4.41, VDD at 2.73.
# Beside BLB the VSS cuts sit at 3.99, away from the bitline column.
foreach {y net} {-4.3 VDD -8.6 VSS -13.6 VSS -17.9 VDD -22.2 VSS -26.5 VDD -30.8 VSS -35.1 VDD} {
    if {$net eq "VDD"} {
        rail VDD $y [expr {$y == -35.1 ? 0.45 : 2.15}] 2.15
        stack VDD 2.73 $y
    } else {
        rail VSS $y
        if {$y > -14} {jogstack VSS 3.99 4.41 $y} else {stack VSS 4.41 $y tall}
    }
}
jogstack VSS 3.99 4.41 0
# VSS lines on both sides of XL and XR, joined to the rail under the latch
foreach x {0.63 1.47 3.57} {stack VSS $x -8.6 tall}
hline VSS -8.6 {0.63 1.47}

# write driver and precharge; BL and BLB pass straight down their edge
# columns to the input pair, and the bitline tracks keep 0.5 um from the
# PCH_B track
rowpair $PN -4.3 0 {
    {pin BL 0.21 0} {pin BLB 4.83 0} {pin BL 0.21 -4.3} {pin BLB 4.83 -4.3}
    {t 0 XIO_XMDL 1.0 0.13 BL DQB NL}
    {t 1 XIO_XMEL 1.0 0.13 NL WEN VSS}
    {t 2 XIO_XMER 1.0 0.13 VSS WEN NR}
    {t 3 XIO_XMDR 1.0 0.13 NR DQ BLB}
    {b 0 XIO_XMPCHL 0.4 0.13 BL PCH_B VDD}
    {b 1 XIO_XMEQ 0.3 0.13 BL PCH_B BLB}
    {b 2 XIO_XMPCHR 0.4 0.13 BLB PCH_B VDD}
} {
    {BL -3.7} {BLB -3.7} {PCH_B -3.0 all} {WEN -2.42 all} {DQB -2.0} {DQ -2.0}
}
# sense latch, its reset and the retention ties; the ties sit at the ends,
# on the bitline columns. Each latch output's drains take the outer column
# of its half and its sources XL and XR the inner ones, so that the two
# outputs meet only at the cross-coupled gates; their tracks keep XL and
# XR between them. Each gate pair is joined in poly and cut once, at the
# end nearer its track, so that a gate's Metal2 stays short beside the
# other output's drains.
rowpair $NP -8.6 -4.3 {
    {pin BL 0.21 -4.3} {pin BLB 4.83 -4.3} {pin BL 0.21 -8.6} {pin BLB 4.83 -8.6}
    {b 0 XIO_XMRETL 0.15 0.13 BL RET VSS}
    {b 1 XSENSE_XMNL 0.5 0.13 OUTL OUTR XL}
    {b 2 XSENSE_XMNR 0.5 0.13 XR OUTL~ OUTR}
    {b 3 XIO_XMRETR 0.15 0.13 VSS RET BLB}
    {t 0 XSENSE_XMRXL 0.3 0.13 VDD SAE XL}
    {t 1 XSENSE_XMPL 0.5 0.13 OUTL OUTR~ VDD}
    {t 2 XSENSE_XMPR 0.5 0.13 VDD OUTL OUTR}
    {t 3 XSENSE_XMRXR 0.3 0.13 XR SAE VDD}
} {
    {RET -7.4 all} {OUTR -6.98} {XR -6.56}
    {XL -6.14} {OUTL -5.72} {SAE -5.3 all}
}
# input pair, two fingers a side in two rows (common centroid), with a
# dummy at each end of each row
rowpair $NN -13.6 -8.6 {
    {pin BL 0.21 -8.6} {pin BLB 4.83 -8.6}
    {b 0 XSENSE_XDUM1 0.5 0.2 VSS VSS VSS}
    {b 1 XSENSE_XMINL_A 0.5 0.2 XL BL TAIL}
    {b 2 XSENSE_XMINR_A 0.5 0.2 TAIL BLB XR}
    {b 3 XSENSE_XDUM2 0.5 0.2 VSS VSS VSS}
    {t 0 XSENSE_XDUM3 0.5 0.2 VSS VSS VSS}
    {t 1 XSENSE_XMINR_B 0.5 0.2 XR BLB TAIL}
    {t 2 XSENSE_XMINL_B 0.5 0.2 TAIL BL XL}
    {t 3 XSENSE_XDUM4 0.5 0.2 VSS VSS VSS}
} {
    {BL -13.05 - b} {BLB -13.05 - b} {XL -12.63 - b} {XR -12.63 - b}
    {XR -11.52 - t} {TAIL -11.1} {XL -10.68 - t} {BL -9.94 - t} {BLB -9.1 - t}
}
# the top row's gate tracks out to the bitline columns; the bitline track
# sits two pitches from the other bitline's
foreach {net x y gate} {BL 0.21 -9.94 3.15 BLB 4.83 -9.1 1.89} {
    via2 $net $x $y
    hline $net $y [list $x $gate]
}
# output latch, laid out as the sense latch: QI and QN drains apart, each
# gate pair joined in poly, and the QI and QN tracks three pitches apart
rowpair $PN -17.9 -13.6 {
    {b 0 XSENSE_XSET_XMPA 0.5 0.13 QI OUTL VDD}
    {b 1 XSENSE_XSET_XMPB 0.5 0.13 QI QN~ VDD}
    {b 2 XSENSE_XRST_XMPB 0.5 0.13 VDD QI QN}
    {b 3 XSENSE_XRST_XMPA 0.5 0.13 VDD OUTR QN}
    {t 0 XSENSE_XSET_XMNA 0.4 0.13 QI OUTL MID1}
    {t 1 XSENSE_XSET_XMNB 0.4 0.13 MID1 QN VSS}
    {t 2 XSENSE_XRST_XMNB 0.4 0.13 VSS QI~ MID2}
    {t 3 XSENSE_XRST_XMNA 0.4 0.13 MID2 OUTR QN}
} {
    {QI -16.2} {OUTL -15.78} {OUTR -15.36} {QN -14.94}
}
# latch reset, tail and Q driver
rowpair $NP -22.2 -17.9 {
    {b 1 XSENSE_XMTAIL 1.0 0.13 TAIL SAE VSS}
    {b 2 XSENSE_XQBUF1_XMN 0.3 0.13 VSS QI QD}
    {b 3 XSENSE_XQBUF2_XMN 0.6 0.13 VSS QD Q}
    {t 0 XSENSE_XMRL 0.3 0.13 OUTL SAE VDD}
    {t 1 XSENSE_XMRR 0.3 0.13 VDD SAE OUTR}
    {t 2 XSENSE_XQBUF1_XMP 0.5 0.13 VDD QI QD}
    {t 3 XSENSE_XQBUF2_XMP 1.0 0.13 VDD QD Q}
} {
    {TAIL -20.6} {OUTR -20.18} {OUTL -19.76} {QD -19.76} {QI -19.34} {SAE -18.92 all}
}
# data flip-flop: slave inverter, its keeper and the complement output
rowpair $PN -26.5 -22.2 {
    {b 0 XIO_XDATA_XSINV_XMP 0.5 0.13 VDD S DQ}
    {b 1 XIO_XDATA_XSFB_XMP 0.15 0.13 SF DQ VDD}
    {b 2 XIO_XDATA_XQB_XMP 0.5 0.13 VDD DQ DQB}
    {t 0 XIO_XDATA_XSINV_XMN 0.3 0.13 VSS S DQ}
    {t 1 XIO_XDATA_XSFB_XMN 0.15 0.13 SF DQ VSS}
    {t 2 XIO_XDATA_XQB_XMN 0.3 0.13 VSS DQ DQB}
} {
    {DQ -24.7} {SF -24.28} {S -24.28} {DQB -23.86}
}
# data flip-flop: input and slave keeper gates, clock phases
rowpair $NP -30.8 -26.5 {
    {b 0 XIO_XDATA_XMTN1 0.3 0.13 D CKB M}
    {b 1 XIO_XDATA_XMTN4 0.15 0.13 S CKB SF}
    {b 2 XIO_XDATA_XCKB_XMN 0.3 0.13 VSS GCLK CKB}
    {b 3 XIO_XDATA_XCKI_XMN 0.3 0.13 CKI CKB VSS}
    {t 0 XIO_XDATA_XMTP1 0.3 0.13 D CKI M}
    {t 1 XIO_XDATA_XMTP4 0.15 0.13 S CKI SF}
    {t 2 XIO_XDATA_XCKB_XMP 0.5 0.13 VDD GCLK CKB}
    {t 3 XIO_XDATA_XCKI_XMP 0.5 0.13 CKI CKB VDD}
} {
    {CKB -29.3} {M -28.88} {SF -28.88} {S -28.46} {CKI -28.04} {GCLK -27.62 all}
}
# data flip-flop: master keeper, slave gates, master inverter and keeper
rowpair $PN -35.1 -30.8 {
    {b 0 XIO_XDATA_XMTP2 0.15 0.13 MF CKB M}
    {b 1 XIO_XDATA_XMTP3 0.3 0.13 MB CKB S}
    {b 2 XIO_XDATA_XMINV_XMP 0.5 0.13 VDD M MB}
    {b 3 XIO_XDATA_XMFB_XMP 0.15 0.13 MF MB VDD}
    {t 0 XIO_XDATA_XMTN2 0.15 0.13 MF CKI M}
    {t 1 XIO_XDATA_XMTN3 0.3 0.13 MB CKI S}
    {t 2 XIO_XDATA_XMINV_XMN 0.3 0.13 VSS M MB}
    {t 3 XIO_XDATA_XMFB_XMN 0.15 0.13 MF MB VSS}
} {
    {CKB -33.9} {MF -33.48} {M -33.06} {MB -32.64} {S -32.22} {CKI -31.8}
}

# ------------------------------------------------------------------
# supply slice over the array: three switches in a well on VNW

rail VNW 54.4 2.4 0.45
stack VNW 2.31 54.4
rowpair $SL 51.2 54.4 {
    {pin VCS 1.05 51.2} {pin VCS 3.99 51.2}
    {t 0 XSLICE_XMMAX 1.0 0.13 VMAX SMAX_B VCS}
    {t 1 XSLICE_XMVDD 1.0 0.13 VCS SVDD_B VDD}
    {t 3 XSLICE_XMRET 0.3 0.13 VCS SRET_B VRET}
} {
    {VDD 51.75} {VMAX 52.17 all} {SMAX_B 52.59 all} {SVDD_B 53.01 all}
    {SRET_B 53.43 all} {VRET 53.85 all}
}

# Metal4 and Metal5
foreach m $m4lines {
    lassign $m n x y1 y2 layer
    if {$layer eq ""} {set layer m4}
    vline $layer $n $x [list $y1 $y2]
}
# Metal5 VSS beside OUTL and OUTR, between them and DQB and DQ
foreach {x y1 y2} {0.63 -19.76 -5.72 4.41 -20.18 -6.98} {
    vline m5 VSS $x [list $y1 $y2]
    via4 VSS $x [expr {($y1 + $y2) / 2}]
}

# ------------------------------------------------------------------
# ports on metal in this cell

pin D m2 0.21 -29.6
pin Q m2 4.83 -20.6
pin GCLK m3 0.1 -27.62
pin PCH_B m3 0.1 -3.0
pin WEN m3 0.1 -2.42
pin SAE m3 0.1 -5.3
pin RET m3 0.1 -7.4
pin VMAX m3 0.1 52.17
pin VDD m1 0.1 -4.3
pin VRET m3 0.1 53.85
pin VNW m1 0.1 54.4
pin SMAX_B m3 0.1 52.59
pin SVDD_B m3 0.1 53.01
pin SRET_B m3 0.1 53.43
pin VSS m1 0.1 0

select top cell
gds write $out
puts "dr_column: wrote $out"
quit -noprompt
