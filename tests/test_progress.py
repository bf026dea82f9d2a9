import sys

from saat import progress


def test_new_lines_returns_only_complete_progress_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nprogress: 8 cycles\nnoise\nprogress: 16 cy")
    lines, offset = progress.new_lines(log, 0)
    assert lines == ["progress: 8 cycles"]
    with open(log, "a") as file:
        file.write("cles\n")
    lines, _ = progress.new_lines(log, offset)
    assert lines == ["progress: 16 cycles"]


def test_missing_log_gives_nothing(tmp_path):
    assert progress.new_lines(tmp_path / "none.log", 0) == ([], 0)


def test_exit_status_is_the_command_s(tmp_path):
    log = tmp_path / "run.log"
    assert progress.main([str(log), "--", sys.executable, "-c", "raise SystemExit(3)"], interval=0.05) == 3
    assert progress.main([str(log), "--", sys.executable, "-c", "pass"], interval=0.05) == 0
