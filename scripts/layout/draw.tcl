# HELPERS
# Coordinates are in um.
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc unrect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    erase $layer
}
# metal1 long in y, metal2 long in x
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc via4 {x y} {
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect metal4 [expr {$x-0.65}] [expr {$y-0.65}] [expr {$x+0.65}] [expr {$y+0.65}]
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
}
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} { via$m $x $y }
    # a lone via pad is under metal3's minimum area
    if {$from <= 2 && $to >= 3} { rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
}
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [u $x] [u $y]]
}
proc mark {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

# ROWS OF FINGERS
# Each finger is its own generator instance, {n|p|plvt w l left gate right}, and a tap is {ntap|ptap net}.
# Source and drain strips run on metal1 to the metal2 tracks below the row (above it when flipped),
# gate pads to the tracks on the other side. Tracks in different rows meet on metal3 columns.
array set devcell {}
proc devcell {type w l} {
    global devcell
    set key "$type/$w/$l"
    if {![info exists devcell($key)]} {
        set device [dict get {n nfet_01v8 p pfet_01v8 plvt pfet_01v8_lvt} $type]
        set devcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
        load $::top_cell
    }
    return $devcell($key)
}
proc tapstrip {type x y1 y2} {
    set d [expr {$type eq "ntap" ? "nsubdiff" : "psubdiff"}]
    rect $d $x $y1 [expr {$x+0.6}] $y2
    rect ${d}cont [expr {$x+0.215}] [expr {$y1+0.2}] [expr {$x+0.385}] [expr {$y2-0.2}]
    rect locali [expr {$x+0.13}] [expr {$y1+0.12}] [expr {$x+0.47}] [expr {$y2-0.12}]
    rect mcon [expr {$x+0.215}] [expr {$y1+0.25}] [expr {$x+0.385}] [expr {$y2-0.25}]
    rect metal1 [expr {$x+0.17}] [expr {$y1+0.15}] [expr {$x+0.43}] [expr {$y2-0.15}]
}
proc row {x0 y flip items tracks gtracks} {
    set span [dict create]
    set sgn [expr {$flip ? -1.0 : 1.0}]
    set orient [expr {$flip ? "v" : "0"}]
    # diffusion extent
    set lo 1e9; set hi -1e9
    foreach it $items {
        if {[llength $it] == 6} {
            lassign $it type w l
            set s [expr {$type eq "n" ? -0.155 : -0.18}]
            foreach v [list [expr {$s - $w/2.0}] [expr {$s + $w/2.0}]] {
                set lo [expr {min($lo, $y + $sgn*$v)}]; set hi [expr {max($hi, $y + $sgn*$v)}]
            }
        }
    }
    set x $x0
    set wells {}
    if {$hi - $lo < 1.0} { set m [expr {($hi+$lo)/2.0}]; set lo [expr {$m-0.5}]; set hi [expr {$m+0.5}] }
    foreach it $items {
        if {[lindex $it 0] eq "gap"} { set x [expr {$x + [lindex $it 1]}]; continue }
        if {[llength $it] == 2} {
            lassign $it type net
            tapstrip $type $x $lo $hi
            set sx [expr {$x + 0.3}]
            set ty [dict get $tracks $net]
            set end [expr {$ty > $hi ? $hi - 0.2 : $lo + 0.2}]
            rect metal1 [expr {$sx-0.13}] $end [expr {$sx+0.13}] $ty
            via1 $sx $ty
            dict lappend span $net $sx
            if {$type eq "ntap"} { lappend wells [list $x [expr {$x+0.6}]] }
            set x [expr {$x + 1.2}]
            continue
        }
        lassign $it type w l left gate right
        set hw [expr {$l/2.0 + 0.29}]
        set cx [expr {$x + $hw}]
        place [devcell $type $w $l] $cx $y $orient
        set s [expr {$type eq "n" ? -0.155 : -0.18}]
        set dtop [expr {$s + $w/2.0}]
        set dbot [expr {$s - $w/2.0}]
        set pa [expr {$type eq "n" ? 0.16 : 0.205}]
        set pb [expr {$type eq "n" ? 0.39 : 0.435}]
        # source and drain
        foreach {net sx} [list $left [expr {$cx - $l/2.0 - 0.145}] $right [expr {$cx + $l/2.0 + 0.145}]] {
            set ty [dict get $tracks $net]
            set from [expr {$y + $sgn*($dbot + 0.1)}]
            rect metal1 [expr {$sx-0.115}] $from [expr {$sx+0.115}] $ty
            via1 $sx $ty
            dict lappend span $net $sx
        }
        # gate
        set ty [dict get $gtracks $gate]
        set from [expr {$y + $sgn*($dtop + ($pa+$pb)/2.0)}]
        rect metal1 [expr {$cx-0.13}] $from [expr {$cx+0.13}] $ty
        via1 $cx $ty
        dict lappend span g:$gate $cx
        if {$type ne "n"} { lappend wells [list [expr {$cx-$hw}] [expr {$cx+$hw}]] }
        set x [expr {$x + 2*$hw + 0.6}]
    }
    # n-well over the p fingers and n taps
    if {[llength $wells]} {
        set wx1 1e9; set wx2 -1e9
        foreach w $wells { set wx1 [expr {min($wx1, [lindex $w 0])}]; set wx2 [expr {max($wx2, [lindex $w 1])}] }
        set padside [expr {$flip ? $lo - 1.0 : $hi + 1.0}]
        rect nwell [expr {$wx1-0.4}] [expr {min($lo - 0.4, $padside)}] [expr {$wx2+0.4}] [expr {max($hi + 0.4, $padside)}]
    }
    set out [dict create _end $x]
    dict for {net xs} $span {
        dict set out $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $out
}
# metal2 track over a net's vias, stretched to x1 and x2
proc track {span net y {x1 ""} {x2 ""}} {
    set xs {}
    if {[dict exists $span $net]} { lappend xs {*}[dict get $span $net] }
    if {$x1 ne ""} { lappend xs $x1 }
    if {$x2 ne ""} { lappend xs $x2 }
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    rect metal2 $a [expr {$y-0.16}] $b [expr {$y+0.16}]
}

# Magic's full rules on the top cell, with a count and the first boxes of each rule
proc report_full_drc {} {
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC_COUNT [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC_WHY $why : [llength $boxes] : [lrange $boxes 0 2]"
    }
}
