# SIZES
set w_mirror 0.5                ;# per unit, 7 units each for MPIN and MPOUT
set l_mirror 1.5
set w_cascode 0.5               ;# per finger, 14 fingers each for MPINC and MPOUTC
set l_cascode 0.5
set nf_cascode 14
set w_sink 1.0                  ;# per finger, 20 fingers each for MSUB and MSUBC
set l_sink 2.0
set l_sink_cascode 1.0
set nf_sink_row 12              ;# two rows of 10 fingers, a dummy at each end
set l_rsub 8.85                 ;# two bars in series
set w_cg 4.0
set l_cg 0.5
set nf_cg 6
set w_clamp 0.42
set l_clamp 2.0
set w_gate_switch 0.42
set w_s_switch 1.0
set l_nswitch 0.15
set l_pswitch 0.35

# MIRROR ORDER
# A is MPIN, B is MPOUT, D a dummy tied to VDD. The lower row sits half a pitch to the right, so
# both devices have their centroid at slot 3.5 of the upper row and four of their seven units in
# the upper row. Every unit has its drain on the left, and the current runs the same way in all.
set upper_row BABAABAB
set lower_row ABBDAAB

# PLACEMENT
set x_mirror 4.0                ;# slot 0 of the upper mirror row
set pitch_mirror 2.35           ;# one unit on its own diffusion
set gate_reach 0.675            ;# gate contact of a mirror unit off its diffusion
set x_mpoutc 6.275
set x_mpinc 18.175
set x_sink_left 0.6             ;# left end of the MSUBC and MSUB diffusions
set x_rsub 7.7
set x_cg 19.315
set x_clamp 1.97                ;# its source lands on the fourth MPOUTC drain
set x_clamp_tap 3.765
set x_vss_left 0.3
set x_gp_in_join 0.3
set x_bus_left 0.58
set x_bus_right 23.9
set x_ptap_right 23.5           ;# short of the X jog
set x_spine 24.3                ;# GP_IN above the well edge, S below it
set x_nswitch 25.0
set x_pswitch 26.4
set x_tg_mid 25.65
set x_cgoff 23.7
set x_ntap 27.34
set x_cal 27.0
set x_cal_b 27.8
set x_right 28.4
set x_well_main 24.1
set x_well_column [expr {$x_pswitch - 0.68}]

set y_r0 17.6                   ;# upper mirror row
set y_gp_in_top [expr {$y_r0 + $w_mirror / 2.0 + $gate_reach}]
set y_vdd [expr {$y_gp_in_top + 0.575}]
set y_top [expr {$y_vdd + 0.45}]
set y_gp_out [expr {$y_r0 - $w_mirror / 2.0 - $gate_reach}]
set y_r1 [expr {$y_gp_out - $w_mirror / 2.0 - $gate_reach}]
set y_gp_in_bottom [expr {$y_r1 - $w_mirror / 2.0 - $gate_reach}]
set y_ni [expr {$y_gp_in_bottom - 0.415}]
set y_no [expr {$y_ni - 0.46}]
set y_vbpc [expr {$y_no - 0.435}]
set y_cascode [expr {$y_vbpc - 0.57}]
set y_x [expr {$y_cascode - 0.48}]
set y_well [expr {$y_cascode - 0.56}]
set y_ptap [expr {$y_cascode - 1.05}]
set y_clamp [expr {$y_ptap - 1.35}]
set y_s [expr {$y_clamp - 0.75}]
set y_subc_a [expr {$y_s - 0.62}]
set y_subc_b [expr {$y_subc_a - 1.55}]
set y_cg [expr {$y_s - 2.3}]
set y_cg_gate [expr {$y_cg - $w_cg / 2.0 - 0.275}]
set y_iout [expr {$y_cg_gate - 0.425}]
set y_rsub [expr {$y_subc_b - 2.1}]
set y_vss_mid [expr {$y_rsub - 1.155}]  ;# bottom edge of the RSUB guard ring
set y_ns [expr {$y_vss_mid - 0.47}]
set y_nrs [expr {$y_ns - 0.46}]
set y_sub_a [expr {$y_nrs - 0.515}]
set y_sub_b [expr {$y_sub_a - 1.55}]
set y_vss [expr {$y_sub_b - 1.0}]
set y_join [expr {$y_gp_out + 0.675}]   ;# switch rows, top to bottom
set y_to_x $y_x
set y_to_vbp [expr {($y_join + $y_to_x) / 2.0}]
set y_cin [expr {$y_s - 0.85}]
set y_cg_switch [expr {$y_cin - 2.5}]

