# ------------------------------------------------------------------
# bench.py  figures from the bench waveform files
# ------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from measure import calibration, iq, lo_path, loop, mixer, noise, trim
from measure.spectrum import amplitude, mean, phasor, window
from measure.waveform import MeasureError, read_table

F_IF, F_RF, F_TONE, F_LO = 20e6, 5.50e9, 30e6, 5.48e9
LO_PERIODS = 100

# ------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------
# The cal_offset deck reads these times from benches/include/timing.inc,
# which is written from here (make timing).

# The LO starts at 0 in every bench and reset is released after the
# start-up wait, when the common-mode loop has recovered.
START_UP      = 20e-9
WINDOW_LENGTH = 100e-9
WINDOW        = (START_UP, START_UP + WINDOW_LENGTH)
CMFB_LO_START, CMFB_STOP = 5e-9, 85e-9

# lo_path starts from its operating point, the LO starts after 2 ns, and the
# windows open after the start-up wait. The quad ports are read over 137 LO
# periods and the supply tone over one period of 30 MHz.
LO_PATH_LO_START = 2e-9
LO_PATH_START    = LO_PATH_LO_START + START_UP
LO_PATH_PORTS    = (LO_PATH_START, LO_PATH_START + 137 / F_LO)
LO_PATH_TONE     = (LO_PATH_START, LO_PATH_START + 1 / F_TONE)
DRIVE_SETTLED    = 0.02

# cal starts from power-up and holds reset for the bias generator's start-up
# (100 ns); the main bench's search starts from a steady supply and holds it
# for the 20 ns start-up wait after the LO start.
CAL_STOP = 270e-9
SEARCH_STOP = 190e-9

# offset search
CLOCK_PERIOD   = 20e-9
CLOCK_FALL     = CLOCK_PERIOD / 2
POWER_UP       = 3e-9
SEARCH_FALLS   = 6
RELEASE_MARGIN = 1e-9


def first_fall_after(time):
    """First falling clock edge after time, the clock rising at 0."""
    return (np.floor((time - CLOCK_FALL) / CLOCK_PERIOD) + 1) * CLOCK_PERIOD + CLOCK_FALL


def search_end(release):
    """End of a search's record: done at the last falling edge, then one
    period to settle and two to read the residual."""
    check_release(release)
    done = first_fall_after(release) + (SEARCH_FALLS - 1) * CLOCK_PERIOD
    return done + 3 * CLOCK_PERIOD


def check_release(release):
    fall = first_fall_after(release)
    if min(fall - release, release - (fall - CLOCK_PERIOD)) < RELEASE_MARGIN:
        raise ValueError(f"reset release at {release:g} s is within "
                         f"{RELEASE_MARGIN:g} s of a falling clock edge")


def cal_offset_schedule():
    """Reset and plant times of the two searches of cal_offset.

    The minus search is released at the same clock phase as the plus
    search, at least the start-up wait after reset is asserted again.
    """
    release_plus = POWER_UP + START_UP
    switch = search_end(release_plus)
    periods = np.ceil((switch + START_UP - release_plus) / CLOCK_PERIOD - 1e-9)
    release_minus = release_plus + periods * CLOCK_PERIOD
    return {"release_plus": release_plus, "switch": switch,
            "release_minus": release_minus, "stop": search_end(release_minus)}


def spice_time(seconds):
    return f"{seconds * 1e9:.6g}n"


def timing_include():
    """Text of benches/include/timing.inc."""
    cal = cal_offset_schedule()
    parameters = [
        ("cal_valid",         POWER_UP),
        ("cal_release_plus",  cal["release_plus"]),
        ("cal_switch",        cal["switch"]),
        ("cal_release_minus", cal["release_minus"]),
        ("cal_stop",          cal["stop"]),
    ]
    lines = ["* " + "-" * 66,
             "* timing.inc  bench event times",
             "* " + "-" * 66,
             "* Written by python3 -m measure.bench timing (make timing) from the",
             "* times in measure/bench.py. Edit those, never this file.",
             ""]
    lines += [f".param {name:<18} = {spice_time(value)}" for name, value in parameters]
    lines += ["", "* control-section copy of the stop time", ".csparam cal_stop={cal_stop}"]
    return "\n".join(lines) + "\n"


