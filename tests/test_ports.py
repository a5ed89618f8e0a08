import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# each output of the logic to the interpolators and the interpolator pins that it drives
PINS = {
    "dq_code": [f"tap{bit}" for bit in range(6)] + ["quad0", "quad1"],
    "dqs_code": [f"tap{bit}" for bit in range(6)] + ["quad0", "quad1"],
    "band": ["band0", "band1"],
    "inj_block": ["inj_block"],
    "pi_idle": ["idle"],
    "pi_rst": ["rst"],
}


def table_ports(text):
    """The ports of the table Outputs to the interpolators in doc/logic.rst."""
    heading = re.search(r"^Outputs to the interpolators\n-+\n", text, flags=re.MULTILINE)
    lines = text[text.index(".. list-table::", heading.end()):].splitlines()[1:]
    table = []
    for line in lines:
        if line and not line.startswith(" "):
            break
        table.append(line)
    return re.findall(r"^   \* - ``(\w+)``", "\n".join(table), flags=re.MULTILINE)


def subckt_ports(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return line.split()[2:]


def logic_outputs(text):
    return set(re.findall(r"output\s+logic\s+(?:\[[^\]]*\]\s+)?(\w+)", text))


def test_every_output_to_the_interpolators_reaches_a_pin():
    ports = table_ports((ROOT / "doc" / "logic.rst").read_text())
    assert sorted(ports) == sorted(PINS)
    outputs = logic_outputs((ROOT / "rtl" / "write_byte.sv").read_text())
    pins = subckt_ports((ROOT / "circuits" / "interpolator.sp").read_text(), "interpolator")
    for port in ports:
        assert port in outputs, port
        for pin in PINS[port]:
            assert pin in pins, f"{port} drives {pin}, which the interpolator does not have"


def test_a_missing_pin_is_seen():
    text = ".subckt interpolator clk_i tap0 band0 band1 idle rst ph0 vdd vss\n"
    assert "inj_block" not in subckt_ports(text, "interpolator")
    with pytest.raises(StopIteration):
        subckt_ports(text, "interpolator_core")


def test_table_ports_are_read_from_the_table():
    text = ("see Outputs to the interpolators\n\n   * - ``before``\n\nOutputs to the interpolators\n----\n\n.. list-table::\n   :header-rows: 1\n\n   * - Port\n     - Width\n"
            "   * - ``band``\n     - 2\n     - x\n   * - ``pi_rst``\n     - 9\n     - y\n\nAfter\n\n   * - ``other``\n")
    assert table_ports(text) == ["band", "pi_rst"]


def test_decks_hold_inj_block_low_outside_the_band_search(tmp_path):
    from writepath.bench import Environment
    from writepath.deck import Netlist
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    deck = Netlist(env, "* test")
    deck.interpolator("dq", 20, "vdd_dq", StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS}))
    lines = deck.text().splitlines()
    # a low bit through a kit inverter is a high source
    assert "vstatic_dq_inj_block static_dq_inj_block 0 0.7" in lines
    instance = next(line for line in lines if line.startswith("xdq_pi "))
    assert instance.split()[1:-1] [subckt_ports((ROOT / "circuits" / "interpolator.sp").read_text(),
                                                "interpolator").index("inj_block")] == "dq_inj_block"
