cascode operating point at the planned current density

.csparam emitters=4
.param iemitter=1.5m

Vcc vcc 0 {vdd}

* bench bias: a diode-connected npn13G2 mirrors its current into the ce device
Iref vcc b {iemitter}
XQref b b 0 0 npn13G2 Nx=1
Vbcb bcb 0 2.0
Rload vcc cload 50
Vsense cload c 0

Xdut c b bcb 0 cascode

.control
op
let ic = i(Vsense)
let ic_per_emitter_ma = ic / emitters * 1000
let vce_cb_v = v(c) - v(xdut.mid)
let vce_ce_v = v(xdut.mid)
echo "ic_per_emitter_ma = $&ic_per_emitter_ma"
echo "vce_cb_v = $&vce_cb_v"
echo "vce_ce_v = $&vce_ce_v"
.endc
.end
