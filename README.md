# Sagvane

Sagvane is a differential analog input for SAR ADCs on IHP SG13G2, built
from sg13_hv devices on a 3.3 V supply. It comes as two products that share
one driver: `sagvane`, with four channels through transmission gates, and
`sagvane8`, with eight channels through bootstrapped switches (see
Sagvane8, below). The rest of this page up to Sagvane8 describes `sagvane`.

In `sagvane` each input pin has a secondary ESD stage. A 4:1
transmission-gate mux with one-hot selects picks one channel, and an
inverting fully differential amplifier with a gain of -2
drives the ADC's 4 pF per side. Common-mode feedback comes from two
source-degenerated differential-difference pairs whose combined
transconductance is one third of the input pair's, so the common-mode loop
crosses near the differential loop's 5 MHz. The OTA, the CMFB and the gain
resistors are drawn in Magic and simulated from their extracted netlists.
The select logic, in SystemVerilog, drives the selects from the digital
core's clock and opens every switch for one clock between two channels.
One module serves four or eight channels, and it also gives the two refresh
phases of the eight-channel variant's bootstrapped switches. A
Verilog-A model of the channel, fitted at each corner from block
simulations, runs the sweeps that are too long for the transistors.

```
 in0p/in0n --[esd]x2--[tgate]--+
 in1p/in1n --[esd]x2--[tgate]--+
 in2p/in2n --[esd]x2--[tgate]--+-- mxp/mxn --[rin]-- vxp/vxn --[ota]--+-- outp/outn -- 4 pF each
 in3p/in3n --[esd]x2--[tgate]--+                 +----[rf]-------------+
      vocm ---[idle]--[tgate]--+                 cmc --[cmfb]----------+-- vocm
 clk, rst_n, enable, channel --[select logic]-- sel0..sel3 --[lshift]x4-- en, enb
 dvdd --[monitor]-- hold        ibias --[bias]-- nb, pb
```

## Results

