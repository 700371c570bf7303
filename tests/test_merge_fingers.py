"""Tests of the extracted netlist's finger join."""
import subprocess
import sys

import pytest

SCRIPT = "layout/merge_fingers.py"

# Three fingers of one device, one drawn the other way round, and a device of its own
EXTRACTED = """\
* NGSPICE file created from ota_flat.ext - technology: sky130A
.subckt ota_flat inp inn outp vdda vss
X0 outp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=1.5 l=1
X1 outp inp vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=30 as=4 ps=40 w=1.5 l=1
X2 vss inp outp vss sky130_fd_pr__nfet_g5v0d10v5 ad=6 pd=60 as=5 ps=50 w=1.5 l=1
X3 vdda inn outp vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=2
X4 outp vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 outp vss 1.5f
.ends
"""


def join(tmp_path, text, name="ota"):
    source = tmp_path / f"{name}.fingers.spice"
    target = tmp_path / f"{name}.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, target


def device(text, gate):
    return next(line for line in text.splitlines() if line.startswith("XM") and f" {gate} " in line)


def values(line):
    return {name: float(value) for name, _, value in
            (field.partition("=") for field in line.split() if "=" in field)}


def test_fingers_join_into_one_finger_times_m_with_their_junctions_summed(tmp_path):
    result, target = join(tmp_path, EXTRACTED)
    assert result.returncode == 0
    line = device(target.read_text(), "inp")
    nets = line.split()[1:5]
    assert nets == ["outp", "inp", "vss", "vss"]
    got = values(line)
    assert got["m"] == 3 and got["mult"] == 3 and got["w"] == 1.5 and got["l"] == 1
    # outp side: 1 + 3 + 5, vss side: 2 + 4 + 6, each over three fingers
    assert got["ad"] == pytest.approx(3.0) and got["as"] == pytest.approx(4.0)
    assert got["pd"] == pytest.approx(30.0) and got["ps"] == pytest.approx(40.0)


def test_single_devices_capacitors_and_the_cell_name(tmp_path):
    result, target = join(tmp_path, EXTRACTED)
    assert result.returncode == 0
    text = target.read_text()
    assert ".subckt ota inp inn outp vdda vss" in text
    single = values(device(text, "inn"))
    assert "m" not in single and single["w"] == 3
    assert "X4 outp vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in text
    assert "C0 outp vss 1.5f" in text
    assert text.index("XM") < text.index(".ends")


def test_a_netlist_without_the_ota_or_its_transistors_fails(tmp_path):
    result, _ = join(tmp_path, EXTRACTED.replace(".subckt ota_flat", ".subckt other"))
    assert result.returncode != 0
    result, _ = join(tmp_path, ".subckt ota inp vss\nC0 inp vss 1f\n.ends\n")
    assert result.returncode != 0


def test_a_garbled_device_or_a_missing_netlist_fails(tmp_path):
    result, _ = join(tmp_path, EXTRACTED.replace("ad=3 ", "ad= "))
    assert result.returncode != 0
    result, _ = join(tmp_path, EXTRACTED.replace(" ps=40", ""))
    assert result.returncode != 0
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


# Comparator pieces: resistors in series, NMOS and PMOS fingers on the same nets
COMPARATOR = """\
.subckt comp_flat x op on vdda vss
X0 x a_1# vss sky130_fd_pr__res_high_po_0p69 l=63.15
X1 a_1# vdda vss sky130_fd_pr__res_high_po_0p69 l=63.15
X2 op on vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 op on vdda vdda sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X4 vdda on op vdda sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
C0 x vss 2.1f
.ends
"""


def test_comparator_resistors_pass_and_each_device_type_joins_apart(tmp_path):
    result, target = join(tmp_path, COMPARATOR, "comp")
    assert result.returncode == 0
    text = target.read_text()
    assert ".subckt comp x op on vdda vss" in text
    assert "X0 x a_1# vss sky130_fd_pr__res_high_po_0p69 l=63.15" in text
    assert "X1 a_1# vdda vss sky130_fd_pr__res_high_po_0p69 l=63.15" in text
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 2
    nmos = values(next(line for line in devices if "nfet" in line))
    pmos = values(next(line for line in devices if "pfet" in line))
    assert "m" not in nmos and nmos["w"] == 2
    assert pmos["m"] == 2 and pmos["w"] == 4
    # op side 1.16 + 1.16, vdda side 0.58 + 0.58, over two fingers
    assert pmos["ad"] == pytest.approx(1.16) and pmos["as"] == pytest.approx(0.58)
