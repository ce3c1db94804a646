# nssar_core: comparator and integrator network, drawn in Magic (run from build/layout)
#
# Devices sit in rows, every gate has its own contact and every diffusion strip its own via.
# Metal2 stubs run straight down from the strips and up from the gates into a channel of
# horizontal Metal3 tracks, one track a net, and vertical Metal4 spines join a net's tracks.
# P-side nets keep to the left half and Q-side nets to the mirrored right half, so a P track
# and its Q twin share one height. The MIMs sit above the rows and beside them.

set grid 0.005
proc snap {value} { return [expr {round($value / $::grid) * $::grid}] }

proc rect {layer x1 y1 x2 y2} {
    if {!$::painting} return
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# geometry, um
set gate_length 0.13
set diff_end 0.15
set track_pitch 0.7
set track_width 0.3
set spine_pitch 0.7
set local_spine_gap 1.0
set spine_width 0.3
set device_gap 0.6

# square via of a lower and upper metal with 0.05 um pads
proc via {cut lower upper x y {pad 0.15}} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 down from Metal5, with pads large enough on their own
proc stack_m5_m3 {x y} {
    via via4 metal4 metal5 $x $y 0.2
    via via3 metal3 metal4 $x $y 0.2
}

# ---------------------------------------------------------------------------------------------
# devices

# Strips 0.11 um from the gate; under 0.5 um the strips widen to 0.5 um (dogbone), 0.07 um
# clear of the gate, so that the contact and its via fit. The thick-oxide NMOS (type hn) has
# a 0.45 um gate.
proc gate_length_of {type} {
    if {$type eq "hn"} { return 0.45 }
    return $::gate_length
}

proc strip_pitch {width {type n}} {
    set extra [expr {[gate_length_of $type] - $::gate_length}]
    if {$width < 0.5} { return [expr {0.57 + $extra}] }
    return [expr {0.51 + $extra}]
}

# One diffusion with vertical gates: strips holds the net of every source/drain strip from left
# to right, gates the net of every gate between them. Pins are recorded, nothing is wired.
proc chain {x y type width strips gates} {
    global diff_end pins row_name
    switch $type {
        n  { set diff ndiff; set contact ndiffc }
        hn { set diff hvndiff; set contact hvndc }
        p  { set diff pdiff; set contact pdiffc }
    }
    set gate_length [gate_length_of $type]
    set count [llength $gates]
    set pitch [strip_pitch $width $type]
    set strip_height [expr {max($width, 0.5)}]
    set x0 [expr {$x + $diff_end}]
    set length [expr {2 * $diff_end + $count * $pitch}]
    rect $diff $x $y [expr {$x + $length}] [expr {$y + $width}]

    # source and drain strips
    set index 0
    foreach net $strips {
        set xs [expr {$x0 + $index * $pitch}]
        rect $diff [expr {$xs - 0.15}] $y [expr {$xs + 0.15}] [expr {$y + $strip_height}]
        rect $contact [expr {$xs - 0.08}] [expr {$y + 0.07}] [expr {$xs + 0.08}] [expr {$y + $strip_height - 0.07}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y + 0.07}] [expr {$xs + 0.13}] [expr {$y + $strip_height - 0.07}]
        lappend pins [list $net $xs [expr {$y + 0.22}] sd $row_name]
        incr index
    }

    # gates, contacted above the diffusion
    set index 0
    set previous ""
    foreach net $gates {
        set xg [expr {$x0 + ($index + 0.5) * $pitch}]
        set top [expr {$y + $strip_height}]
        rect poly [expr {$xg - $gate_length / 2}] [expr {$y - 0.18}] [expr {$xg + $gate_length / 2}] [expr {$top + 0.15}]
        set pad [expr {max(0.15, $gate_length / 2)}]
        rect poly [expr {$xg - $pad}] [expr {$top + 0.15}] [expr {$xg + $pad}] [expr {$top + 0.45}]
        rect polycont [expr {$xg - 0.08}] [expr {$top + 0.22}] [expr {$xg + 0.08}] [expr {$top + 0.38}]
        rect metal1 [expr {$xg - 0.155}] [expr {$top + 0.145}] [expr {$xg + 0.155}] [expr {$top + 0.455}]
        if {$net eq $previous} {
            rect poly [expr {$xg - $pitch}] [expr {$top + 0.15}] $xg [expr {$top + 0.45}]
        }
        lappend pins [list $net $xg [expr {$top + 0.3}] gate $row_name]
        set previous $net
        incr index
    }
    return $length
}

