#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import statistics
import sys

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
LOOPS = {"fvf": "clamp loop (fvf)", "boost": "boost loop"}
READ_POINTS = {"intact": 500.0, "blown": 5000.0}
POINT = re.compile(r"^(tt|ss|ff|sf|fs)(?:_temp_(-?[0-9.]+))?(?:_vdd_([0-9.]+))?(?:_sample_([0-9]+))?$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^(fvf|boost)_([0-9]+)_([12])_tv\.data$")


class RunError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"garbled value {text!r} in {where}")
    if not math.isfinite(value):
        raise RunError(f"value {text!r} in {where} is not finite")
    return value


def point(folder):
    match = POINT.match(folder.name)
    if not match:
        raise RunError(f"{folder} is not named as a corner")
    process, temp, vdd, sample = match.groups()
    return {
        "process": process,
        "temp": None if temp is None else number(temp, folder),
        "vdd": None if vdd is None else number(vdd, folder),
        "sample": None if sample is None else int(sample),
    }


def point_name(where):
    words = [where["process"]]
    if where["vdd"] is not None:
        words.append(f"{where['vdd']:.2f} V")
    if where["temp"] is not None:
        words.append(f"{where['temp']:g} C")
    return ", ".join(words)


def corner_folders(run, bench):
    folder = pathlib.Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"no {bench} bench in {run} (missing {folder})")
    folders = sorted(path for path in folder.iterdir() if path.is_dir())
    if not folders:
        raise RunError(f"the {bench} bench in {run} has no corner folders")
    return folders


def figures(path):
    if not path.is_file():
        raise RunError(f"missing {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def figure(path, name, found=None):
    found = figures(path) if found is None else found
    if name not in found:
        raise RunError(f"{path} prints no {name}")
    values = [number(text, path) for text in found[name]]
    if len(set(values)) > 1:
        raise RunError(f"{path} prints {name} {len(values)} times with different values")
    return values[0]


# trip resistance of every mismatch sample, grouped by corner and temperature
def trip_groups(run):
    groups = {}
    for folder in corner_folders(run, "trip"):
        where = point(folder)
        if where["sample"] is None:
            raise RunError(f"{folder} is not a mismatch sample")
        log = folder / "command.log"
        found = figures(log)
        ohm = figure(log, "trip_ohm", found)
        reads = figure(log, "reads_ok", found)
        key = (where["process"], where["temp"], where["vdd"])
        groups.setdefault(key, []).append((where["sample"], ohm, reads))
    result = []
    for (process, temp, vdd), samples in groups.items():
        if len(samples) < 2:
            raise RunError(f"only one trip sample at {process}, {temp} C")
        values = [ohm for _, ohm, _ in samples]
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        result.append({
            "process": process, "temp": temp, "vdd": vdd,
            "samples": sorted(samples),
            "mean": mean, "sigma": sigma, "spread": sigma / mean,
            "reads_ok": min(reads for _, _, reads in samples),
        })
    return sorted(result, key=lambda group: (group["temp"] is None, group["temp"] or 0.0))


def worst_trip(groups):
    return max(groups, key=lambda group: group["spread"])


def access_points(run):
    result = []
    for folder in corner_folders(run, "access"):
        where = point(folder)
        where["ns"] = figure(folder / "run.log", "access_ns")
        result.append(where)
    return sorted(result, key=lambda where: (PROCESSES.index(where["process"]), where["temp"] or 0.0))


def worst_access(points):
    return max(points, key=lambda where: where["ns"])


# copy error against the forced sense-node voltage, fuse and reference legs
def read_copy_error(path):
    if not path.is_file():
        raise RunError(f"missing {path}")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if not rows and not re.match(r"^[-+0-9.]", words[0]):
            continue
        values = [number(word, path) for word in words]
        if len(values) == 4:
            if values[0] != values[2]:
                raise RunError(f"{path} has two different sweeps in one line")
            values = [values[0], values[1], values[3]]
        if len(values) != 3:
            raise RunError(f"garbled line in {path}: {line.strip()}")
        if rows and values[0] <= rows[-1][0]:
            raise RunError(f"sense-node voltage out of order in {path}")
        rows.append(values)
    if len(rows) < 10:
        raise RunError(f"too few points in {path}")
    return rows


def mirror_curves(run):
    result = []
    for folder in corner_folders(run, "mirror"):
        where = point(folder)
        rows = read_copy_error(folder / "copy_error.data")
        found = figures(folder / "run.log")
        # the curve must be the one behind the printed figures
        for index, leg in ((1, "fuse"), (2, "ref")):
            printed = figure(folder / "run.log", f"copy_error_{leg}_pct", found)
            drawn = max(row[index] for row in rows)
            if abs(drawn - printed) > 1e-6 * max(abs(printed), 1e-3):
                raise RunError(f"{folder}: curve peaks at {drawn:.6g} % but the bench printed {printed:.6g} %")
            where[f"{leg}_pct"] = drawn
        where["rows"] = rows
        result.append(where)
    return sorted(result, key=lambda where: PROCESSES.index(where["process"]))


# loop gain from the two injection ratios, as benches/loop.tcl forms it
def read_response(path):
    if not path.is_file():
        raise RunError(f"missing response {path}")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("frequency"):
            continue
        if len(words) != 3:
            raise RunError(f"garbled line in {path}: {line.strip()}")
        frequency, real, imaginary = (number(word, path) for word in words)
        if rows and frequency <= rows[-1][0]:
            raise RunError(f"frequencies out of order in {path}")
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 10:
        raise RunError(f"too few points in {path}")
    return rows


def combine(voltage, current):
    if len(voltage) != len(current):
        raise RunError("injection runs differ in length")
    rows = []
    for (frequency, tv), (other, ti) in zip(voltage, current):
        if abs(frequency - other) > 1e-6 * frequency:
            raise RunError(f"injection runs differ in frequency at {frequency:g}")
        denominator = tv + ti + 2.0
        if denominator == 0:
            raise RunError(f"loop gain undefined at {frequency:g}")
        rows.append((frequency, (tv * ti - 1.0) / denominator))
    return rows


def tcl_round(value):
    return math.floor(value + 0.5) if value >= 0 else -math.floor(-value + 0.5)


# magnitude in dB and unwrapped phase in degrees
def bode(rows):
    result = []
    for frequency, gain in rows:
        if gain == 0:
            raise RunError(f"zero loop gain at {frequency:g}")
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if result:
            last = result[-1][2]
            step = phase - math.fmod(last, 360.0)
            phase = last + step - 360.0 * tcl_round(step / 360.0)
        result.append((frequency, 20.0 * math.log10(abs(gain)), phase))
    return result


# worst phase margin over every unity crossing, as (margin, frequency); a loop below unity gain gets 180 and no frequency
def phase_margin(rows):
    curve = bode(rows)
    if curve[0][1] <= 0.0:
        if any(db > 0.0 for _, db, _ in curve):
            raise RunError("loop gain below one at the lowest frequency but above one later")
        return 180.0, None
    if abs(curve[0][2]) > 90.0:
        return 0.0, curve[0][0]
    crossings = []
    for (f0, db0, phase0), (f1, db1, phase1) in zip(curve, curve[1:]):
        if (db0 > 0.0) != (db1 > 0.0):
            fraction = db0 / (db0 - db1)
            at = math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0)))
            crossings.append((180.0 + phase0 + fraction * (phase1 - phase0), at))
    if curve[-1][1] > 0.0:
        raise RunError("loop gain still above one at the highest frequency")
    return min(crossings)


