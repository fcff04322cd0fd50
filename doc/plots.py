"""LUZCS datasheet plots from the transistor-level records of bench/datasheet.toml."""

import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c8553d"}
SIZE = (8.0, 5.0)
# Rows drawn on the plots, with their limits read from the sign-off configuration
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "luzcs.toml"
STOPBAND_HZ = (20e6, 100e6)
# The distortion rows, their mode and their tone
DISTORTION_ROWS = (("thd", "", 100e3), ("thd_fast", "_fast", 200e3))
# The wake-up row's limit and band
WAKE_LIMIT_US = 40
WAKE_BAND_MV = 2
# The passband rows' limit and their lowest frequency
PASSBAND_LIMIT_DB = 0.4
PASSBAND_FROM_HZ = 10e3
# Spans of the mode plot about each FSEL edge, and of the tone's panel, in us
EDGE_SPAN_US = (-1, 5)
TONE_SPAN_US = (100, 150)
DPI = 100


class RecordError(Exception):
    pass


class Record:
    def __init__(self, path, fields, columns):
        self.path = path
        self.fields = fields
        self.columns = columns

    def figure(self, name):
        return self.fields[name]

    def column(self, name):
        return self.columns[name]


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_record(path, figures, columns, rising=None, span=None):
    """A record: "name = value" lines, a header line of column names, then rows."""
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    fields = {}
    header = None
    rows = []
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if header is None:
            match = re.fullmatch(r"(\S+) = (.*)", line)
            if match:
                fields[match.group(1)] = match.group(2).strip()
                continue
            header = line.split()
            continue
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"record {path}, line {count}: {len(words)} fields for {len(header)} columns")
        values = [number(word) for word in words]
        if None in values:
            raise RecordError(f"record {path}, line {count}: '{words[values.index(None)]}' is not a number")
        rows.append(values)

    found = {}
    for name in figures:
        if name not in fields:
            raise RecordError(f"record {path} has no {name}")
        value = number(fields[name])
        if value is None:
            raise RecordError(f"record {path}: {name} = '{fields[name]}' is not a number")
        found[name] = value
    for name, value in fields.items():
        found.setdefault(name, value)

    if columns and (header is None or len(rows) < 2):
        raise RecordError(f"record {path} holds fewer than two data rows")
    data = {}
    for name in columns:
        if name not in header:
            raise RecordError(f"record {path} has no column '{name}' (has {', '.join(header)})")
        data[name] = [row[header.index(name)] for row in rows]
    if rising is not None:
        values = data[rising]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise RecordError(f"record {path}: {rising} does not rise")
        if span is not None and (values[0] > span[0] * 1.0001 or values[-1] < span[1] * 0.9999):
            raise RecordError(f"record {path}: {rising} runs {values[0]:g} to {values[-1]:g}, "
                              f"not {span[0]:g} to {span[1]:g}")
    return Record(path, found, data)


def row_maxima(config, names):
    """max of each named [[spec]] row, from a configuration and the files it includes."""
    found = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            settings = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"configuration {path} can't be read: {error}")
        included = settings.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(config.parent.parent / name)
        for row in settings.get("spec", []):
            found[row.get("name")] = row.get("max")
    maxima = {}
    for name in names:
        if name not in found:
            raise RecordError(f"configuration {config} has no row {name}")
        if not isinstance(found[name], (int, float)):
            raise RecordError(f"row {name} of {config} has no max")
        maxima[name] = found[name]
    return maxima


def corner_records(folder, plot, figures, columns, rising, span):
    records = {}
    for corner in CORNERS:
        record = read_record(folder / f"{plot}_{corner}.dat", figures, columns, rising, span)
        if record.fields.get("corner") != corner:
            raise RecordError(f"record {record.path} is of corner '{record.fields.get('corner')}'")
        records[corner] = record
    return records


def source_note(record, more=""):
    """Where a plot's data came from, for its footer; `more` names further benches of the same run."""
    for name in ("run", "extracted", "schematic"):
        if name not in record.fields:
            raise RecordError(f"record {record.path} has no {name}")
    extracted = record.fields["extracted"].replace(" ", ", ") or "none"
    schematic = record.fields["schematic"].replace(" ", ", ") or "none"
    return (f"Transistor level, {record.fields['run']}{more}. "
            f"Extracted: {extracted}. Schematic: {schematic}.")


