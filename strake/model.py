import json
import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize, signal
from scipy.interpolate import PchipInterpolator

DIVIDES = (16, 18, 20)
MODES = {16: 0, 18: 1, 20: 2}
TRIM_CODES = 16
BANDS = 8

# Gauss-Legendre nodes on [0, 1] for the ring's phase integral
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(6)
_NODES = 0.5 * (_NODES + 1.0)
_WEIGHTS = 0.5 * _WEIGHTS


class ModelError(ValueError):
    """Parameters or a trim table that the model cannot use."""


# OSCILLATOR

class BandCurve:
    """Ring frequency of one band against vctrl, a monotone cubic through measured points.

    Outside the measured points the frequency is held at the end values: below the V-to-I's threshold the
    base current alone runs the ring, and above the clamp the V-to-I current stops rising."""

    def __init__(self, vctrl, frequency_hz):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != frequency_hz.shape or vctrl.size < 2:
            raise ModelError(f"a band curve needs two or more (vctrl, frequency) pairs, got shapes {vctrl.shape} and {frequency_hz.shape}")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency_hz))):
            raise ModelError("a band curve holds NaN or infinite values")
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError("a band curve's vctrl points must increase")
        if np.any(frequency_hz <= 0):
            raise ModelError("a band curve's frequencies must be positive")
        self.vctrl = vctrl
        self.frequency_hz = frequency_hz
        self._curve = PchipInterpolator(vctrl, frequency_hz, extrapolate=False)
        self._slope = self._curve.derivative()

    def frequency(self, vctrl):
        """Frequency in Hz at vctrl (a number or an array)."""
        clipped = np.clip(vctrl, self.vctrl[0], self.vctrl[-1])
        value = self._curve(clipped)
        return float(value) if np.ndim(value) == 0 else value

    def slope(self, vctrl):
        """Oscillator gain in Hz/V at vctrl, zero outside the measured points."""
        if vctrl < self.vctrl[0] or vctrl > self.vctrl[-1]:
            return 0.0
        return float(self._slope(vctrl))

    def vctrl_at(self, frequency_hz):
        """Lowest vctrl at which the band runs at frequency_hz, or None when the band never reaches it."""
        low, high = self.frequency_hz.min(), self.frequency_hz.max()
        if not low <= frequency_hz <= high:
            return None
        index = int(np.argmax(self.frequency_hz >= frequency_hz))
        if index == 0:
            return float(self.vctrl[0])
        return float(optimize.brentq(lambda v: self.frequency(v) - frequency_hz, self.vctrl[index - 1], self.vctrl[index],
                                     xtol=1e-9))

    def scaled(self, factor):
        return BandCurve(self.vctrl, self.frequency_hz * factor)

    def to_dict(self):
        return {"vctrl_v": self.vctrl.tolist(), "frequency_hz": self.frequency_hz.tolist()}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(data["vctrl_v"], data["frequency_hz"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"a band curve needs vctrl_v and frequency_hz lists: {error!r}") from None


# PARAMETERS

@dataclass
class Params:
    corner: str
    vdd: float
    ref_hz: float
    vmid: float
    bands: dict
    up_a: list
    down_a: list
    reset_delay_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    window_lead_s: float             # lock detector's window with fb leading
    window_lag_s: float              # and with fb lagging
    rail_low_v: float = 0.2          # lowest vctrl the down current can reach
    rail_high_v: float = 1.6         # highest vctrl the up current can reach
    bias_start_s: float = 100e-9     # from en to a running bias
    source: str = ""

    def __post_init__(self):
        for name in ("vdd", "ref_hz", "vmid", "reset_delay_s", "r_ohm", "c1_f", "c2_f", "window_lead_s", "window_lag_s",
                     "rail_low_v", "rail_high_v", "bias_start_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, got {value!r}")
        for name in ("ref_hz", "vdd", "r_ohm", "c1_f", "c2_f", "window_lead_s", "window_lag_s"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)!r}")
        if self.reset_delay_s < 0 or self.bias_start_s < 0:
            raise ModelError("reset_delay_s and bias_start_s must not be negative")
        if not self.rail_low_v < self.vmid < self.rail_high_v:
            raise ModelError(f"vmid {self.vmid} V must lie between the rails {self.rail_low_v} and {self.rail_high_v} V")
        for name in ("up_a", "down_a"):
            currents = getattr(self, name)
            if len(currents) != TRIM_CODES or not all(isinstance(value, (int, float)) and value > 0 for value in currents):
                raise ModelError(f"{name} must hold {TRIM_CODES} positive currents, one a trim code")
        if not self.bands or not all(isinstance(band, int) and 0 <= band < BANDS for band in self.bands):
            raise ModelError(f"bands must be keyed by band codes 0 to {BANDS - 1}, got {sorted(self.bands)!r}")
        if not all(isinstance(curve, BandCurve) for curve in self.bands.values()):
            raise ModelError("every band must be a BandCurve")

    def icp(self, trim):
        """Mean of the up and down currents at a trim code."""
        return 0.5 * (self.up_a[trim] + self.down_a[trim])

    def scaled(self, factor):
        """The same corner with every band's frequency times factor."""
        return replace(self, bands={band: curve.scaled(factor) for band, curve in self.bands.items()})

    def linear(self, band, trim, divide, vctrl):
        """The linear loop at one lock point."""
        return LinearLoop(self.icp(trim), self.bands[band].slope(vctrl), self.r_ohm, self.c1_f, self.c2_f, divide, self.ref_hz)

    def to_dict(self):
        data = {name: getattr(self, name) for name in ("corner", "vdd", "ref_hz", "vmid", "reset_delay_s", "r_ohm", "c1_f", "c2_f",
                                                        "window_lead_s", "window_lag_s", "rail_low_v", "rail_high_v",
                                                        "bias_start_s", "source")}
        data["up_a"] = list(self.up_a)
        data["down_a"] = list(self.down_a)
        data["bands"] = {str(band): curve.to_dict() for band, curve in sorted(self.bands.items())}
        return data

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters must be a JSON object")
        known = {"corner", "vdd", "ref_hz", "vmid", "reset_delay_s", "r_ohm", "c1_f", "c2_f", "window_lead_s", "window_lag_s",
                 "rail_low_v", "rail_high_v", "bias_start_s", "source", "up_a", "down_a", "bands"}
        required = known - {"rail_low_v", "rail_high_v", "bias_start_s", "source"}
        missing = sorted(required - set(data))
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        try:
            bands = {int(band): BandCurve.from_dict(curve) for band, curve in data["bands"].items()}
        except (AttributeError, ValueError) as error:
            raise ModelError(f"unreadable bands: {error}") from None
        values = {key: data[key] for key in known & set(data) if key != "bands"}
        return cls(bands=bands, **values)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not valid JSON: {error}") from None
        return cls.from_dict(data)

    def dump(self, path, note=None):
        data = {"generated": note} if note else {}
        data.update(self.to_dict())
        Path(path).write_text(json.dumps(data, indent=1) + "\n")


