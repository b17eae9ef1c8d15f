# =============================================================================
# test_cpu_table.py  known-answer tests of the CI run's CPU table
# =============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import cpu_table  # noqa: E402

T0 = 1_798_000_000.0


def record(pid, ppid, command, start, elapsed_s, user_ticks, system_ticks, version=3):
    return cpu_table.RECORD.pack(0, version, 0, 0, 0, 0, pid, ppid, int(start), elapsed_s * 100.0,
                                 user_ticks, system_ticks, 0, 0, 0, 0, 0, 0, command.encode())


def touch(path, when, text=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (when, when))


# -----------------------------------------------------------------------------
# Accounting records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [(100, 100), ((1 << 13) | 5, 40), ((2 << 13) | 1, 64), (0, 0)])
def test_comp_t_decodes_the_octal_exponent(value, expected):
    assert cpu_table.comp_t(value) == expected


def test_records_give_cpu_and_span(tmp_path):
    path = tmp_path / "pacct"
    path.write_bytes(record(10, 1, "ngspice", T0, 12.5, 250, 50) + record(11, 10, "sh", T0 + 3, 0.2, 1, 0))
    first, second = cpu_table.read_accounting(path)
    assert (first.pid, first.ppid, first.command) == (10, 1, "ngspice")
    assert first.cpu == pytest.approx(3.0)
    assert first.elapsed == pytest.approx(12.5)
    assert first.start == T0
    assert second.cpu == pytest.approx(0.01)


def test_truncated_or_foreign_records_fail(tmp_path):
    path = tmp_path / "pacct"
    path.write_bytes(record(10, 1, "ngspice", T0, 1.0, 1, 1)[:-3])
    with pytest.raises(cpu_table.TableError, match="whole"):
        cpu_table.read_accounting(path)
    path.write_bytes(record(10, 1, "ngspice", T0, 1.0, 1, 1, version=2))
    with pytest.raises(cpu_table.TableError, match="version 2"):
        cpu_table.read_accounting(path)


# -----------------------------------------------------------------------------
# Steps and commands
# -----------------------------------------------------------------------------

def test_steps_are_read_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text(f"tests {T0} 20.5 18.0 1.5\ntripler {T0 + 30} 600 4000 60\n")
    steps = cpu_table.read_steps(path)
    assert [(s.name, s.wall, s.cpu) for s in steps] == [("tests", 20.5, 19.5), ("tripler", 600.0, 4060.0)]
    path.write_text(f"tests {T0} 20.5 eighteen 1.5\n")
    with pytest.raises(cpu_table.TableError, match="unparsed"):
        cpu_table.read_steps(path)
    path.write_text("")
    with pytest.raises(cpu_table.TableError, match="no step"):
        cpu_table.read_steps(path)


@pytest.mark.parametrize("command, name", [
    ("cd /x/run && stdbuf -oL ngspice -b /x/run/run.sp", "ngspice"),
    ("cd /x && bash -e -o pipefail -c 'python3 benches/measure.py chain'", "bash"),
    ("cd /x && magic -dnull -noconsole -rcfile a.magicrc extract.tcl", "magic"),
])
def test_program_is_the_accounted_name(command, name):
    assert cpu_table.program(command) == name


# -----------------------------------------------------------------------------
# Matching and the table
# -----------------------------------------------------------------------------

