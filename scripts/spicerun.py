#!/usr/bin/env python3
# =============================================================================
# spicerun.py  ngspice runs in a bench's own folder
# =============================================================================

import os
import pathlib
import re
import resource
import subprocess

ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"mismatched|cannot open|failed to", re.I | re.M)


class BenchError(Exception):
    pass


def read_vdd(header):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.eE+-]+)", pathlib.Path(header).read_text())
    if not match:
        raise BenchError(f"no vdd in {header}")
    return float(match[1])


def corner_param(header, name, default=None):
    """A .param of the corner header, or the SIGNOFF_<NAME> variable."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value:
        return float(value)
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([\d.eE+-]+)",
                      pathlib.Path(header).read_text())
    if match:
        return float(match[1])
    if default is None:
        raise BenchError(f"no {name} in {header}")
    return default


class SpiceRun:
    """Decks filled from templates and run by ngspice in one folder, CPU time summed."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.cpu = 0.0
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or read_vdd(self.header))

        # one thread a run, and the kit's compact model
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=12\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def fields(self):
        return {"HEADER": self.header, "NETLIST": self.netlist}

    def fill(self, template, **more):
        text = pathlib.Path(template).read_text()
        values = self.fields()
        values.update(more)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_0-9]+@", text)
        if left:
            raise BenchError(f"{pathlib.Path(template).name}: unfilled fields {sorted(set(left))}")
        return text

    def ngspice(self, template, name, **fields):
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.fill(template, **fields))
        return self.run_deck(deck)

    def run_deck(self, deck):
        deck = pathlib.Path(deck)
        name = deck.stem

        # only the run folder's own start-up file is read
        environment = {key: value for key, value in os.environ.items()
                       if key != "SPICE_USERINIT_DIR"}
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                              capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        found = [line.strip() for line in log.splitlines() if ERRORS.search(line)]
        if done.returncode != 0 or found:
            reason = found[0] if found else f"exit code {done.returncode}"
            raise BenchError(f"{name}: {reason} (see {self.folder / (name + '.log')})")
        return log
