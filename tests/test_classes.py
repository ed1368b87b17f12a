# ==============================================================================
#  test_classes.py  --  perturbation runs and shares of model.classes
# ==============================================================================

import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import classes
from model.measure import MeasureError


CASES   = Path(__file__).parent / "cases"

STEP_S  = 0.1e-9
STOP_S  = 3e-6
TIME    = np.arange(int(round(STOP_S / STEP_S)) + 1) * STEP_S

LEAK    = 3.2e-4 * cmath.exp(0.7j)
RECORD  = (66.5, 6.65, 54.6, 72.0)

CORE_SCHEMATIC = """** sch_path: mixer_core.sch
.subckt mixer_core i1p i1n lo_ip mixer_ip i2p vss
XR1 i1p_iquad i1p vss sky130_fd_pr__res_high_po W=5.73 L=34.025 mult=2 m=2
XM1 i1p_iquad lo_ip mixer_ip vss sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XC1 mixer_ip i2p sky130_fd_pr__cap_mim_m3_1 W=29.94 L=29.94 MF=2 m=2
.ends
"""

CORE_EXTRACTED = """* mixer_core, extracted by Magic
.subckt mixer_core i1p i1n lo_ip mixer_ip i2p vss
X4 i1p i1p_iquad vss sky130_fd_pr__res_high_po_5p73 l=34.03
X5 mixer_ip lo_ip i1p_iquad vss sky130_fd_pr__nfet_01v8 ad=1.455 pd=9.388 w=7.5 l=0.15 mult=20 m=20
X9 i1p_iquad i1p vss sky130_fd_pr__res_high_po_5p73 l=34.03
X11 mixer_ip i2p sky130_fd_pr__cap_mim_m3_1 l=29.94 w=29.94
X12 i2p mixer_ip sky130_fd_pr__cap_mim_m3_1 l=29.94 w=29.94
X71 vss vss vss sky130_fd_pr__res_high_po_5p73 l=34.03
.ends
"""

LEVEL = """* ==============================================================================
*  ppf_test.spice  --  two stages
* ==============================================================================
.subckt ppf_test ip qp in qn oip oqp oin oqn vss
x2  ip   qp   in   qn    b_ip b_qp b_in b_qn  vss  ppf_rc  r=700   c=17.49p  nr=3  nc=10
x3  b_ip b_qp b_in b_qn  oip  oqp  oin  oqn   vss  ppf_rc  r=1000  c=18.72p  nr=2  nc=11
.ends ppf_test
"""

PPF_RC = """** sch_path: ppf_rc.sch
.subckt ppf_rc ip qp in qn oip oqp oin oqn vss
XR1 oip ip vss sky130_fd_pr__res_high_po W=5.73 L='(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247' mult=nr m=nr
XC1 qp oip sky130_fd_pr__cap_mim_m3_1 W='sqrt(c/(nc*2e-15)) - 0.15' L='sqrt(c/(nc*2e-15)) - 0.15' MF=nc m=nc
XM1 oip qp vss vss sky130_fd_pr__nfet_01v8 L=1 W=200 nf=40
**** begin user architecture code

.param r=1000 c=10p nr=4 nc=4

**** end user architecture code
.ends
"""


# ---- synthetic runs ----------------------------------------------------------

def cosine(phasor, f):
    return abs(phasor) * np.cos(2 * np.pi * f * TIME + cmath.phase(phasor))


def chain_columns(leak=LEAK, image_in=0.014 * cmath.exp(-1.0j)):
    """Output tones whose image over wanted, each over its own input, is leak."""
    wanted_in = 0.014 * cmath.exp(0.4j)
    wanted_out = 3.2 * wanted_in * cmath.exp(1.1j)
    image_out = leak * (wanted_out / wanted_in) * image_in
    return {"vin":  cosine(wanted_in, 188e6) + cosine(image_in, 169e6),
            "vout": cosine(wanted_out, 10e6) + cosine(image_out, 9e6) + cosine(0.05, 178e6)}


