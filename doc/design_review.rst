Design review
=============

The channel plan was reviewed before design work by reading and hand calculation, with the
specification and the plan as the only inputs. Each finding below was shown with a failing case
and was fixed in the plan before any circuit was drawn. A second reading of the plan added the
cases C1 and C2. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The substrate capacitance of the rppd units (about 71 fF each) puts a pole near 12 to
       14 MHz in the feedback factor. At ff_cold the phase margin falls from 65 to about 45 degrees.
     - serious
     - MIM lead capacitors across both R2, matched in the two legs. About 110 fF cancels the
       pole; they are about 195 fF so that they also place a closed-loop pole near 5 MHz.
     - ``loop`` bench at every corner on the extracted core (row stability in both
       configurations)
   * - R2
     - A falling-edge strobe fires the StrongARM only every second cycle, so decisions 2, 4 and 6
       read stale results and a needed code of 40 ends at 48.
     - serious
     - ``cmp_clk`` is ``busy & ~clk`` with ``busy`` from a rising-edge register, so there is one
       strobe and one precharge in every cycle.
     - ``sar`` bench on the channel model (a comparator that holds between strobes, one strobe a
       cycle, every code; rows sar_bench and sar_reset); ``channel`` waveform
       with six strobes and no seventh (rows calibration, function)
   * - R3
     - A comparator pair sized with the per-device mismatch coefficient has 3.5 mV sigma, not 2.5.
     - moderate
     - Pairs are sized with the pair coefficients (9.9 mV um NMOS, 6.4 mV um PMOS). The comparator
       pair is 4/4 um (16 um2), and the code step is about 5.5 mV so that the range covers 6 sigma
       of the untrimmed offset.
     - ``offset`` bench, 20 samples at every corner (rows offset, offset_untrimmed)
   * - R4
     - Keeping a bit while ``out`` is above ``vmid`` truncates, leaving 0 to +1 LSB.
     - moderate
     - A half-unit sink on ``n`` is on during the search, so the search rounds. It follows
       ``search`` since B1.
     - ``sar`` bench at every code with half a step of margin, on the model with its rounding
       sink (row sar_bench); ``make calibration-record``; ``offset`` bench (row offset)
   * - R5
     - One 0.3/10 um unit at 25 nA has about 5.8 % current mismatch, 0.46 LSB sigma at the
       mid-code step.
     - moderate
     - Each unit is a stack of four 0.3/10 um devices, and every unit is its own instance.
     - ``offset`` bench; the 64-code DAC transfer is pending as a recorded make target
   * - R6
     - 10 uA column sinks lose up to 5.5 uA to the resistor legs, and the follower gain drops.
     - moderate
     - Column sinks of 16 uA.
     - ``step`` bench at every corner, which also prints the headroom points (row step)
   * - R7
     - A 2 uA pixel follower cannot reach a 20 MHz column pole at ss_hot.
     - moderate
     - Pixel follower at 4 uA with M3 at 20 um.
     - ``ac`` bench at every corner (row bandwidth)
   * - R8
     - Kickback lands on ``out`` (0.5 pF behind the gain stage) and not on the stiff ``vmid``,
       about 6.5 mV of one sign.
     - moderate
     - The comparator holds a matched RC (1 kohm, 0.49 pF) on its ``vmid`` input.
     - ``offset`` bench driving the comparator from the real gain stage (row offset)
   * - R9
     - At 3.6 V every rail-to-rail gate sees more than the rated 3.3 V.
     - moderate
     - Kept, because the specification sets 3.6 V. It is a stated limitation, and every HV device
       keeps its rated minimum length (0.6 um NMOS, 0.5 um PMOS) except the level-shifter
       pull-downs, whose gates are driven from vddl.
     - ``tests/check_lengths.py`` over ``spice/``, run by ``tests/run.sh``
   * - R10
     - A noiseless photocurrent source leaves out the shot noise 2qI, which exceeds the diode
       stack's own noise at the photodiode node.
     - moderate
     - The ``noise`` bench gives each photocurrent its shot noise.
     - ``noise`` bench at every corner (rows noise, noise_stretch)
   * - C1
     - No corner pairs vdd 3.6 V with vddl 1.08 V, where a level-shifter pull-down has the least
       overdrive against the strongest pull-up, so a shifter that cannot flip passes every row.
     - moderate
     - The shifter's pull-up is weak (0.5/2 um) against a 4/0.45 um pull-down. It switches at
       ss, 3.6 V, 1.08 V, 0 C with a margin of at least 235 mV of vddl over ten mismatch samples.
     - ``make level-up-check``, recorded in ``doc/records/level_up.txt``
   * - C2
     - A reset during reception with unequal steady photocurrents trims the signal out as
       offset, so the output sits off midscale afterwards by about half the 400 to 800 pA
       step.
     - moderate
     - The calibration contract requires equal, settled currents in both pixels from before
       ``rst_n`` rises until ``cal_done`` rises. The README and the datasheet state it.
     - No bench can catch a broken contract, so it is a written requirement of use

