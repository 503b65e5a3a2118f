* Logarithmic photoreceptor

.subckt photoreceptor pd vlog ibias vdd vss

* load bias
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB ibias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* amplifier
XML vamp ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so 20 mV on its drain moves its current by 0.03%
XMA vamp pd vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, pd at 0.39 V leaves the feedback 0.11 V at ss and 10 nA
XCC vamp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 57 deg of phase margin at 100 pA together with the feedback gate

* feedback, self-cascoded
* A single nfet of any length moves 0.25% to 0.4% for 20 mV on its drain. The
* wide upper device holds the drain of the long pair 0.11 V to 0.16 V above pd
* and takes the vlog swing itself. The pair is one W/L 1/40 device, drawn as
* two because the models stop at L = 20 um.
XMF1 mid vamp pd vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 cas vamp mid vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC vlog vamp cas vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output diode
* Keep it at W/L 10 so that it stays in weak inversion up to 10 nA and the log
* slope holds over the whole light range.
XMO vlog vlog vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends photoreceptor
