# SIZES
# Widths are per finger.
set w_mc 2.0
set l_mc 0.5
set w_bypass 1.0
set l_bypass 0.35
set w_reset 1.0
set l_reset 0.35
set w_keep 3.0
set l_keep 2.0
set w_tail 1.0
set l_tail 4.0
set w_bias 1.0
set l_bias 4.0
set w_input 0.5
set l_input 2.0
set w_follower 1.0
set l_follower 0.5
set w_load 0.5
set l_load 1.0
set w_source 0.5
set l_source 1.5
set res_fingers 13
set res_finger_l 8.82         ;# 112 um as Magic extracts the snake, bends included
set cap_side 9.0

# PLACEMENT
set width 20.4
set track 0.5                 ;# m1 track pitch in the channels
set gap 0.3                   ;# diffusion gap in the source row
set input_ends 1              ;# dummy fingers at each end of a matched row
set follower_ends 2
set load_ends 2
set x_tail 4.95
set x_bias 12.345
set x_keep 16.575
set x_pair 8.115
set x_mc 18.9
set x_follower 11.5
set x_reset 17.15
set x_load 8.115
set x_source 10.2
set x_cap 0.995               ;# capm clear of the VSS via2 on the bottom plate
set vss_y 0.35
set res_y 1.2
set rail_y 12.88             ;# upper VSS rail, above the MIM and its via stack to A

source [file join [file dirname [info script]] common.tcl]

proc drop {x y} {
    mcon $x $y
    via1 $x $y
}

