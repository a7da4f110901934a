Bounce transfer
===============

The bounce transfer is the shift of one bit's trip point, in % of Rref, that a single supply
edge causes, against the edge's position before an event of the bit. The latch compares X
against XR, the drain of the replica pair, which stores and compares in the same phases on
its own loop and never switches. Whatever an edge does to the column current, to X through
its capacitance and to the memories' drain voltage reaches both drains, so the latch input
X - XR carries only the difference between the two paths. The plan budgets 0.4% of Rref for
an edge in the 15 ns before PHF opens (the fine sample), 0.4% for one from the fine sample to
LAT, and 0.8% for both together, since an aggressor can place one edge in each window of a
bit. The model adds the worst of each window (the model page, "Bounce transfer").

Method
------

``make bounce-transfer`` runs ``benches/bounce_transfer.py`` for each window and polarity at
tt, slow and fast through ``benches/sweeps.toml``, and then three seeded mismatch samples at
the corner with the largest summed shift. ``JOBS`` sets how many runs go at once (default 8),
and ``BOUNCE_FLAGS=--schematic`` runs the schematics in place of the extracted cells. Every
run is ``benches/edge_search.inc`` on bit A of the two-bit fixture (column 0, reference
selected from the start, PHF opening at 75 ns and LAT rising at 125 ns):

- An edge is a step of 100 mV on VDD and 50 mV on VSS in the opposite direction, each with
  a 0.5 ns edge through the package (0.5 Ohm, 200 pF on the die), centred on the quiet
  supplies and held to the end of the bit. "fall" is VDD falling while VSS rises.
- The quiet run finds the slope of X - XR at the strobe against the fuse (0.98 and 1.02
  Rref), the fuse at which X - XR is zero (the quiet estimate) and the quiet trip point on
  DOUT, to a bracket of 0.1% of Rref.
- The grid places edges 1, 3 ... 15 ns before PHF opens, and 1, 3 ... 15, 19, 23 ... 47 ns
  before LAT (47 ns before LAT is 3 ns after PHF opens). Each grid point is read on the
  latch input: X - XR at the strobe with the fuse at the quiet estimate, over the quiet
  slope, one transient stopped just after the strobe.
- The worst grid point of each window and polarity is refined by a golden-section search on
  the same estimate over +-2 ns, down to 0.1 ns, and the trip point is searched on DOUT at
  the position found.
