import importlib.util
import math
from pathlib import Path

import pytest

from olaprimkit.tempco import RunError

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("noise_budget", ROOT / "blocks" / "csa" / "study" / "noise_budget.py")
noise_budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_budget)

STANDIN = Path(__file__).with_name("csa_study") / "noise_standin.spice"
GROUPS = (("shaper", False, ("ra", "rb")), ("side", True, ("rt",)))

# stand-in values
RA, RB, CS, GAIN = 1.5e6, 3e6, 0.5e-12, 2.0
RT, GT = 4e6, 1e-6
ILEAK = 1e-9
BOLTZMANN, ELECTRON = 1.380649e-23, 1.602177e-19
THERMAL = 4 * BOLTZMANN * (27 + 273.15)
RP = RA * RB / (RA + RB)
POLE = 1 / (2 * math.pi * RP * CS)
PEAK = GAIN * ELECTRON / CS


def band(density, low, high):
    """OUT's noise power for a white current density into A, from low to high hertz."""
    return GAIN ** 2 * density * RP ** 2 * POLE * (math.atan(high / POLE) - math.atan(low / POLE))


SHAPER = THERMAL / RP
SIDE = GT ** 2 * THERMAL * RT
SHOT = 2 * ELECTRON * ILEAK


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    out = tmp_path_factory.mktemp("noise_budget")
    return noise_budget.budget(STANDIN, "tt_27", out, groups=GROUPS)


def test_split_of_the_standin(standin):
    print(noise_budget.report(standin, top=3))
    shaper, side = standin.groups
    assert [shaper.name, side.name] == ["shaper", "side"]
    assert standin.electron == pytest.approx(PEAK, rel=3e-3)
    assert shaper.power == pytest.approx(band(SHAPER, 1, 1e9), rel=2e-3)
    assert side.power == pytest.approx(band(SIDE, 1, 1e9), rel=2e-3)
    assert side.power / shaper.power == pytest.approx(SIDE / SHAPER, rel=1e-4)
    assert shaper.devices["ra"] / shaper.devices["rb"] == pytest.approx(RB / RA, rel=1e-4)
    assert set(side.devices) == {"rt"}

    # the leakage goes through the bench's trapezoid sum, which reads a little high above the pole
    assert standin.leakage.power == pytest.approx(band(SHOT, 1, 1e9), rel=5e-3)
    for edge in (10, 100):
        assert shaper.below[edge] == pytest.approx(band(SHAPER, 1, edge), rel=1e-4)
        assert side.below[edge] == pytest.approx(band(SIDE, 1, edge), rel=1e-4)
        assert standin.leakage.below[edge] == pytest.approx(band(SHOT, 1, edge), rel=1e-3)

    hand = math.sqrt(band(SHAPER + SIDE + SHOT, 1, 1e9)) / PEAK
    assert standin.total == pytest.approx(hand, rel=3e-3)
    assert standin.bench_start == 1
    assert abs(standin.deviation) < 1e-3
    assert standin.agrees


def test_report_lists_every_group_and_the_bench(standin):
    text = noise_budget.report(standin)
    for name in ("| shaper |", "| side |", "| leakage, 1 nA |", "| total |"):
        assert name in text
    assert "enc.sp on the same netlist gives" in text
    assert "differ by more than" not in text


def test_device_in_no_group_fails(tmp_path):
    with pytest.raises(RunError, match="rt is a noise source in no group"):
        noise_budget.budget(STANDIN, "tt_27", tmp_path, groups=(("shaper", False, ("ra", "rb")),))


@pytest.mark.parametrize("groups", [(("a", False, ("r*",)), ("b", False, ("ra",))),
                                   (("b", False, ("ra",)), ("a", False, ("r*",)))])
def test_device_in_two_groups_fails(groups):
    with pytest.raises(RunError, match="more than one group"):
        noise_budget.group_of("ra", groups)


def test_groups_of_the_cell_are_unambiguous():
    for name in ("XM1", "XRDGR3", "XRDG1", "XMN9", "XRVRD", "XMN4", "XMN5", "XMP3", "XCC12", "XCC21", "XRPRE", "XMPI2",
                 "XSW7", "XMI1P"):
        noise_budget.group_of(name, noise_budget.GROUPS)
    with pytest.raises(RunError, match="in no group"):
        noise_budget.group_of("XMQ1", noise_budget.GROUPS)


def test_failed_operating_point_fails(tmp_path, capsys):
    netlist = tmp_path / "low_in.spice"
    netlist.write_text(STANDIN.read_text().replace("vhold H VSS 0.8", "vhold H VSS 0.2"))
    assert noise_budget.main(["--netlist", str(netlist), "--out", str(tmp_path / "out")]) == 1
    assert "ngspice exited" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--corner", "nokit_27"], ["--points", "0"], ["--models", "nokit"],
                                  ["--netlist", "missing.spice"]])
