import inspect

import pytest

from olaprimkit import cli
from olaprimkit.primitives import mirror, pair, resarray


def help_text(command, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main([command, "-h"])
    assert done.value.code == 0
    return " ".join(capsys.readouterr().out.split())


@pytest.mark.parametrize("command, option, default", [
    ("mirror", "--ratio", "1:1"), ("mirror", "--w", "2"), ("mirror", "--fingers", "2"),
    ("pair", "--style", "common-centroid"), ("pair", "--w", "5"), ("pair", "--fingers", "8"),
    ("resarray", "--segments", "8"), ("resarray", "--l", "6.52"), ("mos", "--l", "0.5"), ("caparray", "--units", "6"),
])
def test_help_gives_each_default(capsys, command, option, default):
    text = help_text(command, capsys)
    line = text.split(f"{option} {option[2:].upper()}", 2)[2]
    assert f"default {default}" in line.split(" --")[0]


@pytest.mark.parametrize("generator, parameter", [(mirror.mirror, "ratio"), (pair.pair, "style"),
                                                  (resarray.resarray, "segments")])
def test_help_default_is_the_generators(generator, parameter):
    value = inspect.signature(generator).parameters[parameter].default
    text = cli.build_parser()._subparsers._group_actions[0].choices[generator.__name__].format_help()
    shown = ":".join(map(str, value)) if isinstance(value, tuple) else f"{value:g}" if isinstance(value, float) else value
    assert f"default {shown}" in " ".join(text.split())


def test_guard_has_no_fixed_default(capsys):
    text = help_text("mirror", capsys)
    assert "ptap for nfet, ntap for pfet -o" in text
