# ==============================================================================
# stage1.py    Stage-1 decks with forced decisions and trim words
# ==============================================================================
"""Each conversion carries its own input, trim word and TEST code. The run
starts with every node at 0 V and a supply ramp, and the clock starts when the
ramp ends. Pins change 5 ns into the tracking phase, and the residue is read
2 ns before the amplify phase ends at the next CLK rising edge."""

from dataclasses import dataclass
from pathlib import Path

from . import bench, spicedata, stage, trim

RAMP      = 100e-9
SETTLE_IN = 5e-9
READ_BACK = 2e-9
WARM_UP   = 2               # the memory bench reads no memory past 0.0006 %
TEST      = {"normal": 0, "minus": 1, "zero": 2, "plus": 3}
FIXTURE   = ["subadc", "mdac1", "mdac"]
OPTIONS   = ".option reltol=5e-4 trtol=10 method=gear klu"
FALLBACK  = ".option reltol=5e-4 trtol=7 method=gear klu"


@dataclass
class Conversion:
    vin: float
    trim: int
    test: str


@dataclass
class Plan:
    """Every conversion of a run, warm-up first, and how the run starts."""

    conversions: list
    warm_up: int
    ramp: float             # supply ramp from 0 V, or 0 for an operating point


def start(ramp=RAMP):
    """First CLK rising edge, 2 ns after the ramp ends."""
    return ramp + 2e-9


def change_time(n, ramp=RAMP):
    return start(ramp) + n * bench.PERIOD + SETTLE_IN


def read_time(n, ramp=RAMP):
    return start(ramp) + (n + 1) * bench.PERIOD - READ_BACK


def _pwl(values, ramp):
    """Levels per conversion; with a ramp the first rises from 0 V with the supply."""
    points = [f"0 0", f"{ramp:.6g} {values[0]}"] if ramp else [f"0 {values[0]}"]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            at = change_time(n, ramp)
            points += [f"{at:.6g} {values[n - 1]}", f"{at + 200e-12:.6g} {values[n]}"]
    return "pwl(" + " ".join(points) + ")"


def body(conversions, vcm=0.6, ramp=RAMP, warm_up=WARM_UP, altered_trim=False):
    """Bench lines for a list of conversions after a warm-up.

    The warm-up repeats the first two conversions in turn, so the first one
    read follows the same residue as it does later in the run. With
    altered_trim the trim pins hold the first conversion's word until a
    session alters them (trim_pins), and the words of the others are unused."""
    if warm_up % 2 or len(conversions) < 2:
        raise ValueError("the warm-up must be even and the run at least two conversions")
    plan = Plan([conversions[n % 2] for n in range(warm_up)] + list(conversions), warm_up, ramp)
    every = plan.conversions
    lines = bench.supplies(bench.VCMI, ramp=ramp) + bench.clock(delay=start(ramp))
    lines += ["* Input through 100 ohm per side",
              f"vinp_source vinp_board 0 {_pwl([f'{vcm + c.vin / 2:.6f}' for c in every], ramp)}", "rinp vinp_board vinp 100",
              f"vinn_source vinn_board 0 {_pwl([f'{vcm - c.vin / 2:.6f}' for c in every], ramp)}", "rinn vinn_board vinn 100"]
    lines += ["* Trim and test pins, each through 1 kohm"]
    if altered_trim:
        lines += trim_pins(conversions[0].trim)
    else:
        for bit in range(5):
            lines += [f"vtrim{bit}_source trim{bit}_board 0 {_pwl(['{vdd}' if c.trim >> bit & 1 else '0' for c in every], ramp)}",
                      f"rtrim{bit} trim{bit}_board trim{bit} 1k"]
    for bit, name in ((1, "test1"), (0, "test0")):
        lines += [f"v{name}_source {name}_board 0 {_pwl(['{vdd}' if TEST[c.test] >> bit & 1 else '0' for c in every], ramp)}",
                  f"r{name} {name}_board {name} 1k"]
    # Against gear at reltol 1e-4 with 0.5 ns steps, these options read spans
    # within 0.0013 % at about 0.4 times the CPU time. At reltol 1e-3 the
    # spans were up to 0.003 % off, and ss_cold seed 5 stopped on a timestep
    # too small while the supply ramped. Trap at 1e-3 read gains 0.02 % high.
    # trtol 15 stopped the same way at ss_cold seed 3 on the drawn cell, and
    # trtol 10 reads the same span within 0.0001 % for 10 % more time. KLU
    # read the same spans at ff_hot and ss_cold over five seeds.
    lines += [OPTIONS]
    lines += ["xstage vdd 0 vinp vinn clk vrefp vrefn vcm vcmi ibias trim4 trim3 trim2 trim1 trim0 test1 test0",
              "+ o1p o1n d1h d1l stage1_fixture"]
    return lines, plan


def control(plan, name, before=()):
    """One transient over the plan, writing the residue to name.txt."""
    stop = read_time(len(plan.conversions) - 1, plan.ramp) + 1e-9
    return [*before, "save v(o1p) v(o1n)", f"tran 0.2n {stop:.6g} 0 2n" + " uic" * bool(plan.ramp),
            f"wrdata {name}.txt v(o1p) v(o1n)"]


