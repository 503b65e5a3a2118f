* Centre and surround low-pass pair
.subckt lowpass_pair vt iopl sl sr ibtau ibsur ibdiff vdd vss

* tau current reference, sunk by the bench
XMtr ibtau ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ W/L 1/30 also sets the cascode gates
XMtc tcc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ copy of the tau reference
XMtk ntau ibtau tcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ W/L 16 on the diode's gate leaves the copy about 0.2 V
XMtn tnc ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ nMOS reference for the follower sink
XMtq ntau ncas tnc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as Mkk, so the sink copies at its own drain voltage
XCtp ibtau vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias against edges
XCtn ntau vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS

* cascode bias of the subtracting mirror
* Kept off ntau, because the cascode gates couple the iopl swing into their bias.
XMqc qcc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ copy of the tau reference
XMqk ncas ibtau qcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as Mtk
XMqn ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ cascode bias diode
XCqn ncas vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the bias to VSS

* centre state vc = LPF(vt), E_C
XMsc sc xc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ shunt of the follower, 2 I_tau
XMhc xc vc sc vdd sky130_fd_pr__pfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=161 ps=161 $ W/L 40 keeps sc about 80 mV below VDD
XMkc kcc ntau vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ forces I_tau through Mhc
XMkk xc ncas kcc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ W/L 8 leaves the sink about 0.15 V
XMlc lcc vt sc vdd sky130_fd_pr__pfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=161 ps=161 $ matches Mhc
XMlk dc ibtau lcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as Mtk, holds Mlc's drain to VDD
XMdc dcc dc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ diode of the pull-down mirror
XMdk dc ncas dcc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as Mmk, so Mdc and Mmc see the same drain voltage
XMmc mcc dc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ matches Mdc
XMmk vc ncas mcc vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ as Mkk, keeps VDD off the pull-down
XMpc pcc ibtau vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ charges vc with I_tau
XMpk vc ibtau pcc vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ as Mtk, so the charging copy matches the follower's sink
XCxc xc vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ follower compensation, 50 fF
XCc vc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ C_c is 3 pF with the output gate and Mhc

* surround replica of vc and diffuser gate
XMrp ibsur ibsur vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=6.4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ output pair density at a quarter of the centre current
XMdd ibdiff ibdiff ibsur vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ matches the vertical diffuser, which then passes up to I_diff
XCrp ibsur vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the replica to VDD
XCdd ibdiff vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=17 $ tracks vc, so decoupled to VDD; 1 pF outweighs the gate wiring's ~35 fF to VSS-domain nets, which otherwise lets a supply edge move the diffusers' gate against their sources

* diffusers, sharing the vs diffusion
* Junction leakage on vs and the chain flows through the vertical diffuser and
* pulls vs below vc. Its 6 nS holds that near 0.2 mV at 70 C, and the chain is
* drawn as one strip in which neighbouring diffusers share each diffusion.
XMdv vc ibdiff vs vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ vertical, 6 nS against the leakage; W/L 2 puts the gate low enough that the 1/20 horizontals pass a quarter of the first cut's weight
XMdl1 sl ibdiff dl vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.145 pd=2.6 ps=1.29 $ horizontal: two in series are 0.1 of the vertical
XMdl2 dl ibdiff vs vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ second half of the side
XMdr1 sr ibdiff dr vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.145 pd=2.6 ps=1.29 $ as Mdl1
XMdr2 dr ibdiff vs vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ as Mdl2, sharing its vs diffusion

* surround state capacitor
* C_s is 5.4 pF with the output gate, so tau_s is 0.9 ms on the 6 nS diffuser.
XCs1 vs vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ a third of the added 4.4 pF
XCs2 vs vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ second third
XCs3 vs vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ last third

* hold the diffuser chain to VDD
* Without these the chain nodes see only the substrate, each supply edge drags
* them, and the diffusers rectify the transients into a shift of vs.
XCdl dl vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF per chain node
XCdr dr vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCdl
XCsl sl vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCdl
XCsr sr vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCdl

* output pair with small cascodes
XMoc nc vc vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129 $ 400 um2 for matching
XMos ns vs vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129 $ matches Moc
XMkcc iopl ibtau nc vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.4 ad=0.41 as=0.41 pd=3.4 ps=3.4 $ small, keeps iopl off the output drain
XMkcs dmc ibtau ns vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.4 ad=0.41 as=0.41 pd=3.4 ps=3.4 $ matches Mkcc

* subtract I_S through a cascoded mirror
XMdm dm dmc vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 300 um2 for matching
XMmm dmo dmc vss vss sky130_fd_pr__nfet_01v8 W=20 L=15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches Mdm
XMcd dmc ncas dm vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascodes: 1.4 %/100 mV without them
XMco iopl ncas dmo vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches Mcd
.ends lowpass_pair
