# --------------------------------------------------------------------------------------------
# gmid.py - gm/ID and threshold tables of the kit's sg13_lv MOS
# --------------------------------------------------------------------------------------------
"""gm/ID tables from ngspice sweeps: python3 -m mindal.gmid --out build/gmid (from python/)."""


from __future__ import annotations

import argparse
import concurrent.futures
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np


# ---- Sweeps (W = 2 um, ng = 1, several L in one deck) ----
#   a  VDS = VDD/2,         VSB = 0        ID, gm = dID/dVGS
#   b  VDS = VDD/2 + 10 mV, VSB = 0        gds = (ID_b - ID_a) / 10 mV
#   c  VDS = 50 mV,         VSB = 0        switch threshold
#   e  VDS = 50 mV,         VSB = VDD/2    switch threshold at mid-rail (body effect)
# Threshold: VGS at ID = 100 nA x W/L (design review R6). PMOS figures are magnitudes.
# Outputs: {nmos,pmos}_{corner}.csv and vth_{corner}.csv in --out (build output).

# name: (model section, supply in V, temperature in C)
CORNERS = {
    "tt": ("mos_tt", 1.2, 27.0),
    "slow_cold": ("mos_ss", 1.08, -40.0),
    "fast_hot": ("mos_ff", 1.32, 125.0),
    "ss_hot": ("mos_ss", 1.08, 125.0),  # the other switch-table corner of finding R6
}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
W_UM = 2.0
DVDS = 0.01  # V, drain step for gds
VDS_LIN = 0.05  # V, drain voltage of the threshold sweeps
ICONST_PER_SQ = 100e-9  # A, constant-current threshold criterion per W/L square
STEP = 0.005  # V, gate step

TABLE_COLUMNS = ("l_um", "w_um", "vds", "vgs", "id", "gm", "gds", "gm_id", "id_w_ua_um", "gm_gds")
VTH_COLUMNS = ("dev", "l_um", "vsb", "vth")


