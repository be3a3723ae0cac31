# First integrator network

source layout/core.tcl

# switches
set sw [dict create \
    Kp1 [list m $NL 8 0.15 1 c1p1 slow sump] \
    Kn1 [list m $NL 8 0.15 1 c1n1 slow sumn] \
    Kp1p [list m $PL 8 0.35 1 c1p1 fast sump] \
    Kn1p [list m $PL 8 0.35 1 c1n1 fast sumn]]
set kp1 [pattern {Kp1 Kp1 Kp1} $sw]
set kn1 [pattern {Kn1 Kn1 Kn1} $sw]
set kp1p [pattern {Kp1p Kp1p Kp1p} $sw]
set kn1p [pattern {Kn1p Kn1p Kn1p} $sw]

# C1 bank: p units left, n units mirrored right, fast units spread about each centre
# The fast units are smaller by the plate coupling that only fast mode sees.
set unit 22.87
set fastunit 22.49
set fast {{0 1} {1 3} {2 0} {3 2}}
set bank {}
for {set r 0} {$r < 4} {incr r} {
    set row {}
    for {set c 0} {$c < 4} {incr c} {
        lappend row [expr {[lsearch $fast [list $r $c]] >= 0 ? [list c1p0 x1n $fastunit] : [list c1p1 x1n]}]
    }
    for {set c 3} {$c >= 0} {incr c -1} {
        lappend row [expr {[lsearch $fast [list $r $c]] >= 0 ? [list c1n0 x1p $fastunit] : [list c1n1 x1p]}]
    }
    lappend bank $row
}

# T network under the bank, p side mirrored to the n side
set leg [unitlength 422.82 4]
set bridge [unitlength 458.3 4]
set legp [concat {{- -}} [serp x2p tp 20] [serp tp sumn 20] {{- -}}]
set legn [concat {{- -}} [serp sump tn 20] [serp tn x2n 20] {{- -}}]
set arrays [list \
    [list a XRgp $leg $legp] \
    [list a XRgb $bridge [concat {{- -}} [serp tp tn 8] {{- -}}]] \
    [list a XRgn $leg $legn]]

# input and DAC strips interleaved, each summing node's pair side by side
set rin {{- -} {inp rip1} {rdn1 dacn} {rdp1 dacp} {inn rin1} \
    {rip2 rip1} {rdn1 rdn2} {rdp1 rdp2} {_rin2 rin1} \
    {_rin2 rin3} {rdp3 rdp2} {rdn3 rdn2} {rip2 rip3} \
    {rin rin3} {rdp3 rdp} {rdn3 rdn} {rip rip3} {- -}}

cell network1 [list \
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
    [list n [list \
        [list a XRi 66.69 $rin] \
        [list b XC1 $unit 6 $bank $arrays]]] \
] {vdd vss inp inn dacp dacn x2p x2n x1p x1n sump sumn en ready fast}
file mkdir build/layout
gds write build/layout/network1.gds
saveports network1
quit -noprompt
