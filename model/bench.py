#!/usr/bin/env python3
"""Noosig model bench: block parameters at one corner, the chain at 10 mV, and the model."""

import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402
from model.blocks import DEAD_AMPLITUDES_IN_MV, Blocks, level_noise  # noqa: E402
from model.chain import model_level, ripple  # noqa: E402
from model.level import mean_over_periods  # noqa: E402

AMPLITUDE = 10e-3
FREQUENCY = 1e5
WINDOW_START = 0.9e-3
WINDOW_PERIODS = 10


def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def chain_level(folder):
    """LEVEL - VREF of the transistor chain over ten periods, and the codes the logic chose."""
    columns = ["time", "v(level)", "v(vref)", "v(ready)"]
    columns += [f"v(xip.rcode{bit})" for bit in range(6)] + [f"v(xip.ccode{bit})" for bit in range(6)]
    record = spice.read_table(folder / "chain.txt", columns)
    times = record["time"]
    vdd = record["v(ready)"].max()
    if vdd < 1.0 or times[record["v(ready)"] > vdd / 2][0] > WINDOW_START - 50e-6:
        raise spice.SimulationError("READY did not rise 50 us before the level window")
    level = mean_over_periods(times, record["v(level)"], FREQUENCY, WINDOW_START, WINDOW_PERIODS,
                              reference=record["v(vref)"])

    def code(prefix):
        return sum(1 << bit for bit in range(6) if record[f"v(xip.{prefix}{bit})"][-1] > vdd / 2)

    return level, code("rcode"), code("ccode")


def flatten(params):
    flat = {}
    for name, number in params.items():
        if isinstance(number, list):
            continue
        flat[name] = number
    for amplitude, area in zip(DEAD_AMPLITUDES_IN_MV, params["dead_areas_nvs"]):
        flat[f"dead_area_{amplitude:g}mv_nvs"] = area
    return flat


def main():
    folder, vdd = environment()
    blocks = Blocks(folder, vdd)

    # the chain runs beside the block decks, so at most two ngspice run at once
    chain = spice.start(spice.compose("benches/model/chain.sp"), "chain", folder)
    try:
        params = {}
        params.update(blocks.passives())
        gain, gout_noise = blocks.gain_stage()
        params.update(gain)
        rectifier, rect_noise = blocks.rectifier_trim()
        params.update(rectifier)

        areas, amplitudes = [], []
        for tag, text, gout_amplitude, frequency in blocks.dead_area_runs(params):
            spice.run(text, tag, folder)
            area, measured = blocks.dead_area(params, tag, gout_amplitude, frequency)
            if frequency == FREQUENCY:
                areas.append(area * 1e9)
                amplitudes.append(measured * 1e3)
            else:
                params["dead_area_500k_nvs"] = area * 1e9
        params["dead_amplitudes_mv"] = amplitudes
        params["dead_areas_nvs"] = areas
        params["dead_area_100k_nvs"] = areas[DEAD_AMPLITUDES_IN_MV.index(10.0)]

        params.update(blocks.comparator())
        total, from_gain, from_rectifier = level_noise(params, gout_noise, rect_noise)
        params["level_noise_uv"] = total * 1e6
        params["level_noise_gain_uv"] = from_gain * 1e6
        params["level_noise_rect_uv"] = from_rectifier * 1e6
        params["ripple_10mv_uv"] = ripple(params, AMPLITUDE, FREQUENCY) * 1e6
        params["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    except BaseException:
        chain[0].kill()
        chain[0].wait()
        raise

    spice.finish(*chain)
    transistor, rect_code, comp_code = chain_level(folder)
    model = model_level(params, AMPLITUDE, FREQUENCY, WINDOW_PERIODS)

    params["chain_rect_code"] = rect_code
    params["chain_comp_code"] = comp_code
    params["chain_level_10mv_mv"] = transistor * 1e3
    params["model_level_10mv_mv"] = model * 1e3
    params["level_10mv_diff_db"] = 20 * math.log10(model / transistor)
    (folder / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")

    for name, number in flatten(params).items():
        if isinstance(number, (int, float)):
            print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as fault:
        print(f"model bench failed: {fault}", file=sys.stderr)
        sys.exit(1)
