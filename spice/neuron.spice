* Leaky integrate-and-fire neuron
.subckt neuron irect spike reset ibtau ibthr vdd vss

* tau current reference, sunk by the bench
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ long diode, so 100 pA copies match to a few %
XMtc ntau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMtn ntau ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* nMOS cascode bias
* The upper diode is drawn as the cascodes and the lower one as Mtn, so every
* cascode source sits at the Vgs of the diode that its mirror copies.
XMbc nb ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMb1 nb nb nb1 vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMb2 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XCnb nb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* pMOS cascode bias
* The upper diode is half of Msm at half its current (Msm carries 2 I_tau), so
* pr1 sits where the follower holds xm. The lower diode is drawn as Mlc, so Mlm
* works at the drain voltage of Mhm.
XMr1 pr1 pr1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMr2 pc pc pr1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMrk pc ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XCpc pc vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input diode, log of the rectified current plus a floor
* Four copies of Mth in series sink a floor of I_thr / 4. It keeps the membrane
* above I_tau / 64, where its follower would leave regulation and the filter
* would slew.
XMin irect irect vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as Mom, so I_mem follows the input
XMfc irect nb f0 vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode, so the floor does not follow VDD
XMf1 f0 ibthr f1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMf2 f1 ibthr f2 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMf3 f2 ibthr f3 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMf4 f3 ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6

* membrane vm = LPF(irect), tau_m = C_m n U_T / I_tau
* Both crossings to the VSS domain are cascoded. Without them the drain of Mlm
* and the copies of I_tau followed VDD, and the threshold moved with the supply.
* The hold switch sits below the cascode. Above it, the switch node fell to VSS
* during hold and took 22 mV off the membrane when it closed again.
XMsm sm xm vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ wide, carries the overdrive after a step
XMhm xm vm sm vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ W/L 64, so the follower holds down to I_tau / 64
XMkc xm nb kc vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMkm kc ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMlm lc irect sm vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.3 as=9.3 pd=64.6 ps=64.6
XMlc dm pc lc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMdm dm dm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMmm mm dm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMmc vm nb mc vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMns mc holdn mm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hold switch
XMpm pm ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMps vm hold pm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCxm xm vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation
XCm vm vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ C_m with the gates, tau_m 0.1 ms at 100 pA

* reset level at I_thr / 4
* Eight diodes drawn as Mom, at 2 I_thr, hold vel firmly, so sharing charge with
* the membrane at each reset moves it little and it settles within the
* refractory time.
XMel1 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel2 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel3 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel4 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel5 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel6 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel7 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMel8 vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMec1 vel nb e1 vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMe1 e1 ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMec2 vel nb e2 vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMe2 e2 ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCel vel vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMrs vm holdn vel vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* compare I_mem with I_thr
XMom cmp vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMth ibthr ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ threshold diode, 1:1 with the bench current
XMtk cmp ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCth ibthr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch the comparator once it trips, clear it during hold
XMfs fb ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ I_tau of hysteresis
XMfe cmp spiken fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMcr cmp hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* starved first stage, 2 nA load
* Hold also pulls spiken to VDD, so the hysteresis device is off whenever the
* comparator is released, however short the reset was.
XMsp spiken ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 20 I_tau
XMi1 spiken cmp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ trips at one nMOS Vgs, about 0.35 V
* Draw Msr and the logic below at L = 1 um, because a minimum-length device
* leaks 20 nA at ff, 70 C.
XMsr spiken holdn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverter
XMop spike spiken vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMon spike spiken vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* refractory timer
* ref charges while spike is high and starts to fall when reset clears the
* comparator. Four copies of I_tau discharge its 72 fF, so the timer lasts
* about 0.33 ms, longer than the controller's reset at 100 kHz. The neuron and
* not the controller's clock then sets the shortest spike interval.
XMbp spikeb spike vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMbn spikeb spike vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMrp ref spikeb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ charges ref in nanoseconds
XMq1 ref ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMq2 ref ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMq3 ref ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMq4 ref ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XCref ref vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMrl refn ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ I_tau load, limits the crowbar
XMrd refn ref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ trips near 0.3 V
XMh1 rh ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ off while ref is high, so no fight with Mrd
XMh2 refn hold rh vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ snaps refn high once hold starts to fall

* hold = reset or (timer running and hold)
* The timer only keeps a hold that reset has started, so a slow comparator
* edge that charges ref cannot clear its own spike before it is reported.
XMri resetn reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMrn resetn reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMga hold resetn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMgb ga refn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMgc hold holdn ga vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMgd hold resetn gd vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMge gd refn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMgf gd holdn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMhp holdn hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMhn holdn hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends neuron