source [file join [file dirname [info script]] common.tcl]

proc mcon_tall {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    cut viali $x $y
}

# source or drain contact down to metal2
proc sd {x y} {
    mcon $x $y
    via1 $x $y
}

proc hline {layer x1 x2 y half} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# The generator draws no gate contact, so its cell is symmetric and centred on the device.
proc mos {name device w l nf x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${device} $name w $w l $l nf $nf m 1 \
        guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc contact_offset {l} {
    expr {$l / 2.0 + 0.145}
}

# x of contact stripe k of a device of nf fingers centred on x
proc stripe {x l nf k} {
    expr {$x - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc finger {x l nf k} {
    expr {[stripe $x $l $nf $k] + [contact_offset $l]}
}

# One poly contact on a gate, off the diffusion edge at y_edge in direction dir (1 up, -1
# down). The distance to the edge is the generator's, which keeps a PMOS licon clear of psdm.
proc gate_pad {device x y_edge dir l} {
    set offset [expr {[string match p* $device] ? 0.32 : 0.275}]
    set y [expr {$y_edge + $dir * $offset}]
    if {$l < 0.33} {
        vline poly $x $y_edge $y [expr {$l / 2.0}]
        square poly $x $y 0.165
    } else {
        vline poly $x $y_edge [expr {$y + $dir * 0.165}] [expr {$l / 2.0}]
    }
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    cut pc $x $y
    return $y
}

proc gate_contact {device x y_edge dir l} {
    set y [gate_pad $device $x $y_edge $dir $l]
    mcon $x $y
    return $y
}

# A mirror gate takes its contact on a 0.33 um neck, gate_reach off the diffusion. Pads of both
# rows then meet on one line in the channel, and every rail keeps clear of the other net's
# poly ends, which is what couples GP_IN to GP_OUT.
proc mirror_gate {x y_edge dir} {
    global gate_reach
    set y [expr {$y_edge + $dir * $gate_reach}]
    vline poly $x $y_edge $y 0.165
    square poly $x $y 0.165
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    cut pc $x $y
    return $y
}

# switch control up to metal3 and out to the right edge
proc control {x y_contact y_line} {
    global x_right
    vline metal1 $x $y_contact $y_line 0.115
    via1 $x $y_line
    via2 $x $y_line
    hline metal3 $x $x_right $y_line 0.15
}

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        cut $contact $x $y
        mcon $x $y
    }
}

proc column_tap {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect li [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.25} {set y [expr {$y + 0.5}]} {
        cut $contact $x $y
        mcon $x $y
    }
}

# A via down onto a bus. Pads closer than metal2 spacing are joined at the end.
proc land {x y} {
    global landings
    via1 $x $y
    lappend landings($y) $x
}

proc join_landings {} {
    global landings
    foreach y [array names landings] {
        set xs [lsort -real $landings($y)]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.001 && $b - $a < 0.47} {
                hline metal2 $a $b $y 0.16
            }
        }
    }
}

# A dummy gate between two stripes of one net is tied to them in li, so LVS drops it.
proc tie_dummy {x_left x_right y1 y2} {
    rect li [expr {$x_left - 0.085}] $y1 [expr {$x_right + 0.085}] $y2
}

units microns
snap internal
load subtractor

