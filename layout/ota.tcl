# Two-stage OTA

source layout/core.tcl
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

# sense strips mirrored about cms, under the Miller and lead capacitors
set sense [concat {{- -}} [serp outp cms 12] [serp cms outn 12] {{- -}}]
set cc 15.6
set caps [list \
    [list {zp outp} {zp outp} {zn outn} {zn outn}] \
    [list {zp outp} {zp outp} {zn outn} {zn outn}] \
    [list {cms outp 13.2} {-} {-} {cms outn 13.2}]]

cell ota [list \
    [list n [list \
        {a XRz 9.5 {{- -} {zp o1p} {zn o1n} {- -}}} \
        {a XRdeg 40 {{- -} {ctaila ctailb} {- -}}} \
        [list b XCc $cc 0 $caps [list [list a XRs [unitlength 175.53 2] $sense]]]]] \
    [list n [list \
        [list m XMsp $N 6 2 8 outp ibias vss] \
        [list m XMsn $N 6 2 8 outn ibias vss] \
        [list m XMie $N 0.42 0.15 1 enb en vss] \
        [list m XMxb $N 0.42 0.15 1 ibias enb vss] \
        [list m XMgp $N 1 0.5 1 o1p kick vss] \
        [list m XMgn $N 1 0.5 1 o1n kick vss] \
        [list m XMdn $N 1 0.5 1 kick cms vss] \
        [list m XMdo $N 0.42 0.15 1 kick enb vss]]] \
    [list n [list [list G XGmirror $mirror]]] \
    [list n [list {g 1.2} [list G XGpair $inputs] {g 2} [list G XGcmfb $cmfb]]] \
    [list p [list [list G XGloads $loads]]] \
    [list p [list \
        [list m XMop $PL 6 1 8 outp o1p vdd] \
        [list m XMon $PL 6 1 8 outn o1n vdd] \
        [list m XMiep $P 0.84 0.15 1 enb en vdd] \
        [list m XMxc $P 0.42 0.15 1 pc en vdd] \
        [list m XMxop $P 0.42 0.15 1 o1p en vdd] \
        [list m XMxon $P 0.42 0.15 1 o1n en vdd] \
        [list m XMde $P 0.42 0.2 1 pe enb vdd] \
        [list m XMdp $P 0.42 4 1 kick cms pe]]] \
] {vdd vss inp inn outp outn vcm ibias en}
file mkdir build/layout
gds write build/layout/ota.gds
saveports ota
quit -noprompt
