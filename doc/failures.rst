Design failures
===============

Each failure met while designing the read path is noted here with its cause and its fix.
Figures come from schematic runs at the corner named.

Fine memory below the clamp's headroom
--------------------------------------

The fine memory was first sized as a 1 um by 1 um PMOS. At 10 uA it needed a source-gate
voltage of 0.82 V at tt and 0.85 V at slow, so X sat at 0.38 V in the fine phase at tt and
0.23 V at slow, below the 0.34 V that the clamp and the selected resistor need. The cause
is the low current density that a square device reaches in this PDK's low-voltage PMOS.
The fine memory is now 6 um by 0.5 um, at the coarse memory's current density, so X moves
by less than 20 mV between the coarse and the fine phase. The VBF diode in the bias cell
and the hold replicas in the latch are copies of the same device.

Shared hold level pulled to VDD
-------------------------------

With one hold level for X and the latch's dummy input, the error current of a 3 Rref fuse
(about 67 uA into the hold) pulled the level, and the dummy with it, up to VDD. Both latch
inputs were then off and the bit read 0. X and the dummy now have hold levels of their own,
each a pair of fine-memory copies fed 20 uA, so the dummy keeps its level whatever X
carries. The cost is the random offset between the two levels, which stands in the
threshold's mismatch run.

Op-amp bias kicked by a railed output
-------------------------------------

The op-amp was first biased straight from the beta multiplier. When an open fuse railed the
output, the edge coupled into the multiplier's gate line, and its slow inner loop left a
0.4% current error 50 ns later, inside the next bit's fine phase. The op-amp now has a
diode of its own (``vbpa``) fed from the multiplier, which recovers within a few ns.

Off-select leakage at fast
--------------------------

Each off force switch leaks about 70 nA at fast and 125 C, so the 16 off columns put about
1.1 uA into the shared column bus, 1.1% of the reference current. In this PDK the
off-current times the on-resistance of a short NMOS is nearly fixed, so the 10 mV drop and
a leakage far below 0.1% cannot both be had, and stacking two switches did not change the
product. The same 16 switches are off in both halves of a bit, so the leakage is stored
with the reference and only its change between the halves reaches the trip point. It is
left as it is, and the threshold run at fast measures what remains.

Read transient stopped after DONE
---------------------------------

The read bench stopped with "timestep too small" at 3.22475 us, 120 ns after the sequencer
dropped EN, with a time step of 1.25e-22 s, one or two ulp of the simulation time. The same
instant failed with EN held high, with trapezoidal integration, with a shunt on every node and
with a larger minimum breakpoint spacing, and a read that was reset in the middle stopped there
too, so neither power-down nor the circuit was the cause. 3.22475 us is the start of the 64th
falling edge of the bench clock, whose rise time plus pulse width was exactly half its period,
and there the pulse source and the event scheduling of the bridges placed two breakpoints one
ulp apart. The clock's pulse width is now 24.49 ns instead of 24.5 ns. The read now stops
when DONE is high, and 3.4 us, 300 ns after DONE, is only its limit. A read that is reset in
bit 3 and started again has a limit of 4.4 us and reads the right word (the ``restart``
bench).

Time step collapsed at a phase edge
-----------------------------------

