import errno
import os
import subprocess
import sys

import pytest

import olaprimkit
from olaprimkit import params, tech
from olaprimkit.cell import Cell
from olaprimkit.primitives import frame
from olaprimkit.primitives import mirror as mirror_module
from olaprimkit.primitives import mos as mos_module
from olaprimkit.primitives import pair as pair_module
from olaprimkit.primitives.frame import TAP_REACH

MIRROR = ["mirror", "--dev", "nfet_01v8", "--w", "2", "--l", "1", "--ratio", "1:4", "--dummies", "1"]
PAIR = ["pair", "--dev", "pfet_01v8", "--style", "common-centroid", "--fingers", "8", "--guard", "ntap"]


def swap(args, option, value):
    args = list(args)
    args[args.index(option) + 1] = value
    return args


REFUSED = [
    ("unknown device", swap(MIRROR, "--dev", "nokit"), "--dev"),
    ("unknown device, pair", swap(PAIR, "--dev", "nokit"), "--dev"),
    ("W below minimum", swap(MIRROR, "--w", "0.415"), "--w"),
    ("W below minimum, pair", swap(PAIR, "--fingers", "8") + ["--w", "0.4"], "--w"),
    ("L below minimum", swap(MIRROR, "--l", "0.145"), "--l"),
    ("L below minimum, pair", PAIR + ["--l", "0.1"], "--l"),
    ("W above maximum", swap(MIRROR, "--w", "100.005"), "--w"),
    ("W off grid", swap(MIRROR, "--w", "2.001"), "--w"),
    ("ratio 1:0", swap(MIRROR, "--ratio", "1:0"), "--ratio"),
    ("ratio 0:1", swap(MIRROR, "--ratio", "0:1"), "--ratio"),
    ("ratio of one term", swap(MIRROR, "--ratio", "4"), "--ratio"),
    ("ratio term past 64", swap(MIRROR, "--ratio", "1:65"), "--ratio"),
    ("odd fingers for common-centroid", swap(PAIR, "--fingers", "7"), "--fingers"),
    ("three fingers a device for common-centroid", swap(PAIR, "--fingers", "3"), "--fingers"),
    ("odd fingers a mirror unit", MIRROR + ["--fingers", "3"], "--fingers"),
    ("zero fingers", swap(PAIR, "--fingers", "0"), "--fingers"),
    ("fingers past 100 a device", swap(PAIR, "--fingers", "102"), "--fingers"),
    ("dummies past 8", swap(MIRROR, "--dummies", "9"), "--dummies"),
    ("garbled W", swap(MIRROR, "--w", "2x"), "--w"),
    ("garbled fingers", swap(PAIR, "--fingers", "8x"), "--fingers"),
    ("garbled dummies", swap(MIRROR, "--dummies", "one"), "--dummies"),
    ("ntap around an nfet", swap(swap(PAIR, "--dev", "nfet_01v8"), "--guard", "ntap"), "--guard"),
    ("ptap around a pfet", swap(PAIR, "--guard", "ptap"), "--guard"),
    ("unknown style", swap(PAIR, "--style", "spiral"), "--style"),
    ("diffusion beyond tap reach", PAIR + ["--w", "100", "--fingers", "30"], "--fingers"),
    ("interdigitated pair of one finger a device", swap(swap(PAIR, "--style", "interdigitated"), "--fingers", "1"),
     "--fingers"),
    ("interdigitated pair of two fingers a device", swap(swap(PAIR, "--style", "interdigitated"), "--fingers", "2"),
     "--fingers"),
]


R2 = ["resarray", "--dev", "res_xhigh_po", "--segments", "8", "--dummies", "2", "--strings", "2"]
CFB = ["caparray", "--dev", "cap_mim_m3_1", "--units", "6"]

