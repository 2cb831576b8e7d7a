"""Cases of the logic closed around the behavioural plant, in cocotb and Icarus."""

import dataclasses

import cocotb

from whalock import model
from whalock.closed_loop import (BAND, CHARGED, CONTROL, DIVIDE, ENABLE, GAIN, GAIN_RESET, REFRESH,
                                 RESTORE, STANDBY, TRIM, level, read_register, start, state_is,
                                 write_register)

# 212 cycles to the trim and four gain trials of 23
LOCK_BUDGET = 304
COLD_LOCK_LIMIT = 500  # 10 us
WAKE_BUDGET = 30
ERROR_LIMIT = 50e-12
# frames to flip of 4 and 5 after a trim step of 14 codes
G_WINDOW = (0.22, 0.34)


def typical():
    return model.Parameters.typical()


def plant_for(parameters, **options):
    return model.Plant(parameters, **options)


def chosen_band(parameters, n, speed=1.0, trim=16):
    """The fastest band whose ring is not fast at the search voltage."""
    period = 20e-9 + parameters.trim_shift(trim)
    for band in range(16):
        hertz = speed * float(parameters.frequency(band, parameters.search_v))
        if n / hertz >= period:
            return band
    return 15


# shared steps

async def cold_start(dut, n=12, speed=1.0, parameters=None, limit=400):
    """Reset, write N, enable; returns the loop and the cycles from enable to lock (or None)."""
    plant = plant_for(parameters or typical())
    plant.speed = speed
    loop = await start(dut, plant)
    await write_register(dut, DIVIDE, n)
    await write_register(dut, CONTROL, ENABLE)
    enabled = loop.cycle
    waited = await loop.until(lambda dut: level(dut.lock), limit)
    return loop, None if waited is None else loop.cycle - enabled


def check_locked_frames(loop, n, frames=8):
    """The last frames carry exactly n cycles and a last-cycle error within the limit."""
    for frame in loop.frames[-frames:]:
        error = frame.decisions["error_s"]
        assert frame.decisions["count"] == n, f"cycle {frame.cycle}: {frame.decisions['count']} cycles, not {n}"
        assert abs(error) <= ERROR_LIMIT, f"cycle {frame.cycle}: last-cycle error {error * 1e12:.1f} ps"


async def cold_lock_at(dut, n):
    loop, cycles = await cold_start(dut, n)
    assert cycles is not None, f"no lock at N = {n}"
    band, code = level(dut.band), level(dut.gain)
    g = typical().g(band, model.lock_vctrl(typical(), band, n * 50e6), code=code)
    dut._log.info("N = %d: lock after %d cycles, band %d, trim %d, gain %d, g = %.3f", n, cycles,
                  band, level(dut.trim), code, g)
    assert cycles <= LOCK_BUDGET, f"lock after {cycles} cycles, over {LOCK_BUDGET}"
    assert not level(dut.cal_fail) and not level(dut.band_fail)
    assert level(dut.band) == chosen_band(typical(), n)
    assert G_WINDOW[0] <= g <= G_WINDOW[1], f"g = {g:.3f} at gain code {code}"
    await loop.run(16)
    assert level(dut.lock), "lock fell within 16 cycles of rising"
    check_locked_frames(loop, n, 16)


# cases

@cocotb.test()
async def cold_lock_n10(dut):
    await cold_lock_at(dut, 10)


@cocotb.test()
async def cold_lock_n12(dut):
    await cold_lock_at(dut, 12)


@cocotb.test()
async def cold_lock_n15(dut):
    await cold_lock_at(dut, 15)


def loop_gain(parameters, dut, n=12, code=None):
    """g at the lock point of the band in use, at the gain code in use unless one is given."""
    band = level(dut.band)
    code = level(dut.gain) if code is None else code
    return parameters.g(band, model.lock_vctrl(parameters, band, n * 50e6), code=code)


