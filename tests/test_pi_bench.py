"""benches/pi.sp measures a stand-in PI whose phases, duties, delay and power are known."""

import math

import pytest

from benches import pi_table
from benches.pi_table import OUTPUTS, SimulationError

# Stand-in transistors for the copies of the next stages, so that the run needs no kit
HEADER = """* stand-in models
.param vdd=1.8
.temp 25
.model stand_n nmos level=1 vto=0.45 kp=200u
.model stand_p pmos level=1 vto=-0.45 kp=80u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_n w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 nf=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_p w={w*1u} l={l*1u}
.ends
"""

# Each mixer weighs a sine and a cosine by its code's I and Q weights, which reach it after a
# transport delay and then an RC, and each output is high while the mix exceeds its own offset
# (plus, from rest, an offset that dies away over 50 ns). The supply feeds only a 1 kohm load
# and the bias.
OFFSETS = {"d": 0.05, "e": -0.03}
LOAD_MW = 1.8 ** 2 / 1.0
BIAS_MW = 0.1 * 1.8


def mixer(tag, units, sign_i, sign_q):
    total = "+".join(f"v({units}{k})" for k in range(16))
    return f"""bn_{tag} n_{tag} vss v = ({total})/{{vdd}}
bwi_{tag} wi0_{tag} vss v = 2*(1 - 2*v({sign_i})/{{vdd}})*(16 - v(n_{tag}))/16
bwq_{tag} wq0_{tag} vss v = 2*(1 - 2*v({sign_q})/{{vdd}})*v(n_{tag})/16
rwi_{tag} wi0_{tag} wi1_{tag} 50
rwq_{tag} wq0_{tag} wq1_{tag} 50
twi_{tag} wi1_{tag} vss wi2_{tag} vss z0=50 td={{stand_delay}}
twq_{tag} wq1_{tag} vss wq2_{tag} vss z0=50 td={{stand_delay}}
rwil_{tag} wi2_{tag} vss 50
rwql_{tag} wq2_{tag} vss 50
bwib_{tag} wi4_{tag} vss v = v(wi2_{tag})
bwqb_{tag} wq4_{tag} vss v = v(wq2_{tag})
rwit_{tag} wi4_{tag} wi3_{tag} 1k
rwqt_{tag} wq4_{tag} wq3_{tag} 1k
cwit_{tag} wi3_{tag} vss {{stand_tau/1k}}
cwqt_{tag} wq3_{tag} vss {{stand_tau/1k}}
bmix_{tag} mix_{tag} vss v = v(wi3_{tag})*sin(6.283185307179586e9*time) - v(wq3_{tag})*cos(6.283185307179586e9*time) - {OFFSETS[tag]} - {{stand_start}}*exp(-time/50n)
"""


def cells(delay, tau, start=0):
    ports = ("i ib q qb ibias " + " ".join(f"dt{k}" for k in range(16)) + " dsi dsq "
             + " ".join(f"et{k}" for k in range(16)) + " esi esq clk_d clk_db clk_e clk_eb vdd vss")
    return f""".param stand_delay={delay} stand_tau={tau} stand_start={start}
.subckt pad_esd pad vdd vss
c1 pad vss 200f
.ends pad_esd
.subckt rx_term pad up0 up1 up2 up3 up4 up5 dn0 dn1 dn2 dn3 dn4 dn5 vdd vss
r1 pad vdd 100
r2 pad vss 100
.ends rx_term
.subckt clk_rx pad out outb vdd vss
bout out vss v = v(vdd)/2*(1 + tanh((v(pad) - v(vdd)/2)*5))
boutb outb vss v = v(vdd)/2*(1 - tanh((v(pad) - v(vdd)/2)*5))
.ends clk_rx
.subckt pi {ports}
rbias ibias vss 5k
{mixer("d", "dt", "dsi", "dsq")}
{mixer("e", "et", "esi", "esq")}
bd clk_d vss v = v(vdd)/2*(1 + tanh(v(mix_d)/0.3))
bdb clk_db vss v = v(vdd)/2*(1 - tanh(v(mix_d)/0.3))
be clk_e vss v = v(vdd)/2*(1 + tanh(v(mix_e)/0.3))
beb clk_eb vss v = v(vdd)/2*(1 - tanh(v(mix_e)/0.3))
rload vdd vss 1k
.ends pi
"""


def weights(code):
    quadrant, units = divmod(code % 64, 16)
    if quadrant % 2:
        units = 16 - units
    sign_i = -1 if quadrant in (1, 2) else 1
    sign_q = -1 if quadrant >= 2 else 1
    return sign_i * (16 - units) / 16, sign_q * units / 16


def expected(code):
    """Each output's phase in ps (up to one offset for all) and duty in %."""
    phases, duties = {}, {}
    for mixer_tag, rising, falling, shift in (("d", "clk_d", "clk_db", 0), ("e", "clk_e", "clk_eb", 16)):
        weight_i, weight_q = weights(code + shift)
        size = math.hypot(weight_i, weight_q)
        angle = math.atan2(weight_q, weight_i)
        bend = math.asin(OFFSETS[mixer_tag] / size)
        phases[rising] = (angle + bend) / (2 * math.pi) * 1000
        phases[falling] = (angle + math.pi - bend) / (2 * math.pi) * 1000
        duties[rising] = 50 - 100 * bend / math.pi
        duties[falling] = 50 + 100 * bend / math.pi
    return phases, duties