def loop_corners(run):
    result = []
    for folder in corner_folders(run, "loop"):
        where = point(folder)
        cases = []
        for path in sorted(folder.iterdir()):
            match = CASE.match(path.name)
            if not match:
                continue
            name, cell, side = match.group(1), int(match.group(2)), int(match.group(3))
            current = path.with_name(path.name.replace("_tv.data", "_ti.data"))
            rows = combine(read_response(path), read_response(current))
            try:
                margin, frequency = phase_margin(rows)
            except RunError as error:
                raise RunError(f"{path}: {error}")
            cases.append({"loop": name, "cell": cell, "side": side, "margin": margin,
                          "frequency": frequency, "bode": bode(rows)})
        for name in LOOPS:
            own = [case for case in cases if case["loop"] == name]
            if not own:
                raise RunError(f"{folder} holds no case of the {name} loop")
            if all(case["frequency"] is None for case in own):
                raise RunError(f"no case of the {name} loop in {folder} reaches a loop gain of one")
            worst = min(own, key=lambda case: case["margin"])
            # the bench's own figure, where its post step ran, must be the same worst case
            post = folder / "post.log"
            if post.is_file():
                printed = figure(post, f"{name}_pm_deg")
                if abs(printed - worst["margin"]) > 0.01:
                    raise RunError(f"{folder}: worst {name} margin {worst['margin']:.2f} deg, bench printed {printed:.2f}")
            result.append(dict(where, loop=name, cases=own, worst=worst))
    return sorted(result, key=lambda item: (item["loop"] != "fvf", PROCESSES.index(item["process"])))


def case_name(case):
    node = "0.45 V" if case["side"] == 1 else "VDD-0.45 V"
    return f"{case['cell']} ohm cell, sense node at {node}"