def write_wrdata(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["time"] + list(columns)
    table = np.column_stack([TIME] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")


def write_run(folder, **options):
    write_wrdata(folder / "spec" / "chain_tone" / "tt" / "chain_tone.dat", chain_columns(**options))
    return folder


@pytest.fixture(scope="module")
def leak_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("leak"))


# ---- leak --------------------------------------------------------------------

def test_leak_known_answer(leak_run):
    found = classes.read_leak(leak_run)

    assert abs(found) == pytest.approx(abs(LEAK), rel=1e-4)
    assert cmath.phase(found) == pytest.approx(cmath.phase(LEAK), abs=1e-4)


def test_leak_follows_the_input_phase(tmp_path):
    # A leak read against the wrong input tone would move with it.
    found = classes.read_leak(write_run(tmp_path, image_in=0.014 * cmath.exp(0.9j)))

    assert cmath.phase(found) == pytest.approx(cmath.phase(LEAK), abs=1e-4)


def test_leak_refuses_a_missing_image_tone(tmp_path):
    write_wrdata(tmp_path / "spec" / "chain_tone" / "tt" / "chain_tone.dat",
                 {**chain_columns(), "vin": cosine(0.014, 188e6)})

    with pytest.raises(MeasureError, match="169 MHz"):
        classes.read_leak(tmp_path)


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat", "empty.dat", "time_only.dat"])
def test_leak_refuses_bad_files(tmp_path, case):
    target = tmp_path / "spec" / "chain_tone" / "tt" / "chain_tone.dat"
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / case, target)

    with pytest.raises(MeasureError):
        classes.read_leak(tmp_path)


def test_leak_refuses_a_run_without_waveforms(tmp_path):
    (tmp_path / "spec" / "chain_tone" / "tt").mkdir(parents=True)

    with pytest.raises(MeasureError, match="0 chain_tone.dat"):
        classes.read_leak(tmp_path)


def test_leak_refuses_two_runs_in_one_folder(tmp_path, leak_run):
    for corner in ("tt", "tt_sample_1"):
        target = tmp_path / "spec" / "chain_tone" / corner / "chain_tone.dat"
        target.parent.mkdir(parents=True)
        shutil.copy(leak_run / "spec" / "chain_tone" / "tt" / "chain_tone.dat", target)

    with pytest.raises(MeasureError, match="2 chain_tone.dat"):
        classes.read_leak(tmp_path)


# ---- sensitivity and share ---------------------------------------------------

def test_sensitivity_known_answer():
    nominal = 2.5e-4 * cmath.exp(-0.3j)
    slope = 0.078 * cmath.exp(1.2j)

    assert classes.sensitivity(nominal + 0.02 * slope, nominal, 0.02, "resistor") == pytest.approx(slope)
    assert classes.sensitivity(nominal, nominal + 0.02 * slope, 0.02, "resistor") == pytest.approx(-slope)


def test_width_step_becomes_a_threshold():
    # Halving the width doubles the on-resistance, a change of +1, and a
    # threshold of 1 V would raise it by the slope.
    nominal = 2.5e-4
    change = 1.3e-3 * cmath.exp(0.5j)

    value = classes.sensitivity(nominal + change, nominal, -0.5, "width", ron_slope=1.95)

    assert value == pytest.approx(change * 1.95)
    with pytest.raises(MeasureError, match="slope"):
        classes.sensitivity(nominal + change, nominal, -0.5, "width")


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_sensitivity_refuses_a_null_step(step):
    with pytest.raises(MeasureError):
        classes.sensitivity(1e-3, 1e-4, step, "resistor")


def test_share_known_answer():
    # Eight elements of 0.08% sigma, each 0.078 per unit: sqrt(8) x 0.078 x 8e-4.
    assert classes.share(8, 0.078 * cmath.exp(2.0j), 8e-4) == pytest.approx(1.7648e-4, rel=1e-4)
    assert classes.share(1, -0.078, 8e-4) == pytest.approx(6.24e-5)


