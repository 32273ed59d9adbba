import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet_plots"


def test_printed_figures_read():
    found = datasheet_plots.printed(CASES / "post.log", ("gain_db", "gain5_db"))
    assert found == {"gain_db": 12.1, "gain5_db": 11.9}


def test_missing_figure_fails():
    with pytest.raises(datasheet_plots.InputError, match="no figure model_gain_db"):
        datasheet_plots.printed(CASES / "post.log", ("model_gain_db",))


def test_missing_file_fails():
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.printed(CASES / "absent.log", ("gain_db",))


def test_table_needs_its_columns():
    rows = datasheet_plots.table(CASES / "ft.csv", ("code", "ft_dbc"))
    assert [datasheet_plots.number(row, "ft_dbc", "ft.csv") for row in rows] == [-40.5, -51.5]
    with pytest.raises(datasheet_plots.InputError, match="no column offset_mv"):
        datasheet_plots.table(CASES / "ft.csv", ("code", "offset_mv"))


def test_garbled_number_fails():
    rows = datasheet_plots.table(CASES / "garbled.csv", ("code", "ft_dbc"))
    with pytest.raises(datasheet_plots.InputError, match="not a number"):
        datasheet_plots.number(rows[0], "ft_dbc", "garbled.csv")


def test_calibration_plot_is_written(tmp_path):
    datasheet_plots.calibration_plot(CASES / "calibration.txt", tmp_path)
    assert (tmp_path / "calibration_tt.png").stat().st_size > 0


def test_calibration_plot_needs_the_code(tmp_path):
    with pytest.raises(datasheet_plots.InputError, match="no column code_trace"):
        datasheet_plots.calibration_plot(CASES / "calibration_no_code.txt", tmp_path)


def test_calibration_plot_needs_its_record(tmp_path):
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.calibration_plot(CASES / "absent.txt", tmp_path)
