# Ovaret

Ovaret is one pixel channel of an event-based vision sensor in SKY130. It takes the
photodiode current, compresses it to a log voltage, high-passes it in the log domain with
a gain of 2 so that every light level gives the same contrast response, splits it into a
centre and a delayed surround, subtracts them, rectifies the difference and integrates it
in a leaky integrate-and-fire neuron. Each spike leaves the channel as a four-phase
request and acknowledge handshake.

Its main figure is supply immunity. Every state capacitor returns to the source rail of
its own tau cell, the photoreceptor output is referenced to VDD, and every device whose
drain crosses from one rail's domain to the other is cascoded, so 20 mV of supply ripple
reaches the filters only as common mode.

```
            VDD-referenced log domain (pMOS, caps to VDD)                    VSS-referenced current domain
 photodiode  +--------------+ vlog +-----------+ vt  +------------------+ iopl +-----------+ irect +---------+ spike +-----------+ req
 (bench) --->| photoreceptor|----->| highpass  |---->| lowpass_pair     |----->| rectifier |------>| neuron  |------>| aer       |---> arbiter
   pd        | nMOS CS amp, |      | T_C,      |     | E_C centre vc,   |      | full-wave |       | LIF,    |<------| handshake |<--- ack
             | nMOS feedback|      | I_b (Iph /|     | surround vs via  |      | current   |       | reset   | reset | (SV, clk) |
             | pMOS 12/1.2  |      | LPF)^2    |     | nMOS diffusers,  |      |           |       |         |       +-----------+
             +--------------+      +-----------+     | I_C - I_S        |      +-----------+       +---------+
                                                     +------------------+
                                   \____________ core ____________/
```

The datasheet, `doc/datasheet.md`, is the user guide: pins, bias currents, operating
conditions, the electrical characteristics, curves, noise and the model.

## Results

The filter core (`highpass` and `lowpass_pair`) is drawn in Magic, and every row below
that involves it is simulated on its extracted netlist (capacitance only), with the
photoreceptor, rectifier and neuron as schematics with junction areas and estimated
wire loads. Mismatch figures use the kit's `tt_mm` section with seeds 1 to 16. The
corners are tt (1.8 V, 25 C), slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C). Min
and max take in every corner, mismatch sample and condition of the rows named; typ is tt
without mismatch.

Every figure comes from the sign-off run of CI on a clean clone (`signoff run
signoff/ovaret.toml` and `signoff run signoff/core.toml`) on commit b650f6e, which
ended `SIGNOFF PASS` for both with nothing on the pending list. Later commits changed
documents, plots, a comment in the `noise` bench, the plot of the drawn core and the
scripts' file readers; a clean-clone run of CI on the last of them gave the same table.
The table was printed from that run's `spec/values.csv` by
`scripts/characteristics.tcl`, and the datasheet holds the same table. The centre peak of
the extracted core alone (`core_ac` in `signoff/core.toml`) is 335 Hz at tt and slow and
299 Hz at fast, as in the channel.

