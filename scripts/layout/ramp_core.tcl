set out_dir [expr {[info exists env(RAMP_CORE_OUT)] ? $env(RAMP_CORE_OUT) : "build/gds"}]
file mkdir $out_dir
snap internal
set top_cell ramp_core
cellname create ramp_core
load ramp_core
box values 0 0 0 0

source scripts/layout/draw.tcl

# DEVICE SIZES
# Widths and lengths in um as in spice/ramp_reference.spice and spice/ramp.spice. A device
# drawn as two fingers has half its width in each. The two large capacitors are drawn as
# four equal units, so their side is half the schematic's.
set unit_side      6.92   ;# xc_a, xc_b, xc_u0 to xc_u31
set reservoir_side 15.735 ;# xc_x, w=31.47 l=31.47
set comp_side      21.15  ;# xc_comp, w=42.3 l=42.3
set source_w  2.0 ; set source_l  8   ;# xp_src of both, w=4
set cascode_w 2.0 ; set cascode_l 2   ;# xp_cas of both, w=4
set pair_w    2.0 ; set pair_l    4   ;# xp_inx, xp_intap, w=4
set tail_w    0.42; set tail_l    16  ;# xp_tail to xp_tail2, xp_sb to xp_sb2
set copy_w    1.0 ; set copy_l    8   ;# xp_tv1 to xp_tv3, xp_sc1 to xp_sc3
set sink_w    1.7 ; set sink_l    8   ;# xn_skx, xn_skt
set diode_w   2.0 ; set diode_l   8   ;# xn_sd
set fold_w    0.42; set fold_l    8   ;# xn_fcx, xn_fct
set mirror_w  0.42; set mirror_l  4   ;# xp_mx, xp_mt
set mcas_w    0.42; set mcas_l    2   ;# xp_mcx, xp_mct
set ncas_w    0.5 ; set ncas_l    2   ;# xn_cas
set pcas_w    0.5 ; set pcas_l    8   ;# xp_cd
set pre_w     0.42; set pre_l     4   ;# xn_pre
set boost_w   0.42; set boost_l   2   ;# xn_boost
set switch_w  0.42; set switch_l  0.15 ;# xn_ax, xn_ag, xn_bx, xn_bg
set reset_w   0.42; set reset_l   0.5 ;# xn_rst

# UNIT ARRAY
# A 9 x 7 grid of 100 fF units at an 11 um pitch, as in the gain-8 array: the 32 ramp units,
# the reference units a at (3,1) and b at (5,1) with a dummy between them, and dummies around.
# Every bottom plate is on vss, so one metal3 sheet joins them and shields what runs below.
set pitch 11.0
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]
load ramp_core
proc kind {c r} {
    if {$c == 0 || $c == 8 || $r == 0 || $r == 6} { return dummy }
    if {$r == 1 && $c == 3} { return a }
    if {$r == 1 && $c == 5} { return b }
    if {$r == 1 && $c == 4} { return dummy }
    return ramp
}
# about a unit's origin the cap spans x to c_right and y -c_half to c_half, its top metal4 0.195 less
set c_half [expr {$unit_side/2.0}]
set c_right [expr {$c_half - 0.73}]
set m4_right [expr {$c_right - 0.195}]
set m4_half [expr {$c_half - 0.195}]
for {set c 0} {$c < 9} {incr c} {
    for {set r 0} {$r < 7} {incr r} {
        set ox [expr {$c*$pitch}]; set oy [expr {$r*$pitch}]
        place $unit $ox $oy
        if {[kind $c $r] eq "dummy"} {
            # top plate to the bottom plate's metal4 strip
            rect metal4 [expr {$ox+$m4_right-0.2}] [expr {$oy-1.0}] [expr {$ox+$c_right+1.3}] [expr {$oy+1.0}]
        }
    }
}
set sheet_x2 [expr {8*$pitch+5.5}]
set sheet_y2 [expr {6*$pitch+5.5}]
rect metal3 -5.5 -5.5 $sheet_x2 $sheet_y2

