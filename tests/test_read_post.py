"""Tests of the read post on synthetic waveforms with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import read_post  # noqa: E402

VDD = 1.2
PERIOD = 10e-9
EDGE = 50e-12
STEP = 10e-12
IMAGE = [0x55 if word % 2 == 0 else 0xAA for word in range(16)]
IDENTITY = {word: word for word in range(16)}


def ramp_wave(time, points):
    """Piecewise-linear wave through (time, value) points."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulse_points(start, stop, low, high):
    return [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]


def make_waves(access=None, split=0.15, current=1e-3, row_of=IDENTITY, image=IMAGE, order=read_post.READ_ORDER,
               fire=None, sae_pulses=None, dout_override=None, split_sign=None):
    """Waves of a correct read, with hooks that break one read at a time.

    access: per-read access time in s (default 2 ns); fire: per-read list of rows that rise;
    sae_pulses: per-read number of SAE_N pulses; dout_override: {read: (bit, from_s, value)};
    split_sign: {read: -1} flips the bitline split of that read.
    """
    count = len(order)
    stop_time = (count + read_post.RESET_EDGES + 0.5) * PERIOD
    time = np.arange(0.0, stop_time, STEP)
    starts = [(index + read_post.RESET_EDGES + 0.5) * PERIOD for index in range(count)]
    waves = {"time": time, "supply": np.full_like(time, VDD), "ivdd": np.full_like(time, current)}

    clk = [(0.0, 0.0)]
    for edge in range(count + read_post.RESET_EDGES):
        rise = (edge + 0.5) * PERIOD
        clk += pulse_points(rise, rise + PERIOD / 2, 0.0, VDD)
    waves["clk"] = ramp_wave(time, clk)

    wlen, sae = [(0.0, 0.0)], [(0.0, VDD)]
    rows = {row: [(0.0, 0.0)] for row in range(16)}
    bitlines = {f"{side}{bit}": [(0.0, VDD)] for side in ("bl", "blb") for bit in range(8)}
    dout = {bit: [(0.0, 0.0)] for bit in range(8)}
    address = {name: [(0.0, 0.0)] for name in read_post.ADDRESS_PATH}
    for index, (start, word) in enumerate(zip(starts, order)):
        wlen += pulse_points(start + 0.8e-9, start + 3e-9, 0.0, VDD)
        for row in (fire[index] if fire else [row_of[word]]):
            rows[row] += pulse_points(start + 1.0e-9, start + 3e-9, 0.0, VDD)
        pulses = sae_pulses[index] if sae_pulses else 1
        for pulse in range(pulses):
            begin = start + 2e-9 + pulse * 2.5e-9
            sae += pulse_points(begin, begin + 2e-9, VDD, 0.0)
        sign = split_sign.get(index, 1) if split_sign else 1
        for bit in range(8):
            one = (image[word] >> bit) & 1
            falling = ("blb" if one else "bl") if sign > 0 else ("bl" if one else "blb")
            name = f"{falling}{bit}"
            bitlines[name] += [(start + 1.0e-9, VDD), (start + 2e-9, VDD - split),
                               (start + 4e-9, VDD - split), (start + 4.5e-9, VDD)]
        delay = access[index] if access else 2e-9
        for bit in range(8):
            level = VDD * ((image[word] >> bit) & 1)
            dout[bit] += [(start + delay, dout[bit][-1][1]), (start + delay + EDGE, level)]
        for name in address:
            level = VDD * ((index + len(name)) % 2)
            address[name] += [(start + 0.3e-9, address[name][-1][1]), (start + 0.3e-9 + EDGE, level)]
    if dout_override:
        # the bit takes the value from the offset to the end of that read's period
        for index, (bit, offset, value) in dout_override.items():
            begin, end = starts[index] + offset, starts[index] + PERIOD
            before = [point for point in dout[bit] if point[0] < begin]
            after = [point for point in dout[bit] if point[0] > end]
            dout[bit] = before + [(begin, before[-1][1]), (begin + EDGE, VDD * value), (end, VDD * value)] + after
    waves["wlen"] = ramp_wave(time, wlen)
    waves["sae_n"] = ramp_wave(time, sae)
    for row in range(16):
        waves[f"wl{row}"] = ramp_wave(time, rows[row])
    for name, points in bitlines.items():
        waves[name] = ramp_wave(time, points)
    for bit in range(8):
        waves[f"dout{bit}"] = ramp_wave(time, dout[bit])
    for name, points in address.items():
        waves[name] = ramp_wave(time, points)
    return waves


