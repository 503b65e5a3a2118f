* Leaky integrate-and-fire neuron
.subckt neuron irect spike reset ibtau ibthr vdd vss

* tau current reference, sunk by the bench
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ long diode, 100 pA copies match to a few %
XMtc ntau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ copy of the tau reference
XMtn ntau ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ nMOS reference for the follower sink
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VDD
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS

* input diode, log of the rectified current plus a floor
* The floor of I_thr / 4 keeps the membrane above I_tau / 64, where its follower
* would leave regulation and the filter would slew.
XMin irect irect vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 2/2 matches Mom, so I_mem follows the input
XMf1 irect ibthr f1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ four of Mth in series sink I_thr / 4
XMf2 f1 ibthr f2 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMf3 f2 ibthr f3 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMf4 f3 ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit

* membrane vm = LPF(irect), tau_m = C_m n U_T / I_tau
XMsm sm xm vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ wide: carries the overdrive after a step
XMhm xm vm sm vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ W/L 64: the follower holds down to I_tau / 64
XMkm xm ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ forces I_tau through Mhm
XMlm dm irect sm vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.3 as=9.3 pd=64.6 ps=64.6 $ matches Mhm
XMdm dm dm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ diode of the pull-down mirror
XMmm mm dm vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ matches Mdm
XMns vm resetn mm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ stops the filter during reset
XMpm pm ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ copy of I_tau
XMps vm reset pm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ off during reset
XCxm xm vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation
XCm vm vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ C_m with the gates, tau_m 0.1 ms at 100 pA

* restart the membrane from I_thr / 4 on reset
* A tau cell started from an empty membrane slews and then overshoots, so the
* filter is stopped and its state is held at a quarter of the threshold.
XMri resetn reset vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ L = 1 um: minimum length leaks 20 nA at ff, 70 C
XMrn resetn reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ L = 1 um against leakage
XMel vel vel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same as Mom
XMe1 vel ibthr e1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ four of Mth in series sink I_thr / 4
XMe2 e1 ibthr e2 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMe3 e2 ibthr e3 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMe4 e3 ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XCel vel vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds vel to VDD
XMrs vm resetn vel vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ holds vm at vel during reset

* compare I_mem with I_thr
XMom cmp vm vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ same as the input diode
XMth ibthr ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ threshold diode, 1:1 with the bench current
XMtk cmp ibthr vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ matches Mth
XCth ibthr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF holds the bias to VSS

* latch the comparator once it trips, clear it on reset
XMfs fb ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ I_tau of hysteresis
XMfe cmp spiken fb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ on once spiken falls
XMcr cmp reset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ clears cmp on reset

* starved first stage, 2 nA load
XMsp spiken ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 20 x I_tau, trips cmp at one nMOS Vgs
XMi1 spiken cmp vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ trips at one nMOS Vgs, about 0.35 V

* output inverter
XMop spike spiken vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ L = 1 um against leakage at ff, 70 C
XMon spike spiken vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ L = 1 um against leakage at ff, 70 C
.ends neuron
