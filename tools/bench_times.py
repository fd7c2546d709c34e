#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py    run time of every bench run in a sign-off folder
# ----------------------------------------------------------------------------
"""Usage: python3 tools/bench_times.py [build/signoff/allband]

Each run folder holds the deck that signoff wrote (run.sp) and the simulator's
log (run.log); the time between their last writes is the run's wall time, which
for a single-threaded ngspice run is its CPU time to within the machine's load.
Prints one row a bench: runs, mean and longest seconds.
"""
import pathlib
import sys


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
            deck, log = run / "run.sp", run / "run.log"
            if not (deck.is_file() and log.is_file()):
                print(f"error: {run} lacks run.sp or run.log", file=sys.stderr)
                return 1
            times.append(log.stat().st_mtime - deck.stat().st_mtime)
        print(f"{bench.name:<14}{len(times):>6}{sum(times) / len(times):>10.1f}{max(times):>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
