# Reference cell layout, drawn from the fixed tables in sizing/reference.py
set top leith_rail_ref
source [file join [file dirname [info script]] common.tcl]

# devices as the schematic holds them
set export {
import json
from sizing import reference
from sizing.reference import REF_MOS, REF_RES, REF_PNP, RES_W
mos = {row[0][1:]: dict(zip(["drain", "gate", "source", "body", "model", "w", "l", "count"], row[1:]))
       for row in REF_MOS}
res = [dict(zip(["name", "first", "last", "length", "count"], row)) for row in REF_RES]
pnp = [dict(zip(["name", "collector", "base", "emitter"], row)) for row in REF_PNP]
mim = [dict(zip(["name", "top", "bottom", "side"], row)) for row in getattr(reference, "REF_MIM", [])]
print(json.dumps({"mos": mos, "res": res, "pnp": pnp, "mim": mim, "res_w": RES_W}))
}
set python python3
if {[info exists env(PYTHON)]} {set python $env(PYTHON)}
set tables [json::json2dict [exec $python -c $export]]
set mos [dict get $tables mos]

proc units_of {args} {
    global mos
    set units {}
    foreach name $args {
        if {[dict exists $mos $name]} {lappend units {*}[lrepeat [dict get $mos $name count] $name]}
    }
    return $units
}

# devices of a model whose gate, source and size match a given device's, in table order
proc alike {model_name net terminal} {
    global mos
    set template [dict get $mos $model_name]
    set names {}
    dict for {name row} $mos {
        if {[dict get $row $terminal] eq $net && [dict get $row model] eq [dict get $template model]
                && [dict get $row w] == [dict get $template w] && [dict get $row l] == [dict get $template l]} {
            lappend names $name
        }
    }
    return $names
}

# A gap goes wherever the model or the body changes along a row.
proc grouped {kinds} {
    global mos
    set result {}
    set previous {}
    foreach kind $kinds {
        if {$kind eq "|"} {
            if {[lindex $result end] ne "|"} {lappend result |}
            set previous {}
            continue
        }
        set row [dict get $mos [lindex [split $kind :] end]]
        set key [list [dict get $row model] [dict get $row body]]
        if {$previous ne "" && $key ne $previous && [lindex $result end] ne "|"} {lappend result |}
        lappend result $kind
        set previous $key
    }
    return $result
}

# Rows, left to right. D:NAME is a dummy of NAME's size and | a gap between groups; models
# and well nets change only across a gap. Every n-well group holds a unit tied to its body.

# Trim units in four rows of ten between end dummies. Each row is mirrored about its middle
# but for the middle pair, which alternates from row to row, so every bit and the trim
# mirror's diode centre on the array; bit 0's one unit and a dummy share its middle.
set trim1_row {MTD MD4 MD3 MD4 MD2 MD1 MD4 MD3 MD4 MTD}
set trim2_row {MTD MD4 MD3 MD4 MD0 MD2 MD4 MD3 MD4 MTD}
set trim3_row {MTD MD4 MD3 MD4 MD2 D:MD4 MD4 MD3 MD4 MTD}
set trim4_row {MTD MD4 MD3 MD4 MD1 MD2 MD4 MD3 MD4 MTD}
foreach index {1 2 3 4} {
    set trim${index}_row [grouped [concat D:MD4 [set trim${index}_row] D:MD4]]
}

# The pg mirrors in four rows between end dummies: the multiplier pair interleaved in the two
# middle rows, crossed between them, the output source over both ends of every row, and the
# stage sources between
set pair {}
for {set index 0} {$index < [dict get $mos MG1 count] / 4} {incr index} {lappend pair MG1 MG2 MG2 MG1}
set crossed [string map {MG1 MG2 MG2 MG1} $pair]
lassign [lsearch -all -inline -regexp [alike MG1 pg gate] {^M(C\d+|Q)$}] \
    first second third fourth fifth sixth seventh
set output [units_of MU]
set outer [expr {[llength $output] * 3 / 16}]
set inner [expr {[llength $output] / 16}]
set ends {}
foreach count [list $outer $inner $inner $outer] {
    foreach side {left right} {
        lappend ends [lrange $output 0 $count-1]
        set output [lrange $output $count end]
    }
}
set middles [list [units_of $first $second] [concat [units_of $third] $pair [units_of $fourth]] \
    [concat [units_of $fifth] $crossed [units_of $sixth]] [units_of $seventh]]
foreach index {1 2 3 4} {left right} $ends middle $middles {
    set source${index}_row [grouped [concat D:MG1 $left $middle $right D:MG1]]
}

