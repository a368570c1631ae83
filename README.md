# MUDIF

MUDIF is the monitor-photodiode channel of a burst-mode PON laser transmitter, built in SKY130 at
1.5 V. The photodiode current enters a fully differential third-order 0.5 dB Chebyshev lowpass
with a 5.0 MHz cutoff, made of three current-mode integrators with multiple-input floating gates,
and leaves as a differential voltage of 10 kOhm across a kit-resistor load. Each integrator's
output drains are sourced by pfet copies on one floating-gate CMFF mirror, and a loop of its own
holds int1's input common mode while the single-ended photocurrent's common mode flows into
int1's input sources. The channel sleeps
between bursts, and a small SystemVerilog sequencer wakes it: it enables the bias, resets every
floating gate to its level for 16 clock cycles, releases the node clamps and raises `ready`.

```
  photodiode ──► inp ┌──────┐  A   ┌──────┐  A   ┌──────┐  C   ┌────────┐
  dummy      ──► inn │ int1 │─────►│ int2 │─────►│ int3 │─────►│  load  │──► outp, outn
                     │      │◄─────│      │◄─────│      │      │ 10 kOhm│
                     └──┬───┘  B   └──────┘  A   └──┬───┘      └────────┘
                        └─ B (own termination)      └─ B (own termination)

  inp, inn ──► common-mode loop ──► vbpi1 (int1's input sources)
  bias_en, fg_rst, clamp ──► drivers ──► reset and clamp switches of every integrator
  trim[2:0] ──► bias (constant-gm core, vbpi2, vfgi1, vfgi2, vfgo, vfgmp, vcm)
  clk 50 MHz, enable ──► mudif_seq ──► bias_en, fg_rst, clamp, ready, trim[2:0]
```

## Results

Every figure below comes from one `signoff run signoff/mudif.toml -j 8` at the five corners of
`signoff/mudif.limits.toml`, with the integrator core simulated from its extracted layout
(capacitance only) in all three integrators, and the bias, common-mode loop, drivers and load as
schematics. signoff labels its row lines "on the schematic" even so; its note line lists the cells
simulated from their SPICE netlist. The corners are tt (1.5 V, 27 C), ss_cold (ss, 1.425 V, -20 C,
high resistors and capacitors), ff_hot (ff, 1.575 V, 85 C, low resistors and capacitors), ss_hot
(ss, 1.425 V, 85 C, high) and ff_cold (ff, 1.575 V, -20 C, low). Each bench that runs trimmed
chooses its own code at 27 C and 1.5 V: code 4 at tt, 6 at the ss corners and 1 at the ff corners.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Wake, enable to 1% of final with 20 uA (us) | at most 2.5 | 0.94 | 0.74 | 1.50 | 0.83 | 1.14 | met |
| Cutoff, trimmed, worst of 0 and 20 uA (MHz) | 4.4 to 5.6 | 5.16 | 5.15 | 4.79 | 4.75 | 5.07 | met |
| Passband ripple, worst of 0 and 20 uA (dB) | at most 1.0 | 1.18 | 1.21 | 1.31 | 0.71 | 1.96 | missed, pending |
| Floating-gate droop over 100 us (mV) | at most 5 | 0.20 | 0.29 | 0.21 | 0.19 | 0.12 | met |
| CMRR, 16 mismatch samples at tt, worst (dB) | at least 25 | 42.8 | | | | | met |
| Supply current at tt, dark, code 4 (uA) | at most 530 | 312 | | | | | met |
| Power-down current (uA) | at most 2 | 0.001 | 0.0003 | 0.18 | 0.005 | 0.0005 | met |
| Input noise, 10 kHz to 5 MHz (nA rms) | at most 25 | 23.6 | 23.0 | 24.7 | 27.6 | 21.9 | missed at ss_hot, pending |
| 1 MHz over 20 MHz gain (dB) | at least 30 | 43.6 | 44.2 | 45.0 | 45.4 | 44.9 | met |
| Worst loop phase margin (deg) | at least 60 | 74.0 | 81.8 | 63.1 | 80.0 | 66.2 | met |
| Bias start-up to 95% (ns) | at most 250 | 22.1 | 33.3 | 16.2 | 29.8 | 16.3 | met |
| Model cutoff against the transistors (%) | at most 5 | 0.08 | 0.06 | 0.06 | 0.09 | 0.01 | met |
| Model THD, 10 uA peak differential at 1 MHz (dB) | stretch, at most -40 | -42.2 | -41.6 | -38.3 | -44.9 | -30.6 | missed at ff_hot and ff_cold (stretch) |

