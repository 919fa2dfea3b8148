# QUISE

QUISE sizes, draws and checks the recording front end of an implantable nerve-signal (ENG)
channel for cuff electrodes on SKY130 1.8 V devices. It is a plain Tcl tool. It builds gm/ID
tables of pfet_01v8, nfet_01v8 and pfet_01v8_lvt with ngspice, solves device sizes from the design targets in
`spec/`, writes SPICE netlists and xschem symbols, and draws every cell in Magic with its own Tcl
generators.

The circuit follows the thesis Implantable System for Peripheral Nerve Stimulation and Recording
(chapter 4). The first cell drawn is the PMOS input pair of the preamplifier, `eng_pair`, a
common-centroid array with dummies and guard rings. The preamplifier around it, `eng_preamp`, is
laid out too and signed off on its extracted netlist, and so is the high-pass core `eng_hpcore` of
the capacitively coupled stage. The stage's differential difference amplifier `eng_dda` and the
bias block `eng_bias` are sized and simulated on their schematics, and the whole front end
`eng_frontend` joins the cells. None of these has a layout yet.

## Setting up

On a machine with the tools below, two commands do everything:

```
make        # build tables, sizes, netlists, symbols and layouts of the default design from source
make test   # run the tests; the last line reads 'tests: N passed, N failed, N listed misses'
```

A listed miss is a test case that fails for a known reason, given in `tests/misses`. It does not
fail the run, but one that stops failing does, so that its entry is dropped.

`.ci/run` installs the Debian packages it needs, runs both commands, then runs the sign-off
below and prints the open items in `signoff/pending`.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcltest | the sizing tool and its tests |
| ngspice 45 | gm/ID and resistor tables, testbenches |
| xschem | reading the written symbols in the symbol tests |
| Magic 8.3 with the sky130A tech files | layout generators, the layout check, extraction |
| netgen | LVS, called by `signoff` |
| GNU make, patch | the build, and planted faults |
| `signoff` | the project's sign-off (see below) |

The kit is taken from `$PDK_ROOT/$PDK` (default `/opt/pdk/sky130A`). Every tool that the
requirements name is installed on the machine image, so no substitute is used.

## Sign-off

`signoff` is the project's sign-off command and is installed on the machine, not in this
repository. `signoff run signoff/eng_frontend.toml` runs DRC, LVS and extraction of every cell,
the benches on the extracted netlists at every corner of `signoff/eng_frontend.limits.toml`,
and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` still has rows in `signoff/pending`, each with its reason.

## Commands

| command | reads | writes |
|---|---|---|
| `quise/quise tables ?CORNER ...?` | `sweeps/fet_table.spice`, `sweeps/res_table.spice`, corners of `signoff/*.limits.toml` | `build/tables/DEVICE_CORNER.tsv` |
| `quise/quise size BLOCK` | `spec/eng_frontend.tcl`, tables | `build/size/BLOCK.tcl` (eng_pair, eng_preamp, eng_hpcore, eng_dda, eng_bias, and eng_frontend, which joins them) |
| `quise/quise predict BLOCK ?--corner C --op FILE?` | sizes, tables, an operating point | gm, gds, noise and region of each device |
| `quise/quise netlist BLOCK` | sizes | `build/netlist/BLOCK.spice` |
| `quise/quise symbol BLOCK ?FOLDER?` | `build/netlist/BLOCK.spice` | `FOLDER/BLOCK.sym` (default `xschem/`) |
| `make symbols` | netlists | `build/xschem/*.sym`, which must equal the committed `xschem/*.sym` |
| `tclsh benches/preamp.tcl BENCH` | sizes, the netlist and corner that `signoff` passes | the figures of the preamplifier's op, ac, noise, thd or cmfb testbench |
| `tclsh benches/hpcore.tcl BENCH` | sizes, the netlist and corner that `signoff` passes | the figures of the high-pass core's op, ac, noise or thd testbench |
| `tclsh benches/dda.tcl BENCH` | sizes, the netlist and corner that `signoff` passes | the figures of the DDA's op, loop, ac, thd, noise or step testbench |
| `tclsh benches/frontend.tcl BENCH` | sizes, the front end netlist and corner that `signoff` passes | the figures of the front end's op, ac, noise, thd or dr testbench |
| `tclsh benches/bias.tcl mid` | sizes, the netlist and corner that `signoff` passes | the margin, loop gain and output impedance of the bias block's `mid` follower |
| `tclsh benches/startup.tcl` | sizes, the front end's netlist and corner that `signoff` passes | the bias currents and `out` after `vdd` ramps from 0 V in 10 us and in 1 ms, against the operating point |
| `make chain` | sizes and netlists of eng_preamp, eng_hpcore and eng_dda | the signal chain's gain, corners, noise and distortion at tt, ss_cold and ff_hot, in `build/chain/` |
| `make check-hpcore` | `build/netlist/eng_hpcore.spice` | the high-pass core's corners at tt, failing over 220 Hz or with a step more than 5 % off its nominal ratio |
| `make layout` | sizes, `layout/*.tcl` | `build/mag/eng_pair.mag`, `build/mag/eng_preamp.mag`, `build/mag/eng_hpcore.mag` and their generated device cells |
| `make check-layout` | `build/mag/eng_pair.mag`, `build/mag/eng_preamp.mag`, `build/mag/eng_hpcore.mag` | a pass or fail message for each cell |

Nothing under `build/` is committed.

## Documents

The user guide is `doc/user_guide.rst`. The findings of the design reviews, with the tests and
runs that cover them, are in `doc/design_review.rst`. The simulated figures of the preamplifier,
the high-pass core and the DDA are in `doc/preamp_report.rst`, `doc/hpcore_report.rst` and
`doc/dda_report.rst`, those of the first whole signal chain in `doc/chain_report.rst`, and those of
the whole front end on its schematic, with its bias block, in `doc/frontend_report.rst`.
