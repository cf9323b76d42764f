import json
import os
import random
from dataclasses import replace
from pathlib import Path

import cocotb
import numpy as np

from strake.cosim import (ADDR_CODES, ADDR_CONTROL, ADDR_COUNT, ADDR_MANUAL, ADDR_MODE, ADDR_STATUS,
                          MODE_OF_DIVIDE, PHASE_BIAS, PHASE_SEARCH, PHASE_TRACK, STATUS_DONE, STATUS_FAIL,
                          STATUS_LOCK, STATUS_LOSS, TRIM_TABLE, Harness)

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
DIVIDES = (16, 18, 20)
REF_HZ = 50e6
CASES_FOLDER = Path(os.environ.get("STRAKE_CASES", Path(__file__).resolve().parents[2] / "tests" / "cases"))

WINDOW_CYCLES = 74              # clear, 64-cycle window and read delay of one tracking window
SEARCH_CYCLES = 3 * 88
BIAS_CYCLES = 64
CAL_WINDOWS = 16
LOCK_LIMIT_CYCLES = BIAS_CYCLES + SEARCH_CYCLES + (CAL_WINDOWS + 1) * WINDOW_CYCLES


# PARAMETERS AND EXPECTATIONS

def load(corner):
    from strake.model import Params

    path = CASES_FOLDER / f"model_params_{corner}.json"
    if not path.is_file():
        raise AssertionError(f"{path} is missing, so the case cannot run")
    return Params.load(path)


def trim_table():
    from strake.model import read_trim_table

    return read_trim_table(TRIM_TABLE)


def expected_count(params, band, divide):
    """Window count of a band at vmid, before the one-count uncertainty of the synchroniser."""
    return 64 * params.bands[band].frequency(params.vmid) / (divide * params.ref_hz)


def expected_bands(params, divide):
    """Every band the search can end on. A step whose count lies within one of the threshold may go either way."""
    finals = set()

    def search(band, bit):
        if bit < 0:
            finals.add(band)
            return
        trial = band | 1 << bit
        count = expected_count(params, trial, divide)
        if count >= 60:
            search(trial, bit - 1)
        if count < 62:
            search(band, bit - 1)

    search(0, 2)
    return finals


def curve_range(params, band):
    """Lowest and highest frequency of a band from vctrl = 0 to vdd."""
    values = params.bands[band].frequency(np.linspace(0.0, params.vdd, 181))
    return float(np.min(values)), float(np.max(values))


def pinned(params, divide, offset):
    """Every band clamped so that it never comes nearer the target than offset (a fraction, positive for fast)."""
    from strake.model import BandCurve

    limit = (1 + offset) * divide * params.ref_hz
    clamp = np.maximum if offset > 0 else np.minimum
    return replace(params, bands={band: BandCurve(curve.vctrl, clamp(curve.frequency_hz, limit))
                                  for band, curve in params.bands.items()})


def weak_pump(params, factor):
    return replace(params, up_a=[factor * value for value in params.up_a],
                   down_a=[factor * value for value in params.down_a])


def slips(harness, since_ps):
    """PFD cycles after since_ps in which fb and ref were a quarter period or more apart."""
    return sum(1 for time, error in harness.phase_errors() if time > since_ps and abs(error) >= 0.25 / REF_HZ)


def hold_released(harness):
    """ps of the last reference edge at which hold fell."""
    falls = [cycle for (_, before), (cycle, after) in zip(harness.column("hold"), harness.column("hold")[1:])
             if before and not after]
    assert falls, "hold was never released"
    return falls[-1] * harness.period_ps


def record(name, **figures):
    path = os.environ.get("STRAKE_REPORT")
    if path:
        with open(path, "a") as report:
            report.write(json.dumps({"case": name, **figures}) + "\n")


# CHECKS

async def status(harness):
    return await harness.read(ADDR_STATUS)


def check_en(harness):
    assert not harness.en_without_fast, f"en rose without fast at cycles {harness.en_without_fast}"


