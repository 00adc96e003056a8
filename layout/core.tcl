# Comparator core layout

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/layout
drc off
snap internal
load core -silent
box 0 0 0 0

# set pitches and spacings, um
set pitch 0.6
set gap 0.5
set legmax 4.0
set x0 0.0
set y 0.0
set count 0
array set tracks {}
array set extra {}
set kicks {}

# snap to the 5 nm grid
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# drop a via onto a track and note the track's extent
proc via1 {net x ytrack} {
    global tracks
    rect m2contact [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
    lappend tracks($net,[q $ytrack]) $x
}

# run a metal1 strap from a terminal to its track
proc stub {net x yfrom ytrack} {
    if {$ytrack > $yfrom} {
        rect metal1 [expr {$x - 0.13}] $yfrom [expr {$x + 0.13}] [expr {$ytrack + 0.25}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$ytrack - 0.25}] [expr {$x + 0.13}] $yfrom
    }
    via1 $net $x $ytrack
}

# place one of the kit's devices from the box at x, y
proc gencell {model x y args} {
    global count
    incr count
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__$model d$count {*}$args
}

# split wide devices into parallel legs of at most legmax
proc legs {devices} {
    global legmax
    set result {}
    foreach device $devices {
        lassign $device model w l d g s fingers
        if {$fingers eq ""} { set fingers 1 }
        set count [expr {[string match res* $model] ? 1 : int(ceil($w / $legmax - 1e-9))}]
        set leg [format %.3f [expr {$w / $count}]]
        for {set i 0} {$i < $count} {incr i} {
            lappend result [list $model $leg $l $d $g $s $fingers]
        }
    }
    return $result
}

# Order the tracks of a channel. The two sides of the pair and of the latch
# are kept apart by a VSS shield track; VSS and the group's rail are shields
# only, since devices reach their rail through the tap straps. The list
# starts farthest from the devices below a row and nearest above it; OUTP is
# nearest below and OUTN above, so that both outputs see the same stubs.
proc arrange {items side} {
    set nets {}
    foreach item $items {
        if {[lsearch -exact $nets $item] < 0} { lappend nets $item }
    }
    set blocks {}
    if {[lsearch $nets OUTP] >= 0} {
        lappend blocks [expr {$side eq "high" ? {OUTN VSS OUTP VSS} : {VSS OUTN VSS OUTP}}]
    }
    if {[lsearch $nets DIP] >= 0 && [lsearch $nets DIN] >= 0} {
        set middle [expr {[lsearch $nets TAIL] >= 0 ? "TAIL" : "VSS"}]
        lappend blocks [expr {$side eq "high" ? [list DIP $middle DIN VSS] : [list VSS DIP $middle DIN]}]
    }
    if {[lsearch $nets INP] >= 0 && [lsearch $nets INN] >= 0} {
        lappend blocks {INP VSS INN}
    }
    set rest {}
    foreach net $nets {
        if {[lsearch -exact [join $blocks] $net] < 0} { lappend rest $net }
    }
    if {$side eq "high"} {
        return [concat {*}$blocks $rest]
    }
    return [concat $rest {*}[lreverse $blocks]]
}

