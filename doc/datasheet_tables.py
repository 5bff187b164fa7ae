#!/usr/bin/env python3
"""Writes the datasheet's generated tables (doc/results_table.rst, doc/gain_five_table.rst, doc/noise_table.rst, doc/ripple_table.rst) from the runs of make datasheet."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "signoff" / "mobsca" / "spec"
SCHEMATIC = ROOT / "build" / "datasheet" / "schematic" / "spec"
MODEL_125 = ROOT / "build" / "datasheet" / "model_125" / "spec" / "model"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
NOISE_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")

# row, words, limit, format, model figure at the corner's own temperature (None: the model has none)
ROWS = [
    ("gain_error", "gain error", "within 1 % (0.5 % at tt)", "{:.2f} %", "model_gain_error_pct"),
    ("noise", "output noise at 125 C", "at most 1200 uV", "{:.0f} uV", "125"),
    ("offset", "input-referred offset, 3 sigma of 20", "within 2 mV", "{:.2f} mV", None),
    ("pm_hold", "phase margin, hold loop", "at least 60 deg", "{:.1f} deg", "model_pm_hold_deg"),
    ("pm_autozero", "phase margin, autozero loop", "at least 60 deg", "{:.1f} deg", "model_pm_autozero_deg"),
    ("supply_shift", "output shift, 1.62 V to 1.98 V", "within 2 mV", "{:.2f} mV", None),
    ("power", "supply power", "at most 1 mW", "{:.2f} mW", None),
    ("startup", "bias start-up, three ramps", "0.95 to 1.05", "{:.5f}", None),
    ("model_noise", "model noise against transistors", "within 20 %", "{:.1f} %", None),
    ("inl", "integral nonlinearity, five levels", "within 0.05 %", "{:.3f} %", None),
    ("settling", "end of hold phase against 1 us later", "within 0.05 %", "{:.3f} %", None),
    ("memory_50", "memory after the step to 50 mV", "within 0.05 %", "{:.3f} %", None),
    ("ripple_ground", "ground ripple, 10 mV pp on both inputs", "at most 1 mV", "{:.2f} mV", None),
    ("ripple_supply", "supply ripple, 50 mV pp on vdd", "at most 1 mV", "{:.2f} mV", None),
    ("cm_step", "common-mode step of 10 mV, 3 sigma of 20", "within 0.5 mV", "{:.3f} mV", None),
    ("sampling_instant", "sampling instant after the rise of clk", "2 ns to 15 ns", "{:.2f} ns", None),
]

# the gain of five beside the gain of ten's own row: row, words, limit, format, gain-of-ten row
FIVE_ROWS = [
    ("gain_error_five", "gain error after a step of half the range", "within 1 % (0.5 % at tt)", "{:.2f} %", "gain_error"),
    ("inl_five", "integral nonlinearity, five levels", "within 0.05 %", "{:.3f} %", "inl"),
    ("noise_five", "output noise at 125 C", "at most 1200 uV", "{:.0f} uV", "noise"),
    ("model_noise_five", "model noise against transistors", "within 20 %", "{:.1f} %", "model_noise"),
    ("pm_hold_five", "phase margin, hold loop", "at least 60 deg", "{:.1f} deg", "pm_hold"),
    ("pm_autozero_five", "phase margin, autozero loop", "at least 63 deg", "{:.1f} deg", "pm_autozero"),
    ("ripple_ground_five", "ground ripple, 10 mV pp on both inputs", "at most 1 mV", "{:.2f} mV", "ripple_ground"),
    ("mode_in_progress", "sample in progress at a change of gain5", "within 0.05 %", "{:.4f} %", None),
    ("mode_first_sample", "first sample after a change of gain5", "within 0.1 %", "{:.4f} %", None),
    ("clock_gap_12_gated", "gap, fall of p1g to rise of p2g", "2 ns to 10 ns", "{:.2f} ns", "clock_gap_12"),
    ("clock_gap_21_gated", "gap, fall of p2g to rise of p1g", "2 ns to 10 ns", "{:.2f} ns", "clock_gap_21"),
    ("clock_lead_gated", "lead of p1e over p1g", "at least 1 ns", "{:.2f} ns", "clock_lead"),
]

# ripple benches: figure prefix and the tags of their copies, by frequency in MHz
RIPPLE = [("ripple_ground", "ground, 10 mV pp on inp and inn"), ("ripple_supply", "supply, 50 mV pp on vdd")]
RIPPLE_TAGS = [("0p5625", "0.5625 MHz"), ("1p5625", "1.5625 MHz"), ("3p0625", "3.0625 MHz")]

TERMS = [
    ("autozero first stage", "first_stage", "autozero"),
    ("autozero second stage", "second_stage", "autozero"),
    ("autozero Rz", "rz", "autozero"),
    ("autozero switches and sources", "switches_and_sources", "autozero"),
    ("hold first stage", "first_stage", "hold"),
    ("hold second stage", "second_stage", "hold"),
    ("hold Rz", "rz", "hold"),
    ("autozero S_p and its resistor", "xp_switch", "autozero"),
    ("autozero vref source", "vref_source", "autozero"),
    ("autozero inn source and S1 copy", "inn_source", "autozero"),
    ("hold switches and sources", "switches_and_sources", "hold"),
    ("hold inn source and S1 copy", "inn_source", "hold"),
]


class MissingRun(Exception):
    pass


class Figures(dict):
    """A run's printed figures; a missing one names the run."""

    def __init__(self, figures, path):
        super().__init__(figures)
        self.path = path

    def __missing__(self, name):
        raise MissingRun(f"{self.path} printed no {name}")


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def values(folder):
    path = folder / "values.csv"
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MissingRun(f"can't read {path}: {error.strerror} (make datasheet and make signoff write it)")
    table = {}
    for row in rows:
        corner = re.split(r"[ ,]", row["where"])[0]
        try:
            number = float(row["value"])
        except (TypeError, ValueError):
            raise MissingRun(f"{path}: {row['row']} at {row['where']} is not a number: {row['value']!r}")
        key = (row["row"], corner)
        # the worst of a row's runs at one corner, by magnitude
        if key not in table or abs(number) > abs(table[key]):
            table[key] = number
    return table


