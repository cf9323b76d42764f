import bisect
import heapq
import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("strake_sync.sv", "strake_fb_counter.sv", "strake_ctrl.sv")]
TRIM_TABLE = ROOT / "rtl" / "trim_table.mem"
TOP = "strake_ctrl"

DIVIDE_OF_MODE = {0: 16, 1: 18, 2: 20}
MODE_OF_DIVIDE = {divide: mode for mode, divide in DIVIDE_OF_MODE.items()}

# REGISTER MAP
ADDR_MODE = 0
ADDR_CONTROL = 1
ADDR_MANUAL = 2
ADDR_STATUS = 3
ADDR_CODES = 4
ADDR_COUNT = 5

STATUS_LOCK = 0x1
STATUS_LOSS = 0x2
STATUS_DONE = 0x4
STATUS_FAIL = 0x8

# PHASES OF THE SEQUENCER
PHASE_OFF, PHASE_BIAS, PHASE_SEARCH, PHASE_TRACK = range(4)

FB_PULSE_PS = 2000
PHASE_LIMIT_S = 0.5e-9          # phase error beyond which the lock flag must fall
LOCK_DROP_CYCLES = 2            # reference cycles the flag may take to fall
SETTLE_LIMIT_S = 20e-12
SETTLE_HOLD_CYCLES = 64         # PFD cycles within SETTLE_LIMIT_S before the error counts as settled

# Controller outputs and inner state sampled after every reference edge
TRACED = ("en", "fast", "hold", "band", "trim", "mode", "lock", "cal_fail", "phase")


class SimulationError(RuntimeError):
    """The RTL simulation could not be built or run, or left no result."""


# BUILD AND RUN

def build(folder, trim_file=TRIM_TABLE):
    """Compile the RTL for cocotb in folder/build and return the runner."""
    from cocotb_tools.runner import get_runner

    trim_file = Path(trim_file).resolve()
    if not trim_file.is_file():
        raise SimulationError(f"trim table {trim_file} is missing")
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=Path(folder) / "build", always=True,
                     parameters={"TRIM_FILE": f'"{trim_file}"'}, timescale=("1ns", "1ps"),
                     log_file=Path(folder) / "build.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise SimulationError(f"Icarus could not compile the RTL, see {folder}/build.log: {error}") from None
    return runner


def run(runner, folder, module, path, environment=None, log_name="sim.log"):
    """Run the cocotb test module (found on path) and return read_results() of its results file.

    A test that left no result is absent, so callers compare against the names they expect."""
    folder = Path(folder).resolve()
    results = folder / "results.xml"

    # The runner hands this process's sys.path to the simulator's Python.
    for entry in [str(ROOT), *map(str, path)]:
        if entry not in sys.path:
            sys.path.insert(0, entry)

    # cocotb rewrites the asserts of every module imported after it starts, which makes numpy and scipy take
    # seconds to import. Only the test module is rewritten.
    environment = {"COCOTB_REWRITE_ASSERTION_FILES": module.rsplit(".", 1)[-1] + ".py", **(environment or {})}
    try:
        runner.test(hdl_toplevel=TOP, test_module=module, test_dir=folder, results_xml=str(results), seed=1,
                    extra_env=environment, log_file=folder / log_name)
    except SystemExit as error:
        if not results.exists():
            raise SimulationError(f"the simulation of {module} stopped with code {error.code}, see {folder / log_name}") from None
    return read_results(results)


