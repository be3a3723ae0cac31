# Row and channel placement of kit devices

# Rows of devices between wiring channels:
# - guard rings on one rail a row (vss, or vdd for pfets)
# - drains, gates and upper heads go up on metal2, the rest down
# - one metal3 track a net and channel side
# - metal4 spines join tracks; capacitor plates drop on metal4

# grid and paint, in um
proc q {v} {expr {round($v*200)/200.0}}
proc r {layer x1 y1 x2 y2} {
    box [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc sq {layer x y h} {r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}

# via stacks, metals first
proc v1 {x y} {
    foreach m {m1 m2} {r $m [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}
    sq via1 $x $y 0.13
}
proc v2 {x y} {sq m2 $x $y 0.2; sq m3 $x $y 0.21; sq via2 $x $y 0.14}
proc v3 {x y} {sq m3 $x $y 0.22; sq m4 $x $y 0.22; sq via3 $x $y 0.16}

# wiring pitches
set TRACK 0.9     ;# metal3 track pitch, 0.42 wide
set SPINE 1.0     ;# metal4 spine pitch, 0.44 wide
set CHAN0 1.0     ;# row edge to first track
set GAP 0.9       ;# between guard rings in a row
set GAPP 1.9      ;# between pfet rings, for well spacing
set PORTSIDE left ;# side of the port spines
set PACK ""       ;# a drawn plan whose spines are kept while tracks share
array set SPINEFIX {} ;# spines placed by the caller, by net

# MOS geometry of the kit generator (um, about the device centre)
# pitch of contact columns, gate contact and guard ring offsets
# Below 0.185 um the kit stretches the finger pitch of a fingered device to 0.48 um.
proc mosgeo {model w l nf} {
    set p [expr {$nf > 1 && $l < 0.185 ? 0.48 : $l + 0.29}]
    if {[string match *pfet* $model]} {set g 0.32; set hy [expr {$w/2.0 + 0.83}]} \
    else {set g 0.275; set hy [expr {$w/2.0 + 0.785}]}
    set hx [expr {$nf*$p/2.0 + 0.57}]
    list $p $g $hx $hy
}

# Matched units in one tap ring: {G NAME devices}, MOS units of one
# width in a row, their diffusions 0.4 um apart; centres of the units
# and the half width of the group at its ring
proc groupgeo {dev} {
    set x 0
    set centres {}
    foreach d [lindex $dev 2] {
        lassign $d - name model w l nf
        set half [expr {$nf*($l + 0.29)/2.0 + 0.145}]
        lappend centres [expr {$x + $half}]
        set x [expr {$x + 2*$half + 0.4}]
    }
    set span [expr {$x - 0.4}]
    set out {}
    foreach c $centres {lappend out [expr {$c - $span/2.0}]}
    list [expr {$span/2.0 + 0.425}] $out
}

# device terminals about the bottom-centre: {net x y dir layer}
proc terms {dev} {
    set kind [lindex $dev 0]
    set t {}
    switch $kind {
        m {
            lassign $dev - name model w l nf D G S
            lassign [mosgeo $model $w $l $nf] p g hx hy
            set cy $hy
            for {set k 0} {$k <= $nf} {incr k 2} {
                lappend t [list $D [expr {($k - $nf/2.0)*$p}] [expr {$cy + $w/2.0 - 0.16}] up m2]
            }
            for {set k 1} {$k <= $nf} {incr k 2} {
                lappend t [list $S [expr {($k - $nf/2.0)*$p}] [expr {$cy - $w/2.0 + 0.16}] down m2]
            }
            lappend t [list $G [expr {(1 - $nf/2.0)*$p}] [expr {$cy + $w/2.0 + $g + 0.1}] up m2]
        }
        r {
            lassign $dev - name l n A B
            set hy [expr {$l/2.0 + 2.645}]
            set x0 [expr {-($n - 1)/2.0*1.17}]
            set xe [expr {$x0 + ($n - 1)*1.17}]
            lappend t [list $A $x0 [expr {$hy - $l/2.0 - 1.0}] down m2]
            if {$n % 2} {lappend t [list $B $xe [expr {$hy + $l/2.0 + 1.0}] up m2]} \
            else {lappend t [list $B $xe [expr {$hy - $l/2.0 - 1.0}] down m2]}
        }
        c {
            lassign $dev - name w l T B
            set cy [expr {$l/2.0 + 1.6}]
            lappend t [list $T -0.73 $cy down m4]
            lappend t [list $B [expr {$w/2.0 + 0.67}] [expr {$cy - $l/2.0 - 0.14}] down m4]
        }
        a {
            lassign [extent $dev] hx hy
            foreach h [heads $dev] {
                lassign $h net x end
                set y [expr {$end eq "top" ? 2*$hy - 1.645 : 1.645}]
                lappend t [list $net $x $y [expr {$end eq "top" ? "up" : "down"}] m2]
            }
        }
        G {
            lassign [groupgeo $dev] hx centres
            foreach d [lindex $dev 2] xc $centres {
                foreach at [terms $d] {
                    lassign $at net dx dy dir lay
                    lappend t [list $net [expr {$xc + $dx}] $dy $dir $lay]
                }
            }
        }
        b {
            lassign [bankgeo $dev] hx hy lines arrays
            foreach ln $lines {
                lassign $ln net x
                lappend t [list $net $x 1.0 down m4]
            }
            foreach ax $arrays {
                lassign $ax adev x0
                lassign [extent $adev] ahx ahy
                foreach at [terms $adev] {
                    lassign $at net dx dy dir lay
                    lappend t [list $net [expr {$x0 + $dx}] [expr {$hy - $ahy + $dy}] $dir $lay]
                }
            }
        }
    }
    return $t
}

# Resistor arrays: {a NAME l strips}, strips listed left to right as
# {bottom top} head nets. Nets starting with _ are joints between
# neighbours, and - marks a dummy tied to the guard ring.
proc heads {dev} {
    lassign $dev - name l strips
    set n [llength $strips]
    set x0 [expr {-($n - 1)/2.0*1.17}]
    set out {}
    foreach end {bottom top} k {0 1} {
        set prev ""
        for {set i 0} {$i < $n} {incr i} {
            set net [lindex $strips $i $k]
            if {$net ne $prev && $net ne "-" && [string index $net 0] ne "_"} {
                lappend out [list $net [expr {$x0 + $i*1.17}] $end]
            }
            set prev $net
        }
    }
    return $out
}

# Banks: {b NAME unit edge rows arrays}, a common-centroid array of MIM
# units with a ring of edge dummies over resistor arrays. rows lists
# {top bottom ?size?} of each unit from the top row down; each unit
# column drops its nets on metal5 lines to the bank's lower edge.
proc bankgeo {dev} {
    lassign $dev - name w e rows arrays
    set px [expr {$w + 3.16}]
    set py [expr {$w + 1.6}]
    set ncol [llength [lindex $rows 0]]
    set nrow [llength $rows]
    set ring [expr {$e > 0}]
    set bw [expr {$ncol*$px - 1.3 + $ring*2*($e + 3.16)}]
    set bh [expr {$nrow*$py - 1.2 + $ring*2*($e + 1.6)}]
    # arrays side by side under the core
    set aw 0
    set ah 0
    foreach a $arrays {
        lassign [extent $a] ahx ahy
        set aw [expr {$aw + 2*$ahx + 0.9}]
        set ah [expr {max($ah, 2*$ahy)}]
    }
    set hx [expr {max($bw, $aw)/2.0}]
    set hy [expr {max($bh + 4.8, $ah)/2.0}]
    set placed {}
    set x [expr {-$aw/2.0}]
    foreach a $arrays {
        lassign [extent $a] ahx ahy
        lappend placed [list $a [expr {$x + $ahx}]]
        set x [expr {$x + 2*$ahx + 0.9}]
    }
    # metal5 lines: the column's top plate nets, then vss, then its bottom plate net
    set lines {}
    for {set j 0} {$j < $ncol} {incr j} {
        set cx [expr {-$bw/2.0 + $ring*($e + 3.16) + 0.93 + $w/2.0 + $j*$px}]
        set tops {}
        set bot {}
        foreach r $rows {
            lassign [lindex $r $j] T B
            if {$T eq "-"} {continue}
            if {[lsearch $tops $T] < 0} {lappend tops $T}
            if {[lsearch $bot $B] < 0} {lappend bot $B}
        }
        if {[llength $bot] != 1} {error "$name: column $j has bottom plates [join $bot]"}
        set k 0
        foreach net [concat [lsort $tops] vss] {
            lappend lines [list $net [expr {$cx - 0.73 + ($k - 1.5)*3.2}] $j]
            incr k
        }
        lappend lines [list $bot [expr {$cx + $w/2.0 + 1.55}] $j]
    }
    if {$ring} {
        lappend lines [list vss [expr {-$bw/2.0 + ($e + 1.86)/2.0 - 0.73}] -1]
        lappend lines [list vss [expr {$bw/2.0 - ($e + 1.86)/2.0 - 0.73}] $ncol]
    }
    foreach p $lines {
        foreach o $lines {
            if {[lindex $p 0] ne [lindex $o 0] && abs([lindex $p 1] - [lindex $o 1]) < 3.19} {
                error "$name: metal5 lines of [lindex $p 0] and [lindex $o 0] are too close"
            }
        }
    }
    list $hx $hy $lines $placed $bw $bh $px $py
}

# half width and height of a device's outline
proc extent {dev} {
    switch [lindex $dev 0] {
        m {lassign $dev - name model w l nf; lassign [mosgeo $model $w $l $nf] p g hx hy; list $hx $hy}
        r {lassign $dev - name l n; list [expr {($n - 1)/2.0*1.17 + 0.91}] [expr {$l/2.0 + 2.645}]}
        c {lassign $dev - name w l; list [expr {$w/2.0 + 0.93 + 0.6}] [expr {$l/2.0 + 1.6}]}
        g {list [expr {[lindex $dev 1]/2.0}] 0}
        a {lassign $dev - name l strips; list [expr {([llength $strips] - 1)/2.0*1.17 + 0.91}] [expr {$l/2.0 + 2.645}]}
        b {lrange [bankgeo $dev] 0 1}
        G {
            lassign [extent [lindex $dev 2 0]] - hy
            list [lindex [groupgeo $dev] 0] $hy
        }
    }
}

# place a generated device with its origin at x y
proc place {name gen params x y} {
    box 0 0 0 0
    eval magic::gencell sky130::$gen tmp_$name $params
    select cell tmp_$name
    set def [instance list celldef tmp_$name]
    delete
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $def child 0 0
    identify $name
}

# draw one device at bottom-centre x, base y
proc draw {dev x base rail {guard 1}} {
    set kind [lindex $dev 0]
    switch $kind {
        m {
            lassign $dev - name model w l nf D G S
            lassign [mosgeo $model $w $l $nf] p g hx hy
            set cy [expr {$base + $hy}]
            place $name $model "w $w l $l nf $nf m 1 guard $guard viagb 100 viagt 0 viagl 0 viagr 0" $x $cy
            # gate bar over the upper contacts, out to the gate via
            set hl [expr {max($l/2.0 - 0.02, 0.145)}]
            set xa [expr {$x - $nf/2.0*$p + $p/2 - $hl}]
            set xb [expr {max($x + ($nf/2.0 - 0.5)*$p + $hl, $x + (1 - $nf/2.0)*$p + 0.19)}]
            r m1 $xa [expr {$cy + $w/2.0 + $g - 0.115}] $xb [expr {$cy + $w/2.0 + $g + 0.115}]
            # lower gate contacts joined, with area to spare
            set xc [expr {$x + ($nf/2.0 - 0.5)*$p + $hl}]
            r m1 $xa [expr {$cy - $w/2.0 - $g - 0.175}] $xc [expr {$cy - $w/2.0 - $g + 0.115}]
        }
        r {
            lassign $dev - name l n A B
            set cy [expr {$base + $l/2.0 + 2.645}]
            place $name sky130_fd_pr__res_high_po_0p69 "l $l nx $n guard 1 viagb 100 viagt 0 viagl 0 viagr 0" $x $cy
            # series jumpers, upper then lower heads
            set x0 [expr {$x - ($n - 1)/2.0*1.17}]
            for {set i 0} {$i < $n - 1} {incr i} {
                set xi [expr {$x0 + $i*1.17}]
                set s [expr {$i % 2 ? -1 : 1}]
                r m1 [expr {$xi - 0.295}] [expr {$cy + $s*($l/2.0 + 0.3)}] [expr {$xi + 1.465}] [expr {$cy + $s*($l/2.0 + 1.7)}]
            }
        }
        c {
            lassign $dev - name w l T B
            set cy [expr {$base + $l/2.0 + 1.6}]
            # Contact a fifth of the top plate, because Magic counts the metal4 over the
            # whole plate as wiring capacitance to the bottom plate.
            place $name sky130_fd_pr__cap_mim_m3_1 "w $w l $l ccov 20" $x $cy
        }
        G {
            lassign [groupgeo $dev] hx centres
            lassign [lindex $dev 2 0] - - model w l nf
            lassign [mosgeo $model $w $l $nf] p g - hy
            set cy [expr {$base + $hy}]
            foreach d [lindex $dev 2] xc $centres {draw $d [expr {$x + $xc}] $base $rail 0}
            # one tap ring round the group, from the kit's ring generator
            set pfet [string match *pfet* $model]
            set ring [dict merge $sky130::ruleset [dict create \
                plus_diff_type [expr {$pfet ? "nsd" : "psd"}] \
                plus_contact_type [expr {$pfet ? "nsc" : "psc"}] \
                sub_type [expr {$pfet ? "nwell" : "psub"}] viagb 100 full_metal 1]]
            box [q $x]um [q $cy]um [q $x]um [q $cy]um
            tech unlock *
            sky130::guard_ring [expr {2*$hx}] [expr {2*$hy}] $ring
            # The ring procedure leaves a fixed bounding box on the cell being drawn, which
            # Magic would write as its boundary.
            property FIXED_BBOX ""
            if {$pfet} {
                r nwell [expr {$x - $hx - 0.265}] [expr {$cy - $hy - 0.265}] [expr {$x + $hx + 0.265}] [expr {$cy + $hy + 0.265}]
            }
        }
        a {
            lassign $dev - name l strips
            set n [llength $strips]
            set cy [expr {$base + $l/2.0 + 2.645}]
            place $name sky130_fd_pr__res_high_po_0p69 "l $l nx $n guard 1 viagb 100 viagt 0 viagl 0 viagr 0" $x $cy
            set x0 [expr {$x - ($n - 1)/2.0*1.17}]
            foreach k {0 1} s {-1 1} {
                set i 0
                while {$i < $n} {
                    set net [lindex $strips $i $k]
                    set j $i
                    while {$j + 1 < $n && [lindex $strips [expr {$j + 1}] $k] eq $net} {incr j}
                    if {$net eq "-"} {
                        # dummy heads to the guard ring
                        for {set d $i} {$d <= $j} {incr d} {
                            set xd [expr {$x0 + $d*1.17}]
                            r locali [expr {$xd - 0.17}] [expr {$cy + $s*($l/2.0 + 1.8)}] [expr {$xd + 0.17}] [expr {$cy + $s*($l/2.0 + 2.7)}]
                        }
                    } elseif {$j > $i} {
                        # heads of one net joined
                        r m1 [expr {$x0 + $i*1.17 - 0.295}] [expr {$cy + $s*($l/2.0 + 0.3)}] [expr {$x0 + $j*1.17 + 0.295}] [expr {$cy + $s*($l/2.0 + 1.7)}]
                    }
                    set i [expr {$j + 1}]
                }
            }
        }
        b {
            lassign [bankgeo $dev] hx hy lines arrays bw bh px py
            lassign $dev - name w e rows
            set cy [expr {$base + $hy}]
            set nrow [llength $rows]
            set ncol [llength [lindex $rows 0]]
            set core [expr {$nrow*$py - 1.2}]

            # resistor arrays under a grounded metal2 shield
            foreach ax $arrays {
                lassign $ax adev ax0
                lassign [extent $adev] ahx ahy
                if {[lindex $adev 2]/2.0 < $core/2.0 + 0.5} {error "$name: [lindex $adev 1] is shorter than the bank"}
                draw $adev [expr {$x + $ax0}] [expr {$cy - $ahy}] $rail
            }
            # the shield covers the arrays alone, as it loads the bottom plates
            set ring [expr {$e > 0}]
            lassign [lindex $arrays 0] adev ax0
            lassign [extent $adev] ahx ahy
            set sx1 [expr {$x + $ax0 - $ahx}]
            lassign [lindex $arrays end] adev ax0
            lassign [extent $adev] ahx ahy
            set sx2 [expr {$x + $ax0 + $ahx}]
            r m2 $sx1 [expr {$cy - $core/2.0}] $sx2 [expr {$cy + $core/2.0}]
            # shield and rings to the rail at the first array's corner
            lassign [lindex $arrays 0] adev ax0
            lassign [extent $adev] ahx ahy
            set xs [expr {$x + $ax0 - $ahx}]
            r m2 [expr {$xs - 0.15}] [expr {$cy - $ahy}] [expr {$xs + 0.15}] [expr {$cy - $core/2.0 + 0.5}]
            v1 $xs [expr {$cy - $ahy}]
            foreach ax $arrays {
                lassign $ax adev ax0
                lassign [extent $adev] ahx ahy
                set xs [expr {$x + $ax0 - $ahx}]
                r m1 [expr {$xs - 0.115}] $base [expr {$xs + 0.115}] [expr {$cy - $ahy}]
            }

            # units and edge dummies
            for {set i -1} {$i <= $nrow} {incr i} {
                for {set j -1} {$j <= $ncol} {incr j} {
                    set inner [expr {$i >= 0 && $i < $nrow && $j >= 0 && $j < $ncol}]
                    if {!$inner && !$ring} {continue}
                    if {$inner && [lindex $rows $i $j 0] eq "-"} {set inner 0}
                    set uw [expr {$j < 0 || $j == $ncol ? $e : $w}]
                    set uh [expr {$i < 0 || $i == $nrow ? $e : $w}]
                    if {$inner && [llength [lindex $rows $i $j]] > 2} {
                        set uw [lindex $rows $i $j 2]
                        set uh $uw
                    }
                    if {$j < 0} {set ux [expr {$x - $bw/2.0 + ($e + 1.86)/2.0}]} \
                    elseif {$j == $ncol} {set ux [expr {$x + $bw/2.0 - ($e + 1.86)/2.0}]} \
                    else {set ux [expr {$x - $bw/2.0 + $ring*($e + 3.16) + 0.93 + $w/2.0 + $j*$px}]}
                    if {$i < 0} {set uy [expr {$cy + $bh/2.0 - ($e + 0.4)/2.0}]} \
                    elseif {$i == $nrow} {set uy [expr {$cy - $bh/2.0 + ($e + 0.4)/2.0}]} \
                    else {set uy [expr {$cy + $bh/2.0 - $ring*($e + 1.6) - 0.2 - $w/2.0 - $i*$py}]}
                    set uname [format "%s_%d_%d" $name [expr {$i + 1}] [expr {$j + 1}]]
                    place $uname sky130_fd_pr__cap_mim_m3_1 "w $uw l $uh" $ux $uy
                    set yg [expr {$uy - $uh/2.0 - 0.8}]
                    if {$inner} {
                        lassign [lindex $rows $i $j] T B
                    } else {
                        # dummy plates shorted, on the vss line
                        r m4 [expr {$ux + $uw/2.0 - 1.4}] [expr {$uy - 0.6}] [expr {$ux + $uw/2.0 + 0.91}] [expr {$uy + 0.6}]
                        set T vss
                        set B ""
                    }
                    # top plate through the gap below, bottom plate beside its strip
                    foreach ln $lines {
                        lassign $ln net lx lj
                        if {$lj != $j} {continue}
                        set lx [expr {$x + $lx}]
                        if {$net eq $T} {
                            r m4 [expr {$lx - 0.3}] [expr {$uy - $uh/2.0 + 1.0}] [expr {$lx + 0.3}] $yg
                            sq via4 $lx $yg 0.59
                        }
                        if {$net eq $B} {
                            r m4 [expr {$ux + $uw/2.0 + 0.6}] [expr {$uy - 0.64}] [expr {$lx + 0.59}] [expr {$uy + 0.64}]
                            sq via4 $lx $uy 0.59
                        }
                    }
                }
            }

            # metal5 lines down to their drops below the bank
            foreach ln $lines {
                lassign $ln net lx lj
                set lx [expr {$x + $lx}]
                r m5 [expr {$lx - 0.8}] [expr {$base + 0.25}] [expr {$lx + 0.8}] [expr {$cy + $bh/2.0 - ($ring ? $e - 0.2 : 1.0)}]
                sq via4 $lx [expr {$base + 1.0}] 0.59
            }
        }
    }
}

# does a span meet any of the row spans
proc crosses {spans y1 y2} {
    foreach sp $spans {if {[lindex $sp 0] < $y2 && [lindex $sp 1] > $y1} {return 1}}
    return 0
}
# is a spine at x over y1..y2 too close to another spine or a stub
proc blocked {taken stubs x y1 y2 pitch} {
    foreach t $taken {
        lassign $t xo a b
        if {abs($x - $xo) < $pitch && $a < $y2 && $b > $y1} {return 1}
    }
    foreach t $stubs {
        lassign $t xo a b
        if {abs($x - $xo) < $pitch + 0.1 && $a < $y2 && $b > $y1} {return 1}
    }
    return 0
}

# A stub's via to its track. Stubs of one net that reach its track from
# both sides a little apart share one via, joined on metal2.
proc trackvia {net x y} {
    global vias2
    foreach xo [dict get [dict merge [dict create $net,$y {}] $vias2] $net,$y] {
        if {abs($x - $xo) < 0.6} {
            r m2 [expr {min($x, $xo) - 0.1}] [expr {$y - 0.2}] [expr {max($x, $xo) + 0.1}] [expr {$y + 0.2}]
            return
        }
    }
    dict lappend vias2 $net,$y $x
    v2 $x $y
}

# a cell: rows from the bottom, each {type devices ?rail?}; ports in order
# The rail defaults to vdd for a p row and vss for the others.
proc cell {name rows ports} {
    global TRACK SPINE CHAN0 GAP GAPP PORTSIDE PACK SPINEFIX portinfo pinat spineat vias2
    set vias2 [dict create]
    load $name
    # pack rows: device x centres, terminal lists
    set nrow [llength $rows]
    set xmin 0
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] type devs rail
        if {$rail eq ""} {set rail [expr {$type eq "p" ? "vdd" : "vss"}]}
        set railof($i) $rail
        set x 0
        set placed {}
        set top 0
        foreach dev $devs {
            lassign [extent $dev] hx hy
            set x [expr {$x + $hx}]
            if {[lindex $dev 0] ne "g"} {lappend placed [list $dev $x]}
            set x [expr {$x + $hx + ($type eq "p" ? $GAPP : $GAP)}]
            set top [expr {max($top, 2*$hy)}]
        }
        set width($i) $x
        set pl($i) $placed
        set height($i) [expr {$top + 0.4}]
        # terminals, and the nets of each channel side
        set tl {}
        foreach d $placed {
            lassign $d dev xc
            foreach t [terms $dev] {
                lassign $t net dx dy dir lay
                if {$net eq $rail && $type ne "c" && $lay ne "m4"} {set dir rail}
                lappend tl [list $net [expr {$xc + $dx}] $dy $dir $lay]
            }
        }
        if {$type ne "c"} {lappend tl [list $rail -0.8 0 down m2]}
        set tm($i) $tl
    }
    # channel c lies below row c: upper tracks for row c, lower for row c-1
    for {set c 0} {$c <= $nrow} {incr c} {set lo($c) {}; set hi($c) {}}
    for {set i 0} {$i < $nrow} {incr i} {
        foreach t $tm($i) {
            lassign $t net x y dir
            if {$dir eq "up" && [lsearch $lo([expr {$i+1}]) $net] < 0} {lappend lo([expr {$i+1}]) $net}
            if {$dir eq "down" && [lsearch $hi($i) $net] < 0} {lappend hi($i) $net}
        }
    }
    # row bases and track heights
    set y 0
    for {set c 0} {$c <= $nrow} {incr c} {
        # nets on both sides take the middle tracks
        set both {}; set lonly {}; set honly {}
        foreach net $lo($c) {if {[lsearch $hi($c) $net] >= 0} {lappend both $net} else {lappend lonly $net}}
        foreach net $hi($c) {if {[lsearch $lo($c) $net] < 0} {lappend honly $net}}
        set k 0
        if {$PACK eq ""} {
            foreach net [concat $lonly $both $honly] {
                set trk($c,$net) [expr {$y + $CHAN0 + $k*$TRACK}]
                lappend tracks($net) $trk($c,$net)
                incr k
            }
        } else {
            # nets of one group whose spans, spine included, lie 1 um apart share a track
            foreach group [list $lonly $both $honly] {
                set items {}
                foreach net $group {
                    set xl {}
                    if {$c > 0} {foreach t $tm([expr {$c - 1}]) {if {[lindex $t 0] eq $net && [lindex $t 3] eq "up"} {lappend xl [lindex $t 1]}}}
                    if {$c < $nrow} {foreach t $tm($c) {if {[lindex $t 0] eq $net && [lindex $t 3] eq "down"} {lappend xl [lindex $t 1]}}}
                    if {[info exists spineat($PACK,$net)]} {lappend xl $spineat($PACK,$net)}
                    lappend items [list $net [tcl::mathfunc::min {*}$xl] [tcl::mathfunc::max {*}$xl]]
                }
                set ends {}
                foreach item [lsort -real -index 1 $items] {
                    lassign $item net x1 x2
                    set lane [llength $ends]
                    for {set j 0} {$j < [llength $ends]} {incr j} {if {[lindex $ends $j] < $x1 - 1.0} {set lane $j; break}}
                    if {$lane == [llength $ends]} {lappend ends $x2} else {lset ends $lane $x2}
                    set trk($c,$net) [expr {$y + $CHAN0 + ($k + $lane)*$TRACK}]
                    lappend tracks($net) $trk($c,$net)
                }
                incr k [llength $ends]
            }
        }
        set y [expr {$y + 2*$CHAN0 + max($k - 1, 0)*$TRACK}]
        if {$c < $nrow} {set base($c) $y; set y [expr {$y + $height($c)}]}
    }
    # devices, rails and terminal wires
    set xmax 0
    set stubs {}
    set capy {}
    for {set i 0} {$i < $nrow} {incr i} {
        set plates [concat [lsearch -all -index 0 [lindex $rows $i 1] b] [lsearch -all -index 0 [lindex $rows $i 1] c]]
        if {[lindex [lindex $rows $i] 0] eq "c" || [llength $plates]} {lappend capy [list $base($i) [expr {$base($i) + $height($i)}]]}
    }
    for {set i 0} {$i < $nrow} {incr i} {
        set type [lindex [lindex $rows $i] 0]
        set rail $railof($i)
        foreach d $pl($i) {draw [lindex $d 0] [lindex $d 1] $base($i) $rail}
        if {$type ne "c"} {r m1 -1.0 [expr {$base($i) - 0.115}] $width($i) [expr {$base($i) + 0.115}]}
        foreach t $tm($i) {
            lassign $t net x dy dir lay
            set yp [expr {$base($i) + $dy}]
            lappend xs($net) $x
            set xmax [expr {max($xmax, $x)}]
            switch $dir {
                rail {v1 $x $yp; r m2 [expr {$x-0.1}] $yp [expr {$x+0.1}] $base($i); v1 $x $base($i)}
                up {
                    set yt $trk([expr {$i+1}],$net)
                    v1 $x $yp; r m2 [expr {$x-0.1}] $yp [expr {$x+0.1}] $yt; trackvia $net $x $yt
                    lappend tx([expr {$i+1}],$net) $x
                    lappend rise([expr {$i+1}]) [list $net $x $yt]
                }
                down {
                    set yt $trk($i,$net)
                    if {$lay eq "m4"} {
                        r m4 [expr {$x-0.3}] $yp [expr {$x+0.3}] $yt; v3 $x $yt
                        lappend stubs [list $x [expr {$yt - 0.3}] $yp]
                    } else {
                        if {$x > -0.5} {v1 $x $yp}
                        r m2 [expr {$x-0.1}] $yp [expr {$x+0.1}] $yt; trackvia $net $x $yt
                        lappend fall($i) [list $net $x $yt]
                    }
                    lappend tx($i,$net) $x
                }
            }
        }
    }
    # metal2 stubs from both sides of a channel must not meet
    foreach c [array names rise] {
        if {![info exists fall($c)]} {continue}
        foreach a $rise($c) {
            lassign $a na xa ya
            foreach b $fall($c) {
                lassign $b nb xb yb
                if {$na ne $nb && abs($xa - $xb) < 0.48 && $ya > $yb - 0.5} {
                    error "$name: stubs of $na and $nb meet at x = $xa in channel $c"
                }
            }
        }
    }

    # rail vias at the left end of each rail
    for {set i 0} {$i < $nrow} {incr i} {
        if {[lindex [lindex $rows $i] 0] ne "c"} {v1 -0.8 $base($i)}
    }
    # spines for nets on several tracks: over the net's own
    # terminals where no other spine, capacitor stub or capacitor row is
    # in the way, else left of the rows with the ports
    set k 0
    set taken {}
    set wmax 0
    for {set i 0} {$i < $nrow} {incr i} {set wmax [expr {max($wmax, $width($i))}]}
    set order [lsort [array names tracks]]
    set fixed [lmap net $order {expr {[info exists SPINEFIX($net)] ? $net : [continue]}}]
    foreach net [concat $fixed [lmap net $order {expr {$net in $fixed ? [continue] : $net}}]] {
        if {[llength $tracks($net)] < 2 && [lsearch $ports $net] < 0} {continue}
        set y1 [expr {[tcl::mathfunc::min {*}$tracks($net)] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$tracks($net)] + 0.5}]
        set xl [lsort -real $xs($net)]
        set x0 [lindex $xl [expr {[llength $xl]/2}]]
        set free 0
        if {[info exists SPINEFIX($net)] && $PACK eq ""} {
            # a spine placed by the caller, before all others
            set x $SPINEFIX($net)
            if {[blocked $taken $stubs $x $y1 $y2 [expr {$SPINE - 1e-6}]]} {error "$name: fixed spine of $net at x = $x meets another"}
            set free 1
        } elseif {$PACK ne ""} {
            # the plan's spine, which must still clear every other
            set x $spineat($PACK,$net)
            if {[blocked $taken [expr {$x > 0 ? $stubs : {}}] $x $y1 $y2 [expr {$SPINE - 1e-6}]]} {error "$name: spine of $net at x = $x meets another"}
            set free 1
        } elseif {[lsearch $ports $net] < 0 && ![crosses $capy $y1 $y2]} {
            for {set d 0} {$d < 60} {incr d} {
                set x [expr {$x0 + ($d % 2 ? -1 : 1)*(($d + 1)/2)*$SPINE}]
                if {$x > 0 && ![blocked $taken $stubs $x $y1 $y2 $SPINE]} {set free 1; break}
            }
        }
        if {!$free} {
            if {$PORTSIDE eq "right"} {set x [expr {$wmax + 2.2 + $k*$SPINE}]} \
            else {set x [expr {-2.2 - $k*$SPINE}]}
            incr k
        }
        set sx($net) $x
        set spineat($name,$net) $x
        lappend taken [list $x $y1 $y2]
    }
    foreach key [array names tx] {
        lassign [split $key ,] c net
        set yt $trk($c,$net)
        set x1 [tcl::mathfunc::min {*}$tx($key)]
        set x2 [tcl::mathfunc::max {*}$tx($key)]
        if {[info exists sx($net)]} {
            set x1 [expr {min($x1, $sx($net))}]
            set x2 [expr {max($x2, $sx($net))}]
            v3 $sx($net) $yt
        }
        # at least the metal3 area rule
        if {$x2 - $x1 < 0.2} {set x1 [expr {$x1 - 0.1}]; set x2 [expr {$x2 + 0.1}]}
        r m3 [expr {$x1 - 0.21}] [expr {$yt - 0.21}] [expr {$x2 + 0.21}] [expr {$yt + 0.21}]
    }
    foreach net [array names sx] {
        set y1 [tcl::mathfunc::min {*}$tracks($net)]
        set y2 [tcl::mathfunc::max {*}$tracks($net)]
        r m4 [expr {$sx($net) - 0.22}] [expr {$y1 - 0.5}] [expr {$sx($net) + 0.22}] [expr {$y2 + 0.5}]
    }
    # port labels on the spines
    set idx 0
    foreach net $ports {
        if {![info exists sx($net)]} {error "port $net has no wire in $name"}
        set y1 [tcl::mathfunc::min {*}$tracks($net)]
        box [q [expr {$sx($net) - 0.22}]]um [q [expr {$y1 - 0.22}]]um [q [expr {$sx($net) + 0.22}]]um [q [expr {$y1 + 0.22}]]um
        label $net c metal4
        port make [incr idx]
    }
    # unconnected single terminals are errors
    foreach net [array names xs] {
        if {[llength $xs($net)] < 2 && [lsearch $ports $net] < 0} {error "net $net has one terminal in $name"}
    }
    foreach net $ports {
        set portinfo($name,$net) [list $sx($net) [lsort -real $tracks($net)]]
        set pinat($name,$net) [list $sx($net) [tcl::mathfunc::min {*}$tracks($net)]]
    }
    select top cell
    puts "cell $name: [box values]"
}

