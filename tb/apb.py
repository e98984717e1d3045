"""APB4 requester for the register block"""

from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge


class ApbError(RuntimeError):
    """A transfer ended in pslverr or never got pready."""


class Apb:
    """Transfers on pclk, one at a time.

    Requests change on the falling edge and pready is read there, after the
    combinational logic has settled: in Verilator a signal read just after a
    rising edge already shows that edge's register updates.
    """

    def __init__(self, dut, wait_limit=64):
        self.dut = dut
        self.wait_limit = wait_limit
        self.log = []            # (time ps, "r" or "w", address, value)
        self.reads = 0
        self.writes = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.pstrb.value = 0
        dut.pprot.value = 0

    async def _transfer(self, address, write, value=0):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = value if write else 0
        dut.pstrb.value = 0xF if write else 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(self.wait_limit):
            await ReadOnly()
            if int(dut.pready.value):
                break
            await FallingEdge(dut.pclk)
        else:
            raise ApbError(f"no pready within {self.wait_limit} cycles at 0x{address:02x}")
        error = int(dut.pslverr.value)
        data = int(dut.prdata.value) if not write else value
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        if error:
            raise ApbError(f"pslverr at 0x{address:02x}")
        return data

    async def read(self, address):
        data = await self._transfer(address, False)
        self.reads += 1
        self.log.append((_now(), "r", address, data))
        return data

    async def write(self, address, value):
        await self._transfer(address, True, value)
        self.writes += 1
        self.log.append((_now(), "w", address, value))


def _now():
    from cocotb.utils import get_sim_time
    return get_sim_time("ps")