async def gain_at_an_end(dut, pulse_gain, code, fails, capture_periods=None):
    """A pump whose pulse charge is pulse_gain times its DC table's pushes the search to an end code."""
    parameters = dataclasses.replace(typical(), pulse_gain=pulse_gain)
    if capture_periods is not None:
        parameters = dataclasses.replace(parameters, capture_periods=capture_periods)
    loop, cycles = await cold_start(dut, 12, parameters=parameters)
    g = loop_gain(parameters, dut)
    dut._log.info("pulse gain %.2f: g = %.3f at code 3, gain code %d with g = %.3f, lock after %s cycles",
                  pulse_gain, loop_gain(parameters, dut, code=GAIN_RESET), level(dut.gain), g, cycles)
    assert "GAIN" in {frame.state for frame in loop.frames}, "no gain calibration"
    assert level(dut.gain) == code, f"gain code {level(dut.gain)}, not {code}"
    assert bool(level(dut.cal_fail)) == fails, f"cal_fail {level(dut.cal_fail)}"
    if fails:
        assert cycles is None, "lock with a failed gain calibration"
        assert not (G_WINDOW[0] <= g <= G_WINDOW[1]), f"g = {g:.3f} is in window, yet cal_fail"
    else:
        assert cycles is not None and cycles <= LOCK_BUDGET + 23, f"lock after {cycles} cycles"
        assert G_WINDOW[0] <= g <= G_WINDOW[1], f"g = {g:.3f} at gain code {code}"
        check_locked_frames(loop, 12)


@cocotb.test()
async def gain_ends_at_fifteen(dut):
    await gain_at_an_end(dut, 0.22, 15, fails=False)


@cocotb.test()
async def gain_too_low_at_fifteen(dut):
    # The band search leaves the typical ring 3.5% slow, past the select's capture range, and with
    # every second frame missed this weak pump times out of PULL into band 5, where code 15 is just
    # enough. A wider capture keeps PULL in the searched band, so the calibration itself must fail.
    await gain_at_an_end(dut, 0.12, 15, fails=True, capture_periods=0.45)


@cocotb.test()
async def gain_ends_at_zero(dut):
    await gain_at_an_end(dut, 1.85, 0, fails=False)


@cocotb.test()
async def gain_too_high_at_zero(dut):
    await gain_at_an_end(dut, 3.0, 0, fails=True)


@cocotb.test()
async def gain_override(dut):
    """An overridden gain code is used from the start and never calibrated."""
    plant = plant_for(typical())
    loop = await start(dut, plant)
    await write_register(dut, GAIN, 0x10 | 6)
    await write_register(dut, CONTROL, ENABLE)
    enabled = loop.cycle
    assert await loop.until(lambda dut: level(dut.lock), 300) is not None, "no lock under the gain override"
    frames = loop.frames[enabled:]
    assert "GAIN" not in {frame.state for frame in frames}, "gain calibrated under its override"
    assert {frame.controls["gain"] for frame in frames} == {6}
    assert await read_register(dut, GAIN) == 0x16
    check_locked_frames(loop, 12)


@cocotb.test()
async def restore_of_the_gain_code(dut):
    """Restored codes, the gain among them, pull in parked and lock after the wake without a search."""
    parameters = typical()
    loop = await start(dut, plant_for(parameters))
    band = chosen_band(parameters, 12)
    await write_register(dut, BAND, band)
    await write_register(dut, TRIM, 17)
    await write_register(dut, GAIN, 9)
    written = loop.cycle
    await write_register(dut, CONTROL, ENABLE | STANDBY | RESTORE)
    assert await loop.until(state_is("STANDBY"), 200) is not None, "restored part did not park"
    await write_register(dut, CONTROL, ENABLE)
    assert await loop.until(lambda dut: level(dut.lock), 60) is not None, "no lock after the wake"
    frames = loop.frames[written + 1:]
    visited = {frame.state for frame in frames}
    assert not visited & {"BAND", "TRIM", "GAIN"}, sorted(visited)
    assert {frame.controls["gain"] for frame in frames} == {9}, "restored gain code not in use"
    check_locked_frames(loop, 12)