# port spines of a drawn cell, kept for the cell that places it
proc saveports {name} {
    global portinfo
    set f [open build/layout/$name.ports w]
    foreach key [array names portinfo $name,*] {puts $f [list $key $portinfo($key)]}
    close $f
    savepins $name
}

# port label points of a drawn cell, each on a metal4 line
proc savepins {name} {
    global pinat
    set f [open build/layout/$name.pins w]
    foreach key [lsort [array names pinat $name,*]] {puts $f [list [lindex [split $key ,] 1] {*}$pinat($key)]}
    close $f
}
proc loadpins {name} {
    global pinat
    set f [open build/layout/$name.pins]
    while {[gets $f line] >= 0} {set pinat($name,[lindex $line 0]) [lrange $line 1 2]}
    close $f
}
proc loadports {name} {
    global portinfo
    set f [open build/layout/$name.ports]
    while {[gets $f line] >= 0} {set portinfo([lindex $line 0]) [lindex $line 1]}
    close $f
}

# an amplifier left of its network, joined net by net
# Each joined net leaves its two port spines on metal3 at one of its own
# tracks and crosses the gap on its own metal4 line.
proc integrate {top amp net joins own ports} {
    global portinfo pinat SPINE
    loadports $amp
    loadports $net
    set orx -1e9
    set nlx 1e9
    foreach {a b} $joins {
        set orx [expr {max($orx, [lindex $portinfo($amp,$a) 0])}]
        set nlx [expr {min($nlx, [lindex $portinfo($net,$b) 0])}]
    }
    # the drawn leaves as written, so their resistor implant stays
    gds readonly true
    gds read build/layout/$amp.gds
    gds read build/layout/$net.gds
    # gap lines right of every spine of the amplifier
    load $amp
    select top cell
    set orx [expr {max($orx, [lindex [box values] 2]/200.0)}]
    set xg [expr {$orx + 1.5}]
    set dx [expr {ceil($xg + [llength $joins]/2*$SPINE + 0.5 - $nlx)}]
    load $top
    box 0 0 0 0
    getcell $amp child 0 0
    identify xamp
    box [q $dx]um 0 [q $dx]um 0
    getcell $net child 0 0
    identify xnet
    set used {}
    set k 0
    foreach {a b} $joins {
        lassign $portinfo($amp,$a) xa ya
        lassign $portinfo($net,$b) xb yb
        set xb [expr {$xb + $dx}]
        set xk [expr {$xg + $k*$SPINE}]
        # pairs of tracks, nearest first, clear of the other stubs
        set best {}
        foreach y1 $ya {foreach y2 $yb {lappend best [list [expr {abs($y1 - $y2)}] $y1 $y2]}}
        set pick {}
        foreach c [lsort -real -index 0 $best] {
            lassign $c - y1 y2
            set ok 1
            foreach u $used {
                lassign $u u1 u2
                if {abs($y1 - $u2) < 0.8 || abs($y2 - $u1) < 0.8} {set ok 0; break}
            }
            if {$ok} {set pick [list $y1 $y2]; break}
        }
        if {$pick eq {}} {error "no clear tracks to join $a and $b"}
        lassign $pick y1 y2
        lappend used $pick
        r m3 [expr {$xa - 0.21}] [expr {$y1 - 0.21}] [expr {$xk + 0.21}] [expr {$y1 + 0.21}]
        r m3 [expr {$xk - 0.21}] [expr {$y2 - 0.21}] [expr {$xb + 0.21}] [expr {$y2 + 0.21}]
        r m4 [expr {$xk - 0.22}] [expr {min($y1, $y2) - 0.22}] [expr {$xk + 0.22}] [expr {max($y1, $y2) + 0.22}]
        v3 $xk $y1
        v3 $xk $y2
        set at($b) [list $xk $y2]
        incr k
    }
    # top ports: joined nets on their gap lines, the others on their spines
    foreach {cell netname} $own {
        lassign $portinfo($cell,$netname) x y
        if {$cell eq $net} {set x [expr {$x + $dx}]}
        set at($netname) [list $x [lindex $y 0]]
    }
    set idx 0
    foreach netname $ports {
        lassign $at($netname) x y
        sq m4 $x $y 0.3
        box [q [expr {$x - 0.3}]]um [q [expr {$y - 0.3}]]um [q [expr {$x + 0.3}]]um [q [expr {$y + 0.3}]]um
        label $netname c metal4
        port make [incr idx]
        set pinat($top,$netname) [list $x $y]
    }
    select top cell
    puts "cell $top: [box values]"
}

