haifuse loop recovery threshold search
* The trip point of bit B is searched after bit A reads 0.5 Rref, an open fuse (500 Rref, about
* 1 MOhm), a shorted fuse (0.005 Rref, about 10 Ohm) and 3 Rref, and bit A's own DOUT is checked
* in every transient. The loop rails during bit A and must settle again in bit B's coarse phase,
* so any change of the trip point against the first case is the recovery error. Note that
* 0.5 Rref rails the loop as well (X collapses in bit A), so the first case is not a settled
* baseline.
.include $ROOT/benches/fixture_twobit.inc
* reltol 2e-5, tighter than the sign-off header's 1e-4, which this card follows: a probe near
* the trip point strobes a few hundred uV, and at 1e-4 the integration error decides its DOUT
* bracket, so that the four trip points at tt spread over 0.30% of Rref; at 2e-5 they agree, and
* with 1e-5 to 0.001% (Split of the threshold's mean, "Accuracy of the DOUT search").
.option reltol=2e-5

.control
let cases = 4
let bracket = 0.0005
let rref_at = 0
let first_select = 100e-9
compose search_column values 1 1 1 1
compose slot0 values 150e-9 150e-9 150e-9 150e-9
compose other_fuse values 0.5 500 0.005 3
compose other_dout values 0 1 0 1
.endc

.include $ROOT/benches/trip_search.inc

.control
* a case without a bracket prints no shift, so the row fails
if found[0]
  let value = trip[0]
  echo "trip_pct_after_half = $&value"
end
if found[1]
  let value = trip[1]
  echo "trip_pct_after_open = $&value"
end
if found[2]
  let value = trip[2]
  echo "trip_pct_after_short = $&value"
end
if found[3]
  let value = trip[3]
  echo "trip_pct_after_3x = $&value"
end
let before_bit_errors = other_errors[0] + other_errors[1] + other_errors[2] + other_errors[3]
echo "before_bit_errors = $&before_bit_errors"
if found[0] and found[1] and found[2] and found[3]
  * the largest shift that the brackets allow, their mid-points' distance plus one width
  let recovery_shift_pct = 0
  let index = 1
  while index lt cases
    let shift = abs(trip[index] - trip[0]) + bracket * 100
    if shift gt recovery_shift_pct
      let recovery_shift_pct = shift
    end
    let index = index + 1
  end
  echo "recovery_shift_pct = $&recovery_shift_pct"
else
  echo "recovery shift not given, a search found no DOUT bracket"
end
.endc
.end
