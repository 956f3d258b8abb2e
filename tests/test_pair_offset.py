import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_study():
    spec = importlib.util.spec_from_file_location("pair_offset", ROOT / "studies" / "pair_offset.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


study = load_study()
StudyError = study.StudyError
Mismatch = study.Mismatch

# the committed figure must lie within this band of the estimate; 30 samples give sigma to about 13 %
BAND = (0.65, 1.35)


# pelgrom estimate

def test_threshold_term_by_hand():
    # 10 mV um over 25 um2: 2 mV a device, 2.828 mV between two
    vt, beta, both = study.pelgrom_mv(Mismatch(vt_mv_um=10), 5, 1, 5, gm_id=10)
    assert vt == pytest.approx(2.828427, rel=1e-6)
    assert beta == 0
    assert both == pytest.approx(2.828427, rel=1e-6)


def test_beta_term_by_hand():
    # 1 % um over 25 um2 is 0.2 % a device and 0.283 % between two, times Id/gm = 0.1 V
    vt, beta, both = study.pelgrom_mv(Mismatch(vt_mv_um=10, beta_pct_um=1), 5, 1, 5, gm_id=10)
    assert beta == pytest.approx(0.2828427, rel=1e-6)
    assert both == pytest.approx(math.sqrt(8.08), rel=1e-6)


def test_length_and_width_terms_by_hand():
    # 3 nm on L = 1 um is 0.3 % a finger, 0.15 % over four, 0.212 % between two devices
    _, beta, _ = study.pelgrom_mv(Mismatch(vt_mv_um=0, length_nm=3), 5, 1, 4, gm_id=10)
    assert beta == pytest.approx(0.2121320, rel=1e-6)
    _, beta, _ = study.pelgrom_mv(Mismatch(vt_mv_um=0, width_nm=10), 5, 1, 4, gm_id=10)
    assert beta == pytest.approx(0.1414214, rel=1e-6)


def test_sky130_nmos_pair_by_hand():
    # 8.2 mV um, four fingers of 5 um by 1 um: 8.2 * sqrt(2 / 20)
    assert study.pelgrom_mv(Mismatch(vt_mv_um=8.2), 5, 1, 4, gm_id=13)[2] == pytest.approx(2.593068, rel=1e-6)


@pytest.mark.parametrize("finger_w, length, fingers, gm_id", [
    (0, 1, 4, 10), (5, -1, 4, 10), (5, 1, 0, 10), (5, 1, 4, 0), (5, 1, 4, math.nan), (5, 1, 2.5, 10),
])
def test_estimate_refuses_bad_geometry(finger_w, length, fingers, gm_id):
    with pytest.raises(ValueError):
        study.pelgrom_mv(Mismatch(vt_mv_um=8.2), finger_w, length, fingers, gm_id)


def test_estimate_refuses_negative_coefficient():
    with pytest.raises(ValueError):
        study.pelgrom_mv(Mismatch(vt_mv_um=-8.2), 5, 1, 4, 10)


# committed study

def test_committed_offset_against_pelgrom():
    _, _, rows = study.read_results()
    row = rows[("sky130", "diff_pair_n_m")]
    assert row["netlist"] == "extracted"
    mismatch = Mismatch(row["a_vt_mv_um"], row["a_beta_pct_um"], row["sigma_l_nm"], row["sigma_w_nm"])
    estimate = study.pelgrom_mv(mismatch, row["finger_w_um"], row["l_um"], row["fingers"], row["gm_id"])[2]
    assert row["pelgrom_mv"] == pytest.approx(estimate, rel=1e-4)
    assert BAND[0] <= row["vos_sigma_mv"] / estimate <= BAND[1]


def test_band_catches_a_factor_of_two():
    assert not BAND[0] <= 0.5 <= BAND[1]
    assert not BAND[0] <= 2.0 <= BAND[1]


# results file

def results_text():
    lines = ["# command: python3 studies/pair_offset.py", "# commit: " + "0" * 40, ",".join(study.COLUMNS)]
    for kit in study.KITS:
        for polarity in study.POLARITIES:
            row = {key: "1.5" for key in study.COLUMNS} | {
                "kit": kit, "cell": study.cell_name(polarity), "device": "d", "netlist": "extracted", "samples": "30", "fingers": "4"}
            lines.append(",".join(row[key] for key in study.COLUMNS))
    return "\n".join(lines) + "\n"


def test_well_formed_results_are_read(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text(results_text())
    _, _, rows = study.read_results(path)
    assert len(rows) == 4
    assert rows[("sg13g2", "diff_pair_p_m")]["fingers"] == 4


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(StudyError):
        study.read_results(tmp_path / "absent.csv")


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("# commit: " + "0" * 40, "# commit: HEAD"),
    lambda text: text.replace("vos_sigma_mv", "sigma"),
    lambda text: text.replace("1.5", "nan", 1),
    lambda text: text.replace("1.5", "", 1),
    lambda text: text.replace("1.5", "1.5 mV", 1),
    lambda text: text.replace(",30,", ",29,", 1),
    lambda text: text.replace("extracted", "guessed", 1),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text + text.rsplit("\n", 2)[1] + "\n",
    lambda text: text.replace("sg13g2", "sky130"),
    lambda text: text[: len(text) // 2],
])
def test_garbled_results_file_fails(tmp_path, garble):
    path = tmp_path / "results.csv"
    path.write_text(garble(results_text()))
    with pytest.raises(StudyError):
        study.read_results(path)


# signoff output

LOG = """vos_n               =  1.0e-03
vos_n_mv = 1.0000000000e+00
gm_id_n = 1.3200000000e+01
id_n_ua = 2.0000000000e+01
vos_p_mv = -2.0000000000e+00
gm_id_p = 9.4000000000e+00
"""


def runs(folder, count=study.SAMPLES, log=LOG):
    for sample in range(1, count + 1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log.replace("1.0000000000e+00", f"{sample / 10:.10e}")
                                     .replace("-2.0000000000e+00", f"{-sample / 20:.10e}"))
    return folder


def test_sample_logs_are_read(tmp_path):
    figures = study.read_samples(runs(tmp_path))
    assert figures["vos_n_mv"][:3] == [0.1, 0.2, 0.3]
    assert figures["gm_id_p"] == [9.4] * study.SAMPLES


@pytest.mark.parametrize("count", [0, study.SAMPLES - 1, study.SAMPLES + 1])
def test_wrong_number_of_samples_fails(tmp_path, count):
    with pytest.raises(StudyError):
        study.read_samples(runs(tmp_path, count))


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("vos_p_mv", "vos_q_mv"),
    LOG.replace("9.4000000000e+00", "nan"),
    LOG.replace("9.4000000000e+00", "failed"),
    LOG + "gm_id_n = 1.3200000000e+01\n",
])
def test_garbled_sample_log_fails(tmp_path, log):
    with pytest.raises(StudyError):
        study.read_samples(runs(tmp_path, log=log))


