import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lerpcurrent import cputime
from lerpcurrent.cputime import CpuTimeError

TICKS = 100


def stat_line(pid, utime, stime, start, name="ngspice"):
    fields = ["S", "1", str(pid), str(pid), "0", "-1", "4194304", "0", "0", "0", "0",
              str(utime), str(stime), "0", "0", "20", "0", "1", "0", str(start), "0", "0"]
    return f"{pid} ({name}) " + " ".join(fields) + "\n"


class FakeProc:
    def __init__(self, folder):
        self.path = folder / "proc"
        self.path.mkdir()

    def process(self, pid, utime, stime=0, start=1000, cwd=None, environ=None, name="ngspice"):
        folder = self.path / str(pid)
        folder.mkdir(exist_ok=True)
        (folder / "stat").write_text(stat_line(pid, utime, stime, start, name))
        if (folder / "cwd").is_symlink():
            (folder / "cwd").unlink()
        if cwd is not None:
            os.symlink(cwd, folder / "cwd")
        if environ is not None:
            (folder / "environ").write_bytes(b"".join(f"{entry}\0".encode() for entry in environ))
        return folder


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "project"
    (root / "build" / "signoff").mkdir(parents=True)
    return FakeProc(tmp_path), root


def run_folder(root, *parts):
    return str(root / "build" / "signoff" / Path(*parts))


def watcher(proc, root):
    return cputime.Watcher(str(root), str(proc.path), ticks_per_second=TICKS)


def test_two_runs_of_one_bench_add_up(tree):
    proc, root = tree
    proc.process(201, 3000, 600, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    proc.process(202, 1200, 0, cwd=run_folder(root, "lerpcurrent", "spec", "top", "ss"))
    proc.process(203, 600, 0, cwd=run_folder(root, "lerpcurrent", "spec", "array", "tt"))
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (48.0, 2), ("lerpcurrent", "array"): (6.0, 1)}


def test_a_process_seen_twice_keeps_its_latest_figure(tree):
    proc, root = tree
    folder = run_folder(root, "lerpcurrent", "spec", "top", "tt")
    proc.process(201, 1000, cwd=folder)
    watch = watcher(proc, root)
    watch.poll()
    proc.process(201, 2500, 500, cwd=folder)
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (30.0, 1)}


def test_a_reused_pid_with_another_start_time_counts_twice(tree):
    proc, root = tree
    proc.process(201, 1000, start=1000, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    watch = watcher(proc, root)
    watch.poll()
    proc.process(201, 400, start=9000, cwd=run_folder(root, "lerpcurrent", "spec", "top", "ff"))
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (14.0, 2)}


def test_a_process_keeps_its_figure_after_it_is_gone(tree):
    proc, root = tree
    folder = proc.process(201, 1000, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    watch = watcher(proc, root)
    watch.poll()
    for name in ("stat", "cwd"):
        (folder / name).unlink()
    folder.rmdir()
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (10.0, 1)}


def test_a_command_bench_is_placed_by_its_signoff_dir(tree):
    proc, root = tree
    logic = run_folder(root, "lerpcurrent", "spec", "logic", "tt")
    proc.process(301, 500, cwd=str(root), name="vvp", environ=["HOME=/tmp", f"SIGNOFF_DIR={logic}"])
    proc.process(302, 700, cwd=str(root), name="python3",
                 environ=["SIGNOFF_DIR=build/signoff/lerpcurrent/spec/model/s3"])
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "logic"): (5.0, 1), ("lerpcurrent", "model"): (7.0, 1)}


def test_the_working_folder_comes_before_signoff_dir(tree):
    proc, root = tree
    proc.process(301, 500, cwd=run_folder(root, "lc_array", "cells", "lc_array"), name="magic",
                 environ=[f"SIGNOFF_DIR={run_folder(root, 'lc_array', 'spec', 'array', 'tt')}"])
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lc_array", "cells/lc_array/"): (5.0, 1)}


def test_a_process_is_placed_once_it_enters_its_run_folder(tree):
    # a child of signoff before and after it starts ngspice, under one pid and start time
    proc, root = tree
    proc.process(401, 2, cwd=str(root), name="python3", environ=["HOME=/tmp"])
    watch = watcher(proc, root)
    watch.poll()
    proc.process(401, 900, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (9.0, 1)}


def test_folders_outside_spec_get_rows_of_their_own(tree):
    proc, root = tree
    proc.process(501, 300, cwd=run_folder(root, "lc_array", "cells", "lc_array"))
    proc.process(502, 100, cwd=run_folder(root, "lc_array", "drc"))
    proc.process(503, 200, cwd=run_folder(root, "lerpcurrent", "faults", "lost_unit", "a", "b"))
    proc.process(504, 400, cwd=run_folder(root, "lerpcurrent", "faults", "lost_unit", "c"))
    proc.process(505, 50, cwd=run_folder(root, "lerpcurrent", "spec", "top"))
    proc.process(506, 60, cwd=run_folder(root, "lerpcurrent"))
    proc.process(507, 70, cwd=run_folder(root))
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lc_array", "cells/lc_array/"): (3.0, 1),
                            ("lc_array", "drc/"): (1.0, 1),
                            ("lerpcurrent", "faults/lost_unit/"): (6.0, 2),
                            ("lerpcurrent", "spec/top/"): (0.5, 1),
                            ("lerpcurrent", "./"): (0.6, 1),
                            (".", "./"): (0.7, 1)}


