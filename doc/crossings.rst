Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and wcs passives, and fast
transistors with hot, high supply and bcs passives. ``make crossings`` runs each block's
shortest bench once at the other crossings that the specification's ranges allow, with the
drawn cells extracted as in the sign-off. The two cases marked droop move the die supplies by
a DC offset (VDD 50 mV down, VSS 25 mV up at the pins), so that the slow one is the 1.005 V
headroom stack of the plan. The whole read runs at ss, 125 C, 1.08 V, at ff, -40 C, 1.32 V and at the headroom case,
and the threshold bench at the headroom case. The start-up bench also runs at ss, -40 C,
1.08 V with bcs passives, where Rref is lowest (about 1.79 kOhm) and the loop carries the
most current.
The configuration is ``benches/crossings.toml``. The figures below come from that run on the
extracted clamp, select, sense cell and latch, with the bias cell and the control cells as
schematics. None of these runs is part of CI.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Temperature
     - Supply
     - Passives
   * - ss_cold_high
     - ss
     - -40 C
     - 1.32 V
     - typical
   * - ss_hot_low
     - ss
     - 125 C
     - 1.08 V
     - typical
   * - ff_cold_high
     - ff
     - -40 C
     - 1.32 V
     - typical
   * - ff_hot_low
     - ff
     - 125 C
     - 1.08 V
     - typical
   * - tt_wcs
     - tt
     - 27 C
     - 1.2 V
     - wcs
   * - tt_bcs
     - tt
     - 27 C
     - 1.2 V
     - bcs
   * - ss_cold_low_bcs (start-up alone)
     - ss
     - -40 C
     - 1.08 V
     - bcs
   * - ss_cold_low_bcs_droop
     - ss
     - -40 C
     - 1.08 V, droop to 1.005 V across the die
     - bcs
   * - ff_hot_high_wcs_droop
     - ff
     - 125 C
     - 1.32 V, droop to 1.245 V across the die
     - wcs

Results
-------

The figures come from ``make crossings``, with the drawn cells extracted. The start-up, loop,
column and sense cell runs are of the circuits of commit 0676ea4 (the redrawn sense cell and
latch), and the latch runs of commit 1159047, which changed only the strobe delay of the
latch control to 360 fF. The circuits of this commit are those of 1159047.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up (ns)
     - Phase margin, reference to 3 Rref (deg)
     - Phase margin, open fuse (deg)
     - Column settling (ns)
     - S2I residual of the main pair, and main less replica (%)
     - Latch decision (ns), with its balance point (uA)
   * - ss_cold_high
     - 56.2
     - 74.7
     - 56.6
     - 7.4
     - -0.013 (+0.000)
     - 5.66 (+0.10)
   * - ss_hot_low
     - 168.6
     - 70.5
     - 51.9
     - 16.3
     - -0.165 (+0.000)
     - 6.08 (+0.13)
   * - ff_cold_high
     - 36.2
     - 75.4
     - 56.9
     - 6.9
     - +0.063 (+0.000)
     - 4.72 (+0.12)
   * - ff_hot_low
     - 155.5
     - 71.6
     - 53.8
     - 11.6
     - +0.161 (-0.000)
     - 4.71 (+0.16)
   * - tt_wcs
     - 94.7
     - 75.1
     - 56.9
     - 11.2
     - +0.041 (+0.000)
     - 6.01 (+0.10)
   * - tt_bcs
     - 92.5
     - 69.5
     - 50.8
     - 8.4
     - -0.019 (+0.000)
     - 4.64 (+0.14)
   * - ss_cold_low_bcs_droop
     - 100.2
     - 64.5
     - 52.9
     - 13.9
     - -0.529 (+0.004) (missed)
     - 7.42 (+0.09)
   * - ff_hot_high_wcs_droop
     - 134.7
     - 74.5
     - 56.7
     - 11.9
     - +0.257 (+0.000)
     - 5.05 (+0.14)

The limits that the sign-off holds these figures to at its own corners are 500 ns for start-up,
55 degrees for the phase margin (reference to 3 Rref), 25 ns for column settling, +-0.4% for
the S2I residual and 12.5 ns for the latch decision. The open fuse has no row.

At ss, -40 C, 1.08 V with bcs passives the start-up bench, which drives PHC high with EN as
the sequencer does, settles in 90.1 ns (``signoff sim benches/crossings.toml startup
--corner ss_cold_low_bcs`` on the circuits and sequencer of this commit).

The threshold bench at the headroom case was run on commit e2abed7, whose circuits are those
of 1159047. The read of the 16-bit pattern was run again with the sequencer of this commit,
which raises PHC with EN. It gave the right word, with 60 cycles, at ss, 125 C, 1.08 V
(538.2 uA), at ff, -40 C, 1.32 V (547.7 uA) and at the headroom case (399.1 uA).

Misses
------

The one miss is at the headroom case, ss, -40 C, 1.005 V across the die with bcs passives,
where the reference draws 123 uA and X sits at 0.47 V in the fine phase. The S2I residual of
the main pair is -0.53% of the stored current against the +-0.4% that the sense cell's row
holds at the sign-off corners. X rises by 17 mV from the fine phase to the compare phase in
the sense bench, and the memories' output conductance turns the step into current.

The replica pair takes the same step and holds -0.53% as well, so the residual of the main
pair against the replica is +0.004%, and the threshold bench's nominal sample there trips at
-0.18% of Rref (secant -0.38%, held balance -0.52%). On the single-ended design the same
sample tripped at +2.11%, because the latch compared X with a fixed hold level. The latch's
balance point there is +0.09 uA and its decision time 7.42 ns.

The case stays listed in ``signoff/pending`` (``crossing_headroom``), because the main pair's
own residual misses the sense cell's limit there. The threshold no longer follows that
residual, because the replica holds the same one.