class GmidTableError(RuntimeError):
    """A table or raw sweep file is missing, empty or garbled."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidTableError("PDK_ROOT is not set")
    return Path(root)


def make_deck(dev: str, corner: str, lengths=LENGTHS_UM, step: float = STEP) -> str:
    """One ngspice deck sweeping every length of one device type at one corner."""
    section, vdd, temp = CORNERS[corner]
    s = 1.0 if dev == "nmos" else -1.0  # PMOS: every terminal voltage mirrored about the source
    lib = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    lines = [
        f"gm/ID sweep of sg13_lv_{dev} at {corner}",
        f".lib {lib} {section}",
        f".temp {temp}",
        "vg g 0 0",
        f"vbe be 0 {-s * vdd / 2:.4f}",
    ]
    names = []
    for k, l_um in enumerate(lengths):
        for tag, vds, bulk in (("a", vdd / 2, "0"), ("b", vdd / 2 + DVDS, "0"),
                               ("c", VDS_LIN, "0"), ("e", VDS_LIN, "be")):
            lines.append(f"v{tag}{k} d{tag}{k} 0 {s * vds:.4f}")
            lines.append(f"xm{tag}{k} d{tag}{k} g 0 {bulk} sg13_lv_{dev} w={W_UM}u l={l_um}u ng=1")
            names.append(f"i(v{tag}{k})")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {s * vdd:.4f} {s * step:.4f}",
        f"wrdata raw_{dev}_{corner}.txt {' '.join(names)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(dev: str, corner: str, out: Path, lengths=LENGTHS_UM, step: float = STEP) -> Path:
    """Write and run one deck in out/run_{dev}_{corner}/; return the raw data file."""
    run = out / f"run_{dev}_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "sweep.sp").write_text(make_deck(dev, corner, lengths, step))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, env=env,
                          capture_output=True, text=True, timeout=600)
    raw = run / f"raw_{dev}_{corner}.txt"
    (run / "ngspice.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not raw.exists():
        raise GmidTableError(f"ngspice failed for {dev} {corner}; see {run / 'ngspice.log'}")
    return raw


def read_raw(path: Path) -> tuple[list[str], np.ndarray]:
    """Read a wrdata file (one scale, named columns)."""
    path = Path(path)
    if not path.exists():
        raise GmidTableError(f"raw sweep {path} is missing")
    text = path.read_text().split("\n")
    names = text[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in text[1:] if ln.strip()])
    except ValueError as exc:
        raise GmidTableError(f"raw sweep {path} is garbled: {exc}") from exc
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(names):
        raise GmidTableError(f"raw sweep {path} is garbled or empty")
    return names, data


def tables_from_raw(raw: Path, corner: str, lengths=LENGTHS_UM):
    """Rows of the gm/ID table and of the threshold table from one raw sweep."""
    dev = "nmos" if "_nmos_" in Path(raw).name else "pmos"
    vdd = CORNERS[corner][1]
    names, data = read_raw(raw)
    vgs = np.abs(data[:, 0])
    col = {n.lower(): np.abs(data[:, i]) for i, n in enumerate(names)}
    rows, vth_rows = [], []
    for k, l_um in enumerate(lengths):
        ida, idb = col[f"i(va{k})"], col[f"i(vb{k})"]
        gm = np.gradient(ida, vgs)
        gds = (idb - ida) / DVDS
        for j in range(len(vgs)):
            if ida[j] <= 0:
                continue
            rows.append((l_um, W_UM, vdd / 2, vgs[j], ida[j], gm[j], gds[j], gm[j] / ida[j],
                         ida[j] / W_UM * 1e6, gm[j] / gds[j] if gds[j] > 0 else float("nan")))
        icrit = ICONST_PER_SQ * W_UM / l_um
        for tag, vsb in (("c", 0.0), ("e", vdd / 2)):
            idl = col[f"i(v{tag}{k})"]
            vth_rows.append((dev, l_um, vsb, threshold(vgs, idl, icrit)))
    return rows, vth_rows


def threshold(vgs: np.ndarray, ids: np.ndarray, icrit: float) -> float:
    """VGS where ID first crosses icrit, interpolated in log(ID)."""
    above = np.nonzero(ids >= icrit)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    j = above[0]
    l0, l1 = np.log(ids[j - 1]), np.log(ids[j])
    return float(vgs[j - 1] + (np.log(icrit) - l0) / (l1 - l0) * (vgs[j] - vgs[j - 1]))


def write_csv(path: Path, columns, rows) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(columns)
        for r in rows:
            w.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in r])


def read_table(path: Path) -> dict[str, np.ndarray]:
    """Read a gm/ID table; raise GmidTableError if it is missing, empty or garbled."""
    path = Path(path)
    if not path.exists():
        raise GmidTableError(f"gm/ID table {path} is missing (run python3 -m mindal.gmid)")
    with open(path, newline="") as fh:
        rows = list(csv.reader(fh))
    if not rows or tuple(rows[0]) != TABLE_COLUMNS:
        raise GmidTableError(f"gm/ID table {path} has no header {','.join(TABLE_COLUMNS)}")
    if len(rows) < 2:
        raise GmidTableError(f"gm/ID table {path} has no rows")
    try:
        data = np.array([[float(x) for x in r] for r in rows[1:]])
    except ValueError as exc:
        raise GmidTableError(f"gm/ID table {path} is garbled: {exc}") from exc
    if data.shape[1] != len(TABLE_COLUMNS):
        raise GmidTableError(f"gm/ID table {path} has rows of the wrong length")
    table = {c: data[:, i] for i, c in enumerate(TABLE_COLUMNS)}
    if not np.all(np.isfinite(table["id"])) or np.any(table["id"] <= 0):
        raise GmidTableError(f"gm/ID table {path} has non-positive or non-finite currents")
    return table


def lookup(table: dict[str, np.ndarray], l_um: float, gm_id: float) -> dict[str, float]:
    """ID/W, VGS, gm/gds of one length at a gm/ID, on the strong-inversion side of the peak."""
    sel = np.isclose(table["l_um"], l_um)
    if not np.any(sel):
        raise GmidTableError(f"no length {l_um} um in the table")
    g = table["gm_id"][sel]
    top = int(np.argmax(g))
    g = g[top:]
    if not g[-1] <= gm_id <= g[0]:
        raise GmidTableError(f"gm/ID {gm_id} outside {g[-1]:.3g}..{g[0]:.3g} at L = {l_um} um")
    out = {}
    for key in ("id_w_ua_um", "vgs", "gm_gds"):
        y = table[key][sel][top:]
        out[key] = float(np.interp(gm_id, g[::-1], y[::-1]))  # gm/ID falls with VGS
    return out


def build(out: Path, corners=tuple(CORNERS), lengths=LENGTHS_UM, step: float = STEP,
          workers: int = 2) -> list[Path]:
    """Run every sweep (at most `workers` ngspice at once) and write the CSV tables."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(d, c) for c in corners for d in ("nmos", "pmos")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        raws = list(pool.map(lambda j: run_sweep(j[0], j[1], out, lengths, step), jobs))
    written = []
    for corner in corners:
        vth_all = []
        for dev in ("nmos", "pmos"):
            raw = raws[jobs.index((dev, corner))]
            rows, vth_rows = tables_from_raw(raw, corner, lengths)
            path = out / f"{dev}_{corner}.csv"
            write_csv(path, TABLE_COLUMNS, rows)
            written.append(path)
            vth_all += vth_rows
        path = out / f"vth_{corner}.csv"
        write_csv(path, VTH_COLUMNS, vth_all)
        written.append(path)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gmid", help="folder for the tables and run folders")
    ap.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    args = ap.parse_args(argv)
    for path in build(Path(args.out), tuple(args.corners)):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
