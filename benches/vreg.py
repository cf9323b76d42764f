import sys

import numpy as np

from strake import measure, spice
from strake.bench import BAND_BITS, HOLD_AT_START, START_HOLD, START_S, vtoi_seed, bits, corner_from_environment, period_guess
from strake.jitter import hold_low, operating_seed
from strake.measure import MeasureError
from strake.spice import cpu_seconds

# 880 Ohm draws 1.62 mA at 1.43 V, what the extracted ring, its prescaler and the V-to-I's mirror take from
# vdd_osc at vmid in band 2 at tt (0.93 GHz).
TYPICAL_OHM = 880
LOADS = {"least": (7, 0.5), "most": (0, None)}    # band and vctrl, None for vdd at the V-to-I's clamp
STEP_V = 0.01
RAMP_S = 0.2e-9
WINDOW_PERIODS = 5
# period_guess was sized from the ring on vdd, which ran faster than it does on vdd_osc (band 7 at 0.5 V at
# ss_cold took 1.4 times its guess)
PERIOD_ALLOWANCE = 2.0
TEMPERATURES = (-40.0, 125.0)
DROPOUT_VDD = 1.71
HEADROOM_V = 0.1
# vdd_osc is set near 1.4 to 1.5 V. An operating point outside this range is a false one, such as the series
# device off, which Newton found once in a held-ring deck, and no figure is read from it.
VDD_OSC_RANGE = (1.3, 1.6)
REJECTION_HZ = {"100k": 1e5, "1m": 1e6, "2m": 2e6, "5m": 5e6, "10m": 1e7}
IMPEDANCE_HZ = 1e6

# REGULATOR WITH THE TYPICAL LOAD
REGULATOR = """
vsupply vdd 0 dc {{vdd}} ac 1
vfast fast 0 0
vhold hold 0 dc {{vdd}}
iprobe 0 vdd_osc dc 0 ac 0

* the simulator's own temperature, read back to check each operating point
btemp temperature 0 v=temper
rtemp temperature 0 1meg

xbias vdd 0 vdd fast ilsb_p ibase_n vcasp vcasn vmid bias
xvreg vdd 0 vdd fast hold ibase_n ibase_f vdd_osc vreg
rtypical vdd_osc 0 {ohm}
cw_vdd_osc vdd_osc 0 50f
cw_ibase ibase_n 0 30f
cw_ibase_f ibase_f 0 30f
"""
REGULATOR_CONTROL = """{seed}
.control
op
let vdd_osc_v = v(vdd_osc)
let temp_c = v(temperature)
echo "vdd_osc_v = $&vdd_osc_v"
echo "temp_c = $&temp_c"

ac dec 100 10k 100meg
wrdata {rejection} v(vdd_osc)
alter vsupply acmag = 0
alter iprobe acmag = 1
ac dec 100 10k 100meg
wrdata {impedance} v(vdd_osc)

{temperatures}.endc
"""

AT_TEMPERATURE = """option temp = {temp:g}
op
let vdd_osc_{tag}_v = v(vdd_osc)
let temp_{tag}_c = v(temperature)
echo "vdd_osc_{tag}_v = $&vdd_osc_{tag}_v"
echo "temp_{tag}_c = $&temp_{tag}_c"
"""

# RING ON A STEPPED SUPPLY
LOAD = """
.option method=trap
* As in the oscillator deck, a 1 TOhm shunt on every node lets Newton find the operating point of bands 6
* and 7 at ff and -40 C.
.option rshunt=1e12
vsupply vdd 0 {{vdd}}
vfast fast 0 0
vctrl vctrl 0 {vctrl}
{bands}
vring vdd_osc 0 pwl({steps})

btemp temperature 0 v=temper
rtemp temperature 0 1meg

* The regulator is here for the V-to-I's filtered base current. It drives the typical load on an output of
* its own, so the source alone feeds vdd_osc.
xbias vdd 0 vdd fast ilsb_p ibase_n vcasp vcasn vmid bias
vhold hold 0 {hold}
xvreg vdd 0 vdd fast hold ibase_n ibase_f vreg_out vreg
rtypical vreg_out 0 {ohm}
xvtoi 0 vdd_osc vctrl ibase_f vbp vbn vtoi
{seed}
xring vdd_osc 0 vbp vbn band2 band1 band0 osc ring

* NEXT STAGES AND WIRE LOADS
xprescaler vdd vdd_osc 0 osc div2 prescaler
xoutbuf vdd vdd_osc 0 osc clk_out outbuf
cw_osc osc 0 12f
cw_div2 div2 0 6f
cload clk_out 0 150f

* the switch that starts the ring in the oscillator deck
{start}
.tran 5p {stop:.6g} 0 10p
.control
run
wrdata {data} v(osc) i(vring) v(temperature)
.endc
"""

