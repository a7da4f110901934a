* read path as in haifuse_top in the coarse phase with the reference selected, both loops
* broken by a tian probe; inputs through the sequencer's source resistance
.include $ROOT/benches/fixture_column.inc

ven end vss {vdd}
ren end en 1k
vphc phcd vss {vdd}
rphc phcd phc 1k
rphf phf vss 1k
rlat lat vss 1k
vselref selrefd vss {vdd}
rselref selrefd selref 1k
vsel0 sel0d vss 0
rsel0 sel0d sel0 1k
rsel1 sel1 vss 1k
rsel2 sel2 vss 1k
rsel3 sel3 vss 1k
rsel4 sel4 vss 1k
rsel5 sel5 vss 1k
rsel6 sel6 vss 1k
rsel7 sel7 vss 1k
rsel8 sel8 vss 1k
rsel9 sel9 vss 1k
rsel10 sel10 vss 1k
rsel11 sel11 vss 1k
rsel12 sel12 vss 1k
rsel13 sel13 vss 1k
rsel14 sel14 vss 1k
rsel15 sel15 vss 1k
cdout dout vss 10f

* tian probes between each op-amp's output and its clamp gate, off until a deck sets a
* magnitude
vi g aout dc 0 ac 0
ii vss g dc 0 ac 0
vir gr aoutr dc 0 ac 0
iir vss gr dc 0 ac 0
xbias vdd vss vref sns snsr en aout aoutr vbf reftop rrtn reptop fusereturn s sr haifuse_bias
xclamp x g s vss haifuse_clamp
xclampr xr gr sr vss haifuse_clamp
xref s sns reftop selref vdd vss haifuse_select
xcol0 s sns fuse0 sel0 vdd vss haifuse_select
xcol1 s sns fuse1 sel1 vdd vss haifuse_select
xcol2 s sns fuse2 sel2 vdd vss haifuse_select
xcol3 s sns fuse3 sel3 vdd vss haifuse_select
xcol4 s sns fuse4 sel4 vdd vss haifuse_select
xcol5 s sns fuse5 sel5 vdd vss haifuse_select
xcol6 s sns fuse6 sel6 vdd vss haifuse_select
xcol7 s sns fuse7 sel7 vdd vss haifuse_select
xcol8 s sns fuse8 sel8 vdd vss haifuse_select
xcol9 s sns fuse9 sel9 vdd vss haifuse_select
xcol10 s sns fuse10 sel10 vdd vss haifuse_select
xcol11 s sns fuse11 sel11 vdd vss haifuse_select
xcol12 s sns fuse12 sel12 vdd vss haifuse_select
xcol13 s sns fuse13 sel13 vdd vss haifuse_select
xcol14 s sns fuse14 sel14 vdd vss haifuse_select
xcol15 s sns fuse15 sel15 vdd vss haifuse_select
xrep sr snsr reptop en vdd vss haifuse_select
xsensectl vdd vss phc phf hold coarse coarse_b fine fine_b haifuse_sense_ctl
xsense vdd vss x xr vbf coarse coarse_b fine fine_b haifuse_sense
xlatchctl vdd vss en lat hold out_b eni en_b hold_on hold_off reset dout haifuse_latch_ctl
xlatch vdd vss x xr vbf eni en_b hold_on hold_off reset out_b haifuse_latch
cwire_s s vss 60f
cwire_sns sns vss 40f
cwire_x x vss 15f
cwire_g g vss 10f
cwire_sr sr vss 60f
cwire_snsr snsr vss 40f
cwire_xr xr vss 15f
cwire_gr gr vss 10f
cwire_vbf vbf vss 10f
