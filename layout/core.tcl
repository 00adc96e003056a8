# Comparator core layout

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
drc off
snap internal
load core -silent
box 0 0 0 0

# read every device of the comparator and the trim array from the netlists
# Each device(NAME) is {model w l nets}, its sizes evaluated from the sheet's .param values.
proc read_netlist {path} {
    global device
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set params {}
    foreach {- body} [regexp -all -inline -line {^\.param\s+(.*)$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $body] {
            dict set params $name $value
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> name nets model rest]} {
            set sizes {}
            foreach {- key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $rest] {
                dict set sizes $key [string trim $value ']
            }
            foreach key {W L} {
                set value [dict get $sizes $key]
                dict for {param number} $params {
                    regsub -all "\\m$param\\M" $value $number value
                }
                dict set sizes $key [expr double($value)]
            }
            set device($name) [list $model [dict get $sizes W] [dict get $sizes L] $nets]
        }
    }
}
read_netlist $root/build/xschem/comparator.spice
read_netlist $root/build/xschem/trim_array.spice
puts "core: read [array size device] devices"

# count the instances whose names match a pattern
proc count {pattern} {
    global device
    return [llength [array names device -regexp $pattern]]
}

# snap to the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# draw the vias, each with landing pads that meet the minimum areas
proc via1 {x y} {
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.185}] [expr {$x + 0.25}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.3}] [expr {$x + 0.21}] [expr {$y + 0.3}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# run a metal1 strap
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# note a point of a metal2 track, with a via from metal1 or without
proc tap {net x y} {
    global tracks
    via1 $x $y
    lappend tracks($net,[q $y]) $x
}

proc reach {net x y} {
    global tracks
    lappend tracks($net,[q $y]) $x
}

# run a strap from a terminal at yfrom to its track, or to its tap band
# Channels are seen through views: track(VIEW,NET) is the track of NET for the rows of VIEW.
proc link {view net x yfrom} {
    global track band
    if {[info exists band($view,$net)]} {
        set yband $band($view,$net)
        stub $x [expr {min($yfrom, $yband)}] [expr {max($yfrom, $yband)}]
        return
    }
    set ytrack $track($view,$net)
    if {$ytrack > $yfrom} {
        stub $x [expr {$yfrom - 0.1}] [expr {$ytrack + 0.2}]
    } else {
        stub $x [expr {$ytrack - 0.2}] [expr {$yfrom + 0.1}]
    }
    tap $net $x $ytrack
}

# stack the tracks of a channel from y by pitch, one slot of VIEW/NET items a track
# Nets sharing a slot must lie apart along the track.
proc channel {y pitch slots} {
    global track
    foreach slot $slots {
        foreach item $slot {
            set track($item) $y
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

# measure a list of devices placed outwards
proc extent {items} {
    global gap
    set total [expr {-$gap}]
    foreach item $items {
        lassign $item model w l nf
        set total [expr {$total + [span $l $nf] + $gap}]
    }
    return $total
}

# measure a transistor of nf fingers across
proc span {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Place one of the kit's transistors and wire it. x is the diffusion's left edge, y the diffusion edge
# that faces the channel of sources and drains, dir is 1 for gates above the diffusion and -1 below.
# strips and gates name the nets left to right; sd and gate name the channels they go to.
set count 0
proc fet {model w l nf x y dir strips gates sd gate} {
    global count over
    incr count
    set pmos [string match p* $model]
    set bottom [expr {$dir > 0 ? $y : $y - $w}]
    if {$pmos} {
        set xbox [expr {$x - 0.18}]
        set ybox [expr {$bottom - ($dir > 0 ? 0.31 : 0.5)}]
        set pad 0.32
    } else {
        set xbox $x
        set ybox [expr {$bottom - ($dir > 0 ? 0.13 : 0.44)}]
        set pad 0.275
    }
    box [q $xbox]um [q $ybox]um [q $xbox]um [q $ybox]um
    magic::gencell sky130::sky130_fd_pr__$model d$count w [q $w] l $l nf $nf guard 0 \
        topc [expr {$dir > 0}] botc [expr {$dir < 0}]
    set pitch [expr {$l + 0.29}]
    set ypad [expr {$dir > 0 ? $bottom + $w + $pad : $bottom - $pad}]
    set k 0
    foreach net $strips {
        if {$net ne "-"} {
            set xstrip [expr {$x + 0.145 + $k * $pitch}]
            if {[info exists over($sd,$net)]} {
                rect metal1 [expr {$xstrip - 0.13}] $bottom [expr {$xstrip + 0.13}] [expr {$bottom + $w}]
                tap $net $xstrip [expr {$bottom + $w / 2.0}]
            } else {
                link $sd $net $xstrip $y
            }
        }
        incr k
    }
    set k 0
    foreach net $gates {
        if {$net ne "-"} {
            link $gate $net [expr {$x + 0.29 + $k * $pitch + $l / 2.0}] $ypad
        }
        incr k
    }
    return [span $l $nf]
}

# paint a tap band: diffusion, contacts, li and metal1
# Kind n is a substrate tap of an NMOS group, p a well tap.
proc band {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect metal1 [expr {$x1 + 0.025}] [expr {$y1 + 0.025}] [expr {$x2 - 0.025}] [expr {$y2 - 0.025}]
}

# ring an area with 0.5 um tap bands outside x1, y1, x2, y2, and give a well ring its n-well
proc ring {kind x1 y1 x2 y2} {
    band $kind [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] $y1
    band $kind [expr {$x1 - 0.5}] $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    band $kind [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] $x1 [expr {$y2 + 0.5}]
    band $kind $x2 [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
    }
}

# set pitches and clearances, um
set pitch 0.55
set tight 0.48
set clear 0.4
set gap 0.4

# list the pair and trim units
# The pair has units of gate INP and drain DIP (A) and of INN and DIN (B).
lassign $device(MINP0) unit wu lu
set pairs [count {^MINP\d+$}]
lassign $device(MHP) - - lh
set bits {}
for {set bit 0} {[count "^MUP${bit}_\\d+\$"] > 0} {incr bit} {
    lappend bits $bit
}
puts "core: $pairs pair units a side of $wu x $lu um, trim bits $bits, half branch L $lh um"

# split the pair over four half rows a side, A B / B A / B A / A B
# The outer rows take the remainder, so that the array stays symmetric. That needs an even count.
set rows {}
for {set i 0} {$i < 4} {incr i} {
    lappend rows [expr {$pairs / 4 + ($i == 0 || $i == 3 ? ($pairs % 4) / 2 : 0)}]
}
if {[tcl::mathop::+ {*}$rows] != $pairs} {
    error "core: cannot split $pairs units into rows $rows"
}

# Order the trim units of one side. Each bit's units are split between the two trim rows and
# spread along them, so that every bit sees the same gradient. A bit's odd unit goes to the end
# of one row and the half branch to the end of the other. The rows share their gate tracks.
proc trim_order {side} {
    global bits device
    set keys {}
    set odd {}
    foreach bit $bits {
        set units [count "^MU${side}${bit}_\\d+\$"]
        set shared [expr {$units / 2}]
        for {set j 0} {$j < $shared} {incr j} {
            lappend keys [list [expr {($j + 0.5) / $shared}] [expr {-$bit}] G$side$bit]
        }
        if {$units % 2} {
            lappend odd G$side$bit
        }
    }
    set common {}
    foreach key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        lappend common [lindex $key 2]
    }
    return [list $common $odd]
}
lassign [trim_order P] trim_common trim_odd_p
lassign [trim_order N] - trim_odd_n

# Describe a half row from the centre outwards: a list of {l nf strips gates}, strips and gates
# also from the centre outwards. Every half row ends in a dummy at both sides.
proc half_pair {units gate drain} {
    global lu
    set strips {}
    set gates {}
    for {set k 0} {$k < $units} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : "TAIL"}]
        lappend gates $gate
    }
    lappend strips [expr {$units % 2 ? $drain : "TAIL"}]
    return [list [list $lu $units $strips $gates]]
}

proc half_trim {gates drain half} {
    global lu lh
    set strips {}
    set k 0
    foreach gate $gates {
        lappend strips [expr {$k % 2 ? $drain : "TAIL"}]
        incr k
    }
    lappend strips [expr {$k % 2 ? $drain : "TAIL"}]
    set items [list [list $lu [llength $gates] $strips $gates]]
    if {$half ne ""} {
        lappend items [list $lh 1 [list TAIL $drain] [list $half]]
    }
    return $items
}

# Draw a half row at y facing dir, side -1 left of the centre and 1 right. The inner dummy joins
# the centre tap column on metal1, the outer one the ring. The units wire to the views sd and gate.
proc half_row {side items y dir sd gate} {
    global unit wu lu gap edge
    set dummy [list $lu 1 {VSS VSS} {VSS}]
    set all [concat [list $dummy] $items [list $dummy]]
    set cursor 0.65
    set last [expr {[llength $all] - 1}]
    set ylow [expr {$dir > 0 ? $y : $y - $wu - 0.43}]
    set yhigh [expr {$dir > 0 ? $y + $wu + 0.43 : $y}]
    foreach item $all index [lsearch -all $all *] {
        lassign $item l nf strips gates
        set width [span $l $nf]
        if {$side < 0} {
            set x [expr {-$cursor - $width}]
            set strips [lreverse $strips]
            set gates [lreverse $gates]
        } else {
            set x $cursor
        }
        if {$index == 0 || $index == $last} {
            fet $unit $wu $l 1 $x $y $dir {- -} {-} $sd $gate
            set xend [expr {$index == 0 ? 0.0 : $side * (abs($edge(left)) + 0.25)}]
            rect metal1 [expr {min($x, $xend)}] $ylow [expr {max($x + $width, $xend)}] $yhigh
        } else {
            fet $unit $wu $l $nf $x $y $dir $strips $gates $sd $gate
        }
        set cursor [expr {$cursor + $width + $gap}]
    }
}

# find the widest half row, which sets the array's ring
set widest 0
foreach items [list [half_pair [lindex $rows 0] A A] [half_trim [concat $trim_common $trim_odd_p] D H] \
                   [half_trim [concat $trim_common $trim_odd_n] D H]] {
    set width [expr {0.65 + 2 * ([span $lu 1] + $gap)}]
    foreach item $items {
        lassign $item l nf
        set width [expr {$width + [span $l $nf] + $gap}]
    }
    set widest [expr {max($widest, $width - $gap)}]
}
set edge(left) [expr {-$widest - 0.6}]
set edge(right) [expr {$widest + 0.6}]

# fill a dummy row at y facing dir, every terminal on the ring's metal1
proc dummy_row {y dir yband} {
    global unit wu lu widest edge
    foreach side {-1 1} {
        set nf [expr {int(($widest - 0.65 - 0.29) / ($lu + 0.29))}]
        set width [span $lu $nf]
        set x [expr {$side < 0 ? -0.65 - $width : 0.65}]
        fet $unit $wu $lu $nf $x $y $dir [lrepeat [expr {$nf + 1}] -] [lrepeat $nf -] none none
        set ylow [expr {$dir > 0 ? $yband : $y - $wu - 0.43}]
        set yhigh [expr {$dir > 0 ? $y + $wu + 0.43 : $yband}]
        rect metal1 [expr {$side < 0 ? $edge(left) - 0.25 : 0}] $ylow [expr {$side < 0 ? 0 : $edge(right) + 0.25}] $yhigh
    }
}

# stack the array from its bottom tap band up
# Rows alternate their facing, so that two rows share each channel. The stack maps onto itself
# when turned half a turn about its centre with P and N exchanged, so DIP and DIN get the same wiring.
puts "core: drawing the array"
set spine(INP) -3.0
set spine(DIP) -1.5
set spine(TAIL) 0.0
set spine(DIN) 1.5
set spine(INN) 3.0
set array(bottom) 0.0
set y [expr {$array(bottom) + 0.5 + 0.6 + 0.13}]
dummy_row $y 1 [expr {$array(bottom) + 0.25}]
set y [expr {$y + $wu + 0.43 + $clear}]

# lay the first pair row, A B, gates up
# TAIL runs on metal2 along the middle of each row's diffusion, straight on its sources, so
# the channels carry only the drains.
set rows_to_draw {}
foreach view {r1 r2 t1 t2 r3 r4} {
    set over($view,TAIL) 1
}
set y [channel $y $pitch {{r1,DIP r1,DIN}}]
set y [expr {$y + $clear}]
lappend rows_to_draw [list half_row -1 [half_pair [lindex $rows 0] INP DIP] $y 1 r1 r1]
lappend rows_to_draw [list half_row 1 [half_pair [lindex $rows 0] INN DIN] $y 1 r1 r1]
set y [expr {$y + $wu + 0.275 + $clear}]

# lay the second pair row, B A, gates down
set y [channel $y $pitch {{r1,INP r1,INN} r2,INN r2,INP}]
set y [expr {$y + 0.275 + $clear + $wu}]
lappend rows_to_draw [list half_row -1 [half_pair [lindex $rows 1] INN DIN] $y -1 r2 r2]
lappend rows_to_draw [list half_row 1 [half_pair [lindex $rows 1] INP DIP] $y -1 r2 r2]
set y [expr {$y + $clear}]

# lay the first trim row, P N, gates up, with P's odd units and N's half branch at its ends
set y [channel $y $pitch {r2,DIN r2,DIP {} {t1,DIP t1,DIN}}]
set y [expr {$y + $clear}]
lappend rows_to_draw [list half_row -1 [half_trim [concat $trim_common $trim_odd_p] DIP ""] $y 1 t1 t1]
lappend rows_to_draw [list half_row 1 [half_trim [string map {GP GN} $trim_common] DIN GHN] $y 1 t1 t1]

# stack the trim gate tracks, the lines of the first row's end units nearest it
set ends [list [concat [lmap net $trim_odd_p {set net t1,$net}] t1,GHN]]
set middle [lsort -decreasing -unique $trim_common]
for {set i 0} {$i < [llength $middle]} {incr i} {
    set p [lindex $middle $i]
    set n [string map {GP GN} [lindex $middle end-$i]]
    lappend ends [list t1,$p t1,$n]
}
lappend ends [concat t1,GHP [lmap net $trim_odd_n {set net t1,[string map {GP GN} $net]}]]
set y [expr {$y + $wu + 0.275 + $clear}]
set array(first) $y
set y [channel $y $pitch $ends]
set array(last) $y
foreach name [array names track t1,G*] {
    set track(t2,[lindex [split $name ,] 1]) $track($name)
}

# lay the second trim row, P N, gates down
set y [expr {$y + 0.275 + $clear + $wu}]
lappend rows_to_draw [list half_row -1 [half_trim $trim_common DIP GHP] $y -1 t2 t2]
lappend rows_to_draw [list half_row 1 [half_trim [string map {GP GN} [concat $trim_common $trim_odd_n]] DIN ""] $y -1 t2 t2]
set y [expr {$y + $clear}]

# lay the third pair row, B A, gates up
set y [channel $y $pitch {{t2,DIP t2,DIN} {} r3,DIN r3,DIP}]
set y [expr {$y + $clear}]
lappend rows_to_draw [list half_row -1 [half_pair [lindex $rows 2] INN DIN] $y 1 r3 r3]
lappend rows_to_draw [list half_row 1 [half_pair [lindex $rows 2] INP DIP] $y 1 r3 r3]
set y [expr {$y + $wu + 0.275 + $clear}]

# lay the fourth pair row, A B, gates down
set y [channel $y $pitch {r3,INN r3,INP {r4,INP r4,INN}}]
set y [expr {$y + 0.275 + $clear + $wu}]
lappend rows_to_draw [list half_row -1 [half_pair [lindex $rows 3] INP DIP] $y -1 r4 r4]
lappend rows_to_draw [list half_row 1 [half_pair [lindex $rows 3] INN DIN] $y -1 r4 r4]
set y [expr {$y + $clear}]

# close the array with a dummy row
set y [channel $y $pitch {{r4,DIP r4,DIN}}]
set y [expr {$y + $clear + 0.43 + $wu}]
dummy_row $y -1 [expr {$y + 0.13 + 0.6 + 0.25}]
set y [expr {$y + 0.13 + 0.6}]

# draw the rows once every channel is known
foreach command $rows_to_draw {
    {*}$command
}

# ring the array, with a tap column down its centre between the halves
set array(top) $y
ring n [expr {$edge(left)}] [expr {$array(bottom) + 0.5}] [expr {$edge(right)}] [expr {$array(top)}]
band n -0.25 [expr {$array(bottom) + 0.5}] 0.25 $array(top)
puts "core: array [q [expr {$edge(right) - $edge(left) + 1}]] x [q [expr {$array(top) + 0.5 - $array(bottom)}]] um"

# split a device of the netlist, or one of its parts, into legs of at most longest um
# Each leg is {model w l nf strips gates}, its strips naming D and S left to right.
proc legs {name strips {parts 1} {longest 2.0}} {
    global device
    lassign $device($name) model w l nets
    lassign $nets drain gate source
    set w [expr {$w / $parts}]
    set count [expr {int(ceil($w / $longest - 1e-9))}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [list $model [expr {$w / $count}] $l 1 [string map [list D $drain S $source] $strips] [list $gate]]
    }
    return $result
}

# place a row of devices centred on x, gap apart, and wire them
proc centred_row {items x y dir sd gate} {
    global gap
    set total [extent $items]
    set cursor [expr {$x - $total / 2.0}]
    foreach item $items {
        lassign $item model w l nf strips gates
        fet $model $w $l $nf $cursor $y $dir $strips $gates $sd $gate
        set cursor [expr {$cursor + [span $l $nf] + $gap}]
    }
    return [expr {$total / 2.0}]
}

# find the tallest device of a row
proc tallest {items} {
    set most 0
    foreach item $items {
        set most [expr {max($most, [lindex $item 1])}]
    }
    return $most
}

# list the comparator's rows, mirrored about the centre
# The clock inverter sits at the centre between the halves of the tail devices, so that OUTP and
# OUTN see the same neighbours.
set nmos [concat [legs MLNP {D S}] [legs MDP {D S}] [legs MTAIL {S D} 2] [legs MCKN {S D}] \
              [legs MTAIL {D S} 2] [legs MDN {S D}] [legs MLNN {S D}]]
set pmos [concat [legs MLPP {D S}] [legs MRSTP {D S}] [legs MLT {S D} 2] [legs MCKP {S D}] \
              [legs MLT {D S} 2] [legs MRSTN {S D}] [legs MLPN {S D}]]

# stack the comparator on the array, its NMOS group in a ring of its own 0.6 um above the array's
# The tail's spine stops at the first track, where the clock inverter's output takes over the centre.
# The latch's crossing gate tracks lie between two rail tracks, and CLK has a spine at both ends,
# so that OUTP and OUTN see the same clock coupling.
puts "core: drawing the comparator"
set comparator(bottom) [expr {$array(top) + 0.5 + 0.6 + 0.5}]
set spine(OUTP) -4.5
set spine(OUTN) 4.5
set spine(CLKB) 0.0
set band(cn,VSS) [expr {$comparator(bottom) - 0.25}]
set y [expr {$comparator(bottom) + $clear + 0.3}]
set y [channel $y $pitch {cn,TAIL {cn,OUTP cn,OUTN} cn,CLKB}]
set y [expr {$y + $clear}]
set rows_to_draw [list [list centred_row $nmos 0 $y 1 cn gn]]
set y [expr {$y + [tallest $nmos] + 0.275 + $clear}]
set y [channel $y $pitch {{gn,DIP gn,DIN} gn,CLK low,VSS gn,OUTN gn,OUTP high,VSS}]
set y [expr {$y + $clear + 0.3}]
set comparator(nmos) $y

# stack the PMOS well, gates below its row
set y [expr {$y + 0.5 + 1.2 + 0.5}]
set comparator(pmos) $y
set y [expr {$y + $clear + 0.3}]
set y [channel $y $pitch {low,VDD gp,OUTN gp,OUTP high,VDD gp,CLK gp,CLKB}]
set y [expr {$y + $clear + 0.32 + [tallest $pmos]}]
lappend rows_to_draw [list centred_row $pmos 0 $y -1 cp gp]
set y [expr {$y + $clear}]
set y [channel $y $pitch {{cp,DIP cp,DIN} cp,LT {cp,OUTP cp,OUTN} cp,CLKB}]
set y [expr {$y + $clear + 0.3}]
set band(cp,VDD) [expr {$y + 0.25}]
set comparator(top) $y

# draw the rows, then ring both groups
set half 0
foreach command $rows_to_draw {
    set half [expr {max($half, [{*}$command])}]
}
set spine(CLK) [list [expr {-$half - 0.6}] [expr {$half + 0.6}]]
foreach s {-1 1} {
    foreach side {low high} {
        tap VSS [expr {$s * ($half + 1.45)}] $track($side,VSS)
        tap VDD [expr {$s * ($half + 1.45)}] $track($side,VDD)
    }
}
set comparator(half) [expr {$half + 1.2}]
ring n [expr {-$comparator(half)}] $comparator(bottom) $comparator(half) $comparator(nmos)
ring p [expr {-$comparator(half)}] $comparator(pmos) $comparator(half) $comparator(top)
puts "core: comparator [q [expr {2 * $comparator(half) + 1}]] x [q [expr {$comparator(top) + 1.0 - $comparator(bottom)}]] um"

# Place a list of devices outwards from distance d on side s (-1 left, 1 right), gap apart.
# Items are {model w l nf strips gates} with strips and gates listed outwards. It returns the
# outer distance and leaves each device's left edge and width in places.
proc outwards {s d y dir items sd gate} {
    global gap places
    set places {}
    foreach item $items {
        lassign $item model w l nf strips gates
        set width [span $l $nf]
        if {$s < 0} {
            set x [expr {-$d - $width}]
            set strips [lreverse $strips]
            set gates [lreverse $gates]
        } else {
            set x $d
        }
        fet $model $w $l $nf $x $y $dir $strips $gates $sd $gate
        lappend places [list $x $width]
        set d [expr {$d + $width + $gap}]
    }
    return [expr {$d - $gap}]
}

# Hand-draw a MIM capacitor with its bottom plate's tab below, reaching over to xtab, and its
# top plate on metal4. The plate starts 0.4 um above ybottom, so that a via at ybottom reaches the tab.
proc mim {x ybottom w l {xtab ""}} {
    set y [expr {$ybottom + 0.4}]
    if {$xtab eq ""} { set xtab [expr {$x + 0.3}] }
    rect metal3 $x $y [expr {$x + $w + 0.4}] [expr {$y + $l + 0.4}]
    rect metal3 [expr {min($x, $xtab - 0.3)}] [expr {$y - 0.8}] [expr {max($x + $w + 0.4, $xtab + 0.3)}] $y
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]
    rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $l}]
    return [expr {$y + $l + 0.4}]
}

