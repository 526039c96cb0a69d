# ==============================================================================
# runlog.py : figures from signoff sim run logs, and record text
# ==============================================================================

import math
import re

VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S*)")
LOG_FAILED = re.compile(r"^\s*Error\b|failed!|simulation\(s\) aborted|Timestep too small")

# Lines that signoff sim prints when a run gave no figures. Its exit status
# is 1 both for these and for a missed row, so the status alone cannot tell.
RUN_FAILED = re.compile(r"runs? failed|gave no value|not measured|see \S+run\.log")


class LogError(Exception):
    pass


def read_values(log, names, once=False, error=LogError):
    """The named figures of one run log, each a finite number.

    A failed ngspice line, a missing log or figure, an unparsed value, or with
    once a figure printed twice, raises error.
    """
    if not log.is_file():
        raise error(f"{log}: missing")
    text = log.read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        if LOG_FAILED.search(line):
            raise error(f"{log}: {line.strip()}")
        match = VALUE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if once and name in values:
            raise error(f"{log}: {name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise error(f"{log}: unparsed value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise error(f"{log}: {name} is {word}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{log}: no value for " + ", ".join(missing))
    return values


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else [])
