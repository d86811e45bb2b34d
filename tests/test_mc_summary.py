#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_mc_summary.py  Cases of the Monte Carlo summary
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "mc_summary.py")
LIMITS = os.path.join(ROOT, "signoff", "ota.limits.toml")
CASES = os.path.join(ROOT, "tests", "cases", "mc_summary")
FIXTURES = os.path.join(ROOT, "tests", "fixtures", "mc_summary")
WORK = os.path.join(ROOT, "build", "tests", "mc_summary")

spec = importlib.util.spec_from_file_location("mc_summary", SCRIPT)
mc_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_summary)

COLD = "tt_3v0_m40"
HOT = "tt_3v0_125"


# ============================================================================
# Statistics
# ============================================================================

class Bound(unittest.TestCase):

    def test_all_passed_40(self):
        self.assertAlmostEqual(mc_summary.yield_lower_bound(40, 40), 0.9278, delta=0.00005)

    def test_all_passed_200(self):
        self.assertAlmostEqual(mc_summary.yield_lower_bound(200, 200), 0.9851, delta=0.00005)

    # P(X >= 195 | n = 200, p) = sum of C(200, i) p^i (1 - p)^(200 - i) for
    # i = 195 to 200, with C = 2535650040, 64684950, 1313400, 19900, 200, 1.
    # At p = 0.9481 the six terms are 0.029274, 0.013642, 0.005060, 0.001401,
    # 0.000257 and 0.000023, 0.049658 in all. At p = 0.9482 they are 0.029596,
    # 0.013820, 0.005137, 0.001425, 0.000262 and 0.000024, 0.050263 in all.
    # The sum is 0.05 at 0.9481 + 0.0001 (0.05 - 0.049658) / 0.000605 = 0.94816.
    def test_five_failed_of_200(self):
        self.assertAlmostEqual(mc_summary.yield_lower_bound(195, 200), 0.94816, delta=0.00001)

    # P(X >= 2 | n = 3, p) = 3 p^2 (1 - p) + p^3 = 3 p^2 - 2 p^3, which is
    # 0.0550 - 0.0050 = 0.0500 at p = 0.1354
    def test_one_failed_of_3(self):
        self.assertAlmostEqual(mc_summary.yield_lower_bound(2, 3), 0.1354, delta=0.00005)

    def test_none_passed(self):
        self.assertEqual(mc_summary.yield_lower_bound(0, 200), 0.0)

    def test_count_past_samples(self):
        with self.assertRaises(ValueError):
            mc_summary.yield_lower_bound(41, 40)

    def test_count_negative(self):
        with self.assertRaises(ValueError):
            mc_summary.yield_lower_bound(-1, 40)


class Past(unittest.TestCase):

    def test_max_just_past(self):
        self.assertTrue(mc_summary.past(50.001, {"max": 50}))
        self.assertFalse(mc_summary.past(50, {"max": 50}))

    def test_min_just_past(self):
        self.assertTrue(mc_summary.past(39.999, {"min": 40}))
        self.assertFalse(mc_summary.past(40, {"min": 40}))

    def test_negative_under_lone_max(self):
        self.assertTrue(mc_summary.past(-38.0, {"max": 50}))


class SigmaInterval(unittest.TestCase):

    def test_quantiles_39(self):
        self.assertAlmostEqual(mc_summary.chi2_quantile(0.025, 39), 23.654, delta=0.0005)
        self.assertAlmostEqual(mc_summary.chi2_quantile(0.975, 39), 58.120, delta=0.0005)

    # sigma sqrt(39 / 58.120) and sigma sqrt(39 / 23.654)
    def test_interval_40(self):
        low, high = mc_summary.sigma_interval(2.0, 40)
        self.assertAlmostEqual(low, 2.0 * 0.81916, delta=0.0001)
        self.assertAlmostEqual(high, 2.0 * 1.28404, delta=0.0001)

    # with 2 degrees of freedom the quantile is -2 ln(1 - q)
    def test_quantiles_2(self):
        self.assertAlmostEqual(mc_summary.chi2_quantile(0.025, 2), 0.050636, delta=0.000001)
        self.assertAlmostEqual(mc_summary.chi2_quantile(0.975, 2), 7.377759, delta=0.000001)

    def test_two_samples_taken(self):
        low, high = mc_summary.sigma_interval(1.0, 2)
        self.assertLess(low, 1.0)
        self.assertGreater(high, 1.0)

    def test_one_sample_refused(self):
        with self.assertRaises(ValueError):
            mc_summary.sigma_interval(1.0, 1)