# MIRROR ROWS
set c_mirror [contact_offset $l_mirror]
set half_mirror [expr {$w_mirror / 2.0}]
set gp_in_last 0
set gp_out_first 1e9
foreach {row y slots} [list upper $y_r0 "D${upper_row}D" lower $y_r1 "D${lower_row}D"] {
    set shift [expr {$row eq "upper" ? -1.0 : -0.5}]
    for {set i 0} {$i < [string length $slots]} {incr i} {
        set unit [string index $slots $i]
        set x [expr {$x_mirror + ($i + $shift) * $pitch_mirror}]
        mos M${row}$i pfet_01v8_lvt $w_mirror $l_mirror 1 $x $y
        set drain [expr {$x - $c_mirror}]
        set source [expr {$x + $c_mirror}]

        # Upper A, lower B and upper dummies take their gate contact on top.
        set up [expr {($row eq "upper") == ($unit ne "B")}]
        set dir [expr {$up ? 1 : -1}]
        set y_edge [expr {$y + $dir * $half_mirror}]
        set y_pad [mirror_gate $x $y_edge $dir]
        if {$unit eq "D"} {
            tie_dummy $drain $source [expr {min($y - 0.27, $y_pad - 0.085)}] [expr {max($y + 0.27, $y_pad + 0.085)}]
        } else {
            mcon $x $y_pad
            if {$unit eq "A"} {
                set gp_in_last [expr {max($gp_in_last, $x)}]
            } else {
                set gp_out_first [expr {min($gp_out_first, $x)}]
            }
            sd $drain $y
            set bus [expr {$unit eq "A" ? $y_ni : $y_no}]
            vline metal2 $drain $y $bus 0.1
            land $drain $bus
        }
        sd $source $y
        vline metal2 $source $y $y_vdd 0.1
        via1 $source $y_vdd
    }
}

# MIRROR GATE RAILS
hline metal1 $x_gp_in_join $x_spine $y_gp_in_top 0.115
hline metal1 $x_gp_in_join [expr {$gp_in_last + 0.145}] $y_gp_in_bottom 0.115
vline metal1 $x_gp_in_join $y_gp_in_bottom $y_gp_in_top 0.115
via1 $x_spine $y_gp_in_top
hline metal1 [expr {$gp_out_first - 0.145}] [expr {$x_tg_mid + 0.1}] $y_gp_out 0.115

# MIRROR BUSES
hline metal1 $x_bus_left $x_bus_right $y_ni 0.16
hline metal1 $x_bus_left $x_bus_right $y_no 0.16

# CASCODE ROW
set c_cascode [contact_offset $l_cascode]
foreach {name x source_bus drain_bus} [list MPOUTC $x_mpoutc $y_no $y_s MPINC $x_mpinc $y_ni $y_x] {
    mos $name pfet_01v8_lvt $w_cascode $l_cascode $nf_cascode $x $y_cascode
    for {set f 0} {$f < $nf_cascode} {incr f} {
        gate_contact pfet [finger $x $l_cascode $nf_cascode $f] [expr {$y_cascode + $w_cascode / 2.0}] 1 $l_cascode
    }
    for {set k 0} {$k <= $nf_cascode} {incr k} {
        set xs [stripe $x $l_cascode $nf_cascode $k]
        set bus [expr {$k % 2 ? $drain_bus : $source_bus}]
        sd $xs $y_cascode
        vline metal2 $xs $y_cascode $bus 0.1
        land $xs $bus
    }
}
hline metal1 [expr {[finger $x_mpoutc $l_cascode $nf_cascode 0] - 0.145}] \
    [expr {[finger $x_mpinc $l_cascode $nf_cascode 13] + 0.145}] $y_vbpc 0.115

# X runs from the MPINC drains to its switch below the GP_IN spine.
set x_x_first [stripe $x_mpinc $l_cascode $nf_cascode 1]
set y_x_jog [expr {$y_to_x - 0.55}]
hline metal1 [expr {$x_x_first - 0.16}] [expr {$x_well_main + 0.1}] $y_x 0.16
vline metal1 $x_well_main $y_x $y_x_jog 0.1
hline metal1 $x_well_main $x_tg_mid $y_x_jog 0.1
vline metal1 $x_tg_mid $y_x_jog $y_to_x 0.1

# CLAMP
# MCL has a well of its own on S, 1.27 um clear of the VDD well above.
mos MCL pfet_01v8_lvt $w_clamp $l_clamp 1 $x_clamp $y_clamp
set c_clamp [contact_offset $l_clamp]
set x_clamp_source [expr {$x_clamp + $c_clamp}]
sd $x_clamp_source $y_clamp
mcon [expr {$x_clamp - $c_clamp}] $y_clamp
hline metal1 0 [expr {$x_clamp - $c_clamp}] $y_clamp 0.115
set y_vclp [gate_contact pfet $x_clamp [expr {$y_clamp + $w_clamp / 2.0}] 1 $l_clamp]
hline metal1 0 $x_clamp $y_vclp 0.115
rect nwell [expr {$x_clamp - $c_clamp - 0.325}] [expr {$y_clamp - 0.42}] [expr {$x_clamp_tap + 0.385}] [expr {$y_clamp + 0.42}]
rect nsd [expr {$x_clamp_tap - 0.205}] [expr {$y_clamp - 0.21}] [expr {$x_clamp_tap + 0.205}] [expr {$y_clamp + 0.21}]
rect li [expr {$x_clamp_tap - 0.165}] [expr {$y_clamp - 0.21}] [expr {$x_clamp_tap + 0.165}] [expr {$y_clamp + 0.21}]
cut nsc $x_clamp_tap $y_clamp
mcon $x_clamp_tap $y_clamp
hline metal1 $x_clamp_source $x_clamp_tap $y_clamp 0.115