# Draw one row: S/D tracks below, devices with gates up, gate tracks above.
# A device is {model w l drain gate source ?fingers?}; a resistor is
# {res_high_po_W w l top {} bottom}.
proc row {devices {xstart 0.0}} {
    global y pitch gap x0 right tracks rail
    set devices [legs $devices]
    set ystart $y
    set low {}
    set high {}
    set height 0
    foreach device $devices {
        lassign $device model w l d g s
        if {[string match res* $model]} {
            lappend high $d
            lappend low $s
            set w [expr {$l + 4.16}]
        } else {
            if {$g ne $rail} { lappend high $g }
            foreach net [list $d $s] {
                if {$net ne $rail} { lappend low $net }
            }
        }
        set height [expr {max($height, $w)}]
    }
    set low [arrange $low low]
    set high [arrange $high high]

    # stack the tracks
    set shields {}
    set ylow [expr {$y + 0.4}]
    foreach net $low {
        if {$net eq "VSS" || $net eq $rail} {
            lappend shields $ylow
        } else {
            set track($net) $ylow
        }
        set ylow [expr {$ylow + $pitch}]
    }
    set bottom [expr {$ylow - $pitch + 0.6}]
    set top [expr {$bottom + $height}]
    set yhigh [expr {$top + 1.0}]
    foreach net $high {
        if {$net eq "VSS" || $net eq $rail} {
            lappend shields $yhigh
        } else {
            set gtrack($net) $yhigh
        }
        set yhigh [expr {$yhigh + $pitch}]
    }
    set y [expr {$yhigh - $pitch + 0.4}]

    # place the devices left to right, diffusion tops aligned
    set total 0.0
    foreach device $devices {
        lassign $device model w l d g s fingers
        set total [expr {$total + $fingers * ($l + 0.29) + 0.29 + $gap}]
    }
    if {$xstart eq "right"} {
        set xstart [expr {$right - $x0 - $total}]
    } elseif {$xstart eq "centre"} {
        set xstart [q [expr {($right - $x0 - $total) / 2.0}]]
    }
    set x [expr {$x0 + $xstart}]
    foreach device $devices {
        lassign $device model w l d g s fingers
        if {[string match res* $model]} {
            set ybox [expr {$top - $l - 4.16}]
            gencell $model $x $ybox l $l guard 0
            stub $d [expr {$x + $w / 2.0}] [expr {$top - 1.0}] $gtrack($d)
            stub $s [expr {$x + $w / 2.0}] [expr {$ybox + 1.0}] $track($s)
            set x [expr {$x + $w + 1.5}]
            continue
        }
        set pitchf [expr {$l + 0.29}]
        set width [expr {$fingers * $pitchf + 0.29}]
        set dbottom [expr {$top - $w}]
        if {[string match p* $model]} {
            gencell $model [expr {$x - 0.18}] [expr {$dbottom - 0.31}] w $w l $l nf $fingers guard 0 topc 1 botc 0
            set pad [expr {$top + 0.32}]
        } else {
            gencell $model $x [expr {$dbottom - 0.13}] w $w l $l nf $fingers guard 0 topc 1 botc 0
            set pad [expr {$top + 0.275}]
        }

        # strap the strips: even ones are the drain side, odd ones the source
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $s : $d}]
            set xs [expr {$x + 0.145 + $k * $pitchf}]
            if {$net eq $rail} {
                rect metal1 [expr {$xs - 0.13}] [expr {$ystart - 0.45}] [expr {$xs + 0.13}] [expr {$dbottom + 0.2}]
            } else {
                stub $net $xs [expr {$dbottom + 0.2}] $track($net)
            }
        }

        # join the gate pads with a metal1 bar and strap its middle
        if {$fingers > 1} {
            rect metal1 [expr {$x + 0.31}] [expr {$pad - 0.115}] [expr {$x + $width - 0.31}] [expr {$pad + 0.115}]
        }
        set xg [expr {$x + $width / 2.0}]
        if {$g eq $rail} {
            rect metal1 [expr {$xg - 0.13}] $pad [expr {$xg + 0.13}] [expr {$y + 0.35}]
        } else {
            stub $g $xg $pad $gtrack($g)
        }
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {max($right, $x)}]

    # join the shield tracks to VSS at its column only
    foreach yshield $shields {
        lappend tracks(VSS,[q $yshield]) [expr {$x0 + $xstart}] [expr {$x - $gap}]
    }
}

