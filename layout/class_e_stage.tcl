drc off
cellname create class_e_stage
load class_e_stage

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name device x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} {port make $index}
}

# STRIPES
# Vertical metal 3 over the rows, each net landing by via2 on the metal 2 straps of its own net. The
# drain stripes cover the cascode rows only, and vss takes their places over the switch rows.
set stripes {
    vss    {-13.5 -1.5 1.5 13.5}
    source {-22.5 -16.5 -10.5 -4.5 4.5 10.5 16.5 22.5}
    drain  {-19.5 -7.5 7.5 19.5}
}

# ROWS
# Every row spans the same 48 um. Strips alternate between the two nets of a row, the even ones (the
# row ends included) on the first net. The cascode keeps the drain on the inner strips.
proc row {name kind yc upper lower} {
    global stripes
    if {$kind eq "switch"} {
        place $name nfet_01v8 0 $yc w 3 l 0.15 nf 100 viagt 100 viagb 100
        set fingers 100; set pitch 0.48; set width 3.0; set bus -25.8
        set nets {vss source}
        set taps [concat [dict get $stripes vss] [dict get $stripes drain]]
    } else {
        place $name nfet_g5v0d10v5 0 $yc w 5 l 0.5 nf 60 viagt 100 viagb 100
        set fingers 60; set pitch 0.79; set width 5.0; set bus -27.75
        set nets {source drain}
        set taps [dict get $stripes vss]
    }
    set half [expr {$fingers * $pitch / 2.0}]
    set top [expr {$width / 2.0 - 0.2}]
    set ring [expr {$width / 2.0 + 0.785 + ($kind eq "switch" ? 0 : 0.18)}]

    # straps
    foreach net [list $upper $lower] side {1 -1} {
        set y1 [expr {$yc + $side * 0.3}]
        set y2 [expr {$yc + $side * $top}]
        rect m2 [expr {-$half - 0.3}] $y1 [expr {$half + 0.3}] $y2
        for {set j 0} {$j <= $fingers} {incr j} {
            if {[lindex $nets [expr {$j % 2}]] ne $net} continue
            set x [expr {($j - $fingers / 2) * $pitch}]
            rect m1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
            rect via1 [expr {$x - 0.13}] [expr {$yc + $side * 0.4}] [expr {$x + 0.13}] [expr {$yc + $side * ($top - 0.1)}]
        }
        set landing [expr {$kind eq "switch" && $net eq "vss" ? $taps : [dict get $stripes $net]}]
        foreach x $landing {
            rect via2 [expr {$x - 0.6}] [expr {$yc + $side * 0.4}] [expr {$x + 0.6}] [expr {$yc + $side * ($top - 0.1)}]
        }
    }

    # gate bars, top and bottom, out to the gate bus
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * ($width / 2.0 + 0.16)}]
        set y2 [expr {$yc + $side * ($width / 2.0 + 0.45)}]
        rect m1 [expr {$bus - 0.65}] $y1 [expr {$half + 0.1}] $y2
        rect m1 [expr {$bus - 0.65}] [expr {$y1 - $side * 0.11}] [expr {$bus + 0.65}] [expr {$y2 + $side * 0.1}]
        rect via1 [expr {$bus - 0.5}] [expr {$y1 + $side * 0.01}] [expr {$bus + 0.5}] [expr {$y2 - $side * 0.02}]
    }

    # guard ring taps to the vss stripes
    foreach side {1 -1} {
        set rc [expr {$yc + $side * $ring}]
        foreach x $taps {
            rect m1 [expr {$x - 0.7}] [expr {$rc - $side * 0.115}] [expr {$x + 0.7}] [expr {$rc + $side * 0.315}]
            rect via1 [expr {$x - 0.5}] [expr {$rc - $side * 0.065}] [expr {$x + 0.5}] [expr {$rc + $side * 0.195}]
            rect m2 [expr {$x - 0.6}] [expr {$rc - $side * 0.115}] [expr {$x + 0.6}] [expr {$rc + $side * 0.365}]
            rect via2 [expr {$x - 0.5}] [expr {$rc - $side * 0.055}] [expr {$x + 0.5}] [expr {$rc + $side * 0.225}]
        }
    }
}

# Cascode rows above and below the two switch rows, so that the source strap is short and symmetric
row cascode_a cascode 18.5 drain source
row cascode_b cascode 10.0 drain source
row switch_a switch 3.0 source vss
row switch_b switch -3.0 vss source
row cascode_c cascode -10.0 source drain
row cascode_d cascode -18.5 source drain

# metal 3 stripes
foreach x [dict get $stripes vss] {rect m3 [expr {$x - 0.8}] -30.0 [expr {$x + 0.8}] 30.0}
foreach x [dict get $stripes source] {rect m3 [expr {$x - 0.8}] -18.3 [expr {$x + 0.8}] 18.3}
foreach x [dict get $stripes drain] {rect m3 [expr {$x - 0.8}] -5.8 [expr {$x + 0.8}] 5.8} ;# vss

# vss plate over the switch rows
rect m4 -24.3 -6.8 24.3 6.8
foreach x [concat [dict get $stripes vss] [dict get $stripes drain]] {
    rect via3 [expr {$x - 0.6}] -5.5 [expr {$x + 0.6}] 5.5
}

