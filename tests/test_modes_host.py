"""Host of the modes testbench: the committed deck and the frame table."""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"


@pytest.fixture(scope="module")
def modes_host():
    spec = importlib.util.spec_from_file_location("modes_host", BENCH / "modes_host.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_deck_is_the_generator_output(modes_host):
    assert (BENCH / "modes_host.spice").read_text() == modes_host.deck(modes_host.FRAMES)


def test_frames_follow_the_protocol(modes_host):
    frames = [(0.0, 0x0200, 16), (1.0, 0x00E4, 15), (2.0, 0x8001, 16), (3.0, 0x01C8, 16), (4.0, 0x0000, 16)]
    results = modes_host.expected(frames)
    assert results == [(0x0200, 0x0000), (0x0200, 0x0200), (0x0200, 0x8200), (0x01C8, 0x8200), (0x0000, 0x01C8)]


def test_line_levels_decode_the_code(modes_host):
    levels = modes_host.line_levels(0x01C8)
    gain, dacen, therm, binary = levels[0], levels[1], levels[2:17], levels[17:]
    assert (gain, dacen) == (0, 1)
    assert therm == [1] * 12 + [0] * 3
    assert binary == [0, 0, 0, 1]


def test_host_samples_every_bit(modes_host):
    pins, samples, applies = modes_host.host(modes_host.FRAMES)
    assert len(samples) == sum(bits for _, _, bits in modes_host.FRAMES)
    assert len(applies) == len(modes_host.FRAMES)
    assert all(later[0] > earlier[0] for earlier, later in zip(samples, samples[1:]))
