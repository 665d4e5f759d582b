drc off
units internal
load tuning_array

# HELPERS
# Coordinates are in um, snapped to the 5 nm grid. A kit device is placed by its own origin, which
# the generators put at the device centre.
proc grid {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# contacts stacked on one square, e.g. {via1 via2}, with the metals around them 0.1 um wider
set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {layers x y {size 0.6}} {
    global metals
    set half [expr {$size / 2.0}]
    foreach layer $layers { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
    set half [expr {$half + 0.1}]
    foreach layer $layers {
        foreach metal [dict get $metals $layer] {
            rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# labels, the ports numbered in the schematic's order
set ports {cold code0 code1 code2 vdd18 vss bit0_body bit0_well bit1_body bit1_well bit2_body bit2_well}
proc tag {net layer x1 y1 x2 y2} {
    global ports
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    set index [lsearch $ports $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

set drawn [dict create]
proc device {name type x y args} {
    global drawn
    set params [sky130::${type}_check [dict merge [sky130::${type}_defaults] $args]]
    set key "$type $args"
    if {![dict exists $drawn $key]} {
        dict set drawn $key [magic::gencell_makecell sky130::$type {*}$params]
        load tuning_array
    }
    getcell [dict get $drawn $key] child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# MIM terminals, from cap_mim_m3_1_draw: top plate centred 0.73 left of the origin, bottom plate
# brought up to a metal4 strip on the right
proc mim {name top bottom x y w l} {
    global tracks
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    lappend tracks($top) [list mim_top $x $y $w $l]
    lappend tracks($bottom) [list mim_bottom $x $y $w $l]
}

# resistor pads sit l/2 + 1.12 above and below the origin (metal1)
proc resistor {name first second x y type l} {
    global tracks
    device $name sky130_fd_pr__res_${type} $x $y l $l
    set pad [expr {$l / 2.0 + 1.12}]
    lappend tracks($first) [list m1 $x [expr {$y + $pad}]]
    lappend tracks($second) [list m1 $x [expr {$y - $pad}]]
}

# BUSES
# vss, drain_bias and well_bias run along the bottom on metal4, over a substrate tap strip
set right 332.0
rect metal4 0 0 $right 2
rect metal4 0 3 $right 4
rect metal4 0 5 $right 6
rect psd 0 0.7 $right 1.3
rect psc 0.3 0.915 [expr {$right - 0.3}] 1.085
rect locali 0.2 0.915 [expr {$right - 0.2}] 1.085
rect mcon 0.3 0.915 [expr {$right - 0.3}] 1.085
rect metal1 0 0.8 $right 1.2
for {set x 2} {$x < $right} {set x [expr {$x + 20}]} { via {via1 via2 via3} $x 1.0 }
tag vss metal4 0 0 $right 2
tag drain_bias metal4 0 3 $right 4
tag well_bias metal4 0 5 $right 6
set bus_y [dict create vss 1.0 drain_bias 3.5 well_bias 5.5]

# BITS
# bit  x      fingers  finger_w  bootstrap  pair_cap  code_cap  upper_res_l  lower_res_l
set bits {
    0    0.0    48      5.04      5.7        8.1       11.0      14.0         7.0
    1   70.0    97      4.99      8.2       11.6       15.7       7.0         3.5
    2  168.0   194      4.99     11.6       15.6       22.2       3.7         1.12
}
set spines {code gate_upper gate_lower body well drain_bias well_bias vdd18 drain middle vss}
set base 12.0
set block_top 0

foreach {bit x0 fingers finger bootstrap pair_cap code_cap upper_l lower_l} $bits {
    array unset tracks
    set b bit${bit}

    # channel of vertical metal3 spines, one per net, between the MIMs and the switches
    set first [expr {$x0 + $code_cap + 1.86 + 2.0}]
    set index 0
    foreach net $spines {
        set spine($net) [expr {$first + 1.5 * $index}]
        incr index
    }
    set last [expr {$first + 1.5 * ($index - 1)}]
    set net_name [dict create code code$bit gate_upper ${b}_gate_upper gate_lower ${b}_gate_lower \
        drain ${b}_drain middle ${b}_middle vss vss body ${b}_body well ${b}_well \
        drain_bias drain_bias well_bias well_bias vdd18 vdd18]

    # MIM column, bottom to top
    set right_edge [expr {$first - 2.0}]
    set y $base
    foreach {name top bottom size} [list XC${bit}D vss code $code_cap XC${bit}LS gate_lower vss $bootstrap \
            XC${bit}LD gate_lower middle $bootstrap XC${bit}US gate_upper middle $bootstrap \
            XC${bit}UD gate_upper drain $bootstrap XC${bit}K drain middle $pair_cap] {
        set y [expr {$y + $size / 2.0 + 0.2}]
        mim $name $top $bottom [expr {$right_edge - $size / 2.0 - 0.93}] $y $size $size
        set y [expr {$y + $size / 2.0 + 2.5}]
    }
    set mim_top $y

    # resistor column right of the spines; bit 0 also holds the bias hubs
    set rx [expr {$last + 5.0}]
    set column [list XR${bit}B body vss xhigh_po_0p69 1.16 XR${bit}W well well_bias xhigh_po_0p35 5.4 \
        XR${bit}D drain drain_bias xhigh_po_0p35 6.8 XR${bit}M middle drain_bias xhigh_po_0p35 6.8 \
        XR${bit}GL code gate_lower xhigh_po_2p85 $lower_l XR${bit}GU code gate_upper xhigh_po_2p85 $upper_l]
    if {$bit == 0} {
        set column [concat [list XRH3 drain_bias vss xhigh_po_0p69 0.93 XRH2 well_bias drain_bias xhigh_po_0p35 0.57 \
            XRH1 vdd18 well_bias xhigh_po_0p35 1.5] $column]
    }
    set y $base
    foreach {name first_net second_net type l} $column {
        set half [expr {$l / 2.0 - 0.08 + 2.99}]
        set y [expr {$y + $half}]
        resistor $name $first_net $second_net $rx $y $type $l
        set y [expr {$y + $half + 0.6}]
    }

    # SWITCH PAIR
    # Upper row over lower row, one gate ring of metal1 around each, metal2 straps on the diffusion
    # columns, one p-tap ring for both and the deep n-well ring outside it.
    set half_row [expr {$fingers * 0.24 + 0.145}]
    set pitch [expr {$finger + 1.3}]
    set dnw_w [expr {2 * $half_row + 7.6}]
    set dnw_h [expr {$pitch + $finger + 7.2}]
    set dnw_x [expr {$last + 2.5}]
    set dnw_y [expr {$y + 3.0}]
    set xc [expr {$dnw_x + $dnw_w / 2.0}]
    set upper [expr {$dnw_y + $dnw_h - 3.6 - $finger / 2.0}]
    set lower [expr {$upper - $pitch}]
    device XM${bit}U sky130_fd_pr__nfet_01v8 $xc $upper w $finger nf $fingers guard 0
    device XM${bit}L sky130_fd_pr__nfet_01v8 $xc $lower w $finger nf $fingers guard 0

    set ring_out [expr {$half_row + 0.6}]
    set ring_in [expr {$half_row + 0.3}]
    foreach row [list $upper $lower] {
        set top_bar [expr {$row + $finger / 2.0 + 0.16}]
        set bottom_bar [expr {$row - $finger / 2.0 - 0.39}]
        rect metal1 [expr {$xc - $ring_out}] $top_bar [expr {$xc + $ring_out}] [expr {$top_bar + 0.23}]
        rect metal1 [expr {$xc - $ring_out}] $bottom_bar [expr {$xc + $ring_out}] [expr {$bottom_bar + 0.23}]
        rect metal1 [expr {$xc - $ring_out}] $bottom_bar [expr {$xc - $ring_in}] [expr {$top_bar + 0.23}]
        rect metal1 [expr {$xc + $ring_in}] $bottom_bar [expr {$xc + $ring_out}] [expr {$top_bar + 0.23}]
    }
    set gate_upper_y [expr {$upper + $finger / 2.0 + 0.16}]
    set gate_lower_y [expr {$lower - $finger / 2.0 - 0.39}]
    rect metal1 $spine(gate_upper) $gate_upper_y $xc [expr {$gate_upper_y + 0.23}]
    rect metal1 $spine(gate_lower) $gate_lower_y $xc [expr {$gate_lower_y + 0.23}]
    via {via1 via2} $spine(gate_upper) [expr {$gate_upper_y + 0.115}]
    via {via1 via2} $spine(gate_lower) [expr {$gate_lower_y + 0.115}]
    lappend tracks(gate_upper) [list point [expr {$gate_upper_y + 0.115}]]
    lappend tracks(gate_lower) [list point [expr {$gate_lower_y + 0.115}]]

    # straps: drain over the upper row, middle across both rows, vss under the lower row
    set edge [expr {$fingers * 0.24 + 0.2}]
    set strap_top [expr {$upper + $finger / 2.0 - 0.15}]
    set strap_bottom [expr {$lower - $finger / 2.0 + 0.15}]
    rect metal2 $spine(drain) [expr {$upper + 0.25}] [expr {$xc + $edge}] $strap_top
    rect metal2 $spine(middle) [expr {$lower + 0.25}] [expr {$xc + $edge}] [expr {$upper - 0.25}]
    rect metal2 $spine(vss) $strap_bottom [expr {$xc + $edge}] [expr {$lower - 0.25}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set column_x [expr {$xc + ($k - $fingers / 2.0) * 0.48}]
        if {$k % 2 == 0} {
            rect via1 [expr {$column_x - 0.13}] [expr {$upper + 0.3}] [expr {$column_x + 0.13}] [expr {$strap_top - 0.05}]
            rect via1 [expr {$column_x - 0.13}] [expr {$lower + 0.3}] [expr {$column_x + 0.13}] [expr {$lower + $finger / 2.0 - 0.2}]
        } else {
            rect via1 [expr {$column_x - 0.13}] [expr {$upper - $finger / 2.0 + 0.2}] [expr {$column_x + 0.13}] [expr {$upper - 0.3}]
            rect via1 [expr {$column_x - 0.13}] [expr {$strap_bottom + 0.05}] [expr {$column_x + 0.13}] [expr {$lower - 0.3}]
        }
    }
    foreach {net y_strap} [list drain [expr {$upper + 1.3}] middle [expr {($upper + $lower) / 2.0}] vss [expr {$lower - 1.3}]] {
        via via2 $spine($net) $y_strap
        lappend tracks($net) [list point $y_strap]
    }

    # wells: p-tap ring (body) and the kit's deep n-well with its n-tap ring (well)
    set tap_x [expr {$half_row + 1.3}]
    box values [grid [expr {$xc - $tap_x}]] [grid [expr {$lower - $finger / 2.0 - 1.1}]] \
        [grid [expr {$xc + $tap_x}]] [grid [expr {$upper + $finger / 2.0 + 1.1}]]
    sky130::subconn_guard_draw
    box values [grid $dnw_x] [grid $dnw_y] [grid [expr {$dnw_x + $dnw_w}]] [grid [expr {$dnw_y + $dnw_h}]]
    sky130::deep_nwell_draw
    rect mcon [expr {$xc - $tap_x - 0.085}] [expr {$lower - 0.3}] [expr {$xc - $tap_x + 0.085}] [expr {$lower + 0.3}]
    rect metal1 [expr {$xc - $tap_x - 0.115}] [expr {$lower - 0.36}] [expr {$xc - $tap_x + 0.115}] [expr {$lower + 0.36}]
    rect metal1 $spine(body) [expr {$lower - 0.15}] [expr {$xc - $tap_x + 0.115}] [expr {$lower + 0.15}]
    via {via1 via2} $spine(body) $lower
    lappend tracks(body) [list point $lower]
    rect mcon [expr {$dnw_x - 0.115}] [expr {$upper - 0.3}] [expr {$dnw_x + 0.055}] [expr {$upper + 0.3}]
    rect metal1 [expr {$dnw_x - 0.145}] [expr {$upper - 0.36}] [expr {$dnw_x + 0.085}] [expr {$upper + 0.36}]
    rect metal1 $spine(well) [expr {$upper - 0.15}] [expr {$dnw_x + 0.085}] [expr {$upper + 0.15}]
    via {via1 via2} $spine(well) $upper
    lappend tracks(well) [list point $upper]

    # STUBS TO THE SPINES
    foreach net $spines {
        if {![info exists tracks($net)]} continue
        set x $spine($net)
        set ys {}
        foreach track $tracks($net) {
            lassign $track kind at_x at_y w l
            switch $kind {
                point { set at_y $at_x }
                m1 {
                    rect metal1 $x [expr {$at_y - 0.2}] $at_x [expr {$at_y + 0.2}]
                    via {via1 via2} $x $at_y
                }
                mim_top {
                    set plate [expr {$at_x - 0.73}]
                    set at_y [expr {$at_y + $l / 2.0 + 1.0}]
                    rect metal4 [expr {$plate - 0.5}] [expr {$at_y - $l / 2.0 - 1.5}] [expr {$plate + 0.5}] [expr {$at_y + 0.3}]
                    rect metal4 $plate [expr {$at_y - 0.3}] $x [expr {$at_y + 0.3}]
                    via via3 $x $at_y
                }
                mim_bottom {
                    rect metal4 [expr {$at_x + $w / 2.0 + 0.43}] [expr {$at_y - 0.3}] $x [expr {$at_y + 0.3}]
                    via via3 $x $at_y
                }
            }
            lappend ys $at_y
        }
        if {[dict exists $bus_y $net]} { lappend ys [dict get $bus_y $net] ; via via3 $x [dict get $bus_y $net] }
        set ys [lsort -real $ys]
        if {$net eq "drain"} { set drain_spine($bit) [list $x [lindex $ys end]] }
        # Spines are as wide as their via pads. Two pads of one net closer than 0.3 um left a metal3
        # notch on a narrower spine.
        rect metal3 [expr {$x - 0.4}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.4}] [expr {[lindex $ys end] + 0.4}]
        set middle_y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
        tag [dict get $net_name $net] metal3 [expr {$x - 0.3}] $middle_y [expr {$x + 0.3}] [expr {$middle_y + 0.6}]
    }
    set block_top [expr {max($block_top, $mim_top, $dnw_y + $dnw_h + 0.4)}]
}

# UNIT ROW
# Bit units interleaved about the row centre with a dummy at each end. Every top plate drops on
# metal5 to its bit's drain bus, and every bottom plate rises on metal3 to the cold bar.
set drain_bus [expr {$block_top + 2.0}]
foreach bit {0 1 2} {
    set y [expr {$drain_bus + 3.0 * $bit}]
    rect metal4 10 $y 240 [expr {$y + 2.0}]
    lassign $drain_spine($bit) x top
    rect metal3 [expr {$x - 0.3}] $top [expr {$x + 0.3}] [expr {$y + 1.3}]
    via via3 $x [expr {$y + 1.0}]
}
set unit 12.8
set unit_y [expr {$drain_bus + 12.5 + $unit / 2.0 + 0.2}]
set cold_y [expr {$unit_y + $unit / 2.0 + 1.7}]
set count {0 0 0}
set index 0
foreach bit {dummy 2 1 2 0 2 1 2 dummy} {
    set x [expr {100.0 + 16.0 * $index}]
    incr index
    if {$bit eq "dummy"} {
        device XCDUMMY$index sky130_fd_pr__cap_mim_m3_1 $x $unit_y w $unit l $unit
        rect metal4 [expr {$x + $unit / 2.0 - 1.4}] [expr {$unit_y - 0.5}] [expr {$x + $unit / 2.0 + 0.6}] [expr {$unit_y + 0.5}]
    } else {
        lset count $bit [expr {[lindex $count $bit] + 1}]
        device XC${bit}A[lindex $count $bit] sky130_fd_pr__cap_mim_m3_1 $x $unit_y w $unit l $unit
        set plate [expr {$x - 0.73}]
        set bus [expr {$drain_bus + 3.0 * $bit + 1.0}]
        set landing [expr {$unit_y - $unit / 2.0 - 1.8}]
        rect metal4 [expr {$plate - 1.0}] $landing [expr {$plate + 1.0}] [expr {$unit_y - $unit / 2.0 + 1.0}]
        rect metal5 [expr {$plate - 0.8}] [expr {$bus - 0.8}] [expr {$plate + 0.8}] [expr {$landing + 0.8}]
        via via4 $plate $bus 1.6
        via via4 $plate $landing 1.6
    }
    rect metal3 [expr {$x - 3.0}] [expr {$unit_y + $unit / 2.0 - 0.5}] [expr {$x + 3.0}] [expr {$cold_y + 1.0}]
}
set row_left [expr {100.0 - $unit / 2.0 - 0.93}]
set row_right [expr {228.0 + $unit / 2.0 + 0.93}]
rect metal3 $row_left $cold_y $row_right [expr {$cold_y + 2.0}]
tag cold metal3 $row_left $cold_y $row_right [expr {$cold_y + 2.0}]

# FIXED PART
# Top plates come down to the cold bar, bottom plates go up to a vss bar that returns down the right edge.
set fixed_l 9.4
set fixed_y [expr {$cold_y + 2.0 + 2.0 + $fixed_l / 2.0 + 0.2}]
set vss_y [expr {$fixed_y + $fixed_l / 2.0 + 1.7}]
for {set index 1} {$index <= 8} {incr index} {
    set x [expr {108.0 + 16.0 * ($index - 1)}]
    device XCF$index sky130_fd_pr__cap_mim_m3_1 $x $fixed_y w $unit l $fixed_l
    set plate [expr {$x - 0.73}]
    rect metal4 [expr {$plate - 1.5}] [expr {$cold_y + 0.3}] [expr {$plate + 1.5}] [expr {$fixed_y - $fixed_l / 2.0 + 1.0}]
    via via3 $plate [expr {$cold_y + 1.0}] 1.4
    rect metal3 [expr {$x - 3.0}] [expr {$fixed_y + $fixed_l / 2.0 - 0.5}] [expr {$x + 3.0}] [expr {$vss_y + 1.0}]
}
rect metal3 [expr {108.0 - $unit / 2.0 - 0.93}] $vss_y $right [expr {$vss_y + 2.0}]
rect metal3 [expr {$right - 2.0}] 0 $right [expr {$vss_y + 2.0}]
via via3 [expr {$right - 1.0}] 1.0 1.4

select top cell
puts "tuning_array: [box values] (internal units of 5 nm)"
gds write tuning_array
quit -noprompt
