import pytest

from clomod import plots


def test_columns_reads_scale_and_vectors(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency loop_db loop_deg\n 1e3 70 -3\n 1e4 60 -30\n")
    data = plots.columns(path)
    assert list(data) == ["frequency", "loop_db", "loop_deg"]
    assert data["loop_db"][1] == 60 and data["frequency"][0] == 1e3


def test_columns_refuses_missing_and_ragged_files(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.columns(tmp_path / "absent.txt")
    path = tmp_path / "ragged.txt"
    path.write_text(" time v(vreg)\n 0 0.1\n 1e-9\n")
    with pytest.raises(plots.PlotError):
        plots.columns(path)


def test_figures_takes_only_name_number_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: levels\nlevel_2b_0 = 1.153\nlevel_2b_1 = 1.104e+00\nnote = failed\n")
    found = plots.figures(log)
    assert found == {"level_2b_0": 1.153, "level_2b_1": 1.104}


def test_levels_plot_needs_every_corner(tmp_path):
    folder = tmp_path / "levels" / "tt_27C_1v20"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"level_2b_{n} = {1.15 - 0.05 * n}\n" for n in range(4)))
    with pytest.raises(plots.PlotError):
        plots.levels_png(tmp_path, tmp_path / "levels.png")