# Below 0.26 um the kit alternates a fingered device's poly contacts between its ends,
# and the placer joins only the upper ones. Join the lower gate bar on metal2.
proc joingates {devices} {
    foreach dev $devices {
        lassign $dev kind name model w l nf
        if {$kind ne "m" || $nf < 2 || $l >= 0.26} {continue}
        lassign [mosgeo $model $w $l $nf] p g
        select cell $name
        lassign [select bbox] x1 y1 x2 y2
        set cx [expr {($x1 + $x2)/400.0}]
        set cy [expr {($y1 + $y2)/400.0}]
        set x0 [expr {$cx - $nf/2.0*$p}]
        set x1 [expr {$x0 + $p}]
        set ylb [expr {$cy - $w/2.0 - $g - 0.03}]
        set ygt [expr {$cy + $w/2.0 + $g + 0.1}]
        r m1 [expr {$x0 - 0.13}] [expr {$cy - $w/2.0 - $g - 0.175}] [expr {$x0 + 0.3}] [expr {$cy - $w/2.0 - $g + 0.115}]
        v1 $x0 $ylb
        r m2 [expr {$x0 - 0.1}] $ylb [expr {$x0 + 0.1}] [expr {$cy + 0.1}]
        r m2 [expr {$x0 - 0.1}] [expr {$cy - 0.1}] [expr {$x1 + 0.1}] [expr {$cy + 0.1}]
        r m2 [expr {$x1 - 0.1}] [expr {$cy - 0.1}] [expr {$x1 + 0.1}] $ygt
    }
    select clear
}

