"""Tests of the benches' measurement code (their .control sections) on known stimuli.

Run from the project root:  python3 tests/test_measures.py [-v] [word ...]
(words keep only the tests whose id contains one of them, in any case).

Each test runs one bench's .control section, read from benches/<bench>.sp at run time,
on a stimulus from tests/cases/ whose figures are known by hand (see measures.py), and
checks every figure it names: a value within a tolerance, or None for "must not be
printed" (a garbled or missing input must not yield a figure).

Tests listed in tests/known_misses.txt fail today and stay in: they are reported and
counted as failed, but do not fail the run. A listed test that passes fails the run, so
that the list is kept true. The last line printed is "N passed, N failed".

To cover a new bench: add a TestCase with `bench = "<deck name>"`, its stimuli in
tests/cases/, and its cases (known answers, worst-of picks in both orders, garbled input).
"""

import math
import sys
import unittest
from pathlib import Path

sys.dont_write_bytecode = True  # no __pycache__ in the source tree
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measures  # noqa: E402

KNOWN_MISSES = Path(__file__).resolve().parent / "known_misses.txt"


class MeasureCase(unittest.TestCase):
    bench = None

    def expect(self, run, expected):
        """Check every figure in expected: name -> (value, tolerance), or None (absent)."""
        misses = []
        for name, want in expected.items():
            got = run.figures.get(name)
            if name in run.repeats:
                misses.append(f"{name} printed more than once")
            elif want is None:
                if got is not None:
                    misses.append(f"{name} = {got:g} printed; it must not be")
            elif got is None:
                misses.append(f"{name} missing; expected {want[0]:g}")
            elif abs(got - want[0]) > want[1]:
                misses.append(f"{name} = {got:g}; expected {want[0]:g} +- {want[1]:g}")
        if misses:
            self.fail("; ".join(misses) + f"\n--- ngspice rc {run.rc}, output tail:\n"
                      + run.tail())