REFUSED += [
    ("resarray, unknown device", swap(R2, "--dev", "nokit"), "--dev"),
    ("resarray, a MOS device", swap(R2, "--dev", "nfet_01v8"), "--dev"),
    ("resarray, no segments", swap(R2, "--segments", "0"), "--segments"),
    ("resarray, three strings of eight", swap(R2, "--strings", "3"), "--strings"),
    ("resarray, more strings than segments", swap(R2, "--strings", "16"), "--strings"),
    ("resarray, W below minimum", R2 + ["--w", "0.3"], "--w"),
    ("resarray, W between kit widths", R2 + ["--w", "1.0"], "--w"),
    ("resarray, L below minimum", R2 + ["--l", "0.545"], "--l"),
    ("resarray, garbled segments", swap(R2, "--segments", "8x"), "--segments"),
    ("resarray, garbled L", R2 + ["--l", "6.5.2"], "--l"),
    ("resarray, dummies past 8", swap(R2, "--dummies", "9"), "--dummies"),
    ("caparray, unknown device", swap(CFB, "--dev", "nokit"), "--dev"),
    ("caparray, units 0", swap(CFB, "--units", "0"), "--units"),
    ("caparray, units 101", swap(CFB, "--units", "101"), "--units"),
    ("caparray, W below minimum", CFB + ["--w", "1.995"], "--w"),
    ("caparray, L below minimum", CFB + ["--l", "1.995"], "--l"),
    ("caparray, W above maximum", CFB + ["--w", "30.005"], "--w"),
    ("caparray, garbled W", CFB + ["--w", "8x"], "--w"),
    ("caparray, garbled units", swap(CFB, "--units", "six"), "--units"),
]


MOS = ["mos", "--dev", "nfet_01v8", "--w", "2", "--l", "0.5", "--fingers", "4", "--dummies", "1"]
PMOS = ["mos", "--dev", "pfet_01v8", "--fingers", "3", "--guard", "ntap"]

REFUSED += [
    ("mos, unknown device", swap(MOS, "--dev", "nokit"), "--dev"),
    ("mos, W below minimum", swap(MOS, "--w", "0.415"), "--w"),
    ("mos, W above maximum", swap(swap(MOS, "--w", "100.005"), "--fingers", "2"), "--w"),
    ("mos, L below minimum", swap(MOS, "--l", "0.145"), "--l"),
    ("mos, L above maximum", swap(MOS, "--l", "20.005"), "--l"),
    ("mos, W off grid", swap(MOS, "--w", "2.001"), "--w"),
    ("mos, L off grid", swap(MOS, "--l", "0.502"), "--l"),
    ("mos, zero fingers", swap(MOS, "--fingers", "0"), "--fingers"),
    ("mos, fingers past 200", swap(MOS, "--fingers", "201"), "--fingers"),
    ("mos, fingers not whole", swap(MOS, "--fingers", "2.5"), "--fingers"),
    ("mos, dummies past 8", swap(MOS, "--dummies", "9"), "--dummies"),
    ("mos, garbled W", swap(MOS, "--w", "2x"), "--w"),
    ("mos, garbled L", swap(MOS, "--l", "0.5.1"), "--l"),
    ("mos, garbled fingers", swap(MOS, "--fingers", "4x"), "--fingers"),
    ("mos, garbled dummies", swap(MOS, "--dummies", "one"), "--dummies"),
    ("mos, ntap around an nfet", MOS + ["--guard", "ntap"], "--guard"),
    ("mos, ptap around a pfet", swap(PMOS, "--guard", "ptap"), "--guard"),
    ("mos, diffusion beyond tap reach", swap(swap(MOS, "--w", "100"), "--fingers", "40"), "--fingers"),
]


def given(args, option, value):
    """args with option set to value, in place or added."""
    return swap(args, option, value) if option in args else args + [option, value]


# rows of a mirror: the sum of the ratio terms times the fingers a unit
ROW_FINGERS = [
    ("mirror row of 400 fingers", given(given(MIRROR, "--ratio", "1:1"), "--fingers", "200"), 400),
    ("mirror row of 216 fingers", given(given(MIRROR, "--ratio", "33:3"), "--fingers", "6"), 216),
    ("mirror row of 1040 fingers", given(given(MIRROR, "--ratio", "1:64:1:64"), "--fingers", "8"), 1040),
    ("mirror row of 202 fingers", given(given(MIRROR, "--ratio", "37:64"), "--fingers", "2"), 202),
]
REFUSED += [(case, args, "--ratio") for case, args, _ in ROW_FINGERS]

