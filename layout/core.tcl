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

# MOS geometry of the kit generator (um, about the device centre)
# pitch of contact columns, gate contact and guard ring offsets
proc mosgeo {model w l nf} {
    set p [expr {$l + 0.29}]
    if {[string match *pfet* $model]} {set g 0.32; set hy [expr {$w/2.0 + 0.83}]} \
    else {set g 0.275; set hy [expr {$w/2.0 + 0.785}]}
    set hx [expr {$nf*$p/2.0 + 0.57}]
    list $p $g $hx $hy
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
    }
    return $t
}

# half width and height of a device's outline
proc extent {dev} {
    switch [lindex $dev 0] {
        m {lassign $dev - name model w l nf; lassign [mosgeo $model $w $l $nf] p g hx hy; list $hx $hy}
        r {lassign $dev - name l n; list [expr {($n - 1)/2.0*1.17 + 0.91}] [expr {$l/2.0 + 2.645}]}
        c {lassign $dev - name w l; list [expr {$w/2.0 + 0.93 + 0.6}] [expr {$l/2.0 + 1.6}]}
        g {list [expr {[lindex $dev 1]/2.0}] 0}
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
proc draw {dev x base rail} {
    set kind [lindex $dev 0]
    switch $kind {
        m {
            lassign $dev - name model w l nf D G S
            lassign [mosgeo $model $w $l $nf] p g hx hy
            set cy [expr {$base + $hy}]
            place $name $model "w $w l $l nf $nf m 1 guard 1 viagb 100 viagt 0 viagl 0 viagr 0" $x $cy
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
            place $name sky130_fd_pr__cap_mim_m3_1 "w $w l $l" $x $cy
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

# a cell: rows from the bottom, each {type devices}; ports in order
proc cell {name rows ports} {
    global TRACK SPINE CHAN0 GAP GAPP PORTSIDE portinfo
    load $name
    # pack rows: device x centres, terminal lists
    set nrow [llength $rows]
    set xmin 0
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] type devs
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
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
                if {$net eq $rail && $type ne "c"} {set dir rail}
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
        foreach net [concat $lonly $both $honly] {
            set trk($c,$net) [expr {$y + $CHAN0 + $k*$TRACK}]
            lappend tracks($net) $trk($c,$net)
            incr k
        }
        set y [expr {$y + 2*$CHAN0 + max($k - 1, 0)*$TRACK}]
        if {$c < $nrow} {set base($c) $y; set y [expr {$y + $height($c)}]}
    }
    # devices, rails and terminal wires
    set xmax 0
    set stubs {}
    set capy {}
    for {set i 0} {$i < $nrow} {incr i} {
        if {[lindex [lindex $rows $i] 0] eq "c"} {lappend capy [list $base($i) [expr {$base($i) + $height($i)}]]}
    }
    for {set i 0} {$i < $nrow} {incr i} {
        set type [lindex [lindex $rows $i] 0]
        set rail [expr {$type eq "p" ? "vdd" : "vss"}]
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
                    v1 $x $yp; r m2 [expr {$x-0.1}] $yp [expr {$x+0.1}] $yt; v2 $x $yt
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
                        r m2 [expr {$x-0.1}] $yp [expr {$x+0.1}] $yt; v2 $x $yt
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
    foreach net [lsort [array names tracks]] {
        if {[llength $tracks($net)] < 2 && [lsearch $ports $net] < 0} {continue}
        set y1 [expr {[tcl::mathfunc::min {*}$tracks($net)] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$tracks($net)] + 0.5}]
        set xl [lsort -real $xs($net)]
        set x0 [lindex $xl [expr {[llength $xl]/2}]]
        set free 0
        if {[lsearch $ports $net] < 0 && ![crosses $capy $y1 $y2]} {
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
    foreach net $ports {set portinfo($name,$net) [list $sx($net) [lsort -real $tracks($net)]]}
    select top cell
    puts "cell $name: [box values]"
}
