Model of threshold error and misread probability
================================================

``model/haifuse_model.py`` is the sign-off bench ``model``. At each corner it runs its own
block simulations through the corner's sign-off header and netlist, with the drawn cells
extracted, and combines them in the equations below. It reads no other bench's results, only
the grid positions and the mismatch spread that ``make bounce-transfer`` stores in
``model/bounce_worst.toml``. Every figure that it prints comes from the model; the one
transistor figure that it prints (``transistors_pct``) is the threshold bench's search, run
by the model for the comparison. Its ngspice runs go one at a time, because sign-off runs its
benches on every core.

Nominal threshold error
-----------------------

The nominal threshold error is the sum of one term for each line of the systematic split in
the threshold split (see that page), each from a block run at the corner. Terms are in % of
Rref; a positive term moves the trip resistance up. A residual is the main pair's less the
replica pair's, since what both pairs hold alike reaches X and XR alike and cancels at the
latch.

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
       current in both pairs' drains at the corner's reference current
     - -residual
   * - latch reset at the fine sample
     - ``model/reset_kick.sp``: two bits on the reference, the second stored while the latch
       is still regenerated and reset as PHF opens
     - -(residual of the second bit - residual of the first)
   * - latch (hold release, kickback, offset)
     - ``model/latch_offset.sp``: the error current into X at which DOUT changes, found by
       bisection, plus the residual in the same run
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

Random terms
------------

The latch's input-referred offset is estimated from its device sizes and the kit's mismatch
coefficients (3.9 mV um for nmos, 2.2 mV um for pmos): the input pair (4 um by 0.5 um) and
the difference of the two hold levels, each a pmos diode pair (12 um by 0.5 um) fed by an
nmos mirror pair (8 um by 2 um), in quadrature, 2.89 mV. It is referred to current through the
latch input's slope at the strobe (X - XR per uA of error current, from
``model/latch_offset.sp``). At tt the estimate is checked against six seeded mismatch samples
of ``model/latch_offset.sp`` (seeds 11 to 16), whose latch offset is the balance plus the
sample's own residual, so the mismatch of both pairs is taken out. A sample bisects over
+-1.5 uA about the nominal sample's balance in seven runs, which gives the nominal sample's
resolution of 0.023 uA. The random offset does not enter the misread probability, because
the threshold of the part in that row is placed at +-2.5% and already carries it.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
is an estimate from ``.noise``. ``model/noise.sp`` runs one bit on the reference with column
0 at the measured Rref, reads the memory gates and X at the end of the fine phase and of the
held compare, and then holds each phase at an operating point with DC phase levels. A gate
that the real phase holds on its capacitor, and X with the hold open, is set to its level
from the transient through 100 H, which is open from 1 MHz up. Both paths and both loops are
in every analysis, so the noise of VREF, of the shared bias lines and of the supplies reaches
X and XR alike and cancels, while the two op-amps' noise does not. The noise of the
difference X - XR at the strobe has three parts:

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Part
     - Phase and output
     - Referred to X - XR at the strobe
   * - stored
     - fine phase, reference selected, each fine memory a diode: the noise of the fine gates'
       difference, 1 MHz to 100 GHz, which the fine switch and capacitor band-limit
     - times the fine memories' transconductance (a current into the held gate, read in the
       drain ammeters), then through the latch input's slope per uA of error current
   * - hold
     - compare, column selected, hold engaged: the noise of X - XR, 1 MHz to 100 GHz, which
       the hold leaves on both nodes when it opens at LAT
     - one to one
   * - compare
     - compare, hold open: the noise of X - XR over the impedance of X - XR (a current into X
       and out of XR), 1 MHz to 1/(2 T)
     - through the latch input's slope per uA

T is the latch's integration, from the hold's release to the strobe, measured in
``model/latch_offset.sp`` (1.30 ns at tt on the schematic). The lower limit of 1 MHz stands
for the correlated double sampling of a memory that stores and compares 50 ns apart. The
parts add in power, and the sum is referred to % of Rref through the slope of X - XR at the
strobe against the fuse's resistance, which the model's quiet bounce run measures at the
corner. The model prints each part and the eight largest devices. The kit's rppd makes noise
in ``.noise`` (body thermal and 1/f noise, and the contacts' thermal noise); the model fails
if Rref or RrefR is silent in the stored part, and prints their share (``noise_rppd_pct``).

The landed estimate for the single-ended path was 0.22 to 0.28%, from X's voltage in the fine
phase integrated to 10 GHz times X's conductance, and the held X over a 2 ns integration. The
new figure differs for four reasons. The stored part now takes the fine gate's own band,
which its switch and capacitor limit, and so falls to about 0.10%. The noise of everything
that is not shared (memories, op-amps, clamps, selects, Rref and RrefR) doubles in power with
the second path. The compare part is taken with the hold open, as the latch integrates, over
the measured 1.3 ns, which widens its band from 250 to 385 MHz. The hold's sampled noise is
a new part.

Bounce transfer
---------------

The bounce transfer is measured as on the bounce transfer page: one step of 100 mV on VDD
and 50 mV on VSS in the opposite direction, with 0.5 ns edges through the package, centred
on the quiet supplies and held to the end of the bit, placed before PHF opens or before LAT.
At every corner the model runs the quiet bit (slope and DOUT trip point) and then, for each
window and polarity, a golden-section search on the latch input over +-2 ns around the grid
position that ``model/bounce_worst.toml`` stores for the corner, down to 0.1 ns, with DOUT
searched to 0.1% of Rref at the position found. The nominal bounce shift is the worst
magnitude of the window before PHF plus that of the window before LAT, because an aggressor
can place an edge in each within one bit. The bounce shift adds three times the spread of
that sum over the seeded samples of the bounce transfer run (DR27), which the table stores.

Misread probability
-------------------

For a part whose threshold sits at +2.5% (or -2.5%), a 1.05 Rref (or 0.95 Rref) fuse keeps a
margin of 2.5% of Rref, less the bounce shift. With the noise sigma,

   misread_log10 = log10 Q((2.5% - bounce shift) / sigma)

where Q is the Gaussian upper tail, taken as the worse of the two fuses.
