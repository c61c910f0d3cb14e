# SIZES
set w_mirror 0.5          ;# one finger of every other PMOS mirror and cascode device
set w_reference 0.45      ;# one finger of MPR
set l_mirror 1.5
set l_cascode 0.5
set w_sink 1.0            ;# one finger of the NMOS lines
set l_tail 4.0            ;# MNT
set l_sink 2.0            ;# MNR
set l_sink_cascode 1.0
set w_switch 0.42
set w_switch_p 1.0
set w_inverter_p 0.84
set l_switch 0.15
set l_switch_p 0.35
set w_clamp 0.42          ;# one finger of MCLR
set l_clamp 2.0
set fingers_clamp 11      ;# in each of its rows
set clamp_rows 2
set w_follower 4.0        ;# one finger of MCMR
set l_follower 0.5
set fingers_follower 8
set w_clamp_source 0.42   ;# MPVS
set l_clamp_source 20.0
set w_clamp_sink 1.0      ;# MNVD and MNV
set l_clamp_sink 1.0
set cap_side 16.0
set res_filter 500.0
set res_reg 237.0
set res_nr 14.0
set res_nc 16.5
set res_pc 50.0
set res_ib 10.0
set res_cg 11.25
set fingers_filter 20
set fingers_reg 10
set fingers_nr 4
set fingers_nc 4
set fingers_pc 2
set fingers_ib 2
set fingers_cg 2

# PLACEMENT
set width 95.0
set vss_y 0.4
set switch_n_y 2.0
set vdd_y 3.2
set mirror_y 4.5          ;# PMOS mirror row and the switch PMOS row
set cascode_y 7.3
set node_pitch 0.55       ;# metal2 lines between the PMOS rows
set tail_y 2.0
set sink_y 4.0            ;# lowest MNR row, over MNT
set sink_cascode_y 6.0
set sink_rows 4
set sink_row_pitch 4.8
set upper_y 22.8          ;# lowest row over the sink rows
set follower_y0 21.55     ;# MCMR's lowest diffusion edge
set upper_pitch 1.3
set track_pitch 0.8
set res_x 0.5
set res_gap 1.0
set cap_x 1.0
set cap_pitch 19.0        ;# across and up
set plate_strap 4.0       ;# from a capacitor's left edge to its metal4 strap
set bottom_strap 5.5      ;# and to its metal3 strap, both clear of the resistor heads
set cap_lane 18.55        ;# and to the metal4 lane right of its metal4 bottom plate contact
set switch_x 2.5
set switch_pitch 2.0
set switch_post 0.6       ;# risers either side of a transmission gate
set mirror_gap 3.0        ;# last transmission gate to the first PMOS dummy
set mirror_pitch 2.8
set sink_gap 4.8          ;# last PMOS dummy to the first NMOS dummy, clear of the n-well
set tail_pitch 5.0        ;# MNT and its dummies
set sink_pitch 3.4        ;# MNR and its dummies
set clamp_x 14.3          ;# left diffusion edge of MCLR

# channel tracks on metal3, bottom to top
# Every filtered line has a supply track between it and the unfiltered and switching lines, and
# so have VCM, VCLP and VCG from BYPASS and BYPASS_B, since a tile of columns shares this bias.
set tracks {VDD BYPASS_B BYPASS VDD_SHIELD VCM VCLP VCG VBT NSR IBIAS VBP VREG_R VBPC_R VBNC_R VBN_R
            VSS_SHIELD VREG VBPC VBNC VBN VSS}
set short_tracks {BYPASS_B BYPASS}

# PMOS row order without its dummies, one finger a unit
set mirror_order {MPN MPN MPN MPN MPR MPV MPR MPT MPR MPR MPV MPR MPN MPN MPN MPN}
set cascode_of {MPR {MPRC VBP 2} MPV {MPVC VREG_R 1} MPT {MPTC VBT 1}}
set node_line {MPR 0 MPN 1 MPV 2}

# MIM units by row, bottom first
# The units of a net touch, so that their plates join without a strap over another net's unit.
set cap_rows {
    {CFN CFP CVM CFC CFV}
    {CFN CFN CCG CFC CFC}
    {CFN CFN CCG CFC CFC}
}
set cap_net {CFN VBN CFC VBNC CFP VBPC CFV VREG CVM VCM CCG VCG}

