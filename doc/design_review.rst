Design review
=============

The plan of the channel was reviewed before any circuit was drawn, from the
specification and the plan alone, by working concrete cases through it. The changes made
while building were reviewed again in the same way, from the specification, the plan and
a description of the changes, by reading and arithmetic. Each finding below was fixed in
the plan or in the circuit, or is marked as open. The last column names the bench, row or
run that covers it. Figures come from ``signoff sim`` runs or the sign-off run on the
schematic at tt unless another corner is named.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The surround state ``vs`` sits one pMOS Vsg below VDD, so a pMOS diffuser would
       need its gate below VSS at ss, 1.62 V, 0 C. ``vs`` would float, I_S would vanish
       and the neuron would fire under steady light.
     - fatal
     - nMOS diffusers whose gate is an nMOS diode stacked on a pMOS replica of ``vc``,
       decoupled to VDD.
     - ``core_dc`` prints ``vs_minus_vc_mv``; over 16 samples its sigma was 0.62 mV at tt,
       0.78 mV at slow and 0.67 mV at fast (``signoff sim`` at each corner, made before
       the rectifier and front-end changes of cases 19 and 25a); ``steady_spikes`` rows.
   * - 2
     - A threshold set on the centre current alone sits above the 20% response after
       subtraction, so ``latency_20pct`` fails.
     - fatal
     - Threshold set on the subtracted, rectified response; the surround loads ``vc``
       lightly.
     - ``step20`` and ``step30`` print ``peak_ratio``, the membrane peak over the
       threshold; ``latency_30pct_mismatch``.
   * - 3
     - Gate capacitance of the 400 um2 output pair on ``vc`` and ``vs`` was not counted
       in the state capacitors.
     - serious
     - Every gate, junction and wire on a state node counts; the MIM makes up the rest.
     - ``center_ac`` (tt: 355 Hz).
   * - 4
     - Time constants used the nMOS slope; the kit's pMOS has n U_T of 43 to 54 mV at
       W/L 1.
     - serious
     - Translinear pMOS at W/L 5 to 50; tau currents sized from simulation.
     - ``center_ac``.
   * - 5
     - A large loop device loads ``vlog`` and lowers the photoreceptor pole at 100 pA.
     - serious
     - Output diode 4/4, loop device W/L 50 (50/1), ``vlog`` at most 200 fF.
     - ``pr_loop`` prints ``bandwidth_hz`` (2.35 kHz at 100 pA, tt); ``adaptation``.
   * - 6
     - The mean deviation of the rectified output is 0/0 once the steady offset exceeds
       the 1% signal.
     - serious
     - Peak deviation of the output low-passed at 0.1 ms, from 10 to 20 ms.
     - ``tests/ripple_figure.test``; ``ripple_1k``, ``ripple_100k``.
   * - 7
     - The neighbours' DC through the horizontal diffusers was under-counted in the
       offset.
     - serious
     - Horizontal weight at most 0.05 of the vertical per side; bench neighbours are
       cores with their own mismatch.
     - ``core_offset`` (tt, 16 samples: sigma 1.91%).
   * - 8
     - ngspice's default gmin puts about 1 pA of false leakage through each junction on
       ``vs``.
     - serious
     - ``gmin=1e-15`` in the configuration's simulator options.
     - ``[spice] options`` of ``signoff/ovaret.toml``; ``core_dc`` at fast (not run yet).
   * - 9
     - A 1 MHz controller clock makes each channel bench 2 to 7 minutes long.
     - serious
     - Channel benches clock at 100 kHz; the ripple bench has no controller.
     - CI wall time in the README.
   * - 10
     - The power table missed the I_T branch and counted the bench's neighbours.
     - minor
     - The ``power`` bench measures the channel's own supply branch.
     - ``power`` (tt: 34.4 nW).
   * - 11
     - The high-pass needs about 3 tau_h after power-up before its state settles.
     - minor
     - The step benches start from the operating point and hold ``rst_n`` low for 2 ms
       before the 10 ms steady window (case 35). From a dead supply the hold is 50 ms
       (cases 39 and 40).
     - ``step20``, ``step30`` (``state_drift_mv``); ``powerup``.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Each 20 mV supply edge pushes charge into ``iopl`` through the drain capacitance
       of an uncascoded output device; the rectifier turns it into signal at 100 kHz.
     - serious
     - Small pMOS cascodes (1.4/0.4) on both output devices, their gate on the
       VDD-referenced tau bias, so the output drains follow VDD. The subtracting nMOS
       mirror is cascoded too. The capacitance from ``iopl`` to VDD-domain nodes is the
       cascode's drain and overlap, under 1 fF by its size; the drawn core must keep it
       so.
     - ``ripple_100k``; the extracted check of ``iopl``'s capacitance waits for the
       drawn core.
   * - 13
     - At a 10 MHz clock the starved comparator holds ``spike`` high for microseconds
       after ``reset`` rises, and a controller that leaves its refractory count on time
       alone reports one spike twice.
     - serious
     - The controller leaves the refractory state only after 16 clocks and once the
       synchronised spike is low.
     - ``tests/aer_smoke.test`` (at 10 MHz, one handshake for a spike held 5.1 us past
       reset); ``events_per_spike_10mhz``, the channel at 10 MHz.

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The subtracting nMOS mirror moves 1.4% per 100 mV of drain voltage even at
       L = 15 um, so ``iopl`` at 0.7 V against a diode at 0.3 V gave 56 pA of offset.
     - serious
     - Cascoded mirror, 0.04% per 100 mV.
     - ``core_dc``.
   * - 15
     - Horizontal diffusers of W = 0.42 um carried 0.34 of the vertical diffuser's
       current instead of 0.1, and the neighbours set a core offset sigma of 6.9%.
     - serious
     - Each side is two W/L 1/20 devices in series; the translinear devices were
       enlarged to cut the pixel spread. Sigma 1.65% then, 1.91% in the final design.
     - ``core_offset``.
   * - 16
     - The nMOS cascodes of the subtracting mirror shared their gate with the centre
       tau cell's sink bias, so the swing of ``iopl`` moved the tau current and the
       centre peak read 501 Hz.
     - serious
     - A separate cascode bias. The peak moved to 355 Hz.
     - ``center_ac``.
   * - 16a
     - Supply edges at 100 kHz dragged the nodes of the horizontal diffuser chain, which
       had capacitance only to the substrate; the diffusers rectified the transients and
       moved ``vs`` by 0.28 mV, a ripple ratio of 1.86.
     - serious
     - 100 fF of MIM from each chain node and port to VDD. Ratio 0.16 at tt in the
       design at that time.
     - ``ripple_100k``.
   * - 17
     - The plan puts the controller inside ``channel``, but a d_cosim instance in a
       cell netlist cannot name its library, whose path only a bench knows.
     - minor
     - ``channel`` has the analog ports ``pd spike reset sl sr`` and the biases; every
       channel bench places ``aer_cosim`` beside it.
     - every channel bench.
   * - 18
     - The plan wires each neighbour port to the neighbour's surround node, which is
       internal to its core.
     - minor
     - Adjacent pixels abut their ``sr`` and ``sl`` ports, so each link is the two
       horizontal diffusers in series; each is sized at 0.1 of the vertical so that the
       link is 0.05.
     - ``core_offset``, channel benches.

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The rectifier built from two nMOS diodes and a common gate rests ``iopl`` at
       0.11 V at ff, 1.98 V, 70 C, below the compliance of the cascoded surround mirror,
       so negative lobes are lost there (confirmed: 0.08 V in ``adaptation`` at fast).
     - fatal
     - The rectifier holds ``iopl`` with an amplifier against a pMOS-diode reference
       (0.52 to 0.76 V over the corners), with its own loop-gain row.
     - ``rect_stability``; ``adaptation`` and ``ripple`` at fast.
   * - 20
     - The output-pair cascodes on the centre tau bias leave too little drain voltage on
       the output pair, and the small cascodes add offset.
     - serious
     - None needed: the tau bias diode is W/L 1/30. On the extracted core under steady
       1 nA light the output devices keep 173 mV of source-drain voltage at tt, 151 mV at
       slow and 187 mV at fast (6.4 U_T at 0 C), and the offset sigma stays under the
       limit (1.27% at tt).
     - ``core_dc`` prints ``output_headroom_v``, held by the row ``output_pair_headroom``
       (at least 0.12 V, every corner); ``core_offset``.
   * - 21
     - Each tau cell adds uncascoded domain crossings; their drain conductance and the
       capacitance mirrored onto the state nodes turn supply edges into state error.
     - serious
     - Fixed, see case 29: every crossing of the highpass, the low-pass pair and the
       neuron's membrane cell is cascoded.
     - ``ripple_1k``, ``ripple_100k``, ``hp_supply_shift``, ``lp_supply_shift``.
   * - 22
     - At a 10 MHz clock the reset lasts about 2 us, too short to bring the membrane back
       from the threshold, so a step gives a burst of spikes. Each spike is still reported
       once.
     - serious
     - Fixed, see case 27: the neuron holds itself for a refractory time of its own.
     - ``events_per_spike_10mhz``, ``late_spikes_10mhz``, ``clock_independence``.
   * - 23
     - ``vlog`` carries both translinear input devices of the highpass, more than the
       single device the photoreceptor's loop bench loaded it with.
     - minor
     - ``pr_loop`` now loads ``vlog`` with both devices and the wire, returned to VDD.
     - ``pr_stability``, ``bandwidth_hz``.
   * - 24
     - Four 1/20 diffusers in series would weigh 0.025 of the 1/2 vertical diffuser.
     - minor
     - None needed: the simulated ratio of one 1/20 device is 0.2, not 0.1, so a link is
       0.05.
     - plain-deck measurement; ``core_offset``.
   * - 25a
     - The rectified step peak grew with the light level, 2.23 times from 100 pA to 10 nA
       at ff, 70 C, because the 4/4 output diode leaves weak inversion at 10 nA.
     - serious
     - Output diode W/L 10; I_b 200 pA with a W/L 2 ``vt`` diode, so the centre current is
       unchanged; state pair W/L 25. 1.73 at fast.
     - ``adaptation``.
   * - 25
     - The neuron's ``spike`` drove an unloaded bridge.
     - minor
     - 5 fF on ``spike`` in the controller harness; ``reset`` was already driven through
       1 kohm with 5 ns edges.
     - every channel bench.

