import json
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from strake import bench, measure, spice
from strake.bench import REF_HZ, ROOT, bits
from strake.measure import MeasureError
from strake.model import BANDS, TRIM_CODES, BandCurve, Params

TRIM_BITS = ("trim3", "trim2", "trim1", "trim0")
CURVE_VOLTS = (0.5, 0.65, 1.0, 1.15, 1.3)
EDGE_S = 100e-12
SOURCE_OHMS = 300
CASES = ROOT / "tests" / "cases"

# OSCILLATOR TUNING CURVES

def tuning_plan(bands, volts, vdd):
    """(band, vctrl) of each level in the order run.

    Every band sweeps volts, alternately up and down so that vctrl never jumps across the range, and the last
    band sweeps up. A large step of vctrl leaves the ring off frequency for microseconds, by up to 1.2% after a
    visit to vdd, so the vdd levels of every band come last, from the last band back."""
    plan = []
    for index, band in enumerate(bands):
        upward = (len(bands) - 1 - index) % 2 == 0
        plan += [(band, level) for level in (volts if upward else volts[::-1])]
    return plan + [(band, vdd) for band in bands[::-1]]


def tuning_curves(corner, vmid, bands=range(BANDS), volts=CURVE_VOLTS):
    """BandCurve of each band from one transient that steps band and vctrl through tuning_plan. Returns
    ({band: BandCurve}, vmid in V as the tuning deck's bias gives it)."""
    bands = list(bands)
    volts = sorted({*volts, round(vmid, 4)})
    plan = tuning_plan(bands, volts, corner.vdd)
    measured, vmid_ring = bench.stepped_or_slower(corner, bench.plan_levels(corner, plan), "tuning")
    points = {band: {} for band in bands}
    for (band, vctrl), frequency in zip(plan, measured):
        points[band][vctrl] = frequency
    curves = {band: BandCurve(sorted(values), [values[level] for level in sorted(values)]) for band, values in points.items()}
    return curves, vmid_ring


# PUMP CURRENTS

# The pump's supply and bias as the loop sees them, with up or down held on and vctrl held by a source. The
# control lines run the operating points.
PUMP = """
.option method=trap
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 0
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vctrl vctrl 0 {vctrl:.4f}
{trim}

xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xcpump vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
cw_ilsb ilsb_p 0 30f
cw_vcasp vcasp 0 30f
cw_vcasn vcasn 0 30f

.control
{control}
.endc
"""


def trim_sources(trim, vdd):
    """Sources vt3 to vt0 that hold the trim bits at a code."""
    return "\n".join(f"vt{bit} trim{bit} 0 {vdd * ((trim >> bit) & 1):.4f}" for bit in (3, 2, 1, 0))

# DC sweeps of this deck fall back to gmin stepping at every point, while an op after alter converges
# directly, so each point is its own op.
POINT = """op
let value = i(vctrl)
echo "{name} = $&value"
"""

# Each current is swept only on the side that its direction drives vctrl to, where its rail lies.
RAIL_VOLTS = {"down": (0.0, 0.1, 0.2, 0.3), "up": (1.5, 1.6, 1.7)}


def rail_volts(vdd, direction):
    if direction == "down":
        return list(RAIL_VOLTS["down"])
    return [volts for volts in RAIL_VOLTS["up"] if volts < vdd] + [vdd]


def _pump_steps(vdd):
    steps = []
    for direction, levels in (("up", (vdd, 0, 0, vdd)), ("down", (0, vdd, vdd, 0))):
        steps += [f"alter {source} dc = {level:.4f}" for source, level in zip(("vup", "vupb", "vdn", "vdnb"), levels)]
        steps.append("alter vctrl dc = $vmid")
        for trim in range(TRIM_CODES):
            steps += [f"alter vt{bit} dc = {vdd * ((trim >> bit) & 1):.4f}" for bit in range(4)]
            steps.append(POINT.format(name=f"{direction}_{trim}"))
        # trim 8 is left set for the rails
        for volts in rail_volts(vdd, direction):
            steps.append(f"alter vctrl dc = {volts:.4f}")
            steps.append(POINT.format(name=f"{direction}_at_{round(1000 * volts)}mv"))
    return "\n".join(steps)


