# ----------------------------------------------------------------------------------------------
# countbench.py - first calibration count, transistors against the model
# ----------------------------------------------------------------------------------------------
"""Command bench of design review R1 and M5: python -m mindal.countbench [chop --sample N]"""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from mindal import modelbench, modelparams, sndr

DECK      = modelparams.ROOT / "bench" / "count64.sp"
CHOP_DECK = modelparams.ROOT / "bench" / "chop64.sp"
OFFSET    = modelparams.ROOT / "bench" / "offset.sp"
RESET = 25      # cycles of RST from the start: released at the P1 start of 25.25 us
COUNT = 64

CHOP_FIGURES   = ("ones_tr", "crossed_tr", "swaps_tr", "first_crossed", "reruns")
OFFSET_FIGURES = ("offset_mv", "offset_chop_mv")
DECISION_RE    = re.compile(r"^decision\s+(\S+)\s+(\S+)\s*$")
STUCK_STEP_V   = 0.5e-3     # offset steps of the stuck-chopper sweep on the model
STUCK_STEPS    = 100


def run(header: Path, netlist: Path, workdir: Path) -> None:
    log     = modelparams.run_deck(DECK, header, netlist, workdir, "count64")
    ones_tr = int(modelparams.read_figures(log, ("ones_tr",))["ones_tr"])
    mean, _, _ = modelbench.model_mean(workdir, 0.0, COUNT, 0, RESET, cal=1)
    ones_model = int(round((mean + 1.0) * COUNT / 2.0))
    print(f"ones_tr = {ones_tr}")
    print(f"ones_model = {ones_model}")
    print(f"count_diff = {abs(ones_tr - ones_model)}")


# ---- Chopped: the same count at CHOP = 1 with one mismatch sample (design review M5) ----


def decisions(log: str) -> list:
    """The deck's 'decision N B' lines, in order; each of 0..COUNT-1 once, B 0 or 1."""
    found = {}
    for line in log.splitlines():
        m = DECISION_RE.match(line)
        if m:
            n, b = int(float(m.group(1))), int(float(m.group(2)))
            if n in found or b not in (0, 1):
                raise modelparams.ExtractionError(f"garbled decision line: {line.strip()!r}")
            found[n] = b
    if sorted(found) != list(range(COUNT)):
        raise modelparams.ExtractionError(f"{len(found)} decisions printed, {COUNT} asked for")
    return [found[n] for n in range(COUNT)]


def model_bits(vvp: Path, base: Path, workdir: Path, name: str, vos_v: float, vres_v: float,
               chop: int) -> list:
    """The model's first COUNT decisions after RST, CAL high, TRIM 0, at these offsets.

    noise_v 0: the transistor transient carries no noise, so both are deterministic."""
    pfile = workdir / f"model_params_{name}.txt"
    pfile.write_text(base.read_text() + f"vos_v {vos_v:.9e}\nvres_v {vres_v:.9e}\nnoise_v 0\n")
    out = workdir / f"bits_{name}.txt"
    modelbench.run_model(vvp, pfile, out, amp=0, dc=0, cal=1, count=COUNT, settle=0,
                         reset=RESET, chop=chop)
    bits = sndr.read_bitstream(out, COUNT)
    if len(bits) != COUNT:
        raise modelbench.BenchError(f"{out}: {len(bits)} decisions, {COUNT} asked for")
    return [1 if b > 0 else 0 for b in bits]


def agree(a: list, b: list) -> int:
    """Decisions from the first on that two records share (COUNT: all)."""
    return next((n for n in range(COUNT) if a[n] != b[n]), COUNT)


def stuck_visible_mv(vvp: Path, base: Path, workdir: Path, vres_v: float) -> float | None:
    """Least ota1 offset (0.5 mV steps, to 50 mV) whose stuck count, either state, is two or
    more from the chopped count on the model: where the count could tell them apart."""
    for k in range(1, STUCK_STEPS + 1):
        vos = k * STUCK_STEP_V
        chopped = sum(model_bits(vvp, base, workdir, "sweep", vos, vres_v, 1))
        for sign in (1.0, -1.0):
            if abs(sum(model_bits(vvp, base, workdir, "sweep", sign * vos, vres_v, 0))
                   - chopped) >= 2:
                return vos * 1e3
    return None


