"""Impulse sensitivity and phase-noise arithmetic"""

import math

import numpy as np
import pytest

from snorel import isf

F0 = 2.4e9
PERIOD = 1 / F0
STEPS = 200
KICKS = 24
SPACING = 10
Q_MAX = 1.5e-12
CHARGE = 2e-3 * Q_MAX


def ideal_runs(sensitivity=lambda theta: -np.sin(theta), stride=7):
    """An ideal tank wave and its kicked twin, each kick moving the phase by sensitivity(theta) dq / q_max."""
    t = np.arange(0, (KICKS * SPACING + 12) * PERIOD, PERIOD / STEPS)
    kicks = np.array([(2 + k * SPACING + ((k * stride) % KICKS + 0.5) / KICKS) * PERIOD for k in range(KICKS)])
    theta = np.mod(2 * math.pi * F0 * kicks, 2 * math.pi)
    steps = sensitivity(theta) * CHARGE / Q_MAX
    offset = np.zeros_like(t)
    for kick, step in zip(kicks, steps):
        offset[t >= kick] += step
    return t, np.cos(2 * math.pi * F0 * t), np.cos(2 * math.pi * F0 * t + offset), kicks, theta


def measured_isf(reference, kicked, t, kicks):
    theta = isf.phase_at(t, reference, kicks)
    times, lead = isf.phase_difference(t, reference, t, kicked)
    steps = isf.phase_steps(times, lead, kicks, 3 * PERIOD)
    return theta, isf.isf_samples(steps, CHARGE, Q_MAX)


def test_sinusoid_isf_is_minus_sine():
    print("ideal sinusoid: ISF of a charge kick")
    t, reference, kicked, kicks, theta_true = ideal_runs()
    theta, gamma = measured_isf(reference, kicked, t, kicks)
    assert np.allclose(np.cos(theta), np.cos(theta_true), atol=1e-3)
    assert np.allclose(gamma, -np.sin(theta), atol=2e-3)
    coefficients = isf.fit_isf(theta, gamma)
    assert isf.isf_rms(coefficients) == pytest.approx(1 / math.sqrt(2), rel=3e-3)
    assert coefficients[2] == pytest.approx(-1.0, abs=3e-3)
    assert abs(coefficients[1]) < 3e-3


def test_swapped_sign_and_shifted_phase_are_seen():
    print("ideal sinusoid: swapped sign and a quarter-cycle shift")
    t, reference, kicked, kicks, _ = ideal_runs(lambda theta: np.sin(theta))
    theta, gamma = measured_isf(reference, kicked, t, kicks)
    assert isf.fit_isf(theta, gamma)[2] == pytest.approx(1.0, abs=3e-3)
    t, reference, kicked, kicks, _ = ideal_runs(lambda theta: np.cos(theta))
    theta, gamma = measured_isf(reference, kicked, t, kicks)
    coefficients = isf.fit_isf(theta, gamma)
    assert coefficients[1] == pytest.approx(1.0, abs=3e-3)
    assert abs(coefficients[2]) < 3e-3


def test_doubled_sensitivity_doubles_isf():
    print("ideal sinusoid: twice the phase step")
    t, reference, kicked, kicks, _ = ideal_runs(lambda theta: -2 * np.sin(theta))
    theta, gamma = measured_isf(reference, kicked, t, kicks)
    assert isf.isf_rms(isf.fit_isf(theta, gamma)) == pytest.approx(math.sqrt(2), rel=3e-3)


def test_white_noise_into_ideal_tank():
    print("ideal tank: white current noise gives the known L(df)")
    points = 16
    theta = 2 * math.pi * np.arange(points) / points
    gamma = -np.sin(theta)
    density = 4e-24
    offsets = np.array([1e5, 1e6, 1e7])
    ratio = isf.phase_noise(gamma, np.full(points, density), np.zeros(points), Q_MAX, offsets)
    expected = 10 * np.log10(0.5 * density / (2 * Q_MAX ** 2 * (2 * math.pi * offsets) ** 2))
    assert np.allclose(isf.dbc(ratio), expected, atol=0.01)
    doubled = isf.phase_noise(gamma, np.full(points, 2 * density), np.zeros(points), Q_MAX, offsets)
    assert np.allclose(isf.dbc(doubled) - isf.dbc(ratio), 10 * math.log10(2), atol=0.01)


