import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import loop_model as lm
from model.plant import Codes, Plant, PlantSettings

ADDR_FCW = 0x00
ADDR_MODE = 0x01
ADDR_DITHER = 0x09
ADDR_STATUS = 0x0A
ADDR_SKEW_CAL = 0x0B
ADDR_LOCK = 0x0C
ADDR_LOCK_ERROR = 0x0D
ADDR_DTC_CAL = 0x0E
ADDR_GAIN_LIVE = 0x0F
ADDR_SEQUENCE = 0x15

RUNNING = 8

CHANNEL = 15 * lm.ONE + 256
PS = 1e-12

# reference cycles allowed from reset to injection on; the cold-start row of the
# specification is judged on the model, so this is only a time-out
START_LIMIT = 12000
SETTLED = 600
# reference cycles from EN to the regulators' ready, the slowest start measured so far (ss_cold)
READY_CYCLES = 362
FALLBACK_HOLD = 300
SKEW_LIMIT = 5e-12
LOCK_LIMIT_PPM = 100


def signed(byte):
    return byte - 256 if byte & 0x80 else byte


def report(name, passed, figure):
    line = f"{'PASS' if passed else 'FAIL'} {name} ({figure})"
    print(line, flush=True)
    with open(os.environ["LOGIC_CHECKS"], "a") as checks:
        checks.write(line + "\n")


