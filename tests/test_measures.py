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


# ---------------------------------------------------------------- shared stimulus pieces
# Every case below with an IREF device is a kit PMOS diode at XDUT.XI.XMOUT fed a known
# current, so the bench's @n.xdut.xi.xmout.nsg13_hv_pmos[ids] reads that current.
NO_XMOUT = (r"^XMOUT ", "XMOUTX ")     # the IREF device is not at the bench's path


def first_order_db(gain, fc, f, highpass):
    """-20 log10 |gain H(j f/fc)| for a first-order low-pass or high-pass H."""
    x = f / fc
    h = (1j * x if highpass else 1) / (1 + 1j * x)
    return -20 * math.log10(gain * abs(h))


# ---------------------------------------------------------------- psrr: AC rejection at VOUT
class Psrr(MeasureCase):
    """benches/psrr.sp: -20 log10 |v(vout)/v(avdd)| and |v(vout)/v(avss)| at 100 kHz and 1 MHz,
    only if |VOUT - VIN| < 10 mV and IREF within 5 to 20 uA."""
    bench = "psrr"
    TOL_DB = 0.05    # a factor 2 is 6 dB; 100 kHz and 1 MHz differ by 17 dB here
    NAMES = ("psrr100k_db", "psrr1m_db", "avss_rej100k_db", "avss_rej1m_db")

    def paths(self, vos=1e-3, iref=10e-6, gd=0.01, fd=1e6, gs=0.1, fs=300e3, edits=()):
        return measures.run_measure(self.bench, "psrr_paths.cir", kit=True, edits=edits,
                                    params=dict(vos=vos, iref=iref, gd=gd, fd=fd, gs=gs, fs=fs))

    def truth(self, gd=0.01, fd=1e6, gs=0.1, fs=300e3):
        t = self.TOL_DB
        return {"psrr100k_db": (first_order_db(gd, fd, 100e3, True), t),
                "psrr1m_db": (first_order_db(gd, fd, 1e6, True), t),
                "avss_rej100k_db": (first_order_db(gs, fs, 100e3, False), t),
                "avss_rej1m_db": (first_order_db(gs, fs, 1e6, False), t)}

    def none(self):
        return {n: None for n in self.NAMES}

    def test_known_first_order_paths(self):
        """AVDD: 0.01 x high-pass at 1 MHz: 60.04 dB at 100 kHz, 43.01 dB at 1 MHz (rejection
        falls with frequency). AVSS: 0.1 x low-pass at 300 kHz: 20.46 dB and 30.83 dB (rises)."""
        self.expect(self.paths(), self.truth())

    def test_other_corners(self):
        """AVDD: 0.003 x high-pass at 200 kHz; AVSS: 0.02 x low-pass at 2 MHz."""
        run = self.paths(gd=0.003, fd=200e3, gs=0.02, fs=2e6)
        self.expect(run, self.truth(gd=0.003, fd=200e3, gs=0.02, fs=2e6))

    def test_offset_9_mv_is_valid(self):
        """VOUT - VIN = -9 mV and IREF 5.5 uA: inside the gate, figures as usual."""
        self.expect(self.paths(vos=-9e-3, iref=5.5e-6), self.truth())

    def test_offset_above_gate_gives_no_figure(self):
        """VOUT - VIN = +12 mV: not the running operating point, no figure."""
        self.expect(self.paths(vos=12e-3), self.none())

    def test_offset_below_gate_gives_no_figure(self):
        """VOUT - VIN = -12 mV: no figure."""
        self.expect(self.paths(vos=-12e-3), self.none())

    def test_iref_low_gives_no_figure(self):
        """IREF 4.5 uA (below 5 uA): no figure."""
        self.expect(self.paths(iref=4.5e-6), self.none())

    def test_iref_high_gives_no_figure(self):
        """IREF 21 uA (above 20 uA): no figure; 19 uA is inside and gives figures."""
        self.expect(self.paths(iref=21e-6), self.none())
        self.expect(self.paths(iref=19e-6), self.truth())

    def test_missing_vout_gives_no_figure(self):
        """the stimulus drives node vo, not vout: no figure."""
        self.expect(self.paths(edits=[(r"^EOUT vout ", "EOUT vo ")]), self.none())

    def test_missing_iref_device_gives_no_figure(self):
        """no device at XDUT.XI.XMOUT: IREF cannot be read, no figure."""
        self.expect(self.paths(edits=[NO_XMOUT]), self.none())

    def test_missing_avss_source_gives_no_avss_figure(self):
        """no source VSS (AVSS is a plain 0 V node): the AVSS rejection cannot be measured."""
        run = self.paths(edits=[(r"^VSS  avss 0 dc 0 ac 0", "RSS avss 0 1")])
        self.expect(run, {"avss_rej100k_db": None, "avss_rej1m_db": None})


