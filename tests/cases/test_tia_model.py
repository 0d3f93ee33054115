import shutil
import subprocess
from pathlib import Path

import pytest

from olaprimkit import model, tempco

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "blocks" / "tia" / "benches"
VA = ROOT / "views" / "tia.va"
CONDITIONS = {"vdd": 1.8, "c0": "10p", "cl": "2p", "istep": "20u"}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """(model, extracted) figures of the ac, tran and noise benches at tt_27.

    The extracted side is signoff's own simulation of build/tia.gds; its run logs are read for every printed value.
    """
    folder = tmp_path_factory.mktemp("model")
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    osdi = folder / "tia.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr

    # one extraction for the three benches; --at keeps the tran rows' other capacitances out
    benches = ("ac", "tran", "noise")
    runs = folder / "signoff"
    done = subprocess.run(["signoff", "sim", "signoff/tia.toml", *benches, "--corner", "tt_27", "--at", "c0=10p",
                           "--out", str(runs)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    behavioural, extracted = {}, {}
    for bench in benches:
        deck = model.model_deck(BENCHES / f"{bench}.sp", osdi, folder / bench, CONDITIONS)
        behavioural[bench] = tempco.simulate(deck)
        log = runs / "spec" / bench / "tt_27_c0_10p" / "run.log"
        assert log.is_file(), f"signoff sim left no {log}"
        extracted[bench] = tempco.parse(log.read_text())
    print("model", behavioural)
    print("extracted", extracted)
    return behavioural, extracted


def test_transimpedance_within_ten_percent(figures):
    behavioural, extracted = figures
    assert behavioural["ac"]["zt_100k"][0] == pytest.approx(extracted["ac"]["zt_100k"][0], rel=0.10)


def test_bandwidth_within_ten_percent(figures):
    behavioural, extracted = figures
    assert behavioural["ac"]["bw_3db"][0] == pytest.approx(extracted["ac"]["bw_3db"][0], rel=0.10)


def test_settling_of_each_edge_within_twenty_percent(figures):
    behavioural, extracted = figures
    model_edges, extracted_edges = behavioural["tran"]["settle_0p1"], extracted["tran"]["settle_0p1"]
    # the bench prints the rising edge, then the falling one
    assert len(model_edges) == len(extracted_edges) == 2
    for ours, theirs in zip(model_edges, extracted_edges):
        assert ours == pytest.approx(theirs, rel=0.20)


def test_noise_at_one_megahertz_within_twenty_percent(figures):
    behavioural, extracted = figures
    # the model carries R2's noise itself, so its raw .noise stands beside the extracted figure with 4kT/R2 added
    assert behavioural["noise"]["in_amplifier"][0] == pytest.approx(extracted["noise"]["in_1meg"][0], rel=0.20)