| characteristic | limit | min | typ | max | unit | run (rows) |
|---|---|---|---|---|---|---|
| First spike after a 20% step at 1 nA | at most 2 |  | 0.551 |  | ms | channel, extracted core (`latency_20pct`) |
| First spike after a 30% step at 1 nA | at most 5 | 0.371 | 0.471 | 0.51 | ms | channel, extracted core (`latency_30pct`, `latency_30pct_mismatch`) |
| Spikes in 10 ms of steady light at 1 nA | at most 0 | 0 | 0 | 0 | spikes | channel, extracted core (`steady_spikes`, `steady_spikes_mismatch`, `steady_spikes_typ`) |
| Membrane peak over threshold, 30% step | at least 1.3 | 1.39 | 1.55 | 2.14 |  | channel, extracted core (`step30_margin`, `step30_margin_mismatch`) |
| Centre band-pass peak frequency | 180 to 420 | 299 | 335 | 335 | Hz | channel, extracted core (`center_peak`) |
| Rectified step peak, largest over smallest, 100 pA to 10 nA | at most 2 | 1.41 | 1.41 | 1.53 |  | channel, extracted core (`adaptation`) |
| 20 mV ripple at 1 kHz over a 1% contrast | at most 1 | 0.137 | 0.231 | 0.231 |  | channel, extracted core (`ripple_1k`) |
| 20 mV ripple at 100 kHz over a 1% contrast | at most 1 | 0.473 | 0.473 | 0.597 |  | channel, extracted core (`ripple_100k`) |
| Centre-minus-surround offset, sigma of 16 samples | at most 3 |  | 1.27 |  | % | extracted core (`core_offset`) |
| Centre-minus-surround offset, no mismatch | -1 to 1 | -0.815 | -0.147 | -0.147 | % | extracted core (`core_mean_offset`) |
| Quiescent power at 1 nA | at most 150 |  | 35.9 |  | nW | channel, extracted core (`power`) |
| Photoreceptor bandwidth at 100 pA | at least 2000 | 2436 | 2445 | 2715 | Hz | schematic (`pr_bandwidth`) |
| Photoreceptor phase margin, 100 pA to 10 nA | at least 45 | 57.2 | 65.2 | 78.3 | deg | schematic (`pr_stability`) |
| Centre current for a 20 mV supply rise | at most 0.05 | 0.00969 | 0.0107 | 0.0176 | % | extracted core (`lp_supply_shift`) |
| Highpass output for a 20 mV supply rise, 100 pA to 10 nA | at most 0.05 | 0.00243 | 0.00334 | 0.0145 | % | extracted core (`hp_supply_shift`) |
| Requests per spike, controller at 10 MHz | exactly 1 | 1 | 1 | 1 |  | channel, extracted core (`events_per_spike_10mhz`) |
| Spike count, 10 MHz against 100 kHz clock | at most 1 | 0 | 0 | 0 | spikes | channel, extracted core (`clock_independence`) |
| Neuron threshold at the rectifier output (fitted) | 50 to 85 | 67 | 67 | 69.6 | pA | schematic (`model_threshold`) |
| Model against transistors, mean first-spike latency | at most 20 | 4.82 | 8.17 | 16.9 | % | model and channel (`model_agreement`) |
| Controller mismatches against its reference | at most 0 |  | 0 |  |  | logic, Icarus (`aer_bench`) |
| Handshakes checked | at least 200 |  | 475 |  |  | logic, Icarus (`aer_bench_coverage`) |
| Output bits unknown after reset | at most 0 |  | 0 |  |  | logic, Icarus (`aer_reset`) |
| Routing violations, controller | at most 0 |  | 0 |  |  | OpenROAD, sky130_fd_sc_hd (`aer_route`) |
| Setup slack at 10 MHz, slow, 5% derate | at least 0 |  | 4.3 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_setup_slow`) |
| Hold slack, slow, 5% derate | at least 0 |  | 0.646 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_hold_slow`) |
| Setup slack at 10 MHz, fast, 5% derate | at least 0 |  | 4.82 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_setup_fast`) |
| Hold slack, fast, 5% derate | at least 0 |  | 0.158 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_hold_fast`) |

Every other row of that run is met at every corner as well: the loop margins of the
highpass, low-pass pair, rectifier and neuron followers, the neuron alone against the
clock, the late spikes of the channel at 10 MHz, and the bias headroom.

The stretch rows gate nothing: ripple at 1 kHz is within 0.25 of a 1% contrast at every
corner (at most 0.231) and the power (35.9 nW) within 75 nW, but ripple at 100 kHz, at
0.473 to 0.597 of a 1% contrast, misses its stretch of 0.25 at every corner while
meeting its limit of 1.

