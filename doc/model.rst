Model of threshold error and misread probability
================================================

``model/haifuse_model.py`` is the sign-off bench ``model``. At each corner it runs its own
block simulations through the corner's sign-off header and netlist, with the drawn cells
extracted, and combines them in the equations below. It reads no other bench's results, only
the grid positions and the mismatch spread that ``make bounce-transfer`` stores in
``model/bounce_worst.toml``. Every figure that it prints comes from the model; the one
transistor figure that it prints (``transistors_pct``) is the threshold bench's search, run
by the model for the comparison. Its ngspice runs go one at a time (``WORKERS``), because
sign-off runs its benches on every core.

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
from the transient through 100 H, which is open from 1 MHz up. X and XR are set the same way
in every phase, because on the extracted sense cell the fine phase's operating point
otherwise settled with X 0.3 V below its level in the transient. Both paths and both loops are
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
``model/latch_offset.sp`` (1.25 ns at tt, 1.75 ns at slow and 1.00 ns at fast). The lower limit of 1 MHz stands
for the correlated double sampling of a memory that stores and compares 50 ns apart. The
parts add in power, and the sum is referred to % of Rref through the slope of X - XR at the
strobe against the fuse's resistance, which the model's quiet bounce run measures at the
corner. The model prints each part and the eight largest devices and blocks. The kit's rppd makes noise
in ``.noise`` (body thermal and 1/f noise, and the contacts' thermal noise); the model fails
if Rref or RrefR is silent in the stored part, and prints their share (``noise_rppd_pct``).

The landed estimate for the single-ended path was 0.22 to 0.28%, from X's voltage in the fine
phase integrated to 10 GHz times X's conductance, and the held X over a 2 ns integration. The
new figure differs for four reasons. The stored part now takes the fine gate's own band,
which its switch and capacitor limit, and so falls to 0.05 to 0.14%. The noise of everything
that is not shared (memories, op-amps, clamps, selects, Rref and RrefR) doubles in power with
the second path. The compare part is taken with the hold open, as the latch integrates, over
the measured integration, which widens its band from 250 MHz to 400 MHz at tt and 500 MHz
at fast. The hold's sampled noise is a new part.

Bounce transfer
---------------

The bounce transfer is measured as on the bounce transfer page: one step of 100 mV on VDD
and 50 mV on VSS in the opposite direction, with 0.5 ns edges through the package, centred
on the quiet supplies and held to the end of the bit, placed before PHF opens or before LAT.
At every corner the model runs the quiet bit (slope and DOUT trip point) and then, for each
window and polarity, a golden-section search on the latch input over +-2 ns around the grid
position that ``model/bounce_worst.toml`` stores for the corner, down to 0.1 ns, with DOUT
searched to 0.1% of Rref at the position found. The shift is read on the latch input, and
DOUT is printed beside it as a check (the bounce transfer page says why). The nominal bounce
shift is the worst magnitude of the window before PHF plus that of the window before LAT,
because an aggressor
can place an edge in each within one bit. The bounce shift adds three times the spread of
that sum over the seeded samples of the bounce transfer run (DR27), which the table stores.

Misread probability
-------------------

For a part whose threshold sits at +2.5% (or -2.5%), a 1.05 Rref (or 0.95 Rref) fuse keeps a
margin of 2.5% of Rref, less the bounce shift. With the noise sigma,

   misread_log10 = log10 Q((2.5% - bounce shift) / sigma)

where Q is the Gaussian upper tail, taken as the worse of the two fuses.

Run time
--------

The model runs at every corner, and at tt it adds the six seeded latch samples. The times
below are of the runs in the results, made at the same time on three cores while the machine
ran other work. At tt they split into the quiet bounce run (0.9 min), the latch deck (1.6),
the threshold bench's search (1.1), the reset kick (0.7), the column and leakage decks (0.4),
the noise deck (0.3), the four bounce refinements (7.3, nine estimate transients and a DOUT
search of two each) and the six seeded latch samples (7.7, seven transients each).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow
     - fast
   * - run time (one ngspice run at a time)
     - 20.0 min
     - 14.3 min
     - 15.1 min

The aim of 10 minutes a corner is not met. The refinements to 0.1 ns with their DOUT checks
and the seeded latch samples take 15 of the 20 minutes at tt, and a transient of the
extracted read path takes about 10 s. Resuming every transient of a run from a snapshot of
its common start (ngspice's ``snsave`` and ``snload``) took the latch deck from 121 to 53 s
and gave the same balance to the last digit at tt, but at slow DOUT stayed at 0 for every
fuse after the resume and at fast the quiet estimate moved by 2.8% of Rref, so it was taken
out again. Sign-off's
``minutes`` for the model must cover 20 minutes on a machine twice as slow, about 45.

Results
-------

From ``signoff sim signoff/haifuse.toml model --corner CORNER`` at tt, slow and fast on the
tree of this change, with the drawn sense cell, latch, clamp and select extracted and the
bias and control cells as schematics, and the grid positions and the mismatch spread of the
bounce transfer run of the same cells (the bounce transfer page). Every figure is the
model's, except the transistors' trip point, which is the threshold bench's search run by
the model. All in % of Rref.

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
   * - S2I residual (main pair less replica)
     - -0.000
     - -0.002
     - 0.000
   * - latch reset at the fine sample
     - -0.000
     - +0.000
     - -0.000
   * - latch (hold release, kickback, offset)
     - +0.245
     - +0.060
     - +0.358
   * - loop settling at LAT
     - +0.001
     - -0.012
     - +0.001
   * - leakage change
     - 0.000
     - 0.000
     - 0.000
   * - nominal threshold error, sum
     - -0.005
     - -0.184
     - +0.087
   * - transistors, threshold bench's search
     - -0.328
     - -0.177
     - +0.460
   * - ``agreement_pct`` (row: at most 0.5)
     - 0.324
     - 0.007
     - 0.373
   * - latch offset sigma, from sizes
     - 0.242
     - 0.151
     - 0.277
   * - latch offset sigma, 6 seeded samples
     - 0.181
     -
     -
   * - noise, stored part (fine gm 131, 80 and 156 uS)
     - 0.106
     - 0.046
     - 0.138
   * - noise, hold's sampled part
     - 0.101
     - 0.106
     - 0.105
   * - noise, compare part
     - 0.334
     - 0.253
     - 0.392
   * - noise of X - XR, sigma (estimate from .noise; target 0.28)
     - 0.364
     - 0.279
     - 0.429
   * - of which Rref and RrefR (rppd)
     - 0.056
     - 0.044
     - 0.062
   * - bounce, worst before PHF opens (fall, rise)
     - -0.125, -0.130
     - -0.223, -0.080
     - -0.108, -0.175
   * - bounce, worst before LAT (fall, rise)
     - +0.323, -0.392
     - +0.207, -0.248
     - +0.238, -0.320
   * - bounce shift, both windows summed
     - 0.522
     - 0.471
     - 0.494
   * - bounce shift with three sigma of the seeded spread (0.039)
     - 0.637
     - 0.587
     - 0.610
   * - ``misread_log10`` (row: at most -9)
     - -6.81
     - -11.49
     - -5.29

The agreement row is met at every corner. The largest gaps are at tt and fast, where the
latch term is largest, and the transistors' trip point comes from a DOUT search, which the
extracted latch can now and then decide the wrong way near its balance (the bounce transfer
page).
The replica takes the S2I residual and the reset kick out of the threshold, as planned.

The misread row is met at slow and not at tt and fast, and the bounce shift is not the
reason: with every window within its budget and the seeded spread added, it leaves a margin
of 1.86 to 1.91% of Rref. The noise is: 0.36% at tt and 0.43% at fast against the target of
0.28%, so the margin is 5.1 sigma at tt and 4.4 sigma at fast. With the noise at 0.28% the
row would be met at every corner (-10.8 at tt).

The largest contributions by device and by block, in % of Rref at the latch input:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow
     - fast
   * - output pmos of the main op-amp (``xbias.xmain.xm7``)
     - 0.121
     - 0.083
     - 0.149
   * - output pmos of the replica's op-amp (``xbias.xreplica.xm7``)
     - 0.108
     - 0.074
     - 0.135
   * - nulling resistor of the main op-amp, rppd (``xbias.xmain.xr1``)
     - 0.092
     - 0.067
     - 0.101
   * - output nmos of the main op-amp (``xbias.xmain.xm6``)
     - 0.084
     - 0.060
     - 0.098
   * - input pair of the main op-amp (``xbias.xmain.xm3``, ``xm2``)
     - 0.083, 0.077
     - 0.065, 0.061
     - 0.099, 0.093
   * - block: main op-amp
     - 0.221
     - 0.163
     - 0.259
   * - block: replica's op-amp
     - 0.200
     - 0.148
     - 0.238
   * - block: sense cell, both pairs and their switches
     - 0.173
     - 0.146
     - 0.196
   * - block: the two clamps
     - 0.055, 0.051
     - 0.035, 0.032
     - 0.073, 0.068

Most of the noise is the compare part, and most of that is the two op-amps' noise reaching
the column currents above the loop's crossover, where the output stage and its compensation
drive the clamp gate directly. The compare part's current density is nearly flat (about
15 pA per root hertz for X - XR at tt) from 1 MHz to beyond the band, and 80% of its power
lies between 100 and 400 MHz, so the figure is set by the latch's integration of 1.0 to
1.75 ns. A longer integration, a filter on the clamp gates or quieter op-amp output stages
would lower it; none was tried, because the circuits are outside the model's part of the
work.