# Hand-draw a MIM capacitor hanging below its tab, the tab reaching over to xtab
# The plate ends 0.4 um below ytop, so that a via at ytop reaches the tab.
proc drop {x ytop w l xtab} {
    set y [expr {$ytop - 0.8 - $l - 0.4}]
    rect metal3 $x $y [expr {$x + $w + 0.4}] [expr {$ytop + 0.4}]
    rect metal3 [expr {min($x, $xtab - 0.3)}] [expr {$ytop - 0.4}] [expr {max($x + $w + 0.4, $xtab + 0.3)}] [expr {$ytop + 0.4}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $w + 0.005}] [expr {$y + $l + 0.005}]
    rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $w}] [expr {$y + $l}]
    return [expr {$y + $l - 0.5}]
}

# list one gate driver's devices by column, outwards
# The devices take legs and fingers of up to 4 and 5.2 um, which keep the columns narrow within
# the height that the capacitors give the slots. The NAND's series devices sit side by side with
# their shared node joined on metal1.
proc driver_devices {tag} {
    global device
    lassign $device(M${tag}TP) model w l
    set nf [expr {int(ceil($w / 5.2 - 1e-9))}]
    set line [lindex $device(M${tag}TP) 3 0]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? "VREFF" : $line}]
    }
    set switch [list [list $model [expr {$w / $nf}] $l $nf $strips [lrepeat $nf ${tag}_OFF]]]
    set nmos [concat [legs M${tag}PD {D S} 1 4.0] [legs M${tag}IN {D S} 1 4.0]]
    set nand [concat [legs M${tag}AN {D S} 1 4.0] [legs M${tag}BN {D S} 1 4.0]]
    set pmos [concat [legs M${tag}IP {D S} 1 4.0] [legs M${tag}AP {S D} 1 4.0] [legs M${tag}BP {D S} 1 4.0]]
    return [list $switch $nmos $nand $pmos]
}

