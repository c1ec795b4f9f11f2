"""The make model table from known bench logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import table  # noqa: E402


def write_logs(folder, skip=None):
    for bench in ("model", "whole"):
        for corner in table.CORNERS:
            if (bench, corner) == skip:
                continue
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True)
            names = {name for _, owner, name in table.ROWS if owner == bench}
            run.joinpath("command.log").write_text(
                "note: a line that is not a figure\n"
                + "".join(f"{name} = {index + 1}.5\n" for index, name in enumerate(sorted(names))))


def test_every_row_comes_from_its_bench(tmp_path, capsys):
    write_logs(tmp_path)
    table.main(tmp_path)
    output = capsys.readouterr().out
    assert "droop agreement" in output and output.count("\n") == len(table.ROWS) + 2


def test_a_missing_log_fails(tmp_path):
    write_logs(tmp_path, skip=("whole", "fast_hot"))
    with pytest.raises(table.TableError, match="missing"):
        table.main(tmp_path)


def test_a_missing_figure_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "spec/model/tt/command.log"
    log.write_text(log.read_text().replace("noise_uvrms", "noise_other"))
    with pytest.raises(table.TableError, match="noise_uvrms"):
        table.main(tmp_path)
