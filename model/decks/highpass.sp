Ovaret highpass response to light steps
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/core.spice
.include benches/biases.inc
.param iph=1n contrast=0.3 ton=2m toff=10m
Vdd vdd 0 {vdd}

* Photoreceptor output diode under the light steps
XMpd vlog vlog vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.6 ps=24.6
Iph vlog 0 pwl(0 {iph} {ton} {iph} {ton+10u} {iph*(1+contrast)} {toff} {iph*(1+contrast)} {toff+10u} {iph})
Cw_vlog vlog vdd 20f

* Core, so that vt carries the low-pass pair's input device
Xcore vlog iopl nl nr btauh bout btauc bsur bdiff vdd 0 core
Ibtauh btauh 0 {itau_h}
Ibout vdd bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Cnl nl vdd 100f
Cnr nr vdd 100f
Cw_iopl iopl 0 5f
Xrect iopl irect brect vdd 0 rectifier
Ibrect brect 0 {irect_bias}
Virect vdd irect 0

* Replica of the vt diode on a buffered copy of vt
* It carries I_T and adds no load to vt.
Ecopy vt_copy 0 xcore.vt 0 1
Vit vt_copy vt_replica 0
XMreplica vt_replica vt_replica vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2

.control
save i(vit)
tran 5u 18m
let it = -i(vit)
wrdata highpass.dat it
.endc
.end
