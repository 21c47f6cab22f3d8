#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import eye
import prbs

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECEIVER_DECK = os.path.join(ROOT, "benches", "model", "receiver.sp")
BLOCK_DECKS = [os.path.join(ROOT, "benches", "model", name)
               for name in ("chain.sp", "tia.sp", "injector.sp", "comparator.sp", "dcloop.sp", "control.sp",
                            "booster.sp", "booster_filter.sp")]
TESTBENCH = os.path.join(ROOT, "benches", "model", "tb_model.sv")
MODEL_FOLDER = os.path.join(ROOT, "model")
COMMITTED_PACKAGE = "carlimo_params.sv"
SEQUENCER = os.path.join(ROOT, "rtl", "test_sequencer.sv")

# SMALL-SIGNAL COMPARISON
# Tones well above the DC loop's lower cutoff and below the bandwidth, small
# enough that no stage of the model leaves its linear range.
TONES_HZ = (30e6, 100e6, 300e6)
TONE_AMPLITUDE = 10e-9
TONE_PERIODS = 12                   # the first two are left to settle
REFERENCE_HZ = 10e6                 # where each block's mid-band gain is read

PHOTODIODE_C = 0.5e-12

# EYES
# The model runs the live-traffic stimulus of the transistor benches, and at
# 2.5 Gb/s the same stimulus with time halved, so the eye and the jitter in
# unit intervals come out of the same code as the transistor eye.
FAST_TIME_SCALE = 0.5
EYE_INPUTS_UA = (20.0, 1000.0)

# BOOSTER FIXTURE
# The limiter output that the booster deck applies: each side armed by a
# step to 100 mV, kept boosting at 40 mV and ended by a ramp of 2 mV/us, the
# up side's boost long enough for the integrator's pull to settle. The
# filter deck's boost ends with a step from 100 mV to 0.
BOOST_STEP_V = 0.1
BOOST_RAMP_V_PER_S = 2e3
BOOST_IDLE_S = (0.5e-6, 0.95e-6)
BOOST_SIDES = {
    # side: sign, arming step, ramp start, current read over
    "up": (1.0, 1.0005e-6, 21.001e-6, (19.5e-6, 20.9e-6)),
    "down": (-1.0, 37.0005e-6, 46.001e-6, (44.5e-6, 45.9e-6)),
}
STEP_BACK_S = 7.0005e-6

# ACQUISITION
# The live-traffic limits, met for good within 100 us of power-up with C_I
# discharged (traffic at 1 mApp from the start) and of a step from the
# settled dark state to traffic, in Verilator.
ACQUISITION_US = 100.0
EYE_LIMIT_V = 0.2
JITTER_LIMIT_S = 200e-12
SCENARIOS = (
    # name, peak-to-peak input in uA, C_I discharged at the start
    ("power_up", 1000.0, True),
    ("dark_to_20ua", 20.0, False),
    ("dark_to_1000ua", 1000.0, False),
)
TEST_AFTER_POWER_UP_NS = 100e3


class BenchError(Exception):
    pass


# NGSPICE FILES
def read_columns(path, names, sweep):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Complex vectors come as a real and an imaginary column under the same
    name. Returns the sweep and a list of real or complex arrays.
    """
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    header = [token.lower() for token in lines[0]]
    if header[0] != sweep:
        raise BenchError(f"{path}: sweep is {header[0]}, expected {sweep}")
    try:
        data = np.array([[float(token) for token in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: non-numeric data")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or non-finite data")

    columns = []
    position = 1
    for name in names:
        if position >= len(header) or header[position] != name.lower():
            raise BenchError(f"{path}: column {position} is not {name}")
        if position + 1 < len(header) and header[position + 1] == name.lower():
            columns.append(data[:, position] + 1j * data[:, position + 1])
            position += 2
        else:
            columns.append(data[:, position])
            position += 1
    if position != len(header):
        raise BenchError(f"{path}: {len(header) - position} columns left over")
    return data[:, 0], columns


def read_prints(path, names):
    """Values of 'name = value' lines that ngspice's print wrote."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            if "=" in line:
                name, _, value = line.partition("=")
                try:
                    values[name.strip().lower()] = float(value)
                except ValueError:
                    raise BenchError(f"{path}: unreadable line {line.strip()}")
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return [values[name.lower()] for name in names]


