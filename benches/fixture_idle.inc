* unused columns held off through the sequencer source resistance, and the dout load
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