In the first whole sign-off run one threshold sample of 90 (fast, seed 21) stopped at the PHF
edge with "timestep too small" under gear. The threshold deck then integrated by the
trapezoidal rule. In this work the same kind of stop came back with either method, at the PHF
edge (gear, 1 fast and 5 slow samples of 30), at bit A's strobe (trapezoidal, recovery at slow)
and 75 ns into bit 0 (trapezoidal, first-bit search at slow), each time with a step of a few
ulp at node vdd. Any change of the step sequence moved or removed it: a different stop time by
one ulp, a tighter or looser tolerance, a node shunt or a smaller maximum step each cured one
case and left others. The searches and the read now run as command benches
(``benches/search.py``, ``benches/read.py``): a run whose time step collapses is run once more
in a new ngspice process with the other integration method, both logs are kept, and the bench
prints ``retries``. A run that collapses with both methods fails. At first the retry read
the method only from the deck's own lines, so a deck that took gear from the sign-off header
(the read bench and the bounce sweep) was run again with gear; the bounce sweep at tt then
failed at the same instant twice. The retry now reads the included header as ngspice does.
The first-bit search at slow stopped twice under the trapezoidal rule, both in a whole
sign-off run of the design of commit dcdf4de and in a bench run of the same tree, so its
retry repeated a search of about 7 minutes at the end of the sign-off run. That deck now integrates by gear
from the start, which gave the same figures as the retry (``bit0_pct`` +0.14427%,
``bit1_pct`` +0.39427%) in 423 s instead of 913 s. A shunt of 1e12 Ohm on every
node was tried as well and taken out again, because with it the latch bench's operating point
failed at slow by every stepping method.

The trip-point searches now rerun a collapsed transient themselves, because each of their
transients continues from a run saved before the searched column is selected
(``benches/trip_search.inc``) and a rerun of the whole search would repeat all of them. The
transient that collapsed is run once more from time 0 with the other method. When it was the
saved run, the transients after it continue from the rerun and so keep its method. The deck
prints a line that begins with ``retry:`` before each rerun, and ``benches/spice_run.py``
fails a run that has more collapses than such lines, which is a rerun that collapsed as well,
and never runs such a deck again as a whole. The deck method stays as it was: trapezoidal
for the threshold and recovery searches and gear for the first-bit search.

The bounce sweep's deck runs its eight delays in one ngspice process, and at tt one of them
collapsed, which stopped the 31.7 ns sweep. Its deck now runs a collapsed delay once more by
the trapezoidal rule after a reset, before it reads the bits, and prints a ``retry:`` line.

Late loop recovery at slow
--------------------------

At slow, after an open fuse the clamp gate sat near 15 mV when the reference was selected
again, and the op-amp slewed it back too late for the next coarse sample, so the next bit's
trip point moved by about 0.36% of Rref. The cause is that nothing draws current from the
column bus with an open fuse: the clamp charges S and the fuse pin above VREF and cuts off.
The bias cell now sinks about 10 uA from S in every phase, through an rppd resistor, so that
edges coupled into the bias lines do not become column current. Both halves of a bit carry
it, so it cancels like the off-select leakage, and the loop stays in regulation on an open
fuse. With 2.5 uA the bus discharged too slowly to bring the gate back within bit A; 5 uA
recovered in time but left the loop with about 43 degrees of phase margin on an open fuse at
tt, and 10 uA gives 54 degrees. The trip point after an open fuse now
equals that after a 3 Rref fuse at every corner.

A 0.5 Rref or shorted fuse still rails the clamp gate to VDD, because the memory cannot supply
the current that the loop asks for. The op-amp leaves that state in about 30 ns and then
settles with a tail of about 13 ns, so at slow SNS is 0.9 mV low at the end of the next coarse
phase and 0.15 mV low at the end of the fine phase. The trip point after such a bit is 0.2% of
Rref higher at slow than after an open or 3 Rref fuse and unchanged at tt and fast. That is
within the recovery row, and the threshold bench, whose searched bit follows a 0.5 Rref bit,
carries it. A ceiling on the clamp gate is the next step if the margin is needed.

Offset from the release of the latch's hold
-------------------------------------------

