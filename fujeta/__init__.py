# -----------------------------------------------------------------------------
# __init__.py                          Fujeta measurement package
# -----------------------------------------------------------------------------

import math
import sys


class MeasurementError(Exception):
    """A figure could not be measured from what the simulator wrote."""


def figure_line(name, value):
    """Return the `name = number` line of one measured figure."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number ({value})")
    return f"{name} = {value:.9g}"


def command_line(main, argv=None, program=None):
    """Run a module's main, print its lines only if all succeeded, return the exit code."""
    program = program or "fujeta"
    try:
        lines = main(argv)
    except (MeasurementError, OSError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
