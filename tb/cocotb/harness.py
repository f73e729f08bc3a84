"""The plant in the loop of tb_moirl, one word clock at a time."""

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from loopback import LoopbackPlant
from model.plant import CODES, UI_PS, WIRES, WORD_PS, PlantError, Replica, pi_code

# tb_moirl's word clock rises at 4000 + k * 8000 ps; the bench acts 1 ps after each rising edge
FIRST_EDGE_PS = 4000
SLOTS = 8
RELEASE_WORDS = 4
TRAIN_LIMIT_US = 10.0

OBSERVE = (
    ("pi_data_therm", 16 * WIRES), ("pi_edge_therm", 16 * WIRES),
    ("pi_data_si", WIRES), ("pi_data_sq", WIRES), ("pi_edge_si", WIRES), ("pi_edge_sq", WIRES),
    ("term_up", 6), ("term_dn", 6), ("rep_dn_code", 6), ("rep_up_code", 6), ("rep_dn2_code", 6),
    ("rep_dn_en", 1), ("rep_up_en", 1), ("rep_dn2_en", 1), ("cal_sel", 1), ("cal_swap", 1),
    ("reg_rdata", 32), ("train_done", 1), ("cal_fail", 1), ("lock", WIRES), ("tx_word", 16),
)
OBSERVE_BITS = sum(width for _, width in OBSERVE)

# Registers
CTRL, GAINS, CAL_TIMEOUT, ACQ_WORDS, LOCK_TIMEOUT, LOCK_RULE = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
STATUS, LOCK, TERM, CAL_TRIPS = 0x08, 0x09, 0x0A, 0x0B
CODE, ERRORS, SLIPS, VOTES = 0x10, 0x20, 0x30, 0x40
LOOPBACK, CDR_FREEZE, RETRAIN = 1, 2, 4


class BenchError(RuntimeError):
    pass


def skew_spread():
    """Wire 0 has no skew; the others take 15 skews over +-0.25 UI, neighbours far apart."""
    spread = np.linspace(-0.25, 0.25, WIRES - 1) * UI_PS
    order = (np.arange(WIRES - 1) * 7) % (WIRES - 1)
    return np.concatenate([[0.0], spread[order]])


def circular_mean(codes):
    """Mean of a run of codes on the circle of 64, a wire at a time (codes: words x wires)."""
    angle = 2 * np.pi * np.asarray(codes, dtype=float) / CODES
    mean = np.arctan2(np.sin(angle).mean(axis=0), np.cos(angle).mean(axis=0))
    return mean * CODES / (2 * np.pi)


def split_fields(text):
    """Fields of the observe vector from its MSB-first text; a field with x or z is None."""
    if len(text) != OBSERVE_BITS:
        raise BenchError(f"observe has {len(text)} bits, not {OBSERVE_BITS}")
    fields = {}
    position = 0
    for name, width in OBSERVE:
        chunk = text[position:position + width]
        position += width
        fields[name] = int(chunk, 2) if set(chunk) <= {"0", "1"} else None
    return fields


def per_wire(value, width):
    """A bus as one integer a wire, wire 0 first."""
    return np.array([(value >> (width * w)) & ((1 << width) - 1) for w in range(WIRES)], dtype=np.int64)


