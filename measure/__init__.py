"""haygm measurements"""

from .distortion import Harmonics, Intermodulation, fundamental, gain_db, harmonics, intermodulation, thd_dbc
from .envelope import overshoot_pct, peak_to_peak, ringing_pct, rising_crossings, settle_time, swing_envelope, time_mean
from .filters import F3DB_DROP_DB, dc_gain_db, f0_and_q, f3db, noise_uvrms, peaking_db, response_db
from .oscillation import oscillation_frequency, schmitt_crossings
from .selection import worst
from .wrdata import read_wrdata

__all__ = [
    "F3DB_DROP_DB", "Harmonics", "Intermodulation", "dc_gain_db", "f0_and_q", "f3db", "fundamental", "gain_db",
    "harmonics", "intermodulation", "noise_uvrms", "oscillation_frequency", "overshoot_pct", "peak_to_peak",
    "peaking_db", "read_wrdata", "response_db", "ringing_pct", "rising_crossings", "schmitt_crossings",
    "settle_time", "swing_envelope", "thd_dbc", "time_mean", "worst",
]
