# FAGLO

FAGLO is a self-calibrating logarithmic photoreceiver channel for the receiver chip of an
image-sensor visible-light link, in IHP SG13G2. A signal pixel and a shielded reference pixel
convert photocurrent to voltage through double diode-connected loads. Their column followers
feed a gain-of-4 difference amplifier with rppd feedback, whose reference leg sits at midscale.
At start-up a SAR trims the channel offset through a 6-bit current-steering DAC that sinks from
the reference leg's resistor divider, so that equal photocurrents give midscale at any light
level. The main figure is the output step for a signal change from 400 pA to 800 pA, at least
60 mV after the trim. A power-down input cuts every bias current and keeps the trim word, and a
trim word can be loaded instead of searched.

Analog runs on `sg13_hv` devices from `vdd` (3.0 to 3.6 V) and the logic on `sg13g2_stdcell`
from `vddl` (1.08 to 1.32 V), over 0 to 70 C.

```
 pd_sig --[pixel]-- col_sig --[column]-- in_sig --R1--+-- n --+
                                                      R2      [OTA]-- out --+-- 0.5 pF slicer
 pd_ref --[pixel]-- col_ref --[column]-- in_ref --R1--+-- p --+             |
                                                      R2            [StrongARM] vs vmid
                                                      vmid                  |
  32-unit centring sink and half-unit      trim DAC sinks    level-up  <----+ SR latch,
  rounding sink on n                       from p       <--  (x9)           | output on vddl
                                                                            v
  bias, pixel hold, comparator tail  <---- sleep --------- [SAR, vddl] --> trim[5:0], cal_done
                                                           pd, trim_load, trim_in[5:0]
```

## Results

Every analog leaf block is drawn (see Drawn blocks), and every row of the channel
configuration simulates their merged extractions. The figures below were printed by `signoff
run` in the run of `.ci/run` on a clean clone of commit a8e85d2 on 2026-12-24, at the corners
of the specification (tt is 3.3 V, 1.2 V, 27 C, ss_cold and ss_hot are 3.0 V, 1.08 V at 0 C and
70 C, ff_cold is 3.6 V, 1.32 V, 0 C). That run ended SIGNOFF PASS for all seven
configurations, with every row met and every planted fault caught, in 11.5 minutes and 56.4
CPU-minutes (user and system) on 8 cores, within the 30 minutes and 150 CPU-minutes that the
run aims at. The channel's configuration took 660 s, and the six block configurations, which
run beside it, 33 to 75 s each. The SAR runs as Verilated RTL in d_cosim in `channel`,
`offset`, `modes` and `restart`, and as kit cells at transistor level in `power` and `standby`.
The last five rows of the channel table are the project's own, outside the locked limits.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Step after self-calibration, 400 to 800 pA | at least 60 mV | 99.4 | 89.6 | 111.1 | 92.2 | `channel` |
| Calibration, clock cycles after reset, `pd` low throughout | at most 20 | 9 | 9 | 9 | 9 | `channel` |
| Settled step after a trim search | at least 60 mV | 99.4 | 89.6 | 111.1 | 92.2 | `step` |
| Bandwidth at 100 nA | at least 1 MHz (2 stretch) | 2.58 | 2.44 | 2.15 | 3.04 | `ac` |
| Output noise, 100 Hz to 10 MHz (.noise estimate) | at most 1.5 mV (1.2 stretch) | 1.087 | 0.981 | 1.106 | 1.093 | `noise` |
| Residual offset, largest of 20 samples | at most 25 mV | 5.8 | 7.7 | 4.8 | 4.3 | `offset` |
| Untrimmed offset, one sigma of 20 samples | reported | 16.6 | 16.4 | 16.2 | 17.0 | `offset` |
| Gain stage phase margin | at least 60 deg | 89.1 | 94.7 | 92.0 | 84.8 | `loop` |
| Supply power at 3.3 V, 1.2 V, 27 C | at most 0.9 mW | 0.346 | | | | `power` |
| Gain stage phase margin, core configuration | at least 60 deg | 92.7 | 98.3 | 95.4 | 88.5 | `loop` |
| Model step against the transistors | at most 10 % | 0.25 | 0.11 | 0.30 | 0.23 | `model` |
| SAR testbench failures around the model | 0 | 0 | | | | `sar` |
| SAR unknown outputs after reset | 0 | 0 | | | | `sar` |
| SAR routing and antenna violations | 0 | 0 | | | | `sar_flow` |
| SAR worst slack, slow Liberty corner, 5 % derate | at least 0 ns | 0.295 | | | | `sar_flow` |
| SAR worst slack, fast Liberty corner, 5 % derate | at least 0 ns | 0.125 | | | | `sar_flow` |
| Standby current, asleep, 570 pA in both pixels, SAR as kit cells | at most 1 uA | 0.041 | 0.015 | 0.023 | 0.117 | `standby` |
| Wake-up error when `cal_done` rises, 400 pA from code 0 and 800 pA from code 63 against 570 pA | at most 2.5 mV | 0.06 | 0.12 | 0.03 | 0.06 | `modes` |
| Wake-up, clock cycles from the fall of `pd` to `cal_done` | at most 20 | 12 | 12 | 12 | 12 | `modes` |
| Trim range, the smaller side at loaded codes 0 and 63 | at least 120 mV | 166.3 | 180.0 | 181.7 | 152.1 | `modes` |
| Calibration after a reset in the second strobe, cycles | at most 20 | 9 | 9 | 9 | 9 | `restart` |

