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
``model/latch_offset.sp`` (3.01 ns at tt, 4.24 ns at slow and 2.41 ns at fast). The lower limit of 1 MHz stands
for the correlated double sampling of a memory that stores and compares 50 ns apart. The
parts add in power, and the sum is referred to % of Rref through the slope of X - XR at the
strobe against the fuse's resistance, which the model's quiet bounce run measures at the
corner. The model prints each part and the eight largest devices and blocks. The kit's rppd makes noise
in ``.noise`` (body thermal and 1/f noise, and the contacts' thermal noise); the model fails
if Rref or RrefR is silent in the stored part, and prints their share (``noise_rppd_pct``).

Since the strobe delay went to 360 fF, the latch integrates for 2.4 to 4.2 ns, and the noise
of X - XR is 0.226% at tt, 0.179% at slow and 0.279% at fast. With the integration of 1.0 to
1.75 ns before, the same estimate gave 0.36% at tt and 0.43% at fast (0.28% at slow). The
compare part falls to 0.56 to 0.59 of its earlier value, a little below the square root of the
ratio of the two integrations (0.64), because its current density is nearly flat across the
band and the band ends at 1/(2 T). The hold's part falls to 0.63 to 0.81 of its earlier value,
because it is a voltage on X - XR and the slope of X - XR against the fuse grows with the
integration (16.2 mV per % at tt), while the stored part, a current like the compare part but
over its own band, stays as it was.

The first estimate, for the single-ended path, was 0.22 to 0.28%, from X's voltage in the fine
phase integrated to 10 GHz times X's conductance, and the held X over a 2 ns integration. The
present figure lands in the same range for different reasons. The stored part takes the fine
gate's own band, which its switch and capacitor limit, and so is 0.05 to 0.14%. The noise of
everything that is not shared (memories, op-amps, clamps, selects, Rref and RrefR) doubles in
power with the second path. The compare part is taken with the hold open, as the latch
integrates, over the measured integration, which sets its band at 120 to 210 MHz. The hold's
sampled noise is a part of its own.

Bounce transfer
---------------

The bounce transfer is measured as on the bounce transfer page: one step of 100 mV on VDD
and 50 mV on VSS in the opposite direction, with 0.5 ns edges through the package, centred
on the quiet supplies and held to the end of the bit, placed before PHF opens or before LAT.
At every corner the model runs the quiet bit (slope and DOUT trip point) and then, for each
window and polarity, a golden-section search on the latch input over +-2 ns around the grid
position that ``model/bounce_worst.toml`` stores for the corner, down to 0.1 ns, with DOUT
searched to 0.1% of Rref at the position found. The shift is read on the latch input, and
DOUT is printed beside it as a check (the bounce transfer page says why).

The model then reads the window after LAT (the bounce transfer page, "Window after LAT"):
two marginal fuses and an open fuse, each quiet, at the supply's level before each polarity's
edge and under edges from 2 ns before LAT to the decision. The plan's second window runs from
the fine sample through the latch's aperture, so the window's edges that begin before LAT and
those from LAT to the strobe both join the refinements of the window before LAT. The nominal
bounce shift is the worst magnitude of the window before PHF plus that of the window before
LAT, because an aggressor can place an edge in each within one bit. Summing the edges from LAT
to the strobe as a third window instead would give ``misread_log10`` of -8.14 at fast for the
latch as drawn (``signoff sim`` of the model at fast on this tree). The bounce shift adds three
times the spread of the two windows' sum over the seeded samples of the bounce transfer run
(DR27), which the table stores.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - ``after_lat_decision_ns``
     - the latest decision after LAT of every run of the window after LAT
   * - ``after_lat_margin_ns``
     - the least time from a run's decision to the capture
   * - ``after_lat_quiet_decision_ns``
     - the latest decision of the three fuses read quiet
   * - ``bounce_after_lat_pct``
     - the worst shift of an edge from LAT to the strobe, which the window before LAT takes in

Misread probability
-------------------

For a part whose threshold sits at +2.5% (or -2.5%), a 1.05 Rref (or 0.95 Rref) fuse keeps a
margin of 2.5% of Rref, less the bounce shift. With the noise sigma,

   misread_log10 = log10 Q((2.5% - bounce shift) / sigma)

where Q is the Gaussian upper tail, taken as the worse of the two fuses.

A run of the window after LAT whose latch decides after the capture, or whose DOUT at the
capture is wrong or between the logic levels, reads the fuse wrong whatever the noise. The
model then prints ``misread_log10 = 0``, a probability of 1, with the fuse and the edge of
that run, and prints neither the decision figures nor the bounce shifts.

Run time
--------

The model runs at every corner, one ngspice run at a time, and at tt it adds the six seeded
latch samples. The edge decks and the latch deck continue each transient from a run saved
before the column is selected or before the deck's earliest edge (``doc/run_time.rst``,
"Model"). The table gives seconds of wall time for each run of
``signoff sim signoff/haifuse.toml model --corner CORNER -j 1`` on the extracted cells. The
runs before the change are of commit e2abed7, at tt while sign-off started on six cores and at
slow with sign-off on six cores, and those after it ran two at a time with one or two other
runs on the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - tt before
     - tt after
     - slow before
     - slow after
   * - quiet bounce run
     - 45
     - 47
     - 42
     - 47
   * - latch deck
     - 105
     - 51
     - 125
     - 49
   * - threshold bench's search
     - 27
     - 30
     - 31
     - 28
   * - reset kick
     - 45
     - 49
     - 41
     - 46
   * - column and leakage
     - 25
     - 29
     - 20
     - 32
   * - noise
     - 30
     - 27
     - 32
     - 37
   * - refinement before PHF opens, VDD falls
     - 175
     - 94
     - 111
     - 79
   * - refinement before PHF opens, VDD rises
     - 146
     - 81
     - 118
     - 67
   * - refinement before LAT, VDD falls
     - 144
     - 58
     - 119
     - 53
   * - refinement before LAT, VDD rises
     - 145
     - 63
     - 115
     - 56
   * - six seeded latch samples
     - 611
     - 199
     -
     -
   * - model, total
     - 1498
     - 728
     - 754
     - 494

