set out_dir [expr {[info exists env(GAIN8_OUT)] ? $env(GAIN8_OUT) : "build/gds"}]
file mkdir $out_dir
snap internal
set top_cell gain8
cellname create gain8
load gain8
box values 0 0 0 0

source scripts/layout/draw.tcl

# CAPACITOR ARRAY
# Feedback unit in the centre, eight sampling units around it, sixteen dummies outside.
# Unrelated metal3 must stay 1.34 um from a MiM cap (capm.11), which sets the 11 um pitch and
# where the vss shields can go. About a unit's origin the plate (metal3) spans x -4.39 to 4.39 and
# y -3.66 to 3.66, the cap x -4.19 to 2.73 and y -3.46 to 3.46, the top plate's metal4 x -3.995
# to 2.535, and the bottom plate's own metal4 strip x 3.89 to 4.37.
set pitch 11.0
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92]
load gain8
proc kind {c r} {
    if {$c == 2 && $r == 2} { return fb }
    if {$c >= 1 && $c <= 3 && $r >= 1 && $r <= 3} { return bot }
    return dummy
}
for {set c 0} {$c < 5} {incr c} {
    for {set r 0} {$r < 5} {incr r} {
        set ox [expr {$c*$pitch}]; set oy [expr {$r*$pitch}]
        place $unit $ox $oy
        if {[kind $c $r] eq "dummy"} {
            # both plates on vss
            rect metal4 [expr {$ox+2.4}] [expr {$oy-1.0}] [expr {$ox+4.0}] [expr {$oy+1.0}]
        }
    }
}
# vss ring and shield mesh
set rx1 -7.53; set rx2 50.79; set ry1 -6.8; set ry2 50.8
rect metal3 $rx1 $ry1 -5.53 $ry2
rect metal3 48.79 $ry1 $rx2 $ry2
rect metal3 $rx1 $ry1 $rx2 -4.8
rect metal3 $rx1 48.8 $rx2 $ry2
for {set k 0} {$k < 4} {incr k} {
    rect metal3 [expr {$k*$pitch+4.79}] $ry1 [expr {$k*$pitch+5.47}] $ry2
    rect metal3 $rx1 [expr {$k*$pitch+4.8}] $rx2 [expr {$k*$pitch+6.2}]
}
# dummies to the ring
for {set c 0} {$c < 5} {incr c} {
    for {set r 0} {$r < 5} {incr r} {
        if {[kind $c $r] ne "dummy"} continue
        set ox [expr {$c*$pitch}]; set oy [expr {$r*$pitch}]
        if {$c == 0} { rect metal3 -5.6 [expr {$oy-1}] -4.3 [expr {$oy+1}] }
        if {$c == 4} { rect metal3 [expr {$ox+4.3}] [expr {$oy-1}] 48.8 [expr {$oy+1}] }
        if {$r == 0} { rect metal3 [expr {$ox-1}] -4.9 [expr {$ox+1}] -3.6 }
        if {$r == 4} { rect metal3 [expr {$ox-1}] [expr {$oy+3.6}] [expr {$ox+1}] 48.9 }
    }
}
# sampling bottom plates, a ring open between (1,3) and (2,3) where fb leaves
proc hbridge {c r} {
    global pitch
    set x1 [expr {$c*$pitch+4.39}]; set x2 [expr {($c+1)*$pitch-4.39}]; set y [expr {$r*$pitch}]
    unrect metal3 $x1 [expr {$y-1.4}] $x2 [expr {$y+1.4}]
    rect metal3 $x1 [expr {$y-1}] $x2 [expr {$y+1}]
}
proc vbridge {c r} {
    global pitch
    set x [expr {$c*$pitch}]; set y1 [expr {$r*$pitch+3.66}]; set y2 [expr {($r+1)*$pitch-3.66}]
    unrect metal3 [expr {$x+3.67}] $y1 [expr {$x+4.79}] $y2
    rect metal3 [expr {$x+4.07}] $y1 [expr {$x+4.39}] $y2
}
hbridge 1 1; hbridge 2 1; hbridge 2 3
vbridge 1 1; vbridge 1 2; vbridge 3 1; vbridge 3 2
# bot out to the south
unrect metal3 15.29 -1.2 16.97 10.0
rect metal3 15.79 -0.7 16.47 10.0
via2 16.08 -0.4
rect metal2 15.93 -0.4 16.23 -7.46
# fb west under its own plate, then north between columns 1 and 2 on metal1 with vss guards beside
# it and vss metal2 and metal3 over it. On bare metal2 in those gaps it took 0.3 fF from bot.
via2 25.4 25.2
via1 25.4 25.2
rect metal1 16.06 25.13 25.47 25.27
rect metal1 16.06 25.13 16.2 51.5
rect metal2 15.6 24.7 16.66 50.9
rect metal2 15.6 24.7 17.5 25.6
foreach y {27.5 38.5 49.8} { via2 16.13 $y }
rect metal1 15.78 24.0 15.92 50.9
rect metal1 16.34 25.6 16.48 50.9
foreach y {30.0 40.0 50.0} { via1 15.79 $y; via1 16.47 $y }
via1 16.13 51.5
rect metal2 15.98 51.5 16.28 52.76
# sum on metal5 stripes down the three middle columns, out to the north over a dummy
# Magic refuses a via4 over the cap's own top contact, so every active plate gets the same metal4
# tab into the gap above it with the via4 there. Metal4 vss shields lie under the stripes.
for {set c 1} {$c <= 3} {incr c} {
    set sx [expr {$c*$pitch-0.73}]
    for {set r 1} {$r <= 3} {incr r} {
        rect metal4 [expr {$sx-0.6}] [expr {$r*$pitch+3.0}] [expr {$sx+0.6}] [expr {$r*$pitch+4.0}]
        via4 $sx [expr {$r*$pitch+4.55}]
    }
    rect metal5 [expr {$sx-1.0}] [expr {$pitch+3.75}] [expr {$sx+1.0}] 39.3
}
rect metal5 [expr {$pitch-1.73}] 37.7 [expr {3*$pitch+0.27}] 39.3
for {set j 1} {$j <= 3} {incr j} {
    rect metal4 6.61 [expr {$j*$pitch+5.6}] 37.39 [expr {$j*$pitch+7.0}]
    foreach k {1 2} { via3 [expr {$k*$pitch+5.08}] [expr {$j*$pitch+5.9}] }
}

