import argparse
import os
import signal
import sys

STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT)


class CpuTimeError(Exception):
    pass


def read_stat(proc, pid):
    """Start time and user plus system time in clock ticks, or None for a process that is gone
    or cannot be read."""
    try:
        with open(os.path.join(proc, pid, "stat")) as stat:
            line = stat.read()
    except OSError:
        return None

    # The command name is in parentheses and may itself hold spaces and parentheses, so the
    # fields are counted from the last closing one.
    head, close, tail = line.rpartition(")")
    fields = tail.split()
    if not close or "(" not in head or len(fields) < 20:
        raise CpuTimeError(f"{proc}/{pid}/stat is not a stat line: {line!r}")
    try:
        utime, stime, start = int(fields[11]), int(fields[12]), int(fields[19])
    except ValueError as error:
        raise CpuTimeError(f"{proc}/{pid}/stat has a time that is not a count: {line!r}") from error
    return start, utime + stime


def working_folder(proc, pid):
    try:
        folder = os.readlink(os.path.join(proc, pid, "cwd"))
    except OSError:
        return None
    return folder.removesuffix(" (deleted)")


def signoff_dir(proc, pid, root):
    try:
        with open(os.path.join(proc, pid, "environ"), "rb") as environ:
            entries = environ.read().split(b"\0")
    except OSError:
        return None
    for entry in entries:
        if entry.startswith(b"SIGNOFF_DIR="):
            value = os.fsdecode(entry[len(b"SIGNOFF_DIR="):])
            return os.path.normpath(os.path.join(root, value))
    return None


class Watcher:
    def __init__(self, root, proc="/proc", ticks_per_second=None):
        self.proc = proc
        self.root = os.path.abspath(root)
        self.bases = {os.path.join(self.root, "build", "signoff"),
                      os.path.join(os.path.realpath(self.root), "build", "signoff")}
        self.ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
        self.ticks = {}
        self.folders = {}

    def below_signoff(self, folder):
        if folder is None:
            return None
        for base in self.bases:
            if folder == base or folder.startswith(base + os.sep):
                return os.path.relpath(folder, base)
        return None

    def poll(self):
        try:
            pids = [name for name in os.listdir(self.proc) if name.isdigit()]
        except OSError as error:
            raise CpuTimeError(f"cannot list {self.proc}: {error}") from error
        for pid in pids:
            stat = read_stat(self.proc, pid)
            if stat is None:
                continue
            start, ticks = stat
            key = (int(pid), start)
            self.ticks[key] = ticks
            if key in self.folders:
                continue

            # A child of signoff may change its folder and its environment when it starts
            # its program, under the same pid and start time, so a process is looked at
            # until it is placed.
            relative = self.below_signoff(working_folder(self.proc, pid))
            if relative is None:
                relative = self.below_signoff(signoff_dir(self.proc, pid, self.root))
            if relative is not None:
                self.folders[key] = relative

    def rows(self):
        """CPU seconds and distinct run folders of each (config, bench) below build/signoff."""
        seconds, runs = {}, {}
        for key, relative in self.folders.items():
            parts = [] if relative == "." else relative.split(os.sep)
            if len(parts) >= 4 and parts[1] == "spec":
                name = (parts[0], parts[2])
                run = os.sep.join(parts[:4])
            else:
                # A folder outside spec/ is a row of its own, named by its path, so that no CPU
                # goes uncounted wherever signoff lays its work out.
                config = parts[0] if parts else "."
                name = (config, "/".join(parts[1:3]) + "/" if len(parts) > 1 else "./")
                run = relative
            seconds[name] = seconds.get(name, 0.0) + self.ticks[key] / self.ticks_per_second
            runs.setdefault(name, set()).add(run)
        return {name: (seconds[name], len(runs[name])) for name in seconds}


def table(rows, interval):
    names = sorted(rows)
    config_width = max([len("config")] + [len(config) for config, _ in names])
    bench_width = max([len("bench")] + [len(bench) for _, bench in names])
    lines = ["CPU time of each bench below build/signoff, summed over its runs",
             f"{'config':<{config_width}}  {'bench':<{bench_width}}  {'runs':>5}  {'CPU min':>9}"]
    total = 0.0
    for config, bench in names:
        seconds, runs = rows[config, bench]
        total += seconds
        lines.append(f"{config:<{config_width}}  {bench:<{bench_width}}  {runs:>5}  "
                     f"{seconds / 60:>9.2f}")
    lines.append(f"{'total':<{config_width}}  {'':<{bench_width}}  {'':>5}  {total / 60:>9.2f}")
    lines.append(f"Measured as user plus system time from /proc every {interval:g} s, each "
                 "process placed by its working folder or else its SIGNOFF_DIR.")
    lines.append("A process keeps its figure from the last poll that saw it, so it may lose up "
                 "to one interval, and one shorter than an interval may be missed.")
    lines.append("A bench ending in / is a folder outside spec/, whose runs are its distinct "
                 "working folders. Processes outside build/signoff, signoff's own among them, "
                 "are not in the table.")
    return "\n".join(lines) + "\n"


def write_report(path, text):
    # the report appears whole or not at all
    partial = path + ".partial"
    with open(partial, "w") as report:
        report.write(text)
    os.replace(partial, path)


def watch(watcher, interval, parent=None):
    """Polls until SIGTERM or SIGINT arrives, or the parent process is gone, then polls once
    more."""
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)
    try:
        while True:
            watcher.poll()
            if parent is not None and os.getppid() != parent:
                return
            if signal.sigtimedwait(STOP_SIGNALS, interval) is not None:
                watcher.poll()
                return
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lerpcurrent.cputime",
                                     description="CPU time of each bench while signoff runs")
    parser.add_argument("--root", required=True, help="project root, which holds build/signoff")
    parser.add_argument("--report", required=True, help="file for the table, written when stopped")
    parser.add_argument("--proc", default="/proc")
    parser.add_argument("--interval", type=float, default=1.0)
    args = parser.parse_args(argv[1:])
    if not args.interval > 0:
        parser.error(f"the interval {args.interval} s is not above zero")

    watcher = Watcher(args.root, args.proc)
    try:
        watch(watcher, args.interval, parent=os.getppid())
        write_report(args.report, table(watcher.rows(), args.interval))
    except (CpuTimeError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