# rows just past the tap reach of their ring, with the advice of each refusal; the nearer axis names the option
REACH_REFUSED = [
    ("mos, W one step past the reach", given(given(MOS, "--w", "23.645"), "--fingers", "40"), "--w",
     "a W of at most 23.64 um fits"),
    ("mos, one finger past the reach", given(given(MOS, "--w", "30"), "--fingers", "31"), "--fingers",
     "at most 30 fingers fit with 1 dummy at each end"),
    ("mos, one finger past a row on the reach", given(given(given(MOS, "--w", "30"), "--l", "2.935"), "--fingers", "7"),
     "--fingers", "at most 6 fingers fit with 1 dummy at each end"),
    ("mos, no finger count short enough", given(given(given(MOS, "--w", "100"), "--l", "20"), "--fingers", "2"), "--w",
     "no finger count makes the row short enough"),
    ("mirror, W one step past the reach", given(given(MIRROR, "--w", "23.645"), "--fingers", "8"), "--w",
     "a W of at most 23.64 um fits"),
    ("mirror, fingers a unit past the reach", given(given(given(MIRROR, "--w", "30"), "--ratio", "1:1"), "--fingers",
                                                   "10"),
     "--fingers", "at most 8 fingers a unit fit with 1 dummy at each end"),
    ("mirror, ratio past the reach", given(given(MIRROR, "--w", "30"), "--ratio", "1:9"), "--ratio",
     "the terms may add up to at most 9 at 2 fingers a unit with 1 dummy at each end"),
    ("pair, W one step past the reach", given(given(PAIR, "--w", "22.245"), "--fingers", "30"), "--w",
     "a W of at most 22.24 um fits"),
    ("pair, fingers past the reach", given(given(PAIR, "--w", "30"), "--fingers", "16"), "--fingers",
     "at most 14 fingers a device fit with 1 dummy at each end"),
    ("interdigitated pair, one finger past the reach",
     given(given(given(PAIR, "--style", "interdigitated"), "--w", "30"), "--fingers", "16"), "--fingers",
     "at most 15 fingers a device fit with 1 dummy at each end"),
]
REFUSED += [(case, args, option) for case, args, option, _ in REACH_REFUSED]

# a length off the grid: each check of a length gives its range
OFF_GRID = [
    ("mos W", MOS, "--w", "5.003", "5.005", "0.42 to 100 um"),
    ("mos L", MOS, "--l", "0.503", "0.505", "0.15 to 20 um"),
    ("mirror W", MIRROR, "--w", "5.003", "5.005", "0.42 to 100 um"),
    ("pair L", PAIR, "--l", "0.503", "0.505", "0.15 to 20 um"),
    ("resarray L", R2, "--l", "6.503", "6.505", "0.55 to 100 um"),
    ("caparray W", CFB, "--w", "5.003", "5.005", "2 to 30 um"),
    ("caparray L", CFB, "--l", "5.003", "5.005", "2 to 30 um"),
]


@pytest.mark.parametrize("case, args, option", REFUSED, ids=[c[0] for c in REFUSED])
def test_refused(run, tmp_path, case, args, option):
    status, out, err = run(*args, "-o", "cell.gds")
    assert status == 2
    assert len(err) == 1 and option in err[0]
    assert list(tmp_path.iterdir()) == []


def api_value(option, text):
    """What a caller of the API would pass: a tuple for a ratio, a number where the text is a plain one."""
    if option == "--ratio":
        return tuple(int(term) if term.isdigit() else term for term in text.split(":"))
    try:
        number = float(text)
    except ValueError:
        return text
    return int(number) if number.is_integer() else number


def api_call(args):
    kwargs = {args[k].lstrip("-"): api_value(args[k], args[k + 1]) for k in range(1, len(args), 2)}
    return getattr(olaprimkit, args[0])(**kwargs)


def refused_by_api(args, option):
    with pytest.raises(ValueError) as caught:
        api_call(args)
    error = caught.value
    assert isinstance(error, params.ParameterError)
    assert error.name == option.lstrip("-")
    assert str(error).startswith(error.name + ": ")
    return error


@pytest.mark.parametrize("case, args, option", REFUSED, ids=[c[0] for c in REFUSED])
def test_refused_by_the_api(tmp_path, monkeypatch, case, args, option):
    monkeypatch.chdir(tmp_path)
    refused_by_api(args, option)
    assert list(tmp_path.iterdir()) == []


API_REFUSED = [
    ("W as text", {"w": "2"}, "w"),
    ("W not finite", {"w": float("nan")}, "w"),
    ("fingers not whole", {"fingers": 2.5}, "fingers"),
    ("fingers as a flag", {"fingers": True}, "fingers"),
    ("ratio as text", {"ratio": "1:4"}, "ratio"),
    ("cell name with a dash", {"name": "m-1"}, "name"),
    ("cell name starting with a digit", {"name": "1m"}, "name"),
]


