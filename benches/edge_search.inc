* trip point of one bit under single supply edges
* The deck sets, in a .control block ahead of this file: known, and with known set the quiet
* slope, estimate and trip point (known_slope, known_estimate, known_quiet) of an earlier
* run, which is then not repeated; edges (how many, 0 for the quiet bit alone), and for each
* edge its start before the event (edge_before, s), the event (edge_event, s from the bit's
* start) and its polarity (edge_sign, 1 for VDD falling while VSS rises, -1 for the
* reverse); dout_each, 1 to search DOUT at every edge or 0 for the estimate alone; golden,
* 1 to search the edge's position first, by golden section on the estimate between
* edge_before[0] and edge_before[1] with edge_event[0] and edge_sign[0], down to resolution,
* and then DOUT at the worst position.
* The bit is bit A on column 0, from the operating point with the reference selected. The
* estimate is the latch input (X against XR at the strobe) at the quiet estimate of the trip
* point, over the quiet slope; its transients stop just after the strobe. Each DOUT search
* starts half a bracket either side of the estimate moved by the quiet bit's difference
* between DOUT and the estimate, which the latch's own offset sets in a mismatch sample. The
* deck prints quiet_pct and quiet_estimate_pct, for each
* edge searched by DOUT a line 'edge <n> <before_ns> <event_ns> <sign> <estimate_pct>
* <trip_pct>', and for each edge without it 'estimate <n> <before_ns> <event_ns> <sign>
* <estimate_pct>'.


.control
save v(dout) v(vdd) v(vssagg) v(xdut.x) v(xdut.xr) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)
set amplitude_vdd = 0.1
set amplitude_vss = 0.05

* reference as the loop holds it, quiet
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let supply = v(vdd)
let droop_now = v(vssagg)
set rrefvalue = "$&rref"
set half = "$&supply"
set droopvalue = "$&droop_now"
echo "rref_ohm = $&rref"
setplot const
destroy all
let rref = $rrefvalue
let half = $half / 2
let droop = $droopvalue
let other = 0.5 * rref
alter rfuse1 = $&other
let tstop = 150n
let tstrobe = 125n
let testimate = 132n
let tcapture = 148n
let transients = 0

* quiet slope of the latch input, secant over 0.98 and 1.02 Rref, unless the deck gives it
if known eq 0
  let probe = vector(2)
  let probe[0] = 0.98
  let probe[1] = 1.02
  let signal = vector(2)
  let index = 0
  while index lt 2
    let rsearched = probe[index] * rref
    alter rfuse0 = $&rsearched
    tran 0.5n $&testimate
    let transients = transients + 1
    meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tstrobe
    meas tran xs find v(xdut.x) at=strobe
    meas tran ds find v(xdut.xr) at=strobe
    let difference = xs - ds
    set signalvalue = "$&difference"
    setplot const
    destroy all
    let signal[index] = $signalvalue
    let index = index + 1
  end
  let slope = (signal[1] - signal[0]) / (probe[1] - probe[0])
  let quiet_estimate = probe[1] - signal[1] / slope
  echo "quiet_slope = $&slope"
  echo "quiet_estimate = $&quiet_estimate"
  let trip_offset = 0
else
  let slope = known_slope
  let quiet_estimate = known_estimate
  let quiet_pct = known_quiet
  echo "quiet_pct = $&quiet_pct"
  let trip_offset = known_quiet / 100 + 1 - known_estimate
end
let quiet_estimate_pct = (quiet_estimate - 1) * 100
echo "quiet_estimate_pct = $&quiet_estimate_pct"

* jobs: job 0 is the quiet bit, then the edges; with golden set, the positions are searched
* before the DOUT search of the worst one
let jobs = edges + 1
if golden
  let jobs = 2
