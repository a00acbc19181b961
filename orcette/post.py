# ----------------------------------------------------------------------------
# post.py   figures of the bench decks from their raw files
# ----------------------------------------------------------------------------
"""Run as `python3 -m orcette.post BENCH [FOLDER]` after a bench deck; FOLDER
defaults to $SIGNOFF_DIR. Figures print as `name = number`."""

import os
import sys
from pathlib import Path

import numpy as np

from . import mixedmode, netlist, noise
from .rawfile import RawFileError, find_plot, find_vector, read_raw
from .worst import worst

F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
PORTS = dict(inp=1, inn=2, outp=3, outn=4)
MIXER_OHM = 100.0
MU_BELOW_HZ = 10e9
CODES = ("00000", "10000", "11111")
REPLICA_UNITS = 4
STEP_PERIODS = 20
DRIFT_PERIODS = 100
PEAK_PERIODS = 40
# Stage-3 terminals in the stress bench, drain, gate, source and body of
# each side
STAGE3_TERMINALS = {
    "p": dict(d="v(outp)", g="v(xdut.d2p)", s="v(xdut.t3)", b="v(pin_vss)"),
    "n": dict(d="v(outn)", g="v(xdut.d2n)", s="v(xdut.t3)", b="v(pin_vss)"),
}
TERMINAL_PAIRS = ("ds", "gd", "gs", "db", "sb", "gb")
# Overload bench: device ratings, ESD diodes and the probe's gain windows
RATING_V = 1.95
RATED_1V8 = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
             "sky130_fd_pr__pfet_01v8")
HIGHER_RATED = {"sky130_fd_pr__nfet_g5v0d10v5": "thick_oxide",
                "sky130_fd_pr__pfet_g5v0d10v5": "thick_oxide",
                "sky130_fd_pr__nfet_03v3_nvt": "native"}
ESD_DIODES = {"pw2nd": "sky130_fd_pr__diode_pw2nd_05v5",
              "pd2nw": "sky130_fd_pr__diode_pd2nw_05v5"}
PROBE_PERIODS = 20
BEFORE_PERIODS = 40
RECOVERY_DB = 0.5


def figure(name, value):
    if not np.isfinite(value):
        raise RawFileError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}")


def only_plot(path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} plots, one expected")
    return plots[0]


def at_frequency(plot, f0):
    return mixedmode.frequency_index(np.real(find_vector(plot, "frequency")), f0)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def sp(folder):
    band = mixedmode.mixed_mode(
        mixedmode.network_from_plot(only_plot(folder / "sp_band.raw")), **PORTS)
    wide = mixedmode.mixed_mode(
        mixedmode.network_from_plot(only_plot(folder / "sp_wide.raw")), **PORTS)
    k = mixedmode.frequency_index(band.f, F0)
    figure("sdd21_db", 20 * np.log10(abs(band.dd[k, 1, 0])))
    figure("sdd11_db", mixedmode.sdd11_max_db(band, *BAND))
    figure("sdd22_db", 20 * np.log10(abs(band.dd[k, 1, 1])))
    figure("scc21_db", 20 * np.log10(abs(band.cc[k, 1, 0])))
    figure("mu_dd_min", float(np.min(mixedmode.mu(wide.dd))))
    figure("mu_cc_min", float(np.min(mixedmode.mu(wide.cc))))
    figure("mu_min", mixedmode.mu_min(wide))

    # mu tends to one at the top of the sweep, where both ports reflect
    # fully, so the lowest point below 10 GHz is printed beside it
    low, f_low = mixedmode.mu_min_below(wide, MU_BELOW_HZ)
    figure("mu_below_10g_min", low)
    figure("mu_below_10g_ghz", f_low / 1e9)

    gain, f_peak = ripple_peak(only_plot(folder / "ripple.raw"))
    figure("ripple_cm_db", gain)
    figure("ripple_cm_ghz", f_peak / 1e9)