# ---------------------------------------------------------------- offset: VOUT - VIN
class Offset(MeasureCase):
    """benches/offset.sp: vos_mv = 1e3 (V(VOUT) - V(VIN)) at the operating point, only if IREF
    is within 5 to 20 uA."""
    bench = "offset"
    TOL_MV = 0.001

    def follower(self, vos, iref=10e-6, edits=()):
        return measures.run_measure(self.bench, "offset_follower.cir", kit=True, edits=edits,
                                    params=dict(vos=vos, iref=iref))

    def test_positive_offset(self):
        """VOUT 3.7 mV above VIN: vos_mv = 3.7."""
        self.expect(self.follower(3.7e-3), {"vos_mv": (3.7, self.TOL_MV)})

    def test_negative_offset(self):
        """VOUT 2.1 mV below VIN: vos_mv = -2.1 (sign kept: VOUT - VIN, not VIN - VOUT)."""
        self.expect(self.follower(-2.1e-3), {"vos_mv": (-2.1, self.TOL_MV)})

    def test_large_offset_is_still_reported(self):
        """VOUT 25 mV above VIN with IREF 19 uA: the offset bench has no VOUT gate, 25.0."""
        self.expect(self.follower(25e-3, iref=19e-6), {"vos_mv": (25.0, self.TOL_MV)})

    def test_iref_low_gives_no_figure(self):
        """IREF 4.5 uA: the reference is not running, no vos_mv."""
        self.expect(self.follower(1e-3, iref=4.5e-6), {"vos_mv": None})

    def test_iref_high_gives_no_figure(self):
        """IREF 21 uA: no vos_mv."""
        self.expect(self.follower(1e-3, iref=21e-6), {"vos_mv": None})

    def test_missing_vin_gives_no_figure(self):
        """the stimulus has no node vin (it is vi): no vos_mv."""
        self.expect(self.follower(1e-3, edits=[(r"\bvin\b", "vi")]), {"vos_mv": None})

    def test_missing_iref_device_gives_no_figure(self):
        """no device at XDUT.XI.XMOUT: no vos_mv."""
        self.expect(self.follower(1e-3, edits=[NO_XMOUT]), {"vos_mv": None})


# ---------------------------------------------------------------- power: average AVDD current
class Power(MeasureCase):
    """benches/power.sp: idd_ua = average AVDD current over 35 to 40 us, only if the IP runs
    and the 30 to 35 us average agrees within 0.5 %."""
    bench = "power"
    TOL_UA = 0.05    # the 10 ns step at 35 us moves an average by 0.1 % of the step

    def supply(self, i1, i2, i0=1e-3, vos=1e-3, iref=10e-6, edits=()):
        return measures.run_measure(self.bench, "power_supply.cir", kit=True, edits=edits,
                                    params=dict(i0=i0, i1=i1, i2=i2, vos=vos, iref=iref))

    def test_steady_current(self):
        """150 uA from 29.5 us on, after a 1 mA surge: idd_ua = 150 (the surge is outside
        both averages)."""
        self.expect(self.supply(150e-6, 150e-6), {"idd_ua": (150.0, self.TOL_UA)})

    def test_last_window_is_reported_rising(self):
        """150 uA then 150.6 uA from 35 us (0.4 %, settled): idd_ua is the later 150.6."""
        self.expect(self.supply(150e-6, 150.6e-6), {"idd_ua": (150.6, self.TOL_UA)})

    def test_last_window_is_reported_falling(self):
        """150 uA then 149.4 uA from 35 us (0.4 %): idd_ua = 149.4."""
        self.expect(self.supply(150e-6, 149.4e-6), {"idd_ua": (149.4, self.TOL_UA)})

    def test_rising_current_not_settled_gives_no_figure(self):
        """150 uA then 151.2 uA (0.8 %): not settled, no idd_ua."""
        self.expect(self.supply(150e-6, 151.2e-6), {"idd_ua": None})

    def test_falling_current_not_settled_gives_no_figure(self):
        """150 uA then 148.8 uA (0.8 %): no idd_ua."""
        self.expect(self.supply(150e-6, 148.8e-6), {"idd_ua": None})

    def test_offset_gate_gives_no_figure(self):
        """VOUT - VIN = -12 mV: not running, no idd_ua."""
        self.expect(self.supply(150e-6, 150e-6, vos=-12e-3), {"idd_ua": None})

    def test_iref_gate_gives_no_figure(self):
        """IREF 4.5 uA: no idd_ua."""
        self.expect(self.supply(150e-6, 150e-6, iref=4.5e-6), {"idd_ua": None})

    def test_missing_supply_source_gives_no_figure(self):
        """AVDD is driven by VDDX, not VDD: no i(vdd), no idd_ua."""
        run = self.supply(150e-6, 150e-6, edits=[(r"^VDD  avdd", "VDDX avdd")])
        self.expect(run, {"idd_ua": None})


