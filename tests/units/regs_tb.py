"""cocotb cases of crestrx_regs, built alone (it has no parameters). A write is set up after a
falling edge and taken by the next rising edge; a read sets reg_addr and takes reg_rdata (a
flip-flop) after the next rising edge, then waits for the falling edge after it."""
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from unit_common import start, u

STATUS_IN = dict(train_done=1, train_fail=1, prbs_lock=1, prbs_inv=1, phase=4, fail_phase=4,
                 lms_pinned=3, fail_code=4, mon_bad=5, prbs_errors=16, tap1=6, tap2=6, dlev=6,
                 trim_de=7, trim_do=7, trim_ee=7, trim_eo=7, trim_s=7, spare_pos=3, cal=5,
                 pd_tap2=1, pd_err=1)                    # input: width
CTRL_OUT = ["mode_lp", "prbs31", "prbs_loop", "prbs_inject", "prbs_clear", "restart", "ctle",
            "ctle_valid", "ctle_wr", "ovr_en", "ovr_tap1", "ovr_tap2", "ovr_dlev", "ovr_de", "ovr_do",
            "ovr_ee", "ovr_eo", "ovr_s"]
# override values: address, output, width, signed, OVR_EN bit
OVR = [(0x04, "ovr_tap1", 6, True, 0), (0x05, "ovr_tap2", 6, True, 1),
       (0x06, "ovr_dlev", 6, False, 2), (0x07, "ovr_de", 7, True, 3),
       (0x08, "ovr_do", 7, True, 4), (0x09, "ovr_ee", 7, True, 5),
       (0x0A, "ovr_eo", 7, True, 6), (0x0B, "ovr_s", 7, True, 7)]
RO = [0x01] + list(range(0x10, 0x1B)) + [0x20]
RW = [0x00, 0x02, 0x03] + [a for a, *_ in OVR]


def sx(v, w):
    """v (w bits) sign-extended to 16 bits."""
    v &= (1 << w) - 1
    return (v | (0xFFFF << w)) & 0xFFFF if v >> (w - 1) else v


def w16(x):
    return x & 0xFFFF


async def setup(dut):
    await start(dut, dict(reg_addr=0, reg_wdata=0, reg_we=0, **{k: 0 for k in STATUS_IN}))
    await FallingEdge(dut.clk)


async def write(dut, addr, data):
    """One write: set up after a falling edge (the next one: reads may have moved the time),
    taken by the rising edge that follows."""
    await FallingEdge(dut.clk)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = w16(data)
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read(dut, addr):
    dut.reg_addr.value = addr
    await RisingEdge(dut.clk)
    await ReadOnly()
    v = u(dut.reg_rdata)
    await FallingEdge(dut.clk)
    return v


async def snapshot(dut):
    regs = {a: await read(dut, a) for a in RW + RO}
    outs = {k: u(getattr(dut, k)) for k in CTRL_OUT}
    return regs, outs


def status_err(regs):
    return regs[0x01] >> 15


@cocotb.test()
async def writable_registers_read_back(dut):
    await setup(dut)
    for v in range(8):
        await write(dut, 0x00, v)
        assert await read(dut, 0x00) == v
        assert (u(dut.mode_lp), u(dut.prbs31), u(dut.prbs_loop)) == (v & 1, v >> 1 & 1, v >> 2 & 1)
    assert await read(dut, 0x02) == 0 and u(dut.ctle_valid) == 0
    for v in (0, 15, 9, 6):
        await write(dut, 0x02, v)
        assert await read(dut, 0x02) == 0x8000 | v, hex(await read(dut, 0x02))
        assert u(dut.ctle) == v and u(dut.ctle_valid) == 1
        assert await read(dut, 0x10) == v
    for v in (0, 255, 0xA5, 0x5A, 1, 128):
        await write(dut, 0x03, v)
        assert await read(dut, 0x03) == v and u(dut.ovr_en) == v
    for addr, name, w, signed, _ in OVR:
        vals = range(-(1 << (w - 1)), 1 << (w - 1)) if signed else range(0, 1 << w)
        for v in vals:
            await write(dut, addr, v)
            want = sx(v, w) if signed else v
            got = await read(dut, addr)
            assert got == want, f"0x{addr:02x} <- {v}: read 0x{got:04x}, expected 0x{want:04x}"
            assert u(getattr(dut, name)) == v & ((1 << w) - 1), (name, v)
        assert status_err((await snapshot(dut))[0]) == 0


