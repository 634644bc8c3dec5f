#!/usr/bin/env python3
"""Type out the trim DAC of cells/error_amp.spice"""

import pathlib
import sys

BEGIN = "* trim DAC, typed out by cells/trim_dac.py from here to its end line\n"
END = "* end of trim DAC\n"
UNIT = "sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58"
SWITCH = "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42"
INVERTER_P = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
INVERTER_N = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42"
SIZES = """\
* Every unit is 1 um by 10 um, 10 um2 for matching and deep saturation at about 9 nA.
* The steering switches are low-threshold 0.42/0.5 devices, fully on with their
* gate at 0 and their source near 1.2 V. The bit inverters are minimum size.
"""
BITS = 6
REFERENCE_UNITS = 8


def section():
    lines = [BEGIN, SIZES]

    # Reference diode units
    lines.append("\n* reference, eight units\n")
    for unit in range(1, REFERENCE_UNITS + 1):
        lines.append(f"xmtref_{unit} iref_trim trim_gate vdd vdd {UNIT}\n")

    # Binary-weighted bits, one instance a unit
    for bit in range(BITS):
        units = 2**bit
        lines.append(f"\n* bit {bit}, {units} unit{'s' if units > 1 else ''}\n")
        for unit in range(1, units + 1):
            lines.append(f"xmt{bit}_{unit} t{bit} trim_gate vdd vdd {UNIT}\n")
        lines.append(f"xinv{bit}_p trim{bit}_n trim{bit} vdd vdd {INVERTER_P}\n")
        lines.append(f"xinv{bit}_n trim{bit}_n trim{bit} vss vss {INVERTER_N}\n")
        lines.append(f"xst{bit}_a drain_a trim{bit} t{bit} vdd {SWITCH}\n")
        lines.append(f"xst{bit}_b drain_b trim{bit}_n t{bit} vdd {SWITCH}\n")

    # Centring unit, always on
    lines.append("\n* centring unit, one unit always into drain_a\n")
    lines.append("* It moves the code grid by half a step. With no mismatch the null then sits\n")
    lines.append("* 0.20 to 0.34 of a step from a decision at the three corners, so the supply at\n")
    lines.append("* which the part calibrates does not pick the code.\n")
    lines.append(f"xmtc_1 drain_a trim_gate vdd vdd {UNIT}\n")

    # Half-step cell, two units in series
    lines.append("\n* half step, two units in series, to drain_a while hold is high\n")
    lines.append(f"xmth_1 th_mid trim_gate vdd vdd {UNIT}\n")
    lines.append(f"xmth_2 th trim_gate th_mid vdd {UNIT}\n")
    lines.append(f"xsth_a drain_a hold_n th vdd {SWITCH}\n")
    lines.append(f"xsth_b drain_b hold th vdd {SWITCH}\n")

    lines.append(END)
    return "".join(lines)


def main():
    path = pathlib.Path(__file__).with_name("error_amp.spice")
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"{path}: expected one begin and one end line of the trim DAC")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + section() + tail)
    print(f"trim_dac: wrote {path}")


if __name__ == "__main__":
    main()
