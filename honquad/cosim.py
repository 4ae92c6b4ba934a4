"""Count logic in ngspice through d_cosim."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "honquad_count.sv"

# Bridge delays in seconds; XSPICE would otherwise add 1 ns to every bridge
BRIDGE_DELAY = 10e-12
EDGE = 1e-9

LINES = """* count logic through d_cosim, GATE_CYCLES {gate_cycles}
a{name}_in [{clk_ref} {rst_n} {start} {div8}] [{name}_clk_ref {name}_rst_n {name}_start {name}_div8] {name}_adc
a{name} [{name}_clk_ref {name}_rst_n {name}_start {name}_div8] [{name}_sdo {name}_sdo_valid {name}_done] {name}_rtl
a{name}_out [{name}_sdo {name}_sdo_valid {name}_done] [{sdo} {sdo_valid} {done}] {name}_dac
.model {name}_adc adc_bridge in_low={{{vdd}/2}} in_high={{{vdd}/2}} rise_delay={delay:g} fall_delay={delay:g}
.model {name}_rtl d_cosim simulation="ivlng" sim_args=["{image}"]
.model {name}_dac dac_bridge out_low=0 out_high={{{vdd}}} out_undef={{{vdd}/2}} t_rise={edge:g} t_fall={edge:g}
"""


class CosimError(Exception):
    """A compile of the logic that failed."""


def compile_logic(work, gate_cycles):
    """Compile honquad_count with its gate length for Icarus into work, and give the image's path."""
    image = Path(work).resolve() / f"honquad_count_{gate_cycles}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "honquad_count", f"-Phonquad_count.GATE_CYCLES={gate_cycles}",
               "-o", str(image), str(RTL)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CosimError(f"cannot run iverilog ({error})") from error
    if result.returncode != 0 or not image.is_file():
        raise CosimError(f"iverilog failed on {RTL.name}: {(result.stdout + result.stderr).strip()}")
    return image


def logic_lines(image, gate_cycles, div8="div8", clk_ref="clk_ref", rst_n="rst_n", start="start", sdo="sdo",
                sdo_valid="sdo_valid", done="done", vdd="vdd", name="count"):
    """Deck lines that put the compiled logic between analog nodes, with vdd the name of the supply parameter.

    The inputs are read at half the supply with no band between, because an unknown clock level would give
    Icarus a second rising edge.
    """
    return LINES.format(gate_cycles=gate_cycles, name=name, image=image, div8=div8, clk_ref=clk_ref, rst_n=rst_n,
                        start=start, sdo=sdo, sdo_valid=sdo_valid, done=done, vdd=vdd, delay=BRIDGE_DELAY,
                        edge=EDGE)
