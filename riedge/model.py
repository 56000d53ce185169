"""Edge-by-edge time model of the loop: ring, divider, sampler and reference."""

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
FRACTION_BITS = 12
FRACTION_MASK = (1 << FRACTION_BITS) - 1
TOP = 255 << FRACTION_BITS
KP_UNITS = 16 << FRACTION_BITS      # Kp = 16 >> kp_shift
KI_UNITS = (1 << FRACTION_BITS) // 8  # Ki = (1/8) >> ki_shift


class LoopFilter:
    """Bit-exact mirror of rtl/loop_filter.sv, clocked once a reference edge."""

    def __init__(self):
        self.integral = 128 << FRACTION_BITS
        self.dither = 0
        self.fine_code = FINE_CENTRE

    def clock(self, early, run=True, hold=False, kp_shift=7, ki_shift=7, load=False, preset_int=0, preset_frac=0):
        ki = KI_UNITS >> ki_shift
        kp = KP_UNITS >> kp_shift

        if early:
            integral = min(self.integral + ki, TOP)
            out = min(integral + kp, TOP)
        else:
            integral = max(self.integral - ki, 0)
            out = max(integral - kp, 0)
        dither_sum = self.dither + (out & FRACTION_MASK)
        code = ((out >> FRACTION_BITS) + (dither_sum >> FRACTION_BITS)) & 0xFF

        preset = min((preset_int << FRACTION_BITS) | (preset_frac << 4), TOP)
        hold_sum = self.dither + (self.integral & FRACTION_MASK)
        if load:
            self.fine_code = preset >> FRACTION_BITS
            self.integral, self.dither = preset, 0
        elif not run:
            self.fine_code = self.integral >> FRACTION_BITS
        elif hold:
            self.fine_code = ((self.integral >> FRACTION_BITS) + (hold_sum >> FRACTION_BITS)) & 0xFF
            self.dither = hold_sum & FRACTION_MASK
        else:
            self.fine_code = code
            self.integral, self.dither = integral, dither_sum & FRACTION_MASK
        return self.fine_code

    @property
    def value(self):
        return self.integral / (1 << FRACTION_BITS)

    @property
    def at_rail(self):
        return self.integral in (0, TOP)


def kp_lsb(kp_shift):
    return (KP_UNITS >> kp_shift) / (1 << FRACTION_BITS)


def ki_lsb(ki_shift):
    return (KI_UNITS >> ki_shift) / (1 << FRACTION_BITS)


# RING NOISE
def ring_noise_from_dbc(white_dbc, flicker_dbc, offset_hz, carrier_hz):
    """Time-domain ring noise from the single-sideband phase noise of each part at one offset.

    White FM gives L = f0^2 c / df^2, so the time error grows with variance c*tau.
    Flicker FM gives L = f0^2 h / (2 df^3) for a fractional-frequency PSD of h/f."""
    white = 10 ** (white_dbc / 10) if white_dbc is not None else 0.0
    flicker = 10 ** (flicker_dbc / 10) if flicker_dbc is not None else 0.0
    return {"white_c_s": white * offset_hz ** 2 / carrier_hz ** 2,
            "flicker_h": 2 * flicker * offset_hz ** 3 / carrier_hz ** 2}