# Multiplier sinks: the four diode units spread among the sixteen
set sink_row {D:MG4}
set sinks [expr {[dict get $mos MG3 count] + [dict get $mos MG4 count]}]
set spacing [expr {$sinks / [dict get $mos MG3 count]}]
for {set index 0} {$index < $sinks} {incr index} {
    lappend sink_row [expr {$index % $spacing == $spacing / 2 ? "MG3" : "MG4"}]
}
lappend sink_row D:MG4
set sink_row [grouped $sink_row]

# Level shift stages, each input beside its follower and diode
set stage_row {}
for {set index 1} {[dict exists $mos MO$index]} {incr index} {
    lappend stage_row | {*}[grouped [units_of MT$index MI$index MO$index]]
}
set stage_row [lrange $stage_row 1 end]

# Devices of no matched group: the switches and other nfets first, then pfets on a shared vdd
# well (cascodes, start-up), and last any on wells of their own
set placed_names {}
foreach name {trim1 trim2 trim3 trim4 source1 source2 source3 source4 sink stage} {
    foreach kind [set ${name}_row] {lappend placed_names [lindex [split $kind :] end]}
}
set spare_n {}
set spare_p {}
set spare_other {}
foreach model {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt} {
    dict for {name row} $mos {
        if {$name in $placed_names || [dict get $row model] ne $model} continue
        if {[string match nfet* $model]} {
            lappend spare_n {*}[units_of $name]
        } elseif {$model eq "pfet_01v8" && [dict get $row body] eq "vdd"} {
            lappend spare_p {*}[units_of $name]
        } else {
            lappend spare_other {*}[units_of $name] |
        }
        lappend placed_names $name
    }
}
dict for {name row} $mos {
    if {$name ni $placed_names} {error "$name: [dict get $row model] has no place in a row"}
}
# a unit with its source on vdd leads, to tie the shared well
set lead [lsearch -inline [lmap kind $spare_p {expr {[dict get $mos $kind source] eq "vdd" ? $kind : ""}}] ?*]
if {$lead eq ""} {
    set lead D:[lindex $spare_p 0]
} else {
    set spare_p [lreplace $spare_p [lsearch -exact $spare_p $lead] [lsearch -exact $spare_p $lead]]
}
set misc_row [grouped [concat $spare_n | $lead $spare_p | $spare_other]]
if {[lindex $misc_row end] eq "|"} {set misc_row [lrange $misc_row 0 end-1]}

# Stack, bottom up. A row sends its gates to the channel on its gate side and its strips to
# the other one. Between two rows a channel takes the strips of one and the gates of the other,
# which share few nets.
set stack {
    {band}
    {rail vss}
    {channel sink_strips}
    {row sink t}
    {channel stage_gates}
    {row stage b}
    {channel stage_strips}
    {row misc b}
    {channel misc_strips}
    {row source1 b}
    {channel source1_strips}
    {row source2 b}
    {channel source2_strips}
    {row source3 b}
    {channel source3_strips}
    {row source4 b}
    {channel source4_strips}
    {row trim1 b}
    {channel trim1_strips}
    {row trim2 b}
    {channel trim2_strips}
    {row trim3 b}
    {channel trim3_strips}
    {row trim4 b}
    {channel trim4_strips}
    {rail vdd}
}

# ports on the cell's edges, each on its net's track in the channel named
set edge_pins {
    trim[4] left stage_strips
    trim[3] left stage_strips
    trim[2] left stage_strips
    trim[1] left stage_strips
    trim[0] left stage_strips
    vref right stage_strips
}

# nets that leave the rows for the resistors and the pnp below the vss rail
set band_nets {}
foreach chain [dict get $tables res] {lappend band_nets [dict get $chain first]}
foreach device [dict get $tables pnp] {lappend band_nets [dict get $device base] [dict get $device emitter]}
set band_nets [lsort -unique $band_nets]

# wiring, in um
set rail_height 2.0
set track_width 0.32
set track_pitch 0.6
set channel_margin 0.6
set stub_width 0.23
set stub_clearance 0.42
set bridge_height 0.4
set spine_width 0.32
set spine_pitch 0.6
set pin_length 1.2
set group_gap 1.4
set band_gap 1.5

units microns
drc off
snap internal
load $top
box values 0 0 0 0

# drawing helpers
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

# Each kit cell is generated once and measured about its own origin, the centre of
# its guard ring: ring half sizes, strip centre and extent, gate contact height.
set devices [dict create]

proc device {model w l side} {
    global top devices
    set key [list $model $w $l $side]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 m 1 \
        topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    set ring [property FIXED_BBOX]
    select top cell
    set info [dict create name $name bbox [box values] half_x [lindex $ring 2] half_y [lindex $ring 3]]
    box values [grid [expr {$l / 2.0 + 0.01}]] [lindex $ring 1] [lindex $ring 2] [lindex $ring 3]
    select area metal1
    lassign [select bbox] x1 y1 x2 y2
    dict set info strip_x [middle $x1 $x2]
    dict set info strip_y1 $y1
    dict set info strip_y2 $y2
    box values -0.005 [lindex $ring 1] 0.005 [lindex $ring 3]
    select area metal1
    lassign [select bbox] x1 y1 x2 y2
    dict set info gate_y [middle $y1 $y2]
    select clear
    load $top
    dict set devices $key $info
    return $info
}

