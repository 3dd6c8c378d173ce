"""Tests of the divider's ratio table (kudmon/divider_ratios.csv) and its netlist.

The design-review case DR1 (hysteresis from shorting R_HYS), the table's
shape, and agreement between the table and cells/divider.spice, which
cells/divider.py writes from the same constants.
"""
import importlib.util
import pathlib
import re

import pytest

from kudmon import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "divider.spice"
VREF = 1.2


def table_rows():
    lines = [l for l in trim.TABLE.read_text().splitlines() if l and not l.startswith("#")]
    assert lines[0] == "code,pins,r_fall,r_rise"
    rows = [l.split(",") for l in lines[1:]]
    return [(int(c), p, float(rf), float(rr)) for c, p, rf, rr in rows]


@pytest.fixture(scope="module")
def rows():
    return table_rows()


def test_dr1_hysteresis_at_code_16_from_the_table(rows):
    _, _, rf, rr = rows[16]
    hyst_mv = (VREF / rr - VREF / rf) * 1e3
    assert hyst_mv == pytest.approx(60.0, abs=1.0)


def test_dr1_formula():
    # V_rise / V_fall = (1 - k) / (1 - k / r): shorting R_HYS lowers R_total too.
    k, r = 0.0212, 0.48
    v_fall = VREF / r
    hyst_mv = v_fall * ((1 - k) / (1 - k / r) - 1) * 1e3
    assert hyst_mv == pytest.approx(60.0, abs=1.0)
    # the plan's first figure (R_HYS = 2.4 % of R_below) gave about 32 mV: the formula must tell them apart
    k_old = 0.024 * r
    assert v_fall * ((1 - k_old) / (1 - k_old / r) - 1) * 1e3 == pytest.approx(31.7, abs=1.0)


def test_table_is_monotone_and_rise_below_fall(rows):
    assert [c for c, *_ in rows] == list(range(32))
    rf = [x[2] for x in rows]
    rr = [x[3] for x in rows]
    assert all(b < a for a, b in zip(rf, rf[1:]))
    assert all(b < a for a, b in zip(rr, rr[1:]))
    assert all(0 < r2 < r1 < 1 for r1, r2 in zip(rf, rr))


def test_code_16_is_2v50_within_half_a_step(rows):
    v = [VREF / x[2] for x in rows]
    half_step = min(v[16] - v[15], v[17] - v[16]) / 2
    assert abs(v[16] - 2.50) <= half_step


def test_steps_and_range(rows):
    # each code trims a reference r(c) / r(16) x 1.2 V to 2.50 V: equal steps of
    # 4/636 = 0.629 %, from 10.1 % above nominal (code 0, 700/636) to 9.4 % below
    # (code 31, 576/636)
    cover = [x[2] / rows[16][2] - 1 for x in rows]
    steps = [a - b for a, b in zip(cover, cover[1:])]
    assert min(steps) == pytest.approx(0.00629, abs=5e-5)
    assert max(steps) == pytest.approx(0.00629, abs=5e-5)
    assert cover[0] == pytest.approx(0.1006, abs=5e-4)
    assert cover[31] == pytest.approx(-0.0943, abs=5e-4)
    # thresholds at VREF = 1.2 V: 1.2 x 1325/700 and 1.2 x 1325/576
    v = [VREF / x[2] for x in rows]
    assert v[0] == pytest.approx(2.2714, abs=1e-4)
    assert v[31] == pytest.approx(2.7604, abs=1e-4)


@pytest.mark.parametrize("code,vref,hyst_mv", [
    # at VREF = 1.2 V: code 0 falls at 2.2714 V and rises at 1.2 x 1297/672 = 2.3161 V
    (0, 1.2, 44.6), (16, 1.2, 59.9), (31, 1.2, 79.7),
    # trimmed parts (falling threshold 2.50 V): the step scales with VREF / r
    (0, 1.2 * 700 / 636, 49.1), (31, 1.2 * 576 / 636, 72.2)])
def test_hysteresis_at_the_ends(rows, code, vref, hyst_mv):
    _, _, rf, rr = rows[code]
    assert (vref / rr - vref / rf) * 1e3 == pytest.approx(hyst_mv, abs=0.2)


def test_pins_column_inverts_bit_4(rows):
    for c, p, *_ in rows:
        assert p == format(c ^ 16, "05b")


