primitives operating point: three cascodes through the output termination, their cb bases on the divider

.param icell=8.5m
.option savecurrents

Vcc vcc 0 {vdd}

* bench bias: a diode-connected npn13G2 of the same size mirrors its current into each ce device, 25.5 mA in all,
* the output termination's current at the fast corner and 3.6 V by estimate
Iref vcc b {icell}
XQref b b 0 0 npn13G2 Nx=4

Xterm vcc c 0 termination_out
Xdiv vcc bcb 0 0 divider
Xdut1 c b bcb 0 cascode
Xdut2 c b bcb 0 cascode
Xdut3 c b bcb 0 cascode

* the rating figures are printed by lavwideband.ratings from op.raw and the netlist
.control
op
let vce_cb_v = v(c) - v(xdut1.mid)
let vce_ce_v = v(xdut1.mid)
let supply_ma = -i(Vcc) * 1000
echo "vce_cb_v = $&vce_cb_v"
echo "vce_ce_v = $&vce_ce_v"
echo "supply_ma = $&supply_ma"
set filetype=ascii
write op.raw
.endc
.end
