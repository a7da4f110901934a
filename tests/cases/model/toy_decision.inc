* two-bit path stand-in for the decision window after LAT
* X moves 12 mV for 1% of fuse 0 against Rref and balances XR at 0.998 Rref. X also takes
* 60 mV a volt of the change of VDD since 124 ns, so an edge that ends between 124 ns and the
* strobe (128 ns) moves X - XR by 6 mV, 0.5% of Rref. The latch decides 0.5 ns after prompt,
* or after late where VDD is below 1.19 V at 129 ns, and DOUT follows then for a fuse above Rref.
.param vdd=1.2 prompt=130.2n late=140n rtrigger=1e12 collapse_at=1
vsupply vddboard 0 {vdd}
vaggvdd vddboard vdd pulse(0 0 0 0.5n 0.5n 1u 2u)
vaggvss vssagg 0 pulse(0 0 0 0.5n 0.5n 1u 2u)
rvss vssagg vss 1m
vrrtn rrtn 0 0
vf0 fuse0 0 0.2
rfuse0 fuse0 0 2k
vf1 fuse1 0 0.2
rfuse1 fuse1 0 1k
bratio0 ratio0 0 v = 1e-4 / abs(i(vf0))
vlat lat 0 pwl(0 0 125n 0 125.5n 1.2)
xdut rrtn ratio0 vdd vss dout toy_decision

.subckt toy_decision rtn ratio0 vdd vss dout
vtop reftop 0 0.2
rref reftop rtn 2k
* VDD at 124 ns and at 129 ns, held
bearly early 0 i = time < 124n ? (v(early) - v(vdd)) * 1e-2 : 0
cearly early 0 1p
blate held 0 i = time < 129n ? (v(held) - v(vdd)) * 1e-2 : 0
clate held 0 1p
bx x 0 v = 0.68 + 1.2 * (v(ratio0) - 0.998) + 0.06 * (v(vdd) - v(early))
bxs xs 0 i = time < 128n ? (v(xs) - v(x)) * 1e-2 : 0
cxs xs 0 1p
vxr xr 0 0.68
vreset reset 0 pwl(0 1.2 127.5n 1.2 128.5n 0)
bdecide decide 0 v = v(held) < 1.19 ? {late} : {prompt}
xlatch vdd vss decide toy_pair
bdout dout 0 v = (v(xs) - v(xr) > 0.0024) && (time > v(decide)) ? v(vdd) : v(vss)
.ends toy_decision

.subckt toy_pair vdd vss decide
boa oa 0 v = v(vdd)
bob ob 0 v = v(vdd) - (v(vdd) - v(vss)) * min(max((time - v(decide)) / 1n, 0), 1)
.ends toy_pair

* a relay that cannot settle once its input ramps up after collapse_at, while rtrigger is low
vtrigger triggersource 0 1
rtriggerpath triggersource trigger {rtrigger}
rtriggerload trigger 0 1k
vramp ramp 0 pwl(0 0 {collapse_at} 0 {collapse_at + 5n} 1)
rramp ramp relayin 1k
crelay relayin 0 1p
brelay relay 0 v = v(trigger) > 0.25 ? (v(relayin) > 0.3 + 0.2 * v(relay) ? 1 : 0) : 0
rrelay relay relayin 10k
