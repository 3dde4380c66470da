import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from alodac_meas.wrdata import MeasurementError
from datasheet_plots import mesh_drops, mesh_resistors, run_commit

MESH = """.subckt alodac_array_mesh AVDD WELL AVDD0 AVDD1 rail=1
xt0 AVDD t0 Rparasitic R={0.5*rail}
xht0 t0 AVDD0 Rparasitic R={0.5*rail}
xht1 AVDD AVDD1 Rparasitic R={2*rail}
xwell AVDD WELL Rparasitic R=1
.ends alodac_array_mesh
"""


def test_known_drops(tmp_path):
    path = tmp_path / "mesh.sp"
    path.write_text(MESH)
    drops = mesh_drops(mesh_resistors(path), pieces=2, current=1e-3)
    assert drops == pytest.approx([0.5e-3, 1e-3])


def test_feed_scale_moves_only_the_feed(tmp_path):
    path = tmp_path / "mesh.sp"
    path.write_text(MESH)
    drops = mesh_drops(mesh_resistors(path), pieces=2, current=1e-3, feed_scale=3.0)
    assert drops == pytest.approx([1.0e-3, 1e-3])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_piece_in_either_order(tmp_path, order):
    ohms = [1.0, 3.0]
    lines = [f"xht{k} AVDD AVDD{k} Rparasitic R={{{ohms[order[k]]}*rail}}" for k in range(2)]
    path = tmp_path / "mesh.sp"
    path.write_text("\n".join(lines) + "\n")
    drops = mesh_drops(mesh_resistors(path), pieces=2, current=2e-3)
    assert int(np.argmax(drops)) == order.index(1)
    assert drops.max() == pytest.approx(3e-3)


def test_mesh_without_resistors_fails(tmp_path):
    path = tmp_path / "mesh.sp"
    path.write_text("garbled\n")
    with pytest.raises(MeasurementError, match="no Rparasitic"):
        mesh_resistors(path)


def test_missing_piece_fails(tmp_path):
    path = tmp_path / "mesh.sp"
    path.write_text(MESH)
    with pytest.raises(MeasurementError, match="no piece AVDD2"):
        mesh_drops(mesh_resistors(path), pieces=3)


def test_unrecorded_commit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not recorded"):
        run_commit(tmp_path, "settle")
