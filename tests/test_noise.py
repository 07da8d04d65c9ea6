"""Tests of the random-jitter estimate: integration, transfers, referrals and the decks' readers."""

import importlib.util
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tileclk import blocks, model, noise, noiseruns
from tileclk.spice import SimulationError

BLOCKS = model.Blocks.nominal()
N = 16
CASES = Path(__file__).parent / "cases"
H = 1e-16


@pytest.fixture(scope="module")
def setting():
    return model.calibrate(BLOCKS, N)


@pytest.fixture(scope="module")
def transfers(setting):
    return noise.transfers(BLOCKS, N, setting)


def flat(frequencies, level):
    return np.full(np.shape(frequencies), level)


def test_free_running_white_fm_gives_its_known_jitter():
    f = noise.grid()
    expected = math.sqrt(H / (4 * math.pi ** 2) * (1 / noise.LOW - 1 / noise.HIGH))
    found = math.sqrt(noise.integrate(f, noise.free_running(H, 0.0, f)))
    assert found == pytest.approx(expected, rel=0.05)


def test_white_fm_through_a_proportional_loop_gives_its_known_jitter():
    # x[k+1] = (1 - Kp) x[k] + w[k], w of variance H*T/2 a cycle
    kp = 0.15
    f = noise.grid()
    closed, _ = model.closed_form(kp, 0.0, f)
    loop = noise.Transfers(f, np.abs(closed) ** 2, np.abs(1 - closed) ** 2, flat(f, 0.0), flat(f, 0.0))
    found = math.sqrt(noise.integrate(f, noise.through_ring(flat(f, H), loop)))
    assert found == pytest.approx(math.sqrt(H * noise.TREF / (2 * kp * (2 - kp))), rel=0.05)


def test_white_time_noise_at_the_detector_passes_as_kp_over_two_minus_kp(setting):
    alone = replace(setting, icp=0)
    kp, _ = model.gains(BLOCKS, N, alone)
    f = noise.grid()
    rest = model.phase_step(BLOCKS, N, alone, 0.0, noise.CYCLES)
    transfer = np.abs(noise.proportional_transfer(BLOCKS, N, alone, f, rest)) ** 2
    variance = (3e-12) ** 2
    found = noise.integrate(f, transfer * noise.per_cycle(variance))
    assert found == pytest.approx(kp / (2 - kp) * variance, rel=0.05)


def test_transfers_follow_the_closed_form(setting, transfers):
    kp, ki = model.gains(BLOCKS, N, setting)
    f = transfers.frequencies
    z = np.exp(2j * np.pi * f * model.TREF)
    closed, open_loop = model.closed_form(kp, ki, f)
    proportional = np.abs(kp / (z - 1) / (1 + open_loop)) ** 2
    # Ki holds the pump's charge per second of error near its zero, so a charge on CINT is Ki over that
    integral = np.abs(ki * z / (z - 1) ** 2 / (1 + open_loop)) ** 2 / (setting.icp * BLOCKS.pump_gain[N]) ** 2
    for found, expected in ((transfers.reference, np.abs(closed) ** 2), (transfers.ring, np.abs(1 - closed) ** 2),
                            (transfers.proportional, proportional), (transfers.integral, integral)):
        assert np.allclose(found, expected, rtol=0.01)


def test_reference_passes_in_band_and_the_ring_above_it(transfers):
    assert transfers.reference[0] == pytest.approx(1.0, rel=1e-3)
    assert transfers.ring[0] < 1e-4
    assert transfers.ring[-1] > 0.5


def test_a_kick_that_moves_the_run_early_or_never_settles_is_refused():
    rest = np.zeros(200)
    early = rest.copy()
    early[3] = 1e-12
    with pytest.raises(noise.NoiseError):
        noise.impulse_response(early, rest, 1.0)
    drifting = rest.copy()
    drifting[noise.KICK:] = 1e-12
    with pytest.raises(noise.NoiseError):
        noise.impulse_response(drifting, rest, 1.0)


def test_ktc_of_two_holds_through_the_ramp():
    # kT/C of 20 fF at 300 K is 0.455 mV, the difference of two 0.643 mV, at 0.14 mV/ps 4.59 ps
    assert math.sqrt(noise.hold_time(20e-15, 0.14e9, 300.0)) == pytest.approx(4.594e-12, rel=0.01)
    # 30 fF holds 0.371 mV; 128 uS of load over 38 uA/ns of OTA gain makes that 1.25 ps
    assert math.sqrt(noise.autozero_time(30e-15, 128e-6, 38e3, 300.0)) == pytest.approx(1.252e-12, rel=0.01)


def test_a_per_cycle_variance_integrates_back_to_itself():
    f = noise.grid()
    assert noise.integrate(f, flat(f, noise.per_cycle(4e-24))) == pytest.approx(4e-24, rel=0.001)