@pytest.mark.parametrize("count, sigma", [(0, 1e-3), (4, 0.0), (4, float("nan"))])
def test_share_refuses_bad_input(count, sigma):
    with pytest.raises(MeasureError):
        classes.share(count, 0.1, sigma)


def test_ron_slope_known_answer():
    assert classes.ron_threshold_slope(10.0, 10.2, 0.01) == pytest.approx(math.log(1.02) / 0.01)
    with pytest.raises(MeasureError, match="does not rise"):
        classes.ron_threshold_slope(10.2, 10.0, 0.01)
    with pytest.raises(MeasureError):
        classes.ron_threshold_slope(10.0, 10.2, 0.0)


def test_ron_reader(tmp_path):
    log = tmp_path / "spec" / "switch_op" / "tt_level_0.592" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Circuit: switch_op\nvth_v = 8.18e-01\nron_ohm = 1.0810999441e+01\n")
    assert classes.read_ron(tmp_path) == pytest.approx(10.810999441)

    log.write_text("vth_v = 8.18e-01\nron_ohm = nan\n")
    with pytest.raises(MeasureError, match="not a positive number"):
        classes.read_ron(tmp_path)
    log.write_text("vth_v = 8.18e-01\n")
    with pytest.raises(MeasureError, match="0 ron_ohm"):
        classes.read_ron(tmp_path)


# ---- records -----------------------------------------------------------------

def test_random_leak_known_answer():
    # Two seeds at 60 dB over a nominal at 80 dB: sqrt(1e-6 - 1e-8).
    assert classes.random_leak_rms([60.0, 60.0], 80.0) == pytest.approx(math.sqrt(1e-6 - 1e-8))
    assert classes.random_leak_rms([60.0, 80.0], 80.0) == pytest.approx(math.sqrt(0.5e-6 + 0.5e-8 - 1e-8))


@pytest.mark.parametrize("seeds, nominal", [([75.0, 76.0], 72.0), ([60.0], 72.0),
                                            ([60.0, float("nan")], 72.0)])
def test_random_leak_refuses_bad_records(seeds, nominal):
    with pytest.raises(MeasureError):
        classes.random_leak_rms(seeds, nominal)


@pytest.mark.parametrize("x, value", [(0.1, 1.8229239584), (1.0, 0.2193839344), (2.0, 0.0489005107),
                                      (5.0, 0.0011482956)])
def test_exponential_integral_known_values(x, value):
    assert classes.exponential_integral(x) == pytest.approx(value, rel=1e-8)


def test_circular_leak_known_answer():
    # With a negligible nominal leak the rejection of a circular leak of rms s
    # averages -20 log10(s) + 10 gamma / ln 10, that is 2.507 dB above it.
    assert classes.circular_leak_rms(62.507, 200.0) == pytest.approx(1e-3, rel=1e-3)

    # A nominal leak of its own adds to the mean power, so less random leak is needed.
    assert classes.circular_leak_rms(66.5, 72.0) < classes.circular_leak_rms(66.5, 200.0)
    assert classes.circular_leak_rms(60.0, 72.0) > classes.circular_leak_rms(66.5, 72.0)
    with pytest.raises(MeasureError, match="not under"):
        classes.circular_leak_rms(72.5, 72.0)


def test_predicted_record_of_a_circular_leak():
    # Rejection of a circular leak alone averages 2.507 dB above -20 log10(rms),
    # with 5.57 dB of sigma (10 / ln 10 times pi / sqrt 6).
    mean, sigma, least = classes.predicted_record(1e-12, [], 1e-3)

    assert mean == pytest.approx(62.507, abs=0.05)
    assert sigma == pytest.approx(5.570, abs=0.05)
    assert least == pytest.approx(60.0 - 10 * math.log10(math.log(100)), abs=0.1)


def test_predicted_record_of_a_leak_on_a_line():
    # Along one line the same rms averages 5.52 dB above -20 log10(rms), with
    # 9.65 dB of sigma (10 / ln 10 times pi / sqrt 2).
    mean, sigma, _ = classes.predicted_record(1e-12, [1e-3 * cmath.exp(0.4j)], 0.0)

    assert mean == pytest.approx(65.52, abs=0.05)
    assert sigma == pytest.approx(9.65, abs=0.1)


