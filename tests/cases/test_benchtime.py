import os

import pytest

from olaprimkit import benchtime

START = 1_800_000_000


def make_run(folder, seconds):
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("Note: Simulation executed from .control section\n")
    os.utime(command, (START, START))
    os.utime(log, (START + seconds, START + seconds))


def make_spec(spec, runs):
    for bench, times in runs.items():
        for where, seconds in times.items():
            make_run(spec / bench / where, seconds)


@pytest.mark.parametrize("first, second", [(3.0, 20.0), (20.0, 3.0)])
def test_counts_sums_and_the_longest_run(tmp_path, capsys, first, second):
    make_spec(tmp_path / "spec", {"tran": {"ff_27": first, "ss_85": second}, "ac": {"tt_27": 1.5}})
    assert benchtime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    tran = next(line for line in lines if line.split()[0] == "tran").split()
    assert tran[1:4] == ["2", "23", "20.0"]
    assert tran[4] == ("ss_85" if second > first else "ff_27")
    assert next(line for line in lines if line.split()[0] == "total").split()[1:] == ["3", "24"]


def test_faults_get_their_own_table(tmp_path, capsys):
    make_spec(tmp_path / "spec", {"tran": {"tt_27": 4.0}})
    make_spec(tmp_path / "faults" / "cfb_one_unit" / "run" / "spec", {"tran": {"ss_85": 9.0}})
    assert benchtime.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "fault cfb_one_unit:" in out
    assert out.split("fault cfb_one_unit:")[1].splitlines()[2].split()[1:4] == ["1", "9", "9.0"]


def test_missing_run_is_refused(tmp_path, capsys):
    assert benchtime.main([str(tmp_path / "nothing")]) == 2
    assert "no such folder" in capsys.readouterr().err


def test_run_without_its_log_is_refused(tmp_path, capsys):
    make_spec(tmp_path / "spec", {"tran": {"tt_27": 4.0}})
    (tmp_path / "spec" / "tran" / "tt_27" / "run.log").unlink()
    assert benchtime.main([str(tmp_path)]) == 2
    assert "no run.log" in capsys.readouterr().err


@pytest.mark.parametrize("layout, message", [("empty spec", "no bench folders"), ("empty bench", "no run folders")])
def test_a_run_without_runs_is_refused(tmp_path, capsys, layout, message):
    (tmp_path / "spec").mkdir()
    if layout == "empty bench":
        (tmp_path / "spec" / "tran").mkdir()
    assert benchtime.main([str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
