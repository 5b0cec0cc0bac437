# -----------------------------------------------------------------------------
# __init__.py                          Fujeta measurement package
# -----------------------------------------------------------------------------

import math
import subprocess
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


def close_process(process, quit_line="quit\n", timeout=30):
    """Ask a piped process to quit, wait for it, kill it after the timeout, and close its pipes."""
    if process is None:
        return
    if process.poll() is None:
        try:
            process.stdin.write(quit_line)
            process.stdin.flush()
        except (BrokenPipeError, ValueError, OSError):
            pass
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
    for stream in (process.stdin, process.stdout):
        try:
            stream.close()
        except (BrokenPipeError, OSError):
            pass