def pump_currents(corner):
    """Up and down currents (A) for every trim code at vctrl = vmid, the rails at which trim 8's currents fall to half,
    and vmid, with the bias at the corner. Returns (up, down, (low rail, high rail), vmid)."""
    control = "op\nlet vmid_v = v(vmid)\necho \"vmid_v = $&vmid_v\"\nset vmid = \"$&vmid_v\"\n" + _pump_steps(corner.vdd)
    body = PUMP.format(vctrl=0.85 * corner.vdd / 1.8, trim=trim_sources(0, corner.vdd), control=control)
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title="* pump currents for every trim code"),
                         corner.folder, "pump")
    values = spice.values(log)
    try:
        vmid = values["vmid_v"]
        up = [values[f"up_{trim}"] for trim in range(TRIM_CODES)]
        down = [-values[f"down_{trim}"] for trim in range(TRIM_CODES)]
        sweeps = {direction: [(volts, abs(values[f"{direction}_at_{round(1000 * volts)}mv"]))
                              for volts in rail_volts(corner.vdd, direction)] for direction in ("up", "down")}
    except KeyError as error:
        raise MeasureError(f"the pump deck printed no {error.args[0]}, see {corner.folder / 'pump.log'}") from None
    for name, currents in (("up", up), ("down", down)):
        if min(currents) <= 0 or np.any(np.diff(currents) <= 0):
            raise MeasureError(f"{name} currents do not rise with the trim code: {[f'{1e6 * value:.2f}' for value in currents]} uA")
    low = rail(sweeps["down"], down[8], -1, vmid, "down", 0.0)
    high = rail(sweeps["up"], up[8], +1, vmid, "up", corner.vdd)
    return up, down, (low, high), vmid


def rail(points, at_vmid, sign, vmid, name, supply):
    """vctrl beyond vmid, on the side that sign drives to, at which the current falls to half its value at vmid,
    or the supply when it never does."""
    points = sorted(points, reverse=sign < 0)
    half = 0.5 * at_vmid
    inner = None
    for volts, current in points:
        if (volts - vmid) * sign <= 0:
            continue
        if current < half:
            if inner is None:
                raise MeasureError(f"the {name} current is {1e6 * current:.2f} uA at {volts:.2f} V, already below half")
            fraction = (half - inner[1]) / (current - inner[1])
            return float(inner[0] + fraction * (volts - inner[0]))
        inner = (volts, current)
    return supply


# PFD RESET DELAY

PFD = """
.option method=trap
vsupply vdd 0 {{vdd}}
vhold hold 0 0
vmidsrc vmid 0 {{0.85*vdd/1.8}}
{trim}
vref refsource 0 pulse(0 {{vdd}} 5n {edge:g} {edge:g} {high:g} {period:g})
rref refsource ref {ohms}
vfb fbsource 0 pulse(0 {{vdd}} 5n {edge:g} {edge:g} {high:g} {period:g})
rfb fbsource fb {ohms}

xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* PUMP SWITCHES AS LOAD, HELD OFF
xbias vdd 0 vdd 0 ilsb_p ibase_n vcasp vcasn vmidbias bias
xcpump vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 hold vmid ilsb_p vcasp vcasn vctrl cpump
vctrl vctrl 0 {{0.85*vdd/1.8}}

.tran 5p {stop:g} 0 10p
.control
run
wrdata {data} v(up) v(dn)
.endc
"""


def reset_delay(corner, cycles=2):
    """Mean width of the up and dn pulses for coincident ref and fb edges, over the last cycles less the first.
    The run stops a quarter period after the last pair of edges, time enough for a pulse that does not reset."""
    period = 1 / REF_HZ
    data = corner.folder / "pfd.txt"
    body = PFD.format(trim="\n".join(bits(8, TRIM_BITS)), edge=EDGE_S, high=period / 2 - EDGE_S, period=period,
                      ohms=SOURCE_OHMS, stop=5e-9 + (cycles - 0.75) * period, data=data)
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title="* pfd reset delay with coincident edges"),
                   corner.folder, "pfd")
    wave = measure.read_wrdata(data, ["up", "dn"])
    return lock_pulse(wave, corner.vdd / 2, period)


def lock_pulse(wave, level, period):
    """Mean width of every up and dn pulse that starts after the first reference period."""
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(wave["time"], wave[name], level, "rise")
        falls = measure.crossings(wave["time"], wave[name], level, "fall")
        rises = rises[rises > period]
        if rises.size == 0:
            raise MeasureError(f"{name} never pulsed after the first reference period")
        for rise in rises:
            after = falls[falls > rise]
            if after.size == 0 or after[0] - rise > period / 4:
                raise MeasureError(f"{name} rose at {1e9 * rise:.3f} ns and did not reset within a quarter period")
            widths.append(after[0] - rise)
    return float(np.mean(widths))


