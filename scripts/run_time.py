#!/usr/bin/env python3
"""Runs, minutes and core-minutes of each bench in sign-off run folders: python3 scripts/run_time.py build/signoff/*."""

import argparse
import os
import sys
from collections import defaultdict


def runs(folder):
    """(bench, run, minutes, start, end) of every run under a sign-off folder's spec/ and under
    the spec/ of each planted fault's rerun."""
    found = simulations(os.path.join(folder, "spec"), "")
    faults = os.path.join(folder, "faults")
    for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
        found += simulations(os.path.join(faults, fault, "run", "spec"), "fault %s: " % fault)
    return found


def simulations(spec, prefix):
    """(bench, run, minutes, start, end) of every run under one spec/ folder."""
    found = []
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            where = os.path.join(path, run)
            for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
                first, last = os.path.join(where, start), os.path.join(where, end)
                if os.path.exists(first) and os.path.exists(last):
                    began, ended = os.path.getmtime(first), os.path.getmtime(last)
                    found.append((prefix + bench, run, (ended - began) / 60, began, ended))
                    break
            else:
                raise SystemExit("error: %s has no finished run" % where)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args()
    table = defaultdict(list)
    every = []
    for folder in arguments.folders:
        name = os.path.basename(os.path.normpath(folder))
        found = runs(folder)
        if not found:
            raise SystemExit("error: no runs under %s" % folder)
        for bench, run, minutes, began, ended in found:
            table[(name, bench)].append(minutes)
            every.append((minutes, began, ended, "%s %s %s" % (name, bench, run)))
    print("| configuration | bench | runs | longest run (min) | core-minutes |")
    print("|---|---|---|---|---|")
    for (name, bench), minutes in sorted(table.items(), key=lambda item: -sum(item[1])):
        print("| %s | %s | %d | %.1f | %.1f |" % (name, bench, len(minutes), max(minutes), sum(minutes)))
    total = sum(item[0] for item in every)
    longest = max(every)
    span = (max(item[2] for item in every) - min(item[1] for item in every)) / 60
    print()
    print("core-minutes: %.1f" % total)
    print("longest run: %.1f min (%s)" % (longest[0], longest[3]))
    print("first start to last end: %.1f min" % span)


if __name__ == "__main__":
    sys.exit(main())