Review of the first cut
-----------------------

The channel that landed first was reviewed by simulating it with the project's own
benches at the three corners and at ff, 1.62 V, 70 C, with the kit's mismatch at tt and
at the fast corner, and by reading its netlists. Each case below was fixed and the run
that showed the fault was made again on the new design; that run is named in the last
column with its result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - At ff, 1.98 V, 70 C junction leakage on ``vs`` and the diffuser chain, fed
       through the 1 nS vertical diffuser, held ``vs`` 1.22 mV below ``vc``. I_S exceeded
       I_C by 3.35% in every pixel, and with mismatch samples 2, 5, 6, 8, 9, 12 and 16
       fired 29 to 36 times in 10 ms of steady light.
     - fatal
     - The vertical diffuser passes the whole 150 pA diffuser bias (about 6 nS), C_s
       is 5.4 pF so that tau_s stays near 0.9 ms, and the chain shares its
       diffusions. Mean offset at fast -0.67% of I_C on the schematic and -0.84% on the extracted
       core (CI run).
     - ``signoff sim signoff/ovaret.toml step30 --corner fast`` with 16 samples, rerun:
       no spike in 10 ms of steady light in the nominal run or any of the 16 samples,
       first spike 0.44 to 0.58 ms after the step (CI run, extracted core). Rows ``steady_spikes_mismatch`` at every corner and
       ``core_mean_offset``.
   * - 27
     - The neuron alone with the controller at 10 MHz fired 25 times during a 100 pA
       input and went on firing after it; at 100 kHz it fired twice. When ``reset``
       fell, the comparator's first stage still held the hysteresis device on.
     - serious
     - A hold latch, set by ``reset`` and cleared by a refractory timer of the neuron's
       own (about 0.33 ms), pulls the first stage to VDD, clears the comparator, stops
       the membrane filter and ties the membrane to a stiff reset level. Rerun: 2 spikes
       and none late at both clocks, at tt, slow and fast.
     - ``neuron_clock`` rows at every corner; ``late_spikes_10mhz`` and
       ``clock_independence`` (the channel at 10 MHz, tt).
   * - 28
     - A 30% step's membrane view peaked only 0.1% above its value at the first spike
       in sample 8 at slow (3.8% at tt). The effective threshold spread from 49 pA
       (fast) to 70 pA (slow).
     - serious
     - A contrast gain of 2 in the highpass (a third translinear stage squares the
       normalised current), cascoded crossings in the neuron's membrane cell (effective
       threshold 0.74 I_thr within 3% over the corners) and a threshold current of
       90 pA. The step benches now take the membrane view at the neuron's spike edge,
       not at the request that follows two or three clocks later. Rerun of the 16
       samples at every corner: 1.36 to 1.83 at tt,
       1.32 to 1.77 at slow and 1.37 to 1.84 at fast, and 1.29 for the 20% step at tt (CI
       run, extracted core).
     - ``step30_margin``, ``step30_margin_mismatch``, ``step20_margin``.
   * - 29
     - A 20 mV rise of VDD moved I_C by 0.35% at DC. The low-pass pair alone gave
       0.26 to 0.31% over the corners and the highpass 0.055 to 0.067%. The dominant
       crossings were the low-pass pair's follower sink and pull-down, then its tau
       copies (plain decks at tt, recorded in the design notes).
     - serious
     - Cascodes on every crossing of the highpass, the low-pass pair and the neuron's
       membrane cell, with the mirrors' diode sides cascoded too. The low-pass pair
       now moves 0.010 to 0.017% and the highpass at most 0.032%.
       On the extracted core the ripple ratios at 1 kHz are 0.23, 0.17 and 0.14 at tt,
       slow and fast, inside the 0.25 stretch. At 100 kHz they are 0.37, 0.37 and 1.56:
       the fast corner misses the limit of 1 through the diffuser gate's wiring to VSS in
       the drawn low-pass pair, and stays open (CI run; design notes).
     - ``lp_supply_shift``, ``hp_supply_shift``, ``ripple_1k``, ``ripple_100k`` and
       their stretch rows.
   * - 30
     - ``adaptation`` took its peaks with the resting output included, ``core_dc``
       divided by a fixed 1 nA while I_C ranged from 0.92 to 1.06 nA, and
       ``center_ac`` left the neighbour ports open.
     - serious
     - ``adaptation`` takes each peak above its own level before the step, ``core_dc``
       divides by the centre current read through a bench copy of the output device
       and prints it, and ``center_ac`` has its neighbour pixels.
     - the rows themselves.
   * - 31
     - The specification names a common-source amplifier with a pMOS feedback
       transistor sourced from VDD. With one inverting stage that loop is positive
       (``pd`` up, amplifier output down, more current from VDD into ``pd``).
     - minor
     - None needed in the circuit. The feedback device is an nMOS follower, and the
       pMOS sourced from VDD is the W/L 10 output diode (12/1.2 um) that carries the
       photocurrent and sets ``vlog``. At ss, 1.62 V, 0 C and 10 nA the stack reads
       ``pd`` 0.38 V, ``vlog`` 0.79 V and the amplifier output 1.08 V, so the diode has
       0.83 V, the follower stack 0.40 V and the amplifier load 0.54 V. A pMOS feedback
       device from VDD would need a second inverting stage and a second pole inside a
       loop that already needs 0.8 pF of compensation at 100 pA.
     - ``pr_stability``, ``pr_bandwidth``; the datasheet.

