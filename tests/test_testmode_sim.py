import numpy as np
import pytest

from addquen.count import offset_from_counts
from addquen.testmode_sim import (FRAME_CLOCKS, SimulationError, counts_for_inputs,
                                  counts_from_record, read_frames, read_record)

OFFSET_V = 2e-3

# Unequal offsets of both signs: a factor of 2 or a swapped sign on OFFSET
# moves the threshold by 1.3 mV or more.
OFFSETS_V = [2.7e-3, -1.3e-3]

# The tt column of the model's parameters in doc/datasheet.rst; the model has
# no defaults, so every run sets them all.
TT = dict(A_PRE=3.51, GM_IN_OVER_G=1.03, T_F=0.918e-9, TAU0=0.426e-9, T_START=0.495e-9,
          T_B=1.099e-9, T_L=0.362e-9, TAU_L=0.025e-9, V_L=0.194, V_SWING=0.357,
          OFFSET=OFFSET_V, NOISE=0.0, SEED=1)


def model(**changes):
    return dict(TT, **changes)


@pytest.mark.parametrize("offset", OFFSETS_V)
def test_noiseless_counts_follow_the_offset(tmp_path, offset):
    inputs = [offset + 0.1e-3, offset - 0.1e-3, -20e-3, 20e-3, offset]
    counts = counts_for_inputs(model(OFFSET=offset), inputs, tmp_path)
    assert counts.tolist() == [[64], [0], [0], [64], [0]]


def test_each_frame_belongs_to_its_own_input(tmp_path):
    inputs = [OFFSET_V + 1e-3, OFFSET_V - 1e-3, OFFSET_V + 1e-3]
    counts = counts_for_inputs(model(), inputs, tmp_path, frames=3)
    assert counts.tolist() == [[64] * 3, [0] * 3, [64] * 3]


@pytest.mark.parametrize("offset", OFFSETS_V)
def test_half_point_lands_on_the_offset(tmp_path, offset):
    # A sweep of OFFSET +-5 mV in 0.5 mV steps with 1 mV of noise: over seeds
    # 1 to 30 it put the 50% point within 0.25 mV of OFFSET (0.115 mV rms) at
    # both offsets, so 0.4 mV is about 3.5 sigma. Twice the offset misses by
    # 2.7 or 1.3 mV, a swapped sign by 5.4 or 2.6 mV (or leaves the sweep with
    # no crossing, which raises).
    inputs_mv = np.round(np.arange(-5, 5.001, 0.5) + offset * 1e3, 6)
    counts = counts_for_inputs(model(OFFSET=offset, NOISE=1e-3, SEED=5), inputs_mv * 1e-3, tmp_path)
    assert offset_from_counts(inputs_mv, counts[:, 0]) == pytest.approx(offset * 1e3, abs=0.4)


def test_noise_sets_the_share_of_ones(tmp_path):
    # one sigma above OFFSET, 1024 decisions: 0.841 with 0.011 rms, where
    # half or twice the noise would give 0.69 or 0.98
    counts = counts_for_inputs(model(NOISE=1e-3, SEED=1), [OFFSET_V + 1e-3], tmp_path, frames=16)
    assert counts.sum() / (64 * 16) == pytest.approx(0.841, abs=0.05)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(SimulationError):
        counts_for_inputs(model(OFSET=1e-3), [0.0], tmp_path)


def test_missing_parameter_stops_the_model(tmp_path):
    values = model()
    del values["NOISE"]
    with pytest.raises(SimulationError, match="parameter NOISE is not set"):
        counts_for_inputs(values, [0.0], tmp_path)


@pytest.mark.parametrize("parameters, inputs, frames", [
    (TT, [], 1),
    (TT, [0.0, float("nan")], 1),
    (TT, [0.0], 0),
    (dict(TT, OFFSET="1m"), [0.0], 1),
    (dict(TT, OFFSET=float("inf")), [0.0], 1),
])
def test_bad_request_fails(tmp_path, parameters, inputs, frames):
    with pytest.raises(ValueError):
        counts_for_inputs(parameters, inputs, tmp_path, frames)


