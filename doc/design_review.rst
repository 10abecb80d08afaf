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
     - MIM lead capacitors of about 110 fF across both R2, matched in the two legs.
     - ``loop`` bench at every corner (row stability)
   * - R2
     - A falling-edge strobe fires the StrongARM only every second cycle, so decisions 2, 4 and 6
       read stale results and a needed code of 40 ends at 48.
     - serious
     - ``cmp_clk`` is ``busy & ~clk`` with ``busy`` from a rising-edge register, so there is one
       strobe and one precharge in every cycle.
     - SAR testbench (a comparator that holds between strobes, every code); ``channel`` waveform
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
     - A half-unit sink on ``n`` is on while ``cal_done`` is low, so the search rounds.
     - SAR testbench at every code boundary; ``offset`` bench (row offset)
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
       offset, so the output sits about 37 mV off midscale afterwards.
     - moderate
     - The calibration contract requires equal, settled currents in both pixels from before
       ``rst_n`` rises until ``cal_done`` rises. The README states it; the datasheet will too.
     - No bench can catch a broken contract, so it is a written requirement of use
