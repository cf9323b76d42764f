"""How a ripple on vdd reaches the PLL's output, measured on the blocks at one corner and carried through the model's loop."""

import numpy as np

from strake import jitter, measure, spice, supply
from strake.bench import REF_HZ, bits, vtoi_seed
from strake.measure import MeasureError

NODES = ("vbp", "vbn", "vdd_osc")
SWEEP = "dec 20 1e3 1e8"
SUPPLY_STEP = 0.02
SOURCE_OHMS = 200
MODE = {16: 0, 18: 1, 20: 2}
CYCLES_EACH_SIDE = 4  # fb periods read before and after the supply step
# The output buffer's duty control is held at mid-range by a source, so the deck needs no settling of its loop,
# only the counter's first cycles. With the loop free it had to settle for 400 ns from mid-range, which cost
# 117 s of CPU at ff_hot against 50 s now, and its response to the step cut the buffer's delay change by up to
# 15% (ss_cold: -387 against -457 ps/V held; tt -214 against -229, ff_hot -129 against -135), so the held
# reading is kept as the larger.
START_SETTLE_S = 20e-9
BUFFER_CONTROL_V = 0.73

# SUPPLY NETWORK
# Everything between vdd and the ring's three inputs is a DC circuit, so .ac gives its transfer. The ring, its
# tap and the prescaler switch, so they stand in as the current and conductance that the sensitivity deck
# measured on vdd_osc at the same lock point.
NETWORK = """
vsupply vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
vfast fast 0 0
vhold hold 0 dc {{vdd}}
vctrl vctrl 0 {vctrl:.5f}
xbias vdd 0 en fast ilsb_p ibase_n vcasp vcasn vmid bias
xvreg vdd 0 en fast hold ibase_n ibase_f vdd_osc vreg
xvtoi 0 vdd_osc vctrl ibase_f vbp vbn vtoi
iring vdd_osc 0 dc {current:.6e}
gring vdd_osc 0 vdd_osc 0 {conductance:.6e}
cw_ibase ibase_n 0 30f
cw_ibase_f ibase_f 0 30f
cw_vdd_osc vdd_osc 0 50f
"""
NETWORK_CONTROL = """{seed}
.control
set num_threads=1
{operating}
ac {sweep}
wrdata {data} v(vdd_osc) v(vbp) v(vbn)
.endc
"""

# DIRECT PATHS
# The output buffer and the counter run from vdd, so their delays follow it without passing the regulator or
# the loop's high-pass. A tap on a stiff vdd_osc clocks both, and vdd steps up halfway through.
DIRECT = """
.option method=trap
vsupply vdd 0 pwl(0 {{vdd}} {step_at:.6e} {{vdd}} {step_end:.6e} {{vdd + {step}}})
vosc vdd_osc 0 {vdd_osc:.5f}
{modes}
vclock clocksource 0 pulse(0 {{vdd}} 0.2n 50p 50p {high:.6e} {period:.6e})
rclock clocksource clocked {ohms}
xtapp osc clocked vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtapn osc clocked 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutbuf vdd vdd_osc 0 osc clk_out outbuf
xprescaler vdd vdd_osc 0 osc div2 prescaler
xcounter vdd 0 div2 mode1 mode0 fb counter
cw_osc osc 0 12f
cw_div2 div2 0 6f
cw_fb fb 0 15f
cload clk_out 0 150f
vcontrol xoutbuf.vc 0 {control}
.tran 5p {stop:.6e} 0 10p
.control
set num_threads=1
run
wrdata {data} v(osc) v(clk_out) v(fb)
.endc
"""