At fast the model took 872 s before and 505 s after. At tt the bounce refinements take
40 to 55% of their time before, the latch deck half and the seeded samples a third. Of what is
left, every continued transient spends about 1.3 s in ``snload``, which reads the kit's
libraries and the netlist again, and a seeded sample still runs seven trials. The aim of 10
minutes a corner is met at slow (8.2 minutes) and fast (8.4), and missed at tt (12.1), where
the seeded samples alone take 3.3 minutes. Sign-off's ``minutes`` for the model is 40, three
times the time at tt.

The slow run before the change failed: its latch deck ran the two slope trials to 130 ns, and
at slow the strobe comes at 130.4 ns, so the integration and the latch input's slope were not
measured and the noise stopped the model. The continued slope trials run to the strobe.

The window after LAT adds one deck of 84 to 101 transients, 66 to 83 of them edges, each
continued from its save at 122 ns to the capture. On the schematic cells, with two model runs
at once and other simulations on the machine, it took 308 s at tt, 395 s at slow and 293 s at
fast, and the whole model 778 s, 779 s and 615 s. On an idle core an edge's transient takes
2.45 s at slow, about half of it in ``snload``.

Results
-------

From ``signoff sim signoff/haifuse.toml model --corner CORNER -j 1`` at tt, slow and fast on
the tree of commit a4e8d81, before the window after LAT, whose circuits are those of commit
1159047 and of this tree, with the drawn sense
cell, latch, clamp and select extracted and the bias and control cells as schematics, and the
grid positions and the mismatch spread of the bounce transfer run of the same cells (the
bounce transfer page). Every figure is the model's, except the transistors' trip point, which
is the threshold bench's search run by the model. All in % of Rref.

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
     - -0.000
   * - latch reset at the fine sample
     - -0.000
     - +0.000
     - -0.000
   * - latch (hold release, kickback, offset)
     - +0.160
     - +0.083
     - +0.126
   * - loop settling at LAT
     - +0.001
     - -0.012
     - +0.001
   * - leakage change
     - 0.000
     - 0.000
     - 0.000
   * - nominal threshold error, sum
     - -0.090
     - -0.160
     - -0.146
   * - transistors, threshold bench's search
     - -0.324
     - -0.185
     - -0.135
   * - ``agreement_pct`` (row: at most 0.5)
     - 0.234
     - 0.025
     - 0.011
   * - latch offset sigma, from sizes
     - 0.160
     - 0.123
     - 0.174
   * - latch offset sigma, 6 seeded samples
     - 0.123
     -
     -
   * - latch integration T (ns)
     - 3.01
     - 4.24
     - 2.41
   * - noise, stored part (fine gm 131, 80 and 156 uS)
     - 0.105
     - 0.046
     - 0.138
   * - noise, hold's sampled part
     - 0.066
     - 0.086
     - 0.066
   * - noise, compare part
     - 0.188
     - 0.150
     - 0.233
   * - noise of X - XR, sigma (estimate from .noise; target 0.28)
     - 0.226
     - 0.179
     - 0.279
   * - of which Rref and RrefR (rppd)
     - 0.043
     - 0.031
     - 0.051
   * - bounce, worst before PHF opens (fall, rise)
     - -0.119, -0.156
     - -0.182, -0.098
     - -0.112, -0.176
   * - bounce, worst before LAT (fall, rise)
     - +0.204, -0.305
     - +0.129, -0.219
     - +0.195, -0.288
   * - bounce shift, both windows summed (budget 0.8, each window 0.4)
     - 0.461
     - 0.401
     - 0.464
   * - bounce shift with three sigma of the seeded spread (0.0070)
     - 0.482
     - 0.422
     - 0.485
   * - ``misread_log10`` (row: at most -9)
     - -18.68
     - -30.82
     - -12.61

