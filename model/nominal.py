"""A nominal corner for the rtl bench, which runs at no process corner.

It is an estimate from equations, not from block simulations. The pulse responses come from the
package trace's RLGC equations, three coupled lines between a 50 ohm driver with 30 ps edges and the
50 ohm termination with 200 fF at each pad, which give -4.0 dB through and -26 dB of far-end
crosstalk from each neighbour at 1 GHz. The PI tables are uniform, the termination and its replica
follow the rx_term law, and the slicer decides 60 ps after its clock.
"""

import numpy as np

from channel.make_channel import Trace, shunt_admittance, skin_impedance
from model.corner import CODES, Corner
from model.waveform import pulse_from_response

VDD = 1.8
UI_PS = 500.0
CLOCK_PERIOD_PS = 1000.0

# driver and receiver
DRIVE_OHM = 50.0
TERM_OHM = 50.0
EDGE_PS = 30.0
PAD_F = 200e-15

# pulse window and spectrum
PULSE_STEP_PS = 1.0
PULSE_LENGTH_PS = 6000.0
SPECTRUM_STEP_HZ = 100e6
SPECTRUM_STOP_HZ = 60e9

# termination law
BASE_LSB = 42
CENTRE_CODE = 32
CENTRE_OHM = 100.0

# The forwarded clock crosses the same channel, and the clock receiver, mixer and CML-to-CMOS are
# taken as 300 ps more.
CLOCK_PATH_PS = 300.0
PI_STEP_PS = CLOCK_PERIOD_PS / CODES
SLICER_INSTANT_PS = 60.0


