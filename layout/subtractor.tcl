# SIZES
set w_mirror 0.5                ;# per finger, 7 fingers each for MPIN, MPOUT, MPINC, MPOUTC
set l_mirror 1.5
set l_cascode 0.5
set w_sink 0.96                 ;# per finger, 7 fingers each for MSUB and MSUBC, 6.7/7 on the grid
set l_sink 4.0
set l_sink_cascode 1.0
set l_rsub 18.65                ;# two bars in series
set w_gate_switch 0.42
set w_s_switch 1.0
set l_nswitch 0.15
set l_pswitch 0.35

# PLACEMENT
set x_main 15.6                 ;# centre of the mirror, cascode and sink rows
set x_sink_cascode [expr {$x_main - 0.35}]  ;# clears the cascode drains at the S bus
set pitch_mirror 1.79           ;# finger pitch of MPIN/MPOUT, also used for the cascode units
set pitch_sink_cascode [expr {$l_sink_cascode + 0.29}]
set pitch_sink [expr {$l_sink + 0.29}]
set y0 3.9                      ;# the switch column reaches below the sink rows
set y_vss [expr {$y0 + 0.3}]
set y_rsub [expr {$y0 + 1.455}]
set y_nrs [expr {$y0 + 3.1}]
set y_sink [expr {$y0 + 4.3}]
set y_ns [expr {$y0 + 5.75}]
set y_sink_cascode [expr {$y0 + 7.0}]
set y_s [expr {$y0 + 7.5}]
set y_x [expr {$y0 + 8.25}]
set y_well [expr {$y0 + 8.0}]   ;# bottom of the main n-well
set y_cascode [expr {$y0 + 9.3}]
set y_no [expr {$y0 + 9.8}]
set y_ni [expr {$y0 + 10.35}]
set y_mirror [expr {$y0 + 11.5}]
set y_vdd [expr {$y0 + 12.9}]
set y_top [expr {$y0 + 13.3}]
set x_s_spine 31.3
set x_gp_spine 31.9
set x_pswitch 33.0
set x_nswitch 34.6
set x_jumper_cal_b 35.4
set x_jumper_cal 35.9
set x_right 36.4
set y_join [expr {$y0 + 11.0}]  ;# switch rows, top to bottom
set y_to_x [expr {$y0 + 7.75}]
set y_to_vbp [expr {$y0 + 4.8}]
set y_out [expr {$y0 + 1.55}]
set y_cin [expr {$y0 - 1.95}]

# common-centroid order of the mirror and cascode units, A for the input side
set order ABBAABBAABBAAB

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

# Every transistor gets gate contacts at both ends, so the generator's cell is symmetric and
# its centre is the centre of the finger row.
proc mos {name device w l nf x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${device} $name w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 1 full_metal 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc pad_offset {w} {
    expr {$w / 2.0 + 0.275}
}

proc column_tap {diffusion contact x y1 y2} {
    rect $diffusion [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect li [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.25} {set y [expr {$y + 0.5}]} {
        cut $contact $x $y
    }
}

proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 0.5}]} {
        cut $contact $x $y
        mcon $x $y
    }
}

units microns
snap internal
load subtractor

# MIRROR ROW
set contact_mirror [expr {$l_mirror / 2.0 + 0.145}]
set pad_mirror [pad_offset $w_mirror]
set span_mirror [expr {7 * $pitch_mirror + 0.145}]
set x_dummy_mirror [expr {$span_mirror + 0.28 + $l_mirror / 2.0 + 0.29}]
mos MIRROR pfet_01v8_lvt $w_mirror $l_mirror 14 $x_main $y_mirror
foreach side {-1 1} {
    set x [expr {$x_main + $side * $x_dummy_mirror}]
    mos DMIRROR$side pfet_01v8_lvt $w_mirror $l_mirror 1 $x $y_mirror
    rect li [expr {$x - $contact_mirror - 0.085}] [expr {$y_mirror - 0.27}] \
        [expr {$x + $contact_mirror + 0.085}] [expr {$y_mirror + $pad_mirror + 0.085}]
    set x_outer [expr {$x + $side * $contact_mirror}]
    sd $x_outer $y_mirror
    vline metal2 $x_outer $y_mirror $y_vdd 0.1
    via1 $x_outer $y_vdd
}

