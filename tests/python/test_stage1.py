# ==============================================================================
# test_stage1.py    Stage-1 decks with forced decisions and trim words
# ==============================================================================
import re

import pytest

from vetra import bench, stage1

PLUS  = stage1.Conversion(0.15, 16, "zero")
MINUS = stage1.Conversion(-0.15, 16, "zero")


def source(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


def test_the_warm_up_repeats_the_first_two_conversions_in_turn():
    later = stage1.Conversion(0.15, 31, "plus")
    _, plan = stage1.body([PLUS, MINUS, later], warm_up=4)
    assert plan.conversions == [PLUS, MINUS, PLUS, MINUS, PLUS, MINUS, later]
    for warm_up, run in ((3, [PLUS, MINUS]), (4, [PLUS])):
        with pytest.raises(ValueError):
            stage1.body(run, warm_up=warm_up)


def test_every_level_rises_from_zero_with_the_supply():
    lines, plan = stage1.body([PLUS, MINUS], ramp=200e-9, warm_up=2)
    assert source(lines, "vinp_source").split(None, 3)[3].startswith("pwl(0 0 2e-07 0.675000 ")
    assert source(lines, "vtrim4_source").endswith("pwl(0 0 2e-07 {vdd})")
    assert source(lines, "vtrim0_source").endswith("pwl(0 0 2e-07 0)")
    assert source(lines, "vsupply").endswith("pwl(0 0 2e-07 {vdd})")
    assert "uic" in stage1.control(plan, "run")[1]


def test_an_operating_point_start_holds_its_levels_from_zero():
    lines, plan = stage1.body([PLUS, MINUS], ramp=0, warm_up=2)
    assert source(lines, "vinp_source").split(None, 3)[3].startswith("pwl(0 0.675000 ")
    assert "uic" not in stage1.control(plan, "run")[1]


def test_the_input_changes_in_the_tracking_phase_of_its_own_conversion():
    lines, _ = stage1.body([PLUS, MINUS], ramp=200e-9, warm_up=2)
    times = [float(word) for word in re.findall(r"(\S+) 0\.525000", source(lines, "vinp_source"))]
    assert times[0] == pytest.approx(stage1.start(200e-9) + bench.PERIOD + stage1.SETTLE_IN + 200e-12)


def test_residues_are_read_at_the_end_of_each_amplify_phase(tmp_path):
    _, plan = stage1.body([PLUS, MINUS, PLUS], ramp=200e-9, warm_up=2)
    path = tmp_path / "run.txt"
    stop = stage1.read_time(len(plan.conversions) - 1, 200e-9) + 1e-9
    rows = [n * 1e-9 for n in range(int(stop / 1e-9) + 1)]
    path.write_text("".join(f"{t:.6e} {0.6 + t * 1e3:.9f} {t:.6e} {0.6:.9f}\n" for t in rows))
    found = stage1.residues(path, plan)
    assert found == pytest.approx([stage1.read_time(n, 200e-9) * 1e3 for n in (2, 3, 4)])


# ------------------------------------------------------------------------------
# Second run at trtol 7
# ------------------------------------------------------------------------------
def test_run_repeats_at_trtol_7_after_a_timestep_too_small(monkeypatch):
    texts = []

    def fake(folder, name, text):
        texts.append(text)
        if len(texts) == 1:
            raise bench.BenchError(f"{name}: ngspice failed (Timestep too small); see log")
        return "log"

    monkeypatch.setattr(bench, "run", fake)
    assert stage1.run("folder", "range", f"deck\n{stage1.OPTIONS}\n.end") == "log"
    assert stage1.FALLBACK in texts[1] and stage1.OPTIONS not in texts[1]


def test_run_raises_other_failures_once(monkeypatch):
    calls = []

    def fake(folder, name, text):
        calls.append(name)
        raise bench.BenchError(f"{name}: ngspice failed (Error); see log")

    monkeypatch.setattr(bench, "run", fake)
    with pytest.raises(bench.BenchError):
        stage1.run("folder", "range", f"deck\n{stage1.OPTIONS}\n.end")
    assert calls == ["range"]


def test_run_refuses_a_deck_without_the_stage1_options():
    with pytest.raises(bench.BenchError):
        stage1.run("folder", "range", "deck\n.end")
