import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "doc" / "make_datasheets.py"


@pytest.fixture(scope="module")
def sheets():
    spec = importlib.util.spec_from_file_location("make_datasheets", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_netlist(folder, kind):
    title = "* fdccii, extracted by Magic" if kind == "extracted" else "* fdccii"
    (folder / "cells.spice").write_text(f"* The cells of bench dc\n{title}\n.subckt fdccii VDD VSS\n.ends fdccii\n")


def write_run(folder, sheets, corners=("tt", "ss", "ff"), samples=30, drop=None, value=1.5, kind="schematic"):
    """A run folder with every figure that the datasheet reads, each at value unless dropped."""
    for bench in dict.fromkeys(bench for bench, *_ in sheets.FIGURES):
        names = [figure for owner, figure, *_ in sheets.FIGURES if owner == bench]
        for corner in corners:
            log = folder / "spec" / bench / corner / "run.log"
            log.parent.mkdir(parents=True)
            log.write_text("".join(f"{name} = {value}\n" for name in names if name != drop))
            write_netlist(log.parent, kind)
    for sample in range(1, samples + 1):
        log = folder / "spec" / "dc" / f"tt_sample_{sample}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"{name} = {sample}\n" for name in sheets.MISMATCH))
        write_netlist(log.parent, kind)
    return folder


def write_hand(path, corners=("tt", "ss", "ff")):
    columns = ["kit", "corner", "rx_plus_ohm", "rx_plus_bench_ohm", "loop_gain_plus", "vx_vy_pairs_plus",
               "vx_vy_plus_bench", "rz_plus_mohm", "rz_plus_bench_mohm", "rz_plus_shrink_mohm",
               "rz_plus_shrink_bench_mohm", "z_offset_plus_ua", "z_offset_plus_bench_ua", "least_margin_v",
               "least_margin_device"]
    lines = ["# command: python3 -m divvy_cells.analysis.fdccii --write", "# commit: abc1234", ",".join(columns)]
    lines += [",".join(["sky130", corner] + ["1"] * (len(columns) - 2)) for corner in corners]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_figures_are_read(sheets, tmp_path):
    run = tmp_path / "run"
    log = run / "spec" / "dc" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Doing analysis\nidd_ma = 1.2e+00\n  rx_plus_ohm = 31.2  \nnote = text\ninitial = 1\ninitial = 2\n")
    assert sheets.bench_figures(run, "dc", "tt", ["idd_ma", "rx_plus_ohm"]) == {"idd_ma": 1.2, "rx_plus_ohm": 31.2}


def test_missing_log_fails(sheets, tmp_path):
    with pytest.raises(sheets.DatasheetError, match="no log"):
        sheets.bench_figures(tmp_path, "dc", "tt", ["idd_ma"])


@pytest.mark.parametrize("text, message", [("idd_ma = 1.2.3\n", "not a finite number"),
                                           ("idd_ma = nan\n", "not a finite number"),
                                           ("idd_ma = 1.2\nidd_ma = 1.3\n", "printed twice")])
def test_garbled_figure_fails(sheets, tmp_path, text, message):
    log = tmp_path / "spec" / "dc" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    with pytest.raises(sheets.DatasheetError, match=message):
        sheets.bench_figures(tmp_path, "dc", "tt", ["idd_ma"])


def test_missing_figure_fails(sheets, tmp_path):
    run = write_run(tmp_path, sheets, drop="rz_minus_mohm")
    with pytest.raises(sheets.DatasheetError, match="lacks rz_minus_mohm"):
        sheets.bench_figures(run, "zout", "tt", ["rz_plus_mohm", "rz_minus_mohm"])


def test_spread_against_a_hand_calculation(sheets):
    mean, sigma, three = sheets.spread([1.0, 2.0, 4.0])
    # mean 7/3; squares of the deviations 16/9, 1/9 and 25/9 over n - 1 = 2
    assert mean == pytest.approx(7 / 3)
    assert sigma == pytest.approx(math.sqrt(42 / 18))
    assert three == pytest.approx(3 * math.sqrt(42 / 18))
    with pytest.raises(sheets.DatasheetError):
        sheets.spread([1.0])


def test_missing_sample_fails(sheets, tmp_path):
    run = write_run(tmp_path, sheets, samples=29)
    with pytest.raises(sheets.DatasheetError, match="no log"):
        sheets.samples(run)


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_corner_in_both_orders(sheets, order):
    lower = {"tt": 0.99, "ss": 0.985, "ff": 0.995}
    upper = {"tt": 1.2, "ss": 1.25, "ff": 1.1}
    both = {"tt": 1.001, "ss": 1.012, "ff": 0.991}
    assert sheets.worst({corner: lower[corner] for corner in order}, (0.98, None, False)) == "ss"
    assert sheets.worst({corner: upper[corner] for corner in order}, (None, 1.5, False)) == "ss"
    # 0.991 is 0.011 above 0.98, and 1.012 is 0.008 under 1.02
    assert sheets.worst({corner: both[corner] for corner in order}, (0.98, 1.02, False)) == "ss"


def test_worst_corner_past_the_bound_and_without_one(sheets):
    assert sheets.worst({"tt": 199.0, "ss": 201.0, "ff": 250.0}, (None, 200, False)) == "ff"
    assert sheets.worst({"tt": 6.0, "ss": 6.0, "ff": 5.0}, (None, 200, False)) == "tt"
    with pytest.raises(sheets.DatasheetError):
        sheets.worst({"tt": 1.0}, (None, None, False))


def test_limit_text(sheets):
    assert sheets.limit_text((0.98, 1.02, False)) == "at least 0.98, at most 1.02"
    assert sheets.limit_text((None, 10, True)) == "at most 10 (stretch)"


def test_rows_on_samples_give_no_limit_to_one_run(sheets):
    bounds = sheets.limits("sky130")
    assert bounds["dc.idd_ma"] == (None, 1.5, False)
    assert "dc.vx_offset_plus_mv" not in bounds
    assert bounds["settle.settle_i_x_rc_ns"] == (None, 200, False)


def test_hand_rows_need_every_corner(sheets, tmp_path):
    with pytest.raises(sheets.DatasheetError, match="lacks a corner"):
        sheets.hand_rows("sky130", write_hand(tmp_path / "hand.csv", corners=("tt", "ss")))


@pytest.fixture
def no_layout(sheets, monkeypatch):
    monkeypatch.setattr(sheets, "has_layout", lambda kit: False)


SCHEMATIC_COMMAND = "signoff sim signoff/divvy_sky130.toml dc zout ac settle --schematic"


def layout_runs(sheets, tmp_path):
    """A sign-off run of the extracted block at 1.5, and a run of the schematic at 2.5 with no samples."""
    run = write_run(tmp_path / "run", sheets, kind="extracted")
    schematic = write_run(tmp_path / "schematic", sheets, samples=0, value=2.5)
    return run, schematic


def render_layout(sheets, tmp_path, run, schematic):
    return sheets.render("sky130", run, "abc1234", "signoff run signoff/divvy_sky130.toml",
                         write_hand(tmp_path / "hand.csv"), schematic_run=schematic,
                         schematic_command=SCHEMATIC_COMMAND)


def test_datasheet_of_a_complete_run(sheets, tmp_path, no_layout):
    run = write_run(tmp_path / "run", sheets)
    text = sheets.render("sky130", run, "abc1234", "signoff run signoff/divvy_sky130.toml",
                         write_hand(tmp_path / "hand.csv"))
    assert "FDCCII on SKY130" in text
    assert "``signoff run signoff/divvy_sky130.toml`` at commit abc1234" in " ".join(text.split())
    assert "commit: abc1234" in text
    # samples 1 to 30: mean 15.5
    assert "     - 15.5\n" in text
    hand = text.split("Hand analysis against the testbenches")[1].split("\n\n")[1]
    assert "     - Z offset, hand / bench (uA)\n" in hand and hand.count("     - 1 / 1\n") == 3 * 5


@pytest.mark.parametrize("values, count", [([0.999999, -0.999999, 1.0, -1.0], 0), ([1.000001], 1), ([-1.000001], 1),
                                           ([0.5, 1.000001, -1.000001], 2)])
def test_offsets_outside_1ua(sheets, values, count):
    assert sheets.outside(values, 0, 1) == count


@pytest.mark.parametrize("values, count", [([1.019999, 0.980001, 1.02, 0.98], 0), ([1.020001], 1), ([0.979999], 1),
                                           ([1.0, 1.020001, 0.979999], 2)])
def test_ratios_outside_2_percent(sheets, values, count):
    assert sheets.outside(values, 1, 0.02) == count


def test_outside_fails_on_a_value_that_is_not_a_number(sheets):
    with pytest.raises(sheets.DatasheetError, match="not a finite number"):
        sheets.outside([0.5, math.nan], 0, 1)


@pytest.mark.parametrize("values", [[0.5, -1.5, 2.0, 1.0], [1.0, 2.0, -1.5, 0.5]])
def test_band_spread_against_a_hand_calculation(sheets, values):
    mean, sigma, least, greatest, count = sheets.band_spread(values, 0, 1)
    # mean 0.5; squares of the deviations 0, 4, 2.25 and 0.25 over n - 1 = 3
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(math.sqrt(6.5 / 3))
    assert (least, greatest, count) == (-1.5, 2.0, 2)


@pytest.mark.parametrize("text, message", [("z_offset_plus_ua = 0.3\n", "lacks z_offset_minus_ua"),
                                           ("z_offset_plus_ua = 0.3\nz_offset_minus_ua = -0.2uA\n",
                                            "not a finite number")])
def test_bad_z_offset_in_a_sample_fails(sheets, tmp_path, text, message):
    run = write_run(tmp_path, sheets)
    log = run / "spec" / "dc" / "tt_sample_17" / "run.log"
    kept = [line for line in log.read_text().splitlines(keepends=True) if not line.startswith("z_offset")]
    log.write_text("".join(kept) + text)
    with pytest.raises(sheets.DatasheetError, match=f"tt_sample_17.*{message}"):
        sheets.samples(run)


def test_current_outputs_of_the_samples_in_the_datasheet(sheets, tmp_path, no_layout):
    run = write_run(tmp_path / "run", sheets)
    text = sheets.render("sky130", run, "abc1234", "signoff run signoff/divvy_sky130.toml",
                         write_hand(tmp_path / "hand.csv"))
    table = text.split("Current outputs of the mismatch samples at tt")[1].split("\n\n")[1]
    # samples 1 to 30: only sample 1 lies inside either band
    assert table.count("     - 29 of 30\n") == 4
    assert "     - 0.98 to 1.02\n" in table and "     - -1 to 1\n" in table
    assert "``dc.z_offset_minus_ua``" in table


def test_datasheet_without_a_layout_keeps_one_column(sheets, tmp_path, no_layout):
    text = sheets.render("sky130", write_run(tmp_path / "run", sheets), "abc1234",
                         "signoff run signoff/divvy_sky130.toml", write_hand(tmp_path / "hand.csv"))
    table = text.split("Figures at each corner, schematic")[1].split("\n\n")[1]
    assert "     - 1.5\n" in table and " / " not in table
    assert "The column of the extracted cell waits for the layout." in " ".join(text.split())


def test_layout_datasheet_takes_each_column_from_its_run(sheets, tmp_path):
    text = render_layout(sheets, tmp_path, *layout_runs(sheets, tmp_path))
    table = text.split("Figures at each corner, extracted / schematic")[1].split("\n\n")[1]
    rows = table.split("   * - ")[2:]
    assert len(rows) == len(sheets.FIGURES)
    assert all(row.count("     - 1.5 / 2.5\n") == 3 for row in rows)
    words = " ".join(text.split())
    assert "waits for the layout" not in words
    assert "sign-off's Magic extraction of the laid-out block" in words
    assert "samples of the ``dc`` bench at tt on the extracted block" in words
    # samples 1 to 30 of the extracted run: mean 15.5
    assert "     - 15.5\n" in text.split("Mismatch at tt, extracted")[1]
    assert f"``signoff run signoff/divvy_sky130.toml``, and those of the schematic are from ``{SCHEMATIC_COMMAND}``, " \
           "both at commit abc1234" in words


def test_layout_datasheet_needs_the_schematic_run(sheets, tmp_path):
    run, _ = layout_runs(sheets, tmp_path)
    with pytest.raises(sheets.DatasheetError, match="run of the schematic"):
        sheets.render("sky130", run, "abc1234", "signoff run signoff/divvy_sky130.toml",
                      write_hand(tmp_path / "hand.csv"))
    with pytest.raises(sheets.DatasheetError, match="no run of the schematic in .*absent"):
        render_layout(sheets, tmp_path, run, tmp_path / "absent")


def test_layout_datasheet_fails_on_a_missing_schematic_log(sheets, tmp_path):
    run, schematic = layout_runs(sheets, tmp_path)
    (schematic / "spec" / "settle" / "ff" / "run.log").unlink()
    with pytest.raises(sheets.DatasheetError, match="no log .*schematic/spec/settle/ff"):
        render_layout(sheets, tmp_path, run, schematic)


def test_layout_datasheet_fails_on_a_garbled_schematic_log(sheets, tmp_path):
    run, schematic = layout_runs(sheets, tmp_path)
    log = schematic / "spec" / "ac" / "ss" / "run.log"
    log.write_text(log.read_text().replace("iz_bw_plus_mhz = 2.5", "iz_bw_plus_mhz = 2.5.1"))
    with pytest.raises(sheets.DatasheetError, match="schematic/spec/ac/ss.*not a finite number"):
        render_layout(sheets, tmp_path, run, schematic)


def test_layout_datasheet_refuses_swapped_runs(sheets, tmp_path):
    run, schematic = layout_runs(sheets, tmp_path)
    with pytest.raises(sheets.DatasheetError, match="simulated the schematic netlist, not the extracted one"):
        render_layout(sheets, tmp_path, schematic, run)
    # one sample of the sign-off run on the schematic is caught too
    write_netlist(run / "spec" / "dc" / "tt_sample_9", "schematic")
    with pytest.raises(sheets.DatasheetError, match="tt_sample_9 simulated the schematic netlist"):
        render_layout(sheets, tmp_path, run, schematic)


@pytest.mark.parametrize("text, message", [(None, "no netlist"), ("* fdccii\n.subckt other A B\n", "holds no fdccii")])
def test_missing_or_garbled_netlist_fails(sheets, tmp_path, text, message):
    run, schematic = layout_runs(sheets, tmp_path)
    netlist = schematic / "spec" / "zout" / "tt" / "cells.spice"
    if text is None:
        netlist.unlink()
    else:
        netlist.write_text(text)
    with pytest.raises(sheets.DatasheetError, match=message):
        render_layout(sheets, tmp_path, run, schematic)


def test_sky130_has_a_layout_and_capacitance_alone(sheets):
    assert sheets.has_layout("sky130")
    assert sheets.parasitics("sky130") == "its capacitance and no resistance"
