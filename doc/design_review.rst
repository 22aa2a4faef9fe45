Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification (the second review of the plan, four cases). Each was
checked with the shortest run that shows it where the part exists; the state of each is kept in
``docs/review.md``.

1. Constraint searches accept a runt clock pulse
   A setup or hold point on the clock gate (or a latch's hold) can leave the output with the expected final value
   and no clock-to-output delay to hold to 110 %, while a runt pulse crossed the output. Fixed in the definition
   that the characteriser and the constraint gate share: a probe also fails when an output that should stay still
   moves by more than 10 % of VDD at any time in the run. On dlclkp_2 the setup with GATE falling and the hold with
   GATE rising are such probes. The constraint tables miss the constraint gate at unseen points for other reasons
   (interpolation between index values) and stay out of the libraries, listed with their figures. dlxtp_1 is not
   built.

2. The differential triangle squeezed the cell's internal switching into the input ramp
   Held for the plan: Ts and Te at the ends of the input ramp. Fixed: Tp and Te are fitted to the measured supply
   current over the whole input-event window (to settling for hidden events), keeping dQ. On dfxtp_1 the clock
   path switches for about 140 ps after a 17 ps clock ramp, and the fitted Te lies there.

3. Output power arcs have no state, but their switching energy depends on it
   Held for the plan on dlclkp_2 (GCLK fall with GATE 1 or 0) and dfrtp_4 (RESET_B falling with CLK high or low).
   dfxtp_1 has one state per output edge. Fixed: every side state in which an output arc switches is listed,
   each gets an output ``internal_power`` group with its ``when``, and the energy gate runs every listed state
   (dlclkp_2 GCLK fall in two states, dfrtp_4 RESET_B->Q fall in four, sdfxtp_2 CLK->Q in four per edge).

4. The charging-charge check passed by construction
   Held for the plan: a charging dQ written as VDD x (C_load + C_out) has slope VDD against load whatever was
   measured. Fixed: the pulses gate takes the slope of the whole integrated charge of output-rise events against
   load at the fastest slew, in its own ngspice runs, before any split into components, and compares it with
   VDD. dfxtp_1 plain: 1.8021 V against 1.8 V (0.12 %).