# order the driver slots from the bottom: the spare slot, then the lines from small to large
# The small bits have the smallest capacitors, so they get the shortest lines to the trim tracks.
set order {- 0 1 H 2 3 4}
foreach side {P N} {
    set stack($side) {}
    foreach bit $order {
        lappend stack($side) [expr {$bit eq "H" ? "H$side" : ($bit eq "-" ? "-" : "$side$bit")}]
    }
}

# size the columns: line switches in a VREFF well, NMOS in the substrate, decode PMOS in a VDD well
set wide(R) 0
set wide(S) 2.5
set wide(V) 0
foreach tag [concat $stack(P) $stack(N)] {
    if {$tag eq "-"} { continue }
    lassign [driver_devices $tag] switch nmos nand pmos
    set wide(R) [expr {max($wide(R), [extent $switch])}]
    set wide(S) [expr {max($wide(S), [extent $nmos] + 1.0 + [extent $nand])}]
    set wide(V) [expr {max($wide(V), [extent $pmos])}]
}
set wide(S) [expr {max($wide(S), [extent [legs MSIN {D S}]])}]
set wide(V) [expr {max($wide(V), [extent [legs MSIP {D S}]])}]
set lines [expr {[llength $order] - 1}]
set column(bus) [expr {abs($edge(left)) + 0.75}]
set column(R) [expr {$column(bus) + 0.45 * ($lines - 1) + 1.2}]
set column(S) [expr {$column(R) + $wide(R) + 1.2 + 1.7}]
set column(V) [expr {$column(S) + $wide(S) + 1.2 + 1.7}]
set column(in) [expr {$column(V) + $wide(V) + 1.2 + 0.7}]
set inputs {MAG4 MAG3 MAG2 MAG1 MAG0 HALF SIGN SIGNB}
set column(out) [expr {$column(in) + 0.45 * [llength $inputs]}]
foreach s {-1 1} side {P N} {
    set i 0
    foreach tag $stack($side) {
        if {$tag eq "-"} { continue }
        set line [lindex $device(M${tag}TP) 3 0]
        set column($line) [expr {$s * ($column(bus) + 0.25 + 0.45 * $i)}]
        incr i
    }
    set i 0
    foreach net $inputs {
        set column($net/$side) [expr {$s * ($column(in) + 0.25 + 0.45 * $i)}]
        incr i
    }
}

