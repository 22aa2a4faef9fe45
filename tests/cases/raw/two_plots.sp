two plots
* ------------------------------------------------------------------------------------------------------------
* two_plots.sp  Two transient plots in one file, one AC plot
* ------------------------------------------------------------------------------------------------------------

V1 in 0 PWL(0 0 1n 0 1.001n 1) AC 1
R1 in out 1k
C1 out 0 1p
.control
* One 'write' naming vectors of two transients writes two plots into one file.
tran 10p 2n
tran 10p 3n
set filetype=binary
write two_bin.raw tran1.v(out) tran2.v(out)
set filetype=ascii
write two_asc.raw tran1.v(out) tran2.v(out)
* complex plot
ac dec 2 1e6 1e9
set filetype=binary
write ac.raw v(out)
quit
.endc
.end
