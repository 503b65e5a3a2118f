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

## Results

The filter core (`highpass` and `lowpass_pair`) is drawn in Magic, and every row below
that involves it is simulated on its extracted netlist (capacitance only), with the
photoreceptor, rectifier and neuron as schematics with junction areas and estimated
wire loads. Mismatch figures use the kit's `tt_mm` section with seeds 1 to 16. The
corners are tt (1.8 V, 25 C), slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C). Every
figure comes from the sign-off run of CI on a clean clone (`signoff run
signoff/ovaret.toml` and `signoff run signoff/core.toml`) on commit 78a3d43. Later
commits changed comments, documents, the pending list and the `events10m` deck
(described below the table). The run's report (`build/signoff/ovaret/report.json`)
holds every figure of every run.

| figure | limit | tt | slow | fast | 16 mismatch samples a corner |
|---|---|---|---|---|---|
| first spike after a 20% step at 1 nA | at most 2 ms | 0.56 ms | | | |
| spikes in 10 ms of steady light at 1 nA | 0 | 0 | 0 | 0 | 0 in all 48 |
| first spike after a 30% step | at most 5 ms | 0.47 ms | 0.48 ms | 0.49 ms | 0.40 to 0.58 ms |
| membrane view's peak over its value at the first spike, 30% step (project row) | at least 1.3 | 1.55 | 1.49 | 1.59 | 1.32 to 1.84 |
| the same for a 20% step (project row) | at least 1.25 | 1.29 | | | |
| centre band-pass peak, extracted core in the channel | 180 to 420 Hz | 335 Hz | 335 Hz | 299 Hz | |
| centre band-pass peak, extracted core alone (`core_ac`) | 180 to 420 Hz | 335 Hz | 335 Hz | 299 Hz | |
| rectified step peak, largest over smallest, 100 pA to 10 nA | at most 2 | 1.26 | 1.40 | 1.27 | |
| ripple at 1 kHz over 1% contrast, extracted core | at most 1 (stretch 0.25) | 0.23 | 0.17 | 0.14 | |
| ripple at 100 kHz over 1% contrast, extracted core | at most 1 (stretch 0.25) | 0.37 | 0.37 | **1.56, unmet** | |
| centre-minus-surround offset, extracted core | sigma at most 3% | -0.15% | -0.15% | -0.84% | sigma 1.82% at tt |
| quiescent power | at most 150 nW (stretch 75) | 35.0 nW | | | |
| photoreceptor phase margin, 100 pA to 10 nA | at least 45 deg | 57.9 deg | 57.2 deg | 58.6 deg | |
| photoreceptor bandwidth at 100 pA (project row) | at least 2 kHz | 2.44 kHz | 2.72 kHz | 2.44 kHz | |
| low-pass pair's centre current for a 20 mV supply rise (project row) | at most 0.05% | 0.011% | 0.018% | 0.010% | |
| highpass output for a 20 mV supply rise, worst of 100 pA to 10 nA (project row) | at most 0.05% | 0.038% | 0.036% | **0.054%, unmet** | |
| neuron alone, late spikes and 10 MHz against 100 kHz count (project rows) | 0 and at most 1 | 0, 0 | 0, 0 | 0, 0 | |
| `iopl` to VDD-domain nets, extracted (project row) | at most 1 fF | 0.42 fF | | | |

