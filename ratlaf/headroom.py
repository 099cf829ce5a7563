"""Headroom windows of the DVCCCTA, the DAC output and the buffer at ss_cold, from the gm/ID tables."""

import argparse
from pathlib import Path

from ratlaf import gmid, trim

CORNER = "ss_cold"
VDD = 1.62
VCM = 1.015
# the DAC's always-on units (bias_dac), and its units at each code from the trim's count
K = 26
IREF_HALF = 5e-6
RX_AT_5UA = 9.34e3
RX_EXPONENT = 0.6
# the native stack: three devices of L 0.9, read from the composite table
STACK = "nfet_03v3_nvt_stack"
STACK_LENGTH = 2.7
STACK_VSB = 1.0

# (code, XF swing, Z swing, common-mode swing of I1's first DVCC pair), in V
CASES = {
    "trimmed code 32, signal peaks": (32, 0.075, 0.050, 0.090),
    "code 63, small signals": (63, 0.0, 0.0, 0.0),
}

# drain current of each device per unit of IB (or ID), from the cell's operating point at 5 uA
SHARE = {"ib1": 0.87, "pdiode": 0.9, "follower": 0.88, "fold": 3.2, "out": 6.0, "tail": 3.0,
         "pair": 3.0, "load": 6.0, "ta_side": 2.7, "ta_tail": 5.4, "unit": 0.125}


def bias(code):
    """IB = ID at a code: the DAC's K + units, with code 32 at half of IREF."""
    return IREF_HALF * (K + trim.units(code)) / (K + trim.units(32))


