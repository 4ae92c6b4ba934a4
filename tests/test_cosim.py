"""Checks of the d_cosim lines for the count logic."""

import re

from honquad import cosim


def module_ports():
    source = cosim.RTL.read_text()
    header = source[source.index("module honquad_count"):source.index(");")]
    return re.findall(r"(input|output)\s+logic\s+(\w+)", header)


def test_ports_in_module_order():
    # ivlng takes the inputs, then the outputs, in the module's own port order
    print("matching the d_cosim vectors with the module's ports")
    ports = module_ports()
    inputs = [name for direction, name in ports if direction == "input"]
    outputs = [name for direction, name in ports if direction == "output"]
    assert [direction for direction, _ in ports] == ["input"] * len(inputs) + ["output"] * len(outputs)

    lines = cosim.logic_lines("/tmp/image.vvp", 16, div8="xdut_div8", name="count")
    instance = next(line for line in lines.splitlines() if line.startswith("acount "))
    vectors = re.findall(r"\[([^\]]*)\]", instance)
    assert vectors == [" ".join(f"count_{name}" for name in inputs), " ".join(f"count_{name}" for name in outputs)]

    bridge = next(line for line in lines.splitlines() if line.startswith("acount_in "))
    assert re.findall(r"\[([^\]]*)\]", bridge)[0] == "clk_ref rst_n start xdut_div8"


def test_gate_cycles_reach_the_image(tmp_path):
    print("compiling the logic with a 16-cycle gate")
    image = cosim.compile_logic(tmp_path, 16)
    # vvp keeps the parameter as a 32-bit constant
    parameter = re.search(r'\.param/l "GATE_CYCLES" .*\+C4<([01]{32})>', image.read_text())
    assert parameter is not None
    assert int(parameter.group(1), 2) == 16