def check_flag(harness):
    """The lock flag falls within two reference cycles of every model phase error beyond 0.5 ns."""
    late = harness.late_lock()
    assert not late, (f"lock stayed high after {len(late)} phase errors beyond 0.5 ns, the first "
                      f"{1e9 * late[0][1]:.3f} ns at {late[0][0] / 1e6:.3f} us, still high at {late[0][2] / 1e6:.3f} us")


def check_search(harness, params, divide):
    """Each search count agrees with the band's frequency at vmid, to within the synchroniser's one count."""
    counts = harness.search_counts()
    assert len(counts) == 3, f"the search read {len(counts)} windows, 3 expected"
    band = 0
    for bit, count in zip((2, 1, 0), counts):
        trial = band | 1 << bit
        expected = expected_count(params, trial, divide)
        assert abs(count - expected) <= 1.5, f"band {trial} counted {count}, {expected:.2f} expected at vmid"
        if count >= 61:
            band = trial
    return band


async def check_locked(harness, params, divide, name):
    table = trim_table()
    outputs = harness.outputs
    assert harness.lock_ps is not None, \
        f"lock was not declared on band {outputs['band']}, last counts {harness.track_counts()[-4:]}"
    assert outputs["band"] in expected_bands(params, divide), \
        f"band {outputs['band']} chosen, one of {sorted(expected_bands(params, divide))} expected"
    assert outputs["trim"] == table[(divide, outputs["band"])], \
        f"trim {outputs['trim']}, the table gives {table[(divide, outputs['band'])]}"
    assert (outputs["en"], outputs["fast"], outputs["hold"]) == (1, 0, 0), f"en, fast, hold = {outputs}"
    assert outputs["mode"] == MODE_OF_DIVIDE[divide]

    value = await status(harness)
    assert value == STATUS_LOCK | STATUS_DONE, f"status {value:#x} in lock"
    codes = await harness.read(ADDR_CODES)
    assert codes == outputs["trim"] << 4 | outputs["band"], f"codes register {codes:#x}"
    check_en(harness)
    check_flag(harness)
    lock_us = (harness.lock_ps - harness.release_ps) * 1e-6
    record(name, band=outputs["band"], trim=outputs["trim"], lock_us=round(lock_us, 3),
           vctrl=round(harness.loop.vctrl, 4), search=harness.search_counts())
    return lock_us


async def lock_from_reset(harness, divide):
    if divide != 16:
        await harness.write(ADDR_MODE, MODE_OF_DIVIDE[divide])
    await harness.run(LOCK_LIMIT_CYCLES + 2 * WINDOW_CYCLES, until=lambda h: h.lock_ps is not None)


async def run_until_fail(harness):
    await harness.run(LOCK_LIMIT_CYCLES + WINDOW_CYCLES, until=lambda h: len(h.track_counts()) >= CAL_WINDOWS)
    await harness.run(2)


# LOCK AT EVERY CORNER AND DIVIDE

def lock_case(corner, divide):
    name = f"lock_{corner}_n{divide}"

    async def case(dut):
        params = load(corner)
        harness = Harness(dut, params)
        await harness.start()
        await lock_from_reset(harness, divide)
        check_search(harness, params, divide)
        await check_locked(harness, params, divide, name)

        # A few more windows in lock
        await harness.run(3 * WINDOW_CYCLES)
        assert await status(harness) == STATUS_LOCK | STATUS_DONE, "lock did not hold"
        assert all(63 <= count <= 65 for count in harness.track_counts()[-3:]), harness.track_counts()
        check_flag(harness)

    case.__doc__ = f"Lock from reset at N = {divide} with the {corner} parameters."
    return cocotb.test(name=name)(case)


for _corner in CORNERS:
    for _divide in DIVIDES:
        globals()[f"lock_{_corner}_n{_divide}"] = lock_case(_corner, _divide)


# CALIBRATION THAT CANNOT SUCCEED

