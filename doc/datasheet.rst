haifuse eFuse read path
=======================

haifuse reads 16 eFuses against one on-die rppd reference resistor (Rref, 2 kOhm) in the
IHP SG13G2 process. Each bit is read with a two-step switched-current (S2I) memory. The
memory first stores the current that the reference draws at 0.2 V, then the same shared
clamp and the same memory transistors carry the fuse current, and only the difference
reaches a regenerative current-input latch. The trip point is set by the ratio of fuse to
reference, so to first order it does not depend on device matching, supply or temperature,
and no trim is needed. A fuse above Rref reads 1 (programmed).

A replica path stores and compares in the same phases: a second memory pair on its own clamp,
driven by its own op-amp across a copy of Rref (RrefR) that EN keeps selected. The latch
compares the main memory's drain X with the replica's drain XR, so what a supply edge, the
loop or the switches do to both paths reaches the latch in common mode.

The read path is a macro (``haifuse_top``) driven by a SystemVerilog sequencer
(``haifuse_seq``), which steps the phases of every bit, collects the 16 bits into a word and
raises DONE within 64 cycles of a 20 MHz clock.

Block diagram
-------------

::

                                  VDD                                   VDD
                     haifuse_sense: main pair Mc + Mf    replica pair Mcr + Mfr (same phase lines)
                                  |                                      |
                                  X ------> haifuse_latch <------------- XR
                                  |         regenerative, DOUT           |
     VREF, EN --> haifuse_bias --AOUT--> haifuse_clamp (main)   AOUTR --> haifuse_clamp (replica)
                  two op-amps:       |                                   |
                  + VREF, - SNS      S --+---------+--- ... ---+         SR, loaded as S
                  + VREF, - SNSR         |         |           |         |
                  Rref, RrefR, VBF  haifuse_select select 0 ... select 15   haifuse_select (EN)
                  REFTOP RRTN       (reference)    |           |         |  SNSR, loaded as SNS
                  RREPTOP RREPRTN        SNS ------+--- ... ---+         RrefR
                                                FUSE0 ...  FUSE15
     haifuse_seq: EN SELREF SEL[15:0] PHC PHF LAT, captures DOUT into Q[15:0], raises DONE

The main op-amp forces VREF across whichever resistor is selected, through the clamp that
the reference and all fuses share. It senses the resistor through a sense switch that
carries no current, so the clamp's Vgs and the force switch's on-resistance lie inside the
loop. The replica's op-amp does the same across RrefR, on the same VREF and bias lines, and
the replica's column carries copies of the main column's sink and loads. The latch holds X
and XR near their fine-phase voltage until the compare, each with its own copy of the hold
level, so the memories see the same drain bias in both halves of a bit, and then integrates
X - XR for 2.4 to 4 ns before it regenerates.

Pins
----

The pins of ``haifuse_top`` are listed below. Logic inputs swing from VSS to VDD, and each
has its own input buffer.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V supply of the read path
   * - VSS
     - supply
     - ground of the read path
   * - VREF
     - analog in
     - 0.2 V reference from the bandgap on the same die ground, forced across the selected
       resistor
   * - EN
     - in
     - high enables the bias loop and the latch, low is power-down
   * - RRTN
     - analog
     - return of the reference resistor, joined to the fuse-return line so that the
       reference and the fuses return alike
   * - RREPRTN
     - analog
     - return of the replica's resistor RrefR, joined to the fuse-return line like RRTN
   * - FUSE0 to FUSE15
     - analog
     - fuse k lies between FUSEk and the fuse-return line
   * - SELREF
     - in
     - selects the reference resistor
   * - SEL0 to SEL15
     - in
     - selects fuse k. At most one of SELREF and SEL0 to SEL15 may be high at a time
   * - PHC
     - in
     - coarse phase, the coarse memory is diode-connected while high
   * - PHF
     - in
     - fine phase, the fine memory is diode-connected while high
   * - LAT
     - in
     - low resets the latch and, once PHF has fallen, holds X. The rising edge starts the
       decision
   * - DOUT
     - out
     - the bit, valid from the decision after LAT rises until LAT falls, low while LAT or
       EN is low

