Bounce transfer
===============

The bounce transfer is the shift of one bit's trip point, in % of Rref, that a single supply
edge causes, against the edge's position before an event of the bit. The plan budgets it by
window: 1.0% for an edge before PHF opens (the fine sample), 0.5% for one from the fine
sample to LAT, 1.5% for both (the design review, DR17 and DR18). The model adds the worst
of each window (the model page, "Bounce transfer").

Method
------

``make bounce-transfer`` runs ``benches/bounce_transfer.py`` for each window and polarity at
tt, slow and fast, through ``benches/sweeps.toml`` with the drawn sense cell, clamp, select
and latch extracted and the bias cell and the two control cells as schematics. Each point is
one ngspice run of ``benches/edge_search.inc`` on bit A of the two-bit fixture (column 0,
reference selected from the start, PHF opening at 75 ns and LAT rising at 125 ns):

- the quiet trip point is searched on DOUT once per window and polarity;
- an edge is a step of 100 mV on VDD and 50 mV on VSS in the opposite direction, each with
  a 0.5 ns edge through the package (0.5 Ohm, 200 pF on the die), centred on the quiet
  supplies and held to the end of the bit. "fall" is VDD falling while VSS rises;
- the grid places edges 1, 3 ... 15 ns before PHF opens, and 1, 3 ... 15, 19, 23 ... 47 ns
  before LAT (47 ns before LAT is 3 ns after PHF opens);
- the worst grid point of each window and polarity is refined by a golden-section search on
  the latch input over +-2 ns, down to 0.1 ns, and DOUT is searched at the position found.

Each DOUT search ends with a bracket of 0.1% of Rref. The results below come from one run of
``make bounce-transfer`` on the design of commit cc4bf8e, which took about 40 minutes on 8
cores; its part files are ``build/bounce/parts``, and ``build/bounce/CORNER.csv`` holds the
curves that the datasheet plots. No point of this run failed.

That design had 0.6 pF from X to VDD in the sense cell and the same on the latch's dummy
input, the first attempt of the design failures ("Trip point under single supply edges").
The capacitors were taken out afterwards, because the sign-off run of that tree failed the
bit-0 row and 7 slow threshold samples. The sweep has not been repeated on the design
without them; ``model/bounce_worst.toml``, which it wrote, still guides the model's
refinement, which runs on the design as it is at every corner of CI (the model page gives
its figures).

Worst shift of each window
--------------------------

Shifts are the trip point with the edge less the quiet trip point of the same run. "Where" is
the edge's start before the event; a refined position has two decimals. Where the refined
DOUT search came out smaller than the grid point, the grid point stands.

.. list-table::
   :header-rows: 1

   * - Window, polarity
     - tt
     - slow
     - fast
   * - before PHF opens, VDD falls
     - +2.67% at 1.94 ns
     - +4.42% at 5 ns
     - +2.74% at 1.19 ns
   * - before PHF opens, VDD rises
     - -2.95% at 1.52 ns
     - -4.09% at 9 ns
     - -2.74% at 1.08 ns
   * - before LAT, VDD falls
     - +1.86% at 48.59 ns
     - +3.93% at 48.64 ns
     - +1.65% at 47 ns
   * - before LAT, VDD rises
     - -1.58% at 48.14 ns
     - +2.48% at 0.04 ns
     - -1.76% at 47 ns
   * - worst before PHF plus worst before LAT
     - 4.81%
     - 8.35%
     - 4.50%
   * - quiet trip point
     - -0.16%
     - +0.56%
     - -0.06%

Against the plan's budget of 1.0% and 0.5%, the window before PHF is 2.7 to 4.4 times over
and the window before LAT 3.5 to 7.9 times. Their sum exceeds the 2.5% of margin that a part
at +-2.5% leaves a 0.95 or 1.05 Rref fuse at every corner, so the misread probability of the
specification is not met (``misread_probability`` in the pending list; the design failures,
"Trip point under single supply edges").

