import struct

import pytest

from ott_thermometer.gate_stress import hv_devices, read_raw, stress

NETLIST = """\
.subckt inner a b vdd vss
XMP a b vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMN a b mid vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XML mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt outer vdd vss in out
xone out in vdd vss inner
.ends
xtop vdda 0 in out outer
"""


def ascii_raw(names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return ("\n".join(lines) + "\n").encode()


def binary_raw(names, rows):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + body


NAMES = ["time", "v(vdda)", "v(in)", "v(out)", "v(xtop.xone.mid)"]


def test_flattened_pins():
    devices = {path: pins for path, _, pins in hv_devices(NETLIST)}
    assert set(devices) == {"xtop.xone.xmp", "xtop.xone.xmn"}
    assert devices["xtop.xone.xmp"] == {"d": "out", "g": "in", "s": "vdda", "b": "vdda"}
    assert devices["xtop.xone.xmn"] == {"d": "out", "g": "in", "s": "xtop.xone.mid", "b": "0"}


def test_known_stress_both_formats():
    # pmos gate 0 against a 3.6 V source, nmos gate 0 against a 1.5 V drain
    rows = [[0, 0, 0, 0, 0], [1e-6, 3.6, 0.0, 1.5, 0.2], [2e-6, 3.6, 1.2, 0.0, 0.0]]
    for raw in (ascii_raw(NAMES, rows), binary_raw(NAMES, rows)):
        table = stress(hv_devices(NETLIST), read_raw(raw))
        assert table[0][:3] == (pytest.approx(3.6), "xtop.xone.xmp", "gs")
        assert table[1][:3] == (pytest.approx(1.5), "xtop.xone.xmn", "gd")


def test_worst_in_either_order():
    lines = NETLIST.splitlines()
    reordered = "\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n"
    early = [[0, 3.6, 0.0, 1.5, 0.0], [1e-6, 3.6, 3.0, 3.0, 0.0]]
    late = [[0, 3.6, 3.0, 3.0, 0.0], [1e-6, 3.6, 0.0, 1.5, 0.0]]
    for netlist in (NETLIST, reordered):
        for rows in (early, late):
            table = stress(hv_devices(netlist), read_raw(ascii_raw(NAMES, rows)))
            assert [row[1] for row in table] == ["xtop.xone.xmp", "xtop.xone.xmn"]
            assert table[0][0] == pytest.approx(3.6)
            assert table[1][0] == pytest.approx(3.0)


def test_gate_to_bulk_counts():
    netlist = "XM1 vdda in vdda bulk sg13_hv_pmos w=1u l=1u\n"
    rows = [[0, 2.0, 1.0, 3.5], [1e-6, 2.0, 1.0, 3.5]]
    table = stress(hv_devices(netlist), read_raw(ascii_raw(["time", "v(vdda)", "v(in)", "v(bulk)"], rows)))
    assert table[0][0] == pytest.approx(2.5) and table[0][2] == "gb"


def test_missing_node_fails():
    rows = [[0, 0, 0, 0], [1e-6, 1, 1, 1]]
    with pytest.raises(ValueError, match="xtop.xone.mid"):
        stress(hv_devices(NETLIST), read_raw(ascii_raw(NAMES[:4], rows)))


def test_no_hv_device_fails():
    with pytest.raises(ValueError):
        hv_devices("XML out in 0 0 sg13_lv_nmos w=1u l=0.13u\n")


def test_garbled_raw_fails():
    rows = [[0, 0, 0, 0, 0], [1e-6, 3.6, 0, 1.5, 0.2]]
    with pytest.raises(ValueError):
        read_raw(binary_raw(NAMES, rows)[:-4])
    with pytest.raises(ValueError):
        read_raw(b"nothing here")
    with pytest.raises(ValueError):
        read_raw(ascii_raw(NAMES, [[0, float("nan"), 0, 0, 0], [1e-6, 0, 0, 0, 0]]))
