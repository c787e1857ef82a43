# ==============================================================================
# test_plots.py  Reading of the ac runs behind the datasheet plots
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402

LOG = "code = 13\nirr_db = 34.28\nfc_mhz = 1.0163\nripple_db = 1.06\n"


def run_folder(root, log=LOG, rows=None):
    folder = root / "spec" / "ac" / "ss_cold_plot_data_1.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    rows = rows if rows is not None else [(1e5 + 1e4 * k, -10.0 + k, 1e5 + 1e4 * k, -40.0 - k) for k in range(5)]
    (folder / "response.txt").write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    return root


def test_known_answer(tmp_path):
    result = plots.read_corner(run_folder(tmp_path), "ss_cold")
    assert result["code"] == 13 and result["irr_db"] == pytest.approx(34.28)
    assert result["wanted"][2] == pytest.approx(-8.0) and result["image"][2] == pytest.approx(-42.0)
    wanted, image = plots.relative({**result, "frequency": result["frequency"] * 10})
    assert wanted[4] > wanted[0] and image[4] < image[0]


def test_missing_response_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_corner(tmp_path, "tt")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_corner(run_folder(tmp_path, log="code = 13\nirr_db = 34.28\n"), "ss_cold")


def test_garbled_response_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_corner(run_folder(tmp_path, rows=[(1e5, -10.0, 1e5)]), "ss_cold")


def test_sweep_columns(tmp_path):
    path = tmp_path / "mc_ss_cold.txt"
    path.write_text("# model Monte Carlo\n# sample code irr_db\n1 13 34.1\n2 12 33.8\n")
    columns = plots.read_columns(path)
    assert list(columns["irr_db"]) == [34.1, 33.8] and list(columns["code"]) == [13, 12]


def test_sweep_columns_garbled_fails(tmp_path):
    path = tmp_path / "mc_ss_cold.txt"
    path.write_text("# model Monte Carlo\n# sample code irr_db\n1 13\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path)
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "missing.txt")
