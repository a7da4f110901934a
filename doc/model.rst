Model of threshold error and misread probability
================================================

``model/haifuse_model.py`` is the sign-off bench ``model``. At each corner it runs its own
block simulations through the corner's sign-off header and netlist, with the drawn cells
extracted, and combines them in the equations below. It reads no other bench's results. Every
figure that it prints comes from the model; the one transistor figure that it prints
(``transistors_pct``) is the threshold bench's search, run by the model for the comparison.

Nominal threshold error
-----------------------

The nominal threshold error is the sum of one term for each line of the systematic split in
the threshold split (see that page), each from a block run at the corner. Terms are in % of
Rref; a positive term moves the trip resistance up.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Term
     - Block run
     - Equation
   * - column wire
     - Rref from the operating point of ``model/latch_offset.sp``
     - -5 Ohm / Rref, the wire between the sensed fuse pin and the fuse body
   * - S2I residual
     - ``model/latch_offset.sp``: the reference selected in every phase, held against stored
       current in the memory's drain at the corner's reference current
     - -residual
   * - latch reset at the fine sample
     - ``model/reset_kick.sp``: two bits on the reference, the second stored while the latch
       is still regenerated after a 0 and reset as PHF opens
     - -(residual of the second bit - residual of the first)
   * - latch (hold release, kickback, offset)
     - ``model/latch_offset.sp``: the error current into X at which DOUT changes, found by
       bisection, plus the memory's residual in the same run
     - offset current / stored current
   * - loop settling at LAT
     - ``benches/column.sp``: SNS at LAT less its value at the end of the slot, after the
       switch-over to a 0.95 Rref fuse
     - dV(SNS) / VREF
   * - leakage change
     - ``model/leakage.sp``: operating points with the reference and with a column selected;
       the current in the off select's resistor
     - (reference leakage - column leakage) / reference current

``agreement_pct`` is the distance between this sum and the trip point that the threshold
bench's search (``benches/threshold.sp``) finds on the transistors at the same corner, on
the nominal sample.

Random terms and noise
----------------------

The latch's input-referred offset is estimated from its device sizes and the kit's mismatch
coefficients (3.9 mV um for nmos, 2.2 mV um for pmos): the input pair (4 um by 0.5 um) and
the difference of the two hold levels, each a pmos diode pair (12 um by 0.5 um) fed by an
nmos mirror pair (8 um by 2 um), in quadrature, 2.89 mV. It is referred to current through the
latch input's slope at the strobe (X less its dummy per uA of error current, from
``model/latch_offset.sp``). At tt the estimate is checked against six seeded mismatch samples
of ``model/latch_offset.sp`` (seeds 11 to 16), whose latch offset is the balance plus the
sample's own residual, so the memory's mismatch is taken out. The random offset does not
enter the misread probability, because the threshold of the part in that row is placed at
+-2.5% and already carries it.

Noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its
devices are silent in transient. ``model/noise.sp`` holds each phase at an operating point:

- fine phase (reference selected, fine memory a diode): the noise voltage of X integrated from
  1 MHz to 10 GHz, times X's conductance at 1 MHz, is the current that the fine memory stores;
- compare phase (a column selected, X held by the latch's hold): the noise voltage of X over
  X's impedance is the short-circuit noise current, integrated from 1 MHz to 250 MHz, the
  bandwidth of a 2 ns integration by the latch.

The lower limit of 1 MHz stands for the correlated double sampling of a memory that stores
and compares 50 ns apart. The two are added in quadrature and divided by the stored current.
Every device of the read path in the two operating points is in it: the op-amp, the clamp,
the selects, the resistors, both memories and the latch's hold.

Bounce transfer
---------------

``benches/bounce_transfer.py`` with ``benches/edge_search.inc`` measures the trip point of one
bit under a single supply edge at the specification's amplitudes (a 100 mV step of VDD and a
50 mV step of VSS in the opposite direction, with 0.5 ns edges through the package RC)
against the quiet trip point of the same run, both searched on DOUT to 0.1% of Rref. The
step is centred on the quiet supplies (VDD from +50 to -50 mV and VSS from -25 to +25 mV, or
the reverse), so the die never sees more than the plan's droop, and it is held to the end of
the bit. An edge is placed before PHF opens or before LAT rises. ``make bounce-transfer``
places edges every 2 ns from 1 to 15 ns before PHF opens and before LAT, and every 4 ns from
19 to 47 ns before LAT (back to PHF opening, since the plan budgets that window from the fine
sample to LAT). It refines the worst grid point of each window and polarity by a golden
section search over +-2 ns down to 0.1 ns. The search follows an estimate (the latch input
at the strobe at the quiet trip point, over its quiet slope, one transient a position), and
DOUT is searched at the position that it finds. The results are on the bounce transfer
page. The worst grid positions are written to ``model/bounce_worst.toml``, and the model
repeats the refinement around them at every corner.

