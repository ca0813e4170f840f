# Pixel layout, 20 x 20 um, drawn for a column of abutted copies

set gds_file build/layout/pixel.gds
file mkdir [file dirname $gds_file]

# Device columns sit on a 0.415 um grid, so every source, drain and gate of
# a shared-diffusion chain takes one column and a 0.2 um Metal2 fits on each.
proc col {k} {format %.4f [expr {0.6 + 0.415 * $k}]}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical and horizontal wires of a given width
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via {level x y} {
    square via$level $x $y 0.2
}

# via stack from Metal2 to Metal5, with pads that meet the minimum areas
proc stack_m2_m5 {x y {m2_pad 1}} {
    if {$m2_pad} {square m2 $x $y 0.38}
    via 2 $x $y
    square m3 $x $y 0.38
    via 3 $x $y
    square m4 $x $y 0.38
    via 4 $x $y
}

# Rows
set y_tap_bottom 0.65
set y_latch_n 2.0
set y_latch_p 4.4
set y_tap_vdd 5.65
set y_switch_p 6.9
set y_switch_n 9.4
set y_tap_top 10.7

# Gate contacts sit 0.26 um past the channel, not the kit's 0.22, so that
# they keep 0.18 um of Metal1 from the source and drain contacts.
set mos_common {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 gate_to_polycont 0.26}

