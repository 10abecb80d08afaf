Design notes
============

Each failure met while the channel was brought up and its core drawn, with its cause and the
fix.

Column sinks without a gate line
--------------------------------

The first ``faglo_bias`` had a ``vbn`` port that nothing inside drove, so the gates of both
16 uA column sinks floated. The operating point of the channel failed with a singular matrix at
the sink gates. The reference diode on ``ibias`` is itself the gate line of the sinks, so the
port was dropped and ``faglo_analog`` takes ``ibias`` to the core.

Slow operating points
---------------------

Every ``.op`` of the whole channel took 30 to 60 s. ngspice first ran its full Newton iteration
from zero, which cannot converge through the 100 diode-connected and steered DAC unit stacks at
31 nA, and only then started gmin stepping. With ``noopiter`` in the sign-off options it goes
straight to gmin stepping, and the same operating point takes under a second.

Redirection in ngspice control lines
------------------------------------

A ``let`` with ``>`` in the trim search wrote a file named ``0.6)`` and computed nothing,
because ngspice reads ``>`` and ``<`` in a control line as redirection. The decks use ``gt`` and
``lt``.

Vectors of an earlier plot
--------------------------

Every ``op`` opens a new plot, so a vector made after one ``op`` cannot be printed after the
next. The step bench prints each level right after its own ``op`` and carries it on as a
variable.

Timestep too small in the power bench
-------------------------------------

With the SAR as kit cells, the transient stopped with "timestep too small" at ``vdd`` a fraction
of a nanosecond after a clock edge, at 7.0 us at tt. ``vdd`` is only the first node that fails to
converge: with ``vdd`` tied to its source the report moves to ``vddl``. 10 ohm on either supply,
100 pF of decoupling, ``gmin=1e-11`` alone and the KLU solver all still failed at some edge, and
the decoupling also stopped an offset sample in the middle of a strobe. The power bench sets
``trtol=1``, a tighter truncation check than the default of 7, which keeps the steps short
through every edge of the cells. It gives 0.340 mW at tt, the same as with the earlier
``gmin=1e-11``. The device that fails to converge was not found, so this is a simulator setting,
not a mend of a cause. A supply network of 0.2 ohm, 1 nH and a 9.6 pF MIM capacitor also got
past 7 us, but it made an offset sample about eight times slower. The comparator's own block
bench also needs ``trtol=1``.

Without the decoupling capacitors, one offset sample (tt, sample 5) still stopped 34 ns into
the fifth strobe. The comparator had no wire load on its inner nets, so the nets between two off
devices of the SR latch (``q_mid``, ``q_n_mid``) were nearly floating. With 2 fF of estimated
wiring on each inner net the sample runs through, with the default options.

Slow offset samples
-------------------

An offset sample took about 190 s. About 80 % of it was device evaluation, and the DAC with its
reference held about 535 of the channel's 710 MOS devices as separate unit stacks. Each bit, the
centring sink and the unit reference are now one stack of four devices with one 0.3 um finger a
unit. The kit scales the threshold and mobility mismatch of a device by its whole area, so a bit
draws the mismatch of its units taken together, and a sample takes about 50 s. The kit draws
its 3 nm width term once a device, so the fingered DAC shows about 15 to 25 % less DNL spread
than separate unit stacks (worst DNL 0.176 against 0.297 LSB over 20 samples at tt). A
multiplier ``m`` would instead copy one width draw into every unit and double the spread of a
32-unit bit.

Timestep too small in the offset bench
--------------------------------------

With the fingered DAC, single offset samples (tt sample 12, ff_cold samples 1 and 12 with the
schematic core, tt sample 10 with the extracted core) stopped with "timestep too small" at
``cmp`` while the comparator decided slowly on a few millivolts. The step had grown to about
10 ns before Newton failed, and 100 iterations a point did not help. A 10 fF wire load on
``cmp``, for the route to the SAR, cured the schematic case but not the extracted one. The
offset bench solves with KLU and holds the step to 10 ns, with which every sample runs through
with the same figures to 1 uV wherever it also ran with the other settings. The failing device
was not found, so this too is a simulator setting.

Comparator repeating its decision
---------------------------------

With the SR latch hung directly on the latch nodes, its state-dependent load made the StrongARM
repeat its previous decision at 1 mV of input. Inverters now buffer both latch nodes.

Comparator clocked tail
-----------------------

A clocked tail moved the tail node by about 0.35 V on every edge and coupled it into both inputs.
The tail is a stack of four 0.3/10 um devices with their gates at ``vdd``, on all the time, so
the comparator draws about 1.3 uA at tt even when idle (about 4 uW).

Lead capacitors
---------------

A lumped hand estimate (R1 C over R2 for one unit) gave 18 fF for the lead capacitors. Because
R2 is a distributed line and ``n`` also carries the OTA gate capacitance, this left the
feedback factor with about 5 degrees of phase at 5 MHz. About 110 fF holds ``n``/``fb`` within
1 degree to 5 MHz at tt.

With 110 fF the output noise missed its 1.2 mV stretch limit by up to 2.7 % (1.233 mV at ss_hot),
while the bandwidth was 45 % over its own stretch limit. The noise is mostly the photocurrents'
shot noise and the diode stacks, which pass through the same response as the signal. The lead
capacitors are now about 220 fF (17 x 8.5 um), so that R2 and the capacitor place a closed-loop
pole near 4.5 MHz. Over the four corners of the extracted core this gives at most 1.061 mV and
at least 2.11 MHz, and the phase margin rises to at least 90 degrees. Units of 7 and 7.5 um
(about 150 and 175 fF) gave more bandwidth but only 3 to 6 % margin on the noise, and 15 um
(about 340 fF) took the bandwidth at ss_hot down to 1.69 MHz.

Verilator build through ngspice
-------------------------------

``ngspice vlnggen`` names its library after the first source ending in ``.v`` and takes every
dashed argument before ``--`` as its own. Without ``--x-initial-edge`` a reset held low from time
zero never reached the flip-flops, so the trim word read 000000 until the first clock edge. The
make rule links the wrapper as ``.v``, passes Verilator options after ``--`` and sets
``--x-initial-edge``.

Thick-oxide well enclosure around the well ties
-----------------------------------------------

The first drawn core had 17 NW.e1 errors. The ``ntap1`` PCell draws only 0.24 um of n-well
around itself, while a tie under thick oxide needs 0.62 um. Each row's n-well is now drawn
0.62 um past its ties.

Notches between via pads
------------------------

DRC found metal notches in the first drawn core: M1.b at the foot of the null resistor, where a
0.4 um strap met a 0.7 um via pad, M3.b between stacked via pads at the OTA gate drops, and M4.b
where the ``fb`` and ``vmid`` via pads stood 0.19 um apart. The strap and the drops are now as
wide as the pads, and the ``vmid`` bus was moved down.

Feedback and midscale buses joined
----------------------------------

When the lead capacitors were widened to 17 um, the ``fb`` bus was first extended to a tab at
the outer edge of its capacitor. It then crossed the Metal4 riser that brings the ``vmid`` end of
the reference leg down to its bus, and LVS reported the ports ``vmid`` and ``fb`` shorted. Both
bottom-plate tabs now sit at the inner edges of the two capacitors, so neither bus crosses the
other leg's riser.

Model output clipped by an overdriven swing measurement
-------------------------------------------------------

The first model clipped ``out`` to a swing that the model bench measured with 1 uA in one pixel
against 10 pA in the other. With the OTA bias starved (the bias sink at a tenth of its width,
tried as a planted fault) that operating point gave only 1.41 V at ss_hot, because the
overdriven inputs leave the OTA's input range, and the model then clipped below ``vmid`` and
calibrated to code 0 while the transistors trimmed normally. The model no longer clips. It
holds within the gain stage's linear range, which covers every current of the records and the
whole trim range.

Gain referred to the follower law
---------------------------------

A change of the signal pixel alone moves ``in_sig`` about 7 % less than the column follower's
law, measured with both pixels swept together, predicts. The follower's output resistance of
about 3 kohm carries the changed current of R1, which a common change hardly alters. The model
therefore treats the follower law as an open-circuit voltage and takes the gain from the AC
run at 100 nA as ``out`` over ``col_sig``, divided by the follower's slope there. That gain
includes the follower's output resistance against R1, and the model's step then matches the
transistors within 0.33 % at every corner.

Planted circuit fault
---------------------

The OTA's bias sink in ``faglo_bias`` at a tenth of its width was the first choice of a fault
that moves the model's pole. On the extracted core it gave 60.6 degrees of phase margin and
1.13 MHz at ss_hot, both still met, so it was not kept. The planted fault is the reference diode
of ``faglo_bias`` at ten times its width. Every mirror then runs at about a tenth of its
current, and the settled step falls to 57.9 mV at tt, 6.4 mV at ss_cold and 30.4 mV at ss_hot,
while the phase margin falls to between 7 and 24 degrees at those corners.

