import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


# DECK PIECES

DRIVER = """
.subckt bench_inv vdd vss in out wp=2 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bench_inv
"""


LEVELS = ("kq_vco", "kq_core")


def level_path(env, cell):
    """The run's own copy of an upper level, taken once at the start of the run."""
    copy = Path(env["SIGNOFF_DIR"]) / f"{cell}.spice"
    if not copy.is_file():
        copy.write_text((ROOT / "ip" / f"{cell}.spice").read_text())
    return copy


def header(env):
    levels = "\n".join(f".include {level_path(env, cell)}" for cell in LEVELS)
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{levels}\n{DRIVER}"


def cell_source(cell):
    """Where a cell's port list is read: the run's netlist and level copies, else ip/.

    Other parts edit ip/ while a long run goes on, so a run reads the copies it simulates.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and os.environ.get("SIGNOFF_DIR"):
        if cell in LEVELS:
            return level_path(os.environ, cell)
        return Path(netlist)
    return ROOT / "ip" / f"{cell}.spice"


def ports(cell):
    """Port names of a subcircuit, read from the netlist that the run simulates."""
    path = cell_source(cell)
    text = path.read_text()
    found = re.search(rf"^\.subckt\s+{cell}\b(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError(f"{path}: no .subckt line for {cell}")
    names = found.group(1).replace("\n+", " ").split()
    if not names or any("=" in name for name in names):
        raise BenchError(f"{path}: unexpected port list {names}")
    return [name.lower() for name in names]


def instance(name, cell, nets):
    """One instance with every port named; a port missing from nets is an error."""
    missing = [port for port in ports(cell) if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports the bench does not drive: {' '.join(missing)}")
    return f"{name} " + " ".join(nets[port] for port in ports(cell)) + f" {cell}"


def code_pins(values):
    """DC code pins through 1 kOhm from the bench rails."""
    lines = ["Vhi bench_hi 0 {vdd}", "Vlo bench_lo 0 0"]
    for pin, level in values.items():
        rail = "bench_hi" if level else "bench_lo"
        lines.append(f"Rcode_{pin} {pin} {rail} 1k")
    return "\n".join(lines)


def bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def gain_bits():
    return sum(1 for port in ports("kq_cp") if re.fullmatch(r"g\d", port))


def same_names(names, **renamed):
    return {name: name for name in names} | renamed


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ngspice goes on past a netlist line it cannot read, so such a warning fails the run as an error does
FAILED_LINE = re.compile(r"error|fatal|is not a valid .* line, ignored|simulation\(s\) aborted|timestep too small|"
                         r"no such command|undefined parameter|unable to open", re.IGNORECASE)


def timed_ngspice(deck_text, name, directory):
    """One ngspice run -> (log text, CPU seconds of that process alone).

    The process is reaped with wait4, because the model's block runs may have their own ngspice running
    at the same time, and the children's total would count them too.
    """
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    log = directory / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=directory, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if FAILED_LINE.search(line.lower().replace("reltol", ""))][:5]
    if process.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed or process.returncode}")
    return text, usage.ru_utime + usage.ru_stime


def run_ngspice(deck_text, name, directory):
    return timed_ngspice(deck_text, name, directory)[0]


# ngspice -p goes on to its prompt when it cannot read the deck
NOT_LOADED = re.compile(r"no such file or directory|can't open|cannot open", re.IGNORECASE)


class Session:
    """One ngspice process in pipe mode (ngspice -p) on one deck, for benches that run many analyses on one
    circuit, so that a mismatch sample or a paused transient stays the same between commands.

    Each command ends with an echoed marker, and its output is read up to the marker. Every command, its
    output and its wall time go to the session's log. A line that matches failed (FAILED_LINE unless the
    bench gives its own) fails the command.
    """

    def __init__(self, deck_text, name, directory, failed=FAILED_LINE):
        self.directory = Path(directory)
        self.failed = failed
        self.count = 0
        self.usage = None
        deck = self.directory / f"{name}.sp"
        deck.write_text(deck_text)
        self.log = open(self.directory / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=self.directory,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        try:
            loaded = self.command("set num_threads=1\nset filetype=binary")
            missing = [line for line in loaded if NOT_LOADED.search(line)]
            if missing:
                raise BenchError(f"ngspice did not load {deck}: {missing[:2]}")
        except BaseException:
            self.kill()
            raise

    def command(self, text):
        """Send one or more command lines -> their output lines; a failed line raises BenchError."""
        if not isinstance(text, str):
            text = "\n".join(text)
        self.count += 1
        marker = f"@@session{self.count}@@"
        began = time.perf_counter()
        self.log.write("".join(f"> {line}\n" for line in text.splitlines()))
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("\n".join(output) + "\n")
                self.log.flush()
                first = text.splitlines()[0] if text else "start"
                raise BenchError(f"ngspice ended during {first!r}, see {self.log.name}")
            if line.strip() == marker:
                break
            output.append(line.rstrip("\n"))
        self.log.write("\n".join(output) + f"\n> wall {time.perf_counter() - began:.3f} s\n")
        self.log.flush()
        bad = [line for line in output if self.failed.search(line.lower().replace("reltol", ""))]
        if bad:
            first = text.splitlines()[0] if text else "start"
            raise BenchError(f"ngspice failed on {first!r}: {bad[:3]}")
        return output

    def close(self):
        """Quit ngspice -> the CPU seconds of that process alone; a non-zero exit raises BenchError."""
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        if self.process.returncode != 0:
            raise BenchError(f"ngspice exited with {self.process.returncode}, see {self.log.name}")
        return usage.ru_utime + usage.ru_stime

    def kill(self):
        """End the process if it still runs (after a failure), and close the log."""
        if self.process.poll() is None and self.process.returncode is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()


def side_by_side(calls, workers=2):
    """Results of independent calls (function, *args) in their order, at most workers of them at a time.

    The first failure is raised once every call has ended, so no ngspice is left running behind it.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(*call) for call in calls]
        wait(futures)
    return [future.result() for future in futures]


def run_bench(main, name):
    """A bench's main, ending with status 1 and one line on stderr on a bench error, a bad value or a
    missing file."""
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
