Split of the threshold's mean
=============================

The threshold error is the trip resistance against the measured Rref, in % of Rref. Its mean
over the mismatch run is systematic: it would be the same in every part. This page splits
the nominal sample's trip point into its terms, one line for each cause, so that each can be
traced to a block bench. The model of threshold error follows the same lines.

How each line is measured
-------------------------

The threshold bench (``benches/threshold.sp`` through ``benches/search.py``) searches the
trip point of bit B after a 0.5 Rref bit, and on the way prints three figures:

- ``held_pct``: where X balances against the replica's XR just before LAT, while the hold
  still holds both. It carries every term that sets the main memory's current against the
  fuse current and is not the same in the replica: the column wire, the S2I residual of the
  main pair against the replica's, the loop's settling, leakage and the hold levels.
- ``secant_pct``: the same balance at the strobe, after the hold has let go, so it adds the
  release and kickback of the hold switches.
- ``error_pct``: where DOUT changes, so it adds the latch's own offset and the DOUT bracket of
  0.1% of Rref (its mid-point is printed).

The lines inside the held balance come from the block benches and from arithmetic:

- Column wire: the 5 Ohm of fuse-column wire between the fuse pin, where the select senses,
  and the fuse body is outside the loop, so the trip point moves by -5 Ohm / Rref.
- S2I residual: ``sense_cell`` in ``signoff/haifuse_sense.toml`` measures the error of the held
  current against the stored one at the corner's reference current, for the main pair and
  the replica pair, and prints their difference (``pair_residual_pct``). A main pair that
  holds r% more than the replica trips at r% less resistance, so the line is minus that
  difference. The row of the sense cell is held to the main pair's own residual.
- Rest: the held balance less the two lines above. It holds the hold levels against X's and
  XR's fine-phase voltages (the memories' output conductance turns a step into current), the
  loop's settling at LAT and the change of leakage between the two halves of a bit. The
  column bench (``signoff/haifuse_column.toml``) puts SNS at LAT 1.1, -20.6 and 2.6 uV from
  its final level at tt, slow and fast, at most 0.01% of VREF, and the off-select leakage is
  the same in both halves, so the rest is mostly the hold levels.

Split of the nominal sample
---------------------------

The figures come from ``make threshold-split`` (the threshold bench on the nominal sample) on
commit 1159047, the residuals from ``signoff run signoff/haifuse_sense.toml`` and Rref from
the same runs, all with the drawn clamp, select, sense cell and latch extracted and the bias
cell and the control cells as schematics. The circuits of this commit are those of 1159047
but for the select cell's layout, whose F plate ends 0.045 um shorter beside the sense line's
plate. This page was not run again for it; the model bench's transistor side, the same search
on the nominal sample, puts the trip point at -0.22, -0.19 and -0.13% in the CI run of commit
90b7880, one bracket of 0.1% above the table's last line at tt and equal at slow and fast.

.. list-table::
   :header-rows: 1

   * - Line (% of Rref)
     - tt
     - slow
     - fast
   * - Rref at the corner (Ohm)
     - 1999.9
     - 2177.8
     - 1836.4
   * - Column wire, -5 Ohm / Rref
     - -0.25
     - -0.23
     - -0.27
   * - S2I residual, minus ``sense_cell.pair_residual_pct``
     - +0.00
     - +0.00
     - +0.00
   * - Rest: hold levels against X and XR, loop settling, leakage
     - +0.03
     - +0.12
     - +0.02
   * - Held balance, ``held_pct``
     - -0.22
     - -0.11
     - -0.25
   * - Release and kickback of the hold, ``secant_pct`` less ``held_pct``
     - -0.00
     - -0.08
     - +0.01
   * - Latch offset and bracket, ``error_pct`` less ``secant_pct``
     - -0.10
     - 0.00
     - +0.10
   * - Trip point, ``error_pct``
     - -0.32
     - -0.19
     - -0.13
   * - X in the fine phase and in the compare phase (V)
     - 0.677, 0.688
     - 0.524, 0.562
     - 0.835, 0.835

The mean of the mismatch run (30 samples a corner) is in the README's table; it differs from
the nominal sample by the spread's own sampling error.

The term that was removed
-------------------------

