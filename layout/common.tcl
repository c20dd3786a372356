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