# ramp units joined down each column on metal4, and across in the gap under the top row
proc tab {c y1 y2} {
    global pitch
    rect metal4 [expr {$c*$pitch-1.23}] $y1 [expr {$c*$pitch-0.23}] $y2
}
for {set c 1} {$c <= 7} {incr c} {
    for {set r 1} {$r <= 5} {incr r} {
        if {[kind $c $r] ne "ramp"} continue
        set y1 [expr {$r*$pitch + $m4_half - 0.3}]
        if {$r < 5} {
            tab $c $y1 [expr {($r+1)*$pitch - $m4_half + 0.3}]
        } else {
            tab $c $y1 [expr {5.5*$pitch + 0.5}]
        }
    }
}
set out_y [expr {5.5*$pitch}]
set out_col -5.0
rect metal4 [expr {$out_col-0.3}] [expr {$out_y-0.5}] [expr {7*$pitch-0.23}] [expr {$out_y+0.5}]

# REFERENCE SWITCHES
# Under the gap between rows 0 and 1, below the reference units, each plate's pair of switches
# mirrored about column 4. A plate reaches its switches straight down: a metal4 tab, a via stack
# on a metal3 island in a hole of the sheet, 1.34 um from every cap (capm.11), and a metal2 stub
# between its two drains. x runs under row 0, where only a via2 may not go (capm.8).
set switch_y [expr {$pitch/2.0 + 0.1}]
set island_y [expr {$c_half + 1.35 + 0.25}]
set x_y [expr {$c_half - 0.56}]
set sw_tracks [dict create a $island_y b $island_y vss [expr {$c_half + 0.29}] x $x_y]
set sw_gates [dict create ph1 [expr {$switch_y+1.15}] ph2 [expr {$switch_y+1.85}]]
set a_x0 31.14 ;# puts the stub of a under the east half of its unit
set sw_a [row $a_x0 $switch_y 0 [list \
    {ptap vss} \
    [list n $switch_w $switch_l x ph1 a] \
    [list n $switch_w $switch_l a ph2 vss] \
] $sw_tracks $sw_gates]
set group_w [expr {[dict get $sw_a _end] - $a_x0 - 0.6}]
set axis [expr {4*$pitch}]
set b_x0 [expr {2*$axis - $a_x0 - $group_w}]
set sw_b [row $b_x0 $switch_y 0 [list \
    [list n $switch_w $switch_l vss ph1 b] \
    [list n $switch_w $switch_l b ph2 x] \
    {ptap vss} \
] $sw_tracks $sw_gates]
foreach {plate span} [list a $sw_a b $sw_b] {
    set tx [expr {([lindex [dict get $span $plate] 0] + [lindex [dict get $span $plate] 1])/2.0}]
    track $span $plate $island_y
    unrect metal3 [expr {$tx-1.0}] [expr {$c_half+0.2}] [expr {$tx+1.0}] [expr {$pitch-$c_half-0.2}]
    stack $tx $island_y 2 4
    rect metal4 [expr {$tx-0.3}] [expr {$island_y-0.2}] [expr {$tx+0.3}] [expr {$pitch-$m4_half+0.3}]
    # vss to the sheet at the tap, clear of the caps
    set vx [lindex [dict get $span vss] [expr {$plate eq "a" ? 0 : 1}]]
    track $span vss [dict get $sw_tracks vss]
    via2 $vx [dict get $sw_tracks vss]
}
# clock phases to the south edge on metal1, the outer gate outward and the inner one inward
set ph_y [dict create ph1 -7.5 ph2 -8.2]
foreach {span left outer inner out_side} [list $sw_a $a_x0 ph1 ph2 -1 $sw_b $b_x0 ph2 ph1 1] {
    set right [expr {$left + $group_w}]
    foreach ph [list $outer $inner] side [list $out_side [expr {-$out_side}]] {
        set vx [expr {$side < 0 ? $left - 0.5 : $right + 0.5}]
        set gy [dict get $sw_gates $ph]
        track $span g:$ph $gy $vx
        via1 $vx $gy
        rect metal1 [expr {$vx-0.13}] [dict get $ph_y $ph] [expr {$vx+0.13}] $gy
        via1 $vx [dict get $ph_y $ph]
    }
}
set ph_x2 [expr {$b_x0 + $group_w + 0.66}]
foreach ph {ph1 ph2} {
    rect metal2 -22.0 [expr {[dict get $ph_y $ph]-0.16}] $ph_x2 [expr {[dict get $ph_y $ph]+0.16}]
}

