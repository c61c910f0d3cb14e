# SIZES
set pitch 10.0
set w_all 0.42
set l_ms 0.15
set l_mt 1.0
set l_mr 0.35
set diode_side 5.0

# PLACEMENT
set vss_y 0.35
set rst_y 0.9
set sel_y 1.45
set row_y 2.4            ;# gate centre of the three transistors
set pd_y 3.45
set diode_x 0.5
set diode_y 4.2
set x_mt 1.4
set x_ms 3.3
set x_mr 5.3
set x_col 7.35
set x_vss 9.05

source [file join [file dirname [info script]] common.tcl]

# source and drain contact centres of the kit's generator, from the gate centre
proc sd_offset {l} {
    expr {$l / 2.0 + 0.145}
}

# The generator centres its cell on the bounding box, so with one gate contact the gate
# centre lies W/2 plus the 0.13 um poly end cap inside the edge away from that contact.
proc transistor {name l x y contact} {
    global w_all
    set top [expr {$contact eq "top"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w_all l $l nf 1 m 1 \
        guard 0 topc $top botc [expr {!$top}] full_metal 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cap [expr {$w_all / 2.0 + 0.13}]
    set llx [expr {$x - ($x2 - $x1) / 2.0}]
    if {$top} {
        set lly [expr {$y - $cap}]
    } else {
        set lly [expr {$y + $cap - ($y2 - $y1)}]
    }
    move to ${llx}um ${lly}um
    select clear
}

units microns
snap internal
load pixel

# TRANSISTORS
transistor MT $l_mt $x_mt $row_y top
transistor MS $l_ms $x_ms $row_y bottom
transistor MR $l_mr $x_mr $row_y bottom

set mt_source [expr {$x_mt - [sd_offset $l_mt]}]
set mt_drain [expr {$x_mt + [sd_offset $l_mt]}]
set ms_source [expr {$x_ms - [sd_offset $l_ms]}]
set ms_drain [expr {$x_ms + [sd_offset $l_ms]}]
set mr_source [expr {$x_mr - [sd_offset $l_mr]}]
set mr_drain [expr {$x_mr + [sd_offset $l_mr]}]
set gate_top [expr {$row_y + 0.485}]       ;# gate contact centres of the generator
set gate_bottom [expr {$row_y - 0.485}]

# ROW AND COLUMN LINES
# The row lines run below the transistors and never cross the PD wiring, which keeps the
# coupling from SEL into PD under 0.1 fF.
rect metal1 0 [expr {$rst_y - 0.15}] $pitch [expr {$rst_y + 0.15}]
rect metal1 0 [expr {$vss_y - 0.16}] $pitch [expr {$vss_y + 0.16}]
rect metal1 0 [expr {$sel_y - 0.15}] $pitch [expr {$sel_y + 0.15}]
rect metal2 [expr {$x_col - 0.15}] 0 [expr {$x_col + 0.15}] $pitch
rect metal2 [expr {$x_vss - 0.15}] 0 [expr {$x_vss + 0.15}] $pitch
via1 $x_vss $vss_y

# SUBSTRATE TAP AND MT SOURCE
rect psd [expr {$mt_source - 0.255}] [expr {$vss_y - 0.2}] [expr {$mt_source + 0.255}] [expr {$vss_y + 0.2}]
cut psc $mt_source $vss_y
rect li [expr {$mt_source - 0.085}] [expr {$vss_y - 0.165}] [expr {$mt_source + 0.085}] $row_y
mcon $mt_source $vss_y

# NODE D
rect li $mt_drain [expr {$row_y - 0.085}] $ms_source [expr {$row_y + 0.085}]

# COL
mcon $ms_drain $row_y
mcon $mr_drain $row_y
rect metal1 [expr {$ms_drain - 0.145}] [expr {$row_y - 0.16}] [expr {$x_col + 0.16}] [expr {$row_y + 0.16}]
via1 $x_col $row_y

# SEL AND RST
mcon $x_ms $gate_bottom
rect metal1 [expr {$x_ms - 0.145}] $sel_y [expr {$x_ms + 0.145}] $gate_bottom
rect li [expr {$x_mr - 0.085}] [expr {$rst_y - 0.15}] [expr {$x_mr + 0.085}] $gate_bottom
mcon $x_mr $rst_y

# PHOTODIODE
# One contact in a corner, so that the rest of the junction stays open to light.
set diode_contact_y [expr {$diode_y + 0.3}]
rect ndiode $diode_x $diode_y [expr {$diode_x + $diode_side}] [expr {$diode_y + $diode_side}]
cut ndic $mr_source $diode_contact_y

# PD
set pd_pin_x [expr {($ms_drain + $mr_source) / 2.0}]
rect li [expr {$mr_source - 0.085}] $row_y [expr {$mr_source + 0.085}] [expr {$diode_contact_y + 0.165}]
rect li [expr {$x_mt - 0.085}] $gate_top [expr {$x_mt + 0.085}] [expr {$pd_y + 0.085}]
rect li [expr {$x_mt - 0.085}] [expr {$pd_y - 0.085}] [expr {$mr_source + 0.085}] [expr {$pd_y + 0.085}]
mcon $pd_pin_x $pd_y
rect metal1 [expr {$pd_pin_x - 0.145}] [expr {$pd_y - 0.145}] [expr {$pd_pin_x + 0.145}] [expr {$pd_y + 0.2}]

# PORTS
pin COL metal2 $x_col [expr {$pitch / 2.0}] 1
pin SEL metal1 0.3 $sel_y 2
pin RST metal1 0.3 $rst_y 3
pin PD metal1 $pd_pin_x [expr {$pd_y + 0.12}] 4
pin VSS metal2 $x_vss [expr {$pitch / 2.0}] 5

gds write build/gds/pixel.gds
quit -noprompt