# ---------------------------------------------------------------- pdown: current in power-down
class Pdown(MeasureCase):
    """benches/pdown.sp: idd_pd_ua and vout_pd_mv, averages over 35 to 40 us; only if the IP
    ran at 14 us and VOUT moved less than 1 mV from 30 to 40 us."""
    bench = "pdown"

    def supply(self, dvpd=0.8e-3, vos=1e-3, iref=10e-6, edits=()):
        return measures.run_measure(self.bench, "pdown_supply.cir", kit=True, edits=edits,
                                    params=dict(ion=150e-6, imid=2e-6, ipd=0.1e-6, vos=vos,
                                                vpd0=0.3, dvpd=dvpd, iref=iref))

    NONE = {"idd_pd_ua": None, "vout_pd_mv": None}

    def test_known_pd_current_and_vout(self):
        """2 uA in PD to 34 us, 0.1 uA from 35 us: idd_pd_ua = 0.1 (not the 2 uA before);
        VOUT 0.3 V moving +0.8 mV from 30 to 40 us: vout_pd_mv = 300 + 0.75 x 0.8 = 300.6.
        IREF is 1 nA in PD: the gate reads it at 14 us."""
        self.expect(self.supply(), {"idd_pd_ua": (0.1, 0.002), "vout_pd_mv": (300.6, 0.01)})

    def test_vout_falling_in_pd(self):
        """VOUT moving -0.8 mV from 30 to 40 us: vout_pd_mv = 299.4."""
        self.expect(self.supply(dvpd=-0.8e-3),
                    {"idd_pd_ua": (0.1, 0.002), "vout_pd_mv": (299.4, 0.01)})

    def test_vout_rising_not_settled_gives_no_figure(self):
        """VOUT moving +1.5 mV from 30 to 40 us: no figures."""
        self.expect(self.supply(dvpd=1.5e-3), self.NONE)

    def test_vout_falling_not_settled_gives_no_figure(self):
        """VOUT moving -1.5 mV from 30 to 40 us: no figures."""
        self.expect(self.supply(dvpd=-1.5e-3), self.NONE)

    def test_offset_before_pd_gives_no_figure(self):
        """VOUT - VIN = 12 mV before PD: the IP did not run, no figures."""
        self.expect(self.supply(vos=12e-3), self.NONE)

    def test_iref_before_pd_gives_no_figure(self):
        """IREF 21 uA before PD: no figures."""
        self.expect(self.supply(iref=21e-6), self.NONE)

    def test_missing_vout_gives_no_figure(self):
        """the stimulus drives node vo, not vout: no figures."""
        self.expect(self.supply(edits=[(r"^VOUT vout ", "VOUT vo ")]), self.NONE)


