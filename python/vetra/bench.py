# ==============================================================================
# bench.py    Deck pieces and runner for the command benches
# ==============================================================================
"""The command benches write their own decks around $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run ngspice in $SIGNOFF_DIR. A failed run raises."""

import os
import queue
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPERS = ["subadc", "flash2", "mdac1", "mdac", "adc_core", "adc", "correction"]
PERIOD = 100e-9             # 10 MS/s
VCMI   = 0.3               # OTA input common mode, V


class BenchError(Exception):
    """A simulation that failed, or a figure that could not be read."""


def environment():
    """The corner as signoff hands it to a command bench."""
    names = ["HEADER", "NETLIST", "DIR", "VDD", "TEMP", "VREFP", "VREFN", "VCM", "TRIM_VDD", "TRIM_TEMP", "CORNER"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not run by signoff: no " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def wrapper_includes(folder, wanted=WRAPPERS):
    """.include lines for the wrapper files, with the logic's compiled model linked here."""
    lines = []
    for name in wanted:
        path = ROOT / "spice" / f"{name}.spice"
        if name == "correction":
            model = ROOT / "build" / "rtl" / "correction.vvp"
            if not model.is_file():
                raise BenchError(f"{model} is missing: run make rtl")
            link = Path(folder) / "correction.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(model)
            # ngspice lowers the case of sim_args paths, so the model is linked beside the deck.
            text = re.sub(r'\$ROOT/build/rtl/correction\.vvp', "./correction.vvp", path.read_text())
            path = Path(folder) / "correction.spice"
            path.write_text(text)
        lines.append(f'.include "{path}"')
    return lines


def supplies(vcmi, ramp=0.0):
    """Supply, references, bias and common modes, each behind a source impedance.

    With a ramp every level rises from 0 V with the supply, since a reference
    ahead of the supply would forward-bias the wells of its switches."""
    def level(value):
        return f"pwl(0 0 {ramp:.6g} {value})" if ramp else value
    return [
        "* Supply and references behind board impedances",
        f"vsupply vdd_source 0 {level('{vdd}')}",
        "rsupply vdd_source vdd 0.5",
        "csupply vdd 0 2n",
        f"vrefp_source vrefp_board 0 {level('{vrefp}')}",
        "rrefp vrefp_board vrefp 2",
        "crefp vrefp 0 1n",
        f"vrefn_source vrefn_board 0 {level('{vrefn}')}",
        "rrefn vrefn_board vrefn 2",
        "crefn vrefn 0 1n",
        f"vcm_source vcm_board 0 {level('{vcm}')}",
        "rcm vcm_board vcm 10",
        "ccm vcm 0 1n",
        f"vcmi_source vcmi_board 0 {level(vcmi)}",
        "rcmi vcmi_board vcmi 10",
        "ccmi vcmi 0 1n",
        "* Bias current from its own bench source",
        "ibias_source ibias_board ibias 10u",
        f"vbias_board ibias_board 0 {level('{vdd}')}",
        "rbias_shunt ibias 0 100meg",
    ]


def clock(high_share=0.5, period=PERIOD, delay=0):
    """CLK with 100 ps edges through 50 ohm; the first rising edge at delay."""
    high = high_share * period - 100e-12
    return ["* Clock", f"vclock_source clk_board 0 pulse(0 {{vdd}} {delay:.6g} 100p 100p {high:.6g} {period:.6g})",
            "rclock clk_board clk 50"]


def pins(values, ramp=0.0):
    """Static logic inputs, each through 1 kohm, following the supply ramp."""
    lines = ["* Static inputs"]
    for name, level in values.items():
        if not level:
            lines += [f"r{name} {name} 0 1k"]
        elif ramp:
            lines += [f"v{name}_source {name}_board 0 pwl(0 0 {ramp:.6g} {{vdd}})", f"r{name} {name}_board {name} 1k"]
        else:
            lines += [f"v{name}_source {name}_board 0 {{vdd}}", f"r{name} {name}_board {name} 1k"]
    return lines


def deck(title, env, body, control, wrappers=WRAPPERS):
    folder = Path(env["dir"])
    lines = [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    lines += wrapper_includes(folder, wrappers) + body
    lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
    return "\n".join(lines)


FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|"
                     r"Unable to open|could not find|no such vector")


def run(folder, name, text, minutes=25):
    """Run one deck in its own folder; returns its log. An error line or a non-zero exit raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode or FAILURE.search(log):
        match = FAILURE.search(log)
        raise BenchError(f"{name}: ngspice failed ({match[0] if match else f'exit {done.returncode}'}); see {path.with_suffix('.log')}")
    return log


def run_all(folder, decks, minutes=25):
    """Run {name: text} side by side, one ngspice thread each."""
    with ThreadPoolExecutor(len(decks)) as pool:
        futures = {name: pool.submit(run, folder, name, text, minutes) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Interactive session
# ------------------------------------------------------------------------------
# In a session an unknown command, or a resume past the end of the run, only
# prints a line and goes on.
SESSION_FAILURE = re.compile(FAILURE.pattern + r"|no such command|simulation not started|No job")


class Session:
    """One ngspice in pipe mode, where each command waits for an echoed mark.

    The deck is sourced first, which runs its .control lines. Every line
    that ngspice prints goes to NAME.log, and an error line in the answer
    to a command, an early exit or the time-out raises."""

    def __init__(self, folder, name, text, minutes=25):
        self.name = name
        self.path = Path(folder) / f"{name}.sp"
        self.path.write_text(text)
        self.log = self.path.with_suffix(".log").open("w")
        self.deadline = time.monotonic() + minutes * 60
        self.minutes = minutes
        self.marks = 0
        self.ended = False
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._listen, daemon=True).start()
        try:
            self.command(f"source {self.path.name}")
        except BenchError:
            self.close()
            raise

    def _listen(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, line):
        """Send one command; returns what ngspice printed in answer."""
        self.marks += 1
        mark = f"@@ {self.name} mark {self.marks}"
        try:
            self.process.stdin.write(f"{line}\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise BenchError(f"{self.name}: ngspice had ended before {line!r}; see {self.log.name}") from None
        answer = []
        while True:
            remaining = self.deadline - time.monotonic()
            if remaining <= 0:
                self.process.kill()
                raise BenchError(f"{self.name}: ngspice ran past {self.minutes} minutes at {line!r}")
            try:
                got = self.lines.get(timeout=min(remaining, 10))
            except queue.Empty:
                continue
            if got is None:
                self.ended = True
                raise BenchError(f"{self.name}: ngspice ended during {line!r}; see {self.log.name}")
            self.log.write(got)
            if got.strip() == mark:
                break
            answer.append(got)
        self.log.flush()
        text = "".join(answer)
        match = SESSION_FAILURE.search(text)
        if match:
            raise BenchError(f"{self.name}: ngspice failed ({match[0]}) at {line!r}; see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        while not self.ended:
            try:
                got = self.lines.get(timeout=5)
            except queue.Empty:
                break
            if got is None:
                break
            self.log.write(got)
        self.ended = True
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close()


def measured(log, name):
    """The value of 'name = number' printed by a meas, which must be there once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"{name} was printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def entry(name, main):
    """Run a bench's main; a failed simulation or an unreadable figure exits non-zero."""
    from . import model, spicedata
    try:
        main()
    except (BenchError, spicedata.DataError, model.ModelError, ValueError) as error:
        sys.exit(f"{name}: {error}")