def analyse(waves, **kwargs):
    return read_post.analyse(waves, kwargs.get("image", IMAGE), kwargs.get("row_of", IDENTITY))


# correct reads

def test_clean_read_has_no_errors_and_known_figures():
    figures, reads = analyse(make_waves())
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["split_mv"] == pytest.approx(150, abs=2)
    assert figures["clk_to_wlen_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["clk_to_wl_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["predecode_settle_ns"] == pytest.approx(0.3, abs=0.02)
    # constant 1 mA at 1.2 V over one period is 12 pJ a read
    assert figures["energy_pj"] == pytest.approx(12.0, rel=0.01)
    assert [record["read"] for record in reads] == [IMAGE[word] for word in read_post.READ_ORDER]


def test_access_catches_a_factor_of_two():
    figures, _ = analyse(make_waves(access=[4e-9] * len(read_post.READ_ORDER)))
    assert figures["access_ns"] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("slow", [3, 12])
def test_worst_access_is_picked_wherever_it_is(slow):
    access = [2e-9] * len(read_post.READ_ORDER)
    access[slow] = 3e-9
    access[15 - slow] = 2.5e-9
    figures, _ = analyse(make_waves(access=access))
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("small, other", [(4, 9), (9, 4)])
def test_least_split_is_picked_in_both_orders(small, other):
    waves = make_waves()
    reference = make_waves(split=0.09)
    large = make_waves(split=0.12)
    for bit in range(8):
        for side in ("bl", "blb"):
            name = f"{side}{bit}"
            for index, source in ((small, reference), (other, large)):
                start = (index + read_post.RESET_EDGES + 0.5) * PERIOD
                window = (waves["time"] >= start) & (waves["time"] < start + PERIOD)
                waves[name][window] = source[name][window]
    figures, _ = analyse(waves)
    assert figures["split_mv"] == pytest.approx(90, abs=2)


def test_wrong_sign_split_reads_negative():
    figures, _ = analyse(make_waves(split_sign={5: -1}))
    assert figures["split_mv"] == pytest.approx(-150, abs=2)


def test_row_map_is_followed():
    swapped = dict(IDENTITY)
    swapped[4], swapped[8] = 8, 4
    figures, _ = read_post.analyse(make_waves(row_of=swapped), IMAGE, swapped)
    assert figures["bit_errors"] == 0


# reads after reset, as the power-up bench makes them

POWER_UP_ORDER = [0, 5, 10]


@pytest.mark.parametrize("access, first, worst", [([3e-9, 2e-9, 2.5e-9], 3.0, 3.0), ([2e-9, 3e-9, 2.5e-9], 2.0, 3.0)])
def test_first_read_from_reset_is_timed(access, first, worst):
    waves = make_waves(access=access, order=POWER_UP_ORDER)
    figures, reads = read_post.analyse(waves, IMAGE, IDENTITY, POWER_UP_ORDER, initial=0)
    assert figures["bit_errors"] == 0
    assert figures["first_access_ns"] == pytest.approx(first, abs=0.02)
    assert figures["access_ns"] == pytest.approx(worst, abs=0.02)
    assert [record["read"] for record in reads] == [0x55, 0xAA, 0x55]


def test_first_read_is_left_out_of_access_without_a_reset_state():
    figures, _ = analyse(make_waves(access=[3e-9] + [2e-9] * (len(read_post.READ_ORDER) - 1)))
    assert "first_access_ns" not in figures
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.02)