# place a slot's hold capacitor beside its kick capacitor, over the substrate column
proc hold_x {tag} {
    global device column
    lassign $device(C${tag}K) - kw
    lassign $device(C${tag}H) - hw
    return [expr {max($column(R) - 0.6 + $kw + 0.4 + 3.0, $column(S) + 0.5 - $hw)}]
}

# Draw one driver slot from ybottom on side s and return its top.
# Tracks below the devices: the well's rail, OFF, ON and the line; above them: OFF, the
# select's two inputs. OFF's two tracks meet through a metal1 jumper beside the NAND.
proc slot {s side tag ybottom hang} {
    global device tight clear column wide track band places tracks hold
    set view s$tag
    set yrail [expr {$ybottom + 0.5}]
    set y [channel $yrail $tight [list "$view,VSS/$side $view,VDD/$side $view,VREFF/$side" $view,${tag}_OFF $view,${tag}_ON]]
    lassign [driver_devices $tag] switch nmos nand pmos
    set line [lindex $device(M${tag}TP) 3 0]
    set first [lindex $device(M${tag}AN) 3 1]
    set second [lindex $device(M${tag}BN) 3 1]
    set yline [channel [expr {$y + $tight}] $tight [list $view,$line]]
    set ydevice [expr {$yline + $clear}]
    set tall [tallest [concat $switch $nmos $nand $pmos]]
    set ygate [expr {$ydevice + $tall + 0.32 + $clear}]
    set ytop [channel $ygate $tight [list g$tag,${tag}_OFF g$tag,$first/$side g$tag,$second/$side]]

    # place the devices and run their rails to the ring bands
    set rename [list VSS VSS/$side VDD VDD/$side VREFF VREFF/$side $first $first/$side $second $second/$side ${tag}_X -]
    foreach group [list switch nmos nand pmos] start [list $column(R) $column(S) 0 $column(V)] {
        set start [expr {$start + 0.6}]
        set items {}
        foreach item [set $group] {
            lassign $item model w l nf strips gates
            lappend items [list $model $w $l $nf [string map $rename $strips] [string map $rename $gates]]
        }
        if {$group eq "nand"} {
            set start [expr {$reached + 1.0}]
            set jumper [expr {$s * ($reached + 0.5)}]
        }
        set reached [outwards $s $start $ydevice 1 $items $view g$tag]
        if {$group eq "nand"} {
            lassign [lindex $places 0] xa wa
            lassign [lindex $places end] xb wb
            set xfrom [expr {$s < 0 ? $xa + 0.145 : $xa + $wa - 0.145}]
            set xto [expr {$s < 0 ? $xb + $wb - 0.145 : $xb + 0.145}]
            set ymid [expr {$ydevice + [lindex $nand 0 1] / 2.0}]
            rect metal1 $xfrom [expr {$ymid - 0.13}] $xto [expr {$ymid + 0.13}]
        }
    }
    foreach net {VREFF VSS VDD} group {R S V} {
        foreach edge [list [expr {$column($group) - 0.25}] [expr {$column($group) + $wide($group) + 1.45}]] {
            tap $net/$side [expr {$s * $edge}] $yrail
        }
    }
    tap ${tag}_OFF $jumper $track($view,${tag}_OFF)
    tap ${tag}_OFF $jumper $track(g$tag,${tag}_OFF)
    stub $jumper [expr {$track($view,${tag}_OFF) - 0.2}] [expr {$track(g$tag,${tag}_OFF) + 0.2}]

    # Hang the top slot's kick capacitor below its tab inwards of the bus, over the free ground
    # above the array, and its hold capacitor outside every other slot's if that fits.
    lassign $device(C${tag}K) - kw kl
    lassign $device(C${tag}H) - hw hl
    set yon $track($view,${tag}_ON)
    if {$hang} {
        set xk [expr {$column(R) - 1.8 - $kw - 0.4}]
        set xon [expr {$xk + $kw - 0.1}]
        set xland [expr {$column(R) - 0.3}]
        set kplate [drop [expr {$s < 0 ? -$xk - $kw - 0.4 : $xk}] $yon $kw $kl [expr {$s * $xon}]]
        via2 [expr {$s * $xon}] $yon
        reach ${tag}_ON [expr {$s * $xon}] $yon
        rect metal4 [expr {$s * ($xk + 0.9) - 0.25}] $kplate [expr {$s * ($xk + 0.9) + 0.25}] [expr {$yline + 0.25}]

        # the hold capacitor hangs too where the block is wide enough, else it stands
        set xh [expr {$hold(edge) + 1.2}]
        set top [expr {$ytop + 0.5}]
        if {$xh + $hw + 0.4 <= $column(V) + $wide(V) + 1.7} {
            set xvss [expr {$column(S) + 0.5}]
            set hplate [drop [expr {$s < 0 ? -$xh - $hw - 0.4 : $xh}] $yrail $hw $hl [expr {$s * $xvss}]]
            rect metal4 [expr {$s * ($xh + 0.9) - 0.25}] $hplate [expr {$s * ($xh + 0.9) + 0.25}] [expr {$yline + 0.25}]
        } else {
            set xh [hold_x $tag]
            set xvss [expr {$column(S) + 0.5}]
            set htop [mim [expr {$s < 0 ? -$xh - $hw - 0.4 : $xh}] $yrail $hw $hl [expr {$s * $xvss}]]
            set top [expr {max($top, $htop + 1.4)}]
        }
        via2 [expr {$s * $xvss}] $yrail
        rect metal4 [expr {$s * ($xk + 0.65)}] [expr {$yline - 0.25}] [expr {$s * ($xh + 1.15)}] [expr {$yline + 0.25}]
        via3 [expr {$s * $xland}] $yline
        via2 [expr {$s * $xland}] $yline
        reach $line [expr {$s * $xland}] $yline
        return $top
    }

    # put the kick capacitor innermost and the hold capacitor beside it over the substrate column
    set xk [expr {$column(R) - 0.6}]
    set xh [hold_x $tag]
    set xgap [expr {$xk + $kw + 0.4 + 1.5}]
    if {$s < 0} {
        set ktop [mim [expr {-$xk - $kw - 0.4}] $yon $kw $kl]
        set htop [mim [expr {-$xh - $hw - 0.4}] $yrail $hw $hl]
    } else {
        set ktop [mim $xk $yon $kw $kl]
        set htop [mim $xh $yrail $hw $hl]
    }
    set xon [expr {$s * ($xk + 0.5)}]
    via2 $xon $yon
    reach ${tag}_ON $xon $yon
    set xvss [expr {$s * max($xh + 0.5, $column(S) + 0.5)}]
    via2 $xvss $yrail
    set yjoin [expr {$yon + 1.1}]
    rect metal4 [expr {$s * ($xk + $kw - 0.5)}] [expr {$yjoin - 0.25}] [expr {$s * ($xh + 0.9)}] [expr {$yjoin + 0.25}]
    rect metal4 [expr {$s * $xgap - 0.3}] [expr {$yline - 0.3}] [expr {$s * $xgap + 0.3}] [expr {$yjoin + 0.25}]
    via3 [expr {$s * $xgap}] $yline
    via2 [expr {$s * $xgap}] $yline
    reach $line [expr {$s * $xgap}] $yline
    return [expr {max($ytop + 0.25, max($ktop, $htop) + 1.4)}]
}
# Draw the sign inverter's slot (P side) or the reference resistor's (N side) and return its top.
proc spare {s side ybottom} {
    global device tight clear column wide track port
    set view spare$side
    set yrail [expr {$ybottom + 0.5}]
    set y [channel $yrail $tight [list "$view,VSS/$side $view,VDD/$side" "$view,SIGNB/$side $view,VREFF/$side"]]
    set ydevice [expr {$y + $clear}]
    foreach edge [list [expr {$column(S) - 0.25}] [expr {$column(S) + $wide(S) + 1.45}]] {
        tap VSS/$side [expr {$s * $edge}] $yrail
    }
    if {$side eq "P"} {
        set rename [list VSS VSS/$side VDD VDD/$side SIGNB SIGNB/$side SIGN SIGN/$side]
        set ygate [expr {$ydevice + [tallest [concat [legs MSIN {D S}] [legs MSIP {D S}]]] + 0.32 + $clear}]
        set ytop [channel $ygate $tight [list g$side,SIGN/$side]]
        foreach name {MSIN MSIP} start [list $column(S) $column(V)] {
            set items {}
            foreach item [legs $name {D S}] {
                lassign $item model w l nf strips gates
                lappend items [list $model $w $l $nf [string map $rename $strips] [string map $rename $gates]]
            }
            outwards $s [expr {$start + 0.6}] $ydevice 1 $items $view g$side
        }
        foreach edge [list [expr {$column(V) - 0.25}] [expr {$column(V) + $wide(V) + 1.45}]] {
            tap VDD/$side [expr {$s * $edge}] $yrail
        }
        return [expr {$ytop + 0.25}]
    }

    # stand the resistor upright, VREFF at its foot and VREF at its head
    lassign $device(RF) model w l
    set x [expr {$s < 0 ? -$column(S) - 0.6 - $w : $column(S) + 0.6}]
    box [q $x]um [q $ydevice]um [q $x]um [q $ydevice]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] rf w $w l $l guard 0
    set xc [expr {$x + $w / 2.0}]
    link $view VREFF/$side $xc [expr {$ydevice + 1.0}]
    tap VREFF/$side [expr {$s * ($column(R) + $wide(R) + 1.45)}] $track($view,VREFF/$side)
    set head [expr {$ydevice + $l + 4.16}]
    set port(VREF) [list metal1 [expr {$xc - 0.2}] [expr {$head - 1.2}] [expr {$xc + 0.2}] [expr {$head - 0.8}]]
    return [expr {$head + 0.8}]
}

