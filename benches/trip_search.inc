* trip-point search
* The deck sets, in a .control block ahead of this file: cases, and for each case the
* searched column (search_column, 0 or 1), the slot-0 time of the searched bit (slot0) and
* the other column's fuse in units of Rref (other_fuse) and what that bit must read (other_dout,
* 0 or 1, or -1 for no check; it is checked in every DOUT transient when the searched bit is
* column 1, whose bit A ends 2 ns after its capture). rref_at is 0 to take Rref from the
* operating point with the reference selected, or a time in the first transient at which the
* reference is selected and settled, and bracket is the width in units of Rref to which the
* trip point is bisected. first_select is the first time that any case selects a fuse column,
* and the variable by_gear makes the search integrate by gear instead of the trapezoidal rule.
* A secant on the latch input (X against XR at the strobe) in case 0 gives a first estimate,
* and the trip point is where DOUT changes. The same two runs give the balance of X against XR
* just before LAT, while the hold still holds them (estimate_held). The deck prints from trip
* and found.

.control
if $?by_gear
  let gear_first = 1
else
  let gear_first = 0
end
if gear_first
  option method=gear
else
  option method=trap
end

* numbers live in the const plot, so each transient's plot can be dropped
setplot const

* one shared transient, long enough for the last case
let tfinal = 0
let case = 0
while case lt cases
  if slot0[case] + 150n gt tfinal
    let tfinal = slot0[case] + 150n
  end
  if slot0[case] + 99n lt first_select - 1.001n
    echo "error: case $&case is searched before first_select"
    quit 1
  end
  let case = case + 1
end
let tbase = first_select - 1n
if rref_at ge tbase
  echo "error: rref_at lies after first_select"
  quit 1
end
set tfinalvalue = "$&tfinal"
let rref = 0
let half = 0
* one entry more than cases, because ngspice takes a one-entry vector for a scalar
let trip = vector(cases + 1) * 0
let found = vector(cases + 1) * 0
let other_errors = vector(cases + 1) * 0
let transients = 0
let prefix_runs = 0
let retried = 0
let probe = vector(2)
let probe[0] = 0.98
let probe[1] = 1.02
let signal = vector(2)
let held = vector(2)