def test_first_read_that_stays_at_reset_is_wrong():
    # word 0 reads 0x55; bit 2 stays at its reset value of 0
    waves = make_waves(order=POWER_UP_ORDER, dout_override={0: (2, 0.1e-9, 0)})
    figures, reads = read_post.analyse(waves, IMAGE, IDENTITY, POWER_UP_ORDER, initial=0)
    assert reads[0]["wrong"] == 1
    assert figures["bit_errors"] >= 1
    assert "first_access_ns" not in figures


# faults that must count wrong bits

def test_wrong_wordline_counts_eight_bits():
    fire = [[read_post.READ_ORDER[index]] for index in range(len(read_post.READ_ORDER))]
    fire[4] = [4 ^ 4]
    figures, reads = analyse(make_waves(fire=fire))
    assert figures["bit_errors"] == 8
    assert reads[4]["wrong"] == 8


def test_extra_wordline_counts_eight_bits():
    fire = [[read_post.READ_ORDER[index]] for index in range(len(read_post.READ_ORDER))]
    fire[6] = [6, 14]
    figures, _ = analyse(make_waves(fire=fire))
    assert figures["bit_errors"] == 8


def test_swapped_high_address_lines_are_caught():
    # the deliberate predecode swap of ADDR[3:2] moves every word with A3 != A2
    fire = []
    for word in read_post.READ_ORDER:
        high = (word >> 2) & 3
        fire.append([(word & 3) | (((high & 1) << 1 | high >> 1) << 2)])
    figures, _ = analyse(make_waves(fire=fire))
    moved = sum(1 for word in read_post.READ_ORDER if ((word >> 2) & 3) in (1, 2))
    assert figures["bit_errors"] == 8 * moved


def test_double_sense_pulse_counts_eight_bits():
    pulses = [1] * len(read_post.READ_ORDER)
    pulses[10] = 2
    figures, _ = analyse(make_waves(sae_pulses=pulses))
    assert figures["bit_errors"] == 8


def test_missing_sense_pulse_counts_eight_bits():
    pulses = [1] * len(read_post.READ_ORDER)
    pulses[2] = 0
    figures, _ = analyse(make_waves(sae_pulses=pulses))
    assert figures["bit_errors"] == 8
    assert "split_mv" not in figures


def test_output_that_changes_before_the_next_edge_is_wrong():
    # read 7 reads 0xAA; bit 1 drops to 0 late in the cycle
    figures, reads = analyse(make_waves(dout_override={7: (1, 8e-9, 0)}))
    assert figures["bit_errors"] == 1
    assert reads[7]["wrong"] == 1


def test_output_bit_that_never_moves_fails_and_leaves_access_unmeasured():
    # read 5 (0xAA after 0x55): bit 0 stays at 1 from the read before
    figures, _ = analyse(make_waves(dout_override={5: (0, 0.1e-9, 1)}))
    assert figures["bit_errors"] >= 1
    assert "access_ns" not in figures


# inputs that must fail

def write_waves(path, waves):
    names = ["time"] + read_post.WAVES
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data[::5], fmt="%.7e")


def write_rom(folder):
    image = folder / "image.hex"
    image.write_text("".join(f"{word:02X}\n" for word in IMAGE))
    row_map = folder / "row_map.csv"
    row_map.write_text("word,row\n" + "".join(f"{word},{word}\n" for word in range(16)))
    return ["--image", str(image), "--map", str(row_map)]


