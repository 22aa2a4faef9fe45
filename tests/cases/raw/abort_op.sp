abort at op
* ------------------------------------------------------------------------------------------------------------
* abort_op.sp  Second transient without an operating point
* ------------------------------------------------------------------------------------------------------------

V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
Ven en 0 DC 0
Ra a 0 1k
* With Ven at 1, B1 has no consistent solution at time 0: the second transient finds no operating point, its plot
* is empty and 'write' writes no file.
B1 0 a I = v(en) * (v(a) > 0.5 ? -1m : 1m)
.control
tran 10p 6n
set filetype=binary
write first.raw v(out) v(in)
alter ven dc = 1
tran 10p 6n
write second.raw v(out) v(in)
quit
.endc
.end