Every budget is met at every corner: each window within 0.4% (at most 0.305%, before LAT at
tt), both windows within 0.8% (at most 0.464%, 0.485% with the seeded spread), the noise of X -
XR within 0.28% (0.279% at fast), ``misread_log10`` at most -9 (-12.61 at fast) and the
agreement within 0.5% (0.234% at tt). The agreement is widest at tt, where the latch term is
largest and the transistors' trip point comes from a DOUT search, which the extracted latch
can now and then decide the wrong way near its balance (the bounce transfer page). The replica
takes the S2I residual and the reset kick out of the threshold, as planned.

The largest contributions to the noise by device and by block, in % of Rref at the latch
input:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow
     - fast
   * - input pair of the main op-amp (``xbias.xmain.xm3``, ``xm2``)
     - 0.065, 0.064
     - 0.051, 0.050
     - 0.083, 0.081
   * - input pair of the replica's op-amp (``xbias.xreplica.xm3``, ``xm2``)
     - 0.062, 0.061
     - 0.049, 0.049
     - 0.078, 0.078
   * - output pmos of the main op-amp (``xbias.xmain.xm7``)
     - 0.049
     - 0.036
     - 0.068
   * - output pmos of the replica's op-amp (``xbias.xreplica.xm7``)
     - 0.045
     - 0.033
     - 0.062
   * - block: main op-amp
     - 0.129
     - 0.100
     - 0.165
   * - block: replica's op-amp
     - 0.122
     - 0.095
     - 0.154
   * - block: sense cell, both pairs and their switches
     - 0.118
     - 0.099
     - 0.135
   * - block: the two clamps
     - 0.023, 0.022
     - 0.016, under 0.016
     - 0.034, 0.031

Most of the noise is the compare part, and most of that is the two op-amps' noise reaching
the column currents above the loop's crossover. Their input pairs now lead, ahead of the output
pmos that led with the shorter integration. The margin to the target at fast is
0.001%, so a longer integration, a filter on the clamp gates or quieter op-amps would be the
next steps if the noise has to fall further; none was tried, because the circuits are outside
the model's part of the work.

The window after LAT was run in ``.ci/run`` on a clean clone of commit 3ea0ca2, with the drawn
latch (its pmos input pair), sense cell, clamp and select extracted and the grid positions and
mismatch spread stored for the same latch. Times in ns, shifts in % of Rref.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``after_lat_quiet_decision_ns``
     - 5.17
     - 8.32
     - 3.70
   * - ``after_lat_decision_ns``
     - 6.75
     - 9.99
     - 4.52
   * - ``after_lat_margin_ns``
     - 15.91
     - 12.70
     - 18.14
   * - ``bounce_after_lat_pct`` (taken into the window before LAT)
     - 0.441
     - 0.177
     - 0.436
   * - bounce, worst before PHF opens plus worst before LAT
     - 0.156 + 0.441
     - 0.182 + 0.241
     - 0.176 + 0.435
   * - the same with three sigma of the seeded spread (0.0070)
     - 0.618
     - 0.444
     - 0.633
   * - noise of X - XR, sigma
     - 0.226
     - 0.179
     - 0.279
   * - ``misread_log10`` (row: at most -9)
     - -16.39
     - -30.20
     - -10.98

No run of the window misread, and the latest decision under a single edge came at least
12.7 ns before the capture. The reads under the square aggressor with an edge 0.8 ns before
LAT in every bit do misread at slow with a 75 ns half period (the row
``bounce_after_lat_75``, the design failures page): their edges come after earlier edges of
the same bit, which the single edges of the window do not have. Edges 1.5 to 2 ns after LAT,
before the strobe, shift the trip point by 0.44% at tt and fast, more than any edge before LAT,
and set the window before LAT there.