`signoff` prints "met on the schematic" for the channel's rows because the kit's buffers in
the benches have no layout, but each run's `cells.spice` holds the merged extraction of every
drawn block. Both stretch rows are met at every corner. The model row compares the real-number
model's step, with parameters that the `model` bench measures on the same netlists at each
corner, with the transistors' settled step. The SAR rows do not depend on the analog corner and
are printed at tt. `sar` runs the SAR's RTL against the model in Icarus, and `sar_flow` places
and routes it with the kit's stock OpenROAD flow and times it at the slow and fast Liberty
corners.

The schematic figures beside the extracted ones are from `signoff sim` with `--schematic` on
commits 0ed780b and b508508 (the same circuit; the comparator's drawing changed after them
and it is no part of a schematic run), at tt, ss_cold, ss_hot and ff_cold:

| Figure | Schematic | Extracted |
|---|---|---|
| Settled step, mV (`step`) | 99.23, 89.47, 111.04, 92.04 | 99.37, 89.63, 111.12, 92.21 |
| Bandwidth, MHz (`ac`) | 2.741, 2.564, 2.280, 3.235 | 2.584, 2.438, 2.154, 3.037 |
| Output noise, mV (`noise`) | 1.102, 0.993, 1.122, 1.108 | 1.087, 0.981, 1.106, 1.093 |
| Phase margin, deg (`loop`) | 93.5, 99.0, 96.3, 89.4 | 89.1, 94.7, 92.0, 84.8 |
| Residual offset, worst of 20, mV (`offset`, tt and ss_cold) | 6.33, 8.07 | 5.76, 7.72 |
| Untrimmed offset sigma, mV (`offset`, tt and ss_cold) | 16.59, 16.43 | 16.60, 16.43 |
| Power, mW (`power`, tt) | 0.342 | 0.346 |
| Trim range, mV (`modes`) | 172.4, 187.2, 186.2, 159.1 | 166.3, 180.0, 181.7, 152.1 |
| Wake-up error, mV (`modes`) | 0.278, 0.316, 0.216, 0.318 | 0.061, 0.119, 0.032, 0.056 |
| Standby, uA (`standby`) | 0.041, 0.015, 0.023, 0.117 | 0.041, 0.015, 0.023, 0.117 |

