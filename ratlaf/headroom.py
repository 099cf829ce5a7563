"""Headroom windows of the DVCCCTA, the DAC output and the buffer at ss_cold, from the gm/ID tables."""

import argparse
from pathlib import Path

from ratlaf import gmid

CORNER = "ss_cold"
VDD = 1.62
VCM = 0.95
K = 22
IREF_HALF = 5e-6
RX_AT_5UA = 10.5e3
RX_EXPONENT = 0.6

# (code, XF swing, Z swing, common-mode swing of I1's first DVCC pair), in V
CASES = {
    "trimmed code 53, signal peaks": (53, 0.075, 0.050, 0.090),
    "code 63, small signals": (63, 0.0, 0.0, 0.0),
}

# drain current of each device per unit of IB (or ID), from the cell's operating point at 5 uA
SHARE = {"ib1": 0.75, "pdiode": 0.78, "top": 0.80, "shift": 0.85, "bot": 0.75, "out": 2.2, "tail": 1.03,
         "pair": 0.52, "load": 1.03, "ta_side": 1.53, "ta_tail": 3.06}


def windows(ib, swing_xf, swing_z, swing_cm, folder):
    """Each stack as (name, margin in V): what the supply leaves less what the devices need."""
    def at(device, length, vsb, share, width):
        return gmid.at_density(device, CORNER, length, vsb, share * ib / width, folder)

    # class-AB peak of each follower: i = Iq (1 + ix / 4 Iq)^2 for square-law halves, ix = XF swing / Rx
    quiet = SHARE["ib1"] * ib
    peak = (1 + swing_xf / (RX_AT_5UA * (5e-6 / ib) ** RX_EXPONENT) / (4 * quiet)) ** 2

    ib1 = at("pfet_01v8_lvt", 2.0, 0.0, SHARE["ib1"], 48)
    # the native stack of four acts as one device of a quarter of the width at L 0.9
    native = at("nfet_03v3_nvt", 0.9, 0.8, SHARE["ib1"], 4.8 / 4)
    pdiode = at("pfet_01v8_lvt", 1.0, 0.0, SHARE["pdiode"], 14)
    nsink = at("nfet_01v8_lvt", 4.0, 0.0, SHARE["pdiode"], 48)
    follower = at("nfet_03v3_nvt", 0.9, 0.8, SHARE["top"] * peak, 4.8 / 4)
    top = at("pfet_01v8_lvt", 2.0, 0.0, SHARE["top"] * peak, 48)
    shift = at("nfet_03v3_nvt", 0.9, 0.8, SHARE["shift"], 8)
    bot = at("nfet_01v8_lvt", 2.0, 0.0, SHARE["bot"] * peak, 8)
    pfollower = at("pfet_01v8_lvt", 1.0, 0.0, SHARE["bot"] * peak, 14)
    pair = at("nfet_01v8_lvt", 1.0, 0.4, SHARE["pair"], 4)
    tail = at("nfet_01v8_lvt", 4.0, 0.0, SHARE["tail"], 64)
    load = at("pfet_01v8_lvt", 0.5, 0.0, SHARE["load"], 8)
    out = at("pfet_01v8_lvt", 0.5, 0.0, SHARE["out"], 16)
    ta = at("nfet_01v8_lvt", 1.0, 0.4, SHARE["ta_side"], 3)
    ta_tail = at("nfet_01v8_lvt", 4.0, 0.0, SHARE["ta_tail"], 192)
    ta_load = at("pfet_01v8_lvt", 2.0, 0.0, SHARE["ta_side"], 20)
    cell_diode = at("pfet_01v8_lvt", 2.0, 0.0, 1.0, 64)
    dac_cascode = at("nfet_01v8_lvt", 1.0, 0.0, 1.0, 16)
    dac_unit = at("nfet_01v8_lvt", 2.0, 0.0, 1.0, 16)

    # reference buffer at its fixed 10 uA bias, the pair at VCM (REF follows it)
    buffer_pair = gmid.at_density("nfet_01v8_lvt", CORNER, 1.0, 0.4, 5e-6 / 4, folder)
    buffer_tail = gmid.at_density("nfet_01v8_lvt", CORNER, 1.0, 0.0, 10e-6 / 4, folder)
    buffer_load = gmid.at_density("pfet_01v8_lvt", CORNER, 0.5, 0.0, 5e-6 / 7, folder)
    buffer_out = gmid.at_density("pfet_01v8_lvt", CORNER, 0.5, 0.0, 53e-6 / 63, folder)

    level_shift = top["vgs"] - shift["vgs"]
    return [
        ("X input branch, top: XMP_ib1 and the native diode stack above XF",
         VDD - ib1["vdsat"] - native["vgs"] - (VCM + swing_xf)),
        ("X input branch, bottom: PMOS diode and XMN_ib1 below XF",
         (VCM - swing_xf) - pdiode["vgs"] - nsink["vdsat"]),
        ("NMOS follower: its drain under the level-shifted top mirror",
         VDD - level_shift - VCM - follower["vdsat"]),
        ("top Z mirror input XMP_top1 (VSG less the shifter's VGS)", level_shift - top["vdsat"]),
        ("PMOS follower: X over the bottom mirror diode", VCM - bot["vgs"] - pfollower["vdsat"]),
        ("Z node, top: XMP_top2", VDD - top["vdsat"] - (VCM + swing_z)),
        ("Z node, bottom: XMN_bot2", (VCM - swing_z) - bot["vdsat"]),
        ("DVCC pair and tail under the lowest common mode", (VCM - swing_cm) - pair["vgs"] - tail["vdsat"]),
        ("DVCC pair drain under its PMOS load",
         VDD - load["vgs"] - (VCM + swing_cm - pair["vgs"]) - pair["vdsat"]),
        ("DVCC output stage XMP_out over XF", VDD - out["vdsat"] - (VCM + swing_xf)),
        ("TA pair and tail under the lowest Z", (VCM - swing_z) - ta["vgs"] - ta_tail["vdsat"]),
        ("TA output in a lossy cell (O on Z) under its PMOS load", VDD - ta_load["vdsat"] - (VCM + swing_z)),
        ("DAC output: cell's IB diode over the cascoded sink",
         VDD - cell_diode["vgs"] - dac_cascode["vdsat"] - dac_unit["vdsat"]),
        ("buffer input pair and tail under VCM", VCM - buffer_pair["vgs"] - buffer_tail["vdsat"]),
        ("buffer pair drain under its PMOS load",
         VDD - buffer_load["vgs"] - (VCM - buffer_pair["vgs"]) - buffer_pair["vdsat"]),
        ("buffer output stage over REF", VDD - buffer_out["vdsat"] - VCM),
    ]


def table(folder):
    lines = []
    for case, (code, swing_xf, swing_z, swing_cm) in CASES.items():
        ib = IREF_HALF * (K + code) / (K + 32)
        lines += [case, "-" * len(case), "",
                  f"IB = ID = {ib * 1e6:.2f} uA, VDD = {VDD} V, VCM = {VCM} V, XF swing {1000 * swing_xf:.0f} mV, "
                  f"Z swing {1000 * swing_z:.0f} mV, pair common mode {1000 * swing_cm:.0f} mV.", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 70 15 15", "",
                  "   * - Stack", "     - Margin (mV)", "     - At least 50 mV"]
        for name, margin in windows(ib, swing_xf, swing_z, swing_cm, folder):
            lines += [f"   * - {name}", f"     - {1000 * margin:.0f}", f"     - {'yes' if margin >= 0.05 else 'no'}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gmid", default="build/gmid")
    parser.add_argument("--out", default="doc/headroom_windows.rst")
    args = parser.parse_args(argv)
    text = (".. Generated by ratlaf/headroom.py from the gm/ID tables (make headroom); do not edit.\n\n"
            + table(args.gmid))
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
