"""Harness for the measurement tests: run a bench's own .control section on a known stimulus.

A bench deck is a circuit part followed by a .control section that measures and echoes
figures as `name = number` lines. The .control section is the code under test. A test
deck here is:

    title line
    the stimulus fragment (tests/cases/<file>), with any .param lines the case adds
    the bench's .control ... .endc section, read verbatim from benches/<deck>.sp
    .end

so the measurement code always comes from the deck files of the project at run time.
"""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(os.environ.get("REFBUF_ROOT", Path(__file__).resolve().parents[1]))
CASES = Path(__file__).resolve().parent / "cases"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
TIMEOUT_S = 60

_CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", re.I | re.M | re.S)
# an echoed figure: a name, "=", one number and nothing else on the line
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def deck_path(bench):
    return ROOT / "benches" / f"{bench}.sp"


def control_section(bench):
    """The .control ... .endc block of a bench, verbatim. Exactly one must exist."""
    text = deck_path(bench).read_text()
    blocks = _CONTROL.findall(text)
    if len(blocks) != 1:
        raise ValueError(f"{bench}: expected one .control section, found {len(blocks)}")
    return blocks[0]


def deck_params(bench):
    """Plain numeric .param values of a bench's circuit part, e.g. {'t1': 2e-6}."""
    out = {}
    for line in deck_path(bench).read_text().splitlines():
        if line.lower().startswith(".param"):
            body = line.split("$", 1)[0][len(".param"):]
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", body):
                try:
                    out[name.lower()] = spice_number(value)
                except ValueError:
                    pass
    return out


def control_lets(bench):
    """Constant `let name = number` lines of a bench's .control section."""
    out = {}
    for name, value in re.findall(r"^\s*let\s+(\w+)\s*=\s*(\S+)\s*$",
                                  control_section(bench), re.I | re.M):
        try:
            out[name.lower()] = spice_number(value)
        except ValueError:
            pass
    return out


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (1.5u, 10meg, 2.4)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


class Run:
    """One ngspice run of a test deck: its exit code, output and echoed figures."""

    def __init__(self, rc, output, deck):
        self.rc = rc
        self.output = output
        self.deck = deck
        self.figures = {}
        self.repeats = set()
        for line in output.splitlines():
            m = _FIGURE.match(line)
            if not m:
                continue
            try:
                value = float(m.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                continue
            name = m.group(1)
            if name in self.figures:
                self.repeats.add(name)
            self.figures[name] = value

    def figure(self, name):
        """A figure that the run printed once, as a finite number; otherwise an error."""
        if name not in self.figures:
            raise AssertionError(f"no figure {name}; output tail:\n{self.tail()}")
        if name in self.repeats:
            raise AssertionError(f"figure {name} printed more than once")
        return self.figures[name]

    def tail(self, lines=25):
        return "\n".join(self.output.splitlines()[-lines:])


def run_measure(bench, case, params=None, edits=(), kit=False, title=None):
    """Run the .control section of benches/<bench>.sp on tests/cases/<case>.

    params: extra .param lines for the stimulus, written before the fragment.
    edits: (regex, replacement) pairs applied to the fragment, to garble a known input
        (rename a node, drop a device) without a second copy of the stimulus.
    kit: the stimulus uses kit devices; the run gets the kit's .spiceinit and PDK set.
    """
    control = control_section(bench)
    fragment = (CASES / case).read_text()
    for pattern, repl in edits:
        fragment, n = re.subn(pattern, repl, fragment, flags=re.M | re.I)
        if n == 0:
            raise ValueError(f"{case}: edit {pattern!r} matched nothing")
    head = [f"* measurement test: {title or case} on benches/{bench}.sp"]
    for name, value in (params or {}).items():
        head.append(f".param {name}={value!r}")
    deck = "\n".join(head) + "\n" + fragment.rstrip() + "\n" + control + ".end\n"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="refbuf_meas_") as tmp:
        if kit:
            pdk_root = Path(os.environ["PDK_ROOT"])
            shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp)
            env["PDK"] = "ihp-sg13g2"
        path = Path(tmp) / "test.cir"
        path.write_text(deck)
        try:
            proc = subprocess.run([NGSPICE, "-b", str(path)], cwd=tmp, env=env,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            out = exc.stdout or ""
            if isinstance(out, bytes):
                out = out.decode(errors="replace")
            return Run(-1, out + f"\n(timeout after {TIMEOUT_S} s)", deck)
    return Run(proc.returncode, proc.stdout, deck)