# WELLS AND VDD TAPS
# The well spans the top of the cell, so the n-tap under VDD reaches the switch column too.
set x_well_right [expr {$x_ntap + 0.41}]
rect nwell 0.2 $y_well $x_well_main $y_top
rect nwell $x_well_main [expr {$y_join + 0.6}] $x_well_right $y_top
rect nwell $x_well_column [expr {$y_cg_switch - 0.4}] $x_well_right $y_top
hline metal1 0.2 $x_right $y_vdd 0.24
tap nsd nsc 0.4 [expr {$x_well_right - 0.2}] $y_vdd
# The column tap stops its contacts short of the strip's and runs its diffusion on into it.
column_tap nsd nsc $x_ntap [expr {$y_cg_switch - 0.2}] [expr {$y_vdd - 0.3}]
rect nsd [expr {$x_ntap - 0.205}] [expr {$y_vdd - 0.4}] [expr {$x_ntap + 0.205}] $y_vdd
rect li [expr {$x_ntap - 0.165}] [expr {$y_vdd - 0.4}] [expr {$x_ntap + 0.165}] $y_vdd
vline metal1 $x_ntap [expr {$y_cg_switch - 0.2}] $y_vdd 0.115

# VSS TAPS
# The upper strip also screens S from X. The middle strip takes over from the RSUB guard ring.
tap psd psc $x_vss_left $x_ptap_right $y_ptap
hline metal1 0.14 $x_ptap_right $y_ptap 0.17
tap psd psc [expr {$x_rsub + $l_rsub / 2.0 + 3.0}] $x_right $y_vss_mid
hline metal1 0.14 $x_right $y_vss_mid 0.17
tap psd psc $x_vss_left $x_right $y_vss
hline metal1 0.14 $x_right $y_vss 0.24
foreach y [list $y_ptap $y_vss_mid $y_vss] {
    via1 $x_vss_left $y
}
vline metal2 $x_vss_left $y_ptap $y_vss 0.1

# S BUS
hline metal1 [expr {[stripe $x_mpoutc $l_cascode $nf_cascode 1] - 0.16}] [expr {$x_spine + 0.16}] $y_s 0.16
via1 $x_spine $y_s
vline metal2 $x_spine $y_s $y_cin 0.1

# SINK ROWS
# Each sink is two rows of the generator's device, gate on gate, with one poly contact between
# the rows for each finger. The end fingers are dummies tied to the outer net of their stripes.
proc sink {name l x y_a y_b y_outer y_inner} {
    global w_sink nf_sink_row
    set x_center [expr {$x + ($nf_sink_row * ($l + 0.29) + 0.29) / 2.0}]
    mos ${name}_A nfet_01v8_lvt $w_sink $l $nf_sink_row $x_center $y_a
    mos ${name}_B nfet_01v8_lvt $w_sink $l $nf_sink_row $x_center $y_b
    set y_gap_top [expr {$y_a - $w_sink / 2.0}]
    set y_gap_bottom [expr {$y_b + $w_sink / 2.0}]
    set y_gate [expr {($y_gap_top + $y_gap_bottom) / 2.0}]
    for {set f 0} {$f < $nf_sink_row} {incr f} {
        set xf [finger $x_center $l $nf_sink_row $f]
        rect poly [expr {$xf - $l / 2.0}] $y_gap_bottom [expr {$xf + $l / 2.0}] $y_gap_top
        rect li [expr {$xf - 0.165}] [expr {$y_gate - 0.085}] [expr {$xf + 0.165}] [expr {$y_gate + 0.085}]
        cut pc $xf $y_gate
        if {$f == 0 || $f == $nf_sink_row - 1} {
            tie_dummy [stripe $x_center $l $nf_sink_row $f] [stripe $x_center $l $nf_sink_row [expr {$f + 1}]] \
                $y_gap_bottom $y_gap_top
        } else {
            mcon $xf $y_gate
        }
    }
    set first [finger $x_center $l $nf_sink_row 1]
    set last [finger $x_center $l $nf_sink_row [expr {$nf_sink_row - 2}]]
    hline metal1 [expr {$first - 0.145}] [expr {$last + 0.145}] $y_gate 0.115

    # even stripes inside the dummies carry the inner net
    for {set k 0} {$k <= $nf_sink_row} {incr k} {
        set xs [stripe $x_center $l $nf_sink_row $k]
        set is_inner [expr {$k % 2 == 0 && $k > 0 && $k < $nf_sink_row}]
        set bus [expr {$is_inner ? $y_inner : $y_outer}]
        set y_far [expr {abs($bus - $y_a) > abs($bus - $y_b) ? $y_a : $y_b}]
        sd $xs $y_a
        sd $xs $y_b
        vline metal2 $xs $y_far $bus 0.1
        land $xs $bus
    }
    return [list $first $y_gate]
}

