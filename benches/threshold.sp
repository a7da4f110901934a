haifuse threshold search
* bit A reads 0.5 Rref, bit B is searched
.include $ROOT/benches/fixture_twobit.inc
.csparam cases=1

* trapezoidal integration, because gear stopped one fast sample at the PHF edge
.option method=trap

.include $ROOT/benches/trip_search.inc
.end
