import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

import importlib.util

spec = importlib.util.spec_from_file_location("net_resistance", ROOT / "scripts" / "net_resistance.py")
net_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(net_resistance)


def found(path, nets=None):
    resistors, terminals = net_resistance.read(path)
    return net_resistance.resistances(resistors, terminals, nets)


def test_series_and_side_by_side_resistors_add_as_a_network():
    rows = {(device, role): ohm for ohm, _, device, role in found(CASES / "net_resistance_chain.spice")}
    assert rows[("X1", "g")] == pytest.approx(300.0)
    assert rows[("X2", "g")] == pytest.approx(100.0)
    assert rows[("X1", "d")] == pytest.approx(125.0)


def test_the_largest_comes_first_whichever_order_the_lines_take(tmp_path):
    text = (CASES / "net_resistance_chain.spice").read_text().splitlines()
    body = [line for line in text if line[:1] in "XR"]
    flipped = tmp_path / "flipped.spice"
    flipped.write_text("\n".join([line for line in text if line[:1] not in "XR."] + [".subckt chain A Y VGND VPWR"] + body[::-1] + [".ends"]) + "\n")
    for path in (CASES / "net_resistance_chain.spice", flipped):
        rows = found(path)
        assert [(device, role) for _, _, device, role in rows] == [("X1", "g"), ("X1", "d"), ("X2", "g")]


def test_one_net_alone():
    rows = found(CASES / "net_resistance_chain.spice", ["Y"])
    assert [(net, device) for _, net, device, _ in rows] == [("Y", "X1")]


def test_a_terminal_with_no_path_to_the_port_fails():
    with pytest.raises(net_resistance.Failure, match="no path to the port"):
        found(CASES / "net_resistance_island.spice")


def test_a_garbled_value_a_missing_file_and_a_netlist_without_resistors_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "net_resistance_chain.spice").read_text().replace("R2 A__a A__b 200", "R2 A__a A__b 2x0"))
    with pytest.raises(net_resistance.Failure, match="not a number"):
        net_resistance.read(garbled)
    negative = tmp_path / "negative.spice"
    negative.write_text((CASES / "net_resistance_chain.spice").read_text().replace("R2 A__a A__b 200", "R2 A__a A__b -200"))
    with pytest.raises(net_resistance.Failure, match="positive"):
        net_resistance.read(negative)
    with pytest.raises(net_resistance.Failure):
        net_resistance.read(tmp_path / "missing.spice")
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt bare A Y\nX1 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n.ends\n")
    with pytest.raises(net_resistance.Failure, match="no resistors"):
        net_resistance.read(bare)


def test_a_net_without_its_port_node_or_a_resistor_across_nets_fails(tmp_path):
    portless = tmp_path / "portless.spice"
    portless.write_text((CASES / "net_resistance_chain.spice").read_text().replace("R1 A A__a 100", "R1 A__z A__a 100"))
    with pytest.raises(net_resistance.Failure, match="no port node named A"):
        found(portless)
    across = tmp_path / "across.spice"
    across.write_text((CASES / "net_resistance_chain.spice").read_text().replace("R3 Y Y__a 50", "R3 Y A__a 50"))
    with pytest.raises(net_resistance.Failure, match="different nets"):
        found(across)
    with pytest.raises(net_resistance.Failure, match="no resistors on Q"):
        found(CASES / "net_resistance_chain.spice", ["Q"])


def test_the_command_prints_the_table_and_fails_on_a_missing_file():
    ok = subprocess.run(["python3", str(ROOT / "scripts" / "net_resistance.py"), str(CASES / "net_resistance_chain.spice"), "--top", "1"], capture_output=True, text=True)
    assert ok.returncode == 0 and "300.0  A         X1.g" in ok.stdout and "X2" not in ok.stdout, ok.stdout
    bad = subprocess.run(["python3", str(ROOT / "scripts" / "net_resistance.py"), str(CASES / "nowhere.spice")], capture_output=True, text=True)
    assert bad.returncode == 1 and "net_resistance:" in bad.stderr