Every other project row (the loop margins of the highpass, low-pass pair, rectifier and
neuron followers, the bias headroom and the core's mean offset) is met at every corner.
The two rows marked unmet are on the pending list with what is known of their cause.
The three rows of the channel at 10 MHz (`events10m`) gave no value in that run: the
deck, which then had two neighbour pixels, had not finished after its 30 minutes. It
now leaves the neighbours out and may take 60 minutes. Run alone on an idle machine
(`signoff sim signoff/ovaret.toml events10m --corner tt`) it took 1,005 s and met all
three rows: one request per spike, no late spike, and 2 spikes at both clocks.

The stretch rows (ripple at 0.25 of a 1% contrast, power at 75 nW) gate nothing; the
table shows where they are met. The real-number model, the logic's bench, reset test and
flow, and the planted faults in the model and the logic are not built yet;
`signoff/pending` lists each of them.

### Planted faults

Each fault is a patch that the sign-off applies to a copy of the project; it must turn a
passing item into a failing one.

| fault | slip | caught by |
|---|---|---|
| `rectifier_long_input_pair` | the rectifier's input pair drawn at L = 2 um instead of 0.2 um | `rect_stability` (32.8 deg at tt and -100 pA in a run of the patched copy) |
| `state_cap_to_vss` | the centre state capacitor's metal 3 plate wired to `vss` in `layout/core.tcl` | LVS of `lowpass_pair` |

### Drawn core

`layout/core.tcl` draws both leaves from the kit's device generators with explicit
wires and stacks them as `core`. The centre and surround output devices and the
subtracting mirror are two-dimensional common-centroid arrays with dummies, the
translinear pairs are interdigitated, the diffusers form one strip of shared
diffusions, and every MIM has its metal 3 plate on its own rail and sits over devices
of that rail's domain.

| cell | area | DRC (Magic, KLayout) | LVS |
|---|---|---|---|
| `highpass` | 7,533 um2 | 0, 0 | match |
| `lowpass_pair` | 13,389 um2 | 0, 0 | match |
| `core` | 21,308 um2 (104.4 x 204.1 um) | 0, 0 (once, outside CI) | match (once, outside CI) |

CI judges DRC and LVS on the two leaves, which `signoff/core.toml` lists; the stacked
`core` was checked once with a configuration that lists it alone. The core is about
five times the 60 x 70 um that the plan estimated; the diffuser strip
(81 um) and the metal 2 track rows set its size. The capacitance from `iopl` to
VDD-domain nets is 0.42 fF in the extracted low-pass pair (row `iopl_coupling`).

![Drawn core](doc/core_layout.png)

## Running it

You need the tools of the `chip` machine: ngspice 45 with XSPICE and `vlnggen`,
Verilator, Tcl 8.6 with tcllib, and the SKY130 kit in `$PDK_ROOT`. The project also needs
`signoff`, the sign-off command installed on the machine. It judges every bench, corner
and mismatch sample against the specification's locked rows. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.

On a fresh machine, these two commands run the channel at typical and pass the tests:

```
bash .ci/install && make typ
bash .ci/run
```

`make typ` runs the whole channel at tt for 95 ms, with contrast steps and a chirp into
the photodiode and spikes out through the handshake, prints a table of the events and
writes `doc/typ_waves.png`. All five blocks are schematics here. It took 30 minutes on
one core while other simulations shared the machine. On this design it printed:

| interval | events | first event after the step |
|---|---|---|
| steady light, 5 to 15 ms | 0 | |
| +30% step at 15 ms | 2 | 0.42 ms |
| -23% step at 25 ms | 2 | 0.61 ms |
| -30% step at 35 ms | 3 | 0.60 ms |
| +43% step at 45 ms | 3 | 0.37 ms |
| 20% chirp, 20 Hz to 1 kHz, 55 to 95 ms | 67 | |

![Channel waveforms at typical](doc/typ_waves.png)

`.ci/run` installs what it needs, builds the controller and the core's GDS, runs the
project's own tests, runs `signoff run` on `signoff/core.toml` and `signoff/ovaret.toml`
and prints the pending list.

| target | what it does |
|---|---|
| `make build` | compiles the handshake controller for ngspice with `vlnggen` into `build/` |
| `make typ` | the whole channel at typical, with a results table and a plot |
| `make corners` | every bench at tt, slow and fast, with the mismatch runs |
| `make test` | the project's tests and the whole sign-off |
| `make gds` | draws the core in Magic (`layout/core.tcl`) into `build/layout/` |
| `make layout` | the same, then DRC, LVS and extraction of both leaves with `signoff/core.toml` |
| `make layout_figure` | the GDS, then `doc/core_layout.png` |
| `make model`, `make aer` | not built yet; each says so and fails |

CI took 79 minutes on this 8-core machine (4,714 s for `.ci/run` on a clean clone with
an empty HOME, while other simulations used two to four of the cores for its first
75 minutes). The step benches on the extracted core take about 8 minutes each with eight
running at once, and the 51 `step30` runs of the three corners dominate. That run
ended `SIGNOFF PASS` for `signoff/core.toml` and `SIGNOFF FAIL` for
`signoff/ovaret.toml`, on the two rows that are now on the pending list and on the
`events10m` time-out described above, so with those listed its verdict is
`SIGNOFF OPEN`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file: `photoreceptor`, `highpass`, `lowpass_pair`, `rectifier`, `neuron`, and the levels `core` and `channel` |
| `rtl/` | `aer_handshake.sv`, the controller, and `aer_cosim.sv`, its d_cosim wrapper |
| `benches/` | the ngspice benches named after the figures they print, and their shared fixtures |
| `layout/` | `core.tcl`, the Magic script that draws the core |
| `scripts/` | Tcl: the ripple figure, the open-loop gain bench, the cross-capacitance bench, the crossings and the typical run; `core_figure.py` draws the layout plot in KLayout |
| `signoff/` | the two configurations (`ovaret.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | Tcl tests of the project's own measurements; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | design notes, the design review and plots |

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
