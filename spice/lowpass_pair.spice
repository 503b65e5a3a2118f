* Centre and surround low-pass pair
.subckt lowpass_pair vt iopl sl sr ibtau ibsur ibdiff vdd vss

* tau current reference, sunk by the bench
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ W/L 1/30 also sets the cascode gates
XMtc tcc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMtk ntau ibtau tcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ W/L 16 on the diode's gate leaves the copy about 0.2 V
XMtn tnc ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMtq ntau ncas tnc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as Mkk, so the sink copies at its own drain voltage
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cascode bias of the subtracting mirror
* The bias is kept off ntau, because the cascode gates couple the iopl swing
* into it.
XMqc qcc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMqk ncas ibtau qcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMqn ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XCqn ncas vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* centre state vc = LPF(vt), E_C
XMsc sc xc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ shunt of the follower, 2 I_tau
XMhc xc vc sc vdd sky130_fd_pr__pfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=161 ps=161 $ W/L 40 keeps sc about 80 mV below VDD
XMkc kcc ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMkk xc ncas kcc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ W/L 8 leaves the sink about 0.15 V
XMlc lcc vt sc vdd sky130_fd_pr__pfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=161 ps=161
XMlk dc ibtau lcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ holds Mlc's drain to VDD
XMdc dcc dc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMdk dc ncas dcc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as Mmk, so Mdc and Mmc see the same drain voltage
XMmc mcc dc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMmk vc ncas mcc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ keeps VDD off the pull-down
XMpc pcc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMpk vc ibtau pcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as Mtk, so the charging copy matches the follower's sink
XCxc xc vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF
XCc vc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ C_c is 3 pF with the output gate and Mhc

* surround replica of vc and diffuser gate
XMrp ibsur ibsur vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=6.4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ output pair density at a quarter of the centre current
XMdd ibdiff ibdiff ibsur vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as Mdv, which then passes up to I_diff
XCrp ibsur vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Decouple ibdiff to VDD, because it tracks vc. The 1 pF outweighs the gate
* wiring's 35 fF or so to nets of the VSS domain, which would otherwise let a
* supply edge move the diffusers' gates against their sources.
XCdd ibdiff vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=17

* diffusers, sharing the vs diffusion
* Junction leakage on vs and the chain flows through the vertical diffuser (Mdv)
* and pulls vs below vc. Its 6 nS holds that near 0.2 mV at 70 C, and the chain
* is drawn as one strip in which neighbouring diffusers share each diffusion.
* Mdv is W/L 2, which puts the gate low enough that the W/L 1/20 horizontals
* pass a quarter of the first cut's weight. Two horizontals in series are 0.1
* of the vertical.
XMdv vc ibdiff vs vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMdl1 sl ibdiff dl vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.145 pd=2.6 ps=1.29
XMdl2 dl ibdiff vs vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMdr1 sr ibdiff dr vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.145 pd=2.6 ps=1.29
XMdr2 dr ibdiff vs vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.145 as=0.145 pd=1.29 ps=1.29

* surround state capacitor
* C_s is 5.4 pF with the output gate, so tau_s is 0.9 ms on the 6 nS diffuser.
* The added 4.4 pF is drawn in three equal parts.
XCs1 vs vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCs2 vs vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCs3 vs vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* hold the diffuser chain to VDD
* Without these the chain nodes see only the substrate, each supply edge drags
* them, and the diffusers rectify the transients into a shift of vs.
XCdl dl vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCdr dr vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsl sl vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCsr sr vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output pair with small cascodes
XMoc nc vc vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129 $ 400 um2 for matching
XMos ns vs vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129
XMkcc iopl ibtau nc vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.4 ad=0.41 as=0.41 pd=3.4 ps=3.4 $ small, keeps iopl off the output drain
XMkcs dmc ibtau ns vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.4 ad=0.41 as=0.41 pd=3.4 ps=3.4

* subtract I_S through a cascoded mirror
* Without its cascodes the mirror gave 1.4 %/100 mV.
XMdm dm dmc vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 300 um2 for matching
XMmm dmo dmc vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMcd dmc ncas dm vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMco iopl ncas dmo vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends lowpass_pair
