# Reference midpoint divider

source layout/core.tcl

# Split the upper half about the centre and put the lower half between its pieces, so
# both halves share one centroid, with a dummy strip at each end. Each half is eight
# strips, as in the schematic.
set unit [unitlength 423.35 8]
set strips [concat {{- -}} [serp top join 4] [serp vcm bottom 8] [serp join vcm 4] {{- -}}]

cell vcm [list \
    [list n [list \
        [list m XMSWN $N 1 0.15 1 bottom en refn] \
        [list m XMENN $N 0.42 0.18 1 enb en vss]]] \
    [list p [list \
        [list m XMSWP $P 4 0.15 1 top enb refp] \
        [list m XMENP $P 0.84 0.18 1 enb en vdd]]] \
    [list n [list \
        [list a XRdiv $unit $strips]]] \
] {vdd vss refp refn en vcm}
file mkdir build/layout
gds write build/layout/vcm.gds
saveports vcm
quit -noprompt