def cmrr(folder):
    net = mixedmode.network_from_plot(only_plot(folder / "cmrr.raw"))
    modes = mixedmode.mixed_mode(net, **PORTS)
    figure("sdd21_db", 20 * np.log10(abs(modes.dd[mixedmode.frequency_index(modes.f, F0), 1, 0])))
    ports = mixedmode.cmrr_db(modes, F0)
    mixer = mixedmode.cmrr_floating_load_db(net, MIXER_OHM, F0, **PORTS)
    figure("cmrr_ports_db", ports)
    figure("cmrr_mixer_db", mixer)
    figure("cmrr_db", min(ports, mixer))

    # The run voids itself on any line of ngspice holding "error", so the
    # rail error is taken here from the operating point
    op = only_plot(folder / "cmrr_op.raw")
    vreg = np.real(find_vector(op, "v(xdut.vreg)"))[0]
    figure("vreg_error_mv", 1e3 * (vreg - np.real(find_vector(op, "v(xdut.rep)"))[0]))


def noise_bench(folder):
    f, nf = noise_figure_sweep(folder)
    figure("nf_db", float(nf[mixedmode.frequency_index(f, F0)]))
    drains = []
    for side in ("p", "n"):
        ac = only_plot(folder / f"ac_{side}.raw")
        drains.append(find_vector(ac, "vd1")[at_frequency(ac, F0)])
    # 2 Vd1 / Vs for a differential EMF Vs split +-Vs/2 over the two sides
    figure("stage1_gain_db", 20 * np.log10(abs(drains[0] - drains[1])))


def tran(folder):
    plot = only_plot(folder / "tran.raw")
    t = np.real(find_vector(plot, "time"))
    periods = 40
    window = periods / F0
    if t[-1] < window + 5e-9:
        raise RawFileError(f"{plot.path}: the run ends at {t[-1]:g} s")
    tone = lambda v: tone_amplitude(t, np.real(v), t[-1] - window, t[-1])
    vout = find_vector(plot, "v(outp)") - find_vector(plot, "v(outn)")
    vsrc = find_vector(plot, "v(srcp)") - find_vector(plot, "v(srcn)")
    figure("gain_db", 20 * np.log10(2 * tone(vout) / tone(vsrc)))
    common = np.real(find_vector(plot, "v(outp)") + find_vector(plot, "v(outn)")) / 2
    figure("cm_residue_mv", 1e3 * off_harmonic_swing(t, common, t[-1] - window,
                                                     t[-1]))

    settled = lambda v: mean_over(t, np.real(v), 5e-9, t[-1])
    mean = lambda name: settled(find_vector(plot, name))
    figure("power_mw", -1e3 * settled(find_vector(plot, "v(vdd)")
                                     * find_vector(plot, "i(vdd)")))

    irep = mean("rep_current") / REPLICA_UNITS
    for stage, units in (("stage1", 13), ("stage2", 8)):
        figure(f"{stage}_ratio", mean(f"{stage}_current") / (units * irep))
    i3 = mean("stage3_current")
    figure("stage3_ma", 1e3 * i3)
    vds3 = np.real(find_vector(plot, "vds3"))
    figure("stage3_vds_max_v", float(np.max(vds3[t > 5e-9])))
    ends = [float(np.real(find_vector(only_plot(folder / f"stage3_{v}.raw"),
                                      "stage3_current")[0]))
            for v in ("1.62", "1.98")]
    figure("stage3_supply_pct", 100 * abs(ends[1] - ends[0]) / i3)
    drops = only_plot(folder / "drops.raw")
    figure("inductor_drop_mv", 1e3 * max(
        abs(float(np.real(v[0]))) for n, v in zip(drops.names, drops.vectors)
        if n.startswith("drop_")))


