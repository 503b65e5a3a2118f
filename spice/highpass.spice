* Highpass T_C
.subckt highpass vlog vt ibtau ibout vdd vss

* tau current reference, sunk by the bench
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ long diode, 50 pA copies match to a few %
XMtc ntau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ copy of the tau reference
XMtn ntau ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ nMOS reference for the follower sink
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias against edges
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS

* output bias I_b, sourced by the bench
XMbn ibout ibout vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ long, the sink crosses into the VDD domain
XCbn ibout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS

* low-pass state vh = LPF(vlog), tau_h = C_h n U_T / I_tau
XMsa sa xa vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ shunt of the follower, 2 I_tau
XMha xa vh sa vdd sky130_fd_pr__pfet_01v8 W=25 L=1 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ W/L 25 keeps sa 40 mV below VDD at 100 pA light
XMka xa ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ forces I_tau through Mha
XMla da vlog sa vdd sky130_fd_pr__pfet_01v8 W=25 L=1 ad=7.25 as=7.25 pd=50.6 ps=50.6 $ matches Mha, carries I_tau Iph / I_h
XMda da da vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ diode of the pull-down mirror
XMma vh da vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ long, drain on a VDD node
XMpa vh ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ charges vh with I_tau
XCxa xa vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF
XCh vh vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ C_h with the gates of Mha and Mhb, about 1.35 pF

* normalised output I_T = I_b Iph / I_h
XMsb sb xb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ shunt carries I_b + I_T
XMhb xb vh sb vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=101 ps=101 $ W/L 50 keeps sb 25 to 180 mV below VDD
XMkb xb ibout vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ forces I_b through Mhb
XMlb db vlog sb vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=101 ps=101 $ loop device on vlog, matches Mhb
XCxb xb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF

* return I_T to a VDD diode
XMdb db db vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ diode of the I_T mirror
XMmb vt db vss vss sky130_fd_pr__nfet_01v8 W=2 L=10 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ long, drain on vt
XMvt vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2 $ W/L 2 at 200 pA is the output pair's density at 1 nA, so I_C is 5 I_T
.ends highpass
