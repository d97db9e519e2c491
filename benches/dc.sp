bandgap dc: temperature sweep, box-method TC and supply current
VDD vdd 0 {vdd}
Xdut vdd 0 vref bandgap
* start from the sized operating point, which the solver otherwise reaches only by slow gmin stepping or not at all
.include $ROOT/netlist/bandgap.nodeset
.control
* The sweep runs out from 25 C in both directions, the grid point next to the nodeset's 27 C. A single sweep
* from -40 C starts 67 C away from the nodeset, where some mismatch samples fail to converge and others
* stop 26 uV off the point that a tight reltol finds.
dc temp 25 125 5
let idd = -i(vdd) * 1e6
meas dc hotmax max v(vref)
meas dc hotmin min v(vref)
meas dc vmid find v(vref) at=42.5
meas dc vroom find v(vref) at=27
meas dc vhot find v(vref) at=125
meas dc hotidd max idd

* the hot sweep is the deck's first dc analysis, so its results stay in plot dc1
dc temp 25 -40 -5
let idd = -i(vdd) * 1e6
meas dc coldmax max v(vref)
meas dc coldmin min v(vref)
meas dc vcold find v(vref) at=-40
meas dc coldidd max idd

* greater and lesser of two values without comparisons, which ngspice reads as redirections
let vmax = (coldmax + dc1.hotmax + abs(coldmax - dc1.hotmax)) / 2
let vmin = (coldmin + dc1.hotmin - abs(coldmin - dc1.hotmin)) / 2
let imax = (coldidd + dc1.hotidd + abs(coldidd - dc1.hotidd)) / 2
let tc = (vmax - vmin) / dc1.vmid / 165 * 1e6
let vroom = dc1.vroom
let vhot = dc1.vhot
echo "tc_ppm = $&tc"
echo "idd_ua = $&imax"
echo "vref = $&vcold"
echo "vref = $&vroom"
echo "vref = $&vhot"
echo "vref_nom = $&vroom"
.endc
.end
