"""hawtc_ctrl_bench against the model's plant, one REF period a step."""
import json
import os

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

PERIOD_PS = 10000

RESET, BIAS, CLASSB, BAND, CLASSC, AMP, BANDCHK, ACQUIRE, LOCKED = range(9)
STATES = ("RESET", "BIAS", "CLASSB", "BAND", "CLASSC", "AMP", "BANDCHK", "ACQUIRE",
          "LOCKED")
MODE_AUTO, MODE_FORCEB, MODE_FORCEC, MODE_OPEN = range(4)
GEAR_HIGH, GEAR_LOW, GEAR_STEP = range(3)

# register map
CTRL, REG_CC, REG_CF, REG_CP, REG_TAIL, REG_AT, REG_KP, REG_KI_HI, REG_KI_LO = range(9)
REG_LOCKWIN, REG_LOLMASK, STATUS, CODES, CODES2, ACC, BAND_B = range(9, 16)



def param(name):
    """A design parameter as the bench was built with it."""
    return json.loads(os.environ["LOGIC_PARAMS"])[name]


PRESETS = dict(P_EN=1, P_MODE=MODE_AUTO, P_LOOP=0, P_CC=32, P_CFI=32, P_CFF=0, P_TAIL=32,
               P_CLASSB=1, P_AT=8, P_OVR_GEAR=0, P_GEAR=0, P_KP=1)


def ctrl_word(en=1, mode=MODE_AUTO, relock=1, ovr_cc=0, ovr_cf=0, ovr_cp=0, ovr_tail=0,
              ovr_gear=0, gear=0):
    return (en | mode << 1 | relock << 3 | ovr_cc << 4 | ovr_cf << 5 | ovr_cp << 6
            | ovr_tail << 7 | ovr_gear << 8 | gear << 9)


class Status:
    def __init__(self, word):
        self.word = word
        self.state = word & 0xF
        self.lock = word >> 4 & 1
        self.lol = word >> 5 & 1
        self.fallback = word >> 6 & 1
        self.gear = word >> 7 & 3
        self.shift = word >> 9 & 1
        self.wait = word >> 10 & 1
        self.masked = word >> 11 & 1


# fields of VIEW from bit 0 up
VIEW = (("CC", 6), ("cf", 7), ("cp", 6), ("TAIL", 6), ("CLASSB", 1), ("AT", 4),
        ("RSTN", 1), ("EN", 1), ("LOCK", 1), ("FALLBACK", 1), ("RDATA", 16),
        ("cf_therm", 1), ("cp_therm", 1), ("lol", 1), ("acc", 18))


def unpack(word):
    out, pos = {}, 0
    for name, width in VIEW:
        out[name] = word >> pos & ((1 << width) - 1)
        pos += width
    return out


