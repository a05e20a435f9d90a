# ==============================================================================
# core.tcl    amplifier core drawn as a mirror image
# ==============================================================================
# Run from the project root: magic -dnull -noconsole -rcfile RC layout/core.tcl
# Writes build/layout/core_magic.gds, core.lef, bodies.txt and the .mag views.

# Without the kit Magic falls back to its "minimum" technology and would
# still exit 0, so the script stops here with its own status.
if {[tech name] ne "ihp-sg13g2"} {
    puts "core.tcl: Magic loaded technology '[tech name]', not ihp-sg13g2 (is PDK_ROOT set?)"
    exit 2
}
puts "core.tcl: technology [tech name]"

if {[catch {

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# MOS: w is the total width, ng the unit count; each unit is one finger.
# rppd: w and total l; bars are split into an even number of series segments.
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
    xcnb2  n  3.15  7     1   {cnb2 VCN VSS VSS}
    xdn4   n  2.6   2     1   {VBNC VBNC VSS VSS}
    xdn4x  n  2.6   2     1   {dn4x VBNC VSS VSS}
    xsw4   n  2     0.45  1   {VBNC SPDB dn4x VSS}
    xmn4   n  2.6   2     1   {vcp VBNC VSS VSS}
    xcpt   p  5     0.5   1   {vcp vcp cpy VDD}
    xcpb   p  2.9   2     1   {cpy vcp VDD VDD}
    xmt    p  218.4 1     28  {tail vbp VDD VDD}
    xm1    p  120   0.45  10  {foldn SUMP tail tail}
    xm2    p  120   0.45  10  {foldp SUMN tail tail}
    xmsfn  n  80.08 2     14  {foldn VBN VSS VSS}
    xmscn  n  31.2  0.6   12  {foldn vbc VSS VSS}
    xmsfp  n  80.08 2     14  {foldp VBN VSS VSS}
    xmscp  n  31.2  0.6   12  {foldp vbc VSS VSS}
    xmncn  n  148.5 0.5   12  {gnn VCN foldn VSS}
    xmncp  n  148.5 0.5   12  {gnp VCN foldp VSS}
    xmbn   p  109.2 1     14  {srcn vbp VDD VDD}
    xmbp   p  109.2 1     14  {srcp vbp VDD VDD}
    xmpcn  p  75    0.5   6   {gpn vcp srcn VDD}
    xmpcp  p  75    0.5   6   {gpp vcp srcp VDD}
    xmfpn  p  14    0.4   1   {gnn vsp gpn gpn}
    xmfnn  n  7     0.45  1   {gpn vsn gnn VSS}
    xmfpp  p  14    0.4   1   {gnp vsp gpp gpp}
    xmfnp  n  7     0.45  1   {gpp vsn gnp VSS}
    xmop   p  96    0.5   12  {OUTP gpp VDD VDD}
    xmon   n  64    0.65  8   {OUTP gnp VSS VSS}
    xmop2  p  96    0.5   12  {OUTN gpn VDD VDD}
    xmon2  n  64    0.65  8   {OUTN gnn VSS VSS}
    xms1   p  4.55  0.5   1   {sp1 sp1 VDD VDD}
    xms2   p  4     0.4   1   {vsp vsp sp1 sp1}
    xmsb   n  15.6  2     6   {vsp VBN VSS VSS}
    xms3   n  3.05  0.65  1   {sn1 sn1 VSS VSS}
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
    xrg1   r  0.5   12.5  -   {dg1 ctail VSS}
    xrg2   r  0.5   12.5  -   {dg2 ctail VSS}
    xmct   n  46.8  2     18  {ctail VBN VSS VSS}
    xmpl1  p  11.6  1     1   {dump dump VDD VDD}
    xmpl2  p  11.6  1     1   {mirr mirr VDD VDD}
    xmco   p  11.6  1     1   {vbc mirr VDD VDD}
    xdcc   n  29.7  0.5   3   {vbc VCN vbcd VSS}
    xmdc   n  5.2   0.6   2   {vbcd vbc VSS VSS}
    xccpp  c  32    32    -   {ycpp OUTP}
    xrzpp  r  2     2.2   -   {ycpp gpp VSS}
    xccnp  c  32    32    -   {ycnp OUTP}
    xrznp  r  2     2.2   -   {ycnp gnp VSS}
    xccpn  c  32    32    -   {ycpn OUTN}
    xrzpn  r  2     2.2   -   {ycpn gpn VSS}
    xccnn  c  32    32    -   {ycnn OUTN}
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
# Twins
# ------------------------------------------------------------------------------
# Net pairs, the OUTP half's net first. dump/mirr and dg1/dg2 are the CMFB's
# own pair; routing them as twins keeps them on opposite sides.
set net_twins {
    OUTP   OUTN      gpp    gpn       gnp    gnn       srcp   srcn
    foldp  foldn     ycpp   ycpn      ycnp   ycnn      xsp    xsn
    SUMN   SUMP      SENSEP SENSEN    dump   mirr      dg1    dg2
}

# Device pairs drawn as mirror images, the OUTP half's device first
set device_twins {
    xmop   xmop2     xmon   xmon2     xmncp  xmncn     xmpcp  xmpcn
    xmfpp  xmfpn     xmfnp  xmfnn     xtgnp  xtgnn     xtgpp  xtgpn
    xtiep  xtien     xrzpp  xrzpn     xrznp  xrznn     xccpp  xccpn
    xccnp  xccnn     xcxp   xcxn      xrsp   xrsn      xcsp   xcsn
    xrd1   xrd2      xrg1   xrg2      xmc1   xmc2
    xmpl1  xmpl2     xm2    xm1       xmsfp  xmsfn     xmscp  xmscn
    xmbp   xmbn
}

# Nets that get a supply track on each side wherever they run. A twin pair
# that crosses the axis gets a quiet bias line on each side instead, narrow
# where a supply would have to be drawn for its full current.
set guarded_nets {tail ctail}
set quiet_shield VCN

# Net pairs never on neighbouring tracks: the CMFB's sense and reference
set apart_nets {{vcms vref}}

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------
set grid           0.005
set unit_gap       0.30
set island_gap     3.00
set ring_clear     0.80
set ring_width     0.60
set ring_via_pitch 1.00
set well_margin    0.70
set track_width    0.26
set track_space    0.30
set wide_space     0.30
set stub_width     0.26
set via_size       0.34
set spine_width    0.30
set spine_space    0.35
set spine_margin   2.00
set channel_margin 0.40
set bar_gap        1.00
set segment_max    15.0
set cap_gap        1.00
set group_clear    1.00
set cap_tab        3.20
set cap_via        2.40
set pin_drop       2.00
set local_reach    20.0
set centre_reach   30.0
set axis_space     6.00

# Supplies and outputs are drawn wide enough for their worst current
# (layout/currents.toml); the rest use the minimum track and spine.
set wide_nets {VDD 1.40 VSS 1.40 OUTP 0.80 OUTN 0.80}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
foreach {name kind w l ng nets} $devices {
    dict set table $name [dict create kind $kind w $w l $l ng $ng nets $nets]
}
foreach {first second} $device_twins {
    foreach key {kind w l ng} {
        if {[dict get $table $first $key] != [dict get $table $second $key]} {
            error "twins $first and $second differ in $key"
        }
    }
}

proc field {name key} { dict get $::table $name $key }

proc segments {name} {
    set count [expr {int(ceil([field $name l] / $::segment_max - 1e-9))}]
    return [expr {max(2, $count + $count % 2)}]
}

# MOS units, raised above ng where a device is shared out
set units {}
proc unit_count {name} {
    switch [field $name kind] {
        n - p {
            if {[dict exists $::units $name]} { return [dict get $::units $name] }
            return [field $name ng]
        }
        r { return [segments $name] }
        default {
            if {[dict exists $::units $name]} { return [dict get $::units $name] }
            return 1
        }
    }
}

# A device shared out over parts takes more, narrower units where its count
# does not divide. LVS joins parallel units, so only the total width counts.
proc share {name parts} {
    set count [expr {[field $name kind] eq "c" ? 1 : [field $name ng]}]
    set factor 1
    while {($count * $factor) % $parts} { incr factor }
    dict set ::units $name [expr {$count * $factor}]
    return [expr {$count * $factor / $parts}]
}

proc twin_net {net} {
    set i [lsearch -exact $::net_twins $net]
    if {$i < 0} { return $net }
    return [lindex $::net_twins [expr {$i ^ 1}]]
}

proc twin_device {name} {
    set i [lsearch -exact $::device_twins $name]
    if {$i < 0} { return $name }
    return [lindex $::device_twins [expr {$i ^ 1}]]
}

proc is_twin {net} { expr {[lsearch -exact $::net_twins $net] >= 0} }
proc home_left {net} { expr {[lsearch -exact $::net_twins $net] % 2 == 0} }

# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------
proc run {name {count ""}} {
    if {$count eq ""} { set count [unit_count $name] }
    return [lrepeat $count $name]
}

# Two rows of a matched pair's OUTP half, outer unit first. The lower row
# runs a b b a from the axis and the upper row swaps it, so every column
# holds one unit of each side; the mirror image takes the other half with
# the sides swapped, and both sides share one centroid in both axes.
proc matched {a b} {
    if {[field $a ng] != [field $b ng]} { error "$a and $b differ in unit count" }
    set half [share $a 2]
    share $b 2
    set lower {}
    for {set i 0} {$i < $half} {incr i} {
        lappend lower [expr {$i % 4 == 0 || $i % 4 == 3 ? $a : $b}]
    }
    set upper [lmap slot $lower {expr {$slot eq $a ? $b : $a}}]
    return [list [lreverse $lower] [lreverse $upper]]
}

proc mirrored {slots} {
    lmap slot [lreverse $slots] {twin_device $slot}
}

# Island: kind (n p r c), well net, slots left to right as {name flip},
# joint ring group. A flipped slot is the mirror image of its twin.
proc island {kind well slots {group ""}} {
    dict create kind $kind well $well group $group slots [lmap slot $slots {list $slot 0}]
}

# Centre island: OUTP half, a middle drawn as listed, and the mirror image
proc centre {kind well left {middle {}} {group ""}} {
    set slots [concat [lmap slot $left {list $slot 0}] [lmap slot $middle {list $slot 0}] \
                      [lmap slot [mirrored $left] {list $slot 1}]]
    dict create kind $kind well $well group $group slots $slots
}

proc mirror_island {island} {
    set slots [lmap slot [lreverse [dict get $island slots]] {
        list [twin_device [lindex $slot 0]] [expr {![lindex $slot 1]}]
    }]
    dict set island slots $slots
    dict set island well [twin_net [dict get $island well]]
    return $island
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from bottom to top. A normal band sends drains and sources up and
# gates down; a flipped one the other way, so a flipped band under a normal
# one shares a gate channel with it, and a matched pair's two rows sit in
# one guard ring around both (group). A band has a centre island on the
# axis and side islands listed outward from it, mirrored on the right, or
# a whole row of islands drawn as listed (bias only).
set tail_row   [share xmt 4]
set vref_cap   [share xcrp 2]
share xcrn 2
set ctail_half [share xmct 2]
set pair       [matched xm2 xm1]
set sinks_f    [matched xmsfp xmsfn]
set sinks_c    [matched xmscp xmscn]
set branch     [matched xmbp xmbn]

proc band {orient args} { dict create orient $orient {*}$args }

set bands [list \
    [band normal whole [list \
        [island n VSS [concat dummy [run xdnc] [run xdn1] [run xdn1x] xsw1 xdn2 [run xdn2x] xsw2 \
                                    [run xmn2] xdn4 xdn4x xsw4 xmn4 dummy]] \
        [island n VSS [concat dummy xcnt1 [run xcnt2] xsw3 xcnb xsw5 xcnb2 xms3 xms4 [run xmsb] dummy]] \
        [island p VDD [concat dummy [run xdp2] [run xmst] xcpt xcpb xms1 dummy]] \
        [island p sp1 xms2]]] \
    [band flipped \
        centre [centre n VSS [concat dummy [lindex $sinks_c 0] [lindex $sinks_f 0]] {} sinks] \
        sides [list [island n VSS [concat dummy [run xmncp] dummy]]]] \
    [band normal \
        centre [centre n VSS [concat dummy [lindex $sinks_c 1] [lindex $sinks_f 1]] {} sinks] \
        sides [list [island n VSS [concat dummy xtiep [run xtgnp] [run xmon] xmfnp dummy]]]] \
    [band flipped \
        centre [centre n VSS [concat dummy [run xmct $ctail_half] [run xmc1]] \
                             [concat [run xdcc] [run xmdc]]] \
        sides [list [island r VSS xrg1] [island c - [concat [run xcrp $vref_cap] [run xcrn $vref_cap]]]]] \
    [band normal \
        centre [centre p VDD [list dummy xmpl1] xmco] \
        sides [list [island r VSS xrsp] [island c - xcsp] [island r VSS xrd1]]] \
    [band flipped \
        centre [centre p VDD [concat dummy [lindex $branch 0]] {} branch] \
        sides [list [island p VDD [concat dummy [run xmpcp] dummy]]]] \
    [band normal \
        centre [centre p VDD [concat dummy [lindex $branch 1]] {} branch] \
        sides [list [island p VDD [concat dummy [run xtgpp] [run xmop] dummy]] [island p gpp xmfpp] \
                    [island r VSS {xrzpp xrznp}]]] \
    [band flipped \
        centre [centre p tail [concat dummy [lindex $pair 0]] {} pair] \
        sides [list [island p VDD [concat dummy [run xmt $tail_row] dummy] tail]]] \
    [band normal \
        centre [centre p tail [concat dummy [lindex $pair 1]] {} pair] \
        sides [list [island p VDD [concat dummy [run xmt $tail_row] dummy] tail]]] \
    [band normal \
        centre [centre c - {xccpp xccnp xcxp} space]] \
]

# Islands of each band, left to right, with their side (left centre right)
proc band_islands {band} {
    set out {}
    if {[dict exists $band whole]} {
        foreach item [dict get $band whole] { lappend out [list $item whole] }
        return $out
    }
    set sides [expr {[dict exists $band sides] ? [dict get $band sides] : {}}]
    foreach item [lreverse $sides] { lappend out [list $item left] }
    if {[dict exists $band centre]} { lappend out [list [dict get $band centre] centre] }
    foreach item $sides { lappend out [list [mirror_island $item] right] }
    return $out
}

# every unit of every device in the table placed exactly once
set placed {}
foreach band $bands {
    foreach entry [band_islands $band] {
        foreach slot [dict get [lindex $entry 0] slots] {
            set name [lindex $slot 0]
            if {![regexp {^(dummy|space)} $name]} { dict incr placed $name }
        }
    }
}
dict for {name entry} $table {
    set expected [expr {[dict get $entry kind] eq "r" ? 1 : [unit_count $name]}]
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
proc snap {value} {
    expr {round($value / $::grid) * $::grid}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
               [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

proc via {layer x y {width ""} {height ""}} {
    if {$width eq ""} { set width $::via_size }
    if {$height eq ""} { set height $width }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc net_width {net default} {
    if {[dict exists $::wide_nets $net]} { return [dict get $::wide_nets $net] }
    return $default
}

proc generator {kind} {
    dict get {n sg13g2::sg13_hv_nmos p sg13g2::sg13_hv_pmos r sg13g2::rppd c sg13g2::cap_cmim} $kind
}

proc unit_params {name orient} {
    set kind [field $name kind]
    set l [field $name l]
    switch $kind {
        n - p {
            set w [expr {[field $name w] / double([unit_count $name])}]
            set top [expr {$orient eq "flipped" ? 1 : 0}]
            return [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}] \
                        full_metal 1 viasrc 0 viadrn 0 viagate 0]
        }
        r {
            set length [expr {$l / double([segments $name])}]
            return [list w [field $name w] l $length m 1 nx 1 bar 0 guard 0 snake 0 vias 0]
        }
        c {
            # the generator stops at 30 um a side, so larger plates become
            # an array of equal units
            set w [field $name w]
            set l [expr {$l / double([unit_count $name])}]
            set nx [expr {int(ceil($w / 30.0 - 1e-9))}]
            set ny [expr {int(ceil($l / 30.0 - 1e-9))}]
            return [list w [expr {double($w) / $nx}] l [expr {double($l) / $ny}] nx $nx ny $ny]
        }
    }
}

# Place one generator cell with its lower left corner at x y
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
    }
    select clear
    return $inst
}

# Size of one cell and its terminals from its lower left corner, measured
# once per size far from the core
set extents {}
proc extent {name orient} {
    set kind [field $name kind]
    set params [unit_params $name $orient]
    set key "$kind $params"
    if {![dict exists $::extents $key]} {
        set inst [place probe $kind $params 5000 5000]
        select cell $inst
        lassign [box values] x1 y1 x2 y2
        set terms {}
        foreach label [dict get {n {D G S} p {D G S} r {R1 R2} c {}} $kind] {
            goto $inst/$label
            lassign [box values] lx ly
            dict set terms $label [list [expr {$lx - $x1}] [expr {$ly - $y1}]]
        }
        select cell $inst
        delete
        select clear
        dict set ::extents $key [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $terms]
    }
    return [dict get $::extents $key]
}

# ------------------------------------------------------------------------------
# Island geometry
# ------------------------------------------------------------------------------
# A dummy takes the size of the real unit before it, or after it at the
# start of a row.
proc island_slots {island} {
    set slots [dict get $island slots]
    set names [lmap slot $slots {lindex $slot 0}]
    set model [lindex [lsearch -all -inline -not -regexp $names {^(dummy|space)}] 0]
    set out {}
    foreach slot $slots {
        lassign $slot name flip
        if {$name eq "space"} {
            lappend out [list space space $flip]
            continue
        }
        if {$name ne "dummy"} { set model $name }
        lappend out [list $name [expr {$name eq "dummy" ? $model : $name}] $flip]
    }
    return $out
}

proc slot_width {kind size orient} {
    if {$size eq "space"} { return $::axis_space }
    lassign [extent $size $orient] w h
    if {$kind eq "r"} {
        set count [segments $size]
        return [expr {$count * $w + ($count - 1) * $::bar_gap}]
    }
    return $w
}

proc gap_of {kind} {
    dict get [list n $::unit_gap p $::unit_gap r $::bar_gap c $::cap_gap] $kind
}

# {width height frame_x frame_bottom offsets}: offsets are the slots' x
# from the island's left edge. Widths are rounded to twice the grid so that
# a centred island has both edges on the grid.
proc island_size {island orient} {
    set kind [dict get $island kind]
    set gap [gap_of $kind]
    set x 0.0
    set height 0.0
    set offsets {}
    foreach slot [island_slots $island] {
        lassign $slot name size flip
        lappend offsets $x
        set x [expr {$x + [slot_width $kind $size $orient] + $gap}]
        if {$size ne "space"} {
            lassign [extent $size $orient] w h
            set height [expr {max($height, $h)}]
        }
    }
    set inner [expr {$x - $gap}]
    if {$kind eq "c"} {
        set frame_x 0.0
        set frame_bottom $::cap_tab
        set frame_top 0.0
    } else {
        set frame_x [expr {$::ring_clear + $::ring_width + ($kind eq "p" ? $::well_margin : 0.0)}]
        set frame_bottom $frame_x
        set frame_top $frame_x
        # the two rows of a group face the gate channel with no ring between
        if {[dict get $island group] ne ""} {
            if {$orient eq "flipped"} { set frame_top $::group_clear } else { set frame_bottom $::group_clear }
        }
    }
    set width [expr {$inner + 2 * $frame_x}]
    set step [expr {2 * $::grid}]
    set padded [expr {ceil($width / $step - 1e-6) * $step}]
    set frame_x [expr {$frame_x + ($padded - $width) / 2.0}]
    return [list $padded [expr {$height + $frame_bottom + $frame_top}] $frame_x $frame_bottom $offsets]
}

# ------------------------------------------------------------------------------
# Plan: every island's x, every drawing step and terminal, band-relative y
# ------------------------------------------------------------------------------
# Terminal: {band net x dy direction}; up and down are Metal2 stubs to the
# channel above or below, up4 and down4 Metal4 stubs from capacitor tabs.
set plan_terminals {}
set plan_draw {}
set plan_rings {}
set band_height {}
set core_left 0.0
set core_right 0.0

# Region of the island being planned: centre, or side for mirrored and
# whole-row islands
set region centre
proc terminal {band net x dy direction} {
    lappend ::plan_terminals [list $band $net $x $dy $direction $::region]
}

proc draw {args} { lappend ::plan_draw $args }

proc plan_mos {band name size kind orient flip well x dy} {
    lassign [extent $size $orient] w h terms
    if {$name eq "dummy"} {
        lassign [list $well $well $well] d g s
    } else {
        lassign [field $name nets] d g s
    }
    # a mirrored unit is the same cell, its drain and source labels swapped
    if {$flip} { lassign [list $s $d] d s }
    lassign [dict get $terms D] dx ddy
    lassign [dict get $terms S] sx sdy
    lassign [dict get $terms G] gx gdy
    set up [expr {$orient eq "normal"}]
    set gate_dy [expr {$dy + ($up ? $gdy - 0.55 : $gdy + 0.55)}]
    set side [expr {$up ? "up" : "down"}]
    set back [expr {$up ? "down" : "up"}]
    terminal $band $d [expr {$x + $dx}] [expr {$dy + $ddy}] $side
    terminal $band $s [expr {$x + $sx}] [expr {$dy + $sdy}] $side

    # a gate on its own drain or source is strapped inside the unit
    set jumper ""
    if {$g eq $d} {
        set jumper [list [expr {$x + $dx}] [expr {$dy + $ddy}]]
    } elseif {$g eq $s} {
        set jumper [list [expr {$x + $sx}] [expr {$dy + $sdy}]]
    } else {
        terminal $band $g [expr {$x + $gx}] $gate_dy $back
    }
    draw mos $band $name $size $kind $orient $x $dy \
        [list [expr {$x + $dx}] [expr {$dy + $ddy}]] [list [expr {$x + $sx}] [expr {$dy + $sdy}]] \
        [list [expr {$x + $gx}] [expr {$dy + $gdy}] $gate_dy] $jumper
    return $w
}

# Series bars joined alternately at the top and the bottom; the count is
# even, so both ends are at the bottom. A mirrored resistor runs right to
# left. Every joint is labelled, and bodies.txt names each bar's body with
# its two nets for the extraction (layout/fold_bodies.py).
proc plan_resistor {band name orient flip x dy} {
    lassign [field $name nets] first last
    set count [segments $name]
    lassign [extent $name $orient] w h terms
    lassign [dict get $terms R1] tx ty
    lassign [dict get $terms R2] bx by
    set nodes [list $first]
    for {set j 1} {$j < $count} {incr j} { lappend nodes "${name}_$j" }
    lappend nodes $last
    for {set i 0} {$i < $count} {incr i} {
        set position [expr {$flip ? $count - 1 - $i : $i}]
        set bar_x [expr {$x + $position * ($w + $::bar_gap)}]
        lappend bars $bar_x
        draw bar $band $name $orient $bar_x $dy [lindex $nodes $i] [lindex $nodes [expr {$i + 1}]] \
            "${name}_body$i" [expr {$dy + $h / 2.0}]
    }
    terminal $band $first [expr {[lindex $bars 0] + $bx}] [expr {$dy + $by}] down
    terminal $band $last [expr {[lindex $bars end] + $bx}] [expr {$dy + $by}] down
    draw via1 $band [expr {[lindex $bars 0] + $bx}] [expr {$dy + $by}]
    draw via1 $band [expr {[lindex $bars end] + $bx}] [expr {$dy + $by}]
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i % 2} { set yy [expr {$dy + $by}]; set px $bx } else { set yy [expr {$dy + $ty}]; set px $tx }
        draw joint $band [expr {[lindex $bars $i] + $px}] [expr {[lindex $bars [expr {$i + 1}]] + $px}] \
            $yy [lindex $nodes [expr {$i + 1}]]
    }
    return [expr {$count * $w + ($count - 1) * $::bar_gap}]
}

# MIM capacitor: the bottom plate (Metal5) leaves on the outer side, the
# top plate (TopMetal1) on the inner side, both down to Metal4 stubs into
# the channel below.
proc plan_capacitor {band name flip x dy} {
    lassign [field $name nets] top bottom
    lassign [extent $name normal] w h
    if {$flip} {
        set bx [expr {$x + $w - 2.0}]
        set tx [expr {$x + 3.0}]
    } else {
        set bx [expr {$x + 2.0}]
        set tx [expr {$x + $w - 3.0}]
    }
    terminal $band $bottom $bx [expr {$dy - $::cap_via}] down4
    terminal $band $top $tx [expr {$dy - $::cap_via}] down4
    draw cap $band $name $flip $x $dy $bx $tx
    return $w
}

proc plan_island {band island side x0 orient} {
    set kind [dict get $island kind]
    set well [dict get $island well]
    lassign [island_size $island $orient] width height frame_x frame_bottom offsets
    set ::region [expr {$side eq "centre" ? "centre" : "side"}]
    foreach slot [island_slots $island] offset $offsets {
        lassign $slot name size flip
        set x [expr {$x0 + $frame_x + $offset}]
        if {$name eq "space"} { continue }
        switch $kind {
            n - p { plan_mos $band $name $size $kind $orient $flip $well $x $frame_bottom }
            r { plan_resistor $band $name $orient $flip $x $frame_bottom }
            c { plan_capacitor $band $name $flip $x $frame_bottom }
        }
    }
    if {$kind ne "c"} {
        lappend ::plan_rings [list $band $kind $well [dict get $island group] $side $x0 [expr {$x0 + $width}] $height]
    }
    set ::core_left [expr {min($::core_left, $x0)}]
    set ::core_right [expr {max($::core_right, $x0 + $width)}]
    return $height
}

# Probe units are drawn in this cell and deleted at once.
load core

for {set i 0} {$i < [llength $bands]} {incr i} {
    set band [lindex $bands $i]
    set orient [dict get $band orient]
    set entries [band_islands $band]
    set sizes [lmap entry $entries {island_size [lindex $entry 0] $orient}]
    set widths [lmap size $sizes {lindex $size 0}]

    # x of each island: a whole row centred as one; otherwise the centre
    # island on the axis and the sides outward from it, right mirroring left
    set xs {}
    if {[dict exists $band whole]} {
        set total [expr {[tcl::mathop::+ {*}$widths] + ([llength $widths] - 1) * $island_gap}]
        set x [expr {-$total / 2.0}]
        foreach w $widths {
            lappend xs $x
            set x [expr {$x + $w + $island_gap}]
        }
    } else {
        set centre_index [lsearch -index 1 $entries centre]
        set centre_width [expr {$centre_index >= 0 ? [lindex $widths $centre_index] : 0.0}]
        set count [llength $entries]
        set lefts [lsearch -all -index 1 $entries left]
        set edge [expr {-$centre_width / 2.0 + ($centre_index >= 0 ? 0.0 : $island_gap / 2.0)}]
        set left_x {}
        foreach index [lreverse $lefts] {
            set edge [expr {$edge - $island_gap - [lindex $widths $index]}]
            dict set left_x $index $edge
        }
        set right_rank 0
        foreach index [lsearch -all -index 1 $entries right] {
            set mate [lindex $lefts end-$right_rank]
            dict set left_x $index [expr {-[dict get $left_x $mate] - [lindex $widths $index]}]
            incr right_rank
        }
        if {$centre_index >= 0} { dict set left_x $centre_index [expr {-$centre_width / 2.0}] }
        for {set k 0} {$k < $count} {incr k} { lappend xs [dict get $left_x $k] }
    }

    set height 0.0
    foreach entry $entries x $xs {
        lassign $entry island side
        set height [expr {max($height, [plan_island $i $island $side $x $orient])}]
    }
    lappend band_height $height
}

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
# One ring around an island, or around both rows of a group and the gate
# channel between them. It is tied at its outer corners on the side where
# the drains and sources leave, where its net has a track anyway.
set rings {}
foreach entry $plan_rings {
    lassign $entry band kind well group side x1 x2 height
    set joined -1
    if {$group ne ""} {
        for {set k 0} {$k < [llength $rings]} {incr k} {
            lassign [lindex $rings $k] lower upper other_kind other_well other_group other_side ox1
            if {$other_group eq $group && $other_side eq $side && abs($ox1 - $x1) < 1e-6 && $upper == $band - 1} {
                set joined $k
            }
        }
    }
    if {$joined >= 0} {
        lset rings $joined 1 $band
    } else {
        lappend rings [list $band $band $kind $well $group $side $x1 $x2]
    }
}

foreach ring $rings {
    lassign $ring lower upper kind well group side x1 x2
    set region [expr {$side eq "centre" ? "centre" : "side"}]
    set inset [expr {$kind eq "p" ? $well_margin : 0.0}]
    set half [expr {$ring_width / 2.0}]
    set top_dy [expr {[lindex $band_height $upper] - $inset - $half}]
    set bottom_dy [expr {$inset + $half}]
    foreach x [list [expr {$x1 + $inset + $half}] [expr {$x2 - $inset - $half}]] {
        if {[dict get [lindex $bands $upper] orient] eq "normal"} {
            terminal $upper $well $x $top_dy up
        }
        if {[dict get [lindex $bands $lower] orient] eq "flipped"} {
            terminal $lower $well $x $bottom_dy down
        }
    }
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Channel i lies below band i. Its lower half takes the stubs rising from
# band i-1, its upper half those falling from band i, so no two stubs meet.
set band_count [llength $bands]
set channel_count [expr {$band_count + 1}]

proc channel_key {terminal} {
    lassign $terminal band net x dy direction
    if {$direction in {up up4}} { return [list [expr {$band + 1}] lower] }
    return [list $band upper]
}

set uses {}
foreach t $plan_terminals {
    lassign $t band net x dy direction region
    set key [channel_key $t]
    dict lappend uses $key [list $net $x $region]
}

# Spines: every port, and every net in more than one half channel. A net
# and its twin both have one or neither. A net without a twin that runs in
# both halves of one channel only needs no spine: it gets one track there,
# between the halves, which the stubs of both reach (shared).
set spread {}
dict for {key pairs} $uses {
    foreach use $pairs { dict set spread [lindex $use 0] $key 1 }
}
set spine_nets $ports
set shared {}
dict for {net keys} $spread {
    set channels [lsort -unique [lmap key [dict keys $keys] {lindex $key 0}]]
    if {[dict size $keys] > 1 && [llength $channels] == 1 && ![is_twin $net] && $net ni $ports} {
        dict lappend shared [lindex $channels 0] $net
    } elseif {[dict size $keys] > 1 && $net ni $spine_nets} {
        lappend spine_nets $net
    }
}
foreach net $spine_nets {
    if {[twin_net $net] ni $spine_nets} { lappend spine_nets [twin_net $net] }
}

# Left side from the core outward. tail and ctail sit between the supplies,
# then twin nets and quiet nets alternate. The right side is the same list
# through the twin map, so every spine has the same neighbours as its twin.
set left_spines {}
foreach net {tail VDD ctail VSS} {
    if {$net in $spine_nets} { lappend left_spines $net }
}
set signal {}
set quiet {}
foreach net [lsort $spine_nets] {
    if {$net in $left_spines} { continue }
    if {[is_twin $net]} {
        if {[home_left $net]} { lappend signal $net }
    } else {
        lappend quiet $net
    }
}
while {[llength $signal] || [llength $quiet]} {
    foreach group {signal quiet} {
        set pending [set $group]
        if {[llength $pending]} {
            lappend left_spines [lindex $pending 0]
            set $group [lrange $pending 1 end]
        }
    }
}

# Spines near the axis: for a net whose terminals all lie near it, and for
# a twin pair whose centre-island terminals do (side islands reach it by
# mirrored tracks). The first such net without a twin takes x = 0, the
# others a mirrored pair of spines, the OUTP half's net on the left.
set reach_of {}
set centre_reach_of {}
foreach t $plan_terminals {
    lassign $t band net x dy direction region
    foreach name [list $net [twin_net $net]] {
        set old [expr {[dict exists $reach_of $name] ? [dict get $reach_of $name] : 0.0}]
        dict set reach_of $name [expr {max($old, abs($x))}]
        if {$region eq "centre"} {
            set old [expr {[dict exists $centre_reach_of $name] ? [dict get $centre_reach_of $name] : 0.0}]
            dict set centre_reach_of $name [expr {max($old, abs($x))}]
        }
    }
}
set centre_spines {}
foreach net $left_spines {
    if {[is_twin $net]} {
        set central [expr {[dict exists $centre_reach_of $net] && [dict get $centre_reach_of $net] <= $centre_reach}]
    } else {
        set central [expr {$net ni $ports && [dict get $reach_of $net] <= $centre_reach}]
    }
    if {$central} { lappend centre_spines $net }
}
set left_spines [lmap net $left_spines {expr {$net in $centre_spines ? [continue] : $net}}]

# the shorter a spine, the nearer the axis, so that long spines pass few
# others; a port's spine runs on to the nearer edge
proc spine_extent {net} {
    set channels [lsort -integer -unique [lmap key [dict keys [dict get $::spread $net]] {lindex $key 0}]]
    set low [lindex $channels 0]
    set high [lindex $channels end]
    if {$net in $::ports} {
        set last [expr {$::channel_count - 1}]
        if {$last - $high < $low} { set high $last } else { set low 0 }
    }
    return [expr {$high - $low}]
}
set centre_spines [lsort -command {apply {{a b} {
    set by_twin [expr {[is_twin $a] - [is_twin $b]}]
    if {$by_twin} { return $by_twin }
    set by_length [expr {[spine_extent $a] - [spine_extent $b]}]
    if {$by_length} { return $by_length }
    string compare $a $b
}}} $centre_spines]

set spine_x {}
set axis_used 0
set rank 0
foreach net $centre_spines {
    if {![is_twin $net] && !$axis_used} {
        dict set spine_x [list $net left] 0.0
        dict set spine_x [list $net right] 0.0
        set axis_used 1
        continue
    }
    incr rank
    set x [expr {-$rank * ($spine_width + $spine_space)}]
    dict set spine_x [list $net left] $x
    dict set spine_x [list [twin_net $net] right] [expr {-$x}]
}

set edge [expr {min($core_left, -$core_right) - $spine_margin}]
foreach net $left_spines {
    set w [net_width $net $spine_width]
    set x [expr {$edge - $w / 2.0}]
    dict set spine_x [list $net left] $x
    dict set spine_x [list [twin_net $net] right] [expr {-$x}]
    set edge [expr {$edge - $w - $spine_space}]
}
set outer_edge [expr {-$edge}]

proc spine_of {net side} {
    set key [list $net $side]
    if {[dict exists $::spine_x $key]} { return [dict get $::spine_x $key] }
    return ""
}

# Track items. An item is one slot's worth: a list of pieces {net x1 x2
# spines}, spines being the x of the spines the piece joins.
proc piece {net x1 x2 spines} { list $net [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $spines }

proc symmetric_piece {net reach} {
    set spines {}
    foreach side {left right} {
        set x [spine_of $net $side]
        if {$x ne ""} { lappend spines $x; set reach [expr {max($reach, abs($x))}] }
    }
    piece $net [expr {-$reach}] $reach $spines
}

proc symmetric_set {xs} {
    set a [lsort -real [lmap x $xs {format %.3f $x}]]
    set b [lsort -real [lmap x $xs {format %.3f [expr {-$x}]}]]
    expr {$a eq $b}
}

# Sort one half channel's nets into guarded blocks (twin pairs that cross
# the axis, tail, ctail), mirrored or symmetric tracks, and local tracks
# of the bias row that are neither.
proc half_items {uses shield half} {
    set xs {}
    set central {}
    foreach use $uses {
        lassign $use net x region
        dict lappend xs $net $x
        if {$region eq "centre"} { dict lappend central $net $x }
    }
    set guarded {}
    set middle {}
    set local {}
    set done {}
    foreach net [lsort [dict keys $xs]] {
        if {$net in $done} { continue }
        set twin [twin_net $net]
        lappend done $net $twin
        set own [dict get $xs $net]
        set other [expr {[dict exists $xs $twin] ? [dict get $xs $twin] : {}}]
        if {[is_twin $net]} {
            if {![home_left $net]} { lassign [list $net $twin $own $other] twin net other own }
            set centre [concat [expr {[dict exists $central $net] ? [dict get $central $net] : {}}] \
                               [lmap x [expr {[dict exists $central $twin] ? [dict get $central $twin] : {}}] {expr {-$x}}]]
            set all [concat $own [lmap x $other {expr {-$x}}]]
            if {[llength $centre] && [tcl::mathfunc::max {*}$centre] > -$::island_gap / 2.0} {
                # A centre island's terminals on both sides, or on the axis:
                # both nets cover the terminals of both, and each runs on to
                # its own spine only. Side islands' terminals get their own
                # mirrored tracks, so that no twin has longer stubs than
                # the other beside the same neighbour.
                set reach [tcl::mathfunc::max {*}[lmap x $centre {expr {abs($x)}}]]
                set all [lmap x $all {expr {[lsearch -real $centre $x] >= 0 ? [continue] : $x}}]
                set outer $reach
                set spine [spine_of $net left]
                if {$spine ne ""} { set outer [expr {max($outer, -$spine)}] }
                set block [list [list [piece $net -$outer $reach [expr {$spine eq "" ? {} : [list $spine]}]]] \
                                [shield_slot $::quiet_shield] \
                                [list [piece $twin -$reach $outer [expr {$spine eq "" ? {} : [list [expr {-$spine}]]}]]]]
                # the OUTP half's net is nearer the band in lower halves and
                # farther in upper ones, so longer stubs fall to each in turn
                lappend guarded [list $::quiet_shield [expr {$half eq "upper" ? [lreverse $block] : $block}]]
            }
            if {[llength $all]} {
                set low [tcl::mathfunc::min {*}$all]
                set high [tcl::mathfunc::max {*}$all]
                set spine [spine_of $net left]
                if {$spine ne ""} {
                    set low [expr {min($low, $spine)}]
                    set high [expr {max($high, $spine)}]
                }
                set joins [expr {$spine eq "" ? {} : [list $spine]}]
                set twin_joins [expr {$spine eq "" ? {} : [list [expr {-$spine}]]}]
                lappend middle [list [piece $net $low $high $joins] [piece $twin [expr {-$high}] [expr {-$low}] $twin_joins]]
            }
            continue
        }
        set reach [tcl::mathfunc::max {*}[lmap x $own {expr {abs($x)}}]]
        set near [tcl::mathfunc::min {*}[lmap x $own {expr {abs($x)}}]]
        set item [list [symmetric_piece $net $reach]]
        if {$net in $::guarded_nets} {
            lappend guarded [list $shield [list $item]]

        } elseif {[spine_of $net left] ne ""} {
            if {$near > $::island_gap} {
                # split: a track on each side, each to its own spine
                set left [spine_of $net left]
                set outer [expr {min(-$reach, $left)}]
                set inner [expr {max(-$near, $left)}]
                lappend middle [list [piece $net $outer $inner [list $left]] \
                                     [piece $net [expr {-$inner}] [expr {-$outer}] [list [expr {-$left}]]]]
            } else {
                lappend middle $item
            }
        } elseif {[symmetric_set $own] || $reach < $::local_reach} {
            lappend middle $item
        } else {
            set low [tcl::mathfunc::min {*}$own]
            set high [tcl::mathfunc::max {*}$own]
            lappend local [list [piece $net $low $high {}]]
        }
    }
    return [list $guarded $middle $local]
}

# First-fit packing of items into slots; an item's pieces take one slot
proc pack {items} {
    set slots {}
    set items [lsort -real -index {0 1} $items]
    foreach item $items {
        set placed 0
        for {set k 0} {$k < [llength $slots]} {incr k} {
            set free 1
            foreach new $item {
                lassign $new net a1 a2
                foreach old [lindex $slots $k] {
                    lassign $old other b1 b2
                    if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} { set free 0 }
                }
            }
            if {$free} {
                lset slots $k [concat [lindex $slots $k] $item]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend slots $item }
    }
    return $slots
}

# Two slots whose pieces overlap on nets that are kept apart
proc kept_apart {first second} {
    foreach a $first {
        lassign $a net a1 a2
        foreach b $second {
            lassign $b other b1 b2
            if {[lsort [list $net $other]] in $::apart_nets && $a1 < $b2 && $b1 < $a2} { return 1 }
        }
    }
    return 0
}

# twin: holds a twin net; symmetric: its mirror image is itself; local
proc slot_kind {slot} {
    foreach piece $slot {
        if {[is_twin [lindex $piece 0]]} { return twin }
    }
    foreach piece $slot {
        lassign $piece net x1 x2
        set found 0
        foreach other $slot {
            lassign $other name y1 y2
            if {$name eq $net && abs($y1 + $x2) < 1e-3 && abs($y2 + $x1) < 1e-3} { set found 1 }
        }
        if {!$found} { return local }
    }
    return symmetric
}

# Two neighbouring slots that hold one and the same net, with the same
# spines, become one slot over the union of their pieces; "" otherwise.
proc joined_slot {first second} {
    if {![llength $first] || ![llength $second]} { return "" }
    set nets [lsort -unique [lmap piece [concat $first $second] {lindex $piece 0}]]
    if {[llength $nets] != 1} { return "" }
    set pieces [lsort -real -index 1 [concat $first $second]]
    set out {}
    foreach piece $pieces {
        lassign $piece net x1 x2 spines
        if {[llength $out]} {
            lassign [lindex $out end] last_net y1 y2 last_spines
            if {$x1 <= $y2 + 1e-6} {
                lset out end [list $net $y1 [expr {max($x2, $y2)}] [lsort -unique -real [concat $spines $last_spines]]]
                continue
            }
        }
        lappend out $piece
    }
    return $out
}

proc shield_slot {net} {
    list [symmetric_piece $net $::outer_edge]
}

# Shield net of a half channel: the supply of the band its stubs come from
proc band_supply {band} {
    foreach entry [band_islands [lindex $::bands $band]] {
        if {[dict get [lindex $entry 0] kind] eq "p"} { return VDD }
    }
    return VSS
}

# Items of every half channel: guarded blocks, middle and local items
set items {}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach half {lower upper} {
        set key [list $c $half]
        if {![dict exists $uses $key]} { continue }
        set band [expr {$half eq "lower" ? $c - 1 : $c}]
        set shield [band_supply $band]
        lassign [half_items [dict get $uses $key] $shield $half] guarded middle local

        # a net that shields a block lands on its nearest shield
        set shields [lsort -unique [lmap block $guarded {lindex $block 0}]]
        set middle [lmap item $middle {
            if {[lindex $item 0 0] in $shields && [llength [lsearch -all -index 0 -not $item [lindex $item 0 0]]] == 0} {
                continue
            }
            set item
        }]
        dict set items $key [list $shield $guarded $middle $local]
    }
}

# Shared tracks. A net without a twin that runs in both halves of a channel
# gets one track between the halves, unless it shields a block there. The
# shared tracks are ordered so that no stub from below passes one from
# above: a net whose stub from below lies beside another net's stub from
# above must sit below it.
proc shared_order {nets lower upper} {
    set before {}
    foreach a $lower {
        lassign $a n x
        foreach b $upper {
            lassign $b m y
            if {$n ne $m && $n in $nets && $m in $nets && abs($x - $y) < 0.6} { dict set before [list $n $m] 1 }
        }
    }
    set order {}
    set left $nets
    while {[llength $left]} {
        set next ""
        foreach n $left {
            set free 1
            foreach m $left {
                if {[dict exists $before [list $m $n]]} { set free 0 }
            }
            if {$free} { set next $n; break }
        }
        if {$next eq ""} { return "" }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $order
}

set shared_items {}
for {set c 0} {$c < $channel_count} {incr c} {
    set lower_key [list $c lower]
    set upper_key [list $c upper]
    if {![dict exists $items $lower_key] || ![dict exists $items $upper_key]} { continue }
    set lower_uses [dict get $uses $lower_key]
    set upper_uses [dict get $uses $upper_key]
    set shields {}
    foreach key [list $lower_key $upper_key] {
        foreach block [lindex [dict get $items $key] 1] { lappend shields [lindex $block 0] }
    }
    set lower_nets [lsort -unique [lmap use $lower_uses {lindex $use 0}]]
    set upper_nets [lsort -unique [lmap use $upper_uses {lindex $use 0}]]
    set candidates {}
    foreach net $lower_nets {
        if {$net in $upper_nets && ![is_twin $net] && $net ni $guarded_nets && $net ni $shields} {
            lappend candidates $net
        }
    }
    set order [shared_order $candidates $lower_uses $upper_uses]
    while {$order eq "" && [llength $candidates]} {
        # drop a net that has spines of its own and try again
        set drop [lsearch -inline -glob [lmap net $candidates {expr {[spine_of $net left] ne "" ? $net : [continue]}}] *]
        if {$drop eq ""} { error "channel $c: no order of its shared tracks avoids crossing stubs" }
        set candidates [lsearch -all -inline -not -exact $candidates $drop]
        set order [shared_order $candidates $lower_uses $upper_uses]
    }
    if {[dict exists $shared $c]} {
        foreach net [dict get $shared $c] {
            if {$net ni $order} { error "channel $c: $net has no spine and cannot be shared" }
        }
    }
    foreach net $order {
        set xs {}
        foreach key [list $lower_key $upper_key] {
            foreach use [dict get $uses $key] {
                lassign $use name x
                if {$name eq $net} { lappend xs $x }
            }
            lassign [dict get $items $key] shield guarded middle local
            set middle [lmap item $middle {expr {[lindex $item 0 0] eq $net ? [continue] : $item}}]
            set local [lmap item $local {expr {[lindex $item 0 0] eq $net ? [continue] : $item}}]
            dict set items $key [list $shield $guarded $middle $local]
        }
        set reach [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        if {[spine_of $net left] ne "" || [symmetric_set $xs] || $reach < $local_reach} {
            dict lappend shared_items $c [list [symmetric_piece $net $reach]]
        } else {
            dict lappend shared_items $c [list [piece $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] {}]]
        }
    }
}

# A net with a spine on each side needs one track across the axis. Where
# it has none, its split tracks nearest the axis are joined.
proc is_split {item} {
    expr {[llength $item] == 2 && [lindex $item 0 0] eq [lindex $item 1 0] && ![is_twin [lindex $item 0 0]]}
}
foreach net $left_spines {
    if {[is_twin $net] || [spine_of $net right] eq ""} { continue }
    set crossing 0
    set best ""
    dict for {channel between} $shared_items {
        foreach item $between {
            foreach piece $item {
                lassign $piece name x1 x2
                if {$name eq $net && $x1 < 0 && $x2 > 0} { set crossing 1 }
            }
        }
    }
    dict for {key entry} $items {
        lassign $entry shield guarded middle local
        if {$net in [lmap block $guarded {lindex $block 0}]} { set crossing 1 }
        foreach item [concat $middle {*}[lmap block $guarded {lindex $block 1}]] {
            foreach piece $item {
                lassign $piece name x1 x2
                if {$name eq $net && $x1 < 0 && $x2 > 0} { set crossing 1 }
            }
        }
        for {set k 0} {$k < [llength $middle]} {incr k} {
            set item [lindex $middle $k]
            if {[is_split $item] && [lindex $item 0 0] eq $net} {
                set near [expr {-[lindex $item 0 2]}]
                if {$best eq "" || $near < [lindex $best 2]} { set best [list $key $k $near] }
            }
        }
    }
    if {$crossing} { continue }
    if {$best eq ""} { error "$net has spines on both sides and no track between them" }
    lassign $best key k near
    lassign [dict get $items $key] shield guarded middle local
    lset middle $k [list [symmetric_piece $net $near]]
    dict set items $key [list $shield $guarded $middle $local]
}

# Slots of one channel from the bottom up
proc channel_slots {channel} {
    set halves {}
    foreach half {lower upper} {
        set key [list $channel $half]
        if {![dict exists $::items $key]} { lappend halves {}; continue }
        lassign [dict get $::items $key] shield guarded middle local
        set near {}
        foreach block $guarded {
            lassign $block net slots
            if {![llength $near] || [lindex $near end] ne [shield_slot $net]} {
                lappend near [shield_slot $net]
            }
            foreach slot $slots { lappend near $slot }
            lappend near [shield_slot $net]
        }
        set slots [concat $near [pack $middle] [pack $local]]
        if {$half eq "upper"} { set slots [lreverse $slots] }
        lappend halves $slots
    }
    set between [expr {[dict exists $::shared_items $channel] ? [dict get $::shared_items $channel] : {}}]
    set all [concat [lindex $halves 0] $between [lindex $halves 1]]

    # a local track never lies next to a twin track: a quiet line goes
    # between; a net's track next to an equal one is drawn once
    set out {}
    foreach slot $all {
        if {[llength $out]} {
            set kinds [lsort [list [slot_kind [lindex $out end]] [slot_kind $slot]]]
            if {$kinds eq {local twin}} { lappend out [shield_slot $::quiet_shield] }
            if {[kept_apart [lindex $out end] $slot]} { lappend out {} }
        }
        if {[llength $out]} {
            set joined [joined_slot [lindex $out end] $slot]
            if {$joined ne ""} {
                lset out end $joined
                continue
            }
        }
        lappend out $slot
    }
    return $out
}

# Metal3 spacing: wider next to a track over 0.39 um
proc slot_space {first second} {
    expr {max($first, $second) > 0.39 ? $::wide_space : $::track_space}
}

proc track_slot_width {slot} {
    set w $::track_width
    foreach piece $slot {
        set w [expr {max($w, [net_width [lindex $piece 0] $::track_width])}]
    }
    return $w
}

set channel_slot {}
set channel_height {}
for {set c 0} {$c < $channel_count} {incr c} {
    set slots [channel_slots $c]
    dict set channel_slot $c $slots
    if {[info exists ::env(CORE_DEBUG)]} {
        puts "channel $c: [lmap slot $slots {lsort -unique [lmap piece $slot {lindex $piece 0}]}]"
    }
    set h [expr {2 * $channel_margin}]
    set last ""
    foreach slot $slots {
        set w [track_slot_width $slot]
        if {$last ne ""} { set h [expr {$h + [slot_space $last $w]}] }
        set h [expr {$h + $w}]
        set last $w
    }
    lappend channel_height $h
}

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
set band_y {}
set channel_y {}
set y 0.0
for {set c 0} {$c < $channel_count} {incr c} {
    lappend channel_y $y
    set y [expr {$y + [lindex $channel_height $c]}]
    if {$c < $band_count} {
        lappend band_y $y
        puts "band $c: [format %.1f $y] to [format %.1f [expr {$y + [lindex $band_height $c]}]] um"
        set y [expr {$y + [lindex $band_height $c]}]
    }
}

# track of each piece: {channel half net} -> list of {y x1 x2}
set track_at {}
for {set c 0} {$c < $channel_count} {incr c} {
    set ty [expr {[lindex $channel_y $c] + $channel_margin}]
    set last ""
    foreach slot [dict get $channel_slot $c] {
        set w [track_slot_width $slot]
        if {$last ne ""} { set ty [expr {$ty + [slot_space $last $w]}] }
        set last $w
        set centre [expr {$ty + $w / 2.0}]
        foreach piece $slot {
            lassign $piece net x1 x2 spines
            dict lappend track_at [list $c $net] [list $centre $x1 $x2 $spines $w]
        }
        set ty [expr {$ty + $w}]
    }
}
puts "channel heights: [lmap h $channel_height {format %.2f $h}]"

# Track of a terminal: the piece of its net in its channel that covers it,
# nearest the terminal's own band
proc track_for {terminal} {
    lassign $terminal band net x dy direction
    lassign [channel_key $terminal] channel half
    set best ""
    foreach entry [dict get $::track_at [list $channel $net]] {
        lassign $entry ty x1 x2
        if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} { continue }
        if {$best eq "" || ($half eq "lower" ? $ty < $best : $ty > $best)} { set best $ty }
    }
    if {$best eq ""} { error "no track of $net covers x = $x in channel $channel" }
    return $best
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
set bodies {}
set cap_boxes {}
set half_stub [expr {$stub_width / 2.0}]
foreach step $plan_draw {
    set args [lassign $step kind band]
    set base [lindex $band_y $band]
    switch $kind {
        mos {
            lassign $args name size type orient x dy drain source gate jumper
            place $name $type [unit_params $size $orient] $x [expr {$base + $dy}]
            foreach point [list $drain $source] {
                lassign $point px py
                via via1 $px [expr {$base + $py}]
            }
            lassign $gate gx gy gvy
            set h [expr {$via_size / 2.0}]
            rect metal1 [expr {$gx - $h}] [expr {$base + $gy}] [expr {$gx + $h}] [expr {$base + $gvy}]
            via via1 $gx [expr {$base + $gvy}]
            if {$jumper ne ""} {
                lassign $jumper jx jy
                rect metal2 [expr {$jx - $half_stub}] [expr {$base + $jy}] [expr {$jx + $half_stub}] [expr {$base + $gvy}]
                rect metal2 [expr {min($jx - $half_stub, $gx - $h)}] [expr {$base + $gvy - $h}] \
                            [expr {max($jx + $half_stub, $gx + $h)}] [expr {$base + $gvy + $h}]
            }
        }
        bar {
            lassign $args name orient x dy first second label body_dy
            place $name r [unit_params $name $orient] $x [expr {$base + $dy}]
            lassign [extent $name $orient] w
            lappend bodies [list $label $first $second [expr {$x + $w / 2.0}] [expr {$base + $body_dy}]]
        }
        via1 {
            lassign $args x dy
            via via1 $x [expr {$base + $dy}]
        }
        joint {
            lassign $args x1 x2 dy node
            set yy [expr {$base + $dy}]
            rect metal1 $x1 [expr {$yy - 0.15}] $x2 [expr {$yy + 0.15}]
            box values [snap [expr {($x1 + $x2) / 2.0}]] [snap $yy] [snap [expr {($x1 + $x2) / 2.0}]] [snap $yy]
            label $node c metal1
        }
        cap {
            lassign $args name flip x dy bx tx
            set y1 [expr {$base + $dy}]
            set params [unit_params $name normal]
            set inst [place $name c $params $x $y1]
            if {$flip} {
                select cell $inst
                sideways
                select clear
            }
            lassign [extent $name normal] w h
            set x2 [expr {$x + $w}]
            set y2 [expr {$y1 + $h}]
            lappend cap_boxes [list $x [expr {$y1 - $cap_tab}] $x2 $y2]

            # an array's plates are joined here: Metal5 under the whole
            # array, a TopMetal1 strap through each row and one down the
            # outer column
            set nx [dict get $params nx]
            set ny [dict get $params ny]
            if {$nx * $ny > 1} {
                rect metal5 $x $y1 $x2 $y2
                set pitch_x [expr {$w / $nx}]
                set pitch_y [expr {$h / $ny}]
                set cx [expr {$flip ? $x2 - $pitch_x / 2.0 : $x + $pitch_x / 2.0}]
                for {set row 0} {$row < $ny} {incr row} {
                    set cy [expr {$y1 + ($row + 0.5) * $pitch_y}]
                    rect metal6 [expr {$x + $pitch_x / 2.0}] [expr {$cy - 1.0}] [expr {$x2 - $pitch_x / 2.0}] [expr {$cy + 1.0}]
                }
                rect metal6 [expr {$cx - 1.0}] [expr {$y1 + $pitch_y / 2.0}] [expr {$cx + 1.0}] [expr {$y2 - $pitch_y / 2.0}]
            }
            rect metal5 [expr {$bx - 1.0}] [expr {$y1 + 1.0}] [expr {$bx + 1.0}] [expr {$y1 - $cap_via - 0.4}]
            via via4 $bx [expr {$y1 - $cap_via}] 0.6
            rect metal6 [expr {$tx - 1.0}] [expr {$y1 + 4.0}] [expr {$tx + 1.0}] [expr {$y1 - 2.3}]
            via via5 $tx [expr {$y1 - 1.4}] 1.2
            rect metal5 [expr {$tx - 1.0}] [expr {$y1 - 0.8}] [expr {$tx + 1.0}] [expr {$y1 - $cap_via - 0.4}]
            via via4 $tx [expr {$y1 - $cap_via}] 0.6
        }
    }
}

# Guard rings: substrate taps around NMOS and resistors, n-well taps (and
# the well itself) around PMOS, Metal1 all the way round, and a Metal2
# strap with a via every micron down each side
foreach ring $rings {
    lassign $ring lower upper kind well group side x1 x2
    set inset [expr {$kind eq "p" ? $well_margin : 0.0}]
    set a1 [expr {$x1 + $inset}]
    set a2 [expr {$x2 - $inset}]
    set b1 [expr {[lindex $band_y $lower] + $inset}]
    set b2 [expr {[lindex $band_y $upper] + [lindex $band_height $upper] - $inset}]
    set w $ring_width
    set inner [expr {($w - 0.34) / 2.0}]
    set diff [expr {$kind eq "p" ? "hvntap" : "hvptap"}]
    set tap [expr {$kind eq "p" ? "hvntapc" : "hvptapc"}]
    foreach layer [list $diff metal1 $tap] offset [list 0.0 0.0 $inner] {
        set c1 [expr {$a1 + $offset}]
        set d1 [expr {$b1 + $offset}]
        set c2 [expr {$a2 - $offset}]
        set d2 [expr {$b2 - $offset}]
        set t [expr {$w - 2 * $offset}]
        rect $layer $c1 $d1 $c2 [expr {$d1 + $t}]
        rect $layer $c1 [expr {$d2 - $t}] $c2 $d2
        rect $layer $c1 $d1 [expr {$c1 + $t}] $d2
        rect $layer [expr {$c2 - $t}] $d1 $c2 $d2
    }
    if {$kind eq "p"} {
        set m $well_margin
        rect nwell [expr {$a1 - $m}] [expr {$b1 - $m}] [expr {$a2 + $m}] [expr {$b2 + $m}]
    }
    foreach sx [list [expr {$a1 + $w / 2.0}] [expr {$a2 - $w / 2.0}]] {
        rect metal2 [expr {$sx - $w / 2.0}] $b1 [expr {$sx + $w / 2.0}] $b2
        set count [expr {int(floor(($b2 - $b1 - $w) / $ring_via_pitch))}]
        for {set k 0} {$k <= $count} {incr k} {
            via via1 $sx [expr {$b1 + $w / 2.0 + $k * ($b2 - $b1 - $w) / max(1, $count)}]
        }
    }
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# stubs
set landings {}
foreach t $plan_terminals {
    lassign $t band net x dy direction
    set y [expr {[lindex $band_y $band] + $dy}]
    set ty [track_for $t]
    if {$direction in {up4 down4}} {
        set half [expr {max(0.6, [net_width $net 0.0]) / 2.0}]
        set cover [expr {$direction eq "down4" ? 0.3 : -0.3}]
        rect metal4 [expr {$x - $half}] [expr {$y + $cover}] [expr {$x + $half}] $ty
        via via3 $x $ty [expr {2 * $half}] [expr {max($via_size, min(2 * $half, [net_width $net $track_width]))}]
    } else {
        rect metal2 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] $ty
        dict lappend landings [list $net $ty] $x
    }
}

# Stubs that land on one track from both sides within a via's reach of
# each other share one Via2 region, so no two cuts come too close.
dict for {key xs} $landings {
    lassign $key net ty
    set xs [lsort -real $xs]
    set group [list [lindex $xs 0]]
    foreach x [concat [lrange $xs 1 end] [list ""]] {
        if {$x ne "" && $x - [lindex $group end] < 0.6} {
            lappend group $x
            continue
        }
        set low [lindex $group 0]
        set high [lindex $group end]
        via via2 [expr {($low + $high) / 2.0}] $ty [expr {$high - $low + $via_size}] $via_size
        set group [list $x]
    }
}

# tracks, and the spines they join
set spine_y {}
dict for {key entries} $track_at {
    lassign $key channel net
    foreach entry $entries {
        lassign $entry ty x1 x2 spines w
        set h [expr {$w / 2.0}]
        rect metal3 [expr {$x1 - 0.2}] [expr {$ty - $h}] [expr {$x2 + 0.2}] [expr {$ty + $h}]
        foreach sx $spines {
            set sw [net_width $net $spine_width]
            via via3 $sx $ty [expr {max($sw, $via_size)}] [expr {max($w, $via_size)}]
            dict lappend spine_y [list $net $sx] $ty
        }

        # via pads that stand out of a narrow track close to each other are
        # joined, so that no notch is left between them
        if {$w < $via_size} {
            set pads [concat $spines [expr {[dict exists $landings [list $net $ty]] ? [dict get $landings [list $net $ty]] : {}}]]
            set pads [lsort -real [lmap x $pads {expr {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 ? $x : [continue]}}]]
            set half_pad [expr {$via_size / 2.0}]
            foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
                if {$b - $a < 2 * $via_size + 0.25} {
                    rect metal3 [expr {$a - $half_pad}] [expr {$ty - $half_pad}] [expr {$b + $half_pad}] [expr {$ty + $half_pad}]
                }
            }
        }
    }
}

# spines; a port's spine runs on to the nearer of the cell's lower and
# upper edges, where its pin is
set bottom_y [expr {-$pin_drop}]
set top_y [expr {[lindex $band_y end] + [lindex $band_height end] + $pin_drop}]
set pin_at {}
dict for {key ys} $spine_y {
    lassign $key net sx
    set w [net_width $net $spine_width]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in $ports} {
        if {$top_y - $high < $low - $bottom_y} {
            set high $top_y
            dict set pin_at $net [expr {$top_y - $w}]
        } else {
            set low $bottom_y
            dict set pin_at $net $bottom_y
        }
    }
    foreach keep $cap_boxes {
        lassign $keep cx1 cy1 cx2 cy2
        if {$sx + $w / 2.0 > $cx1 - 1.0 && $sx - $w / 2.0 < $cx2 + 1.0 && $high > $cy1 && $low < $cy2} {
            error "spine of $net at x = $sx runs under a capacitor"
        }
    }
    rect metal4 [expr {$sx - $w / 2.0}] $low [expr {$sx + $w / 2.0}] $high
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set index 0
foreach net $ports {
    incr index
    set found 0
    foreach side {left right} {
        set sx [spine_of $net $side]
        if {$sx eq "" || ![dict exists $spine_y [list $net $sx]]} { continue }
        set w [net_width $net $spine_width]
        set y [dict get $pin_at $net]
        box values [snap [expr {$sx - $w / 2.0}]] [snap $y] [snap [expr {$sx + $w / 2.0}]] [snap [expr {$y + $w}]]
        label $net c metal4
        port make $index
        set found 1
    }
    if {!$found} { error "port $net has no spine" }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "core box [format %.2f $bx1] [format %.2f $by1] [format %.2f $bx2] [format %.2f $by2],\
 [format %.1f [expr {$bx2 - $bx1}]] um by [format %.1f [expr {$by2 - $by1}]] um"
puts "spines on the left, outward: $left_spines"
puts "tracks shared by both halves of a channel: [lmap {channel items} $shared_items {list $channel [lmap item $items {lindex $item 0 0}]}]"
puts "spines near the axis: [lmap net $centre_spines {list $net [format %.2f [spine_of $net left]]}]"
file mkdir build/layout
cd build/layout
set handle [open bodies.txt w]
foreach body $bodies {
    lassign $body label first second x y
    puts $handle "$label $first $second [format %.3f $x] [format %.3f $y]"
}
close $handle
writeall force
gds write core_magic.gds
lef write core.lef
cd ../..

} message]} {
    puts "core.tcl: error: $message"
    puts $errorInfo
    exit 1
}
puts "core.tcl: done"
quit -noprompt
