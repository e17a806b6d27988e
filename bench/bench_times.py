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


def fault_times(run_folder):
    """[(fault, seconds, bench runs)] for each fault rerun under run_folder/faults, its seconds from the tool
    runs in its own folder and its bench runs as bench_times gives them."""
    faults = Path(run_folder) / "faults"
    if not faults.is_dir():
        return []
    found = []
    for folder in sorted(path for path in faults.iterdir() if path.is_dir()):
        commands = sorted(folder.glob("*.log.cmd"))
        if not commands:
            raise ValueError(f"{folder} holds no command of a fault run")
        seconds = 0.0
        for command in commands:
            log = command.with_suffix("")
            if not log.exists():
                raise ValueError(f"{command} has no log beside it")
            seconds += log.stat().st_mtime - command.stat().st_mtime
        runs = bench_times(folder / "run") if (folder / "run" / "spec").is_dir() else []
        found.append((folder.name, seconds, runs))
    return found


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

    # FAULT RERUNS
    try:
        faults = fault_times(argv[1])
    except ValueError as error:
        print(f"fault times: {error}", file=sys.stderr)
        return 1
    if faults:
        for fault, seconds, runs in faults:
            print(f"fault time {fault}: {seconds:.0f} s")
            for bench, run, bench_seconds in runs:
                print(f"fault time {fault} {bench} {run}: {bench_seconds:.0f} s")
        rerun = [run for _, _, runs in faults for run in runs]
        print(f"core minutes {Path(argv[1]).name} with fault reruns: {core_minutes(times + rerun):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
