from pathlib import Path

import pytest

from olaprimkit import pex

ROOT = Path(__file__).resolve().parents[2]

PRINTED = """tran tt_27: settle_0p1=94.836..96.858, overshoot=0
tran tt_27 c0=2p: settle_0p1=142.21..144.59, overshoot=1.5e-1
dc tt_27 mismatch: vout=191.53..230.84(sigma 7.74)
row settling, met: 144.59 ns (at most 300) at tt_27
Not a sign-off. Extracted netlists; runs in build/signoff/tia.sim.tran/spec
"""


def test_figures_of_every_case_are_read():
    figures = pex.parse(PRINTED.replace("dc tt_27", "tran tt_27"), "tran", "tt_27")
    assert figures[("", "settle_0p1")] == (94.836, 96.858, None)
    assert figures[("c0=2p", "overshoot")] == (0.15, 0.15, None)
    assert figures[("mismatch", "vout")] == (191.53, 230.84, 7.74)


@pytest.mark.parametrize("line", ["tran tt_27: settle_0p1=fast", "tran tt_27: settle_0p1=1..", "tran tt_27 settle=1",
                                  "tran tt_27: =4", "ac tt_27: zt_100k=19.3", "tran ss_27: settle_0p1=1"])
def test_an_unreadable_or_foreign_line_fails(line):
    with pytest.raises(pex.FigureError):
        pex.parse(line, "tran", "tt_27")


def test_no_figures_fail():
    with pytest.raises(pex.FigureError):
        pex.parse("Not a sign-off. Extracted netlists\n", "tran", "tt_27")


@pytest.mark.parametrize("before, after, expected", [
    ((10.0, 10.0, None), (11.0, 11.0, None), "+10.0%"),
    ((11.0, 11.0, None), (10.0, 10.0, None), "-9.1%"),
    ((100.0, 200.0, None), (110.0, 180.0, None), "+10.0% to -10.0%"),
    ((1.0, 3.0, 2.0), (1.0, 3.0, 1.0), "sigma -50.0%"),
    ((0.0, 0.0, None), (1.0, 1.0, None), ""),
    (None, (1.0, 1.0, None), ""),
])
def test_change_of_values_ranges_and_sigma(before, after, expected):
    assert pex.change(before, after) == expected


def test_a_figure_on_one_side_only_is_shown_as_missing():
    rows = pex.table("ac", {("", "zt_100k"): (19.3, 19.3, None)}, {("", "bw_3db"): (10.4, 10.4, None)})
    assert rows == ["| ac |  | zt_100k | 19.3 | missing |  |", "| ac |  | bw_3db | missing | 10.4 |  |"]


def test_a_failing_simulation_fails(tmp_path, capsys):
    status = pex.main(["--config", str(tmp_path / "none.toml"), "--corner", "tt_27", "--benches", "ac"])
    assert status == 1
    assert "pex: ac:" in capsys.readouterr().err


def test_ac_bench_beside_the_schematic(extracted_tia, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = pex.main(["--config", "signoff/tia.toml", "--corner", "tt_27", "--benches", "ac"])
    out = capsys.readouterr().out
    assert status == 0, out
    rows = {line.split("|")[3].strip(): line for line in out.splitlines() if line.startswith("| ac |")}
    assert set(rows) >= {"zt_100k", "bw_3db"}
