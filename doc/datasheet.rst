FAGLO datasheet
===============

FAGLO is one receive channel of an image-sensor visible-light link in IHP SG13G2. It turns the
photocurrents of a signal pixel and of a shielded reference pixel into one voltage, about 100 mV
an octave of light at 27 C, centred on the midscale reference ``vmid``. A SAR trims the
channel's offset at start-up, so that equal photocurrents give midscale at any light level from
10 pA to 1 uA. The slicer of the link places its threshold from this output. For a signal step
from 400 pA to 800 pA against 570 pA in the reference pixel, the output steps by at least
60 mV at every corner. A power-down input stops every bias current and keeps the trim word, so
that the channel comes back calibrated without a new search, and a trim word can also be
loaded from outside instead of searched.

.. image:: faglo_channel.png

The figure shows the ``channel`` testbench at tt. Both pixels carry 570 pA while the SAR trims
the offset in 9 clock cycles, then the signal pixel steps to 400 pA and to 800 pA.

Block diagram
-------------

::

  pd_sig --[pixel]-- col_sig --[column]-- in_sig --R1--+-- n --+
                                                       R2      [OTA]-- out --+-- slicer
  pd_ref --[pixel]-- col_ref --[column]-- in_ref --R1--+-- p --+             |
                                                       R2            [StrongARM] vs vmid
                                                       vmid                  |
   32-unit centring sink and half-unit      trim DAC sinks    level-up  <----+
   rounding sink on n                       from p       <--  (x9)           |
                                                                             v
   bias, pixel hold and comparator tail  <-- sleep ----------- [SAR, vddl] --> trim[5:0], cal_done
                                                               pd, trim_load, trim_in[5:0]

Each pixel loads its photodiode with two stacked diode-connected HV NMOS, so its voltage falls
logarithmically with light, and drives its column line through a PMOS source follower and a row
select. An NMOS column follower shifts each column back towards midscale. The difference
amplifier has a gain of 4 set by rppd units (R1 of one unit, R2 of four in each leg) around a
two-stage Miller OTA, with its reference leg returned to ``vmid``. The 6-bit trim DAC sinks
binary-weighted unit currents from the reference leg's node ``p``, and a fixed 32-unit sink on
``n`` centres its range. A StrongARM comparator decides whether ``out`` is above ``vmid``, and
its output stage drives the 1.2 V logic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 56

   * - Port
     - Direction
     - Domain
     - Function
   * - ``pd_sig``, ``pd_ref``
     - analog in
     - vdd
     - photodiode nodes of the signal and the reference pixel
   * - ``col_sig``, ``col_ref``
     - analog
     - vdd
     - column lines, up to 0.35 pF each
   * - ``sel_n``
     - in
     - vdd
     - row select of both pixels, active low
   * - ``ibias``
     - in
     - vdd
     - 10 uA bias current, sunk into an NMOS diode
   * - ``vmid``
     - in
     - 1.5 V
     - midscale reference
   * - ``clk``
     - in
     - vddl
     - 1 MHz clock of the SAR
   * - ``rst_n``
     - in
     - vddl
     - reset, active low; calibration starts when it is released
   * - ``pd``
     - in
     - vddl
     - power-down, active high; acts without a clock
   * - ``trim_load``
     - in
     - vddl
     - load ``trim_in`` instead of searching, read when ``rst_n`` is released
   * - ``trim_in[5:0]``
     - in
     - vddl
     - trim word to load
   * - ``out``
     - out
     - vdd
     - channel output, for a slicer load of 0.5 pF
   * - ``cal_done``
     - out
     - vddl
     - calibration finished
   * - ``trim[5:0]``
     - out
     - vddl
     - trim word
   * - ``vdd``, ``vddl``, ``vss``
     - supply
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Analog supply ``vdd``
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Logic supply ``vddl``
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Photocurrent of each pixel
     - 10 pA
     -
     - 1 uA
   * - Photodiode capacitance
     -
     - 60 fF
     -
   * - Bias current ``ibias``
     -
     - 10 uA
     -
   * - Midscale reference ``vmid``, through 100 ohm or less
     -
     - 1.5 V
     -
   * - Clock ``clk``
     -
     - 1 MHz
     -
   * - Load on ``out``
     -
     - 0.5 pF
     -

