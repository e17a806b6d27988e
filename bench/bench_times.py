"""Wall time of every bench run of a sign-off run, from its logs."""

import sys
from pathlib import Path


def bench_times(run_folder):
    """[(bench, run, seconds)] for each run under run_folder/spec, from the command file and its log."""
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is missing, so no bench ran")
    times = []
    for command in sorted(spec.glob("*/**/*.log.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise ValueError(f"{command} has no log beside it")
        run = command.parent.relative_to(spec)
        times.append((run.parts[0], "/".join(run.parts[1:]) or "-", log.stat().st_mtime - command.stat().st_mtime))
    if not times:
        raise ValueError(f"no bench run found under {spec}")
    return times


def core_minutes(times):
    """Sum of the bench runs' wall times in minutes, each run on one core."""
    return sum(seconds for _, _, seconds in times) / 60


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py BUILD/signoff/NAME", file=sys.stderr)
        return 2
    try:
        times = bench_times(argv[1])
    except ValueError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    for bench, run, seconds in times:
        print(f"bench time {bench} {run}: {seconds:.0f} s")
    print(f"core minutes {Path(argv[1]).name}: {core_minutes(times):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
