import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_flow  # noqa: E402

ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
         "detailedroute__antenna__violating__pins": 0}
FINISH = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 2, "finish__timing__drv__max_fanout": 0}

POWER = """activity vectorless
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Sequential             1.75e-07   9.73e-09   2.74e-08   2.12e-07  40.7%
----------------------------------------------------------------
Total                  2.80e-07   1.48e-07   9.37e-08   5.22e-07 100.0%
activity every_net
Group                  Internal  Switching    Leakage      Total
Total                  4.00e-07   2.61e-07   9.40e-08   7.55e-07 100.0%
"""


class Violations(unittest.TestCase):
    def test_sum(self):
        self.assertEqual(logic_flow.count_violations(ROUTE, FINISH), 6)

    def test_missing_or_garbled(self):
        for key, value in (("detailedroute__route__drc_errors", None), ("finish__timing__drv__max_cap", "N/A"),
                           ("finish__timing__drv__max_slew", 0.5), ("finish__timing__drv__max_fanout", -1)):
            route, finish = dict(ROUTE), dict(FINISH)
            target = route if key in route else finish
            if value is None:
                del target[key]
            else:
                target[key] = value
            with self.subTest(key=key), self.assertRaises(ValueError):
                logic_flow.count_violations(route, finish)


class Slack(unittest.TestCase):
    def test_read(self):
        self.assertEqual(logic_flow.read_slack("worst slack max 2.3865\nworst slack min -0.0955\n"), (2.3865, -0.0955))
        self.assertEqual(logic_flow.read_slack("worst slack min 0.5\nworst slack max 1.5\n"), (1.5, 0.5))

    def test_garbled(self):
        for text in ("", "worst slack max 2.0\n", "worst slack max 2.0\nworst slack min INF?\n",
                     "worst slack max 1\nworst slack max 2\nworst slack min 0.1\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                logic_flow.read_slack(text)

    def test_worst_of_both_corners(self):
        for slow, fast in (((2.0, 0.3), (3.0, 0.1)), ((3.0, 0.1), (2.0, 0.3))):
            texts = {"slow": f"worst slack max {slow[0]}\nworst slack min {slow[1]}\n",
                     "fast": f"worst slack max {fast[0]}\nworst slack min {fast[1]}\n"}
            self.assertEqual(logic_flow.worst_slack(texts), (2.0, 0.1))
        with self.assertRaises(ValueError):
            logic_flow.worst_slack({"slow": "worst slack max 1\nworst slack min 1\n"})
        with self.assertRaises(ValueError):
            logic_flow.read_slack("worst slack max INF\nworst slack min 0.1\n")


class Power(unittest.TestCase):
    def test_read(self):
        power = logic_flow.read_power(POWER)
        self.assertAlmostEqual(power["vectorless"], 5.22e-7)
        self.assertAlmostEqual(power["every_net"], 7.55e-7)

    def test_garbled(self):
        for text in ("", POWER.split("activity every_net")[0], POWER.replace("7.55e-07", "n/a"),
                     POWER + "Total 1 1 1 1 100%\n"):
            with self.subTest(text=text[-40:]), self.assertRaises(ValueError):
                logic_flow.read_power(text)


if __name__ == "__main__":
    unittest.main()