# A strip resistor: strip centres across, head contacts on the upper end
proc resistor {length count} {
    global top devices tables
    set w [dict get $tables res_w]
    set key [list res $length $count]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 scratch w $w l $length nx $count viagl 100
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    set ring [property FIXED_BBOX]
    select top cell
    set info [dict create name $name bbox [box values] half_x [lindex $ring 2] half_y [lindex $ring 3]]
    box values [lindex $ring 0] -0.005 [lindex $ring 2] 0.005
    select area xpolyres
    lassign [select bbox] x1 y1 x2 y2
    dict set info first_x [expr {$x1 + $w / 2}]
    dict set info pitch [expr {($x2 - $x1 - $w) / ($count - 1)}]
    box values [lindex $ring 0] 0 [lindex $ring 2] [expr {[lindex $ring 3] - 0.2}]
    select area xpolycontact
    lassign [select bbox] x1 y1 x2 y2
    dict set info head_y1 $y1
    dict set info head_y2 $y2
    select clear
    load $top
    dict set devices $key $info
    return $info
}

# A MIM: its bounding box and capm extent about its own origin
proc capacitor {side} {
    global top devices
    set key [list mim $side]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}

    box values 0 0 0 0
    # The generator stops a side at 30 um, which is its own bound and not a rule of the kit's.
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $side l $side wmax $side lmax $side
    set name [instance list celldef scratch]
    select cell scratch
    delete

    load $name
    select top cell
    set info [dict create name $name bbox [box values]]
    select area capm
    dict set info capm [select bbox]
    select clear
    load $top
    dict set devices $key $info
    return $info
}

proc unit_info {kind side} {
    global mos
    set name [lindex [split $kind :] end]
    set row [dict get $mos $name]
    return [device [dict get $row model] [dict get $row w] [dict get $row l] $side]
}

proc edge {info side} {
    return [lindex [dict get $info bbox] [dict get {left 0 bottom 1 right 2 top 3} $side]]
}

# Unit centres across a row from its left bbox edge: units abut on their guard rings,
# groups keep the gap between their bboxes. Each centre comes with the index of its group.
proc row_layout {units side left} {
    global group_gap
    set centres {}
    set previous {}
    set gap 0
    set group 0
    foreach kind $units {
        if {$kind eq "|"} {
            set gap 1
            incr group
            continue
        }
        set info [unit_info $kind $side]
        if {$previous eq ""} {
            set x [expr {$left - [edge $info left]}]
        } elseif {$gap} {
            set x [expr {$x + [edge $previous right] + $group_gap - [edge $info left]}]
        } else {
            set x [expr {$x + [dict get $previous half_x] + [dict get $info half_x]}]
        }
        lappend centres [list $kind [grid $x] $group]
        set previous $info
        set gap 0
    }
    return [list $centres [expr {$x + [edge $previous right] - $left}]]
}

# each schematic device drawn as its count of units
foreach name [dict keys $mos] {set placed($name) 0}
foreach entry $stack {
    if {[lindex $entry 0] ne "row"} continue
    foreach kind [set [lindex $entry 1]_row] {
        if {[info exists placed($kind)]} {incr placed($kind)}
    }
}
foreach name [dict keys $mos] {
    if {$placed($name) != [dict get $mos $name count]} {
        error "$name: $placed($name) units drawn, [dict get $mos $name count] in the schematic"
    }
}

# An n-well group is one merged well; without a unit whose strip or dummy ties it to its
# body, the well would float.
foreach entry $stack {
    if {[lindex $entry 0] ne "row"} continue
    foreach group [split [join [set [lindex $entry 1]_row] " "] |] {
        set wells {}
        set tied 0
        foreach kind $group {
            set row [dict get $mos [lindex [split $kind :] end]]
            if {![string match pfet* [dict get $row model]]} continue
            lappend wells [dict get $row body]
            if {[string match D:* $kind] || [dict get $row body] in [list [dict get $row drain] [dict get $row source]]} {
                set tied 1
            }
        }
        if {[llength $wells] && ([llength [lsort -unique $wells]] > 1 || !$tied)} {
            error "n-well group {$group} is untied or holds two bodies"
        }
    }
}

