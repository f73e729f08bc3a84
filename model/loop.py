"""CDR loop model: phase margin with loop delay, register gains and the signed-vote tracking run.

The phase-margin formulas follow Bergmans, "Effect of loop delay on phase margin of first-order
and second-order control loops", IEEE Trans. Circuits and Systems II, 2005 (Section II for the
first-order loop, Section IV and Appendix II for the continuous-time second-order loop).
"""

import math

import numpy as np
from scipy.optimize import brentq

# Loop timing
WORD_PERIOD_S = 8e-9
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
ACC_FRAC = 12
ACC_BITS = 6 + ACC_FRAC
FREQ_FRAC = 18
FREQ_BITS = 24
GAIN_BITS = 10

# Design targets
PM_TARGET_DEG = 53.0
ZETA_AT_LARGEST_STEP = 1.6
RAMP_PPM = 200.0


def crossover_ratio(zeta):
    """F in the continuous-time loop: crossover frequency over the natural frequency."""
    return math.sqrt(2 * zeta**2 + math.sqrt(1 + 4 * zeta**4))


def phase_margin_ct(zeta, wnT, M):
    """Phase margin in degrees of the continuous-time loop with effective delay (M + 0.5) T."""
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


def _margin_from_open_loop(parts, M):
    """Phase margin in degrees of L = prod(parts) * z^-M on the unit circle.

    parts(w) returns the factors without the delay. The phase is summed factor by factor so that
    it does not wrap, and the delay adds -M w.
    """
    def magnitude(w):
        return np.prod([np.abs(p) for p in parts(w)], axis=0)

    grid = np.linspace(1e-7, math.pi, 20001)
    mags = magnitude(grid)
    below = np.nonzero(mags < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan")
    index = below[0]
    w0 = brentq(lambda w: float(magnitude(w)) - 1.0, grid[index - 1], grid[index], xtol=1e-14)
    phase = sum(np.angle(p) for p in parts(w0)) - M * w0
    return math.degrees(math.pi + phase)


def phase_margin_dt(Kp, Ki, M):
    """Phase margin in degrees of L(z) = (Kp + Ki / (1 - z^-1)) z^-M / (z - 1), found numerically."""
    def parts(w):
        z = np.exp(1j * w)
        return [Kp + Ki / (1 - 1 / z), 1 / (z - 1)]

    return _margin_from_open_loop(parts, M)


def phase_margin_first_order(K, M):
    """Phase margin in degrees of the first-order loop K z^-M / (z - 1), closed form."""
    return math.degrees(math.pi / 2 - 2 * (M + 0.5) * math.asin(K / 2))


def phase_margin_first_order_dt(K, M):
    """Phase margin in degrees of K z^-M / (z - 1), found numerically."""
    def parts(w):
        z = np.exp(1j * w)
        return [K / (z - 1)]

    return _margin_from_open_loop(parts, M)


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


def choose_gains(M, step_ratio=1.0, pm_target_deg=PM_TARGET_DEG, zeta=ZETA_AT_LARGEST_STEP):
    """Gains for latency M that hold pm_target_deg at the largest local PI step.

    The loop gain scales with the local step, so we place (zeta, wnT) at the largest step and
    divide the gains by step_ratio for the registers, which count nominal steps. The damping at
    the largest step is fixed and wnT is solved from the continuous-time formula.
    Returns a dict with the nominal-step (zeta, wnT, Kp, Ki) and the integer registers.
    """
    F = crossover_ratio(zeta)
    wnT_large = (math.atan(2 * zeta * F) - math.radians(pm_target_deg)) / (F * (M + 0.5))
    if wnT_large <= 0:
        raise ValueError(f"no gain gives {pm_target_deg} deg at M={M} with zeta={zeta}")
    Kp_large, Ki_large = gains_from_zeta(zeta, wnT_large)
    Kp, Ki = Kp_large / step_ratio, Ki_large / step_ratio
    kp, ki = register_gains(Kp, Ki)
    zeta_nominal, wnT_nominal = zeta_from_gains(Kp, Ki)
    return {
        "zeta": zeta_nominal,
        "wnT": wnT_nominal,
        "Kp": Kp,
        "Ki": Ki,
        "kp": kp,
        "ki": ki,
    }


def margins(kp, ki, M, step_ratio=1.0):
    """Continuous- and discrete-time margins in degrees of the integer gains at a local step."""
    Kp, Ki = open_loop_gains(kp, ki, step_ratio)
    zeta, wnT = zeta_from_gains(Kp, Ki)
    return phase_margin_ct(zeta, wnT, M), phase_margin_dt(Kp, Ki, M)


# Filter arithmetic, bit for bit with rtl/cdr_filter.sv

def filter_reset():
    return {"acc": 0, "freq": 0}


def filter_step(state, count, kp, ki, freeze=False):
    """One word clock of cdr_filter. acc wraps at ACC_BITS, freq saturates at FREQ_BITS."""
    if freeze:
        return dict(state)
    freq_limit = 2 ** (FREQ_BITS - 1)
    freq = min(max(state["freq"] + ki * count, -freq_limit), freq_limit - 1)
    acc = (state["acc"] + kp * count + (freq >> (FREQ_FRAC - ACC_FRAC))) % 2**ACC_BITS
    return {"acc": acc, "freq": freq}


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


# Signed-vote loop run

def _uniform_table():
    return np.arange(CODES) * STEP_PS


def step_ratio_of(phase_table_ps):
    """Largest local step of a 64-code phase table over the nominal step, wrap included."""
    table = np.asarray(phase_table_ps, dtype=float)
    if table.shape != (CODES,):
        raise ValueError(f"phase table needs {CODES} entries, got {table.shape}")
    steps = np.diff(np.append(table, table[0] + CLOCK_PERIOD_PS))
    if np.any(steps <= 0):
        raise ValueError("phase table is not monotonic")
    return float(steps.max() / STEP_PS)


def tracking_error(M, gains, phase_table=None, seed=1, words=4096, settle_words=256,
                   ramp_ppm=RAMP_PPM, jitter_ui=JITTER_UI):
    """Peak |phase error| in UI under a phase ramp, from the signed-vote loop.

    gains is (kp, ki) as integers. Each word holds 16 random bits; each transition gives a vote
    of +1 when the jittered data edge falls after the edge sampler (clock early) and -1 otherwise.
    The code computed from word n's votes sets the PI phase from word n + 1 + M. The loop runs
    settle_words without a ramp and the peak is taken over the following words of the ramp.
    """
    kp, ki = gains
    table = _uniform_table() if phase_table is None else np.asarray(phase_table, dtype=float)
    step_ratio_of(table)
    rng = np.random.default_rng(seed)
    total = settle_words + words
    bits = rng.integers(0, 2, size=(total, BITS_PER_WORD))
    jitter = rng.normal(0.0, jitter_ui, size=(total, BITS_PER_WORD))
    offsets = np.arange(BITS_PER_WORD)

    state = filter_reset()
    state["acc"] = 1 << (ACC_FRAC - 1)
    unwrapped_code = 0
    start_phase = table[0]
    pending = [0] * (M + 1)
    previous_bit = 0
    data_phase = 0.0
    ramp_per_bit = ramp_ppm * 1e-6
    peak = 0.0

    for word in range(total):
        code = pending[0]
        clock_ui = (table[code % CODES] + CLOCK_PERIOD_PS * (code // CODES) - start_phase) / UI_PS
        ramp = ramp_per_bit if word >= settle_words else 0.0
        edge_phase = data_phase + ramp * offsets
        data_phase += ramp * BITS_PER_WORD
        error = edge_phase - clock_ui
        if word >= settle_words:
            peak = max(peak, float(np.abs(error).max()))

        word_bits = bits[word]
        earlier = np.concatenate(([previous_bit], word_bits[:-1]))
        transition = earlier != word_bits
        late = error + jitter[word] > 0
        count = int(np.sum(transition & late)) - int(np.sum(transition & ~late))
        previous_bit = int(word_bits[-1])

        old_code = state["acc"] >> ACC_FRAC
        state = filter_step(state, count, kp, ki)
        move = ((state["acc"] >> ACC_FRAC) - old_code + CODES // 2) % CODES - CODES // 2
        unwrapped_code = pending[-1] + move
        pending = pending[1:] + [unwrapped_code]

    return peak


def loop_figures(M, phase_table_ps=None, seed=1):
    """Figures of the loop at latency M for a corner's PI phase table (uniform when None)."""
    if phase_table_ps is None:
        ratio = 1.0
    else:
        ratio = step_ratio_of(phase_table_ps)
    chosen = choose_gains(M, ratio)
    pm_ct, pm_dt = margins(chosen["kp"], chosen["ki"], M, ratio)
    return {
        "latency_word_clocks": M,
        "step_ratio": ratio,
        "zeta": chosen["zeta"],
        "wnT": chosen["wnT"],
        "kp": chosen["kp"],
        "ki": chosen["ki"],
        "phase_margin_deg": min(pm_ct, pm_dt),
        "phase_margin_ct_deg": pm_ct,
        "phase_margin_dt_deg": pm_dt,
        "tracking_error_ui": tracking_error(M, (chosen["kp"], chosen["ki"]), phase_table_ps, seed=seed),
    }
