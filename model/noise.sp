haifuse noise of X - XR at the fine sample, through the hold and in the compare
* ngspice has no periodic noise analysis and its devices are silent in transient, so each
* phase is an operating point held by DC phase levels and the noise is an estimate from
* .noise on it. Both paths and both loops are present, so noise that reaches X and XR alike
* (VREF, the shared bias lines, the supplies) cancels in the difference.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_idle.inc
ven enin vss {vdd}
ren enin en 1k
vselref selrefin vss pwl(0 {vdd} 100n {vdd} 100.5n 0)
rselref selrefin selref 1k
vsel0 sel0in vss pwl(0 0 100n 0 100.5n {vdd})
rsel0 sel0in sel0 1k
rsel1 sel1 vss 1k
vphc phcin vss pwl(0 {vdd} 50n {vdd} 50.5n 0)
rphc phcin phc 1k
vphf phfin vss pwl(0 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0)
rphf phfin phf 1k
vlat latin vss pwl(0 0 1u 0)
rlat latin lat 1k
.include $ROOT/benches/fixture_sense_path.inc

* operating points of the held nodes
* A held gate, and X with the hold open, has no DC path of its own. Each is set to its level
* from the transient through a noiseless resistor and 100 H, a short at DC and more than
* 600 MOhm from 1 MHz up. A resistor stays open (1e15) until a phase needs it, and 1 pF
* keeps its far end defined in the transient.
vlevelgc levelgc 0 0
rlevelgc levelgc feedgc 1e15 noisy=0
cfeedgc feedgc 0 1p
llevelgc feedgc xsense.gc 100
vlevelgcr levelgcr 0 0
rlevelgcr levelgcr feedgcr 1e15 noisy=0
cfeedgcr feedgcr 0 1p
llevelgcr feedgcr xsense.gcr 100
vlevelgf levelgf 0 0
rlevelgf levelgf feedgf 1e15 noisy=0
cfeedgf feedgf 0 1p
llevelgf feedgf xsense.gf 100
vlevelgfr levelgfr 0 0
rlevelgfr levelgfr feedgfr 1e15 noisy=0
cfeedgfr feedgfr 0 1p
llevelgfr feedgfr xsense.gfr 100
vlevelx levelx 0 0
rlevelx levelx feedx 1e15 noisy=0
cfeedx feedx 0 1p
llevelx feedx x 100
vlevelxr levelxr 0 0
rlevelxr levelxr feedxr 1e15 noisy=0
cfeedxr feedxr 0 1p
llevelxr feedxr xr 100

* probes
* a differential current into X and out of XR gives the impedance of X - XR; a current into
* each fine gate gives the fine memories' transconductance in the drain ammeters
iprobe vss x dc 0 ac 0
iprober xr vss dc 0 ac 0
igate vss xsense.gf dc 0 ac 0
igater vss xsense.gfr dc 0 ac 0
* the analysis's input, on which no output depends
vinput input 0 dc 0 ac 1
rinput input 0 1

.control
set filetype = ascii
save vmem#branch vmemr#branch v(x) v(xr) v(xsense.gc) v(xsense.gcr) v(xsense.gf) v(xsense.gfr) v(reftop) v(rrtn) i(vrrtn) v(vdd)

* one bit on the reference to the end of the compare, with column 0 at the measured Rref
tran 0.5n 1n
let rref = (v(reftop)[0] - v(rrtn)[0]) / i(vrrtn)[0]
let supply = v(vdd)[0]
set rrefvalue = "$&rref"
set supplyvalue = "$&supply"
echo "rref_ohm = $&rref"
setplot const
destroy all
alter rfuse0 = $rrefvalue
tran 0.5n 124n
meas tran fine_gc find v(xsense.gc) at=74n
meas tran fine_gcr find v(xsense.gcr) at=74n
meas tran fine_x find v(x) at=74n
meas tran fine_xr find v(xr) at=74n
meas tran held_gc find v(xsense.gc) at=124n
meas tran held_gcr find v(xsense.gcr) at=124n
meas tran held_gf find v(xsense.gf) at=124n
meas tran held_gfr find v(xsense.gfr) at=124n
meas tran held_x find v(x) at=124n
meas tran held_xr find v(xr) at=124n
set fine_gc = "$&fine_gc"
set fine_gcr = "$&fine_gcr"
set fine_x = "$&fine_x"
set fine_xr = "$&fine_xr"
set held_gc = "$&held_gc"
set held_gcr = "$&held_gcr"
set held_gf = "$&held_gf"
set held_gfr = "$&held_gfr"
set held_x = "$&held_x"
set held_xr = "$&held_xr"
setplot const
destroy all

* every vector from here on, since a save list would empty the noise plots
delete all

* fine phase, the reference selected, each fine memory a diode and each coarse gate held;
* X and XR are set as well, because the operating point can settle on X far below the
* transient's level without them (seen on the extracted sense cell)
alter @vphc[pwl] = [ 0 0 1 0 ]
alter @vphf[pwl] = [ 0 $supplyvalue 1 $supplyvalue ]
alter @vselref[pwl] = [ 0 $supplyvalue 1 $supplyvalue ]
alter @vsel0[pwl] = [ 0 0 1 0 ]
alter vlevelgc dc = $fine_gc
alter vlevelgcr dc = $fine_gcr
alter vlevelx dc = $fine_x
alter vlevelxr dc = $fine_xr
alter rlevelgc = 1
alter rlevelgcr = 1
alter rlevelx = 1
alter rlevelxr = 1
op
let fine_x = v(x)
echo "fine_x_v = $&fine_x"
noise v(xsense.gf, xsense.gfr) vinput dec 20 1e6 1e11 1
setplot noise1
write fine_noise.raw

* compare phase with the hold engaged, every memory gate held
alter @vphf[pwl] = [ 0 0 1 0 ]
alter @vselref[pwl] = [ 0 0 1 0 ]
alter @vsel0[pwl] = [ 0 $supplyvalue 1 $supplyvalue ]
alter vlevelgc dc = $held_gc
alter vlevelgcr dc = $held_gcr
alter vlevelgf dc = $held_gf
alter vlevelgfr dc = $held_gfr
alter vlevelx dc = $held_x
alter vlevelxr dc = $held_xr
alter rlevelgf = 1
alter rlevelgfr = 1
op
let held_x = v(x)
echo "held_x_v = $&held_x"
noise v(x, xr) vinput dec 20 1e6 1e11 1
setplot noise3
write hold_noise.raw
alter igate ac = 1
alter igater ac = 1
ac dec 20 1e6 1e11
wrdata fine_gm.txt mag(vmem#branch / v(xsense.gf)) mag(vmemr#branch / v(xsense.gfr))
alter igate ac = 0
alter igater ac = 0

* compare phase with the hold open, as the latch integrates, X and XR at their held levels
alter @vlat[pwl] = [ 0 $supplyvalue 1 $supplyvalue ]
op
let open_x = v(x)
echo "open_x_v = $&open_x"
noise v(x, xr) vinput dec 20 1e6 1e11 1
setplot noise5
write compare_noise.raw
alter iprobe ac = 1
alter iprober ac = 1
ac dec 20 1e6 1e11
wrdata compare_impedance.txt mag(v(x, xr) / 2)
echo "noise_files = 5"
.endc
.end