# The generator centres a device on its bounding box, so with a gate
# contact on one side only the channel is off the cell origin. Each device
# cell is placed by its channel centre instead.
proc device {name kind params} {
    global mos_common channel
    load $name -silent
    set channel($name) {0 0}
    if {[string match *mos $kind]} {
        set params [dict merge $mos_common $params]
    }
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    if {[string match *mos $kind]} {
        box values -20um -20um 20um 20um
        select clear
        select area [string map {sg13_hv_nmos hvnfet sg13_hv_pmos hvpfet} $kind]
        lassign [select bbox] x1 y1 x2 y2
        set channel($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        select clear
    }
}

# Device cells (topc/botc pick the side the gate is wired from)
device n_up     sg13_hv_nmos {w 0.3 l 0.45 topc 1 botc 0}
device n_down   sg13_hv_nmos {w 0.3 l 0.45 topc 0 botc 1}
device n45_up   sg13_hv_nmos {w 0.45 l 0.45 topc 1 botc 0}
device p_up     sg13_hv_pmos {w 0.3 l 0.4 topc 1 botc 0 gate_to_diffcont 0.215}
device p_down   sg13_hv_pmos {w 0.3 l 0.4 topc 0 botc 1 gate_to_diffcont 0.215}
device p60_up   sg13_hv_pmos {w 0.6 l 0.4 topc 1 botc 0 gate_to_diffcont 0.215}
# The dummies share a contact with a wider switch, whose diffusion and
# contact pad would come too close to the dummy gate and its contact
device p_dummy  sg13_hv_pmos {w 0.3 l 0.4 topc 1 botc 0 gate_to_diffcont 0.27}
device n_dummy  sg13_hv_nmos {w 0.3 l 0.45 topc 1 botc 0 gate_to_diffcont 0.22}
# inv1's far contacts are pushed out onto the column grid
device n_inv    sg13_hv_nmos {w 0.3 l 10 topc 0 botc 1 gate_to_diffcont 0.395}
device p_inv    sg13_hv_pmos {w 0.3 l 7 topc 1 botc 0 gate_to_diffcont 0.235}
device c_couple cap_cmim {w 6 l 6 doports 0}
# At the 1.14 um minimum the generator's 0.2 um contact inset leaves no
# room for a TopVia1, so the contact area is drawn as large as the MIM.
device c_kick   cap_cmim {w 1.14 l 1.15 doports 0 cap_surround 0}

load pixel_draw -silent

proc place_at {cell x y} {
    global channel
    lassign $channel($cell) cx cy
    getcell $cell child ${cx}um ${cy}um parent ${x}um ${y}um
}
proc place {cell k y} {
    place_at $cell [col $k] $y
}

# Latch, NAND and output NMOS: CLRB|M_bn|VSS|M_nf|N2|M_ny|CLR|M_ne|VSS and
# GATE|M_ge|N3|M_gn|VSS|M_on|ANODE|M_sn|SENSE
foreach k {11 13 15 17 36 38 40} {place n_up $k $y_latch_n}
place n_down 42 $y_latch_n

# Latch, NAND and output PMOS: N1b|M_cf|CLR|M_cy|N1|M_ce|VDD and
# CLRB|M_bp|VDD|M_gp|GATE|M_gc|VDD|M_op|ANODE|M_sp|SENSE
foreach k {13 15 17 34 36 38 40} {place p_down $k $y_latch_p}
place p_up 42 $y_latch_p

# Switch and inverter PMOS: DATA|M_dp|P|M_rp|RAMP, Xa|M_zxd|X|M_zx|MID, Y|M_ip|VDD
set x_xa [expr {[col 11] - 0.94}]
set x_zxd [expr {[col 11] - 0.47}]
foreach k {3 5} {place p_up $k $y_switch_p}
place_at p_dummy $x_zxd $y_switch_p
place p60_up 12 $y_switch_p
place p_inv 24 $y_switch_p

# Switch and inverter NMOS: DATA|M_dn|P|M_rn|RAMP, MIDa|M_zyd|MID|M_zy|Y|M_in|VSS
foreach k {3 5} {place n_down $k $y_switch_n}
set x_mida [expr {[col 13] - 0.89}]
set x_zyd [expr {[col 13] - 0.445}]
place_at n_dummy $x_zyd $y_switch_n
place n45_up 14 $y_switch_n
place n_inv 28 $y_switch_n

# Capacitors
getcell c_couple child 0 0 parent 8.5um 15.4um
getcell c_kick child 0 0 parent 16.77um 17.8um

# Wells and ties
rect nwell 0.45 3.3 19.55 8.0
foreach y [list $y_tap_bottom $y_tap_top] {
    rect hvpsd 0.35 [expr {$y - 0.3}] 19.65 [expr {$y + 0.3}]
    rect hvpsc 0.5 [expr {$y - 0.15}] 19.5 [expr {$y + 0.15}]
    hwire m1 0.35 19.65 $y 0.44
}
rect hvnsd 1.1 [expr {$y_tap_vdd - 0.3}] 18.9 [expr {$y_tap_vdd + 0.3}]
rect hvnsc 1.25 [expr {$y_tap_vdd - 0.15}] 18.75 [expr {$y_tap_vdd + 0.15}]
hwire m1 0.35 19.65 $y_tap_vdd 0.44

# Supplies: VDD and VSS run through the cell on Metal2
vwire m2 [col 0] 0 20 0.2
vwire m2 [col 1] 0 20 0.2
via 1 [col 0] $y_tap_vdd
via 1 [col 1] $y_tap_bottom
via 1 [col 1] $y_tap_top

# Sources on the supplies, down or up to the nearest tie rail
foreach k {12 18 39} {vwire m1 [col $k] 0.8 $y_latch_n 0.2}
foreach k {18 35 39} {vwire m1 [col $k] $y_latch_p 5.5 0.2}
vwire m1 [col 33] 5.8 $y_switch_p 0.2
vwire m1 [col 41] $y_switch_n 10.55 0.2

# Source and drain pads with no other Metal1 are widened for Metal1 area
proc sd_area {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
}
proc sd_pad {k y} {
    sd_area [col $k] $y
    via 1 [col $k] $y
}
sd_area [col 14] $y_latch_n
sd_area [col 37] $y_latch_n

# Gate pads that take a Via1 grow away from the channel
proc gate_up {k y offset} {
    set c [expr {$y + $offset}]
    rect m1 [expr {[col $k] - 0.18}] [expr {$c - 0.08}] [expr {[col $k] + 0.18}] [expr {$c + 0.18}]
    via 1 [col $k] [expr {$c + 0.05}]
    return [expr {$c + 0.05}]
}
proc gate_down {k y offset} {
    set c [expr {$y - $offset}]
    rect m1 [expr {[col $k] - 0.18}] [expr {$c - 0.18}] [expr {[col $k] + 0.18}] [expr {$c + 0.08}]
    via 1 [col $k] [expr {$c - 0.05}]
    return [expr {$c - 0.05}]
}

# Column lines and global lines, straight through the cell on Metal2
foreach k {2 6 17 21 23 36 43 45} {vwire m2 [col $k] 0 20 0.2}

# DATA and RAMP switches
foreach y [list $y_switch_p $y_switch_n] {
    foreach k {2 4 6} {sd_pad $k $y}
}
vwire m2 [col 4] 6.75 11.65 0.2

# WR and WRB, a pair on Metal3 of equal length from the left edge
set y_wrb 8.2
set y_wr 8.75
set row_end [expr {[col 12] + 0.15}]
hwire m3 0 $row_end $y_wrb 0.2
hwire m3 0 $row_end $y_wr 0.2

set v [gate_up 3 $y_switch_p 0.41]
vwire m2 [col 3] [expr {$v - 0.15}] [expr {$y_wrb + 0.15}] 0.2
via 2 [col 3] $y_wrb
set v [gate_down 3 $y_switch_n 0.41]
vwire m2 [col 3] [expr {$y_wr - 0.15}] 9.35 0.2
via 2 [col 3] $y_wr
set v [gate_down 5 $y_switch_n 0.41]
vwire m2 [col 5] [expr {$y_wrb - 0.15}] [expr {$v + 0.15}] 0.2
via 2 [col 5] $y_wrb

# M_rp reaches WR from the column past RAMP, since M_rn holds its own column
set c [expr {$y_switch_p + 0.41}]
rect m1 [expr {[col 5] - 0.18}] [expr {$c - 0.08}] [expr {[col 7] + 0.15}] [expr {$c + 0.18}]
via 1 [col 7] [expr {$c + 0.05}]
vwire m2 [col 7] [expr {$c - 0.1}] [expr {$y_wr + 0.15}] 0.2
via 2 [col 7] $y_wr

# M_zxd and M_zx
rect m1 [expr {$x_zxd - 0.18}] [expr {$c - 0.08}] [expr {$x_zxd + 0.18}] [expr {$c + 0.18}]
via 1 $x_zxd [expr {$c + 0.05}]
vwire m2 $x_zxd [expr {$c - 0.1}] [expr {$y_wr + 0.15}] 0.2
via 2 $x_zxd $y_wr
set v [gate_up 12 $y_switch_p 0.56]
vwire m2 [col 12] [expr {$v - 0.15}] [expr {$y_wrb + 0.15}] 0.2
via 2 [col 12] $y_wrb

# X: both ends of the dummy, the switch, and the inverter gates.
# Every cut on X keeps metal past its edges on both layers, because Magic
# gives a cut flush with the edge of its wire a fringe that no shield
# removes (about 2 aF to the anode each). The pads stay short, because X's
# coupling to the WR and WRB gate lines is part of the injection offset.
set y_x 8.0
set x_xb [expr {[col 11] - 0.005}]
sd_area $x_xa $y_switch_p
sd_area [col 11] $y_switch_p
square m1 $x_xa $y_switch_p 0.26
set y_strap 6.45
vwire m1 $x_xa $y_strap $y_switch_p 0.26
vwire m1 $x_xb $y_strap $y_switch_p 0.26
hwire m1 [expr {$x_xa - 0.13}] [expr {$x_xb + 0.13}] $y_strap 0.2
via 1 $x_xb $y_switch_p
vwire m2 $x_xb [expr {$y_switch_p - 0.15}] [expr {$y_x + 0.15}] 0.2
rect m2 [expr {$x_xb - 0.11}] [expr {$y_switch_p - 0.15}] [expr {$x_xb + 0.11}] [expr {$y_switch_p + 0.15}]
via 1 $x_xb $y_x
rect m2 [expr {$x_xb - 0.11}] [expr {$y_x - 0.15}] [expr {$x_xb + 0.105}] [expr {$y_x + 0.15}]
hwire m1 [expr {$x_xa - 0.15}] [expr {[col 19] + 0.15}] $y_x 0.24
vwire m1 [col 19] 7.2 9.1 0.3
via 1 [col 19] 8.4
stack_m2_m5 [col 19] 8.4

# Inverter gate contacts, past the generator's flush Metal1
proc gate_strip {k y offset length} {
    set c [expr {$y + $offset}]
    set half [expr {$length / 2.0 - 0.02}]
    rect m1 [expr {[col $k] - $half}] [expr {$c - 0.1}] [expr {[col $k] + $half}] [expr {$c + 0.1}]
}
gate_strip 24 $y_switch_p 0.41 7
gate_strip 28 $y_switch_n -0.41 10

# MID: switch to switch, with both ends of its dummy
sd_pad 13 $y_switch_p
via 1 [col 13] $y_switch_n
vwire m2 [col 13] [expr {$y_switch_p - 0.15}] [expr {$y_switch_n + 0.15}] 0.2
vwire m1 $x_mida 8.8 $y_switch_n 0.24
vwire m1 [col 13] 8.8 $y_switch_n 0.24
hwire m1 [expr {$x_mida - 0.12}] [expr {[col 13] + 0.12}] 8.9 0.2

# AZ and AZB on Metal3 over the top tie
set y_azb 10.25
set y_az 10.7
set c [expr {$y_switch_n + 0.41}]
rect m1 [expr {$x_zyd - 0.18}] [expr {$c - 0.08}] [expr {$x_zyd + 0.18}] [expr {$c + 0.18}]
via 1 $x_zyd [expr {$c + 0.05}]
vwire m2 $x_zyd 9.65 [expr {$y_azb + 0.15}] 0.2
via 2 $x_zyd $y_azb
set v [gate_up 14 $y_switch_n 0.485]
vwire m2 [col 14] [expr {$v - 0.15}] [expr {$y_az + 0.15}] 0.2
via 2 [col 14] $y_az
hwire m3 [expr {$x_zyd - 0.15}] [expr {[col 23] + 0.15}] $y_azb 0.2
hwire m3 [expr {[col 14] - 0.15}] [expr {[col 21] + 0.15}] $y_az 0.2
via 2 [col 23] $y_azb
via 2 [col 21] $y_az

# Y: inverter output down to the latch gates
sd_pad 15 $y_switch_p
sd_pad 15 $y_switch_n
set v [gate_up 15 $y_latch_n 0.41]
gate_down 15 $y_latch_p 0.41
vwire m2 [col 15] [expr {$v - 0.15}] [expr {$y_switch_n + 0.15}] 0.2

# ARMB and EM gates, straight under their lines
foreach k {17 36} {
    gate_up $k $y_latch_n 0.41
    gate_down $k $y_latch_p 0.41
}

# N1 over the latch PMOS
vwire m1 [col 12] $y_latch_p 4.95 0.2
vwire m1 [col 16] $y_latch_p 4.95 0.2
hwire m1 [expr {[col 12] - 0.1}] [expr {[col 16] + 0.1}] 4.85 0.2

# CLRB
set y_clrb 3.45
sd_pad 10 $y_latch_n
vwire m2 [col 10] 1.85 [expr {$y_clrb + 0.15}] 0.2
sd_pad 33 $y_latch_p
vwire m2 [col 33] [expr {$y_clrb - 0.15}] 4.55 0.2
foreach k {13 38} {
    vwire m1 [col $k] 2.33 4.07 0.3
    via 1 [col $k] $y_clrb
    vwire m2 [col $k] 3.07 3.83 0.2
}
foreach k {10 13 33 38} {via 2 [col $k] $y_clrb}
hwire m3 [expr {[col 10] - 0.15}] [expr {[col 38] + 0.15}] $y_clrb 0.2

# CLR
set y_clr 2.95
set v [gate_up 11 $y_latch_n 0.41]
vwire m2 [col 11] [expr {$v - 0.15}] [expr {$y_clr + 0.15}] 0.2
sd_pad 16 $y_latch_n
vwire m2 [col 16] 1.85 [expr {$y_clr + 0.15}] 0.2
sd_pad 14 $y_latch_p
vwire m2 [col 14] [expr {$y_clr - 0.15}] 4.55 0.2
set v [gate_down 34 $y_latch_p 0.41]
vwire m2 [col 34] [expr {$y_clr - 0.15}] [expr {$v + 0.15}] 0.2
foreach k {11 14 16 34} {via 2 [col $k] $y_clr}
hwire m3 [expr {[col 11] - 0.15}] [expr {[col 34] + 0.15}] $y_clr 0.2

# GATE
set y_gate 2.5
sd_pad 35 $y_latch_n
vwire m2 [col 35] 1.85 2.65 0.2
sd_pad 37 $y_latch_p
vwire m2 [col 37] 2.35 4.55 0.2
vwire m1 [col 40] 2.33 4.07 0.3
via 1 [col 40] 2.75
vwire m2 [col 40] 2.35 3.1 0.2
foreach k {35 37 40} {via 2 [col $k] $y_gate}
hwire m3 [expr {[col 35] - 0.15}] [expr {[col 40] + 0.15}] $y_gate 0.2

# SENSE
sd_pad 43 $y_latch_n
sd_pad 43 $y_latch_p

# SEL and SELB on Metal3 from the left edge
set y_sel 1.2
set y_selb 5.2
set sel_end [expr {[col 42] + 0.15}]
hwire m3 0 $sel_end $y_sel 0.2
hwire m3 0 $sel_end $y_selb 0.2
gate_down 42 $y_latch_n 0.41
vwire m2 [col 42] 0.95 1.75 0.2
via 2 [col 42] $y_sel
gate_up 42 $y_latch_p 0.41
vwire m2 [col 42] 4.6 5.35 0.2
via 2 [col 42] $y_selb

# ANODE: drains up to the TopMetal2 electrode
set y_anode 1.95
sd_pad 41 $y_latch_n
sd_pad 41 $y_latch_p
vwire m2 [col 41] 1.8 4.55 0.2
stack_m2_m5 [col 41] $y_anode 0
square m5 [col 41] $y_anode 0.62
square via5 [col 41] $y_anode 0.62
# TopVia2 sits 0.1 um above the electrode's lower edge: Magic gives a cut
# flush with that edge a fringe down into the pixel below that no shield stops
square m6 [col 41] [expr {$y_anode + 0.1}] 1.9
square via6 [col 41] [expr {$y_anode + 0.1}] 1.9

# P: switch drains up to the top plate
stack_m2_m5 [col 4] 11.5
square m5 [col 4] 11.5 0.62
square via5 [col 4] 11.5 0.62

# X on Metal5: tab from the coupling capacitor down to the inverter
rect m5 8.085 8.2 8.885 11.85

# P on TopMetal1 only over Cc, the X tab and P's own via. The rest of the
# electrode faces VSS on TopMetal1, because every anode edge that P saw
# went onto the ramp line, which all pixels share during emission.
rect m6 4.6 11.55 13.05 19.18
rect m6 7.665 7.9 9.305 11.55
rect m6 1.44 10.68 4.6 12.32
rect m6 4.6 10.68 7.665 11.55

# VSS on TopMetal1, 1.64 um clear of P, KICK and the anode pad
rect m6 0.8 1.0 15.025 6.26
rect m6 0.8 6.26 6.025 9.04
rect m6 10.945 4.64 19.15 9.91
rect m6 14.69 9.91 19.15 12.99
rect m6 0.8 13.96 2.96 19.18
rect m5 15.5 10.9 16.5 12.95
square via5 16.0 11.4 0.62
# VSS on Metal5 under the gaps around the X tab, where X's Metal1 lies below
rect m5 5.8 5.0 11.2 7.9
rect m5 5.8 7.9 7.785 11.5
rect m5 9.185 7.9 11.2 11.5
rect m5 4.0 9.5 7.785 11.5
rect m5 9.185 9.5 14.69 11.5
rect m5 2.9 12.0 4.65 20.0
square via5 7.0 5.5 0.62
rect m4 0.8 12.2 2.6 15.5
via 4 1.6 15.0
rect m5 1.2 14.5 2.4 15.5
square via5 1.88 15.0 0.62

# KICK: column line up to the kick capacitor's top plate, which covers the
# whole kick plate
set y_kick_via 15.26
stack_m2_m5 [col 45] $y_kick_via
rect m5 18.19 [expr {$y_kick_via - 0.31}] 19.465 [expr {$y_kick_via + 0.31}]
square via5 18.5 $y_kick_via 0.62
rect m6 14.69 [expr {$y_kick_via - 0.63}] 19.15 19.3

# X from the coupling capacitor to the kick capacitor. The 1.64 um gap
# between the two top plates must not lie over X, so X crosses it on Metal4
# under the VSS moat. Each Via4 sits on a tab of its plate, 0.82 um or more
# from the MIM (MIM.i).
set y_link 17.0
rect m5 12.1 [expr {$y_link - 0.3}] 12.75 [expr {$y_link + 0.3}]
rect m5 14.99 [expr {$y_link - 0.25}] 15.6 [expr {$y_link + 0.25}]

# VSS moat on Metal5. Magic ends an edge's fringe at the nearest shape on
# the same layer, so a VSS shape faces every edge of the X plates that no
# top plate overhangs. The moat also fills the gap between the top plates.
rect m5 4.6 19.8 19.1 20.0
rect m5 13.0 11.5 14.69 20.0
rect m5 13.0 12.95 19.15 [expr {$y_kick_via - 0.63}]
rect m5 14.69 15.8 19.1 16.0
rect m5 18.9 15.8 19.1 20.0

# VSS shield on Metal4 under X, with a channel for the X link, tied to
# the VSS column and the moat
rect m4 4.6 11.5 18.85 20.0
rect m4 7.785 8.83 9.185 11.5
rect m4 0.8 12.2 4.6 12.7
box values 12.06um [expr {$y_link - 0.65}]um 15.68um [expr {$y_link + 0.65}]um
erase m4
square m3 [col 1] 12.45 0.38
via 2 [col 1] 12.45
via 3 [col 1] 12.45
via 4 13.85 12.0

# X link on Metal4, over a VSS plate on Metal3
hwire m4 12.3 15.44 $y_link 0.3
via 4 12.45 $y_link
via 4 15.28 $y_link
rect m3 11.9 [expr {$y_link - 0.8}] 16.3 [expr {$y_link + 0.8}]
via 3 16.1 $y_link

# Anode electrode, kept off the kick capacitor and the X link
rect m7 1.0 1.0 19.0 19.0
box values 12.2um 16.3um 19.0um 19.0um
erase m7

# One flat cell, so that well and oxide merging see all devices at once
flatten pixel
load pixel

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

foreach {name k} {DATA 2 RAMP 6 SENSE 43 KICK 45} {
    port_label $name m2 [expr {[col $k] - 0.1}] 19.6 [expr {[col $k] + 0.1}] 19.8
}
port_label WR m3 0 [expr {$y_wr - 0.1}] 0.2 [expr {$y_wr + 0.1}]
port_label WRB m3 0 [expr {$y_wrb - 0.1}] 0.2 [expr {$y_wrb + 0.1}]
port_label SEL m3 0 [expr {$y_sel - 0.1}] 0.2 [expr {$y_sel + 0.1}]
port_label SELB m3 0 [expr {$y_selb - 0.1}] 0.2 [expr {$y_selb + 0.1}]
foreach {name k} {AZ 21 AZB 23 EM 36 ARMB 17} {
    port_label $name m2 [expr {[col $k] - 0.1}] 19.6 [expr {[col $k] + 0.1}] 19.8
}
port_label ANODE m7 9.0 9.0 11.0 11.0
port_label VDD m2 [expr {[col 0] - 0.1}] 19.6 [expr {[col 0] + 0.1}] 19.8
port_label VSS m2 [expr {[col 1] - 0.1}] 19.6 [expr {[col 1] + 0.1}] 19.8

# Cell outline at the 20 um pitch
box values 0um 0um 20um 20um
units internal
property FIXED_BBOX [box values]
units microns

gds write $gds_file
quit -noprompt
