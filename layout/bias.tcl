# Beta multiplier bias

source layout/core.tcl
set PORTSIDE right

# Timer kind: {t NAME arrays capw capl T B}
# Each array is {model l strips}, its strips listed bottom to top as {left right}
# head nets as for the a kind. The arrays are turned so that their strips run
# along the row, and two MIM units of capw by capl lie over them, which keeps the
# row as low as the capacitor. Heads that leave an array go down on metal2, each
# from its own place along the head.

# strip pitch, head half width and ring offset of a kit array
proc stripgeo {model} {
    switch $model {
        sky130_fd_pr__res_high_po_0p35 {list 0.83 0.125 0.825}
        sky130_fd_pr__res_high_po_0p69 {list 1.17 0.295 0.995}
    }
}

# outline, array centres and strip heights about the bottom centre
proc timergeo {dev} {
    lassign $dev - name arrays capw capl
    set width -0.9
    set top [expr {$capl + 0.9}]
    foreach a $arrays {
        lassign $a model l strips
        lassign [stripgeo $model] pitch hw ro
        set across [expr {([llength $strips] - 1)/2.0*$pitch + $ro}]
        set width [expr {$width + $l + 5.46 + 0.9}]
        set top [expr {max($top, 2*$across - 0.17)}]
    }
    set x [expr {-$width/2.0}]
    set placed {}
    foreach a $arrays {
        lassign $a model l strips
        lassign [stripgeo $model] pitch hw ro
        set n [llength $strips]
        set across [expr {($n - 1)/2.0*$pitch + $ro}]
        set xc [expr {$x + $l/2.0 + 2.73}]
        set yc [expr {$across - 0.085}]
        set ys {}
        for {set i 0} {$i < $n} {incr i} {lappend ys [expr {$yc + ($i - ($n - 1)/2.0)*$pitch}]}
        lappend placed [list $a $xc $yc $ys]
        set x [expr {$x + $l + 5.46 + 0.9}]
    }
    list [expr {max($width, 2*($capw + 1.86) + 1.2)/2.0 - 0.085}] [expr {$top/2.0}] $placed
}

# terminals: heads that leave an array, then the plates of both units
proc timerterms {dev} {
    lassign $dev - name arrays capw capl T B
    lassign [timergeo $dev] hx hy placed
    set t {}
    foreach p $placed {
        lassign $p a xc yc ys
        lassign $a model l strips
        foreach k {0 1} s {-1 1} {
            set prev ""
            set d 0.45
            foreach pair $strips y $ys {
                set net [lindex $pair $k]
                if {$net ne $prev && $net ne "-" && [string index $net 0] ne "_"} {
                    lappend t [list $net [expr {$xc + $s*($l/2.0 + $d)}] $y down m2]
                    set d [expr {$d + 1.0}]
                }
                set prev $net
            }
        }
    }
    set pitch [expr {($capw + 1.86 + 1.2)/2.0}]
    foreach u {-1 1} {
        lappend t [list $T [expr {$u*$pitch - 0.73}] 1.5 down m4]
        lappend t [list $B [expr {$u*$pitch + $capw/2.0 + 0.67}] 1.5 down m4]
    }
    return $t
}

# place a generated device turned a quarter, its origin at x y
# Magic's 90 turns clockwise, so the ring's right side, which carries the
# vias, lands on the rail.
proc placeturned {name gen params x y} {
    box 0 0 0 0
    eval magic::gencell sky130::$gen tmp_$name $params
    select cell tmp_$name
    set def [instance list celldef tmp_$name]
    delete
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $def 90 child 0 0
    identify $name
}

proc drawtimer {dev x base} {
    lassign $dev - name arrays capw capl T B
    lassign [timergeo $dev] hx hy placed
    set k 0
    foreach p $placed {
        lassign $p a xc yc ys
        lassign $a model l strips
        lassign [stripgeo $model] pitch hw ro
        set n [llength $strips]
        set xc [expr {$x + $xc}]
        placeturned $name[incr k] $model "l $l nx $n guard 1 viagb 0 viagt 0 viagl 0 viagr 100" $xc [expr {$base + $yc}]
        foreach side {0 1} s {-1 1} {
            set i 0
            while {$i < $n} {
                set net [lindex $strips $i $side]
                set j $i
                while {$j + 1 < $n && [lindex $strips [expr {$j + 1}] $side] eq $net} {incr j}
                if {$net eq "-"} {
                    # dummy heads to the ring
                    for {set m $i} {$m <= $j} {incr m} {
                        set y [expr {$base + [lindex $ys $m]}]
                        r locali [expr {$xc + $s*($l/2.0 + 1.8)}] [expr {$y - 0.17}] [expr {$xc + $s*($l/2.0 + 2.7)}] [expr {$y + 0.17}]
                    }
                } elseif {$j > $i} {
                    # heads of one net joined
                    r m1 [expr {$xc + $s*($l/2.0 + 0.3)}] [expr {$base + [lindex $ys $i] - $hw}] \
                        [expr {$xc + $s*($l/2.0 + 1.7)}] [expr {$base + [lindex $ys $j] + $hw}]
                }
                set i [expr {$j + 1}]
            }
        }
    }
    # Raise the plates 0.5 um to clear the channel's metal3 below. The top plate is
    # contacted over a fifth of its width, because Magic counts metal4 over the MIM
    # as wiring capacitance to the bottom plate (about 95 fF at full cover on rc).
    place $name sky130_fd_pr__cap_mim_m3_1 "w $capw l $capl nx 2 ny 1 ccov 20" $x [expr {$base + 0.5 + ($capl + 0.4)/2.0}]
}

