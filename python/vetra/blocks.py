# ==============================================================================
# blocks.py    Block runs that give the model its parameters
# ==============================================================================
"""Short AC, noise and transient runs of the same netlists at the same corner
and seed give every key of the model's parameter file. Stage 1 runs at the
corner and at the trim condition in one session, so both share one draw."""

import math
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, model

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
STAGES = range(1, 7)
STAGE1_KEYS = ["s1_cs"] + [f"s1_bit{b}" for b in range(5)] + [f"s1_{name}" for name in ("cf", "cp", "a0", "tau", "slew", "noise")]

VREF       = 0.5                # VREFP - VREFN, V
BOLTZMANN  = 1.380649e-23
UNIT       = 2.17e-15           # one minimum MIM unit, F, for the printed unit counts
WORDS      = [0, 1, 2, 4, 8, 16]
CAP_HZ     = 1e5                # capacitance runs
GAIN_HZ    = 10.0               # DC gain
BETA_HZ    = 1e6                # feedback factor, loop gain over amplifier gain
CROSS_HZ   = 1e7                # ten times the loop gain here is the integrator's crossing
INDUCTANCE = 1e9                # holds, H
WORKERS    = 1                  # ngspice processes at once, since signoff runs the benches side by side
# The slew is read from 1 ns after p2 rises at 99 ns. Before that the
# switches' feedthrough moves the stage 2-6 outputs at up to 1 V/ns for
# 0.3 ns, which a window from 99 ns read as a slew six to ten times too fast.
SLEW_FROM  = 100e-9
BETA_POINT  = round(math.log10(BETA_HZ / GAIN_HZ))     # in a sweep of one point a decade
CROSS_POINT = round(math.log10(CROSS_HZ / BETA_HZ))

# ------------------------------------------------------------------------------
# Reading logs and tables
# ------------------------------------------------------------------------------
def figures(log, names):
    """{name: value} for names printed once each as name = number."""
    return {name: bench.measured(log, name) for name in names}


def complex_figure(log, name):
    return complex(bench.measured(log, f"{name}_re"), bench.measured(log, f"{name}_im"))


def two_groups(current, first, second, frequency):
    """Real capacitances Ca, Cb with I = j w (Ca V1 + Cb V2), from complex phasors."""
    admittance = current / (2j * math.pi * frequency)
    determinant = first.real * second.imag - first.imag * second.real
    if abs(determinant) < 1e-3:
        raise bench.BenchError("the two drives are not in quadrature")
    ca = (admittance.real * second.imag - admittance.imag * second.real) / determinant
    cb = (first.real * admittance.imag - first.imag * admittance.real) / determinant
    return ca, cb


def approximation(steps, decisions):
    """(offset, the level of each decision) of a successive approximation.

    Each decision (True above the threshold) moves the input by the next step
    towards the threshold, from 0. A run whose decisions all agree ran out of
    range."""
    if len(steps) != len(decisions) or not steps:
        raise bench.BenchError("steps and decisions differ in number")
    if all(decisions) or not any(decisions):
        raise bench.BenchError(f"decisions {''.join('1' if d else '0' for d in decisions)} never turn: out of range")
    levels = [0.0]
    for step, above in zip(steps, decisions):
        levels.append(levels[-1] - step if above else levels[-1] + step)
    return levels[-1], levels[:-1]


def slowest_decision(levels, offset, times, last_step):
    """The slowest decision taken at least OVERDRIVE from the threshold.

    The threshold is known to within the last step, so a decision counts
    where its level lies at least OVERDRIVE plus that step from the offset.
    Nearer ones regenerate without bound and are the redundancy's duty."""
    counted = [time for level, time in zip(levels, times) if abs(level - offset) >= OVERDRIVE + last_step]
    if not counted or len(levels) != len(times):
        raise bench.BenchError("no decision far enough from the threshold to time")
    return max(counted)


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------
def run_timed(folder, name, text, minutes=15):
    """Run one deck; returns (log, CPU seconds of its ngspice). A failure raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    output = path.with_suffix(".log")
    errors = path.with_suffix(".err")
    started = time.monotonic()
    # ngspice's notes on stderr would otherwise break a printed line in two
    with open(output, "w") as sink, open(errors, "w") as notes:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=sink, stderr=notes)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > minutes * 60:
                process.kill()
                os.wait4(process.pid, 0)
                raise bench.BenchError(f"{name}: ngspice ran past {minutes} minutes")
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    match = bench.FAILURE.search(log)
    if process.returncode or match:
        raise bench.BenchError(f"{name}: ngspice failed ({match[0] if match else f'exit {process.returncode}'}); see {output}")
    return log, usage.ru_utime + usage.ru_stime


def run_decks(folder, decks, workers=WORKERS):
    """Run {name: text}, at most workers at once; {name: (log, CPU seconds)}."""
    with ThreadPoolExecutor(min(workers, len(decks))) as pool:
        futures = {name: pool.submit(run_timed, folder, name, text) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
def phases(period=bench.PERIOD):
    """Ideal phases with 100 ps edges through 50 ohm, amplify (p2) first.

    The operating point and the AC runs take the sources at time zero, which
    is the middle of the amplify phase; the transient's second amplify phase
    starts at p2's rise near 99 ns."""
    scale = period / bench.PERIOD
    def pulse(high_first, delay, width):
        low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
        return f"pulse({low} {high} {delay * scale:.6g} 100p 100p {width * scale:.6g} {period:.6g})"
    rows = [("p2", True, 48e-9, 50.9e-9), ("p2b", False, 48e-9, 50.9e-9), ("p2e", True, 47.5e-9, 51.4e-9),
            ("p1", False, 49.5e-9, 47.9e-9), ("p1b", True, 49.5e-9, 47.9e-9),
            ("p1e", False, 49.5e-9, 47.4e-9), ("p1eb", True, 49.5e-9, 47.4e-9)]
    lines = ["* Phases"]
    for name, high_first, delay, width in rows:
        lines += [f"v{name} {name}_board 0 {pulse(high_first, delay, width)}", f"r{name} {name}_board {name} 50"]
    return lines