def windows(ib, swing_xf, swing_z, swing_cm, folder, vcm=VCM):
    """Each stack as (name, margin in V): what the supply leaves less what the devices need."""
    def at(device, length, vsb, share, width):
        return gmid.at_density(device, CORNER, length, vsb, share * ib / width, folder)

    # class-AB swing of each follower: i = Iq (1 +- ix / 4 Iq)^2 for square-law halves, ix = XF swing / Rx
    quiet = SHARE["follower"] * ib
    ix = swing_xf / (RX_AT_5UA * (5e-6 / ib) ** RX_EXPONENT)
    peak = (1 + ix / (4 * quiet)) ** 2
    valley = (1 - ix / (4 * quiet)) ** 2

    ib1 = at("pfet_01v8_lvt", 2.0, 0.0, SHARE["ib1"], 56)
    native = at(STACK, STACK_LENGTH, STACK_VSB, SHARE["ib1"], 4)
    pdiode = at("pfet_01v8_lvt", 1.0, 0.0, SHARE["pdiode"], 8)
    nsink = at("nfet_01v8_lvt", 4.0, 0.0, SHARE["pdiode"], 56)
    follower = at(STACK, STACK_LENGTH, STACK_VSB, SHARE["follower"] * peak, 4)
    pfollower = at("pfet_01v8_lvt", 1.0, 0.0, SHARE["follower"] * peak, 8)
    bot = at("nfet_01v8_lvt", 2.0, 0.0, SHARE["follower"] * peak, 2)

    # the fold: ndrain and fold2's drain sit near ngate, because vcas hangs a native VGS and a replica of
    # the common gate's VSG under ngate; they follow XF, and ndrain moves with the common gate's current
    ngate = vcm + native["vgs"]
    vtop = ngate - at("nfet_03v3_nvt", 0.9, 0.8, SHARE["unit"], 16)["vgs"]
    cg_replica = at("pfet_01v8", 0.35, 0.0, SHARE["unit"], 16)
    source = at("pfet_01v8", 2.0, 0.0, SHARE["fold"], 128)
    cg_low = at("pfet_01v8", 0.35, 0.0, SHARE["fold"] - SHARE["follower"] * peak, 64)
    cg_high = at("pfet_01v8", 0.35, 0.0, SHARE["fold"] - SHARE["follower"] * valley, 64)
    fold_cascode = at("pfet_01v8", 0.35, 0.0, SHARE["fold"], 88)
    fold_mirror = at("nfet_01v8_lvt", 2.0, 0.0, SHARE["fold"] - SHARE["follower"] * valley, 5)
    vcas = vtop - cg_replica["vgs"]
    # XF at its peak is the follower's peak and the common gate's least current, and the other way round
    ndrain_peak = vcas + swing_xf + cg_low["vgs"]
    ndrain_trough = vcas - swing_xf + cg_high["vgs"]
    ndrain_low, ndrain_high = min(ndrain_peak, ndrain_trough), max(ndrain_peak, ndrain_trough)

    # fold mirror cascodes on REF (wide-swing), and the bottom mirror's native cascode on its replica stack
    fold_cascode_n = at("nfet_01v8_lvt", 0.5, 0.4, SHARE["fold"] - SHARE["follower"] * valley, 8)
    fold_mirror_drain = vcm - fold_cascode_n["vgs"]
    bot_rest = at("nfet_01v8_lvt", 2.0, 0.0, SHARE["follower"], 2)
    bot_cascode = at("nfet_03v3_nvt", 0.9, 0.4, SHARE["follower"] * peak, 16)
    bot_replica = at("nfet_03v3_nvt", 0.9, 0.4, 2 * SHARE["unit"], 8)
    replica_source = at("pfet_01v8_lvt", 2.0, 0.0, 2 * SHARE["unit"], 16)

    # TA: the mirror's drains sit a cascode VSG above vcp, a pfet_01v8 diode's VSG under VDD
    ta_bias = at("pfet_01v8", 4.0, 0.0, SHARE["unit"], 1)
    ta_cascode = at("pfet_01v8", 0.5, 0.0, SHARE["ta_side"], 128)
    ta_vsd = ta_bias["vgs"] - ta_cascode["vgs"]
    # the pair's cascodes hang from vtop too
    ta_pair_cascode = at("nfet_01v8_lvt", 1.0, 0.4, SHARE["ta_side"], 16)
    ta_pair_drain = vtop - ta_pair_cascode["vgs"]

    pair = at("nfet_01v8_lvt", 2.0, 0.4, SHARE["pair"], 8)
    tail = at("nfet_01v8_lvt", 2.0, 0.0, SHARE["tail"], 48)
    load = at("pfet_01v8_lvt", 0.5, 0.0, SHARE["load"], 6.3)
    out = at("pfet_01v8_lvt", 0.5, 0.0, SHARE["out"], 6.3)
    ta = at("nfet_01v8_lvt", 2.0, 0.4, SHARE["ta_side"], 3.2)
    ta_tail = at("nfet_01v8_lvt", 4.0, 0.0, SHARE["ta_tail"], 336)
    ta_load = at("pfet_01v8_lvt", 1.0, 0.0, SHARE["ta_side"], 16)
    cell_diode = at("pfet_01v8_lvt", 2.0, 0.0, 1.0, 64)
    dac_cascode = at("nfet_01v8_lvt", 1.0, 0.0, 1.0, 16)
    dac_unit = at("nfet_01v8_lvt", 2.0, 0.0, 1.0, 16)

    return [
        ("X input branch, top: XMP_ib1 and the native diode stack above XF",
         VDD - ib1["vdsat"] - native["vgs"] - (vcm + swing_xf)),
        ("X input branch, bottom: PMOS diode and XMN_ib1 below XF",
         (vcm - swing_xf) - pdiode["vgs"] - nsink["vdsat"]),
        ("NMOS follower stack: X to its drain at ngate at the follower's peak", ndrain_peak - vcm - follower["vdsat"]),
        ("fold sources XMP_fold1 and XMP_fold2 under ndrain", VDD - ndrain_high - source["vdsat"]),
        ("common gate XMP_cg over the fold mirror's diode", ndrain_low - fold_mirror["vgs"] - cg_high["vdsat"]),
        ("fold2's cascode XMP_fc over Z", vcas + fold_cascode["vgs"] - (vcm + swing_z) - fold_cascode["vdsat"]),
        ("PMOS follower: X over the bottom mirror diode", vcm - bot["vgs"] - pfollower["vdsat"]),
        ("fold mirror XMN_fd and XMN_fz under their cascodes on REF", fold_mirror_drain - fold_mirror["vdsat"]),
        ("fold mirror cascode XMN_fzc over its drain", (vcm - swing_z) - fold_mirror_drain - fold_cascode_n["vdsat"]),
        ("bottom mirror cascode XMN_b2c over bot1's VGS", (vcm - swing_z) - bot_rest["vgs"] - bot_cascode["vdsat"]),
        ("bottom cascode replica stack under XMP_bsi",
         VDD - bot_rest["vgs"] - bot_replica["vgs"] - replica_source["vdsat"]),
        ("DVCC pair and tail under the lowest common mode", (vcm - swing_cm) - pair["vgs"] - tail["vdsat"]),
        ("DVCC pair drain under its PMOS load",
         VDD - load["vgs"] - (vcm + swing_cm - pair["vgs"]) - pair["vdsat"]),
        ("DVCC output stage XMP_out over XF", VDD - out["vdsat"] - (vcm + swing_xf)),
        ("TA pair and tail under the lowest Z", (vcm - swing_z) - ta["vgs"] - ta_tail["vdsat"]),
        ("TA pair under its cascode on vtop", ta_pair_drain - ((vcm - swing_z) - ta["vgs"]) - ta["vdsat"]),
        ("TA pair cascode XMN_tacz under O in a lossy cell", (vcm - swing_z) - ta_pair_drain - ta_pair_cascode["vdsat"]),
        ("TA mirror XMP_ta2 under its cascode", ta_vsd - ta_load["vdsat"]),
        ("TA cascode XMP_tac2 over O in a lossy cell", VDD - ta_vsd - (vcm + swing_z) - ta_cascode["vdsat"]),
        ("TA diode-side cascode XMP_tac1", ta_load["vgs"] - ta_vsd - ta_cascode["vdsat"]),
        ("DAC output: cell's IB diode over the cascoded sink",
         VDD - cell_diode["vgs"] - dac_cascode["vdsat"] - dac_unit["vdsat"]),
    ]


