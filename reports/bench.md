# ucharge bench

Measured by `ucharge bench` from one build: the results files in build/results and the run folders they name in build/runs; the model load CPU measured in the same bench run.

| figure | plain (ucharge_sky130hd_plain_tt_025C_1v80) | extracted (ucharge_sky130hd_extracted_tt_025C_1v80) | total | target |
|---|---|---|---|---|
| transients per delay/power table entry | 1.312 (1773/1351), missed | 1.236 (450/364), missed | 1.296 (2223/1715), missed | <= 1.2 |
| transients per constraint entry | 6.515 (3401/522), met | 6.788 (1765/260), met | 6.606 (5166/782), met | <= 8 |
| model loading, share of ngspice CPU in the constraint searches | 37.52 % (56 decks x 4.65 s / 694.2 s), missed | 37.25 % (39 decks x 4.38 s / 458.6 s), missed | 37.41 % (95 decks, 431.2 s / 1152.7 s), missed | <= 10 % |
| model loading, share of ngspice CPU over all decks | 18.04 % (96 decks x 4.65 s / 2474.6 s), missed | 27.89 % (52 decks x 4.38 s / 816.7 s), missed | 20.48 % (148 decks, 674.2 s / 3291.3 s), missed | <= 10 % |
| build size (du build/) |  |  | 182.4 MB | none, recorded |
| runs size (du build/runs) |  |  | 160.2 MB | none, recorded |

- plain: cells dfrtp_4, dfxtp_1, dlclkp_2, sdfxtp_2; model load 4.650 s CPU (median of 3, netlist sky130_fd_sc_hd__sdfxtp_2.spice)
- extracted: cells dfxtp_1, dlclkp_2; model load 4.380 s CPU (median of 3, netlist sky130_fd_sc_hd__dfxtp_1.spice)

Notes:
- Transients per delay/power table entry: the numerator is every transient of every deck a results file lists under
  "decks" (all decks but the constraint rounds): the event runs, the reference runs (one per state and load set, the
  event's preamble with no event, subtracted from the event runs), the hidden-state runs at the reference slew and
  over the slew index (pin capacitance is taken from these), and the leakage decks. The denominator is the delay
  and power table entries only: each output arc state's grid points and each hidden group's slews (a group's point
  at the reference slew is its representative's run at that slew); reference runs, the runs of hidden states that
  represent no group, and leakage runs add transients and no entries.
- Transients per constraint entry: constraints.transients / constraints.entries of each results file, summed; every
  round's transients count, the ample-margin probes included.
- Model loading share: decks x the load CPU of the library's netlist kind / the sum of those decks' cpu_s (each run
  folder once). The load CPU is the median of 3 runs of a deck that loads the models with the characteriser's
  `.lib` and `.temp` lines and includes the kind's largest netlist, with a `.control` block of nothing but `quit`;
  it holds ngspice's start-up as well as the model and netlist parsing.
- Sizes: `du -sk`, in MB of 1024 KiB.