# ---------------------------------------------------------------- wake and startup: ready_us
class _SettleCases:
    """Shared cases of wake and startup (a mixin, not a TestCase of its own): ready_us is the
    later of VOUT's last exit from +-0.6 mV and the AVDD current's last exit from +-1 % of
    their final values, from a start time (the PD edge, or the end of the AVDD ramp). In the
    stimuli a value held 0.9 mV or 1.5 % off and stepped to its final value in 10 ns exits at
    the hold's end + 3.3 ns."""
    TOL_US = 0.02    # samples are at most 10 ns apart at the exit; a wrong band moves it us
    DEFAULTS = dict(ov=0.02, dvh=0.9e-3, vos=1e-3, isurge=300e-6, ri=0.015, idf=150e-6,
                    iref=10e-6)
    T_START = None   # time ready_us counts from, in the default stimulus
    EXIT = 3.33e-9   # exit after the hold's end

    def settle(self, tv, ti, edits=(), **kw):
        """tv, ti: hold ends of VOUT and the current (s), counted from the start time."""
        p = dict(self.DEFAULTS, **kw)
        start = p.get("tramp", self.T_START)
        p.update(tv=start + tv, ti=start + ti)
        return measures.run_measure(self.bench, self.CASE, kit=True, edits=edits, params=p)

    def ready(self, t):
        return {"ready_us": ((t + self.EXIT) * 1e6, self.TOL_US)}

    def test_vout_settles_last(self):
        """VOUT held 0.9 mV above to 8 us, the current 1.5 % above to 5 us: ready_us = 8."""
        self.expect(self.settle(8e-6, 5e-6), self.ready(8e-6))

    def test_current_settles_last(self):
        """VOUT held 0.9 mV below to 5 us, the current 1.5 % below to 11 us: ready_us = 11."""
        self.expect(self.settle(5e-6, 11e-6, dvh=-0.9e-3, ri=-0.015), self.ready(11e-6))

    def test_band_is_about_final_vout_not_vin(self):
        """VOUT settles 5 mV above VIN: the band is about VOUT's final value, ready_us = 8."""
        self.expect(self.settle(8e-6, 5e-6, vos=5e-3), self.ready(8e-6))

    def test_vout_inside_band_is_ignored(self):
        """VOUT held 0.4 mV off (inside +-0.6 mV) to 20 us, the current 1.5 % off to 8 us:
        ready_us = 8 (a narrower VOUT band would say 20)."""
        self.expect(self.settle(20e-6, 8e-6, dvh=0.4e-3), self.ready(8e-6))

    def test_current_inside_band_is_ignored(self):
        """the current held 0.5 % off (inside +-1 %) to 20 us, VOUT 0.9 mV off to 8 us:
        ready_us = 8 (a narrower current band would say 20)."""
        self.expect(self.settle(8e-6, 20e-6, ri=-0.005), self.ready(8e-6))

    def test_settled_29_us_after_start(self):
        """VOUT settles 29 us after the start, 11 us before the run's end: ready_us = 29."""
        self.expect(self.settle(29e-6, 5e-6), self.ready(29e-6))

    def test_vout_still_moving_gives_no_figure(self):
        """VOUT settles 31 us after the start, within 10 us of the run's end: no ready_us."""
        self.expect(self.settle(31e-6, 5e-6), {"ready_us": None})

    def test_current_still_moving_gives_no_figure(self):
        """the current settles 31 us after the start: no ready_us."""
        self.expect(self.settle(5e-6, 31e-6), {"ready_us": None})

    def test_offset_gate_high_gives_no_figure(self):
        """final VOUT - VIN = +12 mV: not a valid state, no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, vos=12e-3), {"ready_us": None})

    def test_offset_gate_low_gives_no_figure(self):
        """final VOUT - VIN = -12 mV: no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, vos=-12e-3), {"ready_us": None})

    def test_iref_low_gives_no_figure(self):
        """final IREF 4.5 uA: no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, iref=4.5e-6), {"ready_us": None})

    def test_iref_high_gives_no_figure(self):
        """final IREF 21 uA: no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, iref=21e-6), {"ready_us": None})

    def test_missing_vout_gives_no_figure(self):
        """the stimulus drives node vo, not vout: no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, edits=[(r"^VOUT vout ", "VOUT vo ")]),
                    {"ready_us": None})

    def test_missing_supply_source_gives_no_figure(self):
        """AVDD is driven by VDDX, not VDD: no AVDD current, no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, edits=[(r"^VDD  avdd", "VDDX avdd")]),
                    {"ready_us": None})

    def test_missing_iref_device_gives_no_figure(self):
        """no device at XDUT.XI.XMOUT: no ready_us."""
        self.expect(self.settle(8e-6, 5e-6, edits=[NO_XMOUT]), {"ready_us": None})