def finish(figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def ideal_db(frequency, f0, q):
    x = frequency / f0
    return -10 * math.log10((1 - x * x) ** 2 + (x / q) ** 2)


def ideal_phase(frequency, f0, q):
    x = frequency / f0
    return -math.degrees(math.atan2(x / q, 1 - x * x))


def pole_pair(record):
    """The low pole pair of a fit of the response from 10 kHz to 2.5 f0.

    Q from |H| at the -90 degree point takes in the lags outside the loop (the
    input pole, the buffer), so the pole pair's own Q comes from a linear
    least-squares fit of H = K / D(s) with D of fourth order, weighted by 1/|H|.
    """
    f0 = record.figure("f0_hz")
    frequency = numpy.array(record.column("frequency"))
    magnitude = numpy.array(record.column("magnitude"))
    phase = numpy.radians(numpy.array(record.column("phase")))
    inside = (frequency >= 10e3) & (frequency <= 2.5 * f0)
    if inside.sum() < 20:
        raise RecordError(f"record {record.path} has too few points below 2.5 f0 for the pole fit")
    response = magnitude[inside] * numpy.exp(1j * phase[inside])
    scale = 2 * math.pi * f0
    s = 2j * math.pi * frequency[inside] / scale
    order = 4
    matrix = numpy.column_stack([numpy.ones_like(s)] + [-response * s ** k for k in range(1, order + 1)])
    weight = 1 / numpy.abs(response)
    matrix = matrix * weight[:, None]
    target = response * weight
    solution = numpy.linalg.lstsq(numpy.vstack([matrix.real, matrix.imag]),
                                  numpy.concatenate([target.real, target.imag]), rcond=None)[0]
    denominator = numpy.concatenate([solution[1:][::-1], [1.0]])
    fitted = solution[0] / numpy.polyval(denominator, s)
    error = float(numpy.max(numpy.abs(numpy.log(fitted / response))))
    if error > 0.01:
        raise RecordError(f"record {record.path}: the pole fit misses the response by {error:.3f} in log")
    pairs = sorted((abs(root) * scale, abs(root) / (2 * abs(root.real)))
                   for root in numpy.roots(denominator) if root.imag > 1e-3 * abs(root) and root.real < 0)
    if not pairs:
        raise RecordError(f"record {record.path}: the pole fit finds no complex pair")
    omega, q = pairs[0]
    return omega / (2 * math.pi), q


def response_plot(records, path, mode, stopband_limit=None):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 2]})
    for corner, record in records.items():
        colour = COLOURS[corner]
        frequency = record.column("frequency")
        f0 = record.figure("f0_hz")
        q = record.figure("q")
        pair_frequency, pair_q = pole_pair(record)
        print(f"{path.name} {corner}: f0 {f0 / 1e3:.1f} kHz, Q {q:.4f}, "
              f"pole pair {pair_frequency / 1e3:.1f} kHz with Q {pair_q:.3f}")
        label = f"{corner}: f0 {f0 / 1e3:.1f} kHz, Q {q:.3f} (pole pair {pair_frequency / 1e3:.0f} kHz, Q {pair_q:.2f})"
        magnitude.semilogx(frequency, [20 * math.log10(value) for value in record.column("magnitude")],
                           color=colour, linewidth=1.4, label=label)
        magnitude.semilogx(frequency, [ideal_db(value, f0, q) for value in frequency],
                           color=colour, linewidth=0.9, linestyle="--")
        phase.semilogx(frequency, record.column("phase"), color=colour, linewidth=1.4)
        phase.semilogx(frequency, [ideal_phase(value, f0, q) for value in frequency],
                       color=colour, linewidth=0.9, linestyle="--")
        for axis in (magnitude, phase):
            axis.axvline(f0, color=colour, linewidth=0.7, linestyle=":")
    phase.axhline(-90, color="0.5", linewidth=0.6)

    floor = "\n".join(
        f"{corner}: largest {record.figure('stop_max_db'):.1f} dB, "
        f"{record.figure('h_50mhz_db'):.1f} dB at 50 MHz (ideal {record.figure('ideal_50mhz_db'):.0f})"
        for corner, record in records.items())
    magnitude.text(0.015, 0.04, "Stopband, 20 to 100 MHz\n" + floor, transform=magnitude.transAxes,
                   fontsize=7, va="bottom", bbox={"facecolor": "white", "edgecolor": "0.7", "alpha": 0.9})
    if stopband_limit is not None:
        magnitude.plot(STOPBAND_HZ, [stopband_limit] * 2, color="black", linewidth=1.6,
                       label=f"row stopband_db: at most {stopband_limit:g} dB from 20 to 100 MHz")
    magnitude.plot([], [], color="0.3", linewidth=0.9, linestyle="--",
                   label="ideal second order, same f0 and Q")
    magnitude.set_ylim(-100, 10)
    magnitude.set_ylabel("|H| IN to OUT (dB)")
    magnitude.legend(fontsize=7, loc="upper right")
    magnitude.set_title(f"Response at mid-code, {mode}, f0 marked (-90 degrees)", fontsize=10)
    phase.set_ylim(-600, 30)
    phase.set_yticks(range(-540, 1, 180))
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(1e3, 1e8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3, color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(records["tt"]), path)


