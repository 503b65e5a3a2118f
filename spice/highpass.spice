* Highpass T_C
.subckt highpass vlog vt ibtau ibout vdd vss

* tau current reference, sunk by the bench
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 80 um2, the state's offset counts twice in I_T
XMtc tc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ copy of the tau reference
XMctc ncas pcas tc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ cascode, its source about 0.5 V below VDD
XMnk ncas ncas ntau vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit, so a cascode at 50 pA has its source at ntau
XMtn ntau ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ nMOS reference for the follower sink
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias against edges
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS
XCnk ncas vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the nMOS cascode gates

* pMOS cascode bias
* A long diode at about 1 nA sits 0.93 V below VDD at tt, so the cascodes hold
* their input devices several tenths of a volt below VDD. A diode stacked under
* the reference would do the same but put the bench's sink node below VSS at ss,
* 1.62 V, 0 C. Wide cascodes are avoided, because their drain junctions leak into
* the mirror diodes at 70 C.
XMpb1 pcas pcas pb1 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ four in series are W/L 1/80
XMpb2 pb1 pcas pb2 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMpb3 pb2 pcas pb3 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMpb4 pb3 pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ unit
XMnb1 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 20 times Mtn's W/L, 0.25 nA at tt; only pcas depends on the ratio
XMnb2 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ second unit
XMnb3 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ third unit; 1 nA in all puts pcas low enough that the L=0.5 cascodes leave the pair devices 0.1 V at 10 nA light, fast
XMnb4 nbc ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ fourth unit
XMcnb pcas ncas nbc vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit
XCpb pcas vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the pMOS cascode gates

* output bias I_b, sourced by the bench
XMbn ibout ibout vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ matches the I_b sink
XCbn ibout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS

* low-pass state vh = LPF(vlog), tau_h = C_h n U_T / I_tau
XMsa sa xa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ shunt of the follower, 2 I_tau
XMha xa vh sa vdd sky130_fd_pr__pfet_01v8 W=35 L=1.4 ad=10.15 as=10.15 pd=70.6 ps=70.6 $ W/L 25 in 49 um2, sa stays 35 mV below VDD at 100 pA light
XMka ka ntau vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ forces I_tau through Mha
XMcka xa ncas ka vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit
XMla la vlog sa vdd sky130_fd_pr__pfet_01v8 W=35 L=1.4 ad=10.15 as=10.15 pd=70.6 ps=70.6 $ matches Mha, carries I_tau Iph / I_h
XMcla da pcas la vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ cascode, as Mctc
XMda da da vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ 40 um2, at 80 um2 its pole moved the centre peak to 316 Hz
XMma ma da vss vss sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ matches Mda
XMcma vh ncas ma vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit
XMpa vh ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ charges vh with I_tau
XCxa xa vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF
XCh vh vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C_h with the gates of Mha, Mhb and Mhq

* normalised current I_T1 = I_b Iph / I_h
XMsb sb xb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ shunt carries I_b + I_T1
XMhb xb vh sb vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ W/L 50 in 12.5 um2, so vlog carries no more gate than before
XMkb kb ibout vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ forces I_b through Mhb
XMckb xb ncas kb vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit
XMlb lb vlog sb vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ matches Mhb
XMclb db pcas lb vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ cascode, as Mctc
XCxb xb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF

* squared output I_T = I_T1 Iph / I_h = I_b (Iph / I_h)^2
XMdb db db vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ diode of the I_T1 mirror
XMsq sq xq vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ shunt carries I_T1 + I_T
XMhq xq vh sq vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ as Mhb
XMkq kq db vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ forces I_T1 through Mhq
XMckq xq ncas kq vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit
XMlq lq vlog sq vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ as Mhb
XMclq dq pcas lq vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ cascode, as Mctc
XCxq xq vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF

* return I_T to a VDD diode
XMdq dq dq vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ diode of the I_T mirror
XMmq mq dq vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ matches Mdq
XMcmq vt ncas mq vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ cascode unit
XMvt vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2 $ W/L 2 at 200 pA is the output pair's density at 1 nA, so I_C is 5 I_T
.ends highpass