def test_flicker_needs_the_isf_mean():
    print("flicker: converted by the ISF's mean only")
    points = 16
    theta = 2 * math.pi * np.arange(points) / points
    flicker = np.full(points, 1e-22)
    none = isf.phase_noise(-np.sin(theta), np.zeros(points), flicker, Q_MAX, [1e5, 1e6])
    assert np.all(none < 1e-30)
    shifted = -np.sin(theta) + 0.1
    ratio = isf.phase_noise(shifted, np.zeros(points), flicker, Q_MAX, [1e5, 1e6])
    expected = 0.01 * 1e-22 * np.array([10.0, 1.0]) / (2 * Q_MAX ** 2 * (2 * math.pi * np.array([1e5, 1e6])) ** 2)
    assert np.allclose(ratio, expected, rtol=1e-6)
    assert isf.dbc(ratio[0]) - isf.dbc(ratio[1]) == pytest.approx(30.0, abs=0.01)


def test_modulated_noise_follows_the_product():
    print("cyclostationary noise: a source on only where the ISF is small")
    points = 16
    theta = 2 * math.pi * np.arange(points) / points
    gamma = -np.sin(theta)
    near_peak = np.where(np.abs(np.sin(theta)) < 0.5, 1e-23, 0.0)
    near_crossing = np.where(np.abs(np.sin(theta)) >= 0.5, 1e-23, 0.0)
    quiet = isf.phase_noise(gamma, near_peak, np.zeros(points), Q_MAX, [1e6])
    loud = isf.phase_noise(gamma, near_crossing, np.zeros(points), Q_MAX, [1e6])
    assert loud[0] > 5 * quiet[0]


def test_figure_of_merit():
    print("figure of merit of a known oscillator")
    assert isf.figure_of_merit(-120.0, 2.4e9, 4.5e-3) == pytest.approx(-120 - 67.604 + 6.532, abs=1e-3)


