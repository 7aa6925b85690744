bias reference operating point: three cascodes behind the input termination

Vcc vcc 0 {vdd}

* the reference draws its supply through its own ammeter
Vref vcc vcc_ref 0
Xref vcc_ref vbe 0 bias_reference
Xtin vbe in 0 termination_in
Xterm vcc c 0 termination_out
Xdiv vcc bcb 0 0 divider
Xdut1 c in bcb 0 cascode
Xdut2 c in bcb 0 cascode
Xdut3 c in bcb 0 cascode

.save v(vcc) v(vbe) v(in) v(c) v(bcb) v(xdut1.mid) i(Vcc) i(Vref) @q.xdut1.xq1.qnpn13g2[ic]

* the supply is stepped up from 0 V and the last point read, because a plain op of the self-biased core with the
* self-heated VBIC devices fails to converge at some points (bcs at 3.6 V and 0 C) where the stepped sweep
* reaches the same point as every op that converges
.control
let supply = @vcc[dc]
dc Vcc 0 $&supply 0.01
let last = length(v(vcc)) - 1
let cell_current_ma = @q.xdut1.xq1.qnpn13g2[ic][last] * 1000
let reference_ma = i(Vref)[last] * 1000
let supply_ma = -i(Vcc)[last] * 1000
let vbe_v = v(vbe)[last]
let ce_vce_v = v(xdut1.mid)[last]
let cb_vce_v = v(c)[last] - v(xdut1.mid)[last]
let supply_v = v(vcc)[last]
echo "supply_v = $&supply_v"
echo "cell_current_ma = $&cell_current_ma"
echo "reference_ma = $&reference_ma"
echo "supply_ma = $&supply_ma"
echo "vbe_v = $&vbe_v"
echo "ce_vce_v = $&ce_vce_v"
echo "cb_vce_v = $&cb_vce_v"
.endc
.end
