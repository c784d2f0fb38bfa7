# ----------------------------------------------------------------------------------------------
# offsettemp.py - offset against temperature record from offset bench runs
# ----------------------------------------------------------------------------------------------
"""The offset against temperature record: python -m mindal.offsettemp --runs DIR --samples N"""

from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

from mindal import modelparams

# ---- Corners: each process at -40, 27 and 125 C (signoff/records/records.toml) ----
TEMPS     = (-40, 27, 125)
ROOM      = 27
PROCESSES = (("ss", 1.08, ("slow_cold", "ss_room_low", "ss_hot_low")),
             ("ff", 1.32, ("ff_cold_high", "ff_room_high", "fast_hot")))
RANK_AT   = "slow_cold"       # the picks: sample 1 and the two largest |offset| here
N_PICKS   = 2
FIGURES   = ("offset_mv", "w1_mv", "w2_mv", "w4_mv", "w8_mv", "offset_chop_mv", "code",
             "residual_mv")
FAILED    = "failed"
COLUMNS   = ("sample", "process", "vdd_v", "temp_c", "corner", "offset_mv", "code_27",
             "trimmed_mv", "offset_chop_mv", "code", "residual_mv")
WIDTHS    = (8, 7, 5, 6, 12, 9, 7, 10, 14, 6, 11)
RERUN_DT  = 0.1               # C: a picked run that stopped runs once more so far inside -40..125


def run_figures(runs: Path, corner: str, sample: int) -> dict:
    """The figures of one offset bench run, or {} where the run printed not all of them."""
    log = runs / corner / "spec" / "offset" / f"{corner}_sample_{sample}" / "command.log"
    try:
        return modelparams.read_figures(log.read_text(), FIGURES)
    except (OSError, modelparams.ExtractionError):
        return {}


def rerun_temp(temp: float) -> str:
    """-39.9, 27.1 or 124.9 C: the corner's temperature moved RERUN_DT inside the range."""
    return f"{temp + RERUN_DT if temp <= ROOM else temp - RERUN_DT:g}"


def figures_at(runs: Path, corner: str, temp: float, sample: int) -> tuple:
    """A sample's figures at a corner and the temperature of their run: the corner's own run,
    or where it printed not all of them, its rerun at rerun_temp; ({}, temp) if neither."""
    fig = run_figures(runs, corner, sample)
    if fig:
        return fig, f"{temp:g}"
    t = rerun_temp(temp)
    log = (runs / f"{corner}.rerun" / "spec" / "offset" / f"{corner}_temp_{t}_sample_{sample}"
           / "command.log")
    try:
        return modelparams.read_figures(log.read_text(), FIGURES), t
    except (OSError, modelparams.ExtractionError):
        return {}, f"{temp:g}"


def reruns(runs: Path, samples: int) -> list:
    """'corner samples temp' of each corner where a picked sample printed no figures and that
    has no rerun yet: samples 1 to the largest such (at least 2, signoff's least)."""
    chosen, _ = picks(runs, samples)
    out = []
    for _, _, corners in PROCESSES:
        for temp, corner in zip(TEMPS, corners):
            bad = [s for s in chosen if not run_figures(runs, corner, s)]
            if bad and not (runs / f"{corner}.rerun").exists():
                out.append(f"{corner} {max(2, max(bad))} {rerun_temp(temp)}")
    return out


def circuit_commit() -> str:
    """The commit the runs simulated, and the circuit's files changed since it."""
    def git(*args) -> str:
        return subprocess.run(["git", *args], cwd=modelparams.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "ip", "bench", "rtl", "model", "layout")
    return head + (" with changes in " + ", ".join(l[3:] for l in changed.splitlines())
                   if changed else "")


# ---- Trim held at the code found at 27 C ----
#   vtrim(code, w) = sign(code) * (t0 w1 + t1 2 w2 + t2 4 w4 + t3 8 w8),  t = bits of |code|
#   trimmed(T)     = offset(T) + vtrim(code_27, w(T))
# The model's residual of a held code (model/mindal_model.sv, vtrim; bench/offset_sweep.sv):
# after DONE the logic holds TRIM, so no search runs at T.
def vtrim_mv(code: int, fig: dict) -> float:
    mag = abs(code)
    m = ((mag >> 0) & 1) * fig["w1_mv"] + ((mag >> 1) & 1) * 2.0 * fig["w2_mv"] \
        + ((mag >> 2) & 1) * 4.0 * fig["w4_mv"] + ((mag >> 3) & 1) * 8.0 * fig["w8_mv"]
    return -m if code < 0 else m