# LOOP OPENED AT THE AMPLIFIER'S FB INPUT
LOOP = """
vsupply vdd 0 {{vdd}}
vfast fast 0 0
vhold hold 0 dc {{vdd}}

xbias vdd 0 vdd fast ilsb_p ibase_n vcasp vcasn vmid bias
xvreg vdd 0 vdd fast hold ibase_n ibase_f vdd_osc {ports} vreg_open
cw_vdd_osc vdd_osc 0 50f
cw_ibase ibase_n 0 30f
cw_ibase_f ibase_f 0 30f

* RING
* Its mean current and conductance from the stepped supply, as a current source and a conductance
iring vdd_osc 0 dc {offset:.6e}
gring vdd_osc 0 vdd_osc 0 {conductance:.6e}

* The inductor closes the loop for the operating point and opens it at the frequencies swept, and the
* capacitor drives the fb input from vinject, so the return ratio is -v(fb)/v(sense).
lbreak fb sense 1e9
cinject sense inject 1
vinject inject 0 dc 0 ac 1
"""
LOOP_CONTROL = """{seed}
.control
{sweeps}

alter vsupply dc = {dropout_vdd:g}
{dropouts}.endc
"""

SWEEP = """{alter}op
let level_{tag}_v = v(vdd_osc)
echo "level_{tag}_v = $&level_{tag}_v"
ac dec 40 1k 10g
let loop = -v(fb)/v(sense)
wrdata {data} loop
destroy"""

DROPOUT = """{alter}op
let dropout_{tag}_v = v(vdd_osc)
let gs_{tag}_v = v(xvreg.g_s)
let st_{tag}_v = v(xvreg.s_t)
echo "dropout_{tag}_v = $&dropout_{tag}_v"
echo "gs_{tag}_v = $&gs_{tag}_v"
echo "st_{tag}_v = $&st_{tag}_v"
"""


def check_level(volts, what):
    """volts, a solved vdd_osc, inside VDD_OSC_RANGE."""
    if not VDD_OSC_RANGE[0] <= volts <= VDD_OSC_RANGE[1]:
        raise MeasureError(f"{what}: vdd_osc solved to {volts:.4f} V, outside {VDD_OSC_RANGE[0]:g} to "
                           f"{VDD_OSC_RANGE[1]:g} V, a false operating point")
    return volts


def figures(log, names, what):
    """The named figures that a deck echoed, each of which must be there."""
    found = spice.values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{what} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def temperature_tag(temp):
    return f"{temp:g}c".replace("-", "m")


def check_temperature(simulated, wanted, what):
    if abs(simulated - wanted) > 0.01:
        raise MeasureError(f"{what} ran at {simulated:g} C, not at {wanted:g} C")


def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 3 or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, rows of a frequency and a "
                           f"complex value expected")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def magnitude_at(frequency, response, at):
    """|response| at the frequency at, interpolated on logarithmic scales between the points swept."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the response holds a zero or non-finite magnitude")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def load_line(first, second):
    """Current at the midpoint of two (volts, amps) points of a load, and its conductance between them."""
    (volts_a, amps_a), (volts_b, amps_b) = first, second
    for value in (volts_a, amps_a, volts_b, amps_b):
        if not np.isfinite(value):
            raise MeasureError(f"a load point holds {value!r}")
    if volts_a == volts_b:
        raise MeasureError(f"both load points are at {volts_a:g} V, so there is no conductance")
    conductance = (amps_b - amps_a) / (volts_b - volts_a)
    current = (amps_a + amps_b) / 2
    if current <= 0:
        raise MeasureError(f"the load draws {current * 1e3:g} mA, so the current's sign is wrong")
    if conductance <= 0:
        raise MeasureError(f"the load's current does not rise with its supply ({conductance * 1e3:g} mS), "
                           f"so the steps or the windows are swapped")
    return current, conductance


def least_margin(return_ratios):
    """The load whose return ratio has the least phase margin, and every load's (margin, crossover)."""
    if not return_ratios:
        raise MeasureError("no return ratio to judge")
    margins = {load: measure.phase_margin(frequency, ratio) for load, (frequency, ratio) in return_ratios.items()}
    return min(margins, key=lambda load: margins[load][0]), margins


