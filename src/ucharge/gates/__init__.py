"""The project's own gates (architecture section 9): each a signoff [[bench]] command that reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST for its direct ngspice runs, reads what ucharge wrote (Liberty, pulse table), and prints
`figure = value` lines. A gate that cannot run exits non-zero."""