def folded(value):
    return value - 1000 * math.floor((value + 500) / 1000)


def run(tmp_path, delay, tau, start=0):
    (tmp_path / "header.sp").write_text(HEADER)
    (tmp_path / "cells.sp").write_text(cells(delay, tau, start))
    deck = pi_table.deck(tmp_path / "header.sp", tmp_path / "cells.sp")
    return pi_table.run_ngspice(deck, tmp_path / "run", "pi")


@pytest.fixture(scope="module")
def quick(tmp_path_factory):
    text = run(tmp_path_factory.mktemp("quick"), "300p", "1p")
    return text, pi_table.measure(text)


@pytest.fixture(scope="module")
def late(tmp_path_factory):
    text = run(tmp_path_factory.mktemp("late"), "1.2n", "1p")
    return text, pi_table.measure(text)


def test_table_follows_the_mixer(quick):
    result = quick[1]
    for name in OUTPUTS:
        start = expected(0)[0][name]
        for code in range(64):
            want = expected(code)[0][name] - start
            got = result["phase_ps"][name][code] - result["phase_ps"][name][0]
            assert abs(folded(got - want)) < 0.05, (name, code)
    assert result["monotonic"]
    steps = [folded(expected(code + 1)[0]["clk_d"] - expected(code)[0]["clk_d"]) for code in range(64)]
    assert result["step_max_ps"]["clk_d"] == pytest.approx(max(steps), abs=0.05)
    assert result["step_min_ps"]["clk_d"] == pytest.approx(min(steps), abs=0.05)


def test_duty_at_every_code_and_over_ten_cycles(quick):
    result = quick[1]
    for name in OUTPUTS:
        want = [expected(code)[1][name] for code in range(64)]
        assert result["duty_code_pct"][name] == pytest.approx(want, abs=0.01), name
        assert result["duty_ten_pct"][name] == pytest.approx(expected(0)[1][name], abs=0.01), name
    assert result["duty_ten_pct"]["clk_d"] == pytest.approx(48.408, abs=0.01)
    assert result["duty_pct"]["clk_d"] == pytest.approx(47.747, abs=0.01)


def test_power_is_the_pi_supply_alone(quick):
    assert quick[1]["power_mw"] == pytest.approx(LOAD_MW + BIAS_MW, rel=1e-3)


def test_quick_mixer_is_settled_and_its_delay_is_the_wait_for_an_edge(quick):
    text, result = quick
    assert result["settle_ps"] < 0.01
    delays = pi_table.rows(text, "pi_delay", 4)
    lags = []
    for code, row in delays.items():
        for index, name in enumerate(OUTPUTS):
            assert 300 <= row[index] < 1310, (code, name)
            lags.append((row[index] - result["settled_ps"][name][code]) % 1000)
    # every change is a whole number of periods after the first, so each delay is the settled
    # phase plus one lag, less any part of a step still to come (2 ps at most)
    assert max(lags) - min(lags) < 2
    assert result["t_pi_ps"] == pytest.approx(800, abs=25)


def test_late_mixer_reads_the_old_phase_a_nanosecond_on(late):
    text, result = late
    settle = pi_table.rows(text, "pi_settle", 12)
    seen = 0
    for code, row in settle.items():
        for index, name in enumerate(OUTPUTS):
            # the old phase is one step below after a step up and one step above after a step
            # down, and an edge that meets the change itself lands between the two phases
            phase = row[8 + index]
            below = folded(settle[(code - 1) % 64][8 + index] - phase)
            above = folded(settle[(code + 1) % 64][8 + index] - phase)
            for distance, old in ((row[index], below), (row[4 + index], above)):
                assert min(0, old) - 0.25 < distance < max(0, old) + 0.25, (code, name)
                seen += abs(distance - old) < 0.25
    assert seen > 32
    assert 10 < result["settle_ps"] < 20
    assert result["t_pi_ps"] == pytest.approx(1700, abs=25)


def test_quick_mixer_starts_settled(quick):
    assert quick[1]["start_drift_ps"] < 0.05


def test_slow_mixer_prints_neither_table_nor_settling(tmp_path):
    text = run(tmp_path, "100p", "1.5n", start=0.3)
    assert "had not settled from rest" in text
    assert pi_table.figures(text, ["unsettled_holds"])["unsettled_holds"] > 0
    assert pi_table.figures(text, ["start_drift_ps"])["start_drift_ps"] > 5
    for names in (["monotonic"], ["step_min_ps"], ["step_max_ps"], ["settle_ps"], ["t_pi_ps"]):
        with pytest.raises(SimulationError, match="missing figures"):
            pi_table.figures(text, names)
    with pytest.raises(SimulationError):
        pi_table.measure(text)
