#!/usr/bin/env python3
"""CPU minutes of each bench in a sign-off folder, from the ngspice runs' own logs.

Every deck ends with benches/cpu_time.sh, which prints "ngspice cpu time: SECONDS s"
into the run's log. The folder is searched for run.log files below a "spec" folder
(spec/BENCH/CORNER/run.log, or spec/BENCH/CORNER_sample_N/run.log). A run whose log
is missing, lacks the line or cannot be read fails the whole table, except in the
benches named with --untimed, which print no such line and are only counted.

usage: cpu_table.py FOLDER [--untimed BENCH,BENCH...]
"""
import os
import re
import sys

LINE = re.compile(r"^ngspice cpu time: (.*) s$")


class LogError(Exception):
    pass


def seconds(text, path):
    """The CPU seconds of one run's log; a command bench may hold several ngspice runs."""
    values = []
    for line in text.splitlines():
        if line.startswith("ngspice cpu time"):
            match = LINE.match(line.strip())
            try:
                value = float(match.group(1)) if match else None
            except ValueError:
                value = None
            if value is None or not value >= 0 or value == float("inf"):
                raise LogError(f"{path}: cannot read '{line.strip()}'")
            values.append(value)
    if not values:
        raise LogError(f"{path}: no ngspice cpu time in the log")
    return sum(values)


def runs(folder):
    """(group, bench, run folder) of every run below a spec folder."""
    found = []
    for parent, folders, files in os.walk(folder):
        folders.sort()
        parts = os.path.relpath(parent, folder).split(os.sep)
        if "spec" not in parts[:-1]:
            continue
        at = len(parts) - 1 - parts[::-1].index("spec")
        below = parts[at + 1:]
        # a run folder holds its deck or its log; the bench folder above it holds neither
        if len(below) >= 2 and ("run.sp" in files or "run.log" in files or "run.log.cmd" in files):
            group = os.path.join(*parts[:at]) if at else "."
            found.append((group, below[0], parent))
    return found


def table(folder, untimed=()):
    found = runs(folder)
    if not found:
        raise LogError(f"no runs below a spec folder in {folder}")
    totals = {}
    for group, bench, path in found:
        entry = totals.setdefault((group, bench), [0, 0.0])
        entry[0] += 1
        if bench in untimed:
            entry[1] = None
            continue
        log = os.path.join(path, "run.log")
        try:
            with open(log) as handle:
                entry[1] += seconds(handle.read(), log)
        except OSError as error:
            raise LogError(f"{log}: {error.strerror}")
    return totals


def main(argv):
    arguments = argv[1:]
    untimed = set()
    if len(arguments) == 3 and arguments[1] == "--untimed":
        untimed = {name for name in arguments[2].split(",") if name}
        arguments = arguments[:1]
    if len(arguments) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        totals = table(arguments[0], untimed)
    except LogError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1

    print("| runs of | bench | runs | CPU minutes |")
    print("|---|---|---|---|")
    timed = 0.0
    for (group, bench), (count, total) in sorted(totals.items()):
        shown = "not timed" if total is None else f"{total / 60:.1f}"
        print(f"| {group} | {bench} | {count} | {shown} |")
        timed += total or 0.0
    print(f"| all | | {sum(count for count, _ in totals.values())} | {timed / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
