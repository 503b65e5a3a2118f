* Highpass T_C
.subckt highpass vlog vt ibtau ibout vdd vss

* tau current reference, sunk by the bench
* The tau copies are 80 um2 each, because the state's offset counts twice in I_T.
* Keep the copy's cascode on the reference's gate, never on pcas. The pcas sink
* is biased from ntau, so a cascode on pcas closes a bias loop with a state of
* no current, which a supply ramp selects. The two fingers (W/L 16) leave the
* copy about 0.17 V.
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMtc tc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMctc1 ncas ibtau tc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=0.58 pd=8.6 ps=4.3
XMctc2 ncas ibtau tc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=0.58 pd=8.6 ps=4.3
XMnk ncas ncas ntau vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit, so each cascode at 50 pA has its source at ntau
XMtn ntau ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCnk ncas vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* pMOS cascode bias
* A long diode at 1 nA sits 0.93 V below VDD at tt, so the cascodes hold their
* input devices several tenths of a volt below VDD. A diode stacked under the
* reference would put the bench's sink node below VSS at ss, 1.62 V, 0 C. Wide
* cascodes are avoided, because their drain junctions leak into the mirror
* diodes at 70 C. The four sinks are 20 times Mtn's W/L each; 1 nA in all puts
* pcas low enough that the L = 0.5 um cascodes leave the pair devices 0.1 V at
* 10 nA light, fast.
XMpb1 pcas pcas pb1 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ four in series are W/L 1/80
XMpb2 pb1 pcas pb2 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMpb3 pb2 pcas pb3 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMpb4 pb3 pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMnb1 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMnb2 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMnb3 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMnb4 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMcnb pcas ncas nbc vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCpb pcas vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* output bias I_b, sourced by the bench
XMbn ibout ibout vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ matches the I_b sink
XCbn ibout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* low-pass state vh = LPF(vlog), tau_h = C_h n U_T / I_tau
XMsa sa xa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ shunt of the follower, 2 I_tau
XMha xa vh sa vdd sky130_fd_pr__pfet_01v8 W=35 L=1.4 ad=10.15 as=10.15 pd=70.6 ps=70.6 $ W/L 25 in 49 um2, sa stays 35 mV below VDD at 100 pA light
XMka ka ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMcka xa ncas ka vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMla la vlog sa vdd sky130_fd_pr__pfet_01v8 W=35 L=1.4 ad=10.15 as=10.15 pd=70.6 ps=70.6
XMcla da pcas la vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMda da da vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 40 um2, at 80 um2 its pole moved the centre peak to 316 Hz
XMma ma da vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMcma vh ncas ma vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMpa vh ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6
XCxa xa vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF
XCh vh vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C_h with the gates of Mha, Mhb and Mhq

* normalised current I_T1 = I_b Iph / I_h
XMsb sb xb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ shunt carries I_b + I_T1
XMhb xb vh sb vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ W/L 50 in 12.5 um2 keeps the gate area on vlog
XMkb kb ibout vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMckb xb ncas kb vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMlb lb vlog sb vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6
XMclb db pcas lb vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XCxb xb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* squared output I_T = I_T1 Iph / I_h = I_b (Iph / I_h)^2
XMdb db db vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMsq sq xq vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ shunt carries I_T1 + I_T
XMhq xq vh sq vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6
XMkq kq db vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMckq xq ncas kq vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMlq lq vlog sq vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6
XMclq dq pcas lq vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XCxq xq vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* return I_T to a VDD diode
XMdq dq dq vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMmq mq dq vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMcmq vt ncas mq vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMvt vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2 $ W/L 2 at 200 pA is the output pair's density at 1 nA, so I_C is 5 I_T
.ends highpass
