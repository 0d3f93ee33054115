import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from olaprimkit import model, tempco

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "blocks" / "tia" / "benches"
VA = ROOT / "views" / "tia.va"
CONDITIONS = {"vdd": 1.8, "c0": "10p", "cl": "2p", "istep": "20u"}

RUN_LOGS = {
    "ac": "zt_100k = 1.935e+01\nbw_3db = 1.04e+01\nzout_1meg = 7.57e+01\n",
    "loop": "pm = 7.19e+01\nf_cross = 6.67e+00\ndc_gain = 7.11e+01\ngain_drop = 1.4\n",
    "noise": "in_1meg = 1.58\nin_amplifier = 1.28\nin_r2 = 0.926\n",
    "dc": "idd = 8.48e-01\nvout = 2.20e+02\nidd = 8.49e-01\nswing = 387\n",
}


def write_run(folder, logs=RUN_LOGS):
    for bench, text in logs.items():
        path = folder / "spec" / bench / "tt_27"
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)
    return folder


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """views/tia.va compiled by OpenVAF."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    out = tmp_path_factory.mktemp("osdi") / "tia.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True)
    assert done.returncode == 0 and out.is_file(), done.stdout + done.stderr
    return out


def test_run_figures_are_read(tmp_path):
    figures = model.read_run(write_run(tmp_path))
    assert figures["zt_100k"] == 19.35 and figures["zout_1meg"] == 75.7
    # the dc bench prints idd at zero input first
    assert figures["idd"] == 0.848 and figures["vout"] == 220.0


@pytest.mark.parametrize("bench, text, said", [
    ("loop", "pm = 7.19e+01\ndc_gain = 71\n", "prints no f_cross"),
    ("ac", "zt_100k = 19.35\nzout_1meg = 7.5.7\n", "no number"),
    ("noise", "in_amplifier = nan\n", "no number"),
])
def test_missing_or_garbled_figure_fails(tmp_path, bench, text, said):
    with pytest.raises(model.ModelError, match=said):
        model.read_run(write_run(tmp_path, {**RUN_LOGS, bench: text}))


def test_missing_run_log_fails(tmp_path):
    logs = dict(RUN_LOGS)
    del logs["dc"]
    with pytest.raises(model.ModelError, match="missing"):
        model.read_run(write_run(tmp_path, logs))


def test_command_refuses_a_missing_run(tmp_path, capsys):
    assert model.main(["--run", str(tmp_path / "none")]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_fit_recovers_the_parameters_that_made_its_figures():
    known = model.Parameters(r2=20e3, f1=300e6, cfb=0.9e-12, a0=3000, rout=400)
    figures = model.figures_of(known)
    found = model.fit(figures)
    for name in model.Parameters.FITTED:
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-5), name


@pytest.mark.parametrize("pm", [0, 90, 95])
def test_fit_refuses_a_margin_without_a_two_pole_fit(pm):
    figures = {"zt_100k": 19.35, "f_cross": 6.67, "pm": pm, "dc_gain": 71, "zout_1meg": 75}
    with pytest.raises(model.ModelError, match="phase margin"):
        model.fit(figures)


def test_fit_refuses_a_missing_target():
    with pytest.raises(model.ModelError, match="zout_1meg"):
        model.fit({"zt_100k": 19.35, "f_cross": 6.67, "pm": 72, "dc_gain": 71})


def test_va_defaults_are_the_fit_of_the_figures_it_names():
    defaults, figures = model.read_va(VA)
    fitted = model.fit(figures)
    for name in (*model.Parameters.FITTED, "vq", "in_amp", "idd"):
        # the file gives six significant digits
        assert defaults[name] == pytest.approx(getattr(fitted, name), rel=1e-5), name


def test_va_without_its_fitted_line_is_refused(tmp_path):
    path = tmp_path / "tia.va"
    path.write_text(VA.read_text().replace("// fitted to:", "// from:"))
    with pytest.raises(model.ModelError, match="fitted to"):
        model.read_va(path)


def test_missing_osdi_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="osdi"):
        model.model_deck(BENCHES / "ac.sp", tmp_path / "none.osdi", tmp_path / "run", CONDITIONS)


def test_ngspice_prints_what_the_fit_solved(osdi, tmp_path):
    """The compiled model in the loop and ac benches against the fit's own equations, at the file's defaults."""
    defaults, _ = model.read_va(VA)
    expected = model.figures_of(model.Parameters(**{n: defaults[n] for n in model.Parameters.FITTED}))
    printed = {}
    for bench in ("ac", "loop"):
        deck = model.model_deck(BENCHES / f"{bench}.sp", osdi, tmp_path / bench, CONDITIONS)
        printed.update({name: values[0] for name, values in tempco.simulate(deck).items()})
    print({name: (printed[name], expected[name]) for name in expected})
    # the benches interpolate between 50 points a decade
    for name in ("zt_100k", "f_cross", "dc_gain", "zout_1meg"):
        assert printed[name] == pytest.approx(expected[name], rel=0.005), name
    assert printed["pm"] == pytest.approx(expected["pm"], abs=0.2)


def test_noise_floor_is_the_amplifier_and_r2(osdi, tmp_path):
    """The model's .noise at 1 MHz against sqrt(in_amp^2 + 4kT/R2) by hand."""
    defaults, _ = model.read_va(VA)
    deck = model.model_deck(BENCHES / "noise.sp", osdi, tmp_path / "noise", CONDITIONS)
    printed = tempco.simulate(deck)
    hand = math.sqrt(defaults["in_amp"] ** 2 + 4 * model.BOLTZMANN * 300.15 / defaults["r2"]) * 1e12
    # the deck's own added term counts R2 a second time, so its raw .noise is the model's floor
    assert printed["in_amplifier"][0] == pytest.approx(hand, rel=0.01)