Review of the changes after the first cut
-----------------------------------------

The changes above were described as an amendment to the plan and reviewed from the
specification, the plan and that amendment alone, by reading, arithmetic and small
device decks. The review came after the changes were first built, so its fixes were
built on top of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The pMOS cascode bias was a diode stacked under the tau reference. At ss, 1.62 V,
       0 C the bench's sink node sat near VSS (0.05 V in ``core_dc``); a real nMOS sink
       would starve and the tau currents would collapse.
     - fatal
     - A separate long pMOS diode (four 1/20 in series) at 0.5 nA from two nMOS
       copies biases the cascodes, which are W/L 8. The reference port now sits at
       0.61 V at slow.
     - ``bias_sink_headroom`` and ``bias_source_headroom`` (``core_dc``, every corner).
   * - 33
     - A second loop device on ``vlog`` could push its load past 200 fF and the
       photoreceptor below 2 kHz at 100 pA.
     - serious
     - The three pairs keep the first cut's gate area on ``vlog`` (25/0.5 and 35/1.4).
       ``pr_loop`` reads 2.44 kHz at tt, 2.72 kHz at slow and 2.44 kHz at fast at 100 pA
       (``signoff sim`` of ``pr_loop`` at the three corners).
     - ``pr_bandwidth``; ``adaptation``.
   * - 34
     - The neuron's refractory timer, sized for a full-rail swing, might end before
       the controller's reset at 100 kHz.
     - minor
     - None needed: the timer was measured, not computed (about 0.33 ms at tt), and the
       spike counts at 10 MHz and 100 kHz agree at every corner.
     - ``neuron_clock`` rows.
   * - 35
     - With ``rst_n`` low for 2 ms, a state left off its steady level by a failed
       operating point would read as a contrast step.
     - minor
     - The step benches fail when the highpass state moves more than 1 mV between the
       release of ``rst_n`` and the step.
     - ``step20``, ``step30`` (``state_drift_mv``).
   * - 36
     - The squaring stage's follower is a loop of its own.
     - minor
     - Already covered.
     - ``hp_square_stability``.

