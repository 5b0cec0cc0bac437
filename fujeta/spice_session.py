# -----------------------------------------------------------------------------
# spice_session.py                     one ngspice process driven through pipes
# -----------------------------------------------------------------------------

import math
import os
import re
import subprocess

from fujeta import MeasurementError, close_process

MAX_LINES = 100000
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)"

# Lines that end a measurement, matched in lower case after the prompt
ERROR_STARTS = ("error",)
ERROR_CONTAINS = ("simulation(s) aborted",
                  "timestep too small",
                  "simulation interrupted due to error",
                  "no such command available",
                  "is not available or has zero length",
                  "no such file or directory")
COMMAND_FAILED = re.compile(r"^command '.*' failed")


class SpiceError(MeasurementError):
    """ngspice reported an error, exited, or did not answer as expected."""


def error_line(line):
    """True when an output line of ngspice reports a failure."""
    text = PROMPT.sub("", line.strip()).lower()
    return (text.startswith(ERROR_STARTS)
            or any(phrase in text for phrase in ERROR_CONTAINS)
            or bool(COMMAND_FAILED.match(text)))


class SpiceSession:
    """ngspice in pipe mode on one deck; each command's output is read up to a marker.

    The process runs in cwd (default: the caller's), where ngspice reads its
    start-up file, with the caller's environment plus any given overrides.
    """

    def __init__(self, deck, cwd=None, env=None, executable="ngspice", max_lines=MAX_LINES):
        environment = dict(os.environ)
        environment.update(env or {})
        self.deck = str(deck)
        self.max_lines = max_lines
        self.last_command = "start-up"
        self.last_output = ""
        self._markers = 0
        if not os.path.isfile(os.path.join(cwd or os.getcwd(), self.deck)):
            raise SpiceError(f"deck {self.deck} not found")
        try:
            self.process = subprocess.Popen(
                [executable, "-p", self.deck], cwd=cwd, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1, errors="replace")
        except OSError as error:
            raise SpiceError(f"cannot start {executable}: {error.strerror}") from error
        try:
            self.startup_output = self._exchange("", "start-up")
            if "Circuit:" not in self.startup_output:
                raise SpiceError(f"ngspice loaded no circuit from {self.deck}")
        except SpiceError:
            self.close()
            raise

    # ---- commands -----------------------------------------------------------

    def command(self, text):
        """Send one or more command lines and return their output."""
        return self._exchange(text, text.strip())

    def value(self, name):
        """The number of the last `name = number` line of the last command's output."""
        pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*" + NUMBER, re.IGNORECASE)
        found = None
        for line in self.last_output.splitlines():
            match = pattern.match(PROMPT.sub("", line))
            if match:
                found = match.group(1)
        if found is None:
            raise SpiceError(f"no '{name} = number' line in the output of '{self.last_command}'")
        value = float(found)
        if not math.isfinite(value):
            raise SpiceError(f"'{name}' is {found} after '{self.last_command}'")
        return value

    def reset(self, parameters=None, temperature=None):
        """Re-read the deck with altered parameters; the temperature is set after the reset."""
        lines = [f"alterparam {name}={value}" for name, value in (parameters or {}).items()]
        lines.append("reset")
        if temperature is not None:
            lines.append(f"option temp={temperature}")
        return self.command("\n".join(lines))

    def close(self):
        """Quit ngspice and wait for it."""
        close_process(getattr(self, "process", None))

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    # ---- exchange -----------------------------------------------------------

    def _exchange(self, text, label):
        self._markers += 1
        marker = f"fujeta_marker_{self._markers}"
        self.last_command = label
        self.last_output = ""
        try:
            if text.strip():
                self.process.stdin.write(text.rstrip("\n") + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SpiceError(self._exited(label, [])) from None

        lines = []
        failure = None
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.last_output = "".join(lines)
                raise SpiceError(self._exited(label, lines))
            stripped = PROMPT.sub("", line.rstrip("\n"))
            if stripped.strip() == marker:
                break
            if stripped.strip() == f"echo {marker}":
                continue
            lines.append(line)
            if failure is None and error_line(stripped):
                failure = stripped.strip()
            if len(lines) > self.max_lines:
                # The marker is still to come, so the session cannot be resynchronized.
                self.process.kill()
                self.process.wait()
                self.last_output = "".join(lines)
                raise SpiceError(f"'{label}' printed more than {self.max_lines} lines")

        self.last_output = "".join(lines)
        if failure is not None:
            raise SpiceError(f"'{label}' failed: {failure}")
        return self.last_output

    def _exited(self, label, lines):
        code = self.process.wait()
        tail = "".join(lines[-5:]).strip()
        return f"ngspice exited with code {code} during '{label}'" + (
            f"; last output: {tail}" if tail else "")
