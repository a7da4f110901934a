haifuse latch decision at the bounce's lowest die supply
* VDD falls by 100 mV and VSS rises by 50 mV through the package 2 ns before LAT and stay
* there through the decision, the case in which a blown fuse once read 0 at slow
.param bounce_vdd=0.1 bounce_vss=0.05 bounce_half=1u bounce_delay=122.75n
.control
let rail = 1
.endc
.include $ROOT/benches/latch_decision.inc
.end
