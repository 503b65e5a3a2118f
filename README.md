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
signoff/ovaret.toml` and `signoff run signoff/core.toml`, on commit {{COMMIT}}); its report
(`build/signoff/ovaret/report.json`) holds every figure of every run.

{{TABLE}}

The stretch rows (ripple at 0.25 of a 1% contrast, power at 75 nW) gate nothing; the
table shows where they are met. The real-number model, the logic's bench, reset test and
flow, and the planted faults in the model and the logic are not built yet;
`signoff/pending` lists each of them.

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
| `make layout` | draws the core in Magic (`layout/core.tcl`) into `build/layout/` and runs DRC, LVS and extraction on both leaves with `signoff/core.toml` |
| `make layout_figure` | the same, then `doc/core_layout.png` |
| `make model`, `make aer` | not built yet; each says so and fails |

CI takes about 17 minutes on an 8-core machine: 1,039 s for `.ci/run` on a clean clone
with an empty HOME, of which the sign-off's spec check took 1,010 s. Its verdict is
`SIGNOFF OPEN`: every failing item is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file: `photoreceptor`, `highpass`, `lowpass_pair`, `rectifier`, `neuron`, and the levels `core` and `channel` |
| `rtl/` | `aer_handshake.sv`, the controller, and `aer_cosim.sv`, its d_cosim wrapper |
| `benches/` | the ngspice benches named after the figures they print, and their shared fixtures |
| `scripts/` | Tcl: the ripple figure, the open-loop gain bench and the typical run |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | Tcl tests of the project's own measurements; `tests/cases/` holds their inputs |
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