The sequencer's rows are judged once: its self-checking testbench (`tb/`) reports 0 failures
with the reset test included, and the stock OpenROAD flow for sky130hd (`flow/`) routes it with
0 violations and 0.148 ns of least setup or hold slack at the slow and fast libraries with a 5%
derate. The drawn core passes DRC and LVS in its own configuration, `signoff/mudif_intcore.toml`
(SIGNOFF PASS), whose hold row reads at most 0.29 mV on the extracted core; it measures 225.7 x 97.5 um
(0.022 mm2), and its extracted cutoff lies 5.6% below its schematic's at code 4
(`doc/layout_parasitics.rst`). The noise figure is an estimate from `.noise`, because ngspice has
no periodic noise analysis. The model rows come from the Python model in `model/`, whose
parameters the model bench takes from block simulations of the three integrators and the load at
the same corner and code. The last clean `.ci/run`, on a fresh clone with an empty HOME and 8
idle cores, took 52.6 minutes from start to verdict, with the virtual environment, the tests and
both sign-off runs (the channel's rows 1906 s and its planted faults 874 s). The same benches
took 883 s and 422 s in the clean run before it, so the cores of this run ran at about half that
speed. The run is longer than the 25 minutes that it should take on 8 cores.

`doc/datasheet.rst` is the user guide, with the transimpedance, wake, trim, offset and area
figures and the plots. The untrimmed spread and the drift of a fixed code are in
`doc/trim_table.rst`, the crossings outside the locked corners in `doc/crossings.rst`, the
schematic and extracted cutoffs in `doc/layout_parasitics.rst`, and the model's longer records
and the transistor distortion in `doc/model_records.rst`, each made by a `make` target. Rows that
are not met and the budgets of the plan that are missed are listed with their figures and reasons
in `signoff/pending`, which CI prints.

## Running it

The project installs its own Python packages, but not the tools around them. You need
`signoff`, the project's sign-off command, which judges every row against the locked limits and
which this project does not contain. You also need ngspice 45, Icarus Verilog 13, Python 3.11
with its `venv` module, GNU make, Magic, netgen and KLayout (for the drawn core's DRC and LVS),
OpenROAD-flow-scripts with Yosys and OpenROAD in `$FLOW_HOME` (for the sequencer's flow), and the
sky130A kit under `$PDK_ROOT`.

To run the channel at the typical corner and print its main figures:

```
make typical
```

The first make target that runs Python creates the virtual environment `build/venv` and installs
the packages of `requirements.txt` into it (numpy, scipy, pytest, gdstk and matplotlib, at the
versions that the project was run with). Every target and bench then uses `build/venv/bin/python`,
and the environment is made again only when `requirements.txt` changes. `make typical` also
compiles the sequencer and draws the integrator core, then runs the func, wake, supply and cutoff
benches at tt in one `signoff sim` with four benches in parallel (`TYPICAL_JOBS=2` runs two). It
prints the table that the run leaves in `build/signoff/typical/spec/table.md`, and fails when a
row is missed or a bench cannot run.

To pass the tests (the measurement tests, then the whole sign-off at every corner, of the channel
and of the drawn core):

```
make test
```

The whole sign-off took about 51 minutes on 8 cores in the last clean run.

To draw the integrator core into `build/layout/mudif_intcore.gds`:

```
make layout
```

To record the trim table and the crossings (on 8 cores, about 10 minutes for the trim table at
the speed of the run before the last, and 23 minutes for the crossings in their last run), the
model's records over every trim code and the transistor distortion (a few minutes each), and the
cutoff of the schematic and the extracted core at one code (about 2 minutes):

```
make trim-table
make crossings
make model-records
make thd
make parasitics
```

To redraw the datasheet's plots from the last sign-off run:

```
make plots
```

`.ci/run` installs make, python3 and python3-venv with apt-get where they are missing, makes the
virtual environment through make, checks the other tools and the kit, prints `signoff/pending` and
runs `make test`. It needs nothing in `$HOME`. The last line of a sign-off run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.425 to 1.575 V |
| inp | in | photodiode current, 0 to 20 uA flowing into the pin, with 2 pF |
| inn | in | matched dummy capacitance and dark current |
| outp, outn | out | differential output, +10 kOhm times the photocurrent, into 0.5 pF each |
| clk | in | 50 MHz sequencer clock |
| rst_n | in | asynchronous reset of the sequencer, active low |
| enable | in | wakes the channel; synchronised in the sequencer |
| trim[2:0] | in | bias code; each code moves the cutoff by about 8.5%, and code 4 is typical |
| ready | out | rises when the clamps open, and falls only with the synchronised enable |

The sequencer takes a new trim code only while the channel is asleep, because the floating gates
keep the charge of the code that they were reset at. A code set while the channel is awake
takes effect at the next wake. The trim pins are not synchronised, so keep them still for a
clock period around each rise of `enable`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `mudif_intcore`, `mudif_cmloop`, `mudif_bias`, `mudif_drv`, `mudif_load`, and the parents `mudif_int1` to `mudif_int3`, `mudif_filter`, `mudif_top` |
| `rtl/` | the sequencer, `mudif_seq.sv` |
| `tb/` | the sequencer's self-checking testbench and its reference model |
| `flow/` | the stock OpenROAD flow script and constraints for the sequencer |
| `model/` | the Python model of the channel and its records |
| `benches/` | ngspice decks and command benches, one a row, and the measurement code |
| `tools/gmid/` | gm/ID sweeps and their tables (`make gmid`), from which the devices are sized |
| `tools/plots/` | the datasheet's plots (`make plots`) |
| `tools/trim/`, `tools/crossings/`, `tools/parasitics/` | the trim table, crossing and layout-parasitics runners, and `tools/corners.toml`, the corners outside the locked set |
| `layout/` | the script that draws `mudif_intcore` (`make layout`), and the one that redraws `doc/mudif_intcore.png` (`make layout_png`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs, and the planted faults |
| `doc/` | the datasheet and its plots, the design review, the design notes, the trim table, the crossings and the model records |
