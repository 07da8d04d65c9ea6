#!/usr/bin/env python3
"""Model bench: block figures at the corner from transistor runs, then the sampled loop model."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, model, noise, noiseruns, ringnoise  # noqa: E402
from tileclk.spice import CpuLog, SimulationError, corner  # noqa: E402

HOP = (1, 3)
NOISE_POINT = 16
RING_OFFSET = 1e6
CSV_STEP = 10

# VINT of each try of the ring's noise runs, from the lock VINT
# A kick of the ring's ISF run can stop ngspice with a time step too small (tt, a -q kick at
# 5.48 ns with VINT 0.397595 V), and the same deck runs through at 0.3976 V. 50 uV moves the ring
# by 0.015% of its frequency, well inside what its noise figures can tell apart.
RING_TRIES = (0.0, 50e-6, -50e-6)


def characterised(where, cpu):
    """Block figures and the logic's codes for every point, or an error naming the point."""
    figures, extra = blocks.characterise(where, where["dir"] / "blocks", cpu, all_bands=True)
    settings = []
    for n in model.POINTS:
        setting = model.calibrate(figures, n)
        if setting is None:
            raise SimulationError(f"calibration fails at N = {n}")
        if setting.icp != extra["pump_zeros"][n]["icp"]:
            raise SimulationError(f"the pump zero at N = {n} was run at code {extra['pump_zeros'][n]['icp']}, "
                                  f"not at the point's code {setting.icp}")
        settings.append(setting)
    return figures, extra, settings


def report_blocks(figures, extra):
    print(f"vbn_v = {extra['vbn']:.4f}")
    print(f"ref_high_ns = {figures.ref_high * 1e9:.4f}")
    print(f"t_reset_ps = {figures.t_reset * 1e12:.2f}")
    print(f"pump_up_ua = {figures.pump_up * 1e6:.4f}")
    print(f"pump_dn_ua = {figures.pump_dn * 1e6:.4f}")
    print(f"pump_offset_ps = {extra['pump_offset'] * 1e12:.2f}")
    print(f"cint_pf = {figures.cint * 1e12:.3f}")
    print(f"cint_leak_na = {figures.cint_leak * 1e9:.3f}")
    print(f"thcp_limit_ua = {figures.thcp_limit * 1e6:.2f}")
    print(f"thcp_offset_ps = {figures.thcp_offset * 1e12:.2f}")
    for n, offset in zip(blocks.THCP_LEADS, extra["thcp_offsets"]):
        print(f"n{n}_thcp_offset_ps = {offset * 1e12:.2f}")
    for n in model.POINTS:
        zero = extra["pump_zeros"][n]
        print(f"n{n}_pump_offset_ps = {zero['offset'] * 1e12:.2f}")
        print(f"n{n}_pump_offset_icp = {zero['icp']}")
        print(f"n{n}_pump_offset_vint_v = {zero['vint']:.4f}")
        print(f"n{n}_pump_gain_ua = {zero['gain'] * 1e6:.4f}")
    print(f"pump_offset_cpu_s = {sum(zero['cpu'] for zero in extra['pump_zeros'].values()):.1f}")
    for n in model.POINTS:
        band, vint, iramp = extra["operating"][n]
        print(f"n{n}_thcp_gain_ua_per_ns = {figures.thcp_gain[n] * 1e-3:.3f}")
        print(f"n{n}_k_prop = {extra['k_prop'][n]:.3f}")
        print(f"n{n}_iramp_ua = {iramp * 1e6:.3f}")


def loop_figures(figures, settings):
    """Gains, bandwidth and margin at every point, and the hop."""
    kp, ki, bw, pm = [], [], [], []
    for n, setting in zip(model.POINTS, settings):
        gains = model.gains(figures, n, setting)
        bandwidth, margin = model.small_signal(figures, n, setting)
        settled = model.phase_step(figures, n, setting, 0.0, 3000)[-1]
        print(f"n{n}_band = {setting.band}")
        print(f"n{n}_vpre = {setting.vpre}")
        print(f"n{n}_icp = {setting.icp}")
        print(f"n{n}_kp = {gains[0]:.4f}")
        print(f"n{n}_ki = {gains[1]:.5f}")
        print(f"n{n}_bw_mhz = {bandwidth / 1e6:.3f}")
        print(f"n{n}_pm_deg = {margin:.2f}")
        print(f"n{n}_static_error_ps = {settled * 1e12:.2f}")
        kp.append(gains[0])
        ki.append(gains[1])
        bw.append(bandwidth)
        pm.append(margin)
    print(f"kp_min = {min(kp):.4f}")
    print(f"kp_max = {max(kp):.4f}")
    print(f"ki_min = {min(ki):.5f}")
    print(f"ki_max = {max(ki):.5f}")
    print(f"bw_min_mhz = {min(bw) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bw) / 1e6:.3f}")
    print(f"pm_min_deg = {min(pm):.2f}")

    # worst over the divider's restart phase and the preset error
    (settle, slowest), (shortest, fastest) = model.hop_sweep(figures, settings, *HOP)
    print(f"hop_settle_us = {settle * 1e6:.4f}")
    print(f"hop_settle_restart_div2 = {slowest[0]:g}")
    print(f"hop_settle_preset_codes = {slowest[1]:g}")
    print(f"hop_min_period_pct = {shortest:.3f}")
    print(f"hop_period_restart_div2 = {fastest[0]:g}")
    print(f"hop_period_preset_codes = {fastest[1]:g}")


