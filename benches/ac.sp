bandgap ac: supply rejection at 1 kHz
VDD vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref bandgap
* start the operating point near the block's own, which the solver otherwise misses or never reaches at some corners
.nodeset v(xdut.pg)={vdd-1.2} v(xdut.x)=0.6 v(xdut.y)=0.6
CL vref 0 {cload}
.control
op
ac dec 20 10 1meg
meas ac gain find vdb(vref) at=1k
let psrr = -gain
echo "psrr_db = $&psrr"
.endc
.end
