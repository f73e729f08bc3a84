"""Cases of the rtl bench: moirl_rx with both loops closed around the plant on the nominal corner."""

import json
import os

import cocotb
import numpy as np

import harness
from harness import Bench, circular_mean, skew_spread, train
from loopback import TRANSMIT, LoopbackPlant
from model.nominal import nominal_corner
from model.plant import CODES, INVERTED, STUCK_0, STUCK_1, UI_PS, WIRES, WORD_PS, calibrate, reference_corner
from model.plant import calibration_range as stated_range

SEED = 1
TRAIN_LIMIT_US = harness.TRAIN_LIMIT_US
RAMP_PPM = 200.0
RAMP_US = 82.0
TRACKING_LIMIT_UI = 0.15
ERRORS_PER_SLIP = 16
VOTE_STEP_UI = 0.2
FREEZE_STEP_UI = 0.25
STUCK_WIRES = {3: STUCK_0, 9: STUCK_1}
LOCK_SPREAD_PS = 3 * 1000.0 / CODES

# STATUS fields
STATE_CAL = 1
STATE_MISSION = 5
TRAIN_DONE, CAL_FAIL, LOCK_FAIL, TIMED_OUT = 1 << 4, 1 << 5, 1 << 6, 1 << 7
ALL_LOCKED = (1 << WIRES) - 1


def nearest_code(table_ohm, target_ohm):
    return int(np.argmin(np.abs(np.asarray(table_ohm) - target_ohm)))


def expected_codes(corner, term_dn):
    """term_dn whose pull-down matches the reference, and term_up whose pull-up matches that term_dn."""
    return (nearest_code(corner.term_dn_ohm, corner.reference_ohm),
            nearest_code(corner.term_up_ohm, corner.term_dn_ohm[term_dn]))


# Bench and records

_bench = None


def bench_for(dut):
    global _bench
    if _bench is None:
        _bench = Bench(dut, LoopbackPlant(nominal_corner(), skew_spread(), seed=SEED))
        _bench.start()
    _bench.dut = dut
    return _bench


def record(case, **figures):
    """Append a case's figures to the bench's record file, one JSON object a line."""
    path = os.environ.get("MOIRL_FIGURES")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps({"case": case, **figures}) + "\n")
    cocotb.log.info("%s: %s", case, ", ".join(f"{name} {value}" for name, value in figures.items()))


def circular_step(after, before):
    return (np.asarray(after) - np.asarray(before) + CODES / 2) % CODES - CODES / 2


async def mission(bench):
    """A trained link in mission with every wire locked.

    A case that needs one takes the link as the case before left it when it is still trained and
    locked, which saves 7 us of training each time; otherwise it trains the link again from reset.
    """
    fields = bench.fields
    if fields is None or not fields["train_done"] or fields["lock"] != ALL_LOCKED or fields["cal_fail"]:
        bench.plant.clear_case()
        trained_us = await train(bench)
        assert trained_us is not None, "training did not end"
        assert bench.fields["lock"] == ALL_LOCKED, f"lock {bench.fields['lock']:04x} after training"
        await bench.step(64)


async def codes_over(bench, words):
    """Data codes of every wire at each of the next words."""
    codes = []
    for _ in range(words):
        await bench.step()
        codes.append(bench.data_codes.copy())
    return np.array(codes)


# Cases

