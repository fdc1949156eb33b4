"""Run times of a signoff spec run"""
import os
import sys


class RunTimeError(ValueError):
    pass


def run_seconds(folder):
    """Wall time of one run: from the first file written in its folder to the last.

    A link (the logic's build, which a whole-circuit run links in) counts by its own
    time, never by its target's, which was built before the run."""
    times = []
    for base, _, files in os.walk(folder):
        times += [os.lstat(os.path.join(base, name)).st_mtime for name in files]
    if len(times) < 2:
        raise RunTimeError(f"{folder}: fewer than two files")
    return max(times) - min(times)


def bench_times(spec_dir):
    """{bench: [(run, seconds), ...]} for every run folder under spec_dir/BENCH/RUN."""
    if not os.path.isdir(spec_dir):
        raise RunTimeError(f"{spec_dir}: no such folder")
    benches = {}
    for bench in sorted(os.listdir(spec_dir)):
        path = os.path.join(spec_dir, bench)
        if not os.path.isdir(path):
            continue
        runs = [name for name in sorted(os.listdir(path)) if os.path.isdir(os.path.join(path, name))]
        if not runs:
            raise RunTimeError(f"{path}: no run folder")
        benches[bench] = [(run, run_seconds(os.path.join(path, run))) for run in runs]
    if not benches:
        raise RunTimeError(f"{spec_dir}: no bench folder")
    return benches


def table(benches):
    """Lines of a plain table: bench, runs, total and longest minutes."""
    lines = [f"{'bench':14s} {'runs':>4s} {'total min':>9s} {'longest min':>11s}  longest run"]
    rows = sorted(benches.items(), key=lambda item: -sum(s for _, s in item[1]))
    for bench, runs in rows:
        run, longest = max(runs, key=lambda item: item[1])
        total = sum(s for _, s in runs)
        lines.append(f"{bench:14s} {len(runs):4d} {total / 60:9.1f} {longest / 60:11.1f}  {run}")
    return lines


def main(argv):
    if len(argv) < 2:
        raise RunTimeError("usage: run_times.py SPEC_DIR ...  (e.g. build/signoff/NAME/spec)")
    for spec_dir in argv[1:]:
        print(f"run times in {spec_dir} (wall time of each single-thread run, first to last file)")
        print("\n".join(table(bench_times(spec_dir))))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (RunTimeError, OSError) as exc:
        print(f"run_times: {exc}", file=sys.stderr)
        sys.exit(1)