class Wake(_SettleCases, MeasureCase):
    """benches/wake.sp: ready_us from the PD edge at 2 us (AVDD steady; IREF 1 nA in PD)."""
    bench = "wake"
    CASE = "wake_settle.cir"
    T_START = 2e-6
    DEFAULTS = dict(_SettleCases.DEFAULTS, vpdo=0.05, ipdo=0.1e-6)

    def test_nothing_moves_gives_no_figure(self):
        """VOUT and the current sit at their final values from time 0: no wake-up is seen
        after the PD edge, no ready_us (not 0)."""
        run = self.settle(8e-6, 5e-6, vpdo=1.201, ov=0, dvh=0, ipdo=150e-6, isurge=150e-6, ri=0)
        self.expect(run, {"ready_us": None})

    def test_control_times_match_deck(self):
        """the .control section repeats tpd of the Parameters section (2 us)."""
        params = measures.deck_params(self.bench)
        lets = measures.control_lets(self.bench)
        self.assertIn("tpd", params, ".param tpd missing from benches/wake.sp")
        self.assertIn("tpd", lets, "let tpd missing from the .control section")
        self.assertAlmostEqual(lets["tpd"], params["tpd"], delta=1e-12)
        self.assertAlmostEqual(params["tpd"], self.T_START, delta=1e-12,
                               msg="wake_settle.cir puts the PD edge at 2 us")


class Startup(_SettleCases, MeasureCase):
    """benches/startup.sp: ready_us from the end of the AVDD ramp (tramp), iref_ua and
    istart_pct = 100 |I(XMSU)| / IREF over the last 2 us."""
    bench = "startup"
    CASE = "startup_settle.cir"
    T_START = 1e-6
    DEFAULTS = dict(_SettleCases.DEFAULTS, tramp=1e-6, isu=0.5e-6)

    def test_iref_and_start_current(self):
        """IREF 12.5 uA, XMSU 0.5 uA after a 30 uA kick: iref_ua = 12.5, istart_pct = 4.0."""
        run = self.settle(8e-6, 5e-6, iref=12.5e-6)
        self.expect(run, {"iref_ua": (12.5, 0.001), "istart_pct": (4.0, 0.01),
                          **self.ready(8e-6)})

    def test_slow_ramp_counts_from_its_end(self):
        """a 100 us ramp, VOUT settling 10 us and the current 5 us after it: ready_us = 10."""
        self.expect(self.settle(10e-6, 5e-6, tramp=100e-6), self.ready(10e-6))

    def test_settled_before_ramp_end_is_zero(self):
        """a 10 us ramp, all settled by 6 us (4 us before its end): ready_us = 0."""
        run = self.settle(-4e-6, -5e-6, tramp=10e-6)
        self.expect(run, {"ready_us": (0.0, 1e-6)})

    def test_iref_gate_still_prints_iref(self):
        """IREF 4.5 uA: no ready_us, and iref_ua = 4.5 says why."""
        self.expect(self.settle(8e-6, 5e-6, iref=4.5e-6),
                    {"ready_us": None, "iref_ua": (4.5, 0.001)})

    def test_missing_start_device_gives_no_istart(self):
        """no device at XDUT.XI.XMSU: no istart_pct."""
        self.expect(self.settle(8e-6, 5e-6, edits=[(r"^XMSU ", "XMSUX ")]),
                    {"istart_pct": None})