@cocotb.test()
async def reset(dut):
    """Every output known in reset and after it, codes and modes at their reset values."""
    bench = bench_for(dut)
    bench.plant.clear_case()
    bench.dut.rst_n.value = 0
    in_reset = []
    for _ in range(8):
        await bench.step()
        fields = bench.fields
        in_reset.append((tuple(bench.data_codes), tuple(bench.edge_codes), fields["train_done"],
                         fields["cal_fail"], fields["lock"], fields["term_dn"], fields["term_up"]))
    bench.dut.rst_n.value = 1
    bench.released_ps = bench.time_ps
    await bench.step(harness.RELEASE_WORDS)

    registers = {}
    for name, address in (("term", harness.TERM), ("ctrl", harness.CTRL), ("gains", harness.GAINS),
                          ("status", harness.STATUS), ("lock", harness.LOCK)):
        registers[name] = await bench.read(address)
        if name == "term":
            term = bench.fields["term_dn"] | bench.fields["term_up"] << 8
    for wire in range(WIRES):
        registers[f"code{wire}"] = await bench.read(harness.CODE + wire)
        registers[f"errors{wire}"] = await bench.read(harness.ERRORS + wire)
        registers[f"slips{wire}"] = await bench.read(harness.SLIPS + wire)

    states = set(in_reset)
    record("reset", states_in_reset=len(states), term_in_reset=sorted({(s[5], s[6]) for s in states}),
           ctrl=registers["ctrl"], gains=hex(registers["gains"]), term=hex(registers["term"]))
    assert len(states) == 1, f"outputs move in reset: {states}"
    data_codes, edge_codes, train_done, cal_fail, lock, _, _ = in_reset[0]
    assert data_codes == (0,) * WIRES, f"data codes in reset {data_codes}"
    assert edge_codes == (16,) * WIRES, f"edge codes in reset {edge_codes}"
    assert not (train_done or cal_fail or lock), "flags set in reset"
    assert registers["ctrl"] == 0, f"CTRL {registers['ctrl']:#x}: mission, no freeze"
    assert registers["gains"] & 0x3FF and registers["gains"] >> 16 & 0x3FF, "GAINS has a zero gain"
    assert registers["status"] & (TRAIN_DONE | CAL_FAIL | LOCK_FAIL | TIMED_OUT) == 0, hex(registers["status"])
    assert registers["lock"] == 0, hex(registers["lock"])
    assert registers["term"] == term, f"TERM {registers['term']:#x} against the ports {term:#x}"
    for wire in range(WIRES):
        assert registers[f"code{wire}"] == 0, f"CODE {wire} is {registers[f'code{wire}']}"
        assert registers[f"errors{wire}"] == 0 and registers[f"slips{wire}"] == 0, f"wire {wire} counts"


@cocotb.test()
async def training(dut):
    """Calibration, acquisition, re-centring and lock of all 16 wires within 10 us of reset."""
    bench = bench_for(dut)
    bench.plant.clear_case()
    trained_us = await train(bench, 2 * TRAIN_LIMIT_US)
    fields = bench.fields
    codes = bench.data_codes.tolist()
    await bench.step(64)
    errors = [await bench.read(harness.ERRORS + wire) for wire in range(WIRES)]
    status = await bench.read(harness.STATUS)

    ideal = expected_codes(bench.plant.corner, fields["term_dn"])
    record("training", train_us=round(trained_us, 3) if trained_us else None, lock=hex(fields["lock"]),
           cal_fail=fields["cal_fail"], term_dn=fields["term_dn"], term_up=fields["term_up"], ideal=ideal,
           codes=codes, errors=sum(errors), status=hex(status))
    assert trained_us is not None and trained_us <= TRAIN_LIMIT_US, f"training took {trained_us} us"
    assert fields["lock"] == ALL_LOCKED and not fields["cal_fail"], f"lock {fields['lock']:04x}"
    assert status & 7 == STATE_MISSION and not status & (LOCK_FAIL | TIMED_OUT), f"STATUS {status:#x}"
    assert sum(errors) == 0, f"checker errors in mission {errors}"
    assert abs(fields["term_dn"] - ideal[0]) <= 1, f"term_dn {fields['term_dn']}, ideal {ideal[0]}"
    assert abs(fields["term_up"] - ideal[1]) <= 1, f"term_up {fields['term_up']}, ideal {ideal[1]}"


@cocotb.test()
async def vote_sign(dut):
    """A phase step of the data moves the code the way that closes the error."""
    bench = bench_for(dut)
    await mission(bench)
    before = circular_mean(await codes_over(bench, 64))
    step_ps = np.where(np.arange(WIRES) % 2 == 0, 1, -1) * VOTE_STEP_UI * UI_PS
    bench.plant.step(np.arange(WIRES), step_ps)
    await bench.step(256)
    after = circular_mean(await codes_over(bench, 64))

    moved = circular_step(after, before)
    expected = step_ps / (1000.0 / CODES)
    record("vote_sign", expected_codes=expected[:2].tolist(), moved=np.round(moved, 2).tolist())
    assert np.all(np.sign(moved) == np.sign(expected)), f"codes moved {moved} for steps {expected}"
    assert np.all(np.abs(moved - expected) < 3), f"codes moved {moved}, expected {expected}"


