"""Characterisation of the library's cells in ngspice, for Liberty and Verilog views."""
import argparse
import sys
from pathlib import Path

from . import run
from .config import ConfigError
from .measure import MeasureError
from .ngspice import SpiceError


def area(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{text}' is not CELL=UM2") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ecotone.characterise")
    parser.add_argument("cells", nargs="*", help="default: the library's cells that have a characteriser")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: every core)")
    parser.add_argument("--commit", action="store_true", help="copy the built Liberty files to lib/")
    parser.add_argument("--config", default=str(run.config.CONFIG), help="signoff configuration with corners and cells")
    parser.add_argument("--netlist", default=None,
                        help="netlist path with {cell}, such as cells/{cell}/{cell}.spice (default: the extracted one)")
    parser.add_argument("--area", type=area, action="append", default=[],
                        help="CELL=UM2 for a cell with no LEF yet")
    parser.add_argument("--scratch", default=str(run.SCRATCH))
    parser.add_argument("--out", default=str(run.BUILT), help="folder of the Liberty files")
    parser.add_argument("--name", default="ecotone", help="library name before the corner")
    parser.add_argument("--library", nargs="+", default=None,
                        help="cells of the Liberty files (default: the library's cells that have a characteriser)")
    arguments = parser.parse_args(argv)
    try:
        settings = run.config.read(Path(arguments.config))
        library = arguments.library or run.library_cells(settings)
        run.characterise(arguments.cells or library, arguments.workers, scratch=arguments.scratch, settings=settings,
                         pattern=arguments.netlist, areas=dict(arguments.area))
        for path in run.write_libraries(settings, library, arguments.scratch, arguments.out, arguments.name):
            shown = path.resolve()
            print(f"wrote {shown.relative_to(run.ROOT) if shown.is_relative_to(run.ROOT) else shown}")
        if arguments.commit:
            run.update_committed(arguments.out)
    except (run.CharacteriseError, ConfigError, MeasureError, SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
