"""Package trace model: per-length RLGC, its ladder fit, and the netlist in channel/channel.sp."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "channel.sp"
REFERENCE_HZ = 5e9


@dataclass(frozen=True)
class Trace:
    # geometry and stack
    length_mm: float = 12.0
    sections: int = 12
    delay_ps_per_mm: float = 6.5
    z0_ohm: float = 50.0

    # conductor: 2 um x 2 um fine-line copper, skin depth reaches half the thickness near 3 GHz
    rdc_ohm_per_mm: float = 4.18
    skin_corner_hz: float = 3.0e9
    skin_poles_hz: tuple = (3.0e9, 12.0e9, 60.0e9)

    # build-up dielectric
    loss_tangent: float = 0.02
    debye_poles_hz: tuple = (0.2e9, 2.0e9, 20.0e9)

    # Coupling to each neighbour at 4 um pitch on an inner layer. The dielectric is close to homogeneous,
    # so inductive and capacitive coupling are equal and the far-end crosstalk comes from the loss.
    k_inductive: float = 0.36
    k_capacitive: float = 0.36
    k_far_ratio: float = 0.35  # line 1 to line 3, as a fraction of k_inductive

    # bump and package via at each end
    bump_l: float = 30e-12
    bump_c: float = 25e-15
    via_l: float = 90e-12
    via_c: float = 40e-15

    @property
    def inductance_per_mm(self):
        """Total loop inductance at the reference frequency, set by Z0 and the delay."""
        return self.z0_ohm * self.delay_ps_per_mm * 1e-12

    @property
    def external_inductance_per_mm(self):
        # The skin branches add internal inductance, so the external part is what is left at 5 GHz.
        omega = 2 * np.pi * REFERENCE_HZ
        internal = skin_impedance(self, np.array([REFERENCE_HZ]))[0].imag / omega
        return self.inductance_per_mm - internal

    @property
    def capacitance_per_mm(self):
        return self.delay_ps_per_mm * 1e-12 / self.z0_ohm


def skin_target(trace, freq):
    """Series impedance of the conductor above its external inductance, per mm."""
    return trace.rdc_ohm_per_mm * np.sqrt(1 + 1j * freq / trace.skin_corner_hz)


def skin_branches(trace, freq=None):
    """Parallel R-L branches in series with Rdc, fitted to skin_target by non-negative least squares.

    Each branch is Rk || Lk with a fixed corner Rk / (2 pi Lk); only Rk is fitted. Returns a list of
    (R, L) per mm.
    """
    if freq is None:
        freq = np.logspace(7, np.log10(20e9), 120)
    target = skin_target(trace, freq) - trace.rdc_ohm_per_mm
    columns = []
    for pole in trace.skin_poles_hz:
        x = 1j * freq / pole
        columns.append(x / (1 + x))
    basis = np.array(columns).T
    weight = 1 / np.abs(skin_target(trace, freq))
    system = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    resistances, _ = nnls(system, rhs)
    if np.any(resistances <= 0):
        raise ValueError(f"skin fit gave a non-positive branch: {resistances}")
    return [(r, r / (2 * np.pi * pole)) for r, pole in zip(resistances, trace.skin_poles_hz)]


def skin_impedance(trace, freq):
    """Z per mm of the fitted conductor alone: Rdc and the skin branches."""
    z = np.full(np.shape(freq), trace.rdc_ohm_per_mm, dtype=complex)
    for r, l in skin_branches(trace):
        jwl = 1j * 2 * np.pi * freq * l
        z = z + r * jwl / (r + jwl)
    return z


def series_impedance(trace, freq):
    return skin_impedance(trace, freq) + 1j * 2 * np.pi * freq * trace.external_inductance_per_mm


def debye_branches(trace, freq=None):
    """Series R-C branches across the line capacitance for a loss tangent near constant.

    The branch capacitances are fitted to the conductance omega C tan(delta) by non-negative least squares, and
    C_inf is chosen so that the total capacitance at 5 GHz is the nominal one. Returns (C_inf, [(R, C)]).
    """
    if freq is None:
        freq = np.logspace(8, np.log10(30e9), 120)
    omega = 2 * np.pi * freq
    c_line = trace.capacitance_per_mm
    target = omega * c_line * trace.loss_tangent
    columns = []
    for pole in trace.debye_poles_hz:
        tau = 1 / (2 * np.pi * pole)
        columns.append((omega**2 * tau) / (1 + (omega * tau) ** 2))
    basis = np.array(columns).T / target[:, None]
    capacitances, _ = nnls(basis, np.ones_like(freq))
    if np.any(capacitances <= 0):
        raise ValueError(f"dielectric fit gave a non-positive branch: {capacitances}")
    branches = [(1 / (2 * np.pi * pole * c), c) for c, pole in zip(capacitances, trace.debye_poles_hz)]
    omega_ref = 2 * np.pi * 5e9
    extra = sum(c / (1 + (omega_ref * r * c) ** 2) for r, c in branches)
    c_inf = c_line - extra
    if c_inf <= 0:
        raise ValueError("dielectric branches exceed the line capacitance")
    return c_inf, branches


def shunt_admittance(trace, freq):
    omega = 2 * np.pi * freq
    c_inf, branches = debye_branches(trace)
    y = 1j * omega * c_inf
    for r, c in branches:
        y = y + 1 / (r + 1 / (1j * omega * c))
    return y


def characteristic_impedance(trace, freq):
    return np.sqrt(series_impedance(trace, freq) / shunt_admittance(trace, freq))


# Netlist

def _fmt(value):
    return f"{value:.6g}"


def _line(lines, trace, tag, coupled):
    """One line of the ladder, nodes TAG_0 to TAG_N. Section s runs from node s-1 to node s."""
    n = trace.sections
    dz = trace.length_mm / n
    rdc = trace.rdc_ohm_per_mm * dz
    lext = trace.external_inductance_per_mm * dz
    skins = [(r * dz, l * dz) for r, l in skin_branches(trace)]
    c_inf, debyes = debye_branches(trace)
    c_mutual = trace.k_capacitive * trace.capacitance_per_mm if coupled else 0.0

    def node(s):
        return f"{tag}_{s}"

    for s in range(1, n + 1):
        a, b = node(s - 1), node(s)
        chain = [f"{tag}_{s}r"] + [f"{tag}_{s}s{k}" for k in range(len(skins))] + [b]
        lines.append(f"r{tag}_{s} {a} {chain[0]} {_fmt(rdc)}")
        for k, (r, l) in enumerate(skins):
            lines.append(f"rs{tag}_{s}_{k} {chain[k]} {chain[k + 1]} {_fmt(r)}")
            lines.append(f"ls{tag}_{s}_{k} {chain[k]} {chain[k + 1]} {_fmt(l)}")
        lines.append(f"l{tag}_{s} {chain[-2]} {b} {_fmt(lext)}")

    # Each shunt sits at a node; the two end nodes carry half a section.
    # The ground capacitance leaves room for the mutual capacitance, so every line has the same total.
    for s in range(n + 1):
        scale = 0.5 if s in (0, n) else 1.0
        x = node(s)
        c_ground = (c_inf - (2 * c_mutual if coupled else 0.0)) * dz * scale
        lines.append(f"c{tag}_{s} {x} 0 {_fmt(c_ground)}")
        for k, (r, c) in enumerate(debyes):
            lines.append(f"rd{tag}_{s}_{k} {x} {tag}_{s}d{k} {_fmt(r / (dz * scale))}")
            lines.append(f"cd{tag}_{s}_{k} {tag}_{s}d{k} 0 {_fmt(c * dz * scale)}")


def _discontinuity(lines, trace, name, die, line_end):
    """Bump then package via between the die pad and the trace."""
    lines.append(f"lb{name} {die} {name}_b {_fmt(trace.bump_l)}")
    lines.append(f"cb{name} {name}_b 0 {_fmt(trace.bump_c)}")
    lines.append(f"lv{name} {name}_b {line_end} {_fmt(trace.via_l)}")
    lines.append(f"cv{name} {line_end} 0 {_fmt(trace.via_c)}")


def netlist(trace=Trace()):
    c_inf, debyes = debye_branches(trace)
    dz = trace.length_mm / trace.sections
    c_mutual = trace.k_capacitive * trace.capacitance_per_mm * dz
    out = [
        f"* {trace.length_mm:g} mm organic-package trace, RLGC ladder with skin and dielectric branches",
        "* Written by channel/make_channel.py; edit the parameters there, not this file.",
        f"* {trace.sections} sections of {dz:g} mm, {trace.delay_ps_per_mm:g} ps/mm, "
        f"Z0 {trace.z0_ohm:g} ohm lossless, Rdc {trace.rdc_ohm_per_mm:g} ohm/mm, "
        f"tan delta {trace.loss_tangent:g}",
        "* Plain R, L, C and K: this is a testbench model of the package, not part of the IP.",
        "",
    ]

    # single line
    out.append(".subckt channel1 near far")
    _discontinuity(out, trace, "n", "near", "w_0")
    _discontinuity(out, trace, "f", "far", f"w_{trace.sections}")
    _line(out, trace, "w", coupled=False)
    out.append(".ends channel1")
    out.append("")

    # three coupled lines
    out.append(".subckt channel3 near1 near2 near3 far1 far2 far3")
    for k in (1, 2, 3):
        _discontinuity(out, trace, f"n{k}", f"near{k}", f"w{k}_0")
        _discontinuity(out, trace, f"f{k}", f"far{k}", f"w{k}_{trace.sections}")
        _line(out, trace, f"w{k}", coupled=True)

    # The outer lines get one Cm to ground on their open side, standing for the quiet wire beyond.
    n = trace.sections
    for s in range(n + 1):
        scale = 0.5 if s in (0, n) else 1.0
        cm = _fmt(c_mutual * scale)
        out.append(f"cm12_{s} w1_{s} w2_{s} {cm}")
        out.append(f"cm23_{s} w2_{s} w3_{s} {cm}")
        out.append(f"co1_{s} w1_{s} 0 {cm}")
        out.append(f"co3_{s} w3_{s} 0 {cm}")
    far = trace.k_inductive * trace.k_far_ratio
    for s in range(1, n + 1):
        out.append(f"k12_{s} lw1_{s} lw2_{s} {_fmt(trace.k_inductive)}")
        out.append(f"k23_{s} lw2_{s} lw3_{s} {_fmt(trace.k_inductive)}")
        out.append(f"k13_{s} lw1_{s} lw3_{s} {_fmt(far)}")
    out.append(".ends channel3")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=NETLIST)
    args = parser.parse_args()
    args.output.write_text(netlist())
    trace = Trace()
    for f in (1e9, 5e9):
        z = characteristic_impedance(trace, np.array([f]))[0]
        print(f"|Zc| at {f / 1e9:g} GHz = {abs(z):.1f} ohm")


if __name__ == "__main__":
    main()