async def cal_fail_case(dut, params, divide, band, name):
    """band is the band the search must end on, or a set of bands it may end on."""
    harness = Harness(dut, params)
    await harness.start()
    if divide != 16:
        await harness.write(ADDR_MODE, MODE_OF_DIVIDE[divide])
    await run_until_fail(harness)

    bands = band if isinstance(band, set) else {band}
    band = harness.outputs["band"]
    assert band in bands, f"band {band}, one of {sorted(bands)} expected"
    assert harness.lock_ps is None, "lock was declared"
    value = await status(harness)
    assert value == STATUS_DONE | STATUS_FAIL, f"status {value:#x}"
    counts = harness.track_counts()
    assert len(counts) >= CAL_WINDOWS, f"only {len(counts)} tracking windows were read"

    # cal_fail rises with the decision on the 16th window, not before
    tracking = [cycle for cycle, phase, _ in harness.windows if phase == PHASE_TRACK]
    assert harness.rises("cal_fail") == [tracking[CAL_WINDOWS - 1] + 1], \
        f"cal_fail rose at {harness.rises('cal_fail')}, the 16th window was read at {tracking[CAL_WINDOWS - 1]}"
    check_en(harness)
    check_flag(harness)
    record(name, band=band, last_counts=counts[-4:])
    return harness


@cocotb.test()
async def beyond_band_0(dut):
    """Target above band 0 at the top of its range: the search ends on band 0 and calibration fails."""
    params = load("tt")
    divide = 20
    high = curve_range(params, 0)[1]
    harness = await cal_fail_case(dut, params.scaled(0.85 * divide * params.ref_hz / high), divide, 0, "beyond_band_0")
    assert max(harness.track_counts()) < 61


@cocotb.test()
async def beyond_band_7(dut):
    """Target below band 7 at the bottom of its range: the search ends on band 7 and calibration fails."""
    params = load("tt")
    divide = 16
    low = curve_range(params, 7)[0]
    harness = await cal_fail_case(dut, params.scaled(1.15 * divide * params.ref_hz / low), divide, 7, "beyond_band_7")
    assert min(harness.track_counts()) > 65


async def railed_case(dut, fraction, counts, name):
    """Band 0 at tt topping out at fraction of the N = 20 target: calibration fails, the last windows in counts."""
    params = load("tt")
    divide = 20
    high = curve_range(params, 0)[1]
    harness = await cal_fail_case(dut, params.scaled(fraction * divide * params.ref_hz / high), divide, 0, name)
    late = harness.track_counts()[-4:]
    assert all(counts[0] <= count <= counts[1] for count in late), f"railed counts {late}"
    return harness


@cocotb.test()
async def railed_loop(dut):
    """Band 0 tops out 3% short of the target and counts 62: no lock, calibration fails."""
    await railed_case(dut, 0.969, (61, 63), "railed_loop")


@cocotb.test()
async def fb_dead_from_reset(dut):
    """fb never toggles: every count is 0, the search ends on band 0 and calibration fails."""
    params = load("tt")
    harness = Harness(dut, params)
    harness.fb_cut = True
    await harness.start()
    await run_until_fail(harness)
    assert harness.search_counts() == [0, 0, 0], harness.search_counts()
    assert set(harness.track_counts()) == {0}
    assert harness.outputs["band"] == 0 and harness.outputs["trim"] == trim_table()[(16, 0)]
    assert await status(harness) == STATUS_DONE | STATUS_FAIL
    assert await harness.read(ADDR_COUNT) == 0
    check_en(harness)


# TARGETS AWAY FROM VMID

@cocotb.test()
async def target_below_vmid(dut):
    """Band 7 runs 6% fast at vmid but reaches the target lower down: it is kept and the loop locks there."""
    base = load("tt")
    divide = 16
    target = divide * base.ref_hz
    params = base.scaled(1.06 * target / base.bands[7].frequency(base.vmid))
    assert params.bands[7].frequency(0.55) < target, "band 7 cannot reach the target above 0.55 V"
    harness = Harness(dut, params)
    await harness.start()
    await lock_from_reset(harness, divide)
    assert harness.outputs["band"] == 7
    await check_locked(harness, params, divide, "target_below_vmid")
    assert harness.loop.vctrl < params.vmid - 0.03, f"locked at {harness.loop.vctrl:.3f} V"


