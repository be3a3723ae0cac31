# SAPCT macro

source layout/core.tcl

# INT1 at the input edge, INT2 beside it
set gap 2.0
lassign [outline integrator1] - - r1 top
lassign [outline integrator2] l2 - r2
set x2 [expr {$r1 + $gap - $l2}]

# quantizer column: DAC and bias below, midpoint and comparator at the top
# The DAC's port lines rise beside the midpoint, so the midpoint stands 6 um in. The
# comparator and the DAC each sit in a substrate ring of their own, 1.5 um out.
lassign [outline dac] ld - rd
set xd [expr {$x2 + $r2 + $gap + 2.5 - $ld}]
lassign [outline bias] lb
set xb [expr {$xd + $rd + $gap - $lb}]
lassign [outline vcm] - - rv tv
set xv [expr {$xd + 6.0}]
set yv [expr {$top - $tv}]
lassign [outline comparator] lc bc - tc
set xc [expr {$xv + $rv + $gap - $lc}]
set yc [expr {[lindex [outline bias] 3] + 3.5 - $bc}]

# bias, midpoint and control nets outward of the swinging ones
array set TIER {en 1 fast 1 refp 1 refn 1 ib1 2 ib2 2 vcm 2}

assemble sapct [list \
    integrator1 xint1 0 0 below \
    integrator2 xint2 $x2 0 both \
    dac xdac $xd 2.5 below \
    bias xbias $xb 0 below \
    vcm xvcm $xv $yv above \
    comparator xcmp $xc $yc above] {
    inp 0 {xint1 inp below}
    inn 0 {xint1 inn below}
    refp {1.0 0} {xdac refp both xvcm refp above}
    refn {1.0 0} {xdac refn both xvcm refn above}
    en 0 {xint1 en below xint2 en both xdac en below xbias en below xvcm en above xcmp en above}
    fast 0 {xint1 fast below xint2 fast both xbias fast below xcmp fast above}
    ready 0 {xbias ready below xint1 ready below xint2 ready both xcmp ready above}
    ib1 0 {xbias ib1 below xint1 ibias below}
    ib2 0 {xbias ib2 below xint2 ibias below}
    vcm 0 {xvcm vcm above xint1 vcm above xint2 vcm above}
    x1p 0 {xint1 x1p below xint2 x1p below}
    x1n 0 {xint1 x1n below xint2 x1n below}
    x2p 0 {xint2 x2p above xint1 x2p above xcmp inp above}
    x2n 0 {xint2 x2n above xint1 x2n above xcmp inn above}
    o1p 0 {xdac o1p below xint1 dacp below}
    o1n 0 {xdac o1n below xint1 dacn below}
    o2p 0 {xdac o2p below xint2 dacp below}
    o2n 0 {xdac o2n below xint2 dacn below}
    dp 0 {xdac dp above xcmp dp above}
    dn 0 {xdac dn above xcmp dn above}
    clk 0 {xcmp clk above}
    bs 0 {xcmp bs above}
} {vdd vss} {
    vdd left below vss left below inp left below inn left below refp left below refn left below
    clk right above en left below fast left below bs right above
} {xcmp xdac}

# pins for the LEF abstract
port vdd use power
port vss use ground
gds write build/layout/sapct.gds
file mkdir build/lef
lef write build/lef/sapct.lef -hide
quit -noprompt