def runs_and_processes(order):
    runs = [cpu_table.Run("tripler", "chain", "ngspice", T0 + 0.2, T0 + 10.6, Path("a")),
            cpu_table.Run("tripler", "fault coil", "ngspice", T0 + 0.2, T0 + 30.4, Path("b"))]
    timer = cpu_table.Process(100, 1, "time", T0 - 1, 60.0, 0.0)
    signoff = cpu_table.Process(101, 100, "python3", T0 - 1, 59.0, 2.0)
    processes = [timer, signoff,
                 cpu_table.Process(1, 101, "ngspice", T0, 10.0, 9.0),
                 cpu_table.Process(2, 101, "ngspice", T0, 30.0, 29.0),
                 cpu_table.Process(3, 101, "python3", T0, 10.0, 1.0),
                 cpu_table.Process(4, 55, "ngspice", T0, 30.0, 30.0)]     # another user's run
    return runs[::order], processes[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_each_run_takes_the_process_that_ends_with_it(order):
    runs, processes = runs_and_processes(order)
    owned = cpu_table.step_processes(cpu_table.Step("tripler", T0 - 1, 60.0, 100.0), processes)
    assert 4 not in {process.pid for process in owned}
    matched = cpu_table.match(runs, owned)
    assert {runs[r].group: process.pid for r, process in matched.items()} == {"chain": 1, "fault coil": 2}


@pytest.mark.parametrize("order", [1, -1])
def test_table_rows_sum_to_the_step(order):
    runs, processes = runs_and_processes(order)
    steps = [cpu_table.Step("tripler", T0 - 1, 60.0, 100.0)]
    rows, unmatched = cpu_table.table(steps, runs, processes)
    assert unmatched == []
    assert [(group, count) for _, group, count, _ in rows] == [("chain", 1), ("fault coil", 1), ("rest of the step", None)]
    assert [cpu for *_, cpu in rows] == pytest.approx([9.0, 29.0, 62.0])
    assert sum(cpu for *_, cpu in rows) == pytest.approx(100.0)


def test_a_run_with_no_process_stays_in_the_rest():
    runs, processes = runs_and_processes(1)
    rows, unmatched = cpu_table.table([cpu_table.Step("tripler", T0 - 1, 60.0, 100.0)], runs,
                                      [p for p in processes if p.pid != 2])
    assert [run.group for run in unmatched] == ["fault coil"]
    assert rows[-1][3] == pytest.approx(91.0)


def test_a_step_without_its_timer_fails():
    runs, processes = runs_and_processes(1)
    with pytest.raises(cpu_table.TableError, match="no timer"):
        cpu_table.table([cpu_table.Step("tripler", T0 + 300, 60.0, 100.0)], runs, processes)


def test_folders_give_benches_and_faults(tmp_path):
    config = tmp_path / "tripler"
    touch(config / "spec/chain/tt/run.log.cmd", T0, "cd x && stdbuf -oL ngspice -b x/run.sp")
    touch(config / "spec/chain/tt/run.log", T0 + 10)
    touch(config / "spec/chain/tt/post.log.cmd", T0 + 10, "cd x && bash -e -o pipefail -c 'python3 m.py'")
    touch(config / "spec/chain/tt/post.log", T0 + 11)
    touch(config / "spec/model/tt/chain/worker.sp", T0 + 20)
    touch(config / "spec/model/tt/chain/worker.log", T0 + 35)
    touch(config / "faults/coil/run/spec/model/tt/transfer/worker.sp", T0 + 40)
    touch(config / "faults/coil/run/spec/model/tt/transfer/worker.log", T0 + 42)
    runs = cpu_table.find_runs(config, "tripler")
    assert sorted((run.group, run.end - run.start) for run in runs) == [
        ("chain", 10.0), ("fault coil", 2.0), ("model", 15.0)]


def test_main_prints_the_table_and_fails_without_input(tmp_path, capsys):
    config = tmp_path / "signoff" / "tripler"
    touch(config / "spec/chain/tt/run.log.cmd", T0 + 0.3, "cd x && stdbuf -oL ngspice -b x/run.sp")
    touch(config / "spec/chain/tt/run.log", T0 + 12.3)
    (tmp_path / "pacct").write_bytes(record(5, 1, "time", T0 - 1, 20.0, 0, 0) + record(6, 5, "python3", T0 - 1, 19.0, 50, 0)
                                     + record(7, 6, "ngspice", T0, 12.0, 1100, 20))
    (tmp_path / "times.txt").write_text(f"tests {T0 - 30} 20 15 1\ntripler {T0 - 1} 20 13.2 0.3\n")
    arguments = ["table", "--accounting", str(tmp_path / "pacct"), "--times", str(tmp_path / "times.txt"),
                 "--runs", str(tmp_path / "signoff")]
    assert cpu_table.main(arguments) == 0
    out = capsys.readouterr().out
    assert "| tripler | chain | 1 | 0.19 |" in out
    assert "| tripler | rest of the step |  | 0.04 |" in out
    assert "| tests | whole step |  | 0.27 |" in out
    assert "| all steps | | | 0.49 |" in out
    (tmp_path / "pacct").unlink()
    assert cpu_table.main(arguments) == 1
    assert "error" in capsys.readouterr().err
