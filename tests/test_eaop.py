import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("eaop", ROOT / "benches" / "eaop.py")
eaop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(eaop)

SCHEMATIC = """.subckt ea vdd vss in out bias
* pair
xm1 out in tail vss sg13_hv_nmos w=16u l=1u ng=4
xm2 tail bias vss vss sg13_hv_nmos
+ w=4u l=2u
xpk out bias vdd vdd sg13_hv_pmos w=1u l=0.5u
xrd out vdd vss rppd w=1u l=10u
cw out vss 10f
.ends ea
"""

# the drawn form: renumbered, one device a finger, drain and source swapped on alternate fingers
EXTRACTED = """* ea, extracted
.subckt ea vdd vss in out bias
X0 tail in out vss sg13_hv_nmos ad=1p as=1p w=4u l=1u
X1 out in tail vss sg13_hv_nmos ad=1p as=1p w=4u l=1u
X2 tail bias vss vss sg13_hv_nmos w=4u l=2u
X3 tail in out vss sg13_hv_nmos w=4u l=1u
X4 out in tail vss sg13_hv_nmos w=4u l=1u
X5 out bias vdd vdd sg13_hv_pmos w=1u l=0.5u
X6 vss vss vss vss sg13_hv_nmos w=1u l=1u
R0 out vdd 1k
Cw0 out vss 1f
.ends ea
"""


def test_devices_are_read_with_continuations_and_without_passives():
    devices = eaop.subcircuit_devices(SCHEMATIC, "ea")
    assert devices == {"xm1": ("sg13_hv_nmos", "out", "in", "tail", "vss"),
                       "xm2": ("sg13_hv_nmos", "tail", "bias", "vss", "vss"),
                       "xpk": ("sg13_hv_pmos", "out", "bias", "vdd", "vdd")}


def test_each_schematic_device_finds_all_its_fingers():
    found = eaop.match_devices(eaop.subcircuit_devices(SCHEMATIC, "ea"), eaop.subcircuit_devices(EXTRACTED, "ea"),
                               ["xm1", "xm2"])
    assert found == {"xm1": ["x0", "x1", "x3", "x4"], "xm2": ["x2"]}


def test_the_model_and_every_terminal_must_agree():
    # gate and source of xm2 exchanged in the drawing: not the same device
    wrong = EXTRACTED.replace("X2 tail bias vss vss", "X2 tail vss bias vss")
    with pytest.raises(eaop.OperatingPointError, match="xm2"):
        eaop.match_devices(eaop.subcircuit_devices(SCHEMATIC, "ea"), eaop.subcircuit_devices(wrong, "ea"), ["xm2"])
    pmos = EXTRACTED.replace("X2 tail bias vss vss sg13_hv_nmos", "X2 tail bias vss vss sg13_hv_pmos")
    with pytest.raises(eaop.OperatingPointError, match="xm2"):
        eaop.match_devices(eaop.subcircuit_devices(SCHEMATIC, "ea"), eaop.subcircuit_devices(pmos, "ea"), ["xm2"])


def test_devices_with_the_same_terminals_are_refused():
    twins = SCHEMATIC.replace("xpk out", "xm3 out in tail vss sg13_hv_nmos w=1u l=1u\nxpk out")
    with pytest.raises(eaop.OperatingPointError, match="cannot be told apart"):
        eaop.match_devices(eaop.subcircuit_devices(twins, "ea"), eaop.subcircuit_devices(EXTRACTED, "ea"), ["xm1"])


def test_missing_names_and_subcircuits_fail():
    schematic = eaop.subcircuit_devices(SCHEMATIC, "ea")
    with pytest.raises(eaop.OperatingPointError, match="no device xm9"):
        eaop.match_devices(schematic, eaop.subcircuit_devices(EXTRACTED, "ea"), ["xm9"])
    with pytest.raises(eaop.OperatingPointError, match="no subcircuit"):
        eaop.subcircuit_devices(SCHEMATIC, "refctl")
    with pytest.raises(eaop.OperatingPointError, match="no MOS"):
        eaop.subcircuit_devices(".subckt ea a b\nr1 a b 1k\n.ends\n", "ea")


def test_the_deck_probes_every_finger_at_both_loads():
    found = {"xm1": ["x0", "x1"], "xpk": ["x5"]}
    models = {"xm1": "sg13_hv_nmos", "xpk": "sg13_hv_pmos"}
    deck = eaop.make_deck(".temp 27", Path("cells.spice"), ".subckt paurex\n.ends paurex", found, models)
    assert "let vds_xm1__1 = @n.xdut.xea.x1.nsg13_hv_nmos[vds]" in deck
    assert "let vdss_xpk__0 = @n.xdut.xea.x5.nsg13_hv_pmos[vdss]" in deck
    assert deck.count("\nop\n") == 2
    assert "alterparam iload=0.0001" in deck
    assert ".param iload=0.01" in deck


def write_table(path, values):
    names = " ".join(f"vdd {name}" for name in values)
    numbers = " ".join(f"3.3 {value}" for value in values.values())
    path.write_text(f" {names}\n {numbers}\n")


def test_figures_take_the_worst_finger_and_load(tmp_path):
    # unequal loads, each order
    for heavy, light in ((0.30, 0.25), (0.25, 0.30)):
        write_table(tmp_path / "eaop_heavy.txt", {"vds_xm1__0": 0.5, "vdss_xm1__0": 0.2, "vds_xm1__1": heavy, "vdss_xm1__1": 0.1})
        write_table(tmp_path / "eaop_light.txt", {"vds_xpk__0": -light, "vdss_xpk__0": -0.1})
        result, worst = eaop.figures(tmp_path)
        assert result["headroom_heavy_mv"] == pytest.approx(1e3 * (heavy - 0.1))
        assert result["headroom_light_mv"] == pytest.approx(1e3 * (light - 0.1))
        assert result["headroom_mv"] == pytest.approx(150)
        assert worst == {"heavy": "xm1", "light": "xpk"}


def test_missing_or_garbled_tables_fail(tmp_path):
    write_table(tmp_path / "eaop_heavy.txt", {"vds_xm1__0": 0.5, "vdss_xm1__0": 0.2})
    with pytest.raises(eaop.MeasureError, match="missing"):
        eaop.figures(tmp_path)
    (tmp_path / "eaop_light.txt").write_text(" vdd vds_xm1__0 vdd vdss_xm1__0\n 3.3 0.5 3.3 nonsense\n")
    with pytest.raises(eaop.MeasureError, match="unparsed"):
        eaop.figures(tmp_path)


def test_a_run_without_the_signoff_variables_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(eaop.OperatingPointError, match="SIGNOFF_HEADER"):
        eaop.run()
