import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent.parent / "benches" / "mirror.sp"

# Stand-ins for the cells. IN is 10 kohm to the rail, so 100 uA gives 1 V, and OUT carries
# RATIO * 100 uA plus a * (v - 1.65)^2 + b * (v - 1.65), whose slope 2a (v - 1.65) + b is the output
# conductance. A positive a puts the least Rout at VCM + 0.3 V and a negative a at VCM - 0.3 V.
# NA sits 1 V from VCASC, so the cascode bias must settle at 0.55 V from the rail.
RATIO = 0.995
STUBS = """\
.subckt cascode_mirror_n_m IN OUT VCASC VSS
rin IN VSS 10k
bna na VSS v = v(VCASC,VSS) - 1
bout OUT VSS i = {ratio}e-4*v(IN,VSS) + 1e-6*(v(OUT,VSS)-1.65)^2 + 1.05e-6*(v(OUT,VSS)-1.65)
.ends
.subckt cascode_mirror_p_m IN OUT VCASC VDD
rin VDD IN 10k
bna na VDD v = v(VCASC,VDD) + 1
bout VDD OUT i = {ratio}e-4*v(VDD,IN) - 1e-6*(v(OUT)-1.65)^2 + 1.05e-6*(v(OUT)-1.65)
.ends
.subckt iafccm_n_m IN OUT VBIAS VDD VSS
rin IN VSS 10k
bout OUT VSS i = {ratio}e-4*v(IN,VSS) + 1e-7*(v(OUT,VSS)-1.65)^2 + 1.05e-7*(v(OUT,VSS)-1.65)
.ends
.subckt iafccm_p_m IN OUT VBIAS VDD VSS
rin VDD IN 10k
bout VDD OUT i = {ratio}e-4*v(VDD,IN) - 1e-7*(v(OUT)-1.65)^2 + 1.05e-7*(v(OUT)-1.65)
.ends
.subckt guard_ring_n_m D G S VSS
rdiode D S 100k
.ends
.subckt guard_ring_p_m D G S VDD
rdiode D S 100k
.ends
""".format(ratio=RATIO)


def conductance(polarity, scale, volts):
    sign = 1 if polarity == "n" else -1
    return scale * (sign * 2e-6 * (volts - 1.65) + 1.05e-6)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to run the mirror bench on its stand-ins")
    title, body = DECK.read_text().split("\n", 1)
    folder = tmp_path_factory.mktemp("mirror")
    deck = folder / "mirror.sp"
    deck.write_text(f"{title}\n.param vdd=3.3\n{STUBS}{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?i)\berror\b", done.stdout + done.stderr)
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout):
        assert name not in found, f"{name} is printed twice"
        found[name] = float(value)
    return found


def test_cascode_bias_settles_at_the_wanted_vds(figures):
    assert figures["vds_cascode_n"] == pytest.approx(0.55, abs=1e-6)
    assert figures["vds_cascode_p"] == pytest.approx(0.55, abs=1e-6)


def test_ratio_keeps_its_sign_on_both_polarities(figures):
    for short in ("cascode_n", "cascode_p", "iafccm_n", "iafccm_p"):
        assert figures[f"ratio_{short}"] == pytest.approx(RATIO, rel=1e-6)


@pytest.mark.parametrize("short, polarity, scale, least_at", [
    ("cascode_n", "n", 1, 1.95), ("cascode_p", "p", 1, 1.35),
    ("iafccm_n", "n", 0.1, 1.95), ("iafccm_p", "p", 0.1, 1.35),
])
def test_rout_is_the_least_of_the_three(figures, short, polarity, scale, least_at):
    # 1.65 uS at the worst end gives 0.606 Mohm, 6.06 Mohm for the tenfold iafccm stand-in
    expected = 1e-6 / conductance(polarity, scale, least_at)
    assert expected == pytest.approx(0.60606 / scale, rel=1e-4)
    assert figures[f"rout_{short}_mohm"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("short, polarity, scale", [
    ("cascode_n", "n", 1), ("cascode_p", "p", 1), ("iafccm_n", "n", 0.1), ("iafccm_p", "p", 0.1),
])
def test_each_point_is_printed_in_its_place(figures, short, polarity, scale):
    # 1.05 uS at VCM gives 0.952 Mohm, 0.45 uS and 1.65 uS at the two ends
    for point, volts in (("lo", 1.35), ("mid", 1.65), ("hi", 1.95)):
        assert figures[f"rout_{short}_{point}_mohm"] == pytest.approx(1e-6 / conductance(polarity, scale, volts), rel=1e-6)
    assert figures[f"rout_{short}_mid_mohm"] == pytest.approx(0.95238 / scale, rel=1e-4)


def test_bandwidth_is_the_load_pole(figures):
    pole = 1e-6 / (2 * math.pi * 1e3 * 0.5e-12)
    for short in ("cascode_n", "cascode_p", "iafccm_n", "iafccm_p"):
        assert figures[f"bw_{short}_mhz"] == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("short, low, high", [
    ("cascode_n", 0.9, 1.3), ("cascode_p", 2.0, 2.4), ("iafccm_n", 0.9, 1.3), ("iafccm_p", 2.0, 2.4),
])
def test_z_range_holds_the_row_minimum(figures, short, low, high):
    # the stand-in meets 2 Mohm (20 Mohm for the iafccm) between 0.875 V and 1.375 V (N)
    # or 1.925 V and 2.425 V (P), and the sweep steps by 0.1 V from 0.1 V
    assert figures[f"z_lo_{short}_v"] == pytest.approx(low, abs=1e-6)
    assert figures[f"z_hi_{short}_v"] == pytest.approx(high, abs=1e-6)


def test_each_end_of_the_range_is_just_inside_the_row():
    for polarity, low, high in (("n", 0.9, 1.3), ("p", 2.0, 2.4)):
        for volts in (low, high):
            assert abs(conductance(polarity, 1, volts)) <= 0.5e-6
        for volts in (low - 0.1, high + 0.1):
            assert abs(conductance(polarity, 1, volts)) > 0.5e-6
