"""Figures of the whole-circuit transient benches, from the tables that their decks write.

Run by signoff after each deck, from the project's root: python3 -m posvid.post BENCH.
"""

import os
import sys
from pathlib import Path

from . import measure, rtl_table, waveform

PERIOD = 100e-9
HOLD = 0.5e-6
# Unit source gm/I at tt, from the array's block run, for the VBP residual in LSB
UNIT_GM_OVER_I = 7.0


def _table(name, wanted):
    data = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / name, wanted)
    return data["time"], data


def _threshold():
    return float(os.environ["SIGNOFF_VDDD"]) / 2


def step():
    """Settling and glitch of 127 to 128 and back, from the edges that load the second latch."""
    probes = ["v(iout)", "v(clk)", "v(xdut.xsw55.ga)", "v(xdut.xsw55.gb)", "v(xdut.xarray.n55)", "v(xdut.cs55)"]
    times, data = _table("step.dat", ["time", *probes])
    iout = data["v(iout)"]
    edges = measure.crossings(times, data["v(clk)"], _threshold())
    # Edge 18 (from 0) loads 128, edge 23 loads 127 again; each code is held 0.5 us.
    if len(edges) < 24:
        raise measure.MeasurementError(f"the run has {len(edges)} clock edges, fewer than 24")
    up, down = edges[18], edges[23]
    end = down + HOLD
    high = measure.value_at(times, iout, down)
    low = measure.value_at(times, iout, end)
    lsb = high / 128
    settle = [measure.settle_time(times, iout, start, stop, final, 0.5 * lsb)
              for start, stop, final in ((up, down, high), (down, end, low))]
    glitch = [measure.glitch_area(times, iout, start, stop, low, high) for start, stop in ((up, down), (down, end))]
    cross = [measure.crossing_level(times, data["v(xdut.xsw55.ga)"], data["v(xdut.xsw55.gb)"], start, start + 40e-9)
             for start in (up, down)]
    # The drive pins change a few ns after the clock edge, so 1 ns before it the cell still holds its old code.
    off = [measure.off_level(times, data["v(xdut.xsw55.ga)"], data["v(xdut.xsw55.gb)"], start - 1e-9) for start in (up, down)]
    window = [(time >= up and time <= up + 40e-9) or (time >= down and time <= down + 40e-9) for time in times]
    cascode = [source - drain for source, drain, inside in zip(data["v(xdut.xarray.n55)"], data["v(xdut.cs55)"], window) if inside]
    print(f"settle_ns = {max(settle) * 1e9:.3f}")
    print(f"settle_up_ns = {settle[0] * 1e9:.3f}")
    print(f"settle_down_ns = {settle[1] * 1e9:.3f}")
    print(f"glitch_pvs = {max(glitch) * 1e12:.4f}")
    print(f"gate_cross_v = {max(cross):.4f}")
    print(f"off_gate_v = {max(off):.4f}")
    print(f"off_gate_up_v = {off[0]:.4f}")
    print(f"off_gate_down_v = {off[1]:.4f}")
    print(f"cascode_vsd_min_v = {min(cascode):.4f}")
    print(f"step_lsb = {(high - low) / lsb:.4f}")