The ports of ``haifuse_seq`` follow. Its outputs come from flip-flops on both clock edges.
phf and lat are each the AND of two flip-flops clocked on opposite edges, so they cannot
glitch.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - in
     - 1
     - 20 MHz clock, both edges are used
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - start
     - in
     - 1
     - a read starts at a rising edge of clk with start high and busy low
   * - dout
     - in
     - 1
     - DOUT of ``haifuse_top``
   * - en, selref, phc, phf, lat
     - out
     - 1
     - to EN, SELREF, PHC, PHF and LAT
   * - sel
     - out
     - 16
     - sel[k] to SELk
   * - q
     - out
     - 16
     - the word read, bit k from fuse k, cleared when a read starts and held after it
   * - done
     - out
     - 1
     - high from the end of a read until the next read starts
   * - busy
     - out
     - 1
     - high from start until done

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 20
     -
     - MHz
   * - Clock duty cycle, as simulated and timed for every figure below
     -
     - 50
     -
     - %
   * - VREF
     -
     - 0.2
     -
     - V
   * - Rref, measured at the sign-off corners
     - 1836.4
     - 1999.9
     - 2177.8
     - Ohm
   * - Fuse resistance read as 0
     - 0.5
     -
     - 0.95
     - Rref
   * - Fuse resistance read as 1
     - 1.05
     -
     - 3
     - Rref
   * - VDD bounce at the die, peak to peak
     -
     -
     - 100
     - mV
   * - VSS bounce at the die, peak to peak
     -
     -
     - 50
     - mV

The sign-off corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast
(ff, 1.32 V, 125 C, bcs passives). Rref moves by about 10% over process and 2.5% over
temperature, and every fuse value in the testbenches is a multiple of the Rref measured at
the same corner and sample. Each fuse is modelled with 5 Ohm of column wire and 50 fF at each
end, and the fuses and RRTN return through 2 Ohm of pad pull-down and 1 pF to VSS. VREF is
driven through 10 kOhm, every logic input through 1 kOhm, and DOUT drives 10 fF. The bounce
is a square aggressor with 0.5 ns edges through the package (0.5 Ohm, 200 pF on the die),
asynchronous to the clock. Open and shorted fuses were simulated only as the bit ahead of
a searched bit, whose trip point they move by at most 0.15%.

Read operation
--------------

A read starts when start is sampled high. The sequencer raises EN with the reference
selected and PHC high, so the bias loop starts into its normal load, the coarse memory
carrying the reference current, and waits 12 cycles. PHC stays high through the wait and
the coarse phase of bit 0 and falls in slot 2. The sequencer reads the 16 columns at 3
cycles each, starting with bit 0, and raises DONE and drops EN 60 cycles after start (3 us
at 20 MHz). Q holds the word until the next read starts.

A bit takes six slots of half a clock period (25 ns at 20 MHz), because the phases change on
both clock edges. The slot lengths therefore follow the clock's duty cycle.

.. list-table::
   :header-rows: 1
   :widths: 8 10 82

   * - Slot
     - Time
     - Event
   * - 0
     - 0 ns
     - previous column deselected, reference selected, PHC rises and the coarse memory
       stores the reference current
   * - 2
     - 50 ns
     - PHC falls, then PHF rises after the phase drivers' non-overlap and the fine memory
       stores the residue
   * - 3
     - 75 ns
     - PHF falls, the hold engages after the non-overlap, LAT falls and resets the latch
   * - 4
     - 100 ns
     - reference deselected, then column k selected (break before make, force switch
       before sense switch)
   * - 5
     - 125 ns
     - LAT rises, the latch regenerates and holds DOUT until the next slot 3
   * - 6
     - 150 ns
     - the sequencer captures DOUT into q[k], and slot 0 of the next bit begins

::

              0 ns    25      50      75      100     125     150
              slot 0  slot 1  slot 2  slot 3  slot 4  slot 5  slot 0
    CLK      _/-------\_______/-------\_______/-------\_______/---
    PHC      _/---------------\_______________________________/---
    PHF      _________________/-------\___________________________
    SELREF   _/-------------------------------\_______________/---
    SEL[k-1] -\___________________________________________________
    SEL[k]   _________________________________/---------------\___
    LAT      -------------------------\_______________/-----------
    DOUT     ====== bit k-1 ==========\________________X== bit k =
                                                              ^ q[k]