@cocotb.test()
async def target_above_vmid(dut):
    """Band 0 runs 7% slow at vmid but reaches the target higher up: the search ends on band 0 and the loop locks."""
    base = load("tt")
    divide = 20
    target = divide * base.ref_hz
    params = base.scaled(0.93 * target / base.bands[0].frequency(base.vmid))
    assert params.bands[0].frequency(1.15) > target, "band 0 cannot reach the target below 1.15 V"
    harness = Harness(dut, params)
    await harness.start()
    await lock_from_reset(harness, divide)
    assert harness.outputs["band"] == 0
    await check_locked(harness, params, divide, "target_above_vmid")
    assert harness.loop.vctrl > params.vmid + 0.03, f"locked at {harness.loop.vctrl:.3f} V"


# FB LOST AND COUNT JITTER IN LOCK

@cocotb.test()
async def fb_stops_after_lock(dut):
    """fb stops in lock: the next window counts 0 and loss of lock is flagged, and it stays flagged after relock."""
    params = load("tt")
    divide = 20
    harness = Harness(dut, params)
    await harness.start()
    await lock_from_reset(harness, divide)
    await check_locked(harness, params, divide, "fb_stops_after_lock")

    # fb stops halfway through a window, so that window counts short and the next must count 0
    await harness.run(WINDOW_CYCLES, until=lambda h: int(dut.gate.value) == 1)
    await harness.run(32)
    harness.fb_cut = True
    read = len(harness.track_counts())
    await harness.run(3 * WINDOW_CYCLES, until=lambda h: 0 in h.track_counts()[read:])
    counts = harness.track_counts()[read:]
    assert 0 in counts, f"a stopped fb counted {counts}"
    assert 0 < counts[0] < 63, f"the window in which fb stopped counted {counts[0]}"
    assert await status(harness) == STATUS_LOSS | STATUS_DONE, "loss of lock was not flagged"

    harness.fb_cut = False
    harness.lock_ps = None
    await harness.run(4 * WINDOW_CYCLES, until=lambda h: h.lock_ps is not None)
    assert harness.lock_ps is not None, "lock was not declared again"
    assert await status(harness) == STATUS_LOCK | STATUS_LOSS | STATUS_DONE

    # Loss of lock is cleared by writing 1
    await harness.write(ADDR_STATUS, STATUS_LOSS)
    assert await status(harness) == STATUS_LOCK | STATUS_DONE
    check_en(harness)


@cocotb.test()
async def count_jitter_in_lock(dut):
    """fb edges land either side of the window's ref edges, so windows count 63, 64 or 65 and lock holds."""
    params = load("tt")
    divide = 18
    harness = Harness(dut, params)
    await harness.start()
    await lock_from_reset(harness, divide)
    await check_locked(harness, params, divide, "count_jitter_in_lock")

    # fb reaches the controller one period late, give or take 3 ns, so each edge falls on either side of a ref
    # edge. The delay is switched on just after a window closes, so the fb edge it swallows falls between windows.
    await harness.run(WINDOW_CYCLES, until=lambda h: int(dut.gate.value) == 1)
    await harness.run(WINDOW_CYCLES, until=lambda h: int(dut.gate.value) == 0)
    generator = random.Random(7)
    harness.fb_delay = lambda: harness.period_ps + generator.choice((-3000, 3000))
    read = len(harness.track_counts())
    await harness.run(12 * WINDOW_CYCLES)
    counts = harness.track_counts()[read:]
    assert 63 in counts and 65 in counts, f"the jitter did not reach both ends: {counts}"
    assert all(63 <= count <= 65 for count in counts), counts
    assert await status(harness) == STATUS_LOCK | STATUS_DONE
    record("count_jitter_in_lock", counts=counts)


# PHASE LOCK
# In most of these the count windows pass 64 +- 1, so only the detector's near keeps lock from being declared.

def pinned_name(offset):
    return f"ring_pinned_{100 * abs(offset):.1f}_{'fast' if offset > 0 else 'slow'}".replace(".", "p")