# ---------------------------------------------------------------- conversion: worst_err_mv
class Conversion(MeasureCase):
    """benches/conversion.sp: worst |V(VOUT) - Vsettled| 1 ns before each of ten trials' ends,
    Vsettled at t0 - 1 ns; only if |VOUT - VIN| < 10 mV and IREF is 5 to 20 uA then."""
    bench = "conversion"
    TOL_MV = 0.002   # the PWL holds each error exactly; a kick is 50 mV
    # small, unequal errors of the ten trials (mV); a case sets the worst one
    BASE = (0.10, -0.25, 0.30, -0.15, 0.20, -0.35, 0.05, 0.40, -0.20, 0.15)

    def trials(self, errors_mv=BASE, vos=1e-3, iref=10e-6, edits=()):
        p = dict(vos=vos, iref=iref, kick=0.05)
        p.update({f"e{k}": e * 1e-3 for k, e in enumerate(errors_mv)})
        return measures.run_measure(self.bench, "conversion_trials.cir", kit=True,
                                    edits=edits, params=p)

    def with_error(self, k, e_mv):
        e = list(self.BASE)
        e[k] = e_mv
        return e

    def test_worst_in_first_trial(self):
        """trial 0 ends 0.7 mV below: worst_err_mv = 0.7; VOUT - VIN 1 mV, IREF 10 uA."""
        run = self.trials(self.with_error(0, -0.7))
        self.expect(run, {"worst_err_mv": (0.7, self.TOL_MV),
                          "vout_minus_vin_mv": (1.0, 0.001), "iref_ua": (10.0, 0.001)})

    def test_worst_in_last_trial(self):
        """trial 9 ends 0.9 mV above: worst_err_mv = 0.9."""
        self.expect(self.trials(self.with_error(9, 0.9)), {"worst_err_mv": (0.9, self.TOL_MV)})

    def test_worst_in_middle_trial(self):
        """trial 4 ends 0.8 mV below, later trials smaller: worst_err_mv = 0.8."""
        self.expect(self.trials(self.with_error(4, -0.8)), {"worst_err_mv": (0.8, self.TOL_MV)})

    def test_settled_reference_is_before_t0(self):
        """VOUT 5 mV above VIN before t0 (errors are about VOUT there, not VIN): 0.4."""
        run = self.trials(vos=5e-3)
        self.expect(run, {"worst_err_mv": (0.4, self.TOL_MV),
                          "vout_minus_vin_mv": (5.0, 0.001)})

    def test_offset_gate_gives_no_figure(self):
        """VOUT - VIN = 12 mV before t0: no worst_err_mv (vout_minus_vin_mv says 12)."""
        run = self.trials(vos=12e-3)
        self.expect(run, {"worst_err_mv": None, "vout_minus_vin_mv": (12.0, 0.001)})

    def test_negative_offset_gate_gives_no_figure(self):
        """VOUT - VIN = -12 mV before t0: no worst_err_mv."""
        self.expect(self.trials(vos=-12e-3), {"worst_err_mv": None})

    def test_iref_low_gives_no_figure(self):
        """IREF 4.5 uA before t0: no worst_err_mv."""
        self.expect(self.trials(iref=4.5e-6), {"worst_err_mv": None})

    def test_iref_high_gives_no_figure(self):
        """IREF 21 uA before t0: no worst_err_mv."""
        self.expect(self.trials(iref=21e-6), {"worst_err_mv": None})

    def test_missing_vout_gives_no_figure(self):
        """the stimulus drives node vo, not vout: no worst_err_mv."""
        self.expect(self.trials(edits=[(r"^VOUT vout ", "VOUT vo ")]), {"worst_err_mv": None})

    def test_missing_iref_device_gives_no_figure(self):
        """no device at XDUT.XI.XMOUT: no worst_err_mv."""
        self.expect(self.trials(edits=[NO_XMOUT]), {"worst_err_mv": None})

    def test_control_times_match_deck(self):
        """the .control section repeats t0 of the Parameters section (30 us, as the case)."""
        params = measures.deck_params(self.bench)
        lets = measures.control_lets(self.bench)
        self.assertIn("t0", params, ".param t0 missing from benches/conversion.sp")
        self.assertIn("t0", lets, "let t0 missing from the .control section")
        self.assertAlmostEqual(lets["t0"], params["t0"], delta=1e-12)
        self.assertAlmostEqual(params["t0"], 30e-6, delta=1e-12,
                               msg="conversion_trials.cir starts its trials at 30 us")


