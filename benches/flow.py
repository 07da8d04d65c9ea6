#!/usr/bin/env python3
"""Flow bench: the control logic through the stock OpenROAD flow, figures from its reports."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
sys.path.insert(0, str(ROOT))

from tileclk import flowreport  # noqa: E402
from tileclk.spice import child_cpu  # noqa: E402


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not os.environ.get("FLOW_HOME"):
        print("FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    log = Path(os.environ["SIGNOFF_DIR"]) / "flow.log"

    # every process of the flow is waited for, so its CPU lands in this process's children
    cpu_before = child_cpu()
    start = time.monotonic()
    with open(log, "w") as output:
        run = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    cpu = child_cpu() - cpu_before
    if run.returncode != 0:
        print(f"the flow exited with {run.returncode}; see {log}", file=sys.stderr)
        return 1

    try:
        figures = flowreport.read_run(work)
    except (OSError, flowreport.ReportError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    for corner in flowreport.CORNERS:
        for check in flowreport.CHECKS:
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