Model bench decks
-----------------

A B-source that turned one code voltage into the six trim bits with ``floor()`` stopped the
operating point with 'timestep too small' at ``vdd``, because the bits jump during source
stepping. The DC deck sets the six trim sources one by one in a ``foreach`` loop. Each ``op``
starts a plot of its own and hides the vectors of the earlier plots, so values carried across
analyses are kept in string variables. A DC sweep of the decade of both photocurrents through
B-sources takes about 2 s for 51 points, against about 1.1 s for each separate operating point.

Icarus and the model's parameter file
-------------------------------------

Icarus 13 gets a ``case`` on a string wrong (an operand width mismatch at run time) and has no
string-indexed associative arrays, so the model finds each parameter's name by a loop over a
string array and marks it in a bit array to catch repeats.

SAR flow
--------

The ORFS platform reads the synthesis clock period from the SDC's text, and finds only a
literal ``set clk_period`` or a number after ``-period``, so the SDC sets ``clk_period`` first.
With no violation ORFS leaves its route DRC and antenna reports empty, so the flow bench reads
the counts from the route stage's metrics. The metrics give only the worst slack over both
corners together, so the bench times each Liberty corner in its own OpenSTA session on the
final database and its extraction. OpenSTA times no output delay on a port that carries a
generated clock, so ``cmp_clk`` gets only its load.

Release after power-up
----------------------

The DAC's bias line ``vbu`` drives the gates of its 129 unit stacks from a 1 uA reference, so it
settles with a time constant of about 0.8 us after the supplies. Until then the unit current is
low, and a code away from 32 is in error, while at code 32 the error cancels against the
centring sink on the same line. At codes 0 and 63 ``out`` comes within a quarter of a code step
of its final value 4.2 to 4.8 us after a 4 us ramp over tt, ss_cold and ff_cold (``make
power-up``), so the datasheet asks for 5 us between settled supplies and the release of
``rst_n``. These runs hold the code fixed. A power-up with the SAR running was not simulated.

Noise at the model's decisions
------------------------------

The model adds its whole output noise, 1.05 mV rms at tt, at every strobe. Over the 2000 cases of
``make calibration-record``, 11 to 15 % of the searches end one code away from the noiseless
search, so the worst rounding error is about one code step (5.4 mV) instead of half. The model's
comparator takes one sample of the whole output noise, and no filtering by the comparator's own
input was modelled or simulated.

Sleep flops without a reset
---------------------------

The first sleep synchroniser had both an asynchronous set from ``pd`` and an asynchronous reset
from ``rst_n``, so that a power-up with ``pd`` low would start awake. The slang front end stops
with "multiple asynchronous loads unsupported", and the kit's only flop with both a set and a
reset is a scan flop. The two sleep flops and the wake-up count now have no reset, because a
reset must never cut a wake-up short. After a power-up with ``pd`` low they hold an arbitrary
state for at most two cycles and the count, which can only delay the first calibration, so the
power-up rule asks for ``pd`` high until the supplies settle.

A ``pd`` set at its declaration
-------------------------------

The SAR bench first gave ``pd`` its power-up level in the declaration. Icarus makes no event
for that, so the flops' asynchronous set never ran and ``sleep`` was unknown at the first edge.
The bench now raises ``pd`` in its first statement, as a change that the SAR sees.

Edges read in the instant they change
-------------------------------------

Three of the first SAR bench's new cases failed on the bench itself. A case that read the edge
of the reset release right after raising ``rst_n`` read the previous case's edge, because the
monitor that notes it had not yet run, and a loop that waited for a counted edge could resume
before the count and stop one cycle late. The tasks now wait 10 ps after raising ``rst_n`` and
after each edge before they read the counts. A case that toggled ``trim_load`` through a search
began toggling before the synchroniser had sampled it, so the SAR loaded a code, and it now
waits for ``search``.

Names in the calibration record
-------------------------------

Moving the model and the SAR into ``faglo_harness`` renamed ``channel.offset`` to
``harness.channel.offset`` everywhere in the calibration bench, the text of its record
included, so the record changed in one line. The record's text names the model's parameters
as before.

Operating point of the wake-up bench
------------------------------------

In ``benches/blocks/pixel_wake.sp`` gmin stepping and source stepping both failed with the hold
cell in the deck, and ngspice went on from a transient operating point. That left ``pd`` about
13 mV from its level at 400 pA, so ``out`` was still drifting when sleep began and the first
errors (about 9 mV) were mostly that drift. The bench now sets ``.nodeset`` on the hold cell's
nodes in their awake states, the operating point converges, and it prints the drift of
``pd_sig`` over the 5 us before sleep (0 to 3 uV). The hold cell later lost its keeper (see
"Keeper of the hold cell"), and the bench converges without the ``.nodeset``.

Column line driven to vdd while held
------------------------------------

In the first cut every switch of the pixel and the column opened on ``hold``. Once the bias was
back and ``hold`` still high, the column source had no path down, so the column line and the
follower's source rose towards ``vdd`` and lifted the floating gate by about 0.2 V. The g-side
dummy then gave back less charge at the close than it had taken at the open, and ``pd`` stepped
down by about 8 mV (``out`` 8.6 mV off at 10 us, tt). The hold edge was also slow (about 100 ns
through the NAND), so the dummies and the switch did not turn together. A second drain switch on
``vbn`` and a second supply switch on ``vbp`` now close as soon as the bias is back, so the column
line and ``in`` are restored before the gate switch closes, and two inverters after the NAND
sharpen ``hold`` and ``holdb``. The error fell to 0.9 mV at tt.

Gate switch as one two-finger device
------------------------------------

With the gate switch as one device of two 0.3 um fingers (``ng=2``) and two single 0.3 um
dummies, ``pd`` still stepped by about 3 mV at wake-up, and ``out`` was 0.9 mV off at 10 us. As
two separate 0.3 um instances, the same size, it was 0.3 mV, because the kit model computes a
two-finger device's charge differently from two single ones. Dummies of 0.25 um nulled the
error in the model, but their size would rest on that difference alone, so they were not kept.
The switch is now one 0.3 um unit with two 0.15 um dummies (below), which gives at most 0.36 mV
over the four corners.

Capacitance added to pd in the drawn core
-----------------------------------------

The first drawing brought ``pd`` and the follower gates down to two buses under the switch row,
and ran ``vbn`` up on Metal5 between the two gate lines. On the extracted core the bandwidth at
tt fell from 2.540 to 2.306 MHz (2.546 MHz on the schematic), and at ss_hot it went under the
2 MHz stretch limit. Magic gives each shorted dummy the node's leftover junction area (3.9 um2
and 32 um on ``pd``, 2.0 um2 and 16 um on ``g`` in that drawing), as it does for the older
shorted dummies on ``vdd`` and on the OTA tail. Those areas alone, put into the schematic, took
it from 2.546 to 2.462 MHz. To recover the bandwidth:

- ``pd`` and ``g`` land on the gate switch straight from the pixel on Metal5, and ``vbn`` and
  ``vbp`` climb outside the signal follower's drain, away from both lines.
- The gate switch is one 0.3 um unit instead of two, with 0.15 um dummies, which halves its
  channel on ``pd``.
- The pd dummy sits by the axis on the switch's own outer bar.

The extracted core now gives 2.398 MHz at tt and 2.0005 MHz at ss_hot (2.540 and 2.114 MHz
before the switches), so the stretch row holds at ss_hot with almost no margin. The rest of the
loss is the switches' own capacitance and the leftover junction areas that Magic still assigns
to the dummies (2.5 and 2.1 um2).

Timestep too small at the first strobe after a restart
------------------------------------------------------

A bench that releases ``rst_n`` at 3 us, asserts it again at 7.3 us in the second strobe and
releases it at 8 us (``restart``), with 570 pA in both pixels, stopped with "timestep too small"
at 6.031 us, 31 ns into the first strobe, on the extracted core at tt with the earlier
``channel`` settings (Sparse, a 50 ns limit, gear, reltol 1e-4). It ran through at the other
three corners. In the last accepted points the step doubled from 1.4 to 10.2 ns while the
comparator's drains fell at about 24 mV/ns towards regeneration. The latch pair (``xlatch_np``,
``xlatch_nn``) still sat in weak inversion, at about 0.7 V and 1 pA, and the latch nodes floated
0.16 V above ``vdd``, where the strobe's edge had lifted them through the overlap of the
precharge switches. No bridge or d_cosim event fell in that step, because ``cmp_clk`` had risen
at 6.0 us and ``cmp`` did not move. The next step, about 20 ns, would have held the whole
regeneration. With ``ngdebug`` ngspice reports "node vdd is nan" on every retry. The first Newton
iterate of that step was NaN at every node (``vdd`` is only the first node it checks, and the
matrix held NaN throughout), and each shorter retry started again from that iterate, down to a
step of 6e-20 s. The kit's MOS model has no voltage limiting, and ngspice names no device for a
NaN, so the device that first gave it was not isolated.