The threshold's mean was +0.51% of Rref at tt, +0.87% at slow and +0.31% at fast, with the
5 Ohm column wire contributing -0.25% and the S2I residual -0.03% to +0.3%. The largest term
was the release of the latch's hold at LAT. Its transmission gate (2 um nmos, 4 um pmos) left
about +1.3 fC on each side when it opened, which lifted the dummy node by 11.6 mV at tt. X lost
that charge within the 3 ns strobe delay through the clamp's and the memories' output
conductance (about 86 uS), while the dummy kept it, so X read 5 to 9 mV low against its dummy,
+0.35% to +0.6% of Rref. The hold pmos is now 2.4 um, which balances the channel and overlap
charge of the two devices over the X range, so the step on the dummy is 0.5 mV at tt, -0.45 mV
at slow and 1.6 mV at fast. X also carried 25 fF more than its dummy (115 fF against 91 fF),
mostly the estimated route between blocks, and the dummy's memory-switch and clamp copies were
widened to match it within 1%, so supply edges stay common-mode.

Power-down current at fast
--------------------------

At fast and 125 C the read path draws 3.06 uA with EN low, against the 2 uA stretch row. Split
by block (separate supplies in a copy of the top level): bias cell 0.90 uA, sense cell
0.65 uA, latch 0.54 uA, 16 column selects 0.48 uA, phase control 0.32 uA, latch control
0.14 uA, reference select 0.03 uA. The sense cell's share is the off current of the 60 um of
memory pmos, which flows through the clamp, and the bias cell's is the op-amp's 56 um output
pmos and 24 um tail at zero gate drive. One attempt was made: a pull-up on the coarse memory
gate in power-down and a 0.5 um long latch header. It gave 3.01 uA, because the memories leak
at zero gate drive as well, and was taken out. A header in series with the memories would cost
the headroom that slow needs, so the stretch row stays unmet. The sign-off run of the design
with the drawn cells measured 4.03 uA at fast; the rise from 3.06 uA came with later changes
(the column-bus sink, the wider dummy devices on the latch's dummy input, the decoupled and
doubled op-amp bias, and the extracted layouts), which no run has split by block.

Memory time constants read on X
--------------------------------

The first sense-cell bench took the memories' time constants from X after a 2 uA step. X
jumps through the switch resistance before the gate moves, so the bench read 0.07 ns for the
coarse memory and 12.4 ns for the fine one at slow. It now takes them from the gate voltages,
as the area over the step: 2.1 to 2.2 ns for the coarse memory and 2.1 ns (fast) to 4.4 ns
(slow) for the fine one. The fine memory is slower than the plan's 3.5 ns at slow because its
switch has little overdrive at -40 C with X at 0.53 V. In the 25 ns fine phase it still
settles to 0.3% of the coarse error, under 0.01% of Rref, so it was left as it is.


Supply edges stored through the op-amp's bias lines
---------------------------------------------------

The read bench under bounce misread one bit at fast in a sign-off run of the drawn read path.
A trip-point search with a single edge of both supplies (VDD 100 mV, VSS 50 mV, through the
package) before PHF opens of the searched bit's reference half (fast, drawn cells extracted)
moved the trip point by 2.3 to 2.6% of Rref for an edge 5 ns before PHF opens, 4.5% at 2 ns and
5.6 to 5.9% at 1 ns. The waveforms (schematic, fast, 1.0 Rref) showed the reference current
1.6 uA low 5 ns after a VDD edge, with a tail of about 5 ns: the op-amp's ``vbpa`` diode, whose
gate line carries the Miller capacitance of the 56 um output device, lagged VDD by 6 to 9 mV,
and ``vbn`` lagged VSS, so the output stage's and the tail's currents stepped and the loop had
to pull the clamp gate back. ``vbpa`` now has 2.6 pF to VDD and ``vbn`` 1.3 pF to VSS, and a
start-up pull on ``vbpa`` keeps the start-up at 90 to 139 ns (schematic bias cell). With the
decoupling alone, the recovery row failed at fast in the next sign-off run (0.75% of Rref after
a shorted fuse, drawn cells extracted): the railed output kicked the decoupled ``vbpa`` and
its 6 uA diode brought it back with a time constant of about 25 ns. A search of the trip point
after a 0.5 Rref and a shorted fuse at fast (extracted) gave a shift of 0.25% before the
decoupling, 0.70% with 2.6 pF, 0.65% with 1.3 pF, and 0.05% with 2.6 pF and the diode and its
feed doubled to 12 uA, which is what was built. With it, the single-edge searches at fast
gave trip points of +3.5% and -3.3% for edges 2 ns before PHF opens and -1.45% for a VDD
rise 5 ns before (quiet: -0.30%). The same
searches then gave +1.0 and -1.6% at 5 ns, +3.0 and -3.1% at 2 ns and +5.0 and -5.0% at 1 ns,
and the read bench under bounce read the right word at fast.

