import math
import re
import sys

from benga import MeasureError


def sanitize(name):
    clean = re.sub(r"[^a-z0-9_]+", "_", name.lower()).strip("_")
    if not clean:
        raise MeasureError(f"vector name {name!r} has no usable characters")
    return clean


def run(prog, parser, measure, argv=None):
    args = parser.parse_args(argv)

    # Every figure is computed and checked before the first one is printed,
    # so a failing run never leaves a partial result on stdout.
    try:
        figures = measure(args)
        lines = []
        for name, value in figures.items():
            value = float(value)
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
            lines.append(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0
