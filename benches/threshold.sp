haifuse threshold search
* bit A reads 0.5 Rref on column 0, bit B on column 1 is searched
.include $ROOT/benches/fixture_twobit.inc


.control
* one case; each list has a spare entry, because ngspice treats a one-entry vector as a scalar
let cases = 1
let bracket = 0.001
let rref_at = 0
let first_select = 100e-9
compose search_column values 1 1
compose slot0 values 150e-9 150e-9
compose other_fuse values 0.5 0.5
compose other_dout values (-1) (-1)
.endc

.include $ROOT/benches/trip_search.inc

.control
* a trip point not bracketed by DOUT prints no figure, so the row fails
if found[0]
  let error_pct = trip[0]
  let secant_pct = (estimate - 1) * 100
  echo "error_pct = $&error_pct"
  let held_pct = (estimate_held - 1) * 100
  echo "secant_pct = $&secant_pct"
  echo "held_pct = $&held_pct"
  echo "x_fine_v = $&x_fine"
  echo "x_compare_v = $&x_compare"
else
  echo "no DOUT bracket"
end
.endc
.end
