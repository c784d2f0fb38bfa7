# ----------------------------------------------------------------------------------------------
# offsetbench.py - offset bench: transistor drift run, then trim search
# ----------------------------------------------------------------------------------------------
"""Command bench of the offset rows, one run a mismatch sample: python -m mindal.offsetbench"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from mindal import modelbench, modelparams

ROOT = modelparams.ROOT
DECK = ROOT / "bench" / "offset.sp"
SOURCES = [ROOT / "rtl" / "calibration.sv", ROOT / "model" / "mindal_model.sv",
           ROOT / "bench" / "offset_sweep.sv"]

# ---- Figures ----
DRIFT_FIGURES = ("offset_mv", "offset_abs_mv", "w1_mv", "w2_mv", "w4_mv", "w8_mv", "vx_cm_v",
                 "u1_start_mv", "ramp_reruns", "offset_chop_mv", "offset_chop_abs_mv",
                 "vos_x_mv", "swap_u1_mv", "swap_x_mv", "cp_factor", "swap_ratio", "swap_dev")
CAL_FIGURES   = ("code", "residual_mv", "residual_abs_mv")


def run_tool(cmd: list, workdir: Path, log: Path) -> str:
    """Run one tool in workdir, its output into log; raise on a non-zero exit."""
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, cwd=workdir, stdout=fh, stderr=subprocess.STDOUT)
    text = log.read_text()
    if proc.returncode != 0:
        raise modelparams.ExtractionError(f"{cmd[0]} exited {proc.returncode} (log {log})")
    return text


def run(header: Path, netlist: Path, workdir: Path) -> None:
    # ---- 1. Transistors: drift of u1 at code 0, codes +1, -2, +4, -8, then chopped ----
    log   = modelparams.run_deck(DECK, header, netlist, workdir, "offset")
    drift = modelparams.read_figures(log, DRIFT_FIGURES)
    for name in DRIFT_FIGURES:
        print(f"{name} = {drift[name]:.6g}")

    # ---- 2. Model: the start-up search with this sample's offset and weights ----
    params = workdir / "offset_cal.params"
    params.write_text("".join(f"{k}_v {drift[k + '_mv'] * 1e-3:.9e}\n"
                              for k in ("w1", "w2", "w4", "w8")))
    vos = f"{drift['offset_mv']:.9e}"
    vvp = workdir / "offset_cal.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in SOURCES],
             workdir, workdir / "offset_cal.iverilog.log")
    out = run_tool(["vvp", "-n", str(vvp), f"+params={params}", f"+from_mv={vos}",
                    f"+to_mv={vos}", "+step_mv=1"], workdir,
                   workdir / "offset_cal.vvp.log")
    cal = modelparams.read_figures(out, CAL_FIGURES)
    print(f"code = {int(cal['code'])}")
    print(f"residual_mv = {cal['residual_mv']:.6g}")
    print(f"residual_abs_mv = {cal['residual_abs_mv']:.6g}")


def main() -> int:
    return modelbench.command("offsetbench", run)


if __name__ == "__main__":
    sys.exit(main())
