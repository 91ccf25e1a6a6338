import argparse
import sys

from . import run
from .config import ConfigError
from .measure import MeasureError
from .ngspice import SpiceError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ecotone.characterise")
    parser.add_argument("cells", nargs="*", default=list(run.LATCH_CELLS))
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: every core)")
    parser.add_argument("--commit", action="store_true", help="copy the built Liberty files to lib/")
    arguments = parser.parse_args(argv)
    try:
        settings = run.config.read()
        run.characterise(arguments.cells, arguments.workers, settings=settings)
        for path in run.write_libraries(settings, run.LATCH_CELLS):
            print(f"wrote {path.relative_to(run.ROOT)}")
        if arguments.commit:
            run.update_committed()
    except (run.CharacteriseError, ConfigError, MeasureError, SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