# paint a tap band: diffusion, contacts, li and metal1
proc band {kind a b c d metal} {
    set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
    rect $diffusion $a $b $c $d
    rect locali [expr {$a + 0.085}] [expr {$b + 0.085}] [expr {$c - 0.085}] [expr {$d - 0.085}]
    rect $contact [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    if {$metal} {
        rect viali [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        rect metal1 [expr {$a + 0.025}] [expr {$b + 0.025}] [expr {$c - 0.025}] [expr {$d - 0.025}]
    }
}

# Ring the rows drawn since ybase with taps, with a tap strap between rows.
# The straps keep every diffusion within the latch-up distance of a tap and
# carry the rail to the devices. A p group is an n-tap ring in its own well.
proc ring {kind rail ybase strips} {
    global y x0 right
    set margin 0.6
    set width 0.5
    set x1 [expr {$x0 - $margin - $width}]
    set x2 [expr {$right + $margin}]
    set y1 [expr {$ybase}]
    set y2 [expr {$y + 0.2}]
    band $kind $x1 $y1 [expr {$x2 + $width}] [expr {$y1 + $width}] 1
    band $kind $x1 $y2 [expr {$x2 + $width}] [expr {$y2 + $width}] 1
    band $kind $x1 $y1 [expr {$x1 + $width}] [expr {$y2 + $width}] 1
    band $kind $x2 $y1 [expr {$x2 + $width}] [expr {$y2 + $width}] 1
    foreach ystrip $strips {
        band $kind $x1 $ystrip [expr {$x2 + $width}] [expr {$ystrip + $width}] 1
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + $width + 0.2}] [expr {$y2 + $width + 0.2}]
    }

    # join the ring to its rail at the lower right corner
    via1 $rail [expr {$x2 + $width / 2.0}] [expr {$y1 + $width / 2.0}]
    set y [expr {$y2 + $width + 1.8}]
}

# draw the rows of one well or of the substrate, then their ring
proc group {kind net rows} {
    global y rail
    puts "core: drawing [llength $rows] rows on $net"
    set rail $net
    set ybase $y
    set y [expr {$y + 0.8}]
    set strips {}
    foreach spec $rows {
        if {$y > $ybase + 0.9} {
            lappend strips [expr {$y + 0.2}]
            set y [expr {$y + 1.0}]
        }
        row {*}$spec
    }
    ring $kind $net $ybase $strips
}

# list the input pair rows
# Each row holds one half as 26 unit fingers on shared diffusion, in the
# order B A A B, so that both centroids fall on the array centre while a row
# carries only one of DIP and DIN; dummies close the rows and the array.
set unit {nfet_01v8_lvt 0.42 1}
proc pair_row {drain gate} {
    global unit
    set dummy [concat $unit VSS VSS VSS]
    return [list [list $dummy [concat $unit TAIL $gate $drain 26] $dummy] right]
}

proc dummy_row {} {
    global unit
    return [list [list [concat $unit VSS VSS VSS 28]] right]
}

# list the trim unit rows
# Each bit is split about the row centre, its units as fingers on shared
# diffusion; the half branch (longer L) sits at one end.
set half_l 1.3
proc trim_row {drain side half} {
    global unit half_l
    set dummy [concat $unit VSS VSS VSS]
    set devices [list $dummy]
    lappend devices [list nfet_01v8_lvt 0.42 $half_l $drain G$half TAIL]
    foreach bit {4 3 2 1 0 1 2 3 4} {
        set count [expr {$bit == 0 ? 1 : (1 << $bit) / 2}]
        lappend devices [concat $unit TAIL G$side$bit $drain $count]
    }
    lappend devices $dummy
    return [list $devices]
}

# list the comparator's other devices, sized as in xschem/core_schematics.py
# Both rows are mirror images about their centre, so that OUTP and OUTN
# see the same neighbours; the clock devices sit at the ends.
set comparator_n {
    {nfet_01v8 6 0.15 TAIL CLK VSS}
    {nfet_01v8 1 0.15 VSS DIP OUTP}
    {nfet_01v8 1 0.15 OUTP OUTN VSS}
    {nfet_01v8 1 0.15 VSS OUTP OUTN}
    {nfet_01v8 1 0.15 OUTN DIN VSS}
    {nfet_01v8 1.5 0.15 VSS CLK CLKB}
}
set comparator_p {
    {pfet_01v8 3 0.15 DIP CLK VDD}
    {pfet_01v8 4 0.15 OUTP OUTN LT}
    {pfet_01v8 8 0.15 LT CLKB VDD}
    {pfet_01v8 4 0.15 LT OUTP OUTN}
    {pfet_01v8 3 0.15 VDD CLK DIN}
    {pfet_01v8 2 0.15 VDD CLK CLKB}
}