An edge in the last 2 ns before PHF opens is still stored at several percent of Rref: at that
instant X is still following VDD through the fine memory's diode, which carries X's
capacitance to VSS (the clamp drain, the switches and the route), and the loop has not yet
returned the column current. Both settle in about 2 ns, so a bound of 1% for that window needs
a faster memory and loop, or less of X's capacitance on VSS. The trip-point shift per edge is
the model's bounce transfer run, which is not built yet.

Trip point under single supply edges
------------------------------------

The bounce transfer run (the bounce transfer page) measures the trip point of one bit under a
single step of both supplies at the specification's amplitudes, against the edge's position.
The plan budgets 1.0% of Rref for an edge before PHF opens and 0.5% for one from the fine
sample to LAT. A first model run at tt (drawn cells extracted, steps from the quiet supply
downwards, before the change below) found 5.1% for an edge 0.9 to 1.4 ns before PHF opens and
2.5% for one 0.5 to 0.6 ns before LAT.

Cause. X carries the clamp's drain, the switches and the route to VSS and little to VDD. In
the fine phase X follows VDD through the fine memory's diode, so an edge drags X against its
capacitance to VSS, and the current that charges it reaches the fine memory's gate (the fine
gate moved by -23 mV for an edge 1 ns before PHF opens, schematic, tt). An edge on VSS also
moves the column current until the loop has pulled the clamp gate back by about 9 mV: the
reference current was 0.87% low 5.5 ns after an edge, with a slow tail. The fine memory
stores both when PHF opens. Before LAT, the memories store at one supply and compare at the
other, and the trip point follows the supply by about 1% of Rref for a 150 mV change at tt.

Three attempts, each judged by trip-point searches at a few edge positions near the worst
(schematic, tt, steps from the quiet supply) unless named:

1. X got 0.6 pF (MIM) to VDD in the sense cell, and the latch's dummy input the same, so that
   X follows VDD through its own capacitance and the latch still sees edges in common mode.
   The window before PHF fell to 1.97% and 1.93% (fall and rise) and the one before LAT to
   0.56% and 0.32%, with the S2I residual and the latch's balance within their rows at every
   corner. It was drawn into both cells (commit cc4bf8e), and the bounce transfer run of that
   commit measured 2.67 to 2.95% before PHF opens and 1.58 to 1.86% before LAT at tt, 2.74
   and 1.76% at fast and 4.42 and 3.93% at slow, with the window before LAT reaching back to
   PHF opening. The sign-off run of the same tree then failed two rows that the design had
   met: bit 0 after EN rose to 0.55% of Rref at slow (row: 0.3%), since X's capacitance slows
   its first settling, and 7 of the 30 slow samples of the threshold bench collapsed their
   time step with both integration methods. The capacitors were taken out again, so the
   design keeps the rows that it meets, and the bounce transfer stays as the model measures
   it on the design without them.
2. 1.2 pF and 2.4 pF on X. 1.2 pF gave 1.62% and 1.43% before PHF opens, but the latch's
   balance at slow rose from 0.55 to 2.13 uA, since X's capacitance slows the hold. 2.4 pF
   moved the S2I residual to -0.56% at tt, outside its +-0.4% row, and the latch's balance at
   slow above 6 uA. Not built.
3. The loop instead: 0.3 or 0.6 pF from the clamp gate to VSS (1.81% and 1.88%, with the
   phase margin down to 67.9 and 61.0 deg), more decoupling of the op-amp's bias lines and
   VBF (no change), and a longer clamp, 1 um or 0.75 um (1.96 to 1.98%). Not built.