def pinned_case(offset):
    name = pinned_name(offset)

    async def case(dut):
        base = load("tt")
        divide = 20
        params = pinned(base, divide, offset)
        harness = await cal_fail_case(dut, params, divide, expected_bands(params, divide), name)
        assert all(63 <= count <= 65 for count in harness.track_counts()), harness.track_counts()
        assert slips(harness, hold_released(harness)) > 0, "the pinned ring never slipped after hold was released"

    case.__doc__ = (f"Every band clamped {100 * abs(offset):.1f}% {'fast' if offset > 0 else 'slow'} of 1.0 GHz: the "
                    f"windows count 63 to 65, the ring slips, no lock, calibration fails.")
    return cocotb.test(name=name)(case)


for _offset in (0.010, -0.010, 0.015, -0.015):
    globals()[pinned_name(_offset)] = pinned_case(_offset)


@cocotb.test()
async def railed_1_percent_short(dut):
    """Band 0 tops out 1% short of the target and counts 63 or 64: no lock, calibration fails."""
    await railed_case(dut, 0.99, (63, 64), "railed_1_percent_short")


@cocotb.test()
async def weak_pump_slips(dut):
    """Pump currents at an eighth: the loop pulls in through cycle slips, and lock waits for the phase to settle."""
    base = load("tt")
    divide = 20
    params = weak_pump(base, 0.125)
    harness = Harness(dut, params)
    await harness.start()
    await harness.write(ADDR_MODE, MODE_OF_DIVIDE[divide])
    await harness.run(LOCK_LIMIT_CYCLES + 2 * WINDOW_CYCLES,
                      until=lambda h: h.lock_ps is not None or h.outputs["cal_fail"])
    count = slips(harness, hold_released(harness))
    record("weak_pump_slips", slips=count, lock_us=None if harness.lock_ps is None
           else round((harness.lock_ps - harness.release_ps) * 1e-6, 3))
    assert count > 0, "the weak pump pulled in without a slip"
    check_flag(harness)
    assert harness.lock_ps is not None or harness.outputs["cal_fail"], "neither lock nor cal_fail"
    if harness.lock_ps is not None:
        await check_locked(harness, params, divide, "weak_pump_slips")


@cocotb.test()
async def override_in_search_ss_cold(dut):
    """The override set in the second search step at ss_cold, N = 16, with band 4 scaled to top out 1.2% slow:
    the windows count 63 or 64, no lock, calibration fails."""
    base = load("ss_cold")
    divide = 16
    band = 4

    # Refits of the ss_cold parameters move band 4's top, so the case sets it where the railed band was found.
    params = base.scaled(0.988 * divide * base.ref_hz / base.bands[band].frequency(base.rail_high_v))
    assert 0.98 < params.bands[band].frequency(params.rail_high_v) / (divide * params.ref_hz) < 0.99
    trim = trim_table()[(divide, band)]
    harness = Harness(dut, params)
    await harness.start()
    await harness.write(ADDR_MANUAL, trim << 4 | band)
    await harness.run(BIAS_CYCLES + 88 + 40)
    assert harness.outputs["phase"] == PHASE_SEARCH
    await harness.write(ADDR_CONTROL, 0x2)
    await harness.run(2)
    assert (harness.outputs["band"], harness.outputs["trim"], harness.outputs["hold"]) == (band, trim, 0)
    await run_until_fail(harness)

    assert harness.lock_ps is None, "lock was declared"
    assert await status(harness) == STATUS_DONE | STATUS_FAIL
    late = harness.track_counts()[-4:]
    assert all(63 <= count <= 64 for count in late), f"railed counts {late}"
    check_en(harness)
    check_flag(harness)
    record("override_in_search_ss_cold", band=band, trim=trim, last_counts=late)