# RESERVOIR
# Four units on the vss sheet to the right of the array. x arrives on metal2 under the sheet
# and rises through an island in the gap to a metal4 tab on the lower left unit.
set res_pitch_x [expr {$reservoir_side + 3.86}]
set res_pitch_y [expr {$reservoir_side + 2.4}]
set res_half [expr {$reservoir_side/2.0}]
set res_x [expr {$sheet_x2 + 4.0 + $res_half + 0.73}]
set res_y [expr {$res_half - 3.0}]
set reservoir [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $reservoir_side l $reservoir_side]
load ramp_core
foreach i {0 1} {
    foreach j {0 1} {
        place $reservoir [expr {$res_x + $i*$res_pitch_x}] [expr {$res_y + $j*$res_pitch_y}]
    }
    # top plates joined up each column and across the gap
    set cx [expr {$res_x + $i*$res_pitch_x - 0.73}]
    rect metal4 [expr {$cx-0.6}] [expr {$res_y + $res_half - 1.0}] [expr {$cx+0.6}] [expr {$res_y + $res_pitch_y - $res_half + 1.0}]
}
set res_gap_y [expr {$res_y + $res_pitch_y/2.0}]
rect metal4 [expr {$res_x-1.33}] [expr {$res_gap_y-0.5}] [expr {$res_x + $res_pitch_x - 0.13}] [expr {$res_gap_y+0.5}]
set res_x2 [expr {$res_x + $res_pitch_x + $res_half + 0.93 + 0.5}]
set res_y2 [expr {$res_y + $res_pitch_y + $res_half + 0.2 + 0.5}]
rect metal3 $sheet_x2 -5.5 $res_x2 $res_y2
set x_island [expr {$sheet_x2 + 2.0}]
unrect metal3 [expr {$x_island-1.0}] [expr {$x_y-1.2}] [expr {$x_island+1.0}] [expr {$x_y+1.2}]
stack $x_island $x_y 2 4
rect metal4 [expr {$x_island-0.3}] [expr {$x_y-0.3}] [expr {$res_x - $res_half}] [expr {$x_y+0.3}]

# COMPENSATION CAPACITOR
# Four units above the reservoir on a bottom plate of their own (vbp).
set comp_half [expr {$comp_side/2.0}]
set comp_pitch_x [expr {$comp_side + 3.86}]
set comp_pitch_y [expr {$comp_side + 2.4}]
set comp_x [expr {$sheet_x2 + 1.6 + $comp_half + 0.73}]
set comp_y [expr {$res_y2 + 2.0 + $comp_half + 0.2}]
set comp [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $comp_side l $comp_side]
load ramp_core
foreach i {0 1} {
    foreach j {0 1} {
        place $comp [expr {$comp_x + $i*$comp_pitch_x}] [expr {$comp_y + $j*$comp_pitch_y}]
    }
    set cx [expr {$comp_x + $i*$comp_pitch_x - 0.73}]
    rect metal4 [expr {$cx-0.6}] [expr {$comp_y + $comp_half - 1.0}] [expr {$cx+0.6}] [expr {$comp_y + $comp_pitch_y - $comp_half + 1.0}]
}
set comp_gap_y [expr {$comp_y + $comp_pitch_y/2.0}]
rect metal4 [expr {$comp_x-1.33}] [expr {$comp_gap_y-0.5}] [expr {$comp_x + $comp_pitch_x - 0.13}] [expr {$comp_gap_y+0.5}]
set comp_x1 [expr {$comp_x - $comp_half - 0.93}]
set comp_x2 [expr {$comp_x + $comp_pitch_x + $comp_half + 0.93}]
set comp_y1 [expr {$comp_y - $comp_half - 0.2}]
set comp_y2 [expr {$comp_y + $comp_pitch_y + $comp_half + 0.2}]
rect metal3 $comp_x1 $comp_y1 $comp_x2 $comp_y2

