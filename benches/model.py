#!/usr/bin/env python3
"""Model bench: block figures at the corner from transistor runs, then the sampled loop model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tileclk import blocks, model  # noqa: E402
from tileclk.spice import CpuLog, SimulationError, corner  # noqa: E402

HOP = (1, 3)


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


def main():
    where = corner()
    cpu = CpuLog()
    figures, extra, settings = characterised(where, cpu)
    report_blocks(figures, extra)
    loop_figures(figures, settings)
    print(cpu.line())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