# FITS
def at_frequency(freq, response, target):
    """Response at one frequency, interpolated on a log axis."""
    if not freq[0] <= target <= freq[-1]:
        raise BenchError(f"{target:g} Hz lies outside the analysis")
    axis = np.log(freq)
    return (np.interp(math.log(target), axis, response.real)
            + 1j * np.interp(math.log(target), axis, response.imag))


def single_pole(freq, response, reference_hz=REFERENCE_HZ):
    """Mid-band gain (signed) and the pole of gain / (1 + j f / pole).

    The pole comes from a least-squares fit of Im(gain / H) = f / pole from
    the reference frequency up to the first -3 dB point.
    """
    reference = at_frequency(freq, response, reference_hz)
    gain = math.copysign(abs(reference), reference.real)
    band = freq >= reference_hz
    below = np.abs(response) < abs(gain) / math.sqrt(2)
    if np.any(band & below):
        band &= freq < freq[np.argmax(band & below)]
    points = freq[band]
    if points.size < 4:
        raise BenchError("too few points below the -3 dB frequency for a pole fit")
    ratio = (gain / response[band]).imag
    pole = np.sum(points ** 2) / np.sum(points * ratio)
    if pole <= 0:
        raise BenchError("pole fit gives a negative frequency")
    return gain, pole


def second_order(freq, response):
    """Mid-band value, natural frequency and Q of value / (1 + j f / (Q fn) - (f / fn)^2)."""
    reference = at_frequency(freq, response, REFERENCE_HZ)
    value = math.copysign(abs(reference), reference.real)
    band = (freq >= REFERENCE_HZ) & (np.abs(response) >= abs(value) / 2)
    points = freq[band]
    inverse = value / response[band]
    if points.size < 6:
        raise BenchError("too few points for a second-order fit")
    curvature = np.sum(points ** 2 * (1 - inverse.real)) / np.sum(points ** 4)
    damping = np.sum(points * inverse.imag) / np.sum(points ** 2)
    if curvature <= 0 or damping <= 0:
        raise BenchError("second-order fit gives no resonance")
    natural = 1 / math.sqrt(curvature)
    return value, natural, 1 / (damping * natural)


def tanh_swing(x, y, gain):
    """Largest output S of y = S tanh(gain x / S), fitted by least squares on a log grid."""
    reach = np.max(np.abs(y))
    candidates = reach * np.logspace(0, 1.3, 400)
    errors = [np.sum((y - s * np.tanh(gain * x / s)) ** 2) for s in candidates]
    return float(candidates[int(np.argmin(errors))])