def read_results(path):
    """{test name: None for a pass, else the reason} from a cocotb results file. A skipped test has failed."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"unreadable results file {path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise SimulationError(f"{path} holds a test case without a name")
        reasons = [child.get("message") or child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        if name in outcome and outcome[name] is not None:
            reasons.insert(0, outcome[name])
        outcome[name] = "; ".join(reasons) if reasons else None
    return outcome


# HARNESS

class Harness:
    """Drives strake_ctrl from cocotb with ref, and with fb edges and the lock detector's near from the loop model.

    Reference rises come every reference period from the start of the test, and inputs change at the falling
    edges. Outputs are sampled just after each rise and held for the loop over the following period. A loop and
    its detector are created whenever the divide mode on the controller's output changes, with their time origin
    at that edge. fb_cut takes fb away from the controller and from the detector, which then reads out."""

    def __init__(self, dut, params, loop_class=None):
        if loop_class is None:
            from strake.model import Loop as loop_class
        from strake.model import DETECTOR_SETTLE_S, Controls, LockDetector
        self.dut = dut
        self.params = params
        self.loop_class = loop_class
        self.controls_class = Controls
        self.detector_class = LockDetector
        self.detector = None
        self.near_events = []
        self.near_level = 0
        self.near_cut = False
        self.near_rises = []        # ps of every rise of near that was scheduled
        self.cut_delay_ps = round((params.window_lag_s + DETECTOR_SETTLE_S) * 1e12)
        self.errors = []            # (ps, fb - ref in s) of every PFD cycle of the model
        self.errors_taken = 0
        self.period_ps = round(1e12 / params.ref_hz)
        self.cycle = 0
        self.time_ps = 0
        self.loop = None
        self.loop_origin = 0
        self.loop_mode = None
        self.fb_events = []
        self.last_fb_ps = None
        self.fb_cut = False
        self.fb_delay = None
        self.writes = []
        self.read_addr = ADDR_STATUS
        self.reset_level = 1
        self.reset_driven = 0
        self.release_ps = None
        self.lock_ps = None
        self.previous_en = 0
        self.outputs = {}
        self.trace = []
        self.en_without_fast = []
        self.windows = []

    # DRIVING

    async def start(self, reset_cycles=4):
        """Drive idle inputs with reset asserted from time 0, release reset at a falling edge, and return once
        the controller's reset synchroniser has let go, so that the next write is taken."""
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.near.value = 0
        dut.we.value = 0
        dut.addr.value = self.read_addr
        dut.wdata.value = 0
        dut.rst_n.value = 0
        self.reset_level = 0
        await Timer(1, "ps")
        self.time_ps = 1
        await ReadOnly()
        self._sample()
        await self.run(reset_cycles)
        self.reset_level = 1
        await self.run(2)

    async def run(self, cycles, until=None):
        """Run up to cycles reference cycles. Returns True as soon as until(self) holds after an edge."""
        for _ in range(cycles):
            await self._step()
            if until is not None and until(self):
                return True
        return False

    async def write(self, addr, value):
        self.writes.append((addr, value))
        await self.run(1)

    async def read(self, addr):
        """Register value just after the next reference edge, which the address is set up for."""
        self.read_addr = addr
        await self.run(1)
        return int(self.dut.rdata.value)

    def assert_reset(self):
        self.reset_level = 0

    def release_reset(self):
        self.reset_level = 1

    # ONE REFERENCE CYCLE

    def _sample(self):
        dut = self.dut
        values = {name: int(getattr(dut, name).value) for name in TRACED}
        if values["en"] and not self.previous_en and not values["fast"]:
            self.en_without_fast.append(self.cycle)
        self.previous_en = values["en"]
        if int(dut.read_done.value):
            self.windows.append((self.cycle, values["phase"], int(dut.count.value)))
        if values["lock"] and self.lock_ps is None and self.reset_driven:
            self.lock_ps = self.time_ps
        self.outputs = values
        self.trace.append((self.cycle, *values.values()))
        return values

    def _model_edges(self, outputs):
        if outputs["mode"] not in DIVIDE_OF_MODE:
            raise AssertionError(f"mode {outputs['mode']} reached the divider at cycle {self.cycle}")
        if outputs["mode"] != self.loop_mode:
            self.loop = self.loop_class(self.params, DIVIDE_OF_MODE[outputs["mode"]])
            self.detector = self.detector_class(self.params)
            self.loop_origin = self.cycle
            self.loop_mode = outputs["mode"]
            self.errors_taken = 0
            self.near_events = []
            self.near_level = None
            self._schedule_near(self.time_ps + 1, 0)
        controls = self.controls_class(bool(outputs["en"]), bool(outputs["fast"]), bool(outputs["hold"]),
                                       outputs["band"], outputs["trim"])
        until = (self.cycle + 1 - self.loop_origin) / self.params.ref_hz
        origin_ps = self.loop_origin * self.period_ps
        edges = [origin_ps + round(time * 1e12) for time in self.loop.advance(until, controls)]

        # PHASE ERROR AND DETECTOR
        cycles = self.loop.pfd_cycles
        self.errors += [(origin_ps + round(rise * 1e12), error) for rise, error in cycles[self.errors_taken:]]
        self.errors_taken = len(cycles)
        changes = [(origin_ps + round(time * 1e12), int(level)) for time, level in self.detector.changes(self.loop)]
        if self.fb_cut:
            if not self.near_cut:
                self._schedule_near((self.cycle + 1) * self.period_ps + self.cut_delay_ps, 0)
        else:
            if self.near_cut:
                self._schedule_near((self.cycle + 1) * self.period_ps + self.cut_delay_ps, int(self.detector.near))
            for time, level in changes:
                self._schedule_near(time, level)
        self.near_cut = self.fb_cut
        return edges

    def _schedule_near(self, time_ps, level):
        if level != self.near_level:
            self.near_level = level
            time_ps = max(time_ps, self.time_ps + 1)
            heapq.heappush(self.near_events, (time_ps, level))
            if level:
                self.near_rises.append(time_ps)

    def _schedule_fb(self, edges):
        for edge in edges:
            if self.fb_cut:
                continue
            if self.fb_delay is not None:
                edge += self.fb_delay()

            # An edge that rounds onto the reference edge just taken moves 1 ps later, since that time step is
            # already read-only.
            edge = max(edge, self.time_ps + 1)
            width = FB_PULSE_PS
            if self.last_fb_ps is not None:
                width = min(width, max(1, (edge - self.last_fb_ps) // 2))
            self.last_fb_ps = edge
            heapq.heappush(self.fb_events, (edge, 1))
            heapq.heappush(self.fb_events, (edge + width, 0))

    def _fall(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rst_n.value = self.reset_level
        if self.reset_level and not self.reset_driven:
            self.release_ps = self.time_ps
            self.lock_ps = None
        self.reset_driven = self.reset_level
        if self.writes:
            addr, value = self.writes.pop(0)
            dut.we.value = 1
            dut.addr.value = addr
            dut.wdata.value = value
        else:
            dut.we.value = 0
            dut.addr.value = self.read_addr
            dut.wdata.value = 0

    async def _step(self):
        self._schedule_fb(self._model_edges(self.outputs))

        rise = (self.cycle + 1) * self.period_ps
        fall = rise - self.period_ps // 2
        actions = [(fall, "fall", 0)]
        for events, name in ((self.fb_events, "fb"), (self.near_events, "near")):
            while events and events[0][0] < rise:
                time, level = heapq.heappop(events)
                actions.append((time, name, level))
        actions.sort()

        for time, name, level in actions:
            if time < self.time_ps:
                raise SimulationError(f"a change of {name} at {time} ps lies before the current time {self.time_ps} ps")
            if time > self.time_ps:
                await Timer(time - self.time_ps, "ps")
                self.time_ps = time
            if name == "fall":
                self._fall()
            else:
                getattr(self.dut, name).value = level

        await Timer(rise - self.time_ps, "ps")
        self.time_ps = rise
        self.dut.ref_clk.value = 1
        while self.fb_events and self.fb_events[0][0] == rise:
            self.dut.fb.value = heapq.heappop(self.fb_events)[1]
        while self.near_events and self.near_events[0][0] == rise:
            self.dut.near.value = heapq.heappop(self.near_events)[1]
        await ReadOnly()
        self.cycle += 1
        self._sample()

    # RESULTS

    def column(self, name):
        """[(cycle, value)] of one traced signal."""
        index = TRACED.index(name) + 1
        return [(entry[0], entry[index]) for entry in self.trace]

    def rises(self, name):
        """Cycles at which a traced signal rose."""
        values = self.column(name)
        return [cycle for (_, before), (cycle, after) in zip(values, values[1:]) if after and not before]

    def phase_errors(self):
        """[(ps, fb - ref in s)] of every PFD cycle so far. A cycle still open at the loop's time enters with the
        time it has been open, signed, as a lower bound of its error."""
        errors = list(self.errors)
        if self.loop is not None and self.loop.xor_rise is not None:
            origin_ps = self.loop_origin * self.period_ps
            errors.append((origin_ps + round(self.loop.xor_rise * 1e12),
                           self.loop.xor_sign * (self.loop.time - self.loop.xor_rise)))
        return errors

    def late_lock(self, limit_s=PHASE_LIMIT_S, grace=LOCK_DROP_CYCLES):
        """late_flags() of this run's lock samples against the model's phase errors."""
        samples = [(cycle * self.period_ps, value) for cycle, value in self.column("lock")]
        return late_flags(self.phase_errors(), samples, self.period_ps, limit_s, grace)

    def search_counts(self):
        return [count for _, phase, count in self.windows if phase == PHASE_SEARCH]

    def track_counts(self):
        return [count for _, phase, count in self.windows if phase == PHASE_TRACK]


# PHASE ERROR AGAINST THE LOCK FLAG

def late_flags(errors, samples, period_ps, limit_s=PHASE_LIMIT_S, grace=LOCK_DROP_CYCLES):
    """[(cycle's ps, error in s, sample's ps)] for every PFD cycle whose error lies beyond limit_s while the flag is
    still high at the sample of the reference edge grace periods after the cycle's own. errors are (ps of the
    cycle's first edge, fb - ref in s), so the cycle's reference edge is its first when fb lags and its second when
    fb leads. samples are (ps, flag) at reference edges, in time order."""
    times = [time for time, _ in samples]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("flag samples must be in time order")
    late = []
    for start, error in errors:
        if not math.isfinite(error):
            raise ValueError(f"phase error {error!r} at {start} ps is not a number")
        if abs(error) <= limit_s:
            continue
        reference = start if error > 0 else start + round(-error * 1e12)

        # half a period early, so that a reference edge rounded a picosecond late still finds its own sample
        index = bisect.bisect_left(times, reference + grace * period_ps - period_ps // 2)
        if index < len(samples) and samples[index][1]:
            late.append((start, error, samples[index][0]))
    return late


def settle_time(errors, limit_s, hold):
    """ps of the first cycle of the last run of at least hold PFD cycles within limit_s that lasts to the end of
    errors, or None."""
    run, first = 0, None
    for start, error in reversed(errors):
        if not math.isfinite(error) or abs(error) > limit_s:
            break
        run += 1
        first = start
    return first if run >= hold else None


# LOCK TIME

def lock_run_figures(params, divide, folder, limit_s=40e-6, trim_file=TRIM_TABLE):
    """Lock from reset, the RTL in Icarus through cocotb against strake.model.Loop. Returns {"lock_s": seconds
    from reset release to the lock flag's first rise, "near_s": to the last rise of near before it, "settle_s": to
    the first cycle from which the model's phase error stays within SETTLE_LIMIT_S, "band", "trim"}, each time
    None when not reached within limit_s. The
    run goes on after lock until the error has stayed within the limit for SETTLE_HOLD_CYCLES cycles. Raises when
    the simulation cannot run. The result is also left in folder/lock_nN/lock.json."""
    if divide not in MODE_OF_DIVIDE:
        raise ValueError(f"divide must be one of {sorted(MODE_OF_DIVIDE)}, got {divide!r}")
    folder = Path(folder).resolve() / f"lock_n{divide}"
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    result_path = folder / "lock.json"
    params.dump(params_path)
    result_path.unlink(missing_ok=True)
    runner = build(folder, trim_file)
    environment = {"STRAKE_PARAMS": str(params_path), "STRAKE_DIVIDE": str(divide),
                   "STRAKE_LIMIT_S": repr(float(limit_s)), "STRAKE_RESULT": str(result_path)}
    outcome = run(runner, folder, "strake.cosim", [], environment)
    if "lock_run" not in outcome or outcome["lock_run"] is not None or not result_path.exists():
        reason = outcome.get("lock_run") or "no result"
        raise SimulationError(f"the lock-time simulation failed ({reason}), see {folder / 'sim.log'}")
    return json.loads(result_path.read_text())


def lock_time(params, divide, folder, limit_s=40e-6, trim_file=TRIM_TABLE):
    """Seconds from reset release to the lock flag's first rise, or None; see lock_run_figures()."""
    return lock_run_figures(params, divide, folder, limit_s, trim_file)["lock_s"]


@cocotb.test()
async def lock_run(dut):
    from strake.model import Params

    params = Params.load(os.environ["STRAKE_PARAMS"])
    divide = int(os.environ["STRAKE_DIVIDE"])
    limit_s = float(os.environ["STRAKE_LIMIT_S"])
    harness = Harness(dut, params)
    await harness.start()

    # A driver sets the divide mode right after reset. The write waits for the end of the bias wait.
    if divide != DIVIDE_OF_MODE[0]:
        await harness.write(ADDR_MODE, MODE_OF_DIVIDE[divide])

    def settled(h):
        return h.lock_ps is not None and settle_time(h.phase_errors(), SETTLE_LIMIT_S, SETTLE_HOLD_CYCLES) is not None

    cycles = int(limit_s * params.ref_hz) + 1
    await harness.run(cycles, until=settled)
    limit_ps = limit_s * 1e12
    result = {"lock_s": None, "near_s": None, "settle_s": None, "band": harness.outputs["band"],
              "trim": harness.outputs["trim"]}
    if harness.lock_ps is not None and harness.lock_ps - harness.release_ps <= limit_ps:
        result["lock_s"] = (harness.lock_ps - harness.release_ps) * 1e-12
        rises = [time for time in harness.near_rises if time <= harness.lock_ps]
        if rises:
            result["near_s"] = (rises[-1] - harness.release_ps) * 1e-12
    settle_ps = settle_time(harness.phase_errors(), SETTLE_LIMIT_S, SETTLE_HOLD_CYCLES)
    if settle_ps is not None and settle_ps - harness.release_ps <= limit_ps:
        result["settle_s"] = (settle_ps - harness.release_ps) * 1e-12
    Path(os.environ["STRAKE_RESULT"]).write_text(json.dumps(result) + "\n")
