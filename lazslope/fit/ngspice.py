import concurrent.futures
import dataclasses
import multiprocessing
import os
import pathlib
import shutil
import subprocess

from .kit import FitError

# A run that hangs must fail the fit rather than stall make; the longest deck takes about a minute
TIMEOUT_S = 1200

# ngspice 45 falls back to a short transient when an operating point fails, and its end state need not be a DC
# solution. Decks switch that off, so that a point that fails prints no value at all.
NO_TRANSIENT = "optran 1 1 1 0 10u 0"

_folder = None


def dc_sweep(source, values):
    """The dc command of a sweep over evenly spaced values, rising or falling."""
    step = round(values[1] - values[0], 6)
    return f"dc {source} {values[0]:g} {values[-1]:g} {step:g}"


@dataclasses.dataclass(frozen=True)
class Job:
    name: str
    deck: str


def workers_default():
    return max(1, len(os.sched_getaffinity(0)))


def _start(base, counter, lock, spiceinit):
    global _folder
    with lock:
        index = counter.value
        counter.value += 1
    _folder = pathlib.Path(base) / f"worker-{index}"
    shutil.rmtree(_folder, ignore_errors=True)
    _folder.mkdir(parents=True)
    (_folder / ".spiceinit").write_text(spiceinit)


def _run(ngspice, job):
    deck = _folder / "deck.cir"
    deck.write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(_folder))
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=_folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise FitError(f"ngspice ran longer than {TIMEOUT_S} s for {job.name}") from None
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise FitError(f"ngspice failed with exit status {done.returncode} for {job.name}:\n{tail}")
    return done.stdout


def run(jobs, kit, folder, workers=None, ngspice="ngspice"):
    """Run each deck in batch mode, one thread and one run folder per worker, and return the outputs in order."""
    if workers is not None and workers < 1:
        raise FitError(f"the number of ngspice workers must be 1 or more, not {workers}")
    executable = shutil.which(ngspice)
    if not executable:
        raise FitError(f"{ngspice} is not on PATH; the fit needs ngspice")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = min(workers or workers_default(), max(1, len(jobs)))
    context = multiprocessing.get_context("fork")
    counter = context.Value("i", 0)
    lock = context.Lock()
    with concurrent.futures.ProcessPoolExecutor(workers, mp_context=context, initializer=_start,
                                                initargs=(folder, counter, lock, kit.spiceinit())) as pool:
        futures = [pool.submit(_run, executable, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