class FlickerSource:
    """Fractional-frequency noise with a one-sided PSD of h/f, one sample a reference cycle.

    A bank of first-order processes with corners spread evenly in log frequency sums to 1/f
    between its lowest and highest corner: with D corners per unit of ln f, each of variance
    s^2, the PSD is s^2 D / f, so s^2 = h ln(r) for a corner spacing r."""

    PER_DECADE = 3

    def __init__(self, h, rng, sample_period=REF_PERIOD, f_low=100.0, f_high=10e6):
        self.rng = rng
        count = int(round(math.log10(f_high / f_low) * self.PER_DECADE)) + 1
        corners = np.logspace(math.log10(f_low), math.log10(f_high), count)
        spacing = 10 ** (1 / self.PER_DECADE)
        self.pole = np.exp(-2 * math.pi * corners * sample_period)
        self.sigma = math.sqrt(h * math.log(spacing)) if h > 0 else 0.0
        self.drive = self.sigma * np.sqrt(1 - self.pole ** 2)
        self.state = self.sigma * rng.standard_normal(count)

    def next(self):
        if self.sigma == 0.0:
            return 0.0
        self.state = self.pole * self.state + self.drive * self.rng.standard_normal(len(self.pole))
        return float(self.state.sum())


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

    Phase is counted in ring cycles since the divider's release. The divider rises when the
    phase passes first + m*ratio and falls high_cycles later, each edge delayed by its
    measured delay. The sampler sees the divider's level at the reference edge plus its
    offset, and a divider edge inside its aperture gives a random decision."""

    def __init__(self, divider_delay_s, sampler_offset_s, sampler_aperture_s, rng,
                 ring_noise=None, ref_jitter_s=0.0, divider_first_cycles=None):
        noise = ring_noise or {}
        unknown = set(noise) - {"white_c_s", "flicker_h"}
        if unknown:
            raise ModelError(f"unknown ring noise terms {sorted(unknown)}")
        self.white_c = float(noise.get("white_c_s", 0.0))
        self.flicker = FlickerSource(float(noise.get("flicker_h", 0.0)), rng)
        if self.white_c < 0 or ref_jitter_s < 0 or sampler_aperture_s < 0 or divider_delay_s < 0:
            raise ModelError("noise, aperture and delay must not be negative")
        self.rng = rng
        self.delay = divider_delay_s
        self.offset = sampler_offset_s
        self.aperture = sampler_aperture_s
        self.ref_jitter = ref_jitter_s
        self.first_cycles = divider_first_cycles
        self.segments = []        # (t_start, t_stop, phase_start, phase_stop)
        self.phase = 0.0
        self.time = 0.0
        self.ratio = 8
        self.divider_running = False
        self.ring_running = False

    def thresholds(self):
        first = self.ratio // 2 if self.first_cycles is None else self.first_cycles
        return first, self.ratio // 2

    def level_at_phase(self, phase):
        if not self.divider_running:
            return 0
        first, high = self.thresholds()
        if phase < first:
            return 0
        return int((phase - first) % self.ratio < high)

    def release(self, time):
        """Divider leaves reset: its count restarts from the ring's present phase."""
        self.phase = 0.0
        self.divider_running = True
        self.segments = [(time, time, 0.0, 0.0)]

    def hold_reset(self):
        self.divider_running = False

    def advance(self, t_stop, frequency):
        """Ring runs at frequency until t_stop. Returns the divider edges (time, level) it makes."""
        t_start = self.time
        span = t_stop - t_start
        if span < 0:
            raise ModelError("time ran backwards")
        start = self.phase
        if self.ring_running and frequency > 0:
            drift = frequency * span * (1 + self.flicker.next())
            wander = frequency * math.sqrt(self.white_c * span) * self.rng.standard_normal() if self.white_c else 0.0
            self.phase = start + max(drift + wander, 0.0)
        self.time = t_stop
        self.segments.append((t_start, t_stop, start, self.phase))
        if len(self.segments) > 4:
            self.segments.pop(0)
        return self.edges_between(t_start, t_stop, start, self.phase)

    def edges_between(self, t_start, t_stop, phase_start, phase_stop):
        if not self.divider_running or phase_stop <= phase_start:
            return []
        first, high = self.thresholds()
        edges = []
        for offset, level in ((first, 1), (first + high, 0)):
            m = max(0, math.floor((phase_start - offset) / self.ratio) + 1)
            while offset + m * self.ratio <= phase_stop:
                crossing = offset + m * self.ratio
                if crossing > phase_start:
                    fraction = (crossing - phase_start) / (phase_stop - phase_start)
                    edges.append((t_start + fraction * (t_stop - t_start) + self.delay, level))
                m += 1
        return sorted(edges)

    def phase_at(self, time):
        for t_start, t_stop, p_start, p_stop in reversed(self.segments):
            if t_start <= time <= t_stop:
                if t_stop == t_start:
                    return p_start
                return p_start + (p_stop - p_start) * (time - t_start) / (t_stop - t_start)
        raise ModelError(f"no ring segment holds {time:.4e} s")

    def rate_at(self, time):
        for t_start, t_stop, p_start, p_stop in reversed(self.segments):
            if t_start <= time <= t_stop and t_stop > t_start:
                return (p_stop - p_start) / (t_stop - t_start)
        return 0.0

    def decide(self, ref_time):
        """Sampler decision on the reference edge at ref_time: 1 when the divider is high (early)."""
        instant = ref_time + self.offset - self.delay
        phase = self.phase_at(instant)
        level = self.level_at_phase(phase)
        rate = self.rate_at(instant)
        if self.aperture > 0 and self.divider_running and rate > 0:
            first, high = self.thresholds()
            distance = min(abs(((phase - edge + self.ratio / 2) % self.ratio) - self.ratio / 2)
                           for edge in (first, first + high))
            if distance / rate < self.aperture / 2:
                return int(self.rng.integers(2))
        return level


# PHASE STEP OF THE LOOP BENCH
PHASE_STEP_KEYS = {"f_code_hz", "lsb", "ratio", "t_ref", "divider_delay_s", "sampler_offset_s",
                   "sampler_aperture_s", "kp_shift", "ki_shift", "preset_int", "preset_frac"}
PHASE_STEP_OPTIONAL = {"ring_noise", "ref_jitter_s", "band"}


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
        "kp_shift": _integer(params, "kp_shift", 0, 7),
        "ki_shift": _integer(params, "ki_shift", 0, 7),
        "preset_int": _integer(params, "preset_int", 0, 255),
        "preset_frac": _integer(params, "preset_frac", 0, 255),
    }


def phase_step(params, initial_error_s, step_s, step_cycle, cycles, seed):
    """Phase error (divider edge minus reference edge, s) at each reference cycle, in forced
    fine gear from the presets, with a reference phase step of step_s from step_cycle on.

    The filter is the bit-exact mirror of the RTL. The ring runs noiseless unless
    params carry ring_noise, as the transistor run it is compared with is noiseless."""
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
    frequency = table.frequency(band, code)
    first, _ = model.thresholds()
    t_first_ring = initial_error_s - model.delay
    start = min(0.0, t_first_ring) - t_ref / 4
    model.release(start)
    model.time = start
    model.phase = first + ratio - frequency * (t_first_ring - start)
    model.segments = [(start, start, model.phase, model.phase)]

    references = [ref_edge(0)]
    rising = [time for time, level in model.advance(references[0], frequency) if level]
    for k in range(cycles + 2):
        references.append(ref_edge(k + 1))
        rising += [time for time, level in model.advance(references[k + 1], table.frequency(band, code)) if level]
        early = model.decide(references[k])
        code = loop.clock(early, kp_shift=gains["kp_shift"], ki_shift=gains["ki_shift"])
        if len(rising) > cycles and k >= cycles:
            break
    rising = [time for time in rising if time > references[0] - t_ref / 2]
    if len(rising) < cycles:
        raise ModelError("the divider stopped before the last cycle")
    return np.array(rising[:cycles]) - np.array(references[:cycles])