lassign [sink MSUBC $l_sink_cascode $x_sink_left $y_subc_a $y_subc_b $y_ns $y_s] x_vbnc y_vbnc
lassign [sink MSUB $l_sink $x_sink_left $y_sub_a $y_sub_b $y_nrs $y_ns] x_vbn y_vbn
set x_sink_right [expr {$x_sink_left + $nf_sink_row * ($l_sink + 0.29) + 0.45}]
hline metal1 $x_bus_left $x_sink_right $y_ns 0.16
hline metal1 $x_bus_left $x_sink_right $y_nrs 0.16

# RSUB
# The kit's snake option is not used, because Magic extracts its bent body 4 um short.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RSUB w 0.35 l $l_rsub nx 2 snake 0 m 1 guard 1
select cell RSUB
rotate 90
lassign [box values] x1 y1 x2 y2
move to [expr {$x_rsub - ($x2 - $x1) / 2.0}]um [expr {$y_rsub - ($y2 - $y1) / 2.0}]um
select clear
set x_rsub_end [expr {$l_rsub / 2.0}]
set x_rsub_nrs [expr {$x_rsub - $x_rsub_end - 1.91}]   ;# between the first two MSUBC stripes
set x_rsub_vss [expr {$x_rsub - $x_rsub_end - 0.5}]
set y_rsub_bar 0.415
vline metal1 [expr {$x_rsub + $x_rsub_end + 1.0}] [expr {$y_rsub - $y_rsub_bar}] [expr {$y_rsub + $y_rsub_bar}] 0.15
via1 $x_rsub_nrs [expr {$y_rsub + $y_rsub_bar}]
vline metal2 $x_rsub_nrs [expr {$y_rsub + $y_rsub_bar}] $y_nrs 0.1
via1 $x_rsub_nrs $y_nrs
vline metal1 $x_rsub_vss [expr {$y_rsub - $y_rsub_bar}] $y_vss_mid 0.125

# guard ring to the middle VSS strip
for {set x [expr {$x_rsub - $x_rsub_end - 1.8}]} {$x < $x_rsub + $x_rsub_end + 1.9} {set x [expr {$x + 1.0}]} {
    mcon $x $y_vss_mid
}

# COMMON-GATE DEVICE MCG
# S stripes rise to the S bus in metal1 and IOUT stripes drop in metal2 under the CG rail. Each
# strap covers only the half of its stripe next to its bus, which keeps S and IOUT metal apart.
mos MCG nfet_01v8_lvt $w_cg $l_cg $nf_cg $x_cg $y_cg
for {set f 0} {$f < $nf_cg} {incr f} {
    gate_contact nfet [finger $x_cg $l_cg $nf_cg $f] [expr {$y_cg - $w_cg / 2.0}] -1 $l_cg
}
for {set k 0} {$k <= $nf_cg} {incr k} {
    set xs [stripe $x_cg $l_cg $nf_cg $k]
    if {$k % 2} {
        foreach dy {1.6 1.0} {
            mcon $xs [expr {$y_cg + $dy}]
        }
        vline metal1 $xs $y_s [expr {$y_cg + 0.885}] 0.115
    } else {
        foreach dy {-1.0 -1.6} {
            mcon $xs [expr {$y_cg + $dy}]
        }
        vline metal1 $xs [expr {$y_cg - 0.885}] [expr {$y_cg - 1.6}] 0.115
        via1 $xs [expr {$y_cg - 1.6}]
        vline metal2 $xs [expr {$y_cg - 1.6}] $y_iout 0.1
    }
}
set x_iout_first [stripe $x_cg $l_cg $nf_cg 0]
hline metal2 [expr {$x_iout_first - 0.1}] [expr {[stripe $x_cg $l_cg $nf_cg $nf_cg] + 0.1}] $y_iout 0.14