def printed(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MissingRun(f"can't read {path}: {error.strerror} (make datasheet and make signoff write it)")
    figures = {name: float(number) for name, number in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}
    return Figures(figures, path)


def model_log(folder, corner):
    return printed(folder / "model" / corner / "command.log")


def model_125_log(corner):
    return printed(MODEL_125 / f"{corner}_temp_125.0" / "command.log")


def results_table(folder, extracted, schematic):
    lines = [".. Generated by doc/datasheet_tables.py from three runs of signoff/mobsca.toml:",
             f"   extracted core, bias and clkgen, {relative(folder)} (signoff run);",
             f"   schematic, {relative(SCHEMATIC)}",
             "   (signoff run --only spec -D core_layout= -D bias_layout= -D clkgen_layout=);",
             f"   model at 125 C, {relative(MODEL_125)} (signoff sim model --at temp=125).",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Row", "     - Limit", "     - Corner", "     - Schematic", "     - Extracted", "     - Model"]
    for row, words, limit, form, model in ROWS:
        first = True
        for corner in CORNERS:
            name = "gain_error_typ" if row == "gain_error" and corner == "tt" else row
            ext, sch = extracted.get((name, corner)), schematic.get((name, corner))
            if ext is None and sch is None:
                continue
            if model == "125":
                modelled = form.format(model_125_log(corner)["model_noise_uv"])
            elif model:
                modelled = form.format(model_log(folder, corner)[model])
            else:
                modelled = ""
            lines += [f"   * - {words if first else ''}", f"     - {limit if first else ''}", f"     - {corner}",
                      f"     - {form.format(sch) if sch is not None else 'not measured'}",
                      f"     - {form.format(ext) if ext is not None else 'not measured'}",
                      f"     - {modelled}"]
            first = False
    return lines


def gain_five_table(folder, extracted):
    lines = [".. Generated by doc/datasheet_tables.py from the extracted run of signoff/mobsca.toml,",
             f"   {relative(folder)} (signoff run). The gain of ten's column is its own row at the same corner.",
             "   In the three clock rows it is the ungated lines p1 and p2, and the last column the gated lines",
             "   p1g and p2g, which switch only with gain5 low and are measured there.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Row", "     - Limit", "     - Corner", "     - Gain of ten", "     - Gain of five"]
    for row, words, limit, form, ten_row in FIVE_ROWS:
        first = True
        for corner in CORNERS:
            five = extracted.get((row, corner))
            if five is None:
                continue
            ten_name = "gain_error_typ" if ten_row == "gain_error" and corner == "tt" else ten_row
            ten = extracted.get((ten_name, corner)) if ten_row else None
            lines += [f"   * - {words if first else ''}", f"     - {limit if first else ''}", f"     - {corner}",
                      f"     - {form.format(ten) if ten is not None else ''}", f"     - {form.format(five)}"]
            first = False
    # input-referred noise: each setting's worst output noise over its gain
    worst = {}
    for row in ("noise", "noise_five"):
        figures = [value for (name, _), value in extracted.items() if name == row]
        if not figures:
            raise MissingRun(f"{folder / 'values.csv'} has no row {row}")
        worst[row] = max(figures)
    lines += ["   * - input-referred noise at 125 C", "     -", "     - worst corner",
              f"     - {worst['noise'] / 10:.0f} uV", f"     - {worst['noise_five'] / 5:.0f} uV"]
    return lines


def noise_table():
    lines = [".. Generated by doc/datasheet_tables.py from the model bench at 125 C on the extracted cells,",
             f"   {relative(MODEL_125)} (make datasheet). Each figure is the root of the term's share of the",
             "   output noise power, in uV.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Term"]
    logs = {corner: model_125_log(corner) for corner in NOISE_CORNERS}
    for corner in NOISE_CORNERS:
        lines += [f"     - {corner} model", f"     - {corner} transistors"]
    for words, group, phase in TERMS:
        lines.append(f"   * - {words}")
        for corner in NOISE_CORNERS:
            log = logs[corner]
            lines += [f"     - {log[f'model_{phase}_{group}_uv']:.0f}", f"     - {log[f'transistor_{phase}_{group}_uv']:.0f}"]
    lines.append("   * - flicker, both phases")
    for corner in NOISE_CORNERS:
        log = logs[corner]
        flicker = (log["model_autozero_flicker_uv"] ** 2 + log["model_hold_flicker_uv"] ** 2) ** 0.5
        lines += [f"     - {flicker:.0f}", "     - in the groups above"]
    lines.append("   * - bias, clock generator and the bench's ADC switch")
    for corner in NOISE_CORNERS:
        log = logs[corner]
        rest = (log["transistor_autozero_rest_uv"] ** 2 + log["transistor_hold_rest_uv"] ** 2) ** 0.5
        lines += ["     - not modelled", f"     - {rest:.0f}"]
    lines.append("   * - total")
    for corner in NOISE_CORNERS:
        log = logs[corner]
        lines += [f"     - {log['model_noise_uv']:.0f}", f"     - {log['transistor_noise_uv']:.0f}"]
    lines.append("   * - model against transistors")
    for corner in NOISE_CORNERS:
        lines += [f"     - {logs[corner]['noise_error_pct']:+.1f} %", "     -"]
    return lines


def ripple_table(folder):
    lines = [".. Generated by doc/datasheet_tables.py from the ripple benches of the extracted run,",
             f"   {relative(folder)} (signoff run). Largest output error over eight hold phases, in mV.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Ripple", "     - Frequency"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for bench, words in RIPPLE:
        logs = {corner: printed(folder / bench / corner / "run.log") for corner in CORNERS}
        for index, (tag, frequency) in enumerate(RIPPLE_TAGS):
            lines += [f"   * - {words if index == 0 else ''}", f"     - {frequency}"]
            lines += [f"     - {logs[corner][f'{bench}_mv_{tag}']:.2f}" for corner in CORNERS]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="spec folder of the extracted run (default: the one make signoff leaves)")
    folder = Path(parser.parse_args().extracted)
    try:
        extracted = values(folder)
        schematic = values(SCHEMATIC)
        results = results_table(folder, extracted, schematic)
        five = gain_five_table(folder, extracted)
        noise = noise_table()
        ripple = ripple_table(folder)
    except MissingRun as error:
        sys.exit(f"datasheet_tables.py: {error}")
    (ROOT / "doc" / "results_table.rst").write_text("\n".join(results) + "\n")
    (ROOT / "doc" / "gain_five_table.rst").write_text("\n".join(five) + "\n")
    (ROOT / "doc" / "noise_table.rst").write_text("\n".join(noise) + "\n")
    (ROOT / "doc" / "ripple_table.rst").write_text("\n".join(ripple) + "\n")
    print("wrote doc/results_table.rst, doc/gain_five_table.rst, doc/noise_table.rst and doc/ripple_table.rst")


if __name__ == "__main__":
    main()