def zero_crossing(x, y, level=0.0):
    above = y > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size != 1:
        raise BenchError(f"{index.size} crossings of {level:g}, expected one")
    k = index[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# PARAMETERS FROM THE BLOCK SIMULATIONS
def parameters(folder):
    vdd, in_dark, outp_dark, outn_dark = read_prints(
        os.path.join(folder, "op.txt"), ["vdd", "in_a", "outp_a", "outn_a"])
    p = {"DclVdd": vdd}

    names = ["v(xa.tia_out)", "v(xa.dummy_out)", "v(xa.s2d_p)", "v(xa.s2d_n)",
             "v(xa.lim1_p)", "v(xa.lim1_n)", "v(xa.lim2_p)", "v(xa.lim2_n)",
             "v(xa.lim3_p)", "v(xa.lim3_n)", "v(xa.lim_p)", "v(xa.lim_n)", "v(outp_a)", "v(outn_a)"]
    freq, ac = read_columns(os.path.join(folder, "receiver_ac.txt"), names, "frequency")
    tia, dummy = ac[0], ac[1]
    nodes = [dummy - tia] + [ac[k] - ac[k + 1] for k in range(2, 14, 2)]

    # TIA
    # The core amplifier's gain and pole come from its open loop, RF from the
    # closed loop's mid-band transimpedance, and the input capacitance from its
    # natural frequency.
    freq_open, (out_open, _) = read_columns(
        os.path.join(folder, "tia_open_ac.txt"), ["v(out_g)", "i(bin_g)"], "frequency")
    a0, amplifier_pole = single_pole(freq_open, -out_open)
    z0, natural, quality = second_order(freq, tia)
    tau = 1 / (2 * math.pi * amplifier_pole)
    rf = abs(z0) * (1 + a0) / a0
    total_c = (1 + a0) / (rf * tau * (2 * math.pi * natural) ** 2)
    if total_c <= PHOTODIODE_C:
        raise BenchError(f"TIA fit gives {total_c * 1e12:.3f} pF at the input, less than the photodiode")
    p.update(TiaRf=rf, TiaA0=a0, TiaTau=tau, TiaCin=total_c - PHOTODIODE_C, PhotodiodeC=PHOTODIODE_C)
    fits = {"tia_z0_ohm": abs(z0), "tia_fn_ghz": natural / 1e9, "tia_q": quality,
            "tia_q_model": math.sqrt((1 + a0) * rf * total_c * tau) / (tau + rf * total_c)}

    # LARGE SIGNAL
    current, (tia_out,) = read_columns(os.path.join(folder, "tia_dc.txt"), ["v(out_h)"], "i-sweep")
    if current[0] > -0.8e-3 or current[-1] < 0.8e-3:
        raise BenchError("tia_dc.txt: the sweep does not reach 0.8 mA both ways")
    tia_dc = tia_out - np.interp(0.0, current, tia_out)
    p.update(TiaOutLow=float(tia_dc.min()), TiaOutHigh=float(tia_dc.max()))
    chain_names = ["v(s2d_p_b)", "v(s2d_n_b)", "v(lim1_p_b)", "v(lim1_n_b)", "v(lim2_p_b)", "v(lim2_n_b)",
                   "v(lim3_p_b)", "v(lim3_n_b)", "v(lim_p_b)", "v(lim_n_b)", "v(outp_b)", "v(outn_b)"]
    drive, chain = read_columns(os.path.join(folder, "chain_dc.txt"), chain_names, "v-sweep")
    stage_dc = [drive] + [chain[k] - chain[k + 1] for k in range(0, 12, 2)]

    # SIGNAL PATH
    stages = ["Buf", "Lim1", "Lim2", "Lim3", "Lim4", "Drv"]
    for k, stage in enumerate(stages):
        gain, pole = single_pole(freq, nodes[k + 1] / nodes[k])
        p[stage + "Gain"] = gain
        p[stage + "Pole"] = pole
        p[stage + "Swing"] = tanh_swing(stage_dc[k], stage_dc[k + 1], gain)
    p["OutDrop"] = vdd - (outp_dark + outn_dark) / 2

    # DC LOOP
    freq_int, (integrator,) = read_columns(os.path.join(folder, "integrator_ac.txt"), ["i(vout)"], "frequency")
    _, p["DclFilter"] = single_pole(freq_int, integrator, reference_hz=freq_int[0])
    diff, (current_int,) = read_columns(os.path.join(folder, "integrator_dc.txt"), ["i(vout)"], "v-sweep")
    offset = zero_crossing(diff, current_int)
    slope = np.gradient(current_int, diff)
    gm = float(np.interp(offset, diff, slope))
    p.update(DclGm=gm, DclImax=float(np.max(np.abs(current_int))), DclOffset=offset)
    freq_ctl, (admittance,) = read_columns(os.path.join(folder, "control_ac.txt"), ["i(vctl)"], "frequency")
    p["DclCi"] = float(np.median(-admittance.imag[freq_ctl <= 1e3] / (2 * math.pi * freq_ctl[freq_ctl <= 1e3])))

    control, (source_current,) = read_columns(os.path.join(folder, "sink_dc.txt"), ["i(vsink)"], "v-sweep")
    step = control[1] - control[0]
    if abs(control[0]) > 1e-9 or not vdd - 1.01 * step < control[-1] <= vdd + 1e-9:
        raise BenchError("sink_dc.txt: the control sweep does not run from 0 V to the supply")
    sink = -source_current
    p["SinkStep"] = float(step)
    p["SinkTable"] = [float(value) for value in sink]
    p["DclCtlDark"] = zero_crossing(control, sink)
    p.update(booster_parameters(folder))

    # TEST BLOCKS
    injected = read_prints(os.path.join(folder, "injector.txt"),
                           ["i(bout_d1)", "i(bout_d2)", "i(bout_d3)", "i(bout_d4)"])
    p.update(InjBigPos=injected[0], InjBigNeg=injected[1], InjSmallPos=injected[2], InjSmallNeg=injected[3])
    diff_cmp, (out_cmp,) = read_columns(os.path.join(folder, "comparator_dc.txt"), ["v(out_e)"], "v-sweep")
    p["CmpOffset"] = zero_crossing(diff_cmp, out_cmp, vdd / 2)

    reference = [at_frequency(freq, ac[12] - ac[13], tone) for tone in TONES_HZ]
    return p, fits, reference


def crossing_after(time, values, start, level, rising):
    """First time after start at which values cross level in the given direction, interpolated."""
    later = time > start
    above = values > level
    change = (above[1:] != above[:-1]) & later[1:] & (above[1:] == rising)
    index = np.flatnonzero(change)
    if index.size == 0:
        raise BenchError(f"no {'rise' if rising else 'fall'} through {level:.3g} after {start * 1e6:.3f} us")
    k = index[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def booster_parameters(folder):
    """On currents, thresholds, arming times, filter and pull of the booster.

    A boost ends as soon as the filtered output is back inside, so a slow
    ramp ends it at the threshold plus the filter's lag (slope times the time
    constant), and the lock deck's step from 100 mV to 0 ends it after
    tau ln(100 mV / threshold). The two are solved together. The arming time
    runs from the filtered output's crossing to the boost. The pull is the
    integrator's extra sink at the end of the up boost, taken as a
    first-order rise and decay with the time constant of its decay. The
    lock's quiet time is the model's own constant.
    """
    time, (current, integrator, diff) = read_columns(
        os.path.join(folder, "booster_tran.txt"), ["i(vctl)", "i(vout)", "v(diff)"], "time")
    step_time, (step_current, _) = read_columns(
        os.path.join(folder, "booster_filter.txt"), ["i(vctl)", "v(diff)"], "time")

    def median(values, span):
        inside = (time >= span[0]) & (time <= span[1])
        if not np.any(inside):
            raise BenchError(f"booster: no time points from {span[0] * 1e6:.2f} to {span[1] * 1e6:.2f} us")
        return float(np.median(values[inside]))

    p = {}
    ends = {}
    for side, (sign, arming, ramp, window) in BOOST_SIDES.items():
        level = median(current, window)
        if sign * level < 20e-9:
            raise BenchError(f"booster: {level * 1e9:.3g} nA while boosting {side}")
        if abs(np.interp(ramp, time, current) - level) > 0.1 * abs(level):
            raise BenchError(f"booster: not boosting {side} when the ramp starts")
        ends[side] = (crossing_after(time, current, arming, level / 2, sign > 0),
                      crossing_after(time, current, ramp, level / 2, sign < 0))
        p["BoostUp" if sign > 0 else "BoostDown"] = sign * level
    half = p["BoostUp"] / 2
    first_end = crossing_after(step_time, step_current, STEP_BACK_S, half, False)

    tau = 200e-9
    for _ in range(20):
        thresholds = {}
        for side, (sign, _, _, _) in BOOST_SIDES.items():
            thresholds[side] = float(np.interp(ends[side][1], time, diff)) + sign * BOOST_RAMP_V_PER_S * tau
            if not 0 < sign * thresholds[side] < BOOST_STEP_V:
                raise BenchError(f"booster: {side} threshold {thresholds[side] * 1e3:.1f} mV")
        tau = (first_end - STEP_BACK_S) / math.log(BOOST_STEP_V / thresholds["up"])
    p["BoostFilter"] = 1 / (2 * math.pi * tau)

    for side, (sign, arming, _, _) in BOOST_SIDES.items():
        name = "Up" if sign > 0 else "Down"
        crossing = tau * math.log(BOOST_STEP_V / (BOOST_STEP_V - sign * thresholds[side]))
        arm = ends[side][0] - arming - crossing
        if arm <= 0:
            raise BenchError(f"booster: the {side} side boosts {-arm * 1e9:.0f} ns before its threshold")
        p[f"BoostThreshold{name}"] = thresholds[side]
        p[f"BoostArm{name}"] = arm

    idle = median(integrator, BOOST_IDLE_S)
    start, end = ends["up"]
    pulled = idle - median(integrator, (end - 0.3e-6, end - 0.05e-6))
    if pulled < 1e-9:
        raise BenchError(f"booster: the integrator sinks {pulled * 1e9:.2f} nA more at the end of the up boost")
    decay = crossing_after(time, idle - integrator, end, pulled / math.e, False) - end
    p["BoostPull"] = pulled / (1 - math.exp(-(end - start) / decay))
    p["BoostPullTime"] = decay
    return p


# PARAMETER PACKAGE
GROUPS = (
    ("TIA", ["TiaRf", "TiaA0", "TiaTau", "TiaCin", "PhotodiodeC", "TiaOutLow", "TiaOutHigh"]),
    ("BUFFER", ["BufGain", "BufPole", "BufSwing"]),
    ("LIMITER CELLS", ["Lim1Gain", "Lim1Pole", "Lim1Swing", "Lim2Gain", "Lim2Pole", "Lim2Swing",
                       "Lim3Gain", "Lim3Pole", "Lim3Swing", "Lim4Gain", "Lim4Pole", "Lim4Swing"]),
    ("DRIVER", ["DrvGain", "DrvPole", "DrvSwing", "OutDrop"]),
    ("DC LOOP", ["DclFilter", "DclGm", "DclImax", "DclOffset", "DclCi", "DclCtlDark", "DclVdd"]),
    ("ACQUISITION BOOSTER", ["BoostFilter", "BoostUp", "BoostDown", "BoostThresholdUp", "BoostThresholdDown",
                             "BoostArmUp", "BoostArmDown", "BoostPull", "BoostPullTime"]),
    ("TEST BLOCKS", ["InjBigPos", "InjBigNeg", "InjSmallPos", "InjSmallNeg", "CmpOffset"]),
)


def package_text(p, corner):
    lines = [f"// Generated by scripts/model_bench.py from the block simulations at {corner}; do not edit.",
             "`timescale 1ps / 100fs", "", "package carlimo_params;", ""]
    for title, names in GROUPS:
        lines.append(f"    // {title}")
        for name in names:
            lines.append(f"    localparam real {name} = {p[name]:.9e};")
        lines.append("")
    table = p["SinkTable"]
    lines += ["    // SINK CURRENT AGAINST THE CONTROL VOLTAGE",
              f"    localparam int  SinkPoints = {len(table)};",
              f"    localparam real SinkStep = {p['SinkStep']:.9e};",
              "",
              "    function automatic real sink_table(input int k);",
              "        case (k)"]
    lines += [f"            {k}: return {value:.9e};" for k, value in enumerate(table)]
    lines += ["            default: return 0.0;", "        endcase", "    endfunction", "", "endpackage", ""]
    return "\n".join(lines)


# MODEL RUNS
def run(command, folder, log_name):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {os.path.join(folder, log_name)}")


def model_sources(package):
    """The corner's package, then every other model file, as the sequencer bench compiles them."""
    blocks = sorted(name for name in os.listdir(MODEL_FOLDER) if name.endswith(".sv") and name != COMMITTED_PACKAGE)
    return [package] + [os.path.join(MODEL_FOLDER, name) for name in blocks] + [SEQUENCER, TESTBENCH]


def compile_model(folder, package):
    """Verilator with one make job, as Icarus takes minutes over the runs of 100 us.

    At -O3 the runs of 100 us take about half the time of Verilator's own
    -Os, for some 6 s more of compiling.
    """
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-MAKEFLAGS", "OPT_FAST=-O3",
         "-MAKEFLAGS", "OPT_GLOBAL=-O3", "--top-module", "tb_model", "--Mdir", "verilator", "-o", "tb_model"]
        + model_sources(package), folder, "verilator.log")


