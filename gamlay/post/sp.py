"""Post script of the LNA's sp bench: the band, flatness and stability figures of its two-port.

The deck writes lna.s2p, the S-parameters from 1 to 200 GHz in 1 GHz steps, in the run folder. The band
figures take every swept point from 57 to 66 GHz inclusive, and the droop, K and mu the whole sweep.
"""

import sys

from gamlay import rf
from gamlay.post import report

TOUCHSTONE = "lna.s2p"
BAND = (57e9, 66e9)
SPOT = 60e9
WIDE = (1e9, 200e9)


def figures(network):
    """The figures of the sp bench, by name, from a two-port over the whole sweep."""
    return {
        "s21_60g_db": rf.s21_db_at(network, SPOT),
        "s21_droop_db": rf.s21_droop_db(network, *BAND),
        "s11_max_db": rf.greatest_s11_db(network, *BAND)[0],
        "s22_max_db": rf.greatest_s22_db(network, *BAND)[0],
        "k_min": rf.least_k(network, *WIDE)[0],
        "mu_min": rf.least_mu(network, *WIDE)[0],
    }


def main():
    return report("sp", lambda folder: figures(rf.read_network(folder / TOUCHSTONE)), (rf.RfError,))


if __name__ == "__main__":
    sys.exit(main())