# TRIM TABLE

def read_trim_table(path):
    """{(divide, band): trim} from the $readmemh file that the RTL reads."""
    lines = Path(path).read_text().splitlines()
    data = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if len(text) != 1 or text not in "0123456789abcdefABCDEF":
            raise ModelError(f"{path} line {number}: {text!r} is not one hex digit")
        data.append((number, int(text, 16)))
    if len(data) != 32:
        raise ModelError(f"{path} holds {len(data)} data lines, 32 expected")
    for address in range(24, 32):
        if data[address][1] != 8:
            raise ModelError(f"{path} line {data[address][0]}: unused mode-3 address {address} must hold 8")
    return {(divide, band): data[(mode << 3) | band][1] for divide, mode in MODES.items() for band in range(BANDS)}


def write_trim_table(path, table, comments):
    """Write {(divide, band): trim} with // comment lines first, the mode-3 addresses at 8."""
    lines = [f"// {comment}" for comment in comments]
    for address in range(32):
        mode, band = address >> 3, address & 7
        divide = {value: key for key, value in MODES.items()}.get(mode)
        trim = 8 if divide is None else table[(divide, band)]
        if not 0 <= trim < TRIM_CODES:
            raise ModelError(f"trim {trim} for address {address} is not a 4-bit code")
        lines.append(f"{trim:x}")
    Path(path).write_text("\n".join(lines) + "\n")


