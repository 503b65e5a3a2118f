# Design notes

Each note records a design failure met while building the first cut of the channel: what
failed, why, and what fixed it. Unless a note says otherwise, the figures come from
ngspice at tt (1.8 V, 25 C) on the schematic, either from plain decks during block design
or from `signoff sim signoff/ovaret.toml BENCH --corner tt`.

## Run time of a step bench

One `step30` run at tt (20 ms of the whole channel with two neighbour pixels and the
controller clocked at 100 kHz) took 194 s and 88,029 time points, with seven other ngspice
runs sharing the 8 cores. A `step20` run took 188 s. This is three times the plan's
budget of one minute. The step rows cost 19 runs (three corners and 16 mismatch
samples), so they take about 8 minutes of CI on 8 cores.

## Bias ports left on internal nets

The first netlists of the highpass and the low-pass pair put their reference diodes on
internal nets named after the bias, while the ports carried other names. The bench
currents then fed nothing, and the operating point gave a `vt` only 0.40 V below VDD.
The reference diodes now sit on the port nets themselves.

## Subthreshold output conductance of the nMOS mirrors

The subtracting nMOS mirror (W/L 20/15) moved 1.4% for each 100 mV of drain voltage. With
`iopl` at 0.7 V and the mirror diode at 0.3 V, I_C - I_S read -56 pA under steady light
with no mismatch. A cascode on each side of the mirror cut this to 0.04% per 100 mV and
the offset to 2 pA. The first cascode bias, shared with the tau cell's nMOS reference,
left the mirror at a drain voltage of 50 mV; cascodes of W/L 40 raised it to 130 mV.

## Highpass state follower at 40 degrees

The follower that holds the source node of the highpass state loop had a phase margin of
38 to 44 degrees over the corners with no compensation. 50 fF of MIM from its shunt gate
to VDD raised it to 85 degrees (`hp_loop_state`).

## Ratios across device geometries

Current ratios between devices of different width or length were far from W/L. A
pMOS copy of W/L 0.42/4.2 under a diode of 4/4 carried 332 pA instead of 20 pA, an nMOS
of 0.42/8.4 carried 0.34 of a 1/2 diffuser instead of 0.1, and a 1/20 nMOS carried 0.2.
Ratios that matter are therefore built from units of one geometry, repeated in series or
in parallel, and every remaining ratio was checked in simulation.

## Neighbour coupling through the horizontal diffusers

With horizontal diffusers of 0.42/8.4, the neighbours' surround nodes pulled `vs` away
from `vc` by 2.8 mV (sigma), and the centre-minus-surround offset sigma over 16 samples
was 6.9%, against 1.3% with the neighbours removed. Each side now has two 1/20 devices in
series (0.1 of the vertical diffuser, so 0.05 for a link of two abutting pixels), and the
translinear devices of the highpass and centre cells were enlarged to cut the spread of
`vc` between pixels. The offset sigma is now 1.65% (`core_dc`, 16 samples).

## Output swing coupled into the centre's tau current

`center_ac` first read a centre peak of 501 Hz, where a bench with an ideal 0.7 V on `iopl`
read 355 Hz. Near zero current the rectifier input is a high-impedance node, so `iopl`
swings with the signal, and the gates of the W/L 40 nMOS cascodes coupled that swing into
the nMOS tau reference that also sets the centre cell's follower current. The cascodes
now have a bias node of their own, and the peak reads 355 Hz.

## Neuron that started from an empty membrane

The first neuron emptied its tau cell by pulling the state to VDD. Restarting from zero
current, the follower of the cell left regulation, the state slewed at the rate the
follower's shunt allowed, and the first spike for a 100 pA input came 0.75 ms after the
step instead of 0.1 ms. Widening the translinear pair sped up the slew but made the state
overshoot, so 40 pA, below the threshold, fired the neuron. The filter is now stopped
during reset and its state held at a quarter of the threshold, and a floor of a quarter
of the threshold is added to the input, so the membrane never falls to where the follower
leaves regulation. The effective threshold on the rectified current is then 58 pA at tt,
67 pA at slow and 49 pA at fast for a bench threshold of 110 pA (slow ramp, plain
decks), and the bench now sets 120 pA.

## Leakage of minimum-length logic devices at ff, 70 C

With minimum-length inverters in the neuron, its supply current at ff, 1.98 V, 70 C was
23 nA with reset high: the output inverter's input sat between the rails, held only by
picoamp currents, and both of its devices leaked about 20 nA. The inverters now use 1 um
devices, and the neuron draws 1.0 nA there.

## Surround shifted by supply edges at 100 kHz

The first ripple run read 0.24 at 1 kHz and 1.86 at 100 kHz. The 100 kHz ripple shifted
`vs` by 0.28 mV against VDD, an I_S error of about 8 pA. Removing the horizontal
diffusers removed the shift, and an ideal VDD-referenced gate for them did not, so the
cause was the diffuser chain's own nodes: the nodes between the series diffusers and the
port nodes had capacitance only to the substrate, each edge dragged them, and the
exponential diffusers rectified the transients. 100 fF of MIM from each chain node to
VDD removed the shift in a plain deck (`vs` within 20 uV of its steady level).

