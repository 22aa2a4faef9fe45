* ucharge leakage deck: ${title}
* ------------------------------------------------------------------------------------------------------------
* leakage.sp  Leakage transients, each state held to DC
* ------------------------------------------------------------------------------------------------------------
${setup}
${netlist}
${options}
* gmin 1e-15, below ngspice's default of 1e-12. Gear steps of up to 100 us reach the DC state: the preamble's
* edges leave tails that decay over tens of us on dfxtp_1 (at 2 us still 30 % above the value at 1 ms).
.option gmin=1e-15 method=gear
* supplies
${supplies}
* inputs, PWL sources set per analysis by alter
${inputs}
* the cell
${instance}
* output loads, set per analysis by alter
${loads}
.control
set filetype=binary
${analyses}
* quit: ngspice exits 0 even when the last analysis aborts, so that each raw file alone decides its point.
quit
.endc
.end
