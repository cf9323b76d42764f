import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from strake import measure, spice
from strake.bench import BAND_BITS, HOLD_AT_START, REF_HZ, START_KICK, bits, vtoi_seed
from strake.measure import MeasureError

BAND = (10e3, 25e6)
SOURCES = ("ring", "vtoi", "regulator", "bias", "pump", "filter", "reference", "divider")

# KICKS AND SNAPSHOTS
KICK_PHASES = 7
KICK_GAP_CYCLES = 3
KICK_SETTLE_CYCLES = 2.0
KICK_STEPS_PER_CYCLE = 100
KICK_CHARGE = 3e-15
KICK_WIDTH = 10e-12
START_NS = 6.0
SNAPSHOTS = 8
# GATE-LINE STEPS
PERTURB_CURRENT = 10e-6
PERTURB_VCTRL = 0.01
PERTURB_SUPPLY = 0.01
SEGMENT_NS = 10.0
SEGMENT_SETTLE_NS = 3.0

# ANALYSES
RING_FREQUENCIES = (1e4, 1e5, 1e6)
SPECTRUM_FREQUENCIES = "dec 10 1e3 1e8"
EDGE_FREQUENCIES = "dec 10 1e3 1e11"
EDGE_RUN_PERIODS = 0.9
TRIP_COARSE_V = 0.03
TRIP_FINE_V = 0.002
REF_SOURCE_OHMS = 200
EDGE = 100e-12
TRIM_RESET = 8
MODE = {16: 0, 18: 1, 20: 2}

# OPERATING POINT
# With the ring held or replaced by its load, Newton can settle on a false point: at tt with one stage held
# near vdd_osc it found the series device off and vdd_osc at -0.13 V. Each such deck seeds every node from a
# deck of its own with hold high and checks every point it analyses against the running ring.
OPERATING_NODES = ("vbp", "vbn", "vdd_osc")
OPERATING_TOLERANCE = 0.03   # share of the running ring's value

COMPONENTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal")


# NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


def _logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Ports and devices of one .subckt of a netlist, every name in lower case."""
    ports, devices, inside = None, [], False
    for line in _logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) > 1 and tokens[1] == cell.lower():
                inside = True
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if tokens[0].startswith(".ends"):
            if inside:
                break
            continue
        if inside and tokens[0][0] in "xmrc":
            plain = [token for token in tokens if "=" not in token]
            if len(plain) < 3:
                raise MeasureError(f"{cell}: unreadable device line {line!r}")
            devices.append(Device(plain[0], tuple(plain[1:-1]), plain[-1]))
    if ports is None:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if not devices:
        raise MeasureError(f"subcircuit {cell} holds no devices")
    return ports, devices


def _fets(devices):
    fets = [device for device in devices if "fet" in device.model]
    for device in fets:
        if len(device.nodes) != 4:
            raise MeasureError(f"transistor {device.name} has {len(device.nodes)} nodes, 4 expected")
    return fets


def ring_stages(text, cell="ring"):
    """The ring's stage nodes in signal order, the last one driving the output tap."""
    ports, devices = subcircuit(text, cell)
    fets = _fets(devices)
    drains = {device.nodes[0] for device in fets}
    gates = {device.nodes[1] for device in fets}
    candidates = (drains & gates) - set(ports)

    previous = {}
    for node in candidates:
        inputs = {device.nodes[1] for device in fets if device.nodes[0] == node} & candidates
        if len(inputs) == 1:
            previous[node] = inputs.pop()
    taps = {device.nodes[1] for device in fets if device.nodes[0] == ports[-1]}
    if len(taps) != 1 or taps.pop() not in previous:
        raise MeasureError(f"{cell}: the output {ports[-1]} is not driven from a stage node")
    last = next(device.nodes[1] for device in fets if device.nodes[0] == ports[-1])

    order = [last]
    following = {source: node for node, source in previous.items()}
    while True:
        node = following.get(order[-1])
        if node is None:
            raise MeasureError(f"{cell}: stage {order[-1]} drives no further stage, so the stages do not close a loop")
        if node == last:
            break
        if node in order or len(order) > len(previous):
            raise MeasureError(f"{cell}: the stage nodes do not form one loop")
        order.append(node)
    order = order[1:] + order[:1]
    if len(order) < 3 or len(order) % 2 == 0:
        raise MeasureError(f"{cell}: {len(order)} stages found ({', '.join(order)}), an odd number of 3 or more expected")
    return order


def inverter_chain(text, cell, port, forward=True):
    """Static inverters in a row from port: (input, output) pairs in signal order.

    With forward the chain follows the port into the cell, otherwise it ends on the port and is traced
    back from it. The chain stops at the first node that is not a complementary pair on the rails."""
    ports, devices = subcircuit(text, cell)
    fets = _fets(devices)
    rails = set(ports[:2])

    def pair(devices_found):
        kinds = sorted("p" if "pfet" in device.model else "n" for device in devices_found)
        shared = all(len({device.nodes[terminal] for device in devices_found}) == 1 for terminal in (0, 1))
        return (len(devices_found) == 2 and kinds == ["n", "p"] and shared
                and all(device.nodes[2] in rails for device in devices_found))

    chain, node = [], port
    for _ in range(len(fets)):
        if forward:
            driven = [device for device in fets if device.nodes[1] == node]
            if not pair(driven):
                break
            stage = (node, driven[0].nodes[0])
        else:
            drivers = [device for device in fets if device.nodes[0] == node]
            if not pair(drivers):
                break
            stage = (drivers[0].nodes[1], node)
        chain.append(stage)
        node = stage[1] if forward else stage[0]
    if not chain:
        raise MeasureError(f"{cell}: no static inverter at {port}")
    return chain if forward else chain[::-1]


# RAW FILES

def read_raw(path):
    """Plots of an ASCII ngspice raw file, each a dict of real vectors by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: plot {len(plots) + 1} has no readable size") from None
        if "complex" in header.get("Flags", ""):
            raise MeasureError(f"{path}: plot {len(plots) + 1} is complex, only real plots are read")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"{path}: unreadable variable line {line!r}")
            names.append(fields[1])
        index += 1 + count
        if index >= len(lines) or not lines[index].startswith("Values:"):
            raise MeasureError(f"{path}: plot {len(plots) + 1} has no values")
        index += 1
        numbers = []
        while len(numbers) < count * points and index < len(lines):
            fields = lines[index].split()
            index += 1
            if not fields:
                continue
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise MeasureError(f"{path}: {fields[-1]!r} is not a number") from None
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: plot {len(plots) + 1} ends after {len(numbers)} of {count * points} values")
        table = np.array(numbers).reshape(points, count)
        if not np.all(np.isfinite(table)):
            raise MeasureError(f"{path}: plot {len(plots) + 1} holds NaN or infinite values")
        plots.append({name: table[:, column] for column, name in enumerate(names)})
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def device_noise(plot):
    """Per-device output noise of a .noise plot: {device: (total, flicker)} as power densities per Hz."""
    devices = {}
    for name, values in plot.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        key = name[len("onoise"):].lstrip("._")
        component = next((suffix for suffix in COMPONENTS
                          if any(key.endswith(separator + suffix) for separator in "._")), None)
        if component is not None:
            key = key[:-len(component) - 1]
        total, flicker = devices.get(key, (None, None))
        if component is None:
            total = values ** 2
        elif component == "1overf":
            flicker = values ** 2
        devices[key] = (total, flicker)
    result = {}
    for key, (total, flicker) in devices.items():
        if total is None:
            raise MeasureError(f"noise plot has components of {key} but not its total")
        result[key] = (total, np.zeros_like(total) if flicker is None else flicker)
    if not result:
        raise MeasureError("noise plot holds no per-device noise, so its analysis had no summary count")
    return result


def block_of(device):
    """The first instance name in a device's noise path (m.xring.xps1.m... -> xring)."""
    parts = device.split(".")
    if len(parts) >= 2 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts[0]