# substrate or well tie: one contacted strip
proc tap {x y kind width net} {
    global pins row_name
    if {$kind eq "p"} {
        set diff psubdiff; set contact psubdiffcont
    } else {
        set diff nsubdiff; set contact nsubdiffcont
    }
    set xs [expr {$x + 0.15}]
    rect $diff $x $y [expr {$x + 0.3}] [expr {$y + $width}]
    rect $contact [expr {$xs - 0.08}] [expr {$y + 0.07}] [expr {$xs + 0.08}] [expr {$y + $width - 0.07}]
    rect metal1 [expr {$xs - 0.13}] [expr {$y + 0.07}] [expr {$xs + 0.13}] [expr {$y + $width - 0.07}]
    lappend pins [list $net $xs [expr {$y + 0.22}] sd $row_name]
    return 0.3
}

# MIM of side s with its bottom plate on Metal5. The plate pins come out on the given side
# (1 right, -1 left) at heights top_y and bottom_y, as Metal3 pads for a wire to the spine.
proc mim {x0 y0 s top bottom side top_y bottom_y} {
    global wires
    set x1 [expr {$x0 + $s}]
    set y1 [expr {$y0 + $s}]
    rect metal5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcapcontact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    if {$side > 0} {
        set edge [expr {$x1 - 0.2}]
        set plate [expr {$x1 + 0.6}]
    } else {
        set edge [expr {$x0 + 0.2}]
        set plate [expr {$x0 - 0.6}]
    }

    # bottom plate: a Metal5 tab off the plate, 1.2 um clear of the MIM
    set xb [expr {$plate + $side * 1.2}]
    rect metal5 $plate [expr {$bottom_y - 0.4}] [expr {$xb + $side * 0.4}] [expr {$bottom_y + 0.4}]
    stack_m5_m3 $xb $bottom_y
    lappend wires [list $bottom $xb $bottom_y]

    # top plate: a TopMetal1 tab out past the plate, down through TopVia1
    set xt [expr {$plate + $side * 3.4}]
    rect metal6 $edge [expr {$top_y - 0.82}] [expr {$xt + $side * 1.0}] [expr {$top_y + 0.82}]
    rect via5 [expr {$xt - 0.31}] [expr {$top_y - 0.31}] [expr {$xt + 0.31}] [expr {$top_y + 0.31}]
    stack_m5_m3 $xt $top_y
    lappend wires [list $top $xt $top_y]
}

# ---------------------------------------------------------------------------------------------
# device list: name kind width strips gates (tap: name tap p|n width net)