# take the driver sizes from xschem/core_schematics.py
set logic_w 0.42
set switch_w 1.6
set pull_w 0.105
set kick_area 6.5
set hold_area 4.8

# Add one gate line's driver: a NAND decode and its inverter, the line switch
# to VREFF, the pull-down, the kick capacitor from the inverter to the line and
# the hold capacitor from the line to VSS.
# The line follows VREFF while first and second are high, else VSS.
# Each device goes to the row of its well: vdd and vreff are n-wells, vss the
# substrate.
proc driver {tag first second line weight} {
    global driver_rows kicks logic_w switch_w pull_w kick_area hold_area
    set logic [expr {max(1, $weight / 4)}]
    set inverter [expr {max(1, $weight / 2)}]
    set map [list % ${tag}_ FIRST $first SECOND $second LINE $line \
                 WL [expr {$logic_w * $logic}] \
                 WI [expr {$logic_w * $inverter}] \
                 WSW [expr {$switch_w * $weight}] \
                 WPD [expr {max(0.42, $pull_w * $weight)}]]
    foreach {well device} [string map $map {
        vdd {pfet_01v8 WL 0.15 %OFF FIRST VDD}
        vdd {pfet_01v8 WL 0.15 %OFF SECOND VDD}
        vss {nfet_01v8 WL 0.15 %OFF FIRST %X}
        vss {nfet_01v8 WL 0.15 %X SECOND VSS}
        vdd {pfet_01v8 WI 0.15 %ON %OFF VDD}
        vss {nfet_01v8 WI 0.15 %ON %OFF VSS}
        vreff {pfet_01v8_lvt WSW 0.35 LINE %OFF VREFF}
        vss {nfet_01v8 WPD 0.15 LINE %OFF VSS}
    }] {
        lappend driver_rows($well) $device
    }

    # add the kick and hold capacitors, top plates on the line
    # sides on a 0.1 um grid, as in the schematic
    lappend kicks [list $line ${tag}_ON [expr {round(sqrt($kick_area * $weight) * 10) / 10.0}]]
    lappend kicks [list $line VSS [expr {round(sqrt($hold_area * $weight) * 10) / 10.0}]]
}

# list the sign inverter and the gate drivers, one call a line
set driver_rows(vss) {{nfet_01v8 0.42 0.15 SIGNB SIGN VSS}}
set driver_rows(vdd) {{pfet_01v8 0.84 0.15 SIGNB SIGN VDD}}
foreach bit {4 3 2 1 0} {
    driver P$bit MAG$bit SIGNB GP$bit [expr {1 << $bit}]
    driver N$bit MAG$bit SIGN GN$bit [expr {1 << $bit}]
}
driver HP HALF SIGN GHP 2
driver HN HALF SIGNB GHN 2

# draw the substrate group: resistor, decode, trim units around the pair, comparator
# The decode and the resistor sit below the array and the comparator's rows
# right above it, so that the DIP, DIN and TAIL columns span only the array
# and the comparator. The comparator's rows sit at the right, next to the
# columns, to keep the latch nodes short.
set right 0.0
group n VSS [list \
    [list {{res_high_po_1p41 1.41 1 VREF {} VREFF}}] \
    [list $driver_rows(vss)] \
    [trim_row DIN N HN] \
    [dummy_row] [pair_row DIN INN] [pair_row DIP INP] [pair_row DIP INP] [pair_row DIN INN] [dummy_row] \
    [trim_row DIP P HP] \
    [list $comparator_n right]]

# draw the n-well groups on VDD and on VREFF
# The line switches sit in a well of their own on VREFF, so that no junction faces VDD.
set ywells $y
group p VDD [list [list $comparator_p right] [list $driver_rows(vdd)]]
group p VREFF [list [list $driver_rows(vreff)]]

