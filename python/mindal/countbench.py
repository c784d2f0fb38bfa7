# ----------------------------------------------------------------------------------------------
# countbench.py - first calibration count, transistors against the model
# ----------------------------------------------------------------------------------------------
"""Command bench of design review R1 (make r1-count): python -m mindal.countbench"""

from __future__ import annotations

import sys
from pathlib import Path

from mindal import modelbench, modelparams

DECK  = modelparams.ROOT / "bench" / "count64.sp"
RESET = 25      # cycles of RST from the start: released at the P1 start of 25.25 us
COUNT = 64


def run(header: Path, netlist: Path, workdir: Path) -> None:
    log     = modelparams.run_deck(DECK, header, netlist, workdir, "count64")
    ones_tr = int(modelparams.read_figures(log, ("ones_tr",))["ones_tr"])
    mean, _, _ = modelbench.model_mean(workdir, 0.0, COUNT, 0, RESET, cal=1)
    ones_model = int(round((mean + 1.0) * COUNT / 2.0))
    print(f"ones_tr = {ones_tr}")
    print(f"ones_model = {ones_model}")
    print(f"count_diff = {abs(ones_tr - ones_model)}")


def main() -> int:
    return modelbench.command("countbench", run)


if __name__ == "__main__":
    sys.exit(main())