def local_name(device):
    """The device inside its block (m.xring.xps1.msky130... -> xps1)."""
    parts = device.split(".")
    if len(parts) >= 2 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts[1] if len(parts) > 2 else parts[-1]


# IMPULSE SENSITIVITY

def kick_shifts(reference_edges, kicked_edges, kick_times, settle=KICK_SETTLE_CYCLES):
    """Delay of the kicked copy's edges added by each kick, in s (positive: later edges).

    Edges closer than settle periods after a kick are left out. The edge one cycle after a kick can be
    10% off the delay it settles to, and the edge two cycles after it is within a few percent."""
    reference = measure._array("reference_edges", reference_edges, 3)
    kicked = measure._array("kicked_edges", kicked_edges, 3)
    kicks = measure._array("kick_times", kick_times, 1)
    measure._increasing("kick_times", kicks)
    edges, offsets = measure.edge_offset_series(reference, kicked)
    period = float(np.median(np.diff(reference)))

    windows = [(-math.inf, kicks[0])]
    for index, time in enumerate(kicks):
        end = kicks[index + 1] if index + 1 < kicks.size else math.inf
        windows.append((time + settle * period, end - 0.1 * period))
    levels = []
    for number, (start, end) in enumerate(windows):
        inside = (edges > start) & (edges < end)
        if not np.any(inside):
            what = "before the first kick" if number == 0 else f"between kick {number} and the next"
            raise MeasureError(f"no settled edge {what}, so the kicks must be further apart")
        levels.append(float(np.mean(offsets[inside])))
    return np.diff(levels)


def kick_waveform(times, charge, width=KICK_WIDTH, ramp=1e-12):
    """PWL points of trapezoidal current pulses centred on times, each carrying exactly charge."""
    points = [(0.0, 0.0)]
    height = charge / width
    for time in sorted(times):
        start, end = time - width / 2, time + width / 2
        if start - ramp / 2 <= points[-1][0]:
            raise MeasureError(f"the kick at {time:g} s overlaps the one before it or starts before 0")
        points += [(start - ramp / 2, 0.0), (start + ramp / 2, height), (end - ramp / 2, height), (end + ramp / 2, 0.0)]
    return points


def kick_phases(reference_edges, kick_times):
    """Phase of each kick in the cycle, 0 to 1 after the reference's rising edge before it."""
    reference = measure._array("reference_edges", reference_edges, 2)
    kicks = measure._array("kick_times", kick_times, 1)
    measure._increasing("reference_edges", reference)
    position = np.searchsorted(reference, kicks) - 1
    if np.any(position < 0) or np.any(position >= reference.size - 1):
        raise MeasureError("a kick lies outside the reference edges")
    return (kicks - reference[position]) / (reference[position + 1] - reference[position])


def periodic_interpolation(phases, values, at):
    """Linear interpolation of samples of a function of period 1."""
    phases = np.mod(measure._array("phases", phases, 2), 1.0)
    values = measure._array("values", values, 2)
    if phases.size != values.size:
        raise MeasureError(f"{phases.size} phases but {values.size} values")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 1e-9):
        raise MeasureError("two samples share one phase")
    wrapped = np.concatenate((phases[-1:] - 1.0, phases, phases[:1] + 1.0))
    extended = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), wrapped, extended)


def isf_moments(phases, values, points=2000):
    """Rms and mean over the cycle of a sensitivity sampled at uneven phases."""
    grid = (np.arange(points) + 0.5) / points
    curve = periodic_interpolation(phases, values, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def held_sensitivity_square(phases, values, hold_cycles, points=2048):
    """Mean square of a sensitivity as seen by white noise held for hold_cycles of the period.

    Held noise has the density S sinc^2(f t_hold), so each harmonic of the sensitivity meets it at
    its own level. With hold_cycles = 0 this is the plain mean square."""
    grid = np.arange(points) / points
    harmonics = np.fft.fft(periodic_interpolation(phases, values, grid)) / points
    orders = np.fft.fftfreq(points, 1 / points)
    return float(np.sum(np.abs(harmonics) ** 2 * np.sinc(orders * hold_cycles) ** 2))


def sensitivity_integral(time, currents, edges, phases, per_charge, offsets):
    """Delay that the sensitivity predicts from currents injected into the stages, at each time (s).

    currents[k] flows into stage k. The rising edges of the first stage set the phase, and offsets place
    each stage's own rising edge within that cycle. Outside the edges nothing counts."""
    time = measure._array("time", time, 2)
    edges = measure._array("edges", edges, 2)
    measure._increasing("edges", edges)
    if len(currents) != len(offsets):
        raise MeasureError(f"{len(currents)} currents but {len(offsets)} stage offsets")
    index = np.searchsorted(edges, time, side="right") - 1
    inside = (index >= 0) & (index < edges.size - 1)
    clipped = np.clip(index, 0, edges.size - 2)
    phase = (time - edges[clipped]) / (edges[clipped + 1] - edges[clipped])
    rate = np.zeros_like(time)
    for current, offset in zip(currents, offsets):
        current = measure._array("current", current, 2)
        if current.size != time.size:
            raise MeasureError(f"a current has {current.size} samples but time has {time.size}")
        rate += periodic_interpolation(phases, per_charge, phase - offset) * current
    rate[~inside] = 0.0
    return np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))


def period_jitter(reference_edges, noisy_edges, lags=8):
    """Growth per cycle of the variance of a noisy copy's delay against a noiseless copy (s^2).

    The variance of the delay's change over 1 to lags cycles is fitted by a line, whose slope is the
    accumulating part and whose intercept takes up edge noise that does not accumulate."""
    edges, offsets = measure.edge_offset_series(reference_edges, noisy_edges)
    if offsets.size < 10 * lags:
        raise MeasureError(f"{offsets.size} paired edges, at least {10 * lags} needed")
    spans = np.arange(1, lags + 1)
    variances = np.array([np.var(offsets[span:] - offsets[:-span]) for span in spans])
    slope, _ = np.polyfit(spans, variances, 1)
    if slope <= 0:
        raise MeasureError("the noisy copy's delay does not accumulate, so no period jitter is seen")
    return float(slope)


# RING NOISE THROUGH THE SENSITIVITY

