* Ovaret pixel channel
.subckt channel pd spike reset sl sr ibias_pr ibtau_h ibout ibtau_c ibsur ibdiff ibias_rect ibtau_m ibthr vdd vss
Xphotoreceptor pd vlog ibias_pr vdd vss photoreceptor
Xcore vlog iopl sl sr ibtau_h ibout ibtau_c ibsur ibdiff vdd vss core
Xrectifier iopl irect ibias_rect vdd vss rectifier
Xneuron irect spike reset ibtau_m ibthr vdd vss neuron

* wire estimates
Cw_vlog vlog vdd 20f $ 80 um from the pixel, run over its own well
Cw_iopl iopl vss 5f
Cw_irect irect vss 5f
.ends channel
