#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py    run time of every bench run in a sign-off folder
# ----------------------------------------------------------------------------
"""Usage: python3 tools/bench_times.py [build/signoff/allband]

Each run folder holds the deck that signoff wrote (run.sp) and the simulator's
log (run.log), or for a command bench its command line (command.log.cmd) and
its log (command.log); the time between their last writes is the run's wall
time, which for single-threaded ngspice runs is their CPU time to within the
machine's load. Prints one row a bench: runs, mean and longest seconds.
"""
import pathlib
import sys

# what signoff writes when a run starts, and the log that it ends with
RECORDS = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]


def main(arguments):
    folder = pathlib.Path(arguments[0] if arguments else "build/signoff/allband") / "spec"
    benches = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not benches:
        print(f"error: no bench runs under {folder}", file=sys.stderr)
        return 1
    print(f"{'bench':<14}{'runs':>6}{'mean s':>10}{'longest s':>12}")
    for bench in benches:
        times = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            pairs = [(run / start, run / end) for start, end in RECORDS
                     if (run / start).is_file() and (run / end).is_file()]
            if len(pairs) != 1:
                print(f"error: {run} holds neither run.sp and run.log nor command.log.cmd and command.log",
                      file=sys.stderr)
                return 1
            start, end = pairs[0]
            times.append(end.stat().st_mtime - start.stat().st_mtime)
        print(f"{bench.name:<14}{len(times):>6}{sum(times) / len(times):>10.1f}{max(times):>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
