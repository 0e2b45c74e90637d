"""Figures of the whole-circuit transient benches, from the tables that their decks write.

Run by signoff after each deck, from the project's root: python3 -m posvid.post BENCH [VARIANT].
"""

import os
import sys
from pathlib import Path

from . import measure, rtl_table, variant as variants, waveform

PERIOD = 100e-9
HOLD = 0.5e-6
# Unit source gm/I at tt, from the array's block run, for the VBP residual in LSB
UNIT_GM_OVER_I = 7.0


def _table(name, wanted):
    data = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / name, wanted)
    return data["time"], data


def _threshold():
    return float(os.environ["SIGNOFF_VDDD"]) / 2


def step(variant):
    """Settling and glitch of the major carry and back, from the edges that load the second latch."""
    cell = variant.carry_cell
    gates = f"v(xdut.xsw{cell}.ga)", f"v(xdut.xsw{cell}.gb)"
    probes = ["v(iout)", "v(clk)", *gates, f"v(xdut.xarray.n{cell})", f"v(xdut.cs{cell})"]
    times, data = _table("step.dat", ["time", *probes])
    iout = data["v(iout)"]
    edges = measure.crossings(times, data["v(clk)"], _threshold())
    # Edge 18 (from 0) loads the carry's upper code, edge 23 its lower again; each is held 0.5 us.
    if len(edges) < 24:
        raise measure.MeasurementError(f"the run has {len(edges)} clock edges, fewer than 24")
    up, down = edges[18], edges[23]
    end = down + HOLD
    high = measure.value_at(times, iout, down)
    low = measure.value_at(times, iout, end)
    lsb = high / variant.carry[1]
    settle = [measure.settle_time(times, iout, start, stop, final, 0.5 * lsb)
              for start, stop, final in ((up, down, high), (down, end, low))]
    glitch = [measure.glitch_area(times, iout, start, stop, low, high) for start, stop in ((up, down), (down, end))]
    cross = [measure.crossing_level(times, data[gates[0]], data[gates[1]], start, start + 40e-9) for start in (up, down)]
    # The drive pins change a few ns after the clock edge, so 1 ns before it the cell still holds its old code.
    off = [measure.off_level(times, data[gates[0]], data[gates[1]], start - 1e-9) for start in (up, down)]
    window = [(time >= up and time <= up + 40e-9) or (time >= down and time <= down + 40e-9) for time in times]
    cascode = [source - drain for source, drain, inside in zip(data[probes[4]], data[probes[5]], window) if inside]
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


def wake(variant):
    """Full-scale error 1.5 us after PD falls, READY's edge count, VBP's residual and IOUT's excursion while held at zero."""
    top = variant.top
    probes = ["v(iout)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.vbp)"]
    times, data = _table("wake.dat", ["time", *probes])
    threshold = _threshold()
    fall = measure.first_crossing(times, data["v(pd)"], threshold, rising=False)
    ready = measure.first_crossing(times, data["v(ready)"], threshold, after=fall)
    final_vbp = data["v(xdut.vbp)"][-1]
    # The run's last 0.5 us stand for the final value, and must hold within 0.05 LSB.
    error = measure.error_at(times, data["v(iout)"], fall + 1.5e-6, top, 0.5e-6, 0.05)
    # Every unit shares VBP, so a residual dV moves full scale by top gm/I dV LSB.
    residual = [abs(measure.value_at(times, data["v(xdut.vbp)"], when) - final_vbp) for when in (ready, fall + 1.5e-6)]
    # The sequencer holds code 0 from PD's fall up to the clock edge that raises READY, where the cells take full scale.
    held_edges = [edge for edge in measure.crossings(times, data["v(clk)"], threshold) if fall < edge < ready]
    if not held_edges:
        raise measure.MeasurementError("no clock edge between PD's fall and READY")
    held, held_at = measure.excursion(times, data["v(iout)"], fall, held_edges[-1], 0.0)
    lsb = data["v(iout)"][-1] / top
    print(f"error_lsb = {error:.4f}")
    print(f"ready_cycles = {measure.edge_count(times, data['v(clk)'], fall, ready, threshold)}")
    print(f"ready_after_pd_ns = {(ready - fall) * 1e9:.2f}")
    print(f"vbp_residual_ready_mv = {residual[0] * 1e3:.4f}")
    print(f"vbp_residual_ready_lsb = {residual[0] * top * UNIT_GM_OVER_I:.4f}")
    print(f"vbp_residual_1p5us_lsb = {residual[1] * top * UNIT_GM_OVER_I:.4f}")
    print(f"held_excursion_lsb = {abs(held) / lsb:.4f}")
    print(f"held_excursion_mv = {held * 1e3:.4f}")
    print(f"held_excursion_after_pd_ns = {(held_at - fall) * 1e9:.1f}")


def walk(variant):
    """Settled error of the walk's codes against the endpoint line, and each code's drive pattern against the RTL."""
    codes = variant.walk
    drives = [f"v(d{cell})" for cell in range(variant.drives)]
    times, data = _table("walk.dat", ["time", "v(iout)", "v(clk)", *drives])
    edges = measure.crossings(times, data["v(clk)"], _threshold())
    # Code k is taken on edge 13 + k (from 0), loaded on the next and read just before the one after.
    if len(edges) < 14 + len(codes):
        raise measure.MeasurementError(f"the run has {len(edges)} clock edges, too few for {len(codes)} codes")
    table = rtl_table.cell_table(variant=variant.name)
    levels, wrong = {}, []
    for index, code in enumerate(codes):
        when = edges[14 + index] - 1e-9
        levels[code] = measure.value_at(times, data["v(iout)"], when)
        drive = [int(measure.value_at(times, data[name], when) > _threshold()) for name in drives]
        wrong += [f"code {code} cell {cell}" for cell in range(variant.drives) if drive[cell] != table[code][cell]]
    if wrong:
        raise measure.MeasurementError(f"{len(wrong)} drive pins disagree with the RTL's table, first {wrong[0]}")
    top = variant.top
    lsb = (levels[top] - levels[0]) / top
    error = max(abs(level - levels[0] - code * lsb) for code, level in levels.items()) / lsb
    print(f"error_lsb = {error:.4f}")
    print(f"fullscale_v = {levels[top]:.5f}")
    print(f"zero_v = {levels[0]:.6f}")


def supply(variant):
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
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in benches or sys.argv[2:3] and sys.argv[2] not in variants.VARIANTS:
        sys.exit(f"usage: python3 -m posvid.post {'|'.join(benches)} [{'|'.join(variants.VARIANTS)}]")
    chosen = variants.named(sys.argv[2] if len(sys.argv) == 3 else "posvid")
    try:
        benches[sys.argv[1]](chosen)
    except (measure.MeasurementError, rtl_table.TableError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
