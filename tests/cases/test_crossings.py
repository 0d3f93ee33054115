import importlib.util
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "blocks" / "tia" / "study" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)


def test_the_crossings_leave_out_the_specification_corners():
    limits = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())
    found = list(crossings.crossings(limits))
    names = [corner["name"] for corner in found]
    assert len(found) == 32 and len(set(names)) == 32
    assert not set(names) & {corner["name"] for corner in limits["corner"]}
    assert "sf_m40_rchigh" in names


def test_the_extracted_netlist_is_the_default():
    assert crossings.NETLIST == ROOT / "build" / "extracted" / "tia.spice"


def test_a_missing_netlist_fails_before_any_run(tmp_path, monkeypatch, capsys):
    def refused(*args, **kwargs):
        raise AssertionError("the benches ran")
    monkeypatch.setattr(crossings.tempco, "run", refused)
    assert crossings.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "none.spice is missing" in capsys.readouterr().err