# the timer kind beside the placer's own
rename extent extent_kit
proc extent {dev} {
    if {[lindex $dev 0] ne "t"} {return [extent_kit $dev]}
    lrange [timergeo $dev] 0 1
}
rename terms terms_kit
proc terms {dev} {
    if {[lindex $dev 0] ne "t"} {return [terms_kit $dev]}
    timerterms $dev
}
rename draw draw_kit
proc draw {dev x base rail {guard 1}} {
    if {[lindex $dev 0] ne "t"} {return [draw_kit $dev $x $base $rail $guard]}
    drawtimer $dev $x $base
}

# core NMOS, the K = 4 side about the diode, with dummies
set core [dict create \
    N1 [list m $N 2 2 1 nb nb vss] \
    N2 [list m $N 2 2 1 pb nb ns] \
    Nd [list m $N 2 2 1 vss vss vss]]
set mirror [pattern {Nd N2 N2 N1 N2 N2 Nd} $core]

# PMOS mirror and output legs, each leg centred on the row
# In slow mode only the A units of the legs conduct, so they take the two middle places.
set unit [dict create \
    P1 [list m $P 4 4 1 nb pb vdd] \
    P2 [list m $P 4 4 1 pb pb vdd] \
    O1A [list m $P 4 4 1 ib1 pb vdd] \
    O1B [list m $P 4 4 1 ib1 pq vdd] \
    O2A [list m $P 4 4 1 ib2 pb vdd] \
    O2B [list m $P 4 4 1 ib2 pq vdd] \
    Pd [list m $P 4 4 1 vdd vdd vdd]]
set legs [pattern {Pd P2 O1B O2B P1 O2B O1A O2A O1B P1 O1B O2B P2 Pd} $unit]

# ready timer strips, four 176 um pieces each folded in four
set timer [concat {{- -}} [serp rs rc 16] {{- -}}]

# The start-up devices sit at the left end of both small rows to keep su short,
# because the weak pull-up charges it and every femtofarad delays the start.
cell bias [list \
    [list n [concat \
        [list [list m XMSUI $N 1 0.5 1 pb su vss] \
              [list m XMSUN $N 1 1 1 su nb vss] \
              [list m XMPDS $N 0.42 0.18 1 su enb vss] \
              [list m XMPDN $N 0.42 0.18 1 nb enb vss]] \
        [list [list G XGcore $mirror]] \
        [list [list m XMTGN $N 0.42 0.18 1 pb fast pq] \
              [list m XMFSN $N 0.42 0.18 1 fastb fast vss] \
              [list m XMENN $N 0.42 0.18 1 enb en vss] \
              [list m XMPDR $N 0.42 0.18 1 rc enb vss] \
              [list m XMB1N $N 0.42 0.5 1 r1 rc vss] \
              [list m XMB2N $N 0.42 0.35 1 r2 r1 vss] \
              [list m XMB3N $N 1 0.35 1 r3 r2 vss] \
              [list m XMB4N $N 2 0.35 1 ready r3 vss]]]] \
    [list p [list [list G XGlegs $legs]]] \
    [list p [list \
        [list m XMSUP $P 0.42 20 1 su enb vdd] \
        [list m XMPDP $P 0.42 0.18 1 pb en vdd] \
        [list m XMRL $P 4 1 2 rs pb vdd] \
        [list m XMTGP $P 0.42 0.18 1 pb fastb pq] \
        [list m XMTGU $P 0.42 0.18 1 pq fast vdd] \
        [list m XMFSP $P 0.84 0.18 1 fastb fast vdd] \
        [list m XMENP $P 0.84 0.18 1 enb en vdd] \
        [list m XMB1P $P 0.84 0.5 1 r1 rc vdd] \
        [list m XMB2P $P 0.84 0.35 1 r2 r1 vdd] \
        [list m XMB3P $P 2 0.35 1 r3 r2 vdd] \
        [list m XMB4P $P 4 0.35 1 ready r3 vdd]]] \
    [list n [list \
        [list t XTR [list \
            [list sky130_fd_pr__res_high_po_0p35 43.26 $timer] \
            [list sky130_fd_pr__res_high_po_0p69 17.5 {{- -} {ns _rs} {vss _rs} {- -}}]] \
            30 15.92 rc vss]]] \
] {vdd vss en fast ib1 ib2 ready}
file mkdir build/layout
gds write build/layout/bias.gds
saveports bias
quit -noprompt
