# ==============================================================================
# test_settling.py    Amplify-phase figures and the two-pole envelope
# ==============================================================================
import math

import pytest

from vetra import settling

NS = 1e-9


def trace(function, stop=200 * NS, step=0.05 * NS):
    times = [i * step for i in range(int(round(stop / step)) + 1)]
    return times, [function(time) for time in times]


def phase(tau=2 * NS, start=10 * NS, delay=1 * NS, final=0.48, summing=(0.12, -0.05), ring=0.0):
    """A held amplify phase: p2 rises at start, the DAC connects after delay."""
    connect = start + delay

    def residue(time):
        if time < connect:
            return 0.0
        decay = math.exp(-(time - connect) / tau) * math.cos(2 * math.pi * ring * (time - connect))
        return final * (1 - decay)

    def difference(time):
        if start <= time < start + 2 * NS:
            return summing[0]
        if start + 2 * NS <= time < start + 4 * NS:
            return summing[1]
        return 0.0

    return {"o1p": trace(lambda t: 0.6 + residue(t) / 2), "o1n": trace(lambda t: 0.6 - residue(t) / 2),
            "sump": trace(lambda t: 0.3 + difference(t) / 2), "sumn": trace(lambda t: 0.3 - difference(t) / 2),
            "p2": trace(lambda t: 1.2 if 2 * NS < t < 5 * NS or t > start else 0.0),
            "dac": trace(lambda t: 1.2 if t > connect else 0.0)}


def test_edges_and_envelope():
    times = [0, 1, 2, 3, 4]
    assert settling.rising_edges((times, [0, 1, 0, 0.4, 1]), 0.5) == pytest.approx([0.5, 3.1667], abs=1e-4)
    assert settling.envelope_from_future([1, -3, 2, 0.5]) == [3, 3, 2, 0.5]


def test_time_constant_of_an_exponential():
    times, errors = trace(lambda t: 0.3 * math.exp(-t / (2 * NS)), stop=60 * NS)
    assert settling.tail_time_constant(times, errors, 0) == pytest.approx(2 * NS, rel=0.01)


def test_time_constant_of_a_ringing_tail_follows_its_envelope():
    times, errors = trace(lambda t: 0.3 * math.exp(-t / (2 * NS)) * math.cos(2 * math.pi * 150e6 * t), stop=60 * NS)
    assert settling.tail_time_constant(times, errors, 0) == pytest.approx(2 * NS, rel=0.1)


def test_time_constant_refuses_a_tail_that_never_settles():
    times, errors = trace(lambda t: 0.3, stop=60 * NS)
    with pytest.raises(ValueError):
        settling.tail_time_constant(times, errors, 0)


def test_amplify_figures_of_a_known_phase():
    figures = settling.amplify_figures(phase(tau=2 * NS))
    assert figures["error_pct"] == pytest.approx(100 * 0.48 * math.exp(-10) / 0.5, rel=0.03)
    assert figures["tail_tau_ns"] == pytest.approx(2.0, rel=0.02)
    assert figures["dac_delay_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["final_residue_v"] == pytest.approx(0.48, abs=1e-6)
    assert figures["start_residue_v"] == pytest.approx(0.0, abs=1e-9)
    slower = settling.amplify_figures(phase(tau=4 * NS))
    assert slower["error_pct"] == pytest.approx(100 * 0.48 * math.exp(-5) / 0.5, rel=0.03)
    assert slower["tail_tau_ns"] == pytest.approx(4.0, rel=0.02)


@pytest.mark.parametrize("summing", [(0.12, -0.05), (-0.05, 0.12), (0.05, -0.12)])
def test_summing_node_figure_takes_the_largest_magnitude(summing):
    expected = 1000 * max(map(abs, summing))
    assert settling.amplify_figures(phase(summing=summing))["summing_max_mv"] == pytest.approx(expected)


def test_amplify_figures_refuse_a_phase_without_the_dac_or_too_short():
    table = phase()
    table["dac"] = (table["dac"][0], [0.0] * len(table["dac"][0]))
    with pytest.raises(ValueError):
        settling.amplify_figures(table)
    table = phase(start=60 * NS)
    with pytest.raises(ValueError):
        settling.amplify_figures(table)


def test_one_pole_of_an_integrator():
    tau, left = settling.one_pole(80e6)
    assert tau == pytest.approx(1.98944e-9, rel=1e-4)
    assert left == pytest.approx(math.exp(-18 / 1.98944), rel=1e-3)
    with pytest.raises(ValueError):
        settling.one_pole(0)


def test_two_pole_at_ninety_degrees_is_one_pole():
    tau, left = settling.two_pole(100e6, 90)
    assert tau == pytest.approx(1 / (2 * math.pi * 100e6))
    assert left == pytest.approx(math.exp(-18 * NS / tau))


def test_two_pole_underdamped_decays_with_half_the_second_pole():
    tau, left = settling.two_pole(100e6, 60)
    pole = 2 * math.pi * 100e6 * math.tan(math.radians(60))
    assert tau == pytest.approx(2 / pole)
    assert left > math.exp(-18 * NS / tau)


def test_two_pole_overdamped_follows_the_slow_root():
    unity = 2 * math.pi * 80e6
    pole = unity * math.tan(math.radians(80))
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)
    slow = (pole - math.sqrt(pole ** 2 - 4 * gain * pole)) / 2
    tau, _ = settling.two_pole(80e6, 80)
    assert tau == pytest.approx(1 / slow)
    assert settling.two_pole(40e6, 80)[0] == pytest.approx(2 * tau, rel=1e-6)


@pytest.mark.parametrize("ugf, pm", [(0, 70), (-1e6, 70), (1e8, 0), (1e8, 190)])
def test_two_pole_refuses_no_loop(ugf, pm):
    with pytest.raises(ValueError):
        settling.two_pole(ugf, pm)
