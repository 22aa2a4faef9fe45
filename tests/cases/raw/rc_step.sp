rc step
* ------------------------------------------------------------------------------------------------------------
* rc_step.sp  RC step written in binary and ascii
* ------------------------------------------------------------------------------------------------------------

* 0 -> 1 V ramp from 1 ns to 1.001 ns, tau = 1 ns
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.control
* one transient, written twice
tran 5p 6n 0 5p
set filetype=binary
write rc_bin.raw v(out) v(in) i(v1)
set filetype=ascii
write rc_asc.raw v(out) v(in) i(v1)
quit
.endc
.end