With or without the capacitors, the two windows together stay well above the 2.5% of margin
of the misread row, so that row stays unmet with its best figure in the pending list. What remains
is set by the loop's bandwidth against a VSS edge, by X's capacitance to VSS, and by the
trip point's supply dependence between the two halves of a bit; a filtered or regulated
local supply for the memories and the op-amp, or a faster loop, would be the next step, and
neither was tried.

A probe of one edge 10 ns before PHF opens (VDD falling 100 mV while VSS rises 50 mV, a fuse
at Rref, bit A of the two-bit fixture, each node compared with a quiet run of the same deck)
was run afterwards at tt and slow on the design of this commit, with the drawn cells
extracted. The deck was a scratch copy of the threshold fixture and is not committed. It
separates three causes:

- The column current. At tt the reference current was 6.0 uA low 1 ns after the edge,
  1.3 uA low after 3 ns, 0.36 uA low when PHF opened and still 0.18 uA low 34 ns after the
  edge. By then SNS had moved 0.65 mV against VREF, because the op-amp's bias lines drift to
  their levels at the new supply. Before the edge, at 1.275 V across the die, ``vbpa`` sat
  5.9 mV lower against VDD than in the quiet run at 1.2 V. On its 2.6 pF it had come back to
  2.3 mV lower when PHF opened and stood 3.3 mV higher 59 ns after the edge, and ``vbn`` on
  1.3 pF drifted in the same way against VSS. The op-amp's offset follows its bias currents, so every edge in the
  15 ns before PHF opens is stored through this tail, and one in the last 3 ns through the
  loop's first response, which the 45 MHz crossover reduces by only e in 3.5 ns.
- The fine loop at slow. When PHF opened the fine gate was 11 mV off its quiet level against
  VDD and still moving by 2 mV a ns, while X was 40 mV below its quiet level against VDD.
  The reference current was 0.62 uA high at that instant, after an undershoot of 5.6 uA.
- The hold level at slow. Through the compare X sat 41 mV higher against VDD than in the
  quiet run, held there by the hold level ``h``, which at 1.005 V across the die does not
  track VDD (the crossings page). The memories' output conductance turns the step of X
  between the fine sample and the compare into current, and it does not decay, so the slow
  curves are flat.

A design that meets the row has to hold the column current within about 0.2 uA through the
first ns after a 150 mV step of the supply, make the bias lines' levels independent of the
supply, and hold X at its fine-phase voltage against VDD at every supply. None of these was
tried.

The replica path is the fix that was built. Every cause above is the same in a path that is
built and biased alike, so a second memory pair stores the reference in the same phases
through its own op-amp, clamp and select, and the latch compares X against the replica's
drain XR instead of a fixed level. ``make bounce-transfer`` on commit 1159047, with the drawn
cells extracted, measured the worst window before PHF opens at 0.156, 0.182 and 0.175% of
Rref and the one before LAT at 0.305, 0.219 and 0.288% at tt, slow and fast, within the plan's
0.4% each, and three seeded samples at fast spread the sum by 0.007% (the bounce transfer
page). The misread row is met on the model with these figures (the model page); the model's
supply edges are single, and the stall after LAT below is not among them.

Blown fuse read 0 under a slow aggressor
----------------------------------------

A read of the specification's pattern under the specification's bounce, with an aggressor
half period longer than the bounce bench's 16 ns, read a 3 Rref fuse as 0 at slow on the
single-ended design. VDD reached its low level (0.98 V, VSS at 50 mV) about 2 ns before LAT
while the fuse held X near the rail. X sat 35 mV below VDD and the latch's dummy input 0.46 V
below it, so at -40 C neither pmos input conducted much, and the latch took about 18 ns from
its reset release to decide, after the sequencer's capture. The cause was the dummy's hold
level, which sat on its own capacitor and lagged the supply step.

