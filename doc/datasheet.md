# Ovaret pixel channel

Ovaret is one pixel channel of an event-based vision sensor in SKY130. You connect a
photodiode to it, and it reports changes of contrast as address events: each spike
leaves the channel as a four-phase request and acknowledge handshake with your arbiter.
Inside, the photocurrent is compressed to a log voltage, high-passed in the log domain
with a contrast gain of 2, split into a centre and a delayed surround, subtracted,
rectified and integrated by a leaky integrate-and-fire neuron.

The channel is built for supply immunity. Every state capacitor returns to the source
rail of its own tau cell, the photoreceptor's output is referenced to VDD, and every
device whose current crosses from the VDD domain to the VSS domain is cascoded. A 20 mV
supply square wave therefore moves the rectified output less than a 1% contrast change
does, at 1 kHz and at 100 kHz.

## Block diagram

```
            VDD-referenced log domain (pMOS, caps to VDD)                    VSS-referenced current domain
 photodiode  +--------------+ vlog +-----------+ vt  +------------------+ iopl +-----------+ irect +---------+ spike +-----------+ req
 ----------->| photoreceptor|----->| highpass  |---->| lowpass_pair     |----->| rectifier |------>| neuron  |------>| aer       |---> arbiter
   pd        | nMOS CS amp, |      | I_b (Iph /|     | centre vc,       |      | full-wave |       | LIF,    |<------| handshake |<--- ack
             | nMOS feedback|      | LPF)^2    |     | surround vs via  |      | current   |       | reset   | reset | (clk)     |
             | pMOS 12/1.2  |      |           |     | nMOS diffusers,  |      |           |       |         |       +-----------+
             +--------------+      +-----------+     | I_C - I_S        |      +-----------+       +---------+
                                                     +------------------+
                                   \____________ core (drawn) ____________/
```

| block | what it does |
|---|---|
| `photoreceptor` | holds the photodiode node at one nMOS Vgs and returns the photocurrent from VDD through a pMOS diode, whose gate `vlog` is the log of the light |
| `highpass` | a pMOS tau cell low-passes the photocurrent (tau_h about 1 ms); a translinear loop forms I_T = I_b (I_ph / LPF(I_ph))^2, so every light level gives the same response to the same contrast |
| `lowpass_pair` | the centre tau cell low-passes I_T (tau_c), the surround follows the centre through an nMOS diffuser (tau_s about 0.9 ms) and spreads to the neighbours; an nMOS mirror subtracts, so `iopl` carries I_C - I_S |
| `rectifier` | holds `iopl` at a fixed voltage and steers either sign of its current into one output mirror |
| `neuron` | integrates the rectified current (tau_m about 0.1 ms), fires when it crosses the threshold, and holds its membrane empty while `reset` is high and for about 0.32 ms after |
| `aer_handshake` | synthesisable SystemVerilog controller: synchronises `spike` and `ack`, raises `req` and `reset`, and drops `reset` 18 to 19 clocks after `ack` falls; its clock is gated by the kit's `dlclkp_1` while it waits for a spike |

## Pins

The channel is the subcircuit `channel` in `spice/channel.spice`; the controller is
`aer_handshake` in `rtl/aer_handshake.sv`.

| pin | direction | description |
|---|---|---|
| `pd` | in | photodiode cathode; the photocurrent leaves `pd` towards VSS |
| `spike` | out | neuron output to the controller (full swing) |
| `reset` | in | from the controller; high empties and holds the membrane |
| `sl`, `sr` | inout | surround nodes of the left and right neighbours (leave each on a small capacitor to VDD at an array edge) |
| `ibias_pr`, `ibtau_h`, `ibout`, `ibtau_c`, `ibsur`, `ibdiff`, `ibias_rect`, `ibtau_m`, `ibthr` | in | bias currents, see below |
| `vdd`, `vss` | supply | 1.8 V nominal |
| `clk` | in (controller) | 100 kHz to 10 MHz |
| `rst_n` | in (controller) | low holds `req` low and `reset` high |
| `ack` | in (controller) | arbiter acknowledge, asynchronous |
| `req` | out (controller) | request to the arbiter |

## Bias currents

Each bias is a current into a diode-connected device of the channel. Sunk currents
are drawn out of the pin, sourced ones pushed into it.

