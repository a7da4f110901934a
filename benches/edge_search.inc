* trip point of one bit under single supply edges
* The deck sets, in a .control block ahead of this file: known, and with known set the quiet
* slope, estimate and trip point (known_slope, known_estimate, known_quiet) of an earlier
* run, which is then not repeated; edges (how many, 0 for the quiet bit alone), and for each
* edge its start before the event (edge_before, s), the event (edge_event, s from the bit's
* start) and its polarity (edge_sign, 1 for VDD falling while VSS rises, -1 for the
* reverse); dout_each, 1 to search DOUT at every edge or 0 for the estimate alone; golden,
* 1 to search the edge's position first, by golden section on the estimate between
* edge_before[0] and edge_before[1] with edge_event[0] and edge_sign[0], down to resolution,
* and then DOUT at the worst position; gear_first, 1 where the header integrates by gear.
* The bit is bit A on column 0, from the operating point with the reference selected. The
* estimate is the latch input (X against XR at the strobe) at the quiet estimate of the trip
* point, over the quiet slope; its transients stop just after the strobe. Each DOUT search
* starts half a bracket either side of the estimate moved by the quiet bit's difference
* between DOUT and the estimate, which the latch's own offset sets in a mismatch sample. The
* deck prints quiet_pct and quiet_estimate_pct, for each
* edge searched by DOUT a line 'edge <n> <before_ns> <event_ns> <sign> <estimate_pct>
* <trip_pct>', and for each edge without it 'estimate <n> <before_ns> <event_ns> <sign>
* <estimate_pct>'.

* in the circuit, so that a run continued by snload saves these alone and not every node
.save v(dout) v(vdd) v(vssagg) v(xdut.x) v(xdut.xr) v(xdut.reset) v(xdut.reftop) v(rrtn) i(vrrtn)

.control
set amplitude_vdd = 0.1
set amplitude_vss = 0.05
if gear_first
  option method=gear
else
  option method=trap
end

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
let quarter = half / 2
let droop = $droopvalue
let other = 0.5 * rref
let tstop = 150n
let tstrobe = 125n
let tcapture = 148n
let transients = 0
let retried = 0
let probe = vector(2)
let probe[0] = 0.98
let probe[1] = 1.02
let signal = vector(2)

* Every transient of the deck runs alike until column 0 is selected 100 ns into the bit or
* the deck's earliest edge starts, whichever comes first. The shared run goes to 1 ns before
* that point and is saved by snsave, and every later transient continues from it.
let tselect = 100n
let tedge = tselect
let index = 0
while index lt edges
  if edge_event[index] - edge_before[index] lt tedge
    let tedge = edge_event[index] - edge_before[index]
  end
  let index = index + 1
end
let tshared = tedge - 1n
let shared_sign = 0
if edges gt 0
  let shared_sign = edge_sign[0]
end

* steps: 0 the shared run, 1 the quiet slope, 2 the golden search, 3 an edge's estimate,
* 4 a DOUT search, 5 done
let step = 0
let job = known
let jobs = edges + 1
if golden
  let jobs = 2
end
let index = 0
let first_run = 1
let gear_now = gear_first
let gear_shared = gear_first
let gear_rerun = gear_first
let ratio = 1
let edge_on = 0
let delay = 0
let sign = 0
let before = 0
let event = 0
let estimate = 0
let slope = 0
let quiet_estimate = 0
let trip_offset = 0
if known
  let slope = known_slope
  let quiet_estimate = known_estimate
  let quiet_pct = known_quiet
  echo "quiet_pct = $&quiet_pct"
  let trip_offset = known_quiet / 100 + 1 - known_estimate
  let quiet_estimate_pct = (quiet_estimate - 1) * 100
  echo "quiet_estimate_pct = $&quiet_estimate_pct"
end
let ratio_golden = 0.618034
let low_end = 0
let high_end = 0
let inner_low = 0
let inner_high = 0
let value_low = 0
let value_high = 0
let best_value = -1
let best_position = 0
let best_signal = 0
let stage = 0
let pending = 0
let position = 0
let low = 0
let high = 0
let low_ok = 0
let high_ok = 0
let widen = 0
let runs = 0
let which = 0

