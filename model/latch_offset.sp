haifuse latch offset on the sense path
* The reference stays selected in every phase, so the memory holds what it stored and an
* error current steps into X at the switch-over slot. The balance is the error at which DOUT
* changes. The residual is the main pair's less the replica's, since what both hold alike
* cancels at the latch; the latch's own offset is the balance plus that residual, both in the
* direction of current into X.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_phases.inc
vselref selrefin 0 {vdd}
rselref selrefin selref 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
.include $ROOT/benches/fixture_sense_path.inc
ierror vss x pwl(0 0 100n 0 100.5n 0)
* in the circuit, so that a run continued by snload saves these alone and not every node
.save i(vmem) i(vmemr) v(dout) v(vdd) i(vrrtn) v(reftop) v(rrtn) v(x) v(xr) v(reset) v(hold_on)

.control
* the header's integration method, which a collapsed run leaves for the other one
let gear_first = 1
if gear_first
  option method=gear
else
  option method=trap
end
let half = 0
let low = -3e-6
let high = 3e-6
let slope_runs = 2
let bisections = 8
let runs = 0
let residual = 0
let stored = 0
let input = vector(2)
let integration = 0
let index = 0
let balance = 0
let first_run = 1
let gear_now = gear_first
let gear_shared = gear_first
let retried = 0
let transients = 0

* Every run is alike until the error current steps in at 100 ns. The first run from time 0
* is saved 1 ns before that and goes on as the first trial; every later trial continues
* from the saved run. The bisection runs end at the capture, the slope runs at the strobe.
let tshared = 99n
let searching = 1
while searching
  setplot const
  if runs lt bisections
    let trial = (low + high) / 2
    let to_strobe = 0
    let tend = 150n
  else
    let balance = (low + high) / 2
    let trial = balance + (2 * index - 1) * 1e-6
    let to_strobe = 1
    let tend = 125n
  end
  set tendvalue = "$&tend"

  * the run, once more from time 0 by the other method if its time step collapses
  let from_zero = first_run
  let attempt = 0
  while attempt lt 2
    setplot const
    let attempt = attempt + 1
    if from_zero
      if first_run
        let first_run = 0
        let gear_now = gear_first
      else
        let gear_now = 1 - gear_shared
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
    alter @ierror[pwl] = [ 0 0 100n 0 100.5n $&trial ]
    delete all
    let ended = 1
    if from_zero
      stop when time > $&tshared
      tran 0.5n 151n
      set runplot = "$curplot"
      setplot $runplot
      let last = length(time) - 1
      let ended = time[last] gt tshared
      set endedvalue = "$&ended"
      setplot const
      let ended = $endedvalue
      if ended
        * Rref and the supply from the first point: at slow a bare op can fail where the
        * transient's own operating point converges
        setplot $runplot
        let rref = (v(reftop)[0] - v(rrtn)[0]) / i(vrrtn)[0]
        let supply = v(vdd)[0]
        set rrefvalue = "$&rref"
        set supplyvalue = "$&supply"
        snsave {$stem}_shared.snap
        setplot const
        let gear_shared = gear_now
        let half = $supplyvalue / 2
        delete all
      end
    end
    if ended
      if to_strobe
        stop when time > $tendvalue when v(reset) < $&half
      else
        stop when time > $tendvalue
      end
      * resume leaves the current plot as it was
      resume
      * a run that stopped short of its end collapsed
      setplot $runplot
      let last = length(time) - 1
      if to_strobe
        let ended = (time[last] gt tend) and (v(reset)[last] lt half)
        if (ended eq 0) and (time[last] gt 151n - 1p)
          echo "error: no strobe in the run at $&trial"
          quit 1
        end
      else
        let ended = time[last] gt tend
      end
      set endedvalue = "$&ended"
      setplot const
    end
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
  let transients = transients + 1

  * balance by bisection on DOUT at capture; the stored and held currents come from a run
  * from time 0, which alone holds them
  setplot $runplot
  if to_strobe eq 0
    * DOUT can ring below ground, so a failed measure is told by a value out of reach
    let level = -1e3
    meas tran level find v(dout) at=150n
    if level lt -1e2
      echo "error: no DOUT at the capture in the run at $&trial"
      quit 1
    end
    set levelvalue = "$&level"
    if from_zero
      meas tran istored avg vmem#branch from=73.5n to=74.5n
      meas tran iheld avg vmem#branch from=98.5n to=99.5n
      meas tran istored_replica avg vmemr#branch from=73.5n to=74.5n
      meas tran iheld_replica avg vmemr#branch from=98.5n to=99.5n
      set storedvalue = "$&istored"
      let difference = (iheld - istored) - (iheld_replica - istored_replica)
      set residualvalue = "$&difference"
    end
  else
    * latch input against error current, X less XR at the strobe 1 uA either side, and the
    * integration from the hold's release to the strobe
    let release = 0
    let strobe = 0
    let xs = -1
    let ds = -1
    meas tran release when v(hold_on)=$&half fall=1 td=124n
    meas tran strobe when v(reset)=$&half fall=1 td=125n
    meas tran xs find v(x) at=strobe
    meas tran ds find v(xr) at=strobe
    if (release lt 124n) or (strobe lt 125n) or (xs lt 0) or (ds lt 0)
      echo "error: no release, strobe or latch input in the run at $&trial"
      quit 1
    end
    let difference = xs - ds
    let window = strobe - release
    set inputvalue = "$&difference"
    set windowvalue = "$&window"
  end
  setplot const
  if to_strobe eq 0
    let runs = runs + 1
    if from_zero
      let stored = $storedvalue
      let residual = $residualvalue
    end
    if $levelvalue gt half
      let high = trial
    else
      let low = trial
    end
  else
    let input[index] = $inputvalue
    let integration = $windowvalue
    let index = index + 1
  end

  * a mismatch sample sets slope_runs to 0
  if runs ge bisections
    let searching = index lt slope_runs
  end
end
setplot const
remcirc
destroy all
echo "rref_ohm = $rrefvalue"
echo "transients = $&transients"
echo "retried = $&retried"

* a balance at an end of the span is no balance
let balance = (low + high) / 2
if (high lt 2.9e-6) and (low gt -2.9e-6)
  let balance_ua = (low + high) / 2 * 1e6
  let residual_ua = residual * 1e6
  let offset_ua = balance_ua + residual_ua
  let istored_ua = stored * 1e6
  let residual_pct = residual / stored * 100
  echo "istored_ua = $&istored_ua"
  echo "residual_pct = $&residual_pct"
  echo "balance_ua = $&balance_ua"
  echo "offset_ua = $&offset_ua"
  if slope_runs gt 0
    let mv_per_ua = (input[1] - input[0]) / 2 * 1e3
    let integration_ns = integration * 1e9
    echo "mv_per_ua = $&mv_per_ua"
    echo "integration_ns = $&integration_ns"
  end
else
  echo "no balance within the search"
end
.endc
.end
