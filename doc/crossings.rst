Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and wcs passives, and fast
transistors with hot, high supply and bcs passives. ``make crossings`` runs each block's
shortest bench once at the other crossings that the specification's ranges allow, with the
drawn cells extracted as in the sign-off. The two cases marked droop move the die supplies by
a DC offset (VDD 50 mV down, VSS 25 mV up at the pins), so that the slow one is the 1.005 V
headroom stack of the plan. The whole read runs at ss, 125 C, 1.08 V, at ff, -40 C, 1.32 V and at the headroom case,
and the threshold bench at the headroom case.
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

The figures come from ``make crossings`` on the design of this commit (bias cell with its
decoupled op-amp bias), drawn cells extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up (ns)
     - Phase margin, reference to 3 Rref (deg)
     - Phase margin, open fuse (deg)
     - Column settling (ns)
     - S2I residual (%)
     - Latch decision (ns), with its balance point (uA)
   * - ss_cold_high
     - 92.0
     - 74.7
     - 56.9
     - 7.3
     - -0.003
     - 3.99 (+0.22)
   * - ss_hot_low
     - 144.3
     - 70.5
     - 52.3
     - 16.1
     - -0.151
     - 4.14 (+0.42)
   * - ff_cold_high
     - 88.0
     - 75.4
     - 57.1
     - 6.8
     - +0.053
     - 3.12 (+0.21)
   * - ff_hot_low
     - 131.3
     - 71.7
     - 54.2
     - 11.6
     - +0.160
     - 2.93 (+0.10)
   * - tt_wcs
     - 65.2
     - 75.1
     - 57.2
     - 11.0
     - +0.044
     - 3.97 (+0.16)
   * - tt_bcs
     - 67.4
     - 69.5
     - 51.1
     - 8.3
     - -0.013
     - 3.22 (+0.30)
   * - ss_cold_low_bcs_droop
     - 77.9
     - 64.4
     - 53.2
     - 13.4
     - -0.511 (missed)
     - 8.79 (+2.28)
   * - ff_hot_high_wcs_droop
     - 108.1
     - 74.6
     - 56.9
     - 11.9
     - +0.256
     - 3.01 (+0.01)

The limits that the sign-off holds these figures to at its own corners are 500 ns for start-up,
55 degrees for the phase margin (reference to 3 Rref), 25 ns for column settling, +-0.4% for
the S2I residual and 12.5 ns for the latch decision. The open fuse has no row.

The read of the 16-bit pattern gave the right word, with 60 cycles, at ss, 125 C, 1.08 V
(331.4 uA), at ff, -40 C, 1.32 V (348.6 uA) and at the headroom case (213.4 uA).

Misses
------

The misses are at the headroom case, ss, -40 C, 1.005 V across the die with bcs passives,
where the reference draws 124 uA and X sits at 0.46 V in the fine phase.

- The S2I residual is -0.51% of the stored current against +-0.4%. X rises by 18 mV from the
  fine phase to the compare phase in the sense bench, and the memories' output conductance
  turns the step into current.
- The threshold bench's nominal sample trips at +2.11% of Rref (secant +2.01%, held balance
  +1.97%), with X 64 mV higher in the compare phase than in the fine phase. It is within the
  +-2.5% row on the nominal sample, but a mismatch spread like slow's (about 0.23% at 1
  sigma) would take mean + 3 sigma past it. The latch bench's balance point, +2.28 uA, is the
  same offset seen from the latch's side; its decision time there is 8.79 ns.

All three come from one cause: the latch holds X at a copy of the fine memory at the VBF
current, not at the voltage X had when PHF opened, and at this corner the two differ most
(``doc/threshold_split.rst``). The latch bench first searched its balance over +-2 uA only, found
none and printed no figure; it now searches +-6 uA and prints no figure when the balance
lies at an end of the search.

The case stays listed in ``signoff/pending`` (``crossing_headroom``) until the hold level
follows X's fine-phase voltage.