Shape of the curves
-------------------

The grid points (``build/bounce/CORNER.csv``, % of Rref, edge position in ns before the
event):

.. list-table::
   :header-rows: 1

   * - Window, polarity, corner
     - 1
     - 3
     - 5
     - 7
     - 9
     - 11
     - 13
     - 15
   * - PHF, fall, tt
     - +2.44
     - +2.58
     - +2.20
     - +1.78
     - +1.41
     - +1.13
     - +1.02
     - +0.88
   * - PHF, rise, tt
     - -2.82
     - -2.66
     - -2.23
     - -1.09
     - -1.53
     - -1.33
     - -1.18
     - -1.18
   * - PHF, fall, slow
     - +4.25
     - +4.32
     - +4.42
     - +4.33
     - +4.17
     - +3.94
     - +3.87
     - +3.60
   * - PHF, rise, slow
     - -2.50
     - -3.25
     - -3.75
     - -4.02
     - -4.09
     - -3.83
     - -3.37
     - -3.19
   * - PHF, fall, fast
     - +2.71
     - +2.03
     - +1.84
     - +1.10
     - +0.94
     - +0.76
     - +0.63
     - +0.54
   * - PHF, rise, fast
     - -2.53
     - -2.05
     - -2.29
     - -1.37
     - -1.15
     - -1.58
     - -1.16
     - -0.68
   * - LAT, fall, tt
     - +0.60
     - +0.42
     - +0.34
     - +0.45
     - +0.93
     - +1.00
     - +1.05
     - +1.09
   * - LAT, rise, tt
     - -0.51
     - -0.55
     - -0.27
     - -0.47
     - -0.56
     - -0.63
     - -0.99
     - -1.04
   * - LAT, fall, slow
     - +0.95
     - +1.30
     - +1.54
     - +1.63
     - +1.78
     - +1.88
     - +1.96
     - +2.02
   * - LAT, rise, slow
     - +2.26
     - +1.92
     - +1.55
     - +1.24
     - +0.87
     - +0.55
     - +0.30
     - +0.10
   * - LAT, fall, fast
     - +0.22
     - +0.16
     - +0.06
     - +0.25
     - +0.73
     - +0.80
     - +0.86
     - +0.90
   * - LAT, rise, fast
     - -0.64
     - -0.61
     - -0.69
     - -1.08
     - -0.45
     - -1.21
     - -0.67
     - -1.02

From 19 to 47 ns before LAT the shift at tt stays at +1.05 to +1.25% (fall) and -0.82 to
-1.38% (rise), at fast at +0.49 to +1.65% and -1.01 to -1.76%, and at slow it grows to
+3.77% (fall) and -1.74% (rise) at 47 ns.

Two effects can be told apart in these curves:

- Before PHF opens, at tt and fast, the shift is largest for an edge 1 to 3 ns before and
  decays to 0.5 to 1.2% at 15 ns: the fine memory stores what the edge leaves on X and in the
  loop's column current when it samples. At slow the curve is nearly flat at 3.2 to 4.4%,
  so there the edge's level, which the bit keeps through the fine sample and the compare
  while the coarse phase saw the other level, matters more than its timing.
- Before LAT, the shift is near a plateau of about 1.0 to 1.4% at tt and fast (single points
  from 0.5 to 1.8%) for every edge more than 9 ns before LAT: the memories store at one supply and compare at the other, 150
  mV of supply apart, and the trip point follows. An edge in the last 5 ns before LAT moves it
  less, since the hold still holds X when the edge arrives. At slow the dependence on the
  supply is larger (the threshold split and the crossings record the hold level's weak
  point at low supply), and it grows as the edge moves back towards PHF opening.

Some DOUT searches sit up to 0.7% off the smooth curve of their neighbours and of the latch
input's estimate (tt, PHF, rise, 7 ns: DOUT -1.09%, estimate -1.79%; fast, LAT, fall, 27 ns).
The run reports DOUT; the estimate is kept beside it in each part file.
