# Sagvane

Sagvane is a four-channel differential analog input for SAR ADCs on IHP
SG13G2, built from sg13_hv devices on a 3.3 V supply. Each input pin has a
secondary ESD stage. A 4:1 transmission-gate mux with static one-hot selects
picks one channel, and an inverting fully differential amplifier with a gain
of -2 drives the ADC's 4 pF per side. Common-mode feedback comes from two
source-degenerated differential-difference pairs whose combined
transconductance is one third of the input pair's, so the common-mode loop
crosses near the differential loop's 5 MHz. The OTA, the CMFB and the gain
resistors are drawn in Magic and simulated from their extracted netlists.

```
 in0p/in0n --[esd]x2--[tgate]--+
 in1p/in1n --[esd]x2--[tgate]--+
 in2p/in2n --[esd]x2--[tgate]--+-- mxp/mxn --[rin]-- vxp/vxn --[ota]--+-- outp/outn -- 4 pF each
 in3p/in3n --[esd]x2--[tgate]--+                 +----[rf]-------------+
      vocm ---[idle]--[tgate]--+                 cmc --[cmfb]----------+-- vocm
 sel0..sel3 --[lshift]x4-- en, enb          dvdd --[monitor]-- hold
 ibias --[bias]-- nb, pb
```

## Results

Every figure below is from `signoff run` in the `.ci/run` of commit ef81721
on a clean clone, on 2026-12-25 (20 min 50 s on 8 cores). The channel rows
simulate the OTA, CMFB and rnet from their extracted netlists and the other
blocks from their schematics ("core extracted"). The worst value over the
corners tt, ss_cold and ff_hot is given, at the vicm values that the row
names.

| Row | Limit | Worst | Netlist | Where |
| --- | --- | --- | --- | --- |
| Channel route error, tt (main_tt) | at most 1% | 0.0039% | core extracted | tt |
| Channel route error (main) | at most 1% | 0.021% | core extracted | ff_hot |
| 0.1% settling of a 2 V step | at most 1000 ns | 277 ns | core extracted | ff_hot, vicm 2.15 V |
| Gain error, mean and 3 sigma of 30 samples | within 1% | 0.27% | core extracted | ss_cold, vicm 1.15 V |
| THD, 2 Vpp differential at 10 kHz | at most -66 dB | -88.3 dB | core extracted | tt, vicm 2.15 V |
| Rejection of a 100 kHz tone on avdd, dvdd or avss, 30 samples | at least 50 dB | 58.1 dB | core extracted | tt |
| Same, nominal devices, zero and full-scale input of both signs | at least 50 dB | 58.5 dB | core extracted | ss_cold |
| Off-channel pin leakage | at most 5 nA | 1.87 nA | core extracted | ff_hot |
| Differential phase margin | at least 55 deg | 62.3 deg | core extracted | ff_hot, vicm 2.15 V |
| Common-mode phase margin | at least 50 deg | 65.5 deg | core extracted | ff_hot, vicm 2.15 V |
| Supply current | at most 0.6 mA | 0.285 mA | core extracted | tt |
| Start-up after a 5 us supply ramp | at most 20 us | 13.5 us | core extracted | tt |
| Off-channel isolation at 1 MHz (stretch, estimate) | at most -70 dB | -84.1 dB | core extracted | ss_cold |
| f_cm over f_dm | 0.8 to 1.25 | 0.83 to 1.18 | core extracted | ss_cold, ff_hot |
| Idle differential phase margin | at least 55 deg | 63.7 deg | core extracted | ff_hot |
| Idle common-mode phase margin | at least 50 deg | 66.5 deg | core extracted | ff_hot |
| Level shifter flip, dvdd 1.08 V | at most 200 ns | 11.3 ns | core extracted | ss_cold, avdd 3.6 V |
| Channels on at once in any power-up order | at most 1 | 1 | core extracted | every corner |
| CMFB steered share at 0.5 V, also at two cold crossings | at most 50% | 40.0% | extracted | ff, -40 C, 3.6 V, bcs passives |
| OTA open-loop gain | at least 66 dB | 72.6 dB | extracted | ff_hot |
| rnet gain error, 3 sigma of 30 samples, ideal amplifier | within 0.2% | -0.15% | extracted | tt |
| Least headroom in the OTA, CMFB and bias | at least 100 mV | 124 mV | schematic | ss_cold |

The isolation figure is an estimate, because the mux is not drawn yet and
its switch coupling is an estimated wire load. The crossing corners that CI
does not run are recorded in `doc/crossings.rst`, all met. The model and
the select logic are not built yet, so their rows stand open in
`signoff/pending`.

The datasheet in `doc/datasheet.rst` gives the full figures and curves.

## Pins

| Pin | Direction | Level |
| --- | --- | --- |
| in0p, in0n to in3p, in3n | input | 0.9 to 2.4 V (vicm 1.15 to 2.15 V plus or minus 0.25 V) |
| outp, outn | output | 1.15 to 2.15 V into 4 pF each |
| vocm | input | 1.65 V common-mode reference |
| ibias | input | 10 uA into the pin |
| sel0 to sel3 | input | 0 or dvdd, one-hot, active high; all low turns every channel off |
| avdd, dvdd, avss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V |

## Build and check

You need ngspice 45, xschem, Magic, KLayout with its Python module (found
through `$PYTHON_EXE`), Tcl 8.6 with tcllib, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off tool, which is
installed on the team's machines. `make plots` also needs gnuplot (Debian's
gnuplot-nox).

| Command | What it does |
| --- | --- |
| `make` | netlists every leaf cell from its schematic and runs the channel testbench at tt, printing its figures |
| `make layout` | draws the OTA, CMFB and rnet with their Magic scripts into `build/gds/` |
| `make check` | builds the netlists and layouts from source, measures the latch-up and wide-metal spacing rules on the layouts, runs the Tcl tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and ends with a line `check: N passed, N failed` |
| `make crossings` | runs the crossing corners outside CI (`crossings/crossings.toml`), recorded in `doc/crossings.rst` |
| `make plots` | redraws the datasheet curves and layout pictures from runs at tt |

`.ci/run` installs the Debian packages it uses and calls `make check`.

`signoff` judges the design, and only a run whose last line reads
`SIGNOFF PASS` is signed off. The channel's run ends in `SIGNOFF OPEN`,
because the rows and parts listed in `signoff/pending` are not built yet.
The OTA, CMFB, rnet and headroom configurations end in `SIGNOFF PASS`. While
you design, `signoff sim signoff/sagvane.toml BENCH --corner tt` runs one
testbench at one corner.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `cells/` | the leaf cells as drawn xschem schematics, except the regular rnet array, which `cells/rnet.tcl` types out from its table (edit the table, then `make schematics`) |
| `layout/` | one Magic script for each drawn block (ota, cmfb, rnet) |
| `spice/` | the channel `sagvane`, hand-written SPICE above the leaves |
| `benches/` | the ngspice testbenches, with their shared sources and loads |
| `scripts/` | the Tcl measurements of settling, THD and start-up, the layout rule measurement and the check driver |
| `tests/` | tcltest cases of the measurements and of the layout rule measurement, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the channel, one for each drawn block, and the headroom row on the schematic), the channel's corners that the block configurations include, the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing run, which CI does not run |
| `doc/` | the datasheet, the crossing record, the design review table, the design notes and the plots |
