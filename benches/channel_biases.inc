* Channel bias currents
* Sunk currents come down through the channel's own diodes and sourced ones
* start on its supply branch, so both count in its power.
Ibpr bpr 0 {ipr}
Ibtauh btauh 0 {itau_h}
Ibout vdd_ch bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd_ch bdiff {idiff}
Ibrect brect 0 {irect_bias}
Ibtaum btaum 0 {itau_m}
Ibthr vdd_ch bthr {ithr}
