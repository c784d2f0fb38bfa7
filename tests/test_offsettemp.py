# ----------------------------------------------------------------------------------------------
# test_offsettemp.py - known-answer tests of the offset against temperature record
# ----------------------------------------------------------------------------------------------

import pytest

from mindal import offsettemp as ot

W = {"w1_mv": 1.2, "w2_mv": 1.15, "w4_mv": 1.12, "w8_mv": 1.1}


# ---- The held code's correction ----


@pytest.mark.parametrize("code, want", [(0, 0.0), (1, 1.2), (-2, -2.3), (5, 1.2 + 4.48),
                                        (-15, -(1.2 + 2.3 + 4.48 + 8.8))])
def test_vtrim_by_hand(code, want):
    assert ot.vtrim_mv(code, W) == pytest.approx(want, abs=1e-12)


# ---- The record from run folders ----


def write_run(runs, corner, sample, offset, code, lines=None):
    d = runs / corner / "spec" / "offset" / f"{corner}_sample_{sample}"
    d.mkdir(parents=True)
    text = lines if lines is not None else (
        f"offset_mv = {offset}\nw1_mv = 1.2\nw2_mv = 1.15\nw4_mv = 1.12\nw8_mv = 1.1\n"
        f"offset_chop_mv = -0.3\ncode = {code}\nresidual_mv = 0.1\n")
    (d / "command.log").write_text(text)


def all_runs(runs, skip=None, bad=""):
    offsets = {1: 2.0, 2: -0.5, 3: 3.0, 4: -4.0}
    for _, _, corners in ot.PROCESSES:
        for k, corner in enumerate(corners):
            for s, vos in offsets.items():
                if (corner, s) == skip:
                    write_run(runs, corner, s, 0, 0, lines=bad)
                else:
                    write_run(runs, corner, s, vos + 0.1 * k, -2 if vos > 0 else 3)


def test_record_picks_and_held_code(tmp_path):
    all_runs(tmp_path)
    chosen, missing, lines, failures = ot.record(tmp_path, 4)
    assert (chosen, missing, failures) == ([1, 4, 3], [], 0)
    assert len(lines) == 3 * 6
    row = lines[0].split()   # sample 1, ss, -40 C: 2.0 mV, held code -2 of 27 C
    assert row[:5] == ["1", "ss", "1.08", "-40", "slow_cold"]
    assert float(row[7]) == pytest.approx(2.0 - 2.3, abs=1e-4)


@pytest.mark.parametrize("bad", ["", "offset_mv = nan\n", "offset_mv = 1.0\n"])
def test_record_run_without_figures_fails(tmp_path, bad):
    all_runs(tmp_path, skip=("ff_room_high", 3), bad=bad)
    chosen, missing, lines, failures = ot.record(tmp_path, 4)
    assert failures == 1
    ff = [l.split() for l in lines if l.split()[0] == "3" and l.split()[1] == "ff"]
    assert all(r[6] == "failed" and r[7] == "failed" for r in ff)


def test_rerun_listed_once_then_read(tmp_path):
    all_runs(tmp_path, skip=("ff_room_high", 3), bad="")
    assert ot.reruns(tmp_path, 4) == ["ff_room_high 3 27.1"]
    d = tmp_path / "ff_room_high.rerun" / "spec" / "offset" / "ff_room_high_temp_27.1_sample_3"
    d.mkdir(parents=True)
    (d / "command.log").write_text("offset_mv = 3.1\nw1_mv = 1.2\nw2_mv = 1.15\nw4_mv = 1.12\n"
                                   "w8_mv = 1.1\noffset_chop_mv = -0.3\ncode = -2\nresidual_mv = 0.8\n")
    assert ot.reruns(tmp_path, 4) == []
    chosen, missing, lines, failures = ot.record(tmp_path, 4)
    assert failures == 0
    row = [l.split() for l in lines if l.split()[:2] == ["3", "ff"]][1]
    assert row[3:5] == ["27.1", "ff_room_high"]
