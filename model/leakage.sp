haifuse off-select leakage in the two halves of a bit
* Operating points with the reference selected and the coarse memory sampling, then with
* column 1 selected. The leakage of an off select is the current in its resistor.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_dut.inc
ven enin vss {vdd}
ren enin en 1k
vselref selrefin vss {vdd}
rselref selrefin selref 1k
vsel0 sel0in vss 0
rsel0 sel0in sel0 1k
vsel1 sel1in vss 0
rsel1 sel1in sel1 1k
vphc phcin vss {vdd}
rphc phcin phc 1k
rphf phf vss 1k
rlat lat vss 1k
.include $ROOT/benches/fixture_idle.inc

.control
save i(vrrtn) v(xdut.reftop) v(rrtn) v(vdd) @rfuse1[i]
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
let iref_ua = i(vrrtn) * 1e6
let column_off_na = @rfuse1[i] * 1e9
let supply = v(vdd)
set rrefvalue = "$&rref"
set irefvalue = "$&iref_ua"
set columnvalue = "$&column_off_na"
set supplyvalue = "$&supply"

alter vselref dc = 0
alter vsel1 dc = $supplyvalue
op
let reference_off_na = i(vrrtn) * 1e9
set referencevalue = "$&reference_off_na"
echo "rref_ohm = $rrefvalue"
echo "iref_ua = $irefvalue"
echo "column_off_na = $columnvalue"
echo "reference_off_na = $referencevalue"
.endc
.end