end
let job = known
while job lt jobs
  let before = 0
  let event = 0
  let sign = 0
  if job gt 0
    if golden
      let event = edge_event[0]
      let sign = edge_sign[0]
      let low_end = edge_before[0]
      let high_end = edge_before[1]
      let ratio_golden = 0.618034
      let inner_low = high_end - ratio_golden * (high_end - low_end)
      let inner_high = low_end + ratio_golden * (high_end - low_end)
      let value_low = 0
      let value_high = 0
      let best_value = -1
      let best_position = inner_low
      let stage = 0
      let pending = 0
      let position = inner_low
      let searching = 1
      while searching
        let delay = event - position
        let vddstep = sign * $amplitude_vdd
        let vssstep = sign * $amplitude_vss
        let vddfrom = -vddstep / 2
        let vddto = vddstep / 2
        let vssfrom = droop - vssstep / 2
        let vssto = droop + vssstep / 2
        alter @vaggvdd[pulse] = [ $&vddfrom $&vddto $&delay 0.5n 0.5n 1.9995u 4u ]
        alter @vaggvss[pulse] = [ $&vssfrom $&vssto $&delay 0.5n 0.5n 1.9995u 4u ]
        let rsearched = quiet_estimate * rref
        alter rfuse0 = $&rsearched
        tran 0.5n $&testimate
        meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tstrobe
        meas tran xs find v(xdut.x) at=strobe
        meas tran ds find v(xdut.xr) at=strobe
        let difference = xs - ds
        set signalvalue = "$&difference"
        setplot const
        destroy all
        let transients = transients + 1
        let value = abs($signalvalue / slope)
        let position_ns = position * 1e9
        let value_pct = value * 100
        echo "estimate at $&position_ns ns: $&value_pct"
        if value gt best_value
          let best_value = value
          let best_position = position
        end

        * first the two inner points, then one new point a pass, on the side of the larger shift
        if stage eq 0
          let value_low = value
          let stage = 1
          let position = inner_high
        else
          if stage eq 1
            let value_high = value
            let stage = 2
          else
            if pending eq 0
              let value_low = value
            else
              let value_high = value
            end
          end
          if stage eq 2
            if value_low ge value_high
              let high_end = inner_high
              let inner_high = inner_low
              let value_high = value_low
              let inner_low = high_end - ratio_golden * (high_end - low_end)
              let position = inner_low
              let pending = 0
            else
              let low_end = inner_low
              let inner_low = inner_high
              let value_low = value_high
              let inner_high = low_end + ratio_golden * (high_end - low_end)
              let position = inner_high
              let pending = 1
            end
            let searching = (high_end - low_end) gt resolution
          end
        end
      end
      let before = best_position
    else
      let event = edge_event[job - 1]
      let sign = edge_sign[job - 1]
      let before = edge_before[job - 1]
    end
  end

  * the bit with this edge, or quiet for job 0. The edge is centred on the quiet supplies:
  * VDD steps from +50 to -50 mV and VSS from -25 to +25 mV (or the reverse), so the die
  * never sees more than the plan's droop, and the step is held for 2 us. The aggressor
  * sources of the supply fixture are set in place, because a reset and a fresh operating
  * point can leave the bias cell in its zero-current state (seen at slow).
  let delay = event - before
  let vddstep = sign * $amplitude_vdd
  let vssstep = sign * $amplitude_vss
  let vddfrom = -vddstep / 2
  let vddto = vddstep / 2
  let vssfrom = droop - vssstep / 2
  let vssto = droop + vssstep / 2
  alter @vaggvdd[pulse] = [ $&vddfrom $&vddto $&delay 0.5n 0.5n 1.9995u 4u ]
  alter @vaggvss[pulse] = [ $&vssfrom $&vssto $&delay 0.5n 0.5n 1.9995u 4u ]
  let estimate = quiet_estimate
  if job gt 0
    let rsearched = quiet_estimate * rref
    alter rfuse0 = $&rsearched
    tran 0.5n $&testimate
    meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tstrobe
    meas tran xs find v(xdut.x) at=strobe
    meas tran ds find v(xdut.xr) at=strobe
    let difference = xs - ds
    set signalvalue = "$&difference"
    setplot const
    destroy all
    let transients = transients + 1
    let estimate = quiet_estimate - $signalvalue / slope
  end
  let searched = (job eq 0) or golden or dout_each

  * DOUT search from half a bracket either side of the estimate, widened by doubling
  * steps where DOUT does not change across it, then halved down to the bracket
  let low = estimate + trip_offset - bracket / 2
  let high = estimate + trip_offset + bracket / 2
  let low_ok = 0
  let high_ok = 0
  let widen = bracket
  let runs = 0
  let searching = searched
  while runs lt 14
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
    alter rfuse0 = $&rsearched
    tran 0.5n $&tstop
    let transients = transients + 1
    meas tran level find v(dout) at=$&tcapture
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
    let searching = (low_ok eq 0) or (high_ok eq 0) or (high - low gt 1.01 * bracket)
  end
  let trip_pct = ((low + high) / 2 - 1) * 100
  let estimate_pct = (estimate - 1) * 100
  let found = low_ok and high_ok and (high - low lt 1.02 * bracket)
  if job eq 0
    if found
      let quiet_pct = trip_pct
      let trip_offset = (low + high) / 2 - estimate
      echo "quiet_pct = $&quiet_pct"
    else
      echo "no DOUT bracket for the quiet bit"
    end
  else
    let before_ns = before * 1e9
    let event_ns = event * 1e9
    if searched eq 0
      echo "estimate $&job $&before_ns $&event_ns $&sign $&estimate_pct"
    else
    if found
      echo "edge $&job $&before_ns $&event_ns $&sign $&estimate_pct $&trip_pct"
    else
      echo "no DOUT bracket for edge $&job $&before_ns $&event_ns $&sign"
    end
    end
  end
  let job = job + 1
end
echo "transients = $&transients"
.endc
