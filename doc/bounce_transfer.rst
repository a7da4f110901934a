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

An edge from LAT rising to the latch's decision meets the hold as it lets go of X and XR, the
integration of X - XR and the regeneration. It can shift the trip point there too, and it can
also hold up the decision. The sequencer captures DOUT on the rising clock edge one low phase
after LAT, so a decision after that edge is a misread. The model therefore reads a third
window, after LAT, on DOUT at the capture as well as on the latch input (below, "Window
after LAT").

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
decides a fuse step near that balance the wrong way. On the design before the longer strobe
delay (commit 7a6fc0f), at tt with no edge, fuse steps of 0.03 to 0.05% of Rref read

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

so the balance lay near +2.7 mV (0.25% of Rref), and one decision of 18 fell on the wrong
side of it. That scan was not repeated on this design. A DOUT shift is the difference of two
searches, each good to a bracket and open to such a stray decision, and it also carries any
change of the latch's balance with the supply. At the refined points of this design DOUT and
the estimate differ by 0 to 0.2% (results below). The latch input follows the fuse linearly,
so the shift is taken from it, and the latch's balance stays with the threshold, which the
threshold bench measures on DOUT.

Every transient of one run continues from a run saved 1 ns before the column is selected or
before the run's earliest edge, whichever comes first (``doc/run_time.rst``, "Model"), except
the quiet run's two slope transients, which run from time 0.

The grid positions of each corner, the summed shift of each corner and the spread of the
summed shift over the seeded samples are written to ``model/bounce_worst.toml`` by
``benches/bounce_transfer.py collect``. The model repeats the four refinements around those
positions at every corner, and adds three times the spread to the summed shift (DR27).
``build/bounce/CORNER.csv`` holds the curves that the datasheet plots.

Results
-------

From one run of ``make bounce-transfer`` on the tree of commit 1159047, the design with the
longer strobe delay (the latch integrates for 2.4 to 4 ns), with the drawn sense cell, latch,
clamp and select extracted and the bias cell and the two control cells as schematics. Its
tables are ``build/bounce/*.txt``, ``build/bounce/CORNER.csv`` and ``model/bounce_worst.toml``.
No point failed. Shifts are in % of Rref, read on the latch input; "where" is the edge's
start before the event, and DOUT is the check at that point.

.. list-table::
   :header-rows: 1

   * - Window, polarity
     - tt
     - slow
     - fast
   * - before PHF opens, VDD falls
     - -0.119 at 5.25 ns (DOUT +0.08)
     - -0.182 at 9.61 ns (DOUT -0.08)
     - -0.112 at 4.39 ns (DOUT -0.11)
   * - before PHF opens, VDD rises
     - -0.156 at 1.31 ns (DOUT -0.06)
     - -0.098 at 1.42 ns (DOUT -0.10)
     - -0.175 at 1.19 ns (DOUT -0.28)
   * - before LAT, VDD falls
     - +0.204 at 1.15 ns (DOUT +0.30)
     - +0.129 at 0.54 ns (DOUT +0.23)
     - +0.195 at 1.21 ns (DOUT +0.19)
   * - before LAT, VDD rises
     - -0.305 at 1.15 ns (DOUT -0.10)
     - -0.219 at 1.81 ns (DOUT -0.12)
     - -0.288 at 1.21 ns (DOUT -0.29)
   * - worst before PHF plus worst before LAT
     - 0.461
     - 0.401
     - 0.463
   * - quiet estimate, quiet DOUT trip point
     - -0.22, -0.22
     - -0.18, -0.18
     - -0.23, -0.03

Each window stays within its budget of 0.4% at every corner, by at least 0.095%, and both
together within 0.8%. The summed shift is largest at fast, which is therefore the corner of
the seeded samples. Against the single-ended path of commit cc4bf8e (2.7 to 4.4% before PHF
opens and 1.6 to 3.9% before LAT) the replica leaves 0.16 to 0.18% and 0.22 to 0.30%.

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
     - +0.01
     - -0.05
     - -0.12
     - -0.11
     - -0.08
     - -0.07
     - -0.05
     - -0.05
   * - PHF, fall, slow
     - -0.06
     - -0.08
     - -0.12
     - -0.16
     - -0.18
     - -0.18
     - -0.16
     - -0.13
   * - PHF, fall, fast
     - +0.04
     - -0.08
     - -0.11
     - -0.09
     - -0.07
     - -0.06
     - -0.05
     - -0.05
   * - PHF, rise, tt
     - -0.14
     - +0.01
     - +0.05
     - +0.03
     - +0.01
     - -0.00
     - -0.01
     - -0.02
   * - PHF, rise, slow
     - -0.10
     - -0.08
     - -0.03
     - -0.00
     - +0.01
     - +0.01
     - -0.00
     - -0.02
   * - PHF, rise, fast
     - -0.17
     - +0.02
     - +0.04
     - +0.02
     - +0.00
     - -0.01
     - -0.01
     - -0.02
   * - LAT, fall, tt
     - +0.20
     - +0.08
     - +0.02
     - -0.00
     - -0.02
     - -0.03
     - -0.04
     - -0.04
   * - LAT, fall, slow
     - +0.12
     - +0.07
     - +0.02
     - -0.02
     - -0.04
     - -0.06
     - -0.07
     - -0.08
   * - LAT, fall, fast
     - +0.19
     - +0.08
     - +0.02
     - -0.00
     - -0.02
     - -0.03
     - -0.04
     - -0.04
   * - LAT, rise, tt
     - -0.30
     - -0.13
     - -0.09
     - -0.06
     - -0.05
     - -0.04
     - -0.03
     - -0.03
   * - LAT, rise, slow
     - -0.20
     - -0.20
     - -0.15
     - -0.12
     - -0.10
     - -0.08
     - -0.06
     - -0.05
   * - LAT, rise, fast
     - -0.28
     - -0.15
     - -0.09
     - -0.06
     - -0.04
     - -0.03
     - -0.03
     - -0.03

From 19 to 47 ns before LAT the shift stays between -0.083 and -0.078% at slow (fall), -0.057
and -0.036% (slow, rise), and within 0.051% of zero at tt and fast.

Shape of the curves
-------------------

Before PHF opens the shift is at most 0.18%. At tt and fast it peaks for an edge 1.2 to 1.3
ns before PHF opens (VDD rising) or 4.4 to 5.3 ns before it (VDD falling), where the
single-ended path stored several percent, and at slow the falling edge peaks 9 to 11 ns
before. Before LAT every corner shows one peak, 0.5 to 1.8 ns before LAT, of opposite sign
for the two polarities, which decays within about 5 ns at tt and fast and more slowly at slow.

A probe of that peak on the design before the longer strobe delay (bit A at tt on the
extracted cells, the fuse at Rref, one edge 1.35 ns before LAT, each node against a quiet run
of the same deck, a scratch deck that is not committed) found X - XR moved by -3.7 mV (VDD
falling) and +3.8 mV (VDD rising) at the strobe, about 0.35% of Rref. Of that, the two hold
levels h and hr moved apart by only +0.4 and -0.5 mV. X - XR was 3.5 mV and -3.3 mV off during
the edge, within 0.7 and 0.2 mV when the hold opened, and gathered the rest in the 1.3 ns from
the hold's release to the strobe, so the difference is current that reaches X and XR
unequally after the edge, not a level that the holds store. With the longer integration the
peak before LAT is 0.20 to 0.30% at tt and fast against 0.24 to 0.39% before. The probe was
not repeated.

The supply's level, which the single-ended path stored as a plateau of 1 to 2% before LAT,
is down to 0.02 to 0.08%.

Seeded samples
--------------

The three samples at fast, the corner with the largest summed shift, each refined around
the grid positions of fast (``build/bounce/bounce_sample_3N.fast.txt`` and
``build/bounce/mismatch``):

.. list-table::
   :header-rows: 1

   * - Seed
     - before PHF opens (fall, rise)
     - before LAT (fall, rise)
     - summed
     - quiet DOUT trip point
   * - nominal
     - -0.112, -0.175
     - +0.195, -0.288
     - 0.463
     - -0.03
   * - 31
     - -0.118, -0.228
     - +0.160, -0.248
     - 0.476
     - -0.16
   * - 32
     - -0.120, -0.170
     - +0.205, -0.294
     - 0.463
     - -0.16
   * - 33
     - -0.162, -0.147
     - +0.225, -0.313
     - 0.475
     - -0.13

The spread (sample standard deviation) of the summed shift is 0.0070%, so the model adds
0.021% for three sigma. Every window of every sample stays within its budget of 0.4%. Three
samples give only a rough spread, whose 95% confidence interval runs from 0.5 to 6.3 times the
figure.

Window after LAT
----------------

The model reads the window after LAT itself, at every corner, with
``benches/decision_edges.inc`` on bit A of the two-bit fixture. Its edges are those of the
other windows (100 mV on VDD and 50 mV on VSS, centred on the quiet supplies). They begin
from 2 ns before LAT rises, while the hold is still closing, every 0.5 ns up to 2 ns after
LAT and every 1 ns from there to 10 ns, then at 12 and 15 ns. Each fuse and polarity stops
after the first edge that begins more than 0.5 ns after its own run's decision, because a
latch that has regenerated holds its state through a step of the supply.

Three fuses are read: 2.5% of Rref below and above the quiet DOUT trip point of the model's
quiet bounce run, as the model places the marginal fuses under a threshold at -2.5% and
+2.5%, and an open fuse of 500 Rref, which drives X to the rail. Each is read quiet, once
with the supply held at its level before each polarity's edge, and under each edge. Every
run gives:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - decision
     - OA and OB of the latch apart by half the die supply, from LAT crossing half the die
       supply at the cell
   * - DOUT at the capture
     - at 148 ns, 22.7 ns after LAT crosses half the supply (125.3 ns). In the read bench at
       slow LAT crosses half the supply at the pin 2.35 ns after the falling clock edge, so
       the capture follows it by 22.65 ns. DOUT is right above 80% of the die supply for a 1
       and below 20% for a 0, the levels at which the reads take the word.
   * - latch input
     - X - XR at the strobe

A run whose latch decides after the capture, or whose DOUT at the capture is wrong or
between 20% and 80% of the supply, is a misread, and the model then prints
``misread_log10 = 0`` with the fuse and the edge. The trip point of an edge is where the
latch input crosses zero between the two marginal fuses under that edge, and its shift is
taken against the same crossing of the quiet runs. A strobe that the edge moves changes the
slope of X - XR against the fuse, which the crossing leaves out, while an estimate from one
fuse 2.5% away from the trip point would take it for a shift. An edge that begins before LAT
or from LAT to the strobe is counted with the window before LAT, which in the plan runs from
the fine sample through the latch's aperture, and one from the strobe on, which the latch
input does not see, is judged on the decision and DOUT alone.

The deck saves one run for each polarity, and one with the quiet supplies, 1 ns before the
column is selected. Each fuse continues from it, to the capture when quiet, else to 1 ns
before the earliest edge, where it is saved again and goes on to the capture as the run at
the level before the edge. Every edge continues from that second save (``doc/run_time.rst``,
"Model").

The model's runs in ``.ci/run`` on a clean clone of commit 3ea0ca2, with the drawn latch
(its pmos input pair) extracted, read every fuse of the window right at tt, slow and fast. The
latest decision under an edge was 6.75, 9.99 and 4.52 ns after LAT, at least 12.7 ns before
the capture, and the worst shift of an edge from LAT to the strobe was 0.441, 0.177 and
0.436% of Rref (the model page has the table). At slow the window's edges before LAT gave the
worst shift before LAT, -0.241% for VDD rising 1.0 ns before LAT, against the refinement around
the stored grid position. An edge moves the decision mostly through the strobe, whose delay
follows the supply.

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