# kit devices
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PL sky130_fd_pr__pfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8

# lay out units by a pattern of keys
proc pattern {keys table} {
    set out {}
    foreach k $keys {
        upvar #0 count_$k c
        if {![info exists c]} {set c 0}
        incr c
        set spec [dict get $table $k]
        lappend out [linsert $spec 1 X$k$c]
    }
    return $out
}

# Strips of a resistor from net a to net b in n units, left to right.
# Each unit is shortened by the heads it adds, so the chain has the
# resistance of one strip of length l: the kit's heads equal 1.1357 um
# of a 0.69 um strip.
set HEAD 1.1357
proc unitlength {l n} {
    global HEAD
    expr {round((($l + $HEAD)/$n - $HEAD)*100)/100.0}
}
proc serp {a b n} {
    global serpid
    if {![info exists serpid]} {set serpid 0}
    set out {}
    set in $a
    for {set i 0} {$i < $n} {incr i} {
        set next [expr {$i == $n - 1 ? $b : "_[incr serpid]"}]
        if {$i % 2} {lappend out [list $next $in]} else {lappend out [list $in $next]}
        set in $next
    }
    return $out
}

# Macro assembly: drawn cells placed at their origins, joined in a
# channel below and a channel above them. Each port leaves its cell on
# its own metal4 line, straight up or down, to its net's metal3 track;
# nets whose spans do not overlap share a track. Supplies have a metal3
# strap under a metal5 strap, outermost in both channels.
set STRAP 1.6    ;# supply strap width, the least of metal5
array set TIER {} ;# channel tier of a net: 0 swinging, 1 quiet, 2 high impedance