class Bench:
    def __init__(self, dut, settings):
        self.dut = dut
        self.plant = Plant(settings)
        self.launches = []
        self.address = None

    async def start(self, fcw):
        dut = self.dut
        dut.rstn.value = 0
        dut.reg_ready.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.det.value = 0
        dut.cnt.value = 0
        dut.snap.value = 0
        self.address = 0
        Clock(dut.clk, 20, unit="ns").start(start_high=False)
        await Timer(25, unit="ns")
        await FallingEdge(dut.clk)
        dut.rstn.value = 1
        cocotb.start_soon(self.answer())
        cocotb.start_soon(self.regulators())
        # the channel is written while the supplies settle
        for _ in range(4):
            await FallingEdge(dut.clk)
        await self.write(ADDR_FCW, fcw)

    async def answer(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            if dut.cnt_rstn.value != 1:
                continue
            codes = Codes(coarse=int(dut.coarse.value), fine=int(dut.fine.value), dsm=int(dut.dsm.value),
                          dtc_code=int(dut.dtc_code.value), pcw=int(dut.pcw.value), stg=int(dut.stg.value),
                          inj_en=int(dut.inj_en.value),
                          trims=(int(dut.trim0.value), int(dut.trim1.value), int(dut.trim2.value)),
                          dithers=(int(dut.dith0.value), int(dut.dith1.value), int(dut.dith2.value)))
            result = self.plant.edge(codes)
            self.launches.append((codes.inj_en, codes.trims))
            await Timer(3500, unit="ps")
            dut.cnt.value = result.cnt
            dut.snap.value = result.snap
            dut.det.value = result.det

    async def regulators(self):
        """Both ready bits READY_CYCLES after EN rises, away from the clock edges."""
        dut = self.dut
        await RisingEdge(dut.en)
        for _ in range(READY_CYCLES):
            await RisingEdge(dut.clk)
        await Timer(7300, unit="ps")
        dut.reg_ready.value = 0b11

    @property
    def cycles(self):
        return len(self.launches)

    async def write(self, address, data):
        dut = self.dut
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        self.address = address
        await FallingEdge(dut.clk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        if address != self.address:
            dut.addr.value = address
            self.address = address
            await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        return int(dut.rdata.value)

    async def idle(self, cycles):
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)

    async def sequence(self):
        value = await self.read(ADDR_SEQUENCE)
        return value & 0xF, (value >> 4) & 1

    async def wait_running(self, limit):
        """Cycles until the sequencer runs, or None."""
        first = self.cycles
        while self.cycles - first < limit:
            state, _ = await self.sequence()
            if state == RUNNING:
                return self.cycles - first
        return None

    async def wait_injection(self, limit):
        """Cycles until the sequencer runs with injection launched, or None."""
        first = self.cycles
        while self.cycles - first < limit:
            state, _ = await self.sequence()
            if state == RUNNING and self.launches and self.launches[-1][0] == 1:
                return self.cycles - first
        return None

    async def lock_flags(self):
        value = await self.read(ADDR_LOCK)
        return {"locked": value & 1, "lost": (value >> 1) & 1}

    async def trims(self):
        await FallingEdge(self.dut.clk)
        return self.launches[-1][1]

    def injected_since(self, first):
        return sum(inj for inj, _ in self.launches[first:])

    def trim_wraps(self):
        wraps = 0
        for (_, before), (_, after) in zip(self.launches, self.launches[1:]):
            wraps += sum(abs(a - b) > 32 for a, b in zip(after, before))
        return wraps

    def skews_figure(self, trims):
        skews = self.plant.residual_skews(trims)
        worst = max(abs(value) for value in skews)
        text = ", ".join(f"{value / PS:+.1f}" for value in skews)
        return worst, f"trims {trims[0]} {trims[1]} {trims[2]}, D {text} ps"


async def cold_start(bench, name, fcw):
    """Reset to injection on; returns the cycles taken, or None."""
    await bench.start(fcw)
    taken = await bench.wait_injection(START_LIMIT)
    _, cal_fail = await bench.sequence()
    report(f"{name}_injection_on", taken is not None and cal_fail == 0,
           f"{taken if taken is not None else 'no injection after ' + str(START_LIMIT)} cycles, cal_fail {cal_fail}")
    return taken


async def settled_lock(bench, name, fcw):
    """Lock flagged and the ring on the channel after SETTLED cycles of injection."""
    await bench.write(ADDR_LOCK, 0x2)
    first = bench.cycles
    await bench.idle(SETTLED)
    flags = await bench.lock_flags()
    sums = await bench.read(ADDR_LOCK_ERROR)
    error = bench.plant.frequency_error_ppm(fcw, SETTLED - 100)
    off = bench.cycles - first - bench.injected_since(first)
    _, skews = bench.skews_figure(await bench.trims())
    report(f"{name}_lock", flags["locked"] == 1 and flags["lost"] == 0 and off == 0 and
           abs(error) <= LOCK_LIMIT_PPM,
           f"locked {flags['locked']}, lost {flags['lost']}, last window's count error {signed(sums & 0xFF)} and "
           f"balance {signed(sums >> 8)}, {off} launches without injection, ring {error:+.2f} ppm over "
           f"{SETTLED - 100} cycles, {skews}")


async def calibrated_skews(bench, name):
    trims = await bench.trims()
    worst, text = bench.skews_figure(trims)
    report(f"{name}_skews_within_5ps", worst <= SKEW_LIMIT, text)


async def refused_writes(bench):
    """An FCW outside 14.0..16.0 and a dither amplitude out of range leave the old values."""
    for word in (14 * lm.ONE - 1, 16 * lm.ONE + 1):
        await bench.write(ADDR_STATUS, 0x3)
        first = bench.cycles
        await bench.write(ADDR_FCW, word)
        await bench.idle(20)
        kept = await bench.read(ADDR_FCW)
        status = await bench.read(ADDR_STATUS)
        state, _ = await bench.sequence()
        off = bench.cycles - first - bench.injected_since(first)
        report(f"fcw_{word}_refused", kept == CHANNEL and status & 1 == 1 and state == RUNNING and off == 0,
               f"FCW reads {kept}, refused flag {status & 1}, state {state}, {off} launches without injection")

    await bench.write(ADDR_STATUS, 0x3)
    before = await bench.read(ADDR_DITHER)
    first = bench.cycles
    await bench.write(ADDR_DITHER, 4)
    await bench.idle(20)
    kept = await bench.read(ADDR_DITHER)
    status = await bench.read(ADDR_STATUS)
    off = bench.cycles - first - bench.injected_since(first)
    report("dither_4_refused", kept == before and (status >> 1) & 1 == 1 and off == 0,
           f"dither reads {kept} (was {before}), refused flag {(status >> 1) & 1}, "
           f"{off} launches without injection")


async def fallback_and_back(bench):
    """Injection off on a mode write, the loop held in fallback, then injection on again."""
    trims = await bench.trims()
    await bench.write(ADDR_MODE, 0)
    await bench.idle(4)
    first = bench.cycles
    await bench.idle(FALLBACK_HOLD)
    injected = bench.injected_since(first)
    await bench.write(ADDR_LOCK, 0x2)
    await bench.idle(200)
    fallback = await bench.lock_flags()
    moved = await bench.trims() != trims

    await bench.write(ADDR_MODE, 1)
    back = await bench.wait_injection(20)
    await bench.write(ADDR_LOCK, 0x2)
    first = bench.cycles
    await bench.idle(FALLBACK_HOLD)
    flags = await bench.lock_flags()
    off = bench.cycles - first - bench.injected_since(first)
    moved = moved or await bench.trims() != trims
    report("injection_fallback_injection",
           injected == 0 and fallback["locked"] == 1 and fallback["lost"] == 0 and back is not None and
           off == 0 and flags["locked"] == 1 and flags["lost"] == 0 and not moved,
           f"{injected} injected launches in {FALLBACK_HOLD} fallback cycles, fallback locked {fallback['locked']} "
           f"lost {fallback['lost']}, injection back after {back} cycles, locked {flags['locked']} "
           f"lost {flags['lost']}, trims moved {moved}")


async def loss_and_recovery(bench, name, step, limit):
    """The ring steps slow by the given ratio: lock lost and reported, then found again with
    injection on."""
    await bench.write(ADDR_LOCK, 0x2)
    bench.plant.step_change *= step
    first = bench.cycles
    lost_after = None
    dropped = False
    back = None
    while bench.cycles - first < limit:
        flags = await bench.lock_flags()
        dropped = dropped or flags["locked"] == 0
        if flags["lost"] and lost_after is None:
            lost_after = bench.cycles - first
        if dropped and flags["locked"] == 1 and bench.launches[-1][0] == 1:
            back = bench.cycles - first
            break
    off = bench.cycles - first - bench.injected_since(first)
    await bench.write(ADDR_LOCK, 0x2)
    first = bench.cycles
    await bench.idle(SETTLED)
    flags = await bench.lock_flags()
    held = bench.cycles - first - bench.injected_since(first)
    _, cal_fail = await bench.sequence()
    report(name,
           lost_after is not None and back is not None and flags["locked"] == 1 and flags["lost"] == 0 and
           held == 0 and cal_fail == 0,
           f"ring {100 * (step - 1):+.1f} %, lost flag after {lost_after} cycles, locked again with injection "
           f"{back} cycles after the step ({off} launches without injection), then locked {flags['locked']} "
           f"lost {flags['lost']} with {held} launches without injection over {SETTLED}, cal_fail {cal_fail}")


async def calibration_fails(bench, name):
    """cal_fail raised, fallback kept once running, no trim wrapped."""
    await bench.start(CHANNEL)
    taken = await bench.wait_running(START_LIMIT)
    _, cal_fail = await bench.sequence()
    status = await bench.read(ADDR_SKEW_CAL)
    gain_status = await bench.read(ADDR_DTC_CAL)
    report(f"{name}_cal_fail", taken is not None and cal_fail == 1,
           f"running after {taken} cycles, cal_fail {cal_fail}, skew calibration failed stages "
           f"{(status >> 3) & 0x7:03b} timed out {(status >> 6) & 1}, gain calibration converged "
           f"{(gain_status >> 2) & 1} railed {(gain_status >> 3) & 1} timed out {(gain_status >> 4) & 1}")

    await bench.write(ADDR_LOCK, 0x2)
    first = bench.cycles
    await bench.idle(FALLBACK_HOLD)
    injected = bench.injected_since(first)
    flags = await bench.lock_flags()
    state, _ = await bench.sequence()
    report(f"{name}_fallback_kept", taken is not None and injected == 0 and state == RUNNING and
           flags["locked"] == 1,
           f"{injected} injected launches in {FALLBACK_HOLD} cycles, state {state}, locked {flags['locked']}")

    trims = await bench.trims()
    wraps = bench.trim_wraps()
    report(f"{name}_no_trim_wrap", wraps == 0, f"{wraps} wraps, trims {trims[0]} {trims[1]} {trims[2]}")


@cocotb.test()
async def cold_start_15_256(dut):
    bench = Bench(dut, PlantSettings(seed=11))
    await cold_start(bench, "cold_start_15_256", CHANNEL)
    await settled_lock(bench, "cold_start_15_256", CHANNEL)
    await refused_writes(bench)
    await fallback_and_back(bench)
    await loss_and_recovery(bench, "lock_loss_within_hold_and_recovery", 1.002, 8000)
    await loss_and_recovery(bench, "lock_loss_beyond_hold_and_recovery", 1.01, START_LIMIT)


@cocotb.test()
async def offset_past_code_0(dut):
    # D of +90 ps puts stage 1's null 47 codes below trim 32
    bench = Bench(dut, PlantSettings(seed=12, offsets=(0.0, 90 * PS, 0.0)))
    await calibration_fails(bench, "offset_past_code_0")


@cocotb.test()
async def offset_past_code_63(dut):
    # D of -70 ps puts stage 2's null 37 codes above trim 32
    bench = Bench(dut, PlantSettings(seed=19, offsets=(0.0, 0.0, -70 * PS)))
    await calibration_fails(bench, "offset_past_code_63")


@cocotb.test()
async def dead_pulse(dut):
    bench = Bench(dut, PlantSettings(seed=13, dead=(False, True, False)))
    await calibration_fails(bench, "dead_pulse")


@cocotb.test()
async def gain_error_and_opposite_skews_15_256(dut):
    bench = Bench(dut, PlantSettings(seed=14, dtc_error=0.10, offsets=(0.0, 20 * PS, -10 * PS)))
    name = "gain_error_and_skews_15_256"
    taken = await cold_start(bench, name, CHANNEL)
    gain = await bench.read(ADDR_GAIN_LIVE)
    ideal = bench.plant.ideal_gain(CHANNEL)
    third = 1 / (3 * CHANNEL / lm.ONE * lm.F_REF)
    error = (gain / ideal - 1) * third
    report(f"{name}_dtc_within_5ps", taken is not None and abs(error) <= SKEW_LIMIT,
           f"gain word {gain} against {ideal:.0f}, {error / PS:+.2f} ps over a third")
    await calibrated_skews(bench, name)


@cocotb.test()
async def offset_30ps(dut):
    bench = Bench(dut, PlantSettings(seed=15, offsets=(30 * PS, 30 * PS, 30 * PS)))
    name = "offset_30ps"
    await cold_start(bench, name, CHANNEL)
    await calibrated_skews(bench, name)


# the other channels of the cold-start set: a fraction just above an integer, 341/1024 and 1/2
@cocotb.test()
async def cold_start_15_1(dut):
    bench = Bench(dut, PlantSettings(seed=16))
    await cold_start(bench, "cold_start_15_1", 15 * lm.ONE + 1)
    await settled_lock(bench, "cold_start_15_1", 15 * lm.ONE + 1)


@cocotb.test()
async def cold_start_15_341(dut):
    bench = Bench(dut, PlantSettings(seed=17))
    await cold_start(bench, "cold_start_15_341", 15 * lm.ONE + 341)
    await settled_lock(bench, "cold_start_15_341", 15 * lm.ONE + 341)


@cocotb.test()
async def cold_start_15_512(dut):
    bench = Bench(dut, PlantSettings(seed=18))
    await cold_start(bench, "cold_start_15_512", 15 * lm.ONE + 512)
    await settled_lock(bench, "cold_start_15_512", 15 * lm.ONE + 512)
