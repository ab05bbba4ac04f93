# Netlist and ngspice helpers for the command benches

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def say(text):
    # one write a line, so that lines from parallel runs do not interleave
    sys.stderr.write(f"# {text}\n")
    sys.stderr.flush()


def bench_env(name):
    """Work folder, header, netlist, supply and corner that signoff hands a command bench."""
    try:
        env = {"workdir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
               "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
               "osdi": Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"}
    except KeyError as missing:
        sys.exit(f"{name} bench: environment variable {missing} is not set")
    except ValueError:
        sys.exit(f"{name} bench: SIGNOFF_VDD is not a number")
    env["workdir"].mkdir(parents=True, exist_ok=True)
    (env["workdir"] / ".spiceinit").write_text(SPICEINIT.format(osdi=env["osdi"], root=ROOT))
    return env


# netlist text

def spice_number(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if not match:
        raise ValueError(f"cannot read the number {token!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def instance(line):
    """Name, nets, model and parameters of one instance line."""
    tokens = line.split(";")[0].split()
    words = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    return words[0], words[1:-1], words[-1], params


def subckt_body(text, name):
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ValueError(f"no subcircuit {name}")
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return lines[start], body
        if line.startswith("+"):
            body[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            body.append(line)
    raise ValueError(f"subcircuit {name} has no .ends")


def read_netlist(path, seen=None):
    """The netlist text with its .include files expanded."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return ""
    seen.add(path)
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if target.exists() and target.suffix != ".lib":
                parts.append(read_netlist(target, seen))
                continue
        parts.append(line)
    return "\n".join(parts)


def top_wire(net):
    """Wire load on one net of the top, from the top netlist."""
    _, body = subckt_body((ROOT / "circuits/ostiq.spice").read_text(), "ostiq")
    total = 0.0
    for line in body:
        _, nets, model, params = instance(line)
        if model == "cparasitic" and net in nets:
            total += spice_number(params["c"])
    if total <= 0:
        raise ValueError(f"the top has no wire load on {net}")
    return total


def kit_cells(netlist_text, texts, workdir, name="kit_cells.spice"):
    """Copy the kit cells that the texts use and the netlist does not define into one file."""
    used = set(re.findall(r"\bsg13g2_\w+", "\n".join(texts)))
    defined = {cell.lower() for cell in re.findall(r"^\.subckt\s+(sg13g2_\w+)", netlist_text,
                                                   re.MULTILINE | re.IGNORECASE)}
    library = (Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY).read_text()
    lines = ["* kit cells for the bench loads"]
    for cell in sorted(used - defined):
        header, body = subckt_body(library, cell)
        lines += [header, *body, ".ends"]
    path = Path(workdir) / name
    path.write_text("\n".join(lines) + "\n")
    return path, sorted(used - defined)


# ngspice

def run(name, deck, workdir):
    """Write and run one deck in batch mode; fail on any ngspice error in its log."""
    workdir = Path(workdir)
    (workdir / f"{name}.sp").write_text(deck)
    say(f"{name}: ngspice started")
    done, cpu = _run_timed(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], workdir)
    log = workdir / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    lines = text.splitlines()

    reversals = sum(1 for line in lines if "time reversal" in line)
    bad = log_failures(lines)
    if done.returncode or bad:
        reason = bad[0] if bad else done.stderr.strip()[-300:]
        raise RuntimeError(f"{name}: ngspice failed ({reason}), see {log}")
    say(f"{name}: ngspice done, {cpu / 60:.2f} CPU minutes"
        + (f", {reversals} co-simulation time reversals" if reversals else ""))
    return text


def _run_timed(command, workdir):
    """Run one process to its end; its completed state and its own CPU seconds."""
    process = subprocess.Popen(command, cwd=workdir, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                               text=True)
    stderr = process.stderr.read()
    process.stderr.close()

    # Reap the child here rather than in wait(), since only wait4 returns the child's own usage.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return subprocess.CompletedProcess(command, process.returncode, None, stderr), usage.ru_utime + usage.ru_stime


def log_failures(lines):
    """Lines of an ngspice log that void its run."""
    bad = []
    for index, line in enumerate(lines):
        # Icarus cannot step back when ngspice rejects a time step, so it reports a reversal and
        # waits for ngspice to catch up. The input it saw is then early by at most that one step.
        if "time reversal" in line:
            continue
        if not re.search(r"\berror\b|aborted|too small|singular|cannot", line, re.IGNORECASE):
            continue

        # A singular matrix in an operating point that stepping then solves leaves the run whole.
        if re.match(r"\s*Warning: singular matrix", line) and _solved_by_stepping(lines[index + 1:]):
            continue
        bad.append(line)
    return bad


def _solved_by_stepping(rest):
    for line in rest:
        if re.search(r"stepping completed", line, re.IGNORECASE):
            return True
        if re.search(r"stepping failed|Initial Transient Solution|\berror\b", line, re.IGNORECASE):
            return False
    return False


def measured(text, names):
    """Values printed as 'name = number' in an ngspice log; a missing or failed one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise ValueError(f"the log holds no value for {name}")
        values[name] = float(found[-1])
    return values