def test_predicted_record_follows_the_direction():
    # A line across the nominal leak only adds to it, one along it also cancels it.
    across, _, _ = classes.predicted_record(1e-3, [3e-4j], 0.0)
    along, _, _ = classes.predicted_record(1e-3, [3e-4], 0.0)

    assert across < 60.0 < along


def test_predicted_record_refuses_no_leak():
    with pytest.raises(MeasureError):
        classes.predicted_record(1e-3, [], 0.0)


# ---- kit sigmas ----------------------------------------------------------------

def test_fixed_width_resistor_sigma_known_answer():
    # body 56.46 x 34.025 = 1921.05 ohm at 3.7% / sqrt(5.73 x 34.025), contacts
    # 68.05 ohm at 1%: 5.1359 ohm over 1989.10 ohm
    assert classes.fixed_width_resistor_sigma(5.73, 34.025) == pytest.approx(2.5820e-3, rel=1e-3)
    assert classes.fixed_width_resistor_sigma(5.73, 34.025, 4) == pytest.approx(2.5820e-3 / 2, rel=1e-3)
    assert classes.fixed_width_resistor_sigma(5.73, 34.025) > 1.5 * classes.resistor_sigma(5.73, 34.025)


def test_fixed_width_resistor_sigma_refuses_an_unknown_width():
    with pytest.raises(MeasureError, match="no mismatch terms for the 2.85 um"):
        classes.fixed_width_resistor_sigma(2.85, 20.0)


def test_resistor_sigma_known_answer():
    # 5.73 x 34.025 um: body 1941.2 ohm at 0.1475%, head 58.77 ohm at 2.632%.
    assert classes.resistor_sigma(5.73, 34.025) == pytest.approx(1.6274e-3, rel=1e-3)
    assert classes.resistor_sigma(5.73, 34.025, 4) == pytest.approx(1.6274e-3 / 2, rel=1e-3)


def test_capacitor_and_threshold_sigma_known_answers():
    assert classes.capacitor_sigma(29.94, 29.94) == pytest.approx(4.7e-3 / 30.09)
    assert classes.capacitor_sigma(29.94, 29.94, 9) == pytest.approx(4.7e-3 / 30.09 / 3)
    # 200 x 1 um: 3.356 mV um over sqrt(200), times the kit's size factor of 1.0196.
    assert classes.threshold_sigma(200, 1) == pytest.approx(2.4197e-4, rel=1e-3)


# ---- netlist values ----------------------------------------------------------

@pytest.mark.parametrize("text, value", [("17.49p", 17.49e-12), ("2k", 2e3), ("1meg", 1e6), ("-0.5", -0.5),
                                         ("'sqrt(c/(nc*2e-15)) - 0.15'", 29.85)])
def test_evaluate_known_values(text, value):
    assert classes.evaluate(text, {"c": 18e-12, "nc": 10.0}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["'nr*q'", "'__import__(\"os\")'", "'r +'", "'c.real'"])
def test_evaluate_refuses_unknown_text(text):
    with pytest.raises(MeasureError):
        classes.evaluate(text, {"nr": 2.0, "r": 1e3, "c": 1e-12})


def test_resistor_step_scales_the_resistance():
    device = classes.parse_device("XR1 a b vss sky130_fd_pr__res_high_po W=5.73 L=34.025 mult=4 m=4")
    classes.perturb(device, "resistor", 0.02, {})

    head, body, _ = classes.resistor_parts(5.73, 34.025)
    new_head, new_body, _ = classes.resistor_parts(5.73, float(device.params["l"]))
    assert (new_head + new_body) / (head + body) == pytest.approx(1.02, rel=1e-8)
    assert device.params["mult"] == "4"