Review of the landed channel
----------------------------

The first landing was read against the plan (its netlists, the ``channel`` waveform at tt, a
clean-clone CI run and runs across light levels and crossed corners). Each case below was shown
with a failing case, and the fix went into the drawn-core work. The rows L2 to L6 are the
repairs asked at the same reading. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The sign-off run took 285 CPU minutes (42.8 minutes on 8 cores), 251 of them in the 80
       ``offset`` samples. The DAC and its reference held about 535 of the channel's 710 MOS
       devices as separate unit stacks.
     - serious
     - Each DAC bit, the centring sink and the unit reference are one stack of 0.3 um fingers,
       whose mismatch the kit scales by its whole area, so an ``offset`` sample takes about a
       minute instead of three. No sample, corner or settling margin was dropped. The long
       single runs (``power``, then ``channel``) start first. In the clean-clone CI run of
       commit 62aae22 the 80 ``offset`` samples on the extracted core took 103 CPU minutes,
       ``channel`` 7.9, ``power`` 5.8, the SAR flow about 2 (100 s on two threads), ``model`` 1.9
       and every other bench under 1, and the whole run took 20.6 minutes on 8 cores (78 CPU
       minutes for the samples and 15.6 minutes in the run of commit 9e2bd70, before the model,
       the SAR benches and the flow were added). The fingered DAC
       shows 15 to 25 % less DNL spread than separate unit stacks, because the kit draws its
       width term once a device (``make dac-transfer``, design notes).
     - The CPU time of each bench, recorded with every clean-clone CI run
   * - W2
     - Once the core is drawn, every row simulates its extraction, so a fault patched into the
       gain stage's schematic alone moves no figure and fails only LVS.
     - serious
     - The circuit fault (the feedback leg's lead capacitor left out) patches the schematic and
       the layout script together and rebuilds the GDS in its build line. The layout fault (a
       misplaced via joining ``in_ref`` to ``in_sig``) patches the layout script alone.
     - ``[[fault]]`` entries of ``signoff/core.toml``: the lead capacitor fault gives 44.6 to
       52.8 degrees on the extracted core, and the via fails LVS
   * - W3
     - A pixel diode of the wrong size does not move the step across its limit, because its slope
       in weak inversion does not depend on its size, the trim removes its shift, and the model
       follows the circuit that it measures.
     - serious
     - The fault that moves the model is planted in ``faglo_bias``, which stays schematic. The
       OTA's bias sink at a tenth of its width, the first choice, gave 60.6 degrees and 1.13 MHz
       at ss_hot on the extracted core, both met, so the reference diode at ten times its width
       was planted instead. It starves every mirror, moves the model's gain and pixel laws, and
       takes the settled step to 57.9 mV at tt and 6.4 mV at ss_cold.
     - ``[[fault]]`` ``tests/faults/bias_reference_width.patch`` in ``signoff/faglo.toml``
       (row step)
   * - W4
     - The model bench cannot list ``faglo_pixel`` or ``faglo_gain``, which are not leaf cells of
       the configuration, and the drawn core is one flat extraction.
     - moderate
     - The ``model`` bench lists the configuration's leaf cells and takes its parameters from the
       extracted core's ports and labelled nets (``col_sig``, ``col_ref``, ``in_sig``,
       ``in_ref``, ``out``) in DC, AC and ``.noise`` runs.
     - ``model`` bench at every corner (row model)
   * - W5
     - The passives' corners cannot be set with ``signoff sim --at``, and crossed corners added
       to a configuration in ``signoff/`` would put every row into CI.
     - moderate
     - The passive crossings (``ss_bcs``, ``ff_wcs``) are corners of ``mk/crossings.toml``,
       which includes the channel configuration. Supply and temperature cross with ``--at`` on
       the locked ``ss_cold`` and ``ff_cold`` corners.
     - ``make crossings``, recorded in ``doc/records/crossings.txt``
   * - W6
     - CI ran only the channel configuration, which never runs LVS, so it could stay green on a
       core that fails LVS.
     - moderate
     - ``.ci/run`` runs ``signoff run`` whole on every configuration in ``signoff/`` and fails
       if any fails.
     - ``.ci/run``
   * - W7
     - After a trim at 570 pA the octave step grows from 99 mV at 5 nA to 111 mV at 50 nA and
       186 mV at 500 nA at tt, because the diodes leave weak inversion. A pure log law would miss
       it.
     - minor
     - The model's pixel law adds a second log term above a knee current, fitted to a sweep from
       10 pA to 1 uA on the extracted core, within 0.065 mV rms at every corner.
     - ``model`` bench, which prints the transistors' octave steps at every corner (99.5, 111.6
       and 186.3 mV at tt); ``make transfer-record``, recorded in ``doc/records/transfer.txt``
       (99.4, 111.4 and 186.3 mV from the model)
   * - W8
     - Magic adds each rppd body again as a floating net, which in a probe layout moved the
       phase margin at ff_cold by about 10 degrees.
     - serious
     - Each extracted figure was compared with the schematic and the cause of each move was
       found by taking the extracted netlist apart. In the drawn core each floating body couples
       about 73 fF to ``vss`` but only about 0.08 fF to its own ends, so the artifact moves the
       phase margin by 0.05 degrees. Wiring moves it by about 3 degrees. Magic's extraction is
       used as it is.
     - ``loop``, ``ac`` and ``noise`` on the extracted core, with the schematic figures beside
       them in the README
   * - L2
     - The power bench's comment called ``trtol=1`` a looser truncation check. It is tighter
       (the default is 7).
     - minor
     - The comment and the design note were corrected.
     - Reading of ``benches/power.sp``
   * - L3
     - The level-shifter summary behind ``make level-up-check`` was a 60-line awk program with no
       tests.
     - minor
     - The summary is ``scripts/level_up_summary.py``, with tests of a known answer, the worst
       margin in both orders, and missing, garbled and stopped runs.
     - ``tests/test_level_up_summary.py`` in ``tests/run.sh``
   * - L4
     - The block runner repeated the corner table of the locked limits.
     - minor
     - ``scripts/run_block.sh`` reads its corners from the configuration, and each crossed
       corner is defined once, beside the target that uses it.
     - ``tests/test_corners.py`` in ``tests/run.sh``
   * - L5
     - The README said that ``busy`` rises two clock edges after ``rst_n``. The ``channel``
       waveform at tt shows the third rising edge (3.5 and 4.5 us synchronise, 5.5 us raises
       ``busy``, the first strobe is at 6.0 us).
     - minor
     - The README's Calibration section was corrected.
     - Reading of the ``channel`` waveform at tt
   * - L6
     - The noise stretch limit of 1.2 mV was missed by up to 2.7 % (1.233 mV at ss_hot), while the
       bandwidth had 45 % over its own stretch limit.
     - minor
     - The lead capacitors were doubled to about 220 fF, which places a closed-loop pole near
       4.5 MHz. On the extracted core the noise is at most 1.061 mV and the bandwidth at least
       2.11 MHz over the four corners.
     - ``noise`` and ``ac`` at every corner (rows noise_stretch, bandwidth_stretch)
   * - X1
     - At the fast and hot crossing (ff, 70 C, vdd 3.0 V, vddl 1.08 V) the output noise was
       1.340 mV, over its 1.2 mV stretch limit, because the bandwidth is widest there. Every
       binding row and every block bench passed at the four crossings.
     - minor
     - The closed-loop pole of L6. The same crossing now gives 1.170 mV.
     - ``make crossings``, recorded in ``doc/records/crossings.txt``
   * - M1
     - The first model clipped ``out`` to a swing measured with 1 uA against 10 pA. With the OTA
       bias starved, that overdriven point read 1.41 V at ss_hot, and the model calibrated to code
       0 while the transistors trimmed normally.
     - minor
     - The model does not clip. Its range is the gain stage's linear range, which holds every
       current of the records and the whole trim range.
     - ``model`` bench; ``make transfer-record``
   * - M2
     - The crossed-corner record accepted comparator decisions up to 490 ns after the strobe,
       while the SAR flow's SDC times ``cmp`` with 200 ns after the falling edge.
     - minor
     - The record holds each decision to 200 ns. The slowest decision over the crossings is
       152.9 ns (ss_cold at 3.6 V, ``make crossings`` on 15904ba).
     - ``make crossings``, recorded in ``doc/records/crossings.txt``; ``sar_flow`` bench
   * - M3
     - The rounding sink, two unit stacks in series, adds 3.05 mV at tt, 0.55 of the 5.55 mV code
       step, so a noiseless search leaves -3.05 to +2.50 mV instead of half a step either way.
     - minor
     - None. The residual budget holds half a step of 2.8 mV, and the worst residual of the
       ``offset`` bench is under half of its 25 mV limit.
     - ``make calibration-record``; ``offset`` bench (row offset)