def step_plot(records, path, mode, end_us):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        time = [value * 1e6 for value in record.column("time")]
        label = (f"{corner}: overshoot {record.figure('overshoot_pct'):.1f}%, "
                 f"1% settling {record.figure('settling_us'):.2f} us")
        axis.plot(time, record.column("out"), color=COLOURS[corner], linewidth=1.4, label=label)
    source = records["tt"]
    axis.plot([value * 1e6 for value in source.column("time")], source.column("source"), color="0.5",
              linewidth=0.9, linestyle="--", label="source, ahead of the 1 kOhm")
    axis.set_xlim(0, end_us)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title(f"Response to a 100 mV input step at mid-code, {mode}", fontsize=10)
    axis.grid(True, linewidth=0.3, color="0.85")
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(records["tt"]), path)


def wake_plot(records, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, record in records.items():
        time = [value * 1e6 for value in record.column("time")]
        label = f"{corner}: within {WAKE_BAND_MV} mV of {record.figure('out_v'):.3f} V after {record.figure('wake_us'):.2f} us"
        axis.plot(time, record.column("out"), color=COLOURS[corner], linewidth=1.4, label=label)
        axis.axvline(record.figure("wake_us"), color=COLOURS[corner], linewidth=0.7, linestyle=":")
    axis.axvline(WAKE_LIMIT_US, color="black", linewidth=1.2, label=f"row wake_us: at most {WAKE_LIMIT_US} us")
    axis.axvline(0, color="0.5", linewidth=0.8, linestyle="--", label="EN rises in 5 ns")
    axis.set_xlim(-5, 50)
    axis.set_xlabel("Time from EN rising (us)")
    axis.set_ylabel("OUT (V)")
    code = int(records["tt"].figure("code"))
    axis.set_title(f"Wake-up from a power-up with EN at VSS, code {code}, IN at 1.2 V", fontsize=10)
    axis.grid(True, linewidth=0.3, color="0.85")
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(records["tt"]), path)


