bandgap dc: temperature sweep, box-method TC and supply current
VDD vdd 0 {vdd}
Xdut vdd 0 vref bandgap
* start from the sized operating point, which the solver otherwise reaches only by slow gmin stepping or not at all
.include $ROOT/netlist/bandgap.nodeset
.control
dc temp -40 125 5
let idd = -i(vdd) * 1e6
meas dc vmax max v(vref)
meas dc vmin min v(vref)
meas dc vmid find v(vref) at=42.5
meas dc vcold find v(vref) at=-40
meas dc vroom find v(vref) at=27
meas dc vhot find v(vref) at=125
meas dc imax max idd
let tc = (vmax - vmin) / vmid / 165 * 1e6
echo "tc_ppm = $&tc"
echo "idd_ua = $&imax"
echo "vref = $&vcold"
echo "vref = $&vroom"
echo "vref = $&vhot"
echo "vref_nom = $&vroom"
.endc
.end