def emit(name, value):
    print(f"{name} = {value:.6g}")


def supply_level(table):
    return float(np.median(table["v(vdd)"][-100:]))


def check_stop(table, path, t_stop):
    if table["time"][-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"{path}: run ends at {table['time'][-1]:g} s, before {t_stop:g} s")


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------
CAL_VECTORS = ("time", "v(if_p)", "v(if_n)", "v(clk)", "v(rst_n)", "v(stop)", "v(vdd)")
CODE_PINS = ("v(sign)", "v(half)", "v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)")


def search_figures(table, release, done_time, end):
    """Cycles, offset before release and residual over the last two clock
    periods before end, for one search in a record."""
    t = table["time"]
    cycles = calibration.cycles(t, table["v(clk)"], release, done_time, supply_level(table))
    before = calibration.offset_mv(t, table["v(if_p)"], table["v(if_n)"],
                                   release - CLOCK_PERIOD, release)

    residual_start = end - 2 * CLOCK_PERIOD
    if residual_start < done_time + CLOCK_PERIOD / 2:
        raise MeasureError(f"too little time after done at {done_time:g} s to read the residual")
    residual = calibration.offset_mv(t, table["v(if_p)"], table["v(if_n)"], residual_start, end)
    return {"cycles": cycles, "residual_mv": abs(residual), "offset_before_mv": before}


def calibration_figures(path, t_stop):
    table = read_table(path, required=CAL_VECTORS)
    check_stop(table, path, t_stop)
    t, vdd = table["time"], supply_level(table)

    release, done_time = calibration.search_times(t, table["v(rst_n)"], table["v(stop)"], vdd)
    try:
        return search_figures(table, release, done_time, t[-1])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def code_pins(channel=""):
    """DAC pin vectors of the single channel, or of the pair's channel i or q."""
    return ((f"v(sign{channel})", f"v(half{channel})")
            + tuple(f"v(m{channel}{k})" for k in range(4, -1, -1)))


def trim_code(path, channel=""):
    """Signed trim code read from the DAC pins at the end of the calibration run.

    A positive code injects into if_n, so it lowers if_p - if_n.
    """
    pins = code_pins(channel)
    table = read_table(path, required=("time", "v(vdd)") + pins)
    vdd = supply_level(table)
    bits = {name: table[name][-1] > vdd / 2 for name in pins}
    magnitude = sum(bits[f"v(m{channel}{k})"] << k for k in range(5))
    sign, half = bits[pins[0]], bits[pins[1]]
    return (1 if sign else -1) * magnitude, sign, half


# ------------------------------------------------------------------
# Measured run
# ------------------------------------------------------------------
GAIN_VECTORS = ("time", "v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)")
MAIN_VECTORS = GAIN_VECTORS + ("v(vdd)", "i(vdd)")


def gain_db(table):
    return mixer.conversion_gain_db(table["time"], table["v(if_p)"], table["v(if_n)"],
                                    table["v(rf_p)"], table["v(rf_n)"], F_IF, F_RF, *WINDOW)


def main_figures(path):
    table = read_table(path, required=MAIN_VECTORS)
    check_stop(table, path, WINDOW[1])
    t = table["time"]
    gain = gain_db(table)
    rejection = mixer.supply_rejection_db(t, table["v(vdd)"], table["v(if_p)"], table["v(if_n)"],
                                          F_TONE, *WINDOW)
    power = mixer.supply_power_mw(t, table["v(vdd)"], table["i(vdd)"], *WINDOW)
    return {"cg_db": gain, "supply_rejection_db": rejection, "power_mw": power}


# ------------------------------------------------------------------
# I/Q pair
# ------------------------------------------------------------------
# The pair is read in the main bench's window. Quad currents are compared
# with the single channel's over the first period of the supply tone after
# reset release, where the reference run ends.
IQ_VECTORS = ("time", "v(ifi_p)", "v(ifi_n)", "v(ifq_p)", "v(ifq_n)", "v(rf_p)", "v(rf_n)",
              "v(vdd)", "i(vdd)", "li_p", "li_n", "lq_p", "lq_n", "vb_lo_i", "vb_lo_q",
              "quad_i", "quad_q", "vdsat_low_i", "vdsat_high_i", "vdsat_low_q", "vdsat_high_q")
