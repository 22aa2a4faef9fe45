# ucharge bench

Measured by `ucharge bench` from one build: the results files in build/results and the run folders they name in build/runs; the model load CPU measured in the same bench run.

| figure | plain (ucharge_sky130hd_plain_tt_025C_1v80) | extracted (ucharge_sky130hd_extracted_tt_025C_1v80) | total | target |
|---|---|---|---|---|
| transients per delay/power table entry | 1.246 (436/350), missed | 1.236 (450/364), missed | 1.241 (886/714), missed | <= 1.2 |
| transients per constraint entry | 14.637 (3147/215), met | 14.693 (3159/215), met | 14.665 (6306/430), met | <= 16 |
| model loading, share of ngspice CPU in the constraint searches | 30.53 % (198 decks x 3.47 s / 2250.4 s), missed | 24.68 % (197 decks x 3.34 s / 2666.9 s), missed | 27.36 % (395 decks, 1345.2 s / 4917.3 s), missed | <= 10 % |
| model loading, share of ngspice CPU over all decks | 28.46 % (211 decks x 3.47 s / 2572.6 s), missed | 22.93 % (210 decks x 3.34 s / 3059.6 s), missed | 25.46 % (421 decks, 1433.8 s / 5632.2 s), missed | <= 10 % |
| build size (du build/) |  |  | 49.4 MB | none, recorded |
| runs size (du build/runs) |  |  | 35.8 MB | none, recorded |

- plain: cells dfxtp_1, dlclkp_2; model load 3.470 s CPU (median of 3, netlist sky130_fd_sc_hd__dfxtp_1.spice)
- extracted: cells dfxtp_1, dlclkp_2; model load 3.341 s CPU (median of 3, netlist sky130_fd_sc_hd__dfxtp_1.spice)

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