def ring_coefficients(sensitivity, white, flicker, slope, reference_hz):
    """White and flicker coefficients of the ring's free-running jitter, S_x(f) = (Cw + sum Cf (f_r/f)^a) / (2 pi f)^2.

    sensitivity[c, m]: delay per injected charge (s/C) at snapshot m for contribution c, which is one
    device's noise current into one stage node. white[c, m] and flicker[c, m] are that current's white
    and flicker densities (A^2/Hz, flicker at reference_hz). White noise adds over the cycle. Flicker is
    slow and adds through the cycle mean of sensitivity times noise amplitude, taken with one sign for
    the whole cycle."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if sensitivity.ndim != 2 or white.shape != sensitivity.shape or flicker.shape != sensitivity.shape:
        raise MeasureError(f"sensitivity {sensitivity.shape}, white {white.shape} and flicker {flicker.shape} must match")
    if slope.shape != (sensitivity.shape[0],):
        raise MeasureError(f"one flicker slope per contribution needed, got {slope.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("a noise density is negative")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasureError("a sensitivity or noise density is not finite")
    white_coefficient = np.mean(sensitivity ** 2 * white, axis=1)
    flicker_coefficient = np.mean(sensitivity * np.sqrt(flicker), axis=1) ** 2
    return white_coefficient, flicker_coefficient, slope, float(reference_hz)


def ring_spectrum(frequency, coefficients):
    """Free-running delay density S_x (s^2/Hz) of each contribution from ring_coefficients."""
    white, flicker, slope, reference = coefficients
    frequency = np.asarray(frequency, dtype=float)[None, :]
    return (white[:, None] + flicker[:, None] * (reference / frequency) ** slope[:, None]) / (2 * np.pi * frequency) ** 2


# LOOP SHAPING AND INTEGRATION

def integrate(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a density over [low, high], trapezoids in log frequency on a log-log interpolation."""
    frequency = measure._array("frequency", frequency, 2)
    density = measure._array("density", density, 2)
    measure._increasing("frequency", frequency)
    if frequency.size != density.size:
        raise MeasureError(f"{frequency.size} frequencies but {density.size} densities")
    slack = 1e-9 * (frequency[-1] - frequency[0])
    if low < frequency[0] - slack or high > frequency[-1] + slack or high <= low:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not inside the data ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(density < 0):
        raise MeasureError("a density is negative")
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    values = log_interpolation(frequency, density, np.clip(grid, frequency[0], frequency[-1]))
    return float(np.trapezoid(values * grid, np.log(grid)))


def log_interpolation(frequency, density, at):
    """Log-log interpolation, zero where the density is zero."""
    floor = np.maximum(density, 1e-300)
    result = np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))
    result[result < 1e-290] = 0.0
    return result


def phase_noise_dbc(density, carrier_hz):
    """Single-sideband phase noise in dBc/Hz from an output delay density S_x in s^2/Hz."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10(np.maximum(0.5 * (2 * np.pi * carrier_hz) ** 2 * density, 1e-300))


def loop_transfers(loop, frequency):
    """|1/(1+G)|^2 and |G/(1+G)|^2 of a loop at each frequency."""
    gain = np.array([complex(loop.open_loop(float(value))) for value in frequency])
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop's open-loop gain is not finite")
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def edge_density(white_variance, flicker, frequency, rate_hz):
    """Delay density of a sampled edge: white per-edge variance spread over 0 to rate/2, plus flicker S_x."""
    white = np.full_like(np.asarray(frequency, dtype=float), 2 * white_variance / rate_hz)
    return white + np.asarray(flicker, dtype=float)


@dataclass
class Jitter:
    corner: str
    rj_ps: float
    divide: int
    shares: dict
    frequency_hz: list
    phase_noise_dbc: dict            # by source and "total", at the worst divide
    divides_ps: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)

    def lines(self):
        """The figures as "name = value" lines for a bench's output."""
        out = [f"rj_ps = {self.rj_ps:.3f}", f"rj_divide = {self.divide}"]
        out += [f"rj_{source}_ps = {value:.3f}" for source, value in self.shares.items()]
        out += [f"rj_n{divide}_ps = {value:.3f}" for divide, value in sorted(self.divides_ps.items())]
        out += [f"rj_{name} = {value:.5g}" for name, value in self.details.items() if isinstance(value, (int, float))]
        return out

    def dump(self, path):
        """Write the spectra and figures as JSON, which tools/plot_phase_noise.py draws."""
        data = {"estimate": "random jitter from simulated sensitivities and device noise, not from a noisy run",
                "corner": self.corner, "rj_ps": self.rj_ps, "divide": self.divide, "band_hz": list(BAND),
                "shares_ps": self.shares, "divides_ps": {str(key): value for key, value in self.divides_ps.items()},
                "frequency_hz": list(self.frequency_hz),
                "phase_noise_dbc": {key: list(value) for key, value in self.phase_noise_dbc.items()},
                "details": self.details}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")


def combine(free, vctrl_current, inputs, loops, vco_gain, impedance, carrier_hz, frequency):
    """Shape every source by its own loop transfer and integrate it over the band for each divide.

    free holds the free-running delay densities S_x of the oscillator's sources, vctrl_current the
    current densities into vctrl (A^2/Hz) and inputs the delay densities at the phase detector's inputs.
    vco_gain is in Hz/V and impedance is the filter's |Z| in ohm on frequency. Returns (worst divide, {divide: (total,
    shares, densities)})."""
    if not loops:
        raise MeasureError("no loop given")
    frequency = np.asarray(frequency, dtype=float)
    to_delay = (vco_gain * np.asarray(impedance) / (carrier_hz * 2 * np.pi * frequency)) ** 2
    results = {}
    for divide, loop in loops.items():
        high_pass, low_pass = loop_transfers(loop, frequency)
        densities = {}
        for source, density in free.items():
            densities[source] = density * high_pass
        for source, density in vctrl_current.items():
            densities[source] = densities.get(source, 0) + density * to_delay * high_pass
        for source, density in inputs.items():
            densities[source] = densities.get(source, 0) + density * low_pass
        shares = {source: math.sqrt(integrate(frequency, density)) for source, density in densities.items()}
        total = math.sqrt(sum(value ** 2 for value in shares.values()))
        results[divide] = (total, shares, densities)
    worst = max(results, key=lambda divide: results[divide][0])
    return worst, results


# DECKS

SUPPLY = """
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 {hold}
{bands}
"""

BIAS = """
xbias{tag} vdd 0 en fast ilsb_p{tag} ibase_n{tag} vcasp{tag} vcasn{tag} vmid{tag} bias
cw_ibase{tag} ibase_n{tag} 0 30f
"""

OSCILLATOR = """
xvtoi{tag} 0 vdd_osc{supply} {control} ibase_f{bias} vbp{tag} vbn{tag} vtoi
xring{tag} vdd_osc{supply} 0 vbp{tag} vbn{tag} band2 band1 band0 osc{tag} ring
xprescaler{tag} vdd vdd_osc{supply} 0 osc{tag} div2{tag} prescaler
xoutbuf{tag} vdd vdd_osc{supply} 0 osc{tag} clk_out{tag} outbuf
cw_osc{tag} osc{tag} 0 12f
cw_div2{tag} div2{tag} 0 6f
cload{tag} clk_out{tag} 0 150f
"""

# The regulator of a copy drives its rings directly, or, where a deck steps the supply, a resistor that draws
# the ring's current while a controlled source hands its voltage, plus the step, to the rings.
REGULATED = """
xvreg{tag} vdd 0 en fast hold ibase_n{tag} ibase_f{tag} vdd_osc{tag} vreg
cw_ibase_f{tag} ibase_f{tag} 0 30f
"""
STEPPED_SUPPLY = """
xvreg{tag} vdd 0 en fast hold ibase_n{tag} ibase_f{tag} vdd_osc_reg{tag} vreg
cw_ibase_f{tag} ibase_f{tag} 0 30f
rring{tag} vdd_osc_reg{tag} 0 700
eheld{tag} held{tag} 0 vdd_osc_reg{tag} 0 1
vstep{tag} vdd_osc{tag} held{tag} {step}
"""


