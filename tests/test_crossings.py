import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "studies" / "crossings.py"


@pytest.fixture(scope="module")
def crossings():
    spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


OUTPUT = """dc ss temp=-40.0: idd_ma=1.22
row idd, met on the schematic: 1.222056 mA (at most 1.5) at ss temp=-40.0
row x_tracking_plus, missed on the schematic: 36.5 % (at most 1) at ss temp=-40.0
row settle_i_x_rc, missed on the schematic: 201.5 ns (at most 200) at ss temp=-40.0
Not a sign-off. Schematic of fdccii; runs in build/crossings/spec
"""


def test_rows_of_signoff_sim(crossings):
    found = crossings.rows(OUTPUT)
    assert found["idd"] == ("met", "1.222056 mA (at most 1.5) at ss temp=-40.0")
    assert found["settle_i_x_rc"][0] == "missed"
    assert crossings.figure(found["idd"][1]) == "1.222056 mA"
    assert crossings.figure("0.9984 (at least 0.98) at tt") == "0.9984"


@pytest.mark.parametrize("text", ["", "dc tt: idd_ma=1.2\nNot a sign-off.\n",
                                  "row idd, met on the schematic: 1 mA (at most 1.5)\nrow idd, met on the schematic: 1 mA (at most 1.5)\n"])
def test_output_without_rows_or_with_a_row_twice_fails(crossings, text):
    with pytest.raises(crossings.CrossingError):
        crossings.rows(text)


def test_garbled_row_text_fails(crossings):
    with pytest.raises(crossings.CrossingError):
        crossings.figure("no figure here")


def test_a_missed_row_is_named_unless_it_is_a_stretch_row(crossings):
    found = crossings.rows(OUTPUT)
    text = crossings.render({"sky130": {"ss, -40 C": found}}, "abc1234")
    assert "Missed or not measured at a crossing: ``settle_i_x_rc``." in text
    assert "36.5 %, missed (stretch)" in text
    clean = {name: value for name, value in found.items() if name != "settle_i_x_rc"}
    assert "Every row that is not a stretch row is met" in crossings.render({"sky130": {"ss, -40 C": clean}}, "abc1234")


def test_rows_with_settings_of_their_own_are_left_out_of_a_case(crossings):
    found = crossings.rows(OUTPUT + "row settle_y_x_open_ss_m40_3v0, met on the schematic: 40 ns (at most 200) at ss temp=-40.0\n")
    kept = crossings.case_rows(found, "sky130")
    assert "settle_y_x_open_ss_m40_3v0" not in kept
    assert set(kept) == {"idd", "x_tracking_plus", "settle_i_x_rc"}
    assert "settle_y_x_open_ss_m40_3v0" in crossings.own_settings_rows("sg13g2")
