sense cell residual at the reference current
* The read path with the reference selected in every phase, so the memory stores the
* reference current and then compares it with the same current. The memory current is
* measured through vmem between the sense cell and X, and the replica's through vmemr; the
* latch sees the difference of the two residuals. Run 0 adds a small current step in
* each phase for the memory time constants; run 1 is the bit as the sequencer runs it.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.param step=0
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_phases.inc
.include $ROOT/benches/fixture_cells.inc
vselref selrefin 0 {vdd}
rselref selrefin selref 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k

.include $ROOT/benches/fixture_sense_path.inc

* memory time constants
* 1% of the reference current steps in at 20 ns in the coarse phase and at 60 ns in the fine phase
istep x vss pwl(0 0 20n 0 20.5n {step} 60n {step} 60.5n {2*step})

.control
save vmem#branch vmemr#branch i(vrrtn) v(vdd) v(x) v(xsense.gc) v(xsense.gf) v(hold) v(dout)
save v(reftop) v(rrtn)

op
let iref = i(vrrtn)
let rref = (v(reftop) - v(rrtn)) / iref
let istep = iref / 100
echo "rref_ohm = $&rref"
set istepvalue = "$&istep"

* time constants from the gate steps, by area over the step
alterparam step = $istepvalue
reset
tran 20p 80n
meas tran gc0 avg v(xsense.gc) from=19n to=20n
meas tran gc1 avg v(xsense.gc) from=48n to=49n
meas tran gcarea integ v(xsense.gc) from=20.25n to=49n
meas tran gf0 avg v(xsense.gf) from=59n to=60n
meas tran gf1 avg v(xsense.gf) from=73.5n to=74.5n
meas tran gfarea integ v(xsense.gf) from=60.25n to=74.5n
let tau_coarse_ns = ((gc1 * 28.75e-9 - gcarea) / (gc1 - gc0)) * 1e9
let tau_fine_ns = ((gf1 * 14.25e-9 - gfarea) / (gf1 - gf0)) * 1e9
echo "tau_coarse_ns = $&tau_coarse_ns"
echo "tau_fine_ns = $&tau_fine_ns"

* residual of the bit as the sequencer runs it
alterparam step = 0
reset
tran 20p 150n
meas tran istored avg vmem#branch from=73.5n to=74.5n
meas tran iheld avg vmem#branch from=119n to=120n
meas tran istored_replica avg vmemr#branch from=73.5n to=74.5n
meas tran iheld_replica avg vmemr#branch from=119n to=120n
meas tran xfine avg v(x) from=73.5n to=74.5n
meas tran xcompare avg v(x) from=119n to=120n
meas tran hold_at when v(hold)=0.5*v(vdd) rise=1 td=75n
let settled = hold_at + 5n
meas tran gf_before find v(xsense.gf) at=hold_at
meas tran gf_after find v(xsense.gf) at=settled
let residual_pct = (iheld - istored) / istored * 100
let replica_residual_pct = (iheld_replica - istored_replica) / istored_replica * 100
let pair_residual_pct = residual_pct - replica_residual_pct
let gf_step_mv = (gf_after - gf_before) * 1e3
let istored_ua = istored * 1e6
echo "istored_ua = $&istored_ua"
echo "residual_pct = $&residual_pct"
echo "replica_residual_pct = $&replica_residual_pct"
echo "pair_residual_pct = $&pair_residual_pct"
echo "x_fine_v = $&xfine"
echo "x_compare_v = $&xcompare"
echo "gf_step_mv = $&gf_step_mv"
.endc
.end