# Each row's gate and strip channels, with the side of the channel the row is on, and
# the rail beside each outer channel
set rows {}
for {set index 0} {$index < [llength $stack]} {incr index} {
    lassign [lindex $stack $index] kind name side align
    if {$kind ne "row"} continue
    lappend rows $name
    set row_side($name) $side
    set row_align($name) [expr {$align eq "" ? "left" : $align}]
    set channel_below($name) [lindex $stack [expr {$index - 1}] 1]
    set channel_above($name) [lindex $stack [expr {$index + 1}] 1]
}
set channels {}
for {set index 0} {$index < [llength $stack]} {incr index} {
    lassign [lindex $stack $index] kind name
    if {$kind ne "channel"} continue
    lappend channels $name
    foreach neighbour [list [lindex $stack [expr {$index - 1}]] [lindex $stack [expr {$index + 1}]]] {
        if {[lindex $neighbour 0] eq "rail"} {set rail_beside($name) [lindex $neighbour 1]}
    }
}
foreach name $rows {
    if {$row_side($name) eq "b"} {
        set gate_channel($name) [list $channel_below($name) above]
        set strip_channel($name) [list $channel_above($name) below]
    } else {
        set gate_channel($name) [list $channel_above($name) below]
        set strip_channel($name) [list $channel_below($name) above]
    }
}

# unit positions in each row
foreach name $rows {
    lassign [row_layout [set ${name}_row] $row_side($name) 0] row_centres($name) row_width($name)
}

# terminals of each net
foreach name $rows {
    foreach entry $row_centres($name) {
        set kind [lindex $entry 0]
        if {[string match D:* $kind]} continue
        foreach terminal {drain gate source} {
            set net [dict get $mos $kind $terminal]
            if {![info exists uses($net)]} {set uses($net) 0}
            incr uses($net)
        }
    }
}

# A net made only of two facing strips of abutting units, as inside a series chain, is
# bridged across their guard rings on metal1 and needs no track.
set bridges {}
foreach name $rows {
    set previous {}
    foreach entry $row_centres($name) {
        lassign $entry kind x group
        if {$previous ne "" && [lindex $previous 2] == $group
                && ![string match D:* $kind] && ![string match D:* [lindex $previous 0]]} {
            set net [dict get $mos [lindex $previous 0] drain]
            if {$net eq [dict get $mos $kind source] && $uses($net) == 2} {
                lappend bridges [list $name $net [lindex $previous 0] [lindex $previous 1] $kind $x]
                set bridged($name.[lindex $previous 1].drain) 1
                set bridged($name.$x.source) 1
            }
        }
        set previous $entry
    }
}

# Terminals and the channel each one reaches, x from the row's left edge. A dummy ties
# every terminal to its guard ring, which its source strip joins to the body net.
foreach name $rows {
    set row_terminals($name) {}
    foreach entry $row_centres($name) {
        lassign $entry kind x
        set info [unit_info $kind $row_side($name)]
        set unit [dict get $mos [lindex [split $kind :] end]]
        set strip_y [middle [dict get $info strip_y1] [dict get $info strip_y2]]
        set strips [list source [expr {$x - [dict get $info strip_x]}] drain [expr {$x + [dict get $info strip_x]}]]
        if {[string match D:* $kind]} {
            lappend row_terminals($name) [list [dict get $unit body] [dict get $strips source] $strip_y {*}$strip_channel($name)]
            continue
        }
        foreach {terminal strip_x} $strips {
            if {[info exists bridged($name.$x.$terminal)]} continue
            lappend row_terminals($name) [list [dict get $unit $terminal] $strip_x $strip_y {*}$strip_channel($name)]
        }
        lappend row_terminals($name) [list [dict get $unit gate] $x [dict get $info gate_y] {*}$gate_channel($name)]
    }
}

# every net has a place in the track and spine orders
set net_order {}
foreach name $rows {
    foreach terminal $row_terminals($name) {lappend net_order [lindex $terminal 0]}
}
set net_order [lsort -dictionary -unique [concat $net_order $band_nets]]
set spine_order $net_order

# Tracks top down: nets of the row above only, nets of both rows, nets of the row below
# only. Stubs from the two rows into shared tracks may meet in one column, so the shared
# tracks take the first order in which no stub crosses another net's. Rail nets in a
# channel beside their rail go straight to it. Rows not yet placed are left out.
proc stubs_cross {terminals order} {
    global stub_clearance
    set rank [dict create]
    foreach net $order {dict set rank $net [dict size $rank]}
    foreach below $terminals {
        lassign $below net_below x_below from
        if {$from ne "below"} continue
        foreach above $terminals {
            lassign $above net_above x_above from
            if {$from ne "above" || $net_above eq $net_below} continue
            if {abs($x_above - $x_below) < $stub_clearance
                    && [dict get $rank $net_above] >= [dict get $rank $net_below]} {
                return 1
            }
        }
    }
    return 0
}