def test_missing_sample_log_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "tt_sample_7" / "run.log").unlink()
    with pytest.raises(StudyError):
        study.read_samples(tmp_path)


def test_samples_without_mismatch_fail(tmp_path):
    for sample in range(1, study.SAMPLES + 1):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "run.log").write_text(LOG)
    with pytest.raises(StudyError, match="every sample"):
        study.read_samples(tmp_path)


SUMMARY = """pair_offset tt mismatch: vos_n_mv=-6.1..3.9(sigma 2.43), gm_id_n=13.2
Not a sign-off. Extracted netlists; runs in build/pair_offset/sky130/spec
"""


def test_runs_folder_is_taken_from_signoff():
    assert study.runs_folder(SUMMARY) == ROOT / "build/pair_offset/sky130/spec/pair_offset"


@pytest.mark.parametrize("output", [
    "",
    SUMMARY.replace(" mismatch", ""),
    SUMMARY.split("\n", 1)[1],
    SUMMARY.split("\n", 1)[0],
    "SIGNOFF ERROR: deck of bench pair_offset: there is no file benches/pair_offset.sp\n",
])
def test_garbled_signoff_output_fails(output):
    with pytest.raises(StudyError):
        study.runs_folder(output)


# kit mismatch parameters

SKY130_FET = """.subckt  {device}  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mx d g s b nhv_model l = {{l}} w = {{w}}
* + deltox = 0.3*(x) + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {{swx_vth*(0.10*8/l+0.90)+sw_mm_vth0_{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}}
{extra}.ends
"""


