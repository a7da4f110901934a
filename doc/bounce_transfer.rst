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

The shift of a point is the estimate less the quiet estimate. The DOUT search at the refined
point is a check. On the extracted latch DOUT does not change once at the trip point but
decides erratically within about 2 mV of X - XR (0.2% of Rref) of balance, and the cause has
not been probed. At tt with no edge, the fuse stepped by 0.03% of Rref read

.. list-table::
   :header-rows: 1

   * - X - XR at the strobe (mV)
     - -1.60 to +0.98
     - +1.30
     - +1.62
     - +2.27
   * - DOUT
     - 0
     - 1
     - 0
     - 0

so a DOUT search lands anywhere in that band, and a DOUT shift, the difference of two such
searches, can be off by twice as much. The latch input has no such band and follows the fuse
linearly (0.32 mV per 0.03% above), so the shift is taken from it. The difference between
the two is a property of the threshold, which the threshold bench measures on DOUT, not of
the bounce transfer.

The grid positions of each corner, the summed shift of each corner and the spread of the
summed shift over the seeded samples are written to ``model/bounce_worst.toml`` by
``benches/bounce_transfer.py collect``. The model repeats the four refinements around those
positions at every corner, and adds three times the spread to the summed shift (DR27).
``build/bounce/CORNER.csv`` holds the curves that the datasheet plots.
