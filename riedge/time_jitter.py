"""Random jitter of the locked loop from seeded time-domain runs of the sign-driven loop, an
estimate from simulated sensitivities and device noise like the linear one."""

import json
import math
import pathlib

import numpy as np

from riedge import model, noise

REF_HZ = 100e6
T_REF = 1 / REF_HZ
BAND_LOW = 10e3
BAND_HIGH = 50e6
CYCLES = 1 << 20
SEGMENT = 1 << 16              # 1.5 kHz bins, so 10 kHz is the seventh bin
CHUNK = 1 << 12
SETTLE = 1 << 14               # 164 us, over a hundred times the fine gear's integral time
SEEDS = (1, 2)
RAISED = 2.0                   # ring noise power, +3 dB
SLIP = T_REF / 4
KP_SHIFTS = range(6, 11)       # Kp 7/16 LSB down to 1/64 LSB
MANTISSAS = range(4)
REFERENCE_CORNER = 100.0       # the reference's 1/f^2 part leaks below 100 Hz to stay bounded


class TimeJitterError(RuntimeError):
    pass


# FILTER
def filter_step(early, integral, dither, kp, ki):
    """One clock of model.LoopFilter in tracking, for arrays of lanes in integral units.
    Returns the new integral, dither accumulator and fine code."""
    room = np.where(early, model.TOP - integral, integral)
    move = (np.minimum(kp, room) * ki + kp - 1) // kp
    integral = np.where(early, integral + move, integral - move)
    out = np.where(early, np.minimum(integral + kp, model.TOP), np.maximum(integral - kp, 0))
    dither_sum = dither + (out & model.FRACTION_MASK)
    code = ((out >> model.FRACTION_BITS) + (dither_sum >> model.FRACTION_BITS)) & 0xFF
    return integral, dither_sum & model.FRACTION_MASK, code


# NOISE SOURCES
class FlickerBank:
    """model.FlickerSource for several seeds at once, with h = 1: the same bank of first-order
    processes, made a block at a time through the same impulse response."""

    def __init__(self, rngs):
        self.rngs = rngs
        self.sources = [model.FlickerSource(1.0, rng, sample_period=T_REF) for rng in rngs]
        first = self.sources[0]
        self.response = first.response
        self.decay = first.decay
        self.drive = first.drive
        self.state = np.stack([source.state for source in self.sources], axis=1)    # (poles, seeds)

    def draw(self, count):
        """count samples for every seed, (count, seeds)."""
        block = model.FlickerSource.BLOCK
        if count % block:
            raise TimeJitterError(f"flicker is drawn in whole blocks of {block}")
        poles = len(self.drive)
        out = np.empty((count, len(self.rngs)))
        kicks = np.stack([rng.standard_normal((poles, count)) for rng in self.rngs], axis=1)
        kicks *= self.drive[:, None, None]
        for start in range(0, count, block):
            part = np.einsum("pij,psj->psi", self.response, kicks[:, :, start:start + block])
            part += self.decay[:, None, :] * self.state[:, :, None]
            self.state = part[:, :, -1].copy()
            out[start:start + block] = part.sum(axis=0).T
        return out


class Reference:
    """Reference edge error (s) with the assumed phase noise of noise.reference_l: a leaky random
    walk for the 1/f^2 part and a white floor. A random walk of step variance s^2 has the
    one-sided timing density s^2 / (2 pi^2 f^2 T), and white samples of variance v the
    density 2 v T."""

    def __init__(self, rngs):
        self.rngs = rngs
        at_10k = 2 * 10 ** (noise.REF_NOISE_10K / 10) * (T_REF / (2 * math.pi)) ** 2 * 10e3 ** 2
        floor = 2 * 10 ** (noise.REF_NOISE_FLOOR / 10) * (T_REF / (2 * math.pi)) ** 2
        self.step = math.sqrt(2 * math.pi ** 2 * T_REF * at_10k)
        self.white = math.sqrt(floor / (2 * T_REF))
        self.pole = math.exp(-2 * math.pi * REFERENCE_CORNER * T_REF)
        self.walk = np.zeros(len(rngs))

    def draw(self, count):
        steps = np.stack([rng.standard_normal(count) for rng in self.rngs], axis=1) * self.step
        walk = np.empty_like(steps)
        level = self.walk
        # a first-order recursion, so run it a block at a time through powers of the pole
        block = 256
        powers = self.pole ** np.arange(block + 1)
        lag = np.arange(block)[:, None] - np.arange(block)[None, :]
        response = np.where(lag >= 0, self.pole ** np.maximum(lag, 0), 0.0)
        for start in range(0, count, block):
            stop = min(start + block, count)
            size = stop - start
            walk[start:stop] = response[:size, :size] @ steps[start:stop] + powers[1:size + 1, None] * level
            level = walk[stop - 1]
        self.walk = level.copy()
        white = np.stack([rng.standard_normal(count) for rng in self.rngs], axis=1) * self.white
        return walk + white


