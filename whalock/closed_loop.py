"""The logic in cocotb and Icarus, closed around the behavioural plant."""

import dataclasses
import json
import os
import pathlib
import pickle
import tempfile

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "whalock_logic.sv", ROOT / "rtl" / "whalock_regs.sv"]
TOPLEVEL = "whalock_logic"
PERIOD_NS = 20
JOB_VARIABLE = "WHALOCK_CLOSED_LOOP_JOB"

# register addresses and state codes of rtl/README.md
CONTROL, DIVIDE, BAND, TRIM, STATUS, REFRESH, GAIN = range(7)
ENABLE, STANDBY, RESTORE, CHARGED = 0x01, 0x02, 0x04, 0x08
GAIN_RESET = 3
STATES = ["OFF", "START", "BAND", "PULL", "TRIM", "TRACK", "STANDBY", "WAKE", "GAIN"]

CONTROLS = ("band", "trim", "gain", "n", "bias_en", "pump_en", "preset", "park", "out_en")
DETECTORS = ("fast", "inwin", "early", "pairwin")
STATUS_OUTPUTS = ("lock", "cal_fail", "band_fail", "state")


class SimulationError(RuntimeError):
    pass


def level(signal):
    """Integer value of a logic signal; an unknown or floating bit fails."""
    try:
        return int(signal.value)
    except ValueError:
        raise SimulationError(f"{signal._name} is {signal.value}") from None


@dataclasses.dataclass
class Frame:
    cycle: int
    state: str
    lock: bool
    cal_fail: bool
    band_fail: bool
    controls: dict
    decisions: dict


