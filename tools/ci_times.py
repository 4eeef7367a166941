#!/usr/bin/env python3
# ==============================================================================
# ci_times.py: sign-off time of each check, from report.json
# ==============================================================================
import json
import sys
from pathlib import Path


def rows(report):
    data = json.loads(Path(report).read_text())
    for check, result in data["checks"].items():
        yield data["name"], check, result["status"], float(result["seconds"])


def main(reports):
    if not reports:
        sys.exit("ci_times: no report.json given")
    lines = ["| Configuration | Check | Status | Time (s) |", "|---|---|---|---|"]
    total = 0.0
    for report in reports:
        for name, check, status, seconds in rows(report):
            lines.append(f"| {name} | {check} | {status} | {seconds:.0f} |")
            total += seconds
    lines.append(f"| sum of checks | | | {total:.0f} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