set devices {
    {A1     n 1   {P SA1 VSS}  {DACP CLKC}}
    {A2     n 1   {Q SA2 VSS}  {DACN CLKC}}
    {B1     n 1   {P SB1 VSS}  {INTP CLKC}}
    {B2     n 1   {Q SB2 VSS}  {INTN CLKC}}
    {DUMMY  n 1   {VSS VSS VSS} {VSS VSS}}

    {MN1    n 3   {P LP P LP P} {LN LN LN LN}}
    {MN2    n 3   {Q LN Q LN Q} {LP LP LP LP}}
    {INVNP  n 1   {SP VSS SPB}  {LP SP}}
    {INVNN  n 1   {SN VSS SNB}  {LN SN}}
    {MO2    n 2   {OUT VSS}     {SP}}
    {MO4    n 2   {OUTB VSS}    {SN}}
    {MK1    n 0.15 {OUT VSS}    {OUTB}}
    {MK3    n 0.15 {OUTB VSS}   {OUT}}
    {MEB    n 2   {SB1 SB2}    {CLKB}}
    {MEA    n 0.5 {SA1 SA2}    {CLKB}}
    {MI1    n 0.5 {VSS CLKB}  {CLKC}}
    {NDUMMY n 0.5 {VSS VSS}    {VSS}}

    {RESETP p 1   {P VDD LP}   {CLKC CLKC}}
    {RESETN p 1   {Q VDD LN}   {CLKC CLKC}}
    {MP1    p 3   {VDD LP VDD LP VDD} {LN LN LN LN}}
    {MP2    p 3   {VDD LN VDD LN VDD} {LP LP LP LP}}
    {INVPP  p 2   {SP VDD SPB}  {LP SP}}
    {INVPN  p 2   {SN VDD SNB}  {LN SN}}
    {MO1    p 3   {VDD OUT VDD}  {SNB SNB}}
    {MO3    p 3   {VDD OUTB VDD} {SPB SPB}}
    {MK2    p 0.3 {OUT VDD}     {OUTB}}
    {MK4    p 0.3 {OUTB VDD}    {OUT}}
    {MI2    p 1   {VDD CLKB}   {CLKC}}
    {PDUMMY p 1   {VDD VDD}    {VDD}}

    {M1     n 2   {INTP DACP INTP DACP INTP} {share_gate share_gate share_gate share_gate}}
    {M3     n 2   {INTN DACN INTN DACN INTN} {share_gate share_gate share_gate share_gate}}
    {M10    n 1.5 {VSS RST_B}  {RST}}
    {START  n 2   {boost_bottom switch_drive boost_bottom} {share_buf share_gate}}
    {M16    hn 1  {share_gate discharge_mid} {VDD}}
    {M25    n 1   {discharge_mid VSS} {share_n}}
    {SHAREN n 2   {share_n VSS share_late_n VSS} {SHARE share_buf share_buf}}
    {BUFN   n 2   {share_buf VSS boost_bottom} {share_n share_late_n}}

    {M5     p 2   {VREFP INTP VREFP INTP VREFP INTP VREFP INTP VREFP INTP VREFP INTP VREFP} {RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B}}
    {M6     p 2   {VREFP INTN VREFP INTN VREFP INTN VREFP INTN VREFP INTN VREFP INTN VREFP} {RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B RST_B}}
    {M9     p 1.5 {VDD RST_B VDD} {RST RST}}
    {M13    p 0.5 {switch_drive VDD} {share_buf}}
    {SHAREP p 2   {share_n VDD share_late_n} {SHARE share_buf}}
    {M21    p 2   {share_buf VDD share_buf} {share_n share_n}}
    {M11    p 1   {VDD boost_top} {share_gate}}
    {M12    p 2   {boost_top share_gate boost_top} {switch_drive switch_drive}}
    {M17    p 2   {VREFP boost_bottom VREFP boost_bottom VREFP} {share_late_n share_late_n share_late_n share_late_n}}

    {PTAP   tap p 1 VSS}
    {NTAP   tap n 1 VDD}
    {NTAPB  tap n 1 boost_top}
    {NTAPR  tap n 1 VREFP}
}

# Rows from the bottom. A name ending in /f is drawn mirrored, "gap N" widens the spacing and
# a list starting with "well" groups PMOS under one NWell tied to the net named.
# The input rows hold the 1x and 4x units with their tails in series, with dummies at both ends
# and the tail equalizers on the axis. The 4x units are common-centroid about the core's centre,
# and the 1x pair is one unit a side, mirrored about the axis. The cross
# pairs of the latch meet on the axis too, so that their cross wiring stays short.
set rows {
    {integrator_n {PTAP M1 gap 1.49 M10 START M25 SHAREN BUFN gap 1.5 M16 gap 1.5 M3/f PTAP}}
    {integrator_p {{well VDD NTAP M5 M9 M13 SHAREP M21} gap 1.99 {well boost_top NTAPB M11 M12} gap 1.98
                   {well VREFP NTAPR M17} gap 1.98 {well VDD M6/f NTAP}}}
    {input_lower  {PTAP DUMMY B2 B1 DUMMY MEB DUMMY/f B2/f B1/f DUMMY/f PTAP}}
    {input_upper  {PTAP DUMMY B1 B2 A1 MEA A2/f B1/f B2/f DUMMY/f PTAP}}
    {latch_n      {PTAP NDUMMY MI1 MK1 MO2 INVNP MN1/f MN2 INVNN/f MO4/f MK3/f MI1/f NDUMMY/f PTAP}}
    {latch_p      {{well VDD NTAP PDUMMY MI2 MK2 MO1 INVPP RESETP MP1/f MP2 RESETN/f INVPN/f MO3/f MK4/f MI2/f PDUMMY/f NTAP}}}
}