def test_bad_input_raises():
    print("missing and garbled input")
    t, reference, kicked, kicks, _ = ideal_runs()
    with pytest.raises(ValueError):
        isf.phase_difference(t, reference, t[:-1], kicked)
    with pytest.raises(ValueError):
        isf.phase_at(t, reference, [t[-1] + PERIOD])
    with pytest.raises(ValueError):
        isf.isf_samples([0.001], 0.05 * Q_MAX, Q_MAX)
    with pytest.raises(ValueError):
        isf.fit_isf([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(ValueError):
        isf.phase_noise(np.zeros(16), np.full(16, np.nan), np.zeros(16), Q_MAX, [1e6])
    with pytest.raises(ValueError):
        isf.phase_noise(np.zeros(16), np.full(16, -1e-24), np.zeros(16), Q_MAX, [1e6])
    with pytest.raises(ValueError):
        isf.phase_noise(np.zeros(16), np.zeros(8), np.zeros(16), Q_MAX, [1e6])
    with pytest.raises(ValueError):
        isf.dbc(0.0)
    with pytest.raises(ValueError):
        isf.figure_of_merit(-120.0, 2.4e9, 0.0)
    with pytest.raises(ValueError):
        isf.zero_crossings(t, np.full(t.size, 0.3))


# Bench side: noise parsing, source groups and frozen-state holds

def bench_module():
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    sys.path.insert(0, str(root / "bench"))
    import oscillator_noise
    return oscillator_noise


def test_sources_grouped_by_instance():
    print("noise sources: groups by instance path")
    bench = bench_module()
    assert bench.group_of(bench.instance_path("xvco.xcore.xmp.msky130_fd_pr__nfet_01v8")) == "pair"
    assert bench.group_of("xvco.xbank.xm12") == "bank"
    assert bench.group_of("xvco.xbank.xu3.xm") == "bank"
    assert bench.group_of("xvco.xl.rp") == "coil"
    assert bench.group_of("xdet.xm1") == "loads"
    assert bench.group_of("xlf.xr1") is None
    assert bench.group_of("xload_icp") is None


def test_noise_densities_referred_to_the_tank():
    print("noise plot: densities referred through the tank's transimpedance")
    bench = bench_module()
    gain = np.array([50.0, 200.0])
    data = {"frequency": np.array([1e5, 1e6]), "onoise_spectrum": 1e-9 * gain, "inoise_spectrum": np.array([1e-9, 1e-9]),
            "onoise.m.xvco.xcore.xmp.msky130_fd_pr__nfet_01v8": 2e-10 * gain,
            "onoise.m.xvco.xcore.xmp.msky130_fd_pr__nfet_01v8.1overf": 1e-10 * gain,
            "onoise_r.xvco.xl.rp": 3e-12 * gain, "onoise_r.xvco.xl.rp_thermal": 3e-12 * gain}
    totals, flickers = bench.device_densities(data)
    assert np.allclose(totals["xvco.xcore.xmp.msky130_fd_pr__nfet_01v8"], 4e-20)
    assert np.allclose(flickers["xvco.xcore.xmp.msky130_fd_pr__nfet_01v8"], 1e-20)
    assert np.allclose(totals["xvco.xl.rp"], 9e-24)
    with pytest.raises(bench.SimulationError):
        bench.device_densities({"onoise_spectrum": gain})
    data["onoise_r.xvco.xl.rp"] = np.array([np.nan, 1.0])
    with pytest.raises(bench.SimulationError):
        bench.device_densities(data)


def test_held_nodes_skip_voltage_branches():
    print("frozen state: nodes held, except those a source or the coil fixes")
    bench = bench_module()
    state = {"time": 0, "v(tp)": 0, "v(vdd)": 0, "v(b0_drive)": 0, "v(b0)": 0, "v(xvco.xl.np)": 0,
             "v(xvco.xl.sp)": 0, "v(xvco.xcore.xmp.msky130#dbody)": 0, "i(vdd)": 0}
    deck = "Vdd vdd 0 1.8\nVB0 b0_drive 0 pwl(0 0 1 0)\n"
    held = [name for name, _ in bench.held_nodes(state, deck)]
    assert held == ["tp", "b0", "xvco.xl.sp"]


def test_ideal_tank_kicks_in_ngspice(tmp_path):
    print("ideal LC tank in ngspice: a kick at each phase gives -sin(theta)")
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    inductance, capacitance = 3e-9, 1 / ((2 * math.pi * F0) ** 2 * 3e-9)
    amplitude = 1.0
    q_max = capacitance * amplitude
    bench = bench_module()
    kicks = np.array([(2 + k * 4 + ((k * 5) % 16 + 0.5) / 16) * PERIOD for k in range(16)])
    charge = 2e-3 * q_max
    stop = kicks[-1] + 4 * PERIOD
    step = PERIOD / STEPS
    runs = {}
    for name, current in (("reference", 0.0), ("kicked", charge / bench.KICK_HALF)):
        points = " ".join(f"{t - bench.KICK_HALF:.6e} 0 {t:.6e} {current:.6g} {t + bench.KICK_HALF:.6e} 0" for t in kicks)
        deck = (f"Ideal tank kicks\nL1 tp 0 {inductance:g} ic={amplitude * math.sqrt(capacitance / inductance):.9g}\n"
                f"C1 tp 0 {capacitance:.9g} ic=0\nIkick 0 tp pwl(0 0 {points} 1 0)\n"
                f".options method=trap\n.control\nset num_threads=1\n"
                f"tran {step:.5g} {stop:.6g} 0 {step:.5g} uic\nwrite {name}.raw v(tp)\n.endc\n.end\n")
        (tmp_path / f"{name}.spice").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        from snorel.waveform import read_raw
        data = read_raw(tmp_path / f"{name}.raw")
        runs[name] = (data["time"], data["v(tp)"])
    t_ref, v_ref = runs["reference"]
    t_run, v_run = runs["kicked"]
    theta = isf.phase_at(t_ref, v_ref, kicks)
    times, lead = isf.phase_difference(t_ref, v_ref, t_run, v_run)
    gamma = isf.isf_samples(isf.phase_steps(times, lead, kicks, 2 * PERIOD), charge, q_max)
    assert np.allclose(gamma, -np.sin(theta), atol=0.03)


# Bias nodes: sensitivity, baseband phase noise, groups and the frequency sum

def test_frequency_sensitivity_keeps_its_sign():
    print("bias node: 100 kHz down for 5 mV up is -20 MHz/V, in either order")
    assert isf.frequency_sensitivity(2.4e9, 2.4e9 - 1e5, 1.0, 1.005) == pytest.approx(-20e6, rel=1e-6)
    assert isf.frequency_sensitivity(2.4e9 - 1e5, 2.4e9, 1.005, 1.0) == pytest.approx(-20e6, rel=1e-6)
    assert isf.frequency_sensitivity(2.4e9, 2.4e9 + 3e5, 0.5, 0.51) == pytest.approx(30e6, rel=1e-6)


def test_frequency_sensitivity_refuses_bad_runs():
    print("bias node: a node that did not move, or a garbled figure, fails")
    with pytest.raises(ValueError):
        isf.frequency_sensitivity(2.4e9, 2.41e9, 1.0, 1.0)
    with pytest.raises(ValueError):
        isf.frequency_sensitivity(2.4e9, float("nan"), 1.0, 1.01)
    with pytest.raises(ValueError):
        isf.frequency_sensitivity(0.0, 2.4e9, 1.0, 1.01)
    with pytest.raises(ValueError):
        isf.frequency_sensitivity(2.4e9, 2.4e9, None, 1.01)


def test_baseband_noise_gives_known_phase_noise():
    print("bias node: 100 nV/rtHz at 50 MHz/V gives -109.03 dBc/Hz at 1 MHz, 20 dB a decade")
    offsets = np.array([1e5, 1e6, 1e7])
    density = np.full(3, (50e6 * 100e-9) ** 2)
    ratio = isf.baseband_phase_noise(density, offsets)
    assert isf.dbc(ratio[1]) == pytest.approx(10 * math.log10(25 / 2e12), abs=1e-6)
    assert isf.dbc(ratio[1]) == pytest.approx(-109.03, abs=0.01)
    assert np.allclose(np.diff(isf.dbc(ratio)), -20.0)


def test_baseband_noise_refuses_garbled_input():
    print("bias node: mismatched, negative or missing densities fail")
    with pytest.raises(ValueError):
        isf.baseband_phase_noise([1.0, 2.0], [1e6])
    with pytest.raises(ValueError):
        isf.baseband_phase_noise([-1.0], [1e6])
    with pytest.raises(ValueError):
        isf.baseband_phase_noise([1.0], [0.0])
    with pytest.raises(ValueError):
        isf.baseband_phase_noise([], [])
    with pytest.raises(ValueError):
        isf.baseband_phase_noise([float("nan")], [1e6])


def test_bias_node_groups_by_instance():
    print("bias nodes: each device's group, whole instance names only")
    bench = bench_module()
    assert bench.node_group_of("xbias.xvr1.rbody") == "vvb"
    assert bench.node_group_of(bench.instance_path("xbias.xvm.msky130_fd_pr__nfet_01v8")) == "vvb"
    assert bench.node_group_of("xvco.xvar.xla.rbody") == "tap"
    assert bench.node_group_of("xvco.xvar.xrlp.rbody") == "gate_low"
    assert bench.node_group_of("xvco.xvar.xrmn.rbody") == "gate_mid"
    assert bench.node_group_of("xvco.xvar.xrhp.rbody") == "gate_high"
    assert bench.node_group_of("xbias.xu07.rbody") == "vb"
    assert bench.node_group_of("xvco.xcore.xrn.rbody") == "vb"
    assert bench.node_group_of(bench.instance_path("xvco.xdac.xmd.msky130_fd_pr__nfet_01v8")) == "tail_ref"
    assert bench.node_group_of(bench.instance_path("xbias.xm3.msky130_fd_pr__pfet_01v8")) == "ptat"
    assert bench.node_group_of("xbias.xrf.rbody") == "ptat"
    assert bench.node_group_of(bench.instance_path("xbias.xcf.msky130_fd_pr__pfet_01v8")) is None
    assert bench.node_group_of("xvco.xcore.xmp") is None
    assert bench.node_group_of("xvco.xdac.xmt1") is None
    assert bench.node_group_of("xbias.xvmx") is None
    assert bench.node_group_of("xbias.xm31") is None


def test_node_densities_sum_each_group():
    print("bias nodes: output densities summed by group, parts not counted twice")
    bench = bench_module()
    data = {"frequency": np.array([1e5, 1e6]), "onoise_spectrum": np.array([5.0, 3.0]),
            "onoise_r.xbias.xvr1.rbody": np.array([3.0, 2.0]), "onoise_r.xbias.xvr2.rbody": np.array([4.0, 1.0]),
            "onoise_r.xbias.xvr2.rbody_thermal": np.array([4.0, 1.0]),
            "onoise.m.xvco.xdac.xmd.msky130_fd_pr__nfet_01v8": np.array([1.0, 2.0]),
            "onoise.m.xvco.xdac.xmd.msky130_fd_pr__nfet_01v8.1overf": np.array([1.0, 1.0]),
            "onoise.m.xvco.xcore.xmp.msky130_fd_pr__nfet_01v8": np.array([0.5, 0.5])}
    groups, total = bench.node_densities(data)
    assert set(groups) == {"vvb", "tail_ref"}
    assert np.allclose(groups["vvb"], [25.0, 5.0])
    assert np.allclose(groups["tail_ref"], [1.0, 4.0])
    assert np.allclose(total, [25.0, 9.0])
    with pytest.raises(bench.SimulationError):
        bench.node_densities({"onoise_r.xbias.xvr1.rbody": np.array([1.0])})
    data["onoise_r.xbias.xvr1.rbody"] = np.array([np.nan, 1.0])
    with pytest.raises(bench.SimulationError):
        bench.node_densities(data)


def run_ngspice(tmp_path, name, deck):
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / f"{name}.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    from snorel.waveform import read_raw
    return read_raw(tmp_path / f"{name}.raw")


def test_frequency_chain_sums_each_net(tmp_path):
    print("frequency sum in ngspice: 10 x 0.1 V + 5 x 0.2 V - 4 x 0.25 V reads 1")
    bench = bench_module()
    lines = bench.frequency_lines([("a", 10.0), ("b", 5.0), ("c", -4.0)])
    deck = ("Frequency chain\nVa a 0 0.1\nVb b 0 0.2\nVc c 0 0.25\n" + "\n".join(lines)
            + "\n.control\nop\nwrite chain.raw v(fsense)\n.endc\n.end\n")
    data = run_ngspice(tmp_path, "chain", deck)
    assert float(data["v(fsense)"][0]) == pytest.approx(1.0, abs=1e-9)


def test_frequency_chain_keeps_correlation(tmp_path):
    print("frequency sum in ngspice: one resistor on two nets adds in amplitude, two resistors in power")
    bench = bench_module()
    boltzmann = 4 * 1.380649e-23 * 300.15 * 1e4
    lines = bench.frequency_lines([("a", 3.0), ("b", 1.0)])
    common = ("Correlated\nR1 a 0 10k\nEab b 0 a 0 1\nVin nin 0 dc 0 ac 1\nRin nin 0 1k\n" + "\n".join(lines)
              + "\n.control\nnoise v(fsense) vin lin 1 1e6 1e6 1\nsetplot noise1\nwrite common.raw\n.endc\n.end\n")
    data = run_ngspice(tmp_path, "common", common)
    assert float(data["onoise_spectrum"][0]) ** 2 == pytest.approx(16 * boltzmann, rel=1e-3)
    apart = ("Uncorrelated\nR1 a 0 10k\nR2 b 0 10k\nVin nin 0 dc 0 ac 1\nRin nin 0 1k\n" + "\n".join(lines)
             + "\n.control\nnoise v(fsense) vin lin 1 1e6 1e6 1\nsetplot noise1\nwrite apart.raw\n.endc\n.end\n")
    data = run_ngspice(tmp_path, "apart", apart)
    assert float(data["onoise_spectrum"][0]) ** 2 == pytest.approx(10 * boltzmann, rel=1e-3)


def project_cells():
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    bench = bench_module()
    mb = bench.mb
    files = [root / "spice" / f"{name}.spice" for name in ("vco_core", "varactor", "cap_bank", "tail_dac", "bias")]
    return mb.library(*files, mb.VCO, mb.COIL, mb.DIVIDER, mb.TOP)


def test_sensed_nodes_of_the_netlist():
    print("sensed nodes: the gates of the pair and each varactor section, and the tail reference")
    bench = bench_module()
    cells = project_cells()
    sensed = bench.sensed_nets(cells, bench.kit_devices(cells), bench.kit_devices(cells, "res"))
    assert list(sensed) == ["pair", "tail", "varactor_low", "varactor_mid", "varactor_high"]
    assert sensed["pair"] == (["xvco.xcore.gp", "xvco.xcore.gn"], ["vb"], [])
    assert sensed["tail"] == (["idac"], ["idac"], [])
    low = ["xvco.xvar.glp", "xvco.xvar.gln"]
    assert sensed["varactor_low"] == (low, low, ["xvco.xvar.tap", "xvco.xvar.tap"])
    assert sensed["varactor_high"][0] == ["xvco.xvar.ghp", "xvco.xvar.ghn"]
    assert sensed["varactor_mid"][2] == sensed["varactor_high"][2] == ["xvco.xvar.vf", "xvco.xvar.vf"]
    assert bench.bias_nets(cells) == ["vb", "vvb", "xvco.xvar.tap"]


def test_sensed_node_missing_from_the_netlist_fails():
    print("sensed nodes: a section that the netlist lacks fails")
    bench = bench_module()
    cells = project_cells()
    devices = bench.kit_devices(cells)
    devices.pop("xvco.xvar.xmhn")
    with pytest.raises(bench.SimulationError):
        bench.sensed_nets(cells, devices, bench.kit_devices(cells, "res"))


def test_feed_net_needs_one_resistor_on_an_inner_gate():
    print("sensed nodes: a gate's feed is the far end of its one resistor")
    bench = bench_module()
    resistors = {"xvco.xvar.xra": ("r", ["xvco.xvar.g1", "xvco.xvar.vf", "0"]),
                 "xvco.xvar.xrb": ("r", ["xvco.xvar.g2", "xvco.xvar.vf", "0"]),
                 "xvco.xvar.xrc": ("r", ["xvco.xvar.vf", "xvco.xvar.g2", "0"])}
    assert bench.feed_net(resistors, "xvco.xvar.g1") == "xvco.xvar.vf"
    assert bench.feed_net(resistors, "xvco.xvar.g2") is None
    assert bench.feed_net(resistors, "xvco.xvar.g3") is None
    assert bench.feed_net({"xr": ("r", ["idac", "x", "0"])}, "idac") is None


def test_oscillator_noise_of_several_sources():
    print("noise record: L of a list of sources is their sum")
    bench = bench_module()
    noise = bench.OscillatorNoise(band=7, code=123, vtune=0.85, f0=2.4e9, amplitude_v=0.5, q_max=1.5e-12,
                                  power_w=5e-3, isf_theta=[], isf_gamma=[], isf_coefficients=[],
                                  offsets_hz=[1e5, 1e6, 1e7],
                                  sources={"pair": [1e-10, 1e-12, 1e-14], "vvb": [3e-10, 3e-12, 3e-14]})
    assert noise.l_dbc(source="pair") == pytest.approx(-120.0)
    assert noise.l_dbc(source=["pair", "vvb"]) == pytest.approx(10 * math.log10(4e-12))
    assert noise.l_dbc() == pytest.approx(noise.l_dbc(source=["vvb", "pair"]))
    assert noise.sphi(source="vvb")(np.array([1e6]))[0] == pytest.approx(6e-12)
    with pytest.raises(KeyError):
        noise.l_dbc(source="tap")
