haifuse bias loop gain with the reference selected
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_loops.inc

.control
save v(aout) v(g) v(reftop) v(rrtn) i(vi) i(vrrtn)
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let rref = (v(reftop) - v(rrtn)) / i(vrrtn)
echo "rref_ohm = $&rref"

* tian probe, voltage and current injection
alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 40 10k 10g
set vplot = $curplot
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10k 10g

let tv = -{$vplot}.v(aout) / {$vplot}.v(g)
let ti = i(vi) / (1 - i(vi))
let t = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(t)
let phase_deg = cph(t) * 180 / pi
meas ac ugf when gain_db = 0 fall = 1
meas ac phase find phase_deg at = ugf
let pm = 180 + phase
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
wrdata loop_gain.txt gain_db phase_deg
.endc
.end