def test_processes_outside_build_signoff_are_left_out(tree, tmp_path):
    proc, root = tree
    proc.process(601, 5000, cwd=str(root), name="signoff", environ=["HOME=/tmp"])
    proc.process(602, 5000, cwd=str(root / "build" / "signoffs" / "x" / "spec" / "top" / "tt"))
    proc.process(603, 5000, cwd=str(tmp_path), environ=["SIGNOFF_DIR=/elsewhere/spec/top/tt"])
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {}


def test_a_deleted_run_folder_still_places_its_process(tree):
    proc, root = tree
    proc.process(701, 800, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt") + " (deleted)")
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (8.0, 1)}


def test_a_command_name_with_spaces_and_parentheses(tree):
    proc, root = tree
    proc.process(801, 250, 50, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"),
                 name="a) (b c")
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (3.0, 1)}


def test_unreadable_and_vanished_processes_are_skipped(tree):
    proc, root = tree
    folder = run_folder(root, "lerpcurrent", "spec", "top", "tt")
    proc.process(901, 1000, cwd=folder)
    (proc.path / "902").mkdir()
    os.symlink(proc.path / "gone" / "stat", proc.path / "902" / "stat")
    (proc.path / "903").mkdir()
    (proc.path / "903" / "stat").mkdir()
    proc.process(904, 1000)
    os.symlink(proc.path / "gone" / "cwd", proc.path / "904" / "cwd")
    (proc.path / "904" / "environ").mkdir()
    watch = watcher(proc, root)
    watch.poll()
    assert watch.rows() == {("lerpcurrent", "top"): (10.0, 1)}


@pytest.mark.parametrize("line", ["", "garbage\n", "901 (ngspice S 1 2 3\n",
                                  "901 (ngspice) S 1 2 3\n",
                                  stat_line(901, "x", 0, 1000), stat_line(901, 10, 0, "1e3")])
def test_a_malformed_stat_line_fails_loudly(tree, line):
    proc, root = tree
    folder = proc.process(901, 1000, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    (folder / "stat").write_text(line)
    with pytest.raises(CpuTimeError):
        watcher(proc, root).poll()


def test_a_missing_proc_fails_loudly(tmp_path):
    with pytest.raises(CpuTimeError):
        cputime.Watcher(str(tmp_path), str(tmp_path / "proc")).poll()


def test_table_gives_each_row_and_the_total():
    text = cputime.table({("lerpcurrent", "top"): (1800.0, 21), ("lc_array", "drc/"): (30.0, 1)},
                         1.0)
    lines = text.splitlines()
    assert lines[2].split() == ["lc_array", "drc/", "1", "0.50"]
    assert lines[3].split() == ["lerpcurrent", "top", "21", "30.00"]
    assert lines[4].split() == ["total", "30.50"]
    assert "every 1 s" in lines[5]


def test_watch_stops_when_its_parent_is_gone(tree):
    proc, root = tree
    proc.process(201, 1000, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    watch = watcher(proc, root)
    cputime.watch(watch, 0.1, parent=-1)
    assert watch.rows() == {("lerpcurrent", "top"): (10.0, 1)}


@pytest.mark.parametrize("interval", ["0", "-1", "nan"])
def test_main_rejects_an_interval_that_is_not_above_zero(tmp_path, interval):
    with pytest.raises(SystemExit) as stop:
        cputime.main(["cputime", "--root", str(tmp_path), "--report", str(tmp_path / "r.txt"),
                      "--interval", interval])
    assert stop.value.code == 2


def start_watcher(proc, root, report):
    environment = dict(os.environ, PYTHONPATH=str(Path(cputime.__file__).parent.parent))
    return subprocess.Popen([sys.executable, "-m", "lerpcurrent.cputime", "--root", str(root),
                             "--report", str(report), "--proc", str(proc.path),
                             "--interval", "0.1"],
                            env=environment, stderr=subprocess.PIPE, text=True)


def test_the_watcher_writes_its_table_when_stopped(tree, tmp_path):
    proc, root = tree
    ticks = os.sysconf("SC_CLK_TCK")
    folder = run_folder(root, "lerpcurrent", "spec", "top", "tt")
    proc.process(201, 60 * ticks, cwd=folder)
    report = tmp_path / "cputime.txt"
    watcher_process = start_watcher(proc, root, report)
    time.sleep(1.0)
    proc.process(201, 120 * ticks, cwd=folder)
    watcher_process.send_signal(signal.SIGTERM)
    _, errors = watcher_process.communicate(timeout=30)
    assert watcher_process.returncode == 0, errors
    rows = [line.split() for line in report.read_text().splitlines()
            if line.startswith("lerpcurrent")]
    assert rows == [["lerpcurrent", "top", "1", "2.00"]]


def test_the_watcher_writes_no_table_when_it_fails(tree, tmp_path):
    proc, root = tree
    folder = proc.process(201, 100, cwd=run_folder(root, "lerpcurrent", "spec", "top", "tt"))
    (folder / "stat").write_text("garbage\n")
    report = tmp_path / "cputime.txt"
    watcher_process = start_watcher(proc, root, report)
    _, errors = watcher_process.communicate(timeout=30)
    assert watcher_process.returncode == 1
    assert "not a stat line" in errors
    assert not report.exists()
