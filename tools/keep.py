#!/usr/bin/env python3
# ==============================================================================
# keep.py: copy a run's printout into runs/ with its origin
# ==============================================================================
import argparse
import subprocess
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(prog="keep.py", description="Copy a run's printout into runs/.")
    parser.add_argument("--made-by", required=True, help="command that made the runs")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    source = Path(args.source)
    if not source.is_file() or not source.read_text().strip():
        sys.exit(f"keep: {source} is missing or empty")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    origin = f"{args.made_by} on commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty else "")
    body = source.read_text()
    if source.suffix == ".md":
        text = f"Copied by tools/keep.py from `{source}`, made by {origin}.\n\n" + body
    else:
        text = f"# copied by tools/keep.py from {source}, made by {origin}\n" + body
    Path(args.target).write_text(text)


if __name__ == "__main__":
    main()