IQ_REFERENCE_VECTORS = ("time", "v(vdd)", "vb_lo", "quad")
QUAD_WINDOW = (START_UP, START_UP + 1 / F_TONE)


def if_phasor(table, channel):
    t = table["time"]
    return phasor(t, table[f"v(if{channel}_p)"] - table[f"v(if{channel}_n)"], F_IF, *WINDOW)


def quad_current_ma(table, name):
    current = 1e3 * mean(table["time"], table[name], *QUAD_WINDOW)
    if current <= 0:
        raise MeasureError(f"{name}: quad current {current:g} mA is not positive")
    return current


def iq_figures(path, reference_path):
    table = read_table(path, required=IQ_VECTORS)
    check_stop(table, path, WINDOW[1])
    reference = read_table(reference_path, required=IQ_REFERENCE_VECTORS)
    check_stop(reference, reference_path, QUAD_WINDOW[1])
    t = table["time"]
    figures = {}

    # gains, balance and image rejection
    for channel in ("i", "q"):
        figures[f"cg_{channel}_db"] = mixer.conversion_gain_db(
            t, table[f"v(if{channel}_p)"], table[f"v(if{channel}_n)"], table["v(rf_p)"],
            table["v(rf_n)"], F_IF, F_RF, *WINDOW)
    in_phase, quadrature = if_phasor(table, "i"), if_phasor(table, "q")
    error = iq.phase_error_deg(in_phase, quadrature)
    ratio = iq.gain_ratio(in_phase, quadrature)
    figures["phase_error_deg"] = abs(error)
    figures["gain_imbalance_db"] = abs(iq.gain_imbalance_db(in_phase, quadrature))
    figures["image_rejection_db"] = iq.image_rejection_db(ratio, error)

    for channel in ("i", "q"):
        figures[f"supply_rejection_{channel}_db"] = mixer.supply_rejection_db(
            t, table["v(vdd)"], table[f"v(if{channel}_p)"], table[f"v(if{channel}_n)"],
            F_TONE, *WINDOW)

    # LO drive, smallest fundamental of the four quad ports
    figures["lo_amplitude_mv"] = 1e3 * min(amplitude(t, table[port], F_LO, *WINDOW)
                                           for port in ("li_p", "li_n", "lq_p", "lq_n"))

    # each channel's loop and quad
    supply = mean(t, table["v(vdd)"], *WINDOW)
    single = quad_current_ma(reference, "quad")
    figures["quad_single_ma"] = single
    for channel in ("i", "q"):
        vb_lo = mean(t, table[f"vb_lo_{channel}"], *WINDOW)
        low = mean(t, table[f"vdsat_low_{channel}"], *WINDOW)
        high = abs(mean(t, table[f"vdsat_high_{channel}"], *WINDOW))
        figures[f"vb_lo_{channel}_v"] = vb_lo
        figures[f"loop_margin_{channel}_mv"] = 1e3 * loop.swing_margin(vb_lo, supply, low, high)
        current = quad_current_ma(table, f"quad_{channel}")
        figures[f"quad_{channel}_ma"] = current
        figures[f"quad_deviation_{channel}_pct"] = iq.deviation_pct(current, single)
    figures["loop_margin_mv"] = min(figures["loop_margin_i_mv"], figures["loop_margin_q_mv"])
    figures["quad_deviation_pct"] = max(abs(figures["quad_deviation_i_pct"]),
                                        abs(figures["quad_deviation_q_pct"]))
    figures["power_mw"] = mixer.supply_power_mw(t, table["v(vdd)"], table["i(vdd)"], *WINDOW)
    return figures


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def run_cal(folder):
    for name, value in calibration_figures(os.path.join(folder, "cal.dat"), CAL_STOP).items():
        emit(name, value)