def p1db(folder):
    """Gain at each held power step of p1db.raw over the step's last
    STEP_PERIODS tone periods, and the input 1 dB compression point. The
    available power of a step is read from its held source EMF."""
    plot = only_plot(folder / "p1db.raw")
    t = np.real(find_vector(plot, "time"))
    vout = np.real(find_vector(plot, "v(outp)") - find_vector(plot, "v(outn)"))
    vsrc = np.real(find_vector(plot, "v(srcp)") - find_vector(plot, "v(srcn)"))
    window = STEP_PERIODS / F0
    earlier = DRIFT_PERIODS / F0
    steps = held_steps(t, np.real(find_vector(plot, "v(env)")), window + earlier)
    if len(steps) < 2:
        raise RawFileError(f"{plot.path}: {len(steps)} held power steps, "
                           f"a sweep needs two at least")

    def gain_db(stop):
        emf = tone_amplitude(t, vsrc, stop - window, stop)
        return 20 * np.log10(2 * tone_amplitude(t, vout, stop - window, stop) / emf)

    powers, gains, drifts = [], [], []
    for _, stop, emf in steps:
        powers.append(10 * np.log10(emf ** 2 / (8 * MIXER_OHM) / 1e-3))
        gains.append(gain_db(stop))
        drifts.append(gains[-1] - gain_db(stop - earlier))

    small_signal = gains[int(np.argmin(powers))]
    for p, g, d in sorted(zip(powers, gains, drifts)):
        print(f"# {p:6.2f} dBm in: gain {g:6.3f} dB, compression "
              f"{small_signal - g:6.3f} dB, change over the last "
              f"{1e9 * earlier:.0f} ns {d:+.4f} dB")
    ip1db = input_p1db(powers, gains)
    figure("small_signal_gain_db", small_signal)
    figure("ip1db_dbm", ip1db)
    figure("op1db_dbm", ip1db + small_signal - 1)

    # Drift of the steps that set the result: the lowest power and the
    # two steps around the 1 dB point
    ordered = sorted(zip(powers, drifts))
    above = next(k for k, (p, _) in enumerate(ordered) if p >= ip1db)
    used = {0, max(above - 1, 0), above}
    figure("drift_db", max(abs(ordered[k][1]) for k in used))


def stress(folder):
    """Largest voltage between each pair of stage-3 terminals over the last
    PEAK_PERIODS tone periods, worst of both sides, the change of the
    drain-source peak from the same window DRIFT_PERIODS earlier, and the
    drain-source peak over the whole run, which holds the tone's onset."""
    plot = only_plot(folder / "stress.raw")
    t = np.real(find_vector(plot, "time"))
    window = PEAK_PERIODS / F0
    earlier = DRIFT_PERIODS / F0
    stop = float(t[-1])
    if stop < window + earlier + 5e-9:
        raise RawFileError(f"{plot.path}: the run ends at {stop:g} s")
    node = lambda name: np.real(find_vector(plot, name))

    peaks = {pair: {} for pair in TERMINAL_PAIRS}
    before, onset = {}, {}
    for side, terminals in STAGE3_TERMINALS.items():
        for pair in TERMINAL_PAIRS:
            a, b = (node(terminals[x]) for x in pair)
            peaks[pair][side] = peak_voltage(t, a, b, stop - window, stop)
        d, s = node(terminals["d"]), node(terminals["s"])
        before[side] = peak_voltage(t, d, s, stop - earlier - window, stop - earlier)
        onset[side] = peak_voltage(t, d, s, t[0], stop)
        print(f"# side {side}: " + ", ".join(
            f"V{pair} {peaks[pair][side]:.4f} V" for pair in TERMINAL_PAIRS))

    vout = node("v(outp)") - node("v(outn)")
    vsrc = node("v(srcp)") - node("v(srcn)")
    figure("gain_db", 20 * np.log10(
        2 * tone_amplitude(t, vout, stop - window, stop)
        / tone_amplitude(t, vsrc, stop - window, stop)))
    figure("vdd3_v", mean_over(t, node("v(xdut.vdd3)"), stop - window, stop))
    for pair in TERMINAL_PAIRS:
        figure(f"stage3_v{pair}_peak_v", worst(peaks[pair], "largest")[0])
    now, side = worst(peaks["ds"], "largest")
    figure("stage3_vds_drift_mv", 1e3 * (now - before[side]))
    figure("stage3_vds_onset_v", worst(onset, "largest")[0])