@cocotb.test()
async def freeze(dut):
    """CDR freeze holds every code while the data's phase moves, and release lets it follow."""
    bench = bench_for(dut)
    await mission(bench)
    before = circular_mean(await codes_over(bench, 64))
    await bench.write(harness.CTRL, harness.CDR_FREEZE)
    held = bench.data_codes.copy()
    bench.plant.step(np.arange(WIRES), FREEZE_STEP_UI * UI_PS)
    frozen = await codes_over(bench, 256)
    registers = [await bench.read(harness.CODE + wire) for wire in range(WIRES)]
    await bench.write(harness.CTRL, 0)
    await bench.step(256)
    after = circular_mean(await codes_over(bench, 64))

    moved = circular_step(after, before)
    expected = FREEZE_STEP_UI * UI_PS / (1000.0 / CODES)
    changes = int(np.sum(frozen != held))
    record("freeze", changes_while_frozen=changes, moved_after=np.round(moved, 2).tolist())
    assert changes == 0, f"{changes} code changes while frozen"
    assert registers == held.tolist(), f"CODE registers {registers} against the PI codes {held.tolist()}"
    assert np.all(np.abs(moved - expected) < 3), f"codes moved {moved} after release, expected {expected}"


@cocotb.test()
async def ramp(dut):
    """A 200 ppm phase ramp for more than 80 us: tracking within 0.15 UI, slips counted, lock held."""
    bench = bench_for(dut)
    await mission(bench)
    plant = bench.plant
    wires = np.arange(WIRES)
    slips_before = [await bench.read(harness.SLIPS + wire) for wire in range(WIRES)]
    errors_before = [await bench.read(harness.ERRORS + wire) for wire in range(WIRES)]

    # lock point of every wire: clk_d phase against the data's delay
    offsets = []
    for _ in range(256):
        await bench.step()
        offsets.append(plant.data_phase_ps() - plant.delay_ps(bench.time_ps, wires + 1))
    lock_point = np.mean(offsets, axis=0)

    ppm = np.where(wires % 2 == 0, RAMP_PPM, -RAMP_PPM)
    plant.ramp(ppm, bench.time_ps)
    peak = np.zeros(WIRES)
    words = int(RAMP_US * 1e6 / WORD_PS)
    for _ in range(words):
        await bench.step()
        error = plant.data_phase_ps() - plant.delay_ps(bench.time_ps, wires + 1) - lock_point
        peak = np.maximum(peak, np.abs(error))
    fields = bench.fields
    slips = [await bench.read(harness.SLIPS + wire) for wire in range(WIRES)]
    errors = [await bench.read(harness.ERRORS + wire) - errors_before[wire] for wire in range(WIRES)]
    mask = await bench.read(harness.LOCK)
    plant.ramp(0.0, bench.time_ps)

    peak_ui = peak / UI_PS
    record("ramp", ramp_us=RAMP_US, peak_error_ui=round(float(peak_ui.max()), 3),
           worst_wire=int(peak_ui.argmax()), slips=slips, slips_before=slips_before, errors=errors,
           lock=hex(mask))
    assert np.all(peak_ui < TRACKING_LIMIT_UI), f"peak phase error {peak_ui.round(3).tolist()} UI"
    assert all(after > before for after, before in zip(slips, slips_before)), f"slips {slips}"
    assert mask == ALL_LOCKED and fields["train_done"], f"lock {mask:04x} after the ramp"
    # A dropped word costs the self-synchronising checker at most the 7 bits after it and an
    # inserted one nothing, so more than a word's worth a slip means words were lost or misread.
    for wire in range(WIRES):
        slipped = slips[wire] - slips_before[wire]
        assert errors[wire] <= ERRORS_PER_SLIP * slipped, f"wire {wire}: {errors[wire]} errors, {slipped} slips"


