haifuse loop recovery threshold search
* The trip point of bit B is searched after bit A reads 0.5 Rref, an open fuse, a shorted
* fuse and 3 Rref. The loop rails during bit A and must settle again in bit B's coarse phase,
* so any change of the trip point against the first case is the recovery error. Note that
* 0.5 Rref rails the loop as well (X collapses in bit A), so the first case is not a settled
* baseline.
.include $ROOT/benches/fixture_twobit.inc
.csparam cases=4
.option method=trap

.include $ROOT/benches/trip_search.inc
.end
