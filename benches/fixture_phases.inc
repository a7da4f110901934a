* phases of two bits with the sequencer's slot timing, through its source resistance
ven enin 0 {vdd}
ren enin en 1k
vphc phcin 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 150n 0 150.5n {vdd} 200n {vdd} 200.5n 0)
rphc phcin phc 1k
vphf phfin 0 pwl(0 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0 200n 0 200.5n {vdd} 225n {vdd} 225.5n 0)
rphf phfin phf 1k
vlat latin 0 pwl(0 0 125n 0 125.5n {vdd} 225n {vdd} 225.5n 0 275n 0 275.5n {vdd})
rlat latin lat 1k
.include $ROOT/benches/fixture_idle.inc