# a port line's via onto a track of half width h
proc drop3 {x y h} {
    if {$h <= 0.22} {v3 $x $y; return}
    r m3 [expr {$x - 0.22}] [expr {$y - $h}] [expr {$x + 0.22}] [expr {$y + $h}]
    r m4 [expr {$x - 0.22}] [expr {$y - $h}] [expr {$x + 0.22}] [expr {$y + $h}]
    r via3 [expr {$x - 0.16}] [expr {$y - $h + 0.06}] [expr {$x + 0.16}] [expr {$y + $h - 0.06}]
}

# outline of a drawn cell in um, read once
proc outline {cell} {
    global outlines
    if {![info exists outlines($cell)]} {
        gds readonly true
        gds read build/layout/$cell.gds
        loadpins $cell
        load $cell
        select top cell
        set outlines($cell) [lmap v [box values] {expr {$v/200.0}}]
    }
    return $outlines($cell)
}

# blocks {cell inst x y side}, with side the channel of its supplies
# (both for a cell whose supply lines join the two channels' straps);
# routes {net width {inst port dir ...}}, dir below, above or both, and
# width one figure or {below above};
# pins {net edge channel}; supplies {net ...}; rings, cells that get a
# substrate ring of their own, tied to vss in their supply channel
proc assemble {top blocks routes supplies pins {rings {}}} {
    global pinat STRAP TIER
    set ylo 1e9; set yhi -1e9; set xlo 1e9; set xhi -1e9
    foreach {cell inst x y side} $blocks {
        lassign [outline $cell] bx1 by1 bx2 by2
        set grow [expr {$inst in $rings ? 2.5 : 0}]
        set ylo [expr {min($ylo, $y + $by1 - $grow)}]
        set yhi [expr {max($yhi, $y + $by2 + $grow)}]
        set xlo [expr {min($xlo, $x + $bx1 - $grow)}]
        set xhi [expr {max($xhi, $x + $bx2 + $grow)}]
        set origin($inst) [list $cell $x $y]
        if {$inst in $rings} {set ringbox($inst) [list [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}] $side]}
    }
    load $top
    foreach {cell inst x y side} $blocks {
        box [q $x]um [q $y]um [q $x]um [q $y]um
        getcell $cell child 0 0
        identify $inst
    }
    set left [expr {$xlo - 1.0}]
    set right [expr {$xhi + 1.0}]

    # port points of each net in each channel, pins at the edges
    set nets {}
    foreach {net width ends} $routes {
        lappend nets $net
        lassign $width wbelow wabove
        if {$wabove eq ""} {set wabove $wbelow}
        set wide($net,below) [expr {max($wbelow, 0.42)/2.0}]
        set wide($net,above) [expr {max($wabove, 0.42)/2.0}]
        foreach {inst port dir} $ends {
            lassign $origin($inst) cell x0 y0
            if {![info exists pinat($cell,$port)]} {error "$cell has no port $port"}
            lassign $pinat($cell,$port) px py
            set point [list [expr {$x0 + $px}] [expr {$y0 + $py}]]
            foreach channel [expr {$dir eq "both" ? {below above} : $dir}] {lappend at($net,$channel) $point}
            if {$dir eq "both"} {set linked($net) 1}
        }
        if {[info exists at($net,below)] && [info exists at($net,above)] && ![info exists linked($net)]} {
            error "net $net is in both channels with no port line between them"
        }
    }
    foreach {net edge channel} $pins {
        if {[lsearch $supplies $net] >= 0} {continue}
        if {![info exists at($net,$channel)]} {error "pin $net has no track in the $channel channel"}
        lappend at($net,$channel) [list [expr {$edge eq "left" ? $left : $right}] {}]
    }

    # pack tracks by the left-edge rule, nearest the cells first
    set drops {}
    foreach channel {below above} {
        set spans {}
        foreach net $nets {
            if {![info exists at($net,$channel)]} {continue}
            set xs {}
            foreach point $at($net,$channel) {lappend xs [lindex $point 0]}
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        # Each tier of nets takes tracks of its own, outward from the cells, so that a
        # quiet net lies between the swinging nets and a high-impedance one.
        set ends {}
        set halves {}
        foreach tier {0 1 2} {
            set first [llength $ends]
            foreach span [lsort -real -index 1 $spans] {
                lassign $span net x1 x2
                if {[expr {[info exists TIER($net)] ? $TIER($net) : 0}] != $tier} {continue}
                set k $first
                foreach end [lrange $ends $first end] half [lrange $halves $first end] {
                    if {$half == $wide($net,$channel) && $half < 0.3 && $end < $x1 - 1.0} {break}
                    incr k
                }
                if {$k == [llength $ends]} {lappend ends $x2; lappend halves $wide($net,$channel)} else {lset ends $k $x2}
                set slot($net,$channel) $k
            }
        }
        set y [expr {$channel eq "below" ? $ylo - 1.5 : $yhi + 1.5}]
        set sign [expr {$channel eq "below" ? -1 : 1}]
        set k 0
        foreach half $halves {
            set ty($channel,$k) [expr {$y + $sign*$half}]
            set y [expr {$y + $sign*(2*$half + 0.33)}]
            incr k
        }
        set outer($channel) $y
        foreach net $nets {
            if {![info exists slot($net,$channel)]} {continue}
            set yt $ty($channel,$slot($net,$channel))
            set half $wide($net,$channel)
            set xs {}
            foreach point $at($net,$channel) {
                lassign $point px py
                lappend xs $px
                if {$py eq {}} {continue}
                r m4 [expr {$px - 0.22}] [expr {min($py, $yt - $half) - 0.22}] [expr {$px + 0.22}] [expr {max($py, $yt + $half) + 0.22}]
                drop3 $px $yt $half
                lappend drops $px
            }
            # at least the metal3 area rule
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.4)}]
            r m3 [expr {$x1 - 0.21}] [expr {$yt - $half}] [expr {$x2 + 0.21}] [expr {$yt + $half}]
            set track($net,$channel) [list $yt $half]
        }
    }

    # supply lines of the cells, and of each substrate ring where no other line passes
    foreach {cell inst x0 y0 side} $blocks {
        foreach net $supplies {lappend drops [expr {$x0 + [lindex $pinat($cell,$net) 0]}]}
    }
    foreach inst $rings {
        lassign $ringbox($inst) x1 y1 x2 y2 side
        set cx [expr {($x1 + $x2)/2.0}]
        set cy [expr {($y1 + $y2)/2.0}]
        set ring [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
            sub_type psub full_metal 1]]
        box [q $cx]um [q $cy]um [q $cx]um [q $cy]um
        tech unlock *
        sky130::guard_ring [expr {$x2 - $x1 + 3.0}] [expr {$y2 - $y1 + 3.0}] $ring
        property FIXED_BBOX ""
        set ye [expr {$side eq "below" ? $y1 - 1.5 : $y2 + 1.5}]
        set tie ""
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 0.5}]} {
            set free 1
            foreach d $drops {if {abs($d - $x) < 1.6} {set free 0; break}}
            if {$free} {set tie $x; break}
        }
        if {$tie eq ""} {error "no free place to tie the ring of $inst"}
        lappend ringtie($side) [list $tie $ye]
        lappend drops $tie
    }

    # supply straps, metal5 over metal3, joined where no port line passes
    foreach channel {below above} {
        set sign [expr {$channel eq "below" ? -1 : 1}]
        set y $outer($channel)
        if {![llength [lsearch -all -inline -regexp [lmap {c i x0 y0 side} $blocks {set side}] "^($channel|both)\$"]]} {continue}
        foreach net $supplies {
            set yt [expr {$y + $sign*$STRAP/2.0}]
            set y [expr {$y + $sign*($STRAP + 1.6)}]
            set strap($net,$channel) $yt
            foreach {cell inst x0 y0 side} $blocks {
                if {$side ne $channel && $side ne "both"} {continue}
                lassign $pinat($cell,$net) px py
                set px [expr {$x0 + $px}]
                set py [expr {$y0 + $py}]
                r m4 [expr {$px - 0.22}] [expr {min($py, $yt - $STRAP/2.0)}] [expr {$px + 0.22}] [expr {max($py, $yt + $STRAP/2.0)}]
                drop3 $px $yt [expr {$STRAP/2.0}]
            }
            if {$net eq "vss" && [info exists ringtie($channel)]} {
                foreach t $ringtie($channel) {
                    lassign $t px py
                    v1 $px $py
                    v2 $px $py
                    sq m3 $px $py 0.3
                    v3 $px $py
                    r m4 [expr {$px - 0.22}] [expr {min($py, $yt - $STRAP/2.0)}] [expr {$px + 0.22}] [expr {max($py, $yt + $STRAP/2.0)}]
                    drop3 $px $yt [expr {$STRAP/2.0}]
                }
            }
            r m3 $left [expr {$yt - $STRAP/2.0}] $right [expr {$yt + $STRAP/2.0}]
            r m5 $left [expr {$yt - $STRAP/2.0}] $right [expr {$yt + $STRAP/2.0}]
        }
        set outer($channel) $y
    }
    foreach key [array names strap] {
        set yt $strap($key)
        for {set x [expr {$left + 2.0}]} {$x < $right - 2.0} {set x [expr {$x + 10.0}]} {
            set free 1
            foreach d $drops {if {abs($d - $x) < 1.6} {set free 0; break}}
            if {!$free} {continue}
            sq m3 $x $yt 0.7
            sq m4 $x $yt 0.7
            sq via3 $x $yt 0.5
            sq via4 $x $yt 0.59
        }
    }

    # ports labelled at the macro's edges
    set idx 0
    foreach {net edge channel} $pins {
        if {[lsearch $supplies $net] >= 0} {
            set yt $strap($net,$channel); set half [expr {$STRAP/2.0}]; set layer metal5
        } else {
            lassign $track($net,$channel) yt half; set layer metal3
        }
        set xe [expr {$edge eq "left" ? $left : $right}]
        set xi [expr {$edge eq "left" ? $left + 1.0 : $right - 1.0}]
        box [q [expr {min($xe, $xi)}]]um [q [expr {$yt - $half}]]um [q [expr {max($xe, $xi)}]]um [q [expr {$yt + $half}]]um
        label $net [expr {$edge eq "left" ? "w" : "e"}] $layer
        port make [incr idx]
    }
    select top cell
    puts "cell $top: [box values]"
}
