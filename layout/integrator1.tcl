# First integrator core: OTA and network1
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl
# Writes build/layout/ota.gds, network1.gds and integrator1.gds.

source layout/core.tcl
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

# ---- OTA ----
# its ports on the right, facing network1
set PORTSIDE right
# NMOS mirror units, interdigitated about the centre
set mir [dict create \
    Mb  [list m $N 2 1 1 ibias ibias vss] \
    Mt  [list m $N 2 1 1 tail ibias vss] \
    Mcta [list m $N 2 1 1 ctaila ibias vss] \
    Mctb [list m $N 2 1 1 ctailb ibias vss] \
    Mdn [list m $N 2 1 1 vss vss vss]]
set mirror [pattern {Mdn Mt Mcta Mt Mb Mt Mctb Mt Mt Mctb Mt Mb Mt Mcta Mt Mdn} $mir]

# input pair, ABBA ABBA with dummies; CMFB pair ABBA
set pair [dict create \
    Mip [list m $NL 9 1.5 2 o1p inp tail] \
    Min [list m $NL 9 1.5 2 o1n inn tail] \
    Mdi [list m $NL 9 1.5 2 vss vss vss] \
    Mca [list m $NL 3 1 1 pc cms ctaila] \
    Mcb [list m $NL 3 1 1 pr vcm ctailb] \
    Mdc [list m $NL 3 1 1 vss vss vss]]
set inputs [pattern {Mdi Mip Min Min Mip Mip Min Min Mip Mdi} $pair]
set cmfb [pattern {Mdc Mca Mcb Mcb Mca Mdc} $pair]

# PMOS loads and CMFB diodes, interdigitated
set ld [dict create \
    Mlp [list m $PL 3 1.5 1 o1p pc vdd] \
    Mln [list m $PL 3 1.5 1 o1n pc vdd] \
    Mcd [list m $PL 3 1.5 1 pc pc vdd] \
    Mcr [list m $PL 3 1.5 1 pr pr vdd] \
    Mdp [list m $PL 3 1.5 1 vdd vdd vdd]]
set loads [pattern {Mdp Mlp Mln Mcd Mlp Mln Mcr Mcr Mln Mlp Mcd Mln Mlp Mdp} $ld]

cell ota [list \
    [list n [list \
        {r XRd1 352.19 1 vss vss} \
        {r XRzp 8.5 1 o1p zp} \
        {r XRsp 352.19 3 outp cms} \
        {r XRsn 352.19 3 outn cms} \
        {r XRzn 8.5 1 o1n zn} \
        {r XRdeg 40 1 ctaila ctailb} \
        {r XRd2 352.19 1 vss vss}]] \
    [list n [concat \
        [list [list m XMsp $N 6 2 8 outp ibias vss]] \
        $mirror \
        [list [list m XMsn $N 6 2 8 outn ibias vss] \
              [list m XMie $N 0.42 0.15 1 enb en vss] \
              [list m XMxb $N 0.42 0.15 1 ibias enb vss] \
              [list m XMgp $N 1 0.5 1 o1p kick vss] \
              [list m XMgn $N 1 0.5 1 o1n kick vss] \
              [list m XMdn $N 1 0.5 1 kick cms vss] \
              [list m XMdo $N 0.42 0.15 1 kick enb vss]]]] \
    [list n [concat {{g 0.6}} $inputs {{g 2}} $cmfb]] \
    [list p [concat \
        [list [list m XMop $PL 6 1 8 outp o1p vdd]] \
        $loads \
        [list [list m XMon $PL 6 1 8 outn o1n vdd] \
              [list m XMiep $P 0.84 0.15 1 enb en vdd] \
              [list m XMxc $P 0.42 0.15 1 pc en vdd] \
              [list m XMxop $P 0.42 0.15 1 o1p en vdd] \
              [list m XMxon $P 0.42 0.15 1 o1n en vdd] \
              [list m XMde $P 0.42 0.2 1 pe enb vdd] \
              [list m XMdp $P 0.42 4 1 kick cms pe]]]] \
    [list c { \
        {c XCsp 12.06 12.06 cms outp} \
        {c XCcp 30 30 zp outp} \
        {c XCcn 30 30 zn outn} \
        {c XCsn 12.06 12.06 cms outn}}] \
] {vdd vss inp inn outp outn vcm ibias en}
file mkdir build/layout
gds write build/layout/ota.gds
set PORTSIDE left

# ---- network1 ----
set sw [dict create \
    Kp1 [list m $NL 8 0.15 1 c1p1 slow sump] \
    Kn1 [list m $NL 8 0.15 1 c1n1 slow sumn] \
    Kp1p [list m $PL 8 0.35 1 c1p1 fast sump] \
    Kn1p [list m $PL 8 0.35 1 c1n1 fast sumn]]
set kp1 [pattern {Kp1 Kp1 Kp1} $sw]
set kn1 [pattern {Kn1 Kn1 Kn1} $sw]
set kp1p [pattern {Kp1p Kp1p Kp1p} $sw]
set kn1p [pattern {Kn1p Kn1p Kn1p} $sw]

# C1 bank: p and n units alternate in each row
set cu [dict create \
    Cp0 {c 22.87 22.87 c1p0 x1n} \
    Cp1 {c 22.87 22.87 c1p1 x1n} \
    Cn0 {c 22.87 22.87 c1n0 x1p} \
    Cn1 {c 22.87 22.87 c1n1 x1p}]