Power-up
--------

Hold ``rst_n`` low and ``pd`` high while the supplies ramp and until ``vdd``, ``vddl``, ``ibias``
and ``vmid`` have settled, with the clock running. Then release ``pd`` and ``rst_n`` in either
order. Only ``rst_n`` clears the flops that keep a code, so a power-up without it can raise
``cal_done`` with a code that was never searched. The SAR bench powers up from unknown and from
random flop states under this rule, with ``pd`` or ``rst_n`` released first or both together.
Every case ends in a full search with ``cal_done`` 18 cycles after ``pd`` falls, as the
Calibration section gives, or in the loaded code after 12 cycles (``make sar-test`` on
89f0bdb).

The wake-up wait that follows ``pd`` covers the settling of the bias. The DAC's bias line
``vbu`` drives the gates of its 129 unit stacks from a 1 uA reference. With the trim held at
code 0 or 63, ``out`` comes within a quarter of a code step of its final value 4.67 us after a
4 us supply ramp at tt, 4.78 us at ss_cold and 4.29 us at ff_cold (``make power-up``, records
``doc/records/power_up_tt.txt``, ``power_up_ss_cold.txt`` and ``power_up_ff_cold.txt``, made
before the power-down was added).

Calibration
-----------

During reset the trim word is 100000 and ``cal_done`` is low. The first two rising clock edges
after ``rst_n`` rises synchronise the release, and the third starts the search. In each of the
next six cycles the comparator fires while ``clk`` is low, and the following rising edge keeps
the trial bit when ``out`` is above ``vmid`` and sets the next bit. A half-unit sink on ``n`` is
on while the SAR's ``search`` output is high, so the search rounds to the nearest code. After the
sixth decision ``cal_done`` rises, the comparator stops, and the trim word holds until the next
reset. The search also waits for the wake-up count that follows ``pd`` (Power-down), so
``cal_done`` rises 9 cycles after ``rst_n`` rises or 18 cycles after ``pd`` falls, whichever is
later. Asserting ``rst_n`` at any time restarts the sequence.

The calibration trims whatever difference the pixels carry, so you must keep to this contract:

* Both pixels carry equal, settled photocurrents from before ``rst_n`` rises until ``cal_done``
  rises. The pixel's time constant is about 6 us at 570 pA and falls as the light rises.
* The slicer ignores ``out`` while ``cal_done`` is low.

A reset during reception with unequal currents trims the signal out. For example, 800 pA
against 570 pA leaves the output off midscale by about half the 400 to 800 pA step after the
trim.

Power-down
----------

While ``pd`` is high the channel draws no bias current and keeps its trim word. The SAR raises
its ``sleep`` output at once, without a clock, and a level shifter carries it to the analog
blocks. The SAR's own clock is gated off by the kit's clock-gating cell, so its flops stop and
it draws leakage alone.

Each pixel's source follower is isolated from its photodiode first. A small switch opens
between ``pd`` and the follower's gate, which keeps its charge, and switches in the drains of the
pixel and column followers stop their currents, so the column lines float at their levels
instead of running down. Only once these switches are open is the bias cut. The ``ibias`` input
is opened by a series switch, so the bias source's current stops, and the NMOS gate line behind
it is clamped to ``vss``. The PMOS gate lines of the column sources and of the OTA are clamped to
``vdd``, the comparator's tail is cut, and ``vbu`` falls through its own diode stack. The
photocurrents keep flowing through the pixels' diodes.

