* trip-point search
* The deck sets, in a .control block ahead of this file: cases, and for each case the
* searched column (search_column, 0 or 1), the slot-0 time of the searched bit (slot0) and
* the other column's fuse in units of Rref (other_fuse) and what that bit must read (other_dout,
* 0 or 1, or -1 for no check; it is checked in every DOUT transient when the searched bit is
* column 1, whose bit A ends 2 ns after its capture). rref_at is 0 to take Rref from the
* operating point with the reference selected, or a time in a first transient at which the
* reference is selected and settled, and bracket is the width in units of Rref to which the
* trip point is bisected. A secant on the latch input (X against XR at the strobe) in
* case 0 gives a first estimate, and the trip point is where DOUT changes. The same two runs
* give the balance of X against XR just before LAT, while the hold still holds them
* (estimate_held). The deck prints from trip and found.

.option method=trap

.control
save v(dout) v(vdd) v(xdut.x) v(xdut.xr) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)

* reference as the loop holds it
if rref_at eq 0
  op
  let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
  let supply = v(vdd)
else
  let tstop = rref_at + 1n
  tran 0.5n $&tstop
  meas tran reftop_at find v(xdut.reftop) at=$&rref_at
  meas tran rrtn_at find v(rrtn) at=$&rref_at
  meas tran iref_at find i(vrrtn) at=$&rref_at
  let rref = (reftop_at - rrtn_at) / iref_at
  let supply = v(vdd)[0]
end
set rrefvalue = "$&rref"
set half = "$&supply"
echo "rref_ohm = $&rref"

* numbers live in the const plot, so each transient's plot can be dropped
setplot const
destroy all
let rref = $rrefvalue
let half = $half / 2
* one entry more than cases, because ngspice takes a one-entry vector for a scalar
let trip = vector(cases + 1) * 0
let found = vector(cases + 1) * 0
let other_errors = vector(cases + 1) * 0
let transients = 0

* secant on the latch input in case 0
let start = slot0[0]
let other = other_fuse[0] * rref
if search_column[0] eq 0
  set searched = rfuse0
  alter rfuse1 = $&other
else
  set searched = rfuse1
  alter rfuse0 = $&other
end
let tstop = start + 150n
let tstrobe = start + 125n
let tfine = start + 74n
let tcompare = start + 124n
let probe = vector(2)
let probe[0] = 0.98
let probe[1] = 1.02
let signal = vector(2)
let held = vector(2)
let index = 0
while index lt 2
  let rsearched = probe[index] * rref
  alter $searched = $&rsearched
  tran 0.5n $&tstop
  let transients = transients + 1
  meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tstrobe
  meas tran xs find v(xdut.x) at=strobe
  meas tran ds find v(xdut.xr) at=strobe
  meas tran xfine find v(xdut.x) at=$&tfine
  meas tran xcompare find v(xdut.x) at=$&tcompare
  meas tran dcompare find v(xdut.xr) at=$&tcompare
  let difference = xs - ds
  set signalvalue = "$&difference"
  let difference = xcompare - dcompare
  set holdvalue = "$&difference"
  set xfinevalue = "$&xfine"
  set xcomparevalue = "$&xcompare"
  setplot const
  destroy all
  let signal[index] = $signalvalue
  let held[index] = $holdvalue
  let index = index + 1
end
let estimate = probe[1] - signal[1] * (probe[1] - probe[0]) / (signal[1] - signal[0])
let estimate_held = probe[1] - held[1] * (probe[1] - probe[0]) / (held[1] - held[0])
if estimate lt 0.9
  let estimate = 0.9
end
if estimate gt 1.1
  let estimate = 1.1
end
let x_fine = $xfinevalue
let x_compare = $xcomparevalue

* DOUT search per case
* case 0 starts half a bracket either side of the estimate and the others at case 0's
* bracket, which they keep unless DOUT differs at one of its ends; a bracket that does not
* hold is widened by doubling steps, then halved down to the bracket width
let case = 0
while case lt cases
  let start = slot0[case]
  let other = other_fuse[case] * rref
  if search_column[case] eq 0
    set searched = rfuse0
    alter rfuse1 = $&other
  else
    set searched = rfuse1
    alter rfuse0 = $&other
  end
  let tstop = start + 150n
  let tcapture = start + 148n
  let tother = start - 2n
  if case eq 0
    let low = estimate - bracket / 2
    let high = estimate + bracket / 2
  else
    let low = first_low
    let high = first_high
  end
  let low_ok = 0
  let high_ok = 0
  let widen = bracket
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
    let rsearched = ratio * rref
    alter $searched = $&rsearched
    tran 0.5n $&tstop
    let transients = transients + 1
    meas tran level find v(dout) at=$&tcapture
    set levelvalue = "$&level"
    let wrong = 0
    if (other_dout[case] ge 0) and (search_column[case] eq 1)
      meas tran other_level find v(dout) at=$&tother
      let wrong = (other_level gt half) ne other_dout[case]
    end
    set wrongvalue = "$&wrong"
    setplot const
    destroy all
    let reads_one = $levelvalue gt half
    let other_errors[case] = other_errors[case] + $wrongvalue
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
    let searching = (low_ok eq 0) or (high_ok eq 0) or (high - low gt 1.01 * bracket)
  end
  if low_ok and high_ok and (high - low lt 1.02 * bracket)
    let found[case] = 1
    let trip[case] = ((low + high) / 2 - 1) * 100
  end
  if case eq 0
    let first_low = low
    let first_high = high
  end
  let case = case + 1
end
echo "transients = $&transients"
.endc
