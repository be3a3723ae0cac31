# Second integrator network

source layout/core.tcl

# switches
set sw [dict create \
    Kp1 [list m $NL 8 0.15 1 c2p1 slow sump] \
    Kn1 [list m $NL 8 0.15 1 c2n1 slow sumn] \
    Kp1p [list m $PL 8 0.35 1 c2p1 fast sump] \
    Kn1p [list m $PL 8 0.35 1 c2n1 fast sumn]]
set kp1 [pattern {Kp1 Kp1 Kp1} $sw]
set kn1 [pattern {Kn1 Kn1 Kn1} $sw]
set kp1p [pattern {Kp1p Kp1p Kp1p} $sw]
set kn1p [pattern {Kn1p Kn1p Kn1p} $sw]

# C2 bank: p units left, n units mirrored right, fast units spread about each centre
# Both sizes are shrunk by the plate coupling each mode sees on the drawn bank.
set unit 21.71
set fastunit 21.15
set fast {{0 1} {1 3} {2 0} {3 2}}
set bank {}
for {set r 0} {$r < 4} {incr r} {
    set row {}
    for {set c 0} {$c < 4} {incr c} {
        lappend row [expr {[lsearch $fast [list $r $c]] >= 0 ? [list c2p0 bp $fastunit] : [list c2p1 bp]}]
    }
    for {set c 3} {$c >= 0} {incr c -1} {
        lappend row [expr {[lsearch $fast [list $r $c]] >= 0 ? [list c2n0 bn $fastunit] : [list c2n1 bn]}]
    }
    lappend bank $row
}

# DAC and coupling resistors under the bank, p side mirrored to the n side
set coupling [unitlength 208.95 2]
set dac [unitlength 222.04 2]
set rdp [concat {{- -}} [serp dacp _rdp1 2] [serp _rdp1 _rdp2 2] [serp _rdp2 rdpe 2] {{- -}}]
set rdn [concat {{- -}} [serp rdne _rdn2 2] [serp _rdn2 _rdn1 2] [serp _rdn1 dacn 2] {{- -}}]
set arrays [list \
    [list a XRrdp $dac $rdp] \
    [list a XRrc $coupling [concat {{- -}} [serp x1p rcpe 2] [serp rcne x1n 2] {{- -}}]] \
    [list a XRrdn $dac $rdn]]

cell network2 [list \
    [list n [concat \
        [list [list m XMscp $NL 8 0.15 1 rcpe run sump] \
              [list m XMsdn $NL 8 0.15 1 rdne run sump] \
              [list m XMkp0 $NL 8 0.15 1 c2p0 vdd sump]] \
        $kp1 \
        [list [list m XMrp $N 2 0.15 1 x2n runb sump] \
              [list a XRs 3.56 {{- -} {x2n bp} {bn x2p} {- -}}] \
              [list m XMrn $N 2 0.15 1 x2p runb sumn]] \
        $kn1 \
        [list [list m XMkn0 $NL 8 0.15 1 c2n0 vdd sumn] \
              [list m XMsdp $NL 8 0.15 1 rdpe run sumn] \
              [list m XMscn $NL 8 0.15 1 rcne run sumn] \
              [list m XMna1 $N 1 0.15 1 runb en na] \
              [list m XMna2 $N 1 0.15 1 na ready vss] \
              [list m XMnr $N 1 0.15 1 run runb vss] \
              [list m XMns $N 0.5 0.15 1 slow fast vss]]]] \
    [list p [concat \
        [list [list m XMscpp $PL 8 0.35 1 rcpe runb sump] \
              [list m XMsdnp $PL 8 0.35 1 rdne runb sump] \
              [list m XMkp0p $PL 8 0.35 1 c2p0 vss sump]] \
        $kp1p \
        [list [list m XMrpp $P 4 0.15 1 x2n run sump] \
              [list m XMrnp $P 4 0.15 1 x2p run sumn]] \
        $kn1p \
        [list [list m XMkn0p $PL 8 0.35 1 c2n0 vss sumn] \
              [list m XMsdpp $PL 8 0.35 1 rdpe runb sumn] \
              [list m XMscnp $PL 8 0.35 1 rcne runb sumn] \
              [list m XMpa1 $P 1 0.15 1 runb en vdd] \
              [list m XMpa2 $P 1 0.15 1 runb ready vdd] \
              [list m XMpr $P 2 0.15 1 run runb vdd] \
              [list m XMps $P 1 0.15 1 slow fast vdd]]]] \
    [list n [list \
        [list b XC2 $unit 6 $bank $arrays]]] \
] {vdd vss x1p x1n dacp dacn x2p x2n sump sumn en ready fast}
file mkdir build/layout
gds write build/layout/network2.gds
saveports network2
quit -noprompt