@pytest.mark.parametrize("case, kwargs, name", API_REFUSED, ids=[c[0] for c in API_REFUSED])
def test_api_refuses_wrong_types(case, kwargs, name):
    with pytest.raises(params.ParameterError) as caught:
        olaprimkit.mirror(**kwargs)
    assert caught.value.name == name


def test_empty_ratio_term_is_named(run):
    status, out, err = run(*swap(MIRROR, "--ratio", "1:4:"), "-o", "cell.gds")
    assert status == 2 and len(err) == 1
    assert "--ratio" in err[0] and "empty term" in err[0]


def test_tap_reach_message_says_what_is_refused(run):
    status, out, err = run(*PAIR, "--w", "100", "--fingers", "30", "-o", "cell.gds")
    assert status == 2
    assert f"{TAP_REACH / 1000:g} um" in err[0] and "LU.2" in err[0]


def layer_box(cell, layer):
    box = cell.top.bbox_per_layer(cell.layout.find_layer(*tech.LAYERS[layer]))
    return (box.left, box.bottom, box.right, box.top)


def planned(monkeypatch, generator, kwargs):
    """The cell and every ring plan its generator made before drawing it."""
    plans = []
    plan = frame.ring_plan

    def spy(*args):
        plans.append(plan(*args))
        return plans[-1]

    monkeypatch.setattr(frame, "ring_plan", spy)
    return generator(**kwargs), plans


ON_THE_REACH = [
    ("across the row", {"w": 23.64, "fingers": 40}, "w", {"w": 23.645}),
    ("along the row", {"w": 30, "l": 2.935, "fingers": 6}, "fingers", {"fingers": 7}),
]


@pytest.mark.parametrize("axis, kwargs, name, past", ON_THE_REACH, ids=[c[0] for c in ON_THE_REACH])
def test_row_on_the_tap_reach_is_drawn(axis, kwargs, name, past):
    cell = olaprimkit.mos(**kwargs)
    assert frame.tap_distance(layer_box(cell, "diff"), layer_box(cell, "tap")) == TAP_REACH


@pytest.mark.parametrize("axis, kwargs, name, past", ON_THE_REACH, ids=[c[0] for c in ON_THE_REACH])
def test_row_one_step_past_the_tap_reach_is_refused(axis, kwargs, name, past):
    with pytest.raises(params.ParameterError) as caught:
        olaprimkit.mos(**{**kwargs, **past})
    assert caught.value.name == name


PLANNED_SIZES = [
    ("mos", {}),
    ("mos", {"dev": "pfet_01v8", "w": 0.42, "l": 0.15, "fingers": 1, "dummies": 0}),
    ("mos", {"dev": "pfet_01v8", "w": 1, "l": 1, "fingers": 3, "dummies": 2}),
    ("mos", {"w": 5, "l": 0.5, "fingers": 32, "dummies": 1}),
    ("mos", {"w": 12.5, "l": 0.5, "fingers": 16, "dummies": 8}),
    ("mos", {"w": 23.64, "l": 0.5, "fingers": 40}),
    ("mos", {"w": 30, "l": 2.935, "fingers": 6}),
    ("mos", {"w": 100, "l": 20, "fingers": 1, "dummies": 0}),
    ("mirror", {}),
    ("mirror", {"w": 5, "l": 0.5, "ratio": (1, 1, 2), "fingers": 4}),
    ("mirror", {"dev": "pfet_01v8", "w": 10, "l": 0.5, "ratio": (1, 6, 18, 1)}),
    ("mirror", {"w": 30, "l": 1, "ratio": (1, 8), "dummies": 1}),
    ("mirror", {"w": 23.64, "l": 1, "ratio": (1, 4), "fingers": 8, "dummies": 0}),
    ("mirror", {"w": 0.42, "l": 0.15, "ratio": (3, 1), "fingers": 6, "dummies": 8}),
    ("pair", {}),
    ("pair", {"style": "interdigitated", "fingers": 3, "dummies": 0}),
    ("pair", {"w": 50, "l": 0.5, "fingers": 8}),
    ("pair", {"w": 22.24, "fingers": 30}),
    ("pair", {"dev": "nfet_01v8", "style": "interdigitated", "w": 30, "fingers": 15}),
    ("pair", {"dev": "nfet_01v8", "w": 1, "l": 4, "fingers": 2, "dummies": 3}),
]


