"""haygm measurements"""

from .distortion import Harmonics, Intermodulation, fundamental, gain_db, harmonics, intermodulation, thd_dbc
from .filters import F3DB_DROP_DB, dc_gain_db, f0_and_q, f3db, noise_uvrms, peaking_db, response_db
from .selection import worst
from .wrdata import read_wrdata

__all__ = [
    "F3DB_DROP_DB", "Harmonics", "Intermodulation", "dc_gain_db", "f0_and_q", "f3db", "fundamental", "gain_db", "harmonics",
    "intermodulation",
    "noise_uvrms", "peaking_db", "read_wrdata", "response_db", "thd_dbc", "worst",
]
