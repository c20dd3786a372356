# Shared by the layout scripts: the chosen sizes, the output folder, and paint on Magic's 5 nm grid
package require json

set sizes_file runs/size/chosen.json
if {[info exists env(LEITH_SIZES)]} {set sizes_file $env(LEITH_SIZES)}
set out_dir build/layout
if {[info exists env(LEITH_LAYOUT_DIR)]} {set out_dir $env(LEITH_LAYOUT_DIR)}

set handle [open $sizes_file]
set sizes [json::json2dict [read $handle]]
close $handle

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# widen a routing track to reach x
proc reach {track x} {
    global track_from track_to
    if {![info exists track_from($track)]} {
        set track_from($track) $x
        set track_to($track) $x
    }
    set track_from($track) [expr {min($track_from($track), $x)}]
    set track_to($track) [expr {max($track_to($track), $x)}]
}

# metal2 tracks from the spans that reach has recorded, kept inside the cell
proc draw_tracks {cell_width track_width} {
    global track_from track_to track_at
    foreach name [array names track_from] {
        set from [expr {max(0, $track_from($name) - 0.2)}]
        set to [expr {min($cell_width, $track_to($name) + 0.2)}]
        set y $track_at($name)
        rect metal2 $from [expr {$y - $track_width / 2}] $to [expr {$y + $track_width / 2}]
    }
}

# one labelled metal2 port a net, numbered in the order given (the symbol's pin order)
proc make_ports {nets} {
    global pin
    set index 1
    foreach net $nets {
        rect metal2 {*}$pin($net)
        label $net c metal2
        port make $index
        incr index
        puts "pin $net: [lmap value $pin($net) {format %.3f $value}]"
    }
}

# Spines: each net's vertical metal1 on the left joins its tracks (and vss its rail at rail_vss).
# via_proc draws the via onto a track, keys names the tracks to visit (an array of the caller's,
# keyed CHANNEL.NET), heights their y, and a track's net is its name's NET with suffix removed.
proc join_spines {via_proc keys heights rail_vss {suffix {}}} {
    global spine_x spine_stops spine_width
    upvar #0 $keys key_array $heights y_of
    $via_proc $spine_x(vss) $rail_vss
    lappend spine_stops(vss) $rail_vss
    foreach name [array names key_array] {
        set net [lindex [split $name .] 1]
        if {$suffix ne ""} {set net [regsub $suffix $net {}]}
        if {![info exists spine_x($net)]} continue
        $via_proc $spine_x($net) $y_of($name)
        reach $name $spine_x($net)
        lappend spine_stops($net) $y_of($name)
    }
    foreach net [array names spine_stops] {
        set stops [lsort -real $spine_stops($net)]
        vwire metal1 $spine_x($net) [expr {[lindex $stops 0] - 0.2}] [expr {[lindex $stops end] + 0.2}] $spine_width
    }
}