The characteristics are simulated with ideal current sources on the bias pins. Each
sunk pin feeds a pMOS diode referenced to VDD and is decoupled to VDD inside the channel
by a MIM capacitor of 72 fF (`ibias_rect`) to 200 fF (`ibias_pr`). Capacitance from a
sunk pin to VSS, such as a long bias line or the output of a VSS-referenced sink,
divides each supply edge onto that diode's gate-source voltage, and 20 mV of ripple can
then move the output more than a 1% contrast does. With the same capacitance from each
of the six sunk pins to VSS, 20 mV at 1 kHz reads 1.00 of a 1% contrast at tt with
500 fF on each pin and 1.95 with 1 pF, against 0.22 with none (a copy of the `ripple`
bench with those capacitors added, which the sign-off does not run). Keep it small
against the pin's own decoupling to VDD.

| pin | block | current | direction | sets |
|---|---|---|---|---|
| `ibias_pr` | photoreceptor | 4 nA | sunk | amplifier current and loop bandwidth |
| `ibtau_h` | highpass | 50 pA | sunk | tau_h |
| `ibout` | highpass | 200 pA | sourced | I_b, the output level |
| `ibtau_c` | lowpass_pair | 380 pA | sunk | tau_c |
| `ibsur` | lowpass_pair | 330 pA | sunk | diffuser gate replica |
| `ibdiff` | lowpass_pair | 150 pA | sourced | diffuser conductance, so tau_s |
| `ibias_rect` | rectifier | 2 nA | sunk | rectifier amplifier |
| `ibtau_m` | neuron | 100 pA | sunk | tau_m |
| `ibthr` | neuron | 90 pA | sourced | threshold; the effective threshold at the rectifier output is about 0.74 of it |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply | 1.62 V | 1.8 V | 1.98 V |
| temperature | 0 C | 25 C | 70 C |
| mean photocurrent | 100 pA | 1 nA | 10 nA |
| controller clock | 100 kHz | | 10 MHz |
| supply ramp from 0 V | | | 1 ms |
| `rst_n` low from the start of the ramp | 50 ms | | |
| supply ripple for the figures below | | 20 mV peak to peak | |

## Using the channel

Hold `rst_n` low for at least 50 ms from the moment VDD starts to rise, and bring VDD
up within 1 ms. The controller then holds `reset` high and the neuron stays empty while
the biases and the highpass state `vt` settle to the light, which takes 14 to 25 ms.

The surround is still settling when `rst_n` rises. Its 5.4 pF and the capacitors of the
diffuser chain start at VDD, and the chain's outer nodes (the neighbour ports `sl` and
`sr`, with whatever the array edge adds) empty only through the W/L 1/20 horizontal
diffusers, at a few picoamperes. Until they have, they hold `vs` above the centre. With
100 fF on each neighbour port, `vs` is 1.85 to 2.02 mV above its operating point at the
release and still more than 1 mV above it at 60 ms at every corner, so the
`powerup_surround_settling` row is not met and stands on the pending list. The offset
lowers the surround current, so the channel carries a larger standing offset than in
steady light until the surround has settled. In the `powerup` runs no spike follows the
release in the 10 ms of steady light, and a 30% step 10 ms after the release gives its
first spike 0.41 to 0.46 ms later. These runs ramp VDD and every bias current from 0 V
in 10 us or 1 ms with every node at 0 V, at every corner (table below).

Each spike gives exactly one request. `req` rises two or three clocks after `spike`,
`reset` rises with it, and `req` falls two or three clocks after `ack` rises. `reset`
falls 18 to 19 clocks after `ack` falls (two clocks through the synchroniser, then 16
counted), and not before the spike has fallen. While the controller waits for a spike,
its clock stops at the gate, and a spike restarts it with no loss. The
neuron keeps its own refractory time of about 0.32 ms, so the shortest spike interval
does not depend on your clock. Your arbiter may answer in the same clock period or many
clock periods later.

The channel answers ON and OFF steps alike, because the rectifier takes the absolute
value of the centre-minus-surround current. A 20% step at 1 nA gives its first request
about 0.5 ms after the step; larger steps answer sooner and give two or three spikes.

## Electrical characteristics