def passband_plot(response, path):
    """response maps "" (FSEL at VSS) and "_fast" (FSEL at VDD) to corner records."""
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, style, name in (("", "-", "500 kHz"), ("_fast", "--", "1 MHz")):
        for corner, record in response[mode].items():
            f0 = record.figure("f0_hz")
            points = [(frequency / f0, deviation) for frequency, deviation
                      in zip(record.column("frequency"), record.column("deviation"))
                      if PASSBAND_FROM_HZ <= frequency <= f0]
            if len(points) < 20:
                raise RecordError(f"record {record.path} has too few points from 10 kHz to f0")
            largest = max(abs(deviation) for _, deviation in points)
            # The deviation column is the row's own ngspice vector, so its largest
            # point must be the figure that the run printed
            if abs(largest - record.figure("passband_dev_db")) > 0.002:
                raise RecordError(f"record {record.path}: largest deviation {largest:.4f} dB from 10 kHz to f0, "
                                  f"but passband_dev_db = {record.figure('passband_dev_db')}")
            axis.semilogx(*zip(*points), color=COLOURS[corner], linewidth=1.4, linestyle=style,
                          label=f"{corner}, {name}: f0 {f0 / 1e3:.1f} kHz, largest {largest:.3f} dB")
    for level in (-PASSBAND_LIMIT_DB, PASSBAND_LIMIT_DB):
        axis.axhline(level, color="black", linewidth=1.2)
    axis.text(0.011, PASSBAND_LIMIT_DB - 0.03, f"rows passband_dev_db and passband_dev_fast_db: "
              f"within {PASSBAND_LIMIT_DB} dB", fontsize=7, va="top")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlim(0.01, 1)
    ticks = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1)
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.set_ylim(-0.5, 0.5)
    axis.set_xlabel("f / f0 (f0 at -90 degrees IN to OUT)")
    axis.set_ylabel("|H| / |H(10 kHz)| over the ideal (dB)")
    axis.set_title("Deviation from the ideal Butterworth of the same -3 dB point, 10 kHz to f0, mid-code,\n"
                   "FSEL at VSS (solid) and VDD (dashed)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3, color="0.85")
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    note = source_note(response[""]["tt"], " response_fast")
    finish(figure, note.replace(" Extracted", "\nExtracted"), path)


def mode_plot(steady, tone, path):
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, height_ratios=[1, 1.2])
    edges = (("fall", "FSEL falls, 1 MHz to 500 kHz"), ("rise", "FSEL rises, 500 kHz to 1 MHz"))
    for column, (edge, title) in enumerate(edges):
        axis = figure.add_subplot(grid[0, column])
        for corner, record in steady.items():
            at = record.figure(f"{edge}_us")
            before = record.figure(f"before_{edge}_v")
            points = [((time * 1e6 - at), (out - before) * 1e3)
                      for time, out in zip(record.column("time"), record.column("out"))
                      if EDGE_SPAN_US[0] <= time * 1e6 - at <= EDGE_SPAN_US[1]]
            axis.plot(*zip(*points), color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}: {record.figure(f'step_{edge}_mv'):+.2f} mV")
        axis.axvline(0, color="0.5", linewidth=0.8, linestyle="--")
        axis.set_xlim(*EDGE_SPAN_US)
        axis.set_xlabel(f"Time from FSEL's edge at {at:g} us (us)")
        axis.set_ylabel("OUT less its level before (mV)" if column == 0 else "")
        axis.set_title(f"{title}, IN at {record.figure('input_v'):g} V DC", fontsize=9)
        axis.grid(True, linewidth=0.3, color="0.85")
        axis.legend(fontsize=7, loc="lower right" if edge == "rise" else "upper right")

    axis = figure.add_subplot(grid[1, :])
    for corner, record in tone.items():
        points = [(time * 1e6, out) for time, out in zip(record.column("time"), record.column("out"))
                  if TONE_SPAN_US[0] <= time * 1e6 <= TONE_SPAN_US[1]]
        island = re.sub(r"^v\(.*?([^.]+)\)$", r"\1", record.fields["island_low_tone"]).upper()
        axis.plot(*zip(*points), color=COLOURS[corner], linewidth=1.1,
                  label=f"OUT, {corner}: {record.figure('step_fall_tone_mv'):+.1f} / "
                        f"{record.figure('step_rise_tone_mv'):+.1f} mV, {island} {record.figure('island_low_tone_v'):.3f} V")
    source = tone["tt"]
    points = [(time * 1e6, value) for time, value in zip(source.column("time"), source.column("in"))
              if TONE_SPAN_US[0] <= time * 1e6 <= TONE_SPAN_US[1]]
    axis.plot(*zip(*points), color="0.5", linewidth=0.9, linestyle="--", label="IN, tt")
    for edge in ("fall", "rise"):
        axis.axvline(source.figure(f"{edge}_us"), color="0.3", linewidth=0.8, linestyle=":")
        axis.text(source.figure(f"{edge}_us") + 0.4, 1.315, f"FSEL {edge}s", fontsize=7, color="0.3")
    axis.set_xlim(*TONE_SPAN_US)
    axis.set_ylim(0.96, 1.34)
    axis.set_xlabel("Time from the start of the supply's ramp (us)")
    axis.set_ylabel("Voltage (V)")
    angles = sorted({round(source.figure("tone_phase_deg") + 360e-3 * source.figure("tone_khz")
                           * source.figure(f"{edge}_us")) % 360 for edge in ("fall", "rise")})
    where = "its crest at both edges" if angles == [90] else f"at {' and '.join(map(str, angles))} degrees at the edges"
    axis.set_title(f"IN at {source.figure('input_v'):g} V with {source.figure('tone_vpp') * 1e3:.0f} mVpp "
                   f"at {source.figure('tone_khz'):g} kHz, {where}", fontsize=9)
    axis.grid(True, linewidth=0.3, color="0.85")
    axis.legend(fontsize=6.5, loc="lower left", ncol=2, title_fontsize=6.5,
                title="OUT's largest move off its path two periods later at FSEL's fall / rise, lowest island")
    figure.suptitle("FSEL edges with the filter running, mid-code, after a wake-up with FSEL at VDD", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(steady["tt"]), path)