# LINEAR LOOP

class LinearLoop:
    """Continuous-time loop with the PFD's half-period sampling delay. Kvco in Hz/V, Icp in A."""

    def __init__(self, icp_a, kvco_hz_per_v, r_ohm, c1_f, c2_f, divide, ref_hz):
        for name, value in (("icp_a", icp_a), ("kvco_hz_per_v", kvco_hz_per_v), ("r_ohm", r_ohm), ("c1_f", c1_f),
                            ("c2_f", c2_f), ("divide", divide), ("ref_hz", ref_hz)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        self.icp_a, self.kvco_hz_per_v = icp_a, kvco_hz_per_v
        self.r_ohm, self.c1_f, self.c2_f = r_ohm, c1_f, c2_f
        self.divide, self.ref_hz = divide, ref_hz
        self.zero_hz = 1 / (2 * math.pi * r_ohm * c1_f)
        self.pole_hz = 1 / (2 * math.pi * r_ohm * c1_f * c2_f / (c1_f + c2_f))
        self.delay_s = 0.5 / ref_hz

    def filter_impedance(self, f_hz):
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return 1 / (s * self.c2_f + 1 / (self.r_ohm + 1 / (s * self.c1_f)))

    def open_loop(self, f_hz):
        """Icp/(2 pi) * Z * 2 pi Kvco / s / N * exp(-s T/2)."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return self.icp_a * self.kvco_hz_per_v * self.filter_impedance(f_hz) / (self.divide * s) * np.exp(-s * self.delay_s)

    def open_loop_phase_deg(self, f_hz):
        """Unwrapped phase of the open loop in degrees."""
        omega = 2 * math.pi * f_hz
        lead = math.atan(f_hz / self.zero_hz) - math.atan(f_hz / self.pole_hz)
        return math.degrees(-math.pi + lead - omega * self.delay_s)

    def crossover_hz(self):
        magnitude = lambda f: abs(self.open_loop(f)) - 1.0  # noqa: E731
        low, high = 1.0, 1e3
        while magnitude(high) > 0:
            low, high = high, high * 10
            if high > 1e13:
                raise ModelError("the open loop has no unity-gain crossover below 10 THz")
        return float(optimize.brentq(magnitude, low, high, xtol=1e-6, rtol=1e-12))

    def phase_margin_deg(self):
        return 180.0 + self.open_loop_phase_deg(self.crossover_hz())

    def closed_loop(self, f_hz):
        """G / (1 + G), the phase transfer from ref to the divided output."""
        gain = self.open_loop(f_hz)
        return gain / (1 + gain)

    def bandwidth_hz(self):
        """Highest frequency at which |G / (1 + G)| falls through 1/sqrt(2)."""
        crossover = self.crossover_hz()
        grid = np.geomspace(crossover / 100, min(crossover * 100, 0.5 * self.ref_hz), 4000)
        excess = np.abs(self.closed_loop(grid)) - 1 / math.sqrt(2)
        falling = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
        if falling.size == 0:
            raise ModelError("the closed loop does not fall through -3 dB below half the reference frequency")
        index = int(falling[-1])
        function = lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2)  # noqa: E731
        return float(optimize.brentq(function, grid[index], grid[index + 1], xtol=1e-6, rtol=1e-12))

    def step_error(self, times_s):
        """Phase error after a unit phase step of the reference, at times_s after the step.

        The sampling delay enters as a first-order Pade term, which is close at these loop bandwidths."""
        tau_z = self.r_ohm * self.c1_f
        tau_p = self.r_ohm * self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        gain = self.icp_a * self.kvco_hz_per_v / (self.divide * (self.c1_f + self.c2_f))
        quarter = self.delay_s / 2
        # G = gain (1 + s tau_z)(1 - s quarter) / (s^2 (1 + s tau_p)(1 + s quarter))
        numerator = gain * np.polymul([tau_z, 1], [-quarter, 1])
        denominator = np.polymul([1, 0, 0], np.polymul([tau_p, 1], [quarter, 1]))
        # E = 1 / (1 + G) = D / (D + N), and the step response of E is the error
        closed = np.polyadd(denominator, numerator)
        times = np.asarray(times_s, dtype=float)
        if times.ndim != 1 or np.any(times < 0):
            raise ModelError("step_error needs times from 0 on")
        residues, poles, _ = signal.residue(denominator, np.polymul(closed, [1, 0]))
        return np.real(np.exp(np.outer(times, poles)) @ residues)


# EDGE-BY-EDGE LOOP

class Controls(NamedTuple):
    en: bool
    fast: bool
    hold: bool
    band: int
    trim: int


@dataclass
class _Pfd:
    up: bool = False
    dn: bool = False
    reset_at: float = math.inf


class Loop:
    """The PLL from reset, advanced between PFD, divider and control events.

    Between events the pump current is constant and the filter (R in series with C1, C2 across vctrl) is
    solved exactly. The ring's phase integrates its band's curve along that solution, and the divider puts
    out an fb edge each time the ring completes divide cycles."""

    def __init__(self, params, divide):
        if divide not in MODES:
            raise ModelError(f"divide must be one of {sorted(MODES)}, got {divide!r}")
        self.params = params
        self.divide = divide
        self.time = 0.0
        self.v1 = 0.0                     # C1, behind the zero resistor
        self.v2 = 0.0                     # C2, vctrl itself
        self.cycles_left = float(divide)  # ring cycles to the next fb edge
        self.next_ref = 1                 # index k of the next ref edge at k / ref_hz
        self.en_since = None
        self.pfd = _Pfd()
        self.xor_rise = None              # time up XOR dn rose, while it is high
        self.xor_sign = 0                 # +1 when up rose first (fb lagging), -1 when dn did
        self.pfd_cycles = []              # (time up XOR dn rose, fb - ref) of every cycle that both edges closed
        c1, c2 = params.c1_f, params.c2_f
        self.c_total = c1 + c2
        self.tau = params.r_ohm * c1 * c2 / (c1 + c2)
        self.tau_c1 = params.r_ohm * c1

    @property
    def vctrl(self):
        return self.v2

    def preset(self, vctrl, next_fb_s, controls):
        """Start in a running loop: bias up, both capacitors at vctrl, PFD idle, the next fb edge at next_fb_s."""
        self.en_since = self.time - self.params.bias_start_s
        self.v1 = self.v2 = float(vctrl)
        self.pfd = _Pfd()
        self.xor_rise = None
        curve = self._curve(controls.band)
        self.cycles_left = (next_fb_s - self.time) * curve.frequency(self.v2)
        if not 0 < self.cycles_left <= self.divide:
            raise ModelError(f"the next fb edge at {next_fb_s:g} s is not within one fb period of {self.time:g} s")

    def _curve(self, band):
        try:
            return self.params.bands[band]
        except KeyError:
            raise ModelError(f"band {band} is not in the parameters of corner {self.params.corner}") from None

    # FILTER

    def _forced(self, controls, bias_on):
        """The voltage that holds vctrl during the next interval, or None when the pump drives it. Hold parks
        C1 there too."""
        params = self.params
        if not bias_on:
            return None
        if controls.hold:
            # The filter's hold switch shorts the zero resistor, and C1 follows vctrl within tens of
            # nanoseconds, so it is parked at once, as vctrl is.
            self.v1 = params.vmid
            return params.vmid
        current = self._current(controls, bias_on)
        for rail, outward in ((params.rail_high_v, current > 0), (params.rail_low_v, current < 0)):
            if outward and abs(self.v2 - rail) < 1e-9 and abs(current) * params.r_ohm >= abs(rail - self.v1):
                return rail
        return None

    def _current(self, controls, bias_on):
        if not bias_on or controls.hold:
            return 0.0
        return self.pfd.up * self.params.up_a[controls.trim] - self.pfd.dn * self.params.down_a[controls.trim]

    def _path(self, current, forced, elapsed):
        """(v1, v2) after elapsed seconds of a constant current, or with vctrl forced."""
        elapsed = np.asarray(elapsed, dtype=float)
        if forced is not None:
            return forced + (self.v1 - forced) * np.exp(-elapsed / self.tau_c1), np.full_like(elapsed, forced)
        c1 = self.params.c1_f
        charge = c1 * self.v1 + self.params.c2_f * self.v2 + current * elapsed
        final = current * self.params.r_ohm * c1 / self.c_total
        difference = final + (self.v2 - self.v1 - final) * np.exp(-elapsed / self.tau)
        v2 = (charge + c1 * difference) / self.c_total
        return v2 - difference, v2

    # RING

    def _cycles(self, curve, current, forced, elapsed):
        """Ring cycles completed in elapsed seconds along the filter's path."""
        if elapsed <= 0:
            return 0.0
        if forced is not None:
            return curve.frequency(forced) * elapsed
        panels = max(1, int(math.ceil(elapsed / (0.5 * self.tau))))
        edges = np.linspace(0.0, elapsed, panels + 1)
        width = np.diff(edges)
        points = (edges[:-1, None] + width[:, None] * _NODES[None, :]).ravel()
        _, v2 = self._path(current, forced, points)
        weights = (width[:, None] * _WEIGHTS[None, :]).ravel()
        return float(np.dot(weights, curve.frequency(v2)))

    def _time_of_cycles(self, curve, current, forced, cycles, limit):
        """Seconds until the ring completes cycles, known to lie within limit."""
        if forced is not None:
            return cycles / curve.frequency(forced)
        low, high = 0.0, limit
        guess = min(limit, cycles / curve.frequency(self.v2))
        for _ in range(30):
            error = self._cycles(curve, current, forced, guess) - cycles
            if error > 0:
                high = guess
            else:
                low = guess
            _, v2 = self._path(current, forced, guess)
            step = error / curve.frequency(float(v2))
            candidate = guess - step
            if not low < candidate < high:
                candidate = 0.5 * (low + high)
            if abs(candidate - guess) < 1e-17:
                return candidate
            guess = candidate
        return guess

    def _rail_crossing(self, current, limit):
        """Seconds until vctrl reaches the rail that the current drives it to, if within limit."""
        if current == 0:
            return None
        rail = self.params.rail_high_v if current > 0 else self.params.rail_low_v
        outward = lambda elapsed: (float(self._path(current, None, elapsed)[1]) - rail) * np.sign(current)  # noqa: E731
        if outward(limit) < 0 or outward(0.0) >= 0:
            return None
        return float(optimize.brentq(outward, 0.0, limit, xtol=1e-15))

    # EVENTS

    def _pfd_edge(self, sign):
        """up (sign +1) or dn (-1) has just risen: the first edge of a cycle raises up XOR dn, the second closes
        the cycle, records its width and starts the reset."""
        if self.pfd.up and self.pfd.dn:
            self.pfd.reset_at = self.time + self.params.reset_delay_s
            if self.xor_rise is not None:
                self.pfd_cycles.append((self.xor_rise, self.xor_sign * (self.time - self.xor_rise)))
            self.xor_rise = None
        else:
            self.xor_rise, self.xor_sign = self.time, sign

    def advance(self, until_s, controls):
        """Advance to until_s with controls held, returning the fb rising-edge times in (time, until_s].
        Reference rising edges are at k / ref_hz for k = 1, 2, ... A band missing from params raises."""
        params = self.params
        if not 0 <= controls.trim < TRIM_CODES:
            raise ModelError(f"trim {controls.trim} is not a 4-bit code")
        if until_s < self.time:
            raise ModelError(f"cannot go back from {self.time:g} s to {until_s:g} s")
        if controls.en and self.en_since is None:
            self.en_since = self.time
        elif not controls.en:
            self.en_since = None
        curve = self._curve(controls.band) if controls.en else None
        fb_edges = []

        while self.time < until_s:
            start = None if self.en_since is None else self.en_since + params.bias_start_s
            bias_on = start is not None and self.time >= start
            ref_at = self.next_ref / params.ref_hz
            stop = min(until_s, ref_at, self.pfd.reset_at)
            if start is not None and not bias_on:
                stop = min(stop, start)
            current = self._current(controls, bias_on)
            forced = self._forced(controls, bias_on)
            elapsed = stop - self.time

            # RAIL AND FB EDGE INSIDE THE INTERVAL
            rail = None if forced is not None else self._rail_crossing(current, elapsed)
            if rail is not None:
                elapsed = rail
            fb = False
            if bias_on:
                cycles = self._cycles(curve, current, forced, elapsed)
                if cycles >= self.cycles_left:
                    elapsed = self._time_of_cycles(curve, current, forced, self.cycles_left, elapsed)
                    fb, rail = True, None
                    cycles = self.cycles_left
                self.cycles_left -= cycles

            v1, v2 = self._path(current, forced, elapsed)
            self.v1, self.v2 = float(v1), float(v2)
            if rail is not None:
                self.v2 = params.rail_high_v if current > 0 else params.rail_low_v
            self.time = self.time + elapsed if rail is not None or fb else stop

            # PFD
            if fb:
                self.cycles_left = float(self.divide)
                fb_edges.append(self.time)
                if not self.pfd.dn:
                    self.pfd.dn = True
                    self._pfd_edge(-1)
            if not fb and rail is None:
                if self.time >= ref_at:
                    self.next_ref += 1
                    if not self.pfd.up:
                        self.pfd.up = True
                        self._pfd_edge(+1)
                if self.time >= self.pfd.reset_at:
                    self.pfd = _Pfd()
        return fb_edges


# LOCK DETECTOR

DETECTOR_SETTLE_S = 1e-9  # from the later PFD edge, or the window's end, to a settled near


class LockDetector:
    """The transistor lock detector's output near, from a Loop's record of up XOR dn.

    Each cycle that both edges close gives a verdict at the later edge: in when fb - ref lies within the window
    of its side, out otherwise. An XOR that stays high past its side's window reads out at the window's end,
    without waiting for the second edge, so a slip or a stopped fb drops near at once. near starts low."""

    def __init__(self, params, settle_s=DETECTOR_SETTLE_S):
        self.lead_s = params.window_lead_s
        self.lag_s = params.window_lag_s
        self.settle_s = settle_s
        self.near = False
        self._judged = 0          # cycles of loop.pfd_cycles already taken
        self._expired = None      # XOR rise of the open cycle already read out

    def window(self, error_s):
        return self.lag_s if error_s > 0 else self.lead_s

    def inside(self, error_s):
        """Whether a cycle with fb - ref = error_s reads in."""
        return -self.lead_s <= error_s <= self.lag_s

    def changes(self, loop):
        """[(time, level)] of every change of near that the loop's cycles up to loop.time give, in time order."""
        verdicts = []
        for rise, error in loop.pfd_cycles[self._judged:]:
            limit = self.window(error)
            if abs(error) > limit and rise != self._expired:
                verdicts.append((rise + limit, False))
            verdicts.append((rise + abs(error), self.inside(error)))
        self._judged = len(loop.pfd_cycles)
        if loop.xor_rise is not None and loop.xor_rise != self._expired:
            limit = self.window(loop.xor_sign)
            if loop.time - loop.xor_rise > limit:
                verdicts.append((loop.xor_rise + limit, False))
                self._expired = loop.xor_rise

        changes = []
        for time, level in verdicts:
            if level != self.near:
                self.near = level
                changes.append((time + self.settle_s, level))
        return changes