# ---------------------------------------------------------------- kick: settle_ns
class Kick(MeasureCase):
    """benches/kick.sp: last exit from +-0.6 mV of the pre-kick value, each kick."""
    bench = "kick"
    TOL_NS = 0.5     # sample resolution is 0.2 ns (tmax); a swapped kick is off by 50 ns
    TOL_MV = 0.01

    def clean(self, x1, x2, v0=1.2, v1=1.2, v2=1.2, a1=-0.2, a2=0.2, edits=()):
        return measures.run_measure(self.bench, "kick_clean.cir", edits=edits, params=dict(
            v0=v0, v1=v1, v2=v2, a1=a1, a2=a2, x1=x1, x2=x2))

    def test_up_kick_is_worse(self):
        """kick 1 out until 100 ns, kick 2 until 150 ns: settle_ns is kick 2's."""
        run = self.clean(100e-9, 150e-9)
        self.expect(run, {"settle_dn_ns": (100, self.TOL_NS), "settle_up_ns": (150, self.TOL_NS),
                          "settle_ns": (150, self.TOL_NS),
                          "droop_mv": (-200, self.TOL_MV), "rise_mv": (200, self.TOL_MV)})

    def test_down_kick_is_worse(self):
        """the same with the kicks' times the other way round."""
        run = self.clean(150e-9, 100e-9)
        self.expect(run, {"settle_dn_ns": (150, self.TOL_NS), "settle_up_ns": (100, self.TOL_NS),
                          "settle_ns": (150, self.TOL_NS)})

    def test_band_is_about_each_pre_kick_value(self):
        """VOUT starts at 1.0 V and moves 3 mV up between the kicks: each kick's band is
        about the value just before its own edge, not the first kick's or time 0's."""
        run = self.clean(100e-9, 150e-9, v0=1.0, v1=1.2, v2=1.203, a1=-0.05, a2=0.08)
        self.expect(run, {"settle_dn_ns": (100, self.TOL_NS), "settle_up_ns": (150, self.TOL_NS),
                          "settle_ns": (150, self.TOL_NS),
                          "droop_mv": (-50, self.TOL_MV), "rise_mv": (80, self.TOL_MV)})

    def test_last_exit_not_first_entry(self):
        """kick 1 re-enters at 50 ns, rings out above the band and is back at 130 ns."""
        run = measures.run_measure(self.bench, "kick_ring.cir")
        self.expect(run, {"settle_dn_ns": (130, self.TOL_NS), "settle_up_ns": (100, self.TOL_NS),
                          "settle_ns": (130, self.TOL_NS)})

    def test_ramp_back(self):
        """both kicks ramp back in 200 ns: last exits at 195 ns x (1 - 0.6 mV / 200 mV)
        + 5 ns = 199.4 ns, the reference for the two cases below."""
        run = measures.run_measure(self.bench, "kick_stuck.cir", params=dict(o1=0, o2=0))
        self.expect(run, {"settle_dn_ns": (199.415, self.TOL_NS),
                          "settle_up_ns": (199.415, self.TOL_NS)})

    def test_down_kick_no_return_gives_no_figure(self):
        """kick 1 stays 1 mV below to the end of its window: no settle figure."""
        run = measures.run_measure(self.bench, "kick_stuck.cir", params=dict(o1=1e-3, o2=0))
        self.expect(run, {"settle_ns": None, "settle_up_ns": None, "settle_dn_ns": None})

    def test_up_kick_no_return_gives_no_figure(self):
        """kick 2 stays 1 mV above to the end of its window: no settle figure."""
        run = measures.run_measure(self.bench, "kick_stuck.cir", params=dict(o1=0, o2=1e-3))
        self.expect(run, {"settle_ns": None, "settle_up_ns": None, "settle_dn_ns": None})

    def test_no_kick_gives_no_figure(self):
        """kick 1 never leaves the band (a 0.3 mV dip): no settle figure."""
        run = measures.run_measure(self.bench, "kick_flat.cir")
        self.expect(run, {"settle_ns": None, "settle_dn_ns": None, "settle_up_ns": None})

    def test_missing_vout_gives_no_figure(self):
        """the stimulus drives node vo, not vout: no figure at all."""
        run = self.clean(100e-9, 150e-9, edits=[(r"\bvout\b", "vo")])
        self.expect(run, {"settle_ns": None, "settle_dn_ns": None, "settle_up_ns": None,
                          "droop_mv": None, "rise_mv": None})

    def test_control_times_match_deck(self):
        """the .control section repeats t1, t2 and tw of the Parameters section."""
        params = measures.deck_params(self.bench)
        lets = measures.control_lets(self.bench)
        for name in ("t1", "t2", "tw"):
            self.assertIn(name, params, f".param {name} missing from benches/kick.sp")
            self.assertIn(name, lets, f"let {name} missing from the .control section")
            self.assertAlmostEqual(lets[name], params[name], delta=1e-12,
                                   msg=f"{name}: .control {lets[name]} vs .param {params[name]}")


# ---------------------------------------------------------------- loop: T = -v(vout)/v(fb)
def loop_truth(a0, f1, f2, f3, polarity, vin=1.2):
    """Hand figures of T = polarity * a0 / ((1 + jf/f1)(1 + jf/f2)(1 + jf/f3))."""
    def t(f):
        return polarity * a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2) * (1 + 1j * f / f3))
    lo, hi = 1.0, 1e12        # |T| falls monotonically: bisect |T| = 1 on log f
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
    fu = math.sqrt(lo * hi)
    # unwrapped phase of T: the poles' lags from the DC phase (0 or 180 degrees)
    lag = sum(math.degrees(math.atan(fu / fk)) for fk in (f1, f2, f3))
    vout = polarity * a0 / (1 + polarity * a0) * vin
    return {"gain_db": 20 * math.log10(abs(t(1.0))), "ugf_mhz": fu / 1e6,
            "pm_deg": 180 - lag, "vout_minus_vin_mv": (vout - vin) * 1e3}