def run_model(folder, name, options):
    """One run of the compiled model; returns its log."""
    run([os.path.join(folder, "verilator", "tb_model")] + [f"+{key}={value}" for key, value in options.items()],
        folder, name + ".log")
    with open(os.path.join(folder, name + ".log")) as log:
        text = log.read()
    if "tb_model complete" not in text:
        raise BenchError(f"{name}: the model run stopped early")
    return text


def simulate(folder, name, options):
    waveform = name + ".txt"
    run_model(folder, name, {"waveform": waveform, **options})
    data = np.loadtxt(os.path.join(folder, waveform), skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{name}: unreadable model output")
    return data[:, 0], data[:, 1] - data[:, 2]


def tone_gain(folder, vdd, frequency):
    """Complex gain of the model from IN to OUTP - OUTN at one frequency."""
    period = 1 / frequency
    time, diff = simulate(folder, f"tone_{frequency / 1e6:.0f}mhz", {
        "tone_hz": frequency, "tone_amp": TONE_AMPLITUDE, "vdd": vdd,
        "stop_ns": TONE_PERIODS * period * 1e9, "write_ps": 5})
    return tone_response(time, diff, frequency, TONE_AMPLITUDE, settle=2 * period)


def tone_response(time, signal, frequency, amplitude, settle=0.0):
    """Complex ratio of a signal to amplitude * sin(2 pi f t), fitted after settle."""
    kept = time >= settle
    if np.count_nonzero(kept) < 8:
        raise BenchError("too few samples after settling for the tone fit")
    phase = 2 * math.pi * frequency * time[kept]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(phase.size)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, signal[kept], rcond=None)
    return (in_phase + 1j * quadrature) / amplitude


