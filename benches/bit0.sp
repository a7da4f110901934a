haifuse first bit after enable
* The read path starts from power-down: EN rises at 20 ns with the reference selected and PHC
* high, and bit 0 on column 0 begins 12 cycles later at 620 ns, as the sequencer runs it. The trip
* point of bit 0 is searched, then that of bit 1 on column 1 after bit 0 at 3 Rref, which
* leaves the loop in regulation, so bit 1 is a settled baseline.
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=1k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_dut.inc

* enable, then two bits with the sequencer's slot timing, through its source resistance
ven enin vss pwl(0 0 20n 0 20.5n {vdd})
ren enin en 1k
vselref selrefin vss pwl(0 0 20n 0 20.5n {vdd} 720n {vdd} 720.5n 0 770n 0 770.5n {vdd} 870n {vdd} 870.5n 0)
rselref selrefin selref 1k
vsel0 sel0in vss pwl(0 0 720n 0 720.5n {vdd} 770n {vdd} 770.5n 0)
rsel0 sel0in sel0 1k
vsel1 sel1in vss pwl(0 0 870n 0 870.5n {vdd})
rsel1 sel1in sel1 1k
vphc phcin vss pwl(0 0 20n 0 20.5n {vdd} 670n {vdd} 670.5n 0 770n 0 770.5n {vdd} 820n {vdd} 820.5n 0)
rphc phcin phc 1k
vphf phfin vss pwl(0 0 670n 0 670.5n {vdd} 695n {vdd} 695.5n 0 820n 0 820.5n {vdd} 845n {vdd} 845.5n 0)
rphf phfin phf 1k
vlat latin vss pwl(0 0 745n 0 745.5n {vdd} 845n {vdd} 845.5n 0 895n 0 895.5n {vdd})
rlat latin lat 1k
.include $ROOT/benches/fixture_idle.inc

.control
let cases = 2
let bracket = 0.0005
let rref_at = 610e-9
let first_select = 720e-9
compose search_column values 0 1
compose slot0 values 620e-9 770e-9
compose other_fuse values 3 3
compose other_dout values (-1) (-1)
* gear, because at slow two of this search's trapezoidal transients stopped on a collapsed
* time step
set by_gear
.endc

.include $ROOT/benches/trip_search.inc

.control
* a trip point not bracketed by DOUT prints no figure, so the row fails
if found[0] and found[1]
  let bit0_pct = trip[0]
  let bit1_pct = trip[1]
  * the largest shift that the brackets allow, their mid-points' distance plus one width
  let bit0_shift_pct = abs(trip[0] - trip[1]) + bracket * 100
  echo "bit0_pct = $&bit0_pct"
  echo "bit1_pct = $&bit1_pct"
  echo "bit0_shift_pct = $&bit0_shift_pct"
else
  echo "no DOUT bracket for bit 0 or bit 1"
end
.endc
.end