def cal_offset_figures(folder):
    """Figures of the two searches in the cal_offset record, named by the
    sign of the plant (plus first)."""
    path = os.path.join(folder, "cal_offset.dat")
    table = read_table(path, required=CAL_VECTORS)
    schedule = cal_offset_schedule()
    check_stop(table, path, schedule["stop"])

    try:
        found = calibration.searches(table["time"], table["v(rst_n)"], table["v(stop)"],
                                     supply_level(table))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(found) != 2:
        raise MeasureError(f"{path}: {len(found)} searches where the deck runs two")

    figures = {}
    for (side, sign), (release, done_time, end) in zip((("plus", 1), ("minus", -1)), found):
        # a deck whose times differ from the schedule would be read in the wrong windows
        if abs(release - schedule[f"release_{side}"]) > CLOCK_PERIOD / 20:
            raise MeasureError(f"{path}: {side} search released at {release:g} s, "
                               f"not at {schedule[f'release_{side}']:g} s (rewrite timing.inc)")
        try:
            search = search_figures(table, release, done_time, end)
        except MeasureError as error:
            raise MeasureError(f"{path}: {side} search: {error}") from None

        # a plant that did not take would pass on the sample's own offset
        if sign * search["offset_before_mv"] <= 0:
            raise MeasureError(f"{path}: offset before trim {search['offset_before_mv']:.3g} mV "
                               f"has the wrong sign for the {side} plant")

        figures[f"cycles_{side}"] = search["cycles"]
        figures[f"residual_{side}_mv"] = search["residual_mv"]
        figures[f"offset_before_{side}_mv"] = search["offset_before_mv"]
    return figures


def run_cal_offset(folder):
    for name, value in cal_offset_figures(folder).items():
        emit(name, value)


# ------------------------------------------------------------------
# Calibration of the I/Q pair
# ------------------------------------------------------------------
# iq_cal holds reset for the start-up wait after the LO start, as the main
# bench's search does, and ends nine clock periods after the release. That
# leaves time to read the residual after a search of up to seven cycles.
IQ_CAL_RELEASE = POWER_UP + START_UP
IQ_CAL_STOP    = IQ_CAL_RELEASE + 9 * CLOCK_PERIOD
IQ_CAL_VECTORS = ("time", "v(ifi_p)", "v(ifi_n)", "v(ifq_p)", "v(ifq_n)", "v(clk)", "v(rst_n)",
                  "v(stopi)", "v(stopq)", "v(vdd)")
IQ_CHANNELS    = ("i", "q")


def iq_cal_figures(folder):
    """Cycles, residual and offset before release of each channel's search."""
    path = os.path.join(folder, "iq_cal.dat")
    table = read_table(path, required=IQ_CAL_VECTORS)
    check_stop(table, path, IQ_CAL_STOP)
    vdd = supply_level(table)

    figures = {}
    for channel in IQ_CHANNELS:
        try:
            release, done_time = calibration.search_times(table["time"], table["v(rst_n)"],
                                                           table[f"v(stop{channel})"], vdd)
        except MeasureError as error:
            raise MeasureError(f"{path}: channel {channel.upper()}: {error}") from None
        if abs(release - IQ_CAL_RELEASE) > CLOCK_PERIOD / 20:
            raise MeasureError(f"{path}: reset released at {release:g} s, not at "
                               f"{IQ_CAL_RELEASE:g} s (the deck's t_release)")

        view = {name: table[name] for name in ("time", "v(clk)", "v(vdd)")}
        view["v(if_p)"] = table[f"v(if{channel}_p)"]
        view["v(if_n)"] = table[f"v(if{channel}_n)"]
        try:
            search = search_figures(view, release, done_time, IQ_CAL_STOP)
        except MeasureError as error:
            raise MeasureError(f"{path}: channel {channel.upper()}: {error}") from None

        figures[f"cycles_{channel}"] = search["cycles"]
        figures[f"residual_{channel}_mv"] = search["residual_mv"]
        figures[f"offset_before_{channel}_mv"] = search["offset_before_mv"]
    return figures


def run_iq_cal(folder):
    for name, value in iq_cal_figures(folder).items():
        emit(name, value)


def run_core(folder):
    path = os.path.join(folder, "core.dat")
    table = read_table(path, required=GAIN_VECTORS)
    check_stop(table, path, WINDOW[1])
    emit("cg_db", gain_db(table))