def test_resistor_step_on_an_expression():
    names = {"nr": 2.0, "r": 1000.0}
    device = classes.parse_device("XR1 oip ip vss sky130_fd_pr__res_high_po W=5.73 "
                                  "L='(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247' mult=nr m=nr")
    classes.perturb(device, "resistor", -0.05, names)

    head, body, _ = classes.resistor_parts(5.73, classes.evaluate(device.params["l"], names))
    assert head + body == pytest.approx(0.95 * 2 * 1000.0, rel=1e-6)


def test_capacitor_step_scales_the_area():
    names = {"c": 17.49e-12, "nc": 10.0}
    device = classes.parse_device("XC1 qp oip sky130_fd_pr__cap_mim_m3_1 W='sqrt(c/(nc*2e-15)) - 0.15' "
                                  "L='sqrt(c/(nc*2e-15)) - 0.15' MF=nc m=nc")
    classes.perturb(device, "capacitor", 0.1, names)

    width = classes.evaluate(device.params["w"], names)
    length = classes.evaluate(device.params["l"], names)
    assert 2e-15 * (width + 0.15) * (length + 0.15) * 10 == pytest.approx(1.1 * 17.49e-12, rel=1e-9)


def test_perturb_refuses_the_wrong_device():
    device = classes.parse_device("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30")
    with pytest.raises(MeasureError, match="not a resistor"):
        classes.perturb(device, "resistor", 0.02, {})


def test_core_refuses_a_threshold_step(project):
    # The extracted core may hold kit devices only, so it has no place for a gate source.
    mismatch_class = classes.MismatchClass("vth", 16, "circle", "threshold", "mixer_core", "XM1", (5e-3,), "")
    with pytest.raises(MeasureError, match="cannot be written"):
        classes.perturb_core(project, mismatch_class, 5e-3)


def test_threshold_step_puts_a_source_on_the_gate():
    device = classes.parse_device("XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=205")
    source = classes.offset_gate(device, 5e-3)

    assert device.nodes == ["tail", "nbias_offset_xm3", "vss", "vss"]
    # V(gate seen) - V(nbias) = -5 mV, which is a threshold 5 mV higher.
    assert source.split() == ["vxm3_offset", "nbias_offset_xm3", "nbias", "-0.005"]


# ---- scratch copies ----------------------------------------------------------

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for path, text in {"build/xschem/mixer_core.spice": CORE_SCHEMATIC,
                       "build/extracted_own/mixer_core.spice": CORE_EXTRACTED,
                       "build/xschem/ppf_rc.spice": PPF_RC,
                       "spice/ppf_test.spice": LEVEL}.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    return root


def test_core_step_edits_schematic_and_extraction(project):
    mismatch_class = classes.MismatchClass("iso", 8, "circle", "resistor", "mixer_core", "XR1", (0.02,), "")
    classes.perturb_core(project, mismatch_class, 0.02)

    schematic = (project / "build/xschem/mixer_core.spice").read_text()
    extracted = (project / "build/extracted_own/mixer_core.spice").read_text()
    assert "XR1 i1p_iquad i1p vss sky130_fd_pr__res_high_po w=5.73 l=34.7311903 mult=2 m=2" in schematic
    assert "+ as=" in schematic
    assert extracted.count("l=34.7362903") == 2
    assert "X71 vss vss vss sky130_fd_pr__res_high_po_5p73 l=34.03" in extracted


def test_core_width_step_keeps_the_switch_size_in_both(project):
    mismatch_class = classes.MismatchClass("switch", 16, "circle", "width", "mixer_core", "XM1", (-0.5,), "")
    classes.perturb_core(project, mismatch_class, -0.5)

    assert "w=75 nf=20" in (project / "build/xschem/mixer_core.spice").read_text()
    assert "w=3.75 l=0.15 mult=20" in (project / "build/extracted_own/mixer_core.spice").read_text()


def test_core_refuses_units_that_do_not_add_up(project):
    path = project / "build/extracted_own/mixer_core.spice"
    path.write_text(path.read_text().replace("X12 i2p mixer_ip", "X12 i2n mixer_ip"))
    mismatch_class = classes.MismatchClass("c1", 4, "circle", "capacitor", "mixer_core", "XC1", (0.02,), "")

    with pytest.raises(MeasureError, match="add up to 1, not 2"):
        classes.perturb_core(project, mismatch_class, 0.02)


