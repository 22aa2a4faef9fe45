"""ucharge: charge-based characterisation of sky130_fd_sc_hd sequential cells in ngspice."""

__version__ = "0.1.0"


class UchargeError(Exception):
    """A stop with a message that names the file, tool or attribute that was missing or wrong."""
