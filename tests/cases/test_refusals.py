import subprocess
import sys

import klayout.db as kdb
import pytest

import olaprimkit
from olaprimkit import params, tech
from olaprimkit.cell import Cell
from olaprimkit.primitives.frame import TAP_REACH, check_tap_reach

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
    ("diffusion beyond tap reach", PAIR + ["--w", "100", "--fingers", "30"], "--w"),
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
    ("mos, diffusion beyond tap reach", swap(swap(MOS, "--w", "100"), "--fingers", "40"), "--w"),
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


def reach_cell(half_x, half_y, margin=1000):
    """A diffusion box whose middle lies half_x + margin and half_y + margin from the outer edge of its tap."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("reach")
    top.shapes(layout.layer(*tech.LAYERS["diff"])).insert(kdb.Box(0, 0, 2 * half_x, 2 * half_y))
    outer = kdb.Region(kdb.Box(-margin, -margin, 2 * half_x + margin, 2 * half_y + margin))
    inner = kdb.Region(kdb.Box(-margin // 2, -margin // 2, 2 * half_x + margin // 2, 2 * half_y + margin // 2))
    top.shapes(layout.layer(*tech.LAYERS["tap"])).insert(outer - inner)
    return Cell("reach", layout, top, "", [])


@pytest.mark.parametrize("near, far", [(TAP_REACH, 30000), (30000, TAP_REACH)])
def test_row_on_the_tap_reach_is_drawn(near, far):
    check_tap_reach(reach_cell(near - 1000, far - 1000))


@pytest.mark.parametrize("near, far", [(TAP_REACH + 1, 30000), (30000, TAP_REACH + 1)])
def test_row_one_nm_past_the_tap_reach_is_refused(near, far):
    with pytest.raises(params.ParameterError) as caught:
        check_tap_reach(reach_cell(near - 1000, far - 1000))
    assert caught.value.name == "w"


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
