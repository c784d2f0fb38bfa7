# --------------------------------------------------------------------------------------------
# test_gmid.py - known-answer tests of the gm/ID table builder
# --------------------------------------------------------------------------------------------
"""Short tests of the gm/ID table builder (python/mindal/gmid.py).

The known answers come from a synthetic sweep written here: a square-law device
ID = K (VGS - VT)^2 above VT has gm/ID = 2/(VGS - VT) exactly, and an exponential
sub-threshold current crosses the threshold criterion at a known VGS. One point is also
checked against a by-hand finite difference of a real ngspice sweep when build/gmid holds one.
"""

from pathlib import Path

import numpy as np
import pytest

from mindal import gmid

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_raw(path: Path, vgs, columns: dict) -> Path:
    names = ["v-sweep"] + list(columns)
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for j, v in enumerate(vgs):
            fh.write(" ".join(f"{x:.9e}" for x in [v] + [columns[n][j] for n in columns]) + "\n")
    return path


def square_law_raw(tmp_path: Path, vt=0.4, k=1e-4, vt_lin=0.3, slope_mv=80.0):
    """One length (0.13 um) of a synthetic NMOS sweep at tt (VDD = 1.2 V)."""
    vgs = np.arange(0.0, 1.2001, 0.005)
    ida = np.where(vgs > vt, k * (vgs - vt) ** 2, 1e-15)
    idb = ida * 1.01  # gds = 0.01 * ID / 10 mV = ID (in siemens per ampere)
    # Linear-region sweep: exponential below vt_lin, crossing 1e-9 A at vgs = vt_lin.
    idc = 1e-9 * 10 ** ((vgs - vt_lin) / (slope_mv * 1e-3))
    ide = 1e-9 * 10 ** ((vgs - vt_lin - 0.07) / (slope_mv * 1e-3))
    cols = {"i(va0)": -ida, "i(vb0)": -idb, "i(vc0)": -idc, "i(ve0)": -ide}
    return write_raw(tmp_path / "raw_nmos_tt.txt", vgs, cols)


def test_square_law_gm_over_id(tmp_path):
    raw = square_law_raw(tmp_path)
    rows, _ = gmid.tables_from_raw(raw, "tt", lengths=(0.13,))
    table = {c: np.array([r[i] for r in rows]) for i, c in enumerate(gmid.TABLE_COLUMNS)}
    at = np.isclose(table["vgs"], 0.6)
    assert at.sum() == 1
    # gm/ID = 2/(0.6 - 0.4) = 10 /V: a factor of 2 (or a swapped derivative) fails.
    assert table["gm_id"][at][0] == pytest.approx(10.0, rel=0.01)
    # ID/W in uA/um: 1e-4 * 0.04 / 2 um = 2 uA/um.
    assert table["id_w_ua_um"][at][0] == pytest.approx(2.0, rel=1e-6)
    # gds = ID (see square_law_raw), so gm/gds = gm/ID = 10.
    assert table["gm_gds"][at][0] == pytest.approx(10.0, rel=0.02)


def test_threshold_known_crossing(tmp_path):
    # The criterion is 100 nA per square: W/L = 2/0.13, so 1.54 uA; the synthetic current
    # reaches it (80 mV per decade above 1 nA at 0.3 V) at 0.3 + 0.08*log10(1538.5) = 0.555 V.
    raw = square_law_raw(tmp_path)
    _, vth = gmid.tables_from_raw(raw, "tt", lengths=(0.13,))
    by_vsb = {r[2]: r[3] for r in vth}
    expect = 0.3 + 0.08 * np.log10(100e-9 * 2 / 0.13 / 1e-9)
    assert by_vsb[0.0] == pytest.approx(expect, abs=1e-3)
    # The body-biased sweep sits 70 mV higher: a swapped pair of sweeps fails.
    assert by_vsb[0.6] - by_vsb[0.0] == pytest.approx(0.07, abs=1e-3)


def test_lookup_strong_inversion_side(tmp_path):
    raw = square_law_raw(tmp_path)
    rows, _ = gmid.tables_from_raw(raw, "tt", lengths=(0.13,))
    path = tmp_path / "nmos_tt.csv"
    gmid.write_csv(path, gmid.TABLE_COLUMNS, rows)
    table = gmid.read_table(path)
    got = gmid.lookup(table, 0.13, 10.0)
    assert got["vgs"] == pytest.approx(0.6, abs=0.01)
    got = gmid.lookup(table, 0.13, 5.0)  # 2/(VGS - VT) = 5 at VGS = 0.8
    assert got["vgs"] == pytest.approx(0.8, abs=0.01)
    with pytest.raises(gmid.GmidTableError):
        gmid.lookup(table, 0.5, 10.0)  # no such length


def test_real_sweep_by_hand():
    """One point of a real sweep against a finite difference taken here by hand."""
    raw = ROOT / "build" / "gmid" / "run_nmos_tt" / "raw_nmos_tt.txt"
    if not raw.exists():
        pytest.fail("build/gmid has no tt NMOS sweep: run `make gmid` first")
    names, data = gmid.read_raw(raw)
    j = int(np.argmin(np.abs(data[:, 0] - 0.5)))  # VGS = 0.5 V, L = 0.13 um
    ia = np.abs(data[:, names.index("i(va0)")])
    gm_hand = (ia[j + 1] - ia[j - 1]) / (data[j + 1, 0] - data[j - 1, 0])
    table = gmid.read_table(ROOT / "build" / "gmid" / "nmos_tt.csv")
    sel = np.isclose(table["l_um"], 0.13) & np.isclose(table["vgs"], data[j, 0])
    assert table["gm"][sel][0] == pytest.approx(gm_hand, rel=1e-3)
    assert table["gm_id"][sel][0] == pytest.approx(gm_hand / ia[j], rel=1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidTableError, match="missing"):
        gmid.read_table(tmp_path / "nmos_tt.csv")


def test_garbled_table_fails():
    with pytest.raises(gmid.GmidTableError, match="garbled"):
        gmid.read_table(CASES / "gmid_garbled.csv")


def test_headerless_table_fails():
    with pytest.raises(gmid.GmidTableError, match="header"):
        gmid.read_table(CASES / "gmid_noheader.csv")


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / "raw_nmos_tt.txt"
    bad.write_text("v-sweep i(va0)\n0.0 1e-9\n0.005 x\n")
    with pytest.raises(gmid.GmidTableError, match="garbled"):
        gmid.read_raw(bad)
