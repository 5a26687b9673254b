#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def main() -> int:
    parser = argparse.ArgumentParser(description="Run the kit's stock ORFS flow on cal_sar.")
    parser.add_argument("work", type=Path, help="folder for every result, log and report")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not point at an ORFS flow folder", file=sys.stderr)
        return 2

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # The flow's own lvs target fails as installed, so the run stops at finish and the
    # controller's layout has no LVS.
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={HERE / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={args.cores}",
        "finish",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"flow stopped with exit code {result.returncode}, see {work / 'flow.log'}", file=sys.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