set crowA {Cp1 Cn1 Cp0 Cn1 Cp1 Cn0 Cp1 Cn1}
set crowB {Cn1 Cp1 Cn0 Cp1 Cn1 Cp0 Cn1 Cp1}

cell network1 [list \
    [list n { \
        {r XRd1 66.69 1 vss vss} \
        {r XRdp 66.69 4 dacp rdp} \
        {r XRip 66.69 4 inp rip} \
        {r XRin 66.69 4 inn rin} \
        {r XRdn 66.69 4 dacn rdn} \
        {r XRd2 66.69 1 vss vss}}] \
    [list n { \
        {r XRd3 422.82 1 vss vss} \
        {r XRgp1 422.82 5 x2p tp} \
        {r XRgp2 422.82 5 sumn tp} \
        {r XRgb 458.3 2 tp tn} \
        {r XRgn2 422.82 5 sump tn} \
        {r XRgn1 422.82 5 x2n tn} \
        {r XRd4 422.82 1 vss vss}}] \
    [list n [concat \
        [list [list m XMsip $NL 8 0.15 1 rip run sump] \
              [list m XMsdn $NL 8 0.15 1 rdn run sump] \
              [list m XMkp0 $NL 8 0.15 1 c1p0 vdd sump]] \
        $kp1 \
        [list [list m XMrp $N 2 0.15 1 x1n runb sump] \
              [list m XMrn $N 2 0.15 1 x1p runb sumn]] \
        $kn1 \
        [list [list m XMkn0 $NL 8 0.15 1 c1n0 vdd sumn] \
              [list m XMsdp $NL 8 0.15 1 rdp run sumn] \
              [list m XMsin $NL 8 0.15 1 rin run sumn] \
              [list m XMna1 $N 1 0.15 1 runb en na] \
              [list m XMna2 $N 1 0.15 1 na ready vss] \
              [list m XMnr $N 1 0.15 1 run runb vss] \
              [list m XMns $N 0.5 0.15 1 slow fast vss]]]] \
    [list p [concat \
        [list [list m XMsipp $PL 8 0.35 1 rip runb sump] \
              [list m XMsdnp $PL 8 0.35 1 rdn runb sump] \
              [list m XMkp0p $PL 8 0.35 1 c1p0 vss sump]] \
        $kp1p \
        [list [list m XMrpp $P 4 0.15 1 x1n run sump] \
              [list m XMrnp $P 4 0.15 1 x1p run sumn]] \
        $kn1p \
        [list [list m XMkn0p $PL 8 0.35 1 c1n0 vss sumn] \
              [list m XMsdpp $PL 8 0.35 1 rdp runb sumn] \
              [list m XMsinp $PL 8 0.35 1 rin runb sumn] \
              [list m XMpa1 $P 1 0.15 1 runb en vdd] \
              [list m XMpa2 $P 1 0.15 1 runb ready vdd] \
              [list m XMpr $P 2 0.15 1 run runb vdd] \
              [list m XMps $P 1 0.15 1 slow fast vdd]]]] \
    [list c [pattern $crowA $cu]] \
    [list c [pattern $crowB $cu]] \
    [list c [pattern $crowA $cu]] \
    [list c [pattern $crowB $cu]] \
] {vdd vss inp inn dacp dacn x2p x2n x1p x1n sump sumn en ready fast}
gds write build/layout/network1.gds

# ---- integrator1: the OTA left of network1 ----
# Each joined net leaves its two port spines on metal3 at one of its own
# tracks and crosses the gap on its own metal4 line.
set joins {vss vss vdd vdd en en inp sump inn sumn outp x1p outn x1n}
set orx -1e9
set nlx 1e9
foreach {a b} $joins {
    set orx [expr {max($orx, [lindex $portinfo(ota,$a) 0])}]
    set nlx [expr {min($nlx, [lindex $portinfo(network1,$b) 0])}]
}
set xg [expr {$orx + 1.5}]
set dx [expr {ceil($xg + [llength $joins]/2*$SPINE + 0.5 - $nlx)}]
# the drawn leaves as written, so their resistor implant stays
gds readonly true
gds read build/layout/ota.gds
gds read build/layout/network1.gds
load integrator1
box 0 0 0 0
getcell ota child 0 0
identify xamp
box [q $dx]um 0 [q $dx]um 0
getcell network1 child 0 0
identify xnet
set used {}
set k 0
foreach {a b} $joins {
    lassign $portinfo(ota,$a) xa ya
    lassign $portinfo(network1,$b) xb yb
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
foreach net {inp inn dacp dacn x2p x2n ready fast} {
    lassign $portinfo(network1,$net) x y
    set at($net) [list [expr {$x + $dx}] [lindex $y 0]]
}
foreach net {ibias vcm} {
    lassign $portinfo(ota,$net) x y
    set at($net) [list $x [lindex $y 0]]
}
set idx 0
foreach net {vdd vss inp inn dacp dacn x2p x2n x1p x1n vcm ibias en ready fast} {
    lassign $at($net) x y
    sq m4 $x $y 0.3
    box [q [expr {$x - 0.3}]]um [q [expr {$y - 0.3}]]um [q [expr {$x + 0.3}]]um [q [expr {$y + 0.3}]]um
    label $net c metal4
    port make [incr idx]
}
gds write build/layout/integrator1.gds
quit -noprompt