# stack the driver slots of both sides from the foot of the array
puts "core: drawing the gate drivers"
set ydrivers [expr {$array(bottom) - 0.5}]
set y $ydrivers
set below {}
foreach P $stack(P) N $stack(N) {
    # lift a slot whose line track would meet the trim tracks' ends in the bus
    set yline [expr {$y + 0.5 + 3 * $tight}]
    if {$P ne "-" && $yline > $array(first) - 0.6 && $yline < $array(last) + 0.6} {
        set y [expr {$array(last) + 0.6 - 0.5 - 3 * $tight}]
    }
    if {$P eq "-"} {
        set top [expr {max([spare -1 P $y], [spare 1 N $y])}]
    } else {
        lassign $device(C${P}K) - kw kl
        lassign $device(C${P}H) - hw hl
        set hang [expr {$P eq [lindex $stack(P) end]}]

        # keep the hanging hold capacitor clear of the capacitors below it
        if {$hang} {
            set bottom [expr {$y + 0.5 - 1.2 - $hl}]
            set hold(edge) 0
            foreach item $below {
                lassign $item right upper
                if {$upper > $bottom - 1.2} {
                    set hold(edge) [expr {max($hold(edge), $right)}]
                }
            }
        }
        set top [expr {max([slot -1 P $P $y $hang], [slot 1 N $N $y $hang])}]
        lappend below [list [expr {$column(R) - 0.2 + $kw}] [expr {$y + 1.7 + 2 * $tight + $kl}]]
        lappend below [list [expr {[hold_x $P] + $hw + 0.4}] [expr {$y + 1.7 + $hl}]]
    }
    set y $top
}
set ytop $y

