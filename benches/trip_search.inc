* trip-point search on the two-bit fixture
* Bit B reads column 1, whose fuse is searched, after bit A on column 0. The deck sets cases
* with .csparam: case 0 has bit A at 0.5 Rref, cases 1 to 3 an open fuse, a shorted fuse and
* 3 Rref. A secant on the latch input (X against its dummy at the strobe) gives a first
* estimate, and the trip point is where DOUT changes, bisected to a bracket of 0.1% of Rref.

.control
save v(dout) v(vdd) v(xdut.x) v(xdut.xlatch.xd) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)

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
let fuse_a = vector(4)
let fuse_a[0] = 0.5 * rref
let fuse_a[1] = 1e9
let fuse_a[2] = 1e-3
let fuse_a[3] = 3 * rref
let trip = vector(4) * 0
let found = vector(4) * 0
let transients = 0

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
  tran 0.5n 300n
  let transients = transients + 1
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

* DOUT search per case
* case 0 starts 0.05% either side of the estimate and the others at case 0's bracket, which
* they keep unless DOUT differs at one of its ends; a bracket that does not hold is widened
* by doubling steps, then halved down to 0.1%
let case = 0
while case lt cases
  let ra = fuse_a[case]
  alter rfuse0 = $&ra
  if case eq 0
    let low = estimate - 0.0005
    let high = estimate + 0.0005
  else
    let low = first_low
    let high = first_high
  end
  let low_ok = 0
  let high_ok = 0
  let widen = 0.001
  let runs = 0
  let searching = 1
  while runs lt 12
    if searching eq 0
      break
    end
    let runs = runs + 1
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
    tran 0.5n 300n
    let transients = transients + 1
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
    let searching = (low_ok eq 0) or (high_ok eq 0) or (high - low gt 0.00101)
  end
  if low_ok and high_ok and (high - low lt 0.00102)
    let found[case] = 1
    let trip[case] = ((low + high) / 2 - 1) * 100
  end
  if case eq 0
    let first_low = low
    let first_high = high
  end
  let case = case + 1
end

* results
* a trip point not bracketed by DOUT prints no figure, so its row fails
let value = trip[0]
if found[0]
  let secant_pct = (estimate - 1) * 100
  echo "error_pct = $&value"
  echo "secant_pct = $&secant_pct"
  echo "x_fine_v = $xfinevalue"
  echo "x_compare_v = $xcomparevalue"
else
  echo "no DOUT bracket after 0.5 Rref"
end
if cases eq 4
  let value = trip[1]
  if found[1]
    echo "trip_pct_after_open = $&value"
  end
  let value = trip[2]
  if found[2]
    echo "trip_pct_after_short = $&value"
  end
  let value = trip[3]
  if found[3]
    echo "trip_pct_after_3x = $&value"
  end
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
end
echo "transients = $&transients"
.endc