def source_nodes(body):
    """Nodes that a voltage source, controlled source or behavioural voltage source of body holds."""
    held = set()
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0].lower() in "vehb" and not (words[0][0].lower() == "b" and "i=" in line.replace(" ", "")):
            held.update(node for node in words[1:3] if node != "0")
    return held


LISTING_MARK = "node voltages follow"


def node_voltages(log):
    """Node voltages from the "print all" of an operating point that follows LISTING_MARK in log: every
    "name = value" line whose name is no branch current or device-internal node."""
    if LISTING_MARK not in log:
        raise MeasureError("the operating point printed no node voltage listing")
    voltages = {}
    for line in log.split(LISTING_MARK, 1)[1].splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*) = (\S+)\s*$", line)
        if not match or "#" in match.group(1):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"the operating point holds {match.group(1)} = {match.group(2)}")
        voltages[match.group(1)] = value
    if not voltages:
        raise MeasureError("the operating point printed no node voltage")
    return voltages


# Ways of solving a seed deck's operating point, tried in turn until one passes the check against the running
# ring. Source stepping, a continuation from zero supplies much like a start, found the true point at tt and
# at ff and -40 C where gmin stepping ended on false ones.
SEED_OPTIONS = (".option gminsteps=0", "")


def operating_seed(corner, high, name, title, figures=None):
    """A .nodeset line of every node at the operating point of body text high, which holds hold high and is
    solved in a deck of its own. Newton finds the regulator running there, and from these seeds it converges
    directly with hold low, as in lock. With hold low alone, or after an alter of hold, it fell back on gmin
    stepping and settled on false points (vdd_osc near 0 V, or vbp at 0.2 V at ff and -40 C). figures, the
    running ring's, seed the deck's own vbp, vbn and vdd_osc, and its point is checked against them. Gmin
    stepping also settled on points with the V-to-I's degeneration resistor at 20 V across, where its fitted
    voltage coefficient turns the resistance negative, so the deck is solved by each of SEED_OPTIONS in turn."""
    if not re.search(r"^vhold hold 0 dc \{vdd\}$", high, re.M):
        raise MeasureError(f"{name}: the seed deck does not hold hold high")
    start, check = "", "op\n"
    if figures is not None:
        start = ".nodeset " + " ".join(f"v({node})={figures[node + '_v']:.5f}" for node in OPERATING_NODES) + "\n"
        # the listing comes from the checked point itself: a second op in the same deck started from the first
        # one's solution and at ss and 125 C settled on the false root, its degeneration node at 8.3 kV
        check = operating_echo("seed").removesuffix("destroy") + "".join(f"unlet op_{node}_seed\n" for node in OPERATING_NODES)
    # a node that a source holds is set by the deck, never a root of Newton's: the frequency sensor's output holds
    # Hz as volts
    held = source_nodes(high)
    misses = []
    for option in SEED_OPTIONS:
        try:
            log = _run(corner, high + f"\n{option}\n{start}.control\nset num_threads=1\n{check}echo {LISTING_MARK}\nprint all\n.endc\n",
                       name, title)
            if figures is not None:
                check_operating(log, figures, ["seed"], f"the seed deck {name}")
            beyond = {node: value for node, value in node_voltages(log).items()
                      if abs(value) > 2 * corner.vdd and node != "temperature" and node not in held}
            if beyond:
                node, value = next(iter(beyond.items()))
                raise MeasureError(f"{len(beyond)} nodes beyond twice the supply, {node} at {value:.4g} V, a false point")
            break
        except MeasureError as error:
            misses.append(f"{option or 'gmin stepping'}: {error}")
    else:
        raise MeasureError(f"{name}: no way of solving the seed deck found the true point ({'; '.join(misses)})")
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in node_voltages(log).items()
                                  if node not in held and node != "temperature")


def hold_low(high):
    """Body text high with hold driven low."""
    low, count = re.subn(r"^vhold hold 0 dc \{vdd\}$", "vhold hold 0 dc 0", high, flags=re.M)
    if count != 1:
        raise MeasureError("the deck holds no single hold source at {vdd}")
    return low


def operating_echo(tag):
    """Control lines that solve the operating point and print the three nodes under names ending in tag."""
    lines = ["op"]
    for node in OPERATING_NODES:
        lines += [f"let op_{node}_{tag} = v({node})", f'echo "op_{node}_{tag} = $&op_{node}_{tag}"']
    return "\n".join(lines + ["destroy"])


def check_operating(log, figures, tags, what):
    """Every tagged operating point in log within OPERATING_TOLERANCE of the running ring's nodes in figures."""
    found = spice.values(log)
    for tag in tags:
        for node in OPERATING_NODES:
            name, expected = f"op_{node}_{tag}", figures[node + "_v"]
            if name not in found:
                raise MeasureError(f"{what} printed no {name}")
            if abs(found[name] - expected) > OPERATING_TOLERANCE * abs(expected):
                raise MeasureError(f"{what}: {node} is {found[name]:.4f} V at point {tag} against {expected:.4f} V in "
                                   f"the running ring, a false operating point")


def _run(corner, body, name, title):
    deck = spice.deck(corner.header, corner.netlist, body, title=title)
    return spice.run_deck(deck, corner.folder, name)


def ring_body(band, control, tags, shared_bias=False, supply_step=None, transient=True, vctrl=None):
    """Supply, band code and one ring with its V-to-I and loads for each tag, each with its own bias and
    regulator or all on the first tag's. supply_step, a source's value such as a pwl, adds that voltage to the
    regulator's output on its way to the rings, which then see a stiff supply. A transient deck holds hold
    high for its operating point and releases it at 1 ns (see strake.bench); otherwise hold is high, for the
    seed deck of operating_seed, and hold_low turns it low, as in lock."""
    text = SUPPLY.format(bands="\n".join(bits(band, BAND_BITS)), hold=HOLD_AT_START if transient else "dc {vdd}")
    for tag in tags[:1] if shared_bias else tags:
        text += BIAS.format(tag=tag)
        if supply_step is None:
            text += REGULATED.format(tag=tag)
        else:
            text += STEPPED_SUPPLY.format(tag=tag, step=supply_step)
    for tag in tags:
        source = tags[0] if shared_bias else tag
        text += OSCILLATOR.format(tag=tag, control=control, bias=source, supply=source)
    if vctrl is not None:
        text += vtoi_seed(vctrl, [f"xvtoi{tag}" for tag in tags]) + "\n"
    return text


