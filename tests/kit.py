import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from pelac.technology import layer


def kit_drc(gds, topcell, run_dir):
    python = os.environ.get("PYTHON_EXE")
    assert python and Path(python).is_file(), "PYTHON_EXE does not name the interpreter for the kit's DRC"
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    assert deck.is_file(), f"the kit's DRC {deck} is missing"
    result = subprocess.run([python, str(deck), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
                             "--run_mode=deep", "--no_density", "--mp=1"], capture_output=True, text=True, timeout=300)
    reports = list(Path(run_dir).glob("*.lyrdb"))
    assert len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    categories = {category.name() for category in database.each_category()}
    violations = {category.name(): category.num_items() for category in database.each_category() if category.num_items()}
    return categories, violations, result.stdout + result.stderr


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer(name))))


def labels(cell, metal):
    found = {}
    for purpose in ("text", "pin"):
        for shape in cell.shapes(cell.layout().layer(*layer(f"{metal}.{purpose}"))).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(purpose)
    return found


def pin_boxes(cell, metal):
    boxes = {}
    pins = [shape.box for shape in cell.shapes(cell.layout().layer(*layer(f"{metal}.pin"))).each() if shape.is_box()]
    for purpose in ("pin", "text"):
        for shape in cell.shapes(cell.layout().layer(*layer(f"{metal}.{purpose}"))).each():
            if shape.is_text():
                inside = [box for box in pins if box.contains(shape.text_pos)]
                boxes.setdefault(shape.text_string, set()).update(box.to_dtype(cell.layout().dbu) for box in inside)
    return boxes


def assert_ports_are_pins(drawn):
    cell, ports = drawn
    labelled = {}
    for metal in {port.layer for port in ports.values()} | {"Metal1", "Metal2"}:
        for text, boxes in pin_boxes(cell, metal).items():
            labelled.setdefault(text, set()).update((metal, box) for box in boxes)
    assert set(labelled) == set(ports)
    for text, port in ports.items():
        assert labelled[text] == {(port.layer, port.box)}
        assert set(labels(cell, port.layer)[text]) == {"text", "pin"}


def load_generator(cell):
    path = Path(__file__).resolve().parents[1] / "design" / "primitives" / f"{cell}.py"
    spec = importlib.util.spec_from_file_location(f"{cell}_cell", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ngspice(folder, text):
    """Run a deck in batch in its own folder with the kit's .spiceinit; returns the exit code and the output."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    return run.returncode, run.stdout + run.stderr
