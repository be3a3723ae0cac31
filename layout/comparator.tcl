# StrongARM comparator with retiming latch

source layout/core.tcl
set PORTSIDE left
set GAPP 2.1
# stacked slow-mode MIM
set CK2W 19.6
set CK2L 10.6


# clock gate, clock buffer, mode inverter, delay driver and SR latch
set row0 [list \
    [list m XMg4 $N 2 0.15 1 clkn clk gate1] \
    [list m XMg5 $N 2 0.15 1 gate1 ready gate2] \
    [list m XMg6 $N 2 0.15 1 gate2 en vss] \
    [list m XMc2 $N 1 0.15 1 clks clkn vss] \
    [list m XMf2 $N 0.42 0.15 1 fastb fast vss] \
    [list m XMs3 $N 0.84 0.15 1 q sb set1] \
    [list m XMs4 $N 0.84 0.15 1 set1 qb vss] \
    [list m XMs7 $N 0.84 0.15 1 qb rb reset1] \
    [list m XMs8 $N 0.84 0.15 1 reset1 q reset2] \
    [list m XMs10 $N 0.84 0.15 1 reset2 ready vss]]
set row1 [list \
    [list m XMg1 $P 1.12 0.2 1 clkn clk vdd] \
    [list m XMg2 $P 1.12 0.2 1 clkn en vdd] \
    [list m XMg3 $P 1.12 0.2 1 clkn ready vdd] \
    [list m XMc1 $P 5.34 0.2 1 clks clkn vdd] \
    [list m XMf1 $P 1.12 0.2 1 fastb fast vdd] \
    [list m XMs1 $P 2.24 0.2 1 q sb vdd] \
    [list m XMs2 $P 1.12 0.2 1 q qb vdd] \
    [list m XMs6 $P 1.12 0.2 1 qb q vdd] \
    [list m XMs5 $P 2.24 0.2 1 qb rb vdd] \
    [list m XMs9 $P 1.12 0.2 1 qb ready vdd]]

# StrongARM and its output inverters, mirrored about the tail
# Both rows hold nothing else and share one centre line, so fp and fn, and sn and rn,
# carry the same wiring. An imbalance of a few fF on fp and fn gave over 100 mV of offset.
set row2 [list \
    [list m XMb2n $N 0.84 0.15 1 sb s1 vss] \
    [list m XMb1n $N 0.42 0.15 1 s1 sn vss] \
    [list m XMxp $N 2 0.15 1 sn rn fp] \
    [list m XMinp $N 4 0.15 1 fp inp tail] \
    [list m XMtail $N 4 0.15 1 tail clks vss] \
    [list m XMinn $N 4 0.15 1 fn inn tail] \
    [list m XMxn $N 2 0.15 1 rn sn fn] \
    [list m XMb3n $N 0.42 0.15 1 r1 rn vss] \
    [list m XMb4n $N 0.84 0.15 1 rb r1 vss]]
set row3 [list \
    [list m XMb2p $P 1.12 0.2 1 sb s1 vdd] \
    [list m XMb1p $P 2.24 0.2 1 s1 sn vdd] \
    [list m XMp3 $P 0.5 0.15 1 fp clks vdd] \
    [list m XMp1 $P 0.5 0.15 1 sn clks vdd] \
    [list m XMlp $P 2 0.15 1 sn rn vdd] \
    [list m XMp5 $P 0.5 0.15 1 tail clks vdd] \
    [list m XMln $P 2 0.15 1 rn sn vdd] \
    [list m XMp2 $P 0.5 0.15 1 rn clks vdd] \
    [list m XMp4 $P 0.5 0.15 1 fn clks vdd] \
    [list m XMb3p $P 2.24 0.2 1 r1 rn vdd] \
    [list m XMb4p $P 1.12 0.2 1 rb r1 vdd]]

# width of a row as the placer packs it
proc rowwidth {type devices} {
    global GAP GAPP
    set x 0
    foreach dev $devices {set x [expr {$x + 2*[lindex [extent $dev] 0] + ($type eq "p" ? $GAPP : $GAP)}]}
    return $x
}

# pad the narrower of two rows so both share one centre line
proc centre {lower upper} {
    global GAP GAPP
    set a [rowwidth n $lower]
    set b [rowwidth p $upper]
    if {$a < $b} {
        set lower [linsert $lower 0 [list g [expr {($b - $a)/2.0 - $GAP}]]]
    } else {
        set upper [linsert $upper 0 [list g [expr {($a - $b)/2.0 - $GAPP}]]]
    }
    list $lower $upper
}
lassign [centre $row2 $row3] row2 row3

# retiming latch and store
set row4 [list \
    [list m XMrs3 $N 0.84 0.15 1 setn q gs1] \
    [list m XMrs4 $N 0.84 0.15 1 gs1 clkd vss] \
    [list m XMrr4 $N 0.84 0.15 1 gr1 clkd vss] \
    [list m XMrr3 $N 0.84 0.15 1 resetn qb gr1] \
    [list m XMsi2 $N 0.42 0.15 1 set setn vss] \
    [list m XMri2 $N 0.42 0.15 1 reset resetn vss] \
    [list m XMhq2 $N 1 0.3 1 heldq set vss] \
    [list m XMhb2 $N 1 0.3 1 heldb reset vss]]