def _abcd(z=None, y=None, count=1):
    """Chain matrices of a series impedance or a shunt admittance, one per frequency."""
    m = np.zeros((count, 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    if z is not None:
        m[:, 0, 1] = z
    if y is not None:
        m[:, 1, 0] = y
    return m


def _chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


def _line_matrices(trace, freq):
    """Per-mm series impedance and shunt admittance matrices of the three coupled lines."""
    w = 2j * np.pi * freq
    coupling = np.array([[1.0, trace.k_inductive, trace.k_inductive * trace.k_far_ratio],
                         [trace.k_inductive, 1.0, trace.k_inductive],
                         [trace.k_inductive * trace.k_far_ratio, trace.k_inductive, 1.0]])
    skin = skin_impedance(trace, freq)
    z = (skin[:, None, None] * np.eye(3)
         + w[:, None, None] * trace.external_inductance_per_mm * coupling)
    mutual = trace.k_capacitive * trace.capacitance_per_mm
    neighbours = np.array([[0.0, 1.0, 0.0], [1.0, 0.0, 1.0], [0.0, 1.0, 0.0]])
    y = (shunt_admittance(trace, freq)[:, None, None] * np.eye(3)
         - w[:, None, None] * mutual * neighbours)
    return z, y


def transfer(freq, driven=1, trace=Trace()):
    """Middle line's far pad voltage over the open-circuit voltage of the driver on line `driven`.

    Three coupled lines, each with bump, via and pad at both ends, a 50 ohm driver at the near end
    (the quiet ones at AC ground) and the 50 ohm termination at the far end. The line itself is solved
    exactly: [V; I] at its far end is expm(M length) [V; I] at its near end, M = [[0, -Z], [-Y, 0]].
    """
    freq = np.asarray(freq, dtype=float)
    count = len(freq)
    w = 2j * np.pi * freq
    z, y = _line_matrices(trace, freq)
    system = np.zeros((count, 6, 6), dtype=complex)
    system[:, :3, 3:] = -z
    system[:, 3:, :3] = -y
    values, vectors = np.linalg.eig(system * trace.length_mm)
    line = vectors @ (np.exp(values)[:, :, None] * np.linalg.inv(vectors))
    t11, t12, t21, t22 = line[:, :3, :3], line[:, :3, 3:], line[:, 3:, :3], line[:, 3:, 3:]

    pad = _abcd(y=w * PAD_F, count=count)
    bump_via = [_abcd(z=w * trace.bump_l, count=count), _abcd(y=w * trace.bump_c, count=count),
                _abcd(z=w * trace.via_l, count=count), _abcd(y=w * trace.via_c, count=count)]
    near = _chain(_abcd(z=np.full(count, DRIVE_OHM, dtype=complex), count=count), pad, *bump_via)
    far = _chain(*bump_via[::-1], pad)

    # near end as a Thevenin source, far end as a load
    source = np.zeros((count, 3), dtype=complex)
    source[:, driven] = 1 / near[:, 0, 0]
    z_near = np.eye(3) * (near[:, 0, 1] / near[:, 0, 0])[:, None, None]
    to_pad = far[:, 0, 0] + far[:, 0, 1] / TERM_OHM
    y_far = np.eye(3) * ((far[:, 1, 0] + far[:, 1, 1] / TERM_OHM) / to_pad)[:, None, None]

    lhs = (t22 - t21 @ z_near) - y_far @ (t12 - t11 @ z_near)
    rhs = (y_far @ t11 - t21) @ source[:, :, None]
    current = np.linalg.solve(lhs, rhs)
    far_v = t11 @ source[:, :, None] + (t12 - t11 @ z_near) @ current
    return far_v[:, 1, 0] / to_pad


def dc_gain(trace=Trace()):
    return TERM_OHM / (DRIVE_OHM + trace.rdc_ohm_per_mm * trace.length_mm + TERM_OHM)


def pulse_responses(trace=Trace()):
    """Victim, pair overlap and neighbour pulses in volts at the middle line's far pad.

    Each is sampled every PULSE_STEP_PS from t = 0. The network is linear and the driver's edges
    are equal, so the overlap of two 1s in a row comes out as numerical noise.
    """
    freq = SPECTRUM_STEP_HZ * np.arange(1, int(SPECTRUM_STOP_HZ / SPECTRUM_STEP_HZ) + 1)
    times = np.arange(0.0, PULSE_LENGTH_PS, PULSE_STEP_PS) * 1e-12
    shape = dict(amplitude=VDD, edge=EDGE_PS * 1e-12, start=0.0)
    unit = UI_PS * 1e-12
    through = transfer(freq, 1, trace)
    victim = pulse_from_response(SPECTRUM_STEP_HZ, through, dc_gain(trace), times, width=unit, **shape)
    pair = pulse_from_response(SPECTRUM_STEP_HZ, through, dc_gain(trace), times, width=2 * unit, **shape)
    overlap = victim + np.interp(times - unit, times, victim, left=0.0) - pair
    neighbours = [pulse_from_response(SPECTRUM_STEP_HZ, transfer(freq, line, trace), 0.0, times,
                                      width=unit, **shape) for line in (0, 2)]
    return victim, overlap, neighbours


def half_ohm(code):
    """One termination half: an always-on base of 42 LSB plus the code, 100 ohm at code 32."""
    return CENTRE_OHM * (BASE_LSB + CENTRE_CODE) / (BASE_LSB + np.asarray(code, dtype=float))


def channel_delay_ps(victim):
    """Time of the pulse's first half-height crossing, less the half edge of the source."""
    above = np.nonzero(victim >= 0.5 * victim.max())[0][0]
    return above * PULSE_STEP_PS - EDGE_PS / 2


def nominal_corner(reference_ohm=100.0, name="nominal"):
    """The nominal corner, with the given reference resistor on the replica's pin."""
    trace = Trace()
    victim, overlap, neighbours = pulse_responses(trace)
    gain = dc_gain(trace)
    low_v = VDD / 2 * (1 - gain)
    high_v = low_v + VDD * gain

    codes = np.arange(CODES)
    start = channel_delay_ps(victim) + CLOCK_PATH_PS
    clock = {
        "clk_d": start + codes * PI_STEP_PS,
        "clk_db": start + UI_PS + codes * PI_STEP_PS,
        "clk_e": start + (codes + 16) * PI_STEP_PS,
        "clk_eb": start + UI_PS + (codes + 16) * PI_STEP_PS,
    }

    ohm = half_ohm(codes)
    pin = VDD * ohm / (ohm + reference_ohm)
    node = VDD * ohm[:, None] / (ohm[None, :] + ohm[:, None])

    corner = Corner(
        name=name,
        vdd=VDD,
        temp=25.0,
        drive_legs=8,
        drive_ohm=DRIVE_OHM,
        pulse_step_ps=PULSE_STEP_PS,
        pulse_victim=victim.tolist(),
        pulse_neighbours=[pulse.tolist() for pulse in neighbours],
        pulse_pair_overlap=overlap.tolist(),
        low_v=float(low_v),
        high_v=float(high_v),
        vref_v=VDD / 2,
        clock_rising_ps={output: table.tolist() for output, table in clock.items()},
        clock_duty_pct={output: 50.0 for output in clock},
        slicer_instant_ps=SLICER_INSTANT_PS,
        term_up_ohm=ohm.tolist(),
        term_dn_ohm=ohm.tolist(),
        reference_ohm=float(reference_ohm),
        replica_pin_v=pin.tolist(),
        replica_node_v=node.tolist(),
        replica_vref_v=VDD / 2,
    )
    return corner.check()