def overload(folder):
    """Peak terminal voltages of every MOSFET of the simulated netlist, the
    ESD diodes' peak conduction current, the probe's gain before, during
    and after the strong tone, and the time the gain takes to come back
    within RECOVERY_DB of its value before."""
    plot = only_plot(folder / "overload.raw")
    t = np.real(find_vector(plot, "time"))
    node = lambda name: np.real(find_vector(plot, name))
    devices = netlist.devices_of(folder / "overload.sp")

    # A cell that the deck never defines would hide its devices
    undefined = sorted({d.model for d in devices if not d.model.startswith("sky130_")})
    if undefined:
        raise RawFileError(f"{folder / 'overload.sp'}: {', '.join(undefined)} "
                           f"not defined in the simulated netlist")

    # Device peaks
    rated = [d for d in devices if d.model in RATED_1V8]
    apart = [d for d in devices if d.model in HIGHER_RATED]
    unknown = sorted({d.model for d in devices if "fet" in d.model
                      and d.model not in RATED_1V8 and d.model not in HIGHER_RATED})
    if unknown:
        raise RawFileError(f"no rating known for {', '.join(unknown)}")
    if not rated:
        raise RawFileError(f"{folder / 'overload.sp'}: no 1.8 V device found")
    voltage = node_voltages(plot, [d.nodes for d in rated + apart])
    peaks = device_peaks(t, voltage, rated + apart)

    for label, group in (("1.8 V", rated), ("higher-rated", apart)):
        for nodes, names in device_groups(group).items():
            worst_pair = max(TERMINAL_PAIRS, key=lambda p: peaks[names[0]][p])
            print(f"# {label} {names[0]}" + (f" and {len(names) - 1} more"
                                              if len(names) > 1 else "")
                  + f" ({group_model(group, names[0])}, d {nodes[0]}, g {nodes[1]},"
                  f" s {nodes[2]}, b {nodes[3]}): " + ", ".join(
                      f"V{p} {peaks[names[0]][p]:.3f}" for p in TERMINAL_PAIRS)
                  + f" V, highest V{worst_pair}")

    rated_peaks = {d.name: peaks[d.name] for d in rated}
    figure("devices_1v8", len(rated))
    for pair in TERMINAL_PAIRS:
        figure(f"peak_v{pair}_v", worst({n: p[pair] for n, p in rated_peaks.items()},
                                        "largest")[0])
    name, pair, value = worst_terminal_pair(rated_peaks)
    device = next(d for d in rated if d.name == name)
    print(f"# worst 1.8 V device: {name} ({device.model}), V{pair} {value:.3f} V "
          f"against {RATING_V} V, terminals d {device.nodes[0]}, g {device.nodes[1]}, "
          f"s {device.nodes[2]}, b {device.nodes[3]}")
    figure("peak_1v8_v", value)
    figure("devices_over_rating", sum(max(p.values()) > RATING_V
                                      for p in rated_peaks.values()))
    for kind in sorted(set(HIGHER_RATED.values())):
        group = {d.name: peaks[d.name] for d in apart if HIGHER_RATED[d.model] == kind}
        if group:
            figure(f"peak_{kind}_v", worst_terminal_pair(group)[2])

    # ESD diodes
    for kind, model in ESD_DIODES.items():
        diodes = [d for d in devices if d.model == model]
        if not diodes:
            raise RawFileError(f"{folder / 'overload.sp'}: no {model} diode found")
        currents = {d.name: float(np.max(esd_current(plot, d))) for d in diodes}
        for name, current in currents.items():
            print(f"# {name} ({model}): peak forward current {1e3 * current:.4g} mA")
        figure(f"esd_{kind}_peak_ma", 1e3 * max(0.0, worst(currents, "largest")[0]))

    # Input pins against the die's rails
    pins = [node("v(pin_inp)"), node("v(pin_inn)")]
    figure("input_below_vss_v", max(float(np.max(node("v(pin_vss)") - v)) for v in pins))
    figure("input_above_vdd_v", max(float(np.max(v - node("v(pin_vdd)"))) for v in pins))

    # Probe gain
    vout = node("v(outp)") - node("v(outn)")
    vsrc = node("v(srcp)") - node("v(srcn)")
    probe, strong, removed = overload_timing(t, node("v(env)"))
    figure("strong_dbm", 10 * np.log10(strong[2] ** 2 / (8 * MIXER_OHM) / 1e-3))
    figure("probe_dbm", 10 * np.log10(probe[2] ** 2 / (8 * MIXER_OHM) / 1e-3))
    before = gain_in_window(t, vout, vsrc, probe[1] - BEFORE_PERIODS / F0, probe[1])
    figure("gain_before_db", before)
    figure("gain_strong_db", gain_in_window(
        t, vout, vsrc, strong[1] - BEFORE_PERIODS / F0, strong[1]))
    rail = node("v(xdut.vreg)")
    settled = mean_over(t, rail, probe[1] - BEFORE_PERIODS / F0, probe[1])
    figure("rail_overshoot_mv", 1e3 * (period_mean_peak(t, rail, removed, float(t[-1]))
                                       - settled))
    centres, gains = windowed_gains(t, vout, vsrc, removed, float(t[-1]), PROBE_PERIODS)
    figure("gain_after_peak_db", float(np.max(gains)))
    figure("gain_after_db", gains[-1])
    figure("recovery_ns", 1e9 * recovery_time(centres, gains, before, removed,
                                             RECOVERY_DB))