# LOOP FILTER

FILTER = """
vctrl vctrl 0 dc 0 ac 1
xlpf vctrl 0 0 lpf
.ac dec 10 1k 10g
.control
run
wrdata {data} i(vctrl)
.endc
"""


def filter_values(corner):
    """R, C1 and C2 fitted to the filter's admittance from 1 kHz to 10 GHz."""
    data = corner.folder / "filter.txt"
    spice.run_deck(spice.deck(corner.header, corner.netlist, FILTER.format(data=data), title="* loop filter admittance"),
                   corner.folder, "filter")
    try:
        table = np.loadtxt(data, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{data}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise MeasureError(f"{data}: {table.shape} is not an AC table of one complex vector")
    # ngspice's source current flows into the source's positive node, so the filter draws minus it
    return fit_filter(table[:, 0], -(table[:, 1] + 1j * table[:, 2]))


def fit_filter(frequency, admittance):
    """(R, C1, C2) of R in series with C1, C2 across, fitted to the admittance seen from vctrl."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 20 or frequency.shape != admittance.shape:
        raise MeasureError(f"{frequency.size} frequencies and {admittance.size} admittances, 20 or more pairs needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the filter's admittance holds a NaN or its frequencies do not increase")
    omega = 2 * np.pi * frequency
    c_total = float(np.imag(admittance[0]) / omega[0])
    c2 = float(np.imag(admittance[-1]) / omega[-1])
    conductance = float(np.max(np.real(admittance)))
    if not (c_total > c2 > 0 and conductance > 0):
        raise MeasureError("the filter's admittance is not that of a capacitor at low frequency with a resistive branch")

    def residual(logs):
        r, c1, c2 = np.exp(logs)
        model = 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))
        return np.concatenate([np.real(model / admittance - 1), np.imag(model / admittance - 1)])

    fit = optimize.least_squares(residual, np.log([1 / conductance, c_total - c2, c2]), xtol=1e-14, ftol=1e-14)
    worst = float(np.max(np.abs(residual(fit.x))))
    if worst > 0.02:
        raise MeasureError(f"R in series with C1, C2 across fits the filter's admittance only within {100 * worst:.1f}%")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)


# LOCK DETECTOR WINDOW

def detector_window(corner_name, folder=None):
    """(lead, lag) in seconds of the lock detector at the corner, from the committed model parameters, which
    tools/export_model_params.py takes from bench lockdet."""
    path = Path(folder or CASES) / f"model_params_{corner_name}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"no detector window for corner {corner_name}: {error}") from None
    window = []
    for name in ("window_lead_s", "window_lag_s"):
        value = data.get(name) if isinstance(data, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path} holds no positive {name}")
        window.append(float(value))
    return tuple(window)


# ALL OF A CORNER

def characterise(corner):
    """The model's parameters at the corner, from the block decks above and the committed detector window."""
    lead, lag = detector_window(corner.name)
    up, down, (low, high), vmid = pump_currents(corner)
    bands, vmid_ring = tuning_curves(corner, vmid)
    if abs(vmid - vmid_ring) > 0.01:
        raise MeasureError(f"vmid is {vmid:.4f} V in the pump deck but {vmid_ring:.4f} V in the tuning deck")
    r, c1, c2 = filter_values(corner)
    return Params(corner=corner.name, vdd=corner.vdd, ref_hz=REF_HZ, vmid=vmid, bands=bands, up_a=up, down_a=down,
                  reset_delay_s=reset_delay(corner), r_ohm=r, c1_f=c1, c2_f=c2, window_lead_s=lead, window_lag_s=lag,
                  rail_low_v=low, rail_high_v=high, source=f"bench model at {corner.name}")


def search_outcomes(params, divide):
    """Every band the controller's search can end on at vmid, either way where a count lies within one of 61."""
    at_vmid = [params.bands[band].frequency(params.vmid) for band in range(BANDS)]
    return measure.search_band_candidates(at_vmid, divide * params.ref_hz)


def lock_point(params, divide, band, trim_table):
    """Trim from the table, lock vctrl and the linear loop of one band that the search can pick."""
    target = divide * params.ref_hz
    trim = trim_table[(divide, band)]
    vctrl = params.bands[band].vctrl_at(target)
    if vctrl is None or not params.rail_low_v < vctrl < params.rail_high_v:
        raise MeasureError(f"N = {divide}: band {band} does not reach {target / 1e9:.2f} GHz inside the rails")
    return trim, vctrl, params.linear(band, trim, divide, vctrl)