# ---------------------------------------------------------------- ibias: IREF, ready, wake
class Ibias(MeasureCase):
    """benches/ibias.sp: iref_ua at the end, istart_pct (largest |I(XMSU)| over the last
    2 us), ready_us and wake_us (last entry of IREF into +-1 % of its value before PD / at the
    end), ipd_ua (AVDD current over the last 2 us of PD)."""
    bench = "ibias"
    TOL_US = 0.005   # meas interpolates the band crossing; 3.3 ns after each hold's end
    EXIT = 3.33e-9
    DEFAULTS = dict(tramp=1e-6, tsettle=20e-6, tpdhigh=10e-6, twake=30e-6, tr0=0.5e-6,
                    ipre=10e-6, ifin=10.2e-6, dpre=0, dfin=0, ion=40e-6, imid=5e-6,
                    ipd=0.05e-6, isu0=0.2e-6, isupk=0.8e-6)
    FIGURES = ("iref_ua", "istart_pct", "ready_us", "wake_us")

    def ref(self, tready, twake, edits=(), **kw):
        """tready: after time 0; twake: after PD falls (s)."""
        p = dict(self.DEFAULTS, **kw)
        trel = p["tramp"] + p["tsettle"] + p["tpdhigh"]
        p.update(tready=tready, twoke=trel + twake)
        return measures.run_measure(self.bench, "ibias_ref.cir", kit=True, edits=edits, params=p)

    def test_known_figures(self):
        """IREF 10 uA before PD, last entry 5 us (first entry 3 us); 10.2 uA at the end, last
        entry 6 us after PD falls: ready_us = 4 (from the ramp's end at 1 us), wake_us = 6,
        iref_ua = 10.2; PD current 5 uA then 0.05 uA: ipd_ua = 0.05; XMSU 0.8 uA in the last
        2 us (2.4 uA before them): istart_pct = 100 x 0.8 / 10.2 = 7.84."""
        self.expect(self.ref(5e-6, 6e-6), {
            "iref_ua": (10.2, 0.001), "ready_us": (4 + self.EXIT * 1e6, self.TOL_US),
            "wake_us": (6 + self.EXIT * 1e6, self.TOL_US), "ipd_ua": (0.05, 0.0005),
            "istart_pct": (100 * 0.8 / 10.2, 0.02)})

    def test_ready_later_than_wake(self):
        """last entries 12 us (ready_us 11) and 3 us after PD falls (wake_us 3)."""
        self.expect(self.ref(12e-6, 3e-6), {
            "ready_us": (11 + self.EXIT * 1e6, self.TOL_US),
            "wake_us": (3 + self.EXIT * 1e6, self.TOL_US)})

    def test_settled_before_ramp_end_is_zero(self):
        """a 10 us ramp, IREF settled at 5 us: ready_us = 0; wake_us still 6."""
        self.expect(self.ref(5e-6, 6e-6, tramp=10e-6), {
            "ready_us": (0.0, 1e-6), "wake_us": (6 + self.EXIT * 1e6, self.TOL_US)})

    def test_still_ramping_at_pd_gives_no_ready(self):
        """IREF ramps 5 % over the last 2 us before PD: it is 2.5 % off its average when PD
        rises, so it never stays within 1 %: no ready_us."""
        self.expect(self.ref(5e-6, 6e-6, dpre=0.05), {"ready_us": None})

    def test_still_ramping_at_end_gives_no_wake(self):
        """IREF ramps 5 % over the last 2 us of the run: no wake_us."""
        self.expect(self.ref(5e-6, 6e-6, dfin=0.05), {"wake_us": None})

    def test_reference_never_starts_gives_no_figure(self):
        """IREF stays 0: no iref_ua, istart_pct, ready_us or wake_us."""
        self.expect(self.ref(5e-6, 6e-6, ipre=0, ifin=0), {n: None for n in self.FIGURES})

    def test_missing_load_source_gives_no_figure(self):
        """IREF is not read through VLOAD (it is VLOADX): no IREF figure."""
        run = self.ref(5e-6, 6e-6, edits=[(r"^vload ", "vloadx ")])
        self.expect(run, {n: None for n in self.FIGURES})

    def test_missing_start_device_gives_no_istart(self):
        """no device at XDUT.XI.XMSU: no istart_pct; iref_ua still 10.2."""
        run = self.ref(5e-6, 6e-6, edits=[(r"^XMSU ", "XMSUX ")])
        self.expect(run, {"istart_pct": None, "iref_ua": (10.2, 0.001)})