def summary(kind, data):
    if kind == "trip":
        for group in data:
            print(f"trip {group['process']} {group['temp']:g} C: {len(group['samples'])} samples, "
                  f"mean {group['mean']:.2f} ohm, sigma {group['sigma']:.2f} ohm, sigma/mean {group['spread']:.5f}, "
                  f"reads_ok {group['reads_ok']:g}")
        worst = worst_trip(data)
        print(f"trip worst: sigma/mean {worst['spread']:.5f} at {worst['process']} {worst['temp']:g} C")
    elif kind == "access":
        for where in data:
            print(f"access {where['process']} {where['temp']:g} C: {where['ns']:.3f} ns")
        worst = worst_access(data)
        print(f"access worst: {worst['ns']:.3f} ns at {worst['process']} {worst['temp']:g} C")
    elif kind == "mirror":
        for where in data:
            print(f"mirror {where['process']}: fuse {where['fuse_pct']:.5f} %, ref {where['ref_pct']:.5f} %")
        worst = max(data, key=lambda where: max(where["fuse_pct"], where["ref_pct"]))
        print(f"mirror worst: {max(worst['fuse_pct'], worst['ref_pct']):.5f} % at {worst['process']}")
    elif kind == "loop":
        for item in data:
            case = item["worst"]
            print(f"loop {item['loop']} {item['process']}: {case['margin']:.2f} deg, "
                  f"{case['cell']} ohm side {case['side']}")
        for name in LOOPS:
            worst = min((item for item in data if item["loop"] == name), key=lambda item: item["worst"]["margin"])
            print(f"loop {name} worst: {worst['worst']['margin']:.2f} deg at {worst['process']}")


# drawing
def new_figure(plt, size, title, source):
    figure_, axes = plt.subplots(*size[0], figsize=size[1], squeeze=False)
    figure_.suptitle(title, fontsize=10)
    figure_.text(0.01, 0.01, f"Drawn from the {source}.", fontsize=7, color="0.3")
    return figure_, axes


def save(plt, figure_, path):
    figure_.tight_layout(rect=(0, 0.04, 1, 1))
    figure_.savefig(path, dpi=100)
    plt.close(figure_)


def draw_trip(plt, groups, source, path):
    figure_, axes = new_figure(plt, ((1, 1), (6.4, 3.2)), "Trip resistance under mismatch", source)
    axis = axes[0][0]
    labels = []
    for row, group in enumerate(groups):
        values = [ohm for _, ohm, _ in group["samples"]]
        offsets = [row + 0.25 * (((index * 7) % 11) / 10.0 - 0.5) for index in range(len(values))]
        axis.plot(values, offsets, "o", markersize=3, alpha=0.7, color=f"C{row}")
        axis.plot([group["mean"]] * 2, [row - 0.3, row + 0.3], "-", color="k", linewidth=1.5)
        labels.append(f"{point_name(group)}\n{len(values)} samples")
        axis.annotate(f"mean {group['mean']:.0f} ohm\nsigma/mean {100 * group['spread']:.1f}%",
                      (560, row), fontsize=7, va="center")
    for (name, ohm), side in zip(READ_POINTS.items(), ("left", "right")):
        axis.axvline(ohm, color="0.4", linestyle="--", linewidth=1)
        axis.annotate(f"{name} read, {ohm:g} ohm", (ohm, len(groups) - 0.55), xytext=(3 if side == "left" else -3, 0),
                      textcoords="offset points", fontsize=7, color="0.3", ha=side)
    axis.set_xscale("log")
    axis.set_xlim(350, 7000)
    axis.set_xticks([500, 1000, 2000, 5000])
    axis.set_xticklabels(["500", "1000", "2000", "5000"])
    axis.minorticks_off()
    axis.set_ylim(-0.6, len(groups) - 0.4)
    axis.set_yticks(range(len(groups)))
    axis.set_yticklabels(labels, fontsize=8)
    axis.set_xlabel("trip resistance, select device included (ohm)")
    axis.grid(True, axis="x", alpha=0.3)
    save(plt, figure_, path)