proc track_order {channel} {
    global rows row_terminals row_offset rail_beside net_order
    set terminals {}
    set sides [dict create]
    foreach row $rows {
        if {![info exists row_offset($row)]} continue
        foreach terminal $row_terminals($row) {
            lassign $terminal net x y into from
            if {$into ne $channel} continue
            if {[info exists rail_beside($channel)] && $rail_beside($channel) eq $net} continue
            lappend terminals [list $net [expr {$row_offset($row) + $x}] $from]
            dict lappend sides $net $from
        }
    }
    foreach group {above both below} {set members($group) {}}
    foreach net $net_order {
        if {![dict exists $sides $net]} continue
        set from [lsort -unique [dict get $sides $net]]
        lappend members([expr {[llength $from] > 1 ? "both" : $from}]) $net
    }
    if {[llength $members(both)] > 5} {error "$channel: [llength $members(both)] nets reach it from both rows"}
    foreach shared [permutations $members(both)] {
        set order [concat $members(above) $shared $members(below)]
        if {![stubs_cross $terminals $order]} {return [list 1 $order]}
    }
    return {0 {}}
}

# Rows placed bottom up, each at the nearest offset from its side of the region, on
# the grid, at which the channel it shares with the row below has a track order.
set widest [tcl::mathfunc::max {*}[lmap name $rows {set row_width($name)}]]
set region_width 0
foreach name $rows {
    set start [expr {$row_align($name) eq "right" ? [grid [expr {$widest - $row_width($name)}]] : 0}]
    set candidates {}
    for {set step 0} {$step <= 200} {incr step} {
        foreach offset [list [expr {$start - 0.05 * $step}] [expr {$start + 0.05 * $step}]] {
            if {$offset >= 0} {lappend candidates [grid $offset]}
        }
    }
    foreach offset $candidates {
        set row_offset($name) $offset
        if {[lindex [track_order $channel_below($name)] 0]} break
        unset row_offset($name)
    }
    if {![info exists row_offset($name)]} {error "$name: no place keeps the stubs in $channel_below($name) apart"}
    set region_width [expr {max($region_width, $row_offset($name) + $row_width($name))}]
}
foreach channel $channels {
    set channel_tracks($channel) [lindex [track_order $channel] 1]
}

# Band under the vss rail: the resistor blocks turned to lie along it, the pnp, the MIMs.
# A block's strips run left to right; strip 0 is its upper dummy.
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W0p68L0p68
set band_x 0
set band_height 0
foreach chain [dict get $tables res] {
    set info [resistor [dict get $chain length] [expr {[dict get $chain count] + 2}]]
    lassign [dict get $info bbox] u1 v1 u2 v2
    lappend blocks [list $chain $info $band_x]
    set band_x [expr {$band_x + $v2 - $v1 + $band_gap}]
    set band_height [expr {max($band_height, $u2 - $u1)}]
}
set pnp_x $band_x
set pnp_size 3.98
set band_x [expr {$band_x + $pnp_size + $band_gap}]
set band_height [expr {$band_height + 0.6}]
set band_width $band_x

# MIMs in the top right corner, beside the narrower source and trim rows, stacked down from
# the largest. Each sits 1.5 um right of the one above, so that the drops from their top
# plates pass clear of each other.
set mim_left 0
foreach name $rows {
    if {[regexp {^(source|trim)\d} $name]} {set mim_left [expr {max($mim_left, $row_offset($name) + $row_width($name))}]}
}
set mim_left [expr {$mim_left + 3.0}]
set mim_x $mim_left
set mims {}
set shift 0
set previous_width {}
foreach sized [lsort -real -decreasing -index 1 [lmap device [dict get $tables mim] {list $device [dict get $device side]}]] {
    set device [lindex $sized 0]
    set info [capacitor [dict get $device side]]
    lassign [dict get $info bbox] x1 y1 x2 y2
    if {$previous_width ne "" && $x2 - $x1 + 1.5 > $previous_width - 3.0} {
        error "[dict get $device name]: too wide to stack under the MIM above"
    }
    lappend mims [list $device $info [expr {$mim_left + $shift}]]
    set mim_x [expr {max($mim_x, $mim_left + $shift + $x2 - $x1 + 1.6)}]
    set previous_width [expr {$x2 - $x1}]
    set shift [expr {$shift + 1.5}]
}

set band_tracks [lsort -dictionary $band_nets]
set band_channel [expr {2 * $channel_margin + [llength $band_tracks] * $track_pitch}]

