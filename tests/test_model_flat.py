import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))
import bench  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402


def test_flat_puts_the_blocks_at_the_top():
    text = model.flat(bench.harness(4, 0))
    assert "renpilot_analog" not in text.split("Xbias")[1]
    assert any(line.startswith("Xcore vdd 0 vcmf v1 voutf") for line in text.splitlines())
    assert not any(" vss" in line for line in text.splitlines() if line.startswith(("Xbias", "Xcore", "Xc2")))


def test_flat_fails_on_a_harness_that_renames_a_port():
    text = bench.harness(4, 0).replace("Xdut vin vout", "Xdut vin out2")
    with pytest.raises(spice.SpiceError):
        model.flat(text)


def test_flat_fails_without_one_instance():
    with pytest.raises(spice.SpiceError):
        model.flat("Vdd vdd 0 1.2\n")
