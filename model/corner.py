"""What the model knows of one corner: the figures of the block simulations made at that corner.

Times follow one convention. The bench sources of the transmitters switch at multiples of the unit
interval from t = 0: data bit n starts at n UI at the data driver's input, and the I clock rises at
every even UI and the Q clock 250 ps later, so a rising I edge and the start of an even bit share a
time. Delays are from those source edges (ps) to the event named.
"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

OUTPUTS = ("clk_d", "clk_db", "clk_e", "clk_eb")
CODES = 64


class CornerError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float

    # driver
    drive_legs: int = 0
    drive_ohm: float = 0.0

    # receive pad, from a transient of driver, channel, pads and termination at the corner.
    # victim: pad voltage less low_v for one 1 after a long run of 0s, launched at t = 0 at the
    # driver's input; neighbours: the same pulse on each neighbour, seen at the victim's pad;
    # pair overlap: two such pulses less the pad's response to two 1s in a row, t = 0 at the
    # first, because the driver's rising and falling edges differ.
    pulse_step_ps: float = 1.0
    pulse_victim: list = field(default_factory=list)
    pulse_neighbours: list = field(default_factory=list)
    pulse_pair_overlap: list = field(default_factory=list)
    low_v: float = 0.0
    high_v: float = 0.0
    vref_v: float = 0.0

    # clock path: the corner's 64-code tables of the rising edge of each PI output, in ps after
    # the I source edge, indexed by the data code (the edge mixer runs at code + 16), and each
    # output's duty cycle in percent
    clock_rising_ps: dict = field(default_factory=dict)
    clock_duty_pct: dict = field(default_factory=dict)

    # PI: its delay in the loop, from the code register's clock edge until the outputs carry the
    # new phase (t_PI, from the PI table's runs). It adds to the loop's latency. NaN until
    # measured, and the loop refuses it so.
    t_pi_ps: float = float("nan")

    # slicer: decision instant after the clock's 50 % point, resolution of 20 mV, offset budget
    slicer_instant_ps: float = 0.0
    slicer_resolve_ps: float = 0.0
    slicer_offset_3sigma_mv: float = 24.0

    # termination: each half's resistance at VDD/2 against code, and the replica's comparator
    # inputs (step one: the reference-resistor pin against term_dn; step two: the internal node
    # against term_up, rows indexed by the second pull-down's code)
    term_up_ohm: list = field(default_factory=list)
    term_dn_ohm: list = field(default_factory=list)
    reference_ohm: float = 100.0
    replica_pin_v: list = field(default_factory=list)
    replica_node_v: list = field(default_factory=list)
    replica_vref_v: float = 0.0

    # latency: demux (newest sample's clock edge to the rxclk_250 edge that captures it) and RTL
    demux_latency_ps: float = 0.0
    rtl_latency_ps: float = 0.0

    def check(self):
        """Raise unless every table is present and whole."""
        problems = []
        if not self.pulse_victim or len(self.pulse_neighbours) != 2 or not self.pulse_pair_overlap:
            problems.append("pulse responses")
        if set(self.clock_rising_ps) != set(OUTPUTS):
            problems.append("clock tables")
        for name, table in self.clock_rising_ps.items():
            if len(table) != CODES or not np.all(np.isfinite(table)):
                problems.append(f"{name} table")
        for name in ("term_up_ohm", "term_dn_ohm", "replica_pin_v"):
            if len(getattr(self, name)) != CODES:
                problems.append(name)
        if len(self.replica_node_v) != CODES or any(len(row) != CODES for row in self.replica_node_v):
            problems.append("replica_node_v")
        if not self.high_v > self.low_v:
            problems.append("pad levels")
        if problems:
            raise CornerError(f"corner {self.name} lacks: {', '.join(problems)}")
        return self

    @property
    def unit_interval_ps(self):
        return 500.0

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as error:
            raise CornerError(f"cannot read corner data {path}: {error}") from error