# TRANSISTOR ROWS
# Above the array, from the bottom: the servo's nmos, the input pair, the mirror and copies,
# the long tail devices, and the two sources with their cascodes. Each net of a row has its
# own metal2 track. The servo's inner nodes carry tens of nA, so every femtofarad on them moves
# its poles: each crosses between rows on a short metal3 jumper above its devices. x and the
# supplies meet on metal3 columns west of the array, vcas on a column east of the rows, and out
# on a metal4 column of its own between the supply columns and the rows. In a list of tracks,
# "-" leaves a slot empty and nets joined by "/" share one, where their spans do not overlap.
# The pair and the sources are placed for fingers up to grow_w wide, so that they can grow
# four times in area.
set grow_w 8.0
set pitch_track 0.7
set cursor [expr {max(82.7, $comp_y2 + 4.0)}]
proc band {nets} {
    global cursor pitch_track
    set d [dict create]
    foreach slot $nets {
        foreach net [split $slot /] { if {$net ne "-"} { dict set d $net $cursor } }
        set cursor [expr {$cursor + $pitch_track}]
    }
    set cursor [expr {$cursor - $pitch_track}]
    return $d
}
# a row of nmos (s = -0.155, gate pad 0.275 out) or pmos (s = -0.18, pad 0.32 out), fingers up to wmax
proc stacked {type flip wmax items lower upper} {
    global cursor
    set s [expr {$type eq "n" ? -0.155 : -0.18}]
    set pad [expr {$type eq "n" ? 0.275 : 0.32}]
    set below [band $lower]
    if {$flip} {
        set y [expr {$cursor + 0.8 + $pad - $s + $wmax/2.0}]
        set cursor [expr {$y - $s + $wmax/2.0 + 0.7}]
    } else {
        set y [expr {$cursor + 0.7 - $s + $wmax/2.0}]
        set cursor [expr {$y + $s + $wmax/2.0 + $pad + 0.8}]
    }
    set above [band $upper]
    set cursor [expr {$cursor + 0.7}]
    if {$flip} { set sd $above; set g $below } else { set sd $below; set g $above }
    return [list [row 0.0 $y $flip $items $sd $g] $sd $g $y]
}
set bus [dict create]
set k 0
foreach net {vss x vdd} {
    dict set bus $net [expr {-8.5 - 1.4*$k}]
    incr k
}
proc tobus {span key y} {
    global bus
    set bnet [string map {g: ""} $key]
    set bx [dict get $bus $bnet]
    track $span $key $y $bx
    via2 $bx $y
    lappend ::column($bnet) $y
}
array set column {}

# servo nmos
lassign [stacked n 0 2.0 [list \
    {ptap vss} \
    [list n $pre_w $pre_l vdd fold_x x] \
    [list n $boost_w $boost_l vgate fold_x x] \
    [list n $ncas_w $ncas_l vcas vbn vss] \
    {ptap vss} \
    [list n $fold_w $fold_l mir vbnc fold_x] \
    [list n $fold_w $fold_l vgate vbnc fold_t] \
    {ptap vss} \
    [list n $sink_w $sink_l fold_x vbs vss] \
    [list n $diode_w $diode_l vbs vbs vss] \
    [list n $sink_w $sink_l fold_t vbs vss] \
    {ptap vss} \
] {vgate vss x vdd vcas - mir fold_x fold_t vbs} {fold_x vbn vbnc vbs}] r1 r1_sd r1_g

# input pair, common centroid with end dummies
lassign [stacked p 1 $grow_w [list \
    {ntap vdd} \
    [list plvt $pair_w $pair_l vdd vdd vdd] \
    [list plvt $pair_w $pair_l fold_x x tail] \
    [list plvt $pair_w $pair_l tail tap200 fold_t] \
    {ntap vdd} \
    [list plvt $pair_w $pair_l fold_t tap200 tail] \
    [list plvt $pair_w $pair_l tail x fold_x] \
    [list plvt $pair_w $pair_l vdd vdd vdd] \
    {ntap vdd} \
] {tap200 vdd x} {fold_x fold_t tail vdd}] r2 r2_sd r2_g

