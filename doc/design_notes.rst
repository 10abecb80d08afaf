Design notes
============

Each failure met while the first-cut channel was brought up, with its cause and the fix.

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
of a nanosecond after a clock edge, at 7.0 us at tt and at other edges with other options. A
100 pF decoupling capacitor on each supply of the testbench made it worse, and also stopped one
of the 80 offset samples (ff_cold, sample 14) in the middle of a strobe, because its conductance
at femtosecond steps swamps every other entry of the matrix. The testbenches feed the supplies
through 1 ohm alone, and the power bench sets ``gmin=1e-11 trtol=1``, with which it runs to the
end. The comparator's own block bench also needs ``trtol=1``.

Without the decoupling capacitors, one offset sample (tt, sample 5) still stopped 34 ns into
the fifth strobe. The comparator had no wire load on its inner nets, so the nets between two off
devices of the SR latch (``q_mid``, ``q_n_mid``) were nearly floating. With 2 fF of estimated
wiring on each inner net the sample runs through, with the default options.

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
feedback factor with about 5 degrees of phase at 5 MHz. The capacitors are about 110 fF, which
holds ``n``/``fb`` within 1 degree to 5 MHz at tt.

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
