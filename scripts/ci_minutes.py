#!/usr/bin/env python3
"""Minutes of simulation per bench, read from the run folders that `signoff run` leaves.

Usage: python3 scripts/ci_minutes.py build/signoff/mitrimbuffer [more folders]

Each simulation runs in a folder of its own holding run.log.cmd (written as the run starts) and run.log
(written to its end); a command bench holds command.log.cmd and command.log instead. A run's time is
the one file's time less the other's: wall time of one process, which is its CPU time while the
machine has a core for each worker and the process runs one thread. A folder that holds other run
folders below it (a planted fault's whole sign-off run) is not counted itself, so that no time is
counted twice; its runs are. The folders are grouped by their path under the given folder without
the last part (spec/startup, and so on).

Prints one line per group (runs, minutes, the longest run), the sum and the longest run of all, as a
Markdown table. Exits 1 when a folder holds no run, a run has no log or a log older than its start.
A run stopped by a time-out is counted to its log's last write, which can be short of its end.
"""
import os
import sys


class RunError(Exception):
    pass


MARKERS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))


def runs(top):
    """[(group, run, seconds)] of every run folder under top that holds no run folder below it."""
    if not os.path.isdir(top):
        raise RunError("%s is not a folder" % top)
    marked = []
    for here, dirs, files in os.walk(top):
        dirs.sort()
        for start_name, log_name in MARKERS:
            if start_name in files:
                marked.append((here, start_name, log_name))
    folders = {m[0] for m in marked}
    found = []
    for here, start_name, log_name in marked:
        if any(f.startswith(here + os.sep) for f in folders):
            continue
        start = os.path.getmtime(os.path.join(here, start_name))
        log = os.path.join(here, log_name)
        if not os.path.isfile(log):
            raise RunError("%s has no %s: the run did not write its log" % (here, log_name))
        seconds = os.path.getmtime(log) - start
        if seconds < 0:
            raise RunError("%s: %s is older than %s" % (here, log_name, start_name))
        rel = os.path.relpath(here, top)
        group = os.path.dirname(rel) or rel
        found.append((group, os.path.basename(rel), seconds))
    if not found:
        raise RunError("no run folder (run.log.cmd or command.log.cmd) under %s" % top)
    return found


def table(found):
    """{group: (runs, seconds, (longest seconds, its run))} and the totals."""
    groups = {}
    for group, run, seconds in found:
        n, total, longest = groups.get(group, (0, 0.0, (-1.0, "")))
        if seconds > longest[0]:
            longest = (seconds, run)
        groups[group] = (n + 1, total + seconds, longest)
    total = sum(g[1] for g in groups.values())
    longest = max(((s, g + "/" + r) for g, r, s in found), key=lambda x: x[0])
    return groups, total, longest


def main(argv):
    if not argv:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    found = []
    try:
        for top in argv:
            found += [(os.path.join(os.path.basename(os.path.normpath(top)), g), r, s)
                      for g, r, s in runs(top)]
    except RunError as e:
        print("ci_minutes: %s" % e, file=sys.stderr)
        return 1
    groups, total, longest = table(found)
    print("| runs of | runs | CPU-minutes | longest run, minutes |")
    print("|---|---|---|---|")
    for group in sorted(groups, key=lambda g: -groups[g][1]):
        n, seconds, (ls, lr) = groups[group]
        print("| %s | %d | %.1f | %.1f (%s) |" % (group, n, seconds / 60, ls / 60, lr))
    print("| all | %d | %.1f | %.1f (%s) |" % (len(found), total / 60, longest[0] / 60, longest[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
