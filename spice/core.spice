* Filter core
.subckt core vlog iopl sl sr ibtau_h ibout ibtau_c ibsur ibdiff vdd vss
Xhighpass vlog vt ibtau_h ibout vdd vss highpass
Xlowpass vt iopl sl sr ibtau_c ibsur ibdiff vdd vss lowpass_pair
.ends core
