* two bits with the sequencer's slot timing: bit A on column 0, bit B on column 1,
* starting from the operating point with the reference selected in the coarse phase
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=1k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_dut.inc

* selects: the reference in each coarse and fine phase, column 0 for bit A, column 1 for bit B
vselref selrefin 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd} 250n {vdd} 250.5n 0)
rselref selrefin selref 1k
vsel0 sel0in 0 pwl(0 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0)
rsel0 sel0in sel0 1k
vsel1 sel1in 0 pwl(0 0 250n 0 250.5n {vdd})
rsel1 sel1in sel1 1k
.include $ROOT/benches/fixture_phases.inc
