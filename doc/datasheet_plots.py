"""Generates the datasheet's plots (doc/datasheet_*.png) from the runs of make datasheet-plots."""

import glob
import math
import os
import re
import sys

GENERATOR = "doc/datasheet_plots.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_low_rc_cold"]
RESPONSES = [
    ("lowpass", "lp", "Low-pass"),
    ("bandpass", "bp", "Band-pass (inverting)"),
    ("highpass", "hp", "High-pass"),
    ("bandreject", "br", "Band-reject"),
    ("allpass", "ap", "All-pass"),
]
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")


class RunError(Exception):
    pass


# READING RUNS
def figures(log_path):
    """Every "name = number" line of a run's log, the last value of each name."""
    if not os.path.isfile(log_path):
        raise RunError(f"{log_path}: no such log")
    found = {}
    with open(log_path) as log:
        for line in log:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def figure(found, name, source):
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise RunError(f"{source}: no figure {name}")
    return value


def columns(path, names=None):
    """The columns of a wrdata file with vector names on its first line."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such data file")
    with open(path) as data:
        header = data.readline().split()
        rows = []
        for number, line in enumerate(data, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RunError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RunError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two rows")
    table = {name: [row[i] for row in rows] for i, name in enumerate(header)}
    for name in names or []:
        if name not in table:
            raise RunError(f"{path}: no column {name}")
    return table


def code_sweep(path):
    """Code and f0 pairs of the code bench; all 64 codes, in order, must be there."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such sweep")
    codes, f0 = [], []
    with open(path) as sweep:
        for number, line in enumerate(sweep, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise RunError(f"{path}:{number}: expected a code and f0")
            try:
                codes.append(int(fields[0]))
                f0.append(float(fields[1]))
            except ValueError:
                raise RunError(f"{path}:{number}: not a number")
    if codes != list(range(64)):
        raise RunError(f"{path}: codes are not 0 to 63 in order")
    return codes, f0


def single_run(folder):
    runs = sorted(glob.glob(os.path.join(folder, "*", "run.log")))
    if len(runs) != 1:
        raise RunError(f"{folder}: expected one run, found {len(runs)}")
    return os.path.dirname(runs[0])


# EQUATION (6)
def equation6(tie, frequency, f0, q):
    """vout over the tie's input for the ideal biquad, written with w0 and Q."""
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    lowpass = 1
    bandpass = -s / (w0 * q)
    highpass = (s / w0) ** 2
    numerator = {
        "lowpass": lowpass,
        "bandpass": bandpass,
        "highpass": highpass,
        "bandreject": highpass + lowpass,
        "allpass": highpass + bandpass + lowpass,
    }[tie]
    return numerator / ((s / w0) ** 2 + s / (w0 * q) + 1)


def continuous_phase_deg(values, start_deg):
    """Unwrapped phase in degrees, shifted by whole turns to start near start_deg."""
    phases = []
    previous = None
    for value in values:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    shift = 360 * round((start_deg - phases[0]) / 360)
    return [phase + shift for phase in phases]


# PLOTS
def plain_ticks(axis):
    from matplotlib import ticker
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, position: f"{value:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


def save(figure_object, path, source):
    figure_object.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Source": source})
    print(f"wrote {path}")


def plot_responses(pyplot, run, doc):
    found = figures(os.path.join(run, "run.log"))
    code = int(figure(found, "code_held", run))
    magnitude_figure, magnitude = pyplot.subplots(figsize=(6, 3.5))
    phase_figure, phase = pyplot.subplots(figsize=(6, 3.5))
    for number, (tie, prefix, title) in enumerate(RESPONSES):
        colour = f"C{number}"
        data = columns(os.path.join(run, f"datasheet_{tie}.txt"), ["frequency", "gain_db", "phase_deg"])
        f0 = figure(found, f"{prefix}_f0_mhz", run) * 1e6
        q = figure(found, f"{prefix}_q", run)
        ideal = [equation6(tie, f, f0, q) for f in data["frequency"]]
        mhz = [f / 1e6 for f in data["frequency"]]
        label = f"{title}, f0 {f0/1e6:.2f} MHz, Q {q:.2f}"
        magnitude.semilogx(mhz, data["gain_db"], color=colour, label=label)
        magnitude.semilogx(mhz, [20 * math.log10(max(abs(h), 1e-12)) for h in ideal], color=colour, linestyle=":")
        phase.semilogx(mhz, data["phase_deg"], color=colour, label=label)
        phase.semilogx(mhz, continuous_phase_deg(ideal, data["phase_deg"][0]), color=colour, linestyle=":")

    magnitude.set_ylabel("Gain (dB)")
    magnitude.set_ylim(-60, 6)
    phase.set_ylabel("Phase (deg)")
    phase.set_yticks(range(-360, 361, 90))
    source = f"signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code={code}"
    for figure_object, axes, name in [(magnitude_figure, magnitude, "magnitude"), (phase_figure, phase, "phase")]:
        axes.set_xlabel("Frequency (MHz)")
        axes.set_xlim(0.5, 300)
        plain_ticks(axes.xaxis)
        axes.grid(True, which="both", alpha=0.3)
        axes.set_title(f"Extracted core at code {code} and tt, Eq. (6) dotted at the measured f0 and Q", fontsize=8)
        axes.legend(fontsize=6, loc="lower center" if name == "magnitude" else "lower left")
        figure_object.tight_layout()
        save(figure_object, os.path.join(doc, f"datasheet_responses_{name}.png"), source)
        pyplot.close(figure_object)


def plot_noise(pyplot, run, doc):
    found = figures(os.path.join(run, "run.log"))
    total = figure(found, "noise_uv", run)
    code = int(figure(found, "code_held", run))
    data = columns(os.path.join(run, "datasheet_noise.txt"), ["frequency", "density_nv"])
    figure_object, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.loglog([f / 1e6 for f in data["frequency"]], data["density_nv"], color="C0")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_yticks([1, 2, 5, 10, 20, 50, 100])
    axes.set_ylim(min(data["density_nv"]) / 1.2, max(data["density_nv"]) * 1.2)
    plain_ticks(axes.xaxis)
    plain_ticks(axes.yaxis)
    axes.set_title(f"Low-pass output noise, extracted core at code {code} and tt, "
                   f"{total:.0f} uV rms from 10 kHz to 100 MHz", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure_object.tight_layout()
    save(figure_object, os.path.join(doc, "datasheet_noise.png"),
         f"signoff sim signoff/datasheet/lowbiq.toml datasheet_responses --corner tt --at code={code}")
    pyplot.close(figure_object)


def plot_codes(pyplot, folder, doc):
    figure_object, axes = pyplot.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        codes, f0 = code_sweep(os.path.join(folder, corner, "datasheet_codes.txt"))
        axes.plot(codes, [f / 1e6 for f in f0], label=corner, linewidth=1.2)
    axes.axhspan(19, 21, color="0.85", zorder=0, label="19 to 21 MHz")
    axes.axhline(16, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(24, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 63)
    axes.set_xlabel("Code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("f0 at the 90 degree low-pass lag, extracted core, 16 and 24 MHz dashed", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure_object.tight_layout()
    save(figure_object, os.path.join(doc, "datasheet_codes.png"),
         "signoff sim signoff/datasheet/lowbiq.toml datasheet_codes --corner " + ",".join(CORNERS))
    pyplot.close(figure_object)


def plot_calibration(pyplot, run, doc):
    found = figures(os.path.join(run, "run.log"))
    release = figure(found, "release_at", run)
    done = figure(found, "done_at", run)
    code = int(figure(found, "code_found", run))
    names = ["time", "v(vin2)", "v(out)", "v(vcm)", "v(cmp_en)", "v(xdut.xcore.vc)", "v(xdut.vdac)"]
    data = columns(os.path.join(run, "whole_calibration.txt"), names)
    time_us = [t * 1e6 for t in data["time"]]
    half = max(data["v(cmp_en)"]) / 2
    figure_object, (signal, gate) = pyplot.subplots(2, 1, figsize=(6, 3.5), sharex=True)
    signal.plot(time_us, [1e3 * (v - c) for v, c in zip(data["v(vin2)"], data["v(vcm)"])],
                color="0.6", linewidth=0.5, label="vin2 - vcm")
    signal.plot(time_us, [1e3 * (v - c) for v, c in zip(data["v(out)"], data["v(vcm)"])],
                color="C0", linewidth=0.5, label="out - vcm")
    enabled = [1 if v > half else 0 for v in data["v(cmp_en)"]]
    signal.fill_between(time_us, -150, 150, where=[e == 1 for e in enabled], color="C3", alpha=0.25,
                        linewidth=0, label="cmp_en")
    signal.set_ylim(-150, 150)
    signal.set_ylabel("mV")
    signal.legend(fontsize=6, loc="upper right", ncol=3)
    gate.plot(time_us, data["v(xdut.vdac)"], color="C1", linewidth=0.8, label="DAC output")
    gate.plot(time_us, data["v(xdut.xcore.vc)"], color="C2", linewidth=0.8, label="vc")
    gate.set_ylabel("V")
    gate.set_xlabel("Time (us)")
    gate.legend(fontsize=6, loc="lower right")
    for axes in (signal, gate):
        axes.axvline(release * 1e6, color="k", linewidth=0.6, linestyle="--")
        axes.axvline(done * 1e6, color="k", linewidth=0.6, linestyle="--")
        axes.grid(True, alpha=0.3)
    signal.set_title(f"Extracted core at tt, dashed at reset release ({release*1e9:.2f} ns) "
                     f"and cal_done ({done*1e6:.2f} us), code {code}", fontsize=8)
    figure_object.tight_layout()
    save(figure_object, os.path.join(doc, "datasheet_calibration.png"),
         "signoff sim signoff/lowbiq.toml whole --corner tt --samples 0")
    pyplot.close(figure_object)


def main(arguments):
    if len(arguments) != 2:
        print("usage: datasheet_plots.py BUILD_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    build, doc = arguments

    # matplotlib only here, so that the readers above can be tested without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        plot_calibration(pyplot, os.path.join(build, "whole", "spec", "whole", "tt"), doc)
        responses = single_run(os.path.join(build, "at_code", "spec", "datasheet_responses"))
        plot_responses(pyplot, responses, doc)
        plot_noise(pyplot, responses, doc)
        plot_codes(pyplot, os.path.join(build, "codes", "spec", "datasheet_codes"), doc)
    except RunError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