In the landed design before this split, the release of the hold was the largest term,
+0.35 to +0.6% of Rref. Its transmission gate (2 um nmos, 4 um pmos) left about 1.3 fC on each
side when it opened at LAT. X lost that charge through the memories and the clamp within the
strobe delay, and the dummy input of that design kept it (``doc/failures.rst``, "Offset from
the release of the latch's hold"). The pmos is now 2.4 um, which balances the two devices'
charge over the X range, and the line is now -0.08 to +0.01%.

On the single-ended design the largest line at slow was the rest, +0.43%, because the hold
level is a copy of the fine memory at the VBF current and not the voltage that X had when
PHF opened, and the memories' output conductance turned the difference into current. The
replica is held by its own copy of the same level and takes the same step, so the rest is
now +0.03 to +0.12%, with X still 38 mV higher in the compare phase than in the fine phase at
slow. At the headroom crossing the nominal sample now trips at -0.18% of Rref, where it
tripped at +2.11% before (``doc/crossings.rst``).

Accuracy of the DOUT search
---------------------------

The last line, ``error_pct`` less ``secant_pct``, is partly numerical. The threshold deck of the
nominal sample at tt was run again with other simulator tolerances, all by gear, which is the
method that the sign-off run of this sample fell back to after its trapezoidal run collapsed
(copies of the deck with the sign-off header changed, not committed, on the single-ended
design of commit af14223):

.. list-table::
   :header-rows: 1

   * - Tolerances
     - ``error_pct``
     - ``secant_pct``
   * - reltol 1e-4, maximum step 0.5 ns (the sign-off tolerances)
     - +0.168
     - -0.132
   * - maximum step 0.25 ns, 1 ns or 2 ns
     - +0.067 to +0.068
     - -0.133 to -0.132
   * - reltol 2e-5
     - +0.069
     - -0.131
   * - reltol 5e-5
     - -0.032
     - -0.132
   * - reltol 2e-4
     - +0.268
     - -0.132

The latch input's secant moves by 0.002% of Rref while the DOUT trip point moves in whole
brackets of 0.1%. At tt the latch input moves by about 0.9 mV for 0.1% of Rref (the model's
``mv_per_ua``), so a probe near the trip point strobes a few hundred uV or less, and the
integration error of the strobe and the regeneration then decides its bracket. A DOUT figure is therefore good to about one bracket either way, and a
difference of two DOUT figures to about two. The same accuracy holds for the first-bit row
and the model's agreement, whose transistor side is this search; both run at the sign-off
tolerances.

The recovery deck sets reltol 2e-5 with a ``.option`` card after the sign-off header. Its four
searches differ only in the bit before the searched one, and at 1e-4 their DOUT trip points
spread over 0.30% of Rref at tt, as much as the row's limit. The deck was run at tt on the
extracted cells of commit 9d0d6fc, once by ``signoff sim signoff/haifuse.toml recovery --corner
tt`` (1e-4) and three times as copies with the header's reltol changed (not committed); the
trip points are in % of Rref, in brackets of 0.05%, and the shift is the largest distance from
the first case plus one bracket:

.. list-table::
   :header-rows: 1

   * - reltol
     - after 0.5 Rref
     - after an open fuse
     - after a shorted fuse
     - after 3 Rref
     - ``recovery_shift_pct``
   * - 1e-4
     - +0.076
     - -0.224
     - -0.224
     - -0.224
     - 0.35
   * - 5e-5
     - -0.169
     - -0.169
     - -0.069
     - -0.069
     - 0.15
   * - 2e-5
     - -0.119
     - -0.119
     - -0.119
     - -0.119
     - 0.05
   * - 1e-5
     - -0.120
     - -0.120
     - -0.120
     - -0.120
     - 0.05

With the card in the deck, ``signoff sim signoff/haifuse.toml recovery`` gave the 2e-5 figures
above again at tt and took 2 to 3 minutes at each corner, no longer than the run at 1e-4.

The searches continue each transient from a run that was saved before the searched column is
selected (``doc/run_time.rst``), and such a transient takes a slightly different step sequence
from one run from time 0. On the same ten mismatch samples at each corner, with schematic
cells, ``secant_pct`` moved by at most 0.006% and ``held_pct`` by at most 0.0004%, and
``error_pct`` moved by one bracket in two samples at tt, two at fast and none at slow. The
mean and 3 sigma of the ten samples moved by less than a bracket:

.. list-table::
   :header-rows: 1

   * - ``error_pct``, ten samples
     - tt
     - slow
     - fast
   * - from time 0, mean and 3 sigma
     - -0.246, 0.433
     - -0.250, 0.425
     - -0.221, 0.455
   * - from the saved run, mean and 3 sigma
     - -0.268, 0.401
     - -0.250, 0.428
     - -0.220, 0.473

The two kinds of search differ by as much as two decks do. Before this change the threshold
deck put the nominal sample's trip point at -0.325% at tt and the recovery deck put the same
trip point, after the same 0.5 Rref bit, at -0.175%, because the two decks probe different
resistances on the way. Both now find -0.322%.
