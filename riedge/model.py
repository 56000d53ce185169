"""Edge-by-edge time model of the loop: ring, divider, sampler and reference."""

import collections
import functools
import math

import numpy as np

REF_PERIOD = 10e-9
BANDS = 32
FINE_CODES = 256
FINE_CENTRE = 128
RATIOS = (6, 7, 8)


class ModelError(ValueError):
    pass


# LOOP FILTER
FRACTION_BITS = 20
FRACTION_MASK = (1 << FRACTION_BITS) - 1
SHOWN_FRACTION_BITS = 12            # the logic's integral port, 8.12
PRESET_SHIFT = FRACTION_BITS - 8    # a preset's fraction byte
TOP = 255 << FRACTION_BITS
KP_UNITS = 16 << FRACTION_BITS      # Kp = 16 >> kp_shift
KI_UNITS = (1 << FRACTION_BITS) // 8  # Ki = (1/8) >> ki_shift
SHIFT_MAX = 15

# register defaults of the fine gear: Kp 1/8, Ki 1/1024
FINE_GAINS = {"kp_shift": 7, "ki_shift": 7, "mantissa": 0}


def gain_units(kp_shift, ki_shift, mantissa=0):
    """Kp and Ki in integral units. The mantissa scales both by (4 + mantissa)/4, and a Ki
    above Kp is cut to Kp."""
    return _gain_units(kp_shift, ki_shift, mantissa, KP_UNITS, KI_UNITS)


