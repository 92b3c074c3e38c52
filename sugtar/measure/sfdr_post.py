# =============================================================================
# sfdr_post.py : sampler SFDR from the held samples
# =============================================================================

import sys

from .bench import main
from .spectrum import sfdr_db
from .waves import read_column

SAMPLES = 64
TONE_BIN = 31  # 968.75 kHz at 2 MS/s


def measure(folder):
    held = read_column(folder / "sampler_samples.txt", SAMPLES)
    return {"sfdr_db": sfdr_db(held, TONE_BIN)}, []


if __name__ == "__main__":
    sys.exit(main(measure))
