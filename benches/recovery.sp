haifuse loop recovery threshold search
* the trip point of bit B is searched four times, after bit A reads 0.5 Rref, an open fuse, a
* shorted fuse and 3 Rref. The loop rails during bit A and must settle again in bit B's coarse
* phase, so any change of the trip point against the first case is the recovery error. Note
* that 0.5 Rref rails the loop as well (X collapses in bit A), so the first case is not a
* settled baseline.
.include $ROOT/benches/fixture_twobit.inc

.control
save v(dout) v(vdd) v(xdut.x) v(xdut.g) v(xdut.xlatch.xd) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)

* reference as the loop holds it
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let supply = v(vdd)
set rrefvalue = "$&rref"
set half = "$&supply"
echo "rref_ohm = $&rref"

* numbers live in the const plot, so each transient's plot can be dropped
setplot const
destroy all
let rref = $rrefvalue
let half = $half / 2

* bit A per case: 0.5 Rref, open, shorted, 3 Rref
let fuse_a = vector(4)
let fuse_a[0] = 0.5 * rref
let fuse_a[1] = 1e9
let fuse_a[2] = 1e-3
let fuse_a[3] = 3 * rref
let trip = vector(4) * 0
let found = vector(4) * 0
let first_signal = vector(4) * 0
let gate_start = 0
let gate_end = 0

* secant on the latch input, after 0.5 Rref
let ra = fuse_a[0]
alter rfuse0 = $&ra
let probe = vector(2)
let probe[0] = 0.98
let probe[1] = 1.02
let signal = vector(2)
let index = 0
while index lt 2
  let rb = probe[index] * rref
  alter rfuse1 = $&rb
  tran 0.2n 300n
  meas tran strobe when v(xdut.reset)=$&half fall=1 td=275n
  meas tran xs find v(xdut.x) at=strobe
  meas tran ds find v(xdut.xlatch.xd) at=strobe
  let difference = xs - ds
  set signalvalue = "$&difference"
  setplot const
  destroy all
  let signal[index] = $signalvalue
  let index = index + 1
end
let slope = (signal[1] - signal[0]) / (probe[1] - probe[0])
let estimate = probe[1] - signal[1] / slope
if estimate lt 0.9
  let estimate = 0.9
end
if estimate gt 1.1
  let estimate = 1.1
end
let low = estimate - 0.002
let high = estimate + 0.002

* DOUT search per case
* case 1 starts around the secant estimate and the others at case 1's bracket, which they
* keep unless DOUT differs at one of its ends
let case = 0
while case lt 4
  let ra = fuse_a[case]
  alter rfuse0 = $&ra
  if case gt 0
    let low = first_low
    let high = first_high
  end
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
    meas tran strobe when v(xdut.reset)=$&half fall=1 td=275n
    meas tran xs find v(xdut.x) at=strobe
    meas tran ds find v(xdut.xlatch.xd) at=strobe
    meas tran gstart find v(xdut.g) at=200n
    meas tran gend find v(xdut.g) at=225n
    let difference = xs - ds
    set levelvalue = "$&level"
    set signalvalue = "$&difference"
    set gstartvalue = "$&gstart"
    set gendvalue = "$&gend"
    setplot const
    destroy all
    let reads_one = $levelvalue gt half
    if runs eq 1
      let first_signal[case] = $signalvalue
    end
    if case eq 2
      let gate_start = $gstartvalue
      let gate_end = $gendvalue
    end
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
  if low_ok and high_ok and (high - low lt 0.0042)
    let found[case] = 1
    let trip[case] = ((low + high) / 2 - 1) * 100
  end

  * case 1's bracket starts the others
  if case eq 0
    let first_low = low
    let first_high = high
  end
  let case = case + 1
end

* results
let value = trip[0]
if found[0]
  echo "trip_pct_after_half = $&value"
else
  echo "no DOUT bracket after 0.5 Rref within eight runs"
end
let value = trip[1]
if found[1]
  echo "trip_pct_after_open = $&value"
else
  echo "no DOUT bracket after an open fuse within eight runs"
end
let value = trip[2]
if found[2]
  echo "trip_pct_after_short = $&value"
else
  echo "no DOUT bracket after a shorted fuse within eight runs"
end
let value = trip[3]
if found[3]
  echo "trip_pct_after_3x = $&value"
else
  echo "no DOUT bracket after 3 Rref within eight runs"
end

* a case without a bracket prints no shift, so the row fails
if found[0] and found[1] and found[2] and found[3]
  let largest = 0
  let index = 1
  while index lt 4
    let step = abs(trip[index] - trip[0])
    if step gt largest
      let largest = step
    end
    let index = index + 1
  end
  echo "recovery_shift_pct = $&largest"
else
  echo "recovery shift not given, a search found no DOUT bracket"
end

* latch input shift
* the DOUT figures move in whole steps of the 0.4% bracket. The change of the latch input at
* case 1's low end, over the secant slope, resolves smaller shifts.
let x_shift = -(first_signal - first_signal[0]) / slope * 100
let largest_x = vecmax(abs(x_shift))
let value = x_shift[1]
echo "x_shift_pct_after_open = $&value"
let value = x_shift[2]
echo "x_shift_pct_after_short = $&value"
let value = x_shift[3]
echo "x_shift_pct_after_3x = $&value"
echo "recovery_shift_x_pct = $&largest_x"
echo "gate_short_fine_start_v = $&gate_start"
echo "gate_short_fine_end_v = $&gate_end"
.endc
.end
