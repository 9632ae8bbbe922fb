"""Tests of the pair capacitance table"""

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "pair_caps.py")
sys.path.insert(0, os.path.dirname(SCRIPT))
import pair_caps  # noqa: E402

# Each output has 10 fF to VSS and a load of two segments through its middle joint.
# m1p and m1n share 2 fF, m1p has 3 fF more to VSS in two pieces, and m1p's middle joint
# 1.5 fF against 1 fF on m1n's. CKP and CKN have 20 and 25 fF, and MB 4 fF.
NETLIST = """* core45, extracted by Magic
.subckt core45 CKP CKN M MN Q2P Q2N VMID VBN VDD VSS
X0 m1p m1p_mid VSS sky130_fd_pr__res_high_po_2p85 l=3.17
X1 m1p_mid VDD VSS sky130_fd_pr__res_high_po_2p85 l=3.17
X2 VDD m1n_mid VSS sky130_fd_pr__res_high_po_2p85 l=3.17
X3 m1n_mid m1n VSS sky130_fd_pr__res_high_po_2p85 l=3.17
X4 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=3.17
X5 m1n CKP xf1m_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58
+ w=7 l=0.15
{loads}
C0 m1p m1n 2f
C1 m1p VSS 2.5e-15
C2 m1p VSS
+ 0.5f
C3 m1p_mid VSS 1.5f
C4 m1n_mid VSS 1f
C5 CKP VSS 20f
C6 CKN VSS 0.025p
C7 mb VSS 4f
C8 VDD VDD 9f
{caps}
.ends
"""


def netlist_text():
    loads = []
    caps = ["C10 m1p VSS 10f", "C11 m1n VSS 10f"]
    for name in ["q1", "m2", "q2", "m3", "q3"]:
        for side in "pn":
            net = f"{name}{side}"
            loads.append(f"X{net} {net} {net}_mid VSS sky130_fd_pr__res_high_po_2p85 l=3.17")
            loads.append(f"X{net}_top VDD {net}_mid VSS sky130_fd_pr__res_high_po_2p85 l=3.17")
            caps.append(f"C{net} {net} VSS 10f")
            caps.append(f"C{net}_mid {net}_mid VSS 1f")
    return NETLIST.format(loads="\n".join(loads), caps="\n".join(caps))


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def rows(stdout):
    table = {}
    for line in stdout.splitlines()[1:]:
        fields = line.split()
        if fields[1] in ("mid", "A/B"):
            fields = [" ".join(fields[:2])] + fields[2:]
        table[fields[0]] = [fields[1], fields[2]] + [float(value) for value in fields[3:7]]
    return table


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "core45.spice"
    path.write_text(netlist_text())
    return path


# values and totals
def test_spice_values_with_suffixes():
    print("pair_caps test: SPICE values")
    assert pair_caps.spice_value("2f") == pytest.approx(2e-15)
    assert pair_caps.spice_value("0.025p") == pytest.approx(25e-15)
    assert pair_caps.spice_value("2.5e-15") == pytest.approx(2.5e-15)
    assert pair_caps.spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        pair_caps.spice_value("banana")


def test_totals_count_coupling_on_both_nets(netlist):
    print("pair_caps test: net totals")
    totals, segments = pair_caps.read_netlist(str(netlist))
    assert totals["m1p"] * 1e15 == pytest.approx(15.0)
    assert totals["m1n"] * 1e15 == pytest.approx(12.0)
    assert "vdd" not in totals
    assert pair_caps.middle_joint("m1n", segments) == "m1n_mid"


# the table
def test_table_has_known_answers(netlist):
    print("pair_caps test: table of a hand-written netlist")
    result = run(netlist)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table["m1"] == ["m1p", "m1n", 15.0, 12.0, 3.0, pytest.approx(22.2, abs=0.05)]
    assert table["q2"] == ["q2p", "q2n", 10.0, 10.0, 0.0, 0.0]
    assert table["m1 mid"] == ["m1p_mid", "m1n_mid", 1.5, 1.0, 0.5, 40.0]
    assert table["clock"] == ["ckp", "ckn", 20.0, 25.0, -5.0, pytest.approx(-22.2, abs=0.05)]
    assert table["xf3m A/B"] == ["q2n", "mb", 10.0, 4.0, 6.0, pytest.approx(85.7, abs=0.05)]
    assert "reading" in result.stderr


# failures
def test_missing_file_fails_clearly(tmp_path):
    print("pair_caps test: missing netlist")
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_garbled_value_fails_clearly(tmp_path):
    print("pair_caps test: garbled capacitance")
    path = tmp_path / "core45.spice"
    text = netlist_text().replace("C4 m1n_mid VSS 1f", "C4 m1n_mid VSS 1q#")
    path.write_text(text)
    number = text.splitlines().index("C4 m1n_mid VSS 1q#") + 1
    result = run(path)
    assert result.returncode != 0
    assert "unreadable capacitance" in result.stderr
    assert f":{number}:" in result.stderr


def test_file_without_capacitors_fails_clearly(tmp_path):
    print("pair_caps test: no capacitors")
    path = tmp_path / "core45.spice"
    path.write_bytes(b"\x00\x17garbage that is no netlist\n\xff\xfe")
    result = run(path)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


def test_missing_pair_net_fails_clearly(tmp_path):
    print("pair_caps test: a pair's net absent")
    path = tmp_path / "core45.spice"
    path.write_text(netlist_text().replace("C6 CKN VSS 0.025p", ""))
    result = run(path)
    assert result.returncode != 0
    assert "net ckn" in result.stderr
