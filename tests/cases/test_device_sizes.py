from pathlib import Path

import pytest

from olaprimkit import sizes

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = sorted(ROOT.glob("blocks/*/*.spice"))
CORNERS = sizes.corners(ROOT / "signoff" / "csa.limits.toml")
SLOW = [corner for corner in CORNERS if corner.process == "ss"]

MOS_TAIL = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
            "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
NARROW = f"XMN9 IRD NBF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.42 nf=1 {MOS_TAIL}"
WIDER = f"XMN9 IRD NBF VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 {MOS_TAIL}"


def netlist(folder, *lines):
    path = folder / "cell.spice"
    path.write_text("\n".join([".subckt cell VDD VSS IRD NBF", *lines, ".ends"]) + "\n")
    return path


def test_every_block_size_evaluates(tmp_path):
    assert BLOCKS, "no blocks/*/*.spice"
    groups = {}
    for path in BLOCKS:
        corners = tuple(sizes.corners(ROOT / "signoff" / f"{path.parent.name}.limits.toml"))
        groups.setdefault(corners, []).append(sizes.read(path))
    failures = []
    for index, (corners, found) in enumerate(groups.items()):
        failures += sizes.check(sizes.merge(*found), corners, tmp_path / str(index))
    assert not failures, "\n".join(map(str, failures))


def test_sizes_are_per_finger_and_unique(tmp_path):
    path = netlist(tmp_path,
                   f"XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 {MOS_TAIL}",
                   "xm2 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.5",
                   "XM3 a b c d sky130_fd_pr__pfet_01v8 l=1 W=6",
                   "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.5 mult=1 m=1",
                   "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=1",
                   "xdut a b c tia")
    found = sizes.read(path)
    assert [str(size) for size in found] == [
        "cap_mim_m3_1 W 30 L 30", "nfet_01v8 W 5 L 0.5 per finger", "pfet_01v8 W 6 L 1 per finger",
        "res_xhigh_po_0p35 W 0.35 L 10.5"]
    assert found[1].uses == (("cell.spice", "XM1"), ("cell.spice", "xm2"))
    assert "mult" not in found[1].extra and "nrd='0.29 / W'" in found[1].extra


@pytest.mark.parametrize("order", [1, -1])
def test_narrow_long_nfet_is_refused_at_ss_in_the_combined_library(tmp_path, order):
    (tmp_path / "narrow").mkdir()
    (tmp_path / "wider").mkdir()
    found = sizes.merge(sizes.read(netlist(tmp_path / "narrow", NARROW)),
                        sizes.read(netlist(tmp_path / "wider", WIDER)))
    failures = sizes.check(found[::order], SLOW, tmp_path / "runs", libraries=("combined",))
    assert sorted(failure.corner.temp for failure in failures) == [-40, 27, 85]
    for failure in failures:
        assert str(failure.size) == "nfet_01v8 W 0.42 L 20 per finger"
        assert failure.library == "combined" and failure.corner.process == "ss"
        assert "nfet_01v8 W 0.42 L 20" in str(failure) and "combined" in str(failure) and "ss" in str(failure)


def test_wider_long_nfet_evaluates_at_ss(tmp_path):
    found = sizes.read(netlist(tmp_path, WIDER))
    assert sizes.check(found, SLOW, tmp_path / "runs", libraries=("combined",)) == []


@pytest.mark.parametrize("line", [
    "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 nf=2",
    "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=twenty",
    "XM1 a b c sky130_fd_pr__nfet_01v8 L=0.5 W=1",
    "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=0",
    "XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.5 W=1 stray",
    "XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "XR1 a b sky130_fd_pr__res_xhigh_po W=0.35 L=10",
])
def test_garbled_line_is_refused(tmp_path, line):
    with pytest.raises(ValueError, match="netlist"):
        sizes.read(netlist(tmp_path, line))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(ValueError, match="netlist"):
        sizes.read(tmp_path / "none.spice")


def test_netlist_without_devices_fails(tmp_path):
    with pytest.raises(ValueError, match="no sky130_fd_pr__ device"):
        sizes.read(netlist(tmp_path, "* nothing drawn yet", "xdut a b tia"))
    with pytest.raises(ValueError, match="sizes"):
        sizes.check([], SLOW, tmp_path / "runs")


def test_missing_or_cornerless_limits_are_refused(tmp_path):
    with pytest.raises(ValueError, match="limits"):
        sizes.corners(tmp_path / "none.limits.toml")
    (tmp_path / "bare.limits.toml").write_text('[[spec]]\nname = "gain"\n')
    with pytest.raises(ValueError, match="limits"):
        sizes.corners(tmp_path / "bare.limits.toml")


def test_missing_model_file_fails(tmp_path):
    kit = tmp_path / "kit"
    combined = kit / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib ss\n.include continuous/models_fet.spice\n.endl ss\n")
    found = sizes.read(netlist(tmp_path, WIDER))
    failures = sizes.check(found, SLOW[:1], tmp_path / "runs", kit=kit)
    assert [(failure.library, failure.size) for failure in failures] == [("combined", None), ("ngspice", None)]
    assert all("is missing" in failure.reason for failure in failures)


def test_model_file_that_ngspice_cannot_read_fails(tmp_path):
    kit = tmp_path / "kit"
    combined = kit / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib ss\n.include models.spice\n.endl ss\n")
    (combined / "models.spice").write_text('.include "absent.spice"\n')
    found = sizes.read(netlist(tmp_path, WIDER))
    failures = sizes.check(found, SLOW[:1], tmp_path / "runs", kit=kit, libraries=("combined",))
    assert len(failures) == 1 and failures[0].size is None
    assert "absent.spice" in failures[0].reason


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    found = sizes.read(netlist(tmp_path, WIDER))
    failures = sizes.check(found, SLOW, tmp_path / "runs", libraries=("combined",))
    assert len(failures) == len(SLOW)
    assert all("ngspice cannot be started" in failure.reason for failure in failures)