Faults found in the sign-off of the extracted core
--------------------------------------------------

The first sign-off run with both leaves simulated from their extracted layouts showed
two faults. Each fix was proven by rerunning the bench that showed the fault on the new
layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - ``ripple`` at fast with the extracted core: 100 kHz ripple reads 1.56 of a 1%
       contrast. The diffuser gate ``ibdiff`` had 34.5 fF of wiring to VSS-domain nets
       against 130 fF of MIM to VDD, so each supply edge moved the gate against the
       diffusers' sources.
     - fatal
     - ``XCdd`` is now a 30 x 17 um MIM (about 1 pF) under the diffuser chain, its VDD
       plate over the gate track. The rerun of ``ripple`` at fast reads 0.60.
     - ``ripple_100k`` (every corner, extracted core).
   * - 38
     - ``hp_supply`` at fast and 10 nA on the extracted highpass: 0.054% against the
       0.05% rule. The L = 0.5 um pMOS cascodes left their pair devices 61 mV of
       drain-source voltage at bright light, and their DIBL moved that voltage with VDD.
     - serious
     - The cascode bias diode runs at 1 nA from four nMOS copies (case 32 had 0.5 nA
       from two), which lowers ``pcas`` by 46 mV at fast. The rerun reads 0.014% at fast,
       0.011% at tt and at slow.
     - ``hp_supply_shift`` (every corner, 100 pA to 10 nA).

