bandgap noise: output noise density at 10 kHz
VDD vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref bandgap
* start from the sized operating point, which the solver otherwise reaches only by slow gmin stepping or not at all
.include $ROOT/netlist/bandgap.nodeset
CL vref 0 {cload}
.control
* the last 1 keeps every element's density too, which desgap noise ranks
noise v(vref) VDD lin 1 10k 10k 1
setplot noise1
let vn = onoise_spectrum * 1e9
echo "vn_nv = $&vn"
.endc
.end