# RESET SWITCH
set reset [row 15.0 56.5 0 {
    {ptap vss}
    {n 0.42 0.15 fb rst middle}
    {n 0.42 0.15 middle rst_b tap200}
    {n 0.42 0.15 middle rst sum}
} {vss 53.3 fb 52.6 sum 54.0 tap200 54.7 middle 55.4} {rst 57.9 rst_b 58.6}]

# OTA
# input pair, common centroid with end dummies, well on the tail
set pair [row 23.0 62.4 1 {
    {ntap tail}
    {p 10 1 tail tail tail}
    {p 10 1 tail tap200 first}
    {p 10 1 tail sum dm}
    {p 10 1 dm sum tail}
    {p 10 1 first tap200 tail}
    {p 10 1 tail tail tail}
    {ntap tail}
} {tail 68.2 dm 68.9 first 69.6} {sum 54.0 tap200 54.7 tail 56.1}]

# mirror (common centroid) and second stage
set mirror [row 23.0 75.8 0 {
    {ptap vss}
    {n 4 2 vss vss vss}
    {n 4 2 dm dm vss}
    {n 4 2 first dm vss}
    {n 4 2 vss dm first}
    {n 4 2 vss dm dm}
    {n 4 2 vss vss vss}
    {ptap vss}
    {n 4 1 vss vss vss}
    {n 4 1 out first vss}
    {n 4 1 vss first out}
    {n 4 1 out first vss}
    {n 4 1 vss first out}
    {n 4 1 vss vss vss}
    {ptap vss}
} {out 70.9 first 71.6 dm 72.3 vss 73.0} {dm 79.0 first 79.7 vss 80.4}]
# tail and second-stage loads
set loads [row 23.0 85.3 1 {
    {ntap vdd}
    {p 4 2 vdd vdd vdd}
    {p 4 2 vdd vbp out}
    {p 4 2 vdd vbp tail}
    {p 4 2 vdd vbp out}
    {p 4 2 out vbp vdd}
    {p 4 2 tail vbp vdd}
    {p 4 2 out vbp vdd}
    {p 4 2 vdd vdd vdd}
    {ntap vdd}
} {vdd 88.1 tail 88.8 out 89.5} {vbp 81.4 vdd 82.1}]