# the units are passed in so that a test that patches them is not served a stale entry
@functools.lru_cache(maxsize=None)
def _gain_units(kp_shift, ki_shift, mantissa, kp_units, ki_units):
    kp = (kp_units * (4 + mantissa) // 4) >> kp_shift
    ki = (ki_units * (4 + mantissa) // 4) >> ki_shift
    return kp, min(ki, kp)


class LoopFilter:
    """Bit-exact mirror of rtl/loop_filter.sv, clocked once a reference edge."""

    def __init__(self):
        self.integral = 128 << FRACTION_BITS
        self.dither = 0
        self.fine_code = FINE_CENTRE

    def clock(self, early, run=True, hold=False, kp_shift=7, ki_shift=7, mantissa=0, load=False,
              preset_int=0, preset_frac=0):
        kp, ki = gain_units(kp_shift, ki_shift, mantissa)

        # the integral takes Ki/Kp of the proportional kick that fits the range, rounded away from zero
        room = TOP - self.integral if early else self.integral
        move = -(-min(kp, room) * ki // kp)
        if early:
            integral = self.integral + move
            out = min(integral + kp, TOP)
        else:
            integral = self.integral - move
            out = max(integral - kp, 0)
        if load:
            preset = min((preset_int << FRACTION_BITS) | (preset_frac << PRESET_SHIFT), TOP)
            self.fine_code = preset >> FRACTION_BITS
            self.integral, self.dither = preset, 0
        elif not run:
            self.fine_code = self.integral >> FRACTION_BITS
        elif hold:
            hold_sum = self.dither + (self.integral & FRACTION_MASK)
            self.fine_code = ((self.integral >> FRACTION_BITS) + (hold_sum >> FRACTION_BITS)) & 0xFF
            self.dither = hold_sum & FRACTION_MASK
        else:
            dither_sum = self.dither + (out & FRACTION_MASK)
            self.fine_code = ((out >> FRACTION_BITS) + (dither_sum >> FRACTION_BITS)) & 0xFF
            self.integral, self.dither = integral, dither_sum & FRACTION_MASK
        return self.fine_code

    @property
    def value(self):
        return self.integral / (1 << FRACTION_BITS)

    @property
    def shown(self):
        """The integral as the logic's integral port shows it."""
        return self.integral >> (FRACTION_BITS - SHOWN_FRACTION_BITS)

    @property
    def at_rail(self):
        return self.integral in (0, TOP)


def kp_lsb(kp_shift, mantissa=0):
    return gain_units(kp_shift, 0, mantissa)[0] / (1 << FRACTION_BITS)


def fine_reach_lsb_per_s(ref_period=REF_PERIOD):
    """Fastest frequency ramp the fine gear's integral can follow, Ki LSB a reference cycle."""
    return ki_lsb(FINE_GAINS["ki_shift"], FINE_GAINS["mantissa"]) / ref_period


def ki_lsb(ki_shift, mantissa=0):
    return gain_units(0, ki_shift, mantissa)[1] / (1 << FRACTION_BITS)


# RING NOISE
def ring_noise_from_dbc(white_dbc, flicker_dbc, offset_hz, carrier_hz):
    """Time-domain ring noise from the single-sideband phase noise of each part at one offset.

    White FM gives L = f0^2 c / df^2, so the time error grows with variance c*tau.
    Flicker FM gives L = f0^2 h / (2 df^3) for a fractional-frequency PSD of h/f."""
    white = 10 ** (white_dbc / 10) if white_dbc is not None else 0.0
    flicker = 10 ** (flicker_dbc / 10) if flicker_dbc is not None else 0.0
    return {"white_c_s": white * offset_hz ** 2 / carrier_hz ** 2,
            "flicker_h": 2 * flicker * offset_hz ** 3 / carrier_hz ** 2}


class NormalStream:
    """Standard normal samples drawn from the generator in blocks."""

    BLOCK = 4096

    def __init__(self, rng):
        self.rng = rng
        self.block = []

    def next(self):
        if not self.block:
            self.block = self.rng.standard_normal(self.BLOCK).tolist()
        return self.block.pop()


class FlickerSource:
    """Fractional-frequency noise with a one-sided PSD of h/f, one sample a reference cycle.

    A bank of first-order processes with corners spread evenly in log frequency sums to 1/f
    between its lowest and highest corner: with D corners per unit of ln f, each of variance
    s^2, the PSD is s^2 D / f, so s^2 = h ln(r) for a corner spacing r. Samples are made
    BLOCK at a time through each process's impulse response."""

    PER_DECADE = 3
    BLOCK = 64

    def __init__(self, h, rng, sample_period=REF_PERIOD, f_low=100.0, f_high=10e6):
        self.rng = rng
        count = int(round(math.log10(f_high / f_low) * self.PER_DECADE)) + 1
        corners = np.logspace(math.log10(f_low), math.log10(f_high), count)
        spacing = 10 ** (1 / self.PER_DECADE)
        self.pole = np.exp(-2 * math.pi * corners * sample_period)
        self.sigma = math.sqrt(h * math.log(spacing)) if h > 0 else 0.0
        self.drive = self.sigma * np.sqrt(1 - self.pole ** 2)
        self.state = self.sigma * rng.standard_normal(count)
        lag = np.arange(self.BLOCK)[:, None] - np.arange(self.BLOCK)[None, :]
        self.response = np.where(lag >= 0, self.pole[:, None, None] ** np.maximum(lag, 0), 0.0)
        self.decay = self.pole[:, None] ** np.arange(1, self.BLOCK + 1)[None, :]
        self.samples = []

    def next(self):
        if self.sigma == 0.0:
            return 0.0
        if not self.samples:
            kicks = self.drive[:, None] * self.rng.standard_normal((len(self.pole), self.BLOCK))
            block = np.einsum("pij,pj->pi", self.response, kicks) + self.decay * self.state[:, None]
            self.state = block[:, -1].copy()
            self.samples = block.sum(axis=0)[::-1].tolist()
        return self.samples.pop()


# OSCILLATOR
class CodeTable:
    """Ring frequency against fine code at one band, interpolated in period."""

    def __init__(self, codes, frequencies):
        codes = np.asarray(codes, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if codes.ndim != 1 or codes.shape != frequencies.shape or len(codes) < 2:
            raise ModelError("f_code_hz needs two equal arrays of at least two points")
        if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(frequencies)):
            raise ModelError("f_code_hz holds a value that is not a number")
        if np.any(np.diff(codes) <= 0):
            raise ModelError("f_code_hz codes must rise")
        if np.any(frequencies <= 0) or np.any(np.diff(frequencies) >= 0):
            raise ModelError("f_code_hz frequencies must fall as the fine code rises")
        self.codes = codes
        self.periods = 1 / frequencies

    def frequency(self, band, fine):
        codes, periods = self.codes, self.periods
        if fine <= codes[0]:
            slope = (periods[1] - periods[0]) / (codes[1] - codes[0])
            return 1 / (periods[0] + slope * (fine - codes[0]))
        if fine >= codes[-1]:
            slope = (periods[-1] - periods[-2]) / (codes[-1] - codes[-2])
            return 1 / (periods[-1] + slope * (fine - codes[-1]))
        return 1 / np.interp(fine, codes, periods)

    def lsb(self):
        """Relative frequency step per fine code over the table."""
        f_first, f_last = 1 / self.periods[0], 1 / self.periods[-1]
        return (f_first - f_last) / (self.codes[-1] - self.codes[0]) / math.sqrt(f_first * f_last)


class BandTable:
    """Ring frequency at every band and fine code, at one supply and temperature.

    The period grows linearly with fine code at the same rate in every band, because the
    fine pieces add the same capacitance to every node, and the band sets its own period at
    the centre code. Supply and temperature scale the frequency by their sensitivities."""

    def __init__(self, band_hz, period_per_lsb_s, vdd_fit, temp_fit, per_volt=0.0, per_degree=0.0):
        band_hz = np.asarray(band_hz, dtype=float)
        if band_hz.shape != (BANDS,) or np.any(~np.isfinite(band_hz)) or np.any(band_hz <= 0):
            raise ModelError(f"band table needs {BANDS} positive frequencies")
        if not period_per_lsb_s > 0:
            raise ModelError("the ring period must grow with fine code")
        self.period_centre = 1 / band_hz
        self.period_per_lsb = period_per_lsb_s
        self.vdd_fit, self.temp_fit = vdd_fit, temp_fit
        self.per_volt, self.per_degree = per_volt, per_degree
        self.vdd, self.temp = vdd_fit, temp_fit

    def frequency(self, band, fine):
        period = self.period_centre[band] + self.period_per_lsb * (fine - FINE_CENTRE)
        drift = 1 + self.per_volt * (self.vdd - self.vdd_fit) + self.per_degree * (self.temp - self.temp_fit)
        return drift / period

    def monotonic(self):
        """Bands in which the frequency at the centre code fails to fall below the band before."""
        return [band for band in range(1, BANDS) if self.period_centre[band] <= self.period_centre[band - 1]]


# RING, DIVIDER AND SAMPLER
class EdgeModel:
    """The ring's phase, advanced one reference interval at a time, and what it drives.

    Phase is counted in ring cycles. The divider counts ring edges from the first one after
    its release (its origin): it rises when the phase passes origin + first + m*ratio and
    falls high cycles later, each edge delayed by its measured delay. The sampler sees the
    divider's level at the reference edge plus its offset, and a divider edge inside its
    aperture gives a random decision."""

    def __init__(self, divider_delay_s, sampler_offset_s, sampler_aperture_s, rng,
                 ring_noise=None, ref_jitter_s=0.0, divider_cycles=None):
        noise = ring_noise or {}
        unknown = set(noise) - {"white_c_s", "flicker_h"}
        if unknown:
            raise ModelError(f"unknown ring noise terms {sorted(unknown)}")
        self.white_c = float(noise.get("white_c_s", 0.0))
        self.flicker = FlickerSource(float(noise.get("flicker_h", 0.0)), rng)
        self.normal = NormalStream(rng)
        self.flicker_now = 0.0
        self.since_flicker = REF_PERIOD
        if self.white_c < 0 or ref_jitter_s < 0 or sampler_aperture_s < 0 or divider_delay_s < 0:
            raise ModelError("noise, aperture and delay must not be negative")
        self.rng = rng
        self.delay = divider_delay_s
        self.offset = sampler_offset_s
        self.aperture = sampler_aperture_s
        self.ref_jitter = ref_jitter_s
        self.divider_cycles = {int(ratio): tuple(cycles) for ratio, cycles in (divider_cycles or {}).items()}
        self.segments = collections.deque([(0.0, 0.0, 0.0, 0.0)], maxlen=6)   # (t_start, t_stop, phase_start, phase_stop)
        self.phase = 0.0
        self.origin = 0.0
        self.time = 0.0
        self.ratio = 8
        self.divider_running = False
        self.ring_running = False

    def thresholds(self):
        """Ring edges from release to the first rising edge, and ring edges spent high."""
        return self.divider_cycles.get(self.ratio, (self.ratio // 2, self.ratio // 2))

    def level_at_phase(self, phase):
        count = phase - self.origin
        first, high = self.thresholds()
        if not self.divider_running or count < first:
            return 0
        return int((count - first) % self.ratio < high)

    def start(self, time):
        """Place the model at time with no history, as at a reset."""
        self.time = time
        self.segments = collections.deque([(time, time, self.phase, self.phase)], maxlen=6)

    def release(self):
        """Divider leaves reset at the present time and counts from the next ring edge."""
        self.origin = float(math.ceil(self.phase))
        self.divider_running = True

    def hold_reset(self):
        self.divider_running = False

    def advance(self, t_stop, frequency):
        """Ring runs at frequency until t_stop. Returns the divider edges (time, level) it makes."""
        t_start = self.time
        span = t_stop - t_start
        if span < 0:
            raise ModelError("time ran backwards")
        start = self.phase
        # one flicker sample a reference period, however the period is split
        self.since_flicker += span
        if self.since_flicker >= 0.9 * REF_PERIOD:
            self.flicker_now = self.flicker.next()
            self.since_flicker = 0.0
        if self.ring_running and frequency > 0 and span > 0:
            drift = frequency * span * (1 + self.flicker_now)
            wander = frequency * math.sqrt(self.white_c * span) * self.normal.next() if self.white_c else 0.0
            self.phase = start + max(drift + wander, 0.0)
        self.time = t_stop
        self.segments.append((t_start, t_stop, start, self.phase))
        return self.edges_between(t_start, t_stop, start, self.phase)

    def edges_between(self, t_start, t_stop, phase_start, phase_stop):
        if not self.divider_running or phase_stop <= phase_start:
            return []
        first, high = self.thresholds()
        ratio = self.ratio
        span = phase_stop - phase_start
        edges = []
        for offset, level in ((first, 1), (first + high, 0)):
            base = self.origin + offset
            m = max(0, math.floor((phase_start - base) / ratio))
            crossing = base + m * ratio
            while crossing <= phase_stop:
                if crossing > phase_start:
                    edges.append((t_start + (crossing - phase_start) / span * (t_stop - t_start) + self.delay, level))
                m += 1
                crossing = base + m * ratio
        if len(edges) > 1:
            edges.sort()
        return edges

    def _segment(self, time):
        for segment in reversed(self.segments):
            if segment[0] <= time <= segment[1]:
                return segment
        raise ModelError(f"no ring segment holds {time:.4e} s")

    def phase_at(self, time):
        t_start, t_stop, p_start, p_stop = self._segment(time)
        if t_stop == t_start:
            return p_start
        return p_start + (p_stop - p_start) * (time - t_start) / (t_stop - t_start)

    def rate_at(self, time):
        t_start, t_stop, p_start, p_stop = self._segment(time)
        return (p_stop - p_start) / (t_stop - t_start) if t_stop > t_start else 0.0

    def decide(self, ref_time):
        """Sampler decision on the reference edge at ref_time: 1 when the divider is high (early)."""
        instant = ref_time + self.offset - self.delay
        t_start, t_stop, p_start, p_stop = self._segment(instant)
        if t_stop == t_start:
            phase, rate = p_start, 0.0
        else:
            phase = p_start + (p_stop - p_start) * (instant - t_start) / (t_stop - t_start)
            rate = (p_stop - p_start) / (t_stop - t_start)
        first, high = self.thresholds()
        ratio = self.ratio
        count = phase - self.origin
        level = 0 if not self.divider_running or count < first else int((count - first) % ratio < high)
        if self.aperture > 0 and self.divider_running and rate > 0:
            distance = min(abs(((count - first + ratio / 2) % ratio) - ratio / 2),
                           abs(((count - (first + high) + ratio / 2) % ratio) - ratio / 2))
            if distance / rate < self.aperture / 2:
                return int(self.rng.integers(2))
        return level


# PHASE STEP OF THE LOOP BENCH
PHASE_STEP_KEYS = {"f_code_hz", "lsb", "ratio", "t_ref", "divider_delay_s", "sampler_offset_s",
                   "sampler_aperture_s", "kp_shift", "ki_shift", "preset_int", "preset_frac"}
PHASE_STEP_OPTIONAL = {"ring_noise", "ref_jitter_s", "band", "mantissa"}


def _number(params, key):
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{key} is not finite")
    return value


def _integer(params, key, low, high):
    value = _number(params, key)
    if int(value) != value or not low <= value <= high:
        raise ModelError(f"{key} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


def check_phase_step(params):
    missing = PHASE_STEP_KEYS - set(params)
    unknown = set(params) - PHASE_STEP_KEYS - PHASE_STEP_OPTIONAL
    if missing or unknown:
        raise ModelError(f"params missing {sorted(missing)}, unknown {sorted(unknown)}")
    try:
        codes, frequencies = params["f_code_hz"]
    except (TypeError, ValueError):
        raise ModelError("f_code_hz must be a pair (codes, frequencies)") from None
    table = CodeTable(codes, frequencies)
    lsb = _number(params, "lsb")
    if not lsb > 0:
        raise ModelError("lsb must be positive, the frequency falls as the fine code rises")
    if not 0.5 < table.lsb() / lsb < 2:
        raise ModelError(f"lsb {lsb:.3e} disagrees with the table's {table.lsb():.3e}")
    ratio = _integer(params, "ratio", 6, 8)
    t_ref = _number(params, "t_ref")
    if not 1e-9 < t_ref < 1e-6:
        raise ModelError(f"t_ref {t_ref!r} is not a reference period")
    for key in ("divider_delay_s", "sampler_aperture_s"):
        if not 0 <= _number(params, key) < t_ref / 2:
            raise ModelError(f"{key} must lie between 0 and half a reference period")
    if not abs(_number(params, "sampler_offset_s")) < t_ref / 4:
        raise ModelError("sampler_offset_s must lie within a quarter of a reference period")
    return table, ratio, t_ref, {
        "kp_shift": _integer(params, "kp_shift", 0, SHIFT_MAX),
        "ki_shift": _integer(params, "ki_shift", 0, SHIFT_MAX),
        "mantissa": _integer(params, "mantissa", 0, 3) if "mantissa" in params else 0,
        "preset_int": _integer(params, "preset_int", 0, 255),
        "preset_frac": _integer(params, "preset_frac", 0, 255),
    }


def phase_step(params, initial_error_s, step_s, step_cycle, cycles, seed, filter_state=None, schedule=None):
    """Phase error (divider edge minus reference edge, s) at each reference cycle, in forced
    fine gear from the presets, with a reference phase step of step_s from step_cycle on.
    A schedule gives the Kp and Ki shifts of each decision in turn (its last holds after it
    ends) in place of the params' own gains.

    The filter is the bit-exact mirror of the RTL. It starts loaded with the presets, or from
    filter_state (the code applied in the first cycle, the raw integral and the dither
    accumulator) taken from the logic. The ring runs noiseless unless params carry
    ring_noise, as the transistor run it is compared with is noiseless."""
    table, ratio, t_ref, gains = check_phase_step(params)
    cycles = int(cycles)
    step_cycle = int(step_cycle)
    if cycles < 2 or not 0 <= step_cycle <= cycles:
        raise ModelError("cycles must exceed one and step_cycle lie within them")
    if not math.isfinite(initial_error_s) or abs(initial_error_s) >= t_ref / 2:
        raise ModelError("initial error must lie within half a reference period")
    if not math.isfinite(step_s) or abs(step_s) >= t_ref / 2:
        raise ModelError("phase step must lie within half a reference period")
    rng = np.random.default_rng(seed)
    model = EdgeModel(params["divider_delay_s"], params["sampler_offset_s"], params["sampler_aperture_s"], rng,
                      ring_noise=params.get("ring_noise"), ref_jitter_s=float(params.get("ref_jitter_s", 0.0)))
    model.ratio = ratio
    model.ring_running = True
    band = int(params.get("band", 0))
    loop = LoopFilter()

    def ref_edge(k):
        jitter = model.ref_jitter * rng.standard_normal() if model.ref_jitter else 0.0
        return k * t_ref + (step_s if k >= step_cycle else 0.0) + jitter

    # start a quarter period ahead, with the first divider edge at the initial error
    code = loop.clock(0, load=True, preset_int=gains["preset_int"], preset_frac=gains["preset_frac"])
    if filter_state is not None:
        code, integral, dither = (int(value) for value in filter_state)
        if not (0 <= code <= 255 and 0 <= integral <= TOP and 0 <= dither <= FRACTION_MASK):
            raise ModelError(f"filter state {filter_state} is outside the filter's range")
        loop.integral, loop.dither, loop.fine_code = integral, dither, code
    frequency = table.frequency(band, code)
    start_divider(model, frequency, initial_error_s, ratio, t_ref)

    references = [ref_edge(0)]
    rising = [time for time, level in model.advance(references[0], frequency) if level]
    for k in range(cycles + 2):
        references.append(ref_edge(k + 1))
        rising += [time for time, level in model.advance(references[k + 1], table.frequency(band, code)) if level]
        early = model.decide(references[k])
        if schedule:
            kp_shift, ki_shift = schedule[min(k, len(schedule) - 1)]
            code = loop.clock(early, kp_shift=kp_shift, ki_shift=ki_shift)
        else:
            code = loop.clock(early, kp_shift=gains["kp_shift"], ki_shift=gains["ki_shift"],
                              mantissa=gains["mantissa"])
        if len(rising) > cycles and k >= cycles:
            break
    rising = [time for time in rising if time > references[0] - t_ref / 2]
    if len(rising) < cycles:
        raise ModelError("the divider stopped before the last cycle")
    return np.array(rising[:cycles]) - np.array(references[:cycles])


# THE ANALOG BLOCKS AS THE LOGIC SEES THEM
FIT_KEYS = {"band_hz", "period_per_lsb_s", "vdd", "temp", "per_volt", "per_degree", "divider_delay_s",
            "divider_cycles", "sampler_offset_s", "sampler_aperture_s", "bias_start_s", "ring_start_s",
            "ring_noise", "ref_jitter_s"}
FIT_TABLES = {"band_hz", "ring_noise", "divider_cycles"}


TRANSIENT_KINDS = ("up_ordinary", "down_ordinary", "up_bit3", "down_bit3", "up_bit4", "down_bit4")
TRANSIENT_MOST_CYCLES = 64
TRANSIENT_MOST_ERROR = 0.05


def band_change_kind(before, after):
    """A band change named by its direction (the band code rising is up) and the highest bit
    that turns over."""
    if not (0 <= before < BANDS and 0 <= after < BANDS) or before == after:
        raise ModelError(f"no band change from {before} to {after}")
    turned = before ^ after
    bit = "bit4" if turned & 16 else "bit3" if turned & 8 else "ordinary"
    return f"{'up' if after > before else 'down'}_{bit}"


def check_transient(transient):
    """The ring's fractional frequency error in each reference cycle after each kind of band change."""
    if not isinstance(transient, dict) or set(transient) != set(TRANSIENT_KINDS):
        raise ModelError(f"band_transient needs exactly the kinds {TRANSIENT_KINDS}")
    checked = {}
    for kind in TRANSIENT_KINDS:
        errors = transient[kind]
        if not isinstance(errors, (list, tuple)) or not 0 < len(errors) <= TRANSIENT_MOST_CYCLES:
            raise ModelError(f"band_transient {kind} needs 1 to {TRANSIENT_MOST_CYCLES} cycles")
        for error in errors:
            if isinstance(error, bool) or not isinstance(error, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(error) or abs(error) >= TRANSIENT_MOST_ERROR:
                raise ModelError(f"band_transient {kind} holds {error!r}, not a fractional error below "
                                 f"{TRANSIENT_MOST_ERROR}")
        checked[kind] = [float(error) for error in errors]
    return checked


def check_code_response(response):
    """Share of a fine-code change that the ring has not yet followed in each reference cycle."""
    if not isinstance(response, (list, tuple)) or not 0 < len(response) <= TRANSIENT_MOST_CYCLES:
        raise ModelError(f"code_response needs 1 to {TRANSIENT_MOST_CYCLES} cycles")
    for share in response:
        if isinstance(share, bool) or not isinstance(share, (int, float, np.floating, np.integer)) \
                or not math.isfinite(share) or abs(share) >= 1:
            raise ModelError(f"code_response holds {share!r}, not a share below 1")
    return [float(share) for share in response]


def check_fit(fit):
    missing = FIT_KEYS - set(fit)
    if missing:
        raise ModelError(f"fit is missing {sorted(missing)}")
    for key in FIT_KEYS - FIT_TABLES:
        _number(fit, key)
    if "band_transient" in fit:
        check_transient(fit["band_transient"])
    if "code_response" in fit:
        check_code_response(fit["code_response"])
    if "code_kick" in fit and not abs(_number(fit, "code_kick")) < TRANSIENT_MOST_ERROR:
        raise ModelError(f"code_kick must be a fractional frequency error below {TRANSIENT_MOST_ERROR}")
    return fit


class Plant:
    """Bias, ring, divider and sampler between two reference edges, from the logic's outputs."""

    def __init__(self, fit, seed, ref_period=REF_PERIOD):
        check_fit(fit)
        self.rng = np.random.default_rng(seed)
        self.ref_period = ref_period
        self.table = BandTable(fit["band_hz"], fit["period_per_lsb_s"], fit["vdd"], fit["temp"],
                               fit["per_volt"], fit["per_degree"])
        self.ring = EdgeModel(fit["divider_delay_s"], fit["sampler_offset_s"], fit["sampler_aperture_s"], self.rng,
                              ring_noise=fit["ring_noise"], ref_jitter_s=fit["ref_jitter_s"],
                              divider_cycles=fit["divider_cycles"])
        self.bias_start = fit["bias_start_s"]
        self.ring_start = fit["ring_start_s"]
        # without a measured transient a band change is an immediate step
        self.transient = check_transient(fit["band_transient"]) if "band_transient" in fit else None
        self.band = None
        self.band_changed = None      # (reference edge of the change, kind)
        self.response = check_code_response(fit["code_response"]) if "code_response" in fit else []
        self.kick = float(fit.get("code_kick", 0.0))
        self.fine = None
        self.fine_changes = collections.deque()   # (reference edge, old frequency less new)
        self.bias_on = None
        self.ring_on = None
        self.origin = 0.0
        self.supply = lambda time: fit["vdd"]
        self.temperature = lambda time: fit["temp"]

    def start(self, time):
        self.origin = time
        self.ring.start(time)

    def reference_edge(self, cycle):
        jitter = self.ring.ref_jitter * self.ring.normal.next() if self.ring.ref_jitter else 0.0
        return self.origin + cycle * self.ref_period + jitter

    def interval(self, t_start, t_stop, outputs):
        """Divider edges (time, level) from t_start to t_stop with the logic's outputs of t_start."""
        if outputs["bias_en"] and self.bias_on is None:
            self.bias_on = t_start
        if not outputs["bias_en"]:
            self.bias_on = None
        if outputs["dco_en"] and self.ring_on is None:
            self.ring_on = t_start
        if not outputs["dco_en"]:
            self.ring_on = None
            self.ring.ring_running = False

        self.ring.ratio = outputs["ratio"]
        if outputs["div_rstb"] and not self.ring.divider_running:
            self.ring.release()
        if not outputs["div_rstb"]:
            self.ring.hold_reset()

        self.table.vdd = self.supply(t_start)
        self.table.temp = self.temperature(t_start)
        frequency = self.table.frequency(outputs["band"], outputs["fine"])
        frequency = (frequency + self.code_lag(t_start, outputs["band"], outputs["fine"])) * \
            self.transient_factor(t_start, outputs["band"])

        edges = []
        if self.ring_on is not None and not self.ring.ring_running:
            running_from = self.ring_on + self.ring_start
            if running_from >= t_stop:
                return self.ring.advance(t_stop, frequency)
            edges += self.ring.advance(max(running_from, t_start), frequency)
            self.ring.ring_running = True
        return edges + self.ring.advance(t_stop, frequency)

    def code_lag(self, time, band, fine):
        """Frequency that the ring still owes the fine codes it left, by the measured response, and
        the kick of a code change in its own reference cycle, whichever way it goes."""
        if not self.response and not self.kick:
            return 0.0
        if self.fine is not None and fine != self.fine:
            self.fine_changes.append((time, self.table.frequency(band, self.fine) - self.table.frequency(band, fine)))
        self.fine = fine
        lag = 0.0
        lasting = max(len(self.response), 1)
        for changed, difference in list(self.fine_changes):
            cycle = int(math.floor((time - changed) / self.ref_period + 1e-6))
            if cycle >= lasting:
                self.fine_changes.popleft()
                continue
            if cycle < len(self.response):
                lag += self.response[cycle] * difference
            if cycle == 0:
                lag += self.kick * self.table.frequency(band, fine)
        return lag

    def transient_factor(self, time, band):
        """The ring's frequency over its settled value at time, after the band changes that the
        logic's outputs show. A change counts from the reference edge that carries it, so both
        halves of a reference cycle take the same cycle's error."""
        if self.band is not None and band != self.band and self.transient is not None:
            self.band_changed = (time, band_change_kind(self.band, band))
        self.band = band
        if self.band_changed is None:
            return 1.0
        changed, kind = self.band_changed
        cycle = int(math.floor((time - changed) / self.ref_period + 1e-6))
        errors = self.transient[kind]
        if cycle >= len(errors):
            self.band_changed = None
            return 1.0
        return 1.0 + errors[cycle]

    def bias_ready(self, time):
        return self.bias_on is not None and time >= self.bias_on + self.bias_start

    def decide(self, ref_time):
        """The retimed decision on the reference edge at ref_time; random while the bias starts."""
        if not self.bias_ready(ref_time):
            return int(self.rng.integers(2))
        return self.ring.decide(ref_time)


# DRIFT AFTER LOCK
WINDOW_CYCLES = 64
MIDDLE_LOW, MIDDLE_HIGH = 51, 204      # middle 60% of the fine range
DESIGN_HOP_LSB = 72                    # the first hop across an ordinary band boundary
CARRY_EXTRA_LSB = {3: 16, 4: 18}       # where band bit 3 or bit 4 turns over
TABLE_ENTRIES = 4                      # measured steps kept around the band where tracking began
HOP_HOLD_CYCLES = 640                  # coarse hold after a first hop
REENTRY_STEP = 3                       # re-entry gear after a hop at a measured step, Kp 2 LSB
REENTRY_CYCLES = 256
SHIFT_CYCLES = 64
SETTLE_CYCLES = 2000
RECOVERY_MARGIN = 256                  # cycles judged past the return of fine gear
# The lanes' phase before a hop is taken over 512 cycles, because the mean of the last 64-cycle
# window follows the fine gear's own wander, which put one such window 127 ps from the phase
# that held before and after it (ss_hot, ratio 7, supply ramp).
REFERENCE_CYCLES = 512


class HopMirror:
    """Fine-gear tracking with the logic's band hop, on the bit-exact filter.

    A whole 64-cycle window outside the middle 60% of the fine range steps the band toward
    the centre and moves the integral by that boundary's step. A boundary whose step has
    been measured since tracking began takes it and re-enters at Kp 2 LSB; any other takes
    the design step, with the bank's excess where band bit 3 or 4 turns over, and holds
    coarse gear 640 cycles. Band and integral change on the edge after the window, as the
    sequencer loads the filter. Steps are kept in 1/256 LSB, as HOPSTEP is."""

    def __init__(self, band, preset, first_step_lsb=DESIGN_HOP_LSB, reentry_cycles=REENTRY_CYCLES,
                 reentry_step=REENTRY_STEP):
        self.loop = LoopFilter()
        whole = int(math.floor(preset))
        self.loop.clock(0, load=True, preset_int=whole, preset_frac=int((preset - whole) * 256))
        self.band = band
        self.base = band               # band where tracking began
        self.first_step = int(round(first_step_lsb * 256))
        self.reentry_cycles = reentry_cycles
        self.reentry_step = reentry_step
        self.table = {}                # lower band of a boundary: measured step
        self.step = None               # last step stored, as HOPSTEP shows it
        self.expected = None           # design step at the boundary last crossed
        self.crossed = None            # lower band of the boundary last crossed
        self.cycle = 0
        self.window_outside = self.window_inside = True
        self.pending = None            # (band, preset) for the next edge
        self.unresolved = False
        self.gear_from = None          # cycle of the last hop
        self.first = True              # the last hop took the design step
        self.hops = []                 # (cycle, band after, integral before, first)
        self.returns = []              # cycle at which fine gear came back after each hop
        self.fine = (FINE_GAINS["kp_shift"], FINE_GAINS["ki_shift"], FINE_GAINS["mantissa"])

    @property
    def step_lsb(self):
        return (self.step if self.step is not None else self.first_step) / 256

    def first_step_at(self, lower):
        """Design step across the boundary above band lower."""
        if lower % 8 != 7:
            return self.first_step
        return self.first_step + CARRY_EXTRA_LSB[4 if lower & 8 else 3] * 256

    def in_table(self, lower):
        return 0 <= lower - self.base + 2 < TABLE_ENTRIES

    def gains(self):
        """Kp shift, Ki shift and mantissa of gear_ctrl's schedule from coarse gains of 1."""
        fine = self.fine
        if self.gear_from is None:
            return fine
        elapsed = self.cycle - self.gear_from
        if self.first:
            if elapsed < HOP_HOLD_CYCLES:
                return 0, 0, 0
            step = (elapsed - HOP_HOLD_CYCLES) // SHIFT_CYCLES
        else:
            if elapsed < self.reentry_cycles:
                return self.reentry_step, self.reentry_step, 0
            step = self.reentry_step + (elapsed - self.reentry_cycles) // SHIFT_CYCLES
        if step >= max(fine[0], fine[1]):
            return fine
        return min(step, fine[0]), min(step, fine[1]), 0

    def fine_gear(self):
        return self.gains() == self.fine

    def clock(self, early):
        if self.pending:
            self.band, preset = self.pending
            self.pending = None
            self.gear_from = self.cycle
            code = self.loop.clock(early, load=True, preset_int=preset >> 8, preset_frac=preset & 0xFF)
            fine = self.fine_gear()
        else:
            gains = self.gains()
            code = self.loop.clock(early, kp_shift=gains[0], ki_shift=gains[1], mantissa=gains[2])
            fine = gains == self.fine
        if fine and len(self.returns) < len(self.hops):
            self.returns.append(self.cycle)
        whole = self.loop.integral >> FRACTION_BITS
        inside = MIDDLE_LOW <= whole <= MIDDLE_HIGH
        self.window_outside &= fine and not inside
        self.window_inside &= fine and inside
        self.cycle += 1
        if self.cycle % WINDOW_CYCLES == 0:
            if self.window_inside and self.unresolved:
                self._measure()
            elif self.window_outside and not self.unresolved:
                self._hop(whole)
            self.window_outside = self.window_inside = True
        return code

    def _measure(self):
        """The integral's change since the hop is stored for the boundary crossed, unless it
        is so far from the design step that the loop must have settled elsewhere."""
        before = self.hops[-1][2]
        measured = abs(before - (self.loop.integral >> PRESET_SHIFT))
        if self.expected // 2 < measured < self.expected + self.expected // 2 and self.in_table(self.crossed):
            self.table[self.crossed] = measured
            self.step = measured
        self.unresolved = False

    def _hop(self, whole):
        direction = 1 if whole > MIDDLE_HIGH else -1
        if not 0 <= self.band + direction < BANDS:
            return
        before = self.loop.integral >> PRESET_SHIFT
        lower = self.band if direction > 0 else self.band - 1
        self.expected = self.first_step_at(lower)
        self.crossed = lower
        self.first = lower not in self.table
        step = self.expected if self.first else self.table[lower]
        preset = min(max(before - direction * step, 0), 0xFF00)
        self.pending = (self.band + direction, preset)
        self.unresolved = True
        self.hops.append((self.cycle, self.band + direction, before, self.first))


def lock_point(table, target_hz):
    """Band whose lock code for target_hz lies nearest the centre, and that code."""
    best = None
    for band in range(BANDS):
        code = FINE_CENTRE + (1 / target_hz - table.period_centre[band]) / table.period_per_lsb
        if best is None or abs(code - FINE_CENTRE) < abs(best[1] - FINE_CENTRE):
            best = (band, code)
    return best


def ramp(points, rate):
    """Course through points in raised-cosine legs whose peak rate is rate, so that the rate
    never steps: (function of time, duration)."""
    legs = [(start, stop, math.pi / 2 * abs(stop - start) / rate) for start, stop in zip(points[:-1], points[1:])
            if stop != start]

    def along(time):
        for start, stop, length in legs:
            if time <= length:
                return start + (stop - start) * (1 - math.cos(math.pi * time / length)) / 2
            time -= length
        return points[-1]
    return along, sum(length for _, _, length in legs)


def hop_deviations(errors, hop_cycles, return_cycles, before=REFERENCE_CYCLES, margin=RECOVERY_MARGIN):
    """Each hop's largest distance of the phase error from its mean over the before cycles ahead
    of the hop, taken from the hop to margin cycles after fine gear returns. errors holds one value a
    reference cycle, nan where no divider edge was seen."""
    errors = np.asarray(errors, dtype=float)
    if len(hop_cycles) != len(return_cycles):
        raise ModelError(f"{len(hop_cycles)} hops but {len(return_cycles)} returns to fine gear")
    deviations = []
    for hop, back in zip(hop_cycles, return_cycles):
        if not min(before, WINDOW_CYCLES) <= hop < back or back + margin > len(errors):
            raise ModelError(f"hop at cycle {hop} with fine gear back at {back} does not fit "
                             f"a record of {len(errors)} cycles")
        # a hop early in the record takes what it has, at least one window
        window = errors[max(hop - before, 0):hop]
        recovery = errors[hop:back + margin]
        # An edge near the reference edge can fall into the next cycle's interval and leave one
        # cycle without a value. Where a tenth of the cycles have none, the phase has run off.
        if np.isnan(window).mean() > 0.1 or np.isnan(recovery).mean() > 0.1:
            deviations.append(math.inf)
            continue
        deviations.append(float(np.nanmax(np.abs(recovery - np.nanmean(window)))))
    return deviations


def drift_run(fit, ratio, quantity, rate_lsb_per_s, seed, course=None, ref_period=REF_PERIOD, first_step_lsb=None,
              start=None, reentry_cycles=None, reentry_step=None):
    """Locked loop in fine gear while supply or temperature sweeps its whole range, from the
    lock point nearest the centre or from start, a (band, code) that locks.

    Returns the hops, the worst phase excursion after a hop, the slip count and the cycles run."""
    plant = Plant(fit, seed, ref_period)
    table = plant.table
    target = ratio / ref_period
    band, code = start or lock_point(table, target)
    if not 0 <= code <= 255:
        raise ModelError(f"no band locks {target / 1e6:.1f} MHz within the fine range")
    lsb = table.period_per_lsb * target
    if quantity == "supply":
        sensitivity = abs(fit["per_volt"])
        default_course = [fit["vdd"], 1.89, 1.71]
    elif quantity == "temperature":
        sensitivity = abs(fit["per_degree"])
        default_course = [fit["temp"], 125.0, -40.0]
    else:
        raise ModelError(f"unknown drift quantity {quantity}")
    if not sensitivity > 0:
        raise ModelError(f"no {quantity} sensitivity to ramp against")
    course = course or default_course
    along, duration = ramp(course, rate_lsb_per_s * lsb / sensitivity)
    settle = 500 * ref_period

    tracker = HopMirror(band, code, first_step_lsb or DESIGN_HOP_LSB,
                        REENTRY_CYCLES if reentry_cycles is None else reentry_cycles,
                        REENTRY_STEP if reentry_step is None else reentry_step)
    plant.start(0.0)
    ring = plant.ring
    ring.ratio = ratio
    ring.ring_running = True
    plant.bias_on, plant.ring_on = -1.0, -1.0
    ring.divider_running = True
    first, _ = ring.thresholds()
    frequency = table.frequency(band, tracker.loop.fine_code)
    ring.phase = first + ratio - frequency * (ref_period / 4 + fit["sampler_offset_s"] - fit["divider_delay_s"])
    ring.start(-ref_period / 4)

    outputs = {"ratio": ratio, "div_rstb": 1, "bias_en": 1, "dco_en": 1}
    cycles = int((duration + 2 * settle) / ref_period) + SETTLE_CYCLES
    # a hop near the end runs on until its recovery has been judged
    longest = cycles + HOP_HOLD_CYCLES + SHIFT_CYCLES * max(FINE_GAINS["kp_shift"], FINE_GAINS["ki_shift"]) \
        + RECOVERY_MARGIN + WINDOW_CYCLES
    # plain lists in the loop, because a numpy element write costs more than the cycle's arithmetic
    errors = [math.nan] * longest
    integral = [0.0] * longest
    counted = counted_at_start = worst_slip = 0
    t_edge = plant.reference_edge(0)
    ran = longest
    for k in range(longest):
        if k >= cycles and (len(tracker.returns) == len(tracker.hops) and not tracker.pending
                            and (not tracker.returns or k >= tracker.returns[-1] + RECOVERY_MARGIN)):
            ran = k
            break
        t_ramp = min(max(t_edge - settle, 0.0), duration)
        if quantity == "supply":
            plant.supply = lambda time, value=along(t_ramp): value
        else:
            plant.temperature = lambda time, value=along(t_ramp): value
        outputs["band"], outputs["fine"] = tracker.band, tracker.loop.fine_code
        t_next = plant.reference_edge(k + 1)
        rising = [time for time, level in plant.interval(t_edge, t_next, outputs) if level]
        early = plant.decide(t_edge)
        tracker.clock(early)
        integral[k] = tracker.loop.value

        # divider edges counted up to half a period past each reference edge
        counted += len(rising)
        middle = t_edge + ref_period / 2
        before_middle = counted - sum(1 for time in rising if time >= middle)
        if k == 0:
            counted_at_start = before_middle
        slips = before_middle - counted_at_start - k
        worst_slip = max(worst_slip, abs(slips))
        if rising:
            errors[k] = rising[0] - t_next if rising[0] - t_next > -ref_period / 2 else rising[0] - t_edge
        t_edge = t_next
    cycles = ran
    errors, integral = np.array(errors[:cycles]), np.array(integral[:cycles])

    # a hop's hit starts from the phase that the fine gear's lag behind the ramp left before it
    offset = np.nanmedian(errors[:min([500] + [hop[0] for hop in tracker.hops])])
    hits, lags = [], []
    for hop_cycle, *_ in tracker.hops:
        after = errors[hop_cycle:hop_cycle + SETTLE_CYCLES] - offset
        hits.append(float(np.nanmax(np.abs(after))))
        lags.append(float(np.nanmax(np.abs(errors[hop_cycle - WINDOW_CYCLES:hop_cycle] - offset))))
    worst = int(np.argmax(hits)) if hits else None
    deviations = hop_deviations(errors, [hop[0] for hop in tracker.hops], tracker.returns)
    return {"first": [hop[3] for hop in tracker.hops], "deviations_ps": [value * 1e12 for value in deviations],
            "returns": list(tracker.returns), "hops": len(tracker.hops), "bands": [hop[1] for hop in tracker.hops], "start_band": band,
            "hop_cycles": [hop[0] for hop in tracker.hops], "hits_ps": [hit * 1e12 for hit in hits],
            "worst_hop_ps": hits[worst] * 1e12 if hits else 0.0,
            "lag_before_worst_hop_ps": lags[worst] * 1e12 if hits else 0.0,
            "slips": worst_slip, "cycles": cycles, "errors": errors, "integral": integral, "offset": offset}


def start_divider(ring, frequency, initial_error_s, ratio, t_ref):
    """Starts the ring a quarter period ahead, with its first divider edge at the initial error."""
    first, _ = ring.thresholds()
    t_first_ring = initial_error_s - ring.delay
    start = min(0.0, t_first_ring) - t_ref / 4
    ring.divider_running = True
    ring.phase = first + ratio - frequency * (t_first_ring - start)
    ring.start(start)