def loop_margins_by_code(folder, stem, name):
    """Phase margin, gain margin, crossover and DC loop gain (dB) of the
    return ratio in STEM_CODE.raw for each code, printed as read."""
    found = {}
    for code in CODES:
        plot = only_plot(folder / f"{stem}_{code}.raw")
        f = np.real(find_vector(plot, "frequency"))
        t = find_vector(plot, "tloop")
        pm, gm, fc = loop_margins(f, t, plot.path)
        found[code] = (pm, gm, fc, 20 * np.log10(abs(t[0])))
        print(f"# {name}, code {code}b: phase margin {pm:.1f} deg, gain margin "
              f"{gm:.1f} dB, crossover {fc / 1e6:.2f} MHz, DC loop gain "
              f"{found[code][3]:.1f} dB")
    return found


def loop(folder):
    rail = loop_margins_by_code(folder, "loop", "rail loop")
    figure("phase_margin_deg", worst({c: m[0] for c, m in rail.items()}, "smallest")[0])
    figure("gain_margin_db", worst({c: m[1] for c, m in rail.items()}, "smallest")[0])
    figure("crossover_mhz", worst({c: m[2] for c, m in rail.items()}, "largest")[0] / 1e6)
    figure("dc_gain_db", worst({c: m[3] for c, m in rail.items()}, "smallest")[0])

    # Trim DAC mirror-gate loop
    dac = loop_margins_by_code(folder, "dac_loop", "DAC loop")
    figure("dac_phase_margin_deg", worst({c: m[0] for c, m in dac.items()}, "smallest")[0])
    figure("dac_gain_margin_db", worst({c: m[1] for c, m in dac.items()}, "smallest")[0])


def startup(folder):
    settle = {}
    error = {}
    for code in CODES:
        plot = only_plot(folder / f"startup_{code}.raw")
        t = np.real(find_vector(plot, "time"))
        vdd = np.real(find_vector(plot, "supply"))
        vreg = np.real(find_vector(plot, "rail"))
        vrep = np.real(find_vector(plot, "replica"))
        settle[code], error[code] = settling(t, vdd, vreg, vrep, plot.path)
        print(f"# code {code}b: settled {1e6 * settle[code]:.2f} us after "
              f"VDD reached 90 %, final VREG - Vrep {1e3 * error[code]:.2f} mV")
    t_worst, _ = worst(settle, "largest")
    e_worst, _ = worst({c: abs(e) for c, e in error.items()}, "largest")
    figure("settle_us", 1e6 * t_worst)
    figure("vreg_error_mv", 1e3 * e_worst)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def node_voltages(plot, node_lists):
    """The voltage of every node named in node_lists, from plot; ground is
    0. A node missing from the raw file is an error that names each one."""
    names = sorted({n for nodes in node_lists for n in nodes} - {"0"})
    missing = [n for n in names if f"v({n})" not in plot.names]
    if missing:
        raise RawFileError(f"{plot.path}: {len(missing)} device nets not saved: "
                           f"{', '.join(missing)}")
    voltage = {n: np.real(find_vector(plot, f"v({n})")) for n in names}
    time = np.real(plot.vectors[0])
    voltage["0"] = np.zeros_like(time)
    return voltage


def device_peaks(t, voltage, devices):
    """For each MOSFET (drain, gate, source, body), the largest |Vab| over
    the whole run for each of TERMINAL_PAIRS. Pairs of the same two nets
    are taken once."""
    done = {}
    peaks = {}
    for device in devices:
        if len(device.nodes) != 4:
            raise RawFileError(f"{device.name}: {len(device.nodes)} nodes, a "
                               f"MOSFET has four")
        terminals = dict(zip("dgsb", device.nodes))
        peaks[device.name] = {}
        for pair in TERMINAL_PAIRS:
            key = tuple(sorted(terminals[x] for x in pair))
            if key not in done:
                done[key] = peak_voltage(t, voltage[key[0]], voltage[key[1]],
                                         t[0], t[-1])
            peaks[device.name][pair] = done[key]
    return peaks