def calibration_runs(corner):
    """References 1 % inside and outside each end of the corner's stated range, at +-3 sigma offset."""
    stated = stated_range(corner)
    runs = []
    for end, reference, inward in (("low", stated.low_ohm, 1.01), ("high", stated.high_ohm, 0.99)):
        for where, factor in (("inside", inward), ("outside", 2 - inward)):
            for offset in (stated.offset_mv, -stated.offset_mv):
                runs.append((f"{end} {where}, {offset:+.0f} mV", reference * factor, offset))
    return stated, runs


def trips_register(value):
    """CAL_TRIPS as (dn, dn swapped, up, up swapped)."""
    return tuple(value >> shift & 0x3F for shift in (0, 8, 16, 24))


@cocotb.test()
async def calibration_range(dut):
    """References 1 % inside the stated range calibrate at +-3 sigma offset, those 1 % outside fail."""
    bench = bench_for(dut)
    corner = bench.plant.base_corner
    stated, runs = calibration_runs(corner)
    timeout_words = None
    results = []
    for name, reference, offset in runs:
        bench.plant.clear_case()
        # The wires are quiet here: only the calibration is judged, and quiet wires keep the run short.
        bench.plant.set_kind(STUCK_0)
        bench.plant.use_replica(reference_corner(corner, reference))
        bench.plant.offset_mv = offset
        await bench.reset()
        if timeout_words is None:
            timeout_words = await bench.read(harness.CAL_TIMEOUT)
        bench.dut.reg_addr.value = harness.STATUS
        for _ in range(timeout_words + 64):
            await bench.step()
            if bench.fields["reg_rdata"] & 7 > STATE_CAL or bench.fields["train_done"]:
                break
        await bench.step()
        fields = bench.fields
        trips = trips_register(await bench.read(harness.CAL_TRIPS))
        corner_run = bench.plant.corner
        model = calibrate(corner_run, offset)
        results.append({"run": name, "reference_ohm": round(float(reference), 2),
                        "cal_fail": fields["cal_fail"], "status": hex(fields["reg_rdata"]),
                        "term_dn": fields["term_dn"], "term_up": fields["term_up"], "trips": trips,
                        "ideal": expected_codes(corner_run, fields["term_dn"]),
                        "model": (int(not model.done), model.term_dn, model.term_up,
                                  tuple(trip or 0 for trip in model.trips))})
    record("calibration_range", low_ohm=round(stated.low_ohm, 2), high_ohm=round(stated.high_ohm, 2),
           offset_mv=stated.offset_mv, runs=results)

    for result in results:
        logic = (result["cal_fail"], result["term_dn"], result["term_up"], result["trips"])
        assert logic == result["model"], result
        if "inside" in result["run"]:
            assert not result["cal_fail"], result
            assert abs(result["term_dn"] - result["ideal"][0]) <= 1, result
            assert abs(result["term_up"] - result["ideal"][1]) <= 1, result
    for end, code in (("low", CODES - 1), ("high", 0)):
        failed = [result for result in results if result["run"].startswith(f"{end} outside")
                  and result["cal_fail"] and int(result["status"], 16) & TIMED_OUT]
        assert failed, f"no reference outside the {end} end failed"
        assert all(result["term_dn"] == code or result["term_up"] == code for result in failed), failed


async def loopback_training(bench):
    """Training from reset with loopback set as the logic leaves it.

    Returns the training time (us, None when it did not end), tx_word and the data codes of every
    word clock from the loopback write to train_done.
    """
    words = []
    codes = []

    def collect(bench):
        if not bench.fields["train_done"]:
            words.append(bench.fields["tx_word"])
            codes.append(bench.data_codes.copy())

    async def set_loopback(bench):
        await bench.write(harness.CTRL, harness.LOOPBACK)
        bench.watchers.append(collect)

    trained_us = await train(bench, 2 * TRAIN_LIMIT_US, after_release=set_loopback)
    bench.watchers.remove(collect)
    return trained_us, words, np.array(codes)


def eye_places(offsets_ps):
    """Each wire's mean clk_d place in its eye (words x wires, ps), less the wires' common place.

    Places are taken on a circle of one UI, because a wire may lock on even or odd bits.
    """
    turn = np.exp(2j * np.pi * np.asarray(offsets_ps) / UI_PS).mean(axis=0)
    common = turn.mean()
    return np.abs(np.angle(turn / common)) * UI_PS / (2 * np.pi)