@cocotb.test()
async def band_step_on_pull_timeout(dut):
    """After the search the ring is slowed until its band cannot reach the target at vdd."""
    parameters = typical()
    plant = plant_for(parameters)
    loop = await start(dut, plant)
    await write_register(dut, DIVIDE, 12)
    await write_register(dut, CONTROL, ENABLE)
    assert await loop.until(state_is("PULL"), 60) is not None, "band search did not end"
    searched = level(dut.band)
    target = 12 * plant.reference_hz
    plant.speed = 0.97 * target / float(parameters.frequency(searched, parameters.vdd))
    pull_start = loop.cycle
    assert await loop.until(state_is("TRIM"), 200) is not None, "PULL did not end"
    pull_cycles = loop.cycle - pull_start
    assert pull_cycles > 64, f"PULL ended after {pull_cycles} cycles, before any timeout"
    assert not level(dut.band_fail), "band_fail after a single band step"
    assert level(dut.band) == searched - 1, f"band {level(dut.band)}, not {searched - 1}"
    assert await loop.until(lambda dut: level(dut.lock), 250) is not None, "no lock after the band step"
    check_locked_frames(loop, 12)


@cocotb.test()
async def calibration_that_cannot_succeed(dut):
    """A last-cycle offset beyond the trim range ends on code 31 with cal_fail."""
    parameters = dataclasses.replace(typical(), last_cycle_offset_s=400e-12)
    plant = plant_for(parameters)
    loop = await start(dut, plant)
    await write_register(dut, CONTROL, ENABLE)
    assert await loop.until(state_is("TRACK"), 300) is not None, "calibration did not end"
    assert level(dut.cal_fail), "cal_fail not set"
    assert level(dut.trim) == 31, f"trim ended at {level(dut.trim)}"
    for _ in range(200):
        await loop.run(1)
        assert not level(dut.lock), "lock with a failed calibration"


@cocotb.test()
async def trim_crossing_at_code_zero(dut):
    """With the crossing between codes 0 and 1 the search ends on 0 without cal_fail."""
    parameters = dataclasses.replace(typical(), last_cycle_offset_s=2.5e-12)
    loop, cycles = await cold_start(dut, 12, parameters=parameters)
    assert cycles is not None, "no lock"
    assert level(dut.trim) == 0 and not level(dut.cal_fail), \
        f"trim {level(dut.trim)}, cal_fail {level(dut.cal_fail)}"
    check_locked_frames(loop, 12)


@cocotb.test()
async def standby_refresh_and_wake(dut):
    loop, cycles = await cold_start(dut, 12)
    assert cycles is not None, "no lock"
    await write_register(dut, REFRESH, 1)
    await write_register(dut, CONTROL, ENABLE | STANDBY)
    assert await loop.until(state_is("STANDBY"), 4) is not None, "standby not entered from lock"
    parked = loop.cycle

    # one refresh: woken with the output gated, parked again in window
    assert await loop.until(state_is("WAKE"), 300) is not None, "no refresh"
    assert 250 <= loop.cycle - parked <= 260, f"refresh after {loop.cycle - parked} cycles"
    assert await loop.until(state_is("STANDBY"), 70) is not None, "refresh did not park again"
    refresh = [frame for frame in loop.frames[parked:] if frame.state in ("WAKE", "TRACK")]
    assert len(refresh) < 64, f"refresh took {len(refresh)} cycles"
    assert all(not frame.controls["out_en"] for frame in loop.frames[parked:]), "out_en in standby"
    last = [frame for frame in refresh if frame.state == "TRACK"][-4:]
    assert all(frame.decisions["inwin"] and frame.decisions["pairwin"] for frame in last)

    # wake
    await loop.run(20)
    await write_register(dut, CONTROL, ENABLE)
    woken = loop.cycle
    waited = await loop.until(lambda dut: level(dut.lock), 60)
    assert waited is not None, "no lock after the wake"
    dut._log.info("lock %d cycles after the wake", loop.cycle - woken)
    assert loop.cycle - woken <= WAKE_BUDGET, f"lock {loop.cycle - woken} cycles after the wake"
    assert level(dut.out_en), "out_en low after the wake"
    check_locked_frames(loop, 12)