The replica's XR took the dummy's place. It is held and loaded like X, so it follows a
supply step as X does. With the step 2 ns before LAT and X driven to the rail by the whole
reference current, the latch decided in 2.5 ns at slow (schematic, a trial deck of the same
case that is not kept) and 6.7 ns in ``benches/latch_low.sp`` with the drawn latch and sense cell extracted,
whose worst case is 6.9 ns at 0.25 uA about balance. The latch's input pair was left as it
was.

Power-down current with the replica
-----------------------------------

With the replica path the power-down current at fast rose to 5.53 uA (schematic). Split by
block in a copy of the top level with a supply source for each block: sense cell 2.81 uA, bias
cell 1.18 uA, latch 0.54 uA, 16 column selects 0.48 uA, phase control 0.32 uA, latch control
0.14 uA, the reference's and the replica's selects 0.03 uA each. The sense cell's share, now
four memories, flowed through the two clamps, whose gates EN holds low, and the column sinks
to VSS. Each sink resistor now has an nmos switch on ``eni`` in series, so in power-down the
column bus floats up and reverse-biases its clamp. That brought the sense cell's share to
1.31 uA and the total to 4.02 uA (schematic) and 4.03 uA with the drawn cells extracted
(``signoff sim signoff/haifuse.toml powerdown --corner fast``). The switch drops about 10 mV
at 10 uA in both paths alike. The rest is the off current of the memories through the off
force switches and of the two op-amps' output and tail devices, and the stretch row stays
unmet.

Noise of X - XR over a short integration
----------------------------------------

The first model run of the replica path (commit 71d1ae7, drawn cells extracted) put the noise
of X - XR at 0.364, 0.279 and 0.429% of Rref at tt, slow and fast against the plan's 0.28%,
and ``misread_log10`` at -6.8 and -5.3 at tt and fast.

Cause. Most of it is the two op-amps' output devices, which reach the column currents above
the loop's crossover. Its density at the latch input is nearly flat from 1 MHz to past 1 GHz,
so what the latch sees is set by how long it integrates X - XR between the hold's release and
its regeneration. The strobe delay of the latch control (150 fF on ``XCS``) gave 1.0 to
1.75 ns.

Fix. ``XCS`` is 360 fF (15.5 um square MIM), and the latch integrates for 2.4 ns at fast to
about 4 ns at slow. The model at fast then gave 0.279% (``signoff sim signoff/haifuse.toml
model --corner fast`` on commit e2abed7, extracted). 450 fF brought tt to 0.207%, but the
latch's decision at the bounce's lowest supply at slow rose to 11.09 ns against its 12.5 ns
row (``latch_low``, bias and control cells as schematics), so 360 fF was kept, which gives 9.78 ns there.
The latch bench's decision times with the extracted latch are 5.27, 8.42 and 3.74 ns at tt,
slow and fast.

Model stopped before the strobe at slow
---------------------------------------

The model's latch deck reads X - XR at the strobe in two runs 1 uA either side of the
balance, and those runs ended at 130 ns. With the longer strobe delay the strobe comes 5.4 ns
after LAT at slow (130.4 ns), so both measures found nothing. The deck printed a slope of
500 mV per uA and an integration of 0 ns, and the model stopped on its own check of the
integration, so the sign-off run had no ``model_agreement`` or ``misread_log10`` at slow and
failed. The same wrong slope gave a latch offset sigma of 0.006% instead of 0.12%, with no
error. The slope runs now stop at the strobe itself, and the deck quits with an error when it
finds no hold release or strobe.

Latch stalled by a supply edge as the hold let go
-------------------------------------------------

Under the specification's square aggressor with a 75 ns half period (one period a bit), the
one-bits read 0 at slow when the VDD-down edge began 1.0 to 0.5 ns before LAT crossed half
the supply at the pin (``signoff sim signoff/haifuse.toml bounce_lat --corner slow`` and
probes of the same deck on the first four bits, drawn latch extracted). The latch decided
22 ns after LAT, after the capture. This is not mended, and the row ``bounce_after_lat_75``
is listed unmet (5 of the 8 one-bits read 0 since the sequencer raises PHC with EN, 7
before). The 25 ns row, whose 1.05 Rref fuse in bit 0 read 0, is met since that change.