class Bench:
    """tb_moirl driven by a plant. After each step the bench sits 1 ps past a word clock edge."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.wake_ps = FIRST_EDGE_PS + 1
        self.load = 0
        self.window = 0
        self.fields = None
        self.data_codes = None
        self.edge_codes = None
        self.cal_cmp = 0
        self.released_ps = None
        self.watchers = []

    def start(self):
        """Drive every bench input at time 0, reset asserted."""
        self.dut.rst_n.value = 0
        self.dut.cal_cmp.value = 0
        self.dut.reg_addr.value = 0
        self.dut.reg_wdata.value = 0
        self.dut.reg_write.value = 0
        self.dut.schedule.value = 0
        self.dut.load.value = 0

    def observe(self):
        return split_fields(str(self.dut.observe.value))

    async def step(self, count=1):
        for _ in range(count):
            await Timer(self.wake_ps - self.now_ps(), unit="ps")
            fields = self.observe()
            missing = [name for name, value in fields.items() if value is None]
            if missing:
                raise BenchError(f"unknown outputs at {self.wake_ps} ps: {', '.join(missing)}")
            self.fields = fields

            # PI codes as the mixers see them
            try:
                self.data_codes = pi_code(per_wire(fields["pi_data_therm"], 16),
                                          per_wire(fields["pi_data_si"], 1), per_wire(fields["pi_data_sq"], 1))
                self.edge_codes = pi_code(per_wire(fields["pi_edge_therm"], 16),
                                          per_wire(fields["pi_edge_si"], 1), per_wire(fields["pi_edge_sq"], 1))
            except PlantError as error:
                raise BenchError(f"at {self.wake_ps} ps: {error}") from error

            # the transmit side, and clock edges and demux words of the coming word clock
            if isinstance(self.plant, LoopbackPlant):
                self.plant.transmit(fields["tx_word"], self.wake_ps - 1)
            events = self.plant.window(float(self.wake_ps), self.data_codes, self.edge_codes)
            self.dut.schedule.value = self.pack(events)
            self.load += 1
            self.dut.load.value = self.load & 0xFFFFFFFF

            # comparator decision for the next edge
            replica = Replica(node=fields["cal_sel"], swap=fields["cal_swap"],
                              dn_code=fields["rep_dn_code"], up_code=fields["rep_up_code"],
                              dn2_code=fields["rep_dn2_code"], dn_enable=fields["rep_dn_en"],
                              up_enable=fields["rep_up_en"], dn2_enable=fields["rep_dn2_en"])
            decision = self.plant.comparator(replica)
            if decision != self.cal_cmp:
                self.dut.cal_cmp.value = decision
                self.cal_cmp = decision

            self.wake_ps += int(WORD_PS)
            self.window += 1
            for watch in self.watchers:
                watch(self)

    def pack(self, events):
        first = np.searchsorted(events.wire, events.wire)
        rank = np.arange(len(events.wire)) - first
        if np.any(rank >= SLOTS):
            raise BenchError(f"more than {SLOTS} player events on a wire in one word clock")
        delay = np.rint(events.time_ps - self.wake_ps).astype(np.int64)
        if np.any((delay <= 0) | (delay >= 1 << 14)):
            raise BenchError(f"player event out of reach: {delay.min()} to {delay.max()} ps from now")
        slots = np.zeros(WIRES * SLOTS, dtype=np.uint32)
        slots[events.wire * SLOTS + rank] = (events.event << 30) | (delay << 16) | events.words
        return int.from_bytes(slots.tobytes(), "little")

    @property
    def time_ps(self):
        """The moment of the last step, 1 ps after a word clock edge."""
        return self.wake_ps - WORD_PS

    def now_ps(self):
        return int(get_sim_time(unit="ps"))

    # Reset and registers

    async def reset(self, words=4):
        """Reset for `words` word clocks, then run until the logic is out of reset.

        released_ps is the moment rst_n rose. The reset synchronisers take two word clocks, so
        the register port answers from the fourth word clock after it.
        """
        self.dut.rst_n.value = 0
        self.dut.reg_write.value = 0
        await self.step(words)
        self.dut.rst_n.value = 1
        self.released_ps = self.time_ps
        await self.step(RELEASE_WORDS)

    async def write(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_write.value = 1
        await self.step()
        self.dut.reg_write.value = 0

    async def read(self, address):
        """Register value; reg_rdata is registered, so it shows the address one edge later."""
        self.dut.reg_addr.value = address
        await self.step()
        return self.fields["reg_rdata"]


async def train(bench, limit_us=TRAIN_LIMIT_US, after_release=None):
    """Reset, then run until train_done or the limit. Returns the time from reset release in us.

    after_release, when given, is awaited once the logic is out of reset (to set registers).
    """
    await bench.reset()
    if after_release is not None:
        await after_release(bench)
    while bench.time_ps - bench.released_ps <= limit_us * 1e6:
        if bench.fields["train_done"]:
            return (bench.time_ps - bench.released_ps) * 1e-6
        await bench.step()
    return None