def pinned_after_lock_case(offset):
    side = "fast" if offset > 0 else "slow"
    name = f"ring_pinned_{side}_after_lock"

    async def case(dut):
        params = load("tt")
        divide = 16
        harness = Harness(dut, params)
        await harness.start()
        await lock_from_reset(harness, divide)
        await check_locked(harness, params, divide, name)

        # the loop reads its band curves from params at every step
        pinned_at = harness.time_ps
        harness.loop.params = pinned(params, divide, offset)
        read = len(harness.track_counts())
        await harness.run((CAL_WINDOWS + 2) * WINDOW_CYCLES, until=lambda h: h.outputs["cal_fail"])
        await harness.run(2)
        assert not harness.outputs["lock"], "lock is still set"
        assert await status(harness) == STATUS_LOSS | STATUS_DONE | STATUS_FAIL
        counts = harness.track_counts()[read:]
        assert all(63 <= count <= 65 for count in counts), counts
        assert len(counts) >= CAL_WINDOWS, f"cal_fail after {len(counts)} windows"
        check_flag(harness)
        record(name, windows_to_fail=len(counts), slips=slips(harness, pinned_at))

    case.__doc__ = (f"The ring is pinned 1.5% {side} after lock: lock falls on the phase error although the windows "
                    f"count 63 to 65, loss of lock is flagged, and calibration fails 16 windows later.")
    return cocotb.test(name=name)(case)


ring_pinned_fast_after_lock = pinned_after_lock_case(0.015)
ring_pinned_slow_after_lock = pinned_after_lock_case(-0.015)


# MODE WRITES AND RESTARTS

def starts(harness):
    """Cycles at which fast rose."""
    return harness.rises("fast")


@cocotb.test()
async def mode_write_in_bias_wait(dut):
    """A mode write early in the bias wait is held until the wait ends, then starts the sequence again."""
    params = load("tt")
    divide = 20
    harness = Harness(dut, params)
    await harness.start()
    await harness.run(1)
    await harness.write(ADDR_MODE, MODE_OF_DIVIDE[divide])
    await harness.run(LOCK_LIMIT_CYCLES + BIAS_CYCLES, until=lambda h: h.lock_ps is not None)

    first, second = starts(harness)
    modes = dict(harness.column("mode"))
    assert second - first == BIAS_CYCLES, f"the wait was cut to {second - first} cycles"
    assert all(modes[cycle] == 0 for cycle in range(first, second)), "mode changed inside the bias wait"
    assert modes[second] == MODE_OF_DIVIDE[divide]
    assert all(cycle > second for cycle, *_ in harness.windows), "a window was read before the second wait ended"
    check_search(harness, params, divide)
    await check_locked(harness, params, divide, "mode_write_in_bias_wait")


@cocotb.test()
async def restart_in_bias_wait(dut):
    """A restart in the bias wait is held until the wait ends, then starts again."""
    params = load("tt")
    harness = Harness(dut, params)
    await harness.start()
    await harness.run(10)
    await harness.write(ADDR_CONTROL, 0x1)
    await harness.run(LOCK_LIMIT_CYCLES + BIAS_CYCLES, until=lambda h: h.lock_ps is not None)
    first, second = starts(harness)
    assert second - first == BIAS_CYCLES, f"the wait was cut to {second - first} cycles"
    check_search(harness, params, 16)
    await check_locked(harness, params, 16, "restart_in_bias_wait")


@cocotb.test()
async def mode_3_refused(dut):
    """Mode 3 is refused in the bias wait and in lock: the old mode is kept and nothing starts again."""
    params = load("tt")
    divide = 18
    harness = Harness(dut, params)
    await harness.start()
    await harness.write(ADDR_MODE, MODE_OF_DIVIDE[divide])
    await harness.run(BIAS_CYCLES + 4)
    await harness.write(ADDR_MODE, 3)
    await harness.run(LOCK_LIMIT_CYCLES + BIAS_CYCLES, until=lambda h: h.lock_ps is not None)
    assert len(starts(harness)) == 2, f"fast rose at {starts(harness)}"
    await check_locked(harness, params, divide, "mode_3_refused")

    await harness.write(ADDR_MODE, 3)
    assert await harness.read(ADDR_MODE) == MODE_OF_DIVIDE[divide]
    await harness.run(2 * WINDOW_CYCLES)
    assert len(starts(harness)) == 2, "mode 3 started the sequence again"
    assert harness.outputs["mode"] == MODE_OF_DIVIDE[divide]
    assert await status(harness) == STATUS_LOCK | STATUS_DONE