def follows_prbs7(words):
    bits = np.array([(word >> k) & 1 for word in words for k in range(16)])
    return len(words) > 0 and all(words) and bool(np.all(bits[7:] == bits[1:-6] ^ bits[:-7]))


@cocotb.test()
async def loopback(dut):
    """Loopback with tx_word closed onto every wire: lock, no errors, every code at its own eye."""
    bench = bench_for(dut)
    plant = bench.plant
    plant.clear_case()
    plant.set_kind(TRANSMIT)
    trained_us, words, codes = await loopback_training(bench)
    mask = bench.fields["lock"]

    # clk_d against each wire's data: the same place in every wire's eye once the codes have moved
    wires = np.arange(WIRES)
    offsets = []
    for _ in range(64):
        await bench.step()
        offsets.append(plant.data_phase_ps() - plant.delay_ps(bench.time_ps, wires + 1))
    spread_ps = eye_places(offsets)
    moves = (np.diff(codes, axis=0) != 0).sum(axis=0)
    errors = [await bench.read(harness.ERRORS + wire) for wire in range(WIRES)]
    status = await bench.read(harness.STATUS)

    record("loopback", train_us=round(trained_us, 3) if trained_us else None, lock=hex(mask),
           status=hex(status), prbs7=follows_prbs7(words[2:]), errors=sum(errors),
           fewest_code_moves=int(moves.min()), eye_spread_ps=round(float(spread_ps.max()), 1),
           codes=bench.data_codes.tolist())
    assert follows_prbs7(words[2:]), "tx_word does not carry the generator's PRBS7 in loopback"
    assert trained_us is not None and trained_us <= TRAIN_LIMIT_US, f"training took {trained_us} us"
    assert mask == ALL_LOCKED and status & 7 == STATE_MISSION and not status & LOCK_FAIL, \
        f"lock {mask:04x}, STATUS {status:#x} in loopback"
    assert sum(errors) == 0, f"checker errors in loopback {errors}"
    assert moves.min() > 0, f"codes that never moved in training: {moves.tolist()}"
    assert spread_ps.max() < LOCK_SPREAD_PS, f"lock points {spread_ps.round(1).tolist()} ps off the common one"


@cocotb.test()
async def loopback_open(dut):
    """Loopback with the transmit side left open: no wire may lock.

    Even wires idle, and odd ones carry inverted PRBS7, which toggles as much as the real thing
    but fails the checker.
    """
    bench = bench_for(dut)
    bench.plant.clear_case()
    bench.plant.set_kind(STUCK_0)
    bench.plant.set_kind(INVERTED, np.arange(1, WIRES, 2))
    trained_us, words, _ = await loopback_training(bench)
    mask = bench.fields["lock"]
    status = await bench.read(harness.STATUS)
    record("loopback_open", train_us=round(trained_us, 3) if trained_us else None, lock=hex(mask),
           status=hex(status), prbs7=follows_prbs7(words[2:]))
    assert follows_prbs7(words[2:]), "tx_word does not carry the generator's PRBS7 in loopback"
    assert trained_us is not None, "training did not end"
    assert mask == 0 and status & LOCK_FAIL, f"lock {mask:04x}, STATUS {status:#x} with the loop open"


@cocotb.test()
async def stuck_wires(dut):
    """A wire stuck at 0 and one stuck at 1 are refused lock; the others lock."""
    bench = bench_for(dut)
    bench.plant.clear_case()
    for wire, kind in STUCK_WIRES.items():
        bench.plant.set_kind(kind, [wire])
    trained_us = await train(bench, 2 * TRAIN_LIMIT_US)
    mask = bench.fields["lock"]
    status = await bench.read(harness.STATUS)
    expected = ALL_LOCKED & ~sum(1 << wire for wire in STUCK_WIRES)
    record("stuck_wires", train_us=round(trained_us, 3) if trained_us else None, lock=hex(mask),
           expected=hex(expected), status=hex(status))
    assert trained_us is not None, "training did not end"
    assert mask == expected, f"lock {mask:04x}, expected {expected:04x}"
    assert status & LOCK_FAIL, f"STATUS {status:#x} without lock_fail"
