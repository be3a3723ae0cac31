# Second integrator: OTA left of network2

source layout/core.tcl
integrate integrator2 ota network2 \
    {vss vss vdd vdd en en inp sump inn sumn outp x2p outn x2n} \
    {network2 x1p network2 x1n network2 dacp network2 dacn network2 ready network2 fast ota ibias ota vcm} \
    {vdd vss x1p x1n dacp dacn x2p x2n vcm ibias en ready fast}
gds write build/layout/integrator2.gds
savepins integrator2
quit -noprompt