# mirror, tail and sink copies, cascode diode
lassign [stacked p 0 1.0 [list \
    {ntap vdd} \
    [list p $mirror_w $mirror_l vdd mir mtop_x] \
    [list p $mcas_w $mcas_l mtop_x vbpc mir] \
    [list p $mcas_w $mcas_l vgate vbpc mtop_t] \
    [list p $mirror_w $mirror_l mtop_t mir vdd] \
    {ntap vdd} \
    [list p $copy_w $copy_l tail vgate tv1] \
    [list p $copy_w $copy_l tv1 vgate tv2] \
    [list p $copy_w $copy_l tv2 vgate vdd] \
    {ntap vdd} \
    [list p $copy_w $copy_l vbs vgate sc1] \
    [list p $copy_w $copy_l sc1 vgate sc2] \
    [list p $copy_w $copy_l sc2 vgate vdd] \
    {ntap vdd} \
    [list p $pcas_w $pcas_l vcas vcas vdd] \
    {ntap vdd} \
] {mtop_t/tv2/sc2 mtop_x/tv1/sc1 vgate vdd vcas - tail mir - vbs} {vcas vbpc mir vgate}] r3 r3_sd r3_g

# tail and replica from vbp
lassign [stacked p 1 $tail_w [list \
    {ntap vdd} \
    [list p $tail_w $tail_l tail vbp ts1] \
    {ntap vdd} \
    [list p $tail_w $tail_l ts1 vbp ts2] \
    {ntap vdd} \
    [list p $tail_w $tail_l ts2 vbp vdd] \
    {ntap vdd} \
    [list p $tail_w $tail_l vbs vbp sb1] \
    {ntap vdd} \
    [list p $tail_w $tail_l sb1 vbp sb2] \
    {ntap vdd} \
    [list p $tail_w $tail_l sb2 vbp vdd] \
    {ntap vdd} \
] {vbp} {vbs ts1/sb1 ts2/sb2 tail vdd}] r4 r4_sd r4_g

# reference and ramp sources with their cascodes, interdigitated about the centre, with a tap
# beside every source so that four-times-longer fingers still meet LU.3
lassign [stacked p 0 $grow_w [list \
    {ntap vdd} \
    [list p $source_w $source_l vdd vdd vdd] \
    {ntap vdd} \
    [list p $cascode_w $cascode_l x vcas src_r] \
    [list p $source_w $source_l src_r vgate vdd] \
    {ntap vdd} \
    [list p $source_w $source_l vdd_ramp vgate src_m] \
    [list p $cascode_w $cascode_l src_m vcas out] \
    {ntap vdd} \
    [list p $cascode_w $cascode_l out vcas src_m] \
    [list p $source_w $source_l src_m vgate vdd_ramp] \
    {ntap vdd} \
    [list p $source_w $source_l vdd vgate src_r] \
    [list p $cascode_w $cascode_l src_r vcas x] \
    {ntap vdd} \
    [list p $source_w $source_l vdd vdd vdd] \
    {ntap vdd} \
] {out vdd x src_r vdd_ramp src_m} {vgate vdd vcas}] r5 r5_sd r5_g

# ramp reset, between the array and the rows, beside out's column
set r0_y 74.5
set r0_sd [dict create out 73.1 vss 72.4]
set r0_g [dict create rst 75.8]
set r0 [row -7.5 $r0_y 0 [list \
    {ptap vss} \
    [list n $reset_w $reset_l out rst vss] \
] $r0_sd $r0_g]

# ROW WIRING
set east [dict create vcas [expr {$comp_x + 6.0}]]
set jump [dict create fold_x 7.0 mir 14.5 tail 20.0 vgate 23.3 fold_t 32.5 vbs 48.5]
foreach {span sd g} [list $r0 $r0_sd $r0_g $r1 $r1_sd $r1_g $r2 $r2_sd $r2_g $r3 $r3_sd $r3_g $r4 $r4_sd $r4_g $r5 $r5_sd $r5_g] {
    foreach {bands prefix} [list $sd "" $g "g:"] {
        dict for {net y} $bands {
            set key $prefix$net
            if {![dict exists $span $key]} continue
            if {[dict exists $bus $net]} {
                tobus $span $key $y
            } elseif {[dict exists $jump $net]} {
                set jx [dict get $jump $net]
                track $span $key $y $jx
                via2 $jx $y
                lappend jump_ys($net) $y
            } elseif {[dict exists $east $net]} {
                set cx [dict get $east $net]
                track $span $key $y "" $cx
                via2 $cx $y
                lappend east_ys($net) $y
            } elseif {$net eq "out"} {
                track $span $key $y $out_col
                stack $out_col $y 2 4
                lappend out_ys $y
            } elseif {$net in {rst vdd_ramp tap200 vbn vbnc vbpc vbp}} {
                track $span $key $y -7.5
            } else {
                track $span $key $y
            }
        }
    }
}
# x from the switches, out from the array
track $sw_a x $x_y [dict get $bus x] $x_island
via2 [dict get $bus x] $x_y
lappend column(x) $x_y

