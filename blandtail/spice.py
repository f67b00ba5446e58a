"""Decks for the command benches, written around the corner header and cell netlist that signoff hands over."""

import os
import sys
import re
import subprocess
from pathlib import Path

from . import rawfile
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "blandtail.sp"

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find a valid modelname|singular matrix", re.I | re.M)
# A singular matrix in the first Newton step of an operating point that gmin stepping then finds
# is no error: with the KLU solver a PSP noise node of an off device (at ss_hot, the bias
# block's follower at 1.2 V) reports one there. Any other singular matrix fails the run.
_RECOVERED = re.compile(r"^Warning: singular matrix:[^\n]*\n(?:\s*\n)*Note: Starting dynamic gmin stepping\n"
                        r"(?:\s*\n)*Note: Dynamic gmin stepping completed", re.I | re.M)
_FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)
# the kit's corner sections that have a mismatch twin: lv and hv MOS, resistors, capacitors, HBT
_CORNER_SECTION = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)[ \t]*$", re.I | re.M)
_SEED = re.compile(r"\bseed=\d+", re.I)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff asked for, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"signoff did not set {missing}; run this bench through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        # the bias current into IBIAS: 50 uA, or what a recorded run sets with --at ibias=...
        self.ibias = environ.get("SIGNOFF_IBIAS", "50u")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def deck(self, name, body, top=True, vdd=None, header=None):
        """Write a deck; vdd, where given, overrides the corner's supply parameter, and header the corner's."""
        lines = [f"{name} at {self.name}", f".include {header or self.header}", f".include {self.netlist}"]
        lines.append(f".param ibias={self.ibias}")
        if vdd is not None:
            lines.append(f".param vdd={vdd}")
        if top:
            lines.append(f".include {TOP}")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
        return path

    def run(self, name, body, top=True, vdd=None, header=None):
        """Run the deck; returns the log text. Any error or failed measure raises."""
        deck = self.deck(name, body, top, vdd, header)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        found = _ERROR.search(_RECOVERED.sub("", text))
        if done.returncode != 0 or found:
            where = found.group(0) if found else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice failed in {name} ({where}); see {log}")
        failed = [match[0] or match[1] for match in _FAILED_MEASURE.findall(text)]
        if failed:
            raise SimulationError(f"measure {failed[0]} found no event in {name}; see {log}")
        return text

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch sections and a fixed seed, written in the run folder."""
        text = self.header.read_text()
        if "_mismatch" in text.lower():
            raise SimulationError(f"{self.header} already draws mismatch; run this bench without samples")
        text, sections = _CORNER_SECTION.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
        if sections != 5:
            raise SimulationError(f"{self.header}: found {sections} of the 5 corner sections that have a mismatch twin")
        text, seeds = _SEED.subn(f"seed={int(seed)}", text)
        if seeds != 1:
            raise SimulationError(f"{self.header}: found {seeds} seed options where one was expected")
        path = self.folder / f"header_seed{int(seed)}.spice"
        path.write_text(text)
        return path

    def raw(self, name):
        path = self.folder / f"{name}.raw"
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        return rawfile.read(path)


def measures(text):
    """{name: value} of the measure lines in a log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def bench(name, main):
    """Run a command bench; a failed simulation or measure ends it with a non-zero exit."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
