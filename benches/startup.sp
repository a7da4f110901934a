bias start-up from every node at 0 V
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_dut.inc

* supply and bandgap up in 10 ns through the package, then en at 20 ns with a 0.5 ns edge
vboard vddboard 0 pwl(0 0 10n {vdd - droop_vdd})
vidd vddboard vddpkg 0
rpkgvdd vddpkg vdd 0.5
cdievdd vdd vss 200p
vdroopvss vssdroop 0 {droop_vss}
rpkgvss vss vssdroop 0.5
vbandgap vrefsource vss pwl(0 0 10n 0.2)
rvref vrefsource vref 10k

* inputs through the sequencer's source resistance, as it drives them through its 12-cycle
* wait: EN with the reference selected, PHC high so that the coarse memory carries the
* reference current, PHF and LAT low
ven end vss pwl(0 0 20n 0 20.5n {vdd})
ren end en 1k
vphc phcd vss pwl(0 0 20n 0 20.5n {vdd})
rphc phcd phc 1k
vselref selrefd vss pwl(0 0 20n 0 20.5n {vdd})
rselref selrefd selref 1k
rphf phf vss 1k
rlat lat vss 1k
rsel0 sel0 vss 1k
rsel1 sel1 vss 1k
.include $ROOT/benches/fixture_idle.inc

.control
save v(xdut.sns) v(en) v(vdd)
tran 0.1n 1u uic
meas tran ten when v(en) = {vdd / 2} rise = 1
meas tran final avg v(xdut.sns) from = 900n to = 1u
let error = abs(v(xdut.sns) - final) / final
meas tran tlast when error = 0.01 cross = last
let settle_ns = (tlast - ten) * 1e9
echo "settle_ns = $&settle_ns"
echo "sns_final = $&final"
.endc
.end