def spread_pct(values):
    """Largest deviation of values from their mean, in percent of the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"at least two finite values needed, got {values.tolist()}")
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasureError(f"values average {mean:g}, so no percentage of them can be taken")
    return float(100 * np.max(np.abs(values - mean)) / mean)


def windows(corner, band, vctrl):
    """Windows at the low and high supply, and the time of the step between them."""
    period = PERIOD_ALLOWANCE * period_guess(corner, band, vctrl)
    low = (START_S + period, START_S + period * (1 + WINDOW_PERIODS))
    step = low[1]
    high = (step + RAMP_S + period, step + RAMP_S + period * (1 + WINDOW_PERIODS))
    return low, step, high


def regulator(corner):
    """vdd_osc with the typical load at the corner and at each temperature, and the response files."""
    rejection, impedance = corner.folder / "rejection.txt", corner.folder / "impedance.txt"
    for path in (rejection, impedance):
        path.unlink(missing_ok=True)
    temperatures = {temperature_tag(temp): temp for temp in TEMPERATURES if temp != corner.temp}
    high = REGULATOR.format(ohm=TYPICAL_OHM)
    seed = operating_seed(corner, high, "regulator_seed", "* regulator with its typical load, hold high for the seeds")
    body = hold_low(high) + REGULATOR_CONTROL.format(seed=seed, rejection=rejection, impedance=impedance,
                                                     temperatures="".join(AT_TEMPERATURE.format(tag=tag, temp=temp)
                                                                          for tag, temp in temperatures.items()))
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title="* regulator with its typical load"),
                         corner.folder, "regulator")
    names = ["vdd_osc_v", "temp_c"] + [name for tag in temperatures for name in (f"vdd_osc_{tag}_v", f"temp_{tag}_c")]
    found = figures(log, names, "the regulator deck")
    check_temperature(found["temp_c"], corner.temp, "the regulator deck")
    for tag, temp in temperatures.items():
        check_temperature(found[f"temp_{tag}_c"], temp, f"the regulator deck's point at {temp:g} C")
    outputs = {corner.temp: check_level(found["vdd_osc_v"], "the regulator deck")}
    outputs.update({temp: check_level(found[f"vdd_osc_{tag}_v"], f"the regulator deck at {temp:g} C")
                    for tag, temp in temperatures.items()})
    return outputs, read_response(rejection), read_response(impedance)


def ring_load(corner, tag, band, vctrl, centre):
    """Mean current and conductance of what vdd_osc feeds, from a supply stepped by STEP_V about centre, the
    ring's frequency at the lower step, and the largest spread of the period pairs' mean currents in a window
    in percent. A ring and prescaler that repeat every pair of periods spread by a few hundredths of a percent."""
    low, step, high = windows(corner, band, corner.vdd if vctrl is None else vctrl)
    volts = (centre - STEP_V / 2, centre + STEP_V / 2)
    steps = [(0.0, volts[0]), (step, volts[0]), (step + RAMP_S, volts[1]), (high[1], volts[1])]
    data = corner.folder / f"load_{tag}.txt"
    data.unlink(missing_ok=True)
    body = LOAD.format(vctrl="{vdd}" if vctrl is None else f"{vctrl:.4f}", bands="\n".join(bits(band, BAND_BITS)),
                       steps=" ".join(f"{time:.6g} {value:.6g}" for time, value in steps), ohm=TYPICAL_OHM,
                       stop=high[1], data=data, start=START_HOLD, hold=HOLD_AT_START,
                       seed=vtoi_seed(corner.vdd if vctrl is None else vctrl))
    where = "vdd" if vctrl is None else f"{vctrl:.2f} V"
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* ring load in band {band} at {where}"),
                   corner.folder, f"load_{tag}")
    wave = measure.read_wrdata(data, ["osc", "source", "temperature"])
    check_temperature(float(wave["temperature"][0]), corner.temp, f"the {tag} load deck")
    edges = measure.crossings(wave["time"], wave["osc"], centre / 2, "rise")
    current = -wave["source"]
    points, spreads = [], []
    for window, level in zip((low, high), volts):
        mean, _ = measure.mean_over_periods(wave["time"], current, edges, *window)
        points.append((level, mean))
        pairs = measure.pair_means(wave["time"], current, edges, *window)
        spreads.append(100 * (pairs.max() - pairs.min()) / mean)
    inside = edges[(edges >= low[0]) & (edges <= low[1])]
    return load_line(*points), (inside.size - 1) / (inside[-1] - inside[0]), max(spreads)


def altered(offset, conductance):
    return f"alter iring dc = {offset:.6e}\nalter gring gain = {conductance:.6e}\n"


def loop(corner, loads, centre):
    """Return ratios at each load, and vdd_osc and the series gate at DROPOUT_VDD with each load."""
    subckt, ports = spice.opened(corner.netlist.read_text(), "vreg", "xa_p", "fb")
    if ports != ["sense", "fb"]:
        raise MeasureError(f"the opened regulator brought out {ports}, sense and fb expected")
    sources = {tag: (current - conductance * centre, conductance) for tag, (current, conductance) in loads.items()}
    tags = list(loads)
    sweeps, data = [], {}
    for index, tag in enumerate(tags):
        data[tag] = corner.folder / f"loop_{tag}.txt"
        data[tag].unlink(missing_ok=True)
        sweeps.append(SWEEP.format(alter="" if index == 0 else altered(*sources[tag]), data=data[tag], tag=tag))

    # The last load swept is still in place for the first operating point.
    dropouts = [DROPOUT.format(alter="" if tag == tags[-1] else altered(*sources[tag]), tag=tag)
                for tag in reversed(tags)]
    offset, conductance = sources[tags[0]]
    high = subckt + LOOP.format(ports=" ".join(ports), offset=offset, conductance=conductance)
    seed = operating_seed(corner, high, "loop_seed", "* regulator loop, hold high for the seeds")
    body = hold_low(high) + LOOP_CONTROL.format(seed=seed, sweeps="\n".join(sweeps), dropout_vdd=DROPOUT_VDD,
                                                dropouts="".join(dropouts))
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title="* regulator loop opened at xa_p"),
                         corner.folder, "loop")
    found = figures(log, [f"{kind}_{tag}_v" for tag in tags for kind in ("level", "dropout", "gs", "st")], "the loop deck")
    for tag in tags:
        check_level(found[f"level_{tag}_v"], f"the loop deck's point at the {tag} load")
    return {tag: read_response(data[tag]) for tag in tags}, found


def main():
    corner = corner_from_environment()

    # OUTPUT WITH THE TYPICAL LOAD
    outputs, rejection, impedance = regulator(corner)
    centre = outputs[corner.temp]
    print(f"vdd_osc_v = {centre:.5f}", flush=True)

    # RING LOAD
    loads = {}
    for tag, (band, vctrl) in LOADS.items():
        (current, conductance), frequency, spread = ring_load(corner, tag, band, vctrl, centre)
        loads[tag] = current, conductance
        print(f"{tag}_ma = {current * 1e3:.4f}")
        print(f"{tag}_ms = {conductance * 1e3:.4f}")
        print(f"{tag}_ghz = {frequency / 1e9:.4f}")
        print(f"{tag}_spread_pct = {spread:.3f}", flush=True)

    # STABILITY AND DROPOUT
    return_ratios, dropout = loop(corner, loads, centre)
    worst, margins = least_margin(return_ratios)
    for tag, (margin, crossing) in margins.items():
        print(f"pm_{tag}_deg = {margin:.2f}")
        print(f"crossover_{tag}_mhz = {crossing / 1e6:.2f}")
    print(f"pm_min_deg = {margins[worst][0]:.2f}", flush=True)

    # OVER TEMPERATURE
    # A hot or cold corner's own temperature is one of the ends, and it is counted once.
    for temp in sorted(outputs):
        print(f"vdd_osc_{temperature_tag(temp)}_v = {outputs[temp]:.5f}")
    print(f"temp_dev_pct = {spread_pct(list(outputs.values())):.3f}", flush=True)

    # DROPOUT AT THE LOWEST SUPPLY
    least = check_level(dropout["dropout_least_v"], "the loop deck at the least load")
    most = check_level(dropout["dropout_most_v"], "the loop deck at the most load")
    print(f"dropout_least_v = {least:.5f}")
    print(f"dropout_most_v = {most:.5f}")
    print(f"dropout_mv = {(least - most) * 1e3:.3f}")
    print(f"dropout_pct = {100 * abs(least - most) / least:.3f}")
    print(f"gs_most_v = {dropout['gs_most_v']:.4f}")
    print(f"gs_over_tail_v = {dropout['gs_most_v'] - dropout['st_most_v']:.4f}")
    print(f"gs_headroom_ok = {int(dropout['gs_most_v'] >= HEADROOM_V)}", flush=True)

    # SUPPLY REJECTION AND OUTPUT IMPEDANCE
    for tag, frequency in REJECTION_HZ.items():
        print(f"psrr_db_{tag} = {-20 * np.log10(magnitude_at(*rejection, frequency)):.2f}")
    print(f"zout_ohm_1m = {magnitude_at(*impedance, IMPEDANCE_HZ):.3f}")
    print(f"vreg_cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"vreg: {error}")
