* Phase margin of a loop gain
* The deck's own control section runs the .ac analysis and sets the vector
* loop before this include.
.control
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
if loopmag[0] <= 1
  echo "error: the loop gain is below 1 at the lowest frequency"
  quit 1
end
meas ac f_unity when loopmag=1 fall=1
if f_unity > 0
  meas ac ph_unity find loopph when loopmag=1 fall=1
  let pm = 180 + ph_unity
  echo "phase_margin_deg = $&pm"
  echo "unity_hz = $&f_unity"
end
.endc
