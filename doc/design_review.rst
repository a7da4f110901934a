Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. Each finding below was worked as a concrete case, the plan was changed where the
case held, and the last column names the test or run that covers it. A run marked as later
work does not exist yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - LAT rose on the edge that deselected the column and closed PHC, so the 100 uA of the
       memory flowed into the latch during the break and a 0.95 Rref fuse could read 1.
     - serious
     - The latch decides at slot 5, one slot before anything that feeds X changes.
     - ``read`` at every corner; the sequencer's reset testbench checks that LAT rises
       before any select or PHC change.
   * - DR2
     - HOLD engaged on the edge that opened PHF while the fine gate still followed X, so a
       10 mV hold error moved the stored fine current by 1 to 2 uA.
     - serious
     - HOLD is made from the falling fine-switch drive inside the sense cell, after the
       non-overlap delay.
     - ``benches/sense_cell.sp`` prints the fine-gate step at HOLD; ``threshold`` at every
       corner.
   * - DR3
     - X was given as 0.35 to 0.65 V, but at fast it lies near 0.97 V, outside the range
       of a hold built for the stated one.
     - serious
     - X range taken as 0.43 to 0.97 V, and the hold tracks VBF over 0.4 to 1.0 V.
     - ``threshold`` at fast; it prints X in the fine and compare phases.
   * - DR4
     - A select with its drop outside the loop changed Ron by up to 45% under bounce, so
       reference and column switches used 50 ns apart differed by up to 2% of Rref.
     - serious
     - Each select has a force switch and a separate sense switch, and the op-amp senses
       the selected resistor, so Ron is inside the loop.
     - ``bounce``; the model's bounce transfer and ``make bounce-transfer``.
   * - DR5
     - A replica-biased clamp let VDD bounce between the fine sample and LAT move X by up to
       150 mV and the trip point by 1.5 to 3.75%.
     - serious
     - The op-amp regulates the shared clamp in every phase, and X follows VDD through the
       VBF-referred hold.
     - ``bounce``; the model's bounce transfer and ``make bounce-transfer``.
   * - DR6
     - A bounce edge in the latch aperture injected 6 to 60 uA into the single-ended X, and
       one asynchronous aggressor tried only 16 edge offsets.
     - serious
     - Pseudo-differential latch with a dummy input node matched to X (since the replica path,
       the replica's drain XR), an aperture term in the model, and an aggressor whose edges
       sweep the bit in steps of at most 2 ns.
     - ``bounce`` prints the closest aggressor edge to PHF opening, switch-over and LAT;
       ``misread_probability``.
   * - DR7
     - Bit 0 was sampled as the bias reached 1%, so the clamp node still moved by up to
       1.2 mV between PHF and LAT.
     - minor
     - The sequencer waits 12 cycles before bit 0, so DONE comes by cycle 62.
     - ``read`` (cycles); ``bit0`` at slow (row ``bit0_from_enable``), which searches bit 0 from
       EN low and bit 1 after a settled 3 Rref bit in the same run.
   * - DR8
     - Current errors were added as resistance errors although a clamp at fixed gate
       voltage converts them by 1.2 to 1.4.
     - minor
     - The loop holds the resistor at VREF, so the factor is 1 and the budget is in % of
       Rref.
     - ``threshold`` at every corner.
   * - DR9
     - Select mismatch was taken as 0.1% at 3 sigma, but the kit's length mismatch gives
       about 0.37%.
     - minor
     - Ron is inside the loop and the sense switch carries no current.
     - ``threshold`` at every corner.
   * - DR10
     - A threshold search at the read bench's speed took 2.4 minutes a sample, about 31
       minutes of CI before faults.
     - minor
     - A short two-bit deck with PWL phases, and faults on short benches.
     - CI time, stated with each landing.
   * - DR11
     - The slow headroom stack used 1.03 V, but VSS rises while VDD droops, which leaves
       1.005 V, and the memory switches have little overdrive at X of 0.43 V and -40 C.
     - minor
     - Stack restated with 55 mV left; memory switches conduct over the whole X range.
     - ``make crossings`` (``benches/crossings.toml``), including ss, -40 C, 1.08 V with bcs
       passives and the droop applied; results in ``doc/crossings.rst``.
   * - DR12
     - The latch had no EN, so its hold drew current in power-down.
     - minor
     - EN added to the latch.
     - ``powerdown`` at fast.
   * - DR13
     - A 0.5 Rref or shorted fuse collapses X and rails the loop, which can disturb the
       next bit.
     - minor
     - The loop must recover within the next bit's coarse phase, and the threshold bench
       precedes the searched bit with a 0.5 Rref bit.
     - ``threshold`` at every corner; ``read`` holds a 0.95 Rref bit after a 3 Rref bit
       and a 1.05 Rref bit after a 0.5 Rref bit; ``recovery`` searches a bit after an open, a
       shorted and a 3 Rref fuse at every corner.
   * - DR14
     - The op-amp forced 0.2 V across a replica and set Rref's voltage open-loop, which
       departs from the bias cell that the specification describes.
     - minor
     - The op-amp forces VREF across the selected resistor through the shared NMOS.
     - ``bias_loop`` with the reference selected.

Second review
-------------

A second reading of the plan and the specification gave four more cases. None was
simulated by the reviewer, so each was first run on the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A search that drives the latch's input signal to zero leaves out the latch's own
       offset, so a part whose latch needs 3 uA to balance would report about 0% while DOUT
       changes 3% away from Rref.
     - serious
     - The trip point is where DOUT changes. The secant on the latch input only places a
       bracket of 0.4% of Rref, and DOUT must read 0 at its low end and 1 at its high end
       in every sample, or the run prints no figure. The nominal run at tt prints both
       (``secant_pct`` and ``error_pct``); across the mismatch run at tt their spreads are
       0.14% and 0.27% (1 sigma), so the latch term is real and now counted.
     - ``threshold`` at every corner, 30 samples.
   * - SR2
     - A supply edge just before PHF opens is stored by the fine memory as a current error
       (about 1.7 uA with 40 fF on X against VSS and a 3.5 ns memory), which the bounce
       budget leaves out.
     - serious
     - The bounce transfer run measures the nominal trip point under single edges of both
       polarities, every 2 ns over the 15 ns before PHF opens and over the 50 ns from PHF
       opening to LAT, with the worst point of each window refined to 0.1 ns, and the model
       carries the sum of both windows.
       The run found the case worse than the estimate, and three attempts to reduce it did
       not reach the budget (see the design failures, "Trip point under single supply
       edges"); the replica path brought the two windows' sum within the plan's 0.8%.
     - ``make bounce-transfer`` at every corner (``doc/bounce_transfer.rst``); the model's
       refinement at every corner (``misread_probability``).
   * - SR3
     - The bounce sweep spends most edge positions on bits that cannot fail, so an edge
       that misreads a 0.95 Rref fuse can land on a 3 Rref bit and go unseen.
     - minor
     - ``bounce_sweep`` reads a 0.95 and a 1.05 Rref bit after a 0.5 Rref bit under the read
       bench's square aggressor with its delay stepped by 2 ns over one period, so edges of
       each polarity fall every 2 ns around PHF opening, the switch-over and LAT. It took
       about 40 minutes a corner on one core, so it is a make target outside CI
       (``make bounce-sweep``), and its results, misses too, are recorded in the README.
     - ``make bounce-sweep`` at every corner.
   * - SR4
     - Recovery from an open or shorted fuse is required, but no bench contains one, and
       a slewing op-amp can need 60 ns against the 50 ns coarse phase at slow.
     - serious
     - The recovery bench searches the trip point of a bit after an open, a shorted and a
       3 Rref fuse and compares it with the one after 0.5 Rref, to a bracket of 0.05% of Rref,
       and prints the largest shift that the brackets allow. A sink on the column bus keeps the
       clamp conducting with an open fuse.
     - ``recovery`` at every corner (the project's row ``threshold_recovery``).

Review of the drawn-core and model plans
----------------------------------------

A reviewer who had the specification, the plan, the three locked rows of the drawn cells and
the work plans for the drawn core and the model checked the rows and budgets for faults. The
plan and the locked rows were changed before any work was filed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - A latch row timed to DOUT prints nothing for a correct 0, and loading X with the sense
       cell adds the memory's residual to the test current.
     - serious
     - Timed on the two regenerating outputs (oa and ob, labelled in the layout) until they
       are apart by half the supply, at +-0.25 uA about the latch's own balance point found in
       the same run, with DOUT checked at capture.
     - ``latch`` in ``signoff/haifuse_latch.toml`` (row ``latch_decision``).
   * - DR16
     - A model whose nominal threshold holds only the S2I residual misses the column wire,
       the hold's release, the loop's settling and the leakage.
     - serious
     - One model term for each line of the systematic budget, each from a block run at the
       corner, following the split in ``doc/threshold_split.rst``.
     - ``model_agreement`` at every corner: the model bench sums six terms from its own block
       runs and compares them with the threshold bench's search (``doc/model.rst``).
   * - DR17
     - An edge just before PHF opens is stored by the fine memory and was not in the bounce
       budget.
     - serious
     - Bounce budgeted by window (1.0% before PHF opens, 0.5% from the fine sample to LAT).
       The run measures both windows against those budgets; neither is met (see the design
       failures, "Trip point under single supply edges").
     - ``make bounce-transfer`` at every corner and the model bench's refinement around its
       worst grid points (``misread_probability``); ``doc/bounce_transfer.rst``.
   * - DR18
     - A 2 ns grid can read half of an exponential error's peak, and two edges of one bit add.
     - serious
     - Each window's worst point refined to 0.1 ns, and the two windows summed.
     - The model bench at every corner: a golden section search over +-2 ns around each
       window's worst grid point down to 0.1 ns, DOUT searched at the position found, and the
       worst magnitudes of the two windows summed (``doc/model.rst``).
   * - DR19
     - The plan's own headroom case (ss, -40 C, 1.08 V, bcs passives) and the highest X (ff,
       125 C, 1.32 V, wcs passives) were simulated nowhere.
     - serious
     - Both crossings added, with the die-side droop as a DC offset (VDD 50 mV down, VSS
       25 mV up).
     - ``make crossings``; ``doc/crossings.rst``.
   * - DR20
     - The sense row allowed +-0.6% on a fixed 100 uA.
     - minor
     - +-0.4% at the current that the corner's Rref draws.
     - ``sense_cell`` in ``signoff/haifuse_sense.toml`` (row ``sense_residual``), which runs
       the real loop with the reference selected in every phase.
   * - DR21
     - A settle time of 25 ns leaves 0.1% at LAT that no budget line carried.
     - minor
     - A settling line of 0.1% in the budget.
     - ``column`` in ``signoff/haifuse_column.toml`` (row ``column_settling``); the bench
       holds LAT low, so the latch's later decision is not counted as settling.
   * - DR22
     - Bit 0 held only within +-2.5% would pass a 0.6% or 2% start-up shift.
     - minor
     - Bit 0 within 0.3% of bit 1 in the same run at slow.
     - ``bit0`` at slow (row ``bit0_from_enable``).

Review of the partition and the column sink
-------------------------------------------

The split of the control logic into schematic leaf cells, the column-bus sink, the resized
hold switches and the new benches were reviewed by one reviewer who had only the
specification, the plan and a description of the change. The reviewer worked the cases by
hand and ran no simulation. Each case was then run where a bench could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - After LAT, X settles through the memories' and the clamp's output conductance while
       its dummy holds only charge, so a supply edge in the latch's window is not
       common-mode. Estimated 1.7 to 4.4% of Rref for an edge 1 ns after LAT.
     - serious
     - Confirmed in part. The sweep of ``bounce_sweep`` misread 4 of 32 marginal bits at
       slow and 2 at fast on the drawn read path, and the read bench one bit at slow. At slow
       the waveforms showed X drifting during the latch's 8 ns regeneration after a VDD
       edge; the strobe delay was shortened from 3 ns to 1.5 ns, which ends the float
       sooner, and the slow misreads of the read bench went away. At fast the misreads came
       from edges 0.6 ns before PHF opens, not in the latch's window: the op-amp's bias lines
       lagged the supplies for about 5 ns after an edge and the fine memory stored the
       column current's error. Both bias lines are now decoupled to their rails, which
       halved the stored shift for an edge 5 ns before PHF opens, and the read bench under
       bounce reads the right word at fast (``doc/failures.rst``). An edge in the last 2 ns
       before PHF opens still moves the trip point by 3 to 5% of Rref at fast. On this design
       ``make bounce-sweep`` misread none of its 32 marginal bits at any corner. A
       conductance on the dummy matched to X's was not built.
     - ``bounce`` at every corner; ``make bounce-sweep`` (results in the README); the
       trip-point shift per edge comes with the model (``make bounce-transfer``).
   * - CR2
     - A sink mirrored from the bias line turns edges coupled into vbn into column current,
       about 0.14% per mV.
     - serious
     - The sink is an rppd resistor from the column bus to VSS.
     - ``bounce`` and ``threshold`` at every corner.
   * - CR3
     - With an open fuse and 5 uA in the clamp, the follower pole drops and the loop's phase
       margin falls to about 40 degrees.
     - minor
     - Confirmed: 43 degrees at tt with 5 uA. The sink now draws 10 uA, which gives 54 to 55
       degrees with an open fuse, and the reference and 0.5 to 3 Rref keep 69 degrees or more.
     - ``bias_loop`` prints ``open_phase_margin_deg`` beside the row's cases.
   * - CR4
     - Extraction adds more wiring to X than to its dummy, so the dummy matches X only on the
       schematic (134 fF against 123 fF).
     - minor
     - Not changed. A 10 mV supply step 1 ns after LAT moved X against its dummy by 0.11 mV
       on the extracted latch against 0.22 mV on the schematic. Signoff's extraction also puts
       the metal of a net onto the junction of a source-drain shorted device, which inflates
       the dummy's junction area (noted in ``doc/failures.rst``).
     - ``make bounce-sweep``; with the model's bounce transfer.
   * - CR5
     - Bit errors of 0.95 and 1.05 Rref bits only see shifts over about 4.5%, so the sweep
       row cannot see the 1.5% budget.
     - minor
     - Kept as a coarse guard. The shift per edge position is the model's bounce transfer run.
     - ``make bounce-transfer``; the model's bounce terms.
   * - CR6
     - Bit 1 followed a 0.5 Rref bit, whose recovery raises the slow trip by 0.2%, and a
       0.1% grid hides steps.
     - minor
     - Bit 1 now follows a 3 Rref bit, both searches bracket to 0.05%, and the row's figure
       is the largest shift that the brackets allow.
     - ``bit0`` at slow; ``recovery`` at every corner.

Review of the replica path
--------------------------

The single-ended path moved the trip point by 2.7 to 4.4% of Rref for one supply edge before
the fine sample, so the plan was changed to a replica path that stores and compares in the
same phases as the main path, and the latch compares X against the replica's drain XR. One
reviewer who had the specification, the plan and the landed netlists and measurements looked
for faults in that change. DR30 came from a read under bounce in the same review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - With the replica clamp on the main clamp's gate, an open fuse drops the gate by about
       140 mV, about 42 uA flows into XR, both latch inputs sit near VDD and a blown fuse
       reads 0.
     - serious
     - The replica has its own op-amp (``haifuse_bias_opamp``, used twice) on the same VREF
       and bias lines, its own clamp and its own select, which EN turns on.
     - ``open_short`` at every corner (row ``open_short_read``), and the planted fault
       ``replica_shared_gate``, which the row catches; ``recovery`` checks the bit before
       the searched one in every transient (row ``recovery_bit_reads``); ``read`` at every
       corner.
   * - DR24
     - On a shared gate the signal at the latch shrinks by 13 to 24%, and a second path
       doubles the noise power, so one path's noise estimate no longer holds.
     - serious
     - Own loop (DR23). Noise is computed for X - XR in one .noise run with both paths and
       both loops, referred through the measured slope of X - XR at each corner.
     - ``model``: noise by part with a table by device in the model page;
       ``misread_probability``.
   * - DR25
     - The replica's column was matched only to the bus's off selects and wire, about 30%
       less capacitance at the resistor's top than the main column.
     - minor
     - The replica's column carries its own 10 uA sink, copies of the 16 off force and sense
       switches (one device each, 16 times the width) with their far ends on the fuse
       return, 100 fF for the fuse's pin and wire on RrefR's top, and copies of the bus and
       sense-line wire estimates.
     - ``make bounce-transfer`` at three corners; ``benches/edge_pair.sp``.
   * - DR26
     - RrefR returning through RRTN doubles the current that every bench divides by to find
       Rref.
     - minor
     - RrefR returns through its own port RREPRTN, which the benches join to the fuse-return
       line after the ammeter of RRTN.
     - ``threshold`` at every corner; ``sense_residual``.
   * - DR27
     - The mismatch of the two paths' bounce transfers limits the rejection to about 0.4% at
       3 sigma, while the model used the nominal sample only.
     - minor
     - The bounce transfer is run on seeded mismatch samples at the worst corner, and its
       spread is a term of the model.
     - ``make bounce-transfer`` (mismatch samples); ``model``.
   * - DR28
     - A program-verify segment switched into the reference leg below the sense point puts a
       switch outside the loop.
     - minor
     - Each verify leg will sit behind its own force and sense select, the replica's too.
     - The program-verify read, which is later work and not built.
   * - DR29
     - An always-on replica select and four more memories add leakage at 125 C to a
       power-down current already over its stretch row.
     - minor
     - EN drives the replica's select. The replica's memories still raised the current to
       5.5 uA (schematic, fast), and both column sinks are now cut in power-down, which
       brought it to 4.0 uA (the design failures page).
     - ``powerdown`` at fast (stretch row, unmet and listed).
   * - DR30
     - Under the specification's bounce with a slow aggressor, VDD reached its low level just
       before LAT while a 3 Rref fuse held X near the rail and the dummy input sat 0.46 V
       below VDD, so at -40 C the latch took about 18 ns and a blown fuse read 0.
     - serious
     - XR now takes the dummy's place. It is held and loaded like X, so it follows VDD as X
       does, and with the step 2 ns before LAT the input pair still sees about 0.48 V of
       source-gate voltage at slow. The latch's input pair is unchanged.
     - ``latch_low`` at slow (row ``latch_decision_low_supply``, X at the rail and +-0.25 uA
       about balance, VDD 100 mV down and VSS 50 mV up from 2 ns before LAT); ``bounce``
       reads a second time under a slow aggressor whose low level holds across 11 of the 16
       compares; ``make bounce-sweep`` over five half periods from 8 to 80 ns.
   * - DR31
     - A VDD-down edge just before the hold let go left X and XR near 0.4 V below VDD, so
       the pmos pair on VDD stalled and one-bits read 0 at slow.
     - serious
     - Not mended: an nmos pair cured it but broke other rows when drawn (the design
       failures page). ``bounce_after_lat_75`` is listed unmet.
     - ``bounce_lat`` at slow (rows ``bounce_after_lat_75`` and ``bounce_after_lat_25``);
       the model's window after LAT.
   * - DR32
     - With PHC low through the wait, SNS sat at 180.5 mV until bit 0 at ss, -40 C, 1.08 V,
       bcs.
     - serious
     - The sequencer raises PHC with EN.
     - ``startup``; ``make crossings`` at that corner; the reset test.

What the covering runs measured, with the drawn cells extracted: the open and shorted bits
read right at every corner (DR23), and the planted shared gate is caught. The noise of X - XR
is 0.226, 0.179 and 0.279% of Rref at tt, slow and fast (DR24, model), so the longer
strobe delay of the latch control was needed to bring fast within 0.28% (the design
failures page, "Noise of X - XR over a short integration"). The three seeded samples of the
bounce transfer at fast spread the summed shift by 0.007%, which the model adds three times
(DR27). ``latch_low`` decides in 9.78 ns at slow (DR30), and the bounce sweep misread none of
its 1080 reads.
