import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)

SCHEMATIC = """.subckt mirror vdd vss in out
xm1 in in vdd vdd sg13_hv_pmos w=16u l=0.55u ng=2
xm2 out in vdd vdd sg13_hv_pmos w=8u l=0.55u
xr out vss vss rppd w=1u l=10u
.ends mirror
"""

# magic's order of ports, fingers of xm1 with drain and source exchanged on the second, a dummy, a resistor
MAGIC = """* NGSPICE file created from mirror_flat.ext - technology: ihp-sg13g2
.subckt mirror out in vdd vss
X0 in in vdd vdd sg13_hv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.55u
X1 vdd in in vdd sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.55u
X2 out in a_10_20# vdd sg13_hv_pmos ad=1p pd=1u as=2p ps=2u w=8u l=0.55u
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=0.55u
X4 out vss vss rppd l=10u w=1u
C0 in out 1.5f
C1 a_10_20# vss 0.2f
.ends
"""


def netlist():
    return extract.simulation_netlist(MAGIC, SCHEMATIC, "mirror")


def test_fingers_sharing_every_terminal_become_one_device():
    lines = netlist().splitlines()
    assert lines[1] == ".subckt mirror vdd vss in out"
    devices = [line for line in lines if "sg13_hv_" in line]
    assert devices[0] == "xm1 in in vdd vdd sg13_hv_pmos w=16u l=0.55u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u"
    assert devices[1].startswith("XM1_ out in a_10_20 vdd sg13_hv_pmos w=8u l=0.55u ng=1 ad=1p as=2p pd=1u ps=2u")
    assert len(devices) == 2


def test_areas_follow_the_terminal_in_either_order_of_fingers():
    flipped = MAGIC.replace("X0 in in vdd vdd sg13_hv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u",
                            "X0 in in vdd vdd sg13_hv_pmos ad=3.0p pd=8.38u as=1.0p ps=16.68u")
    for text, drain_area, source_area in ((MAGIC, 3.04, 5.44), (flipped, 4.52, 3.72)):
        merged = extract.simulation_netlist(text, SCHEMATIC, "mirror")
        device = next(line for line in merged.splitlines() if line.startswith("xm1 "))
        assert f"ad={drain_area:g}p as={source_area:g}p" in device
    # the same fingers listed with the other finger first
    swapped = MAGIC.replace("X0 in in vdd", "X9 in in vdd").replace("X1 vdd in in", "X0 vdd in in")
    lines = swapped.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    device = next(line for line in extract.simulation_netlist("\n".join(lines), SCHEMATIC, "mirror").splitlines()
                  if line.startswith("xm1 "))
    assert device.startswith("xm1 vdd in in vdd sg13_hv_pmos w=16u l=0.55u ng=2 ad=5.44p as=3.04p")


def test_wiring_and_other_devices_are_kept():
    text = netlist()
    assert "C0 in out 1.5f" in text
    assert "C1 a_10_20 vss 0.2f" in text
    assert "X4 out vss vss rppd l=10u w=1u" in text
    assert "#" not in text.split("\n", 1)[1]
    assert "X3" not in text


def test_merged_device_takes_its_schematic_name():
    # xm2's source is on vdd in the schematic, so the drawn one on a_10_20 keeps its number
    # and since ngspice reads names without case, that number may not be XM1
    names = [line.split()[0] for line in netlist().splitlines() if "sg13_hv_" in line]
    assert names == ["xm1", "XM1_"]
    fixed = MAGIC.replace("out in a_10_20# vdd", "out in vdd vdd")
    names = [line.split()[0] for line in extract.simulation_netlist(fixed, SCHEMATIC, "mirror").splitlines()
             if "sg13_hv_" in line]
    assert names == ["xm1", "xm2"]


def test_devices_that_share_a_signature_keep_their_numbers():
    twins = SCHEMATIC.replace("xm2 out in vdd vdd sg13_hv_pmos w=8u l=0.55u",
                              "xm2 out in vdd vdd sg13_hv_pmos w=8u l=0.55u\nxm3 vdd in out vdd sg13_hv_pmos w=8u l=0.55u")
    fixed = MAGIC.replace("out in a_10_20# vdd", "out in vdd vdd")
    names = [line.split()[0] for line in extract.simulation_netlist(fixed, twins, "mirror").splitlines()
             if "sg13_hv_" in line]
    assert names == ["xm1", "XM1_"]


def test_a_schematic_name_held_by_a_kept_device_fails():
    clash = SCHEMATIC.replace("xm1 in in vdd", "x4 in in vdd")
    with pytest.raises(extract.ExtractError, match="x4"):
        extract.simulation_netlist(MAGIC, clash, "mirror")


def test_different_lengths_or_gates_stay_apart():
    longer = MAGIC.replace("X1 vdd in in vdd sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.55u",
                           "X1 vdd in in vdd sg13_hv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=1u")
    assert sum(line.startswith("XM") for line in extract.simulation_netlist(longer, SCHEMATIC, "mirror").splitlines()) == 3


def test_ports_must_agree_with_the_schematic():
    with pytest.raises(extract.ExtractError, match="no port out"):
        extract.simulation_netlist(MAGIC.replace(".subckt mirror out in", ".subckt mirror in"), SCHEMATIC, "mirror")
    with pytest.raises(extract.ExtractError, match="lacks: bias"):
        extract.simulation_netlist(MAGIC.replace("vdd vss\n", "vdd vss bias\n", 1), SCHEMATIC, "mirror")
    with pytest.raises(extract.ExtractError, match="no subcircuit"):
        extract.simulation_netlist(MAGIC, SCHEMATIC, "ea")


def test_garbled_sizes_fail():
    with pytest.raises(extract.ExtractError, match="unparsed"):
        extract.simulation_netlist(MAGIC.replace("w=8u l=0.55u\nX1", "w=8q l=0.55u\nX1"), SCHEMATIC, "mirror")
    with pytest.raises(extract.ExtractError, match="has no l"):
        extract.simulation_netlist(MAGIC.replace("w=8u l=0.55u\nX1", "w=8u\nX1"), SCHEMATIC, "mirror")
