"""The plant with the logic's transmit side closed onto the wires, for loopback."""

import numpy as np

from model import eye
from model.plant import KINDS, SLOT_STREAMS, STUCK_0, UI_PS, WORD_PS, Plant, PlantError

# Loopback: streams of this kind carry the logic's own tx_word
TRANSMIT = KINDS

# The serialiser takes tx_word on a word clock edge and sends it, bit 0 first, from the next edge
TRANSMIT_AFTER_PS = WORD_PS
KEPT_BITS = 4096


class LoopbackPlant(Plant):
    """The plant with the logic's transmit side closed onto the streams of kind TRANSMIT.

    Every such stream carries the same bits, each with its own skew, steps and ramp, superposed
    on the pad from the corner's pulse responses. Before the first word the line is low.
    """

    def __init__(self, corner, skews_ps, **options):
        super().__init__(corner, skews_ps, **options)
        victim, overlap, neighbours = eye.pulses(corner)
        self.pulses = (victim, *neighbours)
        self.overlap = overlap
        self.pulse_ps = max(map(len, [victim, overlap, *neighbours])) * corner.pulse_step_ps
        self.sent = np.zeros(0, dtype=np.int8)
        self.sent_from_ps = None
        self.dropped = False

    def transmit(self, word, edge_ps):
        """tx_word as taken on the word clock edge at edge_ps."""
        launch_ps = edge_ps + TRANSMIT_AFTER_PS
        if self.sent_from_ps is None:
            self.sent_from_ps = launch_ps
        elif launch_ps != self.sent_from_ps + len(self.sent) * UI_PS:
            raise PlantError(f"tx_word at {edge_ps} ps does not follow the word before it")
        bits = (int(word) >> np.arange(16) & 1).astype(np.int8)
        self.sent = np.concatenate([self.sent, bits])
        if len(self.sent) > KEPT_BITS:
            drop = len(self.sent) - KEPT_BITS // 2
            self.sent = self.sent[drop:]
            self.sent_from_ps += drop * UI_PS
            self.dropped = True

    def pad_volts(self, wire_index, instants_ps):
        streams = np.asarray(wire_index)[:, None] + SLOT_STREAMS
        looped = self.kinds[streams] == TRANSMIT
        if not looped.any():
            return super().pad_volts(wire_index, instants_ps)

        # A looped slot reads the tables as an idle line (low_v on the victim, 0 from a neighbour),
        # and its transmitted bits are added on top.
        kinds = self.kinds
        self.kinds = np.where(kinds == TRANSMIT, STUCK_0, kinds)
        try:
            volts = super().pad_volts(wire_index, instants_ps)
        finally:
            self.kinds = kinds
        if self.sent_from_ps is None:
            return volts
        delays = self.delay_ps(instants_ps[:, :, None], streams[:, None, :])
        times = instants_ps[:, :, None] - delays - self.sent_from_ps
        pairs = self.sent[:-1] * self.sent[1:]
        for slot in range(3):
            rows = looped[:, slot]
            if not rows.any():
                continue
            at = times[rows, :, slot]
            if at.max() >= len(self.sent) * UI_PS or (self.dropped and at.min() < self.pulse_ps):
                raise PlantError("a loopback sample reaches past the transmitted bits that are kept")
            added = self.superpose(self.pulses[slot], self.sent, at)
            if slot == 0:
                added -= self.superpose(self.overlap, pairs, at)
            volts[rows] += added
        return volts

    def superpose(self, pulse, bits, times_ps):
        """Sum of one pulse launched at every bit that is 1, as model.eye.pad_voltage adds them."""
        step = self.corner.pulse_step_ps
        cursors = int(np.ceil((len(pulse) - 1) * step / UI_PS)) + 1
        launch = np.floor(times_ps / UI_PS).astype(np.int64)[..., None] - np.arange(cursors)
        inside = (launch >= 0) & (launch < len(bits))
        weight = np.where(inside, bits[np.clip(launch, 0, len(bits) - 1)], 0)
        place = (times_ps[..., None] - launch * UI_PS) / step
        index = np.floor(place).astype(np.int64)
        on_grid = (place >= 0) & (place <= len(pulse) - 1)
        below = pulse[np.clip(index, 0, len(pulse) - 1)]
        above = pulse[np.clip(index + 1, 0, len(pulse) - 1)]
        value = np.where(on_grid, below + (place - index) * (above - below), 0.0)
        return (weight * value).sum(axis=-1)