def test_core_sigma_counts_every_unit(project):
    # the extracted units are the kit's 5.73 um subcircuit, with its own terms
    unit = classes.fixed_width_resistor_sigma(5.73, 34.03)
    assert classes.core_sigma(project, "XR1") == pytest.approx(unit / math.sqrt(2))
    assert classes.core_sigma(project, "XM1") == pytest.approx(classes.threshold_sigma(7.5, 0.15, 20))


def test_placed_step_copies_the_cell_for_one_instance(project):
    mismatch_class = classes.MismatchClass("s3", 4, "circle", "resistor", "spice/ppf_test.spice:x3", "XR1", (0.05,), "")
    classes.perturb_placed(project, mismatch_class, 0.05)

    text = (project / "spice/ppf_test.spice").read_text()
    assert "x2  ip   qp   in   qn    b_ip b_qp b_in b_qn  vss  ppf_rc  r=700" in text
    assert "x3 b_ip b_qp b_in b_qn oip oqp oin oqn vss ppf_rc_s3 r=1000 c=18.72p nr=2 nc=11" in text
    copy = text[text.index(".subckt ppf_rc_s3"):]
    assert copy.splitlines()[1] == ".param r=1000 c=10p nr=4 nc=4"
    assert copy.rstrip().endswith(".ends ppf_rc_s3")
    assert "XC1 qp oip sky130_fd_pr__cap_mim_m3_1 W='sqrt(c/(nc*2e-15)) - 0.15'" in copy

    line = next(line for line in copy.splitlines() if line.startswith("XR1"))
    names = {"r": 1000.0, "nr": 2.0, "c": 18.72e-12, "nc": 11.0}
    head, body, _ = classes.resistor_parts(5.73, classes.evaluate(classes.parse_device(line).params["l"], names))
    assert (head + body) / 2 == pytest.approx(1050.0, rel=1e-6)


def test_placed_sigma_uses_the_instance_values(project):
    names = {"r": 700.0, "nr": 3.0}
    length = classes.evaluate("'(nr*r - 345.8312/5.8848)*5.729/324.5024 - 0.247'", names)

    assert classes.placed_sigma(project, "spice/ppf_test.spice:x2", "XR1") == pytest.approx(
        classes.resistor_sigma(5.73, length, 3))
    assert classes.placed_sigma(project, "spice/ppf_test.spice:x2", "XM1") == pytest.approx(
        classes.threshold_sigma(200, 1))


def test_placed_step_refuses_a_missing_instance(project):
    mismatch_class = classes.MismatchClass("s9", 4, "circle", "resistor", "spice/ppf_test.spice:x9", "XR1", (0.05,), "")
    with pytest.raises(MeasureError, match="0 instances named x9"):
        classes.perturb_placed(project, mismatch_class, 0.05)


