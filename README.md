# FAGLO

FAGLO is a self-calibrating logarithmic photoreceiver channel for the receiver chip of an
image-sensor visible-light link, in IHP SG13G2. A signal pixel and a shielded reference pixel
convert photocurrent to voltage through double diode-connected loads. Their column followers
feed a gain-of-4 difference amplifier with rppd feedback, whose reference leg sits at midscale.
At start-up a SAR trims the channel offset through a 6-bit current-steering DAC that sinks from
the reference leg's resistor divider, so that equal photocurrents give midscale at any light
level. The main figure is the output step for a signal change from 400 pA to 800 pA, at least
60 mV after the trim.

Analog runs on `sg13_hv` devices from `vdd` (3.0 to 3.6 V) and the logic on `sg13g2_stdcell`
from `vddl` (1.08 to 1.32 V), over 0 to 70 C.

```
 pd_sig --[pixel]-- col_sig --[column]-- in_sig --R1--+-- n --+
                                                      R2      [OTA]-- out --+-- 0.5 pF slicer
 pd_ref --[pixel]-- col_ref --[column]-- in_ref --R1--+-- p --+             |
                                                      R2            [StrongARM] vs vmid
                                                      vmid                  |
  32-unit centring sink and half-unit      trim DAC sinks    level-up  <----+ SR latch,
  rounding sink on n                       from p       <--  (x8)           | output on vddl
                                                                            v
                                                           [SAR, vddl] --> trim[5:0], cal_done
```

## Results

Every figure below comes from the schematic, because no block is drawn yet. They were printed
by `signoff run signoff/faglo.toml` in the run of `.ci/run` on a clean clone on 2026-12-19, at
the corners of the specification (tt is 3.3 V, 1.2 V, 27 C, ss_cold and ss_hot are 3.0 V,
1.08 V at 0 C and 70 C, ff_cold is 3.6 V, 1.32 V, 0 C). The SAR runs as Verilated RTL in
d_cosim in `channel` and `offset`, and as kit cells at transistor level in `power`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Step after self-calibration, 400 to 800 pA | at least 60 mV | 98.6 | 88.5 | 109.8 | 91.7 | `channel` |
| Calibration, clock cycles after reset | at most 20 | 9 | 9 | 9 | 9 | `channel` |
| Settled step after a trim search | at least 60 mV | 98.6 | 88.5 | 109.8 | 91.7 | `step` |
| Bandwidth at 100 nA | at least 1 MHz (2 stretch) | 3.49 | 3.38 | 2.90 | 4.09 | `ac` |
| Output noise, 100 Hz to 10 MHz (.noise estimate) | at most 1.5 mV (1.2 stretch) | 1.22 | 1.11 | 1.23 | 1.22 | `noise` |
| Residual offset, largest of 20 samples | at most 25 mV | 6.9 | 7.0 | 7.1 | 6.7 | `offset` |
| Untrimmed offset, one sigma of 20 samples | reported | 21.2 | 21.0 | 20.9 | 21.4 | `offset` |
| Gain stage phase margin | at least 60 deg | 77.9 | 83.3 | 81.1 | 73.5 | `loop` |
| Supply power at 3.3 V, 1.2 V, 27 C | at most 0.9 mW | 0.340 | | | | `power` |

The noise stretch limit of 1.2 mV is missed at three corners. At tt the shot noise of the two
photocurrents alone gives 0.88 mV of the 1.22 mV, from an ngspice .noise breakdown by device of
the same deck. The model row and the SAR's bench and flow rows have no figure yet.

The rows still open, and the parts not built yet, are listed with their reasons in
`signoff/pending`.

## Tools

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits at every corner. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with d_cosim, Verilator, Yosys with `read_slang`, Icarus Verilog,
Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT`.

Run the main job, the whole channel at the typical corner, which prints the step and the
calibration cycles:

```
make channel
```

Run the tests as CI does (build from source, the whole sign-off run, then the project's own
tests):

```
.ci/run
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `pd_sig`, `pd_ref` | analog in | vdd | photodiode nodes (photocurrent and 60 fF each in the testbench) |
| `col_sig`, `col_ref` | analog | vdd | column lines, 0.35 pF each in the testbench |
| `sel_n` | in | vdd | row select of both pixels, active low |
| `ibias` | in | vdd | 10 uA bias current, sunk into an NMOS diode |
| `vmid` | in | 1.5 V | midscale reference |
| `out` | out | vdd | channel output into a 0.5 pF slicer |
| `trim5` to `trim0`, `cal_done`, `cmp_clk` | in | vddl | from the SAR, each through a kit buffer |
| `cmp` | out | vddl | comparator decision to the SAR (1 when `out` is above `vmid`) |
| `vdd`, `vddl`, `vss` | supply | | |

The analog top is `faglo_analog` in `spice/`. The SAR is `faglo_sar` in `rtl/faglo_sar.sv`,
with `clk` (1 MHz), `rst_n`, `cmp`, `trim[5:0]`, `cal_done` and `cmp_clk`.

## Calibration

During reset the trim word is 100000 and `cal_done` is low. The first two rising clock edges
after `rst_n` rises synchronise the release, and the third raises `busy`. The comparator clock
`cmp_clk = busy & ~clk` then fires once in every cycle, 500 ns after the code changed. In the
`channel` testbench `rst_n` rises at 3.0 us, the edges at 3.5 and 4.5 us synchronise it, `busy`
rises at 5.5 us and the first strobe is at 6.0 us. At each rising edge the SAR keeps the trial bit when
`out` is above `vmid` and sets the next one. A half-unit sink on `n` is on while `cal_done` is
low, so the search rounds to the nearest code. After the sixth decision `cal_done` rises, the
comparator clock stops and the trim word holds until the next reset. Calibration takes 9 clock
cycles from the release of `rst_n`.

Both pixels must carry equal, settled photocurrents from before `rst_n` rises until `cal_done`
rises. The SAR cannot tell a signal from an offset, so a reset during reception with unequal
currents trims the signal out: 800 pA against 570 pA leaves the output about 37 mV off
midscale afterwards. The slicer must ignore `out` while `cal_done` is low.

## Limitations

At the 3.6 V corner every HV gate that swings rail to rail sees 3.6 V, above the 3.3 V that the
process rates. Every such device keeps its rated minimum length (0.6 um NMOS, 0.5 um PMOS).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `faglo_analog` is the analog top |
| `rtl/` | the SAR and its d_cosim wrapper |
| `benches/` | sign-off testbenches and their figure script; `benches/blocks/` holds block testbenches |
| `signoff/` | the configuration, its copy of the locked limits and the pending list |
| `mk/`, `scripts/` | make fragments, synthesis and the block runner |
| `tests/` | the project's own tests (`tests/run.sh`) |
| `doc/` | design review table, design notes and recorded make-target results |
