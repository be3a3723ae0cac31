# First integrator: OTA left of network1

source layout/core.tcl
integrate integrator1 ota network1 \
    {vss vss vdd vdd en en inp sump inn sumn outp x1p outn x1n} \
    {network1 inp network1 inn network1 dacp network1 dacn network1 x2p network1 x2n network1 ready network1 fast ota ibias ota vcm} \
    {vdd vss inp inn dacp dacn x2p x2n x1p x1n vcm ibias en ready fast}
gds write build/layout/integrator1.gds
savepins integrator1
quit -noprompt
