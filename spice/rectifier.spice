* Absolute-value current rectifier

.subckt rectifier iopl irect ibias vdd vss

* bias reference, bench sinks ibias
* The four reference units take 2 nA, 500 pA each.
XMpb1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpb ibias vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* input level
* Four units in series pass a quarter of a unit, 125 pA, into a pMOS diode to
* VSS. Its spread over the corners is half that of two stacked nMOS diodes.
XMrf1 rf1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrf2 rf2 ibias rf1 vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrf3 rf3 ibias rf2 vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrf4 vref ibias rf3 vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMv vss vss vref vref sky130_fd_pr__pfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCvr vref vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* input amplifier
* Two units make the 1 nA tail. Short channels hold the gain near 10, so iopl
* stays the dominant pole, and keep the load's pole high.
XMt1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa gp iopl tail vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb om vref tail vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMm1 om om vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMm2 gp om vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate shift for the sourcing follower
XMr gn ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 500 pA
XMsf vss gp gn vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L as Mp, so the standing current of the pair tracks the pMOS threshold

* followers on iopl
XMp dn gp iopl vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short pMOS keeps gp above 0.2 V at 300 pA
XMn dp gn iopl vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, for little capacitance on iopl

* negative branch into the output diode
XMdp dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2 keeps the gain error under 5% in mismatch
XMpc dn dp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirror
XMdo dn dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2, because a 0.25 um2 pair spread the gain from 0.4 to 3 in mismatch
XMo oc dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc irect vref oc vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode on vref keeps oc at the diode voltage

.ends
