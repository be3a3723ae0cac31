# DAC drivers

source layout/core.tcl

# Space the p rings 2.1 um apart, as 1.9 um leaves the wells of these devices too close.
set GAPP 2.1


# Place a row's devices at given centres, with spacers between them
proc at {type items} {
    global GAP GAPP
    set gap [expr {$type eq "p" ? $GAPP : $GAP}]
    set x 0
    set out {}
    foreach item $items {
        lassign $item centre dev
        lassign [extent $dev] hx
        set room [expr {$centre - $hx - $x}]
        if {$room > 1e-6} {
            if {$room < $gap - 1e-6} {error "no room for [lindex $dev 1] at $centre"}
            lappend out [list g [expr {$room - $gap}]]
        } elseif {$room < -1e-6} {error "[lindex $dev 1] overlaps at $centre"}
        lappend out $dev
        set x [expr {$centre + $hx + $gap}]
    }
    return $out
}


# Strap the odd (rail) columns of the bottom row to the net's lowest track on wide
# metal3, so the reference current bypasses the thin metal1 rail and its single vias.
proc strap {net devices} {
    global portinfo
    lassign $portinfo(dac,$net) sx tracks
    set y [lindex $tracks 0]
    set xr $sx
    foreach dev $devices {
        lassign $dev kind name model w l nf
        if {$kind ne "m"} {continue}
        lassign [mosgeo $model $w $l $nf] p
        select cell $name
        lassign [select bbox] x1 y1 x2 y2
        set x0 [expr {($x1 + $x2)/400.0 - $nf/2.0*$p}]
        for {set k 1} {$k < $nf} {incr k 2} {
            set x [expr {$x0 + $k*$p}]
            r m2 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.9}]
            r m2 [expr {$x - 0.1}] [expr {$y + 0.9}] [expr {$x + 0.1}] [expr {$y + 1.1}]
            r via2 [expr {$x - 0.14}] [expr {$y - 0.33}] [expr {$x + 0.14}] [expr {$y + 0.33}]
            set xr [expr {max($xr, $x)}]
        }
    }
    select clear
    r m3 [expr {$sx - 0.35}] [expr {$y - 0.4}] [expr {$xr + 0.3}] [expr {$y + 0.4}]
    r m4 [expr {$sx - 0.35}] [expr {$y - 0.4}] [expr {$sx + 0.35}] [expr {$y + 0.4}]
    r via3 [expr {$sx - 0.22}] [expr {$y - 0.3}] [expr {$sx + 0.22}] [expr {$y + 0.3}]
}

# Give each current-carrying port two via3 cuts at every track of its spine
proc portvias {nets} {
    global portinfo
    foreach net $nets {
        lassign $portinfo(dac,$net) sx tracks
        foreach y $tracks {
            r m4 [expr {$sx - 0.37}] [expr {$y - 0.21}] [expr {$sx + 0.37}] [expr {$y + 0.21}]
            r m3 [expr {$sx - 0.42}] [expr {$y - 0.21}] [expr {$sx + 0.42}] [expr {$y + 0.21}]
            r via3 [expr {$sx - 0.36}] [expr {$y - 0.16}] [expr {$sx + 0.36}] [expr {$y + 0.16}]
        }
    }
}

# Extend the shorter metal3 track of a pair channel by channel to the length of the
# other, so both nets carry the same wiring load.
proc balance {a b} {
    global portinfo
    set ta [lindex $portinfo(dac,$a) 1]
    set tb [lindex $portinfo(dac,$b) 1]
    foreach ya $ta yb $tb {
        foreach net [list $a $b] y [list $ya $yb] {
            box -100um [q [expr {$y - 0.05}]]um 200um [q [expr {$y + 0.05}]]um
            select area metal3
            lassign [select bbox] x1 - x2
            set span($net) [list [expr {$x1/200.0}] [expr {$x2/200.0}]]
        }
        select clear
        lassign $span($a) a1 a2
        lassign $span($b) b1 b2
        if {$a2 - $a1 < $b2 - $b1} {
            r m3 $a2 [expr {$ya - 0.21}] [expr {$a1 + $b2 - $b1}] [expr {$ya + 0.21}]
        } else {
            r m3 $b2 [expr {$yb - 0.21}] [expr {$b1 + $a2 - $a1}] [expr {$yb + 0.21}]
        }
    }
}

# centre line, first and second integrator offsets
set X 10.89
set D1 2.82
set D2 7.74

# Every device sits under or over its partner with the same finger count, so the
# columns of one path line up and its joints share a metal3 track: reference
# switch, driver and output upwards from refp, then down from refn. Drain and
# source are swapped against the schematic where a joint must face down.
set rows [list \
    [list p [at p [list \
        [list [expr {$X - $D2}] [list m XMs2pa $P 7 0.15 2 high2 enb refp]] \
        [list $X [list m XMs1p $P 14 0.15 5 high1 enb refp]] \
        [list [expr {$X + $D2}] [list m XMs2pb $P 7 0.15 2 high2 enb refp]]]] refp] \
    [list p [at p [list \
        [list [expr {$X - $D2}] [list m XMd2pp $P 14 0.15 2 o2p dn high2]] \
        [list [expr {$X - $D1}] [list m XMd1pp $P 14 0.15 5 o1p dn high1]] \
        [list [expr {$X + $D1}] [list m XMd1np $P 14 0.15 5 o1n dp high1]] \
        [list [expr {$X + $D2}] [list m XMd2np $P 14 0.15 2 o2n dp high2]]]] refp] \
    [list n [at n [list \
        [list [expr {$X - $D2}] [list m XMd2pn $NL 3 0.15 2 low2 dn o2p]] \
        [list [expr {$X - $D1}] [list m XMd1pn $NL 3 0.15 5 low1 dn o1p]] \
        [list [expr {$X + $D1}] [list m XMd1nn $NL 3 0.15 5 low1 dp o1n]] \
        [list [expr {$X + $D2}] [list m XMd2nn $NL 3 0.15 2 low2 dp o2n]]]]] \
    [list n [at n [list \
        [list [expr {$X - $D2}] [list m XMs2na $N 1.5 0.15 2 refn en low2]] \
        [list [expr {$X - 5.0}] [list m XMenn $N 0.42 0.15 1 enb en vss]] \
        [list $X [list m XMs1n $N 3 0.15 5 refn en low1]] \
        [list [expr {$X + $D2}] [list m XMs2nb $N 1.5 0.15 2 refn en low2]]]]] \
    [list p [at p [list \
        [list $X [list m XMenp $P 0.84 0.15 1 enb en vdd]]]]] \
]
cell dac $rows {vdd vss refp refn en dp dn o1p o1n o2p o2n}
joingates [concat {*}[lmap row $rows {lindex $row 1}]]
strap refp [lindex $rows 0 1]
portvias {refn o1p o1n o2p o2n}
balance dp dn
file mkdir build/layout
gds write build/layout/dac.gds
saveports dac
quit -noprompt
