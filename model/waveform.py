"""Waveform measurements that the model and the benches share: a trapezoid pulse through a transfer
function, and the NRZ delay and inner eye of a received waveform.

The model owns them, and the benches import them from here, so that the model never imports a bench.
"""

import numpy as np


class MeasureError(RuntimeError):
    pass


# A pulse through a transfer function

def pulse_spectrum(freq, amplitude, width, edge, start):
    """Fourier transform of a trapezoid pulse with linear edges, width taken at half height."""
    freq = np.asarray(freq, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_from_response(step_hz, response, dc_gain, times, amplitude, width, edge, start):
    """Time response to the trapezoid pulse from a transfer function on a uniform grid k * step_hz.

    response holds H at k = 1, 2, ... and dc_gain is H at 0. The result is periodic in 1 / step_hz, so
    the response must settle within that window.
    """
    response = np.asarray(response)
    freq = step_hz * np.arange(1, len(response) + 1)
    spectrum = pulse_spectrum(freq, amplitude, width, edge, start) * response
    times = np.asarray(times, dtype=float)
    phase = np.exp(2j * np.pi * np.outer(times, freq))
    area = amplitude * width * dc_gain
    return step_hz * (area + 2 * np.real(phase @ spectrum))


# Eye of a received NRZ waveform

def resample(time, values, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def nrz_delay(time, volts, bits, unit, start, threshold, max_delay):
    """Delay of the received waveform against the sent NRZ, by cross-correlation."""
    step = unit / 50
    grid, wave = resample(time, volts - threshold, step)
    best, best_score = None, -np.inf
    for delay in np.arange(0.0, max_delay, step):
        index = np.floor((grid - start - delay) / unit).astype(int)
        inside = (index >= 0) & (index < len(bits))
        if inside.sum() < len(bits) * 25:
            continue
        symbols = 2.0 * bits[index[inside]] - 1.0
        score = np.dot(symbols, wave[inside]) / inside.sum()
        if score > best_score:
            best, best_score = delay, score
    if best is None or best_score <= 0:
        raise MeasureError("received waveform does not correlate with the sent bits")
    return best


def eye(time, volts, bits, unit, start, threshold, delay, first, last, bins=100):
    """Inner eye of bits first..last-1 at the pad.

    The eye is folded on the bit period after the delay found by nrz_delay.
    Height is the largest vertical opening over the phases. Width is the
    horizontal opening at the threshold, around the phase of that height,
    with linear interpolation at both ends, and centre is the middle of that
    opening in UI from the start of the bit.
    """
    if not 0 <= first < last <= len(bits):
        raise MeasureError(f"bit range {first}..{last} outside 0..{len(bits)}")
    phases = (np.arange(bins) + 0.5) / bins * unit
    top = np.full(bins, np.inf)
    bottom = np.full(bins, -np.inf)
    for n in range(first, last):
        sample_times = start + delay + n * unit + phases
        if sample_times[-1] > time[-1]:
            raise MeasureError(f"bit {n} lies beyond the end of the run")
        values = np.interp(sample_times, time, volts)
        if bits[n]:
            top = np.minimum(top, values)
        else:
            bottom = np.maximum(bottom, values)
    if not (np.isfinite(top).all() and np.isfinite(bottom).all()):
        raise MeasureError("eye needs both ones and zeros")
    height = top - bottom
    centre = int(np.argmax(height))
    margin = np.minimum(top - threshold, threshold - bottom)
    if margin[centre] <= 0:
        return {"height": max(height[centre], 0.0), "width": 0.0,
                "centre": phases[centre] / unit}
    left = centre
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = centre
    while right < bins - 1 and margin[right + 1] > 0:
        right += 1

    def edge(inner, outer):
        if outer < 0 or outer >= bins:
            return phases[inner] + (0.5 if outer > inner else -0.5) * unit / bins
        fraction = margin[inner] / (margin[inner] - margin[outer])
        return phases[inner] + fraction * (phases[outer] - phases[inner])

    start_edge, stop_edge = edge(left, left - 1), edge(right, right + 1)
    return {"height": height[centre], "width": (stop_edge - start_edge) / unit,
            "centre": 0.5 * (start_edge + stop_edge) / unit}
