* FAGLO step limit at the comparator's decisions

* Hold the step short while the comparator's SR latch flips
* At reltol 1e-3, with the strobe limit of clock.spice, two of 80 fresh offset draws stopped
* with "timestep too small" 74 and 178 ns into a strobe, on the step in which the SR latch
* began to flip: after a slow decision the latch node falls through the threshold of its
* buffer, and the buffer's output crosses the SR latch's threshold while the strobe limit
* allows steps of 3.3 to 4.6 ns. At reltol 1e-4 and 3e-4 both draws ran through.
* While q or q_n is more than about 20 mV from its rail, a pair of offset sine waves drives two
* capacitors that nothing else sees, and their truncation check holds the step to 10 to 150 ps
* through the flip (ff_cold fresh draw 20010). The dead zone keeps the pair off while both sit
* at their rails, since the 0.1 mV that q keeps inside its rail would otherwise hold every step
* of the run.
.param decision_limit_f = 1.2g
BDECISIONA decision_a 0 V = (max(sin(pi*v(xdut.xcmp.q)/{vdd}) - 0.02, 0)
+ + max(sin(pi*v(xdut.xcmp.q_n)/{vdd}) - 0.02, 0))*(2 + sin(2*pi*{decision_limit_f}*time))
CDECISIONA decision_a 0 1p
BDECISIONB decision_b 0 V = (max(sin(pi*v(xdut.xcmp.q)/{vdd}) - 0.02, 0)
+ + max(sin(pi*v(xdut.xcmp.q_n)/{vdd}) - 0.02, 0))*(2 + cos(2*pi*{decision_limit_f}*time))
CDECISIONB decision_b 0 1p