def picks(runs: Path, samples: int) -> tuple:
    """Sample 1 and the N_PICKS largest |offset_mv| at RANK_AT; the samples that printed none."""
    ranked, missing = [], []
    for s in range(2, samples + 1):
        fig = run_figures(runs, RANK_AT, s)
        if fig:
            ranked.append((abs(fig["offset_mv"]), s))
        else:
            missing.append(s)
    ranked.sort(reverse=True)
    return [1] + [s for _, s in ranked[:N_PICKS]], missing


def fmt(value, spec: str) -> str:
    return FAILED if value is None else format(value, spec)


def record(runs: Path, samples: int) -> tuple:
    chosen, missing = picks(runs, samples)
    lines, failures = [], 0
    for s in chosen:
        for process, vdd, corners in PROCESSES:
            room, _ = figures_at(runs, corners[TEMPS.index(ROOM)], ROOM, s)
            code27 = int(room["code"]) if room else None
            for temp, corner in zip(TEMPS, corners):
                fig, at = figures_at(runs, corner, temp, s)
                if not fig:
                    failures += 1
                trimmed = vtrim_mv(code27, fig) + fig["offset_mv"] if fig and room else None
                cells = [str(s), process, f"{vdd:.2f}", at, corner,
                         fmt(fig.get("offset_mv"), ".4f"), fmt(code27, "d"), fmt(trimmed, ".4f"),
                         fmt(fig.get("offset_chop_mv"), ".4f"),
                         fmt(int(fig["code"]) if fig else None, "d"),
                         fmt(fig.get("residual_mv"), ".4f")]
                lines.append(" ".join(c.rjust(w) for c, w in zip(cells, WIDTHS)))
    return chosen, missing, lines, failures


def header(runs: Path, samples: int, chosen: list, missing: list) -> list:
    unranked = f" (no figures at {RANK_AT}: {', '.join(map(str, missing))})" if missing else ""
    return [
        f"# Generated by make offset-temp OTSAMPLES={samples} (python/mindal/offsettemp.py); circuit",
        f"# of commit {circuit_commit()}; runs in {runs}.",
        "# Each row is one run of the offset bench (signoff sim signoff/records/records.toml offset",
        f"# --corner C --samples {samples}, seeds 1 to {samples}): transistors, schematic with ota1",
        "# extracted (bench/offset.sp: untrimmed offset and trim bit weights, then CHOP = 1 and",
        "# TRIM = 0), then the start-up search on the model (rtl/calibration.sv, bench/offset_sweep.sv)",
        "# with that run's offset and weights.",
        "# Corners: ss 1.08 V, passives wcs: slow_cold (-40 C), ss_room_low (27 C), ss_hot_low (125 C);",
        "#          ff 1.32 V, passives bcs: ff_cold_high (-40 C), ff_room_high (27 C), fast_hot (125 C).",
        f"# Samples: 1 and the {N_PICKS} largest |offset_mv| at {RANK_AT} of samples 2 to {samples}: "
        + ", ".join(map(str, chosen)) + unranked + ".",
        "# offset_mv: untrimmed. code_27: the code the search finds at 27 C (27 C offset and weights);",
        "# trimmed_mv = offset_mv + vtrim(code_27, this run's weights): that code held after DONE.",
        "# offset_chop_mv: CHOP = 1, TRIM = 0. code, residual_mv: the search at this corner.",
        "# A picked sample's run that stopped (printed not all of its figures) is run once more,",
        f"# its corner {RERUN_DT:g} C inside -40..125 C (--at temp; other time steps): temp_c says so.",
        "# What has no figures reads 'failed'.",
        "#" + " ".join(c.rjust(w) for c, w in zip(COLUMNS, WIDTHS))[1:],
    ]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mindal.offsettemp")
    ap.add_argument("--runs", type=Path, default=Path("build/records/offset_temp"))
    ap.add_argument("--samples", type=int, required=True, help="samples 1 to N were run")
    ap.add_argument("--out", type=Path, default=Path("build/records/offset_temperature.txt"))
    ap.add_argument("--reruns", action="store_true", help="print the corners to run once more")
    args = ap.parse_args(argv)
    if args.reruns:
        for line in reruns(args.runs, args.samples):
            print(line)
        return 0
    chosen, missing, lines, failures = record(args.runs, args.samples)
    text = "\n".join(header(args.runs, args.samples, chosen, missing) + lines) + "\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")
    print(f"wrote {args.out}")
    if failures or missing or len(chosen) < 1 + N_PICKS:
        print(f"offsettemp: {failures} runs without figures, {len(missing)} samples unranked",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