def largest_error_db(model, transistors):
    """Largest magnitude of the model's gain error in dB over the tones."""
    if len(model) != len(transistors) or not model:
        raise BenchError("the model and the transistors have different tones")
    return max(abs(20 * math.log10(abs(m) / abs(t))) for m, t in zip(model, transistors))


def write_stimulus(folder, ipp_ua, periods=1, from_dark=False):
    """The live-traffic photocurrent as time and current pairs for the model's testbench.

    From dark, the current is zero until the first edge of the lead-in.
    """
    ipp = ipp_ua * 1e-6
    stimulus = f"stimulus_{ipp_ua:.0f}ua{'_from_dark' if from_dark else ''}.txt"
    with open(os.path.join(folder, stimulus), "w") as handle:
        for t, current in prbs.pwl_points(ipp, periods, -prbs.average(ipp) if from_dark else 0.0):
            handle.write(f"{t:.9e} {current:.9e}\n")
    return stimulus


# ACQUISITION
def record_options(name):
    first_bit_ps = round(prbs.FIRST_BIT_TIME * 1e12)
    return {"record": name, "pattern": "".join(str(bit) for bit in prbs.PATTERN), "first_bit_ps": first_bit_ps}


def read_record(folder, name):
    """Period figures (eye on the step grid, its offset, duty cycle, ctl, boost, lock) and zero crossings of a run."""
    path = os.path.join(folder, name + "_periods.txt")
    try:
        periods = np.loadtxt(path, ndmin=2)
        crossings = np.loadtxt(os.path.join(folder, name + "_crossings.txt"), ndmin=1) * 1e-12
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: unreadable record ({error})")
    if periods.shape[0] < 2 or periods.shape[1] != 7 or not np.all(np.isfinite(periods)):
        raise BenchError(f"{path}: short or unreadable")
    if np.any(periods[:, 0] != np.arange(periods.shape[0])):
        raise BenchError(f"{path}: periods missing")
    return periods, crossings


