# ==============================================================================
# core.tcl    amplifier core drawn from the kit's device generators
# ==============================================================================
# Run from the project root: magic -dnull -noconsole -rcfile RC layout/core.tcl
# Writes build/layout/core_magic.gds and the .mag views beside it.

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# MOS: w is the total width, ng the unit count; each unit is one finger.
# rppd: w and total l; long bars are split into series segments.
# cap_cmim: w and l. Nets follow the schematic's terminal order.

set devices {
    xdnc   n  9.9   0.5   2   {VBN VCN dnc VSS}
    xdn1   n  7.8   2     3   {dnc VBN VSS VSS}
    xdn1x  n  23.4  2     9   {dn1x VBN VSS VSS}
    xsw1   n  2     0.45  1   {dnc SPDB dn1x VSS}
    xdn2   n  2.6   2     1   {VBNP VBNP VSS VSS}
    xdn2x  n  7.8   2     3   {dn2x VBNP VSS VSS}
    xsw2   n  2     0.45  1   {VBNP SPDB dn2x VSS}
    xmn2   n  5.2   2     2   {vbp VBNP VSS VSS}
    xdp2   p  15.6  1     2   {vbp vbp VDD VDD}
    xcnt1  n  9.9   0.5   1   {VCN VCN cny VSS}
    xcnt2  n  29.7  0.5   3   {cnx VCN cny VSS}
    xsw3   n  2     0.45  1   {VCN SPDB cnx VSS}
    xcnb   n  4.5   7     1   {cny VCN VSS VSS}
    xsw5   n  2     0.45  1   {cny SPDB cnb2 VSS}
    xcnb2  n  3.05  7     1   {cnb2 VCN VSS VSS}
    xdn4   n  2.6   2     1   {VBNC VBNC VSS VSS}
    xdn4x  n  2.6   2     1   {dn4x VBNC VSS VSS}
    xsw4   n  2     0.45  1   {VBNC SPDB dn4x VSS}
    xmn4   n  2.6   2     1   {vcp VBNC VSS VSS}
    xcpt   p  5     0.5   1   {vcp vcp cpy VDD}
    xcpb   p  2.9   2     1   {cpy vcp VDD VDD}
    xmt    p  156   1     20  {tail vbp VDD VDD}
    xm1    p  150   0.45  10  {foldn SUMP tail tail}
    xm2    p  150   0.45  10  {foldp SUMN tail tail}
    xmsfn  n  64    2     10  {foldn VBN VSS VSS}
    xmscn  n  41.6  1     8   {foldn vbc VSS VSS}
    xmsfp  n  64    2     10  {foldp VBN VSS VSS}
    xmscp  n  41.6  1     8   {foldp vbc VSS VSS}
    xmncn  n  99    0.5   12  {gnn VCN foldn VSS}
    xmncp  n  99    0.5   12  {gnp VCN foldp VSS}
    xmbn   p  78    1     10  {srcn vbp VDD VDD}
    xmbp   p  78    1     10  {srcp vbp VDD VDD}
    xmpcn  p  50    0.5   4   {gpn vcp srcn VDD}
    xmpcp  p  50    0.5   4   {gpp vcp srcp VDD}
    xmfpn  p  10    0.4   1   {gnn vsp gpn gpn}
    xmfnn  n  5     0.45  1   {gpn vsn gnn VSS}
    xmfpp  p  10    0.4   1   {gnp vsp gpp gpp}
    xmfnp  n  5     0.45  1   {gpp vsn gnp VSS}
    xmop   p  96    0.5   12  {OUTP gpp VDD VDD}
    xmon   n  64    0.6   8   {OUTP gnp VSS VSS}
    xmop2  p  96    0.5   12  {OUTN gpn VDD VDD}
    xmon2  n  64    0.6   8   {OUTN gnn VSS VSS}
    xms1   p  4.55  0.5   1   {sp1 sp1 VDD VDD}
    xms2   p  4     0.4   1   {vsp vsp sp1 sp1}
    xmsb   n  15.6  2     6   {vsp VBN VSS VSS}
    xms3   n  3.05  0.6   1   {sn1 sn1 VSS VSS}
    xms4   n  2     0.45  1   {vsn vsn sn1 VSS}
    xmst   p  15.6  1     2   {vsn vbp VDD VDD}
    xrsp   r  0.5   59    -   {SENSEP vcms VSS}
    xrsn   r  0.5   59    -   {SENSEN vcms VSS}
    xcsp   c  14    14    -   {vcms SENSEP}
    xcsn   c  14    14    -   {vcms SENSEN}
    xcrp   c  18    18    -   {vref VDD}
    xcrn   c  18    18    -   {vref VSS}
    xrd1   r  0.5   295   -   {VDD vref VSS}
    xrd2   r  0.5   295   -   {vref VSS VSS}
    xmc1   n  40    1     8   {dump vcms dg1 VSS}
    xmc2   n  40    1     8   {mirr vref dg2 VSS}
    xrg1   r  0.5   6.9   -   {dg1 ctail VSS}
    xrg2   r  0.5   6.9   -   {dg2 ctail VSS}
    xmct   n  46.8  2     18  {ctail VBN VSS VSS}
    xmpl1  p  11.6  1     1   {dump dump VDD VDD}
    xmpl2  p  11.6  1     1   {mirr mirr VDD VDD}
    xmco   p  11.6  1     1   {vbc mirr VDD VDD}
    xdcc   n  29.7  0.5   3   {vbc VCN vbcd VSS}
    xmdc   n  10.4  1     2   {vbcd vbc VSS VSS}
    xccpp  c  33.5  33.5  -   {ycpp OUTP}
    xrzpp  r  2     2.2   -   {ycpp gpp VSS}
    xccnp  c  33.5  33.5  -   {ycnp OUTP}
    xrznp  r  2     2.2   -   {ycnp gnp VSS}
    xccpn  c  33.5  33.5  -   {ycpn OUTN}
    xrzpn  r  2     2.2   -   {ycpn gpn VSS}
    xccnn  c  33.5  33.5  -   {ycnn OUTN}
    xrznn  r  2     2.2   -   {ycnn gnn VSS}
    xcxp   c  24    24    -   {ycnp xsp}
    xtgnp  n  10    0.45  2   {OUTP SPDB xsp VSS}
    xtgpp  p  20    0.4   2   {OUTP SPD xsp VDD}
    xtiep  n  0.5   4     1   {xsp SPD ycnp VSS}
    xcxn   c  24    24    -   {ycnn xsn}
    xtgnn  n  10    0.45  2   {OUTN SPDB xsn VSS}
    xtgpn  p  20    0.4   2   {OUTN SPD xsn VDD}
    xtien  n  0.5   4     1   {xsn SPD ycnn VSS}
}