def _window_mean(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples from {start:g} to {end:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def sensitivities(corner, band, vctrl, stages):
    """Frequency of the ring at the lock point, and its change with each starving gate line, its supply and vctrl.

    One transient holds five segments, each adding one step to the one before: a small current drawn from vbp,
    a small current pushed into vbn, vdd_osc raised, and vctrl raised. The rings run from the regulator's own
    voltage through a stiff source, so the supply step is exact. The three node coefficients come from the
    first three steps, and the fourth checks them."""
    segment = SEGMENT_NS * 1e-9
    starts = [START_NS * 1e-9 + index * segment for index in range(5)]
    control = (f"vctrl vctrl 0 pwl(0 {vctrl:.5f} {starts[4]:.4e} {vctrl:.5f} {starts[4] + 0.1e-9:.4e} "
               f"{vctrl + PERTURB_VCTRL:.5f})")
    step = f"pwl(0 0 {starts[3]:.4e} 0 {starts[3] + 0.1e-9:.4e} {PERTURB_SUPPLY:g})"
    body = ring_body(band, "vctrl", [""], supply_step=step, vctrl=vctrl) + f"""
{control}
ipull vbp 0 pwl(0 0 {starts[1]:.4e} 0 {starts[1] + 0.1e-9:.4e} {PERTURB_CURRENT:g})
ipush vdd vbn pwl(0 0 {starts[2]:.4e} 0 {starts[2] + 0.1e-9:.4e} {PERTURB_CURRENT:g})
istart 0 xring.{stages[0]} {START_KICK}
.tran 5p {starts[4] + segment:.4e} 0 20p
.control
set num_threads=1
run
wrdata {corner.folder / 'sensitivity.txt'} v(xring.{stages[0]}) v(vbp) v(vbn) v(vdd_osc) i(vstep)
.endc
"""
    _run(corner, body, "sensitivity", f"* ring sensitivities, band {band} at {vctrl:.3f} V")
    wave = measure.read_wrdata(corner.folder / "sensitivity.txt", ["stage", "vbp", "vbn", "vdd_osc", "load"])
    time = wave["time"]
    level = 0.5 * float(np.mean(wave["vdd_osc"]))

    figures = []
    for start in starts:
        begin, end = start + SEGMENT_SETTLE_NS * 1e-9, start + segment - 0.2e-9
        edges = measure.crossings(time, wave["stage"], level, "rise")
        edges = edges[(edges >= begin) & (edges <= end)]
        if edges.size < 5:
            raise MeasureError(f"{edges.size} rising edges from {begin * 1e9:.1f} to {end * 1e9:.1f} ns, the ring does not run")
        # The prescaler loads alternate cycles differently, so a window holds an even number of periods.
        edges = edges[:edges.size - (edges.size - 1) % 2]
        frequency = (edges.size - 1) / (edges[-1] - edges[0])
        figures.append((frequency, *(_window_mean(time, wave[node], edges[0], edges[-1]) for node in ("vbp", "vbn", "vdd_osc", "load"))))
    base = np.array(figures[0])
    steps = np.diff(np.array(figures), axis=0)
    matrix = steps[:3, 1:4]
    if abs(np.linalg.det(matrix)) < 1e-12 * (np.abs(matrix).max() ** 3 + 1e-30) or np.abs(matrix).max() == 0:
        raise MeasureError("the gate-line and supply steps do not separate vbp, vbn and vdd_osc")
    per_vbp, per_vbn, per_supply = np.linalg.solve(matrix, steps[:3, 0])
    predicted = per_vbp * steps[3, 1] + per_vbn * steps[3, 2] + per_supply * steps[3, 3]
    # The rings draw their current out of the step source's + node, so ngspice reads it negative.
    load = -np.array(figures)[:, 4]
    return {"f0_hz": float(base[0]), "vbp_v": float(base[1]), "vbn_v": float(base[2]), "vdd_osc_v": float(base[3]),
            "df_dvbp_hz_per_v": float(per_vbp), "df_dvbn_hz_per_v": float(per_vbn),
            "df_dvdd_osc_hz_per_v": float(per_supply),
            "supply_hz_per_v": float(steps[2, 0] / steps[2, 3]),
            "load_a": float(load[2]), "load_s": float((load[3] - load[2]) / steps[2, 3]),
            "kvco_hz_per_v": float(steps[3, 0] / PERTURB_VCTRL),
            "gate_line_check": float(predicted / steps[3, 0]) if steps[3, 0] else math.nan}


def kick_schedule(period):
    """Kick times and the end of the run. Each kick lands 1/KICK_PHASES of a cycle later in the cycle than
    the one before, and the delay it leaves is read once it has settled, before the next kick."""
    times = START_NS * 1e-9 + np.arange(KICK_PHASES) * (KICK_GAP_CYCLES + 1 / KICK_PHASES) * period
    return times, float(times[-1] + (KICK_GAP_CYCLES + 0.5) * period)


def impulse_sensitivity(corner, band, vctrl, stages, frequency):
    """Charge kicks into each stage of its own ring copy, measured against an unkicked copy in the same run.

    Every copy shares every time step, so the edges differ only by what the kicks did. Copy k gets its kicks
    on stage k only, all copies at the same times and phases. Returns the kick samples, the stage offsets
    within the cycle and the snapshots of the stage voltages."""
    period = 1 / frequency
    times, stop = kick_schedule(period)
    kicked = " ".join(f"{time:.6e} {value:.6e}" for time, value in kick_waveform(times, KICK_CHARGE))
    quiet = " ".join(f"{time:.6e} {value:.6e}" for time, value in kick_waveform(times, 0.0))
    sources = []
    for number, stage in enumerate(stages):
        sources.append(f"ikick{number} 0 xring.{stage} pwl({quiet})")
        sources.append(f"ikickk{number} 0 xringk{number}.{stage} pwl({kicked})")
    tags = ["", *(f"k{number}" for number in range(len(stages)))]
    step = period / KICK_STEPS_PER_CYCLE
    names = [f"v(xring.{stage})" for stage in stages] + [f"v(xringk{number}.{stages[0]})" for number in range(len(stages))]
    body = ring_body(band, "vctrl", tags, shared_bias=True, supply_step="0", vctrl=vctrl) + f"""
vctrl vctrl 0 {vctrl:.5f}
* The reference copy gets kick sources of zero amplitude, so that every copy holds the same sources.
* All copies share one bias and one stiff copy of the regulator's voltage, so whatever a kick sends back into
* them reaches every copy alike and cancels.
{chr(10).join(sources)}
{chr(10).join(f"istart{tag} 0 xring{tag}.{stages[0]} {START_KICK}" for tag in tags)}
.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
set num_threads=1
run
wrdata {corner.folder / 'isf.txt'} {' '.join(names)} v(vdd_osc)
.endc
"""
    _run(corner, body, "isf", f"* impulse sensitivity, band {band} at {vctrl:.3f} V")
    copies = [f"kicked{number}" for number in range(len(stages))]
    wave = measure.read_wrdata(corner.folder / "isf.txt", [*stages, *copies, "vdd_osc"])
    level = 0.5 * float(np.mean(wave["vdd_osc"]))
    reference = measure.crossings(wave["time"], wave[stages[0]], level, "rise")
    shifts, phases, nodes = [], [], []
    for number, copy in enumerate(copies):
        edges = measure.crossings(wave["time"], wave[copy], level, "rise")
        shifts.append(kick_shifts(reference, edges, times, KICK_SETTLE_CYCLES))
        phases.append(kick_phases(edges, times))
        nodes.append(np.full(times.size, number))

    # STAGE OFFSETS AND SNAPSHOTS
    cycle = float(np.median(np.diff(reference[-10:])))
    offsets = []
    for stage in stages:
        rises = measure.crossings(wave["time"], wave[stage], level, "rise")
        later = rises[rises > reference[-3]]
        if later.size == 0:
            raise MeasureError(f"stage {stage} has no rising edge after {reference[-3]:g} s")
        offsets.append(((later[0] - reference[-3]) / cycle) % 1.0)
    snapshot_phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    at = reference[-3] + snapshot_phases * cycle
    voltages = np.array([np.interp(at, wave["time"], wave[stage]) for stage in stages])
    return {"charge": KICK_CHARGE, "phases": np.concatenate(phases), "nodes": np.concatenate(nodes),
            "shifts": np.concatenate(shifts), "offsets": np.array(offsets), "snapshot_phases": snapshot_phases,
            "snapshots": voltages, "period": cycle}


def universal_sensitivity(kicks):
    """Delay per charge of one stage against the phase after its own rising edge, from the kicks into every stage."""
    own_phase = np.mod(kicks["phases"] - kicks["offsets"][kicks["nodes"]], 1.0)
    return own_phase, kicks["shifts"] / kicks["charge"]


# Newton's iterations at each held point before ngspice falls back on gmin stepping. With the default 100 every
# point at tt, N = 18, band 3 needed gmin stepping, which at one point of the cycle settled with the V-to-I's
# degeneration node at 7 kV, on its resistors' false root; with 2000 each point converged directly from the one
# before, on the true point.
HELD_NEWTON_ITERATIONS = 2000


def frozen_noise(corner, band, vctrl, stages, snapshots, figures):
    """.noise of the ring held at each snapshot, as the current into each stage node, and of the gate lines.

    figures: what sensitivities() gave, whose df/dvbp, df/dvbn and df/dvdd_osc let one more analysis read the
    V-to-I, regulator and bias noise directly as frequency noise, and whose vbp, vbn and vdd_osc check the
    operating point at each snapshot."""
    gate_lines = (figures["df_dvbp_hz_per_v"], figures["df_dvbn_hz_per_v"], figures["df_dvdd_osc_hz_per_v"])
    count = snapshots.shape[1]
    holds = "\n".join(f"vhold{number} xring.{stage} 0 {snapshots[number, 0]:.5f}\nhsense{number} sense{number} 0 vhold{number} 1"
                      for number, stage in enumerate(stages))
    commands, plots = [], []
    for point in range(count):
        for number in range(len(stages)):
            commands.append(f"alter vhold{number} dc={snapshots[number, point]:.5f}")
        commands.append(operating_echo(f"s{point}"))
        for number in range(len(stages)):
            commands.append(f"noise v(sense{number}) vctrl dec 1 {RING_FREQUENCIES[0]:g} {RING_FREQUENCIES[-1]:g} 1")
            plots.append(f"noise{2 * len(plots) + 1}.all")
    for number in range(len(stages)):
        commands.append(f"alter vhold{number} dc={snapshots[number, 0]:.5f}")
    commands.append(operating_echo("sensor"))
    commands.append(f"noise v(fsense) vctrl {SPECTRUM_FREQUENCIES} 1")
    plots.append(f"noise{2 * len(plots) + 1}.all")
    raw = corner.folder / "ring_noise.raw"
    high = ring_body(band, "vctrl", [""], transient=False, vctrl=vctrl) + f"""
vctrl vctrl 0 dc {vctrl:.5f} ac 1
* STAGES HELD AT A POINT OF THE CYCLE
{holds}
* FREQUENCY SENSOR
* Reads the gate lines' and the supply's noise as frequency noise with the measured sensitivities, in Hz per V.
bsensor fsense 0 v = {gate_lines[0]:.6e} * v(vbp) + {gate_lines[1]:.6e} * v(vbn) + {gate_lines[2]:.6e} * v(vdd_osc)
"""
    seed = operating_seed(corner, high, "ring_noise_seed", f"* ring held, band {band}, hold high for the seeds", figures)
    body = hold_low(high) + f"""{seed}
.option itl1={HELD_NEWTON_ITERATIONS}
.control
set num_threads=1
set filetype=ascii
option sparse
{chr(10).join(commands)}
write {raw} {' '.join(plots)}
.endc
"""
    log = _run(corner, body, "ring_noise", f"* ring held at {count} points of its cycle, band {band}")
    check_operating(log, figures, [f"s{point}" for point in range(count)] + ["sensor"], "the held-ring noise deck")
    found = read_raw(raw)
    if len(found) != len(plots):
        raise MeasureError(f"{raw}: {len(found)} noise plots, {len(plots)} expected")
    if any("frequency" not in plot for plot in found):
        raise MeasureError(f"{raw}: a plot written as a noise spectrum holds no frequency")
    return found[:-1], found[-1]


def ring_contributions(plots, stages, count, block="xring"):
    """Per contribution (device, stage): white and flicker current density into the stage at each
    snapshot, and the flicker slope."""
    frequency = np.asarray(RING_FREQUENCIES)
    keys = None
    tables = {}
    for point in range(count):
        for number in range(len(stages)):
            plot = plots[point * len(stages) + number]
            if "frequency" not in plot or plot["frequency"].size != frequency.size:
                raise MeasureError(f"ring noise plot {point * len(stages) + number + 1} has the wrong frequencies")
            noise = {key: value for key, value in device_noise(plot).items() if block_of(key) == block}
            if keys is None:
                keys = sorted(noise)
                if not keys:
                    raise MeasureError(f"no device of {block} in the ring noise")
            for key in keys:
                total, flicker = noise[key]
                white = float(np.mean(np.maximum(total - flicker, 0.0)))
                tables.setdefault((key, number), []).append((white, flicker[0], flicker[-1]))
    contributions = sorted(tables)
    data = np.array([tables[key] for key in contributions])
    white, low, high = data[..., 0], data[..., 1], data[..., 2]
    ratio = np.where(low > 0, high / np.maximum(low, 1e-300), 1.0)
    peak = np.argmax(low, axis=1)
    slope = np.array([-math.log10(max(ratio[row, peak[row]], 1e-30)) / math.log10(frequency[-1] / frequency[0])
                      for row in range(len(contributions))])
    slope = np.where(low.max(axis=1) > 0, slope, 1.0)
    return contributions, white, low, slope


def pump_noise(corner, vctrl):
    """Output current noise of the pump with up and down both on at vctrl, trim at its reset code."""
    codes = bits(TRIM_RESET, ("trim3", "trim2", "trim1", "trim0"))
    raw = corner.folder / "pump_noise.raw"
    body = f"""
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
{chr(10).join(codes)}
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xcpump vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
cw_ilsb ilsb_p 0 30f
cw_vcasp vcasp 0 30f
cw_vcasn vcasn 0 30f
cw_vmid vmid 0 20f
* vctrl held at the lock point, its current read as a voltage
vlock vctrl 0 dc {vctrl:.5f} ac 1
hsense isense 0 vlock 1
.control
set num_threads=1
set filetype=ascii
option sparse
noise v(isense) vlock {SPECTRUM_FREQUENCIES} 1
write {raw} noise1.all
.endc
"""
    _run(corner, body, "pump_noise", f"* pump noise, up and down on at {vctrl:.3f} V")
    return read_raw(raw)[0]


def filter_noise(corner, vctrl):
    """Noise of the loop filter as a current into vctrl, and the filter's impedance."""
    raw = corner.folder / "filter_noise.raw"
    body = f"""
xlpf vctrl 0 0 lpf
cw_vctrl vctrl 0 30f
iinject 0 vctrl dc 0 ac 1
* A 1 TOhm path sets vctrl's operating point. Its noise is left out of the sum.
vpark park 0 {vctrl:.5f}
rpark park vctrl 1e12
.control
set num_threads=1
set filetype=ascii
option sparse
noise v(vctrl) iinject {SPECTRUM_FREQUENCIES} 1
write {raw} noise1.all
.endc
"""
    _run(corner, body, "filter_noise", "* loop filter noise")
    return read_raw(raw)[0]


# REFERENCE AND DIVIDER EDGES

EDGE_SUPPLY = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
{codes}
"""

DETECTOR = """
xpfd vdd 0 ref fb up upb dn dnb pfd
rref refsource ref {ohms}
cw_fb fb 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
"""

DIVIDER = """
xbiasd vdd 0 en fast ilsbd ibased vcaspd vcasnd vmidd bias
* the regulator's hold is high for the operating point and falls at 1 ns, as in the oscillator decks
vholdd holdd 0 """ + HOLD_AT_START + """
xvregd vdd 0 en fast holdd ibased ibase_fd vdd_osc vreg
* the ring's tap, an inverter on vdd_osc, turns the clock source into the ring's own swing
xtapp osc clocked vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtapn osc clocked 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xprescaler vdd vdd_osc 0 osc div2 prescaler
xcounter vdd 0 div2 mode1 mode0 fb counter
cw_osc osc 0 12f
cw_div2 div2 0 6f
"""


def edge_stages(text):
    """The static inverters that time the phase detector's edges: (path, held node, input node, output
    node, active edge at the input). The reference path is held at its source so that the source
    resistance's noise is kept."""
    stages = []
    for path, port in (("reference", "ref"), ("divider", "fb")):
        for index, (start, end) in enumerate(inverter_chain(text, "pfd", port)):
            held = "refsource" if (port, index) == ("ref", 0) else (port if index == 0 else f"xpfd.{start}")
            node = port if index == 0 else f"xpfd.{start}"
            stages.append((path, held, node, f"xpfd.{end}", "rise" if index % 2 == 0 else "fall"))
    chain = inverter_chain(text, "counter", "out", forward=False)
    for index, (start, end) in enumerate(chain):
        inversions = len(chain) - index
        output = "fb" if end == "out" else f"xcounter.{end}"
        stages.append(("divider", f"xcounter.{start}", f"xcounter.{start}", output, "rise" if inversions % 2 == 0 else "fall"))
    return stages


def slew(time, value, low, high, edge):
    """Mean rate of the edges of one direction between the low and high levels, in V/s."""
    first = measure.crossings(time, value, low if edge == "rise" else high, edge)
    second = measure.crossings(time, value, high if edge == "rise" else low, edge)
    rates = []
    for start in first:
        later = second[second > start]
        if later.size:
            rates.append((high - low) / (later[0] - start))
    if not rates:
        raise MeasureError(f"no complete {edge} edge between {low:g} and {high:g} V")
    return float(np.median(rates))


def edge_noise(corner, divide, stages):
    """Per stage the white variance (s^2) and flicker delay density of its edge."""
    if divide not in MODE:
        raise MeasureError(f"divide {divide} has no counter mode")
    codes = [*bits(TRIM_RESET, ("trim3", "trim2", "trim1", "trim0")), *bits(MODE[divide], ("mode1", "mode0"))]
    period, clock = 1 / REF_HZ, 1 / (divide * REF_HZ)
    probes = sorted({node for stage in stages for node in stage[2:4]})

    # TRANSIENT FOR THE SLEWS
    # The pump is left out. It loads only up and dn, which no stage here drives, and with its bias it
    # took four fifths of the run time.
    reference = ("vrefsource refsource 0 pulse(0 {{vdd}} 5n {edge:g} {edge:g} {high:g} {period:g})"
                 .format(edge=EDGE, high=period / 2 - EDGE, period=period))
    clock_source = ("vclocksource clocksource 0 pulse(0 {{vdd}} 0.1n 50p 50p {high:g} {period:g})\nrclock clocksource clocked {ohms}"
                    .format(high=clock / 2 - 50e-12, period=clock, ohms=REF_SOURCE_OHMS))
    supply = EDGE_SUPPLY.format(codes="\n".join(codes))
    detector = DETECTOR.format(ohms=REF_SOURCE_OHMS)
    data = corner.folder / "edges.txt"
    body = supply + detector + DIVIDER + reference + "\n" + clock_source + f"""
.option method=trap
.tran 10p {EDGE_RUN_PERIODS * period:.4e} 0 10p
.control
set num_threads=1
run
wrdata {data} {' '.join(f'v({node})' for node in probes)}
.endc
"""
    _run(corner, body, "edges", f"* phase detector and divider edges, N = {divide}")
    wave = measure.read_wrdata(data, probes)
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    level = corner.vdd / 2

    # EACH STAGE HELD AT ITS SWITCHING POINT
    # Only the phase detector and the counter are kept, with every input not held at 0 V. With the pump
    # and prescaler in, each point of the sweep needs gmin stepping and a stage takes minutes. Neither
    # loads the held stages' outputs. A coarse sweep finds the switching point and a fine one around it
    # places it. The dc plots are dropped before .noise so that its plot is always noise1.
    results = []
    for number, (path, held, node, output, edge) in enumerate(stages):
        rate = slew(wave["time"], wave[node], low, high, edge)
        raw = corner.folder / f"edge_noise{number}.raw"
        drives = {"refsource": "vrefsource refsource 0 0", "fb": "vfb fb 0 0"}
        circuit = supply + detector
        if held.startswith("xcounter."):
            del drives["fb"]
            circuit += "xcounter vdd 0 div2 mode1 mode0 fb counter\nvdiv2 div2 0 0\n"
        if held in drives:
            drives[held] = f"vheld {held} 0 dc 0 ac 1"
        else:
            circuit += f"vheld {held} 0 dc 0 ac 1\n"
        body = circuit + "\n".join(drives.values()) + f"""
.control
set num_threads=1
set filetype=ascii
option sparse
dc vheld {0.25 * corner.vdd:.4f} {0.75 * corner.vdd:.4f} {TRIP_COARSE_V}
meas dc coarse when v({output})={level}
let low = coarse - {TRIP_COARSE_V}
let high = coarse + {TRIP_COARSE_V}
dc vheld $&low $&high {TRIP_FINE_V}
meas dc trip when v({output})={level}
alter vheld dc=$&trip
destroy all
noise v({output}) vheld {EDGE_FREQUENCIES} 1
write {raw} noise1.all
.endc
"""
        _run(corner, body, f"edge_noise{number}", f"* {node} held at its switching point")
        plot = read_raw(raw)[0]
        gain = float(plot["onoise_spectrum"][0] / plot["inoise_spectrum"][0])
        noise = device_noise(plot)
        frequency = plot["frequency"]
        white = sum(total - flicker for total, flicker in noise.values())
        flicker = sum(flicker for _, flicker in noise.values())
        variance = integrate(frequency, np.maximum(white, 0), frequency[0], frequency[-1]) / (gain * rate) ** 2
        results.append({"path": path, "node": node, "slew_v_per_s": rate, "gain": gain, "white_s2": variance,
                        "frequency": frequency, "flicker_s2_per_hz": flicker / (gain * rate) ** 2})
    return results


# ESTIMATE

def _grid():
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 241)
    grid[0], grid[-1] = BAND
    return grid


