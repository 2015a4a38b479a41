import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pelac import lvs

ROOT = Path(__file__).resolve().parents[1]
CELL = "pair_long"
SCHEMATIC = ROOT / "design" / "primitives" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, str(ROOT / "design" / "primitives" / "proof_cells.py"), str(folder)],
                   cwd=ROOT, check=True, timeout=300)
    return folder / f"{CELL}.gds"


@pytest.fixture(scope="module")
def matched(layout, tmp_path_factory):
    folder = tmp_path_factory.mktemp("klvs") / CELL
    result = lvs.run(CELL, layout, SCHEMATIC, folder)
    return result, folder / f"{CELL}.lvsdb"


def one_finger_fewer(text):
    def fewer(match):
        width, fingers = float(match["width"]), int(match["fingers"])
        return f"{match['head']}w={width * (fingers - 1) / fingers:g}u{match['middle']}ng={fingers - 1}"

    text, count = re.subn(r"(?m)^(?P<head>XMA .*?)w=(?P<width>[\d.]+)u(?P<middle>.*?)ng=(?P<fingers>\d+)",
                          fewer, text)
    assert count == 1
    return text


def test_matched_cell_passes(matched):
    result, report = matched
    assert result == (CELL, True, "match")
    assert report.is_file()


def test_one_finger_fewer_fails(layout, tmp_path):
    schematic = tmp_path / f"{CELL}.spice"
    schematic.write_text(one_finger_fewer(SCHEMATIC.read_text()))
    result = lvs.run(CELL, layout, schematic, tmp_path / "run")
    assert not result.passed
    assert result.reason.startswith("mismatch (")
    assert "XMA" in result.reason


def test_missing_report_fails(tmp_path):
    result = lvs.judge(CELL, tmp_path / f"{CELL}.lvsdb")
    assert not result.passed
    assert result.reason.startswith("no report")


@pytest.mark.parametrize("text, reason", [
    ("#%lvsdb-klayout\nJ(\n W(pair_long\n)))\x00\x17", "unreadable report ("),
    ("not a report\n", "report has no cross-reference"),
])
def test_junk_report_fails(tmp_path, text, reason):
    report = tmp_path / f"{CELL}.lvsdb"
    report.write_text(text)
    result = lvs.judge(CELL, report)
    assert not result.passed
    assert result.reason.startswith(reason)


