#!/usr/bin/env python3
# ==============================================================================
# ci_times.py: sign-off time of each check and each bench
# ==============================================================================
import argparse
import json
import sys
from pathlib import Path


def rows(report):
    data = json.loads(Path(report).read_text())
    for check, result in data["checks"].items():
        yield data["name"], check, result["status"], float(result["seconds"])


def run_seconds(folder):
    """First to last file time of one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no file")
    return max(times) - min(times)


def bench_rows(spec):
    """Runs, summed and longest run time of each bench under a spec folder."""
    benches = sorted(path for path in Path(spec).iterdir() if path.is_dir())
    if not benches:
        raise ValueError(f"{spec} holds no bench folder")
    for bench in benches:
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if runs:
            yield bench.name, len(runs), sum(runs), max(runs)


def main():
    parser = argparse.ArgumentParser(prog="ci_times.py", description="Check and bench times of signoff runs.")
    parser.add_argument("--spec", action="append", default=[], help="a configuration's spec folder of run folders")
    parser.add_argument("reports", nargs="+", help="report.json of each configuration")
    args = parser.parse_args()
    try:
        lines = ["| Configuration | Check | Status | Time (s) |", "|---|---|---|---|"]
        total = 0.0
        for report in args.reports:
            for name, check, status, seconds in rows(report):
                lines.append(f"| {name} | {check} | {status} | {seconds:.0f} |")
                total += seconds
        lines.append(f"| sum of checks | | | {total:.0f} |")
        for spec in args.spec:
            lines += ["", f"Runs under `{spec}`:", "",
                      "| Bench | Runs | Wall time, summed (s) | Longest run (s) |", "|---|---|---|---|"]
            for bench, count, summed, longest in sorted(bench_rows(spec), key=lambda row: -row[2]):
                lines.append(f"| {bench} | {count} | {summed:.0f} | {longest:.0f} |")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"ci_times: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
