import pytest

from study import lump

THRESHOLD = 0.2e-15


def test_coupling_just_under_the_threshold_goes_to_ground_from_both_nets():
    assert lump([("OUTP", "_12", 0.199e-15)], THRESHOLD) == [("OUTP", "VSS", 0.199e-15), ("_12", "VSS", 0.199e-15)]


def test_coupling_just_over_the_threshold_is_kept():
    assert lump([("OUTP", "_12", 0.201e-15)], THRESHOLD) == [("OUTP", "_12", 0.201e-15)]


@pytest.mark.parametrize("ground", ["VSS", "0"])
def test_coupling_to_ground_is_kept_as_it_is(ground):
    assert lump([("_12", ground, 0.01e-15), (ground, "OUTN", 0.02e-15)], THRESHOLD) == [
        ("_12", ground, 0.01e-15), (ground, "OUTN", 0.02e-15)]


def test_shares_of_a_net_add_up_to_one_capacitor():
    capacitors = [("OUTP", "_12", 0.05e-15), ("OUTP", "_13", 0.1e-15), ("OUTP", "OUTN", 47e-15)]
    lumped = lump(capacitors, THRESHOLD)
    assert lumped[0] == ("OUTP", "OUTN", 47e-15)
    shares = {a: farads for a, b, farads in lumped[1:] if b == "VSS"}
    assert len(lumped) == 4 and shares == {"OUTP": pytest.approx(0.15e-15), "_12": 0.05e-15, "_13": 0.1e-15}