@cocotb.test()
async def read_only_addresses(dut):
    """Every read-only address against the header's layout, on random status inputs; every
    other address reads 0."""
    await setup(dut)
    rng = random.Random(3)
    await write(dut, 0x02, 11)
    for trial in range(40):
        x = {k: rng.getrandbits(w) for k, w in STATUS_IN.items()}
        for k, v in x.items():
            getattr(dut, k).value = v
        want = {
            0x01: x["train_done"] | x["train_fail"] << 1 | x["prbs_lock"] << 2
            | x["prbs_inv"] << 3 | x["phase"] << 4 | x["fail_phase"] << 8 | x["lms_pinned"] << 12,
            0x10: 11, 0x11: sx(x["tap1"], 6), 0x12: sx(x["tap2"], 6), 0x13: x["dlev"],
            0x14: sx(x["trim_de"], 7), 0x15: sx(x["trim_do"], 7), 0x16: sx(x["trim_ee"], 7),
            0x17: sx(x["trim_eo"], 7), 0x18: sx(x["trim_s"], 7),
            0x19: x["spare_pos"] | x["cal"] << 3 | x["pd_tap2"] << 8 | x["pd_err"] << 9,
            0x1A: x["fail_code"] | x["mon_bad"] << 4, 0x20: x["prbs_errors"],
        }
        for a, wv in want.items():
            got = await read(dut, a)
            assert got == wv, f"trial {trial}: 0x{a:02x} read 0x{got:04x}, expected 0x{wv:04x} ({x})"
    # every other address reads 0 (with the writable ones all set)
    await write(dut, 0x00, 7)
    await write(dut, 0x03, 255)
    for a, *_ in OVR:
        await write(dut, a, -1)
    for a in range(256):
        if a not in RW + RO:
            assert await read(dut, a) == 0, f"0x{a:02x} reads 0x{await read(dut, a):04x}"


REFUSED = ([(a, 1) for a in (0x0C, 0x0D, 0x0E, 0x0F, 0x1B, 0x1F, 0x21, 0x40, 0x80, 0xFF)]
           + [(a, 0x5) for a in RO]
           + [(0x02, 16), (0x02, 0x8003), (0x02, 0xFFFF), (0x03, 256), (0x03, 0xFF00 | 3)]
           + [(a, v) for a in (0x04, 0x05) for v in (32, -33, 0x0100 | 1, 0x7FFF, 0x8000)]
           + [(0x06, 64), (0x06, -1), (0x06, 0x8001)]
           + [(a, v) for a in (0x07, 0x08, 0x09, 0x0A, 0x0B) for v in (64, -65, 0x8000, 0x4001)]
           + [(0x00, (1 << b) | 0x1) for b in (6, 7, 9, 10, 11, 12, 13, 14, 15)]
           + [(0x00, (1 << 9) | (1 << 8) | (1 << 3) | (1 << 4) | 1), (0x00, (1 << 6) | (1 << 5))])
ACCEPTED = [(0x02, 15), (0x03, 255), (0x04, 31), (0x04, -32), (0x05, 31), (0x05, -32),
            (0x06, 63), (0x06, 0)] + [(a, v) for a in (0x07, 0x08, 0x09, 0x0A, 0x0B)
                                      for v in (63, -64)] + [(0x00, 0b111 | (1 << 8))]


@cocotb.test()
async def refused_writes_change_nothing(dut):
    """Each refused write (unknown address, read-only address, a value out of its field's range,
    a reserved CTRL bit) leaves every register and control line as it was and sets STATUS[15];
    CTRL[5] clears it; a write in range does not set it."""
    await setup(dut)
    await write(dut, 0x00, 0b010)
    await write(dut, 0x02, 7)
    await write(dut, 0x03, 0x12)
    for a, name, w, signed, b in OVR:
        await write(dut, a, 5 if a != 0x06 else 9)
    base_regs, base_outs = await snapshot(dut)
    assert status_err(base_regs) == 0
    for addr, data in REFUSED:
        await write(dut, addr, data)
        for _ in range(2):
            regs, outs = await snapshot(dut)
            assert outs == base_outs, f"write 0x{addr:02x} <- 0x{w16(data):04x} changed {outs} from {base_outs}"
            assert status_err(regs) == 1, f"write 0x{addr:02x} <- 0x{w16(data):04x}: STATUS[15] not set"
            assert {a: v for a, v in regs.items() if a != 0x01} == \
                   {a: v for a, v in base_regs.items() if a != 0x01}
            await FallingEdge(dut.clk)
        # an accepted write of another register does not clear it; CTRL[5] does
        await write(dut, 0x03, base_regs[0x03])
        assert status_err((await snapshot(dut))[0]) == 1
        await write(dut, 0x00, 0b010 | 1 << 5)
        regs, outs = await snapshot(dut)
        assert status_err(regs) == 0, "CTRL[5] does not clear STATUS[15]"
        assert (regs, outs) == (base_regs, base_outs)
    for addr, data in ACCEPTED:
        await write(dut, addr, data)
        regs, outs = await snapshot(dut)
        assert status_err(regs) == 0, f"write 0x{addr:02x} <- 0x{w16(data):04x} in range refused"
        assert regs[addr] == readback(addr, data), (hex(addr), hex(regs[addr]))


