"""Hand figures of an LO-referenced tap delay: the LO is the one time reference on chip, but its
frequency is the user's (0.5-2 GHz, the agreement row's LO band), so a loop that sets the tap to
M LO periods over N taps must be told the LO band.  With ``bits`` band pins the LO range splits into
2**bits bands of equal ratio r; a fixed (M, N) per band, centred on the band's geometric middle,
errs by at most +-(r - 1)/(r + 1)."""
from __future__ import annotations

from ..sim.corners import row_los


def lo_range() -> tuple:
    """(f_min, f_max) of the LO in Hz: the agreement row's LO band."""
    f = row_los("agreement")
    return min(f) * 1e9, max(f) * 1e9


def band_ratio(bits: int) -> float:
    """Frequency ratio of one band when the LO range is split into 2**bits equal-ratio bands."""
    if bits < 0:
        raise ValueError("band bits must be >= 0")
    lo, hi = lo_range()
    return (hi / lo) ** (1.0 / 2 ** bits)


def band_error(bits: int) -> float:
    """Worst relative tap error of a fixed (M, N) per band: a tap centred so that the band's two
    ends err equally, +(r-1)/(r+1) at one end and -(r-1)/(r+1) at the other."""
    r = band_ratio(bits)
    return (r - 1.0) / (r + 1.0)