# ring the columns of both sides
foreach s {-1 1} {
    foreach group {R S V} kind {p n p} {
        set x1 [expr {$s * $column($group)}]
        set x2 [expr {$s * ($column($group) + $wide($group) + 1.2)}]
        ring $kind [expr {min($x1, $x2)}] $ydrivers [expr {max($x1, $x2)}] $ytop
    }
}
set drivers(bottom) [expr {$ydrivers - 0.5}]
set drivers(top) [expr {$ytop + 0.5}]
puts "core: drivers [q [expr {$column(out) - $column(bus)}]] x [q [expr {$drivers(top) - $drivers(bottom)}]] um a side"

# place the reference filter's capacitor above the comparator
lassign $device(CF) - cw cl
set xcap [expr {-($cw + 0.4) / 2.0}]
set captop [mim $xcap [expr {$comparator(top) + 0.5 + 1.2}] $cw $cl]

# Run the supplies on metal4 straps above everything: VREFF lowest, then VSS and VDD.
# Each ring's top band rises to its strap on metal3.
set ystrap(VREFF) [expr {max($captop, $drivers(top)) + 0.8}]
set ystrap(VSS) [expr {$ystrap(VREFF) + 1.2}]
set ystrap(VDD) [expr {$ystrap(VSS) + 1.2}]
proc riser {x yband net} {
    global ystrap
    via1 $x $yband
    via2 $x $yband
    rect metal3 [expr {$x - 0.21}] $yband [expr {$x + 0.21}] $ystrap($net)
    via3 $x $ystrap($net)
}
foreach s {-1 1} {
    foreach group {R S V} net {VREFF VSS VDD} {
        riser [expr {$s * ($column($group) + $wide($group) / 2.0 + 0.6)}] [expr {$drivers(top) - 0.25}] $net
    }
}
foreach s {-1 1} {
    riser [expr {$s * ($comparator(half) - 1.0)}] [expr {$comparator(top) + 0.25}] VDD
    riser [expr {$s * ($comparator(half) + 0.25)}] [expr {$array(top) + 0.25}] VSS
    via1 [expr {$s * ($comparator(half) + 0.25)}] [expr {$comparator(nmos) + 0.25}]
    via2 [expr {$s * ($comparator(half) + 0.25)}] [expr {$comparator(nmos) + 0.25}]
}
set xright [expr {$column(V) + $wide(V) + 2.0}]
foreach net {VREFF VSS VDD} {
    rect metal4 [expr {-$xright}] [expr {$ystrap($net) - 0.4}] $xright [expr {$ystrap($net) + 0.4}]
}
set port(VDD) [list metal4 -1.0 [expr {$ystrap(VDD) - 0.3}] 1.0 [expr {$ystrap(VDD) + 0.3}]]
set port(VSS) [list metal4 [expr {-$xright + 0.2}] [expr {$ystrap(VSS) - 0.3}] [expr {-$xright + 1.2}] [expr {$ystrap(VSS) + 0.3}]]