# the reference buffer's supplies and the drain current of each device, in A, from its operating point at tt
BUFFER_CORNERS = {"ss_cold": 1.62, "ff_hot": 1.98}
BUFFER = {"source": 127e-6, "follower": 31e-6, "shunt": 97e-6, "half": 3.4e-6, "second": 6.8e-6}


def buffer_windows(corner, vdd, folder, vcm=VCM):
    """The reference buffer's stacks as (name, margin in V), with REF at VCM."""
    def at(device, length, vsb, current, width):
        return gmid.at_density(device, corner, length, vsb, current / width, folder)

    source = at("pfet_01v8_lvt", 1.0, 0.0, BUFFER["source"], 100)
    follower = at("pfet_01v8_lvt", 1.0, 0.0, BUFFER["follower"], 90)
    sink = at("nfet_01v8_lvt", 4.0, 0.0, BUFFER["follower"], 28)
    shunt = at("nfet_01v8_lvt", 0.25, 0.0, BUFFER["shunt"], 24)
    pair = at("nfet_01v8", 2.0, 0.4, BUFFER["half"], 8)
    cascode = at("nfet_01v8_lvt", 1.0, 0.4, BUFFER["half"], 20)
    tail = at("nfet_01v8_lvt", 2.0, 0.0, 2 * BUFFER["half"], 4)
    load = at("pfet_01v8_lvt", 4.0, 0.0, BUFFER["half"], 8)
    second_sink = at("nfet_01v8_lvt", 2.0, 0.0, BUFFER["second"], 4)
    second = at("pfet_01v8_lvt", 2.0, 0.0, BUFFER["second"], 8)

    # the follower's drain sits at the shunt's VGS and its gate a VSG under REF; the pair and its
    # cascodes both have their gates at VCM
    drain = shunt["vgs"]
    gate = vcm - follower["vgs"]
    pair_drain = vcm - cascode["vgs"]
    return [
        ("current source XMPS over REF", vdd - vcm - source["vdsat"]),
        ("follower XMPF over the shunt's gate", vcm - drain - follower["vdsat"]),
        ("follower's sink XMNF under the shunt's gate", drain - sink["vdsat"]),
        ("second stage sink XMN4 under the follower's gate", gate - second_sink["vdsat"]),
        ("second stage XMP4 over the follower's gate", vdd - gate - second["vdsat"]),
        ("input pair and tail under VCM", vcm - pair["vgs"] - tail["vdsat"]),
        ("input pair under its cascode", pair_drain - (vcm - pair["vgs"]) - pair["vdsat"]),
        ("cascode XMC2 under the mirror's diode", vdd - load["vgs"] - pair_drain - cascode["vdsat"]),
    ]


def buffer_table(folder):
    names = list(BUFFER_CORNERS)
    margins = {corner: buffer_windows(corner, vdd, folder) for corner, vdd in BUFFER_CORNERS.items()}
    title = "Reference buffer"
    lines = [title, "-" * len(title), "",
             f"REF at VCM = {VCM} V, the devices at their currents at rest. The corners are ss_cold "
             f"({BUFFER_CORNERS['ss_cold']} V) and ff_hot ({BUFFER_CORNERS['ff_hot']} V).", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 60 20 20", "",
             "   * - Stack"] + [f"     - {name} (mV)" for name in names]
    for row, (name, _) in enumerate(margins[names[0]]):
        lines.append(f"   * - {name}")
        lines += [f"     - {1000 * margins[corner][row][1]:.0f}" for corner in names]
    lines.append("")
    return "\n".join(lines)


def centre(folder):
    """VCM that leaves the most to the tightest window over both cases, and that margin."""
    rising, falling = [], []
    for code, swing_xf, swing_z, swing_cm in CASES.values():
        ib = bias(code)
        low = windows(ib, swing_xf, swing_z, swing_cm, folder, vcm=0.0)
        high = windows(ib, swing_xf, swing_z, swing_cm, folder, vcm=1.0)
        for (_, at_zero), (_, at_one) in zip(low, high):
            slope = at_one - at_zero
            if slope > 0.5:
                rising.append(at_zero)
            elif slope < -0.5:
                falling.append(at_zero)
    if not rising or not falling:
        raise ValueError("no window bounds VCM from both sides")
    # margins are at_zero + vcm on the rising side and at_zero - vcm on the falling side
    floor, ceiling = min(rising), min(falling)
    vcm = (ceiling - floor) / 2
    return vcm, floor + vcm


def table(folder):
    lines = []
    for case, (code, swing_xf, swing_z, swing_cm) in CASES.items():
        ib = bias(code)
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
    vcm, margin = centre(args.gmid)
    text = (".. Generated by ratlaf/headroom.py from the gm/ID tables (make headroom); do not edit.\n\n"
            + table(args.gmid)
            + buffer_table(args.gmid) + "\n"
            + f"Centre of the windows that VCM moves: {vcm:.3f} V, where the tightest of them keeps "
              f"{1000 * margin:.0f} mV.\n")
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