def pin_sources(names):
    """Static pins, each a DC source through 1 kohm that the control alters."""
    lines = ["* Static pins, set by the control"]
    for name in names:
        lines += [f"v{name}_source {name}_board 0 dc 0", f"r{name} {name}_board {name} 1k"]
    return lines


def holds(nodes):
    """Holds of capacitor-only nodes through inductors.

    An inductor is a short at DC, so the operating point puts the node on its
    hold voltage and the hold carries whatever the open switches leak. In the
    AC runs its impedance is above 6e13 ohm from 10 kHz, and in a transient it
    keeps its operating-point current, so the node is free."""
    lines = ["* Holds of capacitor-only nodes"]
    for node, source in nodes:
        lines += [f"lh{node} {node} h{node} {INDUCTANCE:g}"]
        if source:
            lines += [f"vh{node} h{node} 0 dc 0"]
    return lines


def stage2_load(outp="lp", outn="ln"):
    return ["* Next-stage load, sampling on p2 through its bootstrapped switches",
            f"xboot2p vdd 0 {outp} sap2 g2p p2 p2b bootstrap wswitch=4u side=11u",
            f"xboot2n vdd 0 {outn} san2 g2n p2 p2b bootstrap wswitch=4u side=11u",
            "xarray2 vdd 0 sap2 san2 sbp2 sbn2 sfp2 sfn2 g2p g2n sump2 sumn2 vrefp vrefn vcmi p2e p1 0 0 0 mdac_array",
            "* Next-stage sub-ADC inputs, two comparator gates and wiring",
            f"xcsubp {outp} 0 cap_cmim w=3.6u l=3.6u",
            f"xcsubn {outn} 0 cap_cmim w=3.6u l=3.6u"]


def loop_parts():
    """Loop breaks, summing-node drives, output grounds and the summing-node holds.

    The summing nodes hang on one common hold plus half the output
    difference each, so at DC the amplifier sits in a unity loop and its
    offset at the seed's mismatch cannot rail the outputs."""
    return ["* Loop breaks, 0 V in every analysis but AC",
            "vinjp lp outp dc 0 ac 0", "vinjn ln outn dc 0 ac 0 180",
            "iinjp 0 lp dc 0 ac 0", "iinjn 0 ln dc 0 ac 0 180",
            "* Summing-node drives and output grounds, 1 F only where a run sets them",
            "cacp sump acp 1e-18", "cacn sumn acn 1e-18",
            "vacp acp 0 dc 0 ac 0 180", "vacn acn 0 dc 0 ac 0",
            "cgroundp outp 0 1e-18", "cgroundn outn 0 1e-18",
            *holds([("sump", False), ("sumn", False), ("gfp", True), ("gfn", True), ("g2p", True), ("g2n", True), ("cms", True)]),
            "vhsum hsum 0 dc 0",
            "ehsump hsump hsum outp outn 0.5",
            "ehsumn hsumn hsum outn outp 0.5",
            # Newton from the initial guess never converged on these loops and
            # every operating point ended in gmin stepping, so go there at once
            ".option rshunt=1e12 itl1=500 itl6=200 noopiter"]


def set_pins(values, supply):
    return [f"alter v{name}_source dc = {supply if high else 0}" for name, high in values.items()]


def trim_pins(word, supply):
    return set_pins({f"trim{bit}": word >> bit & 1 for bit in range(5)}, supply)


def test_pins(decision, supply):
    code = {"minus": (0, 1), "zero": (1, 0), "plus": (1, 1)}[decision]
    return set_pins({"test1": code[0], "test0": code[1]}, supply)


def echo(name, expression):
    return [f"let value = {expression}", f'echo "{name} = $&value"']


def echo_complex(name, expression):
    return [f"let value = real({expression})", f'echo "{name}_re = $&value"',
            f"let value = imag({expression})", f'echo "{name}_im = $&value"']


def ac_drive(source, magnitude, phase=0):
    return [f"alter @{source}[acmag] = {magnitude}", f"alter @{source}[acphase] = {phase}"]


def cmfb_secant(supply, vcm, control_node):
    """Put the outputs on vcm by the CMFB control. The control starts on the
    reference that its refresh copies and takes two secant steps, as the loop
    benches do."""
    return [f"alter vhcms dc = {supply - 0.4:.6g}",
            "op",
            f"let value = v({control_node})", 'set control = "$&value"', "alter vhcms dc = $control",
            "op",
            f"let offset = (v(outp) + v(outn)) / 2 - {vcm}", 'set offset = "$&offset"',
            "let step = $control + 0.01", 'set step = "$&step"', "alter vhcms dc = $step",
            "op",
            f"let guess = (v(outp) + v(outn)) / 2 - {vcm}",
            "let guess = $step - guess * ($step - $control) / (guess - $offset)",
            "let guess = max(min(guess, $step + 0.1), $step - 0.1)",
            'set guess = "$&guess"', "alter vhcms dc = $guess"]


HELD_GATES = (("gfp", "lp"), ("gfn", "ln"), ("g2p", "lp"), ("g2n", "ln"))


def settle_and_hold(prefix, supply, vcm, control_node, stop, slew_from, slew_to):
    """Put the outputs on vcm by the CMFB control, run the clocked transient,
    read the slew, and hold the summing nodes and boosted gates where it ended.
    The holds are kept in variables, which outlive a reset.

    A boosted gate is held at its boost above vcm, since the operating point
    puts the outputs near vcm while the transient ends on a residue."""
    lines = [f"alter vhsum dc = {bench.VCMI}",
             *[f"alter vh{node} dc = {supply + vcm:.6g}" for node, _ in HELD_GATES],
             *cmfb_secant(supply, vcm, control_node),
             # the transient only sets the holds and the slew
             "option reltol=5e-4",
             f"tran 0.5n {stop:.6g}",
             "option reltol=1e-4",
             "let last = length(time) - 1",
             "let residue = v(outp) - v(outn)",
             "let slope = deriv(residue)",
             f"meas tran {prefix}_slew max slope from={slew_from:.6g} to={slew_to:.6g}",
             *echo(f"{prefix}_residue", "residue[last]"),
             *echo(f"{prefix}_sum_cm", "(v(sump)[last] + v(sumn)[last]) / 2"),
             *echo(f"{prefix}_out_cm", "(v(outp)[last] + v(outn)[last]) / 2"),
             "let value = (v(sump)[last] + v(sumn)[last]) / 2", 'set hold_sum = "$&value"', "alter vhsum dc = $hold_sum"]
    for node, side in HELD_GATES:
        lines += [f"let value = v({node})[last] - v({side})[last] + {vcm}", f'set hold_{node} = "$&value"',
                  f"alter vh{node} dc = $hold_{node}"]
    return lines


