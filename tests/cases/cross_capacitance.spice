* cross-capacitance test cell, extracted style
.subckt pair vt out vdd vss
X0 nc vc vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=6.4
X1 vc vdd sky130_fd_pr__cap_mim_m3_1 l=2 w=3
X2 out ncas mid vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
Cw1 out vdd 0.2f
Cw2 nc out 3e-16
Cw3 out ncas 5e-15
Cw4 vc out 1.0e-16
Cw5 out mid 2.5e-15
Cw6 vt vdd 4e-15
+
.ends pair
.subckt other out vdd
Cw1 out vdd 7e-15
.ends other
