#!/usr/bin/env python3
# ==============================================================================
# adc_ramp.py    32-code ramp of the whole converter on transistors
# ==============================================================================
"""Two decks convert sixteen codes each, side by side. The DC operating point
of the whole converter does not converge (latches and capacitor-only nodes),
so each deck starts from a 20 ns supply ramp and converts three warm-up codes
before the judged ones. Codes are read in the middle of each DOUT hold.
DVALID is not waited for; adc_run judges the converter from power-up. The
same 32 inputs then go through the real-number model, whose parameters come
from block runs of the same netlists at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vetra import bench, blocks, codes, converter, model  # noqa: E402

SEGMENTS    = 2
PER_SEGMENT = 16
WARM_UP     = 3             # conversions before the first judged one
RAMP        = 20e-9
# The correction logic runs in Icarus and draws no ngspice current. Its power
# is the flow's estimate at the typical Liberty corner and 10 MHz, printed as
# logic_power_mw by logic_flow in the clean-clone sign-off run of this release.
LOGIC_POWER = 0.039644      # mW


def ramp_codes():
    step = 256 // (SEGMENTS * PER_SEGMENT)
    return [step // 2 + step * i for i in range(SEGMENTS * PER_SEGMENT)]


def main():
    env = bench.environment()
    latency = converter.latency_edges()
    folder = Path(env["dir"])
    wanted = ramp_codes()
    decks, plans = {}, {}
    for segment in range(SEGMENTS):
        chunk = wanted[segment * PER_SEGMENT:(segment + 1) * PER_SEGMENT]
        levels = [codes.centred_inputs(code, 1)[0] for code in chunk]
        plan = converter.Plan([levels[0]] * WARM_UP + levels, [0.6] * (WARM_UP + PER_SEGMENT),
                              start=RAMP + converter.FIRST_EDGE, reset_at=RAMP + converter.FIRST_EDGE + 50e-9, ramp=RAMP)
        place = folder / f"segment{segment}"
        place.mkdir(exist_ok=True)
        text = converter.deck(dict(env, dir=str(place)), plan, latency, f"adc_ramp segment {segment}")
        start = converter.sample_time(plan, WARM_UP)
        end = converter.read_time(plan, len(plan.levels) - 1, latency)
        decks[f"segment{segment}"] = text.replace(".endc", f"meas tran supply_current avg i(vsupply) from={start:.6g} to={end:.6g}\n.endc")
        plans[segment] = plan
    logs = bench.run_all(folder, {f"{name}/ramp": text for name, text in decks.items()}, minutes=38)
    supply = float(env["vdd"])
    results, currents = [], []
    for segment, plan in plans.items():
        results += converter.read_codes(folder / f"segment{segment}" / "outputs.txt", plan, latency, supply, WARM_UP)
        currents.append(-bench.measured(logs[f"segment{segment}/ramp"], "supply_current"))
    print("input_mv  code  ideal")
    for level, code, _ in results:
        print(f"{level * 1e3:8.2f}  {code:4d}  {codes.ideal_code(level):5d}")
    print(f"code_error_lsb = {codes.code_error_lsb([code for _, code, _ in results], [level for level, _, _ in results])}")
    analog = supply * sum(currents) / len(currents) * 1e3
    print(f"analog_power_mw = {analog:.4f}")
    print(f"power_mw = {analog + LOGIC_POWER:.4f}")
    print(f"power_mw adds {LOGIC_POWER} mW for the correction logic, the flow's estimate at the typical corner.")

    # Model on the same inputs
    (folder / "blocks").mkdir(exist_ok=True)
    params, _ = blocks.parameter_files(dict(env, dir=str(folder / "blocks")), folder / "blocks")
    levels = [level for level, _, _ in results]
    found = model.run(params, levels, folder / "model", trim=16)
    print("input_mv  transistors  model")
    for level, (_, code, _), conversion in zip(levels, results, found):
        print(f"{level * 1e3:8.2f}  {code:11d}  {conversion.dout:5d}")
    errors = [abs(conversion.dout - code) for conversion, (_, code, _) in zip(found, results)]
    print(f"model_error_lsb = {max(errors)}")


if __name__ == "__main__":
    bench.entry("adc_ramp", main)