class Loop(MeasureCase):
    """benches/loop.sp: gain_db at 1 Hz, ugf_mhz at |T| = 1, pm_deg = 180 + arg T."""
    bench = "loop"

    def poles(self, a0, f1, f2, f3=1e12, polarity=1, edits=()):
        run = measures.run_measure(self.bench, "loop_poles.cir", edits=edits, params=dict(
            a0=a0, f1=f1, f2=f2, f3=f3, polarity=polarity))
        return run, loop_truth(a0, f1, f2, f3, polarity)

    def known(self, truth, *names):
        tol = {"gain_db": 0.05, "pm_deg": 0.3, "vout_minus_vin_mv": 0.001}
        out = {}
        for n in names:
            # ugf within 0.5 %: a 2 pi or a factor 2 error is far out
            out[n] = (truth[n], 0.005 * truth[n] if n == "ugf_mhz" else tol[n])
        return out

    def test_two_pole_60_deg(self):
        """A0 1000, poles 1 kHz and 1.5 MHz: 60 dB, UGF 0.866 MHz, PM 60.06 deg, and
        VOUT - VIN = -VIN/(1 + A0) = -1.1988 mV."""
        run, truth = self.poles(1000, 1e3, 1.5e6)
        self.expect(run, self.known(truth, "gain_db", "ugf_mhz", "pm_deg", "vout_minus_vin_mv"))

    def test_gain_is_read_at_1_hz(self):
        """A0 1e4 with its first pole at 2 Hz: |T(1 Hz)| is 79.03 dB, not the 80 dB at DC."""
        run, truth = self.poles(1e4, 2.0, 10e6)
        self.expect(run, self.known(truth, "gain_db", "ugf_mhz", "pm_deg", "vout_minus_vin_mv"))

    def test_three_pole_low_margin(self):
        """A0 1000, poles 1 kHz, 0.5 MHz, 1 MHz: PM 11.5 deg, UGF 0.572 MHz."""
        run, truth = self.poles(1000, 1e3, 0.5e6, 1e6)
        self.expect(run, self.known(truth, "gain_db", "ugf_mhz", "pm_deg"))

    def test_negative_margin_is_negative(self):
        """A0 1e4, poles 1 kHz, 0.3 MHz, 0.5 MHz: arg T passes -180 deg before |T| = 1;
        pm_deg is negative (a wrapped phase would give about +330)."""
        run, truth = self.poles(1e4, 1e3, 0.3e6, 0.5e6)
        self.assertLess(truth["pm_deg"], -10)
        self.expect(run, self.known(truth, "gain_db", "ugf_mhz", "pm_deg"))

    def test_no_unity_crossing_gives_no_ugf(self):
        """A0 0.5: |T| < 1 everywhere; gain_db is -6.02 dB, ugf_mhz and pm_deg absent."""
        run, truth = self.poles(0.5, 1e3, 0.5e6, 1e6)
        self.expect(run, {"gain_db": (truth["gain_db"], 0.05), "ugf_mhz": None, "pm_deg": None})

    def test_positive_feedback_gives_no_margin(self):
        """the loop's sign inverted (T = -A at DC, a latch): no phase margin may be
        reported (the unwrapped phase starts at 180 deg, so 180 + arg T is 240 deg)."""
        run, _ = self.poles(1000, 1e3, 1.5e6, polarity=-1)
        self.expect(run, {"pm_deg": None})

    def test_missing_fb_gives_no_figure(self):
        """the stimulus has no node fb: no figure."""
        run, _ = self.poles(1000, 1e3, 1.5e6, edits=[(r"\bfb\b", "fbx")])
        self.expect(run, {"gain_db": None, "ugf_mhz": None, "pm_deg": None})