def _complex_columns(path, names):
    """Frequencies and one complex vector a name from an ngspice wrdata file of an .ac run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 3 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, {3 * len(names)} columns expected")
    frequency = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies not increasing or values not finite")
    return frequency, {name: table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index, name in enumerate(names)}


def network(corner, vctrl, figures, name="supply_network"):
    """Transfer from vdd to vdd_osc, vbp and vbn at a lock point, with the ring as the load that figures (from
    strake.jitter.sensitivities at the same point) measured. Returns the frequencies and the transfers by node."""
    for key in ("load_a", "load_s", "vbp_v", "vbn_v", "vdd_osc_v"):
        if not np.isfinite(figures.get(key, np.nan)):
            raise MeasureError(f"the sensitivity figures hold no {key}")
    if figures["load_a"] <= 0 or figures["load_s"] < 0:
        raise MeasureError(f"a ring drawing {figures['load_a']:g} A with a conductance of {figures['load_s']:g} S is no load")
    data = corner.folder / f"{name}.txt"
    high = NETWORK.format(vctrl=vctrl, current=figures["load_a"] - figures["load_s"] * figures["vdd_osc_v"],
                          conductance=figures["load_s"]) + vtoi_seed(vctrl) + "\n"
    seed = jitter.operating_seed(corner, high, f"{name}_seed", f"* supply network at {vctrl:.3f} V, hold high for the seeds",
                                 figures)
    body = jitter.hold_low(high) + NETWORK_CONTROL.format(seed=seed, operating=jitter.operating_echo("network"),
                                                          sweep=SWEEP, data=data)
    log = spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* supply network at {vctrl:.3f} V"),
                         corner.folder, name)
    jitter.check_operating(log, figures, ["network"], "the supply network deck")
    return _complex_columns(data, ["vdd_osc", "vbp", "vbn"])


def edge_shift(time, value, level, reference, before, after):
    """Mean delay of value's rising edges after the latest rising edge of reference, after the step less before it.
    before and after are (start, end) windows of the edges of value."""
    edges = measure.crossings(time, value, level, "rise")
    shifts = []
    for start, end in (before, after):
        chosen = edges[(edges >= start) & (edges <= end)]
        if chosen.size < 2:
            raise MeasureError(f"{chosen.size} rising edges from {start:g} to {end:g} s, at least 2 needed")
        delays = []
        for edge in chosen:
            earlier = reference[reference < edge]
            if earlier.size == 0:
                raise MeasureError(f"no reference edge ahead of the edge at {edge:g} s")
            delays.append(edge - earlier[-1])
        shifts.append(float(np.mean(delays)))
    return shifts[1] - shifts[0]


def direct_paths(corner, divide, vdd_osc, name="supply_direct"):
    """Delay per volt of vdd of the output buffer (clk_out after the tap) and of the counter (fb after the tap's
    edge that clocks it), at the carrier of divide. Returns (output_s_per_v, detector_s_per_v)."""
    if divide not in MODE:
        raise MeasureError(f"divide {divide} has no counter mode")
    period, fb_period = 1 / (divide * REF_HZ), 1 / REF_HZ
    step_at = START_SETTLE_S + (CYCLES_EACH_SIDE + 1) * fb_period
    stop = step_at + (CYCLES_EACH_SIDE + 1) * fb_period
    data = corner.folder / f"{name}.txt"
    body = DIRECT.format(control=BUFFER_CONTROL_V, step_at=step_at, step_end=step_at + 0.1e-9, step=SUPPLY_STEP, vdd_osc=vdd_osc,
                         modes="\n".join(bits(MODE[divide], ("mode1", "mode0"))), high=period / 2 - 50e-12,
                         period=period, ohms=SOURCE_OHMS, stop=stop, data=data)
    spice.run_deck(spice.deck(corner.header, corner.netlist, body, title=f"* output buffer and counter on a vdd step, N = {divide}"),
                   corner.folder, name)
    wave = measure.read_wrdata(data, ["osc", "clk_out", "fb"])
    time = wave["time"]
    taps = measure.crossings(time, wave["osc"], vdd_osc / 2, "rise")
    before, after = (START_SETTLE_S + fb_period, step_at - 0.5 * period), (step_at + fb_period, stop)
    level = corner.vdd / 2
    output = edge_shift(time, wave["clk_out"], level, taps, before, after)
    detector = edge_shift(time, wave["fb"], level, taps, before, after)
    return output / SUPPLY_STEP, detector / SUPPLY_STEP


def ripple(loop, divide, frequency, transfers, figures, output_s_per_v, detector_s_per_v, **sweep):
    """The model's peak-to-peak output error from a 10 mV peak-to-peak sine on vdd (strake.supply.ripple_jitter), with
    the oscillator's frequency moved by each of its inputs through the measured coefficients. sweep may set
    ripple_jitter's band and points."""
    sensitivity = {"vbp": figures["df_dvbp_hz_per_v"], "vbn": figures["df_dvbn_hz_per_v"],
                   "vdd_osc": figures["df_dvdd_osc_hz_per_v"]}
    vco = supply.oscillator_transfer(sensitivity, {node: transfers[node] for node in NODES})
    flat = np.ones(frequency.size)
    return supply.ripple_jitter(loop, frequency, vco, divide * REF_HZ, output_s_per_v=output_s_per_v * flat,
                                detector_s_per_v=detector_s_per_v * flat, **sweep)