class Bench:
    """One hawtc_ctrl_bench against one plant. Every wait is bounded by a cycle count."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.k = 0
        self.decision = (0, 0)
        self.bus = (STATUS, 0, 0)
        self.addr_now = STATUS
        self.rdata = 0
        self.status = Status(0)
        self.out = unpack(0)
        self.unknown = 0           # cycles whose outputs held X or Z
        self.not_therm = 0         # cycles whose CF or CP was not a thermometer code
        self.transitions = []
        self.lols = []             # cycles of every loss-of-lock pulse
        self.release_k = None
        self.watch = []            # called after every cycle with the bench
        self.fb_go = 0
        self.origin = self._now() // PERIOD_PS * PERIOD_PS
        self.edges, self.t_before, self.t_after = [], 0.0, 0.0
        for name in ("ARSTN", "PD_NEXT", "AHI_NEXT", "FB_GO", "FB_COUNT", "FB_AT0", "FB_AT1",
                     "WE", "ADDR", "WDATA"):
            getattr(dut, name).value = 0
        self.presets(**PRESETS)

    def presets(self, **values):
        for name, v in values.items():
            getattr(self.dut, name).value = int(v)

    def _read(self):
        value = self.dut.VIEW.value
        if not value.is_resolvable:
            self.unknown += 1
            bits = str(value).replace("x", "0").replace("X", "0").replace("z", "0")
            return unpack(int(bits.replace("Z", "0"), 2))
        return unpack(value.to_unsigned())

    async def cycle(self):
        """Wake 1 ps after REF edge k, run the plant over period k, then go to k + 1.

        The plant's decision for edge k + 1 is driven here one period late, so the bench
        retimes it on the falling edge after k + 1 and the logic takes it at k + 2, as
        the detector's retiming flop gives it."""
        await Timer(self.origin + (self.k + 1) * PERIOD_PS + 1 - self._now(), unit="ps")
        o = self._read()
        self.out = o
        if not (o["cf_therm"] and o["cp_therm"]):
            self.not_therm += 1
        if self.addr_now == STATUS:
            last = self.status.state
            self.status = Status(o["RDATA"])
            if self.status.state != last:
                self.transitions.append(dict(k=self.k, state=self.status.state, cc=o["CC"],
                                             cf=o["cf"], tail=o["TAIL"], classb=o["CLASSB"],
                                             fallback=o["FALLBACK"],
                                             classb_state=self.plant.classb_state or 0.0,
                                             amp=self.plant.amp))
        self.rdata = o["RDATA"]
        if o["lol"]:
            self.lols.append(self.k)

        p = self.plant
        t_ref = p.t_ref
        pd, ahi, edges = p.cycle(o["CC"], o["cf"], o["cp"], o["TAIL"], o["CLASSB"], o["AT"],
                                 o["RSTN"], o["EN"])
        self.edges, self.t_before, self.t_after = edges, t_ref, p.t_ref
        at = [min(16000, max(0, round((e - t_ref) * 1e12) - 1)) for e in edges][:2]
        if at:
            self.dut.FB_COUNT.value = len(at)
            self.dut.FB_AT0.value = at[0]
            self.dut.FB_AT1.value = at[-1]
            self.fb_go ^= 1
            self.dut.FB_GO.value = self.fb_go
        self.dut.PD_NEXT.value, self.dut.AHI_NEXT.value = self.decision
        self.decision = (pd, ahi)

        addr, wdata, we = self.bus
        self.dut.ADDR.value = addr
        self.dut.WDATA.value = wdata
        self.dut.WE.value = we
        self.addr_now = addr
        self.k += 1
        for w in self.watch:
            w(self)

    @staticmethod
    def _now():
        return int(get_sim_time(unit="ps"))

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, done, limit):
        """Cycles until done(bench) holds; the count, or None at the limit."""
        for n in range(1, limit + 1):
            await self.cycle()
            if done(self):
                return n
        return None

    async def reset(self, cycles=8, classb_cycles=0, **presets):
        """ARSTN low over cycles REF edges with the presets, then released between two
        edges. classb_cycles of them first hold P_CLASSB at 1, so that a class-C preset
        finds the tank running."""
        values = dict(PRESETS)
        values.update(presets)
        self.bus = (STATUS, 0, 0)
        self.dut.ARSTN.value = 0
        self.presets(**dict(values, P_CLASSB=1 if classb_cycles else values["P_CLASSB"]))
        await self.run(classb_cycles)
        self.presets(**values)
        await self.run(cycles)
        self.dut.ARSTN.value = 1
        self.release_k = self.k
        self.status = Status(0)
        self.transitions = []
        self.lols = []

    def since_release_us(self):
        return (self.k - self.release_k) * PERIOD_PS * 1e-6

    async def write(self, addr, data):
        self.bus = (addr, data, 1)
        await self.cycle()
        self.bus = (STATUS, 0, 0)
        await self.cycle()

    async def read(self, addr):
        self.bus = (addr, 0, 0)
        await self.cycle()
        self.bus = (STATUS, 0, 0)
        await self.cycle()
        return self.rdata