# join the capacitor: top plate up to VREFF, bottom plate by a metal3 arm to VSS
rect metal4 -1.0 [expr {$captop - 1.0}] 1.0 $ystrap(VREFF)
rect metal3 $xcap [expr {$captop - 0.6}] [expr {$xcap + 0.6}] [expr {$ystrap(VSS) + 0.3}]
via3 [expr {$xcap + 0.3}] $ystrap(VSS)

# run the select inputs from side to side on metal2 under the straps
set y [expr {$drivers(top) + 0.45}]
foreach net $inputs {
    foreach side {P N} {
        tap $net $column($net/$side) $y
        lappend extra($net/$side) $y
    }
    set y [expr {$y + 0.42}]
}

# draw the metal2 tracks out to their spines and columns, the metal3 spines and the metal1 columns
proc finish {} {
    global tracks spine column extra reaches
    array set reaches [array get extra]
    foreach key [lsort [array names tracks]] {
        lassign [split $key ,] net ytrack
        set xs $tracks($key)
        if {[info exists spine($net)]} {
            foreach x $spine($net) {
                lappend xs $x
                via2 $x $ytrack
            }
            lappend reaches($net) $ytrack
        } elseif {[info exists column($net)]} {
            lappend xs $column($net)
            via1 $column($net) $ytrack
            lappend reaches($net) $ytrack
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$ytrack - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$ytrack + 0.13}]
    }
    foreach net [array names reaches] {
        set ys [lsort -real $reaches($net)]
        if {[info exists spine($net)]} {
            foreach x $spine($net) {
                rect metal3 [expr {$x - 0.21}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.21}] [expr {[lindex $ys end] + 0.3}]
            }
        } else {
            rect metal1 [expr {$column($net) - 0.13}] [expr {[lindex $ys 0] - 0.2}] [expr {$column($net) + 0.13}] [expr {[lindex $ys end] + 0.2}]
        }
    }
}
puts "core: joining the tracks"
finish

# label the ports on metal, in the order of the schematic
foreach net {INP INN CLK OUTP OUTN} {
    set yend [lindex [lsort -real $reaches($net)] end]
    set x [lindex $spine($net) 0]
    set port($net) [list metal3 [expr {$x - 0.2}] [expr {$yend - 0.2}] [expr {$x + 0.2}] [expr {$yend + 0.2}]]
}
foreach net {SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF} {
    set yend [lindex [lsort -real $reaches($net/P)] end]
    set x $column($net/P)
    set port($net) [list metal1 [expr {$x - 0.12}] [expr {$yend - 0.2}] [expr {$x + 0.12}] [expr {$yend + 0.2}]]
}
set index 0
foreach net {INP INN CLK VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDD VSS} {
    lassign $port($net) layer x1 y1 x2 y2
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net c $layer
    port make [incr index]
}

# write the layout
select top cell
gds write $root/build/layout/core.gds
quit -noprompt
