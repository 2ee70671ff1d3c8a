import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run as flow  # noqa: E402


def lyrdb(rules, items):
    names = "".join(f"<category><name>{rule}</name></category>" for rule in rules)
    markers = "".join(f"<item><category>'{rules[0]}'</category></item>" for _ in range(items))
    return f"<report-database><categories>{names}</categories><items>{markers}</items></report-database>"


RULES = [f"M{index}.a" for index in range(120)] + ["Ant.a"]


class Slack(unittest.TestCase):
    def test_known_log(self):
        log = "noise\nsetup_slack_ns = 8.7429\nhold_slack_ns = -0.0312\n"
        self.assertEqual(flow.slack_figures(log), (8.7429, -0.0312))

    def test_missing_or_twice_fails(self):
        for log in ("setup_slack_ns = 8.7\n", "setup_slack_ns = 8.7\nhold_slack_ns = x\n",
                    "setup_slack_ns = 8.7\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n", ""):
            with self.assertRaises(flow.Failed, msg=log):
                flow.slack_figures(log)

    def test_worst_in_both_orders(self):
        slow, fast = (8.74, 0.3629), (9.91, 0.1165)
        self.assertEqual(flow.worst([slow, fast]), (8.74, 0.1165))
        self.assertEqual(flow.worst([fast, slow]), (8.74, 0.1165))
        with self.assertRaises(flow.Failed):
            flow.worst([])


class Markers(unittest.TestCase):
    def test_router_report(self):
        report = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  bbox ...\n"
        self.assertEqual(flow.router_markers(report), 2)
        self.assertEqual(flow.router_markers(""), 0)

    def test_klayout_report(self):
        self.assertEqual(flow.klayout_markers(lyrdb(RULES, 3), 1), 3)
        self.assertEqual(flow.klayout_markers(lyrdb(RULES, 0), 0), 0)

    def test_failed_deck_with_no_marker(self):
        with self.assertRaises(flow.Failed):
            flow.klayout_markers(lyrdb(RULES, 0), 1)

    def test_garbled_or_short_report(self):
        with self.assertRaises(flow.Failed):
            flow.klayout_markers("<report-database><categories>", 0)
        with self.assertRaises(flow.Failed):
            flow.klayout_markers(lyrdb(RULES[:50], 0), 0)
        with self.assertRaises(flow.Failed):
            flow.klayout_markers(lyrdb(RULES[:-1], 0), 0)


if __name__ == "__main__":
    unittest.main()