The model's row compares the mean first-spike latency of ten ON and OFF steps (20% to 40%,
one fixed seed) on the real-number model, fitted at the same corner, and on the
transistor channel. Its fitted parameters are effective ones: the photoreceptor's pole at
1 nA also carries the highpass's lag behind `vt`, and the membrane's time constant also
carries the rectifier's dead zone, so each is longer than the block's own.

### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project; it must turn a
passing item into a failing one. All four were caught in the run above.

| fault | slip | caught by |
|---|---|---|
| `rectifier_long_input_pair` | the rectifier's input pair drawn at L = 2 um instead of 0.2 um | `rect_stability` (32.8 deg at tt and -100 pA in a run of the patched copy) |
| `state_cap_to_vss` | the centre state capacitor's metal 3 plate wired to `vss` in `layout/core.tcl` | LVS of `lowpass_pair` |
| `aer_skip_ack_release` | the controller goes from request straight to refractory on `ack`, without waiting for `ack` to fall | `aer_bench` (408 failures in a run of the patched copy) |
| `neuron_wide_threshold_diode` | the neuron's threshold diode drawn at W = 2 um instead of 1 um | `model_threshold`, the threshold that the `model` bench fits (31.2 pA at tt in a run of the patched copy) |

### Drawn core

`layout/core.tcl` draws both leaves from the kit's device generators with explicit
wires and stacks them as `core`. The centre and surround output devices and the
subtracting mirror are two-dimensional common-centroid arrays with dummies, the
translinear pairs are interdigitated, the diffusers form one strip of shared
diffusions, and every MIM has its metal 3 plate on its own rail and sits over devices
of that rail's domain. The 1 pF that decouples the diffuser gate to VDD sits under the
diffuser strip.

| cell | area | DRC (Magic, KLayout) | LVS |
|---|---|---|---|
| `highpass` | 7,533 um2 (102.0 x 73.9 um) | 0, 0 | match |
| `lowpass_pair` | 14,726 um2 (104.4 x 141.1 um) | 0, 0 | match |
| `core` | 23,981 um2 (104.4 x 229.7 um) | 0, 0 | match |

CI judges DRC, LVS and extraction of the two leaves and the stacked `core`, which
`signoff/core.toml` lists. The core is about six times the 60 x 70 um that the plan
estimated; the diffuser strip (81 um) and the metal 2 track rows set its size. The capacitance from `iopl` to VDD-domain nets is
0.42 fF in the extracted low-pass pair (row `iopl_coupling`, limit 1 fF).

![Drawn core](doc/core_layout.png)

## Running it

You need the tools of the `chip` machine: ngspice 45 with XSPICE and `vlnggen`,
Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic,
Netgen, KLayout, Tcl 8.6 with tcllib, and the SKY130 kit in `$PDK_ROOT`. `.ci/install`
checks for them and installs gnuplot. The project also needs `signoff`, the sign-off
command installed on the machine. It judges every bench, corner and mismatch sample
against the specification's locked rows. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands run the channel at typical and pass the tests:

```
bash .ci/install && make typ
bash .ci/run
```

`make typ` runs the whole channel at tt for 95 ms, with contrast steps and a chirp into
the photodiode and spikes out through the handshake, prints its progress in simulated
time, then a table of the events, and writes `doc/typ_waves.png`. All five blocks are
schematics here. It took 7 minutes on one core of this machine, with the design as
committed here. It printed:

| interval | events | first event after the step |
|---|---|---|
| steady light, 5 to 15 ms | 0 | |
| +30% step at 15 ms | 2 | 0.42 ms |
| -23% step at 25 ms | 2 | 0.60 ms |
| -30% step at 35 ms | 3 | 0.60 ms |
| +43% step at 45 ms | 3 | 0.37 ms |
| 20% chirp, 20 Hz to 1 kHz, 55 to 95 ms | 67 | |

![Channel waveforms at typical](doc/typ_waves.png)

