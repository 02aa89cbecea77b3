import concurrent.futures
import os
import re
import shutil
import subprocess
import threading

from . import waveform

LEAF_INCLUDE = re.compile(r"^\.include \$ROOT/design/(ota|integrator|mirror|comparator|bias)\.spice\s*$", re.M)
POSITIVE = re.compile(r"[1-9][0-9]*")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise waveform.WaveformError(f"{name} is not set")
    return value


class Runner:
    """ngspice runs, each a deck of the kit header, the cells and a bench body in a folder of its own."""

    def __init__(self, folder):
        self.folder = folder
        with open(environment("SIGNOFF_HEADER")) as handle:
            self.header = handle.read()

    def mismatch_header(self, seed):
        if ".param MC_MM_SWITCH=0" not in self.header or not re.search(r"seed=\d+", self.header):
            raise waveform.WaveformError("kit header has no mismatch switch or seed")
        text = self.header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        return re.sub(r"seed=\d+", f"seed={seed}", text)

    def prepare(self, name, body, header=None):
        """Write a run's header and deck into a new folder; returns what run_side_by_side takes."""
        folder = os.path.join(self.folder, name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        body = LEAF_INCLUDE.sub("", body)
        body = body.replace("$ROOT", os.getcwd()).replace("$PDK_ROOT", environment("PDK_ROOT"))
        title, _, rest = body.partition("\n")
        with open(os.path.join(folder, f"{name}.header.spice"), "w") as handle:
            handle.write(header or self.header)
        deck = os.path.join(folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{title}\n.include {name}.header.spice\n.include {environment('SIGNOFF_NETLIST')}\n{rest}")
            if not rest.rstrip().endswith(".end"):
                handle.write("\n.end\n")
        return name, ["ngspice", "-b", deck], folder

    def path(self, name, file):
        return os.path.join(self.folder, name, file)


def affinity_cores():
    return len(os.sched_getaffinity(0))


def granted_cores():
    """Cores for this bench's runs: signoff's grant in OMP_NUM_THREADS, else the affinity, never past it."""
    affinity = affinity_cores()
    value = os.environ.get("OMP_NUM_THREADS")
    if value is None:
        return affinity
    if not POSITIVE.fullmatch(value):
        raise waveform.WaveformError(f"OMP_NUM_THREADS is {value!r}, not a positive integer")
    return min(int(value), affinity)


def run_side_by_side(runs, limit=None):
    """Output of each (name, command, folder), at most `limit` at once and started in order.

    The limit defaults to the granted cores and never exceeds the affinity. A failed run ends the others and
    raises.
    """
    if limit is None:
        limit = granted_cores()
    elif not isinstance(limit, int) or isinstance(limit, bool) or limit < 1:
        raise waveform.WaveformError(f"{limit!r} runs at once is not a positive integer")
    limit = min(limit, affinity_cores())
    lock = threading.Lock()
    started = []
    stopping = threading.Event()

    def one(name, command, folder):
        log_path = os.path.join(folder, f"{name}.log")
        with open(log_path, "w") as log:
            with lock:
                if stopping.is_set():
                    return None
                process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
                started.append(process)
            process.wait()
        with open(log_path) as handle:
            output = handle.read()
        if process.returncode != 0 or re.search(r"^\s*Error", output, re.M):
            raise waveform.WaveformError(f"ngspice failed on {name}: see {log_path}")
        return output

    outputs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=limit) as pool:
        futures = {pool.submit(one, *run): run[0] for run in runs}
        try:
            for future in concurrent.futures.as_completed(futures):
                outputs[futures[future]] = future.result()
        except BaseException:
            with lock:
                stopping.set()
                for process in started:
                    if process.poll() is None:
                        process.kill()
            pool.shutdown(cancel_futures=True)
            raise
    return {name: outputs[name] for name, _, _ in runs}


def read_deck(path):
    if not os.path.exists(path):
        raise waveform.WaveformError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()
