"""Coupling ratio of the qfg decks' pair halves, on tables with a known answer."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
import qfg_post  # noqa: E402


def test_spread_is_the_same_in_both_orders(tmp_path, capsys):
    qfg_post.print_coupling({"a": 0.25, "b": 0.29})
    first = capsys.readouterr().out
    qfg_post.print_coupling({"a": 0.29, "b": 0.25})
    second = capsys.readouterr().out
    assert "kprime_spread_pct = 16" in first
    assert "kprime_spread_pct = 16" in second
    assert "kprime_min = 0.25" in first and "kprime_min = 0.25" in second


def test_ratio_of_an_undriven_input_or_above_one_fails():
    assert qfg_post.ratio(0.058, 0.2) == pytest.approx(0.29)
    with pytest.raises(measure.MeasureError):
        qfg_post.ratio(0.29, 0.0)
    with pytest.raises(measure.MeasureError):
        qfg_post.ratio(1.2, 1.0)


# HELD INPUTS
def write_held(folder, gates, inputs):
    """One table a driven input: frequency, the four gates, then vcmf, v1 and voutf."""
    for index in range(3):
        row = [1e5, *gates[index], *inputs[index]]
        (folder / f"coupling_{index}.txt").write_text(" ".join(f"{value:g}" for value in row) + "\n")


DRIVES = [(0.5, 0.0, 0.0), (0.0, 0.25, 0.0), (0.0, 0.0, 2.0)]
GATES = [(0.13, 0.003, 1e-4, 1e-4), (1e-4, 5e-4, 0.07, 0.002), (0.006, 0.56, 0.006, 0.54)]


def test_held_halves_read_their_own_gate_and_input(tmp_path):
    write_held(tmp_path, GATES, DRIVES)
    ratios = qfg_post.held_coupling(tmp_path)
    assert ratios == pytest.approx({"ota1_x1": 0.26, "ota1_x2": 0.28, "ota2_x1": 0.28, "ota2_x2": 0.27})


def test_input_that_moves_while_held_fails(tmp_path):
    drives = [(0.5, 0.0, 0.0), (0.0, 0.25, 0.0), (0.0, 0.05, 2.0)]
    write_held(tmp_path, GATES, drives)
    with pytest.raises(measure.MeasureError, match="v1 not held"):
        qfg_post.held_coupling(tmp_path)


def test_held_input_not_driven_fails(tmp_path):
    drives = [(0.5, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 2.0)]
    write_held(tmp_path, GATES, drives)
    with pytest.raises(measure.MeasureError, match="v1 not driven"):
        qfg_post.held_coupling(tmp_path)


def test_held_table_missing_or_short_fails(tmp_path):
    write_held(tmp_path, GATES, DRIVES)
    (tmp_path / "coupling_2.txt").unlink()
    with pytest.raises(measure.MeasureError):
        qfg_post.held_coupling(tmp_path)
    (tmp_path / "coupling_2.txt").write_text("1e5 0.006 0.56 0.006 0.54 0 0\n")
    with pytest.raises(measure.MeasureError):
        qfg_post.held_coupling(tmp_path)