Corners are tt (1.8 V, 25 C), slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C).
Mismatch samples take seeds 1 to 16 of the kit's mismatch models (`MC_MM_SWITCH=1`, as
the kit's `tt_mm` section sets) over each corner's own process parameters. The filter core
is simulated from its extracted layout (capacitance only); the photoreceptor, rectifier
and neuron are schematics with junction areas and estimated wire loads. Each figure
names where it was simulated and the rows of the sign-off that hold it: "channel,
extracted core" is the whole channel with the drawn core's extracted netlist,
"schematic" a block alone, "model and channel" the real-number model against the
transistors, and the controller's rows come from Icarus and from OpenROAD. Min and max
take in every corner, mismatch sample and condition of the rows named; typ is tt without
mismatch, and for the power-up rows the 10 us ramp. Every figure comes from the sign-off
run of CI on a clean clone on commit 9bf6585 (`signoff run signoff/ovaret.toml`, which
ended `SIGNOFF OPEN` with `powerup_surround_settling` failing and on the pending list),
and `make tables` wrote the table from that run's `spec/values.csv` with
`scripts/characteristics.tcl`.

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

The specification also sets stretch goals, which gate nothing. Ripple within 0.25 of a
1% contrast is met at 1 kHz (0.220 at worst) and missed at 100 kHz (0.470 to 0.596
over the corners), and the power is within the 75 nW stretch.

## Supply current

The quiescent power in the table is the channel's own supply current under steady 1 nA
light, every bias current included, plus the controller clocked at 100 kHz. The
controller's share comes from a transient of its standard-cell netlist (`sky130_fd_sc_hd`,
the kit's transistor subcircuits) at the corner: its energy per clock times the clock
rate, plus its leakage. The gated figure at 100 kHz, which enters the quiescent power,
is taken at two time steps that must agree within 5% (0.18% in this run). Its clock tree is not
in that netlist, so the ungated figures are low by the tree's buffers; the gated ones,
whose clock stops at the gate, are not.

| part at tt | 100 kHz | 10 MHz |
|---|---|---|
| channel (analog) | 35.9 nW | 35.9 nW |
| controller, clock gated while it waits (as in use) | 3.1 nW | 274 nW |
| controller, clock running (while it answers a spike) | 33.8 nW | 3,349 nW |
| controller leakage, included above | 0.39 nW | 0.39 nW |
| quiescent power | 39.0 nW | 310 nW |

The controller takes 27.2 fJ per clock gated, which the clock gate itself takes since no
flop's clock moves, and 335 fJ running. At 10 MHz the gated controller
alone takes 274 nW, so the quiescent power there is about twice the specification's
150 nW, which holds at the 100 kHz of the benches. Clock the channel's controller as
slowly as your event rate allows. The figures come from the `power` bench of the same
CI run.

## Typical curves

The centre's response to photocurrent modulation at 1 nA peaks near 300 Hz at every
corner (`center_ac`, channel with the extracted core).

![Centre response](center_response.png)

A 30% step at 1 nA and tt: the rectified current rises after the band-pass's delay, the
membrane view (the rectified current low-passed at the membrane's 0.1 ms) crosses the
threshold, and each spike is answered by one request (`step30`).

![Step response](step_response.png)

First-spike latency against contrast comes from the real-number model, fitted at tt,
because a sweep of 22 steps would take the transistor channel about half an hour. The model
agrees with the transistors on the mean latency of ten steps within the figure given
in the table above.

![Latency against contrast](latency_contrast.png)

A 20% chirp from 2 Hz to 2 kHz over 4 s, also on the model at tt: the channel answers
up to about 5.8 requests a cycle near 180 Hz, from about 90 Hz to 900 Hz, and is silent
below 70 Hz and above 1.1 kHz, where the centre's band-pass leaves a 20% contrast under
the threshold (`make model` on commit c1f7470; no circuit has changed since, and the
model bench of the CI run above printed the same fitted threshold and latencies at tt).
Four seconds of the transistor channel would take hours, so this record is the model's
only.

![Requests per cycle of a chirp](chirp_events.png)

## Noise

The input-referred contrast noise is an estimate from `.noise`, because ngspice's
devices are silent in transient. The `noise` bench takes the channel at 1 nA from the
photocurrent to `iopl`, low-passes it at the membrane's 0.1 ms, and integrates the
device noise from 1 Hz to 100 kHz; the photocurrent's own shot noise (2 q I_ph) is added
through the same transfer. It divides the total by the response to a 1% contrast at
300 Hz.

| corner | response to 1% contrast at `iopl` | device noise | photocurrent shot noise | input-referred contrast noise |
|---|---|---|---|---|
| tt | 9.98 pA | 3.43 pA rms | 0.43 pA rms | 0.35% rms |
| slow | 9.71 pA | 3.16 pA rms | 0.41 pA rms | 0.33% rms |
| fast | 9.89 pA | 3.68 pA rms | 0.43 pA rms | 0.37% rms |

These come from `signoff sim signoff/ovaret.toml noise --corner CORNER` on commit
c1f7470, with the drawn core's extracted netlist; the sign-off does not run this bench,
because no row of the specification limits noise. KLU is off in this bench
(`.options sparse`), because ngspice's KLU solver breaks `.noise`. The device noise is ten
times the shot noise: the channel's own transistors, not the light, set the floor, at
about a third of a 1% contrast. The neuron's threshold (about 65 pA at the rectifier
output) is some twenty times the 3.4 pA rms of device noise at tt, so noise alone should
give no false spike in steady light. The steady-light rows above count none, but on
noiseless transients, so they do not show this.