# SWITCHES
# N and P of each transmission gate sit side by side. The outer contacts join in metal2 from
# the spine, the inner ones in metal1 at x_tg_mid, and the controls leave in metal3 to the
# right edge, so that no control line crosses GP_IN, GP_OUT or S.
proc transmission_gate {w y p_name n_name} {
    global x_nswitch x_pswitch x_spine x_tg_mid l_nswitch l_pswitch
    mos $n_name nfet_01v8_lvt $w $l_nswitch 1 $x_nswitch $y
    mos $p_name pfet_01v8_lvt $w $l_pswitch 1 $x_pswitch $y
    set c_n [contact_offset $l_nswitch]
    set c_p [contact_offset $l_pswitch]

    # outer
    sd [expr {$x_nswitch - $c_n}] $y
    sd [expr {$x_pswitch + $c_p}] $y
    hline metal2 [expr {$x_spine - 0.1}] [expr {$x_pswitch + $c_p}] $y 0.1

    # inner
    mcon_tall [expr {$x_nswitch + $c_n}] $y
    mcon [expr {$x_pswitch - $c_p}] $y
    hline metal1 [expr {$x_nswitch + $c_n}] [expr {$x_pswitch - $c_p}] $y 0.115

    # The N control is lifted 0.1 um off its contact to clear the outer via pads.
    set y_n [gate_contact nfet $x_nswitch [expr {$y + $w / 2.0}] 1 $l_nswitch]
    control $x_nswitch $y_n [expr {$y_n + 0.1}]
    set y_p [gate_contact pfet $x_pswitch [expr {$y - $w / 2.0}] -1 $l_pswitch]
    control $x_pswitch $y_p $y_p
    return [list [expr {$y_n + 0.1}] $y_p]
}

lassign [transmission_gate $w_gate_switch $y_join MGJP MGJN] y_to_j y_to_j_b
lassign [transmission_gate $w_gate_switch $y_to_vbp MGBP MGBN] y_to_vbp_n y_to_vbp_b
lassign [transmission_gate $w_gate_switch $y_to_x MGXP MGXN] y_to_x_n y_to_x_b
lassign [transmission_gate $w_s_switch $y_cin MCINP MCINN] y_cal_cin y_cal_b_cin
vline metal2 $x_spine $y_gp_in_top $y_to_x 0.1

# exits
vline metal1 $x_tg_mid $y_gp_out $y_join 0.1
set y_vbp [expr {$y_to_vbp + 1.0}]
vline metal1 $x_tg_mid $y_to_vbp $y_vbp 0.1
via1 $x_tg_mid $y_vbp
hline metal2 $x_tg_mid $x_right $y_vbp 0.1
set y_cin_exit [expr {$y_cin + 1.0}]
vline metal1 $x_tg_mid $y_cin $y_cin_exit 0.1
via1 $x_tg_mid $y_cin_exit
hline metal2 $x_tg_mid $x_right $y_cin_exit 0.1

# CG SWITCHES
# MCGOFF stands left of the CG transmission gate. CG joins the outer contacts in metal2 and
# drops to the MCG gate rail in metal1, and VCG leaves from the inner contacts in metal2.
set y_sw $y_cg_switch
set c_n [contact_offset $l_nswitch]
set c_p [contact_offset $l_pswitch]
mos MCGOFF nfet_01v8_lvt $w_gate_switch $l_nswitch 1 $x_cgoff $y_sw
mos MCGN nfet_01v8_lvt $w_gate_switch $l_nswitch 1 $x_nswitch $y_sw
mos MCGP pfet_01v8_lvt $w_gate_switch $l_pswitch 1 $x_pswitch $y_sw
set x_cg_drop [expr {$x_cgoff - $c_n}]
foreach x [list $x_cg_drop [expr {$x_nswitch - $c_n}] [expr {$x_pswitch + $c_p}]] {
    sd $x $y_sw
}
hline metal2 $x_cg_drop [expr {$x_pswitch + $c_p}] $y_sw 0.1
vline metal1 $x_cg_drop $y_sw $y_cg_gate 0.115
hline metal1 [expr {[finger $x_cg $l_cg $nf_cg 0] - 0.145}] [expr {$x_cg_drop + 0.115}] $y_cg_gate 0.115