class Loop:
    """Steps the plant once a reference cycle with the logic's outputs.

    A frame runs from one rising edge of ref_clk to the next. The ring launches
    on the first edge unless park was high there, the codes and bias come from
    the flops of that edge, and pump_en is the one in force at the comparison
    that ends the frame. The frame's decisions reach the logic on that closing
    edge and are sampled on the falling edge after it.
    """

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.frames = []
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        decisions = dict.fromkeys(DETECTORS, False)
        while True:
            await RisingEdge(dut.ref_clk)
            park = level(dut.park)
            for name in DETECTORS:
                getattr(dut, name).value = int(bool(decisions[name]))

            await FallingEdge(dut.ref_clk)
            await ReadOnly()
            controls = {name: level(getattr(dut, name)) for name in CONTROLS}
            controls["park"] = park
            status = {name: level(getattr(dut, name)) for name in STATUS_OUTPUTS}
            decisions = self.plant.step(controls)
            self.frames.append(Frame(
                cycle=len(self.frames), state=STATES[status["state"]], lock=bool(status["lock"]),
                cal_fail=bool(status["cal_fail"]), band_fail=bool(status["band_fail"]),
                controls=controls, decisions=decisions))

    @property
    def cycle(self):
        return len(self.frames)

    async def run(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Cycles until condition(dut) holds at a rising edge, or None after limit cycles."""
        for waited in range(limit + 1):
            # step out of a read-only phase left by the caller before reading again
            await Timer(1, unit="ps")
            await ReadOnly()
            if condition(self.dut):
                return waited
            await RisingEdge(self.dut.ref_clk)
        return None


async def write_register(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await ReadOnly()
    return level(dut.reg_rdata)


async def start(dut, plant):
    """Clock, reset and the plant loop; returns the Loop."""
    for name in DETECTORS + ("reg_we", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    Clock(dut.ref_clk, PERIOD_NS, unit="ns").start()
    await Timer(3 * PERIOD_NS, unit="ns")
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    loop = Loop(dut, plant)
    loop.start()
    return loop


def state_is(name):
    return lambda dut: STATES[level(dut.state)] == name


# one cold lock, run by cold_lock() in its own simulation

@cocotb.test()
async def cold_lock_run(dut):
    job_path = pathlib.Path(os.environ[JOB_VARIABLE])
    job = pickle.loads(job_path.read_bytes())
    from whalock import model

    plant = model.Plant(job["parameters"], reference_hz=50e6)
    loop = await start(dut, plant)
    await write_register(dut, DIVIDE, job["n"])
    await write_register(dut, CONTROL, ENABLE)
    enabled = loop.cycle
    waited = await loop.until(lambda dut: level(dut.lock), job["max_cycles"])
    result = {
        "lock_cycle": None if waited is None else loop.cycle - enabled,
        "band": level(dut.band),
        "trim": level(dut.trim),
        "gain": level(dut.gain),
        "cal_fail": bool(level(dut.cal_fail)),
        "band_fail": bool(level(dut.band_fail)),
    }
    job_path.with_suffix(".json").write_text(json.dumps(result))


# a wake from a real standby entry with the reference stepped while parked, run by wake() in its own simulation

@cocotb.test()
async def wake_run(dut):
    job_path = pathlib.Path(os.environ[JOB_VARIABLE])
    job = pickle.loads(job_path.read_bytes())
    from whalock import model

    plant = model.Plant(job["parameters"], reference_hz=50e6, vctrl_v=job["vctrl"])
    loop = await start(dut, plant)
    await write_register(dut, DIVIDE, job["n"])
    await write_register(dut, BAND, job["band"])
    await write_register(dut, TRIM, job["trim"])
    await write_register(dut, GAIN, job["gain"])
    await write_register(dut, CONTROL, ENABLE | RESTORE | CHARGED)
    if await loop.until(state_is("TRACK"), 20) is None:
        raise SimulationError("a charged restore did not reach TRACK")
    entered = woke = 0
    if job["standby"]:
        await loop.run(job["track_cycles"])
        await write_register(dut, CONTROL, ENABLE | STANDBY)
        if await loop.until(state_is("STANDBY"), 40) is None:
            raise SimulationError("the loop did not park from TRACK")
        entered = loop.cycle
        await loop.run(job["parked_cycles"])
        plant.reference_hz = 50e6 * job["ratio"]
        await write_register(dut, CONTROL, ENABLE)
        woke = loop.cycle
    await loop.run(job["cycles"])

    frames = loop.frames[woke:]
    result = {
        "standby_cycle": entered, "wake_cycle": woke,
        "error_s": [frame.decisions["error_s"] for frame in frames],
        "count": [frame.decisions["count"] for frame in frames],
        "lock": [frame.lock for frame in frames],
    }
    job_path.with_suffix(".json").write_text(json.dumps(result))


# simulation runs

def simulate(test_module, folder, testcase=None, extra_env=None):
    """Build the RTL and run a cocotb module on it; returns (tests, failed) from its results."""
    from cocotb_tools.runner import get_results, get_runner

    folder = pathlib.Path(folder)
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_args=["-g2012"], always=True,
                     build_dir=folder / "build", log_file=log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"Icarus could not build the logic ({error}), see {log}") from None

    environment = {"PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    environment.update(extra_env or {})
    results = folder / "results.xml"
    log = folder / "test.log"
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, testcase=testcase, seed=1,
                    build_dir=folder / "build", test_dir=folder, results_xml=str(results),
                    extra_env=environment, log_file=log)
    except (Exception, SystemExit) as error:
        raise SimulationError(f"cocotb run of {test_module} failed ({error}), see {log}") from None
    if not results.is_file():
        raise SimulationError(f"cocotb left no results for {test_module}, see {log}")
    return get_results(results)


def cold_lock(parameters, n, max_cycles=500):
    """Cold start of the RTL around model.Plant(parameters) at ratio n.

    Returns lock_cycle (reference cycles from the enable write to lock, or None after max_cycles,
    by default the 10 us of the specification),
    the band, trim and gain codes, cal_fail and band_fail.
    """
    with tempfile.TemporaryDirectory(prefix="whalock_cold_lock_") as folder:
        job = pathlib.Path(folder) / "job.pickle"
        job.write_bytes(pickle.dumps({"parameters": parameters, "n": int(n),
                                      "max_cycles": int(max_cycles)}))
        tests, failed = simulate("whalock.closed_loop", folder, testcase="cold_lock_run",
                                 extra_env={JOB_VARIABLE: str(job)})
        if tests != 1 or failed:
            raise SimulationError(f"cold lock run at N = {n} failed in cocotb")
        return json.loads(job.with_suffix(".json").read_text())


def wake(parameters, n, band, trim, vctrl_v, ratio=1.0, standby=True, track_cycles=6, parked_cycles=3,
         cycles=40, gain_code=GAIN_RESET):
    """Restored at the band, trim and gain codes and at vctrl_v with vctrl taken as charged, parked
    from TRACK, the reference stepped by ratio while parked, and woken; with standby False, the
    launch from the restore alone.

    Returns e[k], the output-cycle count and the lock flag of every frame from the wake write on
    (from the first frame with standby False).
    """
    with tempfile.TemporaryDirectory(prefix="whalock_wake_") as folder:
        job = pathlib.Path(folder) / "job.pickle"
        job.write_bytes(pickle.dumps({
            "parameters": parameters, "n": int(n), "band": int(band), "trim": int(trim), "gain": int(gain_code),
            "vctrl": float(vctrl_v), "ratio": float(ratio), "track_cycles": int(track_cycles),
            "parked_cycles": int(parked_cycles), "cycles": int(cycles), "standby": bool(standby)}))
        tests, failed = simulate("whalock.closed_loop", folder, testcase="wake_run",
                                 extra_env={JOB_VARIABLE: str(job)})
        if tests != 1 or failed:
            raise SimulationError(f"wake run at N = {n} failed in cocotb")
        return json.loads(job.with_suffix(".json").read_text())
