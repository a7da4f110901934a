haifuse bias loop gain with the reference selected
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc

* inputs through the sequencer's source resistance, coarse phase with the reference selected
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

* read path as in haifuse_top, with vi and ii breaking the loop between aout and g
xbias vdd vss vref sns en aout vbf reftop rrtn s haifuse_bias
vi g aout dc 0 ac 0
ii vss g dc 0 ac 0
xclamp x g s vss haifuse_clamp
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
xsensectl vdd vss phc phf hold coarse coarse_b fine fine_b haifuse_sense_ctl
xsense vdd vss x vbf coarse coarse_b fine fine_b haifuse_sense
xlatchctl vdd vss en lat hold out_b eni en_b hold_on hold_off reset dout haifuse_latch_ctl
xlatch vdd vss x vbf eni en_b hold_on hold_off reset out_b haifuse_latch
cwire_s s vss 60f
cwire_sns sns vss 40f
cwire_x x vss 15f
cwire_g g vss 10f
cwire_vbf vbf vss 10f

.control
save v(aout) v(g) v(reftop) v(rrtn) i(vi) i(vrrtn)
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let rref = (v(reftop) - v(rrtn)) / i(vrrtn)
echo "rref_ohm = $&rref"

* tian probe, voltage and current injection
alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 40 10k 10g
set vplot = $curplot
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10k 10g

let tv = -{$vplot}.v(aout) / {$vplot}.v(g)
let ti = i(vi) / (1 - i(vi))
let t = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(t)
let phase_deg = cph(t) * 180 / pi
meas ac ugf when gain_db = 0 fall = 1
meas ac phase find phase_deg at = ugf
let pm = 180 + phase
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
wrdata loop_gain.txt gain_db phase_deg
.endc
.end
