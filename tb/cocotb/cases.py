"""Cases of the rtl bench: moirl_rx with both loops closed around the plant on the nominal corner."""

import json
import os

import cocotb
import numpy as np

import harness
from harness import Bench, circular_mean, skew_spread, train
from model.nominal import nominal_corner
from model.plant import (CODES, INVERTED, STUCK_0, STUCK_1, UI_PS, WIRES, WORD_PS, Plant, reference_corner,
                         trip_codes)

SEED = 1
TRAIN_LIMIT_US = harness.TRAIN_LIMIT_US
RAMP_PPM = 200.0
RAMP_US = 82.0
TRACKING_LIMIT_UI = 0.15
ERRORS_PER_SLIP = 16
COMPARATOR_OFFSET_MV = 24.0
VOTE_STEP_UI = 0.2
FREEZE_STEP_UI = 0.25
STUCK_WIRES = {3: STUCK_0, 9: STUCK_1}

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
        _bench = Bench(dut, Plant(nominal_corner(), skew_spread(), seed=SEED))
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


def calibration_references(corner, offset_mv=COMPARATOR_OFFSET_MV):
    """Outermost references (ohm) at each end for which every search trips within codes 2 to 61."""
    def inside(reference):
        for offset in (offset_mv, -offset_mv):
            trips = trip_codes(reference_corner(corner, reference), offset)
            if any(trip is None or not 2 <= trip <= 61 for trip in trips["dn"] + trips["up"]):
                return False
        return True

    references = np.arange(min(corner.term_dn_ohm), max(corner.term_dn_ohm), 0.5)
    good = [reference for reference in references if inside(reference)]
    if not good:
        raise AssertionError("no reference calibrates with the comparator offset")
    return float(good[0]), float(good[-1])


@cocotb.test()
async def calibration_range(dut):
    """A reference outside the range times out with cal_fail; one just inside calibrates at +-24 mV."""
    bench = bench_for(dut)
    corner = bench.plant.base_corner
    low, high = calibration_references(corner)
    lowest, highest = min(corner.term_dn_ohm), max(corner.term_dn_ohm)
    runs = [("low outside", 0.85 * lowest, 0.0), ("high outside", 1.15 * highest, 0.0)]
    for end, reference in (("low", low), ("high", high)):
        for offset in (COMPARATOR_OFFSET_MV, -COMPARATOR_OFFSET_MV):
            runs.append((f"{end} inside, {offset:+.0f} mV", reference, offset))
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
        corner_run = bench.plant.corner
        results.append({"run": name, "reference_ohm": round(float(reference), 1),
                        "cal_fail": fields["cal_fail"], "status": hex(fields["reg_rdata"]),
                        "term_dn": fields["term_dn"], "term_up": fields["term_up"],
                        "ideal": expected_codes(corner_run, fields["term_dn"]),
                        "trips": trip_codes(corner_run, offset)})
    record("calibration_range", low_inside_ohm=round(low, 1), high_inside_ohm=round(high, 1), runs=results)

    for result in results:
        if "outside" in result["run"]:
            assert result["cal_fail"] and int(result["status"], 16) & TIMED_OUT, result
            end = CODES - 1 if result["run"].startswith("low") else 0
            assert result["term_dn"] == end, result
        else:
            assert not result["cal_fail"], result
            assert abs(result["term_dn"] - result["ideal"][0]) <= 1, result
            assert abs(result["term_up"] - result["ideal"][1]) <= 1, result


@cocotb.test()
async def loopback(dut):
    """Loopback from reset: the generator's word, from its non-zero seed, reaches every checker."""
    bench = bench_for(dut)
    bench.plant.clear_case()
    # The wires carry inverted PRBS7, which the checkers reject, so only the loopback path can pass.
    bench.plant.set_kind(INVERTED)
    words = []

    def collect(bench):
        if len(words) < 64:
            words.append(bench.fields["prbs_word"])

    async def set_loopback(bench):
        words.append(bench.fields["prbs_word"])
        bench.watchers.append(collect)
        await bench.write(harness.CTRL, harness.LOOPBACK)

    trained_us = await train(bench, after_release=set_loopback)
    bench.watchers.remove(collect)
    mask = bench.fields["lock"]
    await bench.step(64)
    errors = [await bench.read(harness.ERRORS + wire) for wire in range(WIRES)]

    # back to mission: the inverted data must now count errors
    await bench.write(harness.CTRL, 0)
    await bench.step(32)
    mission_errors = [await bench.read(harness.ERRORS + wire) for wire in range(WIRES)]

    bits = np.array([(word >> k) & 1 for word in words for k in range(16)])
    follows = bool(np.all(bits[7:] == bits[1:-6] ^ bits[:-7]))
    record("loopback", train_us=round(trained_us, 3) if trained_us else None, lock=hex(mask),
           first_word=hex(words[0]), prbs7=follows, loopback_errors=sum(errors),
           mission_errors=min(mission_errors))
    assert all(word != 0 for word in words), "generator word is zero"
    assert follows, "the generator's words do not follow x^7 + x^6 + 1"
    assert trained_us is not None and mask == ALL_LOCKED, f"lock {mask:04x} in loopback"
    assert sum(errors) == 0, f"checker errors in loopback {errors}"
    assert min(mission_errors) > 0, f"inverted data passed the checkers in mission {mission_errors}"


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
