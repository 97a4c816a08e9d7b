import pytest

from enalp.sim import measure
from enalp.vco import bench, buffer

VDD = 3.3


def wave(frequency, stop=70e-6):
    lines, time, step = [], 0.0, 1 / frequency / 100
    while time <= stop:
        out = VDD if (time * frequency) % 1 < 0.5 else 0.0
        lines.append(" ".join(f"{value:.9e}" for value in (time, out, time, -1e-6, time, VDD - out, time, 2.1, time, 0.9)))
        time += step
    return "\n".join(lines) + "\n"


def folder_with(tmp_path, frequencies):
    for point, frequency in zip(bench.POINTS, frequencies):
        (tmp_path / f"point_{point}").write_text(wave(frequency))
    return tmp_path


@pytest.mark.parametrize("low, high, picked", [(150e3, 230e3, 230e3), (230e3, 150e3, 230e3), (185e3, 230e3, 185e3), (230e3, 185e3, 185e3)])
def test_the_point_nearest_the_target_is_taken_in_either_order(tmp_path, low, high, picked):
    frequencies = [100e3] * len(bench.POINTS)
    frequencies[3], frequencies[9] = low, high
    point, found, _, _ = buffer.nearest(folder_with(tmp_path, frequencies), VDD, 200e3)
    assert found == pytest.approx(picked, rel=1e-3)
    assert point == bench.POINTS[3 if picked == low else 9]


def test_a_missing_or_garbled_point_fails(tmp_path):
    folder = folder_with(tmp_path, [200e3] * len(bench.POINTS))
    (folder / "point_8").write_text("0.0 1.0 garbled\n")
    with pytest.raises(measure.MeasureError):
        buffer.nearest(folder, VDD, 200e3)
    (folder / "point_8").unlink()
    with pytest.raises(OSError):
        buffer.nearest(folder, VDD, 200e3)


def test_no_running_point_fails(tmp_path):
    flat = "".join(f"{time:.3e} 0 {time:.3e} 0 {time:.3e} 0 {time:.3e} 2.1 {time:.3e} 0.9\n" for time in (0.0, 35e-6, 70e-6))
    for point in bench.POINTS:
        (tmp_path / f"point_{point}").write_text(flat)
    with pytest.raises(measure.MeasureError, match="oscillates"):
        buffer.nearest(tmp_path, VDD, 200e3)


def test_the_drive_starts_after_the_settling_time_with_the_mean_bias(tmp_path):
    folder = folder_with(tmp_path, [200e3] * len(bench.POINTS))
    _, _, times, values = buffer.nearest(folder, VDD, 200e3)
    deck = buffer.deck("* header\n", times, values, VDD, 50e-15)
    drive = deck[deck.index("pwl(") + 4:].split(")")[0].split()
    assert float(drive[0]) == 0.0 and float(drive[-2]) == pytest.approx(50e-6, rel=0.01)
    assert "vsp sp 0 2.10000" in deck and "vnb nb 0 0.90000" in deck
