* latch decision time about the latch's own balance point
* The deck sets the aggressor parameters and, in a .control block ahead of this file, rail: 1
* adds a case with X driven to the rail by the whole reference current, as an open fuse
* drives it. The reference stays selected in every phase, so the error current on X is the
* memory residual plus the bench step that comes in at the switch-over slot.
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.param error=0
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_phases.inc
.include $ROOT/benches/fixture_cells.inc
vselref selrefin 0 {vdd}
rselref selrefin selref 1k

* read path as in haifuse_top, reference and replica columns only
xbias vdd vss vref sns snsr en g gr vbf reftop rrtn reptop fusereturn s sr haifuse_bias
xclamp x g s vss haifuse_clamp
xclampr xr gr sr vss haifuse_clamp
xref s sns reftop selref vdd vss haifuse_select
xrep sr snsr reptop en vdd vss haifuse_select
xsensectl vdd vss phc phf hold coarse coarse_b fine fine_b haifuse_sense_ctl
xsense vdd vss x xr vbf coarse coarse_b fine fine_b haifuse_sense
xlatchctl vdd vss en lat hold out_b eni en_b hold_on hold_off reset dout haifuse_latch_ctl
xlatch vdd vss x xr vbf eni en_b hold_on hold_off reset out_b haifuse_latch
cwire_s s vss 60f
cwire_sns sns vss 40f
cwire_x x vss 15f
cwire_g g vss 10f
cwire_sr sr vss 60f
cwire_snsr snsr vss 40f
cwire_xr xr vss 15f
cwire_gr gr vss 10f
cwire_vbf vbf vss 10f

* error current into X
ierror vss x pwl(0 0 100n 0 100.5n {error})

.control
save v(dout) v(lat) v(vdd) v(vss) v(xlatch.oa) v(xlatch.ob) i(vrrtn)
op
let iref = i(vrrtn)
set irefvalue = "$&iref"

* results are kept in the const plot and each transient's plot is destroyed
setplot const
destroy all
let span = 6e-6
let low = -span
let high = span
let runs = 0

* balance point, by bisection on DOUT at capture against half the die supply
while runs lt 12
  let runs = runs + 1
  let trial = (low + high) / 2
  alterparam error = $&trial
  reset
  tran 50p 151n
  let die = v(vdd) - v(vss)
  let level = v(dout) - v(vss) - die / 2
  meas tran above find level at=150n
  set abovevalue = "$&above"
  setplot const
  destroy all
  if $abovevalue gt 0
    let high = trial
  else
    let low = trial
  end
end
let balance = (low + high) / 2
* a balance at an end of the search is no balance; it prints no figure below
let inside = (low gt 0.1e-6 - span) and (high lt span - 0.1e-6)

* decision at 0.25 uA above and below the balance point, and with X at the rail
let cases = 2 + rail
let decision = vector(3)
let reads = vector(3)
let found = vector(3)
let step = vector(3)
let step[0] = balance + 0.25e-6
let step[1] = balance - 0.25e-6
let step[2] = $irefvalue
let index = 0
while index lt cases
  let trial = step[index]
  alterparam error = $&trial
  reset
  tran 50p 151n
  let die = v(vdd) - v(vss)
  let level = v(dout) - v(vss) - die / 2
  meas tran halfdie find die at=130n
  let latrise = -1
  let apart = -1
  let lathalf = v(lat) - v(vss) - die / 2
  meas tran latrise when lathalf=0 rise=1 td=120n
  let spread = abs(v(xlatch.oa) - v(xlatch.ob)) - die / 2
  meas tran apart when spread=0 rise=1 td=124n
  meas tran above find level at=150n
  let time = (apart - latrise) * 1e9
  let hit = (latrise gt 0) and (apart gt latrise)
  set timevalue = "$&time"
  set hitvalue = "$&hit"
  set abovevalue = "$&above"
  setplot const
  destroy all
  let decision[index] = $timevalue
  let found[index] = $hitvalue
  let reads[index] = $abovevalue gt 0
  let index = index + 1
end

* a measure that misses or a wrong DOUT prints no figure, so the row fails
let balance_ua = balance * 1e6
let above_ns = decision[0]
let below_ns = decision[1]
let rail_ns = decision[2]
echo "balance_ua = $&balance_ua"
if inside eq 0
  echo "no balance within the search"
end
let all_found = found[0] and found[1] and (found[2] or (rail eq 0))
let all_right = reads[0] and (reads[1] eq 0) and (reads[2] or (rail eq 0))
if all_found and inside
  if all_right
    let decision_ns = max(above_ns, below_ns)
    echo "above_ns = $&above_ns"
    echo "below_ns = $&below_ns"
    if rail
      let decision_ns = max(decision_ns, rail_ns)
      echo "rail_ns = $&rail_ns"
    end
    echo "decision_ns = $&decision_ns"
  else
    echo "DOUT wrong at capture"
  end
else
  echo "a decision measure found no event"
end
.endc
