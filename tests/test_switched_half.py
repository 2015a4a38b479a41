import re
import tomllib
from pathlib import Path

import pytest

from kit import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "switched_half.sp"
PORTS = "P N D0 D1 D2 U0 U1 U2 U3 U4 U5 U6 VDD VSS"
VDD_V = 1.2


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "swa_half_point")
    return row["min"], row["max"]


# an array whose capacitance a side rises from 400 to 1100 fF about a half point of the mean of two lines
def standin(half_v, first="D0", second="U6"):
    return "\n".join([
        f".subckt switched_array {PORTS}",
        f"BK k VSS V = 0.5 + 0.5*tanh(((v({first},VSS) + v({second},VSS))/2 - {half_v})/0.05)",
        "RK k VSS 1meg",
        "BX x VSS V = v(P,N)*(0.4 + 0.7*v(k,VSS))",
        "VX x y 0",
        "CX y VSS 0.5p",
        "FX P N VX 1",
        ".ends"])


def bench(cell_text):
    title, rest = BENCH.read_text().split("\n", 1)
    return "\n".join([title, f".param vdd={VDD_V}", cell_text, rest])


def offset(tmp_path, cell_text):
    code, output = ngspice(tmp_path, bench(cell_text))
    assert code == 0, output[-2000:]
    found = re.findall(r"(?m)^half_offset_mv = (\S+)$", output)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


@pytest.mark.parametrize("shift_mv", [-31.0, 31.0, 12.5])
def test_offset_of_a_known_half_point(tmp_path, shift_mv):
    low, high = limits()
    found = offset(tmp_path, standin(VDD_V / 2 + shift_mv / 1000))
    assert found == pytest.approx(shift_mv, abs=0.05)
    assert (low <= found <= high) == (abs(shift_mv) < 30)


def test_every_line_takes_the_common_level(tmp_path):
    # the half point reads the same whichever two lines carry it
    assert offset(tmp_path, standin(0.62, "D2", "U3")) == pytest.approx(20.0, abs=0.05)


def test_bench_fails_without_the_cell(tmp_path):
    code, output = ngspice(tmp_path, bench("* no cell"))
    assert code != 0
    assert not re.search(r"(?m)^half_offset_mv = ", output)


def test_bench_fails_on_a_truncated_cell(tmp_path):
    text = standin(0.6)
    code, output = ngspice(tmp_path, bench(text[: text.index(".ends")]))
    assert code != 0
    assert not re.search(r"(?m)^half_offset_mv = ", output)