The core's wiring lowers the bandwidth by 5 to 6 %, and the drawn DAC's wiring on `n` costs
about 3.4 degrees of phase margin. The drawn bias mirror gives the DAC about 3 % less reference
current, which narrows the trim range, and the drawn comparator adds 1.4 % to the power. Since
each seed draws alike on both netlists, the untrimmed offsets agree within 0.32 mV sample by
sample, and the worst residual moves where a search ends on the neighbouring code. The
design notes give the runs behind each cause.

After each trial edge of the search, `out` comes back within 1 mV of its level before the
strobe 192, 232, 247 and 135 ns after the edge (tt, ss_cold, ss_hot, ff_cold), against the
strobe 495 ns after it, with a spike of 53 to 97 mV (`channel`, same run). At the slowest
crossing of the gain stage's settling, ss_cold at 3.6 V, it settled in 240 ns with an 84 mV
spike (`signoff sim ... channel --corner ss_cold --at vdd=3.6` on commit eabd100, whose DAC and
bias lack the substrate ties across their unit arrays).

Every row of the specification is met at its corners. A row that misses stands in
`signoff/pending` with its reason until it is met. The crossed corners (slow and cold at 3.6 V,
fast and hot at 3.0 V, and the passives against the transistors) are run by `make crossings`
and recorded in `doc/records/crossings.txt`, with the modes and the standby current at the fast
and hot crossing. The record was made on commit fd8b5a0 with every block drawn, before the
substrate ties across the DAC's and the bias's unit arrays. Every row
of the specification passed at every crossing, and only its noise stretch row (1.2 mV, which
gates nothing) was missed, at the fast and hot crossing with 1.213 mV. It stands in `signoff/pending` as the project's own
row: the drawn blocks raised the bandwidth there from 2.59 to 2.64 MHz and the noise from
1.199 mV. The DAC transfer over all 64 codes with 20 mismatch samples at tt and ss_cold is run
by `make dac-transfer` and recorded in `doc/records/dac_transfer.txt`, before the DAC's
break-before-make switches were added.

## Drawn blocks

![Drawn core](doc/faglo_core_layout.png)

Every analog leaf block is drawn by its own script in `layout/` from the PDK's PCells, with the
shared helpers of `layout/draw.py` (shapes, PCell placement, via stacks, pins, the strapped
transistor and the DAC's unit stack array). `make layout` draws each GDS, extracts it with
Magic through `signoff extract` (`mk/extract.toml`) and merges the fingers of each schematic
device again (`scripts/merge_fingers.py`), and `make layout-png` renders the pictures in
`doc/`. Each block has a configuration of its own in `signoff/` with DRC, LVS, extraction, one
row on the block alone at every corner and one planted layout fault, and every row of the
channel configuration simulates all six merged extractions. The wiring between the blocks
stays estimated in `faglo_analog` (`XWO`, `XWC`, `XCP`, `XCN`, `XC1`) until the analog top is
drawn as one macro.

| Block | Size (um) | Area (um2) | MOS, Magic / merged | Own row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|---|
| `faglo_core` | 52.3 x 457.9 | 23955 | 112 / 36 | phase margin, deg | at least 60 | 92.68 | 98.29 | 95.42 | 88.54 |
| `faglo_dac` | 67.4 x 95.8 | 6459 | 660 / 78 | step error of 64 codes, worst of 20 samples, LSB | at most 0.5 | 0.287 | 0.294 | 0.258 | 0.310 |
| `faglo_comparator` | 83.0 x 64.8 | 5378 | 32 / 28 | decision time at 1 mV, ns | at most 400 | 194.7 | 208.3 | 252.8 | 152.7 |
| `faglo_bias` | 71.1 x 48.1 | 3418 | 221 / 13 | OTA bias current, uA | 4.5 to 5.5 | 5.317 | 5.258 | 5.234 | 5.412 |
| `faglo_hold` | 44.6 x 19.1 | 852 | 10 / 10 | hold delay, us | 0.4 to 2.0 | 0.658 | 0.799 | 1.028 | 0.455 |
| `faglo_level_up` | 19.6 x 14.7 | 289 | 10 / 10 | delay, ns | at most 10 | 2.48 | 3.07 | 3.70 | 1.81 |

The figures are those of the clean-clone run named under Results. The drawn blocks cover
42,700 um2 with the level shifter placed nine times, about 6.7 % above the 40,000 um2 aimed at
for the whole analog top; the area is reported and gates nothing. The merged netlists list
the schematic's devices in its order and under its names, and the schematics give every
transistor's junctions as the kit would estimate them, so a seed draws the same mismatch on
the schematic and on the extraction (the kit's model draws it in another branch when the
junctions are given). One `offset` sample at tt took 124 s on Magic's own netlists of the core,
the DAC and the level shifter and 41 s on the merged ones.

## Tools

The project needs the sign-off command `signoff`, which judges every figure against the
specification's limits at every corner. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with d_cosim, Verilator, Yosys with `read_slang`, Icarus Verilog,
KLayout's Python module (in `$PYTHON_EXE`), Magic and Netgen (which `signoff` calls for LVS and
extraction), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, and
the IHP SG13G2 PDK under `$PDK_ROOT`. `make plots` installs matplotlib from PyPI into
`build/venv`.