@cocotb.test()
async def restore_from_zero_volts(dut):
    """Codes restored into a part whose vctrl sits at 0 V pull in parked before a wake."""
    parameters = typical()
    plant = plant_for(parameters, vctrl_v=0.0)
    loop = await start(dut, plant)
    band = chosen_band(parameters, 12)
    await write_register(dut, BAND, band)
    await write_register(dut, TRIM, 14)
    await write_register(dut, CONTROL, ENABLE | STANDBY | RESTORE)
    assert (await read_register(dut, CONTROL)) & RESTORE, "restore did not mark the codes valid"
    assert await loop.until(state_is("PULL"), 30) is not None, "no pull-in after the restore"
    assert await loop.until(state_is("STANDBY"), 200) is not None, "pull-in did not park again"
    visited = {frame.state for frame in loop.frames}
    assert "PULL" in visited and "BAND" not in visited and "TRIM" not in visited, sorted(visited)
    assert all(not frame.controls["out_en"] for frame in loop.frames), "out_en during the pull-in"
    assert plant.vctrl_v > 0.5, f"parked with vctrl at {plant.vctrl_v:.2f} V"

    await write_register(dut, CONTROL, ENABLE)
    woken = loop.cycle
    waited = await loop.until(lambda dut: level(dut.lock), 60)
    assert waited is not None, "no lock after the wake"
    dut._log.info("restored: lock %d cycles after the wake", loop.cycle - woken)
    assert loop.cycle - woken <= WAKE_BUDGET, "no lock within 30 cycles of the wake"
    assert level(dut.band) == band
    check_locked_frames(loop, 12)
    # the restored trim is not frozen
    await loop.run(150)
    assert level(dut.trim) > 14, "restored trim never moved toward its crossing"


@cocotb.test()
async def change_of_n(dut):
    """Calibrated at N = 12, disabled, N = 15 written, enabled into standby, woken."""
    loop, cycles = await cold_start(dut, 12)
    assert cycles is not None, "no lock at N = 12"
    assert level(dut.gain) != GAIN_RESET, "no calibrated gain code to clear"
    await write_register(dut, CONTROL, 0)
    await write_register(dut, DIVIDE, 15)
    assert not (await read_register(dut, CONTROL)) & RESTORE, "codes still valid after a change of N"
    assert await read_register(dut, GAIN) == GAIN_RESET, "a new N kept the calibrated gain code"
    changed = loop.cycle
    await write_register(dut, CONTROL, ENABLE | STANDBY)
    assert await loop.until(state_is("STANDBY"), 400) is not None, "no calibration into standby"
    assert "BAND" in {frame.state for frame in loop.frames[changed:]}, "band not searched again"
    assert level(dut.band) == chosen_band(typical(), 15)
    g = loop_gain(typical(), dut, 15)
    assert G_WINDOW[0] <= g <= G_WINDOW[1], f"g = {g:.3f} at gain code {level(dut.gain)} for N = 15"
    await write_register(dut, CONTROL, ENABLE)
    woken = loop.cycle
    waited = await loop.until(lambda dut: level(dut.lock), 60)
    assert waited is not None and loop.cycle - woken <= WAKE_BUDGET, "no lock within 30 cycles of the wake"
    check_locked_frames(loop, 15)


@cocotb.test()
async def enable_cleared_mid_search(dut):
    plant = plant_for(typical())
    loop = await start(dut, plant)
    await write_register(dut, CONTROL, ENABLE)
    assert await loop.until(state_is("BAND"), 30) is not None
    await loop.run(7)
    await write_register(dut, CONTROL, 0)
    assert await loop.until(state_is("OFF"), 1) is not None, "enable cleared, not OFF"
    await loop.run(4)
    assert not level(dut.bias_en) and not level(dut.pump_en) and level(dut.park)
    assert not level(dut.out_en) and not level(dut.lock)
    await write_register(dut, CONTROL, ENABLE)
    enabled = loop.cycle
    waited = await loop.until(lambda dut: level(dut.lock), 400)
    assert waited is not None and loop.cycle - enabled <= LOCK_BUDGET, "no cold lock after re-enable"
    check_locked_frames(loop, 12)


