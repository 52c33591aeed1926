import math

import numpy as np
import pytest

from domlet import jitter, kit, physics, sources

NETLIST = kit.ROOT / "build" / "netlist" / "lif_neuron.spice"
Q = physics.ELEMENTARY_CHARGE


# spike times and intervals

def test_rising_times_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.2, 0.0, 0.3, 1.2])
    assert jitter.rising_times(time, voltage, 0.6) == pytest.approx([0.5, 3 + 0.3 / 0.9])


def test_rising_times_refuse_bad_waveforms():
    with pytest.raises(jitter.JitterError, match="does not rise"):
        jitter.rising_times([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.6)
    with pytest.raises(jitter.JitterError, match="as many times as values"):
        jitter.rising_times([0.0, 1.0], [0.0], 0.6)


def spikes(count, spread, period=1e-3):
    # intervals alternating period +- spread, after two settling ones of twice the period
    spans = [2 * period, 2 * period] + [period + spread * (-1) ** index for index in range(count)]
    return np.concatenate([[0.0], np.cumsum(spans)])


def test_intervals_by_hand():
    found = jitter.intervals(spikes(100, 1e-6))
    # sample sigma of 100 values alternating +-1 us: 1 us sqrt(100/99)
    assert found.count == 100
    assert found.mean == pytest.approx(1e-3)
    assert found.cv_pct == pytest.approx(0.1 * math.sqrt(100 / 99))
    assert found.rate == pytest.approx(1000)


def test_one_interval_too_few_stops():
    with pytest.raises(jitter.JitterError, match="99 intervals after the first 2"):
        jitter.intervals(spikes(99, 1e-6))


def test_waveform_file_must_be_whole(tmp_path):
    path = tmp_path / "jitter.txt"
    with pytest.raises(jitter.JitterError, match="wrote no"):
        jitter.read_waveforms(path)
    path.write_text("time v(spike)\n0 0\n")
    with pytest.raises(jitter.JitterError, match="header"):
        jitter.read_waveforms(path)
    path.write_text("time v(spike) v(sample)\n0 0 0\n1e-6 0.1 x\n")
    with pytest.raises(jitter.JitterError, match="could not convert"):
        jitter.read_waveforms(path)
    path.write_text("time v(spike) v(sample)\n0 0 0\n1e-6 nan 0\n")
    with pytest.raises(jitter.JitterError, match="finite"):
        jitter.read_waveforms(path)


def test_samples_taken_counts_the_held_values():
    step = sources.SAMPLE_TIME
    time = np.arange(0, 1001) * step / 2
    every = np.repeat(np.arange(501.0), 2)[:1001]
    assert jitter.samples_taken(time, every) == pytest.approx(1.0, abs=0.01)
    assert jitter.samples_taken(time, np.zeros_like(time)) == 0


def test_last_spike_must_be_ngspices():
    jitter.check_last(np.array([1e-3, 2e-3]), 2e-3 + 1e-7)
    with pytest.raises(jitter.JitterError, match="not ngspice's"):
        jitter.check_last(np.array([1e-3, 2e-3]), 2e-3 + 1.1e-7)
    with pytest.raises(jitter.JitterError, match="not ngspice's"):
        jitter.check_last(np.array([1e-3, 2e-3]), 1e-3)
    with pytest.raises(jitter.JitterError, match="none"):
        jitter.check_last(np.array([]), 1e-3)


def test_samples_just_under_the_share_stop():
    jitter.check_samples(0.99)
    with pytest.raises(jitter.JitterError, match="98.9% of their samples"):
        jitter.check_samples(0.989)
    with pytest.raises(jitter.JitterError):
        jitter.check_samples(float("nan"))


# the hand figure

def test_hand_figure_of_the_plan():
    # five times 2q x 1 nA at 1 kHz with 1.15 nA net: about 0.078%
    assert jitter.hand_cv_pct(5 * 2 * Q * 1e-9, 1000, 1.15e-9) == pytest.approx(0.0778, abs=0.0005)
    with pytest.raises(jitter.JitterError, match="net current"):
        jitter.hand_cv_pct(1e-27, 1000, -1e-9)


def test_white_at_vmem_takes_the_input_through_the_gain():
    levels = {"noise_mirror_output": 1.0, "noise_mirror_input": 2.0, "noise_leak": 0.5}
    assert jitter.white_at_vmem(levels, 1.1) == pytest.approx(1.0 + 1.21 * 2.0 + 0.5)
    with pytest.raises(jitter.JitterError, match="noise_leak"):
        jitter.white_at_vmem({"noise_mirror_output": 1.0, "noise_mirror_input": 2.0}, 1.1)


# composing the run

def test_corner_of_process_and_temperature():
    assert jitter.corner_of("tt", 27.0) == "tt"
    assert jitter.corner_of("ff", 85.0) == "ff_hot"
    assert jitter.corner_of("tt", -40.0) == "tt_cold"
    with pytest.raises(jitter.JitterError, match="no corner"):
        jitter.corner_of("nokit", 27.0)


def test_flat_nodes_follow_the_netlist():
    deck = "Xnoise_inverter xdut.xspike.a 0 noise_inverter\n.ic v(xdut.vmem)=1.2"
    hierarchical = ".subckt lif_neuron vdd\nxspike vdd vss vmem vsp rn spike spike_generator\n.ends\n"
    flat = ".subckt lif_neuron vdd\nX4 xspike_a vmem vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1\n.ends\n"
    assert jitter.flat_nodes(deck, hierarchical) == deck
    assert jitter.flat_nodes(deck, flat) == deck.replace("xdut.xspike.a", "xdut.xspike_a")
    with pytest.raises(jitter.JitterError, match="no subcircuit lif_neuron"):
        jitter.flat_nodes(deck, ".subckt other a\n.ends\n")


def test_run_deck_needs_the_corners_section(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lif_neuron vdd\nxspike vdd spike_generator\n.ends\n")
    text = jitter.run_deck(header, netlist, "tt", flicker=False)
    assert ".param flicker=0" in text and f".lib {sources.LIBRARY} tt" in text
    with pytest.raises(jitter.JitterError, match="no section ss_cold"):
        jitter.run_deck(header, netlist, "ss_cold")
    with pytest.raises(jitter.JitterError, match="no "):
        jitter.run_deck(tmp_path / "absent.spice", netlist, "tt")


def test_outside_signoff_without_a_netlist_stops(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert jitter.main([]) == 1
    assert "give --netlist" in capsys.readouterr().err


# the bench on the schematic, white noise only, against the hand figure

def test_white_only_bench_against_hand_figure(tmp_path, capsys):
    assert NETLIST.is_file(), "no netlist of lif_neuron: run make cells"
    assert jitter.main(["--netlist", str(NETLIST), "--corner", "tt", "--folder", str(tmp_path),
                        "--white-only"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    bench, rate = float(printed["isi_cv_pct"]), float(printed["rate_hz"])

    levels = sources.white_levels(sources.section(sources.LIBRARY.read_text(), "tt"))
    parts = {part.name: part.currents["tt"] for part in sources.read_table()}
    gain = parts["mirror_output"] / parts["mirror_input"]
    net = parts["mirror_output"] - parts["leak"]
    hand = jitter.hand_cv_pct(jitter.white_at_vmem(levels, gain), rate, net)
    assert bench == pytest.approx(hand, rel=0.3)

    # one shot-noise source of 2q x 1 nA, as the first hand figure had it, misses
    assert abs(jitter.hand_cv_pct(2 * Q * 1e-9, rate, net) / bench - 1) > 0.3


def test_plot_of_the_corner_folders(tmp_path):
    folder = tmp_path / "runs" / "tt"
    folder.mkdir(parents=True)
    times = spikes(100, 1e-6)
    rows = ["time v(spike) v(sample)"]
    for time in times:
        rows += [f"{time - 1e-8:.9e} 0 0", f"{time + 1e-8:.9e} 1.2 0"]
    (folder / "jitter.txt").write_text("\n".join(rows) + "\n")
    series = jitter.plot(tmp_path / "runs", tmp_path / "jitter.png")
    assert list(series) == ["tt"] and len(series["tt"]) == 100
    assert (tmp_path / "jitter.png").stat().st_size > 0
    with pytest.raises(jitter.JitterError, match="no corner folder"):
        jitter.plot(tmp_path / "absent", tmp_path / "other.png")