# DRAIN
# Metal 4 bars over the drain stripes' ends and a 6 um spine to the shunt capacitor
foreach side {1 -1} {
    foreach x [dict get $stripes drain] {
        rect m3 [expr {$x - 0.8}] [expr {$side * 10.2}] [expr {$x + 0.8}] [expr {$side * 27.0}]
        rect via3 [expr {$x - 0.6}] [expr {$side * 23.3}] [expr {$x + 0.6}] [expr {$side * 26.7}]
    }
    rect m4 -20.5 [expr {$side * 23.0}] 33.0 [expr {$side * 27.0}]
}
rect m4 27.0 -27.0 33.0 27.0

# SWITCH GATE
rect m2 -26.45 -5.1 -25.15 5.1
rect via2 -26.3 -0.5 -25.3 0.5
rect m3 -30.5 -0.8 -25.15 0.8

# CASCODE GATE
# 2.7 kohm from vdd18 and four 30 um MIMs to vss, above the rows
place rgate res_high_po_0p35 -27.75 36.0 l 1.7
place cgate cap_mim_m3_1 7.0 64.0 w 30 l 30 nx 2 ny 2
rect m2 -28.5 -21.6 -27.0 35.2
rect m1 -28.05 33.2 -27.45 35.1
rect via1 -27.88 33.3 -27.62 35.0
rect m3 -28.5 30.6 -27.0 32.0
rect via2 -28.25 30.8 -27.25 31.8
rect via3 -28.25 30.8 -27.25 31.8
rect m4 -28.5 30.6 37.6 32.0
rect m4 -24.0 31.9 3.0 32.6
rect m4 9.0 31.9 37.0 32.6
rect m3 -25.46 33.0 39.46 95.0
rect m3 -20.0 30.0 20.0 33.0
rect m1 -28.05 36.9 -27.45 38.8
rect via1 -27.88 37.0 -27.62 38.7
rect m2 -28.5 36.8 -27.0 96.0

# SHUNT CAPACITOR
# Two MIMs in series from the drain, the upper one's top plate on the spine. Both plates of each MIM come
# up on metal 4, the bottom one as a strip along its right side.
set shunt 16
set cx [expr {36.0 + $shunt / 2.0}]
set cy [expr {2.0 + $shunt / 2.0}]
set strip [expr {36.43 + $shunt}]
set rx [expr {$strip + 4.57}]
place cshunt_top cap_mim_m3_1 $cx $cy w $shunt l $shunt
place cshunt_bottom cap_mim_m3_1 $cx -$cy w $shunt l $shunt
place rshunt_mid res_xhigh_po_0p35 $rx 0.0 l 27
rect m4 33.0 [expr {$cy - $shunt / 2.0 + 1.0}] 35.8 [expr {$cy + $shunt / 2.0 - 1.0}]
rect m3 [expr {$cx - $shunt / 2.0 + 1.0}] -28.05 [expr {$cx + $shunt / 2.0 - 1.0}] [expr {-2.15 - $shunt}]

# middle plates, and the resistor from them to vss
rect m4 $strip -1.0 [expr {$strip + 1.57}] 15.5
rect m4 [expr {$cx - 3.0}] -1.0 [expr {$strip + 1.57}] 1.0
rect m4 [expr {$cx - 3.0}] -2.6 [expr {$cx + 3.0}] -1.0
rect m4 $strip 13.5 [expr {$rx + 0.3}] 15.5
foreach {y1 y2} {13.5 15.5 -15.5 -13.5} {
    rect m1 [expr {$rx - 0.3}] $y1 [expr {$rx + 0.3}] $y2
    rect via1 [expr {$rx - 0.13}] [expr {$y1 + 0.1}] [expr {$rx + 0.13}] [expr {$y2 - 0.1}]
    rect m2 [expr {$rx - 0.3}] $y1 [expr {$rx + 0.3}] $y2
    rect via2 [expr {$rx - 0.14}] [expr {$y1 + 0.1}] [expr {$rx + 0.14}] [expr {$y2 - 0.1}]
}
rect m3 [expr {$rx - 0.3}] 13.5 [expr {$rx + 0.3}] 15.5
rect via3 [expr {$rx - 0.16}] 13.6 [expr {$rx + 0.16}] 15.4
rect m3 [expr {$rx - 0.7}] -30.0 [expr {$rx + 0.7}] -13.5

# VSS
rect m3 -25.0 28.0 25.0 30.0
rect m3 -25.0 -30.0 [expr {$rx + 1.0}] -28.0

# PINS
# The four ports first, in the schematic's order, then the inner nets that the benches probe
pin gate m3 -30.5 -0.8 -29.0 0.8 1
pin drain m4 27.0 -2.0 33.0 2.0 2
pin vdd18 m2 -28.5 94.0 -27.0 96.0 3
pin vss m4 -3.0 -1.0 3.0 1.0 4
pin source m3 3.7 -1.0 5.3 1.0
pin cascode_gate m2 -28.5 -2.0 -27.0 2.0
pin shunt_mid m4 [expr {$strip - 4.0}] -1.0 $strip 1.0

gds write class_e_stage

quit -noprompt
