import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import aids  # noqa: E402


def write(folder, bench, corner, text, name="command.log"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_moved_lists_only_figures_beyond_one_percent(tmp_path):
    base, other = tmp_path / "base", tmp_path / "other"
    write(base, "qfg", "tt", "gate_op_mv = 10\ncorner_khz = 2.00\n")
    write(other, "qfg", "tt", "gate_op_mv = 5\ncorner_khz = 2.01\n")
    rows = aids.moved(aids.figures(base), aids.figures(other))
    assert rows == [("qfg", "tt", "gate_op_mv", 10.0, 5.0)]
    # the same change in the other direction, and a sign change, are caught too
    rows = aids.moved(aids.figures(other), aids.figures(base))
    assert rows == [("qfg", "tt", "gate_op_mv", 5.0, 10.0)]
    write(other, "qfg", "tt", "gate_op_mv = -10\ncorner_khz = 2.00\n")
    assert len(aids.moved(aids.figures(base), aids.figures(other))) == 1


def test_runs_that_differ_or_hold_nothing_fail(tmp_path):
    base, other = tmp_path / "base", tmp_path / "other"
    write(base, "qfg", "tt", "gate_op_mv = 10\n")
    write(other, "qfg", "slow_cold", "gate_op_mv = 10\n")
    with pytest.raises(aids.AidError):
        aids.moved(aids.figures(base), aids.figures(other))
    write(other, "qfg", "tt", "corner_khz = 1\n")
    write(base, "qfg", "slow_cold", "gate_op_mv = 10\n")
    with pytest.raises(aids.AidError):
        aids.moved(aids.figures(base), aids.figures(other))
    write(tmp_path / "empty", "qfg", "tt", "bench failed: timestep too small\n")
    with pytest.raises(aids.AidError):
        aids.figures(tmp_path / "empty")
    with pytest.raises(aids.AidError):
        aids.figures(tmp_path / "missing")