while step lt 5
  * what this transient is
  setplot const
  let to_strobe = 1
  let tend = tstrobe
  if step eq 0
    let ratio = 1
    let edge_on = (edges gt 0)
    let sign = shared_sign
    let delay = tedge
    let to_strobe = 0
    let tend = tshared
  end
  if step eq 1
    let ratio = probe[index]
    let edge_on = 0
  end
  if step eq 2
    let ratio = quiet_estimate
    let edge_on = 1
    let delay = event - position
  end
  if step eq 3
    let ratio = quiet_estimate
    let edge_on = 1
    let delay = event - before
  end
  if step eq 4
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
    let edge_on = (job gt 0)
    let delay = event - before
    let to_strobe = 0
    let tend = tcapture
  end
  let rsearched = ratio * rref
  set tendvalue = "$&tend"

  * The edge is centred on the quiet supplies: VDD steps from +50 to -50 mV and VSS from
  * -25 to +25 mV (or the reverse), so the die never sees more than the plan's droop, and
  * the step is held for 2 us. The aggressor sources of the supply fixture are set in place,
  * because a reset and a fresh operating point can leave the bias cell in its zero-current
  * state (seen at slow).
  let vddstep = sign * $amplitude_vdd
  let vssstep = sign * $amplitude_vss
  let vddfrom = -vddstep / 2
  let vddto = vddstep / 2
  let vssfrom = droop - vssstep / 2
  let vssto = droop + vssstep / 2

  * The run, once more from time 0 by the other method if its time step collapses. The
  * quiet slope runs from time 0 as well, because the noise figures are referred through it.
  let from_zero = (step le 1)
  let rerun = 0
  let attempt = 0
  while attempt lt 2
    setplot const
    let attempt = attempt + 1
    if from_zero
      if first_run
        let first_run = 0
      else
        if rerun
          let gear_now = gear_rerun
        else
          let gear_now = gear_first
        end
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
      let gear_now = gear_shared
      remcirc
      destroy all
      * snload sources the circuit again from {$stem}.cir, the deck without its .control
      * blocks (spice_run.py), and forgets every alter. It also sets the devices up at 27 C
      * before it restores the corner's temperature, so altermod sets them up again.
      snload {$stem}.cir {$stem}_shared.snap
      set runplot = "$curplot"
      altermod rfuse1 tc1=0
    end
    alter rfuse1 = $&other
    alter rfuse0 = $&rsearched
    if edge_on
      alter @vaggvdd[pulse] = [ $&vddfrom $&vddto $&delay 0.5n 0.5n 1.9995u 4u ]
      alter @vaggvss[pulse] = [ $&vssfrom $&vssto $&delay 0.5n 0.5n 1.9995u 4u ]
    end
    delete all
    if to_strobe
      * The run stops once RESET is a quarter of the supply, not half, because a stop on the
      * first point below half can leave the strobe's crossing on the last point, where the
      * measures at the strobe fall out of the run (seen at fast).
      stop when time > $tendvalue when v(xdut.reset) < $&quarter
    else
      stop when time > $tendvalue
    end
    if from_zero
      tran 0.5n $&tstop
      set runplot = "$curplot"
    else
      * resume leaves the current plot as it was
      resume
    end
    * a run that stopped short of its end collapsed
    setplot $runplot
    let last = length(time) - 1
    if to_strobe
      let ended = (time[last] gt tend) and (v(xdut.reset)[last] lt quarter)
      if (ended eq 0) and (time[last] gt tstop - 1p)
        echo "error: no strobe in the run at $&ratio"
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
    if rerun
      echo "error: time step collapsed by both methods before $tendvalue"
      quit 1
    end
    * printed before the rerun, so that spice_run.py counts it even if the rerun fails
    let retried = retried + 1
    if gear_now
      echo "retry: time step collapsed before $tendvalue, run again by trap"
    else
      echo "retry: time step collapsed before $tendvalue, run again by gear"
    end
    let from_zero = 1
    let rerun = 1
    let gear_rerun = 1 - gear_now
  end

  * latch input at the strobe of an estimate, DOUT at the capture of a search
  setplot $runplot
  if step eq 0
    snsave {$stem}_shared.snap
  else
    if to_strobe
      let strobe = 0
      let xs = -1
      let ds = -1
      meas tran strobe when v(xdut.reset)=$&half fall=1 td=$&tstrobe
      meas tran xs find v(xdut.x) at=strobe
      meas tran ds find v(xdut.xr) at=strobe
      if (strobe lt tstrobe) or (xs lt 0) or (ds lt 0)
        echo "error: no strobe or latch input in the run at $&ratio"
        quit 1
      end
      let difference = xs - ds
      set signalvalue = "$&difference"
    else
      * DOUT can ring below ground, so a failed measure is told by a value out of reach
      let level = -1e3
      meas tran level find v(dout) at=$&tcapture
      if level lt -1e2
        echo "error: no DOUT at the capture in the run at $&ratio"
        quit 1
      end
      set levelvalue = "$&level"
    end
  end
  setplot const
  let ran = step
  let start_job = 0
  let start_dout = 0
  if ran gt 0
    let transients = transients + 1
  end

  * shared run saved
  if ran eq 0
    let gear_shared = gear_now
    if known
      let start_job = 1
    else
      let step = 1
    end
  end

  * quiet slope, secant over 0.98 and 1.02 Rref
  if ran eq 1
    let signal[index] = $signalvalue
    let index = index + 1
    if index eq 2
      let slope = (signal[1] - signal[0]) / (probe[1] - probe[0])
      let quiet_estimate = probe[1] - signal[1] / slope
      echo "quiet_slope = $&slope"
      echo "quiet_estimate = $&quiet_estimate"
      let quiet_estimate_pct = (quiet_estimate - 1) * 100
      echo "quiet_estimate_pct = $&quiet_estimate_pct"
      let start_job = 1
    end
  end

  * golden section: first the two inner points, then one new point a pass, on the side of
  * the larger shift
  if ran eq 2
    let value = abs($signalvalue / slope)
    let position_ns = position * 1e9
    let value_pct = value * 100
    echo "estimate at $&position_ns ns: $&value_pct"
    if value gt best_value
      let best_value = value
      let best_position = position
      let best_signal = $signalvalue
    end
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
      if (high_end - low_end) le resolution
        * the worst position's own run gave its estimate
        let before = best_position
        let estimate = quiet_estimate - best_signal / slope
        let start_dout = 1
      end
    end
  end

  * an edge's estimate
  if ran eq 3
    let estimate = quiet_estimate - $signalvalue / slope
    let start_dout = 1
  end

  * DOUT search from half a bracket either side of the estimate, widened by doubling steps
  * where DOUT does not change across it, then halved down to the bracket
  if ran eq 4
    let runs = runs + 1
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
    if (searching eq 0) or (runs ge 14)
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
        if found
          echo "edge $&job $&before_ns $&event_ns $&sign $&estimate_pct $&trip_pct"
        else
          echo "no DOUT bracket for edge $&job $&before_ns $&event_ns $&sign"
        end
      end
      let job = job + 1
      let start_job = 1
    end
  end

  * DOUT search of this job, or its estimate line alone
  if start_dout
    if golden or dout_each
      let low = estimate + trip_offset - bracket / 2
      let high = estimate + trip_offset + bracket / 2
      let low_ok = 0
      let high_ok = 0
      let widen = bracket
      let runs = 0
      let step = 4
    else
      let estimate_pct = (estimate - 1) * 100
      let before_ns = before * 1e9
      let event_ns = event * 1e9
      echo "estimate $&job $&before_ns $&event_ns $&sign $&estimate_pct"
      let job = job + 1
      let start_job = 1
    end
  end

  * next job: the quiet bit's DOUT search, an edge's estimate or the golden search
  if start_job
    if job ge jobs
      let step = 5
    else
      if job eq 0
        let estimate = quiet_estimate
        let sign = 0
        let low = estimate - bracket / 2
        let high = estimate + bracket / 2
        let low_ok = 0
        let high_ok = 0
        let widen = bracket
        let runs = 0
        let step = 4
      else
        if golden
          let event = edge_event[0]
          let sign = edge_sign[0]
          let low_end = edge_before[0]
          let high_end = edge_before[1]
          let inner_low = high_end - ratio_golden * (high_end - low_end)
          let inner_high = low_end + ratio_golden * (high_end - low_end)
          let best_value = -1
          let best_position = inner_low
          let stage = 0
          let pending = 0
          let position = inner_low
          let step = 2
        else
          let event = edge_event[job - 1]
          let sign = edge_sign[job - 1]
          let before = edge_before[job - 1]
          let step = 3
        end
      end
    end
  end
end
setplot const
remcirc
destroy all
echo "transients = $&transients"
echo "retried = $&retried"
.endc