def distortion_plot(records, maxima, path):
    """records maps "" (FSEL at VSS) and "_fast" (FSEL at VDD) to corner records."""
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, style, marker, name in (("", "-", "o", "500 kHz"), ("_fast", "--", "s", "1 MHz")):
        for corner, record in records[mode].items():
            frequency = [value / 1e3 for value in record.column("frequency")]
            axis.plot(frequency, record.column("thd_db"), color=COLOURS[corner], linestyle=style, marker=marker,
                      markersize=4, linewidth=1.3, label=f"{corner}, {name} mode")
    for (row, mode, tone), style in zip(DISTORTION_ROWS, ("-", "--")):
        limit = maxima[row]
        name = "FSEL at VDD" if mode else "FSEL at VSS"
        axis.plot([tone / 1e3 / 1.15, tone / 1e3 * 1.15], [limit] * 2, color="black", linewidth=2.2,
                  linestyle=style, label=f"row {row}: at most {limit:g} dBc at {tone / 1e3:g} kHz, {name}")
    axis.set_xscale("log")
    ticks = sorted({value / 1e3 for mode in records for record in records[mode].values()
                    for value in record.column("frequency")})
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlabel("Frequency of the tone at IN (kHz)")
    axis.set_ylabel("THD, harmonics 2 to 9 (dBc)")
    source = records[""]["tt"]
    axis.set_title(f"THD of {source.figure('input_mvpp'):g} mVpp at IN, code {source.figure('code'):.0f}, "
                   "FSEL at VSS (solid) and VDD (dashed)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3, color="0.85")
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, source_note(source, " distortion_fast").replace(" Extracted", "\nExtracted"), path)


def loop_plot(records, path):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, record in records.items():
        colour = COLOURS[corner]
        frequency = record.column("frequency")
        margin = record.figure("pm_deg")
        crossing = record.figure("ugbw_mhz") * 1e6
        label = f"{corner}: PM {margin:.1f} deg at {crossing / 1e6:.1f} MHz"
        gain.semilogx(frequency, record.column("gain_db"), color=colour, linewidth=1.4, label=label)
        phase.semilogx(frequency, record.column("phase_deg"), color=colour, linewidth=1.4)
        phase.vlines(crossing, -180, margin - 180, color=colour, linewidth=2.2)
        gain.axvline(crossing, color=colour, linewidth=0.7, linestyle=":")
        phase.axvline(crossing, color=colour, linewidth=0.7, linestyle=":")
    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    gain.set_ylabel("Loop gain (dB)")
    gain.set_title("Output buffer loop gain in unity gain, 5 pF || 100 kOhm; bar = phase margin", fontsize=10)
    gain.legend(fontsize=8, loc="upper right")
    phase.set_ylabel("Loop phase (deg)")
    phase.set_ylim(-270, 0)
    phase.set_yticks(range(-270, 1, 45))
    phase.set_xlabel("Frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3, color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(records["tt"]), path)


def wp_plot(sweep, model, path):
    figure, axis = plt.subplots(figsize=SIZE)
    peaking_axis = axis.twinx()
    ratio = sweep.column("ratio")
    colour = COLOURS["ss_cold"]
    axis.plot(ratio, sweep.column("q"), color=colour, marker="o", markersize=4, linewidth=1.2,
              label="Q, ss_cold, RC at both OTA inputs")
    peaking_axis.plot(ratio, sweep.column("peaking_db"), color=colour, marker="s", markersize=3.5,
                      linewidth=0.9, linestyle="--", markerfacecolor="white", label="peaking, ss_cold")
    for added, x, y in zip(sweep.column("added_pf"), ratio, sweep.column("q")):
        axis.annotate(f"{added:g} pF", (x, y), textcoords="offset points", xytext=(4, 5), fontsize=6.5,
                      color="0.3")
    if model is not None:
        axis.plot(model.column("ratio"), model.column("q"), color="0.2", linewidth=1.2,
                  label="Q, model, one pole at wp in each OTA")
    axis.axvline(1, color="0.3", linewidth=0.9)
    axis.axvspan(0.5, 1, color="0.9")
    axis.text(0.97, 0.5, "unstable below the bound", rotation=90, fontsize=7, ha="right", va="center",
              transform=axis.get_xaxis_transform())
    axis.set_xscale("log")
    axis.set_xlim(0.5, 100)
    axis.invert_xaxis()
    axis.set_xlabel("wp / Routh-Hurwitz bound 2 gm1/C1 - gm2/(2 C2)")
    axis.set_ylabel("Q, |H| at -90 degrees over |H| at 10 kHz")
    peaking_axis.set_ylabel("Peaking over |H| at 10 kHz (dB)")
    axis.set_title(f"OTA pole wp against its Routh-Hurwitz bound at ss_cold, with an RC "
                   f"({float(sweep.fields['input_ohm']) / 1e6:g} MOhm, C as labelled) at both inputs of both OTAs\n"
                   f"The sweep ended when {sweep.fields['end']}.",
                   fontsize=8.5)
    axis.grid(True, which="both", linewidth=0.3, color="0.85")
    lines = axis.get_legend_handles_labels()
    more = peaking_axis.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(sweep), path)