The latch nodes float only until regeneration, as in every StrongARM latch, and the strobe comes
through the level shifter at its own rate, so this is a simulator matter and not a mend of the
circuit. Every transient bench with the SAR (``channel``, ``offset``, ``power``, ``restart``)
solves with KLU and holds the step to 10 ns, as ``offset`` already did. All of them run at
``trtol=1``, which ngspice sets itself with the d_cosim devices and ``power`` sets in its deck.
Either half alone ran this case at tt (Sparse with 10 ns in 89 s, KLU with 50 ns in 75 s), but
``offset`` has stopped with KLU at 20 ns before.

The ``power`` bench stopped the same way at ss_cold with its earlier settings (Sparse, 20 ns,
``trtol=1``), at 7.5 us on a clock edge of the SAR cells. With KLU and 10 ns, and the earlier DAC, it
ran through (0.297 mW in 329 s). With the break-before-make DAC of the next section it stopped again at ss_cold on a
clock edge (at 5.0 us, and at 5.5 us after its devices were moved to the end of the subcircuit),
while the DAC itself was idle. 2 fF and 10 fF of wiring on the nodes between its series switches
did not help, nor did ``gmin=1e-11``, and ``maxord=1`` had taken 17 CPU minutes without ending
when it was stopped. The stop was then traced to the synthesised SAR's netlist (see "Timestep
too small in the synthesised SAR"). The ``power`` row is held at tt alone.

The CPU time of one run, in seconds, is given before and after both changes (the setting and the
DAC of the next section).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``channel``
     - 93, 187
     - 105, 215
     - 99, 212
     - 125, 204
   * - ``restart``
     - stopped, 103
     - 91, 88
     - 92, 88
     - 88, 91
   * - ``power``
     - 339, 381
     - stopped, stopped
     - not run, 302
     - not run, 410
   * - ``offset``, one sample
     - 72, 72
     -
     -
     -

The step of ``channel`` is the same to 1 uV at every corner. The ``power`` figure at tt moved
from 0.3406 to 0.3408 mW, in the calibration average only.

Switching spike of the trim DAC
-------------------------------

In the ``channel`` waveforms ``out`` left the range between its levels before and after each
clock edge of the search by up to 206 to 294 mV, within 30 ns of the edge, and came back within
1 mV of its level at the strobe 197 to 291 ns after the edge. Probing ``p``, the steered drains
``d4`` and ``d3`` and the switch gates showed the cause. Each level shifter drives its rising
output through the fast pull-down of its latch and its falling one through the weak pull-up, so
for a few nanoseconds both switches of a changing bit were on, and ``vdd`` fed ``p`` through
them. At the first trial edge ``p`` rose by 114 mV within 5 ns while the drain of the bit fell
from 2.24 V to the level of ``p``. The spike did not scale with the bit's weight, because the
overlap, not the drain's charge, carried most of it.

Each path of a bit now has a second switch, so that it opens on the first edge of either gate
and closes only after the other path has opened. The path to ``p`` has one on the inverse of the
complement (an inverter for each bit), and the path to ``vdd`` a PMOS gated by the bit. The
rounding sink on ``n`` switches the same way. With only the bits mended, its own overlap pulled
``out`` down by about 170 mV when ``cal_done`` rose, which the old bit switches had partly
cancelled. The steady paths carry the same currents, so the code step, the range and the
matching are those of the units as before.

The ``channel`` bench prints the spike (``spike_mv``) and the settling time to 1 mV
(``settle_ns``) over the six edges of the search. The figures before the change are from the
earlier waveforms, read the same way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spike before (mV)
     - Spike after (mV)
     - Settling before (ns)
     - Settling after (ns)
   * - tt
     - 255.6
     - 45.2
     - 243
     - 203
   * - ss_cold
     - 248.7
     - 40.2
     - 278
     - 240
   * - ss_hot
     - 206.1
     - 36.1
     - 291
     - 257
   * - ff_cold
     - 294.0
     - 52.3
     - 197
     - 152

The settling time after the change is that of the gain stage after the 16-code step of the first
trial edge. The other edges settle within 56 to 183 ns.

Every instance draws its own mismatch in the order of the netlist, so the new devices come last
in ``faglo_dac``, and the units keep their draws for each seed. The deck of ``make dac-transfer``
gives tt samples 1 and 2 the recorded LSB, DNL and INL within 0.001 LSB or 1 pA, except that the
worst INL of sample 1 moved from +0.029 LSB at code 28 to -0.029 LSB at code 35. The comparator
comes after the DAC in ``faglo_analog``, so its devices and the gate on ``cmp`` in the fixture
draw new values for each seed, and an ``offset`` sample can end on another code. At tt the
untrimmed offsets of samples 1 and 2 stay within 5 uV, sample 1 keeps its residual (2.917 and
2.915 mV), and sample 2 ends one code lower, with a residual of -1.83 mV against +3.72 mV. At ss_cold
both samples keep their codes (2.046 and 2.511 mV against 2.048 and 2.505 mV).

What remains of the spike, about 40 mV for 15 ns after each clock edge, is the comparator's
precharge. The strobe falls, the drains of the input pair rise from about 40 mV to 3.2 V and the
tail from 40 mV to 0.6 V within 5 ns, and the gate capacitance of the pair carries that into
``out``. It comes with every edge of the search, with or without a change of code, and it has
died away long before the next strobe. Steering the idle current
into ``vmid`` instead of ``vdd``, which holds each drain within about 0.25 V of ``p``, was tried
on top of the mended bit switches at tt and changed the spike at the first trial edge by less
than 1 mV, so it was not kept.

Operating point asleep
----------------------