The channel's figures below are from `signoff run signoff/sagvane.toml` at
commit cff499f on 2026-12-25 (12 min 1 s on 8 cores, 69 min of CPU time,
`SIGNOFF PASS`). The gain testbench was changed after that run, back to
ngspice's default operating-point steps; `signoff sim signoff/sagvane.toml
gain --corner tt,ss_cold,ff_hot` at commit e42f9b8 gave the same gain error
row. The OTA, CMFB, rnet and headroom figures are from `signoff run` of
their own configurations on 2026-12-25, on the tree of commit dd87ea2;
their blocks and testbenches have not changed since. The worst value over
the corners tt, ss_cold and ff_hot is given, at the vicm values and supplies
that the row names. Each figure is marked by what was simulated: "core
extracted" is the channel with the OTA, CMFB and rnet from their extracted
netlists and the other blocks from their schematics, "extracted" a drawn
block alone, "schematic" every block from its schematic, "model" the
Verilog-A model fitted at the same corner, and "logic" the select logic in
Icarus or after the OpenROAD flow. The select logic's rows are from
`signoff sim signoff/sagvane.toml logic --corner tt` and `flow --corner tt`
on the tree of commit b5cb874 on 2026-12-26, after the refresh phases were
added. They give the worst of both channel counts, the eight-channel build
being run by `tclsh scripts/logic.tcl 8` and `tclsh scripts/flow.tcl check
8`. The datasheet, `doc/datasheet.rst`, gives every row, the figures by
corner and the curves.

| Row | Limit | Worst | Mark | Where |
| --- | --- | --- | --- | --- |
| Channel route error, tt (main_tt) | at most 1% | 0.00036% | core extracted | tt |
| Channel route error (main) | at most 1% | 0.015% | core extracted | ff_hot |
| 0.1% settling of a 2 V step | at most 1000 ns | 225 ns | core extracted | ss_cold, vicm 2.15 V |
| Gain error, mean and 3 sigma of 30 samples | within 1% | -0.25 to 0.28% | core extracted | ff_hot and ss_cold |
| THD, 2 Vpp differential at 10 kHz | at most -66 dB | -88.3 dB | core extracted | tt, vicm 2.15 V |
| Rejection of a 100 kHz tone on avdd, dvdd or avss, 30 samples | at least 50 dB | 58.2 dB | core extracted | tt |
| Off-channel pin leakage | at most 5 nA | 1.87 nA | core extracted | ff_hot |
| Differential phase margin | at least 55 deg | 65.8 deg | core extracted | ff_hot, vicm 2.15 V |
| Common-mode phase margin | at least 50 deg | 67.3 deg | core extracted | ff_hot, vicm 2.15 V |
| Supply current | at most 0.6 mA | 0.324 mA | core extracted | tt |
| Start-up after a 5 us supply ramp | at most 20 us | 13.5 us | core extracted | tt |
| Off-channel isolation at 1 MHz (stretch, estimate) | at most -70 dB | -84.1 dB | core extracted | ss_cold |
| Model 0.1% settling against the channel's | within 10% | 5.07% | model, core extracted | ss_cold, vicm 1.15 V |
| Model THD against the channel, 100 kHz, vicm 2.15 V | within 3 dB | 1.39 dB | model, core extracted | ff_hot |
| Model gain against the channel's | within 0.1% | 0.0015% | model, core extracted | ss_cold |
| Model differential phase margin against the channel's | within 3 deg | 0.32 deg | model, core extracted | ss_cold |
| Model switch fit residual | at most 0.1 Ohm | 0.056 Ohm | model, switch schematic | ss_cold, vicm 1.15 V |
| Model crosstalk against the channel, 1 MHz (estimate) | within 3 dB | 0.001 dB | model, core extracted | tt |
| Select logic testbench and reset test, RTL and routed netlist, four and eight channels | 0 failures | 0 | logic | Icarus |
| Select logic violations after the flow, with the kit's LVS and DRC, four and eight channels | 0 | 0 | logic | routed layout |
| Select logic setup and hold slack, 5% derate, four and eight channels | at least 0 ns | 9.16 ns, 0.135 ns | logic | setup at the slow corner with eight channels, hold at the fast corner |
| Break-before-make gap in the channel walk, avdd 3.0 and 3.6 V | at least 10 ns | 17.7 ns | core extracted, logic in d_cosim | ss_cold, avdd 3.6 V |
| OTA open-loop gain | at least 66 dB | 73.8 dB | extracted | ff_hot |
| CMFB steered share at 0.5 V, also at two cold crossings | at most 50% | 40.0% | extracted | ff, -40 C, 3.6 V, bcs passives |
| rnet gain error, 3 sigma of 30 samples, ideal amplifier | within 0.2% | -0.14 to 0.13% | extracted | tt |
| Largest centroid offset of a matched group (OTA, CMFB, rnet) | at most 0.1 um | 0.000 um | extracted | drawn layout |
| Largest p-to-n coupling mismatch (OTA, CMFB, rnet) | within 20% | 14.3% | extracted | CMFB |
| Least headroom in the OTA, CMFB and bias | at least 100 mV | 124 mV | schematic | ss_cold |

Every row of the four-channel channel is met. The select level shifter's
hold now also cuts its en buffer's pull-up (for the eight-channel
variant's stopped-refresh detector); `signoff run signoff/sagvane.toml` in
the CI run of this landing still ended in `SIGNOFF PASS`. The isolation and
crosstalk figures are estimates, because the mux is not drawn yet and its
switch coupling is an estimated wire load. The supply current rose from
0.285 mA to 0.324 mA with the 80 uA output sinks that the settling needed
(Design notes, "Falling output starved at the end of a full-scale step").
The crossing corners that CI does not run are recorded in
`doc/crossings.rst`, all met for the four-channel channel.

## Pins

| Pin | Direction | Level |
| --- | --- | --- |
| in0p, in0n to in3p, in3n | input | 0.9 to 2.4 V (vicm 1.15 to 2.15 V plus or minus 0.25 V) |
| outp, outn | output | 1.15 to 2.15 V into 4 pF each |
| vocm | input | 1.65 V common-mode reference |
| ibias | input | 10 uA into the pin |
| sel0 to sel3 | input | 0 or dvdd, one-hot, active high; all low turns every channel off |
| avdd, dvdd, avss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V |

## Sagvane8

`sagvane8` puts the same driver behind an eight-channel mux of bootstrapped
switches. Each side of a channel is a T of two series hv NMOS that share
one gate held at the pin voltage plus vboost by a 5.4 pF bootstrap
capacitor, with a shunt that ties the middle node to vocm while the channel
is off. A small pump on each side, clocked by two refresh phases from the
select logic, tops the capacitor up while the channel is on. vboost is avdd
filtered by an rppd and cap_cmim below 10 kHz. If the refresh clock stops,
a detector opens every switch within about 22 us. Its leaf cells are
xschem schematics (`bootswitch`, `idle8`, `rshift`, `refstop`, `vboost`),
and `spice/sagvane8.spice` is the channel above them.

```
 in0p/in0n --[esd]x2--[bootswitch]--+
   ...                              +-- mxp/mxn --[rin]-- vxp/vxn --[ota]-- outp/outn   (driver as in sagvane)
 in7p/in7n --[esd]x2--[bootswitch]--+
      vocm ---[idle8]--[tgate]------+
 sel0..sel7 --[lshift]x8-- en       refa, refb --[rshift]x2-- ra, rb
 avdd --[vboost]-- vboost           ra, rb --[refstop]-- hold of every lshift
