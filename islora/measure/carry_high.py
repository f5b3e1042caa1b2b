"""Post script of the carry_high bench: the pairs beside the carries, with the carry bench's reading."""

import sys

from .carry import HIGH, main

if __name__ == "__main__":
    sys.exit(main(bench=HIGH))