# mirror gates
set gp_in_first 1e9
set gp_out_first 1e9
for {set i 0} {$i < 14} {incr i} {
    set x [expr {$x_main + ($i - 6.5) * $pitch_mirror}]
    if {[string index $order $i] eq "A"} {
        mcon $x [expr {$y_mirror - $pad_mirror}]
        set gp_in_first [expr {min($gp_in_first, $x)}]
    } else {
        mcon $x [expr {$y_mirror + $pad_mirror}]
        set gp_out_first [expr {min($gp_out_first, $x)}]
    }
}
set x_tg_mid [expr {$x_pswitch + 0.32 + ($x_nswitch - 0.22 - $x_pswitch - 0.32) / 2.0}]
hline metal1 [expr {$gp_in_first - 0.145}] [expr {$x_gp_spine + 0.16}] [expr {$y_mirror - $pad_mirror}] 0.115
hline metal1 [expr {$gp_out_first - 0.145}] [expr {$x_tg_mid + 0.1}] [expr {$y_mirror + $pad_mirror}] 0.115

# mirror sources and drains
for {set k 0} {$k <= 14} {incr k} {
    set x [expr {$x_main + ($k - 7) * $pitch_mirror}]
    sd $x $y_mirror
    if {$k % 2} {
        set y $y_vdd
    } elseif {$k % 4 == 0} {
        set y $y_ni
    } else {
        set y $y_no
    }
    vline metal2 $x $y_mirror $y 0.1
    via1 $x $y
}

# CASCODE ROW
set contact_cascode [expr {$l_cascode / 2.0 + 0.145}]
set pad_cascode [pad_offset $w_mirror]
for {set j 0} {$j < 16} {incr j} {
    set x [expr {$x_main + ($j - 7.5) * $pitch_mirror}]
    mos CASCODE$j pfet_01v8_lvt $w_mirror $l_cascode 1 $x $y_cascode
    set left [expr {$x - $contact_cascode}]
    set right [expr {$x + $contact_cascode}]
    if {$j == 0 || $j == 15} {
        rect li [expr {$left - 0.085}] [expr {$y_cascode - 0.27}] \
            [expr {$right + 0.085}] [expr {$y_cascode + $pad_cascode + 0.085}]
        set x_outer [expr {$j == 0 ? $left : $right}]
        sd $x_outer $y_cascode
        vline metal2 $x_outer $y_cascode $y_vdd 0.1
        via1 $x_outer $y_vdd
        continue
    }
    mcon $x [expr {$y_cascode - $pad_cascode}]
    if {[string index $order [expr {$j - 1}]] eq "A"} {
        set source $y_ni
        set drain $y_x
    } else {
        set source $y_no
        set drain $y_s
    }
    sd $left $y_cascode
    vline metal2 $left $y_cascode $source 0.1
    via1 $left $source
    sd $right $y_cascode
    vline metal2 $right $y_cascode $drain 0.1
    via1 $right $drain
}
set x_cascode_last [expr {$x_main + 6.5 * $pitch_mirror}]
hline metal1 0 [expr {$x_cascode_last + 0.145}] [expr {$y_cascode - $pad_cascode}] 0.115

# MIRROR BUSES
set x_bus_left [expr {$x_main - $span_mirror}]
set x_bus_right [expr {$x_main + $span_mirror}]
hline metal1 $x_bus_left $x_bus_right $y_ni 0.16
hline metal1 $x_bus_left $x_bus_right $y_no 0.16
hline metal1 0 [expr {$x_tg_mid + 0.16}] $y_x 0.16
hline metal1 0 [expr {$x_s_spine + 0.16}] $y_s 0.16

# SUPPLY
set x_well_right [expr {$x_pswitch + 0.645}]
rect nwell 0.2 $y_well $x_well_right $y_top
hline metal1 0 [expr {$x_main + $x_dummy_mirror + 1.2}] $y_vdd 0.24
tap nsd nsc 0.4 [expr {$x_main + $x_dummy_mirror + 1.0}] $y_vdd

# SINK CASCODE MSUBC
set pad_sink [pad_offset $w_sink]
mos MSUBC nfet_01v8_lvt $w_sink $l_sink_cascode 7 $x_sink_cascode $y_sink_cascode
for {set i 0} {$i < 7} {incr i} {
    mcon [expr {$x_sink_cascode + ($i - 3) * $pitch_sink_cascode}] [expr {$y_sink_cascode - $pad_sink}]
}
hline metal1 0 [expr {$x_sink_cascode + 3 * $pitch_sink_cascode + 0.145}] [expr {$y_sink_cascode - $pad_sink}] 0.115
for {set k 0} {$k <= 7} {incr k} {
    set x [expr {$x_sink_cascode + ($k - 3.5) * $pitch_sink_cascode}]
    set y [expr {$k % 2 ? $y_s : $y_ns}]
    sd $x $y_sink_cascode
    vline metal2 $x $y_sink_cascode $y 0.1
    via1 $x $y
}

