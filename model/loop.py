"""CDR loop model: phase margin with loop delay, register gains and the signed-vote tracking run.

The phase-margin formulas follow Bergmans, "Effect of loop delay on phase margin of first-order
and second-order control loops", IEEE Trans. Circuits and Systems II, 2005 (Section II for the
first-order loop, Section IV and Appendix II for the continuous-time second-order loop).
"""

import math

import numpy as np
from scipy.optimize import brentq

from model import eye
from model.corner import Corner

# Loop timing
WORD_PERIOD_S = 8e-9
WORD_PERIOD_PS = 8000.0
BITS_PER_WORD = 16
UI_PS = 500.0
CLOCK_PERIOD_PS = 1000.0
CODES = 64
STEP_PS = CLOCK_PERIOD_PS / CODES
STEP_UI = STEP_PS / UI_PS

# Detector
JITTER_UI = 0.02
TRANSITIONS_PER_WORD = BITS_PER_WORD / 2
DETECTOR_GAIN = TRANSITIONS_PER_WORD * math.sqrt(2 / math.pi) / JITTER_UI  # counts per UI
COUNTS_PER_STEP = DETECTOR_GAIN * STEP_UI

# Register formats, as held by cdr_filter
COUNT_MIN, COUNT_MAX = -32, 32  # two words of votes
ACC_FRAC = 12
ACC_BITS = 6 + ACC_FRAC
FREQ_FRAC = 18
FREQ_BITS = 24
GAIN_BITS = 10

# Design targets
PM_MIN_DEG = 50.0
ZETAS = (0.7, 0.85, 1.0, 1.2, 1.4, 1.7, 2.0)
SEEDS = tuple(range(1, 9))
RAMP_PPM = 200.0


def latency_word_clocks(demux_ps, rtl_ps):
    """Loop latency M in word clocks from the demux's and the RTL's shares in ps."""
    if not (math.isfinite(demux_ps) and math.isfinite(rtl_ps)) or demux_ps < 0 or rtl_ps <= 0:
        raise ValueError(f"latency shares of {demux_ps} ps (demux) and {rtl_ps} ps (RTL)")
    return (demux_ps + rtl_ps) / WORD_PERIOD_PS


def loop_delay(M, t_pi_ps):
    """Delay in word clocks from a word's last decision until the PI's outputs carry its code.

    The latency M ends at the code register. The PI's delay t_PI from that register's edge until
    its outputs carry the new phase comes after it, so the loop sees M + t_PI / T, and the
    continuous-time formula's lambda is (M + 0.5) T + t_PI. The wait for the next output edge is
    not part of t_PI, because the signed-vote run samples every bit at its own instant.
    """
    if not (math.isfinite(M) and M >= 0):
        raise ValueError(f"latency of {M} word clocks")
    if not (math.isfinite(t_pi_ps) and 0 < t_pi_ps < WORD_PERIOD_PS):
        raise ValueError(f"PI delay of {t_pi_ps} ps is not a delay within one word clock")
    return M + t_pi_ps / WORD_PERIOD_PS


# Phase margin

def crossover_ratio(zeta):
    """F in the continuous-time loop: crossover frequency over the natural frequency."""
    return math.sqrt(2 * zeta**2 + math.sqrt(1 + 4 * zeta**4))


def phase_margin_ct(zeta, wnT, M):
    """Phase margin in degrees of the continuous-time loop with effective delay (M + 0.5) T.

    M is the whole loop delay in word clocks, the PI's own delay included (loop_delay).
    """
    F = crossover_ratio(zeta)
    pm = math.atan(2 * zeta * F) - F * wnT * (M + 0.5)
    return math.degrees(pm)


def gains_from_zeta(zeta, wnT):
    """Open-loop proportional and integral gains (Kp, Ki)."""
    return 2 * zeta * wnT, wnT**2


def zeta_from_gains(Kp, Ki):
    """(zeta, wnT) from the open-loop gains."""
    wnT = math.sqrt(Ki)
    return Kp / (2 * wnT), wnT


