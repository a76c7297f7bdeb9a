#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from a sign-off run's folders (make datasheet)."""
import csv
import json
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
ONCE = ("logic", "flow")


def fail(message):
    sys.exit(f"datasheet: {message}")


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def figures(log):
    """name = value lines of a bench's command.log"""
    values = {}
    for line in need(log).read_text().splitlines():
        match = re.fullmatch(r"([A-Za-z0-9_]+)\s*=\s*(\S+)", line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    return values


def figure(values, name, source):
    if name not in values:
        fail(f"{source} has no {name}")
    return values[name]


def number(value, digits=3):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.{digits}g}"


# Spec rows

def read_rows(config_dir, config):
    limits = tomllib.loads(need(ROOT / "signoff" / f"{config}.limits.toml").read_text())
    own = tomllib.loads(need(ROOT / "signoff" / f"{config}.toml").read_text())
    rows = limits.get("spec", []) + own.get("spec", [])
    values = {}
    with need(config_dir / "spec" / "values.csv").open() as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)
    status = {}
    for line in need(config_dir / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            fail(f"unparsed line in {config_dir}/spec/table.md: {line}")
        status[cells[0]] = cells[7]
    return rows, values, status


def run_of(row):
    bench, name = row["figure"].split(".")
    if row["name"] == "model_agreement":
        return "model against the transistor step run"
    if row["name"] == "reset_unknowns":
        return "RTL (Icarus)"
    if name == "lock_error_ps":
        return "settling run (behavioural oscillator and dividers)"
    if bench in ("mux", "pfd", "pump", "ldo", "dcc", "pair_lvl"):
        return "schematic block, no rings"
    return {"model": "model", "logic": "RTL around the model", "flow": "routed logic",
            "rings": "extracted layout"}.get(bench, "transistors, extracted rings")


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def row_table(config_dir, config):
    rows, values, status = read_rows(config_dir, config)
    lines = ["| Row | Limit | tt | ss | ff | Run | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        by_corner = {corner: "" for corner in CORNERS}
        for entry in entries:
            where = entry["where"]
            corner, _, conditions = where.split(",")[0].partition(" ")
            text = number(float(entry["value"]))
            if conditions:
                text += f" ({conditions})"
            if "sigma" in where or "samples" in where:
                text = " to ".join(number(float(e["value"])) for e in entries if e["where"] == where)
                text += f" ({where.split(', ', 1)[1]})"
            if corner in by_corner:
                by_corner[corner] = text
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        state = status.get(row.get("about", ""), "not in the table")
        lines.append(f"| {name} | {limit_text(row)} | {by_corner['tt']} | {by_corner['ss']} | "
                     f"{by_corner['ff']} | {run_of(row)} | {state} |")
    return "\n".join(lines)


# Modes

def tuning(spec, build):
    lines = ["| Band | " + " | ".join(f"{c} bottom / middle / top (MHz)" for c in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    windows = []
    data = {}
    for corner in CORNERS:
        log = spec / "osc" / corner / "command.log"
        values = figures(log)
        window = [figure(values, f"vctrl_{end}_v", log) for end in ("low", "mid", "high")]
        windows.append(f"{corner} {window[0]:.3f} / {window[1]:.3f} / {window[2]:.3f} V")
        data[corner] = (window, values, log)
        with (build / f"tuning_{corner}.txt").open("w") as out:
            for band in range(8):
                points = [figure(values, f"band_{band}_{end}_mhz", log) for end in ("low", "mid", "high")]
                for v, f in zip(window, points):
                    out.write(f"{v} {f}\n")
                out.write("\n\n")
    for band in range(8):
        cells = []
        for corner in CORNERS:
            window, values, log = data[corner]
            points = [figure(values, f"band_{band}_{end}_mhz", log) for end in ("low", "mid", "high")]
            if f"band_{band}_floor_mhz" in values:
                held = f"{figure(values, f'band_{band}_floor_mhz', log):.0f} to {figure(values, f'band_{band}_ceiling_mhz', log):.0f}"
            else:
                held = "nowhere"
            cells.append(" / ".join(f"{p:.0f}" for p in points) + f" (grid holds {held})")
        lines.append(f"| {band} | " + " | ".join(cells) + " |")
    return "\n".join(lines), "; ".join(windows)


def pll_modes(spec):
    lines = ["| Output | Divide | " + " | ".join(f"{c} band, icp, vctrl (V), lock (us)" for c in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for mhz, divide in ((400, 8), (500, 10), (600, 12)):
        cells = []
        for corner in CORNERS:
            log = spec / "model" / corner / "command.log"
            values = figures(log)
            cells.append(f"{figure(values, f'band_{mhz}', log):.0f}, {figure(values, f'icp_{mhz}', log):.0f}, "
                         f"{figure(values, f'vctrl_{mhz}_v', log):.3f}, {figure(values, f'lock_time_{mhz}_us', log):.1f}")
        lines.append(f"| {mhz} MHz | {divide} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def phase_codes(spec):
    names = [("pi_dnl_lsb", "DNL (LSB)"), ("pi_inl_lsb", "INL (LSB)"), ("a0_b0_deg", "a0 to b0 at mid code (deg)"),
             ("pair_error_max_deg", "Pair error, nominal sample, worst code (deg)")]
    lines = ["| Figure | tt | ss | ff |", "|---|---|---|---|"]
    for name, label in names:
        cells = []
        for corner in CORNERS:
            log = spec / "core" / corner / "command.log"
            cells.append(number(figure(figures(log), name, log)))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    spans = []
    for corner in CORNERS:
        log = spec / "core" / corner / "command.log"
        values = figures(log)
        region = [values[f"span_deg_{c}"] for c in range(6) if f"span_deg_{c}" in values]
        if len(region) != 6:
            fail(f"{log} lacks a coarse region's span")
        spans.append(f"{min(region):.1f} to {max(region):.1f}")
    lines.append("| Coarse region span (deg, 60 ideal) | " + " | ".join(spans) + " |")
    return "\n".join(lines)


def corrector(spec):
    names = [("duty_error_pct", "Duty error at the pins, 40 to 60 % in (%)"), ("settle_ns", "Settling (ns)"),
             ("trim_low_mv", "Trim, lowest (mV)"), ("trim_high_mv", "Trim, highest (mV)"),
             ("power_uw", "Corrector power (uW)"), ("x_headroom_mv", "Restorer's coupled nodes below vdd (mV)")]
    lines = ["| Figure | tt | ss | ff |", "|---|---|---|---|"]
    logs = {corner: spec / "dcc" / corner / "run.log" for corner in CORNERS}
    values = {corner: figures(log) for corner, log in logs.items()}
    for name, label in names:
        lines.append(f"| {label} | " + " | ".join(number(figure(values[c], name, logs[c])) for c in CORNERS) + " |")
    return "\n".join(lines)


def cpu_seconds(folder, bench):
    """CPU seconds a command bench printed, or the ngspice analysis time of a deck"""
    log = folder / "command.log"
    if log.is_file():
        return figures(log).get(f"{bench}_cpu_s")
    log = folder / "run.log"
    if log.is_file():
        times = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text())
        if times:
            return sum(float(time) for time in times)
    return None


def corner_folder(folder, corner):
    """A bench's run at a corner, or at the corner with its row's own temperature (ss_temp_-40)"""
    moved = sorted(folder.glob(f"{corner}_temp_*"))
    return moved[0] if moved and not (folder / corner).is_dir() else folder / corner


def corner_cpu(folder):
    """CPU seconds of a bench folder at each corner, as table cells, and their sum"""
    cells, total = {}, 0.0
    for corner in CORNERS:
        value = cpu_seconds(corner_folder(folder, corner), folder.name)
        if value is not None:
            cells[corner] = f"{value:.0f}"
            total += value
    return cells, total


def bench_cpu(*specs):
    """CPU seconds of each bench at each corner, with each fault's reruns"""
    lines = ["| Bench | tt | ss | ff |", "|---|---|---|---|"]
    total = 0.0
    for folder in sorted((path for spec in specs for path in spec.iterdir() if path.is_dir()), key=lambda path: path.name):
        cells, seconds = corner_cpu(folder)
        total += seconds
        samples = sorted(folder.glob("tt_sample_*"))
        if samples:
            # A sample whose bench stopped before its end printed no CPU line, and is named, not counted
            spread = [cpu_seconds(sample, folder.name) for sample in samples]
            printed = [seconds for seconds in spread if seconds is not None]
            if not printed:
                fail(f"no sample under {folder} printed {folder.name}_cpu_s")
            total += sum(printed)
            cells["tt"] = f"{min(printed):.0f} to {max(printed):.0f} a sample ({len(printed)} samples"
            stopped = [sample.name.rsplit("_", 1)[1] for sample, seconds in zip(samples, spread) if seconds is None]
            if stopped:
                cells["tt"] += f"; samples {', '.join(stopped)} stopped before their CPU line and are not counted"
            cells["tt"] += ")"
        if not cells:
            continue
        if folder.name in ONCE:
            lines.append(f"| {folder.name} | {cells.get('tt', '')} (once) | | |")
        else:
            lines.append(f"| {folder.name} | " + " | ".join(cells.get(c, "") for c in CORNERS) + " |")
    faults = specs[0].parent / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        for folder in sorted((fault / "run" / "spec").glob("*")):
            cells, seconds = corner_cpu(folder)
            total += seconds
            lines.append(f"| fault {fault.name}, {folder.name} rerun | " + " | ".join(cells.get(c, "") for c in CORNERS) + " |")
    lines.append(f"| all, faults included | {total / 60:.0f} CPU minutes | | |")
    return "\n".join(lines)


def block_figures(spec):
    names = [("mux", "mux_spread_rise_ps", "Mux input-to-input spread, rise (ps)"),
             ("mux", "mux_spread_fall_ps", "Mux input-to-input spread, fall (ps)"),
             ("pfd", "pfd_reset_ps", "PFD reset pulse (ps)"),
             ("pfd", "charge_0_fc", "PFD net charge at zero phase error (fC)"),
             ("pump", "mismatch_pct_worst", "Pump up/down mismatch, worst over the window (%)"),
             ("pump", "offset_ps_worst", "Pump static offset, worst over the window (ps)"),
             ("pump", "release_step_mv", "Pump release step on vctrl (mV)"),
             ("ldo", "rejection_10mhz_db", "Regulator rejection at 10 MHz, middle of the window (dB)"),
             ("ldo", "rejection_top_10mhz_db", "Regulator rejection at 10 MHz, top of the window (dB)"),
             ("ldo", "preset_settle_ns", "Filter preset settling, slowest tap (ns)"),
             ("loop", "static_offset_ps", "Static phase offset in lock, settling run (ps)"),
             ("loop", "tr_bad_counts", "Transistor step run, cycles that did not count N"),
             ("core", "band", "Band chosen for 600 MHz (core bench)")]
    lines = ["| Figure | tt | ss | ff | Bench |", "|---|---|---|---|---|"]
    for bench, name, label in names:
        cells = []
        for corner in CORNERS:
            folder = spec / bench / corner
            log = folder / ("command.log" if (folder / "command.log").is_file() else "run.log")
            cells.append(number(figure(figures(log), name, log)))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {bench} |")
    return "\n".join(lines)


# Plots

def gnuplot(script, **variables):
    arguments = []
    for name, value in variables.items():
        arguments += ["-e", f"{name}='{value}'"]
    subprocess.run(["gnuplot", *arguments, str(ROOT / "datasheet" / script)], check=True, cwd=ROOT)


def phase_noise(spec, build):
    log = spec / "model" / "ss" / "command.log"
    values = figures(log)
    fit = need(spec / "model" / "ss" / "safiq_ss.fit")
    model = need(ROOT / "model" / "build" / "safiq_model")
    command = [str(model), "spectrum", str(fit), "--band", f"{figure(values, 'band_600', log):.0f}",
               "--icp", f"{figure(values, 'icp_600', log):.0f}", "--m", "6"]
    result = subprocess.run(command, check=True, capture_output=True, text=True)
    (build / "phase_noise.txt").write_text(result.stdout)
    return figure(values, "jitter_rms_ps", log)


def coarse_step(spec, build):
    folder = spec / "core" / "tt"
    raw = need(folder / "sweep.raw")
    windows = {}
    for line in need(folder / "code_windows.txt").read_text().split("\n"):
        if line.strip():
            code, start, stop = line.split()
            windows[int(code)] = (float(start) * 1e-9, float(stop) * 1e-9)
    start, stop = windows[11][0] - 5e-9, windows[12][1]
    meas = need(ROOT / "meas" / "build" / "safiq_meas")

    def edges(node):
        text = subprocess.run([str(meas), "edges", str(raw), node, "--from", f"{start:.6g}", "--to", f"{stop:.6g}"],
                              check=True, capture_output=True, text=True).stdout
        return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("edge = ")]

    clock, data = edges("clk_p"), edges("dat_p")
    if len(clock) < 10 or len(data) < 10:
        fail(f"too few edges in {raw} around the 11 to 12 step")
    with (build / "coarse_step.txt").open("w") as out:
        for edge in data:
            before = [c for c in clock if c <= edge]
            after = [c for c in clock if c > edge]
            if not before or not after:
                continue
            period = after[0] - before[-1]
            out.write(f"{edge * 1e9:.4f} {360 * (edge - before[-1]) / period:.3f}\n")
    return windows[11][1] * 1e9


def boundaries(spec):
    lines = ["| Boundary | " + " | ".join(f"{c} up | {c} down" for c in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    values = {}
    for corner in CORNERS:
        log = spec / "core" / corner / "command.log"
        values[corner] = (figures(log), log)
    for boundary in (12, 24, 36, 48, 60, 0):
        cells = []
        for corner in CORNERS:
            found, log = values[corner]
            for direction in ("up", "down"):
                cells.append(number(figure(found, f"boundary_{boundary}_{direction}_excursion_deg", log)))
        label = "71 to 0" if boundary == 0 else f"{boundary - 1} to {boundary}"
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    bad = [number(figure(found, "boundary_bad_edges", log)) for found, log in values.values()]
    lines.append("")
    lines.append(f"Lost, added or short pulses at the data pins through every crossing (tt, ss, ff): {', '.join(bad)}.")
    return "\n".join(lines)


def commit():
    """Commit of the tree that writes the datasheet, which must be the tree that made the run"""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"],
                              check=True, capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                                  "--", ".", ":!doc"], check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        fail(f"no commit for the run: {error}")
    return head + (" with uncommitted changes" if changes.strip() else "")


def main():
    if len(sys.argv) != 2:
        fail("usage: datasheet.py SIGNOFF_FOLDER (the folder that holds safiq/ and safiq_rings/)")
    signoff = pathlib.Path(sys.argv[1]).resolve()
    spec = signoff / "safiq" / "spec"
    build = ROOT / "build" / "datasheet"
    build.mkdir(parents=True, exist_ok=True)

    replace = {}
    replace["ROWS"] = row_table(signoff / "safiq", "safiq")
    replace["RINGS_ROWS"] = row_table(signoff / "safiq_rings", "safiq_rings")
    replace["TUNING"], replace["WINDOWS"] = tuning(spec, build)
    replace["PLL"] = pll_modes(spec)
    replace["CODES"] = phase_codes(spec)
    replace["BOUNDARIES"] = boundaries(spec)
    replace["CORRECTOR"] = corrector(spec)
    replace["BLOCKS"] = block_figures(spec)
    replace["CPU"] = bench_cpu(spec, signoff / "safiq_rings" / "spec")

    report = json.loads(need(signoff / "safiq_rings" / "report.json").read_text())
    replace["RINGS_AREA"] = f"{report['figures']['safiq_rings.area_um2']:.0f}"
    replace["VERDICTS"] = ", ".join(
        f"{name} {json.loads(need(signoff / name / 'report.json').read_text())['verdict']}"
        for name in ("safiq", "safiq_rings"))
    replace["COMMIT"] = commit()
    flow = figures(spec / "flow" / "tt" / "command.log")
    replace["FLOW_CELLS"] = f"{figure(flow, 'cells', 'flow'):.0f}"
    replace["FLOW_AREA"] = f"{figure(flow, 'area_um2', 'flow'):.0f}"

    gnuplot("tuning.gp", folder=build, output="doc/tuning.png")
    gnuplot("../benches/lock_plot.gp", folder=spec / "loop" / "tt", output="doc/lock_tt.png", corner="tt")
    replace["JITTER"] = f"{phase_noise(spec, build):.2f}"
    gnuplot("phase_noise.gp", folder=build, output="doc/phase_noise.png")
    switch_at = coarse_step(spec, build)
    gnuplot("coarse_step.gp", folder=build, output="doc/coarse_step.png", switch_at=switch_at)

    text = need(ROOT / "datasheet" / "template.md").read_text()
    for key, value in replace.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        fail(f"template keys not filled: {', '.join(left)}")
    (ROOT / "doc" / "datasheet.md").write_text(text)


main()