set ports {VDD VSS SUMP SUMN OUTP OUTN SENSEP SENSEN SPD SPDB VBN VBNP VCN VBNC}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------
set unit_gap       0.30
set island_gap     3.00
set ring_clear     0.80
set ring_width     0.60
set well_margin    0.70
set track_pitch    0.56
set track_width    0.26
set stub_width     0.26
set via_size       0.34
set spine_pitch    0.60
set spine_width    0.30
set channel_margin 0.40
set bar_gap        1.00
set segment_max    15.0
set cap_gap        1.00

foreach {name kind w l ng nets} $devices {
    dict set table $name [dict create kind $kind w $w l $l ng $ng nets $nets]
}

proc field {name key} { dict get $::table $name $key }

# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------
# A balanced run of k units of a and k of b has both centroids at its middle.
# An odd count takes a dummy in its three-unit head (a b b - a a b).
proc balanced {a b k} {
    set run {}
    if {$k % 2} {
        set run [list $a $b $b dummy $a $a $b]
        incr k -3
    }
    for {set i 0} {$i < $k / 2} {incr i} {
        lappend run $a $b $b $a
    }
    return $run
}

proc swapped {run a b} {
    set out {}
    foreach slot $run {
        if {$slot eq $a} { lappend out $b } elseif {$slot eq $b} { lappend out $a } else { lappend out $slot }
    }
    return $out
}

# Two rows of a matched pair, each balanced, so the pair shares one centroid
# in both axes; an even split that would leave both rows odd is shifted by
# one unit to keep the dummy out of the rows.
proc pair_rows {a b} {
    set k [field $a ng]
    set lower [expr {($k + 1) / 2}]
    set upper [expr {$k / 2}]
    if {$lower == $upper && $lower % 2} { incr lower; incr upper -1 }
    return [list [balanced $a $b $lower] [swapped [balanced $a $b $upper] $a $b]]
}

proc unit_run {name {count ""}} {
    if {$count eq ""} { set count [field $name ng] }
    return [lrepeat $count $name]
}

