#!/usr/bin/env python3
"""Print the CPU time used so far by the nearest ancestor process of a given name."""

import argparse
import os
import sys


def ancestor(name, start):
    pid = start
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            stat = handle.read()
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if command == name:
            return pid, fields
        pid = int(fields[1])
    raise LookupError(f"no ancestor process named {name}")


def cpu_seconds(fields):
    """utime plus stime (fields 14 and 15 of /proc/PID/stat) in seconds."""
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="ngspice")
    args = parser.parse_args(argv)
    try:
        _, fields = ancestor(args.name, os.getppid())
    except (LookupError, OSError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} CPU time: {cpu_seconds(fields):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