def worst_terminal_pair(peaks):
    """The device, terminal pair and voltage of the largest peak of peaks
    (device name to pair to volts)."""
    best = {f"{name} {pair}": value for name, pairs in peaks.items()
            for pair, value in pairs.items()}
    value, key = worst(best, "largest")
    name, pair = key.rsplit(" ", 1)
    return name, pair, value


def device_groups(devices):
    """Device names by their four nets, in the netlist's order."""
    groups = {}
    for device in devices:
        groups.setdefault(device.nodes, []).append(device.name)
    return groups


def group_model(devices, name):
    return next(d.model for d in devices if d.name == name)


def esd_current(plot, diode):
    """Junction current of a kit diode, anode to cathode: ngspice's [id]
    holds the capacitive current too, which [capcur] gives apart."""
    inner = f"@d.{diode.name}.d{diode.model}"
    # ngspice types [id] as a current and [capcur] not
    return (np.real(find_vector(plot, f"i({inner}[id])"))
            - np.real(find_vector(plot, f"{inner}[capcur]")))


def overload_timing(t, level):
    """The held probe step before the strong tone, the strong step and the
    time at which the level is back at the probe's, each step as (start,
    stop, level)."""
    steps = held_steps(t, level, BEFORE_PERIODS / F0)
    if len(steps) < 3:
        raise RawFileError(f"{len(steps)} held source levels, a probe, the "
                           f"strong tone and the probe again are needed")
    strong = max(range(len(steps)), key=lambda k: steps[k][2])
    if strong == 0 or strong == len(steps) - 1:
        raise RawFileError("the strong tone is not held between two probe steps")
    probe, after = steps[strong - 1], steps[-1]
    if not (np.isclose(after[2], probe[2], rtol=1e-6)
            and steps[strong][2] > 10 * probe[2]):
        raise RawFileError(f"probe EMF {probe[2]:g} V before and {after[2]:g} V "
                           f"after a strong tone of {steps[strong][2]:g} V")
    return probe, steps[strong], after[0]


def gain_in_window(t, vout, vsrc, start, stop):
    """2 |Vout| / |Vs| in dB of the F0 tone over [start, stop], with each
    signal's mean and slope fitted out so that a drifting output leaks
    no tone."""
    return float(20 * np.log10(2 * fitted_tone(t, vout, start, stop)
                               / fitted_tone(t, vsrc, start, stop)))


