import numpy as np
import pytest

from arlem import replay
from arlem.report import MeasurementError


def log(rows, reltol, cpu=12.5, unknown=0, read=None):
    lines = ["Transient analysis time = %g" % cpu]
    for k, (y_mv, dout, q, edge) in enumerate(rows):
        lines.append(f"replay_strobe n={k} y_mv={y_mv} dout={dout} q={q} edge_ns={edge}")
    lines += [f"reltol_loop = {reltol}", f"strobes_read = {len(rows) if read is None else read}",
              f"unknown = {unknown}"]
    return lines


REFERENCE = [(2.0, 1, 1, 1.5), (-2.0, 0, 0, 1.4), (0.2, 1, 1, -1), (-0.3, 0, 0, -1), (5.0, 1, 1, 1.3)]


def runs(**tables):
    out = {}
    for name, rows in tables.items():
        reltol = float(name.replace("r", "").replace("m", "e-"))
        table, read_reltol, cpu = replay.read_run(log(rows, reltol))
        out[read_reltol] = (table, cpu)
    return out


def test_reads_a_run():
    table, reltol, cpu = replay.read_run(log(REFERENCE, 1e-6, cpu=33.0))
    assert reltol == 1e-6 and cpu == 33.0
    assert table.shape == (5, 4)
    assert table[1].tolist() == [-2.0, 0, 0, 1.4]


@pytest.mark.parametrize("change", [dict(unknown=1), dict(read=4)])
def test_refuses_a_bad_run(change):
    with pytest.raises(MeasurementError):
        replay.read_run(log(REFERENCE, 1e-3, **change))


def test_refuses_a_missing_strobe():
    lines = [line for line in log(REFERENCE, 1e-3) if not line.startswith("replay_strobe n=2 ")]
    with pytest.raises(MeasurementError):
        replay.read_run(lines)


def test_a_flip_inside_the_band_passes():
    loose = list(REFERENCE)
    loose[2] = (0.2, 0, 0, 1.6)
    rows = replay.compare(runs(r1m6=REFERENCE, r1m3=loose))
    assert rows[0]["reltol"] == 1e-3
    assert rows[0]["differs"] == 0 and rows[0]["differs_in_band"] == 1
    assert rows[0]["passes"]
    assert replay.chosen(rows) == 1e-3


def test_a_wrong_decision_outside_the_band_fails():
    loose = list(REFERENCE)
    loose[0] = (2.0, 0, 0, 1.5)
    rows = replay.compare(runs(r1m6=REFERENCE, r1m4=REFERENCE, r1m3=loose))
    by_reltol = {row["reltol"]: row for row in rows}
    assert by_reltol[1e-3]["differs"] == 1 and by_reltol[1e-3]["new_against_sign"] == 1
    assert not by_reltol[1e-3]["passes"]
    assert replay.chosen(rows) == 1e-4


def test_a_late_edge_or_a_split_fails():
    late = list(REFERENCE)
    late[4] = (5.0, 1, 1, 48.2)
    split = list(REFERENCE)
    split[1] = (-2.0, 0, 1, 48.0)
    rows = replay.compare(runs(r1m6=REFERENCE, r1m4=late, r1m5=split))
    by_reltol = {row["reltol"]: row for row in rows}
    assert by_reltol[1e-4]["late_edges"] == 1 and not by_reltol[1e-4]["passes"]
    assert by_reltol[1e-5]["split"] == 1 and not by_reltol[1e-5]["passes"]
    assert replay.chosen(rows) == 1e-6


def test_the_loosest_passing_needs_every_tighter_one():
    bad = list(REFERENCE)
    bad[4] = (5.0, 0, 0, 1.3)
    rows = replay.compare(runs(r1m6=REFERENCE, r1m5=bad, r1m3=REFERENCE))
    assert replay.chosen(rows) == 1e-6


def test_strobes_that_change_sign_between_runs_are_not_compared():
    moved = list(REFERENCE)
    moved[0] = (-0.9, 0, 0, 1.5)
    rows = replay.compare(runs(r1m6=REFERENCE, r1m3=moved))
    assert rows[0]["outside_band"] == 2 and rows[0]["differs"] == 0


def test_strobe_times_interpolate_the_rising_crossings():
    time = np.arange(0, 10.0)
    strobe = np.array([0, 0, 2, 2, 0, 0, 0, 2, 2, 0], float)
    assert replay.strobe_times(time, strobe, 2.0).tolist() == [1.5, 6.5]


def test_source_makes_the_rc_follow_y():
    offsets, y = replay.ramp(1e-3, -1e6, before=50e-9, after=400e-9, length=60e-9)
    drive = replay.source(y)
    out = np.empty_like(y)
    out[0] = y[0]
    for k in range(1, len(y)):
        # trapezoidal step of the RC
        a = replay.STEP / (2 * replay.RC)
        out[k] = (out[k - 1] * (1 - a) + a * (drive[k] + drive[k - 1])) / (1 + a)
    assert np.max(np.abs(out - y)) < 3e-5


def test_simplify_stays_within_its_tolerance():
    time = np.linspace(0, 1e-6, 4001)
    value = 1e-3 * np.sin(2 * np.pi * 3e6 * time) + 2e-4 * (time > 0.5e-6)
    kept_time, kept_value = replay.simplify(time, value, 1e-6)
    assert len(kept_time) < len(time) / 4
    assert np.max(np.abs(np.interp(time, kept_time, kept_value) - value)) <= 1e-6 * (1 + 1e-9)


def test_window_bridges_the_kickback():
    time = np.arange(-100e-9, 200e-9, 0.1e-9)
    y = 1e-3 + 1e4 * time
    y[(time > 1e-9) & (time < 2e-9)] += 5e-3
    offsets, stretch = replay.window(time, y, 0.0)
    assert np.max(np.abs(stretch - (1e-3 + 1e4 * offsets))) < 1e-9


def test_timeline_refuses_overlapping_stretches():
    stretch = replay.ramp(1e-3, 0.0)
    with pytest.raises(ValueError):
        replay.timeline([1e-6, 1.1e-6], [stretch, stretch], 2e-6)


def test_table_names_every_tolerance():
    rows = replay.compare(runs(r1m6=REFERENCE, r1m3=REFERENCE))
    lines = replay.table_lines(rows, 0.5)
    assert lines[2].startswith("| 0.001 |") and lines[3].startswith("| 1e-06 |")


def test_a_strobe_whose_y_crosses_zero_in_the_decision_is_not_compared():
    loose = list(REFERENCE)
    loose[0] = (2.0, 0, 0, 1.5)
    change = np.array([-2.5, 0.0, 0.0, 0.0, 0.0])
    rows = replay.compare(runs(r1m6=REFERENCE, r1m3=loose), change=change)
    assert rows[0]["outside_band"] == 2 and rows[0]["differs"] == 0 and rows[0]["passes"]


def test_reads_the_changes_of_the_cases(tmp_path):
    path = tmp_path / "cases.csv"
    path.write_text("case,kind,change_mv\n0,ramp,-0.6\n1,record,1.25\n")
    assert replay.read_changes(path).tolist() == [-0.6, 1.25]
    path.write_text("case,kind\n0,ramp\n")
    with pytest.raises(MeasurementError):
        replay.read_changes(path)
