* Open-loop gain measurement
* The deck opens the loop at the inner node @NODE@ of instance xdut, drives @OPEN@ and
* reads the loop gain as -v(@NODE@) / v(@OPEN@).
Lbreak xdut.@NODE@ xdut.@OPEN@ 1e15
Cbreak xdut.@OPEN@ inj 1
Vinj inj 0 dc 0 ac 1

.control
ac dec 50 0.1 100meg
let loop = -v(xdut.@NODE@)/v(xdut.@OPEN@)
.endc
.include benches/loop_margin.inc