# frames cut by TM falling
def sdo_bits(counts, lead=5):
    bits = [0] * lead
    for count in counts:
        bits += [1] + [int(bit) for bit in f"{count:07b}"] + [0] * (FRAME_CLOCKS - 8)
    return bits


def test_frames_read_back_in_order():
    starts, counts = read_frames(sdo_bits([64, 1, 0, 37]))
    assert counts == [64, 1, 0, 37]
    assert starts == [5, 77, 149, 221]


def test_cut_frame_is_left_out():
    bits = sdo_bits([63, 2, 64])[:5 + 2 * FRAME_CLOCKS + 3]
    assert read_frames(bits, cut=True)[1] == [63, 2]
    with pytest.raises(ValueError):
        read_frames(bits)


def test_cut_record_keeps_a_whole_last_frame():
    bits = sdo_bits([63, 2])[:5 + FRAME_CLOCKS + 8]
    assert read_frames(bits, cut=True)[1] == [63, 2]


@pytest.mark.parametrize("bits", [
    sdo_bits([5])[:9],
    [0] * 200,
    sdo_bits([5, 6])[:5 + FRAME_CLOCKS - 2] + [1, 0],
])
def test_cut_record_without_a_whole_frame_or_with_a_stray_bit_fails(bits):
    with pytest.raises(ValueError):
        read_frames(bits, cut=True)


# garbled records, made from one good run
@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    counts_for_inputs(model(), [-10e-3, 10e-3, -10e-3], folder, frames=2)
    bits, indices = read_record(folder / "record.txt")
    return folder / "record.txt", bits, indices


def test_good_record_reads_back(good_run):
    _, bits, indices = good_run
    assert counts_from_record(bits, indices, 3, 2).tolist() == [[0, 0], [64, 64], [0, 0]]


def second_start(bits):
    return bits.index(1) + FRAME_CLOCKS


def drop_second_start_bit(bits, indices):
    bits[second_start(bits)] = 0


def drop_first_start_bit(bits, indices):
    bits[bits.index(1)] = 0


def stray_bit_between_frames(bits, indices):
    bits[bits.index(1) + 30] = 1


def cut_last_frame(bits, indices):
    # the last input reads 0, so its start bit is the last high bit
    end = len(bits) - bits[::-1].index(1) + 3
    del bits[end:]
    del indices[end:]


def drop_last_frame(bits, indices):
    end = len(bits) - bits[::-1].index(1) - 1
    del bits[end:]
    del indices[end:]


def input_changes_inside_a_window(bits, indices):
    indices[second_start(bits) - 10] = 1


def lost_input_index(bits, indices):
    start = second_start(bits)
    indices[start - 64:start] = [-1] * 64


def extra_frame_for_an_input(bits, indices):
    start = second_start(bits) + FRAME_CLOCKS
    indices[start - 64:start] = [0] * 64


@pytest.mark.parametrize("garble", [
    drop_second_start_bit, drop_first_start_bit, stray_bit_between_frames, cut_last_frame, drop_last_frame,
    input_changes_inside_a_window, lost_input_index, extra_frame_for_an_input,
])
def test_garbled_record_fails(good_run, garble):
    _, bits, indices = good_run
    bits, indices = list(bits), list(indices)
    garble(bits, indices)
    with pytest.raises(ValueError):
        counts_from_record(bits, indices, 3, 2)


def test_wrong_frame_count_fails(good_run):
    _, bits, indices = good_run
    with pytest.raises(ValueError):
        counts_from_record(bits, indices, 3, 1)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:40],
    lambda lines: lines[:10] + ["x 0"] + lines[11:],
    lambda lines: lines[:10] + ["1"] + lines[11:],
    lambda lines: [],
])
def test_broken_record_file_fails(good_run, tmp_path, edit):
    record, _, _ = good_run
    broken = tmp_path / "record.txt"
    broken.write_text("".join(line + "\n" for line in edit(record.read_text().splitlines())))
    with pytest.raises(SimulationError):
        read_record(broken)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_record(tmp_path / "record.txt")