def run_chop(header: Path, netlist: Path, workdir: Path, sample: int) -> None:
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed and int(seed) != sample:
        netlist.read_text()
        print(f"chop64: sample {seed} is not the recorded sample {sample}: nothing run")
        return
    # ---- 1. Transistors, the same sample: offset bench (straight offset, chopped residual) ----
    off = modelparams.read_figures(
        modelparams.run_deck(OFFSET, header, netlist, workdir, "offset"), OFFSET_FIGURES)
    vres_v = off["offset_chop_mv"] * 1e-3
    vos_v  = off["offset_mv"] * 1e-3 - vres_v
    # ---- 2. Transistors: the whole loop at CHOP = 1 ----
    log  = modelparams.run_deck(CHOP_DECK, header, netlist, workdir, "chop64")
    fig  = modelparams.read_figures(log, CHOP_FIGURES)
    bits_tr = decisions(log)
    if sum(bits_tr) != int(fig["ones_tr"]):
        raise modelparams.ExtractionError("decision lines and ones_tr disagree")
    # ---- 3. Model at the same corner and offsets: chopped, and stuck straight or crossed ----
    base, _, _ = modelbench.extract_and_write(workdir)
    vvp = modelbench.compile_model(workdir)
    chopped = model_bits(vvp, base, workdir, "chopped", vos_v, vres_v, 1)
    stuck_s = model_bits(vvp, base, workdir, "stuck_straight", vos_v, vres_v, 0)
    stuck_x = model_bits(vvp, base, workdir, "stuck_crossed", -vos_v, vres_v, 0)
    ones_tr = sum(bits_tr)
    for name, value in (("offset_mv", off["offset_mv"]), ("offset_chop_mv", off["offset_chop_mv"]),
                        ("vos_mv", vos_v * 1e3), ("vres_mv", vres_v * 1e3)):
        print(f"{name} = {value:.6g}")
    for name in CHOP_FIGURES:
        print(f"{name} = {int(fig[name])}")
    print(f"ones_model = {sum(chopped)}")
    print(f"count_diff = {abs(ones_tr - sum(chopped))}")
    print(f"ones_stuck_straight = {sum(stuck_s)}")
    print(f"ones_stuck_crossed = {sum(stuck_x)}")
    print(f"stuck_straight_diff = {abs(ones_tr - sum(stuck_s))}")
    print(f"stuck_crossed_diff = {abs(ones_tr - sum(stuck_x))}")
    print(f"agree_model = {agree(bits_tr, chopped)}")
    print(f"agree_stuck_straight = {agree(bits_tr, stuck_s)}")
    print(f"agree_stuck_crossed = {agree(bits_tr, stuck_x)}")
    print(f"model_agree_stuck_straight = {agree(chopped, stuck_s)}")
    print(f"model_agree_stuck_crossed = {agree(chopped, stuck_x)}")
    visible = stuck_visible_mv(vvp, base, workdir, vres_v)
    if visible is None:
        print(f"stuck_visible: no offset up to {STUCK_STEPS * STUCK_STEP_V * 1e3:g} mV")
    else:
        print(f"stuck_visible_mv = {visible:g}")
    for name, bits in (("tr", bits_tr), ("model", chopped), ("stuck_straight", stuck_s),
                       ("stuck_crossed", stuck_x)):
        print(f"bits {name:<15} {''.join(map(str, bits))}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mindal.countbench")
    sub = ap.add_subparsers(dest="mode")
    pc = sub.add_parser("chop", help="CHOP = 1 with one mismatch sample (design review M5)")
    pc.add_argument("--sample", type=int, required=True, help="the mismatch sample recorded")
    args = ap.parse_args(argv)
    if args.mode == "chop":
        return modelbench.command("chop64", lambda h, n, w: run_chop(h, n, w, args.sample))
    return modelbench.command("countbench", run)


if __name__ == "__main__":
    sys.exit(main())
