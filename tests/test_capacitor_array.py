import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kit import assert_ports_are_pins, region
from pelac import centroid
from pelac.centroid import CentroidError
from pelac.devices import Canvas, cap_cmim, new_layout
from pelac.primitives.capacitor_array import BUS_PITCH_UM, DUMMY, capacitor_array, order_tracks, place
from pelac.technology import RuleError, layer

ROOT = Path(__file__).resolve().parents[1]
UNIT_UM = 2.685


# cap_cmim limits

@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.145, 1.14), (1.14, 2.0), (2.0, 1.14), (75.0, 75.0),
                                  (1000.0, 1.3), (1.3, 1000.0), (2.0, 5.0), (5.0, 2.0)])
def test_cap_cmim_draws_its_sides(w, l):
    layout = new_layout()
    cell, _ = cap_cmim(layout, w, l)
    assert region(cell, "MIM").merged().count() == 1
    assert region(cell, "MIM").bbox() == db.Box(0, 0, round(w * 1000), round(l * 1000))


@pytest.mark.parametrize("w, l, rule", [
    (1.135, 2.0, "^w = 1.135 .*MIM.a"),
    (2.0, 1.135, "^l = 1.135 .*MIM.a"),
    (1.14, 1.14, "^w x l = 1.2996 .*MIM.f"),
    (75.0, 75.005, "^w x l = 5625.4 .*MIM.g"),
    (75.005, 75.0, "^w x l = 5625.4 .*MIM.g"),
    (1000.005, 1.3, "^w = 1000.005 .*cmim_maxLW"),
    (1.3, 1000.005, "^l = 1000.005 .*cmim_maxLW"),
    (2.003, 2.0, "^w = 2.003 .*Offgrid"),
    (2.0, 2.003, "^l = 2.003 .*Offgrid"),
])
def test_cap_cmim_refuses(w, l, rule):
    with pytest.raises(RuleError, match=rule):
        cap_cmim(new_layout(), w, l)


def test_cap_cmim_ports_are_its_pins():
    layout = new_layout()
    drawn = cap_cmim(layout, 2.0, 5.0)
    assert {name: port.layer for name, port in drawn.ports.items()} == {"PLUS": "TopMetal1", "MINUS": "Metal5"}
    assert_ports_are_pins(drawn)


def test_cap_cmim_keeps_one_cell_a_size():
    layout = new_layout()
    first = cap_cmim(layout, 2.0, 5.0)
    assert cap_cmim(layout, 2.0, 5.0).cell.cell_index() == first.cell.cell_index()
    assert cap_cmim(layout, 5.0, 2.0).cell.cell_index() != first.cell.cell_index()
    assert sorted(cell.name for cell in layout.each_cell()) == ["cap_cmim_w2000_l5000", "cap_cmim_w5000_l2000"]


# array refusals

@pytest.mark.parametrize("weights, w, rule", [
    ([], UNIT_UM, r"^weights = \[\] holds no weight"),
    ([1, 0, 4], UNIT_UM, r"^weights = \[1, 0, 4\] holds 0, not a whole number"),
    ([1.5, 2], UNIT_UM, r"^weights = \[1.5, 2\] holds 1.5, not a whole number"),
    ([True, 2], UNIT_UM, r"^weights = \[True, 2\] holds True, not a whole number"),
    ([1, 3, 4], UNIT_UM, r"^weights = \[1, 3, 4\] hold 2 odd weights.*common centroid"),
    ([3, 1], UNIT_UM, r"^weights = \[3, 1\] hold 2 odd weights.*common centroid"),
    ([1, 2, 4], 1.135, "^w = 1.135 .*MIM.a"),
    ([1, 2, 4], 2.683, "^w = 2.683 .*Offgrid"),
    ([4] * 15, 1.865, "^w = 1.865 um leaves room for 7 metal4 tracks.* needs 8 .*M4.a"),
])
def test_capacitor_array_refuses(weights, w, rule):
    with pytest.raises(RuleError, match=rule):
        capacitor_array(new_layout(), weights, w)


def test_capacitor_array_fits_eight_tracks_at_their_width():
    layout = new_layout()
    drawn = capacitor_array(layout, [4] * 15, 1.87)
    assert len([name for name in drawn.ports if name.startswith("T")]) == 15


# a dummy unit needs sides of 1.5 um to fit one Vmim under the TopMetal1 frame, more than MIM.a
def test_capacitor_array_at_smallest_unit():
    layout = new_layout()
    drawn = capacitor_array(layout, [1, 2, 4], 1.5)
    assert region(drawn.cell, "MIM").merged().count() == 5 * 5


@pytest.mark.parametrize("w, l, rule", [(1.495, 1.5, "^w = 1.495 .*TV1"), (1.5, 1.495, "^l = 1.495 .*TV1")])
def test_capacitor_array_refuses_unit_under_ring_vias(w, l, rule):
    layout = new_layout()
    with pytest.raises(RuleError, match=rule):
        capacitor_array(layout, [1, 2, 4], w, l)
    assert layout.cells() == 0


