"""Training from reset on one corner's model, for benches.logic_on_model."""

import collections
import json
import os
from pathlib import Path

import cocotb

import harness
from harness import Bench, circular_mean, skew_spread, train
from model.corner import Corner
from model.plant import CODES, Plant

# A training that has not ended by then is reported as not done
LIMIT_US = 20.0
MEAN_WORDS = 64


@cocotb.test()
async def train_on_corner(dut):
    corner = Corner.load(os.environ["MOIRL_CORNER"])
    bench = Bench(dut, Plant(corner, skew_spread(), seed=int(os.environ["MOIRL_SEED"])))
    bench.start()

    # wire 0's CODE register, read every word clock until train_done
    recent = collections.deque(maxlen=MEAN_WORDS)

    def watch(bench):
        if not bench.fields["train_done"]:
            recent.append(bench.fields["reg_rdata"])

    async def read_code(bench):
        bench.dut.reg_addr.value = harness.CODE
        await bench.step()
        bench.watchers.append(watch)

    trained_us = await train(bench, LIMIT_US, after_release=read_code)
    fields = bench.fields
    result = {
        "trained": trained_us is not None,
        "train_us": trained_us,
        "cal_fail": fields["cal_fail"],
        "lock": fields["lock"],
        "term_dn": fields["term_dn"],
        "term_up": fields["term_up"],
        "codes": bench.data_codes.tolist(),
        "wire0_code": int(round(float(circular_mean(list(recent))))) % CODES if recent else None,
        "wire0_code_at_done": int(bench.data_codes[0]),
        "wire0_words": len(recent),
    }
    Path(os.environ["MOIRL_RESULT"]).write_text(json.dumps(result))
