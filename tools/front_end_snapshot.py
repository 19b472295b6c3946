"""Write the model's front end at one corner to a JSON file, for the logic bench that runs no ngspice."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vintre import bench, lane_model  # noqa: E402


def tree_name():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return found.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="run folder of the block runs")
    parser.add_argument("--reuse", action="store_true", help="take the block runs that an earlier snapshot left in the run folder")
    args = parser.parse_args(argv)

    folder = args.out or ROOT / "build" / "runs" / "front_end_snapshot" / args.corner
    front_end, *_ = bench.block_runs(folder, args.corner, "front_end_snapshot", reuse=args.reuse)
    source = (f"the model's block runs at {args.corner} (vintre.bench block_runs) on the cells of tree {tree_name()}, "
              f"by tools/front_end_snapshot.py (make snapshot)")
    lane_model.save_front_end(front_end, args.output, source)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