# ============================================================================
# Summary of the hand case
# ============================================================================
# base/ holds three samples at each corner of the offset row.
#   tt_3v0_m40  vos_mv -2.5, 0.3, 2.4, all passed. Mean 0.0667, squared
#               deviations 12.0867, s = sqrt(12.0867 / 2) = 2.4583.
#   tt_3v0_125  vos_mv 2.6, -0.1, -2.5, sample 1 failed (pm 58.5). Mean 0,
#               s = sqrt((6.76 + 0.01 + 6.25) / 2) = 2.5515.
# The interval is s sqrt(2 / 7.377759) to s sqrt(2 / 0.050636), so 1.280 to
# 15.450 mV and 1.328 to 16.035 mV. The worst offset is -2.5 (sample 1) and
# 2.6 (sample 1), so neither the least nor the greatest value gives both.

def run(record, samples=3, limits=LIMITS, out=None):
    out = out or os.path.join(os.path.dirname(record), "summary.md")
    result = subprocess.run([sys.executable, SCRIPT, record, "--samples", str(samples),
                             "--limits", limits, "--out", out],
                            capture_output=True, text=True)
    text = ""
    if os.path.isfile(out):
        with open(out) as handle:
            text = handle.read()
    return result.returncode, result.stdout + result.stderr, text


def variant(name):
    """A copy of the base case in WORK/NAME, as the path of its record."""
    folder = os.path.join(WORK, name)
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(os.path.join(CASES, "base"), os.path.join(folder, "base"))
    shutil.copy(os.path.join(CASES, "base.run"), os.path.join(folder, "base.run"))
    shutil.copy(os.path.join(CASES, "sim.log"), os.path.join(folder, "sim.log"))
    return os.path.join(folder, "base.run")


def sample(record, corner, index):
    return os.path.join(os.path.dirname(record), "base", "spec", "mc", f"{corner}_sample_{index}")


def edit_record(record, key, value):
    with open(record) as handle:
        lines = handle.read().splitlines()
    lines = [line for line in lines if line.split()[0] != key]
    if value is not None:
        lines.append(f"{key} {value}")
    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def edit_log(name, keep):
    """Rewrites WORK/NAME/sim.log with the lines that KEEP returns true or a list for."""
    path = os.path.join(WORK, name, "sim.log")
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines:
        verdict = keep(line)
        if isinstance(verdict, list):
            kept += verdict
        elif verdict:
            kept.append(line)
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")