The plot below shows one marginal bit at tt from a transient of the extracted core, with
the phases from sources that follow the sequencer's slots. Bit A (0.5 Rref) precedes bit B,
which is simulated once at 1.05 Rref and once at 0.95 Rref. From the switch-over in slot 4
the hold keeps X near XR while the error current flows. When LAT
rises the hold lets go and the latch decides, and DOUT rises for the 1.05 Rref fuse about
4 ns later.

.. image:: plots/read_waveforms.png

Power-down
----------

With EN low both op-amps and their bias are switched off, both clamp gates are pulled to
VSS, the column sinks are cut, VBF is parked at VDD and the latch is held in reset, so DOUT
is low. The sequencer drops EN
when a read ends. After EN rises, the bias loop settles well within the 12-cycle wait.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the tt, slow and fast corners, and over the 30 samples
of the mismatch run where the parameter names it. Typical is tt. "Extracted" means that the
sense cell, clamp, select and latch are simulated from their extracted layouts (parasitic
capacitance), and the bias cell and the two control cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 12 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
     - Netlist
   * - Bit errors of the 16-bit pattern at 0.5, 0.95, 1.05 and 3 Rref
     - 0
     - 0
     - 0
     - bits
     - 0
     - CI run of commit 90b7880
     - extracted
   * - Bit errors of the same pattern under 100 mV VDD and 50 mV VSS bounce, square and slow aggressor
     - 0
     - 0
     - 0
     - bits
     - 0
     - CI run of commit 90b7880
     - extracted
   * - Bit errors of the same pattern under the square aggressor with its VDD-down edge 0.8 ns before LAT crosses half the supply at the pin in every bit, 75 ns and 25 ns half period (slow only)
     -
     -
     - 5, 0
     - bits
     - 0 (unmet at 75 ns)
     - CI run of commit 90b7880
     - extracted
   * - Bit errors of an open (1 MOhm) and a shorted (10 Ohm) fuse
     - 0
     - 0
     - 0
     - bits
     - 0
     - CI run of commit 90b7880
     - extracted
   * - Cycles from start to done
     - 60
     - 60
     - 60
     - cycles
     - at most 64
     - CI run of commit 90b7880
     - extracted
   * - Mean VDD current from start to done
     - 382.7
     - 531.4
     - 779.2
     - uA
     - at most 700 at tt
     - CI run of commit 90b7880
     - extracted
   * - Threshold error, mean - 3 sigma to mean + 3 sigma of 30 samples
     - -1.00
     - -0.74 to +0.44
     - +0.69
     - % of Rref
     - within ±2.5 (stretch ±1.5)
     - CI run of commit 90b7880
     - extracted
   * - Threshold error, mean of 30 samples
     - -0.18
     - -0.15
     - -0.15
     - % of Rref
     -
     - CI run of commit 90b7880
     - extracted
   * - Threshold error, sigma of 30 samples
     - 0.14
     - 0.20
     - 0.28
     - % of Rref
     -
     - CI run of commit 90b7880
     - extracted
   * - Trip-point shift of a bit after an open, shorted or 3 Rref fuse
     - 0.05
     - 0.05
     - 0.10
     - % of Rref
     - at most 0.3
     - CI run of commit 90b7880
     - extracted
   * - Trip point of bit 0 after EN rises, against bit 1 (slow only)
     -
     -
     - 0.10
     - % of Rref
     - at most 0.3 at slow
     - CI run of commit 90b7880
     - extracted
   * - Bit errors of a read reset in bit 3 and started again (tt only)
     -
     - 0
     -
     - bits
     - 0 at tt
     - CI run of commit 90b7880
     - extracted
   * - Bias loop phase margin, worst of Rref, 0.5 and 3 Rref selected, and the replica loop
     - 71.0
     - 72.5
     - 74.4
     - deg
     - at least 55
     - CI run of commit 90b7880
     - extracted
   * - Bias loop phase margin with an open fuse selected
     - 53.6
     - 54.0
     - 59.8
     - deg
     -
     - CI run of commit 90b7880
     - extracted
   * - Bias loop unity-gain frequency, Rref selected
     - 36.5
     - 47.0
     - 47.4
     - MHz
     -
     - CI run of commit 90b7880
     - extracted
   * - Bias start-up from every node at 0 V, EN to SNS within 1%
     - 89.2
     - 94.2
     - 119.5
     - ns
     - at most 500
     - CI run of commit 90b7880
     - extracted
   * - Power-down VDD current (fast only)
     -
     -
     - 4.03
     - uA
     - at most 2 at fast (stretch)
     - CI run of commit 90b7880
     - extracted
   * - S2I residual of the sense cell's main pair at the corner's reference current
     - -0.30
     - +0.01
     - +0.24
     - % of the stored current
     - within ±0.4
     - CI run of commit 90b7880
     - extracted
   * - Latch decision time, 0.25% of the reference current
     - 3.74
     - 5.27
     - 8.42
     - ns
     - at most 12.5
     - CI run of commit 90b7880
     - extracted
   * - Latch decision time at the bounce's lowest supply, X at the rail or ±0.25 uA about balance (slow only)
     -
     -
     - 9.78
     - ns
     - at most 12.5 at slow
     - CI run of commit 90b7880
     - extracted
   * - Column settling after the switch-over
     - 9.3
     - 9.6
     - 15.3
     - ns
     - at most 25
     - CI run of commit 90b7880
     - extracted
   * - Misread probability of 0.95 and 1.05 Rref fuses under bounce, threshold at ±2.5%
     - -30.26
     - -16.46
     - -11.05
     - log10
     - at most -9; not met at slow under the stall described below
     - CI run of commit 90b7880
     - model
   * - Noise of X - XR referred to the latch input
     - 0.179
     - 0.226
     - 0.279
     - % of Rref rms
     -
     - CI run of commit 90b7880
     - model
   * - Bounce transfer, worst shift for one supply edge before PHF opens plus one from the fine sample through the latch's aperture
     - 0.421
     - 0.593
     - 0.606
     - % of Rref
     -
     - CI run of commit 90b7880
     - model
   * - Model against transistors on threshold error, nominal sample
     - 0.011
     - 0.134
     - 0.134
     - % of Rref
     - at most 0.5
     - CI run of commit 90b7880
     - model

