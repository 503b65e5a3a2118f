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
reaches the filters mostly as common mode. What gets through moves the rectified output
by 0.14 to 0.60 of what a 1% contrast does (the ripple rows below, with ideal current
sources on the bias pins; the datasheet's "Bias currents" says what capacitance on those
pins does).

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
wire loads. The corners are tt (1.8 V, 25 C), slow (ss, 1.62 V, 0 C) and fast (ff,
1.98 V, 70 C). Mismatch samples take seeds 1 to 16 of the kit's mismatch models
(`MC_MM_SWITCH=1`, as the kit's `tt_mm` section sets) over each corner's own process
parameters. Min and max take in every corner, mismatch sample and condition of the rows
named; typ is tt without mismatch.

The table comes from the sign-off run of CI on a clean clone (`signoff run
signoff/core.toml` and `signoff run signoff/ovaret.toml`) on commit 9bf6585. The core
ended `SIGNOFF PASS`. The channel ended `SIGNOFF OPEN`, because its one failing row,
`powerup_surround_settling`, is on the pending list. `make tables` printed the table
from that run's `spec/values.csv` with `scripts/characteristics.tcl` and wrote it into
this file and the datasheet.

<!-- begin characteristics -->
| characteristic | limit | min | typ | max | unit | run (rows) |
|---|---|---|---|---|---|---|
| First spike after a 20% step at 1 nA | at most 2 |  | 0.551 |  | ms | channel, extracted core (`latency_20pct`) |
| First spike after a 30% step at 1 nA | at most 5 | 0.392 | 0.47 | 0.511 | ms | channel, extracted core (`latency_30pct`, `latency_30pct_mismatch`) |
| Spikes in 10 ms of steady light at 1 nA | at most 0 | 0 | 0 | 0 | spikes | channel, extracted core (`steady_spikes`, `steady_spikes_mismatch`, `steady_spikes_typ`) |
| Membrane peak over threshold, 30% step | at least 1.3 | 1.39 | 1.55 | 1.96 |  | channel, extracted core (`step30_margin`, `step30_margin_mismatch`) |
| Centre band-pass peak frequency | 180 to 420 | 299 | 335 | 335 | Hz | channel, extracted core (`center_peak`) |
| Rectified step peak, largest over smallest, 100 pA to 10 nA | at most 2 | 1.41 | 1.41 | 1.53 |  | channel, extracted core (`adaptation`) |
| 20 mV ripple at 1 kHz over a 1% contrast | at most 1 | 0.136 | 0.22 | 0.22 |  | channel, extracted core (`ripple_1k`) |
| 20 mV ripple at 100 kHz over a 1% contrast | at most 1 | 0.47 | 0.47 | 0.596 |  | channel, extracted core (`ripple_100k`) |
| Centre-minus-surround offset, sigma of 16 samples | at most 3 |  | 1.41 |  | % | extracted core (`core_offset`) |
| Centre-minus-surround offset, no mismatch | -1 to 1 | -0.81 | -0.147 | -0.147 | % | extracted core (`core_mean_offset`) |
| Quiescent power at 1 nA, controller at 100 kHz | at most 150 |  | 39 |  | nW | channel, extracted core, controller's cells (`power`) |
| vt below VDD at the release after a ramp from 0 V | at least 0.2 | 0.566 | 0.675 | 0.74 | V | channel, extracted core (`powerup_highpass_current`) |
| vt within 1 mV of its operating point after a ramp from 0 V | at most 50 | 13.6 | 20.3 | 24.5 | ms | channel, extracted core (`powerup_settling`) |
| Surround within 1 mV of its operating point after a ramp from 0 V, not met: still off at the step, 60 ms | at most 50 | 60 | 60 | 60 | ms | channel, extracted core (`powerup_surround_settling`) |
| Spikes in 10 ms after a 50 ms rst_n hold from 0 V | at most 0 | 0 | 0 | 0 | spikes | channel, extracted core (`powerup_steady_spikes`) |
| First spike after a 30% step, after power-up | at most 5 | 0.41 | 0.41 | 0.46 | ms | channel, extracted core (`powerup_latency`) |
| Output pair source-drain voltage at 1 nA | at least 0.12 | 0.151 | 0.173 | 0.187 | V | extracted core (`output_pair_headroom`) |
| Photoreceptor bandwidth at 100 pA, highpass inputs by a stand-in | at least 2000 | 2436 | 2445 | 2715 | Hz | schematic (`pr_bandwidth`) |
| Photoreceptor phase margin, 100 pA to 10 nA | at least 45 | 57.2 | 65.2 | 78.3 | deg | schematic (`pr_stability`) |
| Centre current for a 20 mV supply rise | at most 0.05 | 0.00969 | 0.0107 | 0.0176 | % | extracted core (`lp_supply_shift`) |
| Highpass output for a 20 mV supply rise, 100 pA to 10 nA | at most 0.05 | 0.0011 | 0.00191 | 0.0139 | % | extracted core (`hp_supply_shift`) |
| Requests per spike, controller at 10 MHz | exactly 1 | 1 | 1 | 1 |  | channel, extracted core (`events_per_spike_10mhz`) |
| Spike count, 10 MHz against 100 kHz clock | at most 1 | 0 | 0 | 0 | spikes | channel, extracted core (`clock_independence`) |
| Neuron threshold at the rectifier output (fitted) | 50 to 85 | 64.7 | 64.7 | 69.5 | pA | schematic (`model_threshold`) |
| Model against transistors, mean first-spike latency | at most 20 | 5.28 | 9.2 | 16.1 | % | model and channel (`model_agreement`) |
| Controller mismatches against its reference | at most 0 |  | 0 |  |  | logic, Icarus (`aer_bench`) |
| Handshakes checked | at least 200 |  | 532 |  |  | logic, Icarus (`aer_bench_coverage`) |
| Output bits unknown after reset | at most 0 |  | 0 |  |  | logic, Icarus (`aer_reset`) |
| Routing violations, controller | at most 0 |  | 0 |  |  | OpenROAD, sky130_fd_sc_hd (`aer_route`) |
| Setup slack at 10 MHz, slow, 5% derate | at least 0 |  | 3.85 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_setup_slow`) |
| Hold slack, slow, 5% derate | at least 0 |  | 0.64 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_hold_slow`) |
| Setup slack at 10 MHz, fast, 5% derate | at least 0 |  | 4.68 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_setup_fast`) |
| Hold slack, fast, 5% derate | at least 0 |  | 0.157 |  | ns | OpenROAD, sky130_fd_sc_hd (`aer_hold_fast`) |
<!-- end characteristics -->

Every other row of that run is met as well: the loop margins of the highpass, low-pass
pair, rectifier and neuron followers, the neuron alone against the clock and the late
spikes of the channel at 10 MHz, the bias headroom, all at every corner, and
`step20_margin` at tt, where the specification sets the 20% step.

The stretch rows gate nothing. Ripple at 1 kHz is within 0.25 of a 1% contrast at every
corner and ripple at 100 kHz misses that stretch at every corner while meeting its limit
of 1. The power, with the controller counted, is within the 75 nW stretch.

The `power` figure is the channel's mean supply current over 10 ms of steady light,
every bias included, plus the controller. The controller's energy per clock comes from
a short transient of its standard-cell netlist (Yosys on `sky130_fd_sc_hd`, written as
the kit's SPICE subcircuits) at the same corner, times the benches' 100 kHz clock, plus
its leakage. While it waits for a spike its clock is gated by the kit's `dlclkp_1`, so
it takes 3.1 nW at 100 kHz and 274 nW at 10 MHz; with the clock running
it would take 33.8 nW and 3,349 nW.

The `powerup` rows start the channel from a dead supply: VDD and every bias current ramp
from 0 V in 10 us or 1 ms with every node at 0 V, and `rst_n` is held low for 50 ms from
the start of the ramp. The rows check that `vt` has left VDD by the release, so that the
highpass carries current, count spikes in the 10 ms of steady light that follow, time
the first spike after a 30% step, and time how long `vt` and the surround take to come
within 1 mV of their operating point under the same light, which the bench finds
first. `vt` does so within the 50 ms hold at every corner. The surround does not, and
its row is on the pending list, because the neighbour ports and the diffuser chain
empty through the horizontal diffusers for tens of milliseconds after the release.

The model's row compares the mean first-spike latency of ten ON and OFF steps (20% to 40%,
one fixed seed) on the real-number model, fitted at the same corner, and on the
transistor channel. Its fitted parameters are effective ones: the photoreceptor's pole at
1 nA also carries the highpass's lag behind `vt`, and the membrane's time constant also
carries the rectifier's dead zone, so each is longer than the block's own.

### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project; it must turn a
passing item into a failing one. All five were caught in the run above, with the
figures given.

| fault | slip | caught by |
|---|---|---|
| `rectifier_long_input_pair` | the rectifier's input pair drawn at L = 2 um instead of 0.2 um | `rect_stability` (28.5 deg at slow and -100 pA) |
| `state_cap_to_vss` | the centre state capacitor's metal 3 plate wired to `vss` in `layout/core.tcl` | LVS of `lowpass_pair` |
| `aer_skip_ack_release` | the controller goes from request straight to refractory on `ack`, without waiting for `ack` to fall | `aer_bench` (435 failures) |
| `neuron_wide_threshold_diode` | the neuron's threshold diode drawn at W = 2 um instead of 1 um | `model_threshold`, the threshold that the `model` bench fits (32.3 to 36.6 pA over the corners) |
| `highpass_cascode_on_pcas` | the highpass tau copy's cascode drawn with its gates on `pcas`, like the block's other pMOS cascodes, in `layout/core.tcl` | `powerup_highpass_current`: from a dead supply `vt` stays near VDD at tt and slow (0.022 V below it at the release at slow) |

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
| `highpass` | 7,461 um2 (102.0 x 73.2 um) | 0, 0 | match |
| `lowpass_pair` | 14,726 um2 (104.4 x 141.1 um) | 0, 0 | match |
| `core` | 23,908 um2 (104.4 x 229.0 um) | 0, 0 | match |

CI judges DRC, LVS and extraction of the two leaves and the stacked `core`, which
`signoff/core.toml` lists, in the run above. The core is about six times the 60 x 70 um
that the plan estimated; the diffuser strip (81 um) and the metal 2 track rows set its
size. The capacitance from `iopl` to VDD-domain nets is 0.42 fF in the extracted
low-pass pair (row `iopl_coupling`, limit 1 fF).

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
time, then a table of the events, and writes its plot to `build/typ/typ_waves.png`
(`make plots` copies it into `doc/`). All five blocks are schematics here. On commit
c1f7470 it took 7 minutes on one core of this machine, with other simulations sharing
it, and printed:

| interval | events | first event after the step |
|---|---|---|
| steady light, 5 to 15 ms | 0 | |
| +30% step at 15 ms | 2 | 0.41 ms |
| -23% step at 25 ms | 2 | 0.60 ms |
| -30% step at 35 ms | 3 | 0.59 ms |
| +43% step at 45 ms | 3 | 0.37 ms |
| 20% chirp, 20 Hz to 1 kHz, 55 to 95 ms | 67 | |

![Channel waveforms at typical](doc/typ_waves.png)

`.ci/run` installs what it needs, builds the controller and the core's GDS, runs the
project's own tests, runs `signoff run` on `signoff/core.toml` and `signoff/ovaret.toml`,
prints the pending list, and ends with its wall time and its core-seconds: the user and
system CPU time of every process that it ran. The run that made the table above took
2,134 s of wall time and 11,576 core-seconds on this 8-core machine with an empty
HOME. That is about 96 minutes of a 2-core machine's time, within the 100 minutes
(12,000 core-seconds) that CI is kept to so that it ends within 120 minutes there; each
run is slower with eight sharing the machine than it is alone (design notes, "CI time
on a smaller machine"). The 51 `step30` runs, the 10 MHz channel runs of `events10m`,
the ripple runs, the model bench and the `power` bench take most of it.

| target | what it does |
|---|---|
| `make build` | compiles the handshake controller for ngspice with `vlnggen` into `build/`, and writes its standard-cell netlist for the `power` bench |
| `make typ` | the whole channel at typical, with its progress, a results table and a plot in `build/typ/` |
| `make plots` | `make typ` and `make layout_figure`, then the typical run's plot copied into `doc/` |
| `make check` | the project's own tests, without the sign-off |
| `make corners` | every bench at tt, slow and fast, with the mismatch runs |
| `make test` | the project's tests and the whole sign-off |
| `make gds` | draws the core in Magic (`layout/core.tcl`) into `build/layout/` |
| `make layout` | the same, then DRC, LVS and extraction of both leaves and the core with `signoff/core.toml` |
| `make layout_figure` | the GDS, then `doc/core_layout.png` (flattened in Magic, plotted with gnuplot by `scripts/core_figure.tcl`) |
| `make model` | the `model` bench at tt into `build/model/`, then the model's records: latency from 20% to 40% contrast and a 4 s chirp (`scripts/model_records.tcl`) |
| `make aer` | the controller's self-checking bench, its Icarus reset test and its OpenROAD flow |
| `make datasheet` | the datasheet's curves, from `build/signoff/ovaret/spec` (after `make test` or `make corners`) and `build/model/records` (after `make model`) |
| `make tables` | the characteristics table of `build/signoff/ovaret/spec`, written into this file and the datasheet |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file: `photoreceptor`, `highpass`, `lowpass_pair`, `rectifier`, `neuron`, and the levels `core` and `channel` |
| `rtl/` | `aer_handshake.sv`, the controller with the kit's clock gate, and `aer_cosim.sv`, its d_cosim wrapper |
| `model/` | `ovaret_channel.sv`, the real-number model; `characterise.tcl` and `fit.tcl`, which fit its parameters from the block decks in `model/decks/`; `model.tcl`, which runs it in Icarus |
| `benches/` | the ngspice benches named after the figures they print, their shared fixtures, and the controller's SystemVerilog benches |
| `flow/` | the OpenROAD flow's configuration for `aer_handshake` |
| `layout/` | `core.tcl`, the Magic script that draws the core |
| `scripts/` | Tcl: the ripple figure, the open-loop gain bench, the cross-capacitance bench, the crossings, the typical run, the power bench and the controller's standard-cell netlist, the model bench and records, the controller's bench, reset test and flow, the characteristics table, the datasheet's curves and the plot of the drawn core |
| `signoff/` | the two configurations (`ovaret.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | Tcl tests of the project's own measurements; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the datasheet, design notes, the design review and plots |

## Bench currents

Biases are bench currents into diode-connected devices. Sunk currents come down through
the channel's own diodes and sourced ones start on the channel's supply branch, so the
power figure counts them all. The datasheet lists each with the pin that takes it.
