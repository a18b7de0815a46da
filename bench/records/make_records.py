"""Corner records for the short benches"""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "model"))

from snorel.corner import Corner, RecordError  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def copy_record(run, name, run_name, out=HERE):
    """Check bench blocks' record of one corner and write it here, naming the run that made it."""
    corner = Corner.from_json(Path(run) / name / "corner.json", name=name)
    corner.source = f"bench blocks at {name}, {run_name}, copied by bench/records/make_records.py"
    path = Path(out) / f"corner_{name}.json"
    corner.to_json(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy bench blocks' corner records into bench/records.")
    parser.add_argument("run", help="the run's blocks folder, for example build/signoff/snorel/spec/blocks")
    parser.add_argument("run_name", help="the run in words, for example 'CI run of 2026-12-23 on commit 7727f50'")
    args = parser.parse_args(argv)
    for name in CORNERS:
        try:
            path = copy_record(args.run, name, args.run_name)
        except RecordError as error:
            print(f"make_records: {error}", file=sys.stderr)
            return 1
        print(f"make_records: {name} written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
