Two-pole test loop, open-loop gain
.param ctwo=10p
Xdut probe twopole
.include benches/loop_measure.inc
.end