Review of the signed-off channel
--------------------------------

The channel that ended ``SIGNOFF PASS`` on both configurations was reviewed from its
netlists, layout script, benches and documents, with plain ngspice decks from a 0 V
supply and with standard-cell energies from the kit's Liberty. Each case below was fixed
and, where a run showed the fault, that run was made again on the new design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The highpass had a bias state with no current. With VDD and every bias current
       ramped from 0 V in 10 us or 1 ms and every node at 0 V, the channel at 1 nA kept
       ``pcas`` at 1.79 V, ``ntau`` at a few millivolts and ``vt`` 6 mV below VDD at tt
       and at slow, so it never fired; at fast, junction leakage started it after about
       40 ms. The tau copy's cascode took its gate from ``pcas``, whose sink is biased
       from the ``ntau`` and ``ncas`` that the cascode feeds, and ``XCpb`` lifts ``pcas``
       with the supply.
     - fatal
     - The cascode takes its gate from the tau reference, as in the low-pass pair (two
       fingers of W/L 8, 0.16 to 0.20 V left on the copy). No bias of the channel then
       feeds itself; the other blocks were checked by reading every bias network
       (design notes, "Highpass bias that rested with no current").
     - The plain decks of the failing case, rerun: ``vt`` within 1 mV in 14 to 22 ms at
       every corner with both ramps. Rows ``powerup_highpass_current``,
       ``powerup_settling``, ``powerup_surround_settling``, ``powerup_steady_spikes``
       and ``powerup_latency`` at every corner (``powerup``, extracted core); a highpass
       without current fails the first and leaves the others with no value. The planted
       fault ``highpass_cascode_on_pcas`` puts the cascode back on ``pcas`` in the
       drawn highpass; ``vt`` then sits 0.036 V below VDD at the release at tt and
       0.022 V at slow, and only leakage starts it at fast (0.565 V), in the CI run
       on commit c1f7470.
   * - 40
     - The datasheet asked for ``rst_n`` low for 2 ms after power-up, but from a dead
       supply the 50 pA tau reference of the highpass slews about 1.4 pF from VDD, and
       the surround's 5.4 pF comes down from VDD through the vertical diffuser at about
       its 150 pA bias.
     - serious
     - The datasheet states a hold of 50 ms from the start of the supply ramp. On the
       extracted core ``vt`` settles within 25 ms and the surround within 44 ms at slow.
     - The ``powerup`` rows above, whose settling limits are the stated hold.
   * - 41
     - The ``power`` row left out the controller, which runs in ``d_cosim`` and draws
       nothing. Its 14 flops take about 47 fJ a clock in the tt Liberty, about 66 nW at
       100 kHz and 6.6 uW at 10 MHz.
     - serious
     - The controller's clock is gated by the kit's ``dlclkp_1``, enabled by ``spike``,
       a spike in the synchroniser, every state but idle and an unfinished reset. The
       ``power`` bench adds the controller's energy per clock from a transient of its
       Yosys netlist as the kit's standard-cell subcircuits at the corner (two steps
       that must agree within 5%) times 100 kHz, and its leakage, to the channel's
       transient power.
     - ``power`` and ``power_stretch``; the bench's controller figures at 100 kHz and
       10 MHz, gated and ungated, on the datasheet. ``aer_bench`` counts spikes that
       arrive while the clock is gated and in the cycle that the gate closes;
       ``aer_flow`` checks that the clock tree is built on the gated clock and reaches
       all 14 flops.
   * - 42
     - CI would not be known to end within 120 minutes on a 2-core machine: its work was
       at least about 8,800 core-seconds, and the power-up and power benches add more.
     - serious
     - ``.ci/run`` prints its wall time and its core-seconds (user and system CPU time of
       every process it ran). The first such run read 12,559 core-seconds, and the run
       on commit c1f7470 12,168 after the changes that follow. The benches'
       clock now starts 100 us before ``rst_n`` is released, after one edge that loads
       the controller's reset values, so the step benches' 2 ms hold and the
       ``powerup`` bench's 50 ms hold cost no clock edges; ``powerup`` takes no mismatch
       samples, and the ``power`` bench halves its step only on the controller run that
       enters the power figure.
     - The README names both figures of the last CI run. At 12,168 core-seconds it is
       still 1.4% over the 12,000 aimed at, with eight runs sharing the machine, where
       each run takes longer than alone (``step30`` at tt: about 96 s in CI, 71 s
       alone).
   * - 43
     - The model's block fits had no tests of their own; a swapped sign on the
       rectifier's rest current in ``fit_neuron`` would move the fitted threshold by
       twice that current unseen.
     - serious
     - Known-answer tests of each of the five fits, with a factor of 2, a swapped sign and
       a missing or garbled input. They found that the start-up reset was counted as a
       0.68 ms refractory hold; only a reset that follows a spike counts now (0.324 ms at
       tt against 0.339 ms before, on the same waveforms).
     - ``tests/model_fit.test``; ``model_threshold``, ``model_agreement``.
   * - 44
     - Documents said what the code does not: ``reset`` falls 18 to 19 clocks after
       ``ack`` falls, not 16; ripple reaches the filters "only as common mode" beside
       ripple rows of 0.14 to 0.60 of a 1% contrast; the 2 ms ``rst_n`` rule and case 11's
       5 ms; the design notes' cascode bias "under the tau reference" and "about five
       times" the planned core; ``step20_margin`` counted among the rows met at every
       corner; and no word on which mismatch models the slow and fast samples use.
     - minor
     - Each corrected from the runs. Mismatch samples at slow and fast switch on the
       kit's mismatch models (``MC_MM_SWITCH=1``, as its ``tt_mm`` section does) over
       that corner's own process parameters.
     - The README, the datasheet and this table.
   * - 45
     - Case 20 stayed open: the output pair's drain voltages at the corners were never
       printed.
     - minor
     - Closed there: on the extracted core the output devices keep 151 to 187 mV over
       the corners.
     - ``output_pair_headroom`` (``core_dc``, every corner).
   * - 46
     - The README kept a diary of CI runs, and its characteristics table was a copy of
       the datasheet's; ``make typ`` rewrote a committed plot.
     - minor
     - ``make tables`` writes the table printed by ``scripts/characteristics.tcl`` from
       one sign-off run into both documents; the README names that run once. ``make typ``
       writes under ``build/``, ``make plots`` refreshes the committed plots, and
       ``make check`` runs the project's tests alone.
     - The README.
   * - 47
     - Every device line of the netlists carried a comment, many of them the same.
     - minor
     - A reason stays beside a device only where its size has one, a shared reason
       stands once above its group, and the scripts open with their title only. The two
       circuit faults were regenerated against the new lines.
     - Review of the netlists.
   * - 48
     - ``powerup`` timed ``vs`` against its level before the step, itself 1.8 mV high;
       the bandwidth row's load is a stand-in; ripple rows assume ideal bias sources.
     - minor
     - ``vs`` read against its operating point; documents narrowed.
     - ``powerup_surround_settling`` (pending).
