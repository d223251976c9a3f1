"""Block simulations at one corner, and the model parameters read from them."""

import math

import numpy as np

from model import spice
from model.chain import rectifier_output
from model.level import mean_over_periods
from model.trim import code_bits, sar_search

DECKS = "benches/model"
DEAD_AMPLITUDES_IN_MV = (3.0, 10.0, 20.0)
NOISE_HARMONICS = (1, 3, 5, 7, 9)


def deck(name):
    return f"{DECKS}/{name}.sp"


def value(values, name, deck_name):
    if name not in values or not math.isfinite(values[name]):
        raise spice.SimulationError(f"{deck_name} printed no {name}")
    return values[name]


def crossing(x, y, level):
    """x where y first crosses level, linearly interpolated."""
    above = y > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise spice.SimulationError("the sweep never crosses its threshold")
    i = changes[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def spectrum_at(table, column, frequency):
    frequencies, density = table["frequency"], table[column]
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise spice.SimulationError(f"{column} does not reach {frequency:.3g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(density))))


def band_edges(frequencies, magnitude, reference):
    """Lower and upper -3 dB frequencies around a reference magnitude."""
    target = reference / math.sqrt(2)
    peak = int(np.argmax(magnitude))
    lower = crossing(np.log(frequencies[: peak + 1]), magnitude[: peak + 1], target)
    upper_part = magnitude[peak:]
    if np.all(upper_part > target):
        raise spice.SimulationError("the gain stage's upper -3 dB point lies beyond the AC sweep")
    upper = crossing(np.log(frequencies[peak:]), upper_part, target)
    return math.exp(lower), math.exp(upper)


class Blocks:
    """Runs the block decks in folder, at most two ngspice at once with the chain outside."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.runs = 0

    def run(self, name, params=None, tag=None):
        self.runs += 1
        label = tag or name
        text = spice.compose(deck(name), params or code_bits(32, half=False, cal=False))
        return spice.run(text, label, self.folder)

    def table(self, filename, columns):
        return spice.read_table(self.folder / filename, columns)

    # gain stage

    def gain_stage(self):
        values = self.run("gain", code_bits(32, half=True, cal=False))
        offset = value(values, "a1_offset_v", "gain")
        ac = self.table("gain_ac.txt", ["frequency", "gain_mag"])
        zout = self.table("gain_zout.txt", ["frequency", "zout_mag"])
        noise = self.table("gain_noise.txt", ["frequency", "onoise_spectrum"])
        gain_100k = float(np.interp(math.log(1e5), np.log(ac["frequency"]), ac["gain_mag"]))
        corner, pole = band_edges(ac["frequency"], ac["gain_mag"], gain_100k)
        return {
            "gain_100k": gain_100k,
            "gain_100k_db": 20 * math.log10(gain_100k),
            "gain_corner_hz": corner,
            "gain_pole_hz": pole,
            "a1_offset_mv": offset * 1e3,
            "a1_zout_100k_ohm": float(np.interp(math.log(1e5), np.log(zout["frequency"]), zout["zout_mag"])),
            "gout_noise_100k_nv_rthz": spectrum_at(noise, "onoise_spectrum", 1e5) * 1e9,
        }, noise

    # rectifier

    def rectifier_trim(self):
        def sign_at(code):
            values = self.run("rect_trial", code_bits(code, half=True, cal=True), f"rect_trial_{code}")
            return value(values, "sign_v", "rect_trial") > self.vdd / 2

        code = sar_search(sign_at)
        neighbour = code + 1 if code < 63 else code - 1
        # the neighbour first, so that rect_noise.txt is left at the trimmed code
        neighbour_offset, _, _ = self.rectifier_loop(neighbour, "rect_dc_neighbour")
        offset, negative_gain, resistance = self.rectifier_loop(code, "rect_dc")
        noise = self.table("rect_noise.txt", ["frequency", "onoise_spectrum"])
        return {
            "rect_code": code,
            "rect_offset_mv": offset * 1e3,
            "rect_step_mv": (neighbour_offset - offset) / (neighbour - code) * 1e3,
            "rect_gain_neg": negative_gain,
            "pair_resistance_ohm": resistance,
        }, noise

    def rectifier_loop(self, code, tag):
        """A2's offset and the negative half's gain in the closed loop, and the pair's resistance."""
        values = self.run("rect_dc", code_bits(code, half=False, cal=False), tag)
        out_5, in_5 = value(values, "out_5mv", tag), value(values, "in_5mv", tag)
        out_40, in_40 = value(values, "out_40mv", tag), value(values, "in_40mv", tag)
        current = value(values, "pair_current_a", tag)

        # OUT - VREF = g (VREF - GOUT) + (1 + g) Vos while MF conducts
        negative_gain = (out_40 - out_5) / (in_40 - in_5)
        offset = (out_5 - negative_gain * in_5) / (1 + negative_gain)
        return offset, negative_gain, 0.04 / abs(current)

    def dead_area_runs(self, params):
        """Tone runs of the rectifier: 100 kHz at three amplitudes, and 500 kHz at 10 mV."""
        cases = [(amplitude, 1e5) for amplitude in DEAD_AMPLITUDES_IN_MV] + [(10.0, 5e5)]
        jobs = []
        for amplitude, frequency in cases:
            gout_amplitude = params["gain_100k"] * amplitude * 1e-3
            period = 1 / frequency
            settings = code_bits(params["rect_code"], half=False, cal=False)
            settings.update(amp=gout_amplitude, freq=frequency, tmax=period / 500,
                            tstop=20e-6 + 12 * period)
            tag = f"rect_tran_{amplitude:g}mv_{frequency / 1e3:g}k"
            text = spice.compose(deck("rect_tran"), settings).replace(
                "rect_tran.txt", f"{tag}.txt")
            jobs.append((tag, text, gout_amplitude, frequency))
        return jobs

    def dead_area(self, params, tag, gout_amplitude, frequency):
        """Area lost at each negative crossing against the rectifier's own equations."""
        record = self.table(f"{tag}.txt", ["time", "v(gout)", "v(out)", "v(level)", "v(vref)"])
        times = record["time"]
        periods = 10
        start = times[-1] - periods / frequency
        simulated = mean_over_periods(times, record["v(out)"], frequency, start, periods,
                                      reference=record["v(vref)"])

        grid = start + np.arange(periods * 2000) / (2000 * frequency)
        gout = np.interp(grid, times, record["v(gout)"] - record["v(vref)"])
        level = np.interp(grid, times, record["v(level)"] - record["v(vref)"])
        share = params["filter_resistance_ohm"] / (
            params["filter_resistance_ohm"] + params["pair_resistance_ohm"])
        negative_gain = params["rect_gain_neg"]
        active = -negative_gain * gout + (1 + negative_gain) * params["rect_offset_mv"] * 1e-3
        passive = share * gout + (1 - share) * level
        ideal = np.maximum(active, passive).mean()
        measured_amplitude = (gout.max() - gout.min()) / 2
        return (ideal - simulated) / frequency, measured_amplitude

    # comparator

    def comparator(self):
        def sign_at(code):
            values = self.run("comp_trial", code_bits(code, half=True, cal=True), f"comp_trial_{code}")
            return value(values, "sign_v", "comp_trial") > self.vdd / 2

        code = sar_search(sign_at)
        trips = {}
        for tag, trial in (("final", code), ("31", 31), ("32", 32)):
            values = self.run("comp_dc", code_bits(trial, half=False, cal=False), f"comp_dc_{tag}")
            threshold = value(values, "thr_v", "comp_dc")
            sweep = spice.read_table(self.folder / "comp_sweep.txt", ["v-sweep", "v(cmp)"])
            trips[tag] = crossing(sweep["v-sweep"], sweep["v(cmp)"], self.vdd / 2) - threshold

        settings = code_bits(code, half=False, cal=False)
        settings["trip"] = trips["final"] + 0.4 + 6.3662 * 6e-3
        self.run("comp_noise", settings)
        noise = self.table("comp_noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        gain = noise["onoise_spectrum"][0] / noise["inoise_spectrum"][0]
        output_rms = math.sqrt(np.trapezoid(noise["onoise_spectrum"] ** 2, noise["frequency"]))
        return {
            "comp_code": code,
            "comp_offset_mv": float(trips["final"]) * 1e3,
            "comp_step_mv": (trips["32"] - trips["31"]) * 1e3,
            "comp_first_stage_gain": gain,
            "comp_noise_uv": output_rms / gain * 1e6,
        }

    # filter and ladder

    def passives(self):
        values = self.run("passives")
        resistance = 0.1 / abs(value(values, "rf_current_a", "passives"))
        ac = self.table("filter_ac.txt", ["frequency", "filter_mag"])
        corner = math.exp(crossing(np.log(ac["frequency"]), ac["filter_mag"],
                                   ac["filter_mag"][0] / math.sqrt(2)))
        tau = 1 / (2 * math.pi * corner)
        vth = 6.3662 * 6e-3
        return {
            "filter_resistance_ohm": resistance,
            "filter_tau_us": tau * 1e6,
            "filter_cap_pf": tau / resistance * 1e12,
            "filter_noise_uv": value(values, "onoise_total", "passives") * 1e6,
            "ladder_deassert_mv": value(values, "thr_high_v", "passives") * 1e3,
            "ladder_assert_mv": value(values, "thr_low_v", "passives") * 1e3,
            "ladder_deassert_ratio": value(values, "thr_high_v", "passives") / vth,
            "ladder_assert_ratio": value(values, "thr_low_v", "passives") / vth,
        }


def level_noise(params, gout_noise, rect_noise, frequency=1e5):
    """LEVEL noise in V rms, an estimate from .noise (ngspice's devices are silent in transient).

    Against a strong tone the rectifier multiplies GOUT by the sign of the tone, which folds
    GOUT's noise at the odd harmonics down to DC with weights 8 / (pi k)^2. A2's own noise at
    OUT reaches LEVEL only in the active half, about half the time. Rf's noise is the filter's
    own .noise total.
    """
    tau = params["filter_tau_us"] * 1e-6
    folded = sum(
        8 / (math.pi * k) ** 2 * spectrum_at(gout_noise, "onoise_spectrum", k * frequency) ** 2
        for k in NOISE_HARMONICS
    )
    from_gain = folded / (4 * tau)

    f = rect_noise["frequency"]
    filter_power = 1 / (1 + (2 * math.pi * f * tau) ** 2)
    from_rectifier = 0.5 * np.trapezoid(rect_noise["onoise_spectrum"] ** 2 * filter_power, f)

    filter_part = (params["filter_noise_uv"] * 1e-6) ** 2
    return math.sqrt(from_gain + from_rectifier + filter_part), math.sqrt(from_gain), math.sqrt(from_rectifier)