def test_main_prints_figures_from_a_file(tmp_path, capsys):
    write_waves(tmp_path / "read_waves.txt", make_waves())
    assert read_post.main(["--dir", str(tmp_path)] + write_rom(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "access_ns = " in out


def test_main_reads_a_given_order_from_reset(tmp_path, capsys):
    write_waves(tmp_path / "read_waves.txt", make_waves(order=POWER_UP_ORDER))
    arguments = ["--dir", str(tmp_path), "--order", "0,5,10", "--from-reset"] + write_rom(tmp_path)
    assert read_post.main(arguments) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "first_access_ns = " in out


@pytest.mark.parametrize("order", ["0,x,10", "0,16", ""])
def test_bad_order_fails(tmp_path, order):
    write_waves(tmp_path / "read_waves.txt", make_waves(order=POWER_UP_ORDER))
    assert read_post.main(["--dir", str(tmp_path), "--order", order] + write_rom(tmp_path)) == 1


def test_missing_file_fails(tmp_path):
    assert read_post.main(["--dir", str(tmp_path)] + write_rom(tmp_path)) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "read_waves.txt"
    write_waves(path, make_waves())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert read_post.main(["--dir", str(tmp_path)] + write_rom(tmp_path)) == 1


def test_missing_column_fails(tmp_path):
    waves = make_waves()
    path = tmp_path / "read_waves.txt"
    names = ["time"] + [name for name in read_post.WAVES if name != "sae_n"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names])[::5], fmt="%.7e")
    assert read_post.main(["--dir", str(tmp_path)] + write_rom(tmp_path)) == 1


def test_too_few_clock_edges_fail():
    waves = make_waves()
    cut = waves["time"] < 10 * PERIOD
    with pytest.raises(read_post.ReadError):
        analyse({name: value[cut] for name, value in waves.items()})


def test_bad_image_fails(tmp_path):
    (tmp_path / "image.hex").write_text("55\nZZ\n")
    with pytest.raises((read_post.ReadError, ValueError)):
        read_post.load_image(tmp_path / "image.hex")


# the walking-bit image that CI reads beside the specification's

WALKING_FILE = os.path.join(os.path.dirname(__file__), "cases", "image_walking.hex")


def crossed(waves, first, second):
    """The waves with two DOUT bits exchanged, as data lines crossed between sa_row and out_row give."""
    waves = dict(waves)
    waves[f"dout{first}"], waves[f"dout{second}"] = waves[f"dout{second}"], waves[f"dout{first}"]
    return waves


def test_walking_image_reads_clean():
    walking = read_post.load_image(WALKING_FILE)
    assert walking[:3] == [0x01, 0x02, 0x04] and walking[8] == 0xFE and walking[15] == 0x7F
    figures, reads = read_post.analyse(make_waves(image=walking), walking, IDENTITY)
    assert figures["bit_errors"] == 0
    assert [record["read"] for record in reads] == [walking[word] for word in read_post.READ_ORDER]


def test_crossed_bits_are_caught_by_the_walking_image_alone():
    # bits 1 and 3 differ in words 1 (0x02), 3 (0x08), 9 (0xFD) and 11 (0xF7), each read once
    walking = read_post.load_image(WALKING_FILE)
    figures, reads = read_post.analyse(crossed(make_waves(image=walking), 1, 3), walking, IDENTITY)
    assert figures["bit_errors"] == 8
    assert sorted(record["word"] for record in reads if record["wrong"]) == [1, 3, 9, 11]
    assert all(record["wrong"] == 2 for record in reads if record["wrong"])

    figures, _ = read_post.analyse(crossed(make_waves(), 1, 3), IMAGE, IDENTITY)
    assert figures["bit_errors"] == 0


def test_main_judges_against_the_given_image(tmp_path, capsys):
    walking = read_post.load_image(WALKING_FILE)
    write_waves(tmp_path / "read_waves.txt", crossed(make_waves(image=walking), 1, 3))
    row_map = tmp_path / "row_map.csv"
    row_map.write_text("word,row\n" + "".join(f"{word},{word}\n" for word in range(16)))
    assert read_post.main(["--dir", str(tmp_path), "--image", WALKING_FILE, "--map", str(row_map)]) == 0
    assert "bit_errors = 8" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["--image", "--map"])
def test_missing_image_or_map_fails(tmp_path, missing):
    write_waves(tmp_path / "read_waves.txt", make_waves())
    arguments = write_rom(tmp_path)
    arguments[arguments.index(missing) + 1] = str(tmp_path / "none")
    assert read_post.main(["--dir", str(tmp_path)] + arguments) == 1