The rows come from ``.ci/run`` on a clean clone of commit 90b7880, whose circuits, layouts
and sequencer this design keeps, and the model rows from the model bench in the same run. The power-down
current misses its stretch bound of 2 uA at the fast corner. Reads under a square aggressor
whose VDD-down edge begins 0.5 to 1.0 ns before LAT crosses half the supply fail at slow: with
a 75 ns half period, so that the edge comes at that place in every bit, 5 of the 8 one-bits
read 0. With a 25 ns half period the word, with a 1.05 Rref fuse in bit 0, reads right. The
edge leaves X and XR 0.35 to 0.45 V below VDD as the hold lets go, and at -40 C the latch's pmos input pair then
regenerates too slowly for the capture (the design failures page). The latch then decides
after the capture, so a fuse above the threshold reads 0 however far it sits from it: the
pattern's one-bits are four 1.05 Rref and four 3 Rref fuses, so the 5 lost include a 3 Rref
one. The misread row's figures are the model's, whose single supply edges do not reproduce
this stall; under that aggressor the misread probability at slow is set by how often an
edge lands in that window. The bounce rows were run with
100.3 to 100.6 mV of VDD bounce and 54.0 to 54.2 mV of VSS bounce at the die. Trip points
found on DOUT at the sign-off tolerances are good to about one bracket either way (0.1% of
Rref in the threshold search, 0.05% in the first-bit search), because the latch's decision
near the trip point depends on the simulator's tolerances (the threshold split page). The
recovery search runs at a relative tolerance of 2e-5, where its four trip points agree to
within one bracket of 0.05%.

.. image:: plots/threshold_error.png

.. image:: plots/loop_gain.png

The trip-point shift for a single supply edge, read at the latch input against the edge's
position before PHF opens and before LAT rises, comes from the bounce transfer run of the
extracted core at each corner (commit 1159047).

.. image:: plots/bounce_shift.png

Layout
------

The sense cell, the clamp, the select (placed 18 times) and the latch are drawn. The main
and replica memories share one row with dummy ends, in a finger order that is its own mirror
image, and the replica pair's capacitors and switches are the mirror image of the main
pair's. The latch's input pair and its two hold-level copies are common centroid, and X and
XR are routed alike, so that supply edges stay common mode. The bias cell and the control
cells have no layout yet.

.. image:: plots/layout.png

The plots are made by ``make datasheet``, which needs matplotlib for ``$PYTHON_EXE``. The
threshold plot reads the sign-off run named in the table, and the waveform and loop-gain
plots come from short runs of the extracted core at tt that the script starts itself.