# SINK MSUB
mos MSUB nfet_01v8_lvt $w_sink $l_sink 7 $x_main $y_sink
for {set i 0} {$i < 7} {incr i} {
    mcon [expr {$x_main + ($i - 3) * $pitch_sink}] [expr {$y_sink + $pad_sink}]
}
hline metal1 0 [expr {$x_main + 3 * $pitch_sink + 0.145}] [expr {$y_sink + $pad_sink}] 0.115
for {set k 0} {$k <= 7} {incr k} {
    set x [expr {$x_main + ($k - 3.5) * $pitch_sink}]
    set y [expr {$k % 2 ? $y_ns : $y_nrs}]
    sd $x $y_sink
    vline metal2 $x $y_sink $y 0.1
    via1 $x $y
}
set x_sink_left [expr {$x_main - 3.5 * $pitch_sink}]
set x_sink_right [expr {$x_main + 3.5 * $pitch_sink}]
hline metal1 [expr {$x_sink_left - 0.16}] [expr {$x_sink_right + 0.16}] $y_ns 0.16

# RSUB
# The kit's snake option is not used, because Magic extracts its bent body 4 um short.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RSUB w 0.35 l $l_rsub nx 2 snake 0 m 1 guard 1
select cell RSUB
rotate 90
lassign [box values] x1 y1 x2 y2
move to [expr {$x_main - ($x2 - $x1) / 2.0}]um [expr {$y_rsub - ($y2 - $y1) / 2.0}]um
select clear
set x_rsub_end [expr {$l_rsub / 2.0 + 1.0}]
set y_rsub_bar 0.415
set x_rsub_left [expr {$x_main - $x_rsub_end}]
vline metal1 [expr {$x_main + $x_rsub_end}] [expr {$y_rsub - $y_rsub_bar}] [expr {$y_rsub + $y_rsub_bar}] 0.15
vline metal1 $x_rsub_left [expr {$y_rsub + $y_rsub_bar}] $y_nrs 0.15
vline metal1 $x_rsub_left [expr {$y_rsub - $y_rsub_bar}] $y_vss 0.15
hline metal1 [expr {$x_sink_left - 0.16}] [expr {$x_main + 2.5 * $pitch_sink + 0.16}] $y_nrs 0.16

# substrate ring of RSUB to VSS
hline metal1 0 [expr {$x_main + 12.2}] $y_vss 0.24
for {set x [expr {$x_main - 11.5}]} {$x < $x_main + 11.6} {set x [expr {$x + 1.0}]} {
    mcon $x [expr {$y_rsub - 1.155}]
}

# SWITCHES
# P and N of each transmission gate sit side by side. The gate line or S arrives in metal2 from
# its spine, the other side leaves in metal1, and the switch controls leave in metal3 to the
# right edge, so that no control line crosses GP_IN, GP_OUT or S.
proc transmission_gate {w y spine exit_dir y_exit p_name n_name} {
    global x_pswitch x_nswitch x_right x_tg_mid l_pswitch l_nswitch
    mos $p_name pfet_01v8_lvt $w $l_pswitch 1 $x_pswitch $y
    mos $n_name nfet_01v8_lvt $w $l_nswitch 1 $x_nswitch $y
    set pad [pad_offset $w]
    set pl [expr {$x_pswitch - 0.32}]
    set pr [expr {$x_pswitch + 0.32}]
    set nl [expr {$x_nswitch - 0.22}]
    set nr [expr {$x_nswitch + 0.22}]

    # gate line or S
    via1 $spine $y
    sd $pl $y
    sd $nr $y
    hline metal2 $spine $nr $y 0.1

    # other side
    mcon $pr $y
    mcon_tall $nl $y
    hline metal1 $pr $nl $y 0.115
    vline metal1 $x_tg_mid $y $y_exit 0.1
    if {$exit_dir eq "right"} {
        hline metal1 $x_tg_mid $x_right $y_exit 0.1
    }

    # controls
    set y_pgate [expr {$y - $pad - 0.8}]
    mcon $x_pswitch [expr {$y - $pad}]
    vline metal1 $x_pswitch [expr {$y - $pad}] $y_pgate 0.1
    via1 $x_pswitch $y_pgate
    via2 $x_pswitch $y_pgate 0.19 0.165
    hline metal3 $x_pswitch $x_right $y_pgate 0.15
    set y_ngate [expr {$y + $pad + 0.5}]
    mcon $x_nswitch [expr {$y + $pad}]
    vline metal1 $x_nswitch [expr {$y + $pad}] $y_ngate 0.1
    via1 $x_nswitch $y_ngate
    via2 $x_nswitch $y_ngate 0.19 0.165
    hline metal3 $x_nswitch $x_right $y_ngate 0.15
    return [list $y_pgate $y_ngate]
}