# RING NOISE
def ring_terms(ring_noise):
    """White timing walk per reference cycle (s), flicker level h and decision noise (s) from
    the measured ring noise, refusing what is missing or garbled."""
    if not isinstance(ring_noise, dict):
        raise TimeJitterError("no ring noise")
    for key in ("c", "g", "frequency", "lsb", "sampler_sigma"):
        if key not in ring_noise:
            raise TimeJitterError(f"ring noise lacks {key}")
    try:
        c = float(ring_noise["c"])
        g = np.asarray(ring_noise["g"], dtype=float)
        frequency = np.asarray(ring_noise["frequency"], dtype=float)
        lsb = float(ring_noise["lsb"])
        sampler = float(ring_noise["sampler_sigma"])
        divider = float((ring_noise.get("divider_clock") or {}).get("sigma", 0.0))
    except (TypeError, ValueError):
        raise TimeJitterError("ring noise holds a value that is not a number") from None
    if g.ndim != 1 or g.shape != frequency.shape or len(g) < 2:
        raise TimeJitterError("ring noise needs equal arrays g and frequency")
    values = np.concatenate([[c, lsb, sampler, divider], g, frequency])
    if not np.all(np.isfinite(values)):
        raise TimeJitterError("ring noise holds a value that is not finite")
    if not (c > 0 and lsb > 0 and np.all(g > 0) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise TimeJitterError("ring noise must be positive, on a rising frequency grid")
    if sampler < 0 or divider < 0:
        raise TimeJitterError("negative sampler or divider noise")
    terms = noise.edge_model_terms(dict(ring_noise, c=c, g=g, frequency=frequency), T_REF)
    return {"walk": terms["walk_rms_per_ref_cycle_s"], "flicker_h": terms["flicker_h"], "lsb": lsb,
            "decision": math.hypot(sampler, divider)}


# SPECTRUM
def phase_spectrum(samples, rate=REF_HZ, segment=SEGMENT):
    """One-sided density (s^2/Hz) of each column of samples, averaged over whole segments, each
    with its straight line removed and a Hann window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim == 1:
        samples = samples[:, None]
    count = samples.shape[0] // segment
    if count < 1:
        raise TimeJitterError(f"fewer than {segment} samples for the spectrum")
    window = np.hanning(segment)
    total = np.zeros((segment // 2 + 1, samples.shape[1]))
    for index in range(count):
        total += segment_density(samples[index * segment:(index + 1) * segment], window, rate)
    return np.fft.rfftfreq(segment, 1 / rate), total / count


def segment_density(part, window, rate):
    ramp = np.linspace(-1, 1, len(part))[:, None]
    part = part - part.mean(axis=0)
    part = part - ramp * (ramp * part).sum(axis=0) / (ramp ** 2).sum()
    density = np.abs(np.fft.rfft(part * window[:, None], axis=0)) ** 2 / (rate * (window ** 2).sum())
    density[1:-1] *= 2
    return density


def band_rms(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """rms over low to high of a one-sided density on a uniform grid, bin by bin."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise TimeJitterError("the spectrum has no bins in the band")
    step = frequency[1] - frequency[0]
    return np.sqrt(np.sum(np.asarray(density)[inside], axis=0) * step)


# LOOP
def lanes_for(gains, levels, seeds):
    """Every gain at every ring noise level and seed: one lane each."""
    return [dict(gain, level=level, seed=seed) for gain in gains for level in levels for seed in range(len(seeds))]


def run(ring_noise, lanes, seeds=SEEDS, cycles=CYCLES, lock_code=128.3, polarity=1, settle=SETTLE,
        segment=SEGMENT, spectra=False, aperture=0.0):
    """Time-domain loop for every lane, all sharing each seed's noise sequences.

    A lane's phase x is its divider (and lane) edge against an ideal clock. The decision on
    edge k compares x with the reference edge plus the decision noise, the filter clocks it on
    edge k + 1, and the code moves the next interval's x by T_ref lsb a code, so the latency is
    the logic's. A lane whose phase error passes a quarter of the reference period, or whose
    integral stands at a rail at the end of a chunk, has run away, and its figures are infinite.
    With an aperture (s), a decision whose error lies within half of it is a coin toss, as in
    model.EdgeModel."""
    if cycles % segment or cycles < segment or settle % CHUNK or segment % CHUNK:
        raise TimeJitterError("cycles, settle and segment must be whole chunks and segments")
    if not lanes:
        raise TimeJitterError("no lanes to run")
    terms = ring_terms(ring_noise)
    rngs = [np.random.default_rng(seed) for seed in seeds]
    flicker = FlickerBank(rngs)
    reference = Reference(rngs)

    # lanes
    units = [model.gain_units(lane["kp_shift"], lane["ki_shift"], lane["mantissa"]) for lane in lanes]
    kp = np.array([unit[0] for unit in units], dtype=np.int64)
    ki = np.array([unit[1] for unit in units], dtype=np.int64)
    scale = np.sqrt(np.array([lane["level"] for lane in lanes], dtype=float))
    seed_of = np.array([lane["seed"] for lane in lanes])
    if np.any(kp <= 0) or np.any(ki <= 0) or np.any(scale <= 0):
        raise TimeJitterError("every lane needs positive gains and noise level")
    step = T_REF * terms["lsb"]
    whole = int(math.floor(lock_code))
    start = (whole << model.FRACTION_BITS) + int((lock_code - whole) * (1 << model.FRACTION_BITS))
    integral = np.full(len(lanes), start, dtype=np.int64)
    dither = np.zeros(len(lanes), dtype=np.int64)
    code = np.full(len(lanes), whole, dtype=np.int64)
    x = np.zeros(len(lanes))
    runaway = np.zeros(len(lanes), dtype=bool)
    buffer = np.empty((segment, len(lanes)))
    total = None
    filled = 0
    squares = np.zeros(len(lanes))
    for done in range(0, settle + cycles, CHUNK):
        walk = np.stack([rng.standard_normal(CHUNK) for rng in rngs], axis=1) * terms["walk"]
        drift = (walk - T_REF * math.sqrt(terms["flicker_h"]) * flicker.draw(CHUNK))[:, seed_of] * scale
        drift -= step * lock_code
        edge = reference.draw(CHUNK)
        sampled = np.stack([rng.standard_normal(CHUNK) for rng in rngs], axis=1) * terms["decision"]
        seen = (sampled - edge)[:, seed_of] * polarity
        phase = np.empty((CHUNK, len(lanes)))
        if aperture > 0:
            coins = np.stack([rng.integers(2, size=CHUNK) for rng in rngs], axis=1)[:, seed_of].astype(bool)
        for k in range(CHUNK):
            early = x * polarity + seen[k] < 0
            if aperture > 0:
                early = np.where(np.abs(x * polarity + seen[k]) < aperture / 2, coins[k], early)
            x += step * code + drift[k]
            phase[k] = x
            integral, dither, code = filter_step(early, integral, dither, kp, ki)
        error = phase - edge[:, seed_of]
        runaway |= np.any(np.abs(error) > SLIP, axis=0) | (integral <= 0) | (integral >= model.TOP)
        if done < settle:
            continue
        squares += np.sum(error ** 2, axis=0)
        buffer[filled:filled + CHUNK] = phase
        filled += CHUNK
        if filled == segment:
            density = segment_density(buffer, np.hanning(segment), REF_HZ)
            total = density if total is None else total + density
            filled = 0
    frequency = np.fft.rfftfreq(segment, 1 / REF_HZ)
    density = total / (cycles // segment)
    rms = np.where(runaway, np.inf, band_rms(frequency, density))
    sigma = np.where(runaway, np.inf, np.sqrt(squares / cycles))
    result = {"rms_s": rms, "sigma_s": sigma, "runaway": runaway, "lanes": lanes, "terms": terms}
    if spectra:
        result.update(frequency=frequency, density=density)
    return result


def gain_grid(shifts=KP_SHIFTS, mantissas=MANTISSAS):
    """Fine gears on the register grid with Kp/Ki = 128."""
    return [{"kp_shift": shift, "ki_shift": shift, "mantissa": mantissa} for shift in shifts for mantissa in mantissas]


def gain_key(gain):
    return gain["kp_shift"], gain["ki_shift"], gain["mantissa"]


def gain_name(key):
    return f"Kp {noise.gain_text(model.kp_lsb(key[0], key[2]))}, Ki {noise.gain_text(model.ki_lsb(key[1], key[2]))}"


def raised(ring_noise, factor=RAISED):
    """The ring's white and flicker noise multiplied in power by factor."""
    return dict(ring_noise, c=ring_noise["c"] * factor, g=np.asarray(ring_noise["g"], dtype=float) * factor)


def by_gain(result, field="rms_s", seeds=SEEDS):
    """A lane figure over the seeds (root of the mean square) for each gain and level, in ps;
    infinite when any seed ran away."""
    table = {}
    for lane, value in zip(result["lanes"], result[field]):
        table.setdefault((gain_key(lane), lane["level"]), []).append(value)
    if any(len(values) != len(seeds) for values in table.values()):
        raise TimeJitterError("a gain lacks a seed")
    return {key: (math.sqrt(float(np.mean(np.square(values)))) * 1e12 if np.all(np.isfinite(values)) else math.inf)
            for key, values in table.items()}


def best_gain(figures):
    """The gain key with the least figure, given {gain key: ps}; None when every gain ran away.
    Ties go to the larger Kp."""
    finite = {key: value for key, value in figures.items() if math.isfinite(value)}
    if not finite:
        return None
    return min(finite, key=lambda key: (finite[key], -model.kp_lsb(key[0], key[2])))


def linear_bandwidth(ring_noise, key, sigma_ps):
    """Linearised closed-loop bandwidth (Hz) at a gain, with the bang-bang gain taken from an
    rms error at the sampler."""
    loop = dict(noise.register_loop(ring_noise), kp=model.kp_lsb(key[0], key[2]), ki=model.ki_lsb(key[1], key[2]))
    return noise.bandwidth(loop, math.sqrt(2 / math.pi) / (sigma_ps * 1e-12))


def corner_figures(ring_noise, lock_code=128.3, cycles=CYCLES, seeds=SEEDS, gains=None):
    """Time-domain figures of one corner for every gain of the grid and the registers' own, at
    the measured and the raised ring noise."""
    gains = list(gains or gain_grid())
    default = gain_key(model.FINE_GAINS)
    if default not in {gain_key(gain) for gain in gains}:
        gains.append(dict(model.FINE_GAINS))
    result = run(ring_noise, lanes_for(gains, (1.0, RAISED), seeds), seeds=seeds, cycles=cycles,
                 lock_code=lock_code, spectra=True)
    rms, sigma = by_gain(result, "rms_s", seeds), by_gain(result, "sigma_s", seeds)
    split = {level: {key: value for (key, at), value in rms.items() if at == level} for level in (1.0, RAISED)}
    lane = [index for index, item in enumerate(result["lanes"]) if gain_key(item) == default and item["level"] == 1.0]
    return {"measured": split[1.0], "raised": split[RAISED],
            "sigma": {key: value for (key, at), value in sigma.items() if at == 1.0},
            "default": default, "best": best_gain(split[RAISED]), "frequency": result["frequency"],
            "density": result["density"][:, lane].mean(axis=1)}


# RUN FOLDER
def save(path, figures):
    """The gain table of a corner; a gain that ran away is written as null."""
    rows = [{"kp_shift": key[0], "ki_shift": key[1], "mantissa": key[2],
             "measured_ps": figures["measured"][key] if math.isfinite(figures["measured"][key]) else None,
             "raised_ps": figures["raised"][key] if math.isfinite(figures["raised"][key]) else None,
             "sigma_ps": figures["sigma"][key] if math.isfinite(figures["sigma"][key]) else None}
            for key in figures["measured"]]
    frequency, density = log_bins(figures["frequency"], figures["density"])
    pathlib.Path(path).write_text(json.dumps({"gains": rows, "default": list(figures["default"]),
                                              "lane_frequency": frequency.tolist(), "lane_density": density.tolist()},
                                             indent=1))


def log_bins(frequency, density, per_decade=40):
    """A density on a uniform grid averaged into bins even in log frequency, for plots."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    keep = frequency > 0
    edges = 10 ** (np.arange(math.floor(math.log10(frequency[keep][0]) * per_decade),
                             math.ceil(math.log10(frequency[-1]) * per_decade) + 1) / per_decade)
    index = np.digitize(frequency[keep], edges)
    used = np.unique(index)
    return (np.array([np.exp(np.mean(np.log(frequency[keep][index == bin_]))) for bin_ in used]),
            np.array([np.mean(density[keep][index == bin_]) for bin_ in used]))


def lane_spectrum(path):
    """The register gains' lane spectrum at the measured noise, as save wrote it."""
    try:
        saved = json.loads(pathlib.Path(path).read_text())
        frequency = np.asarray(saved["lane_frequency"], dtype=float)
        density = np.asarray(saved["lane_density"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TimeJitterError(f"cannot read the lane spectrum in {path}: {error}") from None
    if frequency.shape != density.shape or len(frequency) < 2 or not np.all(density > 0):
        raise TimeJitterError(f"the lane spectrum in {path} is garbled")
    return frequency, density


def load(path):
    """The gain table of a corner as save wrote it, refusing a missing or garbled file."""
    try:
        rows = json.loads(pathlib.Path(path).read_text())["gains"]
        table = {}
        for row in rows:
            key = (int(row["kp_shift"]), int(row["ki_shift"]), int(row["mantissa"]))
            table[key] = {name: math.inf if row[name] is None else float(row[name])
                          for name in ("measured_ps", "raised_ps", "sigma_ps")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TimeJitterError(f"cannot read the time-domain gain table {path}: {error}") from None
    if not table or any(not value > 0 for row in table.values() for value in row.values()):
        raise TimeJitterError(f"the time-domain gain table {path} is empty or holds a figure that is not positive")
    return table
