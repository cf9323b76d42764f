from strake.model import Controls, Loop, Params, read_trim_table

params = Params.load("tests/cases/model_params_tt.json")
table = read_trim_table("rtl/trim_table.mem")

# LINEAR LOOP AT THE LOCK POINT
divide, band = 20, 2
trim = table[(divide, band)]
vctrl = params.bands[band].vctrl_at(divide * params.ref_hz)
linear = params.linear(band, trim, divide, vctrl)
print(f"trim {trim}, lock at {vctrl:.3f} V, bandwidth {linear.bandwidth_hz() / 1e6:.2f} MHz, "
      f"phase margin {linear.phase_margin_deg():.1f} deg")

# EDGE BY EDGE, FB STARTING 1 NS EARLY
controls = Controls(en=True, fast=False, hold=False, band=band, trim=trim)
loop = Loop(params, divide)
loop.preset(vctrl, 1 / params.ref_hz - 1e-9, controls)
edges = loop.advance(2e-6, controls)
errors = [edge - round(edge * params.ref_hz) / params.ref_hz for edge in edges]
print(f"fb - ref: {errors[0] * 1e12:.0f} ps first, {errors[-1] * 1e12:.1f} ps after {len(edges)} edges")
