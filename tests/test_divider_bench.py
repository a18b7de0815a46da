"""Divider bench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from snorel.measure import count_errors
from snorel.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "bench" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

VDD = 1.8
FREQUENCY = 2.46e9
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 50

# Place tank zero crossings between samples, and each CLKDIV fall 0.3 periods after one
TANK_PHASE = 0.37 * STEP
FALL_AFTER = 0.3 * PERIOD

LEAD_CYCLES = 5
HIGH_CYCLES = 6
TAIL_CYCLES = 4
CLOCK_EDGE = 20e-12
BIT_EDGE = 50e-12
DELAY = 0.5e-9

# Four settling words, then steps between unequal words
WORDS = [8, 8, 8, 8, 7, 8, 4, 11, 9, 6]
COUNTS = [23, 24, 20, 27, 25, 22]
TOGGLES = 19


def lengths_of(words):
    """Oscillator cycles of each divided cycle, 16 + the next word, and one spare cycle."""
    return [16 + word for word in words[1:]] + [24]


def ramp(time, changes, start, width):
    """Piecewise-linear signal from start through (time, level) changes, each ramped over width."""
    points = [(time[0], start)]
    level = start
    for moment, new in changes:
        points += [(moment - width / 2, level), (moment + width / 2, new)]
        level = new
    points.append((time[-1], level))
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


def signals(lengths, words=WORDS, lag=0, launch="fall"):
    """Tank, CLKDIV and P for divided cycles of the given lengths.

    CLKDIV falls at the start of each cycle and rises HIGH_CYCLES before its end. P changes to
    words[k + 1 - lag] at DELAY after the k-th fall, or after the k-th rise when launch is "rise".
    Returns (time, tank, clkdiv, bits, falls).
    """
    cycles = LEAD_CYCLES + sum(lengths) + TAIL_CYCLES
    time = np.arange(cycles * 50 + 1) * STEP
    tank = 0.6 * np.sin(2 * np.pi * FREQUENCY * (time - TANK_PHASE))

    # Build CLKDIV from its edges
    starts = np.concatenate(([0], np.cumsum(lengths)))
    falls = TANK_PHASE + FALL_AFTER + (LEAD_CYCLES + starts) * PERIOD
    rises = falls[:-1] + (np.array(lengths) - HIGH_CYCLES) * PERIOD
    edges = sorted([(fall, 0.0) for fall in falls] + [(rise, VDD) for rise in rises])
    clkdiv = ramp(time, edges, VDD, CLOCK_EDGE)

    # Launch each word after its clock edge
    clocks = falls if launch == "fall" else rises
    launched = [words[min(max(k + 1 - lag, 0), len(words) - 1)] for k in range(len(clocks))]
    bits = []
    for bit in range(4):
        changes = [(clock + DELAY, VDD * ((word >> bit) & 1)) for clock, word in zip(clocks, launched)]
        bits.append(ramp(time, changes, VDD * ((words[0] >> bit) & 1), BIT_EDGE))
    return time, tank, clkdiv, bits, falls


def measure(time, tank, clkdiv, bits, words=WORDS):
    return divider.measure_signals(time, tank, clkdiv, bits, words, VDD, FREQUENCY)


def write_raw(path, names, columns):
    """Binary ngspice raw file of one transient plot."""
    header = ["Title: divider bench test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


# Check the known answer

def test_signal_holds_what_it_was_built_with():
    # Counts are 16 + words[4:], toggles are 4+4+2+4+1+4 = 19
    assert lengths_of(WORDS)[3:-1] == COUNTS
    toggles = sum(bin(before ^ after).count("1") for before, after in zip(WORDS[3:], WORDS[4:]))
    assert toggles == TOGGLES


def test_right_counts_give_no_errors():
    # 6 cycles of 23 24 20 27 25 22, no errors
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    counts, expected, _ = measure(time, tank, clkdiv, bits)
    assert counts.tolist() == COUNTS
    assert expected.tolist() == COUNTS
    assert count_errors(counts, expected) == 0


def test_arrivals_are_the_delay_after_each_fall():
    # 19 bit edges, each 0.5 ns after its fall
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    _, _, arrivals = measure(time, tank, clkdiv, bits)
    assert arrivals.size == TOGGLES
    assert np.allclose(arrivals, DELAY, rtol=0, atol=1e-15)


def test_reader_gives_the_same_answer(tmp_path):
    # The tank split into two halves gives the same 6 counts
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    path = tmp_path / "early.raw"
    names = ["time", "v(tp)", "v(tn)", "v(clkdiv)", "v(p0)", "v(p1)", "v(p2)", "v(p3)"]
    write_raw(path, names, [time, VDD + tank / 2, VDD - tank / 2, clkdiv] + bits)
    counts, expected, arrivals = divider.check(path, WORDS, VDD, FREQUENCY)
    assert counts.tolist() == COUNTS
    assert expected.tolist() == COUNTS
    assert arrivals.size == TOGGLES


# Check wrong counts

def test_one_extra_cycle_is_one_error():
    # Cycle 5 holds 21 where 20 is due, one error
    lengths = lengths_of(WORDS)
    lengths[5] += 1
    time, tank, clkdiv, bits, _ = signals(lengths)
    counts, expected, _ = measure(time, tank, clkdiv, bits)
    assert counts.tolist() == [23, 24, 21, 27, 25, 22]
    assert count_errors(counts, expected) == 1


def test_one_missing_cycle_is_one_error():
    # Cycle 7 holds 24 where 25 is due, one error
    lengths = lengths_of(WORDS)
    lengths[7] -= 1
    time, tank, clkdiv, bits, _ = signals(lengths)
    counts, expected, _ = measure(time, tank, clkdiv, bits)
    assert counts.tolist() == [23, 24, 20, 27, 24, 22]
    assert count_errors(counts, expected) == 1


# Check the stand-in and the edges

def test_stand_in_one_word_late_fails():
    # Cycle 3 reads words[3] = 8 where words[4] = 7 was launched
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS), lag=1)
    with pytest.raises(SimulationError, match="P reads 8 in cycle 3, the stand-in launched 7"):
        measure(time, tank, clkdiv, bits)


def test_stand_in_one_word_early_fails():
    # Cycle 3 reads words[5] = 8 where words[4] = 7 was launched
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS), lag=-1)
    with pytest.raises(SimulationError, match="P reads 8 in cycle 3, the stand-in launched 7"):
        measure(time, tank, clkdiv, bits)


def test_counting_from_rises_gives_six_errors():
    # Rises lie 6 cycles before each fall, so cycle k holds the count of cycle k + 1
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS), launch="rise")
    counts, expected, arrivals = measure(time, tank, VDD - clkdiv, bits)
    assert counts.tolist() == [24, 20, 27, 25, 22, 24]
    assert count_errors(counts, expected) == 6
    assert np.allclose(arrivals, DELAY, rtol=0, atol=1e-15)


def test_p_launched_on_rises_arrives_late_after_each_fall():
    # P changes 6 cycles before the next fall, (count - 6) periods + 0.5 ns after its own
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS), launch="rise")
    counts, expected, arrivals = measure(time, tank, clkdiv, bits)
    assert count_errors(counts, expected) == 0
    late = np.repeat((np.array(COUNTS) - HIGH_CYCLES) * PERIOD + DELAY, [4, 4, 2, 4, 1, 4])
    assert np.allclose(np.sort(arrivals), np.sort(late), rtol=0, atol=1e-15)


def test_inverted_clkdiv_fails():
    # Inverted, the rise before fall 5 ends cycle 3, where P already reads words[5] = 8
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(SimulationError, match="P reads 8 in cycle 3, the stand-in launched 7"):
        measure(time, tank, VDD - clkdiv, bits)


# Check short records

def test_record_one_cycle_short_fails():
    # 9 falls for 10 words, 5 of 6 cycles seen
    lengths = lengths_of(WORDS)[:-2]
    time, tank, clkdiv, bits, falls = signals(lengths)
    assert falls.size == 9
    with pytest.raises(SimulationError, match="only 5 divided cycles seen, 6 needed"):
        measure(time, tank, clkdiv, bits)


def test_record_inside_the_settling_words_fails():
    # 3 falls, no cycle after the settling words
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS)[:2])
    with pytest.raises(SimulationError, match="only 0 divided cycles seen, 6 needed"):
        measure(time, tank, clkdiv, bits)


def test_record_without_clkdiv_edges_fails():
    # CLKDIV stuck high, no falls
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(SimulationError, match="only 0 divided cycles seen, 6 needed"):
        measure(time, tank, np.full(time.size, VDD), bits)


def test_word_list_of_settling_words_only_fails():
    # 4 words leave nothing to check
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match="more than the 4 settling words"):
        measure(time, tank, clkdiv, bits, words=WORDS[:4])


@pytest.mark.parametrize("word", [16, -1, 7.5, "7", True])
def test_word_out_of_range_fails(word):
    # Word 5 outside 0 to 15 or not an integer, refused
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match="is not a whole number from 0 to 15"):
        measure(time, tank, clkdiv, bits, words=WORDS[:5] + [word] + WORDS[6:])


# Check bad arrays

def test_missing_clkdiv_fails():
    # No CLKDIV, refused by name
    time, tank, _, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match="CLKDIV is missing"):
        measure(time, tank, None, bits)


def test_missing_bit_fails():
    # P3 left out, 3 of 4 bits
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match="P needs 4 bits, got 3"):
        measure(time, tank, clkdiv, bits[:3])


def test_missing_bits_fail():
    # No P at all, 0 of 4 bits
    time, tank, clkdiv, _, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match="P needs 4 bits, got 0"):
        measure(time, tank, clkdiv, None)


def test_empty_arrays_fail():
    # 0 samples, refused before any crossing
    empty = np.zeros(0)
    with pytest.raises(ValueError, match="time holds 0 samples, at least 2 are needed"):
        measure(empty, empty, empty, [empty] * 4)


def test_short_tank_fails():
    # Tank one sample shorter than time
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match=f"tank holds {time.size - 1} samples but time holds {time.size}"):
        measure(time, tank[:-1], clkdiv, bits)


def test_long_bit_fails():
    # P2 one sample longer than time
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    bits[2] = np.append(bits[2], 0.0)
    with pytest.raises(ValueError, match=f"P2 holds {time.size + 1} samples but time holds {time.size}"):
        measure(time, tank, clkdiv, bits)


def test_bit_that_is_not_finite_fails():
    # NaN at sample 100 of P1
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    bits[1][100] = np.nan
    with pytest.raises(ValueError, match="P1 is not finite"):
        measure(time, tank, clkdiv, bits)


def test_two_dimensional_tank_fails():
    # Tank of shape (2, N), refused
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    with pytest.raises(ValueError, match="tank must be a one-dimensional array"):
        measure(time, np.stack([tank, tank]), clkdiv, bits)


def test_time_out_of_order_fails():
    # Samples 10 and 11 swapped, so time drops at index 11
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    time = time.copy()
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(ValueError, match="not strictly increasing at index 11"):
        measure(time, tank, clkdiv, bits)


def test_raw_file_without_a_bit_fails(tmp_path):
    # Raw file without v(p3), named in the error
    time, tank, clkdiv, bits, _ = signals(lengths_of(WORDS))
    path = tmp_path / "late.raw"
    write_raw(path, ["time", "v(tp)", "v(tn)", "v(clkdiv)", "v(p0)", "v(p1)", "v(p2)"],
              [time, VDD + tank / 2, VDD - tank / 2, clkdiv] + bits[:3])
    with pytest.raises(SimulationError, match=r"late.raw: no vector v\(p3\)"):
        divider.check(path, WORDS, VDD, FREQUENCY)


def test_missing_raw_file_fails(tmp_path):
    # No file, the reader refuses it
    with pytest.raises(ValueError, match="cannot read raw file"):
        divider.check(tmp_path / "integer.raw", WORDS, VDD, FREQUENCY)


# Check the bias block's ports

BIAS_PORTS = ["IDAC", "ICP", "IBUF1", "IBUF2", "IDIV1", "IDIV2", "IOUT", "IDET", "VB", "VVB", "VCAL", "REF",
              "VDD", "VSS"]
BIAS_INSTANCE = ("XBIAS bias_idac bias_icp ib bias_ibuf2 idiv1 idiv2 bias_iout bias_idet "
                 "bias_vb bias_vvb bias_vcal bias_ref vdd 0 bias")
NETLIST = """* cells
.subckt bias_unit A B
R1 A B 1k
.ends bias_unit
.subckt bias IDAC ICP IBUF1 IBUF2 IDIV1 IDIV2
+ IOUT IDET VB VVB VCAL REF VDD VSS
X1 IDAC VDD VSS unit
.ends bias
"""


def test_bias_ports_are_read_across_continuation_lines():
    # 14 ports over two lines, bias_unit ahead of it not taken
    assert divider.subckt_ports(NETLIST, "bias") == BIAS_PORTS


def test_bias_ports_stop_at_parameters():
    # Two ports, then params: and a default
    assert divider.subckt_ports(".subckt bias IBUF1 VDD params: scale=1\n.ends\n", "bias") == ["IBUF1", "VDD"]


def test_netlist_without_bias_fails():
    # Only bias_unit, which is another cell
    text = NETLIST.split(".subckt bias IDAC")[0]
    with pytest.raises(SimulationError, match="defines no subcircuit bias"):
        divider.subckt_ports(text, "bias")


def test_bias_feeds_the_chain_and_loads_the_rest():
    # IBUF1, IDIV1 and IDIV2 feed the chain, the other five currents go into diodes
    lines = divider.bias_lines(BIAS_PORTS)
    assert lines[0] == BIAS_INSTANCE
    assert [line.split()[0] for line in lines[1:]] == ["XLIDAC", "XLICP", "XLIBUF2", "XLIOUT", "XLIDET"]
    assert all(line.split()[1] == line.split()[2] for line in lines[1:])


def test_bias_ports_in_lower_case_give_the_same_instance():
    # A netlist in lower case
    assert divider.bias_lines([port.lower() for port in BIAS_PORTS])[0] == BIAS_INSTANCE


def test_grown_bias_block_is_followed_by_name():
    # A current and a voltage output added, and IDIV1 moved: nets follow the names
    ports = ["IDIV1", "ITRIM", "IBUF1", "IDIV2", "VTRIM", "VDD", "VSS"]
    lines = divider.bias_lines(ports)
    assert lines[0] == "XBIAS idiv1 bias_itrim ib idiv2 bias_vtrim vdd 0 bias"
    assert [line.split()[0] for line in lines[1:]] == ["XLITRIM"]


def test_bias_without_a_chain_output_fails():
    # IDIV2 missing
    ports = [port for port in BIAS_PORTS if port != "IDIV2"]
    with pytest.raises(SimulationError, match="no output IDIV2"):
        divider.bias_lines(ports)


def test_deck_has_no_ideal_current_source_and_one_thread(tmp_path, monkeypatch):
    # The deck feeds the chain from the bias block and sets one thread before its first run
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    runs = [("early", 2.46e9, 0.05e-9, 0, 20e-9), ("integer", 2.9e9, 0.05e-9, 1, 20e-9)]
    lines = divider.deck(runs, BIAS_PORTS).splitlines()
    assert not [line for line in lines if line[:1].upper() == "I"]
    assert BIAS_INSTANCE in lines
    assert "XDIV tp tn p0 p1 p2 p3 clkdiv ib idiv1 idiv2 0 vdd 0 divider" in lines
    control = lines.index(".control")
    first_run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "set num_threads=1" in lines[control:first_run]


def test_bias_power_down_is_tied_low():
    lines = divider.bias_lines(["IBUF1", "IDIV1", "IDIV2", "PD", "VDD", "VSS"])
    assert lines[0].split()[4:7] == ["0", "vdd", "0"]
