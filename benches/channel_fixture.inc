* Channel fixture
* The channel draws through its own branch so that its power excludes the neighbours.
Vchannel vdd vdd_ch 0
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Xchannel pd spike reset_a nl nr bpr btauh bout btauc bsur bdiff brect btaum bthr vdd_ch 0 channel
.include benches/channel_biases.inc