# Spine order: each critical net, in this order, sits between two quiet nets
# where there are enough of them. The OUTP half's nets take the left side.
set critical_nets {SUMP SUMN foldn foldp gpp gpn gnp gnn OUTP OUTN srcp srcn}
set left_nets  {SUMN foldp gpp gnp OUTP srcp xsp ycpp ycnp}
set right_nets {SUMP foldn gpn gnn OUTN srcn xsn ycpn ycnn}
set quiet_nets {VDD VSS VBN VBNP VCN VBNC SPD SPDB vbp vcp vbc vbcd vref vcms
                ctail tail dnc dn1x dn2x dn4x cnx cny cnb2 sp1 sn1 vsp vsn cpy}

# OUTN-side twin of an OUTP-side slot list, in mirror order
set twin {xmon xmon2 xmop xmop2 xmncp xmncn xmpcp xmpcn xmfnp xmfnn xmfpp xmfpn
          xtgnp xtgnn xtgpp xtgpn xtiep xtien xrzpp xrzpn xrznp xrznn xccpp xccpn
          xccnp xccnn xcxp xcxn xrsp xrsn xrd1 xrd2 xrg1 xrg2 xmpl1 xmpl2
          xcsp xcsn xcrp xcrn}
proc mirrored {slots} {
    set out {}
    foreach slot [lreverse $slots] {
        set i [lsearch -exact $::twin $slot]
        if {$i >= 0} { lappend out [lindex $::twin [expr {$i ^ 1}]] } else { lappend out $slot }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from bottom to top; each band is {left centre right}, each side a list
# of islands {kind well slots}. The centre island sits on the core's axis.
set sinks      [pair_rows xmsfn xmsfp]
set sinks_c    [pair_rows xmscn xmscp]
set pair       [pair_rows xm1 xm2]
set branch     [pair_rows xmbn xmbp]

# The tail units fill both branch rows evenly, the wider row taking fewer.
set tail_units [field xmt ng]
set branch_low [llength [lindex $branch 0]]
set branch_top [llength [lindex $branch 1]]
set tail_top   [expr {($tail_units + $branch_low - $branch_top) / 4}]
set tail_low   [expr {$tail_units / 2 - $tail_top}]
set diodes     [concat [unit_run xdp2] [unit_run xmst]]

set output_n   [concat xtiep [unit_run xtgnp] [unit_run xmon] xmfnp [unit_run xmncp]]
set output_p   [concat [unit_run xtgpp] [unit_run xmop] [unit_run xmpcp]]
set bank_low   [concat dummy [unit_run xmt $tail_low] [lindex $branch 0] [unit_run xmt $tail_low] dummy]
set bank_top   [concat dummy [unit_run xmt $tail_top] [lindex $branch 1] [unit_run xmt $tail_top] dummy]
set resistors  {xrzpp xrznp xrsp xrg1 xrd1}

set bands [list \
    [list \
        [list [list n VSS [concat dummy [unit_run xmct] dummy]]] \
        [list n VSS [concat dummy $output_n [mirrored $output_n] dummy]] \
        [list [list n VSS [concat dummy [unit_run xmc1] [unit_run xmc2] dummy]]]] \
    [list \
        [list [list n VSS [concat dummy [unit_run xdcc] [unit_run xmdc] [unit_run xmsb] dummy]]] \
        [list n VSS [concat dummy [lindex $sinks 0] [lindex $sinks_c 0] dummy]] \
        [list [list n VSS [concat dummy xcnb xcnb2 xms3 xms4 dummy]]]] \
    [list \
        [list [list n VSS [concat dummy [unit_run xdnc] [unit_run xdn1] [unit_run xdn1x] xsw1 xdn2 [unit_run xdn2x] xsw2 [unit_run xmn2] dummy]]] \
        [list n VSS [concat dummy [lindex $sinks 1] [lindex $sinks_c 1] dummy]] \
        [list [list n VSS [concat dummy xdn4 [unit_run xdn4x] xsw4 xmn4 xsw3 xcnt1 [unit_run xcnt2] xsw5 dummy]]]] \
    [list \
        [list [list p VDD [concat dummy xcpt xcpb xms1 $diodes dummy]] [list p sp1 xms2]] \
        [list p VDD $bank_low] \
        [list [list p VDD [concat dummy [unit_run xmpl1] [unit_run xmco] [unit_run xmpl2] dummy]]]] \
    [list \
        [list [list p gpp xmfpp]] \
        [list p VDD $bank_top] \
        [list [list p gpn xmfpn]]] \
    [list {} [list p VDD [concat dummy $output_p [mirrored $output_p] dummy]] {}] \
    [list \
        [list [list r VSS $resistors]] \
        [list p tail [concat dummy [lindex $pair 0] dummy]] \
        [list [list r VSS [mirrored $resistors]]]] \
    [list \
        [list [list c - {xcrp xcsp}]] \
        [list p tail [concat dummy [lindex $pair 1] dummy]] \
        [list [list c - {xcsn xcrn}]]] \
    [list {} [list c - {xccpp xccnp xcxp xcxn xccnn xccpn}] {}] \
]

# every unit of every device in the table placed exactly once
set placed {}
foreach band $bands {
    foreach island [concat [lindex $band 0] [list [lindex $band 1]] [lindex $band 2]] {
        foreach slot [lindex $island 2] {
            if {$slot ne "dummy"} { dict incr placed $slot }
        }
    }
}
dict for {name entry} $table {
    set expected [expr {[dict get $entry kind] in {n p} ? [dict get $entry ng] : 1}]
    set found [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$found != $expected} {
        error "$name: $found units in the floorplan, $expected in the table"
    }
}
foreach name [dict keys $placed] {
    if {![dict exists $table $name]} { error "$name: in the floorplan, not in the table" }
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {layer x y {size ""}} {
    if {$size eq ""} { set size $::via_size }
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc unit_params {name} {
    set kind [field $name kind]
    set l [field $name l]
    switch $kind {
        n - p {
            set w [expr {[field $name w] / double([field $name ng])}]
            return [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1 \
                        viasrc 0 viadrn 0 viagate 0]
        }
        r {
            set seg [expr {$l / double([segments $name])}]
            return [list w [field $name w] l $seg m 1 nx 1 bar 0 guard 0 snake 0 vias 0]
        }
        c {
            # the generator stops at 30 um a side, so larger plates become
            # an array of equal units
            set w [field $name w]
            set nx [expr {int(ceil($w / 30.0 - 1e-9))}]
            set ny [expr {int(ceil($l / 30.0 - 1e-9))}]
            return [list w [expr {double($w) / $nx}] l [expr {double($l) / $ny}] nx $nx ny $ny]
        }
    }
}

proc generator {kind} {
    switch $kind {
        n { return sg13g2::sg13_hv_nmos }
        p { return sg13g2::sg13_hv_pmos }
        r { return sg13g2::rppd }
        c { return sg13g2::cap_cmim }
    }
}

proc segments {name} {
    if {[field $name kind] ne "r"} { return 1 }
    return [expr {max(1, int(ceil([field $name l] / $::segment_max - 1e-9)))}]
}

# Place one generator cell with its lower left corner at x y; return its
# name, its box and the places of its terminal labels.
set serial 0
proc place {name kind params x y} {
    set inst "${name}_[incr ::serial]"
    box values $x $y $x $y
    magic::gencell [generator $kind] $inst {*}$params
    select cell $inst
    lassign [box values] x1 y1
    if {abs($x1 - $x) > 1e-6 || abs($y1 - $y) > 1e-6} {
        # capacitor arrays are not drawn from their lower left corner
        move to $x $y
        select cell $inst
    }
    set bbox [box values]
    set terms {}
    set labels [dict get {n {D G S} p {D G S} r {R1 R2} c {C1 C2}} $kind]
    foreach label $labels {
        goto $inst/$label
        lassign [box values] lx ly
        dict set terms $label [list $lx $ly]
    }
    select clear
    return [list $inst $bbox $terms]
}

# Width and height of one unit, measured once per size far from the core
set extents {}
proc extent {name kind} {
    set params [unit_params $name]
    set key "$kind $params"
    if {![dict exists $::extents $key]} {
        lassign [place probe $kind $params 5000 5000] inst bbox terms
        lassign $bbox x1 y1 x2 y2
        select cell $inst
        delete
        select clear
        dict set ::extents $key [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return [dict get $::extents $key]
}

# ------------------------------------------------------------------------------
# Island geometry
# ------------------------------------------------------------------------------
# A dummy takes the size of the real unit before it, or after it at the
# start of a row.
proc island_slots {island} {
    lassign $island kind well slots
    set model [lindex $slots [lsearch -not -exact $slots dummy]]
    set out {}
    foreach slot $slots {
        if {$slot ne "dummy"} { set model $slot }
        set size [expr {$slot eq "dummy" ? $model : $slot}]
        set count [expr {$slot eq "dummy" ? 1 : [segments $slot]}]
        lappend out [list $slot $size $count]
    }
    return $out
}

proc island_size {island} {
    lassign $island kind well slots
    set gap [expr {$kind eq "c" ? $::cap_gap : ($kind eq "r" ? $::bar_gap : $::unit_gap)}]
    set width 0.0
    set height 0.0
    foreach slot [island_slots $island] {
        lassign $slot name size count
        lassign [extent $size $kind] w h
        set width [expr {$width + $count * ($w + $gap)}]
        set height [expr {max($height, $h)}]
    }
    set width [expr {$width - $gap}]
    if {$kind eq "c"} {
        return [list $width $height 0.0]
    }
    set frame [expr {$::ring_clear + $::ring_width + ($kind eq "p" ? $::well_margin : 0.0)}]
    return [list [expr {$width + 2 * $frame}] [expr {$height + 2 * $frame}] $frame]
}

proc band_islands {band} {
    lassign $band left centre right
    set placed {}
    lassign [island_size $centre] cw ch
    set x [expr {-$cw / 2.0}]
    lappend placed [list $centre $x]
    set edge $x
    foreach island [lreverse $left] {
        lassign [island_size $island] w h
        set edge [expr {$edge - $::island_gap - $w}]
        lappend placed [list $island $edge]
    }
    set edge [expr {-$x}]
    foreach island $right {
        lassign [island_size $island] w h
        lappend placed [list $island [expr {$edge + $::island_gap}]]
        set edge [expr {$edge + $::island_gap + $w}]
    }
    return $placed
}

# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------
# Every terminal is {band net x y direction}: up to the channel above, down
# to the channel below. Gates leave through their lower contact, drains and sources
# through the middle of their strips.
set terminals {}
proc terminal {band net x y direction} {
    lappend ::terminals [list $band $net $x $y $direction]
}

proc mos_unit {band name size kind well x y} {
    if {$name eq "dummy"} {
        lassign [list $well $well $well] d g s
    } else {
        lassign [field $name nets] d g s
    }
    lassign [place $name $kind [unit_params $size] $x $y] inst bbox terms
    lassign [dict get $terms D] dx dy
    lassign [dict get $terms S] sx sy
    lassign [dict get $terms G] gx gy
    via via1 $dx $dy
    via via1 $sx $sy
    terminal $band $d $dx $dy up
    terminal $band $s $sx $sy up
    set h [expr {$::via_size / 2.0}]
    set vy [expr {$gy - 0.55}]
    rect metal1 [expr {$gx - $h}] $gy [expr {$gx + $h}] $vy
    via via1 $gx $vy
    terminal $band $g $gx $vy down
    return $bbox
}

# Series bars joined alternately at the top and the bottom; an odd count
# ends at the top.
proc resistor {band name x y} {
    lassign [field $name nets] first last
    set count [segments $name]
    lassign [extent $name r] w h
    set previous {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [place $name r [unit_params $name] $x $y] inst bbox terms
        lassign [dict get $terms R1] tx ty
        lassign [dict get $terms R2] bx by
        if {$i == 0} {
            via via1 $bx $by
            terminal $band $first $bx $by down
        } else {
            lassign $previous px py
            set half 0.15
            if {$i % 2} { set yy $ty } else { set yy $by }
            rect metal1 $px [expr {$yy - $half}] [expr {$i % 2 ? $tx : $bx}] [expr {$yy + $half}]
        }
        set previous [expr {$i % 2 ? [list $bx $by] : [list $tx $ty]}]
        if {$i == $count - 1} {
            lassign $previous ex ey
            via via1 $ex $ey
            terminal $band $last $ex $ey [expr {$i % 2 ? "down" : "up"}]
        }
        set x [expr {$x + $w + $::bar_gap}]
    }
    return $x
}

# MIM capacitor: the bottom plate (Metal5) leaves on the left, the top plate
# (TopMetal1) on the right, both down to Metal4 stubs into the channel below.
proc capacitor {band name x y} {
    lassign [field $name nets] top bottom
    set params [unit_params $name]
    lassign [place $name c $params $x $y] inst bbox terms
    lassign $bbox x1 y1 x2 y2

    # an array's plates are joined here: Metal5 under the whole array, a
    # TopMetal1 strap through each row and one down the first column
    set nx [dict get $params nx]
    set ny [dict get $params ny]
    if {$nx * $ny > 1} {
        rect metal5 $x1 $y1 $x2 $y2
        set pitch_x [expr {($x2 - $x1) / $nx}]
        set pitch_y [expr {($y2 - $y1) / $ny}]
        set cx [expr {$x1 + $pitch_x / 2.0}]
        for {set row 0} {$row < $ny} {incr row} {
            set cy [expr {$y1 + ($row + 0.5) * $pitch_y}]
            rect metal6 $cx [expr {$cy - 1.0}] [expr {$x2 - $pitch_x / 2.0}] [expr {$cy + 1.0}]
        }
        rect metal6 [expr {$cx - 1.0}] [expr {$y1 + $pitch_y / 2.0}] [expr {$cx + 1.0}] [expr {$y2 - $pitch_y / 2.0}]
    }
    set bx [expr {$x1 + 2.0}]
    rect metal5 [expr {$bx - 1.0}] [expr {$y1 + 1.0}] [expr {$bx + 1.0}] [expr {$y1 - 2.5}]
    via via4 $bx [expr {$y1 - 1.8}] 0.6
    terminal $band $bottom $bx [expr {$y1 - 1.8}] down4
    set tx [expr {$x2 - 3.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$y1 + 4.0}] [expr {$tx + 1.0}] [expr {$y1 - 4.5}]
    via via5 $tx [expr {$y1 - 3.5}] 1.2
    rect metal5 [expr {$tx - 1.0}] [expr {$y1 - 2.5}] [expr {$tx + 1.0}] [expr {$y1 - 6.0}]
    via via4 $tx [expr {$y1 - 5.3}] 0.6
    terminal $band $top $tx [expr {$y1 - 5.3}] down4
    return $bbox
}

# Guard ring: substrate taps around NMOS and resistors, n-well taps (and the
# well itself) around PMOS. Its via sits in the upper left corner, clear of
# every unit's strap.
proc ring {band kind net x1 y1 x2 y2} {
    set w $::ring_width
    set inner [expr {($w - 0.34) / 2.0}]
    set diff [expr {$kind eq "p" ? "hvntap" : "hvptap"}]
    set tap [expr {$kind eq "p" ? "hvntapc" : "hvptapc"}]
    foreach layer [list $diff metal1 $tap] inset [list 0.0 0.0 $inner] {
        set a1 [expr {$x1 + $inset}]
        set b1 [expr {$y1 + $inset}]
        set a2 [expr {$x2 - $inset}]
        set b2 [expr {$y2 - $inset}]
        set t [expr {$w - 2 * $inset}]
        rect $layer $a1 $b1 $a2 [expr {$b1 + $t}]
        rect $layer $a1 [expr {$b2 - $t}] $a2 $b2
        rect $layer $a1 $b1 [expr {$a1 + $t}] $b2
        rect $layer [expr {$a2 - $t}] $b1 $a2 $b2
    }
    if {$kind eq "p"} {
        set m $::well_margin
        rect nwell [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    }
    set vx [expr {$x1 + $w / 2.0}]
    set vy [expr {$y2 - $w / 2.0}]
    via via1 $vx $vy
    terminal $band $net $vx $vy up
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Channel i lies below band i. Its lower tracks take the stubs rising from
# band i-1, its upper tracks the stubs falling from band i, so no two stubs
# ever share a column span. A net in both halves gets two tracks and a spine.
# The first estimate gives every net of a half channel its own track.

# Probe units for the extents are drawn in this cell and deleted at once.
load core

proc band_nets {band direction} {
    set nets {}
    foreach entry [band_islands $band] {
        lassign $entry island x
        lassign $island kind well slots
        if {$kind ne "c" && $direction eq "up"} { lappend nets $well }
        foreach slot $slots {
            if {$slot eq "dummy"} {
                lappend nets $well
                continue
            }
            set nets_list [field $slot nets]
            switch $kind {
                n - p {
                    if {$direction eq "up"} {
                        lappend nets [lindex $nets_list 0] [lindex $nets_list 2]
                    } else {
                        lappend nets [lindex $nets_list 1]
                    }
                }
                r {
                    set count [segments $slot]
                    lappend nets [expr {$direction eq "down" ? [lindex $nets_list 0] : ""}]
                    set last_dir [expr {$count % 2 ? "up" : "down"}]
                    if {$last_dir eq $direction} { lappend nets [lindex $nets_list 1] }
                }
                c {
                    if {$direction eq "down"} { lappend nets {*}$nets_list }
                }
            }
        }
    }
    return [lsort -unique [lsearch -all -inline -not -exact $nets ""]]
}

set count [llength $bands]
set channel_height {}
for {set i 0} {$i <= $count} {incr i} {
    set lower [expr {$i > 0 ? [llength [band_nets [lindex $bands [expr {$i - 1}]] up]] : 0}]
    set upper [expr {$i < $count ? [llength [band_nets [lindex $bands $i] down]] : 0}]
    lappend channel_height [list $lower $upper]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Placement runs twice. The first pass sizes every channel from the spans of
# its tracks, packed left to right; the second draws with those heights.
set channel_packed {}
foreach pass {sizing final} {
    if {$pass eq "final"} {
        load core
        cellname delete core_sizing
        set channel_height $channel_packed
    } else {
        load core_sizing
    }
    set terminals {}

    set y 0.0
    set channel_base {}
    set core_left 0.0
    set core_right 0.0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $channel_height $i] lower upper
        lappend channel_base $y
        set y [expr {$y + 2 * $channel_margin + ($lower + $upper) * $track_pitch}]
        set band [lindex $bands $i]
        set band_top $y
        foreach entry [band_islands $band] {
            lassign $entry island x0
            lassign $island kind well slots
            lassign [island_size $island] iw ih frame
            set core_left [expr {min($core_left, $x0)}]
            set core_right [expr {max($core_right, $x0 + $iw)}]
            set band_top [expr {max($band_top, $y + $ih)}]
            set gap [expr {$kind eq "c" ? $cap_gap : ($kind eq "r" ? $bar_gap : $unit_gap)}]
            set x [expr {$x0 + $frame}]
            set base [expr {$y + $frame}]
            foreach slot [island_slots $island] {
                lassign $slot name size n
                lassign [extent $size $kind] w h
                switch $kind {
                    n - p {
                        mos_unit $i $name $size $kind $well $x $base
                        set x [expr {$x + $w + $gap}]
                    }
                    r {
                        set x [resistor $i $name $x $base]
                    }
                    c {
                        capacitor $i $name $x $base
                        set x [expr {$x + $w + $gap}]
                    }
                }
            }
            if {$kind ne "c"} {
                set inset [expr {$kind eq "p" ? $well_margin : 0.0}]
                ring $i $kind $well [expr {$x0 + $inset}] [expr {$y + $inset}] \
                    [expr {$x0 + $iw - $inset}] [expr {$y + $ih - $inset}]
            }
        }
        puts "band $i: [format %.1f $y] to [format %.1f $band_top] um"
        set y $band_top
    }
    lappend channel_base $y


    # tracks: {channel half net} -> {xmin xmax}
    set tracks {}
    foreach t $terminals {
        lassign $t band net x y dir
        if {$dir eq "up"} {
            set key [list [expr {$band + 1}] lower $net]
        } else {
            set key [list $band upper $net]
        }
        if {[dict exists $tracks $key]} {
            lassign [dict get $tracks $key] xmin xmax
            dict set tracks $key [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
        } else {
            dict set tracks $key [list $x $x]
        }
    }

    # Spines on Metal4 beside the bands: OUTP-side nets on the left, their
    # OUTN-side twins on the right, any other net on the side of its
    # terminals' mean. On each side, signal spines alternate with quiet ones.
    set uses {}
    foreach key [dict keys $tracks] { dict lappend uses [lindex $key 2] $key }
    set mean {}
    foreach t $terminals {
        lassign $t band net x
        dict lappend mean $net $x
    }
    set spine_x {}
    foreach side {left right} {
        set quiet {}
        set signal {}
        foreach net [concat $critical_nets [lsort [dict keys $uses]]] {
            if {[llength [dict get $uses $net]] < 2 || $net in $signal || $net in $quiet} { continue }
            if {$net in $left_nets} {
                set home left
            } elseif {$net in $right_nets} {
                set home right
            } else {
                set xs [dict get $mean $net]
                set home [expr {[tcl::mathop::+ {*}$xs] < 0 ? "left" : "right"}]
            }
            if {$home ne $side} { continue }
            if {$net in $quiet_nets} { lappend quiet $net } else { lappend signal $net }
        }
        set step [expr {$side eq "left" ? -$spine_pitch : $spine_pitch}]
        set sx [expr {$side eq "left" ? $core_left - 2.0 : $core_right + 2.0}]
        while {[llength $quiet] || [llength $signal]} {
            foreach group {quiet signal} {
                set pending [set $group]
                if {[llength $pending]} {
                    dict set spine_x [lindex $pending 0] $sx
                    set sx [expr {$sx + $step}]
                    set $group [lrange $pending 1 end]
                }
            }
        }
    }

    # left-edge packing of each half channel
    set track_index {}
    set packed {}
    for {set i 0} {$i <= $count} {incr i} {
        set sizes {}
        foreach half {lower upper} {
            set spans {}
            dict for {key span} $tracks {
                lassign $key channel side net
                if {$channel != $i || $side ne $half} { continue }
                lassign $span xmin xmax
                if {[dict exists $spine_x $net]} {
                    set xmin [expr {min($xmin, [dict get $spine_x $net])}]
                    set xmax [expr {max($xmax, [dict get $spine_x $net])}]
                }
                set xmax [expr {max($xmax, $xmin + 2.0)}]
                lappend spans [list [expr {$xmin - 0.2}] [expr {$xmax + 0.2}] $key]
            }
            set ends {}
            foreach span [lsort -real -index 0 $spans] {
                lassign $span low high key
                set slot -1
                for {set k 0} {$k < [llength $ends]} {incr k} {
                    if {[lindex $ends $k] + 0.5 < $low} { set slot $k; break }
                }
                if {$slot < 0} {
                    set slot [llength $ends]
                    lappend ends $high
                } else {
                    lset ends $slot $high
                }
                dict set track_index $key $slot
            }
            lappend sizes [llength $ends]
        }
        lappend packed $sizes
    }
    if {$pass eq "sizing"} {
        set channel_packed $packed
    } elseif {$packed ne $channel_height} {
        error "channel packing changed between passes: $channel_height, then $packed"
    }
}
puts "channel tracks: $channel_height"
puts "islands [format %.1f $core_left] to [format %.1f $core_right] um, [dict size $spine_x] spines"

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
set track_y {}
dict for {key slot} $track_index {
    lassign $key channel half net
    set offset [expr {$half eq "lower" ? 0 : [lindex $channel_height $channel 0]}]
    dict set track_y $key [expr {[lindex $channel_base $channel] + $channel_margin + ($offset + $slot) * $track_pitch}]
}

# stubs
set half_stub [expr {$stub_width / 2.0}]
foreach t $terminals {
    lassign $t band net x y dir
    if {$dir eq "up"} {
        set ty [dict get $track_y [list [expr {$band + 1}] lower $net]]
    } else {
        set ty [dict get $track_y [list $band upper $net]]
    }
    if {$dir eq "down4"} {
        rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $ty
        via via3 $x $ty
    } else {
        rect metal2 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] $ty
        via via2 $x $ty
    }
}

# tracks
set half_track [expr {$track_width / 2.0}]
dict for {key span} $tracks {
    lassign $span xmin xmax
    set net [lindex $key 2]
    set ty [dict get $track_y $key]
    if {[dict exists $spine_x $net]} {
        set spine [dict get $spine_x $net]
        set xmin [expr {min($xmin, $spine)}]
        set xmax [expr {max($xmax, $spine)}]
        via via3 $spine $ty
    }
    if {$xmax - $xmin < 2.0} { set xmax [expr {$xmin + 2.0}] }
    rect metal3 [expr {$xmin - 0.2}] [expr {$ty - $half_track}] [expr {$xmax + 0.2}] [expr {$ty + $half_track}]
}

# spines
dict for {net x} $spine_x {
    set ys [lmap key [dict get $uses $net] {dict get $track_y $key}]
    set h [expr {$spine_width / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net $ports {
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set key [lindex [dict get $uses $net] 0]
        set ty [dict get $track_y $key]
        box values $x $ty $x $ty
        label $net c metal4
    } else {
        set key [lindex [dict get $uses $net] 0]
        set ty [dict get $track_y $key]
        lassign [dict get $tracks $key] xmin xmax
        box values $xmin $ty $xmin $ty
        label $net c metal3
    }
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
puts "core box [box values]"
file mkdir build/layout
cd build/layout
writeall force
gds write core_magic.gds
quit -noprompt