@cocotb.test()
async def restart_during_search(dut):
    """A restart in the middle of the search goes back to the bias wait with hold and fast, then locks."""
    params = load("tt")
    harness = Harness(dut, params)
    await harness.start()
    await harness.run(BIAS_CYCLES + 130)
    assert harness.outputs["phase"] == PHASE_SEARCH
    await harness.write(ADDR_CONTROL, 0x1)
    assert harness.outputs["phase"] == PHASE_BIAS
    assert (harness.outputs["en"], harness.outputs["fast"], harness.outputs["hold"]) == (1, 1, 1), harness.outputs
    await harness.run(1)
    assert harness.outputs["band"] == 0, harness.outputs
    del harness.windows[:]
    await harness.run(LOCK_LIMIT_CYCLES, until=lambda h: h.lock_ps is not None)
    check_search(harness, params, 16)
    await check_locked(harness, params, 16, "restart_during_search")


@cocotb.test()
async def reset_in_window(dut):
    """Reset in the middle of a tracking window clears every output and status, and the controller locks again."""
    params = load("tt")
    harness = Harness(dut, params)
    await harness.start()
    await lock_from_reset(harness, 16)
    await harness.run(30)
    assert int(dut.gate.value) == 1, "not inside a window"

    harness.read_addr = ADDR_STATUS
    harness.assert_reset()
    await harness.run(1)
    outputs = harness.outputs
    assert (outputs["en"], outputs["fast"], outputs["hold"], outputs["band"], outputs["trim"], outputs["mode"]) == \
        (0, 0, 1, 0, 8, 0), outputs
    assert int(dut.rdata.value) == 0, "status survived reset"
    await harness.run(3)

    del harness.windows[:]
    harness.release_reset()
    await harness.run(LOCK_LIMIT_CYCLES + 4, until=lambda h: h.lock_ps is not None)
    check_search(harness, params, 16)
    await check_locked(harness, params, 16, "reset_in_window")


# MANUAL CODES AND REGISTERS

@cocotb.test()
async def manual_override(dut):
    """With the override set in the bias wait the search is skipped and the manual band and trim are driven."""
    params = load("tt")
    harness = Harness(dut, params)
    await harness.start()
    await harness.write(ADDR_MANUAL, 0x53)
    await harness.write(ADDR_CONTROL, 0x2)
    await harness.run(BIAS_CYCLES + 4)
    outputs = harness.outputs
    assert (outputs["band"], outputs["trim"], outputs["hold"]) == (3, 5, 0), outputs
    assert outputs["phase"] == PHASE_TRACK
    assert not harness.search_counts(), "the search ran"
    assert await status(harness) & STATUS_DONE
    assert await harness.read(ADDR_CODES) == 0x53

    # A skipped search leaves the automatic codes at band 0 and the reset trim
    await harness.write(ADDR_CONTROL, 0x0)
    await harness.run(1)
    assert (harness.outputs["band"], harness.outputs["trim"]) == (0, 8), harness.outputs
    check_en(harness)


@cocotb.test()
async def register_map(dut):
    """Reset values, read-only registers, and undefined addresses that read 0 and take no write."""
    params = load("tt")
    harness = Harness(dut, params)
    await harness.start()
    expected = {ADDR_MODE: 0, ADDR_CONTROL: 0, ADDR_MANUAL: 0x80, ADDR_STATUS: 0, ADDR_CODES: 0x80, ADDR_COUNT: 0,
                6: 0, 7: 0}
    for addr, value in expected.items():
        assert await harness.read(addr) == value, f"address {addr} reads {await harness.read(addr):#x}"

    await harness.write(ADDR_MANUAL, 0xa6)
    assert await harness.read(ADDR_MANUAL) == 0xa6
    assert await harness.read(ADDR_CODES) == 0x80, "manual codes reached the outputs without the override"

    for addr in (6, 7, ADDR_STATUS, ADDR_CODES, ADDR_COUNT):
        await harness.write(addr, 0xff)
    assert await harness.read(6) == 0 and await harness.read(7) == 0
    assert await harness.read(ADDR_MODE) == 0 and await harness.read(ADDR_CONTROL) == 0
    assert await harness.read(ADDR_MANUAL) == 0xa6
    assert await status(harness) == 0
    assert len(starts(harness)) == 1, "a write to another address started the sequence again"
