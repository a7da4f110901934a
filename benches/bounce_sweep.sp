haifuse marginal bits under bounce
* Bit B reads 0.95 and then 1.05 Rref after a 0.5 Rref bit, under the read bench's square
* aggressor (100 mV on VDD and 50 mV on VSS at the die, 16.01 ns half period). Its delay is
* stepped by 2 ns over one period, so edges of each polarity fall every 2 ns around PHF
* opening (225 ns), the switch-over (250 ns) and LAT (275 ns).
.include $ROOT/benches/fixture_twobit.inc
.param bounce_vdd=0.1 bounce_vss=0.05 bounce_half=16.01n bounce_delay=0

.control
save v(dout) v(vdd) v(vss) v(xdut.reftop) v(rrtn) i(vrrtn)

* reference as the loop holds it, quiet
alterparam bounce_vdd = 0
alterparam bounce_vss = 0
reset
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let supply = v(vdd)
set rrefvalue = "$&rref"
set half = "$&supply"
echo "rref_ohm = $&rref"
setplot const
destroy all
let rref = $rrefvalue
let half = $half / 2
alterparam bounce_vdd = 0.1
alterparam bounce_vss = 0.05

let bit_errors = 0
let runs = 0
let vdd_bounce = 0
let vss_bounce = 0
foreach ratio 0.95 1.05
  let delay = 0
  while delay lt 31.9e-9
    alterparam bounce_delay = $&delay
    reset
    let ra = 0.5 * rref
    let rb = $ratio * rref
    alter rfuse0 = $&ra
    alter rfuse1 = $&rb
    tran 0.5n 300n
    let runs = runs + 1
    meas tran level find v(dout) at=298n
    meas tran vdd_high max v(vdd) from=150n to=300n
    meas tran vdd_low min v(vdd) from=150n to=300n
    meas tran vss_high max v(vss) from=150n to=300n
    meas tran vss_low min v(vss) from=150n to=300n
    set levelvalue = "$&level"
    let swing = vdd_high - vdd_low
    set vddvalue = "$&swing"
    let swing = vss_high - vss_low
    set vssvalue = "$&swing"
    setplot const
    destroy all
    let reads_one = $levelvalue gt half
    let expected = $ratio gt 1
    if reads_one ne expected
      let bit_errors = bit_errors + 1
      echo "misread: $ratio Rref with the aggressor delayed by $&delay"
    end
    if $vddvalue gt vdd_bounce
      let vdd_bounce = $vddvalue
    end
    if $vssvalue gt vss_bounce
      let vss_bounce = $vssvalue
    end
    let delay = delay + 2e-9
  end
end
let vdd_bounce_mv = vdd_bounce * 1e3
let vss_bounce_mv = vss_bounce * 1e3
echo "bit_errors = $&bit_errors"
echo "runs = $&runs"
echo "vdd_bounce_mv = $&vdd_bounce_mv"
echo "vss_bounce_mv = $&vss_bounce_mv"
.endc
.end