def settle_on_held(supply, vcm, control_node, held_supply):
    """The holds of an earlier transient at another supply, the boosted gates
    moved by the change of supply, then the CMFB control. The bootstrap
    capacitors charge to the supply, so a gate's boost follows it; a few
    per cent of that change stays unfollowed and barely moves the switches'
    resistance."""
    lines = ["alter vhsum dc = $hold_sum"]
    for node, _ in HELD_GATES:
        lines += [f"let value = $hold_{node} + {supply - held_supply:.6g}", 'set hold = "$&value"', f"alter vh{node} dc = $hold"]
    return lines + cmfb_secant(supply, vcm, control_node)


def gain_and_loop(prefix):
    """DC gain from the summing nodes driven through 1 F, then the loop gain by
    voltage and current injection (Middlebrook), as the loop benches take it."""
    return ["alter cacp = 1", "alter cacn = 1",
            *ac_drive("vacp", 0.5, 180), *ac_drive("vacn", 0.5),
            f"ac dec 1 {GAIN_HZ:g} {BETA_HZ:g}",
            "let gain = (v(outp) - v(outn)) / (v(sumn) - v(sump))",
            "let magnitude = mag(gain)",
            *echo(f"{prefix}_a0", "magnitude[0]"),
            *echo_complex(f"{prefix}_gain_beta", f"gain[{BETA_POINT}]"),
            "alter cacp = 1e-18", "alter cacn = 1e-18",
            "alter @vacp[acmag] = 0", "alter @vacn[acmag] = 0",
            *ac_drive("vinjp", 0.5), *ac_drive("vinjn", 0.5, 180),
            f"ac dec 1 {BETA_HZ:g} {CROSS_HZ:g}",
            "let tv = -(v(outp) - v(outn)) / (v(lp) - v(ln))",
            "set voltage_plot = $curplot",
            "alter @vinjp[acmag] = 0", "alter @vinjn[acmag] = 0",
            "alter @iinjp[acmag] = 0.5", "alter @iinjn[acmag] = 0.5",
            f"ac dec 1 {BETA_HZ:g} {CROSS_HZ:g}",
            "let ix = i(vinjp) - i(vinjn)",
            "let ti = ix / (1 - ix)",
            "let tv = {$voltage_plot}.tv",
            "let loop = (tv * ti - 1) / (tv + ti + 2)",
            *echo_complex(f"{prefix}_loop_beta", "loop[0]"),
            "let magnitude = mag(loop)",
            *echo(f"{prefix}_loop_cross", f"magnitude[{CROSS_POINT}]"),
            "alter @iinjp[acmag] = 0", "alter @iinjn[acmag] = 0"]


def noise_run(prefix, saved, output=("outp", "outn"), source="vinjp"):
    """Output noise of the closed loop from 1 kHz to 10 GHz.

    ngspice's devices are silent in a transient, so this is an estimate of
    the amplifier's share of the sampled noise. KLU breaks .noise, so the
    decks keep ngspice's default sparse solver. A noise run saves nothing
    while the deck's save list names nodes, so the list is lifted for it."""
    return ["alter cacp = 1e-18", "alter cacn = 1e-18", "alter cgroundp = 1e-18", "alter cgroundn = 1e-18",
            "delete all", "save all",
            f"noise v({output[0]},{output[1]}) {source} dec 10 1k 10G",
            *echo(f"{prefix}_onoise", "onoise_total"),
            "delete all", f"save {' '.join(saved)}"]


# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------
STAGE1_PINS = ["trim4", "trim3", "trim2", "trim1", "trim0", "test1", "test0"]
# The extraction names the amplifier's inner nets with underscores.
STAGE1_CONTROL = "xdut.xota_vcr"
STAGE1_SAVED = ["v(outp)", "v(outn)", "v(lp)", "v(ln)", "v(sump)", "v(sumn)", "v(gfp)", "v(gfn)", "v(g2p)", "v(g2n)",
                "v(cms)", "v(vrefp)", "v(vrefn)", f"v({STAGE1_CONTROL})", "i(vacp)", "i(vacn)", "i(vinjp)", "i(vinjn)"]


def stage1_body():
    return [*bench.supplies(bench.VCMI),
            "xbias vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias",
            "* Outputs for the amplifiers that are not simulated are parked on the supply",
            *[f"vpark{k} vdd ib{k} 0" for k in range(2, 7)],
            *phases(),
            *pin_sources(STAGE1_PINS),
            "* Input at vcm, decision pins of the sub-ADC low",
            "rinp vcm vinp 100", "rinn vcm vinn 100",
            "rhi hi 0 1k", "rlo lo 0 1k", "rrdy rdy 0 1k",
            "* Stage 1, the drawn cell",
            "xdut vdd 0 vinp vinn outp outn lp ln cms cmc sump sumn gfp gfn",
            "+ vrefp vrefn vcm vcmi ib1 trim4 trim3 trim2 trim1 trim0 test1 test0",
            "+ p1 p1b p1e p1eb p2 p2b hi lo rdy dh dl mdac1_core",
            "vjoincm cmc cms 0",
            *stage2_load(),
            *loop_parts()]


