#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  the FSM through the stock ORFS flow
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from gotrim.flowreport import FlowReportError, figures

ROOT = Path(__file__).resolve().parent.parent
STAGE_DIR = Path("sky130hd") / "gotrim_fsm" / "base"


def fail(text):
    print(f"Error: {text}")
    sys.exit(1)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set; this bench runs under signoff")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"

    done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    if done.returncode != 0:
        fail(f"the flow failed, see {work / 'flow.log'}")

    try:
        found = figures(work / "reports" / STAGE_DIR, work / "logs" / STAGE_DIR)
    except FlowReportError as error:
        fail(str(error))

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
