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

Every figure below is from the transistor schematic, simulated in ngspice with the kit's
models. Mismatch figures use the kit's `tt_mm` section with seeds 1 to 16. Nothing has
been extracted yet, so the rows that the specification sets on the extracted core
(centre peak, ripple and offset) are shown on the schematic and stay open in
`signoff/pending` until the core is drawn. The sign-off report
(`build/signoff/ovaret/report.json`) holds every figure of every run.

| figure | limit | tt, schematic | worst corner, schematic |
|---|---|---|---|
| first spike after a 20% step at 1 nA | at most 2 ms | 0.53 ms | (typical only) |
| spikes in 10 ms of steady light at 1 nA | 0 | 0 | 0 |
| first spike after a 30% step | at most 5 ms | 0.45 ms | 0.46 ms (slow) |
| first spike after a 30% step, 16 mismatch samples | at most 5 ms | 0.35 to 0.57 ms | |
| centre band-pass peak | 180 to 420 Hz | 355 Hz | 316 Hz (fast) |
| rectified step peak, largest over smallest, 100 pA to 10 nA | at most 2 | 1.44 | 1.73 (fast) |
| ripple at 1 kHz over 1% contrast | at most 1 (stretch 0.25) | 0.60 | 0.67 (fast) |
| ripple at 100 kHz over 1% contrast | at most 1 (stretch 0.25) | 0.15 | 0.56 (fast) |
| centre-minus-surround offset sigma, 16 samples | at most 3% | 1.91% | |
| quiescent power | at most 150 nW (stretch 75) | 34.4 nW | (typical only) |
| photoreceptor phase margin, 100 pA to 10 nA | at least 45 deg | 57.9 deg | 57.2 deg (slow) |
| photoreceptor bandwidth at 100 pA | at least 2 kHz (plan) | 2.35 kHz | |

The tt and corner figures come from one `signoff run signoff/ovaret.toml` on a clean
clone (the CI command). The corners are tt (1.8 V, 25 C), slow (ss, 1.62 V, 0 C) and fast
(ff, 1.98 V, 70 C). The stretch limits of the ripple rows are met at tt only for 100 kHz
and are printed as unmet elsewhere; they gate nothing.

The model's agreement, the logic's bench, reset test and flow, the drawn core and the
planted faults are not built yet. `signoff/pending` lists each with its reason, together
with the review cases that are still open.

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
writes `doc/typ_waves.png`. It takes about 11 minutes on one core. On this design it
printed:

| interval | events | first event after the step |
|---|---|---|
| steady light, 5 to 15 ms | 0 | |
| +30% step at 15 ms | 2 | 0.44 ms |
| -23% step at 25 ms | 3 | 0.56 ms |
| -30% step at 35 ms | 3 | 0.56 ms |
| +43% step at 45 ms | 3 | 0.40 ms |
| 20% chirp, 20 Hz to 1 kHz, 55 to 95 ms | 83 | |

![Channel waveforms at typical](doc/typ_waves.png) `.ci/run` installs what it needs, builds the controller,
runs the project's own tests, runs `signoff run` on `signoff/ovaret.toml` and prints the
pending list.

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
