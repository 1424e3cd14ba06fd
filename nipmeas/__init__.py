# ---------------------------------------------------------------------------
# __init__.py   measurement code of the nipreuse benches
# ---------------------------------------------------------------------------
"""Read ngspice raw files (`rawfile`), compute bench figures (`signals`) and
the I/Q pair's figures (`iq`)."""

from nipmeas import iq, rawfile, signals
from nipmeas.rawfile import RawFileError

__all__ = ["iq", "rawfile", "signals", "RawFileError"]