# ---------------------------------------------------------------- sat: least margin
class Sat(MeasureCase):
    """benches/sat.sp: least |VDS| - |VDS,sat| of the listed devices (kit devices)."""
    bench = "sat"
    FIRST, LAST = "xamp.xm1.nsg13_hv_pmos", "xrep.xmr2.nsg13_hv_nmos"
    N_LISTED = 21

    def stub(self, pick, vsat=0.8, edits=()):
        return measures.run_measure(self.bench, "sat_stub.cir", kit=True, edits=edits,
                                    params=dict(pick=pick, vsat=vsat, vtri=0.05, vzds=0.02))

    @staticmethod
    def margins(run):
        out = {}
        for line in run.output.splitlines():
            if line.startswith("margin ") and line.endswith(" mV"):
                dev, value = line[len("margin "):-len(" mV")].split(": ")
                out[dev] = float(value)
        return out

    def least_is(self, run, device):
        m = self.margins(run)
        self.assertEqual(len(m), self.N_LISTED, f"margins printed: {len(m)}\n{run.tail()}")
        self.assertLess(m[device], 0, f"{device} is in triode: {m[device]} mV")
        self.assertEqual(min(m, key=m.get), device)
        self.expect(run, {"sat_margin_mv": (m[device], 0.01), "mz_vds_mv": (20.0, 0.01)})
        # two PMOS of the same size, VDS 10 mV apart, differ by 10 mV in margin (mV units)
        step = m["xbias.xmptc.nsg13_hv_pmos"] - m["xbias.xmpt.nsg13_hv_pmos"]
        self.assertAlmostEqual(step, 10.0, delta=0.1)
        self.assertTrue(0 < run.figure("mz_vov_mv") < 1000, "MZ VGS - VT within (0, VGS)")

    def test_least_first_in_list(self):
        """XAMP.XM1 (first listed) in triode: it sets sat_margin_mv."""
        self.least_is(self.stub(1), self.FIRST)

    def test_least_last_in_list(self):
        """XREP.XMR2 (last listed) in triode: it sets sat_margin_mv."""
        self.least_is(self.stub(21), self.LAST)

    def test_all_saturated_above_1_volt(self):
        """every device saturated with more than 1 V to spare: sat_margin_mv is still the
        least printed margin (about 1.25 V), not a starting value."""
        run = self.stub(0, vsat=1.6)
        m = self.margins(run)
        self.assertEqual(len(m), self.N_LISTED, run.tail())
        self.expect(run, {"sat_margin_mv": (min(m.values()), 0.01)})

    def test_missing_device_gives_no_figure(self):
        """XBIAS.XM7 is not in the circuit: sat_margin_mv must not be printed."""
        run = self.stub(0, edits=[(r"^XM7 ", "XM7X ")])
        self.expect(run, {"sat_margin_mv": None})

    def test_missing_first_device_gives_no_figure(self):
        """XAMP.XM1 (first listed) is not in the circuit: sat_margin_mv must not be printed."""
        run = self.stub(0, edits=[(r"^XM1 ", "XM1X ")])
        self.expect(run, {"sat_margin_mv": None})


# ---------------------------------------------------------------- every deck is covered
class Coverage(unittest.TestCase):
    def test_every_bench_has_measurement_tests(self):
        """each benches/*.sp has a TestCase here (bench = its name)."""
        covered = {c.bench for c in MeasureCase.__subclasses__()}
        decks = {p.stem for p in (measures.ROOT / "benches").glob("*.sp")}
        self.assertFalse(decks - covered, f"benches without tests: {sorted(decks - covered)}")


# ---------------------------------------------------------------- runner
class _Result(unittest.TestResult):
    def __init__(self):
        super().__init__()
        self.outcomes = []          # (id, passed, message)

    def addSuccess(self, test):
        self.outcomes.append((test.id(), True, ""))

    def addFailure(self, test, err):
        self.outcomes.append((test.id(), False, str(err[1])))

    def addError(self, test, err):
        self.outcomes.append((test.id(), False, self._exc_info_to_string(err, test)))

    def addSubTest(self, test, subtest, err):
        if err is not None:
            self.addFailure(subtest, err)


def short_id(test_id):
    return test_id.split(".", 1)[1] if test_id.startswith("__main__.") else test_id


def known_misses():
    if not KNOWN_MISSES.exists():
        return set()
    names = set()
    for line in KNOWN_MISSES.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            names.add(line)
    return names


def main(argv):
    verbose = "-v" in argv
    words = [a for a in argv if not a.startswith("-")]
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    tests = []

    def flatten(s):
        for t in s:
            if isinstance(t, unittest.TestSuite):
                flatten(t)
            else:
                tests.append(t)
    flatten(suite)
    if words:
        tests = [t for t in tests
                 if any(w.lower() in short_id(t.id()).lower() for w in words)]
    listed = known_misses()
    result = _Result()
    for t in tests:
        t(result)
    passed = failed = 0
    bad = False
    for test_id, ok, msg in result.outcomes:
        name = short_id(test_id)
        if ok and name in listed:
            print(f"PASS (listed as a known miss: take it off tests/known_misses.txt) {name}")
            passed += 1
            bad = True
        elif ok:
            print(f"pass {name}")
            passed += 1
        elif name in listed:
            print(f"KNOWN MISS {name}")
            if verbose:
                print("  " + msg.replace("\n", "\n  "))
            failed += 1
        else:
            print(f"FAIL {name}\n  " + msg.replace("\n", "\n  "))
            failed += 1
            bad = True
    for name in sorted(listed - {short_id(i) for i, _, _ in result.outcomes}):
        if not words:
            print(f"note: tests/known_misses.txt lists {name}, which is no test")
    print(f"{passed} passed, {failed} failed")
    return 1 if bad or not result.outcomes else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
