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


# ------------------------------------------------------------------------------
# Jump at each trim word in one session
# ------------------------------------------------------------------------------
ENV = {"dir": None, "header": "header.spice", "netlist": "cells.spice"}


class FakeSession:
    """Records commands, and writes residues whose jump is 1 + jumps[word] on wrdata."""

    def __init__(self, folder, name, text, jumps, fail_at=None, log=None):
        self.folder, self.name, self.text = folder, name, text
        self.jumps, self.fail_at = jumps, fail_at
        self.commands = [] if log is None else log
        self.word, self.changes = 16, []

    def command(self, line):
        self.commands.append(line)
        if self.fail_at and line.startswith(self.fail_at[0]) and len(self.commands) >= self.fail_at[1]:
            raise bench.BenchError(f"{self.name}: ngspice failed ({self.fail_at[2]}) at {line!r}")
        if line.startswith("alter etrim"):
            bit, gain = int(line[11]), int(line.split("=")[1])
            self.word = self.word & ~(1 << bit) | gain << bit
            if bit == 4:
                self.changes.append(self.word)
        if line.startswith("wrdata"):
            self.write()
        return ""

    def write(self):
        # o1p - o1n: 0.25 V with D = 0, 0.25 V - J Vref with D = +1, per pair of conversions
        words = [16] + self.changes
        rows = []
        for n in range(2 * (len(words) + 1)):
            word = words[max(n // 2 - 1, 0)]
            level = 0.25 - (1 + self.jumps[word]) * 0.5 * (n % 2)
            for at in (stage1.read_time(n) - 5e-9, stage1.read_time(n) + 1e-9):
                rows.append(f"{at:.9e} {0.6 + level / 2:.9f} {at:.9e} {0.6 - level / 2:.9f}\n")
        (self.folder / f"{self.name}.txt").write_text("".join(rows))

    def close(self):
        pass


def fake_sessions(monkeypatch, jumps, failures=()):
    made = []

    def make(folder, name, text):
        fail_at = failures[len(made)] if len(made) < len(failures) else None
        made.append(FakeSession(folder, name, text, jumps, fail_at))
        return made[-1]

    monkeypatch.setattr(bench, "Session", make)
    return made


def test_trim_pins_follow_the_supply_with_the_word_as_gains():
    lines = stage1.trim_pins(21)
    assert "etrim0_source trim0_board 0 vdd_source 0 1" in lines
    assert "etrim1_source trim1_board 0 vdd_source 0 0" in lines
    assert "etrim4_source trim4_board 0 vdd_source 0 1" in lines
    assert stage1.alter_trim(6) == [f"alter etrim{bit}_source gain = {gain}" for bit, gain in enumerate((0, 1, 1, 0, 0))]
    for word in (-1, 32, 3.0):
        with pytest.raises(ValueError):
            stage1.trim_pins(word)


def test_the_session_reads_each_word_after_its_own_change(tmp_path, monkeypatch):
    jumps = {word: (word - 12.3) * 0.0026 for word in range(32)}
    made = fake_sessions(monkeypatch, jumps)
    found = stage1.jump_search({**ENV, "dir": str(tmp_path)}, "search", 0.125, before=["alterparam vdd = 1.2", "reset"])
    assert found.word == 12
    assert list(found.readings) == [16, 8, 12, 14, 13]
    for word, value in found.readings.items():
        assert value == pytest.approx(jumps[word], abs=1e-6)
    session = made[0]
    assert "alterparam vdd = 1.2\nreset\nsave v(o1p) v(o1n)" in session.text
    assert "vtrim" not in session.text and stage1.OPTIONS in session.text
    stops = [float(line.split("=")[1]) for line in session.commands if line.startswith("stop when time")]
    assert stops[0] == pytest.approx(stage1.read_time(3) + 1e-9)
    assert stops[1] == pytest.approx(stage1.change_time(4))
    assert stops[2] == pytest.approx(stage1.read_time(5) + 1e-9)
    assert session.commands[1].startswith("tran 0.2n") and session.commands[1].endswith(" uic")
    assert session.commands.count("resume") == len(stops) - 1


def test_the_session_reads_a_jump_below_one_as_negative(tmp_path, monkeypatch):
    jumps = {word: (word - 40) * 0.0026 for word in range(32)}
    fake_sessions(monkeypatch, jumps)
    found = stage1.jump_search({**ENV, "dir": str(tmp_path)}, "search", 0.125)
    assert found.word == 31
    assert list(found.readings) == [16, 24, 28, 30, 31]
    assert all(value == pytest.approx(jumps[word], abs=1e-6) for word, value in found.readings.items())


def test_the_search_runs_again_at_trtol_7_after_a_timestep_too_small(tmp_path, monkeypatch):
    jumps = {word: (word - 20.2) * 0.0026 for word in range(32)}
    made = fake_sessions(monkeypatch, jumps, failures=[("resume", 8, "Timestep too small")])
    found = stage1.jump_search({**ENV, "dir": str(tmp_path)}, "search", 0.125)
    assert found.word == 20
    assert len(made) == 2
    assert stage1.FALLBACK in made[1].text and stage1.OPTIONS not in made[1].text


def test_other_session_failures_raise_once(tmp_path, monkeypatch):
    made = fake_sessions(monkeypatch, {word: 0.0 for word in range(32)}, failures=[("resume", 1, "Error")])
    with pytest.raises(bench.BenchError):
        stage1.jump_search({**ENV, "dir": str(tmp_path)}, "search", 0.125)
    assert len(made) == 1


def test_a_second_timestep_too_small_raises(tmp_path, monkeypatch):
    failure = ("tran", 1, "Timestep too small")
    made = fake_sessions(monkeypatch, {word: 0.0 for word in range(32)}, failures=[failure, failure])
    with pytest.raises(bench.BenchError):
        stage1.jump_search({**ENV, "dir": str(tmp_path)}, "search", 0.125)
    assert len(made) == 2


def test_the_session_holds_no_more_than_its_words(tmp_path, monkeypatch):
    fake_sessions(monkeypatch, {word: 0.001 for word in range(32)})
    with stage1.JumpReader({**ENV, "dir": str(tmp_path)}, "search", 0.125, words=2) as reader:
        reader.read(16)
        reader.read(8)
        with pytest.raises(bench.BenchError):
            reader.read(4)
