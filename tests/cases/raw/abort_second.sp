abort second
* ------------------------------------------------------------------------------------------------------------
* abort_second.sp  Second transient aborts with 'Timestep too small'
* ------------------------------------------------------------------------------------------------------------

V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
Ven en 0 DC 0
Ra a 0 1k
* Ven = 0 keeps B1 at zero current in the first transient. In the second, B1 forces node a towards 0.5 V from both
* sides after 3 ns with no consistent solution, so Newton fails at every step size and the run aborts with
* 'Timestep too small' at 3 ns, still writing a raw file of the points it reached.
B1 0 a I = v(en) * (time > 3e-9 ? (v(a) > 0.5 ? -1m : 1m) : 0)
.control
tran 10p 6n
set filetype=binary
write first.raw v(out) v(in)
alter ven dc = 1
tran 10p 6n
write second.raw v(out) v(in) v(a)
quit
.endc
.end