def wake():
    """Code 255 error 1.5 us after PD falls, READY's edge count, VBP's residual and IOUT's excursion while held at zero."""
    probes = ["v(iout)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.vbp)"]
    times, data = _table("wake.dat", ["time", *probes])
    threshold = _threshold()
    fall = measure.first_crossing(times, data["v(pd)"], threshold, rising=False)
    ready = measure.first_crossing(times, data["v(ready)"], threshold, after=fall)
    final_vbp = data["v(xdut.vbp)"][-1]
    # The run's last 0.5 us stand for the final value, and must hold within 0.05 LSB.
    error = measure.error_at(times, data["v(iout)"], fall + 1.5e-6, 255, 0.5e-6, 0.05)
    # Every unit shares VBP, so a residual dV moves code 255 by 255 gm/I dV LSB.
    residual = [abs(measure.value_at(times, data["v(xdut.vbp)"], when) - final_vbp) for when in (ready, fall + 1.5e-6)]
    # The sequencer holds code 0 from PD's fall up to the clock edge that raises READY, where the cells take code 255.
    held_edges = [edge for edge in measure.crossings(times, data["v(clk)"], threshold) if fall < edge < ready]
    if not held_edges:
        raise measure.MeasurementError("no clock edge between PD's fall and READY")
    held, held_at = measure.excursion(times, data["v(iout)"], fall, held_edges[-1], 0.0)
    lsb = data["v(iout)"][-1] / 255
    print(f"error_lsb = {error:.4f}")
    print(f"ready_cycles = {measure.edge_count(times, data['v(clk)'], fall, ready, threshold)}")
    print(f"ready_after_pd_ns = {(ready - fall) * 1e9:.2f}")
    print(f"vbp_residual_ready_mv = {residual[0] * 1e3:.4f}")
    print(f"vbp_residual_ready_lsb = {residual[0] * 255 * UNIT_GM_OVER_I:.4f}")
    print(f"vbp_residual_1p5us_lsb = {residual[1] * 255 * UNIT_GM_OVER_I:.4f}")
    print(f"held_excursion_lsb = {abs(held) / lsb:.4f}")
    print(f"held_excursion_mv = {held * 1e3:.4f}")
    print(f"held_excursion_after_pd_ns = {(held_at - fall) * 1e9:.1f}")


WALK = [0, 1, 2, 4, 21, 50, 81, 114, 127, 128, 146, 179, 210, 243, 252, 255]


def walk():
    """Settled error of 16 codes against the endpoint line, and each code's drive pattern against the RTL."""
    drives = [f"v(d{cell})" for cell in range(65)]
    times, data = _table("walk.dat", ["time", "v(iout)", "v(clk)", *drives])
    edges = measure.crossings(times, data["v(clk)"], _threshold())
    # Code k is taken on edge 13 + k (from 0), loaded on the next and read just before the one after.
    if len(edges) < 14 + len(WALK):
        raise measure.MeasurementError(f"the run has {len(edges)} clock edges, too few for {len(WALK)} codes")
    table = rtl_table.cell_table()
    levels, wrong = {}, []
    for index, code in enumerate(WALK):
        when = edges[14 + index] - 1e-9
        levels[code] = measure.value_at(times, data["v(iout)"], when)
        drive = [int(measure.value_at(times, data[name], when) > _threshold()) for name in drives]
        wrong += [f"code {code} cell {cell}" for cell in range(65) if drive[cell] != table[code][cell]]
    if wrong:
        raise measure.MeasurementError(f"{len(wrong)} drive pins disagree with the RTL's table, first {wrong[0]}")
    lsb = (levels[255] - levels[0]) / 255
    error = max(abs(level - levels[0] - code * lsb) for code, level in levels.items()) / lsb
    print(f"error_lsb = {error:.4f}")
    print(f"fullscale_v = {levels[255]:.5f}")
    print(f"zero_v = {levels[0]:.6f}")


def supply():
    """Full scale's sensitivity to VDDA over the sweep, against its level at the corner's own VDDA."""
    data = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / "supply.dat", ["v-sweep", "v(iout)"])
    result = measure.supply_sensitivity(data["v-sweep"], data["v(iout)"], float(os.environ["SIGNOFF_VDD"]))
    print(f"sensitivity_pct_per_v = {result['worst']:.4f}")
    print(f"endpoint_pct_per_v = {result['endpoint']:.4f}")
    print(f"steepest_step_pct_per_v = {result['local']:.4f}")
    print(f"fullscale_v = {result['fullscale']:.5f}")
    print(f"fullscale_span_mv = {(max(data['v(iout)']) - min(data['v(iout)'])) * 1e3:.3f}")


def main():
    benches = {"step": step, "wake": wake, "walk": walk, "supply": supply}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: python3 -m posvid.post {'|'.join(benches)}")
    try:
        benches[sys.argv[1]]()
    except (measure.MeasurementError, rtl_table.TableError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