proc stub {x y1 y2} {
    rect li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# li stub from a contact stripe or gate pad, landed on an m1 track
proc land {x y1 y2} {
    stub $x $y1 $y2
    mcon $x $y2
}

proc hline {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc vline {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
}

# DEVICES
# A device is placed by the centre x and the bottom edge y of its diffusion.
proc diff_width {l nf} {
    expr {$nf * ($l + 0.29) + 0.29}
}

proc stripe {x l nf k} {
    expr {$x - [diff_width $l $nf] / 2.0 + 0.145 + $k * ($l + 0.29)}
}

proc gate {x l nf k} {
    expr {$x - [diff_width $l $nf] / 2.0 + 0.29 + $l / 2.0 + $k * ($l + 0.29)}
}

# Magic's box of a generated transistor is its diffusion and poly, or its nwell for a pfet,
# so these offsets turn the diffusion edge into the corner of the box.
proc device {name model w l nf x y contact} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf m 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
        full_metal 0 viasrc 0 viadrn 0 viagate 0
    if {[string match *pfet* $model]} {
        set side 0.18
        set below [expr {$contact eq "top" ? 0.31 : 0.5}]
    } else {
        set side 0
        set below [expr {$contact eq "top" ? 0.13 : 0.44}]
    }
    select cell $name
    move to [expr {$x - [diff_width $l $nf] / 2.0 - $side}]um [expr {$y - $below}]um
    select clear
}

# gate contact row of a device, as {bottom top}
proc pad {model y w contact} {
    set near [expr {[string match *pfet* $model] ? 0.235 : 0.19}]
    if {$contact eq "top"} {
        return [list [expr {$y + $w + $near}] [expr {$y + $w + $near + 0.17}]]
    }
    return [list [expr {$y - $near - 0.17}] [expr {$y - $near}]]
}

# joins gates first to last of a device in li, and gives the centre of the pad
proc gate_line {model x l nf y w contact first last} {
    lassign [pad $model $y $w $contact] bottom top
    rect li [expr {[gate $x $l $nf $first] - $l / 2.0}] $bottom [expr {[gate $x $l $nf $last] + $l / 2.0}] $top
    expr {($bottom + $top) / 2.0}
}

# A dummy has its gate and both contacts joined in li at the gate end.
proc dummy {name model w l x y contact} {
    device $name $model $w $l 1 $x $y $contact
    lassign [pad $model $y $w $contact] bottom top
    set left [expr {[stripe $x $l 1 0] - 0.085}]
    set right [expr {[stripe $x $l 1 1] + 0.085}]
    if {$contact eq "top"} {
        rect li $left [expr {$y + $w - 0.1}] $right $top
    } else {
        rect li $left $bottom $right [expr {$y + 0.1}]
    }
}

# centres of the two end dummies of the source row
proc flanks {x l nf} {
    global gap
    set reach [expr {[diff_width $l $nf] / 2.0 + $gap + [diff_width $l 1] / 2.0}]
    list [expr {$x - $reach}] [expr {$x + $reach}]
}

# A matched row is one diffusion with dummy fingers at both ends, placed by its nf inner fingers
# as a device of nf fingers would be. Each dummy's gate is strapped in li to the outer contact of
# the inner fingers rather than to a rail, so the dummy stays off and LVS drops it as shorted.
proc matched_row {name model w l nf ends x y} {
    device $name $model $w $l [expr {$nf + 2 * $ends}] $x $y top
    lassign [pad $model $y $w top] bottom top
    foreach {outer inner first last} [list [expr {-$ends}] 0 [expr {-$ends}] -1 \
                                          [expr {$nf + $ends}] $nf $nf [expr {$nf + $ends - 1}]] {
        set x_outer [stripe $x $l $nf $outer]
        set x_inner [stripe $x $l $nf $inner]
        rect li [expr {min($x_outer, $x_inner) - 0.085}] [expr {$y - 0.2}] \
            [expr {max($x_outer, $x_inner) + 0.085}] [expr {$y + 0.1}]
        rect li [expr {min($x_outer - 0.085, [gate $x $l $nf $first] - $l / 2.0)}] $bottom \
            [expr {max($x_outer + 0.085, [gate $x $l $nf $last] + $l / 2.0)}] $top
        rect li [expr {$x_outer - 0.085}] [expr {$y + $w - 0.1}] [expr {$x_outer + 0.085}] $top
    }
}

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

units microns
snap internal
load conveyor

# ROWS AND TRACKS
# From the bottom: VSS rail, resistor under the MIM, VSS rail, bias row, input row, follower
# row, load row, source row and VDD rail. Tracks between the rows are named by their net.
# The VSS and VDD shields keep the bias lines apart from T, COL and the RSTMODE lines.
set bias_y [expr {$rail_y + 0.6}]
set vbt_y [expr {$bias_y + $w_bias + 0.55}]
set vbn_y [expr {$vbt_y + $track}]
set vss_shield_y [expr {$vbt_y + 2 * $track}]
set tail_y [expr {$vbt_y + 3 * $track}]                ;# T and COL
set input_y [expr {$tail_y + 0.4}]
set a_low_y [expr {$input_y + $w_mc + 0.75}]
set lc_low_y [expr {$a_low_y + $track}]
set lr_low_y [expr {$a_low_y + 2 * $track}]
set drain_y [expr {$a_low_y + 3 * $track}]             ;# VSS and COL
set follower_y [expr {$drain_y + 0.45}]
set col_y [expr {$follower_y + $w_follower + 0.7}]
set vreg_y [expr {$col_y + $track}]
set vdd_shield_y [expr {$col_y + 2 * $track}]
set rstmode_b_y [expr {$col_y + 3 * $track}]
set rstmode_y [expr {$col_y + 4 * $track}]
set vdd_low_y [expr {$col_y + 5 * $track}]
set a_high_y [expr {$col_y + 6 * $track}]
set load_y [expr {$a_high_y + 0.45}]
set source_y [expr {[lindex [pad $pfet_lvt $load_y $w_load top] 1] + 0.905}]
set lc_high_y [expr {$source_y + $w_source + 0.55}]
set lr_high_y [expr {$lc_high_y + $track}]
set vdd_y [expr {$lr_high_y + 0.55}]
set height [expr {$vdd_y + 0.5}]

# RAILS AND LINES
foreach y [list $vss_y $rail_y $vdd_y] {
    rect metal1 0 [expr {$y - 0.24}] $width [expr {$y + 0.24}]
}
foreach y [list $vbt_y $vbn_y $vss_shield_y $vreg_y $vdd_shield_y $rstmode_b_y $rstmode_y $vdd_low_y] {
    hline 0.16 [expr {$width - 0.16}] $y
}

# TAPS
# The tap under the upper VSS rail stops short of MK, which reaches down under the rail.
set keep_source [stripe $x_keep $l_keep 1 1]
foreach {y x1 x2 diff contact} [list $vss_y 0.3 [expr {$width - 0.3}] psd psc \
                                    $rail_y 0.3 [expr {[stripe $x_keep $l_keep 1 0] - 0.6}] psd psc \
                                    $vdd_y 0.3 [expr {$width - 0.3}] nsd nsc] {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.6}]} {
        square $contact $x $y 0.085
        mcon $x $y
    }
}
rect nwell 0 [expr {$follower_y - 0.31}] $width $height

