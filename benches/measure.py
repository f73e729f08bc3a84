"""Lane measurements: PRBS, eye at the pad, bit alignment and compare, clocks, votes, energy."""

import numpy as np

from model.waveform import MeasureError, eye, nrz_delay  # noqa: F401  (the model owns them)


# PRBS

def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1 from a non-zero 7-bit seed, one bit a shift."""
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = state >> 6 & 1
        state = ((state << 1) | new) & 0x7F
    return bits


# Waveform reading

def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


# Bit alignment and compare

def align(received, sent_period):
    """Best cyclic offset of a received bit stream in one period of the sent sequence.

    Returns (offset, matches). One offset serves the whole stream, so a slip
    inside the run shows as errors, not as a second alignment.
    """
    received = np.asarray(received, dtype=np.int8)
    period = np.asarray(sent_period, dtype=np.int8)
    if received.size == 0:
        raise MeasureError("no received bits")
    if np.any((received != 0) & (received != 1)):
        raise MeasureError("received bits must be 0 or 1")
    length = period.size
    index = np.arange(received.size)
    best_offset, best_matches = 0, -1
    for offset in range(length):
        matches = int(np.sum(received == period[(index + offset) % length]))
        if matches > best_matches:
            best_offset, best_matches = offset, matches
    return best_offset, best_matches


def logic_levels(values, vdd, name="node"):
    """Digital levels from sampled node voltages; a value in the middle third is an error."""
    values = np.asarray(values, dtype=float)
    bits = np.full(values.shape, -1, dtype=np.int8)
    bits[values > 2 * vdd / 3] = 1
    bits[values < vdd / 3] = 0
    if np.any(bits < 0):
        bad = int(np.argmax(bits < 0))
        raise MeasureError(f"{name}: sample {bad} at {values.flat[bad]:.3f} V is no logic level")
    return bits


def rising_edges(time, volts, level, after=0.0):
    """Times at which volts rises through level, linearly interpolated."""
    above = volts > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    times = time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (
        volts[index + 1] - volts[index])
    return times[times > after]


def falling_edges(time, volts, level, after=0.0):
    """Times at which volts falls through level, linearly interpolated."""
    return rising_edges(time, -np.asarray(volts), -level, after)


# Clock duty and settling

def clock_cycles(time, volts, level):
    """Every cycle of a clock, from one rising edge through level to the next.

    Returns the arrays rise, length and duty (high time in % of the cycle),
    and last_rise, the final rising edge. A cycle with no falling edge or more
    than one has a duty of NaN.
    """
    rises = rising_edges(time, volts, level, -np.inf)
    falls = falling_edges(time, volts, level, -np.inf)
    last_rise = float(rises[-1]) if rises.size else -np.inf
    if rises.size < 2:
        empty = np.zeros(0)
        return {"rise": empty, "length": empty, "duty": empty, "last_rise": last_rise}
    begin = np.searchsorted(falls, rises[:-1])
    end = np.searchsorted(falls, rises[1:])
    length = np.diff(rises)
    duty = np.full(length.size, np.nan)
    single = end - begin == 1
    duty[single] = 100 * (falls[begin[single]] - rises[:-1][single]) / length[single]
    return {"rise": rises[:-1], "length": length, "duty": duty, "last_rise": last_rise}


def settle_time(cycles, stop, period, duty_limit=1.0, period_limit=0.25):
    """Start of the first cycle from which every cycle that ends by stop has
    its duty within 50 +- duty_limit % and no missing edge.

    A cycle has a missing edge when it lacks its one falling edge or its length
    is more than period_limit of a period away from period. Returns a dict with
    time (None when the clock never settles before stop) and reason, which
    names the last cycle outside the window.
    """
    considered = cycles["rise"] + cycles["length"] <= stop
    rise = cycles["rise"][considered]
    length = cycles["length"][considered]
    duty = cycles["duty"][considered]
    if rise.size == 0:
        return {"time": None, "reason": "no whole cycle"}
    if cycles["last_rise"] < stop - (1 + period_limit) * period:
        return {"time": None,
                "reason": f"no rising edge after {cycles['last_rise'] * 1e9:.2f} ns"}
    with np.errstate(invalid="ignore"):
        duty_good = np.abs(duty - 50) <= duty_limit
    edges_good = np.isfinite(duty) & (np.abs(length - period) <= period_limit * period)
    good = duty_good & edges_good
    if good.all():
        return {"time": float(rise[0]), "reason": "every cycle inside"}
    last_bad = int(np.nonzero(~good)[0][-1])
    where = f"{rise[last_bad] * 1e9:.2f} ns"
    if not edges_good[last_bad]:
        reason = f"missing edge in the cycle at {where} ({length[last_bad] * 1e12:.0f} ps long)"
    else:
        reason = f"last cycle outside {50 - duty_limit:g} to {50 + duty_limit:g} % at {where}, " \
                 f"{duty[last_bad]:.2f} %"
    if last_bad == rise.size - 1:
        return {"time": None, "reason": reason}
    return {"time": float(rise[last_bad + 1]), "reason": reason}


# Vote zero of the code steps

def _vote_table(offsets, votes, transitions):
    offsets = np.asarray(offsets, dtype=float)
    votes = np.asarray(votes, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if not (offsets.ndim == votes.ndim == transitions.ndim == 1
            and offsets.size == votes.size == transitions.size >= 2):
        raise MeasureError("vote zero needs at least two steps, each with an offset, "
                           "a vote count and a transition count")
    if np.unique(offsets).size != offsets.size:
        raise MeasureError(f"code offsets {offsets.tolist()} repeat")
    if not (np.all(np.isfinite(votes)) and np.all(transitions > 0)
            and np.all(np.abs(votes) <= transitions)):
        raise MeasureError("every step needs transitions and at most one vote each")
    order = np.argsort(offsets)
    return offsets[order], votes[order] / transitions[order], votes[order]


def vote_zero(offsets, votes, transitions):
    """Code offset where the votes fall through zero, by linear interpolation.

    votes are signed counts (positive when the clock is early) and each is
    scaled by its own number of transitions, so windows of different lengths
    mix. The zero sought has positive votes below it and negative votes above
    it, where a loop would settle; the one nearest offset 0 is returned, or
    None when there is no such zero.
    """
    found = vote_zero_bracket(offsets, votes, transitions)
    return None if found is None else found["zero"]


def vote_zero_bracket(offsets, votes, transitions):
    """The zero of vote_zero with the two offsets that bracket it.

    Returns a dict with zero, low and high (the offsets on either side), and
    unanimous, which is True when every vote at low went one way and every vote
    at high the other. Then the counts say only that the zero lies between low
    and high, and the interpolated zero is a bound of half that spacing, not a
    measurement. None when there is no zero.
    """
    offsets, fraction, _ = _vote_table(offsets, votes, transitions)
    found = []
    for k in range(offsets.size - 1):
        low, high = fraction[k], fraction[k + 1]
        if low > 0 > high:
            zero = offsets[k] + low / (low - high) * (offsets[k + 1] - offsets[k])
            found.append((zero, k, k + 1))

    # a run of exact zeros counts once, at its middle
    k = 0
    while k < offsets.size:
        if fraction[k] != 0:
            k += 1
            continue
        end = k
        while end + 1 < offsets.size and fraction[end + 1] == 0:
            end += 1
        below = fraction[k - 1] > 0 if k > 0 else None
        above = fraction[end + 1] < 0 if end + 1 < offsets.size else None
        if (below, above) in ((True, True), (True, None), (None, True)):
            found.append((0.5 * (offsets[k] + offsets[end]), max(k - 1, 0),
                          min(end + 1, offsets.size - 1)))
        k = end + 1
    if not found:
        return None
    zero, low, high = min(found, key=lambda item: abs(item[0]))
    return {"zero": float(zero), "low": float(offsets[low]), "high": float(offsets[high]),
            "unanimous": bool(fraction[low] == 1 and fraction[high] == -1)}


def vote_signs_ok(offsets, votes, transitions, majority=0.5):
    """True when the lowest offset votes early and the highest late, each by a clear majority.

    A clear majority is a signed count of at least half the transitions (three votes in four the
    same way), so that edge samples that fall at random, as with swapped edge clocks, do not pass
    by chance.
    """
    _, fraction, _ = _vote_table(offsets, votes, transitions)
    return bool(fraction[0] >= majority and fraction[-1] <= -majority)


# Energy

def energy(time, currents, volts, start, stop):
    """Energy in J drawn from each supply between start and stop.

    currents are the supply sources' branch currents as ngspice reports them
    (negative while the source delivers power), volts the source voltages.
    """
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"energy window {start}..{stop} outside the run")
    window = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[window], [stop]))
    result = {}
    for name, current in currents.items():
        i = np.concatenate(([np.interp(start, time, current)], current[window],
                            [np.interp(stop, time, current)]))
        result[name] = -volts[name] * np.trapezoid(i, t)
    return result