@cocotb.test()
async def loss_of_lock_and_recovery(dut):
    """The plant held 5% slow after lock: lock falls within 5 cycles, then returns."""
    loop, cycles = await cold_start(dut, 12)
    assert cycles is not None, "no lock"
    await loop.run(10)
    loop.plant.speed = 0.95
    slowed = loop.cycle
    waited = await loop.until(lambda dut: not level(dut.lock), 10)
    assert waited is not None, "lock held with the ring 5% slow"
    dut._log.info("lock low %d cycles after the slowdown", loop.cycle - slowed)
    assert loop.cycle - slowed <= 5, "lock fell later than 5 cycles"
    waited = await loop.until(lambda dut: level(dut.lock), 300)
    assert waited is not None, "no lock again with the ring held 5% slow"
    dut._log.info("lock again %d cycles after the slowdown", loop.cycle - slowed)
    check_locked_frames(loop, 12)


@cocotb.test()
async def cold_start_forty_percent_slow(dut):
    """The search must not climb to the slow bands. The pull-in to the top of the
    window takes longer than the nominal budget allows, so we hold it to 10 us."""
    loop, cycles = await cold_start(dut, 12, speed=0.6)
    assert cycles is not None, "no lock with the ring 40% slow"
    dut._log.info("40%% slow: lock after %d cycles, band %d", cycles, level(dut.band))
    assert level(dut.band) == chosen_band(typical(), 12, speed=0.6)
    assert cycles <= COLD_LOCK_LIMIT, f"lock after {cycles} cycles"
    check_locked_frames(loop, 12)


def check_output_frames(frames, n):
    """Every frame with clk_out open is in TRACK, launched and holds exactly n cycles."""
    for frame in frames:
        if frame.controls["out_en"]:
            assert frame.state == "TRACK" and not frame.controls["park"], \
                f"cycle {frame.cycle}: out_en in {frame.state} with park {frame.controls['park']}"
            assert frame.decisions["count"] == n, \
                f"cycle {frame.cycle}: clk_out carried {frame.decisions['count']} cycles, not {n}"


@cocotb.test()
async def restart_with_output_gated(dut):
    """Slowed after lock until its band cannot reach the target at vdd, the part loses lock,
    restarts after 256 cycles and searches again with clk_out gated until TRACK."""
    parameters = typical()
    loop, cycles = await cold_start(dut, 12)
    assert cycles is not None, "no lock"
    searched = level(dut.band)
    target = 12 * loop.plant.reference_hz
    loop.plant.speed = 0.97 * target / float(parameters.frequency(searched, parameters.vdd))
    slowed = loop.cycle
    assert await loop.until(lambda dut: not level(dut.lock), 10) is not None, "lock held with the ring slowed"
    assert await loop.until(state_is("START"), 300) is not None, "no restart after the loss of lock"
    restarted = loop.cycle
    dut._log.info("restart %d cycles after the slowdown", restarted - slowed)
    assert await loop.until(state_is("TRACK"), 400) is not None, "the search did not end"
    entered = loop.cycle
    assert await loop.until(lambda dut: level(dut.lock), 40) is not None, "no lock after the search"
    await loop.run(16)

    before, search, after = loop.frames[restarted - 1], loop.frames[restarted:entered], loop.frames[entered:]
    visited = {frame.state for frame in search}
    assert {"START", "BAND", "PULL", "TRIM"} <= visited, sorted(visited)
    assert before.state == "TRACK" and before.controls["out_en"], "clk_out not open before the restart"
    opened = [frame.cycle for frame in search if frame.controls["out_en"]]
    assert not opened, f"clk_out open during the search at cycles {opened[:5]}"
    assert all(frame.controls["out_en"] for frame in after), "clk_out not open from the entry to TRACK"
    check_output_frames(after, 12)
    assert level(dut.band) < searched, f"band {level(dut.band)}, not faster than {searched}"
    check_locked_frames(loop, 12)


