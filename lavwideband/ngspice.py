import os
import shutil
import subprocess
from pathlib import Path


# SPICE scale suffixes, lower case
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NgspiceError(RuntimeError):
    pass


def run(deck, folder, timeout=300, name="deck.sp", env=None):
    """Run a deck in batch mode in its folder, on one thread; the output of ngspice is returned."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    # ngspice keeps a second OpenMP thread even at one thread, and its default busy wait made eight parallel runs
    # take ten times as long as one alone; a passive wait brings them to under twice
    env = dict(os.environ, **(env or {}), OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice did not finish in {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    Path(folder, name).with_suffix(".out").write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} in {folder}:\n{output[-2000:]}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "no such vector" in lowered:
            raise NgspiceError(f"ngspice reported '{line.strip()}' in {folder}")
    return output


def read_complex(path, names):
    """Rows of (frequency, {name: complex}) from a wrdata file of complex vectors written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise NgspiceError(f"{path}: empty")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 1 + 2 * len(names):
            raise NgspiceError(f"{path}:{number}: expected {1 + 2 * len(names)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise NgspiceError(f"{path}:{number}: cannot read '{line.strip()}'") from error
        rows.append((values[0], {name: complex(values[1 + 2 * index], values[2 + 2 * index])
                                 for index, name in enumerate(names)}))
    if not rows:
        raise NgspiceError(f"{path}: no data rows")
    return rows


def ac(netlist, vectors, sweep, folder, timeout=300, env=None):
    """An .ac run of a netlist; each vector (an expression such as v(a)) is returned per frequency."""
    names = [f"out{index}" for index in range(len(vectors))]
    assignments = "\n".join(f"let {name} = {vector}" for name, vector in zip(names, vectors))
    deck = (f"* lavwideband ac run\n{netlist}\n.control\nset wr_singlescale\nset wr_vecnames\nac {sweep}\n"
            f"{assignments}\nwrdata ac.txt {' '.join(names)}\n.endc\n.end\n")
    run(deck, folder, timeout, env=env)
    rows = read_complex(Path(folder) / "ac.txt", names)
    return [(frequency, [values[name] for name in names]) for frequency, values in rows]