def stage1_condition(name, supply, temp, vcm, held_supply=None):
    """One condition. The first runs the transient, the gain and loop, the
    capacitances and the noise. Given the first one's supply, a later one
    takes its holds and reads only the gain and loop."""
    lines = [] if held_supply is None else [f"alterparam vdd = {supply}", "reset", f"option temp = {temp}"]
    prefix = f"s1_{name}"
    # amplify from reset to D = -1 with the input at vcm, a residue near +0.5 V
    lines += [*trim_pins(16, supply), *test_pins("minus", supply)]
    if held_supply is not None:
        return lines + [*settle_on_held(supply, vcm, STAGE1_CONTROL, held_supply), *gain_and_loop(prefix)]
    lines += [*settle_and_hold(prefix, supply, vcm, STAGE1_CONTROL, 145e-9, SLEW_FROM, 112e-9),
              *gain_and_loop(prefix)]
    # capacitances with the summing nodes and outputs on AC ground, D = 0
    lines += ["alter cacp = 1", "alter cacn = 1", "alter cgroundp = 1", "alter cgroundn = 1",
              *test_pins("zero", supply), *ac_drive("vrefp_source", 1), *ac_drive("vrefn_source", 1, 90)]
    for word in WORDS:
        lines += [*trim_pins(word, supply), f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
        for node in ("vrefp", "vrefn"):
            lines += echo_complex(f"{prefix}_word{word}_{node}", f"v({node})")
        for side in "pn":
            lines += echo_complex(f"{prefix}_word{word}_i{side}", f"i(vac{side})")
    lines += ["alter @vrefp_source[acmag] = 0", "alter @vrefn_source[acmag] = 0",
              *ac_drive("vinjp", 1), *ac_drive("vinjn", 1), f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
              *echo_complex(f"{prefix}_cf_ip", "i(vacp)"), *echo_complex(f"{prefix}_cf_in", "i(vacn)"),
              *echo_complex(f"{prefix}_cf_lp", "v(lp)"), *echo_complex(f"{prefix}_cf_ln", "v(ln)"),
              *ac_drive("vinjp", 0), *ac_drive("vinjn", 0, 180),
              "alter cacp = 1e-18", "alter cacn = 1e-18"]
    lines += [*trim_pins(16, supply), *noise_run(prefix, STAGE1_SAVED)]
    return lines


def trim_is_corner(env):
    return (float(env["trim_vdd"]), float(env["trim_temp"])) == (float(env["vdd"]), float(env["temp"]))


def stage1_deck(env):
    """Stage 1 at the corner and, where it differs, at the trim condition."""
    conditions = [("corner", float(env["vdd"]), float(env["temp"]))]
    if not trim_is_corner(env):
        conditions += [("trim", float(env["trim_vdd"]), float(env["trim_temp"]))]
    control = ["save " + " ".join(STAGE1_SAVED)]
    for n, (name, supply, temp) in enumerate(conditions):
        control += stage1_condition(name, supply, temp, float(env["vcm"]), None if n == 0 else float(env["vdd"]))
    return bench.deck("stage 1 block runs", env, stage1_body(), control, wrappers=["mdac1"])


# ------------------------------------------------------------------------------
# Stages 2 to 6
# ------------------------------------------------------------------------------
BACKEND_PINS  = ["hi", "lo"]
BACKEND_SAVED = ["v(outp)", "v(outn)", "v(lp)", "v(ln)", "v(sump)", "v(sumn)", "v(gfp)", "v(gfn)", "v(g2p)", "v(g2n)",
                 "v(cms)", "v(xdut.vcr)", "i(vinjp)", "i(vinjn)"]


def backend_loop_deck(env):
    """The stage 2-6 amplifier in its stage, loaded by the next stage, at the corner."""
    body = [*bench.supplies(bench.VCMI),
            "xbias vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias",
            "* Outputs for the amplifiers that are not simulated are parked on the supply",
            *[f"vpark{k} vdd ib{k} 0" for k in range(2, 7)],
            *phases(),
            *pin_sources(BACKEND_PINS),
            "rinp vcm vinp 100", "rinn vcm vinn 100",
            "* Stage under test, sampling on p1 and amplifying on p2, ready at once",
            "xbootip vdd 0 vinp sap gp p1 p1b bootstrap wswitch=4u side=11u",
            "xbootin vdd 0 vinn san gn p1 p1b bootstrap wswitch=4u side=11u",
            "xbootfp vdd 0 lp sfp gfp p2 p2b bootstrap wswitch=4u side=7u",
            "xbootfn vdd 0 ln sfn gfn p2 p2b bootstrap wswitch=4u side=7u",
            "xarray1 vdd 0 sap san sbp sbn sfp sfn gp gn sump sumn vrefp vrefn vcmi p1e p2 hi lo vdd mdac_array",
            "xdut vdd 0 sumn sump outp outn vcm ib1 p2 p2b p1 p1b cms cmc ota",
            "xreset outp outn p1 p1b vdd 0 tgate wn=2u wp=4u",
            "vjoincm cmc cms 0",
            *stage2_load(),
            *loop_parts()]
    supply, vcm = float(env["vdd"]), float(env["vcm"])
    control = ["save " + " ".join(BACKEND_SAVED),
               # D = -1 with the input at vcm, a residue near +0.5 V
               *set_pins({"hi": 0, "lo": 1}, supply),
               *settle_and_hold("back", supply, vcm, "xdut.vcr", 145e-9, SLEW_FROM, 112e-9),
               *set_pins({"hi": 0, "lo": 0}, supply),
               *gain_and_loop("back"),
               *noise_run("back", BACKEND_SAVED)]
    return bench.deck("stage 2-6 amplifier block runs", env, body, control, wrappers=["mdac"])


def backend_caps_deck(env):
    """The five stage 2-6 arrays in their amplify configuration with D = 0.

    Every plate node that the amplifier or the feedback switch would drive
    is a source here, so the currents into the summing nodes give Cs (with
    the references in quadrature), Cf and the node's total capacitance."""
    body = [*bench.supplies(bench.VCMI), "* Five arrays, each its own draw"]
    for k in range(2, 7):
        body += [f"xarray{k} vdd 0 sap{k} san{k} sbp{k} sbn{k} sfp{k} sfn{k} 0 0 sump{k} sumn{k} vrefp vrefn vcmi 0 vdd 0 0 vdd mdac_array"]
        for side in "pn":
            body += [f"vsum{side}{k} sum{side}{k} 0 dc {bench.VCMI} ac 0", f"vfb{side}{k} sf{side}{k} 0 dc {{vcm}} ac 0"]
    control = ["save v(vrefp) v(vrefn) " + " ".join(f"i(vsum{side}{k})" for k in range(2, 7) for side in "pn"),
               *ac_drive("vrefp_source", 1), *ac_drive("vrefn_source", 1, 90),
               f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
               *echo_complex("caps_refs_vrefp", "v(vrefp)"), *echo_complex("caps_refs_vrefn", "v(vrefn)")]
    for k in range(2, 7):
        for side in "pn":
            control += echo_complex(f"caps_refs_i{side}{k}", f"i(vsum{side}{k})")
    control += ["alter @vrefp_source[acmag] = 0", "alter @vrefn_source[acmag] = 0"]
    for k in range(2, 7):
        for side in "pn":
            control += [*ac_drive(f"vfb{side}{k}", 1), *ac_drive(f"vsum{side}{k}", 1, 90)]
    control += [f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    for k in range(2, 7):
        for side in "pn":
            control += echo_complex(f"caps_self_i{side}{k}", f"i(vsum{side}{k})")
    return bench.deck("stage 2-6 capacitor arrays", env, body, control, wrappers=["mdac"])


# ------------------------------------------------------------------------------
# Comparators and clocks
# ------------------------------------------------------------------------------
# Every comparator of the converter with its sampled threshold: stage k's
# high and low comparators (odd stages on p1e and l1, even on p2e and l2)
# and the flash's three on stage 1's phases. Nominal thresholds in V.
COMPARATORS = ([(f"sub{k}_offset_high", k % 2, "t5", "t3", VREF / 4) for k in STAGES]
               + [(f"sub{k}_offset_low", k % 2, "t3", "t5", -VREF / 4) for k in STAGES]
               + [("flash_offset_high", 1, "t6", "t2", VREF / 2), ("flash_offset_middle", 1, "t4", "t4", 0.0),
                  ("flash_offset_low", 1, "t2", "t6", -VREF / 2)])
# A successive approximation about each nominal threshold: every decision
# moves that comparator's input by the next step, towards the threshold, so
# six decisions span +-126 mV and end within 2 mV of it. The first mismatch
# sample at tt had an offset of -59 mV, too near a span of +-63 mV.
STEPS          = [64e-3, 32e-3, 16e-3, 8e-3, 4e-3, 2e-3]
WINDOW         = 0.3                # a step's window, of a period
OVERDRIVE      = 1e-3               # least overdrive of a timed decision, as the decision bench's
START          = 2e-9               # first conversion; the clock deck's supply ramps in 1 ns
COMPARE_RELTOL = 1e-3               # 3e-3 stopped on a timestep too small
COMPARE_STEP   = 5e-9               # largest time step, s; 1 ns gave the same figures
# A decision takes about 1 ns, so the comparators run four times faster than
# the converter. Their phases come from bench sources that copy the clock
# generator's edges at the corner: each edge's delay from its CLK edge and
# its 10-90 % time. The thresholds follow the edges closely: at tt, sources
# with equal 100 ps edges moved them by about 10 mV, and removing the 30 ps
# skew between p1e and p1eb alone by 8 mV.
COMPARE_PERIOD = 25e-9
PERIOD20       = 50e-9
CLOCK_STOP     = 82e-9
PHASES         = ["p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "l1", "l2"]
# CLK edges of the 20 MHz generator whose phase edges the clock deck reads
CLOCK_RISE     = START + PERIOD20
CLOCK_FALL     = START + 1.5 * PERIOD20


def conversion_start(n):
    return START + n * COMPARE_PERIOD


def read_time(n, odd):
    """The latched decision of conversion n, late in its latch phase."""
    return conversion_start(n) + (0.9 if odd else 1.4) * COMPARE_PERIOD


def phase_edges(clock_log):
    """{phase: (first edge, its ramp, second edge, its ramp)} in a comparator
    period from its start, where CLK would rise. A true phase's first edge
    rises and a complement's falls; ramps run from 0 to 100 %."""
    edges = {}
    for name in PHASES:
        found = []
        for edge in ("rise", "fall"):
            at = bench.measured(clock_log, f"{name}_{edge}")
            ramp = bench.measured(clock_log, f"{name}_{edge}_time") / 0.8
            if not CLOCK_RISE <= at < CLOCK_RISE + PERIOD20 or not 0 < ramp < 2e-9:
                raise bench.BenchError(f"{name} {edge}s at {at} s in {ramp} s, outside the clock generator's period")
            after_fall = at >= CLOCK_FALL
            found.append(((at - CLOCK_FALL + COMPARE_PERIOD / 2) if after_fall else (at - CLOCK_RISE), ramp))
        first, second = found[::-1] if name.endswith("b") else found
        if second[0] < first[0]:
            second = (second[0] + COMPARE_PERIOD, second[1])
        edges[name] = (*first, *second)
    return edges


def comparator_phases(edges):
    """Both parities' phases from sources through 50 ohm with the clock
    generator's edges. Before the first source edge every phase sits in its
    first level, which the warm-up conversion absorbs.

    With the clock deck's loads on the phases as well, these sources gave the
    thresholds of the clock generator itself within 1 mV at tt; without the
    loads they were 3 to 8 mV further from nominal."""
    lines = ["* Phases from bench sources"]
    for name in PHASES:
        first, first_ramp, second, second_ramp = edges[name]
        levels = "{vdd} 0" if name.endswith("b") else "0 {vdd}"
        width = second - first - (first_ramp + second_ramp) / 2
        lines += [f"v{name} {name}_board 0 pulse({levels} {START + first - first_ramp / 2:.6g} {first_ramp:.6g} "
                  f"{second_ramp:.6g} {width:.6g} {COMPARE_PERIOD:.6g})",
                  f"r{name} {name}_board {name} 50"]
    return lines


def approximation_sources():
    """Windows and step sizes that move the inputs after each decision.

    An odd comparator's decision holds from about 0.52 to 1.08 periods into
    its conversion and an even one's from 1.02 to 1.58, so each moves its
    input in a window of its own, well before its next sample at 1.5 or 2
    periods. The size holds for both windows of one conversion."""
    period = COMPARE_PERIOD
    lines = ["* Step windows and sizes of the successive approximation"]
    for name, opens in (("odd", 0.6), ("even", 1.15)):
        lines += [f"vwindow_{name} window_{name} 0 pulse(0 1 {START + opens * period:.6g} 100p 100p "
                  f"{WINDOW * period - 100e-12:.6g} {period:.6g})"]
    # conversion 0 warms up and moves nothing
    points = ["0 0"]
    for n, step in enumerate(STEPS, 1):
        at = conversion_start(n) + period / 2
        before = 0 if n == 1 else STEPS[n - 2] / (WINDOW * period)
        points += [f"{at:.6g} {before:.6g}", f"{at + 100e-12:.6g} {step / (WINDOW * period):.6g}"]
    return lines + [f"vsize size 0 pwl({' '.join(points)})"]


def comparators_deck(env, edges):
    """All fifteen comparators with their sampled thresholds on one ladder,
    a warm-up conversion and one decision for each step. The warm-up resolves
    any latch that the operating point left metastable."""
    vcm = float(env["vcm"])
    supply = float(env["vdd"])
    # The transient starts from an operating point, because from a supply ramp
    # the ladder's taps took 100 ns to settle within 1 mV.
    body = [*bench.supplies(bench.VCMI),
            *comparator_phases(edges),
            "* The converter's gates and wiring on the phases, as the clock deck loads them"]
    for name, load in zip(PHASES, ["1.5p"] * 2 + ["0.6p"] * 2 + ["1.5p"] * 2 + ["0.6p"] * 2 + ["0.3p"] * 2):
        body += [f"cload_{name} {name} 0 {load}"]
    body += ["xladder 0 vrefp vrefn t2 t3 t4 t5 t6 ladder", *approximation_sources()]
    for n, (name, odd, thp, thn, nominal) in enumerate(COMPARATORS):
        phases_used = "p1e p1eb p2 p2b l1" if odd else "p2e p2eb p1 p1b l2"
        window = "window_odd" if odd else "window_even"
        body += [f"* {name}",
                 f"bmove{n} 0 moved{n} i = v({window}) * v(size) * (v(out{n}) > {supply / 2:g} ? -1 : 1)",
                 f"cmoved{n} moved{n} 0 1",
                 f"einp{n} inp_board{n} 0 moved{n} 0 0.5", f"vcentrep{n} inp_source{n} inp_board{n} dc {vcm + nominal / 2:.6g}",
                 f"einn{n} inn_board{n} 0 moved{n} 0 -0.5", f"vcentren{n} inn_source{n} inn_board{n} dc {vcm - nominal / 2:.6g}",
                 f"rinp{n} inp_source{n} inp{n} 100", f"rinn{n} inn_source{n} inn{n} 100",
                 f"cinp{n} inp{n} 0 0.2p", f"cinn{n} inn{n} 0 0.2p",
                 f"xcomparator{n} vdd 0 inp{n} inn{n} {thp} {thn} vcm {phases_used} out{n} outb{n} ready{n} sampled_comparator",
                 f"cout{n} out{n} 0 10f", f"coutb{n} outb{n} 0 10f", f"cready{n} ready{n} 0 10f"]
    # abstol 1e-9, vntol 1e-4, KLU and trtol 10 took 38 % off the time at tt
    # seed 1 and read the same fifteen offsets; reltol 2e-3 moved them.
    body += [f".option reltol={COMPARE_RELTOL:g} abstol=1e-9 vntol=1e-4 klu trtol=10"]
    stop = conversion_start(len(STEPS)) + 1.5 * COMPARE_PERIOD
    control = ["save v(l1) v(l2) " + " ".join(f"v(out{n}) v(ready{n}) v(moved{n})" for n in range(len(COMPARATORS))),
               f"tran 0.5n {stop:.6g} 0 {COMPARE_STEP:g}"]
    for n, (name, odd, _, _, _) in enumerate(COMPARATORS):
        for level in range(len(STEPS)):
            control += [f"meas tran decision find v(out{n}) at={read_time(level + 1, odd):.6g}",
                        f'echo "c{n}_decision{level} = $&decision"']
        control += [*echo(f"c{n}_moved", f"v(moved{n})[length(time) - 1]")]
    control += decision_times(supply)
    return bench.deck("comparators", env, body, control, wrappers=["subadc"])


def decision_times(supply):
    """Every decision's time from the latch clock's rise to the comparator's
    ready. The sub-ADC's gates and the DAC drive add a few tens of ps."""
    half = supply / 2
    lines = []
    for n, (name, odd, _, _, _) in enumerate(COMPARATORS):
        latch = "l1" if odd else "l2"
        for level in range(len(STEPS)):
            after = read_time(level + 1, odd) - 0.45 * COMPARE_PERIOD
            lines += [f"meas tran latch when v({latch})={half} rise=1 td={after:.6g}",
                      f"meas tran ready when v(ready{n})={half} rise=1 td={after:.6g}",
                      *echo(f"c{n}_time{level}", "ready - latch")]
    return lines


def clock_deck(env):
    """The clock generator alone at 20 MHz, loaded as in the converter, with
    every phase's edges read in its second period. The RC timing nodes have
    long settled by then, so p2's width at 10 MHz follows from the same
    edges (at tt within 3 ps of a 10 MHz run)."""
    names = " ".join(PHASES)
    body = [*bench.supplies(bench.VCMI, ramp=1e-9),
            f"vclock_source clk_board 0 pulse(0 {{vdd}} {START:.6g} 100p 100p {PERIOD20 / 2 - 100e-12:.6g} {PERIOD20:.6g})",
            "rclock clk_board clk 50",
            f"xclock vdd 0 clk {names} clockgen",
            "* The converter's gates and wiring on the phases, as the clock bench loads them"]
    for name, load in zip(PHASES, ["1.5p"] * 2 + ["0.6p"] * 2 + ["1.5p"] * 2 + ["0.6p"] * 2 + ["0.3p"] * 2):
        body += [f"cload_{name} {name} 0 {load}"]
    supply = float(env["vdd"])
    half, low, high = supply / 2, 0.1 * supply, 0.9 * supply
    after = CLOCK_RISE - 1e-9
    # a 200 ps cap on the step gave every edge within 1 ps of a 50 ps cap at tt
    control = [f"save {names}", f"tran 0.5n {CLOCK_STOP:g} 0 200p uic"]
    for name in PHASES:
        control += [f"meas tran at_rise when v({name})={half} rise=1 td={after:.6g}",
                    f"meas tran at_fall when v({name})={half} fall=1 td={after:.6g}",
                    f"meas tran ramp_rise trig v({name}) val={low} rise=1 td={after:.6g} "
                    f"targ v({name}) val={high} rise=1 td={after:.6g}",
                    f"meas tran ramp_fall trig v({name}) val={high} fall=1 td={after:.6g} "
                    f"targ v({name}) val={low} fall=1 td={after:.6g}"]
        for edge in ("rise", "fall"):
            control += echo(f"{name}_{edge}", f"at_{edge}")
            control += echo(f"{name}_{edge}_time", f"ramp_{edge}")
    return bench.deck("clock generator", env, body, control, wrappers=[])


def p2_width(edges, period):
    """p2's width at a 50 % duty CLK of this period, from the comparator
    period's edges: it rises a delay after CLK falls and falls a delay after
    CLK rises."""
    rise, _, fall, _ = edges["p2"]
    return period / 2 + (fall - COMPARE_PERIOD) - (rise - COMPARE_PERIOD / 2)


# ------------------------------------------------------------------------------
# Figures from the logs
# ------------------------------------------------------------------------------
def loop_figures(log, prefix, full=True):
    """A0, feedback factor and integrator time constant, and of a full run
    the slew and the output noise too."""
    beta = complex_figure(log, f"{prefix}_loop_beta") / complex_figure(log, f"{prefix}_gain_beta")
    crossing = CROSS_HZ * bench.measured(log, f"{prefix}_loop_cross")
    found = {"a0": bench.measured(log, f"{prefix}_a0"), "beta": abs(beta), "tau": 1 / (2 * math.pi * crossing),
             "crossing": crossing}
    if full:
        found["slew"] = bench.measured(log, f"{prefix}_slew")
        found["onoise"] = bench.measured(log, f"{prefix}_onoise")
    return found


def noise(cs, cf, a0, beta, onoise, temp):
    """Input-referred differential noise: kT/C on both sides' sampling
    capacitors plus the amplifier's closed-loop output noise over the gain."""
    gain = (cs + cf) / cf / (1 + 1 / (beta * a0))
    return math.sqrt(2 * BOLTZMANN * (temp + 273.15) / (cs + cf) + (onoise / gain) ** 2)


def stage1_values(log, condition, temp, corner=None):
    """Stage 1's keys at one condition. Given the corner's values, only the
    loop is read here: the capacitors are the same at the trim condition, and
    slew and noise do not move the static readings of the trim search, so
    those keys are the corner's."""
    prefix = f"s1_{condition}"
    loop = loop_figures(log, prefix, full=corner is None)
    if corner is not None:
        cs, cf = corner["s1_cs"], corner["s1_cf"]
        bits = [corner[f"s1_bit{bit}"] for bit in range(5)]
        values = {key: corner[key] for key in STAGE1_KEYS}
        values.update({"s1_cp": cf / loop["beta"] - cf - cs - bits[4], "s1_a0": loop["a0"], "s1_tau": loop["tau"]})
        return values, {"crossing_mhz": loop["crossing"] / 1e6, "beta": loop["beta"], "a0_db": 20 * math.log10(loop["a0"]),
                        "span_pct": 50 * sum(bits) / cf / (1 + 1 / (loop["beta"] * loop["a0"]))}
    sides = []
    for side in "pn":
        with_a = {}
        with_b = {}
        for word in WORDS:
            run = f"{prefix}_word{word}"
            with_a[word], with_b[word] = two_groups(complex_figure(log, f"{run}_i{side}"), complex_figure(log, f"{run}_vrefp"),
                                                    complex_figure(log, f"{run}_vrefn"), CAP_HZ)
        bits = [with_a[1 << bit] - with_a[0] for bit in range(5)]
        admittance = complex_figure(log, f"{prefix}_cf_i{side}") / (2j * math.pi * CAP_HZ)
        cf = (admittance / complex_figure(log, f"{prefix}_cf_l{side}")).real
        sides.append({"cs": with_a[0] + with_b[0] - sum(bits), "bits": bits, "cf": cf})
    cs = sum(side["cs"] for side in sides) / 2
    bits = [sum(side["bits"][bit] for side in sides) / 2 for bit in range(5)]
    cf = sum(side["cf"] for side in sides) / 2
    # the loop runs at the power-on word 10000
    cs_loop = cs + bits[4]
    values = {"s1_cs": cs, **{f"s1_bit{bit}": bits[bit] for bit in range(5)}, "s1_cf": cf,
              "s1_cp": cf / loop["beta"] - cf - cs_loop, "s1_a0": loop["a0"], "s1_tau": loop["tau"], "s1_slew": loop["slew"],
              "s1_noise": noise(cs_loop, cf, loop["a0"], loop["beta"], loop["onoise"], temp)}
    return values, {"crossing_mhz": loop["crossing"] / 1e6, "beta": loop["beta"], "a0_db": 20 * math.log10(loop["a0"]),
                    "cs_sides_units": [side["cs"] / UNIT for side in sides], "cf_sides_units": [side["cf"] / UNIT for side in sides],
                    "span_pct": 50 * sum(bits) / cf / (1 + 1 / (loop["beta"] * loop["a0"]))}


def backend_values(loop_log, caps_log, temp):
    loop = loop_figures(loop_log, "back")
    refs = (complex_figure(caps_log, "caps_refs_vrefp"), complex_figure(caps_log, "caps_refs_vrefn"))
    arrays = {}
    for k in range(2, 7):
        found = []
        for side in "pn":
            half_a, half_b = two_groups(complex_figure(caps_log, f"caps_refs_i{side}{k}"), *refs, CAP_HZ)
            cf, negative_total = two_groups(complex_figure(caps_log, f"caps_self_i{side}{k}"), 1 + 0j, 1j, CAP_HZ)
            found.append((half_a + half_b, cf, -negative_total))
        arrays[k] = [sum(values[i] for values in found) / 2 for i in range(3)]
    # The amplifier's share of the summing node, from the loop's feedback
    # factor with the mean array; the loop deck's array is a draw of its own.
    mean_cf = sum(array[1] for array in arrays.values()) / 5
    mean_total = sum(array[2] for array in arrays.values()) / 5
    amplifier = mean_cf / loop["beta"] - mean_total
    values = {}
    for k, (cs, cf, total) in arrays.items():
        values.update({f"s{k}_cs": cs, f"s{k}_cf": cf, f"s{k}_cp": total - cs - cf + amplifier, f"s{k}_a0": loop["a0"],
                       f"s{k}_tau": loop["tau"], f"s{k}_slew": loop["slew"],
                       f"s{k}_noise": noise(cs, cf, loop["a0"], loop["beta"], loop["onoise"], temp)})
    return values, {"crossing_mhz": loop["crossing"] / 1e6, "beta": loop["beta"], "a0_db": 20 * math.log10(loop["a0"]),
                    "amplifier_cp": amplifier}


def comparator_values(log, clock_log, supply):
    values = {}
    decision = 0.0
    for n, (name, _, _, _, _) in enumerate(COMPARATORS):
        decisions = [bench.measured(log, f"c{n}_decision{level}") > supply / 2 for level in range(len(STEPS))]
        try:
            offset, levels = approximation(STEPS, decisions)
        except bench.BenchError as error:
            raise bench.BenchError(f"{name}: {error}") from None
        # At ss_cold the integrator that moves the input can see a
        # comparator's output before it settles, and its input then ends up
        # to 18 mV from the position that the printed decisions plan. The
        # offset is the input's own last position, and a departure of more
        # than half the first step stops the run.
        moved = bench.measured(log, f"c{n}_moved")
        if abs(moved - offset) > STEPS[0] / 2:
            raise bench.BenchError(f"{name}: the input moved {moved} V, not {offset} V")
        offset = moved
        values[name] = offset
        times = [bench.measured(log, f"c{n}_time{level}") for level in range(len(STEPS))]
        decision = max(decision, slowest_decision(levels, offset, times, STEPS[-1]))
    edges = phase_edges(clock_log)
    values["amplify"] = p2_width(edges, bench.PERIOD) - decision
    values["amplify_20m"] = p2_width(edges, PERIOD20) - decision
    notes = {"decision_ns": decision * 1e9,
             "early_ns": (edges["p1"][2] - edges["p1e"][2]) * 1e9, "nonoverlap_ns": (edges["p2"][0] - edges["p1"][2]) * 1e9,
             "latch_ns": (edges["l1"][0] - edges["p1e"][2]) * 1e9, "p1e_skew_ns": (edges["p1eb"][2] - edges["p1e"][2]) * 1e9}
    return values, notes


# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------
def block_parameters(env, workers=WORKERS):
    """(corner values, trim-condition values, notes, {deck: CPU seconds}).

    The comparators take their phases from the clock deck, so that runs
    first, beside stage 1."""
    folder = Path(env["dir"])
    with ThreadPoolExecutor(workers) as pool:
        futures = {"stage1": pool.submit(run_timed, folder, "stage1", stage1_deck(env)),
                   "clocks": pool.submit(run_timed, folder, "clocks", clock_deck(env))}
        edges = phase_edges(futures["clocks"].result()[0])
        futures["comparators"] = pool.submit(run_timed, folder, "comparators", comparators_deck(env, edges))
        futures["backend_loop"] = pool.submit(run_timed, folder, "backend_loop", backend_loop_deck(env))
        futures["backend_caps"] = pool.submit(run_timed, folder, "backend_caps", backend_caps_deck(env))
    done = {name: future.result() for name, future in futures.items()}
    for name, (_, cpu) in done.items():
        print(f"{name}: {cpu:.1f} s of CPU")
    logs = {name: log for name, (log, _) in done.items()}
    seconds = {name: cpu for name, (_, cpu) in done.items()}
    temp = float(env["temp"])
    common = {"vref": float(env["vrefp"]) - float(env["vrefn"]), "period": bench.PERIOD}
    back, back_notes = backend_values(logs["backend_loop"], logs["backend_caps"], temp)
    comparators, comparator_notes = comparator_values(logs["comparators"], logs["clocks"], float(env["vdd"]))
    corner1, corner1_notes = stage1_values(logs["stage1"], "corner", temp)
    if trim_is_corner(env):
        trim1, trim1_notes = corner1, {"same_as_corner": True}
    else:
        trim1, trim1_notes = stage1_values(logs["stage1"], "trim", float(env["trim_temp"]), corner1)
    corner = {**common, **comparators, **back, **corner1}
    trim = {**corner, **trim1}
    notes = {"stage1_corner": corner1_notes, "stage1_trim": trim1_notes, "backend": back_notes, "comparators": comparator_notes}
    return corner, trim, notes, seconds


def parameter_files(env, folder):
    """Run the block runs, write model.params and model_trim.params into the
    folder, and print every parameter, the notes and the CPU of each deck.
    Returns the paths of the two files."""
    corner, trim, notes, seconds = block_parameters(env)
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    paths = (Path(folder) / "model.params", Path(folder) / "model_trim.params")
    model.write_params(corner, paths[0], f"corner {env['corner']}, seed {seed}")
    model.write_params(trim, paths[1], f"trim condition of corner {env['corner']}, seed {seed}")
    for key in model.KEYS:
        print(f"{key} = {corner[key]:.9g}")
    for key in STAGE1_KEYS:
        print(f"trim_{key} = {trim[key]:.9g}")
    for group, values in notes.items():
        for name, value in values.items():
            print(f"{group}: {name} {value}")
    for name, cpu in seconds.items():
        print(f"block run {name}: {cpu / 60:.2f} core-minutes")
    return paths