The bounce shift is the worst magnitude of the window before PHF plus that of the window
before LAT, because an aggressor can place an edge in each within one bit.

Misread probability
-------------------

For a part whose threshold sits at +2.5% (or -2.5%), a 1.05 Rref (or 0.95 Rref) fuse keeps a
margin of 2.5% of Rref, less the bounce shift. With the noise sigma,

   misread_log10 = log10 Q((2.5% - bounce shift) / sigma)

where Q is the Gaussian upper tail, taken as the worse of the two fuses.

A refinement that lands where the estimate peaks but DOUT gives less reports less than the
grid point of the sweep; the bounce transfer page lists where that happened in the sweep.

Results
-------

From ``signoff sim signoff/haifuse.toml model --corner CORNER`` at tt, slow and fast on the
tree of this change (drawn cells extracted, bias and control cells as schematics). Every
figure is the model's, except the transistors' trip point, which is the threshold bench's
search run by the model. All in % of Rref.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - column wire
     - -0.250
     - -0.230
     - -0.272
   * - S2I residual
     - -0.018
     - +0.264
     - -0.246
   * - latch reset at the fine sample
     - +0.001
     - +0.025
     - 0.000
   * - latch (hold release, kickback, offset)
     - +0.178
     - +0.279
     - +0.448
   * - loop settling at LAT
     - +0.001
     - -0.010
     - +0.002
   * - leakage change
     - 0.000
     - 0.000
     - 0.000
   * - nominal threshold error, sum
     - -0.089
     - +0.328
     - -0.068
   * - transistors, threshold bench's search
     - +0.168
     - +0.438
     - -0.346
   * - ``agreement_pct`` (row: at most 0.5)
     - 0.256
     - 0.110
     - 0.278
   * - latch offset sigma, from sizes
     - 0.236
     - 0.151
     - 0.269
   * - latch offset sigma, 6 seeded samples
     - 0.231
     -
     -
   * - noise sigma (estimate; sampled and compare parts in uA)
     - 0.277 (0.256, 0.167)
     - 0.259 (0.228, 0.131)
     - 0.219 (0.163, 0.210)
   * - bounce, worst before PHF opens (fall, rise)
     - +5.43, -5.03
     - +2.98, -3.05
     - +5.59, -5.28
   * - bounce, worst before LAT (fall, rise)
     - +1.45, -1.16
     - +2.32, -0.36
     - +1.18, -1.33
   * - bounce shift, both windows summed
     - 6.88
     - 5.38
     - 6.92
   * - ``misread_log10`` (row: at most -9)
     - 0.00
     - 0.00
     - 0.00

The agreement row is met at every corner. The largest gap is the latch term, whose balance
is found on the sense path alone with a current step and not through the fuse column. The
misread row is not met: the summed bounce shift exceeds the 2.5% margin at every corner, so
the margin is negative and the probability rounds to 1. The refined positions lie 0.7 to
1.1 ns before PHF opens at tt and fast, where an edge still reaches the fine memory's gate
through X. The grid points that the refinement starts from come from the sweep of the
design with 0.6 pF on X (the bounce transfer page); on this design, without it, the shift
before PHF opens is about twice the sweep's at tt and fast.

The latch offset estimate from the devices' sizes and the six seeded samples agree within
3% at tt. The six samples are too few to say more than that the estimate is of the right
size.
