# Sixteen pixels in one column, row 0 at the bottom

set pixel_gds build/layout/pixel.gds
set gds_file build/layout/pixel_array.gds
set rows 16
set pitch 20
# Row lines end 2 um left of the pixels and the column lines 2 um below them, where the
# row drivers and the column blocks connect.
set stub 2.0

gds read $pixel_gds

# Line positions come from the pixel's own port labels, so the ends stay on
# their lines when the pixel is redrawn.
load pixel
# findlabel needs the box in the cell before it can move it
box values 0 0 0 0
proc label_box {name} {
    findlabel $name
    return [box values]
}
foreach name {DATA RAMP SENSE KICK AZ AZB EM ARMB VDD VSS} {
    lassign [label_box $name] x1 y1 x2 y2
    set column_x($name) [expr {($x1 + $x2) / 2.0}]
}
foreach name {WR WRB SEL SELB} {
    lassign [label_box $name] x1 y1 x2 y2
    set row_y($name) [expr {($y1 + $y2) / 2.0}]
}
lassign [label_box ANODE] x1 y1 x2 y2
set anode_x [expr {($x1 + $x2) / 2.0}]
set anode_y [expr {($y1 + $y2) / 2.0}]

load pixel_array -silent

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set port_index 0
proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make [incr port_index]
    select clear
}

# Pixels in one orientation, so every X has the same neighbours but row 15, which has none above
for {set row 0} {$row < $rows} {incr row} {
    getcell pixel child 0 0 parent 0um [expr {$row * $pitch}]um
    identify pixel_$row
    select clear
}

# Line ends, made in the port order of spice/pixel_array.spice
proc column_end {name} {
    global column_x stub
    set x $column_x($name)
    rect m2 [expr {$x - 0.1}] -$stub [expr {$x + 0.1}] 0
    port_label $name m2 [expr {$x - 0.1}] -$stub [expr {$x + 0.1}] [expr {0.2 - $stub}]
}

foreach name {DATA RAMP SENSE KICK} {column_end $name}

# WR and WRB (and SEL and SELB) leave each row as pairs of equal length
foreach name {WR WRB SEL SELB} {
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch + $row_y($name)}]
        rect m3 -$stub [expr {$y - 0.1}] 0 [expr {$y + 0.1}]
        port_label $name$row m3 -$stub [expr {$y - 0.1}] [expr {0.2 - $stub}] [expr {$y + 0.1}]
    }
}

foreach name {AZ AZB EM ARMB} {column_end $name}

# Anodes, labelled on each pixel's TopMetal2 electrode
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch + $anode_y}]
    set electrode [list [expr {$anode_x - 1}] [expr {$y - 1}] [expr {$anode_x + 1}] [expr {$y + 1}]]
    rect m7 {*}$electrode
    port_label ANODE$row m7 {*}$electrode
}

foreach name {VDD VSS} {column_end $name}

box values -${stub}um -${stub}um ${pitch}um [expr {$rows * $pitch}]um
units internal
property FIXED_BBOX [box values]
units microns

gds write $gds_file
quit -noprompt