@cocotb.test()
async def lock_off_centre(dut):
    """A pump that balances the PFD pair 45 ps late, outside inwin, with the mux pair still
    within 50 ps: lock rises on pairwin and stays up past the 256-cycle restart."""
    parameters = dataclasses.replace(typical(), pump_zero_s=45e-12)
    n = 12
    band = chosen_band(parameters, n)
    vctrl = model.lock_vctrl(parameters, band, n * 50e6)
    code = min(range(16), key=lambda code: abs(parameters.g(band, vctrl, code=code) - 0.28))
    # the trim code that centres the mux pair with p at the pump's balance
    trim = min(range(32), key=lambda code: abs(parameters.last_cycle_offset_s - parameters.trim_shift(code)
                                                - parameters.pump_zero_s - parameters.injection_gap()))
    loop = await start(dut, plant_for(parameters, vctrl_v=vctrl))
    await write_register(dut, DIVIDE, n)
    await write_register(dut, BAND, band)
    await write_register(dut, TRIM, trim)
    await write_register(dut, GAIN, code)
    await write_register(dut, CONTROL, ENABLE | RESTORE | CHARGED)
    assert await loop.until(state_is("TRACK"), 20) is not None, "a charged restore did not reach TRACK"
    entered = loop.cycle
    assert await loop.until(lambda dut: level(dut.lock), 40) is not None, "no lock with the PFD pair off centre"
    locked = loop.cycle
    dut._log.info("off centre: lock %d cycles after the launch, trim %d, gain %d", locked - entered, trim, code)
    await loop.run(300)

    frames = loop.frames[locked:]
    assert all(frame.state == "TRACK" and frame.lock for frame in frames), "lock fell off centre"
    assert not any(frame.decisions["inwin"] for frame in frames), "the PFD pair settled inside inwin"
    assert all(frame.decisions["pairwin"] for frame in frames)
    phases = [frame.decisions["phase_s"] for frame in frames[-16:]]
    assert min(phases) > parameters.inwin_late_s, f"p down to {min(phases) * 1e12:.1f} ps"
    check_output_frames(loop.frames[entered:], n)
    check_locked_frames(loop, n, 16)


async def slow_wake(dut):
    """Parked from lock, the reference stepped 2% faster, and woken: the frames from the standby on."""
    loop, cycles = await cold_start(dut, 12)
    assert cycles is not None, "no lock"
    await write_register(dut, CONTROL, ENABLE | STANDBY)
    assert await loop.until(state_is("STANDBY"), 4) is not None, "standby not entered from lock"
    parked = loop.cycle
    await loop.run(20)
    loop.plant.reference_hz = 50e6 * 1.02
    await write_register(dut, CONTROL, ENABLE)
    assert await loop.until(lambda dut: level(dut.lock), 40) is not None, "no lock after the wake"
    await loop.run(8)
    return loop, loop.frames[parked:]


@cocotb.test()
async def wake_opens_output_at_launch(dut):
    """A wake with the ring 2% slow: clk_out stays gated while park is high and opens with the launch."""
    loop, frames = await slow_wake(dut)
    woken = next(index for index, frame in enumerate(frames) if frame.state == "WAKE")
    launch = next(index for index in range(woken, len(frames)) if not frames[index].controls["park"])
    assert launch - woken == 3, f"launch {launch - woken} frames after the wake, not 3"
    assert all(frame.controls["park"] for frame in frames[woken:launch])
    opened = [frame.cycle for frame in frames[:launch] if frame.controls["out_en"]]
    assert not opened, f"clk_out open before the launch at cycles {opened}"
    assert frames[launch].state == "TRACK" and frames[launch].controls["out_en"], \
        "clk_out did not open with the launch"
    assert all(frame.controls["out_en"] for frame in frames[launch:])
    check_locked_frames(loop, 12)


@cocotb.test()
async def slow_wake_frames_hold_n(dut):
    """Every frame that clk_out carries after a wake with the ring 2% slow holds N cycles."""
    _, frames = await slow_wake(dut)
    check_output_frames(frames, 12)