def _delay_parts(z, M):
    """Whole word clocks of delay and the factor for the rest.

    A code that lands a fraction f into a word moves the phase for the last (1 - f) of that word's
    bits and for every bit of the next word, so the remainder is (1 - f) + f z^-1 on the word
    clock, not a pure z^-f.
    """
    whole = math.floor(M)
    fraction = M - whole
    return whole, (1 - fraction) + fraction / z


def _margin_from_open_loop(parts, M):
    """Phase margin in degrees of prod(parts) times the delay of M word clocks.

    parts(w) returns the factors without the delay. The phase is summed factor by factor so that
    it does not wrap, and the whole word clocks of delay add -whole w.
    """
    def factors(w):
        z = np.exp(1j * w)
        whole, rest = _delay_parts(z, M)
        return whole, parts(z) + [rest]

    def magnitude(w):
        return np.prod([np.abs(p) for p in factors(w)[1]], axis=0)

    grid = np.linspace(1e-7, math.pi, 20001)
    mags = magnitude(grid)
    below = np.nonzero(mags < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan")
    index = below[0]
    w0 = brentq(lambda w: float(magnitude(w)) - 1.0, grid[index - 1], grid[index], xtol=1e-14)
    whole, found = factors(w0)
    phase = sum(np.angle(p) for p in found) - whole * w0
    return math.degrees(math.pi + phase)


def phase_margin_dt(Kp, Ki, M):
    """Phase margin in degrees of L(z) = (Kp + Ki z^-1 / (1 - z^-1)) z^-M / (z - 1), numerically.

    The integral path reaches the accumulator one word clock after the proportional path, as in
    cdr_filter. A real M takes the word-averaged remainder of _delay_parts.
    """
    return _margin_from_open_loop(lambda z: [Kp + Ki / (z - 1), 1 / (z - 1)], M)


def phase_margin_first_order(K, M):
    """Phase margin in degrees of the first-order loop K z^-M / (z - 1), closed form."""
    return math.degrees(math.pi / 2 - 2 * (M + 0.5) * math.asin(K / 2))


def phase_margin_first_order_dt(K, M):
    """Phase margin in degrees of K z^-M / (z - 1), found numerically."""
    return _margin_from_open_loop(lambda z: [K / (z - 1)], M)


# Gains

def register_gains(Kp, Ki):
    """Integer gains (kp, ki) as cdr_filter holds them, in PI steps per vote count."""
    kp = round(Kp / COUNTS_PER_STEP * 2**ACC_FRAC)
    ki = round(Ki / COUNTS_PER_STEP * 2**FREQ_FRAC)
    limit = 2**GAIN_BITS - 1
    if not (0 < kp <= limit and 0 < ki <= limit):
        raise ValueError(f"gains kp={kp} ki={ki} do not fit the {GAIN_BITS}-bit registers")
    return kp, ki


def open_loop_gains(kp, ki, step_ratio=1.0):
    """Open-loop (Kp, Ki) that the integer gains give at a local PI step of step_ratio nominal steps."""
    scale = COUNTS_PER_STEP * step_ratio
    return kp / 2**ACC_FRAC * scale, ki / 2**FREQ_FRAC * scale


def margins(kp, ki, M, step_ratio=1.0):
    """Continuous- and discrete-time margins in degrees of the integer gains at a local step."""
    Kp, Ki = open_loop_gains(kp, ki, step_ratio)
    zeta, wnT = zeta_from_gains(Kp, Ki)
    return phase_margin_ct(zeta, wnT, M), phase_margin_dt(Kp, Ki, M)


def choose_gains(M, step_ratio=1.0, zeta=1.6, pm_min_deg=PM_MIN_DEG):
    """Largest register gains with damping zeta that hold pm_min_deg at the largest local PI step.

    The loop gain scales with the local step, so we place (zeta, wnT) at the largest step and
    divide by step_ratio for the registers, which count nominal steps. wnT starts where the
    continuous-time formula gives pm_min_deg and comes down until the rounded registers hold the
    margin in both the continuous- and the discrete-time loop. zeta and wnT in the result are
    those of the rounded registers at the largest step.
    """
    F = crossover_ratio(zeta)
    start = (math.atan(2 * zeta * F) - math.radians(pm_min_deg)) / (F * (M + 0.5))
    if start <= 0:
        raise ValueError(f"no gain gives {pm_min_deg} deg at M={M} with zeta={zeta}")
    for scale in np.arange(1.0, 0.5, -0.002):
        Kp, Ki = gains_from_zeta(zeta, start * scale)
        kp, ki = register_gains(Kp / step_ratio, Ki / step_ratio)
        pm_ct, pm_dt = margins(kp, ki, M, step_ratio)
        if min(pm_ct, pm_dt) >= pm_min_deg:
            actual_zeta, actual_wnT = zeta_from_gains(*open_loop_gains(kp, ki, step_ratio))
            return {"zeta": actual_zeta, "wnT": actual_wnT, "kp": kp, "ki": ki,
                    "phase_margin_ct_deg": pm_ct, "phase_margin_dt_deg": pm_dt}
    raise ValueError(f"no register gains hold {pm_min_deg} deg at M={M} with zeta={zeta}")


# Filter arithmetic, bit for bit with rtl/cdr_filter.sv

def filter_reset():
    return {"acc": 0, "freq": 0}


def _filter_update(acc, freq, count, kp, ki):
    """acc wraps at ACC_BITS and freq saturates at FREQ_BITS; works on ints and integer arrays.

    acc takes freq as it was before this word's update, as cdr_filter does.
    """
    freq_limit = 2 ** (FREQ_BITS - 1)
    acc = (acc + kp * count + (freq >> (FREQ_FRAC - ACC_FRAC))) % 2**ACC_BITS
    freq = np.clip(freq + ki * count, -freq_limit, freq_limit - 1)
    return acc, freq


def filter_step(state, count, kp, ki, freeze=False):
    """One word clock of cdr_filter with a vote count of at most two words."""
    if not COUNT_MIN <= count <= COUNT_MAX:
        raise ValueError(f"vote count {count} is more than two words of votes")
    if freeze:
        return dict(state)
    acc, freq = _filter_update(state["acc"], state["freq"], count, kp, ki)
    return {"acc": int(acc), "freq": int(freq)}


def filter_code(state):
    return state["acc"] >> ACC_FRAC


def pi_decode(code):
    """Thermometer word (bit n = pin tn) and sign bits (si, sq) for a 6-bit PI code."""
    quadrant, fine = divmod(code % CODES, 16)
    units = fine if quadrant % 2 == 0 else 16 - fine
    therm = (1 << units) - 1
    return therm, int(quadrant in (1, 2)), int(quadrant in (2, 3))


def edge_code(code):
    return (code + 16) % CODES


# Phase detector, vote for vote with rtl/wire_rx.sv

def alexander_votes(data_bits, edge_bits):
    """Signed vote count of a run of data bits in time order and the edge samples between them.

    edge_bits[k] is the sample taken between data_bits[k] and data_bits[k + 1], so there is one
    edge sample fewer than data bits. A transition whose edge sample equals the bit before it
    counts +1 (clock early) and one whose edge sample equals the bit after it counts -1, so a
    negative count means the clock is late. Runs without transitions count 0.
    """
    data = list(data_bits)
    edges = list(edge_bits)
    if any(bit not in (0, 1) for bit in data + edges):
        raise ValueError("data and edge samples must be 0 or 1")
    if len(edges) != len(data) - 1:
        raise ValueError(f"{len(data)} data bits need {len(data) - 1} edge samples, got {len(edges)}")
    count = 0
    for before, edge, after in zip(data, edges, data[1:]):
        if before != after:
            count += 1 if edge == before else -1
    return count


# PI tables

def table_steps(phase_table_ps):
    """Step (ps) from each code to the next of a 64-code table, the wrap included.

    The table may be folded into one clock period; each step is taken modulo the period.
    """
    table = np.asarray(phase_table_ps, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"phase table needs {CODES} finite entries, got shape {table.shape}")
    steps = np.diff(np.append(table, table[0]))
    steps -= CLOCK_PERIOD_PS * np.floor(steps / CLOCK_PERIOD_PS + 0.5)
    if np.any(steps <= 0) or abs(steps.sum() - CLOCK_PERIOD_PS) > 1e-6 * CLOCK_PERIOD_PS:
        raise ValueError("phase table is not monotonic over one turn")
    return steps


def unwrapped(phase_table_ps):
    """The table as one rising turn from its code 0."""
    steps = table_steps(phase_table_ps)
    start = float(np.asarray(phase_table_ps, dtype=float)[0])
    return start + np.concatenate(([0.0], np.cumsum(steps[:-1])))


def step_ratio_of(phase_table_ps):
    """Largest local step of a 64-code phase table over the nominal step, wrap included."""
    return float(table_steps(phase_table_ps).max() / STEP_PS)


def _edge_sampler_phases(tables):
    """Rows for clk_e and for clk_eb less half a period, by data code, aligned to one turn."""
    if tables is None:
        uniform = np.arange(CODES) * STEP_PS
        return np.stack([uniform, uniform])
    rising = unwrapped(tables["clk_e"])
    if "clk_eb" not in tables:
        return np.stack([rising, rising])
    falling = unwrapped(tables["clk_eb"]) - UI_PS
    falling -= CLOCK_PERIOD_PS * np.round((falling[0] - rising[0]) / CLOCK_PERIOD_PS)
    return np.stack([rising, falling])


# Signed-vote loop run

def _random_words(seed, total, jitter_ui, edge_offsets_ui):
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(total, BITS_PER_WORD), dtype=np.int8)
    noise = rng.normal(0.0, jitter_ui, size=(total, BITS_PER_WORD))
    if edge_offsets_ui is not None:
        offsets = np.asarray(edge_offsets_ui, dtype=float)
        noise += offsets[rng.integers(0, offsets.size, size=(total, BITS_PER_WORD))]
    return bits, noise