def model_note(record):
    """Footer of a plot with transistor points and model lines from one run."""
    return source_note(record) + " Lines: model."


def law_plot(transistors, model, path):
    """transistors and model map "" (FSEL at VSS) and "_fast" (FSEL at VDD) to corner records."""
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, style, marker in (("", "-", "o"), ("_fast", "--", "s")):
        name = "1 MHz" if mode else "500 kHz"
        for corner in CORNERS:
            colour = COLOURS[corner]
            axis.plot(model[mode][corner].column("code"), model[mode][corner].column("f0_khz"), color=colour,
                      linewidth=1.2, linestyle=style, label=f"{corner}, {name}, model")
            axis.plot(transistors[mode][corner].column("code"), transistors[mode][corner].column("f0_khz"),
                      color=colour, marker=marker, linestyle="none", markersize=5,
                      label=f"{corner}, {name}, transistors")
    axis.axhspan(485, 515, color="0.9", zorder=0)
    axis.axhline(500, color="0.5", linewidth=0.7)
    axis.text(1, 517, "trim target 500 kHz, 485 to 515 after trim", fontsize=7, color="0.35")
    axis.axhspan(985, 1015, color="0.9", zorder=0)
    axis.text(1, 1017, "1 MHz mode with the trimmed code, 985 to 1015", fontsize=7, color="0.35")
    axis.set_xlim(0, 63)
    axis.set_xticks(range(0, 64, 8))
    axis.set_xlabel("Trim code TRIM[5:0]")
    axis.set_ylabel("f0, -90 degrees IN to OUT (kHz)")
    axis.set_title("f0 against trim code at the three corners, FSEL at VSS (solid) and VDD (dashed)",
                   fontsize=9)
    axis.grid(True, linewidth=0.3, color="0.85")
    axis.legend(fontsize=6.5, loc="upper left", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, model_note(transistors[""]["tt"]), path)


def drift_plot(transistors, model, path):
    figure, axis = plt.subplots(figsize=SIZE)
    supplies = sorted(set(transistors.column("vdd")))
    colours = {supplies[0]: COLOURS["ss_cold"], supplies[-1]: COLOURS["ff_hot"]}
    for vdd in supplies:
        points = [(t, f) for v, t, f in zip(transistors.column("vdd"), transistors.column("temperature"),
                                             transistors.column("f0_khz")) if v == vdd]
        line = [(t, f) for v, t, f in zip(model.column("vdd"), model.column("temperature"),
                                           model.column("f0_khz")) if v == vdd]
        if len(points) < 2 or len(line) < 2:
            raise RecordError(f"records hold fewer than two points at {vdd} V")
        axis.plot(*zip(*line), color=colours[vdd], linewidth=1.2, label=f"{vdd:g} V, model")
        axis.plot(*zip(*points), color=colours[vdd], marker="o", linestyle="none", markersize=5,
                  label=f"{vdd:g} V, transistors")
    axis.axhspan(450, 550, color="0.93", zorder=0)
    axis.axhline(500, color="0.5", linewidth=0.7)
    axis.set_ylim(440, 560)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("f0, -90 degrees IN to OUT (kHz)")
    axis.set_title(f"f0 against temperature at {transistors.fields['process']}, code "
                   f"{transistors.figure('code'):.0f} (trimmed at 27 C, 1.8 V) held; band 450 to 550 kHz",
                   fontsize=9)
    axis.grid(True, linewidth=0.3, color="0.85")
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, model_note(transistors), path)