## Photoreceptor

The photoreceptor is a common-source nMOS amplifier on the photodiode node that drives an
nMOS follower back onto that node, as in the classic adaptive photoreceptor. The pMOS
sourced from VDD is the output diode that carries the returned photocurrent, and its
gate is `vlog`. A pMOS feedback device from VDD driven by a single inverting stage would
close a positive loop. Making it negative would need a second inverting stage and a
second pole inside a loop that already needs 0.8 pF of compensation at 100 pA. The
output diode (W/L 12/1.2) stays in weak inversion up to 10 nA, so the log slope holds
over the light range, and at ss, 1.62 V, 0 C and 10 nA it leaves the follower stack
0.40 V.

The bandwidth row in the table loads `vlog` with the 20 fF wire and three stand-in pMOS
for the highpass inputs, with their sources held at VDD - 0.1 V and their drains at
0.5 V. With the drawn highpass on `vlog` the bandwidth at 100 pA is below 2000 Hz at tt
and fast (1877 Hz at tt, 2071 Hz at slow and 1892 Hz at fast, from a copy of `pr_loop`
with the extracted highpass and its bias currents in place of the stand-ins, which the
sign-off does not run). No row of the specification limits this bandwidth, and the
adaptation and band-pass rows are met with the drawn highpass in the channel.

## Model

`model/ovaret_channel.sv` is a real-number SystemVerilog model of the channel for
system simulation. It runs the same equations as the blocks (the photoreceptor's
light-dependent pole, the normalised high-pass, the centre and surround low-passes and
the surround weight, the subtraction, the absolute value, the leaky integrator with its
threshold and refractory hold) and instantiates the real `aer_handshake`. Its
parameters come from a file (`+params=FILE`). The `model` bench of the sign-off fits
them at each corner from short simulations of each block and compares the model with
the transistor channel on ten steps; `make model` does the same at tt and then runs the
model's records (the latency sweep and the chirp above).

The fitted parameters are effective ones. The photoreceptor's pole at 1 nA (about
0.22 ms) also carries the highpass's lag behind `vt`, the membrane's time constant
(about 0.46 ms) also carries the rectifier's dead zone, and the highpass gain (about 3)
is measured from `vlog` to the normalised current. Use the model for system timing and
event rates, and the transistor benches for margins. At tt it gives a mean first-spike
latency 0.441 ms against 0.486 ms on the transistors; the model is faster at every
corner, by 9.2% at tt, 5.3% at slow and 16.1% at fast, within the 20% of its row
(`model`, same CI run).

## Layout

The filter core (`highpass` and `lowpass_pair`) is drawn in Magic by `layout/core.tcl`
and passes DRC and LVS in `signoff/core.toml`. Every MIM capacitor has its metal 3 plate
on its own rail, and the capacitance from `iopl` to VDD-domain nets is under 1 fF.

| cell | area | DRC (Magic, KLayout) | LVS |
|---|---|---|---|
| `highpass` | 7,461 um2 (102.0 x 73.2 um) | 0, 0 | match |
| `lowpass_pair` | 14,726 um2 (104.4 x 141.1 um) | 0, 0 | match |
| `core` | 23,908 um2 (104.4 x 229.0 um) | 0, 0 | match |

The figures come from `signoff run signoff/core.toml` in the same CI run. The
photoreceptor, rectifier, neuron and controller are not drawn; the controller's
placement and routing on `sky130_fd_sc_hd` is the OpenROAD flow's (`make aer`). The plot
below shows the flattened core's main layers (`make layout_figure`).

![Drawn core](core_layout.png)
