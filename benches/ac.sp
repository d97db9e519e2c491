bandgap ac: supply rejection at 1 kHz
VDD vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref bandgap
* start from the sized operating point, which the solver otherwise reaches only by slow gmin stepping or not at all
.include $ROOT/netlist/bandgap.nodeset
CL vref 0 {cload}
.control
ac dec 20 10 1meg
meas ac gain find vdb(vref) at=1k
let psrr = -gain
echo "psrr_db = $&psrr"
.endc
.end
