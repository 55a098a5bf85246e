from pathlib import Path

from jiffywire.cli import main

ROOT = Path(__file__).parent.parent


def test_run_writes_every_node(tmp_path, capsys):
    assert main(["--cases", str(ROOT / "tests" / "cases"), "--build", str(tmp_path), "run"]) == 0
    text = (tmp_path / "reports" / "run.txt").read_text()
    assert "line/22nm/n1000" in text and "stubs/45nm/e20" in text
    rows = [line.split() for line in text.splitlines()]
    assert sum(row[6:7] == ["outside"] for row in rows) == 48


def test_pending_fails_when_an_accuracy_row_stands(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("nodes:domain:line/22nm/n250  outside\n")
    config = str(ROOT / "signoff" / "wires.toml")
    assert main(["--pending", str(pending), "pending", config]) == 0
    pending.write_text("wires:spec:delay_pct  not met\n")
    assert main(["--pending", str(pending), "pending", config]) == 1
    assert "rows of the specification stand" in capsys.readouterr().err


def test_bad_tree_folder_fails(tmp_path, capsys):
    assert main(["--cases", str(tmp_path), "--build", str(tmp_path), "run"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert main(["bench", "statistics"]) == 2
