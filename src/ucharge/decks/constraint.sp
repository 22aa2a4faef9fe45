* ucharge constraint deck: ${title}
* ------------------------------------------------------------------------------------------------------------
* constraint.sp  One worker's probes of one constraint search round
* ------------------------------------------------------------------------------------------------------------
${setup}
${netlist}
${options}
* Gear integration: the trapezoidal rule rang on the extracted dfxtp_1, which the reference subtraction and the
* settling rule would read.
.option method=gear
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