def test_gating_takes_the_duty_for_white_and_its_square_for_slow_noise():
    assert noise.gated(2.0, 0.0, 0.01) == pytest.approx(0.02)
    assert noise.gated(0.0, 2.0, 0.01) == pytest.approx(2e-4)
    assert noise.gated(0.0, 2.0, 0.5, cancel=0.25) == pytest.approx(0.125)
    with pytest.raises(noise.NoiseError):
        noise.gated(1.0, 0.0, 0.0)
    f = np.array([1e4, 125e6])
    cancel = noise.double_sampled(f, 1e-9)
    assert cancel[0] < 1e-8
    assert cancel[1] == pytest.approx(4 * math.sin(math.pi * 0.125) ** 2)


def test_fom_bound():
    # 7.33 kT/P at 25 C
    assert noise.fom_bound(298.15) == pytest.approx(-165.2, abs=0.1)
    assert noise.fom_bound(373.15) == pytest.approx(noise.fom_bound(298.15) + 10 * math.log10(373.15 / 298.15))


def stand_ins(f, ring_white=H):
    spectrum = noiseruns.Spectrum
    quiet = flat(f, 1e-40)
    ring = SimpleNamespace(white=ring_white, flicker=0.0, frequency=4e9, power=3e-3, cpu=1.0)
    pump = spectrum(f, {"on": quiet, "off": quiet, "vbn_gain": quiet})
    v2i = spectrum(f, {"vint": quiet, "vbn_gain": quiet})
    thcp = spectrum(f, {"ota": quiet, "vbn_gain": quiet})
    bias = spectrum(f, {"vbn": quiet})
    return ring, pump, v2i, thcp, bias


POINT = noise.Point(carrier=4e9, ring_slope=6e9, pump_on=35e-12, pulse=1.97e-9, thcp_gain=3.8e4, ramp_slope=0.12e9,
                    hold=20e-15, autozero=30e-15, autozero_gm=128e-6, autozero_interval=1e-9, temperature=298.15,
                    reference_edge=(20e-15) ** 2)


def test_estimate_sums_its_sources(transfers):
    f = transfers.frequencies
    found = noise.estimate(POINT, transfers, *stand_ins(f))
    ring_alone = math.sqrt(noise.integrate(f, transfers.ring * noise.free_running(H, 0.0, f)))
    assert found.jitter("ring") == pytest.approx(ring_alone, rel=1e-9)
    parts = [found.jitter(name) ** 2 for name in noise.SOURCES]
    assert found.rj == pytest.approx(math.sqrt(sum(parts)), rel=1e-9)
    shares = found.shares()
    assert sum(shares.values()) == pytest.approx(1.0)
    # the holds alone: Kp/(2 - Kp) of their per-cycle time variance, within the integral path's lift
    kp = model.gains(BLOCKS, N, model.calibrate(BLOCKS, N))[0]
    holds = noise.hold_time(POINT.hold, POINT.ramp_slope, POINT.temperature)
    assert found.jitter("thcp_holds") ** 2 == pytest.approx(kp / (2 - kp) * holds, rel=0.15)


def test_estimate_refuses_garbled_inputs(transfers):
    f = transfers.frequencies
    ring, pump, v2i, thcp, bias = stand_ins(f)
    with pytest.raises(noise.NoiseError):
        noise.estimate(POINT, transfers, replace_ring(ring, white=float("nan")), pump, v2i, thcp, bias)
    with pytest.raises(noise.NoiseError):
        noise.estimate(replace(POINT, ramp_slope=0.0), transfers, ring, pump, v2i, thcp, bias)
    with pytest.raises(KeyError):
        noise.estimate(POINT, transfers, ring, noiseruns.Spectrum(f, {"on": flat(f, 1e-30)}), v2i, thcp, bias)
    sources = {name: flat(f, 1e-30) for name in noise.SOURCES if name != "bias"}
    with pytest.raises(noise.NoiseError):
        noise.Estimate(f, sources, 4e9)
    sources["bias"] = flat(f, float("nan"))
    with pytest.raises(noise.NoiseError):
        noise.Estimate(f, sources, 4e9)


def replace_ring(ring, **changes):
    return SimpleNamespace(**{**vars(ring), **changes})


def test_integration_refuses_garbled_spectra():
    f = noise.grid()
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, flat(f, -1.0))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f[::-1], flat(f, 1.0))
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, flat(f[:-1], 1.0))


