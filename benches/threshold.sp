haifuse threshold search
* bit A reads column 0 at 0.5 Rref, bit B reads column 1, whose fuse is searched. A secant on
* the latch input (X against its dummy at the strobe) places a bracket, and the trip point is
* where DOUT changes inside it. Phases follow the sequencer's slots, starting from the
* operating point with the reference selected in the coarse phase.
.include $ROOT/benches/fixture_twobit.inc

* trapezoidal integration, because gear stopped one fast sample at the PHF edge
.option method=trap

.control
save v(dout) v(vdd) v(xdut.x) v(xdut.xlatch.xd) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)

* reference as the loop holds it
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let ra = 0.5 * rref
let supply = v(vdd)
set rrefvalue = "$&rref"
set half = "$&supply"
alter rfuse0 = $&ra
echo "rref_ohm = $&rref"

* numbers live in the const plot, so each transient's plot can be dropped
setplot const
destroy all
let rref = $rrefvalue
let half = $half / 2
let probe = vector(2)
let probe[0] = 0.98
let probe[1] = 1.02
let signal = vector(2)
let index = 0

* secant on the latch input
while index lt 2
  let rb = probe[index] * rref
  alter rfuse1 = $&rb
  tran 0.2n 300n
  meas tran strobe when v(xdut.reset)=$&half fall=1 td=275n
  meas tran xs find v(xdut.x) at=strobe
  meas tran ds find v(xdut.xlatch.xd) at=strobe
  meas tran xfine find v(xdut.x) at=224n
  meas tran xcompare find v(xdut.x) at=274n
  let difference = xs - ds
  set signalvalue = "$&difference"
  set xfinevalue = "$&xfine"
  set xcomparevalue = "$&xcompare"
  setplot const
  destroy all
  let signal[index] = $signalvalue
  let index = index + 1
end
let estimate = probe[1] - signal[1] * (probe[1] - probe[0]) / (signal[1] - signal[0])
if estimate lt 0.9
  let estimate = 0.9
end
if estimate gt 1.1
  let estimate = 1.1
end

* DOUT on both sides of the estimate; widen where it does not hold, then bisect
let low = estimate - 0.002
let high = estimate + 0.002
let low_ok = 0
let high_ok = 0
let widen = 0.004
let runs = 0
let searching = 1
while runs lt 8
  let runs = runs + 1
  if searching eq 0
    break
  end
  if low_ok eq 0
    let ratio = low
    let which = 0
  else
    if high_ok eq 0
      let ratio = high
      let which = 1
    else
      let ratio = (low + high) / 2
      let which = 2
    end
  end
  let rb = ratio * rref
  alter rfuse1 = $&rb
  tran 0.2n 300n
  meas tran level find v(dout) at=298n
  set levelvalue = "$&level"
  setplot const
  destroy all
  let reads_one = $levelvalue gt half
  if which eq 0
    if reads_one
      let high = low
      let high_ok = 1
      let low = low - widen
      let widen = 2 * widen
    else
      let low_ok = 1
    end
  end
  if which eq 1
    if reads_one
      let high_ok = 1
    else
      let low = high
      let low_ok = 1
      let high = high + widen
      let widen = 2 * widen
    end
  end
  if which eq 2
    if reads_one
      let high = ratio
    else
      let low = ratio
    end
  end
  let searching = (low_ok eq 0) or (high_ok eq 0) or (high - low gt 0.0041)
end

* a trip point not bracketed by DOUT prints no figure, so the row fails
if low_ok and high_ok and (high - low lt 0.0042)
  let error_pct = ((low + high) / 2 - 1) * 100
  let secant_pct = (estimate - 1) * 100
  echo "error_pct = $&error_pct"
  echo "secant_pct = $&secant_pct"
  echo "x_fine_v = $xfinevalue"
  echo "x_compare_v = $xcomparevalue"
else
  echo "no DOUT bracket within eight runs"
end
.endc
.end