def ripple_plot(transistors, model, figures, path):
    figure, (window, zoom) = plt.subplots(2, 1, figsize=SIZE, gridspec_kw={"height_ratios": [3, 2]})
    micro = 1e6
    window.plot([t * micro for t in model.column("time")], model.column("in"), color="0.75", linewidth=0.6,
                label="IN, 2 MHz triangle of 200 mVpp, average 1.15 V stepping to 1.25 V")
    window.plot([t * micro for t in transistors.column("time")], transistors.column("out"),
                color=COLOURS["tt"], linewidth=1.0, label="OUT, transistors")
    window.plot([t * micro for t in model.column("time")], model.column("out"), color="0.1", linewidth=0.8,
                linestyle="--", label="OUT, model")
    window.set_xlim(0, 30)
    window.set_ylabel("Voltage (V)")
    window.set_xlabel("Time (us)")
    window.legend(fontsize=7, loc="upper left")
    window.set_title("Buck current-sense ripple at tt, mid-code", fontsize=9)

    for record, colour, style, label in ((transistors, COLOURS["tt"], "-", "transistors"),
                                         (model, "0.1", "--", "model")):
        times = [t for t in record.column("time") if 28e-6 <= t <= 30e-6]
        values = [v for t, v in zip(record.column("time"), record.column("out")) if 28e-6 <= t <= 30e-6]
        zoom.plot([t * micro for t in times], [v * 1e3 - 1250 for v in values], color=colour,
                  linestyle=style, linewidth=1.0, label=label)
    zoom.set_xlim(28, 30)
    zoom.set_xlabel("Time (us)")
    zoom.set_ylabel("OUT - 1.25 V (mV)")
    lines = []
    for corner in CORNERS:
        record = figures[corner]
        lines.append(f"{corner}: transistors {record.figure('ripple_end_mvpp'):.2f} mVpp, "
                     f"model {record.figure('model_ripple_end_mvpp'):.2f} mVpp; model 2 ms run "
                     f"{record.figure('long_attenuation_end_db'):.1f} dB, average error "
                     f"{record.figure('long_average_error_end_mv'):+.2f} mV, 1% settling "
                     f"{record.figure('long_settling_us'):.2f} us")
    zoom.text(0.01, 0.03, "\n".join(lines), transform=zoom.transAxes, fontsize=6.3, va="bottom",
              bbox={"facecolor": "white", "edgecolor": "0.7", "alpha": 0.9})
    zoom.legend(fontsize=7, loc="upper right")
    for axis in (window, zoom):
        axis.grid(True, linewidth=0.3, color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, source_note(figures["tt"]) + " Dashed: model.", path)


