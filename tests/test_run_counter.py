# Counter bench runner tests

import pytest

from tb.run_counter import Bench, BenchError, main, read_figure, run_bench

PASSING = """module passing;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
"""

FAILING = """module failing;
    initial begin
        $display("FAIL len 3, at 1.000 us: hold rose early");
        $display("failures = 1");
        $finish;
    end
endmodule
"""

BROKEN = """module broken;
    initial begin
        $display("failures = 0")
    end
endmodule
"""

FATAL = """module fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "sampler never ran");
    end
endmodule
"""


POWER_DOWN = """module power_down;
    initial begin
        $display("FAIL len 3, at 1.000 us: hold rose early");
        $display("FAIL en case len 5, at 2.000 us: discharge did not rise at once with en");
        $display("RUNT pump_clk high pulse of 1.000 ns at 2.000 us");
        $display("FAIL en case len 5, at 2.000 us: pump_clk high pulse of 1.000 ns");
        $display("failures = 3");
        $display("en_failures = 2");
        $display("runt_pulses = 1");
        $finish;
    end
endmodule
"""

POWER_DOWN_FIGURES = (("en_failures", "FAIL en case"), ("runt_pulses", "RUNT"))


def write_bench(folder, top, text, extra=()):
    # place one bench source under folder/tb
    (folder / "tb").mkdir(exist_ok=True)
    (folder / "tb" / f"{top}.sv").write_text(text)
    return Bench(top, (f"tb/{top}.sv",), "failures", "FAIL", extra)


def test_figure_read():
    assert read_figure("running\nfailures = 0\ndone\n", "failures") == 0
    assert read_figure("  unknown_outputs = 12\n", "unknown_outputs") == 12


def test_other_lines_ignored():
    text = "len 500: 70 cases run, 0 failures so far\nfailures_seen = 4\nfailures = 2\nFAIL a\nFAIL b\n"
    assert read_figure(text, "failures", "FAIL") == 2


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = 1.5",
    "failures = -1",
    "failures = 3 of 84",
    "failures: 0",
    "failures=0x",
])
def test_garbled_figure_raises(line):
    with pytest.raises(BenchError):
        read_figure(f"running\n{line}\n", "failures")


def test_missing_figure_raises():
    with pytest.raises(BenchError):
        read_figure("running\nunknown_outputs = 0\n", "failures")


def test_repeated_figure_raises():
    with pytest.raises(BenchError):
        read_figure("failures = 0\nfailures = 0\n", "failures")


def test_zero_beside_reported_failures_raises():
    with pytest.raises(BenchError):
        read_figure("FAIL len 3, at 1.000 us: hold rose early\nfailures = 0\n", "failures", "FAIL")


def test_count_without_reports_raises():
    with pytest.raises(BenchError):
        read_figure("failures = 2\n", "failures", "FAIL")


def test_passing_bench(tmp_path):
    bench = write_bench(tmp_path, "passing", PASSING)
    assert run_bench(bench, tmp_path, tmp_path) == {"failures": 0}


def test_failing_bench_counts(tmp_path):
    bench = write_bench(tmp_path, "failing", FAILING)
    assert run_bench(bench, tmp_path, tmp_path) == {"failures": 1}


def test_failing_compile_raises(tmp_path):
    bench = write_bench(tmp_path, "broken", BROKEN)
    with pytest.raises(BenchError, match="compile"):
        run_bench(bench, tmp_path, tmp_path)


def test_failing_run_raises(tmp_path):
    bench = write_bench(tmp_path, "fatal", FATAL)
    with pytest.raises(BenchError, match="run"):
        run_bench(bench, tmp_path, tmp_path)


def test_missing_source_raises(tmp_path):
    bench = Bench("absent", ("tb/absent.sv",), "failures", "FAIL")
    with pytest.raises(BenchError, match="missing"):
        run_bench(bench, tmp_path, tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    benches = (write_bench(tmp_path, "passing", PASSING),)
    assert main(benches, tmp_path) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"
    assert (tmp_path / "run" / "passing.vvp").is_file()


def test_main_fails_on_broken_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    benches = (write_bench(tmp_path, "passing", PASSING), write_bench(tmp_path, "broken", BROKEN))
    assert main(benches, tmp_path) != 0
    assert "failures = " not in capsys.readouterr().out


def test_power_down_figures(tmp_path):
    bench = write_bench(tmp_path, "power_down", POWER_DOWN, POWER_DOWN_FIGURES)
    assert run_bench(bench, tmp_path, tmp_path) == {"failures": 3, "en_failures": 2, "runt_pulses": 1}


def test_power_down_figure_missing_raises(tmp_path):
    bench = write_bench(tmp_path, "passing", PASSING, POWER_DOWN_FIGURES)
    with pytest.raises(BenchError, match="en_failures"):
        run_bench(bench, tmp_path, tmp_path)


def test_runt_count_without_reports_raises():
    text = "failures = 0\nen_failures = 0\nrunt_pulses = 2\n"
    with pytest.raises(BenchError):
        read_figure(text, "runt_pulses", "RUNT")


def test_en_failures_are_not_legacy_failures():
    text = "FAIL len 3, at 1.000 us: hold rose early\nfailures = 1\nen_failures = 0\n"
    assert read_figure(text, "en_failures", "FAIL en case") == 0


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    benches = (write_bench(tmp_path, "power_down", POWER_DOWN, POWER_DOWN_FIGURES),)
    assert main(benches, tmp_path) == 0
    assert capsys.readouterr().out.splitlines()[-3:] == ["failures = 3", "en_failures = 2", "runt_pulses = 1"]