def fitted_tone(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 16:
        raise RawFileError(f"too few points between {start:g} and {stop:g} s")
    grid = np.linspace(start, stop, 2048)
    u = np.interp(grid, t, v)
    x = grid - (start + stop) / 2
    basis = np.array([np.ones_like(x), x, np.cos(2 * np.pi * F0 * grid),
                      np.sin(2 * np.pi * F0 * grid)]).T
    fit = np.linalg.lstsq(basis, u, rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def period_mean_peak(t, v, start, stop):
    """Highest mean of v over one tone period, of the periods from start
    to stop, so that the tone's ripple is left out."""
    edges = start + np.arange(int(np.floor((stop - start) * F0)) + 1) / F0
    if len(edges) < 2:
        raise RawFileError(f"no whole period between {start:g} and {stop:g} s")
    return max(mean_over(t, v, a, b) for a, b in zip(edges[:-1], edges[1:]))


def windowed_gains(t, vout, vsrc, start, stop, periods):
    """Centres and gains (dB) of windows of the given number of tone
    periods, one period apart, from start to stop."""
    width = periods / F0
    count = int(np.floor((stop - start - width) * F0)) + 1
    if count < 1:
        raise RawFileError(f"{1e9 * (stop - start):.1f} ns from {start:g} s holds "
                           f"no window of {periods} periods")
    starts = start + np.arange(count) / F0
    gains = [gain_in_window(t, vout, vsrc, a, a + width) for a in starts]
    return starts + width / 2, np.array(gains)


def recovery_time(centres, gains, reference, removed, within):
    """Time from removed to the centre of the first window after which
    every gain stays within `within` dB of reference."""
    centres = np.asarray(centres, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if centres.ndim != 1 or centres.shape != gains.shape or len(centres) == 0:
        raise ValueError("centres and gains must be two lists of equal length, "
                         "not empty")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(gains))
            and np.isfinite(reference) and np.isfinite(removed)):
        raise ValueError("a time or a gain is not a finite number")
    if np.any(np.diff(centres) <= 0) or centres[0] < removed:
        raise ValueError("the windows must follow the removal in rising time")
    outside = np.flatnonzero(np.abs(gains - reference) > within)
    if len(outside) and outside[-1] == len(gains) - 1:
        raise ValueError(f"the gain ends {gains[-1] - reference:+.2f} dB from "
                         f"{reference:.2f} dB, not back within {within} dB")
    first = outside[-1] + 1 if len(outside) else 0
    return float(centres[first] - removed)


def noise_figure_sweep(folder):
    """Frequency (Hz) and noise figure (dB) over the sweep of the noise
    bench's run in folder, with both source resistors at 50 ohm."""
    spectrum = find_plot(read_raw(folder / "noise.raw"),
                         "Noise Spectral Density Curves")
    f = np.real(find_vector(spectrum, "frequency"))
    transfers = []
    for side in ("p", "n"):
        ac = only_plot(folder / f"ac_{side}.raw")
        f_ac = np.real(find_vector(ac, "frequency"))
        if f_ac.shape != f.shape or not np.allclose(
                f_ac, f, rtol=mixedmode.SAME_FREQUENCY, atol=0):
            raise RawFileError(f"{ac.path}: the AC sweep is not the noise "
                               f"sweep of {spectrum.path}")
        transfers.append(find_vector(ac, "vout"))
    return f, noise.noise_figure_db(noise.output_noise_psd(spectrum),
                                    [50.0, 50.0], transfers)


def ripple_peak(plot):
    """Largest gain (dB) from the supply ripple to the output common mode,
    the vector ripple_cm of plot, and its frequency (Hz)."""
    return peak_gain_db(np.real(find_vector(plot, "frequency")),
                        find_vector(plot, "ripple_cm"), plot.path)


def peak_gain_db(f, transfer, where):
    """Largest |transfer| over the sweep in dB, and the frequency where
    it falls."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if f.ndim != 1 or f.shape != magnitude.shape or len(f) < 2:
        raise RawFileError(f"{where}: {f.size} frequencies and "
                           f"{magnitude.size} values, a sweep needs two at least")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(magnitude))):
        raise RawFileError(f"{where}: a frequency or a value is not finite")
    if np.any(np.diff(f) <= 0) or np.max(magnitude) <= 0:
        raise RawFileError(f"{where}: the frequencies do not rise or the "
                           f"transfer is zero")
    k = int(np.argmax(magnitude))
    return float(20 * np.log10(magnitude[k])), float(f[k])


def tone_amplitude(t, v, start, stop):
    """Amplitude of the F0 component of v over [start, stop], by a sum
    over a uniform grid of the interval."""
    grid = np.linspace(start, stop, 4096, endpoint=False)
    u = np.interp(grid, t, v)
    phasor = 2 * np.mean(u * np.exp(-2j * np.pi * F0 * grid))
    return abs(phasor)


def off_harmonic_swing(t, v, start, stop, harmonics=5):
    """Peak-to-peak of v over [start, stop] once its DC and the first
    harmonics of F0 are fitted out, so what is left is not the tone's."""
    grid = np.linspace(start, stop, 4096, endpoint=False)
    u = np.interp(grid, t, v)
    columns = [np.ones_like(grid)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * F0 * grid),
                    np.sin(2 * np.pi * k * F0 * grid)]
    basis = np.array(columns).T
    residue = u - basis @ np.linalg.lstsq(basis, u, rcond=None)[0]
    return float(np.max(residue) - np.min(residue))


