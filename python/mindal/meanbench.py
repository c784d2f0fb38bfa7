# ----------------------------------------------------------------------------------------------
# meanbench.py - mean bench: transistors and model at half-scale DC
# ----------------------------------------------------------------------------------------------
"""Command bench of the mean, power and model-agreement rows: python -m mindal.meanbench"""

from __future__ import annotations

import sys
from pathlib import Path

from mindal import modelbench, modelparams

ROOT = modelparams.ROOT
DECK = ROOT / "bench" / "mean.sp"

# ---- The transistor bench's input and windows (bench/mean.sp) ----
VIN_V  = 0.2    # differential DC input, half scale
RESET  = 20     # cycles of RST from the start
SETTLE = 32     # decisions after the release, not counted
COUNT  = 256    # counted decisions

FIGURES = ("ones", "mean_fs", "error_pct", "power_uw", "u1_swing_v", "u2_swing_v", "vx2_cm_v", "reruns",
           "vx2_cm_dev_mv")


def run(header: Path, netlist: Path, workdir: Path) -> None:
    # ---- 1. Transistors ----
    log = modelparams.run_deck(DECK, header, netlist, workdir, "mean")
    fig = modelparams.read_figures(log, FIGURES)
    for name in FIGURES:
        print(f"{name} = {fig[name]:.6g}")

    # ---- 2. Model at the same corner and input ----
    model_mean, params, figures = modelbench.model_mean(workdir, VIN_V, COUNT, SETTLE,
                                                        RESET)
    print(f"model_mean = {model_mean:.6f}")
    print(f"model_diff_pct = {100.0 * abs(fig['mean_fs'] - model_mean):.4f}")
    modelbench.print_params(params, figures)


def main() -> int:
    return modelbench.command("meanbench", run)


if __name__ == "__main__":
    sys.exit(main())