lappend out_ys $out_y
rect metal4 [expr {$out_col-0.3}] [expr {[tcl::mathfunc::min {*}$out_ys]-0.3}] [expr {$out_col+0.3}] [expr {[tcl::mathfunc::max {*}$out_ys]+0.3}]
# vss column to the sheet
rect metal3 [dict get $bus vss] 68.0 -5.0 70.0
lappend column(vss) 69.0
foreach net [array names column] {
    set bx [dict get $bus $net]
    set ys $column($net)
    rect metal3 [expr {$bx-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {$bx+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
}

foreach net [array names jump_ys] {
    set jx [dict get $jump $net]
    rect metal3 [expr {$jx-0.2}] [expr {[tcl::mathfunc::min {*}$jump_ys($net)]-0.2}] [expr {$jx+0.2}] [expr {[tcl::mathfunc::max {*}$jump_ys($net)]+0.2}]
}

# vgate down to the compensation capacitor's top plate, vbp to its bottom plate
set vgate_col [expr {$comp_x + 2.0}]
set tab_y [expr {$comp_y2 + 1.8}]
track $r1 vgate [dict get $r1_sd vgate] "" $vgate_col
via2 $vgate_col [dict get $r1_sd vgate]
set east_ys(vgate) [list $tab_y [dict get $r1_sd vgate]]
dict set east vgate $vgate_col
via3 $vgate_col $tab_y
set top_m4 [expr {$comp_y + $comp_pitch_y + $comp_half - 0.195}]
rect metal4 [expr {$vgate_col-0.3}] [expr {$top_m4-1.0}] [expr {$vgate_col+0.3}] [expr {$tab_y+0.2}]
foreach net [array names east_ys] {
    set cx [dict get $east $net]
    rect metal3 [expr {$cx-0.2}] [expr {[tcl::mathfunc::min {*}$east_ys($net)]-0.2}] [expr {$cx+0.2}] [expr {[tcl::mathfunc::max {*}$east_ys($net)]+0.2}]
}
set vbp_col [expr {$comp_x - 2.0}]
track $r4 g:vbp [dict get $r4_g vbp] -7.5 $vbp_col
via2 $vbp_col [dict get $r4_g vbp]
rect metal3 [expr {$vbp_col-0.2}] [expr {$comp_y2-0.5}] [expr {$vbp_col+0.2}] [dict get $r4_g vbp]

# LABELS
mark vss metal3 [dict get $bus vss] 69.0
mark vdd metal3 [dict get $bus vdd] [lindex $column(vdd) 0]
mark out metal4 $out_col $out_y
mark ph1 metal2 -21.5 [dict get $ph_y ph1]
mark ph2 metal2 -21.5 [dict get $ph_y ph2]
mark rst metal2 -7.2 [dict get $r0_g rst]
mark vbn metal2 -7.2 [dict get $r1_g vbn]
mark vbnc metal2 -7.2 [dict get $r1_g vbnc]
mark tap200 metal2 -7.2 [dict get $r2_g tap200]
mark vbpc metal2 -7.2 [dict get $r3_g vbpc]
mark vbp metal2 -7.2 [dict get $r4_g vbp]
mark vdd_ramp metal2 -7.2 [dict get $r5_sd vdd_ramp]
# ports that nothing inside uses
set py -10.0
foreach port {ph1_b ph2_b} {
    rect metal2 -22.0 [expr {$py-0.3}] -21.4 [expr {$py+0.3}]
    mark $port metal2 -21.7 $py
    set py [expr {$py-1.5}]
}

# OUTPUT
select top cell
gds write $out_dir/ramp_core.gds
puts "WROTE $out_dir/ramp_core.gds"
select top cell
puts "BBOX [lmap v [box values] {expr {$v/200.0}}]"
if {[info exists env(RAMP_CORE_DRC)]} {
    report_full_drc
}
quit -noprompt
