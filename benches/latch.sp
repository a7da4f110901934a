haifuse latch decision time
.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.control
let rail = 0
.endc
.include $ROOT/benches/latch_decision.inc
.end
