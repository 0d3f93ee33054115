import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("operating_range",
                                              ROOT / "blocks" / "tia" / "study" / "operating_range.py")
operating_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(operating_range)

STEP = 0.1e-6
R2 = 20e3
V_Q = 0.2


def sweep(out, top, sign):
    currents = [sign * k * STEP for k in range(round(top / STEP) + 1)]
    return currents, [out(current) for current in currents]


def transfer(out):
    return operating_range.transfer_figures(sweep(out, 80e-6, 1), sweep(out, 20e-6, -1))


# linearity

def test_a_hard_clip_is_found_one_percent_past_the_knee():
    # flat above 30 uA drawn and 8 uA pushed, so OUT is 1% short where (I - knee) / I = 0.01
    found = transfer(lambda current: V_Q + R2 * min(max(current, -8e-6), 30e-6))
    assert found["quiescent"] == pytest.approx(V_Q)
    assert found["slope"] == pytest.approx(R2)
    assert found["drawn"][0] == pytest.approx(30e-6 / 0.99, abs=5e-9)
    assert found["drawn"][1] == pytest.approx(V_Q + R2 * 30e-6)
    assert found["pushed"][0] == pytest.approx(8e-6 / 0.99, abs=5e-9)
    assert found["pushed"][1] == pytest.approx(V_Q - R2 * 8e-6)


def test_a_square_bend_is_found_where_it_reaches_one_percent():
    # OUT = V_Q + R2 I - g I^2 is short by g |I| / R2 of the line, which is 1% at 25 uA either way
    bend = 0.01 * R2 / 25e-6
    found = transfer(lambda current: V_Q + R2 * current - bend * current ** 2)
    assert found["slope"] == pytest.approx(R2)
    assert found["drawn"][0] == pytest.approx(25e-6)
    assert found["drawn"][1] == pytest.approx(V_Q + 0.99 * R2 * 25e-6)
    # the pushed sweep ends at 20 uA, short of its 1% point
    assert found["pushed"] is None


def test_the_pushed_side_of_a_square_bend():
    bend = 0.01 * R2 / 5e-6
    found = transfer(lambda current: V_Q + R2 * current - bend * current ** 2)
    assert found["pushed"][0] == pytest.approx(5e-6)
    assert found["pushed"][1] == pytest.approx(V_Q - 1.01 * R2 * 5e-6)


def test_a_straight_transfer_has_no_one_percent_point():
    found = transfer(lambda current: V_Q + R2 * current)
    assert found["drawn"] is None and found["pushed"] is None


# sensor capacitance

CORNERS = operating_range.STEP_CORNERS


def figures(settling, overshoot):
    return {"settling": [settling, settling - 1], "overshoot": [overshoot, overshoot / 2]}


def grid(worse=None):
    """Overshoot of 0.5% a pF, 0.6% a pF at ss_85_rclow, and settling of 320 ns at 1 pF at sf_m40_rchigh."""
    steps = {}
    for name in CORNERS:
        for c0 in operating_range.C0:
            picofarads = operating_range.farads(c0) * 1e12
            overshoot = picofarads * (0.6 if name == "ss_85_rclow" else 0.5)
            settling = 320 if (name == "sf_m40_rchigh" and c0 == "1p") else 200
            steps[(name, c0)] = figures(settling, overshoot)
    return steps


LIMITS = {"settling": 300, "overshoot": 15}


def test_the_range_is_the_run_of_c0_values_that_holds_at_every_corner():
    assert operating_range.c0_span(grid(), CORNERS, LIMITS) == ("2p", "25p")


def test_the_crossings_lie_on_straight_lines_between_the_values_tried():
    steps = grid()
    assert operating_range.crossing(steps, "ss_85_rclow", "overshoot", 15) * 1e12 == pytest.approx(25)
    assert operating_range.crossing(steps, "tt_27", "overshoot", 15) * 1e12 == pytest.approx(30)
    # 200 ns at 2 pF and 320 ns at 1 pF pass 300 ns a sixth of a pF above 1 pF
    below = operating_range.crossing(steps, "sf_m40_rchigh", "settling", 300, upward=False)
    assert below * 1e12 == pytest.approx(1 + 20 / 120)
    assert operating_range.crossing(steps, "tt_27", "settling", 300) is None


def test_a_failed_run_does_not_hold():
    steps = grid()
    steps[("tt_27", "5p")] = operating_range.Failed("ngspice exited with 1")
    assert operating_range.c0_span(steps, CORNERS, LIMITS) == ("10p", "25p")


def test_an_end_that_misses_at_another_corner_is_drawn_in():
    steps = grid()
    table = {**steps, ("ss_m40", "2p"): figures(200, 1), ("ss_m40", "25p"): figures(200, 16),
             ("ss_m40", "20p"): figures(200, 10)}
    study = operating_range.Study.__new__(operating_range.Study)
    study.corners = {name: {} for name in (*CORNERS, "ss_m40")}
    study.step = table.__getitem__
    study.many = lambda job, tasks: {task: job(task) for task in tasks}
    assert study.c0_range(steps, LIMITS) == ("2p", "20p")
    assert ("ss_m40", "20p") in steps


# decks

def test_the_step_deck_holds_two_windows_and_only_the_corner_parameters():
    deck = operating_range.step_deck()
    window = operating_range.WINDOW
    assert f"{{istep}} {0.1 + window:g}u {{istep}}" in deck
    assert f"tran 0.5n {0.1 + 2 * window:g}u" in deck
    assert f"let settle_rise = {window * 1000:g}" in deck
    for deck in (deck, operating_range.transfer_deck(), operating_range.supply_deck("x3")):
        assert set(re.findall(r"\{(\w+)\}", deck)) <= {"vdd", "c0", "cl", "istep"}
        assert "set num_threads=1" in deck


def test_the_second_stage_load_is_found_by_its_nets():
    text = "\n".join(["X1 tail pb2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5",
                      "X2 OUT y VDD VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.5",
                      "X3 VDD pb2 y VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5"])
    assert operating_range.second_stage_load(text) == "x3"
    with pytest.raises(operating_range.tempco.RunError):
        operating_range.second_stage_load(text.replace("pb2 y", "pb2 z"))
