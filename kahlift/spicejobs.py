"""Decks and ngspice processes of the command benches."""

import os
import re
import subprocess
import time

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class JobError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise JobError(f"{name} is not set")
    return value


def compose(title, header, netlist, root, parameters, body):
    """A deck that includes the corner header and the cells, sets parameters, then the body.

    The body's title line is dropped, and its relative includes are taken from the project root."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    body_lines = body.splitlines()
    if body_lines and body_lines[0].startswith("*"):
        body_lines = body_lines[1:]
    for line in body_lines:
        if line.lower().startswith(".include "):
            path = line.split(None, 1)[1].strip()
            if not os.path.isabs(path):
                line = f".include {os.path.join(root, path)}"
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_body(root, name):
    path = os.path.join(root, name)
    if not os.path.isfile(path):
        raise JobError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


class Job:
    """One ngspice run of one thread in a folder of its own."""

    def __init__(self, name, folder, deck_text):
        self.name = name
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        self.deck = os.path.join(folder, "run.sp")
        with open(self.deck, "w") as handle:
            handle.write(deck_text)
        self.log = os.path.join(folder, "run.log")
        self.process = None

    def start(self):
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT)
        print(f"started {self.name} in {self.folder}", flush=True)

    def done(self):
        return self.process is not None and self.process.poll() is not None

    def figures(self, names):
        """The figures that the run echoed; a failed run or a missing or empty figure raises."""
        if self.process is None or self.process.poll() is None:
            raise JobError(f"{self.name} has not finished")
        with open(self.log, errors="replace") as handle:
            text = handle.read()
        if self.process.returncode != 0:
            raise JobError(f"{self.name}: ngspice exited with {self.process.returncode} (see {self.log})")
        for marker in ("Error:", "ERROR", "Timestep too small", "failed!"):
            if marker in text:
                line = next(line for line in text.splitlines() if marker in line)
                raise JobError(f"{self.name}: {line.strip()} (see {self.log})")
        found = {}
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise JobError(f"{self.name}: {line.strip()} is not a number") from error
        missing = [name for name in names if name not in found]
        if missing:
            raise JobError(f"{self.name}: no value for {', '.join(missing)} (see {self.log})")
        return {name: found[name] for name in names}


def run_all(jobs, workers):
    """Run jobs with at most workers at a time, in order, and wait for all of them."""
    queue = list(jobs)
    running = []
    while queue or running:
        running = [job for job in running if not job.done()]
        while queue and len(running) < workers:
            job = queue.pop(0)
            job.start()
            running.append(job)
        time.sleep(0.2)
    for job in jobs:
        print(f"finished {job.name} with exit code {job.process.returncode}", flush=True)


def wait(jobs):
    for job in jobs:
        job.process.wait()
        print(f"finished {job.name} with exit code {job.process.returncode}", flush=True)