# Draw a MIM capacitor of side s at x, y by hand: the kit's generator draws
# nothing under 2 um. The bottom plate leaves by a tab below the top plate,
# up to metal4; both plates run right on metal4 to their columns.
proc mim {x y side top bottom} {
    global extra
    rect metal3 $x $y [expr {$x + $side + 0.4}] [expr {$y + $side + 0.4}]
    rect metal3 $x [expr {$y - 1.0}] [expr {$x + $side + 1.4}] [expr {$y + 0.2}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side + 0.2}] [expr {$y + $side + 0.2}]
    rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $side + 0.005}] [expr {$y + $side + 0.005}]
    rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $side}] [expr {$y + $side}]
    set xtab [expr {$x + $side + 0.9}]
    rect via3 [expr {$xtab - 0.16}] [expr {$y - 0.86}] [expr {$xtab + 0.16}] [expr {$y - 0.54}]
    lappend extra($bottom) [expr {$y - 0.7}] [expr {$xtab - 0.3}]
    lappend extra($top) [expr {$y + 0.2 + $side / 2.0}] [expr {$x + $side - 0.3}]
}

# place the kick and hold capacitors in a stack left of the wells, clear of the pair
# The stack is aligned on its right edge, 3 um clear of the rings.
puts "core: placing the capacitors"
set ykick [expr {$ywells + 1.0}]
foreach kick $kicks {
    lassign $kick line bottom side
    set side [q $side]
    mim [expr {$x0 - 4.4 - $side}] $ykick $side $line $bottom
    set ykick [expr {$ykick + $side + 2.6}]
}

# place the reference capacitor above the rows and the stack
# The top plate leaves upward on metal4, clear of the bottom plate's side strip.
set xcap $x0
set ycap [expr {max($y, $ykick) + 1.0}]
gencell cap_mim_m3_1 $xcap $ycap w 11 l 11
rect metal4 [expr {$xcap + 5.0}] [expr {$ycap + 10.8}] [expr {$xcap + 7.0}] [expr {$ycap + 13.0}]
lappend extra(VREFF) [expr {$ycap + 12.5}] [expr {$xcap + 5.0}]
lappend extra(VSS) [expr {$ycap + 5.7}] [expr {$xcap + 12.36}]

# give a metal3 column to every net on more than one track, and to every port
puts "core: joining the tracks"
set ports {INP INN CLK VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDD VSS}
array set span {}
foreach key [array names tracks] {
    lassign [split $key ,] net ytrack
    lappend span($net) $ytrack
}
foreach net [array names extra] {
    foreach {ystrap xstart} $extra($net) {
        lappend span($net) $ystrap
    }
}
set xcolumn [expr {$right + 1.6}]
set columns {}
foreach net [lsort [array names span]] {
    set ys [lsort -real $span($net)]
    if {[llength $ys] < 2 && [lsearch $ports $net] < 0} { continue }
    lappend columns [list $net [lindex $ys 0] [lindex $ys end]]
}

# give both sides of the pair and of the latch the same column span
foreach {first second} {DIP DIN INP INN OUTP OUTN} {
    set a [lsearch -index 0 $columns $first]
    set b [lsearch -index 0 $columns $second]
    set ylow [expr {min([lindex $columns $a 1], [lindex $columns $b 1])}]
    set yhigh [expr {max([lindex $columns $a 2], [lindex $columns $b 2])}]
    lset columns $a [list $first $ylow $yhigh]
    lset columns $b [list $second $ylow $yhigh]
}

