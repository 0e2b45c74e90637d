#!/usr/bin/env python3
"""Writes the datasheet's plots in doc/plots/ from the run folders of a signoff run.

Usage: python3 tools/plot_datasheet.py [RUN_FOLDER], by default build/signoff/posvid.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy  # noqa: E402

from posvid import measure, spectrum, waveform  # noqa: E402
from posvid.linearity import whole_steps  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
STYLE = {"figure.figsize": (7, 4.2), "figure.dpi": 100, "axes.grid": True, "grid.alpha": 0.3, "font.size": 9}


def runs(bench, corner):
    folders = sorted((RUN / "spec" / bench).glob(f"{corner}_*sample_*"))
    if not folders:
        sys.exit(f"no {bench} runs at {corner} under {RUN / 'spec' / bench}")
    return folders


def save(figure, name):
    path = PLOTS / name
    figure.savefig(path, metadata={"Software": "tools/plot_datasheet.py"})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# INL and DNL against code

def linearity():
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for corner, colour in CORNERS.items():
        for number, folder in enumerate(runs("linearity", corner)):
            data = whole_steps(waveform.read_table(folder / "linearity.dat", ["v-sweep", "v(iout)"]))
            levels = measure.transfer(zip((round(code) for code in data["v-sweep"]), data["v(iout)"]))
            result = measure.linearity(levels)
            label = corner if number == 0 else None
            top.plot(range(256), result["inl"], color=colour, linewidth=0.7, label=label)
            bottom.step(range(1, 256), result["dnl"], color=colour, linewidth=0.7, where="mid")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("Code")
    bottom.set_xlim(0, 255)
    top.legend(loc="upper right", ncol=3)
    top.set_title("Static linearity, extracted core, every corner and mismatch sample")
    save(figure, "linearity.png")


# Major-carry step

def carry_step():
    figure, (up, down) = plt.subplots(1, 2, sharey=True)
    for corner, colour in CORNERS.items():
        folder = runs("step", corner)[0]
        data = waveform.read_table(folder / "step.dat", ["time", "v(iout)", "v(clk)"])
        times, iout = data["time"], data["v(iout)"]
        edges = measure.crossings(times, data["v(clk)"], max(data["v(clk)"]) / 2)
        rise, fall = edges[18], edges[23]
        high = measure.value_at(times, iout, fall)
        low = measure.value_at(times, iout, fall + 0.5e-6)
        lsb = high / 128
        for axis, edge in ((up, rise), (down, fall)):
            window = [(time - edge) * 1e9 for time in times if edge - 10e-9 <= time <= edge + 60e-9]
            values = [(value - low) / lsb for time, value in zip(times, iout) if edge - 10e-9 <= time <= edge + 60e-9]
            axis.plot(window, values, color=colour, linewidth=0.9, label=corner)
    for axis, title in ((up, "127 to 128"), (down, "128 to 127")):
        axis.set_title(title)
        axis.set_xlabel("Time from the clock edge (ns)")
        axis.axhspan(-0.5, 0.5, color="grey", alpha=0.12)
        axis.axhspan(0.5, 1.5, color="grey", alpha=0.12)
    up.set_ylabel("IOUT above code 127 (LSB)")
    up.legend(loc="lower right")
    figure.suptitle("Major-carry step, extracted core, sample 1 (grey: the 0.5 LSB bands)")
    save(figure, "carry_step.png")


# Wake from power-down

def wake():
    figure, (whole, held) = plt.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    for corner, colour in CORNERS.items():
        folder = runs("wake", corner)[0]
        data = waveform.read_table(folder / "wake.dat", ["time", "v(iout)", "v(pd)", "v(ready)"])
        times = data["time"]
        fall = measure.first_crossing(times, data["v(pd)"], max(data["v(pd)"]) / 2, rising=False)
        ready = measure.first_crossing(times, data["v(ready)"], max(data["v(ready)"]) / 2, after=fall)
        lsb = data["v(iout)"][-1] / 255
        after = [(time - fall) * 1e6 for time in times]
        iout = [value / lsb for value in data["v(iout)"]]
        whole.plot(after, iout, color=colour, linewidth=0.9, label=corner)
        whole.axvline((ready - fall) * 1e6, color=colour, linestyle=":", linewidth=0.8)
        held.plot(after, iout, color=colour, linewidth=0.9)
    whole.axvline(1.5, color="black", linestyle="--", linewidth=0.8)
    whole.set_xlim(-0.1, 2.0)
    whole.set_xlabel("Time from PD falling (us)")
    whole.set_ylabel("IOUT (LSB of the run)")
    whole.legend(loc="center right")
    held.set_xlim(0.0, 1.1)
    held.set_ylim(-0.5, 1)
    held.set_xlabel("Time from PD falling (us)")
    held.set_title("Held at zero", fontsize=9)
    figure.suptitle("Wake with code 255 held, extracted core, sample 1 (dotted: READY, dashed: 1.5 us)")
    save(figure, "wake.png")


# Spectrum of the model's tone record

def tone_spectrum():
    folder = RUN / "spec" / "spectrum" / "tt"
    record = spectrum.read_record((folder / "model" / "posvid_spectrum.log").read_text())
    dbc, _ = spectrum.sfdr(record, spectrum.CYCLES)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(record)) / record.size
    amplitude[0] = 0
    level = 20 * numpy.log10(numpy.maximum(amplitude, 1e-300) / amplitude[spectrum.CYCLES])
    frequency = numpy.arange(level.size) * spectrum.RATE / record.size / 1e6
    figure, axis = plt.subplots()
    axis.plot(frequency[1:], level[1:], color="tab:blue", linewidth=0.7)
    axis.axhline(-dbc, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlim(0, spectrum.RATE / 2e6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_title(f"Model, {spectrum.CYCLES * spectrum.RATE / record.size / 1e3:.1f} kHz tone at 10 MS/s, "
                   f"{record.size} points, tt: SFDR {dbc:.1f} dBc")
    save(figure, "spectrum.png")


def main():
    global RUN
    RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "posvid"
    PLOTS.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update(STYLE)
    linearity()
    carry_step()
    wake()
    tone_spectrum()


if __name__ == "__main__":
    main()