# metal3 columns
set bus [dict create tail 58.0 dm 58.7 first 59.4 out 60.1 vss 60.8 vdd 61.5]
proc tobus {span net y {bnet ""}} {
    global bus
    if {$bnet eq ""} { set bnet $net }
    set bx [dict get $bus $bnet]
    track $span $net $y "" $bx
    via2 $bx $y
}
# reset switch tracks
track $reset vss 53.3 "" [dict get $bus vss]
via2 [dict get $bus vss] 53.3
track $reset fb 52.6 16.13
track $reset middle 55.4
track $reset g:rst 57.9 13.0
track $reset g:rst_b 58.6 13.0
# sum and tap200 to the pair
rect metal5 20.27 39.3 22.27 54.8
stack 21.27 54.0 2 5
track [dict create sum [concat [dict get $reset sum] [dict get $pair g:sum]]] sum 54.0
track [dict create tap200 [concat [dict get $reset tap200] [dict get $pair g:tap200]]] tap200 54.7
tobus $pair g:tail 56.1 tail
tobus $pair tail 68.2
tobus $pair dm 68.9
tobus $pair first 69.6
tobus $mirror out 70.9
tobus $mirror first 71.6
tobus $mirror dm 72.3
tobus $mirror vss 73.0
tobus $mirror g:dm 79.0 dm
tobus $mirror g:first 79.7 first
tobus $mirror g:vss 80.4 vss
track $loads g:vbp 81.4 20.5
tobus $loads g:vdd 82.1 vdd
tobus $loads vdd 88.1
tobus $loads tail 88.8
tobus $loads out 89.5
rect metal3 57.8 56.1 58.2 88.8
rect metal3 58.5 68.9 58.9 79.0
rect metal3 59.2 69.6 59.6 92.5
rect metal3 59.9 70.9 60.3 89.5
rect metal3 60.6 49.0 61.0 80.4
rect metal3 61.3 82.1 61.7 88.1
# array ring to the vss column
rect metal3 50.5 49.0 61.0 50.0

# MILLER CAPACITOR AND NULLING RESISTOR
set miller [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
load gain8
place $miller 75.0 76.0
via2 60.1 76.0
rect metal2 60.1 75.85 82.0 76.15
via2 82.0 76.0
rect metal4 65.1 79.5 68.0 80.5
stack 65.3 80.0 2 4
rect metal2 65.15 80.0 65.45 87.15
rect metal2 65.15 86.85 88.9 87.15

# four 25 um segments in series
set nulling [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 25 nx 4 viagb 100 viagt 100]
load gain8
place $nulling 87.0 76.0
rect metal1 85.5 61.5 86.16 63.5
rect metal1 86.67 88.5 87.33 90.5
rect metal1 87.84 61.5 88.5 63.5
via1 88.755 88.8
rect metal2 88.6 86.85 88.9 88.9
via1 85.245 89.0
rect metal2 85.1 88.9 85.4 92.65
rect metal2 59.4 92.35 85.4 92.65
via2 59.4 92.5
via1 87.0 60.855
rect metal2 60.8 60.72 87.16 60.99
via2 60.8 60.855

# BOTTOM-PLATE SWITCHES
set sampling [row 12.0 -11.2 1 {
    {ptap vss}
    {n 1 0.15 vin smp bot}
    {n 1 0.15 bot amp vss}
    {gap 1.0}
    {p 2 0.15 bot smp_b vin}
    {ntap vdd}
} {bot -7.3 vss -8.0 vin -8.7 vdd -9.4} {smp -13.5 amp -14.2 smp_b -14.9}]
track $sampling bot -7.3 16.08
track $sampling vss -8.0 10.8
via2 11.0 -8.0
rect metal3 10.8 -8.2 11.2 -6.7
track $sampling vin -8.7 10.0
track $sampling vdd -9.4 "" 63.0
track $sampling g:smp -13.5 10.0
track $sampling g:amp -14.2 10.0
track $sampling g:smp_b -14.9 10.0
# vdd up the east side
stack 63.0 -9.4 2 4
rect metal4 62.75 -9.6 63.25 88.3
track [dict create vdd {61.5}] vdd 88.1 "" 63.0
stack 63.0 88.1 2 4

# LABELS
mark vin metal2 10.2 -8.7
mark smp metal2 10.2 -13.5
mark amp metal2 10.2 -14.2
mark smp_b metal2 10.2 -14.9
mark rst metal2 13.2 57.9
mark rst_b metal2 13.2 58.6
mark fb metal2 16.13 52.6
mark sum metal2 20.6 54.0
mark tap200 metal2 20.6 54.7
mark vbp metal2 20.7 81.4
mark out metal3 60.1 85.0
mark vss metal3 60.8 60.0
mark vdd metal3 61.5 85.0
# ports that nothing inside uses
set py 80.0
foreach p {amp_b vbn vbnc vbpc} {
    rect metal2 15.0 $py 15.6 [expr {$py+0.6}]
    mark $p metal2 15.3 [expr {$py+0.3}]
    set py [expr {$py+1.5}]
}

# OUTPUT
select top cell
gds write $out_dir/gain8.gds
puts "WROTE $out_dir/gain8.gds"
# Magic's full rules with GAIN8_DRC=1. They run after the GDS is written, because loading the DRC
# style drops the resistor's RPM layer from Magic's GDS output.
if {[info exists env(GAIN8_DRC)]} {
    report_full_drc
}
quit -noprompt