```

| Pin | Direction | Level |
| --- | --- | --- |
| in0p, in0n to in7p, in7n | input | 0.9 to 2.4 V |
| sel0 to sel7 | input | 0 or dvdd, one-hot, active high; all low turns every channel off |
| refa, refb | input | 0 or dvdd, the refresh phases from the select logic |
| outp, outn, vocm, ibias, avdd, dvdd, avss | as sagvane | |

The avdd pin must be fed from a source that can sink current, because a
current injected into an off pin above avdd leaves through the ESD clamp
PMOS into avdd.

The figures below are from `signoff run signoff/sagvane8.toml` in the
clean-clone CI run of commit 4e5b16f on 2026-12-26, which ended in
`SIGNOFF OPEN`, with the OTA, CMFB and rnet extracted and every other block
from its schematic. The worst value over tt, ss_cold and ff_hot is given.
Rows marked "outside CI" run from `extended/sagvane8.toml` (`make
extended`); their figures come from an earlier `signoff run` on the same
circuit (the loop margins and start-up, before they moved out of CI), or
from single `signoff sim` runs at tt with nominal devices (gain and
isolation). They stand open in `signoff/pending` until they run in full.

| Row | Limit | Worst | Mark | Where |
| --- | --- | --- | --- | --- |
| Channel route error, tt (main_tt) | at most 1% | 0.09173 % | core extracted, logic in d_cosim | tt |
| Channel route error, each of eight in turn (main) | at most 1% | 0.1583 % | core extracted, logic in d_cosim | ff_hot |
| 0.1% settling of a 2 V step | at most 1000 ns | 225.6 ns | core extracted | ss_cold vicm 2.15 |
| Gain error, mean and 3 sigma of 30 samples | within 1% | -0.16% (tt, nominal, channel 1) | open, outside CI | tt |
| THD, 2 Vpp differential at 10 kHz | at most -66 dB | not run | open, outside CI | - |
| Rejection of a 100 kHz supply tone, 30 samples | at least 50 dB | not run | open, outside CI | - |
| Off-channel pin leakage, ff_hot | at most 5 nA | 0.5674 nA | core extracted | ff_hot |
| Differential phase margin (transient, Tian) | at least 55 deg | 65.33 deg (earlier run) | core extracted; outside CI | ff_hot vicm 2.15 |
| Common-mode phase margin (transient, Tian) | at least 50 deg | 67.1 deg (earlier run) | core extracted; outside CI | ff_hot vicm 2.15 |
| Supply current, tt | at most 0.6 mA | 0.3249 mA | core extracted | tt |
| Off-channel isolation at 1 MHz (stretch, estimate) | at most -70 dB | -101.3 dB (tt only) | outside CI | tt |
| Start-up after a 5 us supply ramp | at most 20 us | 10.05 us (earlier run) | core extracted; outside CI | ss_cold |
| Select logic testbench, eight channels | 0 failures | 0 | logic | tt |
| Select logic violations after the flow, eight channels | 0 | 0 | logic | tt |
| Select logic setup slack, eight channels | at least 0 ns | 9.162 ns | logic | tt |
| Select logic hold slack, eight channels | at least 0 ns | 0.135 ns | logic | tt |
| On-resistance with esd, pins 0.9 to 2.4 V | at most 800 Ohm | 662 Ohm | schematic | ss_cold |
| On-resistance spread over the pin range | at most 5% | 1.14 % | schematic | ff_hot |
| Boosted gate droop between swaps, ff_hot | at most 30 mV | 2.814 mV | schematic | ff_hot |
| Switch open after the refresh stops | at most 100 us | 21.93 us | schematic | ss_cold |
| Device stress above avdd over the walk (unmet) | at most 0.1 V | 0.257 V | core extracted | ss_cold |
| Idle shunt gate while a channel is on | at most 0.1 V | 3.3e-07 V | core extracted | ff_hot |
| Break before make in the walk | at least 10 ns | 13.84 ns | core extracted | ff_hot |
| Refresh phase high level below avdd, 0.4 pF | at most 0.1 V | 4.5e-09 V | schematic | ff_hot |
| Refresh phase low level above avss, 0.4 pF | at most 0.1 V | 5.9e-07 V | schematic | ff_hot |
| Boost filter pole | at most 10 kHz | 8.999 kHz | schematic | ff_hot |
| idle8 output while any enable is high | at most 0.1 V | 2.9e-07 V | schematic | ff_hot |

Every row run in CI is met except the device stress: the refresh pump's
switches and the mux-side series device see up to 0.26 V above avdd for a
few nanoseconds at turn-off. The injection, overvoltage, refresh-spur and
vboost-rejection figures are not simulated yet, and the bootstrapped switch
is not drawn yet. `signoff/pending` lists each of these with its reason.

## Build and check

You need ngspice 45, xschem, Magic, KLayout with its Python module (found
through `$PYTHON_EXE`), OpenVAF, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), Tcl 8.6
with tcllib, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`,
the project's sign-off tool, which is installed on the team's machines.
`make plots` and `make sweeps` also need gnuplot (Debian's gnuplot-nox).

| Command | What it does |
| --- | --- |
| `make` | netlists every leaf cell from its schematic, draws the layouts, compiles the model, and compiles and hardens the select logic |
| `make layout` | draws the OTA, CMFB and rnet with their Magic scripts into `build/gds/` |
| `make model` | compiles `model/sagvane.va` with OpenVAF into `build/model/` |
| `make logic` | compiles the select logic with Icarus for ngspice's d_cosim, four channels into `build/logic/select.vvp` and eight into `build/logic/select8.vvp` |
| `make flow` | hardens the select logic with the stock OpenROAD flow, four channels into `build/flow` and eight into `build/flow8` |
| `make channel` | runs the channel testbench at tt, printing its figures |
| `make check` | builds everything from source, measures the latch-up and wide-metal spacing rules on the layouts, runs the Tcl tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and ends with a line `check: N passed, N failed` |
| `make crossings` | runs the crossing corners outside CI (`crossings/crossings.toml`), recorded in `doc/crossings.rst` |
| `make extended` | runs the eight-channel rows too long for CI (`extended/sagvane8.toml`): gain error, THD, supply rejection, loop margins, start-up and isolation |
| `make sweeps` | runs the model's THD and crosstalk sweeps at each corner outside CI and plots them, recorded in the datasheet |
| `make load` | runs the model against the channel with a second 4 pF on each output at tt, outside CI, recorded in the datasheet |
| `make plots` | redraws the datasheet curves and layout pictures from runs at tt |

`.ci/run` installs the Debian packages it uses, checks the tools above and
calls `make check`.

`signoff` judges the design, and only a run whose last line reads
`SIGNOFF PASS` is signed off. The four-channel channel's run and the OTA,
CMFB, rnet and headroom configurations end in `SIGNOFF PASS`. The
eight-channel run ends in `SIGNOFF OPEN`, and `signoff/pending` lists what
is open or not built yet and why. While you design, `signoff sim
signoff/sagvane.toml BENCH --corner tt` runs one testbench at one corner.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | the leaf cells as drawn xschem schematics, except the regular rnet array, which `cells/rnet.tcl` types out from its table (edit the table, then `make schematics`) |
| `layout/` | one Magic script for each drawn block (ota, cmfb, rnet) |
| `spice/` | the channels `sagvane` and `sagvane8`, hand-written SPICE above the leaves |
| `logic/` | the select logic and its self-checking Icarus testbench |
| `model/` | the Verilog-A model of the channel |
| `flow/` | the inputs of the stock OpenROAD flow for the select logic, with a configuration for each channel count |
| `benches/` | the ngspice testbenches, with their shared sources and loads |
| `scripts/` | the Tcl measurements of settling, THD, start-up and offset, the model's fit and comparison, the logic and flow testbenches, the layout rule measurement, the centroid and coupling checks of the drawn blocks and the check driver |
| `tests/` | tcltest cases of the measurements, the model fit, the layout rule measurement and the centroid and coupling checks, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (both channels, one for each drawn block, and the headroom row on the schematic), the channel's corners that the block configurations include, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing run, which CI does not run |
| `extended/` | the configuration of the eight-channel rows too long for CI, which CI does not run |
| `doc/` | the datasheet, the select logic and its flow, the crossing record, the design review table, the design notes and the plots |
