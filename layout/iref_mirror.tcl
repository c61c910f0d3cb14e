# SIZES
set w_mirror 0.5          ;# one finger of every other PMOS mirror and cascode device
set w_reference 0.45      ;# one finger of MPR
set l_mirror 1.5
set l_cascode 0.5
set w_sink 1.0            ;# one finger of the NMOS lines
set l_sink 4.0
set l_sink_cascode 1.0
set w_switch 0.42
set w_switch_p 1.0
set w_inverter_p 0.84
set l_switch 0.15
set l_switch_p 0.35
set cap_side 16.0
set res_filter 500.0
set res_reg 250.0
set res_nr 125.0
set res_nc 50.0
set res_pc 40.0
set res_ib 10.0
set fingers_filter 20
set fingers_reg 10
set fingers_nr 6
set fingers_nc 4
set fingers_pc 2
set fingers_ib 2

# PLACEMENT
set width 95.0
set vss_y 0.4
set switch_n_y 2.0
set vdd_y 3.2
set mirror_y 4.5          ;# PMOS mirror row and the switch PMOS row
set cascode_y 7.3
set node_pitch 0.55       ;# metal2 lines between the PMOS rows
set sink_y 2.0
set sink_cascode_y 4.0
set track_y0 9.0
set track_pitch 0.8
set res_x 0.5
set res_y 23.0
set res_gap 1.0
set cap_x 1.0
set cap_y 54.0
set cap_pitch 19.0
set plate_strap 3.0       ;# from a capacitor's left edge to its metal4 strap
set bottom_strap 6.0      ;# and to its metal3 strap
set switch_x 2.5
set switch_pitch 2.0
set switch_post 0.6       ;# risers either side of a transmission gate
set mirror_gap 2.6        ;# VCM diode to the first PMOS dummy
set mirror_pitch 2.8
set sink_gap 4.8          ;# last PMOS dummy to the first NMOS dummy, clear of the n-well
set sink_pitch 5.0
set sink_group_gap 0.6

# channel tracks on metal3, bottom to top
set tracks {VDD BYPASS_B BYPASS VCM VBT NSR IBIAS VBP VREG_R VBPC_R VBNC_R VBN_R VREG VBPC VBNC VBN VSS}

# PMOS row order without its dummies, one finger a unit
set mirror_order {MPN MPR MPV MPR MPT MPR MPR MPV MPR MPN}
set cascode_of {MPR {MPRC VBP} MPN {MPNC VBNC_R} MPV {MPVC VREG_R} MPT {MPTC VBT}}
set node_line {MPR 0 MPN 1 MPV 2}

source [file join [file dirname [info script]] common.tcl]

proc track {net} {
    global tracks track_y0 track_pitch
    expr {$track_y0 + [lsearch -exact $tracks $net] * $track_pitch}
}

# metal2 up to the net's track, from local interconnect unless told otherwise
proc riser {net x y {from li}} {
    set top [track $net]
    if {$from eq "li"} {
        mcon $x $y
    }
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    via2 $x $top 0.2 0.2
}

# Resistor heads come down on metal4, which crosses the metal2 risers without touching them.
proc drop {net x y} {
    set bottom [track $net]
    mcon $x $y
    via1 $x $y
    via2 $x $y 0.2 0.2
    via3 $x $y 0.25 0.2
    rect metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $y
    via3 $x $bottom 0.25 0.2
}

# On a 0.15 um gate the source and drain are too close for a via1 beside a contact, so the
# via sits 0.45 um above the drain, clear of the source wiring below.
proc lift {x y} {
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.45}]
    via1 $x [expr {$y + 0.45}]
}

proc sd_offset {l} {
    expr {$l / 2.0 + 0.145}
}

proc gate_offset {type w} {
    expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}
}