set row5 [list \
    [list m XMrs1 $P 1.12 0.2 1 setn q vdd] \
    [list m XMrs2 $P 1.12 0.2 1 setn clkd vdd] \
    [list m XMrr2 $P 1.12 0.2 1 resetn clkd vdd] \
    [list m XMrr1 $P 1.12 0.2 1 resetn qb vdd] \
    [list m XMsi1 $P 1.12 0.2 1 set setn vdd] \
    [list m XMri1 $P 1.12 0.2 1 reset resetn vdd] \
    [list m XMhq1 $P 1.12 0.2 1 heldq resetn vdd] \
    [list m XMhb1 $P 1.12 0.2 1 heldb setn vdd]]

# dp and dn buffers mirrored about the bs buffer
set row6 [list \
    [list m XMa3n $N 5 0.15 2 dp outq2 vss] \
    [list m XMa2n $N 3 0.15 1 outq2 outq1 vss] \
    [list m XMa1n $N 0.84 0.15 1 outq1 heldq vss] \
    [list m XMo1n $N 0.42 0.15 1 bsn outq1 vss] \
    [list m XMo2n $N 1 0.15 1 bs bsn vss] \
    [list m XMo3n $N 0.42 0.15 1 spare outb1 vss] \
    [list m XMa4n $N 0.84 0.15 1 outb1 heldb vss] \
    [list m XMa5n $N 3 0.15 1 outb2 outb1 vss] \
    [list m XMa6n $N 5 0.15 2 dn outb2 vss]]
set row7 [list \
    [list m XMa3p $P 8.89 0.2 3 dp outq2 vdd] \
    [list m XMa2p $P 4 0.2 2 outq2 outq1 vdd] \
    [list m XMa1p $P 2.24 0.2 1 outq1 heldq vdd] \
    [list m XMo1p $P 1.12 0.2 1 bsn outq1 vdd] \
    [list m XMo2p $P 2.67 0.2 1 bs bsn vdd] \
    [list m XMo3p $P 1.12 0.2 1 spare outb1 vdd] \
    [list m XMa4p $P 2.24 0.2 1 outb1 heldb vdd] \
    [list m XMa5p $P 4 0.2 2 outb2 outb1 vdd] \
    [list m XMa6p $P 8.89 0.2 3 dn outb2 vdd]]

# delay driver, squaring stage and slow-mode gate beside the delay strips and MIM loads
set row8 [list \
    [list m XMr1 $P 1.12 0.2 1 clkr clkn vdd] \
    [list m XMk0 $P 1.5 4 1 vdd delay4 vdd] \
    [list m XMt1 $P 1 0.3 1 delayn delay4 vdd] \
    [list m XMt3p $P 0.42 0.35 1 clkd delayn vdd] \
    [list m XMt4p $P 0.42 0.2 1 clkd ready vdd] \
    [list m XMm2 $P 2.67 0.2 1 delay4 fast slow]]
set delay [concat {{- -}} [serp clkr delay4 16] {{- -}}]
set row9 [list \
    [list m XMr2 $N 0.42 0.15 1 clkr clkn vss] \
    [list a XRd 5 $delay] \
    [list m XMt2 $N 0.42 0.3 1 delayn delay4 vss] \
    [list m XMt3n $N 0.42 0.35 1 clkd delayn open1] \
    [list m XMt4n $N 0.84 0.15 1 open1 ready vss] \
    [list c XCk0 4.7 4.7 delay4 vss] \
    [list m XMm1 $N 1 0.15 1 delay4 fastb slow] \
    [list c XCk1 25.6 11 slow vss]]

set rows [list [list n $row0] [list p $row1] [list n $row2] [list p $row3] [list n [concat $row4 $row6]] [list p [concat $row5 $row7]] [list p $row8] [list n $row9]]
# plan the spines, then draw with shared tracks
set ports {vdd vss inp inn clk en ready fast bs dp dn}
cell comparator_plan $rows $ports

# mirror the StrongARM's spines about the tail's centre line, the clock on the line itself
select cell XMtail
lassign [select bbox] x1 - x2
set centre [expr {($x1 + $x2)/400.0}]
select clear
set SPINEFIX(clks) [q $centre]
foreach {left right} {fp fn sn rn s1 r1 sb rb} {
    set SPINEFIX($left) $spineat(comparator_plan,$left)
    set SPINEFIX($right) [q [expr {2*$centre - $spineat(comparator_plan,$left)}]]
}
cell comparator_mirror $rows $ports
array unset SPINEFIX
set PACK comparator_mirror
cell comparator $rows $ports
joingates [concat $row6 $row7]

# second slow-mode MIM stacked over the first
# Its metal4 plate is the first one's top contact, and its metal5 plate drops to the
# first one's bottom-plate strip on the right, 1.34 um clear of the MIM2 plate.
select cell XCk1
lassign [select bbox] x1 y1 x2 y2
set cx [expr {($x1 + $x2)/400.0}]
set cy [expr {($y1 + $y2)/400.0}]
set half [expr {($x2 - $x1)/400.0}]
select clear
place XCk2 sky130_fd_pr__cap_mim_m3_2 "w $CK2W l $CK2L" [expr {$cx - 0.3}] $cy
select cell XCk2
sideways
select clear
set vx [expr {$cx + $half - 0.61}]
r m5 [expr {$cx + $CK2W/2.0 - 0.3}] [expr {$cy - 0.8}] [expr {$vx + 0.8}] [expr {$cy + 0.8}]
sq via4 $vx $cy 0.59
file mkdir build/layout
gds write build/layout/comparator.gds
saveports comparator
quit -noprompt
