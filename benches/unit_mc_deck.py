#!/usr/bin/env python3
"""Types out benches/unit_mc.sp, a regular deck of 25 comparators (200 units)."""

import pathlib

COPIES = 25
DECK = pathlib.Path(__file__).resolve().parent / "unit_mc.sp"


def text():
    currents = " ".join(f"i(vdip{copy})" for copy in range(1, COPIES + 1))
    lines = [
        "DAPPLE-TRIP unit offset Monte Carlo, 200 units at the integration operating point",
        "* Written by benches/unit_mc_deck.py; edit that script, not this deck.",
        ".include ../circuits/dt_comparator.sp",
        "",
        "* supplies, tail on, both inputs on the reference",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vclkc clkc 0 {vdd}",
        "vinp inp 0 {vref}",
        "vinn inn 0 {vref}",
        "",
        "* dip and din level at mid-integration, from unit_mc_bias.inc written by unit_mc.py",
        ".include unit_mc_bias.inc",
        "vmid mid 0 {vmid}",
        ".csparam vdd_level={vdd}",
        ".csparam vinp_up={vref+0.5m}",
        ".csparam vinn_down={vref-0.5m}",
        "",
        "* word lines, shared by every copy",
        *[f"va{unit} a{unit} 0 0" for unit in range(8)],
        "",
        f"* {COPIES} comparators, each unit and its drain switch its own mismatch draw",
    ]
    for copy in range(1, COPIES + 1):
        lines += [f"xcmp{copy} inp inn clkc a0 a1 a2 a3 a4 a5 a6 a7 dip{copy} din{copy} vdd vss dt_comparator",
                  f"vdip{copy} mid dip{copy} 0",
                  f"vdin{copy} mid din{copy} 0"]
    lines += ["", "* KLU gave the same currents to seven digits in half the run time of the default solver",
              ".options klu", "", ".control", "* one unit alone on dip, so each copy's dip current is that unit's"]
    for unit in range(8):
        lines += [f"alter va{unit} $&vdd_level", "op", f"write unit{unit}.raw {currents}", f"alter va{unit} 0"]
    lines += ["", "* word 00001111, then 1 mV of differential input, for the units' transconductance"]
    lines += [f"alter va{unit} $&vdd_level" for unit in range(4)]
    lines += ["op", f"write balanced.raw {currents}",
              "alter vinp $&vinp_up", "alter vinn $&vinn_down",
              "op", f"write tilted.raw {currents}",
              "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    DECK.write_text(text())