* Every case runs alike until first_select, and every transient of a case until its column
* is selected 100 ns into the bit. Stage 0 runs to 1 ns before first_select and stage 1 a case
* to 1 ns before its column, each saved by snsave, and stage 2 is one transient of the search,
* which starts from the case's saved run.
let stage = 0
let case = 0
let first_run = 1
let fresh = 0
let gear_base = gear_first
let gear_case = gear_first
let gear_now = gear_first
let secant_index = -1
let finished = 0
while finished eq 0
  * what this run is
  setplot const
  if stage eq 0
    let tend = tbase
    let gear_from = gear_first
  else
    let start = slot0[case]
    let other = other_fuse[case] * rref
    if stage eq 1
      let tend = start + 99n
      let gear_from = gear_base
      let ratio = 1
      set fromfile = {$stem}_base.snap
    else
      if secant_index lt 2
        * a secant run ends at the strobe, before the latch regenerates
        let ratio = probe[secant_index]
        let tend = start + 125n
      else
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
        let tend = start + 148n
      end
      let gear_from = gear_case
      set fromfile = $casefile
    end
    let rsearched = ratio * rref
  end
  set tendvalue = "$&tend"

  * the run, once more from time 0 by the other method if its time step collapses
  let from_zero = (stage eq 0)
  let attempt = 0
  while attempt lt 2
    setplot const
    let attempt = attempt + 1
    if from_zero
      if first_run
        let first_run = 0
        let gear_now = gear_first
      else
        let gear_now = 1 - gear_from
        remcirc
        destroy all
        source {$stem}.cir
        if gear_now
          option method=gear
        else
          option method=trap
        end
      end
    else
      let gear_now = gear_from
      if fresh
        let fresh = 0
      else
        remcirc
        destroy all
        * snload sources the circuit again from {$stem}.cir, the deck without its .control
        * blocks (spice_run.py), and forgets every alter. It also sets the devices up at 27 C
        * before it restores the corner's temperature, so altermod sets them up again.
        snload {$stem}.cir $fromfile
        set runplot = "$curplot"
        altermod rfuse1 tc1=0
      end
    end
    if stage gt 0
      if search_column[case] eq 0
        alter rfuse1 = $&other
        alter rfuse0 = $&rsearched
      else
        alter rfuse0 = $&other
        alter rfuse1 = $&rsearched
      end
    end
    delete all
    let to_strobe = 0
    if stage eq 2
      let to_strobe = secant_index lt 2
    end
    if to_strobe
      * RESET falls at bit A's strobe as well
      stop when time > $tendvalue when v(xdut.reset) < $&half
    else
      stop when time > $tendvalue
    end
    if from_zero
      save v(dout) v(vdd) v(xdut.x) v(xdut.xr) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)
      tran 0.5n $tfinalvalue
      set runplot = "$curplot"
    else
      * resume leaves the current plot as it was
      resume
    end
    * a run that stopped short of its end collapsed
    setplot $runplot
    let last = length(time) - 1
    if to_strobe
      let ended = (time[last] gt tend) and (v(xdut.reset)[last] lt half)
      if (ended eq 0) and (time[last] gt tfinal - 1p)
        echo "error: no strobe in the secant run at $&ratio"
        quit 1
      end
    else
      let ended = time[last] gt tend
    end
    set endedvalue = "$&ended"
    setplot const
    if $endedvalue
      break
    end
    if from_zero
      if attempt eq 2
        echo "error: time step collapsed by both methods before $tendvalue"
        quit 1
      end
    end
    * printed before the rerun, so that spice_run.py counts it even if the rerun fails
    let retried = retried + 1
    if gear_now
      echo "retry: time step collapsed before $tendvalue, run again by trap"
    else
      echo "retry: time step collapsed before $tendvalue, run again by gear"
    end
    let from_zero = 1
  end

  * what the run found
  if stage eq 0
    setplot $runplot
    if rref_at gt 0
      * a measure that finds nothing leaves the value before it, so each starts from a
      * value that the check below refuses
      let iref_at = 0
      meas tran reftop_at find v(xdut.reftop) at=$&rref_at
      meas tran rrtn_at find v(rrtn) at=$&rref_at
      meas tran iref_at find i(vrrtn) at=$&rref_at
      if iref_at eq 0
        echo "error: no reference current at rref_at"
        quit 1
      end
      let rref_found = (reftop_at - rrtn_at) / iref_at
    else
      * the operating point that starts the run, with the reference selected
      let rref_found = (v(xdut.reftop)[0] - v(rrtn)[0]) / i(vrrtn)[0]
    end
    * reference as the loop holds it
    let supply_found = v(vdd)[0]
    set rrefvalue = "$&rref_found"
    set supplyvalue = "$&supply_found"
    snsave {$stem}_base.snap
    setplot const
    echo "rref_ohm = $rrefvalue"
    let rref = $rrefvalue
    let half = $supplyvalue / 2
    let gear_base = gear_now
    let fresh = 1
    let stage = 1
    if slot0[0] + 99n lt tbase + 1p
      * case 0's branch point is the shared point
      set casefile = {$stem}_base.snap
      let gear_case = gear_base
      let stage = 2
    end
  else
    if stage eq 1
      set casenumber = "$&case"
      set casefile = {$stem}_case{$casenumber}.snap
      snsave $casefile
      let gear_case = gear_now
      let stage = 2
    end
  end
  if stage eq 2
    if secant_index lt 0
      * the branch point was just reached: check the bit before and start the case's search
      let prefix_runs = prefix_runs + 1
      let tcheck = slot0[case] - 2n
      let tfine = slot0[0] + 74n
      setplot $runplot
      let other_wrong = 0
      if (other_dout[case] ge 0) and (search_column[case] eq 1)
        let other_level = -1
        meas tran other_level find v(dout) at=$&tcheck
        if other_level lt 0
          echo "error: no DOUT of the bit before"
          quit 1
        end
        let other_wrong = (other_level gt half) ne other_dout[case]
      end
      set wrongvalue = "$&other_wrong"
      if case eq 0
        let xfine = -1
        meas tran xfine find v(xdut.x) at=$&tfine
        if xfine lt 0
          echo "error: no X in the fine phase"
          quit 1
        end
        set xfinevalue = "$&xfine"
      end
      setplot const
      let case_wrong = $wrongvalue
      let fresh = 1
      let runs = 0
      let low_ok = 0
      let high_ok = 0
      let widen = bracket
      if case eq 0
        let secant_index = 0
      else
        let secant_index = 2
        let low = first_low
        let high = first_high
      end
    else
      let transients = transients + 1
      if secant_index lt 2
        let tstrobe = start + 125n
        let tcompare = start + 124n
        setplot $runplot
        let strobe = 0
        let xs = -1
        let ds = -1
        let xcompare = -1
        let dcompare = -1
        meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tstrobe
        meas tran xs find v(xdut.x) at=strobe
        meas tran ds find v(xdut.xr) at=strobe
        meas tran xcompare find v(xdut.x) at=$&tcompare
        meas tran dcompare find v(xdut.xr) at=$&tcompare
        if (strobe lt tstrobe) or (xs lt 0) or (ds lt 0) or (xcompare lt 0) or (dcompare lt 0)
          echo "error: no strobe or latch input in the secant run at $&ratio"
          quit 1
        end
        let difference = xs - ds
        set signalvalue = "$&difference"
        let difference = xcompare - dcompare
        set holdvalue = "$&difference"
        set xcomparevalue = "$&xcompare"
        setplot const
        let signal[secant_index] = $signalvalue
        let held[secant_index] = $holdvalue
        let secant_index = secant_index + 1
        if secant_index eq 2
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
          * case 0 starts half a bracket either side of the estimate
          let low = estimate - bracket / 2
          let high = estimate + bracket / 2
        end
      else
        let runs = runs + 1
        let tcapture = start + 148n
        let tcheck = start - 2n
        setplot $runplot
        let level = -1
        meas tran level find v(dout) at=$&tcapture
        if level lt 0
          echo "error: no DOUT at the capture in the run at $&ratio"
          quit 1
        end
        set levelvalue = "$&level"
        set wrongvalue = "$&case_wrong"
        if from_zero
          * a rerun from time 0 reads the bit before again
          if (other_dout[case] ge 0) and (search_column[case] eq 1)
            let other_level = -1
            meas tran other_level find v(dout) at=$&tcheck
            if other_level lt 0
              echo "error: no DOUT of the bit before"
              quit 1
            end
            let wrong = (other_level gt half) ne other_dout[case]
            set wrongvalue = "$&wrong"
          end
        end
        setplot const
        let reads_one = $levelvalue gt half
        let other_errors[case] = other_errors[case] + $wrongvalue

        * the other cases start at case 0's bracket, which they keep unless DOUT differs at
        * one of its ends; a bracket that does not hold is widened by doubling steps, then
        * halved down to the bracket width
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
        if (searching eq 0) or (runs ge 12)
          if low_ok and high_ok and (high - low lt 1.02 * bracket)
            let found[case] = 1
            let trip[case] = ((low + high) / 2 - 1) * 100
          end
          if case eq 0
            let first_low = low
            let first_high = high
          end
          let case = case + 1
          let secant_index = -1
          let stage = 1
          if case ge cases
            let finished = 1
          end
        end
      end
    end
  end
end
setplot const
remcirc
destroy all
echo "transients = $&transients"
echo "prefix_runs = $&prefix_runs"
echo "retried = $&retried"
.endc