def run(folder, name, text):
    """Run a stage-1 deck, and once more at trtol 7 if it stops on a timestep too small.

    At ss_cold the supply ramp meets an event near 0.6 V that stops some
    runs at trtol 10 (one seed of mdac1_range, and mdac1_memory with no
    mismatch); trtol 7 passed both. The second run is said in the log."""
    if OPTIONS not in text:
        raise bench.BenchError(f"{name}: the deck carries no stage-1 options")
    try:
        return bench.run(folder, name, text)
    except bench.BenchError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"{name}: timestep too small at trtol 10, run again at trtol 7")
        return bench.run(folder, name, text.replace(OPTIONS, FALLBACK))


def residues(path, plan, numbers=None):
    """Residue of the numbered conversions of the plan, or of all after the warm-up, in V."""
    table = spicedata.read_table(path, ["o1p", "o1n"])
    numbers = range(plan.warm_up, len(plan.conversions)) if numbers is None else numbers
    times = [read_time(n, plan.ramp) for n in numbers]
    return [spicedata.value_at(table["o1p"], time) - spicedata.value_at(table["o1n"], time) for time in times]


def deck(env, title, lines, control_lines):
    include = FIXTURE
    text = bench.deck(title, env, lines, control_lines, wrappers=include)
    fixture = bench.ROOT / "benches" / "stage1_fixture.spice"
    return text.replace(".control", f'.include "{fixture}"\n.control', 1)


# ------------------------------------------------------------------------------
# Jump at each trim word in one session
# ------------------------------------------------------------------------------
TRIM_BITS = 5


def _word_check(word):
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < trim.WORDS:
        raise ValueError(f"trim word {word!r} lies outside 0 to {trim.WORDS - 1}")


def trim_pins(word):
    """Trim pins that follow the supply through a gain of 0 or 1 for each bit."""
    _word_check(word)
    lines = ["* Trim pins follow the supply, each bit a gain of 0 or 1 that the session alters"]
    for bit in range(TRIM_BITS):
        lines += [f"etrim{bit}_source trim{bit}_board 0 vdd_source 0 {word >> bit & 1}", f"rtrim{bit} trim{bit}_board trim{bit} 1k"]
    return lines


def alter_trim(word):
    _word_check(word)
    return [f"alter etrim{bit}_source gain = {word >> bit & 1}" for bit in range(TRIM_BITS)]


class JumpReader:
    """J - 1 at each trim word asked, read in one interactive ngspice session.

    The input stays at one level and TEST forces D = 0 and D = +1 in turn,
    so each word costs the two conversions that follow its own change of
    the trim pins. The run stops at each change and after each pair, and
    it holds room for trim.MOST_VISITS words."""

    def __init__(self, env, name, level, start=trim.START, before=(), options=OPTIONS, words=trim.MOST_VISITS):
        self.folder = Path(env["dir"])
        self.name = name
        conversions = [Conversion(level, start, test) for _ in range(words) for test in trim.TESTS]
        lines, self.plan = body(conversions, altered_trim=True)
        self.stop = read_time(len(self.plan.conversions) - 1, self.plan.ramp) + 1e-9
        text = deck(env, f"{name}, trim words altered in one session", lines, [*before, "save v(o1p) v(o1n)"])
        if OPTIONS not in text:
            raise bench.BenchError(f"{name}: the deck carries no stage-1 options")
        self.text = text.replace(OPTIONS, options)
        self.word = start
        self.pairs = 0
        self.started = False
        self.session = None

    def __enter__(self):
        self.session = bench.Session(self.folder, self.name, self.text)
        return self

    def __exit__(self, *failure):
        self.session.close()

    def _run_to(self, time):
        self.session.command(f"stop when time = {time:.9g}")
        if self.started:
            self.session.command("resume")
        else:
            self.session.command(f"tran 0.2n {self.stop:.6g} 0 2n" + " uic" * bool(self.plan.ramp))
            self.started = True

    def read(self, word):
        _word_check(word)
        first = self.plan.warm_up + 2 * self.pairs
        if first + 1 >= len(self.plan.conversions):
            raise bench.BenchError(f"{self.name}: the run holds no more than {self.pairs} words")
        if word != self.word:
            self._run_to(change_time(first, self.plan.ramp))
            for line in alter_trim(word):
                self.session.command(line)
            self.word = word
        self._run_to(read_time(first + 1, self.plan.ramp) + 1e-9)
        self.session.command(f"wrdata {self.name}.txt v(o1p) v(o1n)")
        self.pairs += 1
        zero, plus = residues(self.folder / f"{self.name}.txt", self.plan, (first, first + 1))
        value = stage.trim_jump(zero, plus) - 1
        print(f"{self.name}: word {word:2d} reads J - 1 of {value * 100:+.4f} % (D = 0 {zero:+.5f} V, D = +1 {plus:+.5f} V)",
              flush=True)
        return value


def jump_search(env, name, level, before=()):
    """trim.search on analog readings of J - 1, once more at trtol 7 after a timestep too small."""
    for options in (OPTIONS, FALLBACK):
        try:
            with JumpReader(env, name, level, before=before, options=options) as reader:
                return trim.search(reader.read)
        except bench.BenchError as error:
            if "Timestep too small" not in str(error) or options == FALLBACK:
                raise
            print(f"{name}: timestep too small at trtol 10, search again at trtol 7", flush=True)