# placement

# most nearly square grid with rows no more than columns, then fewest spare units
PLACEMENTS = [
    ([1, 2, 4], (3, 3)),
    ([1, 2, 4, 8, 16, 32], (7, 9)),
    ([2, 4], (2, 3)),
    ([1, 2, 4, 8, 8, 8, 8, 8, 8, 8], (7, 9)),
    ([4, 4], (3, 3)),
]


@pytest.mark.parametrize("weights, shape", PLACEMENTS)
def test_placement_is_point_symmetric(weights, shape):
    rows, columns, owner = place(weights)
    assert (rows, columns) == shape
    assert sorted(owner) == [(row, column) for row in range(rows) for column in range(columns)]
    counts = {number: list(owner.values()).count(number) for number in range(len(weights))}
    assert counts == dict(enumerate(weights))
    assert list(owner.values()).count(DUMMY) == rows * columns - sum(weights)

    middle = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    for (row, column), number in owner.items():
        if (row, column) != middle:
            assert owner[(rows - 1 - row, columns - 1 - column)] == number
    if middle:
        odd = [number for number, weight in enumerate(weights) if weight % 2]
        assert owner[middle] == (odd[0] if odd else DUMMY)


@pytest.mark.parametrize("weights", [weights for weights, _ in PLACEMENTS])
def test_drawn_array_is_centred(weights, tmp_path):
    layout = new_layout()
    drawn = capacitor_array(layout, weights, UNIT_UM)
    path = tmp_path / "array.gds"
    layout.write(str(path))
    _, distance = centroid.check(path, drawn.cell.name)
    assert distance <= 0.005
    assert set(centroid.offsets(path, drawn.cell.name)) == {f"T{number}" for number in range(len(weights))}

    expected = {"B": "TopMetal2", "D": "TopMetal1"} | {f"T{number}": "Metal3" for number in range(len(weights))}
    assert {text: port.layer for text, port in drawn.ports.items()} == expected
    assert_ports_are_pins(drawn)


# wiring

SWITCHED_WEIGHTS = [1, 2, 4, 8, 8, 8, 8, 8, 8, 8]


def test_tracks_are_spread_under_the_plates():
    layout = new_layout()
    drawn = capacitor_array(layout, SWITCHED_WEIGHTS, 3.235)
    assert region(drawn.cell, "Metal4").space_check(500).count() == 0


def test_short_tracks_and_unequal_weights_go_to_the_side():
    owner = {(0, 0): 0, (1, 0): 1, (2, 0): 2}
    assert order_tracks([8, 8, 2], 3, 1, owner) in ([[1, 0, 2]], [[2, 0, 1]])


def test_buses_of_unequal_weights_are_a_pitch_further_apart():
    layout = new_layout()
    drawn = capacitor_array(layout, SWITCHED_WEIGHTS, 3.235)
    tops = [drawn.ports[f"T{number}"].box.top for number in range(len(SWITCHED_WEIGHTS))]
    steps = [round((upper - lower) / BUS_PITCH_UM, 6) for upper, lower in zip(tops, tops[1:])]
    assert steps == [2, 2, 2, 1, 1, 1, 1, 1, 1]


# centroid check

def two_weights(path, shift_um, with_mim=True, texts=("T0", "T1"), cell_name="pair_of_weights"):
    layout = new_layout()
    canvas = Canvas(layout.create_cell(cell_name))

    # 2 um units at a 4 um pitch, T0 on one diagonal and T1 on the other.
    # moving T1's lower unit left by shift_um moves T1's centroid by half of it.
    units = [(0.0, 0.0, 0), (4.0, 4.0, 0), (4.0 - shift_um, 0.0, 1), (0.0, 4.0, 1)]
    for x, y, number in units:
        if with_mim:
            canvas.rect("MIM", x, y, x + 2.0, y + 2.0)
        canvas.rect("Metal5", x - 0.6, y - 0.6, x + 2.6, y + 2.6)

        # own track a weight, down to its bus
        track = x + 0.3 + number
        bus = -2.0 - number
        canvas.rect("Via4", track + 0.005, y + 0.9, track + 0.195, y + 1.09)
        canvas.rect("Metal4", track, bus - 0.25, track + 0.2, y + 1.14)
        canvas.rect("Via3", track + 0.005, bus - 0.245, track + 0.195, bus - 0.055)
    for number, text in enumerate(texts):
        bus = -2.0 - number
        canvas.rect("Metal3", -1.0, bus - 0.3, 7.0, bus)
        canvas.cell.shapes(canvas.index("Metal3.text")).insert(db.Text(text, db.Trans(-900, round(bus * 1000) - 150)))
    layout.write(str(path))
    return path


def test_centroid_at_one_grid_step_passes(tmp_path):
    path = two_weights(tmp_path / "near.gds", 0.010)
    assert centroid.offsets(path, "pair_of_weights") == {"T0": pytest.approx(0.0, abs=1e-9), "T1": pytest.approx(0.005, abs=1e-9)}
    assert centroid.check(path, "pair_of_weights") == ("T1", pytest.approx(0.005, abs=1e-9))