def period_jitter(crossings, start, offset):
    """Peak-to-peak jitter of one period, with its window placed as the eye script places it."""
    unit = prbs.UNIT_INTERVAL
    first = start + offset
    rough = crossings[(crossings >= first - unit) & (crossings <= first + (prbs.PERIOD_BITS - 1) * unit)]
    if rough.size == 0:
        return math.inf
    phase, length = eye.folded_arc(rough)
    centre = phase + length / 2
    latency = centre + unit * round((offset - unit / 2 - centre) / unit)
    begin = start + latency - unit / 2
    found = crossings[(crossings >= begin) & (crossings <= begin + prbs.PERIOD_BITS * unit)]
    if found.size == 0:
        return math.inf
    return eye.folded_arc(found)[1]


def acquisition(folder, name):
    """Time in us from the start of the run to the first period after which every period meets the limits.

    None if the last period fails.
    """
    periods, crossings = read_record(folder, name)
    period_s = prbs.PERIOD_BITS * prbs.UNIT_INTERVAL
    starts = prbs.FIRST_BIT_TIME + period_s * periods[:, 0]
    jitter = np.array([period_jitter(crossings, start, offset * 1e-12)
                       for start, offset in zip(starts, periods[:, 2])])
    meets = (periods[:, 1] >= EYE_LIMIT_V) & (jitter <= JITTER_LIMIT_S)
    print(f"model_bench: {name} last period eye {periods[-1, 1] * 1e3:.1f} mV, jitter {jitter[-1] * 1e12:.1f} ps,"
          f" duty {periods[-1, 3]:.2f} %, ctl {periods[-1, 4]:.4f} V", file=sys.stderr)
    if not meets[-1]:
        return None
    failing = np.flatnonzero(~meets)
    settled = starts[failing[-1] + 1] if failing.size else starts[0]
    return settled * 1e6


