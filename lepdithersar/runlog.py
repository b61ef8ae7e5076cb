"""Reading the `name = value` lines that the benches print."""

import re
import resource
import sys

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunLogError(ValueError):
    pass


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            values[name] = float(word)
        except ValueError:
            continue
    return values


def series(values, prefix, count):
    """Values prefix_1 .. prefix_count, in order; every one must be there."""
    out = []
    for index in range(1, count + 1):
        name = f"{prefix}_{index}"
        if name not in values:
            raise RunLogError(f"{name} missing from the run log")
        out.append(values[name])
    return out


def codes(values, prefix, count, top):
    """Output codes; a code that is not a whole number in 0..top is garbled."""
    out = []
    for index, value in enumerate(series(values, prefix, count), start=1):
        if value != int(value) or not 0 <= value <= top:
            raise RunLogError(f"{prefix}_{index} = {value} is not a code in 0..{top}")
        out.append(int(value))
    return out


def cpu_seconds():
    """User and system time of this process and of the children that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu_time():
    """The cpu time on stderr, which the sign-off's command.log holds beside stdout, so that stdout
    carries figures alone and a failed run prints none."""
    # the figures go out first, so that the line cannot land inside one of them
    sys.stdout.flush()
    print(f"command cpu time {cpu_seconds():.2f} s", file=sys.stderr, flush=True)


def report(bench, compute):
    """Prints the figures that compute() returns, then the cpu time; a failure goes to stderr
    with exit status 1."""
    try:
        try:
            figures = compute()
        except (OSError, RunLogError, ValueError) as error:
            print(f"{bench}: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    finally:
        print_cpu_time()