# ---------------------------------------------------------------- ibias_out: compliance
class IbiasOut(MeasureCase):
    """benches/ibias_out.sp: iref_ua, sdc_pct_per_v and s100k_pct_per_v of instance A;
    iout06_ua, iout19_ua and compl_pct (largest |I - I(1.2 V)| over 0.6 to 1.9 V, % of
    I(1.2 V)) of instance B."""
    bench = "ibias_out"
    SUPPLY = ("iref_ua", "sdc_pct_per_v", "s100k_pct_per_v")
    COMPL = ("iout06_ua", "iout19_ua", "compl_pct")

    def ideal(self, ia0=10e-6, sa=0.02, ca=1e-12, ib0=10e-6, b1=0.05, b2=0.0, bump=0.0,
              edits=()):
        return measures.run_measure(self.bench, "ibias_out_ideal.cir", edits=edits, params=dict(
            vdd=3.3, ia0=ia0, sa=sa, ca=ca, ib0=ib0, b1=b1, b2=b2, bump=bump))

    @staticmethod
    def s100k(ia0, sa, ca):
        return 100 * abs(ia0 * sa + 2j * math.pi * 100e3 * ca) / ia0

    def test_known_figures_worst_above(self):
        """A: 10 uA, +2 %/V at DC, 1 pF to AVDD: s100k = |0.2 uA + j 0.628 uA| / 10 uA = 6.59 %/V.
        B: 10 uA + 5 %/V about 1.2 V: 9.7 uA at 0.6 V, 10.35 uA at 1.9 V, compl_pct 3.5
        (the rise to 1.9 V, not the 3.0 fall to 0.6 V)."""
        self.expect(self.ideal(), {
            "iref_ua": (10.0, 0.001), "sdc_pct_per_v": (2.0, 0.001),
            "s100k_pct_per_v": (self.s100k(10e-6, 0.02, 1e-12), 0.005),
            "iout06_ua": (9.7, 0.001), "iout19_ua": (10.35, 0.001), "compl_pct": (3.5, 0.001)})

    def test_worst_below(self):
        """B: 10 uA - 5 %/V: 10.3 uA at 0.6 V, 9.65 uA at 1.9 V, compl_pct 3.5 (the fall)."""
        self.expect(self.ideal(b1=-0.05), {
            "iout06_ua": (10.3, 0.001), "iout19_ua": (9.65, 0.001), "compl_pct": (3.5, 0.001)})

    def test_curved_law_worst_at_low_end(self):
        """B: 10 uA (1 + 0.1 x - 0.5 x^2), x = V - 1.2 V: its top (+0.5 %) is at 1.3 V, -24 % at
        0.6 V and -17.5 % at 1.9 V: compl_pct = 24, iout06_ua = 7.6, iout19_ua = 8.25."""
        self.expect(self.ideal(b1=0.1, b2=-0.5), {
            "compl_pct": (24.0, 0.001), "iout06_ua": (7.6, 0.001), "iout19_ua": (8.25, 0.001)})

    def test_worst_inside_the_range(self):
        """B: 10 uA (1 + 0.01 x) plus a 5 % bump at 1.5 V (50 mV wide): ends -0.6 % and
        +0.7 %, compl_pct = 5.3 at 1.5 V (a figure of the two ends alone would say 0.7)."""
        self.expect(self.ideal(b1=0.01, bump=0.05), {
            "compl_pct": (5.3, 0.001), "iout06_ua": (9.94, 0.001), "iout19_ua": (10.07, 0.001)})

    def test_negative_supply_sensitivity(self):
        """A: -3 %/V at DC, no capacitor: sdc_pct_per_v = -3, s100k_pct_per_v = 3."""
        self.expect(self.ideal(sa=-0.03, ca=0), {"sdc_pct_per_v": (-3.0, 0.001),
                                                 "s100k_pct_per_v": (3.0, 0.001)})

    def test_reversed_current_gives_no_compliance(self):
        """B: 10 uA - 150 %/V: -0.5 uA at 1.9 V (the pin sinks): no compliance figures;
        A's figures still there."""
        run = self.ideal(b1=-1.5)
        self.expect(run, {**{n: None for n in self.COMPL}, "iref_ua": (10.0, 0.001)})

    def test_current_reversing_inside_range_gives_no_compliance(self):
        """B: a -15 uA dip at 1.5 V (IREF -4.85 uA there, positive at both ends): no compliance
        figures."""
        run = self.ideal(bump=-1.5)
        self.expect(run, {n: None for n in self.COMPL})

    def test_reference_not_running_gives_no_figure(self):
        """A and B 0.5 uA (below a tenth of 10 uA): no figure at all."""
        run = self.ideal(ia0=0.5e-6, ib0=0.5e-6)
        self.expect(run, {n: None for n in self.SUPPLY + self.COMPL})

    def test_missing_pin_source_gives_no_compliance(self):
        """no source VPIN (the pin is held by VPINX): no compliance figures."""
        run = self.ideal(edits=[(r"^vpin ", "vpinx ")])
        self.expect(run, {n: None for n in self.COMPL})

    def test_missing_load_source_gives_no_supply_figure(self):
        """no source VLOADA (it is VLOADX): no supply figures."""
        run = self.ideal(edits=[(r"^vloada ", "vloadx ")])
        self.expect(run, {n: None for n in self.SUPPLY})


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
