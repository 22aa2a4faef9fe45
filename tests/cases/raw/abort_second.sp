abort second
* Two transients in one .control block; the second aborts with 'Timestep too small' at 3 ns and still writes a raw
* file of the points it reached. Ven = 0 keeps B1 at zero current for the first transient; for the second, B1 forces
* node a towards 0.5 V from both sides after 3 ns with no consistent solution, so Newton fails at every step size.
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
Ven en 0 DC 0
Ra a 0 1k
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