lassign [transmission_gate $w_gate_switch $y_join $x_gp_spine up [expr {$y_mirror + $pad_mirror}] MGJP MGJN] y_to_j_b y_to_j
lassign [transmission_gate $w_gate_switch $y_to_x $x_gp_spine up $y_x MGXP MGXN] y_to_x_b y_to_x_n
lassign [transmission_gate $w_gate_switch $y_to_vbp $x_gp_spine right [expr {$y_to_vbp - 0.75}] MGBP MGBN] y_to_vbp_b y_to_vbp_n
lassign [transmission_gate $w_s_switch $y_out $x_s_spine right [expr {$y_out - 1.0}] MOUTP MOUTN] y_cal y_cal_b
lassign [transmission_gate $w_s_switch $y_cin $x_s_spine right [expr {$y_cin - 1.0}] MCINP MCINN] y_cin_cal_b y_cin_cal

# spines
vline metal2 $x_gp_spine [expr {$y_mirror - $pad_mirror}] $y_to_vbp 0.1
via1 $x_gp_spine [expr {$y_mirror - $pad_mirror}]
vline metal2 $x_s_spine $y_s $y_cin 0.1
via1 $x_s_spine $y_s

# CAL and CAL_B reach both S switches
vline metal3 $x_jumper_cal $y_cin_cal $y_cal 0.15
via2 $x_jumper_cal_b $y_cal_b 0.19 0.165
via2 $x_jumper_cal_b $y_cin_cal_b 0.19 0.165
vline metal2 $x_jumper_cal_b $y_cal_b $y_cin_cal_b 0.1

# SWITCH COLUMN WELL AND TAPS
# The switch taps carry no metal. They keep every device within the kit's 15 um latch-up
# distance of a tap, and the well and substrate get their supplies from the main taps.
rect nwell [expr {$x_pswitch - 1.4}] [expr {$y_cin - 1.0}] $x_well_right $y_top
column_tap nsd nsc [expr {$x_pswitch - 0.94}] [expr {$y_cin - 0.5}] [expr {$y_out + 0.5}]
column_tap psd psc [expr {$x_nswitch + 0.85}] [expr {$y_cin - 0.5}] [expr {$y_join + 0.5}]

# PORTS
pin X metal1 0.2 $y_x 1
pin S metal1 0.2 $y_s 2
pin IOUT metal1 [expr {$x_right - 0.2}] [expr {$y_out - 1.0}] 3
pin CIN metal1 [expr {$x_right - 0.2}] [expr {$y_cin - 1.0}] 4
pin CAL metal3 [expr {$x_right - 0.2}] $y_cal 5
pin CAL_B metal3 [expr {$x_right - 0.2}] $y_cal_b 6
pin TO_VBP metal3 [expr {$x_right - 0.2}] $y_to_vbp_n 7
pin TO_VBP_B metal3 [expr {$x_right - 0.2}] $y_to_vbp_b 8
pin TO_X metal3 [expr {$x_right - 0.2}] $y_to_x_n 9
pin TO_X_B metal3 [expr {$x_right - 0.2}] $y_to_x_b 10
pin TO_J metal3 [expr {$x_right - 0.2}] $y_to_j 11
pin TO_J_B metal3 [expr {$x_right - 0.2}] $y_to_j_b 12
pin VBP metal1 [expr {$x_right - 0.2}] [expr {$y_to_vbp - 0.75}] 13
pin VBPC metal1 0.2 [expr {$y_cascode - $pad_cascode}] 14
pin VBN metal1 0.2 [expr {$y_sink + $pad_sink}] 15
pin VBNC metal1 0.2 [expr {$y_sink_cascode - $pad_sink}] 16
pin VDD metal1 0.3 $y_vdd 17
pin VSS metal1 0.3 $y_vss 18

gds write build/gds/subtractor.gds
quit -noprompt
