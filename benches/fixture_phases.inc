* phases of two bits with the sequencer's slot timing, through its source resistance
ven enin 0 {vdd}
ren enin en 1k
vphc phcin 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 150n 0 150.5n {vdd} 200n {vdd} 200.5n 0)
rphc phcin phc 1k
vphf phfin 0 pwl(0 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0 200n 0 200.5n {vdd} 225n {vdd} 225.5n 0)
rphf phfin phf 1k
vlat latin 0 pwl(0 0 125n 0 125.5n {vdd} 225n {vdd} 225.5n 0 275n 0 275.5n {vdd})
rlat latin lat 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 0 1k
rsel6 sel6 0 1k
rsel7 sel7 0 1k
rsel8 sel8 0 1k
rsel9 sel9 0 1k
rsel10 sel10 0 1k
rsel11 sel11 0 1k
rsel12 sel12 0 1k
rsel13 sel13 0 1k
rsel14 sel14 0 1k
rsel15 sel15 0 1k
cdout dout 0 10f
