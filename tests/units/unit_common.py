"""Small helpers the cocotb unit test modules share: the clock, the reset and reading codes.

Timing convention of every unit test: inputs are set just after a falling edge of clk and
outputs are read there, so each rising edge samples the inputs set half a cycle before it,
and what is read at a falling edge is what the last rising edge made."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

PERIOD_NS = 10


async def start(dut, inputs, reset_cycles=2):
    """Start clk, set every input named in `inputs` (dict), hold rst_n low for reset_cycles
    cycles, release it at a falling edge."""
    dut.rst_n.value = 0
    for k, v in inputs.items():
        getattr(dut, k).value = v
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for _ in range(reset_cycles):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


def s(sig):
    """A signal's value as a signed integer."""
    return sig.value.to_signed()


def u(sig):
    """A signal's value as an unsigned integer."""
    v = sig.value
    return v.to_unsigned() if hasattr(v, "to_unsigned") else int(v)


def bit(x, i):
    return (x >> i) & 1