def test_truncated_report_fails(matched, tmp_path):
    report = tmp_path / f"{CELL}.lvsdb"
    text = matched[1].read_bytes()
    report.write_bytes(text[: len(text) // 2])
    result = lvs.judge(CELL, report)
    assert not result.passed
    assert result.reason.startswith("unreadable report")


@pytest.mark.parametrize("cut", ["\nZ(", ""])
def test_report_without_cross_reference_fails(matched, tmp_path, cut):
    report = tmp_path / f"{CELL}.lvsdb"
    text = matched[1].read_text()
    report.write_text(text[: text.index(cut)] + "\n" if cut else "")
    result = lvs.judge(CELL, report)
    assert not result.passed
    assert result.reason == "report has no cross-reference"


def test_port_with_another_name_fails(matched, tmp_path):
    report = tmp_path / f"{CELL}.lvsdb"
    layout, reference = matched[1].read_text().split("\nH(", 1)
    assert "I(GA)" in layout
    report.write_text(layout.replace("I(GA)", "I(GX)") + "\nH(" + reference)
    result = lvs.judge(CELL, report)
    assert result == (CELL, False, "mismatch (pin GX is GA in schematic)")


def test_report_of_another_cell_fails(matched):
    result = lvs.judge("pair_classc", matched[1])
    assert not result.passed
    assert result.reason == "report has no circuit pair_classc"


def test_deck_crash_fails(tmp_path):
    layout = tmp_path / f"{CELL}.gds"
    layout.write_text("not a layout\n")
    result = lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run")
    assert not result.passed
    assert result.reason.startswith("deck failed (exit 1: ERROR")


def test_old_report_is_not_judged(matched, layout, tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(matched[1], folder)
    monkeypatch.setenv("PYTHON_EXE", shutil.which("true"))
    result = lvs.run(CELL, layout, SCHEMATIC, folder)
    assert result == (CELL, False, f"no report {folder / matched[1].name}")


def test_time_out_fails(layout, tmp_path):
    result = lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run", time_out=0.5)
    assert result == (CELL, False, "time-out after 0.5 s")


def test_missing_layout_fails(tmp_path):
    result = lvs.run(CELL, tmp_path / f"{CELL}.gds", SCHEMATIC, tmp_path / "run")
    assert not result.passed
    assert result.reason.startswith("no file")


def test_missing_python_fails(layout, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    result = lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run")
    assert result == (CELL, False, "PYTHON_EXE is not set")


def test_wrong_kit_fails(layout, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    result = lvs.run(CELL, layout, SCHEMATIC, tmp_path / "run")
    assert not result.passed
    assert "ihp-sg13g2" in result.reason


def test_kit_mos_lines_become_m_lines():
    text = (
        "* pair\n.subckt pair D G S B\n"
        "XMA D G S B sg13_lv_nmos w=8u l=1u ng=4\n"
        "XMB D G S B SG13_LV_PMOS\n+ w = 2u l=1u\n"
        "XU1 D G S B pair_half w=1u\n"
        ".ends\n"
    )
    lines = lvs.lvs_schematic(text).splitlines()
    assert lines[2] == "MXMA D G S B sg13_lv_nmos w=8u l=1u ng=4"
    assert lines[3] == "MXMB D G S B SG13_LV_PMOS  w = 2u l=1u"
    assert lines[4] == "XU1 D G S B pair_half w=1u"


def test_kit_capacitor_and_resistor_lines_take_their_letters():
    text = (
        ".subckt bank B T S\n"
        "XC0 B T cap_cmim w=2.685u l=2.685u m=2\n"
        "XR1 T S S RPPD w=1u l=10u b=0 m=1\n"
        "XC1 B T cap_cmim_spare w=1u\n"
        ".ends\n"
    )
    lines = lvs.lvs_schematic(text).splitlines()
    assert lines[1] == "CXC0 B T cap_cmim w=2.685u l=2.685u m=2"
    assert lines[2] == "RXR1 T S S RPPD w=1u l=10u b=0 m=1"
    assert lines[3] == "XC1 B T cap_cmim_spare w=1u"


def write_config(tmp_path, text):
    config = tmp_path / "primitives.toml"
    config.write_text(text)
    return str(config)


def test_entry_fails_when_any_cell_fails(tmp_path, monkeypatch, capsys):
    verdicts = {"pair_a": True, "pair_b": False}
    monkeypatch.setattr(lvs, "run", lambda cell, *rest: lvs.Result(cell, verdicts[cell],
                                                                    "match" if verdicts[cell] else "mismatch (x)"))
    assert lvs.main(["pair_a"]) == 0
    assert lvs.main(["pair_b", "pair_a"]) == 1
    assert lvs.main(["pair_a", "pair_b"]) == 1
    config = write_config(tmp_path, '[library]\ncells = ["pair_a", "pair_b"]\nlayout = "{cell}.gds"\n'
                                    'schematic = "{cell}.spice"\n')
    assert lvs.main(["--config", config]) == 1
    assert capsys.readouterr().out.splitlines()[-2:] == ["pair_a: match", "pair_b: mismatch (x)"]


def test_entry_reports_a_missing_layout(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = write_config(tmp_path, '[library]\ncells = ["pair_none"]\nlayout = "build/gds/{cell}.gds"\n'
                                    'schematic = "{cell}.spice"\n')
    assert lvs.main(["--config", config]) == 1
    assert capsys.readouterr().out.startswith("pair_none: no file ")


@pytest.mark.parametrize("text", ["[library]\nlayout = \"{cell}.gds\"\n", "cells = [\n", ""])
def test_entry_refuses_a_bad_config(tmp_path, text):
    with pytest.raises(SystemExit) as stop:
        lvs.main(["--config", write_config(tmp_path, text)])
    assert stop.value.code == 2
