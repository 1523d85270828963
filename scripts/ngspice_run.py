"""Running ngspice from a command bench, in the run folder that signoff gives."""

import os
import pathlib
import re
import subprocess
import time

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small|no simulations run", re.M | re.I)
# a co-simulator that did not start: ngspice goes on with no ports on the XSPICE side, and a
# controller waiting on them can leave the run asleep for good, so the run is stopped at once
COSIMULATOR_FAILURE = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator")
# how often a running log is read for that message
WATCH_SECONDS = 0.2


class SimulationError(Exception):
    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def write_spiceinit(folder):
    """One thread and the kit's compiled device models, as in signoff's own runs."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Run:
    """One batch ngspice run of NAME.sp in the folder, started at once."""

    def __init__(self, folder, name, text):
        self.folder = pathlib.Path(folder)
        self.name = name
        (self.folder / f"{name}.sp").write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log_file = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                        stdout=self.log_file, stderr=subprocess.STDOUT)

    def finish(self):
        """Wait for the run; return its log and CPU seconds, or raise if it failed. A run whose
        co-simulator did not start is stopped as soon as its log says so."""
        position, cosimulator = 0, None
        while True:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                break
            with open(self.log_path, "rb") as log:
                # the last read's tail again, so that a line it cut is seen whole
                log.seek(max(position - 200, 0))
                text = log.read().decode(errors="replace")
                position = log.tell()
            cosimulator = COSIMULATOR_FAILURE.search(text)
            if cosimulator:
                self.process.kill()
                _, status, usage = os.wait4(self.process.pid, 0)
                break
            time.sleep(WATCH_SECONDS)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log_file.close()
        log = self.log_path.read_text(errors="replace")
        cpu = usage.ru_utime + usage.ru_stime
        cosimulator = cosimulator or COSIMULATOR_FAILURE.search(log)
        if cosimulator:
            raise SimulationError(f"the co-simulator of {self.name} did not start ('{cosimulator.group(0)}'); "
                                  f"see {self.log_path}", cpu)
        if self.process.returncode or FAILURE.search(log):
            raise SimulationError(f"ngspice failed on {self.name}; see {self.log_path}", cpu)
        return log, cpu


def bench_deck(path, header, netlist):
    """A plain deck of the project with the corner's models and cells included after its title
    and its own includes made absolute, for a command bench to run in its folder."""
    root = pathlib.Path(__file__).resolve().parent.parent
    lines = pathlib.Path(path).read_text().splitlines()
    body = [re.sub(r"^\.include (\S+)", lambda found: f".include {root / found.group(1)}", line)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(folder, name, text):
    """Run NAME.sp to the end; return its log and CPU seconds."""
    return Run(folder, name, text).finish()