Run the main job, the whole channel at the typical corner, which prints the step and the
calibration cycles:

```
make channel
```

Run the tests as CI does (build from source, the whole sign-off run of every configuration in
`signoff/`, then the project's own tests):

```
.ci/run
```

The datasheet is `doc/datasheet.rst`. Longer runs outside CI are make targets that write their
results, failures too, to `doc/records/`:

| Target | Record |
|---|---|
| `make crossings` | crossed corners of supply, temperature and passives (`crossings.txt`) |
| `make dac-transfer` | DAC transfer over all 64 codes, 20 mismatch samples at tt and ss_cold (`dac_transfer.txt`) |
| `make level-up-check` | level shifter at its worst crossing with mismatch (`level_up.txt`) |
| `make power-up` | settling of the DAC bias and of `out` after a supply ramp at tt, ss_cold and ff_cold (`power_up_*.txt`) |
| `make wake-record` | wake-up error after 1 ms at tt and ss_hot from 10 pA to 1 uA, equal and unequal currents, and long sleeps at ff and 70 C, on the extracted core (`wake.txt`) |
| `make pixel-wake` | wake-up of the schematic core with the bias and the hold cell at every corner (`pixel_wake.txt`) |
| `make sar-cells` | the SAR as kit cells through a power-up, a trim load and a sleep at every corner (`sar_cells.txt`) |
| `make calibration-record` | the model's calibration over 2000 seeded channel and comparator offsets (`calibration.txt`) |
| `make transfer-record` | the model's output from 10 pA to 1 uA and its octave steps (`transfer.txt`) |

`make model-params` measures the model's typical parameters into `model/typical.params`, which
the SAR bench and the model records read. `make sar-flow` runs the SAR's flow alone into
`build/sar_flow`, and `make plots` draws the datasheet's plots into `doc/`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| `pd_sig`, `pd_ref` | analog in | vdd | photodiode nodes (photocurrent and 60 fF each in the testbench) |
| `col_sig`, `col_ref` | analog | vdd | column lines, 0.35 pF each in the testbench |
| `sel_n` | in | vdd | row select of both pixels, active low |
| `ibias` | in | vdd | 10 uA bias current, sunk into an NMOS diode |
| `vmid` | in | 1.5 V | midscale reference |
| `out` | out | vdd | channel output into a 0.5 pF slicer |
| `trim5` to `trim0`, `search`, `sleep`, `cmp_clk` | in | vddl | from the SAR, each through a kit buffer |
| `cmp` | out | vddl | comparator decision to the SAR (1 when `out` is above `vmid`) |
| `vdd`, `vddl`, `vss` | supply | | |

The analog top is `faglo_analog` in `spice/`. The SAR is `faglo_sar` in `rtl/faglo_sar.sv`,
with the inputs `clk` (1 MHz), `rst_n`, `cmp`, `pd`, `trim_load` and `trim_in[5:0]`, and the
outputs `trim[5:0]`, `cal_done`, `cmp_clk`, `search` and `sleep`.

## Calibration

During reset the trim word is 100000 and `cal_done` is low. The first two rising clock edges
after `rst_n` rises synchronise the release, and the third raises `busy`. The comparator clock
`cmp_clk = busy & ~clk` then fires once in every cycle, 500 ns after the code changed. In the
`channel` testbench `rst_n` rises at 3.0 us, the edges at 3.5 and 4.5 us synchronise it, `busy`
rises at 5.5 us and the first strobe is at 6.0 us. At each rising edge the SAR keeps the trial bit when
`out` is above `vmid` and sets the next one. A half-unit sink on `n` is on while `search` is
high, so the search rounds to the nearest code. After the sixth decision `cal_done` rises, the
comparator clock stops and the trim word holds until the next reset. The search also waits for
the wake-up count that follows `pd`, so `cal_done` rises 9 cycles after `rst_n` rises or
18 cycles after `pd` falls, whichever is later.

Both pixels must carry equal, settled photocurrents from before `rst_n` rises until `cal_done`
rises. The SAR cannot tell a signal from an offset, so a reset during reception with unequal
currents trims the signal out: 800 pA against 570 pA leaves the output off midscale by about
half the 400 to 800 pA step afterwards. The slicer must ignore `out` while `cal_done` is low.

## Power-down and trim load

`pd` high raises the SAR's `sleep` at once and gates the SAR's clock through the kit's
clock-gating cell. The analog top first isolates each pixel follower's gate from its photodiode,
then opens `ibias`, clamps every gate line and cuts the comparator's tail. A transmission gate
parts `out` from the feedback leg, which a switch holds at `vmid`, so both legs of the gain
stage stay alike. The SAR keeps the trim word with `cal_done` low. `sleep` falls at the second
clock edge after `pd` falls, and 10 cycles later `cal_done` rises again with the kept code, so
the wake-up takes 12 cycles. A reset discards the code, and a `pd` during a search aborts it,
and either way a full search follows the wake-up. At the release of `rst_n` with `trim_load`
high the SAR loads `trim_in[5:0]` as its code without a search. At power-up, hold `rst_n` low
and `pd` high until the supplies have settled. The datasheet gives the sequences, and the
longest sleep after which the wake-up holds (about 20 ms at ff, 70 C and 3.6 V).

## Limitations

At the 3.6 V corner every HV gate that swings rail to rail sees 3.6 V, above the 3.3 V that the
process rates: the level shifters, the comparator, the DAC's switches, the bias's input switch
and sleep clamps, the hold cell, the feedback transmission gates and the pixels' and columns'
switches. Every such device keeps its rated minimum length (0.6 um NMOS, 0.5 um PMOS). `ibias`
must be back within one clock cycle after `pd` falls, because the hold cell closes the pixels'
gate switches a fixed 0.46 to 1.03 us after `sleep` falls.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `faglo_analog` is the analog top |
| `rtl/` | the SAR and its d_cosim wrapper |
| `model/` | the real-number channel model, its step testbench and its typical parameters |
| `flow/` | the SAR's OpenROAD design configuration, SDC and flow hooks |
| `layout/` | the drawing script of each block, their shared helpers and the picture renderer |
| `benches/` | sign-off testbenches and their figure script; `benches/blocks/` holds block testbenches, `benches/model/` the model bench's decks and the model records' testbenches, `benches/sar/` the SAR's testbench |
| `signoff/` | the channel's configuration and each drawn block's, their copies of the locked limits and the pending list |
| `mk/`, `scripts/` | make fragments, the crossed-corner and extraction configurations, synthesis, the finger merge, the block runner and record writers |
| `tests/` | the project's own tests (`tests/run.sh`) and the planted faults (`tests/faults/`) |
| `doc/` | design review table, design notes and recorded make-target results |
