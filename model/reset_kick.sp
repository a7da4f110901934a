haifuse latch reset at the fine sample
* The reference stays selected in every phase. Bit A stores and holds with the latch in
* reset, as bit 0 of a read does; it then decides on an error current of either sign that
* steps into X at the switch-over and leaves before bit B. Bit B stores while the latch is
* still regenerated and resets as PHF opens, as every later bit does. Residuals are the main
* pair's less the replica's.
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
ierror vss x pwl(0 0 100n 0 100.5n {error} 145n {error} 145.5n 0)

.control
save vmem#branch vmemr#branch v(dout) v(vdd)
* the supply from the first point of a short transient: at slow a bare op can fail where the
* transient's own operating point converges
tran 0.5n 1n
let supply = v(vdd)[0]
set supplyvalue = "$&supply"
setplot const
destroy all
let half = $supplyvalue / 2

* residuals in % of the stored current: bit A, then bit B after a 0 and after a 1
let residual_a = 0
let residual_after_0 = 0
let residual_after_1 = 0
let decided = 0
foreach current -2e-6 2e-6
  alterparam error = $current
  reset
  tran 0.5n 300n
  meas tran decision find v(dout) at=148n
  meas tran stored_a avg vmem#branch from=73.5n to=74.5n
  meas tran held_a avg vmem#branch from=98.5n to=99.5n
  meas tran stored_b avg vmem#branch from=223.5n to=224.5n
  meas tran held_b avg vmem#branch from=248.5n to=249.5n
  meas tran stored_ar avg vmemr#branch from=73.5n to=74.5n
  meas tran held_ar avg vmemr#branch from=98.5n to=99.5n
  meas tran stored_br avg vmemr#branch from=223.5n to=224.5n
  meas tran held_br avg vmemr#branch from=248.5n to=249.5n
  let value = ((held_a - stored_a) - (held_ar - stored_ar)) / stored_a * 100
  set avalue = "$&value"
  let value = ((held_b - stored_b) - (held_br - stored_br)) / stored_b * 100
  set bvalue = "$&value"
  set decisionvalue = "$&decision"
  setplot const
  destroy all
  let residual_a = $avalue
  if $decisionvalue gt half
    let residual_after_1 = $bvalue
    let decided = decided + 1
  else
    let residual_after_0 = $bvalue
    let decided = decided + 10
  end
end

* one decision of each value, else the bench prints nothing
if decided eq 11
  echo "residual_a_pct = $&residual_a"
  echo "residual_after_0_pct = $&residual_after_0"
  echo "residual_after_1_pct = $&residual_after_1"
else
  echo "bit A did not decide both ways"
end
.endc
.end