def noise_runs(where, cpu, setting, vint, vbn, vbp):
    """The ring's noise beside the pump, V2I, THCP and bias decks, in the bench's folder."""
    folder = where["dir"] / "noise"
    ring_cpu = CpuLog()
    ring_cpu.nice = cpu.nice

    def ring_runs():
        for number, offset in enumerate(RING_TRIES):
            try:
                found = ringnoise.ring_noise(where, folder / f"ring_{number}", ring_cpu, setting.band, vint + offset,
                                             vbn)
            except SimulationError as error:
                if number == len(RING_TRIES) - 1:
                    raise
                print(f"ring noise at VINT {(vint + offset) * 1e3:.3f} mV failed, tried again: {error}",
                      file=sys.stderr)
                continue
            print(f"ring_noise_vint_offset_uv = {offset * 1e6:.0f}")
            return found

    with ThreadPoolExecutor(max_workers=1) as pool:
        ringing = pool.submit(ring_runs)
        pump = noiseruns.pump(where, folder, cpu, setting.icp, vint, vbn, vbp)
        v2i = noiseruns.v2i(where, folder, cpu, vint, vbn)
        thcp, ramp, gm = noiseruns.thcp(where, folder, cpu, blocks.THCP_LEADS[NOISE_POINT], setting.band, vint, vbn)
        bias = noiseruns.bias(where, folder, cpu, vbn)
        reference = noiseruns.refbuf(where, folder, cpu)
        ring = ringing.result()
    # the ring's runs may count into the log they are handed, or only into their result
    cpu.add(max(ring_cpu.seconds, ring.cpu))
    return ring, pump, v2i, thcp, bias, ramp, gm, reference


def noise_figures(where, cpu, figures, extra, settings):
    """Random jitter at 4 GHz: the noise decks at the corner, each through the model's transfers."""
    started = cpu.seconds
    n = NOISE_POINT
    setting = settings[model.POINTS.index(n)]
    vint = model.vint_for(figures, setting.band, n / model.TREF)
    ring, pump, v2i, thcp, bias, ramp, gm, reference = noise_runs(where, cpu, setting, vint, extra["vbn"],
                                                                    extra["vbp"])

    settled = model.phase_step(figures, n, setting, 0.0, noise.CYCLES)[-1]
    point = noise.Point(
        carrier=n / model.TREF,
        ring_slope=model.ring_slopes(figures, setting.band, vint)[1],
        pump_on=figures.t_reset + abs(settled),
        pulse=figures.ref_high - figures.t_reset,
        thcp_gain=figures.thcp_gain[n],
        ramp_slope=ramp,
        hold=blocks.capacitance(where, "chm"),
        autozero=blocks.capacitance(where, "caz"),
        autozero_gm=gm,
        autozero_interval=(figures.t_reset + figures.ref_high) / 2,
        temperature=where["temp"] + 273.15,
        reference_edge=reference,
    )
    estimate = noise.estimate(point, noise.transfers(figures, n, setting), ring, pump, v2i, thcp, bias)

    ring_l = ringnoise.phase_noise(ring, RING_OFFSET)
    ring_fom = ringnoise.figure_of_merit(ring, RING_OFFSET)
    bound = noise.fom_bound(point.temperature)
    if ring_fom < bound:
        raise noise.NoiseError(f"the ring's FoM of {ring_fom:.1f} dB beats the bound of {bound:.1f} dB, "
                               "so its noise has lost a source or a factor")

    print(f"rj_ps = {estimate.rj * 1e12:.4f}")
    shares = estimate.shares()
    for name in noise.SOURCES:
        print(f"rj_{name}_ps = {estimate.jitter(name) * 1e12:.4f}")
        print(f"rj_{name}_share_pct = {shares[name] * 100:.2f}")
    thcp_parts = sum(estimate.sources[name] for name in noise.SOURCES if name.startswith("thcp"))
    print(f"rj_thcp_ps = {(noise.integrate(estimate.frequencies, thcp_parts)) ** 0.5 * 1e12:.4f}")
    print(f"ring_l_1mhz_dbc = {ring_l:.2f}")
    print(f"ring_fom_db = {ring_fom:.2f}")
    print(f"ring_power_mw = {ring.power * 1e3:.3f}")
    # the V2I's S_y as the loop side counts it, beside what the ring's ISF run saw of it
    v2i_sy = noise.vint_referred(v2i.on(noise.grid(), "vint"), point.ring_slope, point.carrier)
    print(f"v2i_sy_white_per_hz = {float(v2i_sy.min()):.4g}")
    print(f"ring_v2i_seen_white_per_hz = {ring.checks['v2i_seen'][0]:.4g}")
    print(f"noise_ramp_v_per_ns = {ramp * 1e-9:.4f}")
    print(f"noise_pump_on_ps = {point.pump_on * 1e12:.2f}")
    print(f"noise_ref_edge_fs = {reference ** 0.5 * 1e15:.2f}")
    write_phase_noise(where["dir"] / f"phase_noise_{where['name']}.csv", estimate)
    print(f"noise_cpu_s = {cpu.seconds - started:.1f}")


def write_phase_noise(path, estimate):
    """L(f) of each source and of their sum, dBc/Hz, every CSV_STEP-th point of the grid."""
    columns = {name: estimate.phase_noise(estimate.sources[name]) for name in noise.SOURCES}
    columns["total"] = estimate.phase_noise(estimate.total)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_dbc" for name in columns])
        for j in range(0, estimate.frequencies.size, CSV_STEP):
            writer.writerow([f"{estimate.frequencies[j]:.6g}"] + [f"{columns[name][j]:.3f}" for name in columns])


def main():
    where = corner()
    cpu = CpuLog()
    figures, extra, settings = characterised(where, cpu)
    report_blocks(figures, extra)
    loop_figures(figures, settings)
    noise_figures(where, cpu, figures, extra, settings)
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
