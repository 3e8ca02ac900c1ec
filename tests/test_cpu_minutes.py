# ==============================================================================
# test_cpu_minutes.py       bench CPU minutes from ngspice logs
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_minutes  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_add_up_per_bench_and_silent_runs_are_named(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "array" / "tt" / "run.log", "Total elapsed time (seconds) = 1500.0 \n")
    write(spec / "function" / "tt" / "search" / "run.log", "Total elapsed time (seconds) = 60 \n")
    write(spec / "function" / "tt" / "array" / "run.log", "Total elapsed time (seconds) = 1440 \n")
    write(spec / "function" / "tt" / "post.log", "Total elapsed time (seconds) = 9999 \n")
    write(spec / "snm" / "tt" / "run.log", "ngspice-45 done, and no time line\n")
    result = cpu_minutes.bench_minutes(spec)
    assert result["array"] == (25.0, 1, [])
    assert result["function"] == (25.0, 2, [])
    assert result["snm"] == (0.0, 0, ["tt/run.log"])


def test_a_time_printed_twice_counts_once_and_a_restart_adds(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "wake" / "tt" / "wake" / "wake.log",
          "Total elapsed time (seconds) = 462.1 \n...\nTotal elapsed time (seconds) = 463.6 \n")
    write(spec / "leakage" / "tt" / "run.log",
          "Total elapsed time (seconds) = 100 \nTotal elapsed time (seconds) = 20 \n")
    result = cpu_minutes.bench_minutes(spec)
    assert abs(result["wake"][0] - 463.6 / 60) < 1e-9
    assert result["leakage"] == (2.0, 1, [])


def test_missing_folder_fails(tmp_path):
    assert cpu_minutes.main([str(tmp_path / "absent")]) == 1


def test_a_command_that_prints_its_tools_time_is_counted_by_it(tmp_path):
    spec = tmp_path / "spec"
    line = "* CPU time of the tools that this command ran: {} min\n"
    write(spec / "model" / "tt" / "command.log", "access_error_pct = 1.2\n" + line.format("2.250"))
    write(spec / "model" / "tt" / "read_path" / "run.log", "Total elapsed time (seconds) = 75 \n")
    write(spec / "model" / "tt" / "blocks" / "cell" / "run.log", "ngspice-45, no time line\n")
    write(spec / "model" / "ss_cold" / "command.log", line.format("2.5"))
    write(spec / "model" / "ff_hot" / "read_path" / "run.log", "Total elapsed time (seconds) = 60 \n")
    result = cpu_minutes.bench_minutes(spec)
    # tt and ss_cold by their lines, ff_hot by its one log
    assert result["model"] == (2.25 + 2.5 + 1.0, 3, [])
