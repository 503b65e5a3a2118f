* Absolute-value rectifier
.subckt rectifier iopl irect ibias vdd vss

* replica bias, sunk by the bench
XMbr ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMbc vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ 1/10 of the bench current
XMnr vbn vbn xr vss sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 40 x Mcg
XMrt xr xr xm1 vss sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 40 x the diode stack
XMrb xm1 xm1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
XCbp ibias vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* positive input sinks into a stack of two diodes
XMpt iopl iopl pm1 vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ the stack keeps iopl 0.2 to 0.8 V
XMpb pm1 pm1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMpo po pm1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMpc irect iopl po vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ holds po at pm1

* negative input drawn through a common gate
XMcg dn vbn iopl vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ the standing current is I_ref / 400
XMdn dn dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMcn fn dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ long, drain on a VSS node
XMnt fn fn nm vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMnb nm nm vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMno no nm vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMnc irect fn no vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends rectifier