# KEEP-ALIVE RESISTOR
# The last finger of the snake lies under the source of MK (finger pitch 0.83 um).
set res_x [expr {$keep_source - 0.175 - ($res_fingers - 1) * 0.83}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RK l $res_finger_l nx $res_fingers snake 1 guard 0
select cell RK
move to ${res_x}um ${res_y}um
select clear
rect li $res_x [expr {$vss_y - 0.15}] [expr {$res_x + 0.35}] [expr {$res_y + 1.0}]
stub $keep_source [expr {$res_y + $res_finger_l - 1.0}] $bias_y

# BIAS ROW: MT, MB, MK
device MT $nfet $w_tail $l_tail 2 $x_tail $bias_y top
device MB $nfet $w_bias $l_bias 1 $x_bias $bias_y top
# MK is wider than the row, so it hangs below it with its gate contacts in line.
device MK $nfet_lvt $w_keep $l_keep 1 $x_keep [expr {$bias_y + $w_bias - $w_keep}] top
set bias_mid [expr {$bias_y + $w_bias / 2.0}]
set t_x [stripe $x_tail $l_tail 2 1]
set pb_x [stripe $x_bias $l_bias 1 0]
set col_x [stripe $x_keep $l_keep 1 0]
foreach x [list [stripe $x_tail $l_tail 2 0] [stripe $x_tail $l_tail 2 2] [stripe $x_bias $l_bias 1 1]] {
    stub $x $rail_y $bias_y
}
foreach x [list $t_x $pb_x $col_x] {
    drop $x $bias_mid
}
set bias_pad [gate_line $nfet $x_tail $l_tail 2 $bias_y $w_tail top 0 1]
land $x_tail $bias_pad $vbt_y
land $x_bias $bias_pad $vbt_y
land $x_keep $bias_pad $vbn_y

# INPUT ROW: DUMMY, MIC MIR MIR MIC, DUMMY, MC
matched_row MIC_MIR $nfet $w_input $l_input 4 $input_ends $x_pair $input_y
device MC $nfet_lvt $w_mc $l_mc 2 $x_mc $input_y top
set a_x [stripe $x_pair $l_input 4 0]
set a_end_x [stripe $x_pair $l_input 4 4]
set d1_x [stripe $x_pair $l_input 4 2]
set vss_x [stripe $x_follower $l_follower 4 1]    ;# a follower drain, left of COL on the drain track
set pair_mid [expr {$input_y + $w_input / 2.0}]
set mc_mid [expr {$input_y + $w_mc / 2.0}]

foreach x [list $a_x $a_end_x $d1_x] {
    drop $x $pair_mid
}
via1 $a_end_x $a_low_y
vline $a_end_x $pair_mid $a_low_y
foreach k {1 3} {
    land [stripe $x_pair $l_input 4 $k] $input_y $tail_y
}
hline $t_x [stripe $x_pair $l_input 4 3] $tail_y
via1 $t_x $tail_y
vline $t_x $bias_mid $tail_y

land [stripe $x_mc $l_mc 2 0] $input_y $tail_y
land [stripe $x_mc $l_mc 2 2] $input_y $tail_y
hline $col_x [stripe $x_mc $l_mc 2 2] $tail_y
via1 $col_x $tail_y
drop $x_mc $mc_mid

land $x_mc [gate_line $nfet_lvt $x_mc $l_mc 2 $input_y $w_mc top 0 1] $a_low_y
set pair_pad [lindex [pad $nfet $input_y $w_input top] 0]
set lc_gate [gate $x_pair $l_input 4 0]
set lr_gate [gate $x_pair $l_input 4 1]
land $lc_gate $pair_pad $lc_low_y
land [gate $x_pair $l_input 4 3] $pair_pad $lc_low_y
land $lr_gate [gate_line $nfet $x_pair $l_input 4 $input_y $w_input top 1 2] $lr_low_y

# FOLLOWER ROW: DUMMIES, MFC MFR MFR MFC, DUMMIES, MRS, MBY
matched_row MFC_MFR $pfet_lvt $w_follower $l_follower 4 $follower_ends $x_follower $follower_y
device MRS $pfet_lvt $w_reset $l_reset 1 $x_reset $follower_y top
device MBY $pfet_lvt $w_bypass $l_bypass 2 $x_mc $follower_y top
set follower_mid [expr {$follower_y + $w_follower / 2.0}]
set lc_x [stripe $x_follower $l_follower 4 4]
set lr_x [stripe $x_follower $l_follower 4 2]
set vdd_x [stripe $x_reset $l_reset 1 0]

foreach {k y} [list 0 $lc_low_y 1 $drain_y 2 $lr_low_y 3 $drain_y 4 $lc_low_y] {
    land [stripe $x_follower $l_follower 4 $k] $follower_y $y
}
hline $lc_gate $lc_x $lc_low_y
hline $lr_gate $lr_x $lr_low_y
hline [stripe $x_follower $l_follower 4 1] [stripe $x_follower $l_follower 4 3] $drain_y
via1 $lc_x $lc_low_y
via1 $lr_x $lr_low_y
foreach y [list $vss_y $rail_y $vss_shield_y $drain_y] {
    via1 $vss_x $y
}
vline $vss_x $vss_y $drain_y

land [stripe $x_reset $l_reset 1 1] $follower_y $a_low_y
hline $a_x $x_mc $a_low_y
drop $vdd_x $follower_mid
via1 $vdd_x $vdd_shield_y
land [stripe $x_mc $l_bypass 2 0] $follower_y $drain_y
land [stripe $x_mc $l_bypass 2 2] $follower_y $drain_y
hline $col_x [stripe $x_mc $l_bypass 2 2] $drain_y
via1 $col_x $drain_y
drop $x_mc $follower_mid
vline $x_mc $mc_mid $follower_mid

foreach k {0 3} {
    set x [gate $x_follower $l_follower 4 $k]
    land $x [gate_line $pfet_lvt $x_follower $l_follower 4 $follower_y $w_follower top $k $k] $col_y
}
hline [gate $x_follower $l_follower 4 0] $col_x $col_y
via1 $col_x $col_y
vline $col_x $bias_mid $col_y
land $x_follower [gate_line $pfet_lvt $x_follower $l_follower 4 $follower_y $w_follower top 1 2] $vreg_y

# MRS and MBY share one RSTMODE_B stub, since each stub crosses VREG.
lassign [pad $pfet_lvt $follower_y $w_reset top] bottom top
rect li [expr {$x_reset - $l_reset / 2.0}] $bottom [expr {[gate $x_mc $l_bypass 2 1] + $l_bypass / 2.0}] $top
land $x_reset [expr {($bottom + $top) / 2.0}] $rstmode_b_y

# LOAD ROW: DUMMIES, MLC MLR MLR MLC, DUMMIES
matched_row MLC_MLR $pfet_lvt $w_load $l_load 4 $load_ends $x_load $load_y
set load_mid [expr {$load_y + $w_load / 2.0}]

foreach {k y} [list 0 $a_high_y 1 $vdd_low_y 3 $vdd_low_y 4 $a_high_y] {
    land [stripe $x_load $l_load 4 $k] $load_y $y
}
via1 $vdd_x $vdd_low_y
hline $a_x [stripe $x_load $l_load 4 4] $a_high_y
via1 $a_x $a_high_y
via1 $a_x $a_low_y

set load_pad [gate_line $pfet_lvt $x_load $l_load 4 $load_y $w_load top 0 3]
drop $d1_x $load_mid
drop $d1_x $load_pad
vline $d1_x $pair_mid $load_pad

# SOURCE ROW: DUMMY, MSC MSR, MPB MPB, MSR MSC, DUMMY
set x_group_left [expr {$x_source - [diff_width $l_source 2] - $gap}]
set x_group_right [expr {$x_source + [diff_width $l_source 2] + $gap}]
set x_source_left [lindex [flanks $x_group_left $l_source 2] 0]
set x_source_right [lindex [flanks $x_group_right $l_source 2] 1]
dummy DS1 $pfet_lvt $w_source $l_source $x_source_left $source_y bottom
device MSC_MSR $pfet_lvt $w_source $l_source 2 $x_group_left $source_y bottom
device MPB $pfet_lvt $w_source $l_source 2 $x_source $source_y bottom
device MSR_MSC $pfet_lvt $w_source $l_source 2 $x_group_right $source_y bottom
dummy DS2 $pfet_lvt $w_source $l_source $x_source_right $source_y bottom
set source_top [expr {$source_y + $w_source}]
set source_mid [expr {$source_y + $w_source / 2.0}]

foreach {x k y} [list $x_group_left 0 $lc_high_y $x_group_left 2 $lr_high_y \
                     $x_group_right 0 $lr_high_y $x_group_right 2 $lc_high_y] {
    land [stripe $x $l_source 2 $k] $source_top $y
}
foreach {x nf k} [list $x_group_left 2 1 $x_source 2 0 $x_source 2 2 $x_group_right 2 1 \
                      $x_source_left 1 0 $x_source_left 1 1 $x_source_right 1 0 $x_source_right 1 1] {
    stub [stripe $x $l_source $nf $k] $source_top $vdd_y
}
hline [stripe $x_group_left $l_source 2 0] [stripe $x_group_right $l_source 2 2] $lc_high_y
hline [stripe $x_group_left $l_source 2 2] [stripe $x_group_right $l_source 2 0] $lr_high_y
via1 $lc_x $lc_high_y
via1 $lr_x $lr_high_y
via1 $vdd_x $vdd_y
vline $lc_x $lc_low_y $lc_high_y
vline $lr_x $lr_low_y $lr_high_y
vline $vdd_x $follower_mid $vdd_y

lassign [pad $pfet_lvt $source_y $w_source bottom] bottom top
rect li [expr {[gate $x_group_left $l_source 2 0] - $l_source / 2.0}] $bottom \
    [expr {[gate $x_group_right $l_source 2 1] + $l_source / 2.0}] $top
drop $x_source [expr {($bottom + $top) / 2.0}]
drop $x_source $source_mid
vline $pb_x $bias_mid $source_mid

# COMPENSATION CAPACITOR
# The MIM lies over the resistor with its bottom plate on VSS. Its top plate is brought out
# in metal4 to a via stack on A, 1.2 um clear of the bottom plate.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CA w $cap_side l $cap_side
select cell CA
move to ${x_cap}um ${res_y}um
lassign [box values] cap_x1 cap_y1 cap_x2 cap_y2
select clear
set cap_mid [expr {($cap_y1 + $cap_y2) / 2.0}]
set stack_y [expr {$cap_y2 + 1.5}]
rect metal4 [expr {$a_x - 0.25}] $cap_mid [expr {$a_x + 0.25}] [expr {$stack_y + 0.21}]
square metal3 $a_x $stack_y 0.25
via3 $a_x $stack_y
via2 $a_x $stack_y
vline $a_x $stack_y $a_high_y
via2 $vss_x $cap_mid

# PORTS
pin COL metal2 $col_x [expr {($bias_mid + $tail_y) / 2.0}] 1
pin X metal2 $x_mc [expr {($mc_mid + $follower_mid) / 2.0}] 2
pin RSTMODE metal1 0.3 $rstmode_y 3
pin RSTMODE_B metal1 0.3 $rstmode_b_y 4
pin VBN metal1 0.3 $vbn_y 5
pin VBT metal1 0.3 $vbt_y 6
pin VREG metal1 0.3 $vreg_y 7
pin VDD metal1 0.3 $vdd_y 8
pin VSS metal1 0.3 $rail_y 9

puts "conveyor: $width um x $height um"
gds write build/gds/conveyor.gds
quit -noprompt
