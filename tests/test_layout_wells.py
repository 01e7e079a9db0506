import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

NETLIST = """* extracted
.subckt cell vdd vss a b
X0 a a vdd vdd sg13_lv_pmos w=1u l=0.5u
X1 b a vss m sg13_lv_pmos w=1u l=0.5u
X2 b a vss m sg13_lv_pmos w=1u l=0.5u
C0 a vss 1f
.ends cell
"""

# NWell shapes in um: a 2 x 3 well on vdd, and an L-shaped well of two boxes on m
WELLS = [(0, 0, 2, 3), (10, 0, 14, 1), (10, 0, 11, 2)]
POINTS = "1 1 vdd\n10.5 0.5 m\n13 0.5 m\n"


def write_gds(path, boxes):
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.dbu = 0.001\n"
              "top = layout.create_cell('cell'); well = layout.layer(31, 0)\n"
              f"for box in {boxes!r}: top.shapes(well).insert(db.DBox(*box))\n"
              "layout.write(sys.argv[1])\n")
    subprocess.run([PYTHON_EXE, "-c", script, str(path)], check=True)


def wells(*arguments):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout/wells.py"), *map(str, arguments)],
                          capture_output=True, text=True)


@pytest.fixture
def case(tmp_path):
    write_gds(tmp_path / "cell.gds", WELLS)
    (tmp_path / "cell.spice").write_text(NETLIST)
    (tmp_path / "cell.wells").write_text(POINTS)
    return tmp_path


def add(case, gds="cell.gds"):
    return wells(case / gds, case / "cell.spice", "--points", case / "cell.wells", "--out", case / "out.spice")


def junction_lines(path):
    return [line.split() for line in path.read_text().splitlines()
            if "ddnwpsub" in line and not line.startswith("*")]


def test_one_junction_for_each_well(case):
    result = add(case)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = junction_lines(case / "out.spice")
    assert [line[1:4] for line in lines] == [["vdd", "vss", "ddnwpsub"], ["m", "vss", "ddnwpsub"]]
    assert lines[0][4:] == ["ab=6.0000p", "pb=10.0000u"]
    assert lines[1][4:] == ["ab=5.0000p", "pb=12.0000u"]


def test_junctions_inside_the_subcircuit_and_named(case):
    add(case)
    text = (case / "out.spice").read_text()
    assert text.index("ddnwpsub") < text.index(".ends")
    assert "* Xnwell1: n-well junction of m" in text


def test_well_missing_from_netlist_fails(case):
    add(case)
    write_gds(case / "more.gds", WELLS + [(20, 0, 23, 3)])
    result = wells(case / "more.gds", case / "out.spice")
    assert result.returncode == 1
    assert "(9.0000 um2, 12.0000 um) has no junction" in result.stdout


def test_spare_junction_fails(case):
    add(case)
    write_gds(case / "fewer.gds", WELLS[:1])
    result = wells(case / "fewer.gds", case / "out.spice")
    assert result.returncode == 1
    assert "Xnwell1 on m" in result.stdout


def test_well_with_no_net_fails(case):
    (case / "cell.wells").write_text("1 1 vdd\n")
    result = add(case)
    assert result.returncode == 2
    assert "no net for the n-well" in result.stderr


def test_well_on_two_nets_fails(case):
    (case / "cell.wells").write_text(POINTS + "13.5 0.5 vdd\n")
    result = add(case)
    assert result.returncode == 2
    assert "joins m, vdd" in result.stderr


def test_net_no_device_reaches_fails(case):
    (case / "cell.wells").write_text("1 1 vdd\n10.5 0.5 q\n")
    result = add(case)
    assert result.returncode == 2
    assert "no device reaches" in result.stderr


def test_missing_gds(case):
    result = add(case, "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_junction(case):
    (case / "bad.spice").write_text(NETLIST.replace(".ends", "Xnwell0 vdd vss ddnwpsub ab=6.0p\n.ends"))
    result = wells(case / "cell.gds", case / "bad.spice")
    assert result.returncode == 2
    assert "no ab in p and pb in u" in result.stderr


def test_garbled_points(case):
    (case / "cell.wells").write_text("1 vdd\n")
    result = add(case)
    assert result.returncode == 2
    assert "not 'x y net'" in result.stderr


def test_drawn_core():
    """Every n-well of the drawn core has its junction, and the pair and pseudo-resistor wells are there."""
    made = subprocess.run(["make", "-C", str(ROOT), "build/layout/renpilot_core.spice"],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    result = wells(ROOT / "build/layout/renpilot_core.gds", ROOT / "build/layout/renpilot_core.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    nets = [line[1] for line in junction_lines(ROOT / "build/layout/renpilot_core.spice")]
    for ota in ("xota1", "xota2"):
        for half in ("x1", "x2"):
            assert nets.count(f"{ota}_{half}_xr_m") == 1
