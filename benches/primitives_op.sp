primitives operating point: cascode at the planned current density, fixture rppd fed from the supply

.param iemitter=1.5m
.option savecurrents

Vcc vcc 0 {vdd}

* bench bias: a diode-connected npn13G2 mirrors its current into the ce device
Iref vcc b {iemitter}
XQref b b 0 0 npn13G2 Nx=1
Vbcb bcb 0 2.0
Rload vcc c 50
Xdut c b bcb 0 cascode

* bench feed of the fixture's rppd
Rfeed vcc p 2k
Xfix p 0 microstrip_fixture

* the rating figures are printed by lavwideband.ratings from op.raw and the netlist
.control
op
let vce_cb_v = v(c) - v(xdut.mid)
let vce_ce_v = v(xdut.mid)
echo "vce_cb_v = $&vce_cb_v"
echo "vce_ce_v = $&vce_ce_v"
set filetype=ascii
write op.raw
.endc
.end
