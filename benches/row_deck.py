#!/usr/bin/env python3
# ==============================================================================
# row_deck.py                   Writes the tcam_row write and search testbench
# ==============================================================================
"""Type out benches/row.sp, whose per-column lines are regular."""

from pathlib import Path

# Stored pattern, column 0 first
PATTERN = "10X110X01X01001X"
KEY_MATCH = "1011100010010010"
MISMATCH_COLUMN = 12

BANNER = "* " + "=" * 78


def matches(key):
    return all(value in ("X", bit) for value, bit in zip(PATTERN, key))


def key_mismatch():
    bits = list(KEY_MATCH)
    bits[MISMATCH_COLUMN] = "1" if bits[MISMATCH_COLUMN] == "0" else "0"
    return "".join(bits)


def encode(value):
    """(D1, D0) of one stored value."""
    return {"1": (1, 0), "0": (0, 1), "X": (0, 0)}[value]


def title(text):
    return ["", BANNER, f"* {text}", BANNER]


def deck():
    n = len(PATTERN)
    mismatch = key_mismatch()
    assert matches(KEY_MATCH) and not matches(mismatch)
    lines = [
        "row: ternary write, match and one-bit mismatch on tcam_row",
        BANNER,
        "* row.sp" + "Ternary write and search of one TCAM row".rjust(71),
        BANNER,
        "",
        ".include ../cells/tcam16t.spice",
        ".include ../cells/tcam_col.spice",
        ".include ../cells/tcam_row.spice",
        ".include ../cells/lvl_shift.spice",
        ".include ../cells/wl_drv.spice",
    ]

    lines += title("Supplies")
    lines += [
        "* Stands in for the 200 pF reservoir; the system bench uses its own VPP.",
        ".param vpp_bench=1.20",
        "VDD  vdd    0 {vdd}",
        "VSS  vss    0 0",
        "VVPP vpp_in 0 {vpp_bench}",
        "RVPP vpp_in vpp 2",
    ]

    lines += title("Control stimulus")
    lines += [
        "* Write 1.0 to 4.0 ns with the wordline 1.5 to 3.5 ns. Each search",
        "* releases PREB, raises SE 0.2 ns later and SENSE 2.5 ns after SE, which",
        "* leaves room for the slow corner: the match search from 5.0 ns, the",
        "* mismatch search from 9.2 ns.",
        ".param tchk=4.5n tsense1=7.7n tsample1=8.2n tsense2=11.9n tsample2=12.4n",
        "VWLSEL wlsel_in 0 pwl(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0)",
        "VWE    we_in    0 pwl(0 0 1.0n 0 1.05n {vdd} 4.0n {vdd} 4.05n 0)",
        "VPREB  preb_in  0 pwl(0 0 5.0n 0 5.05n {vdd} 8.6n {vdd} 8.65n 0"
        " 9.2n 0 9.25n {vdd} 12.8n {vdd} 12.85n 0)",
        "VSE    se_in    0 pwl(0 0 5.2n 0 5.25n {vdd} 8.4n {vdd} 8.45n 0"
        " 9.4n 0 9.45n {vdd} 12.6n {vdd} 12.65n 0)",
        "VSENSE sense_in 0 pwl(0 0 7.7n 0 7.75n {vdd} 8.4n {vdd} 8.45n 0"
        " 11.9n 0 11.95n {vdd} 12.6n {vdd} 12.65n 0)",
        "RWLSEL wlsel_in wlsel 1k",
        "RWE    we_in    we    1k",
        "RPREB  preb_in  preb  1k",
        "RSE    se_in    se    1k",
        "RSENSE sense_in sense 1k",
    ]

    lines += title("Data and key stimulus")
    lines += [
        f"* Pattern {PATTERN} (column 0 first), match key {KEY_MATCH},",
        f"* mismatch key {mismatch}. Every input has its own 1 kohm from a shared",
        "* high or low source; column key lines that change have their own source.",
        "VHIGH high_in 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "VLOW  low_in  0 0",
    ]
    for i, value in enumerate(PATTERN):
        d1, d0 = encode(value)
        lines.append(f"RD1_{i:<2d} {'high_in' if d1 else 'low_in ':7s} d1_{i} 1k")
        lines.append(f"RD0_{i:<2d} {'high_in' if d0 else 'low_in ':7s} d0_{i} 1k")
    for i in range(n):
        first, second = KEY_MATCH[i], mismatch[i]
        if first == second:
            lines.append(f"RKEY_{i:<2d} {'high_in' if first == '1' else 'low_in ':7s} key_{i} 1k")
        else:
            start = "{vdd}" if first == "1" else "0"
            end = "{vdd}" if second == "1" else "0"
            lines.append(f"VKEY_{i} key_{i}_in 0 pwl(0 0 0.2n 0 0.25n {start} 8.8n {start} 8.85n {end})")
            lines.append(f"RKEY_{i:<2d} key_{i}_in key_{i} 1k")

    lines += title("Wordline path and row")
    ports = (["wl"] + [f"d1_{i}" for i in range(n)] + [f"d0_{i}" for i in range(n)]
             + [f"key_{i}" for i in range(n)] + ["we", "preb", "se", "sense", "match", "vdd", "vss"])
    lines += [
        "XLS  wlsel wlsel_hv wlsel_hvb vdd vpp vss lvl_shift",
        "XWLD wlsel_hvb wl vpp vss wl_drv",
        "CwWLSEL wlsel_hvb vss 2f $ level shifter to driver",
    ]
    row, current = [], "XROW"
    for port in ports + ["tcam_row"]:
        if len(current) + len(port) + 1 > 79:
            row.append(current)
            current = "+"
        current += " " + port
    lines += row + [current]
    lines += [
        "* Next stage of MATCH",
        "XPLD matchb match vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u",
        "XNLD matchb match vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u",
        "CwMATCH match vss 2f",
    ]

    lines += title("Initial state, every stored bit opposite to the pattern")
    ic = []
    for i, value in enumerate(PATTERN):
        d1, d0 = encode(value)
        for half, bit in (("1", d1), ("0", d0)):
            q, qb = ("0", "{vdd}") if bit else ("{vdd}", "0")
            ic.append(f"v(xrow.xcol{i}.xcell.q{half})={q} v(xrow.xcol{i}.xcell.qb{half})={qb}")
    lines += [f".ic {ic[k]} {ic[k + 1]}" for k in range(0, len(ic), 2)]

    lines += title("Analysis")
    saves = ["v(wl)", "v(match)", "v(xrow.ml)", "i(VVPP)"]
    for i in range(n):
        saves += [f"v(xrow.xcol{i}.xcell.q1)", f"v(xrow.xcol{i}.xcell.qb1)",
                  f"v(xrow.xcol{i}.xcell.q0)", f"v(xrow.xcol{i}.xcell.qb0)"]
    lines += [f".save {' '.join(saves[k:k + 4])}" for k in range(0, len(saves), 4)]
    lines += [".tran 5p 12.9n"]

    lines += title("Stored bits, one error per wrong bit")
    for i, value in enumerate(PATTERN):
        d1, d0 = encode(value)
        cell = f"xrow.xcol{i}.xcell"
        lines.append(f".meas tran s1_{i} find par('v({cell}.q1)-v({cell}.qb1)') at=tchk")
        lines.append(f".meas tran s0_{i} find par('v({cell}.q0)-v({cell}.qb0)') at=tchk")
        lines.append(f".meas tran bit_errors_{i} param='0.5*abs(sgn(s1_{i})-({2 * d1 - 1}))"
                     f"+0.5*abs(sgn(s0_{i})-({2 * d0 - 1}))'")

    lines += title("Search results")
    lines += [
        ".meas tran match_v    find v(match) at=tsample1",
        ".meas tran mismatch_v find v(match) at=tsample2",
        ".meas tran search_errors param='0.5-0.5*sgn(match_v-0.5*vdd)+0.5+0.5*sgn(mismatch_v-0.5*vdd)'",
    ]

    lines += title("Figures")
    total = "+".join(f"bit_errors_{i}" for i in range(n))
    lines += [
        f".meas tran cam_errors param='{total}+search_errors'",
        "",
        "* Write time, wordline at half VPP to the last stored node crossing",
        ".meas tran t_wl when v(wl)='0.5*vpp_bench' rise=1",
    ]
    for i in range(n):
        cell = f"xrow.xcol{i}.xcell"
        lines.append(f".meas tran t1_{i} when v({cell}.q1)=v({cell}.qb1) cross=1")
        lines.append(f".meas tran t0_{i} when v({cell}.q0)=v({cell}.qb0) cross=1")
    latest = "0"
    for i in range(n):
        latest = f"max({latest},max(t1_{i},t0_{i}))"
    lines += [f".meas tran write_ps param='1e12*({latest}-t_wl)'"]
    lines += [
        "",
        "* Matchline at the sense edge, match less mismatch",
        ".meas tran ml_match_v    find v(xrow.ml) at=tsense1",
        ".meas tran ml_mismatch_v find v(xrow.ml) at=tsense2",
        ".meas tran sense_margin_v param='ml_match_v-ml_mismatch_v'",
        "",
        "* VPP charge over the write, wordline path and row together",
        ".meas tran q_vpp integ i(VVPP) from=1.4n to=4.4n",
        ".meas tran vpp_write_fc param='-1e15*q_vpp'",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("row.sp").write_text(deck())