def _block_sums(noise, blocks, weight=lambda total, flicker: total):
    sums = {}
    for key, (total, flicker) in noise.items():
        if block_of(key) in blocks:
            sums[block_of(key)] = sums.get(block_of(key), 0) + weight(total, flicker)
    missing = [block for block in blocks if block not in sums]
    if missing:
        raise MeasureError(f"the noise analysis holds no device of {', '.join(missing)}")
    return sums


def _top_devices(noise, blocks, frequency, count=5):
    at = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    ranked = sorted(((key, float(np.sqrt(total[at]))) for key, (total, _) in noise.items() if block_of(key) in blocks),
                    key=lambda item: -item[1])
    return {f"{block_of(key)}.{local_name(key)}": value for key, value in ranked[:count]}


def estimate(corner, band, vctrl, loops, lock_pulse_s, figures=None):
    """Integrated random jitter of the locked loop, from simulated sensitivities and device noise.

    corner: strake.bench.Corner; band and vctrl: the lock point at the worst N; loops: {divide: LinearLoop};
    lock_pulse_s: how long up and dn are both on in lock, the phase detector's reset delay; figures: what
    sensitivities() gave at this lock point, when a caller has measured it already.
    ngspice has no periodic noise analysis and its devices are silent in transient, so this is an
    estimate and never the jitter of a noisy run. Runs its own decks in corner.folder, writes
    phase_noise.json there and returns a Jitter for the worst divide. The ring's noise is taken at the
    one lock point given and shaped by each divide's loop."""
    if not 0 < lock_pulse_s < 0.25 / REF_HZ:
        raise MeasureError(f"a lock pulse of {lock_pulse_s * 1e12:g} ps is outside 0 to a quarter reference period")
    began = spice.simulator_seconds()
    laps = {}

    def lap(part):
        laps[part] = spice.simulator_seconds() - began - sum(laps.values())
        print(f"rj_cpu_s_{part} = {laps[part]:.1f}", flush=True)

    text = Path(corner.netlist).read_text()
    stages = ring_stages(text)
    grid = _grid()

    # RING AT THE LOCK POINT
    if figures is None:
        figures = sensitivities(corner, band, vctrl, stages)
    lap("sensitivity")
    carrier = figures["f0_hz"]
    kicks = impulse_sensitivity(corner, band, vctrl, stages, carrier)
    lap("isf")
    own_phase, per_charge = universal_sensitivity(kicks)
    plots, sensor = frozen_noise(corner, band, vctrl, stages, kicks["snapshots"], figures)
    lap("ring_noise")
    contributions, white, flicker, slope = ring_contributions(plots, stages, kicks["snapshots"].shape[1])
    sensitivity = np.array([periodic_interpolation(own_phase, per_charge, kicks["snapshot_phases"] - kicks["offsets"][node])
                            for _, node in contributions])
    coefficients = ring_coefficients(sensitivity, white, flicker, slope, RING_FREQUENCIES[0])
    ring_each = ring_spectrum(grid, coefficients)
    free = {"ring": ring_each.sum(axis=0)}

    # GATE LINES AS FREQUENCY NOISE
    gate_noise = device_noise(sensor)
    to_delay = 1 / (carrier ** 2 * (2 * np.pi * grid) ** 2)
    names = {"xvtoi": "vtoi", "xvreg": "regulator", "xbias": "bias"}
    for block, total in _block_sums(gate_noise, tuple(names)).items():
        free[names[block]] = log_interpolation(sensor["frequency"], total, grid) * to_delay

    # PUMP AND FILTER AS CURRENT INTO VCTRL
    # The pump's current reaches vctrl only during the lock pulse, so its white noise is weighted by
    # the duty and its flicker, which the gating leaves at low frequency, by the duty squared.
    divide_here = min(loops, key=lambda divide: abs(divide * REF_HZ - carrier))
    edges = edge_noise(corner, divide_here, edge_stages(text))
    lap("edges")
    duty = lock_pulse_s * REF_HZ
    pump_plot = pump_noise(corner, vctrl)
    pump = _block_sums(device_noise(pump_plot), ("xcpump", "xbias"),
                       lambda total, flick: duty * (total - flick) + duty ** 2 * flick)
    filter_plot = filter_noise(corner, vctrl)
    impedance = filter_plot["onoise_spectrum"] / filter_plot["inoise_spectrum"]
    resistor = _block_sums(device_noise(filter_plot), ("xlpf",))["xlpf"] / impedance ** 2
    lap("pump_filter")
    current = {"pump": log_interpolation(pump_plot["frequency"], pump["xcpump"], grid),
               "bias": log_interpolation(pump_plot["frequency"], pump["xbias"], grid),
               "filter": log_interpolation(filter_plot["frequency"], resistor, grid)}

    # EDGES AT THE PHASE DETECTOR
    inputs = {}
    for stage in edges:
        flick = log_interpolation(stage["frequency"], stage["flicker_s2_per_hz"], grid)
        inputs[stage["path"]] = inputs.get(stage["path"], 0) + edge_density(stage["white_s2"], flick, grid, REF_HZ)

    # THROUGH THE LOOP
    worst, results = combine(free, current, inputs, loops, figures["kvco_hz_per_v"],
                             log_interpolation(filter_plot["frequency"], impedance, grid), carrier, grid)
    total, shares, densities = results[worst]
    spectra = {source: phase_noise_dbc(densities[source], carrier) for source in SOURCES}
    spectra["total"] = phase_noise_dbc(sum(densities.values()), carrier)

    # DEVICES OF THE RING ALONE
    high_pass, _ = loop_transfers(loops[worst], grid)
    devices = {}
    for row, (key, _) in enumerate(contributions):
        devices[local_name(key)] = devices.get(local_name(key), 0) + ring_each[row] * high_pass
    ring_devices = {name: 1e12 * math.sqrt(integrate(grid, density)) for name, density in devices.items()}
    white_only = np.sum(coefficients[0]) / (2 * np.pi * grid) ** 2 * high_pass
    rms, mean = isf_moments(own_phase, per_charge)
    details = {**figures, "isf_rms_ps_per_fc": rms * 1e-3, "isf_mean_ps_per_fc": mean * 1e-3, "lock_pulse_ps": lock_pulse_s * 1e12,
               "ring_white_ps": 1e12 * math.sqrt(integrate(grid, white_only)),
               "ring_devices_ps": dict(sorted(ring_devices.items(), key=lambda item: -item[1])[:6]),
               "gate_line_devices_hz_at_1mhz": _top_devices(gate_noise, ("xvtoi", "xvreg", "xbias"), sensor["frequency"]),
               "cpu_s": spice.simulator_seconds() - began, "cpu_s_by_deck": laps}
    result = Jitter(corner=corner.name, rj_ps=total * 1e12, divide=worst,
                    shares={source: shares.get(source, 0.0) * 1e12 for source in SOURCES}, frequency_hz=list(grid),
                    phase_noise_dbc={key: list(value) for key, value in spectra.items()},
                    divides_ps={divide: value[0] * 1e12 for divide, value in results.items()}, details=details)
    result.dump(Path(corner.folder) / "phase_noise.json")
    return result
