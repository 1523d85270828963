import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SETTINGS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
            "TYP_LIB_FILES", "RCX_RULES")


class FlowError(Exception):
    pass


def parse_settings(text):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in SETTINGS:
            values[name] = value.split()
    missing = [name for name in SETTINGS if not values.get(name)]
    if missing:
        raise FlowError("the flow's settings lack " + ", ".join(missing))
    return values


def settings(work_home):
    """The flow's own folders, libraries and extraction rules for a run under work_home."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={Path(work_home).resolve()}"]
    command += [f"print-{name}" for name in SETTINGS]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()[-500:]}")
    return parse_settings(result.stdout)


def existing(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} is missing: {path}")
    return path


def run_openroad(script, environment, log_path):
    """Run one openroad session on one thread; its output goes to log_path and is returned."""
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)]
    result = subprocess.run(command, env={**os.environ, **environment}, capture_output=True,
                            text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad stopped with exit {result.returncode}, see {log_path}")
    return result.stdout