def test_bad_input_fails_with_one_line(tmp_path, capsys, argv):
    out = tmp_path / "out"
    assert noise_budget.main([*argv, "--out", str(out)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not out.exists()


# output

BANDS = """band 1 1e+09 noise2
onoise_total = 2.0e-06
onoise_total_r.xdut.ra = 1.2e-06
onoise_total_r.xdut.ra_thermal = 1.2e-06
onoise_total_r.xdut.ra_1overf = 0.0e+00
onoise_total.m.xdut.xm1.msky130_fd_pr__pfet_01v8 = 1.6e-06
onoise_total.m.xdut.xm1.msky130_fd_pr__pfet_01v8.id = 1.0e-06
onoise_total.m.xdut.xm1.msky130_fd_pr__pfet_01v8.1overf = 1.2489996e-06
"""
INSTANCES = {"ra": "ra", "xm1": "XM1"}


def test_bands_are_read_per_device():
    bands = noise_budget.read_bands(BANDS)
    powers = noise_budget.device_powers(bands[(1.0, 1e9)], INSTANCES)
    assert powers == pytest.approx({"ra": 1.44e-12, "XM1": 2.56e-12})


@pytest.mark.parametrize("text, message", [
    (BANDS.replace("= 1.2e-06\nonoise_total_r.xdut.ra_thermal", "= 1.2e-0x\nonoise_total_r.xdut.ra_thermal"),
     "unparsed noise line"),
    (BANDS.replace("= 1.6e-06", "= nan"), "unparsed noise line"),
    (BANDS.replace("onoise_total = 2.0e-06\n", ""), "printed no onoise_total"),
    (BANDS.replace("band 1 1e+09 noise2\n", ""), "outside a band"),
])
def test_garbled_bands_fail(text, message):
    with pytest.raises(RunError, match=message):
        noise_budget.read_bands(text)


@pytest.mark.parametrize("text, message", [
    (BANDS.replace("onoise_total = 2.0e-06", "onoise_total = 2.1e-06"), "adds to"),
    (BANDS.replace("r.xdut.ra", "r.rbench"), "not an instance of the cell"),
    ("band 1 1e+09 noise2\nonoise_total = 2.0e-06\n", "listed no device"),
])
def test_noise_that_does_not_add_up_fails(text, message):
    with pytest.raises(RunError, match=message):
        noise_budget.device_powers(noise_budget.read_bands(text)[(1.0, 1e9)], INSTANCES)


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "no header"),
    (" frequency onoise_spectrum\n 1 2\n", "no header"),
    (" frequency onoise_spectrum inoise_spectrum\n 1 2 3\n 10 2 x\n", "unparsed line"),
    (" frequency onoise_spectrum inoise_spectrum\n 1 2 3\n 10 2 0\n", "unparsed line"),
    (" frequency onoise_spectrum inoise_spectrum\n 1 2 3\n", "fewer than two"),
])
def test_missing_or_garbled_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError, match=message):
        noise_budget.read_spectrum(path)


@pytest.mark.parametrize("line, start", [("noise v(out) iq dec 20 100 1g", 100.0),
                                         ("noise v(out) iq dec 50 0.1 1G", 0.1),
                                         ("foreach start 1 100m 10m\n  noise v(out) iq dec 20 $start 1g", 1.0)])
def test_bench_band(line, start):
    assert noise_budget.bench_band(f"* enc\n{line}\n") == start


@pytest.mark.parametrize("text", ["* enc\nac dec 20 1 1g\n", "noise v(out) iq dec 20 100 10g\n",
                                  "noise v(out) iq dec 20 1x 1g\n", "noise v(out) iq dec 20 $start 1g\n",
                                  "foreach low 1 100m\nnoise v(out) iq dec 20 $start 1g\n"])
def test_bench_band_unreadable_fails(text):
    with pytest.raises(RunError):
        noise_budget.bench_band(text)


# limits and order

def budget_of(bench_enc, powers=(4.0, 1.0)):
    groups = [noise_budget.Group(f"g{k}", False, power, {10.0: 0.0, 100.0: 0.0}, {f"d{k}": power})
              for k, power in enumerate(powers)]
    leakage = noise_budget.Group("leakage, 1 nA", False, 0.0, {10.0: 0.0, 100.0: 0.0})
    return noise_budget.Budget("tt_27", "combined", 20, 1.0, groups, leakage, bench_enc, 1.0, {"budget": 0, "enc": 0})


@pytest.mark.parametrize("deviation, agrees", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_agreement_with_the_bench(deviation, agrees):
    result = budget_of(math.sqrt(5.0) / (1 + deviation))
    assert result.deviation == pytest.approx(deviation)
    assert result.agrees is agrees
    assert ("differ by more than" in noise_budget.report(result)) is not agrees


@pytest.mark.parametrize("powers", [(4.0, 1.0), (1.0, 4.0)])
def test_largest_device_is_listed_first(powers):
    text = noise_budget.report(budget_of(math.sqrt(5.0), powers), top=1)
    largest = f"d{powers.index(4.0)}"
    assert f"| {largest} | g{powers.index(4.0)} | 2.0 | 80.0% |" in text
    assert "| d" + str(1 - powers.index(4.0)) + " |" not in text
