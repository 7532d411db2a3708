# =============================================================================
# plots_test.py  Unit tests of the readers and crossings of tools/plots.py
# =============================================================================
# Run with: python3 tests/plots_test.py

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
CASES = os.path.join(ROOT, "tests", "cases")

import plots  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Crossings(unittest.TestCase):

    def test_rising_is_interpolated(self):
        self.assertAlmostEqual(plots.crossing([0, 1, 2], [0, 0.4, 1.2], 0.6), 1.25)

    def test_falling_is_not_taken_for_rising(self):
        self.assertAlmostEqual(plots.crossing([0, 1, 2, 3, 4], [1.2, 0, 0, 1.2, 1.2], 0.6), 2.5)

    def test_falling_after_a_time(self):
        time = [0, 1, 2, 3, 4, 5]
        trace = [1.0, 0.0, 1.0, 1.0, 0.0, 0.0]
        self.assertAlmostEqual(plots.crossing(time, trace, 0.5, rising=False), 0.5)
        self.assertAlmostEqual(plots.crossing(time, trace, 0.5, rising=False, after=2), 3.5)

    def test_no_crossing_fails(self):
        with self.assertRaises(SystemExit):
            plots.crossing([0, 1, 2], [0, 0.1, 0.2], 0.6)


class RawFiles(unittest.TestCase):

    def test_known(self):
        traces = plots.read_raw(case("margin_known.asc"))
        self.assertEqual(len(traces["time"]), 9)
        self.assertAlmostEqual(plots.crossing(traces["time"], traces["v(mloff)"], 0.6) * 1e9, 2.5)

    def test_truncated_fails(self):
        with self.assertRaises(SystemExit):
            plots.read_raw(case("margin_truncated.asc"))


class Values(unittest.TestCase):

    HEADER = "row,where,value,unit,netlist\n"

    def test_statistic_where_is_its_corner(self):
        path = written(self.HEADER + 'lag_mean,"ss_cold, mean of 30 samples",544.6,ps,schematic\n'
                       "lag,tt,351.7,ps,schematic\n")
        values = plots.read_values(path)
        os.unlink(path)
        self.assertEqual(values, {("lag_mean", "ss_cold"): 544.6, ("lag", "tt"): 351.7})

    def test_short_line_fails(self):
        path = written(self.HEADER + "lag,tt,351.7\n")
        with self.assertRaises(SystemExit):
            plots.read_values(path)
        os.unlink(path)

    def test_figure_of_two_rows_fails(self):
        rows = {"model.search_time_error_pct": ["model_search_time", "model_search_time_other"]}
        with self.assertRaises(SystemExit):
            plots.figure_value(rows, {}, "model.search_time_error_pct", "tt", "values.csv")

    def test_missing_row_fails(self):
        with self.assertRaises(SystemExit):
            plots.figure_value({"model.i_st_ua": ["model_i_st"]}, {}, "model.i_st_ua", "tt", "values.csv")


if __name__ == "__main__":
    unittest.main()
