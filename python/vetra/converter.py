# ==============================================================================
# converter.py    Whole-converter decks and their codes
# ==============================================================================
"""A conversion n has its input held from the CLK rising edge of cycle n and
sampled at the following falling edge. DOUT holds it from LATENCY_EDGES rising
edges later, and is read in the middle of that hold."""

import re
from dataclasses import dataclass

from . import bench, codes, spicedata

FIRST_EDGE = 2e-9
PRINT_STEP = 1e-9            # also the largest time step
OUTPUTS    = [f"dout{bit}" for bit in range(7, -1, -1)] + ["dvalid"]


@dataclass
class Plan:
    """Input levels per conversion, their common modes, and the run's timing."""

    levels: list
    commons: list
    start: float            # first CLK rising edge
    reset_at: float         # RST_N rises
    ramp: float = 0.0       # VDD ramp from 0 V, or 0 for an operating point


def latency_edges():
    """The logic's latency, read from its source so that the two never differ."""
    text = (bench.ROOT / "rtl" / "correction.sv").read_text()
    found = re.findall(r"localparam\s+int\s+LATENCY_EDGES\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise bench.BenchError("rtl/correction.sv states no single LATENCY_EDGES")
    return int(found[0])


def sample_time(plan, conversion):
    return plan.start + conversion * bench.PERIOD + bench.PERIOD / 2


def read_time(plan, conversion, latency):
    return sample_time(plan, conversion) + latency * bench.PERIOD


def input_lines(plan, edge=200e-12):
    """PWL pair through 100 ohm per side, each level held for one period."""
    points = {1: [], -1: []}
    for sign in points:
        for n, (level, common) in enumerate(zip(plan.levels, plan.commons)):
            at = plan.start + n * bench.PERIOD
            value = common + sign * level / 2
            if n == 0:
                points[sign].append((0.0, value))
            else:
                points[sign].append((at + edge, value))
            if n + 1 < len(plan.levels):
                points[sign].append((plan.start + (n + 1) * bench.PERIOD, value))
    def pwl(sign):
        return "pwl(" + " ".join(f"{time:.6g} {value:.6f}" for time, value in points[sign]) + ")"
    return ["* Input through 100 ohm per side",
            f"vinp_source vinp_board 0 {pwl(1)}", "rinp vinp_board vinp 100",
            f"vinn_source vinn_board 0 {pwl(-1)}", "rinn vinn_board vinn 100"]


def deck(env, plan, latency, title):
    """The converter with its bench around it, writing DOUT and DVALID."""
    last = read_time(plan, len(plan.levels) - 1, latency)
    body = bench.supplies(bench.VCMI, ramp=plan.ramp) + bench.clock(delay=plan.start)
    body += bench.pins({"trim4": 1, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0, "test1": 0, "test0": 0}, ramp=plan.ramp)
    body += ["* Reset",
             f"vreset_source rst_board 0 pwl(0 0 {plan.reset_at:.6g} 0 {plan.reset_at + 200e-12:.6g} {{vdd}})",
             "rreset rst_board rst_n 1k"]
    body += input_lines(plan)
    body += ["xadc vdd 0 vinp vinn clk rst_n vrefp vrefn vcm vcmi ibias trim4 trim3 trim2 trim1 trim0 test1 test0",
             "+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid adc",
             "* Output loads",
             *[f"cload_{name} {name} 0 50f" for name in OUTPUTS]]
    # The whole converter gives the same codes at reltol 3e-3 as at 1e-3 and
    # runs 1.45 times faster, so its decks loosen the tolerances. ngspice cuts
    # trtol to 1 for the whole circuit once an XSPICE device is present, and
    # xtrtol gives it back. With trap, or with gear and a largest step of 0.5
    # or 1 ns before KLU, that stopped on a timestep too small in the supply
    # ramp at tt or ss_cold. With KLU a largest step of 1 ns ran adc_run at
    # all four corners with the same codes as 0.2 ns, in 30 % less time, and
    # 2 ns stopped in the ramp at 25 ns.
    body += [".option reltol=3e-3 abstol=1e-9 vntol=1e-4 method=gear xtrtol=7 klu"]
    control = ["save " + " ".join(f"v({name})" for name in OUTPUTS) + " i(vsupply)",
               f"tran {PRINT_STEP:.6g} {last + 2e-9:.6g}" + " uic" * bool(plan.ramp),
               "wrdata outputs.txt " + " ".join(f"v({name})" for name in OUTPUTS)]
    return bench.deck(title, env, body, control)


def read_codes(path, plan, latency, supply, first=0):
    """[(input, code, dvalid)] for conversions from first on."""
    table = spicedata.read_table(path, OUTPUTS)
    found = []
    for n in range(first, len(plan.levels)):
        at = read_time(plan, n, latency)
        levels = [spicedata.value_at(table[name], at) for name in OUTPUTS]
        found.append((plan.levels[n], codes.code_from_levels(levels[:8], supply), levels[8] > supply / 2))
    return found