Cause. The hold tracks a supply step only through its switch, about 12 kOhm at slow, so an
edge in the last ns before the hold lets go leaves X and XR at their old level, and after
the release they keep it, because most of their capacitance is to VSS. The edge brought VDD
to within 0.35 to 0.42 V of X and XR, and at -40 C the latch's pmos pair on VDD carries
0.3 uA per um at 0.46 V of source-gate voltage and 0.005 uA per um at 0.35 V, so the latch
barely regenerated.

Attempts.

- A resistive keeper from each hold level (23 and 46 kOhm of rppd from X to h and XR to hr,
  switched by HOLD) was tried in a short deck of one bit: no gain (14.5 and 14.3 ns against
  14.5 ns) and a smaller signal at the strobe.
- Hold switches three and four times as wide: the one-bits still read 0 (decisions 22 ns
  after LAT), because XR still came out of the release 0.42 to 0.45 V below VDD.
- An nmos pair (8u/0.5u) precharged high and footed by the strobe: every bit decided within
  8 to 12.8 ns of LAT in the same probes, but ``latch_low`` rose to 13.2 to 14.2 ns against its
  12.5 ns row (schematic), because when the step comes 2 ns before LAT, X follows VDD down
  through the hold and keeps only 0.34 V above VSS.
- The same pair with 1 um gates (at -40 C the kit's nmos threshold falls with gate length,
  and 8u/1u carries about four times the current of 8u/0.5u at 0.34 V), the foot held high
  and all four nodes precharged. On the schematic at slow it met ``latch_low`` (11.8 ns) and
  both new rows. Drawn and extracted (``.ci/run`` on a clean clone of commit b17ac5b) it
  missed ``latch_low`` (14.76 ns), the threshold row at fast (mean - 3 sigma -2.54%, where the
  pmos latch gave -0.92%; the small regeneration devices of a precharged latch carry their
  mismatch to the input), and ``misread_probability`` at fast (-8.29), and the planted
  replica fault no longer failed ``open_short_read``. It also needed the foot held high and
  da and db precharged before ngspice found the operating point of the read decks. So the
  pmos latch was kept.

A latch whose pair keeps its drive against both rails (for example nmos and pmos pairs in
parallel, so that one of them always has 0.5 V) is the next step; it was not tried.

Bias loop starved through the wait
----------------------------------

At ss, -40 C, 1.08 V with bcs passives (Rref about 1.79 kOhm) SNS sat at 180.5 mV against
200 mV through the whole 12-cycle wait, so the start-up missed its 500 ns
(``signoff sim benches/crossings.toml startup --corner ss_cold_low_bcs`` with PHC rising
600 ns after EN: 624.4 ns). At tt the loop regulated, but X sat at 0.35 V instead of its
0.70 V, and PHC's rise kicked SNS by 0.8% (604.5 ns at tt). The start-up bench had raised
PHC with EN, while the sequencer raised it only in the last cycle of the wait, so no bench
saw this.

Cause. With PHC low the coarse memory carries no current, and X is fed only through the
latch's hold switch from the hold level, whose two pmos diodes cannot carry the reference
current and the column sink (about 122 uA there).

Fix. The sequencer raises PHC with EN, so the loop starts into its normal load with the
coarse memory diode-connected, as the plan meant. PHC stays high through the wait and the
coarse phase of bit 0. The start-up bench and the first-bit bench drive PHC as the sequencer
now does: 90.1 ns at that crossing and 94.2 ns at tt, and bit 0 from EN low moved 0.10%
from bit 1 at slow (0.05% before the change, so one 0.05% bracket of the search apart),
drawn cells extracted.