LOOP_STATES = {"lo_off": "cmfb_ac", "lo_a": "cmfb_ac_a", "lo_b": "cmfb_ac_b"}
# running loop, and the fast loop while reset is held
LOOP_MODES = {"running": "fast0", "reset": "fast1"}


def check_frozen_states(folder, stem, mode=None):
    suffix = f"_{mode}" if mode else ""
    for state, sign in (("a", 1), ("b", -1)):
        path = os.path.join(folder, f"{stem}_split_{state}{suffix}.dat")
        noise.check_frozen(read_table(path, required=("gate_split",))["gate_split"][0], sign)


def cmfb_figures(folder):
    figures = {}
    for mode, suffix in LOOP_MODES.items():
        check_frozen_states(folder, "cmfb", suffix)
        for state, stem in LOOP_STATES.items():
            path = os.path.join(folder, f"{stem}_{suffix}.dat")
            ac = read_table(path, required=("frequency", "loop_re", "loop_im"))
            try:
                margin = loop.phase_margin_deg(ac["frequency"], ac["loop_re"] + 1j * ac["loop_im"])
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            figures[f"phase_margin_{mode}_{state}_deg"] = margin
    figures["phase_margin_deg"] = min(figures.values())

    step_path = os.path.join(folder, "cmfb_step.dat")
    step = read_table(step_path, required=("time", "cm", "vb_lo", "v(vdd)", "vdsat_low", "vdsat_high",
                                           "lo_port"))
    check_stop(step, step_path, CMFB_STOP)
    settled = (CMFB_STOP - 20e-9, CMFB_STOP)
    figures["cm_settle_pct"] = loop.settling_error_pct(step["time"], step["cm"], CMFB_LO_START,
                                                       CMFB_LO_START + START_UP, *settled)
    levels = {name: mean(step["time"], step[name], *settled)
              for name in ("vb_lo", "v(vdd)", "vdsat_low", "vdsat_high")}
    figures["vb_lo_v"] = levels["vb_lo"]
    figures["ota_margin_mv"] = 1e3 * loop.swing_margin(levels["vb_lo"], levels["v(vdd)"],
                                                       levels["vdsat_low"], abs(levels["vdsat_high"]))

    # LO fundamental at each quad port, half the differential, over whole LO periods
    lo_window = (CMFB_STOP - LO_PERIODS / F_LO, CMFB_STOP)
    figures["lo_port_mv"] = 1e3 * amplitude(step["time"], step["lo_port"], F_LO, *lo_window) / 2
    return figures


def run_cmfb(folder):
    for name, value in cmfb_figures(folder).items():
        emit(name, value)


TRIM_VECTORS = ("time", "v(if_p)", "v(if_n)", "v(vdd)")


def trim_figures(folder):
    """Span, headroom and full-code supply rejection from the three code runs."""
    runs = {}
    for code in ("zero", "plus", "minus"):
        path = os.path.join(folder, f"trim_{code}.dat")
        table = read_table(path, required=TRIM_VECTORS)
        check_stop(table, path, WINDOW[1])
        runs[code] = table

    offsets = {code: calibration.offset_mv(table["time"], table["v(if_p)"], table["v(if_n)"], *WINDOW)
               for code, table in runs.items()}
    figures = {"span_mv": min(trim.spans_mv(offsets["zero"], offsets["plus"], offsets["minus"]))}

    # the fixture's other output sits at the nominal IF level that the deck sets
    sweep = read_table(os.path.join(folder, "trim_compliance.dat"),
                       required=("v-sweep", "i(vforce)", "v(fix_p)"))
    knee = trim.compliance_knee(sweep["v-sweep"], sweep["i(vforce)"], sweep["v(fix_p)"][0])
    highest = max(np.max(window(runs["plus"]["time"], runs["plus"]["v(if_n)"], *WINDOW)[1]),
                  np.max(window(runs["minus"]["time"], runs["minus"]["v(if_p)"], *WINDOW)[1]))
    figures["headroom_mv"] = 1e3 * (knee - highest)

    figures["rejection_full_code_db"] = min(
        mixer.supply_rejection_db(table["time"], table["v(vdd)"], table["v(if_p)"],
                                  table["v(if_n)"], F_TONE, *WINDOW)
        for table in (runs["plus"], runs["minus"]))
    return figures