def peak_voltage(t, a, b, start, stop):
    """Largest |a - b| over the samples in [start, stop]. The samples must
    be at most 1/32 of a tone period apart, so that a peak is not missed."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise RawFileError(f"no points between {start:g} and {stop:g} s")
    if np.max(np.diff(t[keep])) > 1 / (32 * F0):
        raise RawFileError(f"samples up to {np.max(np.diff(t[keep])):g} s apart "
                           f"between {start:g} and {stop:g} s")
    return float(np.max(np.abs(a[keep] - b[keep])))


def mean_over(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise RawFileError(f"no points between {start:g} and {stop:g} s")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def held_steps(t, level, shortest):
    """Start and stop times and value of each stretch over which level
    holds one nonzero value for at least shortest seconds."""
    flat = np.abs(np.diff(level)) <= 1e-9 * np.max(np.abs(level))
    steps = []
    k = 0
    while k < len(flat):
        if not flat[k]:
            k += 1
            continue
        end = k
        while end < len(flat) and flat[end]:
            end += 1
        if level[k] != 0 and t[end] - t[k] >= shortest:
            steps.append((float(t[k]), float(t[end]), float(level[k])))
        k = end
    return steps


def input_p1db(powers_dbm, gains_db):
    """Input power (dBm) at which the gain has fallen 1 dB below the gain
    at the lowest power, interpolated linearly in dB between the two steps
    around it. Where the gain falls through that line more than once, the
    lowest such power is taken."""
    try:
        p = np.asarray(powers_dbm, dtype=float)
        g = np.asarray(gains_db, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"powers {powers_dbm!r} and gains {gains_db!r} are "
                         f"not lists of numbers") from None
    if p.ndim != 1 or p.shape != g.shape or len(p) < 2:
        raise ValueError(f"{p.size} powers and {g.size} gains: two lists of "
                         f"equal length, two values at least, are needed")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(g))):
        raise ValueError("a power or a gain is not a finite number")
    order = np.argsort(p)
    p, g = p[order], g[order]
    if np.any(np.diff(p) == 0):
        raise ValueError("two gains are given at one power")

    compression = g[0] - g
    past = np.flatnonzero(compression >= 1)
    if len(past) == 0:
        raise ValueError(f"the gain falls at most {np.max(compression):.2f} dB "
                         f"up to {p[-1]:.1f} dBm, never 1 dB")
    k = past[0]
    share = (1 - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(p[k - 1] + share * (p[k] - p[k - 1]))


def loop_margins(f, t, where):
    """Phase margin (deg), gain margin (dB) and crossover (Hz) of the loop
    gain t over f; t[0] must be the low-frequency gain, above one."""
    mag = 20 * np.log10(abs(t))
    # Phase against the DC phase taken to a whole turn, so 0 deg is the
    # phase of a negative-feedback return ratio at DC
    phase = np.unwrap(np.angle(t)) * 180 / np.pi
    phase = phase - 360 * np.round(phase[0] / 360)
    if mag[0] <= 0:
        raise RawFileError(f"{where}: the loop gain is below one at "
                           f"{f[0]:g} Hz")
    down = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(down) == 0:
        raise RawFileError(f"{where}: the loop gain never falls through one")
    k = down[0]
    fc = crossing(np.log10(f), mag, k, 0.0)
    pm = 180 + np.interp(np.log10(fc), np.log10(f[k:k + 2]), phase[k:k + 2])
    under = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(under) == 0:
        raise RawFileError(f"{where}: the phase never turns through -180 deg,"
                           f" so the gain margin is not bounded by this sweep")
    j = under[0]
    f180 = crossing(np.log10(f), phase, j, -180.0)
    gm = -np.interp(np.log10(f180), np.log10(f[j:j + 2]), mag[j:j + 2])
    return float(pm), float(gm), float(fc)


def crossing(x, y, k, level):
    """The frequency where y passes level between points k and k + 1, with
    x = log10(f)."""
    share = (level - y[k]) / (y[k + 1] - y[k])
    return 10 ** (x[k] + share * (x[k + 1] - x[k]))


def settling(t, vdd, vreg, vrep, where):
    """Time from VDD at 90 % of its final value until VREG stays within
    1 % of the replica's final voltage, and VREG minus Vrep at the end."""
    t90 = t[np.argmax(vdd >= 0.9 * vdd[-1])]
    target = vrep[-1]
    outside = np.nonzero(abs(vreg - target) > 0.01 * target)[0]
    if len(outside) and outside[-1] == len(t) - 1:
        raise RawFileError(f"{where}: VREG ends at {vreg[-1]:.4f} V, not "
                           f"within 1 % of the replica's {target:.4f} V")
    last = t[outside[-1] + 1] if len(outside) else t[0]
    return max(0.0, float(last - t90)), float(vreg[-1] - vrep[-1])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = dict(sp=sp, cmrr=cmrr, noise=noise_bench, tran=tran, loop=loop,
               startup=startup, p1db=p1db, stress=stress, overload=overload)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m orcette.post {{{'|'.join(BENCHES)}}} "
              f"[FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    try:
        BENCHES[argv[1]](folder)
    except (RawFileError, ValueError, KeyError) as e:
        print(f"orcette.post {argv[1]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