source [file join [file dirname [info script]] common.tcl]

set upper_tap_y [expr {max($upper_y + ($clamp_rows - 1) * $upper_pitch + $w_clamp, $follower_y0 + $w_follower) + 0.8}]
set track_y0 [expr {$upper_tap_y + 0.8}]
set res_y [expr {$track_y0 + ([llength $tracks] - 1) * $track_pitch + 1.2}]
set cap_y [expr {$res_y + 31.0}]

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

proc diff_width {l nf} {
    expr {$nf * ($l + 0.29) + 0.29}
}

# contact stripe k of a device centred on x, counted from its left end
proc stripe {x l nf k} {
    expr {$x - [diff_width $l $nf] / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc gate_x {x l nf k} {
    expr {[stripe $x $l $nf $k] + 0.145 + $l / 2.0}
}

# The generator's cell is centred on its diffusion in x. In y its edge away from the gate
# contacts lies W/2 plus the poly end cap (0.13 um) from the channel centre, and for a PMOS
# another 0.18 um of its own n-well.
proc transistor {type name w l x y contact {nf 1}} {
    box 0 0 0 0
    set top [expr {$contact eq "top"}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 \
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

proc gate_line {x1 x2 y l} {
    rect li [expr {$x1 - $l / 2.0}] [expr {$y - 0.085}] [expr {$x2 + $l / 2.0}] [expr {$y + 0.085}]
}

units microns
snap internal
load iref_mirror

# CHANNEL
set bypass_end [expr {$switch_x + 1.0}]
foreach net $tracks {
    set y [track $net]
    set right [expr {$net in $short_tracks ? $bypass_end : $width}]
    rect metal3 0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# RAILS
set mirror_x0 [expr {$switch_x + 4 * $switch_pitch + $mirror_gap}]
set mirror_end [expr {$mirror_x0 + ([llength $mirror_order] + 1) * $mirror_pitch}]
set sink_x0 [expr {$mirror_end + $sink_gap}]
tap psd psc 0.3 [expr {$width - 0.3}] $vss_y
tap nsd nsc [expr {$switch_x - 0.8}] [expr {$mirror_end + 1.6}] $vdd_y
rect nwell [expr {$switch_x - 1.2}] [expr {$vdd_y - 0.4}] [expr {$mirror_end + 2.0}] [expr {$cascode_y + 0.75}]

# The supply risers also tie the shield tracks, and the right one the VSS end of the upper tap rail.
set vdd_x [expr {$mirror_end + 1.5}]
riser VDD_SHIELD $vdd_x $vdd_y
via2 $vdd_x [track VDD] 0.2 0.2
foreach x [list 0.6 [expr {$width - 0.4}]] {
    riser VSS $x $vss_y
    via2 $x [track VSS_SHIELD] 0.2 0.2
}
via1 [expr {$width - 0.4}] $upper_tap_y

# PMOS MIRROR AND CASCODES
set mirror_s [sd_offset $l_mirror]
set cascode_s [sd_offset $l_cascode]
set mirror_gate [expr {$mirror_y - [gate_offset pfet $w_mirror]}]
set cascode_gate [expr {$cascode_y + [gate_offset pfet $w_mirror]}]
set jog_y [expr {$mirror_y + 0.6}]
set units [concat DUMMY $mirror_order DUMMY]
set node_xs {}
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

    transistor pfet_01v8_lvt ${unit}_$i $w $l_mirror $x $y bottom
    set drain [expr {$x + $mirror_s}]
    mcon $drain $y

    # MPN has no cascode: its drain is VCG, on its line between the rows.
    if {$unit eq "MPN"} {
        set line_y [expr {$jog_y + 0.5 + [dict get $node_line MPN] * $node_pitch}]
        rect metal1 [expr {$drain - 0.145}] $y [expr {$drain + 0.145}] $line_y
        via1 $drain $line_y
        dict lappend node_xs MPN $drain
        continue
    }

    # mirror drain to the cascode sources, the outer stripes of a cascode
    lassign [dict get $cascode_of $unit] cascode net fingers
    transistor pfet_01v8_lvt ${cascode}_$i $w_mirror $l_cascode $x $cascode_y top $fingers
    set sources {}
    for {set k 0} {$k <= $fingers} {incr k 2} {
        lappend sources [stripe $x $l_cascode $fingers $k]
    }
    set left [lindex $sources 0]
    rect metal1 [expr {$drain - 0.145}] $y [expr {$drain + 0.145}] [expr {$jog_y + 0.115}]
    rect metal1 [expr {$left - 0.145}] [expr {$jog_y - 0.115}] [expr {$drain + 0.145}] [expr {$jog_y + 0.115}]
    foreach source $sources {
        mcon $source $cascode_y
        rect metal1 [expr {$source - 0.145}] [expr {$jog_y - 0.115}] [expr {$source + 0.145}] $cascode_y
    }
    if {[dict exists $node_line $unit]} {
        via1 $left [expr {$jog_y + 0.5 + [dict get $node_line $unit] * $node_pitch}]
        dict lappend node_xs $unit $left
    }

    riser $net [stripe $x $l_cascode $fingers 1] $cascode_y
}

# The units of one device share their middle node on a metal2 line between the rows.
dict for {unit line} $node_line {
    set y [expr {$jog_y + 0.5 + $line * $node_pitch}]
    set xs [lsort -real [dict get $node_xs $unit]]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.14}]
}
riser VCG [lindex [dict get $node_xs MPN] end] [expr {$jog_y + 0.5 + [dict get $node_line MPN] * $node_pitch}] metal1

# gate lines
set cascoded [lsearch -all -not -exact $mirror_order MPN]
set first [expr {$mirror_x0 + ([lindex $cascoded 0] + 1) * $mirror_pitch}]
set last [expr {$mirror_x0 + ([lindex $cascoded end] + 1) * $mirror_pitch}]
set middle [expr {$mirror_x0 + ([llength $mirror_order] + 1) / 2.0 * $mirror_pitch}]
set gate_riser [expr {$mirror_x0 - 1.5}]
rect li [expr {$gate_riser - 0.085}] [expr {$mirror_gate - 0.085}] [expr {$mirror_end - $mirror_pitch + $l_mirror / 2.0}] [expr {$mirror_gate + 0.085}]
gate_line $first $last $cascode_gate $l_cascode
riser VBP $gate_riser $mirror_gate
riser VBPC_R [expr {$middle - $mirror_pitch}] $cascode_gate

# NMOS LINES
# MNT sits between two dummies, and the columns of MNR under MNRC stand in rows over it, each
# row between two lvt dummies. Instance names stay unique, since gencell changes an instance
# that already has the name instead of placing a new one.
set tail_units {DUMMY MNT DUMMY}
set sink_units {DUMMYLVT MNR MNR MNR MNR MNR MNR DUMMYLVT}
set tail_s [sd_offset $l_tail]
set tail_gate [expr {$tail_y - [gate_offset nfet $w_sink]}]
for {set j 0} {$j < [llength $tail_units]} {incr j} {
    set unit [lindex $tail_units $j]
    set x [expr {$sink_x0 + $j * $tail_pitch}]
    set source [expr {$x - $tail_s}]
    set drain [expr {$x + $tail_s}]
    transistor nfet_01v8 ${unit}_N$j $w_sink $l_tail $x $tail_y bottom
    mcon $source $tail_y
    mcon $drain $tail_y
    rect metal1 [expr {$source - 0.145}] $vss_y [expr {$source + 0.145}] $tail_y
    if {$unit eq "DUMMY"} {
        rect metal1 [expr {$drain - 0.145}] $vss_y [expr {$drain + 0.145}] $tail_y
        rect li [expr {$x - 0.085}] $vss_y [expr {$x + 0.085}] $tail_gate
        continue
    }
    rect metal1 [expr {$drain - 0.145}] $tail_gate [expr {$drain + 0.145}] $tail_y
    rect li [expr {$x - $l_tail / 2.0}] [expr {$tail_gate - 0.085}] [expr {$drain + 0.085}] [expr {$tail_gate + 0.085}]
    mcon $drain $tail_gate
    riser VBT $drain $tail_y
}

set sink_s [sd_offset $l_sink]
set sink_cascode_s [sd_offset $l_sink_cascode]
set columns [lsearch -exact -all $sink_units MNR]
set first [expr {$sink_x0 + [lindex $columns 0] * $sink_pitch}]
set last [expr {$sink_x0 + [lindex $columns end] * $sink_pitch}]
set vbn_r_x [expr {$last + 1.3}]
set vbnc_r_x [expr {$last + 2.0}]
set nnr_x [expr {($first + $last) / 2.0}]
for {set row 0} {$row < $sink_rows} {incr row} {
    set y [expr {$sink_y + $row * $sink_row_pitch}]
    set y_cascode [expr {$sink_cascode_y + $row * $sink_row_pitch}]
    set gate [expr {$y - [gate_offset nfet $w_sink]}]
    set cascode_gate [expr {$y_cascode + [gate_offset nfet $w_sink]}]
    set jog [expr {($y + $y_cascode) / 2.0}]
    set nsr_y [expr {$y - 1.05}]                      ;# MNR sources
    set vbn_r_y [expr {$cascode_gate + 0.55}]         ;# MNRC drains
    for {set j 0} {$j < [llength $sink_units]} {incr j} {
        set unit [lindex $sink_units $j]
        set x [expr {$sink_x0 + $j * $sink_pitch}]
        set source [expr {$x - $sink_s}]
        set drain [expr {$x + $sink_s}]
        transistor nfet_01v8_lvt ${unit}_${row}_$j $w_sink $l_sink $x $y bottom

        # A dummy reaches VSS from its outer stripe only, down past the dummies below it, so
        # that its inner stripe stays clear of the VBNC_R riser's landings.
        if {$unit eq "DUMMYLVT"} {
            set outer [expr {$j ? $drain : $source}]
            mcon $outer $y
            rect metal1 [expr {$outer - 0.145}] $vss_y [expr {$outer + 0.145}] $y
            foreach stripe [list $source $drain] {
                rect li [expr {$stripe - 0.085}] [expr {$gate - 0.085}] [expr {$stripe + 0.085}] $y
            }
            rect li [expr {$source - 0.085}] [expr {$gate - 0.085}] [expr {$drain + 0.085}] [expr {$gate + 0.085}]
            continue
        }

        transistor nfet_01v8_lvt MNRC_${row}_$j $w_sink $l_sink_cascode $x $y_cascode top
        set upper [expr {$x - $sink_cascode_s}]
        set cascode_drain [expr {$x + $sink_cascode_s}]
        mcon $source $y
        mcon $drain $y
        mcon $upper $y_cascode
        mcon $cascode_drain $y_cascode
        rect metal1 [expr {$source - 0.145}] $nsr_y [expr {$source + 0.145}] $y
        rect metal1 [expr {$drain - 0.145}] $y [expr {$drain + 0.145}] [expr {$jog + 0.115}]
        rect metal1 [expr {$upper - 0.145}] [expr {$jog - 0.115}] [expr {$upper + 0.145}] $y_cascode
        rect metal1 [expr {$cascode_drain - 0.145}] $y_cascode [expr {$cascode_drain + 0.145}] $vbn_r_y
    }

    # joins, gate lines and risers
    rect metal1 [expr {$first - $sink_cascode_s - 0.145}] [expr {$jog - 0.115}] [expr {$last + $sink_s + 0.145}] [expr {$jog + 0.115}]
    rect metal1 [expr {$first - $sink_s - 0.145}] [expr {$nsr_y - 0.115}] [expr {$last - $sink_s + 0.145}] [expr {$nsr_y + 0.115}]
    rect metal1 [expr {$first + $sink_cascode_s - 0.145}] [expr {$vbn_r_y - 0.115}] $vbn_r_x [expr {$vbn_r_y + 0.115}]
    gate_line $first $last $gate $l_sink
    gate_line $first $last $cascode_gate $l_sink_cascode
    rect li $last [expr {$gate - 0.085}] [expr {$vbn_r_x + 0.085}] [expr {$gate + 0.085}]
    rect li $last [expr {$cascode_gate - 0.085}] [expr {$vbnc_r_x + 0.085}] [expr {$cascode_gate + 0.085}]
    via1 $vbn_r_x $vbn_r_y
    via1 $nnr_x $jog
    if {$row == 0} {
        riser NSR [expr {$first - $sink_s}] $y
        riser VBN_R $vbn_r_x $gate
        riser VBNC_R $vbnc_r_x $cascode_gate
        continue
    }
    via1 [expr {$first - $sink_s}] $y
    foreach {x level} [list $vbn_r_x $gate $vbnc_r_x $cascode_gate] {
        mcon $x $level
        via1 $x $level
    }
}

# The rows share NNR on a metal2 strap down the middle of the block.
set jog [expr {($sink_y + $sink_cascode_y) / 2.0}]
rect metal2 [expr {$nnr_x - 0.15}] $jog [expr {$nnr_x + 0.15}] [expr {$jog + ($sink_rows - 1) * $sink_row_pitch}]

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
# Alternate columns are mirrored, so that posts of neighbouring columns carry like lines, and a
# VSS riser runs up the middle of each column between its raw and filtered posts.
set column 1
foreach {line raw filtered} {N VBN_R VBN C VBNC_R VBNC P VBPC_R VBPC V VREG_R VREG} {
    set x [expr {$switch_x + $column * $switch_pitch}]
    transistor pfet_01v8_lvt MBY${line}P $w_switch_p $l_switch_p $x $mirror_y top
    transistor nfet_01v8_lvt MBY${line}N $w_switch $l_switch $x $switch_n_y bottom
    set nets [expr {$column % 2 ? [list $raw $filtered] : [list $filtered $raw]}]
    foreach side {-1 1} net $nets {
        set post [expr {$x + $side * $switch_post}]
        foreach y [list $mirror_y $switch_n_y] offset [list $switch_p_s $switch_s] {
            set sd [expr {$x + $side * $offset}]
            mcon $sd $y
            rect metal1 [expr {min($sd, $post) - 0.145}] [expr {$y - 0.115}] [expr {max($sd, $post) + 0.145}] [expr {$y + 0.115}]
        }
        via1 $post $mirror_y
        riser $net $post $switch_n_y metal1
    }
    rect metal2 [expr {$x - 0.15}] [expr {$switch_n_y - 0.3}] [expr {$x + 0.15}] [track VSS_SHIELD]
    via2 $x [track VSS_SHIELD] 0.2 0.2
    incr column
}
set first [expr {$switch_x + $switch_pitch}]
set last [expr {$switch_x + 4 * $switch_pitch}]
gate_line [expr {$switch_x - 0.8}] $last $switch_n_gate $l_switch

# The PMOS gate line reaches the inverter output beside the first column, in metal1 over the
# inverter's own gate line.
set strap_x [expr {$first - $switch_pitch / 2.0 + 0.3}]
rect li [expr {$strap_x - 0.085}] [expr {$switch_p_gate - 0.085}] [expr {$last + $l_switch_p / 2.0}] [expr {$switch_p_gate + 0.085}]
mcon $strap_x $switch_p_gate
rect metal1 [expr {$switch_x + $switch_s - 0.145}] [expr {$mirror_y + 0.45}] [expr {$strap_x + 0.145}] [expr {$switch_p_gate + 0.115}]

# UPPER ROWS
# MCLR takes two rows in a well of its own, its drains strapped up to its gate line in li. It
# rises at its left end, where the mirror below has no riser. MCMR, MPVS in a VDD well, and
# MNVD and MNV sit to its right. The tap rail over them is VCM over MCLR and MCMR, whose
# sources it takes, VDD over MPVS, and VSS at the right end.
set clamp_xc [expr {$clamp_x + [diff_width $l_clamp $fingers_clamp] / 2.0}]
set clamp_right [expr {$clamp_x + [diff_width $l_clamp $fingers_clamp]}]
set vclp_x [expr {$clamp_x - 1.3}]
set vcm_x [expr {$clamp_x - 0.7}]
set follower_x [expr {$clamp_right + 0.85}]
set follower_xc [expr {$follower_x + [diff_width $l_follower $fingers_follower] / 2.0}]
set follower_y [expr {$follower_y0 + $w_follower / 2.0}]
set follower_bar [expr {$follower_y0 - 0.45}]
set vcg_x [expr {$follower_x + [diff_width $l_follower $fingers_follower] + 0.45}]
set vdd_upper_x [expr {$vcg_x + 0.6}]
set source_well [expr {$vcg_x + 0.4}]
set source_xc [expr {$source_well + 0.18 + [diff_width $l_clamp_source 1] / 2.0}]
set source_well_right [expr {$source_xc + [diff_width $l_clamp_source 1] / 2.0 + 0.3}]
set diode_x [expr {$source_well_right + 0.45 + [diff_width $l_clamp_sink 1] / 2.0}]
set clamp_sink_x [expr {$diode_x + 2.0}]

# MCLR
for {set row 0} {$row < $clamp_rows} {incr row} {
    set y [expr {$upper_y + $row * $upper_pitch + $w_clamp / 2.0}]
    set pad [expr {$y + [gate_offset pfet $w_clamp]}]
    transistor pfet_01v8_lvt MCLR_$row $w_clamp $l_clamp $clamp_xc $y top $fingers_clamp
    for {set k 0} {$k <= $fingers_clamp} {incr k} {
        set x [stripe $clamp_xc $l_clamp $fingers_clamp $k]
        if {$k % 2} {
            rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $pad
        } else {
            mcon $x $y
        }
    }
    rect li [expr {$vclp_x - 0.085}] [expr {$pad - 0.085}] \
        [expr {[stripe $clamp_xc $l_clamp $fingers_clamp $fingers_clamp] + 0.085}] [expr {$pad + 0.085}]
    rect metal1 [expr {$vcm_x - 0.145}] [expr {$y - 0.115}] \
        [expr {[stripe $clamp_xc $l_clamp $fingers_clamp [expr {$fingers_clamp / 2 * 2}]] + 0.145}] [expr {$y + 0.115}]
    mcon $vclp_x $pad
    via1 $vclp_x $pad
}
riser VCLP $vclp_x [expr {$upper_y + $w_clamp / 2.0 + [gate_offset pfet $w_clamp]}] metal1
rect metal1 [expr {$vcm_x - 0.145}] [expr {$upper_y + $w_clamp / 2.0}] [expr {$vcm_x + 0.145}] $upper_tap_y
riser VCM $vcm_x $upper_tap_y metal1
tap nsd nsc [expr {$clamp_x + 0.3}] [expr {$clamp_right - 0.3}] $upper_tap_y
rect nwell [expr {$clamp_x - 0.4}] [expr {$upper_y - 0.31}] [expr {$clamp_right + 0.4}] [expr {$upper_tap_y + 0.45}]

# MCMR
# Its drains share a bar under it that the mirror's VDD riser crosses.
transistor nfet_01v8_lvt MCMR $w_follower $l_follower $follower_xc $follower_y top $fingers_follower
for {set k 0} {$k <= $fingers_follower} {incr k} {
    set x [stripe $follower_xc $l_follower $fingers_follower $k]
    mcon $x $follower_y
    if {$k % 2} {
        rect metal1 [expr {$x - 0.145}] $follower_bar [expr {$x + 0.145}] $follower_y
    } else {
        rect metal1 [expr {$x - 0.145}] $follower_y [expr {$x + 0.145}] $upper_tap_y
    }
}
set last_source [stripe $follower_xc $l_follower $fingers_follower $fingers_follower]
rect metal1 [expr {[stripe $follower_xc $l_follower $fingers_follower 1] - 0.145}] [expr {$follower_bar - 0.115}] \
    [expr {max($vdd_x + 0.16, $last_source - 0.645)}] [expr {$follower_bar + 0.115}]
via1 $vdd_x $follower_bar

# The VSS rail is too far below for latch-up, so a tap under MCMR rises to the VSS shield track.
set follower_tap_y [expr {$follower_bar - 0.45}]
set follower_tap_x [expr {$follower_x + 2.5}]         ;# between the mirror's risers
tap psd psc [expr {$follower_x + 0.4}] [expr {$follower_x + [diff_width $l_follower $fingers_follower] - 0.4}] $follower_tap_y
riser VSS_SHIELD $follower_tap_x $follower_tap_y metal1
rect metal1 [expr {$vcm_x - 0.16}] [expr {$upper_tap_y - 0.16}] [expr {$last_source + 0.145}] [expr {$upper_tap_y + 0.16}]
set follower_pad [expr {$follower_y + [gate_offset nfet $w_follower]}]
rect li [expr {[gate_x $follower_xc $l_follower $fingers_follower 0] - $l_follower / 2.0}] [expr {$follower_pad - 0.085}] \
    [expr {$vcg_x + 0.085}] [expr {$follower_pad + 0.085}]
riser VCG $vcg_x $follower_pad

# MPVS
set source_y [expr {$upper_tap_y - 1.0 - $w_clamp_source / 2.0}]
set source_left [stripe $source_xc $l_clamp_source 1 0]
set source_right [stripe $source_xc $l_clamp_source 1 1]
rect metal1 [expr {$vdd_upper_x - 0.16}] [expr {$upper_tap_y - 0.16}] [expr {$source_well_right - 0.1}] [expr {$upper_tap_y + 0.16}]
riser VDD_SHIELD $vdd_upper_x $upper_tap_y metal1
via2 $vdd_upper_x [track VDD] 0.2 0.2
transistor pfet_01v8_lvt MPVS $w_clamp_source $l_clamp_source $source_xc $source_y top
mcon $source_left $source_y
rect metal1 [expr {$source_left - 0.145}] $source_y [expr {$source_left + 0.145}] $upper_tap_y
mcon $source_right $source_y
riser VBP $source_xc [expr {$source_y + [gate_offset pfet $w_clamp_source]}]
tap nsd nsc [expr {$source_well + 0.5}] [expr {$source_well_right - 0.5}] $upper_tap_y
rect nwell $source_well [expr {$source_y - $w_clamp_source / 2.0 - 0.31}] $source_well_right [expr {$upper_tap_y + 0.45}]

# MNVD and MNV
# Their sources share a bar under the row to the right VSS riser, and their gates a gate line
# that the diode's drain reaches in li.
set sink_row [expr {$upper_y + $w_clamp_sink / 2.0}]
set sink_pad [expr {$sink_row + [gate_offset nfet $w_clamp_sink]}]
set sink_bar [expr {$upper_y - 0.45}]
transistor nfet_01v8_lvt MNVD $w_clamp_sink $l_clamp_sink $diode_x $sink_row top
transistor nfet_01v8_lvt MNV $w_clamp_sink $l_clamp_sink $clamp_sink_x $sink_row top
set vnv_x [stripe $diode_x $l_clamp_sink 1 0]
foreach x [list [stripe $diode_x $l_clamp_sink 1 1] [stripe $clamp_sink_x $l_clamp_sink 1 1]] {
    mcon $x $sink_row
    rect metal1 [expr {$x - 0.145}] $sink_bar [expr {$x + 0.145}] $sink_row
}
rect metal1 [expr {[stripe $diode_x $l_clamp_sink 1 1] - 0.145}] [expr {$sink_bar - 0.115}] [expr {$width - 0.24}] [expr {$sink_bar + 0.115}]
via1 [expr {$width - 0.4}] $sink_bar
rect li [expr {$vnv_x - 0.085}] $sink_row [expr {$vnv_x + 0.085}] $sink_pad
rect li [expr {$vnv_x - 0.085}] [expr {$sink_pad - 0.085}] [expr {$clamp_sink_x + $l_clamp_sink / 2.0}] [expr {$sink_pad + 0.085}]
mcon $vnv_x $sink_row
rect metal1 [expr {$vnv_x - 0.145}] $sink_row [expr {$vnv_x + 0.145}] [expr {$source_y + 0.115}]
rect metal1 [expr {$source_right - 0.145}] [expr {$source_y - 0.115}] [expr {$vnv_x + 0.145}] [expr {$source_y + 0.115}]
riser VCLP [stripe $clamp_sink_x $l_clamp_sink 1 0] $sink_row
tap psd psc [expr {$source_well_right + 0.6}] [expr {$width - 0.6}] $upper_tap_y
rect metal1 [expr {$width - 0.7}] [expr {$upper_tap_y - 0.16}] [expr {$width - 0.24}] [expr {$upper_tap_y + 0.16}]

# RESISTORS
# Filter resistors alternate in direction, so that like ends of neighbours face each other.
set head_y [expr {$res_y + 1.08}]
set x $res_x
foreach {name length fingers ends} [list \
        RFN $res_filter $fingers_filter {VBN_R VBN} \
        RFC $res_filter $fingers_filter {VBNC VBNC_R} \
        RFP $res_filter $fingers_filter {VBPC_R VBPC} \
        RFV $res_filter $fingers_filter {VREG VREG_R} \
        RNR $res_nr $fingers_nr {VSS NSR} \
        RNC $res_nc $fingers_nc {VBN_R VBNC_R} \
        RPC $res_pc $fingers_pc {VBPC_R VBP} \
        RREG $res_reg $fingers_reg {VREG_R VSS} \
        RIB $res_ib $fingers_ib {IBIAS VBPC_R} \
        RCG $res_cg $fingers_cg {VBNC_R VCG}] {
    set right [resistor $name $length $fingers $x $res_y]
    drop [lindex $ends 0] [expr {$x + 0.175}] $head_y
    drop [lindex $ends 1] [expr {$right - 0.175}] $head_y
    set x [expr {$right + $res_gap}]
}

# CAPACITORS
# Each top plate in the bottom row comes down on metal4 to its track, and each bottom plate on
# metal3 to VSS, the top track, which no other metal3 crosses. An upper unit joins the unit
# below it on its net, or else, on a rung in the gap below, the unit to its left. CCG has
# neither, so its rung meets a lane down the gap to its left. The lane passes CVM, which is
# harmless, since MCMR makes VCM follow VCG anyway.
for {set row 0} {$row < [llength $cap_rows]} {incr row} {
    set y [expr {$cap_y + $row * $cap_pitch}]
    set rung_y [expr {$y + 0.2 - ($cap_pitch - $cap_side) / 2.0}]
    for {set column 0} {$column < [llength [lindex $cap_rows $row]]} {incr column} {
        set name [lindex $cap_rows $row $column]
        set net [dict get $cap_net $name]
        set x [expr {$cap_x + $column * $cap_pitch}]
        set plate_x [expr {$x + $plate_strap}]
        capacitor ${name}_[expr {$row * 5 + $column}] $x $y
        if {$row == 0} {
            rect metal4 [expr {$plate_x - 0.5}] [track $net] [expr {$plate_x + 0.5}] [expr {$y + 2.0}]
            via3 $plate_x [track $net] 0.25 0.2
            rect metal3 [expr {$x + $bottom_strap}] [track VSS] [expr {$x + $bottom_strap + 2.0}] [expr {$y + 0.5}]
            continue
        }
        rect metal3 [expr {$x + $bottom_strap}] [expr {$y - $cap_pitch + $cap_side}] [expr {$x + $bottom_strap + 2.0}] [expr {$y + 0.5}]

        set below [dict get $cap_net [lindex $cap_rows [expr {$row - 1}] $column]]
        set left [expr {$column ? [dict get $cap_net [lindex $cap_rows $row [expr {$column - 1}]]] : ""}]
        if {$below eq $net} {
            rect metal4 [expr {$plate_x - 0.5}] [expr {$y - $cap_pitch + $cap_side - 2.0}] [expr {$plate_x + 0.5}] [expr {$y + 2.0}]
            continue
        }
        rect metal4 [expr {$plate_x - 0.5}] [expr {$rung_y - 0.5}] [expr {$plate_x + 0.5}] [expr {$y + 2.0}]
        if {$left eq $net} {
            set end [expr {$plate_x - $cap_pitch}]
            rect metal4 [expr {$end - 0.5}] [expr {$rung_y - 0.5}] [expr {$end + 0.5}] [expr {$y + 2.0}]
        } else {
            set end [expr {$x - $cap_pitch + $cap_lane}]
            rect metal4 [expr {$end - 0.3}] [track $net] [expr {$end + 0.3}] $rung_y
            via3 $end [track $net] 0.25 0.2
        }
        rect metal4 [expr {min($end, $plate_x) - 0.5}] [expr {$rung_y - 0.5}] [expr {max($end, $plate_x) + 0.5}] [expr {$rung_y + 0.5}]
    }
}

# PORTS
set index 1
foreach net {IBIAS BYPASS VBP VBPC VBN VBNC VBT VCM VCG VCLP VREG VDD VSS} {
    pin $net metal3 0.5 [track $net] $index
    incr index
}

gds write build/gds/iref_mirror.gds
quit -noprompt