class HandCase(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.status, cls.output, cls.text = run(variant("hand"))

    def line(self, text):
        self.assertIn(text, self.text.splitlines(), self.output)

    def test_exit(self):
        self.assertEqual(self.status, 0, self.output)

    def test_offset_cold(self):
        self.line("| tt_3v0_m40 | 3 | 0.067 mV | 2.458 mV | 1.280 mV to 15.450 mV |")

    def test_offset_hot(self):
        self.line("| tt_3v0_125 | 3 | 0.000 mV | 2.551 mV | 1.328 mV to 16.035 mV |")

    # 3 of 3 gives 0.05^(1/3) = 0.3684
    def test_yield_cold(self):
        self.line("| tt_3v0_m40 | 3 of 3 | 1.0000 | 0.3684 |")

    def test_yield_hot(self):
        self.line("| tt_3v0_125 | 2 of 3 | 0.6667 | 0.1354 |")

    def test_no_claim(self):
        self.assertIn("No yield of 99 % is claimed from 3 or 40 samples. With no failed sample, the lower bound "
                      "at 95 % confidence is 36.8 % for 3 samples and 92.8 % for 40 samples.", self.text)

    def test_worst_offset(self):
        self.line("| vos_mv | sigma at most 3 mV | tt_3v0_m40 | -2.50 mV | 1 |  |")
        self.line("| vos_mv | sigma at most 3 mV | tt_3v0_125 | 2.60 mV | 1 |  |")

    def test_worst_least(self):
        self.line("| gain_db | at least 40 dB | tt_3v0_m40 | 44.20 dB | 1 | 0 |")
        self.line("| ugf_mhz | at least 10 MHz | tt_3v0_m40 | 11.80 MHz | 3 | 0 |")
        self.line("| pm_deg | at least 60 deg | tt_3v0_125 | 58.50 deg | 1 | 1 |")

    def test_worst_greatest(self):
        self.line("| idd_ua | at most 50 uA | tt_3v0_m40 | 42.50 uA | 1 | 0 |")
        self.line("| settle_ns | at most 500 ns | tt_3v0_m40 | 140.00 ns | 3 | 0 |")
        self.line("| settle_ns | at most 500 ns | tt_3v0_125 | 160.00 ns | 3 | 0 |")

    def test_run_named(self):
        self.line("| Commit | none, hand case |")
        self.line("| Started | no run, hand case |")
        self.line("| Command | `none, hand case` |")


# Samples 1 and 3 exchanged at both corners: the same worst values, each
# from the other sample
class SwappedOrder(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        record = variant("swapped")
        for corner in (COLD, HOT):
            first, third = sample(record, corner, 1), sample(record, corner, 3)
            os.rename(first, first + ".moved")
            os.rename(third, first)
            os.rename(first + ".moved", third)
        cls.status, cls.output, cls.text = run(record)

    def line(self, text):
        self.assertIn(text, self.text.splitlines(), self.output)

    def test_exit(self):
        self.assertEqual(self.status, 0, self.output)

    def test_worst_offset(self):
        self.line("| vos_mv | sigma at most 3 mV | tt_3v0_m40 | -2.50 mV | 3 |  |")
        self.line("| vos_mv | sigma at most 3 mV | tt_3v0_125 | 2.60 mV | 3 |  |")

    def test_worst_least(self):
        self.line("| gain_db | at least 40 dB | tt_3v0_m40 | 44.20 dB | 3 | 0 |")
        self.line("| ugf_mhz | at least 10 MHz | tt_3v0_m40 | 11.80 MHz | 1 | 0 |")
        self.line("| pm_deg | at least 60 deg | tt_3v0_125 | 58.50 deg | 3 | 1 |")

    def test_worst_greatest(self):
        self.line("| idd_ua | at most 50 uA | tt_3v0_m40 | 42.50 uA | 3 | 0 |")
        self.line("| settle_ns | at most 500 ns | tt_3v0_125 | 160.00 ns | 1 | 0 |")

    def test_same_statistics(self):
        self.line("| tt_3v0_125 | 3 | 0.000 mV | 2.551 mV | 1.328 mV to 16.035 mV |")
        self.line("| tt_3v0_125 | 2 of 3 | 0.6667 | 0.1354 |")


# tt_3v0_125 sample 2 with gain, pm and idd exactly at their limits, which
# meets them, and ugf and settling just past theirs
class AtLimits(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        record = variant("at_limits")
        shutil.copy(os.path.join(CASES, "logs", "at_limits.log"), os.path.join(sample(record, HOT, 2), "run.log"))
        cls.status, cls.output, cls.text = run(record)

    def line(self, text):
        self.assertIn(text, self.text.splitlines(), self.output)

    def test_exit(self):
        self.assertEqual(self.status, 0, self.output)

    def test_at_limit_met(self):
        self.line("| gain_db | at least 40 dB | tt_3v0_125 | 40.00 dB | 2 | 0 |")
        self.line("| idd_ua | at most 50 uA | tt_3v0_125 | 50.00 uA | 2 | 0 |")

    def test_pm_at_limit_met(self):
        self.line("| pm_deg | at least 60 deg | tt_3v0_125 | 58.50 deg | 1 | 1 |")

    def test_just_past(self):
        self.line("| ugf_mhz | at least 10 MHz | tt_3v0_125 | 9.99 MHz | 2 | 1 |")
        self.line("| settle_ns | at most 500 ns | tt_3v0_125 | 500.01 ns | 2 | 1 |")


# ============================================================================
# Inputs that are taken
# ============================================================================

class Taken(unittest.TestCase):

    def taken(self, record, samples=3):
        status, output, text = run(record, samples)
        self.assertEqual(status, 0, output)
        self.assertTrue(text)

    # two samples, the least that gives a sigma
    def test_two_samples(self):
        record = variant("two_samples")
        for corner in (COLD, HOT):
            shutil.rmtree(sample(record, corner, 3))
        self.taken(record, 2)

    # log of signoff sim at commit 0b37858 with 3 samples, whose offset row
    # missed and so exited with status 1, though every run completed
    def test_row_missed(self):
        record = variant("row_missed")
        shutil.copy(os.path.join(FIXTURES, "sim_offset_missed.log"), os.path.join(WORK, "row_missed", "sim.log"))
        edit_record(record, "status", "1")
        self.taken(record)

    # the figures are listed in the order that the deck prints them
    def test_sim_log_offset_later(self):
        record = variant("sim_log_offset_later")
        edit_log("sim_log_offset_later", lambda line: [
            line.replace("mismatch: ", "mismatch: gain_db=41..43, ")] if line.startswith("mc tt_3v0_125 ") else True)
        self.taken(record)

    def test_pass_as_decimal(self):
        record = variant("pass_decimal")
        shutil.copy(os.path.join(CASES, "logs", "pass_decimal.log"),
                    os.path.join(sample(record, HOT, 2), "post.log"))
        self.taken(record)


# ============================================================================
# Inputs that must fail
# ============================================================================

class Refused(unittest.TestCase):

    def refused(self, record, says, samples=3, limits=LIMITS):
        status, output, text = run(record, samples, limits)
        self.assertNotEqual(status, 0, output)
        self.assertIn(says, output)
        self.assertEqual(text, "", "a summary was written")

    def replaced(self, name, log, target, says):
        record = variant(name)
        shutil.copy(os.path.join(CASES, "logs", log), os.path.join(sample(record, HOT, 2), target))
        self.refused(record, says)

    # sample counts
    def test_fewer_than_asked(self):
        self.refused(variant("fewer"), "3 sample runs", samples=4)

    def test_more_than_asked(self):
        self.refused(variant("more"), "3 sample runs", samples=2)

    def test_one_sample_asked(self):
        self.refused(variant("one_sample"), "a sigma needs at least 2", samples=1)

    def test_sample_missing(self):
        record = variant("sample_missing")
        shutil.rmtree(sample(record, COLD, 2))
        self.refused(record, "tt_3v0_m40: 2 sample runs")

    def test_corner_missing(self):
        record = variant("corner_missing")
        for index in (1, 2, 3):
            shutil.rmtree(sample(record, HOT, index))
        self.refused(record, "tt_3v0_125: 0 sample runs")

    def test_stray_corner(self):
        record = variant("stray_corner")
        shutil.copytree(sample(record, HOT, 1), sample(record, "tt", 1))
        self.refused(record, "no sample of the corners asked for: tt_sample_1")

    def test_sample_number_padded(self):
        record = variant("sample_number_padded")
        shutil.copytree(sample(record, HOT, 1), sample(record, HOT, "01"))
        self.refused(record, "no sample of the corners asked for: tt_3v0_125_sample_01")

    # run record
    def test_record_missing(self):
        self.refused(os.path.join(WORK, "none.run"), "cannot read run record")

    # log of signoff sim on a copy of the mc deck that voids every run with
    # a positive offset, at commit 0b37858
    def test_runs_failed(self):
        record = variant("runs_failed")
        shutil.copy(os.path.join(FIXTURES, "sim_runs_failed.log"), os.path.join(WORK, "runs_failed", "sim.log"))
        self.refused(record, "tt_3v0_125: signoff sim says 1 of 3 runs failed")

    def test_sim_log_failed_after_figures(self):
        record = variant("sim_log_failed_after_figures")
        edit_log("sim_log_failed_after_figures",
                       lambda line: [line + ", 1 of 3 runs failed"] if line.startswith("mc tt_3v0_125 ") else True)
        self.refused(record, "tt_3v0_125: signoff sim says vos_mv=")

    def test_sim_log_missing(self):
        record = variant("sim_log_missing")
        os.remove(os.path.join(WORK, "sim_log_missing", "sim.log"))
        self.refused(record, "cannot read the signoff sim log")

    def test_sim_log_without_corner(self):
        record = variant("sim_log_without_corner")
        edit_log("sim_log_without_corner", lambda line: not line.startswith("mc tt_3v0_125 "))
        self.refused(record, "has 0 lines 'mc tt_3v0_125 mismatch:', not 1")

    def test_sim_log_corner_twice(self):
        record = variant("sim_log_corner_twice")
        edit_log("sim_log_corner_twice", lambda line: [line, line] if line.startswith("mc tt_3v0_m40 ") else True)
        self.refused(record, "has 2 lines 'mc tt_3v0_m40 mismatch:', not 1")

    def test_status_garbled(self):
        record = variant("status_garbled")
        edit_record(record, "status", "1x")
        self.refused(record, "status '1x' is no exit status")


    def test_record_without_commit(self):
        record = variant("no_commit")
        edit_record(record, "commit", None)
        self.refused(record, "no commit")

    def test_record_unknown_key(self):
        record = variant("unknown_key")
        edit_record(record, "seed", "7")
        self.refused(record, "unknown key 'seed'")

    def test_folder_missing(self):
        record = variant("folder_missing")
        edit_record(record, "folder", "gone")
        self.refused(record, "no run folder")

    # logs
    def test_run_log_missing(self):
        record = variant("run_log_missing")
        os.remove(os.path.join(sample(record, HOT, 2), "run.log"))
        self.refused(record, "tt_3v0_125 sample 2: no run.log")

    def test_post_log_missing(self):
        record = variant("post_log_missing")
        os.remove(os.path.join(sample(record, HOT, 2), "post.log"))
        self.refused(record, "tt_3v0_125 sample 2: no 'pass = 0 or 1' was printed")

    def test_post_log_empty(self):
        self.replaced("post_empty", "post_empty.log", "post.log", "no 'pass = 0 or 1' was printed")

    # run.log of signoff sim on the mc bench at commit 0b37858, which prints
    # vos_mv alone and has no post script
    def test_bench_without_pass(self):
        record = variant("bench_without_pass")
        for corner in (COLD, HOT):
            for index in (1, 2, 3):
                folder = sample(record, corner, index)
                shutil.copy(os.path.join(FIXTURES, "vos_only_run.log"), os.path.join(folder, "run.log"))
                os.remove(os.path.join(folder, "post.log"))
        self.refused(record, "tt_3v0_m40 sample 1: no 'pass = 0 or 1' was printed")

    def test_pass_empty(self):
        self.replaced("pass_empty", "pass_empty.log", "post.log", "garbled line in post.log")

    def test_pass_two(self):
        self.replaced("pass_two", "pass_two.log", "post.log", "pass is 2, neither 0 nor 1")

    def test_pass_just_over(self):
        self.replaced("pass_just_over", "pass_just_over.log", "post.log", "pass is 1.001, neither 0 nor 1")

    def test_pass_just_under(self):
        self.replaced("pass_just_under", "pass_just_under.log", "post.log", "pass is -0.001, neither 0 nor 1")

    def test_pass_twice(self):
        self.replaced("pass_twice", "pass_in_run.log", "run.log", "pass printed twice")

    def test_figure_missing(self):
        self.replaced("no_settle", "no_settle.log", "run.log", "no settle_ns printed")

    def test_figure_twice(self):
        self.replaced("repeated", "repeated_figure.log", "run.log", "gain_db printed twice")

    def test_garbled_number(self):
        self.replaced("garbled", "garbled_number.log", "run.log", "'4.2000000x0e+01' is not a number")

    def test_nan(self):
        self.replaced("nan", "nan_number.log", "run.log", "'nan' is not a number")

    def test_out_of_range(self):
        self.replaced("huge", "huge_number.log", "run.log", "'1e999' is out of range")

    def test_extra_field(self):
        self.replaced("extra_field", "extra_field.log", "run.log", "garbled line in run.log")

    def test_failed_run(self):
        self.replaced("failed_run", "failed_run.log", "run.log", "the run failed, run.log line 16")

    # limits
    def test_limits_missing(self):
        self.refused(variant("limits_missing"), "cannot read limits",
                     limits=os.path.join(CASES, "none.toml"))

    def test_limits_garbled(self):
        self.refused(variant("limits_garbled"), "limits_garbled.toml",
                     limits=os.path.join(CASES, "limits_garbled.toml"))

    def test_limits_without_pass_row(self):
        self.refused(variant("limits_no_pass"), "no row judges pass",
                     limits=os.path.join(CASES, "limits_no_pass.toml"))

    # an old summary is removed, so a failed run never leaves one behind
    def test_old_summary_removed(self):
        record = variant("old_summary")
        out = os.path.join(os.path.dirname(record), "summary.md")
        with open(out, "w") as handle:
            handle.write("old\n")
        os.remove(os.path.join(sample(record, HOT, 1), "run.log"))
        self.refused(record, "no run.log")


if __name__ == "__main__":
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    unittest.main(verbosity=2)
