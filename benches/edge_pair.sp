haifuse latch input under one supply edge before PHF opens and before LAT
* Bit A at Rref on column 0. One step of both supplies (VDD 100 mV one way, VSS 50 mV the
* other, through the package) starts 1 ns before PHF opens or 1 ns before LAT. The shift of
* X - XR at the strobe against the quiet bit, and of X - VDD as a single-ended path referred
* to its supply would see it, are given in % of Rref through the quiet slope of X - XR.
.include $ROOT/benches/fixture_twobit.inc
.param bounce_vdd=0 bounce_vss=0 bounce_half=2u bounce_delay=0

.control
save v(vdd) v(xdut.x) v(xdut.xr) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let half = v(vdd) / 2
set rrefvalue = "$&rref"
set halfvalue = "$&half"
setplot const
destroy all

* quiet bit at 0.99, 1.01 and 1.0 Rref
let quiet = vector(3)
let single = vector(3)
let index = 0
foreach ratio 0.99 1.01 1.0
  let rsearched = $ratio * $rrefvalue
  alter rfuse0 = $&rsearched
  tran 0.5n 150n
  meas tran strobe when v(xdut.reset)=$halfvalue fall=1 td=125n
  meas tran xs find v(xdut.x) at=strobe
  meas tran rs find v(xdut.xr) at=strobe
  meas tran vs find v(vdd) at=strobe
  let pair = xs - rs
  let alone = xs - vs
  set pairvalue = "$&pair"
  set alonevalue = "$&alone"
  setplot const
  destroy all
  let quiet[index] = $pairvalue
  let single[index] = $alonevalue
  let index = index + 1
end
let slope = (quiet[1] - quiet[0]) / 2
let slope_mv = slope * 1e3
echo "slope_mv_per_pct = $&slope_mv"

* one edge of each polarity before each event
foreach event 75 125
  foreach sign 1 -1
    let delay = ($event - 1.25) * 1e-9
    let vddstep = $sign * 0.1
    let vssstep = $sign * 0.05
    let vddfrom = -vddstep / 2
    let vddto = vddstep / 2
    let vssfrom = -vssstep / 2
    let vssto = vssstep / 2
    alter @vaggvdd[pulse] = [ $&vddfrom $&vddto $&delay 0.5n 0.5n 1.9995u 4u ]
    alter @vaggvss[pulse] = [ $&vssfrom $&vssto $&delay 0.5n 0.5n 1.9995u 4u ]
    tran 0.5n 150n
    meas tran strobe when v(xdut.reset)=$halfvalue fall=1 td=125n
    meas tran xs find v(xdut.x) at=strobe
    meas tran rs find v(xdut.xr) at=strobe
    meas tran vs find v(vdd) at=strobe
    let pair = xs - rs
    let alone = xs - vs
    set pairvalue = "$&pair"
    set alonevalue = "$&alone"
    setplot const
    destroy all
    let pair_pct = ($pairvalue - quiet[2]) / slope
    let single_pct = ($alonevalue - single[2]) / slope
    echo "edge $event ns sign $sign: x - xr $&pair_pct %, x - vdd $&single_pct %"
  end
end
.endc
.end