The first ``power`` bench with the new SAR stopped before its transient, because no operating
point was found. The synthesised SAR's sleep flops have no reset, and the operating point chose
them asleep. Asleep, the gain stage's resistor chains, the OTA's inner nodes and the held
follower gates are tied to the rails only by leakage, and gmin stepping, true gmin stepping and
source stepping all failed with "singular matrix" in the resistor chain and voltages beyond the
rppd model's range. The same static deck awake converged at once. The bench now sets
``rshunt``, which puts 1 Tohm from every node to ground, so the asleep point has a path for
each node. The shunts carry under 4 pA a node, which moves no figure of the bench. The bench
holds ``pd`` low, so ``sleep`` falls at the second clock edge and the search follows the
wake-up count, and it averages the power over the search and over 10 us after it, found from
``search`` and ``cal_done``. With ``pd`` high through the operating point and released at 1 us,
as at power-up, the transient stopped at a clock edge of the wake-up count (see "Timestep too
small in the synthesised SAR").

Keeper of the hold cell
-----------------------

The first ``faglo_hold`` had a PMOS keeper that pulled its timing node to ``vdd`` once the gate
output fell, so that the ramp left its switching point at once. That loop made the cell's
operating point fold under gmin stepping, and every bench with the SAR in d_cosim stopped before
its transient (the wake-up bench had needed a ``.nodeset`` for it). Without the keeper the
operating point is unique and converges. The two inverters after the gate still sharpen the
edge, and the slow crossing of the gate costs a short burst of current once at each wake-up.

Timestep too small in the synthesised SAR
-----------------------------------------

With the new SAR as kit cells, the ``power`` bench stopped with "timestep too small" at ``vdd``
a fraction of a nanosecond after a rising clock edge, at 3.5, 6.5, 8.5 or 11.5 us depending on
the setting (Sparse or KLU, a 10 or 20 ns limit, ``gmin=1e-10``). The SAR's cells alone, with a
clock, a reset and a toggling ``cmp`` and no analog block, stopped the same way at 4.5 us, so
the cause lies in the cells' netlist. Its nets carried no wiring, and the nets between cells
were held only by the cells' own junctions. ``scripts/sar_netlist.py`` now loads every signal
net with 2 fF of the kit's wire capacitance (``--wire-load``), as the comparator's inner nets
are loaded, and the cells alone then ran through 32 us with KLU and the 10 ns limit.

Run time of the modes bench
---------------------------

The ``modes`` bench was meant to stay within 3 CPU-minutes a corner. With the 10 ns step of
every transient bench with the SAR it simulates about 1.5 us of the channel a CPU-second, and
its 224 us take about 5.5 CPU-minutes a corner. Most of the time is settling: the signal
pixel needs about 60 us at 400 pA, about five of its time constants, before ``out`` is settled
to 0.1 mV.
A first cut with 35 us read ``out`` 0.7 mV before it had settled, and the wake-up error at
400 pA then held that drift as well. The three sleeps of 20 us each (570 pA in both pixels for
the standby current, 400 pA and 800 pA in the signal pixel) are needed too.

Timestep too small in an offset sample at ff_cold
-------------------------------------------------

The first clean-clone run with KLU and the 10 ns limit stopped ``offset`` sample 1 at ff_cold
with "timestep too small" at 10.028 us, 28 ns into the fifth strobe, the same way as the
``restart`` case. The devices added to the DAC and the analog top had changed every later
instance's mismatch draw, so the sample was new. The same deck ran through with a 5 ns limit,
with Sparse instead of KLU, and with 5 fF instead of 2 fF on the latch nodes, so the stop sits on
a knife edge of the step history rather than in one device. Regeneration is fastest at ff_cold,
and the 2 fF on each latch node was less than the node carries in a drawn StrongARM, where it
runs to the gates of the opposite pair and of its buffer. Each latch node now carries 5 fF, which
slows the regeneration over more steps, and the sample ran through (residuals of 6.38 and
3.19 mV for samples 1 and 2 at ff_cold). The ``restart`` case gives code 32 in 9 cycles at every
corner with it.

The next clean-clone run stopped ff_cold sample 20 the same way, 28 ns into the first strobe,
so the wiring had only moved the stop to another draw. Each stop came while the latch began to
regenerate after a long, slow fall of its drains, when the step had grown to about 10 ns. There
the Jacobian of the cross-coupled pair, its negative conductance against the capacitance over
the step, can pass close to singular, and the solve of the first iterate returned NaN. The
transient benches with the SAR therefore include a step guard in ``benches/clock.spice``: a
behavioural copy of the comparator clock drives 220 pF through 227 ohm, outside the channel,
and the truncation check of that capacitor holds the step to a few nanoseconds for about 100 ns
after each strobe edge. Sample 20 at ff_cold then ran through in 84 s, against about 80 s for a
sample that needed no guard. The guard draws nothing from the channel's supplies, and the
channel's figures do not depend on it.

Two layout builds at once
-------------------------

A run of ``signoff run signoff/core.toml`` failed its via-short fault because the fault's build
stopped in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'".
The library writes a preprocessed module of a fixed name to the temporary folder and removes it
after the import, and the two layout faults rebuild the GDS at the same time, so one build
removed the other's file. Each layout build now runs with a temporary folder of its own, and
two runs of the configuration in a row passed.

Run time of the transient benches
---------------------------------

A clean-clone run of ``.ci/run`` took 43 minutes and 227 CPU-minutes on 8 cores, 127 of them
in the 80 ``offset`` samples. A profile of ``offset`` tt sample 1 (``rusage all`` and the time
points of the run) showed where the time went. About 85 % of it was device evaluation, and the
run took 7126 time points:

* Outside the search, 118 points a microsecond, set by the 10 ns step limit that every bench
  with the SAR had since the ``restart`` stop, although nothing regenerates there.
* Inside the search, about 600 points a microsecond. Each clock edge and each strobe took 90
  to 230 points within 20 ns, at steps of 4 to 10 ps, because ngspice tightens ``trtol`` from
  7 to 1 whenever XSPICE devices are present.
* The windows before the release of ``rst_n`` (3 us) and after ``cal_done`` (10.5 us) were
  longer than the figures need. ``out`` is within 0.4 uV of its reset level 0.5 us after the
  start, within 2 uV of its trimmed level 2 us after ``cal_done``, and within 2 uV of its level
  at 100 nA 3 us after the step.

Three changes followed:

* The 10 ns limit was lifted. The decks let the step grow to 100 ns, which gives 36 points a
  microsecond outside the search, most of them at the clock's breakpoints.
* ``benches/clock.spice`` sets ``xtrtol``, so that the truncation check is looser than the
  ``trtol=1`` that ngspice sets itself with the SAR in d_cosim. At 7, ngspice's own default,
  the search took about 350 points a microsecond (the settings finally kept are below).
* ``offset`` releases ``rst_n`` at 1 us, reads the trimmed level over 11.5 to 12.5 us, steps
  both pixels to 100 nA at 12.5 us and ends at 16.5 us, instead of 22 us.

A first cut held the step to 10 ns while ``search`` was high, through a pair of offset sine
waves on capacitors that nothing else sees, and kept the RC guard at the strobes. tt sample 1
then took 3644 time points instead of 7126. The 16 samples compared with the earlier settings
(the first four at each corner) gave the same residuals to 1 uV and the same untrimmed offsets
to 15 uV, and 79 of the 80 samples ran through, but ff_cold sample 16 stopped with "timestep too
small" 31.5 ns into the first strobe. Its untrimmed offset is about 1 uV, so the first decision
regenerates from almost no overdrive. The RC guard had been tuned at ``trtol=1``: at the
default check its capacitor held the step to a few nanoseconds for only about 10 ns after the
edge, against about 60 ns before.

The RC guard was replaced by a pair of sine waves at 14 MHz, on while ``cmp_clk`` is high,
which holds the step to 3.5 to 4.7 ns through the whole strobe. That is at most the step that
the RC guard gave from 20 ns after the edge at ``trtol=1``, and it also holds through a late
regeneration, which the RC guard did not. ff_cold sample 16 then ran through. The 10 ns limit
through the search was dropped, because nothing regenerates while ``cmp_clk`` is low, and tt
sample 1 took 3690 time points with the same figures to 1 uV. The 80 samples of the sign-off
ran through with the worst residuals and the untrimmed spreads of the earlier run (6.9, 4.8,
4.9 and 7.2 mV, 16.1, 16.0, 15.8 and 16.4 mV).

Twenty fresh draws at ff_cold (``--seed 2``) then stopped one sample, 4.3 ns after the clock
edge that raised ``cal_done``, where the last strobe ends, the rounding sink turns off and a
trim bit changes together. ngspice named ``ibias`` as the node in trouble, but nothing moves
there at that edge. The step had grown from 5 ps to 0.15 ns in the doubling that follows each
breakpoint. The same deck ran through at ``trtol=1``, with a 10 ns limit throughout, and with
``xtrtol=3``, so this too sits on the step history rather than in one device. The benches keep
``xtrtol=3``, with the strobe limit retuned to 10.5 MHz for the same steps, at 4480 points for
tt sample 1 against 3690 at 7 and 5839 at 1.

Bandwidth stretch after the gate switches
-----------------------------------------

Once the pixels' gate switches and their dummies were drawn on ``pd``, the extracted core gave
1.99992 MHz at ss_hot against the 2 MHz stretch limit. The capacitance they add to ``pd`` is
the switch's own junction and the dummy that takes back its charge, and both are needed for the
wake-up, so the bandwidth was recovered in the gain stage instead. The lead capacitors had been
sized at about 220 fF for the noise stretch limit, which the extracted core met with 12.5 %
margin at ss_hot (1.050 mV). At 17 x 7.5 um (about 195 fF) the closed-loop pole of R2 and the
capacitor moves from about 4.5 to about 5 MHz, and the noise keeps 10 % margin. On the schematic at ss_hot this took the bandwidth from
2.140 to 2.272 MHz and the noise from 1.075 to 1.106 mV.

The capacitors keep their top edge in the drawing, so nothing else moved. ``signoff run
signoff/core.toml`` passed with both of its faults caught, the lead capacitor fault's hunks
refreshed. On the extracted core the four corners (tt, ss_cold, ss_hot, ff_cold) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (220 fF)
     - After (195 fF)
   * - Bandwidth, MHz
     - 2.398, 2.249, 2.000, 2.821
     - 2.529, 2.392, 2.112, 2.968
   * - Output noise, mV
     - 1.037, 0.930, 1.050, 1.046
     - 1.066, 0.958, 1.080, 1.074
   * - Phase margin, degrees
     - 94.5, 99.1, 97.1, 90.8
     - 92.7, 98.3, 95.4, 88.5
   * - Settled step, mV
     - 98.72, 88.62, 109.79, 91.81
     - 98.72, 88.62, 109.79, 91.81

The figures before are from the clean-clone run of e30ef4d, and those after from ``signoff sim``
of ``step``, ``ac``, ``noise`` and ``loop`` on commit 4afdc7c.

Signal leg dragged down while asleep
------------------------------------

A sleep of 1 ms with code 32 loaded and equal currents left ``out`` 2.99 mV off at 100 pA and
3.48 mV off at 10 pA when ``cal_done`` rose (extracted core, tt), against the 2.5 mV limit of the
wake-up. The 20 us sleep of the benches had hidden it. Asleep the OTA's tail is cut, but the gate
of its output NMOS keeps about 0.8 V and pulls ``out`` towards ``vss`` within about 20 us. The
signal leg (R2 to ``n``, R1 to ``in_sig``) followed it, and ``col_sig`` fell about 0.33 V through
the column follower's gate while ``col_ref`` fell about 0.07 V, because the reference leg ends at
``vmid``. The two held follower gates therefore moved by different amounts, and the gate
switches returned the difference to the photodiodes at wake-up. At 20 us the kick that the
entry had left on the photodiodes had not yet decayed and cancelled part of it. The bias
clamps also acted a few nanoseconds before the gate switches opened.

Holding ``out`` at ``vmid`` with a switch brought the error to 0.13 mV, but the output NMOS then
drew about 7 uA from ``vmid`` at tt, since nothing discharges its gate while asleep. The analog
top now has a transmission gate between ``out`` and the core's ``fb`` pin, which opens while
asleep, and a shunt that holds ``fb`` at ``vmid``. Both legs then end at ``vmid``, ``out`` falls as
before with no current, and a matching transmission gate, always on, sits between ``vmid`` and
the reference leg, so both R2 strings carry about 1 kohm more. The bias clamps and the input
switch of ``faglo_bias`` follow a gate of ``sleep`` and ``hold``, so that they act only once
every gate switch is open, and the fall of ``sleep`` releases them at once. The new devices sit
at the end of ``faglo_analog``, so every seed keeps the draws of the existing devices.

The same 1 ms sleep now leaves 0.15 mV at 100 pA and 0.21 mV at 10 pA, and every light level
from 10 pA to 1 uA at tt and ss_hot stays within 0.34 mV (``make wake-record``). Awake, the
series resistance raises the gain a little. At tt, ss_cold, ss_hot and ff_cold the step went
from 98.72, 88.62, 109.79 and 91.81 mV to 99.36, 89.64, 111.09 and 92.22 mV, the bandwidth from
2.529, 2.392, 2.112 and 2.968 MHz to 2.539, 2.399, 2.119 and 2.980 MHz, and the noise from 1.066,
0.958, 1.080 and 1.074 mV to 1.076, 0.972, 1.095 and 1.081 mV. The ``loop`` bench builds its own
top and does not contain the two transmission gates.

Asleep, the held nodes drift by leakage. At ff, 70 C and 3.6 V the follower gates fall by about
14 mV/ms and the column lines by about 17 mV/ms while the photodiodes hold, and the wake-up
error grows by about 0.1 mV/ms. It reaches 2.5 mV after about 20 ms with 400 pA against 570 pA
and after about 27 ms with 800 pA. At 3.0 V it stays within 2.5 mV for the 30 ms simulated.

Settling before a sleep in the modes bench
------------------------------------------

The ``modes`` bench now wakes from loaded codes with the photocurrents present from the
operating point, instead of settling the pixels for 60 us. A new code disturbs ``vbu``, which
settles with a time constant of 0.78 us, and ``out`` is about 0.4 mV off 0.5 us after the load,
so a reading just before a sleep at 4.2 us was still drifting by about 100 uV in half a
microsecond. Each wake-up run now sleeps at 6.45 us, where the drift between the halves of the
microsecond before is 6 to 8 uV, and ``benches/figures.py`` refuses a reading that drifts by
more than 20 uV. The SAR in d_cosim also does not always come back from a ``reset`` of the
circuit with its reset code (a second run started with code 0), so every run loads its code
and nothing is read before the load. The bench simulates 82 us in three runs and took 120 to
130 CPU-seconds a corner with ``xtrtol=3``, against about 480 for the 224 us of the earlier
bench on the same machine.

Timestep too small in the SAR's cells
-------------------------------------

The synthesised SAR as kit cells, alone with a clock, a reset and a toggling ``cmp``, stopped
with "timestep too small" at ``vddl`` at 2.5 us at ss_cold and at 3.5 us at tt, with KLU and a
10 ns step as in the other transient benches. Every stop came on the step that first carried an
input edge through the switching threshold of the gates behind it: from the edge's breakpoint
ngspice took steps of 0.2 ns and 0.4 ns, and its next try of 0.8 ns went through the
threshold. With 20 ns edges the first clock edge stopped, and with 0.2 ns edges the first
step after a breakpoint stopped, later in the run.

A copy of the kit's PSP 103, compiled from the kit's Verilog-A with a print of every bias beyond
3 V, showed the cause. In the first Newton iterate of the failing step the clock inverter of
every flop put its output about 2 V below ground, and the iterates after it reached several
hundred volts at the nodes behind. The kit's MOS model has no voltage limiting, so a step that
moves an inverter's input across its high-gain region throws the linearised stage far past the
rails. That overshoot alone is recovered from: with the gate tunnelling current switched off in
a copy of the model card (``swigate=0``), the same deck ran through 40 us at ss_cold, and a
model without only the gate-to-channel part of that current ran through the 20 ns deck. With it,
the gate-to-channel current overflows at such voltages, the matrix holds NaN (KLU then reports a
singular matrix at whichever node it meets first, the slave node of a ``sg13g2_dfrbpq_1`` among
them), and ngspice starts every shorter retry from that iterate, so the step collapses. Neither
of these copies is used by any bench. Sparse instead of KLU, ``trtol=1``, ``maxord=1``, trap,
``gmin=1e-10``, a 1 ns step limit, 1 fF from every node to ground (``cshunt``), an ideal or
decoupled ``vddl``, a kit buffer on the clock, and a model without its induced gate noise node
all still stopped.

The decks with the SAR's cells include ``benches/sar/guard.spice``. While any input of the SAR
lies between the rails, a pair of offset sine waves at 1.2 GHz drives two 1 pF capacitors that
nothing else sees, and their truncation check holds the step to tens of picoseconds through the
whole edge, from the breakpoint where it starts. A first guard with a tanh of each input around
mid-rail let the step double from the breakpoint into the threshold and stopped at tt.
``benches/sar/cells.sp`` runs the cells alone through the power-up rule, a trim load and a sleep
in 8 us at every corner with the clock include of the other benches.

Standby with the SAR's cells
----------------------------

The SAR's flops are clocked through the kit's clock gate ``sg13g2_lgcp_1``, enabled by ``pd``
low, so that asleep they stop and the SAR draws leakage alone. The gate's latch opens while
``clk`` is low, so the first rising edge after ``pd`` falls reaches every flop, and ``sleep``
still falls at the second. The RTL holds a behavioural model of the gate in its own module
(``faglo_clock_gate``), which ``scripts/synth_sar.tcl`` and the flow read as a black box and map
to the kit cell through ``flow/faglo_sar/clock_gate_map.v``. The gate's ``GATE`` pin is left
untimed with ``pd``, and the routed SAR kept no violation and worst slacks of 0.295 ns (slow) and
0.125 ns (fast). Before the gate, 0.58 uA at tt and 1.18 uA at ff_cold had been measured from the
cells' ``vddl`` asleep with the clock running.

``benches/standby.sp`` holds the analog top and the SAR's cells asleep from the operating point,
with the clock running and 570 pA in both pixels, and averages the supply currents over two
clock cycles. The SAR has a ``vddl`` of its own, so ``standby_sar_ua`` is its share and
``standby_analog_ua`` that of ``vdd`` (with the bias mirror's output) and the analog top's
``vddl`` (with the kit buffers). The asleep operating point needs ``rshunt``; 1 Tohm shunts carry
about 3.7 nA in all at ff_cold, which the figures include, and with 10 Tohm the operating point
failed at ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``standby_ua``
     - Analog top
     - SAR
   * - tt
     - 0.041
     - 0.005
     - 0.036
   * - ss_cold
     - 0.015
     - 0.003
     - 0.012
   * - ss_hot
     - 0.023
     - 0.004
     - 0.019
   * - ff_cold
     - 0.117
     - 0.011
     - 0.106
   * - ff_cold at 70 C, ``vdd`` 3.0 V
     - 0.681
     - 0.078
     - 0.602

With the comparator's tail left on (``tests/faults/comparator_tail_awake.patch``) the bench gives
1.875 uA at ff_cold.

Trim load under ``pd``
----------------------

With the clock gated, a release of ``rst_n`` while ``pd`` is high loads nothing until ``pd``
falls. The synchroniser then takes the release at the first two edges, the code is loaded at the
third, and ``cal_done`` still rises at the end of the wake-up count. The SAR bench's case "load
released asleep" now expects code 32 while asleep instead of the loaded code.

Power-up without a reset
------------------------

``kept``, ``begun``, ``load``, ``trim`` and ``done`` are cleared only by ``rst_n``, so a power-up
that held only ``pd`` high could raise ``cal_done`` after the wake-up count with a code that was
never searched, or load whatever ``trim_in`` held. The power-up rule holds ``rst_n`` low together
with ``pd`` high until the supplies settle. The SAR bench powers up twelve times from scrambled
flops, every flop unknown or a random state with ``kept``, ``done`` and ``begun`` set, and
releases ``pd`` first, ``rst_n`` first, or both at once, with and without ``trim_load``. Every case
gives a full search of six strobes, or the load of ``trim_in``, and no unknown output. The same
cases with ``rst_n`` left high gave unsearched codes and 102 unknown outputs.

Power bench on the clock include
--------------------------------

``benches/power.sp`` no longer sets ``trtol=1``. It uses the clock include of the other benches
and the input guard of the SAR's cells, lets the step grow to 100 ns, and averages the idle over
two clock cycles after ``cal_done`` instead of five. At tt it gives 0.34183 mW (search 0.34183,
idle 0.33399) against 0.34178 mW (search 0.34178, idle 0.33397) before, in 755 s against 1023 s
on the same shared machine. The wake-up count from the asleep operating point takes half the
run, and nothing in the bench shortens it.

Run time at ngspice's default reltol
------------------------------------

After the changes above, ``rusage all`` on ``offset`` tt sample 1 (one thread, the machine
otherwise idle) gave 90 s, 3450 accepted and 1039 rejected time points and 15275 Newton
iterations; device evaluation took 52.9 of the 65.6 s of analysis that ngspice counts. 82 % of
the points lay in the six search cycles. In each, the strobe's rising edge took about 100 points
within 10 ns and the clock edge that ends it about 160, at steps of 10 to 30 ps through the edges
of the kit buffers and the level shifters; outside the search, each clock edge took about 13
points as the step doubled back from the pulse's breakpoints. Trials on that sample:

.. list-table::
   :header-rows: 1

   * - Setting (configuration's reltol 1e-4 and ``xtrtol=3`` unless named)
     - Newton iterations
     - Figures against the first row
   * - as it was
     - 15275
     -
   * - strobe limit only for 160 ns after the strobe's edge
     - 14509
     - the same to 1 uV
   * - ``xtrtol=5``
     - 13270
     - the same to 1 uV
   * - reltol 3e-4
     - 11636
     - the same to 1 uV
   * - reltol 1e-3, ngspice's default
     - 8249
     - the same to 4 uV
   * - reltol 1e-3, strobe limit at 22.6 MHz
     - 9422
     - the same to 4 uV

Full sign-off runs in a work tree then showed where the tighter reltol had been holding the
step. At 1e-3 all else unchanged, ``offset`` ff_cold sample 11 stopped 71 ns into a strobe,
``power`` stopped 0.6 ns into a clock edge, and ``standby`` at ff_cold 0.6 ns into the reset
edge. At 3e-4, tt sample 20 stopped 135 ns into a strobe, where a slow decision let the latch
node fall through the threshold of its buffer and the SR latch flipped, and ff_cold sample 2
stopped 108 ns into a strobe; ``power`` stopped 0.6 ns into the reset edge. The step that a sine
pair allows grows as the cube root of reltol times trtol over its frequency: at 1e-3 the strobe
limit of 10.5 MHz gave steps of 6.7 to 9.9 ns, where it had given 3.5 to 4.6 ns, and at 22.6 MHz
it gives 3.3 to 4.6 ns again. With the strobe limit retuned, every stopped offset sample ran
through, and so did a sample at 3e-4 with ``xtrtol=5`` and the limit at 17.9 MHz. A second pair
on the comparator's SR latch nodes at 100 MHz also carried tt sample 20 through at 3e-4, but took
9647 points for the run against 2676 with the strobe limit retuned instead, and a strobe limit that closes once the latch nodes have parted
saved 1 % of the iterations, so neither was kept.

The decks with the SAR's cells did not follow. With ``benches/sar/guard.spice`` at 1.2, 1.6 and
2.6 GHz, and at 1.2 GHz with a window that opens as soon as an input leaves its rail, ``power``
stopped at 1e-3 0.6 ns into a clock edge, after the steps of 0.2 and 0.4 ns that ngspice takes
from the edge's breakpoint; only the window at 2.6 GHz ran through. At 2.6 GHz a step of 0.4 ns
spans about one period of the pair, which can blind its truncation check, but why the other
settings let those two steps through was not found. The guard therefore
sets reltol back to 1e-4 for ``power``, ``standby`` and ``make sar-cells``, and the strobe limit
back to 10.5 MHz; ``power`` then gives 0.341827 mW, as before.

The configuration now solves at reltol 1e-3, with the strobe limit at 22.6 MHz and the
``channel`` sample limit at 11.2 MHz (6.7 to 9.3 ns through the search, as before). A full
``signoff run signoff/faglo.toml`` of those settings (commit 15904ba's) in a work tree ended
SIGNOFF PASS with every fault caught, in 1676 s and 127 CPU-minutes while ``make crossings``
and other runs shared the machine. Against the clean-clone run of 9e706fa the residuals agreed
to 6 uV, the untrimmed offsets to 5 uV, ``step`` to 3 uV, ``wake_error`` to 9 uV,
``trim_range`` to 2 uV and the model's step error to 0.014 points of a per cent; the channel,
power and standby figures were equal as printed. ``make crossings`` on that commit passed every
row and every block bench at the four crossings.

Eighty fresh draws (``signoff sim ... offset --seed 2``) then stopped two samples, ff_cold draw
20010 74 ns and ss_hot draw 20012 178 ns into a strobe. Both stopped on the step in which the
comparator's SR latch began to flip: after a slow decision a latch node falls at about
25 mV/ns with its drain, through the threshold of its buffer, and the buffer's output crosses
the SR latch's threshold while the strobe limit allows 3.3 to 4.6 ns. Both ran through at
reltol 1e-4 and at 3e-4 (with the strobe limit at 15.1 MHz), so the looser check had lost them.
``benches/decision.spice``, included by ``offset``, ``channel``, ``restart`` and ``modes``,
adds a pair at 1.2 GHz on while ``q`` or ``q_n`` is more than about 20 mV from its rail, which
holds the step to 10 to 150 ps through the flip. A first version without the dead zone stayed
partly on all run long, since ``q`` sits about 0.1 mV inside its rail, and held
the idle microseconds to 100 points instead of 36; with the dead zone, tt sample 1 took 10578
Newton iterations against 9422 without the pair and 15275 before, and at 400 MHz 10091. Both
fresh draws and the four samples that had stopped with the other settings ran through with it,
with the same figures. The 80 fresh draws again with the pair all ran through (worst residual
8.50 mV, tt draw 20011; untrimmed sigma 16.99 to 17.25 mV), at 64 s a draw with eight at once.
One of them, ss_hot draw 20013, changed: without the pair it had ended 6.35 mV off, one code
from the 0.27 mV that it gives with the pair and that it gave at reltol 1e-4 with the earlier
settings. Its decision at one trial bit was close enough to balance that the step through the
SR latch's flip decided it, so the pair also keeps such decisions as the tighter check made them.

CPU time of each bench
----------------------

The clean-clone run of ``.ci/run`` on commit 427c732 took 25.7 minutes (1544 s) and
137 CPU-minutes (8245 s of user time, and 74 s of system time) on 8 cores, measured with
``/usr/bin/time``, within the aims of 30 minutes and 150 CPU-minutes. The run of 9e706fa before
the reltol change took 34.1 minutes and 187 CPU-minutes on the same machine. ``signoff run
signoff/faglo.toml`` took 1478 s of it, ``signoff/core.toml`` 37 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, summed over the runs
     - Each, s
   * - ``offset``
     - 80
     - 83.2
     - 62 (at most 69)
   * - ``power``
     - 1
     - 11.2
     - 672
   * - ``channel``
     - 4
     - 9.1
     - 136
   * - ``modes``
     - 4
     - 5.4
     - 81
   * - ``restart``
     - 4
     - 4.8
     - 72
   * - ``standby``
     - 4
     - 3.9
     - 59
   * - fault ``comparator_tail_awake`` (``standby``)
     - 4
     - 3.6
     - 53
   * - fault ``bias_reference_width`` (``step``)
     - 4
     - 2.6
     - 38
   * - ``step``
     - 4
     - 2.0
     - 31
   * - ``loop``, ``noise``, ``ac``
     - 4 each
     - 1.5
     - 7 to 8
   * - SAR faults
     - 2
     - 0.6
     - 18

The times are each run's wall time from its log, which with eight runs on eight cores is close
to its CPU time; the command benches ``model``, ``sar`` and ``sar_flow`` leave no such log and
make up most of the rest. In that run ``signoff`` started ``power`` 689 s after the first run,
once the 80 ``offset`` samples had all started, and it ended at 1361 s, alone for its last
388 s; the faults followed, in 112 s.

Bias mirror fingers
-------------------

The first cut of ``layout/faglo_bias.py`` drew every mirror device in 1 um fingers, so that the
rows would match finger for finger. With ``ib`` held 1.0 V below ``vdd``, as the bench did then,
its extraction sank 5.51 uA into ``ib`` at ff_cold, above the 5.5 uA limit of the ``ota_bias``
row, against 5.37 uA on the schematic. With 10 uA in the reference diode, ``vbn`` came out
10 mV lower at tt (0.782 V against 0.792 V): the kit's model gives ten 1 um fingers a lower gate
voltage than one 10 um device at the same current. The same shift would have moved ``vbn`` away
from the column sinks, whose fingers are 4 um wide.

The mirror devices are now drawn in fingers as wide as the schematic allows: ``XMN0`` as two of
5 um, ``XMN1`` and ``XMN2`` as one each, and the PMOS mirror in 2 um fingers. Devices of
different finger widths are aligned at the top of their Activ, so that their gate bars join in
one line. Aligned at the bottom, the gate bar of the 4 um ``XMN1`` ran across the stripes of the
5 um devices beside it and shorted ``vbn`` to ``vss`` in LVS. The extracted ``ib`` was then 5.29,
5.23, 5.21 and 5.38 uA at tt, ss_cold, ss_hot and ff_cold, against 5.28, 5.23, 5.18 and 5.37 uA
on the schematic. The bench now holds ``ib`` 0.85 V below ``vdd``, where the gain stage's diode
sits, and the extraction gives 5.32, 5.26, 5.23 and 5.41 uA against 5.30, 5.25, 5.21 and
5.40 uA.

The unit reference was first drawn as sixteen rows of eight 0.3/10 um fingers, four rows a
level, and took 7013 um2 for the block. It is now one column of the shared unit array
(``unit_array`` in ``layout/draw.py``), whose 32 rows share their gate fingers, and the block
measures 3418 um2 with the ties of Substrate ties across the unit array, with the same ``ib``.

Pixel hold layout
-----------------

The first drawing of ``faglo_hold`` failed two DRC rules at the 40 um charging PMOS. Its far
end lay more than 20 um from the well tie under its source (LU.a), and the well enclosed that
tie by less than 0.62 um (NW.e1). A well tie now runs along the whole top of the charging PMOS,
and the well reaches 0.62 um past both ties.

The extraction adds about 14 fF of wiring to ``ramp`` beside the 14 x 14 um MIM capacitor, 8 fF
of it to ``vss``. On the block alone the hold delay is 0.658, 0.799, 1.028 and 0.455 us at tt,
ss_cold, ss_hot and ff_cold, against 0.625, 0.761, 0.979 and 0.430 us on the schematic. The
``hold_delay`` row holds it between 0.4 and 2.0 us. With the schematic's capacitor widened to
17.5 and 20 um in a scratch copy, ``benches/blocks/pixel_wake.sp`` at ss_hot gave delays of
1.50 and 1.93 us and an ``out`` error 10 us after the fall of ``sleep`` of 0.21 and 0.22 mV at
most, as with the drawn size.

Trim DAC layout
---------------

``layout/faglo_dac.py`` draws the 97 unit stacks as one column of the shared unit array, one
row a unit, with the LSB in the centre row and every other group in pairs of rows mirrored
about it. The switch slices sit in one row under the array, and each drain reaches its slice
through its own row of a Metal4 channel. The block measures 6459 um2. Magic extracts 660
transistors, which ``scripts/merge_fingers.py`` merges into the schematic's 78.

The kit's ``nmosHV`` PCell takes ``w`` as the width of all its fingers together. A unit drawn
with ``w=0.3u ng=4`` came out as four 75 nm fingers with no contacts, so each unit row is
placed with ``w=1.2u ng=4``.

The first DRC run found 485 Metal1 shapes under the 0.09 um2 minimum area (M1.d), one on every
unit stripe. A stripe is 0.16 x 0.3 um, and the Via1 pad that straps it adds too little, so
``unit_array`` gives every stripe a 0.3 x 0.32 um Metal1 pad. The same run found three NW.e1
errors, because an ``ntap1`` inside thick oxide needs 0.62 um of NWell around it. The slices'
well and oxide were widened to match.

Substrate ties across the unit array
------------------------------------

The first unit array tied the substrate only at its two ends, so the middle of each 42 um unit
row lay about 33 um from a tie, where the latch-up rule LU.b allows 20 um for every part of N+
Activ: a check of every part of N+ Activ outside NWell on the GDS of commit 919abb9 found 99
parts in the DAC and 34 in the bias's reference beyond it. The kit's deck passed both blocks,
because it flags only an Activ shape with no part within 20 um of a tie.
``unit_array`` now draws its rows in bands, with a tie across the array below, above and
between the bands. The DAC's 97 rows are three bands of 32, 33 and 32, symmetric about the
centre row, so that each group's mirrored pairs keep their common centroid, and ``vbu``
contacts the gate bars of all three. The same check on the GDS of commit a8e85d2 puts every
part of N+ Activ in both blocks within 12.5 um of a tie; it is a KLayout region script run
outside the project, and no check of the project or of the sign-off guards this distance. The
ties and the two gaps made the DAC 12 um taller.

Comparator layout
-----------------

``layout/faglo_comparator.py`` places the NMOS devices in one row, with the input pair in the
middle as halves p, n, n, p between two dummies and the four tail devices stacked under it.
The PMOS devices lie in a second row above a channel of Metal4 tracks, one track a net. NMOS
terminals reach their tracks on Metal3 and PMOS terminals on Metal5, so the two rows never
cross. The drain capacitors sit side by side above the channel, and the reference filter's
resistor lies between the filter capacitor and the ``inn`` pin. The block measures 4654 um2.
Magic extracts 32 transistors, which ``scripts/merge_fingers.py`` merges into the
schematic's 28 (the two dummies are dropped). The estimated wire loads are gone from the
schematic, and no kit capacitor was added in their place.

The first track order left ``latch_p`` 2.1 fF heavier than ``latch_n`` and ``drain_n`` 2.4 fF
heavier than ``drain_p`` in the extraction. The extracted block then decided wrongly at 1 mV
and still at 2 mV, and decided correctly at 4 mV (tt). The order was changed so that each net
of a pair has its partner on one side and a like net on the other, every track is made long
enough to be crossed by the drops of both sides of a pair, and the devices of each pair are
set out with the same empty columns beside them. This left ``latch_p`` at 24.3 fF against
23.3 fF and the drains at 14.1 and 14.7 fF. At tt the extracted block then decides 2 mV
correctly, but still gives 1 for -1 mV after a strobe of either sign, so the offset that the
layout adds is 1 to 2 mV (the schematic has none). The SAR trims it out with the rest of the
channel's offset. The remaining difference is mostly coupling from ``set`` to ``latch_p``
(0.84 fF against 0.38 fF from ``clear`` to ``latch_n``).

The extraction also slows the decision. From the clock edge to the first buffer output
through half of ``vdd`` at 1 mV, the ``decision`` bench gives these times:

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Schematic, ns
     - 118.8
     - 128.9
     - 156.4
     - 91.7
   * - Extracted, ns
     - 209.2
     - 221.8
     - 270.0
     - 163.5

Each latch node carries about 23 fF in the extraction, where the schematic estimated 5 fF.

With the extracted comparator in a copy of ``signoff/faglo.toml``, ``offset`` ran through in
fresh samples (``--seed 5``) with no "timestep too small" stop. It ran four samples at ff_cold
and two each at tt, ss_cold and ss_hot. The residuals were 1.05 to 5.67 mV at ff_cold, 1.44
and 3.27 mV at tt, 0.93 and 1.83 mV at ss_cold, and 0.91 and 1.79 mV at ss_hot. Each sample
took 39 to 68 s with two runs at once.

Merged extractions
------------------

Magic extracts every drawn finger as its own device. With the core, the DAC and the level
shifter taken as Magic wrote them, one ``offset`` sample at tt took 124 s, because the DAC
alone comes back as 636 transistors. ``scripts/merge_fingers.py`` joins the fingers of each
schematic device again and keeps Magic's wiring capacitance, and the same sample then took
41 s (two samples at once on an otherwise idle machine for both). The drawn core goes from 112
transistors to 36, the DAC from 636 to 78 and the level shifter stays at 10. Every
configuration now simulates the merged netlists (``extracted``), and signoff checks each
against the schematic and against Magic's capacitance.

The merge first needed the nets that LVS leaves unnamed, such as the taps between the core's
rppd units, because series resistors are merged for the comparison. It binds a schematic device
to an extracted one wherever only one fits its model, size and nets found so far, and repeats
until every device is bound. Dummies whose drain, gate and source lie on one net are dropped,
because they conduct nothing and would add draws after the block.

Mismatch draws of the merged netlists
-------------------------------------

The merged netlists at first gave other offsets than the schematic for the same seed (tt sample
2 untrimmed: -9.7 mV against 9.3 mV), although they list the devices in the schematic's order.
Printing each device's drawn width and length with ``show`` in a small deck showed that every
device drew differently, the level shifter too, and that the merged level shifter with its
junction areas removed drew exactly as the schematic. The kit's MOS model picks one of three
instance lines from whether ``as`` is given and whether ``ng`` is even, each with its own four
``agauss`` calls, so a device with drawn junctions takes other random numbers than one whose
junctions the model estimates. The schematics now give every transistor's junctions as the kit
would estimate them. They are electrically the same as before, and each of the core's 47
devices and the level shifter's 10 now draws exactly as in the merged netlist.

Extraction before the merged netlists exist
-------------------------------------------

A configuration that names its merged netlists (``extracted``) refuses to run, ``signoff
extract`` too, while one of them is missing. The make rules therefore take Magic's netlists
from ``mk/extract.toml``, a configuration that lists every drawn block with its layout and
schematic and nothing else.

A circuit fault in a drawn block rebuilds with ``make -B``. In a copy whose built files are
newer than the patched sources, a plain ``make`` found the GDS up to date and the merge then
failed on the stale Magic netlist (``xmn0: no extracted sg13_hv_nmos ... w=100u``).

Settling before a sleep with the drawn blocks
---------------------------------------------

With every leaf block extracted, the ``modes`` bench's post script refused the ss_hot run: at
code 63 ``out`` still drifted 23 uV over the half microsecond before the sleep at 6.45 us
(17 to 22 uV at the other corners), above the 20 uV within which the bench takes ``out`` as
settled. The drawn DAC and bias load ``vbu`` more than the schematic's estimates did, so a
new code settles slower. The runs now sleep at 9.45 us, and the drift is 1 uV at tt and
ss_hot.

Comparator layout symmetry
--------------------------

The first comparator layout gave every net its own Metal4 track in one channel and set the
latch, its buffers and the SR latch out in a row right of the input pair, so no net had the
same neighbours, length or crossings as its partner. In ``benches/blocks/comparator.sp`` the
extracted block answered 1 for -1 mV and for -0.5 mV at every corner (four wrong strobes of
ten), while the schematic decided every strobe.

The differential part is now drawn mirror symmetric about one vertical axis. Each device of
the ``inp`` half (``drain_p``, ``latch_n``, ``set``, ``q_n``, ``q_n_mid``) sits at the
mirrored place of its partner, and the input pair keeps its common-centroid row p, n, n, p,
so each of its nets is symmetric in itself. The nets that cross the axis (inputs, drains,
latch nodes, ``q`` and ``q_n``) lie in pairs on adjacent tracks of the same span between two
vss shields, and every drop runs on to the far track of its pair, so both nets of a pair
cross the same tracks. ``set``, ``clear`` and the SR latch's inner nodes stay in their own
half and share one level with their partner. ``q`` gets bare wire stubs where the output
driver's gates sit on ``q_n``, and ``inp`` gets one where the reference filter climbs to
``gate_n``. The drops between via pads were narrowed from 0.7 to 0.4 um, which took about
8 fF off each latch node. The block measures 5378 um2 (it was 4654 um2). Magic still
extracts 32 transistors, merged into the schematic's 28.

The extracted capacitances, each the sum of a net's lines in the merged netlist, are these:

.. list-table::
   :header-rows: 1

   * - Nets
     - Before, fF
     - After, fF
   * - ``drain_p``, ``drain_n``
     - 14.13, 14.65
     - 17.88, 18.00
   * - ``latch_n``, ``latch_p``
     - 23.33, 24.26
     - 20.68, 20.70
   * - ``set``, ``clear``
     - 14.27, 15.45
     - 10.37, 10.37
   * - ``q_n``, ``q``
     - 24.21, 16.92
     - 31.88, 29.78
   * - ``set`` to ``latch_p``, ``clear`` to ``latch_n``
     - 0.84, 0.38
     - 0.01, 0.01
   * - ``clk`` to ``latch_n``, to ``latch_p``
     - 1.06, 1.18
     - 0.55, 0.55

The drains still differ by 0.12 fF because the pair's halves on ``drain_p`` and ``drain_n``
are not mirror images of each other. ``q_n`` keeps the output driver's wiring, and ``gate_n``
the filter's, inside the 0.49 pF node.

The extracted block now decides all ten strobes of ``comparator.sp`` correctly at every
corner, ±1 mV and ±0.5 mV included, and the kickback figure fell from 0.09 to 0.20 mV to
0.02 to 0.06 mV. The lighter latch nodes also shorten the decision (``decision`` bench, where the schematic
takes 118.8, 129.0, 156.4 and 91.7 ns):

.. list-table::
   :header-rows: 1

   * - Extraction
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - First layout, ns
     - 209.2
     - 221.8
     - 270.0
     - 163.5
   * - Symmetric layout, ns
     - 194.7
     - 208.3
     - 252.8
     - 152.7

With the new extraction in the channel, ``offset`` ran through the same fresh samples
(``--seed 5``) as before with no "timestep too small" stop. The residuals were 1.99, 0.99,
0.98 and 0.75 mV at ff_cold, 4.42 and 1.37 mV at tt, 2.26 and 1.77 mV at ss_cold and 1.92
and 1.72 mV at ss_hot. Each sample took 40 to 62 s with two runs at once.

Schematic against extracted figures
-----------------------------------

With every leaf block drawn, the clean-clone run of commit 0e24a58 was compared with
``signoff sim --schematic`` runs of the same circuit, in which every block is its schematic.
Each move of more than 1 % was traced by runs that put one block back to its schematic while
the others stay extracted (tt unless named).

* Bandwidth falls by 4.9 to 6.1 %. With the core as its schematic it is 2.318 MHz at ss_hot
  against 2.152 MHz with everything extracted, so the core's wiring accounts for it, as in the
  earlier runs with the core alone drawn. The drawn DAC raises it by about 1.5 % (2.121 MHz
  with the DAC as its schematic). The noise falls by 1.2 to 1.5 % with the bandwidth.
* The phase margin falls by 4.2 to 4.6 degrees. With the DAC as its schematic it is 88.4
  degrees at ff_cold against 85.0 (84.8 in the clean-clone run), and with the core as its
  schematic 85.8. The drawn DAC's ``n`` carries 52 fF of wiring to its 32 centring stacks
  spread over the array, and ``p`` 7.6 fF, on top of the 30 fF estimated for each wire to the
  gain stage.
* The trim range falls by 2.4 to 4.4 %. With the bias as its schematic it is 171.9 mV against
  166.3 mV. In an operating point of the bias alone, ``vbp`` is 4.9 mV higher and ``vbu``
  5.4 mV lower on the extraction: the drawn PMOS mirror has ``XMP1`` as four 2 um fingers
  beside ``XMP2``'s one, where the schematic has one 8 um device, so the DAC's reference
  current comes out about 3 % lower.
* Power rises by 1.1 %. With the comparator as its schematic it is 0.3409 mW against
  0.3457 mW, and with the DAC or the level shifters as schematics it does not move by more than
  0.1 %.
* The wake-up error falls from 0.22 to 0.32 mV on the schematic to 0.03 to 0.12 mV. With the
  core as its schematic it is 0.285 mV, and with the hold cell as its schematic 0.061 mV, so
  the drawn pixels and their switches give it.
* The untrimmed offsets agree sample by sample within 0.32 mV at tt and ss_cold, since each
  seed draws alike. The worst residual moves by -9.1 % at tt and -4.4 % at ss_cold, because 4
  of the 20 samples at tt and 2 at ss_cold end the search on the neighbouring code, 5.4 mV
  away.
* The model row's error stays between 0.1 and 0.3 %. Its relative moves (up to 32 %) are
  moves of at most 0.07 points of a per cent.

CPU time with every block drawn
-------------------------------

The clean-clone run of ``.ci/run`` on commit fd8b5a0 took 20.1 minutes (1206 s) and
101.4 CPU-minutes on 8 cores, with the seven configurations running at once. The times below
are each run's wall time from its log, with the machine full, summed over its runs.

==============================================  ====  =======  ============
Bench                                           Runs  Minutes  Each
==============================================  ====  =======  ============
``offset``                                      80    59.0     44 s, at most 63 s
``channel``                                     4     8.7      131 s
``power``                                       1     8.7      519 s
``modes``                                       4     3.4      52 s
``restart``                                     4     3.1      47 s
``standby``                                     4     3.1      47 s
fault ``comparator_tail_awake`` (standby)       4     3.1      47 s, and 108 s to rebuild
``step``                                        4     2.1      31 s
fault ``bias_reference_width`` (step)           4     0.9      14 s, and 40 s to rebuild
``ac``, ``noise``, ``loop``                     4     1.2      4 to 8 s
SAR faults                                      2     0.5      15 s
``signoff/core.toml``                           9     2.5      ``loop`` 16 s
``signoff/dac.toml``                            81    3.7      ``steps`` 2.7 s
``signoff/comparator.toml``                     5     2.6      ``decision`` 39 s
``signoff/bias.toml``, ``hold``, ``level_up``   15    2.9      8 to 21 s
==============================================  ====  =======  ============

The channel's configuration took 1161 s and the block configurations 57 to 120 s. ``power``
started once the offset samples had all started, and ran alone for its last minutes.