``out`` is not driven while asleep. A transmission gate parts it from the feedback leg, and a
switch holds that leg at ``vmid``, so that both legs of the gain stage and both column lines move
alike and the two held follower gates shift by the same amount. A matching transmission gate,
always on, sits in the reference leg. When ``sleep`` falls the bias comes back first, and a delay cell
(``faglo_hold``) closes the gate switches 0.46 to 1.03 us later (0.46 us at ff_cold, 1.03 us at
ss_hot, its drawn cell alone in ``signoff/hold.toml`` in the clean-clone run of fd8b5a0), once the column lines are restored. The photodiode therefore sees no step at wake-up, apart from the charge of the switch,
which two half-size dummies take back.

``sleep`` falls at the second rising clock edge after ``pd`` falls. The SAR then waits 10 more
clock cycles, the wake-up count, before it raises ``cal_done`` with the kept code, 12 cycles
after ``pd`` falls, or starts the search. The rounding sink follows the SAR's ``search`` output,
which is high only while the comparator is strobed, so it stays off through the wait.

.. list-table:: Power-down and wake-up
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Response
   * - ``pd`` rises
     - ``sleep`` rises at once. ``cal_done``, ``search`` and ``cmp_clk`` fall, and ``trim``
       holds. A search in progress is aborted and its code is not kept. A searched code is
       kept from the clock edge after ``cal_done`` rises.
   * - ``pd`` falls
     - ``sleep`` falls at the second rising edge of ``clk``. The bias and then the pixels come
       back.
   * - 10 cycles after ``sleep`` falls
     - ``cal_done`` rises with the kept code. If no code was kept, the search starts instead
       and ``cal_done`` rises 6 cycles later.
   * - ``pd`` shorter than a clock period
     - The same as a longer one: ``sleep`` stays high until the second edge after ``pd`` falls,
       and the whole count follows.

A reset discards the kept code whether the channel is asleep or awake. After a reset while
asleep, the search starts once ``pd`` has fallen and the count has run out.

.. list-table:: Reset while asleep
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Response
   * - ``rst_n`` falls while ``pd`` is high
     - ``trim`` returns to 100000. ``sleep`` stays high.
   * - ``rst_n`` rises while ``pd`` is high
     - Nothing more happens while asleep.
   * - ``pd`` falls
     - ``sleep`` falls at the second edge, and the search starts after the count, with both
       pixels at equal photocurrents as for any calibration.

The standby current is 0.015 to 0.117 uA over the four corners, for ``vdd`` and ``vddl``
together with the bias source's output current and the SAR as kit cells, at 570 pA in both
pixels with the clock running (``standby`` bench in the run of the table of figures). It
includes the kit buffers on ``vddl`` between the SAR and the analog top. The SAR draws most of
it (0.012 to 0.106 uA), the analog top 0.003 to 0.011 uA. At ff_cold with 70 C and 3.0 V it rises to
0.68 uA (0.60 uA of it in the SAR), from a run of the ``standby`` bench on commit 4ed74dd.

Trim load
---------

A test program can set any code, or restore one that it read from ``trim[5:0]`` after a search.
Hold ``trim_load`` high and ``trim_in[5:0]`` at the code from before ``rst_n`` rises until
``cal_done`` rises. The SAR samples ``trim_load`` at the clock edge that releases the reset,
reads ``trim_in`` one cycle later, and keeps the code as if it had searched it. ``trim_load`` is
read only at that release.

.. list-table:: Trim load
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Response
   * - ``rst_n`` rises with ``trim_load`` high
     - The comparator is not strobed. ``trim`` takes ``trim_in`` and ``cal_done`` rises 4
       cycles after the release.
   * - The same while ``pd`` is high, or within the wake-up count
     - ``cal_done`` rises with the loaded code once awake, after the count.
   * - ``trim_load`` changes during a search
     - No effect.

With equal photocurrents the output lies 158 to 189 mV above midscale at loaded code 0 and 152
to 182 mV below it at code 63 over the four corners (``modes`` bench, same run). The smaller side is the trim range in the
table of figures.

Transfer
--------

.. image:: faglo_transfer.png

