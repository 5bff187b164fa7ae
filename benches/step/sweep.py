#!/usr/bin/env python3
"""Writes benches/step/sweep_N.sp, the supply-step decks of the full sweep of step offsets.

Each copy of the amplifier has the gain bench's sources, clock resistor and ADC load (ripple_copy)
and sees one 50 mV step of its supply with a 5 ns edge, falling from vdd or rising to it, in the
first hold phase (clk rises at 1 us). Its error is read against a quiet copy held at the level that
the step ends at:
- steps across the fall of p1e, from 30 ns before the rise of clk to 20 ns after it (10 ns after
  the latest corner's p1e), 2.5 ns apart: out at the end of that hold phase, 5 ns before the ADC's
  switch opens;
- steps across the ADC's edge, from 300 ns before its switch opens to 10 ns after: the value that
  the ADC's capacitor holds, read 100 ns after the switch opened.
A step's offset is the start of its edge against the rise of clk or the opening of the switch.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
CLOCK_RISE_NS = 1000.0       # vclk's delay
ADC_OPEN_NS = 1995.0         # vadc's delay, rise and width: the switch starts to open here
STEP_MV = 50
EDGE_NS = 5
OUT_READ_US = 1.99           # end of the hold phase, as the ripple benches read it
HELD_READ_US = 2.095         # the ADC's capacitor, 100 ns after its switch opened
END_US = 2.1

P1E_OFFSETS_NS = [-30 + 2.5 * index for index in range(21)]
ADC_OFFSETS_NS = [-300, -200, -100, -50, -30, -20, -15, -10, -7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10]
DIRECTIONS = ("fall", "rise")
COPIES_PER_DECK = 15         # with the two quiet copies, about 6.5 GB a deck


def tag(offset):
    """An offset in ns as a name: -27.5 is m27p5."""
    text = f"{abs(offset):g}".replace(".", "p")
    return ("m" if offset < 0 else "") + text


def copy_name(window, direction, offset):
    return f"{window}_{direction}_{tag(offset)}"


def step_source(name, window, direction, offset):
    start = (CLOCK_RISE_NS if window == "p1e" else ADC_OPEN_NS) + offset
    high, low = "{vdd}", f"{{vdd - {STEP_MV / 1000:g}}}"
    first, last = (high, low) if direction == "fall" else (low, high)
    return f"v{name} s_{name} 0 pwl(0 {first} {start:g}n {first} {start + EDGE_NS:g}n {last})"


def deck(title, copies):
    lines = [
        title,
        "* written by benches/step/sweep.py",
        ".param vdd=1.8",
        ".include benches/ripple_copy.spice",
        "",
        "* KLU runs the whole-circuit transient about a third faster than the default solver",
        ".option klu",
        "",
        "* The clock and the ADC switch come from the quiet supply, as from other blocks of the chip.",
        "vdd vdd 0 {vdd}",
        f"vlow vdd_low 0 {{vdd - {STEP_MV / 1000:g}}}",
        "vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)",
        "vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)",
        "vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)",
        "",
        "* quiet copies at the two levels that a step ends at",
        "xquiet_rise vdd vdd 0 clk_s adc_s adcb_s 0 out_quiet_rise ripple_copy",
        "xquiet_fall vdd_low vdd 0 clk_s adc_s adcb_s 0 out_quiet_fall ripple_copy",
        "",
        f"* one {STEP_MV} mV step with a {EDGE_NS} ns edge on each copy's supply",
    ]
    for window, direction, offset in copies:
        name = copy_name(window, direction, offset)
        lines += [step_source(name, window, direction, offset),
                  f"x{name} s_{name} vdd 0 clk_s adc_s adcb_s 0 out_{name} ripple_copy"]
    saved = ["v(out_quiet_rise)", "v(out_quiet_fall)", "v(xquiet_rise.sample)", "v(xquiet_fall.sample)"]
    for window, direction, offset in copies:
        name = copy_name(window, direction, offset)
        saved.append(f"v(out_{name})" if window == "p1e" else f"v(x{name}.sample)")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 1n {END_US}u 0 5n",
        "",
        "* the quiet copies: out at the end of the hold phase and the value that the ADC holds",
    ]
    for direction in DIRECTIONS:
        lines += [f"let out_{direction} = -1",
                  f"let held_{direction} = -1",
                  f"meas tran out_{direction} find v(out_quiet_{direction}) at={OUT_READ_US}u",
                  f"meas tran held_{direction} find v(xquiet_{direction}.sample) at={HELD_READ_US}u",
                  f"if out_{direction} < 0 or held_{direction} < 0",
                  f'  echo "ERROR: the quiet copy for the {direction} was not read"',
                  "  quit 1",
                  "end"]
    lines += ["", "* each copy's error in mV, and the largest of each window", "let worst_p1e = 0",
              "let worst_adc = 0"]
    for window, direction, offset in copies:
        name = copy_name(window, direction, offset)
        probe, quiet, at = ((f"v(out_{name})", f"out_{direction}", OUT_READ_US) if window == "p1e"
                            else (f"v(x{name}.sample)", f"held_{direction}", HELD_READ_US))
        lines += [f"let read_{name} = -1",
                  f"meas tran read_{name} find {probe} at={at}u",
                  f"if read_{name} < 0",
                  f'  echo "ERROR: the copy {name} was not read"',
                  "  quit 1",
                  "end",
                  f"let step_{name}_mv = (read_{name} - {quiet}) * 1000",
                  f'echo "step_{name}_mv = $&step_{name}_mv"',
                  f"let error = abs(step_{name}_mv)",
                  f"let worst_{window} = (worst_{window} + error + abs(worst_{window} - error)) / 2"]
    lines += ['echo "supply_step_p1e_mv = $&worst_p1e"',
              'echo "supply_step_adc_mv = $&worst_adc"',
              "let worst = (worst_p1e + worst_adc + abs(worst_p1e - worst_adc)) / 2",
              'echo "supply_step_mv = $&worst"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep_copies():
    copies = [("p1e", direction, offset) for direction in DIRECTIONS for offset in P1E_OFFSETS_NS]
    copies += [("adc", direction, offset) for direction in DIRECTIONS for offset in ADC_OFFSETS_NS]
    return copies


def main():
    copies = sweep_copies()
    for old in HERE.glob("sweep_*.sp"):
        old.unlink()
    for number, first in enumerate(range(0, len(copies), COPIES_PER_DECK), 1):
        part = copies[first:first + COPIES_PER_DECK]
        (HERE / f"sweep_{number}.sp").write_text(
            deck(f"mobsca supply steps, full sweep part {number}: 50 mV steps of vdd at offsets across p1e and the ADC's edge", part))


if __name__ == "__main__":
    main()