# Twin nets. The comparator's offset follows any capacitance that one twin has and the other
# lacks (0.3 fF on P alone moves it by about 8 mV at the DAC input), so every twin is wired as
# the mirror image of the other. Twins that stay in their own half share a track height. Twins
# that both cross the axis take two adjacent heights between VSS shields, so that each sees
# the other on one side and a shield on the other.
set twins {P Q SA1 SA2 SB1 SB2 LP LN SP SN SPB SNB OUT OUTB DACP DACN INTP INTN}

# Latch and input nets keep short tracks: their spines run over the rows near their own
# devices. The rest run beside the rows, from the rows outward, at mirrored places where the
# comparator's nets pass.
set local_spines {P SA1 SB1 LP SP SPB OUT DACP}

set spines_left  {INTP VSS CLKC VDD CLKB SHARE RST}
set spines_right {INTN VSS CLKC VDD CLKB VREFP share_gate switch_drive boost_bottom boost_top
                  share_buf share_n share_late_n RST_B}

set ports {DACP DACN INTP INTN SHARE RST CLKC OUT VREFP VDD VSS}

# MIMs: integration caps of the comparator and the share booster above the rows, C_INT beside
set c_small 4.4
set c_boost 20.0
set c_int 59.8

# ---------------------------------------------------------------------------------------------
# placement

foreach device $devices {
    set spec([lindex $device 0]) [lrange $device 1 end]
}

proc item_width {name} {
    global spec diff_end
    set name [lindex [split $name /] 0]
    set entry $spec($name)
    if {[lindex $entry 0] eq "tap"} { return 0.3 }
    return [expr {2 * $diff_end + [llength [lindex $entry 3]] * [strip_pitch [lindex $entry 1] [lindex $entry 0]]}]
}

proc item_height {name} {
    global spec
    set entry $spec([lindex [split $name /] 0])
    if {[lindex $entry 0] eq "tap"} { return [lindex $entry 2] }
    return [lindex $entry 1]
}

# flatten a row into {gap N} {well_start NET} {well_end} {device NAME} items
proc row_items {row} {
    set items {}
    set index 0
    while {$index < [llength $row]} {
        set item [lindex $row $index]
        if {$item eq "gap"} {
            lappend items [list gap [lindex $row [expr {$index + 1}]]]
            incr index 2
            continue
        }
        if {[llength $item] > 1 && [lindex $item 0] eq "well"} {
            lappend items [list well_start [lindex $item 1]]
            lappend items {*}[row_items [lrange $item 2 end]]
            lappend items [list well_end]
        } else {
            lappend items [list device $item]
        }
        incr index
    }
    return $items
}

proc row_width {row} {
    global device_gap
    set width 0
    set first 1
    foreach item [row_items $row] {
        switch [lindex $item 0] {
            gap { set width [expr {$width + [lindex $item 1]}] }
            device {
                if {!$first} { set width [expr {$width + $device_gap}] }
                set width [expr {$width + [item_width [lindex $item 1]]}]
                set first 0
            }
        }
    }
    return $width
}

proc row_height {row} {
    set height 0
    foreach item [row_items $row] {
        if {[lindex $item 0] eq "device"} {
            set height [expr {max($height, [item_height [lindex $item 1]], 0.5)}]
        }
    }
    return $height
}

proc draw_row {row y} {
    global spec device_gap
    set x [expr {-[row_width $row] / 2.0}]
    set height [row_height $row]
    set first 1
    foreach item [row_items $row] {
        switch [lindex $item 0] {
            gap { set x [expr {$x + [lindex $item 1]}] }
            well_start { set well_x $x }
            well_end {
                rect nwell [expr {$well_x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + $height + 0.31}]
            }
            device {
                if {!$first} { set x [expr {$x + $device_gap}] }
                set first 0
                lassign [split [lindex $item 1] /] name flip
                set entry $spec($name)
                if {[lindex $entry 0] eq "tap"} {
                    lassign $entry - kind width net
                    set x [expr {$x + [tap $x $y $kind $width $net]}]
                    continue
                }
                lassign $entry type width strips gates
                if {$flip eq "f"} {
                    set strips [lreverse $strips]
                    set gates [lreverse $gates]
                }
                set x [expr {$x + [chain $x $y $type $width $strips $gates]}]
            }
        }
    }
}

# ---------------------------------------------------------------------------------------------
# channels

proc twin_of {net} {
    global twins
    set index [lsearch -exact $twins $net]
    if {$index < 0} { return "" }
    return [lindex $twins [expr {$index ^ 1}]]
}