def readback(addr, data):
    """What a write in range reads back."""
    if addr == 0x00:
        return data & 0b111
    if addr == 0x02:
        return 0x8000 | data
    if addr == 0x03:
        return data
    a, name, w, signed, b = [o for o in OVR if o[0] == addr][0]
    return sx(data, w) if signed else data


@cocotb.test()
async def self_clearing_bits_last_one_cycle(dut):
    """CTRL[3], [4], [8]: their lines high for the one cycle after the write's edge, then low;
    CTRL reads them (and [5]) as 0; the mode bits written with them stay. ctle_wr likewise
    after each accepted write of CTLE, and only then."""
    await setup(dut)
    for b, name in ((3, "prbs_inject"), (4, "prbs_clear"), (8, "restart")):
        dut.reg_addr.value = 0x00
        dut.reg_wdata.value = (1 << b) | 0b101
        dut.reg_we.value = 1
        await Timer(1, unit="ns")
        assert u(getattr(dut, name)) == 0, f"{name} before the write's edge"
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0
        assert u(getattr(dut, name)) == 1, f"{name} not high after the write"
        others = [n for n in ("prbs_inject", "prbs_clear", "restart") if n != name]
        assert all(u(getattr(dut, n)) == 0 for n in others), others
        for _ in range(3):
            await FallingEdge(dut.clk)
            assert u(getattr(dut, name)) == 0, f"{name} high for more than one cycle"
        assert await read(dut, 0x00) == 0b101
        assert (u(dut.mode_lp), u(dut.prbs_loop)) == (1, 1)
    await write(dut, 0x00, 1 << 5)
    assert await read(dut, 0x00) == 0
    # ctle_wr: one cycle after each accepted write of the CTLE code, not after a refused one or
    # another register's
    for addr, data, want in ((0x02, 9, 1), (0x02, 9, 1), (0x02, 16, 0), (0x03, 1, 0),
                             (0x00, 0b101, 0), (0x04, 2, 0)):
        await write(dut, addr, data)
        assert u(dut.ctle_wr) == want, f"0x{addr:02x} <- {data}: ctle_wr {u(dut.ctle_wr)}"
        await FallingEdge(dut.clk)
        assert u(dut.ctle_wr) == 0, "ctle_wr high for more than one cycle"


@cocotb.test()
async def override_writes_set_their_ovr_en_bit(dut):
    await setup(dut)
    for a, name, w, signed, b in OVR:
        await write(dut, 0x03, 0)
        await write(dut, a, 3)
        assert u(dut.ovr_en) == 1 << b, f"0x{a:02x}: ovr_en {u(dut.ovr_en):08b}"
        assert await read(dut, 0x03) == 1 << b
    await write(dut, 0x03, 0)
    acc = 0
    for a, name, w, signed, b in OVR[::-1]:
        await write(dut, a, 1)
        acc |= 1 << b
        assert u(dut.ovr_en) == acc, f"0x{a:02x}: ovr_en {u(dut.ovr_en):08b}, expected {acc:08b}"
    # a refused override value sets no bit
    await write(dut, 0x03, 0)
    for a, name, w, signed, b in OVR:
        await write(dut, a, 1 << w)
        assert u(dut.ovr_en) == 0, f"refused 0x{a:02x} set ovr_en {u(dut.ovr_en):08b}"


@cocotb.test()
async def write_at_the_rising_edge(dut):
    """A write is taken by the rising edge with reg_we high, not before; reg_we low writes
    nothing."""
    await setup(dut)
    dut.reg_addr.value = 0x04
    dut.reg_wdata.value = 17
    dut.reg_we.value = 0
    await FallingEdge(dut.clk)
    assert await read(dut, 0x04) == 0 and u(dut.ovr_en) == 0
    dut.reg_addr.value = 0x04
    dut.reg_we.value = 1
    await Timer(2, unit="ns")
    assert u(dut.ovr_tap1) == 0
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0
    assert u(dut.ovr_tap1) == 17 and await read(dut, 0x04) == 17


@cocotb.test()
async def read_data_one_edge_after_the_address(dut):
    """reg_rdata is a flip-flop: a new address shows on reg_rdata only after the next rising
    edge of clk, and until then reg_rdata keeps the register the old address named."""
    await setup(dut)
    await write(dut, 0x04, 9)            # OVR_TAP1 = 9
    await write(dut, 0x06, 40)           # OVR_DLEV = 40
    assert await read(dut, 0x04) == 9
    dut.reg_addr.value = 0x06
    await Timer(1, unit="ns")
    assert u(dut.reg_rdata) == 9, "reg_rdata followed the address without a clock edge"
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert u(dut.reg_rdata) == 40, "reg_rdata did not take the new address at the edge"
