* two-bit path stand-in for the edge search
* X moves 12 mV for 1% of fuse 0 against Rref and balances XR at 0.998 Rref. A VDD step adds
* 0.4 V a volt to X, weighted by a 1 ns Gaussian whose peak an edge that starts 1.2 ns before
* PHF opens (75 ns) meets half way up its ramp. DOUT reads 1 from the strobe (127 ns) on once
* X is 2.4 mV above XR, so it trips at 1.0000 Rref quiet.
.param vdd=1.2 rtrigger=1e12 collapse_at=1
vsupply vddboard 0 {vdd}
vaggvdd vddboard vdd pulse(0 0 0 0.5n 0.5n 1u 2u)
vaggvss vssagg 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
vrrtn rrtn 0 0
vf0 fuse0 0 0.2
rfuse0 fuse0 0 2k
vf1 fuse1 0 0.2
rfuse1 fuse1 0 1k
bratio0 ratio0 0 v = 1e-4 / abs(i(vf0))
cslope vdd slew 1p
vslew slew 0 0
bweight 0 seen i = exp(-((time - 74.05n) / 1n) ^ 2) * i(vslew)
cseen seen 0 1p
rseen seen 0 1e15
xdut rrtn ratio0 seen dout toy_twobit

.subckt toy_twobit rtn ratio0 seen dout
vtop reftop 0 0.2
rref reftop rtn 2k
bx x 0 v = 0.68 + 1.2 * (v(ratio0) - 0.998) + 0.4 * v(seen)
vxr xr 0 0.68
vreset reset 0 pwl(0 1.2 126.5n 1.2 127.5n 0)
bdecide decide 0 v = time > 127.5n ? (v(x) - v(xr) > 0.0024 ? 1.2 : 0) : 0
rdout decide dout 1k
cdout dout 0 1p
.ends toy_twobit

* a relay that cannot settle once its input ramps up after collapse_at, while rtrigger is low
vtrigger triggersource 0 1
rtriggerpath triggersource trigger {rtrigger}
rtriggerload trigger 0 1k
vramp ramp 0 pwl(0 0 {collapse_at} 0 {collapse_at + 5n} 1)
rramp ramp relayin 1k
crelay relayin 0 1p
brelay relay 0 v = v(trigger) > 0.25 ? (v(relayin) > 0.3 + 0.2 * v(relay) ? 1 : 0) : 0
rrelay relay relayin 10k
