* no DC droop of the die supplies; benches/crossings.toml sets its own per corner
.param droop_vdd=0 droop_vss=0