# The generator's cell is centred on the gate in x. In y its edge away from the gate contact
# lies W/2 plus the poly end cap (0.13 um) from the channel centre, and for a PMOS another
# 0.18 um of its own n-well.
proc transistor {type name w l x y contact} {
    box 0 0 0 0
    set top [expr {$contact eq "top"}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 \
        guard 0 topc $top botc [expr {!$top}] full_metal 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set edge [expr {$w / 2.0 + ([string match p* $type] ? 0.31 : 0.13)}]
    set llx [expr {$x - ($x2 - $x1) / 2.0}]
    if {$top} {
        set lly [expr {$y - $edge}]
    } else {
        set lly [expr {$y + $edge - ($y2 - $y1)}]
    }
    move to ${llx}um ${lly}um
    select clear
}

# Magic extracts a snake 4.16 um shorter than the generator's finger sum and adds 0.13 um at
# every bend, so the finger length is set from the extracted length that LVS compares.
proc resistor {name length fingers x y} {
    set finger [expr {round(($length + 4.16 - 0.13 * ($fingers - 1)) / $fingers * 100) / 100.0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $finger nx $fingers snake 1 guard 0
    select cell $name
    move to ${x}um ${y}um
    select clear
    expr {$x + ($fingers - 1) * 0.83 + 0.35}
}

proc capacitor {name x y} {
    global cap_side
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_side l $cap_side
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# a substrate or well tap under a metal1 rail
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion [expr {$x1 - 0.2}] [expr {$y - 0.21}] [expr {$x2 + 0.2}] [expr {$y + 0.21}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.16}] [expr {$x2 + 0.1}] [expr {$y + 0.16}]
}

units microns
snap internal
load iref_mirror

# CHANNEL
foreach net $tracks {
    set y [track $net]
    rect metal3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# RAILS
set mirror_x0 [expr {$switch_x + 5 * $switch_pitch + $mirror_gap}]
set mirror_x11 [expr {$mirror_x0 + 11 * $mirror_pitch}]
set sink_x0 [expr {$mirror_x11 + $sink_gap}]
tap psd psc 0.3 [expr {$width - 0.3}] $vss_y
tap nsd nsc [expr {$switch_x - 0.8}] [expr {$mirror_x11 + 1.6}] $vdd_y
rect nwell [expr {$switch_x - 1.2}] [expr {$vdd_y - 0.4}] [expr {$mirror_x11 + 2.0}] [expr {$cascode_y + 1.0}]
riser VDD [expr {$mirror_x11 + 1.5}] $vdd_y
riser VSS 0.6 $vss_y
riser VSS [expr {$width - 0.4}] $vss_y

# PMOS MIRROR AND CASCODES
set mirror_s [sd_offset $l_mirror]
set cascode_s [sd_offset $l_cascode]
set mirror_gate [expr {$mirror_y - [gate_offset pfet $w_mirror]}]
set cascode_gate [expr {$cascode_y + [gate_offset pfet $w_mirror]}]
set jog_y [expr {$mirror_y + 0.6}]
set units [concat DUMMY $mirror_order DUMMY]
for {set i 0} {$i < [llength $units]} {incr i} {
    set unit [lindex $units $i]
    set x [expr {$mirror_x0 + $i * $mirror_pitch}]
    # The narrower MPR fingers sit lower, so that every gate contact lands on one gate line.
    set w [expr {$unit eq "MPR" ? $w_reference : $w_mirror}]
    set y [expr {$mirror_gate + [gate_offset pfet $w]}]
    mcon [expr {$x - $mirror_s}] $y
    rect metal1 [expr {$x - $mirror_s - 0.145}] $vdd_y [expr {$x - $mirror_s + 0.145}] $y

    if {$unit eq "DUMMY"} {
        # Dummies have every terminal on VDD. Their gate contacts face up, so that the VBP
        # gate line can pass underneath to its riser.
        transistor pfet_01v8_lvt DUMMY_$i $w_mirror $l_mirror $x $mirror_y top
        transistor pfet_01v8_lvt DUMMYC_$i $w_mirror $l_cascode $x $cascode_y top
        set gate [expr {$mirror_y + [gate_offset pfet $w_mirror]}]
        mcon [expr {$x + $mirror_s}] $mirror_y
        rect metal1 [expr {$x + $mirror_s - 0.145}] $vdd_y [expr {$x + $mirror_s + 0.145}] $mirror_y
        rect li [expr {$x + $mirror_s - 0.085}] [expr {$mirror_y - 0.3}] [expr {$x + $mirror_s + 0.085}] [expr {$mirror_y + 0.3}]
        rect li [expr {$x - $mirror_s - 0.085}] $mirror_y [expr {$x - $mirror_s + 0.085}] [expr {$gate + 0.085}]
        rect li [expr {$x - $mirror_s - 0.085}] [expr {$gate - 0.085}] $x [expr {$gate + 0.085}]
        foreach side {-1 1} {
            set sd [expr {$x + $side * $cascode_s}]
            mcon $sd $cascode_y
            rect metal1 [expr {$sd - 0.145}] $vdd_y [expr {$sd + 0.145}] $cascode_y
        }
        rect li [expr {$x - $cascode_s - 0.085}] $cascode_y [expr {$x - $cascode_s + 0.085}] [expr {$cascode_gate + 0.085}]
        rect li [expr {$x - $cascode_s - 0.085}] [expr {$cascode_gate - 0.085}] $x [expr {$cascode_gate + 0.085}]
        continue
    }

    lassign [dict get $cascode_of $unit] cascode net
    transistor pfet_01v8_lvt ${unit}_$i $w $l_mirror $x $y bottom
    transistor pfet_01v8_lvt ${cascode}_$i $w_mirror $l_cascode $x $cascode_y top

    # mirror drain to cascode source
    set drain [expr {$x + $mirror_s}]
    set source [expr {$x - $cascode_s}]
    mcon $drain $y
    mcon $source $cascode_y
    rect metal1 [expr {$drain - 0.145}] $y [expr {$drain + 0.145}] [expr {$jog_y + 0.115}]
    rect metal1 [expr {$source - 0.145}] [expr {$jog_y - 0.115}] [expr {$drain + 0.145}] [expr {$jog_y + 0.115}]
    rect metal1 [expr {$source - 0.145}] [expr {$jog_y - 0.115}] [expr {$source + 0.145}] $cascode_y
    if {[dict exists $node_line $unit]} {
        via1 $source [expr {$jog_y + 0.5 + [dict get $node_line $unit] * $node_pitch}]
    }

    riser $net [expr {$x + $cascode_s}] $cascode_y
}

# The units of one device share their middle node on a metal2 line between the rows.
dict for {unit line} $node_line {
    set y [expr {$jog_y + 0.5 + $line * $node_pitch}]
    set columns [lsearch -exact -all $units $unit]
    set first [expr {$mirror_x0 + [lindex $columns 0] * $mirror_pitch - $cascode_s}]
    set last [expr {$mirror_x0 + [lindex $columns end] * $mirror_pitch - $cascode_s}]
    rect metal2 [expr {$first - 0.16}] [expr {$y - 0.14}] [expr {$last + 0.16}] [expr {$y + 0.14}]
}

# gate lines
set first [expr {$mirror_x0 + $mirror_pitch}]
set last [expr {$mirror_x0 + 10 * $mirror_pitch}]
set middle [expr {$mirror_x0 + 5.5 * $mirror_pitch}]
set gate_riser [expr {$mirror_x0 - 1.5}]
rect li [expr {$gate_riser - 0.085}] [expr {$mirror_gate - 0.085}] [expr {$last + $l_mirror / 2.0}] [expr {$mirror_gate + 0.085}]
rect li [expr {$first - $l_cascode / 2.0}] [expr {$cascode_gate - 0.085}] [expr {$last + $l_cascode / 2.0}] [expr {$cascode_gate + 0.085}]
riser VBP $gate_riser $mirror_gate
riser VBPC_R [expr {$middle - $mirror_pitch}] $cascode_gate

# NMOS LINES
# Columns 0 to 4 hold the VBT mirror (MNCM, MNT) and columns 5 to 8 the lvt reference MNR.
set sink_units {DUMMY MNCM MNT MNCM DUMMY DUMMYLVT MNR MNR DUMMYLVT}
set sink_s [sd_offset $l_sink]
set sink_cascode_s [sd_offset $l_sink_cascode]
set sink_gate [expr {$sink_y - [gate_offset nfet $w_sink]}]
set sink_cascode_gate [expr {$sink_cascode_y + [gate_offset nfet $w_sink]}]
set sink_jog [expr {($sink_y + $sink_cascode_y) / 2.0}]
set sink_xs {}
for {set j 0} {$j < [llength $sink_units]} {incr j} {
    set unit [lindex $sink_units $j]
    set x [expr {$sink_x0 + $j * $sink_pitch + ($j > 4 ? $sink_group_gap : 0)}]
    lappend sink_xs $x
    set type [expr {$j > 4 ? "nfet_01v8_lvt" : "nfet_01v8"}]
    transistor $type ${unit}_$j $w_sink $l_sink $x $sink_y bottom
    set source [expr {$x - $sink_s}]
    set drain [expr {$x + $sink_s}]
    mcon $source $sink_y
    mcon $drain $sink_y
    switch -glob $unit {
        DUMMY* {
            rect metal1 [expr {$source - 0.145}] $vss_y [expr {$source + 0.145}] $sink_y
            rect metal1 [expr {$drain - 0.145}] $vss_y [expr {$drain + 0.145}] $sink_y
            rect li [expr {$x - 0.085}] $vss_y [expr {$x + 0.085}] $sink_gate
        }
        MNT {
            rect metal1 [expr {$source - 0.145}] $vss_y [expr {$source + 0.145}] $sink_y
            rect metal1 [expr {$drain - 0.145}] $sink_gate [expr {$drain + 0.145}] $sink_y
            mcon $drain $sink_gate
            riser VBT $drain $sink_y
        }
        default {
            if {$unit eq "MNCM"} {
                rect metal1 [expr {$source - 0.145}] $vss_y [expr {$source + 0.145}] $sink_y
                set cascode MNCMC
                set top_net VCM
            } else {
                riser NSR $source $sink_y
                set cascode MNRC
                set top_net VBN_R
            }
            transistor $type ${cascode}_$j $w_sink $l_sink_cascode $x $sink_cascode_y top
            set upper [expr {$x - $sink_cascode_s}]
            mcon $upper $sink_cascode_y
            rect metal1 [expr {$drain - 0.145}] $sink_y [expr {$drain + 0.145}] [expr {$sink_jog + 0.115}]
            rect metal1 [expr {$upper - 0.145}] [expr {$sink_jog - 0.115}] [expr {$drain + 0.145}] [expr {$sink_jog + 0.115}]
            rect metal1 [expr {$upper - 0.145}] [expr {$sink_jog - 0.115}] [expr {$upper + 0.145}] $sink_cascode_y
            riser $top_net [expr {$x + $sink_cascode_s}] $sink_cascode_y
        }
    }
}

# gate lines
proc gate_line {x1 x2 y l} {
    rect li [expr {$x1 - $l / 2.0}] [expr {$y - 0.085}] [expr {$x2 + $l / 2.0}] [expr {$y + 0.085}]
}
gate_line [lindex $sink_xs 1] [lindex $sink_xs 3] $sink_gate $l_sink
gate_line [lindex $sink_xs 6] [lindex $sink_xs 7] $sink_gate $l_sink
gate_line [lindex $sink_xs 1] [lindex $sink_xs 3] $sink_cascode_gate $l_sink_cascode
gate_line [lindex $sink_xs 6] [lindex $sink_xs 7] $sink_cascode_gate $l_sink_cascode
foreach {left right} {1 3 6 7} {
    set x1 [expr {[lindex $sink_xs $left] - $sink_cascode_s - 0.145}]
    set x2 [expr {[lindex $sink_xs $right] + $sink_s + 0.145}]
    rect metal1 $x1 [expr {$sink_jog - 0.115}] $x2 [expr {$sink_jog + 0.115}]
}
riser VBN_R [expr {[lindex $sink_xs 7] + 1.3}] $sink_gate
riser VBNC [lindex $sink_xs 2] $sink_cascode_gate
riser VBNC_R [expr {[lindex $sink_xs 6] + 1.7}] $sink_cascode_gate

# BYPASS SWITCHES
set switch_s [sd_offset $l_switch]
set switch_p_s [sd_offset $l_switch_p]
set switch_n_gate [expr {$switch_n_y - [gate_offset nfet $w_switch]}]
set switch_p_gate [expr {$mirror_y + [gate_offset pfet $w_switch_p]}]

# inverter
set x $switch_x
transistor pfet_01v8 MINVP $w_inverter_p $l_switch $x $mirror_y top
transistor nfet_01v8 MINVN $w_switch $l_switch $x $switch_n_y bottom
set inverter_gate [expr {$mirror_y + [gate_offset pfet $w_inverter_p]}]
mcon [expr {$x - $switch_s}] $mirror_y
rect metal1 [expr {$x - $switch_s - 0.145}] $vdd_y [expr {$x - $switch_s + 0.145}] $mirror_y
mcon [expr {$x - $switch_s}] $switch_n_y
rect metal1 [expr {$x - $switch_s - 0.145}] $vss_y [expr {$x - $switch_s + 0.145}] $switch_n_y
lift [expr {$x + $switch_s}] $mirror_y
lift [expr {$x + $switch_s}] $switch_n_y
riser BYPASS_B [expr {$x + $switch_s}] [expr {$switch_n_y + 0.45}] metal1
rect li [expr {$x - 0.785}] [expr {$inverter_gate - 0.085}] $x [expr {$inverter_gate + 0.085}]
mcon [expr {$x - 0.7}] $inverter_gate
via1 [expr {$x - 0.7}] $inverter_gate
riser BYPASS [expr {$x - 0.7}] $switch_n_gate

# transmission gates, one column for each filter
set column 1
foreach {line raw filtered} {N VBN_R VBN C VBNC_R VBNC P VBPC_R VBPC V VREG_R VREG} {
    set x [expr {$switch_x + $column * $switch_pitch}]
    transistor pfet_01v8_lvt MBY${line}P $w_switch_p $l_switch_p $x $mirror_y top
    transistor nfet_01v8_lvt MBY${line}N $w_switch $l_switch $x $switch_n_y bottom
    foreach side {-1 1} net [list $raw $filtered] {
        set post [expr {$x + $side * $switch_post}]
        foreach y [list $mirror_y $switch_n_y] offset [list $switch_p_s $switch_s] {
            set sd [expr {$x + $side * $offset}]
            mcon $sd $y
            rect metal1 [expr {min($sd, $post) - 0.145}] [expr {$y - 0.115}] [expr {max($sd, $post) + 0.145}] [expr {$y + 0.115}]
        }
        via1 $post $mirror_y
        riser $net $post $switch_n_y metal1
    }
    incr column
}
set first [expr {$switch_x + $switch_pitch}]
set last [expr {$switch_x + 4 * $switch_pitch}]
gate_line [expr {$switch_x - 0.8}] $last $switch_n_gate $l_switch
gate_line $first $last $switch_p_gate $l_switch_p
riser BYPASS_B $first $switch_p_gate

# VCM diode
set x [expr {$switch_x + 5 * $switch_pitch}]
set diode_gate [expr {$mirror_y + [gate_offset pfet $w_switch]}]
transistor pfet_01v8 MPCM $w_switch $l_switch $x $mirror_y top
mcon [expr {$x - $switch_s}] $mirror_y
rect metal1 [expr {$x - $switch_s - 0.145}] $vdd_y [expr {$x - $switch_s + 0.145}] $mirror_y
rect li $x [expr {$diode_gate - 0.085}] [expr {$x + $switch_s + 0.085}] [expr {$diode_gate + 0.085}]
rect li [expr {$x + $switch_s - 0.085}] $mirror_y [expr {$x + $switch_s + 0.085}] $diode_gate
lift [expr {$x + $switch_s}] $mirror_y
riser VCM [expr {$x + $switch_s}] [expr {$mirror_y + 0.45}] metal1

# RESISTORS
set head_y [expr {$res_y + 1.08}]
set x $res_x
foreach {name length fingers ends} [list \
        RFN $res_filter $fingers_filter {VBN_R VBN} \
        RFC $res_filter $fingers_filter {VBNC_R VBNC} \
        RFP $res_filter $fingers_filter {VBPC_R VBPC} \
        RFV $res_filter $fingers_filter {VREG_R VREG} \
        RREG $res_reg $fingers_reg {VSS VREG_R} \
        RNR $res_nr $fingers_nr {NSR VSS} \
        RNC $res_nc $fingers_nc {VBN_R VBNC_R} \
        RPC $res_pc $fingers_pc {VBPC_R VBP} \
        RIB $res_ib $fingers_ib {IBIAS VBPC_R}] {
    set right [resistor $name $length $fingers $x $res_y]
    drop [lindex $ends 0] [expr {$x + 0.175}] $head_y
    drop [lindex $ends 1] [expr {$right - 0.175}] $head_y
    set x [expr {$right + $res_gap}]
}

# FILTER CAPACITORS
# Each top plate comes down on metal4 to its track, and each bottom plate on metal3 to VSS,
# the top track, which no other metal3 crosses.
set column 0
foreach {name net} {CFN VBN CFC VBNC CFP VBPC CFV VREG} {
    set x [expr {$cap_x + $column * $cap_pitch}]
    capacitor $name $x $cap_y
    set plate_x [expr {$x + $plate_strap}]
    rect metal4 [expr {$plate_x - 0.5}] [track $net] [expr {$plate_x + 0.5}] [expr {$cap_y + 2.0}]
    via3 $plate_x [track $net] 0.25 0.2
    rect metal3 [expr {$x + $bottom_strap}] [track VSS] [expr {$x + $bottom_strap + 2.0}] [expr {$cap_y + 0.5}]
    incr column
}

# PORTS
set index 1
foreach net {IBIAS BYPASS VBP VBPC VBN VBNC VBT VCM VREG VDD VSS} {
    pin $net metal3 0.5 [track $net] $index
    incr index
}

gds write build/gds/iref_mirror.gds
quit -noprompt
