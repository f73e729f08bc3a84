"""Eye at the receive pad from the corner's pulse responses."""

import numpy as np

from model import waveform


class EyeError(RuntimeError):
    pass


# The lane's search for the channel delay
DELAY_SEARCH_S = 2e-9

# Long runs of 1s must settle to the pad's high level within this share of the swing, or the
# pulse record is too short (or garbled) for superposition.
STEP_TOLERANCE = 0.05


# Pulse responses

def _pulse(values, name):
    pulse = np.asarray(values, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.all(np.isfinite(pulse)):
        raise EyeError(f"{name} pulse response is missing or not a finite 1-D record")
    return pulse


def pulses(corner):
    """Victim pulse, pair overlap and the two neighbour pulses of a corner, checked for superposition.

    The overlap is what the pad loses when two 1s follow each other, against the sum of their
    single pulses (t = 0 at the first of the two). It carries the difference between rising and
    falling edges, so single pulses alone misplace a long run of 1s when the driver's edges differ.
    A corner without it is superposed from single pulses.
    """
    if not corner.pulse_step_ps > 0:
        raise EyeError(f"corner {corner.name}: pulse step of {corner.pulse_step_ps} ps")
    if not corner.high_v > corner.low_v:
        raise EyeError(f"corner {corner.name}: pad levels {corner.low_v} V and {corner.high_v} V")
    victim = _pulse(corner.pulse_victim, "victim")
    overlap = getattr(corner, "pulse_pair_overlap", None)
    overlap = np.zeros(1) if overlap is None or len(overlap) == 0 else _pulse(overlap, "pair overlap")
    if len(corner.pulse_neighbours) != 2:
        raise EyeError(f"corner {corner.name}: {len(corner.pulse_neighbours)} neighbour pulses, not 2")
    neighbours = [_pulse(p, f"neighbour {k}") for k, p in enumerate(corner.pulse_neighbours)]

    swing = corner.high_v - corner.low_v
    step, unit = corner.pulse_step_ps, corner.unit_interval_ps
    level = folded(victim, step, unit).sum(axis=0) - folded(overlap, step, unit).sum(axis=0)
    worst = np.max(np.abs(level - swing))
    if worst > STEP_TOLERANCE * swing:
        raise EyeError(f"corner {corner.name}: superposed pulses give {corner.low_v + level.min():.3f} "
                       f"to {corner.low_v + level.max():.3f} V for a long run of 1s, not the pad's "
                       f"{corner.high_v:.3f} V")
    return victim, overlap, neighbours


def folded(pulse, step_ps, unit_ps):
    """Cursors of a pulse: row k holds p(phase + k UI) over one UI of phases on the pulse grid."""
    per_unit = unit_ps / step_ps
    if abs(per_unit - round(per_unit)) > 1e-9:
        raise EyeError(f"a UI of {unit_ps} ps is not a whole number of {step_ps} ps steps")
    per_unit = int(round(per_unit))
    rows = -(-pulse.size // per_unit)
    padded = np.zeros(rows * per_unit)
    padded[:pulse.size] = pulse
    return padded.reshape(rows, per_unit)


def _bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError(f"{name} must be a 1-D sequence of 0s and 1s")
    return bits.astype(float)


def _superpose(pulse, bits, times, step_ps, unit_ps):
    grid = np.arange(pulse.size) * step_ps
    first = np.floor(times / unit_ps).astype(int)
    total = np.zeros_like(times)
    if bits.size == 0:
        return total
    for cursor in range(int(np.ceil(grid[-1] / unit_ps)) + 1):
        index = first - cursor
        inside = (index >= 0) & (index < bits.size)
        weight = np.where(inside, bits[np.clip(index, 0, bits.size - 1)], 0.0)
        total += weight * np.interp(times - index * unit_ps, grid, pulse, left=0.0, right=0.0)
    return total


def pad_voltage(corner, bits, neighbour_bits, times_ps):
    """Pad voltage (V) at times_ps for the victim's bits and the two neighbours' bits.

    Bit n of each line is a 1-UI pulse launched n UI after t = 0, and each pair of 1s on the victim
    takes off the corner's pair overlap. Before bit 0 and after the last bit every line sends 0s.
    """
    victim, overlap, neighbours = pulses(corner)
    if len(neighbour_bits) != 2:
        raise EyeError(f"need the bits of 2 neighbours, got {len(neighbour_bits)}")
    times = np.asarray(times_ps, dtype=float)
    if not np.all(np.isfinite(times)):
        raise EyeError("times must be finite")

    step, unit = corner.pulse_step_ps, corner.unit_interval_ps
    bits = _bits(bits, "victim bits")
    pairs = bits[:-1] * bits[1:]
    volts = (corner.low_v + _superpose(victim, bits, times, step, unit)
             - _superpose(overlap, pairs, times, step, unit))
    for k, (pulse, line) in enumerate(zip(neighbours, neighbour_bits)):
        volts += _superpose(pulse, _bits(line, f"neighbour {k} bits"), times, step, unit)
    return volts


# Peak distortion

def _opening(margin, centre, spacing):
    """Width of the open stretch of margin > 0 around index centre, ends interpolated."""
    if margin[centre] <= 0:
        return 0.0, centre * spacing
    left = centre
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = centre
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1

    def end(inner, outer):
        if outer < 0 or outer >= margin.size:
            return inner * spacing
        return (inner + margin[inner] / (margin[inner] - margin[outer]) * (outer - inner)) * spacing

    start, stop = end(left, left - 1), end(right, right + 1)
    return float(stop - start), float(0.5 * (start + stop))


def _extremes(cursors, overlaps, pick):
    """Extreme victim level with the bit under test at each row, for each bit value.

    Row r of cursors holds the pulse r UI after its launch, and row r of overlaps the pair term of
    the bits launched r and r - 1 UI before. The pair terms tie each bit to the next, so the
    extreme is found by dynamic programming over the rows from both ends (state: the bit at the
    boundary). pick is np.minimum or np.maximum. Returns levels above low_v, shape (2, rows, N).
    """
    rows, phases = cursors.shape
    pair = np.zeros((rows + 1, phases))
    pair[1:rows] = overlaps[1:rows]
    blocked = np.inf if pick is np.minimum else -np.inf

    # best of the rows before r (later launches) and after r (earlier launches), by boundary bit
    before = np.empty((rows + 1, 2, phases))
    before[0] = [np.zeros(phases), np.full(phases, blocked)]
    for r in range(rows):
        for bit in (0, 1):
            before[r + 1, bit] = bit * cursors[r] + pick(before[r, 0], before[r, 1] - bit * pair[r])
    after = np.empty((rows + 1, 2, phases))
    after[rows] = [np.zeros(phases), np.full(phases, blocked)]
    for r in range(rows - 1, -1, -1):
        for bit in (0, 1):
            after[r, bit] = (bit * cursors[r]
                             + pick(after[r + 1, 0], after[r + 1, 1] - bit * pair[r + 1]))

    levels = np.empty((2, rows, phases))
    for bit in (0, 1):
        for r in range(rows):
            later = pick(before[r, 0], before[r, 1] - bit * pair[r])
            earlier = pick(after[r + 1, 0], after[r + 1, 1] - bit * pair[r + 1])
            levels[bit, r] = later + bit * cursors[r] + earlier
    return levels


def peak_distortion(corner):
    """Worst eye of the victim with both neighbours at their worst, by peak-distortion analysis.

    Returns the height (mV) at the best sampling time, the margins above and below the slicer
    threshold there, the width (UI) at the threshold, and the centre of that opening in ps after
    the source edge of the bit under test.
    """
    victim, overlap, neighbours = pulses(corner)
    step, unit = corner.pulse_step_ps, corner.unit_interval_ps
    cursors = folded(victim, step, unit)
    overlaps = np.zeros_like(cursors)
    pair_rows = folded(overlap, step, unit)[:cursors.shape[0]]
    overlaps[:pair_rows.shape[0]] = pair_rows

    # neighbours' worst at each phase
    low_crosstalk = sum(np.minimum(folded(p, step, unit), 0).sum(axis=0) for p in neighbours)
    high_crosstalk = sum(np.maximum(folded(p, step, unit), 0).sum(axis=0) for p in neighbours)

    # worst 1 and worst 0 with the bit under test at each row, in time order
    top = corner.low_v + _extremes(cursors, overlaps, np.minimum)[1] + low_crosstalk
    bottom = corner.low_v + _extremes(cursors, overlaps, np.maximum)[0] + high_crosstalk
    top, bottom = top.reshape(-1), bottom.reshape(-1)

    height = top - bottom
    best = int(np.argmax(height))
    margin = np.minimum(top - corner.vref_v, corner.vref_v - bottom)
    width, centre = _opening(margin, best, step)
    return {
        "height_mv": 1e3 * float(height[best]),
        "above_mv": 1e3 * float(top[best] - corner.vref_v),
        "below_mv": 1e3 * float(corner.vref_v - bottom[best]),
        "sample_ps": best * step,
        "width_ui": width / unit,
        "centre_ps": centre,
    }


# Edge positions

def edge_offsets(corner, bits=2048, seed=7):
    """Threshold crossings of a random run, in UI from their median.

    The victim and both neighbours send independent random bits. Each transition's crossing is
    the one nearest the eye's nominal crossing, half a UI before the centre of the opening.
    """
    opening = peak_distortion(corner)
    unit = corner.unit_interval_ps
    rng = np.random.default_rng(seed)
    victim = rng.integers(0, 2, bits)
    neighbour_bits = rng.integers(0, 2, (2, bits))

    transitions = np.nonzero(victim[1:] != victim[:-1])[0] + 1
    nominal = transitions * unit + opening["centre_ps"] - unit / 2
    window = np.arange(-unit / 2, unit / 2, 1.0)
    volts = pad_voltage(corner, victim, neighbour_bits, nominal[:, None] + window[None, :])
    rising = victim[transitions] == 1
    signed = np.where(rising[:, None], 1.0, -1.0) * (volts - corner.vref_v)

    crossings = []
    for row in signed:
        index = np.nonzero((row[:-1] <= 0) & (row[1:] > 0))[0]
        if index.size == 0:
            raise EyeError(f"corner {corner.name}: a transition never crosses the threshold")
        nearest = index[np.argmin(np.abs(window[index]))]
        fraction = -row[nearest] / (row[nearest + 1] - row[nearest])
        crossings.append(window[nearest] + fraction)
    crossings = np.array(crossings) / unit
    return crossings - np.median(crossings)


# Eye of a lane run

def lane_eye(corner, bits, neighbour_bits, unit_s, first, last, step_ps=1.0):
    """Eye of bits first..last-1 of a lane run, rebuilt by superposition.

    The waveform is measured with the lane's own eye code (model.waveform, which the lane bench imports), bit 0 at t = 0, so
    the model and the transistor lane are compared like with like. unit_s is the lane's unit
    interval and must be the corner's. Every line sends 0s before bit 0 here, while the lane's
    sources may start at their first bit's level, so the window should start a few bits in.
    """
    unit_ps = unit_s * 1e12
    if abs(unit_ps - corner.unit_interval_ps) > 1e-6:
        raise EyeError(f"the pulse responses are for {corner.unit_interval_ps} ps bits, "
                       f"not {unit_ps} ps")
    bits = np.asarray(bits)
    victim, _, _ = pulses(corner)
    tail_ps = victim.size * corner.pulse_step_ps
    times_ps = np.arange(0.0, bits.size * unit_ps + tail_ps + 2e12 * DELAY_SEARCH_S, step_ps)
    volts = pad_voltage(corner, bits, neighbour_bits, times_ps)
    times_s = times_ps * 1e-12

    delay = waveform.nrz_delay(times_s, volts, bits, unit_s, 0.0, corner.vref_v, DELAY_SEARCH_S)
    shape = waveform.eye(times_s, volts, bits, unit_s, 0.0, corner.vref_v, delay, first, last)
    return {"height_mv": 1e3 * float(shape["height"]), "width_ui": float(shape["width"]),
            "centre_ui": float(shape["centre"]), "delay_s": float(delay)}


def error_pct(model, lane):
    """100 |model - lane| / lane, for the eye height or width."""
    if not (np.isfinite(model) and np.isfinite(lane)) or lane <= 0:
        raise EyeError(f"cannot compare a model figure of {model} with a lane figure of {lane}")
    return 100.0 * abs(model - lane) / lane
