"""CPU minutes of each bench of a whole run, from the files that each of its runs wrote.

    python3 -m hoyladder.cputime [build/signoff/hoyladder/spec]

Every ngspice run is one thread, so a run's time from its first file to its last is its CPU time, less the
moments before its first file and after its last.

signoff writes a run's folder while the run before it is still going, so a run that queued for a core is counted
from then, and a bench with more runs than its signoff sim had cores reads high.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "hoyladder" / "spec"


class CpuTimeError(ValueError):
    pass


def run_seconds(folder):
    """Seconds from the first file that a run folder holds to its last."""
    times = [path.stat().st_mtime for path in pathlib.Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise CpuTimeError(f"{folder}: a run needs at least two files to be timed, found {len(times)}")
    return max(times) - min(times)


def bench_seconds(spec):
    """{bench: [seconds of each run]} for every bench folder under a run's spec folder."""
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise CpuTimeError(f"{spec}: no such folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise CpuTimeError(f"{bench}: no run folders")
        found[bench.name] = [run_seconds(run) for run in runs]
    if not found:
        raise CpuTimeError(f"{spec}: no bench folders")
    return found


def table(found):
    lines = ["| bench | runs | CPU minutes |", "|---|---|---|"]
    for bench, seconds in found.items():
        lines.append(f"| {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} |")
    every = [value for seconds in found.values() for value in seconds]
    lines.append(f"| all | {len(every)} | {sum(every) / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of each bench of a whole run")
    parser.add_argument("spec", nargs="?", default=SPEC)
    args = parser.parse_args(argv)
    try:
        print("\n".join(table(bench_seconds(args.spec))))
    except (OSError, CpuTimeError) as error:
        print(f"cputime failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