`.ci/run` installs what it needs, builds the controller and the core's GDS, runs the
project's own tests, runs `signoff run` on `signoff/core.toml` and `signoff/ovaret.toml`
and prints the pending list. On a clean clone with an empty HOME it took 34 minutes
(2,043 s) on this 8-core machine with nothing else running (commit b650f6e). Two later
runs gave the same verdicts and the same characteristics table: on commit 45c025f,
which adds the Tcl plot of the core, in 2,251 s while `make model` shared the machine
for four minutes, and on commit 93b5eae, which shares one number check and one file
reader among the scripts, in 2,022 s. The 51
`step30` runs and the three 10 MHz channel runs of `events10m` take most of it. Every
bench clocks the controller through smooth 5 ns edges that set no solver breakpoints;
with a pulse source, CI on an earlier commit without the model's bench took 61 minutes
(design notes, "Controller clock that cost the analog solver its time steps").

| target | what it does |
|---|---|
| `make build` | compiles the handshake controller for ngspice with `vlnggen` into `build/` |
| `make typ` | the whole channel at typical, with its progress, a results table and a plot |
| `make corners` | every bench at tt, slow and fast, with the mismatch runs |
| `make test` | the project's tests and the whole sign-off |
| `make gds` | draws the core in Magic (`layout/core.tcl`) into `build/layout/` |
| `make layout` | the same, then DRC, LVS and extraction of both leaves and the core with `signoff/core.toml` |
| `make layout_figure` | the GDS, then `doc/core_layout.png` (flattened in Magic, plotted with gnuplot by `scripts/core_figure.tcl`) |
| `make model` | the `model` bench at tt into `build/model/`, then the model's records: latency from 20% to 40% contrast and a 4 s chirp (`scripts/model_records.tcl`) |
| `make aer` | the controller's self-checking bench, its Icarus reset test and its OpenROAD flow |
| `make datasheet` | the datasheet's curves, from `build/signoff/ovaret/spec` (after `make test` or `make corners`) and `build/model/records` (after `make model`) |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file: `photoreceptor`, `highpass`, `lowpass_pair`, `rectifier`, `neuron`, and the levels `core` and `channel` |
| `rtl/` | `aer_handshake.sv`, the controller, and `aer_cosim.sv`, its d_cosim wrapper |
| `model/` | `ovaret_channel.sv`, the real-number model; `characterise.tcl` and `fit.tcl`, which fit its parameters from the block decks in `model/decks/`; `model.tcl`, which runs it in Icarus |
| `benches/` | the ngspice benches named after the figures they print, their shared fixtures, and the controller's SystemVerilog benches |
| `flow/` | the OpenROAD flow's configuration for `aer_handshake` |
| `layout/` | `core.tcl`, the Magic script that draws the core |
| `scripts/` | Tcl: the ripple figure, the open-loop gain bench, the cross-capacitance bench, the crossings, the typical run, the model bench and records, the controller's bench, reset test and flow, the characteristics table, the datasheet's curves and the plot of the drawn core |
| `signoff/` | the two configurations (`ovaret.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | Tcl tests of the project's own measurements; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the datasheet, design notes, the design review and plots |

## Bench currents

Biases are bench currents into diode-connected devices. Sunk currents come down through
the channel's own diodes and sourced ones start on the channel's supply branch, so the
power figure counts them all.

| port | block | current | direction |
|---|---|---|---|
| `ibias` | photoreceptor | 4 nA | sunk |
| `ibtau` | highpass | 50 pA | sunk |
| `ibout` | highpass | 200 pA | sourced |
| `ibtau` | lowpass_pair | 380 pA | sunk |
| `ibsur` | lowpass_pair | 330 pA | sunk |
| `ibdiff` | lowpass_pair | 150 pA | sourced |
| `ibias` | rectifier | 2 nA | sunk |
| `ibtau` | neuron | 100 pA | sunk |
| `ibthr` | neuron | 90 pA | sourced |