# Nets on more than one channel, and rail and band nets on any, get a spine beside the
# region, on the side that holds most of their terminals; vss has one in any case.
foreach channel [array names channel_tracks] {
    foreach net $channel_tracks($channel) {lappend channels_of($net) $channel}
}
foreach name $rows {
    foreach terminal $row_terminals($name) {
        lassign $terminal net x
        lappend terminal_x($net) [expr {$row_offset($name) + $x}]
    }
}
set spined [list vss {*}$band_nets]
foreach net [array names channels_of] {
    if {$net ni $spined && ($net eq "vdd" || [llength $channels_of($net)] > 1)} {lappend spined $net}
}
set spines(left) {}
set spines(right) {}
foreach net $spine_order {
    if {$net ni $spined} continue
    if {![info exists terminal_x($net)]} {set terminal_x($net) 0}
    set mean [expr {[tcl::mathop::+ {*}$terminal_x($net)] / [llength $terminal_x($net)]}]
    lappend spines([expr {$mean < $region_width / 2 ? "left" : "right"}]) $net
}

set x [expr {0.6 + $pin_length}]
foreach net [lreverse $spines(left)] {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set region_left [grid [expr {$x - $spine_pitch + 1.0}]]
set region_right [expr {$region_left + max($region_width, $band_width, $mim_x)}]
set x [expr {$region_right + 1.0}]
foreach net $spines(right) {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set cell_width [grid [expr {$x - $spine_pitch + 1.0 + $pin_length}]]

# heights
set y 0
foreach entry $stack {
    switch [lindex $entry 0] {
        band {
            set track_y [expr {$y + $band_channel - $channel_margin - $track_pitch / 2}]
            foreach net $band_tracks {
                set track_at(band.$net) [grid $track_y]
                set track_y [expr {$track_y - $track_pitch}]
            }
            set band_bottom [grid [expr {$y + $band_channel}]]
            set y [expr {$band_bottom + $band_height - $rail_height / 2}]
        }
        rail {
            set rail_y([lindex $entry 1]) [expr {$y + $rail_height / 2}]
            set y [expr {$y + $rail_height}]
        }
        channel {
            set name [lindex $entry 1]
            set height [expr {2 * $channel_margin + [llength $channel_tracks($name)] * $track_pitch}]
            set track_y [expr {$y + $height - $channel_margin - $track_pitch / 2}]
            foreach net $channel_tracks($name) {
                set track_at($name.$net) [grid $track_y]
                set track_y [expr {$track_y - $track_pitch}]
            }
            set y [expr {$y + $height}]
        }
        row {
            lassign $entry - name side
            set low 0
            set high 0
            foreach kind [set ${name}_row] {
                if {$kind eq "|"} continue
                set info [unit_info $kind $side]
                set low [expr {min($low, [edge $info bottom])}]
                set high [expr {max($high, [edge $info top])}]
            }
            set row_y($name) [grid [expr {$y - $low}]]
            set y [expr {$row_y($name) + $high}]
            set row_top($name) $y
        }
    }
}
set cell_height [grid $y]

# One unit. A strip on the ring's own net is tied to the ring on local interconnect;
# a dummy has every terminal tied.
proc unit {kind x y side} {
    global mos
    set info [unit_info $kind $side]
    box values 0 0 0 0
    getcell [dict get $info name] child 0 0 parent $x $y

    set row [dict get $mos [lindex [split $kind :] end]]
    set ring_net [dict get $row body]
    set dummy [string match D:* $kind]
    set half_x [dict get $info half_x]
    set half_y [dict get $info half_y]
    set strip_y1 [expr {$y + [dict get $info strip_y1]}]
    set strip_y2 [expr {$y + [dict get $info strip_y2]}]

    foreach {terminal direction} {source -1 drain 1} {
        if {$dummy || [dict get $row $terminal] eq $ring_net} {
            rect locali [expr {$x + $direction * $half_x}] $strip_y1 \
                [expr {$x + $direction * [dict get $info strip_x]}] $strip_y2
        }
    }
    if {$dummy} {
        set ring_y [expr {$side eq "b" ? $y - $half_y : $y + $half_y}]
        vwire locali $x [expr {$y + [dict get $info gate_y]}] $ring_y 0.2
    }
}

# rows
foreach name $rows {
    foreach entry $row_centres($name) {
        lassign $entry kind x
        unit $kind [expr {$region_left + $row_offset($name) + $x}] $row_y($name) $row_side($name)
    }
}

# metal1 from each terminal to its track, or to its rail
foreach name $rows {
    foreach terminal $row_terminals($name) {
        lassign $terminal net x y channel
        set x [expr {$region_left + $row_offset($name) + $x}]
        if {[info exists track_at($channel.$net)]} {
            set target $track_at($channel.$net)
            reach $channel.$net $x
        } else {
            set target $rail_y($net)
        }
        vwire metal1 $x [expr {$row_y($name) + $y}] $target $stub_width
        via1 $x $target
    }
}

# The vss rail is doubled on metal1 under the region, so that the pads of stubs that land on
# it merge with the resistor rings' vias instead of standing too close to them.
hwire metal1 $rail_y(vss) $region_left $region_right 0.32

# bridges across abutting guard rings
foreach bridge $bridges {
    lassign $bridge row net left_kind left_x right_kind right_x
    set left [unit_info $left_kind $row_side($row)]
    set right [unit_info $right_kind $row_side($row)]
    set y [expr {$row_y($row) + [middle [dict get $left strip_y1] [dict get $left strip_y2]]}]
    set x1 [expr {$region_left + $row_offset($row) + $left_x + [dict get $left strip_x]}]
    set x2 [expr {$region_left + $row_offset($row) + $right_x - [dict get $right strip_x]}]
    rect metal1 $x1 [expr {$y - $bridge_height / 2}] $x2 [expr {$y + $bridge_height / 2}]
    set bridge_at($net) [list [middle $x1 $x2] $y]
}

# Resistor blocks, turned a quarter clockwise so that a cell point (u, v) lands at (v, -u)
# from the block's centre. The ring's via side, cell left, becomes the top and sits on the
# vss rail. Strips join at alternate ends; the chain's last net is vss, tied to the ring
# across the upper dummy, and its first net leaves the lowest strip outward and down to
# its band track.
foreach block $blocks {
    lassign $block chain info offset
    lassign [dict get $info bbox] u1 v1 u2 v2
    set count [dict get $chain count]
    set centre_x [grid [expr {$region_left + $offset - $v1}]]
    set centre_y [grid [expr {$rail_y(vss) - [dict get $info half_x]}]]
    box values 0 0 0 0
    getcell [dict get $info name] 90 child 0 0 parent $centre_x $centre_y

    set pitch [dict get $info pitch]
    set head_near [dict get $info head_y1]
    set head_far [dict get $info head_y2]
    set head [middle $head_near $head_far]
    set ring_top [expr {$centre_y + [dict get $info half_x]}]
    set ring_bottom [expr {$centre_y - [dict get $info half_x]}]
    for {set strip 0} {$strip <= $count + 1} {incr strip} {
        set strand_y($strip) [expr {$centre_y - [dict get $info first_x] - $strip * $pitch}]
    }

    # side of each strip's joint below it: right is +1, left -1
    for {set strip 1} {$strip < $count} {incr strip} {
        set side [expr {$strip % 2 ? 1 : -1}]
        set x [expr {$centre_x + $side * $head}]
        rect metal1 [expr {$x - 0.15}] [expr {$strand_y([expr {$strip + 1}]) - 0.125}] \
            [expr {$x + 0.15}] [expr {$strand_y($strip) + 0.125}]
    }

    # dummies and the vss end tied to the ring
    foreach side {-1 1} {
        set x1 [expr {$centre_x + $side * $head_near}]
        set x2 [expr {$centre_x + $side * $head_far}]
        rect locali $x1 $ring_top $x2 $strand_y(0)
        rect locali $x1 $ring_bottom $x2 $strand_y([expr {$count + 1}])
    }
    set x1 [expr {$centre_x - $head_near}]
    set x2 [expr {$centre_x - $head_far}]
    rect locali $x1 $ring_top $x2 $strand_y(1)
    set reach_x [expr {[dict get $info half_y] - 1.0}]
    for {set x [expr {$centre_x - $reach_x}]} {$x < $centre_x + $reach_x} {set x [expr {$x + 0.8}]} {
        via1 $x $rail_y(vss)
    }

    # first net out past the head column and down
    set side [expr {$count % 2 ? 1 : -1}]
    set x [expr {$centre_x + $side * ($head_far + 0.45)}]
    set y $strand_y($count)
    hwire metal1 $y [expr {min($x, $centre_x + $side * $head)}] [expr {max($x, $centre_x + $side * $head)}] 0.3
    set net [dict get $chain first]
    vwire metal1 $x [expr {$y + 0.15}] $track_at(band.$net) $stub_width
    via1 $x $track_at(band.$net)
    reach band.$net $x
}

# pnp: emitter from its metal1, base through a contact on the left of its base ring
set pnp [lindex [dict get $tables pnp] 0]
set pnp_left [grid [expr {$region_left + $pnp_x}]]
set pnp_bottom [grid [expr {$rail_y(vss) - $rail_height / 2 - 0.6 - $pnp_size}]]
box values 0 0 0 0
getcell $pnp_cell child 0 0 parent $pnp_left $pnp_bottom
set pnp_centre [expr {$pnp_left + 1.99}]
set pnp_middle [expr {$pnp_bottom + 1.99}]
set base_x [expr {$pnp_left + 1.125}]
square mcon $base_x $pnp_middle 0.17
rect metal1 [expr {$base_x - 0.145}] [expr {$pnp_middle - 0.175}] [expr {$base_x + 0.145}] [expr {$pnp_middle + 0.175}]
foreach {net x} [list [dict get $pnp base] $base_x [dict get $pnp emitter] $pnp_centre] {
    vwire metal1 $x $pnp_middle $track_at(band.$net) $stub_width
    via1 $x $track_at(band.$net)
    reach band.$net $x
}

# MIMs: the top plate leaves on metal4 to the left and drops on metal3 to the nearest track
# of its net below; the bottom plate runs down on metal3 at the right to the vss rail. Metal3
# keeps 1.34 um from capm.
proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.33
    square via3 $x $y 0.32
}

set mim_top [expr {$rail_y(vdd) - $rail_height / 2 - 0.6}]
foreach entry $mims {
    lassign $entry device info offset
    lassign [dict get $info bbox] x1 y1 x2 y2
    lassign [dict get $info capm] c1 - c2 c4
    set left [grid [expr {$region_left + $offset}]]
    set bottom [grid [expr {$mim_top - ($y2 - $y1)}]]
    set mim_top [expr {$bottom - 2.0}]
    foreach name $rows {
        if {$row_offset($name) + $row_width($name) > $offset - 3.0 && $row_top($name) > $bottom} {
            error "[dict get $device name] overlaps row $name"
        }
    }
    box values 0 0 0 0
    getcell [dict get $info name] child $x1 $y1 parent $left $bottom
    set dx [expr {$left - $x1}]
    set dy [expr {$bottom - $y1}]

    set tab_y [expr {$dy + $c4 - 0.8}]
    set via3_x [expr {$dx + $c1 - 1.6}]
    set via2_x [expr {$via3_x - 0.7}]
    set net [dict get $device top]
    set drop {}
    foreach channel $channels {
        if {[info exists track_at($channel.$net)] && $track_at($channel.$net) < $bottom} {set drop $channel.$net}
    }
    if {$drop eq ""} {error "[dict get $device name]: no track of $net below it"}
    rect metal4 $via3_x [expr {$tab_y - 0.2}] [expr {$dx + $c1 + 0.6}] [expr {$tab_y + 0.2}]
    via3 $via3_x $tab_y
    rect metal3 $via2_x [expr {$tab_y - 0.25}] $via3_x [expr {$tab_y + 0.25}]
    vwire metal3 $via2_x $track_at($drop) [expr {$tab_y + 0.25}] 0.5
    via2 $via2_x $track_at($drop)
    reach $drop $via2_x

    set riser_x [expr {$dx + $x2 + 1.2}]
    rect metal3 [expr {$dx + $x2 - 0.2}] [expr {$tab_y - 0.3}] [expr {$riser_x + 0.25}] [expr {$tab_y + 0.3}]
    vwire metal3 $riser_x [expr {$tab_y + 0.3}] [expr {$rail_y(vss) - 0.25}] 0.5
    via2 $riser_x [expr {$rail_y(vss) - 0.25}]
    via2 $riser_x [expr {$rail_y(vss) + 0.25}]
}

# spines join the tracks of their net, and vss and vdd their rails
if {[info exists spine_x(vdd)]} {
    via1 $spine_x(vdd) $rail_y(vdd)
    lappend spine_stops(vdd) $rail_y(vdd)
}
join_spines via1 track_at track_at $rail_y(vss)

# pins, each on a track that runs out to its edge
foreach {net side channel} $edge_pins {
    set track $channel.$net
    set y $track_at($track)
    if {$side eq "left"} {
        reach $track 0
        set pin($net) [list 0 [expr {$y - $track_width / 2}] $pin_length [expr {$y + $track_width / 2}]]
    } else {
        reach $track $cell_width
        set pin($net) [list [expr {$cell_width - $pin_length}] [expr {$y - $track_width / 2}] $cell_width [expr {$y + $track_width / 2}]]
    }
}
set pin(vss) [list 0 [expr {$rail_y(vss) - $rail_height / 2}] $cell_width [expr {$rail_y(vss) + $rail_height / 2}]]
set pin(vdd) [list 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height]

# tracks
draw_tracks $cell_width $track_width

# ports
make_ports {vdd vss trim[4] trim[3] trim[2] trim[1] trim[0] vref}

# Internal nets are labelled on a track or bridge of theirs, so that testbenches can probe them.
foreach net [lsort [array names channels_of]] {
    if {[info exists pin($net)]} continue
    set name [lindex [lsort [lmap track [array names track_at] {
        if {[lindex [split $track .] 1] ne $net} continue
        set track
    }]] 0]
    set x [grid [middle $track_from($name) $track_to($name)]]
    set y $track_at($name)
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal2
}
foreach net [lsort [array names bridge_at]] {
    lassign $bridge_at($net) x y
    rect metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal1
}
puts "$top: [format %.3f $cell_width] x [format %.3f $cell_height] um"

file mkdir $out_dir
cd $out_dir
writeall force $top {*}[lmap info [dict values $devices] {dict get $info name}] $pnp_cell
quit -noprompt