# the half that a net's pins and spines keep to in a channel, or 0 if they cross the axis
proc one_side {net extent} {
    lassign $extent low high
    foreach side [spine_sides $net] {
        set low [expr {min($low, [spine_x $net $side])}]
        set high [expr {max($high, [spine_x $net $side])}]
    }
    if {$high < 0} { return -1 }
    if {$low > 0} { return 1 }
    return 0
}

# Tracks of one channel, each a list of nets sharing a height. SHIELD is a VSS track. Of two
# crossing twins the one nearer the row has shorter stubs, so alternate rows take them in turn,
# and the crossing twins lie beyond every other track, whose stubs they would otherwise pass.
proc channel_tracks {channel_pins {turn 0}} {
    array set extent {}
    foreach pin $channel_pins {
        lassign $pin net x
        if {![info exists extent($net)]} { set extent($net) [list $x $x] }
        lassign $extent($net) low high
        set extent($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set tracks {}
    set crossing {}
    set done {}
    foreach net [lsort -command net_compare [array names extent]] {
        if {$net in $done} continue
        set twin [twin_of $net]
        if {$twin eq "" || ![info exists extent($twin)]} {
            lappend tracks [list $net]
            lappend done $net
            continue
        }
        set side [one_side $net $extent($net)]
        if {$side != 0 && [one_side $twin $extent($twin)] == -$side} {
            if {$side < 0} { lappend tracks [list $net $twin] } else { lappend tracks [list $twin $net] }
        } else {
            if {[lindex $crossing end] ne "SHIELD"} { lappend crossing SHIELD }
            if {$turn} {
                lappend crossing [list $twin] [list $net] SHIELD
            } else {
                lappend crossing [list $net] [list $twin] SHIELD
            }
        }
        lappend done $net $twin
    }
    return [concat $tracks $crossing]
}

proc net_compare {a b} {
    global net_order
    set ia [lsearch -exact $net_order $a]
    set ib [lsearch -exact $net_order $b]
    if {$ia < 0} { set ia 1000 }
    if {$ib < 0} { set ib 1000 }
    if {$ia != $ib} { return [expr {$ia - $ib}] }
    return [string compare $a $b]
}

# twins next to each other so that mirrored channels stay mirrored
set net_order {VSS VDD CLKC CLKB P Q SA1 SA2 SB1 SB2 LP LN SP SN SPB SNB OUT OUTB DACP DACN INTP INTN}

proc spine_x {net side} {
    global spines_left spines_right spine_pitch block_half local_x
    if {[info exists local_x($net)]} {
        if {($local_x($net) < 0) == ($side < 0)} { return $local_x($net) }
        return ""
    }
    if {$side < 0} {
        set index [lsearch -exact $spines_left $net]
    } else {
        set index [lsearch -exact $spines_right $net]
    }
    if {$index < 0} { return "" }
    return [expr {$side * ($block_half + 1.0 + $index * $spine_pitch)}]
}

proc spine_sides {net} {
    set sides {}
    foreach side {-1 1} {
        if {[spine_x $net $side] ne ""} { lappend sides $side }
    }
    return $sides
}

# a track from its pins to the net's spines, or only to the spine of one side for a twin's half
proc draw_track {net y xs {only ""}} {
    global track_width spine_points
    set sides [spine_sides $net]
    if {$only ne ""} { set sides [lsearch -all -inline -exact $sides $only] }
    if {[llength $xs] == 0} {
        foreach side $sides { lappend xs [spine_x $net $side] }
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    foreach side $sides {
        set sx [spine_x $net $side]
        set low [expr {min($low, $sx)}]
        set high [expr {max($high, $sx)}]
        via via3 metal3 metal4 $sx $y
        lappend spine_points($net,$side) $y
    }

    # Metal3 area: a track whose pin sits under its spine is stretched both ways
    if {$high - $low < 0.2} {
        set low [expr {$low - 0.1}]
        set high [expr {$high + 0.1}]
    }
    rect metal3 [expr {$low - 0.15}] [expr {$y - $track_width / 2}] [expr {$high + 0.15}] [expr {$y + $track_width / 2}]
    return [list $low $high]
}

# ---------------------------------------------------------------------------------------------
# build: a dry pass for the pins, then the drawing

proc count_pins {} {
    global pins
    array set count {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {![info exists count($net)]} { set count($net) 0 }
        incr count($net)
    }
    return [array get count]
}

set painting 0
set pins {}
foreach row $rows {
    set row_name [lindex $row 0]
    draw_row [lindex $row 1] 0
}
array set pin_count [count_pins]
set dry_pins $pins
set block_half 0
foreach row $rows {
    set block_half [expr {max($block_half, [row_width [lindex $row 1]] / 2.0)}]
}

# local spines at the mean of the net's left-half pins, kept a spine pitch apart
proc too_close {x taken} {
    foreach other $taken {
        if {abs($other - $x) < $::local_spine_gap - 0.001} { return 1 }
    }
    return [expr {abs($x) < $::spine_pitch / 2.0}]
}

set taken {}
foreach net $local_spines {
    set xs {}
    foreach pin $dry_pins {
        if {[lindex $pin 0] eq $net && [lindex $pin 1] < 0} { lappend xs [lindex $pin 1] }
    }
    set x [expr {min(-0.5, round(20 * [tcl::mathop::+ {*}$xs] / [llength $xs]) / 20.0)}]
    set step 0
    set start $x
    while {[too_close $x $taken] || $x > -0.5} {
        incr step
        set x [expr {$start + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 0.05}]
    }
    if {$x < -$block_half} { error "no room for the spine of $net" }
    lappend taken $x
    set local_x($net) $x
    set local_x([twin_of $net]) [expr {-$x}]
}

# a net wired only within its diffusion needs no stub; port nets always get a spine
proc wired {net} {
    global pin_count ports
    return [expr {$pin_count($net) > 1 || $net in $ports}]
}

proc channel_of {pin_list row kind} {
    set found {}
    foreach pin $pin_list {
        lassign $pin net x y pin_kind pin_row
        if {$pin_row eq $row && $pin_kind eq $kind && [wired $net]} { lappend found $pin }
    }
    return $found
}

set row_names {}
foreach row $rows { lappend row_names [lindex $row 0] }

cellname rename (UNNAMED) nssar_core
load nssar_core
set painting 1
set pins {}
set wires {}
set y 0
set row_base {}
set row_top {}
foreach row $rows {
    lassign $row row_name row_list
    set turn [expr {[lsearch -exact $row_names $row_name] % 2}]
    set sd_tracks [channel_tracks [channel_of $dry_pins $row_name sd] $turn]
    set y [expr {$y + 0.6 + [llength $sd_tracks] * $track_pitch}]
    draw_row $row_list $y
    set sd_pins [channel_of $pins $row_name sd]
    set height [row_height $row_list]
    dict set row_base $row_name $y

    # source and drain channel below the row
    set track_y [expr {$y - 0.6}]
    foreach track $sd_tracks {
        set ranges {}
        if {$track eq "SHIELD"} {
            draw_track VSS $track_y {}
            set track_y [expr {$track_y - $track_pitch}]
            continue
        }
        foreach net $track {
            set xs {}
            foreach pin $sd_pins {
                lassign $pin pin_net x pin_y
                if {$pin_net ne $net} continue
                lappend xs $x
                rect metal2 [expr {$x - 0.13}] [expr {$track_y - 0.15}] [expr {$x + 0.13}] [expr {$pin_y + 0.16}]
                via via1 metal1 metal2 $x $pin_y 0.1
                via via2 metal2 metal3 $x $track_y
            }
            lappend ranges [draw_track $net $track_y $xs]
        }
        if {[llength $ranges] == 2 && [lindex $ranges 0 1] + 0.5 > [lindex $ranges 1 0]} {
            error "twin tracks $track overlap in $row_name"
        }
        set track_y [expr {$track_y - $track_pitch}]
    }

    # gate channel above the row
    set gate_pins [channel_of $pins $row_name gate]
    set gate_tracks [channel_tracks $gate_pins $turn]
    set track_y [expr {$y + $height + 1.0}]
    foreach track $gate_tracks {
        set ranges {}
        if {$track eq "SHIELD"} {
            draw_track VSS $track_y {}
            set track_y [expr {$track_y + $track_pitch}]
            continue
        }
        foreach net $track {
            set xs {}
            foreach pin $gate_pins {
                lassign $pin pin_net x pin_y
                if {$pin_net ne $net} continue
                lappend xs $x
                rect metal2 [expr {$x - 0.13}] [expr {$pin_y - 0.16}] [expr {$x + 0.13}] [expr {$track_y + 0.15}]
                via via1 metal1 metal2 $x $pin_y 0.1
                via via2 metal2 metal3 $x $track_y
            }
            lappend ranges [draw_track $net $track_y $xs]
        }
        if {[llength $ranges] == 2 && [lindex $ranges 0 1] + 0.5 > [lindex $ranges 1 0]} {
            error "twin tracks $track overlap in $row_name"
        }
        set track_y [expr {$track_y + $track_pitch}]
    }
    dict set row_top $row_name $track_y
    set y [expr {$track_y + 0.5}]
}
set rows_top $y


# ---------------------------------------------------------------------------------------------
# MIMs

# comparator integration caps above the rows, mirrored
set mim_y [expr {$rows_top + 2.0}]
set small_x [expr {$block_half - $c_small - 1.0}]
mim [expr {-$small_x - $c_small}] $mim_y $c_small P VSS 1 [expr {$mim_y + 3.2}] [expr {$mim_y + 0.2}]
mim $small_x $mim_y $c_small Q VSS -1 [expr {$mim_y + 3.2}] [expr {$mim_y + 0.2}]

# share booster cap below the integrator rows, away from the comparator
set boost_y [expr {-$c_boost - 3.0}]
mim [expr {-$c_boost / 2}] $boost_y $c_boost boost_top boost_bottom 1 [expr {$boost_y + $c_boost - 1.3}] [expr {$boost_y + $c_boost - 2.3}]

# C_INT a side, mirrored about the core's axis, plates out toward the rows
set outer [expr {$block_half + 1.0 + [llength $spines_right] * $spine_pitch + 6.0}]
set int_y [expr {($rows_top - $c_int) / 2.0}]
set pin_top [expr {[dict get $row_base latch_n] + 0.25}]
set pin_bottom [expr {[dict get $row_base input_upper] + 0.5}]
mim [expr {-$outer - $c_int}] $int_y $c_int INTP VSS 1 $pin_top $pin_bottom
mim $outer $int_y $c_int INTN VSS -1 $pin_top $pin_bottom

# MIM plates to their spines on the same side as the pin
foreach wire $wires {
    lassign $wire net x y
    set side [expr {$x < 0 ? -1 : 1}]
    set sx [spine_x $net $side]
    if {$sx eq ""} { set side [expr {-$side}]; set sx [spine_x $net $side] }
    if {$sx eq ""} { error "no spine for $net" }
    rect metal3 [expr {min($x, $sx) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $sx) + 0.15}] [expr {$y + 0.15}]
    via via3 metal3 metal4 $sx $y
    lappend spine_points($net,$side) $y
}

# ---------------------------------------------------------------------------------------------
# spines and ports

foreach key [array names spine_points] {
    lassign [split $key ,] net side
    set sx [spine_x $net $side]
    set low [tcl::mathfunc::min {*}$spine_points($key)]
    set high [tcl::mathfunc::max {*}$spine_points($key)]
    if {$net in $ports} { set high [expr {max($high, $low + 2.0)}] }
    if {$high - $low < 0.3} { set high [expr {$low + 0.3}] }
    rect metal4 [expr {$sx - $spine_width / 2}] [expr {$low - 0.15}] [expr {$sx + $spine_width / 2}] [expr {$high + 0.15}]
    set spine_end($net) [list $sx $high]
}

set index 1
foreach net $ports {
    if {![info exists spine_end($net)]} { error "port $net has no spine" }
    lassign $spine_end($net) sx high
    box values [snap [expr {$sx - 0.15}]] [snap [expr {$high - 0.3}]] [snap [expr {$sx + 0.15}]] [snap [expr {$high + 0.15}]]
    label $net c metal4
    port make $index
    incr index
}

# every net with a stub must have been joined
foreach pin $pins {
    set net [lindex $pin 0]
    if {![wired $net]} continue
    set rows_seen($net,[lindex $pin 4],[lindex $pin 3]) 1
}
foreach key [array names rows_seen] {
    set net [lindex [split $key ,] 0]
    set channels($net) [expr {[info exists channels($net)] ? $channels($net) + 1 : 1}]
}
foreach net [array names channels] {
    if {$channels($net) > 1 && [llength [spine_sides $net]] == 0} { error "$net spans channels without a spine" }
}

select top cell
puts "nssar_core [box values]"
save nssar_core
gds write nssar_core.gds
quit -noprompt