def parse_netlist():
    """Units from VSS to each node of the string, the switch's node, and the unit sizes."""
    units, sizes, switch_node = [], set(), None
    for line in NETLIST.read_text().splitlines():
        f = line.split(";")[0].split()
        if not f:
            continue
        if f[0].startswith("xr") and "sky130_fd_pr__res_high_po" in f:
            a, b, body = f[1], f[2], f[3]
            assert body == "VSS"
            sizes.add(tuple(x for x in f[5:] if x.startswith(("w=", "l="))))
            units.append((a, b))
        elif f[0] == "xsw":
            assert f[3] == "VSS" and f[2] == "HYS"
            switch_node = f[1]
    nxt = dict(units)
    assert len(nxt) == len(units), "the string must be a simple chain"
    pos, node, k = {"VSS": 0}, "VSS", 0
    while node in nxt:
        node, k = nxt[node], k + 1
        pos[node] = k
    assert node == "VDD" and k == len(units), "the string must run from VSS to VDD"
    return pos, len(units), pos[switch_node], sizes


def test_table_matches_netlist(rows):
    pos, n, h, sizes = parse_netlist()
    assert len(sizes) == 1, f"one unit size only, found {sizes}"
    for c, _, rf, rr in rows:
        b = pos[f"tap{c:02d}"]
        assert rf == pytest.approx(b / n, abs=1e-9)
        assert rr == pytest.approx((b - h) / (n - h), abs=1e-9)
    assert h / n == pytest.approx(0.0212, abs=0.0002)


def test_mux_decodes_each_code_to_its_tap():
    """Walk the pass-device tree: each code's gates open one path, from tap c to TAP."""
    devs = []
    for line in NETLIST.read_text().splitlines():
        f = line.split(";")[0].split()
        if f and "sky130_fd_pr__nfet_05v0_nvt" in f:
            devs.append((f[1], f[2], f[3]))
    assert len(devs) == 62
    inv = {f"nt{i}": f"TRIM{i}" for i in range(5)}
    for code in range(32):
        pin = trim.pins(code)
        level = {f"TRIM{4 - i}": pin[i] == "1" for i in range(5)}
        on = lambda g: level[g] if g in level else not level[inv[g]]
        reach, grew = {"TAP"}, True
        while grew:
            grew = False
            for d, g, s in devs:
                if on(g) and (d in reach) != (s in reach):
                    reach |= {d, s}
                    grew = True
        taps = sorted(x for x in reach if re.fullmatch(r"tap\d\d", x))
        assert taps == [f"tap{code:02d}"], (code, taps)


MIM_CA, MIM_DW = 2.0e-15, 0.15   # F/um^2 and um, the kit's nominal MIM


def mims():
    """{(node_a, node_b): farad} of the netlist's MIMs, at the kit's nominal density."""
    caps = {}
    for line in NETLIST.read_text().splitlines():
        f = line.split(";")[0].split()
        if f and "sky130_fd_pr__cap_mim_m3_1" in f:
            w = float(next(x for x in f if x.startswith("w="))[2:])
            l = float(next(x for x in f if x.startswith("l="))[2:])
            key = (f[1], f[2])
            caps[key] = caps.get(key, 0.0) + MIM_CA * (w + MIM_DW) * (l + MIM_DW)
    return caps


def test_held_taps_split_as_the_string_in_both_hysteresis_states(rows):
    """Each held tap's MIMs (to VDD, to nh, to VSS) follow r_fall while nh = VDD
    (HYS = 0) and r_rise while nh = VSS, within the stray corrections (2 %)."""
    caps = mims()
    held = sorted({int(b[3:]) for a, b in caps if b.startswith("tap")})
    assert held[0] == 0 and held[-1] == 31 and 16 in held
    for c in held:
        t = f"tap{c:02d}"
        up, kick, down = caps[("VDD", t)], caps[("nh", t)], caps[(t, "VSS")]
        total = up + kick + down
        _, _, rf, rr = rows[c]
        assert (up + kick) / total == pytest.approx(rf, rel=0.02), c
        assert up / total == pytest.approx(rr, rel=0.02), c
        assert kick / total == pytest.approx(rf - rr, rel=0.2), c


def test_generator_reproduces_committed_files():
    spec = importlib.util.spec_from_file_location("divider_gen", ROOT / "cells" / "divider.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    assert gen.netlist() == NETLIST.read_text()
    assert gen.table() == trim.TABLE.read_text()
    assert gen.package() == (ROOT / "logic" / "trim_table_pkg.sv").read_text()