def test_flags(log):
    """TPASS and TDONE as the testbench printed them at the end of the production test."""
    flags = []
    for name in ("tpass", "tdone"):
        match = re.search(rf"^{name} = ([01])$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"the production test after power-up printed no {name}")
        flags.append(int(match.group(1)))
    return flags


def model_eye(folder, vdd, ipp_ua, stimulus, time_scale):
    """Eye (mV) and peak-to-peak jitter (UI) of the model, the bit rate 1.25 Gb/s over time_scale."""
    ipp = ipp_ua * 1e-6
    time, diff = simulate(folder, f"eye_{ipp_ua:.0f}ua_{1.25 / time_scale:.2f}g", {
        "stimulus": stimulus, "time_scale": time_scale, "average": prbs.average(ipp), "vdd": vdd,
        "stop_ns": eye.WINDOW_END * time_scale * 1e9 + 2, "write_ps": 5})
    try:
        opening, jitter, *_ = eye.measure(time / time_scale, diff)
    except eye.MeasurementError as error:
        raise BenchError(f"eye at {ipp_ua:g} uApp: {error}")
    return opening * 1e3, jitter / prbs.UNIT_INTERVAL


# BLOCK SIMULATIONS
def spice(deck, folder, log_name):
    run(["ngspice", "-b", deck], folder, log_name)
    with open(os.path.join(folder, log_name), errors="replace") as log:
        if "rror" in log.read():
            raise BenchError(f"ngspice reported an error, see {os.path.join(folder, log_name)}")


def write_levels(folder):
    """Dark levels of the receiver, as parameters for the large-signal deck."""
    names = ["in_a", "xa.tia_out", "xa.lim_p", "xa.lim_n", "outp_a", "outn_a"]
    in_dark, tia_dark, lim_p, lim_n, outp, outn = read_prints(os.path.join(folder, "op.txt"), names)
    with open(os.path.join(folder, "levels.spice"), "w") as handle:
        handle.write(f".param in_dark={in_dark:.6f} tia_dark={tia_dark:.6f}"
                     f" lim_cm={(lim_p + lim_n) / 2:.6f} out_cm={(outp + outn) / 2:.6f}\n")


# BENCH
def link(target, name, folder):
    path = os.path.join(folder, name)
    if os.path.lexists(path):
        os.remove(path)
    os.symlink(target, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Parameters of the real-number model from block simulations at one corner, the model's "
                    "gain against the transistors', its eyes, its acquisition and the production test after "
                    "power-up.")
    parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        for tool in ("ngspice", "verilator"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        corner = os.environ["SIGNOFF_CORNER"]
        folder = os.path.join(os.environ["SIGNOFF_DIR"], "model")
        os.makedirs(folder, exist_ok=True)

        link(os.environ["SIGNOFF_HEADER"], "header.spice", folder)
        link(os.environ["SIGNOFF_NETLIST"], "cells.spice", folder)
        link(os.path.join(ROOT, "spice"), "spice", folder)
        spice(RECEIVER_DECK, folder, "receiver.log")
        write_levels(folder)
        for deck in BLOCK_DECKS:
            spice(deck, folder, os.path.basename(deck).replace(".sp", ".log"))

        p, fits, reference = parameters(folder)
        package = os.path.join(folder, "carlimo_params.sv")
        with open(package, "w") as handle:
            handle.write(package_text(p, corner))

        compile_model(folder, package)
        model_gains = []
        for tone, transistor in zip(TONES_HZ, reference):
            model_gains.append(tone_gain(folder, p["DclVdd"], tone))
            print(f"model_bench: {tone / 1e6:.0f} MHz transistors {20 * math.log10(abs(transistor)):.2f} dBohm,"
                  f" model {20 * math.log10(abs(model_gains[-1])):.2f} dBohm", file=sys.stderr)
        error = largest_error_db(model_gains, reference)
        stimuli = [write_stimulus(folder, ipp) for ipp in EYE_INPUTS_UA]
        eyes = [model_eye(folder, p["DclVdd"], ipp, stimulus, 1.0) for ipp, stimulus in zip(EYE_INPUTS_UA, stimuli)]
        fast_eyes = [model_eye(folder, p["DclVdd"], ipp, stimulus, FAST_TIME_SCALE)
                     for ipp, stimulus in zip(EYE_INPUTS_UA, stimuli)]

        # ACQUISITION AND THE PRODUCTION TEST AFTER POWER-UP
        periods = math.ceil(ACQUISITION_US * 1e-6 / (prbs.PERIOD_BITS * prbs.UNIT_INTERVAL)) + 1
        traffic = {ipp: write_stimulus(folder, ipp, periods, from_dark=True)
                   for ipp in sorted({ipp for _, ipp, _ in SCENARIOS})}
        acquired = {}
        for name, ipp, power_up in SCENARIOS:
            run_model(folder, name, {
                "stimulus": traffic[ipp], "power_up": int(power_up), "vdd": p["DclVdd"],
                "stop_ns": ACQUISITION_US * 1e3, **record_options(name)})
            acquired[name] = acquisition(folder, name)
        log = run_model(folder, "prodtest_after_power_up", {
            "power_up": 1, "test_ns": TEST_AFTER_POWER_UP_NS, "vdd": p["DclVdd"],
            **record_options("prodtest_after_power_up")})
        tpass, tdone = test_flags(log)
    except BenchError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    for name, value in fits.items():
        print(f"model_bench: {name} {value:.4g}", file=sys.stderr)
    print(f"gain_db = {20 * math.log10(abs(reference[1])):.3f}")
    print(f"gain_error_db = {error:.3f}")
    print(f"eye_mv = {min(eyes[0][0], eyes[1][0]):.1f}")
    print(f"jitter_ps = {max(eyes[0][1], eyes[1][1]) * prbs.UNIT_INTERVAL * 1e12:.2f}")
    print(f"eye_2g5_mv = {min(fast_eyes[0][0], fast_eyes[1][0]):.1f}")
    print(f"jitter_2g5_ui = {max(fast_eyes[0][1], fast_eyes[1][1]):.4f}")
    print(f"boost_up_ua = {p['BoostUp'] * 1e6:.4f}")
    print(f"boost_down_na = {p['BoostDown'] * 1e9:.2f}")
    print(f"boost_threshold_up_mv = {p['BoostThresholdUp'] * 1e3:.2f}")
    print(f"boost_threshold_down_mv = {p['BoostThresholdDown'] * 1e3:.2f}")
    print(f"boost_arm_up_us = {p['BoostArmUp'] * 1e6:.3f}")
    print(f"boost_arm_down_us = {p['BoostArmDown'] * 1e6:.3f}")
    print(f"boost_filter_ns = {1e9 / (2 * math.pi * p['BoostFilter']):.1f}")
    print(f"boost_pull_na = {p['BoostPull'] * 1e9:.2f}")
    print(f"boost_pull_us = {p['BoostPullTime'] * 1e6:.3f}")
    for name, time_us in acquired.items():
        if time_us is None:
            print(f"model_bench: {name}: the live-traffic limits are not met at the end of the"
                  f" {ACQUISITION_US:.0f} us run", file=sys.stderr)
        else:
            print(f"acquisition_{name}_us = {time_us:.2f}")
    if all(time_us is not None for time_us in acquired.values()):
        print(f"acquisition_us = {max(acquired.values()):.2f}")
    print(f"test_pass_after_power_up = {int(tpass == 1 and tdone == 1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