With equal photocurrents the output stays at midscale from 10 pA to 1 uA. With the reference
pixel at 570 pA, the output rises by about 330 mV a decade of signal at low light. The step for
a doubling of the signal grows with the light level, because the pixel's diodes leave weak
inversion above a few tens of nanoamperes.

.. list-table:: Octave step at tt, signal from I to 2I, trim from a calibration at 570 pA
   :header-rows: 1
   :widths: 25 25 25 25

   * - I
     - 5 nA
     - 50 nA
     - 500 nA
   * - Transistors (``model`` bench, extracted core, run of e30ef4d)
     - 99.4 mV
     - 111.5 mV
     - 186.3 mV
   * - Model (``make transfer-record``)
     - 99.4 mV
     - 111.4 mV
     - 186.2 mV

Dynamic behaviour
-----------------

.. image:: faglo_ac.png

The bandwidth is set by the pixel's photodiode node, whose resistance falls as the photocurrent
rises, and by the gain stage's closed-loop pole near 4.5 MHz. At 100 nA the bandwidth is at
least 2.1 MHz. At 570 pA the pixel's time constant is about 6 us, so a step takes about 30 us
to settle within 1 %.

.. image:: faglo_noise.png

The output noise is a ``.noise`` estimate at 100 nA in both pixels, including the shot noise of
both photocurrents. ngspice has no periodic noise analysis, and the comparator is idle after the
calibration, so the channel in operation is a static circuit.

Figures
-------

The figures come from ``signoff run`` in the run of ``.ci/run`` on a clean clone of commit
a8e85d2 on 2026-12-24, at the four corners of the specification. tt is 3.3 V, 1.2 V and 27 C,
ss_cold and ss_hot are 3.0 V and 1.08 V at 0 C and 70 C, and ff_cold is 3.6 V and 1.32 V at 0 C.
The source of each figure is the extracted analog blocks (every leaf block drawn and
extracted, with the wiring between them estimated), the real-number model, or the SAR's own
flow.

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 9 20

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Step after self-calibration, 400 to 800 pA, mV
     - at least 60 mV
     - 99.4
     - 89.6
     - 111.1
     - 92.2
     - extracted, ``channel``
   * - Calibration, clock cycles after reset, ``pd`` low throughout
     - at most 20
     - 9
     - 9
     - 9
     - 9
     - extracted, ``channel``
   * - Settled step after a trim search, mV
     - at least 60 mV
     - 99.4
     - 89.6
     - 111.1
     - 92.2
     - extracted, ``step``
   * - Bandwidth at 100 nA, MHz
     - at least 1 MHz
     - 2.58
     - 2.44
     - 2.15
     - 3.04
     - extracted, ``ac``
   * - Output noise, 100 Hz to 10 MHz, mV rms
     - at most 1.5 mV
     - 1.087
     - 0.981
     - 1.106
     - 1.093
     - extracted, ``noise`` (estimate)
   * - Residual offset after trim, largest of 20 samples, mV
     - at most 25 mV
     - 5.8
     - 7.7
     - 4.8
     - 4.3
     - extracted, ``offset``
   * - Untrimmed offset, one sigma of 20 samples, mV
     - reported
     - 16.6
     - 16.4
     - 16.2
     - 17.0
     - extracted, ``offset``
   * - Gain stage phase margin, deg
     - at least 60
     - 89.1
     - 94.7
     - 92.0
     - 84.8
     - extracted, ``loop``
   * - Supply power at 3.3 V, 1.2 V, 27 C, mW
     - at most 0.9 mW
     - 0.346
     -
     -
     -
     - extracted, ``power`` (SAR as kit cells)
   * - Model step against the transistors, %
     - at most 10 %
     - 0.25
     - 0.11
     - 0.30
     - 0.23
     - model and extracted, ``model``
   * - Standby current, 570 pA in both pixels, uA
     - at most 1 uA
     - 0.041
     - 0.015
     - 0.023
     - 0.117
     - extracted, ``standby`` (SAR as kit cells)
   * - Wake-up error when ``cal_done`` rises, mV
     - at most 2.5 mV
     - 0.06
     - 0.12
     - 0.03
     - 0.06
     - extracted, ``modes``
   * - Wake-up, clock cycles from the fall of ``pd``
     - at most 20
     - 12
     - 12
     - 12
     - 12
     - extracted, ``modes``
   * - Trim range, smaller side at codes 0 and 63, mV
     - at least 120 mV
     - 166.3
     - 180.0
     - 181.7
     - 152.1
     - extracted, ``modes``
   * - Calibration after a reset in the second strobe, cycles
     - at most 20
     - 9
     - 9
     - 9
     - 9
     - extracted, ``restart``

