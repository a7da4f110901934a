haifuse noise at X in the fine and compare phases
* ngspice has no periodic noise analysis, so each phase is an operating point held by DC
* phase levels. Above 1 MHz the memory gates are held by their capacitors, as in the real
* phase; below it the off switches tie them to X, which only moves the operating point a
* little. Each phase writes the output noise at X and the impedance of X (1 A into X) for
* the model to refer to current.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_idle.inc
ven enin vss {vdd}
ren enin en 1k
vselref selrefin vss {vdd}
rselref selrefin selref 1k
vsel0 sel0in vss 0
rsel0 sel0in sel0 1k
rsel1 sel1 vss 1k
vphc phcin vss 0
rphc phcin phc 1k
vphf phfin vss {vdd}
rphf phfin phf 1k
rlat lat vss 1k
.include $ROOT/benches/fixture_sense_path.inc
iprobe vss x dc 0 ac 1
* the noise analysis's own operating point has no gmin stepping, and the held memory gates
* have no DC path of their own
.option itl1=2000 rshunt=1e12 noopiter

.control

* fine phase, the reference selected and the fine memory a diode
op
let rref = (v(reftop) - v(rrtn)) / i(vrrtn)
let iref = i(vrrtn)
let supply = v(vdd)
set supplyvalue = "$&supply"
echo "rref_ohm = $&rref"
echo "iref_ua = $&iref"
noise v(x) iprobe dec 20 1e6 1e10
setplot noise1
wrdata fine_noise.txt onoise_spectrum
ac dec 20 1e6 1e10
wrdata fine_impedance.txt mag(v(x))

* compare phase, column 0 selected and X held by the latch's hold
alter vphf dc = 0
alter vselref dc = 0
alter vsel0 dc = $supplyvalue
op
noise v(x) iprobe dec 20 1e6 1e10
setplot noise3
wrdata compare_noise.txt onoise_spectrum
ac dec 20 1e6 1e10
wrdata compare_impedance.txt mag(v(x))
echo "noise_files = 4"
.endc
.end
