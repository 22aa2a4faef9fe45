# A tmp project's signoff configuration for tests/test_ngspice.py: only the cell list that `ucharge write` reads.
[library]
cells = ["sky130_fd_sc_hd__dfxtp_1"]