set x_off_vss [expr {$x_cgoff + $c_n}]
mcon_tall $x_off_vss $y_sw
vline metal1 $x_off_vss $y_sw $y_vss_mid 0.115

mcon_tall [expr {$x_nswitch + $c_n}] $y_sw
mcon [expr {$x_pswitch - $c_p}] $y_sw
hline metal1 [expr {$x_nswitch + $c_n}] [expr {$x_pswitch - $c_p}] $y_sw 0.115
set y_vcg [expr {$y_sw - 0.9}]
vline metal1 $x_tg_mid $y_sw $y_vcg 0.1
via1 $x_tg_mid $y_vcg
hline metal2 $x_tg_mid $x_right $y_vcg 0.1

set half_switch [expr {$w_gate_switch / 2.0}]
set y_cgoff_gate [gate_contact nfet $x_cgoff [expr {$y_sw + $half_switch}] 1 $l_nswitch]
set y_cal_cg [expr {$y_cgoff_gate + 0.1}]
control $x_cgoff $y_cgoff_gate $y_cal_cg
set y_cgp_gate [gate_contact pfet $x_pswitch [expr {$y_sw + $half_switch}] 1 $l_pswitch]
vline metal1 $x_pswitch $y_cgp_gate $y_cal_cg 0.115
via1 $x_pswitch $y_cal_cg
via2 $x_pswitch $y_cal_cg
hline metal3 [expr {$x_pswitch - 0.19}] [expr {$x_cal + 0.21}] $y_cal_cg 0.21
set y_cgn_gate [gate_contact nfet $x_nswitch [expr {$y_sw - $half_switch}] -1 $l_nswitch]
set y_cal_b_cg [expr {$y_cgn_gate - 0.1}]
control $x_nswitch $y_cgn_gate $y_cal_b_cg

# CAL and CAL_B reach both rows in metal4
foreach {x y1 y2} [list $x_cal $y_cal_cg $y_cal_cin $x_cal_b $y_cal_b_cg $y_cal_b_cin] {
    via3 $x $y1
    via3 $x $y2
    vline metal4 $x $y1 $y2 0.15
}

join_landings

# PORTS
pin X metal1 [expr {$x_x_first + 0.5}] $y_x 1
pin S metal1 2.0 $y_s 2
pin IOUT metal2 [expr {$x_iout_first + 0.5}] $y_iout 3
pin CIN metal2 [expr {$x_right - 0.2}] $y_cin_exit 4
pin CAL metal3 [expr {$x_right - 0.2}] $y_cal_cin 5
pin CAL_B metal3 [expr {$x_right - 0.2}] $y_cal_b_cin 6
pin TO_VBP metal3 [expr {$x_right - 0.2}] $y_to_vbp_n 7
pin TO_VBP_B metal3 [expr {$x_right - 0.2}] $y_to_vbp_b 8
pin TO_X metal3 [expr {$x_right - 0.2}] $y_to_x_n 9
pin TO_X_B metal3 [expr {$x_right - 0.2}] $y_to_x_b 10
pin TO_J metal3 [expr {$x_right - 0.2}] $y_to_j 11
pin TO_J_B metal3 [expr {$x_right - 0.2}] $y_to_j_b 12
pin VBP metal2 [expr {$x_right - 0.2}] $y_vbp 13
pin VBPC metal1 [expr {[finger $x_mpoutc $l_cascode $nf_cascode 0]}] $y_vbpc 14
pin VBN metal1 $x_vbn $y_vbn 15
pin VBNC metal1 $x_vbnc $y_vbnc 16
pin VCG metal2 [expr {$x_right - 0.2}] $y_vcg 17
pin VCLP metal1 0.2 $y_vclp 18
pin CLAMP metal1 0.2 $y_clamp 19
pin VDD metal1 0.5 $y_vdd 20
pin VSS metal1 0.5 $y_vss 21

gds write build/gds/subtractor.gds
quit -noprompt
