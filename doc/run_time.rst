Run time of the searches and reads
==================================

The trip-point searches (``threshold``, ``recovery`` and ``bit0``) and the reads (``read``,
``bounce`` and ``restart``) are the longest benches of ``signoff/haifuse.toml`` after the model.
The searches share one deck, ``benches/trip_search.inc``, which runs the part that their
transients have in common only once, and the reads stop once the word is read.

Searches
--------

A search probes one bit at many fuse values after the same bit before it. Its transients run
alike until the searched column is selected, 100 ns into the bit, and the cases of one deck run
alike until the first column is selected (``first_select``). The deck runs these shared parts
once, saves each with ngspice's ``snsave`` 1 ns before the select and starts every later
transient from the saved run with ``snload``. A secant run stops at the strobe, where X and XR
are read, and a DOUT run stops just after the capture, 148 ns into the bit. Rref is read from
the operating point that starts the shared run, or at ``rref_at`` within it, so no operating
point of its own is run.

A saved run holds the node voltages, the charges and the state of the integration, but not the
circuit. ``snload`` sources the circuit again from a copy of the deck without its ``.control``
blocks, which ``benches/spice_run.py`` writes beside the deck and passes to ngspice as the
variable ``stem``. Anyone who changes the search must keep the following in mind:

- ``snload`` forgets every ``alter``, so the search sets both fuses again after each load.
- ``snload`` sets the devices up at 27 C before it restores the corner's temperature, and a
  resumed run does not set them up again. The search therefore runs ``altermod`` on a fuse
  resistor after each load, which sets every device up at the restored temperature. Without it
  the runs at slow continued at 27 C, and X was 0.16 V off in the compare phase.
- A run that continues from a saved run keeps the saved integration method, whatever
  ``option`` says, so a collapsed transient is run again from time 0 (``doc/failures.rst``).
- ``snsave`` does not save XSPICE devices, so the reads, which run the sequencer in d_cosim,
  cannot be continued this way.
- ngspice reports a transient that a ``stop`` paused as "Too many iterations without
  convergence". The run is intact.
- ngspice 45 crashes (segmentation fault) when it resumes a run loaded by ``snload`` whose
  circuit was set up with the ``rshunt`` option, and ``rshunt=0`` does not turn the shunt
  off. The project sets no ``rshunt``.

A continued run of the search saves every node, because the circuit that ``snload`` sources
has no ``.save`` line. One in ``benches/trip_search.inc`` was tried on the nominal sample at tt
(``threshold_nominal``, while a sign-off run was using the other cores). It gave the same
figures in 36.1 s against 36.3 s without it, so the search was left as it was.

A continued transient takes a slightly different step sequence from one run from time 0, so
a DOUT figure can move by a bracket (``doc/threshold_split.rst``, "Accuracy of the DOUT
search").

Reads
-----

The ``read``, ``bounce`` and ``restart`` benches stop once DONE is at 95% of VDD instead of
at 3.4 us (4.4 us for a restart), which remain their limits. Q15 changes on the same clock edge
as DONE and through the same bridge, so the word is read there. The bounce bench's read under
the square aggressor still runs to 3.4 us, because it prints the supply bounce from the first
bit to the end of the run, and stopped at DONE it printed 0.3 mV less at tt.

A read spends nine tenths of its time in the devices' models at about 20,000 time points, most
of them at the phase edges of the 16 bits, so stopping at DONE saves little. The trapezoidal
rule took a fifth fewer time points, but it changed ``idd_mean_ua`` at slow and fast in its
last printed digit, so the reads still integrate by gear.

Model
-----

The model's edge decks (``benches/edge_search.inc``, the quiet bounce run and the four
refinements), its decision deck (``benches/decision_edges.inc``, the window after LAT) and its
latch deck (``model/latch_offset.sp``, nominal and seeded) continue their transients from a
saved run in the same way. In an edge deck every transient runs alike until
column 0 is selected 100 ns into bit A or until the deck's earliest edge, whichever comes
first, with the aggressor at its level before the edge, so the deck saves one run 1 ns before
that point. The quiet run's two slope transients still run from time 0, because the noise is
referred through that slope and a continued run moved it by 0.01%. In the latch deck the error
current steps in at 100 ns. The first trial runs from time 0, is saved at 99 ns and goes on to
its capture, so it alone holds the stored and held currents, and every later trial continues
from it. Both decks handle the traps above as the search does. The aggressor sources and the
error current (``alter @ierror[pwl]``) are set again after each load, the integration method
of the header reaches the deck as ``gear_first`` for the rerun by the other one, and the saved
vectors are listed on a ``.save`` line in the circuit, because the circuit that ``snload``
sources would otherwise save every node. Each load reads the kit's libraries and the netlist
again, which takes about 1.3 s, as long as a continued transient from the select to the strobe.

