import argparse
import os
import sys

from . import MeasureError
from .figures import BENCHES, measure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crestmeas", description="Measure one crest-ladder bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if not args.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        report = measure(args.bench, args.dir)
    except MeasureError as error:
        print(f"crestmeas: error: {error}", file=sys.stderr)
        return 1
    print(report.text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