@pytest.mark.parametrize("command, kwargs", PLANNED_SIZES)
def test_ring_is_planned_exactly_as_drawn(monkeypatch, command, kwargs):
    cell, plans = planned(monkeypatch, getattr(olaprimkit, command), kwargs)
    drawn = (layer_box(cell, "diff"), layer_box(cell, "tap"))
    assert plans == [drawn]
    assert frame.tap_distance(*plans[0]) == frame.tap_distance(*drawn)


def no_drawing(*args, **kwargs):
    raise AssertionError("the row was drawn")


def without_drawing(monkeypatch):
    for module in (mos_module, mirror_module, pair_module):
        monkeypatch.setattr(module, "draw_row", no_drawing)


@pytest.mark.parametrize("case, args, option", [(c, a, o) for c, a, o, _ in REACH_REFUSED]
                         + [(c, a, "--ratio") for c, a, _ in ROW_FINGERS],
                         ids=[c[0] for c in REACH_REFUSED] + [c[0] for c in ROW_FINGERS])
def test_refused_before_the_row_is_drawn(monkeypatch, case, args, option):
    without_drawing(monkeypatch)
    refused_by_api(args, option)


@pytest.mark.parametrize("command", ["mos", "mirror", "pair"])
def test_rows_are_drawn_by_draw_row(monkeypatch, command):
    without_drawing(monkeypatch)
    with pytest.raises(AssertionError, match="the row was drawn"):
        getattr(olaprimkit, command)()


@pytest.mark.parametrize("case, args, option, advice", REACH_REFUSED, ids=[c[0] for c in REACH_REFUSED])
def test_tap_reach_refusal_names_the_option_and_its_limit(run, case, args, option, advice):
    status, out, err = run(*args, "-o", "cell.gds")
    assert status == 2 and len(err) == 1
    assert err[0].startswith(f"olaprim: {option}: ") and advice in err[0] and "LU.2" in err[0]
    error = refused_by_api(args, option)
    assert advice in str(error) and "LU.2" in str(error)


@pytest.mark.parametrize("case, args, count", ROW_FINGERS, ids=[c[0] for c in ROW_FINGERS])
def test_mirror_row_limit_gives_the_limit_and_the_count(run, case, args, count):
    status, out, err = run(*args, "-o", "cell.gds")
    assert status == 2 and len(err) == 1
    error = refused_by_api(args, "--ratio")
    for text in (err[0], str(error)):
        assert f"a row of {count} fingers" in text and f"at most {tech.FINGERS_MAX}" in text
        assert "the sum of the ratio terms times the fingers a unit, dummies not counted" in text


@pytest.mark.parametrize("case, args, option, off, on, span", OFF_GRID, ids=[c[0] for c in OFF_GRID])
def test_off_grid_length_gives_the_range(run, tmp_path, case, args, option, off, on, span):
    status, out, err = run(*given(args, option, off), "-o", "cell.gds")
    assert status == 2 and len(err) == 1
    error = refused_by_api(given(args, option, off), option)
    for text in (err[0], str(error)):
        assert f"{off} um is off the 5 nm grid; give {span} on the 5 nm grid" in text
    assert list(tmp_path.iterdir()) == []

    status, out, err = run(*given(args, option, on), "-o", "cell.gds")
    assert status == 0, err
    assert api_call(given(args, option, on)).pin_names


def test_tap_reach_is_lu2_less_a_micron():
    assert TAP_REACH == tech.RULES["LU.2"] - 1000 == 14000


TOLERANCE_UM = params.TOLERANCE_NM / 1000


@pytest.mark.parametrize("value, expected", [
    (0.42 - TOLERANCE_UM / 2, 0.42),
    (100 + TOLERANCE_UM / 2, 100.0),
    (2 + TOLERANCE_UM / 2, 2.0),
])
def test_length_within_the_grid_tolerance_is_taken(value, expected):
    assert params.length("w", value, 420, 100000) == expected


@pytest.mark.parametrize("value, words", [
    (0.42 - 2 * TOLERANCE_UM, "outside"),
    (100 + 2 * TOLERANCE_UM, "outside"),
    (2 + 2 * TOLERANCE_UM, "off the 5 nm grid"),
])
def test_length_just_outside_the_grid_tolerance_is_refused(value, words):
    with pytest.raises(params.ParameterError) as caught:
        params.length("w", value, 420, 100000)
    assert caught.value.name == "w" and words in str(caught.value)