The model's run time is given on the model page. Its figures with continued transients
against those of the same commit's model with every transient from time 0 (e2abed7, the
model page's runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest change, tt
     - slow
     - fast
     - Allowed
   * - refined latch-input shift, four a corner
     - 0.0001%
     - 0.0002%
     - 0.0008%
     - 0.02% of Rref
   * - latch balance, nominal and at tt the six seeded samples
     - 0
     - 0
     - 0
     - 0.03 uA
   * - latch offset (balance plus residual)
     - 0.0043 uA (seed 11)
     - 0
     - 0
     -
   * - DOUT trip point, quiet and at the four refined points
     - 0.0001%
     - 0.0002%
     - 0.1% (quiet), 0.099% (before PHF, VDD rising), else 0.0002%
     - one bracket, 0.1%
   * - every term, the noise by part and the agreement
     - 0
     - 0
     - 0
     - none

Seed 11 collapsed by gear in one trial. Before, its whole deck was run again by trap, and now
that trial alone is run again from time 0 by trap, which also reads the residual again. The two
trap runs differ in the residual by 0.0043 uA, which was not looked into further. The slow run
before the change printed no noise, for the reason given on the model page. The seeded bounce
sample ``signoff sim benches/sweeps.toml bounce_sample_31 --corner fast`` gives a summed shift
of 0.47564% against 0.47565% in ``build/bounce/bounce_sample_31.fast.txt``, with its quiet DOUT
trip point one bracket lower (-0.260% against -0.160%).

Measured run time
-----------------

The table gives seconds of processor time for each bench on the schematic cells, the tree
before this change and after it run at the same time on one core each. A transient of the
searches before the change ran from time 0. After it, the count is of the transients that
continue from a saved run, with the runs from time 0 (one shared run a case, and reruns) in
brackets. The threshold rows are ten mismatch samples each, and the others one run each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (s)
     - Transients before
     - After (s)
     - Transients after
   * - ``threshold``, 10 samples
     - tt
     - 412
     - 46
     - 190
     - 45 (10, 1 of them a rerun)
   * - ``threshold``, 10 samples
     - slow
     - 428
     - 46
     - 167
     - 46 (10)
   * - ``threshold``, 10 samples
     - fast
     - 443
     - 47
     - 176
     - 46 (10)
   * - ``recovery``
     - tt
     - 117
     - 11
     - 54
     - 12 (4)
   * - ``recovery``
     - slow
     - 121
     - 12
     - 44
     - 10 (4)
   * - ``recovery``
     - fast
     - 96
     - 10
     - 51
     - 12 (4)
   * - ``bit0``
     - slow
     - 165
     - 8
     - 56
     - 8 (2)
   * - ``read``
     - tt, slow, fast
     - 178, 193, 178
     - 1 each
     - 174, 176, 173
     - 1 each
   * - ``bounce``
     - tt, slow, fast
     - 371, 356, 335
     - 2 each
     - 367, 354, 336
     - 2 each
   * - ``restart``
     - tt
     - 218
     - 1
     - 222
     - 1

With the 30 samples of sign-off at each corner these benches take 6174 s before and 3606 s
after (58%). The searches alone take 4345 s and 1804 s (42%), and the reads 1830 s and 1802 s,
so the reads are now half of what is left. Every figure that the reads print is the same as
before. The figures of the searches are compared in ``doc/threshold_split.rst``.