def run_trim(folder):
    for name, value in trim_figures(folder).items():
        emit(name, value)


def column(table, path, suffix):
    names = [name for name in table if name.endswith(suffix)]
    if len(names) != 1:
        raise MeasureError(f"{path}: expected one vector ending in {suffix}, found {names}")
    return table[names[0]][0]


def run_noise(folder):
    gain_path = os.path.join(folder, "noise_gain.dat")
    table = read_table(gain_path, required=("time", "v(if_p)", "v(if_n)", "v(rf_src_p)"))
    check_stop(table, gain_path, WINDOW[1])
    t = table["time"]
    gain = (amplitude(t, table["v(if_p)"] - table["v(if_n)"], F_IF, *WINDOW)
            / amplitude(t, table["v(rf_src_p)"], F_RF, *WINDOW))

    check_frozen_states(folder, "noise")
    rf, if_band = [], []
    for state in ("a", "b"):
        path = os.path.join(folder, f"noise_rf_{state}.dat")
        rf.append(column(read_table(path), path, "inoise_spectrum"))
        path = os.path.join(folder, f"noise_if_{state}.dat")
        if_band.append(column(read_table(path), path, "onoise_spectrum"))
    emit("nf_dsb_db", noise.dsb_noise_figure_db(gain, rf, if_band))


# ------------------------------------------------------------------
# LO path
# ------------------------------------------------------------------
LO_PATH_VECTORS = ("time", "v(li_p)", "v(li_n)", "v(lq_p)", "v(lq_n)", "v(vdd_lo)",
                   "i(vdd_lo_tone)")


def lo_path_figures(folder):
    path = os.path.join(folder, "lo_path.dat")
    table = read_table(path, required=LO_PATH_VECTORS)
    check_stop(table, path, max(LO_PATH_PORTS[1], LO_PATH_TONE[1]))
    t = table["time"]

    ports = {name: table[f"v({name})"] for name in lo_path.SEQUENCE}
    phasors = lo_path.port_phasors(t, ports, F_LO, *LO_PATH_PORTS)
    figures = {f"{name}_mv": 1e3 * abs(value) for name, value in zip(lo_path.SEQUENCE, phasors)}
    amplitudes = list(figures.values())
    figures["port_min_mv"] = min(amplitudes)
    figures["port_max_mv"] = max(amplitudes)
    figures["quad_error_deg"] = lo_path.quadrature_error_deg(phasors)

    # the supply tone on each port's amplitude, and each port's settling
    # from the LO start to its amplitude in the window
    figures["drive_rejection_db"] = min(
        lo_path.modulation_rejection_db(t, table["v(vdd_lo)"], wave, F_TONE, F_LO, *LO_PATH_TONE)
        for wave in ports.values())
    settling = []
    for wave, value in zip(ports.values(), phasors):
        grid, amplitude = lo_path.envelope(t, wave, F_LO, LO_PATH_LO_START + 1 / F_LO,
                                           LO_PATH_START)
        settled = lo_path.settle_time(grid, amplitude, abs(value), DRIVE_SETTLED, grid[0], grid[-1])
        settling.append(grid[0] - LO_PATH_LO_START + settled)
    figures["drive_settle_ns"] = 1e9 * max(settling)
    figures["buffer_power_mw"] = mixer.supply_power_mw(t, table["v(vdd_lo)"],
                                                       table["i(vdd_lo_tone)"], *LO_PATH_PORTS)
    return figures


def run_lo_path(folder):
    for name, value in lo_path_figures(folder).items():
        emit(name, value)


COMMANDS = {"cal": run_cal, "cal_offset": run_cal_offset, "cmfb": run_cmfb, "core": run_core,
            "iq_cal": run_iq_cal,
            "lo_path": run_lo_path, "noise": run_noise, "trim": run_trim}


def main(argv=None):
    parser = argparse.ArgumentParser(description="loifmixer bench figures")
    parser.add_argument("bench", choices=sorted(COMMANDS) + ["timing"],
                        help="a bench, or timing to print benches/include/timing.inc")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.bench == "timing":
        sys.stdout.write(timing_include())
        return 0
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        COMMANDS[args.bench](args.folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