def main(arguments):
    if len(arguments) != 3:
        raise RecordError("usage: plots.py RECORDS_FOLDER RIPPLE_FOLDER OUTPUT_FOLDER")
    folder, ripple, output = Path(arguments[0]), Path(arguments[1]), Path(arguments[2])
    if not output.is_dir():
        raise RecordError(f"output folder {output} does not exist")

    response = {}
    step = {}
    for plot, end in (("", 12e-6), ("_fast", 8e-6)):
        response[plot] = corner_records(folder, "response" + plot,
                                        ["f0_hz", "q", "h_50mhz_db", "ideal_50mhz_db", "stop_max_db",
                                         "passband_dev_db"],
                                        ["frequency", "magnitude", "phase", "deviation"], "frequency", (1e3, 1e8))
        for record in response[plot].values():
            if min(record.column("magnitude")) <= 0:
                raise RecordError(f"record {record.path}: a magnitude is not positive")
        step[plot] = corner_records(folder, "step" + plot, ["overshoot_pct", "settling_us"],
                                    ["time", "out", "source"], "time", (0, end))
    loop = corner_records(folder, "loop", ["pm_deg", "ugbw_mhz"], ["frequency", "gain_db", "phase_deg"],
                          "frequency", (10, 1e9))
    sweep = read_record(folder / "wp_sweep_ss_cold.dat", [],
                        ["added_pf", "ratio", "q", "peaking_db"], "added_pf")
    for name in ("input_ohm", "end"):
        if not sweep.fields.get(name):
            raise RecordError(f"record {sweep.path} has no {name}")
    model_path = folder / "wp_model_ss_cold.dat"
    model = read_record(model_path, [], ["ratio", "q"]) if model_path.exists() else None

    edges = ["input_v", "fall_us", "rise_us"]
    steady = corner_records(folder, "mode", edges + [f"{name}_{edge}_{unit}" for edge in ("fall", "rise")
                                                  for name, unit in (("before", "v"), ("step", "mv"))],
                          ["time", "out"], "time", (0, 170e-6))
    tone = corner_records(folder, "mode_tone", edges + ["tone_vpp", "tone_khz", "tone_phase_deg", "island_low_tone_v",
                                                        "step_fall_tone_mv", "step_rise_tone_mv"],
                               ["time", "out", "in"], "time", (0, 170e-6))
    for record in tone.values():
        if not record.fields.get("island_low_tone"):
            raise RecordError(f"record {record.path} has no island_low_tone")
    wake = corner_records(folder, "wake", ["code", "wake_us", "out_v"], ["time", "out"], "time", (-5e-6, 50e-6))
    distortion = {}
    for mode in ("", "_fast"):
        distortion[mode] = corner_records(folder, "distortion" + mode, ["fsel", "code", "input_mvpp"],
                                          ["frequency", "thd_db", "out_mvpp"], "frequency", None)
        for record in distortion[mode].values():
            if record.figure("fsel") != (1 if mode else 0):
                raise RecordError(f"record {record.path} has FSEL at {record.figure('fsel'):g}")
    maxima = row_maxima(CONFIG, ["stopband_db"] + [row for row, _, _ in DISTORTION_ROWS])
    law_transistors = {}
    law_model = {}
    for mode in ("", "_fast"):
        law_transistors[mode] = corner_records(folder, "law_transistors" + mode, [], ["code", "f0_khz"], "code",
                                               (0, 63))
        law_model[mode] = corner_records(folder, "law_model" + mode, [], ["code", "f0_khz"], "code", (0, 63))
    drift_transistors = read_record(folder / "drift_transistors_tt.dat", ["code"],
                                    ["vdd", "temperature", "f0_khz"])
    drift_model = read_record(folder / "drift_model_tt.dat", ["code"], ["vdd", "temperature", "f0_khz"])

    ripple_figures = {}
    for corner in CORNERS:
        ripple_figures[corner] = read_record(
            ripple / f"figures_{corner}.dat",
            ["ripple_end_mvpp", "model_ripple_end_mvpp", "long_attenuation_end_db", "long_average_error_end_mv",
             "long_settling_us"], [])
    ripple_transistors = read_record(ripple / "transistors_tt_with_ripple.dat", [], ["time", "out"], "time",
                                     (0, 30e-6))
    ripple_model = read_record(ripple / "model_tt_with_ripple.dat", [], ["time", "in", "out"], "time", (0, 30e-6))

    response_plot(response[""], output / "response.png", "FSEL at VSS (500 kHz)", maxima["stopband_db"])
    response_plot(response["_fast"], output / "response_fast.png", "FSEL at VDD (1 MHz)")
    distortion_plot(distortion, maxima, output / "thd.png")
    ripple_plot(ripple_transistors, ripple_model, ripple_figures, output / "ripple.png")
    law_plot(law_transistors, law_model, output / "law.png")
    drift_plot(drift_transistors, drift_model, output / "drift.png")
    step_plot(step[""], output / "step.png", "FSEL at VSS (500 kHz)", 12)
    step_plot(step["_fast"], output / "step_fast.png", "FSEL at VDD (1 MHz)", 8)
    wake_plot(wake, output / "wake.png")
    mode_plot(steady, tone, output / "mode.png")
    passband_plot(response, output / "passband.png")
    wp_plot(sweep, model, output / "wp_bound.png")
    loop_plot(loop, output / "loop.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