The stretch limits (1.2 mV of noise and 2 MHz of bandwidth) are met at every corner.

The SAR's figures do not depend on the analog corner:

.. list-table::
   :header-rows: 1
   :widths: 50 20 10 20

   * - Figure
     - Limit
     - Value
     - Source
   * - Failures of the self-checking SAR testbench around the model
     - 0
     - 0
     - ``sar``
   * - Unknown outputs after reset
     - 0
     - 0
     - ``sar``
   * - Routing and antenna violations of the placed and routed SAR
     - 0
     - 0
     - ``sar_flow``
   * - Worst slack at the slow Liberty corner, 5 % derate
     - at least 0 ns
     - 0.295
     - ``sar_flow``
   * - Worst slack at the fast Liberty corner, 5 % derate
     - at least 0 ns
     - 0.125
     - ``sar_flow``

.. image:: faglo_offset.png

The plots were drawn by ``make plots`` on commit 4f699d5, whose ``channel``, ``ac`` and ``noise``
runs at tt and transfer sweep simulate every drawn block's merged extraction. The offsets are
the 80 samples of the clean-clone run of 0e24a58, the same circuit, read from a copy of its
``build/signoff/faglo``. Both commits predate the substrate ties across the DAC's and the bias's
unit arrays.

Layout
------

Every analog leaf block is drawn from the PDK's PCells by a short script in ``layout/``, checked
for DRC and LVS by its own sign-off configuration, and simulated in every row of the channel
as its extraction, with the fingers of each schematic device merged again. The wiring between
the blocks is still an estimate (20 fF on ``out``, 30 fF on each of ``p`` and ``n``, 20 fF on
``vbu`` and 10 fF on ``cmp``) until the analog top is drawn as one macro.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 44

   * - Block
     - Size (um)
     - Area (um2)
     - Drawing
   * - ``faglo_core``
     - 52.3 x 457.9
     - 23955
     - Both pixels mirrored side by side, the ten rppd units in one row with a dummy at each
       end, common-centroid follower, sink, source and OTA input rows
   * - ``faglo_dac``
     - 67.4 x 95.8
     - 6459
     - 97 unit stacks in one common-centroid array of three bands, 32, 33 and 32 rows, with
       dummy rows and ends and a substrate tie across the array below, between and above the
       bands, the switch slices beside it
   * - ``faglo_comparator``
     - 83.0 x 64.8
     - 5378
     - Mirror-symmetric about one axis, the input pair common-centroid with dummies, shielded
       track pairs for every crossing net pair
   * - ``faglo_bias``
     - 71.1 x 48.1
     - 3418
     - Each mirror in one row with dummies at the ends, the 32-stack DAC reference as one
       column of the DAC's unit array
   * - ``faglo_hold``
     - 44.6 x 19.1
     - 852
     - Compact, with a well tie along the 40 um charging device
   * - ``faglo_level_up``
     - 19.6 x 14.7
     - 289
     - One cell, placed nine times by the analog top

The sizes and areas are the ``area_um2`` figures of each block's configuration in the
clean-clone run of a8e85d2. The drawn blocks of the analog top, with the level shifter nine
times, cover 42,700 um2,
about 6.7 % above the 40,000 um2 aimed at for the whole analog top. The area is reported and
gates nothing.

