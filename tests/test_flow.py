import unittest

from flow.run import (FlowError, read_corner_libraries, read_layout_drc, read_route_violations,
                      read_timing_session, worst_of)

SESSION = """\
[INFO RCX-0443] 3579 nets finished
time unit in ns: 1.0000000282819324
routed: 1
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
antenna nets: 0
worst slack max 0.2453
worst slack min 0.3870
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 1695.
[INFO DRT-0199]   Number of violations = 824.
[INFO DRT-0199]   Number of violations = 90.
[INFO DRT-0199]   Number of violations = {final}.
"""

VIOLATION = """\
violation type: Short
	srcs: net:_2661_ net:net{index}
	bbox = (21.7800, 61.3000) - (21.9200, 61.4400) on Layer met1
"""

DRC_DATABASE = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>channel_logic</top-cell>
 <categories>
  <category>
   <name>m1.2</name>
   <description>m1.2 : min. m1 spacing : 0.14um</description>
  </category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

DRC_ITEM = """\
  <item>
   <category>'m1.2'</category>
   <cell>channel_logic</cell>
   <values>
    <value>edge-pair: (21.78,61.3;21.92,61.3)/(21.78,61.44;21.92,61.44)</value>
   </values>
  </item>
"""

FLOW_LOG = """\
Running final_report.tcl, stage 6_report
read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db 6_1_fill.odb
"""


class TimingSession(unittest.TestCase):

    def test_known_session(self):
        figures = read_timing_session(SESSION)
        self.assertEqual(figures, {"setup": 0.2453, "hold": 0.3870, "antenna": 0})

    def test_negative_slack_keeps_its_sign(self):
        text = SESSION.replace("worst slack max 0.2453", "worst slack max -1.3337")
        text = text.replace("worst slack min 0.3870", "worst slack min -0.0210")
        figures = read_timing_session(text)
        self.assertEqual(figures["setup"], -1.3337)
        self.assertEqual(figures["hold"], -0.0210)

    def test_antenna_nets_are_counted(self):
        figures = read_timing_session(SESSION.replace("antenna nets: 0", "antenna nets: 3"))
        self.assertEqual(figures["antenna"], 3)

    def test_missing_session_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session("")

    def test_missing_hold_line_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session(SESSION.replace("worst slack min 0.3870\n", ""))

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session(SESSION.replace("worst slack max 0.2453", "worst slack max INF"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session(SESSION.replace("worst slack max 0.2453", "worst slack max 0.24.53"))

    def test_repeated_slack_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session(SESSION + "worst slack max 5.0\n")

    def test_time_unit_in_ps_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session(SESSION.replace("time unit in ns: 1.0000000282819324", "time unit in ns: 0.001"))

    def test_unrouted_database_fails(self):
        with self.assertRaises(FlowError):
            read_timing_session(SESSION.replace("routed: 1", "routed: 0"))


class WorstOf(unittest.TestCase):

    def test_both_orders(self):
        self.assertEqual(worst_of([0.2453, -0.1188]), -0.1188)
        self.assertEqual(worst_of([-0.1188, 0.2453]), -0.1188)

    def test_both_positive_orders(self):
        self.assertEqual(worst_of([0.7680, 0.2453]), 0.2453)
        self.assertEqual(worst_of([0.2453, 0.7680]), 0.2453)

    def test_no_corner_fails(self):
        with self.assertRaises(FlowError):
            worst_of([])


class RouteViolations(unittest.TestCase):

    def test_clean_route(self):
        self.assertEqual(read_route_violations(ROUTE_LOG.format(final=0), ""), 0)

    def test_final_count_is_the_last(self):
        report = VIOLATION.format(index=1) + VIOLATION.format(index=2)
        self.assertEqual(read_route_violations(ROUTE_LOG.format(final=2), report), 2)

    def test_report_that_disagrees_fails(self):
        with self.assertRaises(FlowError):
            read_route_violations(ROUTE_LOG.format(final=2), VIOLATION.format(index=1))
        with self.assertRaises(FlowError):
            read_route_violations(ROUTE_LOG.format(final=0), VIOLATION.format(index=1))

    def test_log_without_count_fails(self):
        with self.assertRaises(FlowError):
            read_route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n", "")


class LayoutDrc(unittest.TestCase):

    def test_clean_database(self):
        self.assertEqual(read_layout_drc(DRC_DATABASE.format(items="")), 0)

    def test_markers_are_counted(self):
        self.assertEqual(read_layout_drc(DRC_DATABASE.format(items=DRC_ITEM * 3)), 3)

    def test_truncated_database_fails(self):
        with self.assertRaises(FlowError):
            read_layout_drc(DRC_DATABASE.format(items=DRC_ITEM)[:300])

    def test_database_without_rules_fails(self):
        text = DRC_DATABASE.format(items="")
        start = text.index(" <categories>")
        end = text.index("</categories>") + len("</categories>\n")
        with self.assertRaises(FlowError):
            read_layout_drc(text[:start] + " <categories>\n </categories>\n" + text[end:])


class CornerLibraries(unittest.TestCase):

    def test_known_log(self):
        libraries = read_corner_libraries(FLOW_LOG, ("slow", "fast"))
        self.assertEqual(libraries, {"slow": "/pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib",
                                     "fast": "/pdk/sky130_fd_sc_hd__ff_100C_1v95.lib"})

    def test_missing_corner_fails(self):
        text = FLOW_LOG.replace("read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_100C_1v95.lib\n", "")
        with self.assertRaises(FlowError):
            read_corner_libraries(text, ("slow", "fast"))

    def test_two_libraries_for_one_corner_fail(self):
        text = FLOW_LOG + "read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
        with self.assertRaises(FlowError):
            read_corner_libraries(text, ("slow", "fast"))


if __name__ == "__main__":
    unittest.main()
