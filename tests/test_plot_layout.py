import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_layout  # noqa: E402


def test_spread_keeps_order_and_gap():
    values = [47.01, 46.45, 48.13, 47.57, 41.4]
    placed = plot_layout.spread(values, 3.4)
    order = sorted(range(len(values)), key=lambda index: values[index])
    slots = [placed[index] for index in order]
    assert all(b - a >= 3.4 - 1e-9 for a, b in zip(slots, slots[1:]))
    assert sum(placed) / len(placed) == pytest.approx(sum(values) / len(values), abs=3.4)


def test_spread_leaves_distant_labels_alone():
    assert plot_layout.spread([64.06, 0.6, 28.3], 3.4) == pytest.approx([64.06, 0.6, 28.3])


def test_missing_gds_fails(tmp_path):
    assert plot_layout.main([str(tmp_path / "none.gds"), str(tmp_path / "core.png")]) == 1
    assert not (tmp_path / "core.png").exists()


def test_gds_without_labels_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("core")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "bare.gds")
    layout.write(path)
    with pytest.raises(plot_layout.PlotError, match="no port labels"):
        plot_layout.ports(path)


def test_gds_without_the_two_instances_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("core")
    top.shapes(layout.layer(68, 5)).insert(db.Text("VDD", 0, 0))
    path = str(tmp_path / "flat.gds")
    layout.write(path)
    with pytest.raises(plot_layout.PlotError, match="no ota, feedback instance"):
        plot_layout.parts(path)