.. image:: faglo_core_layout.png

.. image:: faglo_dac_layout.png

.. image:: faglo_comparator_layout.png

.. image:: faglo_bias_layout.png

.. image:: faglo_hold_layout.png

.. image:: faglo_level_up_layout.png

Channel model
-------------

``model/faglo_channel.sv`` is a real-number SystemVerilog model of the channel for system
simulation. The ``model`` bench measures its parameters on the extracted core at a corner and
writes them as a parameter file, which the model reads from ``+faglo_params=FILE``.
``model/typical.params`` holds them for tt. The SAR's RTL runs unchanged against the model.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Equation
   * - Pixel, at its column line
     - ``col = level - slope ln(I / 1 nA) - knee_slope ln(1 + I / knee)``
   * - Column follower
     - ``F(col) = c0 + c1 col + c2 col^2``, the open-circuit output
   * - Gain stage
     - ``out = vmid + offset + gain (F(col_ref) - F(col_sig)) + code_step (32 - code)``, plus
       ``half_step`` while ``search`` is high
   * - Sleep
     - ``out`` held at 0 V while ``sleep`` is high. After ``sleep`` falls, the DAC's terms grow
       as ``1 - exp(-t / wake_tau)``, where ``wake_tau`` leaves the last half code step at code 0
       at the same time as the transistors
   * - Poles
     - each pixel ``pixel_capacitance`` times its own resistance ``-dcol/dI``, then one gain-stage
       pole ``amp_tau``
   * - Comparator
     - decides ``out - vmid > comparator_offset`` at each rising ``cmp_clk`` and holds it
   * - Noise
     - seeded white samples of ``noise_rms`` every 50 ns, which is the ``.noise`` estimate over
       100 Hz to 10 MHz at 100 nA

The ``model`` bench writes ``comparator_offset`` as zero, because the comparator's two inputs
see the same impedance and its offset is that of its pair's mismatch, about 2.5 mV sigma. Set it
to study that mismatch, as ``make calibration-record`` does. The model does not clip, so it
holds within the gain stage's linear range. It leaves out the
DAC's nonlinearity and the pixels' mismatch, whose effects the ``offset`` bench and ``make
dac-transfer`` cover on the transistors. Its wake-up leaves out the gain stage's own bias and
the pixels, which the ``modes`` bench covers on the transistors.

Limitations
-----------

The process rates HV gates at 3.3 V. At the 3.6 V corner every HV gate that swings rail to rail
sees 3.6 V: in the level shifters, the comparator's latch and output stage, the DAC's switches,
the ``ibias`` input switch and the sleep clamps of the bias, the hold cell (``faglo_hold``), the
gate of ``sleep`` and ``hold`` that drives the clamps, the feedback transmission gates and their
shunt in the analog top, and the pixels' gate, dummy and drain switches and the column followers'
supply switches. Every such device keeps its rated minimum length (0.6 um NMOS, 0.5 um PMOS),
but you must treat operation above 3.3 V as outside the rating of the process.

``ibias`` must be back at its level by the time ``sleep`` falls, that is within one clock cycle
after ``pd`` falls. The hold cell closes the pixels' gate switches a fixed 0.46 to 1.03 us after
``sleep`` falls, and by then the column lines must be restored, which needs the bias.

Asleep, the held follower gates and column lines drift by leakage. At ff, 70 C and 3.6 V the
follower gates fall by about 14 mV/ms and the column lines by about 17 mV/ms, and the wake-up
error grows by about 0.1 mV/ms, so it reaches 2.5 mV after about 20 ms with 400 pA against
570 pA (``make wake-record``, record ``doc/records/wake.txt``). Keep each sleep under 20 ms, or
run a new calibration after a longer one. At 3.0 V the error stayed within 2.5 mV for the 30 ms
simulated.

The photodiode is a current source beside 60 fF in every testbench, not a fitted junction model.
