"""Time of each bench's runs in a signoff spec folder, from the times of the files they wrote.

Each run is one ngspice or command process on one thread, so the span from its first file
to its last is close to the CPU time it took. Usage: tools/run_times.py build/signoff/NAME/spec
"""
import os
import sys
from pathlib import Path


class RunTimesError(Exception):
    pass


def run_span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [os.stat(Path(root) / name).st_mtime for root, _, names in os.walk(folder) for name in names]
    if len(times) < 2:
        raise RunTimesError(f"{folder}: fewer than two files, so no span")
    return max(times) - min(times)


def bench_times(spec):
    """{bench: (runs, seconds)} over the run folders of every bench folder of spec."""
    spec = Path(spec)
    if not spec.is_dir():
        raise RunTimesError(f"{spec} is not a folder")
    result = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunTimesError(f"{bench}: no run folders")
        result[bench.name] = (len(runs), sum(run_span(run) for run in runs))
    if not result:
        raise RunTimesError(f"{spec}: no bench folders")
    return result


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[0])
    except (RunTimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{bench} {runs} {seconds:.0f}")
    print(f"total {sum(runs for runs, _ in times.values())} {sum(seconds for _, seconds in times.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
