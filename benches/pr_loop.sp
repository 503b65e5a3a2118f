Photoreceptor loop gain and bandwidth

* Supplies and next-stage bias
Vdd vdd 0 {vdd}
Vhpf_source hpf_source 0 {vdd-0.1}
Vhpf_drain hpf_drain 0 0.5

* Photoreceptor under test
Xpr pd vlog ibias vdd 0 photoreceptor
Ibias ibias 0 4n
XD1 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iph pd 0 dc {iph} ac 0
Itest 0 pd dc 0 ac 1
XMH hpf_drain vlog hpf_source vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMQ hpf_drain vlog hpf_source vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMS hpf_drain vlog hpf_source vdd sky130_fd_pr__pfet_01v8 W=35 L=1.4 ad=10.15 as=10.15 pd=70.58 ps=70.58
Cwire vlog vdd 20f

* Copy with the amplifier output held
* The loop is not cut: the same test current goes into pd of both copies, and a 1 F capacitor on
* the internal node xheld.vamp (no DC, loading unchanged) gives T = Z(pd, held) / Z(pd, free) - 1.
Xheld pd_held vlog_held ibias_held vdd 0 photoreceptor
Ibias_held ibias_held 0 4n
XD2 0 pd_held sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iph_held pd_held 0 dc {iph}
Itest_held 0 pd_held dc 0 ac 1
XMH_held hpf_drain vlog_held hpf_source vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMQ_held hpf_drain vlog_held hpf_source vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMS_held hpf_drain vlog_held hpf_source vdd sky130_fd_pr__pfet_01v8 W=35 L=1.4 ad=10.15 as=10.15 pd=70.58 ps=70.58
Cwire_held vlog_held vdd 20f
Chold xheld.vamp 0 1

.control
save pd vlog pd_held xpr.vamp

* Check the operating point
op
echo "operating point: pd $&v(pd) V, vamp $&v(xpr.vamp) V, vlog $&v(vlog) V"

* Compute the loop gain
ac dec 40 1 100meg
let frequency_hz = real(frequency)
let last = length(frequency_hz) - 1
let loop = v(pd_held)/v(pd) - 1
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)

* Find where it falls through one
let k = 0
while k < last
  if loop_mag[k+1] < 1
    break
  end
  let k = k + 1
end
if loop_mag[0] > 1 and k < last
  let fraction = ln(loop_mag[k])/(ln(loop_mag[k]) - ln(loop_mag[k+1]))
  let unity = frequency_hz[k]*exp(fraction*ln(frequency_hz[k+1]/frequency_hz[k]))
  let pm = 180 + loop_phase[k] + fraction*(loop_phase[k+1] - loop_phase[k])
  let dc_gain = loop_mag[0]
  echo "loop gain $&dc_gain at 1 Hz, unity at $&unity Hz"
  echo "phase_margin_deg = $&pm"
else
  echo "loop gain crossing not found"
end

* Drive the photocurrent alone
alter @itest[acmag] = 0
alter @itest_held[acmag] = 0
alter @iph[acmag] = 1
ac dec 40 1 100meg
let frequency_hz = real(frequency)
let last = length(frequency_hz) - 1
let response = abs(v(vlog))
let corner = response[0]/sqrt(2)

* Find the vlog corner
let k = 0
while k < last
  if response[k+1] < corner
    break
  end
  let k = k + 1
end
if k < last
  let fraction = (response[k] - corner)/(response[k] - response[k+1])
  let bw = frequency_hz[k]*exp(fraction*ln(frequency_hz[k+1]/frequency_hz[k]))
  echo "bandwidth_hz = $&bw"
else
  echo "vlog corner not found"
end
.endc

.end