def test_missing_output_folder(run, tmp_path):
    status, out, err = run(*MIRROR, "-o", "nothere/cell.gds")
    assert status == 2 and len(err) == 1 and "-o" in err[0]
    assert list(tmp_path.iterdir()) == []


def test_console_script_refuses_with_status_2(tmp_path):
    done = subprocess.run([sys.executable, "-m", "olaprimkit.cli", *swap(MIRROR, "--w", "2x"), "-o", "x.gds"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.count("\n") == 1 and "--w" in done.stderr
    assert list(tmp_path.iterdir()) == []


ACCEPTED = [
    ("W at minimum", swap(MIRROR, "--w", "0.42")),
    ("L at minimum", swap(MIRROR, "--l", "0.15")),
    ("ratio term at 64", swap(swap(MIRROR, "--ratio", "1:64"), "--w", "0.42")),
    ("dummies at 8", swap(MIRROR, "--dummies", "8")),
    ("W with a suffix", swap(MIRROR, "--w", "2u")),
    ("six fingers common-centroid", swap(PAIR, "--fingers", "6")),
    ("odd fingers interdigitated", swap(swap(PAIR, "--style", "interdigitated"), "--fingers", "7")),
    ("three fingers interdigitated", swap(swap(PAIR, "--style", "interdigitated"), "--fingers", "3")),
    ("wide and short row", PAIR + ["--w", "1", "--fingers", "40"]),
    ("narrow and tall row", PAIR + ["--w", "100", "--fingers", "2"]),
    ("resarray, L at minimum", R2 + ["--l", "0.55"]),
    ("resarray, eight strings of one", swap(R2, "--strings", "8")),
    ("resarray, narrowest width", R2 + ["--w", "0.35"]),
    ("caparray, sides at both limits", CFB + ["--w", "2", "--l", "30"]),
    ("caparray, one unit", ["caparray", "--units", "1"]),
    ("mos, W at minimum", swap(MOS, "--w", "0.42")),
    ("mos, W at maximum", swap(swap(MOS, "--w", "100"), "--fingers", "2")),
    ("mos, L at minimum", swap(MOS, "--l", "0.15")),
    ("mos, L at maximum", swap(MOS, "--l", "20")),
    ("mos, one finger", swap(MOS, "--fingers", "1")),
    ("mos, fingers at 200", swap(MOS, "--fingers", "200")),
    ("mos, no dummies", swap(MOS, "--dummies", "0")),
    ("mos, dummies at 8", swap(MOS, "--dummies", "8")),
    ("mos, pfet in its ntap ring", PMOS),
    ("mos, wide and short row", swap(swap(MOS, "--w", "1"), "--fingers", "60")),
    ("mirror row of 200 fingers, 1:1", given(given(MIRROR, "--ratio", "1:1"), "--fingers", "100")),
    ("mirror row of 200 fingers, 1:4", given(MIRROR, "--fingers", "40")),
    ("mirror row of 200 fingers, 36:64", given(given(MIRROR, "--ratio", "36:64"), "--fingers", "2")),
    ("mirror row of 200 fingers and 16 dummies", given(given(given(MIRROR, "--ratio", "1:1"), "--fingers", "100"),
                                                      "--dummies", "8")),
    ("mos, W on the reach", given(given(MOS, "--w", "23.64"), "--fingers", "40")),
    ("mos, fingers within the reach", given(given(MOS, "--w", "30"), "--fingers", "30")),
    ("mos, fingers on the reach", given(given(given(MOS, "--w", "30"), "--l", "2.935"), "--fingers", "6")),
    ("mirror, W on the reach", given(given(MIRROR, "--w", "23.64"), "--fingers", "8")),
    ("mirror, fingers a unit within the reach", given(given(given(MIRROR, "--w", "30"), "--ratio", "1:1"),
                                                      "--fingers", "8")),
    ("mirror, ratio within the reach", given(given(MIRROR, "--w", "30"), "--ratio", "1:8")),
    ("pair, W on the reach", given(given(PAIR, "--w", "22.24"), "--fingers", "30")),
    ("pair, fingers within the reach", given(given(PAIR, "--w", "30"), "--fingers", "14")),
    ("interdigitated pair, fingers within the reach",
     given(given(given(PAIR, "--style", "interdigitated"), "--w", "30"), "--fingers", "15")),
]


@pytest.mark.parametrize("case, args", ACCEPTED, ids=[c[0] for c in ACCEPTED])
def test_accepted(run, tmp_path, case, args):
    status, out, err = run(*args, "-o", "cell.gds")
    assert status == 0, err
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cell.gds", "cell.pins", "cell.spice"]


@pytest.mark.parametrize("case, args", [c for c in ACCEPTED if "suffix" not in c[0]],
                         ids=[c[0] for c in ACCEPTED if "suffix" not in c[0]])
def test_accepted_by_the_api(case, args):
    cell = api_call(args)
    assert cell.pin_names


UNWRITABLE = [
    ("a folder that takes no files", "/proc/y.gds", [], "/proc/y.gds"),
    ("a folder as the layout", "cell.gds", ["cell.gds"], "cell.gds"),
    ("a folder as the netlist", "cell.gds", ["cell.spice"], "cell.spice"),
]


@pytest.mark.parametrize("case, output, folders, named", UNWRITABLE, ids=[c[0] for c in UNWRITABLE])
def test_unwritable_output_is_refused(run, tmp_path, case, output, folders, named):
    for folder in folders:
        (tmp_path / folder).mkdir()
    status, out, err = run(*MIRROR, "-o", output)
    assert status == 2 and out == [] and len(err) == 1
    assert err[0].startswith("olaprim: -o: ") and named in err[0]
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(folders)
    assert all(list((tmp_path / folder).iterdir()) == [] for folder in folders)
    assert not os.path.exists("/proc/y.gds")


@pytest.mark.parametrize("case, output, folders, named", UNWRITABLE, ids=[c[0] for c in UNWRITABLE])
def test_unwritable_output_is_refused_by_the_api(tmp_path, monkeypatch, case, output, folders, named):
    monkeypatch.chdir(tmp_path)
    for folder in folders:
        (tmp_path / folder).mkdir()
    cell = olaprimkit.mirror(name="cell")
    with pytest.raises(ValueError, match=named):
        cell.write(output)
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(folders)


def test_output_under_a_file_is_refused(run, tmp_path):
    (tmp_path / "plain").write_text("")
    status, out, err = run(*MIRROR, "-o", "plain/cell.gds")
    assert status == 2 and len(err) == 1 and "-o" in err[0] and "'plain' is not a folder" in err[0]
    with pytest.raises(ValueError, match="plain/cell.gds"):
        olaprimkit.mirror(name="cell").write(str(tmp_path / "plain" / "cell.gds"))
    assert [p.name for p in tmp_path.iterdir()] == ["plain"]


def test_write_into_a_missing_folder_names_the_path(tmp_path):
    path = str(tmp_path / "nothere" / "cell.gds")
    with pytest.raises(ValueError, match=path):
        olaprimkit.mirror(name="cell").write(path)
    assert list(tmp_path.iterdir()) == []


def test_failure_at_the_last_file_leaves_nothing(run, tmp_path, monkeypatch):
    def full(self, path):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(Cell, "_write_pins", full)
    status, out, err = run(*MIRROR, "-o", "cell.gds")
    assert status == 2 and out == [] and len(err) == 1
    assert "cell.pins" in err[0] and os.strerror(errno.ENOSPC) in err[0]
    with pytest.raises(ValueError, match="cell.pins"):
        olaprimkit.mirror(name="cell").write(str(tmp_path / "cell.gds"))
    assert list(tmp_path.iterdir()) == []


def test_output_into_a_writable_folder(run, tmp_path):
    (tmp_path / "out").mkdir()
    status, out, err = run(*MIRROR, "-o", "out/cell.gds")
    assert status == 0, err
    assert out == ["out/cell.gds", "out/cell.spice", "out/cell.pins"]
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == ["cell.gds", "cell.pins", "cell.spice"]

    (tmp_path / "api").mkdir()
    path = str(tmp_path / "api" / "cell.gds")
    written = api_call(MIRROR + ["--name", "cell"]).write(path)
    assert written == [path, path[:-4] + ".spice", path[:-4] + ".pins"]
    for name in ("cell.gds", "cell.pins"):
        assert (tmp_path / "api" / name).read_bytes() == (tmp_path / "out" / name).read_bytes()
    assert sorted(p.name for p in (tmp_path / "api").iterdir()) == ["cell.gds", "cell.pins", "cell.spice"]