## Rectifier input below the mirror's knee at ff, 70 C

A rectifier without an amplifier, a stack of two nMOS diodes for positive input and an
nMOS common gate for negative input, rested `iopl` at 0.34 V at tt but at 0.11 V at ff,
1.98 V, 70 C, where nMOS diodes at picoamperes drop almost nothing. The cascoded surround
mirror then ran in triode, `iopl` sat at 0.08 V, the negative lobes were lost, and
`adaptation` read 3.2 and the 1% contrast reference in `ripple` only 0.54 pA. A stack of
three diodes still rested at 0.18 V at ff. The rectifier now regulates `iopl` with a
pMOS-input amplifier against a pMOS diode to VSS, which holds it at 0.52 to 0.76 V over
the three corners, and drives a sinking and a sourcing follower. Its loop has a row of
its own (`rect_stability`). The same bench at fast then read ratios of 0.17 and 0.42.

## Rectifier gain spread in mismatch

The first sign-off run of the regulated rectifier failed `steady_spikes_mismatch`: sample
9 fired 23 times under steady light, and over the 16 samples the membrane view of a 30%
step ranged from 66 to 552 pA. The rectifier's output mirrors were 0.5/0.5 and 0.5/2 um,
picked for speed, whose threshold spread moves a picoampere mirror by tens of percent.
They are now 2/8 um on both the nMOS and the pMOS side.

## Step peak grew with the light level

`adaptation` read 2.23 at ff, 1.98 V, 70 C (1.64 at tt). The 4/4 output diode of the
photoreceptor leaves weak inversion towards 10 nA, so its log slope, and with it the
contrast that the highpass sees, grew with the light, while at 70 C the photodiode's
15.7 pA of dark current cut the contrast of a step at 100 pA by 13%. Enlarging the
rectifier's output mirrors moved the figure only to 2.20. The output diode is now W/L 10
(12/1.2 um), which holds its slope from 100 pA to 10 nA. Its lower Vsg left the
highpass source nodes too close to VDD, so I_b fell from 1 nA to 200 pA, the state pair
grew to W/L 25, and the `vt` diode shrank to W/L 2 so that the centre current stays near
1 nA. The figure is now 1.44 at tt, 1.55 at slow and 1.73 at fast. The contrast gain fell
with the slope: the 20% step's membrane view at tt dropped from 136 to 95 pA, and the
first spike came 0.53 ms after the step instead of 0.31 ms.

The lower contrast gain also halved the 1% contrast reference of the ripple rows. In the
sign-off run of that design the ratios were 0.60 at 1 kHz and 0.15 at 100 kHz at tt and
at most 0.67 at fast, still under the limit of 1 but over the stretch goal of 0.25,
where the earlier front end had read 0.18 and 0.08 at tt.

## Events per spike at 10 MHz counted over a window

The first version of `events10m` counted spikes up to 20 us before the end of the run
and requests up to the end, so the two windows did not pair up, and the first sign-off
run read 29 requests for 28 spikes (1.04). Running until the burst was over did not
serve, because at 10 MHz the burst after a 30% step was still going 1.5 ms after the
step. The bench now counts both up to the controller's last return to idle: reset is
high until then and holds the comparator low, so no spike can start without its request
inside the count.

## Supply rise through the highpass crossings

