# ==============================================================================
# test_bench.py    Command-bench helpers
# ==============================================================================
from pathlib import Path

import pytest

from vetra import bench, converter, spicedata


def test_measured_reads_one_value():
    log = "supply_current      =  -2.5e-04 from= 1e-07 to= 2e-07\n"
    assert bench.measured(log, "supply_current") == pytest.approx(-2.5e-4)


@pytest.mark.parametrize("log", ["", "supply_current = failed\n", "supply_current = 1\nsupply_current = 2\n"])
def test_measured_refuses_missing_garbled_or_repeated(log):
    with pytest.raises(bench.BenchError):
        bench.measured(log, "supply_current")


def test_environment_refuses_a_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_latency_is_read_from_the_logic():
    assert converter.latency_edges() == 5


def test_read_time_follows_sampling_and_latency():
    plan = converter.Plan([0.0, 0.1], [0.6, 0.6], start=2e-9, reset_at=50e-9)
    assert converter.sample_time(plan, 1) == pytest.approx(2e-9 + 150e-9)
    assert converter.read_time(plan, 1, 5) == pytest.approx(2e-9 + 150e-9 + 500e-9)


# ------------------------------------------------------------------------------
# Interactive session
# ------------------------------------------------------------------------------
CASES = Path(__file__).resolve().parents[1] / "cases"


def test_a_session_stops_alters_and_resumes(tmp_path):
    with bench.Session(tmp_path, "rc", (CASES / "session_rc.sp").read_text()) as session:
        session.command("stop when time = 50n")
        assert "condition met" in session.command("tran 0.2n 100n 0 2n uic")
        session.command("alter edrive gain = 0.5")
        session.command("resume")
        session.command("wrdata rc.txt v(out)")
    table = spicedata.read_table(tmp_path / "rc.txt", ["out"])
    assert spicedata.value_at(table["out"], 49e-9) == pytest.approx(0, abs=1e-6)
    assert spicedata.value_at(table["out"], 100e-9) == pytest.approx(0.5, abs=1e-3)
    assert "alter edrive gain = 0.5" in (tmp_path / "rc.log").read_text()


@pytest.mark.parametrize("line", ["alter enothere gain = 1", "alter edrive gainx = 1", "badcommand",
                                  "wrdata rc.txt v(nonode)"])
def test_a_session_raises_on_a_refused_command(tmp_path, line):
    with bench.Session(tmp_path, "rc", (CASES / "session_rc.sp").read_text()) as session:
        with pytest.raises(bench.BenchError):
            session.command(line)


def test_a_session_raises_on_a_resume_past_the_end(tmp_path):
    with bench.Session(tmp_path, "rc", (CASES / "session_rc.sp").read_text()) as session:
        session.command("tran 0.2n 20n 0 2n uic")
        with pytest.raises(bench.BenchError):
            session.command("resume")


def test_a_session_raises_when_ngspice_has_ended(tmp_path):
    session = bench.Session(tmp_path, "rc", (CASES / "session_rc.sp").read_text())
    with pytest.raises(bench.BenchError):
        session.command("quit")
    session.close()
