* read path stand-in for the trip-point search
* X moves 12 mV for 1% of fuse against Rref and balances XR at 0.9978 Rref, and DOUT reads
* 1 above 1.0009 Rref, from the strobe at 277 ns on. Before 150 ns DOUT reads bit A's fuse
* (column 0) against Rref. RESET falls at bit A's strobe (127 ns) and at bit B's (strobe_at).
.param vdd=1.2 rtrigger=1e12 collapse_at=1 strobe_at=277n
vdd vdd 0 {vdd}
vrrtn rrtn 0 0
vf0 fuse0 0 0.2
rfuse0 fuse0 0 1k
vf1 fuse1 0 0.2
rfuse1 fuse1 0 2k
bratio0 ratio0 0 v = 1e-4 / abs(i(vf0))
bratio1 ratio1 0 v = 1e-4 / abs(i(vf1))
xdut rrtn ratio0 ratio1 dout toy_path

.subckt toy_path rtn ratio0 ratio1 dout
vtop reftop 0 0.2
rref reftop rtn 2k
bx x 0 v = 0.68 + 1.2 * (v(ratio1) - 0.9978)
vxr xr 0 0.68
vreset reset 0 pwl(0 1.2 126.5n 1.2 127.5n 0 226.5n 0 227.5n 1.2 {strobe_at - 0.5n} 1.2 {strobe_at + 0.5n} 0)
bdecide decide 0 v = time < 150n ? (v(ratio0) > 1 ? 1.2 : 0) : (time > 278n ? (v(x) - v(xr) > 0.00372 ? 1.2 : 0) : 0)
rdout decide dout 1k
cdout dout 0 1p
.ends toy_path

* a relay that cannot settle once its input ramps up after collapse_at, while rtrigger is low
vtrigger triggersource 0 1
rtriggerpath triggersource trigger {rtrigger}
rtriggerload trigger 0 1k
vramp ramp 0 pwl(0 0 {collapse_at} 0 {collapse_at + 5n} 1)
rramp ramp relayin 1k
crelay relayin 0 1p
brelay relay 0 v = v(trigger) > 0.25 ? (v(relayin) > 0.3 + 0.2 * v(relay) ? 1 : 0) : 0
rrelay relay relayin 10k