def draw_access(plt, points, source, path):
    figure_, axes = new_figure(plt, ((1, 1), (6.4, 3.2)), "Access time, clock edge to dvalid", source)
    axis = axes[0][0]
    temperatures = sorted({where["temp"] for where in points})
    for index, temp in enumerate(temperatures):
        own = [where for where in points if where["temp"] == temp]
        shift = 0.12 * (index - (len(temperatures) - 1) / 2)
        axis.plot([PROCESSES.index(where["process"]) + shift for where in own], [where["ns"] for where in own],
                  "os"[index % 2], color=f"C{index}", label=f"{temp:g} C")
    axis.axhline(40, color="C3", linewidth=1)
    axis.axhline(20, color="C3", linewidth=1, linestyle="--")
    axis.annotate("limit 40 ns", (-0.45, 40), xytext=(0, 3), textcoords="offset points", fontsize=7)
    axis.annotate("stretch 20 ns", (-0.45, 20), xytext=(0, -10), textcoords="offset points", fontsize=7)
    axis.set_xticks(range(len(PROCESSES)))
    axis.set_xticklabels(PROCESSES)
    axis.set_xlim(-0.5, 4.5)
    axis.set_ylim(0, 45)
    axis.set_ylabel("access time (ns)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, axis="y", alpha=0.3)
    save(plt, figure_, path)


def draw_mirror(plt, curves, source, path):
    figure_, axes = new_figure(plt, ((1, 1), (6.4, 3.4)), "Mirror copy error at the trip current, 1.60 V", source)
    axis = axes[0][0]
    for index, where in enumerate(curves):
        volts = [row[0] for row in where["rows"]]
        axis.plot(volts, [row[1] for row in where["rows"]], "-", color=f"C{index}", label=f"{where['process']}, fuse leg")
        axis.plot(volts, [row[2] for row in where["rows"]], "--", color=f"C{index}", label=f"{where['process']}, reference leg")
    axis.axhline(1.0, color="C3", linewidth=1)
    axis.annotate("limit 1%", (volts[0], 1.0), xytext=(2, -10), textcoords="offset points", fontsize=7)
    axis.set_ylim(0, 1.1)
    axis.set_xlabel("sense-node voltage (V)")
    axis.set_ylabel("copy error (%)")
    axis.legend(fontsize=6, ncol=2, loc="upper center")
    axis.grid(True, alpha=0.3)
    save(plt, figure_, path)


def draw_loop(plt, items, name, source, path):
    own = [item for item in items if item["loop"] == name]
    figure_, axes = new_figure(plt, ((2, 1), (6.4, 5.2)), f"Loop gain of the {LOOPS[name]}, worst case at each corner",
                               source)
    magnitude, phase = axes[0][0], axes[1][0]
    for index, item in enumerate(own):
        case = item["worst"]
        frequencies = [row[0] for row in case["bode"]]
        label = f"{item['process']}: {case['margin']:.1f} deg, {case_name(case)}"
        magnitude.semilogx(frequencies, [row[1] for row in case["bode"]], color=f"C{index}", label=label)
        phase.semilogx(frequencies, [row[2] for row in case["bode"]], color=f"C{index}")
        if case["frequency"] is not None:
            magnitude.plot([case["frequency"]], [0.0], "o", color=f"C{index}", markersize=3)
            phase.plot([case["frequency"]], [case["margin"] - 180.0], "o", color=f"C{index}", markersize=3)
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    phase.axhline(-135, color="C3", linewidth=0.8, linestyle="--")
    phase.annotate("45 deg margin", (frequencies[0], -135), xytext=(2, 3), textcoords="offset points", fontsize=7)
    magnitude.set_ylabel("magnitude (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 45)
    magnitude.legend(fontsize=6, loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(plt, figure_, path)


READERS = {"trip": trip_groups, "access": access_points, "mirror": mirror_curves, "loop": loop_corners}


def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run folder")
    parser.add_argument("run", help="run folder, as build/signoff/pistil_fuse")
    parser.add_argument("--source", required=True, help="the run named in every caption")
    parser.add_argument("--out", help="folder for the PNGs; without it only the figures are printed")
    parser.add_argument("--figures", default="trip,access,mirror,loop")
    options = parser.parse_args(arguments)
    if not options.source.strip():
        raise RunError("the run that made the curves must be named")
    kinds = [kind for kind in options.figures.split(",") if kind]
    for kind in kinds:
        if kind not in READERS:
            raise RunError(f"no figure named {kind}")
    if not pathlib.Path(options.run).is_dir():
        raise RunError(f"no run folder {options.run}")

    data = {kind: READERS[kind](options.run) for kind in kinds}
    for kind in kinds:
        summary(kind, data[kind])
    if options.out is None:
        return

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    if "trip" in data:
        written.append(out / "trip_resistance.png")
        draw_trip(plt, data["trip"], options.source, written[-1])
    if "access" in data:
        written.append(out / "access_time.png")
        draw_access(plt, data["access"], options.source, written[-1])
    if "mirror" in data:
        written.append(out / "copy_error.png")
        draw_mirror(plt, data["mirror"], options.source, written[-1])
    if "loop" in data:
        for name in LOOPS:
            written.append(out / f"loop_{name}.png")
            draw_loop(plt, data["loop"], name, options.source, written[-1])
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