def test_scratch_refuses_a_project_that_is_not_built(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        classes.build_scratch(tmp_path, tmp_path / "copy", "isolation")


# ---- runs and table ------------------------------------------------------------

def test_run_names_are_unique_and_parse_back():
    names = classes.run_names()

    assert names[0] == classes.NOMINAL_RUN
    assert len(names) == len(set(names))
    for name in names[1:]:
        mismatch_class, step = classes.parse_run(name)
        assert step in mismatch_class.steps and step != 0
    assert any("_step2" in name for name in names)
    with pytest.raises(MeasureError):
        classes.parse_run("isolation_step9")
    with pytest.raises(MeasureError):
        classes.parse_run("no_such_class")


def test_every_class_is_well_formed():
    for mismatch_class in classes.CLASSES:
        assert mismatch_class.count > 0
        assert mismatch_class.kind in ("resistor", "capacitor", "width", "threshold")
        assert mismatch_class.spread in ("line", "circle")
        assert mismatch_class.place in classes.DRAWN or ":" in mismatch_class.place
        assert mismatch_class.kind != "threshold" or mismatch_class.place != "mixer_core"


def test_table_known_shares(monkeypatch, tmp_path):
    nominal = 2.5e-4 * cmath.exp(0.3j)
    monkeypatch.setattr(classes, "CLASSES", (
        classes.MismatchClass("one", 8, "circle", "resistor", "mixer_core", "XR1", (0.02, 0.04), "first"),
        classes.MismatchClass("two", 2, "line", "threshold", "a.spice:x1", "XM3", (5e-3,), "second")))
    leaks = {classes.NOMINAL_RUN: nominal, "one": nominal + 0.02 * 0.078, "one_step2": nominal + 0.04 * 0.078,
             "two": nominal - 5e-3 * 1.2j}
    sigmas = {"one": 8e-4, "two": 0.36e-3}
    monkeypatch.setattr(classes, "read_leak", lambda folder: leaks[Path(folder).parent.name])
    monkeypatch.setattr(classes, "read_ron", lambda folder: 10.0 if "high" in str(folder) else 10.2)
    monkeypatch.setattr(classes, "class_sigma", lambda root, mismatch_class: sigmas[mismatch_class.name])

    text = classes.class_table(tmp_path, tmp_path, ["high", "low"], 0.01, [60.0, 60.0], 80.0, RECORD)

    first = math.sqrt(8) * 0.078 * 8e-4
    second = math.sqrt(2) * 1.2 * 0.36e-3
    assert f"| {first:.3g} |" in text
    assert f"| {second:.3g} |" in text
    assert f"root-sum-square of the shares = {math.hypot(first, second):.3g}" in text
    assert f"of the seeds (2 figures, nominal 80 dB) = {math.sqrt(1e-6 - 1e-8):.3g}" in text
    assert "linearity of one: step 0.02: |S| 0.078" in text
    mean, sigma, least = classes.predicted_record(nominal, [second * 1j * -1], first)
    assert (f"(200000 draws, 1 classes on their lines, the rest circular) = mean {mean:.1f} dB, "
            f"sigma {sigma:.2f} dB, 1% quantile {least:.1f} dB, against mean 66.5, sigma 6.65 and least 54.6 dB") in text
    assert "under 10 times" not in text


def test_table_marks_a_class_under_the_floor(monkeypatch, tmp_path):
    monkeypatch.setattr(classes, "CLASSES", (
        classes.MismatchClass("weak", 4, "circle", "capacitor", "mixer_core", "XC1", (0.02,), "weak one"),))
    leaks = {classes.NOMINAL_RUN: 2.5e-4, "weak": 2.5e-4 + 5e-4}
    monkeypatch.setattr(classes, "read_leak", lambda folder: leaks[Path(folder).parent.name])
    monkeypatch.setattr(classes, "read_ron", lambda folder: 10.0 if "high" in str(folder) else 10.2)
    monkeypatch.setattr(classes, "class_sigma", lambda root, mismatch_class: 1e-4)

    text = classes.class_table(tmp_path, tmp_path, ["high", "low"], 0.01, [60.0, 60.0], 80.0, RECORD)

    # A change of 5e-4 over a floor of 1e-4: the share sqrt(4) x 0.025 x 1e-4 = 5e-6, six fifths of it at most.
    assert "| 5e-06 |" in text
    assert "under 10 times the floor of 0.0001, so the share is bounded by the change plus the floor: " \
           "weak (at most 6e-06)" in text


def test_table_fails_on_a_missing_run(monkeypatch, tmp_path):
    write_run(tmp_path / classes.NOMINAL_RUN / "run")
    monkeypatch.setattr(classes, "read_ron", lambda folder: 10.0 if "high" in str(folder) else 10.2)
    monkeypatch.setattr(classes, "class_sigma", lambda root, mismatch_class: 1e-3)

    with pytest.raises(MeasureError, match="0 chain_tone.dat"):
        classes.class_table(tmp_path, tmp_path, ["high", "low"], 0.01, [60.0, 60.0], 80.0, RECORD)
