"""Post script of the LNA's noise bench: the greatest noise figure from 57 to 66 GHz, the source at 290 K.

The deck writes noise.txt, wrdata of the input-referred noise density of a `.noise` run whose source
resistor is noiseless, and gamlay.rf adds the source's own noise at 290 K.
"""

import sys

from gamlay import rf
from gamlay.post import report

NOISE = "noise.txt"
BAND = (57e9, 66e9)
SOURCE_OHM = 50.0


def figures(text):
    figure, frequency = rf.greatest_noise_db(rf.noise_figures(text, SOURCE_OHM), *BAND)
    return {"nf_max_db": figure, "nf_max_ghz": frequency / 1e9}


def main():
    return report("noise", lambda folder: figures((folder / NOISE).read_text()), (rf.RfError,))


if __name__ == "__main__":
    sys.exit(main())