def sky130_kit(root, device, extra=""):
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_fet.spice").write_text(SKY130_FET.format(device=device, extra=extra))
    (folder / "models_global.spice").write_text(f".param\n+ sw_mm_vth0_{device} = 8.200e-03 ;  5V Nmos VT\n")
    return root


def test_sky130_coefficient_is_read(tmp_path):
    device = study.KITS["sky130"]["devices"]["n"]
    found = study.sky130_mismatch(sky130_kit(tmp_path, device), device)
    assert (found.vt_mv_um, found.beta_pct_um, found.length_nm) == (pytest.approx(8.2), 0, 0)


def test_sky130_other_mismatch_fails(tmp_path):
    device = study.KITS["sky130"]["devices"]["n"]
    extra = "+ deltox = {sw_mm_tox_hv*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
    with pytest.raises(StudyError, match="does not read"):
        study.sky130_mismatch(sky130_kit(tmp_path, device, extra), device)


SG13G2_WRAPPER = """.subckt {device} d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
N{device} d g s b model
  + w='agauss(w, {stem}_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, {stem}_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + delvto='agauss(0, {stem}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, {stem}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
{extra}.ends
"""


def sg13g2_kit(root, device, extra="", constants=None):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    stem = "sg13g2_" + device.removeprefix("sg13_")
    (folder / "sg13g2_moshv_mod_mismatch.lib").write_text(SG13G2_WRAPPER.format(device=device, stem=stem, extra=extra))
    (folder / "sg13g2_moshv_mismatch.lib").write_text(constants if constants is not None else (
        f".param {stem}_delvto_mm  = 0.007\n.param {stem}_factuo_mm  = 0.005\n"
        f".param {stem}_dw_mm      = 3e-9\n.param {stem}_dl_mm      = 3e-9\n"))
    return root


def test_sg13g2_coefficients_are_read(tmp_path):
    device = study.KITS["sg13g2"]["devices"]["n"]
    found = study.sg13g2_mismatch(sg13g2_kit(tmp_path, device), device)
    assert found.vt_mv_um == pytest.approx(7)
    assert found.beta_pct_um == pytest.approx(0.5)
    assert (found.length_nm, found.width_nm) == (pytest.approx(3), pytest.approx(3))


def test_sg13g2_other_mismatch_fails(tmp_path):
    device = study.KITS["sg13g2"]["devices"]["p"]
    extra = "  + toxo='agauss(1, 0.01, 1)'\n"
    with pytest.raises(StudyError, match="does not read"):
        study.sg13g2_mismatch(sg13g2_kit(tmp_path, device, extra), device)


def test_sg13g2_missing_coefficient_fails(tmp_path):
    device = study.KITS["sg13g2"]["devices"]["n"]
    with pytest.raises(StudyError, match="0 times"):
        study.sg13g2_mismatch(sg13g2_kit(tmp_path, device, constants=".param sg13g2_hv_nmos_delvto_mm = 0.007\n"), device)


def test_absent_kit_fails(tmp_path):
    with pytest.raises(StudyError):
        study.kit_mismatch("sky130", "n", tmp_path)
