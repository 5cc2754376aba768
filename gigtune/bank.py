"""Post of the bank bench: the binary law of each side from the capacitances that the deck printed.
usage: python3 -m gigtune.bank [LOG]   (by default $SIGNOFF_DIR/run.log)"""

import os
import sys

from gigtune import bench, measure


def main(argv):
    if len(argv) > 2:
        sys.exit(__doc__.strip().splitlines()[-1])
    log = argv[1] if len(argv) == 2 else os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    try:
        with open(log) as file:
            found = bench.values(file.read())
        bench.report(measure.bank_figures(found))
    except (OSError, KeyError, measure.MeasureError) as error:
        sys.exit(f"bank law: {error}")


if __name__ == "__main__":
    main(sys.argv)