def test_spectrum_reader_squares_densities_and_refuses_garbled_files(tmp_path):
    found = noiseruns.spectrum(CASES / "noise_spectrum.txt", ("output", "input"))
    assert found.frequencies[0] == pytest.approx(1e3)
    assert found.values["output"][0] == pytest.approx(4e-24)
    assert found.on(np.array([1e6]), "output")[0] == pytest.approx(1e-24, rel=1e-6)
    with pytest.raises(SimulationError):
        noiseruns.spectrum(CASES / "noise_spectrum_garbled.txt", ("output", "input"))
    with pytest.raises(SimulationError):
        noiseruns.spectrum(tmp_path / "missing.txt", ("output", "input"))
    with pytest.raises(SimulationError):
        noiseruns.spectrum(CASES / "noise_spectrum.txt", ("output",))


def test_printed_values_must_all_be_there():
    text = "v(vbn) = 3.2e-01\n@n.x[gm] = 4.2e-05\n"
    assert noiseruns.printed(text, ["v(vbn)", "@n.x[gm]"]) == {"v(vbn)": 0.32, "@n.x[gm]": 4.2e-05}
    with pytest.raises(SimulationError):
        noiseruns.printed(text, ["v(vbp)"])


def test_ramp_slope_before_the_ref_edge():
    t = np.linspace(0, 1e-9, 1001)
    ramp = 0.12e9 * t
    ref = np.where(t > 0.5e-9, 0.7, 0.0)
    assert noiseruns.ramp_slope(t, ramp, ref, 0.7) == pytest.approx(0.12e9, rel=1e-6)
    with pytest.raises(SimulationError):
        noiseruns.ramp_slope(t, -ramp, ref, 0.7)
    twice = np.where((t > 0.3e-9) & (t < 0.4e-9) | (t > 0.5e-9), 0.7, 0.0)
    with pytest.raises(SimulationError):
        noiseruns.ramp_slope(t, ramp, twice, 0.7)


WHERE = {"name": "tt", "vdd": 0.7, "header": "header.spice", "netlist": str(CASES / "noise_caps.sp"),
         "params": {"res_scale": 1.0, "cap_scale": 1.2, "wire_scale": 1.0}}


def test_noise_decks_take_their_capacitors_from_the_netlist():
    assert blocks.capacitance(WHERE, "chm") == pytest.approx(24e-15)
    assert blocks.capacitance(WHERE, "caz") == pytest.approx(36e-15)
    # the switched capacitor's mean conductance: 1/(192 fF * 250 MHz)
    assert "rsc xbias.src 0 20833.3" in noiseruns.bias_deck(WHERE)
    with pytest.raises(SimulationError):
        blocks.capacitance(WHERE, "cint")


def test_thcp_deck_starts_in_the_pulse():
    deck = noiseruns.thcp_deck(WHERE, 0.5e-9, 0, 0.4, 0.32)
    for source in ("vrefin refin_src", "vdive dive_src", "vdiv div_src", "vrst rst_src"):
        line = next(text for text in deck.splitlines() if text.startswith(source))
        assert line.split("pwl(")[1].split()[:2] == ["0.00000e+00", "0.7"]
    # REF falls once to end the pulse, then rises once for the slope
    ref = next(text for text in deck.splitlines() if text.startswith("vrefin"))
    levels = [float(value) for value in ref.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [0.7, 0.7, 0.0, 0.0, 0.7]


def test_phase_noise_table_reader_refuses_garbled_tables():
    spec = importlib.util.spec_from_file_location("plot_noise", CASES.parent.parent / "tools" / "plot_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    frequencies, columns = plot.read(CASES / "phase_noise.csv")
    assert frequencies == [1e4, 1.25871e4] and columns["total"] == [-108.9, -108.1]
    with pytest.raises(SystemExit):
        plot.read(CASES / "phase_noise_garbled.csv")
    with pytest.raises(SystemExit):
        plot.read(CASES / "phase_noise_no_total.csv")


def test_edge_variance_is_noise_over_slew():
    t = np.linspace(0, 100e-12, 1001)
    wave = np.clip((t - 40e-12) * 35e9, 0, 0.7)
    assert math.sqrt(noiseruns.edge_variance((0.7e-3) ** 2, t, wave, 0.35)) == pytest.approx(20e-15, rel=1e-3)
    with pytest.raises(SimulationError):
        noiseruns.edge_variance(0.0, t, wave, 0.35)
    with pytest.raises(SimulationError):
        noiseruns.edge_variance(1e-6, t, 0.7 - wave, 0.35)


def test_reference_edge_passes_through_the_closed_loop(transfers):
    f = transfers.frequencies
    found = noise.estimate(POINT, transfers, *stand_ins(f))
    expected = noise.integrate(f, transfers.reference * noise.per_cycle(POINT.reference_edge))
    assert found.jitter("refbuf") ** 2 == pytest.approx(expected, rel=1e-9)
    # in band the closed loop passes the reference whole, so the share lies between the band's and all of it
    assert 0.01 * POINT.reference_edge < found.jitter("refbuf") ** 2 < POINT.reference_edge