- A seeded sample (seeds 31, 32 and 33, the kit's mismatch sections) gets its own quiet run
  and the four refinements around the grid positions of its corner.

The shift of a point is the estimate less the quiet estimate, and the DOUT search at the
refined point is a check. The two differ for two reasons. DOUT changes where X - XR at the
strobe reaches the latch's own balance, not zero, and the extracted latch now and then
decides a fuse step near that balance the wrong way. At tt with no edge, fuse steps of
0.03 to 0.05% of Rref read

.. list-table::
   :header-rows: 1

   * - X - XR at the strobe (mV)
     - -1.60 to +0.98
     - +1.30
     - +1.62 to +2.48
     - +2.91 to +4.83
   * - DOUT
     - 0
     - 1
     - 0
     - 1

so the balance lies near +2.7 mV (0.25% of Rref), and one decision of 18 fell on the wrong
side of it. A DOUT shift is the difference of two searches, each good to a bracket and open
to such a stray decision, and it also carries any change of the latch's balance with the
supply. At the refined points DOUT and the estimate differ by 0 to 0.3% (results below). The
latch input follows the fuse linearly (0.43 mV per 0.04% above), so the shift is taken from
it, and the latch's balance stays with the threshold, which the threshold bench measures on
DOUT.

The grid positions of each corner, the summed shift of each corner and the spread of the
summed shift over the seeded samples are written to ``model/bounce_worst.toml`` by
``benches/bounce_transfer.py collect``. The model repeats the four refinements around those
positions at every corner, and adds three times the spread to the summed shift (DR27).
``build/bounce/CORNER.csv`` holds the curves that the datasheet plots.

Results
-------

From one run of ``make bounce-transfer JOBS=3`` on the tree of commit 7a6fc0f, with the drawn
sense cell, latch, clamp and select extracted and the bias cell and the two control cells as
schematics. The corner runs took 21 minutes on three cores and the three seeded samples
8 minutes more. No point failed. Shifts are in % of Rref, read on the latch
input; "where" is the edge's start before the event, and DOUT is the check at that point.

.. list-table::
   :header-rows: 1

   * - Window, polarity
     - tt
     - slow
     - fast
   * - before PHF opens, VDD falls
     - -0.125 at 5.25 ns (DOUT -0.12)
     - -0.223 at 10.03 ns (DOUT -0.12)
     - -0.108 at 4.30 ns (DOUT -0.21)
   * - before PHF opens, VDD rises
     - -0.130 at 1.35 ns (DOUT -0.23)
     - -0.080 at 1.31 ns (DOUT -0.08)
     - -0.175 at 1.19 ns (DOUT -0.47)
   * - before LAT, VDD falls
     - +0.323 at 1.42 ns (DOUT +0.32)
     - +0.207 at 1.56 ns (DOUT +0.31)
     - +0.238 at 1.48 ns (DOUT +0.14)
   * - before LAT, VDD rises
     - -0.392 at 1.35 ns (DOUT -0.49)
     - -0.248 at 2.17 ns (DOUT -0.15)
     - -0.320 at 1.46 ns (DOUT -0.42)
   * - worst before PHF plus worst before LAT
     - 0.522
     - 0.471
     - 0.494
   * - quiet estimate, quiet DOUT trip point
     - -0.22, -0.02
     - -0.17, -0.17
     - -0.24, +0.26

Each window stays within its budget of 0.4% at every corner, the window before LAT at tt by
0.008%, and both together within 0.8%. Against the single-ended path of commit cc4bf8e
(2.7 to 4.4% before PHF opens and 1.6 to 3.9% before LAT) the replica cancels 94 to 96% of
the shift before PHF opens and 79 to 94% of that before LAT.

Grid points, latch input in % of Rref, edge position in ns before the event:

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
     - +0.00
     - -0.05
     - -0.12
     - -0.11
     - -0.09
     - -0.07
     - -0.06
     - -0.05
   * - PHF, fall, slow
     - -0.08
     - -0.10
     - -0.14
     - -0.19
     - -0.22
     - -0.22
     - -0.20
     - -0.18
   * - PHF, fall, fast
     - +0.05
     - -0.07
     - -0.10
     - -0.09
     - -0.07
     - -0.06
     - -0.05
     - -0.05
   * - PHF, rise, tt
     - -0.11
     - +0.02
     - +0.06
     - +0.03
     - +0.02
     - +0.00
     - -0.00
     - -0.01
   * - PHF, rise, slow
     - -0.08
     - -0.06
     - -0.02
     - +0.00
     - +0.01
     - +0.00
     - -0.01
     - -0.02
   * - PHF, rise, fast
     - -0.17
     - +0.03
     - +0.04
     - +0.02
     - +0.01
     - -0.00
     - -0.01
     - -0.02
   * - LAT, fall, tt
     - +0.28
     - +0.13
     - +0.05
     - +0.02
     - -0.01
     - -0.03
     - -0.03
     - -0.04
   * - LAT, fall, slow
     - +0.20
     - +0.17
     - +0.08
     - +0.01
     - -0.03
     - -0.06
     - -0.07
     - -0.08
   * - LAT, fall, fast
     - +0.17
     - +0.11
     - +0.05
     - +0.01
     - -0.01
     - -0.02
     - -0.03
     - -0.04
   * - LAT, rise, tt
     - -0.33
     - -0.15
     - -0.10
     - -0.07
     - -0.05
     - -0.03
     - -0.03
     - -0.02
   * - LAT, rise, slow
     - -0.17
     - -0.23
     - -0.18
     - -0.14
     - -0.12
     - -0.10
     - -0.08
     - -0.06
   * - LAT, rise, fast
     - -0.22
     - -0.18
     - -0.11
     - -0.07
     - -0.05
     - -0.04
     - -0.03
     - -0.02

From 19 to 47 ns before LAT the shift stays between -0.10 and -0.09% at slow (fall), -0.06
and -0.04% (slow, rise), and within 0.06% of zero at tt and fast.

Shape of the curves
-------------------

Before PHF opens the shift is at most 0.22%, and at tt and fast it peaks for an edge 1 to
1.4 ns before PHF opens or 4 to 5 ns before it, where the single-ended path stored several
percent. Before LAT every corner shows one peak, 1.3 to 2.2 ns before LAT, of opposite sign
for the two polarities, which decays within about 5 ns.

A probe of that peak (bit A at tt on the extracted cells, the fuse at Rref, one edge 1.35 ns
before LAT, each node against a quiet run of the same deck, a scratch deck that is not
committed) found X - XR moved by -3.7 mV (VDD falling) and +3.8 mV (VDD rising) at the
strobe, about 0.35% of Rref. Of that, the two hold levels h and hr moved apart by only +0.4
and -0.5 mV. X - XR was 3.5 mV and -3.3 mV off during the edge, within 0.7 and 0.2 mV when
the hold opened, and gathered the rest in the 1.3 ns from the hold's release to the strobe,
so the difference is current that reaches X and XR unequally after the edge, not a level
that the holds store. The currents of the two columns and of the two memory pairs still
differed from their quiet values by up to 0.5 uA at the release, and the probe did not tell
the paths apart further.

The supply's level, which the single-ended path stored as a plateau of 1 to
2% before LAT, is down to 0.01 to 0.10%.

Seeded samples
--------------

The three samples at tt, the corner with the largest summed shift, each refined around the
grid positions of tt:

.. list-table::
   :header-rows: 1

   * - Seed
     - before PHF opens (fall, rise)
     - before LAT (fall, rise)
     - summed
     - quiet DOUT trip point
   * - nominal
     - -0.125, -0.130
     - +0.323, -0.392
     - 0.522
     - -0.02
   * - 31
     - -0.053, -0.238
     - +0.234, -0.317
     - 0.555
     - -0.02
   * - 32
     - -0.126, -0.121
     - +0.287, -0.372
     - 0.497
     - -0.02
   * - 33
     - -0.110, -0.157
     - +0.364, -0.413
     - 0.570
     - -0.27

The spread (sample standard deviation) of the summed shift is 0.039%, so the model adds
0.116% for three sigma. Seed 33 takes the window before LAT to 0.413%, over its budget of
0.4%. Three samples give only a rough spread, whose 95% confidence interval runs from 0.5 to
6.3 times the figure.

Reads under square aggressors
-----------------------------

``make bounce-sweep`` reads a run of nine bits (0.5, 0.95, 1.05, 3, 0.95, 1.05 Rref, an open
fuse of 500 Rref, 0.95 and 1.05 Rref) under the specification's bounce as a square aggressor,
100 mV on VDD and 50 mV on VSS in opposite directions with 0.5 ns edges. Each half period is
run at eight delays spread over one period, so that the aggressor's edges fall at every phase
of the bits, and each bit is read on DOUT at its capture. The half periods of 8.03, 16.01,
31.7, 50.3 and 79.9 ns are chosen off the bit's 150 ns, so that the edges walk through the
bits. The configuration is ``benches/sweeps.toml``.

The run of commit 1159047 (the 360 fF strobe delay), with the clamp, select, sense cell and
latch extracted and the bias and control cells as schematics, read every bit right: 72 reads
in each of the 15 runs, no misread at tt, slow or fast. A transient whose time step collapsed
was run once more by the trapezoidal rule inside the deck (``retries`` 1 in the five tt runs
and in the 50.3 ns run at fast). The 31.7 ns run at tt had first stopped on such a collapse
and was repeated after that rerun went in (commit 17952de).
