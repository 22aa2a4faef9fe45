# ------------------------------------------------------------------------------------------------------------
# __init__.py  Charge-based characterisation of sky130_fd_sc_hd sequential cells
# ------------------------------------------------------------------------------------------------------------

__version__ = "0.1.0"


class UchargeError(Exception):
    """A stop whose message names the missing or wrong file, tool or attribute."""
