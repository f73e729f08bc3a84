import numpy as np
import pytest
from scipy import signal

from benches import channel as bench
from channel import make_channel


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return bench.measure(tmp_path_factory.mktemp("channel"))


# Channel against its targets

def test_s21_at_nyquist(figures):
    assert figures["s21_db_1ghz"] == pytest.approx(-4.0, abs=0.2)


@pytest.mark.parametrize("name", ["fext1_db_1ghz", "fext3_db_1ghz"])
def test_fext_from_each_neighbour(figures, name):
    assert figures[name] == pytest.approx(-26.0, abs=1.0)
    assert figures["fext_db_1ghz"] >= figures[name]


def test_pulse_matches_fft_of_s21(figures):
    assert figures["pulse_fft_error_pct"] < bench.PULSE_TOLERANCE_PCT
    assert figures["main_cursor_error_pct"] < bench.PULSE_TOLERANCE_PCT


def test_delay_is_that_of_12_mm_of_organic_substrate(figures):
    # 12 mm at a dielectric constant of 3 to 4.5, plus bumps, vias and pads
    assert 70 < figures["delay_ps"] < 100


def test_pad_capacitance(figures):
    assert figures["pad_cap_ff"] == pytest.approx(200, rel=0.10)


def test_impedance_near_50_ohm():
    trace = make_channel.Trace()
    z = make_channel.characteristic_impedance(trace, np.array([5e9, 10e9]))
    assert np.all(np.abs(np.abs(z) - 50) < 5)


def test_netlist_is_current():
    assert make_channel.NETLIST.read_text() == make_channel.netlist()


def test_skin_fit_follows_target():
    trace = make_channel.Trace()
    freq = np.logspace(7, np.log10(20e9), 50)
    fitted = make_channel.skin_impedance(trace, freq)
    target = make_channel.skin_target(trace, freq)
    assert np.max(np.abs(fitted - target) / np.abs(target)) < 0.05
    assert fitted[-1].real > 1.5 * trace.rdc_ohm_per_mm


def test_dielectric_fit_gives_loss_tangent():
    trace = make_channel.Trace()
    freq = np.logspace(8.5, np.log10(20e9), 20)
    y = make_channel.shunt_admittance(trace, freq)
    assert np.allclose(y.real / y.imag, trace.loss_tangent, rtol=0.1)


# Measurement helpers on known signals

RC_CORNER_HZ = 2e9


def rc(freq):
    return 1 / (1 + 1j * freq / RC_CORNER_HZ)


def test_value_at_corner_of_rc():
    freq = np.logspace(7, 10, 61)
    value = bench.value_at(freq, rc(freq), RC_CORNER_HZ)
    assert bench.db(value) == pytest.approx(-3.0103, abs=0.01)
    assert np.degrees(np.angle(value)) == pytest.approx(-45.0, abs=0.2)


def test_value_at_outside_sweep_raises():
    freq = np.logspace(8, 9, 11)
    with pytest.raises(bench.ChannelError):
        bench.value_at(freq, rc(freq), 2e9)


def test_pulse_spectrum_area():
    x = bench.pulse_spectrum(np.array([1e3]), 0.9, 500e-12, 30e-12, 0.0)
    assert abs(x[0]) == pytest.approx(0.9 * 500e-12, rel=1e-6)


def test_pulse_through_rc_matches_time_domain():
    amplitude, width, edge, start = 0.9, 500e-12, 30e-12, 100e-12
    step_hz, stop_hz = 100e6, 80e9
    freq = step_hz * np.arange(1, int(stop_hz / step_hz) + 1)
    times = np.arange(0, 3e-9, 1e-12)
    computed = bench.pulse_from_response(step_hz, rc(freq), 1.0, times, amplitude, width, edge, start)

    trapezoid = np.interp(times, [0, start, start + edge, start + width, start + width + edge, 1],
                          [0, 0, amplitude, amplitude, 0, 0])
    tau = 1 / (2 * np.pi * RC_CORNER_HZ)
    _, expected, _ = signal.lsim(([1], [tau, 1]), trapezoid, times)
    assert bench.pulse_error_pct(expected, computed) < 1.0
    assert computed[times < start].max() < 0.01 * amplitude


def test_worst_in_both_orders():
    assert bench.worst({"a": -27.0, "b": -25.5}) == ("b", -25.5)
    assert bench.worst({"b": -25.5, "a": -27.0}) == ("b", -25.5)
    with pytest.raises(bench.ChannelError):
        bench.worst({})


def test_edge_delay_on_ramp():
    time = np.arange(0, 1e-9, 1e-12)
    pulse = np.clip((time - 200e-12) / 100e-12, 0, 1)
    assert bench.edge_delay(time, pulse, 100e-12) == pytest.approx(150e-12, abs=1e-13)
    with pytest.raises(bench.ChannelError):
        bench.edge_delay(time, np.zeros_like(time), 0.0)


def test_pulse_error_pct():
    reference = np.array([0.0, 1.0, 0.5])
    assert bench.pulse_error_pct(reference, np.array([0.0, 0.98, 0.5])) == pytest.approx(2.0)
    with pytest.raises(bench.ChannelError):
        bench.pulse_error_pct(reference, reference[:2])


# Bad or missing output

def test_missing_table_raises(tmp_path):
    with pytest.raises(bench.ChannelError):
        bench.read_columns(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", ["", "1 2\n3 oops\n", "1 2 3\n4 5 6\n", "1 2\nnan 4\n", "1 2\n"])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(bench.ChannelError):
        bench.read_columns(path, 2)


def test_ac_table_with_falling_frequency_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("2e9 1 0\n1e9 1 0\n")
    with pytest.raises(bench.ChannelError):
        bench.read_ac(path, ["h"])


def test_ngspice_error_raises(tmp_path):
    deck = "broken\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.ChannelError):
        bench.run_ngspice(deck, tmp_path, "broken")


def test_ngspice_without_output_raises(tmp_path):
    deck = "quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.ChannelError):
        bench.run_ngspice(deck, tmp_path, "quiet", ("out.txt",))


def test_ngspice_rc_between_ports(tmp_path):
    # 50 ohm ports with 1 pF across the load: corner at 1 / (2 pi 25 ohm 1 pF)
    corner = 1 / (2 * np.pi * 25 * 1e-12)
    deck = "\n".join([
        "port rc", "vs s 0 dc 0 ac 1", "rs s out 50", "rl out 0 50", "cl out 0 1p",
        ".control", "set wr_singlescale", "option numdgt=10", "ac dec 50 1e8 1e11",
        "let s21 = 2 * v(out)", "wrdata ac.txt s21", ".endc", ".end", ""])
    bench.run_ngspice(deck, tmp_path, "rc", ("ac.txt",))
    freq, data = bench.read_ac(tmp_path / "ac.txt", ["s21"])
    value = bench.value_at(freq, data["s21"], corner)
    assert bench.db(value) == pytest.approx(-3.0103, abs=0.01)
    assert np.degrees(np.angle(value)) == pytest.approx(-45.0, abs=0.2)


def test_kit_comes_from_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(bench.ChannelError, match="no kit models"):
        bench.kit_lines("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bench.ChannelError, match="PDK_ROOT"):
        bench.kit_lines("tt")