def test_centroid_past_one_grid_step_fails(tmp_path):
    path = two_weights(tmp_path / "far.gds", 0.020)
    assert centroid.offsets(path, "pair_of_weights")["T1"] == pytest.approx(0.010, abs=1e-9)
    with pytest.raises(CentroidError, match="^T1 of pair_of_weights has its centroid 0.0100 um"):
        centroid.check(path, "pair_of_weights")


def test_centroid_refuses_missing_file(tmp_path):
    with pytest.raises(CentroidError, match="^no layout"):
        centroid.check(tmp_path / "none.gds", "pair_of_weights")


def test_centroid_refuses_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("pair_of_weights\n")
    with pytest.raises(CentroidError, match="does not read as a layout"):
        centroid.check(path, "pair_of_weights")


def test_centroid_refuses_missing_cell(tmp_path):
    path = two_weights(tmp_path / "other.gds", 0.0, cell_name="other")
    with pytest.raises(CentroidError, match="has no cell pair_of_weights"):
        centroid.check(path, "pair_of_weights")


def test_centroid_refuses_cell_without_mim(tmp_path):
    path = two_weights(tmp_path / "plates.gds", 0.0, with_mim=False)
    with pytest.raises(CentroidError, match="^pair_of_weights holds no MIM"):
        centroid.check(path, "pair_of_weights")


def test_centroid_refuses_a_weight_on_two_nets(tmp_path):
    path = two_weights(tmp_path / "split.gds", 0.0, texts=("T0", "T0"))
    with pytest.raises(CentroidError, match="^pair_of_weights has T0 on two nets"):
        centroid.check(path, "pair_of_weights")


def test_centroid_keeps_half_nanometres(tmp_path):
    path = two_weights(tmp_path / "odd.gds", 0.001)
    assert centroid.offsets(path, "pair_of_weights")["T1"] == pytest.approx(0.0005, abs=1e-9)


def test_centroid_refuses_cell_without_weight_labels(tmp_path):
    path = two_weights(tmp_path / "unlabelled.gds", 0.0, texts=("B", "D"))
    with pytest.raises(CentroidError, match="^pair_of_weights has no weight pin"):
        centroid.check(path, "pair_of_weights")


@pytest.mark.parametrize("distances, expected", [
    ({"T0": 0.002, "T1": 0.007}, ("T1", 0.007)),
    ({"T1": 0.007, "T0": 0.002}, ("T1", 0.007)),
    ({"T0": 0.007, "T1": 0.002}, ("T0", 0.007)),
    ({"T1": 0.002, "T0": 0.007}, ("T0", 0.007)),
])
def test_worst_takes_the_larger_offset(distances, expected):
    assert centroid.worst(distances) == expected


def test_worst_refuses_no_weights():
    with pytest.raises(CentroidError, match="no weight"):
        centroid.worst({})


def test_centroid_command_exit_status(tmp_path):
    for shift, status in ((0.010, 0), (0.020, 1)):
        path = two_weights(tmp_path / f"shift{round(shift * 1000)}.gds", shift)
        result = subprocess.run([sys.executable, "-m", "pelac.centroid", str(path), "pair_of_weights"],
                                capture_output=True, text=True, timeout=60, cwd=ROOT)
        assert result.returncode == status, result.stdout + result.stderr
    assert "over 0.005 um" in result.stderr
    result = subprocess.run([sys.executable, "-m", "pelac.centroid", str(path)], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode != 0 and "usage" in result.stderr


# planted misplacement

BUILD = """
import sys
import pelac
from pelac.devices import new_layout
from pelac.primitives.capacitor_array import capacitor_array
layout = new_layout()
capacitor_array(layout, [1, 2, 4, 8, 16, 32], 2.685, name="cap_array6")
layout.write(sys.argv[1])
print(pelac.__file__)
"""


def build_array6(package_root, path):
    environment = dict(os.environ, PYTHONPATH=str(package_root))
    result = subprocess.run([sys.executable, "-c", BUILD, str(path)], capture_output=True, text=True,
                            timeout=120, cwd=package_root, env=environment)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()).is_relative_to(package_root)
    return path


def test_misplaced_units_fail_the_centroid_check(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "pelac", copy / "pelac", ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests/faults/capacitor_misplaced.patch") as stream:
        result = subprocess.run(["patch", "-p1"], stdin=stream, capture_output=True, text=True, timeout=60, cwd=copy)
    assert result.returncode == 0, result.stdout + result.stderr

    clean = build_array6(ROOT, tmp_path / "clean.gds")
    assert centroid.check(clean, "cap_array6")[1] <= 0.005
    planted = build_array6(copy, tmp_path / "planted.gds")
    with pytest.raises(CentroidError, match="from the array's centre"):
        centroid.check(planted, "cap_array6")
