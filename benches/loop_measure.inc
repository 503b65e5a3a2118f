* Open-loop gain measurement
* The deck opens the loop at the inner node @NODE@ of instance xdut, drives @OPEN@ and
* reads the loop gain as -v(@NODE@) / v(@OPEN@).
Lbreak xdut.@NODE@ xdut.@OPEN@ 1e15
Cbreak xdut.@OPEN@ inj 1
Vinj inj 0 dc 0 ac 1

.control
ac dec 50 0.1 100meg
let loop = -v(xdut.@NODE@)/v(xdut.@OPEN@)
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
