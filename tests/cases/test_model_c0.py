import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("model_c0", ROOT / "blocks" / "tia" / "study" / "model_c0.py")
model_c0 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_c0)

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, lines):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return tmp_path


def full(first, second):
    """Every C0 of tt_27 with both edges, the 20 pF overshoots in the order given."""
    lines = ["settling,tt_27,103.7,ns,layout", "settling,tt_27,106.1,ns,layout", "settling,ss_85,200,ns,layout",
             "overshoot,tt_27,0.0,%,layout"]
    for c0 in ("2p", "5p", "20p"):
        lines += [f"settling_c0_range,tt_27 c0={c0},140,ns,layout", f"settling_c0_range,tt_27 c0={c0},141,ns,layout"]
    lines += ["overshoot_c0_range,tt_27 c0=2p,0.0,%,layout", "overshoot_c0_range,tt_27 c0=5p,0.0,%,layout",
              f"overshoot_c0_range,tt_27 c0=20p,{first},%,layout", f"overshoot_c0_range,tt_27 c0=20p,{second},%,layout"]
    return lines


@pytest.mark.parametrize("first, second", [(7.45, 6.73), (6.73, 7.45)])
def test_reads_both_edges_and_the_greater_overshoot(tmp_path, first, second):
    figures = model_c0.extracted(values(tmp_path, full(first, second)))
    assert figures["10p"]["settling"] == [103.7, 106.1]
    assert max(figures["20p"]["overshoot"]) == 7.45
    # another corner's figure is not read as tt_27's
    assert 200 not in figures["10p"]["settling"]


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(ValueError, match="values.csv is missing"):
        model_c0.extracted(tmp_path)


def test_a_missing_capacitance_is_refused(tmp_path):
    lines = [line for line in full(7.45, 6.73) if "c0=5p" not in line]
    with pytest.raises(ValueError, match="C0 = 5p"):
        model_c0.extracted(values(tmp_path, lines))


def test_a_garbled_value_is_refused(tmp_path):
    lines = [line.replace("103.7", "fast") for line in full(7.45, 6.73)]
    with pytest.raises(ValueError, match="line 2: 'fast' is not a number"):
        model_c0.extracted(values(tmp_path, lines))
