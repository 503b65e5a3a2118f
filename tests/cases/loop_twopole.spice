* Two-pole test loop
* A known loop for the loop-gain bench: an inverting stage, then a
* non-inverting one, each a transconductance into an RC.
.subckt gm_stage d g s b
G1 d s g s 10u
.ends gm_stage
.subckt twopole probe
XMfirst a out 0 0 gm_stage
R1 a 0 1meg
C1 a 0 1n
G2 0 out a 0 10u
R2 out 0 1meg
C2 out 0 {ctwo}
Rprobe out probe 1meg
Rload probe 0 1g
.ends twopole