A 20 mV rise of VDD moved I_T by 0.066% at tt and 1 nA (`hp_supply`: 0.055 to 0.067%
over the three corners and 100 pA to 10 nA), above the rule of 0.05% for each crossing.
The share of each crossing was read from operating points of the highpass at 1.80 and
1.82 V (a plain deck with the photoreceptor's output diode on `vlog` at 1 nA), as the
device's drain conductance over its current times its change of drain voltage:

| device | role | share of I_T for +20 mV |
|---|---|---|
| Mkb | nMOS 2/10 sink of the output follower, drain on `xb` | +0.18% |
| Mmb | nMOS 2/10 mirror into `vt` | +0.18% |
| Mka | nMOS 0.5/15 sink of the state follower, drain on `xa` | -0.11% |
| Mma | nMOS 0.5/15 pull-down, drain on `vh` | -0.11% |
| Mtc | pMOS 0.5/15 tau copy into the nMOS reference | -0.09% |
| Mla | pMOS 25/1 state input, drain on the nMOS diode | -0.08% |
| Mlb | pMOS 50/1 output input, drain on the nMOS diode | +0.08% |

The state's crossings move I_T against the output's, so the total was a difference of
two sums near 0.4%, and with the contrast gain of 2 the state's sum would count twice.
Every crossing then got a cascode: pMOS 1/1 devices biased from a second diode under
the tau reference (the `ibtau` port sat one Vsg below `ptau`), and nMOS 1/1 devices
biased from a diode stacked on the nMOS tau reference. Each cascode cuts its device's
share by its own gain of a few hundred, and `hp_supply` read at most 0.0012% over the
corners and light levels. The pMOS cascodes are now biased from a long diode of their
own ("Cascode bias below VSS" and "Highpass supply shift at 10 nA, fast" below), and the
tau copy's cascode from the tau reference ("Highpass bias that rested with no current").

## Contrast gain of 2 loaded the photoreceptor

The first squaring stage repeated the output stage, with a 50/1 pair on `vh` and
`vlog`. A third 50 um2 gate on `vlog` lowered the photoreceptor's bandwidth at 100 pA
from 2.34 kHz to 1.56 kHz (the `pr_loop` deck with a third load device), and a 25/1 pair
still gave 1.87 kHz. The output and squaring pairs are therefore W/L 50 at L = 0.5 um
(12.5 um2 each). Their drain-induced barrier lowering does not matter with cascoded
drains, and the bandwidth at 100 pA is now 2.44 kHz at tt with the `pr_loop` deck's
stand-in load (three pMOS for the highpass inputs). With the drawn highpass itself on
`vlog` it is below the 2 kHz of the `pr_bandwidth` row at tt and fast (the datasheet's
"Photoreceptor" section), and no row of the specification limits it.

## Core offset after the contrast gain of 2

The first circuit with the gain of 2 raised the `core_offset` sigma at tt from 1.91% to
4.26%, above its limit of 3%. The gain doubles the state's offset in I_T, and the
neighbours' spread of `vt` reaches `vs` through the horizontal diffusers. Over 16
samples of `hp_supply` the spread of the load current rose from 12.1% to 17.7%. Enlarging
one group at a time by four in area showed that the state pair Mha and Mla gave two
thirds of the variance, the tau copies a fifth, and the output pairs an eighth. Because
only `vlog`'s gate area is limited, the state pair is now 35/1.4 and the output pairs
25/0.5, so `vlog` carries 74 um2 as before, and the tau copies are 4/20. The pull-down
mirror Mda and Mma stays at 2/20: at 4/20 its gate capacitance put a pole near 300 Hz
into the state loop and moved the `center_ac` peak from 355 Hz to 316 Hz. The spread is
then 16.0% at tt, and the `core_offset` sigma is 2.60% at tt, 2.96% at slow and 2.34% at
fast, against 1.91%, 2.13% and 1.85% before the gain of 2. At slow the spread is 17.2%,
and four times the area cuts it to 14.5% for the state pair and to 14.2% for the two
output pairs, so both carry about the same share there. The margin at slow is thin, and
the next step is either more gate area on `vlog`, at the cost of the photoreceptor's
bandwidth, or less coupling of `vc` between neighbours.

## DC level of I_T

With every pair of the highpass in weak inversion the squared output sits at I_b only
as far as its pairs see equal drain voltages. The cascoded input devices see a
different drain voltage than the follower devices they match (Mla 0.12 V more than Mha
at tt), and at 70 C the drain junctions of the W = 35 um state pair leak about 1.6 pA
into 50 pA branches. I_T at 1 nA is 193 pA at tt and 185 pA at fast, against 205 pA and
206 pA before the gain of 2 (plain-deck operating points), so `vt` sits 3 to 4 mV closer
to VDD and the centre current is lower by 6% at tt and 10% at fast.

## Neuron that fired on its own at 10 MHz

With the controller at 10 MHz and the arbiter answering in 1 us, the first neuron fired
25 times during 0.75 ms of 100 pA input and kept firing after the input had ended, where
the same deck at 100 kHz gave 2 spikes (`neuron_clock` at tt, first neuron). Reset lasted
only 16 clocks (1.6 us). When it fell, `spiken` was still near 0.71 V, so the hysteresis
device was on and its 100 pA plus the 36 pA floor beat the threshold sink. The 50 fF reset
level was also dragged by the 270 fF membrane at every reset and had no time to recover.

The neuron now has its own hold. A timer capacitor (`ref`) charges while `spike` is high
and discharges at 4 I_tau once reset has cleared the comparator, and `hold` stays high
from the rise of `reset` until the timer runs out, about 0.33 ms later. That is longer
than the controller's reset at 100 kHz (about 0.22 ms after its rise), so the neuron, not
the clock, sets the shortest spike interval. During hold, `spiken` is pulled to VDD, the
comparator is cleared and the membrane is held at a reset level of eight diodes at
2 I_thr. `neuron_clock` now gives 2 spikes at both clocks and none after the input, at
tt, slow and fast.

`events10m` could not catch this, because every one of those spikes still got exactly
one request. It now runs the 30% step at 10 MHz and at 100 kHz, prints the spikes from
1.6 to 2.2 ms after the step (`late_spikes_10meg`, which must be 0) and the difference of
the two spike counts (`clock_difference`, at most 1). At tt both clocks give 2 spikes and
none late, with one request a spike. The run took 20.8 minutes of wall time (697,000
time points at 10 MHz, 10,900 at 100 kHz) on a shared machine, so its rows run at tt only
and `neuron_clock` (3.3 minutes) covers the clock at every corner.

## Threshold that followed the supply

For a 120 pA bench threshold the first neuron fired at 65 pA of rectified current at tt,
75 pA at slow, 54 pA at fast and 63 pA at ff, 1.62 V, 70 C (slow ramp, plain decks).
Most of the spread came from Mlm, a W/L 64 device at L = 0.5 um whose current rises about
18% per volt of drain voltage. Its drain sat on an nMOS diode, so it saw 1.3 V at tt
against 0.44 V on its partner Mhm, and the difference grew with VDD. The membrane then
settled 6 to 14 mV below the input, which raised the membrane current by 1.2 to 1.44
times. The nMOS copies of I_tau added 5 to 9%.

Mlm now has a pMOS cascode biased from a replica of the follower, so its drain sits at
the follower's `xm`, and the nMOS mirrors, the floor and the reset level sinks have
cascodes from a two-diode bias. The effective threshold is now 0.74 I_thr within 3% over
the corners, see the table below. The bench threshold is 90 pA, which gives about the
effective threshold of the first neuron at tt (67 pA).

| I_thr (bench) | tt | slow | fast | ff, 1.62 V, 70 C |
|---|---|---|---|---|
| 80 pA | 60.1 pA | 61.3 pA | 58.0 pA | 59.7 pA |
| 90 pA | 67.3 pA | 68.7 pA | 65.0 pA | 66.8 pA |
| 120 pA | 89.1 pA | 90.8 pA | 85.9 pA | 88.1 pA |
| 160 pA | 117.9 pA | 120.1 pA | 113.6 pA | 116.4 pA |
| 200 pA | 146.6 pA | 149.4 pA | 141.3 pA | 144.7 pA |

The effective threshold is the input current at the first spike for a ramp from 0 to
3 I_thr over 20 ms with `reset` low, from a plain deck of the neuron alone.

## Hold switch above the membrane cascode

With the hold switch between `vm` and the cascode of the pull-down mirror, the node below
the switch fell to VSS during hold, and closing the switch took 22 mV off the membrane,
which restarted it at twice the reset level. The switch now sits below the cascode, and
the step on release is about 2 mV.

## Hold started by a slow comparator edge

The first version of the hold logic kept the hold while the timer ran and `spike` was
low. On a slow ramp the comparator's edge was slow enough for the timer to charge before
`spike` was fully high, and the hold then cleared the comparator before its spike was
out. The effective threshold at tt read 74 pA for 90 pA of I_thr instead of 67 pA. The
hold is now a latch that only `reset` can set and the timer clears.

## Points to know about the neuron

- The operating point latches the comparator, so the timer is charged at time zero and
  holds the neuron for about 0.37 ms after power-up, whatever the controller does.
- The timer starts when `reset` clears the comparator, which at 100 kHz is 20 to 30 us
  after the spike (the controller's synchroniser) and at 10 MHz about 0.3 us after it.
  Spike times therefore shift by that much between the clocks, while the counts agree.
- The input node `irect` carries the gate of Mlm (W/L 32/0.5) and settles with a time
  constant near 0.17 ms at the floor current alone, so after the input falls, the
  membrane keeps rising for about 40 us.

## Output cascodes beside the output pair

In the first drawing of the low-pass pair the two output cascodes sat at the start of the
first output-pair row, on that row's 16 um centre line. The `iopl` riser then ran 8.6 um
up through the n-well next to the `nc` riser, and the extracted netlist gave `iopl` 1.12 fF
to `vdd` (the well) and 0.67 fF to `nc`, 2.4 fF to VDD-domain nodes in all against the
limit of 1 fF. The cascodes now have a row of their own with a 1.3 um riser, and the
second cascode is set 1.5 um apart so that no VDD-domain riser runs beside `iopl`. The
sum is now 0.86 fF (`vdd` 0.21, `nc` 0.21, `ibtau` 0.17, `xc` 0.15, `vc` 0.12 fF), read
from `build/signoff/core/netlists/lowpass_pair.spice` after `make layout`.

## Vertical diffuser on its own diffusion

The horizontal diffusers share one diffusion strip (`sl`, `dl`, `vs`, `dr`, `sr`), so the
series pairs share their middle diffusion and `XMdl2` and `XMdr2` share the `vs`
contact. A third device on that `vs` contact would need a T-shaped diffusion. The two
gates beside the contact are only 0.29 um apart, so the branch for the 1 um wide `XMdv`
has to spread them by about 1.7 um, which gives a `vs` diffusion of about 2.2 um2. That is
more junction than the 0.58 um2 of the shared contact plus a separate `XMdv`
contact. `XMdv` is therefore drawn on its own short diffusion (`vc`, `vs`) in the next
row.

## Core redrawn for the revised netlists

Both leaves were redrawn for the cascoded netlists. VSS-domain trunks now stand left
of the rows and VDD-domain trunks right of them, so that a track of one domain never
crosses a trunk of the other. Devices with VSS-domain drains sit at the left end of
their rows and those with VDD-domain drains at the right end, and every track stays
short on the side of its own trunk. Both leaves put their right column at x = 95 um
with `vdd` and `vt` at the same places, so the core stacks the highpass over the
low-pass pair and runs `vss`, `vdd` and `vt` straight between them.

The state nodes leave the sink rows over the substrate only as short pieces of track
(`vs` in the diffuser chain and the surround row, `vc` in both mirror rows, `vh` in the
highpass sink row). Each is covered by metal 3 tied to the `vdd` trunk or by the bottom
plate of a VDD capacitor.

After the highpass's cascode bias and the third surround capacitor were added, the
leaves were drawn again in the same style (the long `pcas` diode is one strip of
shared diffusions on a row of its own).

| cell | area | DRC (Magic, KLayout) | LVS |
|---|---|---|---|
| `highpass` | 7,533 um2 (102.0 x 73.9 um) | 0, 0 | match, 49 devices |
| `lowpass_pair` | 13,389 um2 | 0, 0 | match, 49 devices |
| `core` | 21,308 um2 (104.4 x 204.1 um) | 0, 0 | match (a scratch configuration that lists `core` alone) |

The extracted `iopl` coupling to VDD-domain nets is 0.42 fF (`nc` 0.21, `vdd` 0.15,
`ibtau` 0.06 fF), from `signoff sim signoff/core.toml iopl_coupling --corner tt`. The
centre peak of the extracted core alone (`core_ac`) is 335 Hz at tt and slow and 299 Hz
at fast, from `signoff run signoff/core.toml`.

The core of that redraw was about five times the planned 60 x 70 um; with the
diffuser gate's 1 pF it is now about six times (23,908 um2). The diffuser chain is one
strip of 81 um, which sets the low-pass pair's width, and the mirror and sink rows
carry no capacitor because no VDD plate may cover an `iopl` track.

The diffusions `dl` and `dr` are contacted, because `XCdl` and `XCdr` connect to them.
The schematic first gave them the area of an uncontacted diffusion; it now gives each of
the two devices half of a contacted one (0.145 um2 and 1.29 um).

## Surround pulled below the centre by junction leakage

At ff, 1.98 V, 70 C the first cut's `vs` sat 1.22 mV below `vc` and the core's mean
offset was -3.35% (`signoff sim signoff/ovaret.toml core_dc --corner fast --samples 0`).
Nine n+ diffusions on `vs` and the diffuser chain leak about 0.13 pA each at that corner
(a single W=1 diffusion at 1 V in a plain deck), and the 1 nS vertical diffuser turns
the sum into the offset. Two steps that did not work came first. Raising the diffuser
bias current to 400 pA without raising the replica's current starved the replica diode
(its bench sink took less than the diffuser bias brought in), so the diffuser gate went
to VDD. Making the vertical diffuser four times stronger without more C_s cut tau_s to
0.25 ms, and a 20% step at tt gave no spike at all.

The vertical diffuser now passes the whole diffuser bias, 150 pA through a W/L 2 device
matched to its bias diode, which is about 6 nS. C_s is 5.4 pF (three 27 x 27 um MIMs and
the output gate), so tau_s stays near 0.9 ms. The chain shares its diffusions. The mean
offset at fast is -0.67% of the measured centre current (schematic), and the same run
at tt and slow reads -0.14%. The extra C_s loads `vc` through the diffuser: the 20% step's
membrane view at tt fell by 12% in the first version of this change.

## Low-pass pair against a 20 mV supply rise

A 20 mV rise of VDD moved the low-pass pair's centre current by 0.28% at tt, 0.31% at
slow and 0.26% at fast (`lp_supply`, run on the first cut's netlist). Cascodes were
added crossing by crossing in a plain deck at tt: the input device `Mlc` alone took it
to 0.26%, the follower sink `Mkc` and the pull-down `Mmc` to 0.08%, and the tau copies
`Mtc` and `Mqc` to 0.013%. The output current `iopl` moved by under 0.001% throughout,
because the surround follows the centre at DC. `lp_supply` now reads 0.010 to 0.017%
over the corners.

## Cascodes that moved the centre current

With cascodes only on the output sides of the low-pass pair's mirrors, the centre
current fell from 0.97 to 0.78 nA, because each mirror's two halves then ran at
different drain voltages. Cascoding the diode sides as well (`Mdk`, `Mtq`) and the
charging copy (`Mpk`) brought it back to 0.85 nA. The remaining loss is the input
device `Mlc`, whose drain now sits about 0.2 V below its source while its partner
`Mhc` has about 0.6 V. A cascode on `Mhc` to match them cut the follower's phase margin
to 28 degrees at tt and 19 degrees at fast, so it was left out.

## Neighbour spread after the contrast gain of 2

On the extracted core the offset sigma read 3.18% at tt, 3.67% at slow and 2.65% at
fast over 16 samples (2.46% at slow on the schematic), against the limit of 3%. Read
sample by sample, the offset followed `vs - vc`, and `vs - vc` followed the pixel's
own centre current: the squaring doubles the spread of the highpass output between
pixels (about 17% in current), and the horizontal diffusers pull each surround towards
its neighbours'. The vertical diffuser and its bias diode are now W/L 2 (4/2 um), which
sets the diffuser gate about 60 mV lower for the same current, so the 1/20 horizontal
diffusers pass a quarter of their former weight. The sigma on the schematic is now
1.33% at tt, 1.40% at slow and 1.18% at fast.

## Cascode bias below VSS

The highpass biased its pMOS cascodes from a diode stacked under the tau reference. At
ss, 1.62 V, 0 C that put the reference port, which the bench sinks, at 0.05 V (an ideal
bench source hides it; a real nMOS sink would starve). The cascode gates now come from a
separate long diode (`XMpb1` to `XMpb4`) carrying 0.5 nA at tt from two nMOS copies, and
the port sits at 0.61 V at slow. A first version used W/L 40 and W/L 80 cascodes: at
70 C their drain junctions, in the VDD well, leaked into the nMOS mirror diodes, and the
highpass output fell from 0.86 to 0.58 nA at fast. The cascodes are W/L 8 now, and the
output reads 0.70 to 0.78 nA over the corners and light levels (`hp_supply`).

## Diffuser bias close to VDD

The diffuser gate sits an nMOS Vgs, with body effect, above the replica of `vc`, so at
ff, 1.98 V, 70 C the node that the bench feeds sits only 0.10 to 0.13 V below VDD. The
wider diffusers above lowered it a little. `core_dc` now prints the least headroom of
the sourced and sunk bias ports.

## Detection margin read at the request

With the final front end the 20% step at tt read a peak ratio of 1.09, against the 1.25
that the channel should keep (`step20`, schematic, threshold current 120 pA). The bench
took the membrane view at the first request, which the controller raises two or three
100 kHz clocks (20 to 30 us) after the neuron's spike, while the view is still rising.
Taken at the neuron's own spike edge the same run gives 1.19 on the extracted core.
With the threshold current at 100 pA it read 1.25 and at 90 pA 1.29 (`signoff sim
signoff/ovaret.toml step20 --corner tt --at ithr=...`), so the bench now sets 90 pA, an
effective threshold of 67 pA at tt.

## Crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings that the ranges
allow beyond the sign-off corners (`tclsh scripts/crossings.tcl`, which writes
`build/crossings`): slow and cold is the slow corner itself, fast and hot at low supply
is ff, 1.62 V, 70 C, and the passives against the transistors are ff with high
capacitors and resistors and ss with low ones (the corner's deck rerun with the other
passive models). The drawn leaves ran from their extracted layouts. Every block kept
working and every row that these benches feed was met, so no crossing needed a row of
its own.

| bench | slow, 1.62 V, 0 C | ff, 1.62 V, 70 C | ff, high caps | ss, low caps |
|---|---|---|---|---|
| `pr_loop` phase margin, worst of 100 pA to 10 nA | 57.2 deg | 58.6 deg | 58.3 deg | 57.8 deg |
| `pr_loop` bandwidth at 100 pA, stand-in load | 2.72 kHz | 2.44 kHz | 2.54 kHz | 2.61 kHz |
| `center_ac` centre peak | 335 Hz | 299 Hz | 266 Hz | 376 Hz |
| `core_dc` mean offset | -0.15% | -0.82% | -0.84% | -0.15% |
| `core_dc` bias headroom, sunk and sourced | 0.61, 0.24 V | 0.77, 0.18 V | 1.14, 0.12 V | 0.61, 0.24 V |
| `rect_loop` phase margin, worst | 54.1 deg | 73.2 deg | 74.8 deg | 54.0 deg |
| `neuron_clock` spikes at 10 MHz and 100 kHz, late spikes | 2 and 2, 0 | 2 and 2, 0 | 1 and 1, 0 | 2 and 2, 0 |
| `hp_loop_state`, `hp_loop_out`, `hp_loop_square`, worst | 82.5 deg | 80.2 deg | 81.5 deg | 81.5 deg |
| `lp_loop` phase margin | 71.7 deg | 66.1 deg | 68.1 deg | 70.0 deg |

## Ripple at 100 kHz on the extracted core

The sign-off run on the extracted core read a 100 kHz ripple ratio of 1.56 at fast
(9.2 pA of deviation against 5.9 pA for 1% contrast), and 0.37 at tt and at slow. The
100 kHz case at fast gives 3.8 pA with the core as schematic, 3.6 pA with only the
highpass drawn and 9.0 pA with only the low-pass pair drawn (`signoff sim` of the
ripple deck with one `layout` key removed), so the drawn low-pass pair adds the path.
Adding 200 fF to VSS on the highpass's mirror gates `dq` and `db`, or on both `ncas`
nodes, changed nothing (7.84 pA in each case, a deck with the steady and 100 kHz cases
only). Read from the extracted netlist with `scripts/cross_capacitance.tcl`, the
diffuser gate `ibdiff` carries 34.5 fF of wiring to VSS-domain nets, against its 130 fF
of MIM to VDD, so each supply edge moves the diffusers' gate against their sources and
the exponential diffusers rectify it into a shift of `vs`. In the same deck, 1 pF more
from `ibdiff` to VDD brought the deviation from 7.84 to 3.65 pA.

The fix is a 30 x 17 um MIM (about 1 pF) from `ibdiff` to VDD in place of the 8 x 8 um
one. It hangs under the diffuser chain, where its VDD plate also covers the gate track,
and the right trunk column's n-well got a tap of its own there, because Magic's
`nwell.4` check no longer saw the column's well as tapped once the cell grew downwards.
The low-pass pair grew from 13,389 to 14,726 um2. `signoff sim` of `ripple` at fast on
the new layout reads 0.60 (3.57 pA at 100 kHz against 5.98 pA for 1%
contrast), down from 1.56.

## Highpass supply shift at 10 nA, fast

The extracted highpass moved its output by 0.054% for a 20 mV supply rise at fast and
10 nA, against 0.032% on the schematic. Operating points at both supplies, schematic and
extracted side by side, showed every node following VDD within a few microvolts except
the sources of the pMOS cascodes: `lq` and `lb` followed VDD 85 uV short, because the
L = 0.5 um cascodes lower their Vsg by DIBL when their drain-source voltage grows by
20 mV. At bright light the pair devices under them (`Mlq`, `Mlb`) had only 61 mV of
drain-source voltage in the extracted highpass (72 mV on the schematic, which differs
in how the devices are split into fingers), under 3 U_T, so their current followed that
drain voltage. Longer cascodes (L = 1 or 2 um) made it worse (0.087% and 0.053% on the
schematic), since they raise the cascode's source, and W = 7 gave 0.027%. Doubling the
cascode bias diode's current to 1 nA (four nMOS copies in place of two) lowers `pcas` by
46 mV at fast and gives the pair devices 107 mV; the schematic then reads 0.010% and the
extracted highpass 0.014% at fast, 0.011% at tt and at slow (`signoff sim` of
`hp_supply`, worst of 100 pA to 10 nA). The output at 10 nA also moved closer to the one
at 100 pA (0.649 against 0.680 nA in the load, from 0.574).

## Channel at 10 MHz on the extracted core

With two neighbour pixels and the extracted core, `events10m` had not finished after
the sign-off's 30 minutes in CI, while 51 step runs shared the machine. The deck now
leaves the neighbour pixels out (each port sees 100 fF to VDD, the chain capacitance of
an abutting pixel), because the neighbours' DC has no bearing on how the neuron and the
controller answer a step, and its bench may take 60 minutes. Alone on an idle machine it
took 1,005 s for 696,000 time points at 10 MHz and 10,900 at 100 kHz, with 2 spikes at
each clock, none late, and one request per spike.

## Controller clock that cost the analog solver its time steps

The sign-off run of CI took about an hour, most of it in the 51 `step30` runs, and
`events10m` needed 1,005 s alone. The cause was the bench's clock: a pulse source with
5 ns edges, through 1 kOhm into the 5 fF of the controller's input. A pulse source puts a
breakpoint at each of its four corners in every period, and the solver restarts from a
short step at each one: 5,600 times in a 14 ms step run at 100 kHz, although nothing in
the channel is coupled to the clock. Three replacements were run on `step30` at tt, on
the same commit and a quiet machine:

| clock | wall time | latency | membrane peak over threshold |
|---|---|---|---|
| pulse source, 5 ns edges, 1 kOhm and 5 fF (before) | 251 s | 0.4700 ms | 1.557 |
| digital oscillator straight into the controller | 42 s | 0.4700 ms | 1.546 |
| DAC bridge with 5 ns edges after a digital oscillator | 335 s, then a time step too small at the contrast step | | |
| tanh-shaped 5 ns edges, 1 kOhm and 5 fF | 75 s | 0.4715 ms | 1.546 |

The digital oscillator was the fastest, but it drops the source impedance and the real
edge that a bench's clock must have. The harness now drives the clock with tanh-shaped
edges (about 5 ns from 10% to 90%) through the same 1 kOhm and 5 fF. The smooth edge
sets no breakpoint, so the controller sees each edge at the first time point past its
crossing: at most one step late, which moved the latency by 1.5 us in 470 us. Every
bench and test keeps its largest step under a quarter of the clock period so that no
edge is stepped over; `power` and `typ` now cap it at 2 us, and the idle run of the
controller's smoke test went from 10 us to 2 us steps. With this clock `events10m` took
759 s at tt (227,000 points at 10 MHz), against 1,005 s before, `neuron_clock` 142 s and
`power` 109 s (35.9 nW against 35.2 nW before, with its step now capped), every row still met, so the three rows of `events10m` now run at every
corner.

## Highpass bias that rested with no current

From a dead supply the highpass never started. In plain decks of the photoreceptor,
core, rectifier and neuron (schematic core, neighbour ports on 100 fF to VDD, the
neuron held in reset), with VDD and every bias current ramped from 0 V in 10 us or
1 ms and every node at 0 V, `pcas` stayed at 1.78 V, `ntau` at a few millivolts and
`vt` 6 mV below VDD for the whole 50 ms at tt and at slow. At fast, junction leakage
pulled `pcas` down slowly and `vt` settled only after 41 ms. With the bias currents on
from the start instead of ramping, the result was the same.

The cascode above the tau copy (`XMctc`) took its gate from `pcas`, and the `pcas`
sink is biased from `ntau` and `ncas`, which that cascode feeds. The loop therefore had
a state with no current in it, and `XCpb` lifts `pcas` with the supply, which selects
that state. The cascode now takes its gate from the tau reference, as in the low-pass
pair, and is two fingers of W/L 8 so that the copy keeps 0.16 to 0.20 V over the
corners (0.17 V at tt, extracted core). Nothing in the
bias then depends on itself. The same decks then started at every corner with both
ramps, `vt` settling within 1 mV in 14 to 22 ms, and `hp_supply_shift` still reads at
most 0.014%.

The other blocks were checked for a state with no current by reading every bias
network, and the `powerup` bench confirms each at the three corners. The photoreceptor's
load, the rectifier's tail, input level and gate shift, and every tau copy, cascode bias
and replica of the low-pass pair and the neuron take their gate from a diode fed by a
bench current. The neuron's `pc` diode is fed by a copy of `ntau`, which is fed from
`ibtau` alone. The amplifier loops of the photoreceptor and the rectifier have no state
without current, because their biases are fixed from outside the loop. The neuron's
hold latch is forced by `reset`, which the controller holds high while `rst_n` is low.

A start-up device was also tried on the schematic. A pMOS from `ibtau`, its gate on a
node held at VSS by a MIM capacitor and pulled to VDD by a copy of the tau current,
pulls the reference down at power-up and lets go once the copy runs. Dumping its
current into VSS, `ntau` or `ncas` brought `vt` to within 1 mV in 5 to 13 ms, but the
surround (next note) settles later still, and with the current dumped into `ncas` the
highpass stayed dead at slow with the 10 us ramp. It was not kept.

## Surround still settling at the power-up release

After the highpass was mended, the `powerup` bench timed the surround state `vs` against
its own mean over the last 0.5 ms before the step, and read 25 ms at tt, 44 ms at slow
and 28 ms at fast. That reference was itself about 1.8 mV high. The bench now finds the
operating point under the same light first, with the supply and biases at their final
values, and times `vt` and `vs` against it. On the extracted core, with 100 fF on each
neighbour port, `vs` is then 1.85 mV (tt), 1.93 to 1.95 mV (slow) and 2.01 to 2.02 mV
(fast) above its operating point at the 50 ms release, and more than 1 mV above it at
the step at 60 ms at every corner with either ramp. `vt` comes within 1 mV after 14 to
25 ms, as before.

The capacitors of `vs` and of the diffuser chain return to VDD, so every chain node
starts at VDD. `vs` comes down through the vertical diffuser to within about 2 mV of its
operating point by 30 ms, but the outer chain nodes empty only through the W/L 1/20
horizontal diffusers, at a few picoamperes, and hold `vs` up meanwhile. In a longer run
at tt without the step, the neighbour port `sl` was 239 mV above its operating point at
50 ms and 103 mV at 60 ms, `dl` about 20 mV for the whole time from 30 to 60 ms, and
`vs` came within 1 mV only as the port emptied, 70 ms after the start of the ramp.
The same run at slow and fast put `vs` within 1 mV at 98 and 62 ms. Neither the sign-off
nor a make target runs these longer decks.

No spike follows the release at any corner, and a 30% step 10 ms after it gives its
first spike 0.41 to 0.46 ms later. The hold stays 50 ms, and the surround row
(`powerup_surround_settling`, at most 50 ms) is not met and stands on the pending list.
Settling within the hold would need the chain emptied faster, for example by a start-up
switch across the horizontal diffusers, which is not built.

## CI time on a smaller machine

The first CI run that printed its CPU time took 2,270 s of wall time and 12,559
core-seconds on this 8-core machine, over the 12,000 that would keep it within
100 minutes on 2 cores. By the sum of each run's wall time, the 51 `step30` runs took
4,569 s, the three `events10m` runs 2,722 s, `ripple` 1,414 s, the `power` bench 617 s
(two ngspice runs at a time), `neuron_clock` 555 s, `model` 517 s and `powerup` 377 s.
Three changes cut it:

- The harness starts the clock 100 us before `rst_n` is released, at a low point of the
  clock wave, after one edge that loads the controller's reset values (silicon takes
  them from the `rst_n` level alone). The step benches' first 2 ms then cost no clock
  edges: `step30` at tt took 71 s against 80 s, with the latency 0.4703 against
  0.4700 ms and the membrane peak over threshold 1.548 against 1.546.
- The `power` bench halves its step only on the gated run at 100 kHz, which enters the
  power figure. The other three controller runs had agreed within 0.4% at both steps.
- The fault on the highpass cascode is caught by `powerup_highpass_current`, a row of
  the 10 us ramp alone, so it reruns three runs and not six.

The CI run on commit c1f7470 then took 2,276 s of wall time and 12,168 core-seconds,
still 1.4% over the 12,000 aimed at. Each run is slower while eight share the machine:
the 51 `step30` runs took 4,889 s by the sum of their wall times, about 96 s each, where
one run alone takes 71 s.

## Controller reset one clock later behind its gate

The first CI run with the clock gate failed `neuron_clock` at tt and slow: the bench
found `reset` low between 1 and 10 us at 100 kHz. The two-state cosim model starts with
the gate's latch closed, so its first rising edge is held back and the reset values load
on the second one, a period in. The bench now checks `reset` from 1 us after the second
edge; the spike counts were unchanged at every corner (2 spikes, none late, at both
clocks).

## Dead highpass that voided the power-up runs

The planted cascode fault first left `powerup` failing with an error at tt and slow:
the bench stopped when `vt` sat within 0.2 V of VDD. The sign-off counts a run that
gives no value as an error, not as a failing row, so the fault was not caught. The bench
now prints `vt_below_vdd`, judged by `powerup_highpass_current` (at least 0.2 V), and no
other figure when the highpass is dead, so that row fails and the others have no value.