# assign lanes
# The latch's outputs get their columns over their own devices, to keep
# those nodes light. The pair's nets take the lanes nearest the rows, two
# lanes clear of the rings, with TAIL between DIP and DIN and a free lane
# beside each of these. DIN takes the lane nearer the rings, which carries
# more capacitance to VSS, because DIP's lane lies next to INP's.
set columns [lsort -real -index 1 $columns]
set local {OUTP OUTN}
set critical {DIN TAIL DIP INP INN CLKB CLK}
set spaced {DIN TAIL DIP INP}
set sorted {}
foreach net $critical {
    foreach column $columns {
        if {[lindex $column 0] eq $net} { lappend sorted $column }
    }
}
foreach column $columns {
    if {[lsearch $critical [lindex $column 0]] < 0} { lappend sorted $column }
}
set columns $sorted
set lanes {1e9 1e9}
array set lane {}
foreach column $columns {
    lassign $column net ylow yhigh
    if {$net eq "VDD" || $net eq "VSS" || [lsearch $local $net] >= 0} { continue }
    set chosen -1
    if {[lsearch $critical $net] >= 0} {
        lappend lanes 1e9
        set lane($net) [expr {[llength $lanes] - 1}]
        if {[lsearch $spaced $net] >= 0} { lappend lanes 1e9 }
        continue
    }
    for {set i 0} {$i < [llength $lanes]} {incr i} {
        if {[lindex $lanes $i] < $ylow - 2.0} {
            set chosen $i
            break
        }
    }
    if {$chosen < 0} {
        lappend lanes $yhigh
        set chosen [expr {[llength $lanes] - 1}]
    } else {
        lset lanes $chosen $yhigh
    }
    set lane($net) $chosen
}
set lane(VDD) [llength $lanes]
set lane(VSS) [expr {[llength $lanes] + 1}]
array set xat {}
foreach net [array names lane] {
    set xat($net) [expr {$xcolumn + 0.84 * $lane($net)}]
}

# put a local column at the mean of its vias
foreach net $local {
    set xs {}
    foreach key [array names tracks $net,*] {
        lappend xs {*}$tracks($key)
    }
    set xat($net) [q [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}

# draw the metal2 tracks out to their columns
# A side's tracks run on to its partner's column, so both sides have equal lengths.
array set partner {DIP DIN DIN DIP INP INN INN INP}
foreach key [array names tracks] {
    lassign [split $key ,] net ytrack
    set xs [lsort -real $tracks($key)]
    set xlow [lindex $xs 0]
    set xhigh [lindex $xs end]
    if {[info exists xat($net)]} {
        set xc $xat($net)
        set xlow [expr {min($xlow, $xc)}]
        set xhigh [expr {max($xhigh, $xc)}]
        rect metal2 [expr {$xc - 0.25}] [expr {$ytrack - 0.185}] [expr {$xc + 0.25}] [expr {$ytrack + 0.185}]
        rect m3contact [expr {$xc - 0.14}] [expr {$ytrack - 0.14}] [expr {$xc + 0.14}] [expr {$ytrack + 0.14}]
    }
    if {[info exists partner($net)]} {
        set xhigh [expr {max($xhigh, $xat($partner($net)))}]
    }
    rect metal2 [expr {$xlow - 0.25}] [expr {$ytrack - 0.13}] [expr {$xhigh + 0.25}] [expr {$ytrack + 0.13}]
}

# draw the metal3 columns, the capacitor's metal4 straps and the port labels
foreach column $columns {
    lassign $column net ylow yhigh
    set xc $xat($net)
    rect metal3 [expr {$xc - 0.21}] [expr {$ylow - 0.5}] [expr {$xc + 0.21}] [expr {$yhigh + 0.5}]
    if {[info exists extra($net)]} {
        foreach {ystrap xstart} $extra($net) {
            rect metal4 $xstart [expr {$ystrap - 0.3}] [expr {$xc + 0.3}] [expr {$ystrap + 0.3}]
            rect metal3 [expr {$xc - 0.25}] [expr {$ystrap - 0.25}] [expr {$xc + 0.25}] [expr {$ystrap + 0.25}]
            rect via3 [expr {$xc - 0.16}] [expr {$ystrap - 0.16}] [expr {$xc + 0.16}] [expr {$ystrap + 0.16}]
        }
    }
    set index [lsearch $ports $net]
    if {$index >= 0} {
        box [q [expr {$xc - 0.21}]]um [q [expr {$yhigh - 0.2}]]um [q [expr {$xc + 0.21}]]um [q [expr {$yhigh + 0.2}]]um
        label $net c metal3
        port make [expr {$index + 1}]
    }
}

# write the layout
select top cell
puts "core: [llength $columns] columns, writing build/layout/core.gds"
gds write $root/build/layout/core.gds
quit -noprompt