Review of the finished channel and of the modes
-----------------------------------------------

The finished channel was read again with its clean-clone run and held-out runs on the extracted
core, and the plan for the power-down and trim-load modes was read against the design as it
stood. Each case below was shown with a failing case. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W9
     - A transient with the ``channel`` settings that releases ``rst_n`` at 3 us, asserts it
       at 7.3 us and releases it at 8 us stopped with "timestep too small" 30 ns into the first
       strobe on the extracted core at tt. Three benches carried different settings for stops
       of the same kind.
     - serious
     - The step had grown to about 10 ns while the comparator's drains fell before
       regeneration, and the first Newton iterate of the next step was NaN at every node, so
       each shorter retry failed too. ngspice names no device for a NaN, and the kit's MOS
       model has no voltage limiting. As a simulator matter, every transient bench with the
       SAR includes ``benches/clock.spice``, which selects KLU and holds the step to 3.5 to
       4.7 ns while ``cmp_clk`` is high and to 10 ns while ``search`` is high, through the
       truncation check of capacitors that nothing else sees, outside the channel. Each latch
       node of the comparator carries 5 fF of estimated wiring instead of 2 fF. The drawn
       comparator carries about 21 fF on each latch node and no estimated load, and every
       sample of the sign-off run and ten fresh draws ran through on its extraction.
     - ``restart`` bench at every corner (code, cycles and residual after the second
       release); every transient bench at every corner in the sign-off run
   * - W10
     - The datasheet's transfer plot came from the schematic core.
     - minor
     - The plot is drawn from the ``transfer`` bench of ``mk/runs.toml``, which simulates the
       extracted core, and its title says so.
     - ``make plots``
   * - W11
     - ``out`` jumped by 206 to 294 mV about 30 ns after every clock edge that set a trial bit.
     - moderate
     - Each level shifter raises one output before the other falls, so both switches of a
       bit were on for a few nanoseconds and ``vdd`` fed ``p``. Each path of a bit and of the
       rounding sink now has a second switch, so that it opens first and closes last. What is
       left, 35 to 52 mV for about 15 ns, is the comparator's precharge, and ``out`` is within
       1 mV 159 to 263 ns after the edge at the corners and 153 to 252 ns at the crossings,
       against the strobe at 500 ns (clean-clone run of e30ef4d, ``make crossings``). With
       every block drawn, the spike is 53 to 97 mV and ``out`` is within 1 mV 135 to 247 ns
       after the edge at the corners (clean-clone run of a8e85d2), and it was within 1 mV
       240 ns after the edge at ss_cold and 3.6 V, the slowest crossing of the gain stage
       (commit eabd100, before the substrate ties across the DAC's unit array).
     - ``channel`` bench at every corner and crossing (``spike_mv``, ``settle_ns``)
   * - B1
     - The rounding sink, on while ``cal_done`` is low, would leave ``out`` half a code step
       high when ``cal_done`` rises after a wake-up.
     - serious
     - The sink follows the SAR's ``search`` output, on the level shifter that carried
       ``cal_done``. ``search`` is high only while the comparator is strobed.
     - ``modes`` bench at every corner (row wake_error); ``sar`` bench checks ``search`` in
       every case
   * - B2
     - A search started 2.5 us after a wake-up, with ``vbu`` still about 20 % low, would end
       17 mV off.
     - serious
     - Every exit from sleep waits 10 cycles after ``sleep`` falls before the first strobe or
       the rise of ``cal_done``.
     - ``sar`` bench (``pd`` in every cycle of a search, reset asleep, glitches); planted fault
       ``sar_wake_skipped``; ``modes`` bench (row wake_cycles)
   * - B3
     - Magic extracts every finger of the DAC's 129 stacks, which would make an ``offset``
       sample about three times slower.
     - serious
     - Every configuration simulates the project's own extraction of each drawn block,
       Magic's netlist with the fingers of each schematic device merged again by
       ``scripts/merge_fingers.py`` (the DAC's 660 transistors become 78). An ``offset`` sample
       at tt took 124 s on Magic's netlists and 41 s on the merged ones.
     - ``tests/test_merge_fingers.py``; signoff's match of each merged netlist against the
       schematic and Magic's capacitance; the CPU time of each bench in the closing note
   * - B4
     - Asleep, the column lines fall through the pixel followers, and at wake-up the restored
       line kicks ``pd`` by about 70 mV through the follower's gate, which only the
       photocurrent discharges.
     - serious
     - A switch with two half-size dummies isolates each follower's gate from ``pd`` while
       asleep, and switches in the drains of the pixel and column followers stop their
       currents, so the column lines float at their levels. ``faglo_hold`` closes the gate
       switches 0.4 to 1.0 us after the bias is back.
     - ``modes`` bench at every corner (row wake_error); ``make pixel-wake``; ``make
       wake-record``
   * - B5
     - With the analog top drawn, ``loop`` would simulate the schematic core and the model
       bench would name cells that the netlist no longer defines.
     - moderate
     - Open. It applies once the analog top is drawn.
     - Not yet covered
   * - B6
     - Clamping the ``ibias`` diode to ``vss`` would sink the bias source's 10 uA asleep.
     - moderate
     - A series switch opens ``ibias`` while asleep and the gate line behind it is clamped. The
       testbenches feed ``ibias`` from a cascoded PMOS mirror on ``vdd`` whose reference has a
       supply of its own, so ``vdd`` counts its output current.
     - ``modes`` bench at every corner (row standby); planted fault ``comparator_tail_awake``
   * - B7
     - With ``pd`` high, a release of ``rst_n`` with ``trim_load`` high had two conflicting
       rules.
     - moderate
     - A word loaded at the release is the kept code, and ``cal_done`` rises after the count
       once awake.
     - ``sar`` bench (``trim_load`` released with ``pd`` high)

Review of the modes
-------------------

The landing of the power-down and trim-load modes was read as a design review: a clean-clone
run, the ``modes`` waveforms at ss_cold, the netlists of every changed block, and held-out runs
on the extracted core (a sleep of 1 ms, wake-ups at 10 pA and 100 pA, the synthesised SAR at
transistor level). Each case below was shown with a failing case. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The ``standby`` row left out the SAR, a d_cosim model with no supply whose flops kept
       clocking asleep. As kit cells the SAR draws 0.37 to 1.18 uA from ``vddl`` over the
       corners with the clock running, so the row would miss at ff_cold. The cells' transient
       also stopped with "timestep too small" at ``vddl``.
     - serious
     - The SAR's clock passes through the kit's clock gate (``sg13g2_lgcp_1``), disabled while
       ``pd`` is high, so its flops stop asleep, and the first edge after ``pd`` falls still
       reaches the sleep flops. The cells' stop came from the kit's MOS model, which has no
       voltage limiting: a step that carried an input edge through a gate's threshold put the
       first Newton iterate volts past the rails, where the gate tunnelling current
       overflowed. Benches with the cells hold the step to tens of picoseconds while a SAR
       input lies between the rails.
     - ``standby`` bench with the analog top and the SAR as kit cells at every corner (row
       standby); planted fault ``comparator_tail_awake``; ``sar`` bench (no edge reaches the
       flops while ``pd`` is high); ``make sar-cells`` at every corner; ``power`` bench
   * - S2
     - The power-up rule held ``pd`` high but never asserted ``rst_n``, which alone clears the
       flops that keep a code, so ``cal_done`` could rise with a code that was never searched.
     - moderate
     - The power-up rule holds ``rst_n`` low together with ``pd`` high until the supplies
       settle.
     - ``sar`` bench (power-up from unknown flops); datasheet power-up rule
   * - S3
     - The wake-up wait was checked only at code 32, where a ``vbu`` still short of its level
       moves ``out`` by almost nothing.
     - moderate
     - The ``modes`` bench wakes from loaded code 0 with 400 pA and from code 63 with 800 pA
       in the signal pixel, against 570 pA.
     - ``modes`` bench at every corner (row wake_error)
   * - S4
     - After a sleep of 1 ms with equal currents, ``out`` was 2.99 mV off at 100 pA and 3.48 mV
       off at 10 pA when ``cal_done`` rose. Asleep, ``out`` fell towards ``vss`` and dragged the
       signal leg and ``col_sig`` down while the reference leg ended at ``vmid``, so the two held
       follower gates moved by different amounts. The bias clamps also acted before the gate
       switches opened.
     - serious
     - A transmission gate between ``out`` and the core's ``fb`` opens while asleep and a shunt
       holds ``fb`` at ``vmid``, so both legs end at ``vmid``. A matching gate, always on, sits
       in the reference leg. The bias clamps follow a gate of ``sleep`` and ``hold``, so they
       act only once the gate switches are open.
     - ``make wake-record`` (10 pA to 1 uA after 1 ms at tt and ss_hot); ``modes`` bench at
       every corner
   * - S5
     - Asleep, each held follower gate couples to its floating n-well, and no sleep longer than
       20 us had been simulated at the leaky corners.
     - minor
     - The datasheet gives the longest sleep for which the wake-up error holds, from the drift
       of the held nodes at ff and 70 C on a bench without ``rshunt``.
     - ``make wake-record`` (long sleeps at ff and 70 C)
   * - S6
     - ``.ci/run`` took 43.2 minutes and 227 CPU-minutes on 8 cores, 127 of them in ``offset``,
       and the standby fault reran the 224 us ``modes`` bench at every corner.
     - serious
     - The transient benches hold the step short only at the strobes and let it grow to 100 ns
       elsewhere, at a looser truncation check. ``offset`` drops 5.5 us of idle windows,
       ``modes`` wakes from loaded codes instead of settling the pixels, and the standby row
       and its fault run on a short bench of their own. No sample, corner or row was dropped.
       The configuration solves at ngspice's default reltol, 1e-3, with step limits at the
       strobes, through the SR latch's flip and through ``channel``'s search, whose
       frequencies follow reltol; the decks with the SAR's cells keep 1e-4. Every figure moved
       by at most 0.014 points of a per cent (the model) or 9 uV, and 80 fresh draws of
       ``offset`` ran through. The clean-clone run of 427c732 took 25.7 minutes and
       137 CPU-minutes.
     - The CPU time of each bench in the design notes, from the clean-clone run
   * - S7
     - The bandwidth stretch row was missed at 1.99992 MHz at ss_hot once the gate switches
       and their dummies were drawn on ``pd``.
     - moderate
     - The lead capacitors are 17 x 7.5 um (about 195 fF) instead of 17 x 8.5 um, which moves
       the closed-loop pole from about 4.5 to about 5 MHz. The noise stretch row keeps 10 %
       margin.
     - ``ac`` and ``noise`` benches at every corner (rows bandwidth_stretch, noise_stretch);
       ``signoff/core.toml``
   * - D1
     - Once the bias and the comparator were drawn, the faults that patched only their
       schematics would have moved no figure.
     - serious
     - ``bias_reference_width`` and ``comparator_tail_awake`` patch the schematic and the
       layout script together, and their build line remakes the GDS, Magic's netlist and the
       merged netlist (``make -B``). They are caught at 2.06 mV of step at ss_cold and
       1.87 uA of standby at ff_cold, and the bias fault moves the model's step error to
       71.5 % at tt.
     - ``faults`` in ``signoff/faglo.toml``
   * - D2
     - Dropping every estimated load of a drawn block would have deleted the wires between
       blocks and the comparator's loads that kept its samples running.
     - serious
     - ``XCP``, ``XCN`` and ``XC1`` sit in ``faglo_analog`` beside ``XWO`` and ``XWC``. The
       comparator was drawn, its loads dropped, and its regeneration ran through on the
       extraction at every corner and in fresh draws; no capacitor had to be added.
     - ``offset`` with fresh seeds on the extracted comparator; the sign-off run
   * - D3
     - The configurations ran one after another on about 66 % of the cores.
     - serious
     - ``.ci/run`` starts every configuration at once and prints each one's log and wall time
       after all have ended. The clean-clone run of a8e85d2 took 11.5 minutes and
       56.4 CPU-minutes.
     - Clean-clone run time and each bench's CPU time
   * - D4
     - The channel macro's deck, with the SAR as extracted kit cells, is not written.
     - moderate
     - Open. It belongs to the macro, after every leaf block is drawn.
     - Not yet covered
   * - D5
     - The 40,000 um2 aim for the analog top looked out of reach at one contacted gate a DAC
       device.
     - moderate
     - The DAC's and the bias's unit rows share their gate lines (``unit_array`` in
       ``layout/draw.py``). The drawn blocks, with the level shifter nine times, cover
       42,700 um2, 6.7 % above the aim, which is reported and gates nothing.
     - Each block's ``area_um2`` figure in its configuration
