#!/usr/bin/env python3
"""Writes benches/mode/window.sp, the mode-change window deck: one pair of copies for each offset."""

from pathlib import Path

OFFSETS_NS = [0, 20, 40, 60, 80, 120, 200]
CLOCK_RISE_NS = 5000


def deck(offsets):
    lines = [
        "mobsca mode-change window: gain5 changed in the autozero phase at offsets before the rise of clk",
        "* written by benches/mode/window.py",
        ".param vdd=1.8",
        ".include benches/ripple_copy.spice",
        "",
        "* KLU runs the whole-circuit transient about a third faster than the default solver",
        ".option klu",
        "",
        "vdd vdd 0 {vdd}",
        "vclk clk_s 0 pulse(0 {vdd} 1u 1n 1n 999n 2u)",
        "vadc adc_s 0 pulse(0 {vdd} 1u 1n 1n 994n 2u)",
        "vadcb adcb_s 0 pulse({vdd} 0 1u 1n 1n 994n 2u)",
        "vhigh high 0 {vdd}",
        "",
        "* copies that keep their setting, 100 mV on every copy",
        "xten vdd vdd 0 clk_s adc_s adcb_s 0 out_ten ripple_copy vin=0.1",
        "xfive vdd vdd 0 clk_s adc_s adcb_s high out_five ripple_copy vin=0.1",
        "",
        "* gain5 changed d ns before the rise of clk at 5 us, up on one copy and down on another, with",
        "* 1 ns edges through 200 ohm",
    ]
    for offset in offsets:
        start = CLOCK_RISE_NS - offset
        lines += [
            f"vup{offset} up{offset}_s 0 pwl(0 0 {start}n 0 {start + 1}n {{vdd}})",
            f"rup{offset} up{offset}_s up{offset} 200",
            f"xup{offset} vdd vdd 0 clk_s adc_s adcb_s up{offset} out_up{offset} ripple_copy vin=0.1",
            f"vdown{offset} down{offset}_s 0 pwl(0 {{vdd}} {start}n {{vdd}} {start + 1}n 0)",
            f"rdown{offset} down{offset}_s down{offset} 200",
            f"xdown{offset} vdd vdd 0 clk_s adc_s adcb_s down{offset} out_down{offset} ripple_copy vin=0.1",
        ]
    saved = " ".join(f"v(out_up{offset}) v(out_down{offset})" for offset in offsets)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save v(out_ten) v(out_five) {saved}",
        "tran 1n 6.1u 0 5n",
        "",
        "* out at the end of the hold phase that follows the change, 5 ns before the ADC switch opens",
        "let ten = -1",
        "let five = -1",
        "meas tran ten find v(out_ten) at=5.99u",
        "meas tran five find v(out_five) at=5.99u",
        "if ten < 0 or five < 0",
        '  echo "ERROR: the reference copies were not read"',
        "  quit 1",
        "end",
        "",
        "* Errors in % of the new setting's swing. The window is the smallest offset at which, and at",
        "* every larger one, both directions are within 0.1 %.",
        "let window_ns = -1",
        "foreach offset " + " ".join(str(offset) for offset in offsets),
        "  let up = -1",
        "  let down = -1",
        "  meas tran up find v(out_up$offset) at=5.99u",
        "  meas tran down find v(out_down$offset) at=5.99u",
        "  if up < 0 or down < 0",
        '    echo "ERROR: a changed copy was not read at $offset ns"',
        "    quit 1",
        "  end",
        "  let up_pct = (up - five) / (five - 0.35) * 100",
        "  let down_pct = (down - ten) / (ten - 0.35) * 100",
        '  echo "up_pct_$offset = $&up_pct"',
        '  echo "down_pct_$offset = $&down_pct"',
        "  if abs(up_pct) > 0.1 or abs(down_pct) > 0.1",
        "    let window_ns = -1",
        "  else",
        "    if window_ns < 0",
        "      let window_ns = $offset",
        "    end",
        "  end",
        "end",
        "if window_ns < 0",
        f'  echo "ERROR: the sample is still spoiled with the change {offsets[-1]} ns before the rise of clk"',
        "  quit 1",
        "end",
        'echo "window_ns = $&window_ns"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(deck(OFFSETS_NS))
