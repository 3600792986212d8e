"""CPU time of a bench, printed as a figure so that each run's log keeps it.

A command bench prints its own time and that of the simulators it waited
for. A deck calls this file from its control section with ngspice's shell
command, and it prints the time of the ngspice process above it, read from
/proc. Both count user and system time.
"""
import os
import resource
import sys

TICKS = os.sysconf("SC_CLK_TCK")


def used_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def process(pid):
    """(name, parent, user and system seconds) of one process."""
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / TICKS


def simulator_seconds(start=None):
    """Time of the nearest ngspice process above this one."""
    pid = os.getppid() if start is None else start
    while pid > 1:
        name, parent, seconds = process(pid)
        if name == "ngspice":
            return seconds
        pid = parent
    raise LookupError("no ngspice process runs above this one")


def main():
    try:
        seconds = simulator_seconds()
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