def tracking_runs(M, gains, tables=None, seeds=SEEDS, signs=(1, -1), edge_offsets_ui=None,
                  words=4096, settle_words=256, ramp_ppm=RAMP_PPM, jitter_ui=JITTER_UI):
    """Peak |phase error| in UI of the signed-vote loop, for every gain pair, seed and ramp sign.

    gains is a list of integer (kp, ki). Each word holds 16 random bits, and each transition votes
    +1 when its edge falls after the edge sampler (clock early) and -1 otherwise. An edge lies at
    the data phase plus a draw from edge_offsets_ui (the eye's crossings) and Gaussian jitter. The
    transition into an odd bit is sampled on clk_e and into an even bit on clk_eb. A code computed
    from word n's votes moves the sampling phase M word clocks after the end of word n (the loop
    delay, PI included), part-way through a word when M is not whole. The loop runs settle_words
    without a ramp, then the data phase moves by sign * ramp_ppm, and the peak is the error of the
    mean edge-sampler phase over those words.
    Returns an array indexed [gain pair, seed, sign].
    """
    gains = np.asarray(gains, dtype=np.int64).reshape(-1, 2)
    if not 0 <= M < math.inf:
        raise ValueError(f"latency of {M} word clocks")
    samplers = _edge_sampler_phases(tables)
    total = settle_words + words
    seeds, signs = list(seeds), np.asarray(signs, dtype=float)

    # one row per run, runs ordered as [gain pair, seed, sign]
    runs = len(gains) * len(seeds) * len(signs)
    kp = np.repeat(gains[:, 0], len(seeds) * len(signs))
    ki = np.repeat(gains[:, 1], len(seeds) * len(signs))
    seed_row = np.tile(np.repeat(np.arange(len(seeds)), len(signs)), len(gains))
    rate = np.tile(signs, len(gains) * len(seeds)) * ramp_ppm * 1e-6
    words_of = [_random_words(seed, total, jitter_ui, edge_offsets_ui) for seed in seeds]
    all_bits = np.stack([bits for bits, _ in words_of])
    all_noise = np.stack([noise for _, noise in words_of])

    # delay: bits from position `newer` on see the code of the word one later
    whole = math.floor(M)
    newer = np.arange(BITS_PER_WORD) >= BITS_PER_WORD * (M - whole)
    lead = whole + 2
    history = np.zeros((runs, total + lead), dtype=np.int64)

    position = np.arange(BITS_PER_WORD)
    sampler = (position + 1) % 2
    reference = samplers[0, 0]
    acc = np.full(runs, 1 << (ACC_FRAC - 1), dtype=np.int64)
    freq = np.zeros(runs, dtype=np.int64)
    data_phase = np.zeros(runs)
    still = np.zeros(runs)
    previous_bit = np.zeros(runs, dtype=np.int8)
    peak = np.zeros(runs)

    for word in range(total):
        codes = np.where(newer, history[:, word + lead - 1 - whole, None],
                         history[:, word + lead - 2 - whole, None])
        turn, index = np.divmod(codes, CODES)
        offset = CLOCK_PERIOD_PS * turn - reference
        sampling = (samplers[sampler, index] + offset) / UI_PS
        middle = (0.5 * (samplers[0, index] + samplers[1, index]) + offset) / UI_PS

        ramping = word >= settle_words
        slope = rate if ramping else still
        edge_phase = data_phase[:, None] + slope[:, None] * position
        data_phase += slope * BITS_PER_WORD
        if ramping:
            peak = np.maximum(peak, np.abs(edge_phase - middle).max(axis=1))

        bits = all_bits[seed_row, word]
        earlier = np.concatenate((previous_bit[:, None], bits[:, :-1]), axis=1)
        late = edge_phase + all_noise[seed_row, word] > sampling
        count = np.sum((earlier != bits) * (2 * late.astype(np.int64) - 1), axis=1)
        previous_bit = bits[:, -1]

        old_code = acc >> ACC_FRAC
        acc, freq = _filter_update(acc, freq, count, kp, ki)
        move = ((acc >> ACC_FRAC) - old_code + CODES // 2) % CODES - CODES // 2
        history[:, word + lead] = history[:, word + lead - 1] + move

    return peak.reshape(len(gains), len(seeds), len(signs))


def worst_run(peaks, seeds=SEEDS, signs=(1, -1)):
    """(peak, seed, sign) of the worst run in an array indexed [seed, sign]."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.shape != (len(seeds), len(signs)) or not np.all(np.isfinite(peaks)):
        raise ValueError(f"peaks of shape {peaks.shape} for {len(seeds)} seeds and {len(signs)} signs")
    seed, sign = np.unravel_index(int(np.argmax(peaks)), peaks.shape)
    return float(peaks[seed, sign]), list(seeds)[seed], list(signs)[sign]


def tracking_error(M, gains, tables=None, seeds=SEEDS, signs=(1, -1), **options):
    """Worst peak error (UI) over seeds and ramp signs for one (kp, ki), with its seed and sign."""
    peaks = tracking_runs(M, [gains], tables, seeds, signs, **options)[0]
    error, seed, sign = worst_run(peaks, seeds, signs)
    return {"error_ui": error, "seed": seed, "sign": sign}


# Gains for a table, and the loop at a corner

def _loop_inputs(source):
    """Edge-mixer tables and edge offsets from a Corner, a dict of tables, or None (uniform)."""
    if source is None:
        return None, None
    if isinstance(source, dict):
        return source, None
    if isinstance(source, Corner):
        return source.clock_rising_ps, eye.edge_offsets(source)
    raise TypeError(f"loop figures need a Corner, a dict of PI tables or None, not {type(source)}")


def checked_gains(gains):
    """(kp, ki) as two ints that fit cdr_filter's registers."""
    try:
        kp, ki = gains
    except (TypeError, ValueError):
        raise ValueError(f"gains {gains!r} are not a pair (kp, ki)") from None
    limit = 2**GAIN_BITS - 1
    for value in (kp, ki):
        if isinstance(value, bool) or int(value) != value or not 0 < value <= limit:
            raise ValueError(f"gains {gains!r} do not fit the {GAIN_BITS}-bit registers")
    return int(kp), int(ki)


def best_gains(M, tables=None, zetas=ZETAS, seeds=SEEDS, pm_min_deg=PM_MIN_DEG, **options):
    """Register gains that hold pm_min_deg at the largest clk_e step of tables, at loop delay M.

    For each damping in zetas the largest gains that hold the margin are found (choose_gains),
    every set runs the ramp at every seed and sign on the same tables, and the damping with the
    smallest worst error is taken, the first of equals. Returns the chosen entry of the scan and
    the scan itself.
    """
    ratio = 1.0 if tables is None else step_ratio_of(tables["clk_e"])
    candidates = []
    for zeta in zetas:
        try:
            candidates.append((zeta, choose_gains(M, ratio, zeta, pm_min_deg)))
        except ValueError:
            continue
    if not candidates:
        raise ValueError(f"no damping in {zetas} holds {pm_min_deg} deg at M={M}")

    gains = [(chosen["kp"], chosen["ki"]) for _, chosen in candidates]
    peaks = tracking_runs(M, gains, tables, seeds, (1, -1), **options)
    scan = []
    for (zeta, chosen), runs in zip(candidates, peaks):
        error, seed, sign = worst_run(runs, seeds, (1, -1))
        scan.append({"design_zeta": zeta, "zeta": chosen["zeta"], "wnT": chosen["wnT"],
                     "kp": chosen["kp"], "ki": chosen["ki"], "step_ratio": ratio,
                     "phase_margin_ct_deg": chosen["phase_margin_ct_deg"],
                     "phase_margin_dt_deg": chosen["phase_margin_dt_deg"],
                     "tracking_error_ui": error, "seed": seed, "sign": sign})
    best = min(range(len(scan)), key=lambda k: scan[k]["tracking_error_ui"])
    return scan[best], scan


def loop_figures(gains, M, t_pi_ps, source=None, seeds=SEEDS, **options):
    """Figures of the loop with the register gains (kp, ki) at one corner.

    M is the latency in word clocks and t_pi_ps the PI's delay from code to settled phase; both
    margins and the tracking run see their sum (loop_delay). source is a Corner, a dict of its
    clock_rising_ps tables, or None for uniform tables. The local step, and with it the loop gain,
    is the largest step of the edge mixer's table (clk_e). A Corner also gives the edge positions
    of its eye. The locked dither is the worst peak error of the same runs without a ramp.
    """
    kp, ki = checked_gains(gains)
    delay = loop_delay(M, t_pi_ps)
    tables, offsets = _loop_inputs(source)
    ratio = 1.0 if tables is None else step_ratio_of(tables["clk_e"])
    zeta, wnT = zeta_from_gains(*open_loop_gains(kp, ki, ratio))
    pm_ct, pm_dt = margins(kp, ki, delay, ratio)
    if not (math.isfinite(pm_ct) and math.isfinite(pm_dt)):
        raise ValueError(f"the loop with gains {kp}, {ki} at a step ratio of {ratio:.3f} "
                         "has no crossover")

    peaks = tracking_runs(delay, [(kp, ki)], tables, seeds, (1, -1), offsets, **options)[0]
    error, seed, sign = worst_run(peaks, seeds, (1, -1))
    still = tracking_runs(delay, [(kp, ki)], tables, seeds, (0,), offsets, **options)[0]
    dither, _, _ = worst_run(still, seeds, (0,))

    return {
        "latency_word_clocks": M,
        "pi_delay_ps": t_pi_ps,
        "delay_word_clocks": delay,
        "step_ratio": ratio,
        "kp": kp,
        "ki": ki,
        "zeta": zeta,
        "wnT": wnT,
        "phase_margin_ct_deg": pm_ct,
        "phase_margin_dt_deg": pm_dt,
        "phase_margin_deg": min(pm_ct, pm_dt),
        "tracking_error_ui": error,
        "tracking_seed": seed,
        "tracking_sign": sign,
        "dither_ui": dither,
    }


def corner_loop(corner, gains, **options):
    """loop_figures at a measured corner, with its latency shares and PI delay."""
    M = latency_word_clocks(corner.demux_latency_ps, corner.rtl_latency_ps)
    return loop_figures(gains, M, corner.t_pi_ps, corner, **options)
