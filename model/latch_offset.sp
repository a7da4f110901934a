haifuse latch offset on the sense path
* The reference stays selected in every phase, so the memory holds what it stored and an
* error current steps into X at the switch-over slot. The balance is the error at which DOUT
* changes. The residual is the main pair's less the replica's, since what both hold alike
* cancels at the latch; the latch's own offset is the balance plus that residual, both in the
* direction of current into X.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.param error=0
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_phases.inc
vselref selrefin 0 {vdd}
rselref selrefin selref 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
.include $ROOT/benches/fixture_sense_path.inc
ierror vss x pwl(0 0 100n 0 100.5n {error})

.control
save vmem#branch vmemr#branch v(dout) v(vdd) i(vrrtn) v(reftop) v(rrtn) v(x) v(xr) v(reset) v(hold_on)
* Rref and the supply from the first point of a short transient: at slow a bare op can fail
* where the transient's own operating point converges
tran 0.5n 1n
let rref = (v(reftop)[0] - v(rrtn)[0]) / i(vrrtn)[0]
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
echo "rref_ohm = $&rref"
setplot const
destroy all
let half = $supplyvalue / 2
let low = -3e-6
let high = 3e-6
let slope_runs = 2
let runs = 0
let residual = 0
let stored = 0

* balance by bisection on DOUT at capture
while runs lt 8
  let runs = runs + 1
  let trial = (low + high) / 2
  alterparam error = $&trial
  reset
  tran 0.5n 151n
  meas tran level find v(dout) at=150n
  meas tran istored avg vmem#branch from=73.5n to=74.5n
  meas tran iheld avg vmem#branch from=98.5n to=99.5n
  meas tran istored_replica avg vmemr#branch from=73.5n to=74.5n
  meas tran iheld_replica avg vmemr#branch from=98.5n to=99.5n
  set levelvalue = "$&level"
  set storedvalue = "$&istored"
  let difference = (iheld - istored) - (iheld_replica - istored_replica)
  set residualvalue = "$&difference"
  setplot const
  destroy all
  let stored = $storedvalue
  let residual = $residualvalue
  if $levelvalue gt half
    let high = trial
  else
    let low = trial
  end
end

* latch input against error current, X less XR at the strobe 1 uA either side, and the
* integration from the hold's release to the strobe; a mismatch sample sets slope_runs to 0
let balance = (low + high) / 2
let input = vector(2)
let integration = 0
let index = 0
while index lt slope_runs
  let trial = balance + (2 * index - 1) * 1e-6
  alterparam error = $&trial
  reset
  * the strobe comes 5.4 ns after LAT at slow; a measure that finds nothing keeps the zero
  let release = 0
  let strobe = 0
  tran 0.5n 140n
  meas tran release when v(hold_on)=$&half fall=1 td=124n
  meas tran strobe when v(reset)=$&half fall=1 td=125n
  if (release eq 0) or (strobe le release)
    echo "error: no hold release and strobe in the slope run"
    quit 1
  end
  meas tran xs find v(x) at=strobe
  meas tran ds find v(xr) at=strobe
  let difference = xs - ds
  let window = strobe - release
  set inputvalue = "$&difference"
  set windowvalue = "$&window"
  setplot const
  destroy all
  let input[index] = $inputvalue
  let integration = $windowvalue
  let index = index + 1
end

* a balance at an end of the span is no balance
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
